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
# recovery and removal are 2 by 2 tables of RN and CK slews; the least RN pulse is searched at
# both RN slews after the removal, since its trials put a CK rise inside the pulse
PULSE_ORDER = ((0, 0), (1, 0))
# CK rises inside a pulse trial, spread evenly from the removal plus SLACK before RN's rise to
# RN's fall; at the removal itself the release is at its own search's edge, 1 ps from failing
INSIDE = 8
SLACK = 2e-12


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


def constraint_deck(flop_: FlipFlop, netlist, corner, kind: str, edge: str, rn_slew: float,
                    ck_slew: float, load: float, low: float, high: float, name: str, limit: int) -> str:
    """One search: recovery or removal of RN rising against CK rising."""
    vdd = corner.vdd
    half = vdd / 2
    clock, data, out, reset = names(flop_)
    r_ck, r_rn = ck_slew * 1e-9 * decks.RAMP, rn_slew * 1e-9 * decks.RAMP
    wait = decks.window(corner, flop_.settle_ns, load) + max(r_ck, r_rn)
    # RN releases a cleared flop around a CK edge that would capture D = 1
    tc = 0.8e-9 + REACH + r_rn / 2 + r_ck / 2
    stop = tc + REACH + r_rn + r_ck + wait
    ck = [(0, 0), (tc - r_ck / 2, 0), (tc + r_ck / 2, vdd), (stop + 1e-9, vdd)]
    d = [(0, vdd), (stop + 1e-9, vdd)]
    moment = f"{tc:.6g} - x" if kind == "recovery" else f"{tc:.6g} + x"
    set_x = flop.ramp_lines(f"v{reset}", moment, r_rn, 0, vdd, [(0, 0)], stop + 1e-9)
    fixed = [f"alter @v{clock}[pwl] = {decks.pwl(ck)}", f"alter @v{data}[pwl] = {decks.pwl(d)}"]
    start, ramp = tc - r_ck / 2, min(r_ck, r_rn)
    trial = [*set_x, decks.tran(stop + 10e-12, ramp)]
    if kind == "recovery":
        # the 1 must be in no later than the bound
        trial += ["meas tran qa find v(" + out + ") at=$&limit", f"meas tran qe find v({out}) at={stop:.6g}",
                  f"let ok = (qa gt {half:g}) and (qe gt {0.9 * vdd:g})"]
        reference = [*fixed, f"let x = {REACH:.6g}", *set_x, decks.tran(stop + 10e-12, ramp),
                     f"meas tran tq when v({out})={half:g} rise=1 td={start:.6g}",
                     f"let reference = tq - {tc:.6g}",
                     f"let limit = {tc:.6g} + {1 + PUSHOUT:g} * reference",
                     "echo @reference $&reference", "destroy all"]
    else:
        # Q must stay at 0 throughout; the reference run releases RN long after the edge
        trial += [f"meas tran qm max v({out}) from={start:.6g} to={stop:.6g}",
                  f"let ok = qm lt {0.1 * vdd:g}"]
        reference = [*fixed, f"let x = {REACH:.6g}", *set_x, decks.tran(stop + 10e-12, ramp),
                     f"meas tran qm max v({out}) from={start:.6g} to={stop:.6g}",
                     "let reference = qm", "echo @reference $&reference", "destroy all"]
    trial.append("destroy all")
    title = flop.circuit(flop_, netlist, corner, f"{name}: {kind}, RN slew {rn_slew:g} ns, "
                         f"CK slew {ck_slew:g} ns", load)
    variables = ["reference", "limit", "ra", "rb", "qm"]
    return search_deck(title, trial, low, high, limit=limit, reference=reference, variables=variables)


def pulse_deck(flop_: FlipFlop, netlist, corner, rn_slew: float, ck_slew: float, load: float,
               removal: float, low: float, high: float, name: str, limit: int) -> str:
    """One search: the least low pulse on RN that clears a stored 1 with CK low throughout, with CK
    high throughout, and with a CK rise inside it at each of INSIDE moments from the removal plus
    SLACK before RN's rise (at least 0) to RN's fall. D is 1, so a CK rise that the clear fails to
    hold off stores the 1 again.

    With CK still, Q must be below half the supply at 1.1 times the RN-to-Q delay of a wide pulse
    at the same clock level, and near 0 at the end; with a CK rise inside, near 0 at the end.
    """
    vdd = corner.vdd
    half = vdd / 2
    clock, data, out, reset = names(flop_)
    r_ck, r_rn = ck_slew * 1e-9 * decks.RAMP, rn_slew * 1e-9 * decks.RAMP
    wait = decks.window(corner, flop_.settle_ns, load) + max(r_ck, r_rn)
    reach = r_rn + REACH
    tp = 1.5e-9 + r_rn / 2
    stop = tp + reach + r_rn + wait
    after = stop + 1e-9
    d = [(0, vdd), (after, vdd)]
    set_x = flop.pulse_lines(f"v{reset}", f"{tp - r_rn / 2:.6g}", r_rn, vdd, 0, [(0, vdd)], after)
    still = {level: f"alter @v{clock}[pwl] = "
                    f"{decks.pwl(preamble_clock(vdd, stay_high=bool(level)) + [(after, level * vdd)])}"
             for level in (0, 1)}
    lines = [f"alter @v{data}[pwl] = {decks.pwl(d)}"]
    # references: a wide pulse at each clock level
    for level in (0, 1):
        lines += [still[level], f"let x = {reach:.6g}", *set_x, decks.tran(stop + 10e-12, r_rn),
                  f"meas tran tq when v({out})={half:g} fall=1 td={tp - r_rn / 2:.6g}",
                  f"let limit{level} = {tp:.6g} + {1 + PUSHOUT:g} * (tq - {tp:.6g})",
                  f"echo @reference {level} $&tq", "destroy all"]
    trial = ["let good = 1"]
    for level in (0, 1):
        trial += [still[level], *set_x, decks.tran(stop + 10e-12, r_rn),
                  f"meas tran qa find v({out}) at=$&limit{level}", f"meas tran qe find v({out}) at={stop:.6g}",
                  f"let good = good and (qa lt {half:g}) and (qe lt {0.1 * vdd:g})", "destroy all"]
    # CK rises b before RN's rise (50 % points), b from max(removal + SLACK, 0) to the pulse's width
    fixed = " ".join(f"{t:.6g} {v:.6g}" for t, v in preamble_clock(vdd))
    earliest = max(removal + SLACK, 0.0)
    trial += [f"if x gt {earliest:.6g}", "  let k = 0", f"  while k lt {INSIDE}",
              f"    let bk = {earliest:.6g} + (x - {earliest:.6g}) * k / {INSIDE - 1}",
              f"    let c1 = {tp:.6g} + x - bk - {r_ck / 2:.6g}", f"    let c2 = c1 + {r_ck:.6g}",
              f"    alter @v{clock}[pwl] = [ {fixed} $&c1 0 $&c2 {vdd:g} {after:.6g} {vdd:g} ]",
              *(f"    {line}" for line in set_x), f"    {decks.tran(stop + 10e-12, min(r_ck, r_rn))}",
              f"    meas tran qe find v({out}) at={stop:.6g}",
              f"    let good = good and (qe lt {0.1 * vdd:g})", "    destroy all", "    let k = k + 1",
              "  end", "end", "let ok = good"]
    title = flop.circuit(flop_, netlist, corner, f"{name}: least RN pulse, RN slew {rn_slew:g} ns, "
                         f"CK slew {ck_slew:g} ns, removal {removal * 1e12:.1f} ps", load)
    variables = ["limit0", "limit1", "good", "k", "bk", "c1", "c2", "pa", "pa1", "pb", "pb1", "pm", "pv"]
    return search_deck(title, trial, low, high, limit=limit, reference=lines, variables=variables)


def release_and_pulse(flop_: FlipFlop, netlist, corner, grid: Grid, pool: Pool):
    """The removal table, then the least RN pulse at both RN slews with CK's fastest edge, whose
    trials need the removal at that slew."""
    removal = flop.chain(flop_, netlist, corner, grid, pool, "removal", "rise", SQUARE, deck=constraint_deck)
    ends = [grid.slews[0], grid.slews[-1]]

    def deck(flop_, netlist, corner, kind, edge, rn_slew, ck_slew, load, low, high, name, limit):
        return pulse_deck(flop_, netlist, corner, rn_slew, ck_slew, load,
                          removal[(ends.index(rn_slew), 0)], low, high, name, limit)

    pulse = flop.chain(flop_, netlist, corner, grid, pool, "pulse", "rise", PULSE_ORDER, deck=deck)
    return removal, pulse


def passive_keys():
    return [("passive_clear", ck, d) for ck, d in SIDES]


def jobs(flop_: FlipFlop, netlist, corner, grid: Grid, pool: Pool):
    """Every run of orvote.char.flop with RN held high, and the clear's own, longest first."""
    found = [(("release_and_pulse",), lambda: release_and_pulse(flop_, netlist, corner, grid, pool)),
             (("chain", "recovery", "rise"),
              lambda: flop.chain(flop_, netlist, corner, grid, pool, "recovery", "rise", SQUARE,
                                 deck=constraint_deck))]
    found += [(("clear", ck, d), lambda s=(ck, d): clear_to_q(flop_, netlist, corner, grid, pool, *s))
              for ck, d in SIDES]
    found += flop.jobs(flop_, netlist, corner, grid, pool)
    found += [(key, lambda key=key: flop.passive(flop_, netlist, corner, grid, pool, flop_.reset, key[1], 0,
                                                 data_level=key[2]))
              for key in passive_keys()]
    return found


def finish(flop_: FlipFlop, results: dict, grid: Grid, area: float):
    cell = flop.finish(flop_, results, grid, area)
    clears = [results[("clear", ck, d)] for ck, d in SIDES]
    passives = {key: results[key] for key in passive_keys()}
    removal, pulse = results[("release_and_pulse",)]
    searches = {("recovery", "rise"): results[("chain", "recovery", "rise")],
                ("removal", "rise"): removal, ("pulse", "rise"): pulse}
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
    pulse = np.array([searches[("pulse", "rise")][(r, 0)] * 1e9 for r in (0, 1)])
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
