import math
from dataclasses import dataclass
from typing import Callable, Optional

import numpy as np

from . import analysis
from .edges import MeasurementError, crossings

MINIMUM_KICKS = 20
WIDEST_GAP = 0.25           # of a period, between neighbouring kicks
NEAREST = 0.01              # of a period: kicks closer than this are read as one phase
TOP = 10.0                  # the grid must reach this many times 1/T
BOTTOM = 0.05               # and start below this many times 1/T
BELOW_GRID = 0.01           # largest share of the variance that may come from below the grid
FLOOR = 0.01                # largest |1 - H|^2 at the grid's first frequency
TAIL_SLOPE = -1.95          # flattest log-log slope of S_x at the grid's top
SLOPE_TOLERANCE = 1e-6      # of a log-log slope, so an exact power law reads the same on every host
WINDOW = 200                # cycles of the average period that accumulated jitter is taken against
ACCUMULATED = (2, 5, 10, 50)


def finite(name, value, positive=False):
    array = np.asarray(value, dtype=float)
    if array.size == 0:
        raise MeasurementError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a value that is not a number")
    if positive and np.any(array <= 0):
        raise MeasurementError(f"{name} must be positive")
    return array


def non_negative(name, value):
    array = finite(name, value)
    if np.any(array < 0):
        raise MeasurementError(f"{name} must not be negative")
    return array


# IMPULSE SENSITIVITY

def periodic_spline(knots, values, points):
    """Periodic cubic spline through values at knots (sorted phases in [0, 1)), at the given phases."""
    count = knots.size
    width = np.diff(np.append(knots, knots[0] + 1.0))
    slope = np.diff(np.append(values, values[0])) / width
    system = np.zeros((count, count))
    right = np.zeros(count)
    for index in range(count):
        before = index - 1
        system[index, before] += width[before]
        system[index, index] += 2.0 * (width[before] + width[index])
        system[index, (index + 1) % count] += width[index]
        right[index] = 6.0 * (slope[index] - slope[before])
    curvature = np.linalg.solve(system, right)

    phase = np.where(points < knots[0], points + 1.0, points)
    segment = np.clip(np.searchsorted(knots, phase, side="right") - 1, 0, count - 1)
    left = knots[segment]
    span = width[segment]
    after = (segment + 1) % count
    into = phase - left
    remaining = span - into
    return (curvature[segment] * remaining ** 3 / (6 * span) + curvature[after] * into ** 3 / (6 * span)
            + (values[segment] / span - curvature[segment] * span / 6) * remaining
            + (values[after] / span - curvature[after] * span / 6) * into)


def impulse_sensitivity(kick_phases, shifts, charge, points=64):
    """h (s/C) on points uniform phases from 0, from the lasting edge shift after each charge kick.
    Kicks at the same phase, or within NEAREST of a period of each other, are averaged, so a bench can kick
    both ways to cancel the second order, and two kicks that the ring's drift has brought together do not
    bend the spline."""
    phases = finite("kick phases", kick_phases).ravel()
    shifts = finite("shifts", shifts).ravel()
    charge = finite("charge", charge).ravel()
    if shifts.size != phases.size:
        raise MeasurementError(f"{phases.size} kick phases but {shifts.size} shifts")
    if charge.size == 1:
        charge = np.full(phases.size, charge[0])
    if charge.size != phases.size:
        raise MeasurementError(f"{phases.size} kick phases but {charge.size} charges")
    if np.any(charge == 0):
        raise MeasurementError("a kick carries no charge")
    if np.any((phases < 0) | (phases >= 1)):
        raise MeasurementError("a kick phase lies outside 0 <= p < 1")
    if phases.size < MINIMUM_KICKS:
        raise MeasurementError(f"{phases.size} kicks, fewer than {MINIMUM_KICKS}")
    if int(points) != points or points < 4:
        raise MeasurementError("at least 4 output phases are needed")

    sensitivity = shifts / charge
    order = np.argsort(phases, kind="stable")
    groups = []
    for phase, value in zip(phases[order], sensitivity[order]):
        if groups and phase - groups[-1][-1][0] < NEAREST:
            groups[-1].append((phase, value))
        else:
            groups.append([(phase, value)])
    if len(groups) > 1 and groups[0][0][0] + 1.0 - groups[-1][-1][0] < NEAREST:
        groups[0] = [(phase - 1.0, value) for phase, value in groups.pop()] + groups[0]
    knots = np.array([np.mean([phase for phase, _ in group]) % 1.0 for group in groups])
    values = np.array([np.mean([value for _, value in group]) for group in groups])
    order = np.argsort(knots)
    knots, values = knots[order], values[order]
    gaps = np.diff(np.append(knots, knots[0] + 1.0))
    if gaps.max() > WIDEST_GAP:
        raise MeasurementError(f"a gap of {gaps.max():.3f} of a period between kicks, wider than {WIDEST_GAP}")
    return periodic_spline(knots, values, np.arange(int(points)) / points)


# EDGE SHIFTS FROM KICKED RUNS

def times_of(name, value):
    array = finite(name, value).ravel()
    if np.any(np.diff(array) <= 0):
        raise MeasurementError(f"{name} must rise")
    return array


def crossings_both(time, voltage, level):
    """Rising and falling crossings of level, in time order."""
    return np.sort(np.concatenate([crossings(time, voltage, level), crossings(time, voltage, level, rising=False)]))


def edge_pairs(reference, kicked, period):
    """The two runs' edges paired in order, up to the shorter run's last edge.
    A pair more than a quarter period apart means an edge is missing or of the wrong kind, so it raises."""
    reference = finite("reference edges", reference).ravel()
    kicked = finite("kicked edges", kicked).ravel()
    period = float(finite("period", period, positive=True))
    count = min(reference.size, kicked.size)
    if count < 4:
        raise MeasurementError("fewer than four output crossings in a kick run")
    reference, kicked = reference[:count], kicked[:count]
    apart = np.abs(kicked - reference)
    if apart.max() > period / 4:
        index = int(np.argmax(apart > period / 4))
        raise MeasurementError(f"edge {index} of the kicked run lies {apart[index]:.4e} s from the reference's, "
                               "so a crossing is missing or of the other direction")
    return reference, kicked


def lasting_shifts(reference, kicked, starts, period, settle):
    """Lasting edge shift after each kick (s, positive when the kicked run's edges come later).
    Each is the mean offset of the kicked run's edges from the reference's, read from settle periods
    after the kick up to the next kick, less the mean offset before it. Also returns the largest spread
    of the offsets inside one reading window, which shows a kick that has not yet died out."""
    reference, kicked = edge_pairs(reference, kicked, period)
    starts = times_of("kick times", starts)
    offset = kicked - reference
    ends = list(starts[1:]) + [reference[-1] + 1e-15]
    before = offset[reference < starts[0]]
    if before.size < 2:
        raise MeasurementError("no output crossing before the first kick")
    level, spread, shifts = float(np.mean(before[-4:])), 0.0, []
    for start, end in zip(starts, ends):
        inside = offset[(reference > start + settle * period) & (reference < end)]
        if inside.size < 2:
            raise MeasurementError(f"fewer than two crossings to read the kick at {start:.4e} s")
        mean = float(np.mean(inside))
        shifts.append(mean - level)
        spread = max(spread, float(np.ptp(inside)))
        level = mean
    return np.array(shifts), spread


def kick_centres(starts, duration):
    return times_of("kick times", starts) + float(finite("kick duration", duration, positive=True)) / 2


def kick_phases(rising, centres, period):
    """Phase of each kick centre after the last rising edge before it, in [0, 1)."""
    rising = finite("rising edges", rising).ravel()
    centres = finite("kick centres", centres).ravel()
    period = float(finite("period", period, positive=True))
    phases = []
    for centre in centres:
        earlier = rising[rising <= centre]
        if earlier.size == 0:
            raise MeasurementError(f"no rising crossing before the kick at {centre:.4e} s")
        phases.append(((centre - earlier[-1]) / period) % 1.0)
    return np.array(phases)


def ring_sensitivity(reference, kicked, starts, duration, charge, period, settle, points=64):
    """h (s/C) of a ring node and the largest unsettled spread (s). reference and kicked are
    (time, differential output) pairs of an unkicked run and a run kicked at starts, each kick
    lasting duration. The kicks' phases are taken from the kicked run's rising crossings."""
    time, voltage = kicked
    rising = crossings(time, voltage, 0.0)
    shifts, spread = lasting_shifts(crossings_both(*reference, 0.0), crossings_both(time, voltage, 0.0),
                                    starts, period, settle)
    phases = kick_phases(rising, kick_centres(starts, duration), period)
    return impulse_sensitivity(phases, shifts, charge, points), spread


def buffer_sensitivity(reference, kicked, starts, duration, charge, period, level, points=64):
    """h (s/C) of a clock buffer node. reference and kicked are (time, differential ring output,
    buffer output) triples. Each kick is read as the shift of the first rising buffer edge after its
    centre, less the ring's own shift at the ring edge before that buffer edge."""
    ring_reference, ring_kicked = edge_pairs(crossings_both(reference[0], reference[1], 0.0),
                                             crossings_both(kicked[0], kicked[1], 0.0), period)
    out_reference, out_kicked = edge_pairs(crossings(reference[0], reference[2], level),
                                           crossings(kicked[0], kicked[2], level), period)
    centres = kick_centres(starts, duration)
    shifts = []
    for centre in centres:
        index = np.searchsorted(out_reference, centre)
        if index >= out_reference.size:
            raise MeasurementError(f"no buffer output edge after the kick at {centre:.4e} s")
        near = np.searchsorted(ring_reference, out_reference[index]) - 1
        ring = ring_kicked[near] - ring_reference[near] if near >= 0 else 0.0
        shifts.append(out_kicked[index] - out_reference[index] - ring)
    phases = kick_phases(crossings(kicked[0], kicked[1], 0.0), centres, period)
    return impulse_sensitivity(phases, np.array(shifts), charge, points)


# NOISE RATES

def difference(h_a, h_b):
    """h_b - h_a, where either may be 0 for a supply rail."""
    a = finite("h_a", h_a)
    b = finite("h_b", h_b)
    for name, array in (("h_a", a), ("h_b", b)):
        if array.ndim == 0 and array != 0:
            raise MeasurementError(f"{name} must be an array over the cycle, or 0 for a supply rail")
        if array.ndim > 1:
            raise MeasurementError(f"{name} must be one-dimensional")
    if a.ndim == 0 and b.ndim == 0:
        raise MeasurementError("both nodes are supply rails")
    if a.ndim and b.ndim and a.size != b.size:
        raise MeasurementError(f"h_a has {a.size} phases but h_b has {b.size}")
    return b - a


def over_cycle(name, value, size):
    array = non_negative(name, value)
    if array.ndim == 0:
        return np.full(size, float(array))
    if array.shape != (size,):
        raise MeasurementError(f"{name} has {array.size} phases but h has {size}")
    return array


def white_rate(h_a, h_b, psd):
    """c (s) of a white current from node a to node b, one-sided PSD psd (A^2/Hz) at each phase."""
    step = difference(h_a, h_b)
    psd = over_cycle("psd", psd, step.size)
    return float(np.mean(step ** 2 * psd) / 2)


def flicker_rate(h_a, h_b, coefficient):
    """k of a flicker current K / f (K in A^2 at each phase) from node a to node b, S_x = k / (4 pi^2 f^3)."""
    step = difference(h_a, h_b)
    coefficient = over_cycle("coefficient", coefficient, step.size)
    return float(np.mean(step * np.sqrt(coefficient)) ** 2)


# SPECTRA

PARTS = ("flicker", "white")


@dataclass
class Source:
    name: str
    c: float = 0.0                                  # white, s
    k: float = 0.0                                  # flicker, S_x = k / (4 pi^2 f^3)
    control_flicker: Optional[Callable] = None      # V^2/Hz on the control node, 1/f generators
    control_white: Optional[Callable] = None        # V^2/Hz on the control node, every other generator
    gain: float = 0.0                               # (df/dV) / f, 1/V
    edge: float = 0.0                               # rms of each output edge, independent edge to edge, s

    def check(self):
        if not isinstance(self.name, str) or not self.name:
            raise MeasurementError("a noise source has no name")
        non_negative(f"{self.name}: c", self.c)
        non_negative(f"{self.name}: k", self.k)
        non_negative(f"{self.name}: edge", self.edge)
        finite(f"{self.name}: gain", self.gain)
        spectra = [psd for psd in (self.control_flicker, self.control_white) if psd is not None]
        if any(not callable(psd) for psd in spectra):
            raise MeasurementError(f"{self.name}: a control PSD is not a function of frequency")
        if bool(spectra) != (self.gain != 0):
            raise MeasurementError(f"{self.name}: a control PSD needs a gain, and a gain needs a control PSD")

    def spectral(self, part=None):
        flicker = self.k > 0 or self.control_flicker is not None
        white = self.c > 0 or self.control_white is not None
        return {"flicker": flicker, "white": white, None: flicker or white}[part]


def frequencies(f, least=1):
    f = finite("frequency grid", f, positive=True)
    if f.ndim != 1 or f.size < least:
        raise MeasurementError(f"the frequency grid must be one-dimensional with {least} or more points")
    if np.any(np.diff(f) <= 0):
        raise MeasurementError("the frequency grid must rise")
    return f


def control_part(source, psd, f, part):
    control = non_negative(f"{source.name}: {part} control PSD", psd(f))
    if control.shape not in ((), f.shape):
        raise MeasurementError(f"{source.name}: the {part} control PSD does not match the grid")
    return source.gain ** 2 * control / (4 * math.pi ** 2 * f ** 2)


def time_psd(source, f, part=None):
    """Free-running one-sided PSD of the time deviation (s^2/Hz) that one source gives, or its flicker or
    white part alone. A source's edge term has no place here because it is not accumulated by the
    oscillator."""
    source.check()
    f = frequencies(f)
    if part not in (None,) + PARTS:
        raise MeasurementError(f"no part {part!r}; a source has flicker and white parts")
    sx = np.zeros_like(f)
    if part in (None, "white"):
        sx = sx + source.c / (2 * math.pi ** 2 * f ** 2)
        if source.control_white is not None:
            sx = sx + control_part(source, source.control_white, f, "white")
    if part in (None, "flicker"):
        sx = sx + source.k / (4 * math.pi ** 2 * f ** 3)
        if source.control_flicker is not None:
            sx = sx + control_part(source, source.control_flicker, f, "flicker")
    return sx


def generator_split(spectra, total="onoise_spectrum", tolerance=1e-3):
    """Flicker and white output PSDs (V^2/Hz) from ngspice's per-generator noise spectra (V/sqrt(Hz)), keyed
    by name. A generator is a column whose name, less its last suffix, names a device's own total, and it is
    flicker when that suffix is 1overf. The generators must add up to the total, so a missing or foreign
    column raises."""
    columns = {name: finite(name, values) for name, values in spectra.items()}
    if total not in columns:
        raise MeasurementError(f"the noise spectra hold no {total}")
    size = columns[total].shape
    flicker, white = np.zeros(size), np.zeros(size)
    found = 0
    for name, values in columns.items():
        if name == total or not name.startswith("onoise"):
            continue
        parent, separator, kind = max(name.rpartition("."), name.rpartition("_"), key=lambda parts: len(parts[0]))
        if not separator or parent not in columns:
            continue
        if values.shape != size:
            raise MeasurementError(f"{name} does not match {total}")
        if kind == "1overf":
            flicker += values ** 2
        else:
            white += values ** 2
        found += 1
    if not found:
        raise MeasurementError("the noise spectra hold no generator")
    whole = columns[total] ** 2
    if np.any(np.abs(flicker + white - whole) > tolerance * whole):
        raise MeasurementError(f"the generators do not add up to {total}")
    return flicker, white


def loop_shaping(f, parameters, point, sampling=True):
    """|1 - H(f)|^2 = 1 / |1 + G(f)|^2 for noise that enters at the oscillator or its control node.
    point is an analysis.Operating (parameters may then be None) or a dict of operating_point's
    arguments after parameters."""
    f = frequencies(f)
    if not isinstance(point, analysis.Operating):
        if parameters is None:
            raise MeasurementError("an operating point needs the parameters")
        point = analysis.operating_point(parameters, **point)
    gain = analysis.open_loop(point, f, sampling)
    return 1.0 / np.abs(1.0 + gain) ** 2


def phase_noise_dbc(f, sx, f0):
    f = frequencies(f)
    sx = non_negative("S_x", sx)
    if sx.shape != f.shape:
        raise MeasurementError("S_x does not match the frequency grid")
    f0 = float(finite("f0", f0, positive=True))
    with np.errstate(divide="ignore"):
        return 10 * np.log10((2 * math.pi * f0) ** 2 * sx / 2)


# PERIOD JITTER

def power_law(f, sx, points):
    """sx between grid points as a power law, or a straight line where an end is zero."""
    segment = np.clip(np.searchsorted(f, points, side="right") - 1, 0, f.size - 2)
    low, high = f[segment], f[segment + 1]
    start, end = sx[segment], sx[segment + 1]
    share = (points - low) / (high - low)
    linear = start + share * (end - start)
    both = (start > 0) & (end > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        exponent = np.log(end / start) / np.log(high / low)
        curved = start * (points / low) ** exponent
    return np.where(both, curved, linear)


def remaining_sine(z):
    """pi/2 - Si(z) by its asymptotic series, good to a part in 1e8 for z above 60."""
    f = (1 - 2 / z ** 2 + 24 / z ** 4 - 720 / z ** 6) / z
    g = (1 - 6 / z ** 2 + 120 / z ** 4 - 5040 / z ** 6) / z ** 2
    return f * math.cos(z) + g * math.sin(z)


def slope(f, sx, index, other):
    if sx[index] <= 0 or sx[other] <= 0:
        return None
    return math.log(sx[index] / sx[other]) / math.log(f[index] / f[other])


def period_jitter(f, sx, period, bandwidth=None):
    """rms period jitter (s) of a time deviation with one-sided PSD sx on the grid f.

    The grid must run from below 0.05/T to 10/T or more, and from a tenth of the loop bandwidth when one
    is given. Above the grid S_x is taken as falling as f^-2, and below it as the power law of its
    first two points."""
    f = frequencies(f, 3)
    sx = non_negative("S_x", sx)
    if sx.shape != f.shape:
        raise MeasurementError(f"S_x has {sx.size} points but the grid has {f.size}")
    period = float(finite("period", period, positive=True))
    if f[-1] < TOP / period:
        raise MeasurementError(f"the grid stops at {f[-1]:.4g} Hz, below {TOP:g}/T = {TOP / period:.4g} Hz")
    if f[0] > BOTTOM / period:
        raise MeasurementError(f"the grid starts at {f[0]:.4g} Hz, above {BOTTOM:g}/T")
    if bandwidth is not None and f[0] > 0.1 * float(finite("bandwidth", bandwidth, positive=True)):
        raise MeasurementError(f"the grid starts at {f[0]:.4g} Hz, above a tenth of the loop bandwidth")

    # on the grid
    dense = np.unique(np.concatenate([
        np.geomspace(f[0], f[-1], int(math.ceil(2000 * math.log10(f[-1] / f[0]))) + 2),
        np.arange(0.25 / period, f[-1], 1 / (32 * period)),
        f]))
    integrand = power_law(f, sx, dense) * 4 * np.sin(math.pi * dense * period) ** 2
    variance = float(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(dense)))

    # above the grid
    top = slope(f, sx, f.size - 1, int(np.searchsorted(f, f[-1] / 2)) - 1)
    if top is not None and top > TAIL_SLOPE:
        raise MeasurementError(f"S_x falls as f^{top:.2f} at the grid's top, slower than f^-2")
    b = math.pi * period
    x = f[-1]
    variance += 4 * sx[-1] * x ** 2 * (math.sin(b * x) ** 2 / x + b * remaining_sine(2 * b * x))

    # below the grid
    bottom = slope(f, sx, 1, 0)
    below = 0.0
    if bottom is not None:
        if bottom <= -3 + SLOPE_TOLERANCE:
            raise MeasurementError(f"S_x rises as f^{bottom:.2f} at the grid's foot, so the period jitter "
                                   "is unbounded (flicker noise without a loop)")
        below = 4 * math.pi ** 2 * period ** 2 * sx[0] * f[0] ** 3 / (bottom + 3)
    variance += below
    if variance <= 0:
        raise MeasurementError("the time deviation holds no noise")
    if below > BELOW_GRID * variance:
        raise MeasurementError(f"{below / variance:.1%} of the variance lies below the grid's first frequency")
    return math.sqrt(variance)


# FIGURES OF A CLOCK


def structure(f, sx, period, lag):
    """E[(x(t + lag T) - x(t))^2] (s^2), the structure function of the time deviation at a whole number of
    periods. It is the period jitter of a clock with lag times the period."""
    if int(lag) != lag or lag < 1:
        raise MeasurementError(f"a lag of {lag} periods is not a whole number of one or more")
    return period_jitter(f, sx, lag * period) ** 2


def accumulated_weights(cycles, window=WINDOW):
    """Weights on the edges x_j of the time error over `cycles` periods against the average period of the
    `window` periods centred on them: (x_n - x_0) - (n / window) (x_(s + window) - x_s), s = floor((n - window) / 2)."""
    if int(cycles) != cycles or int(window) != window or not 1 <= cycles < window:
        raise MeasurementError(f"accumulation over {cycles} of {window} cycles needs whole numbers with 1 <= n < window")
    cycles, window = int(cycles), int(window)
    start = (cycles - window) // 2
    weights = {0: -1.0, cycles: 1.0}
    for position, weight in ((start, cycles / window), (start + window, -cycles / window)):
        weights[position] = weights.get(position, 0.0) + weight
    return weights


def measures(cycles=ACCUMULATED, window=WINDOW):
    """Edge weights of each figure: the period, the difference of successive periods, and the jitter
    accumulated over each count of cycles."""
    found = {"period": {0: -1.0, 1: 1.0}, "cycle_to_cycle": {0: 1.0, 1: -2.0, 2: 1.0}}
    for count in cycles:
        found[f"accumulated_{int(count)}"] = accumulated_weights(count, window)
    return found


def combination(weights, distance):
    """Variance of sum_j w_j x_j for weights {j: w_j} that add up to zero, -1/2 sum_i sum_j w_i w_j D(|i - j|),
    where distance(lag) gives the structure function D."""
    weights = {int(position): float(weight) for position, weight in weights.items() if weight != 0}
    scale = sum(abs(weight) for weight in weights.values())
    if len(weights) < 2 or abs(sum(weights.values())) > 1e-12 * scale:
        raise MeasurementError("edge weights must be two or more and add up to zero")
    variance = 0.0
    for first, one in weights.items():
        for second, other in weights.items():
            if first != second:
                variance -= 0.5 * one * other * distance(abs(first - second))
    return variance


def figures(sources, f, period, shaping=None, cycles=ACCUMULATED, window=WINDOW):
    """rms figures (s) in result[source][part][measure] for every source and for "total", part being
    "total", "flicker" or "white". Measures are those of measures(), each from the time deviation shaped
    by |1 - H|^2 when given, and time_error against an ideal clock. An edge term is white and adds
    to each figure by its own weights."""
    sources = list(sources)
    if not sources:
        raise MeasurementError("no noise source")
    f = frequencies(f, 3)
    if shaping is not None:
        shaping = non_negative("loop shaping", shaping)
        if shaping.shape != f.shape:
            raise MeasurementError("the loop shaping does not match the frequency grid")
        if shaping[0] > FLOOR:
            raise MeasurementError(f"|1 - H|^2 is {shaping[0]:.3g} at {f[0]:.4g} Hz, so the grid starts "
                                   "above the loop bandwidth")
    weights = measures(cycles, window)
    names = list(weights) + ["time_error"]

    variances = {}
    for source in sources:
        source.check()
        if source.name in variances or source.name == "total":
            raise MeasurementError(f"the source name {source.name!r} is taken")
        if not source.spectral() and source.edge == 0:
            raise MeasurementError(f"{source.name}: the source holds no noise")
        parts = {}
        for part in PARTS:
            found = dict.fromkeys(names, 0.0)
            if source.spectral(part):
                sx = time_psd(source, f, part)
                if shaping is not None:
                    sx = sx * shaping
                lags = {}

                def distance(lag):
                    if lag not in lags:
                        lags[lag] = structure(f, sx, period, lag)
                    return lags[lag]
                for name, each in weights.items():
                    found[name] = combination(each, distance)
                found["time_error"] = time_error(f, sx) ** 2
            if part == "white" and source.edge > 0:
                for name, each in weights.items():
                    found[name] += source.edge ** 2 * sum(weight ** 2 for weight in each.values())
                found["time_error"] += source.edge ** 2
            parts[part] = found
        parts["total"] = {name: sum(parts[part][name] for part in PARTS) for name in names}
        variances[source.name] = parts
    variances["total"] = {part: {name: sum(variances[source.name][part][name] for source in sources) for name in names}
                          for part in ("total",) + PARTS}
    return {key: {part: {name: math.sqrt(value) for name, value in values.items()} for part, values in parts.items()}
            for key, parts in variances.items()}


# CALIBRATED LOOP

def window_p_code(up, down, window, target, constant, reference_period, limits=(40, 250), top=31):
    """Pump code that the sequencer's window P gives. The oscillator is counted over `window` reference
    cycles with the proportional pump forced up (frequency up, Hz), then forced down, and the code is
    constant x target / (1024 (count_up - count_down)), truncated and held to 1..top. A difference outside
    limits fails the calibration, so it raises."""
    up, down = (float(finite(name, value, positive=True)) for name, value in (("up", up), ("down", down)))
    period = float(finite("reference period", reference_period, positive=True))
    for name, value in (("window", window), ("target", target), ("constant", constant)):
        if int(value) != value or value < 1:
            raise MeasurementError(f"the {name} {value} is not a whole number of one or more")
    span = int(window) * period
    delta = math.floor(up * span) - math.floor(down * span)
    if not limits[0] <= delta <= limits[1]:
        raise MeasurementError(f"window P counts a difference of {delta}, outside {limits[0]} to {limits[1]}, "
                               "so the calibration fails")
    quotient = (int(constant) * int(target)) // (delta * 1024)
    return min(max(quotient, 1), top), delta


def time_error(f, sx):
    """rms time error (s) against an ideal clock, the square root of the integral of sx over the grid
    from its first to its last point. sx is taken as a power law between grid points."""
    f = frequencies(f, 2)
    sx = non_negative("S_x", sx)
    if sx.shape != f.shape:
        raise MeasurementError(f"S_x has {sx.size} points but the grid has {f.size}")
    low, high = f[:-1], f[1:]
    start, end = sx[:-1], sx[1:]
    ratio = high / low
    trapezoid = 0.5 * (start + end) * (high - low)
    with np.errstate(divide="ignore", invalid="ignore"):
        exponent = np.log(end / start) / np.log(ratio)
        near_minus_one = np.abs(exponent + 1) < 1e-9
        curved = np.where(near_minus_one, start * low * np.log(ratio),
                          start * low * (ratio ** (exponent + 1) - 1) / (exponent + 1))
    both = (start > 0) & (end > 0)
    variance = float(np.sum(np.where(both, curved, trapezoid)))
    if variance <= 0:
        raise MeasurementError("the time deviation holds no noise")
    return math.sqrt(variance)


def worst(figures):
    """Key and value of the largest figure in a mapping, for example {(corner, MHz): sigma}."""
    figures = dict(figures)
    if not figures:
        raise MeasurementError("no figure to pick from")
    for key, value in figures.items():
        non_negative(f"figure {key}", value)
    key = max(figures, key=lambda name: figures[name])
    return key, figures[key]
