IF chain, envelope detector and slicer from a mixer-like source
.include "$ROOT/spice/ifchain.spice"

* TIMING
* Settle is released at 1 us, and the logic raises cal_done 64 cycles of lo_div8 (1.28 us) later.
* A -50 dBm burst runs from 5 to 9 us, and two -20 dBm bursts run from 13 to 17 us and from 22 to 26 us, the
* second with the mixer's mean shift. Every burst has 100 ns ramps.
.csparam release=1u cal_done=2.28u
.csparam weak_on=5u weak_off=9u strong_on=13u strong_off=17u shift_on=22u shift_off=26u window=5u
.param release=1u weak_on=5u weak_off=9u strong_on=13u strong_off=17u shift_on=22u shift_off=26u

* MIXER OUTPUT AT -20 DBM
* A short run of the mixer cell at tt with 200 mV at the gate (-20 dBm and 10 dB from EMF to gate) gave 0.65 V
* peak at 2.5 MHz and pulled its mean output down by 0.44 V, because M1 rectifies the carrier. The LO leaves
* 11 mV (tt) to 17 mV (ss_cold) at 401 MHz on the mixer output, which the replica side does not carry.
.param strong=0.65 shift=-0.44 ripple=17m

* SUPPLIES AND BIAS
* Each block has its own zero-volt source, and so has each bias line, so that a block's current can be read
* with its reference current. The bias cell's mixer and DCO lines end in diodes like theirs.
vdd vdd 0 {vdd}
vchain vdd vdd_chain 0
vdet vdd vdd_det 0
vslice vdd vdd_slice 0
vbias vdd vdd_bias 0
xbias vdd_bias 0 ib_mix line1 line2 line3 line4 line5 line6 ib_dco bias
vline1 line1 ib1 0
vline2 line2 ib2 0
vline3 line3 ib3 0
vline4 line4 ib4 0
vline5 line5 ib5 0
vline6 line6 ib6 0
xmix_diode ib_mix ib_mix 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdco_diode ib_dco ib_dco 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* MIXER STAND-IN
* The mean output rises by 0.3 V at 0.1 us, as the mixer's does when the LO starts during calibration.
* vac carries the AC stimulus, and iripple puts the LO ripple across the mixer's own 1.3 pF.
bweak weak_ramp 0 v = min(max((time - weak_on) / 100n, 0), 1) * min(max((weak_off - time) / 100n, 0), 1)
bstrong strong_ramp 0 v = min(max((time - strong_on) / 100n, 0), 1) * min(max((strong_off - time) / 100n, 0), 1)
bshift shift_ramp 0 v = min(max((time - shift_on) / 100n, 0), 1) * min(max((shift_off - time) / 100n, 0), 1)
bmean mean 0 v = {vdd - 0.6} + 0.3 * min(max((time - 100n) / 10n, 0), 1) + shift * v(shift_ramp)
bif emf mean v = (30m * v(weak_ramp) + strong * (v(strong_ramp) + v(shift_ramp))) * sin(6.283185307 * 2.5meg * time)
vac emf2 emf dc 0 ac 1
rsrc emf2 in 12k
csrc in 0 1.3p
iripple 0 in sin(0 {ripple * 6.283185307 * 401meg * 1.3p} 401meg)
vref emfref 0 {vdd-0.3}
rref emfref inref 12k
cref inref 0 1.3p

* SETTLE
* Held low for the AC operating point, high until the release in the transient.
vsettle settle_drive 0 dc 0 pwl(0 {vdd} {release} {vdd} {release + 2n} 0)
rsettle settle_drive settle 2k

* DEVICE UNDER TEST
xchain vdd_chain 0 in inref ifp ifn settle ib1 ib2 ib3 ib4 ifchain
xdet vdd_det 0 ifp ifn env envref ib5 envdet
xslice vdd_slice 0 env envref wake ib6 slicer

.control
save v(vdd) v(in) v(ifp) v(ifn) v(env) v(envref) v(wake) v(xslice.thr) i(vchain) i(vdet) i(vslice)
+ i(vline1) i(vline2) i(vline3) i(vline4) i(vline5) i(vline6)

* AC GAIN
op
ac dec 50 50k 50meg
let gain = db((v(ifp) - v(ifn)) / v(in))
meas ac g15 find gain at=1.5meg
meas ac g25 find gain at=2.5meg
meas ac g35 find gain at=3.5meg
let gpeak = vecmax(gain)
let gedge = gpeak - 3
meas ac fhp when gain=gedge rise=1
meas ac flp when gain=gedge fall=last
echo "gain_db_1p5 = $&g15"
echo "gain_db_2p5 = $&g25"
echo "gain_db_3p5 = $&g35"
let f_hp_mhz = fhp / 1e6
let f_lp_mhz = flp / 1e6
echo "f_hp_mhz = $&f_hp_mhz"
echo "f_lp_mhz = $&f_lp_mhz"

* TRANSIENT
* The 0.125 ns ceiling resolves the LO ripple, 20 points a cycle.
let t_stop = shift_off + window
tran 0.125n $&t_stop 0 0.125n
let vhalf = mean(v(vdd)) / 2
let high = v(wake) gt vhalf
let points = length(time)
let flips = abs(high[1,points-1] - high[0,points-2])

let chain_supply = i(vchain) + i(vline1) + i(vline2) + i(vline3) + i(vline4)
let det_supply = i(vdet) + i(vline5)
let slice_supply = i(vslice) + i(vline6)
meas tran ichain avg chain_supply from=3u to=5u
meas tran idet avg det_supply from=3u to=5u
meas tran islice avg slice_supply from=3u to=5u
let i_chain_ua = ichain * 1e6
let i_envdet_ua = idet * 1e6
let i_slicer_ua = islice * 1e6
echo "i_chain_ua = $&i_chain_ua"
echo "i_envdet_ua = $&i_envdet_ua"
echo "i_slicer_ua = $&i_slicer_ua"

* SETTLE RELEASE
* From cal_done to the burst, wake must be low and still. Being high at cal_done counts as an edge.
let quiet = (time ge cal_done) * (time lt weak_on)
let quiet_edges = mean(flips * quiet[1,points-1]) * (points - 1) + vecmax(high * (time ge cal_done) * (time lt cal_done + 1n))
echo "quiet_edges = $&quiet_edges"
let margin = v(xslice.thr) - v(env)
let quiet_margin_mv = 1e3 * vecmin(margin * quiet + 10 * (1 - quiet))
echo "quiet_margin_mv = $&quiet_margin_mv"
let after_release = (time gt release) * (time lt weak_on)
let settle_fall_us = 1e6 * (vecmax(time * high * after_release) - release)
let settle_fall_us = abs(settle_fall_us * (settle_fall_us gt 0))
echo "settle_fall_us = $&settle_fall_us"

* BURST AT -50 DBM
meas tran trise when v(wake)=vhalf rise=1 from=$&weak_on
let wake_delay_us = (trise - weak_on) * 1e6
echo "wake_delay_us = $&wake_delay_us"
let t_quiet = weak_on - 0.5u
let t_burst = weak_off - 1u
meas tran envquiet avg v(env) from=$&t_quiet to=$&weak_on
meas tran envburst avg v(env) from=$&t_burst to=$&weak_off
let env_step = envburst - envquiet
let env_step_mv = env_step * 1e3
echo "env_step_mv = $&env_step_mv"
let upper = envquiet + 0.8 * env_step
let lower = envquiet + 0.3 * env_step
meas tran tupper when v(env)=upper fall=1 from=$&weak_off
meas tran tlower when v(env)=lower fall=1 from=$&weak_off
let env_fall_v_per_us = 0.5 * env_step / (tlower - tupper) / 1e6
echo "env_fall_v_per_us = $&env_fall_v_per_us"

* BURSTS AT -20 DBM
* Each window runs half a bit at 100 kb/s past the burst's end, to where a following 0 bit is sampled, so a
* slicer that falls within 2 us is then seen low and still for 3 us. Still high at the window's end reads
* as the whole window. The chain has left saturation once its output stays within 50 mV of its level before
* the burst, where its envelope is under the slicing offset.
let t_before = strong_on - 1u
let vout = v(ifp) - v(ifn)
meas tran vbefore avg vout from=$&t_before to=$&strong_on
let vdiff = abs(vout - vbefore)
let strong_after = (time gt strong_off) * (time lt strong_off + window)
let recovery_us = 1e6 * (vecmax(time * high * strong_after) - strong_off)
let recovery_us = abs(recovery_us * (recovery_us gt 0))
echo "recovery_us = $&recovery_us"
let if_settle_us = 1e6 * (vecmax(time * (vdiff gt 0.05) * strong_after) - strong_off)
let if_settle_us = abs(if_settle_us * (if_settle_us gt 0))
echo "if_settle_us = $&if_settle_us"
let shift_after = time gt shift_off
let recovery_shift_us = 1e6 * (vecmax(time * high * shift_after) - shift_off)
let recovery_shift_us = abs(recovery_shift_us * (recovery_shift_us gt 0))
echo "recovery_shift_us = $&recovery_shift_us"
let if_settle_shift_us = 1e6 * (vecmax(time * (vdiff gt 0.05) * shift_after) - shift_off)
let if_settle_shift_us = abs(if_settle_shift_us * (if_settle_shift_us gt 0))
echo "if_settle_shift_us = $&if_settle_shift_us"
.endc
.end
