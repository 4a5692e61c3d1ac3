"""Capacitors and switches of mf_array, read from the netlist text that the benches simulate."""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

GROUND = "VSS"
FLYING = ("XC1", "XC2", "XC3", "XC4")
BOTTOM_PLATES = ("CM1", "CM2", "CM4")
ARRAY = "mf_array"
BOOT = "mf_array_boot"

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


class NetlistError(ValueError):
    pass


def spice_number(text, params=None):
    """A SPICE value: 2.4p, 39.95u, 1e-3, or a {expression} of numbers and params."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        return expression(text[1:-1], params or {})
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIX[match.group(2).lower()]
    return value


def expression(text, params):
    # only numbers, parameter names and + - * / ( ) are allowed
    names = {}
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|\d+\.?\d*(?:e[+-]?\d+)?[a-z]*|\.\d+|[-+*/()]|\S", text, re.I)
    pieces = []
    for token in tokens:
        if token in "+-*/()":
            pieces.append(token)
        elif token[0].isdigit() or token[0] == ".":
            pieces.append(repr(spice_number(token)))
        elif token.lower() in params:
            names[token.lower()] = params[token.lower()]
            pieces.append(token.lower())
        else:
            raise NetlistError(f"unknown name {token!r} in {{{text}}}")
    try:
        value = eval("".join(pieces), {"__builtins__": {}}, names)
    except (SyntaxError, ZeroDivisionError, TypeError) as error:
        raise NetlistError(f"cannot evaluate {{{text}}}: {error}") from error
    return float(value)


def logical_lines(text):
    """Lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    """{name: (ports, default params, body lines)} of every .subckt in the text."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            defaults = dict(parse_params(words[2:]))
            current = (words[1], ports, defaults, [])
        elif keyword == ".ends" and current:
            found[current[0]] = current[1:]
            current = None
        elif current:
            current[3].append(line)
    return found


def parse_params(words, params=None):
    pairs = []
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            pairs.append((key.lower(), value))
    return [(key, spice_number(value, params) if not value.startswith("{") else value)
            for key, value in pairs]


@dataclass(frozen=True)
class Capacitor:
    name: str
    a: str
    b: str
    farads: float = 0.0
    # a cap_cmim instance keeps its geometry, so that a bench can size it at the corner
    area_um: tuple = ()
    multiplier: int = 1


@dataclass(frozen=True)
class Switch:
    name: str
    kind: str
    a: str
    b: str
    line: int
    params: dict = field(default_factory=dict, compare=False)
    text: str = ""


@dataclass
class Array:
    capacitors: list
    switches: list
    # bootstrap bottom plates: {switch name: farads}, each on node A while its switch is closed
    boot_bottoms: dict

    def flying(self):
        return [cap for cap in self.capacitors if cap.name in FLYING]

    def sized(self, unit_farads):
        """A copy with every cap_cmim sized by unit_farads(w_um, l_um) times its multiplier."""
        capacitors = []
        for cap in self.capacitors:
            if cap.area_um:
                value = unit_farads(*cap.area_um) * cap.multiplier
                if not value > 0:
                    raise NetlistError(f"{cap.name}: capacitance {value} is not positive")
                cap = Capacitor(cap.name, cap.a, cap.b, value, cap.area_um, cap.multiplier)
            capacitors.append(cap)
        return Array(capacitors, list(self.switches), dict(self.boot_bottoms))


def nominal_mim(w_um, l_um):
    """cap_cmim at its nominal 1.5 fF/um2, without the perimeter term."""
    return 1.5e-15 * w_um * l_um


def line_number(node):
    match = re.fullmatch(r"L(\d+)", node, re.I)
    if not match:
        raise NetlistError(f"switch gate {node!r} is not a line L0 to L10")
    return int(match.group(1))


def read_array(text):
    """Capacitors and switches of mf_array in a netlist text (schematic or extracted cells file)."""
    cells = subcircuits(text)
    if ARRAY not in cells:
        raise NetlistError(f"no .subckt {ARRAY} in the netlist")
    _, _, body = cells[ARRAY]
    boot_defaults = cells[BOOT][1] if BOOT in cells else {}
    boot_body = cells[BOOT][2] if BOOT in cells else []
    capacitors, switches, bottoms = [], [], {}
    for line in body:
        words = line.split()
        name = words[0]
        head = name[0].upper()
        if head == "C":
            if len(words) < 4:
                raise NetlistError(f"capacitor line too short: {line!r}")
            value = spice_number(words[3])
            if not value > 0:
                raise NetlistError(f"{name}: capacitance {words[3]} is not positive")
            capacitors.append(Capacitor(name, words[1], words[2], value))
        elif head == "X" and "cap_cmim" in [word.lower() for word in words]:
            params = dict(parse_params(words[4:]))
            try:
                w_um, l_um = params["w"] * 1e6, params["l"] * 1e6
            except KeyError as error:
                raise NetlistError(f"{name}: cap_cmim without {error.args[0]}") from error
            multiplier = params.get("m", 1)
            if not (w_um > 0 and l_um > 0 and multiplier > 0) or multiplier != int(multiplier):
                raise NetlistError(f"{name}: bad cap_cmim geometry in {line!r}")
            capacitors.append(Capacitor(name, words[1], words[2], 0.0, (w_um, l_um), int(multiplier)))
        elif head == "X" and words[5:6] and words[5].lower() == "sg13_hv_nmos":
            drain, gate, source = words[1:4]
            params = dict(parse_params(words[6:]))
            switches.append(Switch(name, "nmos", source, drain, line_number(gate), params, line))
        elif head == "X" and BOOT in words:
            position = words.index(BOOT)
            node_a, node_b, on = words[1:4]
            params = dict(boot_defaults)
            params.update(parse_params(words[position + 1:]))
            switches.append(Switch(name, "boot", node_a, node_b, line_number(on), params, line))
            bottoms[name] = boot_bottom(boot_body, params, name)
    names = {cap.name for cap in capacitors}
    missing = [name for name in FLYING + BOTTOM_PLATES if name not in names]
    if missing:
        raise NetlistError(f"{ARRAY} lacks {', '.join(missing)}")
    if not switches:
        raise NetlistError(f"{ARRAY} has no switches")
    return Array(capacitors, switches, bottoms)


def boot_bottom(body, params, name):
    for line in body:
        words = line.split()
        if words[0].upper() == "CBOT":
            value = spice_number(words[3], params)
            if not value > 0 or not math.isfinite(value):
                raise NetlistError(f"{name}: CBOT is {value}")
            return value
    raise NetlistError(f"{BOOT} has no CBOT for {name}")


def read_array_file(path):
    return read_array(Path(path).read_text())
