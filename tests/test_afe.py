from pathlib import Path

import numpy as np
import pytest

from piro import afe, measure

FREQUENCY = np.geomspace(1e6, 1e10, 161)
CASES = Path(__file__).parent / "cases"


def single_pole(ohms, pole, frequency=FREQUENCY):
    return np.abs(ohms / (1 + 1j * frequency / pole))


# midband and bandwidth
def test_midband_of_a_single_pole():
    magnitude = single_pole(1000.0, 500e6)
    assert afe.midband(FREQUENCY, magnitude) == pytest.approx(1000.0 / np.sqrt(1.04), rel=1e-3)
    assert 20 * np.log10(afe.midband(FREQUENCY, single_pole(2000.0, 10e9))) == pytest.approx(66.02, abs=0.01)


def test_bandwidth_is_taken_against_the_100_mhz_value():
    # against 100 MHz the 500 MHz pole gives 519.6 MHz; against DC it would give 500 MHz
    assert afe.bandwidth(FREQUENCY, single_pole(1000.0, 500e6)) == pytest.approx(500e6 * np.sqrt(1.08), rel=2e-3)
    assert afe.bandwidth(FREQUENCY, single_pole(1000.0, 2e9)) == pytest.approx(2e9 * np.sqrt(1.005), rel=2e-3)


def test_bandwidth_ignores_the_dcoc_high_pass_and_takes_the_first_fall():
    # flat from 1 MHz, a dip to -6 dB at 1 GHz, peaking at 2 GHz and the last fall above 4 GHz
    corners = np.log([1e6, 7e8, 1e9, 2e9, 4e9, 1e10])
    shape = np.interp(np.log(FREQUENCY), corners, np.log([1.0, 1.0, 0.5, 1.2, 1.0, 0.1]))
    high_pass = np.abs(1j * FREQUENCY / 1e6 / (1 + 1j * FREQUENCY / 1e6))
    magnitude = 1000.0 * high_pass * np.exp(shape)
    found = afe.bandwidth(FREQUENCY, magnitude)
    assert 7e8 < found < 1e9
    level = np.log(afe.midband(FREQUENCY, magnitude) / np.sqrt(2))
    assert np.interp(np.log(found), np.log(FREQUENCY), np.log(magnitude)) == pytest.approx(level, abs=0.01)


def test_bandwidth_without_a_fall_fails():
    with pytest.raises(measure.MeasureError):
        afe.bandwidth(FREQUENCY, single_pole(1000.0, 50e9))


@pytest.mark.parametrize("change", ["nan", "negative", "falling", "short"])
def test_garbled_response_fails(change):
    frequency, magnitude = FREQUENCY.copy(), single_pole(1000.0, 2e9)
    if change == "nan":
        magnitude[40] = np.nan
    elif change == "negative":
        magnitude[40] = -1.0
    elif change == "falling":
        frequency[40], frequency[41] = frequency[41], frequency[40]
    else:
        frequency, magnitude = frequency[:2], magnitude[:2]
    with pytest.raises(measure.MeasureError):
        afe.midband(frequency, magnitude)


def test_midband_outside_the_sweep_fails():
    with pytest.raises(measure.MeasureError):
        afe.midband(FREQUENCY[FREQUENCY > 2e8], single_pole(1000.0, 2e9, FREQUENCY[FREQUENCY > 2e8]))


def test_polarity_of_more_light():
    response = 1000.0 / (1 + 1j * FREQUENCY / 2e9)
    afe.check_polarity(FREQUENCY, response)
    with pytest.raises(measure.MeasureError):
        afe.check_polarity(FREQUENCY, -response)


# noise
def test_white_noise_integrates_to_density_times_root_bandwidth():
    frequency = np.geomspace(2.5e3, 2.5e9, 241)
    rms = afe.integrated_rms(frequency, np.full(frequency.size, 10e-9))
    assert rms == pytest.approx(10e-9 * np.sqrt(2.5e9 - 2.5e3), rel=1e-9)


def test_flicker_noise_integrates_to_a_logarithm():
    frequency = np.geomspace(1e3, 1e9, 121)
    rms = afe.integrated_rms(frequency, np.sqrt(1e-12 / frequency))
    assert rms == pytest.approx(np.sqrt(1e-12 * np.log(1e6)), rel=1e-9)


def test_input_noise_of_a_known_spectrum():
    # 20 pA/sqrt(Hz) into 2 kohm is 40 nV/sqrt(Hz), 2 mV rms to 2.5 GHz, so 1 uA at the input
    frequency = np.geomspace(2.5e3, 2.5e9, 241)
    density = np.full(frequency.size, 20e-12 * 2000.0)
    assert afe.integrated_rms(frequency, density) / 2000.0 * 1e6 == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("change", ["nan", "negative", "falling"])
def test_garbled_spectrum_fails(change):
    frequency, density = np.geomspace(1e3, 1e9, 61), np.full(61, 1e-8)
    if change == "nan":
        density[5] = np.nan
    elif change == "negative":
        density[5] = -1e-8
    else:
        frequency[5] = frequency[4]
    with pytest.raises(measure.MeasureError):
        afe.integrated_rms(frequency, density)


def test_totals_and_shares_from_ngspice():
    totals = afe.read_totals(CASES / "afe_noise_totals.txt")
    shares = afe.noise_shares(totals)
    assert set(shares) == set(afe.BLOCKS)
    assert sum(shares.values()) == pytest.approx(100.0, abs=0.01)
    assert shares["tia"] == pytest.approx(100 * (3e-4 ** 2 + 1e-4 ** 2) / 5e-4 ** 2, rel=1e-6)
    assert shares["rf"] == pytest.approx(100 * 2e-4 ** 2 / 5e-4 ** 2, rel=1e-6)
    assert shares["dummy"] == pytest.approx(100 * 2e-4 ** 2 / 5e-4 ** 2, rel=1e-6)
    assert shares["slicers"] == pytest.approx(100 * 1e-4 ** 2 / 5e-4 ** 2, rel=1e-6)
    assert shares["other"] == pytest.approx(100 * 1e-4 ** 2 / 5e-4 ** 2, rel=1e-6)
    assert shares["sink"] == 0.0


def test_shares_that_miss_the_total_fail():
    totals = afe.read_totals(CASES / "afe_noise_totals.txt")
    totals["onoise_total"] *= 1.5
    with pytest.raises(measure.MeasureError):
        afe.noise_shares(totals)


def test_missing_or_garbled_totals_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        afe.read_totals(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("onoise_total = 5.0e-04\nonoise_total_rbond = nan\n")
    with pytest.raises(measure.MeasureError):
        afe.read_totals(garbled)
    garbled.write_text("onoise_total_rbond = 1e-4\n")
    with pytest.raises(measure.MeasureError):
        afe.read_totals(garbled)
    garbled.write_text("onoise_total 5.0e-04\n")
    with pytest.raises(measure.MeasureError):
        afe.read_totals(garbled)


# the mode's figures: the fit's worst misfit against its bound is printed beside the rows
@pytest.mark.parametrize("noise", [False, True])
def test_mode_prints_the_fits_misfit_beside_its_rows(tmp_path, monkeypatch, capsys, noise):
    codes = {"ctle": 11, "vga": 5, "fast": 0, "data": 21, "edge": 6, "trims": [32] * 8}

    class FrontEnd:
        def __init__(self, settings, folder, given):
            assert given == codes
            self.point = type("Point", (), {"seconds": {"afe": 2.8}})()

        def measure(self, with_noise):
            assert with_noise is noise
            return {"transimpedance_dbohm": 59.3693, "bandwidth_ghz": 1.48522}

    # a fit past its bound, as on the planted CMFB fault at ss_hot (14.5% of V at VGA code 7 against 6%)
    model = {"fit_cpu_seconds": 105.7, afe.model_mode.MISFIT_FIGURE: 8.47618}
    monkeypatch.setattr(afe.spice, "corner", lambda: {"corner": "ss_hot", "temp": 105.0, "vdd": 1.71,
                                                      "dir": str(tmp_path)})
    monkeypatch.setattr(afe.model_mode, "trained_codes", lambda settings, folder, start: (codes, model))
    monkeypatch.setattr(afe, "FrontEnd", FrontEnd)
    assert afe.run(noise) == 0
    printed = capsys.readouterr().out
    assert "transimpedance_dbohm = 59.3693\n" in printed and "bandwidth_ghz = 1.48522\n" in printed
    assert "fit_misfit_excess_pct = 8.47618\n" in printed
