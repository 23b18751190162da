import math
from pathlib import Path

import numpy as np
import pytest

from karvel import analysis, jitter
from karvel.edges import MeasurementError, crossings
from karvel.parameters import Parameters

TT = Path(__file__).parent.parent / "model" / "karvel" / "data" / "tt.json"
PERIOD = 1 / 800e6
C = 6.4e-15                 # ceiling on the ring's phase-noise constant in the budget
GRID = np.geomspace(1e3, 20 / PERIOD, 600)


@pytest.fixture(scope="module")
def parameters():
    return Parameters.load(TT)


def tracking(parameters, pump_code=16):
    # 800 MHz from the 50 MHz reference at N = 16
    return analysis.operating_point(parameters, False, pump_code, 12, 4, 16)


def known_h(phase, h0=3e3, h1=1e3):
    return h0 * np.sin(2 * math.pi * phase) + h1


# WHITE NOISE

def test_white_noise_gives_the_plans_figures():
    # Karvel architecture, "Budgets": c = 6.4e-15 s is 2.8 ps at 800 MHz and about -84 dBc/Hz at 1 MHz
    sx = jitter.time_psd(jitter.Source("ring", c=C), GRID)
    sigma = jitter.period_jitter(GRID, sx, PERIOD)
    assert sigma == pytest.approx(2.83e-12, rel=0.02, abs=0)
    assert sigma == pytest.approx(math.sqrt(C * PERIOD), rel=1e-4, abs=0)
    level = jitter.phase_noise_dbc(np.array([1e6]), jitter.time_psd(jitter.Source("ring", c=C), [1e6]), 800e6)
    assert level[0] == pytest.approx(-84.0, abs=0.3)


def test_white_noise_below_the_grid_is_added():
    # 2 c T^2 f per unit of bandwidth below f, 0.8% of the variance here
    f = np.geomspace(0.004 / PERIOD, 20 / PERIOD, 600)
    sx = jitter.time_psd(jitter.Source("ring", c=C), f)
    assert jitter.period_jitter(f, sx, PERIOD) == pytest.approx(math.sqrt(C * PERIOD), rel=1e-4, abs=0)
    with pytest.raises(MeasurementError, match="below the grid"):
        jitter.period_jitter(f * 5, sx / 25, PERIOD)


def test_period_jitter_of_a_band_sees_the_sine():
    # S_x = A from f1 to f2 gives A (2 (f2 - f1) - (sin(2 pi f2 T) - sin(2 pi f1 T)) / (pi T))
    level = 1e-30
    for low, high, share in ((0.3, 0.7, 1.4055), (0.8, 1.2, 0.1945), (2.3, 2.7, 1.4055)):
        edges = np.array([low, high]) / PERIOD
        f = np.unique(np.concatenate([GRID, edges, edges * np.array([1 - 1e-6, 1 + 1e-6])]))
        sx = np.where((f >= edges[0]) & (f <= edges[1]), level, 0.0)
        assert jitter.period_jitter(f, sx, PERIOD) ** 2 == pytest.approx(share * level / PERIOD, rel=0.005,
                                                                         abs=0)


# IMPULSE SENSITIVITY

def test_impulse_sensitivity_returns_the_kicked_function():
    rng = np.random.default_rng(7)
    phases = (np.arange(24) + rng.uniform(-0.3, 0.3, 24)) / 24 % 1.0
    charge = np.where(np.arange(24) % 2, 5e-15, -5e-15)
    h = jitter.impulse_sensitivity(phases, known_h(phases) * charge, charge, points=64)
    expected = known_h(np.arange(64) / 64)
    assert np.max(np.abs(h - expected)) < 1e-3 * 3e3

    flipped = jitter.impulse_sensitivity(phases, -known_h(phases) * charge, charge, points=64)
    assert flipped == pytest.approx(-h)


def test_kicks_at_one_phase_are_averaged():
    phases = np.repeat(np.arange(20) / 20, 2)
    shifts = np.repeat(known_h(np.arange(20) / 20) * 1e-15, 2) * np.tile([0.9, 1.1], 20)
    h = jitter.impulse_sensitivity(phases, shifts, 1e-15, points=20)
    assert h == pytest.approx(known_h(np.arange(20) / 20), rel=1e-9, abs=0)


def test_kicks_drawn_together_are_read_as_one():
    phases = np.arange(20) / 20
    values = known_h(phases)
    # the ring's drift moves kick 7 to within 1e-4 of kick 6, and kick 0 to just below a whole period
    moved = phases.copy()
    moved[7] = phases[6] + 1e-4
    moved[0] = 1 - 5e-5
    shifts = values * 1e-15
    shifts[7] = known_h(phases[6]) * 1e-15 * 1.2
    h = jitter.impulse_sensitivity(moved, shifts, 1e-15, points=40)
    assert np.max(np.abs(h)) < 1.2 * np.max(np.abs(values))
    assert h[0] == pytest.approx(known_h(0.0), rel=0.02, abs=0)
    # a lone kick keeps its own value
    assert h[30] == pytest.approx(known_h(0.75), rel=0.02, abs=0)


def test_white_rate_against_its_analytic_value():
    h = known_h(np.arange(64) / 64)
    psd = 4e-24
    # (1/2) S (h0^2 / 2 + h1^2), the 1/2 from the one-sided PSD
    assert jitter.white_rate(0, h, psd) == pytest.approx(0.5 * psd * (3e3 ** 2 / 2 + 1e3 ** 2), rel=0.01, abs=0)
    assert jitter.white_rate(h, 0, psd) == jitter.white_rate(0, h, psd)
    assert jitter.white_rate(h, h, psd) == 0
    shifted = h + 2e3
    assert jitter.white_rate(np.full(64, 2e3), shifted, np.full(64, psd)) == pytest.approx(
        jitter.white_rate(0, h, psd), rel=1e-9, abs=0)


def test_white_rate_weights_each_phase_by_its_own_psd():
    phase = np.arange(64) / 64
    h = known_h(phase)
    psd = np.where(phase < 0.5, 8e-24, 0.0)
    # the first half of sin^2 holds half its mean square, and its mean of sin is 2 / pi
    expected = 0.5 * 8e-24 * 0.5 * (3e3 ** 2 / 2 + 2 * 3e3 * 1e3 * 2 / math.pi + 1e3 ** 2)
    assert jitter.white_rate(0, h, psd) == pytest.approx(expected, rel=0.01, abs=0)


# FLICKER

def test_flicker_spectrum_falls_as_the_cube():
    sx = jitter.time_psd(jitter.Source("ring flicker", k=2e-12), [1e3, 1e4])
    assert sx == pytest.approx(2e-12 / (4 * math.pi ** 2 * np.array([1e9, 1e12])), rel=1e-12, abs=0)


def test_flicker_rate_against_its_analytic_value():
    h = known_h(np.arange(64) / 64)
    assert jitter.flicker_rate(0, h, 9e-20) == pytest.approx((1e3 * 3e-10) ** 2, rel=1e-9, abs=0)
    phase = np.arange(64) / 64
    coefficient = np.where(phase < 0.5, 4e-20, 0.0)
    expected = (0.5 * 2e-10 * (3e3 * 2 / math.pi + 1e3)) ** 2
    assert jitter.flicker_rate(0, h, coefficient) == pytest.approx(expected, rel=0.01, abs=0)


def test_flicker_needs_the_loop_and_grows_as_its_bandwidth_falls(parameters):
    source = jitter.Source("ring flicker", k=1e-12)
    f = np.geomspace(1.0, 20 / PERIOD, 1200)
    with pytest.raises(MeasurementError, match="unbounded"):
        jitter.period_jitter(f, jitter.time_psd(source, f), PERIOD)

    sigmas = []
    for code in (31, 16, 4):
        point = tracking(parameters, code)
        sx = jitter.time_psd(source, f) * jitter.loop_shaping(f, None, point)
        sigmas.append(jitter.period_jitter(f, sx, PERIOD, bandwidth=analysis.crossover(point)[0]))
    assert all(np.isfinite(sigmas))
    assert sigmas[0] < sigmas[1] < sigmas[2]


# LOOP SHAPING

def test_loop_shaping_with_the_committed_parameters(parameters):
    point = tracking(parameters)
    bandwidth, margin = analysis.crossover(point)
    f = np.array([bandwidth / 100, bandwidth / 10, 100 * bandwidth, 1e4 * bandwidth])
    shaping = jitter.loop_shaping(f, parameters, point)
    assert shaping[0] < 1e-6
    assert shaping[1] < 1e-2
    assert shaping[2] == pytest.approx(1, abs=0.01)
    assert shaping[3] == pytest.approx(1, abs=1e-3)
    # |G| = 1 at the crossover, so |1 + G|^2 = 2 - 2 cos(margin)
    at_crossover = jitter.loop_shaping([bandwidth], parameters, point)[0]
    assert at_crossover == pytest.approx(1 / (2 - 2 * math.cos(math.radians(margin))), rel=1e-6, abs=0)
    assert jitter.loop_shaping(np.geomspace(bandwidth / 10, bandwidth * 10, 400), parameters, point).max() < 1.25
    arguments = {"acquire": False, "pump_code": 16, "band": 12, "trim": 4, "ratio": 16}
    assert jitter.loop_shaping(f, parameters, arguments) == pytest.approx(shaping, rel=1e-12, abs=0)


# CONTROL PATH

def test_white_control_noise_matches_an_oscillator_rate():
    gain, level = 0.35, 2e-16
    control = jitter.Source("filter", control_white=lambda f: np.full_like(f, level), gain=gain)
    ring = jitter.Source("ring", c=gain ** 2 * level / 2)
    assert jitter.time_psd(control, GRID) == pytest.approx(jitter.time_psd(ring, GRID), rel=1e-12, abs=0)
    sigma = jitter.period_jitter(GRID, jitter.time_psd(control, GRID), PERIOD)
    assert sigma == pytest.approx(math.sqrt(gain ** 2 * level / 2 * PERIOD), rel=1e-4, abs=0)


def test_parts_of_a_source_are_kept_apart():
    flicker = lambda f: 4e-12 / f
    white = lambda f: np.full_like(f, 1e-16)
    source = jitter.Source("v_to_i", k=2e-12, c=C, control_flicker=flicker, control_white=white, gain=0.3)
    f = np.array([1e3, 1e6])
    expected_flicker = 2e-12 / (4 * math.pi ** 2 * f ** 3) + 0.09 * 4e-12 / f / (4 * math.pi ** 2 * f ** 2)
    expected_white = C / (2 * math.pi ** 2 * f ** 2) + 0.09 * 1e-16 / (4 * math.pi ** 2 * f ** 2)
    assert jitter.time_psd(source, f, "flicker") == pytest.approx(expected_flicker, rel=1e-12, abs=0)
    assert jitter.time_psd(source, f, "white") == pytest.approx(expected_white, rel=1e-12, abs=0)
    assert jitter.time_psd(source, f) == pytest.approx(expected_flicker + expected_white, rel=1e-12, abs=0)
    with pytest.raises(MeasurementError):
        jitter.time_psd(source, f, "pink")


def spectra(frequency):
    # two devices and a resistor, named as ngspice names them
    parts = {
        "onoise.m.xa.msky130_fd_pr__nfet_01v8.1overf": 3e-8 / np.sqrt(frequency),
        "onoise.m.xa.msky130_fd_pr__nfet_01v8.id": np.full(frequency.size, 2e-9),
        "onoise.m.xb.msky130_fd_pr__pfet_01v8.1overf": 1e-8 / np.sqrt(frequency),
        "onoise.m.xb.msky130_fd_pr__pfet_01v8.rd": np.full(frequency.size, 5e-10),
        "onoise_r.xr1.rbody_thermal": np.full(frequency.size, 1e-9),
        "onoise_r.xr1.rbody_1overf": np.zeros(frequency.size),
    }
    columns = dict(parts)
    for device in ("onoise.m.xa.msky130_fd_pr__nfet_01v8", "onoise.m.xb.msky130_fd_pr__pfet_01v8",
                   "onoise_r.xr1.rbody"):
        columns[device] = np.sqrt(sum(value ** 2 for name, value in parts.items() if name.startswith(device)))
    columns["onoise_spectrum"] = np.sqrt(sum(value ** 2 for value in parts.values()))
    columns["inoise_spectrum"] = columns["onoise_spectrum"] / 7
    columns["frequency"] = frequency
    return columns


def test_generator_split_separates_flicker_from_white():
    frequency = np.geomspace(1e3, 1e8, 6)
    flicker, white = jitter.generator_split(spectra(frequency))
    assert flicker == pytest.approx((9e-16 + 1e-16) / frequency, rel=1e-9, abs=0)
    assert white == pytest.approx(np.full(6, 4e-18 + 2.5e-19 + 1e-18), rel=1e-9, abs=0)

    garbled = [dict(spectra(frequency)) for _ in range(4)]
    del garbled[0]["onoise_spectrum"]
    del garbled[1]["onoise.m.xb.msky130_fd_pr__pfet_01v8.1overf"]
    garbled[2]["onoise.m.xa.msky130_fd_pr__nfet_01v8.id"] = np.full(6, np.nan)
    garbled[3] = {name: value for name, value in garbled[3].items()
                  if name in ("onoise_spectrum", "frequency") or name.count(".") <= 3 and "_r." not in name}
    for columns in garbled:
        with pytest.raises(MeasurementError):
            jitter.generator_split(columns)


# FIGURES OF A CLOCK

CLOCK_GRID = np.geomspace(1e2, 20 / PERIOD, 1500)


def test_white_frequency_noise_against_closed_forms():
    # independent periods: a random walk of the time deviation with D(k) = c k T
    result = jitter.figures([jitter.Source("ring", c=C)], CLOCK_GRID, PERIOD)["ring"]["total"]
    assert result["period"] == pytest.approx(math.sqrt(C * PERIOD), rel=2e-3, abs=0)
    assert result["cycle_to_cycle"] == pytest.approx(math.sqrt(2 * C * PERIOD), rel=2e-3, abs=0)
    for cycles in (2, 5, 10, 50):
        expected = math.sqrt(C * cycles * PERIOD * (1 - cycles / 200))
        assert result[f"accumulated_{cycles}"] == pytest.approx(expected, rel=2e-3, abs=0)


def test_edge_noise_against_closed_forms():
    edge = 0.7e-12
    result = jitter.figures([jitter.Source("clock_buffer", edge=edge)], CLOCK_GRID, PERIOD)["clock_buffer"]
    assert result["flicker"]["period"] == 0
    white = result["white"]
    assert white["period"] == pytest.approx(math.sqrt(2) * edge, rel=1e-12, abs=0)
    assert white["cycle_to_cycle"] == pytest.approx(math.sqrt(6) * edge, rel=1e-12, abs=0)
    assert white["accumulated_50"] == pytest.approx(edge * math.sqrt(2 + 2 * 0.25 ** 2), rel=1e-12, abs=0)
    assert white["time_error"] == pytest.approx(edge, rel=1e-12, abs=0)


def test_accumulated_jitter_is_taken_against_the_centred_average():
    assert jitter.accumulated_weights(2) == {0: -1.0, 2: 1.0, -99: 0.01, 101: -0.01}
    assert jitter.accumulated_weights(5) == {0: -1.0, 5: 1.0, -98: 0.025, 102: -0.025}
    for cycles, window in ((0, 200), (200, 200), (2.5, 200), (2, 199.5)):
        with pytest.raises(MeasurementError):
            jitter.accumulated_weights(cycles, window)
    with pytest.raises(MeasurementError, match="add up to zero"):
        jitter.combination({0: 1.0, 1: -2.0}, lambda lag: 1.0)


def test_figures_add_sources_and_parts_in_quadrature(parameters):
    f = np.geomspace(1.0, 20 / PERIOD, 1200)
    shaping = jitter.loop_shaping(f, parameters, tracking(parameters))
    sources = [jitter.Source("ring", c=C, k=1e-12), jitter.Source("clock_buffer", edge=1.5e-12 / math.sqrt(2)),
               jitter.Source("control", control_flicker=lambda f: 1e-11 / f, control_white=lambda f: 1e-15 * np.ones_like(f),
                             gain=0.3)]
    result = jitter.figures(sources, f, PERIOD, shaping)
    assert result["clock_buffer"]["total"]["period"] == pytest.approx(1.5e-12, rel=1e-12, abs=0)
    for measure in result["total"]["total"]:
        for key in ("ring", "clock_buffer", "control", "total"):
            parts = result[key]
            assert parts["total"][measure] == pytest.approx(math.hypot(parts["flicker"][measure],
                                                                       parts["white"][measure]), rel=1e-12, abs=0)
        assert result["total"]["total"][measure] == pytest.approx(
            math.sqrt(sum(result[source.name]["total"][measure] ** 2 for source in sources)), rel=1e-12, abs=0)

    # each part is the figure of that part alone
    alone = jitter.figures([jitter.Source("ring", k=1e-12)], f, PERIOD, shaping)["ring"]["total"]
    assert result["ring"]["flicker"] == pytest.approx(alone, rel=1e-12, abs=0)
    expected = jitter.period_jitter(f, jitter.time_psd(jitter.Source("ring", k=1e-12), f) * shaping, PERIOD)
    assert alone["period"] == pytest.approx(expected, rel=1e-9, abs=0)

    # with the loop, white noise barely changes the period jitter and the buffer not at all
    free = jitter.figures([jitter.Source("ring", c=C), sources[1]], CLOCK_GRID, PERIOD)
    assert result["ring"]["white"]["period"] == pytest.approx(free["ring"]["white"]["period"], rel=1e-3, abs=0)
    assert result["clock_buffer"] == free["clock_buffer"]

    # flicker without a loop has no bounded period jitter
    with pytest.raises(MeasurementError, match="unbounded"):
        jitter.figures([jitter.Source("flicker", k=1e-12)], f, PERIOD)


def test_loop_wander_grows_with_the_count_but_not_past_the_window(parameters):
    f = np.geomspace(1.0, 20 / PERIOD, 1200)
    shaping = jitter.loop_shaping(f, parameters, tracking(parameters))
    result = jitter.figures([jitter.Source("ring", k=1e-12)], f, PERIOD, shaping)["ring"]["total"]
    values = [result["period"]] + [result[f"accumulated_{cycles}"] for cycles in (2, 5, 10, 50)]
    assert all(later > earlier for earlier, later in zip(values, values[1:]))
    assert result["cycle_to_cycle"] < 2 * result["period"]
    assert result["accumulated_50"] < result["time_error"] * math.sqrt(2)


def test_worst_is_picked_in_either_order():
    assert jitter.worst({"400 MHz": 4.1e-12, "800 MHz": 2.9e-12}) == ("400 MHz", 4.1e-12)
    assert jitter.worst({"800 MHz": 2.9e-12, "400 MHz": 4.1e-12}) == ("400 MHz", 4.1e-12)
    assert jitter.worst({"400 MHz": 2.9e-12, "800 MHz": 4.1e-12}) == ("800 MHz", 4.1e-12)


# CALIBRATED LOOP

def test_window_p_code_follows_the_sequencer():
    # 64 reference cycles of 20 ns: 1062 and 985 cycles, a difference of 77, and 1030 x 1024 / (77 x 1024) = 13.4
    assert jitter.window_p_code(830e6, 770e6, 64, 1024, 1030, 20e-9) == (13, 77)
    # twice the gain halves the code
    assert jitter.window_p_code(860e6, 740e6, 64, 1024, 1030, 20e-9) == (6, 153)
    # a small constant is held at one
    assert jitter.window_p_code(830e6, 770e6, 64, 1024, 50, 20e-9) == (1, 77)
    for up, down in ((770e6, 830e6), (810e6, 790e6), (1.2e9, 0.6e9)):
        with pytest.raises(MeasurementError, match="calibration fails"):
            jitter.window_p_code(up, down, 64, 1024, 1030, 20e-9)
    for arguments in ((math.nan, 770e6, 64, 1024, 1030, 20e-9), (830e6, 770e6, 0, 1024, 1030, 20e-9),
                      (830e6, 770e6, 64, 1024, 1030.5, 20e-9), (830e6, 770e6, 64, 1024, 1030, -20e-9)):
        with pytest.raises(MeasurementError):
            jitter.window_p_code(*arguments)


# KICKED RUNS

RING_PERIOD = 1 / 400e6
SAMPLE = RING_PERIOD / 200
DURATION = 20e-12
CHARGE = 2e-15
SETTLE = 2


def ring_starts(count=20, first=10):
    # kick j centred at phase (7 j mod 20) / 20 of the reference run, four periods apart
    return np.array([(first + 4 * index + (7 * index % 20) / 20) * RING_PERIOD - DURATION / 2
                     for index in range(count)])


def ramps(time, starts, sizes, width=DURATION):
    return sum(size * np.clip((time - start) / width, 0.0, 1.0) for start, size in zip(starts, sizes))


def ring_runs(starts, shifts):
    time = np.arange(0.1 * RING_PERIOD, starts[-1] + 8 * RING_PERIOD, SAMPLE)
    delay = ramps(time, starts, shifts)
    return (time, np.sin(2 * math.pi * time / RING_PERIOD)), (time, np.sin(2 * math.pi * (time - delay) / RING_PERIOD))


def test_lasting_shifts_come_back_with_their_sign():
    starts = ring_starts()
    shifts = np.array([3e-15, -5e-15, 2e-12, -1.5e-12, 8e-15] * 4)
    reference, kicked = ring_runs(starts, shifts)
    found, spread = jitter.lasting_shifts(jitter.crossings_both(*reference, 0.0), jitter.crossings_both(*kicked, 0.0),
                                          starts, RING_PERIOD, SETTLE)
    assert found == pytest.approx(shifts, rel=0.01, abs=0)
    assert spread < 1e-16

    # a later edge is a positive shift
    later = crossings(*kicked, 0.0)[-1] - crossings(*reference, 0.0)[-1]
    assert later == pytest.approx(shifts.sum(), rel=0.01, abs=0)
    assert later > 0


def test_kick_phases_from_known_times():
    rising = np.arange(40) * RING_PERIOD + 3e-12
    centres = rising[[2, 5, 9, 20]] + np.array([0.0, 0.25, 0.5, 0.95]) * RING_PERIOD
    phases = jitter.kick_phases(rising, centres, RING_PERIOD)
    assert phases == pytest.approx([0.0, 0.25, 0.5, 0.95], abs=1e-9)

    # falling edges taken for rising ones move every phase by half a period
    falling = rising + RING_PERIOD / 2
    swapped = jitter.kick_phases(falling, centres, RING_PERIOD)
    assert np.all(np.abs((swapped - phases) % 1.0 - 0.5) < 1e-9)

    with pytest.raises(MeasurementError, match="no rising crossing"):
        jitter.kick_phases(rising, [rising[0] - 1e-12], RING_PERIOD)


def test_ring_sensitivity_returns_the_kicked_function():
    starts = ring_starts()
    phases = (7 * np.arange(20) % 20) / 20
    shifts = CHARGE * known_h(phases)
    reference, kicked = ring_runs(starts, shifts)
    h, spread = jitter.ring_sensitivity(reference, kicked, starts, DURATION, CHARGE, RING_PERIOD, SETTLE, 24)

    # each kick's phase is read after the kicked run's own rising edge, which the earlier kicks have moved
    moved = phases - np.concatenate([[0.0], np.cumsum(shifts)[:-1]]) / RING_PERIOD
    expected = jitter.impulse_sensitivity(moved, shifts, CHARGE, 24)
    assert h == pytest.approx(expected, rel=0.01, abs=0)

    # the outputs swapped: the same shifts at phases half a period away
    inverted = (kicked[0], -kicked[1])
    wrong, _ = jitter.ring_sensitivity(reference, inverted, starts, DURATION, CHARGE, RING_PERIOD, SETTLE, 24)
    assert np.max(np.abs(wrong - h)) > 0.5 * np.max(np.abs(h))


def test_buffer_sensitivity_takes_the_ring_shift_away():
    count = 20
    starts = np.array([(10 + index * (1 + 1 / count)) * RING_PERIOD for index in range(count)]) - DURATION / 2
    centres = starts + DURATION / 2
    phases = (centres / RING_PERIOD) % 1.0
    buffer_shifts = CHARGE * known_h(phases)
    ring_shift = 0.7e-12
    delay = 0.37 * RING_PERIOD
    time = np.arange(0.1 * RING_PERIOD, starts[-1] + 6 * RING_PERIOD, SAMPLE)

    # each kick moves the next buffer edge only, by a pulse one period long
    pulse = ramps(time, centres, buffer_shifts, 1e-12) - ramps(time, centres + RING_PERIOD, buffer_shifts, 1e-12)
    reference = (time, np.sin(2 * math.pi * time / RING_PERIOD),
                 0.9 + 0.9 * np.sin(2 * math.pi * (time - delay) / RING_PERIOD))
    kicked = (time, np.sin(2 * math.pi * (time - ring_shift) / RING_PERIOD),
              0.9 + 0.9 * np.sin(2 * math.pi * (time - delay - ring_shift - pulse) / RING_PERIOD))
    h = jitter.buffer_sensitivity(reference, kicked, starts, DURATION, CHARGE, RING_PERIOD, 0.9, 24)
    expected = jitter.impulse_sensitivity((phases - ring_shift / RING_PERIOD) % 1.0, buffer_shifts, CHARGE, 24)
    assert h == pytest.approx(expected, rel=0.01, abs=0)

    # a kick after the last buffer edge has nothing to read
    with pytest.raises(MeasurementError, match="no buffer output edge"):
        jitter.buffer_sensitivity(reference, kicked, np.append(starts, time[-1] - 1e-12), DURATION, CHARGE,
                                  RING_PERIOD, 0.9, 24)


def test_a_missing_or_wrong_edge_fails():
    starts = ring_starts()
    shifts = np.full(20, 1e-12)
    reference, kicked = ring_runs(starts, shifts)
    edges = jitter.crossings_both(*reference, 0.0)
    moved = jitter.crossings_both(*kicked, 0.0)

    # the kicked run begins on a falling edge
    with pytest.raises(MeasurementError, match="missing or of the other direction"):
        jitter.lasting_shifts(edges, moved[1:], starts, RING_PERIOD, SETTLE)

    # one cycle flattened in the middle of the run
    held = kicked[1].copy()
    held[(kicked[0] > starts[7]) & (kicked[0] < starts[7] + RING_PERIOD)] = -1.0
    with pytest.raises(MeasurementError):
        jitter.ring_sensitivity(reference, (kicked[0], held), starts, DURATION, CHARGE, RING_PERIOD, SETTLE, 24)

    # the run stops before the last kick is read
    stop = kicked[0] < starts[-1] + RING_PERIOD
    with pytest.raises(MeasurementError, match="fewer than two crossings"):
        jitter.ring_sensitivity(reference, (kicked[0][stop], kicked[1][stop]), starts, DURATION, CHARGE,
                                RING_PERIOD, SETTLE, 24)

    garbled = [
        (reference, (kicked[0], kicked[1][:-1]), starts),
        (reference, (kicked[0], np.where(np.arange(kicked[0].size) == 500, np.nan, kicked[1])), starts),
        (reference, kicked, np.where(np.arange(20) == 4, np.nan, starts)),
        (reference, kicked, starts[::-1]),
        (reference, (kicked[0][:3], kicked[1][:3]), starts),
    ]
    for first, second, times in garbled:
        with pytest.raises(MeasurementError):
            jitter.ring_sensitivity(first, second, times, DURATION, CHARGE, RING_PERIOD, SETTLE, 24)


# TIME ERROR

def test_time_error_against_closed_forms():
    f = np.geomspace(10.0, 3e10, 381)
    level = 1e-20
    low, high = f[0], f[-1]
    assert jitter.time_error(f, level / f ** 2) == pytest.approx(math.sqrt(level * (1 / low - 1 / high)), rel=1e-9,
                                                                  abs=0)
    assert jitter.time_error(f, level / f) == pytest.approx(math.sqrt(level * math.log(high / low)), rel=1e-9,
                                                             abs=0)
    assert jitter.time_error(f, np.full(f.size, level)) == pytest.approx(math.sqrt(level * (high - low)), rel=1e-9,
                                                                          abs=0)

    # three decades at f^-2, falling linearly to zero over the grid step at either end
    band = (f >= f[120]) & (f <= f[240])
    ends = level / f[120] ** 2 * (f[120] - f[119]) / 2 + level / f[240] ** 2 * (f[241] - f[240]) / 2
    expected = math.sqrt(level * (1 / f[120] - 1 / f[240]) + ends)
    assert jitter.time_error(f, np.where(band, level / f ** 2, 0.0)) == pytest.approx(expected, rel=1e-9, abs=0)

    for arguments in ((f, level / f[:-1] ** 2), (f[::-1], level / f ** 2), (f, np.zeros(f.size)),
                      (f, -level / f ** 2), (f, np.where(f > 1e6, np.nan, level / f ** 2))):
        with pytest.raises(MeasurementError):
            jitter.time_error(*arguments)


# GARBLED INPUT

def kicks(count=32):
    phases = np.arange(count) / count
    return phases, known_h(phases) * 1e-15, 1e-15


@pytest.mark.parametrize("garble", [
    lambda p, s, q: (p[:19], s[:19], q),
    lambda p, s, q: (p, np.where(np.arange(p.size) == 3, np.nan, s), q),
    lambda p, s, q: (p, s[:-1], q),
    lambda p, s, q: (p, s, np.full(p.size - 1, q)),
    lambda p, s, q: (p, s, 0.0),
    lambda p, s, q: (p[(p < 0.4) | (p > 0.7)], s[(p < 0.4) | (p > 0.7)], q),
    lambda p, s, q: (p + 0.5, s, q),
    lambda p, s, q: ([], [], q),
])
def test_garbled_kicks_raise(garble):
    with pytest.raises(MeasurementError):
        jitter.impulse_sensitivity(*garble(*kicks()))


def test_garbled_rates_raise():
    h = known_h(np.arange(64) / 64)
    for arguments in ((h, h[:-1], 1e-24), (0, h, -1e-24), (0, h, np.full(63, 1e-24)), (0, 0, 1e-24),
                      (1.0, h, 1e-24), (0, np.where(h > 0, h, np.nan), 1e-24)):
        with pytest.raises(MeasurementError):
            jitter.white_rate(*arguments)
        with pytest.raises(MeasurementError):
            jitter.flicker_rate(*arguments)


def test_garbled_spectra_raise(parameters):
    sx = jitter.time_psd(jitter.Source("ring", c=C), GRID)
    short = np.geomspace(1e3, 0.9 / PERIOD, 300)
    cases = [
        (short, jitter.time_psd(jitter.Source("ring", c=C), short), PERIOD),
        (GRID, sx[:-1], PERIOD),
        (GRID, np.where(np.arange(GRID.size) == 9, np.nan, sx), PERIOD),
        (GRID, -sx, PERIOD),
        (GRID[::-1], sx[::-1], PERIOD),
        (GRID, sx, 0.0),
        (GRID, sx + 1e-32, PERIOD),                 # a flat floor above the grid
    ]
    for arguments in cases:
        with pytest.raises(MeasurementError):
            jitter.period_jitter(*arguments)
    with pytest.raises(MeasurementError, match="bandwidth"):
        jitter.period_jitter(GRID, sx, PERIOD, bandwidth=5e3)

    point = tracking(parameters)
    high = np.geomspace(1e5, 20 / PERIOD, 600)
    with pytest.raises(MeasurementError, match="bandwidth"):
        jitter.figures([jitter.Source("ring", c=C)], high, PERIOD, jitter.loop_shaping(high, parameters, point))
    for sources in ([], [jitter.Source("ring", c=C), jitter.Source("ring", c=C)], [jitter.Source("ring")],
                    [jitter.Source("ring", c=-C)], [jitter.Source("ring", c=math.nan)],
                    [jitter.Source("total", c=C)], [jitter.Source("control", c=C, gain=0.3)],
                    [jitter.Source("control", c=C, control_white=lambda f: 1e-15 * np.ones_like(f))],
                    [jitter.Source("control", gain=0.3, control_flicker=lambda f: np.full(3, 1e-15))],
                    [jitter.Source("control", gain=0.3, control_white=lambda f: np.full_like(f, -1e-15))],
                    [jitter.Source("control", gain=0.3, control_white=1e-15)]):
        with pytest.raises(MeasurementError):
            jitter.figures(sources, GRID, PERIOD)
    for figures in ({}, {"400 MHz": math.nan}, {"400 MHz": -1e-12}):
        with pytest.raises(MeasurementError):
            jitter.worst(figures)
