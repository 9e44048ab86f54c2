"""Bit comparison, eye and energy measurements of a lane run."""

import numpy as np


class MeasureError(ValueError):
    """An input that can't give a figure: missing, garbled or too short."""


def decide(levels, vdd):
    """Logic levels to bits: 1 above 70% of vdd, 0 below 30%, None between."""
    if vdd <= 0:
        raise MeasureError("vdd must be positive")
    bits = []
    for level in np.asarray(levels, dtype=float):
        if not np.isfinite(level):
            raise MeasureError("a sampled level is not finite")
        bits.append(1 if level > 0.7 * vdd else 0 if level < 0.3 * vdd else None)
    return bits


def compare(sent, received, first, count):
    """Errors of received against sent[first:first + count] at the best latency.

    Every latency at which the whole window is covered is tried, and the one with
    the fewest errors wins (the earliest on a tie). An undecided bit is an error.
    Returns (errors, checked, latency in bits).
    """
    if count <= 0 or first < 0 or first + count > len(sent):
        raise MeasureError("the compared window lies outside the sent bits")
    if any(bit not in (0, 1) for bit in sent):
        raise MeasureError("sent bits must be 0 or 1")
    if any(bit not in (0, 1, None) for bit in received):
        raise MeasureError("received bits must be 0, 1 or None")
    window = sent[first:first + count]
    best = None
    for latency in range(len(received) - first - count + 1):
        part = received[first + latency:first + latency + count]
        errors = sum(bit != want for bit, want in zip(part, window))
        if best is None or errors < best[0]:
            best = (errors, latency)
    if best is None:
        raise MeasureError(f"{len(received)} received bits can't cover {first + count} sent ones")
    return best[0], count, best[1]


def eye_height(samples, bits):
    """Smallest sample of the ones minus the largest of the zeros (V)."""
    samples, bits = np.asarray(samples, dtype=float), list(bits)
    if len(samples) != len(bits) or not len(bits):
        raise MeasureError("eye height needs one sample for every bit")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("a sample is not finite")
    ones = [value for value, bit in zip(samples, bits) if bit == 1]
    zeros = [value for value, bit in zip(samples, bits) if bit == 0]
    if not ones or not zeros or len(ones) + len(zeros) != len(bits):
        raise MeasureError("eye height needs ones and zeros, and bits of 0 or 1 only")
    return min(ones) - max(zeros)


def eye_scan(waves_at, starts, bits, ui, step):
    """(offsets, open) over offsets from -ui to 2 ui after each bit's start.

    waves_at(times) returns the differential signal; open[i] says that every bit,
    sampled at its start plus offsets[i], lies on its own side of zero.
    """
    starts, bits = np.asarray(starts, dtype=float), np.asarray(bits)
    if len(starts) != len(bits) or not len(bits) or step <= 0 or ui <= 0:
        raise MeasureError("an eye scan needs a start for every bit and a positive step")
    offsets = np.arange(-ui, 2 * ui, step)
    signs = np.where(bits == 1, 1.0, -1.0)
    opened = np.array([np.all(signs * waves_at(starts + offset) > 0) for offset in offsets])
    return offsets, opened


def eye_width(offsets, opened, ui):
    """The longest run of open offsets, in UI, and the offset at its middle."""
    opened = np.asarray(opened, dtype=bool)
    if len(offsets) != len(opened) or len(offsets) < 2:
        raise MeasureError("an eye width needs a scan")
    step = offsets[1] - offsets[0]
    best, run, end = 0, 0, None
    for index, flag in enumerate(opened):
        run = run + 1 if flag else 0
        if run > best:
            best, end = run, index
    if not best:
        return 0.0, None
    middle = offsets[end] - (best - 1) * step / 2
    return min(best * step / ui, 1.0), middle


def energy_per_bit(time, supply_current, vdd, start, stop, bit_rate):
    """Energy per bit in J from a supply source's current over [start, stop].

    ngspice gives a source that delivers power a negative current, so the power
    is -vdd times the mean current; a source that absorbs power is an error.
    """
    time, current = np.asarray(time, dtype=float), np.asarray(supply_current, dtype=float)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError("the energy window lies outside the run")
    if bit_rate <= 0 or vdd <= 0:
        raise MeasureError("bit rate and vdd must be positive")
    grid = np.linspace(start, stop, 20001)
    power = -vdd * np.trapezoid(np.interp(grid, time, current), grid) / (stop - start)
    if power <= 0:
        raise MeasureError(f"the supply delivers no power ({power:.3g} W): is its current's sign right?")
    return power / bit_rate


def mean_over(time, values, start, stop):
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError("the window lies outside the run")
    grid = np.linspace(start, stop, 20001)
    return np.trapezoid(np.interp(grid, time, values), grid) / (stop - start)


def delay_by_correlation(time, signal, starts, bits, ui, longest, step):
    """The delay in [0, longest] that best lines the signal up with the sent NRZ pattern."""
    starts, bits = np.asarray(starts, dtype=float), np.asarray(bits)
    if len(starts) != len(bits) or not len(bits):
        raise MeasureError("a correlation needs a start for every bit")
    signs = np.where(bits == 1, 1.0, -1.0)
    middles = starts + ui / 2
    delays = np.arange(0.0, longest, step)
    if middles[-1] + delays[-1] > time[-1]:
        raise MeasureError("the run ends before the latest delay tried")
    scores = np.array([np.sum(signs * np.interp(middles + delay, time, signal)) for delay in delays])

    # a flat top (sharp edges) is taken at its middle
    best = int(np.argmax(scores))
    top = scores >= scores[best] - 1e-9 * abs(scores[best])
    low, high = best, best
    while low > 0 and top[low - 1]:
        low -= 1
    while high < len(delays) - 1 and top[high + 1]:
        high += 1
    return (delays[low] + delays[high]) / 2


# the fit's characterised thresholds and the trim values they were taken at, in steps
CHARACTERISED_TRIMS = (("m31_mv", -31.5), ("m0_mv", -0.5), ("p0_mv", 0.5), ("p31_mv", 31.5))


def trim_value(code):
    """A 6-bit sign-magnitude trim code in steps: +-(magnitude + 0.5), negative when bit 5 is set."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 64:
        raise MeasureError(f"trim code {code!r} is not a whole number from 0 to 63")
    magnitude = (code & 31) + 0.5
    return -magnitude if code & 32 else magnitude


def characterised(value, points, thresholds, what, span):
    """Linear interpolation at value between characterised thresholds (mV), points being (name,
    position) pairs; the thresholds must rise with the position."""
    if not isinstance(thresholds, dict):
        raise MeasureError(f"no characterised {what} thresholds ({thresholds!r})")
    missing = [name for name, _ in points if name not in thresholds]
    if missing:
        raise MeasureError(f"the characterised {what} thresholds lack {', '.join(missing)}")
    try:
        levels = np.array([float(thresholds[name]) for name, _ in points])
    except (TypeError, ValueError):
        raise MeasureError(f"a characterised {what} threshold is not a number ({thresholds!r})") from None
    if not np.all(np.isfinite(levels)) or not np.all(np.diff(levels) > 0):
        raise MeasureError(f"the characterised {what} thresholds don't rise from {span} "
                           f"({', '.join(f'{level:.3f}' for level in levels)} mV)")
    return float(np.interp(value, np.array([position for _, position in points], dtype=float), levels))


def trim_threshold(code, thresholds):
    """A slicer's threshold (mV) at a trim code, linear between the thresholds characterised at
    -31.5, -0.5, +0.5 and +31.5 steps.

    A positive code moves the threshold up, so the four thresholds must rise in that order.
    """
    value = trim_value(code)
    return characterised(value, CHARACTERISED_TRIMS, thresholds, "slicer", "trim -31.5 to +31.5 steps")


# the fit's characterised thresholds at trim +0 and the slice levels they were taken at; the
# levels between the ends are used where the fit gives them
CHARACTERISED_SLICES = (("m32_mv", -32), ("m1_mv", -1), ("z0_mv", 0), ("p31_mv", 31))
BETWEEN_SLICES = (("m16_mv", -16), ("m8_mv", -8), ("p8_mv", 8), ("p16_mv", 16))


def slice_threshold(level, thresholds):
    """A slicer's threshold (mV) at trim +0 and slice level s (-32..+31), linear between the thresholds
    characterised at s = -32, -1, 0 and +31 and at -16, -8, +8 and +16 where they are given.

    A larger slice level moves the threshold up, so the thresholds must rise with the level.
    """
    if isinstance(level, bool) or not isinstance(level, (int, np.integer)) or not -32 <= level <= 31:
        raise MeasureError(f"slice level {level!r} is not a whole number from -32 to 31")
    given = thresholds if isinstance(thresholds, dict) else {}
    points = sorted(CHARACTERISED_SLICES + tuple(point for point in BETWEEN_SLICES if point[0] in given),
                    key=lambda point: point[1])
    return characterised(level, points, thresholds, "slice", "slice level -32 to +31")


def slice_shift(level, slices, trims):
    """How far (mV) slice level s moves a slicer's threshold from where its trim alone puts it: the
    threshold at s less the one at trim +0 with the slice gates at the DAC's zero point."""
    return slice_threshold(level, slices) - trim_threshold(0, trims)


def slicer_levels(samples, bits):
    """(lowest one, highest zero, mean) of one slicer's samples."""
    samples = np.asarray(samples, dtype=float)
    eye_height(samples, bits)
    ones = [value for value, bit in zip(samples, bits) if bit == 1]
    zeros = [value for value, bit in zip(samples, bits) if bit == 0]
    return min(ones), max(zeros), float(np.mean(samples))


def openings(lowest_one, highest_zero, threshold):
    """(threshold-referred, zero-referred) openings: twice the nearer level's distance from the
    threshold, and from zero. A level on the wrong side gives a negative opening."""
    values = np.array([lowest_one, highest_zero, threshold], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"an opening needs finite levels and threshold ({values})")
    return (float(2 * min(lowest_one - threshold, threshold - highest_zero)),
            float(2 * min(lowest_one, -highest_zero)))


def slicer_openings(levels, thresholds, height, prefix=""):
    """Each data slicer's levels, threshold and openings, and the worst slicer's, keyed as printed.

    levels holds (lowest one, highest zero, mean) of each data slicer and thresholds
    its threshold, all in mV. The worst threshold-referred and zero-referred openings
    are each the smallest over the slicers, and their percentages are of height, the
    eye height in mV, which is left out when the eye is shut.
    """
    if not len(levels) or len(levels) != len(thresholds):
        raise MeasureError(f"{len(levels)} slicers' levels against {len(thresholds)} thresholds")
    figures, by_threshold, by_zero = {}, [], []
    for slicer, ((lowest_one, highest_zero, mean), threshold) in enumerate(zip(levels, thresholds)):
        threshold_opening, zero_opening = openings(lowest_one, highest_zero, threshold)
        name = f"{prefix}d{slicer}"
        figures |= {f"{name}_lowest_one_mv": float(lowest_one), f"{name}_highest_zero_mv": float(highest_zero),
                    f"{name}_mean_mv": float(mean), f"{name}_threshold_mv": float(threshold),
                    f"{name}_threshold_opening_mv": threshold_opening, f"{name}_zero_opening_mv": zero_opening}
        by_threshold.append(threshold_opening)
        by_zero.append(zero_opening)

    worst = int(np.argmin(by_threshold))
    shown = height is not None and np.isfinite(height) and height > 0
    figures[f"{prefix}threshold_worst_slicer"] = worst
    for kind, value in (("threshold", by_threshold[worst]), ("zero", min(by_zero))):
        figures[f"{prefix}{kind}_opening_mv"] = value
        if shown:
            figures[f"{prefix}{kind}_opening_pct"] = 100 * value / height
    return figures
