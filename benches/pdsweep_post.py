"""Steps of the first two full frames after the reset hold that follows power-down, against their ideals."""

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
# The sequencer opens a new sweep after the hold, so the frames after it carry codes 0 and 1
CODES = (0, 1)


def main(folder, vddd):
    rows = np.loadtxt(folder / "pdsweep.txt", skiprows=1, ndmin=2)
    time, out, sample, reset = rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3]
    held = (time > PD_ON + 0.1e-6) & (time < HOLD_END - 0.1e-6)
    if not held.any() or reset[held].min() < vddd / 2:
        raise measure.MeasureError("RST was not held high from PD rising to the end of the hold")
    strobes = measure.strobe_times(time, sample, vddd / 2)
    during = [moment for moment in strobes if PD_ON < moment < HOLD_END]
    if during:
        raise measure.MeasureError(f"SAMPLE strobed at {during[0]:g} s, inside the power-down hold")
    after = [moment for moment in strobes if moment > HOLD_END]
    if len(after) != 2 * len(CODES):
        raise measure.MeasureError(f"{len(after)} strobes after the hold, expected {2 * len(CODES)}")
    steps = measure.sampled_steps(time, out, after, READ_DELAY)
    first = measure.sampled_steps(time, out, strobes[:2], READ_DELAY)[0]
    error = measure.worst_error_pct_fs(steps, [ideal_test_step(code) for code in CODES], FULL_SCALE_V)
    report(**{f"code{code}_step_mv": 1e3 * step for code, step in zip(CODES, steps)}, error_pct_fs=error,
           before_error_pct_fs=measure.worst_error_pct_fs([first], [ideal_test_step(0)], FULL_SCALE_V))


if __name__ == "__main__":
    main(Path(os.environ.get("SIGNOFF_DIR", ".")), float(os.environ.get("SIGNOFF_VDDD", "1.2")))
