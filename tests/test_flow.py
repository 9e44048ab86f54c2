import json
from pathlib import Path

import pytest

from piro import flow_report, flow_s2

CASES = Path(__file__).parent / "cases"


# slack report of one corner
def test_worst_slacks_of_a_known_report():
    setup, hold = flow_report.worst_slacks((CASES / "flow_sta_slow.log").read_text())
    assert setup == pytest.approx(-1.234)
    assert hold == pytest.approx(0.056)


def test_worst_slacks_in_either_order():
    text = "worst slack min -0.0200\nworst slack max 2.5000\n"
    assert flow_report.worst_slacks(text) == (pytest.approx(2.5), pytest.approx(-0.02))


def test_missing_hold_slack_fails():
    text = (CASES / "flow_sta_slow.log").read_text().replace("worst slack min 0.0560\n", "")
    with pytest.raises(flow_report.FlowReportError):
        flow_report.worst_slacks(text)


def test_garbled_slack_fails():
    with pytest.raises(flow_report.FlowReportError):
        flow_report.worst_slacks("worst slack max INF\nworst slack min 0.1\n")


def test_unannotated_drivers_with_a_load():
    assert flow_report.unannotated_drivers((CASES / "flow_sta_slow.log").read_text()) == 0
    text = "unannotated_loaded_drivers = 5\nunannotated_dangling_drivers = 0\n"
    assert flow_report.unannotated_drivers(text) == 5
    with pytest.raises(flow_report.FlowReportError):
        flow_report.unannotated_drivers("worst slack max 1.0\n")


# derate as the flow wrote it
def test_derate_of_the_final_sdc():
    assert flow_report.derate_pct((CASES / "flow_final.sdc").read_text()) == pytest.approx(5.0)


def test_derate_takes_the_smaller_side():
    early = "set_timing_derate -early 0.9700\nset_timing_derate -late 1.0500\n"
    late = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0200\n"
    assert flow_report.derate_pct(early) == pytest.approx(3.0)
    assert flow_report.derate_pct(late) == pytest.approx(2.0)


def test_derate_on_one_side_or_cells_only_fails():
    with pytest.raises(flow_report.FlowReportError):
        flow_report.derate_pct("set_timing_derate -late 1.0500\n")
    with pytest.raises(flow_report.FlowReportError):
        flow_report.derate_pct("set_timing_derate -early -cell_delay 0.95\n"
                               "set_timing_derate -late -cell_delay 1.05\n")
    with pytest.raises(flow_report.FlowReportError):
        flow_report.derate_pct("set_timing_derate -early 0.95 -late\n")


# routing and run time
def test_route_violations():
    key = "detailedroute__route__drc_errors"
    assert flow_report.route_violations({key: 0}) == 0
    assert flow_report.route_violations({key: 3}) == 3
    with pytest.raises(flow_report.FlowReportError):
        flow_report.route_violations({})
    with pytest.raises(flow_report.FlowReportError):
        flow_report.route_violations({key: "N/A"})


def test_antenna_nets():
    key = "detailedroute__antenna__violating__nets"
    assert flow_report.antenna_nets({key: 0, "detailedroute__route__drc_errors": 4}) == 0
    assert flow_report.antenna_nets({key: 6, "detailedroute__route__drc_errors": 0}) == 6
    with pytest.raises(flow_report.FlowReportError):
        flow_report.antenna_nets({"detailedroute__route__drc_errors": 0})
    with pytest.raises(flow_report.FlowReportError):
        flow_report.antenna_nets({key: -1})


def test_cpu_seconds_add_up(tmp_path):
    (tmp_path / "1_synth.log").write_text(
        "Elapsed time: 0:39.92[h:]min:sec. CPU time: user 39.52 sys 1.10 (101%).\n")
    (tmp_path / "4_1_cts.log").write_text(
        "Elapsed time: 3:46.51[h:]min:sec. CPU time: user 299.47 sys 66.54 (161%).\n")
    assert flow_report.cpu_seconds(tmp_path) == pytest.approx(406.63)
    with pytest.raises(flow_report.FlowReportError):
        flow_report.cpu_seconds(tmp_path / "none")


def test_missing_run_fails(tmp_path, capsys):
    assert flow_report.main([str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_missing_corner_log_fails(tmp_path):
    logs = tmp_path / "logs" / flow_report.DESIGN
    results = tmp_path / "results" / flow_report.DESIGN
    logs.mkdir(parents=True)
    results.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0,
                                                     "detailedroute__antenna__violating__nets": 0}))
    (results / "6_final.sdc").write_text((CASES / "flow_final.sdc").read_text())
    (tmp_path / "sta_slow.log").write_text((CASES / "flow_sta_slow.log").read_text())
    with pytest.raises(flow_report.FlowReportError, match="sta_fast"):
        flow_report.figures(tmp_path)


# input delays from the s2 runs
def corner_runs(**changes):
    figures = flow_s2.read_figures((CASES / "flow_s2_run.log").read_text())
    runs = {corner: dict(figures) for corner in flow_s2.CORNERS}
    for corner, values in changes.items():
        runs[corner].update(values)
    return runs


def test_s2_figures_of_a_run():
    figures = flow_s2.read_figures((CASES / "flow_s2_run.log").read_text())
    assert figures["s2_min_ns"] == pytest.approx(3.0872)
    assert figures["s2_max_ns"] == pytest.approx(3.1301)
    assert figures["s2_changes_outside"] == 0


def test_s2_bounds_take_the_worst_corner_each_way():
    runs = corner_runs(ss_cold={"s2_max_ns": 3.9}, ff_hot={"s2_min_ns": 2.5})
    _, low, high = flow_s2.bounds(runs)
    assert low == (pytest.approx(2.5), "ff_hot")
    assert high == (pytest.approx(3.9), "ss_cold")
    runs = corner_runs(ss_hot={"s2_max_ns": 3.9}, ff_cold={"s2_min_ns": 2.5})
    _, low, high = flow_s2.bounds(runs)
    assert low == (pytest.approx(2.5), "ff_cold")
    assert high == (pytest.approx(3.9), "ss_hot")


def test_s2_sdc_puts_max_and_min_on_their_own_lines():
    text, _, _ = flow_s2.sdc_text(corner_runs(ss_cold={"s2_max_ns": 3.9}, ff_hot={"s2_min_ns": 2.5}))
    lines = text.splitlines()
    assert lines[0].startswith("# Generated by piro/flow_s2.py")
    assert "set_input_delay -clock clk -max 3.900 [get_ports {data[*] edge_bits[*]}]" in lines
    assert "set_input_delay -clock clk -min 2.500 [get_ports {data[*] edge_bits[*]}]" in lines


def test_s2_missing_corner_or_figure_fails():
    runs = corner_runs()
    del runs["ff_cold"]
    with pytest.raises(flow_s2.S2Error, match="ff_cold"):
        flow_s2.bounds(runs)
    runs = corner_runs()
    del runs["ss_hot"]["s2_max_ns"]
    with pytest.raises(flow_s2.S2Error, match="s2_max_ns"):
        flow_s2.bounds(runs)


def test_s2_change_outside_its_word_fails():
    with pytest.raises(flow_s2.S2Error, match="outside"):
        flow_s2.bounds(corner_runs(ss_hot={"s2_changes_outside": 2}))
    with pytest.raises(flow_s2.S2Error):
        flow_s2.bounds(corner_runs(ff_hot={"s2_min_ns": -0.2}))


def test_s2_garbled_figure_fails():
    with pytest.raises(flow_s2.S2Error):
        flow_s2.read_figures("s2_max_ns = nan-ish\n")


def test_s2_missing_run_folder_fails(tmp_path):
    assert flow_s2.main([str(tmp_path / "out.sdc"), "--runs", str(tmp_path / "run_{corner}")]) == 1
    assert not (tmp_path / "out.sdc").exists()
