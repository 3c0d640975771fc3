import shutil
from pathlib import Path

import pytest

from orvote.bench import tfilt
from orvote.char.spice import SimError

LOG = """\
@search side 0 kind 0 steps 13 bracket 181 182
@search side 1 kind 1 steps 13 bracket 197 198
reject_ps = {reject}
pass_ps = {passed}
ngspice-45 done
"""


def log(reject="181", passed="199") -> str:
    return LOG.format(reject=reject, passed=passed)


def test_figures_are_read_and_diagnostics_skipped():
    assert tfilt.read_figures(log()) == {"reject_ps": 181.0, "pass_ps": 199.0}


@pytest.mark.parametrize("reject, failing", [("149", True), ("150", False), ("151", False)])
def test_reject_limit_is_150_ps(reject, failing):
    failures = tfilt.judge(tfilt.read_figures(log(reject=reject)))
    assert bool(failures) == failing


def test_pass_figure_does_not_gate_the_fast_check():
    assert tfilt.judge(tfilt.read_figures(log(reject="151", passed="5000"))) == []


@pytest.mark.parametrize("line", ["reject_ps = 1.8e2x", "reject_ps = nan", "reject_ps: 181",
                                  "reject_ps = 181 ps", "reject_ps ="])
def test_garbled_figure_fails(line):
    text = log().replace("reject_ps = 181", line)
    with pytest.raises(SimError):
        tfilt.read_figures(text)


@pytest.mark.parametrize("name", ["reject_ps", "pass_ps"])
def test_missing_figure_fails(name):
    text = "\n".join(line for line in log().splitlines() if not line.startswith(name))
    with pytest.raises(SimError, match=name):
        tfilt.read_figures(text)


def test_figure_printed_twice_fails():
    with pytest.raises(SimError, match="twice"):
        tfilt.read_figures(log() + "reject_ps = 300\n")


@pytest.mark.parametrize("text, code", [(log(reject="149"), 1), (log(reject="151"), 0),
                                        (log().replace("pass_ps = 199", ""), 1)])
def test_exit_code_follows_the_figures(monkeypatch, tmp_path, text, code):
    monkeypatch.setattr(tfilt, "run_deck", lambda *args, **kwargs: text)
    assert tfilt.main(["--runs", str(tmp_path)]) == code


def test_failed_run_exits_non_zero(monkeypatch, tmp_path):
    def fail(*args, **kwargs):
        raise SimError("ngspice failed")
    monkeypatch.setattr(tfilt, "run_deck", fail)
    assert tfilt.main(["--runs", str(tmp_path)]) == 1


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimError, match="signoff extract"):
        tfilt.run_deck(tfilt.DECK, tfilt.FAST, [tmp_path / "or_tfilt_x1.spice"], tmp_path / "run")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_search_without_a_bracket_stops_ngspice(tmp_path):
    # a ceiling that the filter rejects, so the first search cannot bracket
    deck = tmp_path / "nobracket.sp"
    deck.write_text(tfilt.DECK.read_text().replace("let ceiling_ps = 2000", "let ceiling_ps = 100"))
    with pytest.raises(SimError):
        tfilt.run_deck(deck, tfilt.FAST, tfilt.NETLISTS, tmp_path / "run")
    assert "reject_ps" not in (tmp_path / "run" / "run.log").read_text()


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_drawn_filter_at_ff(tmp_path):
    for path in tfilt.NETLISTS:
        assert Path(path).is_file(), f"run signoff extract signoff/orvote.toml {path.stem} first"
    figures = tfilt.read_figures(tfilt.run_deck(tfilt.DECK, tfilt.FAST, tfilt.NETLISTS, tmp_path))
    assert tfilt.judge(figures) == []
    assert figures["reject_ps"] < figures["pass_ps"]
