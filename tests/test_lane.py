import pytest

from piro import lane, measure, picode, spice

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
