"""Comparator offset and noise as phase error of the flip."""
import math

from .transducer import CP, VOC, peak_current


def input_slope(freq, pass_ohms, cp=CP, voc=VOC):
    """dV/dt of VA - VRECT at the crossing (V/s): the pass device's drop follows the current."""
    if not pass_ohms > 0:
        raise ValueError(f"pass device resistance must be positive, not {pass_ohms}")
    return pass_ohms * peak_current(freq, cp, voc) * 2 * math.pi * freq


def turn_off_time(freq, pass_ohms, trip_v, delay_s, cp=CP, voc=VOC):
    """Pass device turn-off from the zero crossing (s). A positive trip stops it early."""
    return delay_s - trip_v / input_slope(freq, pass_ohms, cp, voc)


def jitter_rms(freq, pass_ohms, noise_v, cp=CP, voc=VOC):
    """Timing noise (s rms) of an input noise of noise_v rms at the crossing's slope."""
    if noise_v < 0:
        raise ValueError(f"noise must not be negative, not {noise_v}")
    return noise_v / input_slope(freq, pass_ohms, cp, voc)


# three-point Gauss-Hermite rule for the mean over a normal spread
GAUSS_POINTS = ((-math.sqrt(3), 1 / 6), (0.0, 2 / 3), (math.sqrt(3), 1 / 6))
