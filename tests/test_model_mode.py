import json
from pathlib import Path

import pytest

from piro import fits, model_mode

CASES = Path(__file__).resolve().parent / "cases"
SETTINGS = {"corner": "tt", "temp": 27.0, "vdd": 1.8, "bit_rate": 2.5e9, "iph_pp": 100e-6, "iph_avg": 100e-6}


def fake_fit(calls, compression):
    """fit_point as far as its misfits go: compression {(temp, vdd): misfit at VGA code 1} (else 10%),
    every other code at 80% of its bound; it writes an empty set and the .json beside it."""

    def fit_point(settings, folder, temp, vdd, reference=None, strict=True):
        calls.append(("fit", temp, vdd))
        judged = fits.misfits({code: (0.0, 0.0, 0.8 * bound, 0.0) for code, bound in enumerate(fits.CTLE_MISFIT)},
                              {code: (1.0, compression.get((temp, vdd), 0.10) if code == 1 else 0.8 * bound)
                               for code, bound in enumerate(fits.COMPRESSION_MISFIT)})
        loose = fits.judge_misfits(judged, strict)
        folder.mkdir(parents=True)
        path = folder / f"model_{temp:g}_{vdd:g}.params"
        path.write_text("")
        path.with_suffix(".json").write_text(json.dumps({"cpu_seconds": 12.0, "misfit": fits.worst_misfit(judged),
                                                         "loose": loose, "strict": strict}))
        return path

    return fit_point


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """model_mode.main with the fits and the simulator replaced by records of their calls."""
    calls = []
    bench.misfits = {}
    fit_point = fake_fit(calls, bench.misfits)
    monkeypatch.delenv(fits.STRICT_VARIABLE, raising=False)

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


def test_flag_at_the_handover_stops_the_lane_mode(tmp_path):
    # an edge slicer's offset beyond the trim range raises the offset flag, and bring-up goes on to train;
    # run_model builds the simulator first where it is missing, so a clean tree runs this case too
    text = (CASES / "fit_tt.params").read_text()
    assert "slicer_offset_mv 8 0 0 0 0 0 0 0 0\n" in text
    params = tmp_path / "offset.params"
    params.write_text(text.replace("slicer_offset_mv 8 0 0 0 0 0 0 0 0\n", "slicer_offset_mv 8 0 0 0 0 80 0 0 0\n"))
    arguments = ["+seed=1", "+iph_pp=1e-4", "+iph_avg=7e-5", "+bit_rate=2.5e9", "+data_start_ps=-125"]
    with pytest.raises(model_mode.ModelError, match=r"error flags raised at the handover: offset_range"):
        model_mode.run_model([params], "lane", tmp_path, arguments)
    assert "err_flags = 1\n" in (tmp_path / "model_lane.log").read_text()


def figure(printed, name):
    found = [line.split(" = ")[1] for line in printed.splitlines() if line.startswith(f"{name} = ")]
    assert len(found) == 1, printed
    return float(found[0])


def test_clean_fits_print_a_misfit_figure_at_or_below_zero(bench, capsys):
    bench.outputs = {"train": "model_soak_output.txt", "soak": "model_soak_output.txt"}
    model_mode.main()
    printed = capsys.readouterr().out
    # VGA code 7 at 80% of its 6% is the nearest of the five points' fits to its bound
    assert figure(printed, model_mode.MISFIT_FIGURE) == pytest.approx(-1.2)
    assert "within its bound" in printed and "past its bound" not in printed


def test_misfit_past_its_bound_is_a_failed_figure_and_the_bench_goes_on(bench, capsys):
    # a drift point of the planted CMFB fault: 14.1% of V at VGA code 1 against 13.5%
    bench.misfits[(105.0, 1.71)] = 0.141
    bench.outputs = {"train": "model_soak_output.txt", "soak": "model_soak_output.txt"}
    model_mode.main()
    assert [call[0] for call in bench.calls] == ["fit", "train"] + ["fit"] * 4 + ["soak"]
    printed = capsys.readouterr().out
    assert figure(printed, model_mode.MISFIT_FIGURE) == pytest.approx(0.6)
    assert "soak_errors = 0" in printed and "fit_points = 5" in printed
    assert "over the 5 points, at 105 C, 1.71 V: V tanh(x / V) misses the VGA chain's DC transfer by 14.1% of V " \
           "at VGA code 1 (allowed 13.5%), +0.60 points, past its bound" in printed


def test_strict_fits_stop_the_bench_on_a_misfit(bench, monkeypatch):
    monkeypatch.setenv(fits.STRICT_VARIABLE, "1")
    bench.misfits[(27.0, 1.8)] = 0.141
    bench.outputs = {"train": "model_soak_output.txt"}
    with pytest.raises(fits.FitError, match="14.1% of V at VGA code 1"):
        model_mode.main()
    assert bench.calls == [("fit", 27.0, 1.8)]


SETTLED_OUTPUT = "".join(f"{name} = 0\n" for name in model_mode.SETTLED).replace("ctle_code = 0", "ctle_code = 8")


@pytest.mark.parametrize("strict", [False, True])
def test_trained_codes_carry_the_misfit_of_the_afe_noise_and_lane_fit(tmp_path, monkeypatch, capsys, strict):
    # the path of the afe, noise and lane modes: one fit at the corner's own point, then the model's lane run
    calls = []
    monkeypatch.setattr(model_mode.fits, "fit_point", fake_fit(calls, {(105.0, 1.71): 0.141}))
    monkeypatch.setattr(model_mode, "run_model", lambda files, mode, folder, arguments: SETTLED_OUTPUT)
    monkeypatch.setattr(model_mode.params, "read", lambda path: {"bit_rate": SETTINGS["bit_rate"]})
    if strict:
        monkeypatch.setenv(fits.STRICT_VARIABLE, "1")
        with pytest.raises(fits.FitError, match="VGA code 1"):
            model_mode.trained_codes(SETTINGS | {"temp": 105.0, "vdd": 1.71}, tmp_path, 0.0)
        return
    monkeypatch.delenv(fits.STRICT_VARIABLE, raising=False)
    codes, found = model_mode.trained_codes(SETTINGS | {"temp": 105.0, "vdd": 1.71}, tmp_path, 0.0)
    assert codes["ctle"] == 8
    assert found[model_mode.MISFIT_FIGURE] == pytest.approx(0.6)
    assert found["fit_cpu_seconds"] == 12.0
    assert "worst misfit of the fit at 105 C, 1.71 V: V tanh(x / V)" in capsys.readouterr().out
