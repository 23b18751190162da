v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 80 0 0 {name=p3 lab=integral}
C {iopin.sym} -600 120 0 0 {name=p4 lab=control}
C {iopin.sym} -600 160 0 0 {name=p5 lab=buffer}
C {ipin.sym} -600 200 0 0 {name=p6 lab=acquire}
C {ipin.sym} -600 240 0 0 {name=p7 lab=preset}
T {CAPACITORS} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30.1 MF=41 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=integral}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {41 units make 75 pF} 20 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=31.4 MF=2 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=control}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=vss}
T {two units make 3.8 pF} 220 -10 0 0 0.2 0.2 {}
T {ZERO RESISTOR} 400 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R1 W=1.41 L=44.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=buffer}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=middle}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=vss}
T {10.6 kohm, wide for matching} 420 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 160 0 0 {name=R2 W=1.41 L=44.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 130 0 0 {name=l8 lab=middle}
C {lab_pin.sym} 400 190 0 0 {name=l9 lab=control}
C {lab_pin.sym} 380 160 0 0 {name=l10 lab=vss}
T {same as R1} 420 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 160 0 0 {name=M1 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l11 lab=middle}
C {lab_pin.sym} 580 160 0 0 {name=l12 lab=acquire_b}
C {lab_pin.sym} 620 190 0 0 {name=l13 lab=control}
C {lab_pin.sym} 620 160 0 0 {name=l14 lab=vss}
T {low vt, conducts at mid-rail} 640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 160 0 0 {name=M2 W=20 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 190 0 0 {name=l15 lab=middle}
C {lab_pin.sym} 780 160 0 0 {name=l16 lab=acquire}
C {lab_pin.sym} 820 130 0 0 {name=l17 lab=control}
C {lab_pin.sym} 820 160 0 0 {name=l18 lab=vdd}
T {low vt, 2x for weaker holes} 840 150 0 0 0.2 0.2 {}
T {MODE INVERTERS} 0 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l19 lab=acquire_b}
C {lab_pin.sym} -20 400 0 0 {name=l20 lab=acquire}
C {lab_pin.sym} 20 370 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l22 lab=vdd}
T {logic inverter} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l23 lab=acquire_b}
C {lab_pin.sym} -20 520 0 0 {name=l24 lab=acquire}
C {lab_pin.sym} 20 550 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l26 lab=vss}
T {logic inverter} 40 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l27 lab=preset_b}
C {lab_pin.sym} 180 400 0 0 {name=l28 lab=preset}
C {lab_pin.sym} 220 370 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 220 400 0 0 {name=l30 lab=vdd}
T {logic inverter} 240 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=M6 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l31 lab=preset_b}
C {lab_pin.sym} 180 520 0 0 {name=l32 lab=preset}
C {lab_pin.sym} 220 550 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 220 520 0 0 {name=l34 lab=vss}
T {logic inverter} 240 500 0 0 0.2 0.2 {}
T {PRESET DIVIDER} 400 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M7 W=24 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l35 lab=top}
C {lab_pin.sym} 380 400 0 0 {name=l36 lab=preset_b}
C {lab_pin.sym} 420 370 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 420 400 0 0 {name=l38 lab=vdd}
T {divider off when idle, wide} 440 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 520 0 0 {name=R3 W=1.41 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 490 0 0 {name=l39 lab=top}
C {lab_pin.sym} 420 550 0 0 {name=l40 lab=half}
C {lab_pin.sym} 400 520 0 0 {name=l41 lab=vss}
T {2.3 kohm, C1 settles in 1 us} 440 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 640 0 0 {name=R4 W=1.41 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 610 0 0 {name=l42 lab=half}
C {lab_pin.sym} 420 670 0 0 {name=l43 lab=bottom}
C {lab_pin.sym} 400 640 0 0 {name=l44 lab=vss}
T {same as R3} 440 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 760 0 0 {name=M8 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 730 0 0 {name=l45 lab=bottom}
C {lab_pin.sym} 380 760 0 0 {name=l46 lab=preset}
C {lab_pin.sym} 420 790 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 420 760 0 0 {name=l48 lab=vss}
T {balances M7, midpoint at vdd/2} 440 750 0 0 0.2 0.2 {}
C {capa.sym} 600 640 0 0 {name=Cw1 value=2f m=1}
C {lab_pin.sym} 600 610 0 0 {name=l49 lab=half}
C {lab_pin.sym} 600 670 0 0 {name=l50 lab=vss}
T {wire estimate} 620 630 0 0 0.2 0.2 {}
T {PRESET SWITCHES} 800 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M9 W=16 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l51 lab=half}
C {lab_pin.sym} 780 400 0 0 {name=l52 lab=preset}
C {lab_pin.sym} 820 430 0 0 {name=l53 lab=integral}
C {lab_pin.sym} 820 400 0 0 {name=l54 lab=vss}
T {low on-resistance into C1} 840 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=M10 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 430 0 0 {name=l55 lab=half}
C {lab_pin.sym} 980 400 0 0 {name=l56 lab=preset_b}
C {lab_pin.sym} 1020 370 0 0 {name=l57 lab=integral}
C {lab_pin.sym} 1020 400 0 0 {name=l58 lab=vdd}
T {pulls C1 down from vdd} 1040 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 560 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 530 0 0 {name=l59 lab=half}
C {lab_pin.sym} 780 560 0 0 {name=l60 lab=preset}
C {lab_pin.sym} 820 590 0 0 {name=l61 lab=control}
C {lab_pin.sym} 820 560 0 0 {name=l62 lab=vss}
T {C2 is small} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 560 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 590 0 0 {name=l63 lab=half}
C {lab_pin.sym} 980 560 0 0 {name=l64 lab=preset_b}
C {lab_pin.sym} 1020 530 0 0 {name=l65 lab=control}
C {lab_pin.sym} 1020 560 0 0 {name=l66 lab=vdd}
T {C2 is small} 1040 540 0 0 0.2 0.2 {}
