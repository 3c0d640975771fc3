import shutil
from pathlib import Path

import numpy as np
import pytest

from orvote.cells import or_mux2n_x1
from orvote.char.spice import Corner, SimError, batch
from orvote.studies import mux2n_sizing
from orvote.studies.mux2n_sizing import StudyError, Threshold

CASES = Path(__file__).resolve().parent / "cases"
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")

RATIO = 1 / 0.13
NMOS = Threshold(0.50, 300e-6)
PMOS = Threshold(0.45, 100e-6)
VDD = 1.2


def run_level1(folder: Path, model: str, kind: str) -> tuple[np.ndarray, np.ndarray]:
    header = [f".include {CASES / 'level1_mos.lib'}"]
    device = f"M1 d g 0 0 {model} w=1u l=0.13u"
    (folder / "case.sp").write_text(mux2n_sizing.sweep_deck("case", header, device, kind, VDD))
    batch(folder, "case.sp")
    return mux2n_sizing.read_sweep(folder / "case.txt", kind)


@needs_ngspice
@pytest.mark.parametrize("model, kind, vt, kprime", [("n1", "nmos", 0.45, 200e-6), ("p1", "pmos", 0.40, 80e-6)])
def test_extraction_returns_the_level1_threshold_and_kp(tmp_path, model, kind, vt, kprime):
    gate, current = run_level1(tmp_path, model, kind)
    found = mux2n_sizing.extract(gate, current, mux2n_sizing.VDS, RATIO)
    assert found.vt == pytest.approx(vt, rel=0.02)
    assert found.kprime == pytest.approx(kprime, rel=0.02)


@needs_ngspice
def test_a_sweep_that_never_turns_on_raises(tmp_path):
    gate, current = run_level1(tmp_path, "n_off", "nmos")
    with pytest.raises(StudyError, match="never turns on"):
        mux2n_sizing.extract(gate, current, mux2n_sizing.VDS, RATIO)


def test_the_on_ratio_is_judged_at_the_gm_peak():
    gate = np.linspace(0, 1.2, 241)
    beta = 200e-6 * RATIO
    on = np.where(gate > 0.5, beta * ((gate - 0.45) * 0.05 - 0.05 ** 2 / 2), 0.0)
    peak = on[np.argmax(np.gradient(on, gate))]
    # an offset that sets the current ratio between the gm peak and VGS = 0 to 99 and to 101
    for factor, fails in ((0.99, True), (1.01, False)):
        offset = peak / (mux2n_sizing.ON_RATIO * factor - 1)
        current = on + offset
        if fails:
            with pytest.raises(StudyError, match="never turns on"):
                mux2n_sizing.extract(gate, current, 0.05, RATIO)
        else:
            mux2n_sizing.extract(gate, current, 0.05, RATIO)


def test_gm_still_rising_at_the_end_raises():
    gate = np.linspace(0, 1.2, 241)
    current = 1e-12 * np.exp(gate / 0.04)
    with pytest.raises(StudyError, match="still rising"):
        mux2n_sizing.extract(gate, current, 0.05, RATIO)


def test_a_missing_sweep_output_raises(tmp_path):
    with pytest.raises(SimError):
        mux2n_sizing.read_sweep(tmp_path / "absent.txt", "nmos")


@pytest.mark.parametrize("text", [
    " v-sweep i(vd)\n 0.0 -1e-12\n 0.005 garbage\n 0.01 -3e-12\n",
    " v-sweep i(vd)\n 0.0 -1e-12 4\n 0.005 -2e-12\n 0.01 -3e-12\n",
    " v-sweep v(d)\n" + "".join(f" {0.005 * k:g} -1e-12\n" for k in range(40)),
    " v-sweep i(vd)\n" + "".join(f" {0.005 * (k % 20):g} -1e-12\n" for k in range(40)),
    " v-sweep i(vd)\n 0.0 -1e-12\n 0.005 -2e-12\n 0.01 -3e-12\n",
])
def test_a_garbled_sweep_output_raises(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises((SimError, StudyError)):
        mux2n_sizing.read_sweep(path, "nmos")


def test_the_stack_adds_l_over_w_in_either_order():
    # 1 / (0.13 / 0.42 + 0.13 / 1.00) = 1 / 0.43952 = 2.2752
    assert mux2n_sizing.stack_ratio([(0.42, 0.13), (1.00, 0.13)]) == pytest.approx(2.2752, abs=1e-4)
    assert mux2n_sizing.stack_ratio([(1.00, 0.13), (0.42, 0.13)]) == pytest.approx(2.2752, abs=1e-4)


def test_bound_with_both_devices_in_triode():
    # VOL = 0.60 V: NMOS overdrive 0.70 V > 0.60 V, PMOS overdrive 0.75 V > VSD 0.60 V
    # In = 300u * 2.2752 * (0.70 * 0.60 - 0.60^2 / 2) = 300u * 2.2752 * 0.24 = 163.81 uA
    # Ip per unit W/L = 100u * (0.75 * 0.60 - 0.60^2 / 2) = 100u * 0.27 = 27.00 uA
    # (W/L)MR,max = 163.81 / 27.00 = 6.067
    stack = 1 / (0.13 / 0.42 + 0.13 / 1.00)
    assert mux2n_sizing.bound(NMOS, PMOS, stack, VDD, 0.60) == pytest.approx(6.067, rel=1e-3)
    assert mux2n_sizing.regions(NMOS, PMOS, VDD, 0.60) == "triode / triode"


def test_bound_with_both_devices_saturated():
    # VOL = 0.80 V, |Vtp| = 0.85 V: NMOS VDS 0.80 V > overdrive 0.70 V, PMOS VSD 0.40 V > overdrive 0.35 V
    # In = 300u / 2 * 2.2752 * 0.70^2 = 167.23 uA
    # Ip per unit W/L = 100u / 2 * 0.35^2 = 6.125 uA
    # (W/L)MR,max = 167.23 / 6.125 = 27.30
    stack = 1 / (0.13 / 0.42 + 0.13 / 1.00)
    pmos = Threshold(0.85, 100e-6)
    assert mux2n_sizing.bound(NMOS, pmos, stack, VDD, 0.80) == pytest.approx(27.30, rel=1e-3)
    assert mux2n_sizing.regions(NMOS, pmos, VDD, 0.80) == "saturation / saturation"


def test_bound_with_the_restorer_saturated():
    # VOL = 0.30 V: PMOS VSD 0.90 V > overdrive 0.75 V
    # In = 300u * 2.2752 * (0.70 * 0.30 - 0.30^2 / 2) = 300u * 2.2752 * 0.165 = 112.62 uA
    # Ip per unit W/L = 100u / 2 * 0.75^2 = 28.125 uA
    # (W/L)MR,max = 112.62 / 28.125 = 4.004
    stack = 1 / (0.13 / 0.42 + 0.13 / 1.00)
    assert mux2n_sizing.bound(NMOS, PMOS, stack, VDD, 0.30) == pytest.approx(4.004, rel=1e-3)
    assert mux2n_sizing.regions(NMOS, PMOS, VDD, 0.30) == "triode / saturation"


@pytest.mark.parametrize("vol", [0.30, 0.45, 0.60, 0.75])
def test_the_vol_solver_returns_the_target_at_the_bound(vol):
    stack = mux2n_sizing.stack_ratio([(0.42, 0.13), (1.00, 0.13)])
    ratio = mux2n_sizing.bound(NMOS, PMOS, stack, VDD, vol)
    assert mux2n_sizing.solve_vol(NMOS, PMOS, stack, ratio, VDD) == pytest.approx(vol, abs=1e-6)


def test_a_smaller_restorer_gives_a_lower_vol():
    stack = mux2n_sizing.stack_ratio([(0.42, 0.13), (1.00, 0.13)])
    small = mux2n_sizing.solve_vol(NMOS, PMOS, stack, 1.0, VDD)
    large = mux2n_sizing.solve_vol(NMOS, PMOS, stack, 4.0, VDD)
    assert small < large


@pytest.mark.parametrize("vol", [0.0, 1.2, -0.1])
def test_bound_outside_the_supply_raises(vol):
    with pytest.raises(StudyError):
        mux2n_sizing.bound(NMOS, PMOS, 2.0, VDD, vol)


def test_an_operating_point_value_must_be_printed_exactly_once():
    assert mux2n_sizing.read_value("@trip 0.523\n", "trip") == pytest.approx(0.523)
    for log in ("", "@trip 0.5\n@trip 0.6\n", "@trip nan-ish\n", "@trip 0.5 0.6\n"):
        with pytest.raises(StudyError):
            mux2n_sizing.read_value(log, "trip")


# pass level against size

TYPICAL = Corner("tt", "tt", 1.2, 25.0)
HOT = Corner("ss", "ss", 1.08, 125.0)
COLD = Corner("ss_cold", "ss", 1.08, -40.0)
LIFTING = [edge.name for edge in mux2n_sizing.lifting()]


def rc_deck(rising: bool, lines: list[str]) -> str:
    # 2 kOhm and 100 fF: RC = 200 ps, driven by a 10 ps edge at 1 ns
    start, end = (0, 1) if rising else (1, 0)
    return "\n".join(["* rc read-out", f"vin a 0 pwl(0 {start} 1n {start} 1.01n {end})", "r1 a y 2k",
                      "c1 y 0 100f", ".control", "tran 1p 3n 0 1p", *lines, "quit", ".endc", ".end", ""])


@needs_ngspice
@pytest.mark.parametrize("rising, expected", [(True, 1 - np.exp(-1)), (False, np.exp(-1))])
def test_read_out_200_ps_after_the_crossing_on_an_rc(tmp_path, rising, expected):
    # t = 200 ps = RC: V = 1 - exp(-1) = 0.632 V rising, exp(-1) = 0.368 V falling; a factor of 2 in t
    # would give 0.865 or 0.393 V
    lines = mux2n_sizing.read_out("level", "a", "y", rising, 0.5, 1.0)
    (tmp_path / "rc.sp").write_text(rc_deck(rising, lines))
    value = mux2n_sizing.read_values(batch(tmp_path, "rc.sp"), ["level"])["level"]
    assert value == pytest.approx(expected, abs=0.005)


@needs_ngspice
def test_delay_to_the_half_crossing_on_an_rc(tmp_path):
    # RC ln 2 = 200 ps * 0.6931 = 138.6 ps
    lines = mux2n_sizing.delay("fall", "a", "y", False, 0.5, 1.0)
    (tmp_path / "rc.sp").write_text(rc_deck(False, lines))
    value = mux2n_sizing.read_values(batch(tmp_path, "rc.sp"), ["fall"])["fall"]
    assert value == pytest.approx(138.6, abs=1.0)


def test_a_lifting_margin_is_the_node_above_the_trip():
    assert mux2n_sizing.margin(0.60, 0.50) == pytest.approx(0.10)
    assert mux2n_sizing.margin(0.45, 0.50) == pytest.approx(-0.05)


def test_the_lifting_edges_are_the_benchs_and_a0_fall_leaks_against_y():
    assert LIFTING == ["a0_fall", "s_rise_10", "s_fall_01", "a1_fall"]
    edge = next(edge for edge in mux2n_sizing.lifting() if edge.name == "a0_fall")
    assert edge.pin == "A0" and not edge.rising and edge.after == {"A0": 0, "A1": 1, "S": 0}
    times = [time for time, _, _ in mux2n_sizing.sequence()[0]]
    assert np.allclose(np.diff(times), mux2n_sizing.SPACING)


def level(trip: float, nodes: list[float]) -> mux2n_sizing.Level:
    return mux2n_sizing.Level(trip, dict(zip(LIFTING, nodes)))


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_lifting_margin_in_both_orders(order):
    nodes = dict(list(zip(LIFTING, [0.56, 0.53, 0.55, 0.54]))[::order])
    assert mux2n_sizing.Level(0.50, nodes).least() == ("s_rise_10", pytest.approx(0.03))


def row(name: str, hot: float, cold: float) -> mux2n_sizing.LevelRow:
    sizes = mux2n_sizing.Sizes(0.96, 0.96, float(name), 0.13)
    return mux2n_sizing.LevelRow(sizes, level(0.47, [0.47 + hot] * 4), level(0.50, [0.50 + cold] * 4), 500.0, 600.0)


@pytest.mark.parametrize("order", [1, -1])
def test_the_sort_puts_the_least_cold_margin_first_in_both_orders(order):
    # the first row has the greater hot margin but the lesser cold one
    rows = [row("0.15", 0.120, 0.010), row("0.3", 0.080, 0.030)][::order]
    ordered = mux2n_sizing.by_cold_margin(rows)
    assert [item.sizes.output_p for item in ordered] == [0.15, 0.3]


def test_sorting_nothing_raises():
    with pytest.raises(StudyError):
        mux2n_sizing.by_cold_margin([])


def test_the_table_marks_the_drawn_row_and_counts_just_past_50_mV():
    rows = [row("0.15", 0.1, 0.0501), row("0.3", 0.1, 0.0499)]
    text = mux2n_sizing.level_table(rows, [TYPICAL, HOT, COLD], rows[1].sizes)
    lines = text.splitlines()
    assert lines[0] == "Written by python -m orvote.studies.mux2n_sizing --pass-level"
    table = [line for line in lines if line.startswith("| 0.96 ")]
    assert table[0].endswith("| drawn |") and "| 0.3/0.13 |" in table[0]
    assert not table[1].endswith("drawn |")
    assert "every lifting edge at ss 1.08 V -40 C: 1 of 2" in text
    assert "greatest least margin at ss 1.08 V -40 C: 50.1 mV" in text


def test_two_fingers_are_two_instances_and_never_m():
    lines = mux2n_sizing.mux_subcircuit(mux2n_sizing.Sizes(1.92, 1.92, 0.15, 0.5))
    assert [line.split()[0] for line in lines if line.startswith(("XMN_T", "XMN_X"))] == [
        "XMN_T0_1", "XMN_T0_2", "XMN_T1_1", "XMN_T1_2", "XMN_X_1", "XMN_X_2"]
    assert all("w=0.96u l=0.13u" in line for line in lines if line.startswith(("XMN_T", "XMN_X")))
    assert not any(" m=" in line for line in lines)
    assert "XMP_X X Y VDD VDD sg13_lv_pmos w=0.15u l=0.5u" in lines
    assert "XMP_R Y X VDD VDD sg13_lv_pmos w=0.3u l=0.26u" in lines


def test_the_drawn_sizes_give_the_cells_own_devices():
    cell = or_mux2n_x1.circuit()
    lines = mux2n_sizing.mux_subcircuit(mux2n_sizing.drawn())[1:-1]
    assert [line.split()[0] for line in lines] == [f"X{name}" for name in cell.devices]
    assert mux2n_sizing.drawn() in mux2n_sizing.pass_sweep()


def figures(delays: bool, **changed) -> dict[str, float]:
    """A settled run at 1.08 V."""
    values = {"trip": 0.5, "fall": 600.0, "rise": 500.0}
    for edge in mux2n_sizing.sequence()[1]:
        values[f"x_{edge.name}"] = 1.08 * mux2n_sizing.passlevel.mux(edge.before)
    for name in LIFTING:
        values[f"y_{name}"] = 0.52
        values[f"ybefore_{name}"] = 0.0
    values.update(changed)
    return {key: values[key] for key in mux2n_sizing.level_keys(delays)}


def test_a_settled_run_is_taken():
    assert mux2n_sizing.checked(figures(True), 1.08)["y_a1_fall"] == 0.52


@pytest.mark.parametrize("key, value, fails", [
    ("x_a0_fall", 1.08 * 0.949, True), ("x_a0_fall", 1.08 * 0.951, False),
    ("x_a0_rise", 1.08 * 0.051, True), ("ybefore_a1_fall", 1.08 * 0.051, True),
    ("fall", 0.0, True), ("rise", mux2n_sizing.SPACING * 1000, True), ("rise", 3000.0, False),
    ("trip", 1.08, True), ("trip", 0.0, True),
])
def test_unsettled_nodes_delays_out_of_window_and_a_trip_off_the_supply_raise(key, value, fails):
    values = figures(True, **{key: value})
    if fails:
        with pytest.raises(StudyError):
            mux2n_sizing.checked(values, 1.08)
    else:
        mux2n_sizing.checked(values, 1.08)


def test_every_figure_is_read_and_a_missing_or_garbled_one_raises():
    keys = mux2n_sizing.level_keys(False)
    log = "".join(f"@{key} 0.5\n" for key in keys)
    assert mux2n_sizing.read_values(log, keys) == {key: 0.5 for key in keys}
    broken = [log.replace("@y_a1_fall 0.5\n", ""), log.replace("@y_a1_fall 0.5", "@y_a1_fall nan"),
              log.replace("@y_a1_fall 0.5", "@y_a1_fall 0.5x"), log.replace("@y_a1_fall 0.5", "@y_a1_fall"),
              log + "@trip 0.6\n", log.replace("@trip 0.5", "@trip inf")]
    for text in broken:
        with pytest.raises(StudyError):
            mux2n_sizing.read_values(text, keys)
