"""Known supply currents and gate waveforms through the seq_power measurement (benches/seq_power.inc)."""
import pytest

from spice import ROOT, pwl, run_deck

VDD = 1.2
PERIOD = 1 / 110e3
START = 300e-9
FLIP_A = 500.007e-9
FLIP_B = FLIP_A + PERIOD / 2 + 13e-9 - 122 * 25e-9
IDLE_FROM = 3.2e-6
END = IDLE_FROM + 1e-6
STOP = END + 10e-9

IDLE = 2e-6
FLIP_CHARGE = 1e-12
FLIP_PULSE = 100e-9
DONE_DELAY = 380e-9
DONE_WIDTH = 30e-9
EDGE = 1e-9
GATE_WIDTH = 200e-9


def pulses(starts, width, high):
    points = [(0, 0)]
    for start in starts:
        points += [(start, 0), (start + EDGE, high), (start + width, high), (start + width + EDGE, 0)]
    points.append((STOP, 0))
    return pwl(points)


def deck(delays=None, stop=STOP, supply="VDDQ", done=True):
    """delays shifts a gate-level output (g0 ... g10, done) behind its RTL copy, in seconds."""
    delays = delays or {}
    flips = (FLIP_A, FLIP_B)

    # each output is high once a flip, phase k from 25k ns after the request
    lines = []
    for k in range(11):
        starts = [flip + 25e-9 * (k + 1) for flip in flips]
        shift = delays.get(f"g{k}", 0)
        lines.append(f"Vg{k} g{k} 0 {pulses([t + shift for t in starts], GATE_WIDTH, VDD)}")
        lines.append(f"Vr{k} r{k} 0 {pulses(starts, GATE_WIDTH, VDD)}")
    done_starts = [flip + DONE_DELAY for flip in flips] if done else []
    lines.append(f"Vdone done 0 {pulses([t + delays.get('done', 0) for t in done_starts], DONE_WIDTH, VDD)}")
    lines.append(f"Vrdone r_done 0 {pulses(done_starts, DONE_WIDTH, VDD)}")

    # Breakpoints at the window ends keep the measures on time points.
    flip_current = [(0, 0), (START, 0), (IDLE_FROM, 0), (END, 0), (STOP, 0)]
    for flip in flips:
        flip_current += [(flip + 20e-9, 0), (flip + 20e-9 + EDGE, FLIP_CHARGE / FLIP_PULSE),
                         (flip + 20e-9 + FLIP_PULSE, FLIP_CHARGE / FLIP_PULSE),
                         (flip + 20e-9 + FLIP_PULSE + EDGE, 0)]
    flip_current.sort()
    body = "\n".join(lines)
    return f"""seq power known answer
.param tper={PERIOD}
.param tflip_a={FLIP_A}
.param tflip_b={FLIP_B}
.param tstart={START}
.param tidle_from={IDLE_FROM}
.param tidle_to={END}
.csparam tper={{tper}}
.csparam tflip_a={{tflip_a}}
.csparam tflip_b={{tflip_b}}
.csparam tstart={{tstart}}
.csparam tidle_from={{tidle_from}}
.csparam tidle_to={{tidle_to}}
{supply} vddq 0 {VDD}
Iidle vddq 0 {IDLE}
Iflip vddq 0 {pwl(flip_current)}
{body}
.tran 2n {stop} 0 20n
.control
run
.endc
.include {ROOT}/benches/seq_power.inc
.end
"""


def test_power_and_flip_energy(tmp_path):
    code, figures, log = run_deck(deck(), tmp_path)
    assert code == 0, log
    assert figures["p_uw"] == pytest.approx(1e6 * VDD * (IDLE + 2 * FLIP_CHARGE / PERIOD), rel=1e-3)
    assert figures["p_idle_uw"] == pytest.approx(1e6 * VDD * IDLE, rel=1e-3)
    assert figures["e_flip_pj"] == pytest.approx(1e12 * VDD * FLIP_CHARGE, rel=1e-2)


def test_flip_time_from_the_rising_edge_of_done(tmp_path):
    code, figures, log = run_deck(deck(), tmp_path)
    assert code == 0, log
    assert figures["flip_ns"] == pytest.approx(1e9 * (DONE_DELAY + EDGE / 2), abs=0.05)
    assert figures["rtl_mismatch_ns"] == pytest.approx(0, abs=0.01)


# A delay on both edges of both flips puts four delays into the disagreement.
@pytest.mark.parametrize("delays", [
    {"g0": 6e-9, "g8": 2e-9},
    {"g0": 2e-9, "g8": 6e-9},
    {"g3": 1e-9, "done": 5e-9},
])
def test_worst_output_against_rtl(tmp_path, delays):
    code, figures, log = run_deck(deck(delays), tmp_path)
    assert code == 0, log
    assert figures["rtl_mismatch_ns"] == pytest.approx(4e9 * max(delays.values()), abs=0.05)


# The run stops halfway through the idle window, after both flips.
def test_short_run_prints_nothing(tmp_path):
    code, figures, log = run_deck(deck(stop=IDLE_FROM + 0.5e-6), tmp_path)
    assert "p_uw" not in figures and "p_idle_uw" not in figures
    assert "before the idle window does" in log


def test_missing_supply_current_fails(tmp_path):
    code, figures, log = run_deck(deck(supply="VOTHER"), tmp_path)
    assert "p_uw" not in figures


def test_done_that_never_rises_fails(tmp_path):
    code, figures, log = run_deck(deck(done=False), tmp_path)
    assert "flip_ns" not in figures
