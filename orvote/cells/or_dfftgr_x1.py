"""or_dfftgr_x1: Q = D at CK rise, Q = 0 while RN = 0, a master-slave flip-flop of transmission gates."""

import math

from orvote import template as row_template
from orvote.circuit import Circuit, Device
from orvote.layout import tgflop
from orvote.layout.kdb import Canvas, Rules, edge_to_contact, gate_reach, row_limits, snap_up

NAME = "or_dfftgr_x1"
PORTS = ["CK", "D", "RN", "Q", "VDD", "VSS"]
DIRECTIONS = {"CK": "INPUT", "D": "INPUT", "RN": "INPUT", "Q": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}


def circuit() -> Circuit:
    # or_dfftg_x1 with MB = !(M + R) and SB = !(S * RB). The NAND's series NMOS are twice
    # as wide as the inverter's. The NOR's series PMOS stop at 0.70 um, below the M and R
    # pads that sit on their gates between the clock lines and the PMOS row. MN_SC pulls S
    # low while R = 1, because through the slave's feedback TG alone S can still be high
    # at a CK rise inside the reset pulse and disturb MB through ST.
    return Circuit(NAME, PORTS, [
        Device("MN_D", "nmos", "DN", "D", "VSS", 0.30),
        Device("MP_D", "pmos", "DN", "D", "VDD", 0.45),
        Device("MN_CKN", "nmos", "CKN", "CK", "VSS", 0.30),
        Device("MP_CKN", "pmos", "CKN", "CK", "VDD", 0.45),
        Device("MN_CKP", "nmos", "CKP", "CKN", "VSS", 0.30),
        Device("MP_CKP", "pmos", "CKP", "CKN", "VDD", 0.45),
        Device("MN_R", "nmos", "R", "RN", "VSS", 0.30),
        Device("MP_R", "pmos", "R", "RN", "VDD", 0.45),
        Device("MN_RB", "nmos", "RB", "R", "VSS", 0.30),
        Device("MP_RB", "pmos", "RB", "R", "VDD", 0.45),
        Device("MN_MT", "nmos", "M", "CKN", "DN", 0.30),
        Device("MP_MT", "pmos", "M", "CKP", "DN", 0.45),
        Device("MN_MI", "nmos", "MB", "M", "VSS", 0.30),
        Device("MN_MR", "nmos", "MB", "R", "VSS", 0.30),
        Device("MP_MI", "pmos", "MX", "M", "VDD", 0.70),
        Device("MP_MR", "pmos", "MB", "R", "MX", 0.70),
        Device("MN_MF", "nmos", "MF", "MB", "VSS", 0.22),
        Device("MP_MF", "pmos", "MF", "MB", "VDD", 0.30),
        Device("MN_MFT", "nmos", "M", "CKP", "MF", 0.22),
        Device("MP_MFT", "pmos", "M", "CKN", "MF", 0.30),
        Device("MN_ST", "nmos", "S", "CKP", "MB", 0.30),
        Device("MP_ST", "pmos", "S", "CKN", "MB", 0.45),
        Device("MN_SI", "nmos", "SX", "S", "VSS", 0.60),
        Device("MN_SR", "nmos", "SB", "RB", "SX", 0.60),
        Device("MP_SI", "pmos", "SB", "S", "VDD", 0.45),
        Device("MP_SR", "pmos", "SB", "RB", "VDD", 0.45),
        Device("MN_SF", "nmos", "SF", "SB", "VSS", 0.22),
        Device("MP_SF", "pmos", "SF", "SB", "VDD", 0.30),
        Device("MN_SFT", "nmos", "S", "CKN", "SF", 0.22),
        Device("MP_SFT", "pmos", "S", "CKP", "SF", 0.30),
        Device("MN_SC", "nmos", "S", "R", "VSS", 0.22),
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
    landing_across = rules.via / 2 + rules.via_enclosure
    # a vertical wire beside a horizontal pad, and a wire beside a wire, in Metal1
    beside_pad = snap_up(pad + rules.metal_space + wire)
    beside_wire = snap_up(2 * wire + rules.metal_space)

    # Columns as in or_dfftg_x1 up to the MF inverter. The NOR (gates gM, gR) follows
    # after a gap and shares MB with ST, the NAND (gS, gRB) follows SF. R comes from
    # the reset inverter pair right of the NAND and runs on the CKN level, then on the
    # CKP level past the slave TGs, and on to gR one level up; ST's diffusion is drawn
    # longer so that the last step fits between the CKP pad and the S stubs.
    # MN_SC sits on gR above MN_MR. Its source is a tab of c1's diffusion and its drain
    # contact (sc) is placed right of d8, past the end of MB's lower track.
    edge = edge_to_contact(rules, template)
    gap = snap_up(box + rules.active_space)
    narrow = gate_reach(rules, rules.gate_length, narrow=True)
    sc_source = snap_up(rules.poly_pad / 2 + rules.poly_to_active + rules.active_extension + rules.gate_length / 2)

    def columns(shift: float, spacer: float) -> dict[str, float]:
        c = tgflop.front_columns(rules, edge, shift, spacer)
        # NOR
        c["c0"] = c["d7"] + gap
        c["gM"] = c["c0"] + gc
        c["c1"] = c["gM"] + gc
        # far enough from the M pad on gM for MN_SC's source to reach past gR
        c["gR"] = max(c["c1"] + gc, c["gM"] + sc_source)
        c["x8"] = c["gR"] + pp
        c["g8"] = c["x8"] + pp
        c["d8"] = c["gR"] + gc
        c["sc"] = c["d8"] + beside_wire
        c["xk"] = c["g8"] + beside_pad + wire
        c["d9"] = c["xk"] + beside_wire + 2 * wire
        c["g9"] = c["d9"] + narrow
        c["d10"] = c["g9"] + pl
        c["xj"] = c["g9"] + beside_pad + wire
        c["g10"] = max(c["d10"] + pp, c["xj"] + wire + rules.metal_space + pad)
        c["d11"] = c["g10"] + narrow
        # NAND
        c["gS"] = c["d11"] + gc
        c["y"] = c["gS"] + gc
        c["gRB"] = c["y"] + gc
        c["e"] = c["gRB"] + gc
        # reset inverters: RB, then R
        c["cc"] = c["e"] + gap
        c["gr2"] = c["cc"] + beside_pad + wire
        c["cs"] = c["gr2"] + gc
        c["ca"] = c["cs"] + gap
        c["gr1"] = c["ca"] + gc
        c["cb"] = c["gr1"] + gc
        return {name: round(x, 6) for name, x in c.items()}

    pitch = site
    ck_box, d_box = tgflop.input_spans(rules)
    c = tgflop.columns_on_tracks(columns, rules, pitch)

    # output inverter, moved right until a Via1 on a Metal2 track fits across the Q strap
    q_track = math.ceil((c["cb"] + gap + 2 * gc - wire + landing_across) / pitch - 1e-9) * pitch
    c["d14"] = round(q_track - landing_across + wire, 6)
    c["g12"] = round(c["d14"] - gc, 6)
    c["d13"] = round(c["g12"] - gc, 6)
    q_left, q_right = c["d14"] - wire, c["d14"] - wire + 2 * landing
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
         ("g5", "MN_MFT", "MP_MFT", "d5", "d6"), ("g6", "MN_MF", "MP_MF", "d6", "d7")],
        [("gM", "MN_MI", "MP_MI", "c0", "c1"), ("gR", "MN_MR", "MP_MR", "c1", "d8"),
         ("g8", "MN_ST", "MP_ST", "d8", "d9"), ("g9", "MN_SFT", "MP_SFT", "d9", "d10"),
         ("g10", "MN_SF", "MP_SF", "d10", "d11"), ("gS", "MN_SI", "MP_SI", "d11", "y"),
         ("gRB", "MN_SR", "MP_SR", "y", "e")],
        [("gr2", "MN_RB", "MP_RB", "cc", "cs")],
        [("gr1", "MN_R", "MP_R", "ca", "cb")],
        [("g12", "MN_Q", "MP_Q", "d13", "d14")],
    ]
    tgflop.diffusion_rows(canvas, cell, c, chains, n_bottom, p_top)
    # the series nodes MX and SX have no contact
    contacted = [f"d{index}" for index in range(12)] + ["c0", "c1", "y", "e", "cc", "cs", "ca", "cb"]
    n_metal, p_metal = tgflop.row_contacts(canvas, cell, c, contacted, n_box, p_box, without_n=("y",),
                                           without_p=("c1",))

    # channel levels: two tracks below the clock lines, two above
    channel = tgflop.Channel(canvas, c, n_metal, p_metal, n_bottom, p_top)
    t1, t2, low, high, t4, t5 = channel.levels
    if t4 + rules.pad_from_active > p_top - cell["MP_MI"].width + 1e-9:
        raise ValueError(f"{NAME}: the M and R pads sit too near the NOR's PMOS")
    d_level = high + wire + rules.metal_space + pad
    ck_level = t4

    # gates and clock lines
    channel.gates("g1", "g2", "g3", "g6", "gM", "gR", "g10", "gS", "gRB", "gr2", "gr1", "g12")
    channel.tg_pairs()
    channel.clock_lines()
    channel.poly_links()

    # M into the NOR and S into the NAND, each half on its own track
    channel.join("gM", "d5", t2, t4)
    channel.join("gS", "d9", t2, t4)

    # MN_SC, its drain on to S
    if c["sc"] + narrow > c["g8"] + 1e-9:
        raise ValueError(f"{NAME}: the MN_SC drain does not fit between d8 and ST's gate")
    reach = box / 2
    inset = rules.active_enclosure
    arm = n_box[1] + rules.active_space
    arm_top = arm + cell["MN_SC"].width
    source = c["gR"] - rules.gate_length / 2 - rules.active_extension
    canvas.active(source, c["gR"] - rules.gate_length / 2 - rules.poly_to_active, n_box[1], arm_top)
    canvas.active(source, c["sc"] + reach, arm, arm_top)
    canvas.active(c["sc"] - reach, c["sc"] + reach, arm, arm + box)
    sc_metal = canvas.contact_stack(c["sc"], arm + inset, arm + box - inset)
    canvas.wire((c["sc"], sc_metal[1] - wire), (c["sc"], t2), (c["d9"], t2))

    # MB back to the MF gate
    channel.join("g6", "d8", t1, t5)
    channel.n_stub("c0", t1)

    # SB back to the SF gate, and on to the output inverter on the CKP level
    channel.join("g10", "e", t1, t5, p_drain="y")
    canvas.poly_contact(c["g10"], high, "horizontal")
    sb_pad = c["d14"] - wire - rules.metal_space - wire
    canvas.wire((c["g10"], high), (sb_pad, high))
    canvas.poly_contact(sb_pad, high)
    canvas.poly_line(high, sb_pad, c["g12"])

    # RB into the NAND
    channel.join("gRB", "cc", t2, t4)

    # R: both halves through the RB inverter's gate, then left to the NOR
    channel.join("gr2", "ca", t1, t4)
    canvas.poly_contact(c["gr2"], low, "horizontal")
    canvas.wire((c["gr2"], low), (c["xj"], low), (c["xj"], high), (c["xk"], high), (c["xk"], t4), (c["gR"], t4))
    canvas.poly_contact(c["gR"], t4, "horizontal")

    # supplies
    channel.vss("d1", "d3", "d7", "d11", "d13", "cs", "cb", "c1")
    channel.vdd("d1", "d3", "d7", "d11", "d13", "cs", "cb", "c0", "e")
    channel.strap("d14")

    # input pads
    channel.input_pads(ck_level, d_level)
    canvas.poly_contact(c["gr1"], t2, "horizontal")

    pins = {
        "CK": (*ck_box(c), ck_level),
        "D": (*d_box(c), d_level),
        "RN": (c["ca"] + wire + rules.metal_space, c["d14"] - wire - rules.metal_space, t2),
    }
    for net, (x0, x1, y) in pins.items():
        canvas.metal(x0, y - landing, x1, y + landing)
        canvas.pin(net, x0, y - landing, x1, y + landing)
    q_box = (q_left, n_metal["d14"][0], q_right, p_metal["d14"][1])
    canvas.metal(*q_box)
    canvas.pin("Q", *q_box)
    canvas.rails_pins()
    return canvas
