"""Rebuilt voltage of an N-phase flip through a capacitor array of x times Cp.

This is equation 1 of the reference paper (ISSCC 2017, paper 22.2) with the product's upper limit
read as (N - 3)/2. The printed N - 3 does not reproduce the paper's own known answers.
"""


def check_phases(phases):
    if isinstance(phases, bool) or int(phases) != phases or phases < 3 or phases % 2 == 0:
        raise ValueError(f"the number of phases must be odd and at least 3, not {phases}")
    return int(phases)


def rebuilt_ratio(x, phases):
    """Vr/VRECT for a total array capacitance of x times Cp stepped in `phases` phases."""
    phases = check_phases(phases)
    if not x > 0:
        raise ValueError(f"the capacitance ratio x must be positive, not {x}")
    product = 1.0
    for n in range(1, (phases - 3) // 2 + 1):
        product *= (1 + x / (n + 1) ** 2) ** 2 / (1 + x / (n * (n + 1))) ** 2
    return 1.0 / ((1 + x) ** 2 / x * product - 4 * x / (phases - 1) ** 2)
