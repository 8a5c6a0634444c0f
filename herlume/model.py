# Channel model parameters from transistor runs

from __future__ import annotations

import argparse
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

from herlume import measure
from herlume.bench import RecordError, code_at, read_record, vector

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = os.path.join(ROOT, "build", "model", "herlume.osdi")

# rise bench stimulus: 20 fC at code 0 (4 us) and code 15 (16 us)
CHARGE_FC = 20.0
RISE_PULSES = ((0, 3.5e-6, 4e-6), (15, 15.5e-6, 16e-6))
BASELINE_WINDOW = 0.2e-6
PEAK_WINDOW = 0.3e-6

# APD pulse shape of benches/apd.spice
PULSE_EDGE = 0.1e-9
PULSE_FLAT = 0.9e-9

# loop fit band, below the reset corner
FIT_LOW_HZ = 20.0
FIT_HIGH_HZ = 10e3

# leakage steps of the loop bench, 1 uA up and back to zero
STEP_UP = 0.1e-3
STEP_DOWN = 2.6e-3
STEP_STOP = 4.2e-3
STEP_EDGE = 1e-6
HELP_LOW = 0.2e-6
HELP_HIGH = 0.8e-6

# clamp levels are taken where a clamp carries this current
CLAMP_CURRENT = 1e-6


class ModelError(RuntimeError):
    """A run or a fit that cannot give the model's parameters."""


# Small-signal loop response


def fit_loop(freq, impedance):
    """Reset resistance and loop crossover from Z = v(out)/i(leak) below the reset corner.

    There Z = Rf s / (s + wc), so 1/Z = 1/Rf + (wc/Rf)/s: the real part is 1/Rf and
    the imaginary part -(wc/Rf)/w, both from a linear least-squares fit. Above
    a few kHz the reset chain acts as a distributed line, so those points are
    left out.
    """
    freq = np.asarray(freq, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if freq.ndim != 1 or freq.size != impedance.size:
        raise ModelError("frequency and impedance must be equal one-dimensional lists")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(impedance)):
        raise ModelError("loop response has NaN or infinite points")
    band = (freq >= FIT_LOW_HZ) & (freq <= FIT_HIGH_HZ)
    if np.count_nonzero(band) < 6:
        raise ModelError(f"loop response has {np.count_nonzero(band)} points between "
                         f"{FIT_LOW_HZ:g} and {FIT_HIGH_HZ:g} Hz, at least 6 are needed")
    if np.any(impedance[band] == 0):
        raise ModelError("loop response is zero inside the fit band")
    omega = 2 * math.pi * freq[band]
    admittance = 1 / impedance[band]
    conductance = float(np.mean(admittance.real))
    (c,), *_ = np.linalg.lstsq((-1 / omega)[:, None], admittance.imag, rcond=None)
    if not (conductance > 0 and c > 0):
        raise ModelError(f"loop response does not have the expected form (1/Rf={conductance:.3g} S, "
                         f"wc/Rf={c:.3g})")
    rf = 1 / conductance
    model = rf * 1j * omega / (1j * omega + c * rf)
    residual = float(np.max(np.abs(model - impedance[band]) / np.abs(impedance[band])))
    return {"rf": rf, "loop_hz": float(c) * rf / (2 * math.pi), "residual": residual}


def fit_decay(time, out, start, level, high=0.6, low=0.05):
    """Reset time constant from the decay of a pulse between two shares of its peak."""
    time, out = np.asarray(time, dtype=float), np.asarray(out, dtype=float)
    after = time >= start
    if not np.any(after):
        raise ModelError(f"record ends before {start:g} s")
    peak_index = int(np.argmax(np.where(after, out, -np.inf)))
    height = out[peak_index] - level
    if not height > 0:
        raise ModelError("no pulse to decay")
    tail = np.arange(peak_index, time.size)
    share = (out[tail] - level) / height
    if not np.any(share < low):
        raise ModelError(f"the pulse does not decay below {low:.0%} of its peak in the record")
    end = tail[int(np.argmax(share < low))]
    window = (time >= time[peak_index]) & (time <= time[end])
    window &= (out - level) < high * height
    window &= (out - level) > low * height
    if np.count_nonzero(window) < 5:
        raise ModelError("too few points in the decay of the pulse")
    slope, _ = np.polyfit(time[window], np.log(out[window] - level), 1)
    if not slope < 0:
        raise ModelError("the pulse does not decay")
    return -1 / slope


# Pulse response of the fast path


def _ramp_response(time, taus):
    """Response of a chain of first-order sections with distinct time constants to t u(t)."""
    poles = 1 / np.asarray(taus, dtype=float)
    gain = np.prod(poles)
    result = np.zeros_like(time)
    positive = time > 0
    t = time[positive]
    for index, pole in enumerate(poles):
        others = np.delete(poles, index)
        residue = gain / np.prod(others - pole)
        result[positive] += residue * (t / pole - (1 - np.exp(-pole * t)) / pole ** 2)
    return result


def pulse_response(time, charge, cf, rf, tau1, tau2, start=0.0):
    """Output over baseline for the APD's trapezoid charge pulse at `start`.

    The charge integrator with its reset (Rf Cf) feeds two closed-loop poles.
    """
    for name, value in (("cf", cf), ("rf", rf), ("tau1", tau1), ("tau2", tau2)):
        if not value > 0:
            raise ModelError(f"{name} must be positive, got {value!r}")
    taus = (rf * cf, tau1, tau2)
    if min(abs(a - b) for a, b in ((taus[0], tau1), (taus[0], tau2), (tau1, tau2))) < 1e-3 * tau2:
        raise ModelError("time constants must differ")
    time = np.asarray(time, dtype=float) - start
    current = charge / (PULSE_EDGE + PULSE_FLAT)
    ends = (0.0, PULSE_EDGE, PULSE_EDGE + PULSE_FLAT, 2 * PULSE_EDGE + PULSE_FLAT)
    signs = (1, -1, -1, 1)
    shape = sum(sign * _ramp_response(time - end, taus) for sign, end in zip(signs, ends))
    return rf * current / PULSE_EDGE * shape


def _edge_error(time, reference, cf, rf, tau1, tau2):
    model = pulse_response(time, 1.0, cf, rf, tau1, tau2)
    return float(np.sqrt(np.mean((model / np.max(model) - reference) ** 2)))


def fit_pulse(time, out, start, charge, reset):
    """Feedback capacitance and two poles that best fit a measured pulse.

    The poles are fitted to the normalised rising edge up to the peak, then
    Cf to the peak height, with the reset time constant Rf Cf held.
    """
    time, out = np.asarray(time, dtype=float), np.asarray(out, dtype=float)
    level = measure.baseline(time, out, start, BASELINE_WINDOW)
    height = measure.peak_over_baseline(time, out, start, BASELINE_WINDOW, start + PEAK_WINDOW)
    rise = measure.rise_time(time, out, start, BASELINE_WINDOW, start + PEAK_WINDOW)
    inside = (time >= start) & (time <= start + PEAK_WINDOW)
    peak_at = float(time[inside][np.argmax(out[inside])])

    # normalised edge on a fine grid
    grid = np.linspace(0, peak_at - start, 400)
    reference = (np.interp(grid + start, time, out) - level) / height
    cf = charge / height

    # coarse grid over tau1 and the ratio tau2/tau1, then a local refinement
    best = None
    for tau1 in np.geomspace(rise / 20, rise, 40):
        for ratio in np.linspace(0.02, 0.9, 23):
            error = _edge_error(grid, reference, cf, reset / cf, tau1, tau1 * ratio)
            if best is None or error < best[0]:
                best = (error, tau1, ratio)
    error, tau1, ratio = best
    step_tau, step_ratio = 0.05, 0.02
    for _ in range(60):
        moved = False
        for d_tau, d_ratio in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            trial_tau = tau1 * (1 + d_tau * step_tau)
            trial_ratio = min(max(ratio + d_ratio * step_ratio, 0.01), 0.95)
            trial = _edge_error(grid, reference, cf, reset / cf, trial_tau, trial_tau * trial_ratio)
            if trial < error:
                error, tau1, ratio, moved = trial, trial_tau, trial_ratio, True
        if not moved:
            step_tau, step_ratio = step_tau / 2, step_ratio / 2
            if step_tau < 1e-4:
                break
    tau2 = tau1 * ratio

    # peak height sets Cf, a few passes because Rf Cf also moves the peak
    fine = np.linspace(0, PEAK_WINDOW, 30001)
    for _ in range(4):
        cf *= np.max(pulse_response(fine, charge, cf, reset / cf, tau1, tau2)) / height
    return {"cf": float(cf), "tau1": float(tau1), "tau2": float(tau2), "edge_error": error,
            "height": height, "rise": rise, "baseline": level}


# Large-signal ramp of the loop current


def help_slew(time, current, start, stop, rising, low=HELP_LOW, high=HELP_HIGH):
    """Mean slew (A/s) of the loop current between two levels after a leakage step.

    A falling ramp that has not reached `low` by `stop` is taken over the part
    that it has covered, which must be half of the span at least.
    """
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.ndim != 1 or time.size != current.size or time.size < 10:
        raise ModelError("loop step record needs equal lists of at least 10 points")
    if not np.all(np.diff(time) > 0):
        raise ModelError("loop step record must rise in time")
    if not time[0] <= start < stop <= time[-1]:
        raise ModelError(f"loop step record {time[0]:g} to {time[-1]:g} s does not hold "
                         f"{start:g} to {stop:g} s")
    inside = (time >= start) & (time <= stop)
    t, i = time[inside], current[inside]
    first, second = (low, high) if rising else (high, low)
    passed = i >= first if rising else i <= first
    if not np.any(passed):
        raise ModelError(f"the loop current does not pass {first:g} A after the step at {start:g} s")
    begin = int(np.argmax(passed))
    reached = (i[begin:] >= second) if rising else (i[begin:] <= second)
    end = begin + int(np.argmax(reached)) if np.any(reached) else i.size - 1
    change = abs(i[end] - i[begin])
    if change < (high - low) / 2 or not t[end] > t[begin]:
        raise ModelError(f"the loop current moves {change:g} A after the step at {start:g} s, "
                         f"less than half of {high - low:g} A")
    return change / (t[end] - t[begin])


# Clamps and range of the loop block


def clamp_current(out, current, baseline, level):
    """Clamp current into in at each output level, from the loop block's sweep.

    Beyond 0.15 V above the baseline the loop is at its range, so the rest
    is the upper clamp. Beyond 0.15 V below it the loop is off, so all of it
    is the lower clamp. In between both clamps are off.
    """
    out, current = np.asarray(out, dtype=float), np.asarray(current, dtype=float)
    level = np.asarray(level, dtype=float)
    full = float(np.interp(baseline + 0.15, out, current))
    upper = np.where(level > baseline + 0.15, np.interp(level, out, current) - full, 0.0)
    lower = np.where(level < baseline - 0.15, np.interp(level, out, current), 0.0)
    return upper + lower


def fit_clamps(out, current, baseline):
    """Loop range and clamp levels from the loop block's current into in against out.

    Above the baseline the loop is at its range and the upper clamp adds to it.
    Below, the loop is off and the lower clamp takes current out of in.
    """
    out, current = np.asarray(out, dtype=float), np.asarray(current, dtype=float)
    if out.ndim != 1 or out.size != current.size or out.size < 10:
        raise ModelError("clamp sweep needs equal lists of at least 10 points")
    if not np.all(np.diff(out) > 0):
        raise ModelError("clamp sweep must rise in out")
    reach = baseline + 0.15
    if not out[0] < baseline - 0.15 < reach < out[-1]:
        raise ModelError(f"clamp sweep {out[0]:.3f} to {out[-1]:.3f} V does not span the baseline "
                         f"{baseline:.3f} V by 0.15 V each way")
    full = float(np.interp(reach, out, current))
    if not full > 0:
        raise ModelError(f"the loop block sources {full:.3g} A at {reach:.3f} V")

    def crossing(x, y, amount, name):
        """Out level where y, rising along the list, first reaches amount."""
        if y.size < 2 or y.max() < amount:
            raise ModelError(f"the {name} clamp never carries {amount:.3g} A in the sweep")
        index = int(np.argmax(y >= amount))
        if index == 0:
            raise ModelError(f"the {name} clamp carries {amount:.3g} A where its range starts")
        return float(np.interp(amount, y[index - 1:index + 1], x[index - 1:index + 1]))

    # upper side rising in out, lower side walked down from the baseline
    above = out > reach
    below = out < baseline - 0.15

    def level(side, amount):
        if side == "upper":
            return crossing(out[above], current[above] - full, amount, side)
        return crossing(out[below][::-1], -current[below][::-1], amount, side)

    def extrapolated(side):
        """Level at CLAMP_CURRENT and volts per decade, from the two largest currents reached."""
        for high, low in ((CLAMP_CURRENT, CLAMP_CURRENT / 10), (CLAMP_CURRENT / 10, CLAMP_CURRENT / 100)):
            try:
                top, bottom = level(side, high), level(side, low)
            except ModelError:
                continue
            decade = abs(top - bottom)
            if not decade > 0:
                raise ModelError(f"the {side} clamp has no slope in the sweep")
            decades = math.log10(CLAMP_CURRENT / high)
            return top + decades * decade * (1 if side == "upper" else -1), decade
        raise ModelError(f"the {side} clamp never carries {CLAMP_CURRENT / 10:.3g} A in the sweep")

    upper_v, upper_decade = extrapolated("upper")
    lower_v, lower_decade = extrapolated("lower")
    return {"range": full, "upper_v": upper_v, "upper_decade": upper_decade,
            "lower_v": lower_v, "lower_decade": lower_decade}


# Transistor and model runs

LOOP_BENCH = """\
Herlume model bench, leakage loop and clamps
.include {header}
.include {netlist}
.option num_threads=1 method=gear reltol=3e-4
.include {root}/benches/supply.spice

* code 8 on sources, the register's static outputs
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 {{vdd}}

* channel with an ammeter in the loop output, APD with a leakage source
xbias iref_pin vbp vcp vcn vbn vbc vref ibc irst vdd 0 bias
xcore in out vbp vcp vcn vbn vbc vdd 0 csa_core
xfb in out code0 code1 code2 code3 vdd 0 feedback_array
xrstb irst vref vgr vdd 0 reset_bias
xrst in out vgr 0 reset_fb
xleak out vref loop ibc preset_n vdd 0 leak_comp
vloop loop in 0
cnext out 0 0.5p
cdet in 0 3p
ileak in 0 dc 0 ac 1
istep in 0 pwl(0 0 {step_up:g} 0 {step_up_end:g} 1u {step_down:g} 1u {step_down_end:g} 0)

* loop block alone on a bias of its own, out swept and in held
iref_block vdd iref_block 10u
xbias_block iref_block vbp_block vcp_block vcn_block vbn_block vbc_block vref_block ibc_block irst_block vdd 0 bias
xrstb_block irst_block vref_block vgr_block vdd 0 reset_bias
xleak_block out_block vref_block in_block ibc_block preset_n vdd 0 leak_comp
vin_block in_block 0 dc 0.45
vout_block out_block 0 dc 0.35

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point with no leakage
op
let baseline = v(out)
let vin = v(in)
let standing = i(vloop)
set baseline = "$&baseline"
set vin = "$&vin"
echo "op baseline $&baseline vin $&vin standing $&standing"
ac dec 10 1 100k
wrdata {ac_rest} v(out)

* small-signal response on 1 uA of leakage
alter ileak dc = 1u
op
let held = v(out) - $baseline
echo "op held $&held"
ac dec 10 1 100k
wrdata {ac} v(out)

* loop block with in at its operating level
alter vin_block dc = $vin
dc vout_block 0 {top:g} 0.005
wrdata {sweep} i(vin_block)

* large-signal ramp of the loop current after a rising and a falling step;
* steps of 2 us stopped at slow_cold on a timestep too small in the falling step
alter ileak dc = 0
save out vloop#branch
tran 1u {step_stop:g} 0 1u
wrdata {steps} v(out) i(vloop)
.endc
.end
"""

MODEL_BENCH = """\
Herlume model on the rise bench stimulus
.option num_threads=1 method=gear reltol=1e-4
.include {root}/benches/apd.spice

* one model channel at each code, each pixel given the rise bench's two pulses
{cards}
nzero in0 out0 0 herlume_code0
xapd0 in0 0 apd q=20 tq=4u
xsecond0 in0 0 apd_charge q=20 tq=16u
cnext0 out0 0 0.5p
nfifteen in15 out15 0 herlume_code15
xapd15 in15 0 apd q=20 tq=4u
xsecond15 in15 0 apd_charge q=20 tq=16u
cnext15 out15 0 0.5p

.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 16.3u
wrdata {record} v(out0) v(out15)
.endc
.end
"""

MODEL_PARAMETERS = ("cf_code0", "cf_code15", "tau1_code0", "tau2_code0", "tau1_code15",
                    "tau2_code15", "baseline", "vin", "rf", "loop_hz", "rest_hz", "standing", "range",
                    "help_up_slew", "help_down_slew", "upper_v", "upper_decade", "lower_v",
                    "lower_decade")


def model_card(name, parameters, code):
    """A .model card of the compiled herlume_model at one trim code."""
    missing = [key for key in MODEL_PARAMETERS if key not in parameters]
    if missing:
        raise ModelError(f"model parameters lack {', '.join(missing)}")
    values = " ".join(f"{key}={parameters[key]:.6g}" for key in MODEL_PARAMETERS)
    return f".model {name} herlume_model code={int(code)} {values}"


def run_ngspice(deck, text, workdir):
    path = os.path.join(workdir, deck)
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.splitext(path)[0] + ".log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=workdir, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ModelError(f"ngspice exited {result.returncode} on {deck}, see {log}")
    with open(log) as handle:
        text = handle.read()

    # ngspice goes on after a failed let, alter or measure
    errors = [line for line in text.splitlines() if line.startswith("Error")]
    if errors:
        raise ModelError(f"ngspice reported {errors[0]!r} on {deck}, see {log}")
    return text


def rise_deck(header, netlist, record):
    """The rise bench itself, with the corner's header and cells included."""
    with open(os.path.join(ROOT, "benches", "rise.spice")) as handle:
        lines = handle.read().replace("$ROOT", ROOT).splitlines()
    lines[1:1] = [f".include {header}", f".include {netlist}"]
    return "\n".join(lines).replace("wrdata rise.txt", f"wrdata {record}") + "\n"


def rise_times(record, vdd):
    """Rise time at each code, as the rise bench takes it."""
    time, out = vector(record, "time"), vector(record, "v(out)")
    result = {}
    for code, read, pulse in RISE_PULSES:
        loaded = code_at(record, read, vdd)
        if loaded != code:
            raise ModelError(f"code {code} was meant to be loaded, the array shows {loaded}")
        result[code] = measure.rise_time(time, out, pulse, BASELINE_WINDOW, pulse + PEAK_WINDOW)
    return result


def read_complex(path):
    """Frequency and a complex vector from wrdata of an AC run."""
    if not os.path.exists(path):
        raise ModelError(f"{path}: no such record, the simulation did not write it")
    with open(path) as handle:
        handle.readline()
        rows = [line.split() for line in handle if line.strip()]
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ModelError(f"{path}: unreadable line") from None
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 2:
        raise ModelError(f"{path}: expected frequency, real and imaginary columns")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def operating_point(log):
    match = re.search(r"^op baseline (\S+) vin (\S+) standing (\S+)", log, re.MULTILINE)
    held = re.search(r"^op held (\S+)", log, re.MULTILINE)
    if not match or not held:
        raise ModelError("the loop bench printed no operating point")
    baseline, vin, standing = (float(value) for value in match.groups())
    return baseline, vin, standing, float(held.group(1))


def environment():
    settings = {key: os.environ.get(f"SIGNOFF_{key.upper()}") for key in
                ("header", "netlist", "dir", "vdd")}
    missing = [f"SIGNOFF_{key.upper()}" for key, value in settings.items() if not value]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set (run under signoff)")
    try:
        settings["vdd"] = float(settings["vdd"])
    except ValueError:
        raise ModelError(f"SIGNOFF_VDD={settings['vdd']!r} is not a number") from None
    return settings


def rise_errors(transistor, model):
    """Error of the model's rise time at each code, in percent of the transistors', and the worst."""
    if set(transistor) != set(model) or not transistor:
        raise ModelError(f"rise times at codes {sorted(transistor)} and {sorted(model)} do not pair")
    errors = {}
    for code in sorted(transistor):
        if not transistor[code] > 0 or not model[code] > 0:
            raise ModelError(f"rise time at code {code} is not positive")
        errors[code] = abs(model[code] - transistor[code]) / transistor[code] * 100
    return errors, max(errors.values())


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def build(settings):
    workdir = settings["dir"]
    if not os.path.exists(OSDI):
        raise ModelError(f"{OSDI} is missing, run make model first")

    # transistors on the rise bench
    print("model: transistor rise bench", flush=True)
    run_ngspice("rise_transistors.spice",
                rise_deck(settings["header"], settings["netlist"], "rise_transistors.txt"), workdir)
    record = read_record(os.path.join(workdir, "rise_transistors.txt"))
    transistor_rise = rise_times(record, settings["vdd"])

    # loop response and clamp sweep
    print("model: leakage loop AC and clamp sweep", flush=True)
    log = run_ngspice("loop.spice", LOOP_BENCH.format(
        header=settings["header"], netlist=settings["netlist"], root=ROOT, ac="loop_ac.txt", ac_rest="loop_ac_rest.txt", steps="loop_steps.txt",
        step_up=STEP_UP, step_up_end=STEP_UP + STEP_EDGE, step_down=STEP_DOWN,
        step_down_end=STEP_DOWN + STEP_EDGE, step_stop=STEP_STOP,
        sweep="loop_sweep.txt", top=settings["vdd"] - 0.1), workdir)
    baseline, vin, standing, held = operating_point(log)
    if abs(held) > 0.02:
        raise ModelError(f"out sits {held * 1e3:.1f} mV off its baseline at 1 uA, "
                         "so the loop does not hold the leakage")
    loop = fit_loop(*read_complex(os.path.join(workdir, "loop_ac.txt")))
    rest = fit_loop(*read_complex(os.path.join(workdir, "loop_ac_rest.txt")))
    loop["rest_hz"] = rest["loop_hz"]
    loop["rest_residual"] = rest["residual"]
    sweep = read_record(os.path.join(workdir, "loop_sweep.txt"))
    clamps = fit_clamps(vector(sweep, "v-sweep"), vector(sweep, "i(vin_block)"), baseline)
    # the clamps share the loop's path into in, so their sweep current is taken off
    steps = read_record(os.path.join(workdir, "loop_steps.txt"))
    clamp = clamp_current(vector(sweep, "v-sweep"), vector(sweep, "i(vin_block)"), baseline,
                          vector(steps, "v(out)"))
    time, device = vector(steps, "time"), vector(steps, "i(vloop)") - clamp
    help_up = help_slew(time, device, STEP_UP, STEP_DOWN, rising=True)
    help_down = help_slew(time, device, STEP_DOWN, STEP_STOP, rising=False)

    # reset time constant from the decay at code 0, then the pulse at codes 0 and 15
    print("model: fitting the pulse at codes 0 and 15", flush=True)
    time, out = vector(record, "time"), vector(record, "v(out)")
    start = RISE_PULSES[0][2]
    reset = fit_decay(time, out, start, measure.baseline(time, out, start, BASELINE_WINDOW))
    fits = {code: fit_pulse(time, out, pulse, CHARGE_FC * 1e-15, reset)
            for code, _, pulse in RISE_PULSES}
    parameters = {"baseline": baseline, "vin": vin, "standing": standing,
                  "rf": reset / fits[0]["cf"], "loop_hz": loop["loop_hz"],
                  "rest_hz": loop["rest_hz"], "help_up_slew": help_up,
                  "help_down_slew": help_down, **clamps}
    loop["reset"] = reset
    for code, fit in fits.items():
        parameters[f"cf_code{code}"] = fit["cf"]
        parameters[f"tau1_code{code}"] = fit["tau1"]
        parameters[f"tau2_code{code}"] = fit["tau2"]
    return parameters, transistor_rise, fits, loop


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m herlume.model",
        description="Fit the Verilog-A channel model to transistor runs at this corner "
                    "and compare its rise time with theirs.")
    parser.parse_args(argv)
    try:
        settings = environment()
        parameters, transistor_rise, fits, loop = build(settings)
        workdir = settings["dir"]
        with open(os.path.join(workdir, "model_parameters.json"), "w") as handle:
            json.dump(parameters, handle, indent=2, sort_keys=True)

        # model on the same stimulus
        print("model: Verilog-A model on the rise bench stimulus", flush=True)
        cards = "\n".join(model_card(f"herlume_code{code}", parameters, code) for code in (0, 15))
        run_ngspice("rise_model.spice", MODEL_BENCH.format(
            root=ROOT, cards=cards, osdi=OSDI, record="rise_model.txt"), workdir)
        record = read_record(os.path.join(workdir, "rise_model.txt"))
        time = vector(record, "time")
        model_rise = {}
        for code, _, pulse in RISE_PULSES:
            out = vector(record, f"v(out{code})")
            model_rise[code] = measure.rise_time(time, out, pulse, BASELINE_WINDOW,
                                                 pulse + PEAK_WINDOW)
    except (ModelError, RecordError, measure.WaveformError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1

    # figures
    for code in (0, 15):
        figure(f"transistor_rise_code{code}_ns", transistor_rise[code] * 1e9)
        figure(f"model_rise_code{code}_ns", model_rise[code] * 1e9)
        figure(f"gain_code{code}_mv_fc", 1e-12 / parameters[f"cf_code{code}"])
        figure(f"tau1_code{code}_ns", parameters[f"tau1_code{code}"] * 1e9)
        figure(f"tau2_code{code}_ns", parameters[f"tau2_code{code}"] * 1e9)
    figure("rf_dc_mohm", loop["rf"] * 1e-6)
    figure("rf_pulse_mohm", parameters["rf"] * 1e-6)
    figure("reset_code0_us", loop["reset"] * 1e6)
    figure("loop_hz", parameters["loop_hz"])
    figure("loop_fit_residual_pct", loop["residual"] * 100)
    figure("rest_hz", loop["rest_hz"])
    figure("rest_fit_residual_pct", loop["rest_residual"] * 100)
    figure("range_ua", parameters["range"] * 1e6)
    figure("help_up_ua_ms", parameters["help_up_slew"] * 1e3)
    figure("help_down_ua_ms", parameters["help_down_slew"] * 1e3)
    figure("upper_clamp_v", parameters["upper_v"])
    figure("lower_clamp_v", parameters["lower_v"])
    errors, worst = rise_errors(transistor_rise, model_rise)
    for code, error in errors.items():
        figure(f"rise_error_code{code}_pct", error)
    figure("rise_error_pct", worst)
    return 0


if __name__ == "__main__":
    sys.exit(main())
