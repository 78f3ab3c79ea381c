import math
import subprocess

import numpy as np
import pytest

import density
import model
import spectrum
from conftest import CASES, ideal_model_parameters, typical_model_parameters

BOLTZMANN = 1.380649e-23
OSR = 128
PROBE = CASES / "model_probe_tb.sv"


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    """Run the probe testbench around the model with the given parameters and plusargs; returns its output rows."""
    folder = tmp_path_factory.mktemp("probe")
    program = folder / "probe.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(model.SOURCES[0]), str(PROBE)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr

    def run(parameters, mode, count, seed=1, **extra):
        out = folder / f"{mode}.txt"
        arguments = model.plusargs(parameters) + [f"+seed={seed}", f"+mode={mode}", f"+count={count}", f"+out={out}"]
        arguments += [f"+{key}={value!r}" for key, value in extra.items()]
        done = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True, timeout=300)
        assert done.returncode == 0, done.stdout + done.stderr
        return np.loadtxt(out, ndmin=2)

    return run


@pytest.fixture(scope="module")
def quantization(tmp_path_factory):
    """In-band noise of the ideal model, by record length, run once for the module."""
    folder = tmp_path_factory.mktemp("quantization")
    found = {}

    def get(points):
        if points not in found:
            found[points] = in_band_noise(ideal_model_parameters(), folder, points)
        return found[points]

    return get


def in_band_noise(parameters, folder, points=2 ** 17, seed=3):
    """Noise and distortion power in the band (V^2) around a -6 dBFS tone."""
    tone_hz = spectrum.coherent_hz(points)
    run = model.run(parameters, folder, seed, points, settle=512, amplitude_v=0.25, tone_hz=tone_hz, name="noise")
    result = spectrum.analyse(spectrum.bits_to_signal(run.bits[512:]), tone_hz=tone_hz)
    return result.noise * parameters["vref_v"] ** 2


def ones(parameters, folder, clocks=8192, **stimulus):
    return int(model.run(parameters, folder, 5, clocks, settle=256, name="ones", **stimulus).bits[256:].sum())


# NOISE GENERATOR

def test_noise_generator_is_white_gaussian(probe):
    draws = probe(typical_model_parameters(), "noise", 2 ** 16)[:, 0]
    # 2^16 draws: the mean and lag-1 correlation have a spread of 0.004 and the variance of 0.0055
    assert abs(draws.mean()) < 0.02
    assert draws.var() == pytest.approx(1.0, abs=0.03)
    assert abs(np.corrcoef(draws[:-1], draws[1:])[0, 1]) < 0.02
    assert np.mean(np.abs(draws) > 1.96) == pytest.approx(0.05, abs=0.005)
    power = np.abs(np.fft.rfft(draws)[1:]) ** 2
    halves = power[:power.size // 2].sum() / power[power.size // 2:].sum()
    assert halves == pytest.approx(1.0, abs=0.05)


def test_noise_generator_repeats_with_its_seed(probe):
    first = probe(typical_model_parameters(), "noise", 64, seed=11)[:, 0]
    again = probe(typical_model_parameters(), "noise", 64, seed=11)[:, 0]
    other = probe(typical_model_parameters(), "noise", 64, seed=12)[:, 0]
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


# SETTLING

def settled(step, tau, slew, phase):
    size = abs(step)
    if size <= slew * tau:
        return step * (1 - math.exp(-phase / tau))
    slewing = size / slew - tau
    if slewing >= phase:
        return math.copysign(slew * phase, step)
    return step - math.copysign(slew * tau * math.exp(-(phase - slewing) / tau), step)


@pytest.mark.parametrize("tau, slew", [(40e-9, 1e9), (40e-9, 2e6), (20e-9, 1e6)], ids=["linear", "slewing", "slew only"])
def test_settling(probe, tau, slew):
    parameters = typical_model_parameters()
    rows = probe(parameters, "settle", 60, probe_tau=tau, probe_slew=slew)
    for step, reached in rows:
        assert reached == pytest.approx(settled(step, tau, slew, parameters["phase_s"]), abs=1e-12)
    # a 0.6 V step at 1 V/us cannot get past 0.22 V in 220 ns
    assert rows[-1, 1] == pytest.approx(0.22, rel=1e-9) if slew == 1e6 else True


# LOOP EQUATIONS

def large_signal_gain(p, index, y):
    return p[f"a0_{index}"] * (1 - p[f"k2_{index}"] * y - p[f"k3_{index}"] * y ** 2)


def balanced(p, index, y, charge, beta, held):
    """y(n) from y(n) (1 + 1/(A(y(n)) beta)) = y(n-1) (1 + held/A(y(n-1))) + charge, with A(y(n)) taken at the level
    that A(y(n-1)) predicts."""
    last = large_signal_gain(p, index, y)
    guess = (y * (1 + held / last) + charge) / (1 + 1 / (last * beta))
    return (y * (1 + held / last) + charge) / (1 + 1 / (large_signal_gain(p, index, guess) * beta))


def reference_trace(parameters, vin, clocks):
    """The model's difference equations, retyped: bits, y1 and y2 after each clock, noise off."""
    p = parameters
    beta1 = p["ci1_f"] / (p["ci1_f"] + p["cp1_f"] + p["cs1_f"] + p["cg_f"])
    beta2 = p["ci2_f"] / (p["ci2_f"] + p["cp2_f"] + p["cs2a_f"] + p["cs2b_f"])
    held1 = (p["ci1_f"] + p["cp1_f"]) / p["ci1_f"]
    held2 = (p["ci2_f"] + p["cp2_f"]) / p["ci2_f"]
    error = p["ota1_offset_v"]
    y1 = y2 = last = 0.0
    rows = []
    for _ in range(clocks):
        bit = y2 + p["comparator_offset_v"] > 0
        dac = p["vref_v"] if bit else -p["vref_v"]
        charge1 = (p["cs1_f"] * (vin - dac) - p["cg_f"] * y2) / p["ci1_f"] + error / beta1 - held1 * last
        charge2 = (p["cs2a_f"] * y1 - p["cs2b_f"] * dac) / p["ci2_f"]
        target1 = balanced(p, 1, y1, charge1, beta1, held1)
        target2 = balanced(p, 2, y2, charge2, beta2, held2)
        y1, y2 = (y1 + settled(target1 - y1, p["tau1_s"], p["slew1_vps"], p["phase_s"]),
                  y2 + settled(target2 - y2, p["tau2_s"], p["slew2_vps"], p["phase_s"]))
        y1 = min(max(y1, p["limit1_low_v"]), p["limit1_high_v"])
        y2 = min(max(y2, p["limit2_low_v"]), p["limit2_high_v"])
        last = error
        rows.append((int(bit), y1, y2))
    return np.array(rows)


def test_first_clock_of_the_ideal_loop(probe):
    # y2 starts at zero, so the first decision is 0, the DAC subtracts -vref and y1 = a1 (vin + vref), y2 = b2 vref
    rows = probe(ideal_model_parameters(), "trace", 2, probe_vin=0.1)
    assert rows[0, 0] == 0
    assert rows[0, 1] == pytest.approx((0.1 + 0.5) / 8, rel=1e-6)
    assert rows[0, 2] == pytest.approx(0.5 / 24, rel=1e-6)
    # second clock: y2 > 0 gives a 1, and y1 loses g y2 through the resonator
    assert rows[1, 0] == 1
    assert rows[1, 1] == pytest.approx(0.075 + (0.1 - 0.5) / 8 - 1e-3 * 0.5 / 24, rel=1e-6)
    assert rows[1, 2] == pytest.approx(0.5 / 24 + 0.075 / 6 - 0.5 / 24, rel=1e-6)


def test_loop_with_low_gain_slow_settling_and_offset(probe):
    parameters = ideal_model_parameters()
    parameters.update(a0_1=30.0, a0_2=50.0, tau1_s=60e-9, tau2_s=40e-9, slew1_vps=4e5, slew2_vps=3e5,
                      ota1_offset_v=4e-3, comparator_offset_v=-2e-3)
    rows = probe(parameters, "trace", 60, probe_vin=0.13)
    expected = reference_trace(parameters, 0.13, 60)
    assert np.array_equal(rows[:, 0], expected[:, 0])
    assert np.allclose(rows[:, 1:], expected[:, 1:], rtol=0, atol=1e-12)
    # the slewing branch was taken: some y1 step exceeded slew * tau
    assert np.max(np.abs(np.diff(expected[:, 1]))) > 4e5 * 60e-9


def test_loop_with_a_gain_curve_and_output_limits(probe):
    # A gain that falls by a third at 0.1 V and limits inside the swing at zero input.
    parameters = ideal_model_parameters()
    parameters.update(a0_1=200.0, a0_2=300.0, k2_1=0.4, k3_1=30.0, k2_2=-0.5, k3_2=20.0, limit1_high_v=0.06,
                      limit1_low_v=-0.04, limit2_high_v=0.02, limit2_low_v=-0.012, ota1_offset_v=2e-3)
    rows = probe(parameters, "trace", 80, probe_vin=0.0)
    expected = reference_trace(parameters, 0.0, 80)
    assert np.array_equal(rows[:, 0], expected[:, 0])
    assert np.allclose(rows[:, 1:], expected[:, 1:], rtol=0, atol=1e-12)
    # both integrators reached both of their limits
    assert {rows[:, 1].max(), rows[:, 1].min()} == {0.06, -0.04}
    assert {rows[:, 2].max(), rows[:, 2].min()} == {0.02, -0.012}
    # and the curve mattered: a flat gain gives other states
    flat = dict(parameters, k2_1=0.0, k3_1=0.0, k2_2=0.0, k3_2=0.0)
    assert not np.allclose(reference_trace(flat, 0.0, 80)[:, 1:], expected[:, 1:], rtol=0, atol=1e-9)


def test_flat_gain_and_far_limits_leave_the_loop_as_it_was(probe):
    # The loop of a flat gain, written as the model was before the gain curve: gain and leak from a0 once.
    parameters = ideal_model_parameters()
    parameters.update(a0_1=30.0, a0_2=50.0, ota1_offset_v=4e-3)
    p = parameters
    beta1 = p["ci1_f"] / (p["ci1_f"] + p["cp1_f"] + p["cs1_f"] + p["cg_f"])
    beta2 = p["ci2_f"] / (p["ci2_f"] + p["cp2_f"] + p["cs2a_f"] + p["cs2b_f"])
    gain1, gain2 = 1 / (1 + 1 / (p["a0_1"] * beta1)), 1 / (1 + 1 / (p["a0_2"] * beta2))
    leak1 = gain1 * (1 + (p["ci1_f"] + p["cp1_f"]) / (p["a0_1"] * p["ci1_f"]))
    leak2 = gain2 * (1 + (p["ci2_f"] + p["cp2_f"]) / (p["a0_2"] * p["ci2_f"]))
    y1 = y2 = last = 0.0
    rows = probe(parameters, "trace", 40, probe_vin=0.2)
    for bit, found1, found2 in rows:
        dac = p["vref_v"] if y2 > 0 else -p["vref_v"]
        assert bit == (y2 > 0)
        y1, y2 = (leak1 * y1 + gain1 * ((p["cs1_f"] * (0.2 - dac) - p["cg_f"] * y2) / p["ci1_f"]
                                        + p["ota1_offset_v"] / beta1 - (p["ci1_f"] + p["cp1_f"]) / p["ci1_f"] * last),
                  leak2 * y2 + gain2 * (p["cs2a_f"] * y1 - p["cs2b_f"] * dac) / p["ci2_f"])
        last = p["ota1_offset_v"]
        assert (found1, found2) == (pytest.approx(y1, abs=1e-13), pytest.approx(y2, abs=1e-13))


# IDEAL MODEL

@pytest.mark.parametrize("vin_fs", [-0.5, 0.0, 0.5])
def test_ideal_dc_density(tmp_path, vin_fs):
    found = model.dc_density(ideal_model_parameters(), vin_fs, tmp_path, seed=1)
    assert found == pytest.approx(vin_fs, abs=0.002)
    assert len(spectrum.read_bits(next(tmp_path.glob("dc_*.bits")))) == density.SETTLE + density.COUNT


def test_ideal_sqnr_and_peaks(tmp_path):
    # The architecture's difference-equation model gives 88.8 dB. This record gives 87.7 dB, and 1.5 dB is
    # allowed for the choice of record and window.
    run, amplitude, frequency = model.tone(ideal_model_parameters(), tmp_path, seed=1)
    result = spectrum.analyse(spectrum.bits_to_signal(run.bits[model.TONE_SETTLE:]), tone_hz=frequency)
    assert amplitude == pytest.approx(0.2506, abs=1e-4)
    assert result.sndr_db == pytest.approx(88.8, abs=1.5)
    # integrator 1 within 85 mV of 0.6 V per side and integrator 2 within 21 mV, by the architecture
    assert max(abs(value) for value in run.peaks["y1p"] + run.peaks["y1n"]) == pytest.approx(0.085, rel=0.1)
    assert max(abs(value) for value in run.peaks["y2p"] + run.peaks["y2n"]) == pytest.approx(0.021, rel=0.15)
    assert run.peaks["y1p"][0] == pytest.approx(-run.peaks["y1n"][1])


# NOISE PATHS

def test_ota1_white_noise_in_band(tmp_path, quantization):
    parameters = ideal_model_parameters()
    parameters.update(ota1_white_v2hz=1e-14, ota1_unity_hz=20e6)
    p = parameters
    beta1 = p["ci1_f"] / (p["ci1_f"] + p["cp1_f"] + p["cs1_f"] + p["cg_f"])
    sampled = p["ota1_white_v2hz"] * math.pi / 2 * beta1 * p["ota1_unity_hz"]
    expected = sampled / OSR * ((p["cs1_f"] + p["cg_f"]) / p["cs1_f"]) ** 2
    found = in_band_noise(parameters, tmp_path)
    assert expected > 20 * quantization(2 ** 17)
    assert found - quantization(2 ** 17) == pytest.approx(expected, rel=0.2)


def test_ktc_noise_in_band(tmp_path, quantization):
    # a hundredfold temperature lifts kT/C well above the quantization noise
    parameters = ideal_model_parameters()
    parameters.update(temp_c=30000.0 - 273.15)
    p = parameters
    expected = 4 * BOLTZMANN * 30000.0 / (p["cs1_f"] * OSR) * (1 + p["cg_f"] / p["cs1_f"])
    found = in_band_noise(parameters, tmp_path)
    assert expected > 20 * quantization(2 ** 17)
    assert found - quantization(2 ** 17) == pytest.approx(expected, rel=0.2)


def test_ota1_flicker_noise_in_band(tmp_path, quantization):
    parameters = ideal_model_parameters()
    parameters.update(ota1_flicker_v2=1e-9)
    points = 2 ** 18
    resolution = model.CLOCK_HZ / points
    # the band starts past the DC lobe of the window, at bin 4
    expected = parameters["ota1_flicker_v2"] * math.log(7812.5 / (4 * resolution)) \
        * ((parameters["cs1_f"] + parameters["cg_f"]) / parameters["cs1_f"]) ** 2
    # A shorter record reads 10 % high, from window leakage of the steep spectrum below bin 4.
    found = in_band_noise(parameters, tmp_path, points)
    assert expected > 20 * quantization(points)
    assert found - quantization(points) == pytest.approx(expected, rel=0.2)


def test_every_noise_term_off_is_the_loop_without_noise(tmp_path):
    # The terms left out are still drawn, so this also checks that nothing of them reaches the loop.
    quiet = dict(typical_model_parameters(), temp_c=-273.15, ota1_white_v2hz=0.0, ota1_flicker_v2=0.0, ota2_white_v2hz=0.0)
    off = model.run(typical_model_parameters(), tmp_path, 7, 4096, settle=64, amplitude_v=0.25, tone_hz=1007.08,
                    name="off", noise_scale={term: 0.0 for term in model.NOISE_TERMS})
    none = model.run(quiet, tmp_path, 7, 4096, settle=64, amplitude_v=0.25, tone_hz=1007.08, name="none")
    on = model.run(typical_model_parameters(), tmp_path, 7, 4096, settle=64, amplitude_v=0.25, tone_hz=1007.08, name="on")
    assert np.array_equal(off.bits, none.bits)
    assert not np.array_equal(on.bits, none.bits)


def test_one_noise_term_off_lowers_the_noise(tmp_path):
    # kT/C at a hundredfold temperature is the only term above the quantization noise
    parameters = dict(ideal_model_parameters(), temp_c=30000.0 - 273.15)
    with_ktc = in_band_noise(parameters, tmp_path, 2 ** 16)
    tone_hz = spectrum.coherent_hz(2 ** 16)
    run = model.run(parameters, tmp_path, 3, 2 ** 16, settle=512, amplitude_v=0.25, tone_hz=tone_hz, name="quiet",
                    noise_scale={"ktc": 0.0})
    without = spectrum.analyse(spectrum.bits_to_signal(run.bits[512:]), tone_hz=tone_hz).noise * 0.25
    assert without < with_ktc / 10


def test_a_scaled_noise_term_scales_its_power(tmp_path):
    parameters = dict(ideal_model_parameters(), temp_c=30000.0 - 273.15)
    tone_hz = spectrum.coherent_hz(2 ** 16)

    def noise(factor):
        run = model.run(parameters, tmp_path, 3, 2 ** 16, settle=512, amplitude_v=0.25, tone_hz=tone_hz,
                        name=f"scaled_{factor:g}", noise_scale={"ktc": factor})
        return spectrum.analyse(spectrum.bits_to_signal(run.bits[512:]), tone_hz=tone_hz).noise

    assert noise(3.0) / noise(1.0) == pytest.approx(9.0, rel=0.25)


def test_unknown_or_negative_noise_scale_fails(tmp_path):
    with pytest.raises(model.ModelError, match="ota3_white"):
        model.run(typical_model_parameters(), tmp_path, 1, 16, noise_scale={"ota3_white": 1.0})
    with pytest.raises(model.ModelError, match="at least 0"):
        model.run(typical_model_parameters(), tmp_path, 1, 16, noise_scale={"ktc": -1.0})


# OFFSET, TRIM AND TEST MODE

def test_offset_and_trim_move_the_count_of_ones(tmp_path):
    parameters = ideal_model_parameters()
    step = parameters["trim_step_v"]
    base = ones(parameters, tmp_path, test=1)
    parameters["ota1_offset_v"] = 3e-3
    raised = ones(parameters, tmp_path, test=1)
    lowered = ones(parameters, tmp_path, test=1, trim=16 + 5)
    added = ones(parameters, tmp_path, test=1, trim=5)
    scale = 8192 / 2 / parameters["vref_v"] * (1 + parameters["cg_f"] / parameters["cs1_f"])
    assert base == pytest.approx(4096, abs=3)
    assert raised - base == pytest.approx(3e-3 * scale, abs=4)
    assert lowered - base == pytest.approx((3e-3 - 5 * step) * scale, abs=4)
    assert added - base == pytest.approx((3e-3 + 5 * step) * scale, abs=4)


def test_test_mode_shorts_the_input(tmp_path):
    parameters = ideal_model_parameters()
    assert ones(parameters, tmp_path, dc_v=0.1) == pytest.approx(4096 * 1.2, abs=4)
    assert ones(parameters, tmp_path, dc_v=0.1, test=1) == pytest.approx(4096, abs=3)


def test_comparator_offset_hardly_moves_the_density(tmp_path):
    parameters = ideal_model_parameters()
    parameters["comparator_offset_v"] = 5e-3
    assert ones(parameters, tmp_path, test=1) == pytest.approx(4096, abs=3)


# ERRORS

def test_missing_or_bad_parameter_fails_before_the_run(tmp_path):
    parameters = typical_model_parameters()
    del parameters["trim_step_v"]
    with pytest.raises(model.ModelError, match="trim_step_v"):
        model.dc_density(parameters, 0.0, tmp_path, 1)
    for bad in (float("nan"), float("inf"), "1e-3x"):
        parameters = typical_model_parameters()
        parameters["cs1_f"] = bad
        with pytest.raises(model.ModelError, match="cs1_f"):
            model.run(parameters, tmp_path, 1, 16)
    parameters = typical_model_parameters()
    parameters["cs3_f"] = 1e-12
    with pytest.raises(model.ModelError, match="cs3_f"):
        model.run(parameters, tmp_path, 1, 16)
    assert not list(tmp_path.glob("*.bits"))


def test_limits_on_one_side_of_zero_are_fatal(tmp_path):
    parameters = dict(typical_model_parameters(), limit2_low_v=0.01)
    with pytest.raises(model.ModelError, match="the model run failed"):
        model.run(parameters, tmp_path, 1, 16)
    assert "limits must lie either side of zero" in (tmp_path / "model.log").read_text()


def test_missing_plusarg_is_fatal_in_the_model(tmp_path):
    program = model.compile_model(tmp_path)
    arguments = [argument for argument in model.plusargs(typical_model_parameters()) if not argument.startswith("+a0_2=")]
    done = subprocess.run(["vvp", "-n", str(program), *arguments, "+seed=1", "+dc_v=0", "+amplitude_v=0", "+tone_hz=0",
                           "+clocks=8", "+settle=0", f"+bits_file={tmp_path / 'x.bits'}"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "a0_2" in done.stdout + done.stderr


def test_failed_compile_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module boostmod_model(; endmodule\n")
    monkeypatch.setattr(model, "SOURCES", [broken, model.SOURCES[1]])
    with pytest.raises(model.ModelError, match="iverilog failed"):
        model.run(typical_model_parameters(), tmp_path / "run", 1, 16)


def test_bits_file_of_the_wrong_length_fails(tmp_path, monkeypatch):
    read = spectrum.read_bits
    monkeypatch.setattr(model.spectrum, "read_bits", lambda path: read(path)[:-1])
    with pytest.raises(model.ModelError, match="expected"):
        model.run(typical_model_parameters(), tmp_path, 1, 16)
