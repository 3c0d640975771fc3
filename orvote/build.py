"""Build views of the drawn cells: python -m orvote.build {gds,lef} [CELL ...]."""

import argparse
import importlib
import sys
from pathlib import Path

from orvote.views import lef

# central cells first, as every make target builds them
DRAWN = ["or_mux2_x1", "or_maj3_x1", "or_dfftg_x1", "or_tfilt_x1", "or_mux2n_x1", "or_xor2_x1", "or_maj3_x2",
         "or_dfftgr_x1"]


def generator(name: str):
    if name not in DRAWN:
        raise SystemExit(f"no generator for {name}; drawn cells are {', '.join(DRAWN)}")
    return importlib.import_module(f"orvote.cells.{name}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m orvote.build")
    parser.add_argument("view", choices=["gds", "lef"])
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    for name in args.cells or DRAWN:
        module = generator(name)
        canvas = module.layout()
        if args.view == "gds":
            path = canvas.write(Path(args.out) / "gds" / f"{name}.gds")
        else:
            path = lef.write(canvas, module.DIRECTIONS, Path(args.out) / "lef" / f"{name}.lef")
        print(f"{name}: {path} ({canvas.width:g} um wide)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
