import json
import os

import cocotb
import numpy as np

from karvel.parameters import Parameters

from .loop import Loop
from .scenarios import TRIANGLE, cold_start, registers, relock, settle_in_tracking, spread, step_phase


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


@cocotb.test()
async def run_job(dut):
    task = job()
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
