"""Supply current while PD is high, and how long after PD falls it returns within 5 % of the working current."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dunlin import measure  # noqa: E402
from dunlin.channel import report  # noqa: E402
from startup_post import live_working  # noqa: E402

PD_OFF = 22e-6
# The current in power-down is read over the last 10 us before PD falls
WINDOW = 10e-6


def main(folder):
    working = live_working(folder, "powerdown")
    rows = np.loadtxt(folder / "powerdown_tran.txt", skiprows=1, ndmin=2)
    time, current = rows[:, 0], rows[:, 1]
    if time[-1] <= PD_OFF:
        raise measure.MeasureError(f"the run ends at {time[-1]:g} s, before PD falls")
    down = measure.mean_over(time, current, PD_OFF - WINDOW, PD_OFF)
    window = (time >= PD_OFF - WINDOW) & (time <= PD_OFF)
    levels = {name: measure.at(time, rows[:, column], PD_OFF) for column, name in enumerate(("in", "vz", "vref1", "vref2"), 2)}
    report(pd_current_ua=down, pd_current_peak_ua=float(np.max(np.abs(current[window]))),
           **{f"pd_{name}_v": value for name, value in levels.items()})
    after = time >= PD_OFF
    settled = measure.last_entry(time[after], current[after], working, 0.05)
    report(final_ua=float(current[-1]), wake_time_us=(settled - PD_OFF) * 1e6)


if __name__ == "__main__":
    main(Path(os.environ.get("SIGNOFF_DIR", ".")))
