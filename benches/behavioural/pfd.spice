* Behavioural stand-in for pfd, for loop bring-up benches only
.subckt pfd vdd vss ref feedback enable up up_b down down_b
aadc [ref feedback enable] [dref dfeedback denable] pfd_adc
ahigh dhigh pfd_high
aup dhigh dref dlow dreset dup dup_b pfd_flop
adown dhigh dfeedback dlow dreset ddown ddown_b pfd_flop
alow dlow pfd_low
aboth [dup ddown] dboth pfd_delay
adisable denable ddisable pfd_not
aor [dboth ddisable] dreset pfd_or
adac [dup dup_b ddown ddown_b] [up up_b down down_b] pfd_dac
.model pfd_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model pfd_dac dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.model pfd_high d_pullup
.model pfd_low d_pulldown
.model pfd_flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=30p fall_delay=30p)
.model pfd_delay d_and(rise_delay=350p fall_delay=50p)
.model pfd_not d_inverter(rise_delay=10p fall_delay=10p)
.model pfd_or d_or(rise_delay=10p fall_delay=10p)
.ends pfd
