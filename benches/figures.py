"""Figures printed by ngspice as 'name = number' lines."""

import math
import re

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class FigureError(Exception):
    pass


def read_figures(text, names):
    """The last value printed under each name; a missing name or a value that is no number fails."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise FigureError(f"{match.group(1)}: not a number: {match.group(2)!r}") from error
            if not math.isfinite(value):
                raise FigureError(f"{match.group(1)}: value is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError("not printed: " + ", ".join(missing))
    return found
