* Behavioural stand-ins for the three pumps, for loop bring-up benches only
.subckt pump_proportional vdd vss up up_b down down_b acquire force code0 code1 code2 code3 code4 bias out dump
rbias vdd bias 80k
bpump vss out i = ((v(code0)>0.9) + 2*(v(code1)>0.9) + 4*(v(code2)>0.9) + 8*(v(code3)>0.9) + 16*(v(code4)>0.9))
+ * ((v(acquire)>0.9) * 1u + (v(acquire)<0.9) * 31.25n)
+ * (0.5*(1+tanh(20*(max(v(up), v(force))-0.9))) - 0.5*(1+tanh(20*(v(down)-0.9))))
rdump dump vss 1g
.ends pump_proportional

.subckt pump_integral vdd vss up up_b down down_b acquire fire code0 code1 code2 code3 code4 bias out dump
rbias vdd bias 80k
bpump vss out i = ((v(code0)>0.9) + 2*(v(code1)>0.9) + 4*(v(code2)>0.9) + 8*(v(code3)>0.9) + 16*(v(code4)>0.9))
+ * ((v(acquire)>0.9) * 1u + (v(acquire)<0.9) * 10n) * (v(fire)>0.9)
+ * (0.5*(1+tanh(20*(v(up)-0.9))) - 0.5*(1+tanh(20*(v(down)-0.9))))
rdump dump vss 1g
.ends pump_integral

.subckt pump_modulation vdd vss enable raise chop calibrate code0 code1 code2 code3 code4 code5 code6 code7 bias out dump
rbias vdd bias 80k
rdump dump vss 1g
.ends pump_modulation
