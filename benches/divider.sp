divider bench with N of 8 and 16 at 850 MHz, and supply current at 800 MHz

.param fin=850e6 tin={1/fin} edge=200p release=10.3n
.option method=trap

* SUPPLIES
vdd vdd 0 {vdd}
vdd8 vdd8 0 {vdd}
vdd16 vdd16 0 {vdd}

* RING-LIKE CLOCK, ONE DRIVE PER DIVIDER
vp8 sp8 0 pulse(0 {vdd} 0 {edge} {edge} {tin/2-edge} {tin})
vn8 sn8 0 pulse({vdd} 0 0 {edge} {edge} {tin/2-edge} {tin})
rp8 sp8 in_p8 500
rn8 sn8 in_n8 500
cp8 in_p8 0 5f
cn8 in_n8 0 5f
vp16 sp16 0 pulse(0 {vdd} 0 {edge} {edge} {tin/2-edge} {tin})
vn16 sn16 0 pulse({vdd} 0 0 {edge} {edge} {tin/2-edge} {tin})
rp16 sp16 in_p16 500
rn16 sn16 in_n16 500
cp16 in_p16 0 5f
cn16 in_n16 0 5f

* clock_buffer inputs on the same ring outputs
xcbp8 cbp8 in_p8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbn8 cbp8 in_p8 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcbp8b cbn8 in_n8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbn8b cbn8 in_n8 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcbp16 cbp16 in_p16 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbn16 cbp16 in_p16 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcbp16b cbn16 in_n16 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbn16b cbn16 in_n16 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CONTROLS
* reset and count_enable come from logic outputs, modelled as 1 kohm drivers
vhi hi 0 {vdd}
vrst rs 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
rrst rs reset 1k
ven es 0 pwl(0 0 2n 0 2.1n {vdd} 158n {vdd} 158.1n 0)
ren es count_enable 1k

* DIVIDERS
x8 vdd8 0 in_p8 in_n8 0 0 0 hi 0 reset feedback8 count_enable
+ c80 c81 c82 c83 c84 c85 divider
x16 vdd16 0 in_p16 in_n16 0 0 0 0 hi reset feedback16 0
+ c160 c161 c162 c163 c164 c165 divider

* LOADS
* PFD input stand-in with 2 fF of wire
xfp8 fl8 feedback8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfn8 fl8 feedback8 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cf8 feedback8 0 2f
xfp16 fl16 feedback16 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfn16 fl16 feedback16 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cf16 feedback16 0 2f

* one standard-cell flop input on each count bit
.subckt flop_input in vdd
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn out in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
xl80 c80 vdd flop_input
xl81 c81 vdd flop_input
xl82 c82 vdd flop_input
xl83 c83 vdd flop_input
xl84 c84 vdd flop_input
xl85 c85 vdd flop_input
xl160 c160 vdd flop_input
xl161 c161 vdd flop_input
xl162 c162 vdd flop_input
xl163 c163 vdd flop_input
xl164 c164 vdd flop_input
xl165 c165 vdd flop_input

.control
set ok = 1

* RUN AT 850 MHZ
tran 20p 175n 0 20p
let tin = 1/850e6
meas tran vsup avg v(vdd)
let half = vsup/2

* N = 8
let t8a = -1
let t8b = -1
let t8c = -1
meas tran t8a when v(feedback8)=half rise=1
meas tran t8b when v(feedback8)=half rise=2
meas tran t8c when v(feedback8)=half rise=12
* N = 16
let t16a = -1
let t16b = -1
let t16c = -1
meas tran t16a when v(feedback16)=half rise=1
meas tran t16b when v(feedback16)=half rise=2
meas tran t16c when v(feedback16)=half rise=8
* release is resolved on the first falling in_p edge after reset falls
let trel = -1
let tres = -1
meas tran trel when v(reset)=half fall=1
meas tran tres when v(in_p8)=half fall=1 from=trel
* count prescaler
let tc1 = -1
let tc2 = -1
let tc3 = -1
meas tran tc1 when v(c85)=half rise=1
meas tran tc2 when v(c85)=half rise=2
meas tran tc3 when v(c80)=half cross=last
meas tran h0a find v(c80) at=162n
meas tran h1a find v(c81) at=162n
meas tran h2a find v(c82) at=162n
meas tran h3a find v(c83) at=162n
meas tran h4a find v(c84) at=162n
meas tran h5a find v(c85) at=162n
meas tran h0b find v(c80) at=175n
meas tran h1b find v(c81) at=175n
meas tran h2b find v(c82) at=175n
meas tran h3b find v(c83) at=175n
meas tran h4b find v(c84) at=175n
meas tran h5b find v(c85) at=175n
meas tran i850 avg i(vdd8) from=20n to=155n

if t8a gt 0 and t8b gt 0 and t8c gt 0
  let ratio8 = (t8c - t8b)/10/tin
  let fb8 = 1e-6/((t8c - t8b)/10)
  let exact8 = abs(ratio8 - 8) lt 1e-3
  let lat8 = (t8a - tres)/tin
  echo fb_n8_mhz = $&fb8
  echo ratio_n8 = $&ratio8
  echo exact_n8 = $&exact8
  echo latency_n8_cycles = $&lat8
else
  echo ERROR: feedback8 measure failed
  set ok = 0
end
if t16a gt 0 and t16b gt 0 and t16c gt 0
  let ratio16 = (t16c - t16b)/6/tin
  let fb16 = 1e-6/((t16c - t16b)/6)
  let exact16 = abs(ratio16 - 16) lt 1e-3
  let lat16 = (t16a - tres)/tin
  echo fb_n16_mhz = $&fb16
  echo ratio_n16 = $&ratio16
  echo exact_n16 = $&exact16
  echo latency_n16_cycles = $&lat16
else
  echo ERROR: feedback16 measure failed
  set ok = 0
end
if tc1 gt 0 and tc2 gt 0
  let cp = (tc2 - tc1)/tin
  echo count5_period_cycles = $&cp
else
  echo ERROR: count5 measure failed
  set ok = 0
end
* bits must not move once count_enable is low
let moved = abs(h0a-h0b) + abs(h1a-h1b) + abs(h2a-h2b) + abs(h3a-h3b) + abs(h4a-h4b) + abs(h5a-h5b)
let held = moved lt 0.1 and tc3 lt 160e-9
echo count_held = $&held
let p850 = -i850*vsup*1e3
echo power_850_mw = $&p850

* RUN AT 800 MHZ FOR SUPPLY CURRENT
alterparam fin=800e6
reset
tran 20p 45n 0 20p
let i800 = 0
meas tran i800 avg i(vdd8) from=15n to=45n
meas tran vsup avg v(vdd)
let i800_ua = -i800*1e6
let p800 = -i800*vsup*1e3
echo supply_800_ua = $&i800_ua
echo power_800_mw = $&p800
echo bench_ok = $ok
.endc
.end
