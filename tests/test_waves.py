# Raw file reader and crossing tests

import numpy as np
import pytest

from measure import waves
from tests import synthetic


def test_reads_back_a_written_plot(tmp_path):
    time = np.linspace(0, 10e-9, 101)
    path = tmp_path / "run.raw"
    synthetic.write_raw(path, time, {"v(a)": time * 1e8, "i(vvdd)": -np.ones_like(time)})
    data = waves.read_raw(path)
    assert data.time[-1] == pytest.approx(10e-9)
    assert data.at("v(a)", 5e-9) == pytest.approx(0.5)
    assert data.mean("i(vvdd)", 1e-9, 9e-9) == pytest.approx(-1.0)


def test_crossing_direction_and_window():
    time = np.linspace(0, 4, 401)
    values = np.where(time < 2, time, 4 - time)
    assert waves.crossing(time, values, 1.0, 0, 4, rising=True) == pytest.approx(1.0)
    assert waves.crossing(time, values, 1.0, 0, 4, rising=False) == pytest.approx(3.0)
    assert waves.crossing(time, values, 1.0, 1.5, 4) == pytest.approx(3.0)
    assert waves.crossing(time, values, 3.0, 0, 4) is None


def test_mean_of_a_ramp_is_its_middle():
    time = np.linspace(0, 1, 11)
    assert waves.window_mean(time, time * 2, 0.2, 0.6) == pytest.approx(0.8)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(waves.WaveError):
        waves.window_mean(time, time, 0.5, 2.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_raw(tmp_path / "absent.raw")


def test_cut_file_fails(tmp_path):
    time = np.linspace(0, 1e-9, 50)
    path = tmp_path / "run.raw"
    synthetic.write_raw(path, time, {"v(a)": time})
    path.write_bytes(path.read_bytes()[:-80])
    with pytest.raises(waves.WaveError):
        waves.read_raw(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text("Title: nothing\nthis is not a raw file\n")
    with pytest.raises(waves.WaveError):
        waves.read_raw(path)


def test_unknown_vector_fails(tmp_path):
    time = np.linspace(0, 1e-9, 50)
    path = tmp_path / "run.raw"
    synthetic.write_raw(path, time, {"v(a)": time})
    with pytest.raises(waves.WaveError):
        waves.read_raw(path)["v(b)"]
