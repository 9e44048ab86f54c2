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


def test_failed_run_names_the_simulators_error(tmp_path, monkeypatch):
    simulator = tmp_path / "piro_sim"
    simulator.write_text("#!/bin/sh\necho 'err_flags = 16'\n"
                         "echo 'error: error flags raised at the handover: dcoc_limit (0x10) at 312.000 us'\nexit 1\n")
    simulator.chmod(0o755)
    monkeypatch.setattr(model_mode, "SIMULATOR", simulator)
    with pytest.raises(model_mode.ModelError, match=r"exited with 1 \(error: error flags raised at the handover: "
                                                    r"dcoc_limit"):
        model_mode.run_model([tmp_path / "model.params"], "lane", tmp_path, [])


@pytest.mark.skipif(not model_mode.SIMULATOR.is_file(), reason="the simulator is not built (make model)")
def test_flag_at_the_handover_stops_the_lane_mode(tmp_path):
    # an edge slicer's offset beyond the trim range raises the offset flag, and bring-up goes on to train
    text = (CASES / "fit_tt.params").read_text()
    assert "slicer_offset_mv 8 0 0 0 0 0 0 0 0\n" in text
    params = tmp_path / "offset.params"
    params.write_text(text.replace("slicer_offset_mv 8 0 0 0 0 0 0 0 0\n", "slicer_offset_mv 8 0 0 0 0 80 0 0 0\n"))
    arguments = ["+seed=1", "+iph_pp=1e-4", "+iph_avg=7e-5", "+bit_rate=2.5e9", "+data_start_ps=-125"]
    with pytest.raises(model_mode.ModelError, match=r"error flags raised at the handover: offset_range"):
        model_mode.run_model([params], "lane", tmp_path, arguments)
    assert "err_flags = 1\n" in (tmp_path / "model_lane.log").read_text()
