"""klayout.db back end: transistor columns, contacts, poly and Metal1 on the sg13g2_stdcell template."""

import math
from pathlib import Path

import klayout.db as db

from orvote import kit, template as row_template

DBU = 0.001


def snap(value: float) -> float:
    """Round to the kit's drawing grid."""
    grid = kit.rule("grid")
    return round(round(value / grid) * grid, 6)


def snap_up(value: float) -> float:
    grid = kit.rule("grid")
    return round(math.ceil(value / grid - 1e-9) * grid, 6)


def snap_down(value: float) -> float:
    grid = kit.rule("grid")
    return round(math.floor(value / grid + 1e-9) * grid, 6)


class Rules:
    """Rule values by the kit's names, and the few distances that the generators derive from them."""

    def __init__(self):
        r = kit.rule
        self.gate_length = r("Gat.a")
        self.contact = r("Cnt.a")
        self.contact_space = r("Cnt.b")
        self.active_enclosure = r("Cnt.c")
        self.poly_enclosure = r("Cnt.d")
        self.poly_contact_to_active = r("Cnt.e")
        self.contact_to_gate = r("Cnt.f")
        self.active_space = r("Act.b")
        self.active_extension = r("Act.c")
        self.psd_to_nmos_gate = r("pSD.j")
        self.psd_around_pmos_gate = r("pSD.i")
        self.psd_around_active = r("pSD.c")
        self.poly_space = r("Gat.b")
        self.poly_endcap = r("Gat.c")
        self.poly_to_active = r("Gat.d")
        self.metal_width = r("M1.a")
        self.metal_space = r("M1.b")
        self.metal_endcap = r("M1.c1")
        self.metal_area = r("M1.d")
        self.via = r("V1.a")
        self.via_enclosure = r("V1.c")

        half_contact = self.contact / 2
        # gate centre to the centre of a contact column beside it
        self.gate_to_contact = snap_up(self.gate_length / 2 + self.contact_to_gate + half_contact)
        self.poly_pad = self.contact + 2 * self.poly_enclosure
        # a poly pad beside an unrelated poly line
        self.pad_to_line = snap_up(self.poly_pad / 2 + self.poly_space + self.gate_length / 2)
        # a poly line beside an unrelated poly line
        self.line_to_line = snap_up(self.gate_length + self.poly_space)
        # two Metal1 lines of contact width
        self.metal_pitch = snap_up(self.contact + self.metal_space)
        # Metal1 around a poly contact, endcaps along its length
        self.pad_metal = self.contact + 2 * self.metal_endcap
        # lowest and highest centre of a poly contact beside an active edge
        self.pad_from_active = snap_up(self.poly_contact_to_active + half_contact)
        # Metal1 that a Via1 landing needs along a pin, endcaps included
        self.via_span = self.via + 2 * (self.via_enclosure + self.metal_endcap)


def gate_reach(rules: Rules, length: float, narrow: bool = False) -> float:
    """Gate centre to the centre of a contact column beside it, for any channel length.

    A device narrower than a contact's active needs a wider active around the contact,
    and that widening keeps the poly-to-active space from the gate."""
    reach = length / 2 + rules.contact_to_gate + rules.contact / 2
    if narrow:
        reach = max(reach, length / 2 + rules.poly_to_active + rules.active_enclosure + rules.contact / 2)
    return snap_up(reach)


def track_shift(left: float, right: float, span: float, pitch: float) -> float:
    """How far the right end of [left, right] must move for a landing on the first track past left to fit."""
    track = math.ceil((left + span / 2) / pitch - 1e-9) * pitch
    return snap_up(max(0.0, track + span / 2 - right))


def edge_to_contact(rules: Rules, template: dict) -> float:
    """Centre of a contact column at a cell side, keeping half the active space and the pSD enclosure."""
    outside = max(rules.active_space / 2, rules.psd_around_active - template["psd"]["overhang"])
    return snap_up(outside + rules.active_enclosure + rules.contact / 2)


def row_limits(rules: Rules, template: dict) -> tuple[float, float]:
    """Lowest NMOS active edge and highest PMOS active edge that the template's implants and ties allow."""
    psd, tie = template["psd"], template["tie"]
    n_bottom = max(psd["tie_top"] + rules.psd_to_nmos_gate, tie["vss_top"] + rules.active_space)
    p_top = min(psd["pmos_top"] - rules.psd_around_pmos_gate, tie["vdd_bottom"] - rules.active_space,
                tie["vdd_bottom"] - rules.poly_to_active - rules.poly_endcap)
    return snap_up(n_bottom), snap_down(p_top)


class Canvas:
    """One cell: the template frame plus shapes added by the generator, in um."""

    def __init__(self, name: str, width: float, template: dict | None = None):
        self.name = name
        self.width = width
        self.template = template or row_template.load()
        self.rules = Rules()
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self._layers = {}
        site = self.template["site"]["width"]
        if abs(width / site - round(width / site)) > 1e-6:
            raise ValueError(f"{name}: width {width} is not a multiple of the site width {site}")
        self.height = self.template["site"]["height"]

    def layer(self, name: str) -> int:
        if name not in self._layers:
            number, datatype = kit.layer(name)
            self._layers[name] = self.layout.layer(number, datatype)
        return self._layers[name]

    def box(self, layer: str, x0: float, y0: float, x1: float, y1: float):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.shapes(self.layer(layer)).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))

    # frame

    def frame(self):
        t = self.template
        width, height = self.width, self.height
        rail = t["rail"]["width"] / 2
        metal = t["rail"]["layer"]
        self.box(metal, 0, t["rail"]["vss_y"] - rail, width, t["rail"]["vss_y"] + rail)
        self.box(metal, 0, t["rail"]["vdd_y"] - rail, width, t["rail"]["vdd_y"] + rail)

        well = t["nwell"]
        self.box("NWell", -well["overhang"], well["bottom"], width + well["overhang"], well["top"])

        implant = t["psd"]
        self.box("pSD", -implant["overhang"], implant["tie_bottom"], width + implant["overhang"], implant["tie_top"])
        self.box("pSD", -implant["overhang"], implant["pmos_bottom"], width + implant["overhang"], implant["pmos_top"])

        tie = t["tie"]
        self.box("Activ", 0, tie["vss_bottom"], width, tie["vss_top"])
        self.box("Activ", 0, tie["vdd_bottom"], width, tie["vdd_top"])
        half = self.rules.contact / 2
        x = tie["contact_offset"]
        while x + self.rules.contact <= width - tie["contact_offset"] + 1e-9:
            for y in (t["rail"]["vss_y"], t["rail"]["vdd_y"]):
                self.box("Cont", x, y - half, x + self.rules.contact, y + half)
            x += tie["contact_pitch"]

        self.box(t["boundary"]["layer"], 0, 0, width, height)

    # devices

    def active(self, x0: float, x1: float, y0: float, y1: float):
        self.box("Activ", x0, y0, x1, y1)

    def active_run(self, devices: list[tuple[float, float, float, float]], edge: float, upward: bool, reach: float):
        """Active of a diffusion chain from a row edge, one box per (gate, left contact, right contact, width).

        A device wider than its neighbour steps to its own width beyond its drain extension,
        so the step sits clear of its own gate and of the narrower neighbour's."""
        extension = self.rules.active_extension + self.rules.gate_length / 2
        for index, (gate, left, right, width) in enumerate(devices):
            x0, x1 = left - reach, right + reach
            if index > 0 and width > devices[index - 1][3]:
                x0 = gate - extension
            if index < len(devices) - 1 and width > devices[index + 1][3]:
                x1 = gate + extension
            self.active(x0, x1, *((edge, edge + width) if upward else (edge - width, edge)))

    def poly(self, x0: float, y0: float, x1: float, y1: float):
        self.box("GatPoly", x0, y0, x1, y1)

    def gate(self, x: float, y0: float, y1: float, length: float | None = None):
        half = (length or self.rules.gate_length) / 2
        self.poly(x - half, y0, x + half, y1)

    def poly_line(self, y: float, x0: float, x1: float):
        """A horizontal poly line of gate width whose ends meet vertical lines at x0 and x1."""
        half = self.rules.gate_length / 2
        self.poly(min(x0, x1) - half, y - half, max(x0, x1) + half, y + half)

    def contact_stack(self, x: float, y0: float, y1: float) -> tuple[float, float]:
        """As many contacts as fit between y0 and y1 at column x, with their Metal1; returns the Metal1 extent."""
        r = self.rules
        half = r.contact / 2
        count = int((y1 - y0 + r.contact_space + 1e-9) // (r.contact + r.contact_space))
        if count < 1:
            raise ValueError(f"{self.name}: no contact fits between y = {y0:g} and {y1:g} at x = {x:g}")
        span = count * r.contact + (count - 1) * r.contact_space
        start = snap((y0 + y1) / 2 - span / 2)
        for index in range(count):
            bottom = start + index * (r.contact + r.contact_space)
            self.box("Cont", x - half, bottom, x + half, bottom + r.contact)
        top = start + span
        metal = (start - r.metal_endcap, top + r.metal_endcap)
        self.box("Metal1", x - half, metal[0], x + half, metal[1])
        return metal

    def poly_contact(self, x: float, y: float, metal: str = "vertical"):
        """Contact on a poly pad; the Metal1 endcap runs along 'vertical' or 'horizontal'."""
        r = self.rules
        half = r.contact / 2
        pad = r.poly_pad / 2
        self.poly(x - pad, y - pad, x + pad, y + pad)
        self.box("Cont", x - half, y - half, x + half, y + half)
        if metal == "vertical":
            self.box("Metal1", x - half, y - half - r.metal_endcap, x + half, y + half + r.metal_endcap)
        else:
            self.box("Metal1", x - half - r.metal_endcap, y - half, x + half + r.metal_endcap, y + half)

    def metal(self, x0: float, y0: float, x1: float, y1: float):
        self.box("Metal1", x0, y0, x1, y1)

    def link(self, y: float, x0: float, x1: float):
        """Horizontal Metal1 between two poly contacts, as tall as their pads so that no notch is left."""
        half = self.rules.contact / 2
        self.metal(min(x0, x1) - half, y - self.rules.pad_metal / 2, max(x0, x1) + half, y + self.rules.pad_metal / 2)

    def wire(self, *points: tuple[float, float], width: float | None = None):
        """Manhattan Metal1 path through the points, with square ends flush at the end points."""
        half = (width or self.rules.metal_width) / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if abs(xa - xb) > 1e-9 and abs(ya - yb) > 1e-9:
                raise ValueError(f"{self.name}: wire segment {(xa, ya)} to {(xb, yb)} is not Manhattan")
            self.metal(min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def pin(self, net: str, x0: float, y0: float, x1: float, y1: float):
        """A port: Metal1 pin shape over drawn Metal1, and its text at the centre."""
        labels = self.template["labels"]
        self.box(labels["pin"], x0, y0, x1, y1)
        self.label(net, (x0 + x1) / 2, (y0 + y1) / 2)

    def label(self, net: str, x: float, y: float):
        text = db.DText(net, db.DTrans(db.DVector(snap(x), snap(y))))
        self.cell.shapes(self.layer(self.template["labels"]["text"])).insert(text)

    def rails_pins(self):
        t = self.template
        rail = t["rail"]["width"] / 2
        self.pin("VSS", 0, t["rail"]["vss_y"] - rail, self.width, t["rail"]["vss_y"] + rail)
        self.pin("VDD", 0, t["rail"]["vdd_y"] - rail, self.width, t["rail"]["vdd_y"] + rail)

    def merge(self):
        for name, index in self._layers.items():
            if name == self.template["labels"]["text"]:
                continue
            region = db.Region(self.cell.shapes(index))
            region.merge()
            self.cell.shapes(index).clear()
            self.cell.shapes(index).insert(region)

    def write(self, path: Path):
        self.merge()
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


class RaisedRow:
    """Drawing helpers for a row whose NMOS hang from n_high, so that tracks pass under them,
    with the contacts of both rows at one height each (y_n and y_p)."""

    def __init__(self, canvas: Canvas, n_low: float, n_high: float, p_top: float,
                 p_contact_top: float, y_n: float, y_p: float):
        self.canvas = canvas
        self.rules = canvas.rules
        self.n_low, self.n_high, self.p_top = n_low, n_high, p_top
        self.p_contact_top, self.y_n, self.y_p = p_contact_top, y_n, y_p
        rules = self.rules
        self.half_contact = rules.contact / 2
        self.half_metal = rules.metal_width / 2
        self.region = self.half_contact + rules.active_enclosure
        self.contact_metal = self.half_contact + rules.metal_endcap

    def n_active(self, x0: float, x1: float, size: float):
        bottom = min(self.n_low, self.n_high - size)
        self.canvas.active(x0 - self.region, x1 + self.region, bottom, bottom + size)

    def p_active(self, x0: float, x1: float, size: float, contacts: list[float]):
        """PMOS active, with a contact region at each given column up to p_contact_top."""
        self.canvas.active(x0 - self.region, x1 + self.region, self.p_top - size, self.p_top)
        for x in contacts:
            self.canvas.active(x - self.region, x + self.region, self.p_top - size, self.p_contact_top)

    def contact(self, x: float, y: float):
        half = self.half_contact
        self.canvas.box("Cont", x - half, y - half, x + half, y + half)
        self.canvas.metal(x - self.contact_metal, y - half, x + self.contact_metal, y + half)

    def n_contact(self, x: float):
        self.contact(x, self.y_n)

    def p_contact(self, x: float):
        self.contact(x, self.y_p)

    def hwire(self, y: float, x0: float, x1: float):
        self.canvas.wire((x0, y), (x1, y))

    def vwire(self, x: float, y0: float, y1: float):
        self.canvas.wire((x, y0), (x, y1))

    def pad(self, x: float, y: float, metal: str = "horizontal"):
        self.canvas.poly_contact(x, y, metal)

    def vss(self, x: float):
        self.n_contact(x)
        self.canvas.metal(x - self.half_metal, 0, x + self.half_metal, self.y_n)

    def vdd(self, x: float):
        self.p_contact(x)
        self.canvas.metal(x - self.half_metal, self.y_p, x + self.half_metal, self.canvas.height)

    def inverter_gate(self, x: float, n_size: float, bottom: float | None = None):
        """A gate through both rows; bottom takes it further down, to a track under the NMOS."""
        n_bottom = min(self.n_low, self.n_high - n_size) - self.rules.poly_endcap
        self.canvas.gate(x, n_bottom if bottom is None else min(bottom, n_bottom),
                         self.p_top + self.rules.poly_endcap)

    def jumped_drain(self, drain: float, column: float, bottom: float | None = None, levels: tuple = ()):
        """An inverter's NMOS and PMOS drains joined through a poly column beside them, so that
        tracks pass over; pads on the column at other levels take the net to a track."""
        self.n_contact(drain)
        self.p_contact(drain)
        self.hwire(self.y_n, column, drain)
        self.hwire(self.y_p, column, drain)
        self.canvas.gate(column, self.y_n if bottom is None else bottom, self.y_p)
        ys = sorted((self.y_n, *levels, self.y_p))
        for y in ys:
            self.pad(column, y)
        # pads closer than the poly space are filled, to leave no notch
        half_pad = self.rules.poly_pad / 2
        for below, above in zip(ys, ys[1:]):
            if above - below < self.rules.poly_pad + self.rules.poly_space:
                self.canvas.poly(column - half_pad, below, column + half_pad, above)


def pad_offsets(columns: list[dict], rules: Rules, shift: float, name: str) -> list[float]:
    """Sideways shift of each column's bus pad, so that neighbouring pads and lines keep their spaces.

    A column gives x, the ends of its line (low, high), its pad heights (pads), its net, and either
    movable or a fixed offset. Only neighbours are compared, because the column after next is a
    contacted pitch and a gate pair away.
    """
    half_line = rules.gate_length / 2
    half_pad = rules.poly_pad / 2
    space = rules.poly_space - 1e-6

    def clear(a: dict, offset_a: float, b: dict, offset_b: float) -> bool:
        for ya in a["pads"]:
            xa = a["x"] + offset_a
            for yb in b["pads"]:
                xb = b["x"] + offset_b
                gap_x = (xb - half_pad) - (xa + half_pad)
                gap_y = abs(ya - yb) - 2 * half_pad
                if a["net"] == b["net"] and abs(ya - yb) < 1e-6:
                    continue
                if gap_x < space and gap_y < space and math.hypot(max(gap_x, 0), max(gap_y, 0)) < space:
                    return False
            # a's pad beside b's line, and b's pad beside a's line
            if b["low"] - space < ya + half_pad and ya - half_pad < b["high"] + space:
                if (b["x"] - half_line) - (xa + half_pad) < space:
                    return False
        for yb in b["pads"]:
            xb = b["x"] + offset_b
            if a["low"] - space < yb + half_pad and yb - half_pad < a["high"] + space:
                if (xb - half_pad) - (a["x"] + half_line) < space:
                    return False
        return True

    choices = [[-shift, 0.0, shift] if column["movable"] else [column.get("offset", 0.0)] for column in columns]
    # best[i][k]: a feasible history ending with choice k at column i, preferring centred pads
    best = [{k: (abs(offset), [offset]) for k, offset in enumerate(choices[0])}]
    for index in range(1, len(columns)):
        row = {}
        for k, offset in enumerate(choices[index]):
            candidates = [(cost + abs(offset), path + [offset]) for j, (cost, path) in best[-1].items()
                          if clear(columns[index - 1], path[-1], columns[index], offset)]
            if candidates:
                row[k] = min(candidates, key=lambda item: item[0])
        if not row:
            raise ValueError(f"{name}: no pad placement beside column at x = {columns[index]['x']:g}")
        best.append(row)
    return min(best[-1].values(), key=lambda item: item[0])[1]
