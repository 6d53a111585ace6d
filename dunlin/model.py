"""The channel model's parameters from its blocks at this run's corner, and runs of the model in Icarus."""

import re
import subprocess
from pathlib import Path

import numpy as np
from scipy import optimize

from . import channel, measure

ROOT = channel.ROOT
SOURCES = [ROOT / "model" / "dunlin_model.sv"]
NAMES = ["cf", "cfb", "cz", "c1", "cp", "cin", "cmid", "cvg"] + [f"rz{code}" for code in range(8)] + [
    "r1", "rp", "rs1", "rs2", "ctest0", "ctest1", "ctest2", "a1", "fp1", "hold_coupling", "a2", "fp2",
    "vz_low", "vz_high", "out_rest", "out_low", "out_high", "idle_current",
    "noise_parallel", "noise_series", "noise_flicker", "noise_rz", "noise_deboost", "rz_rp_sigma",
    "wake_tau", "out_pd"]

# Rest levels of the zero-pole network's nodes for its own bench
REST = {"in": 0.3, "mid": 0.3, "vz": 0.3, "vg": 0.4, "out": 0.64, "sh1": 0.4, "sh2": 0.4}
ZP_FREQUENCY = 100e3
MISMATCH_SEEDS = range(1, 11)


class ModelError(RuntimeError):
    pass


def stage_poles(parameters):
    """Each stage's single pole from its DC gain and gain-bandwidth product."""
    return {"fp1": parameters["gbw1"] / parameters["a1"], "fp2": parameters["gbw2"] / parameters["a2"]}


# ZERO-POLE NETWORK ALONE
# Every node is held at its rest level, and each element pair is read as the current that one
# node's AC drive sends into the source of the other.

def zp_deck(header=None):
    drives = "\n".join(f"v{node} {node} 0 dc {level} ac {{ac_{node}}}" for node, level in REST.items())
    return channel.deck("Dunlin zero-pole network alone", top=None, header=header, body="\n".join([
        f".include {channel.ROOT / 'benches' / 'trim.spice'}",
        ".param " + " ".join(f"ac_{node}=0" for node in REST),
        "vdda vdda 0 {vdd}",
        "vtrim0 trim0 0 {tb0*vdd}",
        "vtrim1 trim1 0 {tb1*vdd}",
        "vtrim2 trim2 0 {tb2*vdd}",
        drives,
        "xzp in mid vz vg out sh1 sh2 trim0 trim1 trim2 vdda 0 zp_network",
    ]))


def _admittance(session, drive, sense, code=4):
    for node in REST:
        session.command(f"alterparam ac_{node}={1 if node == drive else 0}")
    session.command(f"alterparam code={code}")
    session.command("reset")
    session.command(f"ac lin 1 {ZP_FREQUENCY} {ZP_FREQUENCY}")
    current = complex(session.vector(f"v{sense}#branch")[0])
    if current == 0:
        raise ModelError(f"no current from {drive} into {sense}")
    return abs(current.real), abs(current.imag) / (2 * np.pi * ZP_FREQUENCY)


def zp_values(session, codes=range(8)):
    values = {}
    for code in codes:
        conductance, cz = _admittance(session, "vz", "mid", code)
        values[f"rz{code}"] = 1 / conductance
        if code == 4:
            values["cz"] = cz
    conductance, values["c1"] = _admittance(session, "vz", "vg")
    values["r1"] = 1 / conductance
    values["rs1"] = 1 / _admittance(session, "vz", "sh1")[0]
    _, values["cf"] = _admittance(session, "in", "mid")
    _, values["cfb"] = _admittance(session, "vz", "in")
    conductance, values["cp"] = _admittance(session, "out", "vg")
    values["rp"] = 1 / conductance
    values["rs2"] = 1 / _admittance(session, "out", "sh2")[0]
    return values


def mismatch_header(seed):
    """This corner's header with the kit's mismatch sections for MOS, resistors and capacitors."""
    text = Path(channel.setting("HEADER")).read_text()
    text = re.sub(r"^(\.lib\s+\S+/corner(?:MOSlv|MOShv|RES|CAP)\.lib\s+)(\w+?)(_mismatch)?$", r"\1\2_mismatch", text, flags=re.M | re.I)
    if "_mismatch" not in text:
        raise ModelError("the corner header names no library section that has a mismatch variant")
    text = re.sub(r"^\.option\s+seed=\d+\s*", ".option ", text, flags=re.M)
    path = channel.folder() / f"mismatch_{seed}.spice"
    path.write_text(text + f"\n.option seed={seed}\n")
    return path


def rz_rp_spread(session, code=4):
    """Relative standard deviation of Rz/Rp over fixed-seed mismatch draws of zp_network alone."""
    ratios = []
    for seed in MISMATCH_SEEDS:
        session.load(zp_deck(mismatch_header(seed)))
        rz_conductance = _admittance(session, "vz", "mid", code)[0]
        rp_conductance = _admittance(session, "out", "vg")[0]
        ratios.append(rp_conductance / rz_conductance)
    ratios = np.array(ratios)
    if np.ptp(ratios) == 0:
        raise ModelError("the mismatch draws left Rz/Rp unchanged, so no mismatch was simulated")
    return float(ratios.std(ddof=1) / ratios.mean()), ratios


# TEST ARRAY ALONE
# Each plate bit steps alone with IN held at its rest level; the charge into IN gives its capacitance.

def _plate_edge(bit):
    return 100e-9 + 300e-9 * bit


def test_deck():
    plates = []
    for bit in range(3):
        start = _plate_edge(bit)
        plates += [f"vplate{bit} plate{bit}_src 0 pwl(0 0 {start:.3e} 0 {start + 1e-9:.3e} {{vddd}})",
                   f"xbplate{bit} plate{bit} plate{bit}_src vddd 0 sg13g2_buf_1"]
    return channel.deck("Dunlin test array alone", top=None, body="\n".join([
        f"vin in 0 dc {REST['in']}",
        "vddd vddd 0 {vddd}",
        f"vtesth testh_src 0 {channel.TESTH}",
        "rtesth testh_src testh 50",
        f"vtestl testl_src 0 {channel.TESTL}",
        "rtestl testl_src testl 50",
        *plates,
        "xtest in testh testl plate0 plate1 plate2 0 test_array",
    ]))


def test_capacitances(session):
    session.load(test_deck())
    session.command("tran 0.1n 1u")
    time, current = session.vector("time"), session.vector("vin#branch")
    values = {}
    for bit in range(3):
        start = _plate_edge(bit)
        window = (time >= start - 50e-9) & (time <= start + 250e-9)
        charge = np.trapezoid(current[window], time[window])
        values[f"ctest{bit}"] = abs(charge) / channel.TEST_STEP_V
    return values


# CORE IN THE INTEGRATING STATE
# The stability bench's arrangement. The voltage probe at each amplifier's output gives its
# gain-bandwidth product from its own inputs, the current through Cf gives the capacitance at IN,
# and the VREF1 hold's share of a move at IN (through the input pair) gives the hold coupling.

def core_deck(code):
    return channel.deck("Dunlin core for the model", "\n".join([
        f".param rst=0 code={code} det_ac=0",
        "idet det 0 dc 0 ac {det_ac}",
        ".option gminfactor=3",
    ]), top="core")


def gain_bandwidth(frequency, gain):
    """Gain-bandwidth product from the band where a single pole's gain falls as 1/f."""
    magnitude = np.abs(gain)
    band = (magnitude < magnitude[0] / 10) & (magnitude > 2)
    if not band.any():
        raise ModelError(f"the gain never falls from {magnitude[0]:.3g} through the band between {magnitude[0] / 10:.3g} and 2")
    return float(np.median(frequency[band] * magnitude[band]))


def core_values(session, zp, code):
    session.load(core_deck(code))
    level = channel.check_operating_point(session)
    values = {"out_rest": level["out"], "idle_current": -1e-6 * session.value("v(xservo_in.lowpass)")}

    # From 1 kHz: below about 100 Hz the DC servo on IN is a second feedback path from VZ
    session.command("alterparam csa_v=1")
    session.command("reset")
    session.command("ac dec 20 1k 100meg")
    frequency = np.real(session.vector("frequency"))
    v_in, v_mid, v_z = session.vector("in"), session.vector("xdut.mid"), session.vector("vz")
    v_ref, v_out = session.vector("vref1"), session.vector("csaout")
    values["gbw1"] = gain_bandwidth(frequency, v_out / (v_ref - v_in))
    index = int(np.argmin(np.abs(frequency - ZP_FREQUENCY)))
    feedback = zp["cf"] * (v_mid[index] - v_in[index]) + zp["cfb"] * (v_z[index] - v_in[index])
    values["cin"] = float((feedback / v_in[index]).real)
    values["hold_coupling"] = float((v_ref[index] / v_in[index]).real)

    # MID's and VG's own capacitance to ground, from the currents that the network brings them
    omega = 2 * np.pi * frequency[index]
    v_g, v_o = session.vector("xdut.vg")[index], session.vector("out")[index]
    into_mid = 1j * omega * zp["cf"] * (v_in[index] - v_mid[index]) + (v_z[index] - v_mid[index]) * (1 / zp[f"rz{code}"] + 1j * omega * zp["cz"])
    into_vg = (v_z[index] - v_g) * (1 / zp["r1"] + 1j * omega * zp["c1"]) + (v_o - v_g) * (1 / zp["rp"] + 1j * omega * zp["cp"])
    values["cmid"] = float((into_mid / (1j * omega * v_mid[index])).real)
    values["cvg"] = float((into_vg / (1j * omega * v_g)).real)

    session.command("alterparam csa_v=0")
    session.command("alterparam deb_v=1")
    session.command("reset")
    session.command("ac dec 20 10 100meg")
    frequency = np.real(session.vector("frequency"))
    values["gbw2"] = gain_bandwidth(frequency, session.vector("debout") / (session.vector("vref2") - session.vector("xdut.vg")))
    session.command("alterparam deb_v=0")
    return values


def noise_spectrum(session):
    """Input-referred current density at the detector and output density of the integrating core."""
    session.command("alterparam det_ac=1")
    session.command("reset")
    session.command("noise v(out) idet dec 20 1k 10meg")
    total = session.value("onoise_total")
    session.command("setplot previous")
    frequency = np.real(session.vector("frequency"))
    inoise = np.real(session.vector("inoise_spectrum"))
    onoise = np.real(session.vector("onoise_spectrum"))
    return frequency, inoise, onoise, total


NOISE_TERMS = ("noise_parallel", "noise_series", "noise_flicker", "noise_rz", "noise_deboost")


def noise_shapes(frequency, parameters, code):
    """Detector current for a unit density of each of the model's noise sources, squared.

    With both amplifiers ideal: a current at IN passes as it is; a series source e at the first
    stage's input needs e (1/Zf + jw (cfb + cin)) / (1 - hold coupling), with Zf the network of Cf,
    Rz and Cz; Rz's own current passes by Cf's share of MID; a source at the de-boost input needs
    e (Z1 + Zp) / (Zf Zp), with Z1 = R1 || C1 and Zp = Rp || Cp.
    """
    omega = 2 * np.pi * frequency
    rz = parameters[f"rz{code}"]
    feedback = 1 / (1j * omega * parameters["cf"]) + rz / (1 + 1j * omega * rz * parameters["cz"])
    series = np.abs((1 / feedback + 1j * omega * (parameters["cfb"] + parameters["cin"])) / (1 - parameters["hold_coupling"])) ** 2
    rz_share = np.abs(1j * omega * parameters["cf"] / (1j * omega * (parameters["cf"] + parameters["cz"] + parameters["cmid"]) + 1 / rz)) ** 2
    z1 = parameters["r1"] / (1 + 1j * omega * parameters["r1"] * parameters["c1"])
    zp = parameters["rp"] / (1 + 1j * omega * parameters["rp"] * parameters["cp"])
    deboost = np.abs((z1 + zp) / (feedback * zp)) ** 2
    return np.stack([np.ones_like(frequency), series, series / frequency, rz_share, deboost], axis=1)


def fit_noise(frequency, inoise, parameters, code):
    """Densities of the model's noise sources that best give the transistors' input-referred noise.

    Least squares on the relative error at log-spaced points, with no negative density.
    """
    shapes = noise_shapes(frequency, parameters, code)
    scaled = shapes / (inoise ** 2)[:, None]
    norms = np.linalg.norm(scaled, axis=0)
    coefficients, _ = optimize.nnls(scaled / norms, np.ones_like(frequency))
    coefficients = coefficients / norms
    fitted = np.sqrt(shapes @ coefficients)
    return dict(zip(NOISE_TERMS, map(float, coefficients))), fitted


# FIRST-STAGE AND OUTPUT SWING
# The headroom bench's arrangement: IN driven from the VREF1 tap, VZ on the open-loop gain of csa_ota

def swing_deck():
    return channel.deck("Dunlin swing for the model", ".param rst=0 servo_in=0\nvsweep in vref1t dc 0\n.option gminfactor=3", top="core")


def _linear_span(slope, rest, first, last, drop=1 / np.sqrt(2)):
    """Indices of the span around rest, within first to last, where the slope stays within 3 dB of its rest value."""
    limit = abs(slope[rest]) * drop
    low = rest
    while low > first and abs(slope[low - 1]) >= limit:
        low -= 1
    high = rest
    while high < last and abs(slope[high + 1]) >= limit:
        high += 1
    return low, high


def swing_values(session, zp):
    """DC gains at rest and linear spans of both stages, with their real loads.

    The first stage's slope is csa_ota's gain with R1 and the de-boost input as its load, and OUT's
    slope against VZ is the de-boost stage's closed-loop gain, from which its open-loop gain follows.
    OUT's span ends where the de-boost stage limits, or at VZ's own limit where that comes first.
    """
    session.load(swing_deck())
    session.command("dc vsweep 10m -20m -5u")
    vz, out, vref1 = session.vector("vz"), session.vector("out"), session.vector("vref1")
    sweep = np.real(session.vector("v-sweep"))
    rest = int(np.argmin(np.abs(vz - vref1)))
    vz_slope, out_slope = np.gradient(vz, sweep), np.gradient(out, vz)
    low, high = _linear_span(vz_slope, rest, 0, len(vz) - 1)
    if low == 0 or high == len(vz) - 1:
        raise ModelError("the sweep does not reach both ends of VZ's linear span")
    out_low_index, out_high_index = _linear_span(out_slope, rest, low, high)
    ends = sorted([out[out_low_index], out[out_high_index]])
    ratio, closed = zp["rp"] / zp["r1"], -out_slope[rest]
    if not 0 < closed < ratio:
        raise ModelError(f"the de-boost stage's DC gain {closed:.4g} is not below Rp/R1 = {ratio:.4g}")
    return {"a1": float(-vz_slope[rest]), "a2": float((1 + ratio) / (ratio / closed - 1)),
            "vz_low": float(min(vz[low], vz[high]) - vref1[rest]), "vz_high": float(max(vz[low], vz[high]) - vref1[rest]),
            "out_low": float(ends[0]), "out_high": float(ends[1])}


# WAKE-UP AFTER POWER-DOWN
# The core held in reset, as the sequencer holds it through power-down, with PD high from PD_ON to
# PD_OFF. The bias's return is read from the supply current, as the power-down bench reads it.
PD_ON, PD_OFF, WAKE_STOP = 2e-6, 12e-6, 40e-6


def wake_values(session):
    session.load(channel.deck("Dunlin wake-up for the model", ".param rst=1\n.option gminfactor=3", top="core"))
    for command in (f"alterparam tpdon={PD_ON}", f"alterparam tpdoff={PD_OFF}", "reset", f"tran 10n {WAKE_STOP}"):
        session.command(command)
    time, supply, out = session.vector("time"), -session.vector("vdda#branch"), session.vector("out")
    working = measure.at(time, supply, 0.9 * PD_ON)
    after = time >= PD_OFF
    settled = measure.last_entry(time[after], supply[after], working, 0.05)
    # A first-order return enters the 5 % band after ln 20 time constants
    return {"wake_tau": float((settled - PD_OFF) / np.log(20)), "out_pd": float(measure.at(time, out, PD_OFF))}


# ALL PARAMETERS

def measure_parameters(session, code):
    """Every parameter of the model from the block benches at this corner, and the noise data."""
    session.load(zp_deck())
    parameters = zp_values(session)
    parameters |= test_capacitances(session)
    parameters |= core_values(session, parameters, code)
    frequency, inoise, onoise, onoise_total = noise_spectrum(session)
    noise, fitted = fit_noise(frequency, inoise, parameters, code)
    parameters |= noise
    parameters |= swing_values(session, parameters)
    parameters |= stage_poles(parameters)
    parameters |= wake_values(session)
    parameters["rz_rp_sigma"], _ = rz_rp_spread(session, code)
    spectrum = {"frequency": frequency, "inoise": inoise, "onoise": onoise, "fitted": fitted, "onoise_total": onoise_total}
    return parameters, spectrum


# PARAMETER FILE AND MODEL RUNS

def write_parameters(path, parameters):
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ModelError(f"parameters not measured: {', '.join(missing)}")
    with open(path, "w") as file:
        for name in NAMES:
            value = float(parameters[name])
            if not np.isfinite(value):
                raise ModelError(f"parameter {name} is {value}")
            file.write(f"{name} {value:.9e}\n")


def compile_model(bench, folder, sources=SOURCES):
    binary = Path(folder) / f"{Path(bench).stem}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources), str(bench)], check=True)
    return binary


def run_frames(binary, parameters_path, frames, trim, seed=1, quiet=False, charge_fc=None, sweep=None, die=None, pd_frame=None):
    """Sampled frames of model_tb: charge in fC, baseline, signal (2 us after the hit) and settled (6 us)."""
    arguments = ["vvp", "-n", str(binary), f"+params={parameters_path}", f"+seed={seed}", f"+frames={frames}", f"+trim={trim}"]
    if quiet:
        arguments.append("+quiet")
    if charge_fc is not None:
        arguments.append(f"+charge_fc={charge_fc}")
    if sweep is not None:
        arguments.append(f"+sweep={sweep}")
    if die is not None:
        arguments.append(f"+die={die}")
    if pd_frame is not None:
        arguments.append(f"+pd_frame={pd_frame}")
    result = subprocess.run(arguments, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "FATAL" in result.stderr:
        raise ModelError(f"the model run failed: {(result.stdout + result.stderr).strip()[-400:]}")
    rows = [line.split() for line in result.stdout.splitlines() if line.startswith("frame ")]
    if len(rows) != frames:
        raise ModelError(f"the model printed {len(rows)} of {frames} frames")
    return np.array([[float(row[3]), float(row[5]), float(row[7]), float(row[9])] for row in rows])
