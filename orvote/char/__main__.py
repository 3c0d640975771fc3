"""python -m orvote.char: Liberty of the drawn cells at every corner of the specification."""

import argparse
import sys
import time
from pathlib import Path

from orvote.char import clear, flop, liberty, tables
from orvote.char.cells import CELLS, FlipFlop
from orvote.char.measure import MeasureError
from orvote.char.spice import Pool, SimError, corners, read_netlist

GENERATOR = "python -m orvote.char"


def module_of(cell):
    """The characteriser of a cell: combinational tables, a flip-flop, or one with a clear."""
    if isinstance(cell, FlipFlop):
        return clear if cell.reset else flop
    return tables


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("cells", nargs="*", help="cells to characterise (default: every one known)")
    parser.add_argument("--corner", action="append", help="corner name (default: all)")
    parser.add_argument("--limits", default="signoff/orvote.limits.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--runs", default="build/char")
    parser.add_argument("--workers", type=int)
    args = parser.parse_args(argv)

    try:
        found = corners(Path(args.limits))
        names = args.corner or list(found)
        unknown = [name for name in names if name not in found]
        if unknown:
            raise SimError(f"no corner {', '.join(unknown)} in {args.limits}")
        cells = args.cells or list(CELLS)
        unknown = [cell for cell in cells if cell not in CELLS]
        if unknown:
            raise SimError(f"no characterisation is written for {', '.join(unknown)}")
        header = liberty.kit_header()
        grid = liberty.kit_grid(header)
        pool = Pool(Path(args.runs), args.workers)
        start = time.monotonic()

        plan = []
        for corner_name in names:
            corner = found[corner_name]
            for name in cells:
                cell = CELLS[name]
                netlist = read_netlist(Path(args.extracted) / f"{name}.spice")
                module = module_of(cell)
                for key, job in module.jobs(cell, netlist, corner, grid, pool):
                    plan.append(((corner_name, name, key), job))
        results = dict(pool.map(lambda item: (item[0], item[1]()), plan))

        for corner_name in names:
            built = []
            for name in cells:
                cell = CELLS[name]
                module = module_of(cell)
                mine = {key: value for (c, n, key), value in results.items()
                        if c == corner_name and n == name}
                area = liberty.lef_area(Path(args.lef) / f"{name}.lef")
                built.append(module.finish(cell, mine, grid, area))
            library = f"orvote_{corner_name}"
            lib = liberty.library(library, found[corner_name], header, grid, built)
            liberty.write(Path(args.out) / f"{library}.lib", lib, GENERATOR)
        elapsed = time.monotonic() - start
    except (SimError, MeasureError, liberty.LibertyError) as error:
        print(f"orvote.char: {error}", file=sys.stderr)
        return 1

    print(f"{'cell/corner':<32} {'ngspice runs':>12} {'analyses':>9} {'ngspice s':>10}")
    for key in sorted(pool.runs):
        runs, analyses, seconds = pool.runs[key]
        print(f"{key:<32} {runs:>12} {analyses:>9} {seconds:>10.0f}")
    total = [sum(row[k] for row in pool.runs.values()) for k in range(3)]
    print(f"{'all':<32} {total[0]:>12} {total[1]:>9} {total[2]:>10.0f}"
          f"  ({elapsed:.0f} s on {pool.workers} workers)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
