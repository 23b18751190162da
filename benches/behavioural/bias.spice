* Behavioural stand-in for bias, for loop bring-up benches only
.subckt bias vdd vss enable ready bias_proportional bias_integral bias_modulation bias_buffer
iproportional bias_proportional vss 10u
iintegral bias_integral vss 10u
imodulation bias_modulation vss 10u
ibuffer bias_buffer vss 10u
bready ready vss v=v(enable, vss)
.ends bias
