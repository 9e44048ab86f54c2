from pathlib import Path

import numpy as np
import pytest

from piro import frontend_mismatch, measure

CASE = Path(__file__).parent / "cases" / "frontend_mismatch_ss_cold.log"


def changed(text, name, value):
    lines = [f"{name} = {value}" if line.split("=")[0].strip() == name else line for line in text.splitlines()]
    return "\n".join(lines) + "\n"


def folder_of(tmp_path, samples):
    """A corner folder with the case as its nominal run and one edited copy a sample (None: not written)."""
    folder = tmp_path / "ss_cold"
    folder.mkdir()
    text = CASE.read_text()
    (folder / "nominal.run.log").write_text(text)
    for seed, edits in samples.items():
        if edits is None:
            continue
        sample = text
        for name, value in edits.items():
            sample = changed(sample, name, value)
        (folder / f"sample_{seed}.run.log").write_text(sample)
    return folder


# reading a run
def test_the_case_reads_its_figures():
    figures = frontend_mismatch.read_run(CASE)
    assert figures["sink_ua"] == pytest.approx(69.343, abs=1e-3)
    assert figures["transimpedance_dbohm"] == pytest.approx(65.604, abs=1e-3)
    assert figures["bandwidth_ghz"] == pytest.approx(3.2977, abs=1e-4)
    assert figures["ctle_dc_gain_db"] == pytest.approx(-22.788, abs=1e-3)
    assert figures["tia_offset_mv"] == pytest.approx(-5.539, abs=1e-3)
    assert figures["dc_sign"] == 1 and figures["loop_sign"] == 1
    assert frontend_mismatch.losses(figures) == []


def test_the_last_value_printed_under_a_name_counts(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(CASE.read_text() + "sink_ua = 1.2e+02\n")
    assert frontend_mismatch.read_run(path)["sink_ua"] == pytest.approx(120.0)


def test_a_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="not written"):
        frontend_mismatch.read_run(tmp_path / "none.log")
    text = CASE.read_text()
    for name, bad in (("sink_ua", "abc"), ("bandwidth_ghz", "nan")):
        path = tmp_path / f"{name}.log"
        path.write_text(changed(text, name, bad))
        with pytest.raises(measure.MeasureError, match=name):
            frontend_mismatch.read_run(path)
    path = tmp_path / "short.log"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("bandwidth_ghz")))
    with pytest.raises(measure.MeasureError, match="bandwidth_ghz"):
        frontend_mismatch.read_run(path)
    path.write_text("ngspice stopped\n")
    with pytest.raises(measure.MeasureError, match="printed no"):
        frontend_mismatch.read_run(path)


# what a sample lost
@pytest.mark.parametrize("edits, lost", [
    ({"dc_sign": -1}, ["sign"]),
    ({"ctle_dc_sign": -1}, ["sign"]),
    ({"loop_sign": -1}, ["sign"]),
    ({"dcoc_in_range": 0}, ["range"]),
    ({"balanced": 0, "loop_sign": 0}, ["range"]),
    ({"dcoc_path_gain": 2e-11}, ["range"]),
    ({"dcoc_path_gain": 2e-11, "loop_sign": -1}, ["range"]),
    ({"dcoc_path_gain": 2e-11, "dc_sign": -1}, ["sign", "range"]),
])
def test_losses(edits, lost):
    figures = frontend_mismatch.read_run(CASE) | edits
    assert frontend_mismatch.losses(figures) == lost


# spread
def test_spread_is_order_free():
    values = [1.0, 4.0, 2.0, 3.0]
    assert frontend_mismatch.spread(values) == pytest.approx((1.0, 4.0, np.sqrt(5 / 3)))
    assert frontend_mismatch.spread(values[::-1]) == pytest.approx((1.0, 4.0, np.sqrt(5 / 3)))
    assert frontend_mismatch.spread([5.0, -3.0]) == pytest.approx((-3.0, 5.0, np.sqrt(32)))
    assert frontend_mismatch.spread([-3.0, 5.0]) == pytest.approx((-3.0, 5.0, np.sqrt(32)))


def test_spread_needs_two_finite_values():
    with pytest.raises(measure.MeasureError):
        frontend_mismatch.spread([1.0])
    with pytest.raises(measure.MeasureError):
        frontend_mismatch.spread([1.0, np.inf])


# a corner
def test_corner_lists_losses_and_missing_samples(tmp_path):
    folder = folder_of(tmp_path, {1: {"sink_ua": 80.0}, 2: {"dc_sign": -1, "sink_ua": 60.0}, 3: None})
    result = frontend_mismatch.corner(folder, 3)
    assert sorted(result["runs"]) == [1, 2]
    assert list(result["failed"]) == [3]
    assert result["lost"] == {2: ["sign"]}
    row = dict((label, cells) for label, *cells in frontend_mismatch.rows(result))["sink current (uA)"]
    assert row == ["69.3", "60.0", "80.0", f"{np.sqrt(200):.1f}"]
    assert "sign lost in 1 (seed 2)" in frontend_mismatch.verdict(result, 3)
    assert "range lost in 0" in frontend_mismatch.verdict(result, 3)


def test_a_flag_edge_not_found_is_left_out(tmp_path):
    folder = folder_of(tmp_path, {1: {"range_high_ua": -1}, 2: {"range_high_ua": 150.0}, 3: {"range_high_ua": 160.0}})
    result = frontend_mismatch.corner(folder, 3)
    row = dict((label, cells) for label, *cells in frontend_mismatch.rows(result))["flag's high edge, photocurrent (uA)"]
    assert row[1:3] == ["150.0", "160.0"]


def test_a_sample_at_a_rail_gives_no_flag_edges(tmp_path):
    folder = folder_of(tmp_path, {1: {"range_low_ua": 30.0}, 2: {"range_low_ua": 90.0, "dcoc_path_gain": 2e-11},
                                  3: {"range_low_ua": 10.0}})
    result = frontend_mismatch.corner(folder, 3)
    row = dict((label, cells) for label, *cells in frontend_mismatch.rows(result))["flag's low edge, photocurrent (uA)"]
    assert row[1:3] == ["10.0", "30.0"]
    assert result["lost"] == {2: ["range"]}
    assert "gate at a rail in 1 (seed 2)" in frontend_mismatch.verdict(result, 3)


def test_a_rounded_zero_has_no_sign():
    assert frontend_mismatch.number(-4.7e-6, 1) == "0.0"
    assert frontend_mismatch.number(-0.06, 1) == "-0.1"


def test_a_sample_at_other_codes_fails(tmp_path):
    folder = folder_of(tmp_path, {1: {}, 2: {"ctle_code": 11}})
    with pytest.raises(measure.MeasureError, match="other codes"):
        frontend_mismatch.corner(folder, 2)


def test_main_fails_on_a_missing_sample(tmp_path, capsys):
    folder_of(tmp_path, {1: {}, 2: {"sink_ua": 75.0}})
    assert frontend_mismatch.main([str(tmp_path), "ss_cold", "--samples", "2"]) == 0
    assert frontend_mismatch.main([str(tmp_path), "ss_cold", "--samples", "3", "--rst"]) == 1
    out = capsys.readouterr().out
    assert "2 of 3 samples" in out and "sample 3 failed" in out
