from pathlib import Path

import pytest

from piro import model_mode

CASES = Path(__file__).resolve().parent / "cases"
SETTINGS = {"corner": "tt", "temp": 27.0, "vdd": 1.8, "bit_rate": 2.5e9, "iph_pp": 100e-6, "iph_avg": 100e-6}


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """model_mode.main with the fits and the simulator replaced by records of their calls."""
    calls = []

    def fit_point(settings, folder, temp, vdd, reference=None):
        calls.append(("fit", temp, vdd))
        folder.mkdir(parents=True)
        path = folder / f"model_{temp:g}_{vdd:g}.params"
        path.write_text("")
        return path

    def run_model(files, mode, folder, arguments):
        calls.append((mode, len(files)))
        return (CASES / bench.outputs[mode]).read_text()

    monkeypatch.setattr(model_mode.spice, "corner", lambda: SETTINGS | {"dir": str(tmp_path)})
    monkeypatch.setattr(model_mode.fits, "fit_point", fit_point)
    monkeypatch.setattr(model_mode.params, "read", lambda path: {"bit_rate": SETTINGS["bit_rate"]})
    monkeypatch.setattr(model_mode, "run_model", run_model)
    bench.calls = calls
    return bench


def test_trained_lane_is_fitted_at_every_point_and_soaked(bench, capsys):
    bench.outputs = {"train": "model_soak_output.txt", "soak": "model_soak_output.txt"}
    model_mode.main()
    assert bench.calls[:2] == [("fit", 27.0, 1.8), ("train", 1)]
    assert [call[0] for call in bench.calls[2:]] == ["fit"] * 4 + ["soak"]
    assert bench.calls[-1] == ("soak", 5)
    printed = capsys.readouterr().out
    assert "train_time_us = 282.56" in printed and "soak_errors = 0" in printed and "fit_points = 5" in printed


def test_lane_that_does_not_train_costs_one_fit(bench, capsys):
    bench.outputs = {"train": "model_untrained_output.txt"}
    model_mode.main()
    assert bench.calls == [("fit", 27.0, 1.8), ("train", 1)]
    printed = capsys.readouterr().out
    assert "train_time_us" not in printed and "soak_errors" not in printed and "fit_points = 1" in printed
