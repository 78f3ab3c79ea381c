import numpy as np
import pytest

import modulator_dc
import rawfile
from conftest import write_raw

PERIOD = modulator_dc.PERIOD
TAU = 50e-9
CLOCKS = 40
START, STOP = 8 * PERIOD, 40 * PERIOD
LAG = 2.5e-9                      # from the start of a clk edge to the circuit's response


def clock(time, vdd=1.2):
    """clk as the bench drives it: 1 ns edges at the start and middle of each period, crossing vdd/2 0.5 ns in."""
    phase = time % PERIOD
    return vdd * np.clip(np.minimum(phase / 1e-9, (PERIOD / 2 + 1e-9 - phase) / 1e-9), 0, 1)


def settling_record(common, differential, step=0.5e-9):
    """y1p and y1n settling exponentially with TAU from 2 ns after each clk crossing; the amplitudes of the
    common-mode and differential steps are given per phase as functions of (clock, phase)."""
    time = np.arange(0, CLOCKS * PERIOD + 5e-9, step)
    clocks = np.floor((time - LAG) / PERIOD).astype(int)
    offset = (time - LAG) % PERIOD
    phases = np.where(offset < PERIOD / 2, 1, 2)
    since = offset % (PERIOD / 2)
    decay = np.exp(-since / TAU)
    cm = 0.6 + np.array([common(n, p) for n, p in zip(clocks, phases)]) * decay
    diff = np.array([differential(n, p) for n, p in zip(clocks, phases)]) * decay
    return {"time": time, "clk": clock(time), "xdut.y1p": cm + diff / 2, "xdut.y1n": cm - diff / 2,
            "xdut.y2p": np.full(time.size, 0.6), "xdut.y2n": np.full(time.size, 0.6)}


def expected(amplitude):
    """Magnitude of the change over the last 20 ns of a phase, which ends 248 ns after its step, for a step of amplitude."""
    return abs(amplitude) * (np.exp(-228e-9 / TAU) - np.exp(-248e-9 / TAU))


def measure(vectors):
    return modulator_dc.integrators(vectors, 1.2, START, STOP)


def test_known_settling_per_phase():
    vectors = settling_record(lambda n, p: 0.1 if p == 1 else 0.03, lambda n, p: 0.02 if p == 1 else 0.2)
    _, _, settling = measure(vectors)
    assert settling[("common mode", 1)][0] == pytest.approx(expected(0.1), rel=0.02)
    assert settling[("common mode", 2)][0] == pytest.approx(expected(0.03), rel=0.02)
    assert settling[("differential", 1)][0] == pytest.approx(expected(0.02), rel=0.02)
    assert settling[("differential", 2)][0] == pytest.approx(expected(0.2), rel=0.02)


def test_phase_ends_alternate_from_clk_crossings():
    vectors = settling_record(lambda n, p: 0, lambda n, p: 0)
    ends, phases = modulator_dc.phase_ends(vectors["time"], vectors["clk"], 0.6, START, STOP)
    assert ends.size == 64
    assert phases[0] == 1 and ends[0] == pytest.approx(START + PERIOD / 2 + 0.5e-9, abs=1e-12)
    assert phases[-1] == 2 and ends[-1] == pytest.approx(STOP + 0.5e-9, abs=1e-12)
    assert np.all(phases[1::2] == 2)


@pytest.mark.parametrize("large", [9, 37])
def test_worst_clock_found_in_either_order(large):
    vectors = settling_record(lambda n, p: 0.2 if n == large and p == 2 else 0.05,
                              lambda n, p: -0.3 if n == large and p == 1 else 0.01)
    _, _, settling = measure(vectors)
    assert settling[("common mode", 2)] == (pytest.approx(expected(0.2), rel=0.02), large)
    assert settling[("differential", 1)] == (pytest.approx(expected(0.3), rel=0.02), large)
    assert settling[("common mode", 1)][0] == pytest.approx(expected(0.05), rel=0.02)


def test_settling_clocks_are_not_counted():
    vectors = settling_record(lambda n, p: 0.5 if n < 8 else 0.01, lambda n, p: 0.01)
    _, _, settling = measure(vectors)
    assert settling[("common mode", 1)][0] == pytest.approx(expected(0.01), rel=0.02)


def step_record(level):
    """Integrator outputs that step to level(node, clock, phase) at each phase start and hold it."""
    time = np.arange(0, CLOCKS * PERIOD + 5e-9, 0.5e-9)
    clocks = np.floor((time - LAG) / PERIOD).astype(int)
    phases = np.where((time - LAG) % PERIOD < PERIOD / 2, 1, 2)
    vectors = {"time": time, "clk": clock(time)}
    for node in modulator_dc.INTEGRATORS:
        vectors[f"xdut.{node}"] = np.array([level(node, n, p) for n, p in zip(clocks, phases)])
    return vectors


@pytest.mark.parametrize("outlier", [10, 36])
def test_phase_end_levels_in_either_order(outlier):
    def level(node, n, p):
        if node == "y1p" and n == outlier:
            return 0.78 if p == 1 else 0.22
        return 0.6 + (0.05 if p == 1 else -0.02) + 0.001 * (n % 3)
    peaks, levels, _ = measure(step_record(level))
    assert levels["y1p"][1] == (pytest.approx(0.65), pytest.approx(0.78))
    assert levels["y1p"][2] == (pytest.approx(0.22), pytest.approx(0.582))
    assert levels["y2n"][1] == (pytest.approx(0.65), pytest.approx(0.652))
    assert peaks["y1p"] == pytest.approx(0.38)


def test_clk_low_ends_phase_two():
    peaks, levels, _ = measure(step_record(lambda node, n, p: 0.7 if p == 1 else 0.5))
    assert levels["y2p"][1] == (pytest.approx(0.7), pytest.approx(0.7))
    assert levels["y2p"][2] == (pytest.approx(0.5), pytest.approx(0.5))


def test_short_record_fails():
    vectors = settling_record(lambda n, p: 0, lambda n, p: 0)
    cut = vectors["time"] < 30 * PERIOD
    with pytest.raises(modulator_dc.MeasureError, match="phase ends .* 64 expected"):
        measure({name: values[cut] for name, values in vectors.items()})


def test_garbled_vectors_fail():
    vectors = settling_record(lambda n, p: 0, lambda n, p: 0)
    broken = dict(vectors, **{"xdut.y1n": vectors["xdut.y1n"][:-3]})
    with pytest.raises(modulator_dc.MeasureError, match="unequal length"):
        measure(broken)
    broken = dict(vectors, **{"xdut.y1p": np.where(vectors["time"] > 20 * PERIOD, np.nan, 0.6)})
    with pytest.raises(modulator_dc.MeasureError, match="not finite"):
        measure(broken)
    with pytest.raises(modulator_dc.MeasureError, match="0 phase ends"):
        measure(dict(vectors, clk=np.zeros(vectors["time"].size)))


def test_missing_vector_in_raw_file_fails(tmp_path):
    vectors = settling_record(lambda n, p: 0, lambda n, p: 0)
    del vectors["xdut.y2n"]
    write_raw(tmp_path / "run.raw", vectors)
    with pytest.raises(rawfile.RawError, match="no vector xdut.y2n"):
        measure(rawfile.read(tmp_path / "run.raw"))


def test_transient_counts_are_read_from_rusage():
    text = "Transient iterations = 24635\nAccepted timepoints = 4217\nRejected timepoints = 1130\n"
    assert modulator_dc.transient_counts(text) == "* ngspice transient: 4217 time points, 1130 rejected steps, 24635 iterations"
    assert modulator_dc.transient_counts("nothing") is None
