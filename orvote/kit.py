"""Paths, layers and rule values of the IHP SG13G2 kit, read from the kit itself."""

import json
import os
import re
from functools import cache
from pathlib import Path


class KitError(Exception):
    pass


def root() -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    path = Path(pdk_root) / "ihp-sg13g2"
    if not path.is_dir():
        raise KitError(f"no ihp-sg13g2 kit under PDK_ROOT ({path})")
    return path


def stdcell(kind: str) -> Path:
    """A file of the kit's sg13g2_stdcell library: gds, lef, tech_lef, cdl, spice, verilog, udp or a Liberty corner."""
    base = root() / "libs.ref" / "sg13g2_stdcell"
    names = {
        "gds": "gds/sg13g2_stdcell.gds",
        "lef": "lef/sg13g2_stdcell.lef",
        "tech_lef": "lef/sg13g2_tech.lef",
        "cdl": "cdl/sg13g2_stdcell.cdl",
        "spice": "spice/sg13g2_stdcell.spice",
        "verilog": "verilog/sg13g2_stdcell.v",
        "udp": "verilog/sg13g2_udp.v",
        "typ": "lib/sg13g2_stdcell_typ_1p20V_25C.lib",
        "slow": "lib/sg13g2_stdcell_slow_1p08V_125C.lib",
    }
    path = base / names[kind]
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


def rule_table_path() -> Path:
    return root() / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def layer_properties_path() -> Path:
    return root() / "libs.tech/klayout/tech/sg13g2.lyp"


@cache
def rules() -> dict[str, float]:
    """The kit's DRC values by rule name, with the dot as in the manual (Gat.c, Cnt.a)."""
    path = rule_table_path()
    if not path.is_file():
        raise KitError(f"kit rule table missing: {path}")
    table = json.loads(path.read_text())["drc_rules"]
    return {name.replace("_", ".", 1): value for name, value in table.items()}


def rule(name: str) -> float:
    table = rules()
    if name not in table:
        raise KitError(f"rule {name} is not in the kit's table")
    value = table[name]
    if not isinstance(value, (int, float)):
        raise KitError(f"rule {name} has no numeric value ({value!r})")
    return float(value)


@cache
def layers() -> dict[str, tuple[int, int]]:
    """GDS layer and datatype by the kit's name, such as 'Metal1.pin' or 'GatPoly.drawing'."""
    path = layer_properties_path()
    if not path.is_file():
        raise KitError(f"kit layer properties missing: {path}")
    found = {}
    for block in re.findall(r"<properties>(.*?)</properties>", path.read_text(), re.S):
        name = re.search(r"<name>(.*?)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)", block)
        if name and source:
            found[name.group(1)] = (int(source.group(1)), int(source.group(2)))
    return found


def layer(name: str) -> tuple[int, int]:
    """A layer by purpose name; a bare name means its drawing purpose."""
    if "." not in name:
        name += ".drawing"
    table = layers()
    if name not in table:
        raise KitError(f"layer {name} is not in the kit's layer properties")
    return table[name]
