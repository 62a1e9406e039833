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

The DCO is drawn in Magic and every bench runs its capacitance-only extraction; the other blocks are schematics with the kit's junction areas. Every figure below comes from ngspice with the SKY130 models through `signoff`, from the `bash .ci/run` of commit 2d421ce in a clean clone on 2026-12-21 (8 cores), read from its run folders, except the gain and drift rows, which come from `signoff sim signoff/codawake.toml gain drift --corner tt,ss_cold,ff_hot --samples 0` on the mended gain and drift benches (see Simulation cost). Receiver figures (power, gain, wake, quiet) come from the whole receiver behind the board model, each at the DCO code that the calibration search reached on that corner's or sample's own receiver.

| Row | Limit | tt | ss_cold | ff_hot | Mismatch, 8 samples at tt | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Supply power at 1.8 V, 27 C (uW) | at most 450 | 400.1 | 465.0 | 380.1 | | DCO drawn | open at ss: the drawn DCO's wiring adds about 70 uW |
| Conversion gain, IF 1.5 to 3.5 MHz (dB) | at least 50 | 59.67 | 63.17 | 55.13 | | DCO drawn | met |
| IF measured at the low edge, middle and high edge (MHz) | | 0.88, 2.43, 3.50 | 1.23, 2.74, 3.76 | 0.91, 2.57, 4.15 | | | printed |
| S11 at 403.5 MHz (dB) | at most -8 | -10.39 | -10.99 | -9.68 | | schematic | met |
| DCO lowest frequency (MHz) | at most 396 | 227.5 | 133.6 | 252.2 | 210.5 to 236.2 | extracted | met |
| DCO highest frequency (MHz) | at least 408 | 660.6 | 424.3 | 717.9 | 633.1 to 671.3 | extracted | met |
| Largest step, 396 to 408 MHz (MHz) | at most 1.0 | 0.667 | 0.330 | 0.941 | 0.678 to 1.094 | extracted | met at the corners, open in samples 4 to 7 |
| Wake edges in a 4 us burst at -50 dBm | at least 1 | 1 | 1 | 1 | 1 in every sample | DCO drawn | met |
| Wake edges with no input, from cal_done | 0 | 0 | 0 | 0 | 0 in every sample | DCO drawn | met |
| Quiet margin, threshold minus envelope (mV) | | 23.3 | 15.1 | 32.5 | 19.6 to 34.0 | DCO drawn | printed |
| Board loss at the gate against AC (dB) | | 0.0066 | 0.0066 | 0.0066 | 0.0066 | | printed |
| Bias settling after a 1 us supply ramp (us) | at most 50 | 1.64 | 1.92 | 1.38 | | schematic | met |
| Bias current against its operating point (%) | at most 2 | 0.0004 | 0.00001 | 0.0003 | | schematic | met |
| Bias loop gain | at most 0.8 | 0.365 | 0.368 | 0.365 | | schematic | met |
| IF drift over a 10 C step (MHz), stretch | at most 1.5 | 2.66 | 13.13 | 6.80 | | DCO drawn | unmet, printed |

"DCO drawn" marks the receiver runs, in which the DCO is its extraction and every other block its schematic. The drawn DCO alone (`signoff/dco.toml`, row dco_step_drawn) reads 0.667, 0.330 and 0.941 MHz at tt, ss_cold and ff_hot, and passes DRC in Magic and KLayout and LVS in netgen, with 1260 fF of extracted wiring on a cell of 24,400 um2 (`doc/dco_layout.png`). Against the schematic with its 10 fF wire-load estimates, the drawn DCO runs about 13% slower at the top of its range, with a fine LSB of 0.57 MHz at tt. Between the eight samples at tt the drawn DCO's lowest frequency spreads by 11% and its highest by 6%, against 40% before the starving mirror was matched.


The ifchain bench (IF chain, detector and slicer from the bias cell, with a mixer stand-in) gives the recovery after a strong burst. No locked row uses it, so CI does not run it; the figures come from `signoff sim signoff/codawake.toml ifchain --corner CORNER` at commit da351dc.

| Figure | tt | ss_cold | ff_hot | 8 samples at tt |
|---|---|---|---|---|
| Chain gain at 1.5 / 2.5 / 3.5 MHz (dB) | 40.6 / 40.9 / 40.9 | 40.5 / 40.7 / 40.6 | 40.2 / 40.7 / 40.8 | 40.4 to 42.0 at 2.5 MHz |
| High-pass / low-pass corner (MHz) | 0.60 / 12.7 | 0.49 / 11.1 | 0.76 / 14.8 | 0.60 to 0.64 |
| Slicer fall after a -20 dBm burst at the mixer's IF level, 2 us budget (us) | 2.26 | 2.87 | 1.77 | 2.12 to 2.41 |
| The same with the mixer's mean shift at -20 dBm (us) | over 5 | 4.66 | 2.80 | 3.4 to over 5 |

The sensitivity, the calibration rows, the model's agreement and the logic rows wait for the model and the calibration logic. Rows that are not met yet, budgets of the plan that are not met, and parts that are not built yet are listed in `signoff/pending`, which CI prints.

## Receiver integration

The receiver benches run ngspice with fixed 40 ps trapezoidal steps (`trtol=1e9` turns the step control off). Error-controlled steps let the numerical LO wander by up to 1 MHz, and the LO that leaks to `rf_in` then rings the board's resonator into a false IF. Gear steps of the same size damp that resonator (loaded Q about 550) by 13 dB, while the trapezoidal rule loses nothing and only detunes every reactance by tan(wh/2)/(wh/2). The benches therefore prewarp the board: they scale every L and C of `board/frontend.spice` by p = (wh/2)/tan(wh/2) at 403.5 MHz for their own step (0.99914 at 40 ps), through the subcircuit's `prewarp` parameter, and leave its loss resistors at their true values. Each receiver bench first runs the board alone, loaded as the mixer's gate (3 kOhm and 30 fF), in AC and in its own fixed steps, and prints the difference as `board_loss_db` (0.007 dB). The RF stays at 403.5 MHz in every bench. With these steps the LO of a gain run held within 5 kHz over 0.25 us windows, and the quiet margin at tt (23.3 mV) did not move from the Gear runs.

Each receiver bench is one run of the whole receiver deck in the shared ngspice library, which the bench pauses and resumes (`codawake/session.py`). The run starts with `settle` and `div_en` high, as calibration holds them, and the calibration search takes its trials in it one after another: the bench stops the transient at the end of each trial, times the LO over whole cycles, and changes the code pins' sources for the next trial. After a coarse change a trial waits 150 ns, after a fine change 60 ns. The drawn DCO's bias settles slowly after a coarse change, because of the capacitor on vbp that keeps its fine steps clean: alone at tt it comes within 0.5 MHz of a one-code step and within 2 MHz of a 95 MHz jump in 150 ns, so the early coarse trials read up to a few MHz off, while the trials near 401 MHz, which decide the code, read within about 0.3 MHz. A real trial lasts a whole reference period (30.5 us), so only the benches see this. The first trial waits 310 ns, while the ring starts and its bias settles. When the search ends, the run goes on at the calibrated code as the logic leaves it: `settle` falls, and `div_en` falls and `cal_done` rises 64 `lo_div8` cycles later (1.28 us at 401 MHz). The wake bench's burst and the gain bench's codes follow in the same run. A deck of the DCO alone would not serve the search in mismatch, because a sample draws its devices in netlist order and the DCO alone would be another draw.

## Simulation cost

The whole receiver holds about 260 devices and runs at about 65 s of CPU per simulated microsecond on one thread with the settings above on a quiet machine (`signoff sim` of the gain bench at tt while only the helpers' short runs shared the machine: 573 s for its search and 7.2 us), and at up to twice that when every core is busy, as in CI. The table gives each bench's CPU seconds as the command benches print them (`cpu_s`, the CPU of their ngspice runs), from the CI run above, and for gain and drift from the `signoff sim` run named under Results, which ran six benches at once; the plain decks take a few seconds.

| Bench | Simulations | tt | ss_cold | ff_hot | 8 samples at tt |
|---|---|---|---|---|---|
| `wake` | search, then about 3.3 us of receiver | 852 | 821 | 836 | 817 to 849 each, 6686 in all |
| `power` | search, then 2.7 us of receiver | 788 | 795 | 807 | |
| `gain` | search, listening sweep, then 7.2 us of receiver | 1344 | 1167 | 1225 | |
| `drift` | search, then the DCO alone at three conditions | 503 | 495 | 491 | |
| `dco` (receiver configuration) | the DCO alone, the codes its rows use | 444 | 693 | 466 | 348 to 392 each, 2973 in all |
| `dco` (drawn DCO's configuration) | the same | 332 | 582 | 337 | |
| `startup`, `loop`, `s11` | plain decks | a few seconds each | | | |

The CI run above took 53.5 minutes on 8 cores and 316 minutes of CPU, and it ended in SIGNOFF FAIL because the gain bench's listening sweep stopped on "timestep too small" and the drift bench's search lacked the receiver's cells. Both are mended (a finer breakpoint spacing in the sweep, the receiver's cells for `drift`); the gain and drift figures above come from `signoff sim signoff/codawake.toml gain drift --corner tt,ss_cold,ff_hot --samples 0` on the mended benches, and CI has not been run again since. With gain (3736 s) and drift (1488 s) the whole check needs about 400 CPU-minutes, so it runs near 55 minutes on 8 cores, over the 45 minutes aimed at and within the 120 minutes allowed; on 2 cores it would not finish. Most of the time goes to the calibration search, which runs each trial as a 0.34 us run of the whole receiver (the DCO's bias needs 270 ns after the ring starts), and to the 11 wake runs. The way to 30 minutes (240 CPU-minutes) is planned in these steps:

- Run the search in one ngspice process that pauses at the end of each trial and takes its next code from the search, so that the ring and its bias start once a run instead of eleven times (about 70 CPU-minutes over the 20 runs that search).
- Fit the gain on 0.8 us windows in a 5.4 us transient (about 8 CPU-minutes).
- Share one start-up among the dco bench's sweeps at each corner and sample, and time its fine curves on 16 ns windows (about 40 CPU-minutes over its 14 runs).
- Start each receiver run 0.3 us before the settle release instead of 0.5 us (about 10 CPU-minutes).

## Tools

The sign-off tool `signoff` must be installed on the machine (it is part of the `chip` machine image, with ngspice and its shared library `libngspice`, xschem, Magic, netgen, KLayout, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`). Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`, which CI prints. `.ci/run` checks that these are present and installs pytest and NumPy; `make plots` also needs matplotlib.

## Use

Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make wake` | Builds the netlists and the DCO's layout, runs the calibration search on the receiver at the typical corner, then the whole receiver quiet and under a 4 us burst at -50 dBm, and prints the result. It takes 10 to 15 minutes on one core and prints nothing until the result; its run folder is `build/signoff/codawake.sim.wake/spec/wake/tt` |
| `bash .ci/run` | Installs what the tests use and runs `make check`: the unit tests, then `signoff run` whole on `signoff/dco.toml` and `signoff/codawake.toml` |

While designing:

| Command | What it does |
|---|---|
| `signoff sim signoff/codawake.toml BENCH --corner CORNER` | One bench at one corner (`--samples 8` adds the mismatch samples) |
| `make layout` | Draws the DCO from `layout/dco.tcl` into `build/layout/dco.gds` |
| `make picture` | Writes `doc/dco_layout.png` from the drawn DCO |
| `make crossings` | Each block's shortest bench at the crossings of the supply, temperature and passive ranges, outside CI (`doc/crossings.md`) |
| `make logic` | Builds the Verilator model of `cal_fsm` with the logic bench's harness |
| `make plots` | Draws the datasheet's curves from the run folders of `signoff run signoff/codawake.toml` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells: `bias`, `mixer`, `ifcouple`, `ifamp_split`, `ifamp`, `envdet`, `slicer`, `dco`, `prescaler` |
| `spice/` | Hand-written SPICE above the leaves: the IF chain and the top level `codawake` |
| `layout/` | The Magic script that draws the DCO, and the script for its picture |
| `board/` | The board model between the antenna port and `rf_in` |
| `benches/` | ngspice decks and the Python command benches |
| `codawake/` | Python: running ngspice in batch and as a paused session, waveform measurements, the calibration search, the DCO tuning sweeps, the chain's model, the logic bench's count checks and the flow's report reader |
| `rtl/` | The calibration logic `cal_fsm` in SystemVerilog |
| `flow/` | The OpenROAD flow script for `cal_fsm` on sky130_fd_sc_hd, its constraints and hooks |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | The sign-off configurations, the locked limits and the list of open items |
| `crossings/` | The configuration of the crossing runs |
| `doc/` | Datasheet and its curves (`doc/plots.py`), design review, design notes, crossings, the drawn DCO |

## Top-level ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.6 to 2.0 V |
| `rf_in` | analog in | Mixer gate, from the board's match |
| `wake` | digital out | Comparator output, high while a carrier is detected |
| `coarse5` to `coarse0`, `fine4` to `fine0` | digital in | DCO code from the calibration logic, MSB first |
| `div_en` | digital in | Runs the prescaler during calibration |
| `settle` | digital in | Holds the IF chain settled (shorts each split stage's outputs and the input coupling's bias resistors); released 64 `lo_div8` cycles (1.28 us at 401 MHz) before `div_en` falls |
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
