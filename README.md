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

Every figure below is from the schematic (leaf cells with estimated wire loads), simulated in ngspice with the SKY130 models through `signoff`. None is from an extracted layout yet. RUN_NOTE

FIGURES_TABLE

Rows that the transistors do not meet yet, and parts of the specification that are not built yet, are listed in `signoff/pending`, which CI prints.

## Simulation cost

The whole receiver holds about 250 devices. With the receiver's integration settings (Gear, fixed 40 ps steps) it costs RATE s of CPU per simulated microsecond on one thread (RATE_RUN). Error-controlled steps were tried first: they are cheaper, but the LO they give wanders by up to 1 MHz, and the LO that leaks to `rf_in` then rings the board's resonator and fills the IF with false signal that wakes the slicer. CI (`bash .ci/run` on 8 cores) took CI_TIME.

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
| `settle` | digital in | Closes the IF chain's settle switches; released one reference period before `div_en` falls |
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
