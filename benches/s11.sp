* s11: input match at 403.5 MHz with the LO gate held high and low
vdd vdd 0 {vdd}
vs src 0 dc 0 ac 1
rs src ant 50
xboard ant rf_in 0 frontend
xmix vdd 0 rf_in lo ifo ifref ib mixer
vlo lo 0 {vdd*lo_high}
xbias vdd 0 ib ib_if1 ib_if2 ib_if3 ib_if4 ib_det ib_slc ib_dco bias
.param lo_high=1
.include $ROOT/board/frontend.spice

.control
save v(ant) v(rf_in)
alterparam lo_high = 0
reset
ac lin 1 403.5e6 403.5e6
let s11_off = db(2*v(ant)-1)
let gain_off = db(v(rf_in))
alterparam lo_high = 1
reset
ac lin 1 403.5e6 403.5e6
let s11_on = db(2*v(ant)-1)
let gain_on = db(v(rf_in))
let s11_worst = real(s11_on)
if real(ac1.s11_off) > real(s11_on)
  let s11_worst = real(ac1.s11_off)
end
echo "s11_db = $&s11_worst"
echo "s11_lo_high_db = $&s11_on"
echo "s11_lo_low_db = $&ac1.s11_off"
echo "gate_gain_high_db = $&gain_on"
echo "gate_gain_low_db = $&ac1.gain_off"
.endc
.end
