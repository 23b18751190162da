# Karvel

Karvel is a spread-spectrum clock generator IP for the CK and strobe launch path of a DDR memory controller on SKY130. It multiplies a 50 MHz reference by N = 8 to 16 (400 to 800 MHz in 50 MHz steps) from a 1.8 V supply, and spreads the output by ±0.25% or ±0.5% about its centre with a 97.66 kHz triangle. The triangle comes from a third charge pump that drives a square-wave current into the grounded integrating capacitor of a dual-path loop filter, so the oscillator is modulated directly and the loop's high-pass leaves the triangle almost untouched.

The loop acquires at about 500 kHz bandwidth and then steps to an 8 kHz tracking bandwidth, where the proportional pump runs fifty times the integral pump and the 75 pF MIM capacitor acts as 3.75 nF. A unity-gain buffer copies that capacitor's voltage to the resistor path and holds the dump node of every pump.

```
 ref 50 MHz ──► pfd ──► pump_proportional ──────────────► control ──► v_to_i ──► ring ──► clock_buffer ──► ck_out
                 ▲  └─► pump_integral ──► integral (C1)      ▲   (R1, C2)               │  (16 bands)  (gated, 100 fF)
                 │      pump_modulation ──►     │            │                          │
                 │                              └─► filter_buffer ──────────────────────┘
                 └──────────────────────── divider (÷N, N = 8..16) ◄──────────────────────┘
                                           count prescaler (÷64, gated) ──► sequencer (50 MHz)
```

## Results

Every figure below is from the schematic (xschem leaves with junction areas and estimated wire loads, simulated in ngspice with the kit's models) at the typical corner (tt, 1.8 V, 27 °C), unless it says otherwise. No figure comes from the model or an extracted layout yet. Block figures come from one run of `signoff sim signoff/karvel.toml pump pump_charge modulation pfd divider filter_buffer bias clock_buffer --corner tt --samples 0`, and the ring's from `signoff sim signoff/karvel.toml ring_tuning --corner tt` after its band switches were moved, except where a row names another run.

### Closed loop

| figure | value | run |
|---|---|---|
| phase error over the last 20 reference cycles (row lock_typical, limit 100 ps) | 65.6 ps | `signoff run signoff/karvel.toml` by `.ci/run` on a clean clone, bench loop at tt |
| phase error at the first comparison | 2054 ps (feedback late) | same run |
| preset band and control voltage, Kv there | band 14, 0.8085 V, 172 MHz/V | same run |
| CPU time of the corner, preset included | 34.3 min | same run |
| the same at ff (1.89 V, -40 °C) | 5.8 ps, from 2053 ps, band 9 at 1.006 V, 36.1 min | same run, bench loop at ff |

![Lock transient at tt](doc/lock_tt.png)

The loop bench runs the whole analog core on transistors at N = 16 in acquisition mode, with the reference entering through 50 Ω with 100 ps edges. It first presets the band and the control voltage as the start-up calibration would, by binary search over the bands and a secant search on control, each point a free-running run of the open core. It then places the reference 2.1 ns ahead of the divider's first feedback edge after release and runs 4.5 µs. The phase error is taken at the PFD's inputs, edge by edge, by the product's own measurement code (`model/karvel/edges.py`). The output clock stays gated, as the sequencer keeps it until the lock flag.

At ss (1.71 V, 125 °C) no band reaches 800 MHz within the usable control range (band 15 would need 2.11 V), so the bench stops there after the preset, and row lock stays open. At ff the loop locks to 5.8 ps.

The run takes 34 CPU minutes at tt, more than the 30 minutes a corner that the specification allows for the whole transistor loop. The split it permits is planned for when the model exists: the settling run with the ring and divider behavioural, fitted to their benches at each corner, and ten reference cycles on transistors alone, started in lock, showing the right count and a correction of the right sign.

### Blocks

| block | figure | value |
|---|---|---|
| ring and v_to_i | lowest and highest frequency over 16 bands, control 0.5 to 1.3 V | 360 to 925 MHz |
| | band 0, control 0.5 / 0.9 / 1.3 V | 360 / 400 / 431 MHz |
| | band 8, control 0.5 / 0.9 / 1.3 V | 518 / 575 / 618 MHz |
| | band 15, control 0.5 / 0.9 / 1.3 V | 782 / 863 / 925 MHz |
| | smallest band width, smallest overlap, largest centre step | 16.5%, 11.1%, 6.9% |
| | g = (df/dV)/f over the bands | 0.206 to 0.222 per volt |
| | 800 MHz: band, control, Kv | band 14, 0.836 V, 174 MHz/V |
| | power at 800 MHz | 1.96 mW |
| pump_proportional | up / down at code 15, acquisition | 14.15 / 13.93 µA (match 1.6%) |
| | up / down at code 15, tracking | 485.1 / 484.0 nA (match 0.2%) |
| | forced up current | 14.15 µA |
| pump_integral | up / down at code 15, acquisition | 14.11 / 14.02 µA (match 0.6%) |
| | up / down at code 15, tracking, fired one cycle in 16 | 151.6 / 151.0 nA (match 0.4%) |
| | net charge into a held C1 per reference cycle, tracking code 15, real buffer | 1.97 aC (limit 20 aC) |
| | the same under mismatch, worst of 10 samples (row pump_charge_mismatch) | 2.99 aC, from `signoff sim signoff/karvel.toml pump_charge --corner tt --samples 10` |
| pump_modulation | full scale, LSB | 1452 nA, 5.99 nA |
| | up against down at code 128 | -0.09% |
| | calibration leg on / off | 29.5 µA / 0.04 nA |
| pfd | up and down pulse in phase, reset pulse | 416 / 415 ps, 368 ps |
| | width difference at 20 ps offset (no dead zone) | 22.7 ps |
| | up with feedback 1 ns late | 1410 ps |
| divider | feedback at 850 MHz input, N = 8 / 16 | 106.25 / 53.125 MHz, exact over every period |
| | reset release to first feedback edge, N = 16 | 15.9 input cycles |
| | count prescaler bit 5 period | 64.0 input cycles |
| | power at 800 MHz | 0.37 mW |
| filter_buffer | offset at 0.5 / 0.9 / 1.3 V input | 8.6 / 0.75 / -4.3 mV |
| | Gm at 0.5 / 0.9 / 1.3 V, from ±30 µA load steps | 0.59 / 0.98 / 0.88 mS |
| | power | 0.18 mW |
| loop_filter | R1 acquisition / tracking | 21.1 / 10.9 kΩ |
| | preset of C1 to vdd/2 within 10 mV | 532 ns |
| bias | each output, supply | 9.97 µA, 50.6 µA |
| | enable to ready, to output within 10% | 38 ns, 76 ns |
| clock_buffer | duty cycle at 800 MHz into a 100 fF pad-driver input | 49.6% |
| | shortest pulse around asynchronous enable edges | 618 ps (49.4% of a period) |
| | power at 800 MHz | 0.52 mW |

![Ring tuning at tt](doc/tuning_tt.png)

Only the typical corner has been run for the blocks, apart from one ring_tuning run at -40 °C and 125 °C (`--at temp=-40,125`): band 14 at 0.9 V runs at 857 MHz cold, 811 MHz at 27 °C and 725 MHz hot, about -1000 ppm/°C, which the band choice cannot absorb (pending item band_drift). What is still open, with the reason, is in `signoff/pending`, which CI prints.

## Running it

The project needs the `signoff` command, ngspice, xschem and the sky130A kit under `$PDK_ROOT`, all present on the project's machines, and Python 3 with the packages in `requirements.txt`. `signoff` is the project's sign-off: its last line gives the verdict, and only SIGNOFF PASS is signed off. Until every row is met it ends SIGNOFF OPEN, with each open item listed in `signoff/pending`.

```
make setup signoff    # install the Python packages, netlist the schematics and run the whole sign-off
make test             # unit tests of the measurement code
```

CI runs `.ci/run`, which installs what it uses, runs both of these and prints the open items. The closed loop runs at every corner in the sign-off and takes the longest. A single bench can be run while designing, for example `signoff sim signoff/karvel.toml ring_tuning --corner tt`.

## Layout of the project

| folder | contents |
|---|---|
| analog/ | one xschem schematic a leaf block, and `karvel_analog.spice`, the hand-written level above them |
| benches/ | ngspice testbenches of the blocks and the closed-loop bench `loop.py`; `behavioural/` holds the stand-ins used only to bring the loop up |
| model/ | the Python package `karvel`: edge and phase-error measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, failure log and plots |
| tests/ | unit tests, with their inputs in tests/cases and tests/fixtures |

Netlists, simulation output and waveforms are built into `build/` and never committed.
