import sys

import numpy as np

CLOCK_HZ = 2.0e6
RATIOS = (64, 128, 256, 512)
OSR = 128
BAND_HZ = CLOCK_HZ / (2 * OSR)
TONE_HZ = 1.0e3
LATENCY = 3  # clocks from the falling edge that takes a word's last bit to its strobe
POINTS = 4001


def magnitude(frequency, ratio):
    """|H| of (1 + z^-1 + ... + z^-(R-1))^3 / R^3 at the clock rate."""
    x = np.pi * np.asarray(frequency, float) / CLOCK_HZ
    with np.errstate(invalid="ignore", divide="ignore"):
        value = np.abs(np.sin(ratio * x) / (ratio * np.sin(x))) ** 3
    return np.where(np.isclose(np.sin(x), 0.0), 1.0, value)


def decibels(frequency, ratio):
    return 20.0 * np.log10(np.maximum(magnitude(frequency, ratio), 1e-300))


def alias_attenuation(ratio, band=BAND_HZ):
    """Smallest attenuation in dB over the bands k fs/R +/- band, k >= 1, that fold into 0 to band."""
    output_rate = CLOCK_HZ / ratio
    worst = 0.0
    for k in range(1, ratio // 2 + 1):
        low, high = max(k * output_rate - band, 0.0), min(k * output_rate + band, CLOCK_HZ / 2)
        if low < high:
            worst = max(worst, float(np.max(magnitude(np.linspace(low, high, POINTS), ratio))))
    return max(0.0, -20.0 * np.log10(worst))


def band_edge(ratio):
    """Droop at the modulator's band edge, as text: R = 256 and 512 put a null of the response there."""
    if magnitude(BAND_HZ, ratio) < 1e-9:
        return "null"
    return f"{float(decibels(BAND_HZ, ratio)):.4f}"


def group_delay_clocks(ratio):
    return LATENCY + (3 * ratio - 3) / 2


def main():
    print(f"* sinc3 at fs = {CLOCK_HZ / 1e6:g} MHz; alias attenuation over the bands that fold into 0 to "
          f"{BAND_HZ:g} Hz (OSR {OSR})")
    print(f"* {'R':>4} {'word rate Hz':>13} {'edge Hz':>9} {'droop 1 kHz dB':>15} {'droop edge dB':>14} "
          f"{'droop 7.8 kHz dB':>17} {'alias dB':>9} {'group delay clocks':>19} {'us':>8}")
    for ratio in RATIOS:
        edge = CLOCK_HZ / (2 * ratio)
        delay = group_delay_clocks(ratio)
        print(f"* {ratio:>4} {CLOCK_HZ / ratio:>13.2f} {edge:>9.2f} {float(decibels(TONE_HZ, ratio)):>15.4f} "
              f"{float(decibels(edge, ratio)):>14.4f} {band_edge(ratio):>17} {alias_attenuation(ratio):>9.2f} {delay:>19.1f} "
              f"{delay / CLOCK_HZ * 1e6:>8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
