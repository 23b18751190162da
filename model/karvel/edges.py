"""Edge times and reference-to-feedback phase error from sampled waveforms."""

import numpy as np


class MeasurementError(ValueError):
    """The waveform cannot give the figure asked for."""


def crossings(time, voltage, level, rising=True):
    """Times at which the voltage crosses level, by linear interpolation between samples."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 2:
        raise MeasurementError("time and voltage must be equal one-dimensional arrays of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise MeasurementError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards in the waveform")

    # ngspice repeats a time point at each breakpoint
    keep = np.append(np.diff(time) > 0, True)
    time, voltage = time[keep], voltage[keep]

    above = voltage >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + share * (time[index + 1] - time[index])


def phase_errors(reference, feedback, period):
    """Feedback edge time less reference edge time, for each reference edge that has a feedback edge
    within half a period of it. Positive means the feedback edge is late."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if period <= 0:
        raise MeasurementError("the reference period must be positive")
    if feedback.size == 0:
        raise MeasurementError("there is no feedback edge")

    index = np.searchsorted(feedback, reference)
    before = feedback[np.clip(index - 1, 0, feedback.size - 1)] - reference
    after = feedback[np.clip(index, 0, feedback.size - 1)] - reference
    error = np.where(np.abs(after) < np.abs(before), after, before)
    paired = np.abs(error) < period / 2
    return reference[paired], error[paired]


def lock_phase(reference, feedback, period, cycles=20):
    """Largest phase error magnitude over the last cycles reference periods of the run."""
    times, error = phase_errors(reference, feedback, period)
    reference = np.asarray(reference, dtype=float)
    if reference.size < cycles:
        raise MeasurementError(f"only {reference.size} reference edges, fewer than the {cycles} cycles asked for")
    last = reference[-cycles:]
    window = error[times >= last[0]]
    if window.size < cycles:
        raise MeasurementError(f"only {window.size} of the last {cycles} reference edges have a feedback edge within half a period")
    return float(np.max(np.abs(window)))
