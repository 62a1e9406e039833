# Codawake

Codawake is an always-on wake-up receiver for the 402 to 405 MHz MICS band, built at transistor level in SKY130. It listens for an on-off-keyed carrier at 403.5 MHz while the main transceiver of an implant sleeps, and raises `wake` when a burst arrives. It runs from 1.6 to 2.0 V and from -20 to 85 C.

The receiver uses an uncertain IF. A free-running current-starved ring DCO drives a dual-gate mixer behind an off-chip SAW-class resonator and coil match. The carrier lands at an IF between 1.5 and 3.5 MHz, four resistively loaded differential pairs with split-tail DC nulls amplify it, a differential envelope detector turns it into a level, and a comparator slices that level against a fixed threshold. At power-up a calibration search counts the prescaled LO against a 32.768 kHz reference and binary-searches the DCO code.

```
 50 ohm    board (lumped)                        core
 source -> resonator -> coil match -> rf_in -> mixer -> IF chain -> envdet -> slicer -> wake
                                                 ^ lo      ^ settle
                                 coarse[5:0] -> dco -> lo_pre -> prescaler /8 -> lo_div8 -> calibration
                                   fine[4:0] ->  ^ div_en
 bias (constant-gm with start-up) feeds every block
```

## Results

Every figure below is from the schematic (leaf cells with estimated wire loads), simulated in ngspice with the SKY130 models through `signoff`. None is from an extracted layout yet. The figures come from the `bash .ci/run` of commit c8a00b0 in a clean clone on 2026-12-20 (8 cores), read from its run folders. That run ended in SIGNOFF FAIL: the dco bench at ff_hot ran past its 20-minute limit on the loaded machine, and the open rows for conversion gain, quiet and wake in mismatch were listed only after it. The limit is now 60 minutes and the rows are listed, and CI has not been run again since. The DCO's ff_hot figures come from `signoff sim signoff/codawake.toml dco --corner ff_hot --samples 0` on the same circuit (commit a3c37bd).

| Row | Limit | tt | ss_cold | ff_hot | Mismatch, 8 samples at tt | Status |
|---|---|---|---|---|---|---|
| Supply power at 1.8 V, 27 C (uW) | at most 450 | 327 | 400 | 300 | | met |
| Conversion gain, IF 1.5 to 3.5 MHz (dB) | at least 50 | 45.3 | 47.4 | 44.9 | | open: the receiver runs damp the board's resonator by about 13 dB |
| S11 at 403.5 MHz (dB) | at most -8 | -10.4 | -11.0 | -9.7 | | met |
| DCO lowest frequency (MHz) | at most 396 | 256.9 | 193.7 | 244.9 | 142 to 381 | met |
| DCO highest frequency (MHz) | at least 408 | 773.6 | 509.0 | 784.6 | 603 to 903 | met |
| Largest step, 396 to 408 MHz (MHz) | at most 1.0 | 0.66 | 0.36 | 0.69 | 0.52 to 0.77 | met |
| Wake edges in a 4 us burst at -50 dBm | at least 1 | 1 | 1 | 1 | none in samples 2, 3 and 4 | met at the corners, open in mismatch |
| Wake edges with no input, from cal_done | 0 | 0 | 2 | 0 | 0 | open at ss_cold |
| Quiet margin, threshold minus envelope (mV) | | 23.2 | 15.9 | 32.3 | 2.5 to 25.5 | printed |
| Bias settling after the supply ramp (us) | at most 50 | 1.6 | 1.9 | 1.4 | | met |
| Bias current against its operating point (%) | at most 2 | 0.0004 | 0.00001 | 0.0003 | | met |
| Bias loop gain | at most 0.8 | 0.365 | 0.368 | 0.365 | 0.358 to 0.369 (signoff sim loop --samples 8) | met |
| IF drift over a 10 C step (MHz), stretch | at most 1.5 | 3.2 | 12.0 | 6.2 | | unmet, printed |

The sensitivity, the calibration rows, the model's agreement and the logic rows wait for the model and the calibration logic.

Rows that the transistors do not meet yet, and parts of the specification that are not built yet, are listed in `signoff/pending`, which CI prints.

## Simulation cost

The whole receiver holds about 250 devices. With the receiver's integration settings (Gear, fixed 40 ps steps) it costs about 140 s of CPU per simulated microsecond on one thread (the power bench at tt in this session: 568 s for 4 us). Error-controlled steps were tried first: they are cheaper, but the LO they give wanders by up to 1 MHz, and the LO that leaks to `rf_in` then rings the board's resonator and fills the IF with false signal that wakes the slicer. The CI run above took about 78 minutes on 8 cores, 75 of them in the sign-off's specification check.

## Tools

The sign-off tool `signoff` must be installed on the machine (it is part of the `chip` machine image, with ngspice, xschem and the SKY130 kit under `$PDK_ROOT`). Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`, which CI prints.

## Use

Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make wake` | Builds the netlists from the xschem sources, runs the calibration search on the transistor DCO at the typical corner, then the whole receiver, quiet and under a 4 us burst at -50 dBm, and prints the result |
| `bash .ci/run` | Installs what the tests use and runs `make check`: the unit tests, then `signoff run signoff/codawake.toml` whole |

`signoff sim signoff/codawake.toml BENCH --corner CORNER` runs one bench at one corner while designing.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells: `bias`, `mixer`, `ifcouple`, `ifamp_split`, `ifamp`, `envdet`, `slicer`, `dco`, `prescaler` |
| `spice/` | Hand-written SPICE above the leaves: the IF chain and the top level `codawake` |
| `board/` | The board model between the antenna port and `rf_in` |
| `benches/` | ngspice decks and the Python command benches |
| `codawake/` | Python: running ngspice, waveform measurements, the calibration search, the DCO tuning sweeps |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items |
| `doc/` | Design review, design notes |

## Top-level ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.6 to 2.0 V |
| `rf_in` | analog in | Mixer gate, from the board's match |
| `wake` | digital out | Comparator output, high while a carrier is detected |
| `coarse5` to `coarse0`, `fine4` to `fine0` | digital in | DCO code from the calibration logic, MSB first |
| `div_en` | digital in | Runs the prescaler during calibration |
| `settle` | digital in | Closes the IF chain's settle switches; released 64 `lo_div8` cycles (1.28 us at 401 MHz) before `div_en` falls |
| `lo_div8` | digital out | LO divided by eight, the calibration logic's clock |
| `ifp`, `ifn` | analog, probed | Differential IF output, where conversion gain is measured |

## Board model

The board sits outside the core in lumped parts (`board/frontend.spice`). The antenna is the bench's 50 Ohm source, and EMF is twice the matched voltage.

| Part | Value | Q or loss |
|---|---|---|
| Resonator, series (Butterworth-Van Dyke) | R_m 20 Ohm, L_m 15.777 uH, C_m 9.861 fF, C_0 2 pF, f_s 403.5 MHz | unloaded Q 2000 |
| Series coil | 178 nH | Q 30 at 403.5 MHz |
| Shunt capacitor, board side of the bond wire | 0.75 pF | Q 200 |
| Bond wire | 0.5 nH | lossless |
| Pad | 100 fF | lossless |
| Gate bias resistor (on chip, in `mixer`) | 3 kOhm poly | sets the real part at the gate |
