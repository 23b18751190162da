#!/usr/bin/env python3
import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from cosim.harness import run  # noqa: E402

LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
TESTS = ["reset_outputs", "cold_start_every_ratio", "count_gate_delay", "band_edge", "calibration_fails",
         "loss_of_lock", "standby_relock", "ratio_write", "spread_ramp", "bad_accesses", "overrides"]


def cells(path):
    """Cell counts by type from a Yosys stat report."""
    counts = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\s+(\d+)\s+(?:[\d.E+-]+\s+)?(\$_\w+|sky130_\w+)\s*$", line)
        if match:
            counts[match.group(2)] = counts.get(match.group(2), 0) + int(match.group(1))
    return counts


def synthesis(folder):
    """Yosys on karvel_control: generic synthesis, then mapping onto the kit's cells. Returns the
    problems found, each a failure, and the count of kit cells."""
    kit = os.environ.get("PDK_ROOT")
    if not kit or not (Path(kit) / LIBERTY).exists():
        return ["the kit's Liberty file is missing (PDK_ROOT)"], 0
    liberty = Path(kit) / LIBERTY
    sources = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    generic = folder / "generic.stat"
    mapped = folder / "mapped.stat"
    script = (f"read_liberty -lib {liberty}; read_slang {sources} --top karvel_control; "
              f"synth -top karvel_control; tee -q -o {generic} stat; "
              f"dfflibmap -liberty {liberty}; abc -liberty {liberty}; opt_clean; check -assert; "
              f"tee -q -o {mapped} stat -liberty {liberty}")
    # abc can hang with a long TMPDIR and no TERM
    environment = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM", "dumb"))
    try:
        done = subprocess.run(["yosys", "-q", "-l", str(folder / "yosys.log"), "-p", script],
                              capture_output=True, text=True, env=environment, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        return [f"yosys did not run: {error}"], 0
    if done.returncode != 0 or not mapped.exists():
        return [f"yosys failed; see {folder / 'yosys.log'}"], 0
    problems = []
    log = (folder / "yosys.log").read_text()
    latches = re.findall(r"Latch inferred for signal (\S+)", log)
    problems += [f"latch inferred for {name}" for name in latches]
    generic_cells = cells(generic)
    problems += [f"generic latch cells {name}" for name in generic_cells if "LATCH" in name.upper()]
    kit_cells = cells(mapped)
    if not kit_cells:
        problems.append("no cells read from the mapped report")
    problems += [f"cell {name} is not a kit cell" for name in kit_cells if not name.startswith("sky130_fd_sc_hd__")]
    problems += [f"latch cell {name}" for name in kit_cells if "__dl" in name]
    return problems, sum(kit_cells.values())


def main():
    parser = argparse.ArgumentParser(description="Self-checking cocotb bench of karvel_control around the model")
    parser.add_argument("--parameters", default=str(ROOT / "model/karvel/data/tt.json"))
    parser.add_argument("--tests", nargs="*", default=TESTS)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/logic")))
    parser.add_argument("--no-synthesis", action="store_true", help="skip the Yosys check while working on the bench")
    arguments = parser.parse_args()

    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results_path = folder / "logic.json"
    if results_path.exists():
        results_path.unlink()

    started = time.time()
    _, crashed = run("test_logic", arguments.parameters, folder / "sim", results_path, testcases=arguments.tests)

    results = json.loads(results_path.read_text()) if results_path.exists() else {}
    missing = [name for name in arguments.tests if name not in results]
    failures = len(crashed) + len(missing)
    for name in crashed:
        print(f"test {name} did not finish")
    for name in missing:
        print(f"test {name} left no result")

    # FIGURES
    for name in arguments.tests:
        if name not in results:
            continue
        entry = results[name]
        failures += len(entry["failures"])
        print(f"{name}: {entry['passed']} checks passed, {len(entry['failures'])} failed, "
              f"{entry['figures'].get('cpu_s', 0.0):.1f} s")
        for failure in entry["failures"]:
            print(f"  failed: {failure}")

    if not arguments.no_synthesis:
        problems, count = synthesis(folder)
        failures += len(problems)
        for problem in problems:
            print(f"synthesis: {problem}")
        print(f"synthesis: {count} sky130_fd_sc_hd cells, {len(problems)} problems")

    cold = results.get("cold_start_every_ratio", {}).get("figures", {}).get("lock_us", {})
    for ratio, value in sorted(cold.items(), key=lambda item: int(item[0])):
        print(f"cold start N = {ratio}: {value:.2f} us to the lock flag")
    for label, figure in results.get("standby_relock", {}).get("figures", {}).items():
        if isinstance(figure, dict):
            print(f"relock after {label}: {figure['relock_us']:.2f} us")

    if "reset_outputs" in arguments.tests:
        reset = results.get("reset_outputs", {}).get("figures", {})
        if "unknown_outputs" not in reset:
            print("the reset test did not run")
            return 1
        print(f"unknown_outputs = {reset['unknown_outputs']}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    print(f"failures = {failures}")
    return 1 if crashed or missing else 0


if __name__ == "__main__":
    sys.exit(main())
