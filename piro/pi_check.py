"""Interpolator table from one walked segment against a walk of all 128 codes, at one corner."""

import sys

import numpy as np

from . import fits, picode, spice


def compare(segment_table, full):
    """Largest and rms difference (s) between the segment-based table and the full walk, both from code 0."""
    segment_table, full = np.asarray(segment_table, dtype=float), np.asarray(full, dtype=float)
    if segment_table.shape != (picode.STEPS,) or full.shape != (picode.STEPS,):
        raise fits.FitError(f"both tables need {picode.STEPS} entries")
    difference = segment_table - full
    return float(np.max(np.abs(difference))), float(np.sqrt(np.mean(difference ** 2))), int(np.argmax(np.abs(difference)))


def main():
    settings = spice.corner()
    point = fits.Point(settings, settings["dir"], settings["temp"], settings["vdd"])
    segment = point.clock_walk()
    table = fits.pi_table(segment, point.period)
    walked = point.clock_walk(tuple(range(picode.STEPS)))
    largest, rms, code = compare(table, walked["instants"])
    ideal = np.arange(picode.STEPS) * point.period / picode.STEPS
    steps = np.diff(np.append(walked["instants"], point.period))
    np.savetxt(point.folder / "pi_tables.txt", np.column_stack([np.arange(picode.STEPS), table * 1e12,
                                                                  walked["instants"] * 1e12]),
               fmt="%.3f", header="code segment_table_ps full_walk_ps")
    figures = {
        "pi_table_max_error_ps": largest * 1e12, "pi_table_rms_error_ps": rms * 1e12, "pi_table_worst_code": code,
        "full_walk_inl_ps": float(np.max(np.abs(walked["instants"] - ideal))) * 1e12,
        "segment_table_inl_ps": float(np.max(np.abs(table - ideal))) * 1e12,
        "full_walk_step_min_ps": float(steps.min()) * 1e12, "full_walk_step_max_ps": float(steps.max()) * 1e12,
        "cpu_seconds": sum(point.seconds.values()),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, fits.FitError) as failure:
        print(f"pi table check failed: {failure}", file=sys.stderr)
        sys.exit(1)
