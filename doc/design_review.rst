Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. They worked concrete cases through it and reported the faults below, each with its failing case. The plan was fixed before any circuit was drawn, and no limit was eased. A second reading of the plan added cases 13 to 17. "Not yet" names the part of the work that will cover a case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Pump code set from the capacitor step alone, so both bandwidths follow R1 x C1. At ss and 125 C tracking lands at 10.8 to 11.1 kHz (row 6 to 10 kHz) and acquisition reaches 658 kHz at ff and -40 C.
     - high
     - Window P forces pump_proportional on through R1, which measures Kv x Ip1 x R1, and pump_code is set from it.
     - Not yet: model rows tracking_bandwidth and acquisition_bandwidth at every corner, with the sequencer.
   * - 2
     - A switched 15 pF tracking C2 puts a pole at 403 kHz and takes 10.7% off the triangle's peak-to-peak.
     - high
     - C2 stays 3.8 pF in both modes, and tracking shorts one R1 segment, so the pole sits at 4 MHz.
     - loop_filter schematic (C2 has no switch). Not yet: model rows spread_accuracy and spectral_peak.
   * - 3
     - A linear +-0.5% triangle gives 15.7 dB in a 100 kHz bandwidth, and only 15.2 dB at -10% depth. No reshaped profile reached 17 dB.
     - medium
     - Calibration aims at the setting, and 17 dB stays a stretch row.
     - Not yet: model rows spectral_peak and spectral_peak_stretch.
   * - 4
     - Acquisition started up to 12.6% off target, and phase left at the mode step grows about 60-fold in tracking.
     - high
     - A signed slew after window B starts acquisition within 0.5%. The divider reset is released on a reference edge, and the step waits until the model shows under 50 ps.
     - Not yet: model rows cold_start and relock, and the logic bench's sequence cases.
   * - 5
     - A one-sided band search keeps a band up to one step away. At ss, 125 C and N = 15 the control rails with no calibration failure.
     - high
     - The neighbour band is counted and the nearer kept. Bands are at least 14% wide with centres at most 12% apart. Loss of lock reruns the cold sequence.
     - ring_tuning bench at tt. Not yet: ring rows at every corner, model row cold_start at every N, logic case at a band edge.
   * - 6
     - Disabling +-0.5% spread at a triangle peak leaves C1 25 mV off, and the 9.5 nA integral pump needs milliseconds to remove it.
     - high
     - Enable, disable and depth changes ramp the amplitude over 16 triangle periods. A write of N reruns the cold sequence.
     - Not yet: logic bench cases and the model's phase excursion.
   * - 7
     - The 30 uA calibration leg, steered to the dump node outside its window, moves the buffer's output by a different amount in each window, so the spread comes out 17% low at ss.
     - medium
     - The calibration leg is switched off outside its window.
     - modulation bench (leg current with calibrate low). Not yet: model row spread_accuracy at ss.
   * - 8
     - At 125 C C1 leaks about 50 pA and drifts 0.67 V in a one-second standby.
     - medium
     - On standby exit the controller counts once and slews C1 to the count stored at entry before it acquires.
     - Not yet: model row relock with a standby long enough to reach a rail.
   * - 9
     - Switch charge of about 130 aC a switch, 10 to 30% unbalanced, swamps the 2 aC that the integral pump moves in a tracking cycle.
     - high
     - Tracking uses one R1 segment, so Ip2 is 9.5 nA and the budget 20 aC a cycle. Dummy switches cancel channel charge. Above 20 aC the integral pump fires one cycle in 16.
     - pump_charge bench (net charge per cycle into a held C1 at the tracking code).
   * - 10
     - Jitter was budgeted at 800 MHz only. The same ring gives 5.0 ps at 400 MHz and 5.4 ps with buffer and control path.
     - medium
     - Jitter is budgeted and benched at 400 and 800 MHz, with the ring's phase-noise constant under 6.4e-15 s.
     - Not yet: jitter row period_jitter.
   * - 11
     - A 20 MHz buffer into a 15 pF segment needed 0.46 mW against 0.4 mW for all small blocks.
     - low
     - With C2 at 3.8 pF the buffer is set by Gm (at least 0.5 mS) within 0.2 mW.
     - filter_buffer bench (Gm and supply current). Not yet: power row.
   * - 12
     - The output clock ran ungated, so the DDR CK path saw up to 1.9 times the target frequency during start-up.
     - medium
     - clock_buffer has a glitch-free enable, released by the lock flag and a register bit.
     - clock_buffer bench (enable toggled). Not yet: logic case with no output before lock.
   * - 13
     - A band chosen at one temperature has about 0.6% of control range left after spread, and the ring's fixed current follows supply and temperature, since v_to_i has no bias input. A start at -40 C and a warm-up to 125 C can then run out of range and drop lock.
     - high
     - Still open. The fixed ring current must be compensated for temperature and supply, and the band width and spacing sized so that the drift left after selection fits.
     - ring_tuning at tt, -40 C and 125 C: about -1000 ppm/C, so the case holds and is worse than estimated. Not yet: a run that selects the band at one temperature end and holds lock at the other (pending row band_drift).
   * - 14
     - Spread depth is set once at calibration, and Imod then follows the constant-gm bias. From 25 C to 85 C Imod rises about 20%, so the depth leaves its +-10% window.
     - high
     - Still open. The modulation pump and calibration leg need a temperature-compensated current, and the drift of Imod and g goes into the spread budget.
     - Not yet: spread measured at each temperature end with codes calibrated at the other (pending row spread_drift).
   * - 15
     - A ramp that starts with a full 256-cycle half period and updates amplitude every period leaves net charge on C1, which the 9.5 nA integral pump cannot remove during the ramp.
     - high
     - The triangle starts and ends with a 128-cycle half-length segment, and the amplitude changes only where the triangle crosses its centre.
     - Not yet: the triangle generator in the logic and its bench (pending row triangle_ramp).
   * - 16
     - An exact count of 1024 for the lock flag can fail by one edge on a locked loop, when the gate lies close to a ring edge. A retry takes relock to 8.7 us.
     - medium
     - The lock flag accepts a count error of +-1, and loss of lock has its own wider limit that covers spread.
     - Not yet: the logic bench sweeping the gate delay over one ring period (pending row lock_count).
   * - 17
     - The buffer's offset and the steering nodes' capacitance move charge into C1 every cycle in lock. At 15 mV and 5 fF this is 150 aC, against 20 aC allowed. Measured on the first-cut pump: 3.4 to 87 aC over 10 mismatch samples.
     - high
     - The integral pump fires one reference cycle in 16 at 16 times the current (input fire, gated ahead of the switches), and a cascode isolates its steering nodes. The worst of 10 samples is now 3.0 aC.
     - Row pump_charge_mismatch (pump_charge bench, 10 mismatch samples at tt). Not yet: the worst value passed to the model's spread-on run.
