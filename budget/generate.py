"""python3 -m budget.generate RUN REVISION [FOLDER]: the figures files from a whole sign-off run."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import figures

CORNERS = {
    "tt": ("tt", 1.80, 27, ""),
    "ss_hot": ("ss", 1.71, 105, ", high R and C"),
    "ss_cold": ("ss", 1.71, -40, ", high R and C"),
}
FIGURE = re.compile(r"^\s*(\w+)\s+=\s+(\S+)\s*$")
STEPS = 128
TIA_NOISE = ("tia", "rf", "sink", "dummy", "tia_other", "pad")

# Figures that no bench of the run measures, each with where it comes from. The DCOC amplifier's
# offsets and the half-period error come from block benches that the sign-off run doesn't hold.
DOCUMENTED = {
    "tt": {"dcoc_offset_mv": (1.0, "signoff sim signoff/piro.toml dcoc_amp --corner tt, offset_track_mv, schematic, "
                                    "documented at 0ef2bd3"),
           "half_period_error_ps": (0.1, "signoff sim signoff/piro.toml pi_linearity --corner tt, schematic, "
                                         "documented at 7f83ddb")},
    "ss_hot": {"dcoc_offset_mv": (2.0, "bound given by the front-end document, dcoc_amp run at tt and ss_cold only, "
                                        "schematic"),
               "half_period_error_ps": (2.5, "signoff sim signoff/piro.toml pi_linearity --corner ss_cold, schematic, "
                                             "documented at 7f83ddb, not run at ss_hot")},
    "ss_cold": {"dcoc_offset_mv": (1.0, "signoff sim signoff/piro.toml dcoc_amp --corner ss_cold, offset_track_mv, "
                                         "schematic, documented at 0ef2bd3"),
                "half_period_error_ps": (2.5, "signoff sim signoff/piro.toml pi_linearity --corner ss_cold, "
                                              "schematic, documented at 7f83ddb")},
}
COMMON = {
    "slicer_noise_mv_rms": (1, "assumed as in the model, not simulated (ngspice devices are silent in transient)"),
    "dcoc_offset_sigma_mv": (2.4, "signoff sim signoff/piro.toml dcoc_amp --corner tt --samples 20, schematic, "
                                  "documented at 7f83ddb, the tt figure at every corner"),
    "baseline_wander_pct": (6, "assumed, the tracking setting's bound for PRBS31 in design review R8, not simulated"),
    "pi_skew_ps": (20, "assumed, the architecture's budget; clocking_skew has no mismatch run"),
    "slicer_aperture_ps": (20, "assumed, the architecture's budget, not simulated"),
    "jitter_ps_rms": (2.65, "assumed, seven stages of 1 ps rms as in the model, not simulated"),
    "cdr_latency_words": (3, "logic document, section Loop latency, counted from the RTL"),
    "kp_log2": (0, "CDR register reset value, which training keeps"),
    "ki_log2": (6, "CDR register reset value, which training keeps"),
    "transition_density": (0.5, "PRBS7 and PRBS31"),
    "target_ber": ("1e-12", "error ratio at which the margins are taken"),
}


class RunError(ValueError):
    """A run folder that lacks a bench's log or figure."""


def printed(path):
    """The 'name = number' lines of one log."""
    if not path.is_file():
        raise RunError(f"{path} was not written")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def needed(found, names, path):
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{path} holds no {', '.join(missing)}")
    return [found[name] for name in names]


def point_name(corner):
    _, vdd, temp, _ = CORNERS[corner]
    return f"{corner}_{temp:g}c_{vdd:g}v".replace("-", "m")


def inl_pp_ps(table_ps, period_ps):
    """Peak-to-peak deviation of the interpolator's step table from the ideal line through code 0."""
    table = np.asarray(table_ps, dtype=float)
    if table.shape != (STEPS,) or not np.all(np.isfinite(table)):
        raise RunError(f"an interpolator table needs {STEPS} finite entries")
    deviation = table - np.arange(STEPS) * period_ps / STEPS
    return float(deviation.max() - deviation.min())


def pi_table(path):
    if not path.is_file():
        raise RunError(f"{path} was not written")
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] == "pi_table_ps":
            if len(words) < 2 or int(words[1]) != len(words) - 2:
                raise RunError(f"{path}: pi_table_ps has a count that does not match its entries")
            return [float(word) for word in words[2:]]
    raise RunError(f"{path} holds no pi_table_ps")


def corner_figures(run, corner, revision):
    """Every figure of one corner with the run that gave it."""
    spec = run / "spec"
    lane_log = spec / "lane" / corner / "command.log"
    noise_logs = sorted(spec.glob(f"noise/{corner}_temp_105*/command.log"))
    if len(noise_logs) != 1:
        raise RunError(f"{spec / 'noise'} holds {len(noise_logs)} runs at {corner} and 105 C, not one")
    noise_log = noise_logs[0]
    model_folder = spec / "model" / corner
    extracted = f"at {revision}, extracted TIA"
    values = {}

    height, width, offset, ctle, vga, bits = needed(printed(lane_log), (
        "eye_height_mv", "eye_width_ui", "sampling_minus_centre_ps", "ctle_code", "vga_code", "bits_checked"), lane_log)
    lane = f"signoff run signoff/piro.toml, lane bench at {corner} {extracted}, {bits:.0f} bits, CTLE {ctle:.0f} / VGA {vga:.0f}"
    values["eye_height_mv"] = (height, lane)
    values["eye_width_ui"] = (width, "same lane run")
    values["sampling_offset_ps"] = (offset, "same lane run, sampling_minus_centre_ps")

    found = printed(noise_log)
    names = ["transimpedance_dbohm", "output_noise_mv_rms", "ctle_code", "vga_code"]
    names += [f"noise_share_{block}_pct" for block in (*TIA_NOISE, "ctle", "vga", "cmfb")]
    transimpedance, noise, ctle, vga, *shares = needed(found, names, noise_log)
    values["transimpedance_dbohm"] = (transimpedance, f"signoff run signoff/piro.toml, noise bench at {corner} and "
                                                      f"105 C {extracted}, CTLE {ctle:.0f} / VGA {vga:.0f}")
    values["front_noise_mv_rms"] = (noise, "same noise run, output_noise_mv_rms to 2.5 GHz")
    values["noise_share_tia_pct"] = (sum(shares[:len(TIA_NOISE)]), "same noise run, the extracted TIA with RF, sink, "
                                                                    "dummy and the pad")
    for block, share in zip(("ctle", "vga", "cmfb"), shares[len(TIA_NOISE):]):
        values[f"noise_share_{block}_pct"] = (share, "same noise run")

    samples = sorted(spec.glob(f"slicer/{corner}_sample_*/run.log"))
    if not samples:
        raise RunError(f"{spec / 'slicer'} holds no mismatch sample at {corner}")
    residual = [abs(needed(printed(path), ("residual_offset_mv",), path)[0]) for path in samples]
    values["slicer_offset_mv"] = (max(residual), f"signoff run signoff/piro.toml, slicer bench at {corner} at "
                                                 f"{revision}, schematic, worst of {len(samples)} mismatch samples")

    # the simulator's own log keeps the soak's count whole, where the bench rounds it to six digits
    soak_log = model_folder / "model_soak.log"
    noise, jitter, soak_bits, soak_errors, slicer_noise, early, late = needed(printed(soak_log), (
        "noise_mv_rms", "jitter_ps_rms", "soak_bits", "soak_errors", "slicer_noise_mv_rms", "end_early_steps",
        "end_late_steps"), soak_log)
    model = f"signoff run signoff/piro.toml, model bench at {corner} at {revision}"
    values["model_noise_mv_rms"] = (noise, f"{model}, largest along the soak's sweep")
    values["model_slicer_noise_mv_rms"] = (slicer_noise, "same model run, assumed")
    values["model_jitter_ps_rms"] = (jitter, "same model run, assumed")
    values["model_soak_bits"] = (soak_bits, "same model run, PRBS31 soak")
    values["model_soak_errors"] = (soak_errors, "same model run")
    values["model_end_early_steps"] = (early, "same model run, end_early_steps")
    values["model_end_late_steps"] = (late, "same model run, end_late_steps")

    params = model_folder / f"{point_name(corner)}.params"
    bit_rate = 2.5e9
    values["pi_inl_pp_ps"] = (inl_pp_ps(pi_table(params), 4e12 / bit_rate),
                              f"pi_table_ps of {params.name} from the same model run, schematic clocking")
    return values | DOCUMENTED[corner] | COMMON


def text(corner, values):
    process, vdd, temp, passives = CORNERS[corner]
    lines = [f"# Budget figures at {corner} (process {process}, {vdd:.2f} V, {temp} C{passives})",
             "# generated by python3 -m budget.generate from a whole sign-off run; do not edit",
             "", f'corner = "{corner}"  # corner of the specification\'s limits',
             "bit_rate = 2.5e9  # corner parameter bit_rate", "iph_pp_ua = 100  # corner parameter iph_pp", ""]
    for name in (*figures.NEEDED, *figures.MODEL):
        if name in ("corner", "bit_rate", "iph_pp_ua"):
            continue
        value, source = values[name]
        shown = value if isinstance(value, str) else f"{value:.10g}"
        lines.append(f"{name} = {shown}  # {source}")
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m budget.generate")
    parser.add_argument("run", type=Path, help="the folder of a whole sign-off run, build/signoff/piro")
    parser.add_argument("revision", help="the revision the run was made on")
    parser.add_argument("folder", type=Path, nargs="?", default=Path(__file__).resolve().parent)
    options = parser.parse_args(arguments)
    try:
        written = {corner: text(corner, corner_figures(options.run, corner, options.revision)) for corner in CORNERS}
    except RunError as failure:
        print(f"budget figures: {failure}", file=sys.stderr)
        return 1
    for corner, body in written.items():
        path = options.folder / f"figures_{corner}.toml"
        path.write_text(body)
        figures.read(path)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
