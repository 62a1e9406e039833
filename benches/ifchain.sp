IF chain, envelope detector and slicer from a mixer-like source
.include "$ROOT/spice/ifchain.spice"

* SUPPLIES
* Each block has its own zero-volt source so that its current can be read.
vdd vdd 0 {vdd}
vchain vdd vdd_chain 0
vdet vdd vdd_det 0
vslice vdd vdd_slice 0
ib1 vdd_chain ib1 1u
ib2 vdd_chain ib2 1u
ib3 vdd_chain ib3 1u
ib4 vdd_chain ib4 1u
ib5 vdd_det ib5 1u
ib6 vdd_slice ib6 1u

* MIXER STAND-IN
* The burst runs from 3 us to 7 us with 100 ns amplitude ramps, and vac carries the AC stimulus.
bemf emf 0 v = {vdd - 0.3} + 30m * sin(6.283185307 * 2.5meg * (time - 3u)) * min(max((time - 3u) / 100n, 0), 1) * min(max((7u - time) / 100n, 0), 1)
vac emf2 emf dc 0 ac 1
rsrc emf2 in 12k
csrc in 0 1.3p
vref emfref 0 {vdd-0.3}
rref emfref inref 12k
cref inref 0 1.3p

* SETTLE
* Held low for the AC operating point, high for the first microsecond of the transient.
vsettle settle_drive 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rsettle settle_drive settle 2k

* DEVICE UNDER TEST
xchain vdd_chain 0 in inref ifp ifn settle ib1 ib2 ib3 ib4 ifchain
xdet vdd_det 0 ifp ifn env envref ib5 envdet
xslice vdd_slice 0 env envref wake ib6 slicer

.control
save v(vdd) v(in) v(ifp) v(ifn) v(env) v(envref) v(wake) v(xslice.thr) i(vchain) i(vdet) i(vslice)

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

* SETTLE RELEASE AND BURST
tran 4n 8.6u 0 10n
let vhalf = mean(v(vdd)) / 2
meas tran ichain avg i(vchain) from=2u to=3u
meas tran idet avg i(vdet) from=2u to=3u
meas tran islice avg i(vslice) from=2u to=3u
let i_chain_ua = ichain * 1e6
let i_envdet_ua = idet * 1e6
let i_slicer_ua = islice * 1e6
echo "i_chain_ua = $&i_chain_ua"
echo "i_envdet_ua = $&i_envdet_ua"
echo "i_slicer_ua = $&i_slicer_ua"

* edges of wake before the burst, counted over every time step
let high = v(wake) gt vhalf
let early = time lt 3u
let points = length(time)
let flips = abs(high[1,points-1] - high[0,points-2]) * early[1,points-1]
let quiet_edges = mean(flips) * (points - 1)
echo "quiet_edges = $&quiet_edges"
let margin = v(xslice.thr) - v(env)
meas tran qmargin min margin from=1u to=3u
let quiet_margin_mv = qmargin * 1e3
echo "quiet_margin_mv = $&quiet_margin_mv"

meas tran trise when v(wake)=vhalf rise=1 from=3u
let wake_delay_us = (trise - 3u) * 1e6
echo "wake_delay_us = $&wake_delay_us"

meas tran envquiet avg v(env) from=2.5u to=3u
meas tran envburst avg v(env) from=6u to=7u
let env_step = envburst - envquiet
let env_step_mv = env_step * 1e3
echo "env_step_mv = $&env_step_mv"
let upper = envquiet + 0.8 * env_step
let lower = envquiet + 0.3 * env_step
meas tran tupper when v(env)=upper fall=1 from=7u
meas tran tlower when v(env)=lower fall=1 from=7u
let env_fall_v_per_us = 0.5 * env_step / (tlower - tupper) / 1e6
echo "env_fall_v_per_us = $&env_fall_v_per_us"
.endc
.end
