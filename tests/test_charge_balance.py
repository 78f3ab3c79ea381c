import numpy as np
import pytest

import charge_balance


def first_order(vin, clocks, full_scale=0.5, ratio=8.0, start=0.0):
    """Ideal integrator 1 with a sign quantizer: bits and the state at the end of each clock."""
    state, bits, states = start, [], []
    for _ in range(clocks):
        decision = 1 if state >= 0 else 0
        state += (vin - full_scale * (2 * decision - 1)) / ratio
        bits.append(decision)
        states.append(state)
    return np.array(bits), np.array(states)


@pytest.mark.parametrize("vin_fs", [0.0123, -0.0377, 0.31])
def test_recovers_input_exactly(vin_fs):
    bits, states = first_order(0.5 * vin_fs, 200, start=0.9)
    assert charge_balance.corrected_density(bits, states, 0.5) == pytest.approx(vin_fs, abs=1e-9)


def test_start_state_does_not_bias():
    # a railed start moves the plain count by tens of percent of the step, the corrected one not at all
    bits, states = first_order(0.005, 200, start=1.1)
    plain = np.mean(2 * bits[32:160] - 1)
    assert abs(plain - 0.01) > 0.005
    assert charge_balance.corrected_density(bits, states, 0.5) == pytest.approx(0.01, abs=1e-9)


def test_ratio_and_sign_matter():
    bits, states = first_order(0.01, 200, start=0.3)
    right = charge_balance.corrected_density(bits, states, 0.5)
    assert charge_balance.corrected_density(bits, states, 0.5, ratio=4.0) != pytest.approx(right, abs=1e-3)
    assert charge_balance.corrected_density(bits, -states, 0.5) != pytest.approx(right, abs=1e-3)


def test_states_read_before_each_rise():
    period, step = 500e-9, 1e-9
    time = np.arange(0, 6 * period, step)
    clock = np.where((time % period) < period / 2, 1.2, 0.0)
    # y1 steps at every rise of clk, so a read after the rise would give the next clock's value
    y1 = np.floor(time / period + 1e-9)
    found = charge_balance.states(time, clock, y1, 0.6, 4)
    assert list(found) == [0.0, 1.0, 2.0, 3.0]


def test_bad_inputs_fail():
    bits, states = first_order(0.0, 200)
    with pytest.raises(charge_balance.BalanceError, match="clocks in the record"):
        charge_balance.corrected_density(bits[:100], states, 0.5)
    with pytest.raises(charge_balance.BalanceError, match="integrator states"):
        charge_balance.corrected_density(bits, states[:100], 0.5)
    with pytest.raises(charge_balance.BalanceError, match="0 or 1"):
        charge_balance.corrected_density(bits * 2, states, 0.5)
    with pytest.raises(charge_balance.BalanceError, match="unequal length"):
        charge_balance.states(np.arange(10.0), np.arange(9.0), np.arange(10.0), 0.5, 2)
    with pytest.raises(charge_balance.BalanceError, match="ends of phase 2"):
        charge_balance.states(np.arange(10.0), np.zeros(10), np.zeros(10), 0.5, 2)
