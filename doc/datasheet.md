# Codawake wake-up receiver

Codawake is an always-on wake-up receiver for the 402 to 405 MHz MICS band, built at transistor level in SKY130. It listens for an on-off-keyed carrier at 403.5 MHz while the main transceiver of an implant sleeps, and raises `wake` when a burst arrives. It runs from 1.6 to 2.0 V and from -20 to 85 C.

## Design

The receiver has no PLL. A free-running current-starved ring DCO drives a dual-gate mixer behind an off-chip SAW-class resonator and coil match, and the carrier lands at an uncertain IF between 1.5 and 3.5 MHz. Four resistively loaded differential pairs amplify the IF. The first and third split their tails across a capacitor, which nulls the gain at DC, so their offsets never reach the detector. A differential envelope detector turns the IF into a level, and a comparator slices that level against a threshold of about 26 mV above a replica of the detector's quiet output. The threshold current is the sum of a share that falls with temperature (a gate-source voltage over a poly resistor) and one that rises (the bias cell's line), so the threshold holds within 0.5 mV over the corners.

At power-up the calibration logic `cal_fsm` counts the prescaled LO (`lo_div8`) over one period of a 32.768 kHz reference and binary-searches the DCO code toward 401.0 MHz (a count of 1530, 262 kHz of LO a count). It waits two reference periods for the bias, takes six coarse and five fine trials, compares the last code with its neighbour, recounts, and restarts once if the recount misses by more than 3 counts. It then releases the IF chain's settle switches, and 64 `lo_div8` cycles later stops the prescaler and raises `cal_done`. A new calibration needs a reset. The DCO is not regulated, so the host recalibrates by reset when its supply or temperature has moved.

```
 50 ohm    board (lumped)                        core
 source -> resonator -> coil match -> rf_in -> mixer -> IF chain -> envdet -> slicer -> wake
                                                 ^ lo      ^ settle
                                 coarse[5:0] -> dco -> lo_pre -> prescaler /8 -> lo_div8 -> cal_fsm
                                   fine[4:0] ->  ^ div_en                           ref_32k, rst_n ^
 bias (constant-gm with start-up) feeds every block
```

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.6 to 2.0 V |
| `rf_in` | analog in | Mixer gate, from the board's match |
| `wake` | digital out | Comparator output, high while a carrier is detected |
| `coarse[5:0]`, `fine[4:0]` | digital in | DCO code; both raise the frequency |
| `div_en` | digital in | Runs the prescaler during calibration |
| `settle` | digital in | Holds the IF chain settled during calibration |
| `lo_div8` | digital out | LO divided by eight, the clock of `cal_fsm` |
| `ifp`, `ifn` | analog, probed | Differential IF output |

`cal_fsm` (`rtl/cal_fsm.sv`) adds these:

| Port | Direction | Description |
|---|---|---|
| `clk` | in | `lo_div8` |
| `rst_n` | in | Asserted low asynchronously (asserts `div_en` at once), released synchronously |
| `ref_32k` | in | 32.768 kHz reference, synchronised by two flip-flops |
| `wake` | in | From the comparator |
| `coarse`, `fine`, `div_en`, `settle` | out | To the receiver |
| `cal_done` | out | High after a calibration that met its recount |
| `cal_error` | out | High after a final miss, with `cal_done` low and `div_en` low |
| `wake_out` | out | `wake` gated by `cal_done` |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.6 to 2.0 V |
| Temperature | -20 to 85 C |
| Carrier | 403.5 MHz, on-off keyed at 100 kb/s |
| Reference | 32.768 kHz |
| Source | 50 Ohm antenna port through the board model of the README |

## Results

Every figure comes from ngspice with the SKY130 models through `signoff`, in the clean-clone `bash .ci/run` of commit 964eb4c (8 cores), except the quiet margins in mismatch at the extremes, which come from `make extremes` runs named in the README. "Extracted" is the drawn DCO alone, "DCO drawn" the whole receiver with the extracted DCO and every other block as its schematic, and "model" the chain's model (`codawake/model.py`) with its parameters from block runs at the same corner. Mismatch runs eight fixed-seed samples at tt.

| Row | Limit | tt | ss_cold | ff_hot | 8 samples at tt | From |
|---|---|---|---|---|---|---|
| power (uW, at 1.8 V and 27 C) | at most 450 | 305.7 | 311.3 | 313.5 | | DCO drawn |
| conversion_gain (dB, IF 1.5 to 3.5 MHz, edges interpolated) | at least 50 | 57.26 | 58.08 | 56.46 | | DCO drawn |
| s11 (dB, 403.5 MHz, AC with the mixer's LO gate held high and held low, the worse) | at most -8 | -9.92 | -10.47 | -9.26 | | schematic |
| dco_low (MHz) | at most 396 | 303.7 | 180.5 | 331.6 | | extracted |
| dco_high (MHz) | at least 408 | 675.9 | 431.3 | 740.0 | | extracted |
| dco_step (MHz, largest gap between reachable frequencies, 396 to 408 MHz) | at most 1.0 | 0.513 | 0.438 | 0.608 | | extracted |
| dco_step_mismatch (MHz) | at most 1.0 | | | | 0.478 to 0.572 | extracted |
| dco_step_drawn (MHz, the drawn DCO's own configuration) | at most 1.0 | 0.513 | 0.438 | 0.608 | | extracted |
| wake, wake_typical (edges in a 4 us burst at -50 dBm) | at least 1 | 1 | 1 | 1 | | DCO drawn |
| wake_mismatch (edges) | at least 1 | | | | 1 in every sample | DCO drawn |
| quiet (edges with no input, from cal_done) | 0 | 0 | 0 | 0 | | DCO drawn |
| quiet_mismatch (edges) | 0 | | | | 0 in every sample | DCO drawn |
| sensitivity (dBm, 1e-3 bit errors at 100 kb/s, worst IF, threshold at its high 3-sigma end) | at most -55 | -65.3 | -66.3 | -63.0 | | model |
| calibration_if (MHz) | 1.5 to 3.5 | 2.53 | 2.02 | 2.56 | | model on the DCO drawn |
| calibration_time (ms) | at most 1.0 | 0.488 | 0.488 | 0.488 | | model, logic's schedule |
| model_agreement (dB, detected envelope at -80 dBm) | at most 1.5 | 0.45 | 0.98 | 0.71 | | model against DCO drawn |
| bias_startup (us, after a 1 us and a 1 ms ramp) | at most 50 | 1.64, 0 | 1.92, 0 | 1.38, 0 | | schematic |
| bias_level (% against the operating point) | at most 2 | 0.0004 | 0.00001 | 0.0003 | | schematic |
| bias_loop (loop gain) | at most 0.8 | 0.365 | 0.368 | 0.365 | | schematic |
| logic_failures, logic_checks | 0, at least 10 | 0, 4776 | | | | Verilator |
| reset_unknowns | 0 | 0 | | | | Icarus |
| route_violations | 0 | 0 | | | | OpenROAD |
| setup_slack, hold_slack (ns, slow and fast Liberty, 5% derate) | at least 0 | 0.746, 0.090 | | | | OpenROAD |
| reg_loop, reg_startup (the ring's regulator) | | | | | | not built yet |
| if_drift (MHz over 10 C), stretch | at most 1.5 | 2.32 | 13.26 | 7.08 | | DCO drawn, unmet |
| sensitivity_stretch (dBm), stretch | at most -65 | -65.3 | -66.3 | -63.0 | | model, unmet at ff_hot |

Other figures:

| Figure | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|
| False wakes an hour, threshold at its low 3-sigma end (budget 1); at the nominal threshold | 0.016; 1.3e-4 | 0.021; 1.9e-4 | 0.0045; 3.4e-5 | model, an extrapolation |
| Bit error floor at -40 dBm | 5.2e-14 | 1.2e-13 | 6.7e-15 | model |
| Noise at the detector's input at 2.5 MHz (mV rms, estimate); at its output (mV rms) | 23.8; 0.71 | 22.3; 0.73 | 25.3; 0.68 | model |
| Slicing threshold above the replica (mV); offset sigma of 32 copies (mV) | 25.7; 1.22 | 26.1; 1.23 | 25.8; 1.19 | model |
| Quiet margin (mV), samples 23.4 to 29.9 at tt; 20.3 to 27.8 at ff_hot (make extremes) | 25.4 | 20.0 | 23.6 | DCO drawn |
| Wake delay at -50 dBm (us), samples 0.37 to 0.97 at tt | 0.43 | 0.52 | 0.36 | DCO drawn |
| Fine LSB near 401 MHz, from the fine curves (MHz) | 0.50 | 0.57 | 0.57 | extracted |
| DCO pushing after calibration (MHz/V, MHz/K) | 229, -0.23 | 748, 1.33 | 115, -0.71 | DCO drawn |

The false-wake figures are an extrapolation: seeded noise through the detector's law counts rising crossings down to about 9 mV above the quiet output, and an exponential tail fitted over three decades of rate carries them to the threshold. A seeded-noise transistor run at each corner counts 1.7 to 3.7 times fewer crossings than the law at 2 and 3 sigma, so the figure errs high. The stretch rows are unmet where shown: the DCO is not regulated, so the IF drifts with temperature and supply after calibration and the host must recalibrate by reset, and the detector's gain is lowest at ff_hot. A strong burst leaves the chain saturated for longer than the plan's 2 us, mostly from the mixer's own mean shift at -20 dBm (README, recovery). The open items are listed in `signoff/pending`.

## Curves

The script `doc/plots.py` draws these from the run folders of a `signoff run` (`python3 doc/plots.py build/signoff/codawake`); the ones shown come from the CI run of commit fc4f38a, whose figures the run of 964eb4c repeats exactly.

| Curve | File |
|---|---|
| DCO tuning curves at the three corners, drawn DCO | `doc/tuning.png` |
| Conversion gain from EMF to the IF output against IF (model) | `doc/gain_if.png` |
| Bit error rate against input power at the worst IF, the worse threshold end (model) | `doc/ber.png` |
| Rising crossings an hour of the detector's output with noise alone, counted and fitted, with each corner's low threshold end (model) | `doc/false_wakes.png` |
| Envelope, threshold and `wake` around a -50 dBm burst at tt | `doc/wake.png` |
| The drawn DCO | `doc/dco_layout.png` |

![tuning curves](tuning.png) ![gain against IF](gain_if.png)

![bit error rate](ber.png) ![false wakes](false_wakes.png)

![wake waveform](wake.png)

![drawn DCO](dco_layout.png)
