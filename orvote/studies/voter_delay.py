"""Delay of or_maj3_x1 split by stage, the kit mapping of maj3 beside it, and what-if sizing on copies of the
extracted netlist: python -m orvote.studies.voter_delay."""

import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from orvote import kit, leakage
from orvote.char import decks, measure
from orvote.char.cells import CELLS, condition, evaluate
from orvote.char.spice import OPTIONS, Corner, Pool, SimError, corners, read_wrdata
from orvote.datasheet import DatasheetError, find_cell, liberty, point, reference_point
from orvote.kit import KitError
from orvote.views.specify import text

# arcs, deck windows and the what-if copies come from or_maj3_x1; or_maj3_x2 has the same function and
# inner net names, so it can be timed as extracted
CELL = "or_maj3_x1"
TIMED = ("or_maj3_x1", "or_maj3_x2")
KIT = "kit_maj3"
LIMITS = Path("signoff/orvote.limits.toml")
OUT = Path("build/studies/voter_delay")
CORNERS = ("tt", "ss")
OUR_LIBERTY = {"tt": Path("lib/orvote_tt.lib"), "ss": Path("lib/orvote_ss.lib")}
KIT_LIBERTY = {"tt": "typ", "ss": "slow"}
PORTS = ("A", "B", "C", "X", "XN", "VDD", "VSS")
WORKERS = 3

# the slowest arc must agree with the committed Liberty this closely
TOLERANCE = 0.03
# or_maj3_x2 aims at a slowest arc within this factor of the kit mapping's worst path
AIM = 1.2

# each output inverter is driven by the rail of the opposite sense
RAILS = {"X": "yn", "XN": "y"}
SECOND = {"A": "at", "B": "bt"}
BRANCH_NETS = {"y", "yn", *(f"{rail}{k}" for rail in "yz" for k in range(1, 5))}
GROUPS = {"output": 4, "restorer": 2, "branch": 16, "input": 6, "second": 4}
# the least drawn width of a thin-oxide device
LEAST_WIDTH = 0.15

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b(.*)$")
SIZE = re.compile(r"\b(w|ad|as|pd|ps)=(\S+)")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")


class StudyError(Exception):
    pass


# arcs and their split

@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    state: tuple[tuple[str, int], ...]
    rising: bool

    @property
    def when(self) -> str:
        return condition(dict(self.state))

    @property
    def edge(self) -> str:
        return "rise" if self.rising else "fall"

    @property
    def name(self) -> str:
        return f"{self.pin} to {self.output} {self.edge} ({self.when})"


@dataclass(frozen=True)
class Split:
    """50 % crossing times (s) of the pin, its inverter output, the moving rail and the output."""
    arc: Arc
    pin: float
    inverter: float
    rail: float
    output: float
    second: float | None = None

    @property
    def stages(self) -> tuple[float, float, float]:
        return self.inverter - self.pin, self.rail - self.inverter, self.output - self.rail

    @property
    def total(self) -> float:
        return self.output - self.pin


@dataclass(frozen=True)
class Delay:
    arc: Arc
    total: float


def arcs() -> list[tuple[str, dict[str, int], list[Arc]]]:
    """Every pin with every side state that moves an output, and the four arcs of that toggle."""
    cell = CELLS[CELL]
    found = []
    for pin in cell.inputs:
        states: dict[str, tuple[dict[str, int], list[Arc]]] = {}
        for output in cell.functions:
            for state, _ in cell.sensitised(pin, output):
                entry = states.setdefault(condition(state), (state, []))
                key = tuple(sorted(state.items()))
                entry[1].extend(Arc(pin, output, key, rising) for rising in (True, False))
        found += [(pin, state, toggled) for state, toggled in states.values()]
    return found


def in_rising(arc: Arc) -> bool:
    """The pin edge that moves the output the arc's way."""
    high = dict(arc.state) | {arc.pin: 1}
    return bool(evaluate(CELLS[CELL].functions[arc.output], high)) == arc.rising


def slowest(items: list):
    """The item with the greatest total; the first of equals."""
    if not items:
        raise StudyError("no arcs to choose from")
    for item in items:
        if not math.isfinite(item.total):
            raise StudyError(f"{item.arc.name}: total {item.total} is not finite")
    found = items[0]
    for item in items[1:]:
        if item.total > found.total:
            found = item
    return found


# waveforms

def column(wave: dict, net: str):
    key = f"v({net})"
    if key not in wave:
        raise StudyError(f"the run wrote no {key}")
    return wave[key]


def crossing(time, value, vdd: float, rising: bool, start: float, stop: float) -> float:
    """The last 50 % crossing in the given sense between start and stop."""
    try:
        return float(measure.last_crossing(time, value, measure.DELAY_LEVEL * vdd, rising, start, stop))
    except measure.MeasureError as error:
        raise StudyError(str(error)) from None


def settled(time, value, vdd: float, rising: bool, start: float, stop: float, share: float = 0.05):
    """The output must leave one rail and reach the other within the window."""
    first, final = (0.0, vdd) if rising else (vdd, 0.0)
    try:
        begin, end = measure.at(time, value, start), measure.at(time, value, stop)
    except measure.MeasureError as error:
        raise StudyError(str(error)) from None
    if abs(begin - first) > share * vdd or abs(end - final) > share * vdd:
        raise StudyError(f"output goes from {begin:.3g} V to {end:.3g} V, not {first:g} V to {final:g} V")


def split(wave: dict, arc: Arc, vdd: float, start: float, stop: float, prefix: str = "xdut.") -> Split:
    time = wave.get("time")
    if time is None:
        raise StudyError("the run wrote no time")
    rising = in_rising(arc)
    output = column(wave, arc.output.lower())
    settled(time, output, vdd, arc.rising, start, stop)
    times = {
        "pin": crossing(time, column(wave, arc.pin.lower()), vdd, rising, start, stop),
        "inverter": crossing(time, column(wave, f"{prefix}{arc.pin.lower()}n"), vdd, not rising, start, stop),
        "rail": crossing(time, column(wave, prefix + RAILS[arc.output]), vdd, not arc.rising, start, stop),
        "output": crossing(time, output, vdd, arc.rising, start, stop),
    }
    if arc.pin in SECOND:
        times["second"] = crossing(time, column(wave, prefix + SECOND[arc.pin]), vdd, rising, start, stop)
    return Split(arc, **times)


def delay(wave: dict, arc: Arc, vdd: float, start: float, stop: float) -> Delay:
    time = wave.get("time")
    if time is None:
        raise StudyError("the run wrote no time")
    output = column(wave, arc.output.lower())
    settled(time, output, vdd, arc.rising, start, stop)
    pin = crossing(time, column(wave, arc.pin.lower()), vdd, in_rising(arc), start, stop)
    return Delay(arc, crossing(time, output, vdd, arc.rising, start, stop) - pin)


# decks

@dataclass(frozen=True)
class Point:
    slew: float     # ns
    load: float     # pF


def toggle_deck(name: str, include: Path, subckt: str, corner: Corner, pin: str, state: dict[str, int],
                probes: list[str], reference: Point) -> tuple[str, tuple[float, float, float]]:
    """The pin rises then falls once as in the characteriser's decks, with the load on X and on XN."""
    cell = CELLS[CELL]
    vdd = corner.vdd
    ramp = reference.slew * 1e-9 * decks.RAMP
    wait = decks.window(corner, cell.settle_ns, reference.load, cell.settle_ps_per_ff) + ramp
    rise = decks.LEAD
    fall = rise + ramp + wait
    stop = fall + ramp + wait
    lines = [f"* {name}: {pin} toggles in {condition(state)} at {corner.name}, {vdd:g} V, {corner.temp:g} C; "
             "written by python -m orvote.studies.voter_delay",
             *corner.header(), f'.include "{include.resolve()}"', OPTIONS,
             f"xdut {' '.join(port.lower() for port in PORTS)} {subckt}",
             *decks.supplies(corner)]
    for other, value in state.items():
        level = vdd if value else 0
        lines.append(f"v{other.lower()} {other.lower()} 0 pwl(0 {level:g} 1 {level:g})")
    lines.append(decks.source(pin.lower(), [(0, 0), (rise, 0), (rise + ramp, vdd), (fall, vdd),
                                            (fall + ramp, 0), (stop + 1e-9, 0)]))
    lines += [f"c{output} {output} 0 {reference.load * 1e3:g}f" for output in ("x", "xn")]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", decks.tran(stop + 10e-12, ramp),
              f"wrdata {name}.txt {' '.join(probes)} i(v{pin.lower()})", "quit", ".endc", ".end", ""]
    return "\n".join(lines), (rise, fall, stop)


def probes(pin: str, inner: bool) -> list[str]:
    nets = ["a", "b", "c", "x", "xn"]
    if inner:
        nets += [f"xdut.{pin.lower()}n", "xdut.y", "xdut.yn"]
        if pin in SECOND:
            nets.append(f"xdut.{SECOND[pin]}")
    return [f"v({net})" for net in nets]


@dataclass
class Toggle:
    pin: str
    state: dict[str, int]
    items: list
    capacitance: float      # fF, on the rising edge


def run_toggle(pool: Pool, name: str, include: Path, subckt: str, corner: Corner, pin: str,
               state: dict[str, int], toggled: list[Arc], reference: Point, inner: bool) -> Toggle:
    deck, (rise, fall, stop) = toggle_deck(name, include, subckt, corner, pin, state, probes(pin, inner), reference)
    folder, _ = pool.run(name, deck, name, 1)
    try:
        wave = read_wrdata(folder / f"{name}.txt")
        items = []
        for arc in toggled:
            start, end = (rise, fall) if in_rising(arc) else (fall, stop)
            items.append(split(wave, arc, corner.vdd, start, end) if inner
                         else delay(wave, arc, corner.vdd, start, end))
        charge = measure.pin_charge(wave["time"], wave[f"i(v{pin.lower()})"], rise, fall)
    except (StudyError, SimError, KeyError, measure.MeasureError) as error:
        raise StudyError(f"{folder / name}: {error}") from None
    return Toggle(pin, state, items, abs(charge) / corner.vdd * 1e15)


# what-if copies of the extracted netlist

def number(word: str) -> float:
    match = NUMBER.match(word.strip().lower())
    if not match:
        raise StudyError(f"unreadable value {word!r}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def group(drain: str, gate: str, source: str, model: str) -> str:
    ends = {drain, source}
    if ends & {"X", "XN"}:
        return "output"
    if model.endswith("pmos") and gate in ("y", "yn") and ends & {"y", "yn"}:
        return "restorer"
    if model.endswith("nmos") and ends & BRANCH_NETS:
        return "branch"
    if gate in ("A", "B", "C"):
        return "input"
    if gate in ("an", "bn") and ends & {"at", "bt"}:
        return "second"
    raise StudyError(f"a device on {drain} {gate} {source} belongs to no group")


def devices(netlist: str) -> dict[str, list[int]]:
    """Line numbers of the device lines in each group; every device must fall in one."""
    found: dict[str, list[int]] = {name: [] for name in GROUPS}
    for index, line in enumerate(netlist.splitlines()):
        match = DEVICE.match(line)
        if match:
            found[group(match.group(2), match.group(3), match.group(4), match.group(6))].append(index)
        elif line[:1] in "Xx":
            raise StudyError(f"unreadable device line: {line}")
    counts = {name: len(lines) for name, lines in found.items()}
    if counts != GROUPS:
        raise StudyError(f"devices by group {counts}, not {GROUPS}")
    return found


def scaled(line: str, factor: float) -> str:
    """W and the junction area and perimeter scaled by one factor."""
    words = SIZE.findall(line)
    if sorted(key for key, _ in words) != ["ad", "as", "pd", "ps", "w"]:
        raise StudyError(f"a device line without w, ad, as, pd and ps: {line}")
    return SIZE.sub(lambda match: f"{match.group(1)}={number(match.group(2)) * factor:.6g}", line)


def width(line: str) -> float:
    words = dict(SIZE.findall(line))
    if "w" not in words:
        raise StudyError(f"a device line without w: {line}")
    return number(words["w"]) * 1e6


@dataclass(frozen=True)
class Variant:
    name: str
    about: str
    # factor by group, or the width in um where the value is given as a string; a group may be narrowed
    # to one device kind, as output.nmos
    changes: tuple[tuple[str, float | str], ...] = ()
    buffered: tuple[str, ...] = ()


def variant_netlist(netlist: str, variant: Variant) -> str:
    lines = netlist.splitlines()
    groups = devices(netlist)
    for key, change in variant.changes:
        name, _, rest = key.partition(".")
        kind, _, gate = rest.partition(".")
        if name not in groups or kind not in ("", "nmos", "pmos"):
            raise StudyError(f"no device group {name} {kind}".rstrip())
        picked = [index for index in groups[name]
                  if (not kind or DEVICE.match(lines[index]).group(6).endswith(kind))
                  and (not gate or DEVICE.match(lines[index]).group(3) == gate)]
        if not picked:
            raise StudyError(f"no device in {key}")
        for index in picked:
            factor = float(change) / width(lines[index]) if isinstance(change, str) else change
            lines[index] = scaled(lines[index], factor)

    # a buffered pin drives only its own inverter; a new inverter after it drives the branch gates
    # that the pin drove, copied from the B second inverter; the new nets carry no wiring
    inverter = [lines[index] for index in groups["second"] if DEVICE.match(lines[index]).group(3) == "bn"]
    for pin in variant.buffered:
        gated = [index for index in groups["branch"] if DEVICE.match(lines[index]).group(3) == pin]
        if len(gated) != 4:
            raise StudyError(f"pin {pin} gates {len(gated)} branch devices, not 4")
        net = f"{pin.lower()}g"
        for index in gated:
            match = DEVICE.match(lines[index])
            lines[index] = " ".join([match.group(1), match.group(2), net, match.group(4), match.group(5),
                                     match.group(6)]) + match.group(7)
        added = []
        for k, line in enumerate(inverter):
            match = DEVICE.match(line)
            nets = [net if word == "bt" else f"{pin.lower()}n" if word == "bn" else word
                    for word in match.group(2, 3, 4, 5)]
            added.append(" ".join([f"Xbuffer_{pin.lower()}{k}", *nets, match.group(6)]) + match.group(7))
        ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
        if len(ends) != 1:
            raise StudyError(f"the netlist has {len(ends)} .ends lines, not 1")
        lines[ends[0]:ends[0]] = added
    return "\n".join(lines) + "\n"


INVERTERS = (("input", 2.0), ("second", 2.0))
STRONGER = (("output", 2.0), ("branch", 2.0), ("restorer", 2.0))

VARIANTS = [
    Variant("drawn", "as extracted"),
    Variant("output_x2", "output inverters at twice the width", (("output", 2.0),)),
    Variant("output_nmos_x2", "output inverter NMOS at twice the width, PMOS as drawn", (("output.nmos", 2.0),)),
    Variant("branch_x1.5", "branch NMOS at 1.5 times the width", (("branch", 1.5),)),
    Variant("branch_x2", "branch NMOS at twice the width", (("branch", 2.0),)),
    Variant("restorer_0.15", f"restorers at {LEAST_WIDTH:g} um", (("restorer", str(LEAST_WIDTH)),)),
    Variant("restorer_x2", "restorers at twice the width", (("restorer", 2.0),)),
    Variant("buffered", "B and C buffered: each pin drives its own inverter only, and a new inverter "
            "after it drives the four branch gates that the pin drove", buffered=("B", "C")),
    Variant("inverters_x2", "input and second inverters at twice the width", INVERTERS),
    Variant("inverters_x3", "input and second inverters at three times the width", (("input", 3.0), ("second", 3.0))),
    Variant("output_x2_inverters_x2", "output, input and second inverters at twice the width",
            (("output", 2.0), *INVERTERS)),
    Variant("inverters_x2_branch_x2_output_x2_restorer_0.15", "inverters, branch NMOS and output inverters at "
            f"twice the width, restorers at {LEAST_WIDTH:g} um",
            (*INVERTERS, ("output", 2.0), ("branch", 2.0), ("restorer", str(LEAST_WIDTH)))),
    Variant("inverters_x2_branch_x2_output_x2_restorer_x2", "inverters, branch NMOS, output inverters and "
            "restorers at twice the width", (*INVERTERS, *STRONGER)),
    Variant("inverters_x3_branch_x2_output_x2_restorer_x2", "inverters at three times the width, branch NMOS, "
            "output inverters and restorers at twice", (("input", 3.0), ("second", 3.0), *STRONGER)),
    Variant("inverters_x4_branch_x2_output_x2_restorer_x2", "inverters at four times the width, branch NMOS, "
            "output inverters and restorers at twice", (("input", 4.0), ("second", 4.0), *STRONGER)),
    Variant("inverters_x3_output_x2_restorer_x2", "inverters at three times the width, output inverters and "
            "restorers at twice, branch NMOS as drawn", (("input", 3.0), ("second", 3.0), ("output", 2.0),
                                                         ("restorer", 2.0))),
    Variant("inverters_x4_output_x2_restorer_x2", "inverters at four times the width, output inverters and "
            "restorers at twice, branch NMOS as drawn", (("input", 4.0), ("second", 4.0), ("output", 2.0),
                                                         ("restorer", 2.0))),
    # or_maj3_x2 as drawn, sized for its standby leakage limit; the output inverters have two fingers
    Variant("or_maj3_x2", "or_maj3_x2's sizes on this netlist: input inverters 0.45/0.88 um, second inverters "
            "0.60/0.68 um, restorers 0.44 um, output inverters 1.0/1.6 um, branch NMOS as drawn",
            (("input.nmos", "0.45"), ("input.pmos", "0.88"), ("second.nmos", "0.60"), ("second.pmos", "0.68"),
             ("restorer", "0.44"), ("output.nmos", "1.00"), ("output.pmos", "1.60"))),
]


# Liberty and OpenSTA

def liberty_value(path: Path, cell: str, arc: Arc, reference: Point) -> float:
    """The Liberty's cell_rise or cell_fall (ns) of the arc's pin and output at the reference point."""
    try:
        library = liberty(path)
        found = find_cell(library, cell, path)
        pins = [pin for pin in found.get_groups("pin") if text(pin.args[0]) == arc.output]
        if len(pins) != 1:
            raise StudyError(f"{path}: {cell} has {len(pins)} pins {arc.output}")
        timings = [timing for timing in pins[0].get_groups("timing")
                   if text(timing.get("related_pin", "")) == arc.pin and "when" not in timing]
        if len(timings) != 1:
            raise StudyError(f"{path}: {cell} has {len(timings)} arcs {arc.pin} to {arc.output} without when")
        value = point(library, timings[0], f"cell_{arc.edge}", f"{cell}: {arc.pin} -> {arc.output}",
                      reference.slew, reference.load)
    except DatasheetError as error:
        raise StudyError(str(error)) from None
    if not math.isfinite(value) or value <= 0:
        raise StudyError(f"{path}: {cell} {arc.pin} to {arc.output} {arc.edge} is {value}")
    return value


def agrees(simulated: float, table: float, tolerance: float = TOLERANCE) -> bool:
    for value in (simulated, table):
        if value is None or not math.isfinite(value) or value <= 0:
            raise StudyError(f"a delay of {value} cannot be compared")
    return abs(simulated - table) <= tolerance * table


def meets_aim(ours: float, kit_worst: float, aim: float = AIM) -> bool:
    for value in (ours, kit_worst):
        if value is None or not math.isfinite(value) or value <= 0:
            raise StudyError(f"a delay of {value} cannot be compared")
    return ours <= aim * kit_worst


STA_ARC = re.compile(r"^@arc (\w+) (\w+) (rise|fall)$")
ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time$")


def sta_script(library: Path, verilog: Path, top: str, reference: Point, pins: list[str],
               outputs: list[str]) -> str:
    lines = [f"read_liberty {library}", f"read_verilog {verilog.resolve()}", f"link_design {top}",
             f"set_input_transition {reference.slew:g} [all_inputs]", f"set_load {reference.load:g} [all_outputs]"]
    for pin in pins:
        for output in outputs:
            for edge in ("rise", "fall"):
                lines += [f'puts "@arc {pin} {output} {edge}"',
                          f"report_checks -unconstrained -from [get_ports {pin}] -{edge}_to [get_ports {output}] "
                          "-format full -digits 4"]
    return "\n".join(lines) + "\n"


def read_sta(report: str, pins: list[str], outputs: list[str]) -> dict[tuple[str, str, str], float]:
    """Arrival time (ns) of every pin, output and output edge from the script's reports."""
    blocks: dict[tuple[str, str, str], list[str]] = {}
    current = None
    for line in report.splitlines():
        match = STA_ARC.match(line.strip())
        if match:
            current = match.groups()
            if current in blocks:
                raise StudyError(f"OpenSTA reported {' '.join(current)} twice")
            blocks[current] = []
        elif current:
            blocks[current].append(line)
    found = {}
    for pin in pins:
        for output in outputs:
            for edge in ("rise", "fall"):
                key = (pin, output, edge)
                if key not in blocks:
                    raise StudyError(f"OpenSTA reported no path {pin} to {output} {edge}")
                arrivals = [float(m.group(1)) for line in blocks[key] if (m := ARRIVAL.match(line))]
                sign = "^" if edge == "rise" else "v"
                ends = [line for line in blocks[key] if re.search(rf"\s[v^] {output} \(out\)$", line.rstrip())]
                if len(arrivals) != 1 or len(ends) != 1:
                    raise StudyError(f"OpenSTA's path {pin} to {output} {edge} is unreadable")
                if f" {sign} {output} (out)" not in ends[0]:
                    raise StudyError(f"OpenSTA's path {pin} to {output} {edge} ends {ends[0].strip()}")
                if not arrivals[0] > 0:
                    raise StudyError(f"OpenSTA's path {pin} to {output} {edge} has arrival {arrivals[0]}")
                found[key] = arrivals[0]
    return found


def run_sta(folder: Path, corner: str, verilog: Path, reference: Point) -> dict[tuple[str, str, str], float]:
    tool = shutil.which("sta")
    if not tool:
        raise StudyError("OpenSTA (sta) is not on PATH")
    cell = CELLS[CELL]
    pins, outputs = cell.inputs, list(cell.functions)
    script = folder / f"{KIT}_{corner}.tcl"
    script.write_text(sta_script(kit.stdcell(KIT_LIBERTY[corner]), verilog, KIT, reference, pins, outputs))
    result = subprocess.run([tool, "-no_init", "-exit", script.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{KIT}_{corner}.log").write_text(output)
    if result.returncode != 0:
        raise StudyError(f"sta exited {result.returncode}; see {folder / f'{KIT}_{corner}.log'}")
    for line in output.splitlines():
        if re.match(r"^\s*(Error|Warning)\b", line):
            raise StudyError(f"sta: {line.strip()}")
    return read_sta(output, pins, outputs)


# tables

def ps(seconds: float) -> str:
    return f"{seconds * 1e12:.0f}"


def rst_table(header: list[str], rows: list[list[str]]) -> str:
    widths = [max(len(row[k]) for row in [header, *rows]) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *(line(row) for row in rows), rule]) + "\n"


def split_rows(splits: list[Split]) -> list[list[str]]:
    rows = []
    for item in splits:
        arc = item.arc
        rows.append([arc.pin, arc.when, arc.output, arc.edge, ps(item.pin),
                     ps(item.inverter), "" if item.second is None else ps(item.second), ps(item.rail),
                     ps(item.output), *(ps(stage) for stage in item.stages), ps(item.total)])
    return rows


SPLIT_HEADER = ["pin", "side", "out", "edge", "pin 50 %", "inverter", "second", "rail", "output",
                "inverter", "rail", "output", "total"]


# the study

def kit_netlist(folder: Path) -> tuple[Path, Path]:
    """The kit mapping of maj3 as orvote.leakage makes it, in this study's own folder."""
    folder.mkdir(parents=True, exist_ok=True)
    try:
        leakage.map_function(KIT, folder)
        netlist = leakage.netlist(KIT, folder)
    except leakage.LeakageError as error:
        raise StudyError(str(error)) from None
    return netlist, folder / f"{KIT}.v"


@dataclass(frozen=True)
class Job:
    corner: Corner
    label: str
    include: Path
    subckt: str
    inner: bool


def measure_all(pool: Pool, jobs: list[Job], reference: Point) -> dict[tuple[str, str], list[Toggle]]:
    """Every toggle of every job on one pool, so that each worker keeps its one run folder; by corner and label."""
    toggles = [(job, pin, state, toggled) for job in jobs for pin, state, toggled in arcs()]

    def one(item):
        job, pin, state, toggled = item
        name = f"{job.label}.{job.corner.name}.{pin}.{condition(state)}".replace("&", "_").replace("!", "n")
        return run_toggle(pool, name, job.include, job.subckt, job.corner, pin, state, toggled, reference, job.inner)

    found: dict[tuple[str, str], list[Toggle]] = {}
    for (job, *_), toggle in zip(toggles, pool.map(one, toggles)):
        found.setdefault((job.corner.name, job.label), []).append(toggle)
    return found


def capacitances(toggles: list[Toggle]) -> list[str]:
    """Pin capacitance (fF) of A, B and C on their rising edges, the greatest over the side states."""
    found = []
    for pin in CELLS[CELL].inputs:
        values = [toggle.capacitance for toggle in toggles if toggle.pin == pin]
        if not values:
            raise StudyError(f"no toggle of pin {pin}")
        found.append(f"{max(values):.1f}")
    return found


def netlist_path(cell: str) -> Path:
    return Path(f"build/extracted/{cell}.spice")


def liberty_line(root: Path, corner: Corner, worst: Split, reference: Point, cell: str = CELL) -> tuple[str, bool]:
    path = OUR_LIBERTY[corner.name]
    table = liberty_value(root / path, cell, worst.arc, reference) * 1e-9
    same = agrees(worst.total, table)
    line = (f"slowest arc {worst.arc.name}: {ps(worst.total)} ps, {path} {ps(table)} ps, "
            f"{(worst.total / table - 1) * 100:+.1f} %, {'within' if same else 'NOT within'} {TOLERANCE * 100:g} %")
    if not same:
        # the tables take the slowest side state from decks of this same form
        line += (f"; the decks match the characteriser's, so the Liberty was most likely made from another "
                 f"{netlist_path(cell)} or characteriser: rerun make lib and compare again")
    return line, same


def corner_report(root: Path, corner: Corner, reference: Point, toggles: dict[str, list[Toggle]],
                  kit_verilog: Path, folder: Path, cell: str = CELL, compare: bool = True) -> tuple[list[str], bool]:
    label = f"{corner.process} {corner.vdd:g} V {corner.temp:g} C"
    sta = run_sta(folder, corner.name, kit_verilog, reference)
    (sta_pin, sta_output, sta_edge), sta_worst = max(sta.items(), key=lambda item: item[1])
    sta_worst *= 1e-9
    kit_delays = [item for toggle in toggles[KIT] for item in toggle.items]
    kit_worst = slowest(kit_delays)
    lines = [f"== {label} ==", "",
             f"kit mapping by OpenSTA on {kit.stdcell(KIT_LIBERTY[corner.name]).name}, no wire load: worst "
             f"{sta_pin} to {sta_output} {sta_edge} {ps(sta_worst)} ps",
             f"kit mapping by ngspice on the extracted kit cells, no wiring between them: worst {kit_worst.arc.name} "
             f"{ps(kit_worst.total)} ps; pin capacitance A, B, C {', '.join(capacitances(toggles[KIT]))} fF", "",
             rst_table(["pin", "side", "out", "edge", "OpenSTA", "ngspice"],
                       [[item.arc.pin, item.arc.when, item.arc.output, item.arc.edge,
                         ps(sta[item.arc.pin, item.arc.output, item.arc.edge] * 1e-9), ps(item.total)]
                        for item in kit_delays])]

    rows, same = [], True
    for name, found in toggles.items():
        if name == KIT:
            continue
        splits = [item for toggle in found for item in toggle.items]
        worst = slowest(splits)
        if name == "drawn":
            if compare:
                line, same = liberty_line(root, corner, worst, reference, cell)
            else:
                line = f"slowest arc {worst.arc.name}: {ps(worst.total)} ps, not compared with the Liberty (--no-liberty)"
            lines += [f"{cell} as extracted", "", rst_table(SPLIT_HEADER, split_rows(splits)), line, ""]
        aim = [("yes" if meets_aim(worst.total, figure) else "no") for figure in (sta_worst, kit_worst.total)]
        rows.append([name, worst.arc.name, *(ps(stage) for stage in worst.stages), ps(worst.total),
                     f"{worst.total / sta_worst:.2f} {aim[0]}", f"{worst.total / kit_worst.total:.2f} {aim[1]}",
                     *capacitances(found)])
    lines += ["what-if sizing, slowest arc of each copy; the ratios are to the kit mapping's worst path, and yes "
              f"where the copy is within {AIM:g} times it", "",
              rst_table(["copy", "slowest arc", "inverter", "rail", "output", "total", "OpenSTA kit", "ngspice kit",
                         "A (fF)", "B (fF)", "C (fF)"], rows),
              f"aim: {ps(AIM * sta_worst)} ps by OpenSTA, {ps(AIM * kit_worst.total)} ps by ngspice", ""]
    return lines, same


def main(argv=None) -> int:
    names = [variant.name for variant in VARIANTS]
    parser = argparse.ArgumentParser(prog="python -m orvote.studies.voter_delay")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--variants", nargs="+", choices=names)
    parser.add_argument("--cell", default=CELL, choices=TIMED)
    parser.add_argument("--no-liberty", action="store_true",
                        help="leave out the check against lib/, for a cell not yet characterised")
    args = parser.parse_args(argv)
    cell = args.cell
    if args.variants is None:
        args.variants = names if cell == CELL else ["drawn"]
    if cell != CELL and set(args.variants) != {"drawn"}:
        raise StudyError(f"what-if copies are made of {CELL} only; time {cell} with --variants drawn")
    netlist = netlist_path(cell)
    root = Path.cwd()
    folder = root / OUT if cell == CELL else root / OUT / cell
    for old in [*folder.glob("w[0-9]*"), folder / "netlists"]:
        if old.is_dir():
            shutil.rmtree(old)
    (folder / "netlists").mkdir(parents=True)

    spec = corners(root / LIMITS)
    reference = Point(*reference_point(liberty(kit.stdcell("typ"))))
    if not (root / netlist).is_file():
        raise StudyError(f"no extracted netlist at {netlist}; run signoff extract first")
    extracted = (root / netlist).read_text()
    # the drawn copy is always run, for the Liberty check
    chosen = [variant for variant in VARIANTS if variant.name in args.variants or variant.name == "drawn"]
    netlists = {}
    for variant in chosen:
        path = folder / "netlists" / f"{cell}_{variant.name}.spice"
        body = variant_netlist(extracted, variant) if cell == CELL else extracted
        path.write_text(f"* {cell} {variant.name}: {variant.about}; a copy of {netlist} written by "
                        "python -m orvote.studies.voter_delay\n" + body)
        netlists[variant.name] = path
    kit_spice, kit_verilog = kit_netlist(folder / "kit")
    pool = Pool(folder, WORKERS)

    lines = [f"reference point: input slew {reference.slew * 1e3:g} ps (20 to 80 %, straight ramp), "
             f"{reference.load * 1e3:g} fF on X and on XN",
             "times in ps from the start of each run; stages: inverter = pin to its inverter output, "
             "rail = inverter output to the rail, output = rail to the output, each at 50 %", ""]
    jobs = [job for name in args.corners for job in
            [Job(spec[name], KIT, kit_spice, KIT, False),
             *(Job(spec[name], variant, path, cell, True) for variant, path in netlists.items())]]
    toggles = measure_all(pool, jobs, reference)
    agreed = True
    for name in args.corners:
        found, same = corner_report(root, spec[name], reference,
                                    {job.label: toggles[name, job.label] for job in jobs if job.corner.name == name},
                                    kit_verilog, folder, cell, not args.no_liberty)
        lines += found
        agreed = agreed and same
    lines += [f"{variant.name}: {variant.about}" for variant in chosen]
    lines += ["", "copies scale W and the junction area and perimeter of the named devices; the wiring "
              "capacitances stay as extracted, and the buffer inverters' nets have none"]
    report = "\n".join(lines) + "\n"
    (folder / "voter_delay.txt").write_text(report)
    print(report, end="")
    print(f"{sum(count for count, _, _ in pool.runs.values())} ngspice runs in {folder}")
    return 0 if agreed else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, SimError, KitError, DatasheetError) as error:
        sys.exit(f"voter_delay: {error}")
