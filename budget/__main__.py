"""python3 -m budget FIGURES [FIGURES ...]: noise and timing sums, eye margins and CDR jitter transfer."""

import argparse
import sys

import numpy as np

from . import figures, jitter, sums


def loop_of(values):
    return jitter.Loop(values["bit_rate"], values["kp_log2"], values["ki_log2"], values["cdr_latency_words"],
                       values["jitter_ps_rms"], values["transition_density"])


def cdr_figures(values, side_margin_ps):
    loop = loop_of(values)
    unit = 1e12 / values["bit_rate"]
    result = {
        "cdr_kp_steps": loop.kp,
        "cdr_ki_steps_per_word": loop.ki,
        "cdr_detector_gain_per_ps": loop.gain,
        "cdr_loop_gain_per_word": loop.gain * loop.kp * loop.step_ps,
        "cdr_bandwidth_mhz": loop.bandwidth() / 1e6,
        "cdr_peaking_db": loop.peaking_db(),
        "cdr_slew_limit_1ui_pp_khz": loop.slew_limit(unit) / 1e3,
    }

    # tolerance against the worse side's margin
    frequency = np.geomspace(1e4, loop.word_rate / 2, 2001)
    if side_margin_ps > 0:
        tolerance = loop.tolerance_ps_pp(frequency, 2 * side_margin_ps) / unit
        worst = int(np.argmin(tolerance))
        result["jtol_high_frequency_ui_pp"] = 2 * side_margin_ps / unit
        result["jtol_min_ui_pp"] = float(tolerance[worst])
        result["jtol_min_mhz"] = float(frequency[worst]) / 1e6
    else:
        result["jtol_min_ui_pp"] = 0.0
    return result


def model_figures(values, step_ps):
    result = {}
    if "model_noise_mv_rms" in values and "model_slicer_noise_mv_rms" in values:
        result["model_noise_sum_mv_rms"] = sums.rms(values["model_noise_mv_rms"], values["model_slicer_noise_mv_rms"])
    if "model_jitter_ps_rms" in values:
        result["model_jitter_ps_rms"] = values["model_jitter_ps_rms"]
    if "model_soak_bits" in values and "model_soak_errors" in values:
        bits, errors = values["model_soak_bits"], values["model_soak_errors"]
        if bits <= 0 or errors < 0:
            raise ValueError("soak bits must be positive and errors not negative")
        result["model_soak_bits"] = bits
        result["model_soak_errors"] = errors
        if errors == 0:
            # rule of three, 95% confidence
            result["model_soak_ber_below_95pct"] = 3 / bits
    for side in ("early", "late"):
        name = f"model_end_{side}_steps"
        if name in values:
            result[f"model_end_{side}_ps"] = values[name] * step_ps
    return result


def report(path):
    values, sources = figures.read(path)
    result = sums.margins(values)
    result.update(cdr_figures(values, result["width_side_margin_ps"]))
    result.update(model_figures(values, result["pi_step_ps"]))

    print(f"# {path}")
    print(f"corner = {values['corner']}")
    for name, value in result.items():
        print(f"{name} = {format_value(value)}")
    return result


def format_value(value):
    if isinstance(value, (int, np.integer)) or float(value).is_integer():
        return str(int(value))
    return f"{value:.5g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m budget", description=__doc__.split(":", 1)[1].strip())
    parser.add_argument("figures", nargs="+", help="figures file of one corner")
    arguments = parser.parse_args(argv)
    try:
        for number, path in enumerate(arguments.figures):
            if number:
                print()
            report(path)
    except (figures.FiguresError, jitter.LoopError, ValueError) as failure:
        print(f"budget: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
