"""Voter benches for signoff's spec rows: python -m orvote.bench.voter [--out DIR]."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

Code = tuple[int, int, int]

INPUTS = ("A", "B", "C")
ORDER: tuple[Code, ...] = ((0, 0, 0), (1, 1, 1), (0, 0, 1), (1, 1, 0), (0, 1, 0), (1, 0, 1), (1, 0, 0), (0, 1, 1))
DECKS = Path("benches/voter")

# timing in ns
LEAD = 2.0
CHECK_AFTER = 2.0
WINDOW = 0.25
ENTRY_STEP = 2.5
HOLD = 2.0
EDGE = 0.02
SETTLE = 1.0
MAX_STEP_PS = 5

# single-event pulse, over after 5 fall times
CHARGE_FC = 50.0
RISE_PS = 5.0
FALL_PS = 50.0
PULSE = 5 * FALL_PS / 1000

MARGIN = 0.1
# drives every input and loads every output
BUFFER = "sg13g2_buf_1"


def majority(code: Code) -> int:
    return int(sum(code) >= 2)


def not_majority(code: Code) -> int:
    return 1 - majority(code)


@dataclass(frozen=True)
class Output:
    pin: str
    function: Callable[[Code], int]
    # judged throughout a pulse that leaves its value unchanged; otherwise only once settled
    steady: bool = True


@dataclass(frozen=True)
class Voter:
    cell: str
    bench: str
    ports: tuple[str, ...]
    outputs: tuple[Output, ...]


VOTERS = {
    "or_maj3_x1": Voter("or_maj3_x1", "voter_maj3_x1", ("A", "B", "C", "X", "XN", "VDD", "VSS"),
                        (Output("X", majority), Output("XN", not_majority))),
    "or_maj3_x2": Voter("or_maj3_x2", "voter_maj3_x2", ("A", "B", "C", "X", "XN", "VDD", "VSS"),
                        (Output("X", majority), Output("XN", not_majority))),
}


@dataclass(frozen=True)
class Case:
    number: int
    code: Code
    entered_from: Code
    entry: float
    pulsed: str | None = None
    pulse: float | None = None

    @property
    def struck(self) -> Code:
        """The code while the pulse lasts."""
        if self.pulsed is None:
            return self.code
        index = INPUTS.index(self.pulsed)
        return tuple(1 - bit if k == index else bit for k, bit in enumerate(self.code))

    @property
    def changed(self) -> bool:
        return majority(self.struck) != majority(self.code)

    def window(self, output: Output) -> tuple[float, float]:
        """Where the output must sit within the margin of its rail."""
        if self.pulse is None:
            return self.entry + CHECK_AFTER, self.entry + CHECK_AFTER + WINDOW
        settled = self.pulse + PULSE + SETTLE
        if output.steady and output.function(self.struck) == output.function(self.code):
            return self.pulse, settled + WINDOW
        return settled, settled + WINDOW


def name(code: Code) -> str:
    return "".join(str(bit) for bit in code)


def complement(code: Code) -> Code:
    return tuple(1 - bit for bit in code)


def cases() -> list[Case]:
    """Eight codes each entered from the one before, then every code again, once for each input
    struck, entered from its complement, so that a floating rail starts at the wrong value."""
    found = []
    time = LEAD
    previous = ORDER[-1]
    for code in ORDER:
        found.append(Case(len(found) + 1, code, previous, time))
        previous = code
        time += ENTRY_STEP
    for code in ORDER:
        for pin in INPUTS:
            entry = time + HOLD
            found.append(Case(len(found) + 1, code, complement(code), entry, pin, entry + HOLD))
            time = entry + HOLD + PULSE + SETTLE + WINDOW
    return found


def stop_time(voter: Voter, found: list[Case]) -> float:
    return max(case.window(output)[1] for case in found for output in voter.outputs)


def levels(found: list[Case]) -> dict[str, list[tuple[float, int]]]:
    """Each ideal source as (time, level) points, from the start code through every entry."""
    points = {pin: [(0.0, bit)] for pin, bit in zip(INPUTS, found[0].entered_from)}
    changes = []
    for case in found:
        if case.pulse is not None:
            changes.append((case.entry - HOLD, case.entered_from))
        changes.append((case.entry, case.code))
    for time, code in changes:
        for pin, bit in zip(INPUTS, code):
            last = points[pin][-1][1]
            if bit != last:
                points[pin] += [(time, last), (time + EDGE, bit)]
    return points


def check(voter: Voter) -> None:
    if voter.ports[:3] != INPUTS or voter.ports[-2:] != ("VDD", "VSS"):
        raise ValueError(f"{voter.cell}: ports {' '.join(voter.ports)} are not A B C, outputs, VDD VSS")
    pins = [output.pin for output in voter.outputs]
    if not pins or sorted(pins) != sorted(voter.ports[3:-2]):
        raise ValueError(f"{voter.cell}: outputs {' '.join(pins)} are not the ports {' '.join(voter.ports[3:-2])}")
    for output in voter.outputs:
        for code in ORDER:
            if output.function(code) not in (0, 1):
                raise ValueError(f"{voter.cell}: {output.pin} of {name(code)} is not 0 or 1")


def describe(case: Case) -> str:
    text = f"{case.number:2d}  {name(case.code)} from {name(case.entered_from)} at {case.entry:g} ns"
    if case.pulsed is None:
        return text
    direction = "down" if case.code[INPUTS.index(case.pulsed)] else "up"
    effect = "changes" if case.changed else "leaves"
    return f"{text}, {case.pulsed} pulsed {direction} at {case.pulse:g} ns ({effect} the majority)"


def pwl(source: str, points: list[tuple[float, int]]) -> list[str]:
    """A PWL source, eight points to a line."""
    pairs = [f"{time:g}n {'{vdd}' if level else '0'}" for time, level in points]
    rows = [" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    return [f"{source} PWL({rows[0]}", *(f"+ {row}" for row in rows[1:]), "+ )"]


def netlist(voter: Voter, found: list[Case]) -> list[str]:
    lines = [
        ".param charge=%gf rise=%gp fall=%gp" % (CHARGE_FC, RISE_PS, FALL_PS),
        "",
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        "",
        "* inputs from ideal sources through the kit's buffers",
    ]
    for pin, points in levels(found).items():
        lines += pwl(f"V{pin}S {pin}S 0", points)
        lines.append(f"XB{pin} {pin} {pin}S VDD VSS {BUFFER}")
    lines += ["", f"XDUT {' '.join(voter.ports)} {voter.cell}", "", f"* one {BUFFER} input on each output"]
    for output in voter.outputs:
        lines.append(f"XL{output.pin} L{output.pin} {output.pin} VDD VSS {BUFFER}")

    lines += ["", "* cases"]
    lines += [f"* {describe(case)}" for case in found]

    # a pulse pulls its input away from its level
    lines += ["", f"* pulses on the input pins, each over {PULSE * 1000:g} ps after it starts"]
    for case in found:
        if case.pulsed is None:
            continue
        pin = case.pulsed
        nodes = f"{pin} 0" if case.code[INPUTS.index(pin)] else f"0 {pin}"
        lines.append(f"IP{case.number} {nodes} EXP(0 {{charge/(fall-rise)}} {case.pulse:g}n {{rise}} "
                     f"{case.pulse:g}n {{fall}})")
    return lines


def control(voter: Voter, found: list[Case]) -> list[str]:
    """Judges each case from the saved waveforms and prints right = N; the per-case lines carry no '='.
    low, high and ok start at failing values, so that a measure that ngspice refuses fails its case."""
    count = len(found)
    lines = [
        ".control",
        "set num_threads=1",
        f"tran {MAX_STEP_PS}p {stop_time(voter, found):g}n 0 {MAX_STEP_PS}p",
        "let rail = v(vdd)[0]",
        f"let case_ok = vector({count}) * 0 + 1",
    ]
    for output in voter.outputs:
        probe = f"v({output.pin.lower()})"
        windows = [case.window(output) for case in found]
        lines += [
            "",
            f"* {output.pin}",
            f"compose want values {' '.join(str(output.function(case.code)) for case in found)}",
            f"compose window_start values {' '.join(f'{start:g}n' for start, _ in windows)}",
            f"compose window_stop values {' '.join(f'{stop:g}n' for _, stop in windows)}",
            "let k = 0",
            f"while k < {count}",
            "  let low = -2 * rail",
            "  let high = 2 * rail",
            "  let ok = 0",
            "  let t1 = window_start[k]",
            "  let t2 = window_stop[k]",
            "  let inside = (time ge t1) and (time le t2)",
            "  let samples = mean(inside)",
            f"  let low = vecmin({probe} * inside + 2 * rail * (1 - inside))",
            f"  let high = vecmax({probe} * inside - 2 * rail * (1 - inside))",
            "  let level = want[k]",
            f"  let ok = (samples gt 0) and ((level eq 0) or (low ge {1 - MARGIN:g} * rail))"
            f" and ((level eq 1) or (high le {MARGIN:g} * rail))",
            "  let case_ok[k] = case_ok[k] * ok",
            "  let number = k + 1",
            f"  echo \"case $&number {output.pin} want $&level from $&t1 to $&t2 s: low $&low high $&high V, ok $&ok\"",
            "  let k = k + 1",
            "end",
        ]
    lines += [
        "",
        "* tally",
        "let right = 0",
        "let k = 0",
        f"while k < {count}",
        "  let right = right + case_ok[k]",
        "  if case_ok[k] eq 0",
        "    let number = k + 1",
        "    echo \"case $&number wrong\"",
        "  end",
        "  let k = k + 1",
        "end",
        "echo \"right = $&right\"",
        ".endc",
    ]
    return lines


def deck(voter: Voter) -> str:
    check(voter)
    found = cases()
    title = f"* {voter.bench}: {voter.cell} voter testbench, generated by python -m orvote.bench.voter"
    return "\n".join([title, *netlist(voter, found), "", *control(voter, found), ".end", ""])


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m orvote.bench.voter")
    parser.add_argument("--out", type=Path, help="write the decks here instead of benches/voter")
    args = parser.parse_args(argv)
    folder = args.out or DECKS
    folder.mkdir(parents=True, exist_ok=True)
    for cell, voter in VOTERS.items():
        path = folder / f"{cell}.sp"
        path.write_text(deck(voter))
        print(f"{voter.bench}: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
