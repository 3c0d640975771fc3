"""Clock-to-Q tables, setup, hold, pulse widths, power and leakage of a rising-edge D flip-flop."""

import numpy as np

from orvote.char import decks, measure
from orvote.char import liberty as lib
from orvote.char.cells import FlipFlop
from orvote.char.decks import Grid
from orvote.char.search import STEP_LIMIT, read_search, search_deck
from orvote.char.spice import Corner, Netlist, Pool, SimError, echoed, read_leakage, read_wrdata

# a constraint trial passes only if Q is right and clock-to-Q is at most this much above its
# value with early, stable data at the same slews and load
PUSHOUT = 0.10
# the preamble clocks the starting value into the flop with fast edges
PRE_RISE, PRE_FALL, FAST, D_SET = 100e-12, 500e-12, 20e-12, 700e-12
# the longest setup, hold or pulse a search may reach, and the room the decks leave for it
REACH = 1.5e-9


def preamble_clock(vdd, stay_high=False):
    points = [(0, 0), (PRE_RISE, 0), (PRE_RISE + FAST, vdd)]
    if not stay_high:
        points += [(PRE_FALL, vdd), (PRE_FALL + FAST, 0)]
    return points


def circuit(flop: FlipFlop, netlist: Netlist, corner: Corner, title: str, load: float) -> list[str]:
    lines = decks.top(title, corner, netlist)
    lines.append(decks.instance(netlist))
    lines += decks.supplies(corner)
    clock, data, out = flop.clock.lower(), flop.data.lower(), flop.output.lower()
    lines += [f"v{clock} {clock} 0 pwl(0 0 1 0)", f"v{data} {data} 0 pwl(0 0 1 0)",
              f"c{out} {out} 0 {load:.6g}p"]
    if flop.reset:
        reset = flop.reset.lower()
        lines.append(f"v{reset} {reset} 0 pwl(0 {corner.vdd:g} 1 {corner.vdd:g})")
    return lines


def probes(flop: FlipFlop) -> str:
    clock, data, out = flop.clock.lower(), flop.data.lower(), flop.output.lower()
    found = f"v({clock}) v({data}) v({out}) i(vvdd) i(v{clock}) i(v{data})"
    if flop.reset:
        reset = flop.reset.lower()
        found += f" v({reset}) i(v{reset})"
    return found


def inactive(flop: FlipFlop) -> str:
    """The part of a 'when' that says the clear is not asserted."""
    return f"{flop.reset}&" if flop.reset else ""


def clock_to_q(flop, netlist, corner, grid: Grid, pool: Pool):
    """Q rises at one clock edge and falls at the next, at every grid point."""
    vdd = corner.vdd
    clock, data, out = flop.clock.lower(), flop.data.lower(), flop.output.lower()
    name = f"{flop.name}.clock_to_q"
    lines = circuit(flop, netlist, corner, f"{name}: Q rises, then falls", grid.loads[0])
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    timing = []
    for k, (i, j, slew, load) in enumerate(grid.points()):
        ramp = slew * 1e-9 * decks.RAMP
        wait = decks.window(corner, flop.settle_ns, load) + ramp
        t1 = D_SET + decks.window(corner, flop.settle_ns, load)
        t2 = t1 + ramp + wait
        t3 = t2 + 0.5e-9
        t4 = t3 + ramp + wait
        stop = t4 + ramp + wait
        ck = preamble_clock(vdd) + [(t1, 0), (t1 + ramp, vdd), (t3, vdd), (t3 + ramp, 0),
                                    (t4, 0), (t4 + ramp, vdd), (stop + 1e-9, vdd)]
        d = [(0, 0), (D_SET, 0), (D_SET + FAST, vdd), (t2, vdd), (t2 + FAST, 0), (stop + 1e-9, 0)]
        lines += [f"alter @v{clock}[pwl] = {decks.pwl(ck)}", f"alter @v{data}[pwl] = {decks.pwl(d)}",
                  f"alter c{out} = {load * 1e-12:.6g}", decks.tran(stop + 10e-12, ramp),
                  f"wrdata {name}.{k}.txt {probes(flop)}", "destroy all"]
        timing.append((k, i, j, load, t1, t2, t3, t4, stop))
    lines += ["quit", ".endc", ".end", ""]
    folder, _ = pool.run(name, "\n".join(lines), f"{flop.name}/{corner.name}", len(timing))

    shape = (len(grid.slews), len(grid.loads))
    found = {key: np.zeros(shape) for key in
             ("delay_rise", "delay_fall", "slew_rise", "slew_fall", "energy_rise", "energy_fall",
              "clock_fall_energy", "charge_rise", "charge_fall")}
    for k, i, j, load, t1, t2, t3, t4, stop in timing:
        wave = read_wrdata(folder / f"{name}.{k}.txt")
        time, ck, q = wave["time"], wave[f"v({clock})"], wave[f"v({out})"]
        supply, drive = wave["i(vvdd)"], wave[f"i(v{clock})"]
        try:
            for edge, start, end in (("rise", t1, t2), ("fall", t4, stop)):
                delay, slew = measure.edge(time, ck, q, vdd, True, edge == "rise", start, end)
                energy = measure.supply_energy(time, supply, vdd, start, end)
                if edge == "rise":
                    energy -= load * 1e-12 * vdd * (measure.at(time, q, end) - measure.at(time, q, start))
                found[f"delay_{edge}"][i, j] = delay * 1e9
                found[f"slew_{edge}"][i, j] = slew * 1e9
                found[f"energy_{edge}"][i, j] = energy * 1e12
            found["clock_fall_energy"][i, j] = measure.supply_energy(time, supply, vdd, t3, t4) * 1e12
            rise = measure.pin_charge(time, drive, t1, t2) + measure.pin_charge(time, drive, t4, stop)
            found["charge_rise"][i, j] = abs(rise) / 2 / vdd * 1e12
            found["charge_fall"][i, j] = abs(measure.pin_charge(time, drive, t3, t4)) / vdd * 1e12
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{folder / name}.{k}: {error}") from None
    return found


def passive(flop, netlist, corner, grid: Grid, pool: Pool, pin: str, clock_level: int, stored: int,
            data_level: int | None = None):
    """Energy and charge of one pin toggling while Q holds its value, at every slew.

    The clear pin falls and rises while Q holds 0, with D at data_level."""
    vdd = corner.vdd
    clock, data, out = flop.clock.lower(), flop.data.lower(), flop.output.lower()
    toggled = pin.lower()
    clearing = flop.reset is not None and pin == flop.reset
    if clearing and (stored or data_level is None):
        raise ValueError(f"{flop.name}: {pin} toggles with Q at 0 and a data level")
    held = f"d{data_level}" if clearing else f"q{stored}"
    name = f"{flop.name}.{toggled}.ck{clock_level}.{held}"
    level = vdd if stored else 0
    lines = circuit(flop, netlist, corner, f"{name}: {pin} toggles while Q holds {stored}", grid.loads[0])
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    timing = []
    for k, slew in enumerate(grid.slews):
        ramp = slew * 1e-9 * decks.RAMP
        wait = decks.window(corner, flop.settle_ns, grid.loads[0]) + ramp
        t1 = 1.2e-9
        t3 = t1 + ramp + wait
        stop = t3 + ramp + wait
        moved = []
        if toggled == clock:
            ck = preamble_clock(vdd) + [(t1, 0), (t1 + ramp, vdd), (t3, vdd), (t3 + ramp, 0),
                                        (stop + 1e-9, 0)]
            d = [(0, level), (stop + 1e-9, level)]
        elif clearing:
            ck = preamble_clock(vdd, stay_high=bool(clock_level)) + [(stop + 1e-9, clock_level * vdd)]
            d = [(0, 0), (D_SET, 0), (D_SET + FAST, data_level * vdd), (stop + 1e-9, data_level * vdd)]
            rn = [(0, vdd), (t1, vdd), (t1 + ramp, 0), (t3, 0), (t3 + ramp, vdd), (stop + 1e-9, vdd)]
            moved = [f"alter @v{toggled}[pwl] = {decks.pwl(rn)}"]
        else:
            ck = preamble_clock(vdd)
            if clock_level:
                ck += [(0.9e-9, 0), (0.9e-9 + FAST, vdd)]
            ck += [(stop + 1e-9, vdd if clock_level else 0)]
            other = vdd - level
            d = [(0, level), (t1, level), (t1 + ramp, other), (t3, other), (t3 + ramp, level),
                 (stop + 1e-9, level)]
        lines += [f"alter @v{clock}[pwl] = {decks.pwl(ck)}", f"alter @v{data}[pwl] = {decks.pwl(d)}",
                  *moved, decks.tran(stop + 10e-12, ramp), f"wrdata {name}.{k}.txt {probes(flop)}",
                  "destroy all"]
        timing.append((k, t1, t3, stop))
    lines += ["quit", ".endc", ".end", ""]
    folder, _ = pool.run(name, "\n".join(lines), f"{flop.name}/{corner.name}", len(timing))

    # D leaves its stored level first, so it falls first where Q holds 1; the clear falls first
    falls_first = (toggled == data and stored) or clearing
    first, second = ("fall", "rise") if falls_first else ("rise", "fall")
    found = {key: np.zeros(len(grid.slews)) for key in ("rise", "fall", "charge_rise", "charge_fall")}
    for k, t1, t3, stop in timing:
        wave = read_wrdata(folder / f"{name}.{k}.txt")
        time, q = wave["time"], wave[f"v({out})"]
        if any(abs(measure.at(time, q, moment) - level) > 0.1 * vdd for moment in (t1, t3, stop)):
            raise measure.MeasureError(f"{folder / name}.{k}: Q does not hold {stored}")
        for edge, start, end in ((first, t1, t3), (second, t3, stop)):
            found[edge][k] = measure.supply_energy(time, wave["i(vvdd)"], vdd, start, end) * 1e12
            charge = measure.pin_charge(time, wave[f"i(v{toggled})"], start, end)
            found[f"charge_{edge}"][k] = abs(charge) / vdd * 1e12
    return found


def leakage(flop, netlist, corner, pool: Pool) -> dict[str, float]:
    """Power from every source at a DC operating point per clock, data and stored level, in pW.

    A transient first clocks each stored value in; its last point seeds the operating point.
    """
    vdd = corner.vdd
    clock, data, out = flop.clock.lower(), flop.data.lower(), flop.output.lower()
    reset = flop.reset.lower() if flop.reset else None
    # clock, data, clear and stored levels; a clear holds Q at 0
    states = [(ck, d, 1, q) for ck in (0, 1) for d in (0, 1) for q in (0, 1)]
    if reset:
        states += [(ck, d, 0, 0) for ck in (0, 1) for d in (0, 1)]
    nets = [net.lower() for net in netlist.nets if net.replace("_", "").isalnum()] + [out]
    lines = decks.top(f"{flop.name} stored states", corner, netlist)
    saved = []
    for k, (ck, d, rn, q) in enumerate(states):
        prefix = f"s{k}_"
        lines.append(decks.instance(netlist, prefix))
        lines += decks.supplies(corner, prefix)
        ck_points = preamble_clock(vdd, stay_high=bool(ck))
        lines.append(decks.source(f"{prefix}{clock}", ck_points))
        first = q if rn else 1
        d_points = [(0, first * vdd), (D_SET, first * vdd), (D_SET + FAST, d * vdd)]
        lines.append(decks.source(f"{prefix}{data}", d_points))
        if reset:
            # a cleared state first stores 1, so that the clear is seen to act
            rn_points = [(0, vdd)] if rn else [(0, vdd), (PRE_FALL, vdd), (PRE_FALL + FAST, 0)]
            lines.append(decks.source(f"{prefix}{reset}", rn_points))
        saved += [f"v(x{prefix}dut.{net})" if net != out else f"v({prefix}{out})" for net in nets]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "tran 10p 3n",
              f"wrdata {flop.name}.states.txt {' '.join(saved)}", "quit", ".endc", ".end", ""]
    folder, _ = pool.run(f"{flop.name}.states", "\n".join(lines), f"{flop.name}/{corner.name}", 1)
    wave = read_wrdata(folder / f"{flop.name}.states.txt")

    lines = decks.top(f"{flop.name} leakage", corner, netlist)
    for k, (ck, d, rn, q) in enumerate(states):
        prefix = f"s{k}_"
        lines.append(decks.instance(netlist, prefix))
        lines += decks.supplies(corner, prefix)
        lines += [f"v{prefix}{clock} {prefix}{clock} 0 {ck * vdd:g}",
                  f"v{prefix}{data} {prefix}{data} 0 {d * vdd:g}"]
        if reset:
            lines.append(f"v{prefix}{reset} {prefix}{reset} 0 {rn * vdd:g}")
        for net in nets:
            node = f"x{prefix}dut.{net}" if net != out else f"{prefix}{out}"
            lines.append(f".nodeset v({node})={wave[f'v({node})'][-1]:.6g}")
    lines += [".control", "op"]
    for k, (ck, d, rn, q) in enumerate(states):
        prefix = f"s{k}_"
        drawn = f" - {rn * vdd:g} * i(v{prefix}{reset})" if reset else ""
        lines += [f"let p{k} = - {vdd:g} * i(v{prefix}vdd) - {ck * vdd:g} * i(v{prefix}{clock})"
                  f" - {d * vdd:g} * i(v{prefix}{data}){drawn}",
                  f"echo @leak {k} $&p{k}", f"let q{k} = v({prefix}{out})", f"echo @stored {k} $&q{k}"]
    lines += ["quit", ".endc", ".end", ""]
    _, log = pool.run(f"{flop.name}.leakage", "\n".join(lines), f"{flop.name}/{corner.name}", 1)

    def level(pin, value):
        return pin if value else f"!{pin}"

    names = ["&".join([level(flop.clock, ck), level(flop.data, d)] +
                      ([level(flop.reset, rn)] if reset else []) + [level(flop.output, q)])
             for ck, d, rn, q in states]
    stored = echoed(log, "stored")
    if len(stored) != len(states):
        raise SimError(f"{flop.name}: the operating point printed {len(stored)} of {len(states)} states")
    for words in stored:
        k, value = int(words[0]), float(words[1])
        if abs(value - states[k][3] * vdd) > 0.1 * vdd:
            raise SimError(f"{flop.name}: state {names[k]} lost its stored value (Q at {value:.3g} V)")
    return read_leakage(log, names)


def pulse_lines(source: str, start: str, ramp: float, low: float, high: float,
                before: list, after: float) -> list[str]:
    """Control lines that set a pulse from low to high and back, 50 % points x apart.

    A pulse narrower than its ramp becomes a triangle with the same 50 % points.
    """
    fixed = " ".join(f"{t:.6g} {v:.6g}" for t, v in before)
    return [f"let pa = {start}", f"let pa1 = pa + {ramp:.6g}", "let pb = pa + x",
            f"let pb1 = pb + {ramp:.6g}",
            f"if x ge {ramp:.6g}",
            f"  alter @{source}[pwl] = [ {fixed} $&pa {low:g} $&pa1 {high:g} $&pb {high:g} $&pb1 {low:g}"
            f" {after:.6g} {low:g} ]",
            "else",
            f"  let pm = pa + (x + {ramp:.6g}) / 2",
            f"  let pv = {low:g} + ({high:g} - {low:g}) * (x + {ramp:.6g}) / (2 * {ramp:.6g})",
            f"  alter @{source}[pwl] = [ {fixed} $&pa {low:g} $&pm $&pv $&pb1 {low:g} {after:.6g} {low:g} ]",
            "end"]


def ramp_lines(source: str, middle: str, ramp: float, start_level: float, end_level: float,
               before: list, after: float) -> list[str]:
    """Control lines that set one ramp whose 50 % point is at the expression middle."""
    fixed = " ".join(f"{t:.6g} {v:.6g}" for t, v in before)
    return [f"let ra = {middle} - {ramp / 2:.6g}", f"let rb = ra + {ramp:.6g}",
            f"alter @{source}[pwl] = [ {fixed} $&ra {start_level:g} $&rb {end_level:g}"
            f" {after:.6g} {end_level:g} ]"]


def constraint_deck(flop, netlist, corner, kind: str, edge: str, d_slew: float, ck_slew: float,
                    load: float, low: float, high: float, name: str, limit: int) -> str:
    """One search: setup or hold of a D edge, or the least high or low CK pulse."""
    vdd = corner.vdd
    clock, data, out = flop.clock.lower(), flop.data.lower(), flop.output.lower()
    r_ck, r_d = ck_slew * 1e-9 * decks.RAMP, d_slew * 1e-9 * decks.RAMP
    wait = decks.window(corner, flop.settle_ns, load) + r_ck
    # a pulse search must reach past a full-swing pulse, which is one ramp wide
    reach = REACH if kind in ("setup", "hold") else r_ck + REACH
    if kind in ("setup", "hold"):
        # setup of a rising D captures 1; hold of a rising D must still capture the 0 before it
        captured = int((kind == "setup") == (edge == "rise"))
        start = 1 - captured
        tc = 0.8e-9 + reach + r_d / 2 + r_ck / 2
        stop = tc + reach + r_d + r_ck + wait
        ck = preamble_clock(vdd) + [(tc - r_ck / 2, 0), (tc + r_ck / 2, vdd), (stop + 1e-9, vdd)]
        clock_set = [f"alter @v{clock}[pwl] = {decks.pwl(ck)}"]
        d_start = [(0, start * vdd), (D_SET, start * vdd)]
        if kind == "setup":
            set_x = ramp_lines(f"v{data}", f"{tc:.6g} - x", r_d, start * vdd, captured * vdd,
                               d_start, stop + 1e-9)
        else:
            d_start += [(D_SET + FAST, captured * vdd)]
            set_x = ramp_lines(f"v{data}", f"{tc:.6g} + x", r_d, captured * vdd, start * vdd,
                               d_start, stop + 1e-9)
    else:
        captured, start = 1, 0
        d = [(0, 0), (D_SET, 0), (D_SET + FAST, vdd), (1, vdd)]
        if kind == "high":
            tc = 1.0e-9 + r_ck / 2
            stop = tc + reach + r_ck + wait
            set_x = pulse_lines(f"v{clock}", f"{tc - r_ck / 2:.6g}", r_ck, 0, vdd,
                                preamble_clock(vdd), stop + 1e-9)
        else:
            tc = 1.0e-9 + reach + r_ck
            stop = tc + r_ck / 2 + wait
            set_x = pulse_lines(f"v{clock}", f"{tc - r_ck / 2:.6g} - x", r_ck, vdd, 0,
                                preamble_clock(vdd, stay_high=True), stop + 1e-9)
        clock_set = [f"alter @v{data}[pwl] = {decks.pwl(d)}"]
    half = vdd / 2
    sense = "rise" if captured else "fall"
    trial = [*set_x, decks.tran(stop + 10e-12, min(r_ck, r_d) if kind in ("setup", "hold") else r_ck),
             "meas tran qa find v(" + out + ") at=$&limit", f"meas tran qe find v({out}) at={stop:.6g}"]
    if captured:
        trial.append(f"let ok = (qa gt {half:g}) and (qe gt {0.9 * vdd:g})")
    else:
        trial.append(f"let ok = (qa lt {half:g}) and (qe lt {0.1 * vdd:g})")
    trial.append("destroy all")
    reference = [*clock_set, "let x = " + f"{reach:.6g}", *set_x,
                 decks.tran(stop + 10e-12, min(r_ck, r_d)),
                 f"meas tran tq when v({out})={half:g} {sense}=1 td={tc - r_ck / 2:.6g}",
                 f"let reference = tq - {tc:.6g}",
                 f"let limit = {tc:.6g} + {1 + PUSHOUT:g} * reference",
                 "echo @reference $&reference", "destroy all"]
    title = circuit(flop, netlist, corner, f"{name}: {kind} of {edge}, D slew {d_slew:g} ns, "
                    f"CK slew {ck_slew:g} ns", load)
    variables = ["reference", "limit", "pa", "pa1", "pb", "pb1", "pm", "pv", "ra", "rb"]
    return search_deck(title, trial, low, high, limit=limit, reference=reference, variables=variables)


# the four corners of a 2 by 2 table, each next to the one before, and the two ends of one slew index
SQUARE = ((0, 0), (1, 0), (1, 1), (0, 1))
CHAINS = [(kind, edge, SQUARE) for kind in ("setup", "hold") for edge in ("rise", "fall")] + \
    [(kind, "rise", ((0, 0), (0, 1))) for kind in ("high", "low")]
# searches for the least width of a pulse rather than the least time between two pins
PULSES = ("high", "low", "pulse")


def chain(flop, netlist, corner, grid: Grid, pool: Pool, kind, edge, order, limit=STEP_LIMIT,
          deck=None):
    """Searches at the end points of the slew index, setup and hold on a 2 by 2 table and pulses on
    both CK slews; each search after the first is bracketed around its neighbour's result.

    deck builds one search as constraint_deck does, with the constrained pin's slew before the
    clock's; it defaults to constraint_deck.
    """
    deck = deck or constraint_deck
    ends = [grid.slews[0], grid.slews[-1]]
    load = grid.loads[0]
    values = {}
    previous = None
    for d_index, ck_index in order:
        if previous is None:
            low, high = (0.02e-9, 0.5e-9) if kind in PULSES else (-0.2e-9, 0.3e-9)
        else:
            (pd, pc), value = previous
            moved = abs(ends[d_index] - ends[pd]) + abs(ends[ck_index] - ends[pc])
            margin = 50e-12 + 0.5 * moved * 1e-9 * decks.RAMP
            low, high = value - margin, value + margin
        name = f"{flop.name}.{kind}.{edge}.d{d_index}.ck{ck_index}"
        text = deck(flop, netlist, corner, kind, edge, ends[d_index], ends[ck_index],
                    load, low, high, name, limit)
        tally = f"{flop.name}/{corner.name} constraints"
        _, log = pool.run(name, text, tally, 0)
        value, steps = read_search(log)
        pool.tally(tally, 0, steps + 1)
        values[(d_index, ck_index)] = value
        previous = ((d_index, ck_index), value)
    return values


def assemble(flop: FlipFlop, ckq, passives, searches, leakage_pw, grid: Grid, area: float):
    """The Liberty cell of the flip-flop."""

    index2 = [grid.slews, grid.loads]
    index1 = [grid.slews]
    ends = [grid.slews[0], grid.slews[-1]]
    stored = lambda q: flop.output if q else f"!{flop.output}"

    def passive_power(pin, keys, whens):
        power = []
        for key, when in zip(keys, whens):
            found = passives[key]
            power.append(lib.Power(lib.Table(lib.PASSIVE_TEMPLATE, found["rise"], index1),
                                   lib.Table(lib.PASSIVE_TEMPLATE, found["fall"], index1), when=when))
        mean = {edge: np.mean([passives[key][edge] for key in keys], axis=0) for edge in ("rise", "fall")}
        power.append(lib.Power(lib.Table(lib.PASSIVE_TEMPLATE, mean["rise"], index1),
                               lib.Table(lib.PASSIVE_TEMPLATE, mean["fall"], index1)))
        return power

    def capacitance(keys, extra=()):
        rises = [passives[key]["charge_rise"][1] for key in keys] + [e[0] for e in extra]
        falls = [passives[key]["charge_fall"][1] for key in keys] + [e[1] for e in extra]
        return float(np.mean(rises)), float(np.mean(falls))

    def constraint(kind):
        tables = {}
        for edge in ("rise", "fall"):
            values = searches[(kind, edge)]
            array = np.array([[values[(d, c)] * 1e9 for c in (0, 1)] for d in (0, 1)])
            tables[f"{edge}_constraint"] = lib.Table(lib.CONSTRAINT_TEMPLATE, array, [ends, ends])
        return lib.Timing(flop.clock, f"{kind}_rising", tables)

    clock_keys = [(flop.clock, 0, 0), (flop.clock, 0, 1)]
    data_keys = [(flop.data, ck, q) for ck in (0, 1) for q in (0, 1)]
    held = inactive(flop)
    clock_whens = [f"!{flop.data}&{held}!{flop.output}", f"{flop.data}&{held}{flop.output}"]
    data_whens = [f"{'' if ck else '!'}{flop.clock}&{held}{stored(q)}" for ck in (0, 1) for q in (0, 1)]
    pulses = {f"{edge}_constraint": lib.Table(
        lib.PULSE_TEMPLATE, np.array([searches[(kind, "rise")][(0, c)] * 1e9 for c in (0, 1)]), [ends])
        for edge, kind in (("rise", "high"), ("fall", "low"))}
    ck_pin = lib.Pin(flop.clock, "input", clock=True,
                     capacitance=capacitance(clock_keys, [(ckq["charge_rise"][1].mean(),
                                                           ckq["charge_fall"][1].mean())]),
                     timing=[lib.Timing(flop.clock, "min_pulse_width", pulses)],
                     power=passive_power(flop.clock, clock_keys, clock_whens))
    d_pin = lib.Pin(flop.data, "input", capacitance=capacitance(data_keys),
                    timing=[constraint("setup"), constraint("hold")],
                    power=passive_power(flop.data, data_keys, data_whens))
    q_tables = {"cell_rise": lib.Table(lib.DELAY_TEMPLATE, ckq["delay_rise"], index2),
                "rise_transition": lib.Table(lib.DELAY_TEMPLATE, ckq["slew_rise"], index2),
                "cell_fall": lib.Table(lib.DELAY_TEMPLATE, ckq["delay_fall"], index2),
                "fall_transition": lib.Table(lib.DELAY_TEMPLATE, ckq["slew_fall"], index2)}
    q_pin = lib.Pin(flop.output, "output", function="IQ",
                    timing=[lib.Timing(flop.clock, "rising_edge", q_tables, "non_unate")],
                    power=[lib.Power(lib.Table(lib.POWER_TEMPLATE, ckq["energy_rise"], index2),
                                     lib.Table(lib.POWER_TEMPLATE, ckq["energy_fall"], index2),
                                     related_pin=flop.clock)])
    return lib.Cell(flop.name, area, leakage_pw, [ck_pin, d_pin, q_pin], flop=(flop.clock, flop.data))


def passive_keys(flop: FlipFlop):
    """CK toggling with D equal to Q, and D toggling at either clock level and stored value."""
    return [(flop.clock, 0, 0), (flop.clock, 0, 1)] + \
        [(flop.data, ck, q) for ck in (0, 1) for q in (0, 1)]


def jobs(flop: FlipFlop, netlist, corner, grid: Grid, pool: Pool):
    """Every run of the flip-flop at one corner, longest first."""
    found = [(("chain", kind, edge),
              lambda c=(kind, edge, order): chain(flop, netlist, corner, grid, pool, *c))
             for kind, edge, order in CHAINS]
    found.append((("clock_to_q",), lambda: clock_to_q(flop, netlist, corner, grid, pool)))
    found += [(("passive", key), lambda key=key: passive(flop, netlist, corner, grid, pool, *key))
              for key in passive_keys(flop)]
    found.append((("leakage",), lambda: leakage(flop, netlist, corner, pool)))
    return found


def finish(flop: FlipFlop, results: dict, grid: Grid, area: float):
    passives = {key: results[("passive", key)] for key in passive_keys(flop)}
    searches = {(kind, edge): results[("chain", kind, edge)] for kind, edge, _ in CHAINS}
    return assemble(flop, results[("clock_to_q",)], passives, searches, results[("leakage",)],
                    grid, area)
