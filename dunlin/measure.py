"""Figures that the benches compute from simulated waveforms and sweeps."""

import numpy as np

ELECTRON = 1.602176634e-19


class MeasureError(ValueError):
    pass


def _vectors(*arrays, least=2):
    out = [np.asarray(array, dtype=complex if np.iscomplexobj(array) else float) for array in arrays]
    if len({len(array) for array in out}) != 1:
        raise MeasureError("vectors of unequal length")
    if len(out[0]) < least:
        raise MeasureError(f"need at least {least} points, got {len(out[0])}")
    if any(not np.all(np.isfinite(array)) for array in out):
        raise MeasureError("a vector holds nan or inf")
    return out


def at(time, values, when):
    """The waveform's value at a time, by linear interpolation inside the record."""
    time, values = _vectors(time, values)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(when, time, values))


# LOOP GAIN

def tian_loop_gain(v_driver, v_load, i_driver, i_injected=1.0):
    """Loop gain from the two runs of a series voltage and shunt current probe.

    v_driver, v_load: node voltages on either side of the voltage probe in the voltage run.
    i_driver: current from the driver side into the load side in the current run, with i_injected
    added at the load side. T = (Tv Ti - 1) / (Tv + Ti + 2), Middlebrook's general feedback theorem.
    """
    v_driver, v_load, i_driver = _vectors(np.asarray(v_driver, complex), np.asarray(v_load, complex), np.asarray(i_driver, complex), least=1)
    if np.any(v_load == 0):
        raise MeasureError("the load side of the voltage probe reads zero")
    tv = -v_driver / v_load
    i_load = i_driver + i_injected
    # Ti = -i_driver / i_load, written without the division so that a stiff driver (i_load = 0) gives Tv
    numerator = -tv * i_driver - i_load
    denominator = tv * i_load - i_driver + 2 * i_load
    if np.any(denominator == 0):
        raise MeasureError("the probe readings are degenerate")
    return numerator / denominator


def phase_margin(frequency, gain):
    """Phase margin in degrees and crossover frequency of a loop gain given from low to high frequency.

    The first downward crossing of unity counts. The phase is unwrapped from the lowest frequency,
    where a negative-feedback loop gain lies within 135 degrees of positive real (a dominant pole
    below the sweep gives up to 90); positive feedback starts near 180.
    """
    frequency, gain = _vectors(frequency, np.asarray(gain, complex))
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not rising")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at the lowest frequency, so the loop never closes")
    if abs(np.angle(gain[0], deg=True)) > 135:
        raise MeasureError(f"the loop gain starts at {np.angle(gain[0], deg=True):.0f} degrees, so the feedback is not negative")
    below = np.nonzero(magnitude <= 1)[0]
    if not len(below):
        raise MeasureError("the loop gain stays above unity over the sweep")
    k = below[0]
    log_f = np.log10(frequency[k - 1:k + 1])
    log_m = np.log10(magnitude[k - 1:k + 1])
    crossover = 10 ** np.interp(0.0, log_m[::-1], log_f[::-1])
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase_at = np.interp(np.log10(crossover), np.log10(frequency), phase)
    return 180.0 + phase_at, float(crossover)


# HELD STATE

def after_reset_offsets(level, limit=2e-3):
    """Offsets of a held integrating state from the state just after reset: VZ at VREF1, holds at their taps.

    level maps the nodes vz, vref1, vref1t, vref2 and vref2t to volts. Any offset beyond limit fails.
    """
    offsets = {"vz_from_vref1": level["vz"] - level["vref1"], "vref1_from_tap": level["vref1"] - level["vref1t"],
               "vref2_from_tap": level["vref2"] - level["vref2t"]}
    if not all(np.isfinite(value) for value in offsets.values()):
        raise MeasureError("the held state has a level that is not a number")
    wrong = [name for name, value in offsets.items() if abs(value) > limit]
    if wrong:
        raise MeasureError(f"the operating point is not the state after reset: {', '.join(wrong)} beyond {limit * 1e3:g} mV")
    return offsets


def settled_levels(time, waveforms, window, tolerance):
    """Final value of each waveform, which must have moved by at most tolerance over the last window."""
    time = np.asarray(time, dtype=float)
    if len(time) < 2 or not time[-1] - time[0] > window > 0:
        raise MeasureError(f"a record of {time[-1] - time[0] if len(time) else 0:g} s cannot show {window:g} s of rest")
    if not waveforms:
        raise MeasureError("no waveform to read")
    start = time[-1] - window
    levels, moving = {}, []
    for name, values in waveforms.items():
        values = _vectors(time, values)[1]
        tail = values[time >= start]
        levels[name] = float(values[-1])
        if np.ptp(np.append(tail, np.interp(start, time, values))) > tolerance:
            moving.append(name)
    if moving:
        raise MeasureError(f"{len(moving)} nodes still move by more than {tolerance * 1e3:g} mV, first {moving[0]}")
    return levels


# CHARGE RESPONSE

def residue_pct(time, out, baseline_time, check_time, final_time):
    """Signed distance from the final value at check_time, in percent of the step (positive: not yet there)."""
    base = at(time, out, baseline_time)
    final = at(time, out, final_time)
    step = final - base
    if step == 0:
        raise MeasureError("the output did not move")
    return 100.0 * (final - at(time, out, check_time)) / step


def overshoot_pct(time, out, baseline_time, start_time, final_time):
    """Largest excursion beyond the final value between start_time and final_time, in percent of the step.

    The step runs from the value at baseline_time to the value at final_time, in either direction.
    An output that never passes its final value gives 0.
    """
    time, out = _vectors(time, out)
    if not baseline_time <= start_time < final_time:
        raise MeasureError("the times must run baseline, start, final")
    base = at(time, out, baseline_time)
    final = at(time, out, final_time)
    step = final - base
    if step == 0:
        raise MeasureError("the output did not move")
    window = (time >= start_time) & (time <= final_time)
    if window.sum() < 2:
        raise MeasureError("the record holds no points between start and final")
    return float(100.0 * max(0.0, np.max((out[window] - final) / step)))


def _first_crossing(time, progress, fraction):
    """Index of the first point at or past fraction, and the interpolated time of the crossing.

    The time is None when the record starts there, since no earlier point brackets the crossing.
    """
    reached = np.nonzero(progress >= fraction)[0]
    if not len(reached):
        return None, None
    k = reached[0]
    if k == 0:
        return 0, None
    return k, float(np.interp(fraction, progress[k - 1:k + 1], time[k - 1:k + 1]))


def rise_time(time, out, baseline_time, start_time, final_time, low=0.1, high=0.9):
    """Time from the low to the high fraction of a step, first crossings after start_time, in seconds.

    The step runs from the value at baseline_time to the value at final_time, in either direction.
    """
    time, out = _vectors(time, out)
    if not baseline_time <= start_time < final_time:
        raise MeasureError("the times must run baseline, start, final")
    if not 0 < low < high < 1:
        raise MeasureError("the fractions must satisfy 0 < low < high < 1")
    base = at(time, out, baseline_time)
    step = at(time, out, final_time) - base
    if step == 0:
        raise MeasureError("the output did not move")
    window = (time >= start_time) & (time <= final_time)
    progress = (out[window] - base) / step
    moments = []
    for fraction in (low, high):
        _, moment = _first_crossing(time[window], progress, fraction)
        if moment is None:
            raise MeasureError(f"the step does not rise through {fraction:.0%} inside the window")
        moments.append(moment)
    return moments[1] - moments[0]


def largest_slope(time, values, start_time, stop_time, spacing=10e-9):
    """Largest magnitude of the slope between start_time and stop_time, in units per second.

    The record is resampled every spacing and differenced over that distance, so that a single
    short time step of the simulator does not stand for the slope.
    """
    time, values = _vectors(time, values)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    if not time[0] <= start_time < stop_time <= time[-1]:
        raise MeasureError(f"the window {start_time:g} to {stop_time:g} s lies outside the record")
    grid = np.arange(start_time, stop_time + spacing / 2, spacing)
    if len(grid) < 2:
        raise MeasureError("the window is shorter than the spacing")
    return float(np.max(np.abs(np.diff(np.interp(grid, time, values)))) / spacing)


def slew_rate(time, values, start_time, low=0.1, high=0.4):
    """Slope of a large step between the low and high fractions of its travel, in units per second.

    The step runs from the value at start_time to the last value of the record. The early part of
    the travel is taken, where an overdriven amplifier still slews, and the first tenth is left out
    because the input edge couples straight through to the output there.
    """
    time, values = _vectors(time, values)
    if not 0 <= low < high <= 1:
        raise MeasureError("the fractions must satisfy 0 <= low < high <= 1")
    begin = at(time, values, start_time)
    travel = values[-1] - begin
    if travel == 0:
        raise MeasureError("the output did not move")
    after = time >= start_time
    progress = (values[after] - begin) / travel
    moments = []
    for fraction in (low, high):
        k, moment = _first_crossing(time[after], progress, fraction)
        if k is None:
            raise MeasureError(f"the output never travels {fraction:.0%} of its step")
        moments.append(float(time[after][0]) if moment is None else moment)
    if moments[1] <= moments[0]:
        raise MeasureError("the step jumps past both fractions at once")
    return float(abs(travel) * (high - low) / (moments[1] - moments[0]))


def inl_pct_fs(charges, steps, full_scale):
    """Largest distance of the steps from their least-squares line, in percent of full scale."""
    charges, steps = _vectors(charges, steps, least=3)
    if full_scale <= 0:
        raise MeasureError("full scale must be positive")
    slope, offset = np.polyfit(charges, steps, 1)
    if slope == 0:
        raise MeasureError("the steps do not depend on the charge")
    return float(100.0 * np.max(np.abs(steps - (slope * charges + offset))) / full_scale)


def enc_electrons(noise_rms, gain_v_per_c):
    """Equivalent noise charge: output noise referred through the charge gain, in electrons."""
    if not noise_rms > 0 or not np.isfinite(noise_rms):
        raise MeasureError(f"output noise {noise_rms!r} is not a positive number")
    if not gain_v_per_c > 0 or not np.isfinite(gain_v_per_c):
        raise MeasureError(f"gain {gain_v_per_c!r} is not a positive number")
    return noise_rms / gain_v_per_c / ELECTRON


# SWING

def linear_span(level, gain, reference, drop_db=3.0):
    """Span above reference over which |gain| stays within drop_db of its value at reference.

    level and gain come from a DC sweep (output level and small-signal gain there), in any order.
    The span ends at the first level above reference where the gain falls out of the window.
    """
    level, gain = _vectors(level, gain, least=3)
    order = np.argsort(level)
    level, gain = level[order], np.abs(gain[order])
    if not level[0] <= reference <= level[-1]:
        raise MeasureError(f"the reference {reference:g} lies outside the sweep ({level[0]:g} to {level[-1]:g})")
    floor = np.interp(reference, level, gain) * 10 ** (-drop_db / 20)
    above = level >= reference
    out = np.nonzero(above & (gain < floor))[0]
    if not len(out):
        raise MeasureError("the gain never leaves the window, so the sweep is too short to give the span")
    k = out[0]
    edge = np.interp(floor, [gain[k], gain[k - 1]], [level[k], level[k - 1]])
    return float(max(edge - reference, 0.0))


# SAMPLED STEPS

def strobe_times(time, strobe, threshold):
    """Times at which a strobe crosses threshold upwards."""
    time, strobe = _vectors(time, strobe)
    high = strobe > threshold
    rising = np.nonzero(~high[:-1] & high[1:])[0]
    return [float(np.interp(threshold, strobe[k:k + 2], time[k:k + 2])) for k in rising]


def sampled_steps(time, out, sample_times, delay=0.0):
    """Steps read by pairs of samples (baseline, then signal): baseline minus signal, since OUT falls."""
    if len(sample_times) % 2:
        raise MeasureError(f"{len(sample_times)} samples do not pair into baseline and signal")
    values = [at(time, out, moment + delay) for moment in sample_times]
    return [values[k] - values[k + 1] for k in range(0, len(values), 2)]


def worst_error_pct_fs(steps, ideal, full_scale):
    """Largest distance of a step from its ideal value, in percent of full scale."""
    steps, ideal = _vectors(steps, ideal, least=1)
    if full_scale <= 0:
        raise MeasureError("full scale must be positive")
    return float(100.0 * np.max(np.abs(steps - ideal)) / full_scale)


def last_entry(time, values, target, tolerance):
    """Time after which the waveform stays within tolerance (a fraction) of target; it must end inside."""
    time, values = _vectors(time, values)
    if not target > 0:
        raise MeasureError(f"target {target!r} is not positive")
    outside = np.abs(values - target) > tolerance * target
    if outside[-1]:
        raise MeasureError(f"the waveform ends at {values[-1]:.4g}, outside {tolerance:.0%} of {target:.4g}")
    if not outside.any():
        return float(time[0])
    k = np.nonzero(outside)[0][-1]
    edge = target * (1 + tolerance * np.sign(values[k] - target))
    fraction = (edge - values[k]) / (values[k + 1] - values[k])
    return float(time[k] + fraction * (time[k + 1] - time[k]))


def mean_over(time, values, start, stop, least=10):
    """Time average of the waveform between start and stop, from at least `least` points inside."""
    time, values = _vectors(time, values)
    if not start < stop:
        raise MeasureError(f"the window {start:g} to {stop:g} s is empty")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < least:
        raise MeasureError(f"{inside.sum()} points between {start:g} and {stop:g} s, fewer than {least}")
    window, level = time[inside], values[inside]
    return float(np.trapezoid(level, window) / (window[-1] - window[0]))
