from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from orvote import standby
from orvote.char.spice import Corner, batch, spiceinit
from orvote.standby import Bench, Flop, StandbyError

CASES = Path("tests/cases")
TT = Corner("tt", "tt", 1.2, 25)
RCELL = Bench("standby_rcell", ["A"], schematic=str(CASES / "standby_rcell.cdl"))
KEEPER = Bench("standby_keeper", ["A"], groups={"restorer": ["MP_K"], "output": ["MN_X", "MP_X"]},
               schematic=str(CASES / "standby_keeper.cdl"))


def run(bench: Bench, netlist: Path, folder: Path, header: str) -> standby.Result:
    standby.write_decks(bench, folder / "decks")
    (folder / "header.txt").write_text(header)
    return standby.measure(bench, folder / "header.txt", netlist, folder / "run", spiceinit(), folder / "decks")


# states and decks

def test_states_of_a_gate_and_a_flop():
    names = [state.name(standby.BENCHES["or_mux2_x1"]) for state in standby.states(standby.BENCHES["or_mux2_x1"])]
    assert len(names) == 8 and names[0] == "A0=0 A1=0 S=0" and names[-1] == "A0=1 A1=1 S=1"
    flop = standby.BENCHES["sg13g2_dfrbp_1"]
    states = standby.states(flop)
    assert len(states) == 8
    assert all(state.levels["RESET_B"] == 1 for state in states)
    assert states[5].name(flop) == "CLK=1 D=0 Q=1"
    assert states[5].key(flop) == "clk_1_d_0_q_1"


def test_a_flop_with_a_free_reset_adds_the_reset_states_which_store_0():
    bench = standby.BENCHES["or_dfftgr_x1"]
    states = standby.states(bench)
    running, reset = states[:8], states[8:]
    assert len(states) == 12 and len(reset) == 4
    assert all(state.levels["RN"] == 1 for state in running)
    assert {state.stored for state in running} == {0, 1}
    assert all(state.levels["RN"] == 0 and state.stored == 0 for state in reset)
    assert [state.name(bench) for state in reset] == [
        "CK=0 D=0 RN=0 Q=0", "CK=0 D=1 RN=0 Q=0", "CK=1 D=0 RN=0 Q=0", "CK=1 D=1 RN=0 Q=0"]
    assert states[5].name(bench) == "CK=1 D=0 RN=1 Q=1"
    assert reset[1].key(bench) == "ck_0_d_1_rn_0_q_0"
    assert len({state.key(bench) for state in states}) == 12


def test_a_held_reset_keeps_only_the_states_of_its_level():
    flop = Flop("CK", "D", "Q", reset="RN")
    running = standby.states(Bench("flop", ["CK", "D", "RN"], flop, held={"RN": 1}))
    assert len(running) == 8 and all(state.levels["RN"] == 1 for state in running)
    held_low = standby.states(Bench("flop", ["CK", "D", "RN"], flop, held={"RN": 0}))
    assert len(held_low) == 4 and all(state.stored == 0 for state in held_low)
    # a held pin is not named
    assert held_low[0].name(Bench("flop", ["CK", "D", "RN"], flop, held={"RN": 0})) == "CK=0 D=0 Q=0"


def test_a_flop_whose_pins_are_not_the_benchs_inputs_fails():
    with pytest.raises(StandbyError, match="RN is not an input"):
        standby.states(Bench("flop", ["CK", "D"], Flop("CK", "D", "Q", reset="RN")))
    with pytest.raises(StandbyError, match="CK is not an input"):
        standby.states(Bench("flop", ["CLK", "D"], Flop("CK", "D", "Q")))
    with pytest.raises(StandbyError, match="SE is neither clock, data nor reset"):
        standby.states(Bench("flop", ["CK", "D", "SE"], Flop("CK", "D", "Q")))


def test_a_reset_state_clocks_in_a_1_then_pulls_the_reset_low():
    bench = standby.BENCHES["or_dfftgr_x1"]
    state = standby.State({"CK": 0, "D": 0, "RN": 0}, stored=0)
    data = standby.waveform(bench, "D", state)
    reset = standby.waveform(bench, "RN", state)
    clock = standby.waveform(bench, "CK", state)
    assert data[0] == (0, 1) and data[1] == (standby.D_MOVES, 1) and data[-1][1] == 0
    assert reset == [(0, 1), (standby.RESETS, 1), (standby.RESETS + standby.FAST, 0)]
    # the reset falls after the capturing clock edge has settled, and before D moves
    assert clock[2][0] < reset[1][0] < data[1][0]
    running = standby.State({"CK": 0, "D": 1, "RN": 1}, stored=0)
    assert [level for _, level in standby.waveform(bench, "RN", running)] == [1, 1, 1]
    assert standby.waveform(bench, "D", running)[0] == (0, 0)


def test_flop_waveforms_store_the_value_then_set_the_clock_and_data():
    bench = Bench("flop", ["CK", "D"], Flop("CK", "D", "Q"))
    state = standby.State({"CK": 0, "D": 1}, stored=0)
    clock = standby.waveform(bench, "CK", state)
    data = standby.waveform(bench, "D", state)
    # D holds the stored value across the capturing edge and moves only after the clock settles
    assert clock[2] == (standby.CAPTURE + standby.FAST, 1) and clock[-1][1] == 0
    assert data[0][1] == 0 and data[-1][1] == 1
    assert data[1][0] > clock[-1][0]


def test_combinational_states_are_entered_from_the_opposite_levels():
    state = standby.State({"A": 1})
    assert standby.waveform(RCELL, "A", state) == [(0, 0), (standby.EDGE, 0), (standby.EDGE + standby.FAST, 1)]


def test_written_decks_equal_the_committed_ones(tmp_path):
    for name in ["or_mux2_x1", "or_maj3_x1", "or_dfftg_x1", "or_tfilt_x1", "or_dfftgr_x1", "sg13g2_mux2_1",
                 "sg13g2_dfrbp_1"]:
        for path in standby.write_decks(standby.BENCHES[name], tmp_path):
            assert path.read_text() == (standby.DECKS / path.name).read_text(), path.name


# the probed copy

def test_probed_copy_moves_only_the_group_devices_to_their_supply_ports():
    _, devices, _ = standby.schematic(KEEPER)
    text = standby.probed((CASES / "standby_keeper.spice").read_text(), KEEPER, devices)
    lines = text.splitlines()
    assert lines[0] == ".subckt standby_keeper_probed A X VDD VSS VDD_RESTORER VDD_OUTPUT"
    assert "X2 A X VDD_RESTORER VDD_RESTORER sg13_lv_pmos w=0.22u l=0.13u" in lines
    assert "X1 VDD_OUTPUT A X VDD_OUTPUT sg13_lv_pmos w=0.45u l=0.13u" in lines
    assert "X0 VSS A X VSS sg13_lv_nmos w=0.3u l=0.13u" in lines
    assert "Cw0 A X 1e-16" in lines


def test_probed_copy_fails_on_a_device_the_schematic_lacks_or_the_netlist_lacks():
    _, devices, _ = standby.schematic(KEEPER)
    text = (CASES / "standby_keeper.spice").read_text()
    with pytest.raises(StandbyError, match="schematic lacks"):
        standby.probed(text, replace(KEEPER, groups={"restorer": ["MP_NONE"]}), devices)
    with pytest.raises(StandbyError, match="no device of the netlist matches MP_K"):
        standby.probed(text.replace("X2 A X VDD", "X2 A A VDD"), KEEPER, devices)
    with pytest.raises(StandbyError, match="two groups"):
        standby.probed(text, replace(KEEPER, groups={"restorer": ["MP_X"], "output": ["MP_X"]}), devices)
    with pytest.raises(StandbyError, match="no subcircuit"):
        standby.probed(text.replace("standby_keeper", "other"), KEEPER, devices)


# reading the runs

def log_of(bench: Bench, totals: dict[str, float], settled=None, stored=None) -> tuple[str, str]:
    keys = [state.key(bench) for state in standby.states(bench)]
    settling = "\n".join(f"tran_pw_{key} = {(settled or totals)[key]}" for key in keys)
    lines = [f"pw_{key} = {totals[key]}" for key in keys]
    lines += [f"@stored {k} {value}" for k, value in enumerate(stored or [])]
    return settling, "\n".join(lines)


def test_worst_state_is_the_largest_in_either_order():
    first = {"a_0": 100.0, "a_1": 100.5}
    second = {"a_0": 100.5, "a_1": 100.0}
    assert standby.read_result(RCELL, *log_of(RCELL, first)).worst() == ("a_1", 100.5)
    assert standby.read_result(RCELL, *log_of(RCELL, second)).worst() == ("a_0", 100.5)


def test_a_missing_garbled_or_powerless_state_fails():
    settling, log = log_of(RCELL, {"a_0": 100.0, "a_1": 120.0})
    with pytest.raises(StandbyError, match="no figure pw_a_1"):
        standby.read_result(RCELL, settling, log.replace("pw_a_1 = 120.0", ""))
    with pytest.raises(StandbyError, match="unreadable"):
        standby.read_result(RCELL, settling, log.replace("120.0", "1.2e+0x"))
    with pytest.raises(StandbyError, match="no figure tran_pw_a_0"):
        standby.read_result(RCELL, "", log)
    with pytest.raises(StandbyError, match="no power"):
        standby.read_result(RCELL, settling, log.replace("120.0", "0"))


def test_a_flop_state_that_loses_its_value_fails_just_past_a_tenth_of_the_supply():
    bench = Bench("flop", ["CK", "D"], Flop("CK", "D", "Q"))
    totals = {state.key(bench): 100.0 for state in standby.states(bench)}
    held = [0.09 if state.stored == 0 else 0.91 for state in standby.states(bench)]
    standby.read_result(bench, *log_of(bench, totals, stored=held))
    lost = [0.11 if state.stored == 0 else 0.91 for state in standby.states(bench)]
    with pytest.raises(StandbyError, match="lost its stored value"):
        standby.read_result(bench, *log_of(bench, totals, stored=lost))
    with pytest.raises(StandbyError, match="printed no stored value"):
        standby.read_result(bench, *log_of(bench, totals, stored=held[:7]))


def test_a_reset_state_that_holds_a_1_fails():
    bench = replace(standby.BENCHES["or_dfftgr_x1"], groups={})
    totals = {state.key(bench): 100.0 for state in standby.states(bench)}
    held = [0.02 if state.stored == 0 else 1.0 for state in standby.states(bench)]
    standby.read_result(bench, *log_of(bench, totals, stored=held))
    # the last state is in reset and must read 0
    with pytest.raises(StandbyError, match="CK=1 D=1 RN=0 Q=0 lost its stored value"):
        standby.read_result(bench, *log_of(bench, totals, stored=held[:-1] + [0.95]))


def test_nodeset_lines_are_read_strictly():
    assert standby.nodesets("@node xs0.m 1.19\nother\n", 1) == [".nodeset v(xs0.m)=1.19"]
    with pytest.raises(StandbyError, match="unreadable"):
        standby.nodesets("@node xs0.m one\n", 1)
    with pytest.raises(StandbyError, match="unreadable"):
        standby.nodesets("@node xs0.m\n", 1)
    with pytest.raises(StandbyError, match="0 of 1 nodes"):
        standby.nodesets("nothing\n", 1)


def test_missing_inputs_fail(tmp_path):
    (tmp_path / "header.txt").write_text(".param vdd=1.2\n")
    with pytest.raises(StandbyError, match="no netlist"):
        standby.measure(RCELL, tmp_path / "header.txt", tmp_path / "none.spice", tmp_path, spiceinit())
    with pytest.raises(StandbyError, match="no header"):
        standby.measure(RCELL, tmp_path / "none", CASES / "standby_rcell.cdl", tmp_path, spiceinit())
    with pytest.raises(StandbyError, match="no deck"):
        standby.measure(RCELL, tmp_path / "header.txt", CASES / "standby_rcell.cdl", tmp_path / "run",
                        spiceinit(), tmp_path / "nowhere")


# against a hand calculation and a second simulation

def test_power_of_resistors_matches_the_hand_calculation(tmp_path):
    result = run(RCELL, CASES / "standby_rcell.cdl", tmp_path, ".param vdd=1.2\n.temp 25\n")
    # VDD into 1 Mohm, and with A high also A into 2 Mohm; X is an output and draws nothing
    assert result.total["a_0"] == pytest.approx(1.2 ** 2 / 1e6 * 1e12, rel=1e-4)
    assert result.total["a_1"] == pytest.approx((1.2 ** 2 / 1e6 + 1.2 ** 2 / 2e6) * 1e12, rel=1e-4)
    assert result.worst()[0] == "a_1"
    assert result.settled == pytest.approx(result.total, rel=1e-3)


def test_keeper_current_matches_a_second_simulation_of_the_device_alone(tmp_path):
    header = "\n".join(TT.header()) + "\n"
    result = run(KEEPER, CASES / "standby_keeper.spice", tmp_path, header)
    # with A low, X is high, so the keeper and the inverter's NMOS are off: the keeper's drain at
    # 0 V and its gate at VDD, the same bias as one off PMOS simulated alone
    alone = tmp_path / "alone"
    alone.mkdir()
    (alone / ".spiceinit").write_text(spiceinit())
    (alone / "alone.sp").write_text("\n".join([
        "* one off PMOS of the keeper's size", header,
        "xk d g s b sg13_lv_pmos w=0.22u l=0.13u", "vd d 0 0", "vg g 0 1.2", "vs s 0 1.2", "vb b 0 1.2",
        ".control", "op", "let current = -(i(vs) + i(vb))", "echo \"alone = $&current\"", ".endc", ".end", ""]))
    log = batch(alone, "alone.sp")
    current = standby.figures(log)["alone"]
    assert result.groups["restorer"]["a_0"] == pytest.approx(1.2 * current * 1e12, rel=0.05)


def test_device_currents_sum_to_the_cells_supply_current(tmp_path):
    """Every device of or_mux2_x1 in one group: their VDD current is the cell's, with the inputs low."""
    bench = standby.BENCHES["or_mux2_x1"]
    _, devices, _ = standby.schematic(bench)
    every = replace(bench, groups={"all": [device.name for device in devices]})
    header = "\n".join(TT.header()) + "\n"
    result = run(every, Path("build/extracted/or_mux2_x1.spice"), tmp_path, header)
    assert result.groups["all"]["a0_0_a1_0_s_0"] == pytest.approx(result.total["a0_0_a1_0_s_0"], rel=0.05)


def test_operating_point_and_settled_transient_agree_within_a_factor_of_two(tmp_path):
    header = "\n".join(TT.header()) + "\n"
    (tmp_path / "header.txt").write_text(header)

    def one(name: str) -> standby.Result:
        return standby.measure(standby.BENCHES[name], tmp_path / "header.txt",
                               Path("build/extracted") / f"{name}.spice", tmp_path / name, spiceinit())

    with ThreadPoolExecutor(4) as pool:
        results = list(pool.map(one, ["or_mux2_x1", "or_maj3_x1", "or_dfftg_x1", "or_tfilt_x1"]))
    for result in results:
        for key, value in result.total.items():
            assert 0.5 < result.settled[key] / value < 2, (result.bench.cell, key)


def test_a_subcircuit_without_its_end_fails():
    text = (CASES / "standby_keeper.spice").read_text().replace(".ends", "")
    with pytest.raises(StandbyError, match="has no .ends"):
        standby.subckt_lines(text, "standby_keeper", "netlist")


def test_nets_the_extraction_did_not_name_take_no_nodeset():
    deck = ("tran 1n 2u\n"
            "let last = v(xs0.y1_1)[length(time) - 1]\necho \"@node xs0.y1_1 $&last\"\n"
            "let last = v(xs0.y)[length(time) - 1]\necho \"@node xs0.y $&last\"\n"
            "let last = v(xp3.y1_1)[length(time) - 1]\necho \"@node xp3.y1_1 $&last\"\nquit\n")
    kept = standby.without_nodes(deck, ["y1_1"])
    assert "y1_1" not in kept
    assert kept.count("xs0.y)") == 1 and kept.count("@node xs0.y ") == 1
    assert kept.startswith("tran") and kept.endswith("quit\n")
    # a net whose name only begins like a dropped one stays
    assert standby.without_nodes(deck, ["y1"]) == deck
    assert standby.without_nodes(deck, []) == deck


def test_netlist_nets_are_those_of_the_cells_subcircuit():
    text = (".subckt other A Q VDD VSS\nX0 q A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n"
            ".subckt cell A X VDD VSS\nX0 net_8_84 A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
            "X1 X net_8_84 VSS VSS sg13_lv_nmos w=1u l=0.13u\nCw0 A inner 1e-16\n.ends\n")
    assert standby.netlist_nets(text, "cell", "case") == {"a", "x", "vdd", "vss", "net_8_84", "inner"}
    with pytest.raises(StandbyError):
        standby.netlist_nets(".subckt cell A X VDD VSS\nX0 X A VSS VSS sg13_lv_nmos\n", "cell", "case")


def test_each_state_settles_in_a_deck_of_its_own(tmp_path):
    bench = standby.BENCHES["or_dfftgr_x1"]
    written = standby.write_decks(bench, tmp_path)
    names = [path.name for path in written]
    assert names[:2] == ["or_dfftgr_x1.tran00.sp", "or_dfftgr_x1.tran01.sp"] and names[-1] == "or_dfftgr_x1.sp"
    assert len(names) == len(standby.states(bench)) + 1
    last = written[-2].read_text()
    # the last settling deck holds the last state alone, both copies of it
    assert "xs11 " in last and "xp11 " in last and "xs10 " not in last
    assert "CK=1 D=1 RN=0 Q=0" in last.splitlines()[0]
    ports, _, nets = standby.schematic(bench)
    for wrong in (None, -1, 12):
        with pytest.raises(StandbyError, match="a settling transient is written for one of 12 states"):
            standby.deck(bench, ports, nets, True, wrong)
