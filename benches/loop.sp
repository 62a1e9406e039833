Bias positive-feedback loop gain, Middlebrook double injection
* The loop is broken at the gate of M4 by the cell's 0 V source Vloop (+ at pfeed, - at pgate).
* Voltage injection alone reads about 0.1 above 10 MHz, where the gate capacitances of pfeed and pgate
* form a divider, so a second run injects current at pfeed and the two are combined.

vdd vdd 0 {vdd}

* BIAS WITH BLOCK LOADS
xbias vdd 0 ib_mix ib_if1 ib_if2 ib_if3 ib_if4 ib_det ib_slc ib_dco bias
vsense ib_if1 ib_if1_load 0
xload1 ib_mix 0 diode_load
xload2 ib_if1_load 0 diode_load
xload3 ib_if2 0 diode_load
xload4 ib_if3 0 diode_load
xload5 ib_if4 0 diode_load
xload6 ib_det 0 diode_load
xload7 ib_slc 0 diode_load
xload8 ib_dco 0 diode_load

.subckt diode_load in vss
xdiode in in vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends

* CURRENT INJECTION
iinj 0 xbias.pfeed dc 0 ac 0

.control
save i(vsense) xbias.pgate xbias.pfeed v.xbias.vloop#branch
op
let iref = 1e6*i(vsense)
echo "iref_ua = $&iref"

* voltage injection, Tv = -v(pgate)/v(pfeed)
alter @v.xbias.vloop[acmag] = 1
ac dec 20 1 1g
let tv = -v(xbias.pgate)/v(xbias.pfeed)

* current injection, Ti = -iy/ix with ix into M4's gate and iy out of pgate
alter @v.xbias.vloop[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1 1g
let iy = -v.xbias.vloop#branch
let ix = 1 + iy
let ti = -iy/ix

let tv = ac1.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let gain = mag(t)
let loop_gain = vecmax(gain)
let dc_gain = gain[0]
echo "loop_gain = $&loop_gain"
echo "loop_gain_dc = $&dc_gain"
.endc
.end
