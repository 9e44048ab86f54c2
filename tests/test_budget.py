import math
from pathlib import Path

import numpy as np
import pytest

from budget import __main__ as command
from budget import figures, jitter, sums

CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "budget_known.toml"
BUDGET = Path(__file__).parent.parent / "budget"


def known_values(**changes):
    values, _ = figures.read(KNOWN)
    values.update(changes)
    return values


def write_variant(tmp_path, old, new):
    text = KNOWN.read_text()
    assert old in text
    path = tmp_path / "figures.toml"
    path.write_text(text.replace(old, new))
    return path


# sums with a known answer
def test_rms_of_three_and_four_is_five():
    assert sums.rms(3.0, 4.0) == pytest.approx(5.0)
    result = sums.margins(known_values())
    assert result["noise_sum_mv_rms"] == pytest.approx(5.0)
    # 1 kohm refers 5 mV to 5 uA, and the 64% share of the front end's 3 uA is 2.4 uA
    assert result["noise_sum_ua"] == pytest.approx(5.0)
    assert result["front_noise_tia_ua"] == pytest.approx(2.4)


def test_q_at_1e_12():
    assert sums.q_of_ber(1e-12) == pytest.approx(7.034, abs=1e-3)
    assert sums.q_of_ber(1e-3) == pytest.approx(3.090, abs=1e-3)
    with pytest.raises(ValueError):
        sums.q_of_ber(0.0)


def test_margins_of_the_known_case():
    result = sums.margins(known_values())
    q = sums.q_of_ber(1e-12)
    assert result["height_margin_mv"] == pytest.approx(200 - 2 * q * 5)
    # dither 5 steps of 12.5 ps, INL 10 ps, 1 ps rms at Q
    assert result["cdr_dither_ps"] == pytest.approx(62.5)
    assert result["timing_sum_ps"] == pytest.approx(72.5 + 2 * q)
    assert result["width_side_margin_ps"] == pytest.approx(100 - 10 - (72.5 + 2 * q) / 2)
    assert result["architecture_timing_sum_ui"] == pytest.approx((62.5 + 67) / 400)


def test_the_architecture_sum_at_one_word_of_latency():
    # design review T4: 37.5 ps of dither at one word and Kp = 1
    result = sums.margins(known_values(cdr_latency_words=1))
    assert result["cdr_dither_ps"] == pytest.approx(37.5)
    assert result["architecture_timing_sum_ui"] == pytest.approx(0.26125)


def test_the_dither_at_three_words_of_latency():
    # the logic's latency after its word-rate sums were split: 7 steps, 87.5 ps at Kp = 1
    result = sums.margins(known_values(cdr_latency_words=3))
    assert result["cdr_dither_ps"] == pytest.approx(87.5)
    assert result["architecture_timing_sum_ui"] == pytest.approx((87.5 + 67) / 400)


# signs and directions
def test_offsets_and_wander_close_the_eye():
    base = sums.margins(known_values())["height_margin_mv"]
    assert sums.margins(known_values(slicer_offset_mv=5))["height_margin_mv"] == pytest.approx(base - 10)
    assert sums.margins(known_values(dcoc_offset_sigma_mv=1))["height_margin_mv"] == pytest.approx(base - 6)
    # 10% of 100 uA through 1 kohm
    assert sums.margins(known_values(baseline_wander_pct=10))["height_margin_mv"] == pytest.approx(base - 10)


def test_sampling_offset_counts_either_way():
    early = sums.margins(known_values(sampling_offset_ps=-20))["width_side_margin_ps"]
    late = sums.margins(known_values(sampling_offset_ps=20))["width_side_margin_ps"]
    centred = sums.margins(known_values(sampling_offset_ps=0))["width_side_margin_ps"]
    assert early == pytest.approx(late)
    assert centred - early == pytest.approx(20)


def test_more_jitter_or_latency_means_less_width():
    base = sums.margins(known_values())
    jittery = sums.margins(known_values(jitter_ps_rms=2))
    assert base["width_margin_ui"] - jittery["width_margin_ui"] == pytest.approx(2 * base["q"] / 400)
    slower = sums.margins(known_values(cdr_latency_words=3))
    assert base["timing_sum_ps"] - slower["timing_sum_ps"] == pytest.approx(-25.0)


@pytest.mark.parametrize("name", ["front_noise_mv_rms", "slicer_offset_mv", "jitter_ps_rms", "pi_inl_pp_ps"])
def test_a_negative_term_is_refused(name):
    with pytest.raises(ValueError):
        sums.margins(known_values(**{name: -1.0}))


# CDR
def test_dither_formula_and_the_relay_loop_agree():
    assert [jitter.dither_steps(latency, 1) for latency in range(3)] == [1, 3, 5]
    assert jitter.dither_steps(2, 4) == 20
    for latency in range(4):
        for kp in (1, 2, 4):
            assert jitter.limit_cycle_steps(latency, kp) == jitter.dither_steps(latency, kp)


def test_detector_gain_at_its_limits():
    assert jitter.detector_gain(62.5, 1e-3) == pytest.approx(2 / 62.5)
    assert jitter.detector_gain(0.0, 2.0) == pytest.approx(math.sqrt(2 / math.pi) / 2.0)
    # majority of 16 transitions: spread of one sample over 4, times sqrt(pi / 2)
    assert jitter.word_spread_ps(4.0, 16) == pytest.approx(math.sqrt(math.pi / 2))


def first_order(gain_per_word):
    loop = jitter.Loop(2.5e9, 0, None, 0, 1.0, 0.5)
    loop.gain = gain_per_word / loop.step_ps
    return loop


def test_first_order_loop_bandwidth_by_hand():
    # H = g / (z - (1 - g)); |H|^2 = 1/2 gives cos w = (1 + (1 - g)^2 - 2 g^2) / (2 (1 - g)),
    # for g = 0.1 that is 1.79 / 1.8, w = 0.10547 rad a word, 1.3114 MHz at 78.125 MHz
    loop = first_order(0.1)
    assert loop.bandwidth() == pytest.approx(1.3114e6, rel=1e-3)
    assert loop.peaking_db() == pytest.approx(0.0, abs=1e-6)
    assert first_order(0.2).bandwidth() == pytest.approx(2 * 1.3114e6, rel=0.1)


def test_latency_brings_peaking():
    lane = jitter.Loop(2.5e9, 0, 6, 2, 2.65, 0.5)
    assert lane.gain * lane.step_ps == pytest.approx(0.4, rel=1e-3)
    assert lane.peaking_db() > first_order(0.4).peaking_db() + 3
    assert abs(lane.transfer(1e4)) == pytest.approx(1.0, abs=1e-3)


def test_the_relay_loop_follows_the_linear_model():
    lane = jitter.Loop(2.5e9, 0, 6, 2, 2.65, 0.5)
    slow = jitter.simulate_transfer(lane, 1e6, 15.0, words=8000)
    fast = jitter.simulate_transfer(lane, 30e6, 15.0, words=8000)
    assert slow == pytest.approx(abs(lane.transfer(1e6)), rel=0.2)
    assert fast < 0.5


def test_a_loop_without_gain_fails():
    with pytest.raises(jitter.LoopError):
        first_order(0.0).bandwidth()
    with pytest.raises(jitter.LoopError):
        jitter.dither_steps(-1, 1)


# inputs
def test_committed_corners_run(capsys):
    paths = [str(path) for path in sorted(BUDGET.glob("figures_*.toml"))]
    assert len(paths) >= 2
    assert command.main(paths) == 0
    printed = capsys.readouterr().out
    assert printed.count("height_margin_mv = ") == len(paths)
    assert "corner = ss_hot" in printed and "corner = ss_cold" in printed


def test_missing_figure_fails(tmp_path, capsys):
    path = write_variant(tmp_path, "jitter_ps_rms = 1           # hand-written\n", "")
    with pytest.raises(figures.FiguresError, match="jitter_ps_rms"):
        figures.read(path)
    assert command.main([str(path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_missing_file_fails(tmp_path):
    assert command.main([str(tmp_path / "absent.toml")]) == 1


@pytest.mark.parametrize("old, new", [
    ("eye_height_mv = 200", "eye_height_mv = 2OO"),
    ("eye_height_mv = 200", "eye_height_mv 200"),
    ("eye_height_mv = 200", "eye_height_mv = nan"),
    ("eye_height_mv = 200         # hand-written", "eye_height_mv = 200"),
    ("eye_height_mv = 200", "eye_hieght_mv = 200"),
    ("corner = \"known\"", "corner = known"),
    ("target_ber = 1e-12          # hand-written", "target_ber = 1e-12  # hand-written\ntarget_ber = 1e-9  # twice"),
])
def test_garbled_line_fails(tmp_path, old, new):
    path = write_variant(tmp_path, old, new)
    with pytest.raises(figures.FiguresError):
        figures.read(path)
    assert command.main([str(path)]) == 1


def test_share_beyond_the_whole_fails():
    with pytest.raises(ValueError):
        sums.margins(known_values(noise_share_vga_pct=50))


def test_transfer_is_unity_far_below_the_loop():
    lane = jitter.Loop(2.5e9, 0, 6, 2, 2.65, 0.5)
    frequency = np.geomspace(1e3, 1e4, 5)
    assert np.allclose(np.abs(lane.transfer(frequency)), 1.0, atol=2e-3)
