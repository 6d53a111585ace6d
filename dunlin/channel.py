"""Command-bench plumbing: the signoff environment, the channel deck, and the charge runs on it."""

import os
import re
from pathlib import Path

import numpy as np

from . import measure
from .ngspice import Session, SpiceError

ROOT = Path(__file__).resolve().parents[1]
FULL_SCALE_C = 40e-15
FULL_SCALE_V = 0.4
TESTH, TESTL = 0.7, 0.3  # tester levels of the harness
TEST_STEP_V = TESTH - TESTL

# FRAME TIMING OF THE CHARGE RUNS
INJECT = 3e-6  # reset ends at 1 us, so the baseline has 2 us to settle
BASELINE = INJECT - 0.1e-6
EARLY = INJECT + 0.5e-6  # printed beside the overshoot, for the chain's own rise
CHECK = INJECT + 2e-6  # the sequencer's signal sample
FINAL = INJECT + 8e-6
TRAIN_FRAME = 6e-6

# POWER-UP THAT SEEDS THE HELD STATES: VDDA ramped in 1 us, start-up within 20 us, then at rest
POWER_UP = 40e-6
POWER_UP_REST = 5e-6
HELD_NODES = ("in", "vz", "vref1", "vref2", "vref1t", "vref2t", "out")


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise SpiceError(f"SIGNOFF_{name} is not set: run this bench through signoff")
    return value


def folder():
    return Path(setting("DIR"))


def deck(title, body, top="channel", header=None):
    """A deck at this run's corner: the closed channel, the core held in one state, or with top None a
    block alone that the body wires up. header replaces the run's model header (a mismatch draw)."""
    stdcells = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    harness = [] if top is None else [f".include {ROOT / 'benches' / (top + '.spice')}"]
    return "\n".join([
        title,
        f".include {header or setting('HEADER')}",
        f".include {setting('NETLIST')}",
        f".include {stdcells}",
        *harness,
        f".param vdd={setting('VDD')} vddd={setting('VDDD')}",
        body,
        ".end",
    ])


def charge_session(name):
    """The channel with one 40 fC hit at INJECT (q), and an eight-frame train for INL (train)."""
    train = []
    for index in range(8):
        start = index * TRAIN_FRAME + INJECT
        amplitude = f"{{train*{index}*{FULL_SCALE_C / 7:.6e}/10n}}"
        train += [f"{start:.9e} 0", f"{start + 5e-9:.9e} {amplitude}", f"{start + 10e-9:.9e} {amplitude}", f"{start + 15e-9:.9e} 0"]
    body = "\n".join([
        ".param q=40f train=0",
        f"idet det 0 pulse(0 {{q/10n}} {INJECT} 5n 5n 5n 1)",
        "itrain det 0 pwl(0 0 " + " ".join(train) + ")",
    ])
    session = Session(folder() / f"{name}.log")
    session.load(deck(f"Dunlin {name} bench", body))
    return session


def run(session, stop, **params):
    for key, value in params.items():
        session.command(f"alterparam {key}={value}")
    session.command("reset")
    session.command(f"tran 2n {stop}")
    return session.vector("time"), session.vector("out")


def quiet(session):
    """OUT with no charge at trim code 4, once per session.

    Gate current of the input pairs (tens to hundreds of pA) ramps the idle output by about
    0.35 mV/us at typical. The charge runs subtract this run, so their residue is that of the
    charge response alone; the trim code moves no idle current through Rz.
    """
    if not hasattr(session, "quiet"):
        session.quiet = run(session, FINAL, code=4, q=0, train=0, plates=0, frame="100u")
        session.quiet_time = session.quiet[0]
        session.quiet_vz = session.vector("xdut.vz")
        session.quiet_vref1 = session.vector("xdut.vref1")
    return session.quiet


def response(session, stop, **params):
    """OUT of a charge run less the idle OUT, on the charge run's time points."""
    idle_time, idle_out = quiet(session)
    time, out = run(session, stop, **params)
    if time[-1] > idle_time[-1]:
        raise SpiceError(f"the idle run ends at {idle_time[-1]:g} s, before the charge run")
    return time, out - np.interp(time, idle_time, idle_out)


def hit_record(session, code):
    """Time, OUT less the idle OUT, VZ and VG of the 40 fC hit at one trim code, run once per code and session."""
    if not hasattr(session, "hits"):
        session.hits = {}
    if code not in session.hits:
        time, out = response(session, FINAL, code=code, q="40f", train=0, plates=0, frame="100u")
        session.hits[code] = (time, out, session.vector("xdut.vz"), session.vector("xdut.xcore.vg"))
    return session.hits[code]


def hit_response(session, code):
    """OUT of the 40 fC hit less the idle OUT at one trim code."""
    return hit_record(session, code)[:2]


STEP_SPACING = 10e-9
STEP_SPAN = (BASELINE - 0.1e-6, FINAL)


def write_step(session, code, path):
    """The 40 fC hit at one code as text: time, OUT less the idle run, and VZ and VG as simulated."""
    time, *values = hit_record(session, code)
    grid = np.arange(STEP_SPAN[0], STEP_SPAN[1] + STEP_SPACING / 2, STEP_SPACING)
    columns = [grid] + [np.interp(grid, time, value) for value in values]
    np.savetxt(path, np.column_stack(columns), fmt="%.6e", header="time_s out_v vz_v vg_v", comments="")


def residue(session, code, when=CHECK):
    """Signed settling residue of the 40 fC hit at a time (CHECK by default), at one trim code."""
    time, out = hit_response(session, code)
    return measure.residue_pct(time, out, BASELINE, when, FINAL)


# A pole-zero mismatch leaves a tail with the time constant Rp Cp, about 0.36 us at the fast corner
# and 0.73 us at the slow one. The chain's own rise decays about as slowly at the slow corner, so no
# fixed reading time serves: at 2 us the residue moved by under 0.05 % per code at fast, and at 1 us
# the slow corner still showed 4 % of rise that no code removes. Read at four rise times (1.4 us at
# typical, 2.3 us at slow, 0.8 us at fast), one code moved the residue by 0.4 to 0.6 %.
TAIL_RISES = 4


def tail_time(session):
    """When the search reads the tail: TAIL_RISES rise times (10 to 90 %) of the code-4 hit after INJECT.

    One time for every code, so that the criterion stays monotone in the code.
    """
    if not hasattr(session, "tail_time"):
        time, out = hit_response(session, 4)
        session.tail_time = INJECT + TAIL_RISES * measure.rise_time(time, out, BASELINE, INJECT, FINAL)
        if session.tail_time >= FINAL:
            raise measure.MeasureError(f"the rise is too slow to read a tail before {FINAL:g} s")
    return session.tail_time


def criterion(session, code):
    """What the trim search nulls: the residue of the 40 fC hit at tail_time, where it is the tail alone.

    It falls as Rz grows, and its zero is the code whose Rz Cz matches Rp Cp.
    """
    return residue(session, code, tail_time(session))


def overshoot(session, code):
    """Largest excursion of the 40 fC hit past its final value, in percent of the step."""
    time, out = hit_response(session, code)
    return measure.overshoot_pct(time, out, BASELINE, INJECT, FINAL)


def linear_slope(session, code):
    """Largest dOUT/dt of a 40 fC step taken as ten times a 4 fC step, in V/s.

    A 4 fC hit keeps every stage far inside its linear range, so ten times its slope is the slope
    that a linear chain would need at full scale.
    """
    time, out = response(session, CHECK, code=code, q="4f", train=0, plates=0, frame="100u")
    return 10 * measure.largest_slope(time, out, INJECT, CHECK)


def rest_offset(session):
    """VZ less VREF1 at the baseline of the idle run, the input pair's offset with the pedestal, in volts."""
    quiet(session)
    time = session.quiet_time
    return measure.at(time, session.quiet_vz, BASELINE) - measure.at(time, session.quiet_vref1, BASELINE)


def hit(session, code):
    """Step of the 40 fC hit at CHECK and settled, in volts, at one trim code."""
    time, out = hit_response(session, code)
    base = measure.at(time, out, BASELINE)
    return base - measure.at(time, out, CHECK), base - measure.at(time, out, FINAL)


def train_steps(session, code):
    """The eight steps of the INL train (0 to 40 fC in sevenths), read at each frame's CHECK."""
    time, out = run(session, 8 * TRAIN_FRAME, code=code, q=0, train=1, plates=0, frame=f"{TRAIN_FRAME}")
    samples = [moment + index * TRAIN_FRAME for index in range(8) for moment in (BASELINE, CHECK)]
    charges = [index * FULL_SCALE_C / 7 for index in range(8)]
    return charges, measure.sampled_steps(time, out, samples)


def ideal_test_step(plates):
    """OUT step for a plate code: 2 Ctest (TESTH - TESTL) / Cf, with Cf = 14 and Ctest = plates units."""
    return 2 * plates / 14 * TEST_STEP_V


def test_step(session, code, plates=7):
    """Step for the test charge of a plate code, stepped at INJECT, read at CHECK, in volts."""
    time, out = response(session, CHECK + 0.2e-6, code=code, q=0, train=0, plates=plates, tplate=f"{INJECT}", frame="100u")
    return measure.at(time, out, BASELINE) - measure.at(time, out, CHECK)


def power_up_nodesets(session, state=0):
    """.nodeset lines for every node of a core deck, from its power-up out of zero in the reset state.

    At hot, fast corners ngspice's Newton iteration can run away on the way to the operating point
    of the held states, although the state exists (design notes, Open findings). The power-up
    transient reaches it, and seeded with it the operating point converges at once. For the
    integrating state (state 0) the run goes on for POWER_UP_REST after reset is released, so that
    the shunt strings that reset ties to the network float to their own levels: seeded at their reset
    levels, they stopped the operating point at typical with trim codes 1 and 7.
    """
    release = POWER_UP if state == 0 else 1
    for command in ("alterparam rst=1", f"alterparam trel={release}", "alterparam vstart=0", "alterparam tramp=1u", "reset",
                    f"tran 10n {POWER_UP + POWER_UP_REST} uic"):
        session.command(command)
    time = session.vector("time")
    held = time <= POWER_UP
    measure.settled_levels(time[held], {node: session.vector(node)[held] for node in HELD_NODES}, POWER_UP_REST, 1e-3)
    # Every node seeds the solution, even those held only by capacitance that still drift
    names = [match[1] for line in session.command("display") if (match := re.match(r"^\s*([^\s#]+)\s*:\s*voltage", line))]
    return "\n".join(f".nodeset v({name})={session.vector(name)[-1]:.9g}" for name in names if name != "time")


SLEW_START = 1e-6
SLEW_HIGH = 0.62  # OUT at rest in the channel
SLEW_DRIVE = 1.2  # step of the drive, which takes VG about 0.5 V off VREF2
SLEW_C = "0.8p"  # Cp, so that OUT carries the channel's load with the 2 pF next stage


def slew(session):
    """Falling slew rate of deboost_ota in an inverting stage like the channel's, in V/s.

    The inputs sit at VREF2 from the bias block, as in the channel, and IBDEB comes from the same
    block at this corner. A follower would put the pair at OUT's level and starve the degenerated
    tail. The drive couples through 0.8 pF into VG against 0.8 pF from OUT, so its step overdrives
    the pair fully while OUT falls through its span. This loads a second circuit into the session,
    so it must come after every run on the channel.
    """
    body = "\n".join([
        "vdda vdda_src 0 {vdd}",
        "rdda vdda_src vdda 0.5",
        # PD on VSSA: the bias runs
        "xbias vdda 0 ibcsa ibdeb ibrst vref1t vref2t vl 0 bias",
        "xloadcsa ibcsa ibcsa vdda vdda sg13_lv_pmos w=7u l=0.5u ng=2 m=1",
        "xloadrst ibrst ibrst vdda vdda sg13_lv_pmos w=7u l=0.5u ng=2 m=1",
        f"vstep step 0 pwl(0 0 {SLEW_START} 0 {SLEW_START + 5e-9:.9e} {SLEW_DRIVE})",
        f"bdrive drive 0 v=2*v(vref2t)-{SLEW_HIGH}+v(step)",
        # Gain -1 about VREF2, with resistors that set the rest level and no more
        f"cin drive vg {SLEW_C}",
        "rin drive vg 10meg",
        f"cfb out vg {SLEW_C}",
        "rfb out vg 10meg",
        "xdut vdda 0 vref2t vg out ibdeb deboost_ota",
        "cload out 0 2p",
    ])
    session.load(deck("Dunlin de-boost slew run", body, top=None))
    session.command(f"tran 0.5n {SLEW_START + 1.5e-6}")
    return measure.slew_rate(session.vector("time"), session.vector("out"), SLEW_START)


def check_operating_point(session):
    """Levels of the held state, which must be the state just after reset (VZ at VREF1, holds at their taps)."""
    session.command("op")
    level = {node: session.value(f"v({node})") for node in HELD_NODES}
    report(**{f"op_{node}_v": value for node, value in level.items()})
    offsets = measure.after_reset_offsets(level)
    report(**{f"op_{name}_mv": 1e3 * value for name, value in offsets.items()})
    return level


def report(**figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
