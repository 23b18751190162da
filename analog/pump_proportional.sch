v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -600 -160 0 0 0.3 0.3 {}
C {iopin.sym} -560 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -60 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 -20 0 0 {name=p3 lab=up}
C {ipin.sym} -560 20 0 0 {name=p4 lab=up_b}
C {ipin.sym} -560 60 0 0 {name=p5 lab=down}
C {ipin.sym} -560 100 0 0 {name=p6 lab=down_b}
C {ipin.sym} -560 140 0 0 {name=p7 lab=acquire}
C {ipin.sym} -560 180 0 0 {name=p8 lab=force_up}
C {ipin.sym} -560 200 0 0 {name=p17 lab=force_down}
C {ipin.sym} -560 220 0 0 {name=p9 lab=code0}
C {ipin.sym} -560 260 0 0 {name=p10 lab=code1}
C {ipin.sym} -560 300 0 0 {name=p11 lab=code2}
C {ipin.sym} -560 340 0 0 {name=p12 lab=code3}
C {ipin.sym} -560 380 0 0 {name=p13 lab=code4}
C {iopin.sym} -560 420 0 0 {name=p14 lab=bias}
C {iopin.sym} -560 460 0 0 {name=p15 lab=out}
C {iopin.sym} -560 500 0 0 {name=p16 lab=dump}

T {REFERENCES} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=2 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=bias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=bias}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {ten 1 uA units} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=M2 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 30 0 0 {name=l5 lab=reference_acquire}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=bias}
C {lab_pin.sym} 260 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=vdd}
T {one unit, 1 uA} 200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M3 W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=reference_acquire}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=reference_acquire}
C {lab_pin.sym} 500 30 0 0 {name=l11 lab=source_acquire}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=vss}
T {DAC unit leg} 440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M4 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l13 lab=source_acquire}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 740 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=vss}
T {copies code switch drop} 680 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M5 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l17 lab=reference_track}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=bias}
C {lab_pin.sym} 980 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=vdd}
T {one unit, 1 uA} 920 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M6 W=0.5 L=2 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=reference_track}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=reference_track}
C {lab_pin.sym} 1220 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=vss}
T {32 units, 31.25 nA each} 1160 50 0 0 0.2 0.2 {}

T {MODE SELECT} -40 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l41 lab=reference_acquire}
C {lab_pin.sym} -20 300 0 0 {name=l42 lab=select}
C {lab_pin.sym} 20 330 0 0 {name=l43 lab=dac_gate}
C {lab_pin.sym} 20 300 0 0 {name=l44 lab=vss}
T {gate line, no DC current} -40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 300 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 270 0 0 {name=l45 lab=reference_track}
C {lab_pin.sym} 220 300 0 0 {name=l46 lab=select_b}
C {lab_pin.sym} 260 330 0 0 {name=l47 lab=dac_gate}
C {lab_pin.sym} 260 300 0 0 {name=l48 lab=vss}
T {gate line, no DC current} 200 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 300 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 330 0 0 {name=l49 lab=select}
C {lab_pin.sym} 460 300 0 0 {name=l50 lab=select_b}
C {lab_pin.sym} 500 270 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 500 300 0 0 {name=l52 lab=vdd}
T {static inverter} 440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 270 0 0 {name=l53 lab=select}
C {lab_pin.sym} 700 300 0 0 {name=l54 lab=select_b}
C {lab_pin.sym} 740 330 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 740 300 0 0 {name=l56 lab=vss}
T {static inverter} 680 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M47 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l208 lab=select_stack1}
C {lab_pin.sym} 1180 300 0 0 {name=l209 lab=acquire}
C {lab_pin.sym} 1220 270 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l211 lab=vdd}
T {nor of acquire and forces} 1160 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 300 0 0 {name=M48 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 330 0 0 {name=l212 lab=select_stack2}
C {lab_pin.sym} 1420 300 0 0 {name=l213 lab=force_up}
C {lab_pin.sym} 1460 270 0 0 {name=l214 lab=select_stack1}
C {lab_pin.sym} 1460 300 0 0 {name=l215 lab=vdd}
T {series stack} 1400 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 300 0 0 {name=M49 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 330 0 0 {name=l216 lab=select_b}
C {lab_pin.sym} 1660 300 0 0 {name=l217 lab=force_down}
C {lab_pin.sym} 1700 270 0 0 {name=l218 lab=select_stack2}
C {lab_pin.sym} 1700 300 0 0 {name=l219 lab=vdd}
T {series stack} 1640 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 300 0 0 {name=M50 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 270 0 0 {name=l220 lab=select_b}
C {lab_pin.sym} 1900 300 0 0 {name=l221 lab=acquire}
C {lab_pin.sym} 1940 330 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 1940 300 0 0 {name=l223 lab=vss}
T {static gate} 1880 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 300 0 0 {name=M51 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 270 0 0 {name=l224 lab=select_b}
C {lab_pin.sym} 2140 300 0 0 {name=l225 lab=force_up}
C {lab_pin.sym} 2180 330 0 0 {name=l226 lab=vss}
C {lab_pin.sym} 2180 300 0 0 {name=l227 lab=vss}
T {static gate} 2120 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=M52 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l228 lab=select_b}
C {lab_pin.sym} 2380 300 0 0 {name=l229 lab=force_down}
C {lab_pin.sym} 2420 330 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 2420 300 0 0 {name=l231 lab=vss}
T {static gate} 2360 350 0 0 0.2 0.2 {}
C {capa.sym} 960 330 0 0 {name=Cw3 value=2f m=1}
C {lab_pin.sym} 960 300 0 0 {name=l57 lab=dac_gate}
C {lab_pin.sym} 960 360 0 0 {name=l58 lab=vss}
T {wire estimate} 920 390 0 0 0.2 0.2 {}

T {CODE DAC} -40 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M15 W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l59 lab=mirror_p}
C {lab_pin.sym} -20 600 0 0 {name=l60 lab=dac_gate}
C {lab_pin.sym} 20 630 0 0 {name=l61 lab=leg0}
C {lab_pin.sym} 20 600 0 0 {name=l62 lab=vss}
T {1 unit} -40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 600 0 0 {name=M16 W=0.5 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 570 0 0 {name=l63 lab=mirror_p}
C {lab_pin.sym} 220 600 0 0 {name=l64 lab=dac_gate}
C {lab_pin.sym} 260 630 0 0 {name=l65 lab=leg1}
C {lab_pin.sym} 260 600 0 0 {name=l66 lab=vss}
T {2 units} 200 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 600 0 0 {name=M17 W=0.5 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l67 lab=mirror_p}
C {lab_pin.sym} 460 600 0 0 {name=l68 lab=dac_gate}
C {lab_pin.sym} 500 630 0 0 {name=l69 lab=leg2}
C {lab_pin.sym} 500 600 0 0 {name=l70 lab=vss}
T {4 units} 440 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=M18 W=0.5 L=2 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l71 lab=mirror_p}
C {lab_pin.sym} 700 600 0 0 {name=l72 lab=dac_gate}
C {lab_pin.sym} 740 630 0 0 {name=l73 lab=leg3}
C {lab_pin.sym} 740 600 0 0 {name=l74 lab=vss}
T {8 units} 680 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=M19 W=0.5 L=2 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l75 lab=mirror_p}
C {lab_pin.sym} 940 600 0 0 {name=l76 lab=dac_gate}
C {lab_pin.sym} 980 630 0 0 {name=l77 lab=leg4}
C {lab_pin.sym} 980 600 0 0 {name=l78 lab=vss}
T {16 units} 920 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M20 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l79 lab=leg0}
C {lab_pin.sym} -20 800 0 0 {name=l80 lab=code0}
C {lab_pin.sym} 20 830 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l82 lab=vss}
T {one switch a unit, low leakage} -40 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 800 0 0 {name=M21 W=0.5 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 770 0 0 {name=l83 lab=leg1}
C {lab_pin.sym} 220 800 0 0 {name=l84 lab=code1}
C {lab_pin.sym} 260 830 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 260 800 0 0 {name=l86 lab=vss}
T {one switch a unit, low leakage} 200 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 800 0 0 {name=M22 W=0.5 L=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 770 0 0 {name=l87 lab=leg2}
C {lab_pin.sym} 460 800 0 0 {name=l88 lab=code2}
C {lab_pin.sym} 500 830 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 500 800 0 0 {name=l90 lab=vss}
T {one switch a unit, low leakage} 440 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=M23 W=0.5 L=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 770 0 0 {name=l91 lab=leg3}
C {lab_pin.sym} 700 800 0 0 {name=l92 lab=code3}
C {lab_pin.sym} 740 830 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 740 800 0 0 {name=l94 lab=vss}
T {one switch a unit, low leakage} 680 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 800 0 0 {name=M24 W=0.5 L=0.5 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 770 0 0 {name=l95 lab=leg4}
C {lab_pin.sym} 940 800 0 0 {name=l96 lab=code4}
C {lab_pin.sym} 980 830 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 980 800 0 0 {name=l98 lab=vss}
T {one switch a unit, low leakage} 920 850 0 0 0.2 0.2 {}

T {SOURCE AND SINK MIRRORS} -40 980 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=M25 W=64 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l99 lab=mirror_p}
C {lab_pin.sym} -20 1100 0 0 {name=l100 lab=mirror_p}
C {lab_pin.sym} 20 1070 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 20 1100 0 0 {name=l102 lab=vdd}
T {wide for headroom at code 31} -40 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1100 0 0 {name=M26 W=64 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1130 0 0 {name=l103 lab=source_up}
C {lab_pin.sym} 220 1100 0 0 {name=l104 lab=mirror_p}
C {lab_pin.sym} 260 1070 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 260 1100 0 0 {name=l106 lab=vdd}
T {up source, matches M25} 200 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1100 0 0 {name=M27 W=64 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1130 0 0 {name=l107 lab=mirror_n}
C {lab_pin.sym} 460 1100 0 0 {name=l108 lab=mirror_p}
C {lab_pin.sym} 500 1070 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 500 1100 0 0 {name=l110 lab=vdd}
T {copy for the sink} 440 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1100 0 0 {name=M28 W=16 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1070 0 0 {name=l111 lab=sink_reference}
C {lab_pin.sym} 700 1100 0 0 {name=l112 lab=mirror_n}
C {lab_pin.sym} 740 1130 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 740 1100 0 0 {name=l114 lab=vss}
T {wide-swing, Vds set by M40} 680 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1100 0 0 {name=M29 W=16 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1070 0 0 {name=l115 lab=sink_cascode}
C {lab_pin.sym} 940 1100 0 0 {name=l116 lab=mirror_n}
C {lab_pin.sym} 980 1130 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 980 1100 0 0 {name=l118 lab=vss}
T {down sink, matches M28} 920 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=M40 W=16 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l200 lab=mirror_n}
C {lab_pin.sym} 1180 1100 0 0 {name=l201 lab=cascode_bias}
C {lab_pin.sym} 1220 1130 0 0 {name=l202 lab=sink_reference}
C {lab_pin.sym} 1220 1100 0 0 {name=l203 lab=vss}
T {holds M28 drain at M29 drain} 1160 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1100 0 0 {name=M41 W=16 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1070 0 0 {name=l204 lab=sink_down}
C {lab_pin.sym} 1420 1100 0 0 {name=l205 lab=cascode_bias}
C {lab_pin.sym} 1460 1130 0 0 {name=l206 lab=sink_cascode}
C {lab_pin.sym} 1460 1100 0 0 {name=l207 lab=vss}
T {cascode, matches M40} 1400 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1100 0 0 {name=M53 W=16 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1130 0 0 {name=l248 lab=cascode_bias}
C {lab_pin.sym} 1660 1100 0 0 {name=l249 lab=mirror_p}
C {lab_pin.sym} 1700 1070 0 0 {name=l250 lab=vdd}
C {lab_pin.sym} 1700 1100 0 0 {name=l251 lab=vdd}
T {quarter of M25} 1640 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1100 0 0 {name=M54 W=0.5 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1070 0 0 {name=l252 lab=cascode_bias}
C {lab_pin.sym} 1900 1100 0 0 {name=l253 lab=cascode_bias}
C {lab_pin.sym} 1940 1130 0 0 {name=l254 lab=vss}
C {lab_pin.sym} 1940 1100 0 0 {name=l255 lab=vss}
T {weak diode, about 0.25 V over M40} 1880 1150 0 0 0.2 0.2 {}

T {STEERING} -40 1280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M30 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l119 lab=out}
C {lab_pin.sym} -20 1400 0 0 {name=l120 lab=up_b}
C {lab_pin.sym} 20 1370 0 0 {name=l121 lab=source_up}
C {lab_pin.sym} 20 1400 0 0 {name=l122 lab=vdd}
T {min L, small charge} -40 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1400 0 0 {name=M31 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1430 0 0 {name=l123 lab=dump_series}
C {lab_pin.sym} 220 1400 0 0 {name=l124 lab=up}
C {lab_pin.sym} 260 1370 0 0 {name=l125 lab=source_up}
C {lab_pin.sym} 260 1400 0 0 {name=l126 lab=vdd}
T {matches M30} 200 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1400 0 0 {name=M32 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1430 0 0 {name=l127 lab=out}
C {lab_pin.sym} 460 1400 0 0 {name=l128 lab=up}
C {lab_pin.sym} 500 1370 0 0 {name=l129 lab=out}
C {lab_pin.sym} 500 1400 0 0 {name=l130 lab=vdd}
T {dummy, half of M30} 440 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1400 0 0 {name=M33 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1370 0 0 {name=l131 lab=out}
C {lab_pin.sym} 700 1400 0 0 {name=l132 lab=down}
C {lab_pin.sym} 740 1430 0 0 {name=l133 lab=sink_down}
C {lab_pin.sym} 740 1400 0 0 {name=l134 lab=vss}
T {min L, small charge} 680 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1400 0 0 {name=M34 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1370 0 0 {name=l135 lab=dump_series_down}
C {lab_pin.sym} 940 1400 0 0 {name=l136 lab=down_b}
C {lab_pin.sym} 980 1430 0 0 {name=l137 lab=sink_down}
C {lab_pin.sym} 980 1400 0 0 {name=l138 lab=vss}
T {matches M33} 920 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=M35 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l139 lab=out}
C {lab_pin.sym} 1180 1400 0 0 {name=l140 lab=down_b}
C {lab_pin.sym} 1220 1430 0 0 {name=l141 lab=out}
C {lab_pin.sym} 1220 1400 0 0 {name=l142 lab=vss}
T {dummy, half of M33} 1160 1450 0 0 0.2 0.2 {}
C {capa.sym} 1440 1430 0 0 {name=Cw1 value=2f m=1}
C {lab_pin.sym} 1440 1400 0 0 {name=l143 lab=out}
C {lab_pin.sym} 1440 1460 0 0 {name=l144 lab=vss}
T {wire estimate} 1400 1490 0 0 0.2 0.2 {}
C {capa.sym} 1680 1430 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 1680 1400 0 0 {name=l145 lab=dump}
C {lab_pin.sym} 1680 1460 0 0 {name=l146 lab=vss}
T {wire estimate} 1640 1490 0 0 0.2 0.2 {}

T {FORCE UP} -40 1580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1700 0 0 {name=M36 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l147 lab=out}
C {lab_pin.sym} -20 1700 0 0 {name=l148 lab=force_up_b}
C {lab_pin.sym} 20 1670 0 0 {name=l149 lab=source_up}
C {lab_pin.sym} 20 1700 0 0 {name=l150 lab=vdd}
T {parallel to M30} -40 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1700 0 0 {name=M37 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1730 0 0 {name=l151 lab=dump}
C {lab_pin.sym} 220 1700 0 0 {name=l152 lab=force_up}
C {lab_pin.sym} 260 1670 0 0 {name=l153 lab=dump_series}
C {lab_pin.sym} 260 1700 0 0 {name=l154 lab=vdd}
T {opens dump path, wide} 200 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1700 0 0 {name=M38 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1730 0 0 {name=l155 lab=force_up_b}
C {lab_pin.sym} 460 1700 0 0 {name=l156 lab=force_up}
C {lab_pin.sym} 500 1670 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 500 1700 0 0 {name=l158 lab=vdd}
T {static inverter} 440 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1700 0 0 {name=M39 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1670 0 0 {name=l159 lab=force_up_b}
C {lab_pin.sym} 700 1700 0 0 {name=l160 lab=force_up}
C {lab_pin.sym} 740 1730 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 740 1700 0 0 {name=l162 lab=vss}
T {static inverter} 680 1750 0 0 0.2 0.2 {}

T {FORCE DOWN} -40 1880 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=M42 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l232 lab=out}
C {lab_pin.sym} -20 2000 0 0 {name=l233 lab=force_down}
C {lab_pin.sym} 20 2030 0 0 {name=l234 lab=sink_down}
C {lab_pin.sym} 20 2000 0 0 {name=l235 lab=vss}
T {parallel to M33} -40 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 2000 0 0 {name=M43 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1970 0 0 {name=l236 lab=dump}
C {lab_pin.sym} 220 2000 0 0 {name=l237 lab=force_down_b}
C {lab_pin.sym} 260 2030 0 0 {name=l238 lab=dump_series_down}
C {lab_pin.sym} 260 2000 0 0 {name=l239 lab=vss}
T {opens dump path, wide} 200 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 2000 0 0 {name=M44 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 2030 0 0 {name=l240 lab=force_down_b}
C {lab_pin.sym} 460 2000 0 0 {name=l241 lab=force_down}
C {lab_pin.sym} 500 1970 0 0 {name=l242 lab=vdd}
C {lab_pin.sym} 500 2000 0 0 {name=l243 lab=vdd}
T {static inverter} 440 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2000 0 0 {name=M45 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1970 0 0 {name=l244 lab=force_down_b}
C {lab_pin.sym} 700 2000 0 0 {name=l245 lab=force_down}
C {lab_pin.sym} 740 2030 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 740 2000 0 0 {name=l247 lab=vss}
T {static inverter} 680 2050 0 0 0.2 0.2 {}
