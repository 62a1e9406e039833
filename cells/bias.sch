v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -400 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -700 -360 0 0 {name=p_vss lab=vss}
C {devices/opin.sym} -700 -300 0 0 {name=p_ib_mix lab=ib_mix}
C {devices/opin.sym} -700 -260 0 0 {name=p_ib_if1 lab=ib_if1}
C {devices/opin.sym} -700 -220 0 0 {name=p_ib_if2 lab=ib_if2}
C {devices/opin.sym} -700 -180 0 0 {name=p_ib_if3 lab=ib_if3}
C {devices/opin.sym} -700 -140 0 0 {name=p_ib_if4 lab=ib_if4}
C {devices/opin.sym} -700 -100 0 0 {name=p_ib_det lab=ib_det}
C {devices/opin.sym} -700 -60 0 0 {name=p_ib_slc lab=ib_slc}
C {devices/opin.sym} -700 -20 0 0 {name=p_ib_dco lab=ib_dco}
T {Constant-gm reference after J. D. Griggs, Ultra-Low Power Wake Up Receiver} -700 -520 0 0 0.2 0.2 {}
T {for Medical Implant Communications Service Transceiver, 2012, section 3.2.6} -700 -495 0 0 0.2 0.2 {}
T {mirror units 4/8, strong inversion for matching, long L for output resistance} 0 -330 0 0 0.2 0.2 {}
T {every output its own instance, 1 uA at tt, flat within 0.2% for 0.4 to 0.9 V at the pin} 0 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M3 W=4 L=8 nf=1}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l1 lab=pgate}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=pgate}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {diode} 40 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -200 0 0 {name=M4 W=4 L=8 nf=1}
C {devices/lab_pin.sym} 260 -170 0 0 {name=l5 lab=ngate}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l6 lab=pfeed}
C {devices/lab_pin.sym} 260 -230 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 260 -200 0 0 {name=l8 lab=vdd}
T {feeds M1} 280 -210 0 0 0.2 0.2 {}
C {devices/vsource.sym} 240 -40 0 0 {name=Vloop value=0}
C {devices/lab_pin.sym} 240 -70 0 0 {name=l9 lab=pfeed}
C {devices/lab_pin.sym} 240 -10 0 0 {name=l10 lab=pgate}
T {0 V loop break for the loop bench} 270 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -200 0 0 {name=M5 W=4 L=8 nf=1}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l11 lab=ib_mix}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l12 lab=pgate}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l14 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 -200 0 0 {name=M6 W=4 L=8 nf=1}
C {devices/lab_pin.sym} 740 -170 0 0 {name=l15 lab=ib_if1}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l16 lab=pgate}
C {devices/lab_pin.sym} 740 -230 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 740 -200 0 0 {name=l18 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 -200 0 0 {name=M7 W=4 L=8 nf=1}
C {devices/lab_pin.sym} 980 -170 0 0 {name=l19 lab=ib_if2}
C {devices/lab_pin.sym} 940 -200 0 0 {name=l20 lab=pgate}
C {devices/lab_pin.sym} 980 -230 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l22 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M8 W=4 L=8 nf=1}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l23 lab=ib_if3}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l24 lab=pgate}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l26 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -200 0 0 {name=M9 W=4 L=8 nf=1}
C {devices/lab_pin.sym} 1460 -170 0 0 {name=l27 lab=ib_if4}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l28 lab=pgate}
C {devices/lab_pin.sym} 1460 -230 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1460 -200 0 0 {name=l30 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -200 0 0 {name=M10 W=4 L=8 nf=1}
C {devices/lab_pin.sym} 1700 -170 0 0 {name=l31 lab=ib_det}
C {devices/lab_pin.sym} 1660 -200 0 0 {name=l32 lab=pgate}
C {devices/lab_pin.sym} 1700 -230 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1700 -200 0 0 {name=l34 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -200 0 0 {name=M11 W=4 L=8 nf=1}
C {devices/lab_pin.sym} 1940 -170 0 0 {name=l35 lab=ib_slc}
C {devices/lab_pin.sym} 1900 -200 0 0 {name=l36 lab=pgate}
C {devices/lab_pin.sym} 1940 -230 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1940 -200 0 0 {name=l38 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -200 0 0 {name=M12 W=4 L=8 nf=1}
C {devices/lab_pin.sym} 2180 -170 0 0 {name=l39 lab=ib_dco}
C {devices/lab_pin.sym} 2140 -200 0 0 {name=l40 lab=pgate}
C {devices/lab_pin.sym} 2180 -230 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l42 lab=vdd}
T {unit 8/4, moderate inversion at 1 uA, M2 is K = 8 separate units of M1} 0 60 0 0 0.2 0.2 {}
T {loop gain 1/(1 + ln K) = 0.32 in weak inversion, 0.37 simulated} 0 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 W=8 L=4 nf=1}
C {devices/lab_pin.sym} 20 170 0 0 {name=l43 lab=ngate}
C {devices/lab_pin.sym} -20 200 0 0 {name=l44 lab=ngate}
C {devices/lab_pin.sym} 20 230 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 0 {name=M2a W=8 L=4 nf=1}
C {devices/lab_pin.sym} 260 170 0 0 {name=l47 lab=pgate}
C {devices/lab_pin.sym} 220 200 0 0 {name=l48 lab=ngate}
C {devices/lab_pin.sym} 260 230 0 0 {name=l49 lab=src}
C {devices/lab_pin.sym} 260 200 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=M2b W=8 L=4 nf=1}
C {devices/lab_pin.sym} 500 170 0 0 {name=l51 lab=pgate}
C {devices/lab_pin.sym} 460 200 0 0 {name=l52 lab=ngate}
C {devices/lab_pin.sym} 500 230 0 0 {name=l53 lab=src}
C {devices/lab_pin.sym} 500 200 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=M2c W=8 L=4 nf=1}
C {devices/lab_pin.sym} 740 170 0 0 {name=l55 lab=pgate}
C {devices/lab_pin.sym} 700 200 0 0 {name=l56 lab=ngate}
C {devices/lab_pin.sym} 740 230 0 0 {name=l57 lab=src}
C {devices/lab_pin.sym} 740 200 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=M2d W=8 L=4 nf=1}
C {devices/lab_pin.sym} 980 170 0 0 {name=l59 lab=pgate}
C {devices/lab_pin.sym} 940 200 0 0 {name=l60 lab=ngate}
C {devices/lab_pin.sym} 980 230 0 0 {name=l61 lab=src}
C {devices/lab_pin.sym} 980 200 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M2e W=8 L=4 nf=1}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l63 lab=pgate}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l64 lab=ngate}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l65 lab=src}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 200 0 0 {name=M2f W=8 L=4 nf=1}
C {devices/lab_pin.sym} 1460 170 0 0 {name=l67 lab=pgate}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l68 lab=ngate}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l69 lab=src}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 200 0 0 {name=M2g W=8 L=4 nf=1}
C {devices/lab_pin.sym} 1700 170 0 0 {name=l71 lab=pgate}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l72 lab=ngate}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l73 lab=src}
C {devices/lab_pin.sym} 1700 200 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 200 0 0 {name=M2h W=8 L=4 nf=1}
C {devices/lab_pin.sym} 1940 170 0 0 {name=l75 lab=pgate}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l76 lab=ngate}
C {devices/lab_pin.sym} 1940 230 0 0 {name=l77 lab=src}
C {devices/lab_pin.sym} 1940 200 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 420 0 0 {name=R1 L=17.7 model=res_high_po_0p35}
C {devices/lab_pin.sym} 240 390 0 0 {name=l79 lab=src}
C {devices/lab_pin.sym} 240 450 0 0 {name=l80 lab=r1}
C {devices/lab_pin.sym} 220 420 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 440 420 0 0 {name=R2 L=17.7 model=res_high_po_0p35}
C {devices/lab_pin.sym} 440 390 0 0 {name=l82 lab=r1}
C {devices/lab_pin.sym} 440 450 0 0 {name=l83 lab=r2}
C {devices/lab_pin.sym} 420 420 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 420 0 0 {name=R3 L=17.7 model=res_high_po_0p35}
C {devices/lab_pin.sym} 640 390 0 0 {name=l85 lab=r2}
C {devices/lab_pin.sym} 640 450 0 0 {name=l86 lab=r3}
C {devices/lab_pin.sym} 620 420 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 420 0 0 {name=R4 L=17.7 model=res_high_po_0p35}
C {devices/lab_pin.sym} 840 390 0 0 {name=l88 lab=r3}
C {devices/lab_pin.sym} 840 450 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 820 420 0 0 {name=l90 lab=vss}
T {4 x 17.7 um, 83 kOhm, sets I = n Ut ln(K) / R} 240 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 420 0 0 {name=C1 W=2.5 L=2.5 model=cap_mim_m3_1}
C {devices/lab_pin.sym} 1300 390 0 0 {name=l91 lab=pgate}
C {devices/lab_pin.sym} 1300 450 0 0 {name=l92 lab=vss}
T {wire-load estimate} 1330 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 420 0 0 {name=C2 W=2.5 L=2.5 model=cap_mim_m3_1}
C {devices/lab_pin.sym} 1540 390 0 0 {name=l93 lab=ngate}
C {devices/lab_pin.sym} 1540 450 0 0 {name=l94 lab=vss}
T {wire-load estimate} 1570 410 0 0 0.2 0.2 {}
T {start-up holds kick high while ngate is low and lets it fall once the core runs} -700 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 700 0 0 {name=M13 W=0.42 L=16 nf=1}
C {devices/lab_pin.sym} -680 730 0 0 {name=l95 lab=kick}
C {devices/lab_pin.sym} -720 700 0 0 {name=l96 lab=ngate}
C {devices/lab_pin.sym} -680 670 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} -680 700 0 0 {name=l98 lab=vdd}
T {weak pull-up, about 0.1 uA} -660 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 900 0 0 {name=M14 W=16 L=4 nf=1}
C {devices/lab_pin.sym} -680 870 0 0 {name=l99 lab=kick}
C {devices/lab_pin.sym} -720 900 0 0 {name=l100 lab=ngate}
C {devices/lab_pin.sym} -680 930 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} -680 900 0 0 {name=l102 lab=vss}
T {twice M1, outpulls M13} -660 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 800 0 0 {name=M15 W=0.42 L=1 nf=1}
C {devices/lab_pin.sym} -280 770 0 0 {name=l103 lab=pgate}
C {devices/lab_pin.sym} -320 800 0 0 {name=l104 lab=kick}
C {devices/lab_pin.sym} -280 830 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} -280 800 0 0 {name=l106 lab=vss}
T {pulls pgate down} -260 790 0 0 0.2 0.2 {}
