"""or_xor2_x1: X = A ^ B, the CPL module with the XOR permutation."""

from orvote.cells import cpl
from orvote.circuit import Circuit
from orvote.layout.kdb import Canvas

NAME = "or_xor2_x1"
PORTS = cpl.PORTS
DIRECTIONS = cpl.DIRECTIONS
PERMUTATION = cpl.XOR
SIZES = {"inverter_n": 0.30, "inverter_p": 0.45, "pass": 0.40, "restorer": 0.22,
         "output_n": 0.50, "output_p": 0.80}


def circuit() -> Circuit:
    return cpl.circuit(NAME, PERMUTATION, SIZES)


def layout(template: dict | None = None) -> Canvas:
    return cpl.layout(NAME, PERMUTATION, SIZES, template)
