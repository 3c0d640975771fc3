"""What the characteriser measures on each cell: functions, arcs and side states."""

import itertools
from dataclasses import dataclass, field


def evaluate(function: str, values: dict[str, int]) -> int:
    """A Liberty function of !, * and + with parentheses, at 0/1 input values."""
    text = function.replace("!", " not ").replace("*", " and ").replace("+", " or ")
    return int(bool(eval(text, {"__builtins__": {}}, {k: bool(v) for k, v in values.items()})))


def condition(state: dict[str, int]) -> str:
    """A Liberty 'when' for one side state, such as !A0&A1."""
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


@dataclass
class Arc:
    pin: str
    output: str
    sense: str
    states: list[dict[str, int]]
    when: str | None = None


@dataclass
class Combinational:
    name: str
    inputs: list[str]
    functions: dict[str, str]
    # time the slowest edge needs to settle at the typical corner with no load, in ns, and how
    # much longer for each fF of load
    settle_ns: float = 1.0
    settle_ps_per_ff: float = 12.0

    def states(self, without=()):
        others = [pin for pin in self.inputs if pin not in without]
        for values in itertools.product((0, 1), repeat=len(others)):
            yield dict(zip(others, values))

    def sensitised(self, pin: str, output: str):
        """Side states in which pin moves output, each with its sense."""
        found = []
        for state in self.states(without=[pin]):
            low = evaluate(self.functions[output], {**state, pin: 0})
            high = evaluate(self.functions[output], {**state, pin: 1})
            if low != high:
                found.append((state, "positive_unate" if high else "negative_unate"))
        return found

    def arcs(self) -> list[Arc]:
        """Arcs as the kit writes them: one per pin and output, split by 'when' where the sense
        depends on the side state, beside a non-unate arc with no 'when'."""
        arcs = []
        for output in self.functions:
            for pin in self.inputs:
                found = self.sensitised(pin, output)
                senses = sorted({sense for _, sense in found})
                if len(senses) == 1:
                    arcs.append(Arc(pin, output, senses[0], [state for state, _ in found]))
                    continue
                for sense in senses:
                    states = [state for state, s in found if s == sense]
                    when = "|".join(f"({condition(state)})" if len(states) > 1 else condition(state)
                                    for state in states)
                    arcs.append(Arc(pin, output, sense, states, when))
                arcs.append(Arc(pin, output, "non_unate", [state for state, _ in found]))
        return arcs

    def passive(self, pin: str) -> list[dict[str, int]]:
        """Side states in which pin moves no output."""
        return [state for state in self.states(without=[pin])
                if all(evaluate(f, {**state, pin: 0}) == evaluate(f, {**state, pin: 1})
                       for f in self.functions.values())]


@dataclass
class FlipFlop:
    name: str
    data: str
    clock: str
    output: str
    settle_ns: float = 1.5
    # an active-low asynchronous clear, held high in every run but its own
    reset: str | None = None
    inputs: list[str] = field(init=False)

    def __post_init__(self):
        self.inputs = [self.clock, self.data] + ([self.reset] if self.reset else [])


MAJORITY = "(A*B)+(B*C)+(A*C)"

CELLS = {
    "or_mux2_x1": Combinational("or_mux2_x1", ["A0", "A1", "S"], {"X": "(!S*A0)+(S*A1)"}),
    # X rises through a 0.30 um PMOS, so a load takes about three times as long to settle
    "or_mux2n_x1": Combinational("or_mux2n_x1", ["A0", "A1", "S"], {"X": "(!S*A0)+(S*A1)"},
                                 settle_ps_per_ff=40.0),
    "or_maj3_x1": Combinational("or_maj3_x1", ["A", "B", "C"],
                                {"X": MAJORITY, "XN": f"!({MAJORITY})"}),
    "or_maj3_x2": Combinational("or_maj3_x2", ["A", "B", "C"],
                                {"X": MAJORITY, "XN": f"!({MAJORITY})"}),
    "or_xor2_x1": Combinational("or_xor2_x1", ["A", "B"], {"X": "(A*!B)+(!A*B)"}),
    "or_dfftg_x1": FlipFlop("or_dfftg_x1", data="D", clock="CK", output="Q"),
    "or_dfftgr_x1": FlipFlop("or_dfftgr_x1", data="D", clock="CK", output="Q", reset="RN"),
    # the filter's own delay line adds about 0.3 ns at tt before X moves
    "or_tfilt_x1": Combinational("or_tfilt_x1", ["A"], {"X": "A"}, settle_ns=1.5),
}
