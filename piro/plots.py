"""Plots for the datasheet, from the runs of `make plots`: python3 -m piro.plots."""

import json
import sys
from pathlib import Path

import numpy as np

from . import prbs, waves

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff"
OUT = ROOT / "doc/plots"


def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def channel_loss(plt):
    run = RUNS / "piro.sim.channel_loss/spec/channel_loss/tt"
    data = waves.read(run / "channel.dat")
    frequency, loss = data.time, data["loss_db"]
    at_nyquist = np.interp(1.25e9, frequency, loss)
    fig, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.semilogx(frequency / 1e9, loss, color="tab:blue")
    axis.axhline(-12, color="grey", linestyle="--", linewidth=0.8)
    axis.axvline(1.25, color="grey", linestyle=":", linewidth=0.8)
    axis.plot([1.25], [at_nyquist], "o", color="tab:red")
    axis.annotate(f"{at_nyquist:.1f} dB at 1.25 GHz", (1.25, at_nyquist), textcoords="offset points", xytext=(-110, -18))
    axis.text(0.012, -11.6, "-12 dB design point", color="grey", fontsize=8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("loss (dB)")
    axis.set_ylim(-24, 3)
    axis.set_title("Photodiode, bond wire, pad and TIA input pole, tt (extracted TIA)", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    fig.text(0.01, 0.01, "piro/plots.py from signoff sim channel_loss --corner tt", fontsize=6, color="grey")
    fig.tight_layout()
    fig.savefig(OUT / "channel_loss.png")


def eye_traces(run):
    data = waves.read(run / "lane.dat")
    summary = json.loads((run / "lane.json").read_text())
    ui = 1 / 2.5e9
    diff = (data["in_p"] - data["in_n"]) * 1e3
    start = 17 * ui + summary["figures"]["data_delay_ns"] * 1e-9
    return data.time, diff, start, ui, summary


def eye(plt, run, corner):
    time, diff, start, ui, summary = eye_traces(run)
    figures = summary["figures"]
    stop = start + 127 * ui
    fig, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for index in range(127):
        left = start + index * ui - ui / 2
        mask = (time >= left) & (time <= left + 2 * ui) & (time <= stop + ui / 2)
        axis.plot((time[mask] - left) / ui - 0.5, diff[mask], color="tab:blue", linewidth=0.4, alpha=0.5)
    offsets = (np.array(summary["offsets_ps"]) * 1e-12) / ui
    axis.plot(offsets, summary["samples_mv"], ".", color="tab:red", markersize=2, label="data slicer instants")
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlim(-0.5, 1.5)
    axis.set_xlabel("time (UI)")
    axis.set_ylabel("in_p - in_n (mV)")
    axis.set_title(f"PRBS7 at {corner} (extracted TIA), trained CTLE {figures['ctle_code']} / VGA "
                   f"{figures['vga_code']}: {figures['eye_height_mv']:.0f} mV, {figures['eye_width_ui']:.2f} UI, "
                   "127 bits", fontsize=8)
    axis.legend(fontsize=7, loc="lower right")
    fig.text(0.01, 0.01, f"piro/plots.py from the lane bench at {corner}", fontsize=6, color="grey")
    fig.tight_layout()
    fig.savefig(OUT / f"eye_{corner}.png")


def opening(time, diff, starts, bits, offsets):
    """Smallest one minus largest zero at each sampling offset (same unit as diff)."""
    bits = np.asarray(bits)
    result = []
    for offset in offsets:
        values = np.interp(starts + offset, time, diff)
        result.append(values[bits == 1].min() - values[bits == 0].max())
    return np.array(result)


def margin_scan(plt, runs):
    fig, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for (corner, run), colour in zip(runs.items(), ["tab:red", "tab:blue"]):
        time, diff, start, ui, summary = eye_traces(run)
        starts = start + np.arange(127) * ui
        sent = prbs.lane_pattern(16)[16:16 + 127]
        offsets = np.linspace(-0.5 * ui, 0.5 * ui, 101)
        height = opening(time, diff, starts + ui / 2, sent, offsets)
        axis.plot(offsets / ui, height, color=colour, label=f"{corner}, CTLE {summary['figures']['ctle_code']}")
        instant = np.mean(summary["offsets_ps"]) * 1e-12 / ui - 0.5
        axis.axvline(instant, color=colour, linestyle=":", linewidth=0.8)
    axis.axhline(80, color="grey", linestyle="--", linewidth=0.8)
    axis.text(-0.48, 88, "80 mV row", color="grey", fontsize=8)
    axis.set_ylim(bottom=min(0, axis.get_ylim()[0]))
    axis.set_xlabel("offset from the bit centre (UI), dotted: trained data instant", fontsize=8)
    axis.set_ylabel("vertical opening (mV)")
    axis.set_title("Eye opening against sampling phase, slow corners, 127 bits (extracted TIA)", fontsize=8)
    axis.legend(fontsize=7, loc="lower center")
    axis.grid(True, linewidth=0.3)
    fig.text(0.01, 0.01, "piro/plots.py from the lane bench at ss_hot and ss_cold", fontsize=6, color="grey")
    fig.tight_layout()
    fig.savefig(OUT / "margin_scan.png")


def lane_run(corner):
    own = RUNS / f"lane_{corner}/spec/lane/{corner}"
    return own if own.exists() else RUNS / f"piro.sim.lane/spec/lane/{corner}"


def main(arguments):
    """Arguments: corners whose lane runs to plot (tt ss_hot ss_cold by default), from
    build/signoff/lane_CORNER when a run of that name exists, else from `make plots`'s run."""
    OUT.mkdir(parents=True, exist_ok=True)
    plt = figure()
    channel_loss(plt)
    corners = arguments or ["tt", "ss_hot", "ss_cold"]
    for corner in corners:
        eye(plt, lane_run(corner), corner)
    slow = {corner: lane_run(corner) for corner in ("ss_hot", "ss_cold") if corner in corners}
    if slow:
        margin_scan(plt, slow)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
