v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -600 -160 0 0 0.3 0.3 {}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M101 W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l101 lab=head1_p}
C {lab_pin.sym} -20 0 0 0 {name=l102 lab=starve_p}
C {lab_pin.sym} 20 -30 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l104 lab=vdd}
T {8x diode, sets stage current} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M102 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l105 lab=phase1_p}
C {lab_pin.sym} 180 0 0 0 {name=l106 lab=out_p}
C {lab_pin.sym} 220 -30 0 0 {name=l107 lab=head1_p}
C {lab_pin.sym} 220 0 0 0 {name=l108 lab=vdd}
T {lvt for pull-up strength} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M103 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l109 lab=phase1_p}
C {lab_pin.sym} 380 0 0 0 {name=l110 lab=phase1_n}
C {lab_pin.sym} 420 -30 0 0 {name=l111 lab=head1_p}
C {lab_pin.sym} 420 0 0 0 {name=l112 lab=vdd}
T {weak latch, 3/8 of main} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M104 W=4 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l113 lab=phase1_p}
C {lab_pin.sym} 580 0 0 0 {name=l114 lab=out_p}
C {lab_pin.sym} 620 30 0 0 {name=l115 lab=foot1_p}
C {lab_pin.sym} 620 0 0 0 {name=l116 lab=vss}
T {2x Lmin for flicker} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M105 W=1.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l117 lab=phase1_p}
C {lab_pin.sym} 780 0 0 0 {name=l118 lab=phase1_n}
C {lab_pin.sym} 820 30 0 0 {name=l119 lab=foot1_p}
C {lab_pin.sym} 820 0 0 0 {name=l120 lab=vss}
T {weak latch, 3/8 of main} 760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M106 W=8 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l121 lab=foot1_p}
C {lab_pin.sym} 980 0 0 0 {name=l122 lab=starve_n}
C {lab_pin.sym} 1020 30 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l124 lab=vss}
T {8x diode, sets stage current} 960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C101 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l125 lab=cap1_p0}
C {lab_pin.sym} 1200 30 0 0 {name=l126 lab=vss}
T {unit band step} 1160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M107 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l127 lab=phase1_p}
C {lab_pin.sym} 1380 0 0 0 {name=l128 lab=band0_b}
C {lab_pin.sym} 1420 30 0 0 {name=l129 lab=cap1_p0}
C {lab_pin.sym} 1420 0 0 0 {name=l130 lab=vss}
T {RC well under stage delay} 1360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C102 model=cap_mim_m3_1 W=2.1 L=2.1 MF=2 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l131 lab=cap1_p1}
C {lab_pin.sym} 1600 30 0 0 {name=l132 lab=vss}
T {binary weight 2} 1560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M108 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l133 lab=phase1_p}
C {lab_pin.sym} 1780 0 0 0 {name=l134 lab=band1_b}
C {lab_pin.sym} 1820 30 0 0 {name=l135 lab=cap1_p1}
C {lab_pin.sym} 1820 0 0 0 {name=l136 lab=vss}
T {scaled with its capacitor} 1760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C103 model=cap_mim_m3_1 W=2.1 L=2.1 MF=4 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l137 lab=cap1_p2}
C {lab_pin.sym} 2000 30 0 0 {name=l138 lab=vss}
T {binary weight 4} 1960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M109 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l139 lab=phase1_p}
C {lab_pin.sym} 2180 0 0 0 {name=l140 lab=band2_b}
C {lab_pin.sym} 2220 30 0 0 {name=l141 lab=cap1_p2}
C {lab_pin.sym} 2220 0 0 0 {name=l142 lab=vss}
T {scaled with its capacitor} 2160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=C104 model=cap_mim_m3_1 W=2.1 L=2.1 MF=8 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l143 lab=cap1_p3}
C {lab_pin.sym} 2400 30 0 0 {name=l144 lab=vss}
T {binary weight 8} 2360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=M110 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l145 lab=phase1_p}
C {lab_pin.sym} 2580 0 0 0 {name=l146 lab=band3_b}
C {lab_pin.sym} 2620 30 0 0 {name=l147 lab=cap1_p3}
C {lab_pin.sym} 2620 0 0 0 {name=l148 lab=vss}
T {scaled with its capacitor} 2560 50 0 0 0.2 0.2 {}

T {STAGE 2 P} -40 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=M201 W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l201 lab=head2_p}
C {lab_pin.sym} -20 400 0 0 {name=l202 lab=starve_p}
C {lab_pin.sym} 20 370 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l204 lab=vdd}
T {8x diode, sets stage current} -40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=M202 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l205 lab=phase2_p}
C {lab_pin.sym} 180 400 0 0 {name=l206 lab=phase1_p}
C {lab_pin.sym} 220 370 0 0 {name=l207 lab=head2_p}
C {lab_pin.sym} 220 400 0 0 {name=l208 lab=vdd}
T {lvt for pull-up strength} 160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=M203 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l209 lab=phase2_p}
C {lab_pin.sym} 380 400 0 0 {name=l210 lab=phase2_n}
C {lab_pin.sym} 420 370 0 0 {name=l211 lab=head2_p}
C {lab_pin.sym} 420 400 0 0 {name=l212 lab=vdd}
T {weak latch, 3/8 of main} 360 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M204 W=4 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l213 lab=phase2_p}
C {lab_pin.sym} 580 400 0 0 {name=l214 lab=phase1_p}
C {lab_pin.sym} 620 430 0 0 {name=l215 lab=foot2_p}
C {lab_pin.sym} 620 400 0 0 {name=l216 lab=vss}
T {2x Lmin for flicker} 560 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M205 W=1.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l217 lab=phase2_p}
C {lab_pin.sym} 780 400 0 0 {name=l218 lab=phase2_n}
C {lab_pin.sym} 820 430 0 0 {name=l219 lab=foot2_p}
C {lab_pin.sym} 820 400 0 0 {name=l220 lab=vss}
T {weak latch, 3/8 of main} 760 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M206 W=8 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l221 lab=foot2_p}
C {lab_pin.sym} 980 400 0 0 {name=l222 lab=starve_n}
C {lab_pin.sym} 1020 430 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l224 lab=vss}
T {8x diode, sets stage current} 960 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=C201 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l225 lab=cap2_p0}
C {lab_pin.sym} 1200 430 0 0 {name=l226 lab=vss}
T {unit band step} 1160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M207 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l227 lab=phase2_p}
C {lab_pin.sym} 1380 400 0 0 {name=l228 lab=band0_b}
C {lab_pin.sym} 1420 430 0 0 {name=l229 lab=cap2_p0}
C {lab_pin.sym} 1420 400 0 0 {name=l230 lab=vss}
T {RC well under stage delay} 1360 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 400 0 0 {name=C202 model=cap_mim_m3_1 W=2.1 L=2.1 MF=2 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l231 lab=cap2_p1}
C {lab_pin.sym} 1600 430 0 0 {name=l232 lab=vss}
T {binary weight 2} 1560 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M208 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l233 lab=phase2_p}
C {lab_pin.sym} 1780 400 0 0 {name=l234 lab=band1_b}
C {lab_pin.sym} 1820 430 0 0 {name=l235 lab=cap2_p1}
C {lab_pin.sym} 1820 400 0 0 {name=l236 lab=vss}
T {scaled with its capacitor} 1760 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 400 0 0 {name=C203 model=cap_mim_m3_1 W=2.1 L=2.1 MF=4 spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=l237 lab=cap2_p2}
C {lab_pin.sym} 2000 430 0 0 {name=l238 lab=vss}
T {binary weight 4} 1960 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=M209 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 370 0 0 {name=l239 lab=phase2_p}
C {lab_pin.sym} 2180 400 0 0 {name=l240 lab=band2_b}
C {lab_pin.sym} 2220 430 0 0 {name=l241 lab=cap2_p2}
C {lab_pin.sym} 2220 400 0 0 {name=l242 lab=vss}
T {scaled with its capacitor} 2160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 400 0 0 {name=C204 model=cap_mim_m3_1 W=2.1 L=2.1 MF=8 spiceprefix=X}
C {lab_pin.sym} 2400 370 0 0 {name=l243 lab=cap2_p3}
C {lab_pin.sym} 2400 430 0 0 {name=l244 lab=vss}
T {binary weight 8} 2360 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=M210 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 370 0 0 {name=l245 lab=phase2_p}
C {lab_pin.sym} 2580 400 0 0 {name=l246 lab=band3_b}
C {lab_pin.sym} 2620 430 0 0 {name=l247 lab=cap2_p3}
C {lab_pin.sym} 2620 400 0 0 {name=l248 lab=vss}
T {scaled with its capacitor} 2560 450 0 0 0.2 0.2 {}

T {STAGE 3 P} -40 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=M301 W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l301 lab=head3_p}
C {lab_pin.sym} -20 800 0 0 {name=l302 lab=starve_p}
C {lab_pin.sym} 20 770 0 0 {name=l303 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l304 lab=vdd}
T {8x diode, sets stage current} -40 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 800 0 0 {name=M302 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l305 lab=out_p}
C {lab_pin.sym} 180 800 0 0 {name=l306 lab=phase2_p}
C {lab_pin.sym} 220 770 0 0 {name=l307 lab=head3_p}
C {lab_pin.sym} 220 800 0 0 {name=l308 lab=vdd}
T {lvt for pull-up strength} 160 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 800 0 0 {name=M303 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 830 0 0 {name=l309 lab=out_p}
C {lab_pin.sym} 380 800 0 0 {name=l310 lab=out_n}
C {lab_pin.sym} 420 770 0 0 {name=l311 lab=head3_p}
C {lab_pin.sym} 420 800 0 0 {name=l312 lab=vdd}
T {weak latch, 3/8 of main} 360 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M304 W=4 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l313 lab=out_p}
C {lab_pin.sym} 580 800 0 0 {name=l314 lab=phase2_p}
C {lab_pin.sym} 620 830 0 0 {name=l315 lab=foot3_p}
C {lab_pin.sym} 620 800 0 0 {name=l316 lab=vss}
T {2x Lmin for flicker} 560 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M305 W=1.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l317 lab=out_p}
C {lab_pin.sym} 780 800 0 0 {name=l318 lab=out_n}
C {lab_pin.sym} 820 830 0 0 {name=l319 lab=foot3_p}
C {lab_pin.sym} 820 800 0 0 {name=l320 lab=vss}
T {weak latch, 3/8 of main} 760 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=M306 W=8 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l321 lab=foot3_p}
C {lab_pin.sym} 980 800 0 0 {name=l322 lab=starve_n}
C {lab_pin.sym} 1020 830 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l324 lab=vss}
T {8x diode, sets stage current} 960 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=C301 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l325 lab=cap3_p0}
C {lab_pin.sym} 1200 830 0 0 {name=l326 lab=vss}
T {unit band step} 1160 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=M307 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l327 lab=out_p}
C {lab_pin.sym} 1380 800 0 0 {name=l328 lab=band0_b}
C {lab_pin.sym} 1420 830 0 0 {name=l329 lab=cap3_p0}
C {lab_pin.sym} 1420 800 0 0 {name=l330 lab=vss}
T {RC well under stage delay} 1360 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 800 0 0 {name=C302 model=cap_mim_m3_1 W=2.1 L=2.1 MF=2 spiceprefix=X}
C {lab_pin.sym} 1600 770 0 0 {name=l331 lab=cap3_p1}
C {lab_pin.sym} 1600 830 0 0 {name=l332 lab=vss}
T {binary weight 2} 1560 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=M308 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l333 lab=out_p}
C {lab_pin.sym} 1780 800 0 0 {name=l334 lab=band1_b}
C {lab_pin.sym} 1820 830 0 0 {name=l335 lab=cap3_p1}
C {lab_pin.sym} 1820 800 0 0 {name=l336 lab=vss}
T {scaled with its capacitor} 1760 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 800 0 0 {name=C303 model=cap_mim_m3_1 W=2.1 L=2.1 MF=4 spiceprefix=X}
C {lab_pin.sym} 2000 770 0 0 {name=l337 lab=cap3_p2}
C {lab_pin.sym} 2000 830 0 0 {name=l338 lab=vss}
T {binary weight 4} 1960 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 800 0 0 {name=M309 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 770 0 0 {name=l339 lab=out_p}
C {lab_pin.sym} 2180 800 0 0 {name=l340 lab=band2_b}
C {lab_pin.sym} 2220 830 0 0 {name=l341 lab=cap3_p2}
C {lab_pin.sym} 2220 800 0 0 {name=l342 lab=vss}
T {scaled with its capacitor} 2160 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 800 0 0 {name=C304 model=cap_mim_m3_1 W=2.1 L=2.1 MF=8 spiceprefix=X}
C {lab_pin.sym} 2400 770 0 0 {name=l343 lab=cap3_p3}
C {lab_pin.sym} 2400 830 0 0 {name=l344 lab=vss}
T {binary weight 8} 2360 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 800 0 0 {name=M310 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 770 0 0 {name=l345 lab=out_p}
C {lab_pin.sym} 2580 800 0 0 {name=l346 lab=band3_b}
C {lab_pin.sym} 2620 830 0 0 {name=l347 lab=cap3_p3}
C {lab_pin.sym} 2620 800 0 0 {name=l348 lab=vss}
T {scaled with its capacitor} 2560 850 0 0 0.2 0.2 {}

T {STAGE 1 N} -40 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=M401 W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l401 lab=head1_n}
C {lab_pin.sym} -20 1200 0 0 {name=l402 lab=starve_p}
C {lab_pin.sym} 20 1170 0 0 {name=l403 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l404 lab=vdd}
T {8x diode, sets stage current} -40 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1200 0 0 {name=M402 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1230 0 0 {name=l405 lab=phase1_n}
C {lab_pin.sym} 180 1200 0 0 {name=l406 lab=out_n}
C {lab_pin.sym} 220 1170 0 0 {name=l407 lab=head1_n}
C {lab_pin.sym} 220 1200 0 0 {name=l408 lab=vdd}
T {lvt for pull-up strength} 160 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1200 0 0 {name=M403 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l409 lab=phase1_n}
C {lab_pin.sym} 380 1200 0 0 {name=l410 lab=phase1_p}
C {lab_pin.sym} 420 1170 0 0 {name=l411 lab=head1_n}
C {lab_pin.sym} 420 1200 0 0 {name=l412 lab=vdd}
T {weak latch, 3/8 of main} 360 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M404 W=4 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l413 lab=phase1_n}
C {lab_pin.sym} 580 1200 0 0 {name=l414 lab=out_n}
C {lab_pin.sym} 620 1230 0 0 {name=l415 lab=foot1_n}
C {lab_pin.sym} 620 1200 0 0 {name=l416 lab=vss}
T {2x Lmin for flicker} 560 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M405 W=1.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l417 lab=phase1_n}
C {lab_pin.sym} 780 1200 0 0 {name=l418 lab=phase1_p}
C {lab_pin.sym} 820 1230 0 0 {name=l419 lab=foot1_n}
C {lab_pin.sym} 820 1200 0 0 {name=l420 lab=vss}
T {weak latch, 3/8 of main} 760 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=M406 W=8 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l421 lab=foot1_n}
C {lab_pin.sym} 980 1200 0 0 {name=l422 lab=starve_n}
C {lab_pin.sym} 1020 1230 0 0 {name=l423 lab=vss}
C {lab_pin.sym} 1020 1200 0 0 {name=l424 lab=vss}
T {8x diode, sets stage current} 960 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=C401 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l425 lab=cap1_n0}
C {lab_pin.sym} 1200 1230 0 0 {name=l426 lab=vss}
T {unit band step} 1160 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=M407 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l427 lab=phase1_n}
C {lab_pin.sym} 1380 1200 0 0 {name=l428 lab=band0_b}
C {lab_pin.sym} 1420 1230 0 0 {name=l429 lab=cap1_n0}
C {lab_pin.sym} 1420 1200 0 0 {name=l430 lab=vss}
T {RC well under stage delay} 1360 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1200 0 0 {name=C402 model=cap_mim_m3_1 W=2.1 L=2.1 MF=2 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l431 lab=cap1_n1}
C {lab_pin.sym} 1600 1230 0 0 {name=l432 lab=vss}
T {binary weight 2} 1560 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=M408 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l433 lab=phase1_n}
C {lab_pin.sym} 1780 1200 0 0 {name=l434 lab=band1_b}
C {lab_pin.sym} 1820 1230 0 0 {name=l435 lab=cap1_n1}
C {lab_pin.sym} 1820 1200 0 0 {name=l436 lab=vss}
T {scaled with its capacitor} 1760 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1200 0 0 {name=C403 model=cap_mim_m3_1 W=2.1 L=2.1 MF=4 spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=l437 lab=cap1_n2}
C {lab_pin.sym} 2000 1230 0 0 {name=l438 lab=vss}
T {binary weight 4} 1960 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1200 0 0 {name=M409 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 0 {name=l439 lab=phase1_n}
C {lab_pin.sym} 2180 1200 0 0 {name=l440 lab=band2_b}
C {lab_pin.sym} 2220 1230 0 0 {name=l441 lab=cap1_n2}
C {lab_pin.sym} 2220 1200 0 0 {name=l442 lab=vss}
T {scaled with its capacitor} 2160 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1200 0 0 {name=C404 model=cap_mim_m3_1 W=2.1 L=2.1 MF=8 spiceprefix=X}
C {lab_pin.sym} 2400 1170 0 0 {name=l443 lab=cap1_n3}
C {lab_pin.sym} 2400 1230 0 0 {name=l444 lab=vss}
T {binary weight 8} 2360 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1200 0 0 {name=M410 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 0 {name=l445 lab=phase1_n}
C {lab_pin.sym} 2580 1200 0 0 {name=l446 lab=band3_b}
C {lab_pin.sym} 2620 1230 0 0 {name=l447 lab=cap1_n3}
C {lab_pin.sym} 2620 1200 0 0 {name=l448 lab=vss}
T {scaled with its capacitor} 2560 1250 0 0 0.2 0.2 {}

T {STAGE 2 N} -40 1440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=M501 W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l501 lab=head2_n}
C {lab_pin.sym} -20 1600 0 0 {name=l502 lab=starve_p}
C {lab_pin.sym} 20 1570 0 0 {name=l503 lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l504 lab=vdd}
T {8x diode, sets stage current} -40 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1600 0 0 {name=M502 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1630 0 0 {name=l505 lab=phase2_n}
C {lab_pin.sym} 180 1600 0 0 {name=l506 lab=phase1_n}
C {lab_pin.sym} 220 1570 0 0 {name=l507 lab=head2_n}
C {lab_pin.sym} 220 1600 0 0 {name=l508 lab=vdd}
T {lvt for pull-up strength} 160 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1600 0 0 {name=M503 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1630 0 0 {name=l509 lab=phase2_n}
C {lab_pin.sym} 380 1600 0 0 {name=l510 lab=phase2_p}
C {lab_pin.sym} 420 1570 0 0 {name=l511 lab=head2_n}
C {lab_pin.sym} 420 1600 0 0 {name=l512 lab=vdd}
T {weak latch, 3/8 of main} 360 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=M504 W=4 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l513 lab=phase2_n}
C {lab_pin.sym} 580 1600 0 0 {name=l514 lab=phase1_n}
C {lab_pin.sym} 620 1630 0 0 {name=l515 lab=foot2_n}
C {lab_pin.sym} 620 1600 0 0 {name=l516 lab=vss}
T {2x Lmin for flicker} 560 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=M505 W=1.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l517 lab=phase2_n}
C {lab_pin.sym} 780 1600 0 0 {name=l518 lab=phase2_p}
C {lab_pin.sym} 820 1630 0 0 {name=l519 lab=foot2_n}
C {lab_pin.sym} 820 1600 0 0 {name=l520 lab=vss}
T {weak latch, 3/8 of main} 760 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1600 0 0 {name=M506 W=8 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l521 lab=foot2_n}
C {lab_pin.sym} 980 1600 0 0 {name=l522 lab=starve_n}
C {lab_pin.sym} 1020 1630 0 0 {name=l523 lab=vss}
C {lab_pin.sym} 1020 1600 0 0 {name=l524 lab=vss}
T {8x diode, sets stage current} 960 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1600 0 0 {name=C501 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l525 lab=cap2_n0}
C {lab_pin.sym} 1200 1630 0 0 {name=l526 lab=vss}
T {unit band step} 1160 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1600 0 0 {name=M507 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 0 {name=l527 lab=phase2_n}
C {lab_pin.sym} 1380 1600 0 0 {name=l528 lab=band0_b}
C {lab_pin.sym} 1420 1630 0 0 {name=l529 lab=cap2_n0}
C {lab_pin.sym} 1420 1600 0 0 {name=l530 lab=vss}
T {RC well under stage delay} 1360 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1600 0 0 {name=C502 model=cap_mim_m3_1 W=2.1 L=2.1 MF=2 spiceprefix=X}
C {lab_pin.sym} 1600 1570 0 0 {name=l531 lab=cap2_n1}
C {lab_pin.sym} 1600 1630 0 0 {name=l532 lab=vss}
T {binary weight 2} 1560 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=M508 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l533 lab=phase2_n}
C {lab_pin.sym} 1780 1600 0 0 {name=l534 lab=band1_b}
C {lab_pin.sym} 1820 1630 0 0 {name=l535 lab=cap2_n1}
C {lab_pin.sym} 1820 1600 0 0 {name=l536 lab=vss}
T {scaled with its capacitor} 1760 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1600 0 0 {name=C503 model=cap_mim_m3_1 W=2.1 L=2.1 MF=4 spiceprefix=X}
C {lab_pin.sym} 2000 1570 0 0 {name=l537 lab=cap2_n2}
C {lab_pin.sym} 2000 1630 0 0 {name=l538 lab=vss}
T {binary weight 4} 1960 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1600 0 0 {name=M509 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1570 0 0 {name=l539 lab=phase2_n}
C {lab_pin.sym} 2180 1600 0 0 {name=l540 lab=band2_b}
C {lab_pin.sym} 2220 1630 0 0 {name=l541 lab=cap2_n2}
C {lab_pin.sym} 2220 1600 0 0 {name=l542 lab=vss}
T {scaled with its capacitor} 2160 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1600 0 0 {name=C504 model=cap_mim_m3_1 W=2.1 L=2.1 MF=8 spiceprefix=X}
C {lab_pin.sym} 2400 1570 0 0 {name=l543 lab=cap2_n3}
C {lab_pin.sym} 2400 1630 0 0 {name=l544 lab=vss}
T {binary weight 8} 2360 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1600 0 0 {name=M510 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1570 0 0 {name=l545 lab=phase2_n}
C {lab_pin.sym} 2580 1600 0 0 {name=l546 lab=band3_b}
C {lab_pin.sym} 2620 1630 0 0 {name=l547 lab=cap2_n3}
C {lab_pin.sym} 2620 1600 0 0 {name=l548 lab=vss}
T {scaled with its capacitor} 2560 1650 0 0 0.2 0.2 {}

T {STAGE 3 N} -40 1840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2000 0 0 {name=M601 W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=l601 lab=head3_n}
C {lab_pin.sym} -20 2000 0 0 {name=l602 lab=starve_p}
C {lab_pin.sym} 20 1970 0 0 {name=l603 lab=vdd}
C {lab_pin.sym} 20 2000 0 0 {name=l604 lab=vdd}
T {8x diode, sets stage current} -40 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2000 0 0 {name=M602 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2030 0 0 {name=l605 lab=out_n}
C {lab_pin.sym} 180 2000 0 0 {name=l606 lab=phase2_n}
C {lab_pin.sym} 220 1970 0 0 {name=l607 lab=head3_n}
C {lab_pin.sym} 220 2000 0 0 {name=l608 lab=vdd}
T {lvt for pull-up strength} 160 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2000 0 0 {name=M603 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2030 0 0 {name=l609 lab=out_n}
C {lab_pin.sym} 380 2000 0 0 {name=l610 lab=out_p}
C {lab_pin.sym} 420 1970 0 0 {name=l611 lab=head3_n}
C {lab_pin.sym} 420 2000 0 0 {name=l612 lab=vdd}
T {weak latch, 3/8 of main} 360 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=M604 W=4 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1970 0 0 {name=l613 lab=out_n}
C {lab_pin.sym} 580 2000 0 0 {name=l614 lab=phase2_n}
C {lab_pin.sym} 620 2030 0 0 {name=l615 lab=foot3_n}
C {lab_pin.sym} 620 2000 0 0 {name=l616 lab=vss}
T {2x Lmin for flicker} 560 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2000 0 0 {name=M605 W=1.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=l617 lab=out_n}
C {lab_pin.sym} 780 2000 0 0 {name=l618 lab=out_p}
C {lab_pin.sym} 820 2030 0 0 {name=l619 lab=foot3_n}
C {lab_pin.sym} 820 2000 0 0 {name=l620 lab=vss}
T {weak latch, 3/8 of main} 760 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2000 0 0 {name=M606 W=8 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 0 {name=l621 lab=foot3_n}
C {lab_pin.sym} 980 2000 0 0 {name=l622 lab=starve_n}
C {lab_pin.sym} 1020 2030 0 0 {name=l623 lab=vss}
C {lab_pin.sym} 1020 2000 0 0 {name=l624 lab=vss}
T {8x diode, sets stage current} 960 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2000 0 0 {name=C601 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1970 0 0 {name=l625 lab=cap3_n0}
C {lab_pin.sym} 1200 2030 0 0 {name=l626 lab=vss}
T {unit band step} 1160 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2000 0 0 {name=M607 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1970 0 0 {name=l627 lab=out_n}
C {lab_pin.sym} 1380 2000 0 0 {name=l628 lab=band0_b}
C {lab_pin.sym} 1420 2030 0 0 {name=l629 lab=cap3_n0}
C {lab_pin.sym} 1420 2000 0 0 {name=l630 lab=vss}
T {RC well under stage delay} 1360 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2000 0 0 {name=C602 model=cap_mim_m3_1 W=2.1 L=2.1 MF=2 spiceprefix=X}
C {lab_pin.sym} 1600 1970 0 0 {name=l631 lab=cap3_n1}
C {lab_pin.sym} 1600 2030 0 0 {name=l632 lab=vss}
T {binary weight 2} 1560 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2000 0 0 {name=M608 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 0 {name=l633 lab=out_n}
C {lab_pin.sym} 1780 2000 0 0 {name=l634 lab=band1_b}
C {lab_pin.sym} 1820 2030 0 0 {name=l635 lab=cap3_n1}
C {lab_pin.sym} 1820 2000 0 0 {name=l636 lab=vss}
T {scaled with its capacitor} 1760 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2000 0 0 {name=C603 model=cap_mim_m3_1 W=2.1 L=2.1 MF=4 spiceprefix=X}
C {lab_pin.sym} 2000 1970 0 0 {name=l637 lab=cap3_n2}
C {lab_pin.sym} 2000 2030 0 0 {name=l638 lab=vss}
T {binary weight 4} 1960 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2000 0 0 {name=M609 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1970 0 0 {name=l639 lab=out_n}
C {lab_pin.sym} 2180 2000 0 0 {name=l640 lab=band2_b}
C {lab_pin.sym} 2220 2030 0 0 {name=l641 lab=cap3_n2}
C {lab_pin.sym} 2220 2000 0 0 {name=l642 lab=vss}
T {scaled with its capacitor} 2160 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 2000 0 0 {name=C604 model=cap_mim_m3_1 W=2.1 L=2.1 MF=8 spiceprefix=X}
C {lab_pin.sym} 2400 1970 0 0 {name=l643 lab=cap3_n3}
C {lab_pin.sym} 2400 2030 0 0 {name=l644 lab=vss}
T {binary weight 8} 2360 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 2000 0 0 {name=M610 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1970 0 0 {name=l645 lab=out_n}
C {lab_pin.sym} 2580 2000 0 0 {name=l646 lab=band3_b}
C {lab_pin.sym} 2620 2030 0 0 {name=l647 lab=cap3_n3}
C {lab_pin.sym} 2620 2000 0 0 {name=l648 lab=vss}
T {scaled with its capacitor} 2560 2050 0 0 0.2 0.2 {}

T {BAND DECODE} -40 2240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=M701 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l701 lab=band0_b}
C {lab_pin.sym} -20 2400 0 0 {name=l702 lab=band0}
C {lab_pin.sym} 20 2370 0 0 {name=l703 lab=vdd}
C {lab_pin.sym} 20 2400 0 0 {name=l704 lab=vdd}
T {static, minimum size} -40 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2400 0 0 {name=M702 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2370 0 0 {name=l705 lab=band0_b}
C {lab_pin.sym} 180 2400 0 0 {name=l706 lab=band0}
C {lab_pin.sym} 220 2430 0 0 {name=l707 lab=vss}
C {lab_pin.sym} 220 2400 0 0 {name=l708 lab=vss}
T {static, minimum size} 160 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=M703 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2430 0 0 {name=l709 lab=band1_b}
C {lab_pin.sym} 380 2400 0 0 {name=l710 lab=band1}
C {lab_pin.sym} 420 2370 0 0 {name=l711 lab=vdd}
C {lab_pin.sym} 420 2400 0 0 {name=l712 lab=vdd}
T {static, minimum size} 360 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2400 0 0 {name=M704 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2370 0 0 {name=l713 lab=band1_b}
C {lab_pin.sym} 580 2400 0 0 {name=l714 lab=band1}
C {lab_pin.sym} 620 2430 0 0 {name=l715 lab=vss}
C {lab_pin.sym} 620 2400 0 0 {name=l716 lab=vss}
T {static, minimum size} 560 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2400 0 0 {name=M705 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2430 0 0 {name=l717 lab=band2_b}
C {lab_pin.sym} 780 2400 0 0 {name=l718 lab=band2}
C {lab_pin.sym} 820 2370 0 0 {name=l719 lab=vdd}
C {lab_pin.sym} 820 2400 0 0 {name=l720 lab=vdd}
T {static, minimum size} 760 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2400 0 0 {name=M706 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 0 {name=l721 lab=band2_b}
C {lab_pin.sym} 980 2400 0 0 {name=l722 lab=band2}
C {lab_pin.sym} 1020 2430 0 0 {name=l723 lab=vss}
C {lab_pin.sym} 1020 2400 0 0 {name=l724 lab=vss}
T {static, minimum size} 960 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2400 0 0 {name=M707 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2430 0 0 {name=l725 lab=band3_b}
C {lab_pin.sym} 1180 2400 0 0 {name=l726 lab=band3}
C {lab_pin.sym} 1220 2370 0 0 {name=l727 lab=vdd}
C {lab_pin.sym} 1220 2400 0 0 {name=l728 lab=vdd}
T {static, minimum size} 1160 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2400 0 0 {name=M708 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 0 {name=l729 lab=band3_b}
C {lab_pin.sym} 1380 2400 0 0 {name=l730 lab=band3}
C {lab_pin.sym} 1420 2430 0 0 {name=l731 lab=vss}
C {lab_pin.sym} 1420 2400 0 0 {name=l732 lab=vss}
T {static, minimum size} 1360 2450 0 0 0.2 0.2 {}

T {WIRE LOADS} -40 2640 0 0 0.3 0.3 {}
C {capa.sym} 0 2800 0 0 {name=Cw1 value=2f m=1}
C {lab_pin.sym} 0 2770 0 0 {name=l801 lab=phase1_p}
C {lab_pin.sym} 0 2830 0 0 {name=l802 lab=vss}
T {wire estimate} 40 2800 0 0 0.2 0.2 {}
C {capa.sym} 200 2800 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 200 2770 0 0 {name=l803 lab=phase2_p}
C {lab_pin.sym} 200 2830 0 0 {name=l804 lab=vss}
T {wire estimate} 240 2800 0 0 0.2 0.2 {}
C {capa.sym} 400 2800 0 0 {name=Cw3 value=2f m=1}
C {lab_pin.sym} 400 2770 0 0 {name=l805 lab=out_p}
C {lab_pin.sym} 400 2830 0 0 {name=l806 lab=vss}
T {wire estimate} 440 2800 0 0 0.2 0.2 {}
C {capa.sym} 600 2800 0 0 {name=Cw4 value=2f m=1}
C {lab_pin.sym} 600 2770 0 0 {name=l807 lab=phase1_n}
C {lab_pin.sym} 600 2830 0 0 {name=l808 lab=vss}
T {wire estimate} 640 2800 0 0 0.2 0.2 {}
C {capa.sym} 800 2800 0 0 {name=Cw5 value=2f m=1}
C {lab_pin.sym} 800 2770 0 0 {name=l809 lab=phase2_n}
C {lab_pin.sym} 800 2830 0 0 {name=l810 lab=vss}
T {wire estimate} 840 2800 0 0 0.2 0.2 {}
C {capa.sym} 1000 2800 0 0 {name=Cw6 value=2f m=1}
C {lab_pin.sym} 1000 2770 0 0 {name=l811 lab=out_n}
C {lab_pin.sym} 1000 2830 0 0 {name=l812 lab=vss}
T {wire estimate} 1040 2800 0 0 0.2 0.2 {}
T {The band switch sits between the ring node and its capacitor, so an off capacitor has no floating plate.
A plate left floating behind an off switch is pumped by the switch junction and the frequency creeps for microseconds.} 1160 -140 0 0 0.25 0.25 {}
