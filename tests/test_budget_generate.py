"""The budget's figures files written from a whole sign-off run's folders."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from budget import figures, generate

ROOT = Path(__file__).resolve().parent.parent


def lines(**values):
    return "bench text that is not a figure\n" + "".join(f"{name} = {value}\n" for name, value in values.items())


def write(path, body):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(body)


def fake_run(folder, corner, height=150.0, residuals=(1.5, -4.2, 3.0)):
    spec = folder / "spec"
    write(spec / "lane" / corner / "command.log", lines(
        eye_height_mv=height, eye_width_ui=0.9, sampling_minus_centre_ps=-12.5, ctle_code=15, vga_code=0,
        bits_checked=127))
    shares = {f"noise_share_{block}_pct": 10 for block in generate.TIA_NOISE}
    shares |= {"noise_share_ctle_pct": 30, "noise_share_vga_pct": 8, "noise_share_cmfb_pct": 1}
    write(spec / "noise" / f"{corner}_temp_105" / "command.log", lines(
        transimpedance_dbohm=66.0, output_noise_mv_rms=2.0, ctle_code=15, vga_code=0, **shares))
    for sample, residual in enumerate(residuals, 1):
        write(spec / "slicer" / f"{corner}_sample_{sample}" / "run.log", lines(residual_offset_mv=residual))
    model = spec / "model" / corner
    write(model / "model_soak.log", lines(noise_mv_rms=2.5, jitter_ps_rms=2.646, soak_bits=10150144, soak_errors=0,
                                          slicer_noise_mv_rms=1, end_early_steps=15, end_late_steps=13))
    shutil.copy(ROOT / "tests" / "cases" / "fit_tt.params", model / f"{generate.point_name(corner)}.params")


@pytest.fixture
def run(tmp_path):
    for corner in generate.CORNERS:
        fake_run(tmp_path / "run", corner, height={"tt": 150.0, "ss_hot": 200.0, "ss_cold": 190.0}[corner])
    return tmp_path / "run"


def test_written_files_read_back_with_the_run_named(run, tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    assert generate.main([str(run), "abc1234", str(out)]) == 0
    values, sources = figures.read(out / "figures_ss_hot.toml")
    assert values["eye_height_mv"] == 200.0
    assert "abc1234" in sources["eye_height_mv"] and "extracted TIA" in sources["eye_height_mv"]
    assert values["slicer_offset_mv"] == 4.2
    assert "worst of 3" in sources["slicer_offset_mv"]
    assert values["noise_share_tia_pct"] == 60
    assert values["model_soak_bits"] == 10150144
    assert "generated" in (out / "figures_tt.toml").read_text().splitlines()[1]


def test_worst_slicer_is_the_largest_magnitude_in_either_order(tmp_path):
    for order, residuals in (("up", (-6.0, 2.0)), ("down", (2.0, -6.0))):
        fake_run(tmp_path / order, "tt", residuals=residuals)
        values = generate.corner_figures(tmp_path / order, "tt", "abc1234")
        assert values["slicer_offset_mv"][0] == 6.0


def test_inl_of_a_known_table():
    period = 1600.0
    ideal = np.arange(generate.STEPS) * period / generate.STEPS
    bowed = ideal + 5.0 * np.sin(np.pi * np.arange(generate.STEPS) / generate.STEPS)
    assert generate.inl_pp_ps(ideal, period) == pytest.approx(0.0, abs=1e-9)
    assert generate.inl_pp_ps(bowed, period) == pytest.approx(5.0, abs=0.01)
    assert generate.inl_pp_ps(ideal - 3.0 * (np.arange(generate.STEPS) % 2), period) == pytest.approx(3.0)


def test_short_table_fails():
    with pytest.raises(generate.RunError):
        generate.inl_pp_ps(np.zeros(64), 1600.0)


def test_missing_bench_log_fails(run, tmp_path):
    (run / "spec" / "noise" / "ss_cold_temp_105" / "command.log").unlink()
    assert generate.main([str(run), "abc1234", str(tmp_path)]) == 1
    assert not (tmp_path / "figures_tt.toml").exists()


def test_missing_figure_fails(run):
    write(run / "spec" / "lane" / "tt" / "command.log", lines(eye_height_mv=150.0))
    with pytest.raises(generate.RunError, match="eye_width_ui"):
        generate.corner_figures(run, "tt", "abc1234")


def test_garbled_table_fails(run):
    params = run / "spec" / "model" / "tt" / f"{generate.point_name('tt')}.params"
    params.write_text(params.read_text().replace("pi_table_ps 128", "pi_table_ps 127"))
    with pytest.raises(generate.RunError, match="count"):
        generate.corner_figures(run, "tt", "abc1234")
