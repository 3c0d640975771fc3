import re

import klayout.db as db
import pytest

from orvote import template as row_template
from orvote.layout.kdb import Canvas
from orvote.views import lef

WIDTH = 4 * row_template.load()["site"]["width"]
DIRECTIONS = {"A": "INPUT", "VDD": "INOUT", "VSS": "INOUT"}
A_BOX = (0.5, 1.0, 0.7, 1.5)
LOOSE_BOX = (1.2, 1.0, 1.4, 1.5)


def probe() -> Canvas:
    canvas = Canvas("probe", WIDTH)
    canvas.frame()
    canvas.rails_pins()
    canvas.metal(*A_BOX)
    canvas.pin("A", *A_BOX)
    canvas.metal(*LOOSE_BOX)
    return canvas


def blocks(text: str) -> dict[str, str]:
    found = {name: body for name, body in re.findall(r"PIN (\w+)\n(.*?)END \1\n", text, re.S)}
    found["OBS"] = re.search(r"OBS\n(.*?)  END\n", text, re.S).group(1)
    return found


def rects(body: str) -> set[tuple[float, ...]]:
    return {tuple(round(float(value), 3) for value in match.split())
            for match in re.findall(r"RECT ([-\d. ]+) ;", body)}


def test_abstract():
    template = row_template.load()
    found = blocks(lef.abstract(probe(), DIRECTIONS))
    assert set(found) == {"A", "VDD", "VSS", "OBS"}

    assert "DIRECTION INPUT ;" in found["A"] and "USE SIGNAL ;" in found["A"]
    assert rects(found["A"]) == {A_BOX}
    assert rects(found["OBS"]) == {LOOSE_BOX}

    # rails are the supply ports
    rail = template["rail"]["width"] / 2
    for net, use in (("VDD", "POWER"), ("VSS", "GROUND")):
        y = template["rail"][f"{net.lower()}_y"]
        assert f"USE {use} ;" in found[net] and "SHAPE ABUTMENT ;" in found[net]
        assert "DIRECTION INOUT ;" in found[net]
        assert (0.0, round(y - rail, 3), round(WIDTH, 3), round(y + rail, 3)) in rects(found[net])


# failing inputs

def unlabelled(canvas, directions):
    canvas.box(canvas.template["labels"]["pin"], 1.2, 1.0, 1.4, 1.5)


def two_labels(canvas, directions):
    canvas.label("B", 0.6, 1.1)


def shapeless_pin(canvas, directions):
    directions["B"] = "INPUT"


def pin_without_direction(canvas, directions):
    del directions["A"]


def shared_metal(canvas, directions):
    canvas.pin("B", *LOOSE_BOX)
    canvas.metal(0.6, 1.2, 1.3, 1.3)
    directions["B"] = "INPUT"


def diagonal_metal(canvas, directions):
    triangle = db.DPolygon([db.DPoint(0.5, 2.0), db.DPoint(1.0, 2.0), db.DPoint(0.5, 2.5)])
    canvas.cell.shapes(canvas.layer("Metal1")).insert(triangle)


@pytest.mark.parametrize("spoil, message", [
    (unlabelled, r"carries labels \[\]"),
    (two_labels, r"carries labels \['A', 'B'\]"),
    (shapeless_pin, r"\['B'\] have no shape"),
    (pin_without_direction, r"\['A'\] have no direction"),
    (shared_metal, "shares Metal1 with another pin"),
    (diagonal_metal, "not Manhattan"),
])
def test_abstract_refuses(spoil, message):
    canvas, directions = probe(), dict(DIRECTIONS)
    spoil(canvas, directions)
    with pytest.raises(ValueError, match=message):
        lef.abstract(canvas, directions)
