import numpy as np
import pytest

from dunlin import measure
from dunlin.measure import MeasureError


def two_pole(frequency, a0=1e3, p1=1e4, p2=1e7):
    s = 2j * np.pi * frequency
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


# LOOP GAIN

def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(2, 9, 2000)
    margin, crossover = measure.phase_margin(frequency, two_pole(frequency))
    # crossover found on a fine grid
    f = np.logspace(5, 8, 200001)
    exact = f[np.argmin(np.abs(np.abs(two_pole(f)) - 1))]
    expected = 180 - np.degrees(np.arctan(exact / 1e4) + np.arctan(exact / 1e7))
    assert crossover == pytest.approx(exact, rel=2e-3)
    assert margin == pytest.approx(expected, abs=0.2)
    assert 50 < margin < 55


def test_phase_margin_tells_a_third_pole():
    frequency = np.logspace(2, 9, 2000)
    gain = two_pole(frequency) / (1 + 2j * np.pi * frequency / (2 * np.pi * 3e6))
    margin, _ = measure.phase_margin(frequency, gain)
    assert margin < 40


def test_phase_margin_accepts_a_pole_below_the_sweep():
    frequency = np.logspace(4, 9, 2000)
    margin, _ = measure.phase_margin(frequency, two_pole(frequency, a0=1e5, p1=1e2))
    assert 40 < margin < 60


def test_phase_margin_refuses_positive_feedback_and_open_loop():
    frequency = np.logspace(2, 9, 200)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, -two_pole(frequency))
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, two_pole(frequency, a0=0.5))
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency[::-1], two_pole(frequency))
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, np.full(200, np.nan))


def test_tian_probe_recovers_loaded_loop_gain():
    frequency = np.logspace(3, 8, 50)
    s = 2j * np.pi * frequency
    k = 1e3 / (1 + s / (2 * np.pi * 1e4))  # driver's open-circuit gain
    zo = 5e3 / (1 + s * 5e3 * 1e-12)  # driver's output impedance
    zi = 2e4 + 1 / (s * 1e-12)  # load
    # Voltage run: v_load = v_driver + 1, v_driver = -k v_load - zo v_load / zi
    v_load = 1 / (1 + k + zo / zi)
    v_driver = v_load - 1
    # Current run: node voltage v, driver current (-k v - v) / zo, load current v / zi = driver + 1
    v = 1 / (1 / zi + (k + 1) / zo)
    i_driver = (-k * v - v) / zo
    loop = measure.tian_loop_gain(v_driver, v_load, i_driver)
    assert np.allclose(loop, k * zi / (zi + zo), rtol=1e-9)


# CHARGE RESPONSE

def test_residue_size_and_sign():
    time = np.linspace(0, 10e-6, 10001)
    step = np.where(time > 3e-6, -0.4, 0.0)
    tail = np.where(time > 3e-6, 0.02 * np.exp(-(time - 3e-6) / 0.5e-6), 0.0)
    out = 0.64 + step + tail
    residue = measure.residue_pct(time, out, 2.9e-6, 5e-6, 9.9e-6)
    assert residue == pytest.approx(100 * 0.02 * np.exp(-4) / 0.4, rel=1e-3)
    # The output lies above its final value while falling, so it is not yet there: positive residue
    assert measure.residue_pct(time, out, 2.9e-6, 5e-6, 9.9e-6) > 0
    assert measure.residue_pct(time, 0.64 + step - tail, 2.9e-6, 5e-6, 9.9e-6) < 0


def test_residue_refuses_flat_output_and_short_record():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError):
        measure.residue_pct(time, np.zeros(101), 1e-6, 5e-6, 9e-6)
    with pytest.raises(MeasureError):
        measure.residue_pct(time, time, 1e-6, 5e-6, 12e-6)


def test_inl_of_a_bowed_transfer():
    charges = np.linspace(0, 40e-15, 8)
    steps = 1e13 * charges + 4e-3 * np.sin(np.pi * charges / 40e-15)
    inl = measure.inl_pct_fs(charges, steps, 0.4)
    line = np.polyfit(charges, steps, 1)
    assert inl == pytest.approx(100 * np.max(np.abs(steps - np.polyval(line, charges))) / 0.4)
    assert 0.3 < inl < 0.7
    assert measure.inl_pct_fs(charges, 1e13 * charges, 0.4) < 1e-9


def test_inl_refuses_garbage():
    with pytest.raises(MeasureError):
        measure.inl_pct_fs([0, 1e-15], [0, 1e-2], 0.4)
    with pytest.raises(MeasureError):
        measure.inl_pct_fs([0, 1, 2], [0, 1], 0.4)
    with pytest.raises(MeasureError):
        measure.inl_pct_fs([0, 1, 2], [0, np.nan, 2], 0.4)


def test_enc_of_known_noise():
    # 1 mV rms at 10 mV/fC is 0.1 fC, which is 624.15 electrons
    assert measure.enc_electrons(1e-3, 10e-3 / 1e-15) == pytest.approx(624.15, rel=1e-4)
    with pytest.raises(MeasureError):
        measure.enc_electrons(-1e-3, 1e13)
    with pytest.raises(MeasureError):
        measure.enc_electrons(1e-3, 0)
    with pytest.raises(MeasureError):
        measure.enc_electrons(float("nan"), 1e13)


# SWING

def test_linear_span_in_both_orders():
    level = np.linspace(0.2, 1.0, 801)
    gain = 1000 / (1 + np.exp((level - 0.8) / 0.02))
    span = measure.linear_span(level, gain, 0.28)
    # 3 dB down where 1 + exp(x) = 1.4125 (1 + exp(-26)), x = ln(0.4125)
    expected = 0.8 + 0.02 * np.log(10 ** (3 / 20) * (1 + np.exp(-26)) - 1) - 0.28
    assert span == pytest.approx(expected, abs=1e-3)
    assert measure.linear_span(level[::-1], gain[::-1], 0.28) == pytest.approx(span, abs=1e-9)


def test_linear_span_uses_first_drop_above_reference():
    level = np.linspace(0.0, 1.0, 1001)
    gain = np.where((level > 0.5) & (level < 0.55), 100.0, 1000.0)
    gain = np.where(level > 0.9, 10.0, gain)
    assert measure.linear_span(level, gain, 0.3) == pytest.approx(0.2, abs=2e-3)


def test_linear_span_refuses_short_sweep():
    level = np.linspace(0.2, 0.5, 31)
    with pytest.raises(MeasureError):
        measure.linear_span(level, np.full(31, 1000.0), 0.28)
    with pytest.raises(MeasureError):
        measure.linear_span(level, np.full(31, 1000.0), 0.1)


# SAMPLED STEPS

def test_strobes_and_steps():
    time = np.linspace(0, 20e-6, 20001)
    strobe = np.zeros_like(time)
    for start in (2.5e-6, 5e-6, 12.5e-6, 15e-6):
        strobe[(time >= start) & (time < start + 100e-9)] = 1.2
    out = 0.64 - np.where((time > 3e-6) & (time < 10e-6), 0.1, 0.0) - np.where(time > 13e-6, 0.3, 0.0)
    times = measure.strobe_times(time, strobe, 0.6)
    assert times == pytest.approx([2.5e-6, 5e-6, 12.5e-6, 15e-6], abs=2e-9)
    steps = measure.sampled_steps(time, out, times, delay=50e-9)
    assert steps == pytest.approx([0.1, 0.3], abs=1e-9)
    assert measure.worst_error_pct_fs(steps, [0.1, 0.29], 0.4) == pytest.approx(2.5)
    assert measure.worst_error_pct_fs([0.29, 0.1], [0.3, 0.1], 0.4) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        measure.sampled_steps(time, out, times[:3])


def test_tian_probe_with_stiff_driver_gives_voltage_ratio():
    tv = np.array([100.0 + 0j, 10.0 - 5j])
    v_load = np.array([1.0, 0.5 + 0.5j])
    v_driver = -tv * v_load
    loop = measure.tian_loop_gain(v_driver, v_load, np.array([-1.0 + 0j, -1.0 + 0j]))
    assert np.allclose(loop, tv)


def test_tian_probe_refuses_dead_probe():
    with pytest.raises(MeasureError):
        measure.tian_loop_gain([1.0], [0.0], [0.5])
    with pytest.raises(MeasureError):
        measure.tian_loop_gain([1.0, 2.0], [1.0], [0.5])


def test_last_entry_from_below_and_above():
    time = np.linspace(0, 30e-6, 3001)
    rising = 300 * (1 - np.exp(-time / 2e-6))
    # 5 % band entered where exp(-t/tau) = 0.05
    assert measure.last_entry(time, rising, 300, 0.05) == pytest.approx(2e-6 * np.log(20), rel=1e-3)
    falling = 300 * (1 + np.exp(-time / 2e-6))
    assert measure.last_entry(time, falling, 300, 0.05) == pytest.approx(2e-6 * np.log(20), rel=1e-3)


def test_last_entry_counts_a_late_excursion():
    time = np.linspace(0, 30e-6, 3001)
    current = np.full_like(time, 300.0)
    current[(time > 10e-6) & (time < 12e-6)] = 200.0
    assert measure.last_entry(time, current, 300, 0.05) == pytest.approx(12e-6, abs=2e-8)


def test_last_entry_fails_when_never_there():
    time = np.linspace(0, 30e-6, 301)
    with pytest.raises(MeasureError):
        measure.last_entry(time, np.full_like(time, 1e-3), 300, 0.05)
    with pytest.raises(MeasureError):
        measure.last_entry(time, np.full_like(time, 300.0), 0, 0.05)


def test_after_reset_offsets_pass_and_fail():
    level = {"vz": 0.2885, "vref1": 0.2880, "vref1t": 0.2879, "vref2": 0.4097, "vref2t": 0.4101}
    offsets = measure.after_reset_offsets(level)
    assert offsets["vz_from_vref1"] == pytest.approx(0.5e-3)
    assert offsets["vref2_from_tap"] == pytest.approx(-0.4e-3)
    with pytest.raises(MeasureError):
        measure.after_reset_offsets(level | {"vz": 0.2905})
    with pytest.raises(MeasureError):
        measure.after_reset_offsets(level | {"vref2t": 0.4125})
    with pytest.raises(MeasureError):
        measure.after_reset_offsets(level | {"vref1": float("nan")})
    with pytest.raises(KeyError):
        measure.after_reset_offsets({"vz": 0.28})


def test_settled_levels_reads_the_end_of_a_record():
    time = np.linspace(0, 40e-6, 401)
    rising = 0.3 * (1 - np.exp(-time / 2e-6))
    levels = measure.settled_levels(time, {"a": rising, "b": 0.9 - rising}, 5e-6, 1e-4)
    assert levels["a"] == pytest.approx(0.3, abs=1e-6)
    assert levels["b"] == pytest.approx(0.6, abs=1e-6)


def test_settled_levels_refuses_a_node_still_moving():
    time = np.linspace(0, 40e-6, 401)
    slow = 0.3 * (1 - np.exp(-time / 20e-6))
    with pytest.raises(measure.MeasureError, match="still move"):
        measure.settled_levels(time, {"fast": np.full_like(time, 0.5), "slow": slow}, 5e-6, 1e-4)
    with pytest.raises(measure.MeasureError, match="still move"):
        measure.settled_levels(time, {"slow": slow, "fast": np.full_like(time, 0.5)}, 5e-6, 1e-4)


def test_settled_levels_refuses_short_or_empty_records():
    time = np.linspace(0, 4e-6, 41)
    with pytest.raises(measure.MeasureError):
        measure.settled_levels(time, {"a": np.zeros(41)}, 5e-6, 1e-4)
    with pytest.raises(measure.MeasureError):
        measure.settled_levels(np.linspace(0, 40e-6, 401), {}, 5e-6, 1e-4)
    with pytest.raises(measure.MeasureError):
        measure.settled_levels(np.linspace(0, 40e-6, 401), {"a": np.full(401, np.nan)}, 5e-6, 1e-4)


# POWER-DOWN

def test_mean_over_a_window():
    time = np.linspace(0, 20e-6, 2001)
    current = np.where(time < 10e-6, 300.0, 0.6)
    assert measure.mean_over(time, current, 12e-6, 20e-6) == pytest.approx(0.6)
    # half the window at each level
    assert measure.mean_over(time, current, 5e-6, 15e-6) == pytest.approx(150.3, rel=1e-3)
    ramp = time * 1e6
    assert measure.mean_over(time, ramp, 2e-6, 6e-6) == pytest.approx(4.0)


def test_mean_over_refuses_empty_and_sparse_windows():
    time = np.linspace(0, 20e-6, 21)
    current = np.ones_like(time)
    with pytest.raises(MeasureError):
        measure.mean_over(time, current, 5e-6, 5e-6)
    with pytest.raises(MeasureError):
        measure.mean_over(time, current, 2e-6, 4e-6)
    with pytest.raises(MeasureError):
        measure.mean_over(time, current[:-1], 0, 20e-6)


# LARGE-SIGNAL STEP

def damped_step(time, start=3e-6, step=-0.4, zeta=0.5, natural=2 * np.pi * 2e6):
    """Second-order step response from 0.64 V, with its known overshoot."""
    t = np.clip(time - start, 0, None)
    damped = natural * np.sqrt(1 - zeta ** 2)
    phase = np.arccos(zeta)
    shape = 1 - np.exp(-zeta * natural * t) * np.sin(damped * t + phase) / np.sqrt(1 - zeta ** 2)
    return 0.64 + step * shape


def test_overshoot_of_a_second_order_step():
    time = np.linspace(0, 11e-6, 110001)
    expected = 100 * np.exp(-np.pi * 0.5 / np.sqrt(1 - 0.25))  # 16.3 %
    out = damped_step(time)
    assert measure.overshoot_pct(time, out, 2.9e-6, 3e-6, 10e-6) == pytest.approx(expected, rel=2e-3)
    # The same shape rising gives the same figure
    rising = damped_step(time, step=0.4)
    assert measure.overshoot_pct(time, rising, 2.9e-6, 3e-6, 10e-6) == pytest.approx(expected, rel=2e-3)


def test_overshoot_of_a_slow_step_is_zero():
    time = np.linspace(0, 11e-6, 11001)
    out = 0.64 - 0.4 * np.where(time > 3e-6, 1 - np.exp(-(time - 3e-6) / 0.3e-6), 0.0)
    assert measure.overshoot_pct(time, out, 2.9e-6, 3e-6, 10e-6) == 0.0


def test_overshoot_refuses_garbage():
    time = np.linspace(0, 11e-6, 1101)
    with pytest.raises(MeasureError):
        measure.overshoot_pct(time, np.full_like(time, 0.64), 2.9e-6, 3e-6, 10e-6)
    with pytest.raises(MeasureError):
        measure.overshoot_pct(time, damped_step(time), 3e-6, 2.9e-6, 10e-6)
    out = damped_step(time)
    out[500] = np.nan
    with pytest.raises(MeasureError):
        measure.overshoot_pct(time, out, 2.9e-6, 3e-6, 10e-6)


def test_rise_time_of_a_first_order_step_both_ways():
    time = np.linspace(0, 11e-6, 110001)
    shape = np.where(time > 3e-6, 1 - np.exp(-(time - 3e-6) / 0.3e-6), 0.0)
    expected = 0.3e-6 * np.log(9)
    assert measure.rise_time(time, 0.64 - 0.4 * shape, 2.9e-6, 3e-6, 10e-6) == pytest.approx(expected, rel=1e-3)
    assert measure.rise_time(time, 0.2 + 0.4 * shape, 2.9e-6, 3e-6, 10e-6) == pytest.approx(expected, rel=1e-3)


def test_rise_time_refuses_garbage():
    time = np.linspace(0, 11e-6, 1101)
    with pytest.raises(MeasureError):
        measure.rise_time(time, np.full_like(time, 0.64), 2.9e-6, 3e-6, 10e-6)
    with pytest.raises(MeasureError):
        measure.rise_time(time, damped_step(time), 3e-6, 2.9e-6, 10e-6)
    with pytest.raises(MeasureError):
        measure.rise_time(time, damped_step(time), 2.9e-6, 3e-6, 10e-6, low=0.9, high=0.1)
    # Already past 10 % where the window opens, so the rise is not in the record
    early = 0.64 - 0.4 * np.where(time > 1e-6, 1.0, 0.0)
    with pytest.raises(MeasureError):
        measure.rise_time(time, early, 0.5e-6, 3e-6, 10e-6)


def ramps(time, first, second, split=2e-6):
    """A falling ramp of first V/s up to split, then second V/s."""
    return np.where(time < split, -first * time, -first * split - second * (time - split))


def test_largest_slope_picks_the_steeper_part_in_either_order():
    time = np.linspace(0, 4e-6, 4001)
    assert measure.largest_slope(time, ramps(time, 0.5e6, 2e6), 0, 4e-6) == pytest.approx(2e6, rel=1e-6)
    assert measure.largest_slope(time, ramps(time, 2e6, 0.5e6), 0, 4e-6) == pytest.approx(2e6, rel=1e-6)
    # A window that leaves out the steep part
    assert measure.largest_slope(time, ramps(time, 0.5e6, 2e6), 0, 1.9e-6) == pytest.approx(0.5e6, rel=1e-6)


def test_largest_slope_ignores_one_short_step():
    time = np.sort(np.concatenate([np.linspace(0, 4e-6, 401), [1.5e-6 + 1e-12]]))
    values = -0.5e6 * time
    values[np.searchsorted(time, 1.5e-6 + 1e-12)] -= 1e-4  # a 0.1 mV kink one picosecond long
    assert measure.largest_slope(time, values, 0, 4e-6) < 0.5e6 + 2e4


def test_largest_slope_refuses_garbage():
    time = np.linspace(0, 4e-6, 401)
    with pytest.raises(MeasureError):
        measure.largest_slope(time, -time, 1e-6, 5e-6)
    with pytest.raises(MeasureError):
        measure.largest_slope(time[::-1], -time, 0, 4e-6)
    with pytest.raises(MeasureError):
        measure.largest_slope(time, -time[:-1], 0, 4e-6)


def clipped_ramp(time, rate, start=1e-6, high=0.62, low=0.27):
    """A slewing step: a ramp at rate from high, held once it reaches low."""
    level = high - rate * np.clip(time - start, 0, None)
    return np.clip(level, min(high, low), max(high, low))


def test_slew_rate_of_a_clipped_ramp_both_ways():
    time = np.linspace(0, 2.5e-6, 5001)
    assert measure.slew_rate(time, clipped_ramp(time, 6e6), 1e-6) == pytest.approx(6e6, rel=1e-3)
    assert measure.slew_rate(time, clipped_ramp(time, 2e6), 1e-6) == pytest.approx(2e6, rel=1e-3)
    rising = clipped_ramp(time, -3e6, high=0.27, low=0.62)
    assert measure.slew_rate(time, rising, 1e-6) == pytest.approx(3e6, rel=1e-3)


def test_slew_rate_reads_the_early_travel():
    # A linear settling step slows down as it goes, so its early slope is the steepest
    time = np.linspace(0, 3e-6, 30001)
    tau = 0.1e-6
    out = 0.62 - 0.35 * np.where(time > 1e-6, 1 - np.exp(-(time - 1e-6) / tau), 0.0)
    expected = 0.35 * 0.3 / (tau * np.log(0.9 / 0.6))
    assert measure.slew_rate(time, out, 1e-6) == pytest.approx(expected, rel=2e-3)


def test_slew_rate_refuses_garbage():
    time = np.linspace(0, 2.5e-6, 501)
    with pytest.raises(MeasureError):
        measure.slew_rate(time, np.full_like(time, 0.62), 1e-6)
    with pytest.raises(MeasureError):
        measure.slew_rate(time, clipped_ramp(time, 6e6), 1e-6, low=0.5, high=0.4)
    out = clipped_ramp(time, 6e6)
    out[-10] = np.inf
    with pytest.raises(MeasureError):
        measure.slew_rate(time, out, 1e-6)
