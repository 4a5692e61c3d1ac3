"""Known signals through the whole-circuit measurement (benches/fcr_measure.inc)."""
import pytest

from spice import ROOT, pwl, run_deck

FREQ = 110e3
PERIOD = 1 / FREQ
EDGE = 1e-9


def pulse_train(times, width, high=1.2):
    points = [(0, 0)]
    for start in times:
        points += [(start, 0), (start + EDGE, high), (start + width, high), (start + width + EDGE, 0)]
    points.append((12 * PERIOD, 0))
    return points


def deck(vrect_points, reqa_times, reqb_times, done_times, vab_at_done, vab_elsewhere, with_done=True):
    # VA - VB equals vab_at_done for the first 60 ns of every DONE pulse and vab_elsewhere otherwise
    vab = [(0, vab_elsewhere)]
    for start in done_times:
        vab += [(start - 20e-9, vab_elsewhere), (start - 19e-9, vab_at_done),
                (start + 60e-9, vab_at_done), (start + 61e-9, vab_elsewhere)]
    vab.append((12 * PERIOD, vab_elsewhere))
    done_line = f"Vdone done 0 {pwl(pulse_train(done_times, 100e-9))}" if with_done else ""
    return f"""measurement known answer
.csparam freq={FREQ}
.csparam cycles=11
.csparam rload=125k
Vrect vrect 0 {pwl(vrect_points)}
Rload vrect 0 125k
Vhv_meter vrect vhv 0
Rhv vhv 0 2.4meg
Vdda vdda_src 0 1.2
Rdda vdda_src vdda 1m
Rdda_load vdda 0 1.2meg
Vb vb 0 0
Va va vb {pwl(vab)}
.subckt probe
Vreqa reqa 0 {pwl(pulse_train(reqa_times, 1e-6))}
Vreqb reqb 0 {pwl(pulse_train(reqb_times, 1e-6))}
{done_line}
.ends
Xdut probe
.control
tran 2n {11 * PERIOD} 0 2n
.endc
.include {ROOT}/benches/fcr_measure.inc
.end
"""


def flips(first_cycle=0):
    reqa = [(k + 0.5) * PERIOD for k in range(first_cycle, 11)]
    reqb = [(k + 0.02) * PERIOD for k in range(first_cycle, 11)]
    done = sorted(t + 1e-6 for t in reqa + reqb)
    return reqa, reqb, done


def steady(level):
    return [(0, level), (12 * PERIOD, level)]


def test_known_answer(tmp_path):
    reqa, reqb, done = flips()
    code, figures, log = run_deck(deck(steady(2.4), reqa, reqb, done, 1.68, 0.9), tmp_path)
    assert code == 0, log
    assert figures["pout_uw"] == pytest.approx(2.4 ** 2 / 125e3 * 1e6, rel=0.01)
    assert figures["vrect_drift_pct"] == pytest.approx(0, abs=0.01)
    assert figures["overhead_vhv_uw"] == pytest.approx(2.4, rel=0.02)
    assert figures["overhead_vdda_uw"] == pytest.approx(1.2, rel=0.02)
    assert figures["overhead_uw"] == pytest.approx(3.6, rel=0.02)
    assert figures["flips_a"] == 5 and figures["flips_b"] == 5
    assert figures["flips_per_cycle"] == pytest.approx(2)
    # taken at the rising edge of DONE: the falling edge would give 0.9 / 2.4
    assert figures["eta_f"] == pytest.approx(0.7, abs=0.005)


def test_drift_is_the_largest_step_in_either_order(tmp_path):
    reqa, reqb, done = flips()
    means = [2.40, 2.40, 2.40, 2.40, 2.40, 2.40, 2.40, 2.41, 2.43, 2.43, 2.43]
    results = []
    for order in (means, means[:6] + means[6:][::-1]):
        points = []
        for cycle, level in enumerate(order):
            points += [(cycle * PERIOD + EDGE, level), ((cycle + 1) * PERIOD, level)]
        folder = tmp_path / str(len(results))
        folder.mkdir()
        code, figures, log = run_deck(deck([(0, order[0])] + points, reqa, reqb, done, 1.68, 0.9), folder)
        assert code == 0, log
        results.append(figures["vrect_drift_pct"])
    assert results[0] == pytest.approx(0.02 / 2.41 * 100, rel=0.05)
    assert results[1] == pytest.approx(0.02 / 2.43 * 100, rel=0.05)


def test_missing_flips_give_no_efficiency(tmp_path):
    reqa, reqb, done = flips()
    code, figures, log = run_deck(deck(steady(2.4), [], [], [], 1.68, 0.9), tmp_path)
    assert figures["flips_per_cycle"] == 0
    assert code != 0 and "eta_f" not in figures


def test_missing_done_net_fails(tmp_path):
    reqa, reqb, done = flips()
    code, figures, log = run_deck(deck(steady(2.4), reqa, reqb, done, 1.68, 0.9, with_done=False), tmp_path)
    assert code != 0 or "eta_f" not in figures
