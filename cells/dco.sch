v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 60 0 0 {name=p3 lab=coarse5}
C {devices/ipin.sym} -200 90 0 0 {name=p4 lab=coarse4}
C {devices/ipin.sym} -200 120 0 0 {name=p5 lab=coarse3}
C {devices/ipin.sym} -200 150 0 0 {name=p6 lab=coarse2}
C {devices/ipin.sym} -200 180 0 0 {name=p7 lab=coarse1}
C {devices/ipin.sym} -200 210 0 0 {name=p8 lab=coarse0}
C {devices/ipin.sym} -200 240 0 0 {name=p9 lab=fine4}
C {devices/ipin.sym} -200 270 0 0 {name=p10 lab=fine3}
C {devices/ipin.sym} -200 300 0 0 {name=p11 lab=fine2}
C {devices/ipin.sym} -200 330 0 0 {name=p12 lab=fine1}
C {devices/ipin.sym} -200 360 0 0 {name=p13 lab=fine0}
C {devices/ipin.sym} -200 390 0 0 {name=p14 lab=div_en}
C {devices/opin.sym} -200 420 0 0 {name=p15 lab=lo}
C {devices/opin.sym} -200 450 0 0 {name=p16 lab=lo_pre}
C {devices/ipin.sym} -200 480 0 0 {name=p17 lab=ibias}
T {REFERENCE, PMOS THRESHOLD OVER R} -40 290 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mib W=2 L=2 nf=1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 430 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l4 sig_type=std_logic lab=vss}
T {ibias diode} 40 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 400 0 0 {name=Mcopy W=2 L=2 nf=1}
C {devices/lab_pin.sym} 240 370 0 1 {name=l5 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 200 400 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 240 430 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 400 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 400 0 0 {name=Pmirror W=2 L=2 nf=1}
C {devices/lab_pin.sym} 460 370 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 400 0 0 {name=l10 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 460 430 0 1 {name=l11 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 460 400 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=Nref W=28 L=2 nf=1}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l38 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l39 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l41 sig_type=std_logic lab=vss}
T {COARSE DAC} -40 690 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Nbase W=24 L=2 nf=1}
C {devices/lab_pin.sym} 20 770 0 1 {name=l42 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -20 800 0 0 {name=l43 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 20 830 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l45 sig_type=std_logic lab=vss}
T {always on, bottom of the range, carries the top's extra current for ss_cold} 40 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 800 0 0 {name=Nleg0 W=1 L=2 nf=1}
C {devices/lab_pin.sym} 240 770 0 1 {name=l46 sig_type=std_logic lab=leg0}
C {devices/lab_pin.sym} 200 800 0 0 {name=l47 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 240 830 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 800 0 1 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 800 0 0 {name=Nsw0 W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 460 770 0 1 {name=l50 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 420 800 0 0 {name=l51 sig_type=std_logic lab=coarse0}
C {devices/lab_pin.sym} 460 830 0 1 {name=l52 sig_type=std_logic lab=leg0}
C {devices/lab_pin.sym} 460 800 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 800 0 0 {name=Ndump0 W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 680 770 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 800 0 0 {name=l55 sig_type=std_logic lab=coarse_b0}
C {devices/lab_pin.sym} 680 830 0 1 {name=l56 sig_type=std_logic lab=leg0}
C {devices/lab_pin.sym} 680 800 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 800 0 0 {name=Icb0p W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 900 770 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 800 0 0 {name=l59 sig_type=std_logic lab=coarse0}
C {devices/lab_pin.sym} 900 830 0 1 {name=l60 sig_type=std_logic lab=coarse_b0}
C {devices/lab_pin.sym} 900 800 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=Icb0n W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l62 sig_type=std_logic lab=coarse_b0}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l63 sig_type=std_logic lab=coarse0}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 800 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 800 0 0 {name=Nleg1 W=2 L=2 nf=1}
C {devices/lab_pin.sym} 1340 770 0 1 {name=l66 sig_type=std_logic lab=leg1}
C {devices/lab_pin.sym} 1300 800 0 0 {name=l67 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 1340 830 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 800 0 1 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1540 800 0 0 {name=Nsw1 W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 1560 770 0 1 {name=l70 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l71 sig_type=std_logic lab=coarse1}
C {devices/lab_pin.sym} 1560 830 0 1 {name=l72 sig_type=std_logic lab=leg1}
C {devices/lab_pin.sym} 1560 800 0 1 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 800 0 0 {name=Ndump1 W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 1780 770 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 800 0 0 {name=l75 sig_type=std_logic lab=coarse_b1}
C {devices/lab_pin.sym} 1780 830 0 1 {name=l76 sig_type=std_logic lab=leg1}
C {devices/lab_pin.sym} 1780 800 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1980 800 0 0 {name=Icb1p W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 2000 770 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1960 800 0 0 {name=l79 sig_type=std_logic lab=coarse1}
C {devices/lab_pin.sym} 2000 830 0 1 {name=l80 sig_type=std_logic lab=coarse_b1}
C {devices/lab_pin.sym} 2000 800 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 800 0 0 {name=Icb1n W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 2220 770 0 1 {name=l82 sig_type=std_logic lab=coarse_b1}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l83 sig_type=std_logic lab=coarse1}
C {devices/lab_pin.sym} 2220 830 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 800 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2420 800 0 0 {name=Nleg2 W=4 L=2 nf=1}
C {devices/lab_pin.sym} 2440 770 0 1 {name=l86 sig_type=std_logic lab=leg2}
C {devices/lab_pin.sym} 2400 800 0 0 {name=l87 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 2440 830 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2440 800 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2640 800 0 0 {name=Nsw2 W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 2660 770 0 1 {name=l90 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2620 800 0 0 {name=l91 sig_type=std_logic lab=coarse2}
C {devices/lab_pin.sym} 2660 830 0 1 {name=l92 sig_type=std_logic lab=leg2}
C {devices/lab_pin.sym} 2660 800 0 1 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2860 800 0 0 {name=Ndump2 W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 2880 770 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2840 800 0 0 {name=l95 sig_type=std_logic lab=coarse_b2}
C {devices/lab_pin.sym} 2880 830 0 1 {name=l96 sig_type=std_logic lab=leg2}
C {devices/lab_pin.sym} 2880 800 0 1 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3080 800 0 0 {name=Icb2p W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 3100 770 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3060 800 0 0 {name=l99 sig_type=std_logic lab=coarse2}
C {devices/lab_pin.sym} 3100 830 0 1 {name=l100 sig_type=std_logic lab=coarse_b2}
C {devices/lab_pin.sym} 3100 800 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 800 0 0 {name=Icb2n W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 3320 770 0 1 {name=l102 sig_type=std_logic lab=coarse_b2}
C {devices/lab_pin.sym} 3280 800 0 0 {name=l103 sig_type=std_logic lab=coarse2}
C {devices/lab_pin.sym} 3320 830 0 1 {name=l104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 800 0 1 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3520 800 0 0 {name=Nleg3 W=7.72 L=2 nf=1}
C {devices/lab_pin.sym} 3540 770 0 1 {name=l106 sig_type=std_logic lab=leg3}
C {devices/lab_pin.sym} 3500 800 0 0 {name=l107 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 3540 830 0 1 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3540 800 0 1 {name=l109 sig_type=std_logic lab=vss}
T {W trimmed for the model's bin step} 3560 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3740 800 0 0 {name=Nsw3 W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 3760 770 0 1 {name=l110 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3720 800 0 0 {name=l111 sig_type=std_logic lab=coarse3}
C {devices/lab_pin.sym} 3760 830 0 1 {name=l112 sig_type=std_logic lab=leg3}
C {devices/lab_pin.sym} 3760 800 0 1 {name=l113 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3960 800 0 0 {name=Ndump3 W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 3980 770 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3940 800 0 0 {name=l115 sig_type=std_logic lab=coarse_b3}
C {devices/lab_pin.sym} 3980 830 0 1 {name=l116 sig_type=std_logic lab=leg3}
C {devices/lab_pin.sym} 3980 800 0 1 {name=l117 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4180 800 0 0 {name=Icb3p W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 4200 770 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4160 800 0 0 {name=l119 sig_type=std_logic lab=coarse3}
C {devices/lab_pin.sym} 4200 830 0 1 {name=l120 sig_type=std_logic lab=coarse_b3}
C {devices/lab_pin.sym} 4200 800 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 800 0 0 {name=Icb3n W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 4420 770 0 1 {name=l122 sig_type=std_logic lab=coarse_b3}
C {devices/lab_pin.sym} 4380 800 0 0 {name=l123 sig_type=std_logic lab=coarse3}
C {devices/lab_pin.sym} 4420 830 0 1 {name=l124 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4420 800 0 1 {name=l125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=Nleg4 W=15.25 L=2 nf=1}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l126 sig_type=std_logic lab=leg4}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l127 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l128 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l129 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 1200 0 0 {name=Nsw4 W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 240 1170 0 1 {name=l130 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 200 1200 0 0 {name=l131 sig_type=std_logic lab=coarse4}
C {devices/lab_pin.sym} 240 1230 0 1 {name=l132 sig_type=std_logic lab=leg4}
C {devices/lab_pin.sym} 240 1200 0 1 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 1200 0 0 {name=Ndump4 W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 460 1170 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l135 sig_type=std_logic lab=coarse_b4}
C {devices/lab_pin.sym} 460 1230 0 1 {name=l136 sig_type=std_logic lab=leg4}
C {devices/lab_pin.sym} 460 1200 0 1 {name=l137 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 660 1200 0 0 {name=Icb4p W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 680 1170 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 1200 0 0 {name=l139 sig_type=std_logic lab=coarse4}
C {devices/lab_pin.sym} 680 1230 0 1 {name=l140 sig_type=std_logic lab=coarse_b4}
C {devices/lab_pin.sym} 680 1200 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 1200 0 0 {name=Icb4n W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 900 1170 0 1 {name=l142 sig_type=std_logic lab=coarse_b4}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l143 sig_type=std_logic lab=coarse4}
C {devices/lab_pin.sym} 900 1230 0 1 {name=l144 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 1200 0 1 {name=l145 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1200 0 0 {name=Nleg5 W=30.33 L=2 nf=1}
C {devices/lab_pin.sym} 1120 1170 0 1 {name=l146 sig_type=std_logic lab=leg5}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l147 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 1120 1230 0 1 {name=l148 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 1200 0 1 {name=l149 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1200 0 0 {name=Nsw5 W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 1340 1170 0 1 {name=l150 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1300 1200 0 0 {name=l151 sig_type=std_logic lab=coarse5}
C {devices/lab_pin.sym} 1340 1230 0 1 {name=l152 sig_type=std_logic lab=leg5}
C {devices/lab_pin.sym} 1340 1200 0 1 {name=l153 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1200 0 0 {name=Ndump5 W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 1560 1170 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l155 sig_type=std_logic lab=coarse_b5}
C {devices/lab_pin.sym} 1560 1230 0 1 {name=l156 sig_type=std_logic lab=leg5}
C {devices/lab_pin.sym} 1560 1200 0 1 {name=l157 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1200 0 0 {name=Icb5p W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 1780 1170 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 1200 0 0 {name=l159 sig_type=std_logic lab=coarse5}
C {devices/lab_pin.sym} 1780 1230 0 1 {name=l160 sig_type=std_logic lab=coarse_b5}
C {devices/lab_pin.sym} 1780 1200 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1200 0 0 {name=Icb5n W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 2000 1170 0 1 {name=l162 sig_type=std_logic lab=coarse_b5}
C {devices/lab_pin.sym} 1960 1200 0 0 {name=l163 sig_type=std_logic lab=coarse5}
C {devices/lab_pin.sym} 2000 1230 0 1 {name=l164 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 1200 0 1 {name=l165 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1200 0 0 {name=Pdiode W=6 L=2.5 nf=1}
T {15 um2 against mismatch at 1.4 uA} 2240 1245 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2220 1170 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l167 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2220 1230 0 1 {name=l168 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2220 1200 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5300 1200 0 0 {name=Pcap W=8 L=12 nf=1}
T {holds vbp against the ring's kick after a fine code edge} 5340 1245 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5320 1170 0 1 {name=l90048 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5280 1200 0 0 {name=l90049 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 5320 1230 0 1 {name=l90050 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5320 1200 0 1 {name=l90051 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2420 1200 0 0 {name=Pmirror2 W=6 L=2.5 nf=1}
C {devices/lab_pin.sym} 2440 1170 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2400 1200 0 0 {name=l171 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2440 1230 0 1 {name=l172 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2440 1200 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2640 1200 0 0 {name=Nsum1 W=6.85 L=0.35 nf=1}
C {devices/lab_pin.sym} 2660 1170 0 1 {name=l90000 sig_type=std_logic lab=nsum1}
C {devices/lab_pin.sym} 2620 1200 0 0 {name=l90001 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2660 1230 0 1 {name=l90002 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2660 1200 0 1 {name=l90003 sig_type=std_logic lab=vss}
T {twelve starving devices in series: large area, same corner shift as Nstarve} 2680 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 1200 0 0 {name=Nsum2 W=6.85 L=0.35 nf=1}
C {devices/lab_pin.sym} 2880 1170 0 1 {name=l90004 sig_type=std_logic lab=nsum2}
C {devices/lab_pin.sym} 2840 1200 0 0 {name=l90005 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2880 1230 0 1 {name=l90006 sig_type=std_logic lab=nsum1}
C {devices/lab_pin.sym} 2880 1200 0 1 {name=l90007 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3080 1200 0 0 {name=Nsum3 W=6.85 L=0.35 nf=1}
C {devices/lab_pin.sym} 3100 1170 0 1 {name=l90008 sig_type=std_logic lab=nsum3}
C {devices/lab_pin.sym} 3060 1200 0 0 {name=l90009 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3100 1230 0 1 {name=l90010 sig_type=std_logic lab=nsum2}
C {devices/lab_pin.sym} 3100 1200 0 1 {name=l90011 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1200 0 0 {name=Nsum4 W=6.85 L=0.35 nf=1}
C {devices/lab_pin.sym} 3320 1170 0 1 {name=l90012 sig_type=std_logic lab=nsum4}
C {devices/lab_pin.sym} 3280 1200 0 0 {name=l90013 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3320 1230 0 1 {name=l90014 sig_type=std_logic lab=nsum3}
C {devices/lab_pin.sym} 3320 1200 0 1 {name=l90015 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3520 1200 0 0 {name=Nsum5 W=6.85 L=0.35 nf=1}
C {devices/lab_pin.sym} 3540 1170 0 1 {name=l90016 sig_type=std_logic lab=nsum5}
C {devices/lab_pin.sym} 3500 1200 0 0 {name=l90017 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3540 1230 0 1 {name=l90018 sig_type=std_logic lab=nsum4}
C {devices/lab_pin.sym} 3540 1200 0 1 {name=l90019 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3740 1200 0 0 {name=Nsum6 W=6.85 L=0.35 nf=1}
C {devices/lab_pin.sym} 3760 1170 0 1 {name=l90020 sig_type=std_logic lab=nsum6}
C {devices/lab_pin.sym} 3720 1200 0 0 {name=l90021 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3760 1230 0 1 {name=l90022 sig_type=std_logic lab=nsum5}
C {devices/lab_pin.sym} 3760 1200 0 1 {name=l90023 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3960 1200 0 0 {name=Nsum7 W=6.85 L=0.35 nf=1}
C {devices/lab_pin.sym} 3980 1170 0 1 {name=l90024 sig_type=std_logic lab=nsum7}
C {devices/lab_pin.sym} 3940 1200 0 0 {name=l90025 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3980 1230 0 1 {name=l90026 sig_type=std_logic lab=nsum6}
C {devices/lab_pin.sym} 3980 1200 0 1 {name=l90027 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4180 1200 0 0 {name=Nsum8 W=6.85 L=0.35 nf=1}
C {devices/lab_pin.sym} 4200 1170 0 1 {name=l90028 sig_type=std_logic lab=nsum8}
C {devices/lab_pin.sym} 4160 1200 0 0 {name=l90029 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 4200 1230 0 1 {name=l90030 sig_type=std_logic lab=nsum7}
C {devices/lab_pin.sym} 4200 1200 0 1 {name=l90031 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1200 0 0 {name=Nsum9 W=6.85 L=0.35 nf=1}
C {devices/lab_pin.sym} 4420 1170 0 1 {name=l90032 sig_type=std_logic lab=nsum9}
C {devices/lab_pin.sym} 4380 1200 0 0 {name=l90033 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 4420 1230 0 1 {name=l90034 sig_type=std_logic lab=nsum8}
C {devices/lab_pin.sym} 4420 1200 0 1 {name=l90035 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4620 1200 0 0 {name=Nsum10 W=6.85 L=0.35 nf=1}
C {devices/lab_pin.sym} 4640 1170 0 1 {name=l90036 sig_type=std_logic lab=nsum10}
C {devices/lab_pin.sym} 4600 1200 0 0 {name=l90037 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 4640 1230 0 1 {name=l90038 sig_type=std_logic lab=nsum9}
C {devices/lab_pin.sym} 4640 1200 0 1 {name=l90039 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4840 1200 0 0 {name=Nsum11 W=6.85 L=0.35 nf=1}
C {devices/lab_pin.sym} 4860 1170 0 1 {name=l90040 sig_type=std_logic lab=nsum11}
C {devices/lab_pin.sym} 4820 1200 0 0 {name=l90041 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 4860 1230 0 1 {name=l90042 sig_type=std_logic lab=nsum10}
C {devices/lab_pin.sym} 4860 1200 0 1 {name=l90043 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5060 1200 0 0 {name=Nsum12 W=6.85 L=0.35 nf=1}
C {devices/lab_pin.sym} 5080 1170 0 1 {name=l90044 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 5040 1200 0 0 {name=l90045 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 5080 1230 0 1 {name=l90046 sig_type=std_logic lab=nsum11}
C {devices/lab_pin.sym} 5080 1200 0 1 {name=l90047 sig_type=std_logic lab=vss}
T {RING, STARVED ON THE NMOS SIDE} -40 1490 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 1600 0 0 {name=Pswitch1 W=1.68 L=0.15 nf=1}
T {unstarved pull-up, fast rising edge} 260 1645 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 240 1570 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 1600 0 0 {name=l183 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 240 1630 0 1 {name=l184 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 240 1600 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 440 1600 0 0 {name=Nswitch1 W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 460 1570 0 1 {name=l186 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l187 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 460 1630 0 1 {name=l188 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 460 1600 0 1 {name=l189 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 1600 0 0 {name=Nstarve1 W=6.85 L=0.35 nf=1}
C {devices/lab_pin.sym} 680 1570 0 1 {name=l190 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 640 1600 0 0 {name=l191 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 680 1630 0 1 {name=l192 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 1600 0 1 {name=l193 sig_type=std_logic lab=vss}
T {12x the Nsum stack, times the falling edge} 700 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1600 0 0 {name=Pswitch2 W=1.68 L=0.15 nf=1}
C {devices/lab_pin.sym} 1340 1570 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 1600 0 0 {name=l201 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 1340 1630 0 1 {name=l202 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1340 1600 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1600 0 0 {name=Nswitch2 W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 1560 1570 0 1 {name=l204 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1520 1600 0 0 {name=l205 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 1560 1630 0 1 {name=l206 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 1560 1600 0 1 {name=l207 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1600 0 0 {name=Nstarve2 W=6.85 L=0.35 nf=1}
C {devices/lab_pin.sym} 1780 1570 0 1 {name=l208 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 1740 1600 0 0 {name=l209 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1780 1630 0 1 {name=l210 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 1600 0 1 {name=l211 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2420 1600 0 0 {name=Pswitch3 W=1.68 L=0.15 nf=1}
C {devices/lab_pin.sym} 2440 1570 0 1 {name=l218 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2400 1600 0 0 {name=l219 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 2440 1630 0 1 {name=l220 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 2440 1600 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2640 1600 0 0 {name=Nswitch3 W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 2660 1570 0 1 {name=l222 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 2620 1600 0 0 {name=l223 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 2660 1630 0 1 {name=l224 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 2660 1600 0 1 {name=l225 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2860 1600 0 0 {name=Nstarve3 W=6.85 L=0.35 nf=1}
C {devices/lab_pin.sym} 2880 1570 0 1 {name=l226 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 2840 1600 0 0 {name=l227 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2880 1630 0 1 {name=l228 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2880 1600 0 1 {name=l229 sig_type=std_logic lab=vss}
T {FINE BANK} -40 1890 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2000 0 0 {name=Ccouple W=6.10 L=6.10 MF=1}
C {devices/lab_pin.sym} 0 1970 0 1 {name=l232 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 0 2030 0 1 {name=l233 sig_type=std_logic lab=bank}
T {about 90 fF with its drawn units and wiring, bank swing about half the ring} 40 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 2000 0 0 {name=Cshunt W=3.1 L=3.1 MF=1}
C {devices/lab_pin.sym} 220 1970 0 1 {name=l234 sig_type=std_logic lab=bank}
C {devices/lab_pin.sym} 220 2030 0 1 {name=l235 sig_type=std_logic lab=vss}
T {with about 25 fF of drawn bank wiring, keeps the division within 10% over the code} 260 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 440 2000 0 0 {name=Rbank L=108 model=res_high_po_0p35}
C {devices/lab_pin.sym} 440 1970 0 1 {name=l236 sig_type=std_logic lab=bankbias}
C {devices/lab_pin.sym} 440 2030 0 1 {name=l237 sig_type=std_logic lab=bank}
C {devices/lab_pin.sym} 420 2000 0 0 {name=l238 sig_type=std_logic lab=vss}
T {100 k, 10 ns with the bank} 480 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 2000 0 0 {name=Pstack W=1 L=2 nf=1}
C {devices/lab_pin.sym} 680 1970 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 2000 0 0 {name=l240 sig_type=std_logic lab=pmirror}
C {devices/lab_pin.sym} 680 2030 0 1 {name=l241 sig_type=std_logic lab=bankbias}
C {devices/lab_pin.sym} 680 2000 0 1 {name=l242 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 2000 0 0 {name=Nstack1 W=3 L=0.5 nf=1}
C {devices/lab_pin.sym} 900 1970 0 1 {name=l243 sig_type=std_logic lab=bankbias}
C {devices/lab_pin.sym} 860 2000 0 0 {name=l244 sig_type=std_logic lab=bankbias}
C {devices/lab_pin.sym} 900 2030 0 1 {name=l245 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 900 2000 0 1 {name=l246 sig_type=std_logic lab=vss}
T {two Vgs, keeps present units inverted} 920 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2000 0 0 {name=Nstack2 W=3 L=0.5 nf=1}
C {devices/lab_pin.sym} 1120 1970 0 1 {name=l247 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 1080 2000 0 0 {name=l248 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 1120 2030 0 1 {name=l249 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 2000 0 1 {name=l250 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 2000 0 0 {name=Nunit0 W=0.67 L=0.15 nf=1}
C {devices/lab_pin.sym} 1340 1970 0 1 {name=l251 sig_type=std_logic lab=fine_c0}
C {devices/lab_pin.sym} 1300 2000 0 0 {name=l252 sig_type=std_logic lab=bank}
C {devices/lab_pin.sym} 1340 2030 0 1 {name=l253 sig_type=std_logic lab=fine_c0}
C {devices/lab_pin.sym} 1340 2000 0 1 {name=l254 sig_type=std_logic lab=vss}
T {0.5 fF unit, gone when fine_c is high} 1360 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 2000 0 0 {name=Ifa0p W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 1560 1970 0 1 {name=l255 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 2000 0 0 {name=l256 sig_type=std_logic lab=fine0}
C {devices/lab_pin.sym} 1560 2030 0 1 {name=l257 sig_type=std_logic lab=fine_b0}
C {devices/lab_pin.sym} 1560 2000 0 1 {name=l258 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2000 0 0 {name=Ifa0n W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 1780 1970 0 1 {name=l259 sig_type=std_logic lab=fine_b0}
C {devices/lab_pin.sym} 1740 2000 0 0 {name=l260 sig_type=std_logic lab=fine0}
C {devices/lab_pin.sym} 1780 2030 0 1 {name=l261 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 2000 0 1 {name=l262 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1980 2000 0 0 {name=Ifb0p W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 2000 1970 0 1 {name=l263 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1960 2000 0 0 {name=l264 sig_type=std_logic lab=fine_b0}
C {devices/lab_pin.sym} 2000 2030 0 1 {name=l265 sig_type=std_logic lab=fine_c0}
C {devices/lab_pin.sym} 2000 2000 0 1 {name=l266 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2000 0 0 {name=Ifb0n W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 2220 1970 0 1 {name=l267 sig_type=std_logic lab=fine_c0}
C {devices/lab_pin.sym} 2180 2000 0 0 {name=l268 sig_type=std_logic lab=fine_b0}
C {devices/lab_pin.sym} 2220 2030 0 1 {name=l269 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 2000 0 1 {name=l270 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2420 2000 0 0 {name=Nunit1 W=1.34 L=0.15 nf=1}
C {devices/lab_pin.sym} 2440 1970 0 1 {name=l271 sig_type=std_logic lab=fine_c1}
C {devices/lab_pin.sym} 2400 2000 0 0 {name=l272 sig_type=std_logic lab=bank}
C {devices/lab_pin.sym} 2440 2030 0 1 {name=l273 sig_type=std_logic lab=fine_c1}
C {devices/lab_pin.sym} 2440 2000 0 1 {name=l274 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2640 2000 0 0 {name=Ifa1p W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 2660 1970 0 1 {name=l275 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 2000 0 0 {name=l276 sig_type=std_logic lab=fine1}
C {devices/lab_pin.sym} 2660 2030 0 1 {name=l277 sig_type=std_logic lab=fine_b1}
C {devices/lab_pin.sym} 2660 2000 0 1 {name=l278 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2860 2000 0 0 {name=Ifa1n W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 2880 1970 0 1 {name=l279 sig_type=std_logic lab=fine_b1}
C {devices/lab_pin.sym} 2840 2000 0 0 {name=l280 sig_type=std_logic lab=fine1}
C {devices/lab_pin.sym} 2880 2030 0 1 {name=l281 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2880 2000 0 1 {name=l282 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3080 2000 0 0 {name=Ifb1p W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 3100 1970 0 1 {name=l283 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3060 2000 0 0 {name=l284 sig_type=std_logic lab=fine_b1}
C {devices/lab_pin.sym} 3100 2030 0 1 {name=l285 sig_type=std_logic lab=fine_c1}
C {devices/lab_pin.sym} 3100 2000 0 1 {name=l286 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 2000 0 0 {name=Ifb1n W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 3320 1970 0 1 {name=l287 sig_type=std_logic lab=fine_c1}
C {devices/lab_pin.sym} 3280 2000 0 0 {name=l288 sig_type=std_logic lab=fine_b1}
C {devices/lab_pin.sym} 3320 2030 0 1 {name=l289 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 2000 0 1 {name=l290 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3520 2000 0 0 {name=Nunit2 W=2.69 L=0.15 nf=1}
C {devices/lab_pin.sym} 3540 1970 0 1 {name=l291 sig_type=std_logic lab=fine_c2}
C {devices/lab_pin.sym} 3500 2000 0 0 {name=l292 sig_type=std_logic lab=bank}
C {devices/lab_pin.sym} 3540 2030 0 1 {name=l293 sig_type=std_logic lab=fine_c2}
C {devices/lab_pin.sym} 3540 2000 0 1 {name=l294 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3740 2000 0 0 {name=Ifa2p W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 3760 1970 0 1 {name=l295 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3720 2000 0 0 {name=l296 sig_type=std_logic lab=fine2}
C {devices/lab_pin.sym} 3760 2030 0 1 {name=l297 sig_type=std_logic lab=fine_b2}
C {devices/lab_pin.sym} 3760 2000 0 1 {name=l298 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3960 2000 0 0 {name=Ifa2n W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 3980 1970 0 1 {name=l299 sig_type=std_logic lab=fine_b2}
C {devices/lab_pin.sym} 3940 2000 0 0 {name=l300 sig_type=std_logic lab=fine2}
C {devices/lab_pin.sym} 3980 2030 0 1 {name=l301 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3980 2000 0 1 {name=l302 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4180 2000 0 0 {name=Ifb2p W=2.69 L=0.15 nf=1}
C {devices/lab_pin.sym} 4200 1970 0 1 {name=l303 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4160 2000 0 0 {name=l304 sig_type=std_logic lab=fine_b2}
C {devices/lab_pin.sym} 4200 2030 0 1 {name=l305 sig_type=std_logic lab=fine_c2}
C {devices/lab_pin.sym} 4200 2000 0 1 {name=l306 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 2000 0 0 {name=Ifb2n W=1.34 L=0.15 nf=1}
C {devices/lab_pin.sym} 4420 1970 0 1 {name=l307 sig_type=std_logic lab=fine_c2}
C {devices/lab_pin.sym} 4380 2000 0 0 {name=l308 sig_type=std_logic lab=fine_b2}
C {devices/lab_pin.sym} 4420 2030 0 1 {name=l309 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4420 2000 0 1 {name=l310 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=Nunit3 W=5.38 L=0.15 nf=1}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l311 sig_type=std_logic lab=fine_c3}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l312 sig_type=std_logic lab=bank}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l313 sig_type=std_logic lab=fine_c3}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l314 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 220 2400 0 0 {name=Ifa3p W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 240 2370 0 1 {name=l315 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 2400 0 0 {name=l316 sig_type=std_logic lab=fine3}
C {devices/lab_pin.sym} 240 2430 0 1 {name=l317 sig_type=std_logic lab=fine_b3}
C {devices/lab_pin.sym} 240 2400 0 1 {name=l318 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 440 2400 0 0 {name=Ifa3n W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 460 2370 0 1 {name=l319 sig_type=std_logic lab=fine_b3}
C {devices/lab_pin.sym} 420 2400 0 0 {name=l320 sig_type=std_logic lab=fine3}
C {devices/lab_pin.sym} 460 2430 0 1 {name=l321 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 2400 0 1 {name=l322 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 660 2400 0 0 {name=Ifb3p W=5.38 L=0.15 nf=1}
C {devices/lab_pin.sym} 680 2370 0 1 {name=l323 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 2400 0 0 {name=l324 sig_type=std_logic lab=fine_b3}
C {devices/lab_pin.sym} 680 2430 0 1 {name=l325 sig_type=std_logic lab=fine_c3}
C {devices/lab_pin.sym} 680 2400 0 1 {name=l326 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 2400 0 0 {name=Ifb3n W=2.69 L=0.15 nf=1}
C {devices/lab_pin.sym} 900 2370 0 1 {name=l327 sig_type=std_logic lab=fine_c3}
C {devices/lab_pin.sym} 860 2400 0 0 {name=l328 sig_type=std_logic lab=fine_b3}
C {devices/lab_pin.sym} 900 2430 0 1 {name=l329 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 2400 0 1 {name=l330 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2400 0 0 {name=Nunit4 W=10.75 L=0.15 nf=1}
C {devices/lab_pin.sym} 1120 2370 0 1 {name=l331 sig_type=std_logic lab=fine_c4}
C {devices/lab_pin.sym} 1080 2400 0 0 {name=l332 sig_type=std_logic lab=bank}
C {devices/lab_pin.sym} 1120 2430 0 1 {name=l333 sig_type=std_logic lab=fine_c4}
C {devices/lab_pin.sym} 1120 2400 0 1 {name=l334 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1320 2400 0 0 {name=Ifa4p W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 1340 2370 0 1 {name=l335 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 2400 0 0 {name=l336 sig_type=std_logic lab=fine4}
C {devices/lab_pin.sym} 1340 2430 0 1 {name=l337 sig_type=std_logic lab=fine_b4}
C {devices/lab_pin.sym} 1340 2400 0 1 {name=l338 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1540 2400 0 0 {name=Ifa4n W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 1560 2370 0 1 {name=l339 sig_type=std_logic lab=fine_b4}
C {devices/lab_pin.sym} 1520 2400 0 0 {name=l340 sig_type=std_logic lab=fine4}
C {devices/lab_pin.sym} 1560 2430 0 1 {name=l341 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1560 2400 0 1 {name=l342 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 2400 0 0 {name=Ifb4p W=10.75 L=0.15 nf=1}
C {devices/lab_pin.sym} 1780 2370 0 1 {name=l343 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 2400 0 0 {name=l344 sig_type=std_logic lab=fine_b4}
C {devices/lab_pin.sym} 1780 2430 0 1 {name=l345 sig_type=std_logic lab=fine_c4}
C {devices/lab_pin.sym} 1780 2400 0 1 {name=l346 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1980 2400 0 0 {name=Ifb4n W=5.38 L=0.15 nf=1}
C {devices/lab_pin.sym} 2000 2370 0 1 {name=l347 sig_type=std_logic lab=fine_c4}
C {devices/lab_pin.sym} 1960 2400 0 0 {name=l348 sig_type=std_logic lab=fine_b4}
C {devices/lab_pin.sym} 2000 2430 0 1 {name=l349 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 2400 0 1 {name=l350 sig_type=std_logic lab=vss}
T {LO BUFFER} -40 2690 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=Ilo1p W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l351 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l352 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l353 sig_type=std_logic lab=lo1}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l354 sig_type=std_logic lab=vdd}
T {small, slow ring edge} 40 2845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 2800 0 0 {name=Ilo1n W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 240 2770 0 1 {name=l355 sig_type=std_logic lab=lo1}
C {devices/lab_pin.sym} 200 2800 0 0 {name=l356 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 240 2830 0 1 {name=l357 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 2800 0 1 {name=l358 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 2800 0 0 {name=Ilo2p W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 460 2770 0 1 {name=l359 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 2800 0 0 {name=l360 sig_type=std_logic lab=lo1}
C {devices/lab_pin.sym} 460 2830 0 1 {name=l361 sig_type=std_logic lab=lo2}
C {devices/lab_pin.sym} 460 2800 0 1 {name=l362 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 2800 0 0 {name=Ilo2n W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 680 2770 0 1 {name=l363 sig_type=std_logic lab=lo2}
C {devices/lab_pin.sym} 640 2800 0 0 {name=l364 sig_type=std_logic lab=lo1}
C {devices/lab_pin.sym} 680 2830 0 1 {name=l365 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 2800 0 1 {name=l366 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 2800 0 0 {name=Ilo3p W=2 L=0.15 nf=1}
C {devices/lab_pin.sym} 900 2770 0 1 {name=l367 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 2800 0 0 {name=l368 sig_type=std_logic lab=lo2}
C {devices/lab_pin.sym} 900 2830 0 1 {name=l369 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 900 2800 0 1 {name=l370 sig_type=std_logic lab=vdd}
T {mixer LO gate, under 30 fF} 920 2845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2800 0 0 {name=Ilo3n W=1 L=0.15 nf=1}
C {devices/lab_pin.sym} 1120 2770 0 1 {name=l371 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 1080 2800 0 0 {name=l372 sig_type=std_logic lab=lo2}
C {devices/lab_pin.sym} 1120 2830 0 1 {name=l373 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 2800 0 1 {name=l374 sig_type=std_logic lab=vss}
T {PRESCALER FEED} -40 3090 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3200 0 0 {name=Ipre1p W=1.68 L=0.15 nf=1}
C {devices/lab_pin.sym} 20 3170 0 1 {name=l375 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l376 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 20 3230 0 1 {name=l377 sig_type=std_logic lab=pre1}
C {devices/lab_pin.sym} 20 3200 0 1 {name=l378 sig_type=std_logic lab=vdd}
T {always runs like Ilo1, wide enough to lift pre1 and its wiring at ff_hot, code 0} 40 3245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 3200 0 0 {name=Ipre1n W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 240 3170 0 1 {name=l379 sig_type=std_logic lab=pre1}
C {devices/lab_pin.sym} 200 3200 0 0 {name=l380 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 240 3230 0 1 {name=l381 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 3200 0 1 {name=l382 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 3200 0 0 {name=Pnand1 W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 900 3170 0 1 {name=l391 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 3200 0 0 {name=l392 sig_type=std_logic lab=pre1}
C {devices/lab_pin.sym} 900 3230 0 1 {name=l393 sig_type=std_logic lab=pre2}
C {devices/lab_pin.sym} 900 3200 0 1 {name=l394 sig_type=std_logic lab=vdd}
T {gates the feed at its second stage, lo_pre low when disabled} 920 3245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 3200 0 0 {name=Pnand2 W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 1120 3170 0 1 {name=l395 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 3200 0 0 {name=l396 sig_type=std_logic lab=div_en}
C {devices/lab_pin.sym} 1120 3230 0 1 {name=l397 sig_type=std_logic lab=pre2}
C {devices/lab_pin.sym} 1120 3200 0 1 {name=l398 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1320 3200 0 0 {name=Nnand1 W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 1340 3170 0 1 {name=l399 sig_type=std_logic lab=pre2}
C {devices/lab_pin.sym} 1300 3200 0 0 {name=l400 sig_type=std_logic lab=pre1}
C {devices/lab_pin.sym} 1340 3230 0 1 {name=l401 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 1340 3200 0 1 {name=l402 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1540 3200 0 0 {name=Nnand2 W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 1560 3170 0 1 {name=l403 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 1520 3200 0 0 {name=l404 sig_type=std_logic lab=div_en}
C {devices/lab_pin.sym} 1560 3230 0 1 {name=l405 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1560 3200 0 1 {name=l406 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 3200 0 0 {name=Ipre3p W=1.68 L=0.15 nf=1}
C {devices/lab_pin.sym} 1780 3170 0 1 {name=l407 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 3200 0 0 {name=l408 sig_type=std_logic lab=pre2}
C {devices/lab_pin.sym} 1780 3230 0 1 {name=l409 sig_type=std_logic lab=lo_pre}
C {devices/lab_pin.sym} 1780 3200 0 1 {name=l410 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1980 3200 0 0 {name=Ipre3n W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 2000 3170 0 1 {name=l411 sig_type=std_logic lab=lo_pre}
C {devices/lab_pin.sym} 1960 3200 0 0 {name=l412 sig_type=std_logic lab=pre2}
C {devices/lab_pin.sym} 2000 3230 0 1 {name=l413 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 3200 0 1 {name=l414 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 660 400 0 0 {name=Rref L=240 model=res_high_po_0p35}
C {devices/lab_pin.sym} 660 370 0 0 {name=l88370 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 430 0 0 {name=l36123 sig_type=std_logic lab=vsense}
C {devices/lab_pin.sym} 640 400 0 0 {name=l21569 sig_type=std_logic lab=vss}
T {240 k carries Vsg of Psense, 2.3 uA} 700 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 400 0 0 {name=Psense W=1.68 L=0.15 nf=1}
C {devices/lab_pin.sym} 900 370 0 0 {name=l29159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 400 0 0 {name=l60322 sig_type=std_logic lab=vsense}
C {devices/lab_pin.sym} 900 430 0 0 {name=l62708 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 900 400 0 0 {name=l98854 sig_type=std_logic lab=vdd}
T {same device as the ring pull-ups} 920 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=Nsense W=2 L=2 nf=1}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l63913 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l61527 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l27954 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l70479 sig_type=std_logic lab=vss}
T {1 uA into Psense} 1140 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 400 0 0 {name=Pfollow W=8 L=0.5 nf=1}
C {devices/lab_pin.sym} 1560 370 0 0 {name=l84794 sig_type=std_logic lab=vsense}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l77341 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1560 430 0 0 {name=l19836 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 1560 400 0 0 {name=l15099 sig_type=std_logic lab=vsense}
T {passes the resistor current to Nref, well tied to its source} 1580 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 400 0 0 {name=Ccomp W=3 L=3 MF=1 model=cap_mim_m3_1}
C {devices/lab_pin.sym} 1760 370 0 0 {name=l58409 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1760 430 0 0 {name=l15861 sig_type=std_logic lab=vss}
T {loop compensation} 1800 445 0 0 0.15 0.15 {}
