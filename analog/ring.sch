v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -640 -160 0 0 0.3 0.3 {}
C {iopin.sym} -560 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -60 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 -20 0 0 {name=p3 lab=starve_p}
C {ipin.sym} -560 20 0 0 {name=p4 lab=starve_n}
C {ipin.sym} -560 60 0 0 {name=p5 lab=band0}
C {ipin.sym} -560 100 0 0 {name=p6 lab=band1}
C {ipin.sym} -560 140 0 0 {name=p7 lab=band2}
C {ipin.sym} -560 180 0 0 {name=p8 lab=band3}
C {opin.sym} -560 220 0 0 {name=p9 lab=out_p}
C {opin.sym} -560 260 0 0 {name=p10 lab=out_n}
T {STAGE 1 P} -40 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M101 W=16 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=head1_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=starve_p}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {4x M73 in v_to_i, two fingers on one drain} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M102 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=phase1_p}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=out_p}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=head1_p}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
T {lvt share, drive when cold} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M103 W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=phase1_p}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=out_p}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=head1_p}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
T {standard Vt, stronger when hot} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M104 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=phase1_p}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=out_p}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=foot1_p}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
T {short, keeps pace at 125 C} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M105 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=phase1_p}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=phase1_n}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=foot1_p}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
T {latch to the other side} 760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M106 W=16 L=0.6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=foot1_p}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=starve_n}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
T {8x the M71 diode at trim 0, long for a stiff source at 1.71 V, two fingers on one drain} 960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M115 W=1.13 L=1.13 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l26 lab=phase1_p}
C {lab_pin.sym} 1020 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l28 lab=vss}
T {gate load, slows the top bands when hot} 960 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M107 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l29 lab=phase1_p}
C {lab_pin.sym} 1180 0 0 0 {name=l30 lab=band0_b}
C {lab_pin.sym} 1220 30 0 0 {name=l31 lab=cap1_p0}
C {lab_pin.sym} 1220 0 0 0 {name=l32 lab=vss}
T {RC well under a stage delay} 1160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C101 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l33 lab=cap1_p0}
C {lab_pin.sym} 1400 30 0 0 {name=l34 lab=vss}
T {unit band step} 1360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M111 W=1.13 L=1.13 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l36 lab=cap1_p0}
C {lab_pin.sym} 1620 30 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l38 lab=vss}
T {gate share, tracks Vt} 1560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M108 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l39 lab=phase1_p}
C {lab_pin.sym} 1780 0 0 0 {name=l40 lab=band1_b}
C {lab_pin.sym} 1820 30 0 0 {name=l41 lab=cap1_p1}
C {lab_pin.sym} 1820 0 0 0 {name=l42 lab=vss}
T {scaled with its capacitors} 1760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C102 model=cap_mim_m3_1 W=1.5 L=1.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l43 lab=cap1_p1}
C {lab_pin.sym} 2000 30 0 0 {name=l44 lab=vss}
T {weight 2} 1960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M112 W=1.13 L=1.13 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 2180 0 0 0 {name=l46 lab=cap1_p1}
C {lab_pin.sym} 2220 30 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2220 0 0 0 {name=l48 lab=vss}
T {weight 2} 2160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M109 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l49 lab=phase1_p}
C {lab_pin.sym} 2380 0 0 0 {name=l50 lab=band2_b}
C {lab_pin.sym} 2420 30 0 0 {name=l51 lab=cap1_p2}
C {lab_pin.sym} 2420 0 0 0 {name=l52 lab=vss}
T {scaled with its capacitors} 2360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=C103 model=cap_mim_m3_1 W=1.5 L=1.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=l53 lab=cap1_p2}
C {lab_pin.sym} 2600 30 0 0 {name=l54 lab=vss}
T {weight 4} 2560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M113 W=1.13 L=1.13 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2780 0 0 0 {name=l56 lab=cap1_p2}
C {lab_pin.sym} 2820 30 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 2820 0 0 0 {name=l58 lab=vss}
T {weight 4} 2760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=M110 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l59 lab=phase1_p}
C {lab_pin.sym} 2980 0 0 0 {name=l60 lab=band3_b}
C {lab_pin.sym} 3020 30 0 0 {name=l61 lab=cap1_p3}
C {lab_pin.sym} 3020 0 0 0 {name=l62 lab=vss}
T {scaled with its capacitors} 2960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 0 0 0 {name=C104 model=cap_mim_m3_1 W=1.5 L=1.5 MF=8 spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 0 {name=l63 lab=cap1_p3}
C {lab_pin.sym} 3200 30 0 0 {name=l64 lab=vss}
T {weight 8} 3160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 0 0 0 {name=M114 W=1.13 L=1.13 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 3380 0 0 0 {name=l66 lab=cap1_p3}
C {lab_pin.sym} 3420 30 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 3420 0 0 0 {name=l68 lab=vss}
T {weight 8} 3360 50 0 0 0.2 0.2 {}
T {STAGE 2 P} -40 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=M201 W=16 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l69 lab=head2_p}
C {lab_pin.sym} -20 400 0 0 {name=l70 lab=starve_p}
C {lab_pin.sym} 20 370 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l72 lab=vdd}
T {4x M73 in v_to_i, two fingers on one drain} -40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=M202 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l73 lab=phase2_p}
C {lab_pin.sym} 180 400 0 0 {name=l74 lab=phase1_p}
C {lab_pin.sym} 220 370 0 0 {name=l75 lab=head2_p}
C {lab_pin.sym} 220 400 0 0 {name=l76 lab=vdd}
T {lvt share, drive when cold} 160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M203 W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l77 lab=phase2_p}
C {lab_pin.sym} 380 400 0 0 {name=l78 lab=phase1_p}
C {lab_pin.sym} 420 370 0 0 {name=l79 lab=head2_p}
C {lab_pin.sym} 420 400 0 0 {name=l80 lab=vdd}
T {standard Vt, stronger when hot} 360 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M204 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l81 lab=phase2_p}
C {lab_pin.sym} 580 400 0 0 {name=l82 lab=phase1_p}
C {lab_pin.sym} 620 430 0 0 {name=l83 lab=foot2_p}
C {lab_pin.sym} 620 400 0 0 {name=l84 lab=vss}
T {short, keeps pace at 125 C} 560 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M205 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l85 lab=phase2_p}
C {lab_pin.sym} 780 400 0 0 {name=l86 lab=phase2_n}
C {lab_pin.sym} 820 430 0 0 {name=l87 lab=foot2_p}
C {lab_pin.sym} 820 400 0 0 {name=l88 lab=vss}
T {latch to the other side} 760 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M206 W=16 L=0.6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l89 lab=foot2_p}
C {lab_pin.sym} 980 400 0 0 {name=l90 lab=starve_n}
C {lab_pin.sym} 1020 430 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l92 lab=vss}
T {8x the M71 diode at trim 0, long for a stiff source at 1.71 V, two fingers on one drain} 960 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M215 W=1.13 L=1.13 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 980 600 0 0 {name=l94 lab=phase2_p}
C {lab_pin.sym} 1020 630 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l96 lab=vss}
T {gate load, slows the top bands when hot} 960 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M207 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l97 lab=phase2_p}
C {lab_pin.sym} 1180 400 0 0 {name=l98 lab=band0_b}
C {lab_pin.sym} 1220 430 0 0 {name=l99 lab=cap2_p0}
C {lab_pin.sym} 1220 400 0 0 {name=l100 lab=vss}
T {RC well under a stage delay} 1160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=C201 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 370 0 0 {name=l101 lab=cap2_p0}
C {lab_pin.sym} 1400 430 0 0 {name=l102 lab=vss}
T {unit band step} 1360 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M211 W=1.13 L=1.13 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1580 400 0 0 {name=l104 lab=cap2_p0}
C {lab_pin.sym} 1620 430 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l106 lab=vss}
T {gate share, tracks Vt} 1560 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M208 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l107 lab=phase2_p}
C {lab_pin.sym} 1780 400 0 0 {name=l108 lab=band1_b}
C {lab_pin.sym} 1820 430 0 0 {name=l109 lab=cap2_p1}
C {lab_pin.sym} 1820 400 0 0 {name=l110 lab=vss}
T {scaled with its capacitors} 1760 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 400 0 0 {name=C202 model=cap_mim_m3_1 W=1.5 L=1.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=l111 lab=cap2_p1}
C {lab_pin.sym} 2000 430 0 0 {name=l112 lab=vss}
T {weight 2} 1960 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=M212 W=1.13 L=1.13 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 370 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 2180 400 0 0 {name=l114 lab=cap2_p1}
C {lab_pin.sym} 2220 430 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 2220 400 0 0 {name=l116 lab=vss}
T {weight 2} 2160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=M209 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l117 lab=phase2_p}
C {lab_pin.sym} 2380 400 0 0 {name=l118 lab=band2_b}
C {lab_pin.sym} 2420 430 0 0 {name=l119 lab=cap2_p2}
C {lab_pin.sym} 2420 400 0 0 {name=l120 lab=vss}
T {scaled with its capacitors} 2360 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 400 0 0 {name=C203 model=cap_mim_m3_1 W=1.5 L=1.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 2600 370 0 0 {name=l121 lab=cap2_p2}
C {lab_pin.sym} 2600 430 0 0 {name=l122 lab=vss}
T {weight 4} 2560 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=M213 W=1.13 L=1.13 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 370 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 2780 400 0 0 {name=l124 lab=cap2_p2}
C {lab_pin.sym} 2820 430 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 2820 400 0 0 {name=l126 lab=vss}
T {weight 4} 2760 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 400 0 0 {name=M210 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 370 0 0 {name=l127 lab=phase2_p}
C {lab_pin.sym} 2980 400 0 0 {name=l128 lab=band3_b}
C {lab_pin.sym} 3020 430 0 0 {name=l129 lab=cap2_p3}
C {lab_pin.sym} 3020 400 0 0 {name=l130 lab=vss}
T {scaled with its capacitors} 2960 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 400 0 0 {name=C204 model=cap_mim_m3_1 W=1.5 L=1.5 MF=8 spiceprefix=X}
C {lab_pin.sym} 3200 370 0 0 {name=l131 lab=cap2_p3}
C {lab_pin.sym} 3200 430 0 0 {name=l132 lab=vss}
T {weight 8} 3160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 400 0 0 {name=M214 W=1.13 L=1.13 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 370 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 3380 400 0 0 {name=l134 lab=cap2_p3}
C {lab_pin.sym} 3420 430 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 3420 400 0 0 {name=l136 lab=vss}
T {weight 8} 3360 450 0 0 0.2 0.2 {}
T {STAGE 3 P} -40 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=M301 W=16 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l137 lab=head3_p}
C {lab_pin.sym} -20 800 0 0 {name=l138 lab=starve_p}
C {lab_pin.sym} 20 770 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l140 lab=vdd}
T {4x M73 in v_to_i, two fingers on one drain} -40 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 800 0 0 {name=M302 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l141 lab=out_p}
C {lab_pin.sym} 180 800 0 0 {name=l142 lab=phase2_p}
C {lab_pin.sym} 220 770 0 0 {name=l143 lab=head3_p}
C {lab_pin.sym} 220 800 0 0 {name=l144 lab=vdd}
T {lvt share, drive when cold} 160 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=M303 W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 830 0 0 {name=l145 lab=out_p}
C {lab_pin.sym} 380 800 0 0 {name=l146 lab=phase2_p}
C {lab_pin.sym} 420 770 0 0 {name=l147 lab=head3_p}
C {lab_pin.sym} 420 800 0 0 {name=l148 lab=vdd}
T {standard Vt, stronger when hot} 360 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M304 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l149 lab=out_p}
C {lab_pin.sym} 580 800 0 0 {name=l150 lab=phase2_p}
C {lab_pin.sym} 620 830 0 0 {name=l151 lab=foot3_p}
C {lab_pin.sym} 620 800 0 0 {name=l152 lab=vss}
T {short, keeps pace at 125 C} 560 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M305 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l153 lab=out_p}
C {lab_pin.sym} 780 800 0 0 {name=l154 lab=out_n}
C {lab_pin.sym} 820 830 0 0 {name=l155 lab=foot3_p}
C {lab_pin.sym} 820 800 0 0 {name=l156 lab=vss}
T {latch to the other side} 760 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=M306 W=16 L=0.6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l157 lab=foot3_p}
C {lab_pin.sym} 980 800 0 0 {name=l158 lab=starve_n}
C {lab_pin.sym} 1020 830 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l160 lab=vss}
T {8x the M71 diode at trim 0, long for a stiff source at 1.71 V, two fingers on one drain} 960 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=M315 W=1.13 L=1.13 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 980 1000 0 0 {name=l162 lab=out_p}
C {lab_pin.sym} 1020 1030 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1020 1000 0 0 {name=l164 lab=vss}
T {gate load, slows the top bands when hot} 960 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M307 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l165 lab=out_p}
C {lab_pin.sym} 1180 800 0 0 {name=l166 lab=band0_b}
C {lab_pin.sym} 1220 830 0 0 {name=l167 lab=cap3_p0}
C {lab_pin.sym} 1220 800 0 0 {name=l168 lab=vss}
T {RC well under a stage delay} 1160 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 800 0 0 {name=C301 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 770 0 0 {name=l169 lab=cap3_p0}
C {lab_pin.sym} 1400 830 0 0 {name=l170 lab=vss}
T {unit band step} 1360 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=M311 W=1.13 L=1.13 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1580 800 0 0 {name=l172 lab=cap3_p0}
C {lab_pin.sym} 1620 830 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 1620 800 0 0 {name=l174 lab=vss}
T {gate share, tracks Vt} 1560 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=M308 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l175 lab=out_p}
C {lab_pin.sym} 1780 800 0 0 {name=l176 lab=band1_b}
C {lab_pin.sym} 1820 830 0 0 {name=l177 lab=cap3_p1}
C {lab_pin.sym} 1820 800 0 0 {name=l178 lab=vss}
T {scaled with its capacitors} 1760 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 800 0 0 {name=C302 model=cap_mim_m3_1 W=1.5 L=1.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 2000 770 0 0 {name=l179 lab=cap3_p1}
C {lab_pin.sym} 2000 830 0 0 {name=l180 lab=vss}
T {weight 2} 1960 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 800 0 0 {name=M312 W=1.13 L=1.13 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 770 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 2180 800 0 0 {name=l182 lab=cap3_p1}
C {lab_pin.sym} 2220 830 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 2220 800 0 0 {name=l184 lab=vss}
T {weight 2} 2160 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=M309 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l185 lab=out_p}
C {lab_pin.sym} 2380 800 0 0 {name=l186 lab=band2_b}
C {lab_pin.sym} 2420 830 0 0 {name=l187 lab=cap3_p2}
C {lab_pin.sym} 2420 800 0 0 {name=l188 lab=vss}
T {scaled with its capacitors} 2360 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 800 0 0 {name=C303 model=cap_mim_m3_1 W=1.5 L=1.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 2600 770 0 0 {name=l189 lab=cap3_p2}
C {lab_pin.sym} 2600 830 0 0 {name=l190 lab=vss}
T {weight 4} 2560 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 800 0 0 {name=M313 W=1.13 L=1.13 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 770 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2780 800 0 0 {name=l192 lab=cap3_p2}
C {lab_pin.sym} 2820 830 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 2820 800 0 0 {name=l194 lab=vss}
T {weight 4} 2760 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 800 0 0 {name=M310 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 770 0 0 {name=l195 lab=out_p}
C {lab_pin.sym} 2980 800 0 0 {name=l196 lab=band3_b}
C {lab_pin.sym} 3020 830 0 0 {name=l197 lab=cap3_p3}
C {lab_pin.sym} 3020 800 0 0 {name=l198 lab=vss}
T {scaled with its capacitors} 2960 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 800 0 0 {name=C304 model=cap_mim_m3_1 W=1.5 L=1.5 MF=8 spiceprefix=X}
C {lab_pin.sym} 3200 770 0 0 {name=l199 lab=cap3_p3}
C {lab_pin.sym} 3200 830 0 0 {name=l200 lab=vss}
T {weight 8} 3160 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 800 0 0 {name=M314 W=1.13 L=1.13 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 770 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 3380 800 0 0 {name=l202 lab=cap3_p3}
C {lab_pin.sym} 3420 830 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 3420 800 0 0 {name=l204 lab=vss}
T {weight 8} 3360 850 0 0 0.2 0.2 {}
T {STAGE 1 N} -40 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=M401 W=16 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l205 lab=head1_n}
C {lab_pin.sym} -20 1200 0 0 {name=l206 lab=starve_p}
C {lab_pin.sym} 20 1170 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l208 lab=vdd}
T {4x M73 in v_to_i, two fingers on one drain} -40 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1200 0 0 {name=M402 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1230 0 0 {name=l209 lab=phase1_n}
C {lab_pin.sym} 180 1200 0 0 {name=l210 lab=out_n}
C {lab_pin.sym} 220 1170 0 0 {name=l211 lab=head1_n}
C {lab_pin.sym} 220 1200 0 0 {name=l212 lab=vdd}
T {lvt share, drive when cold} 160 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=M403 W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l213 lab=phase1_n}
C {lab_pin.sym} 380 1200 0 0 {name=l214 lab=out_n}
C {lab_pin.sym} 420 1170 0 0 {name=l215 lab=head1_n}
C {lab_pin.sym} 420 1200 0 0 {name=l216 lab=vdd}
T {standard Vt, stronger when hot} 360 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M404 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l217 lab=phase1_n}
C {lab_pin.sym} 580 1200 0 0 {name=l218 lab=out_n}
C {lab_pin.sym} 620 1230 0 0 {name=l219 lab=foot1_n}
C {lab_pin.sym} 620 1200 0 0 {name=l220 lab=vss}
T {short, keeps pace at 125 C} 560 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M405 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l221 lab=phase1_n}
C {lab_pin.sym} 780 1200 0 0 {name=l222 lab=phase1_p}
C {lab_pin.sym} 820 1230 0 0 {name=l223 lab=foot1_n}
C {lab_pin.sym} 820 1200 0 0 {name=l224 lab=vss}
T {latch to the other side} 760 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=M406 W=16 L=0.6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l225 lab=foot1_n}
C {lab_pin.sym} 980 1200 0 0 {name=l226 lab=starve_n}
C {lab_pin.sym} 1020 1230 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 1020 1200 0 0 {name=l228 lab=vss}
T {8x the M71 diode at trim 0, long for a stiff source at 1.71 V, two fingers on one drain} 960 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1400 0 0 {name=M415 W=1.13 L=1.13 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 980 1400 0 0 {name=l230 lab=phase1_n}
C {lab_pin.sym} 1020 1430 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 1020 1400 0 0 {name=l232 lab=vss}
T {gate load, slows the top bands when hot} 960 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M407 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l233 lab=phase1_n}
C {lab_pin.sym} 1180 1200 0 0 {name=l234 lab=band0_b}
C {lab_pin.sym} 1220 1230 0 0 {name=l235 lab=cap1_n0}
C {lab_pin.sym} 1220 1200 0 0 {name=l236 lab=vss}
T {RC well under a stage delay} 1160 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1200 0 0 {name=C401 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1170 0 0 {name=l237 lab=cap1_n0}
C {lab_pin.sym} 1400 1230 0 0 {name=l238 lab=vss}
T {unit band step} 1360 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=M411 W=1.13 L=1.13 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1580 1200 0 0 {name=l240 lab=cap1_n0}
C {lab_pin.sym} 1620 1230 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l242 lab=vss}
T {gate share, tracks Vt} 1560 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=M408 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l243 lab=phase1_n}
C {lab_pin.sym} 1780 1200 0 0 {name=l244 lab=band1_b}
C {lab_pin.sym} 1820 1230 0 0 {name=l245 lab=cap1_n1}
C {lab_pin.sym} 1820 1200 0 0 {name=l246 lab=vss}
T {scaled with its capacitors} 1760 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1200 0 0 {name=C402 model=cap_mim_m3_1 W=1.5 L=1.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=l247 lab=cap1_n1}
C {lab_pin.sym} 2000 1230 0 0 {name=l248 lab=vss}
T {weight 2} 1960 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1200 0 0 {name=M412 W=1.13 L=1.13 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 2180 1200 0 0 {name=l250 lab=cap1_n1}
C {lab_pin.sym} 2220 1230 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 2220 1200 0 0 {name=l252 lab=vss}
T {weight 2} 2160 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=M409 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l253 lab=phase1_n}
C {lab_pin.sym} 2380 1200 0 0 {name=l254 lab=band2_b}
C {lab_pin.sym} 2420 1230 0 0 {name=l255 lab=cap1_n2}
C {lab_pin.sym} 2420 1200 0 0 {name=l256 lab=vss}
T {scaled with its capacitors} 2360 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 1200 0 0 {name=C403 model=cap_mim_m3_1 W=1.5 L=1.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 2600 1170 0 0 {name=l257 lab=cap1_n2}
C {lab_pin.sym} 2600 1230 0 0 {name=l258 lab=vss}
T {weight 4} 2560 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=M413 W=1.13 L=1.13 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 2780 1200 0 0 {name=l260 lab=cap1_n2}
C {lab_pin.sym} 2820 1230 0 0 {name=l261 lab=vss}
C {lab_pin.sym} 2820 1200 0 0 {name=l262 lab=vss}
T {weight 4} 2760 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1200 0 0 {name=M410 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 0 {name=l263 lab=phase1_n}
C {lab_pin.sym} 2980 1200 0 0 {name=l264 lab=band3_b}
C {lab_pin.sym} 3020 1230 0 0 {name=l265 lab=cap1_n3}
C {lab_pin.sym} 3020 1200 0 0 {name=l266 lab=vss}
T {scaled with its capacitors} 2960 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 1200 0 0 {name=C404 model=cap_mim_m3_1 W=1.5 L=1.5 MF=8 spiceprefix=X}
C {lab_pin.sym} 3200 1170 0 0 {name=l267 lab=cap1_n3}
C {lab_pin.sym} 3200 1230 0 0 {name=l268 lab=vss}
T {weight 8} 3160 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1200 0 0 {name=M414 W=1.13 L=1.13 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 1170 0 0 {name=l269 lab=vss}
C {lab_pin.sym} 3380 1200 0 0 {name=l270 lab=cap1_n3}
C {lab_pin.sym} 3420 1230 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 3420 1200 0 0 {name=l272 lab=vss}
T {weight 8} 3360 1250 0 0 0.2 0.2 {}
T {STAGE 2 N} -40 1440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=M501 W=16 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l273 lab=head2_n}
C {lab_pin.sym} -20 1600 0 0 {name=l274 lab=starve_p}
C {lab_pin.sym} 20 1570 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l276 lab=vdd}
T {4x M73 in v_to_i, two fingers on one drain} -40 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1600 0 0 {name=M502 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1630 0 0 {name=l277 lab=phase2_n}
C {lab_pin.sym} 180 1600 0 0 {name=l278 lab=phase1_n}
C {lab_pin.sym} 220 1570 0 0 {name=l279 lab=head2_n}
C {lab_pin.sym} 220 1600 0 0 {name=l280 lab=vdd}
T {lvt share, drive when cold} 160 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1600 0 0 {name=M503 W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1630 0 0 {name=l281 lab=phase2_n}
C {lab_pin.sym} 380 1600 0 0 {name=l282 lab=phase1_n}
C {lab_pin.sym} 420 1570 0 0 {name=l283 lab=head2_n}
C {lab_pin.sym} 420 1600 0 0 {name=l284 lab=vdd}
T {standard Vt, stronger when hot} 360 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=M504 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l285 lab=phase2_n}
C {lab_pin.sym} 580 1600 0 0 {name=l286 lab=phase1_n}
C {lab_pin.sym} 620 1630 0 0 {name=l287 lab=foot2_n}
C {lab_pin.sym} 620 1600 0 0 {name=l288 lab=vss}
T {short, keeps pace at 125 C} 560 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=M505 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l289 lab=phase2_n}
C {lab_pin.sym} 780 1600 0 0 {name=l290 lab=phase2_p}
C {lab_pin.sym} 820 1630 0 0 {name=l291 lab=foot2_n}
C {lab_pin.sym} 820 1600 0 0 {name=l292 lab=vss}
T {latch to the other side} 760 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1600 0 0 {name=M506 W=16 L=0.6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l293 lab=foot2_n}
C {lab_pin.sym} 980 1600 0 0 {name=l294 lab=starve_n}
C {lab_pin.sym} 1020 1630 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 1020 1600 0 0 {name=l296 lab=vss}
T {8x the M71 diode at trim 0, long for a stiff source at 1.71 V, two fingers on one drain} 960 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1800 0 0 {name=M515 W=1.13 L=1.13 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 0 {name=l297 lab=vss}
C {lab_pin.sym} 980 1800 0 0 {name=l298 lab=phase2_n}
C {lab_pin.sym} 1020 1830 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 1020 1800 0 0 {name=l300 lab=vss}
T {gate load, slows the top bands when hot} 960 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=M507 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l301 lab=phase2_n}
C {lab_pin.sym} 1180 1600 0 0 {name=l302 lab=band0_b}
C {lab_pin.sym} 1220 1630 0 0 {name=l303 lab=cap2_n0}
C {lab_pin.sym} 1220 1600 0 0 {name=l304 lab=vss}
T {RC well under a stage delay} 1160 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1600 0 0 {name=C501 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1570 0 0 {name=l305 lab=cap2_n0}
C {lab_pin.sym} 1400 1630 0 0 {name=l306 lab=vss}
T {unit band step} 1360 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=M511 W=1.13 L=1.13 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 1580 1600 0 0 {name=l308 lab=cap2_n0}
C {lab_pin.sym} 1620 1630 0 0 {name=l309 lab=vss}
C {lab_pin.sym} 1620 1600 0 0 {name=l310 lab=vss}
T {gate share, tracks Vt} 1560 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=M508 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l311 lab=phase2_n}
C {lab_pin.sym} 1780 1600 0 0 {name=l312 lab=band1_b}
C {lab_pin.sym} 1820 1630 0 0 {name=l313 lab=cap2_n1}
C {lab_pin.sym} 1820 1600 0 0 {name=l314 lab=vss}
T {scaled with its capacitors} 1760 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1600 0 0 {name=C502 model=cap_mim_m3_1 W=1.5 L=1.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 2000 1570 0 0 {name=l315 lab=cap2_n1}
C {lab_pin.sym} 2000 1630 0 0 {name=l316 lab=vss}
T {weight 2} 1960 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1600 0 0 {name=M512 W=1.13 L=1.13 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1570 0 0 {name=l317 lab=vss}
C {lab_pin.sym} 2180 1600 0 0 {name=l318 lab=cap2_n1}
C {lab_pin.sym} 2220 1630 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 2220 1600 0 0 {name=l320 lab=vss}
T {weight 2} 2160 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1600 0 0 {name=M509 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 0 {name=l321 lab=phase2_n}
C {lab_pin.sym} 2380 1600 0 0 {name=l322 lab=band2_b}
C {lab_pin.sym} 2420 1630 0 0 {name=l323 lab=cap2_n2}
C {lab_pin.sym} 2420 1600 0 0 {name=l324 lab=vss}
T {scaled with its capacitors} 2360 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 1600 0 0 {name=C503 model=cap_mim_m3_1 W=1.5 L=1.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 2600 1570 0 0 {name=l325 lab=cap2_n2}
C {lab_pin.sym} 2600 1630 0 0 {name=l326 lab=vss}
T {weight 4} 2560 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1600 0 0 {name=M513 W=1.13 L=1.13 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1570 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 2780 1600 0 0 {name=l328 lab=cap2_n2}
C {lab_pin.sym} 2820 1630 0 0 {name=l329 lab=vss}
C {lab_pin.sym} 2820 1600 0 0 {name=l330 lab=vss}
T {weight 4} 2760 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1600 0 0 {name=M510 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1570 0 0 {name=l331 lab=phase2_n}
C {lab_pin.sym} 2980 1600 0 0 {name=l332 lab=band3_b}
C {lab_pin.sym} 3020 1630 0 0 {name=l333 lab=cap2_n3}
C {lab_pin.sym} 3020 1600 0 0 {name=l334 lab=vss}
T {scaled with its capacitors} 2960 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 1600 0 0 {name=C504 model=cap_mim_m3_1 W=1.5 L=1.5 MF=8 spiceprefix=X}
C {lab_pin.sym} 3200 1570 0 0 {name=l335 lab=cap2_n3}
C {lab_pin.sym} 3200 1630 0 0 {name=l336 lab=vss}
T {weight 8} 3160 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1600 0 0 {name=M514 W=1.13 L=1.13 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 1570 0 0 {name=l337 lab=vss}
C {lab_pin.sym} 3380 1600 0 0 {name=l338 lab=cap2_n3}
C {lab_pin.sym} 3420 1630 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 3420 1600 0 0 {name=l340 lab=vss}
T {weight 8} 3360 1650 0 0 0.2 0.2 {}
T {STAGE 3 N} -40 1840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2000 0 0 {name=M601 W=16 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=l341 lab=head3_n}
C {lab_pin.sym} -20 2000 0 0 {name=l342 lab=starve_p}
C {lab_pin.sym} 20 1970 0 0 {name=l343 lab=vdd}
C {lab_pin.sym} 20 2000 0 0 {name=l344 lab=vdd}
T {4x M73 in v_to_i, two fingers on one drain} -40 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2000 0 0 {name=M602 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2030 0 0 {name=l345 lab=out_n}
C {lab_pin.sym} 180 2000 0 0 {name=l346 lab=phase2_n}
C {lab_pin.sym} 220 1970 0 0 {name=l347 lab=head3_n}
C {lab_pin.sym} 220 2000 0 0 {name=l348 lab=vdd}
T {lvt share, drive when cold} 160 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2000 0 0 {name=M603 W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2030 0 0 {name=l349 lab=out_n}
C {lab_pin.sym} 380 2000 0 0 {name=l350 lab=phase2_n}
C {lab_pin.sym} 420 1970 0 0 {name=l351 lab=head3_n}
C {lab_pin.sym} 420 2000 0 0 {name=l352 lab=vdd}
T {standard Vt, stronger when hot} 360 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=M604 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1970 0 0 {name=l353 lab=out_n}
C {lab_pin.sym} 580 2000 0 0 {name=l354 lab=phase2_n}
C {lab_pin.sym} 620 2030 0 0 {name=l355 lab=foot3_n}
C {lab_pin.sym} 620 2000 0 0 {name=l356 lab=vss}
T {short, keeps pace at 125 C} 560 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2000 0 0 {name=M605 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=l357 lab=out_n}
C {lab_pin.sym} 780 2000 0 0 {name=l358 lab=out_p}
C {lab_pin.sym} 820 2030 0 0 {name=l359 lab=foot3_n}
C {lab_pin.sym} 820 2000 0 0 {name=l360 lab=vss}
T {latch to the other side} 760 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2000 0 0 {name=M606 W=16 L=0.6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 0 {name=l361 lab=foot3_n}
C {lab_pin.sym} 980 2000 0 0 {name=l362 lab=starve_n}
C {lab_pin.sym} 1020 2030 0 0 {name=l363 lab=vss}
C {lab_pin.sym} 1020 2000 0 0 {name=l364 lab=vss}
T {8x the M71 diode at trim 0, long for a stiff source at 1.71 V, two fingers on one drain} 960 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2200 0 0 {name=M615 W=1.13 L=1.13 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2170 0 0 {name=l365 lab=vss}
C {lab_pin.sym} 980 2200 0 0 {name=l366 lab=out_n}
C {lab_pin.sym} 1020 2230 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 1020 2200 0 0 {name=l368 lab=vss}
T {gate load, slows the top bands when hot} 960 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2000 0 0 {name=M607 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l369 lab=out_n}
C {lab_pin.sym} 1180 2000 0 0 {name=l370 lab=band0_b}
C {lab_pin.sym} 1220 2030 0 0 {name=l371 lab=cap3_n0}
C {lab_pin.sym} 1220 2000 0 0 {name=l372 lab=vss}
T {RC well under a stage delay} 1160 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2000 0 0 {name=C601 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1970 0 0 {name=l373 lab=cap3_n0}
C {lab_pin.sym} 1400 2030 0 0 {name=l374 lab=vss}
T {unit band step} 1360 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2000 0 0 {name=M611 W=1.13 L=1.13 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 1580 2000 0 0 {name=l376 lab=cap3_n0}
C {lab_pin.sym} 1620 2030 0 0 {name=l377 lab=vss}
C {lab_pin.sym} 1620 2000 0 0 {name=l378 lab=vss}
T {gate share, tracks Vt} 1560 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2000 0 0 {name=M608 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 0 {name=l379 lab=out_n}
C {lab_pin.sym} 1780 2000 0 0 {name=l380 lab=band1_b}
C {lab_pin.sym} 1820 2030 0 0 {name=l381 lab=cap3_n1}
C {lab_pin.sym} 1820 2000 0 0 {name=l382 lab=vss}
T {scaled with its capacitors} 1760 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2000 0 0 {name=C602 model=cap_mim_m3_1 W=1.5 L=1.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 2000 1970 0 0 {name=l383 lab=cap3_n1}
C {lab_pin.sym} 2000 2030 0 0 {name=l384 lab=vss}
T {weight 2} 1960 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2000 0 0 {name=M612 W=1.13 L=1.13 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1970 0 0 {name=l385 lab=vss}
C {lab_pin.sym} 2180 2000 0 0 {name=l386 lab=cap3_n1}
C {lab_pin.sym} 2220 2030 0 0 {name=l387 lab=vss}
C {lab_pin.sym} 2220 2000 0 0 {name=l388 lab=vss}
T {weight 2} 2160 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2000 0 0 {name=M609 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1970 0 0 {name=l389 lab=out_n}
C {lab_pin.sym} 2380 2000 0 0 {name=l390 lab=band2_b}
C {lab_pin.sym} 2420 2030 0 0 {name=l391 lab=cap3_n2}
C {lab_pin.sym} 2420 2000 0 0 {name=l392 lab=vss}
T {scaled with its capacitors} 2360 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 2000 0 0 {name=C603 model=cap_mim_m3_1 W=1.5 L=1.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 2600 1970 0 0 {name=l393 lab=cap3_n2}
C {lab_pin.sym} 2600 2030 0 0 {name=l394 lab=vss}
T {weight 4} 2560 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2000 0 0 {name=M613 W=1.13 L=1.13 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1970 0 0 {name=l395 lab=vss}
C {lab_pin.sym} 2780 2000 0 0 {name=l396 lab=cap3_n2}
C {lab_pin.sym} 2820 2030 0 0 {name=l397 lab=vss}
C {lab_pin.sym} 2820 2000 0 0 {name=l398 lab=vss}
T {weight 4} 2760 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2000 0 0 {name=M610 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1970 0 0 {name=l399 lab=out_n}
C {lab_pin.sym} 2980 2000 0 0 {name=l400 lab=band3_b}
C {lab_pin.sym} 3020 2030 0 0 {name=l401 lab=cap3_n3}
C {lab_pin.sym} 3020 2000 0 0 {name=l402 lab=vss}
T {scaled with its capacitors} 2960 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 2000 0 0 {name=C604 model=cap_mim_m3_1 W=1.5 L=1.5 MF=8 spiceprefix=X}
C {lab_pin.sym} 3200 1970 0 0 {name=l403 lab=cap3_n3}
C {lab_pin.sym} 3200 2030 0 0 {name=l404 lab=vss}
T {weight 8} 3160 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 2000 0 0 {name=M614 W=1.13 L=1.13 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 1970 0 0 {name=l405 lab=vss}
C {lab_pin.sym} 3380 2000 0 0 {name=l406 lab=cap3_n3}
C {lab_pin.sym} 3420 2030 0 0 {name=l407 lab=vss}
C {lab_pin.sym} 3420 2000 0 0 {name=l408 lab=vss}
T {weight 8} 3360 2050 0 0 0.2 0.2 {}
T {BAND DECODE} -40 2240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=M701 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l409 lab=band0_b}
C {lab_pin.sym} -20 2400 0 0 {name=l410 lab=band0}
C {lab_pin.sym} 20 2370 0 0 {name=l411 lab=vdd}
C {lab_pin.sym} 20 2400 0 0 {name=l412 lab=vdd}
T {static, minimum size} -40 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2400 0 0 {name=M702 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2370 0 0 {name=l413 lab=band0_b}
C {lab_pin.sym} 180 2400 0 0 {name=l414 lab=band0}
C {lab_pin.sym} 220 2430 0 0 {name=l415 lab=vss}
C {lab_pin.sym} 220 2400 0 0 {name=l416 lab=vss}
T {static, minimum size} 160 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=M703 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2430 0 0 {name=l417 lab=band1_b}
C {lab_pin.sym} 380 2400 0 0 {name=l418 lab=band1}
C {lab_pin.sym} 420 2370 0 0 {name=l419 lab=vdd}
C {lab_pin.sym} 420 2400 0 0 {name=l420 lab=vdd}
T {static, minimum size} 360 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2400 0 0 {name=M704 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2370 0 0 {name=l421 lab=band1_b}
C {lab_pin.sym} 580 2400 0 0 {name=l422 lab=band1}
C {lab_pin.sym} 620 2430 0 0 {name=l423 lab=vss}
C {lab_pin.sym} 620 2400 0 0 {name=l424 lab=vss}
T {static, minimum size} 560 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2400 0 0 {name=M705 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2430 0 0 {name=l425 lab=band2_b}
C {lab_pin.sym} 780 2400 0 0 {name=l426 lab=band2}
C {lab_pin.sym} 820 2370 0 0 {name=l427 lab=vdd}
C {lab_pin.sym} 820 2400 0 0 {name=l428 lab=vdd}
T {static, minimum size} 760 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2400 0 0 {name=M706 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 0 {name=l429 lab=band2_b}
C {lab_pin.sym} 980 2400 0 0 {name=l430 lab=band2}
C {lab_pin.sym} 1020 2430 0 0 {name=l431 lab=vss}
C {lab_pin.sym} 1020 2400 0 0 {name=l432 lab=vss}
T {static, minimum size} 960 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2400 0 0 {name=M707 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2430 0 0 {name=l433 lab=band3_b}
C {lab_pin.sym} 1180 2400 0 0 {name=l434 lab=band3}
C {lab_pin.sym} 1220 2370 0 0 {name=l435 lab=vdd}
C {lab_pin.sym} 1220 2400 0 0 {name=l436 lab=vdd}
T {static, minimum size} 1160 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2400 0 0 {name=M708 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 0 {name=l437 lab=band3_b}
C {lab_pin.sym} 1380 2400 0 0 {name=l438 lab=band3}
C {lab_pin.sym} 1420 2430 0 0 {name=l439 lab=vss}
C {lab_pin.sym} 1420 2400 0 0 {name=l440 lab=vss}
T {static, minimum size} 1360 2450 0 0 0.2 0.2 {}
T {WIRE LOADS} -40 2640 0 0 0.3 0.3 {}
T {None drawn here. The wiring comes with the extracted layout (layout/ring.tcl, make layout),\nwhich is the netlist the ring is judged on.} -40 2680 0 0 0.25 0.25 {}
T {A band switch sits between the ring node and its capacitors, so an off capacitor has no floating plate.\nA plate left floating behind an off switch is pumped by the switch junction and the frequency creeps for microseconds.} 3700 -140 0 0 0.25 0.25 {}
