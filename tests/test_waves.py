import numpy as np
import pytest

from piro import waves


def write(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    return path


def test_reads_columns(tmp_path):
    run = waves.read(write(tmp_path, "time in_p supply\n0 0.9 -0.01\n1e-9 1.0 -0.02\n2e-9 0.8 -0.03\n"))
    assert run.at("in_p", [0.5e-9])[0] == pytest.approx(0.95)
    assert run["SUPPLY"][2] == pytest.approx(-0.03)


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read(tmp_path / "absent.dat")


def test_short_row_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read(write(tmp_path, "time a\n0 1\n1 2\n2\n"))


def test_text_in_numbers_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read(write(tmp_path, "time a\n0 1\n1 nan\n2 3\n"))
    with pytest.raises(waves.WaveError):
        waves.read(write(tmp_path, "time a\n0 1\n1 x\n2 3\n"))


def test_unknown_name_fails(tmp_path):
    run = waves.read(write(tmp_path, "time a\n0 1\n1 2\n"))
    with pytest.raises(waves.WaveError):
        run["b"]


def test_rising_and_falling_crossings():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert list(waves.crossings(time, values, 0.5)) == [0.5, 2.5]
    assert list(waves.crossings(time, values, 0.5, rising=False)) == [1.5, 3.5]
