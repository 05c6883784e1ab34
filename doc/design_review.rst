Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases through it at the worst corner
and recomputing its budgets. Each finding below has been folded into the architecture. The last column
names the run that covers it; where that run belongs to later work, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - At ss and N = 15, a separate XNOR gate and AND gate ahead of the tristate array take 0.6 to 1.5 stage
       delays, so early edges keep the array on after their own rise and late edges meet it too late. The
       phase response then falls across refx and lock slides to the window's opening.
     - blocks lock at the corners and the phase error
     - Every unit is a single stack with r5, refx and g on device gates (N(r5)·N(refx)·N(g) to ground,
       P(r5)·P(refx)·P(g̅) to the supply). Only g = win·str[i] passes through a gate, and it settles before
       refx.
     - Injection bench c(δ) at N = 8 and 15, default word and word 15 (``make injection``), and the
       ``lock_corners`` row of the loop bench at every corner.
   * - R2
     - At tt, a window that opens two stage delays before refx enables the array while both inputs are low,
       which speeds falling r5 edges. The lock slope collapses and at N = 8 a second stable point half a
       period away catches about a quarter of start phases.
     - blocks the spur and lock at the corners
     - g reaches the array together with refx, so refx is high for the whole window and the pull-up half
       never conducts while it is open.
     - The injection bench prints the largest advance of a falling r5 edge. The start-phase sweep of 16
       points comes with the loop model.
   * - R3
     - At tt and N = 15, a lock point at mid-slope with word 15 corrects about 40 ps every reference cycle,
       a 50 MHz sawtooth on ``clk_out`` at −30.5 dBc.
     - blocks ``ref_spur``
     - The loop locks near the foot of c(δ), at 20 ps or less. The early sampler is placed a fixed
       τ-scaled time before refx to hold the edge there, and the default word keeps the slope at 0.3 or
       more at that point.
     - Injection bench c at the early sampler's instant; ``ref_spur`` in the loop bench at tt, N = 15.
   * - R4
     - Between ss at N = 15 and ff at N = 8, one sampler aligned to the output would place the lock point
       2.5 stage delays apart, because the receiver and buffer delays do not scale with τ. The point falls
       off the injection slope at two corners.
     - blocks the phase error and lock at the corners
     - Two samplers with two jobs. The early sampler holds the edge on the slope for the FTL, and the lag
       sampler compares ``clk_out`` with the reference so that an alignment integrator trims the τ-scaled
       chain (τ/8 steps over 4τ), stored per ratio.
     - ``phase_error`` in the loop bench at N = 8 and 15 at every corner.
   * - R5
     - On a wake at N = 15, a restart error of a quarter period with a one-sided, bounded correction takes
       8 to 41 cycles to lock. A ``run`` released by a logic flop varies by 3.4τ over the corners, and the
       first r5 edge after it falls.
     - blocks ``wake_lock``
     - ``run`` is released through the τ-scaled chain, so the first rising r5 edge lands 0 to 0.5τ after the
       lock point. The wake budget uses the bounded c(δ).
     - Comes with the loop model (wake restart swept over a whole output period) and the standby logic.
   * - R6
     - On a wake at tt, the standby bias differs from the active one by about 1 % of ring current, and a
       fine code frozen on an extreme modulator sample is up to 2 LSB off. Either keeps the phase out of
       50 ps until cycle 9 to 21.
     - blocks ``wake_lock``
     - On standby entry ``fine`` takes the rounded FTL word. On wake, ``fast`` bypasses the filter resistors
       with the full bias for two cycles before ``run`` is released.
     - The ``fast`` and ``low`` devices are in the bias DAC. The wake transient and the model's frozen-code
       case come with the standby logic.
   * - R7
     - At tt and N = 15, an FTL step of 1/16 LSB with three cycles of latency and the bias pole hunts by
       ±42 ps, past the 25 ps lock criterion, and a 5 MHz fine pole leaves 2.3 to 4.4 ps of modulator
       jitter.
     - blocks the lock rows, risks jitter
     - FTL step of 1/256 LSB, fine pole at 2 MHz or lower, and presets of the transistor loop within
       0.015 % of the free-running frequency.
     - The logic's testbench checks the step size. The loop bench finds its presets from static codes on
       the same deck and starts on the fractional word that puts the ring on its target, interpolated on
       the log of frequency between the two codes that bracket it; its static frequencies still move by
       0.03 to 0.05 % with the placement of the time points, which is more than the 0.015 % budget. The
       long run to the limit cycle comes with the model.
   * - R8
     - A power deck with the logic as kit cells, run from presets to lock, takes about 60 minutes.
     - blocks the power rows
     - The power deck starts in lock, runs 5 cycles and averages 4, and carries a ``minutes`` key.
     - Comes with the power bench.
   * - R9
     - A ring topping out at 1.1 GHz on the tt schematic reaches only about 786 MHz at ss, leaving 2 % for
       extraction, which costs 20 % or more.
     - risks ``band_high``
     - The top is budgeted at 1.25 GHz or more on the tt schematic with wire loads, with a fine span of 1.2
       band steps or more.
     - Ring bench at tt, ss and ff on the schematic, with estimated loads on r1, r3 and r5. The extracted
       run comes with the layout.
   * - R10
     - After a lost lock at tt, N = 15, the fine search starts at code 32 and runs ``clk_out`` 2.9 % fast for
       a whole count. A calibration that can't succeed retries every 4 µs for ever.
     - risks ``logic_bench``
     - ``oe`` holds ``clk_out`` low during every search. After one failed re-search the loop parks with
       injection off on the nearest code below N × 50 MHz, reports calibration failed and stops retrying.
     - Logic bench ``lost_lock``, ``lost_lock_park`` and ``cal_fails``, which check every ``clk_out``
       period and the rate while lock is low, and that no retry comes for 2,000 to 3,000 cycles.
   * - R11
     - A ratio step at N = 15 with the ring running through the change can land the edge anywhere in the
       period and close at the detuning rate, up to about 1.2 µs.
     - risks ``ratio_step_lock``
     - A ratio change stops the ring, loads the new entry and restarts as a wake does, about 14 cycles.
     - Comes with the loop model and the sequencer.

Second review
-------------

A second reading of the plan found six more cases. Each held for the plan as written. The last column
says what covers it; what is not built yet stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - Calibration runs with ``oe`` low, so ``clk_out`` never toggles, the lag sampler reads a constant and
       the alignment loop runs ``dly`` to one end. Every stored trim then starts up to 4τ from alignment.
     - blocks ``phase_error`` after calibration and ``wake_lock``
     - The output buffer drives a second output, a copy of its output stage with the same load, that
       ``oe`` never gates, and the lag sampler reads that copy.
     - Output buffer bench ``lag_skew_ps`` (0.25, 0.31 and 0.17 ps at tt, ss and ff, schematic) and its
       check that ``clk_lag`` toggles through every ``oe``-low window; the logic bench's
       ``cold_calibration`` checks the stored entries' lag balance.
   * - C2
     - A parked tile that cools by 10 °C drifts about 0.5 % while its ring is stopped and its code frozen.
       Injection only advances edges, so at wake the ring is outside its lock range, and the FTL needs
       hundreds of cycles.
     - blocks ``wake_lock`` after drift
     - In standby the logic restarts the ring at intervals with ``oe`` low so that the FTL refreshes the
       code, and that duty is counted in the standby power. The wake row is run after a temperature and
       supply change as well.
     - Logic bench ``standby_refresh``. The wake after drift in the model is not built yet
       (``case_standby_drift``).
   * - C3
     - A band step while tracking at 750 MHz reaches the ring through the faster band filter before the
       fine step that offsets it, so the ring runs about 4 % fast for tens of ns and slips cycles with
       ``oe`` high.
     - blocks clock integrity in tracking
     - A band step is made as a ratio change: ``oe`` low, ring stopped, bias settled with ``fast``, then a
       restart.
     - Logic bench ``band_step``, and its check on every cycle that the band never moves with ``oe``
       high. The model's run is not built yet (``case_band_step``).
   * - C4
     - ``oe`` or ``go`` switched on a reference edge while ``clk_out`` is high cuts its pulse to a runt,
       which some tile flops take as an edge and others do not.
     - blocks clock integrity at every stop and start
     - ``oe`` is retimed in the output buffer by a flop clocked from r5, so it acts only just after a
       falling edge (see D7), the
       logic drops ``go`` one reference cycle after ``oe`` and raises ``oe`` only with the ring running, and
       the benches check the shortest pulse at each stop and start.
     - Output buffer bench ``min_pulse_ps`` and ``runt_count`` over 16 ``oe`` phases at tt, ss and ff;
       the logic bench's runt and go-after-oe checks in every case.
   * - C5
     - The fine LSB in percent is about twice as large at 400 MHz as at 750 MHz, so drift counted in fine
       codes at N = 8 and added to the N = 15 entry is about half of what is needed, and a code near 63
       overflows.
     - blocks ``ratio_step_lock`` after drift
     - First fixed by scaling the drift by the new N over the old. Once the fine LSB became a share of f,
       that scaling was wrong (E1), so the drift is carried in fine codes unscaled and into the band by
       each band's step as measured at calibration.
     - Logic bench ``ratio_steps`` after drift (see E1, which replaces the scaling by N). The model's
       run is not built yet (``case_ratio_drift``).
   * - C6
     - After drift, a lost lock reruns the fine search in the old band, which cannot reach the target, and
       the loop parks for good with calibration failed although the next band would lock.
     - blocks recovery
     - A failed fine search reruns the full band search for that ratio before calibration is reported
       failed. The logic bench gets a case where only the adjacent band can lock.
     - Logic bench ``lost_lock`` on both of its tables, where only the adjacent band can lock.

Review of the first loop
------------------------

The first transistor loop was read as a designer reads it at a review: every netlist, the benches, the
co-simulation bridge, the plots, the pending list and CI. Figures are those of its fresh-clone CI run
unless a rerun is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - The ring bench hung estimated capacitors on r5, r1 and r3 that were heavier than the blocks they
       stood for. The core ran 757 MHz at band 3, fine 63 against 600 MHz on the bench (tt), and band 0,
       fine 0 ran 430 MHz in the core at ss against 327 MHz on the bench, so ``band_low`` held only for
       the bench.
     - a binding row met on a deck that is not the product
     - The ring bench measures the ring inside the core, loaded by the real injection array (injection
       off), samplers, output buffer, divider and counter.
     - Ring bench at tt, ss and ff (``make ring CORNER=...``, schematic, fresh-clone CI run), on the core
       deck with injection off: band 0, fine 0 at 273.9, 322.4 and 250.0 MHz at tt, ss and ff, against 430 MHz in the
       whole core at ss before. The pulse gate is in the deck too, at rest after one pass.
   * - D2
     - N = 8 locked at no corner (tt slipped at cycle 29, ff settled 3 cycles, ss had no preset). The
       fine LSB was a fixed current, 0.59 % of f at band 0 against 0.16 % at 750 MHz.
     - blocks ``lock_corners`` and ``phase_error`` at N = 8
     - The fine step becomes a share of the band current. The slip's cause was found first: at N = 8,
       c(δ) sits 0.2τ to 0.35τ later than at N = 15 and has a retarding lobe of −72 to −86 ps near
       −2.2τ, so the early sampler's instant at −1.55τ lies at the foot (c = −13, −7 and −40 ps at tt,
       ss and ff) and the FTL steers the edge where only the lobe restores it. The lock point must
       depend on the ratio, about −1.2τ at N = 8.
     - Injection bench at N = 8 at tt, ss and ff (``make injection INJECTION_RATIOS=8``); a short
       static-code core run at tt, N = 8 (a study script, removed with the loop bench's own search). The fine LSB on the ring bench:
       0.18 % of f at 400 MHz and 0.20 % at 750 MHz at tt, 0.18 % and 0.16 % at ss (0.21 % and 0.23 % at ff). In
       the core, ``refs`` sits 1.29τ before ``refx`` at N = 8 (loop bench, tt), and a ratio-selected delay of
       ``refs`` tried on a side branch did not change the N = 8 runaway, whose cause is the fine DAC's
       error at its major carry, codes 31 and 32 (``n8_major_carry``).
   * - D3
     - Under the modulator's dither the fine DAC erred by 0.8 codes at 55/56 and 4.6 codes at 31/32, so
       the loop had to start on whole codes and locked 23 ps up the slope at tt, N = 15 (spur −33.2 dBc).
     - blocks ``ref_spur``, lock at N = 8 and jitter
     - Dither error of 0.1 code or less at every carry.
     - Dither bench at tt (``make dither``, schematic, ring in the core as load, 80 cycles averaged over
       the last 40). With one switch a side for each fine bit, band 9 reads +0.157, +0.148 and +0.111
       codes at 15/16, 31/32 and 55/56, and band 3 +0.160, −0.017 and +0.123, so 0.1 code is not met
       (``fine_dac_dither``); with a switch a finger band 9 had read +2.5, +6.4 and +1.0 on the former
       40-cycle window (Design failures, Bias DAC).
   * - D4
     - The pulse gate opened the window on every reference edge while ``run`` was low, so the array
       pulled r1 of the stopped ring against its pull-up and r5 glitched before the release; the start
       check skipped those edges.
     - risks false starts and standby power
     - ``go`` gates the chain's first stage (a copy of ring stage 1 as a NAND with ``go``), the window
       stays shut until the release is armed, and ``go`` rises a reference cycle before the release
       edge. The start check fails on any r5 or ``clk_out`` edge before the release.
     - Pulse gate bench (``rest_edges`` and the early r5 edges, 0 at tt, ss and ff, against 12 and 6
       before, schematic); the loop bench's start check.
   * - D5
     - The trim came from a prediction of static delays, and the alignment loop walked it from 7 to 11
       in 40 cycles at tt, N = 15 and ended at −83.1 ps.
     - blocks ``phase_error``
     - The trim becomes the logic's calibration result, found in the model at that corner.
     - Not built yet: the loop bench still predicts its trim (``loop_presets_own_search`` in
       ``signoff/pending``).
   * - D6
     - In standby the chain, ring copy and window stages switched on both reference edges, about 65 µW.
     - risks ``standby_power``
     - As D4: only the receiver and ``refc`` switch while ``go`` is low.
     - Pulse gate bench ``standby_uw``: 6.8, 6.5 and 7.4 µW at tt, ss and ff against 106.7 µW before
       (schematic).
   * - D7
     - The output buffer's lag copy and the ``oe`` retiming were built on a side branch that never
       landed.
     - blocks ``phase_error`` after calibration and clock integrity
     - Both are built in main. The retiming is a flop of two clocked-inverter latches clocked from r5, so
       the enable moves just after a falling edge, because a single latch let a late ``oe`` edge through
       after the clock rose.
     - Output buffer bench at tt, ss and ff (``min_pulse_ps`` over 16 ``oe`` phases, ``runt_count``,
       ``lag_skew_ps``, ``duty_pct``). The loop bench runs on ``clk_lag``.
   * - D8
     - CI took 101 of its 120 minutes, six loop runs of about 90 minutes under load.
     - blocks every landing
     - The time points were traced to ngspice, which lowers trtol from 7 to 1 for the whole circuit once
       any XSPICE device is present; the co-simulation itself adds none. The locked deck sets trtol back
       to 7, as its static points run, and runs KLU. The loop bench's static bisection gave way to short
       scouted points that place the band on the measured ladder and a bracket of two or three whole
       static points. The ring bench measures each point on its earliest settled window and reruns
       each session's first point at its own step. At ff a point costs about twice as much as at tt
       (40 s of operating point, 7.2 Newton iterations a time point against 4.6), so the ff runs are
       CI's longest. The sign-off loop runs 25 cycles with the step at cycle 8, and the 40-cycle run is
       ``make loop-plot``. The model bench runs in the sign-off, and its block measurements start from
       the measured band ladder.
     - 66 ns variant decks and three-cycle locked decks of the loop bench at tt, N = 15; development
       runs of both benches at tt, ss and ff; the fresh-clone CI run of ecc7b22, 55 minutes with the ring
       fault run by ``--release`` only (``ci_time`` and ``fault_ring_release`` in ``signoff/pending``).
   * - D9
     - The loop bench found its presets by bisection on its own deck, so what locked was the bench's
       calibration, not the product's.
     - hides calibration faults
     - The model's calibration gives the codes.
     - Not built yet (``loop_presets_own_search``). The loop bench now builds the model at its own band and
       fine code and runs it from the same codes for ``model_error_pct``, but the codes still come from its
       bracket of static points.
   * - D10
     - The pull-up half of each injection unit never conducts, yet loads r5 and r1.
     - risks ``band_high`` after extraction
     - Kept, with its measured effect. Removing it lowered c(δ) on the slope by about 30 ps at N = 15 and
       70 to 90 ps at N = 8 and put the early sampler's instant at c = −5 ps at N = 15. It costs 7 fF on
       r5, 11 fF on r1 and 7 % of the core's top frequency.
     - Injection bench at tt with and without the half; ``scripts/array_load.py``; a core static point
       at band 15, fine 63.
   * - D11
     - The reference chain passes about 20 starved stages on the ring's bias, whose noise reaches
       ``clk_out`` inside the injection's bandwidth, and the budget lumped it with the receiver.
     - risks ``jitter``
     - The noise budget counts the chain as its own source.
     - ``make noise`` at tt on the schematic: 18 stages from ``ref`` to ``refx``, 2.32 ns, 1.0 ps rms an
       edge, 0.60 ps at ``clk_out``, within its share. The ``jitter`` row fails on the bias DAC (30.3 ps of
       30.9 with the quieter mirror chain, 93.6 ps of 93.7 before, an estimate); see ``bias_noise`` in
       ``signoff/pending``.
   * - D12
     - The spur row read only the first pair of sidebands, while the second pair stood 2 dB higher.
     - blocks ``ref_spur``
     - The spur is the largest sideband at f_out ± k·f_ref for every k up to N − 1.
     - Measurement tests on synthetic trains with a tone at k = 2 and at k = N − 1; ``ref_spur`` in the
       loop bench. Why the second pair exceeds the first is not found yet (``spur_second_order``).

Review of the second revision
-----------------------------

The revised plan was read with the first loop's files and its cases worked by arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - E1
     - With the fine LSB a fixed share of f, scaling drift by 15/8 on a ratio step restarts the ring 3.5
       codes fast after 4 codes of drift, which never locks, and the band carry needs each band's step
       in codes to 0.6 code.
     - blocks ``ratio_step_lock``
     - Drift is carried in fine codes unscaled, each band's step is measured in codes at calibration,
       and every ratio change and band step ends with a short FTL acquisition with ``oe`` low.
     - Logic bench ``ratio_steps`` on the present table and on a 9 % ladder after −0.65 % drift; the
       measured band steps come within 0.7 code of the ladder's 50.7, one code allowed. The model's run
       after drift is not built yet.
   * - E2
     - Counting ``fdiv`` cannot see a slipped cycle of a ring 0.5 % off, so lock is declared falsely.
     - blocks lock detection and recovery
     - A ring-cycle counter read every reference cycle; lock is 16 reads of exactly N, loss is one other
       read.
     - Counter bench at tt, ss and ff (``reads_exact``, ``count_errors``: exact at N = 8 and 15, one
       window of N + 1 and one of N − 1); ``tb_lock_detect``; the logic bench's lost-lock cases.
   * - E3
     - A linear band DAC cannot give range, 10 % overlap and a constant-share LSB together.
     - blocks ``band_overlap``
     - A geometric band ladder, each band about 9 % above the one below.
     - Ring bench at tt, ss and ff in the fresh-clone CI run: least overlap 14.2 %, 14.4 % and 14.0 %,
       each band 9.8 to 14.9 % of f above the one below at tt and 7.3 to 10.1 % at ss (development runs
       in one session). The overlap moves by about two points with the run's step and window (16.3 % at
       tt in one session).
   * - E4
     - A refresh running the whole FTL acquisition costs 27 to 36 µW in standby.
     - blocks ``standby_power``
     - Refresh at an interval set from a stated drift rate, each a short touch-up with ``oe`` low.
     - Logic bench ``standby_refresh``. Because 20 cycles at 1/256 code move only 0.08 code, the
       refresh starts at 1/32 code and halves after 12 cycles. The power bench is not built yet.
   * - E5
     - The revised loop bench repeated the ring sweep and ran 40 cycles, so every loop run stayed over 30
       minutes alone.
     - blocks every landing
     - The 25-cycle run with the step at cycle 8; each bench measures only what its run needs.
     - Each bench's minutes and CI's wall time in the README.
   * - E6
     - At N = 8 one trim step exceeds the 20 % the agreement row allows, so a trim step in one run and
       not the other decides ``model_agreement``.
     - risks ``model_agreement``
     - The alignment is frozen and the FTL kept in tracking gear in both runs through the comparison.
     - Loop bench: both runs freeze the alignment half a reference cycle before the step (the logic's
       ``align_en`` falls there), and the molinj_track FTL has no other gear. The comparison and its
       figures are in ``model_agreement`` in ``signoff/pending``.
   * - E7
     - A band search on ``fdiv`` counts takes 160 to 240 µs for eight ratios.
     - risks the model's run time
     - The band search uses the counter, whose reads abut, so M reads resolve 1/(M·N).
     - Logic bench ``cold_calibration``: all eight ratios in 76 to 78 µs around the core model.
   * - E8
     - A top of 1.25 GHz at tt leaves about 714 MHz at ss after extraction.
     - risks ``band_high`` and ``drawn_ring_top``
     - The top is budgeted at 1.3 GHz or more at ss on the core's loads before extraction.
     - Ring bench (fresh-clone CI run): band 15, fine 63 at 1583, 1238 and 2045 MHz at tt, ss and ff. The 1.3 GHz at ss
       is not met (``ring_top_ss`` in ``signoff/pending``).

Review of the logic, model and corners
--------------------------------------

The third revision was read as a whole, with the loop, model, pulse gate and noise benches rerun at the
corners where the findings showed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - A wake counted on ``refc`` from the fall of ``standby`` released ``run`` at edge 10 and raised ``lock``
       at edge 28, against the 8 the wake row allows, while the logic bench's wake case allowed 100 cycles and
       the model's wake was a restart counted from its own release.
     - blocks ``wake_lock``
     - The sequencer acts on the first resampled fall, raises ``fast`` and full bias at once and arms ``go``
       in the second ``fast`` cycle, so ``run`` is released on edge 5. After a standby that kept its codes,
       ``lock`` comes on 2 exact whole reads; a cold lock keeps 16, and a slip before those 16 reads drops
       ``lock`` and counts them again without recovery. Recovery keeps CTRL's alignment enable. The model
       runs ``molinj_logic`` for its wakes and starts.
     - Logic bench ``standby_wake`` and ``standby_refresh`` (fail past 8 cycles from the pin): release 4.95
       and ``lock`` 7.95 cycles after the pin; ``short_relock_slip`` and ``recover_align_off`` for the guard.
       The model's wakes from the pin after a refresh and ±0.05 % of drift: 10, 45 and 45 cycles at tt, ss
       and ff on the schematic (development runs), spoiled by alignment trim steps after the pin, and 9 at
       tt on the drawn cells (model bench, development run on 1976cc3) (``wake_lock``).
   * - F2
     - ``fast`` fell on the edge where the modulator updates, so the bypassed fine filter was left on one
       dithered code, up to 1.67 codes off.
     - blocks ``wake_lock``, ``ratio_step_lock``
     - The modulator holds the rounded code from the rise of ``fast`` until a cycle after its fall.
     - A logic bench monitor checks the held code at every restart (it caught the hold removed); the model's
       wake and ratio step run the same RTL.
   * - F3
     - The drift carried in unscaled fine codes restarts a step from N = 15 to N = 8 0.33 % fast after 1 % of
       drift, and the logic bench could not show it on a core that is geometric within a band.
     - blocks ``ratio_step_lock``
     - Each entry stores its band steps measured at calibration, the drift is scaled by the ratio of the two
       entries' steps, ``fast`` is held 8 cycles, and the short acquisition ends when the FTL's decisions
       balance. The logic bench's core reads a table of every code of every band from the bias DAC's DC
       currents.
     - Logic bench ``ratio_steps_up`` and ``ratio_steps_down`` after +1 % and −1 % drift on the measured
       table: restart error 0.11 to 0.19 codes, ``lock`` 61 to 65 cycles after the change since the
       sequencer's arithmetic was pipelined (45 to 51 before). The model's ratio step ran in one deck holding
       every ratio on a development branch, 2.2 µs at tt on the schematic, and is not in the product
       (``ratio_step_lock``, ``model_ratio_deck``).
   * - F4
     - At N = 8 the window opened 1.3τ before ``refx`` because the AND from ``win`` to g adds a fixed 150 ps,
       and the loop locked on a shallow shelf of c(δ); the injection bench and the model assumed a window of
       their own.
     - blocks ``phase_error``, ``lock_corners``, ``model_agreement`` at N = 8
     - Open in the product. A development pulse gate passed ``refs``, ``refx`` and ``run`` through AND gates
       like the array's and starved every stage after the ring copy, which it made the ring's own five stages
       running one lap. It was taken out again (see F5).
     - That design's own pulse gate bench at N = 8 and 15: g opened −0.85 and −0.80τ before ``refx`` at tt and
       −0.63 to −1.18τ over the corners, and the close did not scale (+1.40 to +2.94τ). The injection bench
       now drives the array through the pulse gate's own window, and the model fits what the core does. A
       second attempt, on rails of its own with g opened on the copy's r5 edge, opened g −0.11 to +0.10τ from
       ``refx`` at every corner and gave −11.7 ps and 13 settled cycles at tt, N = 8 on the schematic. Drawn
       (commit 72186e7, kept in the history without its changes), its g opened +0.12 and +0.39τ after
       ``refx`` at N = 8 and 15 at tt, and the loop read −77.7 and +136.6 ps (``pulsegate_window``). The
       product's pulse gate bench runs at N = 8 and 15 at every corner on the calibrated codes (``make
       pulsegate`` on 2814618, extracted cells): g3 opens −0.22, +0.07 and −0.45τ from ``refx`` at N = 8
       and +0.57, +1.18 and +0.21τ at N = 15 at tt, ss and ff, and closes +2.76 to +4.38τ after it.
   * - F5
     - At N = 8 the first r5 edge after a release landed 0.6τ before ``refs``, because the ring copy's second
       pass ran through stages fresh from rest.
     - blocks ``wake_lock`` at N = 8
     - Open in the product. The development design's one-lap copy runs the second pass through switched stages
       as the ring's does.
     - That design's pulse gate bench: the first edge landed +0.13 to +0.19τ after ``refs`` at every corner
       and ratio. With it, the loop at tt gave N = 8 +79.2 ps with 0 settled cycles and N = 15 −31.1 dBc, and
       its bench stopped on a time step at ss, N = 15, so it was taken out. The second attempt's first edge
       landed +0.15 to +0.24τ after ``refs`` at every corner and ratio (its own bench, schematic). Drawn, it
       landed +0.15τ after ``refs`` at N = 8 and +0.86τ at N = 15 at tt (``pulsegate_window``). In the
       product the first edge lands +1.67 to +1.88τ after ``refs`` at every corner and ratio (the pulse gate
       bench at N = 8 and 15, ``make pulsegate`` on 2814618, extracted cells).
   * - F6
     - The jitter budget sampled only the edge before injection, left out the kit resistors' thermal noise and
       the FTL, and the bias chain's frequency noise is a hundred times the ring's own.
     - blocks ``jitter``
     - The budget integrates over every edge, adds the missing thermal noise of the ``res_xhigh_po`` filter
       resistors (the ``res_high_po`` reference resistor is noisy in the kit's model) and includes the FTL.
       The bias chain's redesign is still to come.
     - ``make noise`` at tt: 23.51 ps, 23.10 of it from the bias DAC, on the schematic, against 30.90 by the
       former budget, and 16.99 ps, 16.62 of it from the bias DAC, on the drawn cells (development run on
       1976cc3) (``bias_noise``).
   * - F7
     - CI spent about 550 CPU minutes: the ring sweep at every corner, a first point of each session run
       twice, the loop's 25 cycles and its own bracket of static points, and the model's block measurements
       again in every loop run.
     - blocks every later landing
     - ``ring`` measures the two end points and ``bands`` the sweep, so the ring fault runs in CI; an end
       point keeps its first run unless its step was more than twice as fine (the sweep still reruns each
       session's first point, because a finer first point moved the overlap at tt from 16.3 to 14.4 %); the
       transistor loop runs 20 cycles with the step at cycle 5. The loop's codes still come from its own
       search (``loop_presets_own_search``).
     - CI's wall time and each bench's CPU minutes in the README: the CI run of 79fbbf9 took 51 minutes and 297 CPU minutes with its model runs stopped; the run of 2bfd389, on the drawn cells and with the flow, power and duty benches added, took 72 minutes and an estimated 450 to 500 CPU minutes. The run of 01dfe88, with the model bench now run to its end on the drawn cells (about 50 CPU minutes a corner), had not ended after 63 minutes; the ring bench's operating points going straight to source stepping took the band sweep at ff from 60.7 to 49.7 CPU minutes (``ci_time``). The run of e7890ff, with the relock bench, took 50.7 minutes and 326.3 CPU minutes; the run of 9d4a11f, with the model's logic through Verilator in place of Icarus (the same events, about half the co-simulation's CPU), took 56.5 minutes and 309.1 CPU minutes beside other jobs, and the run of fa91006 49.4 minutes and 297.7 CPU minutes.
   * - F8
     - The pull-up enables ``gb`` fall before ``refx`` at tt and ff, contrary to the array's comments.
     - none (r5 is high then)
     - The injection array's comments now say that ``gb`` falls before ``refx`` in the core (22 ps at tt, 142
       ps at ff) while r5 is still high, and that group 1's g reaches 0.9 VDD 38 to 45 ps after ``refx``.
     - Read against the findings' transistor runs. The injection bench now drives the array through the pulse
       gate's own window, and on the drawn cells at tt its pull-up half never conducted in the sweeps of words
       0 and 8 (``make injection``, development run on 62300ae).
   * - F9
     - At ff the bias DAC was reported to have two DC solutions, and no supply ramp had been run.
     - risks a tile that never starts
     - The reference has one DC solution; the reported state was nref still charging about 40 pF after a fast
       ramp. A one-shot fill lifts nref at power-up and draws only leakage after.
     - ``make powerup`` at tt, ss and ff, 1 µs and 100 µs ramps at two bands: settled 13.3, 15.4 and 13.1 µs
       after a 1 µs ramp, by the end of a 100 µs one.
   * - F10
     - The logic had 1,021 flops in 7,780 cells and no clock gating, about 2 mW of clock power in standby.
     - blocks ``standby_power``
     - The kit's clock gate stops the core logic in standby, each table entry is clocked only on a write to
       it, the register port only when a register can change, and the refresh timer from a 16-cycle prescaler.
     - ``make synth``: 1,353 flops and 11 clock gates in 7,306 cells after the arithmetic was pipelined, 16
       flops clocked on every edge in standby now that register reads are registered (8 before). The power
       bench read 76.1 µW in standby at tt on the schematic (logic 18.8 µW parked), and 105.0 µW on the
       drawn cells on a development branch before the read register (``standby_power``).
   * - F11
     - At ff, N = 15 one dithered sample of the major carry left the fine DAC 5 codes short for 10 ns and cost
       lock there; the model's comparison started while the model still drifted.
     - blocks ``lock_corners``, ``model_agreement``
     - The fine bits' switches sit above their cascodes, driven by L = 4 inverters, so no idle node charges
       when a bit turns on. The model runs ten cycles longer before its step at the trim the transistors
       froze, and the transistor loop starts a twentieth of a period late so it holds its lock point at the
       step.
     - Dither bench on the modulator's own sequences at 15/16, 31/32 and 47/48, every corner: largest
       excursion 0.27 codes (0.61 before), mean error up to 0.58 codes at 15/16 and 47/48
       (``fine_dac_dither``). Loop at ff, N = 15 (ff, N = 15 in the CI run of 79fbbf9: −26.8 ps and 11 settled cycles, against 7 before).
   * - F12
     - The falling reference edge passed the pulse gate's chain on the ring's bias rails and kicked the ring
       as hard as the injection, making the second-order sideband the largest at ff, N = 15.
     - blocks ``ref_spur``
     - Open in the product. The development design let the chain pass the rising edge only and rest once the
       window closed.
     - That design in the loop at tt, N = 15: the period ending 13 ns after the rising edge was no longer
       short (−4.9 ps before), but the injection's periods 2 and 3 grew from 10.9 and 13.8 to 15.0 and 15.9 ps
       short and the spur read −29.5 dBc. The second attempt, whose chain also passes only the rising edge,
       read −42.4 dBc at tt, N = 15 on the schematic and −39.57 dBc drawn and extracted (loop bench,
       development run); it is kept in the history without its changes (``pulsegate_window``,
       ``spur_second_order``).
   * - F13
     - The model scaled the injection's coupling linearly with the strength word while the plateau of c(δ)
       saturates with it, and words below 8 were not characterized.
     - risks any run at another word
     - The injection bench characterizes every word through the pulse gate's own window (``make
       injection``), and the model fits one curve for each word it runs, less word 0's sweep, and refuses a
       word it has not measured. The sign-off runs word 8, the reset value.
     - ``make injection`` on the drawn cells at tt for words 0 and 8 (20.0 CPU minutes, development run on
       62300ae) and for words 8 and 15 (10.98 CPU minutes, development run on c6656bc, whose curves the
       logic bench's core model reads); the every-word run has not run on the drawn cells
       (``injection_bench_n8_word15``).

Review of the drawn cells, the flow and the power bench
-------------------------------------------------------

Main at 40c40af was read as a whole with the pulse gate stepped over its trim at N = 8 and 15 on the
extracted cells, the noise budget, static points with and without the counter and divider, c(δ) at 100
and 200 steps a period, and the logic bench on ring tables from the extracted core. Rows G1, G4 to G10,
G14 and G20 to G22 belong to later revisions of the pulse gate, the bias chain and the logic and are
listed in ``signoff/pending`` until built; G10's first attempt is in its row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - G2
     - The phase error measured the loop bench's own preset trim, not the product's alignment: the
       alignment's dead band of 8 allowed no step before the bench froze it, and at ss, N = 15 the
       +105 ps came from a preset that assumed τ/8 steps.
     - blocks ``phase_error``
     - The loop bench measures its ratio's blocks once, runs the model's calibration of that ratio through
       ``molinj_logic`` from reset (band search, then the FTL and the alignment acquiring) and takes the
       stored band, fine word and trim from it. Its own scouts, bracket and presets are gone.
     - Loop bench at N = 8 and 15 at every corner, which prints ``calibrated_band``, ``calibrated_word``,
       ``calibrated_trim`` and where each came from (the fresh-clone CI run named in the README).
   * - G3
     - With the alignment's target past the trim's end, ``up`` never reversed, so the gear never dropped and
       the calibration stored the ratio as failed at its timeout.
     - blocks ``band_table``
     - An end stop counts as a reversal. The entry is stored calibrated on that end, with the end stop
       flagged in TDLY bit 5 and in the TRIM register. STATUS has no spare bit.
     - Logic bench case ``trim_end_stop`` (the target 2τ past the top, then 6.5τ the other way): every entry
       stored on 31 or 0 and flagged, nothing timed out; the former RTL stored N = 8 to 11 as failed.
   * - G10
     - Codes launched on the rising edge of ``refc`` land 3.6 to 5.5 ns after it at slow, while ``dly``
       loads the first trim stages and ``str`` must hold under the open window, and ``band``, ``fine`` and
       ``fast`` leave through muxes after their flops (setup −3.496 ns at slow).
     - blocks ``logic_setup_slack``
     - Open. Attempt 1 launched every analog code from a falling-edge flop with no gate after it and timed
       it against the next rising edge: ``make flow`` read +2.940 ns setup at slow and +0.093 ns hold at
       fast, and with the alignment skipping the decisions taken on the old trim, the FTL holding a
       slip's direction and an entry stored only once the trim was still, the logic bench passed; but the
       model's calibration of N = 8 then ran away, so it was taken out (Design failures, Control
       logic).
     - Flow bench at slow and fast; logic bench; the loop bench's calibration at N = 8.
   * - G11
     - The false-lock judge took the first start's settled phase as the lock point, while that start came
       77 cycles after reset with the FTL still walking (13 false at tt, N = 8; 15 at ss).
     - blocks ``false_lock``
     - The sweep starts from a settled lock (the FTL in tracking gear with mixed decisions over the 64
       tracked cycles before the first standby), and each start is judged against that locked run's own
       phase in the same deck. A start that settles on another count or more than 25 ps away is false, and
       each residue is printed.
     - Model bench at every corner: 0 false starts at tt, ss and ff at both ratios, worst residue 9.8 ps, in development runs on the judge; the fresh-clone CI run's figures are in the README.
   * - G12
     - From the pin the RTL released ``run`` at 4.95 cycles and raised ``lock`` at 7.95, which left the wake
       row no margin, and a lost short count fell back to 16 reads (23.5 cycles at ss, N = 8).
     - blocks ``wake_lock``
     - One flop resamples the pin (its resolution time is given in the RTL), ``fast`` and ``go`` rise on
       edge 2, the release comes on edge 3 and ``lock`` on edge 6. A slip during the short count starts the
       short count again. A cold lock keeps 16 reads.
     - Logic bench: every warm wake raises ``lock`` 5.95 cycles after the pin, and the cases fail past 6;
       ``short_count_slip`` relocks 2 cycles after its slip. Relock bench at every corner: the wakes from
       the pin after a refresh and ±0.05 % of drift (the fresh-clone CI run named in the README).
   * - G13
     - On ring tables from the extracted core the calibration timed out in 4 cases (12,505 checks): the
       masked decision after a load counted as the FTL's first reversal, and the gear then dropped every 12
       decisions whatever they said.
     - blocks ``band_table`` on the drawn cells
     - A reversal counts only between two unmasked decisions, and a gear drops only at the end of a dwell
       that held one. The ``registers`` case's code check was narrower than the modulator's span of −1 to +2
       codes and was widened to it.
     - Logic bench on the extracted core's tables: 0 failures in 21 cases; ``tb_gears`` holds the gear
       through a masked reversal and drops it once on a real one.
   * - G15
     - CI took 108 minutes: the loop bench measured c(δ) twice, 17 ngspice processes ran on 8 cores, every
       static point carried the whole counter and divider, and c(δ) ran at 200 steps a period.
     - blocks every landing
     - Each block is measured once a bench run, c(δ) runs at 100 steps a period, the ring and band sweeps run
       on a static-code core that keeps only the stages on the divider's and counter's taps (786 transistors
       against 1,303, within 0.2 ps and 0.0001 % of the whole core at tt) in one ngspice session each.
     - CI's wall time and each bench's CPU minutes in the README (the fresh-clone CI run named there).
   * - G16
     - The model's ratio step and band table were left out of the product, because their one deck first
       calibrated all eight ratios (about 100 µs at a 4 ps step, 42.9 CPU minutes at tt).
     - blocks ``ratio_step_lock``, ``band_table``
     - Two benches apart. The relock bench measures N = 8 and 15 once, preloads their entries (the words and
       trims its wakes' loops tracked) and runs the wakes and the steps 8 to 15 and back after no drift and
       ±1 % on one deck that holds both ratios' pulse gate paths, selected by ``div_p``. The table bench
       calibrates all eight ratios through the sequencer, reads the table back through the register port
       and runs one transistor static point a ratio.
     - Relock bench at every corner (the fresh-clone CI run named in the README). The table bench took 54.7
       CPU minutes at tt, over its ceiling of 12, so it runs by hand in ``signoff/molinj_table.toml`` and
       not in CI (``table_bench``); at tt it read 4 ratios outside their lock range (``band_table``) on a
       ladder pinned at two bands, and 0 at tt, ss and ff once the law was pinned band by band at the static
       points the band search measures (development runs on e01e76d and, at ss, 2ffb38a).
   * - G17
     - The model difference at ff, N = 8 (91 %) scored the transistors' own start transient, 50.3 ps of
       drift in the cycle before the step.
     - blocks ``model_agreement``
     - The transistor loop starts at the word's fine-path voltages with its first cycle on the model's
       settled phase, and ``model_error_pct`` is refused when ``pre_step_drift_ps`` reads 10 ps or more.
     - Loop bench at every corner, ``pre_step_drift_ps`` beside ``model_error_pct`` (the fresh-clone CI run named in the README).
   * - G18
     - In a fresh clone the README's set-up and ``make loop-plot`` stopped at once, with no extraction, no
       gdstk, and a plot titled as the schematic.
     - blocks the main job
     - Every bench target and the main job draw and extract the layout first, the set-up installs gdstk,
       and the plot is titled by the extracted cells. The README's results come from one finished
       fresh-clone run.
     - The README's set-up and ``make loop-plot`` in a fresh clone of a2acf3b with an empty HOME (20.5 minutes, +16.00 ps, 18 settled cycles), and the fresh clone of the CI run.
   * - G19
     - The power bench stopped on 61 ``clk_out`` edges in its 4 averaged cycles, because the ring restarts
       from the wake 0.27 % fast and holds 16 edges in its first whole cycle.
     - blocks ``power``, ``standby_power``
     - The bench wakes the core the product's way and averages the 4 cycles from the first reference edge
       with ``lock`` high, and prints the cycles that took. The gate-level run switches its flops where the
       core model reads the codes, and the parked logic is averaged over its timer's 16-cycle period.
     - Power bench at tt: 3.194 mW with ``lock`` high 4 cycles after the release, and 115.2 µW in standby
       (the fresh-clone CI run named in the README), once the calibration rode out the FTL's slips.
   * - G23
     - The plan's bench minutes came to about 500 CPU minutes before faults.
     - blocks every landing
     - The plan's table gives each run a ceiling, about 290 CPU minutes in all with the faults.
     - Each bench's CPU minutes beside its ceiling in the README (the fresh-clone CI run named there).
   * - G24
     - With the release at edge 4, two exact reads end at edge 7, and a condition on a balanced ``early``
       delays ``lock`` to edge 10.
     - blocks ``wake_lock``
     - The release comes on edge 3 and two exact reads follow with no condition on ``early``.
     - Logic bench wake cases and the relock bench's wakes, as G12.
   * - G25
     - At tt, N = 15 the early sampler balances with the ring slightly fast, so at the FTL's rest the
       injection retards every cycle and a preset on the fast side of the rest loses the spur row. The loop
       bench never showed it: it runs at the model's calibrated word at 40 steps an output period, which
       sits on the slow side of the rest.
     - risks ``ref_spur``
     - ``refs`` later, so that early balances with the ring just below N × 50 MHz, with the lag path
       matched to the reference path. Open (``ftl_rest``) after three attempts: attempt 1 lost the loop
       bench's spur and model rows at tt, because the model's lock point lies about 50 ps early of the
       transistors'. Attempt 2 put the model's lock point on the core's with a lock probe and met both spur
       rows, but lost the wake at ss and the model bench's starts at ss. Attempt 3 added a refresh that
       keeps the mean of its word's last two turns, which held the wake at ss, but one start of the sweep
       at ss still held near the unstable point, read as a lock and slipped into recovery. A start held
       there needs the lock detector or the restart to keep it from reading as a lock.
     - Rest bench at tt, N = 15 (``make rest``, ``ref_spur_at_rest``), from presets on both sides of the
       balance at 260 steps an output period.
