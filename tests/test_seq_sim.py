"""The sequencer bench seq_sim (benches/seq_sim.py) on the product, on planted slips and on broken inputs."""
import re
import shutil
import subprocess
import sys

import pytest

from spice import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import seq_sim  # noqa: E402

FILES = ("benches/seq_sim.py", "rtl/mf_seq.sv", "tb/mf_seq_sim.sv", "tb/mf_seq_reset.sv")
FIGURE = re.compile(r"^(failures|unknown_outputs) = (\S+)$", re.M)


def scratch_copy(folder):
    for name in FILES:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def run_bench(project, out):
    result = subprocess.run([sys.executable, str(project / "benches/seq_sim.py"), "--out", str(out)],
                            capture_output=True, text=True, timeout=600)
    figures = {name: int(value) for name, value in FIGURE.findall(result.stdout)}
    return result.returncode, figures, result.stdout + result.stderr


# figures

def test_reads_the_one_figure():
    assert seq_sim.read_figure("seed 1\nfailures = 3\nunknown_outputs = 0\n", "failures") == 3
    assert seq_sim.read_figure("failures = 0\nunknown_outputs = 12\n", "unknown_outputs") == 12


@pytest.mark.parametrize("output", ["seed 1\n", "failures = \n", "failures = 3.5\n", "failures = x\n",
                                    "failures = -1\n", "failures = 0\nfailures = 0\n"])
def test_missing_or_garbled_figure_is_an_error(output):
    with pytest.raises(seq_sim.RunError):
        seq_sim.read_figure(output, "failures")


# whole bench

def test_product_passes(tmp_path):
    code, figures, output = run_bench(ROOT, tmp_path)
    assert code == 0, output
    assert figures == {"failures": 0, "unknown_outputs": 0}, output


def test_phase_table_fault_is_caught(tmp_path):
    project = scratch_copy(tmp_path / "project")
    patch = ROOT / "tests/faults/seq_phase_off_by_one.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=project, check=True)
    code, figures, output = run_bench(project, tmp_path / "run")
    assert code == 0, output
    assert figures["failures"] > 0 and figures["unknown_outputs"] == 0, output
    assert "phase 3 unit 0" in output


def run_reset_test(project, out, monkeypatch):
    """The reset test alone, on a scratch copy, through the bench's own run."""
    monkeypatch.setattr(seq_sim, "ROOT", project)
    top, testbench, figure = seq_sim.RUNS[1]
    assert top == "mf_seq_reset"
    out.mkdir()
    return seq_sim.run(top, testbench, figure, out, seq_sim.kit_cells(), [])


def test_step_register_without_reset_is_caught(tmp_path, monkeypatch):
    project = scratch_copy(tmp_path / "project")
    edit(project / "rtl/mf_seq.sv", "            step <= IDLE;\n", "")
    assert run_reset_test(project, tmp_path / "run", monkeypatch) > 0


def test_broken_rtl_fails(tmp_path):
    project = scratch_copy(tmp_path / "project")
    edit(project / "rtl/mf_seq.sv", "endmodule", "endmodul")
    code, figures, output = run_bench(project, tmp_path / "run")
    assert code != 0
    assert figures == {}, output
    assert "compile failed" in output


def test_missing_figure_fails(tmp_path):
    project = scratch_copy(tmp_path / "project")
    edit(project / "tb/mf_seq_reset.sv", '$display("unknown_outputs = %0d"', '$display("unknown %0d"')
    code, figures, output = run_bench(project, tmp_path / "run")
    assert code != 0
    assert "unknown_outputs" not in figures, output


def test_fatal_run_fails(tmp_path, monkeypatch):
    project = scratch_copy(tmp_path / "project")
    edit(project / "tb/mf_seq_reset.sv", "        #(1_000);\n", "        #(1_000);\n        $fatal(1, \"planted\");\n")
    with pytest.raises(seq_sim.RunError, match="vvp exited"):
        run_reset_test(project, tmp_path / "run", monkeypatch)


def test_time_out_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(seq_sim, "SECONDS", 0.2)
    monkeypatch.setattr(sys, "argv", ["seq_sim.py", "--out", str(tmp_path)])
    assert seq_sim.main() != 0
    output = capsys.readouterr()
    assert "timed out" in output.err
    assert not FIGURE.search(output.out)
