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


def decision_record(y2, bits, clocks=CLOCKS, step=0.5e-9):
    """y2 for clock n set 20 ns into the phase 2 before its rise and held, and dout taking bit n 10 ns after that
    rise, so a read at the wrong edge of clk sees the neighbouring clock."""
    time = np.arange(0, clocks * PERIOD + 5e-9, step)
    since_y2 = np.floor((time + PERIOD / 2 - 20e-9) / PERIOD).astype(int)
    since_bit = np.floor((time - 10e-9) / PERIOD).astype(int)
    difference = np.array([y2(n) for n in range(clocks + 1)])[np.clip(since_y2, 0, clocks)]
    levels = np.array([bits(n) for n in range(clocks + 1)])[np.clip(since_bit, 0, clocks)]
    return {"time": time, "clk": clock(time), "dout": 1.2 * levels,
            "xdut.y2p": 0.6 + difference / 2, "xdut.y2n": 0.6 - difference / 2}


def alternating(n):
    return 5e-3 if n % 2 else -5e-3


def decisions(vectors):
    return modulator_dc.recorded_decisions(vectors, 1.2, START, STOP)


def test_decisions_that_follow_y2_count_none():
    assert decisions(decision_record(alternating, lambda n: int(alternating(n) > 0))) == (0, 0.0, None, 32)


@pytest.mark.parametrize("large, small", [(12, 30), (33, 9)])
def test_wrong_decisions_counted_with_the_largest_in_either_order(large, small):
    y2 = {large: -20e-3, small: 8e-3, 20: 0.15e-3, 21: -0.05e-3, 3: 30e-3}
    wrong = {large: 1, small: 0, 20: 0, 21: 1, 3: 0}
    vectors = decision_record(lambda n: y2.get(n, alternating(n)),
                              lambda n: wrong.get(n, int(alternating(n) > 0)))
    count, largest, worst, counted = decisions(vectors)
    assert (count, worst, counted) == (3, large, 32)
    assert largest == pytest.approx(20e-3, rel=1e-6)


def test_decision_read_at_the_fall_after_its_own_rise():
    vectors = decision_record(alternating, lambda n: int(alternating(n - 1) > 0))
    assert decisions(vectors)[0] == 32


def test_decisions_against_a_flipped_y2_all_disagree():
    vectors = decision_record(alternating, lambda n: int(alternating(n) > 0))
    vectors["xdut.y2p"], vectors["xdut.y2n"] = vectors["xdut.y2n"], vectors["xdut.y2p"]
    assert decisions(vectors)[:2] == (32, pytest.approx(5e-3, rel=1e-6))


def test_garbled_decision_record_fails(tmp_path):
    vectors = decision_record(alternating, lambda n: int(alternating(n) > 0))
    with pytest.raises(modulator_dc.MeasureError, match="not finite"):
        decisions(dict(vectors, dout=np.where(vectors["time"] > 20 * PERIOD, np.nan, 0.0)))
    with pytest.raises(modulator_dc.MeasureError, match="unequal length"):
        decisions(dict(vectors, **{"xdut.y2p": vectors["xdut.y2p"][:-1]}))
    with pytest.raises(modulator_dc.MeasureError, match="no rise of clk"):
        decisions(dict(vectors, clk=np.zeros(vectors["time"].size)))
    cut = vectors["time"] < 30 * PERIOD
    with pytest.raises(modulator_dc.MeasureError, match="rises of clk .* 32 expected"):
        decisions({name: values[cut] for name, values in vectors.items()})
    del vectors["xdut.y2p"]
    write_raw(tmp_path / "run.raw", vectors)
    with pytest.raises(rawfile.RawError, match="no vector xdut.y2p"):
        decisions(rawfile.read(tmp_path / "run.raw"))


def latch_record(delay, skip=()):
    time = np.arange(0, 4 * PERIOD, 0.02e-9)
    latch = np.zeros(time.size)
    for n in range(4):
        if n not in skip:
            rise = n * PERIOD + 0.5e-9 + delay
            latch += np.clip((time - rise) / 0.2e-9 + 0.5, 0, 1) * (time < n * PERIOD + PERIOD / 2)
    return time, clock(time), 1.2 * latch


@pytest.mark.parametrize("delay", [5.33e-9, 9.87e-9])
def test_latch_delay_from_clk_rise(delay):
    assert modulator_dc.latch_delay(*latch_record(delay), 0.6) == pytest.approx(delay, abs=2e-12)


def test_missing_lclk_rise_fails():
    with pytest.raises(modulator_dc.MeasureError, match="lclk rose after 2 of 3"):
        modulator_dc.latch_delay(*latch_record(5e-9, skip=(2,)), 0.6)


def test_breakpoints_cover_the_latch_window():
    line = modulator_dc.breakpoint_source(6e-9)
    corners = [float(word.rstrip("n")) for word in line.split("pwl(")[1].split(")")[0].split()[::2]]
    assert corners[1] == pytest.approx(5.0) and corners[-2] == pytest.approx(8.0)
    assert np.diff(corners[1:-1]) == pytest.approx(0.2)
    assert corners[-1] == pytest.approx(500) and line.endswith("r=0")
    with pytest.raises(modulator_dc.MeasureError, match="outside the first half"):
        modulator_dc.breakpoint_source(0.5e-9)
