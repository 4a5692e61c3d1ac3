#!/usr/bin/env python3
"""Worst voltage across any pair of MOS terminals over a transient, from a deck's raw file."""
import argparse
import math
import operator
import os
import re
import sys
from array import array
from pathlib import Path

# The kit's process specification (SG13G2 Process Specification, Process Control Parameters,
# NMOS, PMOS, HV-NMOS and HV-PMOS specifications) rates LV VGS to 1.65 V and HV VGS to 3.3 V
# at the rated lengths. We hold every pair of terminals to the same figure.
MOS = {
    "sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv",
    "sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv",
}
KIT_OTHERS = {
    "cap_cmim", "cap_rfcmim", "rppd", "rhigh", "rsil", "npn13g2", "npn13g2l", "npn13g2v",
    "pnpmpa", "dantenna", "dpantenna", "sg13_hv_svaricap", "schottky_nbl1", "bondpad",
}
PAIRS = (("gate-source", 1, 2), ("gate-drain", 1, 0), ("drain-source", 0, 2))
GROUND = {"0", "gnd"}


class SoaError(Exception):
    pass


def logical_lines(text):
    """Joins continuation lines and drops comments."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SoaError(f"continuation without a line: {raw!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def netlist_texts(path, folder, seen=None):
    """Returns the text of a netlist and of the files it includes, kit models left out."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    text = path.read_text(errors="replace")
    texts = [text]
    root = os.environ.get("ROOT", os.getcwd())
    for line in logical_lines(text):
        words = line.split(None, 1)
        if words[0].lower() != ".include" or len(words) < 2:
            continue
        name = words[1].strip().strip("'\"").replace("$ROOT", root)
        if "/libs.tech/ngspice/models/" in name:
            continue
        candidates = [Path(name)] if Path(name).is_absolute() else \
            [path.parent / name, Path(folder) / name, Path(root) / name, Path.cwd() / name]
        found = next((candidate for candidate in candidates if candidate.is_file()), None)
        if found is None:
            raise SoaError(f"{path.name}: included file {name} not found")
        texts += netlist_texts(found, folder, seen)
    return texts


def read_netlist(texts):
    """Returns (subcircuits by name, top-level instance lines) from deck and cell texts."""
    subcircuits = {}
    top = []
    for text in texts:
        current = None
        in_control = False
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".control":
                in_control = True
            elif keyword == ".endc":
                in_control = False
            elif in_control:
                continue
            elif keyword == ".subckt":
                if current is not None:
                    raise SoaError(f"nested .subckt {words[1]}")
                ports = [word.lower() for word in words[2:] if "=" not in word]
                current = {"ports": ports, "lines": []}
                subcircuits[words[1].lower()] = current
            elif keyword == ".ends":
                if current is None:
                    raise SoaError(".ends without .subckt")
                current = None
            elif keyword.startswith("x"):
                (current["lines"] if current is not None else top).append(words)
        if current is not None:
            raise SoaError("a .subckt has no .ends")
    return subcircuits, top


def instance_parts(words):
    """Splits an X line into (name, nodes, subcircuit name)."""
    plain = []
    for word in words[1:]:
        if "=" in word:
            break
        plain.append(word.lower())
    if len(plain) < 2:
        raise SoaError(f"instance {words[0]} has no subcircuit name")
    return words[0].lower(), plain[:-1], plain[-1]


def flatten(subcircuits, top, scope=None):
    """Returns (path, model, kind, [drain, gate, source] net names) for every MOS device."""
    devices = []

    def net(name, prefix, mapping):
        if name in GROUND:
            return "0"
        if name in mapping:
            return mapping[name]
        return prefix + name

    def walk(lines, prefix, mapping, depth):
        if depth > 50:
            raise SoaError("subcircuits nest more than 50 deep")
        for words in lines:
            name, nodes, model = instance_parts(words)
            nets = [net(node, prefix, mapping) for node in nodes]
            if model in MOS:
                if len(nets) != 4:
                    raise SoaError(f"{prefix}{name}: {model} needs 4 nodes, has {len(nets)}")
                devices.append((prefix + name, model, MOS[model], nets[:3]))
            elif model in subcircuits:
                ports = subcircuits[model]["ports"]
                if len(ports) != len(nets):
                    raise SoaError(f"{prefix}{name}: {model} has {len(ports)} ports, given {len(nets)}")
                walk(subcircuits[model]["lines"], prefix + name + ".", dict(zip(ports, nets)), depth + 1)
            elif model not in KIT_OTHERS:
                raise SoaError(f"{prefix}{name}: subcircuit {model} is not defined")

    chosen = top
    if scope:
        wanted = {name.lower() for name in scope}
        chosen = [words for words in top if words[0].lower() in wanted]
        missing = wanted - {words[0].lower() for words in chosen}
        if missing:
            raise SoaError("no top-level instance " + ", ".join(sorted(missing)))
    walk(chosen, "", {}, 0)
    return devices


def read_raw(path):
    """Reads an ngspice raw file (binary or ascii, real) into {name: array}."""
    data = Path(path).read_bytes()
    names = []
    points = count = None
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise SoaError(f"{path}: no data section")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Flags:") and "complex" in line:
            raise SoaError(f"{path}: complex data")
        elif line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            if count is None:
                raise SoaError(f"{path}: variables before their count")
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 2:
                    raise SoaError(f"{path}: garbled variable line")
                names.append(fields[1].lower())
        elif line.startswith("Binary:") or line.startswith("Values:"):
            break
    if not names or points is None or points < 2:
        raise SoaError(f"{path}: no variables or fewer than two points")
    if line.startswith("Binary:"):
        size = min(points * count * 8, (len(data) - position) // 8 * 8)
        values = array("d")
        values.frombytes(memoryview(data)[position:position + size])
        del data
        if sys.byteorder != "little":
            values.byteswap()
    else:
        numbers = data[position:].decode("latin-1").split()
        try:
            values = array("d", (float(word) for k, word in enumerate(numbers) if k % (count + 1)))
        except ValueError as error:
            raise SoaError(f"{path}: {error}") from None
    if len(values) != points * count:
        raise SoaError(f"{path}: {len(values)} values for {points} points of {count} variables")
    if any(map(math.isnan, values)):
        raise SoaError(f"{path}: the run left NaN values")
    vectors = {}
    for column, name in enumerate(names):
        name = re.sub(r"^v\((.*)\)$", r"\1", name)
        vectors[name] = values[column::count]
    if "time" not in vectors:
        raise SoaError(f"{path}: no time vector")
    return vectors


def largest_difference(first, second):
    """Returns the largest |first - second| over the run and the index where it falls."""
    rising = max(map(operator.sub, first, second))
    falling = max(map(operator.sub, second, first))
    target, sign = (rising, 1) if rising >= falling else (falling, -1)
    for index, pair in enumerate(zip(first, second)):
        if sign * (pair[0] - pair[1]) == target:
            return target, index
    raise SoaError("lost the largest difference")


def worst_stress(devices, vectors):
    """Returns {kind: (volts, path, model, pair, time)} over the devices, failing on a missing node."""
    time = vectors["time"]
    missing = sorted({net for _, _, _, nets in devices for net in nets
                      if net != "0" and net not in vectors})
    if missing:
        raise SoaError(f"{len(missing)} device nodes were not saved: " + " ".join(missing[:12]))
    vectors = dict(vectors, **{"0": array("d", bytes(8 * len(time)))})

    # Devices share many node pairs, so each pair is reduced once.
    reduced = {}
    worst = {}
    for path, model, kind, nets in devices:
        for pair, first, second in PAIRS:
            key = tuple(sorted((nets[first], nets[second])))
            if key not in reduced:
                reduced[key] = max(max(map(operator.sub, vectors[key[0]], vectors[key[1]])),
                                   max(map(operator.sub, vectors[key[1]], vectors[key[0]])))
            if kind not in worst or reduced[key] > worst[kind][0]:
                worst[kind] = (reduced[key], path, model, pair, key)
    for kind, (volts, path, model, pair, key) in worst.items():
        _, index = largest_difference(vectors[key[0]], vectors[key[1]])
        worst[kind] = (volts, path, model, pair, time[index])
    return worst


def saved_nets(devices):
    return sorted({net for _, _, _, nets in devices for net in nets if net != "0"})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("instances", nargs="*", help="top-level instances to check (default: all)")
    parser.add_argument("--raw", default="soa.raw", help="raw file that the deck wrote")
    parser.add_argument("--name", default="soa", help="figures print as NAME_hv_v and NAME_lv_v")
    parser.add_argument("--saves", action="store_true",
                        help="print .save lines for the nodes that the check needs, and stop")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    try:
        for name in ("run.sp", "cells.spice"):
            if not (folder / name).is_file():
                raise SoaError(f"no {folder / name}")
        seen = set()
        texts = netlist_texts(folder / "run.sp", folder, seen)
        texts += netlist_texts(folder / "cells.spice", folder, seen)
        devices = flatten(*read_netlist(texts), scope=args.instances)
        if not devices:
            raise SoaError("no sg13_hv or sg13_lv device in the checked instances")
        if args.saves:
            nets = saved_nets(devices)
            for start in range(0, len(nets), 8):
                print(".save " + " ".join(f"v({net})" for net in nets[start:start + 8]))
            return 0
        raw = folder / args.raw
        if not raw.is_file():
            raise SoaError(f"no {raw}")
        vectors = read_raw(raw)
        worst = worst_stress(devices, vectors)
    except (SoaError, OSError, ValueError) as error:
        print(f"soa: {error}", file=sys.stderr)
        return 1

    points = len(next(iter(vectors.values())))
    print(f"{args.name} checked {len(devices)} devices against {len(vectors) - 1} saved vectors of {points} points")
    for kind in ("hv", "lv"):
        if kind in worst:
            volts, path, model, pair, when = worst[kind]
            print(f"{args.name}_{kind}_v = {volts:.4f}")
            print(f"{args.name} worst {kind}: {path} ({model}) {pair} {volts:.3f} V at {when * 1e6:.4f} us")
        else:
            print(f"{args.name} has no sg13_{kind} device")
    return 0


if __name__ == "__main__":
    sys.exit(main())
