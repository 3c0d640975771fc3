import math
import re
from pathlib import Path

import numpy as np
import pytest

from orvote.studies import voter_delay
from orvote.studies.voter_delay import Arc, Delay, Point, StudyError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
VDD = 1.2
REFERENCE = Point(0.0966, 0.039)
# B to X in the side state A = 1, C = 0, where X follows B
RISE = Arc("B", "X", (("A", 1), ("C", 0)), True)
FALL = Arc("B", "X", (("A", 1), ("C", 0)), False)


def ramp(time, begin, end, rising):
    """A straight ramp between the rails from begin to end (s)."""
    share = np.clip((time - begin) / (end - begin), 0.0, 1.0)
    return VDD * (share if rising else 1 - share)


def wave(times: dict[str, tuple[float, float, bool]]) -> dict:
    time = np.linspace(0, 1e-9, 2001)
    found = {"time": time}
    for net, (begin, end, rising) in times.items():
        found[f"v({net})"] = ramp(time, begin, end, rising)
    return found


def rising_b() -> dict:
    # 50 % at 150, 230, 300, 420 and 510 ps
    return wave({"b": (100e-12, 200e-12, True), "xdut.bn": (200e-12, 260e-12, False),
                 "xdut.bt": (270e-12, 330e-12, True), "xdut.yn": (350e-12, 490e-12, False),
                 "x": (470e-12, 550e-12, True)})


# crossing read-out

def test_a_straight_ramp_crosses_half_the_supply_where_a_hand_calculation_says():
    # 0 to 1.2 V from 100 to 200 ps, sampled off the crossing: 0.36 V at 130 ps and 0.84 V at 170 ps
    time = np.array([0.0, 130e-12, 170e-12, 300e-12])
    value = ramp(time, 100e-12, 200e-12, True)
    assert value[1:3] == pytest.approx([0.36, 0.84])
    assert voter_delay.crossing(time, value, VDD, True, 0, 300e-12) == pytest.approx(150e-12)
    falling = ramp(time, 100e-12, 200e-12, False)
    assert voter_delay.crossing(time, falling, VDD, False, 0, 300e-12) == pytest.approx(150e-12)


def test_a_ramp_that_never_reaches_half_the_supply_raises():
    time = np.linspace(0, 300e-12, 31)
    with pytest.raises(StudyError):
        voter_delay.crossing(time, 0.4 * time / time[-1], VDD, True, 0, 300e-12)


def test_the_last_crossing_counts_after_a_glitch():
    time = np.array([0.0, 100e-12, 200e-12, 300e-12, 400e-12, 500e-12])
    value = np.array([0.0, 1.2, 0.0, 0.0, 1.2, 1.2])
    assert voter_delay.crossing(time, value, VDD, True, 0, 500e-12) == pytest.approx(350e-12)


# split

def test_the_split_reads_each_node_and_sums_to_the_total():
    found = voter_delay.split(rising_b(), RISE, VDD, 0, 1e-9)
    assert (found.pin, found.inverter, found.second, found.rail, found.output) == pytest.approx(
        (150e-12, 230e-12, 300e-12, 420e-12, 510e-12))
    assert found.stages == pytest.approx((80e-12, 190e-12, 90e-12))
    assert sum(found.stages) == pytest.approx(found.total)
    assert found.total == pytest.approx(360e-12)


def test_a_missing_node_in_the_run_raises():
    waves = rising_b()
    del waves["v(xdut.yn)"]
    with pytest.raises(StudyError, match="xdut.yn"):
        voter_delay.split(waves, RISE, VDD, 0, 1e-9)
    del waves["time"]
    with pytest.raises(StudyError):
        voter_delay.delay(waves, RISE, VDD, 0, 1e-9)


def test_an_output_that_does_not_settle_raises():
    waves = rising_b()
    waves["v(x)"] = 0.5 * waves["v(x)"]
    with pytest.raises(StudyError, match="output goes"):
        voter_delay.split(waves, RISE, VDD, 0, 1e-9)


def test_the_pin_edge_follows_the_function():
    assert voter_delay.in_rising(RISE) and not voter_delay.in_rising(FALL)
    assert not voter_delay.in_rising(Arc("B", "XN", (("A", 1), ("C", 0)), True))


def test_every_pin_has_two_side_states_with_four_arcs_each():
    found = voter_delay.arcs()
    assert [(pin, voter_delay.condition(state)) for pin, state, _ in found] == [
        ("A", "!B&C"), ("A", "B&!C"), ("B", "!A&C"), ("B", "A&!C"), ("C", "!A&B"), ("C", "A&!B")]
    for pin, state, toggled in found:
        assert sorted((arc.output, arc.edge) for arc in toggled) == [
            ("X", "fall"), ("X", "rise"), ("XN", "fall"), ("XN", "rise")]
        assert all(arc.pin == pin and dict(arc.state) == state for arc in toggled)


# slowest arc

def test_the_slowest_arc_is_picked_in_both_orders():
    slow, fast = Delay(FALL, 732e-12), Delay(RISE, 731e-12)
    assert voter_delay.slowest([slow, fast]) is slow
    assert voter_delay.slowest([fast, slow]) is slow


def test_no_arc_or_a_garbled_one_raises():
    with pytest.raises(StudyError):
        voter_delay.slowest([])
    with pytest.raises(StudyError):
        voter_delay.slowest([Delay(RISE, 500e-12), Delay(FALL, math.nan)])


# comparisons

def test_agreement_with_the_liberty_holds_to_three_percent_each_side():
    assert voter_delay.agrees(102.9, 100.0) and voter_delay.agrees(97.1, 100.0)
    assert not voter_delay.agrees(103.1, 100.0) and not voter_delay.agrees(96.9, 100.0)


def test_the_aim_is_one_point_two_times_the_kit():
    assert voter_delay.meets_aim(119.9, 100.0)
    assert not voter_delay.meets_aim(120.1, 100.0)


@pytest.mark.parametrize("ours, theirs", [(None, 100.0), (100.0, math.nan), (100.0, 0.0), (-1.0, 100.0)])
def test_a_missing_or_garbled_figure_cannot_be_compared(ours, theirs):
    with pytest.raises(StudyError):
        voter_delay.agrees(ours, theirs)
    with pytest.raises(StudyError):
        voter_delay.meets_aim(ours, theirs)


# Liberty and OpenSTA

def test_the_liberty_value_is_read_at_the_reference_point():
    path = CASES / "voter_delay.lib"
    assert voter_delay.liberty_value(path, "or_maj3_x1", RISE, REFERENCE) == pytest.approx(0.587)
    assert voter_delay.liberty_value(path, "or_maj3_x1", FALL, REFERENCE) == pytest.approx(0.732)


@pytest.mark.parametrize("cell, arc", [
    ("or_maj3_x1", Arc("A", "X", (("B", 1), ("C", 0)), True)),
    ("or_maj3_x1", Arc("B", "XN", (("A", 1), ("C", 0)), False)),
    ("or_maj3_shifted", RISE),
    ("nokit_cell", RISE),
])
def test_a_missing_arc_or_a_table_off_the_reference_point_raises(cell, arc):
    with pytest.raises(StudyError):
        voter_delay.liberty_value(CASES / "voter_delay.lib", cell, arc, REFERENCE)


def test_a_garbled_liberty_raises(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text((CASES / "voter_delay.lib").read_text().replace('"0.30, 0.587"', '"0.30, 0.5x7"'))
    with pytest.raises(StudyError):
        voter_delay.liberty_value(path, "or_maj3_x1", RISE, REFERENCE)


def test_opensta_arrivals_are_read_by_arc():
    found = voter_delay.read_sta((CASES / "voter_delay_sta.txt").read_text(), ["A"], ["X"])
    assert found == {("A", "X", "rise"): pytest.approx(0.2530), ("A", "X", "fall"): pytest.approx(0.3679)}


def test_the_script_asks_for_every_arc_at_the_reference_point():
    script = voter_delay.sta_script(Path("kit.lib"), Path("kit_maj3.v"), "kit_maj3", REFERENCE, ["A", "B"], ["X"])
    assert "set_input_transition 0.0966 [all_inputs]" in script and "set_load 0.039 [all_outputs]" in script
    asked = re.findall(r"-from \[get_ports (\w+)\] -(rise|fall)_to \[get_ports (\w+)\]", script)
    assert asked == [("A", "rise", "X"), ("A", "fall", "X"), ("B", "rise", "X"), ("B", "fall", "X")]


@pytest.mark.parametrize("change", [
    ("@arc A X fall\n", ""),
    ("0.3679   data arrival time", "0.3679   data arival time"),
    ("0.3679 v X (out)", "0.3679 ^ X (out)"),
    ("0.2530   data arrival time", "nan   data arrival time"),
])
def test_a_missing_or_garbled_opensta_report_raises(change):
    report = (CASES / "voter_delay_sta.txt").read_text().replace(*change)
    with pytest.raises(StudyError):
        voter_delay.read_sta(report, ["A"], ["X"])


# netlist copies

def extracted_form() -> str:
    """The committed CDL in the form Magic writes: X devices, inner nets in lower case, junction sizes."""
    lines = [".subckt or_maj3_x1 A B C X XN VDD VSS"]
    pins = {"A", "B", "C", "X", "XN", "VDD", "VSS"}
    for line in (ROOT / "cells/or_maj3_x1.cdl").read_text().splitlines():
        if not line.startswith("M"):
            continue
        name, drain, gate, source, bulk, model, width, length = line.split()
        nets = [net if net in pins else net.lower() for net in (drain, gate, source, bulk)]
        lines.append(f"X{name[1:]} {' '.join(nets)} {model} ad=40f pd=0.8u as=40f ps=0.8u {width} {length}")
    return "\n".join([*lines, ".ends", "Cw0 A B 1e-18"]) + "\n"


def widths(netlist: str) -> dict[str, float]:
    return {match.group(1): voter_delay.width(line) for line in netlist.splitlines()
            if (match := voter_delay.DEVICE.match(line))}


def test_every_device_falls_in_one_group():
    groups = voter_delay.devices(extracted_form())
    assert {name: len(lines) for name, lines in groups.items()} == voter_delay.GROUPS


def test_a_copy_scales_the_named_group_only():
    netlist = extracted_form()
    drawn = widths(netlist)
    copy = voter_delay.variant_netlist(netlist, voter_delay.Variant("t", "", (("output", 2.0),)))
    scaled = widths(copy)
    assert {name for name in drawn if not math.isclose(drawn[name], scaled[name])} == {"XN_X", "XP_X", "XN_XN", "XP_XN"}
    assert scaled["XN_X"] == pytest.approx(1.0) and scaled["XP_X"] == pytest.approx(1.6)
    assert "ad=8e-14" in next(line for line in copy.splitlines() if line.startswith("XN_X "))
    assert "Cw0 A B 1e-18" in copy


def test_restorers_go_to_a_given_width_and_one_kind_can_be_picked():
    netlist = extracted_form()
    copy = widths(voter_delay.variant_netlist(netlist, voter_delay.Variant("t", "", (("restorer", "0.15"),))))
    assert copy["XP_RY"] == pytest.approx(0.15) and copy["XP_RYN"] == pytest.approx(0.15)
    copy = widths(voter_delay.variant_netlist(netlist, voter_delay.Variant("t", "", (("output.nmos", 2.0),))))
    assert copy["XN_X"] == pytest.approx(1.0) and copy["XP_X"] == pytest.approx(0.8)


def test_buffering_leaves_the_pin_on_its_own_inverter():
    copy = voter_delay.variant_netlist(extracted_form(), voter_delay.Variant("t", "", buffered=("B",)))
    gates = [match.group(3) for line in copy.splitlines() if (match := voter_delay.DEVICE.match(line))]
    assert gates.count("B") == 2 and gates.count("bg") == 4
    assert sorted(line.split()[0] for line in copy.splitlines() if line.startswith("Xbuffer")) == [
        "Xbuffer_b0", "Xbuffer_b1"]


def test_a_netlist_without_a_device_or_with_a_garbled_size_raises():
    netlist = extracted_form()
    missing = "\n".join(line for line in netlist.splitlines() if not line.startswith("XP_RY "))
    with pytest.raises(StudyError):
        voter_delay.devices(missing)
    wider = voter_delay.Variant("t", "", (("output", 2.0),))
    with pytest.raises(StudyError):
        voter_delay.variant_netlist(netlist.replace("w=0.80u", "w=0.8q"), wider)
    with pytest.raises(StudyError):
        voter_delay.variant_netlist(netlist, voter_delay.Variant("t", "", (("nokit", 2.0),)))


def test_spice_numbers_are_read_with_their_suffix():
    assert voter_delay.number("37.8f") == pytest.approx(37.8e-15)
    assert voter_delay.number("0.1428p") == pytest.approx(0.1428e-12)
    assert voter_delay.number("1.6e-06") == pytest.approx(1.6e-6)
    with pytest.raises(StudyError):
        voter_delay.number("0.4x")


def test_a_change_can_be_narrowed_to_the_devices_on_one_gate():
    netlist = extracted_form()
    copy = widths(voter_delay.variant_netlist(netlist, voter_delay.Variant("t", "", (("input.pmos.B", "1.80"),))))
    assert copy["XP_B"] == pytest.approx(1.8)
    assert copy["XP_A"] == pytest.approx(0.45) and copy["XP_C"] == pytest.approx(0.45)
    assert copy["XN_B"] == pytest.approx(0.30)
    copy = widths(voter_delay.variant_netlist(netlist, voter_delay.Variant("t", "", (("output.nmos.yn", 2.0),))))
    assert copy["XN_X"] == pytest.approx(1.0) and copy["XN_XN"] == pytest.approx(0.5)


def test_a_gate_that_no_device_of_the_group_has_raises():
    with pytest.raises(StudyError, match="input.pmos.an"):
        voter_delay.variant_netlist(extracted_form(), voter_delay.Variant("t", "", (("input.pmos.an", "1.0"),)))


def test_the_or_maj3_x2_sizes_apply_to_the_or_maj3_x1_netlist():
    variant = next(item for item in voter_delay.VARIANTS if item.name == "or_maj3_x2")
    copy = widths(voter_delay.variant_netlist(extracted_form(), variant))
    assert (copy["XN_B"], copy["XP_B"], copy["XN_BT"], copy["XP_AT"]) == pytest.approx((0.45, 0.88, 0.6, 0.68))
    assert (copy["XN_X"], copy["XN_XN"], copy["XP_X"]) == pytest.approx((1.0, 1.0, 1.6))
    assert copy["XN_Y1R"] == pytest.approx(0.42) and copy["XP_RY"] == pytest.approx(0.44)


def test_what_if_copies_of_another_cell_are_refused_before_any_run():
    with pytest.raises(StudyError, match="or_maj3_x1 only"):
        voter_delay.main(["--cell", "or_maj3_x2", "--variants", "output_x2"])
    with pytest.raises(SystemExit):
        voter_delay.main(["--cell", "nokit_cell"])


def test_each_timed_cell_has_its_own_netlist():
    assert voter_delay.netlist_path("or_maj3_x2") == Path("build/extracted/or_maj3_x2.spice")
    assert voter_delay.netlist_path(voter_delay.CELL) == Path("build/extracted/or_maj3_x1.spice")
