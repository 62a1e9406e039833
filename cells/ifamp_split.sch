v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=settle}
C {devices/ipin.sym} -300 280 0 0 {name=p8 lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=8 L=1 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=sp}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {weak inversion, 1.5 uA, 8 um2 for offset} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 W=8 L=1 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=outp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=sn}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=R1 L=96}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 lab=outn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=vss}
T {108 k, 10 dB with M1} 640 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 0 0 0 {name=R2 L=96}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 900 30 0 0 {name=l13 lab=outp}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M3 W=2 L=2 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 20 230 0 0 {name=l15 lab=ibias}
C {devices/lab_pin.sym} -20 260 0 0 {name=l16 lab=ibias}
C {devices/lab_pin.sym} 20 290 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 20 260 0 0 {name=l18 lab=vss}
T {1 uA in} 40 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=M4 W=3 L=2 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 320 230 0 0 {name=l19 lab=sp}
C {devices/lab_pin.sym} 280 260 0 0 {name=l20 lab=ibias}
C {devices/lab_pin.sym} 320 290 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 320 260 0 0 {name=l22 lab=vss}
T {half tail, 1.5 uA} 340 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=M5 W=3 L=2 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 620 230 0 0 {name=l23 lab=sn}
C {devices/lab_pin.sym} 580 260 0 0 {name=l24 lab=ibias}
C {devices/lab_pin.sym} 620 290 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 620 260 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 260 0 0 {name=C1 W=62 L=62}
C {devices/lab_pin.sym} 900 230 0 0 {name=l27 lab=sp}
C {devices/lab_pin.sym} 900 290 0 0 {name=l28 lab=sn}
T {Cz, 7.7 pF, as small as the cascade's 0.8 MHz high-pass allows at ff_hot, so that a burst is forgotten soon} 940 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M6 W=2 L=0.15 nf=1 model=pfet_01v8}
C {devices/lab_pin.sym} 20 550 0 0 {name=l29 lab=outp}
C {devices/lab_pin.sym} -20 520 0 0 {name=l30 lab=settle_b}
C {devices/lab_pin.sym} 20 490 0 0 {name=l31 lab=outn}
C {devices/lab_pin.sym} 20 520 0 0 {name=l32 lab=vdd}
T {shorts the outputs while settle is high, while Cz settles to the pair's input offset} 40 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=M8 W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 620 490 0 0 {name=l37 lab=settle_b}
C {devices/lab_pin.sym} 580 520 0 0 {name=l38 lab=settle}
C {devices/lab_pin.sym} 620 550 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 620 520 0 0 {name=l40 lab=vss}
T {settle inverter} 640 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 520 0 0 {name=M9 W=0.84 L=0.15 nf=1 model=pfet_01v8}
C {devices/lab_pin.sym} 920 550 0 0 {name=l41 lab=settle_b}
C {devices/lab_pin.sym} 880 520 0 0 {name=l42 lab=settle}
C {devices/lab_pin.sym} 920 490 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 920 520 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 780 0 0 {name=C2 W=1.6 L=1.6}
C {devices/lab_pin.sym} 0 750 0 0 {name=l45 lab=outp}
C {devices/lab_pin.sym} 0 810 0 0 {name=l46 lab=vss}
T {wire-load estimate} 40 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 780 0 0 {name=C3 W=1.6 L=1.6}
C {devices/lab_pin.sym} 300 750 0 0 {name=l47 lab=outn}
C {devices/lab_pin.sym} 300 810 0 0 {name=l48 lab=vss}
T {wire-load estimate} 340 825 0 0 0.2 0.2 {}
