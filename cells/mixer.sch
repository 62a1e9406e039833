v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=rf}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=lo}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=ifo}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=ifref}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=24 L=0.3 nf=8}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {RF gm, 50 uA when LO high, gm near 1 mS; L=0.3 for a quarter of the flicker of L=0.15} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M2 W=4 L=0.15 nf=1}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l5 sig_type=std_logic lab=ifo}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {LO switch, under 10 fF of gate} 40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -400 0 0 {name=RL L=15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l10 sig_type=std_logic lab=ifo}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l11 sig_type=std_logic lab=vss}
T {16 kOhm load, 0.25 V mean drop} 40 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -300 0 0 {name=CIF W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l12 sig_type=std_logic lab=ifo}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l13 sig_type=std_logic lab=vss}
T {IF filter, 10 MHz pole with RL} 240 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 W=8 L=2 nf=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l14 sig_type=std_logic lab=tailq}
C {devices/lab_pin.sym} 380 0 0 0 {name=l15 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 420 30 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l17 sig_type=std_logic lab=vss}
T {quiet reference, 12 uA, long channel keeps its flicker out of the IF} 440 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M4 W=4 L=0.15 nf=1}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l18 sig_type=std_logic lab=ifref}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l20 sig_type=std_logic lab=tailq}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l21 sig_type=std_logic lab=vss}
T {reference switch, held on} 440 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -400 0 0 {name=RQ L=15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -430 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -370 0 0 {name=l23 sig_type=std_logic lab=ifref}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l24 sig_type=std_logic lab=vss}
T {same load as RL} 440 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=CQ W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l25 sig_type=std_logic lab=ifref}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l26 sig_type=std_logic lab=vss}
T {same filter as CIF} 640 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5 W=0.84 L=0.3 nf=1}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l27 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 780 0 0 0 {name=l28 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 820 30 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l30 sig_type=std_logic lab=vss}
T {bias diode, 1 uA, sets M1 at about 48x} 840 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -200 0 0 {name=RB L=600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l31 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 800 -170 0 0 {name=l32 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l33 sig_type=std_logic lab=vss}
T {with CB, a 160 kHz pole that keeps the diode's flicker off the gates} 840 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -100 0 0 {name=CB W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -130 0 0 {name=l34 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1000 -70 0 0 {name=l35 sig_type=std_logic lab=vss}
T {RF ground at the gate bias} 1040 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -200 0 0 {name=RG L=2.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l36 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1200 -170 0 0 {name=l37 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l38 sig_type=std_logic lab=vss}
T {3 kOhm, sets the real part of the match} 1240 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M6 W=9 L=0.3 nf=3}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l39 sig_type=std_logic lab=tailq}
C {devices/lab_pin.sym} 580 0 0 0 {name=l40 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 620 30 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l42 sig_type=std_logic lab=vss}
T {rectifier replica, three of M1's fingers on rf: its mean rises with the carrier as M1's does at half duty, so ifref follows ifo's shift} 640 50 0 0 0.2 0.2 {}
