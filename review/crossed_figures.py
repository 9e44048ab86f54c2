"""Collect the figures of the crossed-corner runs into one CSV."""
import csv
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures(log):
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def main(root="build/signoff", out="build/crossed/figures.csv"):
    rows = []
    for folder in sorted(Path(root).glob("crossed_*")):
        for log in sorted(folder.glob("spec/*/*/run.log")):
            bench, corner = log.parts[-3], log.parts[-2]
            for name, value in figures(log).items():
                rows.append((bench, corner, name, value))
    with open(out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("bench", "corner", "figure", "value"))
        writer.writerows(rows)
    print(f"{len(rows)} figures to {out}")


if __name__ == "__main__":
    main(*sys.argv[1:])
