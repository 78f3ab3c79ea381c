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
