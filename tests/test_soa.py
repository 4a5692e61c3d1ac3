"""The safe-operating-area post script (benches/soa.py) on known terminal voltages."""
import shutil
import struct
import subprocess
import sys

import pytest

from spice import ROOT, pwl, run_deck

CELLS = """* cells
.subckt stack top mid bot
XM1 top gate mid bot sg13_hv_pmos w=1u l=0.5u ng=1
XM2 mid lvg bot bot sg13_lv_nmos w=1u l=0.13u ng=1
XC1 top bot cap_cmim w=5u l=5u
.ends
"""

RUN = """soa test
.include cells.spice
XA da ga 0 0 sg13_hv_nmos w=1u l=0.6u ng=1
XB db gb sb 0 sg13_hv_nmos w=1u
+ l=0.6u ng=1 $ continued line
Xcore top mid 0 stack
"""

QUIET = [(0, 0), (10e-9, 0)]


def ramp(peak, at=5e-9):
    return [(0, 0), (at - 1e-9, 0), (at, peak), (at + 1e-9, 0), (10e-9, 0)]


def make_folder(tmp_path, waves, leave_out=(), ascii=False):
    """Writes run.sp, cells.spice and soa.raw, whose nodes follow waves {node: points}."""
    sim = tmp_path / "sim"
    sim.mkdir()
    inner = {name: points for name, points in waves.items() if name.startswith("xcore.")}
    outer = {name: points for name, points in waves.items() if not name.startswith("xcore.")}
    lines = ["soa known voltages", ".subckt stack top mid bot"]
    lines += [f"V{k} {name[6:]} 0 {pwl(points)}" for k, (name, points) in enumerate(inner.items())]
    lines += [".ends", "Xcore top mid 0 stack"]
    lines += [f"V{k} {name} 0 {pwl(points)}" for k, (name, points) in enumerate(outer.items())]
    saved = [f"v({name})" for name in waves if name not in leave_out]
    lines += [".save " + " ".join(saved), ".tran 0.1n 10n", ".control", "run"]
    lines += ["set filetype=ascii"] if ascii else []
    lines += ["write soa.raw",
              ".endc", ".end", ""]
    code, _, log = run_deck("\n".join(lines), sim)
    assert code == 0, log
    shutil.copy(sim / "soa.raw", tmp_path / "soa.raw")
    (tmp_path / "run.sp").write_text(RUN)
    (tmp_path / "cells.spice").write_text(CELLS)
    return tmp_path


def run_soa(folder, *args):
    result = subprocess.run([sys.executable, str(ROOT / "benches/soa.py"), *args],
                            env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name.strip()] = float(value)
    return result.returncode, figures, result.stdout + result.stderr


def waves(**peaks):
    nodes = ["da", "ga", "db", "gb", "sb", "top", "mid", "xcore.gate", "xcore.lvg"]
    return {node: ramp(peaks[node]) if node in peaks else QUIET for node in nodes}


def test_drain_overstress_is_flagged_with_its_value(tmp_path):
    folder = make_folder(tmp_path, waves(da=3.6, ga=0.3))
    code, figures, log = run_soa(folder)
    assert code == 0, log
    assert figures["soa_hv_v"] == pytest.approx(3.6, abs=1e-3)
    assert "xa (sg13_hv_nmos) drain-source" in log
    assert figures["soa_lv_v"] == pytest.approx(0, abs=1e-3)


def test_ascii_raw_gives_the_same_answer(tmp_path):
    folder = make_folder(tmp_path, waves(da=3.6, ga=0.3), ascii=True)
    code, figures, log = run_soa(folder)
    assert code == 0, log
    assert figures["soa_hv_v"] == pytest.approx(3.6, abs=1e-3)


def test_gate_of_a_nested_device_against_its_mapped_source(tmp_path):
    # XM1 of Xcore: gate on an inner node, source on the port mid
    folder = make_folder(tmp_path, {**waves(), "xcore.gate": ramp(2.0), "mid": ramp(-1.5)})
    code, figures, log = run_soa(folder)
    assert code == 0, log
    assert figures["soa_hv_v"] == pytest.approx(3.5, abs=1e-3)
    assert "xcore.xm1 (sg13_hv_pmos) gate-source" in log


@pytest.mark.parametrize("first, second, device", [(3.4, 2.9, "xa"), (2.9, 3.4, "xb")])
def test_worst_device_in_either_order(tmp_path, first, second, device):
    folder = make_folder(tmp_path, waves(ga=first, gb=second))
    code, figures, log = run_soa(folder)
    assert code == 0, log
    assert figures["soa_hv_v"] == pytest.approx(max(first, second), abs=1e-3)
    assert f"{device} (sg13_hv_nmos) gate-source" in log


@pytest.mark.parametrize("nodes, pair", [(dict(gb=3.1, sb=1.0), "gate-drain"),
                                         (dict(db=3.1, gb=1.0), "drain-source")])
def test_worst_pair_in_either_order(tmp_path, nodes, pair):
    code, figures, log = run_soa(make_folder(tmp_path, waves(**nodes)))
    assert code == 0, log
    assert figures["soa_hv_v"] == pytest.approx(3.1, abs=1e-3)
    assert f"xb (sg13_hv_nmos) {pair}" in log


def test_lv_device_is_judged_apart(tmp_path):
    folder = make_folder(tmp_path, waves(**{"xcore.lvg": 1.8, "da": 2.0}))
    code, figures, log = run_soa(folder)
    assert code == 0, log
    assert figures["soa_lv_v"] == pytest.approx(1.8, abs=1e-3)
    assert figures["soa_hv_v"] == pytest.approx(2.0, abs=1e-3)
    assert "xcore.xm2 (sg13_lv_nmos) gate-source" in log


def test_scope_leaves_other_instances_out(tmp_path):
    folder = make_folder(tmp_path, waves(da=3.6, top=1.0))
    code, figures, log = run_soa(folder, "Xcore")
    assert code == 0, log
    assert figures["soa_hv_v"] == pytest.approx(1.0, abs=1e-3)


def test_name_prefixes_the_figures(tmp_path):
    folder = make_folder(tmp_path, waves(da=3.6, ga=0.3))
    code, figures, log = run_soa(folder, "--name", "drv", "XA")
    assert code == 0, log
    assert figures == {"drv_hv_v": pytest.approx(3.6, abs=1e-3)}
    assert "drv has no sg13_lv device" in log


def test_unsaved_node_fails(tmp_path):
    folder = make_folder(tmp_path, waves(da=3.6), leave_out=["xcore.gate"])
    code, figures, log = run_soa(folder)
    assert code != 0 and not figures
    assert "xcore.gate" in log and "not saved" in log


def test_saves_lists_every_device_node(tmp_path):
    folder = make_folder(tmp_path, waves())
    code, _, log = run_soa(folder, "--saves")
    assert code == 0, log
    assert log.splitlines() == [".save v(da) v(db) v(ga) v(gb) v(mid) v(sb) v(top) v(xcore.gate)",
                                ".save v(xcore.lvg)"]


def test_truncated_raw_fails(tmp_path):
    folder = make_folder(tmp_path, waves(da=3.6))
    data = (folder / "soa.raw").read_bytes()
    (folder / "soa.raw").write_bytes(data[:-100])
    code, figures, log = run_soa(folder)
    assert code != 0 and not figures and "values" in log


def test_nan_in_raw_fails(tmp_path):
    folder = make_folder(tmp_path, waves(da=3.6))
    data = bytearray((folder / "soa.raw").read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    data[start + 8 * 12:start + 8 * 13] = struct.pack("<d", float("nan"))
    (folder / "soa.raw").write_bytes(bytes(data))
    code, figures, log = run_soa(folder)
    assert code != 0 and not figures and "NaN" in log


@pytest.mark.parametrize("missing", ["soa.raw", "cells.spice", "run.sp"])
def test_missing_file_fails(tmp_path, missing):
    folder = make_folder(tmp_path, waves(da=3.6))
    (folder / missing).unlink()
    code, figures, log = run_soa(folder)
    assert code != 0 and not figures and missing in log


def test_undefined_subcircuit_fails(tmp_path):
    folder = make_folder(tmp_path, waves())
    (folder / "cells.spice").write_text(CELLS.replace("stack", "other"))
    code, figures, log = run_soa(folder)
    assert code != 0 and not figures and "stack is not defined" in log
