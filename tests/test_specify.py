import shutil
import subprocess
from pathlib import Path

import pytest

from orvote.views import specify

CASE = Path(__file__).parent / "cases" / "specify.lib"
REPOSITORY_VERILOG = Path(__file__).parents[1] / "verilog"

MUX = """\
// or_mux2_x1: test copy
`timescale 1ns/10ps
module or_mux2_x1 (A0, A1, S, X);
\tinput A0, A1, S;
\toutput X;

\tassign X = S ? A1 : A0;  // spacing  kept
endmodule
"""

DFF = """\
// or_dfftg_x1: test copy
`timescale 1ns/10ps
module or_dfftg_x1 (CK, D, Q);
\tinput CK, D;
\toutput reg Q;

\talways @(posedge CK)
\t\tQ <= D;
endmodule
"""

DFFR = """\
// or_dfftgr_x1: test copy
`timescale 1ns/10ps
module or_dfftgr_x1 (CK, D, RN, Q);
\tinput CK, D, RN;
\toutput reg Q;

\talways @(posedge CK or negedge RN)
\t\tif (!RN)
\t\t\tQ <= 1'b0;
\t\telse
\t\t\tQ <= D;
endmodule
"""


def verilog_dir(tmp_path: Path, files=(("or_mux2_x1", MUX), ("or_dfftg_x1", DFF), ("or_dfftgr_x1", DFFR))) -> Path:
    folder = tmp_path / "verilog"
    folder.mkdir()
    for name, text in files:
        (folder / f"{name}.v").write_text(text)
    return folder


def test_mux(tmp_path):
    folder = verilog_dir(tmp_path)
    assert specify.main([str(CASE), str(folder), "--out", str(tmp_path / "out")]) == 0

    # the S arcs with a when are passed over; values at slew 0.0966 ns, load 0.039 pF
    expected = (
        f"// Generated specify block: orvote.views.specify from {CASE}; the rest of this file is written by hand.\n"
        + MUX.replace("endmodule\n", "")
        + "\n\tspecify\n"
        "\t\t(A0 => X) = (0.2345, 0.2457);\n"
        "\t\t(S => X) = (0.2871, 0.3012);\n"
        "\t\t(A1 => X) = (0.2512, 0.2634);\n"
        "\tendspecify\n"
        "endmodule\n")
    assert (tmp_path / "out" / "or_mux2_x1.v").read_text() == expected
    assert (folder / "or_mux2_x1.v").read_text() == MUX


@pytest.mark.parametrize("swap", [False, True])
def test_flip_flop(tmp_path, swap):
    liberty = CASE.read_text()
    if swap:
        liberty = liberty.replace("0.0412", "@").replace("0.0637", "0.0412").replace("@", "0.0637")
    case = tmp_path / "case.lib"
    case.write_text(liberty)
    folder = verilog_dir(tmp_path)
    specify.main([str(case), str(folder)])

    lines = [line.strip() for line in (folder / "or_dfftg_x1.v").read_text().splitlines()]
    body = lines[lines.index("specify") + 1:lines.index("endspecify")]
    assert body == [
        "(posedge CK => (Q +: D)) = (0.3121, 0.2987);",
        "$setuphold(posedge CK, D, 0.0637, -0.0215);",
        "`ifndef YOSYS",
        "$width(posedge CK, 0.1523);",
        "$width(negedge CK, 0.1377);",
        "`endif",
    ]


def test_flip_flop_with_clear(tmp_path):
    folder = verilog_dir(tmp_path)
    specify.main([str(CASE), str(folder)])

    lines = [line.strip() for line in (folder / "or_dfftgr_x1.v").read_text().splitlines()]
    body = lines[lines.index("specify") + 1:lines.index("endspecify")]
    # the clear's delay at slew 0.0966 ns, load 0.039 pF; recovery and removal at the smallest slews
    assert body == [
        "(posedge CK => (Q +: D)) = (0.4744, 0.5222);",
        "(negedge RN => (Q +: 1'b0)) = (0.4060, 0.4060);",
        "$recrem(posedge RN, posedge CK, 0.0686, 0.0285);",
        "`ifndef YOSYS",
        "$width(negedge RN, 0.1878);",
        "`endif",
    ]


def test_clear_of_an_active_high_pin(tmp_path):
    case = tmp_path / "case.lib"
    case.write_text(CASE.read_text().replace('clear : "!RN";', 'clear : "RN";'))
    folder = verilog_dir(tmp_path)
    specify.main([str(case), str(folder)])
    text = (folder / "or_dfftgr_x1.v").read_text()
    assert "(posedge RN => (Q +: 1'b0))" in text and "$recrem(negedge RN, posedge CK" in text


def test_rerun(tmp_path):
    folder = verilog_dir(tmp_path)

    # an earlier header naming another path is replaced as well
    specify.main([f"{CASE.parent}/./{CASE.name}", str(folder)])
    specify.main([str(CASE), str(folder)])
    once = {path.name: path.read_text() for path in folder.iterdir()}
    specify.main([str(CASE), str(folder)])
    assert {path.name: path.read_text() for path in folder.iterdir()} == once

    text = once["or_mux2_x1.v"]
    assert text.startswith(f"// Generated specify block: orvote.views.specify from {CASE};")
    assert text.count("// Generated specify block") == 1 and text.count("\tspecify\n") == 1


@pytest.mark.skipif(not (shutil.which("iverilog") and shutil.which("yosys")), reason="needs iverilog and yosys")
@pytest.mark.parametrize("cell", ["or_mux2_x1", "or_dfftg_x1", "or_dfftgr_x1"])
def test_tools_accept(tmp_path, cell):
    folder = verilog_dir(tmp_path, [(name, (REPOSITORY_VERILOG / f"{name}.v").read_text())
                                    for name in ("or_mux2_x1", "or_dfftg_x1", "or_dfftgr_x1")])
    specify.main([str(CASE), str(folder)])
    path = str(folder / f"{cell}.v")
    for command in (["iverilog", "-o", "/dev/null", path], ["yosys", "-q", "-p", f"read_verilog -specify {path}"]):
        run = subprocess.run(command, capture_output=True, text=True)
        assert run.returncode == 0, run.stdout + run.stderr


# failing inputs

def missing_liberty(tmp_path, folder):
    return str(tmp_path / "none.lib")


def garbled_liberty(tmp_path, folder):
    (tmp_path / "garbled.lib").write_text(CASE.read_text()[:2000])
    return str(tmp_path / "garbled.lib")


def cell_without_verilog(tmp_path, folder):
    (folder / "or_dfftg_x1.v").unlink()
    return str(CASE)


def verilog_without_cell(tmp_path, folder):
    (folder / "or_maj3_x1.v").write_text(MUX.replace("or_mux2_x1", "or_maj3_x1"))
    return str(CASE)


def unknown_arc(tmp_path, folder):
    (tmp_path / "case.lib").write_text(CASE.read_text().replace("hold_rising", "hold_falling"))
    return str(tmp_path / "case.lib")


def clear_without_ff_clear(tmp_path, folder):
    (tmp_path / "case.lib").write_text(CASE.read_text().replace('      clear : "!RN";\n', ""))
    return str(tmp_path / "case.lib")


def clear_on_another_pin(tmp_path, folder):
    (tmp_path / "case.lib").write_text(CASE.read_text().replace('clear : "!RN";', 'clear : "!D";'))
    return str(tmp_path / "case.lib")


def clear_with_a_rise(tmp_path, folder):
    liberty = CASE.read_text()
    at = liberty.index("timing_type : clear;")
    rise = '\n        cell_rise (delay_3x4) {\n          values ("0.1, 0.1, 0.1, 0.1");\n        }'
    (tmp_path / "case.lib").write_text(liberty[:at] + "timing_type : clear;" + rise
                                      + liberty[at + len("timing_type : clear;"):])
    return str(tmp_path / "case.lib")


def two_recovery_arcs(tmp_path, folder):
    (tmp_path / "case.lib").write_text(CASE.read_text().replace("removal_rising", "recovery_rising"))
    return str(tmp_path / "case.lib")


def recovery_without_removal(tmp_path, folder):
    liberty = CASE.read_text()
    start = liberty.rindex("timing () {", 0, liberty.index("removal_rising"))
    end = liberty.index("timing () {", liberty.index("removal_rising"))
    (tmp_path / "case.lib").write_text(liberty[:start] + liberty[end:])
    return str(tmp_path / "case.lib")


def hand_written_specify(tmp_path, folder):
    own = MUX.replace("endmodule", "\tspecify\n\t\t(S => X) = 1;\n\tendspecify\nendmodule")
    (folder / "or_mux2_x1.v").write_text(own)
    return str(CASE)


@pytest.mark.parametrize("spoil, message", [
    (missing_liberty, "cannot read the Liberty"),
    (garbled_liberty, "cannot parse the Liberty"),
    (cell_without_verilog, "without Verilog in .*: or_dfftg_x1$"),
    (verilog_without_cell, "module or_maj3_x1 has no cell"),
    (unknown_arc, r"CK -> D \(hold_falling\): orvote.views.specify does not know this arc"),
    (hand_written_specify, "specify block that orvote.views.specify did not write"),
    (clear_without_ff_clear, r"RN -> Q \(clear\): the ff group's clear is '', not RN or !RN"),
    (clear_on_another_pin, r"RN -> Q \(clear\): the ff group's clear is '!D', not RN or !RN"),
    (clear_with_a_rise, r"RN -> Q \(clear\): has a cell_rise, but a clear only lets Q fall"),
    (two_recovery_arcs, r"CK -> RN \(recovery_rising\): two recovery_rising arcs"),
    (recovery_without_removal, r"CK -> RN: recovery_rising and removal_rising come in pairs; found only recovery$"),
])
def test_refuses(tmp_path, spoil, message):
    folder = verilog_dir(tmp_path)
    liberty = spoil(tmp_path, folder)
    with pytest.raises(SystemExit, match=message):
        specify.main([liberty, str(folder), "--out", str(tmp_path / "out")])
    assert not (tmp_path / "out").exists()


def test_committed_verilog_carries_the_block_of_the_committed_liberty(tmp_path):
    root = Path(__file__).parents[1]
    out = tmp_path / "out"
    assert specify.main([str(root / "lib/orvote_tt.lib"), str(REPOSITORY_VERILOG), "--out", str(out)]) == 0
    for built in sorted(out.glob("*.v")):
        committed = (REPOSITORY_VERILOG / built.name).read_text()
        assert built.read_text().replace(str(root / "lib/orvote_tt.lib"), "lib/orvote_tt.lib") == committed
