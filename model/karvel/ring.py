"""Oscillator figures: frequency over count windows, the band and trim search, local gain, band overlap,
band hold over temperature, temperature drift and the output's edge times."""

import numpy as np

from karvel.edges import MeasurementError, crossings


def window_edges(time, voltage, level, windows, least):
    """Rising crossings inside each (start, stop) window, at least `least` of them in every window."""
    time = np.asarray(time, dtype=float)
    edges = crossings(time, voltage, level)
    for start, stop in windows:
        if not start < stop:
            raise MeasurementError(f"window from {start} to {stop} is empty")
        if stop > time[-1]:
            raise MeasurementError(f"window ending at {stop} runs past the end of the run at {time[-1]}")
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < least:
            raise MeasurementError(f"fewer than {least} rising edges between {start} and {stop}: "
                                   f"{'no oscillation' if least == 2 else 'no two periods'}")
        yield inside


def window_frequencies(time, voltage, level, windows):
    """Frequency in each (start, stop) window, from the rising crossings inside it."""
    return np.array([(inside.size - 1) / (inside[-1] - inside[0])
                     for inside in window_edges(time, voltage, level, windows, 2)])


def window_settling(time, voltage, level, windows):
    """Change from the first to the last whole period inside each (start, stop) window, as a share of
    the last. A point that is still settling after its step shows here."""
    result = []
    for inside in window_edges(time, voltage, level, windows, 3):
        periods = np.diff(inside)
        result.append(periods[0] / periods[-1] - 1)
    return np.array(result)


def window_means(time, value, windows):
    """Time average of a sampled signal over each (start, stop) window."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or not np.all(np.isfinite(value)):
        raise MeasurementError("the signal and its time points do not match, or hold a value that is not a number")
    result = []
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 2:
            raise MeasurementError(f"fewer than two samples between {start} and {stop}")
        span = time[inside][-1] - time[inside][0]
        result.append(np.trapezoid(value[inside], time[inside]) / span)
    return np.array(result)


def _field(measure, top, target):
    """One field of the search: bits from the top down, each kept while the frequency stays at or under
    the target, then the code next above is compared and the nearer of the two kept."""
    keep = 0
    for bit in reversed(range(top.bit_length())):
        trial = keep | (1 << bit)
        if trial <= top and measure(trial) <= target:
            keep = trial
    if keep < top and abs(measure(keep + 1) - target) < abs(measure(keep) - target):
        keep += 1
    return keep


def search(frequency, target, bands=16, trims=8, trim_middle=4):
    """Band and trim as the start-up sequencer picks them at mid-control: the band with the trim at
    mid-range, then the trim in that band. frequency(band, trim) gives Hz."""
    def checked(band, trim):
        value = frequency(band, trim)
        if not np.isfinite(value) or value <= 0:
            raise MeasurementError(f"band {band} trim {trim} has no frequency ({value})")
        return value

    band = _field(lambda code: checked(code, trim_middle), bands - 1, target)
    trim = _field(lambda code: checked(band, code), trims - 1, target)
    return band, trim


def lock_point(controls, frequencies, target):
    """Control voltage at which the frequency meets the target, and the local gain g = (df/dV) / f there,
    from a parabola through three points of one band and trim."""
    controls = np.asarray(controls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if controls.shape != (3,) or frequencies.shape != (3,):
        raise MeasurementError("a lock point needs exactly three controls and three frequencies")
    if not (np.all(np.isfinite(controls)) and np.all(np.isfinite(frequencies))):
        raise MeasurementError("a control or frequency is not a number")
    order = np.argsort(controls)
    controls, frequencies = controls[order], frequencies[order]
    if np.any(np.diff(controls) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise MeasurementError("the frequency must rise with the control voltage")
    curve = np.polyfit(controls, frequencies, 2)
    roots = np.roots(curve - np.array([0.0, 0.0, target]))
    roots = roots[np.abs(roots.imag) < 1e-12].real
    slope = np.polyder(curve)
    rising = roots[np.polyval(slope, roots) > 0]
    if rising.size == 0:
        raise MeasurementError("the target is out of reach of the fitted curve")
    control = rising[np.argmin(np.abs(rising - controls[1]))]
    return float(control), float(np.polyval(slope, control) / target)


def overlap(low, high):
    """Smallest overlap of adjacent bands as a share of frequency: each band at the top of the control
    range against the next band up at the bottom."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.shape != high.shape or low.ndim != 1 or low.size < 2:
        raise MeasurementError("band overlap needs two equal lists of two or more bands")
    if not (np.all(low > 0) and np.all(high > 0)):
        raise MeasurementError("a band frequency is missing or not positive")
    return float(np.min(high[:-1] / low[1:] - 1))


def hold_margin(low, high, target, spread=0.005):
    """Smallest margin, as a share of frequency, by which the target and its spread lie inside the
    frequencies reached at the bottom (low) and top (high) of the usable control range. Negative if
    either end misses."""
    if not (low > 0 and high > 0 and target > 0):
        raise MeasurementError("band hold needs positive frequencies")
    return min(high / (target * (1 + spread)) - 1, 1 - low / (target * (1 - spread)))


def drift(values):
    """Half the spread of a frequency over temperature, as a share of its middle: (max - min) / (max + min)."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError("drift needs two or more positive frequencies")
    return float((values.max() - values.min()) / (values.max() + values.min()))


def transition_times(time, voltage, low, high, rising=True):
    """10-90% transition time of every whole edge of a clock that swings from low to high, each taken from
    a crossing of the 10% level to the next crossing of the 90% level (rising), or the other way round."""
    if not (np.isfinite(low) and np.isfinite(high) and high > low):
        raise MeasurementError(f"a swing from {low} to {high} is not a swing")
    first, last = low + 0.1 * (high - low), low + 0.9 * (high - low)
    if not rising:
        first, last = last, first
    starts = crossings(time, voltage, first, rising)
    stops = crossings(time, voltage, last, rising)
    durations = []
    for start in starts:
        later = stops[stops > start]
        if later.size and not np.any((starts > start) & (starts < later[0])):
            durations.append(later[0] - start)
    if not durations:
        raise MeasurementError(f"no whole {'rising' if rising else 'falling'} edge between {low} and {high}")
    return np.array(durations)
