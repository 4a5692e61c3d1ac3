import sys

import pytest

from spice import ROOT

sys.path.insert(0, str(ROOT))
from model.phases import flip_seconds, flip_steps, read_phase_table  # noqa: E402

TABLE = read_phase_table(ROOT / "rtl/mf_seq.sv")


def test_table_from_the_rtl():
    assert TABLE[0] == {4, 5, 6, 7}
    assert TABLE[1] == {1, 2, 3, 4}
    assert TABLE[10] == {1, 7}
    assert len(TABLE) == 11


def test_gaps_keep_only_lines_closed_on_both_sides():
    steps = flip_steps(TABLE, "fast")
    assert len(steps) == 14
    assert steps[0].lines == {1, 2, 9, 10} and not steps[0].gap
    assert steps[1].lines == {1, 2, 9} and steps[1].gap
    assert steps[13].lines == frozenset()


def test_b_flip_swaps_the_terminal_lines():
    first = flip_steps(TABLE, "fast", "b")[0]
    assert first.lines == {0, 3, 9, 10}


def test_step_lengths_follow_the_speed():
    fast, slow = flip_steps(TABLE, "fast"), flip_steps(TABLE, "slow")
    assert fast[0].seconds == pytest.approx(100e-9) and fast[1].seconds == pytest.approx(25e-9)
    assert slow[0].seconds == pytest.approx(150e-9)
    assert flip_seconds("fast") == pytest.approx(875e-9)
    assert flip_seconds("slow") == pytest.approx(1225e-9)


def test_bad_speed_or_side_fails():
    with pytest.raises(ValueError):
        flip_steps(TABLE, "medium")
    with pytest.raises(ValueError):
        flip_steps(TABLE, "fast", "c")


def test_table_with_a_missing_line_fails(tmp_path):
    text = (ROOT / "rtl/mf_seq.sv").read_text().replace("10: closed_in = 7'b1000001;", "")
    (tmp_path / "seq.sv").write_text(text)
    with pytest.raises(ValueError, match="10"):
        read_phase_table(tmp_path / "seq.sv")
