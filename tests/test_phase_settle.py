"""Known node waveforms through the array_phase measurement (benches/phase_settle.inc)."""
import pytest

from spice import ROOT, run_deck

RAILS = (1.8, 2.2)
SAMPLE_LEAD = 2e-9

# node levels in phase k of a flip are LEVEL + 0.01 k, as a share of VRECT
LEVEL = {"p1": 0.47, "p2": 0.5, "p3": 0.24, "p4": 0.7, "m1": 0.2, "m2": 0.25, "m4": 0.45}
VB_LEVEL = 0.3
FLIP_B_OFFSET = 0.02
WELL_MARGIN = 0.05


def level(base, flip, phase):
    return base + 0.01 * phase + (FLIP_B_OFFSET if flip == 1 else 0)


def node_pwl(base, deviations):
    """Staircase over both flips, with each deviation only in its rail's normal run.

    A deviation (rail, edge_volts, slope) ends its phase at level + edge_volts and climbs
    by slope (V/s) back towards the phase's start over its last 19 ns, so that the sample
    2 ns before the edge reads edge_volts + 2 ns * slope.
    """
    points = [("0", f"{base}*vrect")]
    for flip, start in enumerate(("ta", "tb")):
        points.append((start, f"{base}*vrect"))
        for phase in range(1, 8):
            opened = f"{start}+{phase - 1}*step"
            closed = f"{start}+{phase}*step"
            held = f"{level(base, flip, phase)}*vrect"
            points.append((f"{opened}+1n", held))
            found = [d for d in deviations if d[0:2] == (flip, phase)]
            if found:
                early = "".join(f"+({edge}+{slope}*19n)*weight{int(rail * 10)}"
                                 for _, _, rail, edge, slope in found)
                late = "".join(f"+({edge})*weight{int(rail * 10)}" for _, _, rail, edge, slope in found)
                points += [(f"{closed}-20n", held), (f"{closed}-19n", held + early), (closed, held + late)]
            else:
                points.append((closed, held))
        points.append((f"{start}+7*step+1n", f"{base}*vrect"))
    return "pwl(" + " ".join(f"{{{time}}} {{{value}}}" for time, value in points) + ")"


def deck(deviations=(), va_start=1.0, without=None):
    """deviations are (node, flip, phase, rail, edge_volts, slope) with flip 0 for A and 1 for B."""
    sources = []
    for node, base in LEVEL.items():
        if node != without:
            mine = [d[1:] for d in deviations if d[0] == node]
            sources.append(f"V{node} {node} 0 {node_pwl(base, mine)}")
    wells = "\n".join(f"X{name} well_stub" for name in ("s2", "s3", "s4", "s5", "s10b", "s10c"))
    vb = [d[1:] for d in deviations if d[0] == "vb"]
    return f"""phase settle known answer
.param vrect=1.8 units=6
.param step={{(units+1)*25n}}
.param ta=400n tb={{ta+7*step+1200n}}
.param weight18={{(units-4)*(units-24)/((6-4)*(6-24))}}
.param weight22={{(units-6)*(units-24)/((4-6)*(4-24))}}

Vhv vhv 0 {{vrect}}
Rhv vhv 0 1meg
Vdd vddd 0 1.2
Rdd vddd 0 1meg

Va va 0 pwl(0 {{{va_start}*vrect}} 100n {{vrect}})
Vb vb 0 {node_pwl(VB_LEVEL, vb)}

.subckt well_stub
Vwell well 0 {{vrect+{WELL_MARGIN}}}
.ends

.subckt array_stub
{chr(10).join(sources)}
{wells}
.ends
Xarr array_stub

.include {ROOT}/benches/phase_settle.inc
.end
"""


def expected_pct(deviations, rail):
    errors = [abs(edge + slope * SAMPLE_LEAD) for *_, r, edge, slope in deviations if r == rail]
    return 100 * max(errors, default=0) / rail


# The worst node comes first in one rail and last in the other, and each case makes
# a different rail the worst once the error is scaled by its own VRECT. The worst
# errors sit in the last phase and in the first, where a sample one phase off misses them.
CASES = {
    "1.8 V rail worse": [
        ("p2", 0, 7, 1.8, 0.030, 2e6),
        ("m4", 1, 6, 1.8, -0.010, 0),
        ("m1", 0, 1, 2.2, 0.006, 0),
        ("p1", 1, 5, 2.2, 0.018, 1e6),
    ],
    "2.2 V rail worse": [
        ("p2", 0, 3, 1.8, 0.004, 1e6),
        ("m4", 1, 6, 1.8, -0.014, -2e6),
        ("p1", 0, 1, 2.2, -0.040, -2e6),
        ("p3", 1, 7, 2.2, 0.008, 0),
    ],
}


@pytest.mark.parametrize("name", CASES)
def test_worst_settling_error(tmp_path, name):
    deviations = CASES[name]
    code, figures, log = run_deck(deck(deviations), tmp_path)
    assert code == 0, log
    low, high = expected_pct(deviations, 1.8), expected_pct(deviations, 2.2)
    assert figures["err_18_pct"] == pytest.approx(low, abs=0.01)
    assert figures["err_22_pct"] == pytest.approx(high, abs=0.01)
    assert figures["err_max_pct"] == pytest.approx(max(low, high), abs=0.01)


def test_other_figures(tmp_path):
    code, figures, log = run_deck(deck(CASES["1.8 V rail worse"]), tmp_path)
    assert code == 0, log

    # VA at VRECT against VB's last step in flip B
    assert figures["eta_f"] == pytest.approx(1 - level(VB_LEVEL, 1, 7), abs=1e-4)
    assert figures["well_margin_min_mv"] == pytest.approx(1000 * WELL_MARGIN, abs=0.1)

    # 1 Mohm loads on both supplies, charge from 10 ns before a flip to 40 ns after it
    window_22 = 7 * 125e-9 + 50e-9
    window_18 = 7 * 175e-9 + 50e-9
    assert figures["e_flip_pj"] == pytest.approx(1e12 * 2.2 / 1e6 * window_22 * 2.2, rel=1e-3)
    assert figures["e_flip_18_pj"] == pytest.approx(1e12 * 1.8 / 1e6 * window_18 * 1.8, rel=1e-3)
    assert figures["cflip_pf"] == pytest.approx(figures["e_flip_pj"] / 2.2 ** 2, rel=1e-6)
    assert figures["ihv_idle_na"] == pytest.approx(2200, rel=1e-3)
    assert figures["iddd_idle_na"] == pytest.approx(1200, rel=1e-3)


def test_lost_start_state_prints_nothing(tmp_path):
    code, figures, log = run_deck(deck(CASES["1.8 V rail worse"], va_start=0.9), tmp_path)
    assert "err_max_pct" not in figures and "eta_f" not in figures
    assert "initial conditions" in log


@pytest.mark.parametrize("node", ["m4", "p1"])
def test_missing_node_prints_nothing(tmp_path, node):
    code, figures, log = run_deck(deck(CASES["1.8 V rail worse"], without=node), tmp_path)
    assert "err_max_pct" not in figures and "eta_f" not in figures
    assert "missing" in log
