"""The probe hand-over and bench reading of the whole-circuit runner (benches/fcr_run.py)."""
import sys

import pytest

from spice import ROOT

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from fcr_run import RunError, bench_text, figures, parse_start, rising_edges  # noqa: E402

START = "start eta_a=0.601904 iovh=2.33197E-06 cap1=0.523904 cap2=0.530067 cap3=0.520562 cap4=0.529896"


def test_start_line_gives_every_value():
    values = parse_start("Circuit: x\nprobe_eta_a = 6.0e-01\n" + START + "\n")
    assert values["eta_a"] == pytest.approx(0.601904)
    assert values["iovh"] == pytest.approx(2.33197e-6)
    assert values["cap4"] == pytest.approx(0.529896)


@pytest.mark.parametrize("text", ["no start here\n", START + "\n" + START + "\n",
                                  START.replace(" cap3=0.520562", "") + "\n",
                                  START.replace("0.523904", "nan0") + "\n",
                                  START.replace("0.523904", "nan") + "\n"])
def test_missing_doubled_or_garbled_start_fails(text):
    with pytest.raises(RunError):
        parse_start(text)


def test_bench_file_gives_title_parameters_and_parts(tmp_path):
    bench = tmp_path / "b.sp"
    bench.write_text("fcr: a title\n* a comment\n.param freq=110k speed=1\nRhold vhold vrect 10\n")
    assert bench_text(bench) == ("fcr: a title", [".param freq=110k speed=1", "Rhold vhold vrect 10"])


@pytest.mark.parametrize("text", [".param freq=110k\n", "title\n.control\ntran 1n 1u\n.endc\n",
                                  "title\n.include x.inc\n", "title\n.end\n"])
def test_bench_file_without_title_or_with_circuit_fails(tmp_path, text):
    bench = tmp_path / "b.sp"
    bench.write_text(text)
    with pytest.raises(RunError):
        bench_text(bench)


def test_figures_skip_measure_lines():
    text = "pout_uw = 4.06e+01\np_out  =  4.06e-05 from=  1e-05 to=  2e-05\neta_f = 7.3e-01\n"
    assert figures(text) == {"pout_uw": pytest.approx(40.6), "eta_f": pytest.approx(0.73)}


def test_rising_edges_of_each_column(tmp_path):
    path = tmp_path / "w.txt"
    # column 0 rises through 0.6 V at 1.5 ns, column 1 only falls
    path.write_text(" 0 0 0 1.2\n 1e-9 0.4 1e-9 1.2\n 2e-9 0.8 2e-9 0\n 3e-9 1.2 3e-9 0\n")
    edges = rising_edges(path)
    assert edges[0] == [pytest.approx(1.5e-9)]
    assert 1 not in edges


@pytest.mark.parametrize("text", ["", " 0 0 0 1.2\n 1e-9 0.4 1e-9\n", " 0 0 0 x\n"])
def test_rising_edges_of_empty_or_garbled_file_fail(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(RunError):
        rising_edges(path)


def test_deck_start_is_the_model_charge_balance():
    from model.power import balance_vrect

    text = (ROOT / "benches/fcr_whole.inc").read_text()
    expression = next(line for line in text.splitlines() if line.startswith(".param vr0=")).split("=", 1)[1]
    for freq, eta, iovh in ((110e3, 0.61, 2.6e-6), (80e3, 0.55, 2.0e-6), (130e3, 0.7, 0.0)):
        names = {"freq": freq, "cp": 80e-12, "voc": 1.0, "rload": 125e3, "eta_a": eta, "iovh": iovh}
        deck = eval(expression.strip("{}"), {}, names)
        assert deck == pytest.approx(balance_vrect(freq, eta, overhead_a=iovh), rel=1e-9)
