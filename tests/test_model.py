import pytest

from dunlin import model

# A hand-made parameter set near the typical corner's, for the model's own behaviour
PARAMETERS = {
    "cf": 206e-15, "cfb": 1.5e-15, "cz": 193e-15, "c1": 893e-15, "cp": 823e-15, "cin": 1.28e-12, "cmid": 82e-15, "cvg": 232e-15,
    **{f"rz{code}": 1.328e6 * (1 + 0.03 * (code - 4)) for code in range(8)},
    "r1": 312e3, "rp": 664e3, "rs1": 78e3, "rs2": 156e3, "ctest0": 14.3e-15, "ctest1": 28.6e-15, "ctest2": 57.2e-15,
    "a1": 489, "fp1": 100e3, "hold_coupling": 0.13, "a2": 2160, "fp2": 2.1e3, "vz_low": -0.1, "vz_high": 0.7,
    "out_rest": 0.665, "out_low": 0.02, "out_high": 0.89, "idle_current": 28e-12,
    "noise_parallel": 0.0, "noise_series": 0.0, "noise_flicker": 0.0, "noise_rz": 0.0, "noise_deboost": 0.0, "rz_rp_sigma": 0.008,
    "wake_tau": 4e-6, "out_pd": 0.01,
}


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model.compile_model(model.ROOT / "model" / "model_tb.sv", tmp_path_factory.mktemp("model"))


def test_gain_follows_the_network(binary, tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, PARAMETERS)
    quiet = model.run_frames(binary, path, 1, 4, quiet=True, charge_fc=0)
    hit = model.run_frames(binary, path, 1, 4, quiet=True, charge_fc=40)
    step = (hit[0, 1] - hit[0, 3]) - (quiet[0, 1] - quiet[0, 3])
    first = 40e-15 / (PARAMETERS["cf"] + PARAMETERS["cfb"] + (PARAMETERS["cin"] + PARAMETERS["cf"] + PARAMETERS["cfb"])
                      / (PARAMETERS["a1"] * (1 - PARAMETERS["hold_coupling"])))
    ratio = PARAMETERS["rp"] / PARAMETERS["r1"]
    assert step == pytest.approx(first * ratio / (1 + (1 + ratio) / PARAMETERS["a2"]), rel=2e-3)


def test_missing_file_stops_the_model(binary, tmp_path):
    with pytest.raises(model.ModelError, match="cannot open"):
        model.run_frames(binary, tmp_path / "absent.txt", 1, 4, quiet=True)


def test_missing_name_stops_the_model(binary, tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, PARAMETERS)
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True) if not line.startswith("cp ")))
    with pytest.raises(model.ModelError, match="'cp' is missing"):
        model.run_frames(binary, path, 1, 4, quiet=True)


def test_garbled_line_stops_the_model(binary, tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, PARAMETERS)
    path.write_text(path.read_text().replace("cz 1.93", "cz one.93"))
    with pytest.raises(model.ModelError):
        model.run_frames(binary, path, 1, 4, quiet=True)


def test_unmeasured_parameter_is_not_written(tmp_path):
    partial = dict(PARAMETERS)
    del partial["a2"]
    with pytest.raises(model.ModelError, match="a2"):
        model.write_parameters(tmp_path / "parameters.txt", partial)


def test_power_down_holds_out_and_the_channel_wakes(binary, tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, PARAMETERS)
    frames = model.run_frames(binary, path, 5, 4, quiet=True, charge_fc=40, pd_frame=1)
    steps = frames[:, 1] - frames[:, 3]
    assert frames[1, 1:] == pytest.approx(PARAMETERS["out_pd"], abs=1e-9)
    # Two frames later the bias has returned to within e^-5 and the frame is whole again
    assert steps[4] == pytest.approx(steps[0], rel=1e-3)
    assert frames[4, 1] == pytest.approx(frames[0, 1], abs=1e-4)
