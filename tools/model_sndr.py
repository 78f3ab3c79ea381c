"""SNDR of the model for a tone near 1 kHz, with parameters from this corner's block runs."""

import math
import os
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import block_params
import model
import spectrum

SEED = 20261
# noise term: how the budget names it
BUDGET_TERMS = {"ktc": "kT/C", "ota1_white": "OTA1 white", "ota1_flicker": "OTA1 flicker", "ota2_white": "OTA2 white"}


@dataclass
class Figures:
    sndr_db: float
    hd2_dbc: float
    hd3_dbc: float
    budget: dict = field(default_factory=dict)     # term: in-band power at the input (V^2)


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


def in_band(values, folder, seed, level_dbfs, noise_off=(), name="tone"):
    """(run, tone in Hz, spectrum result, one-sided bin power) of one tone run."""
    try:
        run, _, frequency = model.tone(values, folder, seed, level_dbfs, noise_off=noise_off, name=name)
        signal = spectrum.bits_to_signal(run.bits[model.TONE_SETTLE:])
        result = spectrum.analyse(signal, model.CLOCK_HZ, frequency)
    except (model.ModelError, spectrum.SpectrumError) as error:
        raise BenchError(str(error)) from None
    return run, frequency, result, spectrum.bin_power(signal)


def noise_budget(values, folder, seed, level_dbfs):
    """{term: in-band power referred to the differential input, V^2}. Quantization is the run with every noise term
    off, each other term is its own run less that one, and "all on" is the run with every term."""
    scale = values["vref_v"] ** 2
    terms = list(BUDGET_TERMS)
    power = {"quantization": in_band(values, folder, seed, level_dbfs, terms, "budget_quantization")[2].noise * scale}
    for term in terms:
        others = [other for other in terms if other != term]
        power[term] = in_band(values, folder, seed, level_dbfs, others, f"budget_{term}")[2].noise * scale \
            - power["quantization"]
    return power


def bench(measured, folder, level_dbfs=model.DEFAULT_LEVEL_DBFS, seed=SEED, corner="?", budget=True):
    """Print the parameters, the run, its harmonics and, when asked, the noise budget; returns the Figures."""
    values = parameters_of(measured)
    width = max(map(len, values))
    print(f"* model parameters at {corner}, with their sources:")
    for name, value in values.items():
        print(f"*   {name:<{width}}  {value:.6g} {model.PARAMETERS[name]}  ({measured[name][1]})")

    run, frequency, result, power = in_band(values, folder, seed, level_dbfs)
    amplitude = values["vref_v"] * 10.0 ** (level_dbfs / 20.0)
    try:
        harmonics = [10.0 * math.log10(max(spectrum.harmonic_power(power, result.tone_bin, order), 1e-30) / result.signal)
                     for order in (2, 3)]
    except spectrum.SpectrumError as error:
        raise BenchError(str(error)) from None
    floor = 10.0 * math.log10(result.noise / result.noise_bins * (2 * spectrum.LOBE + 1) / result.signal)
    clocks = run.bits.size
    print(f"* seed {seed}, {model.TONE_SETTLE} settling clocks then {result.points} analysed, "
          f"tone {frequency:.3f} Hz (bin {result.tone_bin}) at {level_dbfs:g} dBFS, {amplitude:.4f} V peak differential")
    print("* model integrator peaks from 0.6 V: "
          + ", ".join(f"{side} {high * 1e3:+.1f}/{low * 1e3:+.1f} mV" for side, (high, low) in sorted(run.peaks.items())))
    print(f"* model CPU {run.cpu_s:.1f} s, {clocks / max(run.cpu_s, 1e-3):.0f} clocks a second")
    print(f"* signal {result.signal:.4e} and noise plus distortion {result.noise:.4e} in units of full scale squared, "
          f"{result.noise_bins} noise bins from 10 Hz to 7.8 kHz")
    print(f"* harmonics of the tone in their {2 * spectrum.LOBE + 1} bins: HD2 {harmonics[0]:.1f} dBc, HD3 "
          f"{harmonics[1]:.1f} dBc, against {floor:.1f} dBc of the band's average noise in as many bins")
    figures = Figures(result.sndr_db, harmonics[0], harmonics[1])
    if not budget:
        return figures

    signal_v2 = amplitude ** 2 / 2
    figures.budget = noise_budget(values, folder, seed, level_dbfs)
    total = result.noise * values["vref_v"] ** 2
    terms = sum(figures.budget.values())
    print(f"* noise budget at {corner}: in-band power referred to the differential input, seed {seed}, "
          f"one noise term on at a time (signal {signal_v2:.5g} V^2)")
    rows = [("quantization", "quantization, every noise term off")] + list(BUDGET_TERMS.items())
    for term, label in rows:
        share = figures.budget[term] / total
        print(f"*   {label:<36} {figures.budget[term]:+.4e} V^2  {100 * share:5.1f} % of all on")
    print(f"*   {'sum of the above':<36} {terms:+.4e} V^2  {100 * terms / total:5.1f} % of all on")
    print(f"*   {'all on':<36} {total:+.4e} V^2")
    return figures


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
        figures = bench(measured, Path(folder), level, SEED, corner)
    except (BenchError, ValueError) as error:
        print(f"model_sndr: error: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {figures.sndr_db:.2f}")
    print(f"hd2_dbc = {figures.hd2_dbc:.1f}")
    print(f"hd3_dbc = {figures.hd3_dbc:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
