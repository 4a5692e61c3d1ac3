"""One flip in time: the stretch from the pass device's turn-off to phase 1, the sequencer's steps,
and the transducer's charge in each stretch."""
from .charge import HOLD, Interval
from .phases import flip_steps
from .transducer import charge_after_crossing


def flip_intervals(table, speed, side, freq, stop_s, start_s):
    """Intervals of a `side` flip whose pass device stops at stop_s and whose phase 1 starts at
    start_s, both from the current's zero crossing. freq None leaves the transducer out."""
    if start_s < stop_s:
        raise ValueError(f"phase 1 at {start_s} s starts before the pass device stops at {stop_s} s")
    low, new_low = (HOLD["b"], HOLD["a"]) if side == "a" else (HOLD["a"], HOLD["b"])
    stretches = [(start_s - stop_s, frozenset({low}), 0)]
    steps = flip_steps(table, speed, side)
    for k, step in enumerate(steps):
        lines = step.lines | {new_low} if k == len(steps) - 1 else step.lines
        stretches.append((step.seconds, lines, step.phase))
    intervals, time = [], stop_s
    for seconds, lines, phase in stretches:
        charge = 0.0 if freq is None else charge_after_crossing(freq, time, time + seconds)
        # a zero-length stretch is kept short but finite for the RC solution
        intervals.append(Interval(max(seconds, 1e-15), lines, phase, charge))
        time += seconds
    return intervals, time


def both_flips(table, speed, freq=None, stop_s=0.0, start_s=0.0):
    a, done = flip_intervals(table, speed, "a", freq, stop_s, start_s)
    b, _ = flip_intervals(table, speed, "b", freq, stop_s, start_s)
    return {"a": a, "b": b}, done
