"""or_dfftgr_x1: Q = D at CK rise, Q = 0 while RN = 0, a master-slave flip-flop of transmission gates."""

import math

from orvote import template as row_template
from orvote.circuit import Circuit, Device
from orvote.layout.kdb import Canvas, Rules, edge_to_contact, gate_reach, row_limits, snap_up, track_shift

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
    mp = rules.metal_pitch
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

    def ck_box(c):
        return c["d0"] + wire + rules.metal_space, c["d2"] - wire - rules.metal_space

    def d_box(c):
        return c["d2"] + wire + rules.metal_space, c["d4"] - pad - rules.metal_space

    shift = track_shift(*ck_box(columns(0, 0)), rules.via_span, pitch)
    spacer = track_shift(*d_box(columns(shift, 0)), rules.via_span, pitch)
    c = columns(shift, spacer)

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
    reach = box / 2
    for chain in chains:
        for side, edge in ((0, n_bottom), (1, p_top)):
            devices = [(c[gate], c[left], c[right], cell[(n_name, p_name)[side]].width)
                       for gate, n_name, p_name, left, right in chain]
            canvas.active_run(devices, edge, side == 0, reach)
            # a step away from its neighbour's contact leaves a gap, filled at the narrower width
            for (gate, _, _, size), (following, _, _, other) in zip(devices, devices[1:]):
                height = min(size, other)
                canvas.active(gate, following, *((edge, edge + height) if side == 0 else (edge - height, edge)))

    # one contact per column at the outer edge of each row; the series nodes MX and SX have none
    n_metal, p_metal = {}, {}
    inset = rules.active_enclosure
    contacted = [f"d{index}" for index in range(12)] + ["c0", "c1", "y", "e", "cc", "cs", "ca", "cb"]
    for name in contacted:
        x = c[name]
        canvas.active(x - reach, x + reach, *n_box)
        canvas.active(x - reach, x + reach, *p_box)
        if name != "y":
            n_metal[name] = canvas.contact_stack(x, n_box[0] + inset, n_box[1] - inset)
        if name != "c1":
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
    if t4 + rules.pad_from_active > p_top - cell["MP_MI"].width + 1e-9:
        raise ValueError(f"{NAME}: the M and R pads sit too near the NOR's PMOS")
    j4 = low + pl
    j5 = max(j4 + rules.line_to_line, high + pl)
    d_level = high + wire + rules.metal_space + pad
    ck_level = t4

    def n_stub(name: str, y: float):
        canvas.wire((c[name], n_metal[name][1] - wire), (c[name], y))

    def p_stub(name: str, y: float):
        canvas.wire((c[name], p_metal[name][0] + wire), (c[name], y))

    # gates
    n_end = n_bottom - rules.poly_endcap
    p_end = p_top + rules.poly_endcap
    for name in ("g1", "g2", "g3", "g6", "gM", "gR", "g10", "gS", "gRB", "gr2", "gr1", "g12"):
        canvas.gate(c[name], n_end, p_end)

    def swapped_pair(outer: str, inner: str, spare: str):
        canvas.gate(c[outer], n_end, low)
        canvas.gate(c[outer], j4, p_end)
        canvas.poly_line(j4, c[outer], c[inner])
        canvas.gate(c[inner], n_end, j4)
        canvas.gate(c[inner], j5, p_end)
        canvas.poly_line(j5, c[inner], c[spare])
        canvas.gate(c[spare], low, j5)

    swapped_pair("g4", "g5", "x5")
    swapped_pair("g9", "g8", "x8")

    # clock lines and their contacts
    for name in ("g2", "g4", "x5", "x8", "g9"):
        canvas.poly_contact(c[name], low, "horizontal")
    for name in ("xc", "g5", "g8"):
        canvas.poly_contact(c[name], high, "horizontal")
    canvas.wire((c["d0"], low), (c["g9"], low))
    canvas.wire((c["d2"], high), (c["g8"], high))
    canvas.metal(c["d0"] - wire, n_metal["d0"][0], c["d0"] + wire, p_metal["d0"][1])

    # CKP out of its inverter
    canvas.wire((c["d2"], p_metal["d2"][0]), (c["d2"], high))
    canvas.wire((c["d2"], n_metal["d2"][1] - wire), (c["d2"], t1), (c["xc"], t1))
    canvas.poly_contact(c["xc"], t1, "horizontal")
    canvas.gate(c["xc"], t1, high)

    # poly links of DN, MF and SF
    for name, top in (("d4", t4), ("d6", t5), ("d10", t5)):
        x = c[name]
        canvas.poly_contact(x, t1, "horizontal")
        canvas.poly_contact(x, top, "horizontal")
        canvas.gate(x, t1, top)
        n_stub(name, t1)
        p_stub(name, top)

    # M into the NOR and S into the NAND, each half on its own track
    for gate, drain in (("gM", "d5"), ("gS", "d9")):
        x, g = c[drain], c[gate]
        canvas.poly_contact(g, t2, "horizontal")
        canvas.poly_contact(g, t4, "horizontal")
        canvas.wire((x, n_metal[drain][1] - wire), (x, t2), (g, t2))
        canvas.wire((x, p_metal[drain][0] + wire), (x, t4), (g, t4))

    # MN_SC, its drain on to S
    if c["sc"] + narrow > c["g8"] + 1e-9:
        raise ValueError(f"{NAME}: the MN_SC drain does not fit between d8 and ST's gate")
    arm = n_box[1] + rules.active_space
    arm_top = arm + cell["MN_SC"].width
    source = c["gR"] - rules.gate_length / 2 - rules.active_extension
    canvas.active(source, c["gR"] - rules.gate_length / 2 - rules.poly_to_active, n_box[1], arm_top)
    canvas.active(source, c["sc"] + reach, arm, arm_top)
    canvas.active(c["sc"] - reach, c["sc"] + reach, arm, arm + box)
    sc_metal = canvas.contact_stack(c["sc"], arm + inset, arm + box - inset)
    canvas.wire((c["sc"], sc_metal[1] - wire), (c["sc"], t2), (c["d9"], t2))

    # MB back to the MF gate
    canvas.poly_contact(c["g6"], t1, "horizontal")
    canvas.poly_contact(c["g6"], t5, "horizontal")
    n_stub("c0", t1)
    n_stub("d8", t1)
    canvas.wire((c["g6"], t1), (c["d8"], t1))
    p_stub("d8", t5)
    canvas.wire((c["g6"], t5), (c["d8"], t5))

    # SB back to the SF gate, and on to the output inverter on the CKP level
    for y in (t1, high, t5):
        canvas.poly_contact(c["g10"], y, "horizontal")
    n_stub("e", t1)
    canvas.wire((c["g10"], t1), (c["e"], t1))
    p_stub("y", t5)
    canvas.wire((c["g10"], t5), (c["y"], t5))
    sb_pad = c["d14"] - wire - rules.metal_space - wire
    canvas.wire((c["g10"], high), (sb_pad, high))
    canvas.poly_contact(sb_pad, high)
    canvas.poly_line(high, sb_pad, c["g12"])

    # RB into the NAND
    canvas.poly_contact(c["gRB"], t2, "horizontal")
    canvas.poly_contact(c["gRB"], t4, "horizontal")
    n_stub("cc", t2)
    canvas.wire((c["cc"], t2), (c["gRB"], t2))
    p_stub("cc", t4)
    canvas.wire((c["cc"], t4), (c["gRB"], t4))

    # R: both halves through the RB inverter's gate, then left to the NOR
    for y in (t1, low, t4):
        canvas.poly_contact(c["gr2"], y, "horizontal")
    n_stub("ca", t1)
    canvas.wire((c["ca"], t1), (c["gr2"], t1))
    p_stub("ca", t4)
    canvas.wire((c["ca"], t4), (c["gr2"], t4))
    canvas.wire((c["gr2"], low), (c["xj"], low), (c["xj"], high), (c["xk"], high), (c["xk"], t4), (c["gR"], t4))
    canvas.poly_contact(c["gR"], t4, "horizontal")

    # supplies
    for name in ("d1", "d3", "d7", "d11", "d13", "cs", "cb", "c1"):
        x = c[name]
        canvas.metal(x - wire, 0, x + wire, n_metal[name][1])
    for name in ("d1", "d3", "d7", "d11", "d13", "cs", "cb", "c0", "e"):
        x = c[name]
        canvas.metal(x - wire, p_metal[name][0], x + wire, canvas.height)
    canvas.metal(c["d14"] - wire, n_metal["d14"][0], c["d14"] + wire, p_metal["d14"][1])

    # input pads
    ck_pad = c["d0"] + wire + rules.metal_space + wire
    canvas.poly_contact(ck_pad, ck_level)
    canvas.poly_line(ck_level, c["g1"], ck_pad)
    canvas.poly_contact(c["g3"], d_level)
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
