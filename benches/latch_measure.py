#!/usr/bin/env python3
"""Latch, idle-timer and FLIP_EN figures from the waveforms of the rectifier block benches."""
import os
import sys
from pathlib import Path

LEVEL = 0.5
# A request must lie within this of its comparator's turn-off edge. The comparator output falls
# slowly at a crossing, so the latch may set a few ns before the output reaches half swing.
SET_WINDOW = 50e-9


class MeasureError(RuntimeError):
    pass


def read_columns(path, names):
    """Reads an ngspice wrdata file holding the named vectors, each with its own time column."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: expected {2 * len(names)} columns, found {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds no waveform")
    waves = {"time": [row[0] for row in rows]}
    for index, name in enumerate(names):
        waves[name] = [row[2 * index + 1] for row in rows]
    return waves


def crossings(times, values, rising, level=LEVEL):
    """Times at which values cross level in the given direction, interpolated."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("waveform is empty or its columns differ in length")
    found = []
    for index in range(1, len(times)):
        before, now = values[index - 1], values[index]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            fraction = (level - before) / (now - before)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def value_at(times, values, moment):
    if not times[0] <= moment <= times[-1]:
        raise MeasureError(f"no sample at {moment:.4g} s")
    for index in range(1, len(times)):
        if times[index] >= moment:
            span = times[index] - times[index - 1]
            fraction = (moment - times[index - 1]) / span if span > 0 else 1.0
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def last_edge(on_edges, off_edges, moment):
    """('on' or 'off', time) of the comparator edge last before moment, or (None, None)."""
    edges = [("on", t) for t in on_edges if t <= moment] + [("off", t) for t in off_edges if t <= moment]
    return max(edges, key=lambda edge: edge[1]) if edges else (None, None)


def nearest_edge(on_edges, off_edges, moment):
    """('on' or 'off', time) of the comparator edge nearest to moment, or (None, None)."""
    edges = [("on", t) for t in on_edges] + [("off", t) for t in off_edges]
    return min(edges, key=lambda edge: abs(edge[1] - moment)) if edges else (None, None)


def latch_edges(times, comparator, arm, request):
    """Blank and set timing of one latch, all signals scaled to 0..1.

    Returns (blanks, set delays, arms while off, sets not at a turn-off edge): each arming's time
    since its comparator turned on, and each request's time from its comparator's nearest edge,
    which must be a turn-off edge.
    """
    on_edges = crossings(times, comparator, True)
    off_edges = crossings(times, comparator, False)
    blanks, delays = [], []
    arms_off = sets_wrong = 0
    for moment in crossings(times, arm, True):
        kind, edge = last_edge(on_edges, off_edges, moment)
        if kind == "on":
            blanks.append(moment - edge)
        else:
            arms_off += 1
    for moment in crossings(times, request, True):
        kind, edge = nearest_edge(on_edges, off_edges, moment)
        if kind == "off" and abs(moment - edge) <= SET_WINDOW:
            delays.append(moment - edge)
        else:
            sets_wrong += 1
    return blanks, delays, arms_off, sets_wrong


def blank_figures(waves, latches):
    """Worst blank and set delay over the latches, given as (comparator, arm, request) names."""
    blanks, delays = [], []
    arms_off = sets_wrong = 0
    for names in latches:
        found = latch_edges(waves["time"], *(waves[name] for name in names))
        blanks += found[0]
        delays += found[1]
        arms_off += found[2]
        sets_wrong += found[3]
    figures = {"requests": len(delays) + sets_wrong, "arms_while_off": arms_off,
               "sets_off_crossing": sets_wrong}
    if blanks:
        figures["blank_min_ns"] = min(blanks) * 1e9
    if delays:
        figures["set_delay_max_ns"] = max(abs(delay) for delay in delays) * 1e9
    return figures


def restart_figures(waves):
    """The idle timer's first firing and what follows it, up to the first request."""
    time = waves["time"]
    fires = sorted([(t, "a") for t in crossings(time, waves["fa"], True)]
                   + [(t, "b") for t in crossings(time, waves["fb"], True)])
    figures = {"vterm_max": max(max(waves["va"]), max(waves["vb"]))}
    if not fires:
        return figures
    fire, side = fires[0]
    other = "b" if side == "a" else "a"
    figures["fire_us"] = fire * 1e6
    figures["forced_higher"] = int(value_at(time, waves["v" + side], fire)
                                   > value_at(time, waves["v" + other], fire))
    ends = [t for t in crossings(time, waves["f" + side], False) if t > fire]
    if ends:
        figures["force_ns"] = (ends[0] - fire) * 1e9
    conducting = [t for t in crossings(time, waves["gp" + side], False) if t >= fire]
    if conducting:
        figures["pass_on_ns"] = (conducting[0] - fire) * 1e9
    arms = [t for name in ("arma", "armb") for t in crossings(time, waves[name], True) if t > fire]
    if arms:
        figures["arm_us"] = min(arms) * 1e6
    for name, comparator in (("reqa", "cmpa"), ("reqb", "cmpb")):
        _, delays, _, wrong = latch_edges(time, waves[comparator], [0.0] * len(time), waves[name])
        requests = [t for t in crossings(time, waves[name], True) if t > fire]
        if requests and (not arms or requests[0] < min(arms)):
            figures["request_before_arm"] = 1
        figures[f"sets_off_crossing_{name[-1]}"] = wrong
        if requests:
            figures["request_us"] = min(figures.get("request_us", 1e9), requests[0] * 1e6)
    # The block bench has no array, so nothing flips after the request and VRECT is judged up to it.
    if "request_us" in figures:
        window = [v for moment, v in zip(time, waves["vrect"]) if moment <= figures["request_us"] * 1e-6]
        figures["vrect_min"] = min(window)
    return figures


def flipen_figures(waves):
    """FLIP_EN dropped after a request: DONE, the clear and the return to comparator control."""
    time = waves["time"]
    requests = crossings(time, waves["reqa"], True) + crossings(time, waves["reqb"], True)
    if not requests:
        raise MeasureError("no request")
    request = min(requests)
    drops = [t for t in crossings(time, waves["flip_en"], False) if t > request]
    if not drops:
        raise MeasureError("FLIP_EN never fell after the request")
    edges = [t for t in crossings(time, waves["clk"], True) if t > request]
    if not edges:
        raise MeasureError("no clock edge after the request")
    figures = {"drop_lead_ns": (edges[0] - drops[0]) * 1e9}
    dones = [t for t in crossings(time, waves["done"], True) if t > request]
    figures["dones"] = len(dones)
    if dones:
        figures["done_us"] = (dones[0] - request) * 1e6
        clears = [t for name in ("reqa", "reqb") for t in crossings(time, waves[name], False) if t > dones[0]]
        if clears:
            figures["clear_ns"] = (min(clears) - dones[0]) * 1e9
    # comparator control at the end: RUN high and each pass gate the complement of its comparator
    end = time[-1]
    figures["run_end"] = value_at(time, waves["run"], end)
    figures["control_errors"] = sum(
        int((value_at(time, waves["gp" + side], end) < LEVEL) != (value_at(time, waves["cmp" + side], end) > LEVEL))
        for side in ("a", "b"))
    figures["latched_end"] = int(max(value_at(time, waves["reqa"], end), value_at(time, waves["reqb"], end)) > LEVEL)
    return figures


BENCHES = {
    "blank": (["cmpa1", "arma1", "reqa1", "cmpb1", "armb1", "reqb1",
               "cmpa2", "arma2", "reqa2", "cmpb2", "armb2", "reqb2"],
              lambda waves: blank_figures(waves, [("cmpa1", "arma1", "reqa1"), ("cmpb1", "armb1", "reqb1"),
                                                  ("cmpa2", "arma2", "reqa2"), ("cmpb2", "armb2", "reqb2")])),
    "restart": (["va", "vb", "vrect", "fa", "fb", "gpa", "gpb", "cmpa", "cmpb", "arma", "armb", "reqa", "reqb"],
                restart_figures),
    "flipen": (["reqa", "reqb", "flip_en", "clk", "done", "run", "gpa", "gpb", "cmpa", "cmpb"],
               flipen_figures),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: latch_measure.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    names, measure = BENCHES[argv[0]]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(read_columns(folder / f"{argv[0]}.txt", names))
    except MeasureError as error:
        print(f"latch_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
