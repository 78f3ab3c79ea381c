"""Datasheet plots: the modulator and one boost driver at tt, density against DC input, and a boosted gate at
ss_cold and ff_hot. Each plot names the run that it comes from."""

import argparse
import glob
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import rawfile  # noqa: E402

RUN_LINE = re.compile(r"(?m)^\* transistors, (\S+), vin_fs (\S+), test 0, ")
DENSITY = re.compile(r"(?m)^density = (\S+)$")
SWING_LINE = re.compile(r"(?m)^modulator_dc (\S+) vin_fs=(\S+): density=([^,\s]+),")


def newest(pattern):
    found = sorted(glob.glob(pattern, recursive=True))
    if not found:
        raise rawfile.RawError(f"no file matches {pattern}; run the bench first")
    return found[-1]


# DENSITY READERS
def density_from_log(path):
    """(corner, vin_fs, density) from one modulator_dc command.log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise rawfile.RawError(f"{path}: {error.strerror}") from None
    run, density = RUN_LINE.search(text), DENSITY.findall(text)
    if not run or len(density) != 1:
        raise rawfile.RawError(f"{path}: not a finished modulator_dc run at test 0 (no run line or no single density)")
    return run[1], float(run[2]), float(density[0])


def density_from_record(path, corner="tt"):
    """[(vin_fs, density)] from the summary lines of a recorded modulator_dc sweep."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise rawfile.RawError(f"{path}: {error.strerror}") from None
    points = [(float(vin), float(density)) for where, vin, density in SWING_LINE.findall(text) if where == corner]
    if not points:
        raise rawfile.RawError(f"{path}: no modulator_dc line at {corner} with a density")
    return sorted(points)


def density_points(folder, corner="tt"):
    """[(vin_fs, density)] of every modulator_dc run at corner in a signoff run folder, one for each input."""
    points = {}
    for path in sorted(glob.glob(str(Path(folder) / "spec" / "modulator_dc" / f"{corner}_vin_fs_*" / "command.log"))):
        where, vin, density = density_from_log(path)
        if where != corner or vin in points:
            raise rawfile.RawError(f"{path}: run at {where}, vin_fs {vin} is out of place")
        points[vin] = density
    if not points:
        raise rawfile.RawError(f"{folder}: no modulator_dc run at {corner}")
    return sorted(points.items())


# PLOTS
def density(main, main_name, extra, extra_name, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True, height_ratios=[2, 1.4])
    top.plot([-1, 1], [-1, 1], color="0.8", linewidth=1, label="ideal")
    for points, name, marker in ((main, main_name, "o"), (extra, extra_name, "s")):
        vin = [point[0] for point in points]
        error = [100 * (point[1] - point[0]) for point in points]
        top.plot(vin, [point[1] for point in points], marker, label=name)
        bottom.plot(vin, error, marker)
        for x, y in zip(vin, error):
            bottom.annotate(f"{y:+.3f}", (x, y), textcoords="offset points", xytext=(6, 4), fontsize=7)
    bottom.hlines([-1, 1], -0.5, 0.5, colors="0.5", linestyles="dashed", linewidth=0.8, label="1 % FS bound, tt")
    bottom.set_ylim(-1.3, 1.3)
    bottom.set_xlim(-1.05, 1.1)
    bottom.legend(fontsize=7, loc="lower right")
    top.set_ylabel("density")
    bottom.set_ylabel("error (% FS)")
    bottom.set_xlabel("DC input (fraction of full scale)")
    top.legend(fontsize=7, loc="upper left")
    top.set_title("weighted density against DC input, transistors, tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80, metadata={"Software": "tools/plots.py"})


def boosted_gates(runs, net, run_name, out):
    figure, axis = plt.subplots(figsize=(8, 3))
    for corner, path in runs:
        vectors = rawfile.read(path)
        time = rawfile.need(vectors, "time", path) * 1e9
        window = (time >= 2400) & (time <= 3400)
        gate = rawfile.need(vectors, f"xdut.{net}", path)[window]
        supply = rawfile.need(vectors, "vdd", path)[window]
        line, = axis.plot(time[window], gate, label=f"{net}, {corner} (peak {gate.max():.3f} V)")
        axis.plot(time[window], supply, linestyle="dotted", color=line.get_color(), label=f"vdd, {corner}")
    axis.axhline(1.60, color="0.5", linestyle="dashed", linewidth=0.8, label="limits, 1.60 and 1.90 V")
    axis.axhline(1.90, color="0.5", linestyle="dashed", linewidth=0.8)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    axis.set_title(f"boosted gate {net}, boost bench, {run_name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80, metadata={"Software": "tools/plots.py"})


def modulator(path, run_name, out):
    vectors = rawfile.read(path)
    time = rawfile.need(vectors, "time") * 1e6
    window = (time >= 16) & (time <= 21)
    figure, axes = plt.subplots(5, 1, figsize=(7, 7), sharex=True)
    traces = [("clk", ["clk"]), ("boosted gate g1", ["xdut.g1"]), ("integrator 1", ["xdut.y1p", "xdut.y1n"]),
              ("integrator 2", ["xdut.y2p", "xdut.y2n"]), ("dout", ["dout"])]
    for axis, (title, names) in zip(axes, traces):
        for name in names:
            axis.plot(time[window], rawfile.need(vectors, name)[window], label=name.split(".")[-1])
        axis.set_ylabel("V")
        axis.set_title(title, fontsize=9, loc="left")
        if len(names) > 1:
            axis.legend(fontsize=7, loc="upper right")
    axes[-1].set_xlabel("time (us)")
    figure.suptitle(f"modulator_dc, tt, vin 0.5 FS, {run_name}", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80, metadata={"Software": "tools/plots.py"})


def driver(path, run_name, out):
    vectors = rawfile.read(path)
    time = rawfile.need(vectors, "time") * 1e9
    window = (time >= 2400) & (time <= 3100)
    figure, axis = plt.subplots(figsize=(7, 3))
    for name in ("xdut.p1", "xdut.g1", "vdd"):
        axis.plot(time[window], rawfile.need(vectors, name)[window], label=name.split(".")[-1])
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.legend(fontsize=8)
    axis.set_title(f"boost driver g1, tt, {run_name}", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80, metadata={"Software": "tools/plots.py"})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default="build/signoff/boostmod", help="folder of a signoff run of boostmod.toml")
    parser.add_argument("--signoff-name", default="last make test, ota1 extracted")
    parser.add_argument("--swing", default="doc/records/swing_0p9fs.txt")
    parser.add_argument("--swing-name", default="make swing record")
    parser.add_argument("--boost", default="build/plots/boost_{corner}/spec/boost/{corner}/boost.raw")
    parser.add_argument("--boost-name", default="make boost-corners, ota1 extracted")
    parser.add_argument("--only", choices=["modulator", "driver", "density", "boost"], action="append")
    args = parser.parse_args(argv)
    wanted = args.only or ["modulator", "driver", "density", "boost"]
    try:
        if "modulator" in wanted:
            modulator(newest(f"{args.signoff}/spec/modulator_dc/tt_vin_fs_0.5/modulator.raw"), args.signoff_name,
                      "doc/modulator_tt.png")
        if "driver" in wanted:
            driver(newest(f"{args.signoff}/spec/boost/tt/boost.raw"), args.signoff_name, "doc/boost_driver_tt.png")
        if "density" in wanted:
            density(density_points(args.signoff), f"-0.5 to +0.5 FS: {args.signoff_name}",
                    density_from_record(args.swing), f"+/-0.9 FS: {args.swing_name}", "doc/density_tt.png")
        if "boost" in wanted:
            runs = [(corner, newest(args.boost.format(corner=corner))) for corner in ("ss_cold", "ff_hot")]
            boosted_gates(runs, "g1", args.boost_name, "doc/boost_corners.png")
    except rawfile.RawError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
