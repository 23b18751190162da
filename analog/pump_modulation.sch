v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -600 -160 0 0 0.3 0.3 {}
C {iopin.sym} -560 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -60 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 -20 0 0 {name=p3 lab=enable}
C {ipin.sym} -560 20 0 0 {name=p4 lab=raise}
C {ipin.sym} -560 60 0 0 {name=p5 lab=chop}
C {ipin.sym} -560 100 0 0 {name=p6 lab=calibrate}
C {ipin.sym} -560 140 0 0 {name=p7 lab=code0}
C {ipin.sym} -560 180 0 0 {name=p8 lab=code1}
C {ipin.sym} -560 220 0 0 {name=p9 lab=code2}
C {ipin.sym} -560 260 0 0 {name=p10 lab=code3}
C {ipin.sym} -560 300 0 0 {name=p11 lab=code4}
C {ipin.sym} -560 340 0 0 {name=p12 lab=code5}
C {ipin.sym} -560 380 0 0 {name=p13 lab=code6}
C {ipin.sym} -560 420 0 0 {name=p14 lab=code7}
C {iopin.sym} -560 460 0 0 {name=p15 lab=bias}
C {iopin.sym} -560 500 0 0 {name=p16 lab=out}
C {iopin.sym} -560 540 0 0 {name=p17 lab=dump}

T {REFERENCES} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.5 L=4 nf=1 mult=40 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=bias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=bias}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {40 units, 0.25 uA each} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=M2 W=0.5 L=4 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 30 0 0 {name=l5 lab=reference_top}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=bias}
C {lab_pin.sym} 260 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=vdd}
T {3 units, 0.75 uA} 200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M3 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=reference_top}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=reference_top}
C {lab_pin.sym} 500 30 0 0 {name=l11 lab=dac_reference}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=vss}
T {cascode gate, matches M5} 440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M4 W=0.5 L=4 nf=1 mult=128 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l13 lab=dac_reference}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=dac_reference}
C {lab_pin.sym} 740 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=vss}
T {128 units, 5.86 nA each} 680 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M5 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l17 lab=dac}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=reference_top}
C {lab_pin.sym} 980 30 0 0 {name=l19 lab=dac_common}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=vss}
T {holds leg drains at M4 drain} 920 50 0 0 0.2 0.2 {}
C {capa.sym} 1200 30 0 0 {name=Cw3 value=5f m=1}
C {lab_pin.sym} 1200 0 0 0 {name=l21 lab=dac_reference}
C {lab_pin.sym} 1200 60 0 0 {name=l22 lab=vss}
T {wire estimate} 1160 90 0 0 0.2 0.2 {}

T {CODE DAC} -40 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M6 W=0.5 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l23 lab=dac_common}
C {lab_pin.sym} -20 300 0 0 {name=l24 lab=dac_reference}
C {lab_pin.sym} 20 330 0 0 {name=l25 lab=leg0}
C {lab_pin.sym} 20 300 0 0 {name=l26 lab=vss}
T {1 unit} -40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 300 0 0 {name=M7 W=0.5 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 270 0 0 {name=l27 lab=dac_common}
C {lab_pin.sym} 220 300 0 0 {name=l28 lab=dac_reference}
C {lab_pin.sym} 260 330 0 0 {name=l29 lab=leg1}
C {lab_pin.sym} 260 300 0 0 {name=l30 lab=vss}
T {2 units} 200 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 300 0 0 {name=M8 W=0.5 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 270 0 0 {name=l31 lab=dac_common}
C {lab_pin.sym} 460 300 0 0 {name=l32 lab=dac_reference}
C {lab_pin.sym} 500 330 0 0 {name=l33 lab=leg2}
C {lab_pin.sym} 500 300 0 0 {name=l34 lab=vss}
T {4 units} 440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=M9 W=0.5 L=4 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 270 0 0 {name=l35 lab=dac_common}
C {lab_pin.sym} 700 300 0 0 {name=l36 lab=dac_reference}
C {lab_pin.sym} 740 330 0 0 {name=l37 lab=leg3}
C {lab_pin.sym} 740 300 0 0 {name=l38 lab=vss}
T {8 units} 680 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 300 0 0 {name=M10 W=0.5 L=4 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 270 0 0 {name=l39 lab=dac_common}
C {lab_pin.sym} 940 300 0 0 {name=l40 lab=dac_reference}
C {lab_pin.sym} 980 330 0 0 {name=l41 lab=leg4}
C {lab_pin.sym} 980 300 0 0 {name=l42 lab=vss}
T {16 units} 920 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M11 W=0.5 L=4 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l43 lab=dac_common}
C {lab_pin.sym} 1180 300 0 0 {name=l44 lab=dac_reference}
C {lab_pin.sym} 1220 330 0 0 {name=l45 lab=leg5}
C {lab_pin.sym} 1220 300 0 0 {name=l46 lab=vss}
T {32 units} 1160 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 300 0 0 {name=M12 W=0.5 L=4 nf=1 mult=64 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 270 0 0 {name=l47 lab=dac_common}
C {lab_pin.sym} 1420 300 0 0 {name=l48 lab=dac_reference}
C {lab_pin.sym} 1460 330 0 0 {name=l49 lab=leg6}
C {lab_pin.sym} 1460 300 0 0 {name=l50 lab=vss}
T {64 units} 1400 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 300 0 0 {name=M13 W=0.5 L=4 nf=1 mult=128 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 270 0 0 {name=l51 lab=dac_common}
C {lab_pin.sym} 1660 300 0 0 {name=l52 lab=dac_reference}
C {lab_pin.sym} 1700 330 0 0 {name=l53 lab=leg7}
C {lab_pin.sym} 1700 300 0 0 {name=l54 lab=vss}
T {128 units} 1640 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M14 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l55 lab=leg0}
C {lab_pin.sym} -20 500 0 0 {name=l56 lab=code0}
C {lab_pin.sym} 20 530 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l58 lab=vss}
T {one switch a unit, low leakage} -40 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 500 0 0 {name=M15 W=0.5 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 470 0 0 {name=l59 lab=leg1}
C {lab_pin.sym} 220 500 0 0 {name=l60 lab=code1}
C {lab_pin.sym} 260 530 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 260 500 0 0 {name=l62 lab=vss}
T {one switch a unit, low leakage} 200 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 500 0 0 {name=M16 W=0.5 L=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 470 0 0 {name=l63 lab=leg2}
C {lab_pin.sym} 460 500 0 0 {name=l64 lab=code2}
C {lab_pin.sym} 500 530 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 500 500 0 0 {name=l66 lab=vss}
T {one switch a unit, low leakage} 440 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 500 0 0 {name=M17 W=0.5 L=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 470 0 0 {name=l67 lab=leg3}
C {lab_pin.sym} 700 500 0 0 {name=l68 lab=code3}
C {lab_pin.sym} 740 530 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 740 500 0 0 {name=l70 lab=vss}
T {one switch a unit, low leakage} 680 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 500 0 0 {name=M18 W=0.5 L=0.5 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 470 0 0 {name=l71 lab=leg4}
C {lab_pin.sym} 940 500 0 0 {name=l72 lab=code4}
C {lab_pin.sym} 980 530 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 980 500 0 0 {name=l74 lab=vss}
T {one switch a unit, low leakage} 920 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M19 W=0.5 L=0.5 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l75 lab=leg5}
C {lab_pin.sym} 1180 500 0 0 {name=l76 lab=code5}
C {lab_pin.sym} 1220 530 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1220 500 0 0 {name=l78 lab=vss}
T {one switch a unit, low leakage} 1160 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 500 0 0 {name=M20 W=0.5 L=0.5 nf=1 mult=64 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 470 0 0 {name=l79 lab=leg6}
C {lab_pin.sym} 1420 500 0 0 {name=l80 lab=code6}
C {lab_pin.sym} 1460 530 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1460 500 0 0 {name=l82 lab=vss}
T {one switch a unit, low leakage} 1400 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 500 0 0 {name=M21 W=0.5 L=0.5 nf=1 mult=128 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 470 0 0 {name=l83 lab=leg7}
C {lab_pin.sym} 1660 500 0 0 {name=l84 lab=code7}
C {lab_pin.sym} 1700 530 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1700 500 0 0 {name=l86 lab=vss}
T {one switch a unit, low leakage} 1640 550 0 0 0.2 0.2 {}

T {CHOPPED MIRROR} -40 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M22 W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l87 lab=drain_a}
C {lab_pin.sym} -20 800 0 0 {name=l88 lab=mirror_gate}
C {lab_pin.sym} 20 770 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l90 lab=vdd}
T {long L for low DIBL} -40 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 800 0 0 {name=M23 W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 830 0 0 {name=l91 lab=drain_b}
C {lab_pin.sym} 220 800 0 0 {name=l92 lab=mirror_gate}
C {lab_pin.sym} 260 770 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 260 800 0 0 {name=l94 lab=vdd}
T {swapped with M22 by chop} 200 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 800 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 830 0 0 {name=l95 lab=mirror_gate}
C {lab_pin.sym} 460 800 0 0 {name=l96 lab=chop}
C {lab_pin.sym} 500 770 0 0 {name=l97 lab=drain_a}
C {lab_pin.sym} 500 800 0 0 {name=l98 lab=vdd}
T {M22 diode at chop 0} 440 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 800 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 830 0 0 {name=l99 lab=source_up}
C {lab_pin.sym} 700 800 0 0 {name=l100 lab=chop_b}
C {lab_pin.sym} 740 770 0 0 {name=l101 lab=drain_a}
C {lab_pin.sym} 740 800 0 0 {name=l102 lab=vdd}
T {M22 output at chop 1} 680 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 800 0 0 {name=M26 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 830 0 0 {name=l103 lab=mirror_gate}
C {lab_pin.sym} 940 800 0 0 {name=l104 lab=chop_b}
C {lab_pin.sym} 980 770 0 0 {name=l105 lab=drain_b}
C {lab_pin.sym} 980 800 0 0 {name=l106 lab=vdd}
T {M23 diode at chop 1} 920 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M27 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l107 lab=source_up}
C {lab_pin.sym} 1180 800 0 0 {name=l108 lab=chop}
C {lab_pin.sym} 1220 770 0 0 {name=l109 lab=drain_b}
C {lab_pin.sym} 1220 800 0 0 {name=l110 lab=vdd}
T {M23 output at chop 0} 1160 850 0 0 0.2 0.2 {}

T {STEERING} -40 980 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l111 lab=out}
C {lab_pin.sym} -20 1100 0 0 {name=l112 lab=sink}
C {lab_pin.sym} 20 1130 0 0 {name=l113 lab=dac}
C {lab_pin.sym} 20 1100 0 0 {name=l114 lab=vss}
T {DAC sinks from out} -40 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 1100 0 0 {name=M29 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1070 0 0 {name=l115 lab=mirror_gate}
C {lab_pin.sym} 220 1100 0 0 {name=l116 lab=sink_b}
C {lab_pin.sym} 260 1130 0 0 {name=l117 lab=dac}
C {lab_pin.sym} 260 1100 0 0 {name=l118 lab=vss}
T {DAC feeds mirror} 200 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1100 0 0 {name=M30 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1130 0 0 {name=l119 lab=out}
C {lab_pin.sym} 460 1100 0 0 {name=l120 lab=source_b}
C {lab_pin.sym} 500 1070 0 0 {name=l121 lab=source_up}
C {lab_pin.sym} 500 1100 0 0 {name=l122 lab=vdd}
T {mirror sources into out} 440 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1100 0 0 {name=M31 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1130 0 0 {name=l123 lab=dump}
C {lab_pin.sym} 700 1100 0 0 {name=l124 lab=source}
C {lab_pin.sym} 740 1070 0 0 {name=l125 lab=source_up}
C {lab_pin.sym} 740 1100 0 0 {name=l126 lab=vdd}
T {matches M30} 680 1150 0 0 0.2 0.2 {}
C {capa.sym} 960 1130 0 0 {name=Cw1 value=2f m=1}
C {lab_pin.sym} 960 1100 0 0 {name=l127 lab=out}
C {lab_pin.sym} 960 1160 0 0 {name=l128 lab=vss}
T {wire estimate} 920 1190 0 0 0.2 0.2 {}
C {capa.sym} 1200 1130 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 1200 1100 0 0 {name=l129 lab=dump}
C {lab_pin.sym} 1200 1160 0 0 {name=l130 lab=vss}
T {wire estimate} 1160 1190 0 0 0.2 0.2 {}

T {CALIBRATION LEG} -40 1280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M32 W=0.5 L=4 nf=1 mult=120 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l131 lab=calibrate_drain}
C {lab_pin.sym} -20 1400 0 0 {name=l132 lab=bias}
C {lab_pin.sym} 20 1370 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 20 1400 0 0 {name=l134 lab=vdd}
T {120 units, 30 uA} -40 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1400 0 0 {name=M33 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1430 0 0 {name=l135 lab=out}
C {lab_pin.sym} 220 1400 0 0 {name=l136 lab=calibrate_b}
C {lab_pin.sym} 260 1370 0 0 {name=l137 lab=calibrate_drain}
C {lab_pin.sym} 260 1400 0 0 {name=l138 lab=vdd}
T {wide, small drop at 30 uA} 200 1450 0 0 0.2 0.2 {}

T {CONTROL LOGIC} -40 1580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1700 0 0 {name=M34 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l139 lab=raise_b}
C {lab_pin.sym} -20 1700 0 0 {name=l140 lab=raise}
C {lab_pin.sym} 20 1670 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 20 1700 0 0 {name=l142 lab=vdd}
T {static inverter} -40 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 1700 0 0 {name=M35 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1670 0 0 {name=l143 lab=raise_b}
C {lab_pin.sym} 220 1700 0 0 {name=l144 lab=raise}
C {lab_pin.sym} 260 1730 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 260 1700 0 0 {name=l146 lab=vss}
T {static inverter} 200 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1700 0 0 {name=M36 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1730 0 0 {name=l147 lab=source_b}
C {lab_pin.sym} 460 1700 0 0 {name=l148 lab=enable}
C {lab_pin.sym} 500 1670 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 500 1700 0 0 {name=l150 lab=vdd}
T {static nand} 440 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1700 0 0 {name=M37 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1730 0 0 {name=l151 lab=source_b}
C {lab_pin.sym} 700 1700 0 0 {name=l152 lab=raise}
C {lab_pin.sym} 740 1670 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 740 1700 0 0 {name=l154 lab=vdd}
T {static nand} 680 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1700 0 0 {name=M38 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1670 0 0 {name=l155 lab=source_b}
C {lab_pin.sym} 940 1700 0 0 {name=l156 lab=enable}
C {lab_pin.sym} 980 1730 0 0 {name=l157 lab=source_stack}
C {lab_pin.sym} 980 1700 0 0 {name=l158 lab=vss}
T {static nand} 920 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1700 0 0 {name=M39 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1670 0 0 {name=l159 lab=source_stack}
C {lab_pin.sym} 1180 1700 0 0 {name=l160 lab=raise}
C {lab_pin.sym} 1220 1730 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 1220 1700 0 0 {name=l162 lab=vss}
T {static nand} 1160 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1700 0 0 {name=M40 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1730 0 0 {name=l163 lab=source}
C {lab_pin.sym} 1420 1700 0 0 {name=l164 lab=source_b}
C {lab_pin.sym} 1460 1670 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 1460 1700 0 0 {name=l166 lab=vdd}
T {static inverter} 1400 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1700 0 0 {name=M41 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1670 0 0 {name=l167 lab=source}
C {lab_pin.sym} 1660 1700 0 0 {name=l168 lab=source_b}
C {lab_pin.sym} 1700 1730 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 1700 1700 0 0 {name=l170 lab=vss}
T {static inverter} 1640 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=M42 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1930 0 0 {name=l171 lab=sink_b}
C {lab_pin.sym} -20 1900 0 0 {name=l172 lab=enable}
C {lab_pin.sym} 20 1870 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 20 1900 0 0 {name=l174 lab=vdd}
T {static nand} -40 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1900 0 0 {name=M43 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1930 0 0 {name=l175 lab=sink_b}
C {lab_pin.sym} 220 1900 0 0 {name=l176 lab=raise_b}
C {lab_pin.sym} 260 1870 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 260 1900 0 0 {name=l178 lab=vdd}
T {static nand} 200 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1900 0 0 {name=M44 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1870 0 0 {name=l179 lab=sink_b}
C {lab_pin.sym} 460 1900 0 0 {name=l180 lab=enable}
C {lab_pin.sym} 500 1930 0 0 {name=l181 lab=sink_stack}
C {lab_pin.sym} 500 1900 0 0 {name=l182 lab=vss}
T {static nand} 440 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1900 0 0 {name=M45 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1870 0 0 {name=l183 lab=sink_stack}
C {lab_pin.sym} 700 1900 0 0 {name=l184 lab=raise_b}
C {lab_pin.sym} 740 1930 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 740 1900 0 0 {name=l186 lab=vss}
T {static nand} 680 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1900 0 0 {name=M46 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1930 0 0 {name=l187 lab=sink}
C {lab_pin.sym} 940 1900 0 0 {name=l188 lab=sink_b}
C {lab_pin.sym} 980 1870 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 980 1900 0 0 {name=l190 lab=vdd}
T {static inverter} 920 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1900 0 0 {name=M47 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1870 0 0 {name=l191 lab=sink}
C {lab_pin.sym} 1180 1900 0 0 {name=l192 lab=sink_b}
C {lab_pin.sym} 1220 1930 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 1220 1900 0 0 {name=l194 lab=vss}
T {static inverter} 1160 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=M48 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l195 lab=chop_b}
C {lab_pin.sym} -20 2100 0 0 {name=l196 lab=chop}
C {lab_pin.sym} 20 2070 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 20 2100 0 0 {name=l198 lab=vdd}
T {static inverter} -40 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 2100 0 0 {name=M49 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 2070 0 0 {name=l199 lab=chop_b}
C {lab_pin.sym} 220 2100 0 0 {name=l200 lab=chop}
C {lab_pin.sym} 260 2130 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 260 2100 0 0 {name=l202 lab=vss}
T {static inverter} 200 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 2100 0 0 {name=M50 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 2130 0 0 {name=l203 lab=calibrate_b}
C {lab_pin.sym} 460 2100 0 0 {name=l204 lab=calibrate}
C {lab_pin.sym} 500 2070 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 500 2100 0 0 {name=l206 lab=vdd}
T {static inverter} 440 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2100 0 0 {name=M51 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2070 0 0 {name=l207 lab=calibrate_b}
C {lab_pin.sym} 700 2100 0 0 {name=l208 lab=calibrate}
C {lab_pin.sym} 740 2130 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 740 2100 0 0 {name=l210 lab=vss}
T {static inverter} 680 2150 0 0 0.2 0.2 {}
