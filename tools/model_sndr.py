"""SNDR of the model for a tone near 1 kHz, with parameters from this corner's block runs."""

import math
import os
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import block_params
import decimate
import model
import spectrum

SEED = 20261
DECIMATION = 128
# noise term: how the budget names it
BUDGET_TERMS = {"ktc": "kT/C", "ota1_white": "OTA1 white", "ota1_flicker": "OTA1 flicker", "ota2_white": "OTA2 white"}
# The quantization noise of one record moves by about 20 % with any small change to the loop, which hides a term
# of a few 1e-11 V^2 against the run without noise. Each term therefore runs alone at ten times its amplitude,
# where it is still far below the signal and adds to the noise linearly.
BUDGET_BOOST = 10.0


@dataclass
class Figures:
    sndr_db: float
    hd2_dbc: float
    hd3_dbc: float
    sndr_decimated_db: float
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


def in_band(values, folder, seed, level_dbfs, noise_scale=None, name="tone"):
    """(run, amplitude in V, tone in Hz, analysed signal, spectrum result) of one tone run."""
    try:
        run, amplitude, frequency = model.tone(values, folder, seed, level_dbfs, noise_scale=noise_scale, name=name)
        signal = spectrum.bits_to_signal(run.bits[model.TONE_SETTLE:])
        result = spectrum.analyse(signal, model.CLOCK_HZ, frequency)
    except (model.ModelError, spectrum.SpectrumError) as error:
        raise BenchError(str(error)) from None
    return run, amplitude, frequency, signal, result


def noise_budget(values, folder, seed, level_dbfs):
    """{term: in-band power referred to the differential input, V^2}. Quantization is the run with every noise term
    off. Each other term runs alone at BUDGET_BOOST times its amplitude, and its power is that run less the
    quantization run, over BUDGET_BOOST squared."""
    scale = values["vref_v"] ** 2
    terms = list(BUDGET_TERMS)
    silent = {term: 0.0 for term in terms}
    power = {"quantization": in_band(values, folder, seed, level_dbfs, silent, "budget_quantization")[-1].noise * scale}
    for term in terms:
        boosted = in_band(values, folder, seed, level_dbfs, dict(silent, **{term: BUDGET_BOOST}), f"budget_{term}")
        power[term] = (boosted[-1].noise * scale - power["quantization"]) / BUDGET_BOOST ** 2
    return power


def bench(measured, folder, level_dbfs=model.DEFAULT_LEVEL_DBFS, seed=SEED, corner="?", budget=True):
    """Print the parameters, the run, its harmonics and, when asked, the noise budget; returns the Figures."""
    values = parameters_of(measured)
    width = max(map(len, values))
    print(f"* model parameters at {corner}, with their sources:")
    for name, value in values.items():
        print(f"*   {name:<{width}}  {value:.6g} {model.PARAMETERS[name]}  ({measured[name][1]})")

    run, amplitude, frequency, signal, result = in_band(values, folder, seed, level_dbfs)
    power = spectrum.bin_power(signal)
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

    # DECIMATED WORDS
    try:
        words = decimate.decimate(Path(folder) / "tone.bits", DECIMATION, folder)
        decimated = decimate.tone_sndr(words, DECIMATION, frequency, result.points)
    except decimate.DecimateError as error:
        raise BenchError(str(error)) from None
    print(f"* rtl/sinc3.sv at R = {DECIMATION}: {words.size} valid words of the whole run, the last {decimated.points} "
          f"analysed (tone on bin {decimated.tone_bin}, {decimated.noise_bins} noise bins from 10 Hz to 7.8 kHz), "
          f"SNDR {decimated.sndr_db:.2f} dB")
    figures = Figures(result.sndr_db, harmonics[0], harmonics[1], decimated.sndr_db)
    if not budget:
        return figures

    signal_v2 = amplitude ** 2 / 2
    figures.budget = noise_budget(values, folder, seed, level_dbfs)
    total = result.noise * values["vref_v"] ** 2
    terms = sum(figures.budget.values())
    print(f"* noise budget at {corner}: in-band power referred to the differential input, seed {seed}, one noise "
          f"term on at a time at {BUDGET_BOOST:g} times its amplitude, less the run without noise, over "
          f"{BUDGET_BOOST ** 2:g} (signal {signal_v2:.5g} V^2)")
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
    print(f"sndr_decimated_db = {figures.sndr_decimated_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
