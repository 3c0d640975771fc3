"""Standby power of a cell in every input and stored state: python -m orvote.standby CELL.

signoff runs this as the command of the bench leak_CELL. It writes nothing in the project: the
decks under benches/leakage/ are run in $SIGNOFF_DIR beside the cell's netlist, a copy of that
netlist whose restorer and output-inverter devices draw VDD through zero-volt sources, and the
header of the corner. Figures are printed in pW as signoff reads them.
"""

import argparse
import itertools
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from orvote import kit
from orvote.char.spice import SimError, batch, spiceinit

DECKS = Path("benches/leakage")
GENERATOR = "python -m orvote.standby --write"

# the settling transient enters each state at EDGE and averages its power over the last AVERAGE
EDGE, SETTLE, AVERAGE = 1e-9, 2e-6, 10e-9
# the flip-flops' preamble: D is stored at the first clock edge, then D takes its own level; a reset
# state stores a 1 first and pulls the reset low at RESETS, so the deck shows the reset clearing it
CAPTURE, RELEASE, RESETS, D_MOVES, FAST = 1e-9, 3e-9, 4e-9, 5e-9, 20e-12


class StandbyError(Exception):
    pass


@dataclass(frozen=True)
class Flop:
    clock: str
    data: str
    output: str
    # asynchronous active-low reset, which clears the output
    reset: str | None = None


@dataclass(frozen=True)
class Bench:
    cell: str
    inputs: list[str]
    flop: Flop | None = None
    # inputs held at one level in every state, such as an inactive reset
    held: dict[str, int] = field(default_factory=dict)
    # devices of the hand CDL whose VDD current is printed apart, by group
    groups: dict[str, list[str]] = field(default_factory=dict)
    schematic: str = "cells/{cell}.cdl"


OUTPUT_X = ["MN_X", "MP_X"]

BENCHES = {bench.cell: bench for bench in [
    Bench("or_mux2_x1", ["A0", "A1", "S"], groups={"output": OUTPUT_X}),
    Bench("or_maj3_x1", ["A", "B", "C"],
          groups={"restorer": ["MP_RY", "MP_RYN"], "output": OUTPUT_X + ["MN_XN", "MP_XN"]}),
    Bench("or_dfftg_x1", ["CK", "D"], Flop("CK", "D", "Q"), groups={"output": ["MN_Q", "MP_Q"]}),
    Bench("or_tfilt_x1", ["A"], groups={"output": OUTPUT_X}),
    Bench("or_mux2n_x1", ["A0", "A1", "S"], groups={"restorer": ["MP_R"], "output": OUTPUT_X}),
    Bench("or_xor2_x1", ["A", "B"], groups={"restorer": ["MP_RY", "MP_RYN"], "output": OUTPUT_X}),
    Bench("or_maj3_x2", ["A", "B", "C"],
          groups={"restorer": ["MP_RY", "MP_RYN"],
                  "output": ["MN_X_1", "MN_X_2", "MP_X_1", "MP_X_2", "MN_XN_1", "MN_XN_2", "MP_XN_1", "MP_XN_2"]}),
    # the reset is a free input, so the worst state covers a block held in reset
    Bench("or_dfftgr_x1", ["CK", "D", "RN"], Flop("CK", "D", "Q", reset="RN"),
          groups={"output": ["MN_Q", "MP_Q"]}),
    # kit counterparts, measured by the same decks
    Bench("sg13g2_mux2_1", ["A0", "A1", "S"], schematic="kit"),
    Bench("sg13g2_xor2_1", ["A", "B"], schematic="kit"),
    Bench("sg13g2_dfrbp_1", ["CLK", "D", "RESET_B"], Flop("CLK", "D", "Q"), held={"RESET_B": 1},
          schematic="kit"),
    Bench("kit_maj3", ["A", "B", "C"], schematic="build/leakage/kit_maj3.cdl"),
]}


# CDL devices

@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str

    def signature(self):
        return self.model, self.gate.lower(), frozenset((self.drain.lower(), self.source.lower()))


def subckt_lines(text: str, cell: str, where: str) -> tuple[list[str], list[str]]:
    """Ports and element lines of one complete subcircuit in CDL or SPICE, comments left out."""
    lines, ports = [], None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = words[2:]
        elif head == ".ends" and ports is not None:
            return ports, lines
        elif ports is not None:
            lines.append(line)
    if ports is None:
        raise StandbyError(f"{where}: no subcircuit {cell}")
    raise StandbyError(f"{where}: subcircuit {cell} has no .ends")


def split_devices(lines: list[str]) -> tuple[list[Device], list[str]]:
    """MOS devices, and the other element lines."""
    devices, others = [], []
    for line in lines:
        words = line.split()
        if words[0][0] in "MmXx" and len(words) > 5 and words[5].startswith("sg13_"):
            devices.append(Device(words[0], words[5], *words[1:5]))
        else:
            others.append(line)
    return devices, others


def schematic(bench: Bench) -> tuple[list[str], list[Device], list[str]]:
    """Ports, MOS devices and inner nets (in lower case, as extraction names them) of the schematic."""
    if bench.schematic == "kit":
        path = kit.stdcell("cdl")
    else:
        path = Path(bench.schematic.format(cell=bench.cell))
    if not path.is_file():
        raise StandbyError(f"no schematic at {path}")
    ports, lines = subckt_lines(path.read_text(), bench.cell, str(path))
    devices, others = split_devices(lines)
    # an instance of another cell lists its nets before the cell's name
    terminals = [[d.drain, d.gate, d.source] for d in devices]
    terminals += [line.split()[1:-1] for line in others if line.split()[0][0] in "Xx"]
    nets = []
    for net in (net for group in terminals for net in group):
        if net not in ports and net.lower() not in nets:
            nets.append(net.lower())
    return ports, devices, nets


def group_ports(bench: Bench) -> list[str]:
    return [f"VDD_{name.upper()}" for name in bench.groups]


def probed(netlist: str, bench: Bench, devices: list[Device]) -> str:
    """The cell's netlist as CELL_probed, each group's devices drawing VDD through a port of its own."""
    ports, body = subckt_lines(netlist, bench.cell, "netlist")
    extracted, _ = split_devices(body)
    by_name = {device.name: device for device in devices}
    moved = {}
    for group, names in bench.groups.items():
        for name in names:
            if name not in by_name:
                raise StandbyError(f"{bench.cell}: group {group} names {name}, which the schematic lacks")
            matches = [device for device in extracted if device.signature() == by_name[name].signature()]
            if not matches:
                raise StandbyError(f"{bench.cell}: no device of the netlist matches {name}")
            for device in matches:
                if moved.setdefault(device.name, group) != group:
                    raise StandbyError(f"{bench.cell}: device {device.name} falls in two groups")
    lines = [f".subckt {bench.cell}_probed {' '.join(ports + group_ports(bench))}"]
    for line in body:
        words = line.split()
        group = moved.get(words[0]) if words[0][0] in "Xx" else None
        if group:
            port = f"VDD_{group.upper()}"
            words[1:5] = [port if net == "VDD" else net for net in words[1:5]]
            line = " ".join(words)
        lines.append(line)
    lines.append(f".ends {bench.cell}_probed")
    return "\n".join(lines) + "\n"


# states

@dataclass(frozen=True)
class State:
    levels: dict[str, int]      # every input, held ones included
    stored: int | None = None

    def name(self, bench: Bench) -> str:
        shown = [f"{pin}={self.levels[pin]}" for pin in bench.inputs if pin not in bench.held]
        if bench.flop:
            shown.append(f"{bench.flop.output}={self.stored}")
        return " ".join(shown)

    def key(self, bench: Bench) -> str:
        return re.sub(r"[= ]", "_", self.name(bench)).lower()


def states(bench: Bench) -> list[State]:
    free = [pin for pin in bench.inputs if pin not in bench.held]
    if bench.flop is None:
        return [State({**dict(zip(free, values)), **bench.held})
                for values in itertools.product((0, 1), repeat=len(free))]
    flop = bench.flop
    pins = [flop.clock, flop.data] + ([flop.reset] if flop.reset else [])
    missing = [pin for pin in pins if pin not in bench.inputs]
    if missing:
        raise StandbyError(f"{bench.cell}: flip-flop pin {', '.join(missing)} is not an input of the bench")
    others = [pin for pin in free if pin not in pins]
    if others:
        raise StandbyError(f"{bench.cell}: free input {', '.join(others)} is neither clock, data nor reset")

    # the running states first, then those in reset, where the only stored value is 0
    if flop.reset is None:
        resets = [{}]
    else:
        resets = [{flop.reset: level} for level in (1, 0) if bench.held.get(flop.reset, level) == level]
    return [State({flop.clock: clock, flop.data: data, **reset, **bench.held}, stored)
            for reset in resets for clock in (0, 1) for data in (0, 1)
            for stored in ((0,) if 0 in reset.values() else (0, 1))]


# decks

def node(prefix: str, port: str) -> str:
    return f"{prefix}_{port.lower()}"


def instances(bench: Bench, ports: list[str], k: int) -> list[str]:
    """The intact cell and its probed copy in state k, each with sources of its own."""
    lines = []
    for prefix, cell, extra in ((f"s{k}", bench.cell, []), (f"p{k}", f"{bench.cell}_probed", group_ports(bench))):
        nodes = [node(prefix, port) for port in ports + extra]
        lines.append(f"x{prefix} {' '.join(nodes)} {cell}")
        lines.append(f"v{prefix}_vdd {node(prefix, 'VDD')} 0 {{vdd}}")
        lines.append(f"v{prefix}_vss {node(prefix, 'VSS')} 0 0")
        for port in extra:
            lines.append(f"v{prefix}_{port.lower()} {node(prefix, 'VDD')} {node(prefix, port)} 0")
    return lines


def power(bench: Bench, prefix: str) -> str:
    """Power drawn from the supply and every driven input of one instance."""
    terms = [f"v({node(prefix, 'VDD')}) * i(v{prefix}_vdd)"]
    terms += [f"v({node(prefix, pin)}) * i(v{prefix}_{pin.lower()})" for pin in bench.inputs]
    return "-1e12 * (" + " + ".join(terms) + ")"


def input_sources(bench: Bench, prefix: str, state: State, settling: bool) -> list[str]:
    lines = []
    for pin in bench.inputs:
        level = state.levels[pin]
        name = f"v{prefix}_{pin.lower()} {node(prefix, pin)} 0"
        if not settling or pin in bench.held:
            lines.append(f"{name} {'{vdd}' if level else 0}")
            continue
        points = waveform(bench, pin, state)
        lines.append(f"{name} pwl(" + " ".join(f"{t:.4g} {'{vdd}' if v else 0}" for t, v in points) + ")")
    return lines


def waveform(bench: Bench, pin: str, state: State) -> list[tuple[float, int]]:
    """Input levels in time: each state entered from the opposite levels, a stored value clocked in."""
    level = state.levels[pin]
    flop = bench.flop
    if flop is None:
        return [(0, 1 - level), (EDGE, 1 - level), (EDGE + FAST, level)]
    if pin == flop.clock:
        points = [(0, 0), (CAPTURE, 0), (CAPTURE + FAST, 1)]
        if not level:
            points += [(RELEASE, 1), (RELEASE + FAST, 0)]
        return points
    if pin == flop.reset:
        return [(0, 1), (RESETS, 1), (RESETS + FAST, level)]
    if pin == flop.data:
        in_reset = flop.reset is not None and not state.levels[flop.reset]
        clocked = 1 if in_reset else state.stored
        return [(0, clocked), (D_MOVES, clocked), (D_MOVES + FAST, level)]
    raise StandbyError(f"{bench.cell}: {pin} is neither clock, data nor reset of the flip-flop")


def deck(bench: Bench, ports: list[str], nets: list[str], settling: bool, only: int | None = None) -> str:
    """The operating point of every state, or the settling transient of the state numbered only.

    Each state settles in a transient of its own: in one transient of every state, the time step
    that the slowest state needs is taken by all, and or_dfftgr_x1's four cleared states made it
    crawl (over 20 minutes at tt against about 12 s each on their own).
    """
    all_states = states(bench)
    if settling:
        if only is None or not 0 <= only < len(all_states):
            raise StandbyError(f"{bench.cell}: a settling transient is written for one of "
                               f"{len(all_states)} states, not {only}")
        title = f"settling transient of state {all_states[only].name(bench)}"
    else:
        title = "operating point of every state"
    lines = [f"* leak_{bench.cell}, {title}: generated by {GENERATOR}",
             ".include header.spice", ".include cells.spice", ".include probed.spice"]
    if not settling:
        lines.append(".include nodeset.spice")
    chosen = [(k, state) for k, state in enumerate(all_states) if not settling or k == only]
    for k, state in chosen:
        lines += [f"* {state.name(bench)}", *instances(bench, ports, k)]
        for prefix in (f"s{k}", f"p{k}"):
            lines += input_sources(bench, prefix, state, settling)
    # the operating point resolves a few pA in each group, so its current tolerance is tighter
    options = "method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16" if settling else "reltol=1e-6 abstol=1e-16"
    lines += [f".option klu {options}", ".control"]
    if settling:
        stop = EDGE + SETTLE
        lines.append(f"tran {SETTLE / 2000:.4g} {stop:.4g} 0 {SETTLE / 200:.4g}")
        for k, state in chosen:
            key = state.key(bench)
            lines += [f"let tran{k} = {power(bench, f's{k}')}",
                      f"meas tran tran_pw_{key} avg tran{k} from={stop - AVERAGE:.4g} to={stop:.4g}",
                      f"echo \"tran_pw_{key} = $&tran_pw_{key}\""]
            last = "length(time) - 1"
            for prefix in (f"s{k}", f"p{k}"):
                for net in nets:
                    lines += [f"let last = v(x{prefix}.{net})[{last}]",
                              f"echo \"@node x{prefix}.{net} $&last\""]
    else:
        lines.append("op")
        for k, state in enumerate(all_states):
            key = state.key(bench)
            lines += [f"let pw{k} = {power(bench, f's{k}')}", f"echo \"pw_{key} = $&pw{k}\""]
            for group in bench.groups:
                source = f"vp{k}_vdd_{group}"
                lines += [f"let {group}{k} = 1e12 * v({node(f'p{k}', 'VDD')}) * i({source})",
                          f"echo \"{group}_pw_{key} = $&{group}{k}\""]
            if bench.flop:
                # the stored output as a share of the supply
                lines += [f"let stored{k} = v({node(f's{k}', bench.flop.output)}) / v({node(f's{k}', 'VDD')})",
                          f"echo \"@stored {k} $&stored{k}\""]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def settling_name(bench: Bench, k: int) -> str:
    return f"{bench.cell}.tran{k:02d}.sp"


def write_decks(bench: Bench, folder: Path) -> list[Path]:
    ports, _, nets = schematic(bench)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for k in range(len(states(bench))):
        path = folder / settling_name(bench, k)
        path.write_text(deck(bench, ports, nets, True, k))
        written.append(path)
    path = folder / f"{bench.cell}.sp"
    path.write_text(deck(bench, ports, nets, False))
    written.append(path)
    return written


# runs

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def figures(log: str) -> dict[str, float]:
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise StandbyError(f"figure unreadable: {line.strip()}") from None
    return found


def nodesets(log: str, expected: int) -> list[str]:
    """The .nodeset lines of the nets that the settling transient printed, every one of them."""
    lines = []
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["@node"]:
            if len(words) != 3:
                raise StandbyError(f"node line unreadable: {line.strip()}")
            try:
                lines.append(f".nodeset v({words[1]})={float(words[2]):.6g}")
            except ValueError:
                raise StandbyError(f"node line unreadable: {line.strip()}") from None
    if len(lines) != expected:
        raise StandbyError(f"the settling transient printed {len(lines)} of {expected} nodes")
    return lines


def netlist_nets(text: str, cell: str, where: str) -> set[str]:
    """Every net of the cell's subcircuit in a netlist, in lower case."""
    ports, lines = subckt_lines(text, cell, where)
    devices, others = split_devices(lines)
    found = {net.lower() for net in ports}
    for device in devices:
        found.update(net.lower() for net in (device.drain, device.gate, device.source, device.bulk))
    for line in others:
        found.update(word.lower() for word in line.split()[1:3])
    return found


NODE_LINE = re.compile(r"v\(x[sp]\d+\.(\w+)\)|@node x[sp]\d+\.(\w+) ")


def without_nodes(deck: str, nets: list[str]) -> str:
    """The settling deck without the lines that read the given inner nets."""
    if not nets:
        return deck
    kept = []
    for line in deck.splitlines():
        match = NODE_LINE.search(line)
        if match and (match.group(1) or match.group(2)) in nets:
            continue
        kept.append(line)
    return "\n".join(kept) + ("\n" if deck.endswith("\n") else "")


@dataclass
class Result:
    bench: Bench
    names: list[str]                 # state names, in deck order
    total: dict[str, float]          # pW by state key
    settled: dict[str, float]
    groups: dict[str, dict[str, float]]

    def worst(self) -> tuple[str, float]:
        key = max(self.total, key=lambda k: self.total[k])
        return key, self.total[key]


def measure(bench: Bench, header: Path, netlist: Path, folder: Path, spiceinit: str,
            decks: Path = DECKS) -> Result:
    """Both decks of the bench, run in folder on the given header and netlist."""
    if not netlist.is_file():
        raise StandbyError(f"no netlist at {netlist}")
    if not header.is_file():
        raise StandbyError(f"no header at {header}")
    folder.mkdir(parents=True, exist_ok=True)
    _, devices, nets = schematic(bench)
    text = netlist.read_text()
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "header.spice").write_text(header.read_text())
    (folder / "cells.spice").write_text(text)
    (folder / "probed.spice").write_text(probed(text, bench, devices))
    # the extraction names the inner nodes of parallel fingers by position, not after the
    # schematic, so those take no nodeset and settle in the operating point alone
    unnamed = [net for net in nets if net not in netlist_nets(text, bench.cell, str(netlist))]
    count = len(states(bench))
    names = [settling_name(bench, k) for k in range(count)] + [f"{bench.cell}.sp"]
    for name in names:
        source = decks / name
        if not source.is_file():
            raise StandbyError(f"no deck at {source}")
        text_deck = source.read_text()
        if name != f"{bench.cell}.sp":
            text_deck = without_nodes(text_deck, unnamed)
        (folder / name).write_text(text_deck)

    # the settled transients seed the operating point, and hold a flip-flop's stored value
    settling = "\n".join(batch(folder, name) for name in names[:-1])
    expected = 2 * len(states(bench)) * (len(nets) - len(unnamed))
    (folder / "nodeset.spice").write_text("\n".join(nodesets(settling, expected)) + "\n")
    log = batch(folder, f"{bench.cell}.sp")
    return read_result(bench, settling, log)


def read_result(bench: Bench, settling: str, log: str) -> Result:
    all_states = states(bench)
    found = {**figures(settling), **figures(log)}

    def pick(prefix: str) -> dict[str, float]:
        values = {}
        for state in all_states:
            name = f"{prefix}{state.key(bench)}"
            if name not in found:
                raise StandbyError(f"{bench.cell}: no figure {name}")
            values[state.key(bench)] = found[name]
        return values

    if bench.flop:
        stored = {int(words[0]): words[1] for words in
                  (line.split()[1:] for line in log.splitlines() if line.startswith("@stored"))}
        for k, state in enumerate(all_states):
            if k not in stored:
                raise StandbyError(f"{bench.cell}: state {state.name(bench)} printed no stored value")
            # the operating point must keep the value that the transient clocked in
            if abs(number(stored[k]) - state.stored) > 0.1:
                raise StandbyError(f"{bench.cell}: state {state.name(bench)} lost its stored value "
                                   f"({bench.flop.output} at {number(stored[k]):.3g} of the supply)")
    total = pick("pw_")
    for key, value in total.items():
        if value <= 0:
            raise StandbyError(f"{bench.cell}: state {key} draws {value:g} pW, no power at all")
    return Result(bench, [state.name(bench) for state in all_states], total, pick("tran_pw_"),
                  {group: pick(f"{group}_pw_") for group in bench.groups})


def number(word: str) -> float:
    try:
        return float(word)
    except ValueError:
        raise StandbyError(f"unreadable number {word!r}") from None


def report(result: Result) -> list[str]:
    key, worst = result.worst()
    lines = [f"worst_pw = {worst:.6g}"]
    for state, value in result.total.items():
        lines.append(f"pw_{state} = {value:.6g}")
        lines += [f"{group}_pw_{state} = {values[state]:.6g}" for group, values in result.groups.items()]
        lines.append(f"tran_pw_{state} = {result.settled[state]:.6g}")
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m orvote.standby")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--write", metavar="FOLDER", help="write the decks of the cells into FOLDER")
    args = parser.parse_args(argv)
    try:
        names = args.cells or list(BENCHES)
        unknown = [name for name in names if name not in BENCHES]
        if unknown:
            raise StandbyError(f"no leakage bench for {', '.join(unknown)}")
        if args.write:
            for name in names:
                for path in write_decks(BENCHES[name], Path(args.write)):
                    print(f"wrote {path}")
            return 0
        if len(names) != 1:
            raise StandbyError("signoff runs one cell at a time")
        folder = Path(os.environ.get("SIGNOFF_DIR", ""))
        header = Path(os.environ.get("SIGNOFF_HEADER", ""))
        netlist = Path(os.environ.get("SIGNOFF_NETLIST", ""))
        if not all(os.environ.get(k) for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")):
            raise StandbyError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        result = measure(BENCHES[names[0]], header, netlist, folder / "standby", spiceinit())
    except (StandbyError, SimError, kit.KitError) as error:
        print(f"orvote.standby: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
