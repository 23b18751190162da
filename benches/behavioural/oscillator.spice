* Stand-ins for v_to_i and ring in the settling run of the loop bench
* The deck defines ring_ghz(control), the ring's frequency in GHz at the preset band and trim, and
* behavioural_edge, the 10-90% time of the stand-in divider's feedback edges.

.global behavioural_ring_ghz

.subckt v_to_i vdd vss control enable bias trim0 trim1 trim2 band0 band1 band2 band3 starve_p starve_n
ccontrol control vss {behavioural_control_capacitance}
rbias vdd bias 80k
bstarve_n starve_n vss v = v(control, vss)
bstarve_p starve_p vss v = v(enable, vss)
.ends v_to_i

.subckt ring vdd vss starve_p starve_n band0 band1 band2 band3 out_p out_n
bfrequency behavioural_ring_ghz vss v = (v(starve_p, vss) > 0.5 * v(vdd, vss)) * ring_ghz(v(starve_n, vss))

* phase in cycles: 1 nF charged by 1 A per GHz
* The phase is integrated rather than taken from a resonator, because trapezoidal integration
* warps a resonator's frequency by an amount that follows the time step.
bphase vss phase i = v(behavioural_ring_ghz, vss)
cphase phase vss 1n
.ic v(phase)=0

* The outputs are held, out_p low and out_n high: the stand-in divider counts the phase above, and
* the only other load, the clock buffer, is gated until lock and feeds nothing back. With 800 MHz
* edges on them the first microsecond of the tt settling run gave the same phase errors to 0.1 ps
* and took 18% longer.
bdrive_p drive_p vss v = 0
bdrive_n drive_n vss v = v(vdd, vss)
rout_p drive_p out_p 1k
rout_n drive_n out_n 1k
.ends ring
