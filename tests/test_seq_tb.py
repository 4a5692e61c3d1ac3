"""The sequencer's own Icarus testbench: phase table, one sequence a request, reset."""
import subprocess

from spice import ROOT


def test_sequencer_testbench_passes():
    result = subprocess.run(["make", "--no-print-directory", "seq-tb"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "failures = 0" in output and "unknown_outputs = 0" in output, output
