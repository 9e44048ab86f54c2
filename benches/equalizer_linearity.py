"""Swings, gain changes and 1 dB compression inputs from the sweeps of equalizer_linearity."""
import os
import pathlib

import numpy as np

# stage, its input pair, its output pair; every difference rises with the light
STAGES = (
    ("ctle", ("v(xfe.tia_ref)", "v(xfe.tia_out)"), ("v(xfe.ctle_s)", "v(xfe.ctle_r)")),
    ("vga1", ("v(xfe.ctle_s)", "v(xfe.ctle_r)"), ("v(xfe.vga_r1)", "v(xfe.vga_s1)")),
    ("vga2", ("v(xfe.vga_r1)", "v(xfe.vga_s1)"), ("v(xfe.vga_r2)", "v(xfe.vga_s2)")),
    ("vga3", ("v(xfe.vga_r2)", "v(xfe.vga_s2)"), ("v(out_p)", "v(out_n)")),
)
STEP_AMPS = 5e-6


def table(path):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    values = np.array([[float(item) for item in line.split()] for line in lines[1:] if line.strip()])
    return {name: values[:, index] for index, name in enumerate(names)}


def compression(into, out, centre):
    """(input peak to peak at 1 dB of gain change or None, the largest input reached, change, side change).

    Each half swing k takes the points k steps either side of the average. The change
    compares the peak-to-peak gain with the small-signal one, as a sine's fundamental
    would, so it sees compression and expansion. The side change compares the gain of
    each side, from the average to its end, and keeps the side further off, so it also
    sees the asymmetry of even-order distortion.
    """
    halves = np.arange(1, centre + 1)
    entry = np.abs(into[centre + halves] - into[centre - halves])
    exit = np.abs(out[centre + halves] - out[centre - halves])
    change = 20 * np.log10((exit / entry) / (exit[0] / entry[0]))
    small = (out[centre + 1] - out[centre - 1]) / (into[centre + 1] - into[centre - 1])
    sides = [20 * np.log10(((out[centre + sign * halves] - out[centre]) / (into[centre + sign * halves] - into[centre]))
                           / small) for sign in (1, -1)]
    side = np.where(np.abs(sides[0]) >= np.abs(sides[1]), sides[0], sides[1])
    beyond = np.nonzero(np.abs(change) >= 1.0)[0]
    if beyond.size == 0:
        return None, entry.max(), change, side
    k = int(beyond[0])
    if k == 0:
        return entry[0], entry.max(), change, side
    share = (1.0 - abs(change[k - 1])) / (abs(change[k]) - abs(change[k - 1]))
    return entry[k - 1] + share * (entry[k] - entry[k - 1]), entry.max(), change, side


def transition_change(levels, gains):
    """Gain change in dB of a fast step across the swing: the small-signal gain averaged over the input it crosses."""
    levels, gains = np.asarray(levels), np.asarray(gains)
    crossed = np.trapezoid(gains, levels) / (levels[-1] - levels[0])
    return 20 * np.log10(crossed / gains[len(gains) // 2])


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    half = int(round(float(os.environ.get("SIGNOFF_IPH_PP", "100e-6")) / 2 / STEP_AMPS))
    fast = {}
    for line in (folder / "run.log").read_text().splitlines():
        if line.startswith("lin_hf_"):
            name, values = line.split(" = ")
            fast[name[len("lin_hf_"):]] = [float(item) for item in values.split()]

    for path in sorted(folder.glob("lin-a*-c*-v*.dat")):
        tag = "_".join(path.stem.split("-")[1:])
        data = table(path)
        centre = len(data["v(xfe.tia_out)"]) // 2
        points = [centre + (point - 3) * half // 2 for point in range(1, 6)]
        for column, (name, entry, exit) in enumerate(STAGES):
            into = data[entry[0]] - data[entry[1]]
            out = data[exit[0]] - data[exit[1]]
            found, reached, change, side = compression(into, out, centre)
            print(f"lin_{name}_in_mv_{tag} = {1e3 * abs(into[centre + half] - into[centre - half]):.1f}")
            print(f"lin_{name}_change_db_{tag} = {change[half - 1]:.2f}")
            print(f"lin_{name}_side_change_db_{tag} = {side[half - 1]:.2f}")
            if column < 3:
                gains = [fast[f"{tag}_p{point}"][column] for point in range(1, 6)]
                print(f"lin_{name}_fast_change_db_{tag} = {transition_change(into[points], gains):.2f}")
            if found is None:
                print(f"lin_{name}_p1db_above_mv_{tag} = {1e3 * reached:.1f}")
            else:
                print(f"lin_{name}_p1db_mv_{tag} = {1e3 * found:.1f}")


if __name__ == "__main__":
    main()
