"""Job parsing and the step-halving comparison of the recorded runs (benches/record.py)."""
import sys

import pytest

from spice import ROOT

sys.path.insert(0, str(ROOT / "benches"))
from record import RecordError, compare, parse_job, read_figures, run_job  # noqa: E402


def test_job_with_settings():
    assert parse_job("fcr_110k:typ:maxstep=2.5n,freq=130k") == (
        "fcr_110k", "typ", {"maxstep": "2.5n", "freq": "130k"})
    assert parse_job("fcr_80k:slow_cold") == ("fcr_80k", "slow_cold", {})


@pytest.mark.parametrize("job", ["fcr_110k", "fcr_110k:", ":typ", "fcr_110k:typ:maxstep", "a:b:c=1:d"])
def test_garbled_job_fails(job):
    with pytest.raises(RecordError):
        parse_job(job)


def run(tmp_path, name, power, edges):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "edges.txt").write_text("".join(f"{signal} {moment:.4e}\n" for signal, moment in edges))
    return {"job": name, "figures": {"pout_uw": power}, "folder": folder}


EDGES = [("reqa", 1.10e-6), ("done", 2.10e-6), ("reqb", 5.65e-6), ("done", 6.65e-6)]


def test_rerun_within_limits_holds(tmp_path):
    shifted = [(signal, moment + 3e-9) for signal, moment in EDGES]
    row = compare(run(tmp_path, "a", 40.0, EDGES), run(tmp_path, "b", 40.4, shifted))
    assert row[1] == "1.00" and row[2] == "same" and row[3] == "3.0" and row[4] == "holds"


@pytest.mark.parametrize("powers", [(40.0, 41.0), (41.0, 40.0)])
def test_power_change_past_two_percent_fails_in_either_order(tmp_path, powers):
    row = compare(run(tmp_path, "a", powers[0], EDGES), run(tmp_path, "b", powers[1], EDGES))
    assert row[4].startswith("fails")


def test_moved_or_missing_flip_fails(tmp_path):
    moved = [(signal, moment + (40e-9 if signal == "reqb" else 0)) for signal, moment in EDGES]
    assert compare(run(tmp_path, "a", 40.0, EDGES), run(tmp_path, "b", 40.0, moved))[4].startswith("fails")
    assert compare(run(tmp_path, "c", 40.0, EDGES), run(tmp_path, "d", 40.0, EDGES[:3]))[4].startswith("fails")


def test_missing_edges_file_gives_no_comparison(tmp_path):
    first = run(tmp_path, "a", 40.0, EDGES)
    second = {"job": "b", "figures": {"pout_uw": 40.0}, "folder": tmp_path / "nothing"}
    assert compare(first, second)[4].startswith("no comparison")


def test_figures_from_a_bench_log(tmp_path):
    log = tmp_path / "spec" / "fcr_110k" / "typ" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("pout_uw = 40.6\nfcr_run: note\ncpu_s = 250.0\n")
    figures, folder = read_figures(tmp_path)
    assert figures == {"pout_uw": 40.6, "cpu_s": 250.0} and folder == log.parent
    with pytest.raises(RecordError):
        read_figures(tmp_path / "spec")


def test_reused_run_is_read_and_a_missing_one_is_a_miss(tmp_path):
    log = tmp_path / "fcr_110k_typ" / "spec" / "fcr_110k" / "typ" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("pout_uw = 36.9\n")
    found = run_job("fcr_110k:typ", tmp_path, reuse=True)
    assert found["figures"] == {"pout_uw": 36.9} and not found["note"]
    assert found["revision"] == "an unrecorded revision"
    missing = run_job("fcr_80k:typ", tmp_path, reuse=True)
    assert missing["figures"] == {} and "found 0" in missing["note"]
