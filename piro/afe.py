"""Afe and noise modes: the front end at the codes that training finds on the model."""

import re
import resource
import time
from pathlib import Path

import numpy as np

from . import fits, lane, measure, model_mode, spice

ROOT = Path(__file__).resolve().parent.parent
SAMPLERS = ROOT / "top" / "samplers.sp"
SLICERS = 8

MIDBAND_HZ = 1e8
AC_SWEEP = (40, 1e6, 1e10)
POLARITY_HZ = 1e7

# The noise sweep starts below the tracking DCOC corner at the highest gains (about 2 kHz)
# and ends exactly on 2.5 GHz, so ngspice's own totals and shares cover the same band.
NOISE_SWEEP = (40, 250.0, 2.5e9)

# our integral of the output spectrum against ngspice's total, and the shares' sum against the total
TOTAL_TOLERANCE = 0.02

# Noise blocks by instance path inside the deck, first match wins. The TIA's own
# devices are named as in its schematic; an extracted TIA renames them, and its
# devices then fall into tia_other.
GROUPS = (
    ("tia", r"xfe\.xtia\.xm[np]1\."),
    ("rf", r"xfe\.xtia\.xrf1\."),
    ("sink", r"xfe\.xtia\.xms1\."),
    ("dummy", r"xfe\.xtia\.x(m[np]2|rf2|ms2)\."),
    ("tia_other", r"xfe\.xtia\."),
    ("pad", r"xfe\.xpad\."),
    ("ctle", r"xfe\.xctle_[sr]\."),
    ("vga", r"xfe\.xvga_[sr][123]\."),
    ("cmfb", r"xfe\.xcmfb[123]\."),
    ("dcoc", r"xfe\.xdcoc\."),
    ("bias", r"xfe\.xbias\."),
    ("slicers", r"xsamplers\."),
)
BLOCKS = tuple(name for name, _ in GROUPS) + ("other",)
TOTAL = "onoise_total"


def step(text):
    print(text, flush=True)


# measurements
def _response(frequency, magnitude):
    frequency, magnitude = np.asarray(frequency, dtype=float), np.asarray(magnitude, dtype=float)
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or frequency.size < 3:
        raise measure.MeasureError("a response needs matching frequency and magnitude columns of three points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise measure.MeasureError("a response holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("the frequencies must be positive and rising")
    if np.any(magnitude <= 0):
        raise measure.MeasureError("a response magnitude is zero or negative")
    return frequency, magnitude


def midband(frequency, magnitude, at=MIDBAND_HZ):
    """|Z| at the midband frequency, interpolated on log frequency and log magnitude."""
    frequency, magnitude = _response(frequency, magnitude)
    if not frequency[0] <= at <= frequency[-1]:
        raise measure.MeasureError(f"the sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz misses {at:.3g} Hz")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(magnitude))))


def bandwidth(frequency, magnitude, at=MIDBAND_HZ):
    """The first frequency above the midband one where |Z| falls 3 dB below its midband value."""
    frequency, magnitude = _response(frequency, magnitude)
    level = np.log(midband(frequency, magnitude, at) / np.sqrt(2))
    logs = np.log(magnitude)
    above = np.nonzero(frequency > at)[0]
    below = above[logs[above] < level]
    if not below.size:
        raise measure.MeasureError(f"the response stays within 3 dB of its {at:.3g} Hz value up to "
                                   f"{frequency[-1]:.3g} Hz")
    k = int(below[0])
    if frequency[k - 1] < at:
        low_f, low_log = np.log(at), level + 0.5 * np.log(2)
    else:
        low_f, low_log = np.log(frequency[k - 1]), logs[k - 1]
    share = (level - low_log) / (logs[k] - low_log)
    return float(np.exp(low_f + share * (np.log(frequency[k]) - low_f)))


def check_polarity(frequency, response, at=POLARITY_HZ):
    """More light must give a positive out_p - out_n, above the DCOC corner and below the chain's phase lag."""
    frequency, response = np.asarray(frequency, dtype=float), np.asarray(response)
    if frequency.size == 0 or frequency.shape != response.shape or not np.all(np.isfinite(response)):
        raise measure.MeasureError("the polarity needs a finite response at every frequency")
    near = int(np.argmin(np.abs(np.log(frequency / at))))
    if response[near].real <= 0:
        raise measure.MeasureError(f"more light gives a negative out_p - out_n at {frequency[near]:.3g} Hz, "
                                   "against the lane's polarity")


def integrated_rms(frequency, density):
    """rms of a noise density (V/sqrt(Hz)) over the whole sweep, each segment taken as a power law.

    The power law is exact for white and 1/f noise and follows a log-spaced
    sweep closely elsewhere, as ngspice's own integration does.
    """
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise measure.MeasureError("a noise spectrum needs matching frequency and density columns")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise measure.MeasureError("a noise spectrum holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("the frequencies must be positive and rising")
    if np.any(density < 0):
        raise measure.MeasureError("a noise density is negative")
    power = density ** 2
    total = 0.0
    for k in range(frequency.size - 1):
        f1, f2, p1, p2 = frequency[k], frequency[k + 1], power[k], power[k + 1]
        if p1 == 0 or p2 == 0:
            total += 0.5 * (p1 + p2) * (f2 - f1)
            continue
        exponent = np.log(p2 / p1) / np.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += p1 * f1 * np.log(f2 / f1)
        else:
            total += p1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return float(np.sqrt(total))


def read_totals(path):
    """{name: value} of ngspice's integrated noise, one 'name = value' line each, output totals only."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path} was not written")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if match is None:
            raise measure.MeasureError(f"{path} holds a line that is not 'name = value': {line.strip()!r}")
        name, value = match.groups()
        if not name.startswith(TOTAL):
            continue
        try:
            found[name] = float(value)
        except ValueError:
            raise measure.MeasureError(f"{path}: {name} = {value} is not a number") from None
        if not np.isfinite(found[name]) or found[name] < 0:
            raise measure.MeasureError(f"{path}: {name} = {value} is not a noise voltage")
    if TOTAL not in found:
        raise measure.MeasureError(f"{path} holds no {TOTAL}")
    return found


def device_path(name):
    """Instance path of a device's total ('onoise_total.m.xfe.xtia.xmn1.m...' gives 'xfe.xtia.xmn1.m...')."""
    rest = name[len(TOTAL) + 1:]
    parts = rest.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    return ".".join(parts)


def noise_shares(totals):
    """Share of the output noise power of each block, in percent, from ngspice's per-device totals.

    ngspice lists each device's total and then each of its generators under the
    device's name with a suffix, so a name that extends another by '.' or '_' is
    a generator and is left out.
    """
    names = set(totals) - {TOTAL}
    devices = [name for name in names
               if not any(name[:k] in names for k, char in enumerate(name) if char in "._" and k > len(TOTAL))]
    if not devices:
        raise measure.MeasureError("ngspice gave no device totals (is the summary count of the noise line set?)")
    whole = totals[TOTAL] ** 2
    if whole <= 0:
        raise measure.MeasureError("the output noise is zero")
    power = dict.fromkeys(BLOCKS, 0.0)
    for name in devices:
        path = device_path(name)
        block = next((block for block, pattern in GROUPS if re.match(pattern, path)), "other")
        power[block] += totals[name] ** 2
    summed = sum(power.values())
    if abs(summed / whole - 1) > TOTAL_TOLERANCE:
        raise measure.MeasureError(f"the devices' noise adds up to {summed / whole:.1%} of ngspice's total")
    return {block: 100 * value / whole for block, value in power.items()}


# decks
class FrontEnd:
    """The front end at trained codes, loaded by the eight slicers in precharge, with the DCOC loop closed."""

    def __init__(self, settings, folder, codes):
        self.point = fits.Point(settings, folder, settings["temp"], settings["vdd"])
        self.codes = codes
        self.folder = self.point.folder

    def samplers(self):
        """The samplers level with clocks and cal low, the trained trims and the trained slice level on
        both DACs, as the lane drives them."""
        trims = []
        for code in self.codes["trims"]:
            trims += ["vdd" if line == "hi" else "0" for line in lane.Lane.trim_lines(code)]
        slices = ["vdd" if line == "hi" else "0" for line in lane.Lane.slice_lines(self.codes["slice_level"])] * 2
        outputs = [f"q{slicer}" for slicer in range(SLICERS)]
        return [f'.include "{SAMPLERS}"',
                f"xsamplers out_p out_n {' '.join(['0'] * SLICERS)} 0 vcm {' '.join(outputs)} {' '.join(trims)} "
                f"{' '.join(slices)} vdd 0 samplers"]

    def settings_lines(self):
        fast = self.point.level(self.codes["fast"])
        return [*self.point.set_codes(self.codes["ctle"], self.codes["vga"]), f"alter vfast dc = {fast}"]

    def hold(self):
        """Every node's voltage at the DCOC loop's balance, at the trained codes and setting."""
        gate = self.point.balance()
        name = "balance_trained"
        lines = self.point.frontend_deck([*self.samplers(), f"vhold xfe.dcoc_gate 0 {gate:.6g}"], [
            ".control", *self.settings_lines(), "op", f"wrnodev {name}.ic", ".endc"])
        self.point.run(name, ("frontend",), lines)
        path = self.folder / f"{name}.ic"
        if not path.is_file():
            raise fits.FitError(f"the held front end wrote no {path.name}")
        found = [".nodeset" + line[3:] for line in path.read_text().splitlines() if line.startswith(".ic ")]
        if not any("v(xfe.dcoc_gate)" in line for line in found):
            raise fits.FitError(f"{path.name} holds no voltage of the DCOC gate")
        return found

    def measure(self, noise):
        """Transimpedance and bandwidth from an ac run, and with noise set the output noise and its shares."""
        points, start, stop = AC_SWEEP
        control = [".control", "set wr_singlescale", "set wr_vecnames", *self.settings_lines(),
                   f"ac dec {points} {start:g} {stop:g}", "wrdata afe_ac.dat v(out_p) v(out_n)"]
        if noise:
            points, start, stop = NOISE_SWEEP
            control += [f"noise v(out_p, out_n) iph dec {points} {start:g} {stop:g} 1",
                        "setplot noise1", "wrdata noise_spectrum.dat onoise_spectrum",
                        "setplot noise2", "print all > noise_totals.txt"]
        control.append(".endc")
        name = "noise" if noise else "afe"
        self.point.run(name, ("frontend",), self.point.frontend_deck([*self.samplers(), *self.hold()], control))

        frequency, nodes = fits.read_complex(self.folder / "afe_ac.dat")
        response = nodes["v(out_p)"] - nodes["v(out_n)"]
        check_polarity(frequency, response)
        magnitude = np.abs(response)
        ohms = midband(frequency, magnitude)
        found = {"transimpedance_dbohm": 20 * np.log10(ohms), "bandwidth_ghz": bandwidth(frequency, magnitude) / 1e9}
        found["peaking_db"] = max(0.0, 20 * np.log10(np.max(magnitude[frequency > MIDBAND_HZ]) / ohms))
        if not noise:
            return found

        frequency, columns = fits.read_table(self.folder / "noise_spectrum.dat")
        if "onoise_spectrum" not in columns:
            raise measure.MeasureError("noise_spectrum.dat holds no onoise_spectrum")
        if not np.isclose(frequency[-1], NOISE_SWEEP[2], rtol=1e-6):
            raise measure.MeasureError(f"the noise sweep ends at {frequency[-1]:.4g} Hz, not {NOISE_SWEEP[2]:g} Hz")
        rms = integrated_rms(frequency, columns["onoise_spectrum"])
        totals = read_totals(self.folder / "noise_totals.txt")
        if abs(rms / totals[TOTAL] - 1) > TOTAL_TOLERANCE:
            raise measure.MeasureError(f"the integrated spectrum ({rms * 1e3:.4g} mV rms) and ngspice's total "
                                       f"({totals[TOTAL] * 1e3:.4g} mV rms) disagree")
        found["output_noise_mv_rms"] = rms * 1e3
        found["input_noise_ua"] = rms / ohms * 1e6
        for block, share in noise_shares(totals).items():
            found[f"noise_share_{block}_pct"] = share
        return found


def run(noise):
    settings = spice.corner()
    started = time.time()
    mode = "noise" if noise else "afe"
    step(f"{mode} at {settings['corner']}, {settings['temp']:g} C, {settings['vdd']:g} V: front end on the corner's "
         "netlists at the codes trained on the model")
    codes, model = model_mode.trained_codes(settings, settings["dir"], 0.0)

    bench = FrontEnd(settings, Path(settings["dir"]) / mode, codes)
    step(f"front end at CTLE {codes['ctle']}, VGA {codes['vga']}, DCOC {'fast' if codes['fast'] else 'tracking'}, "
         "eight slicers in precharge as its load" + (", ac and noise" if noise else ", ac"))
    results = bench.measure(noise)
    step("deck CPU seconds: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in bench.point.seconds.items()))

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    results |= {"ctle_code": codes["ctle"], "vga_code": codes["vga"], "dcoc_fast": codes["fast"],
                "fit_cpu_seconds": model["fit_cpu_seconds"],
                model_mode.MISFIT_FIGURE: model[model_mode.MISFIT_FIGURE],
                "cpu_seconds": children.ru_utime + children.ru_stime + time.process_time(),
                "wall_seconds": time.time() - started}
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


def afe_main():
    return run(noise=False)


def noise_main():
    return run(noise=True)
