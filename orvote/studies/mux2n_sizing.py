"""Restorer sizing of or_mux2n_x1 by the pseudo-NMOS ratio, and the pass level against size: python -m
orvote.studies.mux2n_sizing [--pass-level]."""

import argparse
import dataclasses
import math
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from orvote.bench import passlevel
from orvote.cells import or_mux2n_x1
from orvote.char.spice import OPTIONS, Corner, Pool, SimError, batch, corners, echoed, read_wrdata, spiceinit
from orvote.circuit import BULK, Device
from orvote.kit import KitError

LIMITS = Path("signoff/orvote.limits.toml")
OUT = Path("build/studies/mux2n_sizing")
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

SWEEP_WIDTH = 1.0
SWEEP_LENGTH = 0.13
VDS = 0.05
STEP = 0.005
BISECTIONS = 60

# a sweep has turned on once the current at the peak of gm is this many times the current at VGS = 0
ON_RATIO = 100.0


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Threshold:
    vt: float
    kprime: float


def study_corners(limits: Path) -> list[Corner]:
    found = corners(limits)
    missing = [name for name in ("tt", "ss") if name not in found]
    if missing:
        raise StudyError(f"{limits} has no corner {' '.join(missing)}")
    cold = dataclasses.replace(found["ss"], name="ss_cold", temp=-40.0)
    return [found["tt"], found["ss"], cold]


def label(corner: Corner) -> str:
    return f"{corner.process} {corner.vdd:g} V {corner.temp:g} C"


def instance(name: str, kind: str, drain: str, gate: str, source: str, bulk: str,
             width: float, length: float) -> str:
    return f"X{name} {drain} {gate} {source} {bulk} {MODELS[kind]} w={width:g}u l={length:g}u"


# single-device sweep

def sweep_deck(name: str, header: list[str], device: str, kind: str, vdd: float, vds: float = VDS,
               step: float = STEP) -> str:
    """A gate sweep at small drain voltage of one device whose line joins d g 0 0.

    A PMOS is swept with its source and bulk at 0 and the gate and drain below, so the same deck serves both."""
    sign = 1 if kind == "nmos" else -1
    return "\n".join([
        f"* gate sweep of one {kind} at |VDS| = {vds * 1000:g} mV",
        *header,
        f"vd d 0 {sign * vds:g}",
        "vg g 0 0",
        device,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vg 0 {sign * vdd:g} {sign * step:g}",
        f"wrdata {name}.txt i(vd)",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def read_sweep(path: Path, kind: str) -> tuple[np.ndarray, np.ndarray]:
    """|VGS| and the drain current flowing from drain to source (positive for an on device of either kind)."""
    columns = read_wrdata(path)
    for column in ("v-sweep", "i(vd)"):
        if column not in columns:
            raise StudyError(f"{path.name}: no column {column}")
    sign = -1 if kind == "nmos" else 1
    gate = np.abs(columns["v-sweep"])
    current = sign * columns["i(vd)"]
    if len(gate) < 20:
        raise StudyError(f"{path.name}: {len(gate)} points, too few for a gm peak")
    if not np.all(np.diff(gate) > 0):
        raise StudyError(f"{path.name}: the gate voltage does not rise through the sweep")
    return gate, current


def extract(gate: np.ndarray, current: np.ndarray, vds: float, ratio: float) -> Threshold:
    """Vt and k' by linear extrapolation from the point of greatest gm."""
    gm = np.gradient(current, gate)
    peak = int(np.argmax(gm))
    if gm[peak] <= 0 or current[peak] <= 0:
        raise StudyError("the sweep never turns on (gm or current is not positive)")
    if current[peak] < ON_RATIO * abs(current[0]):
        raise StudyError(f"the sweep never turns on (current at the gm peak {current[peak]:.3g} A against "
                         f"{current[0]:.3g} A at VGS = 0)")
    if peak == len(gate) - 1:
        raise StudyError("gm is still rising at the end of the sweep")
    vt = gate[peak] - current[peak] / gm[peak] - vds / 2
    if not 0 < vt < gate[-1]:
        raise StudyError(f"extrapolated Vt {vt:.3f} V lies outside the sweep")
    return Threshold(float(vt), float(gm[peak] / (ratio * vds)))


def sweep(folder: Path, name: str, header: list[str], device: str, kind: str, vdd: float,
          ratio: float) -> Threshold:
    (folder / f"{name}.sp").write_text(sweep_deck(name, header, device, kind, vdd))
    batch(folder, f"{name}.sp")
    gate, current = read_sweep(folder / f"{name}.txt", kind)
    return extract(gate, current, VDS, ratio)


# square law

def stack_ratio(devices: list[tuple[float, float]]) -> float:
    """W/L of one device that stands for a series stack of (W, L) devices with equal gate drive."""
    return 1 / sum(length / width for width, length in devices)


def square_law(device: Threshold, ratio: float, vgs: float, vds: float) -> float:
    overdrive = vgs - device.vt
    if overdrive <= 0:
        return 0.0
    if vds < overdrive:
        return device.kprime * ratio * (overdrive * vds - vds * vds / 2)
    return device.kprime * ratio * overdrive * overdrive / 2


def pull_down(nmos: Threshold, ratio: float, vdd: float, vol: float) -> float:
    return square_law(nmos, ratio, vdd, vol)


def pull_up(pmos: Threshold, ratio: float, vdd: float, vol: float) -> float:
    return square_law(pmos, ratio, vdd, vdd - vol)


def region(device: Threshold, vgs: float, vds: float) -> str:
    if vgs <= device.vt:
        return "off"
    return "triode" if vds < vgs - device.vt else "saturation"


def regions(nmos: Threshold, pmos: Threshold, vdd: float, vol: float) -> str:
    """The regions of the stack and of the restorer with the node at vol."""
    return f"{region(nmos, vdd, vol)} / {region(pmos, vdd, vdd - vol)}"


def bound(nmos: Threshold, pmos: Threshold, stack: float, vdd: float, vol: float) -> float:
    """The greatest restorer W/L that lets the stack pull the node down to vol."""
    if not 0 < vol < vdd:
        raise StudyError(f"VOL {vol:g} V lies outside 0 to {vdd:g} V")
    unit = pull_up(pmos, 1.0, vdd, vol)
    if unit <= 0:
        raise StudyError(f"the restorer is off at VOL {vol:g} V")
    return pull_down(nmos, stack, vdd, vol) / unit


def solve_vol(nmos: Threshold, pmos: Threshold, stack: float, restorer: float, vdd: float,
              steps: int = BISECTIONS) -> float:
    """The node voltage at which the stack and a restorer of the given W/L carry equal currents."""
    low, high = 0.0, vdd
    if pull_up(pmos, restorer, vdd, low) <= 0 or pull_down(nmos, stack, vdd, high) <= 0:
        raise StudyError("the stack or the restorer is off, so the currents never balance")
    for _ in range(steps):
        middle = (low + high) / 2
        if pull_down(nmos, stack, vdd, middle) < pull_up(pmos, restorer, vdd, middle):
            low = middle
        else:
            high = middle
    return (low + high) / 2


# schematic decks

def read_value(log: str, key: str) -> float:
    rows = echoed(log, key)
    if len(rows) != 1 or len(rows[0]) != 1:
        raise StudyError(f"the deck printed {len(rows)} @{key} lines, not one value")
    try:
        return float(rows[0][0])
    except ValueError:
        raise StudyError(f"@{key} value unreadable: {rows[0][0]}") from None


def operating_point(header: list[str], title: str, devices: list[str], vdd: float, node: str, key: str) -> str:
    return "\n".join([
        f"* {title}",
        *header,
        f"vsupply vdd 0 {vdd:g}",
        *devices,
        ".control",
        "op",
        f"let value = v({node})",
        f"echo @{key} $&value",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def trip_deck(header: list[str], vdd: float) -> str:
    """The output inverter with its input tied to its output."""
    cell = or_mux2n_x1.circuit()
    devices = [instance(cell[name].name, cell[name].kind, "y", "y", rail, rail, cell[name].width, cell[name].length)
               for name, rail in (("MN_X", "0"), ("MP_X", "vdd"))]
    return operating_point(header, "output inverter trip of or_mux2n_x1", devices, vdd, "y", "trip")


def restore_deck(header: list[str], vdd: float) -> str:
    """MN_A0 and MN_T0, both gated at VDD, pulling Y down against MP_R gated at 0."""
    cell = or_mux2n_x1.circuit()
    data, passing, restorer = cell["MN_A0"], cell["MN_T0"], cell["MP_R"]
    devices = [
        instance(data.name, "nmos", "a0n", "vdd", "0", "0", data.width, data.length),
        instance(passing.name, "nmos", "y", "vdd", "a0n", "0", passing.width, passing.length),
        instance(restorer.name, "pmos", "y", "0", "vdd", "vdd", restorer.width, restorer.length),
    ]
    return operating_point(header, "pseudo-NMOS gate MN_A0, MN_T0 and MP_R of or_mux2n_x1", devices, vdd, "y", "vol")


def run_value(folder: Path, name: str, deck: str, key: str) -> float:
    (folder / f"{name}.sp").write_text(deck)
    return read_value(batch(folder, f"{name}.sp"), key)


# study

def corner_row(folder: Path, corner: Corner) -> dict:
    cell = or_mux2n_x1.circuit()
    header = corner.header()
    ratio = SWEEP_WIDTH / SWEEP_LENGTH
    found = {}
    for kind in ("nmos", "pmos"):
        device = instance("m", kind, "d", "g", "0", "0", SWEEP_WIDTH, SWEEP_LENGTH)
        found[kind] = sweep(folder, f"sweep_{corner.name}_{kind}", header, device, kind, corner.vdd, ratio)
    trip = run_value(folder, f"trip_{corner.name}", trip_deck(header, corner.vdd), "trip")
    simulated = run_value(folder, f"restore_{corner.name}", restore_deck(header, corner.vdd), "vol")

    stack = stack_ratio([(cell[name].width, cell[name].length) for name in ("MN_A0", "MN_T0")])
    restorer = cell["MP_R"].width / cell["MP_R"].length
    nmos, pmos = found["nmos"], found["pmos"]
    limit = bound(nmos, pmos, stack, corner.vdd, trip)
    vol = solve_vol(nmos, pmos, stack, restorer, corner.vdd)
    return {"corner": corner, "nmos": nmos, "pmos": pmos, "trip": trip, "stack": stack, "bound": limit,
            "bound_regions": regions(nmos, pmos, corner.vdd, trip), "restorer": restorer, "vol": vol,
            "vol_regions": regions(nmos, pmos, corner.vdd, vol), "simulated": simulated}


def table(rows: list[dict]) -> str:
    cell = or_mux2n_x1.circuit()
    first = rows[0]
    sizes = ", ".join(f"{name} {cell[name].width:g}/{cell[name].length:g}"
                      for name in ("MN_A0", "MN_T0", "MP_R", "MN_X", "MP_X"))
    lines = [
        "Written by python -m orvote.studies.mux2n_sizing",
        f"sizes from orvote.cells.or_mux2n_x1 (W/L in um): {sizes}",
        f"sweeps: W/L = {SWEEP_WIDTH:g}/{SWEEP_LENGTH:g} um, |VDS| = {VDS * 1000:g} mV, step {STEP * 1000:g} mV",
        f"NMOS stack MN_A0 + MN_T0 as one device: W/L = {first['stack']:.3f}",
        f"restorer MP_R: W/L = {first['restorer']:.3f}",
        "",
        "| corner | Vtn (V) | k'n (uA/V2) | |Vtp| (V) | k'p (uA/V2) | trip (V) | (W/L)MR,max | stack / MR there "
        "| chosen / max | VOL formula (V) | stack / MR there | VOL DC (V) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(
            f"| {label(row['corner'])} | {row['nmos'].vt:.3f} | {row['nmos'].kprime * 1e6:.0f} "
            f"| {row['pmos'].vt:.3f} | {row['pmos'].kprime * 1e6:.0f} | {row['trip']:.3f} | {row['bound']:.2f} "
            f"| {row['bound_regions']} | {row['restorer'] / row['bound'] * 100:.0f} % | {row['vol']:.3f} "
            f"| {row['vol_regions']} | {row['simulated']:.3f} |")
    return "\n".join(lines) + "\n"


# pass level against size

# widths above one finger are written as parallel instances of equal width
FINGER = 0.96
# The ss levels are read with the delay load as well. Lighter loads on X gave lower levels in
# one-off runs, so 39 fF favours the margin over the bench's buffer load.
LOAD = 39e-15
WORKERS = 4
MARGIN_MIN = 0.050

# Times in ns. The edges follow the sign-off bench, spaced wider because X rises slowly at ss with
# the weakest output PMOS.
LEAD = 2.0
SPACING = 30.0
EDGE = 0.01
READ_AFTER = 0.2
STEP_PS = 5
# X and Y are settled when they sit within this share of the rail
SETTLED = 0.05

PASS_GATES = ("MN_T0", "MN_T1")
SUBCIRCUIT = "or_mux2n_sized"
# A0 edges for the delays and the A0 column
LIFT = "a0_fall"
PULL = "a0_rise"


@dataclass(frozen=True)
class Sizes:
    passing: float
    output_n: float
    output_p: float
    output_p_length: float

    @property
    def name(self) -> str:
        values = (("t", self.passing), ("n", self.output_n), ("p", self.output_p), ("l", self.output_p_length))
        return "_".join(f"{prefix}{round(value * 100)}" for prefix, value in values)


def drawn() -> Sizes:
    cell = or_mux2n_x1.circuit()
    if cell["MN_T0"].width != cell["MN_T1"].width:
        raise StudyError("MN_T0 and MN_T1 are drawn at different widths")
    return Sizes(cell["MN_T0"].width, cell["MN_X"].width, cell["MP_X"].width, cell["MP_X"].length)


def pass_sweep() -> list[Sizes]:
    outputs_p = [(width, 0.13) for width in (0.15, 0.30, 0.42, 0.60)] + [(0.15, 0.26), (0.15, 0.50)]
    # three fingers show the trend beyond the two
    return [Sizes(passing, output_n, width, length)
            for passing in (0.96, 1.92, 2.88) for output_n in (0.96, 1.92, 2.88) for width, length in outputs_p]


def fingers(width: float) -> list[float]:
    count = math.ceil(width / FINGER - 1e-9)
    return [width / count] * count


def sized_devices(sizes: Sizes) -> list[Device]:
    """The schematic devices of or_mux2n_x1 with the swept ones resized; the restorer stays as drawn."""
    cell = or_mux2n_x1.circuit()
    resized = {name: (sizes.passing, cell[name].length) for name in PASS_GATES}
    resized["MN_X"] = (sizes.output_n, cell["MN_X"].length)
    resized["MP_X"] = (sizes.output_p, sizes.output_p_length)
    devices = []
    for device in cell.devices.values():
        width, length = resized.get(device.name, (device.width, device.length))
        widths = fingers(width)
        for index, finger in enumerate(widths, 1):
            name = device.name if len(widths) == 1 else f"{device.name}_{index}"
            devices.append(dataclasses.replace(device, name=name, width=finger, length=length))
    return devices


def device_line(device: Device, nets: dict[str, str] | None = None) -> str:
    nets = nets or {}
    drain, gate, source, bulk = (nets.get(net, net) for net in
                                 (device.drain, device.gate, device.source, BULK[device.kind]))
    return instance(device.name, device.kind, drain, gate, source, bulk, device.width, device.length)


def mux_subcircuit(sizes: Sizes) -> list[str]:
    return [f".subckt {SUBCIRCUIT} {' '.join(or_mux2n_x1.PORTS)}",
            *(device_line(device) for device in sized_devices(sizes)),
            f".ends {SUBCIRCUIT}"]


def trip_devices(sizes: Sizes) -> list[str]:
    """The output inverter with its input tied to its output, on node trip."""
    nets = {"Y": "trip", "X": "trip", "VDD": "vdd", "VSS": "vss"}
    return [device_line(dataclasses.replace(device, name=f"TRIP_{device.name}"), nets)
            for device in sized_devices(sizes) if device.name.startswith(("MN_X", "MP_X"))]


def sequence() -> tuple[list[tuple[float, str, int]], list[passlevel.Edge]]:
    """The bench's input moves at this study's times, and its named edges."""
    levels = dict(passlevel.START)
    moves, edges = [], []
    for index, (pin, level, name) in enumerate(passlevel.EVENTS):
        time = LEAD + index * SPACING
        before = dict(levels)
        levels[pin] = level
        moves.append((time, pin, level))
        if name:
            edges.append(passlevel.Edge(name, pin, level == 1, time, before, dict(levels)))
    return moves, edges


def lifting() -> list[passlevel.Edge]:
    return [edge for edge in sequence()[1] if edge.lifts]


def source(pin: str) -> str:
    return passlevel.pwl_source(pin, sequence()[0], EDGE)


def read_out(key: str, pin: str, node: str, rising: bool, start: float, vdd: float) -> list[str]:
    """V(node) READ_AFTER after pin's first 50 % crossing from start (ns) on, echoed as @key."""
    sense = "rise" if rising else "fall"
    return [f"meas tran {key}_pin when v({pin})={vdd / 2:g} {sense}=1 td={start:g}n",
            f"let {key}_at = {key}_pin + {READ_AFTER:g}e-9",
            f"meas tran {key} find v({node}) at=$&{key}_at",
            f"echo @{key} $&{key}"]


def delay(key: str, pin: str, output: str, rising: bool, start: float, vdd: float) -> list[str]:
    """Time in ps from pin's 50 % crossing to output's crossing in the same sense."""
    sense = "rise" if rising else "fall"
    return [f"meas tran {key}_pin when v({pin})={vdd / 2:g} {sense}=1 td={start:g}n",
            f"meas tran {key}_out when v({output})={vdd / 2:g} {sense}=1 td=$&{key}_pin",
            f"let {key} = ({key}_out - {key}_pin) * 1e12",
            f"echo @{key} $&{key}"]


def value_at(key: str, node: str, time: float) -> list[str]:
    return [f"meas tran {key} find v({node}) at={time:g}n", f"echo @{key} $&{key}"]


def level_keys(delays: bool) -> list[str]:
    keys = ["trip", *(f"x_{edge.name}" for edge in sequence()[1])]
    keys += [f"{prefix}_{edge.name}" for edge in lifting() for prefix in ("y", "ybefore")]
    return keys + ["fall", "rise"] if delays else keys


def level_deck(sizes: Sizes, corner: Corner, delays: bool) -> str:
    """Every lifting edge of the bench; with delays, A0 to X falling and rising as well."""
    moves, edges = sequence()
    by_name = {edge.name: edge for edge in edges}
    stop = moves[-1][0] + SPACING
    lines = [f"* or_mux2n_x1 pass level at {sizes.name}, {label(corner)}: written by "
             "python -m orvote.studies.mux2n_sizing --pass-level",
             *corner.header(),
             *mux_subcircuit(sizes),
             "vvdd vdd 0 {vdd}",
             "vvss vss 0 0",
             *(source(pin) for pin in passlevel.INPUTS),
             f"xmux a0 a1 s x vdd vss {SUBCIRCUIT}",
             f"cload x 0 {LOAD * 1e15:g}f",
             *trip_devices(sizes),
             OPTIONS,
             ".control",
             "op",
             "let vm = v(trip)",
             "echo @trip $&vm",
             f"tran 1p {stop:g}n 0 {STEP_PS}p"]
    for edge in edges:
        lines += value_at(f"x_{edge.name}", "x", edge.time)
        if edge.lifts:
            lines += [*read_out(f"y_{edge.name}", edge.pin.lower(), "xmux.y", edge.rising, edge.time, corner.vdd),
                      *value_at(f"ybefore_{edge.name}", "xmux.y", edge.time)]
    if delays:
        lines += [*delay("fall", "a0", "x", False, by_name[LIFT].time, corner.vdd),
                  *delay("rise", "a0", "x", True, by_name[PULL].time, corner.vdd)]
    return "\n".join([*lines, "quit", ".endc", ".end", ""])


def read_values(log: str, keys: list[str]) -> dict[str, float]:
    values = {key: read_value(log, key) for key in keys}
    for key, value in values.items():
        if not math.isfinite(value):
            raise StudyError(f"@{key} is not finite: {value}")
    return values


def checked(values: dict[str, float], vdd: float) -> dict[str, float]:
    """The figures of one run, once X and Y were settled at each edge and the delays fall in their window."""
    if not 0 < values["trip"] < vdd:
        raise StudyError(f"trip of {values['trip']:g} V lies outside the supply")
    settled = [(f"x_{edge.name}", passlevel.mux(edge.before)) for edge in sequence()[1]]
    settled += [(f"ybefore_{edge.name}", 0) for edge in lifting()]
    for key, level in settled:
        if abs(values[key] / vdd - level) > SETTLED:
            raise StudyError(f"{key} at {values[key]:.3f} V, not settled at {level * vdd:g} V")
    for key in ("fall", "rise"):
        if key in values and not 0 < values[key] < SPACING * 1000:
            raise StudyError(f"delay {key} of {values[key]:g} ps lies outside its window")
    return values


def margin(level: float, trip: float) -> float:
    """Margin of a lifting edge: Y must sit above the trip."""
    return level - trip


@dataclass(frozen=True)
class Level:
    trip: float
    # V(Y) READ_AFTER after each lifting edge, by edge name
    nodes: dict

    def margins(self) -> dict[str, float]:
        return {name: margin(node, self.trip) for name, node in self.nodes.items()}

    def least(self) -> tuple[str, float]:
        if not self.nodes:
            raise StudyError("no lifting edge was read")
        return min(self.margins().items(), key=lambda item: item[1])


@dataclass(frozen=True)
class LevelRow:
    sizes: Sizes
    hot: Level
    cold: Level
    rise: float
    fall: float


def by_cold_margin(rows: list[LevelRow]) -> list[LevelRow]:
    """Least cold margin over the lifting edges first."""
    if not rows:
        raise StudyError("no sizes to sort")
    return sorted(rows, key=lambda row: row.cold.least()[1])


def level_table(rows: list[LevelRow], study: list[Corner], mark: Sizes) -> str:
    typical, hot, cold = study
    ordered = by_cold_margin(rows)
    best = ordered[-1]
    best_a0 = max(rows, key=lambda row: row.cold.margins()[LIFT])
    reached = [row for row in rows if row.cold.least()[1] >= MARGIN_MIN]
    reached_a0 = [row for row in rows if row.cold.margins()[LIFT] >= MARGIN_MIN]
    names = ", ".join(edge.name for edge in lifting())
    lines = [
        "Written by python -m orvote.studies.mux2n_sizing --pass-level",
        "schematic devices of orvote.cells.or_mux2n_x1, widths above "
        f"{FINGER:g} um as parallel instances of equal width, MP_R as drawn",
        f"ideal {EDGE * 1000:g} ps edges on A0, A1 and S in the order of orvote.bench.passlevel, "
        f"{LOAD * 1e15:g} fF on X",
        f"V(Y) {READ_AFTER * 1000:g} ps after the pin's 50 % crossing, margin = V(Y) - output trip",
        f"least = least margin over the lifting edges ({names})",
        f"{LIFT} = A0 falling with S = 0 and A1 = 1",
        f"rise and fall = A0 to X at {label(typical)}",
        "",
    ]
    head = ["MN_T0, MN_T1 W (um)", "MN_X W (um)", "MP_X W/L (um)"]
    for corner in (hot, cold):
        head += [f"trip {corner.temp:g} C (V)", f"V(Y) {LIFT} {corner.temp:g} C (V)",
                 f"margin {LIFT} {corner.temp:g} C (mV)", f"least {corner.temp:g} C (mV)"]
    head += ["rise (ps)", "fall (ps)", ""]
    lines += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row in ordered:
        sizes = row.sizes
        cells = [" + ".join(f"{width:g}" for width in fingers(sizes.passing)),
                 " + ".join(f"{width:g}" for width in fingers(sizes.output_n)),
                 f"{sizes.output_p:g}/{sizes.output_p_length:g}"]
        for level in (row.hot, row.cold):
            edge, least = level.least()
            cells += [f"{level.trip:.3f}", f"{level.nodes[LIFT]:.3f}", f"{level.margins()[LIFT] * 1000:.1f}",
                      f"{least * 1000:.1f} {edge}"]
        cells += [f"{row.rise:.0f}", f"{row.fall:.0f}", "drawn" if sizes == mark else ""]
        lines.append("| " + " | ".join(cells) + " |")
    edge, least = best.cold.least()
    lines += ["",
              f"ss corners: {label(hot)} and {label(cold)}",
              f"greatest least margin at {label(cold)}: {least * 1000:.1f} mV on {edge} ({best.sizes.name})",
              f"sizes reaching {MARGIN_MIN * 1000:g} mV on every lifting edge at {label(cold)}: "
              f"{len(reached)} of {len(rows)}",
              f"greatest {LIFT} margin at {label(cold)}: {best_a0.cold.margins()[LIFT] * 1000:.1f} mV "
              f"({best_a0.sizes.name}), {len(reached_a0)} of {len(rows)} sizes reach {MARGIN_MIN * 1000:g} mV there"]
    return "\n".join(lines) + "\n"


def level_case(pool: Pool, job: tuple[Sizes, Corner, bool]) -> dict[str, float]:
    sizes, corner, delays = job
    _, log = pool.run(f"{sizes.name}_{corner.name}", level_deck(sizes, corner, delays), "pass_level", 2)
    try:
        return checked(read_values(log, level_keys(delays)), corner.vdd)
    except StudyError as error:
        raise StudyError(f"{sizes.name} at {label(corner)}: {error}") from None


def level(values: dict[str, float]) -> Level:
    return Level(values["trip"], {edge.name: values[f"y_{edge.name}"] for edge in lifting()})


def pass_level(folder: Path, study: list[Corner]) -> str:
    typical, hot, cold = study
    mark = drawn()
    sizes = pass_sweep()
    if mark not in sizes:
        raise StudyError(f"the drawn sizes {mark.name} are not in the sweep")
    if LIFT not in {edge.name for edge in lifting()}:
        raise StudyError(f"the bench's sequence has no lifting edge {LIFT}")
    for old in [*folder.glob("w[0-9]*"), folder / "pass_level.txt"]:
        if old.is_dir():
            shutil.rmtree(old)
        else:
            old.unlink(missing_ok=True)

    pool = Pool(folder, WORKERS)
    jobs = [(size, corner, corner is typical) for size in sizes for corner in study]
    found = dict(zip(((size, corner.name) for size, corner, _ in jobs),
                     pool.map(lambda job: level_case(pool, job), jobs)))
    rows = [LevelRow(size, level(found[size, hot.name]), level(found[size, cold.name]),
                     found[size, typical.name]["rise"], found[size, typical.name]["fall"]) for size in sizes]
    return level_table(rows, study, mark)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m orvote.studies.mux2n_sizing")
    parser.add_argument("--pass-level", action="store_true",
                        help="sweep pass gate and output inverter sizes for the pass level at ss")
    args = parser.parse_args(argv)
    if not shutil.which("ngspice"):
        raise StudyError("ngspice is not on PATH")
    root = Path.cwd()
    folder = root / OUT
    folder.mkdir(parents=True, exist_ok=True)
    study = study_corners(root / LIMITS)

    if args.pass_level:
        text = pass_level(folder, study)
        (folder / "pass_level.txt").write_text(text)
        print(text, end="")
        return 0

    for pattern in ("sweep_*", "trip_*", "restore_*", "sizing.txt"):
        for old in folder.glob(pattern):
            old.unlink()
    (folder / ".spiceinit").write_text(spiceinit())
    rows = [corner_row(folder, corner) for corner in study]
    text = table(rows)
    (folder / "sizing.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, SimError, KitError) as error:
        sys.exit(f"mux2n_sizing: {error}")
