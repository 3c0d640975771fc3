"""The filter bench at ff, 1.32 V, -40 C, where the delay line is shortest: python -m orvote.bench.tfilt."""

import argparse
import shutil
import sys
from pathlib import Path

from orvote.bench import figures
from orvote.char.spice import Corner, SimError, batch, spiceinit
from orvote.kit import KitError

DECK = Path("benches/tfilt/or_tfilt_x1.sp")
NETLISTS = [Path("build/extracted/or_tfilt_x1.spice"), Path("build/extracted/sg13g2_buf_1.spice")]
RUNS = Path("build/bench/tfilt")
FAST = Corner("ff", "ff", 1.32, -40)
REJECT_MIN = 150.0
FIGURES = ("reject_ps", "pass_ps")


def run_deck(bench: Path, corner: Corner, netlists: list[Path], folder: Path) -> str:
    """Run a signoff bench deck at one corner with the given cells; returns the log."""
    if not shutil.which("ngspice"):
        raise SimError("ngspice is not on PATH")
    if not bench.is_file():
        raise SimError(f"no bench deck at {bench}")
    for netlist in netlists:
        if not netlist.is_file():
            raise SimError(f"no netlist at {netlist}; run signoff extract signoff/orvote.toml {netlist.stem}")

    # the corner's models and the cells go in after the title line, where signoff puts them
    title, *body = bench.read_text().splitlines()
    if not title.startswith("*"):
        raise SimError(f"{bench}: the first line is not a title")
    deck = [title, f"* run at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C", *corner.header(),
            *(f'.include "{netlist.resolve()}"' for netlist in netlists), *body, ""]

    folder.mkdir(parents=True, exist_ok=True)
    for old in ("run.sp", "run.log"):
        (folder / old).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text("\n".join(deck))
    return batch(folder, "run.sp")


def read_figures(log: str) -> dict[str, float]:
    """reject_ps and pass_ps, each printed exactly once as 'name = number'."""
    return figures.read(log, list(FIGURES))


def judge(figures: dict[str, float]) -> list[str]:
    """What fails at the fast condition; the pass limit is signoff's, judged at tt and ss."""
    if figures["reject_ps"] < REJECT_MIN:
        return [f"reject_ps = {figures['reject_ps']:g} is below {REJECT_MIN:g} ps"]
    return []


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m orvote.bench.tfilt")
    parser.add_argument("--deck", type=Path, default=DECK)
    parser.add_argument("--runs", type=Path, default=RUNS)
    args = parser.parse_args(argv)

    try:
        log = run_deck(args.deck, FAST, NETLISTS, args.runs / FAST.name)
        figures = read_figures(log)
    except (SimError, KitError, OSError) as error:
        print(f"tfilt at {FAST.name}: {error}", file=sys.stderr)
        return 1

    condition = f"{FAST.name}, {FAST.vdd:g} V, {FAST.temp:g} C"
    for name in FIGURES:
        print(f"{name} = {figures[name]:g} at {condition}")
    failures = judge(figures)
    for failure in failures:
        print(f"FAIL {failure} at {condition}")
    if not failures:
        print(f"PASS reject_ps at least {REJECT_MIN:g} ps at {condition}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
