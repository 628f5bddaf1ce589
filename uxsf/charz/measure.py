"""Crossings, slews and charges on sampled waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or len(time) < 2:
        raise MeasureError("time and wave must be equal 1-D arrays of two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasureError("waveform holds a NaN or an infinity")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, wave


def crossing(time, wave, level, rising, start, stop):
    """First time in [start, stop] that wave passes level in the given sense."""
    time, wave = _checked(time, wave)
    if rising:
        hits = np.nonzero((wave[:-1] < level) & (wave[1:] >= level))[0]
    else:
        hits = np.nonzero((wave[:-1] > level) & (wave[1:] <= level))[0]
    for index in hits:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = wave[index], wave[index + 1]
        at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if at < start:
            continue
        if at > stop:
            break
        return float(at)
    sense = "rising" if rising else "falling"
    raise MeasureError(f"no {sense} crossing of {level:.4g} between {start:.4g} and {stop:.4g} s")


def transition(time, wave, vdd, rising, start, stop, low=0.2, high=0.8):
    """Slew between the low and high shares of vdd, and the time of the later one."""
    first, last = (low, high) if rising else (high, low)
    t_first = crossing(time, wave, first * vdd, rising, start, stop)
    t_last = crossing(time, wave, last * vdd, rising, t_first, stop)
    return t_last - t_first, t_last


def value_at(time, wave, at):
    time, wave = _checked(time, wave)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.4g} s lies outside the run")
    return float(np.interp(at, time, wave))


def charge(time, current, start, stop):
    """Integral of current from start to stop, by the trapezoid rule on the samples."""
    time, current = _checked(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside],
                        [np.interp(stop, time, current)]))
    return float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2)


def mean(time, wave, start, stop):
    return charge(time, wave, start, stop) / (stop - start)


def worst(values):
    """The greatest of the side states' values, with the key that gave it."""
    if not values:
        raise MeasureError("no side state was measured")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def last_crossing(time, wave, level, start, stop):
    """Last time in [start, stop] that wave passes level, either way, and whether it rose."""
    time, wave = _checked(time, wave)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples between {start:.4g} and {stop:.4g} s")
    time, wave = time[inside], wave[inside]
    above = wave >= level
    hits = np.nonzero(above[1:] != above[:-1])[0]
    if not len(hits):
        raise MeasureError(f"no crossing of {level:.4g} between {start:.4g} and {stop:.4g} s")
    index = hits[-1]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)), bool(v1 > v0)
