"""Step of the first full frame after the reset hold that follows power-down, against its ideal."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dunlin import measure  # noqa: E402
from dunlin.channel import FULL_SCALE_V, ideal_test_step, report  # noqa: E402
from frames_post import READ_DELAY  # noqa: E402

PD_ON = 25e-6
PD_OFF = 35e-6
HOLD_END = PD_OFF + 20e-6
# The baseline strobe comes 25 clock cycles into its frame
BASELINE_DELAY = 2.5e-6


def main(folder, vddd):
    rows = np.loadtxt(folder / "pdsweep.txt", skiprows=1, ndmin=2)
    time, out, sample, reset = rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3]
    held = (time > PD_ON + 0.1e-6) & (time < HOLD_END - 0.1e-6)
    if not held.any() or reset[held].min() < vddd / 2:
        raise measure.MeasureError("RST was not held high from PD rising to the end of the hold")
    strobes = measure.strobe_times(time, sample, vddd / 2)
    code = measure.first_full_frame(strobes, HOLD_END, BASELINE_DELAY)
    step = measure.sampled_steps(time, out, strobes[2 * code:2 * code + 2], READ_DELAY)[0]
    first = measure.sampled_steps(time, out, strobes[:2], READ_DELAY)[0]
    error = measure.worst_error_pct_fs([step], [ideal_test_step(code)], FULL_SCALE_V)
    report(code=code, step_mv=1e3 * step, error_pct_fs=error,
           before_error_pct_fs=measure.worst_error_pct_fs([first], [ideal_test_step(0)], FULL_SCALE_V))


if __name__ == "__main__":
    main(Path(os.environ.get("SIGNOFF_DIR", ".")), float(os.environ.get("SIGNOFF_VDDD", "1.2")))
