v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 60 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -200 90 0 0 {name=p4 lab=div_en}
C {devices/opin.sym} -200 120 0 0 {name=p5 lab=div8}
T {ENABLE} -40 290 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=Ienp W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=div_en}
C {devices/lab_pin.sym} 20 430 0 1 {name=l3 sig_type=std_logic lab=div_en_b}
C {devices/lab_pin.sym} 20 400 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 220 400 0 0 {name=Ienn W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 240 370 0 1 {name=l5 sig_type=std_logic lab=div_en_b}
C {devices/lab_pin.sym} 200 400 0 0 {name=l6 sig_type=std_logic lab=div_en}
C {devices/lab_pin.sym} 240 430 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 400 0 1 {name=l8 sig_type=std_logic lab=vss}
T {DIVIDE BY TWO, THREE TIMES} -40 690 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=P1a W=1.26 L=0.15 nf=1}
C {devices/lab_pin.sym} 20 770 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l10 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 20 830 0 1 {name=l11 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 20 800 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 800 0 0 {name=P1b W=1.26 L=0.15 nf=1}
C {devices/lab_pin.sym} 240 770 0 1 {name=l13 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 200 800 0 0 {name=l14 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 240 830 0 1 {name=l15 sig_type=std_logic lab=n1_1}
C {devices/lab_pin.sym} 240 800 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 440 800 0 0 {name=N1a W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 460 770 0 1 {name=l17 sig_type=std_logic lab=n1_1}
C {devices/lab_pin.sym} 420 800 0 0 {name=l18 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 460 830 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 800 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 660 800 0 0 {name=P1c W=1.26 L=0.15 nf=1}
C {devices/lab_pin.sym} 680 770 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 800 0 0 {name=l22 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 680 830 0 1 {name=l23 sig_type=std_logic lab=n2_1}
C {devices/lab_pin.sym} 680 800 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 800 0 0 {name=N1b W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 900 770 0 1 {name=l25 sig_type=std_logic lab=n2_1}
C {devices/lab_pin.sym} 860 800 0 0 {name=l26 sig_type=std_logic lab=n1_1}
C {devices/lab_pin.sym} 900 830 0 1 {name=l27 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 900 800 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=N1c W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l29 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l30 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 800 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1320 800 0 0 {name=P1d W=1.26 L=0.15 nf=1}
C {devices/lab_pin.sym} 1340 770 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 800 0 0 {name=l34 sig_type=std_logic lab=n2_1}
C {devices/lab_pin.sym} 1340 830 0 1 {name=l35 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1340 800 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1540 800 0 0 {name=N1d W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 1560 770 0 1 {name=l37 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l38 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1560 830 0 1 {name=l39 sig_type=std_logic lab=z1}
C {devices/lab_pin.sym} 1560 800 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 800 0 0 {name=N1e W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 1780 770 0 1 {name=l41 sig_type=std_logic lab=z1}
C {devices/lab_pin.sym} 1740 800 0 0 {name=l42 sig_type=std_logic lab=n2_1}
C {devices/lab_pin.sym} 1780 830 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 800 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1980 800 0 0 {name=N1f W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 2000 770 0 1 {name=l45 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1960 800 0 0 {name=l46 sig_type=std_logic lab=div_en_b}
C {devices/lab_pin.sym} 2000 830 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 800 0 1 {name=l48 sig_type=std_logic lab=vss}
T {holds q low while disabled} 2020 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 800 0 0 {name=P2a W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 2220 770 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l50 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 2220 830 0 1 {name=l51 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2220 800 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2420 800 0 0 {name=P2b W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 2440 770 0 1 {name=l53 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2400 800 0 0 {name=l54 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 2440 830 0 1 {name=l55 sig_type=std_logic lab=n1_2}
C {devices/lab_pin.sym} 2440 800 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2640 800 0 0 {name=N2a W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 2660 770 0 1 {name=l57 sig_type=std_logic lab=n1_2}
C {devices/lab_pin.sym} 2620 800 0 0 {name=l58 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 2660 830 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2660 800 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2860 800 0 0 {name=P2c W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 2880 770 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2840 800 0 0 {name=l62 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 2880 830 0 1 {name=l63 sig_type=std_logic lab=n2_2}
C {devices/lab_pin.sym} 2880 800 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3080 800 0 0 {name=N2b W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 3100 770 0 1 {name=l65 sig_type=std_logic lab=n2_2}
C {devices/lab_pin.sym} 3060 800 0 0 {name=l66 sig_type=std_logic lab=n1_2}
C {devices/lab_pin.sym} 3100 830 0 1 {name=l67 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 3100 800 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 800 0 0 {name=N2c W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 3320 770 0 1 {name=l69 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 3280 800 0 0 {name=l70 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 3320 830 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 800 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3520 800 0 0 {name=P2d W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 3540 770 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3500 800 0 0 {name=l74 sig_type=std_logic lab=n2_2}
C {devices/lab_pin.sym} 3540 830 0 1 {name=l75 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 3540 800 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3740 800 0 0 {name=N2d W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 3760 770 0 1 {name=l77 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 3720 800 0 0 {name=l78 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 3760 830 0 1 {name=l79 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 3760 800 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3960 800 0 0 {name=N2e W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 3980 770 0 1 {name=l81 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 3940 800 0 0 {name=l82 sig_type=std_logic lab=n2_2}
C {devices/lab_pin.sym} 3980 830 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3980 800 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4180 800 0 0 {name=N2f W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 4200 770 0 1 {name=l85 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 4160 800 0 0 {name=l86 sig_type=std_logic lab=div_en_b}
C {devices/lab_pin.sym} 4200 830 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4200 800 0 1 {name=l88 sig_type=std_logic lab=vss}
T {holds q low while disabled} 4220 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 800 0 0 {name=P3a W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 4420 770 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4380 800 0 0 {name=l90 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 4420 830 0 1 {name=l91 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 4420 800 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=P3b W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l93 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l94 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l95 sig_type=std_logic lab=n1_3}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 220 1200 0 0 {name=N3a W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 240 1170 0 1 {name=l97 sig_type=std_logic lab=n1_3}
C {devices/lab_pin.sym} 200 1200 0 0 {name=l98 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 240 1230 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 1200 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 1200 0 0 {name=P3c W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 460 1170 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l102 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 460 1230 0 1 {name=l103 sig_type=std_logic lab=n2_3}
C {devices/lab_pin.sym} 460 1200 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 1200 0 0 {name=N3b W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 680 1170 0 1 {name=l105 sig_type=std_logic lab=n2_3}
C {devices/lab_pin.sym} 640 1200 0 0 {name=l106 sig_type=std_logic lab=n1_3}
C {devices/lab_pin.sym} 680 1230 0 1 {name=l107 sig_type=std_logic lab=y3}
C {devices/lab_pin.sym} 680 1200 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 1200 0 0 {name=N3c W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 900 1170 0 1 {name=l109 sig_type=std_logic lab=y3}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l110 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 900 1230 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 1200 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1200 0 0 {name=P3d W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 1120 1170 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l114 sig_type=std_logic lab=n2_3}
C {devices/lab_pin.sym} 1120 1230 0 1 {name=l115 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1120 1200 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1200 0 0 {name=N3d W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 1340 1170 0 1 {name=l117 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1300 1200 0 0 {name=l118 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1340 1230 0 1 {name=l119 sig_type=std_logic lab=z3}
C {devices/lab_pin.sym} 1340 1200 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1200 0 0 {name=N3e W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 1560 1170 0 1 {name=l121 sig_type=std_logic lab=z3}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l122 sig_type=std_logic lab=n2_3}
C {devices/lab_pin.sym} 1560 1230 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1560 1200 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1200 0 0 {name=N3f W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 1780 1170 0 1 {name=l125 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1740 1200 0 0 {name=l126 sig_type=std_logic lab=div_en_b}
C {devices/lab_pin.sym} 1780 1230 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 1200 0 1 {name=l128 sig_type=std_logic lab=vss}
T {holds q low while disabled} 1800 1245 0 0 0.15 0.15 {}
T {OUTPUT} -40 1490 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=Ioutp W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l130 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l131 sig_type=std_logic lab=div8}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 220 1600 0 0 {name=Ioutn W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 240 1570 0 1 {name=l133 sig_type=std_logic lab=div8}
C {devices/lab_pin.sym} 200 1600 0 0 {name=l134 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 240 1630 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 1600 0 1 {name=l136 sig_type=std_logic lab=vss}
