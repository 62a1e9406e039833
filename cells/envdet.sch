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
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=env}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=envref}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=6 L=2 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=env}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {max follower, weak inversion, 12 um2 for offset; larger slows the replica's recovery} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 W=6 L=2 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=env}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 W=6 L=2 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=fp}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=envref}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {replica of M1 and M2} 640 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 W=6 L=2 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=fn}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=envref}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M5 W=2 L=12 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 20 230 0 0 {name=l17 lab=ibias}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 20 290 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 260 0 0 {name=l20 lab=vss}
T {1 uA in} 40 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=M6 W=3 L=12 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 320 230 0 0 {name=l21 lab=env}
C {devices/lab_pin.sym} 280 260 0 0 {name=l22 lab=ibias}
C {devices/lab_pin.sym} 320 290 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 260 0 0 {name=l24 lab=vss}
T {1.5 uA, sets the fall rate with C1; long and strongly inverted, so that M6 and M7 match} 340 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=M7 W=3 L=12 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 620 230 0 0 {name=l25 lab=envref}
C {devices/lab_pin.sym} 580 260 0 0 {name=l26 lab=ibias}
C {devices/lab_pin.sym} 620 290 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 620 260 0 0 {name=l28 lab=vss}
T {1.5 uA} 640 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 260 0 0 {name=C1 W=57 L=57}
C {devices/lab_pin.sym} 900 230 0 0 {name=l29 lab=env}
C {devices/lab_pin.sym} 900 290 0 0 {name=l30 lab=vss}
T {C_f, 6.5 pF, falls at 0.23 V/us} 940 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 520 0 0 {name=R1 L=900}
C {devices/lab_pin.sym} 0 490 0 0 {name=l31 lab=inp}
C {devices/lab_pin.sym} 0 550 0 0 {name=l32 lab=fp}
C {devices/lab_pin.sym} -20 520 0 0 {name=l33 lab=vss}
T {1 M, loads the last stage by 1 dB} 40 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 520 0 0 {name=R2 L=900}
C {devices/lab_pin.sym} 300 490 0 0 {name=l34 lab=inn}
C {devices/lab_pin.sym} 300 550 0 0 {name=l35 lab=fn}
C {devices/lab_pin.sym} 280 520 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 520 0 0 {name=C2 W=14 L=14}
C {devices/lab_pin.sym} 600 490 0 0 {name=l37 lab=fp}
C {devices/lab_pin.sym} 600 550 0 0 {name=l38 lab=fn}
T {0.4 pF, keeps the IF off the replica, passes its DC difference} 640 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 520 0 0 {name=C3 W=32 L=32}
C {devices/lab_pin.sym} 900 490 0 0 {name=l39 lab=envref}
C {devices/lab_pin.sym} 900 550 0 0 {name=l40 lab=vss}
T {2 pF} 940 565 0 0 0.2 0.2 {}
