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
