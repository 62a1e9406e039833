* Board model between the antenna port and the chip's rf_in, in lumped parts with stated Q
* prewarp scales every L and C for a fixed-step trapezoidal run; the loss resistors keep their true values.
.subckt frontend ant rf_in vss prewarp=1

* SAW-class resonator, Butterworth-Van Dyke, series in the path (Rm 20 Ohm, Q 2000, fs 403.5 MHz)
rm ant res1 20
lm res1 res2 {15.777u*prewarp}
cm res2 res3 {9.8609f*prewarp}
c0 ant res3 {2p*prewarp}

* Series coil, Q 30 at 403.5 MHz
ls res3 coil1 {lser*prewarp}
rls coil1 coil2 {2*3.14159265*403.5e6*lser/30}

* Shunt capacitor at the board side of the bond wire, Q 200
cs coil2 shunt1 {cshunt*prewarp}
rcs shunt1 vss {1/(2*3.14159265*403.5e6*cshunt*200)}

* Bond wire and pad
lbw coil2 rf_in {0.5n*prewarp}
cpad rf_in vss {100f*prewarp}
.param lser=178n cshunt=0.75p
.ends frontend
