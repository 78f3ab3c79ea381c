"""Triangular-weighted output density of the modulator's bitstream."""

import argparse
import sys

import numpy as np

import rawfile

SETTLE = 32
COUNT = 128


class DensityError(Exception):
    pass


def crossings(time, clock, threshold, rising=False):
    """Times at which the clock crosses threshold, going up or down, interpolated."""
    time, clock = np.asarray(time, float), np.asarray(clock, float)
    if time.size < 2 or time.size != clock.size:
        raise DensityError("clock and time vectors are empty or of unequal length")
    above = clock > threshold
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (clock[index] - threshold) / (clock[index] - clock[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, clock, threshold):
    return crossings(time, clock, threshold)


def sample_bits(time, clock, dout, threshold):
    """dout read at each falling edge of the clock, as 0 and 1."""
    edges = falling_edges(time, clock, threshold)
    levels = np.interp(edges, time, np.asarray(dout, float))
    return (levels > threshold).astype(int)


def weights(count=COUNT):
    ramp = np.arange(1, count // 2 + 1, dtype=float)
    shape = np.concatenate([ramp, ramp[::-1]]) if count % 2 == 0 else np.concatenate([ramp, [count // 2 + 1], ramp[::-1]])
    return shape / shape.sum()


def weighted_density(bits, settle=SETTLE, count=COUNT):
    """Bipolar density in -1..1 (2p - 1) over count bits after settle bits, triangular weights."""
    bits = np.asarray(bits)
    if bits.size < settle + count:
        raise DensityError(f"only {bits.size} clocks in the record, {settle + count} needed")
    if not np.all((bits == 0) | (bits == 1)):
        raise DensityError("bits must be 0 or 1")
    window = bits[settle:settle + count]
    return float(np.dot(weights(count), 2 * window - 1))


def error_pct(density, vin_fs):
    """Density error in percent of full scale; the ideal density equals the input in units of full scale."""
    return 100.0 * abs(density - vin_fs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("--vin-fs", type=float, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--clock", default="clk")
    parser.add_argument("--dout", default="dout")
    args = parser.parse_args(argv)
    try:
        vectors = rawfile.read(args.raw)
        bits = sample_bits(rawfile.need(vectors, "time"), rawfile.need(vectors, args.clock),
                           rawfile.need(vectors, args.dout), args.vdd / 2)
        density = weighted_density(bits)
    except (rawfile.RawError, DensityError) as error:
        print(f"density: error: {error}", file=sys.stderr)
        return 1
    print(f"clocks_counted = {bits.size}")
    print(f"density = {density:.6f}")
    print(f"density_error_pct = {error_pct(density, args.vin_fs):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
