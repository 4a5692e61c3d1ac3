"""Known signals through the whole-circuit measurement (benches/fcr_measure.inc)."""
import math

import pytest

from spice import ROOT, pwl, run_deck

FREQ = 110e3
PERIOD = 1 / FREQ
CYCLES = 3
LEAD = 1e-6
CP = 80e-12
IPK = 2 * math.pi * FREQ * CP
EDGE = 1e-9
FLIP = 1e-6


def pulse_train(times, width, high=1.2):
    points = [(0, 0)]
    for start in times:
        points += [(start, 0), (start + EDGE, high), (start + width, high), (start + width + EDGE, 0)]
    points.append(((CYCLES + 1) * PERIOD, 0))
    return points


def deck(vrect_points, reqa_times, reqb_times, done_times, vab_at_done, vab_elsewhere, with_done=True,
         extra_ua=0, vhv_load="Rhv vhv 0 2.4meg"):
    # VA - VB equals vab_at_done for the first 60 ns of every DONE pulse and vab_elsewhere otherwise
    vab = [(0, vab_elsewhere)]
    for start in done_times:
        vab += [(start - 20e-9, vab_elsewhere), (start - 19e-9, vab_at_done),
                (start + 60e-9, vab_at_done), (start + 61e-9, vab_elsewhere)]
    vab.append(((CYCLES + 1) * PERIOD, vab_elsewhere))
    done_line = f"Vdone done 0 {pwl(pulse_train(done_times, 100e-9))}" if with_done else ""
    return f"""measurement known answer
.csparam freq={FREQ}
.csparam cycles={CYCLES}
.csparam rload=125k
.csparam lead={LEAD}
.csparam ipk={IPK}
.csparam cp={CP}
.csparam extra_ua={extra_ua}
Vrect vrect 0 {pwl(vrect_points)}
Rload vrect 0 125k
Vhv_meter vrect vhv 0
{vhv_load}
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
tran 2n {(CYCLES + (1 if extra_ua else 0)) * PERIOD} 0 2n
.endc
.include {ROOT}/benches/fcr_measure.inc
.end
"""


def flips(since=FLIP):
    # A's current crosses zero at LEAD + k T and B's at LEAD + (k + 1/2) T; DONE comes `since` later
    reqa = [LEAD + k * PERIOD + 100e-9 for k in range(CYCLES)]
    reqb = [LEAD + (k + 0.5) * PERIOD + 100e-9 for k in range(CYCLES)]
    done = sorted(t - 100e-9 + since for t in reqa + reqb)
    return reqa, reqb, done


def steady(level):
    return [(0, level), ((CYCLES + 1) * PERIOD, level)]


def test_known_answer(tmp_path):
    reqa, reqb, done = flips()
    code, figures, log = run_deck(deck(steady(2.4), reqa, reqb, done, 1.68, 0.9), tmp_path)
    assert code == 0, log
    assert figures["pout_uw"] == pytest.approx(2.4 ** 2 / 125e3 * 1e6, rel=0.01)
    assert figures["vrect_drift_pct"] == pytest.approx(0, abs=0.01)
    assert figures["overhead_vhv_uw"] == pytest.approx(2.4, rel=0.02)
    assert figures["overhead_vdda_uw"] == pytest.approx(1.2, rel=0.02)
    assert figures["overhead_uw"] == pytest.approx(3.6, rel=0.02)
    # the averaging window holds the last two cycles
    assert figures["flips_a"] == 2 and figures["flips_b"] == 2
    assert figures["flips_per_cycle"] == pytest.approx(2)
    # taken at the rising edge of DONE: the falling edge would give 0.9 / 2.4
    assert figures["eta_f"] == pytest.approx(0.7, abs=0.005)


def test_flip_charge_known_answer(tmp_path):
    # DONE 1 us after each crossing: Cp Voc (1 - cos(wt)) = 18.35 pC, or 0.0956 of Cp x 2.4 V
    reqa, reqb, done = flips()
    code, figures, log = run_deck(deck(steady(2.4), reqa, reqb, done, 1.68, 0.9), tmp_path)
    assert code == 0, log
    charge = CP * (1 - math.cos(2 * math.pi * FREQ * FLIP))
    assert figures["dq_flip_pc"] == pytest.approx(charge * 1e12, rel=0.02)
    assert figures["eta_eff"] == pytest.approx(0.7 - charge / (CP * 2.4), abs=0.003)


def test_flip_charge_grows_with_the_lag(tmp_path):
    # twice the time since the crossing gives nearly four times the charge, never a negative one
    reqa, reqb, done = flips(since=2 * FLIP)
    code, figures, log = run_deck(deck(steady(2.4), reqa, reqb, done, 1.68, 0.9), tmp_path)
    assert code == 0, log
    charge = CP * (1 - math.cos(2 * math.pi * FREQ * 2 * FLIP))
    assert figures["dq_flip_pc"] == pytest.approx(charge * 1e12, rel=0.02)
    assert figures["eta_eff"] < 0.7 - 3 * (1 - math.cos(2 * math.pi * FREQ * FLIP)) / 2.4


@pytest.mark.parametrize("levels, largest", [((2.40, 2.41, 2.43), 0.02 / 2.41),
                                             ((2.43, 2.41, 2.40), 0.02 / 2.43)])
def test_drift_is_the_largest_change_of_a_cycle_in_either_order(tmp_path, levels, largest):
    reqa, reqb, done = flips()
    # VRECT steps at the start of each cycle, so V(kT) is the level of cycle k - 1
    points = [(0, levels[0])]
    for cycle, level in enumerate(levels):
        points += [(cycle * PERIOD + EDGE, level), ((cycle + 1) * PERIOD, level)]
    points.append(((CYCLES + 1) * PERIOD, levels[-1]))
    code, figures, log = run_deck(deck(points, reqa, reqb, done, 1.68, 0.9), tmp_path)
    assert code == 0, log
    assert figures["vrect_drift_pct"] == pytest.approx(largest * 100, rel=0.05)


def test_missing_flips_give_no_efficiency(tmp_path):
    code, figures, log = run_deck(deck(steady(2.4), [], [], [], 1.68, 0.9), tmp_path)
    assert figures["flips_per_cycle"] == 0
    assert code != 0 and "eta_f" not in figures


def test_missing_done_net_fails(tmp_path):
    reqa, reqb, done = flips()
    code, figures, log = run_deck(deck(steady(2.4), reqa, reqb, done, 1.68, 0.9, with_done=False), tmp_path)
    assert code != 0 or "eta_f" not in figures


@pytest.mark.parametrize("extra_ua", [1, 2])
def test_meter_sees_the_extra_current_of_the_last_cycle(tmp_path, extra_ua):
    # VHV draws 1 uA, and extra_ua more from the start of the cycle after the measured ones
    step = CYCLES * PERIOD
    load = f"Ihv vhv 0 pwl(0 1u {step} 1u {step + 10e-9} {1 + extra_ua}u)"
    reqa, reqb, done = flips()
    code, figures, log = run_deck(deck(steady(2.4), reqa, reqb, done, 1.68, 0.9, extra_ua=extra_ua,
                                       vhv_load=load), tmp_path)
    assert code == 0, log
    assert figures["meter_delta_uw"] == pytest.approx(2.4 * extra_ua, rel=0.01)
    assert figures["meter_ratio"] == pytest.approx(1.0, abs=0.01)
    # the measured cycles do not see the extra current
    assert figures["overhead_vhv_uw"] == pytest.approx(2.4, rel=0.02)


def test_meter_reads_a_missing_extra_current_as_zero(tmp_path):
    reqa, reqb, done = flips()
    code, figures, log = run_deck(deck(steady(2.4), reqa, reqb, done, 1.68, 0.9, extra_ua=1), tmp_path)
    assert code == 0, log
    assert figures["meter_ratio"] == pytest.approx(0.0, abs=0.01)
