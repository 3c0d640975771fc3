from pathlib import Path

import numpy as np
import pytest

from orvote.bench import passlevel
from orvote.char.spice import SimError, batch, read_wrdata, spiceinit

CASES = Path("tests/cases")
HOT, COLD = passlevel.CONDITIONS
EDGES = {edge.name: edge for edge in passlevel.edges()}
LIFT, PULL = EDGES["a0_fall"], EDGES["a0_rise"]
COLD_ROW = {"case:mux2n_cold_pass_level": "the cold margin is open"}


def log(figures: dict[str, float] | None = None) -> str:
    """A run log as the deck prints it, every figure settled and in range."""
    values = {}
    for edge in passlevel.edges():
        before = passlevel.mux(edge.before)
        for side in passlevel.SIDES:
            values[f"delay_{side}_{edge.name}"] = 250.0
            values[f"start_x_{side}_{edge.name}"] = float(before)
        values[f"node_{edge.name}"] = 0.6 if edge.lifts else 0.1
        values[f"start_node_{edge.name}"] = float(1 - before)
    values.update(figures or {})
    lines = ["pin_mux2n0          =  2.03e-09 at=  2.03e-09", "node0  =  6.0e-01"]
    lines += [f"{name} = {value:g}" for name, value in values.items()]
    return "\n".join(lines + ["ngspice-45 done", ""])


def outcome(condition, trip, nodes, delays=None) -> passlevel.Result:
    rows = []
    for index, (edge, node) in enumerate(nodes):
        delay = {"mux2n": 300.0, "kit": 200.0} if delays is None else delays[index]
        rows.append(passlevel.EdgeResult(edge, node, passlevel.margin(edge, node, trip), delay))
    return passlevel.Result(condition, trip, rows)


# stimulus

def test_eight_edges_each_move_x_from_the_previous_level():
    edges = passlevel.edges()
    assert [edge.name for edge in edges] == ["a0_fall", "a0_rise", "s_rise_10", "s_fall_10", "s_rise_01",
                                             "s_fall_01", "a1_fall", "a1_rise"]
    for edge in edges:
        assert passlevel.mux(edge.before) != passlevel.mux(edge.after), edge.name
        assert edge.before[edge.pin] != edge.after[edge.pin]
        assert edge.rising == bool(edge.after[edge.pin])


def test_data_edges_hold_the_select_and_the_other_input_opposite():
    for name, pin, other, select in (("a0_fall", "A0", "A1", 0), ("a0_rise", "A0", "A1", 0),
                                     ("a1_fall", "A1", "A0", 1), ("a1_rise", "A1", "A0", 1)):
        edge = EDGES[name]
        assert edge.pin == pin and edge.after["S"] == select
        assert edge.after[other] != edge.after[pin]


def test_select_edges_cover_both_directions_with_unequal_data_both_ways():
    seen = {(edge.rising, edge.after["A0"], edge.after["A1"]) for edge in passlevel.edges() if edge.pin == "S"}
    assert seen == {(True, 1, 0), (False, 1, 0), (True, 0, 1), (False, 0, 1)}


def test_edges_are_spaced_apart():
    times = [time for time, *_ in passlevel.events()]
    assert np.allclose(np.diff(times), passlevel.SPACING)
    assert times[0] == passlevel.LEAD and passlevel.stop_time() >= times[-1] + passlevel.SPACING


def test_committed_deck_is_the_generated_one():
    assert passlevel.DECK.read_text() == passlevel.deck()
    assert passlevel.DECK.read_text().splitlines()[0].endswith(passlevel.GENERATOR)


# margins and judging

def test_sense_of_each_edge():
    assert LIFT.lifts and not PULL.lifts
    lifted = passlevel.margin(LIFT, 0.6, 0.5)
    pulled = passlevel.margin(PULL, 0.6, 0.5)
    assert lifted == pytest.approx(0.1) and pulled == pytest.approx(-0.1)


@pytest.mark.parametrize("edge", [LIFT, PULL])
@pytest.mark.parametrize("margin, failing", [(0.0499, True), (0.0501, False)])
def test_margin_limit_is_50_mV(edge, margin, failing):
    trip = 0.5
    node = trip + margin if edge.lifts else trip - margin
    verdict, fails = passlevel.judge(outcome(HOT, trip, [(edge, node)]), {})
    assert fails == failing
    assert verdict.startswith("FAIL" if failing else "PASS")


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_and_worst_delays_in_both_orders(order):
    rows = [(LIFT, 0.58), (PULL, 0.44)][::order]
    delays = [{"mux2n": 300.0, "kit": 140.0}, {"mux2n": 250.0, "kit": 210.0}][::order]
    result = outcome(HOT, 0.5, rows, delays)
    assert result.least().edge is PULL
    assert result.least().margin == pytest.approx(0.06)
    assert result.worst("mux2n").edge is LIFT
    assert result.worst("kit").edge is PULL


def test_a_listed_miss_does_not_fail_and_an_unlisted_one_does():
    miss = [(LIFT, 0.52)]
    verdict, fails = passlevel.judge(outcome(COLD, 0.5, miss), COLD_ROW)
    assert not fails
    assert verdict.startswith("LISTED") and "20.0 mV" in verdict and "case:mux2n_cold_pass_level" in verdict
    assert passlevel.judge(outcome(COLD, 0.5, miss), {})[1]
    # the hot condition has no row, so the cold one's does not cover it
    assert passlevel.judge(outcome(HOT, 0.5, miss), COLD_ROW)[1]


def test_pending_rows_are_read_strictly(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\ncase:mux2n_cold_pass_level   the cold margin is open\n")
    assert passlevel.read_pending(path) == COLD_ROW
    for text in ("case:mux2n_cold_pass_level\n", "\n", " case:mux2n_cold_pass_level reason\n",
                 "case:a one\ncase:a two\n"):
        path.write_text(text)
        with pytest.raises(SimError):
            passlevel.read_pending(path)
    with pytest.raises(SimError):
        passlevel.read_pending(tmp_path / "none")


# figures

def test_figures_are_read_and_diagnostics_skipped():
    figures = passlevel.read_figures(log(), passlevel.figure_names())
    assert len(figures) == 6 * 8 and figures["node_a0_fall"] == 0.6
    result = passlevel.result(HOT, 0.5, figures)
    assert [row.margin for row in result.edges] == pytest.approx([0.1, 0.4, 0.1, 0.4, 0.4, 0.1, 0.1, 0.4])


@pytest.mark.parametrize("line", ["node_a0_fall = 0.6x", "node_a0_fall = nan", "node_a0_fall: 0.6",
                                  "node_a0_fall = 0.6 V", "node_a0_fall =", "node_a0_falls = 0.6"])
def test_garbled_figure_fails(line):
    text = log().replace("node_a0_fall = 0.6", line)
    with pytest.raises(SimError):
        passlevel.read_figures(text, passlevel.figure_names())


@pytest.mark.parametrize("name", ["node_a1_rise", "delay_kit_s_fall_01", "start_node_a0_fall"])
def test_missing_figure_fails(name):
    text = "\n".join(line for line in log().splitlines() if not line.startswith(name + " "))
    with pytest.raises(SimError, match=name):
        passlevel.read_figures(text, passlevel.figure_names())


def test_figure_printed_twice_fails():
    with pytest.raises(SimError, match="twice"):
        passlevel.read_figures(log() + "delay_mux2n_a0_fall = 300\n", passlevel.figure_names())


@pytest.mark.parametrize("name, value", [("start_x_mux2n_s_fall_10", 0.24), ("start_node_a0_rise", 0.63),
                                         ("delay_mux2n_a0_fall", 4100.0), ("delay_kit_a1_rise", -3.0)])
def test_unsettled_start_or_delay_out_of_its_window_fails(name, value):
    figures = passlevel.read_figures(log({name: value}), passlevel.figure_names())
    with pytest.raises(SimError):
        passlevel.result(HOT, 0.5, figures)


@pytest.mark.parametrize("failing, code", [(False, 0), (True, 1)])
def test_exit_code_follows_the_margins(monkeypatch, tmp_path, failing, code):
    def run(condition, netlist, runs):
        # the cold condition misses but is listed; the hot one misses only when asked
        node = 0.52 if condition is COLD or failing else 0.6
        return outcome(condition, 0.5, [(LIFT, node)])
    pending = tmp_path / "pending"
    pending.write_text("case:mux2n_cold_pass_level   the cold margin is open\n")
    monkeypatch.setattr(passlevel, "run", run)
    assert passlevel.main(["--runs", str(tmp_path), "--pending", str(pending)]) == code


def test_failed_run_exits_non_zero(monkeypatch, tmp_path):
    def fail(*args, **kwargs):
        raise SimError("ngspice failed")
    pending = tmp_path / "pending"
    pending.write_text("case:mux2n_cold_pass_level   the cold margin is open\n")
    monkeypatch.setattr(passlevel, "run", fail)
    assert passlevel.main(["--runs", str(tmp_path), "--pending", str(pending)]) == 1


# netlists and the trip

EXTRACTED = """\
.subckt or_mux2n_x1 A0 A1 S X VDD VSS
X0 X y VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X1 VDD y X VDD sg13_lv_pmos w=0.3u l=0.13u
X2 y X VDD VDD sg13_lv_pmos w=0.3u l=0.26u
X3 VSS y X VSS sg13_lv_nmos w=0.5u l=0.13u
X4 y sn a0n VSS sg13_lv_nmos w=1u l=0.13u
Cw0 X y 1e-16
.ends or_mux2n_x1
"""


def test_trip_circuit_takes_every_finger_of_the_output_inverter_and_nothing_else():
    lines = passlevel.trip_circuit(EXTRACTED, "or_mux2n_x1", "test").splitlines()
    assert lines[0] == ".subckt or_mux2n_x1_trip Y X VDD VSS"
    assert sorted(line.split()[0] for line in lines[1:-1]) == ["X0", "X1", "X3"]


@pytest.mark.parametrize("old, new", [("X1 VDD y X VDD", "X1 VDD a0n X VDD"),
                                      ("X0 X y VSS VSS", "X0 X y VSS VDD"),
                                      ("X3 VSS y X VSS sg13_lv_nmos", "X3 VSS y X VSS sg13_lv_nmos\n+"),
                                      (".subckt or_mux2n_x1", ".subckt or_mux2_x1")])
def test_trip_circuit_fails_without_its_devices(old, new):
    with pytest.raises(SimError):
        passlevel.trip_circuit(EXTRACTED.replace(old, new), "or_mux2n_x1", "test")


def test_trip_circuit_fails_without_an_nmos():
    text = "\n".join(line for line in EXTRACTED.splitlines() if "sg13_lv_nmos" not in line or "sn" in line)
    with pytest.raises(SimError, match="sg13_lv_nmos"):
        passlevel.trip_circuit(text, "or_mux2n_x1", "test")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimError, match="signoff extract"):
        passlevel.run(HOT, tmp_path / "or_mux2n_x1.spice", tmp_path)
    with pytest.raises(SimError, match="signoff extract"):
        passlevel.measure_trip(tmp_path / "or_mux2n_x1.spice", "or_mux2n_x1", HOT.corner, tmp_path)


def test_netlist_with_other_ports_fails(tmp_path):
    netlist = tmp_path / "or_mux2n_x1.spice"
    netlist.write_text(EXTRACTED.replace("A0 A1 S X VDD VSS", "X A0 A1 S VDD VSS"))
    with pytest.raises(SimError, match="not or_mux2n_x1"):
        passlevel.run(HOT, netlist, tmp_path)


def test_trip_against_the_transfer_curve(tmp_path):
    netlist = CASES / "inv_cell.spice"
    trip = passlevel.measure_trip(netlist, "inv_cell", HOT.corner, tmp_path / "trip", gate="A", output="X")

    # second simulation: a DC sweep of the same inverter, crossing Vout = Vin
    folder = tmp_path / "sweep"
    folder.mkdir()
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "sweep.sp").write_text("\n".join([
        "* inverter transfer curve", *HOT.corner.header(), f'.include "{netlist.resolve()}"',
        "xinv in out vdd vss inv_cell", "vin in 0 0", "vvdd vdd 0 {vdd}", "vvss vss 0 0",
        ".control", f"dc vin 0 {HOT.corner.vdd:g} 0.5m", "set wr_singlescale", "set wr_vecnames",
        "wrdata sweep.txt v(in) v(out)", "quit", ".endc", ".end", ""]))
    batch(folder, "sweep.sp")
    curve = read_wrdata(folder / "sweep.txt")
    difference = curve["v(out)"] - curve["v(in)"]
    index = int(np.flatnonzero(np.diff(np.sign(difference)))[0])
    share = difference[index] / (difference[index] - difference[index + 1])
    crossing = curve["v(in)"][index] + share * (curve["v(in)"][index + 1] - curve["v(in)"][index])
    assert abs(trip - crossing) < 0.005
    assert 0.2 < trip < 0.9
