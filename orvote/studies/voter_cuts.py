"""The eight single branch cuts of or_maj3_x1 and the check that catches each: python -m orvote.studies.voter_cuts."""

import argparse
import difflib
import json
import re
import shutil
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

from orvote.bench.voter import INPUTS, ORDER, VOTERS, majority, name

CELL = "or_maj3_x1"
BENCH = VOTERS[CELL].bench
SCHEMATIC = Path("cells/or_maj3_x1.cdl")
GENERATOR = Path("orvote/cells/or_maj3_x1.py")
DECK = Path("benches/voter/or_maj3_x1.sp")
PROJECT = Path("signoff/orvote.toml")
OUT = Path("build/studies/voter_cuts")
CORNERS = ("tt", "ss")
BUILD = f"make gds CELLS={CELL}"
CHECKS = {"spec": "spec:maj3_codes", "arcs": f"arcs:{CELL}/*"}

# the layout generator draws every inner node in this loop; a cut leaves one out
INNER_LOOP = "        for node, (left, right) in inner.items():\n"
# Magic reads a gate with diffusion on one side only as a device with both ends on that net and
# twice the drawn length, so the cut CDL gives the two gates of a branch that way
CUT_LENGTH = "l=0.26u"

DEVICE = re.compile(r"^(MN_([YZ][1-4])([RD]))\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$")
RIGHT = re.compile(rf"^{BENCH} (\w+): right=(\d+)$")
RUNS = re.compile(r"runs in (\S+)$")
WRONG = re.compile(r"^case (\d+) wrong$")


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Branch:
    node: str
    rail: str
    gates: tuple[str, str]
    data: str
    rail_device: str
    data_device: str

    def passes(self) -> dict[str, int]:
        """The value the branch passes, by the code that turns it on."""
        found = {}
        for code in ORDER:
            values = levels(code)
            for net in (*self.gates, self.data):
                if net not in values:
                    raise StudyError(f"branch {self.node}: no level for net {net}")
            if all(values[gate] for gate in self.gates):
                found[name(code)] = values[self.data]
        return dict(sorted(found.items()))


def levels(code: tuple[int, int, int]) -> dict[str, int]:
    values = dict(zip(INPUTS, code))
    for pin, bit in list(values.items()):
        values[f"{pin}N"] = 1 - bit
        values[f"{pin}T"] = bit
    return values


def branches(schematic: str) -> dict[str, Branch]:
    """The branches of both rails from the CDL, each a rail-side and a data-side NMOS around its inner node."""
    devices: dict[str, dict[str, list[str]]] = {}
    for line in schematic.splitlines():
        match = DEVICE.match(line)
        if match:
            devices.setdefault(match.group(2), {})[match.group(3)] = list(match.group(4, 5, 6))
    if sorted(devices) != ["Y1", "Y2", "Y3", "Y4", "Z1", "Z2", "Z3", "Z4"]:
        raise StudyError(f"branches in the CDL: {' '.join(sorted(devices)) or 'none'}, not Y1 to Y4 and Z1 to Z4")

    found = {}
    for node, pair in sorted(devices.items()):
        if sorted(pair) != ["D", "R"]:
            raise StudyError(f"branch {node} lacks its rail or data device")
        rail, rail_gate, rail_inner = pair["R"]
        data_inner, data_gate, data = pair["D"]
        if rail_inner != node or data_inner != node:
            raise StudyError(f"branch {node}: its devices do not meet at {node}")
        found[node] = Branch(node, rail, (rail_gate, data_gate), data, f"MN_{node}R", f"MN_{node}D")

    # each rail must carry the majority or its complement through exactly one branch per code
    for rail, function in (("Y", majority), ("YN", lambda code: 1 - majority(code))):
        for code in ORDER:
            passing = [branch.passes()[name(code)] for branch in found.values()
                       if branch.rail == rail and name(code) in branch.passes()]
            if passing != [function(code)]:
                raise StudyError(f"rail {rail} at {name(code)} gets {passing}, not [{function(code)}]")
    return found


def describe(branch: Branch) -> str:
    passes = branch.passes()
    values = set(passes.values())
    if len(values) == 1:
        return f"{values.pop()} only ({', '.join(passes)})"
    return ", ".join(f"{value} at {code}" for code, value in passes.items())


def cut(schematic: str, generator: str, branch: Branch) -> tuple[str, str]:
    """The CDL and the generator with the branch's inner node left out."""
    if generator.count(INNER_LOOP) != 1:
        raise StudyError(f"{GENERATOR}: the inner-node loop is not there exactly once")
    generator = generator.replace(
        INNER_LOOP,
        f'        for node, (left, right) in [item for item in inner.items() if item[0] != "{branch.node}"]:\n')

    lines = []
    changed = 0
    for line in schematic.splitlines(keepends=True):
        match = DEVICE.match(line.rstrip("\n"))
        if match and match.group(2) == branch.node:
            device, _, side, drain, gate, source, bulk, model, rest = match.groups()
            outer = drain if side == "R" else source
            rest = re.sub(r"\bl=\S+", CUT_LENGTH, rest)
            line = f"{device} {outer} {gate} {outer} {bulk} {model} {rest}\n"
            changed += 1
        lines.append(line)
    if changed != 2:
        raise StudyError(f"branch {branch.node}: {changed} devices changed in the CDL, not 2")
    return "".join(lines), generator


def patch(branch: Branch, schematic: str, generator: str) -> str:
    new_schematic, new_generator = cut(schematic, generator, branch)
    header = (f"Deliberate test bug for the voter cut study: cuts the inner node {branch.node} of rail "
              f"{branch.rail} in the layout generator and in the CDL alike. The diffusion between "
              f"{branch.rail_device} (gate {branch.gates[0]}) and {branch.data_device} (gate {branch.gates[1]}) "
              f"is left out, so the branch no longer joins {branch.rail} to {branch.data}. "
              f"It passes {describe(branch)}.")
    text = textwrap.fill(header, 100) + "\n\n"
    for path, old, new in ((SCHEMATIC, schematic, new_schematic), (GENERATOR, generator, new_generator)):
        text += "".join(difflib.unified_diff(old.splitlines(keepends=True), new.splitlines(keepends=True),
                                             f"a/{path}", f"b/{path}"))
    return text


def read_right(output: str) -> dict[str, int]:
    """The bench's right count per corner from signoff sim's output."""
    found = {}
    for line in output.splitlines():
        if not line.startswith(f"{BENCH} "):
            continue
        match = RIGHT.match(line.strip())
        if not match:
            raise StudyError(f"unreadable bench line: {line.strip()}")
        if match.group(1) in found:
            raise StudyError(f"{BENCH} printed twice for {match.group(1)}")
        found[match.group(1)] = int(match.group(2))
    if not found:
        raise StudyError(f"signoff sim printed no right count for {BENCH}")
    return found


def read_runs(output: str) -> Path:
    """The folder that signoff sim names for its runs."""
    folders = [match.group(1) for line in output.splitlines() if (match := RUNS.search(line.strip()))]
    if len(folders) != 1:
        raise StudyError(f"signoff sim named {len(folders)} run folders, not 1")
    return Path(folders[0])


def read_wrong(log: str) -> list[int]:
    """The case numbers that the bench's own log calls wrong."""
    wrong = []
    for line in log.splitlines():
        if line.startswith("case ") and line.rstrip().endswith("wrong"):
            match = WRONG.match(line.strip())
            if not match:
                raise StudyError(f"unreadable case line: {line.strip()}")
            wrong.append(int(match.group(1)))
    if not re.search(r"^right = \d+$", log, re.MULTILINE):
        raise StudyError("the bench log has no right count")
    return wrong


def read_faults(report: dict, names: list[str]) -> dict[str, str]:
    """For each named fault: the check that caught it, or '' when it was missed."""
    try:
        items = {item["name"]: item for item in report["checks"]["faults"]["items"]}
    except (KeyError, TypeError):
        raise StudyError("the report has no faults items") from None
    found = {}
    for fault in names:
        if fault not in items:
            raise StudyError(f"the report has no item for fault {fault}")
        status, text = items[fault].get("status"), items[fault].get("text", "")
        if status == "pass":
            match = re.match(r"caught by (\S+?):? ", text + " ")
            if not match:
                raise StudyError(f"fault {fault} passed without 'caught by': {text}")
            found[fault] = match.group(1)
        elif status == "fail":
            found[fault] = ""
        else:
            raise StudyError(f"fault {fault} has status {status!r}: {text}")
    return found


def run(command: list[str], folder: Path, log: Path, allowed: tuple[int, ...] = (0,)) -> str:
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(f"$ {' '.join(command)}\n{output}")
    if result.returncode not in allowed:
        raise StudyError(f"{' '.join(command)} in {folder} exited {result.returncode}; see {log}")
    return output


def copy_project(root: Path, folder: Path) -> None:
    """The working tree without build/, with its modification times, and the project's venv linked."""
    files = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard", "-z"], cwd=root,
                           capture_output=True, text=True, check=True).stdout.split("\0")
    if folder.exists():
        shutil.rmtree(folder)
    for path in filter(None, files):
        if (root / path).is_file():
            (folder / path).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(root / path, folder / path)
    (folder / ".venv").symlink_to((root / ".venv").resolve())


def bench_config(root: Path) -> str:
    """A scratch configuration on top of the project's, with the voter bench unless the project has it."""
    project = tomllib.loads((root / PROJECT).read_text())
    text = f'include = "{PROJECT}"\n'
    if not any(bench.get("name") == BENCH for bench in project.get("bench", [])):
        text += f'\n[[bench]]\nname = "{BENCH}"\ndeck = "{DECK}"\n'
    return text


def measure(root: Path, branch: Branch, patch_path: Path) -> tuple[dict[str, int], dict[str, list[int]]]:
    """lvs, and the voter bench's right count and wrong cases per corner, on a copy that carries the cut."""
    copy = root / OUT / "copies" / branch.node
    logs = root / OUT / "logs" / branch.node
    copy_project(root, copy)
    run(["patch", "-p1", "-i", str(patch_path.resolve())], copy, logs / "patch.log")
    run(BUILD.split(), copy, logs / "gds.log")
    output = run(["signoff", "extract", str(PROJECT), CELL], copy, logs / "extract.log", (0, 1))
    if f"wrote build/extracted/{CELL}.spice" not in output:
        raise StudyError(f"cut {branch.node}: lvs does not match in {copy}; see {logs / 'extract.log'}")
    config = copy / "build/try/voter_cut.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text(bench_config(copy))
    right, wrong = {}, {}
    for corner in CORNERS:
        output = run(["signoff", "sim", "build/try/voter_cut.toml", BENCH, "--corner", corner], copy,
                     logs / f"sim_{corner}.log", (0, 1))
        right.update(read_right(output))
        bench_log = copy / read_runs(output) / BENCH / corner / "run.log"
        if not bench_log.is_file():
            raise StudyError(f"cut {branch.node}: no bench log at {bench_log}")
        shutil.copy2(bench_log, logs / f"bench_{corner}.log")
        wrong[corner] = read_wrong(bench_log.read_text())
    if sorted(right) != sorted(CORNERS):
        raise StudyError(f"cut {branch.node}: right counts for {' '.join(sorted(right))}, not {' '.join(CORNERS)}")
    shutil.rmtree(copy)
    return right, wrong


def fault_run(root: Path, label: str, entries: list[tuple[str, Path, str]]) -> dict[str, str]:
    """One signoff fault run over the given (name, patch, fails) entries."""
    config = OUT / f"voter_cuts_{label}.toml"
    text = bench_config(root)
    for fault, patch_path, fails in entries:
        text += (f'\n[[fault]]\nname = "{fault}"\npatch = "{patch_path}"\nbuild = "{BUILD}"\n'
                 f'fails = "{fails}"\n')
    (root / config).write_text(text)
    run(["signoff", "run", str(config), "--only", "faults", "-v"], root, root / OUT / "logs" / f"faults_{label}.log",
        (0, 1))
    report = root / "build/signoff" / config.stem / "report.json"
    if not report.is_file():
        raise StudyError(f"no report at {report}")
    return read_faults(json.loads(report.read_text()), [fault for fault, _, _ in entries])


def table(rows: list[dict]) -> str:
    lines = ["| branch | gates | passes | right at tt | right at ss | wrong cases (tt; ss) | voter bench | arcs |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        wrong = "; ".join(" ".join(map(str, row["wrong"][corner])) or "none" for corner in CORNERS)
        bench = "caught" if row["spec"] else "missed"
        arcs = "not run" if row["arcs"] is None else (f"caught by {row['arcs']}" if row["arcs"] else "missed")
        lines.append(f"| {row['branch']} | {row['gates']} | {row['passes']} | {row['tt']} | {row['ss']} | {wrong} | "
                     f"{bench} | {arcs} |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m orvote.studies.voter_cuts")
    parser.add_argument("branches", nargs="*", help="branches to cut (default: all eight)")
    parser.add_argument("--arcs", nargs="*", default=[], metavar="BRANCH",
                        help="run arcs for these branches too, even where the voter bench catches them")
    args = parser.parse_args(argv)
    root = Path.cwd()
    schematic, generator = (root / SCHEMATIC).read_text(), (root / GENERATOR).read_text()
    found = branches(schematic)
    chosen = args.branches or list(found)
    unknown = [node for node in chosen if node not in found] + [node for node in args.arcs if node not in chosen]
    if unknown:
        raise SystemExit(f"no branch {' '.join(unknown)} among {' '.join(chosen)}")

    patches = {}
    for node in chosen:
        path = OUT / "patches" / f"cut_{node}.patch"
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        (root / path).write_text(patch(found[node], schematic, generator))
        patches[node] = path

    rows = []
    for node in chosen:
        right, wrong = measure(root, found[node], root / patches[node])
        print(f"cut {node}: right {right['tt']} at tt, {right['ss']} at ss", flush=True)
        rows.append({"branch": node, "gates": " ".join(found[node].gates), "passes": describe(found[node]),
                     **right, "wrong": wrong})

    caught = fault_run(root, "spec", [(f"cut_{node}_spec", patches[node], CHECKS["spec"]) for node in chosen])
    for_arcs = [node for node in chosen if not caught[f"cut_{node}_spec"] or node in args.arcs]
    if for_arcs:
        caught |= fault_run(root, "arcs", [(f"cut_{node}_arcs", patches[node], CHECKS["arcs"]) for node in for_arcs])
    for row in rows:
        row["spec"] = caught[f"cut_{row['branch']}_spec"]
        row["arcs"] = caught.get(f"cut_{row['branch']}_arcs")

    text = table(rows)
    (root / OUT / "table.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
