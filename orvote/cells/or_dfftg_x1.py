"""or_dfftg_x1: Q = D at CK rise, a master-slave flip-flop of transmission gates."""

import math

from orvote import template as row_template
from orvote.circuit import Circuit, Device
from orvote.layout import tgflop
from orvote.layout.kdb import Canvas, Rules, edge_to_contact, gate_reach, row_limits, snap_up

NAME = "or_dfftg_x1"
PORTS = ["CK", "D", "Q", "VDD", "VSS"]
DIRECTIONS = {"CK": "INPUT", "D": "INPUT", "Q": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}


def circuit() -> Circuit:
    # the master is open while CK = 0 and the slave while CK = 1
    return Circuit(NAME, PORTS, [
        Device("MN_D", "nmos", "DN", "D", "VSS", 0.30),
        Device("MP_D", "pmos", "DN", "D", "VDD", 0.45),
        Device("MN_CKN", "nmos", "CKN", "CK", "VSS", 0.30),
        Device("MP_CKN", "pmos", "CKN", "CK", "VDD", 0.45),
        Device("MN_CKP", "nmos", "CKP", "CKN", "VSS", 0.30),
        Device("MP_CKP", "pmos", "CKP", "CKN", "VDD", 0.45),
        Device("MN_MT", "nmos", "M", "CKN", "DN", 0.30),
        Device("MP_MT", "pmos", "M", "CKP", "DN", 0.45),
        Device("MN_MI", "nmos", "MB", "M", "VSS", 0.30),
        Device("MP_MI", "pmos", "MB", "M", "VDD", 0.45),
        Device("MN_MF", "nmos", "MF", "MB", "VSS", 0.22),
        Device("MP_MF", "pmos", "MF", "MB", "VDD", 0.30),
        Device("MN_MFT", "nmos", "M", "CKP", "MF", 0.22),
        Device("MP_MFT", "pmos", "M", "CKN", "MF", 0.30),
        Device("MN_ST", "nmos", "S", "CKP", "MB", 0.30),
        Device("MP_ST", "pmos", "S", "CKN", "MB", 0.45),
        Device("MN_SI", "nmos", "SB", "S", "VSS", 0.30),
        Device("MP_SI", "pmos", "SB", "S", "VDD", 0.45),
        Device("MN_SF", "nmos", "SF", "SB", "VSS", 0.22),
        Device("MP_SF", "pmos", "SF", "SB", "VDD", 0.30),
        Device("MN_SFT", "nmos", "S", "CKN", "SF", 0.22),
        Device("MP_SFT", "pmos", "S", "CKP", "SF", 0.30),
        Device("MN_Q", "nmos", "Q", "SB", "VSS", 0.50),
        Device("MP_Q", "pmos", "Q", "SB", "VDD", 0.80),
    ])


def layout(template: dict | None = None) -> Canvas:
    cell = circuit()
    template = template or row_template.load()
    rules = Rules()
    gc = rules.gate_to_contact
    pl = rules.pad_to_line
    pp = snap_up(rules.poly_pad + rules.poly_space)
    wire = rules.metal_width / 2
    pad = rules.pad_metal / 2
    box = rules.contact + 2 * rules.active_enclosure
    site = template["site"]["width"]
    landing = max(rules.pad_metal, rules.via + 2 * rules.via_enclosure) / 2
    # Via1 landing along a pin, the Metal1 of the kit's Via1_XX
    landing_across = rules.via / 2 + rules.via_enclosure

    # Columns, left to right: clock inverters, D inverter, master TG pair MT/MFT
    # around M, master inverters, slave TG pair ST/SFT around S, slave inverters and
    # the output inverter. CKN and CKP run as two Metal1 lines through the channel
    # from the clock inverters to SFT, so every other net crosses them in poly. We
    # swap the clocks within each TG pair by two poly jogs: j4 joins one TG's P gate
    # to the other's N gate on the CKP line, and j5 takes the remaining P gate over
    # to a free column (x5, x8) and down to the CKN line.
    edge = edge_to_contact(rules, template)
    gap = snap_up(box + rules.active_space)
    # a contact beside a 0.22 um NMOS keeps its taller active clear of that gate
    narrow = gate_reach(rules, rules.gate_length, narrow=True)

    def columns(shift: float, spacer: float) -> dict[str, float]:
        c = tgflop.front_columns(rules, edge, shift, spacer)
        c["g7"] = c["d7"] + gc
        c["x8"] = c["g7"] + pp
        c["g8"] = c["x8"] + pp
        c["d8"] = c["g8"] - gc
        c["d9"] = c["g8"] + gc
        c["g9"] = c["d9"] + narrow
        c["d10"] = c["g9"] + pl
        c["g10"] = c["d10"] + pp
        c["d11"] = c["g10"] + narrow
        c["g11"] = c["d11"] + gc
        c["d12"] = c["g11"] + gc
        return {name: round(x, 6) for name, x in c.items()}

    # input pins above the clock lines, each wide enough for a Via1 on a Metal2
    # track; the tracks lie on the site grid
    pitch = site
    ck_box, d_box = tgflop.input_spans(rules)
    c = tgflop.columns_on_tracks(columns, rules, pitch)

    # output inverter
    c["d14"] = round(c["d12"] + gap + 2 * gc, 6)
    c["g12"] = c["d14"] - gc
    c["d13"] = c["g12"] - gc
    q_left, q_right = c["d14"] - wire, c["d14"] - wire + 2 * landing
    q_track = math.floor((q_right - landing_across) / pitch + 1e-9) * pitch
    right = max(c["d14"] + edge, q_right + rules.metal_space / 2)
    width = math.ceil(right / site - 1e-9) * site
    canvas = Canvas(NAME, round(width, 3), template)
    canvas.frame()

    # rows
    n_bottom, p_top = row_limits(rules, template)
    n_box = (n_bottom, n_bottom + box)
    p_box = (p_top - box, p_top)
    chains = [
        [("g1", "MN_CKN", "MP_CKN", "d0", "d1"), ("g2", "MN_CKP", "MP_CKP", "d1", "d2")],
        [("g3", "MN_D", "MP_D", "d3", "d4"), ("g4", "MN_MT", "MP_MT", "d4", "d5"),
         ("g5", "MN_MFT", "MP_MFT", "d5", "d6"), ("g6", "MN_MF", "MP_MF", "d6", "d7"),
         ("g7", "MN_MI", "MP_MI", "d7", "d8"), ("g8", "MN_ST", "MP_ST", "d8", "d9"),
         ("g9", "MN_SFT", "MP_SFT", "d9", "d10"), ("g10", "MN_SF", "MP_SF", "d10", "d11"),
         ("g11", "MN_SI", "MP_SI", "d11", "d12")],
        [("g12", "MN_Q", "MP_Q", "d13", "d14")],
    ]
    tgflop.diffusion_rows(canvas, cell, c, chains, n_bottom, p_top)
    n_metal, p_metal = tgflop.row_contacts(canvas, cell, c, [f"d{index}" for index in range(13)], n_box, p_box)

    # channel levels: two tracks below the clock lines, two above
    channel = tgflop.Channel(canvas, c, n_metal, p_metal, n_bottom, p_top)
    t1, t2, low, high, t4, t5 = channel.levels
    if t5 + rules.pad_from_active > p_box[0] + 1e-9:
        raise ValueError(f"{NAME}: pads at the top level sit too near the PMOS row")
    d_level = high + wire + rules.metal_space + pad
    ck_level = t4

    # gates and clock lines
    channel.gates("g1", "g2", "g3", "g6", "g7", "g10", "g11", "g12")
    channel.tg_pairs()
    channel.clock_lines()
    channel.poly_links()

    # latch nodes joined through the gates they drive: M through MI, MB through MF,
    # S through SI, SB through SF; the pairs nest on two tracks each side
    channel.join("g7", "d5", t2, t4)
    channel.join("g11", "d9", t2, t4)
    channel.join("g6", "d8", t1, t5)
    channel.join("g10", "d12", t1, t5)

    # SB into the output inverter, clear of the SI pad and of the VSS contact
    turn = c["d12"] + snap_up(pad + rules.metal_space + wire - gc)
    sb_pad = c["d14"] - wire - rules.metal_space - wire
    canvas.wire((c["d12"], t1), (turn, t1), (turn, t2), (sb_pad, t2))
    canvas.poly_contact(sb_pad, t2)
    canvas.poly_line(t2, sb_pad, c["g12"])

    # supplies
    channel.vss("d1", "d3", "d7", "d11", "d13")
    channel.vdd("d1", "d3", "d7", "d11", "d13")
    channel.strap("d14")

    # input pads
    channel.input_pads(ck_level, d_level)

    # pins as tall as a contact pad, which also takes a Via1 landing
    pins = {
        "CK": (*ck_box(c), ck_level),
        "D": (*d_box(c), d_level),
    }
    for net, (x0, x1, y) in pins.items():
        canvas.metal(x0, y - landing, x1, y + landing)
        canvas.pin(net, x0, y - landing, x1, y + landing)
    # Q widens to the left above the SB pad, so that a Via1 fits across a Metal2 track
    q_boxes = [(q_left, n_metal["d14"][0], q_right, p_metal["d14"][1])]
    if q_track - landing_across < q_left - 1e-9:
        q_boxes.append((q_track - landing_across, t2 + pad + rules.metal_space, q_left, p_metal["d14"][1]))
    for q_box in q_boxes:
        canvas.metal(*q_box)
        canvas.pin("Q", *q_box)
    canvas.rails_pins()
    return canvas
