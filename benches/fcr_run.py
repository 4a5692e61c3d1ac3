#!/usr/bin/env python3
"""Runs a whole-circuit bench from its corner's own operating point: a probe flip, then the measured run."""
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import soa
from spiceinit import write_spiceinit

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
START = re.compile(r"^start\s+(.*)$")
START_KEYS = ("eta_a", "iovh", "cap1", "cap2", "cap3", "cap4")
PRINTED = ("pout_uw", "vrect_v", "vrect_drift_pct", "flips_a", "flips_b", "flips_done", "flips_per_cycle",
           "overhead_uw", "overhead_vdda_uw", "overhead_vhv_uw", "eta_f", "eta_eff", "dq_flip_pc")
PROBE_PRINTED = ("probe_eta_done", "probe_eta_a", "probe_iovh_ua", "vr_start")

PROBE_RUN = """
.control
set num_threads=1
* XSPICE cuts trtol to 1 for the whole circuit, which quadruples its steps
set xtrtol=7
save v(vrect) v(va) v(vb) i(vhv_meter) v(xdut.done)
save v(xdut.xarray.p1) v(xdut.xarray.p2) v(xdut.xarray.p3) v(xdut.xarray.p4)
save v(xdut.xarray.m1) v(xdut.xarray.m2) v(xdut.xarray.m4)
let t_probe = lead + flip_time + 0.6u
tran 2n $&t_probe 0 $&maxstep
.endc
.include {root}/benches/fcr_probe.inc
"""

MEASURED_RUN = """
.control
set num_threads=1
set xtrtol=7
save v(vrect) v(va) v(vb) i(vhv_meter) i(vdda) v(vdda) v(xdut.done) v(xdut.reqa) v(xdut.reqb)
{saves}
tran 2n $&t_stop 0 $&maxstep
wrdata flips.txt v(xdut.reqa) v(xdut.reqb) v(xdut.done)
write soa.raw
.endc
.include {root}/{measure}
"""


class RunError(RuntimeError):
    pass


def bench_text(path):
    """Title and the lines of a bench file that fcr_whole.inc does not hold (parameters, bench parts)."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].startswith("."):
        raise RunError(f"{path}: the first line must be the bench's title")
    body = [line for line in lines[1:] if line.strip() and not line.lstrip().startswith("*")]
    for line in body:
        if re.match(r"\.(control|endc|include|lib|tran|end\b)", line, re.I):
            raise RunError(f"{path}: the runner writes the analysis and includes, found {line!r}")
    return lines[0], body


def parse_start(text):
    """The start line of a probe run as {name: value}; every key must be there once."""
    found = [match.group(1) for match in map(START.match, text.splitlines()) if match]
    if len(found) != 1:
        raise RunError(f"the probe printed {len(found)} start lines, expected one")
    values = {}
    for word in found[0].split():
        name, _, value = word.partition("=")
        try:
            values[name] = float(value)
        except ValueError as error:
            raise RunError(f"start value {word!r} is not a number") from error
        if not math.isfinite(values[name]):
            raise RunError(f"start value {word!r} is not finite")
    missing = [key for key in START_KEYS if key not in values]
    if missing:
        raise RunError(f"the probe gave no {', '.join(missing)}")
    return values


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def rising_edges(path, threshold=0.6):
    """Rising-edge times of each column of an ngspice wrdata file, as {column index: [seconds]}."""
    edges, previous = {}, None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            numbers = [float(word) for word in words]
        except ValueError as error:
            raise RunError(f"{path}: {error}") from error
        if len(numbers) % 2 or (previous is not None and len(numbers) != len(previous)):
            raise RunError(f"{path}: a line has {len(numbers)} columns")
        if previous is not None:
            for column in range(1, len(numbers), 2):
                before, now = previous[column] - threshold, numbers[column] - threshold
                if before < 0 <= now:
                    fraction = before / (before - now)
                    moment = previous[column - 1] + fraction * (numbers[column - 1] - previous[column - 1])
                    edges.setdefault(column // 2, []).append(moment)
        previous = numbers
    if previous is None:
        raise RunError(f"{path} holds no waveform")
    return edges


def device_nodes(deck_path, netlist, folder):
    """The MOS devices inside the IP instance Xdut, for the safe-operating-area check."""
    try:
        seen = set()
        texts = soa.netlist_texts(deck_path, folder, seen) + soa.netlist_texts(netlist, folder, seen)
        devices = soa.flatten(*soa.read_netlist(texts), scope=["Xdut"])
    except (soa.SoaError, OSError) as error:
        raise RunError(f"safe operating area: {error}") from error
    if not devices:
        raise RunError("safe operating area: no MOS device in Xdut")
    return devices


def stress(devices, raw):
    try:
        return soa.worst_stress(devices, soa.read_raw(raw))
    except (soa.SoaError, OSError, ValueError) as error:
        raise RunError(f"safe operating area: {error}") from error


def deck(title, params, header, netlist, run, start=None, saves="", measure="benches/fcr_measure.inc"):
    """One run of the bench. ngspice takes the last value of a parameter wherever it is used, so the
    bench's lines, the probe's start values and then the corner's and a sweep's parameters follow the
    defaults of fcr_whole.inc."""
    lines = [title, header, f".include {netlist}",
             '.model mf_seq_rtl d_cosim simulation="ivlng" sim_args=["./mf_seq.vvp"] delay=100p']
    lines += [f".include {ROOT}/benches/fcr_whole.inc"]
    lines += params
    if start:
        lines.append(".param " + " ".join(f"{key}={start[key]:.6e}" for key in START_KEYS))
    lines += [line for line in header.splitlines() if line.lower().startswith(".param")]
    lines += [run.format(root=ROOT, saves=saves, measure=measure), ".end", ""]
    return "\n".join(lines)


def run_ngspice(text, folder, name):
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*Error|timestep too small", output, re.M | re.I):
        raise RunError(f"ngspice failed on {name}, see {folder / (name + '.log')}")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="bench file: title, parameters and bench parts")
    parser.add_argument("--no-probe", action="store_true",
                        help="start from the bench's own state rather than the corner's operating point")
    parser.add_argument("--measure", default="benches/fcr_measure.inc", help="measurement include")
    parser.add_argument("--figures", default=",".join(PRINTED), help="figures the measurement must print")
    args = parser.parse_args(argv)
    wanted = [name for name in args.figures.split(",") if name]
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"fcr_run: {error.args[0]} is not set", file=sys.stderr)
        return 1
    vvp = ROOT / "build/seq/mf_seq.vvp"
    if not vvp.is_file():
        print(f"fcr_run: {vvp} is not built", file=sys.stderr)
        return 1
    # d_cosim lowers the case of its path, so the sequencer is named by a relative link
    link = folder / "mf_seq.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(vvp)
    write_spiceinit(folder, ROOT)
    probe_figures, start = {}, None
    try:
        title, params = bench_text(args.bench)
        if not args.no_probe:
            probe = run_ngspice(deck(title, params, header, netlist, PROBE_RUN), folder, "probe")
            start = parse_start(probe)
            probe_figures = figures(probe)
        (folder / "devices.sp").write_text(deck(title, params, header, netlist, PROBE_RUN))
        devices = device_nodes(folder / "devices.sp", netlist, folder)
        nets = soa.saved_nets(devices)
        saves = "\n".join("save " + " ".join(f"v({net})" for net in nets[k:k + 8]) for k in range(0, len(nets), 8))
        measured = run_ngspice(deck(title, params, header, netlist, MEASURED_RUN, start, saves, args.measure),
                               folder, "measured")
        results = figures(measured)
        worst = stress(devices, folder / "soa.raw")
        edges = rising_edges(folder / "flips.txt")
        with open(folder / "edges.txt", "w") as record:
            for column, name in enumerate(("reqa", "reqb", "done")):
                for moment in edges.get(column, []):
                    record.write(f"{name} {moment:.4e}\n")
    except RunError as error:
        print(f"fcr_run: {error}", file=sys.stderr)
        return 1
    missing = [name for name in wanted if name not in results]
    missing += [name for name in PROBE_PRINTED if start is not None and name not in probe_figures]
    if missing:
        print(f"fcr_run: no {', '.join(missing)} in the runs' output", file=sys.stderr)
        return 1
    if start is not None:
        for name in PROBE_PRINTED:
            print(f"{name if name.startswith('probe_') else 'probe_' + name} = {probe_figures[name]:.6g}")
    for name in wanted:
        print(f"{name} = {results[name]:.6g}")
    for kind in ("hv", "lv"):
        if kind not in worst:
            print(f"fcr_run: no sg13_{kind} device was checked", file=sys.stderr)
            return 1
        volts, path, model, pair, moment = worst[kind]
        print(f"soa_{kind}_v = {volts:.4g}")
        print(f"fcr_run: worst {kind} device {path} ({model}), {pair} {volts:.3f} V at {moment * 1e6:.3f} us",
              file=sys.stderr)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
