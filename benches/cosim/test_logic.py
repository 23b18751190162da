import json
import math
import os
import time

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge

from karvel.core import Core
from karvel.parameters import Parameters

from .loop import (CLEAR_LOST, CODES, CONSTANTS, CONTROL, DEEP, ENABLE, LOCK_COUNTS, MODULATION_COUNTS, OUTPUT,
                   OVERRIDE, PUMP_COUNTS, RATIO, SLEW, SPREAD, STATES, STATUS, TIMING, Loop, output_ports)
from .scenarios import (COLD_LIMIT, TRIANGLE, cold_start, first, registers, relock, segments,
                        settle_in_tracking, states_seen, step_phase)

COLD_START_LIMIT_US = 20.0     # the specification's cold start
RELOCK_LIMIT_US = 8.0          # the specification's relock
FREQUENCY_TOLERANCE = 1e-3     # mean over a lock window, in tracking
CENTRE_TOLERANCE = 0.015       # lock point from mid-control after band and trim search, as a share
SLEW_TOLERANCE = 0.0025        # frequency error as acquisition starts, one leg cycle and a count
DEFAULT_PUMP = 16
RAMP_PERIODS = 16
USABLE_MARGIN = 0.5            # usable control range inside each rail, V


# CHECKS

class Checks:
    """Failed checks are counted and kept with their detail; figures go beside them."""

    def __init__(self, name):
        self.name = name
        self.failures = []
        self.passed = 0
        self.figures = {}

    def expect(self, condition, what, detail=""):
        if condition:
            self.passed += 1
        else:
            self.failures.append(f"{what}: {detail}" if detail else what)
            cocotb.log.error("check failed in %s: %s %s", self.name, what, detail)

    def save(self):
        path = os.environ.get("KARVEL_RESULTS")
        if not path:
            raise RuntimeError("KARVEL_RESULTS is not set")
        results = json.loads(open(path).read()) if os.path.exists(path) and os.path.getsize(path) else {}
        results[self.name] = {"failures": self.failures, "passed": self.passed, "figures": self.figures}
        with open(path, "w") as handle:
            json.dump(results, handle, indent=1, default=float)


def parameters():
    path = os.environ.get("KARVEL_PARAMETERS")
    if not path:
        raise RuntimeError("KARVEL_PARAMETERS is not set")
    return Parameters.load(path)


def invariants(checks, loop, label):
    """Rules that hold in every run: no output clock before the lock flag, and the modulation pump
    only in tracking."""
    record = loop.record
    early = [i for i in range(1, len(record.time)) if record.output_enable[i] and not record.lock[i - 1]]
    checks.expect(not early, f"{label}: output enable only after the lock flag", f"cycles {early[:5]}")
    flag = first(record.lock)
    clock = first(record.output_clock)
    checks.expect(clock is None or (flag is not None and clock > flag),
                  f"{label}: no output clock before the first lock flag", f"clock {clock}, flag {flag}")
    track = STATES.index("track")
    stray = [i for i in range(len(record.time)) if record.modulation_enable[i] and record.state[i] != track]
    checks.expect(not stray, f"{label}: modulation pump only in tracking", f"cycles {stray[:5]}")
    checks.expect(not loop.errors, f"{label}: every pin within the model's range", str(loop.errors[:3]))


def acquisition_error(loop, target, band, trim):
    """Frequency error as acquisition starts, after the slew, as a share. The control node is still
    following C1 there, so the frequency is taken where C1 and the buffer's offset put it."""
    index = first(loop.record.state, 0, lambda value: value == STATES.index("acquire"))
    if index is None:
        return math.nan
    buffer = loop.parameters.buffer
    integral = loop.record.integral[index]
    control = integral + float(np.interp(integral, buffer["voltage"], buffer["offset"]))
    return loop.core.oscillator(band, trim, control) / target - 1


def mean_frequency(loop, cycles=64):
    values = loop.record.frequency[-cycles:]
    return sum(values) / len(values)


async def watch_falling(dut, checks):
    """fire and the modulation pump's pins may change only on the reference's falling edge."""
    names = ["fire", "modulation_enable", "modulation_raise", "chop", "modulation_code"]

    async def watch(name):
        handle = getattr(dut, name)
        while True:
            await handle.value_change
            await ReadOnly()
            if str(dut.rst_n.value) == "1":
                checks.expect(int(dut.clk.value) == 0, f"{name} changes on the falling edge")

    for name in names:
        cocotb.start_soon(watch(name))


def cpu_figure(checks, started):
    checks.figures["cpu_s"] = time.process_time() - started


# RESET

@cocotb.test()
async def reset_outputs(dut):
    checks = Checks("reset_outputs")
    names = output_ports()
    cocotb.start_soon(Clock(dut.clk, 20, unit="ns").start())
    for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "ready", "count"):
        getattr(dut, name).value = 0
    dut.reset_n.value = 0
    unknown = set()

    async def look():
        await ReadOnly()
        for name in names:
            if not getattr(dut, name).value.is_resolvable:
                unknown.add(name)

    await ClockCycles(dut.clk, 3)
    await look()
    await FallingEdge(dut.clk)
    dut.reset_n.value = 1
    for _ in range(8):
        await RisingEdge(dut.clk)
        await look()
    checks.figures["unknown_outputs"] = len(unknown)
    checks.figures["outputs_checked"] = len(names)
    checks.expect(not unknown, "every output known after reset", ", ".join(sorted(unknown)))
    checks.save()


# COLD START

@cocotb.test()
async def cold_start_every_ratio(dut):
    checks = Checks("cold_start_every_ratio")
    started = time.process_time()
    await watch_falling(dut, checks)
    loop = Loop(dut, parameters())
    times = {}
    for ratio in range(8, 17):
        result = await cold_start(loop, ratio)
        label = f"N = {ratio}"
        times[ratio] = result["lock_us"]
        checks.figures[f"n{ratio}"] = {key: result[key] for key in
                                       ("lock_us", "band", "trim", "pump_code", "modulation_code", "slew",
                                        "pump_count_up", "pump_count_down", "modulation_count_high",
                                        "modulation_count_low", "search_count")}
        checks.expect(result["locked"], f"{label}: lock flag")
        checks.expect(result["lock_us"] <= COLD_START_LIMIT_US, f"{label}: cold start within 20 us",
                      f"{result['lock_us']:.2f} us")
        checks.expect(not result["failed"], f"{label}: calibration succeeds", f"cause {result['cause']}")
        checks.expect(result["states"][:3] == ["bias", "search", "pump_up"],
                      f"{label}: bias, search and window P in order", str(result["states"]))
        start = acquisition_error(loop, result["target_hz"], result["band"], result["trim"])
        checks.figures[f"n{ratio}"]["acquire_start_error"] = start
        checks.expect(abs(start) <= SLEW_TOLERANCE, f"{label}: slew leaves acquisition near the target",
                      f"{start:+.3%}")

        waited = await settle_in_tracking(loop)
        checks.expect(waited is not None, f"{label}: tracking follows the lock flag")
        checks.figures[f"n{ratio}"]["step_phase_ps"] = step_phase(loop.record) * 1e12
        await loop.cycles_pass(200)
        error = mean_frequency(loop) / result["target_hz"] - 1
        checks.expect(abs(error) <= FREQUENCY_TOLERANCE, f"{label}: frequency in tracking", f"{error:+.2e}")

        # fire once in 16 cycles in tracking, never elsewhere
        record = loop.record
        track = STATES.index("track")
        fired = [i for i in range(len(record.time)) if record.fire[i]]
        checks.expect(all(record.state[i] == track for i in fired), f"{label}: fire only in tracking")
        spacing = set(np.diff(fired)) if len(fired) > 1 else set()
        checks.expect(len(fired) >= 10 and spacing == {16}, f"{label}: fire one cycle in 16",
                      f"{len(fired)} pulses, spacing {sorted(spacing)}")
        invariants(checks, loop, label)
    checks.figures["lock_us"] = times
    checks.figures["cold_start_worst_us"] = max(times.values())
    cpu_figure(checks, started)
    checks.save()


@cocotb.test()
async def count_gate_delay(dut):
    """The prescaler gate's delay swept over one ring period at the lowest and highest N."""
    checks = Checks("count_gate_delay")
    started = time.process_time()
    base = parameters()
    loop = Loop(dut, base)
    steps = 4
    for ratio in (8, 16):
        ring_period = 20e-9 / ratio
        reference = None
        for step in range(steps):
            varied = Parameters.from_dict(base.to_dict())
            varied.count_gate_delay = base.count_gate_delay + step * ring_period / steps
            result = await cold_start(loop, ratio, core=Core(varied))
            label = f"N = {ratio}, gate delay {varied.count_gate_delay * 1e9:.3f} ns"
            checks.expect(result["locked"] and result["lock_us"] <= COLD_START_LIMIT_US, f"{label}: lock in time",
                          f"{result['lock_us']:.2f} us")
            checks.expect(not result["failed"], f"{label}: calibration succeeds")
            pump = result["pump_count_up"] - result["pump_count_down"]
            modulation = result["modulation_count_high"] - result["modulation_count_low"]
            if reference is None:
                reference = (pump, modulation)
            checks.expect(abs(pump - reference[0]) <= 2 and abs(modulation - reference[1]) <= 2,
                          f"{label}: window differences within 2 counts of the first delay",
                          f"P {pump} against {reference[0]}, B {modulation} against {reference[1]}")
            checks.figures[f"n{ratio}_step{step}"] = {"lock_us": result["lock_us"], "delta_p": pump,
                                                      "delta_b": modulation}
    cpu_figure(checks, started)
    checks.save()


@cocotb.test()
async def band_edge(dut):
    """Targets at the top and bottom of a band's usable control range: the search must keep the band
    and trim that put the lock point nearest mid-control."""
    checks = Checks("band_edge")
    started = time.process_time()
    base = parameters()
    probe = Core(base)
    ratio = 12
    middle = base.vdd / 2
    loop = Loop(dut, base)
    for band, control in ((8, base.vdd - USABLE_MARGIN), (8, USABLE_MARGIN)):
        target = probe.oscillator(band, 4, control)
        result = await cold_start(loop, ratio, reference_period=ratio / target)
        label = f"band {band} at {control:.2f} V ({target / 1e6:.1f} MHz)"
        checks.expect(result["locked"] and result["lock_us"] <= COLD_START_LIMIT_US, f"{label}: lock in time",
                      f"{result['lock_us']:.2f} us")
        checks.expect(not result["failed"], f"{label}: calibration succeeds")
        nearest = sorted(range(16), key=lambda b: abs(probe.oscillator(b, 4, middle) / target - 1))
        gap = abs(probe.oscillator(nearest[1], 4, middle) / target - 1) - \
            abs(probe.oscillator(nearest[0], 4, middle) / target - 1)
        checks.expect(result["band"] == nearest[0] or gap < 0.01, f"{label}: nearer band kept",
                      f"band {result['band']}, nearest {nearest[0]}")
        chosen = probe.oscillator(result["band"], result["trim"], middle) / target - 1
        best = min(abs(probe.oscillator(b, t, middle) / target - 1) for b in range(16) for t in range(8))
        checks.expect(abs(chosen) <= CENTRE_TOLERANCE, f"{label}: lock point near mid-control",
                      f"band {result['band']} trim {result['trim']} puts mid-control {chosen:+.2%} off")
        checks.expect(abs(chosen) <= best + 0.009, f"{label}: search within a count of the best code",
                      f"{chosen:+.2%} against {best:.2%}")
        waited = await settle_in_tracking(loop)
        checks.expect(waited is not None, f"{label}: tracking")
        await loop.cycles_pass(200)
        control_lock = sum(loop.record.control[-64:]) / 64
        checks.expect(USABLE_MARGIN + 0.16 <= control_lock <= base.vdd - USABLE_MARGIN - 0.16,
                      f"{label}: lock point leaves room for windows P and B", f"{control_lock:.3f} V")
        checks.figures[label] = {"band": result["band"], "trim": result["trim"], "centre_error": chosen,
                                 "control": control_lock, "lock_us": result["lock_us"]}
        invariants(checks, loop, label)
    cpu_figure(checks, started)
    checks.save()


# CALIBRATION THAT CANNOT SUCCEED

async def expect_failure(checks, loop, label, ratio, cause, reference_period=None, core=None):
    result = await cold_start(loop, ratio, reference_period=reference_period, core=core, limit=COLD_LIMIT)
    if not result["failed"]:
        await loop.cycles_pass(200)
        result.update(await registers(loop))
    checks.expect(result["failed"], f"{label}: calibration failure flagged")
    checks.expect(result["cause"] == cause, f"{label}: failure cause", f"{result['cause']} against {cause}")
    checks.expect(loop.state_name() == "fail", f"{label}: left in acquisition on default codes",
                  loop.state_name())
    pins = loop.pins()
    checks.expect(pins.acquire and pins.pfd_enable and not pins.divider_reset,
                  f"{label}: PFD and pumps at acquisition")
    checks.expect(pins.pump_code == DEFAULT_PUMP, f"{label}: default pump code", str(pins.pump_code))
    await loop.cycles_pass(300)
    checks.expect("track" not in states_seen(loop.record), f"{label}: no step to tracking")
    invariants(checks, loop, label)
    checks.figures[label] = {"cause": result["cause"], "states": result["states"]}


@cocotb.test()
async def calibration_fails(dut):
    checks = Checks("calibration_fails")
    started = time.process_time()
    base = parameters()
    loop = Loop(dut, base)

    # No band brackets the target, above the top band and below the bottom one. The targets lie a fifth
    # beyond what the ring reaches at the rails, so the loop cannot lock on a rail either.
    probe = Core(base)
    above = 1.2 * probe.oscillator(15, 7, base.vdd)
    below = 0.8 * probe.oscillator(0, 0, 0.0)
    await expect_failure(checks, loop, "target above every band", 16, 1, reference_period=16 / above)
    await expect_failure(checks, loop, "target below every band", 8, 1, reference_period=8 / below)
    checks.expect(not loop.locked(), "no lock flag with no band")

    # A dead calibration leg leaves window B's difference near zero
    dead = Parameters.from_dict(base.to_dict())
    dead.calibration["up"] = [0.0 for _ in dead.calibration["up"]]
    dead.calibration["down"] = [0.0 for _ in dead.calibration["down"]]
    await expect_failure(checks, loop, "calibration leg off", 12, 3, core=Core(dead))

    # A weak proportional pump in acquisition, forced currents included, leaves window P's difference
    # under its range
    weak = Parameters.from_dict(base.to_dict())
    scaled = [name for name in weak.pumps if name.startswith("proportional_") and "track" not in name]
    checks.expect(len(scaled) >= 2, "proportional pump tables found", str(scaled))
    for name in scaled:
        weak.pumps[name] = [[0.2 * value for value in row] for row in weak.pumps[name]]
    await expect_failure(checks, loop, "proportional pump at a fifth", 12, 2, core=Core(weak))
    cpu_figure(checks, started)
    checks.save()


# LOSS OF LOCK, STANDBY AND A WRITE OF N

@cocotb.test()
async def loss_of_lock(dut):
    checks = Checks("loss_of_lock")
    started = time.process_time()
    loop = Loop(dut, parameters())
    result = await cold_start(loop, 16)
    checks.expect(result["locked"], "lock before the step")
    await settle_in_tracking(loop)
    await loop.cycles_pass(300)
    status = await loop.status()
    checks.expect(not status["lost"], "no loss of lock in steady tracking")

    # A 2% step of the reference frequency is beyond what tracking can follow within a window
    mark = len(loop.record.time)
    loop.core.reference_period = 20e-9 / 1.02
    target = 16 / loop.core.reference_period
    await loop.until(lambda: not loop.locked(), 400)
    drop = first(loop.record.lock, mark, lambda value: not value)
    checks.expect(drop is not None, "lock flag drops after the step")
    status = await loop.status()
    checks.expect(status["lost"], "sticky loss of lock set")
    gated = [i for i in range((drop or mark) + 1, len(loop.record.time))
             if loop.record.output_enable[i] and not loop.record.lock[i - 1]]
    checks.expect(not gated, "output enable follows the lock flag down")

    waited = await loop.until(loop.locked, COLD_LIMIT)
    checks.expect(waited is not None, "relock after the rerun")
    after = states_seen(loop.record, mark)
    checks.expect(after[:3] == ["track", "bias", "search"], "cold sequence rerun", str(after))
    await settle_in_tracking(loop)
    await loop.cycles_pass(200)
    error = mean_frequency(loop) / target - 1
    checks.expect(abs(error) <= FREQUENCY_TOLERANCE, "frequency at the new target", f"{error:+.2e}")
    status = await loop.status()
    checks.expect(status["lost"], "loss of lock stays sticky after relock")
    await loop.write(CONTROL, ENABLE | OUTPUT | CLEAR_LOST)
    status = await loop.status()
    checks.expect(not status["lost"] and status["lock"], "sticky bit cleared by CONTROL bit 8, lock kept")
    invariants(checks, loop, "loss of lock")
    cpu_figure(checks, started)
    checks.save()


@cocotb.test()
async def standby_relock(dut):
    checks = Checks("standby_relock")
    started = time.process_time()
    base = parameters()
    loop = Loop(dut, base)
    cases = (("short standby", 10e-6, base, 0), ("one second at 125 C leakage", 1.0, base.hot(), 0),
             ("lock point two trim codes off", 10e-6, base, 2))
    for label, standby, source, offset in cases:
        result = await cold_start(loop, 12, core=Core(source))
        checks.expect(result["locked"], f"{label}: lock before standby")
        if offset:
            # A trim held away from the search's choice gives the replay a long slew to store
            trim = result["trim"] - offset if result["trim"] >= offset else result["trim"] + offset
            await loop.write(OVERRIDE, result["band"] | trim << 4 | 1 << 28)
            await loop.write(RATIO, 12)
            await loop.cycles_pass(3)
            await loop.until(loop.locked, COLD_LIMIT)
        await settle_in_tracking(loop)
        await loop.cycles_pass(100)
        outcome = await relock(loop, standby)
        before = outcome["before"]
        record = loop.record
        standby_index = STATES.index("standby")
        held = [i for i in range(len(record.time)) if record.state[i] == standby_index]
        checks.expect(held and not any(record.enable[i] or record.lock[i] or record.output_enable[i]
                                       for i in held[1:]), f"{label}: core, lock and output off in standby")
        checks.expect(outcome["locked"], f"{label}: lock flag after standby")
        checks.expect(outcome["relock_us"] <= RELOCK_LIMIT_US, f"{label}: relock within 8 us",
                      f"{outcome['relock_us']:.2f} us")
        for key in ("band", "trim", "pump_code", "modulation_code"):
            checks.expect(outcome[key] == before[key], f"{label}: {key} kept", f"{before[key]} to {outcome[key]}")
        expected = ["relock_preset", "relock_replay", "relock_count", "relock_trim", "acquire"]
        checks.expect(outcome["states"][:5] == expected, f"{label}: relock sequence", str(outcome["states"]))

        # the stored slew is replayed in full, so the trim after the count stays small
        exit_index = held[-1] + 1 if held else 0
        trim_index = first(record.state, exit_index, lambda value: value == STATES.index("relock_trim"))
        direction = 1 if before["slew"] > 0 else -1
        replayed = sum(1 for value in record.calibrate[exit_index:trim_index or exit_index] if value == direction)
        checks.expect(replayed == abs(before["slew"]), f"{label}: stored slew replayed",
                      f"{replayed} cycles against {before['slew']}")
        checks.expect(abs(outcome["slew"] - before["slew"]) <= 3, f"{label}: small trim after the replay",
                      f"{before['slew']} to {outcome['slew']}")
        if offset:
            checks.expect(abs(before["slew"]) >= 8, f"{label}: long slew stored", str(before["slew"]))
        if standby > 1e-3:
            rail = min(outcome["integral_at_exit"], base.vdd - outcome["integral_at_exit"])
            checks.expect(rail < 0.25, f"{label}: C1 near a rail at exit", f"{outcome['integral_at_exit']:.3f} V")
        waited = await settle_in_tracking(loop)
        checks.expect(waited is not None, f"{label}: tracking after relock")
        await loop.cycles_pass(200)
        error = mean_frequency(loop) / (12 / 20e-9) - 1
        checks.expect(abs(error) <= FREQUENCY_TOLERANCE, f"{label}: frequency after relock", f"{error:+.2e}")
        # The release puts the calibrated trim back at once, a step of two trim codes, so it waits
        # until the frequency has been read.
        if offset:
            await loop.write(OVERRIDE, 0)
        checks.figures[label] = {"relock_us": outcome["relock_us"], "integral_at_exit": outcome["integral_at_exit"],
                                 "slew_before": before["slew"], "slew_after": outcome["slew"]}
        invariants(checks, loop, label)
    cpu_figure(checks, started)
    checks.save()


@cocotb.test()
async def ratio_write(dut):
    checks = Checks("ratio_write")
    started = time.process_time()
    loop = Loop(dut, parameters())
    await cold_start(loop, 16)
    await settle_in_tracking(loop)
    await loop.cycles_pass(100)
    mark = len(loop.record.time)
    await loop.write(RATIO, 12)
    await loop.cycles_pass(3)
    checks.expect(not loop.locked(), "lock flag drops at the write")
    checks.expect(not loop.pins().output_enable, "output clock gated at the write")
    waited = await loop.until(loop.locked, COLD_LIMIT)
    checks.expect(waited is not None, "lock at the new N")
    after = states_seen(loop.record, mark)
    checks.expect(after[:3] == ["track", "bias", "search"], "cold sequence rerun", str(after))
    await settle_in_tracking(loop)
    await loop.cycles_pass(200)
    error = mean_frequency(loop) / (12 / 20e-9) - 1
    checks.expect(abs(error) <= FREQUENCY_TOLERANCE, "frequency at the new N", f"{error:+.2e}")
    status = await loop.status()
    checks.expect(not status["lost"], "a write of N is not a loss of lock")
    invariants(checks, loop, "write of N")
    cpu_figure(checks, started)
    checks.save()


# SPREAD

def check_triangle(checks, loop, start, label):
    """Segments, crossings, chop and the amplitude ramp of one enable, depth change or disable."""
    record = loop.record
    enable = record.modulation_enable
    on = first(enable, start)
    if on is None:
        checks.expect(False, f"{label}: modulation pump runs")
        return start, None, []
    off = first(enable, on, lambda value: not value)
    stop = off if off is not None else len(record.time)
    runs = segments(record.modulation_raise, on, stop)
    checks.expect(runs[0] == (True, 128), f"{label}: first segment rises for 128 cycles", str(runs[:2]))
    inner = runs[1:-1]
    checks.expect(all(length == 256 for _, length in inner), f"{label}: inner segments of 256 cycles",
                  str(sorted({length for _, length in inner})))
    if off is not None:
        checks.expect(runs[-1] == (True, 128), f"{label}: last segment rises for 128 cycles", str(runs[-2:]))

    # code changes only where the triangle rises through its centre, once a period
    changes = [i for i in range(on + 1, stop) if record.modulation_code[i] != record.modulation_code[i - 1]]
    misplaced = [i for i in changes if (i - on) % TRIANGLE != 0]
    checks.expect(not misplaced, f"{label}: amplitude changes only at the centre", f"cycles {misplaced[:5]}")

    # chop flips at the start of every period
    flips = [i for i in range(on + 1, stop) if record.chop[i] != record.chop[i - 1]]
    periods = [i for i in range(on + TRIANGLE, stop, TRIANGLE)]
    checks.expect(flips == periods, f"{label}: chop flips once a period", f"{len(flips)} flips, {len(periods)} periods")
    return on, off, changes


@cocotb.test()
async def spread_ramp(dut):
    checks = Checks("spread_ramp")
    started = time.process_time()
    loop = Loop(dut, parameters())
    result = await cold_start(loop, 16)
    await settle_in_tracking(loop)
    await loop.cycles_pass(100)
    full = result["modulation_code"]
    target = result["target_hz"]
    record = loop.record

    # enable at +-0.5%
    start = len(record.time)
    await loop.write(CONTROL, ENABLE | OUTPUT | SPREAD | DEEP)
    await loop.cycles_pass(TRIANGLE * (RAMP_PERIODS + 3) + 64)
    on, _, changes = check_triangle(checks, loop, start, "enable")
    checks.expect(len(changes) == RAMP_PERIODS - 1, "enable: amplitude in 16 steps, one a period",
                  f"{len(changes) + 1} steps")
    checks.expect(record.modulation_code[-1] == full, "enable: full code reached",
                  f"{record.modulation_code[-1]} against {full}")
    window = np.convolve(record.frequency[-2 * TRIANGLE:], np.ones(16) / 16, mode="valid")
    depth = (window.max() - window.min()) / target
    checks.figures["deep_peak_to_peak"] = depth
    checks.expect(0.007 <= depth <= 0.013, "enable: frequency swings about 1% peak to peak", f"{depth:.4%}")

    # depth to +-0.25%
    mark = len(record.time)
    await loop.write(CONTROL, ENABLE | OUTPUT | SPREAD)
    await loop.cycles_pass(TRIANGLE * (RAMP_PERIODS + 3))
    changes = [i for i in range(mark + 1, len(record.time)) if record.modulation_code[i] != record.modulation_code[i - 1]]
    checks.expect(all((i - on) % TRIANGLE == 0 for i in changes), "depth: amplitude changes only at the centre")
    checks.expect(len(changes) == RAMP_PERIODS, "depth: amplitude in 16 steps", f"{len(changes)} steps")
    half = full * 16 // 32
    checks.expect(record.modulation_code[-1] == half, "depth: half code reached",
                  f"{record.modulation_code[-1]} against {half}")
    window = np.convolve(record.frequency[-2 * TRIANGLE:], np.ones(16) / 16, mode="valid")
    shallow = (window.max() - window.min()) / target
    checks.figures["shallow_peak_to_peak"] = shallow
    checks.expect(0.0035 <= shallow <= 0.0065, "depth: frequency swings about 0.5% peak to peak", f"{shallow:.4%}")

    # disable
    mark = len(record.time)
    await loop.write(CONTROL, ENABLE | OUTPUT)
    await loop.cycles_pass(TRIANGLE * (RAMP_PERIODS + 2))
    _, off, _ = check_triangle(checks, loop, on, "whole run")
    checks.expect(off is not None, "disable: modulation pump stops")
    if off is not None:
        changes = [i for i in range(mark + 1, off) if record.modulation_code[i] != record.modulation_code[i - 1]]
        checks.expect(len(changes) == RAMP_PERIODS - 1, "disable: amplitude in 16 steps", f"{len(changes) + 1} steps")
    status = await loop.status()
    checks.expect(status["lock"] and not status["lost"], "lock held through the spread changes")
    invariants(checks, loop, "spread")
    cpu_figure(checks, started)
    checks.save()


# REGISTERS

@cocotb.test()
async def bad_accesses(dut):
    checks = Checks("bad_accesses")
    started = time.process_time()
    loop = Loop(dut, parameters())
    await cold_start(loop, 16)
    await settle_in_tracking(loop)
    mapped = [CONTROL, RATIO, STATUS, CODES, OVERRIDE, TIMING, CONSTANTS, PUMP_COUNTS, MODULATION_COUNTS,
              LOCK_COUNTS, SLEW]
    steady = [CONTROL, RATIO, CODES, OVERRIDE, TIMING, CONSTANTS, PUMP_COUNTS, MODULATION_COUNTS, SLEW]
    before = {address: (await loop.read(address))[0] for address in steady}
    for address in mapped:
        _, error = await loop.read(address)
        checks.expect(not error, f"read of 0x{address:02x} accepted")
    mark = len(loop.record.time)

    for address in (0x2C, 0x30, 0x80, 0xFC, 0x01, 0x06):
        value, error = await loop.read(address)
        checks.expect(error and value == 0, f"read of unmapped 0x{address:02x} errors", f"{error} {value:#x}")
        error = await loop.write(address, 0xFFFFFFFF)
        checks.expect(error, f"write to unmapped 0x{address:02x} errors")
    for address in (STATUS, CODES, PUMP_COUNTS, MODULATION_COUNTS, LOCK_COUNTS, SLEW):
        error = await loop.write(address, 0xFFFFFFFF)
        checks.expect(error, f"write to read-only 0x{address:02x} errors")
    for value in (0x110, 0, 31, 17, 7):
        error = await loop.write(RATIO, value)
        checks.expect(error, f"write of N = {value:#x} errors")

    after = {address: (await loop.read(address))[0] for address in steady}
    changed = [f"0x{address:02x}" for address in steady if before[address] != after[address]]
    checks.expect(not changed, "erroring accesses change nothing", ", ".join(changed))
    checks.expect(states_seen(loop.record, mark) == ["track"], "no rerun from erroring accesses",
                  str(states_seen(loop.record, mark)))

    # good writes read back and raise no error
    for address, value in ((TIMING, before[TIMING]), (CONSTANTS, before[CONSTANTS]),
                           (OVERRIDE, before[OVERRIDE] ^ 0x00FF1F7F)):
        error = await loop.write(address, value)
        readback, _ = await loop.read(address)
        checks.expect(not error and readback == value, f"write to 0x{address:02x} reads back",
                      f"{readback:#x} against {value:#x}")
    await loop.write(OVERRIDE, before[OVERRIDE])
    status = await loop.status()
    checks.expect(status["lock"] and status["state"] == "track", "loop undisturbed by register traffic", str(status))
    invariants(checks, loop, "register traffic")
    cpu_figure(checks, started)
    checks.save()


@cocotb.test()
async def overrides(dut):
    checks = Checks("overrides")
    started = time.process_time()
    loop = Loop(dut, parameters())
    calibrated = await cold_start(loop, 10)
    await settle_in_tracking(loop)
    manual = {"band": calibrated["band"], "trim": calibrated["trim"], "pump_code": 11, "modulation_code": 99}
    word = (manual["band"] | manual["trim"] << 4 | manual["pump_code"] << 8 | manual["modulation_code"] << 16
            | 1 << 28 | 1 << 29 | 1 << 30)
    await loop.write(OVERRIDE, word)
    mark = len(loop.record.time)
    await loop.write(RATIO, 10)
    await loop.cycles_pass(3)
    checks.expect(not loop.locked(), "a write of N drops the lock flag")
    waited = await loop.until(loop.locked, COLD_LIMIT)
    checks.expect(waited is not None, "lock with manual codes")
    seen = states_seen(loop.record, mark)
    checks.expect("search" not in seen and "pump_up" in seen, "band and trim override skips the search", str(seen))
    codes = await loop.codes()
    for key, value in manual.items():
        checks.expect(codes[key] == value, f"{key} override in use", f"{codes[key]} against {value}")
    pins = loop.pins()
    checks.expect(pins.band == manual["band"] and pins.trim == manual["trim"] and pins.pump_code == manual["pump_code"],
                  "overrides reach the pins")
    await loop.write(OVERRIDE, 0)
    codes = await loop.codes()
    checks.expect(abs(codes["pump_code"] - calibrated["pump_code"]) <= 1
                  and abs(codes["modulation_code"] - calibrated["modulation_code"]) <= 2,
                  "calibrated codes back when the override is released", f"{codes} against {calibrated}")
    invariants(checks, loop, "overrides")
    cpu_figure(checks, started)
    checks.save()
