"""Running ngspice on the decks that the fitting script writes."""

import os
import re
import subprocess
from pathlib import Path

FAILURE = re.compile(r"(?im)^\s*(error\b(?!\s*=)|fatal\b)|simulation\(s\) aborted|timestep too small|"
                     r"no such vector|unable to open|undefined parameter|unknown subckt|"
                     r"could not find a valid modelname|too (few|many) parameters")


class SpiceError(RuntimeError):
    """A simulation that failed or whose log shows an error."""


def corner():
    """The corner's settings from signoff's environment; a missing one is an error."""
    wanted = {"corner": str, "vdd": float, "temp": float, "iph_pp": float, "iph_avg": float,
              "bit_rate": float, "c_pd": float, "l_bond": float, "header": str, "netlist": str, "dir": str}
    found = {}
    for name, kind in wanted.items():
        key = f"SIGNOFF_{name.upper()}"
        if key not in os.environ:
            raise SpiceError(f"{key} is not set: run this through signoff")
        try:
            found[name] = kind(os.environ[key])
        except ValueError:
            raise SpiceError(f"{key} = {os.environ[key]!r} is not a {kind.__name__}") from None
    for name in ("header", "netlist"):
        if not Path(found[name]).is_file():
            raise SpiceError(f"{found[name]} does not exist")
    if found["bit_rate"] <= 0 or found["iph_pp"] <= 0 or found["iph_avg"] < found["iph_pp"] / 2:
        raise SpiceError("bit_rate and iph_pp must be positive and iph_avg at least half of iph_pp")
    return found


def run(deck):
    """Run one deck in its own folder; the log sits beside it. The bench's minutes bound the time."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise SpiceError(f"ngspice exited with {done.returncode} on {deck}; see {log}")
    bad = FAILURE.search(done.stdout + done.stderr)
    if bad:
        raise SpiceError(f"{deck.name}: '{bad.group(0).strip()}'; see {log}")
    return log
