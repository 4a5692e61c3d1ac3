#!/usr/bin/env python3
"""Compiles the sequencer with its Icarus testbench and reset test, runs both and prints their figures."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = "rtl/mf_seq.sv"
# (top module, testbench file, the figure it prints)
RUNS = (("mf_seq_sim", "tb/mf_seq_sim.sv", "failures"),
        ("mf_seq_reset", "tb/mf_seq_reset.sv", "unknown_outputs"))
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
SECONDS = 600


class RunError(RuntimeError):
    pass


def kit_cells():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise RunError("PDK_ROOT is not set")
    folder = Path(kit) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    cells = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for path in cells:
        if not path.is_file():
            raise RunError(f"missing kit file {path}")
    return cells


def read_figure(output, name):
    """The one integer printed as 'name = N'; anything else under that name is an error."""
    values = []
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            values.append(match.group(2))
    if len(values) != 1:
        raise RunError(f"expected one '{name} = N' line, found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise RunError(f"unreadable figure '{name} = {values[0]}'")
    return int(values[0])


def run(top, testbench, figure, folder, cells, plusargs):
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)

    # Icarus says sorry for every specify path of the kit's cells, so its messages go to a log.
    compile_log = folder / f"{top}_compile.log"
    command = ["iverilog", "-g2012", "-Wno-timescale", "-s", top, "-o", str(image),
               str(ROOT / testbench), str(ROOT / RTL)] + [str(path) for path in cells]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=SECONDS)
    except FileNotFoundError as error:
        raise RunError(f"iverilog not found: {error}")
    except subprocess.TimeoutExpired:
        raise RunError(f"{top}: compile timed out")
    compile_log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        errors = [line for line in (result.stdout + result.stderr).splitlines() if "sorry" not in line]
        raise RunError(f"{top}: compile failed ({compile_log})\n" + "\n".join(errors[:20]))

    try:
        result = subprocess.run(["vvp", "-n", str(image)] + plusargs, cwd=folder, capture_output=True,
                                text=True, timeout=SECONDS)
    except FileNotFoundError as error:
        raise RunError(f"vvp not found: {error}")
    except subprocess.TimeoutExpired:
        raise RunError(f"{top}: simulation timed out after {SECONDS} s")
    output = result.stdout + result.stderr
    (folder / f"{top}.log").write_text(output)
    for line in output.splitlines():
        if not FIGURE.match(line):
            print(line)
    if result.returncode != 0:
        raise RunError(f"{top}: vvp exited with {result.returncode}")
    return read_figure(output, figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--seed", type=int, help="seed of the random trips (default: the testbench's own)")
    args = parser.parse_args()

    folder = args.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("seq_sim: give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    plusargs = [f"+seed={args.seed}"] if args.seed is not None else []

    figures = {}
    try:
        cells = kit_cells()
        for top, testbench, figure in RUNS:
            figures[figure] = run(top, testbench, figure, folder, cells, plusargs)
    except RunError as error:
        print(f"seq_sim: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
