"""Model mode: fits at the corner and at both ends of temperature and supply, then training and the soak."""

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


def run_model(files, mode, folder):
    """One run of the simulator; its output goes to a log in folder and is returned."""
    log = Path(folder) / f"model_{mode}.log"
    command = [str(simulator()), f"+params={','.join(str(path) for path in files)}", f"+mode={mode}"]
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text()
    if done.returncode:
        raise ModelError(f"{' '.join(command)} exited with {done.returncode}; see {log}")
    return output


def main():
    settings = spice.corner()
    folder = Path(settings["dir"])
    started = time.time()
    files = []
    for temp, vdd in points(settings):
        print(f"fit at {settings['corner']}, {temp:g} C, {vdd:g} V", flush=True)
        path = fits.fit_point(settings, folder / f"fit_{temp:g}c_{vdd:g}v".replace("-", "m"), temp, vdd,
                              files[0] if files else None)
        params.read(path)
        files.append(Path(shutil.copy(path, folder / path.name)))

    print(f"training on the model at {settings['corner']}'s own point", flush=True)
    train = run_model(files[:1], "train", folder)
    trained = figures(train, TRAIN_FIGURES)
    print(f"soak on the model over {len(files)} points of temperature and supply", flush=True)
    soak = run_model(files, "soak", folder)
    soaked = figures(soak, SOAK_FIGURES)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = children.ru_utime + children.ru_stime + time.process_time()
    results = {name: trained[name] for name in TRAIN_FIGURES} | {name: soaked[name] for name in SOAK_FIGURES}
    results["fit_points"] = len(files)
    results["cpu_minutes"] = cpu / 60
    results["wall_minutes"] = (time.time() - started) / 60
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0
