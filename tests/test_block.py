"""Block orvote_tmr4: its bench in Icarus Verilog, and the instance count of orvote.block."""
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from orvote import block, kit

ROOT = Path(__file__).parents[1]
BENCH = ROOT / "tests" / "cases" / "tb_orvote_tmr4.v"
RTL = ROOT / "block" / "orvote_tmr4.v"
ROUTED = ROOT / "build" / "block" / "6_final.v"
CELL_MODELS = sorted((ROOT / "verilog").glob("or_*.v"))


def bench(folder: Path, design: Path, *extra: Path, gate: bool = False) -> str:
    """Compile and run the bench on one design and return its verdict line. A failed compile or
    run, and output without exactly one verdict line, raise."""
    image = folder / "bench.vvp"
    args = ["iverilog", "-g2005", "-o", str(image)] + (["-DGATE"] if gate else [])
    args += [str(BENCH), str(design), *map(str, CELL_MODELS), *map(str, extra)]
    subprocess.run(args, check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    verdicts = [line for line in run.stdout.splitlines() if line.startswith("tb_orvote_tmr4: ")]
    if len(verdicts) != 1:
        raise RuntimeError(f"the bench printed {len(verdicts)} verdict lines:\n{run.stdout}")
    return verdicts[0]


def test_rtl_passes_the_bench(tmp_path):
    assert bench(tmp_path, RTL) == "tb_orvote_tmr4: pass"


def test_routed_netlist_passes_the_bench(tmp_path):
    assert ROUTED.is_file(), f"{ROUTED} is missing; `make block` writes it"
    models = [kit.stdcell("verilog"), kit.stdcell("udp")]
    assert bench(tmp_path, ROUTED, *models, gate=True) == "tb_orvote_tmr4: pass"


def test_bench_fails_when_a_copy_keeps_its_own_value(tmp_path):
    # the third copy of each bit takes back its own output instead of the vote: no mending
    broken = tmp_path / "orvote_tmr4.v"
    text = RTL.read_text()
    wrong = text.replace(".A0(q[i]), .A1(d[i]), .S(load_f), .X(n2[i])",
                         ".A0(c2[i]), .A1(d[i]), .S(load_f), .X(n2[i])")
    assert wrong != text
    broken.write_text(wrong)
    assert bench(tmp_path, broken).startswith("tb_orvote_tmr4: fail")


def test_bench_fails_when_the_voter_takes_one_copy(tmp_path):
    broken = tmp_path / "orvote_tmr4.v"
    text = RTL.read_text()
    wrong = text.replace(".B(c1[i])", ".B(c0[i])").replace(".C(c2[i])", ".C(c0[i])")
    assert wrong != text
    broken.write_text(wrong)
    assert bench(tmp_path, broken).startswith("tb_orvote_tmr4: fail")


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        bench(tmp_path, tmp_path / "nothing.v")


WRITTEN = """\
module \\orvote_tmr4
  cell \\or_mux2_x1 \\g_bit[0].u_mux0
  end
  cell \\or_mux2_x1 \\g_bit[0].u_mux1
  end
  cell \\or_tfilt_x1 \\u_load_filt
  end
  cell $xor $xor$1
  end
end
"""

ROUTED_NETLIST = """\
module orvote_tmr4 (clk);
 input clk;
 or_mux2_x1 \\g_bit[0].u_mux0  (.A0(a),
    .X(x));
 or_mux2_x1 \\g_bit[0].u_mux1  (.A0(a),
    .X(y));
 or_tfilt_x1 u_load_filt (.A(load),
    .X(load_f));
 sg13g2_buf_1 input1 (.A(clk),
    .X(net1));
endmodule
"""


def netlists(tmp_path: Path, routed: str = ROUTED_NETLIST) -> tuple[Path, Path]:
    written_path = tmp_path / "written.rtlil"
    routed_path = tmp_path / "routed.v"
    written_path.write_text(WRITTEN)
    routed_path.write_text(routed)
    return written_path, routed_path


def test_counts_in_rtlil_and_verilog_agree(tmp_path):
    written, routed = netlists(tmp_path)
    expected = {"or_mux2_x1": 2, "or_tfilt_x1": 1}
    assert block.instance_counts(written) == expected
    assert block.instance_counts(routed) == expected
    assert block.main([str(written), str(routed)]) == 0


def test_one_instance_lost_in_routing_fails(tmp_path):
    lost = ROUTED_NETLIST.replace(" or_tfilt_x1 u_load_filt (.A(load),\n    .X(load_f));\n", "")
    written, routed = netlists(tmp_path, lost)
    assert block.differences(block.instance_counts(written), block.instance_counts(routed)) == [
        "or_tfilt_x1: 1 written, 0 routed"]
    assert block.main([str(written), str(routed)]) == 1


def test_counts_compared_in_both_orders():
    fewer = Counter({"or_mux2_x1": 1, "or_tfilt_x1": 1})
    more = Counter({"or_mux2_x1": 2, "or_tfilt_x1": 1})
    assert block.differences(more, fewer) == ["or_mux2_x1: 2 written, 1 routed"]
    assert block.differences(fewer, more) == ["or_mux2_x1: 1 written, 2 routed"]
    assert block.differences(more, more) == []


def test_netlist_without_orvote_cells_fails(tmp_path):
    garbled = tmp_path / "routed.v"
    garbled.write_text("module orvote_tmr4 (clk);\n sg13g2_buf_1 input1 (.A(clk));\nendmodule\n")
    with pytest.raises(ValueError, match="no instance of an orvote cell"):
        block.instance_counts(garbled)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        block.instance_counts(tmp_path / "6_final.v")


def test_bench_fails_when_err_is_released_with_rst_n(tmp_path):
    # err's reset taken straight from the filter, so its release is no longer two edges late
    broken = tmp_path / "orvote_tmr4.v"
    text = RTL.read_text()
    wrong = text.replace(".RN(rst_s2)", ".RN(rst_nf)")
    assert wrong != text
    broken.write_text(wrong)
    assert bench(tmp_path, broken).startswith("tb_orvote_tmr4: fail")
