molinj datasheet
================

molinj is an injection-locked clock multiplier for SKY130 at 1.8 V. It takes a 50 MHz reference and
delivers ``clk_out`` at N × 50 MHz, with N from 8 to 15 (400 to 750 MHz). A five-stage current-starved
ring is pulled into phase once every reference cycle by switched-delay injection, a digital
frequency-tracking loop (FTL) holds the ring's free-running frequency where its early sampler balances,
close to N × 50 MHz (at tt, N = 15 slightly above it, so that the injection retards the ring a little every
cycle), and an alignment loop trims the reference delay so that ``clk_out`` lines up with the ``ref`` pin.
The logic calibrates every ratio after reset, keeps each ratio's codes in a table, and runs standby, wake
and ratio changes on its own.

Block diagram
-------------

::

   ref ─► pulsegate: receiver, τ-scaled chain, trim dly ── win·str, refx ─► injarray ══ r5→r1 ══╗
            │ refs         │ refb          │ run (go)             ▲ str[3:0]                  ║
            ▼              ▼               ▼                      │                    ┌──────╨──────┐
     early sampler    lag sampler ◄─ receiver replica ◄─ clk_lag ◄┼─ outbuf (oe) ◄─────┤ ring r1..r5 │
            │ early        │ lag                   clk_out ◄──────┤                    └──┬───▲──────┘
            ▼              ▼                                      │           counter ◄─ r4 │ pbias, nbias
     molinj_logic: sequencer, band search, FTL + ΔΣ ─► fine[5:0] ─► biasdac ◄─ band[3:0], fast, low
                   alignment ─► dly[4:0], lock detector ◄─ cnt[4:0], registers          │
                                                        divider (÷N, TSPC first cell) ◄─ r3 ─► fdiv

The analog blocks are hand-written SPICE subcircuits in ``spice/`` on the kit's devices, joined in
``spice/molinj_core.spice``. The logic is SystemVerilog in ``rtl/`` under ``molinj_logic``, clocked by
``refc``, the buffered reference.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 66

   * - port
     - dir
     - width
     - function
   * - vdd, vss
     - supply
     -
     - 1.8 V ±5 %
   * - ref
     - in
     - 1
     - 50 MHz reference
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low, released synchronously to ``refc``
   * - ratio
     - in
     - 4
     - N, 8 to 15, sampled on ``refc``; another value is ignored, the present ratio is kept and
       ``STATUS.ratio_err`` is set
   * - standby
     - in
     - 1
     - 1 requests standby, 0 wakes
   * - clk_out
     - out
     - 1
     - N × 50 MHz; low in standby, during a ratio change and during a search, and only whole pulses
   * - lock
     - out
     - 1
     - 1 while the lock detector reports lock
   * - cfg_addr, cfg_wdata, cfg_write, cfg_rdata
     - in, in, in, out
     - 4, 8, 1, 8
     - register port, synchronous to ``refc``

Registers
---------

A write takes effect on the rising edge of ``refc`` with ``cfg_write`` high. Reads are registered:
``cfg_rdata`` shows the register that ``cfg_addr`` selected at the previous rising edge, so you can
drive ``cfg_addr`` from a flop and sample ``cfg_rdata`` in a flop, each with a whole cycle. A register
written at one edge reads back its new value from the next edge on.

.. list-table::
   :header-rows: 1
   :widths: 8 10 82

   * - addr
     - name
     - content
   * - 0
     - CTRL
     - bit 0 enable (reset 1), bit 1 start calibration (reads 0), bit 2 FTL enable (1), bit 3 alignment
       enable (1), bit 4 injection enable (1)
   * - 1
     - INJ
     - bits 3:0 injection strength word (reset 8)
   * - 2
     - STATUS
     - bit 0 lock, bit 1 loss of lock (sticky, write 1 to clear), bit 2 calibration done, bit 3
       calibration failed, bit 4 ratio error (sticky, write 1 to clear), bits 7:5 state (0 idle,
       1 calibration, 2 ratio change, 3 tracking, 4 standby or refresh, 5 recovery, 6 parked)
   * - 3
     - TSEL
     - bits 2:0 table entry, N − 8
   * - 4 to 6
     - TBAND, TFINE, TDLY
     - stored band, fine code (the stored word rounded) and trim of that entry, read only; TDLY bit 5 is
       set when that entry's alignment ended on an end stop of the trim
   * - 7
     - CODE
     - present fine code
   * - 8 to 10
     - OVR, OBAND, OFINE
     - bit 0 of OVR selects the manual band and fine code (reset 0, band 0, fine 32) with the FTL,
       alignment and injection off, for free-running sweeps
   * - 11, 12
     - FCNTL, FCNTH
     - last frequency count, 11 bits
   * - 13
     - TRIM
     - bits 4:0 present trim, bit 5 the trim rests on an end stop with the alignment pushing further,
       read only

Operation
---------

Calibration
~~~~~~~~~~~

After reset the sequencer enables the bias and calibrates every ratio with ``oe`` low, so
``clk_out`` stays low. For each N it finds the band by successive approximation on ring-cycle counts
from the counter, measures the band step in fine codes, then runs injection, the FTL and the alignment
loop in their acquisition gear until both settle, and stores band, fine word and trim. The trim starts
only once the FTL has first crossed its target, and after a slipped cycle the FTL holds its word for up to
12 decisions, until the early sampler reads the slipping ring's side again, so a slip neither moves the
word the wrong way nor drops a gear (logic bench: all eight ratios at 61 drifts of the table from −0.3 % to
+0.3 %, the longest acquisition 183 of its 240 cycles). A ratio whose
alignment target lies past an end of the trim is stored calibrated on that end, with the end stop
flagged in TDLY. It then loads
the entry of the requested ratio, restarts the ring, raises ``oe`` and reports lock. Writing 1 to
``CTRL`` bit 1 calibrates again.

Tracking
~~~~~~~~

In tracking the FTL integrates the early sampler's bit in steps of 1/256 fine LSB and drives ``fine``
through a second-order delta-sigma modulator at the reference rate. The alignment loop steps ``dly``
when the averaged lag sampler leaves its dead band. Both are far slower than the injection's own
correction. Lock is declared after 16 reference cycles in which the counter read exactly N.

The FTL comes to rest where the early sampler balances. At tt, N = 15 that rest lies with the ring
slightly above 750 MHz, between fine words 35.40 and 35.65 at band 12, where the injection retards the ring
by 7.3 to 18.0 ps a cycle and the spur reads −35.61 to −33.02 dBc (rest bench at 260 steps an output
period, extracted ring, array and pulse gate; at 520 steps −35.24 and −32.66 dBc), so the spur row does not
hold at the rest.

Standby and wake
~~~~~~~~~~~~~~~~

Standby drops ``oe`` (retimed in the output buffer so the last pulse is whole), then ``go`` a cycle
later, which stops the ring and the divider and rests the pulse gate's chain. The fine code takes the
rounded FTL word, both loops freeze, the bias stays live at reduced current (``low``), and the logic's
clock is gated off except for the standby timer, the wake synchroniser and the register port. About
once a millisecond the logic wakes the ring with ``oe`` low for a refresh in tracking gear and stores
the result, so drift while parked stays inside the hold range.

One flip-flop on ``refc`` resamples the ``standby`` pin, and a wake acts on the first edge that sees its
fall. That edge raises ``fast``, the full bias and ``go`` together, and the next edge releases the ring
through the chain, 2.95 reference cycles after the pin when the pin falls just after an edge (logic
bench). ``fast`` stays high for two cycles, the second after the release. After a standby that kept the
codes, ``lock`` is declared again on two exact ring-cycle reads after the partial read of the release
cycle, with no condition on ``early``, so it rises on the sixth reference edge from the pin, 5.95 cycles
after it in the logic bench. A read that slips before those two reads starts the short count again. A
lock on the short count holds only until the full 16 reads come: a slip before then drops ``lock`` and
counts the 16 reads again in tracking, without a recovery. Codes that never locked take the full 16
reads, 19.95 cycles after the pin.

On transistors at tt (the extracted ring, array and pulse gate, the other blocks' schematics and the whole
``molinj_logic`` through d_cosim, ``make wake-transistor``, one run of 43.0 CPU minutes, on the former
wake sequence with two resampling flops and the release on the fifth edge), a wake into
N = 15 after a park of a few cycles without drift released the ring 3.5 cycles and raised ``lock`` 7.50
cycles after the pin. The run ended 15.5 cycles after the pin, before the bench's own rule (the last 10
cycles settled) could be judged, so its settling time is not printed; in the cycles it holds, the phase
stays within 50 ps of about −81 ps from about 6.5 cycles after the pin. In the model (relock bench,
``molinj_logic`` from preloaded entries on the drawn cells' fits), the wakes after a refresh and +0.05 %
or −0.05 % of drift took at most 10, 7 and 12 cycles at tt, ss and ff to the later of ``lock`` and the
phase within 50 ps, the worst each time at N = 8 after −0.05 %, where ``lock`` rises well before the phase
settles.

Ratio change
~~~~~~~~~~~~

Writing a new ``ratio`` is a short standby. The ring stops, the new entry and divider ratio are
loaded, and the stored fine word is corrected by the drift since calibration, scaled by the ratio of
the two entries' band steps and carried into the band where it leaves 0 to 63. The ring restarts as on
a wake with ``fast`` held for 8 cycles, and a short FTL acquisition with ``oe`` low ends when ``early``
balances. ``clk_out`` has no edges while this runs and never runs fast. In the logic bench ``lock``
returns 61 to 63 cycles after the change, after +1 % and −1 % of drift.

In the model (relock bench, a deck of both ratios), the step from 8 to 15 settled within 50 ps in at most
1.49 µs at tt and 1.55 µs at ss over no drift and ±1 %, and 15 to 8 in at most 1.39 and 1.49 µs. At ff,
after −1 %, the step from 8 to 15 did not settle within its 110 cycles; in a development run the carried
word stayed inside its band at 59.5 and the tracking band step then moved it again. At tt about 0.8 µs of
a step passes before the FTL's load, almost all of it the wait for the drift's scaling (development run). The ratio step on transistors (``make ratio-step-transistor``) has not been run: it needs
up to 200 reference cycles, about 113 CPU minutes by the wake run's pace.

Loss of lock and recovery
~~~~~~~~~~~~~~~~~~~~~~~~~

One reference cycle with a count other than N drops ``lock`` and ``oe`` and sets ``STATUS`` bit 1. The
fine search reruns for that ratio, and the band search if the fine search fails. Recovery keeps the
alignment enable of ``CTRL``, and a standby request during it parks the ring on the stored entry. If both fail, or if
calibration finds no band that reaches N × 50 MHz, the loop parks with injection off on the nearest
code below N × 50 MHz, raises ``oe``, sets calibration failed and stops retrying.

Integration
-----------

Supply
   One 1.8 V ±5 % supply for the analog core and the logic. The bias DAC's reference starts from a
   supply ramp of 1 µs or 100 µs and lands (its current within 5 % and nref and pfine within 2 mV of
   the operating point) within 15.4 µs of the end of a 1 µs ramp at every corner (power-up bench,
   schematic). Budget about 2.1 mW for the analog core at 750 MHz (loop bench on the drawn cells at tt)
   and 1.0 mW for the logic (power bench at tt).

Reference
   50 MHz, driven by a kit clock buffer or equivalent (the benches use ``sky130_fd_sc_hd__clkbuf_4``
   through 100 Ω). Its rising edge is the phase reference for ``clk_out``.

Load on clk_out
   The benches load ``clk_out`` with a ``sky130_fd_sc_hd__clkbuf_16`` and 200 fF on its output.

Reset
   Hold ``rst_n`` low until the supply and reference are stable. Calibration starts when it is
   released.

Electrical characteristics
--------------------------

The ring, the injection array and the pulse gate are drawn and simulated from their extraction
(capacitance only); the other blocks are schematics with estimated wire loads between blocks. Unless a
row says otherwise, every figure is from the fresh-clone run of ``bash .ci/run`` of commit eff7efa, in
which the main configuration ended SIGNOFF OPEN (everything it failed is on the pending list) and the
drawn configuration SIGNOFF PASS; its figures equal those of the runs of ee89a75, b0c720d, fa91006,
9d4a11f and e7890ff, and those of the run of 906023a but for the two power rows, which come from that run.

.. list-table::
   :header-rows: 1
   :widths: 18 12 14 14 14 28

   * - row
     - limit
     - tt_25C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
     - source
   * - band_low, band 0 at fine 0
     - at most 390 MHz
     - 181.5 MHz
     - 211.9 MHz
     - 165.0 MHz
     - extracted ring, array and pulse gate, other blocks schematic, ring bench on the static-code core
   * - band_high, band 15 at fine 63
     - at least 770 MHz
     - 1174.3 MHz
     - 923.1 MHz
     - 1483.2 MHz
     - extracted ring, array and pulse gate, other blocks schematic, ring bench on the static-code core
   * - band_overlap
     - at least 10 %
     - 16.43 %
     - 17.24 %
     - 16.40 %
     - extracted ring, array and pulse gate, other blocks schematic, bands bench on the static-code core
   * - duty_cycle, every mismatch sample
     - 45 to 55 %
     -
     - 48.42 to 50.38 % over 20 samples
     -
     - extracted ring, array and pulse gate, other blocks schematic, ringbuf bench, seeds 1 to 20
   * - calibrated band, word and trim, N = 15
     -
     - 12, 37.11, 31
     - 13, 28.41, 31
     - 11, 55.77, 31
     - the model's calibration through ``molinj_logic`` in the loop bench
   * - calibrated band, word and trim, N = 8
     -
     - 7, 13.67, 31
     - 6, 23.99, 31
     - 7, 14.65, 31
     - the model's calibration through ``molinj_logic`` in the loop bench
   * - lock_typical, settled cycles at tt, N = 15
     - at least 10 cycles
     - 12 cycles
     -
     -
     - extracted ring, array and pulse gate, other blocks schematic, loop bench at 40 steps an output period, not converged in the time step
   * - phase_error, N = 15
     - ±70 ps
     - +21.44 ps
     - +43.28 ps
     - −0.05 ps
     - extracted ring, array and pulse gate, other blocks schematic, loop bench at 40 steps an output period, not converged in the time step
   * - phase_error, N = 8
     - ±70 ps
     - −157.83 ps, missed
     - +0.85 ps
     - −180.89 ps, missed
     - extracted ring, array and pulse gate, other blocks schematic, loop bench at 40 steps an output period, not converged in the time step, at the trim's top (31)
   * - lock_corners, N = 15 and 8
     - at least 10 cycles
     - 12 and 13 cycles
     - 11 and 14 cycles
     - 12 and 13 cycles
     - extracted ring, array and pulse gate, other blocks schematic, loop bench at 40 steps an output period, not converged in the time step
   * - ref_spur, N = 15
     - at most −35 dBc
     - −38.57 dBc
     - −28.35 dBc
     - −28.68 dBc
     - extracted ring, array and pulse gate, other blocks schematic, loop bench at 40 steps an output period, not converged in the time step (the row is judged at tt)
   * - ref_spur_at_rest, N = 15, the worse of the two presets that put early on either side within 0.25 fine LSB
     - at most −35 dBc
     - −33.02 dBc, missed (early 0 at word 35.3984: −12.0 ps, the injection's advance −7.3 ps a cycle, −35.61 dBc; early 1 at 35.6484: −30.6 ps, −18.0 ps, −33.02 dBc)
     -
     -
     - extracted ring, array and pulse gate, other blocks schematic, rest bench at 260 steps an output period, band 12, trim 31 (``make rest`` on b0c720d with ``REST_WORDS=35.3984,35.6484``, by hand, ``signoff/molinj_rest.toml``)
   * - model_agreement, N = 15
     - at most 20 %
     - 17.56 %
     - 13.82 %
     - refused (drift before the step 15.82 ps)
     - the loop bench's transistor run at 40 steps an output period, not converged in the time step, against the model from the same fits and codes, extracted ring, array and pulse gate, other blocks schematic
   * - model_agreement, N = 8
     - at most 20 %
     - refused (drift before the step 11.33 ps)
     - 24.07 %, missed
     - refused (drift before the step 21.80 ps)
     - the same
   * - drift before the step, N = 15 and 8
     - under 10 ps for model_agreement
     - 5.84 ps and 11.33 ps
     - 1.23 ps and 3.18 ps
     - 15.82 ps and 21.80 ps
     - extracted ring, array and pulse gate, other blocks schematic, loop bench at 40 steps an output period, not converged in the time step
   * - analog supply power, N = 15 and 8
     -
     - 2.14 mW, 1.15 mW
     - 2.30 mW, 1.09 mW
     - 2.21 mW, 1.26 mW
     - extracted ring, array and pulse gate, other blocks schematic, loop bench (core without the logic)
   * - power, whole IP at 750 MHz
     - at most 10 mW
     - 3.194 mW (core 1.916, logic 1.041, output buffer 0.237; ``lock`` high 4 cycles after the release)
     -
     -
     - extracted ring, array and pulse gate, other blocks schematic, power bench (the logic as kit cells in transistor-level slices) in the fresh-clone run of 906023a, whose gate-level run of the logic reads the c(δ) table from the drawn cells (3.191 mW in the run of eff7efa on the former table)
   * - standby_power
     - at most 100 µW
     - 115.185 µW, missed (bias DAC 61.22, pulse gate 20.73 with ``refc``'s load 12.56, sampler 5.19, parked logic 26.41, refresh 1.60)
     -
     -
     - extracted ring, array and pulse gate, other blocks schematic, power bench in the same run (115.184 µW in the run of eff7efa)
   * - jitter, 10 kHz to 25 MHz at 750 MHz
     - at most 8 ps
     - 16.987 ps, missed (bias 16.625, ring 2.921, FTL 1.384, quantization 1.244, chain 0.419)
     -
     -
     - model bench, the noise budget's estimate, extracted ring, array and pulse gate, other blocks schematic
   * - false_lock, 16 starts at N = 8 and 15
     - 0 starts
     - 0 (worst residues 4.40 and 4.40 ps)
     - 0 (worst residues −9.60 and −4.00 ps)
     - 0 (worst residues 4.40 and 5.20 ps)
     - model bench (molinj_logic, judged against the settled lock's own phase), extracted ring, array and pulse gate, other blocks schematic
   * - wake_lock, the worst of four wakes
     - at most 8 cycles
     - 10 cycles, missed (N = 15: 6 and 7; N = 8: 7 and 10)
     - 7 cycles (6, 6; 7, 6)
     - 12 cycles, missed (10, 9; 7, 12)
     - relock bench (molinj_logic in the model from preloaded entries, after a refresh and +0.05 % and −0.05 % of drift), extracted ring, array and pulse gate, other blocks schematic
   * - ratio_step_lock, 8 to 15, the worst of three drifts
     - at most 2 µs
     - 1.49 µs (no drift 1.37, +1 % 1.11, −1 % 1.49; 15 to 8: 1.17, 1.13, 1.39)
     - 1.55 µs (1.55, 1.13, 1.49; 15 to 8: 1.47, 1.39, 1.49)
     - 2.2 µs, missed: after −1 % the step did not settle in its 110 cycles (no drift 1.15, +1 % 1.17; 15 to 8: 1.17, 1.15, 1.47)
     - relock bench, the same
   * - band_table
     - 0 ratios
     - not run in CI; 0 in a development run of the table bench on e01e76d, margins 0.47 to 0.78 % inside the lock range
     - not run in CI; 0 in a development run on 2ffb38a, margins 0.25 to 0.97 %, the calibration taking 107.63 µs
     - not run in CI; 0 in a development run on e01e76d, margins 0.50 to 0.90 %
     - table bench by hand (``make table``), the model's calibration of all eight ratios on a ring law pinned band by band at the static points the band search measures, transistor static points at the read-back codes
   * - logic_bench, logic_cases, logic_reset
     - 0, at least 8, 0
     - 0, 22, 0
     -
     -
     - RTL, logic bench (Icarus, no corners) on ring tables from the extracted core
   * - logic_setup_slack, logic_hold_slack
     - at least 0 ns
     - −3.404 ns, missed, +0.067 ns
     -
     -
     - routed logic, flow bench (slow and fast libraries)
   * - logic_routing, logic_derate
     - 0 violations, at least 5 %
     - 0, 5.00 %
     -
     -
     - flow bench
   * - drawn_ring_top
     - at least 770 MHz
     - 1174.0 MHz
     - 922.4 MHz
     - 1484.2 MHz
     - extracted ring, array and pulse gate, osc bench of the drawn configuration

The loop bench's transistor runs take an output period over 40 as their largest time step (33.3 ps at
N = 15). At that step a static point reads about 0.24 % slow of the same point at 80 steps, which is of the
order of the injection's hold range, so the lock, phase error, spur and model agreement rows above and the
drift before the step are figures of the model's codes at one coarse step, not of a converged loop. At
ss, N = 15 the loop on the codes above (band 13, word 28.41, trim 31) does not hold lock at 130 steps an
output period: none of the last 20 of 40 cycles settled (development run of the rest bench's deck on the
extracted cells).

The drawn cells, from the sign-off of the drawn configuration in the fresh-clone run of 2bfd389 (the cells have not changed since; the runs of e7890ff, 9d4a11f, fa91006, b0c720d, eff7efa and ee89a75 passed DRC and LVS on them again):

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 26 26

   * - cell
     - area
     - extracted wiring
     - DRC (KLayout, Magic)
     - LVS
   * - ring
     - 1,223.4 µm²
     - 211.5 fF
     - 0 errors in both
     - match
   * - injarray
     - 2,454.8 µm²
     - 340.6 fF
     - 0 errors in both
     - match
   * - pulsegate
     - 11,198.8 µm²
     - 1,221.2 fF
     - 0 errors in both
     - match

The rows still unmet, each with its best figure and reason, are listed in ``signoff/pending``, which CI
prints. The table bench, which the band-table row reads, runs by hand and not in CI.

Plots
-----

.. figure:: tuning_curves.png

   Ring frequency at fine codes 0 and 63 of every band on the core's loads (schematic; the drawn ring
   runs at about 0.74 of it).

.. figure:: lock_transient.png

   Phase of ``clk_out`` against ``ref`` by reference cycle in the transistor loop at tt, N = 15
   (the 40-cycle run of ``make loop-plot`` in a fresh clone of a2acf3b, on the model's calibrated codes,
   extracted ring, array and pulse gate, other blocks schematic).

.. figure:: phase_noise.png

   Phase noise by source at 750 MHz, tt (the noise budget's estimate on the schematic, ``make noise``).

.. figure:: layout.png

   The drawn ring, injection array and pulse gate (``make layout-plot``, from the signed-off GDS).
