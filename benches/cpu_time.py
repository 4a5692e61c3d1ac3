#!/usr/bin/env python3
"""Prints the CPU time of a finished ngspice run as cpu_s, read from its rusage line."""
import os
import re
import sys
from pathlib import Path

PATTERN = re.compile(r"^Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)\s*$", re.M)


def cpu_seconds(log_text):
    found = PATTERN.findall(log_text)
    if len(found) != 1:
        raise ValueError(f"expected one rusage total analysis time, found {len(found)}")
    return float(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.is_file():
        print(f"cpu_time: no {log}", file=sys.stderr)
        return 1
    try:
        seconds = cpu_seconds(log.read_text(errors="replace"))
    except ValueError as error:
        print(f"cpu_time: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
