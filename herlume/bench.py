# Bench figures from ngspice records

from __future__ import annotations

import os
import sys

import numpy as np

from herlume import measure

CODE_BITS = 4


class RecordError(RuntimeError):
    """A bench record that is missing, empty or lacks a vector."""


def read_record(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise RecordError(f"{path}: no such record, the simulation did not write it")
    with open(path) as handle:
        names = handle.readline().split()
        lines = [line for line in handle if line.strip()]
    if not names or not lines:
        raise RecordError(f"{path}: record is empty")
    try:
        rows = np.loadtxt(lines, ndmin=2)
    except ValueError as error:
        raise RecordError(f"{path}: unreadable line: {error}") from None
    if rows.shape[1] != len(names):
        raise RecordError(f"{path}: {len(names)} names but {rows.shape[1]} columns")

    # keep the last sample at each repeated time point
    keep = np.append(np.diff(rows[:, 0]) > 0, True)
    rows = rows[keep]
    return {name.lower(): rows[:, index] for index, name in enumerate(names)}


def vector(record, name):
    try:
        return record[name.lower()]
    except KeyError:
        raise RecordError(f"record has no vector {name} (has {', '.join(record)})") from None


def code_at(record, time, vdd, prefix="v(xdut.code"):
    """Trim code read from the array's code nodes at `time`."""
    code = 0
    for bit in range(CODE_BITS):
        level = float(np.interp(time, vector(record, "time"), vector(record, f"{prefix}{bit})")))
        if abs(level - vdd / 2) < vdd / 4:
            raise RecordError(f"code bit {bit} sits at {level:.3f} V, neither low nor high")
        code |= (level > vdd / 2) << bit
    return code


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise RecordError("SIGNOFF_VDD is not set, so the code levels cannot be judged") from None


def record_path(name):
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{name}.txt")


def figure(name, value):
    print(f"{name} = {value:.6g}")


# channel: code 3 read back, then code 8 and 20 fC
def channel():
    record = read_record(record_path("channel"))
    time, out = vector(record, "time"), vector(record, "v(out)")
    figure("code_loaded", code_at(record, 1.2e-6, supply()))
    figure("baseline_v", measure.baseline(time, out, 6.0e-6, 0.2e-6))
    figure("gain_mv_fc", measure.peak_over_baseline(time, out, 6.0e-6, 0.2e-6, 6.4e-6) * 1e3 / 20)


# rise: the worse of codes 0 and 15
def rise():
    record = read_record(record_path("rise"))
    time, out = vector(record, "time"), vector(record, "v(out)")
    vdd = supply()
    times = {}
    for code, read, pulse in ((0, 3.5e-6, 4e-6), (15, 15.5e-6, 16e-6)):
        loaded = code_at(record, read, vdd)
        if loaded != code:
            raise RecordError(f"code {code} was meant to be loaded, the array shows {loaded}")
        times[code] = measure.rise_time(time, out, pulse, 0.2e-6, pulse + 0.3e-6) * 1e9
        figure(f"rise_code{code}_ns", times[code])
    figure("rise_ns", max(times.values()))


# inl: seven charges at code 0
INL_CHARGES = (2, 5, 10, 15, 20, 25, 30)


def inl():
    record = read_record(record_path("inl"))
    time, out = vector(record, "time"), vector(record, "v(out)")
    loaded = code_at(record, 3.5e-6, supply())
    if loaded != 0:
        raise RecordError(f"code 0 was meant to be loaded, the array shows {loaded}")
    peaks = []
    for index, charge in enumerate(INL_CHARGES):
        pulse = 4e-6 + index * 8e-6
        peaks.append(measure.peak_over_baseline(time, out, pulse, 0.2e-6, pulse + 0.4e-6))
        figure(f"peak_{charge}fc_mv", peaks[-1] * 1e3)
    figure("inl_pct", measure.inl_percent(INL_CHARGES, peaks))


# reset: return to baseline 8 us after 2 fC and 30 fC
def reset():
    record = read_record(record_path("reset"))
    time, out = vector(record, "time"), vector(record, "v(out)")
    for charge, pulse in ((2, 30e-6), (30, 42e-6)):
        level = measure.baseline(time, out, pulse, 0.5e-6)
        step = measure.peak_over_baseline(time, out, pulse, 0.5e-6, pulse + 0.5e-6)
        if not step > 0:
            raise RecordError(f"no positive step after the {charge} fC pulse at {pulse:g} s")
        left = float(np.interp(pulse + 8e-6, time, out)) - level
        figure(f"return_{charge}fc_pct", abs(left) / step * 100)


# leak: 0 to 1 uA at 0.1 ms, 5 ms window
LEAK_STEP = 100e-6
LEAK_WINDOW = 5e-3


def step_window(name):
    """Output over the window after a leakage step, and its level before the step."""
    record = read_record(record_path(name))
    time, out = vector(record, "time"), vector(record, "v(out)")
    before = measure.baseline(time, out, LEAK_STEP, 50e-6)
    end = LEAK_STEP + LEAK_WINDOW
    if time[-1] < end:
        raise RecordError(f"record ends at {time[-1]:g} s, before the window closes at {end:g} s")
    inside = time <= end
    return time[inside], out[inside], before


def recovery(time, out, before):
    figure("recovery_ms", measure.settling_time(time, out, LEAK_STEP, 20e-3, final=before) * 1e3)


def leak():
    time, out, before = step_window("leak")
    last = time >= time[-1] - 0.5e-3
    figure("baseline_shift_mv", float(np.max(np.abs(out[last] - before))) * 1e3)
    figure("overshoot_pct", measure.overshoot_percent(time, out, LEAK_STEP, final_window=0.5e-3))
    recovery(time, out, before)


# largest distance from vref at which the leakage loop still holds the baseline
HOLD_BAND = 20e-3


# fall: 1 uA to zero at 0.1 ms, 5 ms window
def fall():
    recovery(*step_window("fall"))


# pulse: 30 fC at 10 us with no leakage and on 1 uA
PULSE_AT = 10e-6
PULSE_SHAPE_SPAN = 20e-6


def pulse():
    record = read_record(record_path("pulse"))
    time = vector(record, "time")
    quiet, leaky = vector(record, "v(out0)"), vector(record, "v(out1)")
    for name, out in (("quiet", quiet), ("leaky", leaky)):
        level = measure.baseline(time, out, PULSE_AT, 2e-6)
        reference = measure.baseline(time, vector(record, f"v(x{name}.vref)"), PULSE_AT, 2e-6)
        if abs(level - reference) > HOLD_BAND:
            raise RecordError(f"the {name} channel sits {(level - reference) * 1e3:.1f} mV from vref "
                              "before the pulse, so its baseline is not held")
    figure("height_mv", measure.peak_over_baseline(time, quiet, PULSE_AT, 2e-6) * 1e3)
    figure("shape_pct", measure.shape_difference_percent(time, quiet, leaky, PULSE_AT,
                                                         PULSE_AT + PULSE_SHAPE_SPAN, 2e-6))
    for name, out in (("quiet", quiet), ("leaky", leaky)):
        level = measure.baseline(time, out, PULSE_AT, 2e-6)
        figure(f"undershoot_{name}_mv", measure.undershoot(time, out, level, PULSE_AT, time[-1]) * 1e3)


# steps: feedback capacitance at each code from an AC run
TRIM_CODES = 16


def read_impedances(path):
    """Transimpedances appended by the steps deck, one line a code after its
    own header, as frequency, real and imaginary part."""
    if not os.path.exists(path):
        raise RecordError(f"{path}: no such record, the simulation did not write it")
    frequencies = []
    impedances = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or not fields[0][0].isdigit():
                continue
            if len(fields) != 3:
                raise RecordError(f"{path}: expected frequency, real and imaginary part, got {line.strip()!r}")
            frequencies.append(float(fields[0]))
            impedances.append(complex(float(fields[1]), float(fields[2])))
    if len(impedances) != TRIM_CODES:
        raise RecordError(f"{path}: {len(impedances)} impedances, expected {TRIM_CODES}")
    if len(set(frequencies)) != 1:
        raise RecordError(f"{path}: the codes were run at different frequencies")
    return frequencies[0], impedances


def steps():
    frequency, impedances = read_impedances(record_path("steps"))
    capacitance = measure.feedback_capacitance(frequency, impedances)
    steps = measure.trim_steps_percent(1.0 / capacitance)
    for code, step in enumerate(steps):
        figure(f"step_{code}_{code + 1}_pct", step)
    figure("largest_step_pct", float(np.max(steps)))


# burst: four 30 fC pulses at 1 uA leakage, judged only with the baseline held


def burst():
    record = read_record(record_path("burst"))
    time, out = vector(record, "time"), vector(record, "v(out)")
    before = measure.baseline(time, out, 20e-6, 4e-6)
    reference = measure.baseline(time, vector(record, "v(xdut.xanalog.vref)"), 20e-6, 4e-6)
    if abs(before - reference) > HOLD_BAND:
        raise RecordError(f"the leakage loop does not hold 1 uA: out sits {(before - reference) * 1e3:.1f} mV "
                          "from vref before the burst")
    after = float(np.interp(52e-6, time, out))
    figure("burst_shift_mv", abs(after - before) * 1e3)


# startup: from zero, preset_n released at 30 us; the loop must end on vref
def startup():
    record = read_record(record_path("startup"))
    time, out = vector(record, "time"), vector(record, "v(out)")
    final = measure.baseline(time, out, time[-1], 0.5e-3)
    reference = measure.baseline(time, vector(record, "v(xdut.xanalog.vref)"), time[-1], 0.5e-3)
    figure("settle_ms", measure.settling_time(time, out, time[0], 5e-3, final=final) * 1e3)
    figure("final_error_mv", abs(final - reference) * 1e3)


BENCHES = {
    "channel": channel,
    "rise": rise,
    "inl": inl,
    "reset": reset,
    "leak": leak,
    "burst": burst,
    "fall": fall,
    "pulse": pulse,
    "steps": steps,
    "startup": startup,
}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m herlume.bench {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except (RecordError, measure.WaveformError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
