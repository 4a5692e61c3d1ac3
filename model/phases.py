"""The sequencer's phase table, read from the RTL, as a schedule of switch-line states."""
import re
from dataclasses import dataclass
from pathlib import Path

UNIT_S = 25e-9
ON_UNITS = {"fast": 4, "slow": 6}
GAP_UNITS = 1
PHASES = 7
LINES = 11

# A B-flip swaps the terminal pairs of lines, as the sequencer's ctrl assignment does
B_FLIP_SWAP = {0: 1, 1: 0, 2: 3, 3: 2, 4: 5, 5: 4}

ENTRY = re.compile(r"^\s*(\d+)\s*:\s*closed_in\s*=\s*7'b([01]{7})\s*;", re.M)


@dataclass(frozen=True)
class Step:
    """One stretch of a flip: a phase (gap False) or the gap unit after it."""
    phase: int
    gap: bool
    seconds: float
    lines: frozenset


def read_phase_table(path):
    """{line: frozenset of phases (1 to 7) in which it is closed in an A-flip} from rtl/mf_seq.sv."""
    text = Path(path).read_text()
    table = {}
    for line, bits in ENTRY.findall(text):
        # bit p - 1 is phase p, and the literal is written MSB first
        table[int(line)] = frozenset(p for p in range(1, PHASES + 1) if bits[PHASES - p] == "1")
    missing = sorted(set(range(LINES)) - set(table))
    if missing:
        raise ValueError(f"{path}: closed_in has no entry for lines {missing}")
    return table


def flip_steps(table, speed="fast", side="a"):
    """The 14 steps of one flip: seven phases, each followed by a gap.

    In a gap only the lines closed on both sides of it stay closed, and after phase 7 none does.
    """
    if speed not in ON_UNITS:
        raise ValueError(f"speed must be one of {sorted(ON_UNITS)}, not {speed!r}")
    if side not in ("a", "b"):
        raise ValueError(f"side must be 'a' or 'b', not {side!r}")

    def named(lines):
        if side == "a":
            return frozenset(lines)
        return frozenset(B_FLIP_SWAP.get(line, line) for line in lines)

    steps = []
    for phase in range(1, PHASES + 1):
        on = {line for line, phases in table.items() if phase in phases}
        kept = {line for line in on if phase + 1 in table[line]}
        steps.append(Step(phase, False, ON_UNITS[speed] * UNIT_S, named(on)))
        steps.append(Step(phase, True, GAP_UNITS * UNIT_S, named(kept)))
    return steps


def flip_seconds(speed="fast"):
    return PHASES * (ON_UNITS[speed] + GAP_UNITS) * UNIT_S
