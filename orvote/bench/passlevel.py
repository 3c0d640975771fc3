"""Pass node of or_mux2n_x1 against its output trip at ss: python -m orvote.bench.passlevel."""

import argparse
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from orvote.bench.figures import read as read_figures
from orvote.bench.tfilt import run_deck
from orvote.char.spice import OPTIONS, Corner, SimError, batch, read_netlist, spiceinit
from orvote.kit import KitError
from orvote.standby import Device, StandbyError, split_devices, subckt_lines

DECK = Path("benches/mux2n_pass_level/mux2n_pass_level.sp")
GENERATOR = f"python -m orvote.bench.passlevel --write {DECK.parent}"
RUNS = Path("build/bench/mux2n_pass_level")
PENDING = Path("signoff/pending")

CELL = "or_mux2n_x1"
KIT = "sg13g2_mux2_1"
BUFFER = "sg13g2_buf_1"
NETLIST = Path(f"build/extracted/{CELL}.spice")
KIT_NETLISTS = [Path(f"build/extracted/{KIT}.spice"), Path(f"build/extracted/{BUFFER}.spice")]
PORTS = {CELL: ["A0", "A1", "S", "X", "VDD", "VSS"], KIT: ["X", "A0", "A1", "S", "VDD", "VSS"],
         BUFFER: ["X", "A", "VDD", "VSS"]}
NODE = "Y"

MARGIN_MIN = 0.050


@dataclass(frozen=True)
class Condition:
    name: str
    corner: Corner
    # the row of signoff/pending that lists a miss here, if one may
    key: str | None = None

    def __str__(self):
        return f"{self.corner.process}, {self.corner.vdd:g} V, {self.corner.temp:g} C"


CONDITIONS = [
    Condition("ss_hot", Corner("ss", "ss", 1.08, 125)),
    Condition("ss_cold", Corner("ss", "ss", 1.08, -40), "case:mux2n_cold_pass_level"),
]


# stimulus

# times in ns; the ideal sources move in EDGE, each event SPACING after the last
LEAD = 2.0
SPACING = 4.0
EDGE = 0.01
READ_AFTER = 0.2
STEP_PS = 5
# a cell is settled when X (and Y) sit within this share of the rail
SETTLED = 0.05

INPUTS = ("A0", "A1", "S")
START = {"A0": 1, "A1": 1, "S": 0}

# every edge that moves X, each with the unselected input opposite to the selected one's new
# level, so that the off pass gate leaks against Y; unnamed events only set up the next edge
EVENTS = [
    ("A0", 0, "a0_fall"),
    ("A1", 0, None),
    ("A0", 1, "a0_rise"),
    ("S", 1, "s_rise_10"),
    ("S", 0, "s_fall_10"),
    ("A0", 0, None),
    ("A1", 1, None),
    ("S", 1, "s_rise_01"),
    ("S", 0, "s_fall_01"),
    ("S", 1, None),
    ("A0", 1, None),
    ("A1", 0, "a1_fall"),
    ("A0", 0, None),
    ("A1", 1, "a1_rise"),
]


def mux(levels: dict[str, int]) -> int:
    return levels["A1"] if levels["S"] else levels["A0"]


@dataclass(frozen=True)
class Edge:
    name: str
    pin: str
    rising: bool
    time: float
    before: dict
    after: dict

    @property
    def lifts(self) -> bool:
        """Y rises when X falls, through an NMOS that passes a weak 1."""
        return mux(self.after) == 0


def events() -> list[tuple[float, str, int, dict, dict, str | None]]:
    rows, levels = [], dict(START)
    for index, (pin, level, name) in enumerate(EVENTS):
        before = dict(levels)
        levels[pin] = level
        rows.append((LEAD + index * SPACING, pin, level, before, dict(levels), name))
    return rows


def edges() -> list[Edge]:
    return [Edge(name, pin, level == 1, time, before, after)
            for time, pin, level, before, after, name in events() if name]


def stop_time() -> float:
    return LEAD + len(EVENTS) * SPACING


# deck

SIDES = {"mux2n": CELL, "kit": KIT}


def pwl_source(pin: str, moves: list[tuple[float, str, int]], edge: float = EDGE) -> str:
    """An ideal source on pin from its START level through the moves (ns, pin, level)."""
    level = START[pin]
    points = [(0.0, level)]
    for time, moved, new in moves:
        if moved == pin:
            points += [(time, level), (time + edge, new)]
            level = new
    words = " ".join(f"{time:g}n {'{vdd}' if value else 0}" for time, value in points)
    return f"v{pin.lower()} {pin.lower()} 0 pwl({words})"


def source(pin: str) -> str:
    return pwl_source(pin, [(time, moved, new) for time, moved, new, _, _, _ in events()])


def cell_lines(side: str) -> list[str]:
    cell = SIDES[side]
    nets = {"VDD": "vdd", "VSS": "vss", "X": f"{side}_x"}
    nets.update({pin: f"{side}_{pin.lower()}" for pin in INPUTS})
    lines = [f"* {cell}"]
    lines += [f"xbuf_{side}_{pin.lower()} {side}_{pin.lower()} {pin.lower()} vdd vss {BUFFER}" for pin in INPUTS]
    lines.append(f"x{side} {' '.join(nets[port] for port in PORTS[cell])} {cell}")
    lines.append(f"xload_{side} {side}_load {side}_x vdd vss {BUFFER}")
    return lines


def measures(edge: Edge, k: int) -> list[str]:
    pin_sense = "rise" if edge.rising else "fall"
    x_sense = "fall" if edge.lifts else "rise"
    start = f"{edge.time:g}n"
    lines = [f"* {edge.name}"]
    for side in SIDES:
        lines += [f"meas tran pin_{side}{k} when v({side}_{edge.pin.lower()})=$&half {pin_sense}=1 td={start}",
                  f"meas tran cross_{side}{k} when v({side}_x)=$&half {x_sense}=1 td=$&pin_{side}{k}",
                  f"meas tran settled_{side}{k} find v({side}_x) at={start}",
                  f"let delay = (cross_{side}{k} - pin_{side}{k}) * 1e12",
                  f"let start = settled_{side}{k} / rail",
                  f"echo \"delay_{side}_{edge.name} = $&delay\"",
                  f"echo \"start_x_{side}_{edge.name} = $&start\""]
    lines += [f"let read{k} = pin_mux2n{k} + {READ_AFTER:g}e-9",
              f"meas tran node{k} find v(xmux2n.{NODE.lower()}) at=$&read{k}",
              f"meas tran settled_node{k} find v(xmux2n.{NODE.lower()}) at={start}",
              f"let start = settled_node{k} / rail",
              f"echo \"node_{edge.name} = $&node{k}\"",
              f"echo \"start_node_{edge.name} = $&start\""]
    return lines


def deck() -> str:
    title = f"* mux2n_pass_level: {CELL} and {KIT} on the same drivers and load, generated by {GENERATOR}"
    lines = [title,
             f"* node_EDGE is V({NODE}) {READ_AFTER * 1000:g} ps after the pin's 50 % crossing, and",
             "* delay_SIDE_EDGE the time in ps from that crossing to X's. start_ figures are X and Y",
             "* as shares of the rail at the edge.",
             "", "vvdd vdd 0 {vdd}", "vvss vss 0 0", "", "* ideal sources, each through a buffer of its own per cell"]
    lines += [source(pin) for pin in INPUTS]
    for side in SIDES:
        lines += ["", *cell_lines(side)]
    lines += ["", OPTIONS, "", ".control",
              f"tran 1p {stop_time():g}n 0 {STEP_PS}p",
              "let rail = v(vdd)[0]",
              "let half = rail / 2"]
    for k, edge in enumerate(edges()):
        lines += measures(edge, k)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def figure_names() -> list[str]:
    names = []
    for edge in edges():
        for side in SIDES:
            names += [f"delay_{side}_{edge.name}", f"start_x_{side}_{edge.name}"]
        names += [f"node_{edge.name}", f"start_node_{edge.name}"]
    return names


# trip of the output inverter

def trip_circuit(text: str, cell: str, where: str, gate: str = NODE, output: str = "X") -> str:
    """The cell's own output inverter as CELL_trip (gate, output, VDD, VSS), found by device signature."""
    try:
        _, body = subckt_lines(text, cell, where)
    except StandbyError as error:
        raise SimError(str(error)) from None
    if any(line.lstrip().startswith("+") for line in body):
        raise SimError(f"{where}: continuation lines are not read here")
    devices, _ = split_devices(body)
    lines = {line.split()[0]: line for line in body}
    found = []
    for model, rail in (("sg13_lv_nmos", "VSS"), ("sg13_lv_pmos", "VDD")):
        wanted = Device("", model, output, gate, rail, rail).signature()
        matches = [device for device in devices if device.signature() == wanted]
        if not matches:
            raise SimError(f"{where}: no {model} with gate {gate} between {output} and {rail}")
        for device in matches:
            if device.bulk.lower() != rail.lower():
                raise SimError(f"{where}: {device.name} has its bulk on {device.bulk}, not {rail}")
            found.append(lines[device.name])
    return "\n".join([f".subckt {cell}_trip {gate} {output} VDD VSS", *found, f".ends {cell}_trip", ""])


def trip_deck(cell: str, corner: Corner) -> str:
    title = f"* {cell} output inverter trip, input tied to output: written by python -m orvote.bench.passlevel"
    return "\n".join([title, *corner.header(), ".include trip.spice",
                      f"xtrip trip trip vdd vss {cell}_trip", "vvdd vdd 0 {vdd}", "vvss vss 0 0",
                      ".option reltol=1e-6", ".control", "op", "let vm = v(trip)", "echo \"trip = $&vm\"",
                      "quit", ".endc", ".end", ""])


def measure_trip(netlist: Path, cell: str, corner: Corner, folder: Path, gate: str = NODE,
                 output: str = "X") -> float:
    """VM of the cell's output inverter at a DC operating point, in V."""
    if not shutil.which("ngspice"):
        raise SimError("ngspice is not on PATH")
    if not netlist.is_file():
        raise SimError(f"no netlist at {netlist}; run signoff extract signoff/orvote.toml {cell}")
    circuit = trip_circuit(netlist.read_text(), cell, str(netlist), gate, output)
    folder.mkdir(parents=True, exist_ok=True)
    for old in ("trip.sp", "trip.log"):
        (folder / old).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "trip.spice").write_text(circuit)
    (folder / "trip.sp").write_text(trip_deck(cell, corner))
    trip = read_figures(batch(folder, "trip.sp"), ["trip"])["trip"]
    if not 0 < trip < corner.vdd:
        raise SimError(f"{cell}: trip of {trip:g} V lies outside the supply")
    return trip


# figures

@dataclass
class EdgeResult:
    edge: Edge
    node: float
    margin: float
    delays: dict[str, float]


@dataclass
class Result:
    condition: Condition
    trip: float
    edges: list[EdgeResult]

    def least(self) -> EdgeResult:
        return min(self.edges, key=lambda result: result.margin)

    def worst(self, side: str) -> EdgeResult:
        return max(self.edges, key=lambda result: result.delays[side])


def margin(edge: Edge, node: float, trip: float) -> float:
    return node - trip if edge.lifts else trip - node


def settled(value: float, level: int) -> bool:
    return abs(value - level) <= SETTLED


def result(condition: Condition, trip: float, figures: dict[str, float]) -> Result:
    rows = []
    for edge in edges():
        x_before = mux(edge.before)
        for side in SIDES:
            start = figures[f"start_x_{side}_{edge.name}"]
            if not settled(start, x_before):
                raise SimError(f"{SIDES[side]}: X at {start:.3g} of the rail before {edge.name}, not settled")
            delay = figures[f"delay_{side}_{edge.name}"]
            if not 0 < delay < SPACING * 1000:
                raise SimError(f"{SIDES[side]}: delay of {delay:g} ps on {edge.name} lies outside its window")
        start = figures[f"start_node_{edge.name}"]
        if not settled(start, 1 - x_before):
            raise SimError(f"{CELL}: {NODE} at {start:.3g} of the rail before {edge.name}, not settled")
        node = figures[f"node_{edge.name}"]
        rows.append(EdgeResult(edge, node, margin(edge, node, trip),
                               {side: figures[f"delay_{side}_{edge.name}"] for side in SIDES}))
    return Result(condition, trip, rows)


# judging

ROW = re.compile(r"^(\S+)\s+(\S.*)$")


def read_pending(path: Path) -> dict[str, str]:
    """Rows of signoff/pending by key; a line that is neither a comment nor a row fails."""
    if not path.is_file():
        raise SimError(f"no pending list at {path}")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("#"):
            continue
        match = ROW.match(line)
        if not match:
            raise SimError(f"{path}:{number}: not a key and a reason: {line!r}")
        key, reason = match.group(1), match.group(2).strip()
        if key in rows:
            raise SimError(f"{path}:{number}: {key} is listed twice")
        rows[key] = reason
    return rows


def judge(result: Result, pending: dict[str, str]) -> tuple[str, bool]:
    """The verdict line, and whether it fails the run."""
    least = result.least()
    where = f"at {result.condition}"
    if least.margin >= MARGIN_MIN:
        return f"PASS least margin {least.margin * 1000:.1f} mV ({least.edge.name}) is at least " \
               f"{MARGIN_MIN * 1000:g} mV {where}", False
    miss = f"least margin {least.margin * 1000:.1f} mV ({least.edge.name}) is below {MARGIN_MIN * 1000:g} mV {where}"
    key = result.condition.key
    if key and key in pending:
        return f"LISTED {miss}, listed in {PENDING} as {key}", False
    return f"FAIL {miss}", True


def report(result: Result) -> list[str]:
    lines = [f"trip = {result.trip:.4f} V at {result.condition}",
             f"{'edge':<10} {'Y':<7} {'V(Y) V':>7} {'margin mV':>10} {CELL + ' ps':>15} {KIT + ' ps':>17}"]
    for row in result.edges:
        sense = "lifted" if row.edge.lifts else "pulled"
        lines.append(f"{row.edge.name:<10} {sense:<7} {row.node:>7.4f} {row.margin * 1000:>10.1f} "
                     f"{row.delays['mux2n']:>15.1f} {row.delays['kit']:>17.1f}")
    least = result.least()
    lines.append(f"least margin = {least.margin * 1000:.1f} mV ({least.edge.name})")
    for side, cell in SIDES.items():
        worst = result.worst(side)
        lines.append(f"worst delay of {cell} = {worst.delays[side]:.1f} ps ({worst.edge.name})")
    return lines


def run(condition: Condition, netlist: Path, runs: Path, bench: Path = DECK) -> Result:
    for path in [netlist, *KIT_NETLISTS]:
        cell = CELL if path == netlist else path.stem
        found = read_netlist(path)
        if found.cell != cell or found.ports != PORTS[cell]:
            raise SimError(f"{path}: {found.cell} ({' '.join(found.ports)}), not {cell} ({' '.join(PORTS[cell])})")
    folder = runs / condition.name
    trip = measure_trip(netlist, CELL, condition.corner, folder)
    log = run_deck(bench, condition.corner, [netlist, *KIT_NETLISTS], folder)
    return result(condition, trip, read_figures(log, figure_names()))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m orvote.bench.passlevel")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help=f"{CELL}'s netlist")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--pending", type=Path, default=PENDING)
    parser.add_argument("--write", metavar="FOLDER", type=Path, help="write the deck into FOLDER")
    args = parser.parse_args(argv)

    if args.write:
        path = args.write / DECK.name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(deck())
        print(f"wrote {path}")
        return 0

    failed = False
    try:
        pending = read_pending(args.pending)
    except SimError as error:
        print(f"passlevel: {error}", file=sys.stderr)
        return 1
    for condition in CONDITIONS:
        try:
            outcome = run(condition, args.netlist, args.runs)
        except (SimError, KitError, OSError) as error:
            print(f"passlevel at {condition}: {error}", file=sys.stderr)
            failed = True
            continue
        print("\n".join(report(outcome)))
        verdict, fails = judge(outcome, pending)
        print(verdict)
        failed |= fails
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
