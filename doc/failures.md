# Design failures

Each entry gives what failed, its cause and its fix, in the order met. Figures are from the schematic at tt unless an entry says otherwise.

## Bias, buffer and loop filter

- The bias core ran at 22 uA and left its outputs in triode at 28 uA. res_high_po is about 0.32 kohm a square in this kit, not the 2 kohm first assumed. The core resistor is now W 0.69, L 36 (17.5 kohm), and R1 of the loop filter is W 1.41, L 44.8 a segment.
- The bias output overshot to 2.5 times its value for about 50 ns after enable, which a 90% rise measure hid. The start-up kick device was too strong. It is now W 0.42, L 4, and settling is measured as the last sample outside +-10%. About 1.7 times overshoot remains.
- The buffer had no headroom with pfet_01v8, whose threshold is about 1.0 V. The bias diode, PMOS tail, PMOS pair and PMOS mirrors are now pfet_01v8_lvt.
- The buffer's PMOS pair had 0.14 V left at 0.5 V input, because narrow NMOS diodes sat at 0.88 V. The diodes were widened (NMOS W 4, PMOS W 8).
- Buffer Gm was 0.42 mS at 0.5 V input, where only the PMOS pair conducts. The pair is now W 40 with a mirror ratio of 6 and tails of 10 uA (P) and 7.5 uA (N).
- The preset left C1 25 mV low, because the divider's PMOS and NMOS switches were unbalanced. Switch widths are now 24 and 6 um with a 2 x 2.3 kohm divider.
- Tracking R1 read 11.5 kohm, because a standard-threshold transmission gate barely conducts at 0.9 V. An LVT gate gives 10.93 kohm.

## Pumps

- The integral pump's tracking current came out 22 to 29% high, with down 10% above up. nfet_01v8 output conductance in weak inversion (+32% from 0.3 to 1.2 V at L 2) was the cause. The sink mirror now has a cascode, and the tracking diode was resized.
- With no mismatch the integral pump put 9.3 aC a cycle into C1. Under mismatch (10 samples) it put 3.4 to 87 aC, 8 samples over the 20 aC limit. Each steering switch charges its node from the dump voltage to the out voltage, so the charge follows the buffer's offset at about 22 aC a millivolt. The integral pump now fires one reference cycle in 16 at 16 times the current, gated ahead of its switches, with a cascode that isolates the steering nodes. The worst of the same 10 samples is now 3.0 aC.
- Acquisition match fell to 7.7% when the sink diode was narrowed with its cascode, because the PMOS copy went into triode at 15 uA. The diode went back to W 8 and only the cascode stayed small, giving 0.63%.
- A modulation code of 0 read 0.39 nA and the LSB 7% high. ngspice's default gmin grows with the multiplier. The DC pump benches use gmin 1e-15.
- The net-charge figure differed by a factor of three between the C1 voltage and the integrated current at reltol 1e-5, because the C1 step is a few microvolts. The bench runs at reltol 1e-6, abstol 1e-13, vntol 1e-8, where both agree within 5%.

## Oscillator

- The first ring ran at about 110 MHz, because pfet_01v8 (threshold near 0.9 V) could not pull up fast enough. The switching and starve PMOS are now pfet_01v8_lvt.
- The native follower would not load at L 1, where the model's bins stop at 0.908 um. It is now L 0.6.
- g fell to 0.12 to 0.16 with poor supply rejection, because the fixed current came from a resistor into starve_n and shrank as control rose. A second native follower from a vdd/2 divider now gives the fixed part.
- Frequency came out 15% low against the first estimate, made without junction areas and wire loads. The v_to_i resistors were reduced.

## PFD, divider and clock buffer

- PFD pulses were 917 ps wide, because the reset-delay inverters at L 0.5 took 160 ps each. At L 0.18 the pulses are 416 ps.
- Clock buffer duty was 48.5%, since the input inverter, limited by the ring's load budget, rises 27 ps slower than it falls. The output PMOS went from 14 to 18 um, giving 49.6%.
- Releasing the divider's reset on a rising input edge would let the first TSPC stage update at the release rather than on a clock edge. The reset synchroniser is clocked on the falling edge. This was found by inspection and never seen in simulation.

## Loop bring-up

The loop was closed on behavioural stand-ins first (benches/behavioural), then blocks were swapped for transistors: bias, buffer and filter first, then PFD, pumps and clock buffer, then ring, v_to_i and divider.

- The behavioural pump moved no charge. Its code sum lacked parentheses, so `v(code0)>0.9 + 2*...` compared against the whole sum. Each comparison is now bracketed.
- With a free-running behavioural divider the PFD saw a feedback edge just after it was enabled and pumped down for 16 ns, so the first cycles ran the wrong way and slipped. The stand-in divider now holds its count while reset is high, as the transistor divider does.
- The loop bench stopped on "time runs backwards". ngspice writes a time point twice at each breakpoint, and the edge finder refused equal times. Repeated points are now taken once, and time that really runs backwards still fails.
- The behavioural loop settles from a 2.4 ns start with a slow tail of about 1.5 us, the R1 x C1 zero at 100 kHz. The bench therefore runs 4.5 us after release.
- With every block on transistors the feedback ran 1% slow at the preset control voltage, and the phase error grew to 3.4 ns before it turned. The preset run held the ring with the divider and clock buffer but without the wire estimates of the level above. The preset now runs the whole analog core with the loop open, so the ring sees exactly the loads of the closed loop.
- The next run locked, but C1 still had to move 26 mV from its preset, and the phase error swung to -1.6 ns and stood at 338 ps after 4 us (row limit 100 ps). The preset measured the ring over its first 17 ns, while the ring's own start-up raises the frequency by about 0.3% within 50 ns. The preset now measures 16 periods from 70 ns, with the divider running as in the loop.
- The first phase error came out 2.97 ns for a planned 2.2 ns, since the divider's release waits for a falling input edge. The open preset run now also gives the time of the first feedback edge after release, and the reference is placed 2.1 ns ahead of it.
- The full transistor loop took about 14 CPU minutes per microsecond. The output clock now stays gated during acquisition, as the sequencer keeps it until the lock flag, and ngspice's bypass of unchanging devices is on. Together they save about 30%.
- With the preset measured from 70 ns and the reference placed from the open run, the reference still met the first feedback edge 1.35 ns early instead of 2.1 ns, so the bench refused the run. The ring starts from its metastable point, and the reference edges at 0 ns in the open run and at 18.5 ns in the closed run set different start-up phases. The reference now stays low until release in both runs, so the two are the same up to release.
- Row lock_typical was still unmet at tt after these changes. Over two runs the loop locked every time, but the phase error was 338 ps (start 2.97 ns, 4 us), then 189 ps (start 1.35 ns, 4.5 us, a start the bench refuses) after the last 20 cycles. The error stalls instead of decaying, because the ring's frequency keeps creeping up. At a fixed control voltage the open core runs 799.97, 800.26, 800.86, 801.23 and 801.51 MHz at 70, 150, 300, 500 and 770 ns, while starve_n and starve_p stay within 40 uV. In a run of the ring alone the floating bottom plate of an off band capacitor (cap1_p3) rises from 0.39 to 0.50 V on average over 1 us, with its minimum near -0.4 V, so the switch junction rectifies the ring's swing and the effective load drifts. Tracking a drift of 0.3 MHz a microsecond takes 190 ps of static phase error at 14 uA into 75 pF. The fix is to hold the off-state plates inside the rails through a weak bias, so that no junction conducts.
- A first fix held each off plate near mid-rail through a weak PMOS (W 0.42, L 4) to vdd and a weak NMOS (W 0.42, L 20) to vss, gated by the band bit. In a 1 us run of the ring alone the creep was gone (period flat within 0.005%, plate between 0.31 V and about 1.55 V), but band 14 at 0.87 V fell from about 818 to 661 MHz. The long channels put about 36 fF of gate-drain capacitance on each plate, which holds the off capacitors nearly on. The change was not kept. The bias needs a high resistance with little capacitance, for example a short device held near its threshold.
- The fix that was kept moves each band switch to the ring node's side, with the capacitor from the switch to vss. An off capacitor then has no floating plate, and the ring node sees only the off switch's drain. In a 1 us run of the ring alone band 14 at 0.87 V held its period within 0.003%. Because an NMOS switch passes a high level poorly, the on capacitors load less than before, and the band floor rose from 366 to 459 MHz. The unit capacitor went from 1.5 to 2.1 um square, which brought the floor back to 360 MHz (ring_tuning at tt).
- With the band switches moved, the loop locks at tt to 65.6 ps over the last 20 cycles from a 2.05 ns start, and at ff to 5.8 ps (`.ci/run` on a clean clone). Row lock_typical is met. At ss no band reaches 800 MHz within the usable control range, so row lock stays open.
