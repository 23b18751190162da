#!/usr/bin/env python3
import argparse
import copy
import concurrent.futures
import math
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import characterise  # noqa: E402
from karvel import analysis, spread  # noqa: E402
from karvel.core import Core  # noqa: E402
from karvel.edges import MeasurementError  # noqa: E402
from karvel.parameters import BANDS, TRIMS, Parameters  # noqa: E402

RATIOS = list(range(8, 17))
EDGE_RATIOS = [8, 16]
REFERENCE_PERIOD = 20e-9
TRIANGLE_PERIOD = 512 * REFERENCE_PERIOD
SETTINGS = {True: 0.01, False: 0.005}        # peak-to-peak share of +-0.5% and +-0.25%
TEMPERATURE_ENDS = (-40.0, 125.0)
STANDBYS = [1.0, 10e-6]                      # the first one lets C1 leak to a rail at 125 C
SPREAD_PERIODS = [4, 2]                      # triangle periods kept at +-0.5%, then at +-0.25%
PEAK_RATIO = 16
PEAK_PERIODS = 8
DRIFT_PERIODS = 10
HELD_SPAN = 0.04                             # V either side of the drift cases' lock points and preset
HELD_ROUNDS = 3                              # runs of the ring at the held codes, while the cold start moves
EDGE_SCAN = 0.08                             # targets searched within this share of N x 50 MHz
EDGE_CANDIDATES = 6                          # targets tried at each end before the spread run
EDGE_SPACING = 0.01                          # least difference of their lock points, V
CENTRE_RANGE = (400e6, 800e6)                # centre frequencies the synthesizer can be asked for
RAIL_MARGIN = 0.25                           # C1 within this of a rail counts as at the rail

# Window lengths of the band search, as the sequencer has them
SEARCH_WINDOWS = {8: 16, 9: 14, 10: 13, 11: 12, 12: 11, 13: 10, 14: 9, 15: 9, 16: 8}


class BenchError(RuntimeError):
    """A run that failed or left a figure out."""


# BAND EDGE TARGETS

def search(core, ratio, target, voltage):
    """The sequencer's band and trim search on counts taken at the preset voltage, without the count's
    phase. Returns band and trim, or None when the chosen count lies within a count of the sequencer's
    failure limit, where the count's phase can tip it over."""
    window = SEARCH_WINDOWS[ratio]
    goal = ratio * window
    scale = window * ratio / target

    def count(band, trim):
        return math.floor(core.oscillator(band, trim, voltage) * scale)

    def field(top, measure):
        keep, below, above = 0, None, {}
        for bit in reversed(range(top.bit_length())):
            trial = keep | 1 << bit
            value = measure(trial)
            if value <= goal:
                keep, below = trial, value
            else:
                above[trial] = value
        if below is None:
            below = measure(keep)
        if keep != top and keep + 1 not in above:
            above[keep + 1] = measure(keep + 1)
        if keep != top and abs(above[keep + 1] - goal) < abs(below - goal):
            return keep + 1, above[keep + 1]
        return keep, below

    band, _ = field(BANDS - 1, lambda band: count(band, TRIMS // 2))
    trim, chosen = field(TRIMS - 1, lambda trim: count(band, trim))
    if abs(chosen - goal) > goal // 32:
        return None
    return band, trim


def edge_targets(parameters, ratio, count=EDGE_CANDIDATES, spacing=EDGE_SPACING):
    """Targets near N times the reference that leave the lock point highest and lowest on the control
    range after the search, as lists of (target, band, trim, lock control) with the most extreme first
    and lock points at least the spacing apart. The count's phase can move the sequencer's choice by a
    count, about 40 mV of lock point, so the bench tries several at each end."""
    core = Core(parameters)
    nominal = ratio / REFERENCE_PERIOD
    found = []
    for target in nominal * np.linspace(1 - EDGE_SCAN, 1 + EDGE_SCAN, 801):
        if not CENTRE_RANGE[0] <= target <= CENTRE_RANGE[1]:
            continue
        chosen = search(core, ratio, target, parameters.preset_voltage)
        if chosen is None:
            continue
        try:
            control = core.control_for(*chosen, target)
        except ValueError:
            continue
        found.append((float(target), *chosen, control))
    if not found:
        raise BenchError(f"N = {ratio}: no target near {nominal / 1e6:.0f} MHz passes the search")

    def spread_out(points):
        kept = []
        for point in points:
            if all(abs(point[3] - other[3]) >= spacing for other in kept):
                kept.append(point)
            if len(kept) == count:
                break
        return kept

    return (spread_out(sorted(found, key=lambda point: -point[3])),
            spread_out(sorted(found, key=lambda point: point[3])))


# CASES

def case_lists(parameters, folder):
    trace = str(folder / "{name}_{depth}.npz")
    main = [{"kind": "spread", "name": f"n{ratio}", "ratio": ratio, "depths": [True, False],
             "periods": [PEAK_PERIODS if ratio == PEAK_RATIO else SPREAD_PERIODS[0], SPREAD_PERIODS[1]],
             "trace": trace} for ratio in RATIOS]
    others = []
    for ratio in EDGE_RATIOS:
        for side, points in zip(("top", "bottom"), edge_targets(parameters, ratio)):
            others.append({"kind": "edge", "name": f"n{ratio}_{side}", "ratio": ratio, "side": side,
                           "targets": [point[0] for point in points], "depths": [True, False],
                           "periods": SPREAD_PERIODS, "trace": trace})
    others += [{"kind": "relock", "name": f"relock_n{ratio}", "ratio": ratio, "standbys": STANDBYS}
               for ratio in RATIOS]
    return main, others


def drift_cases(paths, folder, ratios=RATIOS):
    """Spread calibrated at one temperature end and run at the other, both directions, on the Parameters
    file of each end; temps holds the two ends in that order."""
    trace = str(folder / "{name}_{depth}.npz")
    cold, hot = TEMPERATURE_ENDS
    return [{"kind": "drift", "name": f"drift_n{ratio}_{label}", "ratio": ratio, "calibrate": str(paths[first]),
             "run": str(paths[second]), "temps": [first, second], "depths": [True], "periods": [DRIFT_PERIODS],
             "trace": trace}
            for first, second, label in ((cold, hot, "cold_to_hot"), (hot, cold, "hot_to_cold")) for ratio in ratios]


def halves(cases):
    """The cases in two groups, one a simulator."""
    half = (len(cases) + 1) // 2
    return [group for group in (cases[:half], cases[half:]) if group]


def cosimulate(parameters_path, groups, folder, tag=""):
    """Each group of cases runs in its own process and simulator, two at once."""
    with concurrent.futures.ProcessPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(run_group, str(parameters_path), group, str(folder / f"cosim{tag}{index}"))
                   for index, group in enumerate(groups)]
        return [result for future in futures for result in future.result()]


def run_group(parameters_path, group, build_dir):
    from cosim import harness
    return harness.cases(parameters_path, group, build_dir)


# THE RING AT THE HELD CODES

def held_controls(centres):
    """Controls about each lock point and the preset, where the triangle and window B run."""
    kept = []
    for control in sorted(centre + step for centre in centres for step in (-HELD_SPAN, 0.0, HELD_SPAN)):
        if not kept or control - kept[-1] >= HELD_SPAN / 2:
            kept.append(round(control, 4))
    return kept


def curve_key(temp, band, trim):
    return f"{characterise.temperature_tag(temp)}_{band}_{trim}"


def held_cases(corner, cases, results, ends, rounds):
    """The drift cases again, each on Parameters files of its own at both temperature ends that carry the
    ring run at those ends at each band and trim its cold starts chose, about both lock points and the
    preset. The table's curve at other trims takes the trim steps of the corner's temperature, which is
    not close enough when the codes are held across temperature. Curves run in earlier rounds stay. ends
    holds the Parameters of each temperature end."""
    wanted = {}
    for case, outcome in zip(cases, results):
        calibration = outcome.get("calibration", outcome)
        if "band" not in calibration:
            continue
        held = (calibration["band"], calibration["trim"])
        centres = [calibration["control_at_lock"]]
        if outcome is not calibration and outcome.get("locked") and "control_at_lock" in outcome:
            centres.append(outcome["control_at_lock"])
        for temp in case["temps"]:
            wanted[case["name"], temp] = (held, held_controls(centres + [ends[temp].preset_voltage]))

    jobs, decks = {}, {}
    for temp in TEMPERATURE_ENDS:
        points = sorted({(*held, control) for (_, at), (held, controls) in wanted.items() if at == temp
                         for control in controls}, key=lambda point: -characterise.window(point[0], point[2]))
        for index in range(characterise.RING_DECKS):
            name = f"ring_held{rounds}_{characterise.temperature_tag(temp)}_{index}"
            if points[index::characterise.RING_DECKS]:
                decks[name] = (temp, points[index::characterise.RING_DECKS])
                jobs[name] = characterise.ring_deck(corner, name, decks[name][1],
                                                    temp=None if temp == corner.temp else temp)
    characterise.run_jobs(corner, jobs)
    measured = {temp: {} for temp in TEMPERATURE_ENDS}
    for name, (temp, points) in decks.items():
        measured[temp] |= characterise.ring_frequencies(corner, name, points)

    renewed = []
    for case in cases:
        case = dict(case, curves=dict(case.get("curves", {})))
        for key, temp in zip(("calibrate", "run"), case["temps"]):
            tag = characterise.temperature_tag(temp)
            if (case["name"], temp) in wanted:
                (band, trim), controls = wanted[case["name"], temp]
                case["curves"][curve_key(temp, band, trim)] = {
                    "band": band, "trim": trim, "control": controls,
                    "frequency": [measured[temp][(band, trim, control)] for control in controls]}
            curves = [curve for name, curve in sorted(case["curves"].items()) if name.startswith(tag + "_")]
            if not curves:
                continue
            parameters = copy.deepcopy(ends[temp])
            parameters.ring_lock = curves
            parameters.runs = parameters.runs + [
                f"ring_lock: benches/model_bench.py, the ring at {temp:g} C about the lock points and the preset at "
                + ", ".join(f"band {curve['band']} trim {curve['trim']}" for curve in curves)]
            parameters.check(f"parameters of {case['name']} at {temp:g} C")
            path = corner.folder / f"held_{case['name']}_{tag}.json"
            parameters.save(path)
            case[key] = str(path)
        renewed.append(case)
    return renewed


def drift_rounds(corner, paths, ratios):
    """Drift cases on the temperature ends' tables, then on the ring at the codes the cold start held,
    again while the cold start chooses a band or trim whose ring was not run. Returns the outcomes in
    case order and the cases whose cold start kept moving."""
    cases = drift_cases(paths, corner.folder, ratios)
    ends = {temp: Parameters.load(paths[temp]) for temp in TEMPERATURE_ENDS}
    order = [case["name"] for case in cases]
    results = cosimulate(paths[corner.temp], halves(cases), corner.folder, tag="_table")
    final, problems = {}, []
    for rounds in range(1, HELD_ROUNDS + 1):
        renewed = held_cases(corner, cases, results, ends, rounds)
        results = cosimulate(paths[corner.temp], halves(renewed), corner.folder, tag=f"_held{rounds}")
        moved = []
        for case, outcome in zip(renewed, results):
            calibration = outcome.get("calibration", {})
            if "band" in calibration and curve_key(case["temps"][0], calibration["band"],
                                                   calibration["trim"]) not in case["curves"]:
                moved.append((case, outcome))
            final[case["name"]] = outcome
        if not moved:
            break
        if rounds == HELD_ROUNDS:
            problems += [f"{case['name']}: the cold start chose a band and trim whose ring was not run, in each of "
                         f"{HELD_ROUNDS} rounds" for case, _ in moved]
        cases = [case for case, _ in moved]
        results = [outcome for _, outcome in moved]
    return [final[name] for name in order], problems


# FIGURES

def spread_errors(outcome):
    """Signed spread error of each depth that kept lock and tracking, as a share of its setting."""
    errors = {}
    for run in outcome.get("spreads", []):
        if run["held"]:
            data = np.load(run["trace"])
            errors[run["deep"]] = spread.spread_error(data["time"], data["cycles"], SETTINGS[run["deep"]],
                                                      TRIANGLE_PERIOD)
    return errors


def loop_figures(parameters, outcome):
    reference_period = outcome["ratio"] / outcome["target_hz"]
    figures = analysis.calibrated_loop(parameters, outcome["ratio"], outcome["band"], outcome["trim"],
                                       outcome["pump_code"], reference_period)
    return figures["acquire"], figures["track"]


def emit(name, value, unit_scale=1.0):
    print(f"{name} = {value * unit_scale:.6g}")


def report(parameters, results):
    """Prints the rows' figures, one line for each N and case under the row's name, and a table."""
    problems = []
    by_name = {outcome["name"]: outcome for outcome in results}
    spreads = [outcome for outcome in results if outcome["kind"] in ("spread", "edge")]
    relocks = [outcome for outcome in results if outcome["kind"] == "relock"]

    print("# case, lock us, band, trim, pump code, modulation code, slew, control at lock (V), "
          "acquisition kHz / margin, tracking kHz / margin, spread error +-0.5% / +-0.25%")
    for outcome in spreads:
        name = outcome["name"]
        if not outcome["locked"]:
            problems.append(f"{name}: no lock flag")
            continue
        if outcome["failed"]:
            problems.append(f"{name}: calibration failed (cause {outcome['cause']})")
        if outcome.get("pin_errors"):
            problems.append(f"{name}: the model refused the sequencer's pins: {outcome['pin_errors'][0]}")
        emit("cold_lock_us", outcome["lock_us"])
        acquire, track = loop_figures(parameters, outcome)
        emit("acq_bw_khz", acquire[0], 1e-3)
        emit("track_bw_khz", track[0], 1e-3)
        emit("phase_margin_deg", min(acquire[1], track[1]))
        emit("step_phase_ps", outcome["step_phase_ps"])
        if not outcome["tracking"]:
            problems.append(f"{name}: no tracking, so no spread")
            continue
        errors = spread_errors(outcome)
        if set(errors) != {True, False}:
            problems.append(f"{name}: lock or tracking lost during a spread run")
            continue
        largest = max(abs(value) for value in errors.values())
        emit("spread_error_pct", largest, 100)
        print(f"# {name}: {outcome['lock_us']:.2f}, {outcome['band']}, {outcome['trim']}, {outcome['pump_code']}, "
              f"{outcome['modulation_code']}, {outcome['slew']}, {outcome['control_at_lock']:.3f}, "
              f"{acquire[0] / 1e3:.0f} / {acquire[1]:.1f}, {track[0] / 1e3:.2f} / {track[1]:.1f}, "
              f"{errors[True]:+.2%} / {errors[False]:+.2%}")
        if outcome["kind"] == "edge":
            tried = ", ".join(f"{point['target_hz'] / 1e6:.2f} MHz {point['control']:.3f} V"
                              for point in outcome["tried"])
            print(f"#   target {outcome['target_hz'] / 1e6:.3f} MHz of those tried: {tried}")

    peak = by_name.get(f"n{PEAK_RATIO}", {})
    deep = [run for run in peak.get("spreads", []) if run["deep"]]
    if deep and deep[0]["held"]:
        data = np.load(deep[0]["trace"])
        emit("peak_reduction_db", spread.spectral_peak(data["time"], data["cycles"]))
    else:
        problems.append(f"no spread run at N = {PEAK_RATIO} and +-0.5% for the spectral peak")

    print("# relock: N, standby (s), us, C1 at exit (V)")
    for outcome in relocks:
        if not outcome["tracking"] or len(outcome["relocks"]) != len(STANDBYS):
            problems.append(f"{outcome['name']}: no tracking before standby or a standby did not run")
            continue
        for relocked in outcome["relocks"]:
            if not relocked["locked"]:
                problems.append(f"{outcome['name']}: no lock flag after {relocked['standby']} s of standby")
                continue
            emit("relock_us", relocked["relock_us"])
            print(f"# {outcome['ratio']}, {relocked['standby']:g}, {relocked['relock_us']:.2f}, "
                  f"{relocked['integral_at_exit']:.3f}")
        exit_voltage = outcome["relocks"][0]["integral_at_exit"]
        if min(exit_voltage, parameters.vdd - exit_voltage) > RAIL_MARGIN:
            problems.append(f"{outcome['name']}: C1 at {exit_voltage:.3f} V after the long standby, not at a rail")

    return problems


def drift_report(results):
    """Spread depth at +-0.5% with the codes of a cold start at the other temperature end."""
    problems = []
    print("# spread drift: case, band, trim, pump code, modulation code, error at +-0.5%")
    for outcome in results:
        name = outcome["name"]
        if not outcome.get("tracking") or not outcome.get("spreads"):
            problems.append(f"{name}: no tracking with the codes of the other temperature end")
            continue
        errors = spread_errors(outcome)
        if True not in errors:
            problems.append(f"{name}: lock or tracking lost during the spread run")
            continue
        error = errors[True]
        emit("spread_drift_abs_pct", abs(error), 100)
        print(f"# {name}: {outcome['band']}, {outcome['trim']}, {outcome['pump_code']}, {outcome['modulation_code']}, "
              f"{error:+.2%}")
    return problems


# CHARACTERISATION

def characterise_all(corner, ends=()):
    """The corner's parameters, and with ends those at each other temperature end too."""
    if not ends:
        parameters, load, _, deck_cpu, here = characterise.shared_characterise(corner)
        emit("characterise_here", here)
        path = corner.folder / "parameters.json"
        parameters.save(path)
        characterise.report(parameters, load, deck_cpu)
        return parameters, {corner.temp: path}
    jobs, rings = characterise.corner_jobs(corner)
    extra = {}
    for temp in ends:
        if temp != corner.temp:
            more, more_rings = characterise.temperature_jobs(corner, temp)
            jobs |= more
            extra[temp] = more_rings
    outputs = characterise.run_jobs(corner, jobs)
    found, frequencies = characterise.parse(corner, outputs, rings)
    parameters = characterise.build(corner, found, frequencies)
    paths = {corner.temp: corner.folder / "parameters.json"}
    parameters.save(paths[corner.temp])
    for temp, more_rings in extra.items():
        other = characterise.at_temperature(corner, parameters, outputs, more_rings, found["ring_factor"], temp)
        paths[temp] = corner.folder / f"parameters_{characterise.temperature_tag(temp)}.json"
        other.save(paths[temp])
    characterise.report(parameters, found["ring"])
    return parameters, paths


def reuse(corner, folder, ends=()):
    paths = {corner.temp: folder / "parameters.json"}
    for temp in ends:
        if temp != corner.temp:
            paths[temp] = folder / f"parameters_{characterise.temperature_tag(temp)}.json"
    for path in paths.values():
        if not path.exists():
            raise BenchError(f"{path} does not exist")
    return Parameters.load(paths[corner.temp]), paths


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description="Model bench: characterise the corner, then run the sequencer RTL "
                                                 "against the model for the model rows")
    parser.add_argument("--parameters", type=Path,
                        help="a folder that holds this corner's parameters.json files from an earlier run; "
                             "the characterisation is skipped")
    parser.add_argument("--drift", action="store_true",
                        help="only the spread with the codes of a cold start at the other temperature end, then "
                             "again on the ring run at the held band and trim at both ends")
    parser.add_argument("--ratios", default=",".join(str(ratio) for ratio in RATIOS),
                        help="N of the drift cases, comma-separated")
    arguments = parser.parse_args()
    ends = TEMPERATURE_ENDS if arguments.drift else ()
    ratios = [int(value) for value in arguments.ratios.split(",")]
    if not set(ratios) <= set(RATIOS):
        sys.exit(f"model bench: N must lie in {RATIOS[0]} to {RATIOS[-1]}, not {arguments.ratios}")

    corner = characterise.Corner()
    started = time.time()
    try:
        if arguments.parameters:
            parameters, paths = reuse(corner, arguments.parameters.resolve(), ends)
        else:
            parameters, paths = characterise_all(corner, ends)
        characterisation = children_cpu()

        if arguments.drift:
            results, problems = drift_rounds(corner, paths, ratios)
            problems += drift_report(results)
        else:
            results = cosimulate(paths[corner.temp], case_lists(parameters, corner.folder), corner.folder)
            problems = report(parameters, results)
        cosimulation = children_cpu() - characterisation
    except (characterise.SimulationError, MeasurementError, BenchError, OSError, ValueError, RuntimeError) as error:
        sys.exit(f"model bench: {error}")

    own = resource.getrusage(resource.RUSAGE_SELF)
    emit("characterisation_cpu_s", characterisation)
    emit("cosimulation_cpu_s", cosimulation)
    emit("cpu_s", children_cpu() + own.ru_utime + own.ru_stime)
    emit("wall_s", time.time() - started)
    for problem in problems:
        print(f"model bench: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
