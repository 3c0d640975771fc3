import json
from pathlib import Path

import pytest

from orvote import leakage
from orvote.leakage import LeakageError

CASES = Path("tests/cases")
PORTS = ["A", "B", "C", "X", "XN", "VDD", "VSS"]


def test_mapped_netlist_becomes_a_subcircuit_of_kit_cells_in_their_port_order():
    text, count = leakage.mapped((CASES / "kit_maj3_mapped.v").read_text(), "kit_maj3", PORTS, leakage.kit_ports())
    lines = text.splitlines()
    assert lines[0] == ".SUBCKT kit_maj3 A B C X XN VDD VSS"
    # the kit's CDL orders o21ai as Y A1 A2 B1 VDD VSS and and2 as X A B VDD VSS
    assert lines[2] == "X1 n_1_ A C B VDD VSS sg13g2_o21ai_1"
    assert lines[3] == "X2 XN n_0_ n_1_ VDD VSS sg13g2_and2_1"
    assert count == {"sg13g2_nand2_1": 2, "sg13g2_o21ai_1": 1, "sg13g2_and2_1": 1}


def test_mapped_netlist_fails_on_an_unknown_cell_a_lost_pin_or_no_module():
    verilog = (CASES / "kit_maj3_mapped.v").read_text()
    with pytest.raises(LeakageError, match="not in the kit"):
        leakage.mapped(verilog.replace("sg13g2_and2_1", "sg13g2_nokit_1"), "kit_maj3", PORTS, leakage.kit_ports())
    with pytest.raises(LeakageError, match="no connection for B1"):
        leakage.mapped(verilog.replace(".B1(B),", ""), "kit_maj3", PORTS, leakage.kit_ports())
    with pytest.raises(LeakageError, match="no module kit_maj3"):
        leakage.mapped(verilog.replace("module kit_maj3", "module other"), "kit_maj3", PORTS, leakage.kit_ports())
    with pytest.raises(LeakageError, match="holds no kit cell"):
        leakage.mapped("module kit_maj3(A);\nendmodule\n", "kit_maj3", PORTS, leakage.kit_ports())


def test_yosys_maps_the_majority_onto_kit_cells(tmp_path):
    count = leakage.map_function("kit_maj3", tmp_path)
    assert all(cell.startswith("sg13g2_") for cell in count)
    assert (tmp_path / "kit_maj3.cdl").read_text().splitlines()[1].startswith(".SUBCKT kit_maj3 A B C X XN")


def test_a_cell_misses_just_past_its_counterpart_in_either_order():
    theirs = {"sg13g2_mux2_1": 250.0, "kit_maj3": 480.0}
    assert leakage.misses({"or_mux2_x1": 250.1}, theirs) == [("or_mux2_x1", 250.1, 250.0)]
    assert leakage.misses({"or_mux2_x1": 249.9}, theirs) == []
    assert leakage.misses({"or_maj3_x1": 480.1, "or_mux2_x1": 249.9}, theirs) == [("or_maj3_x1", 480.1, 480.0)]
    assert leakage.misses({"or_mux2_x1": 249.9, "or_maj3_x1": 480.1}, theirs) == [("or_maj3_x1", 480.1, 480.0)]
    with pytest.raises(LeakageError, match="counterpart of or_dfftg_x1"):
        leakage.misses({"or_dfftg_x1": 1.0}, theirs)


def result(tmp_path, name, states, worst):
    path = tmp_path / f"{name}.json"
    path.write_text(json.dumps({"cell": name, "states": [{"name": k, "total_pw": v} for k, v in states],
                                "worst_pw": worst}))
    return path


def test_result_files_are_read_strictly(tmp_path):
    assert leakage.read(result(tmp_path, "a", [("A=0", 1.0), ("A=1", 2.0)], 2.0))["worst_pw"] == 2.0
    assert leakage.read(result(tmp_path, "b", [("A=0", 2.0), ("A=1", 1.0)], 2.0))["worst_pw"] == 2.0
    with pytest.raises(LeakageError, match="not the largest"):
        leakage.read(result(tmp_path, "c", [("A=0", 2.0), ("A=1", 1.0)], 1.0))
    with pytest.raises(LeakageError, match="no leakage result"):
        leakage.read(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"states": [{"name": "A=0", "total_pw": "many"}], "worst_pw": 1}')
    with pytest.raises(LeakageError, match="unreadable"):
        leakage.read(garbled)
    garbled.write_text('{"states": [')
    with pytest.raises(LeakageError, match="unreadable"):
        leakage.read(garbled)


def test_the_list_names_every_tg_and_cpl_cell():
    found = {"sg13g2_mux2_1": {"worst_pw": 250.0}, "kit_maj3": {"worst_pw": 480.0},
             "sg13g2_dfrbp_1": {"worst_pw": 600.0}, "or_mux2_x1": {"worst_pw": 260.0},
             "or_maj3_x1": {"worst_pw": 290.0}, "or_dfftg_x1": {"worst_pw": 240.0}}
    lines = leakage.listing({"tt": found}, ["or_mux2_x1", "or_maj3_x1", "or_dfftg_x1", "or_tfilt_x1"])
    assert lines[0] == "tt or_mux2_x1: worst 260.0 pW, more than sg13g2_mux2_1 (250.0 pW)"
    for cell in list(leakage.COUNTERPARTS) + list(leakage.UNMATCHED):
        assert any(cell in line for line in lines), cell
