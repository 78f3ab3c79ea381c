import numpy as np
import pytest

import loopgain


def two_pole(frequency, gain=1e3, first=1e4, second=1e7):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def exact_margin(gain=1e3, first=1e4, second=1e7):
    frequency = np.logspace(2, 10, 200001)
    loop = two_pole(frequency, gain, first, second)
    index = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + np.degrees(np.angle(loop[index])), frequency[index]


def test_two_pole_margin_and_crossing():
    frequency = np.logspace(2, 10, 321)
    margin, crossing = loopgain.phase_margin(frequency, two_pole(frequency))
    expected, where = exact_margin()
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossing == pytest.approx(where, rel=0.02)
    assert 45 < margin < 60


def test_margin_falls_with_a_lower_second_pole():
    frequency = np.logspace(2, 10, 321)
    high, _ = loopgain.phase_margin(frequency, two_pole(frequency, second=2e7))
    low, _ = loopgain.phase_margin(frequency, two_pole(frequency, second=5e6))
    assert high > low + 10


def test_positive_feedback_sign_is_not_hidden():
    # a margin of 180 + something would pass any lower bound, so a loop that starts inverted must fail
    frequency = np.logspace(2, 10, 321)
    with pytest.raises(loopgain.LoopError, match="no negative-feedback loop"):
        loopgain.phase_margin(frequency, -two_pole(frequency))


def test_tian_recovers_loop_with_finite_impedances():
    # An amplifier of gain -A with output resistance ro drives a load resistance rl; the load voltage returns to the input.
    gain, ro, rl = 50.0, 1e3, 4e3
    expected = gain * rl / (ro + rl)
    # voltage injection, load side one volt above the driver side: (-A v_l - v_d) / ro = v_l / rl
    v_d = -(gain + ro / rl) / (1 + gain + ro / rl)
    v_l = v_d + 1
    # current injection of 1 A into the driver node; the load side is the same node
    # (v_src - v)/ro + 1 = v/rl with v_src = -A v  ->  v = 1 / (1/rl + (1 + A)/ro)
    v = 1 / (1 / rl + (1 + gain) / ro)
    forward = v / rl
    assert loopgain.tian(v_d, v_l, forward) == pytest.approx(expected, rel=1e-9)


def test_garbled_inputs_fail(tmp_path):
    with pytest.raises(loopgain.LoopError, match="below unity"):
        loopgain.phase_margin([1, 2], [0.5, 0.1])
    with pytest.raises(loopgain.LoopError, match="never falls"):
        loopgain.phase_margin([1, 2], [10, 5])
    with pytest.raises(loopgain.LoopError):
        loopgain.phase_margin([1, 2], [10, np.nan])
    (tmp_path / "w.txt").write_text("frequency v(a) v(a)\n1 2\n")
    with pytest.raises(loopgain.LoopError, match="columns"):
        loopgain.read_wrdata(tmp_path / "w.txt", 1)
    with pytest.raises(loopgain.LoopError):
        loopgain.read_wrdata(tmp_path / "absent.txt", 1)



def test_right_half_plane_poles_are_refused():
    frequency = np.logspace(3, 9, 241)
    s = 2j * np.pi * frequency
    unstable = 80 / (1 - s / (2 * np.pi * 2e4)) ** 2 / (1 + s / (2 * np.pi * 5e6))
    with pytest.raises(loopgain.LoopError, match="right-half-plane"):
        loopgain.phase_margin(frequency, unstable)
    stable = 80 / (1 + s / (2 * np.pi * 2e4)) ** 2 * (1 + s / (2 * np.pi * 1e5)) / (1 + s / (2 * np.pi * 5e6))
    assert loopgain.phase_margin(frequency, stable)[0] > 0
