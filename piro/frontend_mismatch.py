"""Tables of the front end's mismatch runs (review/frontend_mismatch.sp) at each corner."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError

PRINTED = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.M)
SAMPLE = re.compile(r"^sample_(\d+)\.run\.log$")

# figure, label, decimals
FIGURES = (
    ("dc_transimpedance_dbohm", "DC transimpedance, DCOC held (dBohm)", 1),
    ("ctle_dc_gain_db", "CTLE DC gain, signal half (dB)", 1),
    ("dcoc_path_gain", "sink gate to output at DC (V/V)", 2),
    ("sink_ua", "sink current (uA)", 1),
    ("tia_out_v", "TIA output (V)", 3),
    ("tia_offset_mv", "TIA output minus reference (mV)", 1),
    ("range_low_ua", "flag's low edge, photocurrent (uA)", 1),
    ("range_high_ua", "flag's high edge, photocurrent (uA)", 1),
    ("transimpedance_dbohm", "transimpedance at 100 MHz (dBohm)", 1),
    ("bandwidth_ghz", "-3 dB bandwidth (GHz)", 2),
)

# +1 where the chain keeps the lane's sign: the chain's DC transimpedance, the CTLE half
# (inverting at DC as at midband) and the DCOC loop (negative feedback)
SIGNS = ("dc_sign", "ctle_dc_sign", "loop_sign")
RANGE = ("balanced", "dcoc_in_range")
CODES = ("ctle_code", "vga_code")
REQUIRED = tuple(name for name, _, _ in FIGURES) + SIGNS + RANGE + CODES + ("dcoc_path_gain",)

# Where the sink gate no longer moves the output (nominal 0.5 to 2 V/V), the amplifier's
# current crosses zero only because its output devices leave saturation at a rail. That is
# no balance of the loop, so its sign and the flag's edges in photocurrent mean nothing there.
RAIL_GAIN = 0.01


def read_run(path):
    """{figure: value} of one run's log, the last value printed under each name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    found = {}
    for name, text in PRINTED.findall(path.read_text(errors="replace")):
        if name not in REQUIRED:
            continue
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path.name}: {name} = {text} is not a number") from None
        if not np.isfinite(value):
            raise MeasureError(f"{path.name}: {name} is not finite")
        found[name] = value
    missing = [name for name in REQUIRED if name not in found]
    if missing:
        raise MeasureError(f"{path.name} printed no {', '.join(missing)}")
    return found


def railed(figures):
    return figures["balanced"] < 0.5 or abs(figures["dcoc_path_gain"]) < RAIL_GAIN


def losses(figures):
    """What a run lost: 'sign' when the chain, the CTLE half or the loop turns over, 'range' off the DCOC's range."""
    lost = []
    signs = SIGNS[:2] if railed(figures) else SIGNS
    if any(figures[name] <= 0 for name in signs):
        lost.append("sign")
    if railed(figures) or figures["dcoc_in_range"] < 0.5:
        lost.append("range")
    return lost


def spread(values):
    """(least, greatest, sigma) of two or more values, sigma with n - 1."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError("a spread needs two values or more")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value of the spread is not finite")
    return float(values.min()), float(values.max()), float(values.std(ddof=1))


def corner(folder, samples):
    """Nominal run, sample runs and failures of one corner's folder (nominal.run.log, sample_N.run.log)."""
    folder = Path(folder)
    nominal = read_run(folder / "nominal.run.log")
    runs, failed = {}, {}
    for seed in range(1, samples + 1):
        try:
            runs[seed] = read_run(folder / f"sample_{seed}.run.log")
        except MeasureError as error:
            failed[seed] = str(error)
    for seed, figures in runs.items():
        if any(figures[name] != nominal[name] for name in CODES):
            raise MeasureError(f"sample {seed} of {folder.name} ran at other codes than its nominal run")
    lost = {seed: losses(figures) for seed, figures in runs.items() if losses(figures)}
    return {"name": folder.name, "nominal": nominal, "runs": runs, "failed": failed, "lost": lost}


def number(value, decimals):
    text = f"{value:.{decimals}f}"
    return f"{0.0:.{decimals}f}" if float(text) == 0 else text


def rows(result):
    """(label, nominal, least, greatest, sigma) of each figure, as text."""
    table = []
    for name, label, decimals in FIGURES:
        values = [figures[name] for figures in result["runs"].values()]
        nominal = result["nominal"][name]

        # the deck prints -1 for a flag edge that it did not find
        if name.startswith("range_"):
            values = [figures[name] for figures in result["runs"].values()
                      if figures[name] >= 0 and not railed(figures)]
            nominal = nominal if nominal >= 0 and not railed(result["nominal"]) else None
        cells = [number(value, decimals) for value in spread(values)] if len(values) >= 2 else ["n/a"] * 3
        table.append((label, "n/a" if nominal is None else number(nominal, decimals), *cells))
    return table


def seeds_text(seeds):
    return f" ({'seed' if len(seeds) == 1 else 'seeds'} {', '.join(map(str, seeds))})" if seeds else ""


def title(result):
    return f"{result['name']}, CTLE {result['nominal']['ctle_code']:.0f} / VGA {result['nominal']['vga_code']:.0f}"


def verdict(result, samples):
    text = f"{title(result)}: {len(result['runs'])} of {samples} samples"
    for kind in ("sign", "range"):
        seeds = [seed for seed, lost in result["lost"].items() if kind in lost]
        text += f", {kind} lost in {len(seeds)}" + seeds_text(seeds)
    rails = [seed for seed, figures in result["runs"].items() if railed(figures)]
    if rails:
        text += f", gate at a rail in {len(rails)}" + seeds_text(rails)
    nominal = losses(result["nominal"])
    if nominal:
        text += f", nominal run lost its {' and '.join(nominal)}"
    return text


def plain(result, samples):
    header = ("Figure", "Nominal", "Least", "Greatest", "Sigma")
    table = [header, *rows(result)]
    widths = [max(len(row[k]) for row in table) for k in range(len(header))]
    lines = [verdict(result, samples)]
    for row in table:
        lines.append("  " + row[0].ljust(widths[0]) + "".join("  " + cell.rjust(width)
                                                            for cell, width in zip(row[1:], widths[1:])))
    return "\n".join(lines)


def rst(result, samples):
    lines = [verdict(result, samples) + ".", "", f".. list-table:: {title(result)}", "   :header-rows: 1", ""]
    for row in [("Figure", "Nominal", "Least", "Greatest", "Sigma"), *rows(result)]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the make target's folder, one subfolder a corner")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--rst", action="store_true", help="reStructuredText tables for the document")
    args = parser.parse_args(argv)

    failed = False
    for name in args.corners:
        result = corner(Path(args.folder) / name, args.samples)
        print((rst if args.rst else plain)(result, args.samples))
        print()
        for seed, error in result["failed"].items():
            print(f"{name} sample {seed} failed: {error}")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
