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

The DCO is drawn in Magic and every bench runs its capacitance-only extraction; the other blocks are schematics with the kit's junction areas. Every figure below comes from ngspice with the SKY130 models through `signoff`, in the clean-clone `bash .ci/run` of commit 964eb4c on 2026-12-22 (8 cores, an empty HOME and `../shared` beside the clone; 39.0 minutes, SIGNOFF OPEN with only the regulator's two rows open, SIGNOFF PASS for the drawn DCO, every fault caught), read from its run folders, except where a section names another run. Receiver figures (power, gain, wake, quiet) come from the whole receiver behind the board model, each at the DCO code that the calibration search reached on that corner's or sample's own receiver; "DCO drawn" marks them. Model figures come from `codawake/model.py` with every parameter from block runs at the same corner.

| Row | Limit | tt | ss_cold | ff_hot | Mismatch, 8 samples at tt | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Supply power at 1.8 V, 27 C (uW) | at most 450 | 305.7 | 311.3 | 313.5 | | DCO drawn | met |
| Conversion gain, IF 1.5 to 3.5 MHz (dB) | at least 50 | 57.26 | 58.08 | 56.46 | | DCO drawn | met |
| Gain at 1.5 MHz, middle, 3.5 MHz, each edge interpolated between codes on either side (dB) | | 57.81, 58.06, 57.26 | 60.08, 59.10, 58.08 | 56.82, 56.93, 56.46 | | DCO drawn | printed |
| S11 at 403.5 MHz, AC with the mixer's LO gate held high and held low, the worse (dB) | at most -8 | -9.92 | -10.47 | -9.26 | | schematic | met |
| DCO lowest frequency (MHz) | at most 396 | 303.7 | 180.5 | 331.6 | 277.4 to 323.5 | extracted | met |
| DCO highest frequency (MHz) | at least 408 | 675.9 | 431.3 | 740.0 | 648.3 to 703.8 | extracted | met |
| Largest gap between reachable frequencies, 396 to 408 MHz (MHz) | at most 1.0 | 0.513 | 0.438 | 0.608 | 0.478 to 0.572 | extracted | met |
| Wake edges in a 4 us burst at -50 dBm | at least 1 | 1 | 1 | 1 | 1 in every sample | DCO drawn | met |
| Wake edges with no input, from cal_done | 0 | 0 | 0 | 0 | 0 in every sample | DCO drawn | met |
| Quiet margin, threshold minus envelope (mV) | | 25.4 | 20.0 | 23.6 | 23.4 to 29.9 | DCO drawn | printed |
| Wake delay at -50 dBm (us) | at most 3 (plan) | 0.43 | 0.52 | 0.36 | 0.37 to 0.97 | DCO drawn | met |
| Board loss at the gate against AC (dB) | | -0.0008 | -0.0008 | -0.0008 | -0.0008 | | printed |
| Sensitivity, 1e-3 bit errors at 100 kb/s, worst IF, threshold at its high 3-sigma end (dBm) | at most -55 | -65.3 | -66.3 | -63.0 | | model | met |
| False wakes an hour, threshold at its low 3-sigma end | at most 1 (plan) | 0.016 | 0.021 | 0.0045 | | model | met, an extrapolation (below); judged by `make check` |
| Bit error floor at -40 dBm, worse threshold end | | 5.2e-14 | 1.2e-13 | 6.7e-15 | | model | printed |
| IF of the carrier after calibration (MHz) | 1.5 to 3.5 | 2.53 | 2.02 | 2.56 | | model, DCO drawn | met |
| Calibration time (ms) | at most 1.0 | 0.488 | 0.488 | 0.488 | | model | met |
| Model against transistors, detected envelope (dB) | at most 1.5 | 0.45 | 0.98 | 0.71 | | model, DCO drawn | met |
| Bias settling after a 1 us supply ramp (us) | at most 50 | 1.64 | 1.92 | 1.38 | | schematic | met |
| Bias current against its operating point (%) | at most 2 | 0.0004 | 0.00001 | 0.0003 | | schematic | met |
| Bias loop gain | at most 0.8 | 0.365 | 0.368 | 0.365 | | schematic | met |
| Logic bench: checks, failures | at least 10, 0 | 4776, 0 | | | | Verilator | met |
| Unknown outputs after reset | 0 | 0 | | | | Icarus | met |
| Routing violations; worst setup and hold slack, slow and fast Liberty with 5% derate (ns) | 0; at least 0 | 0; 0.746, 0.090 | | | | OpenROAD | met |
| Regulator loop phase margin; start-up (reg_loop, reg_startup) | at least 45 deg; at most 50 us | | | | | | not built yet (open) |
| Sensitivity, stretch (dBm) | at most -65 | -65.3 | -66.3 | -63.0 | | model | unmet at ff_hot, printed |
| IF drift over a 10 C step (MHz), stretch | at most 1.5 | 2.32 | 13.26 | 7.08 | | DCO drawn | unmet, printed |

S11 with the LO switching is not measured by the project.

The drawn DCO alone (`signoff/dco.toml`, row dco_step_drawn, SIGNOFF PASS in the same run) reads 0.513, 0.438 and 0.608 MHz at tt, ss_cold and ff_hot, and passes DRC in Magic and KLayout and LVS in netgen, with 1326 fF of extracted wiring on a cell of 24,907 um2 (`doc/dco_layout.png`). Its base leg carries the current that lets ss_cold reach 431 MHz, so every coarse carry is one unit, and its fine LSB near 401 MHz, from the fine curves, is 0.50, 0.57 and 0.57 MHz at the three corners. In eight mismatch samples at ss_cold (`signoff sim signoff/dco.toml dco --corner ss_cold --samples 8` on the same layout) it tops out at 415 to 450 MHz. In eight samples at ff_hot (`signoff sim signoff/dco.toml dco --corner ff_hot --samples 8` on commit 1b39573, Gear steps with KLU) its largest step is 0.51 to 0.67 MHz and its range runs from 301 to 353 MHz up to 698 to 771 MHz. At the five crossings of `doc/crossings.md` the final layout keeps every DCO row (largest step 0.37 to 0.77 MHz).

### The decision and its noise

The slicer decides on the detector's output, so the model does too. The detector is a max-follower, two followers in weak inversion onto one capacitor against a constant sink, whose equation is linear in exp(d/b): its output is d = b ln(LPF[cosh(a v)]) for a differential input v, with one pole. The model fits a and b on the transistor law run of the chain and detector (within 0.05 mV at tt, 0.3 mV at ss_cold), takes the pole from a common-mode step at the detector's inputs (0.15, 0.18 and 0.12 us), and feeds the law seeded Gaussian records shaped like its own noise spectrum at the detector's input (23.8, 22.3 and 25.3 mV rms at 2.5 MHz). Its noise is an estimate from two `.noise` runs with the mixer's LO gate held on, as the design review describes.

- False wakes are the rising crossings of the threshold by the output with noise alone, with the threshold at the low 3-sigma end of its offsets (25.7, 26.1 and 25.8 mV less three times 1.22, 1.23 and 1.19 mV, the sigma of 32 fixed-seed copies of bias, chain, detector and slicer). About 0.1 s of seeded noise counts them down to about 9 mV above the quiet output. Beyond that they are an extrapolation of an exponential tail fitted over three decades of rate (3.9 to 9.3 mV at tt, one e-fold every 0.76, 0.79 and 0.73 mV at tt, ss_cold and ff_hot), which puts 0.016, 0.021 and 0.0045 false wakes an hour at the low end and 1.3e-4, 1.9e-4 and 3.4e-5 at the nominal threshold (`doc/false_wakes.png`). `make check` fails when the model's figure passes one an hour at any corner, because signoff's goals read only the figures of specification rows.
- A seeded-noise transistor run of 0.2 ms at each corner checks the law: the chain, detector and slicer behind the mixer with its LO gate held on, driven by a seeded noise current at the mixer's output that gives the model's density at the detector. Its detector input reads 2.2 to 3.2% below the model's rms, its output 0.59, 0.60 and 0.55 mV rms against the law's 0.71, 0.73 and 0.68 mV, and the law counts 1.7 to 2.1 times the transistors' crossings at 2 sigma and 2.4 to 3.7 times at 3 sigma, so the extrapolation errs toward more false wakes.
- Bit errors count a missed 1 (the output of the tone and noise below the threshold at an instant, which takes in the detector's IF ripple), a false 0 (the output of the noise above it) and a 0 after a 1 (the residual that the chain's recovery leaves half a bit later). The sensitivity is judged with the threshold at its high 3-sigma end, and the bit error curves (`doc/ber.png`) at the worse end.


### Recovery from a strong burst

The recovery bench runs the mixer cell, the IF chain, the detector and the slicer from the bias cell, with a bench LO at 401 MHz whose source is shaped to give the drawn buffer's edges at the mixer's LO gate (246 and 178 ps at tt, 285 and 184 ps at ss_cold, where the buffer's 5.1 kOhm pull-up cannot reach 244 ps) through the buffer's own resistance. The carrier reaches the gate at the level that the board's AC gain gives for each input. After the settle release come 10 us bursts at -50, -35 and -20 dBm with 100 ns edges, each followed by a 10 us zero bit. No locked row uses the bench, so CI does not run it. The figures come from `signoff sim signoff/codawake.toml recovery --corner tt,ss_cold,ff_hot --samples 0` on commit d616b8e (64 us simulated, about 840 s of CPU a corner).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Slicer fall after -50 / -35 / -20 dBm, 2 us budget (us) | 1.06 / 2.03 / 4.19 | 1.27 / 2.74 / 5.38 | 0.89 / 1.54 / 2.98 |
| Edges in the zero bit after the fall, -20 dBm | 2 | 2 | 2 |
| Mean of ifo minus ifref, burst against quiet, -35 / -20 dBm (mV) | -27 / -595 | -44 / -575 | -22 / -522 |

The mixer's mean shift is the larger part: M1 rectifies the carrier and its mean current rises, while the quiet reference does not, so the chain sees a step of about 0.6 V at both edges of a -20 dBm burst. A rectifier replica of M1's kind cancelled most of it but was not kept, because its noise broke the false-wake budget (design notes). Both budgets stay in `signoff/pending`.

### Quiet in mismatch at the extremes

`make extremes` runs the wake bench's eight mismatch samples at ss_cold and ff_hot, outside CI. At ff_hot (commit d616b8e) every sample wakes, with no quiet edge, 20.3 to 27.8 mV of quiet margin and 0.34 to 0.48 us of wake delay. At ss_cold (commit 739e552, whose detector and slicer the final commit keeps) every sample wakes with 20.1 to 28.2 mV of margin, but in samples 2 and 6 `wake` is still high at `cal_done` and falls 0.12 and 0.10 us later, two quiet edges each, from the chain's and comparator's recovery after the settle release; the same samples and sample 8 failed with the earlier threshold. It stays open in `signoff/pending`.

Rows that are not met yet, budgets of the plan that are not met, and parts that are not built yet are listed in `signoff/pending`, which CI prints.

## Receiver integration

The receiver benches run ngspice with fixed 40 ps trapezoidal steps (`trtol=1e9` turns the step control off), 62 steps in a carrier cycle, and the KLU solver, which gives the same waveforms as the default one in 15% less time. Error-controlled steps let the numerical LO wander by up to 1 MHz, and the LO that leaks to `rf_in` then rings the board's resonator into a false IF. Gear steps of the same size damp that resonator (loaded Q about 550) by 13 dB, while the trapezoidal rule loses nothing and only detunes every reactance by tan(wh/2)/(wh/2). The benches therefore prewarp the board: they scale every L and C of `board/frontend.spice` by p = (wh/2)/tan(wh/2) at 403.5 MHz for their own step (0.99914 at 40 ps), through the subcircuit's `prewarp` parameter, and leave its loss resistors at their true values. Each receiver bench first runs the board alone, loaded as the mixer's gate (3 kOhm and 30 fF), in AC and in its own fixed steps, and prints the difference as `board_loss_db` (the phasor is fitted on the simulator's own points; a fit of their linear interpolation read 0.007 dB low at 40 ps). The RF stays at 403.5 MHz in every bench. Fixed steps time a ring edge to a few picoseconds, so that a 12 ns window reads a fine code a few tenths of a MHz off; the DCO's own rows are therefore judged in error-controlled Gear steps of at most 50 ps (`codawake/spice.py`), which give smooth fine steps. Steps of 62.5 ps were tried for the receiver and cost a third less, but at ff_hot the IF at -80 dBm read 0.5 dB lower and wandered by 6% between 3-cycle windows, and the agreement row failed there (the clean-clone CI run of commit 2cccb82; see the design notes).

Each receiver bench is one run of the whole receiver deck in the shared ngspice library, which the bench pauses and resumes (`codawake/session.py`). The run starts with `settle` and `div_en` high, as calibration holds them, and the calibration search takes its trials in it one after another: the bench stops the transient at the end of each trial, times the LO over whole cycles, and changes the code pins' sources for the next trial. After a coarse change a trial waits 150 ns, after a fine change 60 ns. The drawn DCO's bias settles slowly after a coarse change, because of the capacitor on vbp that keeps its fine steps clean: alone at tt it comes within 0.5 MHz of a one-code step and within 2 MHz of a 95 MHz jump in 150 ns, so the early coarse trials read up to a few MHz off, while the trials near 401 MHz, which decide the code, read within about 0.3 MHz. A real trial lasts a whole reference period (30.5 us), so only the benches see this. The first trial waits 310 ns, while the ring starts and its bias settles. When the search ends, the run goes on at the calibrated code as the logic leaves it: `settle` falls, and `div_en` falls and `cal_done` rises 64 `lo_div8` cycles later (1.28 us at 401 MHz). The wake bench's burst and the gain bench's codes follow in the same run. A deck of the DCO alone would not serve the search in mismatch, because a sample draws its devices in netlist order and the DCO alone would be another draw.

## Simulation cost

The whole receiver, about 270 devices and the extracted DCO's 1.3 pF of wiring, ran at about 50 s of CPU per simulated microsecond on one thread with the settings above in the CI run of commit 964eb4c, with every core busy; the CI runs of earlier sessions, on other machines, took 150 to 200 s. The table gives each bench's CPU seconds in that run as the command benches print them (`cpu_s`, the CPU of the bench's own process, in which a paused run simulates, and of its ngspice runs). The plain decks (`startup`, `loop`, `s11`) take a few seconds each.

| Bench | Simulations | tt | ss_cold | ff_hot | 8 samples at tt |
|---|---|---|---|---|---|
| `wake` | one run: search, release, 1 us quiet, burst to the first edge (about 4.6 us) | 234 | 231 | 212 | 218 to 258 each, 1877 in all |
| `power` | one run: search, release, 0.4 us listening (about 3.7 us) | 210 | 208 | 206 | |
| `gain` | one run: search, listening sweep, five codes, each behind its own settle pulse, fitted once three windows agree (17 to 19 us) | 885 | 873 | 750 | |
| `agreement` | the model's block runs, then one run: search, release, 3.2 us at -80 dBm | 290 | 286 | 278 | |
| `drift` | the DCO alone for the search and at three conditions | 101 | 97 | 97 | |
| `model` | the DCO alone for the search, the blocks at the corner, 32 offset copies, the detector's pole, a 0.2 ms seeded-noise run, the law's records | 268 | 286 | 280 | |
| `dco` (receiver configuration) | the DCO alone in one run, the codes its rows use | 190 | 256 | 175 | 159 to 185 each, 1399 in all |
| `dco` (drawn DCO's configuration) | the same | 190 | 255 | 195 | |
| `logic` | a DCO sweep at tt, then Verilator | 68 | | | |
| `flow` | the OpenROAD flow on `cal_fsm` | 169 | | | |
| `reset` | Icarus | under 1 | | | |
| `recovery`, `recovery_low` (not in CI) | mixer, chain, detector and slicer with a bench LO, three 10 us bursts and zero bits (64 us) | 840 | 848 | 828 | |

The specification's benches took 9,925 s of CPU in all, the drawn DCO's configuration 640 s, and the faults about 1,500 s (the mixer fault reruns the model at three corners, 900 s, and the threshold fault runs it at tt twice, clean and planted), about 201 CPU-minutes in all. The whole run took 39.0 minutes on 8 cores (spec 24 minutes, faults 15), against 91.2 minutes for commit 51f6b67 and 82 minutes at the landing of commit 5b5f57a on the earlier machines. The 30-minute aim is not met, and a slower machine would need the targets below. The gain bench's interpolated edges cost about 1.7 times its old simulated time, and it is now the largest bench.

### Targets

A 2-core machine needs the whole run under 240 CPU-minutes. On this session's machine the run took about 201, but the machines of the earlier sessions ran the whole receiver three to four times slower. The targets below hold at their 150 s of CPU per simulated microsecond and sum to 239 minutes. They need one receiver run a corner for wake, quiet, gain and agreement (the locked figures must move to one bench, requested in the design notes), the chain's recovery from the release within 16 `lo_div8` cycles, and the DCO's coarse settle back near 60 ns (the capacitor on vbp), which shortens every search from about 1.9 to 1.1 us.

| Bench | Runs | Simulated us a run | CPU s a run | CPU s in all | CI 51f6b67 (and the gain bench now), in all |
|---|---|---|---|---|---|
| `receiver` (wake, quiet, gain, agreement) | 3 corners | 9 (search 1.1, release 0.3, quiet 0.5, burst 1, five gain codes 1.2 each) | 1350 | 4050 | about 15,000 (wake, gain, agreement) |
| `receiver` in mismatch (wake, quiet) | 8 samples | 2.8 | 420 | 3360 | 7240 |
| `power` | 3 corners | 2.5 | 375 | 1125 | 2414 |
| `dco`, both configurations | 14 runs | | 200 | 2800 | 8748 |
| `drift` | 3 corners | | 200 | 600 | about 750 |
| `model` | 3 corners | | 300 | 900 | about 1200 |
| `logic`, `flow`, `reset` | 1 each | | | 627 | 627 |
| faults | 6 | | | 900 | about 2300 |
| Sum | | | | 14,362 (239 minutes) | about 38,000 |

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
| `make extremes` | The wake bench's eight mismatch samples at ss_cold and ff_hot, outside CI, in `build/signoff/extremes` |
| `make falsewakes` | The model bench at one corner (`FAULT_CORNER`, tt by default) and the false-wake budget on its figures |
| `signoff sim signoff/codawake.toml recovery --corner tt,ss_cold,ff_hot` | The mixer and chain after bursts at -50, -35 and -20 dBm (`recovery_low` at a 1.5 MHz IF), outside CI |
| `make logic` | Builds the Verilator model of `cal_fsm` with the logic bench's harness |
| `make plots` | Draws the datasheet's curves from the run folders of `signoff run signoff/codawake.toml`; `python3 doc/plots.py RUN PLOT...` draws some of them from any run folder, such as a `signoff sim` one |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells: `bias`, `mixer`, `ifcouple`, `ifamp_split`, `ifamp`, `envdet`, `slicer`, `dco`, `prescaler` |
| `spice/` | Hand-written SPICE above the leaves: the IF chain and the top level `codawake` |
| `layout/` | The Magic script that draws the DCO, and the script for its picture |
| `board/` | The board model between the antenna port and `rf_in` |
| `benches/` | ngspice decks and the Python command benches |
| `codawake/` | Python: running ngspice in batch and as a paused session, waveform measurements, the calibration search, the DCO tuning sweeps, the chain's model with the detector's output law, the false-wake budget check, the logic bench's count checks and the flow's report reader |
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
