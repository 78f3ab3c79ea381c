"""Largest voltage across any pair of terminals of every 1.8 V device, from saved node voltages."""

import argparse
import itertools
import os
import sys

import numpy as np

import netlist
import rawfile

THIN_OXIDE = r"^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$"


def node_voltage(vectors, node, points):
    if node in ("0", "gnd"):
        return np.zeros(points)
    return rawfile.need(vectors, node)


def run_devices(folder, netlists=()):
    """1.8 V devices of the given netlists, read as one, or of a run folder's cells.spice and run.sp."""
    paths = netlists or [os.path.join(folder, name) for name in ("cells.spice", "run.sp")]
    return netlist.devices("\n".join(open(path).read() for path in paths), THIN_OXIDE)


def worst(vectors, devices):
    """(volts, device path, pair of terminals) of the largest difference; raises on a node that was not saved."""
    if not devices:
        raise netlist.NetlistError("no 1.8 V device found in the netlist")
    points = rawfile.need(vectors, "time").size
    best = (-1.0, "", "")
    terminals = ("d", "g", "s", "b")
    for path, _, nodes in devices:
        if len(nodes) != 4:
            raise netlist.NetlistError(f"{path}: {len(nodes)} terminals, 4 expected")
        levels = [node_voltage(vectors, node, points) for node in nodes]
        for (first, one), (second, other) in itertools.combinations(zip(terminals, levels), 2):
            value = float(np.max(np.abs(one - other)))
            if value > best[0]:
                best = (value, path, first + second)
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="+", help="records, relative to --dir")
    parser.add_argument("--netlist", action="append", default=[], help="deck or cell file, read with the others as one netlist")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder, whose cells.spice and run.sp are the default netlist")
    args = parser.parse_args(argv)
    try:
        devices = run_devices(args.dir, args.netlist)
        found = [(worst(rawfile.read(os.path.join(args.dir, record)), devices), record) for record in args.records]
    except (OSError, rawfile.RawError, netlist.NetlistError) as error:
        print(f"stress: error: {error}", file=sys.stderr)
        return 1
    for (volts, path, pair), record in found:
        print(f"* {record}: worst 1.8 V device {path}, terminals {pair}, {volts:.4f} V, of {len(devices)} devices")
    print(f"stress_max_v = {max(volts for (volts, _, _), _ in found):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
