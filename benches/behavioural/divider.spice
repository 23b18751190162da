* Stand-in for divider in the settling run of the loop bench
* The deck defines divider_delay (counted oscillator edge to feedback edge), divider_offset (extra
* oscillator cycles before the first feedback edge after release) and behavioural_edge.

.subckt divider vdd vss in_p in_n ratio0 ratio1 ratio2 ratio3 ratio4 reset feedback count_enable count0 count1 count2 count3 count4 count5
* Counts the stand-in ring's phase, read from its frequency node, instead of the edges at in_p:
* an edge detector in ngspice moves each feedback edge by up to one time step.
brun run vss v = 0.5 * (1 - tanh(40 * (v(reset, vss) / v(vdd, vss) - 0.5)))
bcount vss cycles i = v(behavioural_ring_ghz, vss) * v(run, vss) - 10 * v(cycles, vss) * (1 - v(run, vss))
ccount cycles vss 1n
.ic v(cycles)=0

bratio ratio vss v = (v(ratio0, vss) > 0.5 * v(vdd, vss)) + 2 * (v(ratio1, vss) > 0.5 * v(vdd, vss))
+ + 4 * (v(ratio2, vss) > 0.5 * v(vdd, vss)) + 8 * (v(ratio3, vss) > 0.5 * v(vdd, vss))
+ + 16 * (v(ratio4, vss) > 0.5 * v(vdd, vss))

* feedback rises when the count passes divider_offset plus every N cycles, delayed by divider_delay,
* and stays low until the first of them
bposition position vss v = (v(cycles, vss) - divider_offset - divider_delay * 1e9 * v(behavioural_ring_ghz, vss)) / v(ratio, vss)
bdrive drive vss v = v(vdd, vss) * v(run, vss) * 0.5 * (1 + tanh(50 * (v(position, vss) - 0.75)))
+ * 0.5 * (1 + tanh(0.3497 / (behavioural_edge * 1e9 * v(behavioural_ring_ghz, vss) + 1e-3) * v(ratio, vss)
+ * sin(6.283185307179586 * v(position, vss))))
rout drive feedback 500

rcount0 count0 vss 10k
rcount1 count1 vss 10k
rcount2 count2 vss 10k
rcount3 count3 vss 10k
rcount4 count4 vss 10k
rcount5 count5 vss 10k
.ends divider
