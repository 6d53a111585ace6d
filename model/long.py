"""Long records of the channel model at every corner: INL over 64 amplitudes and noise over 1,000 frames."""

import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dunlin import measure, model  # noqa: E402

CORNERS = ("typical", "slow", "fast")
CODE = 4
AMPLITUDES = 64
FRAMES = 1000
SEED = 1
FULL_SCALE_V = 0.4
INL_LIMIT_PCT_FS = 1.0  # the specification's INL row


def inl_record(binary, parameters):
    frames = model.run_frames(binary, parameters, AMPLITUDES, CODE, quiet=True, sweep=AMPLITUDES)
    charges, steps = frames[:, 0], frames[:, 1] - frames[:, 2]
    slope = np.polyfit(charges, steps, 1)[0]
    return {"gain_mv_per_fc": 1e3 * slope, "inl_pct_fs": measure.inl_pct_fs(1e-15 * charges, steps, FULL_SCALE_V)}


def noise_record(binary, parameters):
    frames = model.run_frames(binary, parameters, FRAMES, CODE, seed=SEED, charge_fc=0)
    rms = float(np.std(frames[:, 1] - frames[:, 2], ddof=1))
    return {"frame_noise_mv": 1e3 * rms, "dr_db": 20 * np.log10(FULL_SCALE_V / rms)}


def corner_record(binary, folder, corner):
    parameters = folder / corner / "model_parameters.txt"
    record = {"corner": corner}
    if not parameters.is_file():
        record["failure"] = f"no parameter file at {parameters}: the model bench did not finish at this corner"
        return record
    try:
        record |= inl_record(binary, parameters)
        record |= noise_record(binary, parameters)
        record["frame_enc_e"] = 1e-3 * record["frame_noise_mv"] / (record["gain_mv_per_fc"] * 1e12) / measure.ELECTRON
    except (model.ModelError, measure.MeasureError, OSError) as error:
        record["failure"] = str(error)
    return record


def revision():
    """The commit that the records come from, and whether the tree had changes."""
    commit = subprocess.run(["git", "-C", str(model.ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
    changes = subprocess.run(["git", "-C", str(model.ROOT), "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True, check=True)
    return commit.stdout.strip() + (" with uncommitted changes" if changes.stdout.strip() else "")


def write(path, records):
    lines = [
        "# Long records of the channel model",
        "",
        f"Written by model/long.py (`make long`, on commit {revision()}) from the parameter files that the model bench",
        "measured on the extracted core at each corner. Both records are of the model, at trim code 4. The INL sweep runs 64 amplitudes from",
        "0 to 40 fC, one per frame, with the model's noise off, and reads each step 2 us after the hit against",
        f"the best-fit line. The noise record runs {FRAMES:,} frames with no charge and the noise on (seed {SEED}),",
        "and takes the rms of the step between the sequencer's two samples. The dynamic range is full scale",
        "(400 mV) over that rms.",
        "",
        "| corner | gain, mV/fC | INL, % FS | INL row (at most 1 % FS) | frame noise, mV rms | frame ENC, e- rms | dynamic range, dB |",
        "|---|---|---|---|---|---|---|",
    ]
    for record in records:
        if "failure" in record:
            lines.append(f"| {record['corner']} | failed: {record['failure']} | | | | | |")
            continue
        verdict = "met" if record["inl_pct_fs"] <= INL_LIMIT_PCT_FS else "missed"
        lines.append(f"| {record['corner']} | {record['gain_mv_per_fc']:.3f} | {record['inl_pct_fs']:.3f} | {verdict} | "
                     f"{record['frame_noise_mv']:.3f} | {record['frame_enc_e']:.0f} | {record['dr_db']:.1f} |")
    Path(path).write_text("\n".join(lines) + "\n")


def main(folder, output):
    folder = Path(folder)
    with tempfile.TemporaryDirectory() as work:
        binary = model.compile_model(model.ROOT / "model" / "model_tb.sv", work)
        with ThreadPoolExecutor(len(CORNERS)) as pool:
            records = list(pool.map(lambda corner: corner_record(binary, folder, corner), CORNERS))
    write(output, records)
    failed = [record["corner"] for record in records if "failure" in record]
    if failed:
        sys.exit(f"long: no record at {', '.join(failed)}; the failures are in {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: long.py MODEL_RUN_FOLDER RESULTS_FILE")
    main(*sys.argv[1:])
