"""or_mux2_x1: X = S ? A1 : A0 through two complementary transmission gates."""

import math

from orvote import template as row_template
from orvote.circuit import Circuit, Device
from orvote.layout.kdb import Canvas, Rules, edge_to_contact, row_limits, snap, snap_up

NAME = "or_mux2_x1"
PORTS = ["A0", "A1", "S", "X", "VDD", "VSS"]
DIRECTIONS = {"A0": "INPUT", "A1": "INPUT", "S": "INPUT", "X": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}


def circuit() -> Circuit:
    # the TGs pass inverted data into Y, and the output inverter restores it
    return Circuit(NAME, PORTS, [
        Device("MN_S", "nmos", "SN", "S", "VSS", 0.42),
        Device("MP_S", "pmos", "SN", "S", "VDD", 0.64),
        Device("MN_A0", "nmos", "A0N", "A0", "VSS", 0.42),
        Device("MP_A0", "pmos", "A0N", "A0", "VDD", 0.64),
        Device("MN_T0", "nmos", "Y", "SN", "A0N", 0.50),
        Device("MP_T0", "pmos", "Y", "S", "A0N", 0.80),
        Device("MN_T1", "nmos", "Y", "S", "A1N", 0.50),
        Device("MP_T1", "pmos", "Y", "SN", "A1N", 0.80),
        Device("MN_A1", "nmos", "A1N", "A1", "VSS", 0.42),
        Device("MP_A1", "pmos", "A1N", "A1", "VDD", 0.64),
        Device("MN_X", "nmos", "X", "Y", "VSS", 0.60),
        Device("MP_X", "pmos", "X", "Y", "VDD", 1.00),
    ])


def layout(template: dict | None = None) -> Canvas:
    cell = circuit()
    template = template or row_template.load()
    rules = Rules()
    gc = rules.gate_to_contact
    pl = rules.pad_to_line
    mp = rules.metal_pitch
    half = rules.contact / 2

    # columns, left to right: S inverter, A0 inverter, TG0, TG1, A1 inverter, output inverter.
    # The TG pair swaps S and SN between its two gates, and every diffusion column
    # but d4 is strapped in Metal1, so S and SN reach the pair in Metal1 above the
    # A0 inverter and pass under the straps in poly; Y leaves the pair in Metal1
    # over d4, whose N and P sides are joined in poly.
    d0 = edge_to_contact(rules, template)
    g1 = d0 + gc
    d1 = g1 + gc
    g2 = d1 + gc
    switch = g2 + pl
    d2 = switch + mp
    g3 = d2 + gc
    s_upper = d2 + mp
    s_lower = max(g3 + pl, s_upper)
    d3 = s_lower + mp
    g4 = d3 + gc
    d4 = g4 + pl
    g5 = d4 + snap_up(rules.poly_pad + rules.poly_space)
    d5 = g5 + gc
    g6 = d5 + gc
    d6 = g6 + gc
    y_pad = d6 - mp

    site = template["site"]["width"]
    width = math.ceil((d6 + d0) / site - 1e-9) * site
    canvas = Canvas(NAME, round(width, 3), template)
    canvas.frame()

    # rows
    n_bottom, p_top = row_limits(rules, template)
    columns = [d0, d1, d2, d3, d4, d5, d6]
    gates = [g1, g2, g3, g4, g5, g6]
    pairs = [("MN_S", "MP_S"), ("MN_A0", "MP_A0"), ("MN_T0", "MP_T0"),
             ("MN_T1", "MP_T1"), ("MN_A1", "MP_A1"), ("MN_X", "MP_X")]
    end = half + rules.active_enclosure

    def row(side: int, width: float) -> tuple[float, float]:
        return (n_bottom, n_bottom + width) if side == 0 else (p_top - width, p_top)

    for side, edge in ((0, n_bottom), (1, p_top)):
        devices = [(gates[index], columns[index], columns[index + 1], cell[pair[side]].width)
                   for index, pair in enumerate(pairs)]
        canvas.active_run(devices, edge, side == 0, end)

    def widths(index: int, side: int) -> float:
        near = [pairs[i][side] for i in (index - 1, index) if 0 <= i < len(pairs)]
        return min(cell[name].width for name in near)

    n_metal, p_metal = {}, {}
    for index, x in enumerate(columns):
        inset = rules.active_enclosure
        bottom, top = row(0, widths(index, 0))
        n_metal[x] = canvas.contact_stack(x, bottom + inset, top - inset)
        bottom, top = row(1, widths(index, 1))
        p_metal[x] = canvas.contact_stack(x, bottom + inset, top - inset)

    # channel levels: L and H clear every device but the output inverter, which
    # has no pad beside it at those levels; M lies between
    n_top = max(cell[name].width for name, _ in pairs[:-1]) + n_bottom
    p_bottom = p_top - max(cell[name].width for _, name in pairs[:-1])
    low = snap_up(n_top + rules.pad_from_active)
    high = p_bottom - rules.pad_from_active
    middle = snap((low + high) / 2)
    below_high = high - pl
    # A1 sits beside the wider output inverter
    a1_level = snap_up(n_bottom + cell["MN_X"].width + rules.pad_from_active)

    # gates
    n_end = n_bottom - rules.poly_endcap
    p_end = p_top + rules.poly_endcap
    line = rules.gate_length / 2
    for x in (g1, g2, g5, g6):
        canvas.gate(x, n_end, p_end)
    canvas.gate(g3, n_end, below_high + line)
    canvas.gate(g3, high - line, p_end)
    canvas.gate(g4, n_end, low + line)
    canvas.gate(g4, below_high - line, p_end)

    # S and SN into the TG pair, swapped between its gates
    canvas.poly_line(low, switch, g3)
    canvas.poly_line(high, switch, s_upper)
    canvas.poly_line(below_high, g3, g4)
    canvas.poly_line(low, s_lower, g4)
    s_pad = d0 + mp
    for x, y in ((s_pad, high), (switch, high), (switch, low), (s_upper, high), (s_lower, low)):
        canvas.poly_contact(x, y)
    canvas.wire((d0, low), (switch, low))
    canvas.link(high, s_upper, s_lower)
    canvas.wire((s_lower, high), (s_lower, low))

    # A1N joined through poly at d4
    canvas.gate(d4, low, high)
    canvas.poly_contact(d4, low)
    canvas.poly_contact(d4, high)
    canvas.wire((d4, n_metal[d4][1] - half), (d4, low))
    canvas.wire((d4, high), (d4, p_metal[d4][0] + half))

    # input pins and Y into the output inverter
    canvas.poly_contact(g2, middle)
    canvas.poly_contact(g5, a1_level)
    canvas.poly_contact(y_pad, middle)
    canvas.wire((d3, middle), (y_pad, middle))

    # straps and supplies
    for x in (d0, d2, d3, d6):
        canvas.metal(x - half, n_metal[x][0], x + half, p_metal[x][1])
    for x in (d1, d5):
        canvas.metal(x - half, 0, x + half, n_metal[x][1])
        canvas.metal(x - half, p_metal[x][0], x + half, canvas.height)

    # pins as tall as a contact pad, which also takes a Via1 landing
    landing = max(rules.pad_metal, rules.via + 2 * rules.via_enclosure) / 2
    pins = {
        "S": (s_pad - half, high - landing, switch + half, high + landing),
        "A0": (d1 - half, middle - landing, g2 + landing, middle + landing),
        "A1": (g5 - half, a1_level - landing, d6 - half - rules.metal_space, a1_level + landing),
        "X": (d6 - half, n_metal[d6][0], d6 - half + 2 * landing, p_metal[d6][1]),
    }
    for net, box in pins.items():
        canvas.metal(*box)
        canvas.pin(net, *box)
    canvas.rails_pins()
    return canvas

