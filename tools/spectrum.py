"""SNDR of a modulator bitstream or a sampled signal, from a windowed FFT over the signal band."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CLOCK_HZ = 2.0e6
TONE_HZ = 1.0e3
BAND_LOW_HZ = 10.0
BAND_HIGH_HZ = 7812.5
MIN_POINTS = 2 ** 16
# 4-term Blackman-Harris, periodic. A tone on a bin leaks into exactly three bins either side, and DC into
# bins 1 to 3. The record's mean is taken off before the window, so no DC is left to leak, and noise is counted
# from the first bin at or above the band's 10 Hz (bin 1, 30.5 Hz, in a record of 65,536 points), not from bin 4.
# The tone's lobe counts as signal, and every other bin in the band is noise.
COEFFICIENTS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE = len(COEFFICIENTS) - 1


class SpectrumError(Exception):
    pass


@dataclass
class Result:
    sndr_db: float
    signal: float          # tone power, in the square of the record's unit
    noise: float           # noise and distortion power in the band
    tone_bin: int
    tone_hz: float
    points: int
    noise_bins: int


def tone_bin(points, clock_hz=CLOCK_HZ, tone_hz=TONE_HZ):
    """The odd FFT bin nearest tone_hz, so that a tone there is coherent in the record."""
    nearest = tone_hz * points / clock_hz
    low = 2 * int(np.floor((nearest - 1) / 2)) + 1
    return low if nearest - low <= low + 2 - nearest else low + 2


def coherent_hz(points, clock_hz=CLOCK_HZ, tone_hz=TONE_HZ):
    return tone_bin(points, clock_hz, tone_hz) * clock_hz / points


def window(points):
    phase = 2 * np.pi * np.arange(points) / points
    return sum((-1) ** order * value * np.cos(order * phase) for order, value in enumerate(COEFFICIENTS))


def bits_to_signal(bits):
    """0/1 bits as +/-1 (units of full scale); anything else is an error."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise SpectrumError("the bitstream is empty")
    if not np.all((bits == 0) | (bits == 1)):
        raise SpectrumError("the bitstream holds values other than 0 and 1")
    return 2.0 * bits - 1.0


def read_bits(path):
    """A bits file of '0' and '1' characters, one a clock."""
    try:
        text = Path(path).read_text().strip()
    except (OSError, UnicodeDecodeError) as error:
        raise SpectrumError(f"cannot read {path}: {error}") from None
    if not text:
        raise SpectrumError(f"{path} holds no bits")
    if set(text) - {"0", "1"}:
        raise SpectrumError(f"{path} holds characters other than 0 and 1")
    return np.frombuffer(text.encode(), dtype=np.uint8) - ord("0")


def bin_power(signal):
    """One-sided power of each bin of the windowed record, after its mean is taken off, in the record's unit squared."""
    signal = np.asarray(signal, dtype=float)
    shape = window(signal.size)
    # A coherent tone has no mean over the record, so the mean is the record's DC alone.
    return 2.0 * np.abs(np.fft.rfft((signal - signal.mean()) * shape)) ** 2 / (signal.size * np.sum(shape ** 2))


def harmonic_power(power, tone, order):
    """Power in the window lobe of the tone's harmonic of the given order, folded about half the clock. power is
    the one-sided spectrum of a record of 2 (power.size - 1) points."""
    points = 2 * (power.size - 1)
    if int(order) < 2 or int(tone) <= LOBE:
        raise SpectrumError(f"no harmonic of order {order} of a tone on bin {tone}")
    index = int(order) * int(tone) % points
    index = min(index, points - index)
    if index - LOBE <= LOBE or abs(index - int(tone)) <= 2 * LOBE:
        raise SpectrumError(f"harmonic {order} of bin {tone} folds onto bin {index}, into the DC or tone lobe")
    return float(power[index - LOBE:min(index + LOBE, power.size - 1) + 1].sum())


def analyse(signal, clock_hz=CLOCK_HZ, tone_hz=TONE_HZ, band=(BAND_LOW_HZ, BAND_HIGH_HZ), min_points=MIN_POINTS):
    """SNDR of a record whose tone sits on the odd bin nearest tone_hz."""
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1 or signal.size == 0:
        raise SpectrumError("the record is empty")
    if signal.size < min_points:
        raise SpectrumError(f"the record has {signal.size} points, at least {min_points} are needed")
    if not np.all(np.isfinite(signal)):
        raise SpectrumError("the record holds a value that is not finite")
    points = signal.size
    resolution = clock_hz / points
    tone = tone_bin(points, clock_hz, tone_hz)
    low = int(np.ceil(band[0] / resolution))
    high = int(np.floor(band[1] / resolution))
    if tone - LOBE <= LOBE or tone + LOBE > high:
        raise SpectrumError(f"the tone at {tone * resolution:.1f} Hz does not fit in the band with its window lobe")

    power = bin_power(signal)

    signal_power = float(power[tone - LOBE:tone + LOBE + 1].sum())
    noise_mask = np.zeros(power.size, dtype=bool)
    noise_mask[max(low, 1):high + 1] = True
    noise_mask[tone - LOBE:tone + LOBE + 1] = False
    noise_power = float(power[noise_mask].sum())
    if signal_power <= 1e-12 * float(power.sum()) or signal_power <= 0.0:
        raise SpectrumError(f"there is no tone on bin {tone} of the record")
    if noise_power <= 0.0:
        raise SpectrumError("the band holds no noise power, so the record cannot be a modulator's")
    return Result(10.0 * np.log10(signal_power / noise_power), signal_power, noise_power, tone,
                  tone * resolution, points, int(noise_mask.sum()))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bits", help="file of 0 and 1 characters, one a clock")
    parser.add_argument("--settle", type=int, default=0, help="clocks to skip at the start")
    parser.add_argument("--clock-hz", type=float, default=CLOCK_HZ)
    parser.add_argument("--tone-hz", type=float, default=TONE_HZ)
    args = parser.parse_args(argv)
    try:
        bits = read_bits(args.bits)
        result = analyse(bits_to_signal(bits[args.settle:]), args.clock_hz, args.tone_hz)
    except SpectrumError as error:
        print(f"spectrum: error: {error}", file=sys.stderr)
        return 1
    print(f"* {result.points} points, tone on bin {result.tone_bin} ({result.tone_hz:.3f} Hz), "
          f"{result.noise_bins} noise bins")
    print(f"sndr_db = {result.sndr_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
