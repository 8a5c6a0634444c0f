# Model fits and the compiled channel model

import json
import math
import os
import shutil

import numpy as np
import pytest

from herlume import measure, records
from herlume.model import (OSDI, ModelError, clamp_current, fit_clamps, fit_decay, fit_loop,
                           fit_pulse, help_slew, model_card, pulse_response, read_complex,
                           rise_errors, run_ngspice)

RF = 6e6
CROSSOVER_HZ = 1000.0


def loop_impedance(freq, rf=RF, crossover=CROSSOVER_HZ, cf=130e-15):
    s = 2j * math.pi * np.asarray(freq)
    return rf / (1 + s * rf * cf) * s / (s + 2 * math.pi * crossover)


# loop fit


def test_loop_fit_recovers_resistance_and_crossover():
    freq = np.geomspace(1, 1e5, 51)
    fit = fit_loop(freq, loop_impedance(freq))
    assert fit["rf"] == pytest.approx(RF, rel=0.01)
    assert fit["loop_hz"] == pytest.approx(CROSSOVER_HZ, rel=0.02)


def test_loop_fit_tells_crossovers_a_factor_of_two_apart():
    freq = np.geomspace(1, 1e5, 51)
    slow = fit_loop(freq, loop_impedance(freq, crossover=500))["loop_hz"]
    fast = fit_loop(freq, loop_impedance(freq, crossover=1000))["loop_hz"]
    assert fast / slow == pytest.approx(2, rel=0.02)


def test_loop_fit_refuses_a_response_of_the_wrong_sign():
    freq = np.geomspace(1, 1e5, 51)
    with pytest.raises(ModelError):
        fit_loop(freq, -loop_impedance(freq))


def test_loop_fit_refuses_garbled_or_short_responses():
    freq = np.geomspace(1, 1e5, 51)
    garbled = loop_impedance(freq)
    garbled[20] = np.nan
    with pytest.raises(ModelError):
        fit_loop(freq, garbled)
    with pytest.raises(ModelError):
        fit_loop(freq[:3], loop_impedance(freq[:3]))


# pulse response and its fit


def test_pulse_peak_is_charge_over_cf():
    time = np.linspace(0, 300e-9, 30001)
    out = pulse_response(time, 20e-15, 100e-15, 1e9, 0.2e-9, 0.05e-9)
    assert np.max(out) == pytest.approx(0.2, rel=0.01)


def test_pulse_rise_of_one_dominant_pole():
    time = np.linspace(0, 300e-9, 30001)
    out = pulse_response(time, 20e-15, 100e-15, 1e9, 5e-9, 0.01e-9, start=10e-9)
    rise = measure.rise_time(time, out, 10e-9, 5e-9)
    assert rise == pytest.approx(math.log(9) * 5e-9, rel=0.03)


def test_pulse_fit_recovers_its_parameters():
    time = np.linspace(0, 2e-6, 200001)
    start = 1e-6
    out = 0.35 + pulse_response(time, 20e-15, 120e-15, 0.6e-6 / 120e-15, 2.5e-9, 0.3e-9, start)
    fit = fit_pulse(time, out, start, 20e-15, 0.6e-6)
    assert fit["cf"] == pytest.approx(120e-15, rel=0.01)
    assert fit["tau1"] == pytest.approx(2.5e-9, rel=0.05)
    assert fit["tau1"] + fit["tau2"] == pytest.approx(2.8e-9, rel=0.05)


def test_pulse_response_refuses_equal_time_constants():
    with pytest.raises(ModelError):
        pulse_response(np.linspace(0, 1e-7, 11), 1e-15, 1e-13, 1e6, 1e-9, 1e-9)


def test_decay_fit():
    time = np.linspace(0, 10e-6, 10001)
    out = 0.3 + 0.2 * np.where(time > 1e-6, np.exp(-(time - 1e-6) / 0.6e-6), 0)
    assert fit_decay(time, out, 0.9e-6, 0.3) == pytest.approx(0.6e-6, rel=0.01)
    with pytest.raises(ModelError):
        fit_decay(time, np.full_like(time, 0.3), 0.9e-6, 0.3)


# clamps and help


def clamp_sweep(full=3e-6, upper=0.75, lower=0.09, decade=0.08, baseline=0.36):
    out = np.arange(0.05, 1.1, 0.005)
    loop = np.where(out > baseline, full, 0.0)
    current = (loop + 1e-6 * 10 ** ((out - upper) / decade)
               - 1e-6 * 10 ** ((lower - out) / decade))
    return out, current


def test_clamp_fit_recovers_levels_and_range():
    out, current = clamp_sweep()
    fit = fit_clamps(out, current, 0.36)
    assert fit["range"] == pytest.approx(3e-6, rel=0.01)
    assert fit["upper_v"] == pytest.approx(0.75, abs=0.003)
    assert fit["lower_v"] == pytest.approx(0.09, abs=0.003)
    assert fit["upper_decade"] == pytest.approx(0.08, rel=0.05)
    assert fit["lower_decade"] == pytest.approx(0.08, rel=0.05)


def test_clamp_fit_extrapolates_a_clamp_that_stays_below_its_current():
    out, current = clamp_sweep(lower=0.0)
    fit = fit_clamps(out, current, 0.36)
    assert fit["lower_v"] == pytest.approx(0.0, abs=0.003)
    assert fit["lower_decade"] == pytest.approx(0.08, rel=0.05)


def test_clamp_fit_refuses_a_sweep_that_misses_the_clamp():
    out, current = clamp_sweep(upper=1.5)
    with pytest.raises(ModelError):
        fit_clamps(out, current, 0.36)
    with pytest.raises(ModelError):
        fit_clamps(out[::-1], current[::-1], 0.36)


def test_clamp_current_is_zero_near_the_baseline():
    out, current = clamp_sweep()
    levels = np.array([0.36, 0.75, 0.09])
    clamp = clamp_current(out, current, 0.36, levels)
    assert clamp[0] == 0
    assert clamp[1] == pytest.approx(1e-6, rel=0.05)
    assert clamp[2] == pytest.approx(-1e-6, rel=0.05)


def test_help_slew_of_linear_ramps():
    time = np.linspace(0, 4.2e-3, 42001)
    up, down = 2e-3, 1e-3
    current = np.where(time < 0.1e-3, 10e-9, np.minimum(10e-9 + up * (time - 0.1e-3), 1e-6))
    falling = time >= 2.6e-3
    current[falling] = np.maximum(1e-6 - down * (time[falling] - 2.6e-3), 10e-9)
    assert help_slew(time, current, 0.1e-3, 2.6e-3, rising=True) == pytest.approx(up, rel=0.01)
    assert help_slew(time, current, 2.6e-3, 4.2e-3, rising=False) == pytest.approx(down, rel=0.01)


def test_help_slew_takes_a_falling_ramp_that_has_not_ended():
    time = np.linspace(0, 4.2e-3, 42001)
    current = np.where(time < 2.6e-3, 1e-6, 1e-6 - 0.4e-3 * (time - 2.6e-3))
    assert help_slew(time, current, 2.6e-3, 4.2e-3, rising=False) == pytest.approx(0.4e-3, rel=0.01)


def test_help_slew_refuses_a_loop_that_does_not_move():
    time = np.linspace(0, 4.2e-3, 4201)
    with pytest.raises(ModelError):
        help_slew(time, np.full_like(time, 10e-9), 0.1e-3, 2.6e-3, rising=True)
    with pytest.raises(ModelError):
        help_slew(time, np.full_like(time, 1e-6), 2.6e-3, 4.2e-3, rising=False)


# worst code and records


def test_rise_error_takes_the_worse_code_in_either_order():
    transistor = {0: 5.0e-9, 15: 4.0e-9}
    assert rise_errors(transistor, {0: 5.5e-9, 15: 4.1e-9})[1] == pytest.approx(10)
    assert rise_errors(transistor, {0: 5.1e-9, 15: 4.4e-9})[1] == pytest.approx(10)


def test_rise_error_refuses_unpaired_codes():
    with pytest.raises(ModelError):
        rise_errors({0: 5e-9}, {15: 5e-9})


def test_model_card_needs_every_parameter():
    with pytest.raises(ModelError):
        model_card("channel", {"rf": 6e6}, 8)


def test_read_complex_refuses_garbled_records(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("frequency v(out) v(out)\n1 2 three\n")
    with pytest.raises(ModelError):
        read_complex(str(path))
    with pytest.raises(ModelError):
        read_complex(str(tmp_path / "missing.txt"))


def test_records_refuse_missing_parameters(tmp_path):
    with pytest.raises(ModelError):
        records.load_parameters(str(tmp_path / "model_parameters.json"))


# the compiled model itself

PARAMETERS = {
    "cf_code0": 100e-15, "cf_code15": 150e-15, "tau1_code0": 2e-9, "tau2_code0": 0.3e-9,
    "tau1_code15": 2e-9, "tau2_code15": 0.3e-9, "baseline": 0.35, "vin": 0.45, "rf": 6e6,
    "loop_hz": 1000.0, "rest_hz": 50.0, "standing": 10e-9, "range": 1.5e-6,
    "help_up_slew": 2e-3, "help_down_slew": 2e-3, "upper_v": 0.8, "upper_decade": 0.08,
    "lower_v": 0.05, "lower_decade": 0.08,
}

needs_model = pytest.mark.skipif(not os.path.exists(OSDI) or not shutil.which("ngspice"),
                                 reason="build/model/herlume.osdi or ngspice is missing: run make")

MODEL_DECK = """\
Herlume model test
.option num_threads=1 method=gear reltol=1e-4
{card}
nchannel in out 0 channel
cdet in 0 3p
cnext out 0 0.5p
ileak in 0 dc {leakage:g}
iq in 0 pulse(0 20u 1u 0.1n 0.1n 0.9n 1)
.control
pre_osdi {osdi}
set num_threads=1
op
echo "rest $&v(out)"
tran 1n 3u
meas tran top max v(out) from=1u to=1.5u
echo "top $&top"
.endc
.end
"""


def run_model(tmp_path, code, leakage):
    deck = MODEL_DECK.format(card=model_card("channel", PARAMETERS, code), leakage=leakage,
                             osdi=OSDI)
    log = run_ngspice("model.spice", deck, str(tmp_path))
    values = dict(line.split()[:2] for line in log.splitlines()
                  if line.startswith(("rest ", "top ")))
    return float(values["rest"]), float(values["top"])


@needs_model
def test_model_integrates_charge_on_its_feedback_capacitance(tmp_path):
    rest, top = run_model(tmp_path, 0, 0)
    assert rest == pytest.approx(0.35, abs=1e-4)
    assert top - rest == pytest.approx(20e-15 / 100e-15, rel=0.03)

    # code 15 has 1.5 times the capacitance
    rest, top = run_model(tmp_path, 15, 0)
    assert top - rest == pytest.approx(20e-15 / 150e-15, rel=0.03)


@needs_model
def test_model_loop_holds_the_baseline_on_leakage(tmp_path):
    rest, _ = run_model(tmp_path, 8, 1e-6)
    assert rest == pytest.approx(0.35, abs=1e-3)

    # beyond the range the upper clamp takes the rest
    rest, _ = run_model(tmp_path, 8, 3e-6)
    assert 0.75 < rest < 0.85


def test_parameters_file_round_trip(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(PARAMETERS))
    assert records.load_parameters(str(path)) == PARAMETERS
    path.write_text("{not json")
    with pytest.raises(ModelError):
        records.load_parameters(str(path))
