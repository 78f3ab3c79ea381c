"""Boosted gate levels of every clock-boost driver, and the stress on every 1.8 V device."""

import argparse
import os
import sys

import numpy as np

import netlist
import rawfile
import stress

# boosted net: the logic phase that drives it
DRIVERS = {"g1": "p1", "g1d": "p1d", "g1di": "p1di", "g1ds": "p1ds",
           "g2": "p2", "g2d": "p2d", "g2dp": "p2dp", "g2dn": "p2dn"}
BOOSTED_MARGIN = 0.1      # above vdd, for an edge to count as boosted
EDGE_SKIP = 0.2           # share of an active interval left out at each end for the high level


class PostError(Exception):
    pass


def intervals(time, phase, threshold):
    """(start, end) times of each interval in which phase is above threshold and that ends inside the record."""
    above = phase > threshold
    rises = np.nonzero(~above[:-1] & above[1:])[0] + 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0] + 1
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            found.append((time[rise], time[later[0]]))
    return found


def driver_levels(time, gate, phase, supply, start):
    """High level of the gate in each active interval of its phase that begins after start, and the count boosted."""
    highs, boosted = [], 0
    for begin, end in intervals(time, phase, float(np.median(supply)) / 2):
        if begin < start:
            continue
        span = end - begin
        inside = (time >= begin + EDGE_SKIP * span) & (time <= end - EDGE_SKIP * span)
        if not np.any(inside):
            raise PostError(f"an active interval at {begin:.3e} s holds no time point")
        level = float(np.min(gate[inside]))
        highs.append(level)
        boosted += level > float(np.max(supply[inside])) + BOOSTED_MARGIN
    return highs, boosted


def measure(vectors, prefix, start):
    time = rawfile.need(vectors, "time")
    supply = rawfile.need(vectors, "vdd")
    lowest, highest, report = None, None, []
    for net, phase in DRIVERS.items():
        gate = rawfile.need(vectors, prefix + net)
        highs, boosted = driver_levels(time, gate, rawfile.need(vectors, prefix + phase), supply, start)
        report.append((net, len(highs), boosted, min(highs, default=float("nan"))))
        if boosted == 0:
            raise PostError(f"driver {net} shows no boosted edge after {start:.3g} s ({len(highs)} active intervals)")
        lowest = min(highs) if lowest is None else min(lowest, min(highs))
        peak = float(np.max(gate[time >= start]))
        highest = peak if highest is None else max(highest, peak)
    return lowest, highest, report


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--raw", default="boost.raw")
    parser.add_argument("--prefix", default="xdut.")
    parser.add_argument("--start", type=float, default=1e-6, help="seconds of power-up left out")
    parser.add_argument("netlists", nargs="*", help="deck and cell files for the stress figure")
    args = parser.parse_args(argv)
    try:
        vectors = rawfile.read(os.path.join(args.dir, args.raw))
        lowest, highest, report = measure(vectors, args.prefix, args.start)
        devices = stress.run_devices(args.dir, args.netlists)
        volts, path, pair = stress.worst(vectors, devices)
    except (OSError, rawfile.RawError, netlist.NetlistError, PostError) as error:
        print(f"boost_post: error: {error}", file=sys.stderr)
        return 1
    for net, active, boosted, low in report:
        print(f"* driver {net}: {active} active clocks, {boosted} boosted, lowest high {low:.4f} V")
    print(f"* worst 1.8 V device {path}, terminals {pair}, of {len(devices)} devices")
    print(f"vboost_min_v = {lowest:.4f}")
    print(f"vboost_max_v = {highest:.4f}")
    print(f"stress_max_v = {volts:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
