"""Loop gain by Tian's method from a voltage and a current injection, and the phase margin of a loop gain."""

import numpy as np


class LoopError(Exception):
    pass


def read_wrdata(path, count):
    """frequency and count complex vectors from an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise LoopError(f"{path}: {error}") from None
    if table.shape[1] != 1 + 2 * count or table.shape[0] < 2:
        raise LoopError(f"{path}: {table.shape[1]} columns, {1 + 2 * count} expected")
    return table[:, 0], [table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index] for index in range(count)]


def tian(driver_voltage, load_voltage, forward_current, injected=1.0):
    """T = (Tv Ti - 1) / (Tv + Ti + 2).

    driver_voltage, load_voltage: the two sides of the series probe in the voltage-injection run;
    forward_current: current from the driver side into the load side in the current-injection run, for an
    injected current of `injected` into the driver side.
    """
    tv = -driver_voltage / load_voltage
    ti = (injected - forward_current) / forward_current
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """(phase margin in degrees, unity-gain frequency) of a negative-feedback loop gain T."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if frequency.size < 2 or frequency.size != gain.size or not np.all(np.isfinite(gain)):
        raise LoopError("loop gain is empty, of unequal length or not finite")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopError(f"loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, below unity at the start")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise LoopError("loop gain never falls below unity in the swept range")
    index = below[0]
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    if abs(phase[0]) > np.pi / 2:
        raise LoopError(f"loop gain starts at {np.degrees(phase[0]):.0f} deg at {frequency[0]:.3g} Hz, which is no negative-feedback loop")
    # A loop gain that turns ahead of its start by more than a zero can give has right-half-plane poles: the
    # circuit with the loop broken is itself unstable, and only a Nyquist count, not a margin, says anything.
    lead = np.max(phase[:index + 1] - phase[0])
    if lead > np.pi / 2:
        raise LoopError(f"loop gain leads its start by {np.degrees(lead):.0f} deg before unity gain, so the broken loop "
                        "has right-half-plane poles and no phase margin is defined")
    fraction = np.log(magnitude[index - 1]) / (np.log(magnitude[index - 1]) - np.log(magnitude[index]))
    crossing = np.exp(np.log(frequency[index - 1]) + fraction * (np.log(frequency[index]) - np.log(frequency[index - 1])))
    angle = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return 180.0 + np.degrees(angle), float(crossing)
