"""Runs the lane mode with behavioural stand-ins in place of the named levels (development deck only).

    PIRO_STANDINS="frontend samplers" signoff sim signoff/piro.toml lane_dev --corner tt
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from piro import fit, lane  # noqa: E402

replaced = os.environ.get("PIRO_STANDINS", "frontend samplers clocking deserializer").split()
kept = [level for level in lane.LEVELS if Path(level).stem not in replaced]
folder = Path(__file__).with_name("standins")
leaves = sorted(str(path) for path in Path(lane.ROOT, "blocks").glob("*.sp")) if kept[:-1] else []
lane.LEVELS = [str(folder / f"{name}.sp") for name in ["models", *replaced]] + leaves + kept
sys.exit(fit.main(["lane"]))
