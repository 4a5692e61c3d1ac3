#!/usr/bin/env python3
"""Trims both comparators at 27 C and 1.2 V, then times the four flip starts at the corner."""
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from spiceinit import write_spiceinit

ROOT = Path(__file__).resolve().parents[1]

CP = 80e-12
RLOAD = 125e3
CLOAD = 680e-12
ETA0 = 0.66
TRIM_TEMP = 27
TRIM_VDD = 1.2
# comparator input slopes at the 110 and 80 kHz crossings (mV/us), about 1 kOhm of pass device
SLOPE_110 = 38.0
SLOPE_80 = 20.0
TRIM_SPAN = 70e-3
# about 3.2 mV of trip a code at the trim conditions, rising with the code; it only seeds the search
TRIM_STEP = 3.2
LINE_LOAD = 60e-15
EDGES = (("a", 110e3), ("b", 110e3), ("a", 80e3), ("b", 80e3))
# each edge run starts this long before its crossing, with its pass device already conducting
EDGE_LEAD = 0.6e-6
EDGE_AFTER = 0.7e-6


class RunError(RuntimeError):
    pass


# measurements

def crossing(times, values, level, rising, after=0.0):
    """Time of the first crossing of level in the given direction after `after`, or None."""
    if len(times) != len(values) or len(times) < 2:
        raise RunError("waveform is empty or its columns differ in length")
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1] - level[index - 1], values[index] - level[index]
        if (rising and before < 0 <= now) or (not rising and before > 0 >= now):
            fraction = before / (before - now) if before != now else 0.0
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    return None


def trim_search(measure, known=None, guess=-1.0, codes=16):
    """Finds for each side the code whose trip offset is nearest zero.

    measure takes {side: code} and returns {side: offset}; the offset must be monotonic in the code,
    in either direction. known holds offsets already measured ({side: {code: offset}}) and guess the
    expected change of offset a code, which only sets the first step. A side is done when two adjacent
    codes straddle zero or an end code is reached without a sign change, so by monotonicity the code
    nearest zero is among those seen. Returns ({side: code}, {side: offset at that code}).
    """
    sides = ("a", "b")
    seen = {side: dict((known or {}).get(side, {})) for side in sides}

    def next_code(side):
        values = seen[side]
        if not values:
            return codes // 2
        order = sorted(values)
        for lower, upper in zip(order, order[1:]):
            if (values[lower] < 0) != (values[upper] < 0):
                if upper - lower == 1:
                    return None
                zero = lower + values[lower] / (values[lower] - values[upper]) * (upper - lower)
                return min(max(round(zero), lower + 1), upper - 1)
        # no sign change yet: step towards zero from the seen code nearest it
        if len(order) == 1:
            near = order[0]
            zero = near - values[near] / guess
            if near == codes - 1 or (zero < near and near > 0):
                return max(min(round(zero), near - 1), 0)
            return min(max(round(zero), near + 1), codes - 1)
        low_end, high_end = order[0], order[-1]
        if abs(values[high_end]) == abs(values[low_end]):
            raise RunError(f"comparator {side.upper()}: the trip offset does not move with the code")
        if abs(values[high_end]) < abs(values[low_end]):
            if high_end == codes - 1:
                return None
            near, far = high_end, order[-2]
        else:
            if low_end == 0:
                return None
            near, far = low_end, order[1]
        zero = near - values[near] * (near - far) / (values[near] - values[far])
        if near == high_end:
            return min(max(round(zero), near + 1), codes - 1)
        return max(min(round(zero), near - 1), 0)

    while True:
        wanted = {side: next_code(side) for side in sides}
        if all(code is None for code in wanted.values()):
            break
        points = {}
        for side in sides:
            if wanted[side] is None:
                points[side] = min(seen[side], key=lambda code: abs(seen[side][code]))
            else:
                points[side] = wanted[side]
        result = measure(points)
        for side in sides:
            if wanted[side] is None:
                continue
            value = result.get(side)
            if value is None or not math.isfinite(value):
                raise RunError(f"no trip point for comparator {side.upper()} at code {points[side]}")
            seen[side][points[side]] = value
    best = {side: min(seen[side], key=lambda code: abs(seen[side][code])) for side in sides}
    return best, {side: seen[side][best[side]] for side in sides}


def predicted_lags(trip_110, trip_110_ref, trip_80_ref, system_ns):
    """Flip-start errors (ns) at 110 and 80 kHz of a code whose 110 kHz trip is trip_110 (mV).

    A trip is VA - VRECT when the comparator output falls on a ramp at the crossing's slope, so it holds
    the comparator delay. The reference trips of one code at both slopes give the 80 kHz trip of any
    other code, because the code moves the offset alone. system_ns holds the rest of the chain at
    110 and 80 kHz.
    """
    trip_80 = trip_80_ref + trip_110 - trip_110_ref
    return system_ns[0] - trip_110 / SLOPE_110 * 1e3, system_ns[1] - trip_80 / SLOPE_80 * 1e3


def minimax_code(lags):
    """The code whose larger error of the two frequencies is smallest; lags is {code: (ns, ns)}."""
    if not lags:
        raise RunError("no code was measured")
    return min(sorted(lags), key=lambda code: max(abs(lags[code][0]), abs(lags[code][1])))


def worst_lag(lags):
    """The largest absolute flip-start error, early or late, of a set of edges (ns)."""
    if not lags:
        raise RunError("no edge was measured")
    return max(abs(lag) for lag in lags.values())


def read_wrdata(path, columns):
    """Reads an ngspice wrdata file of `columns` vectors into lists (time, then each vector)."""
    rows = []
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2 * columns:
            raise RunError(f"{path}: expected {2 * columns} columns, found {len(words)}")
        try:
            numbers = [float(word) for word in words]
        except ValueError as error:
            raise RunError(f"{path}: {error}") from error
        rows.append([numbers[0]] + numbers[1::2])
    if len(rows) < 2:
        raise RunError(f"{path} holds no waveform")
    return [list(column) for column in zip(*rows)]


# decks

def corner_header(header_text, temp=None, vdd=None):
    lines = []
    for line in header_text.splitlines():
        if temp is not None and line.lower().startswith(".temp"):
            line = f".temp {temp}"
        if vdd is not None and re.match(r"\.param\s+vdd\s*=", line, re.I):
            line = f".param vdd={vdd}"
        lines.append(line)
    return "\n".join(lines)


def dut(codes, sequencer=True):
    """The flip-start circuit.

    The analog blocks come first and always in this order, so that their mismatch draws are the same
    in every deck of a sample. The trim decks leave out the sequencer and the driver, which come last.
    """
    lines = ["Xbias vdda 0 ibias_cmp ibias_rect mf_bias",
             "Xcmp va vb vhv vdda 0 ibias_cmp trima0 trima1 trima2 trima3 trimb0 trimb1 trimb2 trimb3"
             " outa outb mf_cmp",
             "Xrect va vb vrect vhv vdda 0 ibias_rect outa outb done rstn flip_en reqa reqb mf_rect"]
    if sequencer:
        lines += ["Xseq clk rstn speed flip_en reqa reqb done " + " ".join(f"ctrl{k}" for k in range(11))
                  + " vddd 0 mf_seq",
                  "Xdrv ctrl10 vdda vhv 0 line10 line10b mf_lsdrv",
                  f"Cline line10 0 {LINE_LOAD}",
                  f"Clineb line10b 0 {LINE_LOAD}",
                  "Vddd vddd 0 {vdd}",
                  "Vclk clk_src 0 sin({vdd/2} {vdd/2} 40meg 0 0 0)",
                  "Rclk clk_src clk 50"]
    else:
        lines += ["Rdone done 0 10k"]
    lines += ["Vhv_strap vrect vhv 0",
              "Vdda vdda 0 {vdd}",
              "Rflip_en vdda flip_en 10k"]
    for side in ("a", "b"):
        for bit in range(4):
            level = "{vdd}" if codes[side] >> bit & 1 else "0"
            lines.append(f"Vtrim{side}{bit} trim{side}{bit}_src 0 {level}")
            lines.append(f"Rtrim{side}{bit} trim{side}{bit}_src trim{side}{bit} 10k")
    return "\n".join(lines)


def ramp_windows(slopes):
    """Start and end times of falling ramps through +-TRIM_SPAN, one a slope (mV/us), one after another."""
    windows, time = [], 0.5e-6
    for slope in slopes:
        stop = time + 2 * TRIM_SPAN * 1e3 / slope * 1e-6
        windows.append((time, stop))
        time = stop + 0.5e-6
    return windows


def trim_deck(header, netlist, codes, vrect, slopes):
    # both inputs fall through VRECT at each crossing slope in turn, latches held in reset
    windows = ramp_windows(slopes)
    points = [(0, vrect + TRIM_SPAN)]
    for start, stop in windows:
        points += [(start, vrect + TRIM_SPAN), (stop, vrect - TRIM_SPAN),
                   (stop + 0.2e-6, vrect - TRIM_SPAN), (stop + 0.3e-6, vrect + TRIM_SPAN)]
    ramp = "pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"
    end = points[-1][0] + 0.1e-6
    # The run ends once both outputs have fallen on the last ramp. The stop time is the ramp's own
    # start, which is a breakpoint of the source already, so the time steps before it do not change.
    low = 0.25 * vrect
    return f"""flip_trim: trim ramp
{header}
.include {netlist}
{dut(codes, sequencer=False)}
Vrect vrect 0 {vrect}
Va va 0 {ramp}
Vb vb 0 {ramp}
Vrstn rstn 0 0
.options rshunt=1e12 klu
.control
set num_threads=1
save v(va) v(vb) v(vrect) v(outa) v(outb) v(vhv)
stop when time > {windows[-1][0]:.6e} when v(outa) < {low:.4f} when v(outb) < {low:.4f}
tran 2n {end:.6e} 0 5n
wrdata trim.txt v(va) v(vb) v(vrect) v(outa) v(outb) v(vhv)
.endc
.end
"""


def edge_deck(header, cosim, netlist, codes, side, freq):
    # the edge's own pass device conducts from the start and its current crosses zero EDGE_LEAD later
    vrect = 4 * freq * CP * RLOAD / (1 + 2 * freq * CP * RLOAD * (1 - ETA0))
    peak = 2 * math.pi * freq * CP
    phase = 180 - 360 * freq * EDGE_LEAD
    high, low = ("va", "vb") if side == "a" else ("vb", "va")
    speed = "{vdd}" if freq > 95e3 else "0"
    stop = EDGE_LEAD + EDGE_AFTER
    # the run ends once the line has risen well past half of VHV with the edge's own request set
    own = "reqa" if side == "a" else "reqb"
    level = 0.7 * vrect
    return f"""flip_trim: {side.upper()} edge at {freq / 1e3:g} kHz
{header}
.include {netlist}
{cosim}
{dut(codes)}
Ipiezo {low} {high} sin(0 {peak} {freq} 0 0 {phase:.4f})
Cpiezo va vb {CP}
Rload vrect 0 {RLOAD}
Cload vrect 0 {CLOAD}
Vrstn rstn_src 0 pwl(0 0 200n 0 201n {{vdd}})
Rrstn rstn_src rstn 10k
Vspeed speed_src 0 {speed}
Rspeed speed_src speed 10k
.ic v(vrect)={vrect} v({high})={vrect + 0.05} v({low})=0
* Gear and a 0.1 fC charge tolerance, as the whole-circuit decks, so that no latch jumps inside a step.
* Steps are held to 2 ns because the 40 MHz clock rejects most longer ones.
.options rshunt=1e12 klu method=gear chgtol=1e-16
.control
set num_threads=1
set xtrtol=7
save v(line10) v(vhv) v(reqa) v(reqb)
stop when v(line10) > {level:.4f} when v({own}) > 0.6
tran 2n {stop} 0 2n
wrdata edge.txt v(line10) v(vhv) v(reqa) v(reqb)
.endc
.end
"""


def run_ngspice(deck, folder, name):
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=1800)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M):
        raise RunError(f"ngspice failed on {name}, see {folder / (name + '.log')}")


def main():
    try:
        header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"flip_trim: {error.args[0]} is not set", file=sys.stderr)
        return 1
    vvp = ROOT / "build/seq/mf_seq.vvp"
    if not vvp.is_file():
        print(f"flip_trim: {vvp} is not built", file=sys.stderr)
        return 1
    write_spiceinit(folder)
    # d_cosim lowers the case of its path, so the compiled sequencer is reached through a lower-case copy
    scratch = Path(tempfile.mkdtemp(prefix="flip_trim_", dir="/tmp"))
    shutil.copy(vvp, scratch / "mf_seq.vvp")
    cosim = (f'.model mf_seq_rtl d_cosim simulation="ivlng" sim_args=["{scratch}/mf_seq.vvp"] delay=100p')
    trim_header = corner_header(header_text, temp=TRIM_TEMP, vdd=TRIM_VDD)
    vrect_trim = 4 * 110e3 * CP * RLOAD / (1 + 2 * 110e3 * CP * RLOAD * (1 - ETA0))
    count = [0]

    def trips(codes, slopes):
        count[0] += 1
        name = f"trim{count[0]}"
        run_ngspice(trim_deck(trim_header, netlist, codes, vrect_trim, slopes), folder, name)
        time, va, vb, vrect, outa, outb, vhv = read_wrdata(folder / "trim.txt", 6)
        half = [value / 2 for value in vhv]
        found = {}
        for side, vin, out in (("a", va, outa), ("b", vb, outb)):
            found[side] = []
            for begin, _ in ramp_windows(slopes):
                moment = crossing(time, out, half, rising=False, after=begin - 0.1e-6)
                if moment is None:
                    found[side].append(None)
                    continue
                index = min(range(len(time)), key=lambda i: abs(time[i] - moment))
                found[side].append((vin[index] - vrect[index]) * 1e3)
        return found

    def edge_lag(header, codes, side, freq, name):
        run_ngspice(edge_deck(header, cosim, netlist, codes, side, freq), folder, name)
        time, line, vhv, reqa, reqb = read_wrdata(folder / "edge.txt", 4)
        half = [value / 2 for value in vhv]
        after = 0.3e-6
        start = crossing(time, line, half, rising=True, after=after)
        own, other = (reqa, reqb) if side == "a" else (reqb, reqa)
        own_request = crossing(time, own, [0.6] * len(time), rising=True, after=after)
        other_request = crossing(time, other, [0.6] * len(time), rising=True, after=after)
        if start is None or own_request is None:
            raise RunError(f"edge {side.upper()} at {freq / 1e3:g} kHz: no flip started")
        if other_request is not None and other_request < start:
            raise RunError(f"edge {side.upper()} at {freq / 1e3:g} kHz: the other latch set first")
        return (start - EDGE_LEAD) * 1e9

    try:
        # Code 8 at both slopes, and an A edge at each frequency for the delay of the rest of the chain
        middle = {"a": 8, "b": 8}
        reference = trips(middle, (SLOPE_110, SLOPE_80))
        for side in ("a", "b"):
            if None in reference[side]:
                raise RunError(f"no trip point for comparator {side.upper()} at code 8")
        system_ns = (edge_lag(trim_header, middle, "a", 110e3, "trim_edge_110k") + reference["a"][0] / SLOPE_110 * 1e3,
                     edge_lag(trim_header, middle, "a", 80e3, "trim_edge_80k") + reference["a"][1] / SLOPE_80 * 1e3)
        seen = {side: {8: predicted_lags(reference[side][0], reference[side][0], reference[side][1], system_ns)}
                for side in ("a", "b")}

        # search on the sum of the two errors, then the code with the smaller worse one
        def measure(codes):
            found = trips(codes, (SLOPE_110,))
            balance = {}
            for side in ("a", "b"):
                if found[side][0] is None:
                    balance[side] = None
                    continue
                lags = predicted_lags(found[side][0], reference[side][0], reference[side][1], system_ns)
                seen[side].setdefault(codes[side], lags)
                balance[side] = lags[0] + lags[1]
            return balance

        # a trip that rises with the code makes both errors fall
        guess = -TRIM_STEP * (1e3 / SLOPE_110 + 1e3 / SLOPE_80)
        trim_search(measure, {side: {8: sum(seen[side][8])} for side in ("a", "b")}, guess)
        codes = {side: minimax_code(seen[side]) for side in ("a", "b")}
        for side in ("a", "b"):
            for code, (late_110, late_80) in sorted(seen[side].items()):
                print(f"flip_trim: {side.upper()} code {code}: {late_110:.1f} ns at 110 kHz, {late_80:.1f} ns at 80 kHz",
                      file=sys.stderr)
        print(f"system_110k_ns = {system_ns[0]:.1f}")
        print(f"system_80k_ns = {system_ns[1]:.1f}")
        for side in ("a", "b"):
            predicted = seen[side][codes[side]]
            print(f"code_{side} = {codes[side]}")
            print(f"trim_{side}_110k_ns = {predicted[0]:.1f}")
            print(f"trim_{side}_80k_ns = {predicted[1]:.1f}")

        # the four edges at the corner
        lags = {}
        for side, freq in EDGES:
            name = f"edge_{side}_{int(freq / 1e3)}k"
            lags[name] = edge_lag(header_text, codes, side, freq, name)
        for name, lag in lags.items():
            print(f"lag_{name[5:]}_ns = {lag:.1f}")
        print(f"lag_ns = {worst_lag(lags):.1f}")
    except RunError as error:
        print(f"flip_trim: {error}", file=sys.stderr)
        return 1
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
