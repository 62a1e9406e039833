Bias start-up from a supply ramp
.param ramp=1u

* SUPPLY
vsup vin 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rsup vin vdd 10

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

* Gear integration, because trapezoidal ringing in the load diode's charge current shows as a 3% wobble at ss_cold
.option method=gear

.csparam ramp={ramp}
.csparam tstop={ramp+100u}
.csparam tmax={(ramp+100u)/4000}

.control
save i(vsense) i(vsup)

* OPERATING POINT AT FULL SUPPLY
op
let iop = i(vsense)
let isup = -1e6*i(vsup)
set iop = $&iop
let iref = 1e6*iop
echo "iref_ua = $&iref"
echo "supply_ua = $&isup"

* RAMP
tran $&tmax $&tstop 0 $&tmax

* SETTLING WITHIN 2% OF THE OPERATING POINT
* A core that never comes within 2% stays outside to the last point and reads the whole window.
let iop = $iop
let iout = i(vsense)
let ifinal = iout[length(iout)-1]
let outside = abs(iout - iop) gt 0.02*abs(iop)
let tlast = vecmax(outside*time)
let settle = tlast - ramp
if settle < 0
  let settle = 0
end
let settle = 1e6*settle
echo "settle_us = $&settle"

* LEVEL AGAINST THE OPERATING POINT
let error = 100*abs(ifinal - iop)/abs(iop)
echo "iref_error_pct = $&error"
.endc
.end
