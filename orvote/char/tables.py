"""Delay, slew, power and pin capacitance tables of combinational cells."""

from dataclasses import dataclass, field

import numpy as np

from orvote.char import decks, measure
from orvote.char import liberty as lib
from orvote.char.cells import Combinational, condition, evaluate
from orvote.char.decks import Grid
from orvote.char.spice import Corner, Netlist, Pool, read_leakage, read_wrdata


@dataclass
class Edges:
    """Tables of one input pin toggled in one side state, for one output."""
    delay: dict[str, np.ndarray] = field(default_factory=dict)     # by output edge, ns
    slew: dict[str, np.ndarray] = field(default_factory=dict)      # ns
    energy: dict[str, np.ndarray] = field(default_factory=dict)    # pJ
    charge: dict[str, np.ndarray] = field(default_factory=dict)    # by input edge, pF (charge / vdd)


def toggle_deck(cell, netlist: Netlist, corner: Corner, grid: Grid, pin: str, state: dict,
                outputs: tuple, name: str) -> tuple[str, list]:
    """One deck: pin rises then falls at every grid point, every output carrying the load as in
    signoff's own decks; with no output that moves, at every slew with the least load."""
    loads = grid.loads if outputs else grid.loads[:1]
    points = [(i, j, s, c) for i, j, s, c in grid.points() if c in loads]
    vdd = corner.vdd
    lines = decks.top(f"{name}: {pin} toggles in {condition(state) or 'every state'}", corner, netlist)
    lines.append(decks.instance(netlist))
    lines += decks.supplies(corner)
    for other in cell.inputs:
        value = vdd if state.get(other) else 0
        lines.append(f"v{other.lower()} {other.lower()} 0 pwl(0 {value:g} 1 {value:g})")
    for out in cell.functions:
        lines.append(f"c{out.lower()} {out.lower()} 0 {grid.loads[0]:g}p")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    probes = f"v({pin.lower()}) i(vvdd) i(v{pin.lower()})"
    probes += "".join(f" v({out.lower()})" for out in cell.functions)
    timing = []
    for k, (i, j, slew, load) in enumerate(points):
        ramp = slew * 1e-9 * decks.RAMP
        wait = decks.window(corner, cell.settle_ns, load, cell.settle_ps_per_ff) + ramp
        rise = decks.LEAD
        fall = rise + ramp + wait
        stop = fall + ramp + wait
        lines.append(f"alter @v{pin.lower()}[pwl] = "
                     + decks.pwl([(0, 0), (rise, 0), (rise + ramp, vdd), (fall, vdd),
                                  (fall + ramp, 0), (stop + 1e-9, 0)]))
        lines += [f"alter c{out.lower()} = {load * 1e-12:.6g}" for out in cell.functions]
        lines += [decks.tran(stop + 10e-12, ramp), f"wrdata {name}.{k}.txt {probes}", "destroy all"]
        timing.append((k, i, j, load, rise, fall, stop))
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), timing


def read_toggle(folder, name, cell, corner, grid, pin, state, outputs, timing) -> dict:
    """Edges of each output that moves, or of None when none does."""
    vdd = corner.vdd
    shape = (len(grid.slews), len(grid.loads) if outputs else 1)
    found = {}
    for output in outputs or (None,):
        edges = Edges()
        for key in ("rise", "fall"):
            edges.charge[key] = np.zeros(shape)
            edges.energy[key] = np.zeros(shape)
            if output:
                edges.delay[key], edges.slew[key] = np.zeros(shape), np.zeros(shape)
        found[output] = edges
    for k, i, j, load, rise, fall, stop in timing:
        column = j if outputs else 0
        wave = read_wrdata(folder / f"{name}.{k}.txt")
        time, source, supply = wave["time"], wave[f"v({pin.lower()})"], wave["i(vvdd)"]
        drive = wave[f"i(v{pin.lower()})"]
        for in_edge, start, end in (("rise", rise, fall), ("fall", fall, stop)):
            energy = measure.supply_energy(time, supply, vdd, start, end)
            charge = abs(measure.pin_charge(time, drive, start, end)) / vdd * 1e12
            # the supply also charges the load of every output that rises
            for out in cell.functions:
                wave_out = wave[f"v({out.lower()})"]
                swing = measure.at(time, wave_out, end) - measure.at(time, wave_out, start)
                if outputs and swing > 0:
                    energy -= load * 1e-12 * vdd * swing
            for output, edges in found.items():
                edges.charge[in_edge][i, column] = charge
                if output is None:
                    edges.energy[in_edge][i, column] = energy * 1e12
                    continue
                out_rising = (in_edge == "rise") == bool(cell_value(cell, output, state, pin, 1))
                out_edge = "rise" if out_rising else "fall"
                try:
                    delay, slew = measure.edge(time, source, wave[f"v({output.lower()})"], vdd,
                                               in_edge == "rise", out_rising, start, end)
                except measure.MeasureError as error:
                    raise measure.MeasureError(f"{folder / name}.{k}: {error}") from None
                edges.delay[out_edge][i, j] = delay * 1e9
                edges.slew[out_edge][i, j] = slew * 1e9
                edges.energy[out_edge][i, j] = energy * 1e12
    return found


def cell_value(cell: Combinational, output, state, pin, value):
    return evaluate(cell.functions[output], {**state, pin: value})


def jobs(cell: Combinational, netlist: Netlist, corner: Corner, grid: Grid, pool: Pool):
    """Every toggle of every pin: in each side state that moves an output, on the full grid, and
    in each state that moves none, on the slews alone; and the leakage of every state."""
    found = []
    for pin in cell.inputs:
        moving = {}
        for output in cell.functions:
            for state, _ in cell.sensitised(pin, output):
                moving.setdefault(condition(state), (state, []))[1].append(output)
        found += [(pin, state, tuple(outputs)) for state, outputs in moving.values()]
        found += [(pin, state, ()) for state in cell.passive(pin)]

    def toggle(job):
        pin, state, outputs = job
        name = f"{cell.name}.{pin}.{condition(state) or 'all'}.{'_'.join(outputs) or 'passive'}"
        name = name.replace("&", "_").replace("!", "n")
        deck, timing = toggle_deck(cell, netlist, corner, grid, pin, state, outputs, name)
        folder, _ = pool.run(name, deck, f"{cell.name}/{corner.name}", len(timing))
        return read_toggle(folder, name, cell, corner, grid, pin, state, outputs, timing)

    return [(("toggle", pin, condition(state)), lambda job=(pin, state, outputs): toggle(job))
            for pin, state, outputs in found] + \
        [(("leakage",), lambda: leakage(cell, netlist, corner, pool))]


def finish(cell: Combinational, results: dict, grid: Grid, area: float):
    toggles = {(key[1], key[2], output): edges for key, found in results.items()
               if key[0] == "toggle" for output, edges in found.items()}
    return assemble(cell, toggles, results[("leakage",)], grid, area)


def leakage(cell: Combinational, netlist: Netlist, corner: Corner, pool: Pool) -> dict[str, float]:
    """Power from every source at a DC operating point, per input state, in pW."""
    states = list(cell.states())
    vdd = corner.vdd
    lines = decks.top(f"{cell.name} leakage", corner, netlist)
    for k, state in enumerate(states):
        prefix = f"s{k}_"
        lines.append(decks.instance(netlist, prefix))
        lines += decks.supplies(corner, prefix)
        for pin in cell.inputs:
            lines.append(f"v{prefix}{pin.lower()} {prefix}{pin.lower()} 0 {vdd if state[pin] else 0:g}")
    lines += [".control", "op"]
    for k, state in enumerate(states):
        prefix = f"s{k}_"
        terms = [f"- {corner.vdd:g} * i(v{prefix}vdd)"]
        terms += [f"- {vdd if state[pin] else 0:g} * i(v{prefix}{pin.lower()})" for pin in cell.inputs]
        lines += [f"let p{k} = {' '.join(terms)}", f"echo @leak {k} $&p{k}"]
    lines += ["quit", ".endc", ".end", ""]
    _, log = pool.run(f"{cell.name}.leakage", "\n".join(lines), f"{cell.name}/{corner.name}", 1)
    return read_leakage(log, [condition(state) for state in states])


def assemble(cell: Combinational, results, leakage: dict[str, float], grid: Grid, area: float):
    """The Liberty cell: slowest side state for delay and slew, mean energy over the states."""

    index2 = [grid.slews, grid.loads]
    index1 = [grid.slews]
    by_job = results
    pins = []
    for pin in cell.inputs:
        toggles = [edges for (p, _, _), edges in by_job.items() if p == pin]
        rise = float(np.mean([edges.charge["rise"][1].mean() for edges in toggles]))
        fall = float(np.mean([edges.charge["fall"][1].mean() for edges in toggles]))
        power = []
        passive = [(condition(state), by_job[(pin, condition(state), None)]) for state in cell.passive(pin)]
        for when, edges in passive:
            power.append(lib.Power(lib.Table(lib.PASSIVE_TEMPLATE, edges.energy["rise"][:, 0], index1),
                                   lib.Table(lib.PASSIVE_TEMPLATE, edges.energy["fall"][:, 0], index1),
                                   when=when))
        if len(passive) > 1:
            mean = {key: np.mean([edges.energy[key][:, 0] for _, edges in passive], axis=0)
                    for key in ("rise", "fall")}
            power.append(lib.Power(lib.Table(lib.PASSIVE_TEMPLATE, mean["rise"], index1),
                                   lib.Table(lib.PASSIVE_TEMPLATE, mean["fall"], index1)))
        pins.append(lib.Pin(pin, "input", capacitance=(rise, fall), power=power))
    for output, function in cell.functions.items():
        pin = lib.Pin(output, "output", function=function)
        for arc in cell.arcs():
            if arc.output != output:
                continue
            edges = [by_job[(arc.pin, condition(state), output)] for state in arc.states]
            tables = {}
            for edge in ("rise", "fall"):
                tables[f"cell_{edge}"] = lib.Table(
                    lib.DELAY_TEMPLATE, np.max([e.delay[edge] for e in edges], axis=0), index2)
                tables[f"{edge}_transition"] = lib.Table(
                    lib.DELAY_TEMPLATE, np.max([e.slew[edge] for e in edges], axis=0), index2)
            pin.timing.append(lib.Timing(arc.pin, "combinational", tables, arc.sense, arc.when))
            pin.power.append(lib.Power(
                lib.Table(lib.POWER_TEMPLATE, np.mean([e.energy["rise"] for e in edges], axis=0), index2),
                lib.Table(lib.POWER_TEMPLATE, np.mean([e.energy["fall"] for e in edges], axis=0), index2),
                related_pin=arc.pin, when=arc.when))
        pins.insert(len(pins), pin)
    return lib.Cell(cell.name, area, leakage, pins)
