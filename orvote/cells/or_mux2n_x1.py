"""or_mux2n_x1: X = S ? A1 : A0 through two NMOS-only pass gates, with a PMOS level restorer."""

import math

from orvote import template as row_template
from orvote.circuit import Circuit, Device
from orvote.layout.kdb import Canvas, Rules, edge_to_contact, gate_reach, row_limits, snap, snap_up

NAME = "or_mux2n_x1"
PORTS = ["A0", "A1", "S", "X", "VDD", "VSS"]
DIRECTIONS = {"A0": "INPUT", "A1": "INPUT", "S": "INPUT", "X": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}


def circuit() -> Circuit:
    # the pass gates carry inverted data into Y; the restorer lifts a passed 1 from VDD - Vtn to
    # VDD once X has fallen, and the output inverter is skewed low so that X falls before that
    return Circuit(NAME, PORTS, [
        Device("MN_S", "nmos", "SN", "S", "VSS", 0.42),
        Device("MP_S", "pmos", "SN", "S", "VDD", 0.50),
        Device("MN_A0", "nmos", "A0N", "A0", "VSS", 0.42),
        Device("MP_A0", "pmos", "A0N", "A0", "VDD", 0.50),
        Device("MN_T0", "nmos", "Y", "SN", "A0N", 0.96),
        Device("MN_T1", "nmos", "Y", "S", "A1N", 0.96),
        Device("MN_A1", "nmos", "A1N", "A1", "VSS", 0.42),
        Device("MP_A1", "pmos", "A1N", "A1", "VDD", 0.50),
        Device("MN_X", "nmos", "X", "Y", "VSS", 0.96),
        Device("MP_X", "pmos", "X", "Y", "VDD", 0.30),
        Device("MP_R", "pmos", "Y", "X", "VDD", 0.30, 0.26),
    ])


def layout(template: dict | None = None) -> Canvas:
    cell = circuit()
    template = template or row_template.load()
    rules = Rules()
    gc = rules.gate_to_contact
    pl = rules.pad_to_line
    mp = rules.metal_pitch
    half = rules.contact / 2
    pad = rules.poly_pad

    # columns, left to right: S inverter, A0 inverter, T0, T1, A1 inverter, output inverter, and
    # the restorer in a PMOS island of its own. The N row is one diffusion chain. S and SN reach
    # T1 and T0 in Metal1 above the A0 inverter and pass under the A0N and Y straps in poly; Y
    # leaves d3 in Metal1 over d4, whose N and P sides are joined in poly, and goes on in poly
    # from the output inverter's gate under the X strap to the restorer's drain.
    n_row = ["MN_S", "MN_A0", "MN_T0", "MN_T1", "MN_A1", "MN_X"]
    p_row = ["MP_S", "MP_A0", None, None, "MP_A1", "MP_X"]

    # channel levels: L and H clear every device of the chain but the output inverter, M lies between
    n_bottom, p_top = row_limits(rules, template)
    n_top = n_bottom + max(cell[name].width for name in n_row[:-1])
    p_bottom = p_top - max(cell[name].width for name in p_row if name)
    low = snap_up(n_top + rules.pad_from_active)
    high = p_bottom - rules.pad_from_active
    middle = snap((low + high) / 2)

    d0 = edge_to_contact(rules, template)
    g1 = d0 + gc
    d1 = g1 + gc
    g2 = d1 + gc
    switch = g2 + snap_up(pad + rules.poly_space)
    d2 = switch + mp
    g3 = d2 + gc
    d3 = g3 + gc
    g4 = d3 + gc
    d4 = g4 + pl
    g5 = d4 + snap_up(pad + rules.poly_space)
    d5 = g5 + gc
    g6 = d5 + gc
    d6 = g6 + gc
    y_pad = d6 - mp
    restorer = cell["MP_R"]
    reach = half + rules.active_enclosure
    landing = max(rules.pad_metal, rules.via + 2 * rules.via_enclosure) / 2
    x_pin_right = d6 - half + 2 * landing
    r_drain = d6 + snap_up(2 * reach + rules.active_space)
    # Y's pad beside the restorer's drain, as far left as the X pin allows
    r_pad = snap_up(x_pin_right + rules.metal_space + half)
    r_gate = max(r_drain + gate_reach(rules, restorer.length),
                 r_pad + snap_up(pad / 2 + rules.poly_space + restorer.length / 2))
    r_source = r_gate + gate_reach(rules, restorer.length)

    site = template["site"]["width"]
    width = math.ceil((r_source + d0) / site - 1e-9) * site
    canvas = Canvas(NAME, round(width, 3), template)
    canvas.frame()

    columns = [d0, d1, d2, d3, d4, d5, d6]
    gates = [g1, g2, g3, g4, g5, g6]

    def row(side: int, device_width: float) -> tuple[float, float]:
        return (n_bottom, n_bottom + device_width) if side == 0 else (p_top - device_width, p_top)

    # N: one chain; P: the two inverter pairs, then the restorer
    canvas.active_run([(gates[i], columns[i], columns[i + 1], cell[name].width) for i, name in enumerate(n_row)],
                      n_bottom, True, reach)
    for first, last in ((0, 2), (4, 6)):
        canvas.active_run([(gates[i], columns[i], columns[i + 1], cell[p_row[i]].width) for i in range(first, last)],
                          p_top, False, reach)
    canvas.active_run([(r_gate, r_drain, r_source, restorer.width)], p_top, False, reach)

    def widths(index: int, names: list) -> float | None:
        near = [names[i] for i in (index - 1, index) if 0 <= i < len(names) and names[i]]
        return min(cell[name].width for name in near) if near else None

    n_metal, p_metal = {}, {}
    for index, x in enumerate(columns):
        inset = rules.active_enclosure
        bottom, top = row(0, widths(index, n_row))
        n_metal[x] = canvas.contact_stack(x, bottom + inset, top - inset)
        p_width = widths(index, p_row)
        if p_width is not None:
            bottom, top = row(1, p_width)
            p_metal[x] = canvas.contact_stack(x, bottom + inset, top - inset)
    for x in (r_drain, r_source):
        bottom, top = row(1, restorer.width)
        p_metal[x] = canvas.contact_stack(x, bottom + rules.active_enclosure, top - rules.active_enclosure)

    # gates
    n_end = n_bottom - rules.poly_endcap
    p_end = p_top + rules.poly_endcap
    line = rules.gate_length / 2
    for x in (g1, g2, g5, g6):
        canvas.gate(x, n_end, p_end)
    canvas.gate(g3, n_end, low + line)
    canvas.gate(g4, n_end, high + line)
    canvas.gate(r_gate, low, p_end, restorer.length)

    # SN into T0 at L and S into T1 at H, in poly from the switch column
    s_pad = d0 + mp
    canvas.poly_line(low, switch, g3)
    canvas.poly_line(high, switch, g4)
    for x, y in ((s_pad, high), (switch, high), (switch, low)):
        canvas.poly_contact(x, y)
    canvas.wire((d0, low), (switch, low))

    # A1N joined through poly at d4
    canvas.gate(d4, low, high)
    canvas.poly_contact(d4, low)
    canvas.poly_contact(d4, high)
    canvas.wire((d4, n_metal[d4][1] - half), (d4, low))
    canvas.wire((d4, high), (d4, p_metal[d4][0] + half))

    # Y from d3 to the output inverter in Metal1, on to the restorer's drain in poly
    canvas.poly_contact(g2, middle)
    canvas.poly_contact(g5, low)
    canvas.poly_contact(y_pad, middle)
    canvas.wire((d3, n_metal[d3][1] - half), (d3, middle), (y_pad, middle))
    canvas.poly_line(middle, y_pad, r_pad)
    canvas.poly_contact(r_pad, middle)
    canvas.wire((r_pad, middle), (r_drain, middle), (r_drain, p_metal[r_drain][0] + half))

    # X to the restorer's gate
    canvas.poly_contact(r_gate, low)
    canvas.wire((d6, low), (r_gate, low))

    # straps and supplies
    for x in (d0, d2, d6):
        canvas.metal(x - half, n_metal[x][0], x + half, p_metal[x][1])
    for x in (d1, d5):
        canvas.metal(x - half, 0, x + half, n_metal[x][1])
        canvas.metal(x - half, p_metal[x][0], x + half, canvas.height)
    canvas.metal(r_source - half, p_metal[r_source][0], r_source + half, canvas.height)

    # pins as tall as a contact pad, which also takes a Via1 landing
    pins = {
        "S": (s_pad - half, high - landing, switch + half, high + landing),
        "A0": (d1 - half, middle - landing, g2 + landing, middle + landing),
        "A1": (g5 - half, low - landing, d6 - half - rules.metal_space, low + landing),
        "X": (d6 - half, n_metal[d6][0], x_pin_right, p_metal[d6][1]),
    }
    for net, box in pins.items():
        canvas.metal(*box)
        canvas.pin(net, *box)
    canvas.rails_pins()
    return canvas
