"""Real-number model of the channel, built from its blocks at this corner and held against the transistors."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dunlin import channel, measure, model  # noqa: E402

CODE = 4
NOISE_FRAMES = 100
SETTLED = channel.INJECT + 6e-6


def main():
    folder = channel.folder()

    # TRANSISTOR GAIN, 40 FC, 6 US AFTER THE HIT AS THE GAIN BENCH READS, AND AT THE SIGNAL SAMPLE
    session = channel.charge_session("model")
    time, out = channel.response(session, channel.FINAL, code=CODE, q="40f", train=0, plates=0, frame="100u")
    base = measure.at(time, out, channel.BASELINE)
    sampled, settled = base - measure.at(time, out, channel.CHECK), base - measure.at(time, out, SETTLED)

    # BLOCK PARAMETERS AT THIS CORNER
    parameters, spectrum = model.measure_parameters(session, CODE)
    frequency, inoise, onoise, fitted = (spectrum[key] for key in ("frequency", "inoise", "onoise", "fitted"))
    onoise_total = spectrum["onoise_total"]
    np.savetxt(folder / "noise_density.txt", np.stack([frequency, inoise, onoise, fitted], axis=1),
               header="frequency_hz inoise_a_per_rthz onoise_v_per_rthz fitted_inoise_a_per_rthz")
    path = folder / "model_parameters.txt"
    model.write_parameters(path, parameters)

    # MODEL RUNS
    binary = model.compile_model(channel.ROOT / "model" / "model_tb.sv", folder)
    quiet = model.run_frames(binary, path, 1, CODE, quiet=True, charge_fc=0)
    hit = model.run_frames(binary, path, 1, CODE, quiet=True, charge_fc=1e15 * channel.FULL_SCALE_C)
    model_sampled, model_settled = ((hit[0, 1] - hit[0, index]) - (quiet[0, 1] - quiet[0, index]) for index in (2, 3))
    frames = model.run_frames(binary, path, NOISE_FRAMES, CODE, seed=1, charge_fc=0)
    noise_rms = float(np.std(frames[:, 1] - frames[:, 2], ddof=1))

    # The fit's own check: its density referred to OUT through the transistors' transfer, over the band
    transfer = onoise / inoise
    fit_rms = float(np.sqrt(np.trapezoid((fitted * transfer) ** 2, frequency)))
    gain = settled / channel.FULL_SCALE_C
    fc = 1e15 * channel.FULL_SCALE_C
    channel.report(
        gain_error_pct=100 * abs(model_settled / settled - 1),
        gain_error_signed_pct=100 * (model_settled / settled - 1),
        sampled_gain_error_pct=100 * (model_sampled / sampled - 1),
        dr_db=20 * np.log10(channel.FULL_SCALE_V / noise_rms),
        transistor_mv_per_fc=1e3 * settled / fc,
        model_mv_per_fc=1e3 * model_settled / fc,
        transistor_sampled_mv_per_fc=1e3 * sampled / fc,
        model_sampled_mv_per_fc=1e3 * model_sampled / fc,
        frame_noise_mv=1e3 * noise_rms,
        frame_enc_e=noise_rms / gain / measure.ELECTRON,
        band_enc_e=measure.enc_electrons(onoise_total, gain),
        fit_band_enc_e=measure.enc_electrons(fit_rms, gain),
        rz_rp_sigma_pct=100 * parameters["rz_rp_sigma"],
        **{f"{name}_ff": 1e15 * parameters[name] for name in ("cf", "cz", "c1", "cp", "cin", "cmid", "cvg", "ctest0", "ctest1", "ctest2")},
        **{f"{name}_kohm": 1e-3 * parameters[name] for name in (f"rz{CODE}", "r1", "rp")},
        a1=parameters["a1"], fp1_khz=1e-3 * parameters["fp1"], hold_coupling=parameters["hold_coupling"],
        a2=parameters["a2"], fp2_khz=1e-3 * parameters["fp2"], cfb_ff=1e15 * parameters["cfb"],
        vz_high_mv=1e3 * parameters["vz_high"], out_low_mv=1e3 * parameters["out_low"], idle_current_pa=1e12 * parameters["idle_current"],
        wake_tau_us=1e6 * parameters["wake_tau"], out_pd_mv=1e3 * parameters["out_pd"],
    )


if __name__ == "__main__":
    main()
