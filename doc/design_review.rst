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
       the same deck and starts on a whole fine code, so it has no interpolation error; its static
       frequencies still move by 0.03 to 0.05 % with the placement of the time points, which is more than
       the 0.015 % budget. The long run to the limit cycle comes with the model.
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
     - Comes with the logic's testbench.
   * - R11
     - A ratio step at N = 15 with the ring running through the change can land the edge anywhere in the
       period and close at the detuning rate, up to about 1.2 µs.
     - risks ``ratio_step_lock``
     - A ratio change stops the ring, loads the new entry and restarts as a wake does, about 14 cycles.
     - Comes with the loop model and the sequencer.

Second review
-------------

A second reading of the plan found six more cases. Each held for the plan as written. The last column
says what was built for it; the rules for the logic that is not built yet are stated here, and those cases
stand in ``signoff/pending``.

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
     - See ``signoff/pending`` (``case_lag_with_oe_low``) for the state of the buffer and its bench.
   * - C2
     - A parked tile that cools by 10 °C drifts about 0.5 % while its ring is stopped and its code frozen.
       Injection only advances edges, so at wake the ring is outside its lock range, and the FTL needs
       hundreds of cycles.
     - blocks ``wake_lock`` after drift
     - In standby the logic restarts the ring at intervals with ``oe`` low so that the FTL refreshes the
       code, and that duty is counted in the standby power. The wake row is run after a temperature and
       supply change as well.
     - Not built yet (standby logic and model), listed as ``case_standby_drift``.
   * - C3
     - A band step while tracking at 750 MHz reaches the ring through the faster band filter before the
       fine step that offsets it, so the ring runs about 4 % fast for tens of ns and slips cycles with
       ``oe`` high.
     - blocks clock integrity in tracking
     - A band step is made as a ratio change: ``oe`` low, ring stopped, bias settled with ``fast``, then a
       restart.
     - Not built yet (sequencer and model), listed as ``case_band_step``.
   * - C4
     - ``oe`` or ``go`` switched on a reference edge while ``clk_out`` is high cuts its pulse to a runt,
       which some tile flops take as an edge and others do not.
     - blocks clock integrity at every stop and start
     - ``oe`` is retimed in the output buffer by a latch that is open only while the clock is low, the
       logic drops ``go`` one reference cycle after ``oe`` and raises ``oe`` only with the ring running, and
       the benches check the shortest pulse at each stop and start.
     - See ``signoff/pending`` (``case_oe_runt``) for the state of the buffer, its bench and the logic.
   * - C5
     - The fine LSB in percent is about twice as large at 400 MHz as at 750 MHz, so drift counted in fine
       codes at N = 8 and added to the N = 15 entry is about half of what is needed, and a code near 63
       overflows.
     - blocks ``ratio_step_lock`` after drift
     - The drift correction is scaled by the new N over the old, counts the band steps made since
       calibration, and carries into the band when the fine code leaves its range. The ratio-step row is
       run after drift as well.
     - Not built yet (sequencer and model), listed as ``case_ratio_drift``.
   * - C6
     - After drift, a lost lock reruns the fine search in the old band, which cannot reach the target, and
       the loop parks for good with calibration failed although the next band would lock.
     - blocks recovery
     - A failed fine search reruns the full band search for that ratio before calibration is reported
       failed. The logic bench gets a case where only the adjacent band can lock.
     - Not built yet (sequencer and logic bench), listed as ``case_recovery_band``.
