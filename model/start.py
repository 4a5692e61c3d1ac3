"""Flying-capacitor voltages at the end of a flip, for the whole-circuit benches' start."""
from pathlib import Path

from .charge import Network, steady_flip
from .flip import both_flips
from .netlist import FLYING, nominal_mim, read_array_file
from .phases import read_phase_table

ROOT = Path(__file__).resolve().parents[1]


def start_state(vrect, array=None, table=None, speed="fast", parasitics=True):
    """{XC1..XC4: volts} in the periodic steady state with ideal switches, each as V(plus) - V(minus)
    in the order that ip/mf_array.spice writes its nodes. The array holds them between flips, so
    they are the same after an A-flip and after a B-flip."""
    if not vrect > 0:
        raise ValueError(f"VRECT must be positive, not {vrect}")
    if array is None:
        array = read_array_file(ROOT / "ip/mf_array.spice").sized(nominal_mim)
    if table is None:
        table = read_phase_table(ROOT / "rtl/mf_seq.sv")
    network = Network.from_array(array, parasitics=parasitics)
    flips, _ = both_flips(table, speed)
    volts = steady_flip(network, flips, vrect).volts
    return {name: network.element_volts(volts, name) for name in FLYING}
