import numpy as np
import pytest

from piro import measure, prbs

UI = 400e-12


def nrz(bits, delay, high, low, edge=40e-12, step=1e-12):
    """A differential signal: high for ones, low for zeros, linear edges centred on each boundary."""
    time = np.arange(0, (len(bits) + 6) * UI, step)
    levels = np.where(np.array(bits) == 1, high, low)
    index = np.clip(((time - delay) // UI).astype(int), 0, len(bits) - 1)
    signal = levels[index]
    for boundary in range(1, len(bits)):
        centre = delay + boundary * UI
        near = np.abs(time - centre) < edge / 2
        before, after = levels[boundary - 1], levels[boundary]
        signal = np.where(near, before + (after - before) * (time - centre + edge / 2) / edge, signal)
    return time, signal


class TestCompare:
    def test_clean_stream_at_its_latency(self):
        sent = prbs.lane_pattern()
        received = [1, 0, 1] * 4 + sent
        assert measure.compare(sent, received, 16, 127) == (0, 127, 12)

    def test_counts_each_flipped_bit(self):
        sent = prbs.lane_pattern()
        received = [0] * 5 + sent
        for index in (20, 50, 100):
            received[5 + index] ^= 1
        assert measure.compare(sent, received, 16, 127)[0] == 3

    def test_inverted_stream_fails_every_bit(self):
        sent = prbs.lane_pattern()
        received = [1 - bit for bit in sent]
        errors, _, _ = measure.compare(sent, received, 16, 127)
        assert errors > 40

    def test_undecided_bit_is_an_error(self):
        sent = prbs.lane_pattern()
        received = list(sent)
        received[30] = None
        assert measure.compare(sent, received, 16, 127)[0] == 1

    def test_too_few_bits_fail(self):
        with pytest.raises(measure.MeasureError):
            measure.compare(prbs.lane_pattern(), [0, 1] * 20, 16, 127)

    def test_garbled_bits_fail(self):
        sent = prbs.lane_pattern()
        with pytest.raises(measure.MeasureError):
            measure.compare(sent, [2] + sent, 16, 127)


class TestDecide:
    def test_levels(self):
        assert measure.decide([1.8, 0.0, 0.9, 1.3, 0.5], 1.8) == [1, 0, None, 1, 0]

    def test_garbled_level_fails(self):
        with pytest.raises(measure.MeasureError):
            measure.decide([float("nan")], 1.8)


class TestEyeHeight:
    def test_known_opening(self):
        assert measure.eye_height([0.10, -0.06, 0.12, -0.07], [1, 0, 1, 0]) == pytest.approx(0.16)

    def test_worst_one_first_and_last(self):
        bits = [1, 1, 0, 0]
        assert measure.eye_height([0.05, 0.2, -0.1, -0.1], bits) == pytest.approx(0.15)
        assert measure.eye_height([0.2, 0.05, -0.1, -0.1], bits) == pytest.approx(0.15)

    def test_worst_zero_first_and_last(self):
        bits = [1, 1, 0, 0]
        assert measure.eye_height([0.2, 0.2, -0.02, -0.1], bits) == pytest.approx(0.22)
        assert measure.eye_height([0.2, 0.2, -0.1, -0.02], bits) == pytest.approx(0.22)

    def test_swapped_sign_gives_a_closed_eye(self):
        assert measure.eye_height([-0.1, 0.1], [1, 0]) == pytest.approx(-0.2)

    def test_missing_samples_fail(self):
        with pytest.raises(measure.MeasureError):
            measure.eye_height([0.1], [1, 0])
        with pytest.raises(measure.MeasureError):
            measure.eye_height([0.1, 0.2], [1, 1])


class TestEyeWidth:
    def scan(self, bits, delay, edge):
        # unequal levels move each zero crossing off the boundary by a known share of the edge
        time, signal = nrz(bits, delay, 0.1, -0.3, edge)
        starts = delay + UI * np.arange(len(bits))
        part = slice(2, len(bits) - 2)
        return measure.eye_scan(lambda times: np.interp(times, time, signal), starts[part], np.array(bits)[part], UI, 1e-12)

    def test_edge_time_sets_the_width(self):
        bits = prbs.prbs7_period()[:40]
        offsets, opened = self.scan(bits, 300e-12, 200e-12)
        width, centre = measure.eye_width(offsets, opened, UI)
        assert width == pytest.approx(0.75, abs=0.01)
        assert centre == pytest.approx(UI / 2, abs=2e-12)

    def test_sharper_edges_open_the_eye(self):
        bits = prbs.prbs7_period()[:40]
        offsets, opened = self.scan(bits, 300e-12, 40e-12)
        width, centre = measure.eye_width(offsets, opened, UI)
        assert width == pytest.approx(0.95, abs=0.01)
        assert centre == pytest.approx(UI / 2, abs=2e-12)

    def test_shut_eye(self):
        width, centre = measure.eye_width(np.arange(0, 10), np.zeros(10, dtype=bool), 4)
        assert (width, centre) == (0.0, None)

    def test_scan_needs_starts(self):
        with pytest.raises(measure.MeasureError):
            measure.eye_scan(lambda times: times, [0.0], [1, 0], UI, 1e-12)


class TestEnergy:
    def test_constant_current(self):
        time = np.linspace(0, 100e-9, 1001)
        current = np.full_like(time, -25e-3)
        energy = measure.energy_per_bit(time, current, 1.8, 10e-9, 90e-9, 2.5e9)
        assert energy == pytest.approx(18e-12)

    def test_half_window_of_a_step(self):
        time = np.linspace(0, 100e-9, 10001)
        current = np.where(time < 50e-9, -10e-3, -30e-3)
        assert measure.energy_per_bit(time, current, 1.0, 0, 100e-9, 1e9) == pytest.approx(20e-12, rel=1e-3)

    def test_wrong_sign_fails(self):
        time = np.linspace(0, 100e-9, 101)
        with pytest.raises(measure.MeasureError):
            measure.energy_per_bit(time, np.full_like(time, 25e-3), 1.8, 0, 50e-9, 2.5e9)

    def test_window_outside_the_run_fails(self):
        time = np.linspace(0, 100e-9, 101)
        with pytest.raises(measure.MeasureError):
            measure.energy_per_bit(time, -np.ones_like(time), 1.8, 50e-9, 150e-9, 2.5e9)


class TestDelay:
    def test_finds_the_delay(self):
        bits = prbs.prbs7_period()[:60]
        time, signal = nrz(bits, 730e-12, 0.1, -0.1)
        starts = UI * np.arange(len(bits))
        found = measure.delay_by_correlation(time, signal, starts, bits, UI, 1.2e-9, 1e-12)
        assert found == pytest.approx(730e-12, abs=25e-12)

    def test_inverted_signal_is_not_taken_for_a_delay(self):
        bits = prbs.prbs7_period()[:60]
        time, signal = nrz(bits, 730e-12, 0.1, -0.1)
        starts = UI * np.arange(len(bits))
        found = measure.delay_by_correlation(time, -signal, starts, bits, UI, 1.2e-9, 1e-12)
        assert abs(found - 730e-12) > 100e-12


# thresholds of the slicer at trim values -31.5, -0.5, +0.5 and +31.5 steps, as the fit writes them
CHARACTERISED = {"m31_mv": -70.5, "m0_mv": -0.7, "p0_mv": 0.86, "p31_mv": 70.3}


class TestTrimThreshold:
    def test_characterised_codes_give_their_own_thresholds(self):
        assert measure.trim_threshold(0, CHARACTERISED) == pytest.approx(0.86)
        assert measure.trim_threshold(32, CHARACTERISED) == pytest.approx(-0.7)
        assert measure.trim_threshold(31, CHARACTERISED) == pytest.approx(70.3)
        assert measure.trim_threshold(63, CHARACTERISED) == pytest.approx(-70.5)

    def test_plus_and_minus_four_lie_on_their_own_sides(self):
        assert measure.trim_threshold(4, CHARACTERISED) == pytest.approx(0.86 + 4 / 31 * 69.44)
        assert measure.trim_threshold(32 + 4, CHARACTERISED) == pytest.approx(-0.7 - 4 / 31 * 69.8)

    def test_trim_values(self):
        assert [measure.trim_value(code) for code in (0, 5, 32, 37, 63)] == [0.5, 5.5, -0.5, -5.5, -31.5]

    @pytest.mark.parametrize("code", [-1, 64, 2.5, True, None, "4"])
    def test_a_code_outside_six_bits_fails(self, code):
        with pytest.raises(measure.MeasureError):
            measure.trim_threshold(code, CHARACTERISED)

    @pytest.mark.parametrize("thresholds", [
        None, [], {}, {k: v for k, v in CHARACTERISED.items() if k != "p31_mv"}, CHARACTERISED | {"m0_mv": "low"},
        CHARACTERISED | {"p0_mv": float("nan")}, CHARACTERISED | {"p31_mv": -70.5, "m31_mv": 70.3},
        CHARACTERISED | {"p0_mv": -0.7, "m0_mv": 0.86}])
    def test_missing_garbled_or_swapped_thresholds_fail(self, thresholds):
        with pytest.raises(measure.MeasureError):
            measure.trim_threshold(0, thresholds)


# thresholds at trim +0 and slice levels -32, -1, 0 and +31, as the fit writes them
SLICES = {"m32_mv": -150.0, "m1_mv": -3.5, "z0_mv": 1.2, "p31_mv": 146.9}


class TestSliceThreshold:
    def test_characterised_levels_give_their_own_thresholds(self):
        assert measure.slice_threshold(-32, SLICES) == pytest.approx(-150.0)
        assert measure.slice_threshold(-1, SLICES) == pytest.approx(-3.5)
        assert measure.slice_threshold(0, SLICES) == pytest.approx(1.2)
        assert measure.slice_threshold(31, SLICES) == pytest.approx(146.9)

    def test_levels_between_lie_on_the_lines(self):
        assert measure.slice_threshold(10, SLICES) == pytest.approx(1.2 + 10 / 31 * 145.7)
        assert measure.slice_threshold(-9, SLICES) == pytest.approx(-3.5 - 8 / 31 * 146.5)

    def test_the_shift_is_taken_from_the_trims_plus_zero(self):
        # trim +0 with the slice gates at the zero point sits at 0.86 mV
        assert measure.slice_shift(-10, SLICES, CHARACTERISED) == pytest.approx(-3.5 - 9 / 31 * 146.5 - 0.86)
        assert measure.slice_shift(10, SLICES, CHARACTERISED) == pytest.approx(1.2 + 10 / 31 * 145.7 - 0.86)

    def test_levels_between_the_ends_bend_the_line(self):
        # ss_cold's shape: steep near zero, flat towards the ends
        bent = SLICES | {"m16_mv": -115.7, "m8_mv": -51.8, "p8_mv": 65.7, "p16_mv": 120.4}
        assert measure.slice_threshold(-8, bent) == pytest.approx(-51.8)
        assert measure.slice_threshold(-6, bent) == pytest.approx(-51.8 + 2 / 7 * (51.8 - 3.5))
        assert measure.slice_threshold(20, bent) == pytest.approx(120.4 + 4 / 15 * (146.9 - 120.4))
        with pytest.raises(measure.MeasureError):
            measure.slice_threshold(0, bent | {"m8_mv": -160.0})
        with pytest.raises(measure.MeasureError):
            measure.slice_threshold(0, bent | {"p16_mv": "steep"})

    @pytest.mark.parametrize("level", [-33, 32, 2.5, True, None, "4"])
    def test_a_level_outside_six_bits_fails(self, level):
        with pytest.raises(measure.MeasureError):
            measure.slice_threshold(level, SLICES)

    @pytest.mark.parametrize("thresholds", [
        None, [], {}, {k: v for k, v in SLICES.items() if k != "m32_mv"}, SLICES | {"z0_mv": "high"},
        SLICES | {"m1_mv": float("inf")}, SLICES | {"p31_mv": -150.0, "m32_mv": 146.9},
        SLICES | {"z0_mv": -3.5, "m1_mv": 1.2}])
    def test_missing_garbled_or_swapped_thresholds_fail(self, thresholds):
        with pytest.raises(measure.MeasureError):
            measure.slice_threshold(0, thresholds)


class TestOpenings:
    def test_known_levels_and_threshold(self):
        # the eye of the design review's ss_cold, with the threshold 45 mV below zero
        threshold_opening, zero_opening = measure.openings(55.2, -145.3, -45.05)
        assert threshold_opening == pytest.approx(200.5)
        assert zero_opening == pytest.approx(110.4)

    def test_a_threshold_above_the_highest_one_gives_a_negative_opening(self):
        assert measure.openings(60.0, -140.0, 100.0)[0] == pytest.approx(-80.0)
        assert measure.openings(60.0, -140.0, -150.0)[0] == pytest.approx(-20.0)

    def test_a_zero_above_zero_gives_a_negative_zero_opening(self):
        assert measure.openings(60.0, 10.0, 30.0) == pytest.approx((40.0, -20.0))

    @pytest.mark.parametrize("levels", [(float("nan"), -140.0, 0.0), (60.0, None, 0.0), (60.0, -140.0, float("inf"))])
    def test_levels_that_are_not_numbers_fail(self, levels):
        with pytest.raises((measure.MeasureError, TypeError)):
            measure.openings(*levels)

    def test_levels_of_one_slicer(self):
        lowest_one, highest_zero, mean = measure.slicer_levels([0.08, -0.12, 0.06, -0.15], [1, 0, 1, 0])
        assert (lowest_one, highest_zero, mean) == pytest.approx((0.06, -0.12, -0.0325))

    @pytest.mark.parametrize("samples, bits", [([0.08, 0.06], [1, 1]), ([], []), ([0.08, -0.1], [1]),
                                               ([0.08, float("nan")], [1, 0]), ([0.08, -0.1], [1, 2])])
    def test_a_slicer_without_ones_and_zeros_fails(self, samples, bits):
        with pytest.raises(measure.MeasureError):
            measure.slicer_levels(samples, bits)


def slicers(worst):
    """Four slicers' levels and thresholds (mV), the one at index worst with its threshold 50 mV up."""
    levels = [(60.0, -140.0, -40.0)] * 4
    thresholds = [-40.0] * 4
    thresholds[worst] = 10.0
    return levels, thresholds


class TestWorstSlicer:
    @pytest.mark.parametrize("worst", [0, 1, 3])
    def test_the_slicer_with_the_smallest_opening_is_the_worst(self, worst):
        levels, thresholds = slicers(worst)
        figures = measure.slicer_openings(levels, thresholds, 200.0)
        assert figures["threshold_worst_slicer"] == worst
        assert figures["threshold_opening_mv"] == pytest.approx(100.0)
        assert figures["threshold_opening_pct"] == pytest.approx(50.0)
        assert figures["zero_opening_mv"] == pytest.approx(120.0)
        assert figures["zero_opening_pct"] == pytest.approx(60.0)
        assert figures[f"d{worst}_threshold_mv"] == 10.0
        assert figures[f"d{(worst + 1) % 4}_threshold_opening_mv"] == pytest.approx(200.0)

    def test_unequal_slicers_in_both_orders(self):
        levels = [(60.0, -140.0, 0.0), (90.0, -100.0, 0.0), (50.0, -150.0, 0.0), (80.0, -120.0, 0.0)]
        thresholds = [-30.0, -5.0, -45.0, -20.0]
        forward = measure.slicer_openings(levels, thresholds, 160.0, "model_")
        backward = measure.slicer_openings(levels[::-1], thresholds[::-1], 160.0, "model_")
        # threshold openings 180, 190, 190, 200; zero openings 120, 180, 100, 160
        assert forward["model_threshold_worst_slicer"] == 0 and backward["model_threshold_worst_slicer"] == 3
        for figures in (forward, backward):
            assert figures["model_threshold_opening_mv"] == pytest.approx(180.0)
            assert figures["model_threshold_opening_pct"] == pytest.approx(112.5)
            assert figures["model_zero_opening_mv"] == pytest.approx(100.0)
            assert figures["model_zero_opening_pct"] == pytest.approx(62.5)

    def test_a_shut_eye_leaves_the_percentages_out(self):
        figures = measure.slicer_openings(*slicers(2), -5.0)
        assert "threshold_opening_pct" not in figures and "zero_opening_pct" not in figures
        assert figures["threshold_opening_mv"] == pytest.approx(100.0)

    def test_levels_and_thresholds_of_different_counts_fail(self):
        levels, thresholds = slicers(0)
        with pytest.raises(measure.MeasureError):
            measure.slicer_openings(levels, thresholds[:3], 200.0)
        with pytest.raises(measure.MeasureError):
            measure.slicer_openings([], [], 200.0)
