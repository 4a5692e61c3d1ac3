import os
import subprocess
import sys

import pytest

from spice import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import model_run  # noqa: E402
from model.charge import Network, steady_flip  # noqa: E402
from model.flip import both_flips  # noqa: E402
from model.netlist import nominal_mim, read_array_file  # noqa: E402
from model.phases import read_phase_table  # noqa: E402

HEADER = """* typ
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerCAP.lib cap_bcs
.temp 27
.param vdd=1.2
"""
TABLE = read_phase_table(ROOT / "rtl/mf_seq.sv")
ARRAY = read_array_file(ROOT / "ip/mf_array.spice").sized(nominal_mim)


def test_corner_supply_and_typical_mim_section():
    assert model_run.corner_vdd(HEADER) == 1.2
    assert "cornerCAP.lib cap_typ" in model_run.typical_caps(HEADER)
    assert "mos_tt" in model_run.typical_caps(HEADER)
    with pytest.raises(model_run.RunError):
        model_run.corner_vdd(HEADER.replace(".param vdd=1.2", ""))
    with pytest.raises(model_run.RunError):
        model_run.typical_caps(HEADER.replace("cornerCAP", "cornerRES"))


def test_noise_node_of_extracted_and_schematic_comparators():
    extracted = ".subckt mf_cmp VA VB\nX18 xca_x xca_g VA VHV sg13_hv_pmos w=4u l=2u\n.ends\n"
    schematic = ".subckt mf_cmp VA VB\nXCA VA VHV mf_cmp_half\n.ends\n"
    assert model_run.noise_node(extracted) == "xcmp.xca_x"
    assert model_run.noise_node(schematic) == "xcmp.xca.x"
    with pytest.raises(model_run.RunError):
        model_run.noise_node(".subckt mf_cmp VA VB\nX1 a b c d sg13_hv_nmos\n.ends\n")
    with pytest.raises(model_run.RunError):
        model_run.noise_node(".subckt other VA\n.ends\n")


def test_probe_plan_covers_every_closed_switch_at_its_level():
    network = Network.from_array(ARRAY, parasitics=True)
    flips, _ = both_flips(TABLE, "fast")
    levels = steady_flip(network, flips, 1.0).levels
    plan, first = model_run.probe_plan(ARRAY, network, levels, TABLE, "fast")
    phases = {}
    for (switch, fraction), closed in plan.items():
        assert 0.0 <= fraction <= 1.0
        for phase in closed:
            phases.setdefault(switch, set()).add(phase)
    assert phases["XS2"] == {1, 2, 3} and phases["XS3"] == {5, 6, 7}
    assert phases["XS0"] == {4, 5, 6, 7}
    # XS2 carries the stack top at about 0.80, 0.58 and 0.31 of VRECT in phases 1 to 3
    levels_s2 = sorted(fraction for switch, fraction in plan if switch == "XS2")
    assert levels_s2 == pytest.approx([0.30, 0.58, 0.80], abs=0.021)
    assert first[2]["XS2"][1] == pytest.approx(0.80, abs=0.021)


def test_probe_instances_keep_the_netlist_sizes():
    switches = {switch.name: switch for switch in ARRAY.switches}
    plain = model_run.instance(switches["XS9"], "S1", "a1", "b1", "l9", "vhv9")
    assert plain.split()[:6] == ["XS1", "b1", "l9", "a1", "0", "sg13_hv_nmos"]
    assert "w=30u" in plain and "ng=6" in plain
    boot = model_run.instance(switches["XS2"], "S2", "a2", "b2", "l2", "vhv2")
    assert boot.split()[:8] == ["XS2", "a2", "b2", "l2", "l2b", "vhv2", "0", "mf_array_boot"]
    assert "wn=60u" in boot and "cw=23u" in boot


def test_garbled_simulator_output_fails():
    with pytest.raises(model_run.RunError):
        model_run.figures_of("trip_v = 6.7e-03\nnoise_v = oops\n", ["trip_v", "noise_v"], "deck")
    with pytest.raises(model_run.RunError):
        model_run.figures_of("trip_v = 6.7e-03\n", ["trip_v", "noise_v"], "deck")


def run_bench(tmp_path, netlist_text, header=HEADER):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text(netlist_text)
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(ROOT / "benches/model_run.py")], env=env,
                          capture_output=True, text=True, timeout=120)


def test_bench_fails_without_its_environment():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches/model_run.py")], env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "SIGNOFF_HEADER" in result.stderr


def test_bench_fails_on_a_netlist_without_the_array(tmp_path):
    result = run_bench(tmp_path, ".subckt mf_cmp VA\n.ends\n")
    assert result.returncode != 0 and "mf_array" in result.stderr
    assert "pout_uw" not in result.stdout


def test_bench_fails_when_a_simulation_fails(tmp_path):
    # the kit's model files do not exist under /kit, so the first deck stops with an error
    result = run_bench(tmp_path, (ROOT / "ip/mf_array.spice").read_text())
    assert result.returncode != 0 and "ngspice failed on caps" in result.stderr
    assert "pout_uw" not in result.stdout


def line_values(delays, charges):
    values = {}
    for line in range(11):
        values[f"d{line}"] = delays.get(line, 2e-9)
        values[f"q{line}"] = -charges.get(line, 0.0)
        values[f"s{line}"] = 0.0
    return values


def test_line_charge_counts_double_closures_and_delay_takes_the_slowest():
    lines = list(range(11))
    static, charge, delay = model_run.line_figures(line_values({3: 5e-9, 7: 3e-9}, {0: 1e-12, 8: 1e-12}),
                                                   TABLE, "fast", lines, 250e-9, "deck")
    # L8 closes in phases 2 and 6, L0 once
    assert charge == pytest.approx(3e-12)
    assert delay == pytest.approx(5e-9)
    _, _, delay = model_run.line_figures(line_values({3: 3e-9, 7: 5e-9}, {0: 1e-12}), TABLE, "fast", lines,
                                         250e-9, "deck")
    assert delay == pytest.approx(5e-9)
    # the static current over the window is not line charge
    values = line_values({}, {0: 1e-12})
    values["s0"] = -1e-9
    values["q0"] -= 1e-9 * 250e-9
    _, charge, _ = model_run.line_figures(values, TABLE, "fast", lines, 250e-9, "deck")
    assert charge == pytest.approx(1e-12)
    assert model_run.line_figures(values, TABLE, "fast", lines, 250e-9, "deck")[0] == pytest.approx(1e-9)
    with pytest.raises(model_run.RunError):
        model_run.line_figures(line_values({}, {}), TABLE, "fast", lines, 250e-9, "deck")
