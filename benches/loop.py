#!/usr/bin/env python3
import argparse
import os
import re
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
RELEASE = 60e-9          # divider reset, and PFD enable when closed
START_ERROR = 2.1e-9     # feedback late at the first comparison
SETTLE = 4.5e-6
OPEN_START = 70e-9       # leaves the ring's start-up out of the frequency count
OPEN_STOP = 115e-9
BANDS = 16
USABLE = (0.5, 0.5)      # control range above vss and below vdd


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


# DECK

def core_deck(head, vdd, band, control, stop, delay=None):
    """The whole analog core from a preset control voltage. With no reference delay given the PFD stays
    off, so the ring runs free with every real load on it and the divider counts from its release."""
    ties = bits("band", band, 4) | bits("ratio", RATIO, 5) | bits("pump_code", PUMP_CODE, 5) | bits("modulation_code", 0, 8)
    tie = {name: "vdd" if level else "0" for name, level in ties.items()}
    closed = delay is not None
    enable = f"pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 100e-12:.4e} {vdd})" if closed else "0"
    if closed:
        reference = f"pulse(0 {vdd} {delay:.4e} 100p 100p {REFERENCE_PERIOD / 2 - 100e-12:.4e} {REFERENCE_PERIOD:.4e})"
        probes = "wrdata loop.dat v(ref) v(feedback) v(xcore.control) v(xcore.integral)"
    else:
        reference = "0"
        probes = "\n".join([
            f"meas tran span trig v(xcore.out_p) val={vdd / 2} td={OPEN_START:.4e} rise=1 targ v(xcore.out_p) val={vdd / 2} td={OPEN_START:.4e} rise=17",
            f"meas tran first_feedback when v(feedback)={vdd / 2} rise=1",
            "print span first_feedback"])
    return f"""karvel analog core, acquisition, N = {RATIO}
{head}
vdd vdd 0 {vdd}

* reference through its source impedance
* Until release both decks are the same, so the ring starts up the same way: it starts from its
* metastable point, where any earlier edge would set a different phase.
vreference reference_source 0 {reference}
rreference reference_source ref 50

* sequencer outputs: the output clock stays gated until the lock flag
venable enable_source 0 {enable}
renable enable_source pfd_enable 1k
vreset reset_source 0 pwl(0 {vdd} {RELEASE:.4e} {vdd} {RELEASE + 100e-12:.4e} 0)
rreset reset_source divider_reset 1k

xcore vdd 0 ref vdd ready pfd_enable vdd vdd 0 divider_reset 0
+ {' '.join(tie[f'pump_code{bit}'] for bit in range(5))}
+ {' '.join(tie[f'band{bit}'] for bit in range(4))} {' '.join(tie[f'ratio{bit}'] for bit in range(5))}
+ 0 0 0 0 {' '.join(tie[f'modulation_code{bit}'] for bit in range(8))}
+ 0 count0 count1 count2 count3 count4 count5 0 ck_out feedback karvel_analog

* pad-driver input, about 100 fF
xpad_n pad_out ck_out 0 0 sky130_fd_pr__nfet_01v8 w=26 l=0.15 nf=4
xpad_p pad_out ck_out vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=0.15 nf=8
cpad pad_out 0 20f

.ic v(xcore.integral)={control:.5f} v(xcore.control)={control:.5f} v(xcore.buffer)={control:.5f}
* Bypass skips devices whose terminals have not moved. Most of the divider,
* the idle modulation pump and the count prescaler sit still, so it saves about 30%.
.options method=trap bypass=1
.tran 20p {stop:.4e} 0 25p
.control
run
{probes}
rusage time totiter traniter tranpoints tranaccept tranrejected
.endc
.end
"""


# OSCILLATOR PRESET

def ring_frequency(folder, head, vdd, band, control, seen={}):
    """Free-running frequency at a held control voltage, and the first feedback edge after release."""
    key = (band, round(control, 5))
    if key not in seen:
        text = ngspice(core_deck(head, vdd, band, control, OPEN_STOP), folder, f"ring_band{band}_{control:.4f}")
        found = dict(re.findall(r"(?m)^(span|first_feedback)\s*=\s*(\S+)", text))
        if len(found) != 2:
            sys.exit(f"loop: no ring frequency or feedback edge at band {band}, control {control} V")
        seen[key] = (16 / float(found["span"]), float(found["first_feedback"]))
    return seen[key]


def preset(folder, head, vdd):
    """Band and control voltage for the target, as the start-up calibration would leave them."""
    def frequency_at(band, control):
        return ring_frequency(folder, head, vdd, band, control)[0]

    middle = vdd / 2
    low, high = 0, BANDS - 1
    while low < high:
        band = (low + high) // 2
        if frequency_at(band, middle) < TARGET:
            low = band + 1
        else:
            high = band
    candidates = {band: frequency_at(band, middle) for band in {max(low - 1, 0), low}}
    band = min(candidates, key=lambda key: abs(candidates[key] - TARGET))

    control, frequency = middle, candidates[band]
    step = 0.1 if frequency < TARGET else -0.1
    other = frequency_at(band, middle + step)
    for _ in range(4):
        slope = (other - frequency) / step
        step = (TARGET - frequency) / slope
        control, frequency, other = control + step, frequency_at(band, control + step), frequency
        step = -step
        if abs(frequency / TARGET - 1) < 2e-4 or not USABLE[0] - 0.2 < control < vdd - USABLE[1] + 0.2:
            break
    if not USABLE[0] <= control <= vdd - USABLE[1]:
        sys.exit(f"loop: band {band} reaches {TARGET / 1e6:.0f} MHz only at {control:.3f} V, outside the usable control range")
    return band, control, frequency, slope, ring_frequency(folder, head, vdd, band, control)[1]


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
        band, control, frequency, slope, first_feedback = 8, vdd / 2, TARGET, 0.2 * TARGET, RELEASE + RATIO / TARGET
    else:
        band, control, frequency, slope, first_feedback = preset(folder, head, vdd)
    print(f"preset_band = {band}")
    print(f"preset_control_v = {control:.4f}")
    print(f"preset_frequency_mhz = {frequency / 1e6:.3f}")
    print(f"preset_kv_mhz_per_v = {slope / 1e6:.1f}")

    delay = RELEASE + (first_feedback - START_ERROR - RELEASE) % REFERENCE_PERIOD
    ngspice(core_deck(head, vdd, band, control, args.stop, delay), folder, "loop")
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
