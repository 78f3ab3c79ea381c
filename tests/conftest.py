import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
CASES = Path(__file__).resolve().parent / "cases"
MODEL_TYPICAL = CASES / "model_typical.toml"


def write_raw(path, vectors, binary=True, complex_data=False):
    """Write {name: array} as an ngspice raw file, the scale (time or frequency) first."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", f"Flags: {'complex' if complex_data else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    scales = ("time", "frequency")
    lines += [f"\t{index}\t{name if name in scales else f'v({name})'}\t{name if name in scales else 'voltage'}"
              for index, name in enumerate(names)]
    table = np.column_stack([np.asarray(vectors[name], complex if complex_data else float) for name in names])
    with open(path, "wb") as stream:
        stream.write(("\n".join(lines) + "\n" + ("Binary:\n" if binary else "Values:\n")).encode())
        if binary:
            stream.write(table.astype("<c16" if complex_data else "<f8").tobytes())
        else:
            for index, row in enumerate(table):
                stream.write((f" {index}\t" + "\n\t".join(f"{value:.12e}" for value in row) + "\n").encode())


def clock_record(bits, period=500e-9, vdd=1.2, step=5e-9, delay=20e-9):
    """A clock and a dout that takes bit n at delay after the n-th rising edge."""
    time = np.arange(0, period * len(bits) + period, step)
    clock = np.where((time % period) < period / 2, vdd, 0.0)
    index = np.floor((time - delay) / period).astype(int)
    dout = np.where(index >= 0, np.asarray(bits)[np.clip(index, 0, len(bits) - 1)] * vdd, 0.0)
    return time, clock, dout


def typical_model_parameters():
    """The typical model parameters kept in tests/cases, as {name: value}."""
    with open(MODEL_TYPICAL, "rb") as stream:
        return tomllib.load(stream)


def ideal_model_parameters():
    """The typical set with high and flat gain, far output limits, fast settling and every noise source and offset
    at zero."""
    parameters = typical_model_parameters()
    parameters.update(a0_1=1e9, a0_2=1e9, tau1_s=1e-12, tau2_s=1e-12, slew1_vps=1e15, slew2_vps=1e15,
                      temp_c=-273.15, ota1_white_v2hz=0.0, ota1_flicker_v2=0.0, ota2_white_v2hz=0.0,
                      ota1_offset_v=0.0, comparator_offset_v=0.0, k2_1=0.0, k3_1=0.0, k2_2=0.0, k3_2=0.0,
                      limit1_high_v=100.0, limit1_low_v=-100.0, limit2_high_v=100.0, limit2_low_v=-100.0)
    return parameters
