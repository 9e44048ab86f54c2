"""Real poles and zeros, a gain and a pure delay fitted to a measured frequency response."""

import itertools

import numpy as np


# The model's pulse response steps 1/64 UI (6.25 ps at 2.5 Gb/s) and takes roots up to 72 GHz.
LOWEST, HIGHEST = 1e3, 50e9


class FitError(ValueError):
    """A response that can't be fitted, or a fit that misses its data."""


class Section:
    """gain * prod(1 + jf/z) / prod(1 + jf/p) * exp(-j 2 pi f delay), frequencies in Hz."""

    def __init__(self, gain, zeros, poles, delay=0.0):
        self.gain = float(gain)
        self.zeros = sorted(float(zero) for zero in zeros)
        self.poles = sorted(float(pole) for pole in poles)
        self.delay = float(delay)

    def log_response(self, frequency):
        """Natural log of the response: ln|H| + j phase, with the phase unwrapped."""
        frequency = np.asarray(frequency, dtype=float)
        total = np.full(frequency.shape, np.log(abs(self.gain)), dtype=complex)
        for zero in self.zeros:
            total += np.log1p(1j * frequency / zero)
        for pole in self.poles:
            total -= np.log1p(1j * frequency / pole)
        return total - 2j * np.pi * frequency * self.delay

    def response(self, frequency):
        return np.exp(self.log_response(frequency))

    def __repr__(self):
        return f"Section(gain={self.gain:.5g}, zeros={self.zeros}, poles={self.poles}, delay={self.delay:.4g})"


def log_measured(frequency, response):
    """ln|H| + j phase of a measured response, the phase unwrapped from the lowest frequency."""
    frequency, response = np.asarray(frequency, dtype=float), np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 8:
        raise FitError("a response needs at least eight points, one for each frequency")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FitError("frequencies must be positive and rise")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise FitError("the response holds a zero or a value that is not finite")
    return np.log(np.abs(response)) + 1j * np.unwrap(np.angle(response))


def _solve(frequency, target, start, zeros, with_delay, rounds=80):
    """Levenberg-Marquardt on [ln gain, ln zeros, ln poles, delay] against the complex log target."""
    theta = np.array(start, dtype=float)
    count = len(theta)
    omega = 2 * np.pi * frequency
    damping = 1e-3

    def model(theta):
        section = Section(np.exp(theta[0]), np.exp(theta[1:1 + zeros]), np.exp(theta[1 + zeros:count - 1]),
                          theta[-1] if with_delay else 0.0)
        return section, section.log_response(frequency)

    def residual(theta):
        difference = model(theta)[1] - target
        return np.concatenate([difference.real, difference.imag])

    current = residual(theta)
    cost = current @ current
    for _ in range(rounds):
        columns = [np.ones_like(frequency, dtype=complex)]
        for value in np.exp(theta[1:1 + zeros]):
            ratio = 1j * frequency / value
            columns.append(-ratio / (1 + ratio))
        for value in np.exp(theta[1 + zeros:count - 1]):
            ratio = 1j * frequency / value
            columns.append(ratio / (1 + ratio))
        columns.append(-1j * omega if with_delay else np.zeros_like(frequency, dtype=complex))
        jacobian = np.array(columns).T
        jacobian = np.vstack([jacobian.real, jacobian.imag])
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ current
        improved = False
        for _ in range(12):
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = theta + step
            trial[1:count - 1] = np.clip(trial[1:count - 1], np.log(LOWEST), np.log(HIGHEST))
            trial_residual = residual(trial)
            trial_cost = trial_residual @ trial_residual
            if trial_cost < cost:
                theta, current, improved = trial, trial_residual, True
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
        if not improved or abs(cost - trial_cost) < 1e-12 * max(cost, 1e-30):
            cost = min(cost, trial_cost)
            break
        cost = trial_cost
    return model(theta)[0], cost


def fit(frequency, response, zeros, poles, band, start=None, with_delay=False):
    """The best section with the given numbers of real zeros and poles over band = (low, high) Hz.

    Without a start, several starts spread over the band are tried, since a real
    pole or zero can sit on either side of another. A start is a section of the
    same order, such as the fit of the neighbouring code. The response must
    already have the sign of its low-frequency gain taken out.
    """
    target = log_measured(frequency, response)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 3 * (zeros + poles + 2):
        raise FitError(f"{inside.sum()} points in the band are too few for {zeros} zeros and {poles} poles")
    frequency, target = np.asarray(frequency, dtype=float)[inside], target[inside]
    if abs(target[0].imag) > np.pi / 2:
        raise FitError("the response's phase at the band's low end is beyond 90 degrees: is its sign taken out?")
    if start is not None:
        if len(start.zeros) != zeros or len(start.poles) != poles:
            raise FitError("a start must have the order of the fit")
        starts = [[np.log(start.gain), *np.log(start.zeros), *np.log(start.poles), start.delay]]
    else:
        grid = np.geomspace(band[0] * 10, band[1] * 2, 5)
        starts = [[target[0].real, *np.log(zero_start), *np.log(pole_start), 0.0]
                  for zero_start in itertools.combinations(grid, zeros)
                  for pole_start in itertools.combinations(grid, poles)]
    # a few rounds from every start, then the three best to the end
    if len(starts) > 3:
        tried = [(_solve(frequency, target, theta, zeros, with_delay, rounds=12), theta) for theta in starts]
        tried.sort(key=lambda item: item[0][1])
        starts = [_theta(section, with_delay) for (section, _), _ in tried[:3]]
    best = None
    for theta in starts:
        section, cost = _solve(frequency, target, theta, zeros, with_delay)
        if best is None or cost < best[1]:
            best = (section, cost)
    return best[0]


def _theta(section, with_delay):
    return [np.log(section.gain), *np.log(section.zeros), *np.log(section.poles), section.delay if with_delay else 0.0]


def error(section, frequency, response, band):
    """Worst magnitude error (dB) and phase error (degrees) of a section over band."""
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if not inside.any():
        raise FitError("no measured point lies in the band")
    difference = section.log_response(frequency[inside]) - log_measured(frequency, response)[inside]
    difference -= 2j * np.pi * np.round(difference.imag[0] / (2 * np.pi))
    return float(np.max(np.abs(difference.real)) * 20 / np.log(10)), float(np.max(np.abs(difference.imag)) * 180 / np.pi)


def _score(misses, tolerance):
    return max(misses[0] / tolerance[0], misses[1] / tolerance[1])


def best_order(frequency, response, orders, band, check, tolerance):
    """The first (zeros, poles) order whose fit over band meets tolerance = (dB, degrees) over check.

    Without one that does, the closest. Returns (section, (dB error, degree error)).
    """
    found = []
    for zeros, poles in orders:
        section = fit(frequency, response, zeros, poles, band)
        misses = error(section, frequency, response, check)
        if _score(misses, tolerance) <= 1:
            return section, misses
        found.append((_score(misses, tolerance), section, misses))
    _, section, misses = min(found, key=lambda item: item[0])
    return section, misses


def refit(frequency, response, start, band, check, tolerance, spread=True):
    """A fit of the start's order from the start, or also from a spread of starts where that misses the tolerance."""
    section = fit(frequency, response, len(start.zeros), len(start.poles), band, start)
    misses = error(section, frequency, response, check)
    if spread and _score(misses, tolerance) > 1:
        spread = fit(frequency, response, len(start.zeros), len(start.poles), band)
        spread_misses = error(spread, frequency, response, check)
        if _score(spread_misses, tolerance) < _score(misses, tolerance):
            return spread, spread_misses
    return section, misses
