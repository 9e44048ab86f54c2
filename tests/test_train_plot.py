"""Reading the training trace: scored codes, the VGA floor's probes, the vertical scans and the winner."""

import pytest

from piro import train_plot

CASES = "tests/cases"


def test_floor_probes_are_read_in_order():
    points, trained, top, floor, verticals = train_plot.read_trace(f"{CASES}/training_trace_ff_cold.txt")
    assert len(points) == 11
    assert trained == (11, 1, 14, None)
    assert verticals == []
    assert top == []
    assert floor == [(3, 18, True), (1, 18, True), (0, 18, False)]
    assert points[-1] == {"ctle": 11, "vga": 1, "early": 12, "late": 8, "score": 10.0}


def test_trace_without_winner_is_refused(tmp_path):
    trace = tmp_path / "trace.txt"
    trace.write_text("# ctle vga early late score\n0 0 -1 -1 -0.5\n# floor probe ctle 0 vga 3 at 18 steps: closed\n")
    with pytest.raises(ValueError, match="no trained line"):
        train_plot.read_trace(trace)


def test_vertical_scans_and_slice_levels_are_read():
    points, trained, top, floor, verticals = train_plot.read_trace(f"{CASES}/training_trace_slice_ss_cold.txt")
    assert trained == (12, 0, 14, -6)
    assert len(verticals) == 4
    assert verticals[0] == {"ctle": 12, "vga": 0, "offset": 13, "top": 22, "bottom": -32, "opening": 54, "centre": -5,
                            "limit": True}
    assert [scan["ctle"] for scan in verticals] == [12, 11, 13, 12]
    assert [scan.get("slice") for scan in verticals] == [None, None, -5, -6]
    assert points[-1] == {"ctle": 12, "vga": 0, "early": 12, "late": 8, "score": 10.0}


SCAN = "# vertical ctle 9 vga 0 offset 15 top {top} bottom {bottom} opening {opening} centre {centre}{limit}\n"
TRAINED = "0 0 5 5 5.0\n# trained ctle 0 vga 0 data offset 16 slice level -3\n"


def scan_trace(tmp_path, **fields):
    trace = tmp_path / "trace.txt"
    values = {"top": 10, "bottom": -17, "opening": 27, "centre": -4, "limit": ""} | fields
    trace.write_text(SCAN.format(**values) + TRAINED)
    return trace


def test_centre_is_the_floor_of_the_middle(tmp_path):
    verticals = train_plot.read_trace(scan_trace(tmp_path))[4]
    assert (verticals[0]["opening"], verticals[0]["centre"]) == (27, -4)
    verticals = train_plot.read_trace(scan_trace(tmp_path, top=17, bottom=-10, opening=27, centre=3))[4]
    assert verticals[0]["centre"] == 3


@pytest.mark.parametrize("fields", [
    {"top": -17, "bottom": 10},            # top and bottom swapped
    {"opening": 54},                       # opening doubled
    {"centre": 4},                         # centre's sign swapped
    {"top": 31, "opening": 48, "centre": 7},  # at the end of the range without the flag
    {"limit": " limit"},                   # flagged inside the range
])
def test_garbled_scan_is_refused(tmp_path, fields):
    with pytest.raises(ValueError):
        train_plot.read_trace(scan_trace(tmp_path, **fields))


def test_scan_at_either_end_carries_the_flag(tmp_path):
    high = train_plot.read_trace(scan_trace(tmp_path, top=31, opening=48, centre=7, limit=" limit"))[4][0]
    low = train_plot.read_trace(scan_trace(tmp_path, bottom=-32, opening=42, centre=-11, limit=" limit"))[4][0]
    assert high["limit"] and low["limit"]
