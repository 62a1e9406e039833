v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=env}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=envref}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=wake}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=2 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {1 uA in} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 W=1 L=2 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=pbias}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {0.5 uA} 340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 W=2 L=2 nf=1 model=pfet_01v8}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 lab=pbias}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=pbias}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4 W=12 L=2 nf=1 model=pfet_01v8}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {3 uA tail, for a short fall after a burst} 940 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M5 W=2 L=2 nf=1 model=pfet_01v8}
C {devices/lab_pin.sym} 20 290 0 0 {name=l17 lab=thr}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=pbias}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 20 260 0 0 {name=l20 lab=vdd}
T {I_th, 0.5 uA} 40 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 260 0 0 {name=R1 L=50}
C {devices/lab_pin.sym} 300 230 0 0 {name=l21 lab=thr}
C {devices/lab_pin.sym} 300 290 0 0 {name=l22 lab=envref}
C {devices/lab_pin.sym} 280 260 0 0 {name=l23 lab=vss}
T {R_th, 57 k, 25 mV above envref} 340 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=M6 W=1 L=2 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 620 230 0 0 {name=l24 lab=envref}
C {devices/lab_pin.sym} 580 260 0 0 {name=l25 lab=ibias}
C {devices/lab_pin.sym} 620 290 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 620 260 0 0 {name=l27 lab=vss}
T {takes I_th back out of envref} 640 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 260 0 0 {name=M7 W=16 L=5 nf=1 model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 920 290 0 0 {name=l28 lab=da}
C {devices/lab_pin.sym} 880 260 0 0 {name=l29 lab=env}
C {devices/lab_pin.sym} 920 230 0 0 {name=l30 lab=tail}
C {devices/lab_pin.sym} 920 260 0 0 {name=l31 lab=tail}
T {low-Vt for headroom at ss_cold, 80 um2 for offset} 940 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=M8 W=16 L=5 nf=1 model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 20 550 0 0 {name=l32 lab=x}
C {devices/lab_pin.sym} -20 520 0 0 {name=l33 lab=thr}
C {devices/lab_pin.sym} 20 490 0 0 {name=l34 lab=tail}
C {devices/lab_pin.sym} 20 520 0 0 {name=l35 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=M9 W=1 L=20 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 320 490 0 0 {name=l36 lab=da}
C {devices/lab_pin.sym} 280 520 0 0 {name=l37 lab=da}
C {devices/lab_pin.sym} 320 550 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 320 520 0 0 {name=l39 lab=vss}
T {mirror load, long so its mismatch counts little at the input} 340 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=M10 W=1 L=20 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 620 490 0 0 {name=l40 lab=x}
C {devices/lab_pin.sym} 580 520 0 0 {name=l41 lab=da}
C {devices/lab_pin.sym} 620 550 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 620 520 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=M11 W=1 L=20 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 920 490 0 0 {name=l44 lab=o2}
C {devices/lab_pin.sym} 880 520 0 0 {name=l45 lab=x}
C {devices/lab_pin.sym} 920 550 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 920 520 0 0 {name=l47 lab=vss}
T {gain stage, 0.5 uA} 940 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=M12 W=2 L=2 nf=1 model=pfet_01v8}
C {devices/lab_pin.sym} 20 810 0 0 {name=l48 lab=o2}
C {devices/lab_pin.sym} -20 780 0 0 {name=l49 lab=pbias}
C {devices/lab_pin.sym} 20 750 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 20 780 0 0 {name=l51 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=M13 W=0.42 L=0.5 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 320 750 0 0 {name=l52 lab=wake}
C {devices/lab_pin.sym} 280 780 0 0 {name=l53 lab=o2}
C {devices/lab_pin.sym} 320 810 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 320 780 0 0 {name=l55 lab=vss}
T {output inverter} 340 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 780 0 0 {name=M14 W=0.84 L=0.5 nf=1 model=pfet_01v8}
C {devices/lab_pin.sym} 620 810 0 0 {name=l56 lab=wake}
C {devices/lab_pin.sym} 580 780 0 0 {name=l57 lab=o2}
C {devices/lab_pin.sym} 620 750 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 620 780 0 0 {name=l59 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 780 0 0 {name=C1 W=1.6 L=1.6}
C {devices/lab_pin.sym} 900 750 0 0 {name=l60 lab=x}
C {devices/lab_pin.sym} 900 810 0 0 {name=l61 lab=vss}
T {wire-load estimate} 940 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1040 0 0 {name=C2 W=1.6 L=1.6}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l62 lab=o2}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l63 lab=vss}
T {wire-load estimate} 40 1085 0 0 0.2 0.2 {}
