# Crossings

The three sign-off corners put the process, the supply, the temperature and the passives together in the direction that hurts most. Each block's shortest bench also ran once at the crossings that the specification's ranges allow, outside CI, with `make crossings` (configuration `crossings/crossings.toml`). The DCO is the extracted layout, and every other block is its schematic.

| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot_low | ss | 1.6 | 85 | high |
| ss_cold_high | ss | 2.0 | -20 | high |
| ff_hot_low | ff | 1.6 | 85 | low |
| ss_cold_passives_low | ss | 1.6 | -20 | low |
| ff_hot_passives_high | ff | 2.0 | 85 | high |

## Bias, front end and IF chain

These figures come from `signoff sim crossings/crossings.toml startup loop s11 ifchain` on the cells of commit 5ec08c6: the mixer with M1 at L = 0.3 and 16 kOhm loads, and the IF chain with the even stages' 85 fF loads.

| Figure | Limit | ss_hot_low | ss_cold_high | ff_hot_low | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| Bias settling after a 1 us ramp (us) | at most 50 | 1.84 | 1.70 | 1.56 | 1.66 | 1.64 |
| Bias current against its operating point (%) | at most 2 | 0.000004 | 0.00006 | 0.0001 | 0.0003 | 0.00003 |
| Bias loop gain | at most 0.8 | 0.362 | 0.363 | 0.369 | 0.378 | 0.355 |
| S11 at 403.5 MHz, AC with the mixer's LO gate held high and held low, the worse (dB) | at most -8 | -10.8 | -10.5 | -9.3 | -8.6 | -11.2 |
| EMF to gate, LO gate high (dB) | | 10.1 | 10.0 | 9.4 | 9.0 | 10.3 |
| IF chain gain at 2.5 MHz (dB) | | 40.5 | 42.2 | 38.9 | 39.2 | 41.4 |
| Chain high-pass corner (MHz) | plan: at most 0.8 | 0.46 | 0.49 | 0.70 | 0.77 | 0.43 |
| Chain low-pass corner (MHz) | plan: at least 5 | 5.97 | 6.26 | 8.90 | 9.84 | 5.65 |
| Quiet edges after the settle release | 0 | 0 | 0 | 0 | 0 | 0 |
| Quiet margin (mV) | | 26.6 | 18.3 | 30.7 | 17.5 | 32.2 |
| Wake delay at -50 dBm (us) | | 0.40 | 0.41 | 0.18 | 0.34 | 0.43 |
| Detector fall (V/us) | plan: at least 0.1 | 0.134 | 0.128 | 0.201 | 0.199 | 0.130 |
| Slicer fall after a -20 dBm burst (us) | plan: at most 2 | 2.52 | 3.01 | 1.93 | 1.88 | 2.70 |
| The same with the mixer's mean shift (us) | plan: at most 2 | 4.25 | 4.79 | 4.87 | 4.42 | 4.54 |

Every row of the specification holds at the crossings, and the chain's corners now keep the plan's budgets there (the 85 fF loads bring the low-pass corner to 5.65 MHz at its lowest). The recovery after a strong burst misses 2 us at three crossings, as it does at the sign-off corners; it is open in `signoff/pending`.

## DCO

These figures come from `signoff sim crossings/crossings.toml dco` on the drawn DCO of commit 2d421ce (heavy MSB leg), with the bias and prescaler schematics around it.

| Figure | Limit | ss_hot_low | ss_cold_high | ff_hot_low | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| Lowest frequency (MHz) | at most 396 | 174.3 | 227.8 | 217.1 | 176.2 | 183.1 |
| Highest frequency (MHz) | at least 408 | 493.4 | 673.9 | 611.9 | 504.5 | 560.4 |
| Largest step, 396 to 408 MHz (MHz) | at most 1.0 | 0.59 | 0.60 | 0.59 | 0.59 | 14.57 |
| Fine LSB near 401 MHz (MHz) | plan: 0.4 to 0.6 | 0.54 | 0.56 | 0.57 | 0.55 | 1.10 |
| Coarse code near 401 MHz | | 36 | 21 | 26 | 34 | 32 |
| div8 against lo at both ends | exactly 8 | 8, 8 | 8, 8 | 8, 8 | 8, 8 | 8, 8 |

At ff, 85 C and 2.0 V with the passives high, this layout missed its step row. There 401 MHz fell at coarse code 32, and the MSB leg, 20% heavier than binary so that the drawn DCO reached above 408 MHz at ss_cold, left a gap at the carry from code 31 (up to 378.7 MHz) to code 32 (from 396.5 MHz). The same carry sat just below the band with the transistors slow and hot (376.8 to 397.7 MHz at code 32) and slow and cold with low passives.

The extra current now flows in the always-on base leg, and the MSB leg is binary again. The DCO ran again at this crossing once, with `signoff sim crossings/crossings.toml dco --corner ff_hot_passives_high --samples 0` on commit d6888ad (491 s of CPU):

| Figure | Limit | ff_hot_passives_high |
|---|---|---|
| Lowest frequency (MHz) | at most 396 | 254.9 |
| Highest frequency (MHz) | at least 408 | 592.5 |
| Largest step, 396 to 408 MHz (MHz) | at most 1.0 | 0.81 |
| Fine LSB near 401 MHz, slope of the fine curve (MHz) | plan: 0.4 to 0.6 | 0.56 |
| Coarse code near 401 MHz | | 22 |
| div8 against lo at both ends | exactly 8 | 8, 8 |

The band is covered without a gap. Inside a single fine curve that run still read steps of up to 2.2 MHz, which the overlapping curves of neighbouring codes hid. They have the pattern of the bias transient after each fine code edge that commit 71a699a reduces (see the design notes), and this crossing has not been run on that commit.

### Final layout

These figures come from `signoff sim crossings/crossings.toml dco --corner ss_hot_low,ss_cold_high,ff_hot_low,ss_cold_passives_low,ff_hot_passives_high --samples 0` on commit 1b39573: the drawn DCO of the second layout, with its base leg, the code spines apart from the bias tracks and the capacitor on vbp, read in error-controlled Gear steps with KLU as the dco bench reads it in CI.

| Figure | Limit | ss_hot_low | ss_cold_high | ff_hot_low | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| Lowest frequency (MHz) | at most 396 | 231.1 | 305.0 | 286.3 | 236.5 | 240.6 |
| Highest frequency (MHz) | at least 408 | 501.3 | 687.4 | 628.0 | 515.4 | 575.2 |
| Largest step, 396 to 408 MHz (MHz) | at most 1.0 | 0.37 | 0.52 | 0.77 | 0.39 | 0.40 |
| Fine LSB near 401 MHz, slope of the fine curve (MHz) | plan: 0.4 to 0.6 | 0.46 | 0.58 | 0.48 | 0.54 | 0.62 |
| Coarse code near 401 MHz | | 34 | 11 | 16 | 29 | 25 |
| div8 against lo at both ends | exactly 8 | 8, 8 | 8, 8 | 8, 8 | 8, 8 | 8, 8 |
| CPU (s) | | 731 | 656 | 608 | 742 | 925 |

Every DCO row holds at the five crossings on the final layout. The fine LSB at ff, 85 C and 2.0 V with the passives high is 0.62 MHz, just over the plan's 0.6 MHz; the row's largest step there is 0.40 MHz, because the neighbouring codes' curves interleave.
