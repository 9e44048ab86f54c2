"""Jitter transfer of the bang-bang CDR, linearised about its limit cycle."""

import math

import numpy as np

WORD_BITS = 32
PI_STEPS = 128


class LoopError(ValueError):
    """Loop settings that give no transfer to measure."""


def dither_steps(latency, kp):
    """Peak-to-peak limit cycle of the edge code in steps, (2 x latency + 1) x Kp."""
    if latency < 0 or kp <= 0:
        raise LoopError(f"latency {latency} and Kp {kp} give no limit cycle")
    return (2 * latency + 1) * kp


def limit_cycle_steps(latency, kp, words=400, offset=0.3):
    """Peak-to-peak code of the noiseless relay loop, from a short simulation (proportional path only)."""
    phase = [0] * (latency + 1)
    for _ in range(words):
        vote = 1 if offset > phase[-1 - latency] else -1
        phase.append(phase[-1] + kp * vote)
    settled = phase[words // 2:]
    return max(settled) - min(settled)


def word_spread_ps(jitter_ps_rms, transitions):
    """Gaussian spread that gives a single sample the slope of the word's majority vote."""
    if jitter_ps_rms <= 0 or transitions < 1:
        raise LoopError("the vote needs jitter above zero and at least one transition a word")
    return jitter_ps_rms * math.sqrt(math.pi / 2) / math.sqrt(transitions)


def detector_gain(dither_ps, spread_ps):
    """Mean vote per ps of phase error, for an error spread uniformly over the dither plus Gaussian noise."""
    amplitude = dither_ps / 2
    if amplitude <= 0:
        return math.sqrt(2 / math.pi) / spread_ps
    return math.erf(amplitude / (math.sqrt(2) * spread_ps)) / amplitude


class Loop:
    """Edge phase per word from the word's vote, in ps, with Kp and Ki as the CDR register holds them."""

    def __init__(self, bit_rate, kp_log2, ki_log2, latency, jitter_ps_rms, transition_density):
        if bit_rate <= 0 or not 0 < transition_density <= 1:
            raise LoopError("bit rate and transition density must be positive, the density at most 1")
        self.word_rate = bit_rate / WORD_BITS
        self.step_ps = 4e12 / bit_rate / PI_STEPS
        self.kp = 2 ** min(int(kp_log2), 6)
        self.ki = 0.0 if ki_log2 is None else 2.0 ** -min(int(ki_log2), 12)
        self.latency = int(latency)
        self.dither_ps = dither_steps(self.latency, self.kp) * self.step_ps
        self.spread_ps = word_spread_ps(jitter_ps_rms, transition_density * WORD_BITS)
        self.gain = detector_gain(self.dither_ps, self.spread_ps)

    def open_loop(self, frequency):
        """Loop gain at each frequency: vote of word n moves the phase of word n + 1 + latency."""
        if not self.gain > 0:
            raise LoopError("the phase detector has no gain")
        z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / self.word_rate)
        accumulate = 1 / (1 - 1 / z)
        path = self.kp + self.ki * accumulate
        return self.gain * self.step_ps * path * accumulate * z ** -(1 + self.latency)

    def transfer(self, frequency):
        """Recovered phase over input jitter."""
        loop = self.open_loop(frequency)
        return loop / (1 + loop)

    def magnitude_db(self, frequency):
        return 20 * np.log10(np.abs(self.transfer(frequency)))

    def peaking_db(self):
        frequency = np.geomspace(self.word_rate * 1e-6, self.word_rate / 2, 4001)
        return max(0.0, float(np.max(self.magnitude_db(frequency))))

    def bandwidth(self):
        """Lowest frequency where the transfer falls 3 dB below its low-frequency value of 1."""
        frequency = np.geomspace(self.word_rate * 1e-6, self.word_rate / 2, 4001)
        below = np.nonzero(self.magnitude_db(frequency) < -10 * math.log10(2))[0]
        if below.size == 0 or below[0] == 0:
            raise LoopError("the transfer does not cross -3 dB below half the word rate")
        low, high = frequency[below[0] - 1], frequency[below[0]]
        for _ in range(60):
            middle = math.sqrt(low * high)
            if self.magnitude_db(middle) < -10 * math.log10(2):
                high = middle
            else:
                low = middle
        return math.sqrt(low * high)

    def slew_limit(self, amplitude_ps_pp):
        """Highest sinusoidal jitter frequency the proportional path can follow at this peak-to-peak amplitude."""
        return self.kp * self.step_ps * self.word_rate / (math.pi * amplitude_ps_pp)

    def tolerance_ps_pp(self, frequency, margin_ps):
        """Sinusoidal input jitter, peak to peak, whose tracking error uses up the margin."""
        return margin_ps / np.abs(1 - self.transfer(frequency))


def simulate_transfer(loop, frequency, amplitude_ps, words=20000, seed=1):
    """Gain of the relay loop itself at one jitter frequency, from a word-level simulation with fixed seed.

    The phase keeps its fraction as the filter does, and the slicers sample at its integer code.
    """
    random = np.random.default_rng(seed)
    noise = random.normal(0.0, loop.spread_ps, words)
    time = np.arange(words) / loop.word_rate
    target = amplitude_ps * np.sin(2 * np.pi * frequency * time)
    phase = np.zeros(words)
    votes = np.zeros(words)
    integral = 0.0
    for n in range(words):
        if n > 0:
            source = n - 1 - loop.latency
            vote = votes[source] if source >= 0 else 0.0
            integral += loop.ki * vote
            phase[n] = phase[n - 1] + loop.kp * vote + integral
        sampled = math.floor(phase[n]) * loop.step_ps
        votes[n] = 1.0 if target[n] - sampled + noise[n] > 0 else -1.0

    # fundamental of the settled part
    settled = slice(words // 4, words)
    reference = np.exp(-2j * np.pi * frequency * time[settled])
    recovered = np.floor(phase[settled]) * loop.step_ps
    return abs(np.sum(recovered * reference)) / abs(np.sum(target[settled] * reference))
