"""The fitting script: python3 -m piro.fit MODE, run by signoff in the corner's folder."""

import sys

from . import lane, measure, spice, waves

MODES = {"lane": lane.main}
LATER = ("model", "afe", "noise")


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in (*MODES, *LATER):
        print(f"usage: python3 -m piro.fit {{{'|'.join((*MODES, *LATER))}}}", file=sys.stderr)
        return 2
    if arguments[0] in LATER:
        print(f"mode {arguments[0]} is not built yet", file=sys.stderr)
        return 2
    try:
        return MODES[arguments[0]]()
    except (spice.SpiceError, measure.MeasureError, waves.WaveError) as failure:
        print(f"lane failed: {failure}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
