"""Figures that a bench deck prints as 'name = number'."""

import math
import re

from orvote.char.spice import SimError

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)$")


def read(log: str, names: list[str]) -> dict[str, float]:
    """Each name printed exactly once as 'name = number', finite."""
    prefixes = tuple({name.split("_")[0] + "_" for name in names if "_" in name})
    found = {}
    for line in log.splitlines():
        words = line.strip()
        head = re.split(r"[\s=]", words, maxsplit=1)[0]
        if head not in names and not (prefixes and head.startswith(prefixes)):
            continue
        match = FIGURE.match(words)
        if not match or match.group(1) not in names:
            raise SimError(f"figure line unreadable: {words}")
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise SimError(f"figure line unreadable: {words}") from None
        if not math.isfinite(value):
            raise SimError(f"figure line unreadable: {words}")
        if name in found:
            raise SimError(f"{name} printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimError(f"the bench printed no {', '.join(missing)}")
    return found
