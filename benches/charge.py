"""Charge-injection benches after the Rz trim search: trim, test and match."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dunlin import channel, measure, trim  # noqa: E402


def main(mode):
    session = channel.charge_session(mode)
    code, criteria = trim.search(lambda trial: channel.criterion(session, trial))
    figures = {"code": code, "settle_error_pct": abs(channel.residue(session, code))}
    figures |= {f"residue_code{trial}_pct": channel.residue(session, trial) for trial in sorted(criteria)}
    figures |= {f"criterion_code{trial}_pct": value for trial, value in sorted(criteria.items())}
    figures["tail_read_us"] = 1e6 * (channel.tail_time(session) - channel.INJECT)
    figures["residue_0p5us_pct"] = channel.residue(session, code, channel.EARLY)
    figures["overshoot_pct"] = channel.overshoot(session, code)
    idle_time, idle_out = channel.quiet(session)
    figures["idle_drift_mv_per_us"] = 1e-3 * (idle_out[-1] - measure.at(idle_time, idle_out, channel.BASELINE)) / (idle_time[-1] - channel.BASELINE)

    if mode == "trim":
        channel.write_step(session, code, channel.folder() / "step.txt")
        charges, steps = channel.train_steps(session, code)
        figures["inl_pct_fs"] = measure.inl_pct_fs(charges, steps, channel.FULL_SCALE_V)
        figures["full_scale_step_mv"] = 1e3 * steps[-1]
        slope = channel.linear_slope(session, code)
        figures["linear_slope_v_per_us"] = 1e-6 * slope
        # The slew run loads its own circuit, so it comes last
        slew = channel.slew(session)
        figures["slew_v_per_us"] = 1e-6 * slew
        figures["slew_margin"] = slew / slope
    if mode == "match":
        # Figures that only matching decides and no row samples: the Rz/Rp and Rp/R1 draw on the
        # settled gain, and the input pair's offset on the rest level of VZ, which the headroom needs
        figures["gain_mv_per_fc"] = 1e3 * channel.hit(session, code)[1] / (1e15 * channel.FULL_SCALE_C)
        figures["vz_rest_offset_mv"] = 1e3 * channel.rest_offset(session)
    if mode in ("test", "match"):
        step = channel.test_step(session, code, plates=7)
        key = "gain_error_pct" if mode == "test" else "test_gain_error_pct"
        figures[key] = 100 * abs(step / channel.ideal_test_step(7) - 1)
        figures["test_gain"] = step / channel.TEST_STEP_V
    channel.report(**figures)


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("trim", "test", "match"):
        sys.exit("usage: charge.py trim|test|match")
    main(sys.argv[1])
