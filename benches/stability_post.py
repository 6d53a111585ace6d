"""Phase margins from the Tian-probe runs of the stability deck."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dunlin import measure  # noqa: E402
from dunlin.channel import report  # noqa: E402


def read(path):
    """A wrdata file with one scale column and real, imaginary pairs (or one column) per vector."""
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    if rows.shape[0] < 2:
        raise measure.MeasureError(f"{path} holds no sweep")
    return rows


def loop(folder, name):
    driven = read(folder / f"{name}_v.txt")
    injected = read(folder / f"{name}_i.txt")
    if driven.shape[1] != 5 or injected.shape[1] != 3 or len(driven) != len(injected):
        raise measure.MeasureError(f"{name}: unexpected columns {driven.shape}, {injected.shape}")
    frequency = driven[:, 0]
    v_driver = driven[:, 1] + 1j * driven[:, 2]
    v_load = driven[:, 3] + 1j * driven[:, 4]
    # The probe's branch current flows from the load side into the driver side
    i_driver = -(injected[:, 1] + 1j * injected[:, 2])
    return measure.phase_margin(frequency, measure.tian_loop_gain(v_driver, v_load, i_driver))


def main(folder):
    with open(folder / "op_integrating.txt") as file:
        names = [name[2:-1] for name in file.readline().split() if name.startswith("v(")]
        levels = np.loadtxt(file, ndmin=2)[0, -len(names):] if names else []
    offsets = measure.after_reset_offsets(dict(zip(names, levels)))
    report(**{f"op_{name}_mv": 1e3 * value for name, value in offsets.items()})

    figures = {}
    for block, states in (("csa", ("integrating", "reset")), ("deboost", ("integrating", "reset"))):
        margins = []
        for index, state in enumerate(states):
            margin, crossover = loop(folder, f"{block[:3]}_{index}")
            figures[f"{block}_{state}_pm_deg"] = margin
            figures[f"{block}_{state}_crossover_mhz"] = crossover / 1e6
            margins.append(margin)
        figures[f"{block}_pm_deg"] = min(margins)
    report(**figures)


if __name__ == "__main__":
    main(Path(os.environ.get("SIGNOFF_DIR", ".")))
