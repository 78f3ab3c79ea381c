import numpy as np
import pytest

import decimate
import spectrum


def sinc3_reference(bits, ratio):
    """Every settled word of a sinc3 at ratio, by direct convolution of the bits taken as +/-1."""
    response = np.convolve(np.convolve(np.ones(ratio), np.ones(ratio)), np.ones(ratio))
    full = np.convolve(2 * np.asarray(bits) - 1, response) / ratio ** 3
    # a strobe at falling edge t, from the third decimation on, holds the bits of edges t - 3R to t - 3
    strobes = np.arange(decimate.UNSETTLED + 1, (len(bits) + decimate.LATENCY - 1) // ratio + 1) * ratio
    ends = strobes - decimate.LATENCY
    return full[ends]


def write_bits(path, bits):
    path.write_text("".join(map(str, bits)))


def test_ratio_codes():
    assert [decimate.ratio_code(ratio) for ratio in (64, 128, 256, 512)] == [0, 1, 2, 3]
    with pytest.raises(decimate.DecimateError, match="no ratio 100"):
        decimate.ratio_code(100)


def test_read_words(tmp_path):
    path = tmp_path / "a.words"
    path.write_text("12\n-8388608\n8388607\n")
    assert decimate.read_words(path).tolist() == [12, -8388608, 8388607]
    path.write_text("12\nx\n")
    with pytest.raises(decimate.DecimateError, match="not a word"):
        decimate.read_words(path)
    path.write_text("8388608\n")
    with pytest.raises(decimate.DecimateError, match="24-bit range"):
        decimate.read_words(path)
    path.write_text("")
    with pytest.raises(decimate.DecimateError, match="no words"):
        decimate.read_words(path)
    with pytest.raises(decimate.DecimateError, match="cannot read"):
        decimate.read_words(tmp_path / "missing.words")


def test_tone_sndr_of_a_clean_tone():
    ratio, clocks = 128, 2 ** 16
    count = clocks // ratio
    tone = spectrum.coherent_hz(clocks)
    words = 0.5 * np.sin(2 * np.pi * tone * np.arange(count) * ratio / spectrum.CLOCK_HZ)
    words += np.random.default_rng(3).normal(0, 1e-4, count)
    result = decimate.tone_sndr(np.concatenate([np.zeros(7), words]), ratio, tone, clocks)
    assert result.points == count
    assert result.tone_bin == 33
    # 0.125 of signal against 1e-8 of noise, of which the band holds all but the tone's lobe
    assert result.sndr_db == pytest.approx(10 * np.log10(0.125 / 1e-8), abs=0.5)
    with pytest.raises(decimate.DecimateError, match="needed"):
        decimate.tone_sndr(words[:100], ratio, tone, clocks)


@pytest.mark.parametrize("ratio", [64, 512])
def test_rtl_words_equal_direct_convolution(tmp_path, ratio):
    bits = (np.random.default_rng(ratio).random(12 * ratio) < 0.62).astype(int)
    write_bits(tmp_path / "a.bits", bits)
    words = decimate.decimate(tmp_path / "a.bits", ratio, tmp_path)
    reference = sinc3_reference(bits, ratio)
    assert words.size == reference.size
    # the word format floors to 2^-23 of full scale at R = 512 and is exact below
    assert np.max(np.abs(words - reference)) < 2.0 ** -23


def test_a_bad_bits_file_is_an_error(tmp_path):
    (tmp_path / "a.bits").write_text("0101201")
    with pytest.raises(decimate.DecimateError, match="failed"):
        decimate.decimate(tmp_path / "a.bits", 64, tmp_path)
