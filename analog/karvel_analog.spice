* Karvel analog core: every leaf of the loop, wired as in the block diagram

.subckt karvel_analog vdd vss ref enable ready pfd_enable acquire fire preset divider_reset
+ force_up force_down pump_code0 pump_code1 pump_code2 pump_code3 pump_code4
+ band0 band1 band2 band3 trim0 trim1 trim2 ratio0 ratio1 ratio2 ratio3 ratio4
+ modulation_enable raise chop calibrate_up calibrate_down
+ modulation_code0 modulation_code1 modulation_code2 modulation_code3
+ modulation_code4 modulation_code5 modulation_code6 modulation_code7
+ count_enable count0 count1 count2 count3 count4 count5 output_enable ck_out feedback

* BIAS
xbias vdd vss enable ready bias_proportional bias_integral bias_modulation bias_buffer bias_oscillator bias

* PHASE DETECTOR AND PUMPS
xpfd vdd vss ref feedback pfd_enable up up_b down down_b pfd
xproportional vdd vss up up_b down down_b acquire force_up force_down
+ pump_code0 pump_code1 pump_code2 pump_code3 pump_code4 bias_proportional control buffer pump_proportional
xintegral vdd vss up up_b down down_b acquire fire
+ pump_code0 pump_code1 pump_code2 pump_code3 pump_code4 bias_integral integral buffer pump_integral
xmodulation vdd vss modulation_enable raise chop calibrate_up calibrate_down
+ modulation_code0 modulation_code1 modulation_code2 modulation_code3
+ modulation_code4 modulation_code5 modulation_code6 modulation_code7
+ bias_modulation integral buffer enable pump_modulation

* FILTER
xbuffer vdd vss integral buffer bias_buffer enable filter_buffer
xfilter vdd vss integral control buffer acquire preset loop_filter

* OSCILLATOR
xvtoi vdd vss control enable bias_oscillator trim0 trim1 trim2 band0 band1 band2 band3 starve_p starve_n v_to_i
xring vdd vss starve_p starve_n band0 band1 band2 band3 out_p out_n ring

* DIVIDER AND OUTPUT
xdivider vdd vss out_p out_n ratio0 ratio1 ratio2 ratio3 ratio4 divider_reset feedback
+ count_enable count0 count1 count2 count3 count4 count5 divider
xclock vdd vss out_p out_n output_enable ck_out clock_buffer

* Wire estimates between blocks
cw_up up vss 4f
cw_up_b up_b vss 4f
cw_down down vss 4f
cw_down_b down_b vss 4f
cw_feedback feedback vss 5f
cw_buffer buffer vss 10f
cw_out_p out_p vss 3f
cw_out_n out_n vss 3f
.ends karvel_analog
