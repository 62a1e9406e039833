# Design notes

Each design failure met while building Codawake, with its cause and its fix.

## Front end and mixer

- **Mixer bias current 70% high.** The first M1 (W = 20 um) drew 84 uA with the LO high instead of 50 uA. The 0.42 um bias diode has a higher threshold than M1's wide fingers (narrow-width effect), so the mirror ratio is not the width ratio. M1 is now 12 um in four fingers and draws 54 uA at tt, and the replica M3 is half of it.
- **L-section designed for the wrong source resistance.** The first coil and shunt capacitor were computed for 70 Ohm (source plus resonator) stepped up to 3 kOhm, which gave S11 of -4 to -9 dB. The resonator and the coil loss sit in series with the transformed gate resistance, so the match is a compromise between S11 and gate voltage. An AC sweep of both parts at tt chose 178 nH and 0.75 pF, which give S11 of -9.7 to -11 dB over the corners with 9.6 to 10.2 dB from EMF to gate.
- **A tap on the quiet reference could not follow the mean shift.** With M3's gate taken from `rf` through 150 to 600 fF (and 10 kOhm from vb), ifref fell by 54 to 97 mV at -20 dBm at tt while ifo fell by 0.54 V, and with M3's gate fully on `rf` it fell by 0.12 V against 0.53 V (the mixer bench's drive). The earlier trial's +0.12 V was this same quarter of the shift, not an over-cancellation. M3 carries 7 uA in moderate inversion, and a device at that inversion level rectifies about 1.6 times its own quiet current at a 190 mV swing, so no tap of it reaches the 34 uA that M1 adds to its mean. Small rectifiers at low current on `rf` (W = 1 or 2, L = 1) gave the same ratio. A rectifier of M1's own kind was tried next and not kept: M6, three of M1's 3 um fingers (W = 9, L = 0.3, nf = 3) with its gate on `rf` and its drain on M3's cascode node, always on. It carries about 11 uA, so ifref's quiet level falls by 0.17 to 0.18 V to near ifo's, while ifo and M1 keep their operating point. The mean of ifo minus ifref then moves by -0.4 to -1.1 mV at -50 dBm, -3.0 to -3.6 mV at -35 dBm and -33 (tt), +118 (ss_cold) and -77 mV (ff_hot) at -20 dBm, against -2.5 to -4.3, -19 to -33 and -503 to -589 mV without it, and the recovery bench's slicer falls 2.38, 3.33 and 1.89 us after a -20 dBm burst with no edge after the fall, against 4.21, 5.57 and 2.90 us with two more rises (detector and slicer of commit 568a39f in both). Its 2.7 um2 of gate at `rf` moves S11 to -9.36 (tt), -9.80 (ss_cold) and -8.80 dB (ff_hot). M6 is not chopped, so its channel and flicker noise reach the IF at full power, and it became the largest single source at the detector's input: 29.1 mV rms at tt against 24.4 mV. With the detector and slicer that meet the false-wake budget (next section), the model then counted 159, 380 and 35 false wakes an hour at tt, ss_cold and ff_hot at the threshold's low 3-sigma end, against 0.02, 0.02 and 0.005 without M6, because the detector's output noise rose from 0.71 to 1.04 mV rms at tt. M6 also over-cancels at ss_cold and under-cancels at ff_hot, because M1's mean current depends on the LO switch and its edges, which M6 lacks. A rectifier behind a switch of M2's kind, driven by the LO, would keep a quarter of its noise power at the IF, as M1 does, and follow M1's mean over the corners; that is the next attempt.
- **Gate bias drift in the mixer bench.** The first mixer bench fed the carrier through a 10 pF DC block, which with CB and RB gave the gate bias a 6.5 us time constant, while M1's gate leakage changed with the LO and the carrier. vb crept up by 0.4 mV/us, and the first quiet window read a -5 mV shift at -50 dBm. The DC block is now 0.85 pF (the board's shunt capacitor and pad), and each level is read against a 1 mV segment just before it.

## Bias

- **Start-up lock at ss_cold.** The start-up pull-down first shorted pgate to ngate, and with the weak pull-up at L = 16 the core settled at 73 nA. The pull-down now takes pgate to vss, and the kick device was doubled to 16/4.
- **False settling reading.** Trapezoidal ringing in the load diode's charge current gave a 1.5% wobble that read as 11 us of settling after a 1 us ramp. The startup bench integrates with Gear.
- **Loop gain read high by single injection.** Above 10 MHz, voltage injection alone gave |T| of about 0.11 from the divider of gate capacitances on both sides of the break. The loop bench uses Middlebrook's double injection, which leaves the low-frequency 0.365 unchanged.
- **Model bin with negative Pclm.** A pfet of 0.42/20 falls into a bin that is fatal at ss without ng_nomodcheck. The start-up pull-up is 0.42/16.
- **A dead core read as settled.** The start-up bench measured settling against the current at the end of the ramp run, so a core that never started read 0 us and met `bias_startup`. It now measures against the operating point's current at full supply, and a core that never comes within 2% stays outside to the last point and reads the whole 100 us window. The planted start-up fault now fails `bias_startup` as well as `bias_level`.
- **Output mismatch.** The first sizing (N 4/2, P 2/4) gave 4.5% sigma on each output. N 8/4 and P 4/8 give 2.4%.

## IF chain, detector and slicer

- **Comparator tail collapsed at ss_cold.** A pfet_01v8 input pair needs 1.0 to 1.14 V of source-gate voltage at 0.5 uA, which left 8 mV across the PMOS tail. The pair is now pfet_01v8_lvt with its body tied to the tail.
- **Comparator offset of 4.3 mV rms.** Most of it came from a 20 um2 low-threshold pair and a W = 2, L = 4 mirror. The pair is now W = 16, L = 5 and the mirror and gain devices W = 1, L = 20, which gives 1.7 mV rms at the cost of 0.5 us of wake delay.
- **Threshold current 40% off.** Mirror devices of W = 0.5 um carry a narrow-width threshold shift. Every mirror unit is now 1 um wide or more, and an equal NMOS sink at `envref` returns the threshold current so that the replica is not pulled.
- **Detector fall of 0.07 V/us at ss_cold.** An abrupt end of the test burst left a decaying offset in the high-pass sections. The bench now shapes the burst with 100 ns ramps, as the wake bench does, and C_f is 6.5 pF.
- **Chain gain of 37.3 dB instead of 40 dB.** The combined models that signoff loads give less gm/Id than the kit's other ngspice models. The loads went up to 108 kOhm (split stages) and 118 kOhm (plain stages).
- **Offsets saturate the chain while the Cz switches are closed.** With every Cz shorted the first two stages' offsets see the full DC gain, and each Cz restarts from 0 V at release. Larger pairs (W = 8, L = 1 split, W = 4, L = 2 plain) and a replica fed through 1 MOhm and 0.4 pF, so that `envref` follows the same DC difference as `env`, keep 16 mV of margin in eight mismatch samples of the chain alone.
- **Coupling switches rectified a strong burst.** The settle switches across the coupling resistors were single pfets with their wells at vdd. A -20 dBm burst swings the first pair's gates 0.65 V past vdd, so the drain-well junctions conducted on every peak and charged the coupling capacitors by -45 mV at tt. Each switch is now two W = 4 pfets in series with both wells on their middle node, and a small pfet ties the vdd-side gate to that node while `settle` is low, so that neither junction nor channel conducts within the swing of a -20 dBm burst (the coupling's mean moved by 2 mV at tt and ff_hot).
- **No recovery from a -20 dBm burst.** Besides the rectification above, every split stage's Cz ripples by about I_half/(4 f Cz) while its pair is overdriven, and the last half cycle leaves that much on Cz1. Stage 1's kick then drives stage 2 into limiting for about 0.4 us, which charges Cz3 by 70 to 80 mV, and that error decays through two stages of gain. With the old 11.5 pF Cz, the 0.25 MHz coupling and a 1 uA comparator tail the slicer fell 3.3 to 4.5 us after the burst, and the output took 4.4 to 5.0 us to come within 50 mV of its resting level. A slower coupling (980 kOhm, 60 kHz), so that its own residue reaches the first pair as a slow drift that stage 1's high-pass removes, Cz of 7.7 pF and a 3 uA comparator tail bring the output within 50 mV of its resting level 1.9 (ff_hot) to 2.6 us (ss_cold) after the burst, and the slicer falls 1.8 to 2.9 us after it. A larger Cz was slower (less ripple, slower decay), a smaller one broke the high-pass limit at ff_hot (next note), and giving stage 1 and stage 3 different Cz changed little. The remaining time is set by the ratio of the high-pass corner to the IF, so shorter recovery at ss_cold needs a lower chain gain or a reset of Cz at the burst's end.
- **Ideal reference currents hid the corner spread.** The chain bench fed each block 1 uA from ideal sources, which gave the chain 33 dB at ff_hot and 47 dB at ss_cold, a high-pass corner that hardly moved, and a detector fall of 0.083 V/us after a 1.5 MHz burst at ss_cold. Fed from the bias cell, as in the receiver, the gain stays within 40.1 to 40.9 dB, but the currents follow the constant-gm reference, so the cascade's high-pass follows 1/RC from 0.49 MHz (ss_cold) to 0.76 MHz (ff_hot) with Cz of 7.7 pF, and the 1.5 MHz detector fall is 0.12 V/us. Cz of 6.3 pF, chosen with the ideal sources, put ff_hot at 0.91 MHz. The bench now takes its references from the bias cell, and Cz is set by ff_hot's high-pass, so ss_cold recovers slowest.
- **The mixer's mean shift defeats any high-pass.** A short run of the mixer cell with 200 mV at the gate (-20 dBm) gave 0.65 V peak at the IF and pulled the mean of `ifo` down by 0.44 V (0.32 V at ss_cold, 0.35 V at ff_hot), while `ifref` stays put. The chain sees this as a differential step at both edges of the burst, and no high-pass at or below 0.8 MHz removes a 0.44 V step to well under 1 mV within 2 us. With the shift the slicer falls 2.8 us after the burst at ff_hot and 4.7 us at ss_cold, and is still high 5 us after it at tt. Not fixed in the chain. Driving the replica M3's gate from `rf` instead of `vb` moved the difference by +0.12 V instead of -0.44 V in the same run, so a partly driven replica can cancel the shift in the mixer.
- **Wake still high after the settle release at ss_cold.** The Cz switches sat at the tail level, 0.64 to 0.82 V at ss_cold, where both of their devices have little gate drive, so they shorted Cz through about 50 kOhm (judging by the 0.5 us decay of the charge on Cz). The 0.3 V step at the mixer output when the LO starts left charge on Cz that took about a microsecond to leave, and with Cz shorted the chain ran at full DC gain and saturated. After the release `wake` stayed high for another 1.46 us, and the chain bench counted two edges from `cal_done` at ss_cold as the receiver did, once its stand-in stepped its mean at 0.1 us as the mixer does and its references came from the bias cell. The LO ripple at 401 MHz (17 mV at ss_cold from the mixer alone) made no difference. Each split stage now shorts its own outputs while `settle` is high, with a pfet between two nodes near vdd, so Cz stays free and settles behind the short to its pair's input offset, and the release leaves only switch charge. Shorting the split stages' inputs was tried first, but those pfets conducted on -20 dBm peaks, which charged the coupling by -0.18 V at ff_hot instead of -0.08 V. `wake` no longer rises after the release at any corner or in eight mismatch samples.
- **LO start left 2 mV on Cz1 at ss_cold.** With W = 1 coupling switches part of the 0.3 V step at the mixer output reached the first pair and had not decayed by the release, which cut the quiet margin at ss_cold from 21 to 15 mV (with ideal references). The switches are now W = 4.
- **Recovery with the mixer in the path.** The recovery bench (mixer, chain, detector and slicer from the bias cell, an LO source like the drawn buffer, 10 us bursts at -50, -35 and -20 dBm each followed by a 10 us zero bit) had the slicer fall 4.21 (tt), 5.57 (ss_cold) and 2.90 us (ff_hot) after a -20 dBm burst and rise twice more in the zero bit, and fall 2.07 and 2.99 us after a -35 dBm burst at tt and ss_cold, from the mixer's mean shift (detector and slicer of commit 568a39f). After a -20 dBm burst the envelope falls for 0.75 us, rises again for about a microsecond as the Cz charge of the overdriven split stages comes through, and comes back to the threshold 2 (tt) to 3 us (ss_cold) after the burst, to which the comparator adds about half a microsecond. At the band's low edge (1.5 MHz IF, bench `recovery_low`) the falls after -35 dBm grow by 0.2 to 0.44 us. Not fixed; the mean shift is the larger part.
- **Threshold followed the bias reference.** The threshold current came from the constant-gm line, which carries n U_T ln K / R, through R1 of the same poly, so I R1 rose with temperature, and the slicer's mirrors added to the spread: 16.8 mV at ss_cold, 23.4 mV at tt and 31.6 mV at ff_hot, while the detector's output noise is nearly the same at every corner (0.54 to 0.58 mV rms). With 3.6 to 3.9 mV of offset sigma the low 3-sigma end at ss_cold was 6.1 mV, and the model counted 2.9e6 false wakes an hour there and 95 at tt (commit 568a39f). The threshold current is now the sum of two shares. A CTAT share is V_GS of a wide low-Vt nfet in weak inversion (M15), copied by a follower (M17, with M16 as its level shift) onto R2 of the same poly as R1. A PTAT share is mirrored from the bias line (M6). Both meet in the diode M18, which feeds R1 (M19) and the return at envref (M20 to M22). The ratio of the shares was set from the threshold at the three corners, which is now 26.1, 25.7 and 25.8 mV at ss_cold, tt and ff_hot. With the offsets below, the model counts 0.02, 0.02 and 0.005 false wakes an hour at tt, ss_cold and ff_hot with the threshold at its low 3-sigma end (commit 739e552).
- **Offset sigma of 3.8 mV from four equal shares.** We measured each group's share of the 32 copies at tt by taking its mismatch out (mult = 1e6 on its instances, which in the kit's models scales only the mismatch term) and comparing the sigma with the whole draw's. The detector's followers and replica gave 1.7 mV, its sinks M6 and M7 (W = 3, L = 2, moderate inversion) 2.0 mV, because a current mismatch between them moves env against envref through the followers' exponential law, the slicer's pair 2.0 mV and its load 0.7 mV, the threshold mirrors 2.2 mV, and the chain and bias together 0.4 mV. The pair is now W = 40, L = 8 (320 um2, since pfet_01v8_lvt has an A_VT of about 11 mV um), the sinks are L = 12 in strong inversion, the followers W = 6, and every threshold mirror is L = 8 or longer. That gave 1.33 mV at tt. With every other group's mismatch taken out, each group alone then gave (32 copies at tt, the chain and bias's 0.28 mV included): threshold mirrors and stack 0.98 mV, followers and replica 0.87 mV, pair 0.86 mV, load 0.45 mV and sinks 0.40 mV. Of the threshold's share, 0.88 mV was the low-Vt pfet mirror M18 to M20 (the rest of the group gave 0.43 mV with it taken out). It keeps its low threshold, which leaves M17 and M6 their drain voltage at ss_cold, and was degenerated by 0.17 V instead (R3 to R5, 180 um each), which still leaves M17 0.21 V at ss_cold. The model's 32 copies now give 1.22, 1.23 and 1.19 mV at tt, ss_cold and ff_hot.
- **Large pair slowed the slicer's fall.** With the 320 um2 pair and a 3 uA tail the slicer fell 2.18 us after a strong 1 at tt (model bench, commit ab4516c), against 2.15 us before, and the model's recovery run alone gave 2.14 us with the old W = 16, L = 5 pair and the new threshold. A 4 uA tail brings it to 2.12 us.
- **Larger followers slowed the recovery.** Followers of W = 12 (24 um2) gave 1.22 mV of offset sigma at tt, but the slicer fell 2.16 us after a strong 1 at tt and 2.21 us at ss_cold, against 2.12 and 2.10 us with W = 3, most likely because the replica's gates sit behind the 1 MOhm filter. W = 6 gives 1.31 mV and 2.14 and 2.16 us.
- **Followers in deeper weak inversion raised the detector's gain and noise.** At W = 6 the detector's gain for a tone (b a^2 / 4) rose from 0.89 to 1.08 per volt at tt and its output noise from 0.56 to 0.71 mV rms, with a tail e-fold of 0.76 mV instead of 0.59 mV. With the threshold near 25 mV the false wakes at ss_cold rose from 0.002 to 0.23 an hour (commit 6b7288c), inside the budget but with little margin, so R1 went from L = 26 to 27.5 um and the threshold to 26 mV.
- **Recovery at ff_hot is slower with the lower threshold.** The threshold at ff_hot fell from 31.6 to 25.8 mV, so the detector's fall after a strong 1 takes longer to cross it, and the slicer falls 1.84 us after the burst instead of 1.73 us. The slowest corner is now tt at 2.12 us, against ss_cold at 2.54 us before.
- **Wake high at cal_done in two of eight samples at ss_cold.** The wake bench's eight mismatch samples at ss_cold (`signoff sim signoff/codawake.toml wake --corner ss_cold --samples 8`, commit 739e552) woke in every sample, but in samples 2 and 6 `wake` was still high at `cal_done` and fell 0.12 and 0.10 us later, which counts two quiet edges, although env already lay 27.5 and 22.4 mV below the threshold. The same run on commit 568a39f fails in the same two samples, with `wake` falling 0.21 and 0.18 us after `cal_done`, and in sample 8 as well, with margins of 11.9 to 22.8 mV, so the cause is the chain's and the comparator's recovery from the settle release, not the threshold, and the new threshold only shortens it. Not fixed here. The quiet margins are 20.1 to 28.2 mV in the eight samples and 20.0 mV at the nominal ss_cold (11.5 mV before), and all eight samples at tt pass quiet with 23.4 to 29.9 mV.

## DCO and prescaler

- **PMOS DAC legs far from binary.** A W = 1, L = 1 pfet leg in weak inversion carried 3.5 units instead of 1 (narrow-width effect). The legs are NMOS at L = 1, within 1% for W of 1 um or more, and bits 3 to 5 are trimmed about 4.5% narrower for the model's bin step near 5 um.
- **Coarse code changes settled in 25 ns.** Switched leg drains kicked the DAC gate node. Each leg now steers its current either into the ring's diode or into vdd, so the legs never turn off.
- **Fine MSB 1.5 LSB light.** One minimum driver could not ground the largest unit. The second driver inverter of each bit scales with the bit weight.
- **Timestep too small at slot boundaries.** Code edges fell exactly on the time grid. The sweep deck sets minbreak to 1e-14.
- **Ring stopped at ff_hot for codes 0 to 35, and ss_cold ran at half the typical frequency.** With both sides starved, the L = 0.15 switches had too little gain at ff and 85 C once both starving devices balanced, and the PMOS starving diode left no headroom at 1.6 V and -20 C. The ring is now starved on the NMOS side only, with unstarved pull-ups.
- **Hole between coarse codes at ff_hot.** Near the bottom of the range one coarse code moved the LO by 20 to 26 MHz at ff_hot, more than the fine range. The base leg went up to 17 units and the ring current down, so that 400 MHz at ff_hot sits higher on the DAC, and the fine bank was scaled up by 1.6 with its division kept, for a fine range of about 1.4 coarse steps there.
- **Fine bank driven through all its regions.** A 125 fF coupling capacitor against a 50 fF bank swung the bank node by 1.3 V and made the fine step history-dependent. The whole bank was scaled instead, so that the bank node swings about half the ring.
- **Noisy fine steps from loose integration.** With reltol = 3e-3 and trtol = 20 the same code read up to 1.4 MHz apart in repeated slots, while a 10 ps trapezoidal run read within 0.01 MHz. Sweeps that judge the DCO's rows use Gear at reltol = 1e-3 and a 50 ps step, which stays within 0.05 MHz of that reference.
- **Supply pushing of 455 MHz/V with a supply-over-R reference.** With unstarved pull-ups the falling edge only has to reach the next stage's trip point, about a PMOS threshold below vdd, so its swing does not follow vdd and a vdd/R current pushes the frequency up with the supply. The reference is now a PMOS threshold over R, whose current follows the ring's trip point, which also brought ff_hot down to the typical frequency.
- **Reference loop railed.** The first PMOS follower had its body at vdd, so its gate sat at 40 mV and the 1 uA sink under the sensing PMOS ran in triode, which made the reference current move 55%/V. The follower is now W = 8, L = 0.5 with its own well tied to its source, and the reference moves 0.3%/V.
- **Range moved by up to 40% between mismatch samples.** In the eight samples at tt the lowest frequency ran from 142 to 381 MHz. Most of it came from Nsum (W = 0.42, L = 0.35), the diode of the 16x starving mirror, which carries 1.4 to 6.6 uA in weak inversion and holds about 22 mV of threshold mismatch, since the kit scales a narrow device's mismatch up by 2.5. Alone it moved f_low by 82% over the samples, and the 0.84/0.35 PMOS mirror above it by 49%. Nsum is now twelve copies of the starving device in series, and Pdiode and Pmirror2 are W = 6, L = 2.5. The eight samples now spread f_low by 12.0% and f_high by 6.7% of the typical value. The starving devices, the DAC and the ring switches make most of what is left.
- **A long Nsum moved the ring with the process.** A single Nsum of L = 4 matched well, but its threshold does not follow the L = 0.35 starving devices over the corners, and the range fell to 0.42 times tt at ss_cold and rose to 1.4 times at ff_hot. A series stack of the starving device itself keeps the mirror's ratio over the corners.
- **The narrow Nsum had been compensating the corners.** The kit also moves a 0.42/0.35 device's threshold 2.1 times as far at a process corner as the 6.85-wide starving devices, which gave the ring about 20 mV of extra drive at ss and 20 mV less at ff. With a matched mirror the range spreads to 0.53 (ss_cold) and 1.25 (ff_hot) times tt, against 0.75 and 0.95 before. The twelve-device stack splits it: ss_cold's top code reaches 433 MHz, 6% above 408 MHz, and at ff_hot 401 MHz sits at coarse code 5, where the coarse step is 11 to 13 MHz and the fine LSB 0.75 MHz.
- **Slow bias after a code change.** The larger mirrors settle a one-code step in about 40 ns, and the lowest and highest codes take about 100 ns to reach each other at ff_hot. Every tuning sweep now waits 40 ns after a code change, and the dco bench waits 150 ns after a full fine swing, from which the bank's bias recovers in about 100 ns.
- **First slot of a sweep read up to 2% high.** The bias mirrors take about 250 ns after the ring starts to come within 0.1%, in the old circuit as in the new one, so a slot 126 ns into a sweep read 1.5% (tt) to 2.5% (ff_hot) high. Fine curves that each began a sweep were lifted at their low end by up to 1.6 MHz, which hid a 2 MHz hole in one mismatch sample. Sweeps now start their first slot 270 ns after the ring starts.
- **Coarse carry step twice the nominal in one sample.** In mismatch sample 7 at tt the step from coarse code 15 to 16 was 19 MHz against 9 MHz nominal, more than the fine range, because the DAC legs in weak inversion carry about 0.7 unit of mismatch at that carry. With the matched mirror every sample puts 401 MHz between codes 11 and 17 at tt, where this carry lies. The DAC legs, base and reference are now at L = 2, which takes the legs' mismatch down by 1.4 at the cost of a slower tail after large code jumps.
- **Sweeping fewer codes saved little time.** The dco bench now sweeps a sparse scout, both ends of the codes near the band and only the fine codes near the band, which cuts the simulated time from 5.55 to 4.74 us at tt and from 5.56 to 4.16 us at ff_hot. The settles that the slower mirrors and the start-up need take back most of it, and ss_cold, where nine coarse codes touch the band, went from 7.50 to 7.88 us.
- **div8 counted 7 and 9 at ff_hot.** Once the lowest code ran near 330 MHz, the prescaler's delay put each div8 edge on an LO edge, and timing noise moved LO edges across the counting boundary. The count now places its boundaries half an LO period away from the LO edges.

## DCO layout

- **Receiver power over 450 uW at ss with the drawn DCO.** The whole receiver at 1.8 V and 27 C read 327 uW at tt and 400 uW with ss transistors on the schematic, and 400 and 465 uW with the drawn DCO in place. The drawn ring carries about 45 fF of wiring against the 30 fF estimate, and each node of the LO buffer and the prescaler feed, which had none in the schematic, carries 5 to 7 fF; at 401 MHz and 1.8 V that is about 70 uW. Not fixed yet. The next layout moves the LO buffer and the prescaler feed next to the ring so that their nodes stay short.
- **Drawn DCO short of 408 MHz at ss_cold.** With the matched starving mirror and the DAC at L = 2, the extracted DCO topped out at 407.0 MHz at ss_cold, where its wiring (about 12 to 21 fF on each ring node and 5 to 7 fF on each buffer node) slows the ring by about 18% against the schematic's wire-load estimates. The MSB leg is now 20% heavier than binary, which lifts only the upper half of the coarse range. The carry gap that this leaves at code 32 lies near 290 MHz at ss_cold, 460 MHz at tt and 490 MHz at ff_hot, away from 396 to 408 MHz at every corner, and at ss_cold the fine range of about 9 coarse steps closes it.
- **Heavy MSB left a carry gap at a crossing.** At ff, 85 C and 2.0 V with the passives high, 401 MHz falls at coarse code 32, and the gap that the heavy MSB leaves at the carry from 31 to 32 runs from 378.7 to 396.5 MHz, half a megahertz into the band. The extra current belongs in the always-on base leg, which lifts every code alike and leaves the steps binary: at 401 MHz the base plus the code stays the same, so the coarse step there does not change. Not done yet.

- **Empty device cells.** The layout script first defined a helper named `snap`, which replaced the Magic command of that name that the kit's generators call, and every generated device came out empty. The helper is now `ongrid`.
- **Source and drain pins drawn at the gate.** Tcl's `expr` divides integers as integers, so half of the table's L = 1 gave 0 and the stubs of every L = 1 device landed on its gate. The table's sizes are read as doubles.
- **Missing via3 cuts.** A via centred off the 10 nm grid left Magic's GDS writer no room for its cuts, and one dummy MIM plate floated. Via centres are snapped to 10 nm.
- **MIM spacing to metal3 (capm.11).** Metal3 stubs 0.6 um from the plates broke the 1.34 um rule. The stubs now start 1.4 um from the plate edge.
- **Resistors 3% short.** The kit's snake gives each stripe the length l, while Magic measures the body between the end contacts plus about 0.13 um for each bend, so Rbank read 104.5 um for 108 um. The stripe length is now (L + 4.16 - 0.13 (nx - 1)) / nx, which gives 240.0 um and 109.0 um.
- **280 fF of wiring on the ring and LO buffer nodes.** In the first floorplan every device had its gate channel above its row and its drain channel below, so each ring and buffer node crossed three channels and reached a spine 10 to 30 um away (r3 28 fF, lo1 29 fF, pre1 33 fF, pre3 36 fF), and the prescaler did not divide at code 0. The ring, the LO buffer and the prescaler feed are now PMOS and NMOS rows facing each other across one metal4 channel, with their gates strapped in metal1 and their drains in metal2, which gives 12.5, 11.6 and 20.6 fF on r1, r2 and r3 (6.3 fF of r3's is to the bank, beside Ccouple) and 3 to 7 fF on the buffer nodes.
- **Frequency 25% low and a fine LSB read at 0.11 MHz.** Folding Nstarve into two 3.4 um fingers moved it out of the schematic's model bin, and the fine bank's units of 0.67 um and 30 fF of drawn bank wiring loaded r3 through Ccouple. Only the DAC is folded now, in fingers of 7 um or more that stay in the bin of the schematic's single devices, and Ccouple (now 6.10 um) and Cshunt (now one 2.44 um unit) were shrunk by the drawn bank wiring, so that the bank node keeps its capacitance.
- **Coarse codes read 15 to 25 MHz low after each code change.** The DAC's leg nodes carried 10 to 35 fF of wiring against about 1 fF of junction in the schematic, and the charge they dumped into vbp at a switch took 15 to 20 ns to leave through Pmirror2 and vbn. The steering switches now sit in a flipped row under the DAC and reach their legs through a shared channel and short jumpers, which leaves 4 to 6 fF on leg0 to leg3.
- **Alternate fine codes 15 MHz apart.** The spine of fine0 ran beside vbp, and its 1.6 fF kicked the ring's current at every edge of the LSB. The same way, `sense` shared a gate channel with `coarse1` through 5.5 fF and the reference loop jumped 70 mV at each code change. The reference and mirror devices now have rows of their own, the bias and leg nets keep empty tracks beside them, and the vdd and vss spines stand between the bias spines and the code spines.
- **Prescaler feed stuck at ff_hot, code 0.** The starved ring's r2 only falls to about 0.93 V there, and Ipre1 could lift pre1 with its 6.5 fF of drawn wiring to 1.0 V, below Ipre2's threshold, where the schematic reached 1.49 V. The ring channel's tracks were packed closer, r2 was given static neighbours so that it stays the lightest ring node, and Ipre1p went from 0.84 um to 1.68 um, which lifts pre1 to 1.6 V.
- **Fine LSB of no weight at tt.** The spines of fine_c0 and fine_c1 ran side by side with 28 fF between them, so an edge of the LSB glitched bit 1's units, whose kick on the bank took the 15 ns of Rbank to leave, and alternate fine codes read alike (largest step 0.94 MHz at tt). The fine units' channel nets keep empty tracks beside them and have a spine group of their own beyond the supplies, which leaves 12 fF between neighbours and brings the step at tt to 0.57 MHz.

## Drawn DCO, second layout

- **Carry gap from the heavy MSB leg.** At ff, 85 C and 2.0 V with the passives high, the MSB leg, 20% heavier than binary, left a 17.8 MHz gap at the carry from code 31 to 32. The extra current is now in the always-on base leg (Nbase 24 um, Nleg5 back to 30.33 um), so every carry is one unit. The same crossing then read a largest step of 0.81 MHz, and ss_cold tops out at 436.9 MHz (commit d6888ad) and 431.3 MHz (commit 71a699a).
- **DCO current at ss over the budget.** The DCO alone drew 147.3 uA at 401.5 MHz with the ss transistors at 1.8 V and 27 C. The LO buffer was sized for 30 fF of mixer gate behind 7 fF of its own drain, and the prescaler feed's second inverter and its 6.6 fF of wiring toggled while the prescaler was disabled. The buffer is now 0.84/0.42 and 2/1 um, the feed gates at the NAND in its second stage, and the two stages that the ring drives stand next to it. The same run gives 124.5 uA at 401.8 MHz on commit d6888ad and 128.2 uA at 401.6 MHz on commit 71a699a, whose ring runs about 2% slower for its current once vbn left the ring tracks. The LO edge at the dco bench's load (about 22 fF) slowed from 126/101 ps to 244/178 ps (rise/fall, 10 to 90%), which by the fundamental of a trapezoid costs about 0.2 dB of conversion gain at 401 MHz.
- **Fine steps read on a bias transient.** At tt the drawn DCO's fine steps alternated between about 0.1 and 1 MHz when read 4 ns after each fine code edge, as the dco bench reads them, but read 0.36 to 0.67 MHz 40 ns after the edge. Every fine edge moved vbp and vbn, and vbn, at about 5 MHz/mV, took 20 to 30 ns to come back. The code nets' spines crossed the bias spines (0.1 to 0.2 fF from every code net onto vbp, vbn and nref), and vbn ran between r1 and r3 in the ring channel (1.8 fF to each). The code spines now stand right of the rows, vbn sits beside nets that are quiet while the receiver listens, and a gate capacitor Pcap (8/12 um) holds vbp. The steps read 4 ns after the edge are now 0.46 to 0.60 MHz. Pcap slows a coarse step: 32 to 48 ns after a one-code step of about 6 MHz at tt the DCO still sits 5.5 MHz short of it, against 2 MHz without Pcap. The dco bench's band sweeps, which wait 40 ns, therefore read the ends of each code's range early, and its fine LSB and coarse overlap figures, taken from those ends, move with that error (0.67 MHz at tt and 0.37 MHz at ff_hot, and 0.41 to 1.00 MHz over the eight samples at tt), while the slopes of the fine curves near 401 MHz give 0.51 MHz at tt and 0.57 MHz at ff_hot. The eight samples at tt read largest steps of 0.49 to 0.67 MHz.
- **Narrow fine units.** The kit scales a device's threshold mismatch with 1/W and 1/(WL) terms beyond Pelgrom, so a 0.67/0.15 unit holds 31 mV, and sixteen of them spread bit 4 twice as far as the schematic's single 10.75 um device. Bits 2 to 4 are now drawn in 2.69 um fingers, which brings the spread of the bit-4 transition to that of the schematic. Cshunt went from 2.44 to 3.1 um because the shorter row carries 6 fF less bank wiring.
- **Tried and dropped.** An empty track and spine between all code nets cut their coupling by 40% but made the alternation worse (-0.88 and +2.17 MHz), and a bank resistor three times smaller left it as it was.

## Whole receiver

- **Simulation rate of 540 s per microsecond.** The first receiver runs used trapezoidal integration at reltol = 1e-3 with a 25 ps step, and a third of their time points were rejected. Most of the extra steps come from the board's high-Q resonator, which the LO leaking through the mixer keeps ringing.
- **False wake from numerical LO wander.** With error-controlled Gear at reltol = 3e-3 and trtol = 20 the receiver ran at 85 s per microsecond, but its LO wandered by up to 1 MHz from step to step. The LO that leaks to `rf_in` (through M1's gate-drain overlap, as the tail node swings at the LO) then rang the resonator, and the IF output carried 120 to 160 mV rms with no input, which fired the slicer in the quiet window. The same run with a resistor in place of the board carried 0.4 mV rms, and with reltol = 1e-3 it carried 12 to 17 mV rms. Receiver runs now take fixed 40 ps Gear steps (trtol = 1e9), which gives 12 to 23 mV rms at about 130 s per microsecond, and the search ahead of each receiver run sweeps the DCO with the same settings.
- **IF off target in the gain bench.** With different settings for the search and the receiver run, the receiver's LO sat 0.7% away from the swept one, which put the IF 0.2 to 0.6 MHz off. Both now use the same settings, the bench aims at 1.7, 2.5 and 3.3 MHz, and it prints the IF it measured.
- **Conversion gain 10 dB low in transient.** The gain bench read 45 to 51 dB where the AC front end, the mixer and the chain add up to about 58 dB. Fixed 40 ps Gear steps damp the board's resonator: the board alone, driven at 403.5 MHz, gives 0.65 mV at the gate in such a run against 2.88 mV in AC and in a 5 ps trapezoidal run. Gear needs 10 ps steps to come within 0.4 dB, which CI cannot afford. The trapezoidal rule loses no energy and only detunes every reactance by tan(wh/2)/(wh/2), so the receiver runs now take fixed 40 ps trapezoidal steps and the bench scales every L and C of the board by the inverse of that factor at 403.5 MHz (0.99914). The board alone then reads within 0.01 dB of AC, which every receiver bench checks and prints as `board_loss_db`.
- **Gain measured off the carrier and inside the band.** The gain bench moved the RF with the LO's residual, up to 0.18 MHz above 403.5 MHz, where the resonator's slope toward its parallel resonance costs 0.9 dB, and it aimed at 1.7 and 3.3 MHz. The RF now stays at 403.5 MHz, and the bench steps the codes whose IF lies at or just beyond 1.5 and 3.5 MHz, and the one nearest 2.5 MHz, in one transient, from a sweep of the listening DCO (prescaler stopped).
- **Search and receiver on different mismatch draws.** Mismatch sample 4 at tt never woke: the search had found code (17, 2) on a deck of the DCO alone, while the receiver's DCO ran at 594 MHz at that code. A sample draws its devices in netlist order, so the DCO of a separate tuning deck is another draw of the same sample. The search's trials now run on the receiver's own deck, with `settle` and `div_en` high, and sample 4 calibrates to (0, 4) and wakes with a 30 mV quiet margin.
- **Listening sweep read off the receiver's LO.** Codes picked from a sweep with 6 ns after each code change read up to 0.24 MHz away from the receiver's own LO at the same code, because the DCO's bias takes tens of nanoseconds to follow a code change. The gain bench sweeps with 40 ns after each change and takes its codes 0.15 MHz beyond each band edge.
- **Listening sweep stopped on "timestep too small".** In CI the gain bench's sweep of the listening DCO, run on the whole receiver, stopped at a code edge that met the time grid exactly. The receiver's tuning runs and the gain transient now set a finer minimum breakpoint spacing, as the DCO's own sweeps already did.
- **Drift bench without the receiver's cells.** Once the search ran on the receiver's deck, the drift bench, which listed only the bias, DCO and prescaler, had no mixer or IF chain to build it from. It now lists every cell of the receiver.
- **Whole curves swept for a search of 12 trials.** The search ahead of each receiver run swept all 64 coarse codes and a whole fine curve, 3.6 us of DCO simulation at about 60 s of CPU per microsecond. It now simulates each trial that the search asks for in its own short run, about 0.15 us each.

## Calibration logic

- **Counts one below floor(N) after a code step.** The first logic bench read 1909 where a trial at code (48, 0) holds N = 1910.4 periods, in about a third of the reference phases, and only in trials that follow a large code step. A trial starts on the edge that changes the code, and the reference edge that opens it has already crossed the synchroniser on two or three cycles of the previous code, while the closing edge crosses it on cycles of the trial's own code. The window therefore moves by about 2 (T_previous / T_trial - 1) periods, so floor(N) or floor(N) + 1 holds only on a steady clock. No logic can count on the new code from the reference edge itself, because the code is not known before the edge has been synchronised. The count check of the bench now takes the range that the synchroniser's cycles at the previous code allow, which is exactly {floor(N), floor(N) + 1} when the code does not change. The logic holds the first trial's code (32, 0) from reset, so the first trial also counts on a steady clock. The search and the logic still agree trial by trial, because the Python search is fed the logic's own counts.
- **Decision path through two subtractors.** The first logic compared |count - 1530| from the counter on every decision edge, and the flow's repair after the clock tree stopped at -0.49 ns of setup slack at the slow corner before the routing repair closed it. The distance from the target and its side are now kept in registers beside the counter, one step a cycle, so the decisions read a register and one comparator.

## Model

- **Seeded mismatch behind the corner header.** The header that signoff writes holds `MC_MM_SWITCH=0` and `.option seed=1`. A later `.param MC_MM_SWITCH=1` turns the kit's mismatch on, but a second `.option seed` is refused with a warning ("Multiple 'option seed' found") and the first one stands, so two seeds gave the same draw. The model's offset run therefore keeps the header's seed and places eight separate copies of bias, chain, detector and slicer in one deck, each of which is its own draw.
- **Offset sweep stuck in gmin stepping.** Under signoff's `ngbehavior=hsa` and with mismatch on, a DC sweep of the slicer's input through its trip point needed gmin stepping at every point, and eight copies took over 10 minutes of CPU. The mismatch copies now take their trip from a slow transient ramp (5 mV/us), which reads about 6 mV high by the comparator's delay in every copy alike, so only their differences from the nominal copy, ramped the same way, are used. The nominal threshold still comes from a DC sweep.
- **Noise and AC grids apart.** ngspice steps a `noise dec` sweep slightly differently from an `ac dec` sweep over the same range (29.92 MHz against 30 MHz at the top), so the IF run reads its AC transimpedance on the noise grid by log interpolation.
- **A 0 after a strong 1 with the mixer's mean shift.** In the model's recovery run at tt, a one-bit burst at the mixer's -20 dBm IF level (0.66 V) with its measured mean shift (-0.37 V) left the detected level 23 mV above quiet half a bit after the burst, which is the whole threshold, and the slicer was still high 5.4 us after the burst. Without the shift the residual was 0.04 mV and the slicer fell after 2.1 us. The model counts the recovery as the ifchain bench measures it, without the shift, and prints the shifted case beside it. The mixer's mean shift stays open until the replica follows it.
- **Bit error rate floor of 8% from mixer flicker.** The first model at tt found 64.7 mV rms of noise at the detector's input against a threshold that a 124 mV IF amplitude reaches at its low offset, so noise alone fired the slicer and the bit error rate stopped at 0.08 for any input. Two thirds of it was the flicker of M1 and of the replica M3, both nfet_01v8 at L = 0.15 with under 2 um2 of gate. Three changes brought it to 24.4 mV and a sensitivity of -62.6 dBm at tt: the model counts M1's chopped channel noise at a quarter of its power (half width alone gave a half); M3 became a quiet reference of 12 uA at W = 8, L = 2, with its gate behind a 160 kHz filter (RB from 100 to 600 squares' length), so the bias diode's flicker reaches neither gate; and M1 moved to L = 0.3 at the same W/L, a quarter of the flicker for the same area ratio.
- **Long-channel replica at the short one's W/L.** M3 at W = 36, L = 0.9 drew 88 uA where the L = 0.15 device drew 28 uA at the same gate voltage, pulled `ifref` to 0.76 V and, no longer matching half of M1, let the bias diode's flicker through the replica's gate (40 mV at the detector). A replica needs the same length as the device it copies, so M3 is now a low-current reference instead.
- **M1 at L = 0.3 drew half its current.** At the same W/L and bias diode ratio, M1 at L = 0.3 drew 27 uA with the LO gate held on where the L = 0.15 device drew 53 uA, because the short device's drain-induced barrier lowering had doubled its current. The conversion gain fell 4 dB. The loads RL and RQ went from 12 to 16 kOhm, which gives back 2.2 dB; the receiver's power at ss, 1.8 V fell from 465 to 345 uW with the lower mixer and replica currents.
- **IF filter capacitor with the coupling's.** Raising CIF to 2.6 pF for a 5 MHz pole left a 2.5 MHz pole at the mixer's output, because the input coupling's 2.6 pF hangs on the same node. It went back to 1.25 pF; the even IF stages' 85 fF loads (an 11 MHz pole each) end the noise bandwidth instead (chain low-pass 7.4 MHz at tt, 6.2 at ss_cold).
- **Mixer gain read off by the LO at the gate.** The model's mixer run fitted the gate's 403.5 MHz phasor over 1.2 IF cycles, and the 401 MHz LO that reaches the gate through M1's capacitances, one IF away, moved the result between 7.6 and 8.9 dB from window to window. Whole beat cycles reject it: three IF cycles give 8.2 dB in every window. The fit also waits 0.35 us for the output's mean.
- **Bit errors from the wrong statistic.** The model took the slicer's input to be the IF envelope, one look a bit, with a Rayleigh tail for a 0, so its bit error floors at -55 dBm (1.3e-6 to 4.2e-4) were that statistic's false alarms and meant tens to thousands of false wakes a second, while the detector's output carries well under a millivolt rms. The model now decides on the detector's output. The max-follower's equation is linear in exp(d/b), so the law d = b ln(LPF[cosh(a v)]) holds for noise and tone alike; a and b are fitted on the law run, the pole comes from a common-mode step, and seeded records with the model's spectrum give the counts. On the detector of commit 568a39f it gave 95, 2.9e6 and 4e-5 false wakes an hour at tt, ss_cold and ff_hot at the threshold's low 3-sigma end, which the slicer's new threshold then brought under one (IF chain section).
- **The law's pole from a step, not from the fit.** Fitting the pole as well as a and b on the law run would have let a wrong law match its own table. The pole comes from a small common-mode step at the detector's inputs behind two sources, so the chain is undisturbed, and the common-mode gain that run measures (0.85) checks the fitted law's own 2ab (0.78 to 0.83).
- **A seeded-noise check needs the model's own density at the transistors.** White noise through a stand-in would not test the model's spectrum. The check run injects a seeded current at the mixer's output, shaped by the model's density at the detector over the IF run's transimpedance where the chain passes it, so the transistors' detector input reads within 3.5% of the model's rms. The law's output still reads 20 to 23% above the transistors' rms, more than the 2 to 3% lower input explains, and the law counts 1.7 to 3.7 times the transistors' crossings at 2 and 3 sigma, so its false wakes err high. The cause was not isolated; the fit of a and b over tones up to three thresholds, the chain's compression of noise peaks and the followers' moderate inversion are the candidates.
- **The drawn buffer's LO moved the agreement past its limit.** Driving the model's mixer run with the drawn buffer's edges and resistance (the mixer bench's LO source) read the mixer 0.34 dB lower at ss_cold (8.91 against 9.24 dB), and the agreement row there rose from 0.98 to 1.51 dB against 1.5. The receiver's own envelope at ss_cold still fell by 2.9 mV between two fit windows 3.2 us after the release, so its reading sits high. The model keeps its 100 ps LO through 1 kOhm until the agreement window is moved later (open item model_lo_edges), and the mean shift it prints is now ifo against ifref.

## Simulation cost

- **Search trials each from a cold start.** Every trial of the search was its own run of the whole receiver, 0.34 us of which 0.31 us waited for the ring and its bias to start. The receiver benches now run the search in one ngspice process through the shared library, paused at the end of each trial while the search picks the next code, and continue with the bench's own phases in the same run. A trial waiting 40 ns after a coarse change read up to 4 MHz off (code 16 after code 32 at tt), so it waits 120 ns after a coarse change and 60 ns after a fine one; the codes then agree within 0.2 MHz with cold-start trials.
- **Every vector kept in a paused run.** The first paused runs held 1 to 1.5 GB each, because ngspice keeps saves and stops in one list, so clearing the last stop also dropped the deck's saves. The session gives the saves again before each stop.
- **Low-edge gain 8 dB low at ff_hot.** With no lead before the first of its three segments, the gain bench fitted one cycle of the 0.9 MHz low-edge IF while the chain was still recovering from its settle pulse, and read 46.8 dB against 57.9 at mid-band. That segment runs 1.2 us longer, as the first segment did when each bench started its own run.
- **Agreement measured on a settling chain.** The agreement bench fitted 1.5 IF cycles 1.6 us after settle fell, while the chain needs about 2.3 us to recover from the release, and read the receiver 2.3 dB above the model. It now fits three cycles ending 3.2 us after the release.
- **Low-edge IF below a whole fit cycle at ff_hot.** In the clean-clone CI run of commit 51f6b67 the gain bench at ff_hot chose a low-edge code whose IF lay below 0.83 MHz, and the 1.2 us fit held less than one cycle of it. The bisection of the neighbouring coarse code read its first code 60 ns after a coarse change, which the drawn DCO's slower bias leaves a few MHz short, so the code chosen lay further beyond the edge than it read. Each bisection code now waits the settle of the change it makes, and an IF below 0.83 MHz is fitted over 1.1 cycles.
- **Low edge read 0.85 MHz beyond it at ff_hot.** The gain bench took the code at or just beyond each band edge from the listening sweep, with a 0.15 MHz margin for the sweep's error. At ff_hot that code lay at 0.65 MHz, where the chain's 0.72 MHz high-pass takes 8 dB, so the row read 50.45 dB while the band holds about 57. The bench now reads each edge between the nearest codes on either side of it, measures every IF in its own segment, and interpolates linearly in dB against log IF to exactly 1.5 and 3.5 MHz. At ff_hot the row now reads 56.61 dB, at the high edge (`signoff sim signoff/codawake.toml gain --corner tt,ss_cold,ff_hot` on commit 6e691b0).
- **A fine step without a settle pulse.** The first cut of the interpolating bench let each edge's second code, one fine LSB from the first, ride on the first code's settle pulse, and fitted it from 0.5 us after the step. At ff_hot the code inside the low edge then read 60.2 dB against 56.8 and 57.4 dB at its neighbours, and a window 0.3 us earlier read 8 dB more. A diagnostic run at ff_hot held one code for 5 us and then stepped it: after a fine step with no pulse the gain came within about 0.1 dB of its settled value only after 1 us, and after a pulse with a code change after about 1.2 us. Every code now gets a settle pulse of its own.
- **Fits from 0.8 us on a recovering chain.** The same run showed that a fit from 0.8 to 2.0 us after a code change and its pulse reads about 0.3 dB under the settled gain at ff_hot. Against a window 0.3 us earlier the bench's fits at that lead differed by up to 1.2 dB at tt and 3.8 dB at ss_cold. The previous bench's middle segment at ff_hot read 58.05 dB at a code that settles to 57.0 to 57.2 dB, because the recovery also depends on the codes before. Each fit window now moves later in steps of 0.2 us until three windows 0.3 us apart agree within 0.3 dB, and the bench fails where they do not within 12 steps.
- **Short fits near 1 MHz wander.** At tt the code below the low edge sits at 1.0 MHz, and there the window check never settled (the bench failed 5.2 us after the code change). A diagnostic run that held that code for 8 us showed about 8 mV rms near the IF besides the 52 mV tone, whose source we have not found. On the settled chain fits of 1.2 us read 57.0 to 59.8 dB, fits of 2 us wandered by about 0.6 dB either way and fits of 2.5 us by about 0.3 dB. Every fit now holds at least 2.5 IF cycles and 1 us.
- **A stop a few femtoseconds short.** The session gave ngspice its stop time in seven digits but compared the point reached with the unrounded time. A stop on the time grid could then land on a point just past the rounded time and just short of the unrounded one, which raised as a transient that ended early (the gain bench at ss_cold, at 12.04 us). The session now compares with the rounded time.
- **Search trials on the slower bias.** With the capacitor on vbp, the drawn DCO alone at ff_hot was still 4 MHz from its end 150 ns after a jump from code 32 to 8, and 1.5 MHz 150 ns after one coarse code (0.65 and 0.15 MHz without it). The early coarse trials are far from 401 MHz, so their decisions hold; the trials near 401 MHz read within about 0.3 MHz. The search waits 150 ns after a coarse change, and the open item dco_coarse_settle keeps the trade.
- **CI at 91 minutes, three attempts toward 45.** (1) Paused runs in the shared library cut a wake run from 7.1 to 4.6 simulated us, but the extracted DCO, the longer settle waits and the model, agreement, logic and flow benches took the saving back (commit 51f6b67, 91.2 minutes). (2) Releasing `settle` 16 `lo_div8` cycles before `div_en` instead of 64 left `wake` high from 0.15 to 0.93 us after `cal_done` at tt, with the envelope 40 mV over the threshold at `cal_done` (quiet margin -40 mV, two quiet edges; -5 mV at ss_cold): the chain takes about 1.1 us to recover from the release in the whole receiver, where the ifchain bench's stand-in had shown no edge. The interval stays at 64 cycles. (3) The numerics: KLU gives the same waveforms as the default solver in 15% less time, and fixed trapezoidal steps of 62.5 ps instead of 40 ps take a third fewer points at about 4.3 Newton iterations each. Coarse trials decided from a first read 80 ns after the change where that read lay further from the counter's edge than 0.6 of the jump (searches on the DCO alone, read at 80 and 150 ns, left at most 0.24 of a jump at 80 ns), the drift bench searches on the DCO alone, and the power bench averages 0.4 us. The clean-clone CI run of commit 2cccb82 took 64.6 minutes (spec 55.5, faults 8.9) and failed model_agreement at ff_hot, 1.97 dB: at 62.5 ps the IF at -80 dBm read 0.5 dB lower there than at 40 ps, and its amplitude wandered between 39.3 and 43.9 mV from one 3-cycle window to the next (sidebands about 0.45 MHz either side of the IF, the numerical LO's wander on the fixed grid), so that the envelope, which goes as its square, moved by 1 dB with the window. The receiver went back to 40 ps steps with KLU, and the clean-clone CI run of commit 8055298 (stopped unfinished 77 minutes after its start) then found `wake` high at `cal_done` at ss_cold, with two quiet edges and a 3.5 mV margin: the early reads ended the search 0.67 us sooner (settle fell at 1.27 us instead of 1.94 us), and the chain, held by `settle` since the ring started, had not settled from the LO's start by the release, as it does over the logic's 0.5 ms search. The search's trial timing and the agreement bench's fit are now those of commit 6853d0b, whose landing CI passed; what stays of this attempt is KLU, the drift bench on the DCO alone and the power bench's shorter average.
- **Ragged fine steps in fixed steps.** The dco bench in fixed 62.5 ps trapezoidal steps read the fine steps of code 12 at tt as 0.15 to 0.94 MHz (largest step 0.80 MHz), where error-controlled Gear reads 0.39 to 0.61 MHz. Fixed Gear steps of 50 and 62.5 ps were as ragged (0.27 to 0.83 MHz): a fixed grid times each ring edge to a few picoseconds, which a 12 ns window turns into a few tenths of a MHz. The DCO's own rows stay on error-controlled Gear (now with KLU); the receiver and its search keep the fixed steps, whose trials count 0.26 MHz a count.
- **Largest step from the fewest codes.** Sweeping only the fewest coarse codes that cover the band, with the others left out as adding only points, read 0.72 MHz at tt (code 12's carry from fine 7 to 8) where the sweep of every touching code reads 0.47 MHz, because neighbouring codes fill that gap. The row is defined over every code, so the bench still sweeps every touching code.
- **One receiver run a corner needs the lock to move (request).** Every receiver bench pays the search and the release, about 70% of a wake run, and the gain, wake and agreement benches each pay them again at every corner. We want one bench, `receiver`, to carry the calibration, the quiet window, the burst at -50 dBm, the gain segments and the agreement window in one run, and the rows to take its figures: `receiver.toggles` for wake, wake_typical and wake_mismatch, `receiver.quiet_edges` for quiet and quiet_mismatch, `receiver.gain_db` for conversion_gain and `receiver.agreement_error_db` for model_agreement. The power row stays on `power.supply_uw`, because it runs at 1.8 V and 27 C at every process corner. In a mismatch sample the bench would run the calibration, the quiet window and the burst alone, since only the wake and quiet rows read samples. This saves two searches and releases (about 5 us of the whole receiver, 750 to 1000 s of CPU) at each corner.
