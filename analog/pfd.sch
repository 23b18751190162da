v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -600 -160 0 0 0.3 0.3 {}
C {iopin.sym} -560 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -60 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 -20 0 0 {name=p3 lab=ref}
C {ipin.sym} -560 20 0 0 {name=p4 lab=feedback}
C {ipin.sym} -560 60 0 0 {name=p5 lab=enable}
C {opin.sym} -560 100 0 0 {name=p6 lab=up}
C {opin.sym} -560 140 0 0 {name=p7 lab=up_b}
C {opin.sym} -560 180 0 0 {name=p8 lab=down}
C {opin.sym} -560 220 0 0 {name=p9 lab=down_b}

T {REFERENCE FLIP-FLOP} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=pre_ref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=reset}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {series precharge, min L} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=hold_ref}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=pre_ref}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
T {input gate under 5 fF} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=hold_ref}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=reset}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {fast clear of hold} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=fire_ref}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=hold_ref}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
T {restores fire on reset} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=fire_ref}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=hold_ref}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=mid_ref}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
T {series pair, fast edge} 760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=mid_ref}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=ref}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
T {input gate under 5 fF} 960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l25 lab=state_ref}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=fire_ref}
C {lab_pin.sym} 1220 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vdd}
T {light load on fire} 1160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=state_ref}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=fire_ref}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
T {2:1 ratio to pfet} 1360 50 0 0 0.2 0.2 {}

T {UP DRIVERS} -40 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=up_early}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=state_ref}
C {lab_pin.sym} 20 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vdd}
T {first of two stages} -40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M10 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l37 lab=up_early}
C {lab_pin.sym} 180 200 0 0 {name=l38 lab=state_ref}
C {lab_pin.sym} 220 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l40 lab=vss}
T {2:1 ratio to pfet} 160 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l41 lab=up}
C {lab_pin.sym} 380 200 0 0 {name=l42 lab=up_early}
C {lab_pin.sym} 420 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l44 lab=vdd}
T {drives two pump switches} 360 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l45 lab=up}
C {lab_pin.sym} 580 200 0 0 {name=l46 lab=up_early}
C {lab_pin.sym} 620 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l48 lab=vss}
T {drives two pump switches} 560 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l49 lab=pass_ref}
C {lab_pin.sym} 780 200 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 820 170 0 0 {name=l51 lab=state_ref}
C {lab_pin.sym} 820 200 0 0 {name=l52 lab=vdd}
T {gate delay matches inverter} 760 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l53 lab=state_ref}
C {lab_pin.sym} 980 200 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1020 230 0 0 {name=l55 lab=pass_ref}
C {lab_pin.sym} 1020 200 0 0 {name=l56 lab=vss}
T {gate delay matches inverter} 960 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l57 lab=up_b}
C {lab_pin.sym} 1180 200 0 0 {name=l58 lab=pass_ref}
C {lab_pin.sym} 1220 170 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1220 200 0 0 {name=l60 lab=vdd}
T {drives two pump switches} 1160 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l61 lab=up_b}
C {lab_pin.sym} 1380 200 0 0 {name=l62 lab=pass_ref}
C {lab_pin.sym} 1420 230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l64 lab=vss}
T {drives two pump switches} 1360 250 0 0 0.2 0.2 {}

T {FEEDBACK FLIP-FLOP} -40 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l65 lab=pre_feedback}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=reset}
C {lab_pin.sym} 20 370 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vdd}
T {series precharge, min L} -40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l69 lab=hold_feedback}
C {lab_pin.sym} 180 400 0 0 {name=l70 lab=feedback}
C {lab_pin.sym} 220 370 0 0 {name=l71 lab=pre_feedback}
C {lab_pin.sym} 220 400 0 0 {name=l72 lab=vdd}
T {input gate under 5 fF} 160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l73 lab=hold_feedback}
C {lab_pin.sym} 380 400 0 0 {name=l74 lab=reset}
C {lab_pin.sym} 420 430 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l76 lab=vss}
T {fast clear of hold} 360 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l77 lab=fire_feedback}
C {lab_pin.sym} 580 400 0 0 {name=l78 lab=hold_feedback}
C {lab_pin.sym} 620 370 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 620 400 0 0 {name=l80 lab=vdd}
T {restores fire on reset} 560 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l81 lab=fire_feedback}
C {lab_pin.sym} 780 400 0 0 {name=l82 lab=hold_feedback}
C {lab_pin.sym} 820 430 0 0 {name=l83 lab=mid_feedback}
C {lab_pin.sym} 820 400 0 0 {name=l84 lab=vss}
T {series pair, fast edge} 760 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l85 lab=mid_feedback}
C {lab_pin.sym} 980 400 0 0 {name=l86 lab=feedback}
C {lab_pin.sym} 1020 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l88 lab=vss}
T {input gate under 5 fF} 960 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l89 lab=state_feedback}
C {lab_pin.sym} 1180 400 0 0 {name=l90 lab=fire_feedback}
C {lab_pin.sym} 1220 370 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l92 lab=vdd}
T {light load on fire} 1160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M24 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l93 lab=state_feedback}
C {lab_pin.sym} 1380 400 0 0 {name=l94 lab=fire_feedback}
C {lab_pin.sym} 1420 430 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l96 lab=vss}
T {2:1 ratio to pfet} 1360 450 0 0 0.2 0.2 {}

T {DOWN DRIVERS} -40 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l97 lab=down_early}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=state_feedback}
C {lab_pin.sym} 20 570 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=vdd}
T {first of two stages} -40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M26 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l101 lab=down_early}
C {lab_pin.sym} 180 600 0 0 {name=l102 lab=state_feedback}
C {lab_pin.sym} 220 630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l104 lab=vss}
T {2:1 ratio to pfet} 160 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M27 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l105 lab=down}
C {lab_pin.sym} 380 600 0 0 {name=l106 lab=down_early}
C {lab_pin.sym} 420 570 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l108 lab=vdd}
T {drives two pump switches} 360 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l109 lab=down}
C {lab_pin.sym} 580 600 0 0 {name=l110 lab=down_early}
C {lab_pin.sym} 620 630 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l112 lab=vss}
T {drives two pump switches} 560 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M29 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l113 lab=pass_feedback}
C {lab_pin.sym} 780 600 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 820 570 0 0 {name=l115 lab=state_feedback}
C {lab_pin.sym} 820 600 0 0 {name=l116 lab=vdd}
T {gate delay matches inverter} 760 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M30 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l117 lab=state_feedback}
C {lab_pin.sym} 980 600 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 1020 630 0 0 {name=l119 lab=pass_feedback}
C {lab_pin.sym} 1020 600 0 0 {name=l120 lab=vss}
T {gate delay matches inverter} 960 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M31 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l121 lab=down_b}
C {lab_pin.sym} 1180 600 0 0 {name=l122 lab=pass_feedback}
C {lab_pin.sym} 1220 570 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1220 600 0 0 {name=l124 lab=vdd}
T {drives two pump switches} 1160 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=M32 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l125 lab=down_b}
C {lab_pin.sym} 1380 600 0 0 {name=l126 lab=pass_feedback}
C {lab_pin.sym} 1420 630 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1420 600 0 0 {name=l128 lab=vss}
T {drives two pump switches} 1360 650 0 0 0.2 0.2 {}

T {RESET WITH DELAY} -40 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M33 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l129 lab=coincide_b}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=state_ref}
C {lab_pin.sym} 20 770 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=vdd}
T {nand pull-up} -40 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=M34 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l133 lab=coincide_b}
C {lab_pin.sym} 180 800 0 0 {name=l134 lab=state_feedback}
C {lab_pin.sym} 220 770 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 220 800 0 0 {name=l136 lab=vdd}
T {nand pull-up} 160 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M35 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l137 lab=coincide_b}
C {lab_pin.sym} 380 800 0 0 {name=l138 lab=state_ref}
C {lab_pin.sym} 420 830 0 0 {name=l139 lab=coincide_mid}
C {lab_pin.sym} 420 800 0 0 {name=l140 lab=vss}
T {series pair, 2x width} 360 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M36 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l141 lab=coincide_mid}
C {lab_pin.sym} 580 800 0 0 {name=l142 lab=state_feedback}
C {lab_pin.sym} 620 830 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l144 lab=vss}
T {series pair, 2x width} 560 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=M37 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l145 lab=delay1}
C {lab_pin.sym} 780 800 0 0 {name=l146 lab=coincide_b}
C {lab_pin.sym} 820 770 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 820 800 0 0 {name=l148 lab=vdd}
T {four stages set reset width} 760 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=M38 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l149 lab=delay1}
C {lab_pin.sym} 980 800 0 0 {name=l150 lab=coincide_b}
C {lab_pin.sym} 1020 830 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l152 lab=vss}
T {four stages set reset width} 960 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M39 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l153 lab=delay2}
C {lab_pin.sym} 1180 800 0 0 {name=l154 lab=delay1}
C {lab_pin.sym} 1220 770 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1220 800 0 0 {name=l156 lab=vdd}
T {four stages set reset width} 1160 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l157 lab=delay2}
C {lab_pin.sym} 1380 800 0 0 {name=l158 lab=delay1}
C {lab_pin.sym} 1420 830 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1420 800 0 0 {name=l160 lab=vss}
T {four stages set reset width} 1360 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M41 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l161 lab=delay3}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=delay2}
C {lab_pin.sym} 20 970 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l164 lab=vdd}
T {four stages set reset width} -40 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l165 lab=delay3}
C {lab_pin.sym} 180 1000 0 0 {name=l166 lab=delay2}
C {lab_pin.sym} 220 1030 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 220 1000 0 0 {name=l168 lab=vss}
T {four stages set reset width} 160 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=M43 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=l169 lab=delay4}
C {lab_pin.sym} 380 1000 0 0 {name=l170 lab=delay3}
C {lab_pin.sym} 420 970 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 420 1000 0 0 {name=l172 lab=vdd}
T {four stages set reset width} 360 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l173 lab=delay4}
C {lab_pin.sym} 580 1000 0 0 {name=l174 lab=delay3}
C {lab_pin.sym} 620 1030 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=l176 lab=vss}
T {four stages set reset width} 560 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=M45 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1030 0 0 {name=l177 lab=reset}
C {lab_pin.sym} 780 1000 0 0 {name=l178 lab=delay4}
C {lab_pin.sym} 820 970 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 820 1000 0 0 {name=l180 lab=vdd}
T {drives four reset gates} 760 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=M46 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1030 0 0 {name=l181 lab=reset}
C {lab_pin.sym} 980 1000 0 0 {name=l182 lab=enable}
C {lab_pin.sym} 1020 970 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 1020 1000 0 0 {name=l184 lab=vdd}
T {enable low holds reset} 960 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=M47 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l185 lab=reset}
C {lab_pin.sym} 1180 1000 0 0 {name=l186 lab=delay4}
C {lab_pin.sym} 1220 1030 0 0 {name=l187 lab=reset_mid}
C {lab_pin.sym} 1220 1000 0 0 {name=l188 lab=vss}
T {series pair, 2x width} 1160 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=M48 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=l189 lab=reset_mid}
C {lab_pin.sym} 1380 1000 0 0 {name=l190 lab=enable}
C {lab_pin.sym} 1420 1030 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1420 1000 0 0 {name=l192 lab=vss}
T {series pair, 2x width} 1360 1050 0 0 0.2 0.2 {}

T {WIRE LOADS} -40 1120 0 0 0.3 0.3 {}
C {capa.sym} 0 1200 0 0 {name=Cw1 value=2f m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l193 lab=up}
C {lab_pin.sym} 0 1230 0 0 {name=l194 lab=vss}
C {capa.sym} 200 1200 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 200 1170 0 0 {name=l195 lab=up_b}
C {lab_pin.sym} 200 1230 0 0 {name=l196 lab=vss}
C {capa.sym} 400 1200 0 0 {name=Cw3 value=2f m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l197 lab=down}
C {lab_pin.sym} 400 1230 0 0 {name=l198 lab=vss}
C {capa.sym} 600 1200 0 0 {name=Cw4 value=2f m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l199 lab=down_b}
C {lab_pin.sym} 600 1230 0 0 {name=l200 lab=vss}
C {capa.sym} 800 1200 0 0 {name=Cw5 value=2f m=1}
C {lab_pin.sym} 800 1170 0 0 {name=l201 lab=reset}
C {lab_pin.sym} 800 1230 0 0 {name=l202 lab=vss}
T {wire estimate} -40 1250 0 0 0.2 0.2 {}
