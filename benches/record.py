#!/usr/bin/env python3
"""Runs benches outside CI through `signoff sim` and records their figures as a table in doc/records/."""
import argparse
import concurrent.futures
import datetime
import re
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/matrix_flip.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class RecordError(RuntimeError):
    pass


def parse_job(text):
    """BENCH:CORNER[:NAME=VALUE,...] as (bench, corner, {name: value})."""
    parts = text.split(":")
    if len(parts) not in (2, 3) or not parts[0] or not parts[1]:
        raise RecordError(f"job {text!r} is not BENCH:CORNER[:NAME=VALUE,...]")
    settings = {}
    if len(parts) == 3:
        for item in parts[2].split(","):
            name, equals, value = item.partition("=")
            if not equals or not name or not value:
                raise RecordError(f"job {text!r}: setting {item!r} is not NAME=VALUE")
            settings[name] = value
    return parts[0], parts[1], settings


def slug(bench, corner, settings):
    extra = "".join(f"_{name}_{value}" for name, value in settings.items())
    return re.sub(r"[^A-Za-z0-9_.-]", "_", f"{bench}_{corner}{extra}")


def read_figures(folder):
    """Every `name = number` line that the bench printed, from its command or deck log."""
    logs = sorted(folder.glob("spec/*/*/command.log")) or sorted(folder.glob("spec/*/*/run.log"))
    if len(logs) != 1:
        raise RecordError(f"{folder}: expected one bench log, found {len(logs)}")
    found = {}
    for line in logs[0].read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found, logs[0].parent


def run_job(job, out, reuse=False):
    bench, corner, settings = parse_job(job)
    folder = out / slug(bench, corner, settings)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder), "-j", "1"]
    for name, value in settings.items():
        command += ["--at", f"{name}={value}"]
    if reuse:
        # the run folder of an earlier call, read as it stands
        result = subprocess.CompletedProcess(command, 0 if folder.is_dir() else 2)
        stamp = folder / "revision.txt"
        made_at = stamp.read_text().strip() if stamp.is_file() else "an unrecorded revision"
    else:
        made_at = revision()
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (folder / "revision.txt").write_text(made_at + "\n")
    try:
        figures, run_folder = read_figures(folder)
    except RecordError as error:
        figures, run_folder = {}, None
        note = str(error)
    else:
        note = ""
    if result.returncode not in (0, 1) and not note:
        note = f"signoff sim exited with {result.returncode}"
    return {"job": job, "command": " ".join(command), "figures": figures, "folder": run_folder, "note": note,
            "revision": made_at}


def list_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def table(results, columns):
    rows = [["run"] + columns + ["note"]]
    for result in results:
        cells = [f"``{result['job']}``"]
        for column in columns:
            value = result["figures"].get(column)
            cells.append("" if value is None else f"{value:.4g}")
        cells.append(result["note"] or ("" if result["figures"] else "no figures"))
        rows.append(cells)
    return list_table(rows)


def read_edges(folder):
    """Request and DONE edge times (s) that fcr_run.py wrote, by signal name."""
    path = None if folder is None else folder / "edges.txt"
    if path is None or not path.is_file():
        raise RecordError(f"no edges.txt in {folder}")
    edges = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise RecordError(f"{path}: unreadable line {line!r}")
        edges.setdefault(words[0], []).append(float(words[1]))
    return edges


def compare(first, second, power_pct=2.0, shift_ns=10.0):
    """Output power change and the largest flip shift between a run and its rerun at half the step."""
    try:
        power = abs(second["figures"]["pout_uw"] / first["figures"]["pout_uw"] - 1) * 100
        edges_first, edges_second = read_edges(first["folder"]), read_edges(second["folder"])
    except (KeyError, RecordError, ZeroDivisionError) as error:
        return [f"``{first['job']}``", "", "", "", f"no comparison: {error}"]
    same = sorted(edges_first) == sorted(edges_second) and all(
        len(edges_first[name]) == len(edges_second[name]) for name in edges_first)
    shift = max((abs(a - b) for name in edges_first if same
                 for a, b in zip(edges_first[name], edges_second[name])), default=0.0) * 1e9
    holds = same and shift <= shift_ns and power < power_pct
    flips = "same" if same else "differ"
    return [f"``{first['job']}``", f"{power:.2f}", flips, f"{shift:.1f}" if same else "",
            "holds" if holds else f"fails (limits {power_pct:g} % and {shift_ns:g} ns)"]


def revision():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="the record, a reStructuredText file")
    parser.add_argument("title")
    parser.add_argument("jobs", nargs="+", help="BENCH:CORNER[:NAME=VALUE,...]")
    parser.add_argument("--columns", default="pout_uw,vrect_v,eta_f,eta_eff,flips_per_cycle,vrect_drift_pct,cpu_s")
    parser.add_argument("--parallel", type=int, default=2)
    parser.add_argument("--out", default="build/records")
    parser.add_argument("--pairs", action="store_true",
                        help="jobs come in pairs, a run and its rerun with the maximum step halved")
    parser.add_argument("--reuse", action="store_true",
                        help="read the runs already in --out rather than running them again")
    args = parser.parse_args(argv)
    try:
        for job in args.jobs:
            parse_job(job)
        if args.pairs and len(args.jobs) % 2:
            raise RecordError("--pairs needs an even number of jobs")
    except RecordError as error:
        print(f"record: {error}", file=sys.stderr)
        return 2
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.parallel) as pool:
        results = list(pool.map(lambda job: run_job(job, out, args.reuse), args.jobs))
    columns = args.columns.split(",")
    text = [args.title, "=" * len(args.title), "",
            f"Runs of revision {', '.join(sorted({result['revision'] for result in results}))} (mf_cmp "
            f"extracted, the other blocks schematic), recorded on {datetime.date.today().isoformat()} by "
            f"``{shlex.join(['python3', 'benches/record.py'] + sys.argv[1:])}``.", "",
            table(results, columns), ""]
    failed = any(result["note"] or not result["figures"] for result in results)
    if args.pairs:
        rows = [["run", "output power change (%)", "flips", "largest flip shift (ns)", "result"]]
        rows += [compare(results[k], results[k + 1]) for k in range(0, len(results), 2)]
        failed = failed or any(row[-1] != "holds" for row in rows[1:])
        text += ["Each run against its rerun with the maximum step halved:", "", list_table(rows), ""]
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text("\n".join(text))
    print("\n".join(text))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
