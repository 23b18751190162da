Proportional and integral pump currents at held output
.option method=trap reltol=1e-4 abstol=1e-15 gmin=1e-15

vdd vdd 0 {vdd}

* BIAS STAND-IN
iref vdd reference 10u
xreference reference reference 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xsink_proportional bias_proportional reference 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xsink_integral bias_integral reference 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1

* CONTROLS
vup up 0 0
vup_b up_b 0 {vdd}
vdown down 0 0
vdown_b down_b 0 {vdd}
vacquire acquire 0 {vdd}
vfire fire 0 {vdd}
vforce force 0 0
vcode0 code0 0 {vdd}
vcode1 code1 0 {vdd}
vcode2 code2 0 {vdd}
vcode3 code3 0 {vdd}
vcode4 code4 0 0

* HELD FILTER NODES
vout_proportional out_proportional 0 0.9
vdump_proportional dump_proportional 0 0.9
vout_integral out_integral 0 0.9
vdump_integral dump_integral 0 0.9

xproportional vdd 0 up up_b down down_b acquire force code0 code1 code2 code3 code4
+ bias_proportional out_proportional dump_proportional pump_proportional
xintegral vdd 0 up up_b down down_b acquire fire code0 code1 code2 code3 code4
+ bias_integral out_integral dump_integral pump_integral

.control
* idle, acquisition code 15
op
let value = v(vdd)
set high = "$&value"
let value = 1e9 * i(vout_proportional)
set prop_idle_na = "$&value"
let value = 1e9 * i(vout_integral)
set int_idle_na = "$&value"

* up and down, acquisition code 15
alter vup dc = $high
alter vup_b dc = 0
op
let value = 1e6 * i(vout_proportional)
set prop_up_acq_ua = "$&value"
let value = 1e6 * i(vout_integral)
set int_up_acq_ua = "$&value"
alter vup dc = 0
alter vup_b dc = $high
alter vdown dc = $high
alter vdown_b dc = 0
op
let value = -1e6 * i(vout_proportional)
set prop_down_acq_ua = "$&value"
let value = -1e6 * i(vout_integral)
set int_down_acq_ua = "$&value"

* tracking code 15
alter vacquire dc = 0
op
let value = -1e9 * i(vout_proportional)
set prop_down_track_na = "$&value"
let value = -1e9 * i(vout_integral)
set int_down_track_na = "$&value"
alter vup dc = $high
alter vup_b dc = 0
alter vdown dc = 0
alter vdown_b dc = $high
op
let value = 1e9 * i(vout_proportional)
set prop_up_track_na = "$&value"
let value = 1e9 * i(vout_integral)
set int_up_track_na = "$&value"

* code 8, tracking then acquisition
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = $high
op
let value = 1e9 * i(vout_proportional)
set prop_up_track8_na = "$&value"
let value = 1e9 * i(vout_integral)
set int_up_track8_na = "$&value"
alter vacquire dc = $high
op
let value = 1e6 * i(vout_proportional)
set prop_up_acq8_ua = "$&value"
let value = 1e6 * i(vout_integral)
set int_up_acq8_ua = "$&value"
alter vup dc = 0
alter vup_b dc = $high
alter vdown dc = $high
alter vdown_b dc = 0
op
let value = -1e6 * i(vout_proportional)
set prop_down_acq8_ua = "$&value"
let value = -1e6 * i(vout_integral)
set int_down_acq8_ua = "$&value"
alter vacquire dc = 0
op
let value = -1e9 * i(vout_proportional)
set prop_down_track8_na = "$&value"
let value = -1e9 * i(vout_integral)
set int_down_track8_na = "$&value"

* force with up and down low, acquisition code 15
alter vdown dc = 0
alter vdown_b dc = $high
alter vacquire dc = $high
alter vcode0 dc = $high
alter vcode1 dc = $high
alter vcode2 dc = $high
alter vforce dc = $high
op
let value = 1e6 * i(vout_proportional)
set prop_force_ua = "$&value"

* integral pump not fired, up high, tracking code 15
alter vforce dc = 0
alter vacquire dc = 0
alter vup dc = $high
alter vup_b dc = 0
alter vfire dc = 0
op
let value = 1e9 * i(vout_integral)
set int_up_unfired_na = "$&value"

* RESULTS
let value = 200 * ($prop_up_acq_ua - $prop_down_acq_ua) / ($prop_up_acq_ua + $prop_down_acq_ua)
set prop_match_acq_pct = "$&value"
let value = 200 * ($prop_up_track_na - $prop_down_track_na) / ($prop_up_track_na + $prop_down_track_na)
set prop_match_track_pct = "$&value"
let value = 200 * ($int_up_acq_ua - $int_down_acq_ua) / ($int_up_acq_ua + $int_down_acq_ua)
set int_match_acq_pct = "$&value"
let value = 200 * ($int_up_track_na - $int_down_track_na) / ($int_up_track_na + $int_down_track_na)
set int_match_track_pct = "$&value"

echo "prop_up_acq_ua = $prop_up_acq_ua"
echo "prop_down_acq_ua = $prop_down_acq_ua"
echo "prop_match_acq_pct = $prop_match_acq_pct"
echo "prop_up_track_na = $prop_up_track_na"
echo "prop_down_track_na = $prop_down_track_na"
echo "prop_match_track_pct = $prop_match_track_pct"
echo "prop_up_acq8_ua = $prop_up_acq8_ua"
echo "prop_down_acq8_ua = $prop_down_acq8_ua"
echo "prop_up_track8_na = $prop_up_track8_na"
echo "prop_down_track8_na = $prop_down_track8_na"
echo "prop_force_ua = $prop_force_ua"
echo "prop_idle_na = $prop_idle_na"
echo "int_up_acq_ua = $int_up_acq_ua"
echo "int_down_acq_ua = $int_down_acq_ua"
echo "int_match_acq_pct = $int_match_acq_pct"
echo "int_up_track_na = $int_up_track_na"
echo "int_down_track_na = $int_down_track_na"
echo "int_match_track_pct = $int_match_track_pct"
echo "int_up_acq8_ua = $int_up_acq8_ua"
echo "int_down_acq8_ua = $int_down_acq8_ua"
echo "int_up_track8_na = $int_up_track8_na"
echo "int_down_track8_na = $int_down_track8_na"
echo "int_idle_na = $int_idle_na"
echo "int_up_unfired_na = $int_up_unfired_na"
.endc

.end
