import numpy as np
import pytest

import cmfb_ref_post
from conftest import write_raw

PERIOD = 500e-9
STEP_CLOCK = 8
# Deviation of the clock-averaged output common mode after the step, in mV, one value a clock
RESPONSE_MV = [10.0, 6.0, 1.0, -2.0, -3.0, -1.5, -0.5, 0.2, 0.3, 0.1] + [0.0] * 10


def record(response_mv=RESPONSE_MV, offset=0.004, swing=0.05, vdd=1.2):
    """Clock, outputs and VCMO whose common-mode error is offset before the step and offset plus one response
    value, flat over each clock, after it. The outputs also carry a differential square wave of +/-swing. vref
    integrates the deviation at 1 V per volt-clock, as the reference amplifier does."""
    clocks = STEP_CLOCK + len(response_mv)
    time = np.arange(0, clocks * PERIOD + 1e-9, 1e-9)
    clock = np.where((time % PERIOD) < PERIOD / 2, vdd, 0.0)
    index = np.floor(time / PERIOD).astype(int) - STEP_CLOCK
    deviation = np.where(index >= 0, np.asarray(response_mv)[np.clip(index, 0, len(response_mv) - 1)], 0.0) * 1e-3
    vcmo = np.full(time.size, 0.6)
    vref = 0.52 + np.concatenate([[0.0], np.cumsum(deviation[1:] * np.diff(time))]) / PERIOD
    common_mode = vcmo + offset + deviation
    difference = np.where((time % (2 * PERIOD)) < PERIOD, swing, -swing)
    return {"time": time, "clk": clock, "xdut.y1p": common_mode + difference, "xdut.y1n": common_mode - difference,
            "xdut.vcmo": vcmo, "xdut.xota1.vref": vref}


def measure(vectors, side=0):
    common_mode = (vectors["xdut.y1p"] + vectors["xdut.y1n"]) / 2
    return cmfb_ref_post.step_response(vectors["time"], vectors["clk"], common_mode, vectors["xdut.vcmo"],
                                       STEP_CLOCK * PERIOD, side=side)


def test_known_response():
    found = measure(record())
    assert found["peak_mv"] == pytest.approx(10.0, abs=0.05)
    assert found["overshoot_pct"] == pytest.approx(30.0, abs=0.5)
    assert found["settling_clocks"] == 6
    assert found["residual_mv"] == pytest.approx(0.0, abs=0.01)
    assert found["period_s"] == pytest.approx(PERIOD, rel=1e-3)
    assert cmfb_ref_post.stable(found) is False


def test_falling_step_keeps_its_sign():
    found = measure(record([-value for value in RESPONSE_MV]))
    assert found["peak_mv"] == pytest.approx(-10.0, abs=0.05)
    assert found["overshoot_pct"] == pytest.approx(30.0, abs=0.5)


def test_opposite_kick_in_the_step_clock_is_not_the_peak(tmp_path, capsys):
    # The step couples a fast kick of the other sign into its own clock before the loop's deviation builds up.
    response = [-22.0, 12.0, 21.0, 9.0, 1.0, -2.0, -1.0, -0.3] + [0.0] * 12
    assert measure(record(response))["peak_mv"] == pytest.approx(-22.0, abs=0.05)
    found = measure(record(response), side=1)
    assert found["peak_mv"] == pytest.approx(21.0, abs=0.05)
    assert found["overshoot_pct"] == pytest.approx(100 * 2.0 / 21.0, abs=0.5)
    assert cmfb_ref_post.stable(found)
    write_raw(tmp_path / "cmfb_ref_step.raw", record(response))
    assert cmfb_ref_post.main(["--dir", str(tmp_path), "--step", str(STEP_CLOCK * PERIOD)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["peak_mv"]) == pytest.approx(21.0, abs=0.05)


def test_vref_that_does_not_move_fails(tmp_path, capsys):
    vectors = record()
    vectors["xdut.xota1.vref"] = np.full(vectors["time"].size, 0.52)
    write_raw(tmp_path / "cmfb_ref_step.raw", vectors)
    assert cmfb_ref_post.main(["--dir", str(tmp_path), "--step", str(STEP_CLOCK * PERIOD)]) == 1
    assert "side of the step is unknown" in capsys.readouterr().err


def test_monotonic_decay_is_stable():
    found = measure(record([8.0 * 0.6 ** clock for clock in range(20)]))
    assert found["overshoot_pct"] == pytest.approx(0.0, abs=0.01)
    # 8 * 0.6^k stays above 0.8 up to k = 4
    assert found["settling_clocks"] == 5
    assert cmfb_ref_post.stable(found)


def test_growing_ring_is_not_stable():
    found = measure(record([5.0 * (-1.1) ** clock for clock in range(20)]))
    assert not cmfb_ref_post.stable(found)


def test_main_prints_figures(tmp_path, capsys):
    write_raw(tmp_path / "cmfb_ref_step.raw", record())
    assert cmfb_ref_post.main(["--dir", str(tmp_path), "--step", str(STEP_CLOCK * PERIOD)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["peak_mv"]) == pytest.approx(10.0, abs=0.05)
    assert float(figures["overshoot_pct"]) == pytest.approx(30.0, abs=0.5)
    assert figures["settling_clocks"] == "6"
    assert float(figures["settling_us"]) == pytest.approx(3.0)


def test_missing_vector_fails(tmp_path, capsys):
    vectors = record()
    del vectors["xdut.y1n"]
    write_raw(tmp_path / "cmfb_ref_step.raw", vectors)
    assert cmfb_ref_post.main(["--dir", str(tmp_path), "--step", str(STEP_CLOCK * PERIOD)]) == 1
    assert "no vector xdut.y1n" in capsys.readouterr().err


def test_missing_file_fails(tmp_path):
    assert cmfb_ref_post.main(["--dir", str(tmp_path)]) == 1


def test_garbled_record_fails():
    vectors = record()
    vectors["xdut.y1p"][100] = np.nan
    with pytest.raises(cmfb_ref_post.PostError, match="not finite"):
        measure(vectors)
    vectors = record()
    vectors["clk"][:] = 0.0
    with pytest.raises(cmfb_ref_post.PostError, match="does not switch"):
        measure(vectors)


def test_step_outside_the_record_fails():
    vectors = record()
    with pytest.raises(cmfb_ref_post.PostError, match="whole clocks"):
        cmfb_ref_post.step_response(vectors["time"], vectors["clk"], vectors["xdut.y1p"], vectors["xdut.vcmo"], 1e-6)


def test_no_deviation_fails():
    with pytest.raises(cmfb_ref_post.PostError, match="only"):
        measure(record([0.0] * 20))
