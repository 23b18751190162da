"""Differential swing of a pseudo-differential oscillator, period by period."""

import numpy as np

from karvel.edges import MeasurementError, crossings


def differential(time, positive, negative):
    """positive - negative, after checking that the three arrays match and hold numbers only."""
    time = np.asarray(time, dtype=float)
    positive = np.asarray(positive, dtype=float)
    negative = np.asarray(negative, dtype=float)
    if time.ndim != 1 or time.size < 2 or positive.shape != time.shape or negative.shape != time.shape:
        raise MeasurementError("time and both outputs must be equal one-dimensional arrays of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(positive)) and np.all(np.isfinite(negative))):
        raise MeasurementError("the waveform holds a value that is not a number")
    return time, positive - negative


def period_swings(time, positive, negative, start, stop):
    """Peak-to-peak of positive - negative over every whole period inside (start, stop). A period runs
    from one rising zero crossing of the difference to the next."""
    time, difference = differential(time, positive, negative)
    if not start < stop:
        raise MeasurementError(f"window from {start} to {stop} is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window from {start} to {stop} lies outside the run ({time[0]} to {time[-1]})")
    edges = crossings(time, difference, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    swings = []
    for first, last in zip(edges, edges[1:]):
        inside = difference[(time >= first) & (time <= last)]
        if inside.size < 2:
            raise MeasurementError(f"the period from {first} to {last} holds fewer than two samples")
        swings.append(inside.max() - inside.min())
    return np.array(swings)


def window_swings(time, positive, negative, windows, least=2):
    """Smallest and largest peak-to-peak differential swing over the whole periods of each (start, stop)
    window, each window holding at least `least` whole periods."""
    smallest, largest = [], []
    for start, stop in windows:
        swings = period_swings(time, positive, negative, start, stop)
        if swings.size < least:
            raise MeasurementError(f"{swings.size} whole periods between {start} and {stop}, fewer than {least}: "
                                   f"{'no oscillation' if swings.size == 0 else 'window too short'}")
        smallest.append(swings.min())
        largest.append(swings.max())
    return np.array(smallest), np.array(largest)


def weakest(swings):
    """The key and value of the smallest swing in a mapping of point to volts."""
    if not swings:
        raise MeasurementError("there is no swing to compare")
    for point, value in swings.items():
        if not np.isfinite(value) or value < 0:
            raise MeasurementError(f"point {point} has no valid swing ({value})")
    point = min(swings, key=swings.get)
    return point, float(swings[point])
