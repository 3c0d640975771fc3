import math
import shutil
import subprocess

import numpy as np
import pytest

from orvote.char import clear, decks, liberty, measure, tables
from orvote.char.cells import CELLS, Combinational, condition, evaluate
from orvote.char.decks import Grid
from orvote.char.search import read_search, search_deck
from orvote.char.spice import Corner, Pool, SimError, corners, read_leakage, read_netlist, read_wrdata

CASES = "tests/cases"
TT = Corner("tt", "tt", 1.2, 25)
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


@pytest.fixture
def pool(tmp_path):
    return Pool(tmp_path / "runs", workers=2)


def rc_crossing(fraction, ramp, tau):
    """Time at which an RC driven by a straight ramp of length ramp reaches fraction of the swing."""
    def level(t):
        if t <= ramp:
            return (t - tau * (1 - math.exp(-t / tau))) / ramp
        at_end = (ramp - tau * (1 - math.exp(-ramp / tau))) / ramp
        return 1 - (1 - at_end) * math.exp(-(t - ramp) / tau)
    low, high = 0.0, ramp + 50 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if level(middle) < fraction else (low, middle)
    return low


def run_toggle(pool, cell, netlist, grid, state, outputs):
    deck, timing = tables.toggle_deck(cell, netlist, TT, grid, "A", state, outputs, "case")
    folder, _ = pool.run("case", deck, "case", len(timing))
    return tables.read_toggle(folder, "case", cell, TT, grid, "A", state, outputs, timing)


@needs_ngspice
def test_rc_delay_slew_and_capacitance_match_the_hand_calculation(pool):
    cell = Combinational("rc_cell", ["A"], {"X": "A"}, settle_ns=4.0)
    netlist = read_netlist(__import__("pathlib").Path(CASES) / "rc_cell.spice")
    grid = Grid([0.0186, 0.6408], [0.001, 0.03])
    edges = run_toggle(pool, cell, netlist, grid, {}, ("X",))["X"]
    for i, slew in enumerate(grid.slews):
        ramp = slew * 1e-9 / 0.6
        for j, load in enumerate(grid.loads):
            tau = 10e3 * (20e-15 + load * 1e-12)
            delay = rc_crossing(0.5, ramp, tau) - ramp / 2
            slew_out = rc_crossing(0.8, ramp, tau) - rc_crossing(0.2, ramp, tau)
            for edge in ("rise", "fall"):
                assert edges.delay[edge][i, j] == pytest.approx(delay * 1e9, rel=0.01)
                assert edges.slew[edge][i, j] == pytest.approx(slew_out * 1e9, rel=0.01)
                # the source charges both capacitors through the resistor
                assert edges.charge[edge][i, j] == pytest.approx(20e-3 + load, rel=0.01)


@needs_ngspice
def test_inverter_delay_and_slew_match_a_second_simulation(pool, tmp_path):
    cell = Combinational("inv_cell", ["A"], {"X": "!A"})
    netlist = read_netlist(__import__("pathlib").Path(CASES) / "inv_cell.spice")
    grid = Grid([0.0966], [0.0234])
    edges = run_toggle(pool, cell, netlist, grid, {}, ("X",))["X"]

    # the same edges measured by ngspice's own meas, from one hand-written deck
    ramp = 0.0966e-9 / 0.6
    deck = "\n".join([
        "* inverter edges measured by meas", *TT.header(), f'.include "{netlist.path}"',
        "xdut a x vdd vss inv_cell", "vvdd vdd 0 1.2", "vvss vss 0 0", "cx x 0 23.4f",
        f"va a 0 pwl(0 0 0.1n 0 {0.1e-9 + ramp:.6g} 1.2 2n 1.2 {2e-9 + ramp:.6g} 0)",
        ".option klu method=gear reltol=1e-4", ".control", "tran 1p 4n 0 5p",
        "meas tran fall trig v(a) val=0.6 rise=1 targ v(x) val=0.6 fall=1",
        "meas tran rise trig v(a) val=0.6 fall=1 targ v(x) val=0.6 rise=1",
        "meas tran fslew trig v(x) val=0.96 fall=1 targ v(x) val=0.24 fall=1",
        "meas tran rslew trig v(x) val=0.24 rise=1 targ v(x) val=0.96 rise=1",
        "echo @meas $&rise $&fall $&rslew $&fslew", "quit", ".endc", ".end", ""])
    _, log = pool.run("second", deck, "case", 1)
    from orvote.char.spice import echoed
    rise, fall, rise_slew, fall_slew = (float(w) * 1e9 for w in echoed(log, "meas")[0])
    assert edges.delay["rise"][0, 0] == pytest.approx(rise, rel=0.01)
    assert edges.delay["fall"][0, 0] == pytest.approx(fall, rel=0.01)
    assert edges.slew["rise"][0, 0] == pytest.approx(rise_slew, rel=0.01)
    assert edges.slew["fall"][0, 0] == pytest.approx(fall_slew, rel=0.01)
    # equal widths make the rising edge clearly slower, so a swapped edge would show
    assert rise > 1.2 * fall


def synthetic_results(cell, grid, slow_first):
    """Edges for every toggle of or_mux2_x1, zero but for the two side states of the A0 arc."""
    shape = (len(grid.slews), len(grid.loads))
    results = {}
    for pin in cell.inputs:
        for output in cell.functions:
            for state, _ in cell.sensitised(pin, output):
                edges = tables.Edges()
                for edge in ("rise", "fall"):
                    edges.delay[edge] = np.full(shape, 0.1)
                    edges.slew[edge] = np.full(shape, 0.05)
                    edges.energy[edge] = np.full(shape, 0.001)
                    edges.charge[edge] = np.full(shape, 0.002)
                results[(pin, condition(state), output)] = edges
        for state in cell.passive(pin):
            edges = tables.Edges()
            for edge in ("rise", "fall"):
                edges.energy[edge] = np.full((len(grid.slews), 1), 0.001)
                edges.charge[edge] = np.full((len(grid.slews), 1), 0.002)
            results[(pin, condition(state), None)] = edges
    first = results[("A0", "!A1&!S", "X")]
    second = results[("A0", "A1&!S", "X")]
    # each state is the slower one at one grid point
    first.delay["rise"][0, 0], second.delay["rise"][0, 0] = (0.3, 0.2) if slow_first else (0.2, 0.3)
    first.delay["rise"][1, 1], second.delay["rise"][1, 1] = (0.4, 0.5) if slow_first else (0.5, 0.4)
    first.slew["fall"][0, 1], second.slew["fall"][0, 1] = (0.09, 0.07) if slow_first else (0.07, 0.09)
    return results


@pytest.mark.parametrize("slow_first", [True, False])
def test_the_slowest_side_state_is_taken_at_every_point(slow_first):
    cell = CELLS["or_mux2_x1"]
    grid = Grid([0.0186, 0.0966], [0.001, 0.0234])
    leakage = {condition(state): 100.0 for state in cell.states()}
    built = tables.assemble(cell, synthetic_results(cell, grid, slow_first), leakage, grid, 1.0)
    output = next(pin for pin in built.pins if pin.name == "X")
    arc = next(t for t in output.timing if t.related_pin == "A0")
    assert arc.when is None
    assert arc.tables["cell_rise"].values[0, 0] == 0.3
    assert arc.tables["cell_rise"].values[1, 1] == 0.5
    assert arc.tables["fall_transition"].values[0, 1] == 0.09
    assert arc.tables["cell_fall"].values[0, 0] == 0.1


def test_arcs_follow_the_function():
    mux = CELLS["or_mux2_x1"]
    select = [(arc.sense, arc.when) for arc in mux.arcs() if arc.pin == "S"]
    assert select == [("negative_unate", "A0&!A1"), ("positive_unate", "!A0&A1"), ("non_unate", None)]
    majority = CELLS["or_maj3_x1"]
    senses = {(arc.pin, arc.output): arc.sense for arc in majority.arcs()}
    assert senses[("A", "X")] == "positive_unate" and senses[("A", "XN")] == "negative_unate"
    assert majority.passive("A") == [{"B": 0, "C": 0}, {"B": 1, "C": 1}]
    assert evaluate("(!S*A0)+(S*A1)", {"S": 1, "A0": 0, "A1": 1}) == 1


RC_SEARCH = ["* rc search case", "r1 in out 1k", "c1 out 0 1p", "vin in 0 pwl(0 0 1p 1 1 1)",
             ".option reltol=1e-6"]
RC_TRIAL = ["tran 1p 3n 0 5p", "meas tran v find v(out) at=$&x", "let ok = v gt 0.5", "destroy all"]


@needs_ngspice
def test_bisection_finds_the_rc_half_time_to_a_picosecond(pool):
    # the bracket misses the answer on purpose, so it must widen first
    deck = search_deck(RC_SEARCH, RC_TRIAL, 0.1e-9, 0.3e-9, variables=["v"])
    _, log = pool.run("search", deck, "case", 0)
    value, steps = read_search(log)
    assert value == pytest.approx(1e-9 * math.log(2), abs=1.5e-12)
    assert steps < 20


@needs_ngspice
def test_bisection_that_meets_its_count_limit_fails(pool):
    deck = search_deck(RC_SEARCH, RC_TRIAL, 0.1e-9, 0.3e-9, limit=5, variables=["v"])
    _, log = pool.run("search", deck, "case", 0)
    with pytest.raises(SimError, match="limit of 5 steps"):
        read_search(log)


def test_search_output_without_a_result_fails():
    with pytest.raises(SimError, match="no result"):
        read_search("@step 0 1e-10 1\n")
    with pytest.raises(SimError, match="unreadable"):
        read_search("@result 1e-10 zz 3 0\n")


def test_missing_and_garbled_wrdata_fail(tmp_path):
    with pytest.raises(SimError, match="wrote no"):
        read_wrdata(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(x)\n0 0\n1e-9 0.6\n2e-9 nonsense\n")
    with pytest.raises(SimError, match="unreadable"):
        read_wrdata(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(x)\n0 0 1\n1e-9 0.6 1\n")
    with pytest.raises(SimError, match="another width"):
        read_wrdata(short)


def test_leakage_output_missing_a_state_fails():
    with pytest.raises(SimError, match="1 of 2 states"):
        read_leakage("@leak 0 1.5e-10\n", ["!A", "A"])
    with pytest.raises(SimError, match="unreadable"):
        read_leakage("@leak 0 1.5e-10\n@leak 1 nan?\n", ["!A", "A"])


@needs_ngspice
def test_an_ngspice_error_fails_the_run(pool):
    with pytest.raises(SimError):
        pool.run("broken", "* broken deck\nr1 a 0 1k\n.control\nlet y = nosuchvector + 1\nquit\n.endc\n.end\n",
                 "case", 1)


def test_an_output_that_does_not_settle_fails():
    time = np.linspace(0, 2e-9, 201)
    inp = np.clip((time - 0.1e-9) / 0.1e-9, 0, 1) * 1.2
    out = np.clip((time - 0.2e-9) / 10e-9, 0, 1) * 1.2
    with pytest.raises(measure.MeasureError, match="ends at"):
        measure.edge(time, inp, out, 1.2, True, True, 0.05e-9, 2e-9)


def test_crossings_are_interpolated_in_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(time, value, 0.25, True).tolist() == [0.25]
    assert measure.crossings(time, value, 0.25, False).tolist() == [2.75]


def test_kit_grid_and_corners_are_read_from_their_files(tmp_path):
    grid = liberty.kit_grid(liberty.kit_header())
    assert len(grid.slews) == 7 and len(grid.loads) == 7
    assert grid.slews[0] == pytest.approx(0.0186) and grid.loads[-1] == pytest.approx(0.3)
    found = corners(__import__("pathlib").Path("signoff/orvote.limits.toml"))
    assert found["ss"].process == "ss" and found["ss"].vdd == pytest.approx(1.08)
    with pytest.raises(SimError, match="no specification"):
        corners(tmp_path / "absent.toml")


def test_a_garbled_kit_header_or_lef_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) {\n  time_unit : \"1ns\";\n}\n")
    with pytest.raises(liberty.LibertyError):
        liberty.kit_header(garbled)
    lef = tmp_path / "cell.lef"
    lef.write_text("MACRO x\n  CLASS CORE ;\nEND x\n")
    with pytest.raises(liberty.LibertyError, match="no SIZE"):
        liberty.lef_area(lef)


def test_decks_use_the_ramp_of_the_kit_thresholds():
    # 20 to 80 % of a straight ramp is 60 % of its length
    assert decks.RAMP * 0.6 == pytest.approx(1.0)


@needs_ngspice
def test_setup_sits_at_the_clock_to_q_bound_of_the_drawn_flop(pool):
    """At the setup found, clock-to-Q is within 10 % of its early-data value; 2 ps earlier it is not,
    or the flop misses the data. A second deck with ngspice's meas judges both."""
    from pathlib import Path

    from orvote.char import flop

    path = Path("build/extracted/or_dfftg_x1.spice")
    assert path.is_file(), "run make lib first: the drawn flip-flop's extracted netlist is missing"
    cell = CELLS["or_dfftg_x1"]
    netlist = read_netlist(path)
    slew, load = 0.0186, 0.001
    deck = flop.constraint_deck(cell, netlist, TT, "setup", "rise", slew, slew, load,
                                -0.2e-9, 0.3e-9, "setup", 40)
    _, log = pool.run("setup", deck, "case", 0)
    setup, _ = read_search(log)

    ramp = slew * 1e-9 / 0.6
    tc = 2.5e-9
    lines = flop.circuit(cell, netlist, TT, "setup case", load)
    lines += [".control"]
    ck = flop.preamble_clock(1.2) + [(tc - ramp / 2, 0), (tc + ramp / 2, 1.2), (6e-9, 1.2)]
    lines.append(f"alter @vck[pwl] = {decks.pwl(ck)}")
    for k, before in enumerate((1.5e-9, setup, setup - 2e-12)):
        d = [(0, 0), (tc - before - ramp / 2, 0), (tc - before + ramp / 2, 1.2), (6e-9, 1.2)]
        lines += [f"alter @vd[pwl] = {decks.pwl(d)}", "tran 1p 5n 0 5p",
                  f"meas tran q{k} when v(q)=0.6 rise=1 td={tc - ramp / 2:.6g}",
                  "meas tran end find v(q) at=4.9n", f"echo @case {k} $&q{k} $&end", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    _, log = pool.run("second", "\n".join(lines), "case", 3)
    from orvote.char.spice import echoed
    cases = {int(w[0]): (float(w[1]) - tc, float(w[2])) for w in echoed(log, "case")}
    reference = cases[0][0]
    at_setup, short = cases[1], cases[2]
    assert at_setup[1] > 1.08 and at_setup[0] <= 1.1 * reference * 1.002
    assert short[1] < 1.08 or short[0] > 1.1 * reference


def test_settling_window_grows_with_the_cells_own_figure_per_ff():
    typical = Corner("tt", "tt", 1.2, 25)
    slow = Corner("ss", "ss", 1.08, 125)
    # 1 ns plus 12 ps/fF of 65 fF at tt, twice that at ss
    assert decks.window(typical, 1.0, 0.065) == pytest.approx(1.78e-9)
    assert decks.window(slow, 1.0, 0.065) == pytest.approx(3.56e-9)
    assert decks.window(typical, 1.0, 0.065, 40.0) == pytest.approx(3.6e-9)
    assert CELLS["or_mux2n_x1"].settle_ps_per_ff == 40.0
    assert CELLS["or_mux2_x1"].settle_ps_per_ff == 12.0


def clear_results(delays, pulses):
    """Results of orvote.char.clear as finish reads them, with one delay per side state and one
    pulse per clock level, every other figure 1."""
    grid = Grid([0.0186, 2.5074], [0.001, 0.3])
    ones = np.ones((2, 2))
    clears = [{"delay": ones * delay, "slew": ones * delay / 2, "energy_fall": ones, "energy_rise": ones,
               "charge_fall": ones, "charge_rise": ones} for delay in delays]
    passive = {key: np.ones(2) for key in ("rise", "fall", "charge_rise", "charge_fall")}
    searches = {("recovery", "rise"): {key: 0.1e-9 for key in [(0, 0), (0, 1), (1, 0), (1, 1)]},
                ("removal", "rise"): {key: 0.05e-9 for key in [(0, 0), (0, 1), (1, 0), (1, 1)]}}
    searches[("pulse", "rise")] = {(0, 0): pulses[0], (1, 0): pulses[1]}
    return grid, clears, {key: passive for key in clear.passive_keys()}, searches


@pytest.mark.parametrize("order", [1, -1])
def test_clear_takes_the_slowest_side_and_each_pulse_at_its_slew(order):
    flip = CELLS["or_dfftgr_x1"]
    grid, clears, passives, searches = clear_results([0.3, 0.5, 0.2, 0.4][::order], [0.15e-9, 0.3e-9])
    base = liberty.Cell(flip.name, 1.0, {"x": 1.0}, [liberty.Pin("Q", "output", function="IQ")])
    cell = clear.assemble(flip, base, clears, passives, searches, grid)
    q = next(pin for pin in cell.pins if pin.name == "Q")
    arc = next(timing for timing in q.timing if timing.timing_type == "clear")
    assert np.all(arc.tables["cell_fall"].values == 0.5)
    assert np.all(arc.tables["fall_transition"].values == 0.25)
    rn = next(pin for pin in cell.pins if pin.name == "RN")
    widths = next(timing for timing in rn.timing if timing.timing_type == "min_pulse_width")
    assert widths.tables["fall_constraint"].values == pytest.approx([0.15, 0.3])
    assert cell.clear == "!RN"
    assert [pin.name for pin in cell.pins] == ["RN", "Q"]


def dfftgr_netlist():
    from pathlib import Path

    path = Path("build/extracted/or_dfftgr_x1.spice")
    assert path.is_file(), "run make lib first: the drawn flip-flop's extracted netlist is missing"
    return read_netlist(path)


def release_case(pool, netlist, name, moments, tc=2.5e-9, slew=0.0186):
    """For RN rising at each moment around a CK edge at tc with D = 1: the largest value of Q after
    the edge, Q at the end, and clock-to-Q where Q rose, in a deck of its own."""
    from orvote.char import flop
    from orvote.char.spice import echoed

    ramp = slew * 1e-9 / 0.6
    lines = flop.circuit(CELLS["or_dfftgr_x1"], netlist, TT, f"{name} case", 0.001)
    ck = [(0, 0), (tc - ramp / 2, 0), (tc + ramp / 2, 1.2), (6e-9, 1.2)]
    lines += [".control", f"alter @vck[pwl] = {decks.pwl(ck)}", f"alter @vd[pwl] = {decks.pwl([(0, 1.2), (6e-9, 1.2)])}"]
    for k, moment in enumerate(moments):
        rn = [(0, 0), (moment - ramp / 2, 0), (moment + ramp / 2, 1.2), (6e-9, 1.2)]
        lines += [f"alter @vrn[pwl] = {decks.pwl(rn)}", "tran 1p 5n 0 5p",
                  f"meas tran top max v(q) from={tc - ramp / 2:.6g} to=4.9n", "meas tran end find v(q) at=4.9n",
                  "let tq = 0", "if top gt 0.6",
                  f"  meas tran tq when v(q)=0.6 rise=1 td={tc - ramp / 2:.6g}", "end",
                  f"echo @case {k} $&top $&end $&tq", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    _, log = pool.run(name, "\n".join(lines), "case", len(moments))
    return {int(w[0]): (float(w[1]), float(w[2]), float(w[3]) - tc) for w in echoed(log, "case")}


@needs_ngspice
def test_recovery_and_removal_of_the_drawn_flop_hold_at_their_bounds(pool):
    """At the recovery found, RN released before the edge lets the 1 in with clock-to-Q within 10 %
    of an early release; 2 ps later it does not. At the removal found, RN released after the edge
    keeps Q at 0; 2 ps sooner the 1 gets in. A second deck with ngspice's meas judges each."""
    netlist = dfftgr_netlist()
    slew, load, tc = 0.0186, 0.001, 2.5e-9
    found = {}
    for kind in ("recovery", "removal"):
        deck = clear.constraint_deck(CELLS["or_dfftgr_x1"], netlist, TT, kind, "rise", slew, slew, load,
                                     -0.2e-9, 0.3e-9, kind, 40)
        _, log = pool.run(kind, deck, "case", 0)
        found[kind], _ = read_search(log)
    recovery, removal = found["recovery"], found["removal"]
    early, at_recovery, late, at_removal, soon = release_case(
        pool, netlist, "release",
        [tc - 1.5e-9, tc - recovery, tc - recovery + 2e-12, tc + removal, tc + removal - 2e-12]).values()
    reference = early[2]
    assert early[1] > 1.08 and 0.1e-9 < reference < 1e-9
    assert at_recovery[1] > 1.08 and at_recovery[2] <= 1.1 * reference * 1.002
    assert late[1] < 1.08 or late[2] > 1.1 * reference
    assert at_removal[0] < 0.12 and at_removal[1] < 0.12
    assert soon[0] > 0.12


@needs_ngspice
def test_least_clear_pulse_of_the_drawn_flop(pool):
    """An RN pulse of the width found clears the stored 1 for good with CK low, with CK high and
    with a CK rise at each of the characteriser's moments inside it; 2 ps narrower, one of these
    keeps Q at 1 or, with CK still, clears it more than 10 % later than a wide pulse does. A
    second deck with ngspice's meas judges both widths."""
    from orvote.char import flop
    from orvote.char.spice import echoed

    netlist = dfftgr_netlist()
    slew, load = 0.0186, 0.001
    removal = liberty_figure("tt", "RN", "removal_rising", "rise_constraint")
    deck = clear.pulse_deck(CELLS["or_dfftgr_x1"], netlist, TT, slew, slew, load, removal,
                            0.02e-9, 0.5e-9, "pulse", 40)
    _, log = pool.run("pulse", deck, "case", 0)
    width, _ = read_search(log)

    ramp, start = slew * 1e-9 / 0.6, 2e-9
    lines = flop.circuit(CELLS["or_dfftgr_x1"], netlist, TT, "pulse case", load)
    lines += [".control", f"alter @vd[pwl] = {decks.pwl([(0, 1.2), (8e-9, 1.2)])}"]
    runs = []
    for x in (1e-9, width, width - 2e-12):
        earliest = removal + clear.SLACK
        inside = [earliest + (x - earliest) * k / (clear.INSIDE - 1) for k in range(clear.INSIDE)]
        runs.append([(level, None) for level in (0, 1)] + [(None, b) for b in inside])
    k = 0
    for x, run in zip((1e-9, width, width - 2e-12), runs):
        rn = [(0, 1.2), (start, 1.2), (start + ramp, 0), (start + x, 0), (start + x + ramp, 1.2), (8e-9, 1.2)]
        for level, b in run:
            if b is None:
                ck = flop.preamble_clock(1.2, bool(level)) + [(8e-9, 1.2 * level)]
            else:
                rise = start + ramp / 2 + x - b
                ck = flop.preamble_clock(1.2) + [(rise - ramp / 2, 0), (rise + ramp / 2, 1.2), (8e-9, 1.2)]
            lines += [f"alter @vck[pwl] = {decks.pwl(ck)}", f"alter @vrn[pwl] = {decks.pwl(rn)}", "tran 1p 6n 0 5p",
                      "meas tran end find v(q) at=5.9n", "meas tran low min v(q) from=2n to=5.9n", "let tq = 0",
                      "if low lt 0.6", f"  meas tran tq when v(q)=0.6 fall=1 td={start:.6g}", "end",
                      f"echo @case {k} $&end $&tq", "destroy all"]
            k += 1
    lines += ["quit", ".endc", ".end", ""]
    _, log = pool.run("second", "\n".join(lines), "case", k)
    found = [(float(w[1]), float(w[2]) - start - ramp / 2) for w in echoed(log, "case")]
    size = 2 + clear.INSIDE
    wide, at_width, narrow = found[:size], found[size:2 * size], found[2 * size:]
    assert all(end < 0.12 for end, _ in wide) and all(0.05e-9 < delay < 1e-9 for _, delay in wide[:2])
    assert all(end < 0.12 for end, _ in at_width)
    assert all(at_width[level][1] <= 1.1 * wide[level][1] * 1.002 for level in (0, 1))
    assert any(end > 0.12 for end, _ in narrow) or \
        any(narrow[level][1] > 1.1 * wide[level][1] for level in (0, 1))


def liberty_figure(corner, pin, timing_type, table):
    """The first value of one constraint table of or_dfftgr_x1 in the committed Liberty, in s."""
    from liberty.parser import parse_liberty

    text = open(f"lib/orvote_{corner}.lib").read()
    library = parse_liberty(text.split("\n", 1)[1])
    cell = next(c for c in library.get_groups("cell") if c.args[0] == "or_dfftgr_x1")
    found = [t for p in cell.get_groups("pin") if p.args[0] == pin for t in p.get_groups("timing")
             if str(t["timing_type"]) == timing_type]
    assert len(found) == 1, f"{pin} {timing_type}: {len(found)} arcs"
    return float(np.atleast_2d(found[0].get_group(table).get_array("values"))[0, 0]) * 1e-9


@needs_ngspice
@pytest.mark.parametrize("corner_name", ["tt", "ss"])
def test_least_clear_pulse_clears_with_a_clock_rise_inside_it(pool, corner_name):
    """A stored 1 is cleared by an RN pulse of the Liberty's least width wherever a CK rise falls
    inside it, so long as RN rises at least the removal after that edge: RN's rise is swept from
    the removal plus 2 ps to 50 ps past the pulse's own width after the edge, with 18.6 ps edges."""
    from orvote.char import flop
    from orvote.char.spice import echoed

    corner = corners(__import__("pathlib").Path("signoff/orvote.limits.toml"))[corner_name]
    netlist = dfftgr_netlist()
    width = liberty_figure(corner_name, "RN", "min_pulse_width", "fall_constraint")
    removal = liberty_figure(corner_name, "RN", "removal_rising", "rise_constraint")
    vdd, ramp, tc = corner.vdd, 0.0186e-9 / 0.6, 3e-9
    lines = flop.circuit(CELLS["or_dfftgr_x1"], netlist, corner, "clear across a clock rise", 0.001)
    ck = flop.preamble_clock(vdd) + [(tc - ramp / 2, 0), (tc + ramp / 2, vdd), (8e-9, vdd)]
    lines += [".control", f"alter @vck[pwl] = {decks.pwl(ck)}", f"alter @vd[pwl] = {decks.pwl([(0, vdd), (8e-9, vdd)])}"]
    rises = np.arange(removal + 2e-12, width + 50e-12, 10e-12)
    for k, rise in enumerate(rises):
        fall = tc + rise - width
        rn = [(0, vdd), (fall - ramp / 2, vdd), (fall + ramp / 2, 0), (tc + rise - ramp / 2, 0),
              (tc + rise + ramp / 2, vdd), (8e-9, vdd)]
        lines += [f"alter @vrn[pwl] = {decks.pwl(rn)}", "tran 1p 7n 0 10p", "meas tran before find v(q) at=2.5n",
                  "meas tran end find v(q) at=6.9n", f"echo @case {k} $&before $&end", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    _, log = pool.run("straddle", "\n".join(lines), "case", len(rises))
    cases = {int(w[0]): (float(w[1]), float(w[2])) for w in echoed(log, "case")}
    assert len(cases) == len(rises)
    assert all(before > 0.9 * vdd for before, _ in cases.values())
    kept = [f"{rises[k] * 1e12:.0f} ps" for k, (_, end) in sorted(cases.items()) if end > 0.1 * vdd]
    assert not kept, f"Q kept its 1 with RN rising {', '.join(kept)} after CK"
