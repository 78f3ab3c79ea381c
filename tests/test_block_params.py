import math

import numpy as np
import pytest

import block_params
import rawfile
from conftest import write_raw

PERIOD = 500e-9


def noise_vectors(white, flicker):
    frequency = np.logspace(1, 6, 51)
    return {"frequency": frequency, "inoise_spectrum": np.sqrt(white + flicker / frequency)}


def test_noise_fit_recovers_white_and_flicker():
    white, flicker = block_params.noise_fit(noise_vectors(3e-16, 1e-12))
    assert white == pytest.approx(3e-16, rel=0.01)
    assert flicker == pytest.approx(1e-12, rel=0.01)
    doubled = block_params.noise_fit(noise_vectors(6e-16, 1e-12))
    assert doubled[0] == pytest.approx(2 * white, rel=0.02)


def test_noise_fit_refuses_a_short_or_negative_sweep():
    vectors = noise_vectors(3e-16, 1e-12)
    with pytest.raises(block_params.BlockError):
        block_params.noise_fit({name: vector[-5:] for name, vector in vectors.items()})
    vectors["inoise_spectrum"][10] = np.nan
    with pytest.raises(block_params.BlockError):
        block_params.noise_fit(vectors)


def test_crossing_of_a_single_pole_gain():
    frequency = np.logspace(0, 9, 91)
    gain = np.abs(1000 / (1 + 1j * frequency / 1e4))
    assert block_params.crossing(frequency, gain, 1.0) == pytest.approx(1e7, rel=0.02)
    assert block_params.crossing(frequency, gain * 0.5, 1.0) == pytest.approx(5e6, rel=0.02)
    with pytest.raises(block_params.BlockError):
        block_params.crossing(frequency, gain * 1e6, 1.0)
    with pytest.raises(block_params.BlockError):
        block_params.crossing(frequency, gain * 1e-4, 1.0)


def bisection_output(offset, low=0, high=1):
    """What the comparator deck prints for a comparator whose decision is (input + offset > 0)."""
    lines = [f"decision low {low}", f"decision high {high}"]
    bottom, top = -block_params.COMPARATOR_RANGE, block_params.COMPARATOR_RANGE
    for _ in range(block_params.COMPARATOR_STEPS):
        middle = (bottom + top) / 2
        decided = int(middle + offset > 0)
        lines.append(f"decision middle {decided}")
        bottom, top = (bottom, middle) if decided else (middle, top)
    lines.append(f"comparator threshold {(bottom + top) / 2:.6e}")
    return "\n".join(lines)


@pytest.mark.parametrize("offset", [3.3e-4, -4.6e-4])
def test_comparator_offset_sign_and_size(offset):
    assert block_params.comparator_offset(bisection_output(offset)) == pytest.approx(offset, abs=1e-6)


def test_comparator_offset_refuses_a_wrong_end_or_a_short_bisection():
    with pytest.raises(block_params.BlockError, match="sign is wrong"):
        block_params.comparator_offset(bisection_output(0.0, low=1, high=0))
    with pytest.raises(block_params.BlockError, match="decisions, 16 expected"):
        block_params.comparator_offset(bisection_output(0.0).replace("decision middle 1\n", "", 1))
    with pytest.raises(block_params.BlockError, match="ends of its range"):
        block_params.comparator_offset("comparator threshold 1e-4")
    with pytest.raises(block_params.BlockError, match="threshold was not printed"):
        block_params.comparator_offset(bisection_output(0.0).rsplit("\n", 1)[0])


def test_phase_length_of_a_known_pulse():
    time = np.arange(0, 2e-6, 1e-10)
    phase = np.where(((time - 255e-9) % PERIOD) < 240e-9, 1.2, 0.0)
    assert block_params.phase_length(time, phase, 1.2) == pytest.approx(240e-9, rel=0.01)
    with pytest.raises(block_params.BlockError):
        block_params.phase_length(time[:3000], phase[:3000], 1.2)


def test_slew_rate_of_a_ramp():
    time = np.linspace(0, 400e-9, 2001)
    ramp = np.clip((time - 20e-9) * 1e7, 0, 0.3)
    vectors = {"time": time, "outp": ramp / 2, "outn": -ramp / 2}
    assert block_params.slew_rate(vectors) == pytest.approx(1e7, rel=0.02)
    vectors["outp"], vectors["outn"] = ramp, -ramp
    assert block_params.slew_rate(vectors) == pytest.approx(2e7, rel=0.02)


def test_trim_offsets_read_and_check():
    output = "\n".join(["visit code0 offset 1.0e-05 cm_out 0.6001", "visit positive15 offset 1.06e-02 cm_out 0.6002",
                        "visit negative15 offset -1.05e-02 cm_out 0.5999"])
    found = block_params.trim_offsets(output)
    assert found["positive15"] - found["negative15"] == pytest.approx(0.0211)
    with pytest.raises(block_params.BlockError, match="never reported"):
        block_params.trim_offsets(output.replace("negative15", "other"))
    with pytest.raises(block_params.BlockError, match="10 mV"):
        block_params.trim_offsets(output.replace("0.5999", "0.6200"))


def test_operating_point_refuses_a_transient_op():
    with pytest.raises(block_params.BlockError, match="transient op"):
        block_params.operating_point("operating point cm_out 0.6\nTransient op started", "ota1")
    with pytest.raises(block_params.BlockError, match="never reported"):
        block_params.operating_point("", "ota1")


def test_mim_units_group_the_netlists_capacitors():
    cells = "\n".join(open(block_params.spicerun.ROOT / "cells" / f"{name}.spice").read()
                      for name in ("sc1", "sc2", "ota1", "ota2", "clockgen", "boost", "comparator", "bias", "cmref", "por"))
    units = block_params.mim_units(cells)
    counts = {name: len(found) for name, found in units.items()}
    assert counts == {"cs1_f": 10, "ci1_f": 80, "cg_f": 1, "cs2a_f": 4, "cs2b_f": 1, "ci2_f": 24}
    with pytest.raises(block_params.BlockError, match="no MIM unit of cg"):
        block_params.mim_units(cells.replace("xcgp tgp", "xcgx tgp"))


def test_open_loop_gain_from_a_complex_raw(tmp_path):
    frequency = np.logspace(0, 6, 13)
    drive = np.full(frequency.size, 1e-3 + 0j)
    gain = 1000 / (1 + 1j * frequency / 1e3)
    path = tmp_path / "ac.raw"
    write_raw(path, {"frequency": frequency + 0j, "outp": gain * drive / 2, "outn": -gain * drive / 2,
                     "inp_ota": drive, "inn": 0 * drive}, complex_data=True)
    found_frequency, found_gain = block_params.open_loop(rawfile.read(path))
    assert np.allclose(found_frequency, frequency)
    assert np.allclose(found_gain, gain)
    assert math.isclose(abs(found_gain[0]), 1000, rel_tol=1e-3)


# GAIN CURVE AND OUTPUT LIMITS

def curve_sweep(a0=700.0, k2=-1e-3, k3=0.2, offset=3e-6, step=0.01):
    """A DC sweep of an OTA whose large-signal gain is exactly a0 (1 - k2 y - k3 y^2), on the sweep's own grid."""
    output = np.arange(-0.8, 0.8 + step / 2, step)
    return output, offset + output / (a0 * (1 - k2 * output - k3 * output ** 2))


def saturating_sweep(a0=700.0, level=1.1):
    """y = L tanh(a0 v / L), whose incremental gain a0 (1 - (y/L)^2) falls under a0/10 at y = L sqrt(0.9)."""
    drive = np.linspace(-20 * level / a0, 20 * level / a0, 801)
    return level * np.tanh(a0 * drive / level), drive


def test_gain_curve_recovers_its_coefficients():
    output, drive = curve_sweep()
    k2, k3, error = block_params.gain_curve(output, drive, 700.0)
    assert k2 == pytest.approx(-1e-3, rel=1e-3)
    assert k3 == pytest.approx(0.2, rel=1e-4)
    assert error < 1e-6
    k2, k3, error = block_params.gain_curve(*curve_sweep(k2=0.0, k3=0.0), 700.0)
    assert abs(k2) < 1e-9 and abs(k3) < 1e-9


def test_gain_curve_of_a_saturating_stage():
    # y/v = a0 x/atanh(x) with x = y/L, which is a0 (1 - x^2/3 - 4 x^4/45 ...)
    output, drive = saturating_sweep()
    k2, k3, error = block_params.gain_curve(output, drive, 700.0)
    assert abs(k2) < 1e-6
    assert k3 == pytest.approx(1 / (3 * 1.1 ** 2), rel=0.06)
    assert 1e-4 < error < 5e-3


def test_gain_curve_needs_the_whole_span():
    output, drive = curve_sweep()
    inside = np.abs(output) < 0.3
    with pytest.raises(block_params.BlockError, match="does not cover"):
        block_params.gain_curve(output[inside], drive[inside], 700.0)


def test_output_limits_of_a_saturating_stage():
    output, drive = saturating_sweep()
    high, low = block_params.output_limits(output, drive, 700.0)
    assert high == pytest.approx(1.1 * math.sqrt(0.9), abs=2e-3)
    assert low == pytest.approx(-1.1 * math.sqrt(0.9), abs=2e-3)
    coarse = block_params.output_limits(output[::16], drive[::16], 700.0)
    assert coarse == (pytest.approx(high, abs=0.02), pytest.approx(low, abs=0.02))


def test_output_limits_refuse_a_sweep_that_stops_short():
    output, drive = curve_sweep()
    with pytest.raises(block_params.BlockError, match="never falls"):
        block_params.output_limits(output, drive, 700.0)
    output, drive = saturating_sweep()
    with pytest.raises(block_params.BlockError, match="at zero output"):
        block_params.output_limits(output, drive, 1e5)


def test_transfer_reads_the_sweep(tmp_path):
    output, drive = saturating_sweep()
    path = tmp_path / "dc.raw"
    write_raw(path, {"time": np.arange(output.size), "outp": 0.6 + output / 2, "outn": 0.6 - output / 2,
                     "inp_ota": 0.3 + drive, "inn": np.full(output.size, 0.3)})
    found_output, found_drive = block_params.transfer(rawfile.read(path))
    assert np.allclose(found_output, output) and np.allclose(found_drive, drive, atol=1e-12)
    write_raw(path, {"time": np.arange(output.size), "outp": 0.6 + output / 2, "outn": 0.6 - output / 2,
                     "inp_ota": 0.3 + drive[::-1], "inn": np.full(output.size, 0.3)})
    with pytest.raises(block_params.BlockError, match="does not rise"):
        block_params.transfer(rawfile.read(path))
