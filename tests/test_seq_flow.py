"""Report readers and run guards of the sequencer flow script (flow/seq_flow.py)."""
import os
import shutil
import subprocess
import sys

import pytest

from spice import ROOT

sys.path.insert(0, str(ROOT / "flow"))
from seq_flow import (STAGE, ReportError, outputs, read_flow_time, read_route_drc,  # noqa: E402
                      read_route_log, read_sta, route_violations, route_violations_in, run_flow,
                      run_sta, stale, worst_of)

CASES = ROOT / "tests/cases/seq_flow"


def case(name):
    return (CASES / name).read_text()


def place_route_reports(work, report, log):
    (work / "reports" / STAGE).mkdir(parents=True)
    (work / "logs" / STAGE).mkdir(parents=True)
    if report:
        shutil.copy(CASES / report, work / "reports" / STAGE / "5_route_drc.rpt")
    if log:
        shutil.copy(CASES / log, work / "logs" / STAGE / "5_2_route.log")


def fake_tool(tmp_path, monkeypatch, name, script):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir(exist_ok=True)
    tool = bin_dir / name
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")


# Detailed-route report and log

def test_clean_route():
    assert read_route_drc(case("drc_clean.rpt")) == 0
    assert read_route_log(case("route_clean.log")) == 0
    assert route_violations(case("drc_clean.rpt"), case("route_clean.log")) == 0


def test_three_violations():
    assert read_route_drc(case("drc_three.rpt")) == 3
    assert read_route_log(case("route_three.log")) == 3
    assert route_violations(case("drc_three.rpt"), case("route_three.log")) == 3


def test_report_and_log_must_agree():
    with pytest.raises(ReportError, match="route log 3"):
        route_violations(case("drc_clean.rpt"), case("route_three.log"))
    with pytest.raises(ReportError, match="lists 3"):
        route_violations(case("drc_three.rpt"), case("route_clean.log"))


def test_garbled_report_fails():
    with pytest.raises(ReportError, match="line 3"):
        read_route_drc(case("drc_garbled.rpt"))


def test_unfinished_route_log_fails():
    with pytest.raises(ReportError, match="DRT-0198"):
        read_route_log(case("route_cut.log"))
    with pytest.raises(ReportError, match="DRT-0199"):
        read_route_log("[INFO DRT-0198] Complete detail routing.\n")


def test_route_reports_read_from_the_work_folder(tmp_path):
    place_route_reports(tmp_path, "drc_three.rpt", "route_three.log")
    assert route_violations_in(tmp_path) == 3


@pytest.mark.parametrize("report, log", [(None, "route_clean.log"), ("drc_clean.rpt", None)])
def test_missing_route_file_fails(tmp_path, report, log):
    place_route_reports(tmp_path, report, log)
    with pytest.raises(ReportError, match="missing"):
        route_violations_in(tmp_path)


# Timing at the two corners

SLOW = {"setup_slack_ns": 4.026, "hold_slack_ns": 0.393,
        "slew_violations": 2, "fanout_violations": 0, "cap_violations": 1}
FAST = {"setup_slack_ns": 4.5926, "hold_slack_ns": -0.134,
        "slew_violations": 0, "fanout_violations": 3, "cap_violations": 0}


def test_corner_figures():
    assert read_sta(case("sta_slow.log"), "slow") == pytest.approx(SLOW)
    assert read_sta(case("sta_fast.log"), "fast") == pytest.approx(FAST)


def test_worst_of_two_corners_in_both_orders():
    expected = {"setup_slack_ns": 4.026, "hold_slack_ns": -0.134,
                "slew_violations": 2, "fanout_violations": 3, "cap_violations": 1}
    assert worst_of({"slow": SLOW, "fast": FAST}) == pytest.approx(expected)
    assert worst_of({"fast": FAST, "slow": SLOW}) == pytest.approx(expected)
    assert worst_of({"slow": FAST, "fast": SLOW}) == pytest.approx(expected)


def test_no_corner_fails():
    with pytest.raises(ReportError):
        worst_of({})


def test_wrong_corner_fails():
    with pytest.raises(ReportError, match="names corner 'slow'"):
        read_sta(case("sta_slow.log"), "fast")


@pytest.mark.parametrize("name, message", [
    ("sta_no_hold.log", "no hold_slack_ns"),
    ("sta_untimed.log", "no path was timed"),
    ("sta_garbled.log", "not a count"),
])
def test_bad_corner_log_fails(name, message):
    with pytest.raises(ReportError, match=message):
        read_sta(case(name), "fast")


def test_repeated_or_split_figure_fails():
    text = case("sta_fast.log")
    with pytest.raises(ReportError, match="twice"):
        read_sta(text + "seq_sta hold_slack_ns 0.5\n", "fast")
    with pytest.raises(ReportError, match="not understood"):
        read_sta(text.replace("seq_sta setup_slack_ns 4.5926", "seq_sta setup_slack_ns 4.5 ns"), "fast")
    with pytest.raises(ReportError, match="not a number"):
        read_sta(text.replace("hold_slack_ns -0.1340", "hold_slack_ns -"), "fast")


def test_empty_corner_log_fails():
    with pytest.raises(ReportError):
        read_sta("", "slow")


def test_timing_run_that_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    fake_tool(tmp_path, monkeypatch, "openroad", f"cat {CASES / 'sta_slow.log'}\nexit 1\n")
    with pytest.raises(ReportError, match="exit status 1"):
        run_sta(tmp_path, "slow")


def test_timing_run_with_garbled_output(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    fake_tool(tmp_path, monkeypatch, "openroad", f"cat {CASES / 'sta_garbled.log'}\n")
    with pytest.raises(ReportError, match="not a count"):
        run_sta(tmp_path, "fast")


def test_timing_run_passes_figures(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    fake_tool(tmp_path, monkeypatch, "openroad", 'echo "$SEQ_LIB"\n' f"cat {CASES / 'sta_slow.log'}\n")
    assert run_sta(tmp_path, "slow") == pytest.approx(SLOW)
    assert "sg13g2_stdcell_slow_1p08V_125C.lib" in (tmp_path / "sta_slow.log").read_text()


# Flow run and its time record

def test_flow_that_fails(tmp_path, monkeypatch):
    (tmp_path / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    fake_tool(tmp_path, monkeypatch, "make", "echo routing failed\nexit 2\n")
    work = tmp_path / "work"
    with pytest.raises(ReportError, match="exit status 2"):
        run_flow(work, 2)
    assert not (work / "flow_time.txt").exists()


def test_flow_without_flow_home(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(ReportError, match="FLOW_HOME"):
        run_flow(tmp_path / "work", 2)


def test_flow_gets_two_cores_and_its_own_work_home(tmp_path, monkeypatch):
    (tmp_path / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("MAKEFLAGS", "SDC_FILE=elsewhere.sdc")
    fake_tool(tmp_path, monkeypatch, "make", 'echo "$@"\necho "flags=$MAKEFLAGS"\n')
    work = tmp_path / "work"
    run_flow(work, 2)
    log = (work / "flow.log").read_text()
    assert "NUM_CORES=2" in log
    assert f"WORK_HOME={work.resolve()}" in log
    assert "flags=\n" in log
    assert set(read_flow_time((work / "flow_time.txt").read_text())) == {"flow_wall_s", "flow_cpu_s"}


def test_flow_time_record():
    assert read_flow_time("flow_wall_s = 131.9\nflow_cpu_s = 156.1\n") == {
        "flow_wall_s": 131.9, "flow_cpu_s": 156.1}
    with pytest.raises(ReportError):
        read_flow_time("flow_wall_s = 131.9\n")
    with pytest.raises(ReportError):
        read_flow_time("")


# Reuse of a built layout

def test_stale_until_every_output_is_newer(tmp_path):
    source = tmp_path / "mf_seq.sv"
    source.write_text("module mf_seq; endmodule\n")
    os.utime(source, (1000, 1000))
    work = tmp_path / "work"
    assert stale(work, [source])

    (work / "results" / STAGE).mkdir(parents=True)
    (work / "reports" / STAGE).mkdir(parents=True)
    (work / "logs" / STAGE).mkdir(parents=True)
    for path in outputs(work):
        path.write_text("")
        os.utime(path, (2000, 2000))
    assert not stale(work, [source])

    os.utime(source, (3000, 3000))
    assert stale(work, [source])

    os.utime(source, (1000, 1000))
    os.utime(outputs(work)[0], (500, 500))
    assert stale(work, [source])

    outputs(work)[-1].unlink()
    assert stale(work, [source])


def test_script_fails_outside_the_project(tmp_path):
    environment = dict(os.environ)
    environment.pop("FLOW_HOME", None)
    result = subprocess.run([sys.executable, str(ROOT / "flow/seq_flow.py")], cwd=tmp_path,
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert " = " not in result.stdout
