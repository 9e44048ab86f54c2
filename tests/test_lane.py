from pathlib import Path

import numpy as np
import pytest

from piro import lane, measure, model_mode, picode, prbs, spice

from test_measure import UI, nrz

CASES = Path(__file__).resolve().parent / "cases"

RUSAGE = """Circuit Equations = 1200
Transient iterations = 9000
Transient timepoints = 2300
Accepted timepoints = 2000
Rejected timepoints = 300
Transient analysis time = 120.5
Transient load time = 80.25
Transient factor time = 20.0
"""


def test_trim_lines_of_plus_zero_minus_zero_and_minus_three():
    assert lane.Lane.trim_lines(0) == ["hi", "0", "0", "0", "0", "0"]
    assert lane.Lane.trim_lines(32) == ["0", "hi", "hi", "hi", "hi", "hi"]
    assert lane.Lane.trim_lines(32 + 3) == ["0", "hi", "hi", "hi", "0", "0"]
    with pytest.raises(ValueError):
        lane.Lane.trim_lines(64)


def test_slice_lines_of_zero_minus_one_plus_five_and_the_ends():
    # lvl4..lvl0 = s[4:0], then sign_b = ~s[5]
    assert lane.Lane.slice_lines(0) == ["0", "0", "0", "0", "0", "hi"]
    assert lane.Lane.slice_lines(-1) == ["hi", "hi", "hi", "hi", "hi", "0"]
    assert lane.Lane.slice_lines(5) == ["0", "0", "hi", "0", "hi", "hi"]
    assert lane.Lane.slice_lines(-5) == ["hi", "hi", "0", "hi", "hi", "0"]
    assert lane.Lane.slice_lines(31) == ["hi"] * 5 + ["hi"]
    assert lane.Lane.slice_lines(-32) == ["0"] * 5 + ["0"]
    for level in (32, -33, 2.5, True, None):
        with pytest.raises(ValueError):
            lane.Lane.slice_lines(level)


def test_the_lane_drives_both_slice_dacs_after_the_trims(tmp_path):
    codes = {"ctle": 15, "vga": 0, "fast": 0, "data": 45, "edge": 31, "trims": [32] * 8, "slice_level": -9}
    run = lane.Lane({"dir": str(tmp_path), "vdd": 1.71, "bit_rate": 2.5e9})
    run.codes = codes
    words = run.body()[0].split()
    start = words.index("data15") - 12
    assert words[start:start + 12] == lane.Lane.slice_lines(-9) * 2 == ["hi", "0", "hi", "hi", "hi", "0"] * 2
    assert words[start - 6:start] == lane.Lane.trim_lines(32)


# the fit's thresholds at the trims with the slice gates at the zero point, and at trim +0 with slice levels
FIT = {"fit_slicer_thresholds_mv": {"m31_mv": -50.0, "m0_mv": -0.5, "p0_mv": 1.5, "p31_mv": 52.0},
       "fit_slicer_slice_thresholds_mv": {"m32_mv": -146.5, "m1_mv": -2.5, "z0_mv": 3.5, "p31_mv": 150.5}}


def test_data_thresholds_add_the_slice_shift_to_each_trim():
    codes = {"trims": [0, 32, 31, 63, 0, 0, 0, 0], "slice_level": -1}
    # slice level -1 sits 4 mV below trim +0's threshold
    assert lane.data_thresholds(codes, FIT) == pytest.approx([-2.5, -4.5, 48.0, -54.0])
    codes["slice_level"] = 31
    assert lane.data_thresholds(codes, FIT)[0] == pytest.approx(150.5)
    codes["slice_level"] = -32
    assert lane.data_thresholds(codes, FIT)[1] == pytest.approx(-146.5 - 1.5 - 0.5)


def test_data_thresholds_without_the_slice_characterisation_fail():
    codes = {"trims": [0] * 8, "slice_level": 4}
    with pytest.raises(measure.MeasureError):
        lane.data_thresholds(codes, FIT | {"fit_slicer_slice_thresholds_mv": None})
    with pytest.raises(KeyError):
        lane.data_thresholds({"trims": [0] * 8}, FIT)


def test_interpolator_lines_come_with_their_complements():
    lines = lane.Lane.interpolator_codes(37, 21)
    assert len(lines) == 2 * 2 * 24
    even, odd, weight = picode.decode(37)
    data = lines[:48]
    assert data[:4] == ["hi" if bit else "0" for bit in picode.bits(even, 4)]
    assert data[4:8] == ["0" if bit else "hi" for bit in picode.bits(even, 4)]
    assert data[16:32] == ["hi" if bit else "0" for bit in picode.bits(weight, 16)]
    assert data[32:48] == ["0" if bit else "hi" for bit in picode.bits(weight, 16)]
    edge_even, _, _ = picode.decode(21)
    assert lines[48:52] == ["hi" if bit else "0" for bit in picode.bits(edge_even, 4)]


def test_statistics_read_from_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 2000\n" + RUSAGE)
    figures = lane.statistics(log)
    assert figures["points"] == 2000 and figures["iterations"] == 9000 and figures["seconds"] == 120.5


def test_statistics_missing_from_the_log_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(RUSAGE.replace("Accepted timepoints = 2000\n", ""))
    with pytest.raises(spice.SpiceError):
        lane.statistics(log)


def test_model_eye_height_error():
    assert lane.height_error_pct(435.4, 407.5) == pytest.approx(6.847, abs=1e-3)
    assert lane.height_error_pct(380.0, 400.0) == pytest.approx(5.0)
    assert lane.height_error_pct(800.0, 400.0) == pytest.approx(100.0)


@pytest.mark.parametrize("model_mv, transistor_mv", [(None, 400.0), (400.0, None), (float("nan"), 400.0),
                                                     (400.0, 0.0), (400.0, -20.0)])
def test_model_eye_height_error_without_both_eyes_fails(model_mv, transistor_mv):
    with pytest.raises(measure.MeasureError):
        lane.height_error_pct(model_mv, transistor_mv)


def slicer_samples(time, signal, bits, delay):
    """Each bit sampled at its middle by data slicer n mod 4, as the lane's four phases take them."""
    middles = delay + (np.arange(len(bits)) + 0.5) * UI
    return list(np.interp(middles, time, signal)), list(bits), [index % 4 for index in range(len(bits))]


def test_openings_of_a_known_waveform():
    # ones at +55.2 mV and zeros at -145.3 mV, every slicer's threshold 45.05 mV below zero
    bits = prbs.prbs7_period()
    time, signal = nrz(bits, 100e-12, 0.0552, -0.1453)
    samples, sent, slicers = slicer_samples(time, signal, bits, 100e-12)
    figures = lane.transistor_openings(samples, sent, slicers, [-45.05] * 4, 200.5)
    for slicer in range(4):
        assert figures[f"d{slicer}_lowest_one_mv"] == pytest.approx(55.2)
        assert figures[f"d{slicer}_highest_zero_mv"] == pytest.approx(-145.3)
        assert figures[f"d{slicer}_threshold_opening_mv"] == pytest.approx(200.5)
        assert figures[f"d{slicer}_zero_opening_mv"] == pytest.approx(110.4)
    assert figures["threshold_opening_pct"] == pytest.approx(100.0)
    assert figures["zero_opening_pct"] == pytest.approx(55.06, abs=0.01)


def test_one_slicers_low_one_makes_it_the_worst():
    bits = prbs.prbs7_period()
    time, signal = nrz(bits, 100e-12, 0.0552, -0.1453)
    samples, sent, slicers = slicer_samples(time, signal, bits, 100e-12)
    first_one = next(index for index, bit in enumerate(bits) if bit == 1 and index % 4 == 2)
    samples[first_one] = 0.020
    figures = lane.transistor_openings(samples, sent, slicers, [0.0, 0.0, 0.0, 0.0], 165.3)
    assert figures["threshold_worst_slicer"] == 2
    assert figures["d2_lowest_one_mv"] == pytest.approx(20.0)
    assert figures["threshold_opening_mv"] == pytest.approx(40.0)
    assert figures["d1_threshold_opening_mv"] == pytest.approx(110.4)


def test_a_slicer_that_took_no_samples_fails():
    bits = prbs.prbs7_period()
    time, signal = nrz(bits, 100e-12, 0.0552, -0.1453)
    samples, sent, slicers = slicer_samples(time, signal, bits, 100e-12)
    kept = [index for index, slicer in enumerate(slicers) if slicer != 3]
    with pytest.raises(measure.MeasureError):
        lane.transistor_openings([samples[i] for i in kept], [sent[i] for i in kept], [slicers[i] for i in kept],
                                 [0.0] * 4, 200.5)
    with pytest.raises(measure.MeasureError):
        lane.transistor_openings(samples, sent[:-1], slicers, [0.0] * 4, 200.5)


def test_model_openings_from_the_simulators_lane_output():
    found = model_mode.figures((CASES / "model_lane_output.txt").read_text(), model_mode.SETTLED)
    figures = lane.model_openings(found)
    # trims -0 put every threshold half a step below the fit's zero offset
    assert figures["model_d0_threshold_mv"] == pytest.approx(-1.224205)
    assert figures["model_d0_threshold_opening_mv"] == pytest.approx(2 * (65.9457982 + 1.224205))
    assert figures["model_zero_opening_mv"] == pytest.approx(2 * 65.9457982)
    assert figures["model_threshold_opening_pct"] == pytest.approx(100 * 2 * (65.9457982 + 1.224205) / 144.9504381)


def test_the_slice_level_is_read_signed():
    found = model_mode.figures((CASES / "model_lane_output.txt").read_text(), model_mode.SETTLED)
    assert model_mode.slice_level(found["slice_level"]) == -9
    assert model_mode.slice_level(31.0) == 31 and model_mode.slice_level(-32.0) == -32
    for value in (32.0, -33.0, 2.5):
        with pytest.raises(model_mode.ModelError):
            model_mode.slice_level(value)


def test_model_output_without_the_slice_level_fails():
    text = (CASES / "model_lane_output.txt").read_text()
    garbled = "\n".join(line for line in text.splitlines() if not line.startswith("slice_level"))
    with pytest.raises(model_mode.ModelError, match="slice_level"):
        model_mode.figures(garbled, model_mode.SETTLED)
    with pytest.raises(model_mode.ModelError):
        model_mode.figures(text.replace("slice_level = -9", "slice_level = low"), model_mode.SETTLED)


def test_model_output_without_a_slicers_threshold_fails():
    text = (CASES / "model_lane_output.txt").read_text()
    assert "model_d2_threshold_mv = " in text
    garbled = "\n".join(line for line in text.splitlines() if not line.startswith("model_d2_threshold_mv"))
    with pytest.raises(model_mode.ModelError, match="model_d2_threshold_mv"):
        model_mode.figures(garbled, model_mode.SETTLED)
    found = model_mode.figures(text, model_mode.SETTLED)
    del found["model_d1_lowest_one_mv"]
    with pytest.raises(measure.MeasureError, match="model_d1_lowest_one_mv"):
        lane.model_openings(found)
    with pytest.raises(model_mode.ModelError):
        model_mode.figures(text.replace("model_d3_mean_mv = 1.390502423", "model_d3_mean_mv = open"), model_mode.SETTLED)
