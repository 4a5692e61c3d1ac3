"""Readers of the datasheet's plot script (doc/plots.py)."""
import importlib.util

import pytest

from spice import ROOT

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def trip_log(tmp_path, codes):
    path = tmp_path / "run.log"
    path.write_text("".join(f"trip_mv_{code} = {2.5 * (code - 8):.3f}\n" for code in codes) + "other = 1\n")
    return path


def test_trips_of_every_code(tmp_path):
    trips = plots.read_trips(trip_log(tmp_path, range(16)))
    assert trips[0] == pytest.approx(-20.0)
    assert trips[15] == pytest.approx(17.5)


def test_a_missing_code_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="codes \\[5\\]"):
        plots.read_trips(trip_log(tmp_path, [code for code in range(16) if code != 5]))


def test_power_points_of_the_record():
    points = {job: (freq, speed, pout) for freq, speed, pout, job in
              plots.power_points(ROOT / "doc/records/speed_ends.rst")}
    assert points["fcr_80k:typ"] == (80.0, 0, pytest.approx(25.69))
    assert points["fcr_80k:typ:freq=110k"] == (110.0, 0, pytest.approx(31.53))
    assert points["fcr_110k:typ:freq=130k"] == (130.0, 1, pytest.approx(40.23))


def test_a_page_without_a_table_fails(tmp_path):
    page = tmp_path / "page.rst"
    page.write_text("Title\n=====\n\nNo table here.\n")
    with pytest.raises(plots.PlotError):
        plots.power_points(page)


def test_flip_window_around_the_first_done():
    times = [k * 1e-7 for k in range(40)]
    done = [1.2 if 20 <= k <= 21 or k >= 35 else 0.0 for k in range(40)]
    start, stop = plots.first_flip({"time": times, "xdut.done": done})
    assert start == pytest.approx(2.0e-6 - 1.4e-6)
    assert stop == pytest.approx(2.0e-6 + 0.4e-6)


def test_a_run_without_flip_or_done_fails():
    times = [k * 1e-7 for k in range(10)]
    with pytest.raises(plots.PlotError):
        plots.first_flip({"time": times, "xdut.done": [0.0] * 10})
    with pytest.raises(plots.PlotError):
        plots.first_flip({"time": times})
