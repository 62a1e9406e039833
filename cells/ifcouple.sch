v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=inref}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=settle}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 W=36 L=36}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=outp}
T {2.6 pF with R1, 60 kHz high-pass, slow so that the first pair sees little of its charge after a burst} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C2 W=36 L=36}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=inref}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=outn}
T {same network on the quiet side} 340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=R1 L=880}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 600 30 0 0 {name=l6 lab=outp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l7 lab=vss}
T {980 k to vdd, the first pair's gate level} 640 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 0 0 0 {name=R2 L=880}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 900 30 0 0 {name=l9 lab=outn}
C {devices/lab_pin.sym} 880 0 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M1 W=4 L=0.15 nf=1 model=pfet_01v8}
C {devices/lab_pin.sym} 20 290 0 0 {name=l11 lab=outp}
C {devices/lab_pin.sym} -20 260 0 0 {name=l12 lab=settle_b}
C {devices/lab_pin.sym} 20 230 0 0 {name=l13 lab=wp}
C {devices/lab_pin.sym} 20 260 0 0 {name=l14 lab=wp}
T {shorts R1 while settle is high, wide so that little of the LO start reaches the first pair} 40 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=M2 W=4 L=0.15 nf=1 model=pfet_01v8}
C {devices/lab_pin.sym} 320 290 0 0 {name=l15 lab=outn}
C {devices/lab_pin.sym} 280 260 0 0 {name=l16 lab=settle_b}
C {devices/lab_pin.sym} 320 230 0 0 {name=l17 lab=wn}
C {devices/lab_pin.sym} 320 260 0 0 {name=l18 lab=wn}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=M5 W=4 L=0.15 nf=1 model=pfet_01v8}
C {devices/lab_pin.sym} 20 810 0 0 {name=l31 lab=wp}
C {devices/lab_pin.sym} -20 780 0 0 {name=l32 lab=gp}
C {devices/lab_pin.sym} 20 750 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 20 780 0 0 {name=l34 lab=wp}
T {in series with M1, both wells on wp} 40 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 780 0 0 {name=M6 W=4 L=0.15 nf=1 model=pfet_01v8}
C {devices/lab_pin.sym} 320 810 0 0 {name=l35 lab=wn}
C {devices/lab_pin.sym} 280 780 0 0 {name=l36 lab=gn}
C {devices/lab_pin.sym} 320 750 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 320 780 0 0 {name=l38 lab=wn}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=M3 W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 620 230 0 0 {name=l19 lab=settle_b}
C {devices/lab_pin.sym} 580 260 0 0 {name=l20 lab=settle}
C {devices/lab_pin.sym} 620 290 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 620 260 0 0 {name=l22 lab=vss}
T {settle inverter} 640 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=M4 W=0.84 L=0.15 nf=1 model=pfet_01v8}
C {devices/lab_pin.sym} 920 290 0 0 {name=l23 lab=settle_b}
C {devices/lab_pin.sym} 880 260 0 0 {name=l24 lab=settle}
C {devices/lab_pin.sym} 920 230 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 920 260 0 0 {name=l26 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 520 0 0 {name=C3 W=1.6 L=1.6}
C {devices/lab_pin.sym} 0 490 0 0 {name=l27 lab=outp}
C {devices/lab_pin.sym} 0 550 0 0 {name=l28 lab=vss}
T {wire-load estimate} 40 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 520 0 0 {name=C4 W=1.6 L=1.6}
C {devices/lab_pin.sym} 300 490 0 0 {name=l29 lab=outn}
C {devices/lab_pin.sym} 300 550 0 0 {name=l30 lab=vss}
T {wire-load estimate} 340 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 780 0 0 {name=M7 W=1 L=0.15 nf=1 model=pfet_01v8}
C {devices/lab_pin.sym} 620 810 0 0 {name=l39 lab=gp}
C {devices/lab_pin.sym} 580 780 0 0 {name=l40 lab=settle}
C {devices/lab_pin.sym} 620 750 0 0 {name=l41 lab=wp}
C {devices/lab_pin.sym} 620 780 0 0 {name=l42 lab=wp}
T {ties M5's gate to its well while settle is low, so that the switch stays off when a -20 dBm burst lifts outp 1 V past vdd} 640 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=M8 W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 920 750 0 0 {name=l43 lab=gp}
C {devices/lab_pin.sym} 880 780 0 0 {name=l44 lab=settle}
C {devices/lab_pin.sym} 920 810 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 920 780 0 0 {name=l46 lab=vss}
T {turns M5 on while settle is high} 940 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1040 0 0 {name=M9 W=1 L=0.15 nf=1 model=pfet_01v8}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l47 lab=gn}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l48 lab=settle}
C {devices/lab_pin.sym} 620 1010 0 0 {name=l49 lab=wn}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l50 lab=wn}
T {same for M6} 640 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1040 0 0 {name=M10 W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 920 1010 0 0 {name=l51 lab=gn}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l52 lab=settle}
C {devices/lab_pin.sym} 920 1070 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 920 1040 0 0 {name=l54 lab=vss}
