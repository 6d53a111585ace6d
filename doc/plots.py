"""Datasheet plots from a sign-off run's folder: eight-code transfer and INL, noise density, frames, step."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dunlin import measure  # noqa: E402
from dunlin.channel import BASELINE, FINAL, INJECT, FULL_SCALE_V, ideal_test_step  # noqa: E402

READ_DELAY = 50e-9  # as the frames bench reads OUT after each strobe
CORNERS = ("typical", "slow", "fast")
SIZE = (6.0, 3.6)


def frames(run, corner):
    rows = np.loadtxt(run / "spec" / "frames" / corner / "frames.txt", skiprows=1, ndmin=2)
    return rows[:, 0], rows[:, 1], rows[:, 2]


def transfer(run, output):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 5.0), sharex=True)
    codes = np.arange(8)
    ideal = np.array([ideal_test_step(code) for code in codes])
    top.plot(codes, 1e3 * ideal, "k--", label="2 Ctest (TESTH - TESTL) / Cf")
    for corner in CORNERS:
        time, out, sample = frames(run, corner)
        strobes = measure.strobe_times(time, sample, 0.5 * np.max(sample))
        steps = np.array(measure.sampled_steps(time, out, strobes, READ_DELAY))
        fit = np.polyval(np.polyfit(codes, steps, 1), codes)
        top.plot(codes, 1e3 * steps, "o-", label=corner)
        bottom.plot(codes, 100 * (steps - fit) / FULL_SCALE_V, "o-", label=corner)
    top.set_ylabel("OUT step, mV")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.set_ylabel("INL, % FS")
    bottom.set_xlabel("test code")
    bottom.grid(alpha=0.3)
    figure.suptitle("Eight-code test sweep on the transistors (frames bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def row_values(run, name):
    """Each corner's figure of a specification row, from the run's values.csv."""
    found = {}
    for line in (run / "spec" / "values.csv").read_text().splitlines()[1:]:
        row, where, value, *_ = line.split(",")
        if row == name:
            found[where] = float(value)
    if not found:
        raise SystemExit(f"the run has no figure of row {name}")
    return found


def noise(run, output):
    enc = row_values(run, "enc") | row_values(run, "enc_stretch")
    rows = np.loadtxt(run / "spec" / "model" / "typical" / "noise_density.txt", ndmin=2)
    frequency, inoise, onoise, fitted = rows.T
    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(frequency, 1e9 * onoise, label="OUT, .noise of the core")
    axis.loglog(frequency, 1e9 * onoise * fitted / inoise, "--", label="the model's sources, fitted")
    axis.set_xlabel("frequency, Hz")
    axis.set_ylabel("output noise, nV/rtHz")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    text = "\n".join(f"ENC {where.replace(' temp=', ' at ') + (' C' if 'temp' in where else '')}: {value:.0f} e- rms" for where, value in sorted(enc.items()))
    axis.text(0.03, 0.05, text + "\n(noise bench, 1 kHz to 10 MHz)", transform=axis.transAxes, fontsize=8)
    axis.set_title("Output noise density, typical, trim code 4 (model bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def waveform(run, output):
    time, out, sample = frames(run, "typical")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(1e6 * time, out, lw=0.8, label="OUT")
    axis.plot(1e6 * time, 0.1 * sample / np.max(sample), lw=0.6, label="SAMPLE (scaled)")
    axis.set_xlabel("time, us")
    axis.set_ylabel("V")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    axis.set_title("Frames bench at typical: codes 0 to 7 run by the sequencer", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def step(run, output):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 5.0), sharex=True)
    for corner in CORNERS:
        rows = np.loadtxt(run / "spec" / "trim" / corner / "step.txt", skiprows=1, ndmin=2)
        time, out, vz, vg = rows.T
        base = measure.at(time, out, BASELINE)
        final = measure.at(time, out, FINAL)
        after = 1e6 * (time - INJECT)
        line, = top.plot(after, (out - base) / (final - base), label=corner)
        bottom.plot(after, vz - measure.at(time, vz, BASELINE), color=line.get_color(), label=f"VZ, {corner}")
        bottom.plot(after, vg - measure.at(time, vg, BASELINE), "--", color=line.get_color(), label=f"VG, {corner}")
    top.axhspan(0.95, 1.05, color="0.85", label="5 % band")
    top.set_ylabel("OUT step, normalised")
    top.legend(fontsize=8, loc="lower right")
    top.grid(alpha=0.3)
    bottom.set_ylabel("change from rest, V")
    bottom.set_xlabel("time after the hit, us")
    bottom.set_xlim(-0.2, 3.0)
    bottom.legend(fontsize=7, ncol=3)
    bottom.grid(alpha=0.3)
    figure.suptitle("40 fC hit at the trimmed code (trim bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main(run, folder):
    run, folder = Path(run), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    transfer(run, folder / "transfer.png")
    noise(run, folder / "noise.png")
    waveform(run, folder / "frames.png")
    step(run, folder / "step.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py SIGNOFF_RUN_FOLDER PLOT_FOLDER")
    main(*sys.argv[1:])
