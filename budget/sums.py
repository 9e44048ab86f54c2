"""Noise and timing sums, and the eye margins left at a target error ratio."""

import math

from .jitter import PI_STEPS, dither_steps

# input-referred noise budget of the architecture at 105 C (uA rms)
ARCHITECTURE_NOISE_UA = {"rf": 0.10, "tia_inverter": 0.25, "dcoc_sink": 0.15, "dummy": 0.25, "ctle_vga": 0.15}

# architecture's timing terms (ps), its jitter counted as 7 ps peak to peak
ARCHITECTURE_TIMING_PS = {"pi_inl": 20.0, "pi_skew": 20.0, "slicer_aperture": 20.0, "jitter": 7.0}


def rms(*terms):
    return math.sqrt(sum(term * term for term in terms))


def q_of_ber(ber):
    """Q at which one Gaussian tail holds the given error ratio."""
    if not 0 < ber < 0.5:
        raise ValueError(f"target error ratio {ber} is not between 0 and 0.5")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if 0.5 * math.erfc(middle / math.sqrt(2)) > ber:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def noise(values):
    """Noise at the slicer input and referred to the photocurrent, with the front end split by block."""
    ohms = 10 ** (values["transimpedance_dbohm"] / 20)
    front = values["front_noise_mv_rms"]
    slicer = values["slicer_noise_mv_rms"]
    if front < 0 or slicer < 0:
        raise ValueError("noise figures must not be negative")

    shares = {name: values[f"noise_share_{name}_pct"] for name in ("tia", "ctle", "vga", "cmfb")}
    if min(shares.values()) < 0 or sum(shares.values()) > 100.5:
        raise ValueError(f"noise shares {shares} do not fit in 100%")
    front_ua = front * 1e-3 / ohms * 1e6

    result = {
        "transimpedance_ohm": ohms,
        "front_noise_mv_rms": front,
        "slicer_noise_mv_rms": slicer,
        "noise_sum_mv_rms": rms(front, slicer),
        "front_noise_ua": front_ua,
    }
    for name, share in shares.items():
        result[f"front_noise_{name}_ua"] = front_ua * math.sqrt(share / 100)
    result["slicer_noise_ua"] = slicer * 1e-3 / ohms * 1e6
    result["noise_sum_ua"] = rms(front_ua, result["slicer_noise_ua"])

    budget = ARCHITECTURE_NOISE_UA
    result["budget_tia_group_ua"] = rms(budget["rf"], budget["tia_inverter"], budget["dcoc_sink"], budget["dummy"])
    result["budget_ctle_vga_ua"] = budget["ctle_vga"]
    result["budget_front_noise_ua"] = rms(*budget.values())
    result["front_ctle_vga_ua"] = rms(result["front_noise_ctle_ua"], result["front_noise_vga_ua"])
    return result


def offsets(values, ohms):
    """Static terms that close the eye vertically: offsets on one side, baseline wander peak to peak."""
    for name in ("slicer_offset_mv", "dcoc_offset_mv", "dcoc_offset_sigma_mv", "baseline_wander_pct"):
        if values[name] < 0:
            raise ValueError(f"{name} must not be negative")
    dcoc = values["dcoc_offset_mv"] + 3 * values["dcoc_offset_sigma_mv"]
    swing = values["iph_pp_ua"] * 1e-6 * ohms * 1e3
    return {
        "slicer_offset_mv": values["slicer_offset_mv"],
        "dcoc_offset_3sigma_mv": dcoc,
        "offset_sum_mv": values["slicer_offset_mv"] + dcoc,
        "linear_swing_mv_pp": swing,
        "baseline_wander_mv_pp": values["baseline_wander_pct"] / 100 * swing,
    }


def timing(values):
    """Deterministic terms peak to peak, random jitter rms, in ps."""
    unit = 1e12 / values["bit_rate"]
    step = 4 * unit / PI_STEPS
    kp = 2 ** min(int(values["kp_log2"]), 6)
    latency = int(values["cdr_latency_words"])
    if latency != values["cdr_latency_words"] or values["kp_log2"] != int(values["kp_log2"]):
        raise ValueError("latency and kp_log2 must be whole numbers")
    for name in ("pi_inl_pp_ps", "pi_skew_ps", "half_period_error_ps", "slicer_aperture_ps", "jitter_ps_rms"):
        if values[name] < 0:
            raise ValueError(f"{name} must not be negative")

    dither = dither_steps(latency, kp) * step
    deterministic = {
        "cdr_dither_ps": dither,
        "pi_inl_pp_ps": values["pi_inl_pp_ps"],
        "pi_skew_ps": values["pi_skew_ps"],
        "half_period_error_ps": values["half_period_error_ps"],
        "slicer_aperture_ps": values["slicer_aperture_ps"],
    }
    architecture = ARCHITECTURE_TIMING_PS
    return {
        "unit_interval_ps": unit,
        "pi_step_ps": step,
        **deterministic,
        "deterministic_sum_ps": sum(deterministic.values()),
        "jitter_ps_rms": values["jitter_ps_rms"],
        "architecture_timing_sum_ui": (dither + sum(architecture.values())) / unit,
    }


def margins(values):
    """Every term, the sums and the margins, in printing order."""
    q = q_of_ber(values["target_ber"])
    noise_terms = noise(values)
    static = offsets(values, noise_terms["transimpedance_ohm"])
    clock = timing(values)
    unit = clock["unit_interval_ps"]

    height = values["eye_height_mv"]
    sigma = noise_terms["noise_sum_mv_rms"]
    closed = 2 * static["offset_sum_mv"] + static["baseline_wander_mv_pp"]
    height_margin = height - closed - 2 * q * sigma
    half_open = height / 2 - static["offset_sum_mv"] - static["baseline_wander_mv_pp"] / 2
    height_q = half_open / sigma if sigma > 0 else math.inf

    width = values["eye_width_ui"] * unit
    random_pp = 2 * q * clock["jitter_ps_rms"]
    timing_sum = clock["deterministic_sum_ps"] + random_pp
    side = width / 2 - abs(values["sampling_offset_ps"]) - timing_sum / 2

    return {
        "q": q,
        **noise_terms,
        **static,
        "eye_height_mv": height,
        "height_closed_static_mv": closed,
        "height_closed_noise_mv": 2 * q * sigma,
        "height_margin_mv": height_margin,
        "height_q": height_q,
        **clock,
        "random_jitter_pp_ps": random_pp,
        "timing_sum_ps": timing_sum,
        "timing_sum_ui": timing_sum / unit,
        "eye_width_ps": width,
        "width_margin_ui": values["eye_width_ui"] - timing_sum / unit,
        "sampling_offset_ps": values["sampling_offset_ps"],
        "width_side_margin_ps": side,
        "spec_eye_left_ui": 0.5 - timing_sum / unit,
    }
