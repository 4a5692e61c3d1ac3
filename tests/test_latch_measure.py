"""Latch, idle-timer and FLIP_EN figures (benches/latch_measure.py) on known waveforms."""
import sys

import pytest

from spice import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import latch_measure as measure  # noqa: E402

NS = 1e-9
US = 1e-6


def pulse(times, start, stop, high=1.0):
    """A pulse with 0.2 ns edges, sampled at times."""
    values = []
    for moment in times:
        if moment < start or moment > stop + 0.2 * NS:
            values.append(0.0)
        elif moment < start + 0.2 * NS:
            values.append(high * (moment - start) / (0.2 * NS))
        elif moment <= stop:
            values.append(high)
        else:
            values.append(high * (1 - (moment - stop) / (0.2 * NS)))
    return values


def grid(stop, step=0.1 * NS):
    return [index * step for index in range(int(round(stop / step)) + 1)]


def latch(times, on, off, arm, request):
    return (pulse(times, on, off), pulse(times, arm, off + 70 * NS), pulse(times, request, request + 70 * NS))


# blank and set

def test_known_blank_and_set_delay():
    times = grid(4 * US, 0.5 * NS)
    comparator, arm, request = latch(times, 1 * US, 3 * US, 1 * US + 40 * NS, 3 * US + 1 * NS)
    blanks, delays, arms_off, wrong = measure.latch_edges(times, comparator, arm, request)
    assert blanks == [pytest.approx(40 * NS, abs=0.3 * NS)]
    assert delays == [pytest.approx(1 * NS, abs=0.3 * NS)]
    assert (arms_off, wrong) == (0, 0)


def test_set_on_a_turn_on_edge_is_counted():
    times = grid(4 * US, 0.5 * NS)
    comparator, arm, _ = latch(times, 1 * US, 3 * US, 1 * US + 40 * NS, 0)
    request = pulse(times, 1 * US + 2 * NS, 1.2 * US)
    _, delays, _, wrong = measure.latch_edges(times, comparator, arm, request)
    assert delays == [] and wrong == 1


def test_late_request_is_not_at_the_crossing():
    times = grid(4 * US, 0.5 * NS)
    comparator, arm, request = latch(times, 1 * US, 3 * US, 1 * US + 40 * NS, 3 * US + 200 * NS)
    _, delays, _, wrong = measure.latch_edges(times, comparator, arm, request)
    assert delays == [] and wrong == 1


def test_arming_while_off_is_counted():
    times = grid(4 * US, 0.5 * NS)
    comparator, _, request = latch(times, 1 * US, 3 * US, 0, 3 * US + 1 * NS)
    arm = pulse(times, 0.5 * US, 0.6 * US)
    blanks, _, arms_off, _ = measure.latch_edges(times, comparator, arm, request)
    assert blanks == [] and arms_off == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_latch_in_either_order(order):
    times = grid(4 * US, 0.5 * NS)
    cases = [latch(times, 1 * US, 3 * US, 1 * US + 40 * NS, 3 * US + 1 * NS),
             latch(times, 1 * US, 3 * US, 1 * US + 20 * NS, 3 * US + 3 * NS)]
    waves = {"time": times}
    names = []
    for slot, index in enumerate(order):
        comparator, arm, request = cases[index]
        waves.update({f"c{slot}": comparator, f"a{slot}": arm, f"r{slot}": request})
        names.append((f"c{slot}", f"a{slot}", f"r{slot}"))
    figures = measure.blank_figures(waves, names)
    assert figures["blank_min_ns"] == pytest.approx(20, abs=0.3)
    assert figures["set_delay_max_ns"] == pytest.approx(3, abs=0.3)
    assert figures["requests"] == 2 and figures["sets_off_crossing"] == 0


def test_no_arming_prints_no_blank():
    times = grid(4 * US, 0.5 * NS)
    comparator, _, request = latch(times, 1 * US, 3 * US, 0, 3 * US + 1 * NS)
    waves = {"time": times, "c": comparator, "a": [0.0] * len(times), "r": request}
    assert "blank_min_ns" not in measure.blank_figures(waves, [("c", "a", "r")])


# idle restart

def restart_waves(forced, va_high):
    times = grid(40 * US, 20 * NS)
    high, low = [2.0] * len(times), [0.2] * len(times)
    waves = {"time": times, "va": high if va_high else low, "vb": low if va_high else high,
             "vrect": [2.4 - 0.1 * (moment > 20 * US) - 0.5 * (moment > 30 * US) for moment in times]}
    fire = pulse(times, 20 * US, 20.8 * US)
    waves["fa"], waves["fb"] = (fire, [0.0] * len(times)) if forced == "a" else ([0.0] * len(times), fire)
    on = [1 - value for value in pulse(times, 20.02 * US, 26 * US)]
    waves["gpa"], waves["gpb"] = (on, [1.0] * len(times)) if forced == "a" else ([1.0] * len(times), on)
    comparator = pulse(times, 21 * US, 25 * US)
    idle = [0.0] * len(times)
    waves.update({"cmpa": comparator if forced == "a" else idle, "cmpb": idle if forced == "a" else comparator,
                  "arma": pulse(times, 21.04 * US, 25.1 * US) if forced == "a" else idle,
                  "armb": idle if forced == "a" else pulse(times, 21.04 * US, 25.1 * US),
                  "reqa": pulse(times, 25.02 * US, 25.1 * US) if forced == "a" else idle,
                  "reqb": idle if forced == "a" else pulse(times, 25.02 * US, 25.1 * US)})
    return waves


@pytest.mark.parametrize("forced", ["a", "b"])
def test_restart_on_the_higher_terminal(forced):
    figures = measure.restart_figures(restart_waves(forced, va_high=forced == "a"))
    assert figures["fire_us"] == pytest.approx(20, abs=0.03)
    assert figures["forced_higher"] == 1
    assert figures["force_ns"] == pytest.approx(800, abs=30)
    assert figures["pass_on_ns"] == pytest.approx(20, abs=30)
    assert figures["arm_us"] == pytest.approx(21.04, abs=0.03)
    assert figures["request_us"] == pytest.approx(25.02, abs=0.03)
    assert figures["vrect_min"] == pytest.approx(2.3, abs=1e-9)
    assert figures["vterm_max"] == pytest.approx(2.0)
    assert figures[f"sets_off_crossing_{forced}"] == 0


@pytest.mark.parametrize("forced", ["a", "b"])
def test_restart_on_the_lower_terminal_is_flagged(forced):
    figures = measure.restart_figures(restart_waves(forced, va_high=forced != "a"))
    assert figures["forced_higher"] == 0


def test_no_firing_prints_no_restart_figures():
    waves = restart_waves("a", True)
    waves["fa"] = [0.0] * len(waves["time"])
    figures = measure.restart_figures(waves)
    assert "fire_us" not in figures and "vrect_min" not in figures


# FLIP_EN drop

def flipen_waves(swap_gates=False):
    times = grid(2 * US, 0.5 * NS)
    clock = [1.0 if (moment % (25 * NS)) < 12.5 * NS else 0.0 for moment in times]
    off = [1.0] * len(times)
    waves = {"time": times, "clk": clock,
             "reqa": pulse(times, 0.5 * US + 5 * NS, 1.5 * US + 1 * NS), "reqb": [0.0] * len(times),
             "flip_en": [1 - value for value in pulse(times, 0.5 * US + 5.5 * NS, 3 * US)],
             "done": pulse(times, 1.5 * US, 1.525 * US),
             "run": [1 - value for value in pulse(times, 0.5 * US + 6 * NS, 1.5 * US + 3 * NS)],
             "gpa": off, "gpb": off, "cmpa": [0.0] * len(times), "cmpb": [0.0] * len(times)}
    if swap_gates:
        waves["gpa"] = [0.0] * len(times)
    return waves


def test_flipen_known_answer():
    figures = measure.flipen_figures(flipen_waves())
    assert figures["drop_lead_ns"] == pytest.approx(19.0, abs=0.3)
    assert figures["dones"] == 1
    assert figures["done_us"] == pytest.approx(1 - 0.005, abs=1e-3)
    assert figures["clear_ns"] == pytest.approx(1, abs=0.3)
    assert figures["run_end"] == pytest.approx(1.0)
    assert figures["control_errors"] == 0
    assert figures["latched_end"] == 0


def test_pass_gate_against_its_comparator_is_an_error():
    assert measure.flipen_figures(flipen_waves(swap_gates=True))["control_errors"] == 1


def test_flipen_without_a_request_fails():
    waves = flipen_waves()
    waves["reqa"] = [0.0] * len(waves["time"])
    with pytest.raises(measure.MeasureError, match="no request"):
        measure.flipen_figures(waves)


# files

def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["blank"]) == 1
    assert "missing" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["1e-9 0.5 1e-9\n2e-9 0.5 2e-9\n", "1e-9 x\n2e-9 0.5\n", "1e-9 0.5\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, ["a"])


def test_unknown_bench_is_refused():
    assert measure.main(["nobench"]) == 2


def test_file_is_read_by_name(tmp_path, monkeypatch, capsys):
    times = grid(4 * US, 0.5 * NS)
    columns = []
    for _ in range(4):
        columns += list(latch(times, 1 * US, 3 * US, 1 * US + 40 * NS, 3 * US + 1 * NS))
    rows = [" ".join(f"{moment:.6e} {column[index]:.6e}" for column in columns) for index, moment in enumerate(times)]
    (tmp_path / "blank.txt").write_text("\n".join(rows) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["blank"]) == 0
    output = capsys.readouterr().out
    assert "blank_min_ns = 40" in output and "requests = 4" in output
