# ============================================================================
# measure.py                  clock figures from simulated waveforms
# ============================================================================
"""Edge times, duty, phase offset, period jitter and power of a locked run.

Every function raises MeasureError rather than return a figure it could not
measure, so a bench that loses a signal fails instead of printing a default.
"""
import numpy as np


class MeasureError(Exception):
    pass


def crossings(time, signal, level, direction):
    """Times at which signal crosses level, by linear interpolation.

    direction is +1 for rising and -1 for falling crossings.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal 1-D arrays of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    above = signal > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction < 0:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError("direction must be +1 or -1")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window_edges(input_rising, cycles):
    """Start and end of the last `cycles` input periods."""
    if len(input_rising) < cycles + 1:
        raise MeasureError(f"input has {len(input_rising)} rising edges, {cycles + 1} needed")
    return input_rising[-cycles - 1], input_rising[-1]


def inside(edges, start, end):
    return edges[(edges >= start) & (edges <= end)]


def duty_pct(rising, falling, start, end):
    """Mean high time over mean period, for whole output periods in the window."""
    rising = inside(rising, start, end)
    if len(rising) < 2:
        raise MeasureError("fewer than two output rising edges in the window")
    high = []
    for first, second in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > first) & (falling < second)]
        if len(fall) != 1:
            raise MeasureError(f"output period at {first:.4g} s has {len(fall)} falling edges")
        high.append(fall[0] - first)
    return 100.0 * np.mean(high) / np.mean(np.diff(rising))


def phase_offsets(input_rising, output_rising, start, end):
    """Output rising edge minus the nearest input rising edge, for each input edge."""
    reference = inside(input_rising, start, end)
    if len(reference) == 0 or len(output_rising) == 0:
        raise MeasureError("no edges to compare in the window")
    period = np.median(np.diff(input_rising))
    offsets = []
    for edge in reference:
        nearest = output_rising[np.argmin(np.abs(output_rising - edge))]
        if abs(nearest - edge) > period / 2:
            raise MeasureError(f"no output rising edge within half a period of {edge:.4g} s")
        offsets.append(nearest - edge)
    return np.asarray(offsets)


def static_phase_offset(input_rising, output_rising, start, end):
    """Magnitude of the mean offset of output rising edges from the input's."""
    return abs(float(np.mean(phase_offsets(input_rising, output_rising, start, end))))


def period_jitter_pp(rising, start, end):
    """Largest minus smallest period between consecutive rising edges."""
    periods = np.diff(inside(rising, start, end))
    if len(periods) < 2:
        raise MeasureError("fewer than two output periods in the window")
    return float(np.max(periods) - np.min(periods))


def held_high(time, signal, level, start, end):
    """1 if the signal rose from low and stays above level from start to end."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    span = (time >= start) & (time <= end)
    if not np.any(span):
        raise MeasureError("no samples in the window")
    rose = np.any(signal[time < start] < level)
    return int(bool(rose and np.all(signal[span] > level)))


def mean_power(time, power, start, end):
    """Time average of power over the window, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    power = np.asarray(power, dtype=float)
    span = (time >= start) & (time <= end)
    if np.count_nonzero(span) < 2:
        raise MeasureError("fewer than two power samples in the window")
    t, p = time[span], power[span]
    return float(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(t)) / (t[-1] - t[0]))
