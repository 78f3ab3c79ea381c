"""Output density corrected by the change of integrator 1's state over the counted clocks."""

import numpy as np

import density

# Ci1 over Cs1 in unit capacitors (80 and 10 a side in sc1)
CAPACITOR_RATIO = 8.0
STATE_LEAD = 10e-9         # y1 is read this long before the rise of clk, at the end of phase 2


class BalanceError(Exception):
    pass


def states(time, clock, y1_difference, threshold, count):
    """y1p - y1n at the end of phase 2 of clocks 0 .. count - 1, which ends at the next rise of clk. Each is the
    last time point at or before STATE_LEAD ahead of the rise, so no step across the edge is interpolated."""
    try:
        edges = density.crossings(time, clock, threshold, rising=True)
    except density.DensityError as error:
        raise BalanceError(str(error)) from None
    time, y1_difference = np.asarray(time, float), np.asarray(y1_difference, float)
    if y1_difference.size != time.size:
        raise BalanceError("y1 and time vectors are of unequal length")
    ends = edges[edges > STATE_LEAD][:count] - STATE_LEAD
    if ends.size < count:
        raise BalanceError(f"only {ends.size} ends of phase 2 in the record, {count} needed")
    return y1_difference[np.searchsorted(time, ends, side="right") - 1]


def corrected_density(bits, end_states, full_scale, settle=density.SETTLE, count=density.COUNT, ratio=CAPACITOR_RATIO):
    """Plain density of bits settle .. settle + count - 1 plus the change of integrator 1 over them.

    Each clock moves y1p - y1n by (Cs1/Ci1)(vin - full_scale * d) with d = +/-1, so over the window the input
    is full_scale * mean(d) + (Ci1/Cs1) * (change of y1) / count, which no start or end state can bias."""
    bits = np.asarray(bits)
    end_states = np.asarray(end_states, float)
    if bits.size < settle + count:
        raise BalanceError(f"only {bits.size} clocks in the record, {settle + count} needed")
    if end_states.size < settle + count:
        raise BalanceError(f"only {end_states.size} integrator states, {settle + count} needed")
    if not np.all((bits == 0) | (bits == 1)):
        raise BalanceError("bits must be 0 or 1")
    if full_scale <= 0:
        raise BalanceError(f"full scale must be positive, not {full_scale}")
    window = 2 * bits[settle:settle + count] - 1
    change = end_states[settle + count - 1] - end_states[settle - 1]
    return float(window.mean() + ratio * change / (count * full_scale))
