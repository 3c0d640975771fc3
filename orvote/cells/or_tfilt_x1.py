"""or_tfilt_x1: X = A once A has held through the delay line; shorter glitches are blocked."""

import math

from orvote import template as row_template
from orvote.circuit import Circuit, Device
from orvote.layout.kdb import Canvas, Rules, edge_to_contact, gate_reach, row_limits, snap, snap_up, track_shift

NAME = "or_tfilt_x1"
PORTS = ["A", "X", "VDD", "VSS"]
DIRECTIONS = {"A": "INPUT", "X": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}


def circuit() -> Circuit:
    # The line was sized on the extracted cell at ff, 1.32 V, -40 C and at ss, 1.08 V,
    # -40 C and 125 C, with A driven both by 10 ps edges and by the kit's sg13g2_buf_1.
    return Circuit(NAME, PORTS, [
        # delay line A -> D0 -> D1 -> D2 -> AD
        Device("MN_D0", "nmos", "D0", "A", "VSS", 0.30),
        Device("MP_D0", "pmos", "D0", "A", "VDD", 0.42),
        Device("MN_D1", "nmos", "D1", "D0", "VSS", 0.36),
        Device("MP_D1", "pmos", "D1", "D0", "VDD", 0.42),
        Device("MN_D2", "nmos", "D2", "D1", "VSS", 0.22),
        Device("MP_D2", "pmos", "D2", "D1", "VDD", 0.42),
        Device("MN_D3", "nmos", "AD", "D2", "VSS", 0.36),
        Device("MP_D3", "pmos", "AD", "D2", "VDD", 0.42),
        # guard gate ZN = !maj(A, AD, XH), which holds while A and AD disagree
        Device("MN_G1", "nmos", "G1", "A", "VSS", 0.30),
        Device("MN_G2", "nmos", "ZN", "AD", "G1", 0.30),
        Device("MN_G3", "nmos", "G3", "A", "VSS", 0.30),
        Device("MN_G4", "nmos", "G3", "AD", "VSS", 0.30),
        Device("MN_G5", "nmos", "ZN", "XH", "G3", 0.30),
        Device("MP_G1", "pmos", "H1", "A", "VDD", 0.42),
        Device("MP_G2", "pmos", "ZN", "AD", "H1", 0.42),
        Device("MP_G3", "pmos", "H3", "A", "VDD", 0.42),
        Device("MP_G4", "pmos", "H3", "AD", "VDD", 0.42),
        Device("MP_G5", "pmos", "ZN", "XH", "H3", 0.42),
        # hold inverter, so that the guard gate does not wait on the load at X
        Device("MN_XH", "nmos", "XH", "ZN", "VSS", 0.15),
        Device("MP_XH", "pmos", "XH", "ZN", "VDD", 0.30),
        # output inverter
        Device("MN_X", "nmos", "X", "ZN", "VSS", 0.42),
        Device("MP_X", "pmos", "X", "ZN", "VDD", 0.64),
    ])


def layout(template: dict | None = None) -> Canvas:
    cell = circuit()
    template = template or row_template.load()
    rules = Rules()
    half = rules.contact / 2
    metal_half = rules.metal_width / 2
    mp = rules.metal_pitch
    site = template["site"]["width"]
    end = half + rules.active_enclosure
    under_contact = rules.contact + 2 * rules.active_enclosure

    # gates and diffusion columns, left to right, in four segments:
    #   [D0] A [S] D0 [D1] | [D2] D1 [S] D2 [AD] | [G3] AD [S] A [G3] XH [ZN] AD . A [S] ZN [XH] | [S] ZN [X]
    # The series node G1/H1 has no contact. The NMOS and PMOS halves of each drain meet
    # only through the poly of the gate they drive, so that A, AD and XH cross between
    # them in Metal1. The output inverter stands apart beyond the XH strap and takes ZN
    # through a poly line from the hold inverter's gate.
    pairs = [("MN_D0", "MP_D0"), ("MN_D1", "MP_D1"), ("MN_D2", "MP_D2"), ("MN_D3", "MP_D3"),
             ("MN_G4", "MP_G4"), ("MN_G3", "MP_G3"), ("MN_G5", "MP_G5"), ("MN_G2", "MP_G2"),
             ("MN_G1", "MP_G1"), ("MN_XH", "MP_XH"), ("MN_X", "MP_X")]
    lengths = [max(cell[n].length, cell[p].length) for n, p in pairs]
    reach = [gate_reach(rules, lengths[i], min(cell[n].width, cell[p].width) < under_contact - 1e-9)
             for i, (n, p) in enumerate(pairs)]
    # The delay line and the hold inverter take their inputs on pads flush with the gate's
    # right side, so that the drain column to the right stands at contact reach.
    pushed = [max(r, snap_up(length / 2 - rules.poly_pad / 2 + half + rules.metal_space + metal_half))
              for r, length in zip(reach, lengths)]
    gap = snap_up(2 * end + rules.active_space)

    def flush(own: int, other: int) -> float:
        # gate pitch where a pad on 'own', flush with its far side, faces the poly of 'other'
        return snap_up(rules.poly_pad + rules.poly_space + (lengths[other] - lengths[own]) / 2)

    x = {}
    g = [0.0] * len(pairs)
    x["D0"] = edge_to_contact(rules, template)
    g[0] = x["D0"] + reach[0]
    x["S0"] = g[0] + reach[0]
    g[1] = max(x["S0"] + reach[1], g[0] + flush(1, 0))
    x["D1"] = g[1] + pushed[1]
    x["D2"] = x["D1"] + gap
    g[2] = x["D2"] + reach[2]
    x["S1"] = g[2] + reach[2]
    g[3] = max(x["S1"] + reach[3], g[2] + flush(3, 2))
    x["AD"] = g[3] + pushed[3]
    x["G3L"] = x["AD"] + gap
    g[4] = x["G3L"] + reach[4]
    x["S2"] = g[4] + reach[4]
    g[5] = x["S2"] + reach[5]
    x["G3R"] = g[5] + reach[5]
    g[6] = x["G3R"] + reach[6]
    x["ZN"] = g[6] + reach[6]
    g[7] = max(x["ZN"] + reach[7], g[6] + flush(7, 6))
    g[8] = g[7] + snap_up(lengths[7] / 2 + rules.poly_space + lengths[8] / 2)
    x["S3"] = g[8] + reach[8]
    g[9] = max(x["S3"] + reach[9], g[8] + flush(8, 9))
    x["XH"] = g[9] + pushed[9]
    x["S4"] = x["XH"] + gap
    g[10] = x["S4"] + reach[10]
    x["X"] = g[10] + reach[10]
    x = {name: round(value, 6) for name, value in x.items()}
    g = [round(value, 6) for value in g]

    width = math.ceil((x["X"] + x["D0"]) / site - 1e-9) * site
    canvas = Canvas(NAME, round(width, 3), template)
    canvas.frame()

    # segments as columns around their gates; None is the series node
    segments = [
        (["D0", "S0", "D1"], [0, 1]),
        (["D2", "S1", "AD"], [2, 3]),
        (["G3L", "S2", "G3R", "ZN", None, "S3", "XH"], [4, 5, 6, 7, 8, 9]),
        (["S4", "X"], [10]),
    ]
    n_bottom, p_top = row_limits(rules, template)

    def row(side: int, height: float) -> tuple[float, float]:
        return (n_bottom, n_bottom + height) if side == 0 else (p_top - height, p_top)

    def size(index: int, side: int) -> float:
        return cell[pairs[index][side]].width

    # channels; a device wider than its neighbour steps down beyond its own drain extension
    for columns, gates in segments:
        last = len(gates) - 1
        for k, index in enumerate(gates):
            left = x[columns[k]] if columns[k] else (g[index - 1] + g[index]) / 2
            right = x[columns[k + 1]] if columns[k + 1] else (g[index] + g[index + 1]) / 2
            left -= end if k == 0 else 0
            right += end if k == last else 0
            for side in (0, 1):
                here_left, here_right = left, right
                if k > 0 and size(index, side) > size(gates[k - 1], side):
                    here_left = min(left, g[index] - lengths[index] / 2 - rules.active_extension)
                if k < last and size(index, side) > size(gates[k + 1], side):
                    here_right = max(right, g[index] + lengths[index] / 2 + rules.active_extension)
                canvas.active(here_left, here_right, *row(side, size(index, side)))

    # contact columns, on a wider active where the devices are narrower than a contact
    n_metal, p_metal, n_region, p_region = {}, {}, {}, {}
    for columns, gates in segments:
        for k, name in enumerate(columns):
            if name is None:
                continue
            near = [gates[i] for i in (k - 1, k) if 0 <= i < len(gates)]
            for side, metal, region in ((0, n_metal, n_region), (1, p_metal, p_region)):
                height = max(under_contact, min(size(i, side) for i in near))
                bottom, top = row(side, height)
                canvas.active(x[name] - end, x[name] + end, bottom, top)
                region[name] = (bottom, top)
                inset = rules.active_enclosure
                metal[name] = canvas.contact_stack(x[name], bottom + inset, top - inset)

    # Routing levels between the rows, one Metal1 pitch apart. Only the ZN poly line and
    # the X pin pass the output inverter, so its taller devices are left out. A pushed
    # pad with vertical Metal1 overhangs the supply stub on its left and keeps a full
    # space above or below it.
    inner = [name for name in x if name not in ("S4", "X")]
    channels = range(len(pairs) - 1)
    overhung = ["S0", "S1", "S3"]
    n_top = max(max(n_region[name][1] for name in inner) + rules.pad_from_active,
                n_bottom + max(size(i, 0) for i in channels) + rules.pad_from_active,
                max(n_metal[name][1] for name in inner) + rules.metal_space + metal_half,
                max(n_metal[name][1] for name in overhung) + rules.metal_space + rules.pad_metal / 2)
    p_bottom = min(min(p_region[name][0] for name in inner) - rules.pad_from_active,
                   p_top - max(size(i, 1) for i in channels) - rules.pad_from_active,
                   min(p_metal[name][0] for name in inner) - rules.metal_space - metal_half,
                   min(p_metal[name][0] for name in overhung) - rules.metal_space - rules.pad_metal / 2)
    level = [snap_up(n_top) + k * mp for k in range(5)]
    level = [round(y, 6) for y in level]
    if level[-1] > p_bottom + 1e-9:
        raise ValueError(f"{NAME}: five routing levels need {level[-1]:g} um, the rows leave {p_bottom:g} um")

    # gates: each half at its own device's length
    middle = snap((level[0] + level[-1]) / 2)
    for index, (n_name, p_name) in enumerate(pairs):
        canvas.gate(g[index], n_bottom - rules.poly_endcap, middle, cell[n_name].length)
        canvas.gate(g[index], middle, p_top + rules.poly_endcap, cell[p_name].length)

    def stub(name: str, side: int, y: float):
        if side == 0:
            canvas.wire((x[name], n_metal[name][1] - half), (x[name], y))
        else:
            canvas.wire((x[name], p_metal[name][0] + half), (x[name], y))

    def pushed_pad(gate: int) -> float:
        return g[gate] + lengths[gate] / 2 - rules.poly_pad / 2

    def drain(name: str, gate: int, n_level: int, p_level: int, pad_x: float, metal: str):
        """NMOS and PMOS halves of a drain, each on its own level to a contact on the gate it drives."""
        for side, k in ((0, n_level), (1, p_level)):
            stub(name, side, level[k])
            canvas.wire((x[name], level[k]), (pad_x, level[k]))
            canvas.poly_contact(pad_x, level[k], metal)

    # delay line
    drain("D0", 1, 0, 4, pushed_pad(1), "vertical")
    drain("D1", 2, 1, 3, pushed_pad(2), "horizontal")
    drain("D2", 3, 0, 4, pushed_pad(3), "vertical")

    # AD to both of its guard gates on the NMOS level, the PMOS half joins on the first
    ad_pad = g[7] + lengths[7] / 2 - rules.poly_pad / 2
    stub("AD", 0, level[1])
    stub("AD", 1, level[3])
    canvas.wire((x["AD"], level[1]), (ad_pad, level[1]))
    canvas.wire((x["AD"], level[3]), (g[4], level[3]))
    canvas.poly_contact(g[4], level[1], "horizontal")
    canvas.poly_contact(g[4], level[3], "horizontal")
    canvas.poly_contact(ad_pad, level[1], "horizontal")

    # G3 and H3 across the supply column between them
    for side, k in ((0, 0), (1, 4)):
        stub("G3L", side, level[k])
        stub("G3R", side, level[k])
        canvas.wire((x["G3L"], level[k]), (x["G3R"], level[k]))

    # ZN into the hold inverter; its PMOS half lands above XH, which passes on the level below
    zn_high = snap_up(level[3] + metal_half + rules.metal_space + rules.pad_metal / 2)
    stub("ZN", 0, level[0])
    stub("ZN", 1, level[4])
    zn_pad = pushed_pad(9)
    canvas.wire((x["ZN"], level[0]), (zn_pad, level[0]))
    canvas.wire((x["ZN"], level[4]), (zn_pad, level[4]), (zn_pad, zn_high))
    canvas.poly_contact(zn_pad, level[0])
    canvas.poly_contact(zn_pad, zn_high)

    # ZN on to the output inverter in poly, under the XH strap
    canvas.poly_line(level[2], g[9], g[10])

    # XH: strap, back to its guard gate
    canvas.metal(x["XH"] - half, n_metal["XH"][0], x["XH"] + half, p_metal["XH"][1])
    canvas.wire((g[6], level[3]), (x["XH"], level[3]))
    canvas.poly_contact(g[6], level[3], "horizontal")

    # A: the D0 inverter and both guard gates on the middle level
    a_pad = g[8] - lengths[8] / 2 + rules.poly_pad / 2
    for gate_x in (g[0], g[5], a_pad):
        canvas.poly_contact(gate_x, level[2], "horizontal")
    canvas.wire((g[0], level[2]), (a_pad, level[2]))

    # supplies
    for name in ("S0", "S1", "S2", "S3", "S4"):
        canvas.metal(x[name] - half, 0, x[name] + half, n_metal[name][1])
        canvas.metal(x[name] - half, p_metal[name][0], x[name] + half, canvas.height)

    # X: strap
    canvas.metal(x["X"] - half, n_metal["X"][0], x["X"] + half, p_metal["X"][1])

    # pins, each wide enough for a Via1 across a Metal2 track; the tracks lie on the site grid
    landing = max(rules.pad_metal, rules.via + 2 * rules.via_enclosure) / 2
    pins = {
        "A": (x["D0"] - half, level[2] - landing, x["D1"] - half - rules.metal_space, level[2] + landing),
        "X": (x["XH"] + half + rules.metal_space, level[2] - landing, x["X"] + half, level[2] + landing),
    }
    for net, box in pins.items():
        if track_shift(box[0], box[2], rules.via_span, site) > 0:
            raise ValueError(f"{NAME}: pin {net} from {box[0]:g} to {box[2]:g} um holds no Via1 on a track")
        canvas.metal(*box)
        canvas.pin(net, *box)
    canvas.rails_pins()
    return canvas
