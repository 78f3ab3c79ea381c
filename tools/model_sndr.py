"""SNDR of the model for a tone near 1 kHz, with parameters from this corner's block runs."""

import os
import resource
import sys
from pathlib import Path

import block_params
import model
import spectrum

SEED = 20261


class BenchError(Exception):
    pass


def parameters_of(measured):
    """{name: value} from block_params' {name: (value, source)}, which must name exactly the model's parameters."""
    if not isinstance(measured, dict):
        raise BenchError("the block parameters are not a table")
    values = {}
    for name, entry in measured.items():
        if not (isinstance(entry, tuple) and len(entry) == 2 and isinstance(entry[1], str) and entry[1].strip()):
            raise BenchError(f"block parameter {name} is not a (value, source) pair")
        values[name] = entry[0]
    try:
        return model.check(values)
    except model.ModelError as error:
        raise BenchError(str(error)) from None


def bench(measured, folder, level_dbfs=model.DEFAULT_LEVEL_DBFS, seed=SEED, corner="?"):
    """Print the parameters, the run and the figure; returns the SNDR in dB."""
    values = parameters_of(measured)
    width = max(map(len, values))
    print(f"* model parameters at {corner}, with their sources:")
    for name, value in values.items():
        print(f"*   {name:<{width}}  {value:.6g} {model.PARAMETERS[name]}  ({measured[name][1]})")

    try:
        run, amplitude, frequency = model.tone(values, folder, seed, level_dbfs)
        result = spectrum.analyse(spectrum.bits_to_signal(run.bits[model.TONE_SETTLE:]), model.CLOCK_HZ, frequency)
    except (model.ModelError, spectrum.SpectrumError) as error:
        raise BenchError(str(error)) from None
    clocks = run.bits.size
    print(f"* seed {seed}, {model.TONE_SETTLE} settling clocks then {result.points} analysed, "
          f"tone {frequency:.3f} Hz (bin {result.tone_bin}) at {level_dbfs:g} dBFS, {amplitude:.4f} V peak differential")
    print("* model integrator peaks from 0.6 V: "
          + ", ".join(f"{side} {high * 1e3:+.1f}/{low * 1e3:+.1f} mV" for side, (high, low) in sorted(run.peaks.items())))
    print(f"* model CPU {run.cpu_s:.1f} s, {clocks / max(run.cpu_s, 1e-3):.0f} clocks a second")
    print(f"* signal {result.signal:.4e} and noise plus distortion {result.noise:.4e} in units of full scale squared, "
          f"{result.noise_bins} noise bins from 10 Hz to 7.8 kHz")
    return result.sndr_db


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set: run this bench through signoff")
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        level = float(os.environ.get("SIGNOFF_LEVEL_DBFS", model.DEFAULT_LEVEL_DBFS))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            measured = block_params.measure(Path(folder))
        except block_params.BlockError as error:
            raise BenchError(f"block runs failed: {error}") from None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"* block runs CPU {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f} s")
        sndr = bench(measured, Path(folder), level, SEED, corner)
    except (BenchError, ValueError) as error:
        print(f"model_sndr: error: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {sndr:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
