* Behavioural stand-ins for the buffer and the loop filter, for loop bring-up benches only
.subckt filter_buffer vdd vss in out bias enable
rbias vdd bias 80k
ebuffer drive vss in vss 1
rout drive out 2k
.ends filter_buffer

.subckt loop_filter vdd vss integral control buffer acquire preset
c1 integral vss 75p
c2 control vss 3.8p
r1 buffer control 21.2k
.ends loop_filter
