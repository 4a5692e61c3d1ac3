import math
import sys

import numpy as np
import pytest

from spice import ROOT

sys.path.insert(0, str(ROOT))
from model.charge import Element, Interval, Network, Path, steady_flip  # noqa: E402
from model.flip import both_flips  # noqa: E402
from model.netlist import nominal_mim, read_array  # noqa: E402
from model.phases import read_phase_table  # noqa: E402
from model.rebuilt import rebuilt_ratio  # noqa: E402
from model.start import start_state  # noqa: E402

CP = 80e-12
TABLE = read_phase_table(ROOT / "rtl/mf_seq.sv")
ARRAY_TEXT = (ROOT / "ip/mf_array.spice").read_text()


def level_network(capacitors):
    """Capacitor k alone from a terminal to ground at level k, one level a phase, as in the
    seven-phase flip: levels 3, 2, 1 (N = 7) or level 1 (N = 3) down, ground, then back up."""
    elements = [Element("Cp", "VA", "VB", CP)]
    paths = [Path("hold_a", "VA", "VSS", "hold_a"), Path("hold_b", "VB", "VSS", "hold_b"),
             Path("ga", "VA", "VSS", "ga"), Path("gb", "VB", "VSS", "gb")]
    for k, farads in enumerate(capacitors, 1):
        elements.append(Element(f"C{k}", f"P{k}", "VSS", farads))
        paths += [Path(f"a{k}", "VA", f"P{k}", f"a{k}"), Path(f"b{k}", "VB", f"P{k}", f"b{k}")]
    network = Network(elements, paths)
    count = len(capacitors)

    def intervals(high, low):
        down = [{f"{high}{k}", f"g{low}"} for k in range(count, 0, -1)]
        up = [{f"{low}{k}", f"g{high}"} for k in range(1, count + 1)]
        return [Interval(1e-7, frozenset(lines), 1) for lines in down + [{"ga", "gb"}] + up]

    return network, {"a": intervals("a", "b"), "b": intervals("b", "a")}


def test_three_equal_capacitors_one_a_level_give_072():
    network, flips = level_network([6 * CP] * 3)
    assert steady_flip(network, flips, 1.0).vr == pytest.approx(0.72, abs=5e-4)


def test_one_capacitor_of_18_cp_in_three_phases_gives_0486():
    network, flips = level_network([18 * CP])
    assert steady_flip(network, flips, 1.0).vr == pytest.approx(rebuilt_ratio(18, 3), abs=1e-4)
    assert steady_flip(network, flips, 1.0).vr == pytest.approx(0.486, abs=5e-4)


def test_the_array_with_ideal_switches_meets_the_equation():
    array = read_array(ARRAY_TEXT).sized(nominal_mim)
    network = Network.from_array(array, parasitics=False)
    flips, _ = both_flips(TABLE, "fast")
    ratio = sum(cap.farads for cap in array.flying()) / CP
    assert steady_flip(network, flips, 1.0).vr == pytest.approx(rebuilt_ratio(ratio, 7), abs=1e-3)
    assert 0.705 < steady_flip(network, flips, 1.0).vr < 0.711


def test_c3_drawn_at_half_size_leaves_the_row():
    array = read_array(ARRAY_TEXT.replace("XC3 P3 VSS cap_cmim w=39.95u l=39.95u m=200",
                                          "XC3 P3 VSS cap_cmim w=39.95u l=39.95u m=100")).sized(nominal_mim)
    network = Network.from_array(array, parasitics=False)
    flips, _ = both_flips(TABLE, "fast")
    assert not 0.705 < steady_flip(network, flips, 1.0).vr < 0.711


def test_bottom_plates_lower_the_rebuilt_voltage():
    array = read_array(ARRAY_TEXT).sized(nominal_mim)
    flips, _ = both_flips(TABLE, "fast")
    ideal = steady_flip(Network.from_array(array, parasitics=False), flips, 1.0).vr
    loaded = steady_flip(Network.from_array(array, parasitics=True), flips, 1.0).vr
    assert 0.003 < ideal - loaded < 0.02


def two_node(resistance, seconds):
    network = Network([Element("Cp", "VA", "VB", CP)],
                      [Path("drain", "VA", "VSS", "drain"), Path("hold", "VB", "VSS", "hold")])
    volts = np.zeros(len(network.nodes))
    volts[network.index["VA"]] = 1.0
    step = [Interval(seconds, frozenset({"drain", "hold"}), 1)]
    ohms = {"drain": resistance, "hold": 1e-3 * resistance}
    return network, network.flip(volts, step, "a", lambda path, phase, side: ohms[path]), volts, step


def test_rc_settling_has_the_known_time_constant():
    tau = 1e3 * CP
    network, after, _, _ = two_node(1e3, tau)
    assert network.node(after, "VA") == pytest.approx(math.exp(-1), rel=2e-3)
    network, after, _, _ = two_node(1e3, 3 * tau)
    assert network.node(after, "VA") == pytest.approx(math.exp(-3), rel=5e-3)


def test_long_rc_settling_ends_where_charge_sharing_does():
    network, after, start, step = two_node(10.0, 1e-6)
    ideal = network.flip(start, step, "a")
    assert np.allclose(after, ideal, atol=1e-9)


def test_charge_sharing_conserves_charge():
    network = Network([Element("Cp", "VA", "VB", CP), Element("C1", "P1", "VSS", 3 * CP)],
                      [Path("s", "VA", "P1", "s"), Path("hold", "VB", "VSS", "hold")])
    volts = np.zeros(len(network.nodes))
    volts[network.index["VA"]] = 1.0
    after = network.flip(volts, [Interval(1e-7, frozenset({"s", "hold"}), 1)], "a")
    assert network.node(after, "VA") == pytest.approx(0.25, abs=1e-6)
    assert network.node(after, "P1") == pytest.approx(0.25, abs=1e-6)


def test_transducer_charge_after_the_flip_lands_on_cp():
    # a last stretch with the array open and the old high terminal held: the charge stays on Cp
    network, flips = level_network([6 * CP] * 3)
    tail = {"a": "ga", "b": "gb"}
    pushed = {side: flips[side] + [Interval(1e-7, frozenset({tail[side]}), 8, 8e-12)] for side in flips}
    assert steady_flip(network, pushed, 1.0).vr - steady_flip(network, flips, 1.0).vr == pytest.approx(0.1, abs=1e-6)


def test_negative_capacitor_or_resistance_fails():
    with pytest.raises(ValueError):
        Network([Element("Cp", "VA", "VB", -CP)], [Path("hold", "VB", "VSS", "hold")])
    with pytest.raises(ValueError):
        two_node(-1.0, 1e-9)


def test_start_state_orientation_and_scale():
    state = start_state(2.0, parasitics=False)
    assert set(state) == {"XC1", "XC2", "XC3", "XC4"}
    # every flying capacitor holds the u level, about a quarter of VRECT less the flip's loss
    for volts in state.values():
        assert 0.45 < volts < 0.5
    assert start_state(1.0, parasitics=False)["XC4"] == pytest.approx(state["XC4"] / 2, rel=1e-6)
    with pytest.raises(ValueError):
        start_state(-1.0)
