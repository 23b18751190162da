v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -600 -160 0 0 0.3 0.3 {}
C {iopin.sym} -560 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -60 0 0 {name=p2 lab=vss}
C {iopin.sym} -560 -20 0 0 {name=p3 lab=integral}
C {iopin.sym} -560 20 0 0 {name=p4 lab=control}
C {iopin.sym} -560 60 0 0 {name=p5 lab=buffer}
C {ipin.sym} -560 100 0 0 {name=p6 lab=acquire}
C {ipin.sym} -560 140 0 0 {name=p7 lab=preset}

T {CAPACITORS} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30.1 MF=41 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=integral}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {41 units make 75 pF} 20 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=31.4 MF=2 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l3 lab=control}
C {lab_pin.sym} 240 30 0 0 {name=l4 lab=vss}
T {two units make 3.8 pF} 260 -10 0 0 0.2 0.2 {}

T {ZERO RESISTOR} -40 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 420 0 0 {name=R1 W=1.41 L=35.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 390 0 0 {name=l5 lab=buffer}
C {lab_pin.sym} 0 450 0 0 {name=l6 lab=middle}
C {lab_pin.sym} -20 420 0 0 {name=l7 lab=vss}
T {8.5 kohm, wide for matching, the tracking R and window P's} 20 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 420 0 0 {name=R2 W=1.41 L=53.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 390 0 0 {name=l8 lab=middle}
C {lab_pin.sym} 240 450 0 0 {name=l9 lab=control}
C {lab_pin.sym} 220 420 0 0 {name=l10 lab=vss}
T {12.7 kohm, shorted in tracking: R1 + R2 stays 21.2 kohm, and the short R1 raises the codes, so acquisition gets 2.5 times the tracking R and room for one code step} 260 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 420 0 0 {name=M1 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 390 0 0 {name=l11 lab=middle}
C {lab_pin.sym} 500 450 0 0 {name=l12 lab=control}
C {lab_pin.sym} 460 420 0 0 {name=l13 lab=acquire_b}
C {lab_pin.sym} 500 420 0 0 {name=l14 lab=vss}
T {low vt, conducts at mid-rail} 440 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 420 0 0 {name=M2 W=20 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 450 0 0 {name=l15 lab=middle}
C {lab_pin.sym} 740 390 0 0 {name=l16 lab=control}
C {lab_pin.sym} 700 420 0 0 {name=l17 lab=acquire}
C {lab_pin.sym} 740 420 0 0 {name=l18 lab=vdd}
T {low vt, 2x for weaker holes} 680 470 0 0 0.2 0.2 {}
T {At the step to tracking M1 and M2 turn on and draw their channel and overlap charge from control and middle. M21 and M22 sit on control with the opposite gates and turn off at the same edge, so they return the same charge at any control voltage and corner.} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 420 0 0 {name=M21 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 390 0 0 {name=l103 lab=control}
C {lab_pin.sym} 980 450 0 0 {name=l104 lab=control}
C {lab_pin.sym} 940 420 0 0 {name=l105 lab=acquire}
C {lab_pin.sym} 980 420 0 0 {name=l106 lab=vss}
T {dummy, same as M1 to return its charge} 920 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 420 0 0 {name=M22 W=20 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l107 lab=control}
C {lab_pin.sym} 1220 390 0 0 {name=l108 lab=control}
C {lab_pin.sym} 1180 420 0 0 {name=l109 lab=acquire_b}
C {lab_pin.sym} 1220 420 0 0 {name=l110 lab=vdd}
T {dummy, same as M2 to return its charge} 1160 470 0 0 0.2 0.2 {}

T {MODE INVERTERS} -40 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 840 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l19 lab=acquire_b}
C {lab_pin.sym} 20 810 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} -20 840 0 0 {name=l21 lab=acquire}
C {lab_pin.sym} 20 840 0 0 {name=l22 lab=vdd}
T {logic inverter} -40 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 840 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 810 0 0 {name=l23 lab=acquire_b}
C {lab_pin.sym} 260 870 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 220 840 0 0 {name=l25 lab=acquire}
C {lab_pin.sym} 260 840 0 0 {name=l26 lab=vss}
T {logic inverter} 200 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 840 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 870 0 0 {name=l27 lab=preset_b}
C {lab_pin.sym} 500 810 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 460 840 0 0 {name=l29 lab=preset}
C {lab_pin.sym} 500 840 0 0 {name=l30 lab=vdd}
T {logic inverter} 440 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 840 0 0 {name=M6 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 810 0 0 {name=l31 lab=preset_b}
C {lab_pin.sym} 740 870 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 700 840 0 0 {name=l33 lab=preset}
C {lab_pin.sym} 740 840 0 0 {name=l34 lab=vss}
T {logic inverter} 680 890 0 0 0.2 0.2 {}

T {PRESET DIVIDER} -40 1140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1260 0 0 {name=M7 W=24 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l35 lab=top}
C {lab_pin.sym} 20 1230 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} -20 1260 0 0 {name=l37 lab=preset_b}
C {lab_pin.sym} 20 1260 0 0 {name=l38 lab=vdd}
T {divider off when idle, wide} -40 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 1260 0 0 {name=R3 W=1.41 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 1230 0 0 {name=l39 lab=top}
C {lab_pin.sym} 240 1290 0 0 {name=l40 lab=half}
C {lab_pin.sym} 220 1260 0 0 {name=l41 lab=vss}
T {2.3 kohm, C1 settles in 1 us} 260 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 1260 0 0 {name=R4 W=1.41 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 1230 0 0 {name=l42 lab=half}
C {lab_pin.sym} 480 1290 0 0 {name=l43 lab=bottom}
C {lab_pin.sym} 460 1260 0 0 {name=l44 lab=vss}
T {same as R3} 500 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1260 0 0 {name=M8 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1230 0 0 {name=l45 lab=bottom}
C {lab_pin.sym} 740 1290 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 700 1260 0 0 {name=l47 lab=preset}
C {lab_pin.sym} 740 1260 0 0 {name=l48 lab=vss}
T {balances M7, midpoint at vdd/2} 680 1310 0 0 0.2 0.2 {}
C {capa.sym} 960 1290 0 0 {name=Cw1 value=2f m=1}
C {lab_pin.sym} 960 1260 0 0 {name=l49 lab=half}
C {lab_pin.sym} 960 1320 0 0 {name=l50 lab=vss}
T {wire estimate} 920 1350 0 0 0.2 0.2 {}

T {PRESET SWITCHES} -40 1560 0 0 0.3 0.3 {}
T {T-switches: while preset is low the middles are held at buffer, so the switches on C1 and C2 see only the buffer offset.} -40 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1720 0 0 {name=M9 W=40 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1690 0 0 {name=l51 lab=half}
C {lab_pin.sym} 20 1750 0 0 {name=l52 lab=integral_middle}
C {lab_pin.sym} -20 1720 0 0 {name=l53 lab=preset}
C {lab_pin.sym} 20 1720 0 0 {name=l54 lab=vss}
T {outer, wide to keep the preset time} -40 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1720 0 0 {name=M10 W=40 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1750 0 0 {name=l55 lab=half}
C {lab_pin.sym} 260 1690 0 0 {name=l56 lab=integral_middle}
C {lab_pin.sym} 220 1720 0 0 {name=l57 lab=preset_b}
C {lab_pin.sym} 260 1720 0 0 {name=l58 lab=vdd}
T {outer, wide to keep the preset time} 200 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1720 0 0 {name=M11 W=24 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1690 0 0 {name=l59 lab=integral}
C {lab_pin.sym} 500 1750 0 0 {name=l60 lab=integral_middle}
C {lab_pin.sym} 460 1720 0 0 {name=l61 lab=preset}
C {lab_pin.sym} 500 1720 0 0 {name=l62 lab=vss}
T {inner, two fingers halve the C1 junction} 440 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1720 0 0 {name=M12 W=24 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1750 0 0 {name=l63 lab=integral}
C {lab_pin.sym} 740 1690 0 0 {name=l64 lab=integral_middle}
C {lab_pin.sym} 700 1720 0 0 {name=l65 lab=preset_b}
C {lab_pin.sym} 740 1720 0 0 {name=l66 lab=vdd}
T {inner, two fingers halve the C1 junction} 680 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1720 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1690 0 0 {name=l67 lab=integral_middle}
C {lab_pin.sym} 980 1750 0 0 {name=l68 lab=buffer}
C {lab_pin.sym} 940 1720 0 0 {name=l69 lab=preset_b}
C {lab_pin.sym} 980 1720 0 0 {name=l70 lab=vss}
T {holds middle at buffer} 920 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1720 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1750 0 0 {name=l71 lab=integral_middle}
C {lab_pin.sym} 1220 1690 0 0 {name=l72 lab=buffer}
C {lab_pin.sym} 1180 1720 0 0 {name=l73 lab=preset}
C {lab_pin.sym} 1220 1720 0 0 {name=l74 lab=vdd}
T {holds middle at buffer} 1160 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1720 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1690 0 0 {name=l75 lab=half}
C {lab_pin.sym} 1460 1750 0 0 {name=l76 lab=control_middle}
C {lab_pin.sym} 1420 1720 0 0 {name=l77 lab=preset}
C {lab_pin.sym} 1460 1720 0 0 {name=l78 lab=vss}
T {outer, C2 is small} 1400 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1720 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1750 0 0 {name=l79 lab=half}
C {lab_pin.sym} 1700 1690 0 0 {name=l80 lab=control_middle}
C {lab_pin.sym} 1660 1720 0 0 {name=l81 lab=preset_b}
C {lab_pin.sym} 1700 1720 0 0 {name=l82 lab=vdd}
T {outer, C2 is small} 1640 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=M17 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l83 lab=control}
C {lab_pin.sym} 20 1950 0 0 {name=l84 lab=control_middle}
C {lab_pin.sym} -20 1920 0 0 {name=l85 lab=preset}
C {lab_pin.sym} 20 1920 0 0 {name=l86 lab=vss}
T {inner} -40 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1920 0 0 {name=M18 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1950 0 0 {name=l87 lab=control}
C {lab_pin.sym} 260 1890 0 0 {name=l88 lab=control_middle}
C {lab_pin.sym} 220 1920 0 0 {name=l89 lab=preset_b}
C {lab_pin.sym} 260 1920 0 0 {name=l90 lab=vdd}
T {inner} 200 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1920 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1890 0 0 {name=l91 lab=control_middle}
C {lab_pin.sym} 500 1950 0 0 {name=l92 lab=buffer}
C {lab_pin.sym} 460 1920 0 0 {name=l93 lab=preset_b}
C {lab_pin.sym} 500 1920 0 0 {name=l94 lab=vss}
T {holds middle at buffer} 440 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1920 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1950 0 0 {name=l95 lab=control_middle}
C {lab_pin.sym} 740 1890 0 0 {name=l96 lab=buffer}
C {lab_pin.sym} 700 1920 0 0 {name=l97 lab=preset}
C {lab_pin.sym} 740 1920 0 0 {name=l98 lab=vdd}
T {holds middle at buffer} 680 1970 0 0 0.2 0.2 {}
C {capa.sym} 960 1950 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 960 1920 0 0 {name=l99 lab=integral_middle}
C {lab_pin.sym} 960 1980 0 0 {name=l100 lab=vss}
T {wire estimate} 920 2010 0 0 0.2 0.2 {}
C {capa.sym} 1200 1950 0 0 {name=Cw3 value=2f m=1}
C {lab_pin.sym} 1200 1920 0 0 {name=l101 lab=control_middle}
C {lab_pin.sym} 1200 1980 0 0 {name=l102 lab=vss}
T {wire estimate} 1160 2010 0 0 0.2 0.2 {}
