"""Sequencer testbenches in Icarus: the self-checking sweep around the channel model, and the reset test."""

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dunlin import channel, model  # noqa: E402
from dunlin.ngspice import Session  # noqa: E402

CODE = 4
SEQUENCER = channel.ROOT / "rtl" / "dunlin_seq.sv"
BENCHES = channel.ROOT / "tb"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def run_bench(folder, bench, sources, *arguments):
    """Figures and output of one testbench, whose output is also kept in the run folder."""
    binary = model.compile_model(bench, folder, sources)
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=folder, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    (folder / f"{bench.stem}.log").write_text(output)
    if result.returncode != 0 or "FATAL" in output:
        sys.exit(f"{bench.name} stopped:\n{output[-2000:]}")
    return dict(FIGURE.findall(output)), output


def figure(figures, name, bench):
    if name not in figures:
        sys.exit(f"{bench} printed no {name}")
    return float(figures[name])


def main():
    folder = channel.folder()

    # MODEL PARAMETERS AT THIS CORNER
    session = Session(folder / "logic.log")
    parameters, _ = model.measure_parameters(session, CODE)
    path = folder / "model_parameters.txt"
    model.write_parameters(path, parameters)

    # SWEEP AROUND THE MODEL
    # Noise is off, so the run is the same every time
    sweep, output = run_bench(folder, BENCHES / "dunlin_seq_tb.sv", [*model.SOURCES, SEQUENCER],
                              f"+params={path}", "+seed=1", "+quiet")
    failures = int(figure(sweep, "failures", "dunlin_seq_tb"))
    verdict = re.findall(r"^BENCH (PASS|FAIL)$", output, re.M)
    if verdict != ["PASS" if failures == 0 else "FAIL"]:
        sys.exit(f"dunlin_seq_tb gave the verdict {verdict} with {failures} failures")
    for line in output.splitlines():
        if line.startswith("FAIL at"):
            print(line)

    # RESET TEST
    reset, _ = run_bench(folder, BENCHES / "dunlin_seq_reset_tb.sv", [SEQUENCER])

    channel.report(failures=failures, unknown_outputs=int(figure(reset, "unknown_outputs", "dunlin_seq_reset_tb")),
                   worst_step_error_pct_fs=figure(sweep, "worst_step_error_pct_fs", "dunlin_seq_tb"))


if __name__ == "__main__":
    main()
