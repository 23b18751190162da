import numpy as np

from karvel.edges import MeasurementError


def trajectory(times, error, least=2):
    times = np.asarray(times, dtype=float)
    error = np.asarray(error, dtype=float)
    if times.ndim != 1 or times.shape != error.shape or times.size < least:
        raise MeasurementError(f"a phase-error trajectory needs equal one-dimensional arrays of {least} or more edges")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(error))):
        raise MeasurementError("the phase-error trajectory holds a value that is not a number")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("the reference edges of the trajectory do not rise")
    return times, error


def settle_time(times, error, limit):
    """Time of the first edge from which the phase error stays within limit to the end of the run."""
    times, error = trajectory(times, error)
    if not limit > 0:
        raise MeasurementError("the settling limit must be positive")
    outside = np.nonzero(np.abs(error) > limit)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == error.size - 1:
        raise MeasurementError(f"the phase error is still over {limit * 1e12:.0f} ps at the last edge")
    return float(times[outside[-1] + 1])


def drift(times, error, cycles=20):
    """Change of the phase error over the last cycles edges, last less first."""
    times, error = trajectory(times, error)
    if error.size < cycles:
        raise MeasurementError(f"only {error.size} edges, fewer than the {cycles} asked for")
    return float(error[-1] - error[-cycles])


def stall(error, kappa, flat=0.3e-12, margin=2.0):
    """Longest run of edges over which the phase error stays flat for longer than a linear loop allows.

    In a linear loop the integral path changes the per-cycle step of the phase error by kappa times the
    error every reference cycle, so steps that all stay within +-flat over L steps need
    kappa * |error| * (L - 1) <= 2 * flat. A run longer than margin times that bound is a stall.
    Returns the number of edges in the longest stalled run (0 when there is none) and its first index."""
    error = np.asarray(error, dtype=float)
    if error.ndim != 1 or error.size < 3 or not np.all(np.isfinite(error)):
        raise MeasurementError("the stall check needs a finite phase-error trajectory of three or more edges")
    if not (kappa > 0 and flat > 0 and margin >= 1):
        raise MeasurementError("the stall check needs a positive loop constant and flatness")

    steps = np.abs(np.diff(error))
    longest, first = 0, -1
    start = 0
    while start < steps.size:
        if steps[start] >= flat:
            start += 1
            continue
        stop = start
        while stop + 1 < steps.size and steps[stop + 1] < flat:
            stop += 1

        # flat steps start..stop join edges start..stop + 1
        for low in range(start, stop + 1):
            for high in range(stop, low, -1):
                edges = high - low + 2
                if edges <= longest:
                    break
                smallest = np.min(np.abs(error[low:high + 2]))
                if kappa * smallest * (high - low) > margin * 2 * flat:
                    longest, first = edges, low
                    break
        start = stop + 1
    return longest, first


def edge_index(times, period):
    """Number of each reference edge, counting from the first, for edges one or more periods apart."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < 2 or not np.all(np.isfinite(times)):
        raise MeasurementError("edge times must be a finite one-dimensional array of two or more")
    position = (times - times[0]) / period
    index = np.rint(position).astype(int)
    if np.any(np.abs(position - index) > 0.25) or np.any(np.diff(index) < 1):
        raise MeasurementError("the edges do not fall a whole number of reference periods apart")
    return index


def whole(times, period):
    """Edge numbers of a trajectory that must hold every reference edge."""
    index = edge_index(times, period)
    if np.any(np.diff(index) != 1):
        raise MeasurementError("the trajectory skips a reference edge")
    return index


def agreement(model_index, model, transistor_index, transistors, least=0.9):
    """Largest difference between the model's and the transistors' phase errors at the same reference
    edges, as a share of the largest phase error of the transistors' response, in percent.

    The model reads one feedback edge a reference period, so it drops an edge where the phase error
    changes sign from late to early; at least the given share of the transistors' edges must be compared."""
    model_index, model = np.asarray(model_index), np.asarray(model, dtype=float)
    transistor_index, transistors = np.asarray(transistor_index), np.asarray(transistors, dtype=float)
    if (model.ndim != 1 or model.shape != model_index.shape or transistors.ndim != 1
            or transistors.shape != transistor_index.shape or transistors.size < 2):
        raise MeasurementError("the model and the transistors need edge numbers and phase errors of equal length")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise MeasurementError("a trajectory holds a value that is not a number")
    common, in_model, in_transistors = np.intersect1d(model_index, transistor_index, return_indices=True)
    if common.size < least * transistors.size:
        raise MeasurementError(f"the model holds only {common.size} of the transistors' {transistors.size} edges")
    peak = np.max(np.abs(transistors))
    if peak == 0:
        raise MeasurementError("the transistors' response has no phase error to compare")
    return float(100 * np.max(np.abs(model[in_model] - transistors[in_transistors])) / peak)


def node_charge(time, node, foot, start, stop, capacitance, resistance):
    """Charge that flowed into a node between two times, from its voltage across a capacitance to ground
    and the current through a resistance to a foot node."""
    time = np.asarray(time, dtype=float)
    node = np.asarray(node, dtype=float)
    foot = np.asarray(foot, dtype=float)
    if time.ndim != 1 or time.shape != node.shape or time.shape != foot.shape or time.size < 2:
        raise MeasurementError("time, node and foot must be equal one-dimensional arrays of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(node)) and np.all(np.isfinite(foot))):
        raise MeasurementError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards in the waveform")
    if not (capacitance > 0 and resistance > 0):
        raise MeasurementError("the node needs a positive capacitance and resistance")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"the window {start:.4e} s to {stop:.4e} s lies outside the waveform")

    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    current = (np.interp(grid, time, node) - np.interp(grid, time, foot)) / resistance
    stored = capacitance * (np.interp(stop, time, node) - np.interp(start, time, node))
    return float(stored + np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(grid)))


def line(first, second):
    """Slope and value at zero of the straight line through two (x, y) points."""
    (x1, y1), (x2, y2) = first, second
    if not all(np.isfinite([x1, y1, x2, y2])):
        raise MeasurementError("a point of the line is not a number")
    if x1 == x2:
        raise MeasurementError("two points at the same x give no line")
    slope = (y2 - y1) / (x2 - x1)
    return float(slope), float(y1 - x1 * slope)
