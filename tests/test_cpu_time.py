import subprocess
import sys

import pytest

from spice import ROOT

sys.path.insert(0, str(ROOT / "benches"))
from cpu_time import cpu_seconds  # noqa: E402


def test_reads_the_total():
    log = "Total elapsed time (seconds) = 9.5\nTotal analysis time (seconds) = 12.25\n"
    assert cpu_seconds(log) == 12.25


def test_missing_or_doubled_total_fails():
    with pytest.raises(ValueError):
        cpu_seconds("Total elapsed time (seconds) = 9.5\n")
    with pytest.raises(ValueError):
        cpu_seconds("Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 2\n")


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        cpu_seconds("Total analysis time (seconds) = twelve\n")


def test_command_fails_without_log(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/cpu_time.py")],
                            env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0 and "cpu_s" not in result.stdout


def test_command_prints_figure(tmp_path):
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 3.0\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches/cpu_time.py")],
                            env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 0 and result.stdout.strip() == "cpu_s = 3.0"
