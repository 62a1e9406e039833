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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=4 L=8 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {1 uA in, long for matching} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 W=2 L=8 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=pbias}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {0.5 uA} 340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 W=2 L=2 nf=1 model=pfet_01v8}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=pbias}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=pbias}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4 W=16 L=2 nf=1 model=pfet_01v8}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {4 uA tail, for a short fall after a burst with the large pair} 940 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M5 W=2 L=2 nf=1 model=pfet_01v8}
C {devices/lab_pin.sym} 20 230 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=pbias}
C {devices/lab_pin.sym} 20 290 0 0 {name=l19 lab=n2}
C {devices/lab_pin.sym} 20 260 0 0 {name=l20 lab=vdd}
T {0.5 uA into the stack} 40 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 260 0 0 {name=M15 W=16 L=2 nf=1 model=nfet_01v8_lvt}
C {devices/lab_pin.sym} 320 230 0 0 {name=l21 lab=n1}
C {devices/lab_pin.sym} 280 260 0 0 {name=l22 lab=n1}
C {devices/lab_pin.sym} 320 290 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 260 0 0 {name=l24 lab=vss}
T {V_GS of the stack's foot, across R2} 340 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 260 0 0 {name=M16 W=16 L=2 nf=1 model=nfet_01v8_lvt}
C {devices/lab_pin.sym} 620 230 0 0 {name=l25 lab=n2}
C {devices/lab_pin.sym} 580 260 0 0 {name=l26 lab=n2}
C {devices/lab_pin.sym} 620 290 0 0 {name=l27 lab=n1}
C {devices/lab_pin.sym} 620 260 0 0 {name=l28 lab=vss}
T {level shift that M17 takes back} 640 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 260 0 0 {name=M17 W=16 L=2 nf=1 model=nfet_01v8_lvt}
C {devices/lab_pin.sym} 920 230 0 0 {name=l29 lab=pc}
C {devices/lab_pin.sym} 880 260 0 0 {name=l30 lab=n2}
C {devices/lab_pin.sym} 920 290 0 0 {name=l31 lab=nc}
C {devices/lab_pin.sym} 920 260 0 0 {name=l32 lab=vss}
T {follower, copies n1 onto R2} 940 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 520 0 0 {name=R2 L=605}
C {devices/lab_pin.sym} 0 490 0 0 {name=l33 lab=nc}
C {devices/lab_pin.sym} 0 550 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} -20 520 0 0 {name=l35 lab=vss}
T {I_c = V_GS / R2, CTAT, and I_p PTAT: their sum holds I_th R1 over the corners} 40 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=M6 W=2 L=12 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 320 490 0 0 {name=l36 lab=pc}
C {devices/lab_pin.sym} 280 520 0 0 {name=l37 lab=ibias}
C {devices/lab_pin.sym} 320 550 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 320 520 0 0 {name=l39 lab=vss}
T {I_p, the PTAT share from the constant-gm line} 340 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 520 0 0 {name=M18 W=8 L=8 nf=1 model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 620 490 0 0 {name=l40 lab=sa}
C {devices/lab_pin.sym} 580 520 0 0 {name=l41 lab=pc}
C {devices/lab_pin.sym} 620 550 0 0 {name=l42 lab=pc}
C {devices/lab_pin.sym} 620 520 0 0 {name=l43 lab=sa}
T {sums I_c and I_p; low-Vt to leave M17 its drain voltage} 640 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 520 0 0 {name=M19 W=8 L=8 nf=1 model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 920 490 0 0 {name=l44 lab=sb}
C {devices/lab_pin.sym} 880 520 0 0 {name=l45 lab=pc}
C {devices/lab_pin.sym} 920 550 0 0 {name=l46 lab=thr}
C {devices/lab_pin.sym} 920 520 0 0 {name=l47 lab=sb}
T {I_th into R1} 940 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=M20 W=8 L=8 nf=1 model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 20 750 0 0 {name=l48 lab=sc}
C {devices/lab_pin.sym} -20 780 0 0 {name=l49 lab=pc}
C {devices/lab_pin.sym} 20 810 0 0 {name=l50 lab=nd}
C {devices/lab_pin.sym} 20 780 0 0 {name=l51 lab=sc}
T {copy of I_th for the return} 40 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 780 0 0 {name=R3 L=180}
C {devices/lab_pin.sym} 300 750 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 300 810 0 0 {name=l53 lab=sa}
C {devices/lab_pin.sym} 280 780 0 0 {name=l54 lab=vss}
T {degeneration, about 0.15 V, cuts the low-Vt mirror's mismatch} 340 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 780 0 0 {name=R4 L=180}
C {devices/lab_pin.sym} 600 750 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 600 810 0 0 {name=l56 lab=sb}
C {devices/lab_pin.sym} 580 780 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 780 0 0 {name=R5 L=180}
C {devices/lab_pin.sym} 900 750 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 900 810 0 0 {name=l59 lab=sc}
C {devices/lab_pin.sym} 880 780 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M21 W=4 L=8 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l61 lab=nd}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l62 lab=nd}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1040 0 0 {name=M22 W=4 L=8 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 320 1010 0 0 {name=l65 lab=envref}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l66 lab=nd}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l68 lab=vss}
T {takes I_th back out of envref} 340 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1040 0 0 {name=R1 L=27.5}
C {devices/lab_pin.sym} 600 1010 0 0 {name=l69 lab=thr}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l70 lab=envref}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l71 lab=vss}
T {R_th, 26 k, I_th R1 of 25.7 to 26.1 mV over the corners} 640 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1040 0 0 {name=M7 W=40 L=8 nf=1 model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 920 1010 0 0 {name=l72 lab=tail}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l73 lab=env}
C {devices/lab_pin.sym} 920 1070 0 0 {name=l74 lab=da}
C {devices/lab_pin.sym} 920 1040 0 0 {name=l75 lab=tail}
T {low-Vt for headroom at ss_cold, large for offset} 940 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=M8 W=40 L=8 nf=1 model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l76 lab=tail}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l77 lab=thr}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l78 lab=x}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l79 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=M9 W=1 L=20 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l80 lab=da}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l81 lab=da}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l83 lab=vss}
T {mirror load, long so its mismatch counts little at the input} 340 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=M10 W=1 L=20 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l84 lab=x}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l85 lab=da}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=M11 W=1 L=20 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 920 1270 0 0 {name=l88 lab=o2}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l89 lab=x}
C {devices/lab_pin.sym} 920 1330 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l91 lab=vss}
T {gain stage, 0.5 uA} 940 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=M12 W=2 L=2 nf=1 model=pfet_01v8}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l93 lab=pbias}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l94 lab=o2}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l95 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1560 0 0 {name=M13 W=0.42 L=0.5 nf=1 model=nfet_01v8}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l96 lab=wake}
C {devices/lab_pin.sym} 280 1560 0 0 {name=l97 lab=o2}
C {devices/lab_pin.sym} 320 1590 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 320 1560 0 0 {name=l99 lab=vss}
T {output inverter} 340 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1560 0 0 {name=M14 W=0.84 L=0.5 nf=1 model=pfet_01v8}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 580 1560 0 0 {name=l101 lab=o2}
C {devices/lab_pin.sym} 620 1590 0 0 {name=l102 lab=wake}
C {devices/lab_pin.sym} 620 1560 0 0 {name=l103 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1560 0 0 {name=C1 W=1.6 L=1.6}
C {devices/lab_pin.sym} 900 1530 0 0 {name=l104 lab=x}
C {devices/lab_pin.sym} 900 1590 0 0 {name=l105 lab=vss}
T {wire-load estimate} 940 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1820 0 0 {name=C2 W=1.6 L=1.6}
C {devices/lab_pin.sym} 0 1790 0 0 {name=l106 lab=o2}
C {devices/lab_pin.sym} 0 1850 0 0 {name=l107 lab=vss}
T {wire-load estimate} 40 1865 0 0 0.2 0.2 {}
