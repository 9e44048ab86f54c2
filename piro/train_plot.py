"""Training trace plot from the model: python3 -m piro.train_plot TRACE LOG PNG [RUN]."""

import sys
from pathlib import Path


def read_trace(path):
    points = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 5:
            raise ValueError(f"{path}:{number}: expected ctle vga early late score, got {line!r}")
        ctle, vga, early, late, score = (int(field) for field in fields)
        points.append({"ctle": ctle, "vga": vga, "early": early, "late": late, "score": score})
    if not points:
        raise ValueError(f"{path} holds no trained code")
    return points


def trained_codes(log):
    """The codes the simulator settled on, from its ctle_code and vga_code lines."""
    codes = {}
    for line in Path(log).read_text().splitlines():
        name, _, value = line.partition("=")
        if name.strip() in ("ctle_code", "vga_code"):
            codes[name.strip()] = int(float(value))
    if len(codes) != 2:
        raise ValueError(f"{log}: no ctle_code and vga_code lines")
    return codes["ctle_code"], codes["vga_code"]


def winner(points, codes):
    for point in points:
        if (point["ctle"], point["vga"]) == codes:
            return point
    raise ValueError(f"the trained codes {codes} are not in the trace")


def draw(points, codes, output, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    chosen = winner(points, codes)
    first_vga = points[0]["vga"]
    ctle_scan = [point for point in points if point["vga"] == first_vga]
    vga_scan = [point for point in points if chosen and point["ctle"] == chosen["ctle"]]

    fig, axes = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100, sharey=True)
    for axis, scan, key, label in ((axes[0], ctle_scan, "ctle", f"CTLE code (VGA code {first_vga})"),
                                   (axes[1], vga_scan, "vga", f"VGA code (CTLE code {chosen['ctle'] if chosen else '-'})")):
        for point in sorted(scan, key=lambda item: item[key]):
            code = point[key]
            is_winner = point is chosen
            if point["score"] < 0:
                axis.plot([code], [0], "x", color="tab:red")
                continue
            color = "tab:red" if is_winner else "tab:blue"
            axis.plot([code, code], [-point["early"], point["late"]], color=color, linewidth=6 if is_winner else 4,
                      solid_capstyle="butt")
            axis.plot([code], [0], "_", color="black", markersize=10)
        axis.set_xlabel(label)
        axis.grid(True, linewidth=0.3)
        axis.set_xticks(sorted({point[key] for point in scan}))
    axes[0].set_ylabel("error-free offset from centre (steps)")
    axes[0].set_ylim(-17, 17)
    if chosen:
        fig.suptitle(f"Training margins, winner CTLE {chosen['ctle']} / VGA {chosen['vga']} "
                     f"(-{chosen['early']} / +{chosen['late']} steps, red)", fontsize=9)
    fig.text(0.01, 0.01, f"piro/train_plot.py, lane model {run}", fontsize=6, color="grey")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(output)
    plt.close(fig)


def main(argv):
    if len(argv) not in (4, 5):
        print("usage: python3 -m piro.train_plot TRACE LOG PNG [RUN]", file=sys.stderr)
        return 2
    run = argv[4] if len(argv) == 5 else "run"
    draw(read_trace(argv[1]), trained_codes(argv[2]), argv[3], run)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
