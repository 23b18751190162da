import json
import os

import cocotb
import numpy as np

from karvel.core import Core
from karvel.parameters import Parameters

from .loop import STATES, Loop
from .scenarios import (TRIANGLE, cold_start, registers, relock, settle_in_tracking, spread, spread_settings,
                        step_phase)

TRACE = ("time", "cycles", "frequency", "control", "integral", "phase_error", "lock", "state",
         "modulation_raise", "modulation_code", "modulation_enable")


def job():
    text = os.environ.get("KARVEL_JOB")
    if not text:
        raise RuntimeError("KARVEL_JOB is not set")
    return json.loads(text)


def save(results):
    with open(os.environ["KARVEL_RESULTS"], "w") as handle:
        json.dump(results, handle, indent=1, default=float)


def load(task):
    parameters = Parameters.load(task["parameters"])
    if task.get("count_gate_delay") is not None:
        parameters.count_gate_delay = task["count_gate_delay"]
    return parameters.hot() if task.get("hot") else parameters


def core_from(path, hot=False):
    parameters = Parameters.load(path)
    return Core(parameters.hot() if hot else parameters)


def lock_point(loop, cycles=64):
    values = loop.record.control[-cycles:]
    return sum(values) / len(values)


async def cold_case(loop, case, core=None, override=None):
    outcome = await cold_start(loop, case["ratio"], reference_period=case.get("reference_period"), core=core,
                               override=override)
    outcome["tracking"] = outcome["locked"] and await settle_in_tracking(loop) is not None
    outcome["step_phase_ps"] = step_phase(loop.record) * 1e12
    if outcome["tracking"]:
        await loop.cycles_pass(64)
        outcome["control_at_lock"] = lock_point(loop)
    outcome["pin_errors"] = [message for _, message in loop.errors]
    return outcome


async def spread_case(loop, case, outcome, name):
    """Spread at each depth from tracking; each span of the record goes to its own .npz."""
    if not outcome["tracking"]:
        return
    spans = await spread_settings(loop, case["depths"], case["periods"])
    record = loop.record
    outcome["spreads"] = []
    track = STATES.index("track")
    for deep, (start, stop) in zip(case["depths"], spans):
        path = case["trace"].format(name=name, depth="deep" if deep else "shallow")
        np.savez(path, **{key: np.asarray(getattr(record, key)[start:stop + 1]) for key in TRACE})
        held = all(record.lock[start:stop + 1]) and all(value == track for value in record.state[start:stop + 1])
        outcome["spreads"].append({"deep": deep, "trace": path, "held": held})
    outcome.update({"after_" + key: value for key, value in (await registers(loop)).items()})


async def edge_case(loop, case):
    """Cold starts at each target; the one whose lock point lies furthest towards the case's side is
    started again and left in tracking."""
    tried = []
    for target in case["targets"]:
        outcome = await cold_case(loop, dict(case, reference_period=case["ratio"] / target))
        if outcome["tracking"]:
            tried.append({"target_hz": target, "control": outcome["control_at_lock"], "band": outcome["band"],
                          "trim": outcome["trim"]})
    if not tried:
        return {"locked": False, "tracking": False, "ratio": case["ratio"], "tried": tried}
    sign = 1 if case["side"] == "top" else -1
    chosen = max(tried, key=lambda point: sign * point["control"])
    outcome = await cold_case(loop, dict(case, reference_period=case["ratio"] / chosen["target_hz"]))
    outcome["tried"] = tried
    return outcome


async def run_cases(dut, task):
    """Each case starts from power-on. Kinds: cold (cold start to tracking), relock (cold start with the
    125 C leakage, then each standby in turn), spread (cold start, then the spread depths), edge (the
    target with the most extreme lock point of several, then spread), drift (codes calibrated on one
    Parameters file, held through OVERRIDE on another, then spread)."""
    loop = Loop(dut, Parameters.load(task["parameters"]))
    results = []
    for index, case in enumerate(task["cases"]):
        kind = case["kind"]
        name = case.get("name", f"case{index}")
        if kind == "cold":
            outcome = await cold_case(loop, case)
        elif kind == "relock":
            outcome = await cold_case(loop, case, core=core_from(task["parameters"], hot=True))
            outcome["relocks"] = []
            for standby in case["standbys"] if outcome["tracking"] else []:
                await loop.cycles_pass(100)
                relocked = await relock(loop, standby)
                relocked["standby"] = standby
                relocked["tracking"] = relocked["locked"] and await settle_in_tracking(loop) is not None
                outcome["relocks"].append(relocked)
        elif kind == "spread":
            outcome = await cold_case(loop, case)
            await spread_case(loop, case, outcome, name)
        elif kind == "edge":
            outcome = await edge_case(loop, case)
            await spread_case(loop, case, outcome, name)
        elif kind == "drift":
            calibration = await cold_case(loop, case, core=core_from(case["calibrate"]))
            outcome = {"calibration": calibration, "tracking": False}
            if calibration["tracking"]:
                codes = {key: calibration[key] for key in ("band", "trim", "pump_code", "modulation_code")}
                outcome = await cold_case(loop, case, core=core_from(case["run"]), override=codes)
                outcome["calibration"] = calibration
                await spread_case(loop, case, outcome, name)
        else:
            raise ValueError(f"unknown case kind {kind}")
        outcome.update(kind=kind, name=name)
        results.append(outcome)
        # partial results survive a later crash, which the harness still reports as a failure
        save(results)
    save(results)


@cocotb.test()
async def run_job(dut):
    task = job()
    if task["kind"] == "cases":
        await run_cases(dut, task)
        return
    loop = Loop(dut, load(task))
    results = []
    for ratio in task["ratios"]:
        outcome = await cold_start(loop, ratio, reference_period=task.get("reference_period"))
        outcome["tracking"] = await settle_in_tracking(loop) is not None
        outcome["step_phase_ps"] = step_phase(loop.record) * 1e12
        if task["kind"] == "relock" and outcome["locked"]:
            await loop.cycles_pass(task.get("hold", 100))
            outcome["relock"] = await relock(loop, task["standby"])
        elif task["kind"] == "spread" and outcome["tracking"]:
            start = await spread(loop, task["deep"], task["periods"])
            steady = start + TRIANGLE * 16 + 200
            record = loop.record
            path = task["trace"].format(ratio=ratio)
            np.savez(path, **{name: np.asarray(getattr(record, name)[steady:]) for name in
                              ("time", "frequency", "control", "integral", "phase_error", "lock",
                               "modulation_raise", "modulation_code", "modulation_enable")})
            outcome["trace"] = path
            outcome.update({"after_" + key: value for key, value in (await registers(loop)).items()})
        results.append(outcome)
    save(results)
