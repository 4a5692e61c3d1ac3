"""The bench transducer: I0 sin(2 pi f t) in parallel with Cp, 2 V peak to peak open circuit."""
import math

CP = 80e-12
VOC = 1.0


def peak_current(freq, cp=CP, voc=VOC):
    if not freq > 0:
        raise ValueError(f"frequency must be positive, not {freq}")
    return 2 * math.pi * freq * cp * voc


def charge_after_crossing(freq, start, stop, cp=CP, voc=VOC):
    """Charge (C) that the current moves in the flip's direction between two times after a crossing.

    Times count from the zero crossing at the end of a conduction. Before the crossing the current
    still charges the conducting terminal, so the charge comes out negative there.
    """
    omega = 2 * math.pi * freq
    return peak_current(freq, cp, voc) / omega * (math.cos(omega * start) - math.cos(omega * stop))


def half_cycle_charge(freq, cp=CP, voc=VOC):
    """Charge of one half-wave, 2 Cp Voc."""
    return charge_after_crossing(freq, 0.0, 0.5 / freq, cp, voc)
