import numpy as np
import pytest

import rawfile
from conftest import write_raw


@pytest.mark.parametrize("binary", [True, False])
def test_round_trip(tmp_path, binary):
    time = np.linspace(0, 1e-6, 11)
    write_raw(tmp_path / "a.raw", {"time": time, "Out": time * 2}, binary)
    vectors = rawfile.read(tmp_path / "a.raw")
    assert np.allclose(vectors["out"], time * 2)
    assert np.allclose(rawfile.need(vectors, "TIME"), time)


def test_truncated_binary_fails(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_raw(tmp_path / "a.raw", {"time": time, "out": time})
    data = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "b.raw").write_bytes(data[:-16])
    with pytest.raises(rawfile.RawError, match="truncated"):
        rawfile.read(tmp_path / "b.raw")


def test_missing_vector_fails(tmp_path):
    write_raw(tmp_path / "a.raw", {"time": np.arange(3.0)})
    with pytest.raises(rawfile.RawError, match="no vector out"):
        rawfile.need(rawfile.read(tmp_path / "a.raw"), "out")


def test_complex_binary_round_trip(tmp_path):
    frequency = np.logspace(0, 3, 4) + 0j
    write_raw(tmp_path / "a.raw", {"frequency": frequency, "out": frequency * (1 - 2j)}, complex_data=True)
    vectors = rawfile.read(tmp_path / "a.raw")
    assert np.allclose(vectors["out"], frequency * (1 - 2j))
    assert np.allclose(np.real(vectors["frequency"]), np.real(frequency))


def test_complex_ascii_fails(tmp_path):
    write_raw(tmp_path / "a.raw", {"time": np.arange(3.0)}, binary=False)
    text = (tmp_path / "a.raw").read_text().replace("Flags: real", "Flags: complex")
    (tmp_path / "b.raw").write_text(text)
    with pytest.raises(rawfile.RawError, match="ascii complex"):
        rawfile.read(tmp_path / "b.raw")
