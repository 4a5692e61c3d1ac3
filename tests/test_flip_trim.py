import re
import sys

import pytest

from spice import ROOT

sys.path.insert(0, str(ROOT / "benches"))
from flip_trim import (RunError, corner_header, crossing, edge_deck, minimax_code,  # noqa: E402
                       predicted_lags, ramp_windows, read_wrdata, trim_deck, trim_search, worst_lag)


def ramp(start, stop, count=101):
    return [start + (stop - start) * k / (count - 1) for k in range(count)]


def test_crossing_rising_and_falling():
    times = ramp(0, 1e-6)
    up = ramp(0, 2.0)
    flat = [1.0] * len(times)
    assert crossing(times, up, flat, rising=True) == pytest.approx(0.5e-6, rel=1e-6)
    assert crossing(times, up, flat, rising=False) is None
    down = ramp(2.0, 0)
    assert crossing(times, down, [0.5] * len(times), rising=False) == pytest.approx(0.75e-6, rel=1e-6)


def test_crossing_honours_start_time():
    times = ramp(0, 4e-6, 401)
    pulse = [1.0 if 1e-6 <= t < 2e-6 or 3e-6 <= t else 0.0 for t in times]
    half = [0.5] * len(times)
    assert crossing(times, pulse, half, rising=True) == pytest.approx(1e-6, abs=1e-8)
    assert crossing(times, pulse, half, rising=True, after=2.5e-6) == pytest.approx(3e-6, abs=1e-8)


def test_crossing_of_empty_wave_fails():
    with pytest.raises(RunError):
        crossing([], [], [], rising=True)


def linear_offsets(offset_a, offset_b, slope_a, slope_b, calls):
    def measure(codes):
        calls.append(dict(codes))
        return {"a": offset_a + slope_a * (codes["a"] - 8), "b": offset_b + slope_b * (codes["b"] - 8)}
    return measure


@pytest.mark.parametrize("slope_a, slope_b", [(2.5, -2.5), (-2.5, 2.5)])
def test_search_finds_the_nulling_code_in_either_direction(slope_a, slope_b):
    calls = []
    codes, residual = trim_search(linear_offsets(-7.4, 5.1, slope_a, slope_b, calls))
    assert codes["a"] == 8 + round(7.4 / slope_a)
    assert codes["b"] == 8 + round(-5.1 / slope_b)
    assert abs(residual["a"]) <= 1.25 and abs(residual["b"]) <= 1.25
    assert len(calls) <= 6


def test_search_out_of_range_stops_at_the_nearer_end():
    codes, residual = trim_search(linear_offsets(30.0, -30.0, 2.5, 2.5, []))
    assert codes == {"a": 0, "b": 15}
    assert residual["a"] == pytest.approx(10.0) and residual["b"] == pytest.approx(-12.5)


def test_search_without_trip_fails():
    def measure(codes):
        return {"a": 1.0, "b": None}
    with pytest.raises(RunError):
        trim_search(measure)


def bent_offsets(zero_a, zero_b, direction):
    # monotonic and steeper towards the upper codes, as the trim DAC
    def offset(code, zero):
        x = direction * (code - zero)
        return 3.0 * x + 0.08 * x * abs(x)

    def measure(codes):
        return {"a": offset(codes["a"], zero_a), "b": offset(codes["b"], zero_b)}
    return measure, offset


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("guess", [-244.0, 3.0, 40.0])
def test_search_from_a_known_code_matches_a_full_scan(direction, guess):
    for zero_a, zero_b in [(9.3, 10.6), (2.2, 13.9), (8.4, 7.6), (-3.0, 18.0), (14.7, 0.4)]:
        measure, offset = bent_offsets(zero_a, zero_b, direction)
        calls = []

        def counted(codes):
            calls.append(dict(codes))
            return measure(codes)
        known = {"a": {8: offset(8, zero_a)}, "b": {8: offset(8, zero_b)}}
        codes, residual = trim_search(counted, known, guess)
        for side, zero in (("a", zero_a), ("b", zero_b)):
            assert codes[side] == min(range(16), key=lambda code: abs(offset(code, zero)))
            assert residual[side] == offset(codes[side], zero)
        assert len(calls) <= 6


def test_search_with_a_good_guess_takes_two_runs():
    calls = []
    known = {"a": {8: 306.8}, "b": {8: 311.8}}
    codes, _ = trim_search(linear_offsets(306.8, 311.8, -246.0, -246.0, calls), known, -244.0)
    assert codes == {"a": 9, "b": 9}
    assert calls == [{"a": 9, "b": 9}, {"a": 10, "b": 10}]


def test_search_closes_a_wide_bracket():
    # a poor guess jumps from 8 to 10, past the zero just above 8
    calls = []
    codes, residual = trim_search(linear_offsets(-1.0, -1.0, 1.1, 1.1, calls), {"a": {8: -1.0}, "b": {8: -1.0}}, 0.5)
    assert calls == [{"a": 10, "b": 10}, {"a": 9, "b": 9}]
    assert codes == {"a": 9, "b": 9} and residual["a"] == pytest.approx(0.1)


def test_search_from_a_known_code_stops_at_the_nearer_end():
    measure = linear_offsets(30.0, -30.0, 2.5, 2.5, [])
    codes, residual = trim_search(measure, {"a": {8: 30.0}, "b": {8: -30.0}}, -2.5)
    assert codes == {"a": 0, "b": 15}
    assert residual["a"] == pytest.approx(10.0) and residual["b"] == pytest.approx(-12.5)


def test_search_of_a_flat_offset_fails():
    def measure(codes):
        return {"a": 5.0, "b": -1.0 + 0.5 * codes["b"]}
    with pytest.raises(RunError):
        trim_search(measure, {"a": {8: 5.0}, "b": {8: 3.0}}, -1.0)


def test_search_without_trip_after_a_known_code_fails():
    def measure(codes):
        return {"a": -1.0, "b": float("nan")}
    with pytest.raises(RunError):
        trim_search(measure, {"a": {8: 4.0}, "b": {8: 4.0}}, -1.0)


def test_read_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" 0 1 0 2\n 1e-9 3 1e-9 4\n")
    assert read_wrdata(path, 2) == [[0.0, 1e-9], [1.0, 3.0], [2.0, 4.0]]
    path.write_text(" 0 1 0\n 1e-9 3 1e-9 4\n")
    with pytest.raises(RunError):
        read_wrdata(path, 2)
    path.write_text(" 0 1 0 x\n 1e-9 3 1e-9 4\n")
    with pytest.raises(RunError):
        read_wrdata(path, 2)


def test_trim_header_keeps_process_and_seed():
    header = "* ss\n.lib models mos_ss_mismatch\n.option seed=7\n.temp 0\n.param vdd=1.08\n"
    trimmed = corner_header(header, temp=27, vdd=1.2)
    assert "mos_ss_mismatch" in trimmed and "seed=7" in trimmed
    assert ".temp 27" in trimmed and ".param vdd=1.2" in trimmed and "1.08" not in trimmed


def test_worst_lag_reads_an_early_edge_as_its_size():
    assert worst_lag({"a_110k": 120.0, "b_110k": -339.0, "a_80k": 50.0, "b_80k": -10.0}) == 339.0


@pytest.mark.parametrize("first, second", [(250.0, -260.0), (-260.0, 250.0)])
def test_worst_lag_in_either_order(first, second):
    assert worst_lag({"a": first, "b": second}) == 260.0
    assert worst_lag({"b": second, "a": first}) == 260.0


def test_worst_lag_of_no_edge_fails():
    with pytest.raises(RunError):
        worst_lag({})


def test_predicted_lags_known_answer():
    # 3.8 mV below VRECT at 38 mV/us is 100 ns early at the comparator, on top of 200 ns of chain
    assert predicted_lags(-3.8, -3.8, -2.0, (200.0, 150.0)) == pytest.approx((300.0, 250.0))
    # a code that moves the trip up by 7.6 mV moves the 80 kHz trip by the same 7.6 mV
    assert predicted_lags(3.8, -3.8, -2.0, (200.0, 150.0)) == pytest.approx((100.0, -130.0))


@pytest.mark.parametrize("lags", [{7: (120.0, -40.0), 8: (60.0, -100.0), 9: (0.0, -160.0)},
                                  {9: (-40.0, 120.0), 8: (-100.0, 60.0), 7: (-160.0, 0.0)}])
def test_minimax_code_takes_the_smaller_worse_error(lags):
    assert minimax_code(lags) == 8


def test_minimax_code_of_nothing_fails():
    with pytest.raises(RunError):
        minimax_code({})


def test_ramp_windows_follow_each_slope():
    windows = ramp_windows((38.0, 20.0))
    assert windows[0][1] - windows[0][0] == pytest.approx(0.14 / 38.0 * 1e-3, rel=1e-9)
    assert windows[1][1] - windows[1][0] == pytest.approx(0.14 / 20.0 * 1e-3, rel=1e-9)
    assert windows[1][0] > windows[0][1]


def test_trim_deck_stops_after_both_trips_of_the_last_ramp():
    deck = trim_deck("* typ", "cells.spice", {"a": 8, "b": 3}, 2.5, (38.0, 20.0))
    start = ramp_windows((38.0, 20.0))[-1][0]
    assert f"stop when time > {start:.6e} when v(outa) < 0.6250 when v(outb) < 0.6250" in deck
    assert f" {start:.6e} 2.570000 " in deck
    assert deck.index("stop when") < deck.index("tran ")


@pytest.mark.parametrize("side, own", [("a", "reqa"), ("b", "reqb")])
def test_edge_deck_stops_on_its_own_flip(side, own):
    deck = edge_deck("* typ", "", "cells.spice", {"a": 8, "b": 8}, side, 110e3)
    vrect = 4 * 110e3 * 80e-12 * 125e3 / (1 + 2 * 110e3 * 80e-12 * 125e3 * (1 - 0.66))
    assert f"stop when v(line10) > {0.7 * vrect:.4f} when v({own}) > 0.6" in deck
    assert "method=gear chgtol=1e-16" in deck
    assert re.search(r"^tran 2n \S+ 0 2n$", deck, re.M)
    assert deck.index("stop when") < deck.index("tran ")
