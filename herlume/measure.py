# Waveform measurements

from __future__ import annotations

import numpy as np


# numpy 2 renamed trapz
_integrate = getattr(np, "trapezoid", None) or np.trapz


class WaveformError(ValueError):
    """A record or a request that cannot give a measurement."""


def _record(time, value):
    try:
        time = np.asarray(time, dtype=float)
        value = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise WaveformError(f"record is not numeric: {error}") from None
    if time.ndim != 1 or value.ndim != 1:
        raise WaveformError("time and value must be one-dimensional")
    if time.size == 0 or value.size == 0:
        raise WaveformError("record is empty")
    if time.size != value.size:
        raise WaveformError(f"time has {time.size} samples but value has {value.size}")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise WaveformError("record contains NaN or infinite samples")
    if time.size > 1 and not np.all(np.diff(time) > 0):
        index = int(np.argmax(np.diff(time) <= 0))
        raise WaveformError(f"time does not increase after sample {index} ({time[index]:g} s)")
    return time, value


def _record_pairs(x, y):
    try:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError) as error:
        raise WaveformError(f"data are not numeric: {error}") from None
    if x.ndim != 1 or y.ndim != 1 or x.size == 0 or x.size != y.size:
        raise WaveformError(f"need two equal, non-empty lists, got {x.size} and {y.size} values")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise WaveformError("data contain NaN or infinite values")
    return x, y


def _check_span(time, start, stop, what):
    if not start < stop:
        raise WaveformError(f"{what} is empty ({start:g} to {stop:g} s)")
    if start < time[0] or stop > time[-1]:
        raise WaveformError(
            f"{what} {start:g} to {stop:g} s lies outside the record "
            f"{time[0]:g} to {time[-1]:g} s"
        )


def _mean(time, value, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, value)
    return float(_integrate(level, grid) / (stop - start))


def _final_level(time, value, final_window, final):
    if (final_window is None) == (final is None):
        raise WaveformError("give exactly one of final_window and final")
    if final is not None:
        final = float(final)
        if not np.isfinite(final):
            raise WaveformError("final level is not finite")
        return final
    _check_span(time, time[-1] - final_window, time[-1], "final window")
    return _mean(time, value, time[-1] - final_window, time[-1])


def _upward_crossing(time, value, level, after):
    """First time after `after` where the signal rises through `level`."""
    start = np.searchsorted(time, after, side="left")
    for index in range(max(start, 1), time.size):
        if value[index - 1] < level <= value[index]:
            t0, t1 = time[index - 1], time[index]
            v0, v1 = value[index - 1], value[index]
            return float(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
    raise WaveformError(f"no rising crossing of {level:g} after {after:g} s")


def baseline(time, value, before, window):
    """Time-weighted mean of the signal over `window` seconds ending at `before`."""
    time, value = _record(time, value)
    _check_span(time, before - window, before, "baseline window")
    return _mean(time, value, before - window, before)


def peak_over_baseline(time, value, start, window, stop=None):
    """Largest value after `start` (up to `stop`) less the baseline before it."""
    time, value = _record(time, value)
    level = baseline(time, value, start, window)
    stop = time[-1] if stop is None else stop
    _check_span(time, start, stop, "peak search")
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise WaveformError(f"no sample between {start:g} and {stop:g} s")
    return float(np.max(value[inside]) - level)


def rise_time(time, value, start, window, stop=None, low=0.1, high=0.9):
    """10-90% rise time of a positive step after `start`.

    The step runs from the baseline before `start` to the peak after it. Both
    crossings are interpolated linearly between samples.
    """
    time, value = _record(time, value)
    if not 0 < low < high < 1:
        raise WaveformError(f"levels must satisfy 0 < low < high < 1, got {low}, {high}")
    level = baseline(time, value, start, window)
    stop = time[-1] if stop is None else stop
    _check_span(time, start, stop, "step search")
    inside = (time >= start) & (time <= stop)
    step = float(np.max(value[inside]) - level) if np.any(inside) else 0.0
    if not step > 0:
        raise WaveformError("no positive step after the start time")
    first = _upward_crossing(time, value, level + low * step, start)
    second = _upward_crossing(time, value, level + high * step, first)
    return second - first


def inl_percent(charges, peaks):
    """Least-squares integral nonlinearity in percent.

    The largest deviation of the peaks from their least-squares line, over the
    fitted output at the largest charge.
    """
    charges, peaks = _record_pairs(charges, peaks)
    if charges.size < 3:
        raise WaveformError("INL needs at least three points")
    if np.ptp(charges) == 0:
        raise WaveformError("charges are all equal")
    slope, offset = np.polyfit(charges, peaks, 1)
    fitted = slope * charges + offset
    full_scale = slope * charges.max() + offset
    if not full_scale > 0:
        raise WaveformError(f"fitted output at the largest charge is {full_scale:g}, not positive")
    return float(np.max(np.abs(peaks - fitted)) / full_scale * 100)


def overshoot_percent(time, value, start, final_window=None, final=None):
    """Swing past the final level as a percentage of the first excursion from it.

    The first excursion is the largest distance from the final level after
    `start`, in either direction. The overshoot is the largest swing past the
    final level on the other side, after that excursion. The final level is
    either given or the mean over the last `final_window` seconds.
    """
    time, value = _record(time, value)
    level = _final_level(time, value, final_window, final)
    _check_span(time, start, time[-1], "overshoot search")
    after = time >= start
    deviation = value[after] - level
    index = int(np.argmax(np.abs(deviation)))
    excursion = deviation[index]
    if excursion == 0:
        raise WaveformError("the signal never leaves its final level")
    swing = -np.sign(excursion) * deviation[index:]
    return float(max(np.max(swing), 0.0) / abs(excursion) * 100)


def settling_time(time, value, start, band, final_window=None, final=None):
    """Time from `start` until the signal stays within `band` of its final level.

    Returns zero when the signal never leaves the band after `start`. The entry
    into the band is interpolated linearly.
    """
    time, value = _record(time, value)
    if not band > 0:
        raise WaveformError(f"band must be positive, got {band!r}")
    level = _final_level(time, value, final_window, final)
    _check_span(time, start, time[-1], "settling search")
    first = int(np.searchsorted(time, start, side="left"))
    outside = np.nonzero(np.abs(value[first:] - level) > band)[0]
    if outside.size == 0:
        return 0.0
    last = first + int(outside[-1])
    if last == time.size - 1:
        raise WaveformError(f"signal is still outside the {band:g} band at the end of the record")

    # interpolate the entry into the band
    edge = level + band if value[last] > level else level - band
    t0, t1 = time[last], time[last + 1]
    v0, v1 = value[last], value[last + 1]
    return float(t0 + (t1 - t0) * (edge - v0) / (v1 - v0) - start)


def trim_steps_percent(gains):
    """Step from each code to the next as a percentage of the gain at the higher code.

    `gains` are the channel gains at codes 0, 1, 2 and on. The gain must fall as
    the code rises, so a step that is not positive is an error.
    """
    try:
        gains = np.asarray(gains, dtype=float)
    except (TypeError, ValueError) as error:
        raise WaveformError(f"gains are not numeric: {error}") from None
    if gains.ndim != 1 or gains.size < 2:
        raise WaveformError(f"need the gains of two codes or more, got {gains.size}")
    if not np.all(np.isfinite(gains)) or not np.all(gains > 0):
        raise WaveformError("gains must be finite and positive")
    steps = (gains[:-1] / gains[1:] - 1) * 100
    if not np.all(steps > 0):
        code = int(np.argmax(steps <= 0))
        raise WaveformError(f"the gain does not fall from code {code} to code {code + 1}")
    return steps


def feedback_capacitance(frequency, impedances):
    """Capacitance of the feedback from the closed-loop transimpedance.

    A resistive Rf in parallel with Cf leaves the imaginary part of 1/Z over
    omega to Cf alone, whereas |Z| mixes in Rf near the RfCf corner.
    """
    try:
        impedances = np.asarray(impedances, dtype=complex)
        frequency = float(frequency)
    except (TypeError, ValueError) as error:
        raise WaveformError(f"impedances are not numeric: {error}") from None
    if not np.isfinite(frequency) or frequency <= 0:
        raise WaveformError(f"frequency must be positive, got {frequency}")
    if impedances.ndim != 1 or impedances.size == 0 or not np.all(np.isfinite(impedances)):
        raise WaveformError("impedances must be a finite list")
    if np.any(impedances == 0):
        raise WaveformError("an impedance is zero, so the output did not move")
    capacitance = np.imag(1.0 / impedances) / (2 * np.pi * frequency)
    if not np.all(capacitance > 0):
        code = int(np.argmax(capacitance <= 0))
        raise WaveformError(f"the feedback at entry {code} is not capacitive")
    return capacitance


def undershoot(time, value, level, start, stop):
    """Largest distance below `level` from `start` to `stop`, zero if none."""
    time, value = _record(time, value)
    _check_span(time, start, stop, "undershoot search")
    inside = (time >= start) & (time <= stop)
    return float(max(level - np.min(value[inside]), 0.0))


def shape_difference_percent(time, reference, other, start, stop, before):
    """Largest difference of two pulses over their own baselines, against the reference height.

    Each baseline is the mean over `before` seconds ahead of `start`.
    """
    time, reference = _record(time, reference)
    _, other = _record(time, other)
    _check_span(time, start - before, stop, "shape comparison")
    reference = reference - baseline(time, reference, start, before)
    other = other - baseline(time, other, start, before)
    inside = (time >= start) & (time <= stop)
    height = float(np.max(reference[inside]))
    if not height > 0:
        raise WaveformError("the reference pulse has no positive height")
    return float(np.max(np.abs(other[inside] - reference[inside])) / height * 100)
