"""Liberty from the characteriser's results, written through liberty-parser."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from orvote import kit
from orvote.char.decks import Grid
from orvote.char.spice import Corner

DELAY_TEMPLATE = "delay_7x7"
POWER_TEMPLATE = "power_7x7"
PASSIVE_TEMPLATE = "passive_7"
CONSTRAINT_TEMPLATE = "constraint_2x2"
PULSE_TEMPLATE = "pulse_2"
# Liberty's own template of a single value
SCALAR = "scalar"

# library attributes taken from the kit's typical Liberty, so units and thresholds agree
KIT_ATTRIBUTES = [
    "delay_model", "capacitive_load_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit", "time_unit", "voltage_unit", "default_cell_leakage_power",
    "default_fanout_load", "default_inout_pin_cap", "default_input_pin_cap",
    "default_leakage_power_density", "default_max_capacitance", "default_max_fanout",
    "default_max_transition", "default_output_pin_cap", "input_threshold_pct_fall",
    "input_threshold_pct_rise", "output_threshold_pct_fall", "output_threshold_pct_rise",
    "slew_derate_from_library", "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
]


class LibertyError(Exception):
    pass


def kit_header(path: Path | None = None) -> Group:
    """The library group of the kit's typical Liberty, without its cells."""
    path = path or kit.stdcell("typ")
    text = path.read_text()
    try:
        start = text.index("library (")
        end = text.index("  cell (", start)
    except ValueError:
        raise LibertyError(f"{path}: no library header before the first cell") from None
    return parse_liberty(text[start:end] + "}\n")


def numbers(value) -> list[float]:
    if isinstance(value, list):
        value = value[0]
    return [float(word) for word in str(value).strip('"').split(",")]


def kit_grid(header: Group) -> Grid:
    """The kit's 7 by 7 delay index: input slews and output loads."""
    for group in header.get_groups("lu_table_template"):
        if group["variable_1"] == "input_net_transition" and \
                group["variable_2"] == "total_output_net_capacitance":
            slews, loads = numbers(group["index_1"]), numbers(group["index_2"])
            if len(slews) == 7 and len(loads) == 7:
                return Grid(slews, loads)
    raise LibertyError("the kit's Liberty has no 7 by 7 delay template")


def lef_area(path: Path) -> float:
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.MULTILINE)
    if not match:
        raise LibertyError(f"{path}: no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 4)


@dataclass
class Table:
    template: str
    values: np.ndarray
    index: list[list[float]]


@dataclass
class Timing:
    related_pin: str
    timing_type: str
    tables: dict[str, Table]
    timing_sense: str | None = None
    when: str | None = None


@dataclass
class Power:
    rise: Table
    fall: Table
    related_pin: str | None = None
    when: str | None = None


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: tuple[float, float] | None = None     # rise, fall in pF
    function: str | None = None
    clock: bool = False
    timing: list[Timing] = field(default_factory=list)
    power: list[Power] = field(default_factory=list)


@dataclass
class Cell:
    name: str
    area: float
    leakage: dict[str, float]
    pins: list[Pin]
    flop: tuple[str, str] | None = None   # clocked_on, next_state
    clear: str | None = None               # the ff group's clear, such as !RN


def number(value: float) -> str:
    return f"{value:.6g}"


def row(values) -> EscapedString:
    return EscapedString(", ".join(number(v) for v in values))


def table_group(name: str, table: Table) -> Group:
    group = Group(name, [table.template])
    for k, index in enumerate(table.index, start=1):
        group.attributes.append(Attribute(f"index_{k}", [row(index)]))
    values = np.atleast_2d(table.values)
    group.attributes.append(Attribute("values", [row(r) for r in values]))
    return group


def quoted(text: str) -> EscapedString:
    return EscapedString(text)


def pin_group(pin: Pin) -> Group:
    group = Group("pin", [pin.name])
    group.attributes.append(Attribute("direction", pin.direction))
    if pin.clock:
        group.attributes.append(Attribute("clock", "true"))
    if pin.function:
        group.attributes.append(Attribute("function", quoted(pin.function)))
    if pin.direction == "output":
        group.attributes += [Attribute("min_capacitance", 0.001), Attribute("max_capacitance", 0.3)]
    if pin.capacitance:
        rise, fall = pin.capacitance
        group.attributes += [Attribute("max_transition", 2.5074),
                             Attribute("capacitance", number((rise + fall) / 2)),
                             Attribute("rise_capacitance", number(rise)),
                             Attribute("fall_capacitance", number(fall))]
    for timing in pin.timing:
        sub = Group("timing", [])
        sub.attributes.append(Attribute("related_pin", quoted(timing.related_pin)))
        if timing.timing_sense:
            sub.attributes.append(Attribute("timing_sense", timing.timing_sense))
        sub.attributes.append(Attribute("timing_type", timing.timing_type))
        if timing.when:
            sub.attributes.append(Attribute("when", quoted(timing.when)))
        sub.groups += [table_group(name, table) for name, table in timing.tables.items()]
        group.groups.append(sub)
    for power in pin.power:
        sub = Group("internal_power", [])
        if power.related_pin:
            sub.attributes.append(Attribute("related_pin", quoted(power.related_pin)))
        if power.when:
            sub.attributes.append(Attribute("when", quoted(power.when)))
        sub.groups += [table_group("rise_power", power.rise), table_group("fall_power", power.fall)]
        group.groups.append(sub)
    return group


def cell_group(cell: Cell) -> Group:
    group = Group("cell", [cell.name])
    group.attributes.append(Attribute("area", number(cell.area)))
    group.attributes.append(Attribute("cell_leakage_power",
                                      number(sum(cell.leakage.values()) / len(cell.leakage))))
    for when, value in cell.leakage.items():
        group.groups.append(Group("leakage_power", [], [Attribute("value", number(value)),
                                                         Attribute("when", quoted(when))]))
    if cell.flop:
        clocked_on, next_state = cell.flop
        attributes = [Attribute("clocked_on", quoted(clocked_on)), Attribute("next_state", quoted(next_state))]
        if cell.clear:
            attributes.append(Attribute("clear", quoted(cell.clear)))
        group.groups.append(Group("ff", ["IQ", "IQN"], attributes))
    group.groups += [pin_group(pin) for pin in cell.pins]
    return group


def library(name: str, corner: Corner, header: Group, grid: Grid, cells: list[Cell]) -> Group:
    lib = Group("library", [name])
    for key in KIT_ATTRIBUTES:
        value = header.get_attribute(key)
        if value is None:
            raise LibertyError(f"the kit's Liberty has no {key}")
        lib.attributes.append(Attribute(key, value))
    lib.attributes += [Attribute("nom_process", 1), Attribute("nom_temperature", corner.temp),
                       Attribute("nom_voltage", corner.vdd),
                       Attribute("default_operating_conditions", name)]
    lib.groups.append(Group("operating_conditions", [name],
                            [Attribute("process", 1), Attribute("temperature", corner.temp),
                             Attribute("voltage", corner.vdd)]))
    ends = [grid.slews[0], grid.slews[-1]]
    templates = [
        ("lu_table_template", DELAY_TEMPLATE,
         [("input_net_transition", grid.slews), ("total_output_net_capacitance", grid.loads)]),
        ("power_lut_template", POWER_TEMPLATE,
         [("input_transition_time", grid.slews), ("total_output_net_capacitance", grid.loads)]),
        ("power_lut_template", PASSIVE_TEMPLATE, [("input_transition_time", grid.slews)]),
        ("lu_table_template", CONSTRAINT_TEMPLATE,
         [("constrained_pin_transition", ends), ("related_pin_transition", ends)]),
        ("lu_table_template", PULSE_TEMPLATE, [("constrained_pin_transition", ends)]),
    ]
    for kind, template, variables in templates:
        group = Group(kind, [template])
        for k, (variable, index) in enumerate(variables, start=1):
            group.attributes.append(Attribute(f"variable_{k}", variable))
        for k, (variable, index) in enumerate(variables, start=1):
            group.attributes.append(Attribute(f"index_{k}", [row(index)]))
        lib.groups.append(group)
    lib.groups += [cell_group(cell) for cell in cells]
    return lib


def write(path: Path, lib: Group, generator: str):
    path.parent.mkdir(parents=True, exist_ok=True)
    text = f"/* Generated by {generator}; do not edit. */\n{lib}\n"
    parse_liberty(text)
    path.write_text(text)
