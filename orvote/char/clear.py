"""The active-low asynchronous clear of a flip-flop: RN to Q, recovery, removal, the least RN pulse
and RN's power, beside the runs of orvote.char.flop with RN held high."""

import numpy as np

from orvote.char import decks, flop, measure
from orvote.char import liberty as lib
from orvote.char.cells import FlipFlop
from orvote.char.decks import Grid
from orvote.char.flop import D_SET, FAST, PUSHOUT, REACH, SQUARE, preamble_clock
from orvote.char.search import search_deck
from orvote.char.spice import Pool, read_wrdata

# side states of the clear: clock and data levels, each with Q storing 1 before RN falls
SIDES = [(ck, d) for ck in (0, 1) for d in (0, 1)]
# recovery and removal on a 2 by 2 table of RN and CK slews; the least RN pulse at both RN slews,
# at each clock level
CHAINS = [("recovery", "rise", SQUARE), ("removal", "rise", SQUARE)] + \
    [("pulse", f"ck{ck}", ((0, 0), (1, 0))) for ck in (0, 1)]


def names(flop_: FlipFlop):
    return (flop_.clock.lower(), flop_.data.lower(), flop_.output.lower(), flop_.reset.lower())


def clear_to_q(flop_: FlipFlop, netlist, corner, grid: Grid, pool: Pool, clock_level: int, data_level: int):
    """Q falls as RN falls from a stored 1, then RN rises with Q held at 0, at every grid point."""
    vdd = corner.vdd
    clock, data, out, reset = names(flop_)
    name = f"{flop_.name}.clear.ck{clock_level}.d{data_level}"
    lines = flop.circuit(flop_, netlist, corner, f"{name}: RN clears Q with CK = {clock_level}, "
                         f"D = {data_level}", grid.loads[0])
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    timing = []
    for k, (i, j, slew, load) in enumerate(grid.points()):
        ramp = slew * 1e-9 * decks.RAMP
        wait = decks.window(corner, flop_.settle_ns, load) + ramp
        t1 = D_SET + decks.window(corner, flop_.settle_ns, load)
        t2 = t1 + ramp + wait
        stop = t2 + ramp + wait
        ck = preamble_clock(vdd, stay_high=bool(clock_level)) + [(stop + 1e-9, clock_level * vdd)]
        d = [(0, vdd), (D_SET, vdd), (D_SET + FAST, data_level * vdd), (stop + 1e-9, data_level * vdd)]
        rn = [(0, vdd), (t1, vdd), (t1 + ramp, 0), (t2, 0), (t2 + ramp, vdd), (stop + 1e-9, vdd)]
        lines += [f"alter @v{clock}[pwl] = {decks.pwl(ck)}", f"alter @v{data}[pwl] = {decks.pwl(d)}",
                  f"alter @v{reset}[pwl] = {decks.pwl(rn)}", f"alter c{out} = {load * 1e-12:.6g}",
                  decks.tran(stop + 10e-12, ramp), f"wrdata {name}.{k}.txt {flop.probes(flop_)}",
                  "destroy all"]
        timing.append((k, i, j, t1, t2, stop))
    lines += ["quit", ".endc", ".end", ""]
    folder, _ = pool.run(name, "\n".join(lines), f"{flop_.name}/{corner.name}", len(timing))

    shape = (len(grid.slews), len(grid.loads))
    found = {key: np.zeros(shape) for key in ("delay", "slew", "energy_fall", "energy_rise",
                                              "charge_fall", "charge_rise")}
    for k, i, j, t1, t2, stop in timing:
        wave = read_wrdata(folder / f"{name}.{k}.txt")
        time, rn, q = wave["time"], wave[f"v({reset})"], wave[f"v({out})"]
        supply, drive = wave["i(vvdd)"], wave[f"i(v{reset})"]
        try:
            delay, slew = measure.edge(time, rn, q, vdd, False, False, t1, t2)
            if measure.at(time, q, stop) > 0.1 * vdd:
                raise measure.MeasureError(f"Q rose again to {measure.at(time, q, stop):.3g} V after RN")
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{folder / name}.{k}: {error}") from None
        found["delay"][i, j] = delay * 1e9
        found["slew"][i, j] = slew * 1e9
        # Q falls, so the supply charges no load in either window
        found["energy_fall"][i, j] = measure.supply_energy(time, supply, vdd, t1, t2) * 1e12
        found["energy_rise"][i, j] = measure.supply_energy(time, supply, vdd, t2, stop) * 1e12
        found["charge_fall"][i, j] = abs(measure.pin_charge(time, drive, t1, t2)) / vdd * 1e12
        found["charge_rise"][i, j] = abs(measure.pin_charge(time, drive, t2, stop)) / vdd * 1e12
    return found


def passive(flop_: FlipFlop, netlist, corner, grid: Grid, pool: Pool, clock_level: int, data_level: int):
    """Energy and charge of RN falling and rising while Q holds 0, at every RN slew."""
    vdd = corner.vdd
    clock, data, out, reset = names(flop_)
    name = f"{flop_.name}.{reset}.ck{clock_level}.d{data_level}"
    lines = flop.circuit(flop_, netlist, corner, f"{name}: RN toggles while Q holds 0", grid.loads[0])
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    timing = []
    for k, slew in enumerate(grid.slews):
        ramp = slew * 1e-9 * decks.RAMP
        wait = decks.window(corner, flop_.settle_ns, grid.loads[0]) + ramp
        t1 = 1.2e-9
        t3 = t1 + ramp + wait
        stop = t3 + ramp + wait
        ck = preamble_clock(vdd, stay_high=bool(clock_level)) + [(stop + 1e-9, clock_level * vdd)]
        d = [(0, 0), (D_SET, 0), (D_SET + FAST, data_level * vdd), (stop + 1e-9, data_level * vdd)]
        rn = [(0, vdd), (t1, vdd), (t1 + ramp, 0), (t3, 0), (t3 + ramp, vdd), (stop + 1e-9, vdd)]
        lines += [f"alter @v{clock}[pwl] = {decks.pwl(ck)}", f"alter @v{data}[pwl] = {decks.pwl(d)}",
                  f"alter @v{reset}[pwl] = {decks.pwl(rn)}", decks.tran(stop + 10e-12, ramp),
                  f"wrdata {name}.{k}.txt {flop.probes(flop_)}", "destroy all"]
        timing.append((k, t1, t3, stop))
    lines += ["quit", ".endc", ".end", ""]
    folder, _ = pool.run(name, "\n".join(lines), f"{flop_.name}/{corner.name}", len(timing))

    found = {key: np.zeros(len(grid.slews)) for key in ("rise", "fall", "charge_rise", "charge_fall")}
    for k, t1, t3, stop in timing:
        wave = read_wrdata(folder / f"{name}.{k}.txt")
        time, q = wave["time"], wave[f"v({out})"]
        if max(measure.at(time, q, moment) for moment in (t1, t3, stop)) > 0.1 * vdd:
            raise measure.MeasureError(f"{folder / name}.{k}: Q does not hold 0")
        for edge, start, end in (("fall", t1, t3), ("rise", t3, stop)):
            found[edge][k] = measure.supply_energy(time, wave["i(vvdd)"], vdd, start, end) * 1e12
            charge = measure.pin_charge(time, wave[f"i(v{reset})"], start, end)
            found[f"charge_{edge}"][k] = abs(charge) / vdd * 1e12
    return found


def constraint_deck(flop_: FlipFlop, netlist, corner, kind: str, edge: str, rn_slew: float,
                    ck_slew: float, load: float, low: float, high: float, name: str, limit: int) -> str:
    """One search: recovery or removal of RN rising against CK rising, or the least RN pulse that
    clears a stored 1 (edge ck0 or ck1 gives the clock level)."""
    vdd = corner.vdd
    half = vdd / 2
    clock, data, out, reset = names(flop_)
    r_ck, r_rn = ck_slew * 1e-9 * decks.RAMP, rn_slew * 1e-9 * decks.RAMP
    wait = decks.window(corner, flop_.settle_ns, load) + max(r_ck, r_rn)
    if kind in ("recovery", "removal"):
        # RN releases a cleared flop around a CK edge that would capture D = 1
        tc = 0.8e-9 + REACH + r_rn / 2 + r_ck / 2
        stop = tc + REACH + r_rn + r_ck + wait
        ck = [(0, 0), (tc - r_ck / 2, 0), (tc + r_ck / 2, vdd), (stop + 1e-9, vdd)]
        d = [(0, vdd), (stop + 1e-9, vdd)]
        moment = f"{tc:.6g} - x" if kind == "recovery" else f"{tc:.6g} + x"
        set_x = flop.ramp_lines(f"v{reset}", moment, r_rn, 0, vdd, [(0, 0)], stop + 1e-9)
        fixed = [f"alter @v{clock}[pwl] = {decks.pwl(ck)}", f"alter @v{data}[pwl] = {decks.pwl(d)}"]
        # recovery must capture the 1 no later than the bound; removal must leave Q at 0 throughout
        start, sense, ramp = tc - r_ck / 2, "rise", min(r_ck, r_rn)
        reach = REACH
    else:
        # a low RN pulse clears the 1 that the preamble stored
        clock_level = int(edge[-1])
        ramp = r_rn
        reach = r_rn + REACH
        tp = 1.5e-9 + r_rn / 2
        stop = tp + reach + r_rn + wait
        ck = preamble_clock(vdd, stay_high=bool(clock_level)) + [(stop + 1e-9, clock_level * vdd)]
        d = [(0, vdd), (stop + 1e-9, vdd)]
        set_x = flop.pulse_lines(f"v{reset}", f"{tp - r_rn / 2:.6g}", r_rn, vdd, 0, [(0, vdd)], stop + 1e-9)
        fixed = [f"alter @v{clock}[pwl] = {decks.pwl(ck)}", f"alter @v{data}[pwl] = {decks.pwl(d)}"]
        start, sense = tp - r_rn / 2, "fall"
        tc = tp
    trial = [*set_x, decks.tran(stop + 10e-12, ramp)]
    if kind == "removal":
        trial += [f"meas tran qm max v({out}) from={start:.6g} to={stop:.6g}",
                  f"let ok = qm lt {0.1 * vdd:g}"]
    else:
        trial += [f"meas tran qa find v({out}) at=$&limit", f"meas tran qe find v({out}) at={stop:.6g}"]
        if kind == "recovery":
            trial.append(f"let ok = (qa gt {half:g}) and (qe gt {0.9 * vdd:g})")
        else:
            trial.append(f"let ok = (qa lt {half:g}) and (qe lt {0.1 * vdd:g})")
    trial.append("destroy all")
    reference = [*fixed, f"let x = {reach:.6g}", *set_x, decks.tran(stop + 10e-12, ramp),
                 f"meas tran tq when v({out})={half:g} {sense}=1 td={start:.6g}",
                 f"let reference = tq - {tc:.6g}",
                 f"let limit = {tc:.6g} + {1 + PUSHOUT:g} * reference",
                 "echo @reference $&reference", "destroy all"]
    if kind == "removal":
        # the reference run releases RN long after the edge, so Q must stay at 0 in it too
        reference = [*fixed, f"let x = {reach:.6g}", *set_x, decks.tran(stop + 10e-12, ramp),
                     f"meas tran qm max v({out}) from={start:.6g} to={stop:.6g}",
                     "let reference = qm", "let limit = 0", "echo @reference $&reference", "destroy all"]
    title = flop.circuit(flop_, netlist, corner, f"{name}: {kind} {edge}, RN slew {rn_slew:g} ns, "
                         f"CK slew {ck_slew:g} ns", load)
    variables = ["reference", "limit", "pa", "pa1", "pb", "pb1", "pm", "pv", "ra", "rb", "qm"]
    return search_deck(title, trial, low, high, limit=limit, reference=reference, variables=variables)


def passive_keys():
    return [("passive_clear", ck, d) for ck, d in SIDES]


def jobs(flop_: FlipFlop, netlist, corner, grid: Grid, pool: Pool):
    """Every run of orvote.char.flop with RN held high, and the clear's own, longest first."""
    found = [(("chain", kind, edge),
              lambda c=(kind, edge, order): flop.chain(flop_, netlist, corner, grid, pool, *c,
                                                       deck=constraint_deck))
             for kind, edge, order in CHAINS]
    found += [(("clear", ck, d), lambda s=(ck, d): clear_to_q(flop_, netlist, corner, grid, pool, *s))
              for ck, d in SIDES]
    found += flop.jobs(flop_, netlist, corner, grid, pool)
    found += [(key, lambda key=key: passive(flop_, netlist, corner, grid, pool, *key[1:]))
              for key in passive_keys()]
    return found


def finish(flop_: FlipFlop, results: dict, grid: Grid, area: float):
    cell = flop.finish(flop_, results, grid, area)
    clears = [results[("clear", ck, d)] for ck, d in SIDES]
    passives = {key: results[key] for key in passive_keys()}
    searches = {(kind, edge): results[("chain", kind, edge)] for kind, edge, _ in CHAINS}
    return assemble(flop_, cell, clears, passives, searches, grid)


def assemble(flop_: FlipFlop, cell: lib.Cell, clears, passives, searches, grid: Grid) -> lib.Cell:
    """The clear's arcs, constraints and power added to the Liberty cell of the flip-flop."""
    index2 = [grid.slews, grid.loads]
    index1 = [grid.slews]
    ends = [grid.slews[0], grid.slews[-1]]

    # the slowest side state at each point, and the mean energy
    delay = np.max([found["delay"] for found in clears], axis=0)
    slew = np.max([found["slew"] for found in clears], axis=0)
    energy = np.mean([found["energy_fall"] for found in clears], axis=0)
    output = next(pin for pin in cell.pins if pin.name == flop_.output)
    output.timing.append(lib.Timing(flop_.reset, "clear", {
        "cell_fall": lib.Table(lib.DELAY_TEMPLATE, delay, index2),
        "fall_transition": lib.Table(lib.DELAY_TEMPLATE, slew, index2)}, "positive_unate"))
    # Q never rises through RN
    output.power.append(lib.Power(lib.Table(lib.SCALAR, np.zeros(1), []),
                                  lib.Table(lib.POWER_TEMPLATE, energy, index2), related_pin=flop_.reset))

    def table(kind, edge):
        values = searches[(kind, edge)]
        return np.array([[values[(r, c)] * 1e9 for c in (0, 1)] for r in (0, 1)])

    constraints = [lib.Timing(flop_.clock, f"{kind}_rising",
                              {"rise_constraint": lib.Table(lib.CONSTRAINT_TEMPLATE, table(kind, "rise"),
                                                            [ends, ends])})
                   for kind in ("recovery", "removal")]
    # the wider of the two clock levels at each RN slew
    pulse = np.array([max(searches[("pulse", f"ck{ck}")][(r, 0)] for ck in (0, 1)) * 1e9 for r in (0, 1)])
    constraints.append(lib.Timing(flop_.reset, "min_pulse_width",
                                  {"fall_constraint": lib.Table(lib.PULSE_TEMPLATE, pulse, [ends])}))

    keys = passive_keys()
    whens = [f"{'' if ck else '!'}{flop_.clock}&{'' if d else '!'}{flop_.data}&!{flop_.output}"
             for _, ck, d in keys]
    power = [lib.Power(lib.Table(lib.PASSIVE_TEMPLATE, passives[key]["rise"], index1),
                       lib.Table(lib.PASSIVE_TEMPLATE, passives[key]["fall"], index1), when=when)
             for key, when in zip(keys, whens)]
    mean = {edge: np.mean([passives[key][edge] for key in keys], axis=0) for edge in ("rise", "fall")}
    power.append(lib.Power(lib.Table(lib.PASSIVE_TEMPLATE, mean["rise"], index1),
                           lib.Table(lib.PASSIVE_TEMPLATE, mean["fall"], index1)))
    # charge at the second slew of the index, in the passive runs and the clearing runs alike
    rises = [passives[key]["charge_rise"][1] for key in keys] + [found["charge_rise"][1].mean() for found in clears]
    falls = [passives[key]["charge_fall"][1] for key in keys] + [found["charge_fall"][1].mean() for found in clears]
    pin = lib.Pin(flop_.reset, "input", capacitance=(float(np.mean(rises)), float(np.mean(falls))),
                  timing=constraints, power=power)
    cell.pins.insert(cell.pins.index(output), pin)
    cell.clear = f"!{flop_.reset}"
    return cell
