"""Linear swing of VZ above VREF1: the span where the loaded DC gain stays within 3 dB of its value at VREF1."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dunlin import measure  # noqa: E402
from dunlin.channel import report  # noqa: E402


def main(folder):
    rows = np.loadtxt(folder / "headroom.txt", skiprows=1, ndmin=2)
    vz, vin, vref1 = rows[:, 1], rows[:, 2], rows[:, 3]
    gain = np.gradient(vz, vin)
    reference = float(np.median(vref1))
    span = measure.linear_span(vz, gain, reference)
    report(gain_at_vref1_db=20 * np.log10(np.interp(reference, np.sort(vz), np.abs(gain)[np.argsort(vz)])),
           vz_linear_mv=1e3 * span)


if __name__ == "__main__":
    main(Path(os.environ.get("SIGNOFF_DIR", ".")))
