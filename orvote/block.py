"""Instances of the orvote cells kept from the written design to the routed netlist of a block."""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

# a Verilog instance, and a cell of Yosys's RTLIL (the flow's elaborated design)
VERILOG = re.compile(r"^\s*(or_\w+)\s+(?:\\\S+|\w+)\s*\(", re.MULTILINE)
RTLIL = re.compile(r"^\s*cell\s+\\(or_\w+)\s", re.MULTILINE)


def instance_counts(netlist: Path) -> Counter:
    """Count the instances of each orvote cell in a Verilog or RTLIL netlist."""
    pattern = RTLIL if Path(netlist).suffix == ".rtlil" else VERILOG
    counts = Counter(pattern.findall(Path(netlist).read_text()))
    if not counts:
        raise ValueError(f"{netlist}: no instance of an orvote cell")
    return counts


def differences(written: Counter, routed: Counter) -> list[str]:
    """Every orvote cell whose count differs between the two netlists, with both counts."""
    cells = sorted(set(written) | set(routed))
    return [f"{cell}: {written[cell]} written, {routed[cell]} routed"
            for cell in cells if written[cell] != routed[cell]]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m orvote.block")
    parser.add_argument("written", type=Path, help="elaborated design (.rtlil) or Verilog netlist")
    parser.add_argument("routed", type=Path, help="routed Verilog netlist")
    args = parser.parse_args(argv)

    written = instance_counts(args.written)
    routed = instance_counts(args.routed)
    for cell in sorted(routed):
        print(f"{cell}: {routed[cell]} instances routed")
    missing = differences(written, routed)
    for line in missing:
        print(f"orvote.block: {line}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
