"""Training traces from the model: python3 -m piro.train_plot PNG RUN CORNER=TRACE [CORNER=TRACE ...]."""

import re
import sys
from pathlib import Path

TRAINED = re.compile(r"^#\s*trained ctle (\d+) vga (\d+) data offset (\d+)(?: slice level (-?\d+))?\s*$")
TOP = re.compile(r"^#\s*(CTLE|VGA) code (\d+) is the top of its range\s*$")
FLOOR = re.compile(r"^#\s*floor probe ctle (\d+) vga (\d+) at (\d+) steps: (open|closed)\s*$")
VERTICAL = re.compile(r"^#\s*vertical ctle (\d+) vga (\d+) offset (\d+) top (-?\d+) bottom (-?\d+) opening (-?\d+) "
                      r"centre (-?\d+)( limit)?\s*$")
SLICE = re.compile(r"^#\s*slice level (-?\d+)\s*$")
CENTRE = 16
SLICE_HIGHEST = 31
SLICE_LOWEST = -32


def vertical_scan(match, where):
    """One vertical scan's fields, checked against each other."""
    ctle, vga, offset, top, bottom, opening, centre = (int(field) for field in match.groups()[:7])
    limit = match.group(8) is not None
    if not SLICE_LOWEST <= bottom <= top <= SLICE_HIGHEST:
        raise ValueError(f"{where}: slice levels {bottom} to {top} are not a scan within {SLICE_LOWEST}..{SLICE_HIGHEST}")
    if opening != top - bottom or centre != (top + bottom) // 2:
        raise ValueError(f"{where}: opening {opening} and centre {centre} don't follow from {top} and {bottom}")
    if limit != (top == SLICE_HIGHEST or bottom == SLICE_LOWEST):
        raise ValueError(f"{where}: the limit flag {'is' if limit else 'is not'} set for a scan from {bottom} to {top}")
    return {"ctle": ctle, "vga": vga, "offset": offset, "top": top, "bottom": bottom, "opening": opening,
            "centre": centre, "limit": limit}


def read_trace(path):
    """The scanned codes, the winner's codes, operating offset and slice level (None in a trace from before the
    slice level), the codes reported at the top of range, the VGA floor's probes as (vga, steps, open), and the
    vertical scans with the slice level set after each."""
    points, trained, top, floor, verticals = [], None, [], [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("#"):
            if match := TRAINED.match(line):
                trained = tuple(None if field is None else int(field) for field in match.groups())
            elif match := VERTICAL.match(line):
                verticals.append(vertical_scan(match, f"{path}:{number}"))
            elif match := SLICE.match(line):
                if not verticals:
                    raise ValueError(f"{path}:{number}: a slice level before any vertical scan")
                verticals[-1]["slice"] = int(match.group(1))
            elif match := TOP.match(line):
                top.append(f"{match.group(1)} {match.group(2)}")
            elif match := FLOOR.match(line):
                floor.append((int(match.group(2)), int(match.group(3)), match.group(4) == "open"))
            continue
        fields = line.split()
        if len(fields) != 5:
            raise ValueError(f"{path}:{number}: expected ctle vga early late score, got {line!r}")
        ctle, vga, early, late = (int(field) for field in fields[:4])
        points.append({"ctle": ctle, "vga": vga, "early": early, "late": late, "score": float(fields[4])})
    if not points:
        raise ValueError(f"{path} holds no scanned code")
    if trained is None:
        raise ValueError(f"{path} has no trained line, so training found no span")
    return points, trained, top, floor, verticals


def draw(traces, output, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(len(traces), 3, figsize=(10, 2.4 * len(traces) + 0.4), dpi=100, squeeze=False,
                             gridspec_kw={"width_ratios": (3, 3, 2)})
    for row, (corner, (points, trained, top, floor, verticals)) in enumerate(traces):
        ctle, vga, offset, slice_level = trained
        first_vga = points[0]["vga"]
        scans = ((axes[row][0], [p for p in points if p["vga"] == first_vga], "ctle", f"CTLE code (VGA {first_vga})"),
                 (axes[row][1], [p for p in points if p["ctle"] == ctle], "vga", f"VGA code (CTLE {ctle})"))
        for axis, scan, key, label in scans:
            for point in sorted(scan, key=lambda item: item[key]):
                code = point[key]
                if point["score"] < 0:
                    axis.plot([code], [0], "x", color="tab:red")
                    continue
                chosen = (point["ctle"], point["vga"]) == (ctle, vga)
                axis.plot([code, code], [-point["early"], point["late"]], color="tab:red" if chosen else "tab:blue",
                          linewidth=6 if chosen else 4, solid_capstyle="butt")
                if chosen:
                    axis.plot([code], [offset - CENTRE], "o", color="black", markersize=4)
            axis.axhline(0, color="black", linewidth=0.5)
            axis.set_xlabel(label, fontsize=8)
            axis.set_xticks(sorted({point[key] for point in scan}))
            axis.tick_params(labelsize=7)
            axis.grid(True, linewidth=0.3)
        # the VGA floor's probes at the operating offset: open (circle) or closed (cross)
        vga_axis = axes[row][1]
        for code, steps, clean in floor:
            vga_axis.plot([code], [0], "o" if clean else "x", color="tab:green" if clean else "grey", markersize=6,
                          fillstyle="none")
        if floor:
            vga_axis.set_xlim(-0.5, 7.5)
            vga_axis.set_xticks(range(8))
            vga_axis.set_xlabel(f"VGA code (CTLE {ctle}), floor at {floor[0][1]} steps: o open, x closed", fontsize=7)
        axes[row][0].set_ylabel(f"{corner}\nsteps from centre", fontsize=8)
        for axis in axes[row][:2]:
            axis.set_ylim(-16.5, 16.5)
        draw_verticals(axes[row][2], verticals, slice_level)
        winner = [p for p in points if (p["ctle"], p["vga"]) == (ctle, vga)][-1]
        note = f", top of range: {' and '.join(top)}" if top else ""
        level = "" if slice_level is None else f", slice level {slice_level}"
        axes[row][1].set_title(f"{corner}: CTLE {ctle} / VGA {vga}, span -{winner['early']} / +{winner['late']}, "
                               f"score {winner['score']:g}, offset {offset}{level}{note}", fontsize=7, loc="right")
    fig.text(0.01, 0.005, f"piro/train_plot.py, lane model, {run}; probe offset on, red: winner, dot: operating offset; "
             "vertical scans in slice steps, grey: reached the end of the range, never counted as open",
             fontsize=6, color="grey")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    fig.savefig(output)
    plt.close(fig)


def draw_verticals(axis, verticals, slice_level):
    """Each vertical scan as a bar from its bottom to its top slice level, the last one at the floor's code."""
    for index, scan in enumerate(verticals):
        last = index == len(verticals) - 1
        colour = "grey" if scan["limit"] else "tab:red" if last else "tab:blue"
        axis.plot([index, index], [scan["bottom"], scan["top"]], color=colour, linewidth=6, solid_capstyle="butt")
        axis.plot([index], [scan["centre"]], "o", color="black", markersize=3)
        for end, marker in ((scan["top"], "^"), (scan["bottom"], "v")):
            if end in (SLICE_HIGHEST, SLICE_LOWEST):
                axis.plot([index], [end], marker, color="black", markersize=5)
    if slice_level is not None:
        axis.axhline(slice_level, color="black", linewidth=0.8, linestyle="--")
    axis.axhline(0, color="black", linewidth=0.5)
    axis.set_xticks(range(len(verticals)))
    axis.set_xticklabels([f"{scan['ctle']}/{scan['vga']}" for scan in verticals], fontsize=7)
    axis.set_xlim(-0.7, max(len(verticals), 1) - 0.3)
    axis.set_ylim(SLICE_LOWEST - 1.5, SLICE_HIGHEST + 1.5)
    axis.set_xlabel("vertical scans, CTLE/VGA (dashed: slice level)", fontsize=7)
    axis.set_ylabel("slice steps", fontsize=7)
    axis.tick_params(labelsize=7)
    axis.grid(True, linewidth=0.3)


def main(argv):
    if len(argv) < 4 or any("=" not in item for item in argv[3:]):
        print("usage: python3 -m piro.train_plot PNG RUN CORNER=TRACE [CORNER=TRACE ...]", file=sys.stderr)
        return 2
    traces = [(corner, read_trace(path)) for corner, path in (item.split("=", 1) for item in argv[3:])]
    draw(traces, argv[1], argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
