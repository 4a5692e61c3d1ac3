"""The trim reach of cmp_trim (benches/trim_span.inc) on known trip points."""
import pytest

from spice import ROOT, run_deck


def deck(**trips):
    settings = "\n".join(f"set {name} = {value}" for name, value in trips.items())
    return f"""trim span known answer
R1 a 0 1k
V1 a 0 1
.control
op
{settings}
.endc
.include {ROOT}/benches/trim_span.inc
.end
"""


@pytest.mark.parametrize("low, high, up, down", [(2.38, 2.43, 30, 20), (2.37, 2.41, 10, 30)])
def test_shorter_side_in_either_order(tmp_path, low, high, up, down):
    code, figures, log = run_deck(deck(d_low=low, d_mid=2.40, d_high=high), tmp_path)
    assert code == 0, log
    assert figures["up_mv"] == pytest.approx(up, abs=1e-6)
    assert figures["down_mv"] == pytest.approx(down, abs=1e-6)
    assert figures["span_mv"] == pytest.approx(min(up, down), abs=1e-6)


def test_reversed_trim_gives_a_negative_span(tmp_path):
    code, figures, log = run_deck(deck(d_low=2.43, d_mid=2.40, d_high=2.38), tmp_path)
    assert code == 0, log
    assert figures["span_mv"] == pytest.approx(-30, abs=1e-6)


@pytest.mark.parametrize("trips", [dict(d_mid=2.40, d_high=2.43), dict(d_low=2.38, d_mid=2.40)])
def test_missing_trip_point_fails(tmp_path, trips):
    code, figures, log = run_deck(deck(**trips), tmp_path)
    assert "span_mv" not in figures and "up_mv" not in figures and "missing" in log
