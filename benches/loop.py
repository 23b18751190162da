#!/usr/bin/env python3
import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from karvel.edges import MeasurementError, crossings, lock_phase, phase_errors  # noqa: E402

REFERENCE_PERIOD = 20e-9
RATIO = 16
TARGET = RATIO / REFERENCE_PERIOD
PUMP_CODE = 15
RELEASE = 60e-9          # divider reset and PFD enable
START_ERROR = 2.4e-9     # feedback late at the first comparison
SETTLE = 5e-6
BANDS = 16


def ngspice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in done.stderr.lower():
        sys.exit(f"ngspice failed on {path}; see {log}")
    return done.stdout


def includes(behavioural):
    lines = [f".include {os.environ['SIGNOFF_HEADER']}"]
    # ngspice keeps the first definition of a subcircuit, so stand-ins go ahead of the cells
    lines += [f".include {ROOT}/benches/behavioural/{name}.spice" for name in behavioural]
    lines += [f".include {os.environ['SIGNOFF_NETLIST']}", f".include {ROOT}/analog/karvel_analog.spice"]
    return "\n".join(lines)


def bits(prefix, value, width):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


# OSCILLATOR PRESET

def ring_frequency(folder, head, vdd, band, control):
    """Free-running frequency of the ring with its real loads, at a held control voltage."""
    levels = bits("band", band, 4)
    deck = f"""ring preset
{head}
vdd vdd 0 {vdd}
vcontrol control 0 {control}
xvtoi vdd 0 control vdd starve_p starve_n v_to_i
xring vdd 0 starve_p starve_n {' '.join('vdd' if levels[f'band{bit}'] else '0' for bit in range(4))} out_p out_n ring
xdivider vdd 0 out_p out_n 0 0 0 0 vdd vdd feedback 0 count0 count1 count2 count3 count4 count5 divider
xclock vdd 0 out_p out_n 0 ck_out clock_buffer
.options method=trap
.tran 10p 50n
.control
run
meas tran span trig v(out_p) val={vdd / 2} rise=4 targ v(out_p) val={vdd / 2} rise=14
print span
.endc
.end
"""
    text = ngspice(deck, folder, f"ring_band{band}_{control:.3f}")
    for line in text.splitlines():
        if line.strip().startswith("span") and "=" in line:
            return 10 / float(line.split("=")[1].split()[0])
    sys.exit(f"no ring frequency at band {band}, control {control} V")


def preset(folder, head, vdd):
    """Band and control voltage for the target, as the start-up calibration would leave them."""
    middle = vdd / 2
    low, high = 0, BANDS - 1
    while low < high:
        band = (low + high) // 2
        if ring_frequency(folder, head, vdd, band, middle) < TARGET:
            low = band + 1
        else:
            high = band
    candidates = {band: ring_frequency(folder, head, vdd, band, middle) for band in {max(low - 1, 0), low}}
    band = min(candidates, key=lambda key: abs(candidates[key] - TARGET))

    control, frequency = middle, candidates[band]
    step = 0.1 if frequency < TARGET else -0.1
    other = ring_frequency(folder, head, vdd, band, middle + step)
    for _ in range(4):
        slope = (other - frequency) / step
        step = (TARGET - frequency) / slope
        control, frequency, other = control + step, ring_frequency(folder, head, vdd, band, control + step), frequency
        step = -step
        if abs(frequency / TARGET - 1) < 2e-4:
            break
    return band, control, frequency, slope


# CLOSED LOOP

def loop_deck(head, vdd, band, control, stop):
    ties = bits("band", band, 4) | bits("ratio", RATIO, 5) | bits("pump_code", PUMP_CODE, 5) | bits("modulation_code", 0, 8)
    tie = {name: "vdd" if level else "0" for name, level in ties.items()}
    # first feedback edge lands START_ERROR after a reference edge
    first_feedback = RELEASE + RATIO / TARGET
    delay = (first_feedback - START_ERROR) % REFERENCE_PERIOD
    return f"""karvel closed loop, acquisition, N = {RATIO}
{head}
vdd vdd 0 {vdd}

* reference through its source impedance
vreference reference_source 0 pulse(0 {vdd} {delay:.4e} 100p 100p {REFERENCE_PERIOD / 2 - 100e-12:.4e} {REFERENCE_PERIOD:.4e})
rreference reference_source ref 50

* sequencer outputs
vrelease release_source 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 100e-12:.4e} {vdd})
rrelease release_source pfd_enable 1k
vreset reset_source 0 pwl(0 {vdd} {RELEASE:.4e} {vdd} {RELEASE + 100e-12:.4e} 0)
rreset reset_source divider_reset 1k

xcore vdd 0 ref vdd ready pfd_enable vdd vdd 0 divider_reset 0
+ {' '.join(tie[f'pump_code{bit}'] for bit in range(5))}
+ {' '.join(tie[f'band{bit}'] for bit in range(4))} {' '.join(tie[f'ratio{bit}'] for bit in range(5))}
+ 0 0 0 0 {' '.join(tie[f'modulation_code{bit}'] for bit in range(8))}
+ 0 count0 count1 count2 count3 count4 count5 vdd ck_out feedback karvel_analog

* pad-driver input on the output clock
xpad_n pad_out ck_out 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15
xpad_p pad_out ck_out vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15
cpad pad_out 0 20f

.ic v(xcore.integral)={control:.5f} v(xcore.control)={control:.5f} v(xcore.buffer)={control:.5f}
.options method=trap
.tran 20p {stop:.4e} 0 20p
.control
run
wrdata loop.dat v(ref) v(feedback) v(xcore.control) v(xcore.integral)
rusage time totiter traniter tranpoints tranaccept tranrejected
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default="", help="bring-up only: stand-in files from benches/behavioural")
    parser.add_argument("--stop", type=float, default=RELEASE + SETTLE)
    args = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    behavioural = [name for name in args.behavioural.split(",") if name]
    head = includes(behavioural)

    if "oscillator" in behavioural:
        band, control, frequency, slope = 8, vdd / 2, TARGET, 0.2 * TARGET
    else:
        band, control, frequency, slope = preset(folder, head, vdd)
    print(f"preset_band = {band}")
    print(f"preset_control_v = {control:.4f}")
    print(f"preset_frequency_mhz = {frequency / 1e6:.3f}")
    print(f"preset_kv_mhz_per_v = {slope / 1e6:.1f}")

    ngspice(loop_deck(head, vdd, band, control, args.stop), folder, "loop")
    data = np.loadtxt(folder / "loop.dat")
    time = data[:, 0]
    reference = crossings(time, data[:, 1], vdd / 2)
    feedback = crossings(time, data[:, 3], vdd / 2)
    reference = reference[reference > RELEASE]
    np.savez_compressed(folder / "loop.npz", time=time[::10], control=data[::10, 5], integral=data[::10, 7],
                        reference=reference, feedback=feedback)

    try:
        times, error = phase_errors(reference, feedback, REFERENCE_PERIOD)
        settled = lock_phase(reference, feedback, REFERENCE_PERIOD, cycles=20)
    except MeasurementError as problem:
        sys.exit(f"loop: {problem}")
    print(f"initial_phase_ps = {error[0] * 1e12:.1f}")
    if abs(error[0]) < 2e-9:
        sys.exit("loop: the run did not start with a phase error of at least 2 ns")
    print(f"lock_phase_ps = {settled * 1e12:.2f}")
    print(f"reference_cycles = {reference.size}")
    print(f"cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.2f}")


if __name__ == "__main__":
    main()
