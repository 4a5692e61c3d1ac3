"""The capture sweep's flip check (benches/seq_capture.py) on known waveforms."""
import sys

import pytest

from spice import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import seq_capture as capture  # noqa: E402

VDD = 1.2
PERIOD = capture.PERIOD
REQUEST = 30e-9


def waves(states, start_edge, request=REQUEST, edges=45, mid_level=None):
    """Clock, lines, done and request for a run whose unit k after start_edge holds states[k]."""
    step = 0.5e-9
    times = [index * step for index in range(int((edges + 1) * PERIOD / step))]
    clock, request_wave = [], []
    lines = [[] for _ in range(capture.LINES)]
    done = []
    for moment in times:
        phase = (moment - capture.FIRST_EDGE) % PERIOD
        clock.append(VDD if 0 <= phase < PERIOD / 2 and moment >= capture.FIRST_EDGE else 0.0)
        request_wave.append(VDD if moment >= request else 0.0)
        # outputs change 0.3 ns after each edge
        edge = int((moment - capture.FIRST_EDGE - 0.3e-9) // PERIOD) if moment > capture.FIRST_EDGE + 0.3e-9 else -1
        unit = edge - start_edge
        ctrl, done_bit = states[unit] if 0 <= unit < len(states) else (0, 0)
        for k in range(capture.LINES):
            lines[k].append(VDD if ctrl >> k & 1 else 0.0)
        done.append(VDD if done_bit else 0.0)
    if mid_level is not None:
        lines[mid_level] = [VDD / 2] * len(times)
    return times, clock, lines, done, request_wave


def a_flip():
    return capture.expected_units(False, capture.FAST_UNITS)


def test_phase_table_swap_for_b():
    assert capture.closed(1, False) == 0b110_0000_0110
    assert capture.closed(1, True) == 0b110_0000_1001
    assert capture.closed(8, False) == 0


def test_flip_length_and_done():
    units = a_flip()
    assert len(units) == 7 * (capture.FAST_UNITS + 1) + 2
    assert units[-2:] == [(0, 1), (0, 0)]
    assert units[capture.FAST_UNITS] == (capture.closed(1, False) & capture.closed(2, False), 0)


@pytest.mark.parametrize("start_edge, late", [(2, 1), (3, 2)])
def test_good_flip_passes(start_edge, late):
    # the request at 30 ns meets edge 1 (37.5 ns), so edge 2 is one unit late
    start, units_late, errors = capture.check_flip(*waves(a_flip(), start_edge), VDD)
    assert errors == []
    assert units_late == late
    assert start == pytest.approx(capture.FIRST_EDGE + start_edge * PERIOD, abs=1e-9)


def test_b_flip_for_an_a_request_fails():
    states = capture.expected_units(True, capture.FAST_UNITS)
    _, _, errors = capture.check_flip(*waves(states, 2), VDD, units=capture.CHECKED_UNITS)
    assert errors and "unit 0" in errors[0]


def test_short_first_phase_fails():
    states = a_flip()
    short = states[:capture.FAST_UNITS - 1] + states[capture.FAST_UNITS:]
    _, _, errors = capture.check_flip(*waves(short, 2), VDD, units=capture.CHECKED_UNITS)
    assert any(f"unit {capture.FAST_UNITS - 1}:" in error for error in errors)


def test_slow_speed_fails_at_fast():
    states = capture.expected_units(False, 6)
    _, _, errors = capture.check_flip(*waves(states, 2), VDD, units=capture.CHECKED_UNITS)
    assert any(f"unit {capture.FAST_UNITS}:" in error for error in errors)


def test_start_three_units_late_fails():
    _, late, errors = capture.check_flip(*waves(a_flip(), 4), VDD)
    assert late == 3 and any("3 units after" in error for error in errors)


def test_mid_level_output_fails():
    _, _, errors = capture.check_flip(*waves(a_flip(), 2, mid_level=5), VDD)
    assert any("mid level" in error for error in errors)


def test_no_flip_fails():
    _, late, errors = capture.check_flip(*waves([], 2), VDD)
    assert late is None and errors == ["no flip started"]


def test_missing_column_fails():
    times, clock, lines, done, request = waves(a_flip(), 2)
    with pytest.raises(capture.RunError):
        capture.check_flip(times, clock, lines[:-1], done, request, VDD)


def test_request_that_never_rises_fails():
    times, clock, lines, done, request = waves(a_flip(), 2)
    with pytest.raises(capture.RunError, match="never rose"):
        capture.check_flip(times, clock, lines, done, [0.0] * len(times), VDD)


def test_unknown_corner_fails():
    with pytest.raises(capture.RunError, match="no corner"):
        capture.corner_header("nokit_corner")


def test_corner_header_from_the_limits():
    header, vdd = capture.corner_header("slow_cold")
    assert vdd == pytest.approx(1.08)
    assert "mos_ss" in header and ".temp 0" in header and "res_wcs" in header


def test_doc_table(tmp_path):
    table = tmp_path / "capture.txt"
    table.write_text("mf_seq slow_cold 15 0\nfirst_cut fast_hot 15 3 -3.0 ps from the edge, unit 3: wrong\n")
    doc = tmp_path / "seq_capture.rst"
    capture.write_doc(table, doc)
    text = doc.read_text()
    assert "   * - first_cut\n     - fast_hot\n     - 15\n     - 3\n     - -3.0 ps from the edge, unit 3: wrong\n" in text
    assert "   * - mf_seq\n     - slow_cold\n     - 15\n     - 0\n     - none\n" in text


@pytest.mark.parametrize("text", ["", "mf_seq slow_cold fifteen 0\n", "mf_seq slow_cold 15\n",
                                  "mf_seq slow_cold 15 2\n", "mf_seq slow_cold 15 0 unit 3: wrong\n"])
def test_garbled_table_fails(tmp_path, text):
    table = tmp_path / "capture.txt"
    table.write_text(text)
    with pytest.raises(capture.RunError):
        capture.write_doc(table, tmp_path / "seq_capture.rst")


def test_missing_netlist_fails(tmp_path):
    assert capture.main(["--netlist", str(tmp_path / "none.spice")]) == 1


@pytest.mark.parametrize("rows, problem", [
    ("mf_seq slow_cold 15 0\nfirst_cut slow_cold 15 2 x\n", None),
    ("mf_seq slow_cold 15 1 x\nfirst_cut slow_cold 15 2 x\n", "mf_seq fails 1 of 15"),
    ("mf_seq slow_cold 15 0\nfirst_cut slow_cold 15 0\n", "does not catch"),
    ("mf_seq slow_cold 15 0\n", "lacks rows"),
])
def test_verdict(tmp_path, rows, problem):
    table = tmp_path / "capture.txt"
    table.write_text(rows)
    problems = capture.verdict(table)
    if problem is None:
        assert problems == []
    else:
        assert any(problem in text for text in problems)
        assert capture.main(["--verdict", "--table", str(table)]) == 1
