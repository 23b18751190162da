v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 80 0 0 {name=p3 lab=enable}
C {opin.sym} -600 120 0 0 {name=p4 lab=ready}
C {iopin.sym} -600 160 0 0 {name=p5 lab=bias_proportional}
C {iopin.sym} -600 200 0 0 {name=p6 lab=bias_integral}
C {iopin.sym} -600 240 0 0 {name=p7 lab=bias_modulation}
C {iopin.sym} -600 280 0 0 {name=p8 lab=bias_buffer}
C {iopin.sym} -600 320 0 0 {name=p9 lab=bias_oscillator}
T {ENABLE} -400 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 30 0 0 {name=l1 lab=enable_b}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=enable}
C {lab_pin.sym} -280 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -280 0 0 0 {name=l4 lab=vdd}
T {logic inverter} -260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 120 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 90 0 0 {name=l5 lab=enable_b}
C {lab_pin.sym} -320 120 0 0 {name=l6 lab=enable}
C {lab_pin.sym} -280 150 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -280 120 0 0 {name=l8 lab=vss}
T {logic inverter} -260 100 0 0 0.2 0.2 {}
T {CORE} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M3 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vdd}
T {long L for mirror accuracy} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M4 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l13 lab=nbias}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 220 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l16 lab=vdd}
T {matches M3} 240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M5 W=2 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l17 lab=pbias}
C {lab_pin.sym} -20 160 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 20 190 0 0 {name=l19 lab=degenerate}
C {lab_pin.sym} 20 160 0 0 {name=l20 lab=vss}
T {4x ratio with R1 sets 5 uA} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=M6 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l21 lab=nbias}
C {lab_pin.sym} 180 160 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 220 190 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 160 0 0 {name=l24 lab=vss}
T {unit mirror device, 5 uA} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 280 0 0 {name=R1 W=0.69 L=36 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 250 0 0 {name=l25 lab=degenerate}
C {lab_pin.sym} 20 310 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 0 280 0 0 {name=l27 lab=vss}
T {17.5 kohm, tuned for 10 uA out} 40 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M7 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l28 lab=pbias}
C {lab_pin.sym} 380 0 0 0 {name=l29 lab=enable}
C {lab_pin.sym} 420 -30 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l31 lab=vdd}
T {off switch, small} 440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l32 lab=nbias}
C {lab_pin.sym} 380 160 0 0 {name=l33 lab=enable_b}
C {lab_pin.sym} 420 190 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 420 160 0 0 {name=l35 lab=vss}
T {off switch, small} 440 140 0 0 0.2 0.2 {}
T {START-UP AND READY} 600 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M9 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l36 lab=sense}
C {lab_pin.sym} 580 0 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 620 -30 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l39 lab=vdd}
T {weak pull-up, about 0.5 uA} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=M10 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l40 lab=sense}
C {lab_pin.sym} 580 160 0 0 {name=l41 lab=nbias}
C {lab_pin.sym} 620 190 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 620 160 0 0 {name=l43 lab=vss}
T {half of M6, beats pull-up} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=M11 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=l44 lab=pbias}
C {lab_pin.sym} 780 160 0 0 {name=l45 lab=sense}
C {lab_pin.sym} 820 190 0 0 {name=l46 lab=kick}
C {lab_pin.sym} 820 160 0 0 {name=l47 lab=vss}
T {weak kick, less overshoot} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l48 lab=kick}
C {lab_pin.sym} 780 300 0 0 {name=l49 lab=enable}
C {lab_pin.sym} 820 330 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l51 lab=vss}
T {no kick while disabled} 840 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l52 lab=ready}
C {lab_pin.sym} 980 0 0 0 {name=l53 lab=sense}
C {lab_pin.sym} 1020 -30 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l55 lab=vdd}
T {logic inverter} 1040 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 130 0 0 {name=l56 lab=ready}
C {lab_pin.sym} 980 160 0 0 {name=l57 lab=sense}
C {lab_pin.sym} 1020 190 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1020 160 0 0 {name=l59 lab=vss}
T {logic inverter} 1040 140 0 0 0.2 0.2 {}
C {capa.sym} 1100 300 0 0 {name=Cw1 value=2f m=1}
C {lab_pin.sym} 1100 270 0 0 {name=l60 lab=ready}
C {lab_pin.sym} 1100 330 0 0 {name=l61 lab=vss}
T {wire estimate} 1120 290 0 0 0.2 0.2 {}
T {OUTPUT MIRRORS} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M15 W=2 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l62 lab=bias_proportional}
C {lab_pin.sym} -20 500 0 0 {name=l63 lab=nbias}
C {lab_pin.sym} 20 530 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l65 lab=vss}
T {2x M6 for 10 uA} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=M16 W=2 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l66 lab=bias_integral}
C {lab_pin.sym} 180 500 0 0 {name=l67 lab=nbias}
C {lab_pin.sym} 220 530 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l69 lab=vss}
T {2x M6 for 10 uA} 240 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=M17 W=2 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l70 lab=bias_modulation}
C {lab_pin.sym} 380 500 0 0 {name=l71 lab=nbias}
C {lab_pin.sym} 420 530 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 420 500 0 0 {name=l73 lab=vss}
T {2x M6 for 10 uA} 440 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M18 W=2 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l74 lab=bias_buffer}
C {lab_pin.sym} 580 500 0 0 {name=l75 lab=nbias}
C {lab_pin.sym} 620 530 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 620 500 0 0 {name=l77 lab=vss}
T {2x M6 for 10 uA} 640 480 0 0 0.2 0.2 {}
C {capa.sym} 0 700 0 0 {name=Cw2 value=5f m=1}
C {lab_pin.sym} 0 670 0 0 {name=l78 lab=bias_proportional}
C {lab_pin.sym} 0 730 0 0 {name=l79 lab=vss}
C {capa.sym} 200 700 0 0 {name=Cw3 value=5f m=1}
C {lab_pin.sym} 200 670 0 0 {name=l80 lab=bias_integral}
C {lab_pin.sym} 200 730 0 0 {name=l81 lab=vss}
C {capa.sym} 400 700 0 0 {name=Cw4 value=5f m=1}
C {lab_pin.sym} 400 670 0 0 {name=l82 lab=bias_modulation}
C {lab_pin.sym} 400 730 0 0 {name=l83 lab=vss}
C {capa.sym} 600 700 0 0 {name=Cw5 value=5f m=1}
C {lab_pin.sym} 600 670 0 0 {name=l84 lab=bias_buffer}
C {lab_pin.sym} 600 730 0 0 {name=l85 lab=vss}
T {wire estimate} 20 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=M19 W=2 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l86 lab=bias_oscillator}
C {lab_pin.sym} 780 500 0 0 {name=l87 lab=nbias}
C {lab_pin.sym} 820 530 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 820 500 0 0 {name=l89 lab=vss}
T {2x M6, rises with temperature} 840 480 0 0 0.2 0.2 {}
C {capa.sym} 800 700 0 0 {name=Cw6 value=5f m=1}
C {lab_pin.sym} 800 670 0 0 {name=l90 lab=bias_oscillator}
C {lab_pin.sym} 800 730 0 0 {name=l91 lab=vss}
