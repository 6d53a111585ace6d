"""Phase margins of both amplifiers, integrating and in reset, from Tian probes at each output."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dunlin import channel, measure  # noqa: E402
from dunlin.ngspice import Session  # noqa: E402

# Each loop is swept twice, voltage probe then current probe. The first stage starts at 1 kHz,
# because below about 100 Hz the DC servo on IN closes a loop of its own with Cf.
LOOPS = (("csa", "csaout", "vz", "1k"), ("deb", "debout", "out", "10"))


def sweep(session, folder, name, driver, load, start, state):
    session.command(f"alterparam rst={state}")
    session.command(f"alterparam {name}_v=1")
    session.command("reset")
    session.command(f"ac dec 40 {start} 1g")
    session.command(f"wrdata {folder / f'{name}_{state}_v.txt'} v({driver}) v({load})")
    session.command(f"alterparam {name}_v=0")
    session.command(f"alterparam {name}_i=1")
    session.command("reset")
    session.command(f"ac dec 40 {start} 1g")
    session.command(f"wrdata {folder / f'{name}_{state}_i.txt'} i(v{name})")
    session.command(f"alterparam {name}_i=0")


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


def main():
    folder = channel.folder()
    session = Session(folder / "stability.log")
    session.command("set wr_singlescale")
    session.command("set wr_vecnames")

    # OPERATING POINTS SEEDED BY THE POWER-UP, ONE STATE AT A TIME
    for state in (0, 1):
        session.load(channel.deck("Dunlin power-up of the core in reset", "", top="core"))
        nodesets = channel.power_up_nodesets(session, state)
        session.load(channel.deck("Dunlin loop stability, Tian probes at each amplifier output", nodesets, top="core"))
        if state == 0:
            channel.check_operating_point(session)
        for name, driver, load, start in LOOPS:
            sweep(session, folder, name, driver, load, start, state)

    figures = {}
    for block, name in (("csa", "csa"), ("deboost", "deb")):
        margins = []
        for index, state in enumerate(("integrating", "reset")):
            margin, crossover = loop(folder, f"{name}_{index}")
            figures[f"{block}_{state}_pm_deg"] = margin
            figures[f"{block}_{state}_crossover_mhz"] = crossover / 1e6
            margins.append(margin)
        figures[f"{block}_pm_deg"] = min(margins)
    channel.report(**figures)


if __name__ == "__main__":
    main()
