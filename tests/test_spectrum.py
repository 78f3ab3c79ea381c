import numpy as np
import pytest

import spectrum

CLOCK = 2.0e6
LONG = 2 ** 20


def sine(points, amplitude=0.5, harmonic=1):
    tone = spectrum.tone_bin(points, CLOCK)
    return amplitude * np.sin(2 * np.pi * harmonic * tone * np.arange(points) / points + 0.3)


def noise_bins(points):
    """Bins of the band that count as noise: 10 Hz (or bin 1, the first past DC) to 7.8 kHz, less the tone lobe."""
    resolution = CLOCK / points
    low = max(int(np.ceil(10.0 / resolution)), 1)
    high = int(np.floor(7812.5 / resolution))
    return high - low + 1 - (2 * spectrum.LOBE + 1)


def expected_sndr(amplitude, sigma, points):
    # white noise of variance sigma^2 puts 2 sigma^2 / N into each one-sided bin
    return 10 * np.log10((amplitude ** 2 / 2) / (2 * sigma ** 2 / points * noise_bins(points)))


def test_tone_bin_is_the_nearest_odd_one():
    assert spectrum.tone_bin(2 ** 16, CLOCK, 1e3) == 33        # 32.77
    assert spectrum.tone_bin(2 ** 20, CLOCK, 1e3) == 525       # 524.29
    assert spectrum.tone_bin(2 ** 17, CLOCK, 1e3) == 65        # 65.54
    assert spectrum.coherent_hz(2 ** 16, CLOCK, 1e3) == pytest.approx(33 * CLOCK / 2 ** 16)


def test_known_sndr_of_sine_and_white_noise():
    sigma = 1e-3
    noise = np.random.default_rng(7).normal(0.0, sigma, LONG)
    result = spectrum.analyse(sine(LONG) + noise, CLOCK)
    assert result.signal == pytest.approx(0.125, rel=1e-4)
    assert result.noise_bins == noise_bins(LONG)
    assert result.sndr_db == pytest.approx(expected_sndr(0.5, sigma, LONG), abs=0.3)


def test_doubling_the_noise_costs_3_db():
    noise = np.random.default_rng(8).normal(0.0, 1e-3, LONG)
    once = spectrum.analyse(sine(LONG) + noise, CLOCK).sndr_db
    twice = spectrum.analyse(sine(LONG) + np.sqrt(2) * noise, CLOCK).sndr_db
    assert once - twice == pytest.approx(10 * np.log10(2), abs=0.02)


def test_noise_power_in_known_units():
    sigma = 2e-3
    noise = np.random.default_rng(9).normal(0.0, sigma, LONG)
    result = spectrum.analyse(sine(LONG, 0.25) + noise, CLOCK)
    assert result.signal == pytest.approx(0.25 ** 2 / 2, rel=1e-4)
    assert result.noise == pytest.approx(2 * sigma ** 2 / LONG * noise_bins(LONG), rel=0.05)


def test_harmonic_counts_as_distortion():
    record = sine(2 ** 16) + sine(2 ** 16, 0.5e-3, harmonic=3) + np.random.default_rng(1).normal(0, 1e-9, 2 ** 16)
    assert spectrum.analyse(record, CLOCK).sndr_db == pytest.approx(60.0, abs=0.05)


def test_harmonic_power_of_known_harmonics():
    points = 2 ** 16
    tone = spectrum.tone_bin(points, CLOCK)
    record = sine(points) + sine(points, 1e-3, harmonic=2) + sine(points, 2e-4, harmonic=3)
    power = spectrum.bin_power(record)
    assert spectrum.harmonic_power(power, tone, 2) == pytest.approx(1e-3 ** 2 / 2, rel=1e-6)
    assert spectrum.harmonic_power(power, tone, 3) == pytest.approx(2e-4 ** 2 / 2, rel=1e-6)
    # the windowed power matches the figures that analyse reports
    assert power[tone - spectrum.LOBE:tone + spectrum.LOBE + 1].sum() == pytest.approx(spectrum.analyse(record, CLOCK).signal)


def test_harmonic_power_folds_about_half_the_clock():
    points = 4096
    tone = 1001
    record = np.sin(2 * np.pi * (points - 3 * tone) * np.arange(points) / points)
    power = spectrum.bin_power(record)
    assert spectrum.harmonic_power(power, tone, 3) == pytest.approx(0.5, rel=1e-6)
    assert spectrum.harmonic_power(power, tone, 2) < 1e-20


def test_harmonic_power_refuses_a_harmonic_in_a_lobe():
    power = spectrum.bin_power(sine(2 ** 16))
    with pytest.raises(spectrum.SpectrumError, match="DC or tone lobe"):
        spectrum.harmonic_power(power, 2 ** 14 + 1, 4)
    with pytest.raises(spectrum.SpectrumError, match="no harmonic"):
        spectrum.harmonic_power(power, 33, 1)


def test_dc_and_out_of_band_tone_do_not_count():
    points = 2 ** 16
    base = sine(points) + np.random.default_rng(2).normal(0.0, 1e-3, points)
    reference = spectrum.analyse(base, CLOCK).sndr_db
    shifted = spectrum.analyse(base + 0.1, CLOCK).sndr_db
    outside = spectrum.analyse(base + 0.3 * np.sin(2 * np.pi * 3277 * np.arange(points) / points), CLOCK).sndr_db
    assert shifted == pytest.approx(reference, abs=0.01)
    assert outside == pytest.approx(reference, abs=0.01)


def test_noise_near_the_band_start_counts():
    # A tone at 122 Hz (bin 4 of 65,536 points) leaks into bins 1 to 7, all of which are now noise; counted from
    # bin 4, as before, three of its seven bins were left out.
    points = 2 ** 16
    base = sine(points) + np.random.default_rng(3).normal(0.0, 1e-3, points)
    reference = spectrum.analyse(base, CLOCK)
    low = base + 0.01 * np.sin(2 * np.pi * 4 * np.arange(points) / points)
    found = spectrum.analyse(low, CLOCK)
    assert found.noise_bins == noise_bins(points)
    assert found.noise == pytest.approx(reference.noise + 0.01 ** 2 / 2, rel=0.02)


def test_bitstream_of_a_first_order_loop():
    # a first-order modulator's bits carry the tone at full level and a finite SNDR
    points = 2 ** 16
    record = sine(points, 0.5)
    state, bits = 0.0, np.zeros(points, dtype=int)
    for index, value in enumerate(record):
        bits[index] = state >= 0
        state += value - (1.0 if bits[index] else -1.0)
    result = spectrum.analyse(spectrum.bits_to_signal(bits), CLOCK)
    assert result.signal == pytest.approx(0.125, rel=0.01)
    assert 30 < result.sndr_db < 70


@pytest.mark.parametrize("record", [np.zeros(0), np.zeros(2 ** 16 - 1), np.full(2 ** 16, np.nan)],
                         ids=["empty", "short", "not finite"])
def test_bad_records_fail(record):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(record, CLOCK)


def test_record_without_noise_or_tone_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(np.zeros(2 ** 16), CLOCK)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(sine(2 ** 16) * 0.0 + 1.0, CLOCK)


def test_bits_other_than_0_and_1_fail():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.bits_to_signal([0, 1, 2, 1])
    with pytest.raises(spectrum.SpectrumError):
        spectrum.bits_to_signal([])


def test_bits_file(tmp_path):
    good = tmp_path / "good.bits"
    good.write_text("0110" * 4 + "\n")
    assert spectrum.read_bits(good).tolist() == [0, 1, 1, 0] * 4
    for name, text in (("empty.bits", ""), ("garbled.bits", "0110x011"), ("spaced.bits", "01 10")):
        (tmp_path / name).write_text(text)
        with pytest.raises(spectrum.SpectrumError):
            spectrum.read_bits(tmp_path / name)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_bits(tmp_path / "missing.bits")


def test_command_line(tmp_path, capsys):
    points = 2 ** 16
    state, text = 0.0, []
    for value in sine(points, 0.5):
        bit = state >= 0
        state += value - (1.0 if bit else -1.0)
        text.append("1" if bit else "0")
    (tmp_path / "tone.bits").write_text("".join(text))
    assert spectrum.main([str(tmp_path / "tone.bits")]) == 0
    assert "sndr_db = " in capsys.readouterr().out
    (tmp_path / "short.bits").write_text("".join(text[:1000]))
    assert spectrum.main([str(tmp_path / "short.bits")]) == 1
