"""The fitting script: python3 -m piro.fit MODE, run by signoff in the corner's folder.

A fit whose misfit passes its bound goes on with what it fitted, and the mode prints
fit_misfit_excess_pct, which a goal of the bench holds at or below zero. With
PIRO_STRICT_FITS=1, as the make targets outside sign-off set it, such a fit raises
fits.FitError instead, and the mode stops here with exit 1.
"""

import sys

from . import afe, dcoc_mode, fits, lane, measure, model_mode, params, polezero, spice, waves

MODES = {"afe": afe.afe_main, "dcoc": dcoc_mode.main, "lane": lane.main, "model": model_mode.main,
         "noise": afe.noise_main}
FAILURES = (spice.SpiceError, measure.MeasureError, waves.WaveError, fits.FitError, polezero.FitError,
            params.ParamsError, model_mode.ModelError, dcoc_mode.DcocError)


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in MODES:
        print(f"usage: python3 -m piro.fit {{{'|'.join(MODES)}}}", file=sys.stderr)
        return 2
    try:
        return MODES[arguments[0]]()
    except FAILURES as failure:
        print(f"{arguments[0]} failed: {failure}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
