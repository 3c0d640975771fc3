"""or_maj3_x2: X = maj(A,B,C), XN = !X, the or_maj3_x1 voter with twice the output drive."""

import math

from orvote import kit, template as row_template
from orvote.circuit import Circuit, Device
from orvote.layout.kdb import Canvas, RaisedRow, Rules, edge_to_contact, pad_offsets, row_limits, snap_up

NAME = "or_maj3_x2"
PORTS = ["A", "B", "C", "X", "XN", "VDD", "VSS"]
DIRECTIONS = {"A": "INPUT", "B": "INPUT", "C": "INPUT", "X": "OUTPUT", "XN": "OUTPUT",
              "VDD": "INOUT", "VSS": "INOUT"}

BRANCH = 0.42
FINGERS = (1, 2)


def circuit() -> Circuit:
    # inverters about twice or_maj3_x1's and one finger of each branch, so that the standby
    # leakage stays within the limit; the output inverters have two fingers
    return Circuit(NAME, PORTS, [
        # input inverters
        Device("MN_A", "nmos", "AN", "A", "VSS", 0.45),
        Device("MP_A", "pmos", "AN", "A", "VDD", 0.88),
        Device("MN_B", "nmos", "BN", "B", "VSS", 0.45),
        Device("MP_B", "pmos", "BN", "B", "VDD", 0.88),
        Device("MN_C", "nmos", "CN", "C", "VSS", 0.45),
        Device("MP_C", "pmos", "CN", "C", "VDD", 0.88),
        # second inverters for true data
        Device("MN_AT", "nmos", "AT", "AN", "VSS", 0.60),
        Device("MP_AT", "pmos", "AT", "AN", "VDD", 0.68),
        Device("MN_BT", "nmos", "BT", "BN", "VSS", 0.60),
        Device("MP_BT", "pmos", "BT", "BN", "VDD", 0.68),
        # rail Y
        Device("MN_Y1R", "nmos", "Y", "B", "Y1", BRANCH),
        Device("MN_Y1D", "nmos", "Y1", "C", "BT", BRANCH),
        Device("MN_Y2R", "nmos", "Y", "B", "Y2", BRANCH),
        Device("MN_Y2D", "nmos", "Y2", "CN", "AT", BRANCH),
        Device("MN_Y3R", "nmos", "Y", "BN", "Y3", BRANCH),
        Device("MN_Y3D", "nmos", "Y3", "C", "AT", BRANCH),
        Device("MN_Y4R", "nmos", "Y", "BN", "Y4", BRANCH),
        Device("MN_Y4D", "nmos", "Y4", "CN", "BT", BRANCH),
        # rail YN
        Device("MN_Z1R", "nmos", "YN", "B", "Z1", BRANCH),
        Device("MN_Z1D", "nmos", "Z1", "C", "BN", BRANCH),
        Device("MN_Z2R", "nmos", "YN", "B", "Z2", BRANCH),
        Device("MN_Z2D", "nmos", "Z2", "CN", "AN", BRANCH),
        Device("MN_Z3R", "nmos", "YN", "BN", "Z3", BRANCH),
        Device("MN_Z3D", "nmos", "Z3", "C", "AN", BRANCH),
        Device("MN_Z4R", "nmos", "YN", "BN", "Z4", BRANCH),
        Device("MN_Z4D", "nmos", "Z4", "CN", "BN", BRANCH),
        # restorers
        Device("MP_RY", "pmos", "Y", "YN", "VDD", 0.44),
        Device("MP_RYN", "pmos", "YN", "Y", "VDD", 0.44),
        # output inverters in two fingers
        *(Device(f"MN_X_{k}", "nmos", "X", "YN", "VSS", 0.50) for k in FINGERS),
        *(Device(f"MP_X_{k}", "pmos", "X", "YN", "VDD", 0.80) for k in FINGERS),
        *(Device(f"MN_XN_{k}", "nmos", "XN", "Y", "VSS", 0.50) for k in FINGERS),
        *(Device(f"MP_XN_{k}", "pmos", "XN", "Y", "VDD", 0.80) for k in FINGERS),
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
    contact = snap_up(half_gate + rules.poly_to_active + region)
    jumper = snap_up(region + rules.pad_from_active)
    beside_contact = snap_up(2 * contact_metal + rules.metal_space)
    pad_pitch = snap_up(rules.poly_pad + rules.poly_space)
    shift = snap_up(rules.pad_to_line - pair)
    apart = snap_up(2 * region + rules.active_space)

    # levels as in or_maj3_x1, except that the first upper track only clears the contact row: its
    # pads sit on the restorers and their jumpers, where there is no NMOS
    rail = template["rail"]["width"] / 2
    low = [snap_up(rail + rules.metal_space + half_metal)]
    low.append(low[0] + pitch)
    n_high = round(min(template["psd"]["pmos_bottom"] - rules.psd_to_nmos_gate,
                       template["nwell"]["bottom"] - kit.rule("NW.d")), 6)
    n_low = round(n_high - BRANCH, 6)
    _, p_top = row_limits(rules, template)
    if low[1] + half_metal + rules.metal_space > n_low + rules.active_enclosure + 1e-9:
        raise ValueError(f"{NAME}: the branch row does not fit above the lower tracks")
    y_n = n_low + region
    upper = [snap_up(y_n + half_contact + rules.metal_space + half_metal)]
    upper += [round(upper[0] + k * pitch, 6) for k in range(1, 5)]
    p_contact_top = template["tie"]["vdd_bottom"] - rules.active_space
    y_p = min(p_contact_top - region, template["rail"]["vdd_y"] - rail - kit.rule("M1.e") - half_contact)
    if upper[4] + half_metal + rules.metal_space > y_p - half_contact + 1e-9:
        raise ValueError(f"{NAME}: the top track does not clear the PMOS contacts")
    out_pad = n_high + rules.pad_from_active
    # BN sits next to the first track, which carries YN over most of the cell: BN moves the same way
    # as YN in every B arc, where B beside it would slow YN through the coupling
    bus = {"BN": upper[1], "B": upper[2], "C": upper[3], "CN": upper[4]}

    # a poly track under a device keeps its gate's endcap one poly space away
    under_track = round(n_high - (low[0] + half_gate + rules.poly_space + endcap), 6)
    if width("MN_B") > under_track + 1e-9:
        raise ValueError(f"{NAME}: MN_B is wider than the {under_track:g} um that the AN line allows")
    # fingers joined under their drain keep the poly-to-active space from the joining line
    for device in ("MN_XN_1",):
        if n_high - width(device) < low[0] + half_gate + rules.poly_to_active - 1e-9:
            raise ValueError(f"{NAME}: {device} reaches the poly line that joins its gates")
    # gate pads keep the contact-to-active space from the PMOS above them
    for device, level in (("MP_A", upper[2]), ("MP_BT", upper[1]), ("MP_C", upper[1]), ("MP_B", upper[2])):
        if p_top - width(device) < level + rules.pad_from_active - 1e-9:
            raise ValueError(f"{NAME}: {device} reaches the gate pad under it")

    # columns, left to right
    edge = edge_to_contact(rules, template)
    s0_left = edge
    g_y0_left = s0_left + contact
    x_xn = g_y0_left + contact
    g_y0 = x_xn + contact
    s0 = g_y0 + contact
    g_bn = s0 + contact
    d_bt = g_bn + contact
    j_bt = d_bt + jumper

    def strip(start: float) -> list[float]:
        xs = [start]
        for _ in range(4):
            xs += [xs[-1] + strip_contact, xs[-1] + strip_contact + pair]
            xs.append(xs[-1] + strip_contact)
        return xs

    y_cols = strip(j_bt + beside_contact)
    j_ry = y_cols[-1] + jumper
    restorer = [j_ry + jumper]
    for _ in range(4):
        restorer.append(restorer[-1] + contact)
    c5, c4, c3, c2, c1 = restorer
    j_ryn = c1 + jumper
    j_at = j_ryn + pad_pitch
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
    d_x2 = j_x + jumper
    g_yn2 = d_x2 + contact
    s3 = g_yn2 + contact
    g_c = s3 + contact
    d_cn = g_c + contact

    site = template["site"]["width"]
    cell_width = math.ceil((d_cn + edge) / site - 1e-9) * site
    canvas = Canvas(NAME, round(cell_width, 3), template)
    canvas.frame()

    # drawing helpers
    row = RaisedRow(canvas, n_low, n_high, p_top, p_contact_top, y_n, y_p)
    n_active, p_active, n_contact, p_contact = row.n_active, row.p_active, row.n_contact, row.p_contact
    hwire, vwire, pad, vss, vdd = row.hwire, row.vwire, row.pad, row.vss, row.vdd
    inverter_gate, jumped_drain = row.inverter_gate, row.jumped_drain

    def jumped_drain_p(drain: float, jumper: float):
        """A restorer drain taken to the first track through a poly column beside it."""
        p_contact(drain)
        hwire(y_p, jumper, drain)
        canvas.gate(jumper, upper[0], y_p)
        for y in (upper[0], y_p):
            pad(jumper, y)

    # output inverter XN at the left edge, two fingers around its drain, gates joined under the row;
    # the BT inverter shares its right source, so that no line passes under BT
    n_active(s0_left, s0, width("MN_XN_1"))
    n_active(s0, d_bt, width("MN_BT"))
    p_active(s0_left, s0, width("MP_XN_1"), [s0_left, x_xn, s0])
    p_active(s0, d_bt, width("MP_BT"), [s0, d_bt])
    n_contact(x_xn)
    p_contact(x_xn)
    vwire(x_xn, y_n, y_p)
    for x in (g_y0_left, g_y0):
        inverter_gate(x, width("MN_XN_1"), low[0])
    canvas.poly_line(low[0], g_y0_left, g_y0)
    y0_pad = g_y0 + shift
    pad(y0_pad, out_pad, "vertical")
    vwire(y0_pad, upper[0], out_pad)
    for x in (s0_left, s0):
        vss(x)
        vdd(x)

    # BT runs right on the lower track
    inverter_gate(g_bn, width("MN_BT"))
    pad(g_bn, bus["BN"])
    jumped_drain(d_bt, j_bt)
    vwire(d_bt, low[1], y_n)

    # branch rows: true data on the left of Y, complement data on the left of YN. The branch order
    # puts the same net on the pads that lean toward each other across the middle rail contact.
    rows = {
        "Y": (y_cols, ["Y", "BT", "Y", "AT", "Y"], ["BN", "CN", "C", "B", "B", "CN", "C", "BN"]),
        "Z": (z_cols, ["YN", "BN", "YN", "AN", "YN"], ["B", "C", "CN", "BN", "BN", "C", "CN", "B"]),
    }
    strip_top = n_low + BRANCH
    pads: dict[str, list[float]] = {net: [] for net in bus}
    pads["BN"].append(g_bn)
    for name, (xs, contact_nets, gate_nets) in rows.items():
        contacts_x = xs[0::3]
        gates_x = [x for index, x in enumerate(xs) if index % 3]
        canvas.active(contacts_x[0] - region, contacts_x[-1] + region, n_low, strip_top)
        for x in contacts_x:
            n_contact(x)

        columns = []
        if name == "Y":
            columns.append({"x": j_bt, "low": y_n, "high": y_p, "pads": [y_n, y_p],
                            "net": "BT", "movable": False})
        else:
            columns.append({"x": j_b, "low": y_n, "high": y_p, "pads": [y_n, bus["BN"], y_p],
                            "net": "BN", "movable": False})
        for x, net in zip(gates_x, gate_nets):
            columns.append({"x": x, "low": n_low - endcap, "high": bus[net], "pads": [bus[net]],
                            "net": net, "movable": True})
        if name == "Y":
            columns.append({"x": j_ry, "low": upper[0], "high": y_p, "pads": [upper[0], y_p],
                            "net": "Y", "movable": False})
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
        for (xa, na), (xb, nb) in zip(placed, placed[1:]):
            if na == nb and xb - xa < rules.poly_pad + rules.poly_space:
                canvas.poly(xa, bus[na] - half_pad, xb, bus[na] + half_pad)

        # rail contacts rise to the first track; data on the left drops to the Metal1 track and data
        # on the right to the poly track
        for x, net in zip(contacts_x, contact_nets):
            if net in ("Y", "YN"):
                vwire(x, y_n, upper[0])
        vwire(contacts_x[1], low[1], y_n)
        vwire(contacts_x[3], low[0], y_n)
        pad(contacts_x[3], low[0])

    y_contacts = y_cols[0::3]
    z_contacts = z_cols[0::3]
    hwire(low[1], d_bt, y_contacts[1])
    canvas.poly_line(low[0], y_contacts[3], j_at)

    # cross-coupled restorers between the rows, their drains jumped to the first track. Y ends there
    # and YN starts; the Y gate takes Y from the last Y contact at the contact level.
    p_active(c5, c1, width("MP_RY"), [c5, c3, c1])
    jumped_drain_p(c5, j_ry)
    jumped_drain_p(c1, j_ryn)
    vdd(c3)
    canvas.gate(c4, upper[0], p_top + endcap)
    pad(c4 + shift, upper[0])
    canvas.gate(c2, y_n, p_top + endcap)
    pad(c2, y_n)
    hwire(y_n, y_contacts[-1], c2)
    hwire(upper[0], y0_pad, j_ry)
    hwire(upper[0], c4 + shift, g_yn2)

    # AT inverter; AT arrives in poly under the row, AN leaves in poly to the YN row
    n_active(d_at, s_ab, width("MN_AT"))
    p_active(d_at, s_ab, width("MP_AT"), [d_at, s_ab])
    jumped_drain(d_at, j_at, bottom=low[0])
    inverter_gate(g_an, width("MN_AT"), low[0])
    canvas.poly_line(low[0], g_an, z_contacts[3])
    vss(s_ab)
    vdd(s_ab)

    # B inverter shares its source with AT; its drain jumper takes BN to the bus
    n_active(s_ab, d_b, width("MN_B"))
    p_active(s_ab, d_b, width("MP_B"), [s_ab, d_b])
    inverter_gate(g_b, width("MN_B"))
    pad(g_b, bus["B"])
    pads["B"].append(g_b)
    jumped_drain(d_b, j_b, levels=(bus["BN"],))
    pads["BN"].append(j_b)
    vwire(d_b, low[1], y_n)
    hwire(low[1], d_b, z_contacts[1])
    hwire(low[1], z_contacts[3], d_a)

    # A inverter and the X fingers share a source; the X drains meet at one jumper; the second X
    # finger and the C inverter share a source at the right edge
    n_active(d_a, s1, width("MN_A"))
    n_active(s1, d_x, width("MN_X_1"))
    n_active(d_x2, s3, width("MN_X_2"))
    n_active(s3, d_cn, width("MN_C"))
    p_active(d_a, s1, width("MP_A"), [d_a, s1])
    p_active(s1, d_x, width("MP_X_1"), [s1, d_x])
    p_active(d_x2, s3, width("MP_X_2"), [d_x2, s3])
    p_active(s3, d_cn, width("MP_C"), [s3, d_cn])
    jumped_drain(d_a, j_a)
    vwire(d_a, low[1], y_n)
    inverter_gate(g_a, width("MN_A"))
    pad(g_a, upper[2])
    for x in (s1, s3):
        vss(x)
        vdd(x)
    # the second X pad leans away from the C pad
    for x, lean in ((g_yn, 0.0), (g_yn2, -shift)):
        inverter_gate(x, width("MN_X_1"))
        pad(x + lean, out_pad)
        vwire(x + lean, upper[0], out_pad)
    jumped_drain(d_x, j_x)
    jumped_drain(d_x2, j_x)

    # the C pad sits on the BN level, below the PMOS, and leans away from the CN strap
    inverter_gate(g_c, width("MN_C"))
    c_pad = g_c - snap_up(contact_metal + rules.metal_space + half_metal - contact)
    pad(c_pad, upper[1])
    vwire(c_pad, upper[1], bus["C"])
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
        "B": (max(pads["BN"][:-1]) + contact_metal + rules.metal_space, bus["B"] + half_metal - landing,
              max(pads["B"][:-1]), bus["B"] + half_metal),
        "C": (d_x2, bus["C"] + half_metal - landing, c_pad + half_metal, bus["C"] + half_metal),
        "X": (d_x, y_n + half_contact - landing, d_x2, y_n + half_contact),
        "XN": (x_xn - half_metal, out_pad + contact_metal + rules.metal_space,
               x_xn - half_metal + track, p_top - width("MP_XN_1") - rules.metal_space),
    }
    for net, box in pins.items():
        canvas.metal(*box)
        canvas.pin(net, *box)
    canvas.rails_pins()
    return canvas
