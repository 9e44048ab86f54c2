"""python3 -m budget.plot OUT.png FIGURES [FIGURES ...]: the CDR's jitter transfer and tolerance.

The picture is drawn from the figures files named on the command line (the loop settings of the
first file, the tolerance of each) and from a word-level simulation of the relay loop with seed 1.
"""

import sys

import numpy as np

from . import figures, jitter, sums
from .__main__ import loop_of

SIMULATED_AMPLITUDE_PS = 15.0
SIMULATED_FREQUENCIES = (3e5, 1e6, 2e6, 3e6, 4e6, 5e6, 6e6, 8e6, 1e7, 1.5e7, 2e7, 3e7)


def draw(out, paths):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = []
    for path in paths:
        values, _ = figures.read(path)
        corners.append((values, sums.margins(values)))
    values, _ = corners[0]
    loop = loop_of(values)
    frequency = np.geomspace(1e5, loop.word_rate / 2, 600)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 6.4), sharex=True)

    # transfer
    upper.semilogx(frequency, loop.magnitude_db(frequency), label="linearised loop")
    simulated = [jitter.simulate_transfer(loop, point, SIMULATED_AMPLITUDE_PS) for point in SIMULATED_FREQUENCIES]
    upper.semilogx(SIMULATED_FREQUENCIES, 20 * np.log10(simulated), "o",
                   label=f"relay loop, {2 * SIMULATED_AMPLITUDE_PS:.0f} ps pp")
    upper.axhline(-3, color="grey", linewidth=0.8, linestyle=":")
    bandwidth = loop.bandwidth()
    upper.axvline(bandwidth, color="grey", linewidth=0.8, linestyle=":")
    upper.set_ylabel("recovered / input phase (dB)")
    upper.set_ylim(-30, 12)
    upper.set_title(f"Kp = {loop.kp}, Ki = 2^-{int(values['ki_log2'])}, latency {loop.latency} words: "
                    f"{bandwidth / 1e6:.1f} MHz, {loop.peaking_db():.1f} dB peaking", fontsize=9)
    upper.legend(fontsize=8, loc="lower left")
    upper.grid(True, which="both", linewidth=0.3)

    # tolerance
    for values, result in corners:
        margin = result["width_side_margin_ps"]
        if margin <= 0:
            continue
        unit = result["unit_interval_ps"]
        tolerance = loop_of(values).tolerance_ps_pp(frequency, 2 * margin) / unit
        lower.loglog(frequency, tolerance, label=values["corner"])
    lower.loglog(frequency, loop.slew_limit(1.0) / frequency / result["unit_interval_ps"], "--", color="grey",
                 label="proportional path's slew limit")
    lower.set_ylim(0.02, 10)
    lower.set_xlabel("jitter frequency (Hz)")
    lower.set_ylabel("tolerated jitter (UI pp)")
    lower.legend(fontsize=8)
    lower.grid(True, which="both", linewidth=0.3)

    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) < 2:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    try:
        draw(arguments[0], arguments[1:])
    except (figures.FiguresError, jitter.LoopError, ValueError) as failure:
        print(f"budget.plot: {failure}", file=sys.stderr)
        return 1
    print(f"wrote {arguments[0]} from {', '.join(arguments[1:])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
