"""Swings and 1 dB compression inputs from the DC sweeps of equalizer_linearity."""
import os
import pathlib

import numpy as np

STAGES = (
    ("ctle", ("v(xfe.tia_out)", "v(xfe.tia_ref)"), ("v(xfe.ctle_s)", "v(xfe.ctle_r)")),
    ("vga1", ("v(xfe.ctle_s)", "v(xfe.ctle_r)"), ("v(xfe.vga_r1)", "v(xfe.vga_s1)")),
    ("vga2", ("v(xfe.vga_r1)", "v(xfe.vga_s1)"), ("v(xfe.vga_r2)", "v(xfe.vga_s2)")),
    ("vga3", ("v(xfe.vga_r2)", "v(xfe.vga_s2)"), ("v(out_p)", "v(out_n)")),
)


def table(path):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    values = np.array([[float(item) for item in line.split()] for line in lines[1:] if line.strip()])
    return {name: values[:, index] for index, name in enumerate(names)}


def peak_to_peak(signal, centre, half):
    """|signal| from centre - half to centre + half steps of the sweep, for every half."""
    return np.abs(signal[centre + half] - signal[centre - half])


def compression(entry, exit, centre, count):
    """(input peak to peak at 1 dB of gain change, the largest input reached, gain change at every half).

    The gain of the smallest swing is the small-signal reference. Compression and
    expansion both count, since both bend the eye.
    """
    halves = np.arange(1, count + 1)
    into = peak_to_peak(entry, centre, halves)
    out = peak_to_peak(exit, centre, halves)
    change = 20 * np.log10((out / into) / (out[0] / into[0]))
    beyond = np.nonzero(np.abs(change) >= 1.0)[0]
    if beyond.size == 0:
        return None, into.max(), change
    k = int(beyond[0])
    if k == 0:
        return into[0], into.max(), change
    share = (1.0 - abs(change[k - 1])) / (abs(change[k]) - abs(change[k - 1]))
    return into[k - 1] + share * (into[k] - into[k - 1]), into.max(), change


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    swing = float(os.environ.get("SIGNOFF_IPH_PP", "100e-6"))
    step = 5e-6
    half = int(round(swing / 2 / step))
    hf = {}
    for line in (folder / "run.log").read_text().splitlines():
        if line.startswith("lin_hf_"):
            name, values = line.split(" = ")
            hf[name[len("lin_hf_"):]] = [float(item) for item in values.split()]
    for path in sorted(folder.glob("lin-a*-c*-v*.dat")):
        _, average, ctle, vga = path.stem.split("-")
        tag = f"{average}_{ctle}_{vga}"
        data = table(path)
        centre = len(data["v(xfe.tia_out)"]) // 2
        count = centre
        for name, entry, exit in STAGES:
            into = data[entry[0]] - data[entry[1]]
            out = data[exit[0]] - data[exit[1]]
            found, reached, change = compression(into, out, centre, count)
            print(f"lin_{name}_in_mv_{tag} = {1e3 * peak_to_peak(into, centre, half):.1f}")
            print(f"lin_{name}_change_db_{tag} = {change[half - 1]:.2f}")
            column = [stage for stage, _, _ in STAGES].index(name)
            if column < 3:
                ends = [20 * np.log10(hf[f"{tag}_p{point}"][column] / hf[f"{tag}_p2"][column]) for point in (1, 3)]
                print(f"lin_{name}_hf_change_db_{tag} = {min(ends, key=lambda value: -abs(value)):.2f}")
            if found is None:
                print(f"lin_{name}_p1db_above_mv_{tag} = {1e3 * reached:.1f}")
            else:
                print(f"lin_{name}_p1db_mv_{tag} = {1e3 * found:.1f}")


if __name__ == "__main__":
    main()
