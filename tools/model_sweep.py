"""SNDR of the model against input level, and its output spectrum at -6 dBFS, with the parameters that a model_sndr
run measured at its corner."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

import decimate
import model
import spectrum

LEVELS_DBFS = [-80.0, -70.0, -60.0, -50.0, -40.0, -30.0, -20.0, -10.0, -6.0, -3.0, -1.0, 0.0]
SPECTRUM_DBFS = -6.0
SEED = 20261
RATIO = 128
HEADING = re.compile(r"(?m)^\* model parameters at (\S+), with their sources:$")
PARAMETER = re.compile(r"(?m)^\*\s+(\w+)\s+(\S+) \S+\s+\((.+)\)\s*$")


PLUSARG = re.compile(r"\+(\w+)=(\S+)")


class SweepError(Exception):
    pass


def parameters_from_log(path):
    """(corner, {name: value}, {name: source}) from the parameter table that model_sndr prints."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror}") from None
    heading = HEADING.search(text)
    if not heading:
        raise SweepError(f"{path}: no model parameter table; is it a model_sndr command.log?")
    found = {name: (value, source) for name, value, source in PARAMETER.findall(text[heading.end():])
             if name in model.PARAMETERS}
    try:
        values = model.check({name: value for name, (value, _) in found.items()})
    except model.ModelError as error:
        raise SweepError(f"{path}: {error}") from None
    return heading[1], values, {name: source for name, (_, source) in found.items()}


def exact_parameters(folder):
    """(corner, {name: value}, {name: source}) of a model_sndr run folder. The values are taken from the command line
    of its tone run, because the printed table rounds them to six digits, and a rounded set can flip a decision and
    move the SNDR by a few tenths of a dB. Each must agree with the table."""
    corner, rounded, sources = parameters_from_log(Path(folder) / "command.log")
    try:
        command = (Path(folder) / "tone.log").read_text().split("\n", 1)[0]
    except OSError as error:
        raise SweepError(f"{folder}: {error.strerror}: tone.log") from None
    given = dict(PLUSARG.findall(command))
    try:
        values = model.check({name: given.get(name) for name in model.PARAMETERS})
    except model.ModelError as error:
        raise SweepError(f"{folder}/tone.log: {error}") from None
    off = [name for name in values if abs(values[name] - rounded[name]) > 1e-5 * abs(values[name]) + 1e-30]
    if off:
        raise SweepError(f"{folder}: tone.log and the table disagree on {', '.join(off)}")
    return corner, values, sources


def power_spectrum(signal):
    """One-sided power of each bin in units of full scale squared, with the window that spectrum.analyse uses."""
    signal = np.asarray(signal, dtype=float)
    shape = spectrum.window(signal.size)
    return 2.0 * np.abs(np.fft.rfft(signal * shape)) ** 2 / (signal.size * np.sum(shape ** 2))


def tone_record(parameters, folder, level_dbfs, seed=SEED):
    run, amplitude, frequency = model.tone(parameters, folder, seed, level_dbfs)
    signal = spectrum.bits_to_signal(run.bits[model.TONE_SETTLE:])
    return run, signal, spectrum.analyse(signal, model.CLOCK_HZ, frequency)


def sweep(parameters, folder, levels=LEVELS_DBFS, seed=SEED):
    """[(level in dBFS, SNDR in dB, SNDR of the RTL decimator's words at R = 128 in dB, model CPU s)]; a level whose
    record holds no tone is a failure."""
    rows = []
    for level in levels:
        try:
            run, _, result = tone_record(parameters, folder, level, seed)
            words = decimate.decimate(Path(folder) / "tone.bits", RATIO, folder)
            decimated = decimate.tone_sndr(words, RATIO, result.tone_hz, model.TONE_POINTS)
        except (model.ModelError, spectrum.SpectrumError, decimate.DecimateError) as error:
            raise SweepError(f"at {level:g} dBFS: {error}") from None
        rows.append((level, result.sndr_db, decimated.sndr_db, run.cpu_s))
    return rows


def plot(parameters, folder, title, out, seed=SEED):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    _, signal, result = tone_record(parameters, folder, SPECTRUM_DBFS, seed)
    power = power_spectrum(signal)
    frequency = np.arange(power.size) * model.CLOCK_HZ / signal.size
    figure, axis = plt.subplots(figsize=(7, 3.2))
    # A full-scale sine carries a power of 0.5, which is 0 dBFS here.
    axis.semilogx(frequency[1:], 10 * np.log10(power[1:] / 0.5 + 1e-30), linewidth=0.5)
    axis.axvline(spectrum.BAND_HIGH_HZ, color="0.5", linestyle="dashed", linewidth=0.8)
    axis.set_xlim(10, model.CLOCK_HZ / 2)
    axis.set_ylim(-180, 0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS a bin")
    axis.set_title(f"{title}, {SPECTRUM_DBFS:g} dBFS, SNDR {result.sndr_db:.1f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80, metadata={"Software": "tools/model_sweep.py"})
    return result.sndr_db


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a model_sndr run")
    parser.add_argument("--folder", default="build/model_sweep", help="where the model runs")
    parser.add_argument("--plot", help="write the -6 dBFS spectrum to this PNG")
    parser.add_argument("--name", default="", help="how the plot names the parameter run")
    args = parser.parse_args(argv)
    try:
        corner, values, sources = exact_parameters(args.run)
        Path(args.folder).mkdir(parents=True, exist_ok=True)
        print(f"* model at {corner}, parameters from {args.run}, seed {SEED}, {model.TONE_SETTLE} settling clocks "
              f"then {model.TONE_POINTS} analysed, tone near 1 kHz; the decimated figure is of the last "
              f"{model.TONE_POINTS // RATIO} words of rtl/sinc3.sv at R = {RATIO}")
        for name, value in values.items():
            print(f"*   {name} = {value:.6g} {model.PARAMETERS[name]} ({sources[name]})")
        rows = sweep(values, args.folder)
        for level, sndr, decimated, cpu in rows:
            print(f"model_sweep {corner} level_dbfs={level:g}: sndr_db={sndr:.2f}, sndr_decimated_db={decimated:.2f}, "
                  f"cpu_s={cpu:.1f}")
        if args.plot:
            sndr = plot(values, args.folder, f"model output spectrum, {corner}, parameters from {args.name or args.run}",
                        args.plot)
            print(f"* spectrum at {SPECTRUM_DBFS:g} dBFS written to {args.plot}, SNDR {sndr:.2f} dB")
    except (SweepError, model.ModelError, spectrum.SpectrumError, decimate.DecimateError) as error:
        print(f"model_sweep: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
