import copy
import json

import klayout.db as db
import pytest

from orvote import kit, template as row_template
from orvote.layout.kdb import DBU, Canvas, Rules, edge_to_contact, gate_reach, row_limits, snap, track_shift

GRID = kit.rule("grid")
SITE = row_template.load()["site"]["width"]


def region(canvas: Canvas, layer: str) -> db.Region:
    return db.Region(canvas.cell.shapes(canvas.layer(layer)))


def on_grid(value: float) -> bool:
    return abs(value / GRID - round(value / GRID)) < 1e-6


@pytest.fixture
def fresh_kit(monkeypatch):
    kit.rules.cache_clear()
    kit.layers.cache_clear()
    yield monkeypatch
    kit.rules.cache_clear()
    kit.layers.cache_clear()


# grid and width

def test_snap_rounds_to_grid():
    base = 200 * GRID
    assert snap(base + 0.49 * GRID) == pytest.approx(base)
    assert snap(base + 0.51 * GRID) == pytest.approx(base + GRID)


def test_canvas_width_must_fill_sites():
    with pytest.raises(ValueError, match="not a multiple of the site width"):
        Canvas("probe", SITE + GRID)
    assert Canvas("probe", 3 * SITE).width == 3 * SITE


# contacts

def test_contact_stack_count_and_metal():
    two = 2 * kit.rule("Cnt.a") + kit.rule("Cnt.b")
    for span, count in ((two, 2), (two - GRID, 1)):
        canvas = Canvas("probe", 4 * SITE)
        bottom, top = canvas.contact_stack(1.0, 1.0, 1.0 + span)
        contacts = region(canvas, "Cont")
        assert contacts.merged().count() == count
        endcap = kit.rule("M1.c1")
        assert bottom == pytest.approx(contacts.bbox().bottom * DBU - endcap)
        assert top == pytest.approx(contacts.bbox().top * DBU + endcap)
        metal = region(canvas, "Metal1").bbox()
        assert (metal.bottom * DBU, metal.top * DBU) == pytest.approx((bottom, top))


def test_contact_stack_refuses_short_span():
    canvas = Canvas("probe", 4 * SITE)
    span = kit.rule("Cnt.a") - GRID
    with pytest.raises(ValueError, match="no contact fits"):
        canvas.contact_stack(1.0, 1.0, 1.0 + span)


def test_poly_contact_pad():
    canvas = Canvas("probe", 4 * SITE)
    canvas.poly_contact(1.0, 1.0)
    pad = region(canvas, "GatPoly").bbox()
    side = kit.rule("Cnt.a") + 2 * kit.rule("Cnt.d")
    assert (pad.width() * DBU, pad.height() * DBU) == pytest.approx((side, side))


def test_wire_refuses_diagonal():
    canvas = Canvas("probe", 4 * SITE)
    with pytest.raises(ValueError, match="not Manhattan"):
        canvas.wire((0.5, 0.5), (1.0, 1.0))


# derived distances

@pytest.mark.parametrize("overhang", [None, 0.0, 1.0])
def test_edge_to_contact_keeps_psd_and_active_space(overhang):
    template = copy.deepcopy(row_template.load())
    if overhang is not None:
        template["psd"]["overhang"] = overhang
    column = edge_to_contact(Rules(), template)
    active_left = column - kit.rule("Cnt.c") - kit.rule("Cnt.a") / 2
    assert on_grid(column)
    assert active_left + template["psd"]["overhang"] >= kit.rule("pSD.c") - 1e-9
    assert active_left >= kit.rule("Act.b") / 2 - 1e-9


def check_row_limits(template: dict):
    n_bottom, p_top = row_limits(Rules(), template)
    assert on_grid(n_bottom) and on_grid(p_top)
    assert n_bottom - template["psd"]["tie_top"] >= kit.rule("pSD.j") - 1e-9
    assert template["psd"]["pmos_top"] - p_top >= kit.rule("pSD.i") - 1e-9


def test_row_limits_keep_psd():
    check_row_limits(row_template.load())


def test_row_limits_off_grid_pmos_top():
    template = copy.deepcopy(row_template.load())
    template["psd"]["pmos_top"] += 0.6 * GRID
    check_row_limits(template)


# missing and garbled kit

def test_unknown_rule():
    with pytest.raises(kit.KitError, match="No.such"):
        kit.rule("No.such")


def test_missing_rule_table(fresh_kit, tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    fresh_kit.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="rule table missing"):
        Rules()


def test_rule_without_number(fresh_kit, tmp_path):
    table = json.loads(kit.rule_table_path().read_text())
    table["drc_rules"]["Cnt_a"] = "wide"
    path = tmp_path / "sg13g2_tech_default.json"
    path.write_text(json.dumps(table))
    fresh_kit.setattr(kit, "rule_table_path", lambda: path)
    with pytest.raises(kit.KitError, match="Cnt.a has no numeric value"):
        Rules()


def test_gate_reach_grows_with_length_and_narrow_devices():
    rules = Rules()
    assert gate_reach(rules, rules.gate_length) == rules.gate_to_contact
    # Gat.a 0.13, Cnt.f 0.11, Cnt.a 0.16: 0.065 + 0.11 + 0.08
    assert gate_reach(rules, 0.13) == pytest.approx(0.255)
    # a narrow device: Gat.d 0.07 and Cnt.c 0.07 around the contact's taller active
    assert gate_reach(rules, 0.13, narrow=True) == pytest.approx(0.285)
    assert gate_reach(rules, 0.25) == pytest.approx(0.315)
    assert on_grid(gate_reach(rules, 0.137))


def test_track_shift():
    # a landing 0.36 wide on 0.48 tracks: the first track past 0.10 is 0.48
    assert track_shift(0.10, 0.66, 0.36, 0.48) == 0
    assert track_shift(0.10, 0.65, 0.36, 0.48) == pytest.approx(0.01)
    # from 0.40 the landing's left edge passes 0.48, so it goes to the track at 0.96
    assert track_shift(0.40, 0.50, 0.36, 0.48) == pytest.approx(0.96 + 0.18 - 0.50)


def test_active_run_steps_beyond_the_drain_extension():
    canvas = Canvas("run", 2.4)
    rules = canvas.rules
    extension = rules.active_extension + rules.gate_length / 2
    # narrow then wide, from the NMOS row edge up
    canvas.active_run([(0.5, 0.25, 0.75, 0.42), (1.0, 0.75, 1.25, 0.60)], 0.48, True, 0.15)
    boxes = sorted((box.left * DBU, box.right * DBU, box.top * DBU) for box in (p.bbox() for p in region(canvas, "Activ").each()))
    assert boxes[0] == pytest.approx((0.10, 0.90, 0.48 + 0.42))
    assert boxes[1] == pytest.approx((1.0 - extension, 1.40, 0.48 + 0.60))
    # the same pair hanging from the PMOS row edge, wide first
    canvas = Canvas("run", 2.4)
    canvas.active_run([(0.5, 0.25, 0.75, 0.80), (1.0, 0.75, 1.25, 0.64)], 3.30, False, 0.15)
    boxes = sorted((box.left * DBU, box.right * DBU, box.bottom * DBU) for box in (p.bbox() for p in region(canvas, "Activ").each()))
    assert boxes[0] == pytest.approx((0.10, 0.5 + extension, 3.30 - 0.80))
    assert boxes[1] == pytest.approx((0.60, 1.40, 3.30 - 0.64))
