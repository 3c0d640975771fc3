import json
import shutil
import struct
from pathlib import Path

import pytest

from orvote import datasheet, kit
from orvote.char.spice import corners
from orvote.cells import or_maj3_x1
from orvote.datasheet import DatasheetError, State

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
LEAKAGE = CASES / "datasheet_leakage"
SPEC = corners(ROOT / "signoff/orvote.limits.toml")


@pytest.fixture(scope="module")
def kit_typical():
    return datasheet.liberty(kit.stdcell("typ"))


def leakage_folder(tmp_path: Path, change=None, corner: str = "tt", cell: str = "or_maj3_x1") -> Path:
    """A copy of the made-up leakage files with one file changed."""
    folder = tmp_path / "leakage"
    shutil.copytree(LEAKAGE, folder)
    if change:
        path = folder / corner / f"{cell}.json"
        entry = json.loads(path.read_text())
        text = change(entry)
        path.write_text(text if isinstance(text, str) else json.dumps(entry))
    return folder


# reference point and delays

def test_reference_point_from_kit_index(kit_typical):
    slew, load = datasheet.reference_point(kit_typical)
    assert slew == pytest.approx(0.0966) and load == pytest.approx(0.039)


def test_reference_point_follows_the_index():
    library = datasheet.liberty(CASES / "datasheet.lib")
    assert datasheet.reference_point(library) == (0.05, 0.02)
    cell = datasheet.find_cell(library, "made_up_buf", "datasheet.lib")
    assert datasheet.delays(library, cell, 0.05, 0.02) == {"X": {"rise": (0.23, "A"), "fall": (1.23, "A")}}


def test_slowest_arc_in_either_order():
    library = datasheet.liberty(CASES / "datasheet.lib")
    cell = datasheet.find_cell(library, "made_up_or2", "datasheet.lib")
    assert datasheet.delays(library, cell, 0.05, 0.02) == {"X": {"rise": (0.5, "A"), "fall": (0.6, "B")}}


def test_kit_counterpart_delay(kit_typical):
    # read by hand from sg13g2_stdcell_typ_1p20V_25C.lib, row 0.0966, column 0.039
    cell = datasheet.find_cell(kit_typical, "sg13g2_mux2_1", "kit")
    arc = cell.get_group("pin", "X").get_groups("timing")[0]
    assert datasheet.point(kit_typical, arc, "cell_rise", "A0 -> X", 0.0966, 0.039) == 0.226343
    found = datasheet.delays(kit_typical, cell, *datasheet.reference_point(kit_typical))
    assert found == {"X": {"rise": (0.261906, "S"), "fall": (0.274246, "S")}}


def test_delay_off_the_index():
    library = datasheet.liberty(CASES / "datasheet.lib")
    cell = datasheet.find_cell(library, "made_up_buf", "datasheet.lib")
    with pytest.raises(DatasheetError, match="no point at slew 0.0966"):
        datasheet.delays(library, cell, 0.0966, 0.02)


def test_garbled_liberty(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text((CASES / "datasheet.lib").read_text().replace("0.23, 0.24", "0.2x, 0.24"))
    library = datasheet.liberty(path)
    cell = datasheet.find_cell(library, "made_up_buf", path)
    with pytest.raises(DatasheetError, match="cell_rise values unreadable"):
        datasheet.delays(library, cell, 0.05, 0.02)


def test_missing_liberty(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read the Liberty"):
        datasheet.liberty(tmp_path / "orvote_tt.lib")


def test_missing_cell(kit_typical):
    with pytest.raises(DatasheetError, match="0 cells named nokit_mux2_1"):
        datasheet.find_cell(kit_typical, "nokit_mux2_1", "kit")


# asynchronous reset

RESET_LIB = CASES / "datasheet_reset.lib"
ENDS = (0.01, 1.6)


def made_up_flop(path: Path = RESET_LIB):
    library = datasheet.liberty(path)
    return library, datasheet.find_cell(library, "made_up_dffr", path)


def test_reset_figures_of_a_flop_with_a_clear():
    library, cell = made_up_flop()
    found = datasheet.reset(library, cell, 0.05, 0.02, ENDS)
    assert found == datasheet.Reset("RN", "clear", 0, "CK", {"Q": ("fall", 1.12)},
                                    [0.011, 0.022], [0.031, -0.042], [0.051, 0.052])


def test_the_slower_clear_arc_is_not_a_clock_to_q_delay():
    library, cell = made_up_flop()
    assert datasheet.delays(library, cell, 0.05, 0.02) == {"Q": {"rise": (0.32, "CK"), "fall": (0.32, "CK")}}


def test_a_cell_without_asynchronous_arcs_has_no_reset():
    library = datasheet.liberty(CASES / "datasheet.lib")
    assert datasheet.reset(library, datasheet.find_cell(library, "made_up_buf", "case"), 0.05, 0.02, ENDS) is None


def test_kit_reset_read_by_hand(kit_typical):
    # sg13g2_stdcell_typ_1p20V_25C.lib, sg13g2_dfrbp_1: Q's clear arc at row 0.0966, column 0.039, and the
    # RESET_B checks at the first and last points of their 4 by 4 and 4-point tables
    cell = datasheet.find_cell(kit_typical, "sg13g2_dfrbp_1", "kit")
    found = datasheet.reset(kit_typical, cell, 0.0966, 0.039, (0.0186, 2.5074))
    assert (found.pin, found.kind, found.level, found.clock) == ("RESET_B", "clear", 0, "CLK")
    assert found.delays["Q"] == ("fall", 0.371148) and found.delays["Q_N"][0] == "rise"
    assert found.recovery == [0.119814, 0.374845]
    assert found.removal == [-0.102698, -0.363039]
    assert found.pulse == [0.111847, 4.13818]


@pytest.mark.parametrize("old, new, function", [
    ('clear : "!RN";', 'clear : "!RN";', "D at CK rise, Q = 0 while RN = 0"),
    ('clear : "!RN";', 'preset : "RN";', "D at CK rise, Q = 1 while RN = 1"),
    ('function : "IQ";', 'function : "IQN";', "!(D) at CK rise, Q = 1 while RN = 0"),
])
def test_function_with_a_clear_or_preset(tmp_path, old, new, function):
    path = tmp_path / "flop.lib"
    path.write_text(RESET_LIB.read_text().replace(old, new))
    assert datasheet.functions(made_up_flop(path)[1]) == [("Q", function)]


@pytest.mark.parametrize("new, message", [
    ('clear : "!RN";\n      preset : "SN";', "has clear and preset"),
    ('clear : "RN | SN";', "is not PIN or !PIN"),
])
def test_function_with_a_clear_it_cannot_state_fails(tmp_path, new, message):
    path = tmp_path / "flop.lib"
    path.write_text(RESET_LIB.read_text().replace('clear : "!RN";', new))
    with pytest.raises(DatasheetError, match=message):
        datasheet.functions(made_up_flop(path)[1])


def timing_group(text: str, kind: str) -> tuple[int, int]:
    """Where the first timing group of one kind begins and ends in the made-up library."""
    start = text.index(f"timing_type : {kind};")
    end = text.index("\n      }\n", start) + len("\n      }\n")
    return text.rindex("timing () {", 0, start), end


def without(text: str, kind: str) -> str:
    begin, end = timing_group(text, kind)
    return text[:begin] + text[end:]


def second_clear(text: str) -> str:
    """The made-up library with a copy of the clear arc from a pin SN."""
    begin, end = timing_group(text, "clear")
    copy = text[begin:end].replace('related_pin : "RN";', 'related_pin : "SN";')
    return text[:end] + "      " + copy + text[end:]


@pytest.mark.parametrize("change, message", [
    (lambda text: without(text, "removal_rising"), "0 removal_rising arcs on RN"),
    (lambda text: without(text, "min_pulse_width"), "0 min_pulse_width arcs on RN"),
    (lambda text: text.replace("fall_constraint (pulse_2)", "rise_constraint (pulse_2)"),
     "0 fall_constraint tables"),
    (lambda text: text.replace('clear : "!RN";', 'clear : "!RN&!SN";'), "is not PIN or !PIN"),
    (lambda text: text.replace('clear : "!RN";', 'clear : "!SN";'), "clear is on SN, the asynchronous arcs on RN"),
    (lambda text: text.replace('clear : "!RN";', 'clear : "!RN";\n      preset : "!RN";'), "has clear and preset"),
    (lambda text: text.replace('clear : "!RN";', ""), "has neither clear nor preset"),
    (second_clear, "asynchronous arcs from RN, SN, one pin expected"),
    (lambda text: text.replace('"0.01, 1.6"', '"0.01, 1.5"', 1), "no point at slews 1.6 ns"),
    (lambda text: text.replace('constrained_pin_transition;\n    index_1 ("0.01, 1.6")',
                               'constrained_pin_transition;\n    index_1 ("0.02, 1.6")'), "no point at slew 0.01 ns"),
    (lambda text: text.replace('"0.051, 0.052"', '"0.051, 0.052, 0.053"'), r"is \(1, 3\), its index 2"),
])
def test_reset_fails(tmp_path, change, message):
    path = tmp_path / "flop.lib"
    path.write_text(change(RESET_LIB.read_text()))
    library, cell = made_up_flop(path)
    with pytest.raises(DatasheetError, match=message):
        datasheet.reset(library, cell, 0.05, 0.02, ENDS)


def reset_figures(name: str, library, cell, ends=ENDS, slew=0.05, load=0.02) -> datasheet.Figures:
    found = {corner: datasheet.reset(library, cell, slew, load, ends) for corner in datasheet.KIT_LIBERTY}
    return datasheet.Figures(name, None, None, 0.0, 0, None, {}, {}, found)


def test_reset_section_beside_the_kit(kit_typical):
    library, cell = made_up_flop()
    ours = reset_figures("made_up_dffr", library, cell)
    kit_cell = datasheet.find_cell(kit_typical, "sg13g2_dfrbp_1", "kit")
    # the kit's figures at its own points, both corners from the typical Liberty
    theirs = reset_figures("sg13g2_dfrbp_1", kit_typical, kit_cell, (0.0186, 2.5074), 0.0966, 0.039)
    sources = datasheet.Sources(None, SPEC, {}, {}, ENDS, 0.05, 0.02)
    section = datasheet.reset_section(ours, theirs, sources)
    assert "While RN is low, the flip-flop is cleared whatever CK does." in section
    assert "those of its pins RESET_B and CLK" in section
    assert "| figure | corner | made_up_dffr | sg13g2_dfrbp_1 |" in section
    assert "| RN fall to Q fall | ss | 1120 | 371 |" in section
    assert "| removal, slews 1600 ps | tt | -42 | -363 |" in section
    assert "| least low pulse on RN, slew 10 ps | tt | 51 | 112 |" in section
    assert section.count("| tt |") == section.count("| ss |") == 7

    # without the kit's Liberty figures, ours alone
    alone = datasheet.reset_section(ours, None, sources)
    assert "| figure | corner | made_up_dffr |" in alone and "RESET_B" not in alone


def test_reset_section_fails_on_a_counterpart_without_the_output(kit_typical):
    library, cell = made_up_flop()
    ours = reset_figures("made_up_dffr", library, cell)
    theirs = reset_figures("made_up_dffr", library, cell)
    for found in theirs.reset.values():
        found.delays = {"Q_N": ("rise", 1.0)}
    with pytest.raises(DatasheetError, match="no asynchronous fall of Q"):
        datasheet.reset_section(ours, theirs, datasheet.Sources(None, SPEC, {}, {}, ENDS, 0.05, 0.02))


def test_reset_at_one_corner_only_fails():
    library, cell = made_up_flop()
    found = datasheet.reset(library, cell, 0.05, 0.02, ENDS)
    assert datasheet.corner_resets("made_up_dffr", {"tt": found, "ss": found}) == {"tt": found, "ss": found}
    assert datasheet.corner_resets("made_up_dffr", {"tt": None, "ss": None}) is None
    with pytest.raises(DatasheetError, match="no asynchronous arc at ss"):
        datasheet.corner_resets("made_up_dffr", {"tt": found, "ss": None})


# LEF and CDL

def test_lef_size():
    assert datasheet.lef_size(ROOT / "lef/or_mux2_x1.lef", "or_mux2_x1") == (5.28, 3.78)
    assert datasheet.lef_size(kit.stdcell("lef"), "sg13g2_mux2_1") == (4.8, 3.78)


@pytest.mark.parametrize("path, macro, message", [
    (CASES / "garbled.lef", "sg13g2_mux2_1", "no readable SIZE"),
    (CASES / "garbled.lef", "sg13g2_nand2_1", "no MACRO sg13g2_nand2_1"),
    (CASES / "missing.lef", "or_mux2_x1", "cannot read the LEF"),
])
def test_lef_fails(path, macro, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.lef_size(path, macro)


def test_transistors():
    assert datasheet.transistors(ROOT / "cells/or_mux2_x1.cdl", "or_mux2_x1") == 12
    assert datasheet.transistors(kit.stdcell("cdl"), "sg13g2_dfrbp_1") == 34


def test_transistors_fail(tmp_path):
    path = tmp_path / "cell.cdl"
    with pytest.raises(DatasheetError, match="cannot read the CDL"):
        datasheet.transistors(path, "cell")
    path.write_text(".SUBCKT cell A Y VDD VSS\nMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u m=2\n.ENDS\n")
    with pytest.raises(DatasheetError, match="m=2"):
        datasheet.transistors(path, "cell")
    with pytest.raises(DatasheetError, match="no .SUBCKT other"):
        datasheet.transistors(path, "other")
    path.write_text(".SUBCKT cell A Y VDD VSS\nMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(DatasheetError, match="no .ENDS"):
        datasheet.transistors(path, "cell")


# leakage files

def test_leakage_case():
    found = datasheet.leakage(LEAKAGE, SPEC["tt"], "or_maj3_x1")
    assert len(found.states) == 8
    assert (found.worst.name, found.worst.total) == ("A=1 B=0 C=1", 300.0)
    assert found.worst.groups == {"restorer": 30.0, "output": 75.0}
    kit_maj3 = datasheet.leakage(LEAKAGE, SPEC["ss"], "kit_maj3")
    assert kit_maj3.cells == {"sg13g2_nand2_1": 2, "sg13g2_inv_1": 1}


@pytest.mark.parametrize("first, second", [(231.4, 289.0), (289.0, 231.4)])
def test_worst_state(tmp_path, first, second):
    def change(entry):
        entry["states"] = [{"name": "A=0", "total_pw": first, "tran_pw": first, "groups": {}},
                           {"name": "A=1", "total_pw": second, "tran_pw": second, "groups": {}}]
        entry["worst_pw"] = max(first, second)
        entry["worst_state"] = "A=0" if first > second else "A=1"

    found = datasheet.leakage(leakage_folder(tmp_path, change), SPEC["tt"], "or_maj3_x1")
    assert found.worst.total == 289.0
    assert found.worst.name == ("A=0" if first > second else "A=1")

    states = [State("A=0", first, {}), State("A=1", second, {})]
    assert datasheet.worst(states).total == 289.0
    assert datasheet.worst(states[::-1]).total == 289.0


@pytest.mark.parametrize("stated", [300.2, 299.8])
def test_worst_pw_rounded(tmp_path, stated):
    folder = leakage_folder(tmp_path, put("worst_pw", stated))
    assert datasheet.leakage(folder, SPEC["tt"], "or_maj3_x1").worst.total == 300.0


def test_worst_state_tie(tmp_path):
    def change(entry):
        entry["states"] = [{"name": "A=0", "total_pw": 289.0, "tran_pw": 289.0, "groups": {}},
                           {"name": "A=1", "total_pw": 289.0, "tran_pw": 289.0, "groups": {}}]
        entry["worst_pw"], entry["worst_state"] = 289.0, "A=1"

    assert datasheet.leakage(leakage_folder(tmp_path, change), SPEC["tt"], "or_maj3_x1").worst.total == 289.0


def test_share():
    # 12.3 pW of 231.4 pW is 5.3155 %
    assert datasheet.share(State("A=0 B=0 C=0", 231.4, {"restorer": 12.3}), "restorer") == pytest.approx(0.053155, abs=1e-6)


def drop(key):
    def change(entry):
        del entry[key]
    return change


def drop_state_key(key):
    def change(entry):
        del entry["states"][2][key]
    return change


def put(key, value):
    def change(entry):
        entry[key] = value
    return change


def put_state(key, value):
    def change(entry):
        entry["states"][2][key] = value
    return change


def put_group(value):
    def change(entry):
        entry["states"][2]["groups"]["restorer"] = value
    return change


@pytest.mark.parametrize("change, message", [
    (drop("worst_state"), "no worst_state"),
    (drop("run"), "no run"),
    (drop_state_key("total_pw"), "state 2: no total_pw"),
    (drop_state_key("groups"), "state 2: no groups"),
    (put_state("total_pw", "220.0x"), "total_pw: '220.0x' is not a number"),
    (put_state("tran_pw", None), "tran_pw: None is not a number"),
    (put_group("abc"), "groups.restorer: 'abc' is not a number"),
    (put("vdd", True), "vdd: True is not a number"),
    (put("vdd", 1.08), "vdd is 1.08, 1.2 at corner tt"),
    (put("corner", "ss"), "corner is 'ss', 'tt' expected"),
    (put("cell", "or_mux2_x1"), "cell is 'or_mux2_x1'"),
    (put("worst_state", "A=0 B=0 C=0"), "but the states give 'A=1 B=0 C=1'"),
    (put("worst_pw", 300.4), "but the states give"),
    (put("worst_pw", 299.6), "but the states give"),
    (put("states", []), "states is not a list"),
    (put_state("total_pw", 0), "total_pw 0 is not positive"),
    (put_state("groups", {"restorer": 1.0, "inverter": 2.0}), "unknown groups inverter"),
    (put_state("groups", {}), "do not all have the same groups"),
    (put("cells", {"sg13g2_nand2_1": "2"}), "cells is not an object"),
    (lambda entry: '{"cell": "or_maj3_x1", "corner": "tt", "total_pw": 231.4.5}', "not JSON"),
    (lambda entry: json.dumps(entry).replace("220.0", "NaN"), "nan is not a number"),
])
def test_leakage_fails(tmp_path, change, message):
    folder = leakage_folder(tmp_path, change)
    with pytest.raises(DatasheetError, match=message):
        datasheet.leakage(folder, SPEC["tt"], "or_maj3_x1")


def test_leakage_missing_file(tmp_path):
    with pytest.raises(DatasheetError, match="no leakage file for or_mux2_x1 at tt"):
        datasheet.leakage(LEAKAGE, SPEC["tt"], "or_mux2_x1")


def test_leakage_missing_corner(tmp_path):
    folder = leakage_folder(tmp_path)
    (folder / "ss" / "kit_maj3.json").unlink()
    datasheet.leakage_corners(folder, SPEC, "or_maj3_x1")
    with pytest.raises(DatasheetError, match="no leakage file for kit_maj3 at ss"):
        datasheet.leakage_corners(folder, SPEC, "kit_maj3")


def test_leakage_corners_disagree(tmp_path):
    folder = leakage_folder(tmp_path, put("cells", {"sg13g2_nand2_1": 3}), corner="ss", cell="kit_maj3")
    with pytest.raises(DatasheetError, match="its cells differ"):
        datasheet.leakage_corners(folder, SPEC, "kit_maj3")


# related cells

RELATED = CASES / "datasheet_related"


def related_folder(tmp_path: Path, cell: str, change) -> Path:
    """A copy of the made-up files of or_mux2n_x1 and its related cells with one cell's files changed."""
    folder = tmp_path / "related"
    shutil.copytree(RELATED, folder)
    for corner in ("tt", "ss"):
        path = folder / corner / f"{cell}.json"
        entry = json.loads(path.read_text())
        change(entry)
        path.write_text(json.dumps(entry))
    return folder


def reverse(entry):
    entry["states"].reverse()


def compared(folder: Path) -> str:
    ours = datasheet.leakage_corners(folder, SPEC, "or_mux2n_x1")
    return datasheet.comparison(ours, datasheet.related_leakage(folder, SPEC, "or_mux2n_x1", None))


def test_related_cells():
    assert datasheet.related("or_mux2n_x1") == ["or_mux2_x1", "sg13g2_mux2_1"]
    assert datasheet.related("or_mux2_x1") == []


@pytest.mark.parametrize("cell", ["or_mux2n_x1", "or_mux2_x1", "sg13g2_mux2_1"])
def test_comparison_matches_states_by_name(tmp_path, cell):
    page = compared(RELATED)
    assert page.splitlines()[0] == ("| state | corner | or_mux2n_x1 (pW) | restorer of or_mux2n_x1 (pW) | "
                                    "output inverters of or_mux2n_x1 (pW) | or_mux2_x1 (pW) | "
                                    "output inverters of or_mux2_x1 (pW) | sg13g2_mux2_1 (pW) |")
    assert "| A0=1 A1=0 S=0 | ss | 1300.0 | 520.0 (40.0 %) | 130.0 (10.0 %) | 1076.0 | 100.0 (9.3 %) | 1300.0 |" in page

    # the same rows with one cell's states listed the other way round; the rows follow or_mux2n_x1
    listed = compared(related_folder(tmp_path, cell, reverse))
    rows = sorted(page.splitlines()[2:])
    assert sorted(listed.splitlines()[2:]) == rows
    if cell != "or_mux2n_x1":
        assert listed == page


def test_comparison_share_by_hand():
    # 12.3 pW of 231.4 pW is 5.3155 %, and 61.7 pW of it 26.664 %
    assert ("| A0=0 A1=1 S=1 | tt | 231.4 | 12.3 (5.3 %) | 61.7 (26.7 %) | 208.0 | 31.0 (14.9 %) | 252.0 |"
            in compared(RELATED))


def drop_state(name):
    def change(entry):
        entry["states"] = [state for state in entry["states"] if state["name"] != name]
        worst = max(entry["states"], key=lambda state: state["total_pw"])
        entry["worst_state"], entry["worst_pw"] = worst["name"], worst["total_pw"]
    return change


def add_state(entry):
    entry["states"].append({"name": "A0=1 A1=1 S=1", "total_pw": 1.0, "tran_pw": 1.0,
                            "groups": dict.fromkeys(entry["states"][0]["groups"], 0.5)})


@pytest.mark.parametrize("cell, change, message", [
    ("or_mux2_x1", drop_state("A0=1 A1=0 S=0"), "or_mux2_x1.json: no state A0=1 A1=0 S=0 of or_mux2n_x1"),
    ("sg13g2_mux2_1", drop_state("A0=0 A1=1 S=1"), "sg13g2_mux2_1.json: no state A0=0 A1=1 S=1 of or_mux2n_x1"),
    ("sg13g2_mux2_1", add_state, "state A0=1 A1=1 S=1 is not one of or_mux2n_x1"),
])
def test_comparison_state_mismatch(tmp_path, cell, change, message):
    with pytest.raises(DatasheetError, match=message):
        compared(related_folder(tmp_path, cell, change))


@pytest.mark.parametrize("cell", ["or_mux2_x1", "sg13g2_mux2_1"])
def test_comparison_missing_file(tmp_path, cell):
    folder = related_folder(tmp_path, cell, lambda entry: None)
    (folder / "ss" / f"{cell}.json").unlink()
    with pytest.raises(DatasheetError, match=f"no leakage file for {cell} at ss"):
        compared(folder)


def test_groups_differ_between_corners(tmp_path):
    folder = tmp_path / "related"
    shutil.copytree(RELATED, folder)
    path = folder / "ss" / "or_mux2_x1.json"
    entry = json.loads(path.read_text())
    for state in entry["states"]:
        state["groups"] = {}
    path.write_text(json.dumps(entry))
    with pytest.raises(DatasheetError, match="its groups differ"):
        compared(folder)


def test_leakage_section_with_related_cells():
    ours = datasheet.leakage_corners(RELATED, SPEC, "or_mux2n_x1")
    kit_mux2 = datasheet.leakage_corners(RELATED, SPEC, "sg13g2_mux2_1")
    figures = datasheet.Figures("or_mux2n_x1", None, None, 0.0, 0, None, ours, {})
    theirs = datasheet.Figures("sg13g2_mux2_1", None, None, 0.0, 0, None, kit_mux2, {})
    section = datasheet.leakage_section(figures, theirs,
                                        datasheet.related_leakage(RELATED, SPEC, "or_mux2n_x1", theirs))
    assert "beside the same state of or_mux2_x1 and sg13g2_mux2_1 at both corners" in section
    assert "| A0=0 A1=0 S=0 | tt | 180.0 | 9.0 (5.0 %) | 45.0 (25.0 %) | 138.0 | 49.0 (35.5 %) | 200.0 |" in section

    # every run once
    runs = [line for line in section.splitlines() if line.startswith("- ")]
    assert len(runs) == 6 and len(set(runs)) == 6
    assert "- or_mux2_x1 at ss: made-up figures" in section


# whole pages

def arguments(tmp_path: Path, leakage: Path = LEAKAGE) -> list[str]:
    gds = tmp_path / "gds"
    or_maj3_x1.layout().write(gds / "or_maj3_x1.gds")
    return ["or_maj3_x1", "--out", str(tmp_path / "out"), "--gds", str(gds), "--leakage", str(leakage),
            "--lib", str(ROOT / "lib"), "--lef", str(ROOT / "lef"), "--cdl", str(ROOT / "cells"),
            "--limits", str(ROOT / "signoff/orvote.limits.toml")]


def test_datasheet(tmp_path):
    assert datasheet.main(arguments(tmp_path)) == 0
    page = (tmp_path / "out/or_maj3_x1.md").read_text()
    assert page.startswith("<!-- Generated by python -m orvote.datasheet")

    # size, beside the sums over the made-up kit_maj3 cells (2 nand2 of 1.92 um, 1 inv of 1.44 um, 4 and 2 devices)
    assert "| area (um2) | 65.32 | 19.96 |" in page
    assert "| transistors | 32 | 10 |" in page

    # delay at the reference point, none for the composite
    assert "input slew 96.6 ps and load 39 fF" in page
    assert "kit_maj3 is a netlist of several kit cells" in page

    # no reset section for a cell without asynchronous arcs
    assert "## Reset" not in page

    # leakage of the made-up files: worst in bold, shares, worst beside the counterpart's
    assert "| A=1 B=0 C=1 | **300.0** | 1400.0 | 10.0 % | 10.0 % | 25.0 % | 40.0 % |" in page
    assert "| ss | 1600.0 (A=0 B=1 C=0) | 2000.0 (A=0 B=0 C=0) |" in page
    assert page.count("made-up figures for tests/test_datasheet.py") == 4

    image = (tmp_path / "out/or_maj3_x1.png").read_bytes()
    assert image[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", image[16:24])
    assert width == 600 and 0 < height < width


def test_datasheet_writes_nothing_on_failure(tmp_path):
    folder = leakage_folder(tmp_path)
    (folder / "ss" / "or_maj3_x1.json").unlink()
    with pytest.raises(SystemExit, match="no leakage file for or_maj3_x1 at ss"):
        datasheet.main(arguments(tmp_path, folder))
    assert not (tmp_path / "out").exists()
