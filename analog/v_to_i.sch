v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -600 -160 0 0 0.3 0.3 {}
C {iopin.sym} -560 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -60 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 -20 0 0 {name=p3 lab=control}
C {ipin.sym} -560 20 0 0 {name=p4 lab=enable}
C {opin.sym} -560 60 0 0 {name=p5 lab=starve_p}
C {opin.sym} -560 100 0 0 {name=p6 lab=starve_n}

T {CONTROL PATH} -40 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 0 0 0 {name=M1 W=5 L=0.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=mirror}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=control}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=source}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {native follower, no Vt offset} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=source}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=degeneration}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=vss}
T {sets Kv, g near 0.2 per volt} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l8 lab=degeneration}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=enable}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l11 lab=vss}
T {on resistance under 1% of R1} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M3 W=40 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l12 lab=mirror}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=mirror}
C {lab_pin.sym} 620 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l15 lab=vdd}
T {wide, low Vsg for M1 headroom} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M4 W=40 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l16 lab=starve_n}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=mirror}
C {lab_pin.sym} 820 -30 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l19 lab=vdd}
T {matches M3} 760 50 0 0 0.2 0.2 {}

T {FIXED CURRENT} -40 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l20 lab=divider_top}
C {lab_pin.sym} -20 400 0 0 {name=l21 lab=enable_b}
C {lab_pin.sym} 20 370 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l23 lab=vdd}
T {drop small against divider} -40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 400 0 0 {name=R3 W=0.35 L=36.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 370 0 0 {name=l24 lab=divider_top}
C {lab_pin.sym} 200 430 0 0 {name=l25 lab=reference}
C {lab_pin.sym} 180 400 0 0 {name=l26 lab=vss}
T {half supply, 22 uA} 160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=R4 W=0.35 L=36.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 570 0 0 {name=l59 lab=reference}
C {lab_pin.sym} 200 630 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 180 600 0 0 {name=l61 lab=vss}
T {matches R3} 160 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 600 0 0 {name=M13 W=5 L=0.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l62 lab=mirror}
C {lab_pin.sym} -20 600 0 0 {name=l63 lab=reference}
C {lab_pin.sym} 20 630 0 0 {name=l64 lab=fixed_source}
C {lab_pin.sym} 20 600 0 0 {name=l65 lab=vss}
T {matches M1} -40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=R2 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 0 0 {name=l66 lab=fixed_source}
C {lab_pin.sym} 400 630 0 0 {name=l67 lab=degeneration}
C {lab_pin.sym} 380 600 0 0 {name=l68 lab=vss}
T {fixed share, 55% at mid control} 360 650 0 0 0.2 0.2 {}

T {OUTPUT MIRRORS} 360 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M6 W=1 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l27 lab=starve_n}
C {lab_pin.sym} 380 400 0 0 {name=l28 lab=starve_n}
C {lab_pin.sym} 420 430 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l30 lab=vss}
T {1:8 to ring starve nfet} 360 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M7 W=1 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l31 lab=starve_p}
C {lab_pin.sym} 580 400 0 0 {name=l32 lab=starve_n}
C {lab_pin.sym} 620 430 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l34 lab=vss}
T {copies M6 current} 560 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=M8 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l35 lab=starve_p}
C {lab_pin.sym} 780 400 0 0 {name=l36 lab=starve_p}
C {lab_pin.sym} 820 370 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 820 400 0 0 {name=l38 lab=vdd}
T {1:8 to ring starve pfet} 760 450 0 0 0.2 0.2 {}

T {ENABLE} -40 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l39 lab=enable_b}
C {lab_pin.sym} -20 1200 0 0 {name=l40 lab=enable}
C {lab_pin.sym} 20 1170 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l42 lab=vdd}
T {minimum inverter} -40 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=M10 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l43 lab=enable_b}
C {lab_pin.sym} 180 1200 0 0 {name=l44 lab=enable}
C {lab_pin.sym} 220 1230 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l46 lab=vss}
T {minimum inverter} 160 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l47 lab=starve_p}
C {lab_pin.sym} 380 1200 0 0 {name=l48 lab=enable}
C {lab_pin.sym} 420 1170 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 420 1200 0 0 {name=l50 lab=vdd}
T {holds ring pfets off} 360 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l51 lab=starve_n}
C {lab_pin.sym} 580 1200 0 0 {name=l52 lab=enable_b}
C {lab_pin.sym} 620 1230 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l54 lab=vss}
T {holds ring nfets off} 560 1250 0 0 0.2 0.2 {}

T {WIRE LOADS} 960 -160 0 0 0.3 0.3 {}
C {capa.sym} 1000 0 0 0 {name=Cw1 value=5f m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l55 lab=starve_p}
C {lab_pin.sym} 1000 30 0 0 {name=l56 lab=vss}
T {wire estimate} 1040 0 0 0 0.2 0.2 {}
C {capa.sym} 1000 400 0 0 {name=Cw2 value=5f m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l57 lab=starve_n}
C {lab_pin.sym} 1000 430 0 0 {name=l58 lab=vss}
T {wire estimate} 1040 400 0 0 0.2 0.2 {}
