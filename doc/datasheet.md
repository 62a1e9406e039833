# Codawake wake-up receiver

Codawake is an always-on wake-up receiver for the 402 to 405 MHz MICS band, built at transistor level in SKY130. It listens for an on-off-keyed carrier at 403.5 MHz while the main transceiver of an implant sleeps, and raises `wake` when a burst arrives. It runs from 1.6 to 2.0 V and from -20 to 85 C.

## Design

The receiver has no PLL. A free-running current-starved ring DCO drives a dual-gate mixer behind an off-chip SAW-class resonator and coil match, and the carrier lands at an uncertain IF between 1.5 and 3.5 MHz. Four resistively loaded differential pairs amplify the IF. The first and third split their tails across a capacitor, which nulls the gain at DC, so their offsets never reach the detector. A differential envelope detector turns the IF into a level, and a comparator slices that level against a fixed threshold about 23 mV above a replica of the detector's quiet output.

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

RESULTS

## Curves

The script `doc/plots.py` draws these from the run folders of a `signoff run` (`python3 doc/plots.py build/signoff/codawake`).

| Curve | File |
|---|---|
| DCO tuning curves at the three corners, drawn DCO | `doc/tuning.png` |
| Conversion gain from EMF to the IF output against IF (model) | `doc/gain_if.png` |
| Bit error rate against input power at the worst IF (model) | `doc/ber.png` |
| Envelope, threshold and `wake` around a -50 dBm burst at tt | `doc/wake.png` |
| The drawn DCO | `doc/dco_layout.png` |

![tuning curves](tuning.png) ![gain against IF](gain_if.png)

![bit error rate](ber.png) ![wake waveform](wake.png)

![drawn DCO](dco_layout.png)
