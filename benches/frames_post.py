"""Steps of the eight-code sweep read at the sequencer's SAMPLE strobes, against 2 Ctest (TESTH - TESTL) / Cf."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dunlin import measure  # noqa: E402
from dunlin.channel import FULL_SCALE_V, ideal_test_step, report  # noqa: E402

FRAME = 10e-6
# OUT is read half a clock after each strobe rises, while SAMPLE is still high
READ_DELAY = 50e-9


def main(folder, vddd):
    rows = np.loadtxt(folder / "frames.txt", skiprows=1, ndmin=2)
    time, out, sample = rows[:, 0], rows[:, 1], rows[:, 2]
    strobes = measure.strobe_times(time, sample, vddd / 2)
    if len(strobes) != 16:
        raise measure.MeasureError(f"the sweep gave {len(strobes)} SAMPLE strobes, not 16")
    steps = measure.sampled_steps(time, out, strobes, READ_DELAY)
    ideal = [ideal_test_step(code) for code in range(8)]
    figures = {f"step_code{code}_mv": 1e3 * step for code, step in enumerate(steps)}
    figures["worst_error_pct_fs"] = measure.worst_error_pct_fs(steps, ideal, FULL_SCALE_V)
    # Empty frame after code 7, read at the same cycles of the next frame
    lag = measure.sampled_steps(time, out, [strobes[-2] + FRAME, strobes[-1] + FRAME], READ_DELAY)[0]
    figures["lag_pct_fs"] = 100 * lag / FULL_SCALE_V
    report(**figures)


if __name__ == "__main__":
    main(Path(os.environ.get("SIGNOFF_DIR", ".")), float(os.environ.get("SIGNOFF_VDDD", "1.2")))
