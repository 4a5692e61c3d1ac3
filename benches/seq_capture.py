#!/usr/bin/env python3
"""Sweeps a flip request across the sequencer's clock-gate capture window at transistor level."""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from flip_trim import RunError, read_wrdata
from spiceinit import write_spiceinit

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
CELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

PERIOD = 25e-9
FIRST_EDGE = 12.5e-9
# the request meets this clock edge (the second after reset)
TARGET_EDGE = FIRST_EDGE + PERIOD
FAST_UNITS = 4
# A runt first edge can only leave a wrong direction, speed, count or step in the start state, and
# each shows by the first unit of phase 2, so a point stops there to stay short.
CHECKED_UNITS = FAST_UNITS + 2
LINES = 11

# Lines closed in each phase of an A-flip, bit k for line k
A_FLIP = {1: 0b110_0000_0110, 2: 0b011_0101_0110, 3: 0b000_1101_0110, 4: 0b000_1100_0011,
          5: 0b000_1110_1001, 6: 0b011_0110_1001, 7: 0b110_0000_1001}


# phase table

def closed(phase, flip_b):
    lines = A_FLIP.get(phase, 0)
    if flip_b:
        for low in (0, 2, 4):
            pair = (lines >> low) & 3
            lines = (lines & ~(3 << low)) | (((pair & 1) << 1 | pair >> 1) << low)
    return lines


def expected_units(flip_b, on_units):
    """(ctrl, done) for every unit of one flip, from phase 1 to the unit after done."""
    units = []
    for phase in range(1, 8):
        units += [(closed(phase, flip_b), 0)] * on_units
        units.append((closed(phase, flip_b) & closed(phase + 1, flip_b), 0))
    return units + [(0, 1), (0, 0)]


# measurement

def rising_edges(times, values, level):
    edges = []
    for index in range(1, len(times)):
        if values[index - 1] < level <= values[index]:
            before, now = values[index - 1], values[index]
            edges.append(times[index - 1] + (level - before) / (now - before) * (times[index] - times[index - 1]))
    return edges


def sample(times, values, moment):
    """Linear interpolation of a waveform at one moment."""
    if not times[0] <= moment <= times[-1]:
        raise RunError(f"no waveform at {moment * 1e9:.3f} ns")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= moment:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    fraction = (moment - times[low]) / span if span > 0 else 0.0
    return values[low] + fraction * (values[high] - values[low])


def check_flip(times, clock, lines, done, request, vdd, flip_b=False, on_units=FAST_UNITS, units=None,
               delay=20e-9):
    """Checks one flip against the phase table.

    Each unit is read `delay` after its clock edge. Returns (start, late, errors): the clock edge
    that opens the first unit with a closed switch, and the units from the first clock edge after
    the request to that edge. A flip may start one unit late for its start flop and one more for a
    runt first edge.
    """
    if len(lines) != LINES or any(len(values) != len(times) for values in (clock, done, request, *lines)):
        raise RunError("waveform columns are missing or differ in length")
    edges = rising_edges(times, clock, vdd / 2)
    asked = [moment for moment in rising_edges(times, request, vdd / 2)]
    if not asked:
        raise RunError("the request never rose")
    first = next((index for index, edge in enumerate(edges) if edge > asked[0]), None)
    if first is None:
        raise RunError("no clock edge after the request")

    errors = []
    states = []
    for edge in edges[first:]:
        moment = edge + delay
        if moment > times[-1]:
            break
        values = [sample(times, wave, moment) for wave in (*lines, done)]
        unclear = [k for k, value in enumerate(values) if 0.2 * vdd < value < 0.8 * vdd]
        if unclear:
            errors.append(f"unit at {edge * 1e9:.1f} ns: output {unclear[0]} at a mid level")
        bits = [value > vdd / 2 for value in values]
        states.append((sum(1 << k for k in range(LINES) if bits[k]), int(bits[LINES])))

    start = next((index for index, (ctrl, _) in enumerate(states) if ctrl), None)
    if start is None:
        return None, None, errors + ["no flip started"]
    if start > 2:
        errors.append(f"flip starts {start} units after the first edge")
    for index in range(start):
        if states[index] != (0, 0):
            errors.append(f"unit {index} before the flip: ctrl {states[index][0]:011b}, done {states[index][1]}")
    want = expected_units(flip_b, on_units)[:units]
    got = states[start:start + len(want)]
    if len(got) < len(want):
        errors.append(f"run ends {len(want) - len(got)} units before the flip does")
    for unit, (seen, wanted) in enumerate(zip(got, want)):
        if seen != wanted:
            errors.append(f"unit {unit}: ctrl {seen[0]:011b} done {seen[1]}, "
                          f"want ctrl {wanted[0]:011b} done {wanted[1]}")
    return edges[first + start], start, errors



# decks

def corner_header(name, limits=ROOT / "signoff/matrix_flip.limits.toml"):
    corners = {corner["name"]: corner for corner in tomllib.loads(Path(limits).read_text())["corner"]}
    if name not in corners:
        raise RunError(f"no corner {name} in {limits}")
    corner = corners[name]
    process = corner["process"]
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
             f".lib {MODELS}/cornerMOShv.lib mos_{process}",
             f".lib {MODELS}/cornerRES.lib res_{corner.get('res', 'typ')}",
             f".lib {MODELS}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
             f".lib {MODELS}/cornerHBT.lib hbt_{corner.get('hbt', 'typ')}",
             f".lib {MODELS}/cornerDIO.lib dio_{process}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    return "\n".join(lines), float(corner["vdd"])


def deck(header, netlist, set_time, stop, max_step):
    loads = "\n".join(f"CL{k} g{k} 0 5f" for k in range(LINES))
    lines = " ".join(f"g{k}" for k in range(LINES))
    saved = " ".join(f"v(g{k})" for k in range(LINES))
    return f"""seq_capture: request set at {set_time * 1e9:.4f} ns
{header}
.include {CELLS}
.include {netlist}

VDDQ vddq 0 {{vdd}}

* clock through the input buffer
VCLK clk_src 0 pulse(0 {{vdd}} {FIRST_EDGE - 50e-12} 0.1n 0.1n 12.4n {PERIOD})
RCLK clk_src clk_in 200
XCLKBUF clk clk_in vddq 0 sg13g2_buf_1

* static inputs and power-on reset
VRST rst_src 0 pwl(0 0 5n 0 5.1n {{vdd}})
RRST rst_src rstn 1k
RSPEED vddq speed 1k
RFLIPEN vddq flip_en 1k
RREQB reqb 0 1k

* rectifier latch A, set by the swept edge and cleared by done
VSET set_src 0 pwl(0 0 {set_time:.6e} 0 {set_time + 50e-12:.6e} {{vdd}})
RSET set_src set 1k
XDONEN donen done vddq 0 sg13g2_inv_1
XCLEAR clear donen rstn vddq 0 sg13g2_and2_1
XLATCH reqa set vddq clear vddq 0 sg13g2_dfrbpq_1
CWREQ reqa 0 15f

XSEQ clk rstn speed flip_en reqa reqb done {lines} vddq 0 mf_seq_gates

* level-shifter inputs
{loads}
CLDONE done 0 5f

* With trapezoidal integration a flop resolving from a runt at slow_cold stopped the run with a
* time step too small. Gear damps the regenerating nodes.
.options method=gear

.control
set num_threads=1
save v(clk) {saved} v(done) v(reqa)
tran 10p {stop:.6e} 0 {max_step:.3e}
wrdata wave.txt v(clk) {saved} v(done) v(reqa)
.endc
.end
"""


def run_point(folder, header, netlist, vdd, set_time, max_step):
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    stop = TARGET_EDGE + (CHECKED_UNITS + 3) * PERIOD + 21e-9
    (folder / "point.sp").write_text(deck(header, netlist, set_time, stop, max_step))
    result = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=3600)
    (folder / "point.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M):
        raise RunError(f"ngspice failed, see {folder / 'point.log'}")
    times, clock, *rest = read_wrdata(folder / "wave.txt", LINES + 3)
    lines, done, request = rest[:LINES], rest[LINES], rest[LINES + 1]
    return check_flip(times, clock, lines, done, request, vdd, units=CHECKED_UNITS)


# sweep

def sweep(corner, netlist, folder, points, step, bisections, max_step):
    """Finds the request time at which the flip moves to the next clock edge, then sweeps across it."""
    header, vdd = corner_header(corner)
    count = [0]

    def point(set_time):
        count[0] += 1
        return run_point(folder / f"p{count[0]:03d}", header, netlist, vdd, set_time, max_step)

    # the latch's own clock-to-output delay puts the capture edge 0.1 to 0.6 ns before the clock
    early, late = TARGET_EDGE - 800e-12, TARGET_EDGE + 300e-12
    start_early, _, errors_early = point(early)
    start_late, _, errors_late = point(late)
    if errors_early or errors_late:
        raise RunError(f"{corner}: the ends of the bracket fail ({(errors_early + errors_late)[0]})")
    if abs(start_late - start_early - PERIOD) > PERIOD / 4:
        raise RunError(f"{corner}: the ends of the bracket start {(start_late - start_early) * 1e9:.1f} ns "
                       "apart, so the bracket does not hold the capture edge")
    for _ in range(bisections):
        middle = (early + late) / 2
        start, _, _ = point(middle)
        if start is None or start > start_early + PERIOD / 2:
            late = middle
        else:
            early = middle
    centre = (early + late) / 2
    offsets = [(index - (points - 1) / 2) * step for index in range(points)]
    results = []
    for offset in offsets:
        _, units, errors = point(centre + offset)
        results.append((offset, units, errors))
    return centre, results


DOC_HEAD = """Sequencer capture sweep
======================

A flip request is asynchronous to the 40 MHz clock, so it can meet the clock edge at the clock
gate (sg13g2_lgcp_1) and leave a runt first pulse. In the sequencer that edge reaches only the
start flop of the requesting side, and the unit counter, the step register and the outputs follow
from that flop on the next edge. A runt can therefore delay a flip by one unit but never start it
in a wrong state. The kit's Verilog clock gate has no timing window, so we check this on the
synthesized netlist with the kit's transistor-level cells.

The rectifier latch is modelled by a kit flop, set by a 50 ps edge and cleared by done. We bisect
for the request time at which the flip moves to the next clock edge and then step the request
across that time in 1.5 ps steps. Each point starts from reset with an A request at fast speed, reads
ctrl and done 20 ns after every clock edge and compares them with the phase table up to the first
unit of phase 2, where a wrong direction, speed, unit count or step would show. A point fails on any
wrong or mid-level output, or on a start more than two units after the first clock edge that follows
the request. The first cut of the sequencer, which fed the raw request into its unit counter and
step register, is swept as a known failing case.

Run with ``make seq-capture``. Offsets in the last column are from the bisected capture edge.

.. list-table::
   :header-rows: 1

   * - Sequencer
     - Corner
     - Points
     - Failures
     - First failure
"""


def verdict(table, passing="mf_seq", failing="first_cut"):
    """Problems with a finished table: the sequencer must pass at every corner, and the first cut
    must fail somewhere, which shows that the sweep can catch the hazard."""
    rows = [line.split(maxsplit=4) for line in Path(table).read_text().splitlines() if line.strip()]
    problems = []
    good = [row for row in rows if row[0] == passing]
    bad = [row for row in rows if row[0] == failing]
    if not good or not bad:
        problems.append(f"the table lacks rows of {passing} or {failing}")
    problems += [f"{passing} fails {row[3]} of {row[2]} points at {row[1]}" for row in good if row[3] != "0"]
    if bad and all(row[3] == "0" for row in bad):
        problems.append(f"{failing} passes every point, so the sweep does not catch the runt hazard")
    return problems


def write_doc(table, doc):
    """Writes the page from rows of `label corner points failures [first failure]`."""
    rows = []
    for line in Path(table).read_text().splitlines():
        words = line.split(maxsplit=4)
        if len(words) < 4 or not words[2].isdigit() or not words[3].isdigit():
            raise RunError(f"{table}: unreadable row {line!r}")
        if (words[3] != "0") != (len(words) == 5):
            raise RunError(f"{table}: a row with failures must name its first one, and only then")
        rows.append(words + ([] if len(words) == 5 else ["none"]))
    if not rows:
        raise RunError(f"{table} holds no result")
    text = DOC_HEAD + "".join(f"   * - {label}\n     - {corner}\n     - {points}\n     - {failures}\n     - {first}\n"
                              for label, corner, points, failures, first in rows)
    Path(doc).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="slow_cold,fast_hot")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build/seq/mf_seq_gates.spice")
    parser.add_argument("--label", default="mf_seq")
    parser.add_argument("--points", type=int, default=15)
    parser.add_argument("--step-ps", type=float, default=1.5)
    parser.add_argument("--bisections", type=int, default=8)
    parser.add_argument("--max-step-ps", type=float, default=1000)
    parser.add_argument("--jobs", type=int, default=2, help="corners run at once, one thread each")
    parser.add_argument("--out", type=Path, default=ROOT / "build/seq/capture")
    parser.add_argument("--table", type=Path, help="file to which the result rows are appended")
    parser.add_argument("--write-doc", type=Path, help="write this page from --table and run nothing")
    parser.add_argument("--verdict", action="store_true", help="judge --table and run nothing")
    args = parser.parse_args(argv)
    if args.write_doc or args.verdict:
        try:
            if args.write_doc:
                write_doc(args.table, args.write_doc)
            problems = verdict(args.table) if args.verdict else []
        except (RunError, OSError, TypeError, IndexError) as error:
            print(f"seq_capture: {error}", file=sys.stderr)
            return 1
        for problem in problems:
            print(f"seq_capture: {problem}", file=sys.stderr)
        return 1 if problems else 0
    if not args.netlist.is_file():
        print(f"seq_capture: {args.netlist} is not built", file=sys.stderr)
        return 1
    if not 1 <= args.step_ps <= 2 or args.points < 3:
        print("seq_capture: the sweep needs 1 to 2 ps steps and at least 3 points", file=sys.stderr)
        return 1

    corners = args.corners.split(",")
    try:
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            jobs = {corner: pool.submit(sweep, corner, args.netlist.resolve(), args.out / args.label / corner,
                                        args.points, args.step_ps * 1e-12, args.bisections,
                                        args.max_step_ps * 1e-12) for corner in corners}
            outcomes = {corner: job.result() for corner, job in jobs.items()}
    except RunError as error:
        print(f"seq_capture: {error}", file=sys.stderr)
        return 1

    rows = []
    for corner, (centre, results) in outcomes.items():
        failures = [(offset, start, errors) for offset, start, errors in results if errors]
        starts = sorted({start for _, start, errors in results if not errors})
        for offset, start, errors in failures:
            print(f"{args.label} {corner} {offset * 1e12:+.1f} ps: {errors[0]}")
        print(f"{args.label} {corner}: edge at {centre * 1e9:.4f} ns, {len(results)} points, "
              f"{len(failures)} failures, start after {starts} units")
        first = (f" {failures[0][0] * 1e12:+.1f} ps from the edge, {failures[0][2][0]}" if failures else "")
        rows.append(f"{args.label} {corner} {len(results)} {len(failures)}{first}")
    if args.table:
        with args.table.open("a") as table:
            table.write("\n".join(rows) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
