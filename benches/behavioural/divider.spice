* Behavioural stand-in for divider (N = 16 only), for loop bring-up benches only
.subckt divider vdd vss in_p in_n ratio0 ratio1 ratio2 ratio3 ratio4 reset feedback count_enable count0 count1 count2 count3 count4 count5
aadc [in_p reset] [dclock dreset] divider_adc
arun dreset drun divider_not
agate [dclock drun] dgated divider_and
adivide dgated dfeedback divider_sixteen
adac [dfeedback] [feedback] divider_dac
.model divider_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model divider_not d_inverter(rise_delay=1p fall_delay=1p)
.model divider_and d_and(rise_delay=1p fall_delay=1p)
.model divider_sixteen d_fdiv(div_factor=16 high_cycles=8 i_count=8 rise_delay=50p fall_delay=50p)
.model divider_dac dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.ends divider
