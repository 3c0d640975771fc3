"""ngspice decks, runs and their output for the characteriser."""

import os
import re
import shutil
import subprocess
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from orvote import kit


class SimError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    def header(self) -> list[str]:
        """Model lines as signoff's own decks carry them for this corner."""
        models = kit.root() / "libs.tech/ngspice/models"
        return [
            f".lib {models}/cornerMOSlv.lib mos_{self.process}",
            f".lib {models}/cornerMOShv.lib mos_{self.process}",
            f".lib {models}/cornerRES.lib res_{self.res}",
            f".lib {models}/cornerCAP.lib cap_{self.cap}",
            f".lib {models}/cornerHBT.lib hbt_{self.hbt}",
            f".lib {models}/cornerDIO.lib dio_{self.process}",
            f".include {models}/sg13g2_bondpad.lib",
            f".temp {self.temp:g}",
            f".param vdd={self.vdd:g}",
        ]


def corners(limits: Path) -> dict[str, Corner]:
    """The corners of the specification, by name."""
    if not limits.is_file():
        raise SimError(f"no specification at {limits}")
    spec = tomllib.loads(limits.read_text())
    found = {}
    for entry in spec.get("corner", []):
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                      float(entry["temp"]), entry.get("res", "typ"),
                                      entry.get("cap", "typ"), entry.get("hbt", "typ"))
    if not found:
        raise SimError(f"{limits} names no corner")
    return found


@dataclass(frozen=True)
class Netlist:
    cell: str
    path: Path
    ports: list[str]
    nets: list[str]


def read_netlist(path: Path) -> Netlist:
    """Ports and device nets of the one subcircuit in an extracted netlist."""
    if not path.is_file():
        raise SimError(f"no extracted netlist at {path}; run signoff extract first")
    cell, ports, nets = None, [], set()
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            if cell is not None:
                raise SimError(f"{path}: more than one subcircuit")
            cell, ports = words[1], words[2:]
        elif words[0][0] in "Xx" and cell is not None:
            nets.update(words[1:5])
    if cell is None or not ports:
        raise SimError(f"{path}: no subcircuit with ports")
    inner = sorted(net for net in nets if net not in ports)
    return Netlist(cell, path.resolve(), ports, inner)


def spiceinit() -> str:
    """The kit's .spiceinit with one solver thread."""
    path = kit.root() / "libs.tech/ngspice/.spiceinit"
    if not path.is_file():
        raise SimError(f"kit file missing: {path}")
    return path.read_text().rstrip("\n") + "\nset num_threads=1\n"


OPTIONS = ".option klu method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16 trtol=1"


def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise SimError(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimError(f"{path.name} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimError(f"{path.name}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimError(f"{path.name}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise SimError(f"{path.name}: a value is not finite")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


ECHO = re.compile(r"^@(\w+)((?:\s+\S+)*)\s*$")


def echoed(log: str, key: str) -> list[list[str]]:
    """The words after '@key' on each line that a deck echoed."""
    rows = []
    for line in log.splitlines():
        match = ECHO.match(line.strip())
        if match and match.group(1) == key:
            rows.append(match.group(2).split())
    return rows


def read_leakage(log: str, names: list[str]) -> dict[str, float]:
    found = {}
    for words in echoed(log, "leak"):
        if len(words) != 2:
            raise SimError(f"leakage line unreadable: {' '.join(words)}")
        try:
            found[names[int(words[0])]] = float(words[1]) * 1e12
        except (ValueError, IndexError):
            raise SimError(f"leakage line unreadable: {' '.join(words)}") from None
    if len(found) != len(names):
        raise SimError(f"leakage printed for {len(found)} of {len(names)} states")
    return found


def batch(folder: Path, deck: str) -> str:
    """Run one deck in folder with ngspice in batch mode; returns its log. Any ngspice error fails."""
    # the kit's .spiceinit finds its models through PDK_ROOT and PDK
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.root().parent))
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{Path(deck).stem}.log").write_text(log)
    if result.returncode != 0:
        raise SimError(f"ngspice failed on {folder / deck} (exit {result.returncode})")
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "rror(s)" not in line:
            raise SimError(f"{folder / deck}: {line.strip()}")
    return log


class Pool:
    """ngspice in batch, one thread each, on a pool of workers that each own a run folder."""

    def __init__(self, folder: Path, workers: int | None = None):
        self.folder = folder
        self.workers = workers or len(os.sched_getaffinity(0))
        self.runs = {}
        self.lock = threading.Lock()
        self.local = threading.local()
        self.count = 0
        if not shutil.which("ngspice"):
            raise SimError("ngspice is not on PATH")
        self.init = spiceinit()

    def _run_folder(self) -> Path:
        if not hasattr(self.local, "folder"):
            with self.lock:
                self.count += 1
                self.local.folder = self.folder / f"w{self.count}"
            self.local.folder.mkdir(parents=True, exist_ok=True)
            (self.local.folder / ".spiceinit").write_text(self.init)
        return self.local.folder

    def run(self, name: str, deck: str, tally: str, analyses: int) -> tuple[Path, str]:
        """Run one deck; returns its run folder and log. Any ngspice error fails."""
        folder = self._run_folder()
        for old in folder.glob(f"{name}.*"):
            old.unlink()
        (folder / f"{name}.sp").write_text(deck)
        started = time.monotonic()
        try:
            log = batch(folder, f"{name}.sp")
        finally:
            self.tally(tally, 1, analyses, time.monotonic() - started)
        return folder, log

    def tally(self, key: str, runs: int, analyses: int, seconds: float = 0.0):
        with self.lock:
            old = self.runs.get(key, (0, 0, 0.0))
            self.runs[key] = (old[0] + runs, old[1] + analyses, old[2] + seconds)

    def map(self, function, jobs):
        with ThreadPoolExecutor(self.workers) as executor:
            return list(executor.map(function, jobs))
