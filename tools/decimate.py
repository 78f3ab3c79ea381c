"""Runs a recorded bitstream through the RTL sinc3 decimator in Icarus Verilog and returns its words."""

import re
import subprocess
from pathlib import Path

import numpy as np

import model
import spectrum

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "sinc3.sv", ROOT / "tb" / "sinc3_stream.sv"]
PROGRAM = "sinc3_stream.vvp"
RATIOS = {64: 0, 128: 1, 256: 2, 512: 3}
FULL_SCALE = 2 ** 23
LATENCY = 3                    # falling edges from a word's last bit to its strobe
UNSETTLED = 2                  # decimations whose words reach back past the start


class DecimateError(Exception):
    pass


def ratio_code(ratio):
    if ratio not in RATIOS:
        raise DecimateError(f"the decimator has no ratio {ratio}; it has {', '.join(map(str, RATIOS))}")
    return RATIOS[ratio]


def compile_stream(folder):
    try:
        return model.compile_sources(SOURCES, folder, PROGRAM, "the decimator", "sinc3_stream_compile.log")
    except model.ModelError as error:
        raise DecimateError(str(error)) from None


def read_words(path):
    """One signed decimal word a line; anything else is an error."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DecimateError(f"cannot read {path}: {error.strerror}") from None
    lines = text.split()
    if not lines:
        raise DecimateError(f"{path} holds no words")
    bad = [line for line in lines if not re.fullmatch(r"-?\d+", line)]
    if bad:
        raise DecimateError(f"{path} holds a line that is not a word: {bad[0]!r}")
    words = np.array([int(line) for line in lines], dtype=np.int64)
    if np.any(words < -FULL_SCALE) or np.any(words >= FULL_SCALE):
        raise DecimateError(f"{path} holds a word outside the 24-bit range")
    return words


def decimate(bits_path, ratio, folder, name="decimated", minutes=10):
    """Every valid word of the decimator at ratio for the bits in bits_path, in units of full scale."""
    code = ratio_code(ratio)
    folder = Path(folder)
    program = compile_stream(folder)
    words_path = folder / f"{name}.words"
    words_path.unlink(missing_ok=True)
    command = ["vvp", "-n", str(program), f"+bits_file={bits_path}", f"+words_file={words_path}", f"+ratio={code}"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=minutes * 60)
    except FileNotFoundError:
        raise DecimateError("vvp is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise DecimateError(f"the decimator had not finished after {minutes} minutes") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(" ".join(command) + "\n" + output)
    if done.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR|VVP ERROR|Error)", output):
        raise DecimateError(f"the decimator run failed (exit code {done.returncode}); see {folder / f'{name}.log'}")
    counted = re.findall(r"(?m)^sinc3_stream: bits (\d+)$", output)
    if len(counted) != 1:
        raise DecimateError("the decimator run did not report its bit count")
    words = read_words(words_path)
    bits = int(counted[0])
    expected = (bits + LATENCY - 1) // ratio - UNSETTLED
    if words.size != expected:
        raise DecimateError(f"{words.size} valid words from {bits} bits at R = {ratio}, against {expected} expected")
    return words / FULL_SCALE


def tone_sndr(words, ratio, tone_hz, clocks):
    """SNDR of the last clocks / ratio words, for a tone coherent over that many clocks, in the signal band."""
    count = int(clocks) // ratio
    if count < 1 or words.size < count:
        raise DecimateError(f"{words.size} words, {count} needed for a record of {clocks} clocks at R = {ratio}")
    rate = spectrum.CLOCK_HZ / ratio
    band = (spectrum.BAND_LOW_HZ, min(spectrum.BAND_HIGH_HZ, rate / 2))
    try:
        return spectrum.analyse(words[-count:], rate, tone_hz, band, min_points=count)
    except spectrum.SpectrumError as error:
        raise DecimateError(str(error)) from None
