import math

import numpy as np

from .edges import MeasurementError, crossings


def frequency_in_window(time, voltage, level, start, stop, least=3):
    """Mean frequency between the first and last rising crossings inside [start, stop]."""
    if not stop > start:
        raise MeasurementError("the window must end after it starts")
    edges = crossings(time, voltage, level)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < least:
        raise MeasurementError(f"{inside.size} rising edges in the window, fewer than {least}")
    return (inside.size - 1) / (inside[-1] - inside[0])


def pulse_widths(time, voltage, level, edges, span):
    """Width of the one pulse that rises within span after each given edge."""
    rises = crossings(time, voltage, level)
    falls = crossings(time, voltage, level, rising=False)
    widths = []
    for edge in edges:
        rise = rises[(rises > edge) & (rises < edge + span)]
        if rise.size != 1:
            raise MeasurementError(f"{rise.size} pulses start within {span * 1e9:g} ns of {edge * 1e9:g} ns")
        fall = falls[falls > rise[0]]
        if fall.size == 0:
            raise MeasurementError(f"the pulse after {edge * 1e9:g} ns never ends")
        widths.append(fall[0] - rise[0])
    return np.array(widths)


def divider_timing(inputs, release, feedback, ratio, period):
    """Whole input edges beyond ratio before the first feedback edge, and the delay from the counted input
    edge to each feedback edge, taken as less than one input period.

    inputs are the input's rising edges, release the reset's release, feedback the first feedback edges."""
    inputs = np.asarray(inputs, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if feedback.size < 2 or not period > 0 or ratio < 1:
        raise MeasurementError("two feedback edges, a positive period and a ratio are needed")
    before = np.count_nonzero(inputs <= release)
    if before < 1:
        raise MeasurementError("no input edge before the release")
    counted = [before - 1 + ratio * (k + 1) for k in range(feedback.size)]
    if counted[-1] >= inputs.size:
        raise MeasurementError("the input record ends before the feedback edges' counted edges")
    lags = feedback - inputs[counted]
    extra = math.floor(lags[0] / period)
    delays = lags - extra * period
    if np.ptp(delays) > 0.01 * period:
        raise MeasurementError(f"the feedback edges lag their counted edges unevenly: {lags}")
    return extra, float(delays.mean())


def settling_time(time, value, start, final_after, share=0.1):
    """Time from start until the value stays within share of its mean after final_after."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)):
        raise MeasurementError("time and value must be equal arrays of numbers")
    tail = value[time > final_after]
    if tail.size == 0:
        raise MeasurementError("the record ends before the final value is reached")
    final = tail.mean()
    if final == 0:
        raise MeasurementError("the final value is zero")
    outside = np.nonzero(np.abs(value - final) > share * abs(final))[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] + 1 >= time.size or time[outside[-1] + 1] > final_after:
        raise MeasurementError("the value does not settle before its final stretch")
    return max(time[outside[-1] + 1] - start, 0.0)


def preset_fit(voltages, integral, control, nearest=0.02):
    """Voltage, conductance and control share of a preset switch from the currents it drives into C1 and the
    control node held together at each voltage (positive into the node).

    The voltage is where the C1 current crosses zero. The switches are not linear, so the conductance is the
    smallest chord to that voltage from the points further than nearest (V) from it, which gives the slowest
    approach, and the control share is the median ratio of the two currents there."""
    voltages = np.asarray(voltages, dtype=float)
    integral = np.asarray(integral, dtype=float)
    control = np.asarray(control, dtype=float)
    if voltages.ndim != 1 or voltages.size < 3 or integral.shape != voltages.shape or control.shape != voltages.shape:
        raise MeasurementError("voltages and both currents must be equal arrays of three or more points")
    if not (np.all(np.isfinite(integral)) and np.all(np.isfinite(control))) or np.any(np.diff(voltages) <= 0):
        raise MeasurementError("the currents must be numbers and the voltages must rise")
    pulling_up = integral > 0
    low = int(np.count_nonzero(pulling_up)) - 1
    if low < 0 or low == voltages.size - 1 or not np.all(pulling_up[:low + 1]):
        raise MeasurementError("the current into C1 must fall through zero once as the held voltage rises")
    voltage = voltages[low] + integral[low] * (voltages[low + 1] - voltages[low]) / (integral[low] - integral[low + 1])
    away = np.abs(voltages - voltage) > nearest
    if np.count_nonzero(away) < 2:
        raise MeasurementError("too few points away from the preset voltage")
    chords = integral[away] / (voltage - voltages[away])
    ratios = control[away] / integral[away]
    if np.any(chords <= 0) or np.any(ratios < 0):
        raise MeasurementError("the preset pushes a node away from its voltage")
    return float(voltage), float(chords.min()), float(np.median(ratios))
