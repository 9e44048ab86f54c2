from pathlib import Path

import numpy as np
import pytest

from piro import fits, model_mode, params, polezero

FREQUENCY = np.geomspace(1e7, 1e10, 91)
PERIOD = 1.6e-9


class TestPoleZero:
    def test_recovers_a_known_section(self):
        true = polezero.Section(0.57, [6e8], [3.2e9, 8e9])
        found = polezero.fit(FREQUENCY, true.response(FREQUENCY), 1, 2, (1e7, 4e9))
        assert found.gain == pytest.approx(0.57, rel=1e-3)
        assert found.zeros[0] == pytest.approx(6e8, rel=1e-2)
        assert found.poles == pytest.approx([3.2e9, 8e9], rel=2e-2)

    def test_error_sees_a_factor_of_two(self):
        true = polezero.Section(1.0, [], [1e9])
        decibels, degrees = polezero.error(polezero.Section(2.0, [], [1e9]), FREQUENCY, true.response(FREQUENCY),
                                           (1e7, 2.5e9))
        assert decibels == pytest.approx(6.02, abs=0.01)
        assert degrees < 1e-6

    def test_delay_shows_as_phase(self):
        true = polezero.Section(1.0, [], [1e9], delay=10e-12)
        _, degrees = polezero.error(polezero.Section(1.0, [], [1e9]), FREQUENCY, true.response(FREQUENCY), (1e7, 1e9))
        assert degrees == pytest.approx(360 * 1e9 * 10e-12, rel=1e-3)

    def test_rejects_a_garbled_response(self):
        response = polezero.Section(1.0, [], [1e9]).response(FREQUENCY)
        response[10] = np.nan
        with pytest.raises(polezero.FitError):
            polezero.fit(FREQUENCY, response, 0, 1, (1e7, 4e9))

    def test_rejects_an_inverted_response(self):
        response = -polezero.Section(1.0, [], [1e9]).response(FREQUENCY)
        with pytest.raises(polezero.FitError):
            polezero.fit(FREQUENCY, response, 0, 1, (1e7, 4e9))


class TestWorst:
    def test_picks_the_worst_in_either_order(self):
        tolerance = (0.5, 5.0)
        small, large = (0.1, 1.0), (0.2, 4.0)
        assert fits.worst_miss({"a": small, "b": large}, tolerance)[2] == "b"
        assert fits.worst_miss({"b": large, "a": small}, tolerance)[2] == "b"

    def test_scales_each_error_by_its_own_tolerance(self):
        assert fits.worst_miss({"db": (0.4, 0.0), "deg": (0.0, 3.0)}, (0.5, 5.0))[2] == "db"


class TestCompression:
    def test_recovers_a_known_limit(self):
        sweep = np.linspace(-0.6, 0.6, 61)
        difference = 0.35 * np.tanh(1.5 * (sweep - 0.01) / 0.35)
        volts, misfit = fits.compression_volts(sweep, difference)
        assert volts == pytest.approx(0.35, rel=0.01)
        assert misfit < 0.01

    def test_sweep_short_of_compression_fails(self):
        sweep = np.linspace(-0.01, 0.01, 21)
        with pytest.raises(fits.FitError):
            fits.compression_volts(sweep, 0.35 * np.tanh(1.5 * sweep / 0.35))

    def test_falling_transfer_fails(self):
        sweep = np.linspace(-0.6, 0.6, 61)
        with pytest.raises(fits.FitError):
            fits.compression_volts(sweep, -0.35 * np.tanh(1.5 * sweep / 0.35))


class TestCtlePolynomial:
    UI = 400e-12
    FRONT = polezero.Section(7600.0, [], [3.3e8, 2.4e9])
    CTLE = polezero.Section(0.2, [3.0e8, 1.6e9], [3.6e9, 3.6e9, 7.4e9])
    BITS = [1, 1, 1, 1, 1, 1, 1, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 1, 1, 0, 0, 1, 0, 1, 0, 0, 0, 1, 1, 1]

    def drive(self):
        return fits.front_drive(self.FRONT, self.BITS, self.UI, 50e-6, 20e-12)

    def response(self, time, drive, square, cube):
        shaped = drive + square * drive ** 2 + cube * drive ** 3
        return 0.012 + self.CTLE.gain * fits.filtered(time, shaped, polezero.Section(1.0, self.CTLE.zeros,
                                                                                    self.CTLE.poles))

    def test_front_drive_settles_at_the_dc_gain(self):
        time, drive = self.drive()
        settled = drive[np.argmin(np.abs(time - 8 * self.UI))]
        assert settled == pytest.approx(7600.0 * 50e-6, rel=0.02)
        assert drive[np.argmin(np.abs(time - 14 * self.UI))] < -0.3

    def test_recovers_a_known_polynomial(self):
        time, drive = self.drive()
        square, cube, misfit, linear = fits.ctle_polynomial(time, drive, self.response(time, drive, -0.7, -0.4),
                                                            self.CTLE, 4 * self.UI)
        assert square == pytest.approx(-0.7, abs=0.02)
        assert cube == pytest.approx(-0.4, abs=0.05)
        assert misfit < 0.01 < linear

    def test_sign_of_the_square_term(self):
        time, drive = self.drive()
        square, _, _, _ = fits.ctle_polynomial(time, drive, self.response(time, drive, 0.7, -0.4), self.CTLE,
                                               4 * self.UI)
        assert square == pytest.approx(0.7, abs=0.02)

    def test_linear_response_gives_no_terms(self):
        time, drive = self.drive()
        square, cube, misfit, linear = fits.ctle_polynomial(time, drive, self.response(time, drive, 0.0, 0.0),
                                                            self.CTLE, 4 * self.UI)
        assert abs(square) < 0.01 and abs(cube) < 0.01 and misfit < 0.01 and linear < 0.01

    def test_garbled_response_fails(self):
        time, drive = self.drive()
        response = self.response(time, drive, -0.7, -0.4)
        response[len(response) // 2] = np.nan
        with pytest.raises(fits.FitError):
            fits.ctle_polynomial(time, drive, response, self.CTLE, 4 * self.UI)

    def test_short_response_fails(self):
        time, drive = self.drive()
        with pytest.raises(fits.FitError):
            fits.ctle_polynomial(time, drive, self.response(time, drive, -0.7, -0.4)[:-5], self.CTLE, 4 * self.UI)

    def test_lag_of_a_delayed_response(self):
        time, drive = self.drive()
        response = self.response(time, drive, -0.7, -0.4)
        delayed = np.interp(time - 13e-12, time, response)
        assert fits.large_signal_lag(time, drive, delayed, self.CTLE, 4 * self.UI) == pytest.approx(13e-12, abs=1e-12)
        assert abs(fits.large_signal_lag(time, drive, response, self.CTLE, 4 * self.UI)) < 1e-12

    def test_lag_beyond_the_reach_fails(self):
        time, drive = self.drive()
        delayed = np.interp(time - 120e-12, time, self.response(time, drive, -0.7, -0.4))
        with pytest.raises(fits.FitError):
            fits.large_signal_lag(time, drive, delayed, self.CTLE, 4 * self.UI)

    def test_polynomial_that_turns_back_fails(self):
        fits.monotonic_over(-0.7, -0.4, -0.45, 0.45, 15)
        with pytest.raises(fits.FitError):
            fits.monotonic_over(-0.7, -3.0, -0.45, 0.45, 15)
        with pytest.raises(fits.FitError):
            fits.monotonic_over(2.0, 0.0, -0.45, 0.45, 15)


class TestHighPass:
    def test_finds_a_first_order_corner(self):
        frequency = np.geomspace(10, 1e8, 141)
        response = 5000 * (1j * frequency / 2e4) / (1 + 1j * frequency / 2e4)
        assert fits.high_pass_corner(frequency, response, 5000) == pytest.approx(2e4, rel=0.01)

    def test_unstable_loop_gives_a_negative_corner(self):
        frequency = np.geomspace(10, 1e8, 141)
        response = 5000 * (1j * frequency / 2e4) / (1j * frequency / 2e4 - 1)
        assert fits.high_pass_corner(frequency, response, 5000) == pytest.approx(-2e4, rel=0.01)

    def test_sign_holds_with_an_inverted_midband(self):
        frequency = np.geomspace(10, 1e8, 141)
        response = -5000 * (1j * frequency / 3e3) / (1 + 1j * frequency / 3e3)
        assert fits.high_pass_corner(frequency, response, 5000) == pytest.approx(3e3, rel=0.01)

    @pytest.mark.parametrize("sign", [1, -1])
    def test_integrator_with_finite_gain_keeps_its_sign(self, sign):
        frequency = np.geomspace(10, 1e8, 141)
        loop = 200 / (1 + 1j * frequency / 100)
        response = 5000 / (1 + sign * loop)
        assert fits.high_pass_corner(frequency, response, 5000) == pytest.approx(sign * 2e4, rel=0.02)

    def test_loop_with_no_clear_sign_fails(self):
        frequency = np.geomspace(10, 1e8, 141)
        magnitude = 5000 * np.abs((1j * frequency / 2e4) / (1 + 1j * frequency / 2e4))
        response = magnitude * np.exp(-0.25j * np.pi * (frequency < 2e4))
        with pytest.raises(fits.FitError, match="no clear sign"):
            fits.high_pass_corner(frequency, response, 5000)

    def test_corner_below_the_sweep_fails(self):
        frequency = np.geomspace(1e4, 1e8, 81)
        response = 5000 * (1j * frequency / 100) / (1 + 1j * frequency / 100)
        with pytest.raises(fits.FitError):
            fits.high_pass_corner(frequency, response, 5000)


def walk(shape, phases, odd_extra=0.0):
    instants = np.array(list(shape) + [phases[1] + odd_extra])
    return {"codes": list(range(17)), "instants": instants, "phases": np.array(phases), "d2": 0.8e-9 + 1e-12}


class TestPiTable:
    def test_ideal_segment_and_phases_give_equal_steps(self):
        phases = [k * PERIOD / 8 for k in range(8)]
        table = fits.pi_table(walk(np.arange(16) * PERIOD / 128, phases), PERIOD)
        assert table == pytest.approx(np.arange(128) * PERIOD / 128, abs=1e-16)

    def test_late_odd_multiplexer_moves_odd_segments(self):
        phases = [k * PERIOD / 8 for k in range(8)]
        table = fits.pi_table(walk(np.arange(16) * PERIOD / 128, phases, odd_extra=5e-12), PERIOD)
        assert table[16] == pytest.approx(PERIOD / 8 + 5e-12)
        assert table[32] == pytest.approx(2 * PERIOD / 8)
        assert table[24] == pytest.approx(205e-12 + 100 / 205 * 195e-12)

    def test_segment_that_steps_back_fails(self):
        shape = np.arange(16) * PERIOD / 128
        shape[5] = shape[3]
        with pytest.raises(fits.FitError):
            fits.pi_table(walk(shape, [k * PERIOD / 8 for k in range(8)]), PERIOD)

    def test_skews_of_the_other_slicers(self):
        phases = [k * PERIOD / 8 for k in range(8)]
        phases[2] += 3e-12
        data = walk(np.arange(16) * PERIOD / 128, phases)
        table = fits.pi_table(data, PERIOD)
        skews = fits.slicer_skews(data, table, PERIOD / 4)
        assert skews[0] == 0
        assert skews[1] == pytest.approx(3e-12)
        assert skews[2] == pytest.approx(1e-12)
        assert skews[3] == pytest.approx(4e-12)
        assert skews[4:] == skews[:4]


class TestReaders:
    def test_complex_columns(self, tmp_path):
        path = tmp_path / "ac.dat"
        path.write_text(" frequency v(a) v(a)\n" + "".join(f" {f:e} {f:e} -1.0\n" for f in FREQUENCY[:12]))
        frequency, columns = fits.read_complex(path)
        assert columns["v(a)"][3] == pytest.approx(FREQUENCY[3] - 1j)

    def test_garbled_file_fails(self, tmp_path):
        path = tmp_path / "ac.dat"
        path.write_text(" frequency v(a) v(a)\n" + " 1e7 2 x\n" * 12)
        with pytest.raises(fits.FitError):
            fits.read_complex(path)

    def test_missing_file_fails(self, tmp_path):
        with pytest.raises(fits.FitError):
            fits.read_complex(tmp_path / "none.dat")

    def test_front_end_that_does_not_invert_fails(self, tmp_path):
        names = ["v(xfe.tia_out)", "v(xfe.tia_ref)", "v(xfe.ctle_s)", "v(xfe.ctle_r)", "v(out_p)", "v(out_n)"]
        header = " frequency " + " ".join(f"{name} {name}" for name in names)
        row = {"v(xfe.tia_out)": 5000, "v(xfe.tia_ref)": 0, "v(xfe.ctle_s)": -2800, "v(xfe.ctle_r)": 0,
               "v(out_p)": 2000, "v(out_n)": -2000}
        lines = [header] + [f" {f:e} " + " ".join(f"{row[name]} 0" for name in names) for f in FREQUENCY[:12]]
        (tmp_path / "ac_c8_v0.dat").write_text("\n".join(lines) + "\n")
        with pytest.raises(fits.FitError, match="TIA does not invert"):
            fits.section_data(tmp_path, 8, 0)


def fitted(ctle_share=0.8, compression_share=0.8, **changes):
    """Polynomials and compression limits as fit_point finds them, each misfit a share of its code's bound.

    changes ("ctle3" or "compression1" = misfit) sets a code's misfit outright.
    """
    polynomials = {code: (-0.2, -0.1, ctle_share * bound, 0.2) for code, bound in enumerate(fits.CTLE_MISFIT)}
    volts = {code: (0.8, compression_share * bound) for code, bound in enumerate(fits.COMPRESSION_MISFIT)}
    for name, misfit in changes.items():
        if name.startswith("ctle"):
            polynomials[int(name[4:])] = (-0.2, -0.1, misfit, 0.2)
        else:
            volts[int(name[11:])] = (0.8, misfit)
    return polynomials, volts


class TestMisfits:
    """A misfit past its bound: a positive figure on the bench path, a FitError on the strict one."""

    def test_clean_fit_reads_at_or_below_zero(self):
        judged = fits.misfits(*fitted())
        assert len(judged) == len(fits.CTLE_MISFIT) + len(fits.COMPRESSION_MISFIT)
        assert fits.judge_misfits(judged, strict=True) == []
        worst = fits.worst_misfit(judged)
        assert worst["excess_pct"] <= 0
        # every misfit is 80% of its own bound, so the nearest is that of the smallest bound (VGA code 7, 6%)
        assert (worst["fit"], worst["code"]) == ("compression", 7)
        assert worst["excess_pct"] == pytest.approx((0.8 - 1) * 6)

    def test_fit_at_its_bound_passes_both_paths(self):
        judged = fits.misfits(*fitted(compression1=fits.COMPRESSION_MISFIT[1]))
        assert fits.judge_misfits(judged, strict=True) == []
        assert fits.worst_misfit(judged)["excess_pct"] == 0

    def test_compression_past_its_bound_is_a_positive_figure_on_the_bench_path(self):
        # the planted CMFB fault at ss_hot: 14.1% of V at VGA code 1 against 13.5%
        judged = fits.misfits(*fitted(compression1=0.141))
        loose = fits.judge_misfits(judged, strict=False)
        assert loose == [("compression", 1, 0.141, 0.135)]
        worst = fits.worst_misfit(judged)
        assert worst["excess_pct"] == pytest.approx(0.6)
        assert (worst["fit"], worst["code"], worst["misfit"], worst["bound"]) == ("compression", 1, 0.141, 0.135)
        assert "14.1% of V at VGA code 1 (allowed 13.5%)" in worst["words"]

    def test_compression_past_its_bound_raises_on_the_strict_path(self):
        judged = fits.misfits(*fitted(compression1=0.141))
        with pytest.raises(fits.FitError, match=r"14\.1% of V at VGA code 1 \(allowed 13\.5%\)"):
            fits.judge_misfits(judged, strict=True)

    def test_ctle_polynomial_past_its_bound(self):
        judged = fits.misfits(*fitted(ctle15=0.18))
        assert fits.worst_misfit(judged)["excess_pct"] == pytest.approx(3.0)
        assert fits.judge_misfits(judged, strict=False) == [("ctle", 15, 0.18, 0.15)]
        with pytest.raises(fits.FitError, match=r"18\.0% of its rms at CTLE code 15 \(allowed 15\.0%\)"):
            fits.judge_misfits(judged, strict=True)

    def test_worst_of_both_fits_and_the_ctle_first_when_strict(self):
        judged = fits.misfits(*fitted(ctle2=0.13, compression7=0.09))
        assert [one[:2] for one in fits.judge_misfits(judged, strict=False)] == [("ctle", 2), ("compression", 7)]
        worst = fits.worst_misfit(judged)
        assert (worst["fit"], worst["code"]) == ("compression", 7)
        assert worst["excess_pct"] == pytest.approx(3.0)
        with pytest.raises(fits.FitError, match="CTLE code 2"):
            fits.judge_misfits(judged, strict=True)

    def test_default_is_strict(self):
        with pytest.raises(fits.FitError):
            fits.judge_misfits(fits.misfits(*fitted(compression_share=1.1)))

    def test_no_misfits_fails(self):
        with pytest.raises(fits.FitError):
            fits.misfits({}, {})

    @pytest.mark.parametrize("value, strict", [(None, False), ("", False), ("0", False), ("1", True)])
    def test_strict_from_the_environment(self, monkeypatch, value, strict):
        if value is None:
            monkeypatch.delenv(fits.STRICT_VARIABLE, raising=False)
        else:
            monkeypatch.setenv(fits.STRICT_VARIABLE, value)
        assert fits.strict_wanted() is strict


def noted_misfits(path):
    """(fit, code, misfit) from the notes of a fitted set, as whole percents."""
    text = Path(path).read_text()
    compression = text.split("misfit of V tanh(x / V) ", 1)[1].split("\n", 1)[0]
    ctle = text.split("rms misfit with and without it ", 1)[1].split("\n", 1)[0]
    found = [("compression", int(code), float(misfit) / 100)
             for code, misfit in (item.rstrip("%").split(": ") for item in compression.split(", "))]
    found += [("ctle", int(code), float(misfit.split("%/")[0]) / 100)
              for code, misfit in (item.split(": ") for item in ctle.split(", "))]
    return found


@pytest.mark.parametrize("case", sorted(Path("tests/cases").glob("fit_*.params")), ids=lambda path: path.stem)
def test_committed_fitted_sets_are_inside_their_bounds(case):
    # the sets that the model's tests and the training plot read came from clean fits: each misfit,
    # noted in whole percents, within its bound once rounding is allowed for
    bounds = {"ctle": fits.CTLE_MISFIT, "compression": fits.COMPRESSION_MISFIT}
    found = noted_misfits(case)
    assert len(found) == len(fits.CTLE_MISFIT) + len(fits.COMPRESSION_MISFIT)
    assert [(fit, code) for fit, code, misfit in found if misfit - 0.005 > bounds[fit][code]] == []
    assert "misfits past their bounds" not in case.read_text()


CASE = "tests/cases/fit_tt.params"


def typical():
    return params.read(CASE)


class TestParams:
    def test_reads_a_fitted_set(self):
        values = typical()
        assert values["ctle"][15]["zeros"] == [2.81199e8, 1.42411e9]
        assert values["dcoc_hz_per_ohm"]["track"] == 0.119371
        assert len(values["pi_table_ps"]) == 128
        assert values["compression_v"][0] == 0.757706 and values["compression_v"][7] == 1.19089

    def test_missing_ctle_polynomial_fails(self):
        text = "".join(line for line in open(CASE).read().splitlines(True) if not line.startswith("ctle_cube_per_v2 "))
        with pytest.raises(params.ParamsError, match="ctle_cube_per_v2"):
            params.parse(text)

    def test_ctle_polynomial_needs_every_ctle_code(self):
        text = Path(CASE).read_text().replace("ctle_cube_per_v2 16 ", "ctle_cube_per_v2 15 ")
        with pytest.raises(params.ParamsError):
            params.parse(text)

    def test_compression_needs_every_vga_code(self):
        text = Path(CASE).read_text().replace("compression_v 8 ", "compression_v 7 ")
        with pytest.raises(params.ParamsError):
            params.parse(text)

    def test_reads_the_model_benchs_set(self):
        assert len(params.read("tests/cases/model_typical.params")["slicer_offset_mv"]) == 8

    def test_writes_what_it_reads(self, tmp_path):
        values = typical()
        again = params.read(params.write(tmp_path / "again.params", values, ["a note"]))
        assert again["vga"][7] == values["vga"][7]
        assert again["slicer_offset_mv"] == values["slicer_offset_mv"]

    def test_missing_key_fails(self):
        text = "".join(line for line in open(CASE).read().splitlines(True) if not line.startswith("trim_step_mv "))
        with pytest.raises(params.ParamsError, match="trim_step_mv"):
            params.parse(text)

    def test_slice_step_is_read_and_kept(self, tmp_path):
        values = params.parse(Path(CASE).read_text().replace("slice_step_mv 5.6", "slice_step_mv 2.35"))
        assert values["slice_step_mv"] == 2.35
        assert params.read(params.write(tmp_path / "again.params", values))["slice_step_mv"] == 2.35

    @pytest.mark.parametrize("line, words", [("", "missing slice_step_mv"), ("slice_step_mv -4.7\n", "positive"),
                                             ("slice_step_mv 0\n", "positive"), ("slice_step_mv many\n", "not a number")])
    def test_slice_step_missing_or_not_positive_fails(self, line, words):
        text = "".join(line for line in open(CASE).read().splitlines(True) if not line.startswith("slice_step_mv "))
        with pytest.raises(params.ParamsError, match=words):
            params.parse(text + line)

    def test_unknown_key_fails(self):
        text = open(CASE).read() + "gain_db 3\n"
        with pytest.raises(params.ParamsError, match="unknown key"):
            params.parse(text)

    def test_short_table_fails(self):
        text = open(CASE).read().replace("slicer_skew_ps 8 0", "slicer_skew_ps 7 0")
        with pytest.raises(params.ParamsError):
            params.parse(text)

    def test_negative_gain_fails(self):
        text = open(CASE).read().replace("vga 3 1.5754", "vga 3 -1.5754")
        with pytest.raises(params.ParamsError):
            params.parse(text)


class TestModelOutput:
    def test_reads_the_figures(self):
        text = open("tests/cases/model_soak_output.txt").read()
        found = model_mode.figures(text, model_mode.TRAIN_FIGURES + model_mode.SOAK_FIGURES)
        assert found["train_time_us"] == 282.56
        assert found["soak_bits"] == 1e7
        assert found["jitter_ps_rms"] == 2.646

    def test_missing_figure_fails(self):
        text = open("tests/cases/model_soak_output.txt").read().replace("soak_errors = 0\n", "")
        with pytest.raises(model_mode.ModelError, match="soak_errors"):
            model_mode.figures(text, model_mode.SOAK_FIGURES)

    def test_garbled_figure_fails(self):
        text = open("tests/cases/model_soak_output.txt").read().replace("soak_errors = 0", "soak_errors = none")
        with pytest.raises(model_mode.ModelError):
            model_mode.figures(text, model_mode.SOAK_FIGURES)

    def test_repeated_figure_fails(self):
        text = open("tests/cases/model_soak_output.txt").read() + "soak_errors = 3\n"
        with pytest.raises(model_mode.ModelError, match="twice"):
            model_mode.figures(text, model_mode.SOAK_FIGURES)

    def test_trained_lane_keeps_its_time(self):
        text = open("tests/cases/model_soak_output.txt").read()
        results = model_mode.train_results(model_mode.figures(text, model_mode.TRAIN_FIGURES))
        assert results["train_time_us"] == 282.56

    def test_untrained_lane_has_no_train_time(self):
        # the simulator on model_typical.params with both DCOC constants negative
        text = open("tests/cases/model_untrained_output.txt").read()
        results = model_mode.train_results(model_mode.figures(text, model_mode.TRAIN_FIGURES))
        assert "train_time_us" not in results
        assert results["train_run_us"] == 66.19
        assert results["err_flags"] == 18

    def test_stimulus_follows_the_corner(self):
        settings = {"iph_pp": 50e-6, "iph_avg": 80e-6, "bit_rate": 2.5e9}
        arguments = model_mode.stimulus(settings, ["tests/cases/fit_tt.params"])
        assert arguments == ["+seed=1", "+iph_pp=5e-05", "+iph_avg=8e-05", "+bit_rate=2500000000.0"]

    def test_stimulus_missing_from_the_corner_fails(self):
        with pytest.raises(model_mode.ModelError, match="iph_avg"):
            model_mode.stimulus({"iph_pp": 100e-6, "bit_rate": 2.5e9}, [])

    def test_photocurrent_below_zero_fails(self):
        with pytest.raises(model_mode.ModelError, match="negative"):
            model_mode.stimulus({"iph_pp": 100e-6, "iph_avg": 40e-6, "bit_rate": 2.5e9}, [])

    def test_bit_rate_other_than_the_fit_fails(self):
        settings = {"iph_pp": 100e-6, "iph_avg": 70e-6, "bit_rate": 1.25e9}
        with pytest.raises(model_mode.ModelError, match="fitted at"):
            model_mode.stimulus(settings, ["tests/cases/fit_tt.params"])

    def test_points_start_at_the_corner(self):
        settings = {"temp": 27.0, "vdd": 1.8}
        assert model_mode.points(settings) == [(27.0, 1.8), (-40.0, 1.71), (-40.0, 1.89), (105.0, 1.71), (105.0, 1.89)]
        settings = {"temp": -40.0, "vdd": 1.71}
        assert len(model_mode.points(settings)) == 4


class TestTableCheck:
    def test_finds_the_largest_difference_in_either_order(self):
        from piro import pi_check
        ideal = np.arange(128) * 12.5e-12
        walked = ideal.copy()
        walked[40] += 3e-12
        walked[90] -= 1e-12
        largest, rms, code = pi_check.compare(ideal, walked)
        assert (largest, code) == (pytest.approx(3e-12), 40)
        largest, _, code = pi_check.compare(walked, ideal)
        assert (largest, code) == (pytest.approx(3e-12), 40)
        assert rms == pytest.approx(np.sqrt((9 + 1) / 128) * 1e-12)

    def test_short_table_fails(self):
        from piro import pi_check
        with pytest.raises(fits.FitError):
            pi_check.compare(np.zeros(127), np.zeros(128))
