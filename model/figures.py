"""Figures that ngspice prints as `name = value` lines."""
import math
import re

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class FigureError(ValueError):
    pass


def read_figures(text, wanted):
    """{name: float} for every wanted name; a missing, repeated-differently or garbled one fails."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise FigureError(f"{name}: not a number: {word!r}") from None
        if not math.isfinite(value):
            raise FigureError(f"{name}: {word}")
        if name in found and found[name] != value:
            raise FigureError(f"{name} is printed twice with different values")
        found[name] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise FigureError(f"no {', '.join(missing)} in the output")
    return found
