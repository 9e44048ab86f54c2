"""Waveforms written by ngspice's wrdata with wr_vecnames and wr_singlescale set.

The scale (time, or frequency for an ac run) is kept as time.
"""

import math
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file that is missing, cut short or garbled."""


class Waves:
    def __init__(self, time, columns):
        self.time = np.asarray(time, dtype=float)
        self.columns = {name: np.asarray(values, dtype=float) for name, values in columns.items()}
        if self.time.size < 2 or np.any(np.diff(self.time) < 0):
            raise WaveError("time must rise through at least two points")
        for name, values in self.columns.items():
            if values.shape != self.time.shape:
                raise WaveError(f"{name} has {values.size} points against {self.time.size} times")
            if not np.all(np.isfinite(values)):
                raise WaveError(f"{name} holds a value that is not finite")

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.columns:
            raise WaveError(f"no waveform {name} (there are {', '.join(sorted(self.columns))})")
        return self.columns[key]

    def at(self, name, times):
        """Linear interpolation of a waveform at the given times, which must lie inside the run."""
        times = np.asarray(times, dtype=float)
        if times.size and (times.min() < self.time[0] or times.max() > self.time[-1]):
            raise WaveError(f"{name} is asked for outside the run")
        return np.interp(times, self.time, self[name])


def read(path):
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
    if names[0] not in ("time", "frequency") or len(set(names)) != len(names):
        raise WaveError(f"{path} does not start with a header of distinct names beginning with time or frequency")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise WaveError(f"{path}:{number} has {len(words)} columns, not {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveError(f"{path}:{number} holds something that is not a number") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path} holds a value that is not finite")
    return Waves(table[:, 0], {name: table[:, index] for index, name in enumerate(names) if index})


def crossings(time, values, level, rising=True):
    """Times at which values cross level in the given direction, by linear interpolation."""
    above = values > level
    edges = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    found = []
    for index in edges:
        t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
        found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t0)
    return np.array(found)


def is_number(value):
    return isinstance(value, (int, float)) and math.isfinite(value)
