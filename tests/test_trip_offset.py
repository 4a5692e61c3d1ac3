"""The comparator trip point of cmp_offset (benches/trip_offset.inc) on known waveforms."""
import pytest

from spice import ROOT, pwl, run_deck


def deck(trip_mv, with_output=True):
    # VA falls 1 mV/us through VRECT = 2.4 V from +60 mV and OUTA falls where VA - VRECT = trip_mv.
    start = 5e-6
    t_trip = start + (60 - trip_mv) * 1e-6
    out = [(0, 0), (1e-6, 0), (1.001e-6, 2.4), (t_trip, 2.4), (t_trip + 1e-9, 0), (130e-6, 0)]
    output = f"Vouta outa 0 {pwl(out)}" if with_output else ""
    return f"""trip offset known answer
Vhv vhv 0 2.4
Va va 0 {pwl([(0, 2.46), (start, 2.46), (125e-6, 2.34), (130e-6, 2.34)])}
{output}
.control
tran 10n 130u
.endc
.include {ROOT}/benches/trip_offset.inc
.end
"""


@pytest.mark.parametrize("trip_mv", [4.0, -3.0])
def test_signed_trip_point(tmp_path, trip_mv):
    code, figures, log = run_deck(deck(trip_mv), tmp_path)
    assert code == 0, log
    assert figures["vos_mv"] == pytest.approx(trip_mv, abs=0.05)


def test_missing_output_fails(tmp_path):
    code, figures, log = run_deck(deck(4.0, with_output=False), tmp_path)
    assert code != 0 and "vos_mv" not in figures
