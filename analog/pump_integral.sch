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
C {ipin.sym} -560 180 0 0 {name=p8 lab=fire}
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
C {lab_pin.sym} 980 30 0 0 {name=l17 lab=divide_first}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=bias}
C {lab_pin.sym} 980 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=vdd}
T {one unit, 1 uA} 920 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M6 W=0.5 L=2 nf=1 mult=40 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=divide_first}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=divide_first}
C {lab_pin.sym} 1220 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=vss}
T {40 units, 25 nA each} 1160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=M7 W=0.5 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l25 lab=divide_second}
C {lab_pin.sym} 1420 0 0 0 {name=l26 lab=divide_first}
C {lab_pin.sym} 1460 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1460 0 0 0 {name=l28 lab=vss}
T {4 units, 100 nA} 1400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=M8 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l29 lab=divide_second}
C {lab_pin.sym} 1660 0 0 0 {name=l30 lab=divide_second}
C {lab_pin.sym} 1700 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=l32 lab=vdd}
T {turns 100 nA around} 1640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=M9 W=1 L=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 30 0 0 {name=l33 lab=reference_track}
C {lab_pin.sym} 1900 0 0 0 {name=l34 lab=divide_second}
C {lab_pin.sym} 1940 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1940 0 0 0 {name=l36 lab=vdd}
T {twice M8, 200 nA} 1880 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 0 0 0 {name=M10 W=0.5 L=2 nf=1 mult=23 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 0 {name=l37 lab=reference_track}
C {lab_pin.sym} 2140 0 0 0 {name=l38 lab=reference_track}
C {lab_pin.sym} 2180 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2180 0 0 0 {name=l40 lab=vss}
T {23 not 20, offsets leg DIBL} 2120 50 0 0 0.2 0.2 {}

T {MODE SELECT} -40 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l41 lab=reference_acquire}
C {lab_pin.sym} -20 300 0 0 {name=l42 lab=acquire}
C {lab_pin.sym} 20 330 0 0 {name=l43 lab=dac_gate}
C {lab_pin.sym} 20 300 0 0 {name=l44 lab=vss}
T {gate line, no DC current} -40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 300 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 270 0 0 {name=l45 lab=reference_track}
C {lab_pin.sym} 220 300 0 0 {name=l46 lab=acquire_b}
C {lab_pin.sym} 260 330 0 0 {name=l47 lab=dac_gate}
C {lab_pin.sym} 260 300 0 0 {name=l48 lab=vss}
T {gate line, no DC current} 200 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 300 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 330 0 0 {name=l49 lab=acquire_b}
C {lab_pin.sym} 460 300 0 0 {name=l50 lab=acquire}
C {lab_pin.sym} 500 270 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 500 300 0 0 {name=l52 lab=vdd}
T {static inverter} 440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 270 0 0 {name=l53 lab=acquire_b}
C {lab_pin.sym} 700 300 0 0 {name=l54 lab=acquire}
C {lab_pin.sym} 740 330 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 740 300 0 0 {name=l56 lab=vss}
T {static inverter} 680 350 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 260 1130 0 0 {name=l103 lab=source_mirror}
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=M40 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l200 lab=mirror_n}
C {lab_pin.sym} 1180 1100 0 0 {name=l201 lab=cascode_bias}
C {lab_pin.sym} 1220 1130 0 0 {name=l202 lab=sink_reference}
C {lab_pin.sym} 1220 1100 0 0 {name=l203 lab=vss}
T {holds M28 drain at M29 drain} 1160 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1100 0 0 {name=M41 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1070 0 0 {name=l204 lab=sink_down}
C {lab_pin.sym} 1420 1100 0 0 {name=l205 lab=cascode_bias}
C {lab_pin.sym} 1460 1130 0 0 {name=l206 lab=sink_cascode}
C {lab_pin.sym} 1460 1100 0 0 {name=l207 lab=vss}
T {small drain, less switched charge} 1400 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1100 0 0 {name=M42 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 0 {name=l208 lab=source_mirror}
C {lab_pin.sym} 1660 1100 0 0 {name=l209 lab=cascode_gate}
C {lab_pin.sym} 1700 1130 0 0 {name=l210 lab=source_up}
C {lab_pin.sym} 1700 1100 0 0 {name=l211 lab=vdd}
T {hides M26 drain, wide for 31 uA} 1640 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1100 0 0 {name=M43 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1130 0 0 {name=l212 lab=cascode_gate}
C {lab_pin.sym} 1900 1100 0 0 {name=l213 lab=bias}
C {lab_pin.sym} 1940 1070 0 0 {name=l214 lab=vdd}
C {lab_pin.sym} 1940 1100 0 0 {name=l215 lab=vdd}
T {one unit, 1 uA} 1880 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1100 0 0 {name=M44 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1070 0 0 {name=l216 lab=cascode_gate}
C {lab_pin.sym} 2140 1100 0 0 {name=l217 lab=cascode_gate}
C {lab_pin.sym} 2180 1130 0 0 {name=l218 lab=vss}
C {lab_pin.sym} 2180 1100 0 0 {name=l219 lab=vss}
T {wide, leaves M26 saturated at ss and -40 C} 2120 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1100 0 0 {name=M45 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 0 {name=l220 lab=cascode_gate}
C {lab_pin.sym} 2380 1100 0 0 {name=l221 lab=acquire}
C {lab_pin.sym} 2420 1130 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 2420 1100 0 0 {name=l223 lab=vss}
T {cascode fully on in acquisition} 2360 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 1100 0 0 {name=M74 W=32 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 1130 0 0 {name=l390 lab=cascode_bias}
C {lab_pin.sym} 2620 1100 0 0 {name=l391 lab=mirror_p}
C {lab_pin.sym} 2660 1070 0 0 {name=l392 lab=vdd}
C {lab_pin.sym} 2660 1100 0 0 {name=l393 lab=vdd}
T {half of M25} 2600 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 1100 0 0 {name=M75 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 1070 0 0 {name=l394 lab=cascode_bias}
C {lab_pin.sym} 2860 1100 0 0 {name=l395 lab=cascode_bias}
C {lab_pin.sym} 2900 1130 0 0 {name=l396 lab=vss}
C {lab_pin.sym} 2900 1100 0 0 {name=l397 lab=vss}
T {weak diode for tracking currents} 2840 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 1100 0 0 {name=M76 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3140 1070 0 0 {name=l398 lab=cascode_split}
C {lab_pin.sym} 3100 1100 0 0 {name=l399 lab=acquire}
C {lab_pin.sym} 3140 1130 0 0 {name=l400 lab=cascode_bias}
C {lab_pin.sym} 3140 1100 0 0 {name=l401 lab=vss}
T {adds M77 in acquisition} 3080 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 1100 0 0 {name=M77 W=0.5 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 1070 0 0 {name=l402 lab=cascode_split}
C {lab_pin.sym} 3340 1100 0 0 {name=l403 lab=cascode_bias}
C {lab_pin.sym} 3380 1130 0 0 {name=l404 lab=vss}
C {lab_pin.sym} 3380 1100 0 0 {name=l405 lab=vss}
T {lowers the bias at acquisition currents} 3320 1150 0 0 0.2 0.2 {}
T {M42 is biased for tracking currents only. In acquisition its gate goes to vss, so it works as a closed switch and leaves headroom for 31 uA. The sink cascode bias drops in acquisition for the same reason, and rises in tracking to keep M28 and M29 saturated in weak inversion.} 1640 1190 0 0 0.2 0.2 {}

T {STEERING} -40 1280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M30 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l119 lab=out}
C {lab_pin.sym} -20 1400 0 0 {name=l120 lab=up_on_b}
C {lab_pin.sym} 20 1370 0 0 {name=l121 lab=source_up}
C {lab_pin.sym} 20 1400 0 0 {name=l122 lab=vdd}
T {min L, wide for 31 uA at the top} -40 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1400 0 0 {name=M31 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1430 0 0 {name=l123 lab=dump}
C {lab_pin.sym} 220 1400 0 0 {name=l124 lab=up_on}
C {lab_pin.sym} 260 1370 0 0 {name=l125 lab=source_up}
C {lab_pin.sym} 260 1400 0 0 {name=l126 lab=vdd}
T {matches M30} 200 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1400 0 0 {name=M32 W=0.75 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1430 0 0 {name=l127 lab=out}
C {lab_pin.sym} 460 1400 0 0 {name=l128 lab=up_on}
C {lab_pin.sym} 500 1370 0 0 {name=l129 lab=out}
C {lab_pin.sym} 500 1400 0 0 {name=l130 lab=vdd}
T {dummy, half of M30} 440 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1400 0 0 {name=M33 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1370 0 0 {name=l131 lab=out}
C {lab_pin.sym} 700 1400 0 0 {name=l132 lab=down_on}
C {lab_pin.sym} 740 1430 0 0 {name=l133 lab=sink_down}
C {lab_pin.sym} 740 1400 0 0 {name=l134 lab=vss}
T {min L, small charge} 680 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1400 0 0 {name=M34 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1370 0 0 {name=l135 lab=dump}
C {lab_pin.sym} 940 1400 0 0 {name=l136 lab=down_on_b}
C {lab_pin.sym} 980 1430 0 0 {name=l137 lab=sink_down}
C {lab_pin.sym} 980 1400 0 0 {name=l138 lab=vss}
T {matches M33} 920 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=M35 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l139 lab=out}
C {lab_pin.sym} 1180 1400 0 0 {name=l140 lab=down_on_b}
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

T {FIRE GATING} -40 1580 0 0 0.3 0.3 {}
T {Up and down reach the switches only while fire or acquire is high. Otherwise no switch moves, so the steering nodes are not recharged through out.} -40 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1720 0 0 {name=M50 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1750 0 0 {name=l300 lab=fire_stack}
C {lab_pin.sym} -20 1720 0 0 {name=l301 lab=fire}
C {lab_pin.sym} 20 1690 0 0 {name=l302 lab=vdd}
C {lab_pin.sym} 20 1720 0 0 {name=l303 lab=vdd}
T {nor of fire and acquire} -40 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 1720 0 0 {name=M51 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1690 0 0 {name=l304 lab=fire_b}
C {lab_pin.sym} 220 1720 0 0 {name=l305 lab=fire}
C {lab_pin.sym} 260 1750 0 0 {name=l306 lab=vss}
C {lab_pin.sym} 260 1720 0 0 {name=l307 lab=vss}
T {nor} 200 1770 0 0 0.2 0.2 {}
C {capa.sym} 480 1750 0 0 {name=Cw4 value=2f m=1}
C {lab_pin.sym} 480 1720 0 0 {name=l308 lab=fire_b}
C {lab_pin.sym} 480 1780 0 0 {name=l309 lab=vss}
T {wire estimate} 440 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1720 0 0 {name=M70 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1750 0 0 {name=l374 lab=fire_b}
C {lab_pin.sym} 700 1720 0 0 {name=l375 lab=acquire}
C {lab_pin.sym} 740 1690 0 0 {name=l376 lab=fire_stack}
C {lab_pin.sym} 740 1720 0 0 {name=l377 lab=vdd}
T {series stack} 680 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1720 0 0 {name=M71 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1690 0 0 {name=l378 lab=fire_b}
C {lab_pin.sym} 940 1720 0 0 {name=l379 lab=acquire}
C {lab_pin.sym} 980 1750 0 0 {name=l380 lab=vss}
C {lab_pin.sym} 980 1720 0 0 {name=l381 lab=vss}
T {nor} 920 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1720 0 0 {name=M72 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1750 0 0 {name=l382 lab=fire_on}
C {lab_pin.sym} 1180 1720 0 0 {name=l383 lab=fire_b}
C {lab_pin.sym} 1220 1690 0 0 {name=l384 lab=vdd}
C {lab_pin.sym} 1220 1720 0 0 {name=l385 lab=vdd}
T {static inverter} 1160 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1720 0 0 {name=M73 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1690 0 0 {name=l386 lab=fire_on}
C {lab_pin.sym} 1420 1720 0 0 {name=l387 lab=fire_b}
C {lab_pin.sym} 1460 1750 0 0 {name=l388 lab=vss}
C {lab_pin.sym} 1460 1720 0 0 {name=l389 lab=vss}
T {static inverter} 1400 1770 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=M52 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1930 0 0 {name=l310 lab=up_on_b}
C {lab_pin.sym} -20 1900 0 0 {name=l311 lab=up}
C {lab_pin.sym} 20 1870 0 0 {name=l312 lab=vdd}
C {lab_pin.sym} 20 1900 0 0 {name=l313 lab=vdd}
T {nand, up input under 5 fF} -40 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1900 0 0 {name=M53 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1930 0 0 {name=l314 lab=up_on_b}
C {lab_pin.sym} 220 1900 0 0 {name=l315 lab=fire_on}
C {lab_pin.sym} 260 1870 0 0 {name=l316 lab=vdd}
C {lab_pin.sym} 260 1900 0 0 {name=l317 lab=vdd}
T {nand} 200 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1900 0 0 {name=M54 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1870 0 0 {name=l318 lab=up_on_b}
C {lab_pin.sym} 460 1900 0 0 {name=l319 lab=up}
C {lab_pin.sym} 500 1930 0 0 {name=l320 lab=up_stack}
C {lab_pin.sym} 500 1900 0 0 {name=l321 lab=vss}
T {series pair, 2x width} 440 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1900 0 0 {name=M55 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1870 0 0 {name=l322 lab=up_stack}
C {lab_pin.sym} 700 1900 0 0 {name=l323 lab=fire_on}
C {lab_pin.sym} 740 1930 0 0 {name=l324 lab=vss}
C {lab_pin.sym} 740 1900 0 0 {name=l325 lab=vss}
T {series pair, 2x width} 680 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1900 0 0 {name=M56 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1930 0 0 {name=l326 lab=up_b_stack}
C {lab_pin.sym} 940 1900 0 0 {name=l327 lab=fire_b}
C {lab_pin.sym} 980 1870 0 0 {name=l328 lab=vdd}
C {lab_pin.sym} 980 1900 0 0 {name=l329 lab=vdd}
T {nor series pair} 920 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1900 0 0 {name=M57 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1930 0 0 {name=l330 lab=up_on}
C {lab_pin.sym} 1180 1900 0 0 {name=l331 lab=up_b}
C {lab_pin.sym} 1220 1870 0 0 {name=l332 lab=up_b_stack}
C {lab_pin.sym} 1220 1900 0 0 {name=l333 lab=vdd}
T {up_b input under 5 fF} 1160 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1900 0 0 {name=M58 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1870 0 0 {name=l334 lab=up_on}
C {lab_pin.sym} 1420 1900 0 0 {name=l335 lab=up_b}
C {lab_pin.sym} 1460 1930 0 0 {name=l336 lab=vss}
C {lab_pin.sym} 1460 1900 0 0 {name=l337 lab=vss}
T {nor} 1400 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1900 0 0 {name=M59 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1870 0 0 {name=l338 lab=up_on}
C {lab_pin.sym} 1660 1900 0 0 {name=l339 lab=fire_b}
C {lab_pin.sym} 1700 1930 0 0 {name=l340 lab=vss}
C {lab_pin.sym} 1700 1900 0 0 {name=l341 lab=vss}
T {nor} 1640 1950 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=M60 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l342 lab=down_on_b}
C {lab_pin.sym} -20 2100 0 0 {name=l343 lab=down}
C {lab_pin.sym} 20 2070 0 0 {name=l344 lab=vdd}
C {lab_pin.sym} 20 2100 0 0 {name=l345 lab=vdd}
T {nand, down input under 5 fF} -40 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 2100 0 0 {name=M61 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 2130 0 0 {name=l346 lab=down_on_b}
C {lab_pin.sym} 220 2100 0 0 {name=l347 lab=fire_on}
C {lab_pin.sym} 260 2070 0 0 {name=l348 lab=vdd}
C {lab_pin.sym} 260 2100 0 0 {name=l349 lab=vdd}
T {nand} 200 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 2100 0 0 {name=M62 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 2070 0 0 {name=l350 lab=down_on_b}
C {lab_pin.sym} 460 2100 0 0 {name=l351 lab=down}
C {lab_pin.sym} 500 2130 0 0 {name=l352 lab=down_stack}
C {lab_pin.sym} 500 2100 0 0 {name=l353 lab=vss}
T {series pair, 2x width} 440 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2100 0 0 {name=M63 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2070 0 0 {name=l354 lab=down_stack}
C {lab_pin.sym} 700 2100 0 0 {name=l355 lab=fire_on}
C {lab_pin.sym} 740 2130 0 0 {name=l356 lab=vss}
C {lab_pin.sym} 740 2100 0 0 {name=l357 lab=vss}
T {series pair, 2x width} 680 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2100 0 0 {name=M64 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2130 0 0 {name=l358 lab=down_b_stack}
C {lab_pin.sym} 940 2100 0 0 {name=l359 lab=fire_b}
C {lab_pin.sym} 980 2070 0 0 {name=l360 lab=vdd}
C {lab_pin.sym} 980 2100 0 0 {name=l361 lab=vdd}
T {nor series pair} 920 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2100 0 0 {name=M65 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2130 0 0 {name=l362 lab=down_on}
C {lab_pin.sym} 1180 2100 0 0 {name=l363 lab=down_b}
C {lab_pin.sym} 1220 2070 0 0 {name=l364 lab=down_b_stack}
C {lab_pin.sym} 1220 2100 0 0 {name=l365 lab=vdd}
T {down_b input under 5 fF} 1160 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2100 0 0 {name=M66 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2070 0 0 {name=l366 lab=down_on}
C {lab_pin.sym} 1420 2100 0 0 {name=l367 lab=down_b}
C {lab_pin.sym} 1460 2130 0 0 {name=l368 lab=vss}
C {lab_pin.sym} 1460 2100 0 0 {name=l369 lab=vss}
T {nor} 1400 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2100 0 0 {name=M67 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2070 0 0 {name=l370 lab=down_on}
C {lab_pin.sym} 1660 2100 0 0 {name=l371 lab=fire_b}
C {lab_pin.sym} 1700 2130 0 0 {name=l372 lab=vss}
C {lab_pin.sym} 1700 2100 0 0 {name=l373 lab=vss}
T {nor} 1640 2150 0 0 0.2 0.2 {}
