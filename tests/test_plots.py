import shutil
from pathlib import Path

import pytest

import plots
import rawfile

CASES = Path(__file__).parent / "cases" / "plots"


def test_density_from_log_takes_the_weighted_density():
    assert plots.density_from_log(CASES / "modulator_dc_tt_minus_half.log") == ("tt", -0.5, pytest.approx(-0.5024))


def test_density_from_log_refuses_test_mode_and_missing_files():
    with pytest.raises(rawfile.RawError, match="not a finished"):
        plots.density_from_log(CASES / "modulator_dc_tt_test_mode.log")
    with pytest.raises(rawfile.RawError):
        plots.density_from_log(CASES / "no_such.log")


def test_density_from_record_keeps_its_corner_in_order():
    assert plots.density_from_record(CASES / "swing.txt") == [(-0.9, pytest.approx(-0.90385)), (0.9, pytest.approx(0.90288))]
    assert plots.density_from_record(CASES / "swing.txt", "ss_cold") == [(0.9, pytest.approx(0.8))]
    with pytest.raises(rawfile.RawError, match="no modulator_dc line"):
        plots.density_from_record(CASES / "modulator_dc_tt_minus_half.log")


def test_density_points_from_a_run_folder(tmp_path):
    folder = tmp_path / "spec" / "modulator_dc"
    for name, log in (("tt_vin_fs_-0.5", "modulator_dc_tt_minus_half.log"), ("tt_vin_fs_0.0", "modulator_dc_tt_test_mode.log")):
        (folder / name).mkdir(parents=True)
        shutil.copy(CASES / log, folder / name / "command.log")
    with pytest.raises(rawfile.RawError, match="not a finished"):
        plots.density_points(tmp_path)
    shutil.rmtree(folder / "tt_vin_fs_0.0")
    assert plots.density_points(tmp_path) == [(-0.5, pytest.approx(-0.5024))]
    with pytest.raises(rawfile.RawError, match="no modulator_dc run at ff_hot"):
        plots.density_points(tmp_path, "ff_hot")
