# Karvel datasheet

Karvel is a spread-spectrum clock generator for the CK and strobe launch path of a DDR memory controller on SKY130 (sky130A). It multiplies a 50 MHz reference by N = 8 to 16, giving 400 to 800 MHz in 50 MHz steps, and spreads the output by ±0.25% or ±0.5% about its centre with a triangle at the reference over 512 (97.66 kHz). The IP has two parts. The analog core (`karvel_analog`) is a charge-pump PLL with a dual-path loop filter, a current-starved ring of 16 bands and a gated clock buffer. The controller (`karvel_control`, SystemVerilog clocked by the reference) calibrates the loop, runs acquisition, lock, tracking, standby and the spread triangle, and holds the APB registers.

## Block diagram

```
                               APB (8-bit address, 32-bit data)
                                  │
 reference 50 MHz ──┬──► clk  karvel_control ──► lock
                    │          │          ▲
                    │          │          │
                    │  enable, preset,    ready,
                    │  modes, codes,      count0..5
                    │  gates, triangle    │
                    │          │          │
                    │          ▼          │
                    └──► ref  karvel_analog ──► ck_out (pad-driver input, 100 fF)
```

Inside the analog core:

```
 ref 50 MHz ──► pfd ──► pump_proportional ──────────────► control ──► v_to_i ──► ring ──► clock_buffer ──► ck_out
                 ▲  └─► pump_integral ──► integral (C1)      ▲   (R1, C2)    (trim)    │  (16 bands)  (gated, 100 fF)
                 │      pump_modulation ──►     │            │                          │
                 │                              └─► filter_buffer ──────────────────────┘
                 └──────────────────────── divider (÷N, N = 8..16) ◄──────────────────────┘
                                           count prescaler (÷64, gated) ──► karvel_control (50 MHz, APB)
```

In acquisition the proportional and integral pumps run at equal currents, and the zero resistor is R1 (8.5 kΩ) and R2 (12.7 kΩ) in series, about 21.2 kΩ. In tracking R2 is shorted (about 8.7 kΩ), the proportional pump runs fifty times the integral pump's mean, and the 75 pF MIM capacitor C1 acts as 3.75 nF. C2 (3.8 pF) is never switched. The filter buffer copies C1's voltage to the resistor path and holds the dump node of every pump. The modulation pump drives a square-wave current into C1, so the control node carries the triangle and the loop's high-pass leaves it almost untouched.

## Operating conditions

| condition | value |
|---|---|
| supply (vdd) | 1.8 V nominal, figures at 1.71, 1.8 and 1.89 V |
| temperature | -40 to 125 °C |
| process | sky130A, corners below |
| reference | 50 MHz, one clock into `ref` of the core and `clk` of the controller |
| output | N × 50 MHz, N = 8 to 16, from `ck_out` into the 100 fF pad-driver input |
| spread | centre spread, ±0.25% or ±0.5%, triangle at 97.66 kHz |
| logic | sky130_fd_sc_hd at 50 MHz |

The figures are given at these corners.

| corner | process | vdd (V) | temperature (°C) | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| ss | ss | 1.71 | 125 | high |
| ff | ff | 1.89 | -40 | low |

Each block's shortest bench was also run once at four crossings of the ranges (ss at -40 °C, ff at 125 °C and 1.71 V, and ss and ff with the other passives), with the extracted ring in benches ring, outbuf and divider, and every row is met there (Corner crossings, `make crossings` on commit 46f12d7, with the ring at ff, -40 °C and high passives on commit 2739bbd). Rows pump_charge_mismatch (10 samples at tt) and duty_cycle_low and duty_cycle_high (30 samples at ss) include mismatch, and the duty cycle was also run over 30 mismatch samples at ss and -40 °C (`make outbuf-cold` on commit 32f4444).

## Pins

### Analog core

Subcircuit `karvel_analog` in `analog/karvel_analog.spice`. Buses are single pins, with bit 0 on the pin ending in 0. Every input from the controller is a CMOS level at vdd, driven by a flop of the controller on the reference edge named in the domain column.

| pin | direction | domain | function |
|---|---|---|---|
| vdd, vss | supply | | 1.8 V supply and ground |
| ref | in | reference | 50 MHz reference into the PFD |
| enable | in | rising edge | powers the bias, filter buffer and v_to_i, and is low in off and standby |
| ready | out | asynchronous | the bias has started |
| preset | in | rising edge | presets C1 and C2 to mid-range |
| pfd_enable | in | rising edge | PFD on, in closed loop only |
| acquire | in | rising edge | high for acquisition (R2 in, acquisition currents), low for tracking (R2 shorted, tracking currents) |
| fire | in | falling edge | fires the integral pump in tracking, one reference cycle in 16 |
| divider_reset | in | rising edge | holds the ÷N divider in reset, which is released on the first falling ring edge after the pin falls |
| force_up, force_down | in | rising edge | forces the proportional pump up or down (window P) |
| pump_code0..4 | in | rising edge | current code of the proportional and integral pumps |
| band0..3 | in | rising edge | ring band (capacitor bank on every ring node) |
| trim0..2 | in | rising edge | trim of the ring current in v_to_i |
| ratio0..4 | in | rising edge | divider ratio N, 8 to 16 |
| modulation_enable | in | falling edge | modulation pump on while the triangle runs |
| raise | in | falling edge | direction of the modulation current, high into C1 |
| chop | in | falling edge | swaps the modulation pump's two DACs, toggled every triangle period |
| modulation_code0..7 | in | falling edge | modulation DAC code |
| calibrate_up, calibrate_down | in | rising edge | calibration leg of the modulation pump, about 30 µA sourced into or sunk from C1 |
| count_enable | in | rising edge | gate of the ÷64 count prescaler |
| count0..5 | out | ring | prescaler bits, frozen while count_enable is low |
| output_enable | in | rising edge | clock buffer enable, made glitch-free inside the buffer |
| ck_out | out | ring | output clock, N × 50 MHz |
| feedback | out | ring | divider output, the PFD's feedback input |

### Controller

Module `karvel_control` in `rtl/karvel_control.sv`. Every flop is clocked by `clk`. Each pin to the analog core has the name of the core's pin, except `modulation_raise`, which drives `raise`, and the buses, which drive the numbered pins.

| pin | direction | domain | reset | function |
|---|---|---|---|---|
| clk | in | reference | | 50 MHz reference, the only clock |
| reset_n | in | asynchronous | | active-low reset, released through two flops |
| psel, penable, pwrite | in | clk | | APB control |
| paddr[7:0] | in | clk | | APB byte address |
| pwdata[31:0] | in | clk | | APB write data |
| prdata[31:0] | out | clk | 0 | APB read data, zero outside a good read |
| pready | out | | 1 | tied high, no wait states |
| pslverr | out | clk | 0 | APB error (Registers, Errors) |
| lock | out | rising edge | 0 | lock flag |
| ready | in | asynchronous | | from the core, through two flops |
| count[5:0] | in | asynchronous | | from the core's prescaler, through two flops. Bit 5 is read while the prescaler runs, and all six bits once it is frozen |
| enable | out | rising edge | 0 | to the core |
| preset | out | rising edge | 0 | to the core |
| pfd_enable | out | rising edge | 0 | to the core |
| acquire | out | rising edge | 0 | to the core |
| fire | out | falling edge | 0 | to the core |
| divider_reset | out | rising edge | 1 | to the core |
| force_up, force_down | out | rising edge | 0 | to the core |
| pump_code[4:0] | out | rising edge | 0 | to the core |
| band[3:0] | out | rising edge | 0 | to the core |
| trim[2:0] | out | rising edge | 0 | to the core |
| ratio[4:0] | out | rising edge | 16 | to the core |
| modulation_enable | out | falling edge | 0 | to the core |
| modulation_raise | out | falling edge | 0 | to the core's raise |
| chop | out | falling edge | 0 | to the core |
| modulation_code[7:0] | out | falling edge | 0 | to the core |
| calibrate_up, calibrate_down | out | rising edge | 0 | to the core |
| count_enable | out | rising edge | 0 | to the core |
| output_enable | out | rising edge | 0 | to the core |

The pins on the falling edge switch half a reference period after the rising edge, away from the PFD pulses, so no pump pulse is cut short. On the first rising edge after the reset's release the code pins take the sequencer's values (band 0, trim 4, pump code 16).

## Registers

APB with an 8-bit byte address and 32-bit data. Every transfer takes its setup and access cycles with no wait state. Reads have no side effects. Bits not listed read 0 and are ignored on a write, except in RATIO (Errors).

| address | name | access | reset |
|---|---|---|---|
| 0x00 | CONTROL | RW | 0x00000000 |
| 0x04 | RATIO | RW | 0x00000010 |
| 0x08 | STATUS | RO | 0x00000000 |
| 0x0C | CODES | RO | 0x00001040 |
| 0x10 | OVERRIDE | RW | 0x00001040 |
| 0x14 | TIMING | RW | 0x0FE0C808 |
| 0x18 | CONSTANTS | RW | 0x21CA0294 |
| 0x1C | PUMP_COUNTS | RO | 0x00000000 |
| 0x20 | MODULATION_COUNTS | RO | 0x00000000 |
| 0x24 | LOCK_COUNTS | RO | 0x00000000 |
| 0x28 | SLEW | RO | 0x00000000 |

### Fields

| register | bits | field | access | reset | function |
|---|---|---|---|---|---|
| CONTROL | 0 | enable | RW | 0 | runs the sequence. Clearing it turns the core off and discards the codes |
| CONTROL | 1 | standby | RW | 0 | with enable set, turns the core off and keeps the codes |
| CONTROL | 2 | output_allowed | RW | 0 | lets the output clock run once locked |
| CONTROL | 3 | spread_enable | RW | 0 | spread on, in tracking |
| CONTROL | 4 | spread_deep | RW | 0 | ±0.5% when set, else ±0.25% |
| CONTROL | 8 | clear_lost | W1C | 0 | a 1 clears STATUS.lost and reads 0. The same write also writes bits 0 to 4 |
| RATIO | 4:0 | ratio | RW | 16 | N, 8 to 16. A good write while enabled restarts the sequence, even with the same N, and in standby discards the codes |
| STATUS | 4:0 | state | RO | 0 | sequencer state (table below) |
| STATUS | 8 | lock | RO | 0 | lock flag, one cycle ahead of the lock pin |
| STATUS | 9 | lost | RO | 0 | sticky loss of lock, cleared by CONTROL.clear_lost. A loss in the same cycle wins |
| STATUS | 10 | failed | RO | 0 | calibration failed |
| STATUS | 13:12 | failure_cause | RO | 0 | 1 band, 2 pump, 3 modulation or slew |
| CODES | 3:0 | band | RO | 0 | band in use, the override's if set |
| CODES | 6:4 | trim | RO | 4 | trim in use, the override's if set |
| CODES | 12:8 | pump_code | RO | 16 | pump code in use, the override's if set |
| CODES | 23:16 | modulation_code | RO | 0 | full-depth (±0.5%) modulation code, the override's if set |
| OVERRIDE | 3:0 | band_manual | RW | 0 | band while band_trim_override is set |
| OVERRIDE | 6:4 | trim_manual | RW | 4 | trim while band_trim_override is set |
| OVERRIDE | 12:8 | pump_manual | RW | 16 | pump code while pump_override is set, except in window P |
| OVERRIDE | 23:16 | modulation_manual | RW | 0 | full-depth modulation code while modulation_override is set |
| OVERRIDE | 28 | band_trim_override | RW | 0 | holds band and trim and skips the search |
| OVERRIDE | 29 | pump_override | RW | 0 | holds the pump code and skips window P's range check |
| OVERRIDE | 30 | modulation_override | RW | 0 | holds the modulation code. Window B and its checks still run |
| TIMING | 7:0 | acquire_wait | RW | 8 | reference cycles from the start of acquisition to the first lock window |
| TIMING | 19:8 | track_wait | RW | 200 | reference cycles from the lock flag to the step to tracking |
| TIMING | 27:20 | centre_correction | RW | 0x01 | signed correction of window B's centre error in half counts (+0.5 count) |
| CONSTANTS | 15:0 | pump_constant | RW | 660 | pump code constant (below) |
| CONSTANTS | 31:16 | modulation_constant | RW | 8365 | modulation code constant (below) |
| PUMP_COUNTS | 11:0 | pump_count_up | RO | 0 | window P count, pump forced up |
| PUMP_COUNTS | 27:16 | pump_count_down | RO | 0 | window P count, pump forced down |
| MODULATION_COUNTS | 11:0 | modulation_count_high | RO | 0 | window B count after the leg up |
| MODULATION_COUNTS | 27:16 | modulation_count_low | RO | 0 | window B count after the leg down |
| LOCK_COUNTS | 11:0 | lock_count | RO | 0 | last lock window's count, against 64 N |
| LOCK_COUNTS | 27:16 | search_count | RO | 0 | count of the band and trim chosen, against the search target |
| SLEW | 31:0 | slew | RO | 0 | stored slew in reference cycles of the calibration leg, signed 8 bits extended to 32 |

Overrides act at once in every state. The counts are oscillator cycles over the window.

### Errors

PSLVERR is asserted in the access phase, and the transfer changes nothing, when:
- the address is not one of the eleven above (unaligned addresses included),
- a write goes to a read-only register (STATUS, CODES and the count and slew registers), or
- a write to RATIO holds a value outside 8 to 16 in bits 4:0 or any bit set in 31:5.

An error read returns 0.

### States

| STATUS.state | name | STATUS.state | name |
|---|---|---|---|
| 0 | off | 10 | slew |
| 1 | bias | 11 | acquire |
| 2 | search | 12 | track |
| 3 | pump_up | 13 | fail |
| 4 | pump_down | 14 | standby |
| 5 | leg_up | 15 | relock_preset |
| 6 | modulation_high | 16 | relock_replay |
| 7 | leg_down | 17 | relock_count |
| 8 | modulation_low | 18 | relock_trim |
| 9 | leg_return | | |

### Calibration arithmetic

Window W is in reference cycles and N W is about 1024 oscillator cycles (table under Cold start). Every quotient is rounded.

| result | from | range |
|---|---|---|
| pump code | pump_constant × N W / (1024 × (pump_count_up - pump_count_down)) | 1 to 31 |
| modulation code (±0.5%) | modulation_constant × N W / (1024 × (modulation_count_high - modulation_count_low)) | at most 255 |
| slew (cycles, signed) | 20 × (2 N W - high - low + centre_correction) / (high - low) | at most 63 |
| relock trim (cycles, signed) | 40 W × (64 N - relock count) / (64 × (high - low)) | at most 63 |

A calibration fails when the count of the band and trim chosen lies more than target/32 (rounded down) + 1 counts from the search target (cause 1), when a window P difference is negative or outside 40 to 250 counts (cause 2), or when a window B difference is negative or outside 40 to 250 counts or the slew exceeds 63 cycles (cause 3). The checks of windows P and B are acted on once window B has been counted.

## Timing

Times come from the RTL in reference cycles (20 ns). Measured times come from bench model, which runs the RTL sequencer against the model in cocotb and Icarus, and are named with their run.

### Cold start

The sequence starts when CONTROL.enable is set with standby clear. The enable pin rises two reference cycles after the APB write. enable and divider_reset then stay high until acquisition, and preset until the end of the search, so the table gives only the pins that change. Each count window also takes a few cycles to open its gate and read the frozen prescaler.

| step (state) | length (reference cycles) | pins high | ends when |
|---|---|---|---|
| bias (1) | at least 30 (0.6 µs) | enable, preset, divider_reset | 30 cycles have passed and ready is seen |
| band and trim search (2) | 7 to 9 windows of 128/N | count_enable in each window | the band (trim at 4) and then the trim are searched from the top bit, with one more count of a neighbouring code where it is needed, and the code nearer the target is kept |
| window P (3, 4) | 2 + W with force_up, then W with force_down | force_up or force_down, count_enable | pump code 16 throughout. The down current settles while the up window's count is read |
| leg up (5) | 20 (0.4 µs) | calibrate_up | |
| window B high (6) | 2 + W | count_enable | |
| leg down (7) | 40 (0.8 µs) | calibrate_down | |
| window B low (8) | 2 + W | count_enable | |
| return leg and slew (9, 10) | 20 + slew net, signed | calibrate_up, turning to calibrate_down when the net is negative | slew at most 63 cycles |
| acquisition (11) | acquire_wait (8), then lock windows of 64 | enable, pfd_enable, acquire, count_enable in each window. divider_reset falls | a window's count lies within ±1 of 64 N, which raises the lock flag |
| lock pin | one cycle after the flag | lock | |
| output enable | one cycle after the lock pin | output_enable, when CONTROL.output_allowed is set | |
| step to tracking (12) | track_wait (200, 4 µs) after the flag | enable, pfd_enable, fire one cycle in 16 | acquire falls |

The windows scale with N so that each holds about the same number of oscillator cycles, which makes N = 8 the longest start.

| N | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|
| window W (P and B) | 128 | 114 | 102 | 93 | 85 | 79 | 73 | 68 | 64 |
| N W | 1024 | 1026 | 1020 | 1023 | 1020 | 1027 | 1022 | 1020 | 1024 |
| search window | 16 | 14 | 13 | 12 | 11 | 10 | 9 | 9 | 8 |
| search target | 128 | 126 | 130 | 132 | 132 | 130 | 126 | 135 | 128 |

Cold start, from the enable pin to the lock pin (row cold_start, limit 20 µs):

| figure (bench model, model, CI of 975497d) | tt | ss | ff |
|---|---|---|---|
| cold start, fastest to slowest of 13 cases (µs) | 11.2 to 17.4 | 11.3 to 17.5 | 11.2 to 17.9 |
| pump codes chosen | 7 | 7 and 8 | 6 and 7 |

The acquisition itself, from a phase error of 2.2 ns at N = 16, reaches 50 ps in 3.70 µs at tt, 4.06 µs at ss and 3.18 µs at ff (bench loop, settling run with the bias, PFD, pumps, filter buffer, loop filter and clock buffer on the schematic, and v_to_i, ring and divider behavioural, CI of a63cd38). The lock flag is raised in acquisition, and the step to tracking and the spread follow behind it. The phase bump at the step is row tracking_step.

### Lock and loss of lock

Lock windows of 64 reference cycles run back to back from acquisition on. The lock flag is raised by the first window whose count lies within ±1 of 64 N. Lock is lost when a window's count differs from 64 N by more than N/2 (rounded down) + 2, a wider limit that covers the spread. A loss of lock sets STATUS.lost, drops lock and output_enable, and reruns the cold start from the bias step with the core left on.

### Standby and relock

Setting CONTROL.standby with enable set takes the sequencer to standby (14) on the next cycle. lock and output_enable fall, the core's enable falls, and band, trim, pump code, modulation code and the stored slew are kept. Clearing standby starts the relock. As in the cold start, enable and divider_reset stay high from the relock preset until acquisition.

| step (state) | length (reference cycles) | pins high | ends when |
|---|---|---|---|
| standby (14) | any | divider_reset | standby is cleared |
| relock preset (15) | at least 30 (0.6 µs) | enable, preset, divider_reset | 30 cycles have passed and ready is seen |
| replay (16) | the stored slew, signed | calibrate_up or calibrate_down | |
| relock count (17) | 2 + 64, then the division | count_enable in the window | the trim is known |
| relock trim (18) | up to 63, signed | calibrate_up or calibrate_down | the stored slew takes the trim, within ±127 |
| acquisition (11) | as in a cold start | enable, pfd_enable, acquire. divider_reset falls | lock flag |

C1 is always preset again, because it can leak to a rail during a long standby at 125 °C. A relock trim over 63 cycles gives way to a cold start. A write of RATIO during standby discards the codes, so leaving standby then runs a cold start, as does every start after enable was cleared.

| figure (bench model, model, CI of 975497d) | tt | ss | ff |
|---|---|---|---|
| relock after standbys of 10 µs and 1 s, enable pin to lock pin (µs) | 3.98 to 4.08 | 4.06 to 4.30 | 3.94 to 4.00 |

The 1 s standby runs with the corner's leakage at 125 °C. Row relock (limit 8 µs) is met and the stretch row relock_fast (4 µs) is missed at tt and ss.

### Spread

CONTROL.spread_enable and spread_deep can be written at any time, but the triangle runs only in tracking, so a spread set earlier starts after the step to tracking. It stops at once when the loop leaves tracking, and ramps up again after the next step.

The triangle period is 512 reference cycles (10.24 µs, 97.66 kHz). A period starts where the triangle rises through its centre, so its first and last segments are half length.

| cycles into the period | 0 to 127 | 128 to 383 | 384 to 511 |
|---|---|---|---|
| raise | high | low | high |
| control node | centre to top | top to bottom | bottom to centre |

The amplitude is counted in 32nds of ±0.5% (16 for ±0.25%, 32 for ±0.5%). The modulation code is the full-depth code × amplitude / 32, rounded down. The amplitude changes only at the start of a period, where chop also toggles. Every enable, disable and depth change steps the amplitude by a sixteenth of its change (rounded up) a period, so it reaches the new setting within 16 periods (8192 cycles, 163.84 µs).

| period after the enable | 1 | 2 | 3 | ... | 16 | 17 on |
|---|---|---|---|---|---|---|
| amplitude at ±0.5% (32nds) | 2 | 4 | 6 | ... | 32 | 32 |
| amplitude at ±0.25% (32nds) | 1 | 2 | 3 | ... | 16 | 16 |

On disable the amplitude steps down the same way, and modulation_enable falls at the end of the last period with a non-zero amplitude. The modulation pins switch on the falling reference edge.

The modulation DAC and the calibration leg share one unit current, so the calibration sets the depth through their ratio and window B's count. The unit current follows the ring's gain at the lock point, which falls as the die warms, by more at ff than at ss, and as the lock point rises, so the depth set at calibration holds over temperature without a new calibration. It reads C1 through a slow copy that follows C1 at once while modulation_enable is low and with a time constant of 0.39, 0.59 and 0.34 ms at tt, ss and ff while the triangle runs (characterisation, CI of 975497d). After a large temperature change in tracking with the spread on, the depth therefore settles within a few milliseconds.

| figure (model, CI of 975497d) | tt | ss | ff |
|---|---|---|---|
| spread error after calibration, 13 cases at the corner (%, row spread_accuracy) | 0.970 to 4.39 | 0.745 to 4.31 | 0.192 to 5.67 |
| spread error at ±0.5% with the codes of a cold start at one end of -40 to 125 °C, run at the other, every N, both ways (%, row spread_drift) | -7.30 to +2.15 | -5.97 to +3.72 | -6.99 to +8.41 |

### Ratio change

A good write of RATIO while enabled and out of standby drives the new N onto the ratio pins on the next rising edge and restarts the sequence on the same edge, whatever the sequencer's state. One cycle later lock, output_enable and pfd_enable fall and divider_reset and preset rise, and the sequence runs as a cold start from the bias step with the core left on, so ready is already seen. No separate time is recorded for it. A write of RATIO in standby discards the codes, and a write while enable is clear only sets N for the next start.

### Calibration failure

A failed calibration sets STATUS.failed and failure_cause and closes the loop in acquisition (state 13) after acquire_wait, with pump code 16 unless pump_override is set and the band and trim of the search. Lock windows run as in acquisition, so the lock flag and output enable can still rise, but there is no step to tracking and no spread. Software must check STATUS.failed. Clearing and setting enable, or writing RATIO, runs the calibration again.

## Figures

The ring is drawn in Magic and every bench that holds it simulates its extracted netlist (capacitance only). The other blocks are xschem schematics with junction areas and estimated wire loads, simulated in ngspice with the kit's models. The two rows tables below come from the CI of 975497d (`.ci/run` on a clean clone of commit 975497d), which ended SIGNOFF PASS on the drawn ring's configuration and SIGNOFF OPEN on Karvel's, and the other tables name their run.

### Rows of the specification

| row | limit | tt | ss | ff | source, run |
|---|---|---|---|---|---|
| range_low (MHz, lowest band at 0.5 V) | at most 398 | 259.9 | 232.7 | 289.2 | extracted ring, CI of 975497d |
| range_high (MHz, highest band at vdd - 0.5 V) | at least 804 | 1050 | 842.3 | 1358 | extracted ring, CI of 975497d |
| band_overlap (%) | at least 1 | 13.8 | 5.99 | 24.9 | extracted ring, CI of 975497d |
| cold_start (µs, worst of 13 cases) | at most 20 | 17.4 | 17.5 | 17.9 | model, CI of 975497d |
| relock (µs, worst) | at most 8 | 4.08 | 4.30 | 4.00 | model, CI of 975497d |
| relock_fast (stretch, µs) | at most 4 | 4.08, missed | 4.30, missed | 4.00 | model, CI of 975497d |
| spread_accuracy (%, worst) | at most 10 | 4.39 | 4.31 | 5.67 | model, CI of 975497d |
| spread_drift (project row, %, worst with the codes of the other temperature end, every N) | at most 10 | 7.30 | 5.97 | 8.41 | model, CI of 975497d |
| spectral_peak (dB) | at least 15 | 15.6 | 15.5 | 15.7 | model, CI of 975497d |
| spectral_peak_stretch (stretch, dB) | at least 17 | 15.6, missed | 15.5, missed | 15.7, missed | model, CI of 975497d |
| tracking_bandwidth (kHz) | 6 to 10 | 7.45 to 8.44 | 7.62 to 8.48 | 8.82 to 9.75 | model, CI of 975497d |
| acquisition_bandwidth (kHz) | 350 to 650 | 414 to 470 | 393 to 439 | 457 to 528 | model, CI of 975497d |
| phase_margin (degrees, least) | at least 45 | 63.4 | 61.8 | 56.0 | model, CI of 975497d |
| period_jitter (ps rms, worst of 400 and 800 MHz, N = 8 and 16) | at most 5 | 1.68 | 1.51 | 1.96 | estimate from the extracted ring's kicks and .noise, shaped by the corner's calibrated tracking loop, CI of 975497d |
| lock_typical, lock (ps over the last 20 cycles, settling run at N = 16) | at most 100 | 29.7 | 50.9 | 2.44 | schematic blocks with v_to_i, ring and divider behavioural (the ring's table from the extracted ring), CI of 975497d |
| phase_step_agreement (%, N = 8) | at most 20 | 2.5 | 2.5 | 3.3 | whole core on transistors with the extracted ring, against the model from block benches alone, CI of 975497d |
| frequency_step_agreement (%, N = 8) | at most 20 | 5.4 | 4.5 | 8.0 | whole core on transistors with the extracted ring, against the model from block benches alone, CI of 975497d |
| duty_cycle_low, duty_cycle_high (%, 800 MHz into 100 fF, lowest and highest of 30 mismatch samples) | 47 to 53 | | 49.30, 51.29 | | extracted ring with schematic v_to_i, bias and clock buffer, CI of 975497d |
| power (mW, 800 MHz, spread on, with the logic) | at most 6 | 4.283 | | | whole core on transistors with the extracted ring, and the routed logic's power in tracking from the flow, CI of 975497d |
| logic_bench (failures) | 0 | 0 | | | RTL in Icarus around the model, CI of 975497d |
| logic_reset (unknown outputs) | 0 | 0 | | | RTL in Icarus, CI of 975497d |
| logic_setup_slack, logic_hold_slack (ns, routed logic at the flow's slow and fast corners with a 5% derate) | at least 0 | 0.444, 0.137 | | | stock OpenROAD flow, CI of 975497d |
| logic_route (detailed-route violations) | 0 | 0 | | | stock OpenROAD flow, CI of 975497d |

Rows logic_bench and logic_reset run at tt only, because RTL simulation has no process corner, and the flow rows time the flow's own slow and fast corners with a 5% derate in one run. The duty-cycle rows are set at ss, with 30 mismatch samples, and power at tt. Of the power, the analog blocks take 3.715 mW (the ring 1.407, v_to_i 0.831, the clock buffer 0.698, the divider 0.306, the filter buffer 0.200 and the modulation pump 0.186) and the logic 0.568 mW.

Bench jitter gives these further figures beside row period_jitter (estimate from the extracted ring with schematic v_to_i, bias and clock buffer, CI of a63cd38). A noiseless transient gives no random jitter, so none is quoted from one.

| figure | N | tt | ss | ff |
|---|---|---|---|---|
| period jitter at 800 MHz (ps rms) | 16 | 0.858 | 0.792 | 1.01 |
| cycle-to-cycle jitter (ps rms) | 8 | 1.50 | 1.63 | 1.69 |
| cycle-to-cycle jitter (ps rms) | 16 | 0.822 | 0.946 | 0.851 |
| accumulated over 50 periods against a 200-period average (ps rms) | 8 | 20.5 | 17.3 | 23.5 |
| accumulated over 50 periods against a 200-period average (ps rms) | 16 | 10.6 | 8.60 | 12.8 |

### Project rows

These rows hold the budgets that the specification's rows rest on.

| row | limit | tt | ss | ff | source, run |
|---|---|---|---|---|---|
| control_noise (ps rms, period jitter of the control path at 400 MHz, N = 8) | at most 1.4 | 1.57, missed | 1.30 | 1.82, missed | estimate from .noise through the extracted ring's starve gains, shaped by the corner's calibrated tracking loop, CI of 975497d |
| band_hold (%, smallest margin) | at least 0.5 | 7.17 | 4.35 | 6.44 | extracted ring, CI of 975497d |
| ring_alone_currents (%, starve current table of bench ring_alone against bias and v_to_i) | at most 0.5 | 0.000 | 0.000 | 0.000 | schematic, CI of 975497d |
| pump_charge_mismatch (aC a cycle, worst of 10 mismatch samples at 0.5 V, vdd/2 and vdd - 0.5 V) | at most 20 | 9.98 | | | schematic, CI of 975497d |
| c1_leakage (nA into C1 at 125 °C) | at most 0.3 | 0.0879 | 0.0878 | 0.0880 | schematic, CI of 975497d |
| modulation_charge (aC a cycle over a triangle period) | at most 20 | 10.8 | 7.67 | 12.3 | schematic, CI of 975497d |
| pump_match_acquisition, pump_match_tracking, pump_match_forced (%) | at most 3 | 1.39, 1.37, 1.39 | 2.31, 1.25, 2.31 | 1.09, 1.73, 1.09 | schematic, CI of 975497d |
| integral_match_acquisition, integral_match_tracking (%) | at most 3 | 1.29, 1.64 | 1.70, 0.952 | 1.89, 2.55 | schematic, CI of 975497d |
| buffer_gm (mS) | at least 0.5 | 0.706 | 0.684 | 0.745 | schematic, CI of 975497d |
| buffer_gm_hot_low (mS, ff at 125 °C and 1.71 V) | at least 0.5 | | | 0.675 | schematic, CI of 975497d |
| pfd_pulse_long, pfd_pulse_short (ps, pulse with both pumps on) | 250 to 550 | 373.3, 373.1 | 500.5, 500.1 | 293.2, 293.1 | schematic, CI of 975497d |
| pfd_dead_zone (charge at ±20 ps against the linear value) | at least 0.8 | 1.19 | 1.15 | 1.22 | schematic, CI of 975497d |
| divider_top (ratios N = 8 to 16 not exact at 1.1 times the ring's highest frequency at the corner) | 0 | 0 | 0 | 0 | schematic divider driven by copies of the extracted ring's outputs, CI of 975497d |
| divider_ratios, divider_prescaler (errors, N = 8 to 16 and the prescaler at 1.1 times the ring's highest frequency) | 0 | 0, 0 | 0, 0 | 0, 0 | schematic divider driven by copies of the extracted ring's outputs, CI of 975497d |
| lock_count (count error over ten transistor cycles, N = 16) | 0 | 0 | 0 | 0 | extracted ring and schematic blocks, CI of 975497d |
| correction_sign (N = 16) | at least 1 | 1 | 1 | 1 | extracted ring and schematic blocks, CI of 975497d |
| tracking_step (ps beyond the range before the step, N = 16) | at most 50 | 25.8 | 30.6 | 7.6 | extracted ring and schematic blocks, CI of 975497d |

## Limitations

Karvel is not signed off. Its configuration ends SIGNOFF OPEN, and the open items are these.

- Row control_noise is missed at tt and ff (1.57 and 1.82 ps against 1.4 ps at 400 MHz, bench jitter, CI of e529226). Row period_jitter is met in the same run.
- The stretch rows relock_fast and spectral_peak_stretch are missed as the table shows.
- Under mismatch the top band can fall short of 800 MHz: at ss, 1.71 V and -40 °C one of 30 mismatch samples tops out at 794 MHz, so N = 16 cannot lock on such a part (open item range_mismatch). Row range_high is met at every corner without mismatch (bench outbuf on the extracted ring, commits e3d9658 and 32f4444).
- Plan figures of the ring are missed on the extracted ring in the CI of a63cd38: the local gain at the lock points (0.200 to 0.395 per volt against 0.2 to 0.3) and the drift from -40 to 125 °C at ss (2.30% against 2%). The lock point after the search is within 0.996% of mid-control at worst (ff), just inside the plan's 1%.
- The triangle on the control node differs from C1's by -2.34 to -3.00% against the plan's 0.5% (bench modulation_charge, schematic, CI of e529226), and the signed slew leaves acquisition -0.14 to +0.08% from the target against the plan's 0.1% (bench logic, model at tt, commit e529226).
- Cold start, relock, spread and the loop bandwidths are model figures, with the model's parameters from block benches at each corner. Rows phase_step_agreement and frequency_step_agreement hold the model to the whole core on transistors.
- The whole core on transistors has not been run through a full settling on the present design. The lock rows rest on the settling run with v_to_i, ring and divider behavioural and on ten transistor cycles in lock.
