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

The DCO is drawn in Magic and every bench runs its capacitance-only extraction; the other blocks are schematics with the kit's junction areas. Every figure below comes from ngspice with the SKY130 models through `signoff`, in the `bash .ci/run` of commit 51f6b67 in a clean clone on 2026-12-21 (8 cores), read from its run folders, except where a row names another run. Receiver figures (power, gain, wake, quiet) come from the whole receiver behind the board model, each at the DCO code that the calibration search reached on that corner's or sample's own receiver; "DCO drawn" marks them. Model figures come from `codawake/model.py` with every parameter from block runs at the same corner. The datasheet (`doc/datasheet.md`) holds the same table with the rows' names.

| Row | Limit | tt | ss_cold | ff_hot | Mismatch, 8 samples at tt | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Supply power at 1.8 V, 27 C (uW) | at most 450 | 300.2 | 305.7 | 307.2 | | DCO drawn | met |
| Conversion gain, IF 1.5 to 3.5 MHz (dB) | at least 50 | 55.65 | 57.57 | 50.45 | | DCO drawn | met; ff_hot from the mended bench (Simulation cost), 0.45 dB over the limit at a low-edge IF of 0.65 MHz |
| IF measured at the low edge, middle and high edge (MHz) | | 1.00, 2.55, 3.96 | 1.11, 2.49, 3.84 | 0.65, 2.58, 3.84 | | | printed |
| S11 at 403.5 MHz (dB) | at most -8 | -9.92 | -10.47 | -9.26 | | schematic | met |
| DCO lowest frequency (MHz) | at most 396 | 303.7 | 180.5 | 331.6 | 277.4 to 323.5 | extracted | met |
| DCO highest frequency (MHz) | at least 408 | 675.9 | 431.3 | 740.0 | 648.3 to 703.8 | extracted | met |
| Largest step, 396 to 408 MHz (MHz) | at most 1.0 | 0.471 | 0.438 | 0.650 | 0.460 to 0.626 | extracted | met |
| Wake edges in a 4 us burst at -50 dBm | at least 1 | 1 | 1 | 1 | 1 in every sample | DCO drawn | met |
| Wake edges with no input, from cal_done | 0 | 0 | 0 | 0 | 0 in every sample | DCO drawn | met |
| Quiet margin, threshold minus envelope (mV) | | 23.1 | 11.5 | 29.9 | 20.8 to 34.7 | DCO drawn | printed |
| Board loss at the gate against AC (dB) | | 0.0066 | 0.0066 | 0.0066 | 0.0066 | | printed |
| Sensitivity, 1e-3 bit errors at 100 kb/s, worst IF (dBm) | at most -55 | -62.8 | -65.0 | -60.2 | | model | met |
| IF of the carrier after calibration (MHz) | 1.5 to 3.5 | 2.55 | 2.02 | 2.56 | | model, DCO drawn | met |
| Calibration time (ms) | at most 1.0 | 0.488 | 0.488 | 0.488 | | model | met |
| Model against transistors, detected envelope (dB) | at most 1.5 | 1.41 | 1.02 | 0.75 | | model, DCO drawn | met |
| Bias settling after a 1 us supply ramp (us) | at most 50 | 1.64 | 1.92 | 1.38 | | schematic | met |
| Bias current against its operating point (%) | at most 2 | 0.0004 | 0.00001 | 0.0003 | | schematic | met |
| Bias loop gain | at most 0.8 | 0.365 | 0.368 | 0.365 | | schematic | met |
| Logic bench: checks, failures | at least 10, 0 | 4776, 0 | | | | Verilator | met |
| Unknown outputs after reset | 0 | 0 | | | | Icarus | met |
| Routing violations; worst setup and hold slack, slow and fast Liberty with 5% derate (ns) | 0; at least 0 | 0; 0.746, 0.090 | | | | OpenROAD | met |
| Sensitivity, stretch (dBm) | at most -65 | -62.8 | -65.0 | -60.2 | | model | unmet, printed |
| IF drift over a 10 C step (MHz), stretch | at most 1.5 | 2.31 | 13.25 | 7.08 | | DCO drawn | unmet, printed |

The drawn DCO alone (`signoff/dco.toml`, row dco_step_drawn, SIGNOFF PASS in the same run) reads 0.471, 0.438 and 0.650 MHz at tt, ss_cold and ff_hot, and passes DRC in Magic and KLayout and LVS in netgen, with 1326 fF of extracted wiring on a cell of 24,907 um2 (`doc/dco_layout.png`). Its base leg carries the current that lets ss_cold reach 431 MHz, so every coarse carry is one unit, and its fine LSB near 401 MHz, from the fine curves, is 0.51, 0.57 and 0.57 MHz at the three corners. In eight mismatch samples at ss_cold (`signoff sim signoff/dco.toml dco --corner ss_cold --samples 8` on the same layout) it tops out at 415 to 450 MHz. In eight samples at ff_hot (`signoff sim signoff/dco.toml dco --corner ff_hot --samples 8` on commit 1b39573, Gear steps with KLU) its largest step is 0.51 to 0.67 MHz and its range runs from 301 to 353 MHz up to 698 to 771 MHz. At the five crossings of `doc/crossings.md` the final layout keeps every DCO row (largest step 0.37 to 0.77 MHz).

The model at tt gives 24.4 mV rms of noise at the detector's input (22.8 at ss_cold, 26.0 at ff_hot), most of it the mixer's M1 at a quarter of its power and the first IF stage, and a bit error rate of 1.3e-6 at -60 dBm. Its noise is an estimate from two `.noise` runs with the mixer's LO gate held on, as the design review describes.

The ifchain bench (IF chain, detector and slicer from the bias cell, with a mixer stand-in) gives the recovery after a strong burst. No locked row uses it, so CI does not run it; the figures come from `signoff sim signoff/codawake.toml ifchain --corner tt,ss_cold,ff_hot --samples 0` with the IF chain, detector and slicer of commit 21e4fd4, which the CI run's commit keeps.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Chain gain at 1.5 / 2.5 / 3.5 MHz (dB) | 40.5 / 40.6 / 40.2 | 40.3 / 40.2 / 39.6 | 40.1 / 40.5 / 40.3 |
| High-pass / low-pass corner (MHz) | 0.57 / 7.4 | 0.47 / 6.2 | 0.72 / 9.0 |
| Slicer fall after a -20 dBm burst at the mixer's IF level, 2 us budget (us) | 2.28 | 2.89 | 1.79 |

Rows that are not met yet, budgets of the plan that are not met, and parts that are not built yet are listed in `signoff/pending`, which CI prints.

## Receiver integration

The receiver benches run ngspice with fixed 40 ps trapezoidal steps (`trtol=1e9` turns the step control off), 62 steps in a carrier cycle, and the KLU solver, which gives the same waveforms as the default one in 15% less time. Error-controlled steps let the numerical LO wander by up to 1 MHz, and the LO that leaks to `rf_in` then rings the board's resonator into a false IF. Gear steps of the same size damp that resonator (loaded Q about 550) by 13 dB, while the trapezoidal rule loses nothing and only detunes every reactance by tan(wh/2)/(wh/2). The benches therefore prewarp the board: they scale every L and C of `board/frontend.spice` by p = (wh/2)/tan(wh/2) at 403.5 MHz for their own step (0.99914 at 40 ps), through the subcircuit's `prewarp` parameter, and leave its loss resistors at their true values. Each receiver bench first runs the board alone, loaded as the mixer's gate (3 kOhm and 30 fF), in AC and in its own fixed steps, and prints the difference as `board_loss_db` (the phasor is fitted on the simulator's own points; a fit of their linear interpolation read 0.007 dB low at 40 ps). The RF stays at 403.5 MHz in every bench. Fixed steps time a ring edge to a few picoseconds, so that a 12 ns window reads a fine code a few tenths of a MHz off; the DCO's own rows are therefore judged in error-controlled Gear steps of at most 50 ps (`codawake/spice.py`), which give smooth fine steps. Steps of 62.5 ps were tried for the receiver and cost a third less, but at ff_hot the IF at -80 dBm read 0.5 dB lower and wandered by 6% between 3-cycle windows, and the agreement row failed there (the clean-clone CI run of commit 2cccb82; see the design notes).

Each receiver bench is one run of the whole receiver deck in the shared ngspice library, which the bench pauses and resumes (`codawake/session.py`). The run starts with `settle` and `div_en` high, as calibration holds them, and the calibration search takes its trials in it one after another: the bench stops the transient at the end of each trial, times the LO over whole cycles, and changes the code pins' sources for the next trial. After a coarse change a trial waits 150 ns, after a fine change 60 ns. The drawn DCO's bias settles slowly after a coarse change, because of the capacitor on vbp that keeps its fine steps clean: alone at tt it comes within 0.5 MHz of a one-code step and within 2 MHz of a 95 MHz jump in 150 ns, so the early coarse trials read up to a few MHz off, while the trials near 401 MHz, which decide the code, read within about 0.3 MHz. A real trial lasts a whole reference period (30.5 us), so only the benches see this. The first trial waits 310 ns, while the ring starts and its bias settles. When the search ends, the run goes on at the calibrated code as the logic leaves it: `settle` falls, and `div_en` falls and `cal_done` rises 64 `lo_div8` cycles later (1.28 us at 401 MHz). The wake bench's burst and the gain bench's codes follow in the same run. A deck of the DCO alone would not serve the search in mismatch, because a sample draws its devices in netlist order and the DCO alone would be another draw.

## Simulation cost

The whole receiver, about 260 devices and the extracted DCO's 1.3 pF of wiring, runs at 150 to 200 s of CPU per simulated microsecond on one thread with the settings above when every core is busy, as in CI. The table gives each bench's CPU seconds as the command benches print them (`cpu_s`, the CPU of the bench's own process, in which a paused run simulates, and of its ngspice runs), from the CI run of commit 51f6b67; the plain decks (`startup`, `loop`, `s11`) take a few seconds each.

| Bench | Simulations | tt | ss_cold | ff_hot | 8 samples at tt |
|---|---|---|---|---|---|
| `wake` | one run: search, release, 1 us quiet, burst to the first edge (about 4.6 us) | 962 | 1001 | 928 | 859 to 1000 each, 7240 in all |
| `power` | one run: search, release, 0.9 us listening (about 4.1 us) | 806 | 797 | 811 | |
| `gain` | one run: search, listening sweep, three segments (about 10 us) | 1899 | 1860 | 1792 (signoff sim, mended bench) | |
| `agreement` | the model's block runs, then one run: search, release, 3.2 us at -80 dBm | 1079 | 1080 | 1082 | |
| `drift` | one run for the search, then the DCO alone at three conditions | 575 | 573 | 550 | |
| `model` | the DCO alone for the search, the blocks at the corner | 426 | 411 | 405 | |
| `dco` (receiver configuration) | the DCO alone in one run, the codes its rows use | 603 | 850 | 672 | 516 to 617 each, 4543 in all |
| `dco` (drawn DCO's configuration) | the same | 612 | 846 | 622 | |
| `logic` | a DCO sweep at tt, then Verilator | 208 | | | |
| `flow` | the OpenROAD flow on `cal_fsm` | 418 | | | |
| `reset` | Icarus | under 1 | | | |

The clean-clone CI run of commit 51f6b67 took 91.2 minutes on 8 cores and about 600 CPU-minutes, over the 45 minutes aimed at; on 2 cores it would not finish within 120 minutes. It ended in SIGNOFF FAIL on one item: the gain bench at ff_hot picked a low-edge code whose IF lay below 0.83 MHz and could not fit a whole cycle of it, because the bisection of the neighbouring coarse code read its first code 60 ns after a coarse change. The bisection now waits the coarse settle, and a low IF is fitted over 1.1 cycles; the gain figures at ff_hot come from `signoff sim signoff/codawake.toml gain --corner ff_hot --samples 0` on the mended bench (commit 5ec08c6). Every other row passed, and `signoff/dco.toml` ended in SIGNOFF PASS. Paused runs cut the simulated time of each receiver run by 40% (a wake run from 7.1 to 4.6 us), but the extracted DCO of the second layout, the longer settle waits after coarse changes, and the model, agreement, logic and flow benches with their faults took the saving back.

Two more clean-clone CI runs followed in this session, each with `../shared` beside the clone (notes under "CI at 91 minutes, three attempts toward 45" in `doc/notes.md`):

- Commit 2cccb82, with the KLU solver, receiver runs in fixed 62.5 ps steps, coarse trials decided from an early read, the drift bench's search on the DCO alone and the power bench's 0.4 us average: 64.6 minutes (spec 55.5, faults 8.9) and about 380 CPU-minutes. SIGNOFF FAIL on model_agreement at ff_hot (1.97 dB), because at 62.5 ps the IF at -80 dBm read 0.5 dB lower and wandered between fit windows. `signoff/dco.toml`: SIGNOFF PASS.
- Commit 8055298, the same on 40 ps steps, with the agreement bench fitted over six IF cycles: it was stopped 77 minutes after its start, unfinished (the agreement, drift and flow benches and the faults were still running or to come). Of the rows run by then, quiet failed at ss_cold (two edges, `wake` high at `cal_done`, margin 3.5 mV), because the early reads ended the search 0.67 us sooner (design notes); the wake bench's eight samples all woke with no quiet edge (margins 20.6 to 34.8 mV), and its runs took 718 to 853 s of CPU against 859 to 1001 s in the run of 51f6b67.

The committed benches keep KLU, the drift bench on the DCO alone and the power bench's 0.4 us average, and take their search timing, step and agreement fit from commit 6853d0b, whose landing CI passed; the CPU table above is that configuration's before KLU, which gave the same waveforms in 15% less time. No CI has run on the final commit in this session. Its wake bench at ss_cold (`signoff sim signoff/codawake.toml wake --corner ss_cold --samples 0` on commit 084b95d) reached the same code (56, 0), released `settle` at the same 1.9381 us and read the same 11.516 mV quiet margin as the CI run of commit 51f6b67, in 866 s of CPU against 1001 s. These steps are planned toward 45 and then 30 minutes:

- Faster recovery of the chain from the release of `settle` (the chain takes about 1.1 us in the whole receiver at tt; with 16 `lo_div8` cycles instead of 64 `wake` stayed high for 0.8 us after `cal_done`), so that the logic and the benches can release 16 cycles before `div_en` falls: 1 us less in each of the 20 receiver runs.
- The drawn DCO's coarse settling near its first layout's, with a smaller capacitor on vbp, so that the search waits 60 ns after a coarse change and the dco bench's band ends and fine sweeps need no long settles; with the chain held long enough before the release (the early-read search showed that it needs more than 1.3 us from the ring's start at ss_cold).
- The receiver on KLU throughout (done) and no other step size: 62.5 ps costs the agreement row its accuracy.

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
