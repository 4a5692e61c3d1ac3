"""Finds sg13_hv devices drawn shorter than the length the kit rates for 3.3 V."""
import re
from pathlib import Path

RATED_UM = {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.5}
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}


def logical_lines(text):
    """Joins SPICE continuation lines and drops comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def length_um(value):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([unm]?)", value.strip().lower())
    if not match:
        raise ValueError(f"length {value!r} is not a number")
    number = float(match.group(1))
    if not match.group(2) and number < 1e-3:
        return number * 1e6
    return number * SCALE[match.group(2)]


def short_devices(text, source="netlist"):
    """Returns (source, instance, model, l in um) for each sg13_hv device below its rated length."""
    found = []
    for line in logical_lines(text):
        words = line.split()
        models = [word for word in words if word.lower() in RATED_UM]
        if not models or not words[0].lower().startswith("x"):
            continue
        model = models[0].lower()
        lengths = [word.split("=", 1)[1] for word in words if word.lower().startswith("l=")]
        if len(lengths) != 1:
            raise ValueError(f"{source}: {words[0]} has no single l=")
        length = length_um(lengths[0])
        if length < RATED_UM[model] - 1e-9:
            found.append((source, words[0], model, length))
    return found


def project_short_devices(root):
    found = []
    for path in sorted(Path(root, "ip").glob("*.spice")):
        found += short_devices(path.read_text(), path.name)
    return found
