"""Start-up time: when the supply current enters and stays within 5 % of the live working current."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dunlin import measure  # noqa: E402
from dunlin.channel import report  # noqa: E402

# A channel whose bias has started draws about 300 uA; one stuck at zero draws leakage
LIVE_UA = 100.0


def main(folder):
    working = float(np.loadtxt(folder / "startup_op.txt", skiprows=1, ndmin=2)[0, -1])
    report(working_ua=working)
    if working < LIVE_UA:
        sys.exit(f"the operating point draws {working:.3g} uA, so it is not the live state")
    rows = np.loadtxt(folder / "startup_tran.txt", skiprows=1, ndmin=2)
    time, current = rows[:, 0], rows[:, 1]
    settled = measure.last_entry(time, current, working, 0.05)
    report(final_ua=float(current[-1]), time_us=settled * 1e6)


if __name__ == "__main__":
    main(Path(os.environ.get("SIGNOFF_DIR", ".")))
