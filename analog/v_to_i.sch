v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -640 -160 0 0 0.3 0.3 {}
C {iopin.sym} -560 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -60 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 -20 0 0 {name=p3 lab=control}
C {ipin.sym} -560 20 0 0 {name=p4 lab=enable}
C {iopin.sym} -560 60 0 0 {name=p5 lab=bias}
C {ipin.sym} -560 100 0 0 {name=p6 lab=trim0}
C {ipin.sym} -560 140 0 0 {name=p7 lab=trim1}
C {ipin.sym} -560 180 0 0 {name=p8 lab=trim2}
C {ipin.sym} -560 220 0 0 {name=p9 lab=band0}
C {ipin.sym} -560 260 0 0 {name=p10 lab=band1}
C {ipin.sym} -560 300 0 0 {name=p11 lab=band2}
C {ipin.sym} -560 340 0 0 {name=p12 lab=band3}
C {opin.sym} -560 380 0 0 {name=p13 lab=starve_p}
C {opin.sym} -560 420 0 0 {name=p14 lab=starve_n}
T {band0..3 are not used in this cut: the bands are capacitors only, so every band runs at the same current.} -640 460 0 0 0.25 0.25 {}
T {ENABLE AND TRIM INVERTERS} -40 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=enable_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=enable}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {minimum inverter} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=enable_b}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=enable}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {minimum inverter} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=trim0_b}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=trim0}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
T {minimum inverter} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=trim0_b}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=trim0}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
T {minimum inverter} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=trim1_b}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=trim1}
C {lab_pin.sym} 820 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
T {minimum inverter} 760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M6 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=trim1_b}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=trim1}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
T {minimum inverter} 960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l25 lab=trim2_b}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=trim2}
C {lab_pin.sym} 1220 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vdd}
T {minimum inverter} 1160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=trim2_b}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=trim2}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
T {minimum inverter} 1360 50 0 0 0.2 0.2 {}
T {FIXED CURRENT, RISING SHARE (CONSTANT-GM BIAS)} -40 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M11 W=1 L=2 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l33 lab=bias}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=bias}
C {lab_pin.sym} 20 370 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=vdd}
T {diode for bias_oscillator, 8 units} -40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l37 lab=bias}
C {lab_pin.sym} 180 400 0 0 {name=l38 lab=enable}
C {lab_pin.sym} 220 370 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 220 400 0 0 {name=l40 lab=vdd}
T {holds the mirror off} 160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M13 W=1 L=2 nf=1 mult=45 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l41 lab=starve_n}
C {lab_pin.sym} 380 400 0 0 {name=l42 lab=bias_filtered}
C {lab_pin.sym} 420 370 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 420 400 0 0 {name=l44 lab=vdd}
T {5.6x the bias current, gate filtered} 360 450 0 0 0.2 0.2 {}
T {FIXED CURRENT, FALLING SHARE (VGS OVER R)} -40 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M31 W=20 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l45 lab=falling_gate}
C {lab_pin.sym} -20 800 0 0 {name=l46 lab=falling_source}
C {lab_pin.sym} 20 830 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l48 lab=vss}
T {wide, near weak inversion} -40 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 800 0 0 {name=R1 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 770 0 0 {name=l49 lab=falling_source}
C {lab_pin.sym} 200 830 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 180 800 0 0 {name=l51 lab=vss}
T {sets 9 uA from Vgs of M31} 160 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M32 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l52 lab=falling_mirror}
C {lab_pin.sym} 380 800 0 0 {name=l53 lab=falling_gate}
C {lab_pin.sym} 420 830 0 0 {name=l54 lab=falling_source}
C {lab_pin.sym} 420 800 0 0 {name=l55 lab=vss}
T {follower that feeds R1} 360 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 800 0 0 {name=M33 W=1 L=2 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l56 lab=falling_mirror}
C {lab_pin.sym} 580 800 0 0 {name=l57 lab=falling_mirror}
C {lab_pin.sym} 620 770 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 620 800 0 0 {name=l59 lab=vdd}
T {lvt for headroom} 560 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=M34 W=1 L=2 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l60 lab=falling_gate}
C {lab_pin.sym} 780 800 0 0 {name=l61 lab=falling_mirror}
C {lab_pin.sym} 820 770 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 820 800 0 0 {name=l63 lab=vdd}
T {closes the loop on M31} 760 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=M35 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 830 0 0 {name=l64 lab=falling_gate}
C {lab_pin.sym} 980 800 0 0 {name=l65 lab=bias}
C {lab_pin.sym} 1020 770 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1020 800 0 0 {name=l67 lab=vdd}
T {starts the loop within 0.2 us} 960 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M36 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l68 lab=falling_gate}
C {lab_pin.sym} 1180 800 0 0 {name=l69 lab=enable_b}
C {lab_pin.sym} 1220 830 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l71 lab=vss}
T {holds the loop off} 1160 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 800 0 0 {name=M37 W=1 L=2 nf=1 mult=75 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 830 0 0 {name=l72 lab=starve_n}
C {lab_pin.sym} 1580 800 0 0 {name=l73 lab=falling_filtered}
C {lab_pin.sym} 1620 770 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 1620 800 0 0 {name=l75 lab=vdd}
T {9.4x the loop current, gate filtered} 1560 850 0 0 0.2 0.2 {}
T {CONTROL PATH} -40 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 1200 0 0 {name=M51 W=5 L=0.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l76 lab=control_mirror}
C {lab_pin.sym} -20 1200 0 0 {name=l77 lab=control}
C {lab_pin.sym} 20 1230 0 0 {name=l78 lab=control_source}
C {lab_pin.sym} 20 1200 0 0 {name=l79 lab=vss}
T {native follower, no Vt offset} -40 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=R2 W=0.35 L=31 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1170 0 0 {name=l80 lab=control_source}
C {lab_pin.sym} 200 1230 0 0 {name=l81 lab=control_foot}
C {lab_pin.sym} 180 1200 0 0 {name=l82 lab=vss}
T {sets the control gain} 160 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M52 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l83 lab=control_foot}
C {lab_pin.sym} 380 1200 0 0 {name=l84 lab=enable}
C {lab_pin.sym} 420 1230 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l86 lab=vss}
T {on resistance under 1% of R2} 360 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1200 0 0 {name=M53 W=20 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1230 0 0 {name=l87 lab=control_mirror}
C {lab_pin.sym} 580 1200 0 0 {name=l88 lab=control_mirror}
C {lab_pin.sym} 620 1170 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 620 1200 0 0 {name=l90 lab=vdd}
T {wide, low Vsg for M51 headroom} 560 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1200 0 0 {name=M54 W=20 L=0.5 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1230 0 0 {name=l91 lab=starve_n}
C {lab_pin.sym} 780 1200 0 0 {name=l92 lab=control_mirror}
C {lab_pin.sym} 820 1170 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 820 1200 0 0 {name=l94 lab=vdd}
T {three of M53} 760 1250 0 0 0.2 0.2 {}
T {MID-CONTROL REFERENCE} -40 1440 0 0 0.3 0.3 {}
T {The same current is taken away at vdd/2, so the middle of the usable control range gives the fixed current alone.} -40 1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M61 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l95 lab=divider_top}
C {lab_pin.sym} -20 1600 0 0 {name=l96 lab=enable_b}
C {lab_pin.sym} 20 1570 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l98 lab=vdd}
T {drop small against the divider} -40 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1600 0 0 {name=R3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1570 0 0 {name=l99 lab=divider_top}
C {lab_pin.sym} 200 1630 0 0 {name=l100 lab=reference}
C {lab_pin.sym} 180 1600 0 0 {name=l101 lab=vss}
T {half supply, 9 uA} 160 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1600 0 0 {name=R4 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1570 0 0 {name=l102 lab=reference}
C {lab_pin.sym} 400 1630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 380 1600 0 0 {name=l104 lab=vss}
T {matches R3} 360 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1600 0 0 {name=C2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1570 0 0 {name=l105 lab=reference}
C {lab_pin.sym} 600 1630 0 0 {name=l106 lab=vss}
T {filters supply noise above 8 MHz} 560 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 1600 0 0 {name=M62 W=5 L=0.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l107 lab=reference_mirror}
C {lab_pin.sym} 780 1600 0 0 {name=l108 lab=reference}
C {lab_pin.sym} 820 1630 0 0 {name=l109 lab=reference_source}
C {lab_pin.sym} 820 1600 0 0 {name=l110 lab=vss}
T {matches M51} 760 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1600 0 0 {name=R5 W=0.35 L=31 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1570 0 0 {name=l111 lab=reference_source}
C {lab_pin.sym} 1000 1630 0 0 {name=l112 lab=reference_foot}
C {lab_pin.sym} 980 1600 0 0 {name=l113 lab=vss}
T {matches R2} 960 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=M63 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l114 lab=reference_foot}
C {lab_pin.sym} 1180 1600 0 0 {name=l115 lab=enable}
C {lab_pin.sym} 1220 1630 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 1220 1600 0 0 {name=l117 lab=vss}
T {matches M52} 1160 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1600 0 0 {name=M64 W=20 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1630 0 0 {name=l118 lab=reference_mirror}
C {lab_pin.sym} 1380 1600 0 0 {name=l119 lab=reference_mirror}
C {lab_pin.sym} 1420 1570 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 1420 1600 0 0 {name=l121 lab=vdd}
T {matches M53} 1360 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1600 0 0 {name=M65 W=20 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1630 0 0 {name=l122 lab=reference_sink}
C {lab_pin.sym} 1580 1600 0 0 {name=l123 lab=reference_mirror}
C {lab_pin.sym} 1620 1570 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} 1620 1600 0 0 {name=l125 lab=vdd}
T {matches one finger of M54} 1560 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=M66 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l126 lab=reference_sink}
C {lab_pin.sym} 1780 1600 0 0 {name=l127 lab=reference_sink}
C {lab_pin.sym} 1820 1630 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 1820 1600 0 0 {name=l129 lab=vss}
T {long, so M67 copies well at 1 V} 1760 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1600 0 0 {name=M67 W=4 L=2 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l130 lab=starve_n}
C {lab_pin.sym} 1980 1600 0 0 {name=l131 lab=reference_filtered}
C {lab_pin.sym} 2020 1630 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 2020 1600 0 0 {name=l133 lab=vss}
T {takes three times the reference current, gate filtered} 1960 1650 0 0 0.2 0.2 {}
T {OUTPUT MIRRORS} -40 1840 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=M71 W=1.7 L=0.6 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l134 lab=starve_n}
C {lab_pin.sym} -20 2000 0 0 {name=l135 lab=starve_n}
C {lab_pin.sym} 20 2030 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l137 lab=vss}
T {1:2.7 to each ring foot with every segment on, three times the current for a third of the relative noise} -40 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2000 0 0 {name=M72 W=4 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1970 0 0 {name=l138 lab=starve_p}
C {lab_pin.sym} 180 2000 0 0 {name=l139 lab=starve_n}
C {lab_pin.sym} 220 2030 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 220 2000 0 0 {name=l141 lab=vss}
T {2.35 times one finger of M71} 160 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2000 0 0 {name=M73 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2030 0 0 {name=l142 lab=starve_p}
C {lab_pin.sym} 380 2000 0 0 {name=l143 lab=starve_p}
C {lab_pin.sym} 420 1970 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} 420 2000 0 0 {name=l145 lab=vdd}
T {1:4 to the ring heads} 360 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2000 0 0 {name=M74 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2030 0 0 {name=l146 lab=starve_p}
C {lab_pin.sym} 580 2000 0 0 {name=l147 lab=enable}
C {lab_pin.sym} 620 1970 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 620 2000 0 0 {name=l149 lab=vdd}
T {holds the ring heads off} 560 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2000 0 0 {name=M75 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=l150 lab=starve_n}
C {lab_pin.sym} 780 2000 0 0 {name=l151 lab=enable_b}
C {lab_pin.sym} 820 2030 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 820 2000 0 0 {name=l153 lab=vss}
T {holds the ring feet off} 760 2050 0 0 0.2 0.2 {}
T {TRIM} -40 2240 0 0 0.3 0.3 {}
T {A segment beside M71 is on while its trim bit is low and takes a share of the diode current from the ring mirrors.\nThe trim scales the fixed and control currents together, so the control current keeps its share at every trim code.\nEach segment is switched at its source. A pass gate on its gate could not reach starve_n at ss and -40 C.} -40 2280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=M81 W=0.42 L=7.2 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l154 lab=starve_n}
C {lab_pin.sym} -20 2400 0 0 {name=l155 lab=starve_n}
C {lab_pin.sym} 20 2430 0 0 {name=l156 lab=segment0}
C {lab_pin.sym} 20 2400 0 0 {name=l157 lab=vss}
T {long, about 2% of M71} -40 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2400 0 0 {name=M82 W=0.42 L=0.15 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2370 0 0 {name=l158 lab=segment0}
C {lab_pin.sym} 180 2400 0 0 {name=l159 lab=trim0_b}
C {lab_pin.sym} 220 2430 0 0 {name=l160 lab=vss}
C {lab_pin.sym} 220 2400 0 0 {name=l161 lab=vss}
T {full gate drive at any corner} 160 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2400 0 0 {name=M83 W=0.42 L=7.2 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2370 0 0 {name=l162 lab=starve_n}
C {lab_pin.sym} 580 2400 0 0 {name=l163 lab=starve_n}
C {lab_pin.sym} 620 2430 0 0 {name=l164 lab=segment1}
C {lab_pin.sym} 620 2400 0 0 {name=l165 lab=vss}
T {binary weight} 560 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=M84 W=0.42 L=0.15 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l166 lab=segment1}
C {lab_pin.sym} 780 2400 0 0 {name=l167 lab=trim1_b}
C {lab_pin.sym} 820 2430 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 820 2400 0 0 {name=l169 lab=vss}
T {full gate drive at any corner} 760 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=M85 W=0.42 L=7.2 nf=1 mult=12 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l170 lab=starve_n}
C {lab_pin.sym} 1180 2400 0 0 {name=l171 lab=starve_n}
C {lab_pin.sym} 1220 2430 0 0 {name=l172 lab=segment2}
C {lab_pin.sym} 1220 2400 0 0 {name=l173 lab=vss}
T {binary weight} 1160 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2400 0 0 {name=M86 W=0.42 L=0.15 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 0 {name=l174 lab=segment2}
C {lab_pin.sym} 1380 2400 0 0 {name=l175 lab=trim2_b}
C {lab_pin.sym} 1420 2430 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 1420 2400 0 0 {name=l177 lab=vss}
T {full gate drive at any corner} 1360 2450 0 0 0.2 0.2 {}
T {WIRE LOADS} -40 2640 0 0 0.3 0.3 {}
T {Lengths from the floorplan, at the ring's 0.177 fF/um.} -40 2680 0 0 0.25 0.25 {}
C {capa.sym} 0 2800 0 0 {name=Cw1 value=14.16f m=1}
C {lab_pin.sym} 0 2770 0 0 {name=l178 lab=bias}
C {lab_pin.sym} 0 2830 0 0 {name=l179 lab=vss}
T {80 um x 0.177 fF/um} -40 2850 0 0 0.2 0.2 {}
C {capa.sym} 200 2800 0 0 {name=Cw2 value=3.54f m=1}
C {lab_pin.sym} 200 2770 0 0 {name=l180 lab=control}
C {lab_pin.sym} 200 2830 0 0 {name=l181 lab=vss}
T {20 um x 0.177 fF/um} 160 2850 0 0 0.2 0.2 {}
C {capa.sym} 400 2800 0 0 {name=Cw3 value=2.65f m=1}
C {lab_pin.sym} 400 2770 0 0 {name=l182 lab=starve_p}
C {lab_pin.sym} 400 2830 0 0 {name=l183 lab=vss}
T {15 um x 0.177 fF/um} 360 2850 0 0 0.2 0.2 {}
C {capa.sym} 600 2800 0 0 {name=Cw4 value=2.65f m=1}
C {lab_pin.sym} 600 2770 0 0 {name=l184 lab=starve_n}
C {lab_pin.sym} 600 2830 0 0 {name=l185 lab=vss}
T {15 um x 0.177 fF/um} 560 2850 0 0 0.2 0.2 {}
C {capa.sym} 800 2800 0 0 {name=Cw5 value=1.77f m=1}
C {lab_pin.sym} 800 2770 0 0 {name=l186 lab=reference}
C {lab_pin.sym} 800 2830 0 0 {name=l187 lab=vss}
T {10 um x 0.177 fF/um} 760 2850 0 0 0.2 0.2 {}
C {capa.sym} 1000 2800 0 0 {name=Cw6 value=1.77f m=1}
C {lab_pin.sym} 1000 2770 0 0 {name=l188 lab=control_mirror}
C {lab_pin.sym} 1000 2830 0 0 {name=l189 lab=vss}
T {10 um x 0.177 fF/um} 960 2850 0 0 0.2 0.2 {}
C {capa.sym} 1200 2800 0 0 {name=Cw7 value=1.77f m=1}
C {lab_pin.sym} 1200 2770 0 0 {name=l190 lab=reference_mirror}
C {lab_pin.sym} 1200 2830 0 0 {name=l191 lab=vss}
T {10 um x 0.177 fF/um} 1160 2850 0 0 0.2 0.2 {}
C {capa.sym} 1400 2800 0 0 {name=Cw8 value=1.77f m=1}
C {lab_pin.sym} 1400 2770 0 0 {name=l192 lab=reference_sink}
C {lab_pin.sym} 1400 2830 0 0 {name=l193 lab=vss}
T {10 um x 0.177 fF/um} 1360 2850 0 0 0.2 0.2 {}
C {capa.sym} 1600 2800 0 0 {name=Cw9 value=1.42f m=1}
C {lab_pin.sym} 1600 2770 0 0 {name=l194 lab=falling_gate}
C {lab_pin.sym} 1600 2830 0 0 {name=l195 lab=vss}
T {8 um x 0.177 fF/um} 1560 2850 0 0 0.2 0.2 {}
C {capa.sym} 1800 2800 0 0 {name=Cw10 value=2.12f m=1}
C {lab_pin.sym} 1800 2770 0 0 {name=l196 lab=falling_mirror}
C {lab_pin.sym} 1800 2830 0 0 {name=l197 lab=vss}
T {12 um x 0.177 fF/um} 1760 2850 0 0 0.2 0.2 {}
T {FIXED-CURRENT FILTERS} -40 3040 0 0 0.3 0.3 {}
T {M13, M37 and M67 take their gates through 10 kHz low-passes, which keep the noise of the bias block, the Vgs/R loop\nand the reference path out of the ring. R6, R7 and R8 are shorted until the bias current has charged the timer for\nabout 1 us, so cold start and relock keep their time.} -40 3080 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 3200 0 0 {name=R6 W=0.35 L=4800 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3170 0 0 {name=l200 lab=bias}
C {lab_pin.sym} 0 3230 0 0 {name=l201 lab=bias_filtered}
C {lab_pin.sym} -20 3200 0 0 {name=l202 lab=vss}
T {4.8 Mohm, about 10 kHz with M14} -40 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3200 0 0 {name=M14 W=40 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3170 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 180 3200 0 0 {name=l204 lab=bias_filtered}
C {lab_pin.sym} 220 3230 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 220 3200 0 0 {name=l206 lab=vdd}
T {3.4 pF to vdd, so supply noise reaches the gate and source alike} 160 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 3200 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 3170 0 0 {name=l207 lab=bias}
C {lab_pin.sym} 380 3200 0 0 {name=l208 lab=filter_off}
C {lab_pin.sym} 420 3230 0 0 {name=l209 lab=bias_filtered}
C {lab_pin.sym} 420 3200 0 0 {name=l210 lab=vss}
T {lvt, so body effect at 0.6 to 1 V leaves it on at ss} 360 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 3200 0 0 {name=M16 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 3170 0 0 {name=l211 lab=bias}
C {lab_pin.sym} 580 3200 0 0 {name=l212 lab=filter_on}
C {lab_pin.sym} 620 3230 0 0 {name=l213 lab=bias_filtered}
C {lab_pin.sym} 620 3200 0 0 {name=l214 lab=vdd}
T {lvt, shorts R6 near vdd at start} 560 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 3200 0 0 {name=M17 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3170 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 780 3200 0 0 {name=l216 lab=bias}
C {lab_pin.sym} 820 3230 0 0 {name=l217 lab=timer}
C {lab_pin.sym} 820 3200 0 0 {name=l218 lab=vdd}
T {an eighth of M11, about 1.25 uA} 760 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3200 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3170 0 0 {name=l219 lab=timer}
C {lab_pin.sym} 980 3200 0 0 {name=l220 lab=enable_b}
C {lab_pin.sym} 1020 3230 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 1020 3200 0 0 {name=l222 lab=vss}
T {empties the timer while disabled} 960 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3200 0 0 {name=M19 W=14 L=14 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3170 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 1180 3200 0 0 {name=l224 lab=timer}
C {lab_pin.sym} 1220 3230 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 1220 3200 0 0 {name=l226 lab=vss}
T {1.7 pF, opens R6 about 1 us after the bias starts} 1160 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3200 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 3170 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 1380 3200 0 0 {name=l228 lab=timer}
C {lab_pin.sym} 1420 3230 0 0 {name=l229 lab=filter_off}
C {lab_pin.sym} 1420 3200 0 0 {name=l230 lab=vdd}
T {minimum inverter} 1360 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3200 0 0 {name=M21 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3170 0 0 {name=l231 lab=filter_off}
C {lab_pin.sym} 1580 3200 0 0 {name=l232 lab=timer}
C {lab_pin.sym} 1620 3230 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 1620 3200 0 0 {name=l234 lab=vss}
T {minimum inverter} 1560 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3200 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3170 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 1780 3200 0 0 {name=l236 lab=filter_off}
C {lab_pin.sym} 1820 3230 0 0 {name=l237 lab=filter_on}
C {lab_pin.sym} 1820 3200 0 0 {name=l238 lab=vdd}
T {minimum inverter} 1760 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3200 0 0 {name=M23 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 3170 0 0 {name=l239 lab=filter_on}
C {lab_pin.sym} 1980 3200 0 0 {name=l240 lab=filter_off}
C {lab_pin.sym} 2020 3230 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 2020 3200 0 0 {name=l242 lab=vss}
T {minimum inverter} 1960 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 3400 0 0 {name=R7 W=0.35 L=4800 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3370 0 0 {name=l260 lab=falling_mirror}
C {lab_pin.sym} 0 3430 0 0 {name=l261 lab=falling_filtered}
C {lab_pin.sym} -20 3400 0 0 {name=l262 lab=vss}
T {4.8 Mohm, about 10 kHz with M24} -40 3450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3400 0 0 {name=M24 W=40 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3370 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 180 3400 0 0 {name=l264 lab=falling_filtered}
C {lab_pin.sym} 220 3430 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 220 3400 0 0 {name=l266 lab=vdd}
T {3.4 pF to vdd, as M14} 160 3450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 3400 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 3370 0 0 {name=l267 lab=falling_mirror}
C {lab_pin.sym} 380 3400 0 0 {name=l268 lab=filter_off}
C {lab_pin.sym} 420 3430 0 0 {name=l269 lab=falling_filtered}
C {lab_pin.sym} 420 3400 0 0 {name=l270 lab=vss}
T {lvt, as M15} 360 3450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 3400 0 0 {name=M26 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 3370 0 0 {name=l271 lab=falling_mirror}
C {lab_pin.sym} 580 3400 0 0 {name=l272 lab=filter_on}
C {lab_pin.sym} 620 3430 0 0 {name=l273 lab=falling_filtered}
C {lab_pin.sym} 620 3400 0 0 {name=l274 lab=vdd}
T {lvt, as M16} 560 3450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 3400 0 0 {name=R8 W=0.35 L=4800 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 3370 0 0 {name=l275 lab=reference_sink}
C {lab_pin.sym} 800 3430 0 0 {name=l276 lab=reference_filtered}
C {lab_pin.sym} 780 3400 0 0 {name=l277 lab=vss}
T {4.8 Mohm, about 10 kHz with M27} 760 3450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3400 0 0 {name=M27 W=40 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3370 0 0 {name=l278 lab=vss}
C {lab_pin.sym} 980 3400 0 0 {name=l279 lab=reference_filtered}
C {lab_pin.sym} 1020 3430 0 0 {name=l280 lab=vss}
C {lab_pin.sym} 1020 3400 0 0 {name=l281 lab=vss}
T {3.4 pF to vss, where M67's source sits} 960 3450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 3400 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 3370 0 0 {name=l282 lab=reference_sink}
C {lab_pin.sym} 1180 3400 0 0 {name=l283 lab=filter_off}
C {lab_pin.sym} 1220 3430 0 0 {name=l284 lab=reference_filtered}
C {lab_pin.sym} 1220 3400 0 0 {name=l285 lab=vss}
T {lvt, as M15} 1160 3450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 3400 0 0 {name=M29 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 3370 0 0 {name=l286 lab=reference_sink}
C {lab_pin.sym} 1380 3400 0 0 {name=l287 lab=filter_on}
C {lab_pin.sym} 1420 3430 0 0 {name=l288 lab=reference_filtered}
C {lab_pin.sym} 1420 3400 0 0 {name=l289 lab=vdd}
T {lvt, as M16} 1360 3450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2000 0 0 {name=M30 W=11 L=11 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 0 {name=l300 lab=vss}
C {lab_pin.sym} 1580 2000 0 0 {name=l301 lab=starve_n}
C {lab_pin.sym} 1620 2030 0 0 {name=l302 lab=vss}
C {lab_pin.sym} 1620 2000 0 0 {name=l303 lab=vss}
T {1 pF, keeps starve_n's pole near 70 MHz with M71 tripled} 1560 2050 0 0 0.2 0.2 {}
