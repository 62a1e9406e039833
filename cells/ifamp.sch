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
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=4 L=2 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {moderate inversion, so 3 uA x R limits near 0.35 V} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 W=4 L=2 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=outp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=R1 L=105}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 lab=outn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=vss}
T {118 k, 10 dB and a 0.35 V limit} 640 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 0 0 0 {name=R2 L=105}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 900 30 0 0 {name=l13 lab=outp}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M3 W=2 L=2 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 20 230 0 0 {name=l15 lab=ibias}
C {devices/lab_pin.sym} -20 260 0 0 {name=l16 lab=ibias}
C {devices/lab_pin.sym} 20 290 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 20 260 0 0 {name=l18 lab=vss}
T {1 uA in} 40 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=M4 W=6 L=2 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 320 230 0 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} 280 260 0 0 {name=l20 lab=ibias}
C {devices/lab_pin.sym} 320 290 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 320 260 0 0 {name=l22 lab=vss}
T {3 uA tail} 340 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 260 0 0 {name=C1 W=6.5 L=6.5}
C {devices/lab_pin.sym} 600 230 0 0 {name=l23 lab=outp}
C {devices/lab_pin.sym} 600 290 0 0 {name=l24 lab=vss}
T {wire load and an 11 MHz pole that ends the noise bandwidth} 640 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 260 0 0 {name=C2 W=6.5 L=6.5}
C {devices/lab_pin.sym} 900 230 0 0 {name=l25 lab=outn}
C {devices/lab_pin.sym} 900 290 0 0 {name=l26 lab=vss}
T {wire load and an 11 MHz pole that ends the noise bandwidth} 940 305 0 0 0.2 0.2 {}
