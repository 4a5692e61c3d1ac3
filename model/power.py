"""Charge balance, operating point, output power and MOPIR."""
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from .charge import Network, steady_flip
from .comparator import GAUSS_POINTS, jitter_rms, turn_off_time
from .flip import both_flips
from .netlist import GROUND
from .phases import B_FLIP_SWAP
from .transducer import CP, VOC, charge_after_crossing, peak_current

RLOAD = 125e3
FAST_FROM_HZ = 110e3
MOPIR_FREQS = tuple(80e3 + 5e3 * k for k in range(11))
SPREAD_SIGMAS = (-3.0, 0.0, 3.0)


def full_bridge_power(freq, cp=CP, voc=VOC):
    """An ideal full bridge at its optimal VRECT = Voc/2: f Cp Voc^2."""
    return freq * cp * voc ** 2


def balance_vrect(freq, eta, rload=RLOAD, overhead_a=0.0, cp=CP, voc=VOC):
    """VRECT from VRECT/R + I_VHV = 2f Cp (2 Voc - (1 - eta) VRECT), with I_VHV constant."""
    vrect = (4 * freq * cp * voc - overhead_a) / (1 / rload + 2 * freq * cp * (1 - eta))
    if not vrect > 0:
        raise ValueError(f"no positive VRECT at {freq} Hz with eta {eta} and {overhead_a} A of overhead")
    return vrect


def speed_for(freq):
    return "fast" if freq >= FAST_FROM_HZ else "slow"


@dataclass
class Blocks:
    """Block figures at one corner, from the model bench's simulations."""
    ohms: dict                   # {(switch, phase): on-resistance} in an A-flip
    trip_v: float                # comparator A's turn-off trip at code 8, VA - VRECT
    delay_s: float               # trip to the comparator output falling, at the 110 kHz slope
    request_s: float             # comparator output falling to the request
    sequencer_s: float           # request to the phase-1 lines, mean over the clock phase
    driver_s: float              # level shifter and driver
    noise_v: float               # input noise, rms, estimate from .noise
    pass_ohms: float             # pass device at the crossing
    static_a: float              # static current from VHV
    flip_charge_c: float         # charge from VHV per flip: switch lines, bootstraps, pass gate
    charge_vrect: float          # VHV at which flip_charge_c was taken
    sigma_v: float = 4e-3        # offset sigma over which MOPIR is taken
    rload: float = RLOAD
    extra: dict = field(default_factory=dict)


def blocks_to_dict(blocks):
    data = {name: getattr(blocks, name) for name in blocks.__dataclass_fields__ if name not in ("ohms", "extra")}
    data["ohms"] = [[switch, phase, value] for (switch, phase), value in sorted(blocks.ohms.items())]
    return data


def blocks_from_dict(data):
    values = dict(data)
    values["ohms"] = {(switch, int(phase)): float(value) for switch, phase, value in data["ohms"]}
    return Blocks(**values)


def load_blocks(path):
    """The block figures that the model bench leaves in its run folder (model_blocks.json)."""
    data = json.loads(Path(path).read_text())
    levels = [blocks_from_dict(level) for level in data["levels"]]
    if len(levels) != 2:
        raise ValueError(f"{path}: expected two levels of block figures, found {len(levels)}")
    return BlockPair(*levels)


class BlockPair:
    """Block figures taken at two VHV levels, interpolated linearly in VRECT (and beyond them)."""

    def __init__(self, low, high):
        if not high.charge_vrect > low.charge_vrect:
            raise ValueError("the two block levels must be at rising VHV")
        if set(low.ohms) != set(high.ohms):
            raise ValueError("the two block levels do not hold the same switch phases")
        self.low, self.high = low, high

    def at(self, vrect):
        low, high = self.low, self.high
        weight = (vrect - low.charge_vrect) / (high.charge_vrect - low.charge_vrect)

        def mix(first, second):
            return first + weight * (second - first)

        ohms = {key: max(mix(low.ohms[key], high.ohms[key]), 0.1 * min(low.ohms[key], high.ohms[key]))
                for key in low.ohms}
        per_volt = mix(low.flip_charge_c / low.charge_vrect, high.flip_charge_c / high.charge_vrect)
        values = {name: mix(getattr(low, name), getattr(high, name))
                  for name in ("trip_v", "delay_s", "request_s", "sequencer_s", "driver_s", "noise_v",
                               "pass_ohms", "static_a")}
        return Blocks(ohms=ohms, flip_charge_c=per_volt * vrect, charge_vrect=vrect, sigma_v=low.sigma_v,
                      rload=low.rload, **values)


def mirror_map(array):
    """Each switch and its mirror in a B-flip (same switch for lines that the B-flip keeps)."""
    swap = {"VA": "VB", "VB": "VA"}
    mirror = {}
    for switch in array.switches:
        line = B_FLIP_SWAP.get(switch.line, switch.line)
        ends = {swap.get(switch.a, switch.a), swap.get(switch.b, switch.b)}
        partner = [other for other in array.switches if other.line == line and {other.a, other.b} == ends]
        if len(partner) != 1:
            raise ValueError(f"{switch.name} has no mirror switch on line L{line}")
        mirror[switch.name] = partner[0].name
    return mirror


def resistance_lookup(array, ohms):
    """ohms(path, phase, side) for Network.flip from the A-flip table {(switch, phase): ohms}."""
    mirror = mirror_map(array)
    worst = {}
    for (switch, _), value in ohms.items():
        if not value > 0:
            raise ValueError(f"{switch}: on-resistance {value} is not positive")
        worst[switch] = max(worst.get(switch, 0.0), value)
    fixed = {}
    for switch in array.switches:
        for node, hold in (("VA", "hold_a"), ("VB", "hold_b")):
            if {switch.a, switch.b} == {node, GROUND}:
                # the rectifier's hold is taken as the terminal's own ground switch
                fixed[hold] = max(worst.get(switch.name, 0.0), worst.get(mirror[switch.name], 0.0))
    for hold in ("hold_a", "hold_b"):
        if not fixed.get(hold, 0.0) > 0:
            raise KeyError(f"no on-resistance for the ground switch behind {hold}")

    def lookup(path, phase, side):
        if path in fixed:
            return fixed[path]
        name, _, part = path.partition(".")
        if side == "b":
            name = mirror[name]
        if part == "reset":
            # a bootstrap bottom plate emptied to ground: its time constant does not matter
            return worst[name]
        try:
            return ohms[(name, phase)]
        except KeyError:
            raise KeyError(f"no on-resistance for {name} in phase {phase}") from None

    return lookup


class Model:
    """The flip, the transducer and the block figures put together at one corner."""

    def __init__(self, array, table, blocks=None, cp=CP, voc=VOC):
        self.array = array
        self.table = table
        self.source = blocks
        self.cp = cp
        self.voc = voc
        self.ideal_network = Network.from_array(array, cp, parasitics=False)
        self.network = Network.from_array(array, cp, parasitics=True)
        self.use(blocks.at((blocks.low.charge_vrect + blocks.high.charge_vrect) / 2)
                 if isinstance(blocks, BlockPair) else blocks)
        self.terminal_wire = sum(element.farads for element in self.network.elements
                                 if {element.a, element.b} == {"VB", GROUND})

    def use(self, blocks):
        self.blocks = blocks
        self.ohms = resistance_lookup(self.array, blocks.ohms) if blocks else None

    def eta_ideal(self, speed="fast"):
        """Flip efficiency of the netlist's flying capacitors with ideal switches and no parasitics."""
        flips, _ = both_flips(self.table, speed)
        return steady_flip(self.ideal_network, flips, 1.0).vr

    def eta_bottom(self, speed="fast"):
        """The same with bottom plates and wire loads, still with ideal switches."""
        flips, _ = both_flips(self.table, speed)
        return steady_flip(self.network, flips, 1.0).vr

    def eta_settled(self, speed="fast", vrect=1.0):
        """With bottom plates and each switch's RC settling, no transducer current."""
        flips, _ = both_flips(self.table, speed)
        return steady_flip(self.network, flips, vrect, self.ohms).vr / vrect

    def timing(self, freq, shift_v=0.0, jitter_s=0.0):
        blocks = self.blocks
        stop = turn_off_time(freq, blocks.pass_ohms, blocks.trip_v + shift_v, blocks.delay_s,
                             self.cp, self.voc) + jitter_s
        start = stop + blocks.request_s + blocks.sequencer_s + blocks.driver_s
        return stop, start

    def operating_point(self, freq, speed=None, shift_v=0.0, jitter_s=0.0):
        """VRECT, output power and flip figures in the periodic steady state at freq.

        With block figures at two levels, VRECT and the figures taken at it are iterated to agreement.
        """
        if not isinstance(self.source, BlockPair):
            return self.solve(freq, speed, shift_v, jitter_s)
        vrect = self.blocks.charge_vrect
        for _ in range(20):
            self.use(self.source.at(vrect))
            point = self.solve(freq, speed, shift_v, jitter_s)
            if abs(point["vrect"] - vrect) < 1e-4:
                return point
            vrect = point["vrect"]
        raise ValueError(f"VRECT does not settle at {freq / 1e3:g} kHz")

    def solve(self, freq, speed=None, shift_v=0.0, jitter_s=0.0):
        blocks = self.blocks
        speed = speed or speed_for(freq)
        stop, start = self.timing(freq, shift_v, jitter_s)
        flips, done = both_flips(self.table, speed, freq, stop, start)
        low = steady_flip(self.network, flips, 1.0, self.ohms).vr
        high = steady_flip(self.network, flips, 2.0, self.ohms).vr
        slope, offset = high - low, 2 * low - high
        omega = 2 * math.pi * freq
        # charge into the rising terminal from DONE to its own pass device's turn-off
        delivered = peak_current(freq, self.cp, self.voc) / omega * (math.cos(omega * done)
                                                                      + math.cos(omega * stop))
        terminal = self.cp + self.terminal_wire
        per_volt = blocks.flip_charge_c / blocks.charge_vrect
        vrect = ((2 * freq * (delivered + terminal * offset) - blocks.static_a)
                 / (1 / blocks.rload + 2 * freq * per_volt + 2 * freq * terminal * (1 - slope)))
        if not vrect > 0:
            raise ValueError(f"no positive VRECT at {freq / 1e3:g} kHz")
        eta_done = slope + offset / vrect
        dq_flip = charge_after_crossing(freq, 0.0, done, self.cp, self.voc)
        overhead = blocks.static_a + 2 * freq * per_volt * vrect
        return {"freq": freq, "speed": speed, "vrect": vrect, "pout": vrect ** 2 / blocks.rload,
                "eta_done": eta_done, "eta_eff": eta_done - dq_flip / (self.cp * vrect),
                "dq_flip": dq_flip, "stop_s": stop, "start_s": start, "done_s": done,
                "overhead_a": overhead, "mopir": vrect ** 2 / blocks.rload / full_bridge_power(freq, self.cp, self.voc)}

    def with_noise(self, freq, speed=None, shift_v=0.0):
        """Mean output power over the comparator's timing noise (a normal spread, three points)."""
        sigma = jitter_rms(freq, self.blocks.pass_ohms, self.blocks.noise_v, self.cp, self.voc)
        points = [self.operating_point(freq, speed, shift_v, where * sigma) for where, _ in GAUSS_POINTS]
        mean = dict(points[1])
        mean["pout"] = sum(weight * point["pout"] for (_, weight), point in zip(GAUSS_POINTS, points))
        mean["mopir"] = mean["pout"] / full_bridge_power(freq, self.cp, self.voc)
        mean["jitter_s"] = sigma
        return mean

    def sweep(self, freqs=MOPIR_FREQS, sigmas=SPREAD_SIGMAS):
        """Output power, VRECT and MOPIR against frequency, each at every offset of the spread.

        Returns one row a frequency: freq, speed, and {sigma: operating point} under "spread", and the
        worst MOPIR of the row under "mopir".
        """
        rows = []
        for freq in freqs:
            spread = {sigma: self.with_noise(freq, shift_v=sigma * self.blocks.sigma_v) for sigma in sigmas}
            rows.append({"freq": freq, "speed": speed_for(freq), "spread": spread,
                         "mopir": min(point["mopir"] for point in spread.values())})
        return rows

    def mopir_min(self, freqs=MOPIR_FREQS, sigmas=SPREAD_SIGMAS):
        rows = self.sweep(freqs, sigmas)
        worst = min(rows, key=lambda row: row["mopir"])
        return worst["mopir"], worst["freq"]


def power_curve(array, table, blocks, freqs=MOPIR_FREQS, sigmas=SPREAD_SIGMAS):
    """Output power, VRECT and MOPIR against frequency for a plot, from given block figures.

    Rows of (freq Hz, pout W at nominal offset, vrect V, mopir at nominal offset, worst mopir of the
    offset spread).
    """
    model = Model(array, table, blocks)
    rows = []
    for row in model.sweep(freqs, sigmas):
        nominal = row["spread"][0.0] if 0.0 in row["spread"] else next(iter(row["spread"].values()))
        rows.append((row["freq"], nominal["pout"], nominal["vrect"], nominal["mopir"], row["mopir"]))
    return rows
