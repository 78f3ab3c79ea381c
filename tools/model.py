"""Runs the real-number model of the modulator in Icarus Verilog and returns its bits."""

import math
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import density
import spectrum

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "boostmod.sv", ROOT / "model" / "boostmod_tb.sv"]
PROGRAM = "boostmod_model.vvp"
CLOCK_HZ = 2.0e6
TONE_SETTLE = 1024
TONE_POINTS = 2 ** 16
DEFAULT_LEVEL_DBFS = -6.0

# name: unit, in the model's order
PARAMETERS = {
    "temp_c": "C",
    "vref_v": "V",
    "cs1_f": "F",
    "ci1_f": "F",
    "cg_f": "F",
    "cs2a_f": "F",
    "cs2b_f": "F",
    "ci2_f": "F",
    "cp1_f": "F",
    "cp2_f": "F",
    "a0_1": "V/V",
    "a0_2": "V/V",
    "tau1_s": "s",
    "tau2_s": "s",
    "slew1_vps": "V/s",
    "slew2_vps": "V/s",
    "phase_s": "s",
    "ota1_white_v2hz": "V^2/Hz",
    "ota1_flicker_v2": "V^2",
    "ota1_unity_hz": "Hz",
    "ota2_white_v2hz": "V^2/Hz",
    "ota1_offset_v": "V",
    "trim_step_v": "V",
    "comparator_offset_v": "V",
    "k2_1": "1/V",
    "k3_1": "1/V^2",
    "k2_2": "1/V",
    "k3_2": "1/V^2",
    "limit1_high_v": "V",
    "limit1_low_v": "V",
    "limit2_high_v": "V",
    "limit2_low_v": "V",
}
# noise terms whose amplitude a run can scale, each by a plusarg <term>_scale of the model
NOISE_TERMS = ["ktc", "ota1_white", "ota1_flicker", "ota2_white"]
PEAK = re.compile(r"^boostmod_model: peak (y[12][pn]) high (\S+) low (\S+)$", re.M)


class ModelError(Exception):
    pass


@dataclass
class Run:
    bits: np.ndarray
    peaks: dict            # side: (highest, lowest) from the 0.6 V common mode, V
    cpu_s: float
    output: str


def check(parameters):
    """Every model parameter, each a finite number, and nothing else; returns them as floats."""
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"model parameters missing: {', '.join(missing)}")
    unknown = [name for name in parameters if name not in PARAMETERS]
    if unknown:
        raise ModelError(f"unknown model parameters: {', '.join(unknown)}")
    values = {}
    for name in PARAMETERS:
        try:
            values[name] = float(parameters[name])
        except (TypeError, ValueError):
            raise ModelError(f"model parameter {name} is not a number: {parameters[name]!r}") from None
        if not math.isfinite(values[name]):
            raise ModelError(f"model parameter {name} is not finite: {values[name]}")
    return values


def plusargs(parameters):
    """The model's parameters as vvp plusargs, each written exactly."""
    return [f"+{key}={value!r}" for key, value in check(parameters).items()]


def compile_sources(sources, folder, program_name, what, log_name):
    """Compile sources with Icarus into folder/program_name, unless it is newer than every source; returns its path."""
    folder = Path(folder)
    program = folder / program_name
    missing = [str(source) for source in sources if not Path(source).is_file()]
    if missing:
        raise ModelError(f"missing sources: {', '.join(missing)}")
    if program.exists() and all(program.stat().st_mtime >= Path(source).stat().st_mtime for source in sources):
        return program
    folder.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, sources)],
                              capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        raise ModelError("iverilog is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise ModelError("iverilog did not finish in 2 minutes") from None
    (folder / log_name).write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not program.exists():
        program.unlink(missing_ok=True)
        raise ModelError(f"iverilog failed on {what} (exit code {done.returncode}): {done.stderr.strip()[:400]}")
    return program


def compile_model(folder):
    """Compile the model and its testbench into folder, once; returns the program's path."""
    return compile_sources(SOURCES, folder, PROGRAM, "the model", "model_compile.log")


def run(parameters, folder, seed, clocks, settle=0, dc_v=0.0, amplitude_v=0.0, tone_hz=0.0, test=0, trim=0,
        name="model", minutes=30, noise_scale=None):
    """settle + clocks clocks of the model; returns every bit with the integrator peaks and the CPU time. noise_scale
    maps noise terms to amplitude factors (1 for a term it leaves out). A term at 0 is drawn but kept out of the
    loop, so the other terms see the same draws."""
    values = check(parameters)
    noise_scale = dict(noise_scale or {})
    unknown = [term for term in noise_scale if term not in NOISE_TERMS]
    if unknown:
        raise ModelError(f"unknown noise terms: {', '.join(map(str, unknown))}")
    for term, factor in noise_scale.items():
        if not (isinstance(factor, (int, float)) and math.isfinite(factor) and factor >= 0):
            raise ModelError(f"the scale of noise term {term} must be a finite number of at least 0, not {factor!r}")
    if int(clocks) < 1 or int(settle) < 0:
        raise ModelError("clocks must be positive and settle not negative")
    if not 0 <= int(trim) <= 31 or int(test) not in (0, 1):
        raise ModelError("trim must be 0 to 31 and test 0 or 1")
    stimulus = {"dc_v": dc_v, "amplitude_v": amplitude_v, "tone_hz": tone_hz}
    for key, value in stimulus.items():
        if not math.isfinite(float(value)):
            raise ModelError(f"{key} is not finite: {value}")
    folder = Path(folder)
    program = compile_model(folder)
    bits_path = folder / f"{name}.bits"
    bits_path.unlink(missing_ok=True)
    arguments = plusargs(values)
    arguments += [f"+{key}={float(value)!r}" for key, value in stimulus.items()]
    arguments += [f"+seed={int(seed)}", f"+clocks={int(clocks)}", f"+settle={int(settle)}", f"+test={int(test)}",
                  f"+trim={int(trim)}", f"+bits_file={bits_path}"]
    arguments += [f"+{term}_scale={float(factor)!r}" for term, factor in noise_scale.items()]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True,
                              timeout=minutes * 60)
    except FileNotFoundError:
        raise ModelError("vvp is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"the model had not finished after {minutes} minutes") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(" ".join(["vvp", "-n", str(program), *arguments]) + "\n" + output)
    if done.returncode != 0 or re.search(r"^(FATAL|ERROR|VVP ERROR|Error)", output, re.M):
        raise ModelError(f"the model run failed (exit code {done.returncode}); see {folder / f'{name}.log'}")
    try:
        bits = spectrum.read_bits(bits_path)
    except spectrum.SpectrumError as error:
        raise ModelError(str(error)) from None
    if bits.size != int(settle) + int(clocks):
        raise ModelError(f"the model wrote {bits.size} bits, {int(settle) + int(clocks)} expected")
    peaks = {side: (float(high), float(low)) for side, high, low in PEAK.findall(output)}
    if sorted(peaks) != ["y1n", "y1p", "y2n", "y2p"]:
        raise ModelError("the model did not print the peaks of both integrators")
    return Run(bits.astype(int), peaks, cpu, output)


def dc_density(parameters, vin_fs, folder, seed, test=0, trim=0):
    """Triangular-weighted density over the clocks that the transistor bench counts, at vin_fs of full scale."""
    values = check(parameters)
    result = run(values, folder, seed, density.COUNT, settle=density.SETTLE, dc_v=float(vin_fs) * values["vref_v"],
                 test=test, trim=trim, name=f"dc_{float(vin_fs):+.4f}".replace("+", "p").replace("-", "m"))
    return density.weighted_density(result.bits)


def tone(parameters, folder, seed, level_dbfs=DEFAULT_LEVEL_DBFS, points=TONE_POINTS, settle=TONE_SETTLE,
         noise_scale=None, name="tone"):
    """A coherent tone near 1 kHz at level_dbfs for settle + points clocks; returns (run, amplitude in V, tone in Hz)."""
    values = check(parameters)
    if not math.isfinite(float(level_dbfs)) or float(level_dbfs) > 0.0:
        raise ModelError(f"the tone level must be at most 0 dBFS, not {level_dbfs}")
    amplitude = values["vref_v"] * 10.0 ** (float(level_dbfs) / 20.0)
    frequency = spectrum.coherent_hz(points, CLOCK_HZ)
    result = run(values, folder, seed, points, settle=settle, amplitude_v=amplitude, tone_hz=frequency, name=name,
                 noise_scale=noise_scale)
    return result, amplitude, frequency
