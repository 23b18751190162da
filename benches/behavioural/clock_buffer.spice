* Behavioural stand-in for clock_buffer, for loop bring-up benches only
.subckt clock_buffer vdd vss in_p in_n enable out
bout out vss v = v(in_p, vss) * (v(enable) > 0.9)
.ends clock_buffer
