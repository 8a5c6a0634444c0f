# Waveform measurement tests

import math

import numpy as np
import pytest

from herlume.measure import (
    WaveformError,
    baseline,
    inl_percent,
    overshoot_percent,
    peak_over_baseline,
    rise_time,
    settling_time,
    shape_difference_percent,
    trim_steps_percent,
    feedback_capacitance,
    undershoot,
)


def ramp_step(start=20e-9, duration=5e-9, height=0.16, level=0.35, stop=100e-9, samples=2001):
    time = np.linspace(0.0, stop, samples)
    return time, level + height * np.clip((time - start) / duration, 0.0, 1.0)


def second_order_step(zeta, initial=0.0, final=1.0, start=1e-6, omega=2 * math.pi * 1e6):
    time = np.linspace(0.0, 20e-6, 40001)
    local = np.clip(time - start, 0.0, None)
    damped = omega * math.sqrt(1 - zeta**2)
    shape = 1 - np.exp(-zeta * omega * local) * (
        np.cos(damped * local) + zeta / math.sqrt(1 - zeta**2) * np.sin(damped * local)
    )
    return time, initial + (final - initial) * shape


# baseline

def test_baseline_of_ramp_is_its_midpoint():
    time = np.linspace(0.0, 1e-6, 101)
    value = 0.3 + 0.1 * time / 1e-6
    assert baseline(time, value, 0.8e-6, 0.4e-6) == pytest.approx(0.36, abs=1e-12)


def test_baseline_is_weighted_by_time_not_by_sample_count():
    # Dense samples at the low level must not pull the mean down.
    time = np.concatenate((np.linspace(0.0, 1e-6, 1001), [1.0000001e-6, 2e-6]))
    value = np.concatenate((np.zeros(1001), [1.0, 1.0]))
    assert baseline(time, value, 2e-6, 2e-6) == pytest.approx(0.5, rel=1e-3)


# peak

def test_peak_over_baseline_of_known_step():
    time, value = ramp_step(height=0.16)
    assert peak_over_baseline(time, value, 20e-9, 10e-9) == pytest.approx(0.16, abs=1e-9)


def test_peak_ignores_samples_after_stop():
    time, value = ramp_step(height=0.16)
    value = value + 0.5 * (time > 80e-9)
    assert peak_over_baseline(time, value, 20e-9, 10e-9, stop=70e-9) == pytest.approx(0.16, abs=1e-9)


# rise time

def test_rise_time_of_linear_ramp_is_eight_tenths_of_it():
    time, value = ramp_step(duration=5e-9)
    assert rise_time(time, value, 20e-9, 10e-9) == pytest.approx(4e-9, rel=1e-6)


def test_rise_time_of_exponential_step_is_tau_ln9():
    tau = 2e-9
    time = np.linspace(0.0, 100e-9, 100001)
    value = 0.35 + 0.1 * (1 - np.exp(-np.clip(time - 10e-9, 0, None) / tau))
    assert rise_time(time, value, 10e-9, 5e-9) == pytest.approx(tau * math.log(9), rel=1e-3)


def test_rise_time_on_a_coarse_grid_interpolates():
    time, value = ramp_step(duration=5e-9, samples=41)
    assert rise_time(time, value, 20e-9, 10e-9) == pytest.approx(4e-9, rel=1e-6)


def test_rise_time_rejects_a_falling_step():
    time, value = ramp_step(height=-0.16)
    with pytest.raises(WaveformError, match="positive step"):
        rise_time(time, value, 20e-9, 10e-9)


def test_rise_time_rejects_flat_signal():
    time = np.linspace(0.0, 1e-6, 11)
    with pytest.raises(WaveformError):
        rise_time(time, np.full(11, 0.35), 0.5e-6, 0.2e-6)


# INL

def test_inl_of_points_bowing_about_their_line():
    # Deviations (+k, -2k, +k) are orthogonal to the line, so the fit is 8 q exactly.
    charges = [10.0, 20.0, 30.0]
    peaks = [80 + 1.2, 160 - 2.4, 240 + 1.2]
    assert inl_percent(charges, peaks) == pytest.approx(2.4 / 240 * 100, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_inl_picks_the_largest_deviation_of_either_sign(sign):
    charges = [5.0, 10.0, 15.0, 20.0, 25.0]
    deviation = sign * np.array([2.0, -1.0, -2.0, -1.0, 2.0]) * 0.1
    peaks = 8 * np.array(charges) + 3 + deviation
    assert inl_percent(charges, peaks) == pytest.approx(0.2 / (8 * 25 + 3) * 100, rel=1e-9)


def test_inl_does_not_depend_on_point_order():
    charges = [2.0, 5.0, 10.0, 15.0, 20.0, 25.0, 30.0]
    peaks = [16.3, 40.1, 79.6, 120.4, 160.0, 199.2, 241.0]
    forward = inl_percent(charges, peaks)
    assert inl_percent(charges[::-1], peaks[::-1]) == pytest.approx(forward, rel=1e-12)
    assert forward > 0


def test_inl_of_straight_line_is_zero():
    charges = np.array([2.0, 5.0, 10.0, 30.0])
    assert inl_percent(charges, 7.9 * charges + 1) == pytest.approx(0.0, abs=1e-9)


def test_inl_rejects_negative_full_scale():
    charges = [10.0, 20.0, 30.0]
    with pytest.raises(WaveformError, match="not positive"):
        inl_percent(charges, [-80.0, -160.0, -240.0])


# overshoot

def test_overshoot_of_second_order_step():
    zeta = 0.5
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))
    time, value = second_order_step(zeta)
    assert overshoot_percent(time, value, 1e-6, final_window=2e-6) == pytest.approx(expected, rel=2e-3)


def test_overshoot_of_falling_step_matches_rising():
    zeta = 0.4
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))
    time, value = second_order_step(zeta, initial=1.0, final=0.2)
    assert overshoot_percent(time, value, 1e-6, final_window=2e-6) == pytest.approx(expected, rel=2e-3)


def test_overdamped_step_has_no_overshoot():
    time, value = second_order_step(0.99)
    assert overshoot_percent(time, value, 1e-6, final_window=2e-6) < 0.1


@pytest.mark.parametrize("direction", [1, -1])
def test_overshoot_of_excursion_that_returns_to_its_level(direction):
    # A 100 mV excursion that comes back and swings 15 mV past the baseline.
    time = np.array([0.0, 1.0, 1.1, 2.0, 2.5, 3.0, 5.0]) * 1e-3
    value = 0.35 + direction * np.array([0.0, 0.0, -0.100, -0.020, 0.015, 0.0, 0.0])
    assert overshoot_percent(time, value, 1e-3, final=0.35) == pytest.approx(15.0, rel=1e-9)


def test_overshoot_needs_exactly_one_final_level():
    time, value = second_order_step(0.5)
    with pytest.raises(WaveformError, match="exactly one"):
        overshoot_percent(time, value, 1e-6)
    with pytest.raises(WaveformError, match="exactly one"):
        overshoot_percent(time, value, 1e-6, final_window=1e-6, final=1.0)


def test_overshoot_rejects_signal_that_never_moves():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(WaveformError, match="never leaves"):
        overshoot_percent(time, np.ones(11), 0.2, final_window=0.2)


# settling

def test_settling_of_exponential_is_tau_ln_of_ratio():
    tau = 1e-6
    time = np.linspace(0.0, 20e-6, 20001)
    value = 1 - np.exp(-time / tau)
    assert settling_time(time, value, 0.0, 0.01, final=1.0) == pytest.approx(tau * math.log(100), rel=1e-4)


def test_settling_counts_from_start_and_uses_last_exit():
    # Inside the band early, out again at 3 ms, back for good at 4 ms.
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 6.0]) * 1e-3
    value = np.array([0.0, 0.35, 0.35, 0.40, 0.35, 0.35])
    settled = settling_time(time, value, 1e-3, 0.005, final=0.35)
    assert settled == pytest.approx(3.9e-3 - 1e-3, rel=1e-9)


def test_settling_below_the_level_is_measured_too():
    time = np.array([0.0, 1.0, 2.0, 4.0]) * 1e-3
    value = np.array([0.35, 0.25, 0.35, 0.35])
    assert settling_time(time, value, 0.0, 0.010, final=0.35) == pytest.approx(1.9e-3, rel=1e-9)


def test_settling_fails_when_record_ends_outside_band():
    time = np.linspace(0.0, 1e-3, 11)
    with pytest.raises(WaveformError, match="still outside"):
        settling_time(time, time * 100, 0.0, 0.005, final=0.0)


def test_settled_signal_gives_zero():
    time = np.linspace(0.0, 1e-3, 11)
    assert settling_time(time, np.full(11, 0.35), 0.0, 0.005, final_window=0.5e-3) == 0.0


# bad records

GOOD_TIME = np.linspace(0.0, 100e-9, 101)
GOOD_VALUE = np.linspace(0.3, 0.5, 101)

BAD_RECORDS = {
    "empty": ([], []),
    "unequal, time longer": (GOOD_TIME, GOOD_VALUE[:-1]),
    "unequal, value longer": (GOOD_TIME[:-1], GOOD_VALUE),
    "time goes back": (GOOD_TIME[[*range(40), 41, 40, *range(42, 101)]], GOOD_VALUE),
    "repeated time": (np.concatenate((GOOD_TIME[:51], GOOD_TIME[50:99])), GOOD_VALUE[:100]),
    "NaN value": (GOOD_TIME, np.where(np.arange(101) == 30, np.nan, GOOD_VALUE)),
    "NaN time": (np.where(np.arange(101) == 30, np.nan, GOOD_TIME), GOOD_VALUE),
    "infinite value": (GOOD_TIME, np.where(np.arange(101) == 30, np.inf, GOOD_VALUE)),
    "text": (["0", "1n", "2n"], [0.3, 0.3, 0.4]),
    "two-dimensional": (GOOD_TIME.reshape(1, -1), GOOD_VALUE.reshape(1, -1)),
}

MEASUREMENTS = {
    "baseline": lambda t, v: baseline(t, v, 50e-9, 20e-9),
    "peak": lambda t, v: peak_over_baseline(t, v, 50e-9, 20e-9),
    "rise": lambda t, v: rise_time(t, v, 50e-9, 20e-9),
    "overshoot": lambda t, v: overshoot_percent(t, v, 50e-9, final_window=10e-9),
    "settling": lambda t, v: settling_time(t, v, 50e-9, 0.01, final_window=10e-9),
}


@pytest.mark.parametrize("record", list(BAD_RECORDS))
@pytest.mark.parametrize("measurement", list(MEASUREMENTS))
def test_bad_record_is_rejected(measurement, record):
    time, value = BAD_RECORDS[record]
    with pytest.raises(WaveformError):
        MEASUREMENTS[measurement](time, value)


@pytest.mark.parametrize("before, window", [(50e-9, 60e-9), (120e-9, 10e-9), (50e-9, 0.0), (50e-9, -5e-9)])
def test_window_outside_record_is_rejected(before, window):
    with pytest.raises(WaveformError):
        baseline(GOOD_TIME, GOOD_VALUE, before, window)


def test_final_window_longer_than_record_is_rejected():
    with pytest.raises(WaveformError, match="outside the record"):
        settling_time(GOOD_TIME, GOOD_VALUE, 0.0, 0.01, final_window=1e-6)


@pytest.mark.parametrize("charges, peaks", [
    ([], []),
    ([10.0, 20.0, 30.0], [80.0, 160.0]),
    ([10.0, 20.0], [80.0, 160.0, 240.0]),
    ([10.0, 20.0, 30.0], [80.0, float("nan"), 240.0]),
    ([10.0, 20.0, 30.0], [80.0, None, 240.0]),
    ([10.0, 20.0, 30.0], [80.0, "garbled", 240.0]),
    ([10.0, 20.0], [80.0, 160.0]),
    ([10.0, 10.0, 10.0], [80.0, 81.0, 79.0]),
])
def test_bad_inl_data_are_rejected(charges, peaks):
    with pytest.raises(WaveformError):
        inl_percent(charges, peaks)


# trim steps

def test_trim_steps_of_a_linear_array():
    capacitance = 110.0 + 2.0 * np.arange(16)
    steps = trim_steps_percent(1.0 / capacitance)
    assert steps[0] == pytest.approx(2.0 / 110.0 * 100, rel=1e-9)
    assert steps[-1] == pytest.approx(2.0 / 138.0 * 100, rel=1e-9)


def test_trim_steps_refuse_a_gain_that_rises():
    gains = 1.0 / (110.0 + 2.0 * np.arange(16))
    gains[8], gains[9] = gains[9], gains[8]
    with pytest.raises(WaveformError, match="code 8 to code 9"):
        trim_steps_percent(gains)


@pytest.mark.parametrize("gains", [[], [1.0], [1.0, float("nan")], [1.0, -0.5], ["high", "low"]])
def test_trim_steps_refuse_bad_gains(gains):
    with pytest.raises(WaveformError):
        trim_steps_percent(gains)


# undershoot and pulse shape

def test_undershoot_of_a_dip():
    time = np.linspace(0.0, 100e-6, 10001)
    value = 0.35 - 0.004 * np.exp(-((time - 50e-6) / 5e-6) ** 2)
    assert undershoot(time, value, 0.35, 10e-6, 100e-6) == pytest.approx(0.004, rel=1e-3)


def test_undershoot_of_a_rise_is_zero():
    time = np.linspace(0.0, 100e-6, 1001)
    assert undershoot(time, 0.35 + 0.01 * time / 100e-6, 0.35, 10e-6, 100e-6) == 0.0


def test_undershoot_outside_the_record_fails():
    time = np.linspace(0.0, 100e-6, 101)
    with pytest.raises(WaveformError, match="outside"):
        undershoot(time, np.zeros_like(time), 0.35, 10e-6, 200e-6)


def pulse_pair(scale, offset):
    time = np.linspace(0.0, 40e-6, 40001)
    local = np.clip(time - 10e-6, 0.0, None)
    shape = 0.24 * (1 - np.exp(-local / 2e-9)) * np.exp(-local / 1.25e-6)
    return time, 0.35 + shape, 0.35 + offset + scale * shape


@pytest.mark.parametrize("scale, expected", [(0.97, 3.0), (1.03, 3.0), (1.0, 0.0)])
def test_shape_difference_of_scaled_pulses(scale, expected):
    time, reference, other = pulse_pair(scale, offset=0.05)
    found = shape_difference_percent(time, reference, other, 10e-6, 30e-6, 2e-6)
    assert found == pytest.approx(expected, abs=0.01)


def test_shape_difference_without_a_reference_pulse_fails():
    time = np.linspace(0.0, 40e-6, 401)
    flat = np.full_like(time, 0.35)
    with pytest.raises(WaveformError, match="no positive height"):
        shape_difference_percent(time, flat, flat, 10e-6, 30e-6, 2e-6)


# feedback capacitance from the transimpedance

def test_feedback_capacitance_of_rf_and_cf():
    capacitance = np.array([110e-15, 125e-15])
    impedance = 1.0 / (1.0 / 10e6 + 2j * np.pi * 1e6 * capacitance)
    assert feedback_capacitance(1e6, impedance) == pytest.approx(capacitance, rel=1e-9)


def test_feedback_capacitance_needs_the_right_frequency():
    impedance = 1.0 / (2j * np.pi * 1e6 * np.array([110e-15]))
    assert feedback_capacitance(2e6, impedance)[0] == pytest.approx(55e-15, rel=1e-9)


@pytest.mark.parametrize("impedances", [[], [0j], [1e5 + 0j], [complex("nan")], ["x"]])
def test_feedback_capacitance_refuses_bad_records(impedances):
    with pytest.raises(WaveformError):
        feedback_capacitance(1e6, impedances)
