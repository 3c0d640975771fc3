"""or_dfftg_x1: Q = D at CK rise, a master-slave flip-flop of transmission gates."""

import math

from orvote import template as row_template
from orvote.circuit import Circuit, Device
from orvote.layout.kdb import Canvas, Rules, edge_to_contact, gate_reach, row_limits, snap_up, track_shift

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
    mp = rules.metal_pitch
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
        c = {"d0": edge + shift}
        c["g1"] = c["d0"] + gc
        c["d1"] = c["g1"] + gc
        c["g2"] = c["d1"] + gc
        c["d2"] = c["g2"] + gc
        c["xc"] = c["g2"] + pp
        c["d3"] = c["d2"] + gap + spacer
        c["g3"] = c["d3"] + gc
        c["d4"] = c["g3"] + pp
        c["g4"] = c["d4"] + pl
        c["d5"] = c["g4"] + gc
        c["g5"] = c["d5"] + narrow
        c["x5"] = c["g5"] + pp
        c["d6"] = c["x5"] + pl
        c["g6"] = c["d6"] + pp
        c["d7"] = c["g6"] + narrow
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

    def ck_box(c):
        return c["d0"] + wire + rules.metal_space, c["d2"] - wire - rules.metal_space

    def d_box(c):
        return c["d2"] + wire + rules.metal_space, c["d4"] - pad - rules.metal_space

    shift = track_shift(*ck_box(columns(0, 0)), rules.via_span, pitch)
    spacer = track_shift(*d_box(columns(shift, 0)), rules.via_span, pitch)
    c = columns(shift, spacer)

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
    reach = box / 2
    for chain in chains:
        for side, edge in ((0, n_bottom), (1, p_top)):
            devices = [(c[gate], c[left], c[right], cell[(n_name, p_name)[side]].width)
                       for gate, n_name, p_name, left, right in chain]
            canvas.active_run(devices, edge, side == 0, reach)

    # one contact per column in the flip-flop rows, at the outer edge of each row
    n_metal, p_metal = {}, {}
    inset = rules.active_enclosure
    for name in [f"d{index}" for index in range(13)]:
        x = c[name]
        canvas.active(x - reach, x + reach, *n_box)
        canvas.active(x - reach, x + reach, *p_box)
        n_metal[name] = canvas.contact_stack(x, n_box[0] + inset, n_box[1] - inset)
        p_metal[name] = canvas.contact_stack(x, p_box[0] + inset, p_box[1] - inset)
    for name in ("d13", "d14"):
        x = c[name]
        n_metal[name] = canvas.contact_stack(x, n_bottom + inset, n_bottom + cell["MN_Q"].width - inset)
        p_metal[name] = canvas.contact_stack(x, p_top - cell["MP_Q"].width + inset, p_top - inset)

    # channel levels: two tracks below the clock lines, two above
    n_top = n_metal["d0"][1]
    p_bottom = p_metal["d0"][0]
    t1 = snap_up(n_top + rules.metal_space + wire)
    t2 = t1 + mp
    low = t2 + mp
    high = low + mp
    t4 = high + mp
    t5 = t4 + mp
    if t5 + wire + rules.metal_space > p_bottom + 1e-9:
        raise ValueError(f"{NAME}: six channel levels do not fit between the contacts")
    if t5 + rules.pad_from_active > p_box[0] + 1e-9:
        raise ValueError(f"{NAME}: pads at the top level sit too near the PMOS row")
    # poly jogs clear of the pads on the clock lines below them
    j4 = low + pl
    j5 = max(j4 + rules.line_to_line, high + pl)
    d_level = high + wire + rules.metal_space + pad
    ck_level = t4

    # gates
    n_end = n_bottom - rules.poly_endcap
    p_end = p_top + rules.poly_endcap
    for name in ("g1", "g2", "g3", "g6", "g7", "g10", "g11", "g12"):
        canvas.gate(c[name], n_end, p_end)

    def swapped_pair(outer: str, inner: str, spare: str):
        """A TG pair whose gates swap clocks: the outer N gate ends on the lower line, its P gate
        joins the inner N gate at j4, and the inner P gate goes over to the spare column at j5."""
        canvas.gate(c[outer], n_end, low)
        canvas.gate(c[outer], j4, p_end)
        canvas.poly_line(j4, c[outer], c[inner])
        canvas.gate(c[inner], n_end, j4)
        canvas.gate(c[inner], j5, p_end)
        canvas.poly_line(j5, c[inner], c[spare])
        canvas.gate(c[spare], low, j5)

    # master: MT (N on CKN, P on CKP), MFT (N on CKP, P on CKN)
    swapped_pair("g4", "g5", "x5")
    # slave, mirrored: ST (N on CKP, P on CKN), SFT (N on CKN, P on CKP)
    swapped_pair("g9", "g8", "x8")

    # clock lines and their contacts
    for name in ("g2", "g4", "x5", "x8", "g9"):
        canvas.poly_contact(c[name], low, "horizontal")
    for name in ("xc", "g5", "g8"):
        canvas.poly_contact(c[name], high, "horizontal")
    canvas.wire((c["d0"], low), (c["g9"], low))
    canvas.wire((c["d2"], high), (c["g8"], high))
    canvas.metal(c["d0"] - wire, n_metal["d0"][0], c["d0"] + wire, p_metal["d0"][1])

    # CKP out of its inverter: PMOS side straight down, NMOS side under the CKN line in poly
    canvas.wire((c["d2"], p_metal["d2"][0]), (c["d2"], high))
    canvas.wire((c["d2"], n_metal["d2"][1] - wire), (c["d2"], t1), (c["xc"], t1))
    canvas.poly_contact(c["xc"], t1, "horizontal")
    canvas.gate(c["xc"], t1, high)

    # poly links of the nets that drive no gate: DN, MF and SF
    for name, top in (("d4", t4), ("d6", t5), ("d10", t5)):
        x = c[name]
        canvas.poly_contact(x, t1, "horizontal")
        canvas.poly_contact(x, top, "horizontal")
        canvas.gate(x, t1, top)
        canvas.wire((x, n_metal[name][1] - wire), (x, t1))
        canvas.wire((x, p_metal[name][0] + wire), (x, top))

    # latch nodes joined through the gates they drive: M through MI, MB through MF,
    # S through SI, SB through SF; the pairs nest on two tracks each side
    for gate, drain, inner, outer in (("g7", "d5", t2, t4), ("g11", "d9", t2, t4)):
        x, g = c[drain], c[gate]
        canvas.poly_contact(g, inner, "horizontal")
        canvas.poly_contact(g, outer, "horizontal")
        canvas.wire((x, n_metal[drain][1] - wire), (x, inner), (g, inner))
        canvas.wire((x, p_metal[drain][0] + wire), (x, outer), (g, outer))
    for gate, drain in (("g6", "d8"), ("g10", "d12")):
        x, g = c[drain], c[gate]
        canvas.poly_contact(g, t1, "horizontal")
        canvas.poly_contact(g, t5, "horizontal")
        canvas.wire((x, n_metal[drain][1] - wire), (x, t1), (g, t1))
        canvas.wire((x, p_metal[drain][0] + wire), (x, t5), (g, t5))

    # SB into the output inverter, clear of the SI pad and of the VSS contact
    turn = c["d12"] + snap_up(pad + rules.metal_space + wire - gc)
    sb_pad = c["d14"] - wire - rules.metal_space - wire
    canvas.wire((c["d12"], t1), (turn, t1), (turn, t2), (sb_pad, t2))
    canvas.poly_contact(sb_pad, t2)
    canvas.poly_line(t2, sb_pad, c["g12"])

    # supplies
    for name in ("d1", "d3", "d7", "d11", "d13"):
        x = c[name]
        canvas.metal(x - wire, 0, x + wire, n_metal[name][1])
        canvas.metal(x - wire, p_metal[name][0], x + wire, canvas.height)
    canvas.metal(c["d14"] - wire, n_metal["d14"][0], c["d14"] + wire, p_metal["d14"][1])

    # input pads; CK sits off its gate, clear of the CKN strap
    ck_pad = c["d0"] + wire + rules.metal_space + wire
    canvas.poly_contact(ck_pad, ck_level)
    canvas.poly_line(ck_level, c["g1"], ck_pad)
    canvas.poly_contact(c["g3"], d_level)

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
