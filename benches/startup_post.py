"""Start-up time: when the supply current enters and stays within 5 % of the live working current.

With the argument ramp, the deck ramped VDDA in RAMP, and the time counts from the end of the ramp.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dunlin import measure  # noqa: E402
from dunlin.channel import report  # noqa: E402

# A channel whose bias has started draws about 300 uA; one stuck at zero draws leakage
LIVE_UA = 100.0
RAMP = 100e-6


def live_working(folder, name):
    """Working current of a deck's operating point (NAME_op.txt), reported; a run that is not live stops here."""
    working = float(np.loadtxt(folder / f"{name}_op.txt", skiprows=1, ndmin=2)[0, -1])
    report(working_ua=working)
    if working < LIVE_UA:
        sys.exit(f"the operating point draws {working:.3g} uA, so it is not the live state")
    return working


def main(folder, name="startup", ramp=0.0):
    working = live_working(folder, name)
    rows = np.loadtxt(folder / f"{name}_tran.txt", skiprows=1, ndmin=2)
    time, current = rows[:, 0], rows[:, 1]
    if time[-1] <= ramp:
        raise measure.MeasureError(f"the run ends at {time[-1]:g} s, before the ramp does")
    after = time >= ramp
    settled = measure.last_entry(time[after], current[after], working, 0.05)
    report(final_ua=float(current[-1]), time_us=(settled - ramp) * 1e6)


if __name__ == "__main__":
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if sys.argv[1:] == ["ramp"]:
        main(folder, "ramp", RAMP)
    elif sys.argv[1:]:
        sys.exit(f"unknown argument {' '.join(sys.argv[1:])}")
    else:
        main(folder)
