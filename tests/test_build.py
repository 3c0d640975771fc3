import klayout.db as db
import pytest

from orvote import build, kit, template as row_template


def test_gds(tmp_path):
    assert build.main(["gds", "or_mux2_x1", "--out", str(tmp_path)]) == 0
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "or_mux2_x1.gds"))
    top = layout.top_cell()
    assert top.name == "or_mux2_x1"

    template = row_template.load()
    boundary = layout.layer(*kit.layer(template["boundary"]["layer"]))
    width = db.Region(top.shapes(boundary)).bbox().width()
    site = round(template["site"]["width"] / layout.dbu)
    assert width > 0 and width % site == 0


def test_lef(tmp_path):
    build.main(["lef", "or_mux2_x1", "--out", str(tmp_path)])
    text = (tmp_path / "lef" / "or_mux2_x1.lef").read_text()
    assert text.splitlines()[0].startswith("# Generated")
    assert "MACRO or_mux2_x1\n" in text


def test_unknown_cell(tmp_path):
    with pytest.raises(SystemExit, match="drawn cells are or_mux2_x1"):
        build.main(["gds", "or_nothing", "--out", str(tmp_path)])


def test_unknown_view(tmp_path):
    with pytest.raises(SystemExit):
        build.main(["spice", "or_mux2_x1", "--out", str(tmp_path)])
