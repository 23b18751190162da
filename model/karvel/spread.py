import math

import numpy as np

from .edges import MeasurementError


def phase_record(times, cycles):
    """Checked copies of a record of the oscillator's phase: sample times (s) and cycles run by then."""
    times = np.asarray(times, dtype=float)
    cycles = np.asarray(cycles, dtype=float)
    if times.ndim != 1 or times.shape != cycles.shape or times.size < 3:
        raise MeasurementError("times and cycles must be equal one-dimensional arrays of three or more samples")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(cycles))):
        raise MeasurementError("the record holds a value that is not a number")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("time must rise from sample to sample")
    if np.any(np.diff(cycles) <= 0):
        raise MeasurementError("the oscillator's phase must rise from sample to sample")
    return times, cycles


# SPREAD DEPTH

def spread_depths(times, cycles, modulation_period):
    """Peak-to-peak of the frequency, as a share of its mean, in each whole modulation period of the record.

    The frequency is the mean over each sample interval, so sampling at the reference period takes
    0.2 to 0.4% off a 97.66 kHz triangle's peak-to-peak."""
    times, cycles = phase_record(times, cycles)
    if not modulation_period > 0:
        raise MeasurementError("the modulation period must be positive")
    middle = 0.5 * (times[1:] + times[:-1])
    frequency = np.diff(cycles) / np.diff(times)
    whole = int(math.floor((times[-1] - times[0]) / modulation_period + 1e-9))
    if whole < 1:
        raise MeasurementError("the record holds no whole modulation period")
    depths = []
    for index in range(whole):
        start = times[0] + index * modulation_period
        inside = (middle >= start) & (middle < start + modulation_period)
        if np.count_nonzero(inside) < 8:
            raise MeasurementError("a modulation period holds fewer than 8 samples")
        window = frequency[inside]
        depths.append((window.max() - window.min()) / window.mean())
    return np.array(depths)


def spread_error(times, cycles, setting, modulation_period):
    """Largest error of the peak-to-peak spread against its setting (both as shares), signed, over every
    whole modulation period: positive when the spread is too deep."""
    if not setting > 0:
        raise MeasurementError("the spread setting must be positive")
    errors = spread_depths(times, cycles, modulation_period) / setting - 1.0
    return float(errors[np.argmax(np.abs(errors))])


# SPECTRAL PEAK

def analyser_sweep(times, cycles, resolution=100e3):
    """The clock's fundamental as a swept analyser with a Gaussian resolution bandwidth (3 dB wide) shows
    it: offsets from the mean frequency (Hz) and the power there against the same clock unspread (dB).

    The record is taken as one period of a repeating signal, so it should hold whole modulation periods."""
    times, cycles = phase_record(times, cycles)
    if not resolution > 0:
        raise MeasurementError("the resolution bandwidth must be positive")
    span = times[-1] - times[0]
    if span < 4.0 / resolution:
        raise MeasurementError(f"a record of {span * 1e6:.2f} us cannot resolve {resolution / 1e3:g} kHz")

    # baseband at the mean frequency, on an even grid
    steps = np.diff(times)
    count = int(round(span / np.median(steps)))
    grid = times[0] + np.arange(count) * (span / count)
    phase = np.interp(grid, times, cycles)
    carrier = (cycles[-1] - cycles[0]) / span
    baseband = np.exp(2j * np.pi * (phase - cycles[0] - carrier * (grid - times[0])))

    power = np.abs(np.fft.fft(baseband) / count) ** 2
    offsets = np.fft.fftfreq(count, span / count)
    keep = power > power.sum() * 1e-12
    power, offsets = power[keep], offsets[keep]

    # the analyser swept in steps of a fiftieth of its bandwidth
    sweep = np.arange(offsets.min() - 2 * resolution, offsets.max() + 2 * resolution, resolution / 50)
    shown = np.empty(sweep.size)
    for start in range(0, sweep.size, 512):
        part = sweep[start:start + 512]
        weight = np.exp(-4 * math.log(2) * ((offsets[None, :] - part[:, None]) / resolution) ** 2)
        shown[start:start + 512] = weight @ power
    return sweep, 10 * np.log10(np.maximum(shown, 1e-300) / power.sum())


def spectral_peak(times, cycles, resolution=100e3):
    """How far the largest peak of the clock's fundamental, seen in a Gaussian resolution bandwidth
    (3 dB wide), lies under the same clock unspread, in dB."""
    _, shown = analyser_sweep(times, cycles, resolution)
    return -float(shown.max())
