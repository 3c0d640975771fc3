import re
from pathlib import Path

import pytest

from orvote import kit, template
from orvote.template import TemplateError

CASES = Path(__file__).parent / "cases"


def test_committed_template_matches_kit():
    fresh = template.read()
    assert template.load() == fresh
    assert template.DEFAULT_PATH.read_text() == template.render(fresh)


def test_missing_kit_gds(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="sg13g2_stdcell.gds"):
        template.read()


@pytest.mark.parametrize("argument", ["gds_path", "lef_path"])
def test_missing_file(tmp_path, argument):
    path = tmp_path / "missing"
    with pytest.raises(TemplateError, match=re.escape(str(path))):
        template.read(**{argument: path})


@pytest.mark.parametrize(
    "case, message",
    [("garbled.lef", "SIZE of MACRO sg13g2_mux2_1 does not parse"), ("site_without_size.lef", "SITE CoreSite has no SIZE")],
)
def test_garbled_lef(case, message):
    with pytest.raises(TemplateError, match=message):
        template.read(lef_path=CASES / case)


def test_cell_taller_than_site():
    with pytest.raises(TemplateError, match="sg13g2_mux2_1 height 4.2 differs"):
        template.read(lef_path=CASES / "tall_cell.lef")


def test_cells_that_differ():
    with pytest.raises(TemplateError, match="nwell.top differs between cells: first 1, second 2"):
        template.agree({"first": {"nwell.top": 1}, "second": {"nwell.top": 2}})


def test_missing_key():
    with pytest.raises(TemplateError, match="lacks psd.overhang"):
        template.load(CASES / "missing_key.toml")
