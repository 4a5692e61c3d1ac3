#!/usr/bin/env python3
"""Sequencer through the stock OpenROAD flow, then its timing at the slow and fast Liberty corners."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

WORK = Path("build/seq_flow")
STAGE = "ihp-sg13g2/mf_seq/base"
SOURCES = [
    "rtl/mf_seq.sv",
    "flow/mf_seq.sdc",
    "flow/seq_flow.mk",
    "flow/seq_tracks.tcl",
    "flow/seq_fastroute.tcl",
    "flow/seq_flow.py",
]
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
SLACKS = ("setup_slack_ns", "hold_slack_ns")
COUNTS = ("slew_violations", "fanout_violations", "cap_violations")

FLOW_CORES = 2

# A slack this large means that no path was timed at all.
SLACK_BOUND_NS = 1000.0


class ReportError(Exception):
    pass


def results(work):
    return work / "results" / STAGE


def outputs(work):
    return [
        results(work) / "6_final.odb",
        results(work) / "6_final.spef",
        results(work) / "6_final.gds",
        work / "reports" / STAGE / "5_route_drc.rpt",
        work / "logs" / STAGE / "5_2_route.log",
        work / "flow_time.txt",
    ]


def stale(work, sources=SOURCES):
    built = outputs(work)
    if not all(path.is_file() for path in built):
        return True
    newest_source = max(Path(source).stat().st_mtime for source in sources)
    return min(path.stat().st_mtime for path in built) <= newest_source


# Report readers

DRC_LINES = (
    re.compile(r"violation type: \S.*"),
    re.compile(r"\s+srcs:.*"),
    re.compile(r"\s+comment:.*"),
    re.compile(r"\s+bbox = \(.*\) - \(.*\) on Layer \S+"),
)


def read_route_drc(text):
    """Count the markers of a detailed-route DRC report; an empty report is a clean route."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if not any(pattern.fullmatch(line) for pattern in DRC_LINES):
            raise ReportError(f"route DRC report, line {number} not understood: {line!r}")
        if line.startswith("violation type:"):
            count += 1
    return count


def read_route_log(text):
    """The violation count after the last detailed-route iteration."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", text, re.M)
    if not counts:
        raise ReportError("route log has no final violation count (DRT-0199)")
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise ReportError("route log does not show the detailed route complete (DRT-0198)")
    return int(counts[-1])


def route_violations(report_text, log_text):
    markers = read_route_drc(report_text)
    logged = read_route_log(log_text)
    if markers != logged:
        raise ReportError(f"route DRC report lists {markers} violations, the route log {logged}")
    return markers


def route_violations_in(work):
    paths = (work / "reports" / STAGE / "5_route_drc.rpt", work / "logs" / STAGE / "5_2_route.log")
    for path in paths:
        if not path.is_file():
            raise ReportError(f"{path} is missing")
    return route_violations(*(path.read_text(errors="replace") for path in paths))


def read_sta(text, corner):
    """Figures of one corner's timing run, from its 'seq_sta NAME VALUE' lines."""
    figures = {}
    for line in text.splitlines():
        if not line.startswith("seq_sta "):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise ReportError(f"{corner} timing, line not understood: {line!r}")
        name, value = fields[1], fields[2]
        if name in figures:
            raise ReportError(f"{corner} timing prints {name} twice")
        figures[name] = value
    if figures.get("corner") != corner:
        raise ReportError(f"{corner} timing names corner {figures.get('corner')!r}")

    parsed = {}
    for name in SLACKS:
        if name not in figures:
            raise ReportError(f"{corner} timing has no {name}")
        try:
            slack = float(figures[name])
        except ValueError:
            raise ReportError(f"{corner} timing, {name} is not a number: {figures[name]!r}")
        if not abs(slack) < SLACK_BOUND_NS:
            raise ReportError(f"{corner} timing, {name} = {figures[name]}: no path was timed")
        parsed[name] = slack
    for name in COUNTS:
        if name not in figures:
            raise ReportError(f"{corner} timing has no {name}")
        if not figures[name].isdigit():
            raise ReportError(f"{corner} timing, {name} is not a count: {figures[name]!r}")
        parsed[name] = int(figures[name])
    return parsed


def worst_of(by_corner):
    """The lower slack and the larger violation count over the corners."""
    if not by_corner:
        raise ReportError("no corner was timed")
    worst = {}
    for name in SLACKS:
        worst[name] = min(figures[name] for figures in by_corner.values())
    for name in COUNTS:
        worst[name] = max(figures[name] for figures in by_corner.values())
    return worst


def read_flow_time(text):
    times = dict(re.findall(r"^(flow_wall_s|flow_cpu_s) = (\d+(?:\.\d+)?)$", text, re.M))
    if set(times) != {"flow_wall_s", "flow_cpu_s"}:
        raise ReportError("flow time record is incomplete")
    return {name: float(value) for name, value in times.items()}


# Runs

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def flow_environment():
    # Settings of a calling make would reach the flow's own make and override its variables.
    environment = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    return environment


def run_flow(work, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise ReportError("FLOW_HOME does not hold the OpenROAD flow")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    command = [
        "make", "-C", flow_home,
        f"DESIGN_CONFIG={Path('flow/seq_flow.mk').resolve()}",
        f"WORK_HOME={work.resolve()}",
        f"NUM_CORES={cores}",
    ]
    print(f"seq_flow: running the flow into {work}", flush=True)
    cpu_before = child_cpu()
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                env=flow_environment()).returncode
    wall = time.monotonic() - start
    cpu = child_cpu() - cpu_before
    if status != 0:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise ReportError(f"the flow failed with exit status {status}, see {work / 'flow.log'}")
    (work / "flow_time.txt").write_text(f"flow_wall_s = {wall:.1f}\nflow_cpu_s = {cpu:.1f}\n")


def run_sta(work, corner):
    library = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib", LIBERTY[corner])
    environment = dict(os.environ,
                       SEQ_CORNER=corner,
                       SEQ_LIB=str(library),
                       SEQ_SDC="flow/mf_seq.sdc",
                       SEQ_ODB=str(results(work) / "6_final.odb"),
                       SEQ_SPEF=str(results(work) / "6_final.spef"))
    log_path = work / f"sta_{corner}.log"
    with open(log_path, "w") as log:
        status = subprocess.run(
            ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", "flow/seq_sta.tcl"],
            stdout=log, stderr=subprocess.STDOUT, env=environment).returncode
    text = log_path.read_text(errors="replace")
    if status != 0:
        raise ReportError(f"{corner} timing failed with exit status {status}, see {log_path}")
    return read_sta(text, corner)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--flow-only", action="store_true", help="build the layout, time nothing")
    args = parser.parse_args()

    try:
        if stale(WORK):
            run_flow(WORK, FLOW_CORES)
        else:
            print(f"seq_flow: {WORK} is newer than its sources, the flow is not rerun")
        if args.flow_only:
            return 0

        times = read_flow_time((WORK / "flow_time.txt").read_text())
        cpu_before = child_cpu()
        by_corner = {corner: run_sta(WORK, corner) for corner in LIBERTY}
        sta_cpu = child_cpu() - cpu_before
        worst = worst_of(by_corner)
        violations = route_violations_in(WORK)
    except (ReportError, OSError) as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1

    for corner, figures in by_corner.items():
        for name in SLACKS:
            print(f"{name.replace('_ns', '')}_{corner}_ns = {figures[name]:.3f}")
    for name in SLACKS:
        print(f"{name} = {worst[name]:.3f}")
    print(f"route_violations = {violations}")
    for name in COUNTS:
        print(f"{name} = {worst[name]}")
    print(f"flow_wall_s = {times['flow_wall_s']:.1f}")
    print(f"flow_cpu_s = {times['flow_cpu_s']:.1f}")
    print(f"sta_cpu_s = {sta_cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
