Design review
=============

The plan was reviewed twice before design work started, by readers who had no part in it. The first
review (R1 to R13) worked concrete cases through the plan and ran trial circuits of its own. The second
(S1 to S4) read the plan and the specification only. Every finding that held was fixed in the plan or in
the design, and no limit of the specification was eased. The last column names the bench or test that
now covers the case. Figures come from the runs named in the README's table of results.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - R1
     - An AlN resonator (R_m 579 Ohm) as the inductor of a capacitive transformer gives at most 0.86 mS of
       inductive susceptance against 0.81 mS of capacitive load, so S11 stays near -1 dB and the match
       gives no gain.
     - serious
     - A coil L-section (Q 30) steps the 50 Ohm source up to the mixer gate, where a 3 kOhm poly bias
       resistor sets the real part. A SAW-class resonator (R_m 20 Ohm, Q 2000, C_0 2 pF) sits in series as
       the band filter. The front end was tuned in AC before the mixer was sized.
     - ``s11`` at every corner, which also prints the EMF-to-gate gain with the LO gate high and low
   * - R2
     - A directly switched MOS unit moves a 70 fF ring node by 0.35 to 0.7 fF, a fine step of 1.4 to
       4.5 MHz against the 1 MHz limit.
     - serious
     - The fine bank reaches one ring node through a series coupling capacitor with a fixed shunt on the
       bank side.
     - ``dco`` (step_mhz, fine_lsb_mhz) at every corner and in eight mismatch samples
   * - R3
     - The mixer's mean current halves when the LO starts, a 0.3 V step into the first IF stage. Without
       help the chain needs 5 to 7 us to recover and the detector crosses the threshold on the way.
     - serious
     - Switches short each Cz and the input coupling's bias resistors while ``settle`` is high. The
       receiver benches hold ``settle`` and ``div_en`` high for their first microsecond.
     - ``wake`` (quiet, quiet_mismatch), which fails when ``wake`` is high as the quiet window opens
   * - R4
     - A starved ring spans about 0.65 times its typical frequency at ss_cold and 1.45 times at ff_hot,
       so a 280 to 560 MHz range misses 408 MHz at ss_cold.
     - serious
     - Six coarse bits over about 260 to 770 MHz at tt. The ring is starved on the NMOS side only, because a
       ring starved on both sides stopped at ff_hot and had no headroom at ss_cold, and its starving current
       is a PMOS threshold over R, which narrows the corner spread to 0.75 times tt at ss_cold and about 1.0
       times at ff_hot.
     - ``dco`` (f_low_mhz, f_high_mhz) at every corner; the crossings are still to be run
   * - R5
     - The FSM runs on the DCO, so its first trials come while the bias is still settling. A reading 5.5%
       low during the MSB trial keeps a wrong bit and the receiver stays deaf.
     - serious
     - Wait two reference periods, count in a 12-bit saturating counter, recount the kept code and
       restart once if it misses by more than 3 counts.
     - ``tests/test_search.py`` (a curve that reads low during the first trials restarts once and then
       reaches the right code)
   * - R6
     - A supply-independent starving current gives about -220 MHz/V and +1.3 MHz/K, so the IF leaves its
       window after a few millivolts or under 1 K.
     - serious
     - Still open. A vdd/R current gave 455 MHz/V, because with unstarved pull-ups the starved edge only
       falls to the next stage's trip point, a PMOS threshold below vdd. A PMOS threshold over R brought it to
       244 MHz/V and -0.30 MHz/K, still far from the 25 MHz/V and 0.15 MHz/K budgets. The host recalibrates
       by reset.
     - ``drift`` (if_shift_mhz, with the supply and temperature pushing printed); listed in the open items
   * - R7
     - Scaled from a small ring, a 150-device receiver costs 42 to 100 s of CPU per simulated
       microsecond, so a whole run takes 43 to 50 minutes on 8 cores.
     - serious against the CI aim
     - The settle switches shorten every receiver run, the wake run stops at its first edge in the burst,
       and the measured rate and CI time are recorded.
     - README (simulation rate and CI time)
   * - R8
     - A gated TSPC prescaler leaves its dynamic nodes floating, which drift to mid-rail at 85 C, draw
       crowbar current and can clock the FSM late.
     - minor
     - ``div_en`` forces a static level in every stage, and the prescaler input is gated inside the DCO.
     - ``dco`` (prescaler_off_ua at every corner)
   * - R9
     - ``wake`` is live during calibration, so the LO start and the last code change fire the slicer.
     - minor
     - ``wake_out`` is ``wake`` gated by ``cal_done`` in the calibration logic.
     - the logic's bench (pending with the logic)
   * - R10
     - A 60 fF mixer LO gate with its taper needs about 80 uA of buffer current, not 50 uA.
     - minor
     - The LO switch M2 is W = 4 um, well under 30 fF.
     - ``power``
   * - R11
     - A 50 ns code slot holds two whole ``div8`` periods only above 320 MHz.
     - minor
     - The DCO bench times the ring at ``lo`` over whole cycles and checks ``div8`` at both ends.
     - ``dco`` (div8_ratio_low, div8_ratio_high)
   * - R12
     - A 10 dB weak-inversion stage saturates near +-0.21 V, so the detector moves only about 70 mV at
       ss_cold against a 40 mV threshold and a 12 mV 3-sigma offset.
     - minor
     - The last IF stage is sized for +-0.3 V and the threshold stays at 20 to 30 mV.
     - ``wake`` (wake_mismatch, quiet_mismatch)
   * - R13
     - With the LO gate held on, the IF filter capacitor shorts the RF, so one .noise run at the IF misses
       the source, resonator and M1 noise converted from the RF.
     - minor
     - Two .noise runs, one at 403.5 MHz without the IF filter capacitor and one at the IF, with both
       sidebands folded and M1's IF-band noise at half duty.
     - the model's sensitivity (pending with the model)
   * - S1
     - With a 2 mV offset in the first stage and every Cz shorted, the IF output sits near 0.2 V and
       ``wake`` is high. If ``cal_done`` rose as ``div_en`` fell, ``wake_out`` would wake the host with no
       carrier, and a bench that only checks ``wake`` when its quiet window opens would not see it.
     - serious
     - The settle switches have their own input, ``settle``, which the logic releases 64 ``lo_div8``
       cycles (1.28 us at 401 MHz) before ``div_en`` falls and ``cal_done`` rises. The wake bench releases
       ``settle`` at 0.5 us and ``div_en`` the same 64 cycles later, and counts every ``wake`` edge from
       ``cal_done`` on, a high level at ``cal_done`` included.
     - ``wake`` (quiet, quiet_mismatch)
   * - S2
     - The LO is calibrated with the prescaler running and used with it stopped. A 0.1 fF change of the
       ring's load moves the IF by 0.5 MHz, and no row sees it.
     - serious
     - ``lo_pre`` comes from its own buffer that always runs, with the gate after it. The DCO bench
       prints the LO shift between ``div_en`` high and low at the calibrated code.
     - ``dco`` (lo_shift_mhz, 0.0 MHz at tt and 0.05 MHz at ss_cold); calibration_if from the ``div_en``
       low curve is pending with the model
   * - S3
     - A coarse step larger than the fine range leaves a hole near 401 MHz that the end-point rows and a
       step between adjacent fine codes cannot see.
     - serious
     - ``dco_step`` is the largest gap between neighbouring reachable frequencies from 396 to 408 MHz,
       taken across every coarse and fine code.
     - ``dco`` (step_mhz) at every corner and in eight mismatch samples; ``tests/test_search.py`` (a hole
       ends in a miss)
   * - S4
     - Two restarts take 42 reference periods, 1.28 ms against the 1 ms limit, and the outcome of a final
       miss was undefined.
     - serious
     - One restart only (29 periods, 0.89 ms). After a final miss ``div_en`` falls, ``cal_done`` stays low
       and ``cal_error`` rises, so ``wake_out`` stays gated and the host can see the failure.
     - ``tests/test_search.py`` (restart and final miss); the logic's bench is pending with the logic

Review after the first landing
------------------------------

The landed receiver was read again with its netlists, decks, run folders and a clean-clone CI run, and with
board-only transient runs at the receiver's integration settings. The findings below were fixed in the
design or the benches; the figures come from the runs named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - V1
     - Receiver runs on fixed 40 ps Gear steps damp and detune the board's resonator (loaded Q about 550):
       the board alone gives 0.65 mV at the gate against 2.91 mV in AC, so the gain row read 45 dB and three
       mismatch samples never woke.
     - serious
     - Fixed trapezoidal steps, which only detune, with every L and C of the board scaled by
       (wh/2)/tan(wh/2) at 403.5 MHz for the bench's own step (0.99914 at 40 ps). The board file keeps its true values.
     - ``board_loss_db``, printed by every receiver bench; ``tests/test_receiver.py``
       (prewarped board within 0.01 dB of AC at the receiver's step, 2.7 dB lost without it at 40 ps)
   * - V2
     - The gain bench moved the RF by the LO's residual (up to +0.18 MHz), where the resonator's slope
       costs 0.9 dB, and aimed at 1.7 and 3.3 MHz while the row holds from 1.5 to 3.5 MHz.
     - serious
     - The RF stays at 403.5 MHz in every bench. The gain bench takes the codes whose IF lies at or just
       beyond 1.5 and 3.5 MHz and the one nearest 2.5 MHz from a sweep of the listening DCO, steps them in
       one transient with a settle pulse at each step, and prints each IF measured in the run.
     - ``gain`` (gain_db with if_mhz_low, if_mhz_mid, if_mhz_high); ``tests/test_receiver.py`` (code choice)
   * - V3
     - At ss_cold ``wake`` was still high 1 us after the settle switches opened, when the bench raised
       ``cal_done``, and fell two edges later. The logic was to wait a whole reference period, which no
       receiver run can afford.
     - serious
     - The logic and the wake bench use the same interval of 64 ``lo_div8`` cycles (1.28 us at 401 MHz)
       from the fall of ``settle`` to the fall of ``div_en``. The chain recovers within it because each split
       stage now shorts its own outputs while ``settle`` is high, so Cz settles to its pair's offset behind
       the short and the release leaves only switch charge.
     - ``quiet``, ``quiet_mismatch``
   * - V4
     - The start-up bench measured settling against the final current, so a bias that never starts read
       0 us and met ``bias_startup``.
     - minor
     - Settling is measured against the operating point's current, and a core that never comes within 2%
       reads the whole 100 us window.
     - ``bias_startup`` and ``bias_level``, each failed by the planted start-up fault
   * - V5
     - The first CI took 78 minutes on 8 cores, and a 2-core machine would not finish within 120 minutes.
     - serious against the CI aim
     - Prewarped fixed 40 ps steps with the KLU solver instead of shorter ones, and every
       receiver bench is one run of the whole receiver
       in the shared ngspice library, paused between steps: the search's trials follow each other in it (the
       ring and its bias start once), then the release of ``settle`` and ``div_en``, then the bench's own
       phases (one gain transient per corner, wake runs stopped at the first edge). The dco bench's sweeps
       share one run the same way, and the model's search runs the DCO alone in one run. Every command bench
       prints its CPU seconds.
     - CPU table and CI time in the README
   * - V6
     - A configuration of kind analog for the drawn DCO must include a locked limits file of its own name.
     - serious
     - The locked ``signoff/dco.limits.toml`` (three corners, one row ``dco_step_drawn``) is included by
       ``signoff/dco.toml``.
     - ``signoff run signoff/dco.toml`` in CI
   * - V7
     - The logic's bench runs at one corner and benches share no results, so it cannot read the tuning curves
       that other corners' runs make.
     - serious
     - The logic bench sweeps its own tt curve of the drawn DCO (the codes that any path of the search can
       reach, 18 codes in two sweeps) and adds the search's synthetic curves (three linear curves, a wide fine
       step, the bit order, a settling bias with one restart, a hole that ends in a miss).
     - ``logic_checks``, ``logic_failures``
   * - V8
     - The RTL counts floor(N) or floor(N) + 1 edges in a reference period by phase, while the Python search
       floors, so a correct RTL may end one fine code away from the Python search on the same curve.
     - serious
     - The bench feeds the RTL's own counts, trial by trial, to the Python search and compares every code,
       flag and period count exactly. Each count is checked against the pair that its phase allows. A trial
       opens on a reference edge that crossed the synchroniser on cycles of the previous code and closes on
       one that crossed on cycles of the new code, so after a large code step the window differs from the
       reference period by about two clock periods' difference; the bench widens the pair by exactly that
       range and keeps it at floor(N) and floor(N) + 1 wherever the code did not change.
     - ``logic_failures``; ``tests/test_logiccheck.py``; the planted fault ``cal_fsm_target_slip``
   * - V9
     - A -20 dBm burst saturated the chain, and after it the split-tail capacitors, charged unevenly, slewed
       back at about I_tail/Cz (0.13 V/us) while the two split stages rang, so ``wake`` never fell in 5 us
       with no input. A 0 bit after a 1 bit at 100 kb/s would read as 1.
     - serious
     - Partly fixed. The coupling's settle switches no longer rectify the burst (two pfets in series with
       their wells on the middle node), the coupling's high-pass moved to 60 kHz, and Cz to 7.7 pF, so the
       slicer now falls 1.8 (ff_hot), 2.3 (tt) and 2.9 us (ss_cold) after a burst at the mixer's -20 dBm IF
       level, against 2 us. Each split stage's corner follows gm over Cz, so the 0.8 MHz high-pass limit at
       ff_hot holds ss_cold back. The mixer's own mean output also falls by 0.36 to 0.51 V at -20 dBm while
       its quiet reference's does not, which stretches the recovery to 2.6 us or more. Both stay open in
       ``signoff/pending``; a replica gate driven in part from the RF is the proposed mixer fix.
     - the ``ifchain`` bench's ``recovery_us`` and ``recovery_shift_us`` at three corners and at the crossings
       (run by ``signoff sim``, since no locked row uses that bench)


Review after the specification was signed off
---------------------------------------------

The signed-off receiver was read again for what a user meets and no row sees: how often it wakes its host for
nothing, whether a 0 reads right after a strong 1, and what CI costs. Rows W5, W8 and W9 (the LO's drift) belong
to the regulated ring supply and the tracking mode, which come next.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - W1
     - The model decided on the IF envelope, one look a bit, so its bit error floors (1.3e-6 to 4.2e-4 at
       -55 dBm) were that statistic's false alarms, tens to thousands of false wakes a second, while seeded-noise
       runs of the transistors showed a detector output of well under a millivolt rms with a heavy exponential
       tail, and no figure gave the false-wake rate.
     - serious
     - The model decides on the detector's output. A max-follower of two weak-inversion followers onto one
       capacitor is linear in exp(d/b), so d = b ln(LPF[cosh(a v)]): a and b are fitted on the transistor law run
       (within 0.3 mV), the pole comes from a common-mode step, and seeded Gaussian records with the model's
       spectrum give the output's exceedances and rising crossings. False wakes are the rising crossings of the
       threshold's low 3-sigma end, counted to about 9 mV and extrapolated beyond on an exponential tail fitted
       over three decades. The threshold was made flat over the corners (25.7 to 26.1 mV, a CTAT and a PTAT
       share) and its offset sigma brought from 3.8 to 1.2 mV, which meets one false wake an hour at every corner
       (0.016, 0.021 and 0.0045).
     - ``model`` (false_wakes_per_hour, tail_slope_mv, tail_from_mv, tail_to_mv); ``codawake.budget`` in
       ``make check``; the planted fault ``slicer_threshold_digit``; ``tests/test_model.py`` (closed-form
       ln cosh tail, Rice crossing rate, synthetic exponential tail, short and garbled records)
   * - W2
     - The sensitivity row stood on the same statistic, and the offset sigma came from 8 copies.
     - serious
     - Bit errors from the detector's output with the tone and the noise together, the sensitivity at the
       threshold's high 3-sigma end, the offset sigma from 32 fixed-seed copies, and the floor at -40 dBm printed.
     - ``sensitivity`` (model), ``ber_floor``
   * - W3
     - The quiet margin at ss_cold was 11.5 mV against a 3-sigma offset of 9.4 mV, and the mismatch samples ran
       at tt alone.
     - serious
     - The flat threshold gives 20.0 mV of quiet margin at ss_cold against a 3-sigma offset of 3.7 mV. The
       wake bench's eight samples ran once at ss_cold and at ff_hot (``make extremes``). At ff_hot every sample wakes with no quiet edge and 20.3 to 27.8 mV of margin. At ss_cold samples 2 and 6
       still hold ``wake`` high at ``cal_done`` for 0.10 to 0.12 us after the settle release, with the envelope
       22 to 28 mV under the threshold, so the chain's and comparator's recovery from the release is the
       remaining cause; it stays open.
     - the README's record of the extremes; ``signoff/pending`` (quiet_extremes)
   * - W4
     - After a 10 us burst at -20 dBm ``wake`` stayed high for 4.6 us and rose again inside the next bit, because
       the mixer's mean output falls by 0.5 V at that level while its quiet reference does not.
     - serious
     - Not fixed. The recovery bench now puts the mixer in the path. A rectifier replica of M1's kind on
       ``rf`` cancelled most of the shift but raised the noise at the detector by 1.5 dB and the false wakes to
       35 to 380 an hour, so it was not kept; a rectifier chopped by the LO as M1 is, is the next attempt.
     - ``recovery`` and ``recovery_low`` (run by ``signoff sim``; no locked row uses them);
       ``signoff/pending`` (mixer_mean_shift, if_overload_recovery)
   * - W6
     - A video filter of 150 to 300 kHz alone takes more than the 2 us recovery.
     - serious
     - No video filter was added: the detector's own pole (0.12 to 0.18 us) with the flat threshold and smaller
       offsets meets the false-wake budget.
     - ``model`` (detector_tau_us, recovery_us)
   * - W7
     - Crossings counted at one low threshold cannot vouch for one event an hour.
     - serious
     - The rate comes from the detector's law, counted over about 0.1 s of seeded noise and extrapolated on a
       tail fitted over at least three decades, its range and slope printed. A seeded-noise transistor run of
       0.2 ms at each corner checks the law: its input is within 3.5% of the model's rms, and the law counts 1.7 to
       3.7 times the transistors' crossings at 2 and 3 sigma, so the extrapolation errs toward more false wakes.
     - ``model`` (check_* and law_rate_* figures)
   * - W10
     - The plan's cost measures save about 15%, not the 34% that 240 CPU-minutes needs.
     - serious against the CI aim
     - Partly met. The clean-clone CI of commit 964eb4c took 39.0 minutes on 8 cores and about 201
       CPU-minutes on this session's machine, which runs the whole receiver three to four times faster than the
       earlier ones; the 30-minute aim is not met. The README holds a per-bench target table for the slower
       machines that sums under 240 CPU-minutes, and the design notes ask for the locked rows of the wake, quiet,
       gain and agreement benches to move to one receiver run a corner. The gain bench's interpolated edges and
       the model's law runs added to the cost.
     - the README's CPU tables; ``signoff/pending`` (ci_time)
