"""Bench figures of one corner, one `name = value  # run` a line."""

import math
import re
from pathlib import Path

LINE = re.compile(r'^([a-z][a-z0-9_]*)\s*=\s*("[^"#]*"|[^\s#]+)\s*(#.*)?$')

# needed figures and their meaning
NEEDED = {
    "corner": "corner name",
    "bit_rate": "bit rate (b/s)",
    "iph_pp_ua": "photocurrent swing (uA pp)",
    "eye_height_mv": "lane eye height, noiseless (mV)",
    "eye_width_ui": "lane eye width, noiseless (UI)",
    "sampling_offset_ps": "data-slicer instant minus the eye centre (ps)",
    "transimpedance_dbohm": "midband transimpedance at the trained codes (dBohm)",
    "front_noise_mv_rms": "front-end output noise to 2.5 GHz at the trained codes (mV rms)",
    "noise_share_tia_pct": "TIA share of the output noise power (%)",
    "noise_share_ctle_pct": "CTLE share (%)",
    "noise_share_vga_pct": "VGA share (%)",
    "noise_share_cmfb_pct": "CMFB share (%)",
    "slicer_noise_mv_rms": "slicer noise (mV rms)",
    "slicer_offset_mv": "slicer residual offset after trim, worst (mV)",
    "dcoc_offset_mv": "DCOC amplifier systematic offset (mV)",
    "dcoc_offset_sigma_mv": "DCOC amplifier offset sigma from mismatch (mV)",
    "baseline_wander_pct": "DCOC baseline wander, share of the linear swing (%)",
    "pi_inl_pp_ps": "interpolator INL, peak to peak (ps)",
    "pi_skew_ps": "skew between interpolators (ps)",
    "half_period_error_ps": "out_n minus out_p minus half a period (ps)",
    "slicer_aperture_ps": "slicer aperture (ps)",
    "jitter_ps_rms": "clock jitter (ps rms)",
    "cdr_latency_words": "CDR loop latency (words)",
    "kp_log2": "CDR proportional gain, log2 of steps",
    "ki_log2": "CDR integral gain, -log2 of steps a word",
    "transition_density": "transitions a bit",
    "target_ber": "bit error ratio of the margins",
}

# the model's own assumptions and soak, set beside the budget
MODEL = {
    "model_noise_mv_rms": "model front-end noise in the soak (mV rms)",
    "model_slicer_noise_mv_rms": "model slicer noise (mV rms)",
    "model_jitter_ps_rms": "model clock jitter (ps rms)",
    "model_soak_bits": "soak bits",
    "model_soak_errors": "soak errors",
    "model_end_early_steps": "soak margin left early at the far end (steps)",
    "model_end_late_steps": "soak margin left late at the far end (steps)",
}


class FiguresError(ValueError):
    """A figures file that is missing, garbled or short of a figure."""


def read(path):
    """Values by name, and the comment naming each one's run."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as failure:
        raise FiguresError(f"{path}: {failure.strerror}") from None

    values, sources = {}, {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        where = f"{path}:{number}"
        match = LINE.match(line)
        if not match:
            raise FiguresError(f"{where}: not a 'name = value  # run' line: {raw!r}")
        name, value, comment = match.groups()
        if name not in NEEDED and name not in MODEL:
            raise FiguresError(f"{where}: unknown figure '{name}'")
        if name in values:
            raise FiguresError(f"{where}: '{name}' given twice")
        if not comment or not comment[1:].strip():
            raise FiguresError(f"{where}: '{name}' names no run")
        values[name] = _value(name, value, where)
        sources[name] = comment[1:].strip()

    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise FiguresError(f"{path}: missing {', '.join(missing)}")
    return values, sources


def _value(name, text, where):
    if name == "corner":
        if not (text.startswith('"') and len(text) > 2):
            raise FiguresError(f"{where}: corner must be a quoted name")
        return text.strip('"')
    try:
        value = float(text)
    except ValueError:
        raise FiguresError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FiguresError(f"{where}: '{text}' is not finite")
    return value
