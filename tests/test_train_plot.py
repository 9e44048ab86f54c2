"""Reading the training trace: scored codes, the VGA floor's probes and the winner."""

import pytest

from piro import train_plot

CASES = "tests/cases"


def test_floor_probes_are_read_in_order():
    points, trained, top, floor = train_plot.read_trace(f"{CASES}/training_trace_ff_cold.txt")
    assert len(points) == 11
    assert trained == (11, 1, 14)
    assert top == []
    assert floor == [(3, 18, True), (1, 18, True), (0, 18, False)]
    assert points[-1] == {"ctle": 11, "vga": 1, "early": 12, "late": 8, "score": 10.0}


def test_trace_without_winner_is_refused(tmp_path):
    trace = tmp_path / "trace.txt"
    trace.write_text("# ctle vga early late score\n0 0 -1 -1 -0.5\n# floor probe ctle 0 vga 3 at 18 steps: closed\n")
    with pytest.raises(ValueError, match="no trained line"):
        train_plot.read_trace(trace)
