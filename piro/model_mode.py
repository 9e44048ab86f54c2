"""Model mode: a fit and bring-up at the corner's own point, then fits at both ends of temperature and supply and the soak."""

import json
import math
import re
import resource
import shutil
import subprocess
import time
from pathlib import Path

from . import fits, params, spice

ROOT = Path(__file__).resolve().parent.parent
SIMULATOR = ROOT / "build" / "model" / "piro_sim"
TEMPERATURES = (-40.0, 105.0)
SUPPLIES = (1.71, 1.89)
TRAIN_FIGURES = ("train_time_us", "trained", "lock", "err_flags")
SOAK_FIGURES = ("soak_errors", "soak_retrains", "soak_bits", "noise_mv_rms", "jitter_ps_rms")
FIGURE = re.compile(r"^\s*(\w+)\s+=\s+(\S+)\s*$")
STIMULUS = ("iph_pp", "iph_avg", "bit_rate")
SEED = 1
# what a bench that fits prints as its worst misfit against its bound, in points of percent
MISFIT_FIGURE = "fit_misfit_excess_pct"
SLICERS = 8
DATA_SLICERS = 4
SLICER_LEVELS = ("lowest_one_mv", "highest_zero_mv", "mean_mv", "threshold_mv")
# what the simulator's lane mode prints: the settled codes, the trims, the slice level and the model's eye
SETTLED = ("ctle_code", "vga_code", "dcoc_fast", "settled_data_code", "settled_edge_code", "settled_code_span",
           *[f"trim{slicer}" for slicer in range(SLICERS)], "slice_level", "model_eye_height_mv", "model_sampling_ps",
           *[f"model_d{slicer}_{name}" for slicer in range(DATA_SLICERS) for name in SLICER_LEVELS],
           "err_flags", "select_faults", "line_faults")


class ModelError(RuntimeError):
    """The model could not be built, run or read."""


def points(settings):
    """The corner's own point first, then the four ends of temperature and supply."""
    found = [(settings["temp"], settings["vdd"])]
    for temp in TEMPERATURES:
        for vdd in SUPPLIES:
            if (temp, vdd) not in found:
                found.append((temp, vdd))
    return found


def figures(text, wanted):
    """{name: value} of the simulator's 'name = value' lines; each wanted name must appear exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise ModelError(f"the simulator printed {name} twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ModelError(f"the simulator printed {name} = {value}, which is not a number") from None
    missing = [name for name in wanted if name not in found]
    if missing:
        raise ModelError(f"the simulator printed no {', '.join(missing)}")
    return found


def simulator():
    if not SIMULATOR.is_file():
        built = subprocess.run(["make", "model"], cwd=ROOT, capture_output=True, text=True)
        if built.returncode or not SIMULATOR.is_file():
            tail = (built.stdout + built.stderr).strip().splitlines()[-3:]
            raise ModelError("make model failed: " + " | ".join(tail))
    return SIMULATOR


def stimulus(settings, files):
    """The corner's photocurrent and bit rate, and the fixed seed, as the simulator's plusargs.

    The simulator falls back to its own defaults for a plusarg it isn't given, so
    every value must be usable here, and every parameter file must have been
    fitted at the corner's bit rate, since its clock table is in ps.
    """
    arguments = [f"+seed={SEED}"]
    for name in STIMULUS:
        value = settings.get(name)
        if not isinstance(value, float) or not math.isfinite(value) or value <= 0:
            raise ModelError(f"the corner gives no usable {name} ({value!r}) for the model")
        arguments.append(f"+{name}={value!r}")
    if settings["iph_avg"] < settings["iph_pp"] / 2:
        raise ModelError(f"iph_avg {settings['iph_avg']:g} A is below half of iph_pp {settings['iph_pp']:g} A, "
                         "so the photocurrent would go negative")
    for path in files:
        fitted = params.read(path)["bit_rate"]
        if not math.isclose(fitted, settings["bit_rate"], rel_tol=1e-9):
            raise ModelError(f"{path} was fitted at {fitted:g} b/s, not at the corner's {settings['bit_rate']:g} b/s")
    return arguments


def run_model(files, mode, folder, arguments):
    """One run of the simulator; its output goes to a log in folder and is returned."""
    log = Path(folder) / f"model_{mode}.log"
    command = [str(simulator()), f"+params={','.join(str(path) for path in files)}", f"+mode={mode}", *arguments]
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text()
    if done.returncode:
        errors = [line.strip() for line in output.splitlines() if line.startswith("error:")]
        reason = f" ({errors[-1]})" if errors else ""
        raise ModelError(f"{' '.join(command)} exited with {done.returncode}{reason}; see {log}")
    return output


def train_results(trained):
    """The training figures to print; a lane that never trained gets no train_time_us.

    The simulator's figure is then only how long bring-up ran before the sequencer
    gave up, which can be well inside the row, so it is printed as train_run_us. The
    soak needs a trained lane and is left out, so the train time and soak rows fail
    for want of a figure.
    """
    results = {name: trained[name] for name in TRAIN_FIGURES}
    if trained["trained"] != 1:
        results["train_run_us"] = results.pop("train_time_us")
    return results


def fit_record(path):
    """What fit_point keeps beside a parameter file: CPU seconds, misfits and the rest."""
    return json.loads(Path(path).with_suffix(".json").read_text())


def misfit_line(misfit, where):
    """A line that names the worst misfit of a fit against its bound; it holds no ' = ', so it is no figure."""
    state = "past its bound" if misfit["excess_pct"] > 0 else "within its bound"
    return f"worst misfit of the fit {where}: {misfit['words']}, {misfit['excess_pct']:+.2f} points, {state}"


def slice_level(value):
    """The slice level as the lane mode prints it: a whole number from -32 to 31."""
    if not float(value).is_integer() or not -32 <= value <= 31:
        raise ModelError(f"the simulator printed slice_level = {value:g}, not a whole number from -32 to 31")
    return int(value)


def trained_codes(settings, folder, start_ps):
    """Fit the model at the corner's own point, train it from reset with the logic and the training code,
    and let the CDR settle at 0 ppm with the first bit start_ps after ck0's edge.

    Returns the settled codes and trims, and the lane mode's figures with the fit's CPU seconds, the
    slicer thresholds that the fit characterised on transistors and its worst misfit against its
    bound (MISFIT_FIGURE, positive when a misfit passes its bound, which stops only a strict fit:
    see fits.strict_wanted).
    """
    folder = Path(folder)
    print(f"model fit at {settings['corner']}, {settings['temp']:g} C, {settings['vdd']:g} V, "
          f"{settings['bit_rate'] / 1e9:g} Gb/s", flush=True)
    path = fits.fit_point(settings, folder / "fit_model", settings["temp"], settings["vdd"],
                          strict=fits.strict_wanted())
    record = fit_record(path)
    cpu = record["cpu_seconds"]
    print(f"model fit: {cpu:.0f} s of CPU, {path.name}", flush=True)
    print(misfit_line(record["misfit"], f"at {settings['temp']:g} C, {settings['vdd']:g} V"), flush=True)

    arguments = stimulus(settings, [path]) + [f"+data_start_ps={start_ps:.6f}"]
    print(f"training from reset on the model, then the first bit {start_ps:.1f} ps after ck0 at 0 ppm", flush=True)
    found = figures(run_model([path], "lane", folder, arguments), SETTLED)
    for name in ("err_flags", "select_faults", "line_faults"):
        if found[name]:
            raise ModelError(f"the model's lane run ended with {name} {found[name]:g}")
    codes = {"ctle": int(found["ctle_code"]), "vga": int(found["vga_code"]), "fast": int(found["dcoc_fast"]),
             "data": int(found["settled_data_code"]), "edge": int(found["settled_edge_code"]),
             "trims": [int(found[f"trim{slicer}"]) for slicer in range(SLICERS)],
             "slice_level": slice_level(found["slice_level"])}
    print(f"trained codes: CTLE {codes['ctle']}, VGA {codes['vga']}, DCOC {'fast' if codes['fast'] else 'tracking'}, "
          f"data {codes['data']}, edge {codes['edge']} (settled within {found['settled_code_span']:g} steps), "
          f"trims {codes['trims']}, slice level {codes['slice_level']:+d}", flush=True)
    found["fit_cpu_seconds"] = cpu
    found["fit_slicer_thresholds_mv"] = record.get("slicer_thresholds_mv")
    found["fit_slicer_slice_thresholds_mv"] = record.get("slicer_slice_thresholds_mv")
    found[MISFIT_FIGURE] = record["misfit"]["excess_pct"]
    return codes, found


def fit(settings, folder, temp, vdd, reference=None):
    """One point's parameter file, fitted in its own folder and copied into the corner's folder.

    Returns the copy and the fit's worst misfit against its bound (as fits.worst_misfit gives it).
    """
    print(f"fit at {settings['corner']}, {temp:g} C, {vdd:g} V", flush=True)
    path = fits.fit_point(settings, folder / f"fit_{temp:g}c_{vdd:g}v".replace("-", "m"), temp, vdd, reference,
                          strict=fits.strict_wanted())
    params.read(path)
    misfit = fit_record(path)["misfit"] | {"point": f"{temp:g} C, {vdd:g} V"}
    print(misfit_line(misfit, f"at {misfit['point']}"), flush=True)
    return Path(shutil.copy(path, folder / path.name)), misfit


def main():
    settings = spice.corner()
    folder = Path(settings["dir"])
    started = time.time()
    own, *drift = points(settings)

    # bring-up at the corner's own point first, so a lane that can't train costs one fit
    path, misfit = fit(settings, folder, *own)
    files, misfits = [path], [misfit]
    print(f"training from reset on the model at {settings['corner']}'s own point", flush=True)
    results = train_results(figures(run_model(files, "train", folder, stimulus(settings, files)), TRAIN_FIGURES))

    if "train_time_us" in results:
        for temp, vdd in drift:
            path, misfit = fit(settings, folder, temp, vdd, files[0])
            files.append(path)
            misfits.append(misfit)
        print(f"soak on the model over {len(files)} points of temperature and supply", flush=True)
        soaked = figures(run_model(files, "soak", folder, stimulus(settings, files)), SOAK_FIGURES)
        results |= {name: soaked[name] for name in SOAK_FIGURES}
    else:
        print(f"the lane did not train (err_flags {results['err_flags']:g}), so it has no train time "
              "and neither the drift fits nor the soak were run", flush=True)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = children.ru_utime + children.ru_stime + time.process_time()
    results["fit_points"] = len(files)
    worst = max(misfits, key=lambda misfit: misfit["excess_pct"])
    print(misfit_line(worst, f"over the {len(files)} points, at {worst['point']}"), flush=True)
    results[MISFIT_FIGURE] = worst["excess_pct"]
    results["cpu_minutes"] = cpu / 60
    results["wall_minutes"] = (time.time() - started) / 60
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0
