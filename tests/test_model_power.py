import math
import sys

import pytest

from spice import ROOT

sys.path.insert(0, str(ROOT))
from model.comparator import input_slope, jitter_rms, turn_off_time  # noqa: E402
from model.netlist import nominal_mim, read_array_file  # noqa: E402
from model.phases import read_phase_table  # noqa: E402
from model.power import (BlockPair, Blocks, Model, balance_vrect, blocks_from_dict,  # noqa: E402
                         blocks_to_dict, full_bridge_power, power_curve)
from model.transducer import charge_after_crossing, half_cycle_charge, peak_current  # noqa: E402

TABLE = read_phase_table(ROOT / "rtl/mf_seq.sv")
ARRAY = read_array_file(ROOT / "ip/mf_array.spice").sized(nominal_mim)


@pytest.mark.parametrize("freq, eta, volts, microwatts", [
    (110e3, 0.62, 2.40, 45.9), (80e3, 0.50, 1.78, 25.3), (130e3, 0.70, 2.92, 68.3)])
def test_charge_balance_of_the_operating_point_table(freq, eta, volts, microwatts):
    vrect = balance_vrect(freq, eta)
    assert vrect == pytest.approx(volts, abs=0.01)
    assert vrect ** 2 / 125e3 * 1e6 == pytest.approx(microwatts, abs=0.15)


def test_overhead_comes_off_the_output():
    # 4.8 uW at 80 kHz and eta 0.62 leave 25.3 uW at 1.78 V
    vrect = balance_vrect(80e3, 0.62, overhead_a=4.8e-6 / 1.78)
    assert vrect == pytest.approx(1.78, abs=0.005)
    # the effective efficiency with 2.36 uA from VHV gives 2.27 V and 41 uW
    vrect = balance_vrect(110e3, 0.632, overhead_a=2.36e-6)
    assert vrect == pytest.approx(2.27, abs=0.005)
    assert vrect ** 2 / 125e3 * 1e6 == pytest.approx(41.2, abs=0.3)


def test_ideal_full_bridge():
    assert full_bridge_power(110e3) * 1e6 == pytest.approx(8.8, abs=0.01)
    assert full_bridge_power(80e3) * 1e6 == pytest.approx(6.4, abs=0.01)
    assert full_bridge_power(130e3) * 1e6 == pytest.approx(10.4, abs=0.01)


def test_transducer_charges():
    assert peak_current(110e3) * 1e6 == pytest.approx(55.3, abs=0.05)
    assert peak_current(80e3) * 1e6 == pytest.approx(40.2, abs=0.05)
    assert half_cycle_charge(110e3) == pytest.approx(160e-12, rel=1e-9)
    # 130 ns of lag and an 875 ns flip move about 19 pC at 110 kHz
    assert charge_after_crossing(110e3, 0, 1.005e-6) * 1e12 == pytest.approx(18.5, abs=0.2)
    assert charge_after_crossing(110e3, -0.2e-6, 0) < 0
    with pytest.raises(ValueError):
        peak_current(0)


def test_offset_as_phase_error():
    assert input_slope(110e3, 1e3) * 1e-3 == pytest.approx(38.2, abs=0.1)
    assert input_slope(80e3, 1e3) * 1e-3 == pytest.approx(20.2, abs=0.1)
    # 1.3 mV costs 35 ns at 110 kHz and 65 ns at 80 kHz, a positive trip stopping early
    assert turn_off_time(110e3, 1e3, 1.3e-3, 0.0) * 1e9 == pytest.approx(-34.0, abs=1.0)
    assert turn_off_time(80e3, 1e3, 1.3e-3, 0.0) * 1e9 == pytest.approx(-64.3, abs=1.0)
    assert turn_off_time(80e3, 1e3, -1.3e-3, 100e-9) * 1e9 == pytest.approx(164.3, abs=1.0)
    assert jitter_rms(110e3, 1e3, 0.382e-3) * 1e9 == pytest.approx(10.0, abs=0.1)
    with pytest.raises(ValueError):
        input_slope(110e3, -1e3)
    with pytest.raises(ValueError):
        jitter_rms(110e3, 1e3, -1e-3)


def blocks(**changes):
    values = dict(ohms={(switch.name, phase): 100.0 for switch in ARRAY.switches for phase in range(1, 8)},
                  trip_v=0.0, delay_s=0.0, request_s=0.0, sequencer_s=0.0, driver_s=0.0, noise_v=0.0,
                  pass_ohms=1e3, static_a=0.0, flip_charge_c=0.0, charge_vrect=2.0)
    values.update(changes)
    return Blocks(**values)


def test_model_agrees_with_the_charge_balance_of_its_effective_efficiency():
    model = Model(ARRAY, TABLE, blocks(static_a=1e-6, flip_charge_c=4e-12))
    point = model.operating_point(110e3)
    expected = balance_vrect(110e3, point["eta_eff"], overhead_a=point["overhead_a"])
    # the terminal's 100 fF wire load is the only difference
    assert point["vrect"] == pytest.approx(expected, rel=2e-3)
    assert point["overhead_a"] == pytest.approx(1e-6 + 2 * 110e3 * 2e-12 * point["vrect"], rel=1e-9)
    assert point["eta_done"] > point["eta_eff"]


def test_lag_and_overhead_cost_power():
    base = Model(ARRAY, TABLE, blocks()).operating_point(110e3)["pout"]
    assert Model(ARRAY, TABLE, blocks(request_s=300e-9)).operating_point(110e3)["pout"] < 0.97 * base
    assert Model(ARRAY, TABLE, blocks(static_a=2e-6)).operating_point(110e3)["pout"] < 0.95 * base
    assert Model(ARRAY, TABLE, blocks(ohms={key: 2e3 for key in blocks().ohms})).operating_point(
        110e3)["pout"] < 0.95 * base


def test_a_missing_switch_resistance_fails():
    ohms = dict(blocks().ohms)
    del ohms[("XS2", 1)]
    with pytest.raises(KeyError, match="XS2 in phase 1"):
        Model(ARRAY, TABLE, blocks(ohms=ohms)).operating_point(110e3)


def test_block_pair_interpolates_in_vrect():
    low, high = blocks(static_a=1e-6, charge_vrect=2.0), blocks(static_a=3e-6, charge_vrect=3.0)
    assert BlockPair(low, high).at(2.5).static_a == pytest.approx(2e-6)
    assert BlockPair(low, high).at(2.0).static_a == pytest.approx(1e-6)
    with pytest.raises(ValueError):
        BlockPair(high, low)
    assert blocks_from_dict(blocks_to_dict(low)) == low


def test_mopir_takes_the_worst_point_in_either_order(monkeypatch):
    model = Model(ARRAY, TABLE, blocks())
    for values in ([5.0, 3.0, 4.0], [3.0, 5.0, 4.0], [4.0, 5.0, 3.0]):
        table = dict(zip((80e3, 90e3, 100e3), values))

        def fake(freq, speed=None, shift_v=0.0, table=table):
            return {"mopir": table[freq] + abs(shift_v), "pout": 0.0, "vrect": 1.0}

        monkeypatch.setattr(model, "with_noise", fake)
        worst, freq = model.mopir_min(freqs=tuple(table))
        assert worst == 3.0 and table[freq] == 3.0


def test_offset_spread_lowers_mopir():
    model = Model(ARRAY, TABLE, blocks(sigma_v=4e-3, delay_s=100e-9))
    rows = model.sweep(freqs=(110e3,))
    nominal = rows[0]["spread"][0.0]["mopir"]
    assert rows[0]["mopir"] < nominal
    assert rows[0]["spread"][3.0]["stop_s"] < rows[0]["spread"][-3.0]["stop_s"]


def test_power_curve_for_a_plot():
    rows = power_curve(ARRAY, TABLE, blocks(), freqs=(80e3, 130e3), sigmas=(0.0,))
    assert [row[0] for row in rows] == [80e3, 130e3]
    for freq, pout, vrect, mopir, worst in rows:
        assert pout == pytest.approx(vrect ** 2 / 125e3)
        assert mopir == pytest.approx(pout / full_bridge_power(freq)) and worst == pytest.approx(mopir)
    assert rows[1][1] > rows[0][1]
    assert not math.isnan(rows[0][3])


def test_block_figures_load_from_the_bench_file(tmp_path):
    import json
    from model.power import load_blocks
    low, high = blocks(charge_vrect=1.9), blocks(charge_vrect=2.6, static_a=1e-6)
    (tmp_path / "model_blocks.json").write_text(json.dumps({"levels": [blocks_to_dict(low), blocks_to_dict(high)]}))
    pair = load_blocks(tmp_path / "model_blocks.json")
    assert pair.at(2.6).static_a == pytest.approx(1e-6)
    (tmp_path / "bad.json").write_text(json.dumps({"levels": [blocks_to_dict(low)]}))
    with pytest.raises(ValueError):
        load_blocks(tmp_path / "bad.json")
    (tmp_path / "garbled.json").write_text("{levels: ")
    with pytest.raises(ValueError):
        load_blocks(tmp_path / "garbled.json")


def test_hold_and_reset_paths_take_the_larger_resistance_in_either_order():
    from model.power import resistance_lookup
    for first, second in ((100.0, 300.0), (300.0, 100.0)):
        ohms = dict(blocks().ohms)
        ohms[("XS0", 4)] = first
        ohms[("XS1", 1)] = second
        lookup = resistance_lookup(ARRAY, ohms)
        assert lookup("hold_a", 0, "a") == 300.0 and lookup("hold_b", 0, "b") == 300.0
        ohms[("XS2", 1)], ohms[("XS2", 3)] = first, second
        lookup = resistance_lookup(ARRAY, ohms)
        assert lookup("XS2.reset", 0, "a") == 300.0
        # in a B-flip XS2 stands in for its mirror XS3
        assert lookup("XS2", 5, "b") == ohms[("XS3", 5)]
    with pytest.raises(ValueError):
        resistance_lookup(ARRAY, {**blocks().ohms, ("XS2", 1): -5.0})
