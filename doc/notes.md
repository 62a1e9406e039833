# Design notes

Each design failure met while building Codawake, with its cause and its fix.

## Front end and mixer

- **Mixer bias current 70% high.** The first M1 (W = 20 um) drew 84 uA with the LO high instead of 50 uA. The 0.42 um bias diode has a higher threshold than M1's wide fingers (narrow-width effect), so the mirror ratio is not the width ratio. M1 is now 12 um in four fingers and draws 54 uA at tt, and the replica M3 is half of it.
- **L-section designed for the wrong source resistance.** The first coil and shunt capacitor were computed for 70 Ohm (source plus resonator) stepped up to 3 kOhm, which gave S11 of -4 to -9 dB. The resonator and the coil loss sit in series with the transformed gate resistance, so the match is a compromise between S11 and gate voltage. An AC sweep of both parts at tt chose 178 nH and 0.75 pF, which give S11 of -9.7 to -11 dB over the corners with 9.6 to 10.2 dB from EMF to gate.

## Bias

- **Start-up lock at ss_cold.** The start-up pull-down first shorted pgate to ngate, and with the weak pull-up at L = 16 the core settled at 73 nA. The pull-down now takes pgate to vss, and the kick device was doubled to 16/4.
- **False settling reading.** Trapezoidal ringing in the load diode's charge current gave a 1.5% wobble that read as 11 us of settling after a 1 us ramp. The startup bench integrates with Gear.
- **Loop gain read high by single injection.** Above 10 MHz, voltage injection alone gave |T| of about 0.11 from the divider of gate capacitances on both sides of the break. The loop bench uses Middlebrook's double injection, which leaves the low-frequency 0.365 unchanged.
- **Model bin with negative Pclm.** A pfet of 0.42/20 falls into a bin that is fatal at ss without ng_nomodcheck. The start-up pull-up is 0.42/16.
- **Output mismatch.** The first sizing (N 4/2, P 2/4) gave 4.5% sigma on each output. N 8/4 and P 4/8 give 2.4%.

## IF chain, detector and slicer

- **Comparator tail collapsed at ss_cold.** A pfet_01v8 input pair needs 1.0 to 1.14 V of source-gate voltage at 0.5 uA, which left 8 mV across the PMOS tail. The pair is now pfet_01v8_lvt with its body tied to the tail.
- **Comparator offset of 4.3 mV rms.** Most of it came from a 20 um2 low-threshold pair and a W = 2, L = 4 mirror. The pair is now W = 16, L = 5 and the mirror and gain devices W = 1, L = 20, which gives 1.7 mV rms at the cost of 0.5 us of wake delay.
- **Threshold current 40% off.** Mirror devices of W = 0.5 um carry a narrow-width threshold shift. Every mirror unit is now 1 um wide or more, and an equal NMOS sink at `envref` returns the threshold current so that the replica is not pulled.
- **Detector fall of 0.07 V/us at ss_cold.** An abrupt end of the test burst left a decaying offset in the high-pass sections. The bench now shapes the burst with 100 ns ramps, as the wake bench does, and C_f is 6.5 pF.
- **Chain gain of 37.3 dB instead of 40 dB.** The combined models that signoff loads give less gm/Id than the kit's other ngspice models. The loads went up to 108 kOhm (split stages) and 118 kOhm (plain stages).
- **Offsets saturate the chain while the Cz switches are closed.** With every Cz shorted the first two stages' offsets see the full DC gain, and each Cz restarts from 0 V at release. Larger pairs (W = 8, L = 1 split, W = 4, L = 2 plain) and a replica fed through 1 MOhm and 0.4 pF, so that `envref` follows the same DC difference as `env`, keep 16 mV of margin in eight mismatch samples of the chain alone.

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

## Whole receiver

- **Simulation rate of 540 s per microsecond.** The first receiver runs used trapezoidal integration at reltol = 1e-3 with a 25 ps step, and a third of their time points were rejected. Most of the extra steps come from the board's high-Q resonator, which the LO leaking through the mixer keeps ringing.
- **False wake from numerical LO wander.** With error-controlled Gear at reltol = 3e-3 and trtol = 20 the receiver ran at 85 s per microsecond, but its LO wandered by up to 1 MHz from step to step. The LO that leaks to `rf_in` (through M1's gate-drain overlap, as the tail node swings at the LO) then rang the resonator, and the IF output carried 120 to 160 mV rms with no input, which fired the slicer in the quiet window. The same run with a resistor in place of the board carried 0.4 mV rms, and with reltol = 1e-3 it carried 12 to 17 mV rms. Receiver runs now take fixed 40 ps Gear steps (trtol = 1e9), which gives 12 to 23 mV rms at about 130 s per microsecond, and the search ahead of each receiver run sweeps the DCO with the same settings.
- **IF off target in the gain bench.** With different settings for the search and the receiver run, the receiver's LO sat 0.7% away from the swept one, which put the IF 0.2 to 0.6 MHz off. Both now use the same settings, the bench aims at 1.7, 2.5 and 3.3 MHz, and it prints the IF it measured.
- **Conversion gain 10 dB low in transient.** The gain bench read 45 to 51 dB where the AC front end, the mixer and the chain add up to about 58 dB. Fixed 40 ps Gear steps damp the board's resonator: the board alone, driven at 403.5 MHz, gives 0.65 mV at the gate in such a run against 2.88 mV in AC and in a 5 ps trapezoidal run. Trapezoidal steps of 40 ps give 2.05 mV (the resonance moves), and Gear needs 10 ps steps to come within 0.4 dB. Not fixed yet. The row stays open, and the wake bench sees about 13 dB less signal at the gate than the board would deliver.
