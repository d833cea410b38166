"""Power, edges and settling from transient waveforms."""
import math

import numpy as np

from . import MeasurementError


def check_time(time, *values):
    """Reject a time axis that is short, unsorted or unlike its values."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasurementError("a waveform needs at least two points")
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(time)):
        raise MeasurementError("time is not increasing")
    for value in values:
        value = np.asarray(value, dtype=float)
        if value.shape != time.shape:
            raise MeasurementError("a waveform and its time differ in length")
        if not np.all(np.isfinite(value)):
            raise MeasurementError("a waveform holds NaN or infinity")
    return time


def resample(time, value, start, stop, points):
    """Resample onto a uniform grid of points over [start, stop), which the data must cover."""
    time = check_time(time, value)
    if not stop > start:
        raise MeasurementError("the window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the data")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, value)


def fundamental(time, value, frequency, start, cycles, points_per_cycle=256):
    """Complex amplitude of the fundamental over whole cycles from start."""
    if cycles < 1 or int(cycles) != cycles:
        raise MeasurementError("the window must hold whole cycles")
    if frequency <= 0:
        raise MeasurementError("the frequency must be positive")
    points = int(cycles) * points_per_cycle
    stop = start + cycles / frequency
    _, samples = resample(time, value, start, stop, points)
    phase = np.exp(-2j * math.pi * int(cycles) * np.arange(points) / points)
    return 2.0 * np.sum(samples * phase) / points


def fundamental_power(time, value, frequency, start, cycles, resistance):
    """Fundamental power in watts of a voltage across a resistance."""
    if resistance <= 0:
        raise MeasurementError("the load resistance must be positive")
    amplitude = fundamental(time, value, frequency, start, cycles)
    return abs(amplitude) ** 2 / (2.0 * resistance)


def mean_power(time, voltage, current, start, stop):
    """Mean of voltage times current over [start, stop], by trapezoids on the data points."""
    time = check_time(time, voltage, current)
    if start < time[0] or stop > time[-1] or not stop > start:
        raise MeasurementError("the power window lies outside the data")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    power = np.interp(grid, time, voltage) * np.interp(grid, time, current)
    return float(np.trapezoid(power, grid) / (stop - start))


def dbm(watts):
    if watts <= 0:
        raise MeasurementError("power must be positive to give dBm")
    return 10.0 * math.log10(watts / 1e-3)


def crossings(time, value, level, direction):
    """Times at which value crosses level, rising (+1) or falling (-1), by linear interpolation."""
    time = check_time(time, value)
    value = np.asarray(value, dtype=float)
    if direction not in (1, -1):
        raise MeasurementError("direction must be +1 or -1")
    above = value > level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    first, second = value[index], value[index + 1]
    fraction = (level - first) / (second - first)
    return time[index] + fraction * (time[index + 1] - time[index])


def all_crossings(time, value, level):
    """Times at which value crosses level in either direction, in order."""
    return np.sort(np.concatenate([crossings(time, value, level, 1), crossings(time, value, level, -1)]))


def edge_delays(reference, other, period):
    """For each reference edge, the delay to the nearest edge of other within half a period."""
    reference = np.asarray(reference, dtype=float)
    other = np.asarray(other, dtype=float)
    if reference.size == 0 or other.size == 0:
        raise MeasurementError("no edges to compare")
    delays = []
    for edge in reference:
        nearest = other[np.argmin(np.abs(other - edge))]
        if abs(nearest - edge) < period / 2:
            delays.append(nearest - edge)
    if not delays:
        raise MeasurementError("no edge pairs within half a period")
    return np.array(delays)


def skew(time, first, second, first_level, second_level, start, stop, period):
    """Gate-edge skew: the larger of the mean rising and mean falling delays from first to second.

    Returns (skew, rising delay, falling delay), delays signed positive when second is later.
    """
    time = check_time(time, first, second)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 4:
        raise MeasurementError("the skew window holds too few points")
    results = []
    for direction in (1, -1):
        first_edges = crossings(time[window], np.asarray(first)[window], first_level, direction)
        second_edges = crossings(time[window], np.asarray(second)[window], second_level, direction)
        results.append(float(np.mean(edge_delays(first_edges, second_edges, period))))
    rising, falling = results
    return max(abs(rising), abs(falling)), rising, falling


def cycle_amplitudes(time, value, frequency, start, cycles):
    """Fundamental amplitude of each single carrier cycle from start."""
    return np.array([abs(fundamental(time, value, frequency, start + index / frequency, 1))
                     for index in range(int(cycles))])


def settle_cycles(amplitudes, final, tolerance_db=0.5):
    """Cycles until every later cycle stays within tolerance_db of final.

    The count includes the first cycle inside the band, so 1 means the first cycle was already there.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.size == 0 or final <= 0:
        raise MeasurementError("settling needs cycles and a positive final amplitude")
    with np.errstate(divide="ignore"):
        error_db = np.abs(20.0 * np.log10(np.maximum(amplitudes, 1e-30) / final))
    outside = np.nonzero(error_db > tolerance_db)[0]
    if outside.size and outside[-1] == amplitudes.size - 1:
        raise MeasurementError("the output has not settled by the last cycle")
    return int(outside[-1] + 2) if outside.size else 1


def edge_times(time, value, low, high, start, stop, fraction=0.2):
    """Mean rise and fall times between fraction and 1 - fraction of the swing from low to high, over [start, stop]."""
    time = check_time(time, value)
    if not high > low:
        raise MeasurementError("the swing must run from a low to a higher level")
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 4:
        raise MeasurementError("the edge window holds too few points")
    time, value = time[window], np.asarray(value, dtype=float)[window]
    if not 0 < fraction < 0.5:
        raise MeasurementError("the edge fraction must lie between 0 and one half")
    near, far = low + fraction * (high - low), high - fraction * (high - low)
    results = []
    for direction, first_level, last_level in ((1, near, far), (-1, far, near)):
        starts = crossings(time, value, first_level, direction)
        ends = crossings(time, value, last_level, direction)
        durations = []
        for index, begin in enumerate(starts):
            later = ends[ends > begin]
            limit = starts[index + 1] if index + 1 < starts.size else np.inf
            if later.size and later[0] < limit:
                durations.append(later[0] - begin)
        if not durations:
            raise MeasurementError(f"no full {'rising' if direction > 0 else 'falling'} edge in the window")
        results.append(float(np.mean(durations)))
    return tuple(results)
