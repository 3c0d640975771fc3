"""or_maj3_x1: X = maj(A,B,C), XN = !X, a CPL voter with cross-coupled PMOS restorers."""

import math

from orvote import kit, template as row_template
from orvote.circuit import Circuit, Device
from orvote.layout.kdb import Canvas, RaisedRow, Rules, edge_to_contact, pad_offsets, row_limits, snap_up

NAME = "or_maj3_x1"
PORTS = ["A", "B", "C", "X", "XN", "VDD", "VSS"]
DIRECTIONS = {"A": "INPUT", "B": "INPUT", "C": "INPUT", "X": "OUTPUT", "XN": "OUTPUT",
              "VDD": "INOUT", "VSS": "INOUT"}


def circuit() -> Circuit:
    return Circuit(NAME, PORTS, [
        # input inverters
        Device("MN_A", "nmos", "AN", "A", "VSS", 0.30),
        Device("MP_A", "pmos", "AN", "A", "VDD", 0.45),
        Device("MN_B", "nmos", "BN", "B", "VSS", 0.30),
        Device("MP_B", "pmos", "BN", "B", "VDD", 0.45),
        Device("MN_C", "nmos", "CN", "C", "VSS", 0.30),
        Device("MP_C", "pmos", "CN", "C", "VDD", 0.45),
        # second inverters for true data
        Device("MN_AT", "nmos", "AT", "AN", "VSS", 0.30),
        Device("MP_AT", "pmos", "AT", "AN", "VDD", 0.45),
        Device("MN_BT", "nmos", "BT", "BN", "VSS", 0.30),
        Device("MP_BT", "pmos", "BT", "BN", "VDD", 0.45),
        # rail Y
        Device("MN_Y1R", "nmos", "Y", "B", "Y1", 0.42),
        Device("MN_Y1D", "nmos", "Y1", "C", "BT", 0.42),
        Device("MN_Y2R", "nmos", "Y", "B", "Y2", 0.42),
        Device("MN_Y2D", "nmos", "Y2", "CN", "AT", 0.42),
        Device("MN_Y3R", "nmos", "Y", "BN", "Y3", 0.42),
        Device("MN_Y3D", "nmos", "Y3", "C", "AT", 0.42),
        Device("MN_Y4R", "nmos", "Y", "BN", "Y4", 0.42),
        Device("MN_Y4D", "nmos", "Y4", "CN", "BT", 0.42),
        # rail YN
        Device("MN_Z1R", "nmos", "YN", "B", "Z1", 0.42),
        Device("MN_Z1D", "nmos", "Z1", "C", "BN", 0.42),
        Device("MN_Z2R", "nmos", "YN", "B", "Z2", 0.42),
        Device("MN_Z2D", "nmos", "Z2", "CN", "AN", 0.42),
        Device("MN_Z3R", "nmos", "YN", "BN", "Z3", 0.42),
        Device("MN_Z3D", "nmos", "Z3", "C", "AN", 0.42),
        Device("MN_Z4R", "nmos", "YN", "BN", "Z4", 0.42),
        Device("MN_Z4D", "nmos", "Z4", "CN", "BN", 0.42),
        # restorers
        Device("MP_RY", "pmos", "Y", "YN", "VDD", 0.22),
        Device("MP_RYN", "pmos", "YN", "Y", "VDD", 0.22),
        # output inverters
        Device("MN_X", "nmos", "X", "YN", "VSS", 0.50),
        Device("MP_X", "pmos", "X", "YN", "VDD", 0.80),
        Device("MN_XN", "nmos", "XN", "Y", "VSS", 0.50),
        Device("MP_XN", "pmos", "XN", "Y", "VDD", 0.80),
    ])


def layout(template: dict | None = None) -> Canvas:
    cell = circuit()
    template = template or row_template.load()
    rules = Rules()

    def width(name: str) -> float:
        return cell[name].width

    half_contact = rules.contact / 2
    half_gate = rules.gate_length / 2
    half_metal = rules.metal_width / 2
    half_pad = rules.poly_pad / 2
    region = half_contact + rules.active_enclosure
    contact_metal = half_contact + rules.metal_endcap
    pitch = rules.metal_pitch
    endcap = rules.poly_endcap
    strip_contact = rules.gate_to_contact
    pair = rules.line_to_line
    # PMOS contact regions rise above the gate row, so their edge keeps the poly-to-active space
    # from the gate's endcap
    contact = snap_up(half_gate + rules.poly_to_active + region)
    jumper = snap_up(region + rules.pad_from_active)
    beside_contact = snap_up(2 * contact_metal + rules.metal_space)
    pad_pitch = snap_up(rules.poly_pad + rules.poly_space)
    shift = snap_up(rules.pad_to_line - pair)

    # levels, bottom to top: a poly track and a Metal1 track under the raised NMOS row, the NMOS
    # contacts, five tracks between the rows, the PMOS contacts. Long runs next to a rail keep the
    # wide-line space (M1.e), so the lowest track is poly and the top track sits lower than the
    # contact region allows.
    rail = template["rail"]["width"] / 2
    low = [snap_up(rail + rules.metal_space + half_metal)]
    low.append(low[0] + pitch)
    n_high = round(min(template["psd"]["pmos_bottom"] - rules.psd_to_nmos_gate,
                       template["nwell"]["bottom"] - kit.rule("NW.d")), 6)
    n_low = round(n_high - width("MN_Y1R"), 6)
    _, p_top = row_limits(rules, template)
    if low[1] + half_metal + rules.metal_space > n_low + rules.active_enclosure + 1e-9:
        raise ValueError(f"{NAME}: the branch row does not fit above the lower tracks")
    y_n = n_low + region
    upper = [max(y_n + half_contact + rules.metal_space + half_metal,
                 n_low + width("MN_A") + rules.pad_from_active)]
    upper += [upper[0] + k * pitch for k in range(1, 5)]
    p_contact_top = template["tie"]["vdd_bottom"] - rules.active_space
    y_p = min(p_contact_top - region, template["rail"]["vdd_y"] - rail - kit.rule("M1.e") - half_contact)
    if upper[4] + half_metal + rules.metal_space > y_p - half_contact + 1e-9:
        raise ValueError(f"{NAME}: the top track does not clear the PMOS contacts")
    out_pad = n_high + rules.pad_from_active
    bus = {"B": upper[1], "BN": upper[2], "C": upper[3], "CN": upper[4]}

    # columns, left to right
    x_xn = edge_to_contact(rules, template)
    g_y0 = x_xn + contact
    s0 = g_y0 + contact
    restorer = [s0 + 2 * region + rules.active_space]
    for _ in range(4):
        restorer.append(restorer[-1] + contact)
    c5, c4, c3, c2, c1 = restorer

    def strip(start: float) -> list[float]:
        xs = [start]
        for _ in range(4):
            xs += [xs[-1] + strip_contact, xs[-1] + strip_contact + pair]
            xs.append(xs[-1] + strip_contact)
        return xs

    # the restorer's Y pad leans away from the branch row, which then starts one gate space from c2
    y_cols = strip(c2 + contact)
    yn_jump = y_cols[-1] + max(jumper, half_metal + rules.metal_space + contact_metal)
    j_bt = yn_jump + pad_pitch
    d_bt = j_bt + jumper
    g_bn = d_bt + contact
    s_bt = g_bn + contact
    j_at = s_bt + beside_contact
    d_at = j_at + jumper
    g_an = d_at + contact
    s_ab = g_an + contact
    g_b = s_ab + contact
    d_b = g_b + contact
    j_b = d_b + jumper
    z_cols = strip(j_b + beside_contact)
    j_a = z_cols[-1] + beside_contact
    d_a = j_a + jumper
    g_a = d_a + contact
    s1 = g_a + contact
    g_yn = s1 + contact
    d_x = g_yn + contact
    j_x = d_x + jumper
    s2 = j_x + beside_contact
    g_c = s2 + contact
    d_cn = g_c + contact

    site = template["site"]["width"]
    cell_width = math.ceil((d_cn + x_xn) / site - 1e-9) * site
    canvas = Canvas(NAME, round(cell_width, 3), template)
    canvas.frame()

    # drawing helpers
    row = RaisedRow(canvas, n_low, n_high, p_top, p_contact_top, y_n, y_p)
    n_active, p_active, n_contact, p_contact = row.n_active, row.p_active, row.n_contact, row.p_contact
    hwire, vwire, pad, vss, vdd = row.hwire, row.vwire, row.pad, row.vss, row.vdd
    inverter_gate, jumped_drain = row.inverter_gate, row.jumped_drain

    # output inverter XN at the left edge
    n_active(x_xn, s0, width("MN_XN"))
    p_active(x_xn, s0, width("MP_XN"), [x_xn, s0])
    n_contact(x_xn)
    p_contact(x_xn)
    vwire(x_xn, y_n, y_p)
    inverter_gate(g_y0, width("MN_XN"))
    y0_pad = g_y0 + shift
    pad(y0_pad, out_pad, "vertical")
    vwire(y0_pad, upper[0], out_pad)
    vss(s0)
    vdd(s0)

    # cross-coupled restorers: YN arrives at c1 on the top track, Y at c2 and c5 on the first
    p_active(c5, c1, width("MP_RY"), [c5, c3, c1])
    p_contact(c5)
    vwire(c5, upper[0], y_p)
    vdd(c3)
    p_contact(c1)
    vwire(c1, upper[3], y_p)
    hwire(upper[3], c4 + shift, c1)
    pad(c4 + shift, upper[3], "vertical")
    canvas.gate(c4, upper[3], p_top + endcap)
    pad(c2 - shift, upper[0])
    canvas.gate(c2, upper[0], p_top + endcap)

    # branch rows
    rows = {
        "Y": (y_cols, ["Y", "AT", "Y", "BT", "Y"], ["B", "CN", "C", "BN", "BN", "CN", "C", "B"],
              ["Y2", "Y3", "Y4", "Y1"]),
        "Z": (z_cols, ["YN", "BN", "YN", "AN", "YN"], ["B", "C", "CN", "BN", "BN", "C", "CN", "B"],
              ["Z1", "Z4", "Z3", "Z2"]),
    }
    strip_top = n_low + width("MN_Y1R")
    pads: dict[str, list[float]] = {net: [] for net in bus}
    for name, (xs, contact_nets, gate_nets, inner_nodes) in rows.items():
        contacts_x = xs[0::3]
        gates_x = [x for index, x in enumerate(xs) if index % 3]
        for x in contacts_x:
            canvas.active(x - region, x + region, n_low, strip_top)
            n_contact(x)
        for x in gates_x:
            canvas.active(x - half_gate, x + half_gate, n_low, strip_top)
        for index, x in enumerate(contacts_x[:-1]):
            canvas.active(x + region, gates_x[2 * index] - half_gate, n_low, strip_top)
            canvas.active(gates_x[2 * index + 1] + half_gate, contacts_x[index + 1] - region, n_low, strip_top)
        # inner nodes between the two gates of each branch
        inner = {node: (gates_x[2 * index], gates_x[2 * index + 1]) for index, node in enumerate(inner_nodes)}
        for node, (left, right) in inner.items():
            canvas.active(left + half_gate, right - half_gate, n_low, strip_top)

        columns = []
        if name == "Y":
            columns.append({"x": c2, "low": upper[0], "high": p_top + endcap, "pads": [upper[0]],
                            "net": "Y", "movable": False, "offset": -shift})
        else:
            columns.append({"x": j_b, "low": y_n, "high": y_p, "pads": [y_n, bus["BN"], y_p],
                            "net": "BN", "movable": False})
        for x, net in zip(gates_x, gate_nets):
            columns.append({"x": x, "low": n_low - endcap, "high": bus[net], "pads": [bus[net]],
                            "net": net, "movable": True})
        if name == "Y":
            columns.append({"x": yn_jump, "low": upper[0], "high": y_p, "pads": [upper[0], y_p],
                            "net": "YN", "movable": False})
        else:
            columns.append({"x": j_a, "low": y_n, "high": y_p, "pads": [y_n, y_p],
                            "net": "AN", "movable": False})
        offsets = pad_offsets(columns, rules, shift, NAME)
        placed = []
        for column, offset in zip(columns[1:-1], offsets[1:-1]):
            x, net = column["x"], column["net"]
            canvas.gate(x, column["low"], column["high"])
            pad(x + offset, bus[net])
            pads[net].append(x + offset)
            placed.append((x + offset, net))
        # same-net pads closer than the poly space are joined
        for (xa, na), (xb, nb) in zip(placed, placed[1:]):
            if na == nb and xb - xa < rules.poly_pad + rules.poly_space:
                canvas.poly(xa, bus[na] - half_pad, xb, bus[na] + half_pad)

        # rail contacts rise to the first track, data contacts drop under the row
        for x, net in zip(contacts_x, contact_nets):
            if net in ("Y", "YN"):
                vwire(x, y_n, upper[0])
        poly_drop, metal_drop = (contacts_x[1], contacts_x[3]) if name == "Y" else (contacts_x[3], contacts_x[1])
        vwire(poly_drop, low[0], y_n)
        pad(poly_drop, low[0])
        vwire(metal_drop, low[1], y_n)

    x1, x2, x3, x4, x5 = y_cols[0::3]
    z1, z2, z3, z4, z5 = z_cols[0::3]

    # Y on the first track from the XN gate to the right end of its row; YN on the first track
    # from its jumper to the X gate, and over the Y row on the top track to the restorers
    hwire(upper[0], y0_pad, x5)
    hwire(upper[0], yn_jump, g_yn)
    pad(yn_jump, upper[0])
    pad(yn_jump, y_p)
    canvas.gate(yn_jump, upper[0], y_p)
    hwire(y_p, c1, yn_jump)

    # BT inverter, its output jumps from the lower track to its PMOS drain
    n_active(d_bt, s_bt, width("MN_BT"))
    p_active(d_bt, s_bt, width("MP_BT"), [d_bt, s_bt])
    jumped_drain(d_bt, j_bt)
    vwire(d_bt, low[1], y_n)
    hwire(low[1], x4, d_bt)
    inverter_gate(g_bn, width("MN_BT"))
    pad(g_bn, bus["BN"])
    pads["BN"].append(g_bn)
    vss(s_bt)
    vdd(s_bt)

    # AT runs in poly under the row and the BT inverter up to its jumper
    canvas.poly_line(low[0], x2, j_at)

    # AT and B inverters share their supply contacts
    n_active(d_at, d_b, width("MN_AT"))
    p_active(d_at, d_b, width("MP_AT"), [d_at, s_ab, d_b])
    jumped_drain(d_at, j_at, bottom=low[0])
    # AN reaches the AT inverter's gate in poly from its contact in the YN row
    inverter_gate(g_an, width("MN_AT"), low[0])
    canvas.poly_line(low[0], g_an, z4)
    vss(s_ab)
    vdd(s_ab)
    inverter_gate(g_b, width("MN_B"))
    pad(g_b, bus["B"])
    pads["B"].append(g_b)
    jumped_drain(d_b, j_b, levels=(bus["BN"],))
    vwire(d_b, low[1], y_n)
    hwire(low[1], d_b, z2)
    pads["BN"].append(j_b)

    # A and X inverters share their supply contacts, the C inverter sits at the right edge
    n_active(d_a, s1, width("MN_A"))
    n_active(s1, d_x, width("MN_X"))
    p_active(d_a, s1, width("MP_A"), [d_a, s1])
    p_active(s1, d_x, width("MP_X"), [s1, d_x])
    jumped_drain(d_a, j_a)
    vwire(d_a, low[1], y_n)
    hwire(low[1], z4, d_a)
    inverter_gate(g_a, width("MN_A"))
    pad(g_a, upper[2])
    vss(s1)
    vdd(s1)
    inverter_gate(g_yn, width("MN_X"))
    pad(g_yn, out_pad)
    vwire(g_yn, upper[0], out_pad)
    jumped_drain(d_x, j_x)

    n_active(s2, d_cn, width("MN_C"))
    p_active(s2, d_cn, width("MP_C"), [s2, d_cn])
    vss(s2)
    vdd(s2)
    inverter_gate(g_c, width("MN_C"))
    # the C pad leans away from the CN strap beside it
    c_pad = g_c - snap_up(contact_metal + rules.metal_space + half_metal - contact)
    pad(c_pad, bus["C"])
    pads["C"].append(c_pad)
    n_contact(d_cn)
    p_contact(d_cn)
    vwire(d_cn, y_n, y_p)
    pads["CN"].append(d_cn)

    # gate buses
    for net, xs in pads.items():
        hwire(bus[net], min(xs), max(xs))

    # pins, each at least a Via1 landing tall and wide enough for a Metal2 track
    landing = max(rules.pad_metal, rules.via + 2 * rules.via_enclosure)
    track = site
    pins = {
        "A": (g_a - track / 2, upper[2] + half_metal - landing, g_a + track / 2, upper[2] + half_metal),
        "B": (max(pads["BN"]) + contact_metal + rules.metal_space, bus["B"] - half_metal, max(pads["B"]),
              bus["B"] - half_metal + landing),
        "C": (j_x, bus["C"] + half_metal - landing, c_pad + contact_metal, bus["C"] + half_metal),
        "X": (d_x, y_n - half_contact, j_x + contact_metal, y_n - half_contact + landing),
        "XN": (x_xn - half_metal, out_pad + contact_metal + rules.metal_space,
               x_xn - half_metal + track, p_top - width("MP_XN") - rules.metal_space),
    }
    for net, box in pins.items():
        canvas.metal(*box)
        canvas.pin(net, *box)
    canvas.rails_pins()
    return canvas
