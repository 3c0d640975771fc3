"""Specify blocks for the cells' Verilog, taken from the typical Liberty."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import Group

HEADER = "// Generated specify block: orvote.views.specify from {}; the rest of this file is written by hand.\n"
HEADER_START = HEADER.split("{}")[0]

# the kit's reference point for a single delay figure
REFERENCE_SLEW = 0.0966
REFERENCE_LOAD = 0.039

SENSES = {"positive_unate", "negative_unate", "non_unate"}
OUTPUT_ARCS = {"combinational", "rising_edge"}
CONSTRAINTS = {"setup_rising": "setup", "hold_rising": "hold"}
RELEASES = {"recovery_rising": "recovery", "removal_rising": "removal"}

MODULE = re.compile(r"^[ \t]*module\s+(\w+)\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;", re.M | re.S)
ENDMODULE = re.compile(r"^[ \t]*endmodule\b", re.M)
SPECIFY = re.compile(r"^[ \t]*(?:end)?specify\b", re.M)
BLOCK = re.compile(r"\n\tspecify\n.*?\tendspecify\n(?=[ \t]*endmodule\b)", re.S)


class SpecifyError(Exception):
    pass


def text(value) -> str:
    return str(getattr(value, "value", value)).strip('"')


def ns(value: float) -> str:
    return f"{round(value, 4) + 0.0:.4f}"


def read_library(path: Path) -> Group:
    try:
        source = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpecifyError(f"cannot read the Liberty {path}: {error}") from None
    try:
        library = parse_liberty(source)
    except LibertyParserError as error:
        raise SpecifyError(f"cannot parse the Liberty {path}: {error}") from None
    if library.group_name != "library":
        raise SpecifyError(f"{path}: the top group is {library.group_name}, not library")
    unit = text(library.get("time_unit", ""))
    if unit != "1ns":
        raise SpecifyError(f"{path}: time_unit is '{unit}'; the Verilog is written in ns")
    return library


def values(arc: Group, name: str, where: str) -> np.ndarray:
    tables = arc.get_groups(name)
    if len(tables) != 1:
        raise SpecifyError(f"{where}: {len(tables)} {name} tables, one expected")
    try:
        return np.atleast_2d(tables[0].get_array("values"))
    except (TypeError, ValueError) as error:
        raise SpecifyError(f"{where}: {name} values unreadable: {error}") from None


def axis(library: Group, table: Group, number: int) -> list[float]:
    index = table.get(f"index_{number}")
    if index is None:
        templates = [group for kind in ("lu_table_template", "power_lut_template")
                     for group in library.get_groups(kind, table.args[0] if table.args else None)]
        index = templates[0].get(f"index_{number}") if templates else None
    if index is None:
        return []
    return [float(word) for word in text(index[0]).split(",")]


def reference(library: Group, arc: Group, name: str, where: str) -> float:
    """The table value at the kit's reference slew and load."""
    table_values = values(arc, name, where)
    table = arc.get_group(name)
    slews, loads = axis(library, table, 1), axis(library, table, 2)
    rows = [k for k, slew in enumerate(slews) if math.isclose(slew, REFERENCE_SLEW, rel_tol=1e-6)]
    columns = [k for k, load in enumerate(loads) if math.isclose(load, REFERENCE_LOAD, rel_tol=1e-6)]
    if not rows or not columns or table_values.shape != (len(slews), len(loads)):
        raise SpecifyError(f"{where}: {name} has no point at slew {REFERENCE_SLEW} ns, load {REFERENCE_LOAD} pF")
    return float(table_values[rows[0], columns[0]])


def first(arc: Group, names: tuple[str, ...], where: str) -> dict[str, float]:
    """The first value of each constraint table present (smallest slews)."""
    found = {name: float(values(arc, name, where)[0, 0]) for name in names if arc.get_groups(name)}
    if not found:
        raise SpecifyError(f"{where}: none of {', '.join(names)}")
    return found


def block(library: Group, cell: Group) -> str:
    name = cell.args[0]
    pins = {pin.args[0]: pin for pin in cell.get_groups("pin")}
    flops = cell.get_groups("ff")

    # group the arcs by kind
    paths: dict[tuple[str, str], list[Group]] = {}
    checks: dict[tuple[str, str], dict[str, Group]] = {}
    releases: dict[tuple[str, str], dict[str, Group]] = {}
    clears: dict[tuple[str, str], Group] = {}
    widths: dict[str, Group] = {}
    for pin_name, pin in pins.items():
        for arc in pin.get_groups("timing"):
            related = text(arc.get("related_pin", ""))
            kind = text(arc.get("timing_type", "combinational"))
            where = f"{name}: {related} -> {pin_name} ({kind})"
            if related not in pins:
                raise SpecifyError(f"{where}: related pin '{related}' is not a pin of the cell")
            if kind in OUTPUT_ARCS:
                paths.setdefault((related, pin_name), []).append(arc)
            elif kind in CONSTRAINTS and "when" not in arc:
                pair = checks.setdefault((related, pin_name), {})
                if CONSTRAINTS[kind] in pair:
                    raise SpecifyError(f"{where}: two {kind} arcs")
                pair[CONSTRAINTS[kind]] = arc
            elif kind in RELEASES and "when" not in arc:
                pair = releases.setdefault((related, pin_name), {})
                if RELEASES[kind] in pair:
                    raise SpecifyError(f"{where}: two {kind} arcs")
                pair[RELEASES[kind]] = arc
            elif kind == "clear" and "when" not in arc:
                if (related, pin_name) in clears:
                    raise SpecifyError(f"{where}: two clear arcs")
                clears[(related, pin_name)] = arc
            elif kind == "min_pulse_width" and "when" not in arc and related == pin_name:
                if pin_name in widths:
                    raise SpecifyError(f"{where}: two min_pulse_width arcs")
                widths[pin_name] = arc
            else:
                condition = f" when '{text(arc['when'])}'" if "when" in arc else ""
                raise SpecifyError(f"{where}{condition}: orvote.views.specify does not know this arc")

    lines = []

    # delay paths, one per pin pair from the arc without a when
    for (related, pin_name), arcs in paths.items():
        kinds = {text(arc.get("timing_type", "combinational")) for arc in arcs}
        where = f"{name}: {related} -> {pin_name} ({', '.join(sorted(kinds))})"
        plain = [arc for arc in arcs if "when" not in arc]
        if len(kinds) != 1 or len(plain) != 1:
            raise SpecifyError(f"{where}: {len(plain)} arcs without a when, one of one type expected")
        arc, kind = plain[0], kinds.pop()
        rise, fall = (reference(library, arc, table, where) for table in ("cell_rise", "cell_fall"))
        if kind == "combinational":
            sense = text(arc.get("timing_sense", ""))
            if sense not in SENSES:
                raise SpecifyError(f"{where}: timing_sense '{sense}' is not one of {', '.join(sorted(SENSES))}")
            lines.append(f"({related} => {pin_name}) = ({ns(rise)}, {ns(fall)});")
        else:
            lines.append(f"(posedge {related} => ({pin_name} {polarity(flops, related, pins[pin_name], where)})) "
                         f"= ({ns(rise)}, {ns(fall)});")

    # the clear: Q falls as the pin enters the level at which the ff group's clear holds
    for (related, pin_name), arc in clears.items():
        where = f"{name}: {related} -> {pin_name} (clear)"
        if arc.get_groups("cell_rise"):
            raise SpecifyError(f"{where}: has a cell_rise, but a clear only lets Q fall")
        fall = reference(library, arc, "cell_fall", where)
        edge = asserting(flops, related, where)
        lines.append(f"({edge} {related} => ({pin_name} +: 1'b0)) = ({ns(fall)}, {ns(fall)});")

    # setup and hold against the rising clock
    for (related, pin_name), pair in checks.items():
        where = f"{name}: {related} -> {pin_name}"
        if set(pair) != {"setup", "hold"}:
            raise SpecifyError(f"{where}: setup_rising and hold_rising come in pairs; found only {', '.join(pair)}")
        limits = {check: max(first(arc, ("rise_constraint", "fall_constraint"), f"{where} ({check})").values())
                  for check, arc in pair.items()}
        lines.append(f"$setuphold(posedge {related}, {pin_name}, {ns(limits['setup'])}, {ns(limits['hold'])});")

    # recovery and removal of the clear against the rising clock
    for (related, pin_name), pair in releases.items():
        where = f"{name}: {related} -> {pin_name}"
        if set(pair) != {"recovery", "removal"}:
            raise SpecifyError(f"{where}: recovery_rising and removal_rising come in pairs; "
                               f"found only {', '.join(pair)}")
        limits = {check: first(arc, ("rise_constraint",), f"{where} ({check})")["rise_constraint"]
                  for check, arc in pair.items()}
        release = "posedge" if asserting(flops, pin_name, where) == "negedge" else "negedge"
        lines.append(f"$recrem({release} {pin_name}, posedge {related}, {ns(limits['recovery'])}, "
                     f"{ns(limits['removal'])});")

    # least pulse widths; Yosys refuses $width in a specify block, so they sit behind `ifndef YOSYS
    width_lines = []
    for pin_name, arc in widths.items():
        where = f"{name}: {pin_name} (min_pulse_width)"
        limits = first(arc, ("rise_constraint", "fall_constraint"), where)
        for table, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
            if table in limits:
                if limits[table] < 0:
                    raise SpecifyError(f"{where}: negative {table} {limits[table]}")
                width_lines.append(f"$width({edge} {pin_name}, {ns(limits[table])});")

    body = "".join(f"\t\t{line}\n" for line in lines)
    if width_lines:
        body += "`ifndef YOSYS\n" + "".join(f"\t\t{line}\n" for line in width_lines) + "`endif\n"
    return "\n\tspecify\n" + body + "\tendspecify\n"


def asserting(flops: list[Group], pin: str, where: str) -> str:
    """The edge at which a pin enters the ff group's clear: negedge for !PIN, posedge for PIN."""
    if len(flops) != 1:
        raise SpecifyError(f"{where}: a clear needs exactly one ff group, found {len(flops)}")
    clear = text(flops[0].get("clear", "")).replace(" ", "")
    if clear == f"!{pin}":
        return "negedge"
    if clear == pin:
        return "posedge"
    raise SpecifyError(f"{where}: the ff group's clear is '{clear}', not {pin} or !{pin}")


def polarity(flops: list[Group], clock: str, pin: Group, where: str) -> str:
    """The data operator of an edge path: Q follows next_state through IQ, or its complement through IQN."""
    if len(flops) != 1:
        raise SpecifyError(f"{where}: a rising_edge arc needs exactly one ff group, found {len(flops)}")
    flop = flops[0]
    clocked_on, next_state = text(flop.get("clocked_on", "")), text(flop.get("next_state", ""))
    function = text(pin.get("function", ""))
    states = [text(arg) for arg in flop.args]
    if clocked_on != clock or not re.fullmatch(r"\w+", next_state):
        raise SpecifyError(f"{where}: ff clocked_on '{clocked_on}', next_state '{next_state}' "
                           f"is not a plain rising {clock} capturing one pin")
    if function == states[0]:
        return f"+: {next_state}"
    if len(states) > 1 and function == states[1]:
        return f"-: {next_state}"
    raise SpecifyError(f"{where}: function '{function}' is neither {' nor '.join(states)}")


def rewrite(source: str, specify: str, liberty: str, where: Path) -> str:
    if source.startswith(HEADER_START):
        source = source.split("\n", 1)[1] if "\n" in source else ""
        source = BLOCK.sub("", source, count=1)
    if SPECIFY.search(source):
        raise SpecifyError(f"{where}: has a specify block that orvote.views.specify did not write")
    ends = list(ENDMODULE.finditer(source))
    if len(ends) != 1:
        raise SpecifyError(f"{where}: {len(ends)} endmodule lines, one expected")
    at = ends[0].start()
    return HEADER.format(liberty) + source[:at] + specify + source[at:]


def module(source: str, where: Path) -> tuple[str, set[str]]:
    found = MODULE.findall(source)
    if len(found) != 1:
        raise SpecifyError(f"{where}: {len(found)} modules, one expected")
    name, ports = found[0]
    return name, {re.findall(r"\w+", port)[-1] for port in ports.split(",") if port.strip()}


def generate(liberty: str, verilog_dir: Path) -> dict[str, str]:
    """The new text of every verilog_dir/CELL.v, by cell name."""
    library = read_library(Path(liberty))
    cells = {cell.args[0]: cell for cell in library.get_groups("cell")}
    if not verilog_dir.is_dir():
        raise SpecifyError(f"no Verilog directory {verilog_dir}")
    files = {path.stem: path for path in sorted(verilog_dir.glob("*.v"))}

    missing = sorted(set(cells) - set(files))
    if missing:
        raise SpecifyError(f"cells of {liberty} without Verilog in {verilog_dir}: {', '.join(missing)}")

    texts = {}
    for stem, path in files.items():
        source = path.read_text()
        name, ports = module(source, path)
        if name != stem:
            raise SpecifyError(f"{path}: holds module {name}, not {stem}")
        if name not in cells:
            raise SpecifyError(f"{path}: module {name} has no cell in {liberty}")
        pins = {pin.args[0] for pin in cells[name].get_groups("pin")}
        if pins - ports:
            raise SpecifyError(f"{path}: pins {', '.join(sorted(pins - ports))} of the Liberty are not ports of {name}")
        texts[name] = rewrite(source, block(library, cells[name]), liberty, path)
    return texts


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m orvote.views.specify")
    parser.add_argument("liberty")
    parser.add_argument("verilog_dir", type=Path)
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)
    try:
        texts = generate(args.liberty, args.verilog_dir)
    except SpecifyError as error:
        raise SystemExit(f"{parser.prog}: {error}") from None

    out = args.out or args.verilog_dir
    out.mkdir(parents=True, exist_ok=True)
    for name, content in texts.items():
        path = out / f"{name}.v"
        path.write_text(content)
        print(f"{name}: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
