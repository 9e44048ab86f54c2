from pathlib import Path

import pytest

from piro import dcoc_mode, fits, model_mode

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
SETTINGS = {"corner": "tt", "temp": 27.0, "vdd": 1.8, "bit_rate": 2.5e9, "iph_pp": 100e-6, "iph_avg": 200e-6}

TRAINED = """train_time_us = 198.7
trained = 1
lock = 1
err_flags = 0
ctle_code = 15
vga_code = 0
dcoc_fast = 0
dcoc_limit = 0
dcoc_sink_ua = 69.8
"""


# sink device
def test_sink_is_read_from_the_tia_schematic():
    model, sizes = dcoc_mode.sink_device((ROOT / "blocks" / "tia.sp").read_text())
    assert model == "sky130_fd_pr__nfet_01v8"
    assert sizes.split()[:3] == ["w=4", "l=1", "nf=1"]


def test_sink_line_keeps_its_sizes_and_drops_its_comment():
    text = "* tia\nXMS1 in dcoc_gate vss vss nfet w=2 l=0.5 ; a comment w=9\nXMS2 a b c d nfet w=1 l=1\n"
    assert dcoc_mode.sink_device(text) == ("nfet", "w=2 l=0.5")


@pytest.mark.parametrize("text", [
    "XMS2 in dcoc_gate vss vss nfet w=4 l=1\n",
    "XMS1 in dcoc_gate vss vss nfet w=4 l=1\nxms1 in dcoc_gate vss vss nfet w=4 l=1\n",
    "XMS1 in dcoc_gate vss vss nfet l=1\n",
    "XMS1 in dcoc_gate vss nfet w=4 l=1\n",
])
def test_missing_doubled_or_garbled_sink_fails(text):
    with pytest.raises(dcoc_mode.DcocError):
        dcoc_mode.sink_device(text)


def test_replica_copies_the_gate_and_drain_and_reads_its_current():
    lines = dcoc_mode.replica("nfet", "w=4 l=1")
    assert "esink_gate sink_gate 0 xfe.dcoc_gate 0 1" in lines
    assert "esink_drain sink_drain 0 xfe.tia_in 0 1" in lines
    assert lines[-1] == "xsink sink_into sink_gate 0 0 nfet w=4 l=1"


# judging the sink
@pytest.mark.parametrize("sink, average, expected", [
    (199.4, 200.0, True), (156.4, 200.0, False), (210.0, 200.0, True), (211.0, 200.0, False),
    (19.5, 20.0, True), (18.9, 20.0, False), (21.1, 20.0, False), (40.0, 20.0, False), (-20.0, 20.0, False),
])
def test_sink_carries_the_average_within_five_percent_either_side(sink, average, expected):
    assert dcoc_mode.carries(sink, average) is expected


def test_raised_flag_puts_a_carrying_sink_outside_its_range():
    assert dcoc_mode.inside(199.4, 200.0, 0.1, 1.8)
    assert not dcoc_mode.inside(199.4, 200.0, 1.8, 1.8)
    assert not dcoc_mode.inside(156.4, 200.0, 0.0, 1.8)


@pytest.mark.parametrize("average", [0.0, -20.0, float("nan")])
def test_average_that_is_not_positive_fails(average):
    with pytest.raises(dcoc_mode.DcocError):
        dcoc_mode.carries(20.0, average)


# the model's training figures
def test_untrained_lane_reports_the_logic_flag_and_the_model_sink():
    found = dcoc_mode.trained((CASES / "dcoc_train_untrained.txt").read_text())
    assert found["trained"] == 0 and "train_time_us" not in found and found["train_run_us"] == pytest.approx(38.63)
    assert found["logic_dcoc_flag"] == 1 and found["model_limit"] == 1
    assert found["model_sink_ua"] == pytest.approx(156.4)


def test_trained_lane_without_the_flag():
    found = dcoc_mode.trained(TRAINED)
    assert found["trained"] == 1 and found["train_time_us"] == pytest.approx(198.7)
    assert found["logic_dcoc_flag"] == 0 and found["ctle_code"] == 15


@pytest.mark.parametrize("flags, expected", [(16, 1), (15, 0), (17, 1), (2, 0)])
def test_only_the_dcoc_bit_raises_the_logic_flag(flags, expected):
    assert dcoc_mode.trained(TRAINED.replace("err_flags = 0", f"err_flags = {flags}"))["logic_dcoc_flag"] == expected


@pytest.mark.parametrize("text", [
    TRAINED.replace("dcoc_sink_ua = 69.8\n", ""),
    TRAINED.replace("err_flags = 0", "err_flags = 2.5"),
    TRAINED.replace("err_flags = 0", "err_flags = x"),
    "",
])
def test_missing_or_garbled_training_figures_fail(text):
    with pytest.raises(model_mode.ModelError):
        dcoc_mode.trained(text)


# the front end's operating point
class FakePoint:
    """fits.Point with its decks replaced by a canned log."""
    log = ""
    balanced = True

    def __init__(self, settings, folder, temp, vdd):
        self.vdd = vdd
        self.seconds = {"balance": 1.0, "frontend_op": 2.5}
        self.decks = []

    def balance(self):
        if not self.balanced:
            raise fits.FitError("no crossing")

    def nodeset(self, setting="track", ctle=8, vga=0):
        return [".nodeset v(xfe.dcoc_gate)=1"]

    def level(self, bit):
        return f"{self.vdd * bit:g}"

    def set_codes(self, ctle, vga):
        return [f"codes {ctle} {vga}"]

    def frontend_deck(self, loads, control):
        self.decks.append((loads, control))
        return loads + control

    def run(self, name, levels, lines):
        return self.log


def op_log(sinks, limits):
    lines = []
    for prefix, sink, limit in zip(("fast", "track", "reach"), sinks, limits):
        values = {"gate_v": 1.2, "limit_v": limit, "tia_in_v": 0.85, "tia_drop_mv": 2.0, "out_mv": 1.0,
                  "sink_ua": sink}
        lines += [f"op_{prefix}_{name} = {value}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


@pytest.fixture
def point(monkeypatch):
    monkeypatch.setattr(dcoc_mode.fits, "Point", FakePoint)
    FakePoint.balanced = True
    return FakePoint


def test_operating_points_are_read_and_judged(point, tmp_path):
    point.log = op_log((199.4, 199.7, 398.3), (1.8, 1.8, 1.8))
    found = dcoc_mode.frontend(SETTINGS, tmp_path, (8, 0))
    assert found["fast_sink_ua"] == pytest.approx(199.4) and found["reach_sink_ua"] == pytest.approx(398.3)
    assert found["fast_limit"] == 1 and found["fast_sink_carries"] == 1 and found["fast_sink_inside"] == 0
    assert found["frontend_cpu_s"] == pytest.approx(3.5)


def test_sink_short_of_the_average_is_outside_with_the_flag_low(point, tmp_path):
    point.log = op_log((150.0, 200.0, 160.0), (0.0, 0.0, 1.8))
    found = dcoc_mode.frontend(SETTINGS, tmp_path, (8, 0))
    assert (found["fast_sink_carries"], found["fast_sink_inside"]) == (0, 0)
    assert (found["track_sink_carries"], found["track_sink_inside"]) == (1, 1)


def test_missing_operating_point_figure_fails(point, tmp_path):
    point.log = op_log((199.4, 199.7, 398.3), (1.8, 1.8, 1.8)).replace("op_track_sink_ua", "op_track_sink")
    with pytest.raises(dcoc_mode.DcocError, match="track_sink_ua"):
        dcoc_mode.frontend(SETTINGS, tmp_path, (8, 0))


def test_operating_points_run_without_nodesets_when_there_is_no_balance(point, tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(FakePoint, "frontend_deck", lambda self, loads, control: decks.append(loads) or [])
    point.balanced = False
    point.log = op_log((20.0, 20.0, 398.3), (0.0, 0.0, 1.8))
    dcoc_mode.frontend(SETTINGS, tmp_path, (8, 0))
    assert not any(line.startswith(".nodeset") for line in decks[0])


def test_operating_point_lines_set_the_current_setting_and_codes():
    lines = dcoc_mode.op_lines("reach", 400.0, 1, (15, 2), FakePoint(SETTINGS, None, 27.0, 1.8))
    assert lines[:4] == ["alter iph dc = 0.0004", "alter vfast dc = 1.8", "codes 15 2", "op"]
    assert 'echo "op_reach_sink_ua = $&reach_sink_ua"' in lines


# the mode as a whole
@pytest.fixture
def mode(tmp_path, monkeypatch):
    calls = []

    def fit_point(settings, folder, temp, vdd, reference=None):
        calls.append(("fit", temp, vdd))
        if mode.fit_fails:
            raise fits.FitError("the TIA output crosses its reference 0 times")
        return tmp_path / "point.params"

    def frontend(settings, folder, codes):
        calls.append(("frontend", codes))
        return {"fast_sink_ua": 199.4}

    monkeypatch.setattr(dcoc_mode.spice, "corner", lambda: SETTINGS | {"dir": str(tmp_path)})
    monkeypatch.setattr(dcoc_mode.fits, "fit_point", fit_point)
    monkeypatch.setattr(dcoc_mode.params, "read", lambda path: {"dcoc_range_ua": [15.59, 156.4]})
    monkeypatch.setattr(dcoc_mode.model_mode, "stimulus", lambda settings, files: [])
    monkeypatch.setattr(dcoc_mode.model_mode, "run_model",
                        lambda files, run, folder, arguments: calls.append((run, len(files))) or TRAINED)
    monkeypatch.setattr(dcoc_mode, "frontend", frontend)
    mode.calls = calls
    mode.fit_fails = False
    return mode


def test_one_fit_one_bring_up_and_the_trained_codes_on_transistors(mode, capsys):
    assert dcoc_mode.main() == 0
    assert mode.calls == [("fit", 27.0, 1.8), ("train", 1), ("frontend", (15, 0))]
    printed = capsys.readouterr().out
    assert "dcoc_low_ua = 15.59" in printed and "dcoc_high_ua = 156.4" in printed
    assert "fit_done = 1" in printed and "logic_dcoc_flag = 0" in printed and "cpu_s = " in printed


def test_failed_fit_is_a_figure_and_the_front_end_still_runs(mode, capsys):
    mode.fit_fails = True
    assert dcoc_mode.main() == 0
    assert mode.calls == [("fit", 27.0, 1.8), ("frontend", (8, 0))]
    printed = capsys.readouterr().out
    assert "fit_done = 0" in printed and "dcoc_high_ua" not in printed and "trained = " not in printed
