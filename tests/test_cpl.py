import itertools
from pathlib import Path

import pytest

from orvote.cells import cpl, or_xor2_x1
from orvote.circuit import Device

XNOR = cpl.Permutation("A", "B", "!B")
FUNCTIONS = {
    "AND": (cpl.AND, lambda a, b: a & b),
    "OR": (cpl.OR, lambda a, b: a | b),
    "XOR": (cpl.XOR, lambda a, b: a ^ b),
    "XNOR": (XNOR, lambda a, b: 1 - (a ^ b)),
}


def evaluate(circuit, a: int, b: int) -> dict[str, int]:
    """Switch-level values: every conducting device passes a known value to its other terminal."""
    values = {"VDD": 1, "VSS": 0, "A": a, "B": b}
    changed = True
    while changed:
        changed = False
        for device in circuit.devices.values():
            gate = values.get(device.gate)
            if gate is None or gate != (device.kind == "nmos"):
                continue
            ends = [device.drain, device.source]
            known = [values[net] for net in ends if net in values]
            if len(set(known)) > 1:
                raise AssertionError(f"{device.name} joins nets at 0 and 1 for A={a} B={b}")
            for net in ends:
                if known and net not in values:
                    values[net] = known[0]
                    changed = True
    return values


@pytest.mark.parametrize("function", FUNCTIONS)
def test_circuit_function(function):
    permutation, expected = FUNCTIONS[function]
    circuit = cpl.circuit("probe", permutation, or_xor2_x1.SIZES)
    for a, b in itertools.product((0, 1), repeat=2):
        values = evaluate(circuit, a, b)
        assert values["X"] == expected(a, b), (a, b)
        assert values["Y"] == 1 - values["YN"], (a, b)


def test_evaluation_finds_a_swapped_data_net():
    circuit = cpl.circuit("probe", cpl.XOR, or_xor2_x1.SIZES)
    circuit.devices["MN_Y1"] = Device("MN_Y1", "nmos", "Y", "A", "BN", 0.40)
    values = evaluate(circuit, 1, 0)
    assert values["Y"] == values["YN"]


def test_evaluation_finds_a_short():
    circuit = cpl.circuit("probe", cpl.XOR, or_xor2_x1.SIZES)
    circuit.devices["MN_S"] = Device("MN_S", "nmos", "VDD", "A", "VSS", 0.40)
    with pytest.raises(AssertionError, match="joins nets"):
        evaluate(circuit, 1, 0)


def test_hand_cdl_matches_the_circuit():
    text = (Path(__file__).resolve().parents[1] / "cells" / "or_xor2_x1.cdl").read_text()
    hand = sorted(line.split() for line in text.splitlines() if line.startswith("M"))
    stated = sorted(line.split() for line in cpl.cdl(or_xor2_x1.circuit()).splitlines())
    assert hand == stated


@pytest.mark.parametrize("permutation", [cpl.AND, cpl.OR])
def test_layout_refuses_other_families(permutation):
    with pytest.raises(ValueError, match="only XOR and XNOR"):
        cpl.layout("probe", permutation, or_xor2_x1.SIZES)


def test_layout_draws_xnor_on_the_same_width():
    assert cpl.layout("probe", XNOR, or_xor2_x1.SIZES).width == or_xor2_x1.layout().width


def test_layout_width_in_sites():
    canvas = or_xor2_x1.layout()
    site = canvas.template["site"]["width"]
    assert canvas.width > 0
    assert canvas.width / site == pytest.approx(round(canvas.width / site), abs=1e-9)
