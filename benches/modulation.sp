Modulation pump DAC, raise, chop and calibration leg at held output
.option method=trap reltol=1e-4 abstol=1e-15 gmin=1e-15

vdd vdd 0 {vdd}
vdd_modulation vdd_modulation 0 {vdd}

* BIAS STAND-IN
iref vdd reference 10u
xreference reference reference 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xsink_modulation bias_modulation reference 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1

* CONTROLS
venable enable 0 {vdd}
vraise raise 0 {vdd}
vchop chop 0 0
vcalibrate calibrate 0 0

vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
vcode6 code6 0 0
vcode7 code7 0 0

* HELD FILTER NODES
vout out 0 0.9
vdump dump 0 0.9

xmodulation vdd_modulation 0 enable raise chop calibrate
+ code0 code1 code2 code3 code4 code5 code6 code7
+ bias_modulation out dump pump_modulation

.control
op
let value = v(vdd)
set high = "$&value"

* code 0
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
alter vcode5 dc = 0
alter vcode6 dc = 0
alter vcode7 dc = 0
alter vraise dc = $high
alter vchop dc = 0
op
let value = 1e9 * i(vout)
set mod_code0_raise_chop0_na = "$&value"
alter vraise dc = $high
alter vchop dc = $high
op
let value = 1e9 * i(vout)
set mod_code0_raise_chop1_na = "$&value"
alter vraise dc = 0
alter vchop dc = 0
op
let value = -1e9 * i(vout)
set mod_code0_lower_chop0_na = "$&value"
alter vraise dc = 0
alter vchop dc = $high
op
let value = -1e9 * i(vout)
set mod_code0_lower_chop1_na = "$&value"

* code 1
alter vcode0 dc = $high
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
alter vcode5 dc = 0
alter vcode6 dc = 0
alter vcode7 dc = 0
alter vraise dc = $high
alter vchop dc = 0
op
let value = 1e9 * i(vout)
set mod_code1_raise_chop0_na = "$&value"
alter vraise dc = $high
alter vchop dc = $high
op
let value = 1e9 * i(vout)
set mod_code1_raise_chop1_na = "$&value"
alter vraise dc = 0
alter vchop dc = 0
op
let value = -1e9 * i(vout)
set mod_code1_lower_chop0_na = "$&value"
alter vraise dc = 0
alter vchop dc = $high
op
let value = -1e9 * i(vout)
set mod_code1_lower_chop1_na = "$&value"

* code 128
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
alter vcode5 dc = 0
alter vcode6 dc = 0
alter vcode7 dc = $high
alter vraise dc = $high
alter vchop dc = 0
op
let value = 1e9 * i(vout)
set mod_code128_raise_chop0_na = "$&value"
alter vraise dc = $high
alter vchop dc = $high
op
let value = 1e9 * i(vout)
set mod_code128_raise_chop1_na = "$&value"
alter vraise dc = 0
alter vchop dc = 0
op
let value = -1e9 * i(vout)
set mod_code128_lower_chop0_na = "$&value"
alter vraise dc = 0
alter vchop dc = $high
op
let value = -1e9 * i(vout)
set mod_code128_lower_chop1_na = "$&value"

* code 255
alter vcode0 dc = $high
alter vcode1 dc = $high
alter vcode2 dc = $high
alter vcode3 dc = $high
alter vcode4 dc = $high
alter vcode5 dc = $high
alter vcode6 dc = $high
alter vcode7 dc = $high
alter vraise dc = $high
alter vchop dc = 0
op
let value = 1e9 * i(vout)
set mod_code255_raise_chop0_na = "$&value"
alter vraise dc = $high
alter vchop dc = $high
op
let value = 1e9 * i(vout)
set mod_code255_raise_chop1_na = "$&value"
alter vraise dc = 0
alter vchop dc = 0
op
let value = -1e9 * i(vout)
set mod_code255_lower_chop0_na = "$&value"
alter vraise dc = 0
alter vchop dc = $high
op
let value = -1e9 * i(vout)
set mod_code255_lower_chop1_na = "$&value"

* disabled at full scale
alter venable dc = 0
alter vraise dc = $high
op
let value = 1e9 * i(vout)
set mod_disabled_na = "$&value"
let value = -1e6 * i(vdd_modulation)
set mod_supply_cal_off_ua = "$&value"

* calibration leg on, then off again
alter vcalibrate dc = $high
op
let value = 1e6 * i(vout)
set mod_cal_on_ua = "$&value"
let value = -1e6 * i(vdd_modulation)
set mod_supply_cal_on_ua = "$&value"
alter vcalibrate dc = 0
op
let value = 1e9 * i(vout)
set mod_cal_off_na = "$&value"
let value = 1e9 * i(vdump)
set mod_dump_disabled_na = "$&value"

* RESULTS
let value = ($mod_code255_raise_chop0_na + $mod_code255_raise_chop1_na + $mod_code255_lower_chop0_na + $mod_code255_lower_chop1_na) / 4
set mod_full_scale_na = "$&value"
let value = 1e3 * $mod_cal_on_ua / ($mod_full_scale_na / 255)
set mod_cal_lsb_ratio = "$&value"
let value = 100 * ($mod_code128_raise_chop0_na + $mod_code128_raise_chop1_na - $mod_code128_lower_chop0_na - $mod_code128_lower_chop1_na) / ($mod_code128_raise_chop0_na + $mod_code128_raise_chop1_na + $mod_code128_lower_chop0_na + $mod_code128_lower_chop1_na)
set mod_updown128_pct = "$&value"
let value = 200 * ($mod_code128_raise_chop0_na - $mod_code128_raise_chop1_na) / ($mod_code128_raise_chop0_na + $mod_code128_raise_chop1_na)
set mod_chop_step128_pct = "$&value"

echo "mod_code0_raise_chop0_na = $mod_code0_raise_chop0_na"
echo "mod_code0_raise_chop1_na = $mod_code0_raise_chop1_na"
echo "mod_code0_lower_chop0_na = $mod_code0_lower_chop0_na"
echo "mod_code0_lower_chop1_na = $mod_code0_lower_chop1_na"
echo "mod_code1_raise_chop0_na = $mod_code1_raise_chop0_na"
echo "mod_code1_raise_chop1_na = $mod_code1_raise_chop1_na"
echo "mod_code1_lower_chop0_na = $mod_code1_lower_chop0_na"
echo "mod_code1_lower_chop1_na = $mod_code1_lower_chop1_na"
echo "mod_code128_raise_chop0_na = $mod_code128_raise_chop0_na"
echo "mod_code128_raise_chop1_na = $mod_code128_raise_chop1_na"
echo "mod_code128_lower_chop0_na = $mod_code128_lower_chop0_na"
echo "mod_code128_lower_chop1_na = $mod_code128_lower_chop1_na"
echo "mod_code255_raise_chop0_na = $mod_code255_raise_chop0_na"
echo "mod_code255_raise_chop1_na = $mod_code255_raise_chop1_na"
echo "mod_code255_lower_chop0_na = $mod_code255_lower_chop0_na"
echo "mod_code255_lower_chop1_na = $mod_code255_lower_chop1_na"
echo "mod_full_scale_na = $mod_full_scale_na"
echo "mod_updown128_pct = $mod_updown128_pct"
echo "mod_chop_step128_pct = $mod_chop_step128_pct"
echo "mod_disabled_na = $mod_disabled_na"
echo "mod_cal_on_ua = $mod_cal_on_ua"
echo "mod_cal_off_na = $mod_cal_off_na"
echo "mod_dump_disabled_na = $mod_dump_disabled_na"
echo "mod_supply_cal_on_ua = $mod_supply_cal_on_ua"
echo "mod_supply_cal_off_ua = $mod_supply_cal_off_ua"
echo "mod_cal_lsb_ratio = $mod_cal_lsb_ratio"
.endc

.end
