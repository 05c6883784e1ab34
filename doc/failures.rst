Design failures
===============

Each entry gives what failed, its cause and the fix. Entries are grouped by block, in the order the work met
them.

Sizing tables
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - Operating-point values vanished from the table run.
     - In ngspice, vectors made with ``let`` after ``op`` are lost once an ``ac`` plot becomes current.
     - Each value is echoed with a tag right after its own analysis.
   * - The ff run stopped on a negative gm of the L = 0.5 pfet at 1 pA.
     - Numerical noise in deep weak inversion.
     - Rows are chosen first, from 1 nA/um up, and only the kept rows are checked.
   * - A 1:1 pfet to nfet width ratio needed a pfet diode voltage above the supply at high current.
     - The pfet at L = 0.3 and 0.5 carries about a quarter of the nfet's current.
     - The table's stage uses pfet widths four times the nfet's.
   * - The tabulated stage with L = 0.3 switches reaches only 215 ps (466 MHz ring) at 160 uA/um.
     - Above about 60 uA/um the switches, not the starving devices, set the delay.
     - Recorded for the ring's sizing, which moved to wider and shorter switches where speed needs them.

Tracking logic
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - A counter behind d_cosim advanced twice a clock.
     - An ``adc_bridge`` with ``in_low`` below ``in_high`` passes each edge through X, and Icarus takes
       0 to X to 1 as two rising edges.
     - One threshold, ``in_low = in_high = vdd/2``.
   * - Bus bits arrived reversed in the co-simulation.
     - ngspice's Icarus shim maps each bus most significant bit first.
     - The bridge lists ``fine5`` to ``fine0`` and ``dly4`` to ``dly0``.
   * - Codes stayed unknown when ``rst_n`` rose before the first ``refc`` edge.
     - d_cosim starts its inputs at 0 without an event, so the asynchronous reset never acted.
     - A kit ``dfrtp_1`` in the bridge holds ``rst_n`` low until the first ``refc`` edge.
   * - The reset test flagged known outputs as unknown.
     - In Icarus 13, ``$isunknown`` of a concatenation returned 1 with both parts known.
     - The test checks each output on its own.
   * - The logic ran one cycle late in some runs.
     - Releasing the reset at a ``refc`` edge races the reset flop.
     - Benches release ``rst_n`` at least 0.3 ns away from a ``refc`` edge.

Measurement code
----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - A wandering-phase test returned 1 settled cycle.
     - Its phase crossed zero, which moved the aligned edge into the previous cycle.
     - The test phases keep one sign.
   * - Two planted mistakes (a shifted count interval, an included window end) still passed.
     - The test edge trains did not differ at the interval ends.
     - A train that differs at the ends, and a record with a 41st cycle holding an outlier.
   * - Requiring output edges on both sides of every reference edge failed a record whose ``clk_out`` starts
       just after the first reference edge.
     - The ring starts only when the first reference edge releases ``run``.
     - A one-sided nearest edge is accepted within half an output period.
   * - The loop at tt, N = 15 (trtol 7) held its phase within 4 ps from cycle 13 to 21, yet read 5 settled
       cycles: cycle 19 counted 14 edges and cycle 7 16, with no slip in the phase.
     - Each cycle counted the output edges from its reference edge to the next, so an aligned edge sitting
       on its reference edge (phase −3.7 ps, then +0.1 ps) fell into one cycle or the other with a
       picosecond of jitter. The wandering-phase test above had met the same fault and kept its phases
       off zero instead.
     - A cycle's window starts half an output period before its aligned edge, so the count is the number
       of output periods between aligned edges; a slip still shows as N ± 1. The same record then reads 15
       edges in every cycle and 14 settled cycles. A test with the aligned edge crossing its reference
       edge every cycle.

Ring
----

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The first cut reached only 250 MHz at 20 uA and topped out near 1.1 GHz.
     - The gate load of L = 0.3 switches dominated, and the L = 0.3 pfet (threshold about 0.94 V) starved
       the pull-up.
     - Switches at L = 0.15, 0.3 um of nfet and 0.6 um of pfet a unit of current.
   * - Equal stages saturated between 700 and 960 MHz.
     - Stages 1 and 5 carry the heavy loads of r1 and r5 and were twice as slow as the others.
     - Stage effort balanced with 6, 6, 8, 10 and 17 units.
   * - pbias fell to 0.22 V at 100 uA with a pfet unit of W = 4.
     - Too little pfet width for the unit current at L = 0.5.
     - W = 6 a unit, which keeps pbias at 0.32 V or more at every corner.
   * - r5 duty cycle was 51.6 % at tt.
     - Stage 5 fell slower than it rose.
     - Stage 5 at 0.4 um of nfet and 0.45 um of pfet a unit.
   * - The first published f(Iu) table was about 10 % slow.
     - 70 fF on r5 was estimated from the gate area alone.
     - The table was remade with 40 fF. The ring bench keeps a heavier 60 fF until the real blocks load it.
   * - Bench periods wandered by 1 to 2 %.
     - A poor period guess gave 16 steps a cycle, and single-unit bias diodes took 100 ns to settle
       against 1.2 pF of pbias gates.
     - A period guess from the f(Iu) fit with 50 steps a cycle, and eight-unit diodes with filter
       capacitors in the bench.
   * - The ring bench with estimated capacitors on r5, r1 and r3 put band 0, fine 0 at 327 MHz at ss,
       while the same code in the whole core ran 430 MHz.
     - The capacitors were heavier than the blocks they stood for.
     - The ring bench measures the ring inside the core on its real loads, in one ngspice session a group
       of bands.
   * - On the core with the gated pulse gate the ring bench's first point never started: no r5 edge in
       62 ns.
     - The bench let the reference fall 0.3 ns after ``go`` rose. The chain's first stage passes ``go``
       rising as a rising reference edge, and the short pulse of the two edges died in the chain, so
       the arm flop never saw the release's rising edge. The loop bench's static decks had the same
       1 ns gap, which the model bench's first point (band 4 at tt, about 420 MHz) met: run rose a
       reference cycle late.
     - The reference falls 2.5 ring periods after ``go`` and rises 2.5 periods later, and the bench
       allows 3 periods from that edge to the first r5 edge (1.7 periods at ss, band 0). The loop
       bench's reference falls half a reference cycle after its first rise.
   * - The ring bench took 22 to 26 CPU minutes a corner in one session, about as long in wall time.
     - 32 restarts of the whole core, each of about 18 ring periods at 50 steps a period, 7 of them
       before the ring started while the pulse gate's chain passed the release.
     - Three sessions side by side (bands 0 to 2, 3 to 7 and 8 to 15, about equal in simulated time),
       each one ngspice thread, which cut the wall time to 15 to 18 minutes at tt on a loaded machine;
       the CPU minutes stay (35 to 47). Shorter windows or 32 steps a period moved the least overlap at
       tt by 2.4 to 2.9 points (16.3 % to 13.9 % and 13.4 %), and a core without the pulse gate, the
       ring started from ``go`` by a kit buffer, ran bands 0 to 3 up to 1.2 % fast (the chain loads
       the bias rails) for 15 % less CPU, so none of the three was kept.
   * - In the fresh-clone CI run the three ring sessions read the least overlap at 14.2, 14.4 and 14.0 %
       (tt, ss, ff) against 16.3 and 16.9 % in one session.
     - The first point of each session had no prediction, so it ran at a step sized for the fastest ring
       it might meet, and the overlap is a difference of two points at the sessions' boundaries.
     - The first point of each session is run again at the step its own frequency gives. One session at
       tt then read 16.31 % again, and the three sessions of the CI run of ecc7b22 read 15.95, 16.87 and
       16.00 % at tt, ss and ff; what still moves tt by 0.36 points between one session and three is not
       traced.
   * - Three ring sessions beside six loop runs put fifteen ngspice threads on eight cores, and each run
       took about twice its CPU minutes alone (45.6 against about 20 at tt).
     - The machine's throughput saturates well below one run a core; the ring bench's threads came on
       top of signoff's own jobs.
     - Each point is measured on its earliest settled window, so a point that needed a longer skip no
       longer runs every point after it at that skip, and the loop bench's presets take fewer static
       points. The three sessions stay, because at ff a ring point costs twice as much as at tt (below):
       one session took 33.5 CPU minutes at tt, and two sessions at ff took 46 minutes of wall time and
       76.8 CPU minutes with five other simulations running.
   * - In a fresh-clone CI run of 9fcb3f5 (nine jobs) the ring run at ff had measured 11 of its 32 points
       after 26 minutes, on course to pass its 55-minute time-out.
     - Fifteen ngspice threads on eight cores: each point ran several times slower than alone, more than
       the share of a core accounts for.
     - The run was stopped, and so was a second one in seven jobs, which signoff fills by corner: it
       started the tt and ss loop runs and all three ring runs, left the ff loop runs, the longest,
       waiting, and its ring run at ff had measured 4 points after 17 minutes. The planted ring fault,
       whose rerun of the ring bench at every corner costs about 100 CPU minutes alone, now runs with
       ``--release`` only (``fault_ring_release``); CI runs nine jobs, and both benches get 100 minutes.
   * - At ff_n40C_1v89 a ring point costs about twice as much as at tt: 40 s for its operating point and
       7.2 Newton iterations a time point against 4.6 (one development point at band 0 and one at band
       15, 4,197 time points, 458 s of analysis).
     - The operating point's dynamic gmin stepping fails at ff and true gmin stepping completes it. Source
       stepping (gminsteps 0, 25 s) lands on another solution (nref 0.36 V against 0.58 V, pfine 1.82 V
       against 0.94 V, with the reference core's nodes the same), so it was not taken.
     - Not cut. The CI's ring run at ff is its longest.
   * - At ff the ring bench spent about 32 s of each point's 42 s of operating point in two failed gmin
       stepping methods before source stepping found it.
     - Not traced; the same deck converges by dynamic gmin stepping at tt and directly at ss.
     - The ring bench goes straight to source stepping, which gives the same solution: the ring bench at ff
       took 4.28 CPU minutes against 7.60, with the same figures (development run on 8479133).
   * - A static-code point of the whole core cost 2.19 CPU minutes at tt, and the band sweep took 37.8 to
       49.7 CPU minutes a corner in three sessions side by side.
     - Every static point carried the whole counter and divider (1,303 transistors in all).
     - The ring and band benches run a static-code core that keeps only the stages on the divider's and the
       counter's taps and the counter's ``refs`` flop (786 transistors), in one session each: band 8, fine 0
       within 0.0001 % of the whole core and ``refs``, ``refx`` and ``run`` within 0.2 ps, at half the CPU.
   * - With two cycles skipped before a point's window the sweep read points up to 0.06 % low at tt.
     - The ring had not settled from its release.
     - Four cycles or more are skipped, as before.


Bias DAC
--------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - A finger count given as ``m=`` on a subcircuit instance was ignored for some cells.
     - ngspice 45 behaviour with ``m`` on user subcircuits.
     - The count is a subcircuit parameter placed on the kit device lines.
   * - The standby bias took microseconds to recover at wake.
     - Scaling the reference diode left about 10 pF of gates on a 1 uA node.
     - The DAC itself is not scaled in standby; only finger groups further down switch off.
   * - Standby fingers kicked the filter capacitors by 86 mV at wake.
     - Switched devices on the filter nodes.
     - Nothing on a filter node or the sum node is switched.
   * - 12 output-diode fingers of W = 0.5 sat 93 mV away from one W = 6 finger.
     - Narrow-width effect; below W = 0.42 the kit has no model.
     - Full-current output diodes, with nbias and pbias allowed to drop in standby.
   * - Iu was 5 % off 40 ns after a wake.
     - 38 fingers switching on the sum node.
     - The pbias sinks moved to their own held node.
   * - Iu moved by 1.6 % for 50 ns when ``fast`` fell.
     - Channel charge of the bypass gates on the filter capacitors.
     - Half-size dummy gates, larger MIM capacitors and DAC mirrors in strong inversion.
   * - The ring's start-up slipped by 150 ps.
     - Single-unit output diodes let the start-up kick move the bias.
     - Output diodes carry twice Iu.
   * - A linear band DAC could not give both the range and a band step of 10 % or less at 750 MHz.
     - The ring's frequency flattens with current.
     - A knee from band 8 adds current a step, with a matching boost of the fine DAC.
   * - A V/R reference over ``xhigh_po`` followed only the resistor corner.
     - ngspice drops that resistor's temperature coefficient.
     - A PTAT reference over ``res_high_po``, which rises at ss where the ring is slowest.
   * - A pfet of W = 0.42, L = 20 stopped the ss run with a model error.
     - No model bin for that size.
     - Two L = 8 devices in series.
   * - Under the modulator's dither the fine filter sat far from the mean of the two codes it
       alternated between: 8.6 mV (7.5 codes) low for 55 and 56 at tt, band 3, with the ring as load.
     - A switched-off atom's drain fell to ground, and at each turn-on its L = 8 channel took its charge
       from the fine diode node. The atom current is 22 nA, so a femtocoulomb at 50 MHz is already
       two atoms of current error.
     - Each fine atom is steered through a short cascode to the fine diode or to a dump diode of the same
       size, so the long device's drain holds still. The same test then gave +0.8 codes at 55 and 56,
       −0.15 codes at 46 and 47 and −4.6 codes at the major carry from 31 to 32.
   * - That error is still larger than the loop's correction, and the steering cannot remove it.
     - The charge on the switched nodes is set by the voltage between the fine diode and the dump
       diode, which changes with the code; a two-finger dump diode turned +0.8 codes into −1.9 codes at
       55 and 56 and −12 codes at the major carry.
     - Not fixed in the bias DAC. The loop bench then started on a whole fine code, where the modulator
       holds its code, so the dither started only as the frequency-tracking loop moved the word. A fine DAC with
       atoms far above 22 nA, or a dump node held at the fine diode's voltage, is listed in
       ``signoff/pending``.
   * - With the fine step made a share of each band's current (a second ladder of the band bits sets
       the fine unit), each fine unit steered through its own pair of switches and cascodes, the dither
       bench at tt, band 9 (ring in the core as load, codes alternating every reference cycle, 800 ns)
       gave +2.5 codes at 15/16, +6.4 codes at 31/32 and +1.0 code at 55/56 (``make dither``).
     - Not found. The cascodes now hold the node between the switches, so what remains is not the
       charge of that node; the dithered filter sits below both static codes, so the switching draws
       more charge from the fine diode than it returns, most at the major carry, where six units move
       at once.
     - Not fixed. Next: a make-before-break overlap of each unit's two switches, and a dump node driven
       by a follower of the fine diode, each tried on the dither bench alone.
   * - The loop bench's static points at tt, band 3 stepped unevenly with the fine code (0.011 % of f from
       fine 25 to 26, 0.28 % from 32 to 33), and the N = 8 loop ran away where the modulator dithered
       between codes 31 and 32.
     - Not the DAC's static steps: operating points of the bias DAC alone at tt, band 3, with a replica of
       the ring's starving devices as load, step by 0.23 % of the current a code with a largest DNL of
       0.0075 LSB over all 64 codes. The static points are taken while the bias still settles after the
       ring's start (the scouts read 1 % faster at N = 8), so the error under dither is the switching's
       alone.
     - Not fixed (``fine_dac_dither``).
   * - The +6.4 codes at 31/32 (tt, band 9) were traced on the dither bench with one carry a run
       (``benches/dither.py``'s carry at one band, the bias DAC edited on a copy).
     - The steering switches. With ideal switches in their place the same carry read +0.30 codes at
       band 9 and −0.09 at band 3 (40-cycle window). Each finger had its own pair, so the major carry toggled 63 switches
       at once, and the error rose with the number of fingers toggled (+2.5, +6.4 and +1.0 codes for
       31, 63 and 15 fingers).
     - One minimum switch a side for all of a bit's fingers. At ss, band 15, fine 63 bit 5's switch
       carries 12 uA and drops 87 mV, which leaves the static step from 31 to 32 12 % short there
       (operating points of the bias DAC with the ring as load). The dither bench at tt, band 9 then read +0.058, −0.085 and +0.040 codes
       at 15/16, 31/32 and 55/56, and at band 3 −0.053, −0.586 and −0.013, on its former 40-cycle
       window.
   * - Band 3, 31/32 read −0.59 codes, and the N = 8 loop at tt, which starts on fine 32 of band 3,
       locked without a slip but 181 ps late (6 settled cycles): after the reference step the modulator
       dithered across the carry and the fine filter drifted 1.6 mV, 1.3 codes slow.
     - Partly the bench. When bit 5 starts to toggle, its idle switched node falls about 140 mV into
       use, and the fine reference (``nfref`` dipped 1.3 mV, ``ncas`` rose 5.6 mV) recovers over about a
       microsecond at band 3, so the filter jumped 1.2 mV slow and was still drifting back at the end of
       the 40-cycle window. An 80-cycle run averaged over its last 40 read −0.02 codes. Before that was
       seen, the error was taken for the switching itself and tried against the unit current (four
       times the unit, with four times the diodes: −0.55 and −0.26 codes at bands 3 and 9), the fine
       diode's capacitance (0.6 and 1.2 pF added on ``pfine``: −0.62 and −0.61 at band 3) and the skew
       of the two switch gates (gates switched together −1.2 and −0.36 codes at bands 3 and 9, the dump
       gate three inverters late +1.6 and +1.0, one slow inverter of L = 0.25, 0.4 and 0.5 +0.29, −0.18
       and +1.17 at band 3), all on the 40-cycle window. With a switch a finger, switch gates driven
       from a 0.8 to 1.2 V rail read +3.3 to −0.42 codes at band 9 at tt, with the zero moving from
       about 1.04 V at ss to 1.18 V at ff.
     - The dither bench runs 80 cycles and averages the last 40. At tt it reads +0.157, +0.148 and
       +0.111 codes at 15/16, 31/32 and 55/56 at band 9, and +0.160, −0.017 and +0.123 at band 3: even
       across the carries, but above 0.1 code (``fine_dac_dither``). Neither a skew nor a switch rail was
       kept. The loop's drift at N = 8 has the size and time scale of the fine reference's recovery; it
       was not traced further (``n8_major_carry``).
   * - The jitter budget at tt gave 79.3 ps from the bias DAC (79.5 ps in all) once its buffer step ran.
     - Low-current stages after the filters: the sum diode, one W = 2, L = 0.5 finger at Iu/16, gave 72 % of
       the rail noise at 100 kHz, flicker and shot noise together.
     - The sum runs at Iu/2 in W = 2, L = 2 fingers, mir and pn at Iu, and the rail diodes are six units at
       6·Iu: 30.3 ps from the bias DAC, 30.9 ps in all (``make noise``, tt, schematic, an estimate), for 0.35 mW
       more at tt and 17 µW more in standby. The ring bench at tt and ss kept its range and overlap (268.6 and
       315.5 MHz at the bottom, 16.31 and 16.72 % overlap). Open (``bias_noise``).
   * - Sum and mirror fingers of W = 2, L = 8 left the rails 67 fine LSB off 40 ns after a wake (tt, band 11,
       ring stopped), against 0.3 LSB before.
     - In standby the switched mirror fingers sit in triode with their whole channel charge; when ``low`` falls
       they saturate and release part of it into sum, whose long gates recover slowly.
     - W = 2, L = 2 fingers: 0.2 LSB at 40 ns at tt (0.65 at ss). They gave 38.2 against 30.8 ps of bias jitter
       at equal currents, which the sum at Iu/2 and the six-unit rail diodes win back.
   * - After a 1 µs supply ramp nref took 35 to 42 µs to come within 2 mV of its operating point at every
       corner. About 10 µs in at ff it sat at 0.37 V with pfine at 1.81 V, the state that an operating-point
       run had reported as a second DC solution (``make powerup``, schematic).
     - nref drives about 40 pF of ladder gates and is charged only by one copy of the core current, 0.36 to
       0.41 µA. It has one DC solution: every operating-point method run at ff gives nref 0.584 V.
     - A one-shot fill: a 50 fF MIM capacitor lifts a node with the supply, which opens a W = 0.42, L = 2
       pull-up on nref until eight of the diode's own atoms pull it back. The reference then lands within 15.4
       µs of a 1 µs ramp at every corner and draws only leakage once started.
   * - At ff, N = 15 one dithered sample of code 31 left the fine DAC about 5 codes short for 10 ns, and the
       locked edge climbed 55 ps. The dither bench on the modulator's own sequences read 0.51 codes of
       excursion at ff, band 9, word 32.71.
     - Each bit's two switches sat under its cascodes, so while a bit was off its cascode sources floated up,
       and its first use after a rest drew that charge from pfine.
     - The unit feeds one cascode and both switches sit above it, so the node between them always has one
       switch on into a diode node. The excursion at word 32.71 is now −0.22 codes at ff and reads the same at
       each visit of code 31.
   * - With minimum drivers on the new switches the mean error under dither was +0.73 codes at ff, band 9,
       word 15.71.
     - Each switch's channel charge lands on pfine at every toggle.
     - Long-channel driver inverters (W = 0.42, L = 4) make slow switch edges, so the charge flows back and
       forth: +0.28 codes with L = 2, +0.02 with L = 4.
   * - Switching the cascode gates between the cascode bias and ground, with 1 pF on that bias, gave −39 codes
       of mean error at ff, word 15.71.
     - The drivers drew more charge from the cascode bias than its current restores.
     - Dropped for the switches above the cascodes. The mean error under dither near the 15/16 and 47/48
       carries is still up to 0.58 codes (``fine_dac_dither``).

Divider
-------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The bench's starved clock source gave no full swing.
     - At 0.75 V of gate drive the kit pfet at L = 0.5 (threshold near 1 V) barely conducts.
     - The bench drive is set per corner for 150 ps edges.
   * - The first-edge check could not work above 1.1 GHz.
     - The 0.9 ns latency is longer than a period there.
     - The delay after the 8th falling r3 edge is measured and checked to stay constant.
   * - ngspice stopped with "timestep too small" at the end of single-start runs.
     - The stop time fell on a breakpoint of the run source.
     - Those runs end half a period earlier.

Loop bench and integration
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - ngspice exited 1 with "no simulations run" after a good transient.
     - In batch mode, a control block without ``quit`` falls through to the netlist's own analyses.
     - Every control block ends with ``quit``.
   * - The measurement code refused a record as "not strictly increasing".
     - ``wrdata`` repeats the time point at each breakpoint.
     - ``read_wrdata`` drops the repeated points.
   * - The loop with stand-ins stopped on "timestep too small" in the output buffer.
     - The stand-in's ``adc_bridge`` had a gap between its thresholds and drove ``clk_out`` from an ideal
       source.
     - A smooth behavioural buffer with a series resistor. Stand-in decks run with gear.
   * - A swept preset search, with the filters bypassed by ``fast`` and codes changed every 12 ns, gave
       frequencies that were not monotonic in band or fine code on the transistor bias DAC.
     - ``fast`` barely speeds the band filter at low band codes, so the bias had not settled.
     - Every preset point is a static code with the filters in place, from its own operating point.
   * - A free-running check of the modulated word missed the target by 1.2 to 1.5 fine LSB, and its
       error moved between runs.
     - The logic's codes are unknown at the operating point, so the fine filter started far off and
       settled with a time constant of about 200 ns, and ten cycles of modulator dither still leave
       about 0.03 % of noise.
     - The word is interpolated between two adjacent static codes that bracket the target, and the fine
       filter node starts at the interpolated voltage (``.ic``).
   * - With stand-ins, the loop held exactly N edges a cycle but the phase wandered by ±40 ps and no
       cycle settled.
     - The presets put the free-running frequency exactly on N × 50 MHz, where the lock sits at the foot
       of c(δ) and the correction, and with it the restoring force, is zero.
     - The free-running target is set below N × 50 MHz by a correction of 0.1τ a reference cycle, so the
       edge locks on the slope.
   * - The measurement code found no aligned edge for the first reference cycle.
     - The ring starts on that cycle's edge, more than half an output period later.
     - Cycles are counted from the edge after the release.
   * - The first transistor loop in CI (tt_25C_1v80, N = 15) settled 0 cycles, held 13 or 14 output
       edges a reference cycle and gave a 50 MHz sideband of +6 dBc.
     - ngspice folds a model's string parameters to lower case, so the vvp path in a corner folder
       such as ``tt_25C_1v80`` was not found. The logic never ran, every fine and trim bit stayed at 0,
       and the fine filter drifted from its preset towards code 0. The log's "Unable to open input file"
       and port-count warnings were not among the lines the bench treats as failures.
     - The vvp file is named relative to the run folder; both warnings now fail the run, and the bench
       checks that the logic drives its preset trim at the release edge.
   * - The logic's codes sat at 0 until the first ``refc`` edge, which came with the release edge, so the
       fine filter ran 3 ns on code 0 after its preset.
     - The logic resets only on a ``refc`` edge, and the reference started high.
     - One reference pulse at 0.2 ns resets the logic to its presets; go rises at 4 ns and the release
       edge comes at 6 ns, after the pulse's chain and window have died out.
   * - With that pulse, every static point measured a ring that had started a reference cycle late, just
       after its own start-up (717 MHz in place of 714 MHz at band 3, fine 32).
     - The release takes ``go`` on a falling reference edge and starts the ring on the next rising one. The
       first cut raised ``go`` after the pulse had fallen, and the earlier deck had worked only because
       ``go`` won a race with the first falling edge's trim chain.
     - ``go`` rises during the pulse (1.5 ns) and the pulse falls at 2.5 ns, so the 6 ns edge releases the
       ring. Every static point and the locked run now check that the ring starts within 5 ns of that edge.
   * - In the locked run the pulse's window glitched the stopped ring once, and ``clk_out`` rose at 4.1 ns.
     - The window opens on every reference edge, also while ``run`` is low; the ring then rests with r5 and
       refx high, so the array pulls r1 low against the NAND's small ``run`` pull-up.
     - The start check ignores edges before the release edge. The pulse gate does not yet hold the window
       shut while ``run`` is low, which a stopped ring in standby needs (listed in ``signoff/pending``).
   * - The fine filter moved 3 mV (2.5 fine codes) in the first 6 ns of the locked run.
     - Only the filter node was preset. The fine DAC's diode node started at the operating point's code 0
       (0.817 V) and fell to 0.635 V when the logic's code arrived, then recovered over tens of ns through
       the filter resistor.
     - Both the filter node and the DAC diode node start at the word's voltages, interpolated between the
       two static codes that bracket the target.
   * - With both nodes preset, the DAC diode node still fell from 0.751 V to 0.586 V when the logic's first
       code arrived, and the filter followed.
     - d_cosim sends no output before its first input event, so the operating point saw fine code 0. The
       55 atoms switched on at 0.8 ns found their internal nodes at ground and took their charge from the
       diode node, whose 0.6 pF of gate recovers with a time constant of about 15 ns.
     - The bridge holds each code bit at the logic's reset value until 1.2 ns (after the logic's reset at
       the pulse's ``refc`` edge), so the operating point and the first nanosecond see the preset codes.
       The same charge taken at every switched-on atom group makes the fine DAC's glitch largest at a
       major carry, which the modulator's dither crosses every reference cycle near such a code; the bias
       DAC keeps this for now.
   * - Moving every reference edge by 7 to 19 ps moved a static point's measured frequency by 0.03 to
       0.05 % (tt_25C_1v80, band 3, fine 56).
     - At 40 steps an output period the ring's simulated frequency depends on where the time points fall
       (20 steps a period read 0.7 % lower), and the reference path's breakpoints move them.
     - Not removed. The frequency is taken over one whole reference cycle, the preset error printed is the
       interpolation bound alone, and the detuning of 0.067 % below N × 50 MHz is kept larger than this
       spread. The static points now share one ngspice session, so the 30 s parse is paid once.
   * - The start check stopped the tt, N = 8 preset search at band 0, fine 0, whose ring started 5.1 ns
       after the release edge.
     - A limit of 5 ns is shorter than the start of a ring near 285 MHz.
     - Half a reference cycle, which still catches a start a whole cycle late.
   * - At ss_125C_1v71 the full core's lowest code (band 0, fine 0) runs at 430 MHz, so the N = 8 search
       finds no preset below 399.5 MHz.
     - The ring bench loads the ring with estimated capacitors that are heavier than the real blocks;
       in the core the ring runs about 26 % faster at the same codes (band 3, fine 63: 757 MHz in the core
       at tt against 600 MHz in the ring bench), so the ring bench's 327 MHz at ss does not hold.
     - Not fixed yet. The band DAC's base current must come down by about a sixth so that band 0 reaches
       below 390 MHz in the core at ss, and the ring bench's loads must follow the real blocks. Listed in
       ``signoff/pending``.
   * - ``signoff sim --at ratio=15`` stopped the loop bench on ``int('15.0')``.
     - The tool passes the ratio as a decimal.
     - The bench rounds the number it reads.
   * - A loop run took about 30 minutes in place of the few minutes planned.
     - About 30 to 60 ms a time point for some 750 kit devices and the kit cells of the bench, and a 20 s
       operating point with gmin stepping.
     - None yet. CI runs the loop benches in parallel, and the README gives the wall time.
   * - The loop deck with the logic in co-simulation took 5,419 time points and 1,526 rejections over its first
       66 ns against 2,226 and 89 with static codes (schematic, tt, N = 15, band 3, fine 57), 3.6 s of CPU a
       simulated ns against 1.6 to 1.9.
     - ngspice lowers trtol from 7 to 1 for the whole circuit once any XSPICE device is present; one adc_bridge
       on a static node gives the static-code deck the same 5,364 points. The co-simulation, the bridges'
       delays and edges, the hold gates and the injection add none.
     - Not cut. At t_out/40, trtol 7 runs the ring 0.35 % below a quarter-step run against 0.13 % at trtol 1,
       and the loop bench at tt, N = 15 with trtol 7 moved the phase error from −83.1 to +37.1 ps, the settled
       cycles from 15 to 12 and the spur from −33.2 to −29.3 dBc. The locked deck states trtol 1 and fails if
       ngspice does not confirm it. The sign-off loop runs 25 cycles instead of 40.
   * - The 25-cycle loop run at tt, N = 15 did not end within the bench's 90 minutes with the new bias DAC
       on a machine running eight other simulations: 24 minutes of static points, then over 65 of the
       locked run at trtol 1. A 60 ns cut of the locked deck cost the same 460 s of CPU with the former
       bias DAC and the new one, so the time is the locked deck's, not the DAC's.
     - trtol 1 in the locked deck, and about 7.7 s of CPU a simulated ns on a loaded machine.
     - The locked deck sets trtol 7, as the static points that set its presets run; at trtol 1 the ring
       ran about 0.2 % faster than at its preset's static point, more than the preset's detuning. The
       absolute frequency of every transistor bench then carries the same 0.35 % of step error.
   * - In the fresh-clone CI run the loop bench at ff, N = 8 stopped at its start check: the ring moved at
       0.88 ns, before the release edge at 22 ns.
     - The locked run's start check looked at ``clk_out``, whose retiming flop had no reset then, so
       ``clk_out`` could settle from its operating point before the ring ran; the static points check r5.
     - The locked run checks r5 for the ring's start and counts ``clk_out``'s crossings before the release
       apart (``clk_out_edges_before_release``). The development runs at ff, N = 8 and 15 then ran to the
       end, the ring starting on its release edge and ``clk_out`` crossing mid-supply once before it. The
       flop's clear is described under the output buffer.
   * - The fresh-clone CI run of 652d478 did not end within CI's 120 minutes: the rows took 90, and the
       planted faults' three ring runs were still going.
     - The loop bench's static bisection ran 7 to 10 whole static points of 64 ns (about 2 minutes each
       at N = 15 on a loaded machine), its decks ran without KLU, and fifteen ngspice threads shared
       eight cores.
     - The presets come from short scouted points, which place the band on the measured ladder, and a
       bracket of two or three whole static points that moves by the ladder's fine step. KLU took a
       fifth off a three-cycle locked run (132 to 104 s of analysis at tt, N = 15).
   * - The first scouts at N = 8, counted within the release cycle, held two ring cycles and read band 3
       1.2 % fast, so the first whole static point was 1 % below the target.
     - The ring starts about two periods after the release, and the bias still settles over the
       first cycles; a reference cycle holds only eight output cycles.
     - A scout counts six cycles after three skipped, across the next reference edge. Scouts still read
       fast (0.2 % at tt, N = 15, and 1 % at N = 8 against whole static points), so they only choose
       the band, and the whole static points set the fine code.
   * - The bracket of the N = 8 preset jumped from fine 26 to fine 62 at tt.
     - It moved by the measured step between the two codes, and band 3's step from fine 25 to 26 was
       0.011 % of f against about 0.19 % (the static points read 394.905, 394.950, 395.503 and 396.272
       MHz at fine 25 to 28, and 399.282 and 400.416 MHz at fine 32 and 33).
     - The bracket moves by the ladder's fine step, at least one code. The uneven steps are entered
       under ``fine_dac_dither``.
   * - The transistor loop at N = 8 held its phase within 75 ps up to cycle 11 at tt and then ran away at
       about −100 ps a cycle, with or without a ratio-selected delay of ``refs`` (two trim banks switched
       on at N = 8: −588.9 ps against −637.7 ps, 0 settled cycles in both, development runs on a side
       branch).
     - The preset lands on fine 32. The edge sits early of ``refs``, so the FTL lowers the word below 32 and
       the modulator dithers between codes 31 and 32, where the fine DAC errs about six codes fast; the
       fine filter fell 8 mV in three cycles, more than the FTL's steps of 1/256 code undo. In the core
       ``refs`` already sits 1.29τ before ``refx`` at N = 8, not at the injection bench's 1.55τ, so the lock
       point was not the cause.
     - Not fixed. The delay of ``refs`` was not merged. A diagnostic run from fine 30 held 8 edges every
       cycle at +152.5 ps. The fix is the fine DAC's error at its major carry (``fine_dac_dither``).
   * - With one fine switch a side a bit the N = 8 loop no longer ran away, but it held 8 edges every
       cycle late: +181.1 ps at tt (6 settled cycles), +199.7 ps at ss and −153.1 ps at ff
       (development runs, ``signoff sim ... loop --at ratio=8``). At ss, N = 15 the CI run had read
       +78.0 ps.
     - The presets started on the whole code below the target, so the free-running ring sat up to a
       fine LSB (0.24 % at N = 8) below it: the injection had to make up 34 to 38 ps a reference cycle,
       where 0.1 τ (25 ps at N = 8) was budgeted, so the edge locked later than ``refs``, and the FTL's
       steps of 1/256 code cannot move it in 25 cycles. At tt, N = 8 the fine filter also drifted 1.4 to 1.6 mV slow after the reference step,
       as the modulator dithered across band 3's major carry.
     - The presets start on the fractional word that puts the ring on its target (0.1 τ slow a
       reference cycle), with the fine filter and diode between the two codes' voltages. Then ss,
       N = 15 read +55.3 ps with 15 settled cycles and tt, N = 15 −3.0 ps with 12; N = 8 read +140.8 ps
       at tt and +156.8 ps at ss, still late (``n8_major_carry``).
   * - The loop bench at ff, N = 8 stopped with "8 steps did not bracket 399.501 MHz" once the bias DAC's mirror
       chain changed (CI run of c84f086).
     - Codes 58 and 59 of band 3 read 398.192 and 399.602 MHz, a step of 0.35 %, and the search took the
       1.7 ladder steps from code 58 to the target as a reason to move up again, though code 59 was already
       measured and above it, so it swung between the two codes.
     - A code above that is already measured decides the bracket at once. ``tests/test_loop_search.py`` runs the
       search on a made-up ladder with that step and fails on the former search.
   * - With 20 cycles and the step at cycle 5, the loop at tt, N = 15 was still moving 33 ps a cycle at the
       step, and the comparison with the model, which settles ten cycles longer, read 36.4 %.
     - The start error of a fifth of an output period (267 ps) took more than the four cycles before the step
       to settle.
     - The run starts a twentieth of an output period late. At tt, N = 15 it moved 3.3 ps in the cycle before
       the step, and the comparison read 11.45 % (development run on the former pulse gate).
   * - A fresh-clone CI run in sixteen jobs had five ngspice processes killed by the kernel's out-of-memory
       killer within 15 minutes, and the model at ff lost N = 15.
     - Each ngspice session of the whole core holds about 1.2 GB (1.5 GB for a locked loop), and sixteen jobs
       opened 24 such sessions on a 23 GB machine: the band sweep alone opens three a corner.
     - Eight jobs, with the band sweeps and the model listed first so that they start first: at most 14
       sessions at once.
   * - On the drawn cells the loop bench at ff, N = 15 stopped in its band search (749.5 MHz past band 11's
       fine span, code 64.1) in the fresh-clone CI run of 2bfd389.
     - The search estimates the first fine code on the ladder's fine step of 0.19 % of f, and the drawn ring's
       step at ff is larger (0.33 % at N = 8), so 750 MHz, which band 11 reaches at fine 56, read as past its
       end.
     - An estimate past a band's end starts the bracket at that end, which walks on measured steps: a
       development run of the head then bracketed band 11 at fine 54 and 56 (745.4 and 749.4 MHz).
   * - On the drawn cells N = 8 ran at trim 31, the top of its range, at every corner (−209.8, −63.9 and
       −331.6 ps at tt, ss and ff), and N = 15 read +105.0 ps at ss at trim 21 (fresh-clone CI run of
       2bfd389).
     - At N = 8 the drawn pulse gate's chain and the output path's fixed delay need about −2.35τ of trim at tt
       against the trim's ±2τ; the ss figure at N = 15 is not traced.
     - Open (``pulsegate_drawn_delay``).
   * - A wake on transistors with the whole logic (make wake-transistor, tt) never raised ``oe``: after a
       start from reset with a preloaded table the ring ran at 813 to 836 MHz against the static point's 750
       MHz at band 12, fine 37, and the FTL's slip steps never balanced within 90 cycles.
     - Not separated: the operating point found the bias DAC at code 0 with ``low`` high during reset, and the
       band then jumped from 0 to 12 with 8 ``fast`` cycles only.
     - The bench holds the bias codes at the entry's values until the restart, as a calibration leaves them;
       lock then came 7.50 cycles after the pin. A ratio step jumps the band the same way and has not been run
       on transistors (``transistor_ratio_step``).
   * - In that run the FTL slewed 42 cycles before its acquisition ended.
     - The table's word came from the loop bench's preset, which sits 0.1τ a cycle slow, not from a
       calibration.
     - Open: the table is to come from the model's calibration.
   * - The core's phase on fixed codes moved with the largest time step far more than the rows allow: at
       tt, N = 15 on the documents' codes (band 12, word 37.11, trim 31, INJ 8), with the fine code from the
       modulator and 12 cycles from the operating point, cycle 11 read +20.5 ps at 33.3 ps (40 steps an
       output period, the loop bench's step), −88.5 ps at 20 ps and −171.3 ps at 5 ps (development runs of
       the rest bench's deck).
     - At 40 steps a cycle the ring reads slow (``model_ratio_deck``), and on held codes the injection
       turns that into phase, spur and lock.
     - The rest bench runs at 260 steps an output period (``make rest``, below). The loop bench stays at 40
       steps because of CI's CPU minutes, so its figures are not converged in the time step
       (``loop_time_step``).
   * - The rest bench's deck stopped with a time step too small at a largest step of 10 ps and of 8 ps
       (tt, development runs): at 51.925 ns, the start of the reference's falling ramp after the release
       cycle, at 10 ps with KLU, without it, and with ``itl4=60``, and at the run's end at 8 ps.
     - Not traced inside ngspice. Gear passed, and so did a step of 10.0001 ps.
     - The step is a whole fraction of the output period (now 260 steps, 5.13 ps at N = 15), as the loop
       bench's 40 steps are.
   * - Halving the rest bench's step from 130 to 260 an output period still moved its figures at tt, N = 15
       (band 12, trim 31): at word 35.40 the phase from +0.3 to −12.0 ps, the advance from −0.6 to −7.3 ps and
       the spur from −36.93 to −35.61 dBc, at 35.80 from −30.2 to −41.5 ps, −17.9 to −24.4 ps and −33.07 to
       −31.58 dBc (development runs).
     - 130 steps do not converge there; how the error falls with the step was not traced.
     - The bench runs at 260 steps. Halving that to 520 moved the phase by −2.8 and −2.7 ps and the spur by
       +0.37 and +0.36 dB at words 35.3984 and 35.6484, with early on the same sides (development runs).
   * - A round of four rest bench runs at 130 steps beside six loop runs was lost when one ngspice was
       killed for memory, and a 260-step run held 3.3 GB.
     - The deck kept every node's trace, and the pool gave up the whole round on one failed run.
     - The deck saves only the six traces it reads, and each run prints its figures as it ends.
   * - At tt, N = 15 the FTL came to rest with the ring above 750 MHz, so the injection retarded the ring
       every cycle and the spur at the rest read −33.02 dBc against −35 (rest bench on b0c720d: early 0 at
       word 35.3984 and 1 at 35.6484, the injection's advance −7.3 and −18.0 ps a cycle). The loop bench had
       read −38.57 dBc.
     - The early sampler balanced on the fast side of the point where the injection corrects nothing, and
       the loop bench ran at the model's calibrated word, about 0.3 fine LSB below the transistors' own rest,
       because the model's lock point lay about 50 ps early of the core's (Loop model, below).
     - Open (``ftl_rest``). Attempt 1 (Pulse gate, below), attempt 2 and attempt 3 (Loop model, below) were
       not kept.

Stand-ins and swaps
-------------------

The loop was first closed with every analog block as a behavioural stand-in (``tests/cases/standins``,
run by ``scripts/swap_study.py``) at tt_25C_1v80, N = 15. It held exactly 15 output edges in every
reference cycle from cycle 5 on, but its phase wandered over about ±40 ps in cycles 30 to 40, so no cycle
counted as settled, and its phase error was −192 ps with the trim moved from 16 to 19 by the alignment
loop. That run found the detuning fault listed above. A run with the transistor ring and the other
stand-ins, and one with every block on transistors but the pulse gate, were started and stopped before
their locked runs: the first was stopped to free cores, and the second met a bias DAC that was still being
tuned, whose band sweep was not monotonic. The swap of each block on its own was not run to the end,
because one loop run with stand-ins took about 40 minutes. The step from stand-ins to the committed deck
was therefore taken for all blocks at once.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The stand-in netlist with transistor blocks stopped on an unknown kit subcircuit.
     - The sign-off tool appends the kit cells that listed blocks use, and the study's netlist did not.
     - ``swap_study.py`` appends them the same way.
   * - The stand-in bias DAC has no node ``pfinef``, which the loop bench starts by ``.ic``.
     - The stand-in named its filter node differently.
     - The stand-in's node was renamed.

Injection array
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - A falling r5 edge was sped up by 11 ps.
     - g̅ from a plain inverter let the pull-up conduct before refx rose.
     - g̅ = NAND(g, delayed g), which falls only after refx is high.
   * - With three inverters for g̅, the pull-up conducted after the window.
     - g̅ stayed low 290 ps after g fell, past the end of refx.
     - The NAND form, which releases one gate after g.
   * - g̅ never fell at ss.
     - The delay pair at L = 0.5 outlasted the window.
     - L = 0.3.
   * - The eight-unit group's g rose in 120 ps (50 to 90 %).
     - One and2_1 drove eight units.
     - and2_2 for the four-unit group and and2_4 for the eight-unit group.
   * - Falling edges near refx were advanced by 15 to 24 ps.
     - With r5 next to r1 in the stack, a window that met r5 low reset the node under r5.
     - g is next to r1, and a reset device driven by NOR(win, g) clears the node below it.
   * - c(δ) taken right after start-up was off by up to 10 ps.
     - The bench's bias was still settling.
     - A warm-up start that is not used, and 16-finger bias diodes with 1 pF MIM.
   * - Many injections in one free-running run diverged on the falling side of c(δ).
     - The predicted schedule drifted from the real edges.
     - The ring restarts from rest for every injection, aligned on the edge one period before the
       injected one, and the bench prints the residual.
   * - c(δ) moved by up to 6 ps between 150 and 300 steps a period.
     - Too few steps for the edge's shape.
     - 200 steps a period, within 1 ps of 600 on the slope.
   * - The transistor loop at N = 8 locked at no corner: tt slipped a cycle at cycle 29 and settled none, ff
       settled 3.
     - At N = 8, c(δ) sits 0.2τ (tt, ss) to 0.35τ (ff) later than at N = 15 and has a retarding lobe of −72 to
       −86 ps near −2.2τ, so the early sampler's instant at −1.55τ gives c = −13, −7 and −40 ps (tt, ss, ff)
       and the FTL steers the edge where only the lobe restores it. The plateau (231 to 250 ps) exceeds the 99
       ps the tt preset needs. The fine LSB at band 0, codes 7 to 8, is 0.59 % (118 ps a reference cycle), so a
       dither error of 0.6 code is already deeper than the lobe.
     - Not fixed in the array. The lock point must depend on the ratio (about −1.2τ at N = 8, −1.55τ at N =
       15), and a fine LSB of 0.17 % keeps a whole-code start within 59 ps a cycle. A stronger default word
       does not move the foot.
   * - Removing the pull-up half, which carries no current, lowered c(δ) on the slope by about 30 ps at N = 15
       and 70 to 90 ps at N = 8, and left c = −5 ps at the early sampler's instant at N = 15.
     - The half still acts on r1 through its stack nodes, though it never conducts from vdd.
     - The half stays, at a cost of 7 fF on r5, 11 fF on r1 and 7 % of the core's top at band 15, fine 63 (tt).
   * - ``make injection`` stopped on a missing ``spice/ring.spice``.
     - ngspice runs inside the run folder, and the target passed relative paths.
     - The bench resolves every path.

Pulse gate
----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The stand-in aborted with "timestep too small" where the window fell.
     - Coincident XSPICE bridge events.
     - No XSPICE in the stand-in; ideal delays are matched lossless lines with ``rel=100 abs=100``.
   * - A release through uniform chain stages put the first r5 edge early, by an amount that moved with
       the bias.
     - Uniform starved stages track the ring's τ only within 5 to 7 % between 400 and 750 MHz, about
       0.5τ over ten stages, and the ring's first edge comes about 11.2τ after ``run``.
     - The release starts a copy of the ring from rest, through a copy of the gate that raises ``run``.
   * - A one-unit trim bank stepped 0.17τ while larger banks stepped 0.11τ a unit.
     - The transmission gate's own charge, once a bank.
     - 0.42 um of gate a unit in every bank and an 8-unit first trim stage.
   * - The coarse trim step on the release node was 0.27τ.
     - A 10-unit bank.
     - 9 units.
   * - refx led by 4.3τ and g came up to 300 ps late in the first cuts.
     - Kit gates and large inverters driven by slow starved edges.
     - refx is the copy's r5 itself, and win comes from a starved NAND and an inverter.
   * - With ``go`` low, the pulse gate bench counted 12 edges on refs, refx and win at tt, r5 moved 6 times
       before the release, and the gate took 106.7 µW.
     - The chain ran on every reference edge whatever ``go`` was.
     - ``go`` gates the chain's first stage, and the window stays shut until the release is armed: no edge, and
       6.8 µW (pulse gate bench, schematic, tt).
   * - A NAND with ``go`` as the chain's first stage made refs, refx, win and ``run`` 113 ps early at tt.
     - The junctions of the NAND's series stack share the first trim node's charge.
     - Seven always-on trim units, six on the first trim node and one on the second, bring every delay back
       within 2 ps.
   * - Switching the first stage's starving nfet gate off the nbias rail through a pass gate made that stage
       about 105 ps faster.
     - The gate, cut off from the rail, was pulled up 90 mV during each edge.
     - Dropped for the NAND, which is a copy of a ring stage.
   * - At N = 8 the first r5 edge after a release landed 0.6τ before ``refs`` at tt (pulse gate bench with the
       ring copy's edges probed, schematic).
     - The ring copy's second pass ran through stages fresh from rest, 308 ps a stage, while the ring's runs
       through switched stages, 239 ps.
     - Open in the product. A development design made the copy the ring's own five stages running one lap at
       each rising edge: the first edge then landed +0.13 to +0.19τ after ``refs`` at every corner and ratio
       (its own pulse gate bench, schematic).
   * - At N = 8 the window opened 1.3τ before ``refx``, and the loop locked on a shallow shelf of c(δ).
     - The AND gate from ``win`` to g adds about 150 ps that does not scale with τ.
     - Open in the product. The same development design passed ``refs``, ``refx`` and ``run`` through AND
       gates like the array's and starved every stage after the copy: g opened −0.85τ and −0.80τ before
       ``refx`` at N = 8 and 15 at tt, but −0.63 to −1.18τ over the corners, and the close did not scale
       (+1.40 to +2.94τ).
   * - The falling reference edge kicked the ring through the chain's stages on its bias rails, as hard as the
       injection at ff, N = 15.
     - Every stage of the chain passed both edges of the reference.
     - Open in the product. The development design let the chain pass the rising edge only and rest once the
       window closed: the ring's short period 13 ns after the rising edge was gone at tt, N = 15, but the
       injection's own kick grew (periods 2 and 3 short by 15.0 and 15.9 ps against 10.9 and 13.8).
   * - With that development design merged, the loop bench's 20-cycle run at tt gave N = 8 +79.2 ps with no
       settled cycle and −23.4 dBc, and N = 15 +30.8 ps, 12 settled cycles and −31.1 dBc (−32.9 dBc before),
       and its own bench stopped with a time step too small at ss, N = 15.
     - Not traced. At N = 15 the trim preset sat at 0, the bottom of its range, because ``refs`` now passes an
       AND gate, and the window closed later (+2.94τ against about +2.5τ); at N = 8 the phase moved late again
       over the last cycles. The model's reference path still takes ``go`` on the chain's falling edge, while
       the design takes it when the chain returns to rest.
     - Taken out of the product until the model follows it and the loop has run at every corner
       (``pulsegate_window`` in ``signoff/pending``).
   * - The lapped pulse gate's loop at tt, N = 8 never settled (+79.2 ps, −23.4 dBc; second attempt,
       development runs on the schematic).
     - The ring copy's lap and the chain's return to rest kicked the shared bias rails: with injection off the
       ring's periods still moved by up to 66 ps within a reference cycle, so each cycle needed about 90 ps of
       correction where c(δ) gives 25 ps at the slope's foot.
     - A development design (commit 4c2f0f0, kept in the history by a merge that takes none of its changes)
       runs the gate's starved stages on rails of their own behind long transmission gates with MOS
       capacitors, opens g on the copy's r5 edge through a path matched to ``refx``'s, and drops the seven
       always-on trim units: on the schematic at tt the loop read −11.7 ps, 13 settled cycles and −36.0 dBc at
       N = 8 and −2.3 ps, 11 settled cycles and −42.4 dBc at N = 15, and g opened −0.11 to +0.10τ from
       ``refx`` at every corner. It is not in the product, because it is not drawn and its ring copy, a
       schematic, would not track the drawn ring (``pulsegate_window``).
   * - A 30 kΩ ``res_xhigh_po`` between the ring's and the chain's rails stopped the pulse gate bench in its
       operating point.
     - The model's voltage-coefficient term overflowed during gmin stepping.
     - Transmission gates with L = 2 µm in that design.
   * - The pulse gate bench stopped with a time step too small at ss, N = 15, on the reference's falling edge.
     - Trapezoidal integration at that breakpoint.
     - The bench integrates with gear in that design.
   * - The drawn pulse gate on rails of its own ran its ring copy a second lap at N = 15, and ``refs`` and
       ``refx`` came late (development branch, extraction, tt).
     - The lap latch, its enable and the stop were minimum kit cells on 14 to 19 fF of drawn wire; the lap
       signal rose 820 ps after the copy's r5 fell.
     - Larger kit cells placed over the copy's taps, set from the copy's r4.
   * - In that design the window closed before group 3's enable rose at N = 15.
     - An inv_2 took 250 ps to raise ``win``'s extracted load.
     - inv_4 cells on ``win`` and the sharpened ``refx``, with the latter loaded like ``win``.
   * - The drawn ring copy lapped 17 to 19 % slower than the ring, and its first edge came 1.9 to 2.3τ before
       ``refs``.
     - The schematic's stand-in loads stayed on top of the copy's drawn wires.
     - The stand-ins on r3 and r5 were dropped and ``run`` was delayed by two copies of ring stage 2.
   * - The drawn design put N = 15 at trim 31 and N = 8 at trim 0, then, with six more loaded stages in its
       chain, read +136.6 ps at trim 4 and −77.7 ps at trim 30 (loop bench, tt), while the spur at N = 15 read
       −39.57 dBc.
     - About 0.6 to 0.9 ns of fixed delay in kit gates, the receiver and the buffer separates the two ratios
       by about 2.2τ, and the drawn trim step is narrower than the τ/8 the loop bench's preset assumes (an
       inference from two runs).
     - Open (``pulsegate_window``, ``pulsegate_drawn_delay``): the design is kept in the history without its
       changes (commit 72186e7) until its fixed delay is cut and it has run at ss and ff.
   * - A 6-bit trim drawn first with the 5-bit chain's bank sizes (1.68 and 2.73 µm switches) put ``refx``
       1.36τ (about 13 codes) later at code 0 at tt, N = 8.
     - Each added switch's junctions and wiring load the chain's node at every code.
     - Switches of 0.84 µm and no always-on units: ``refx`` at code 0 came 0.77τ earlier than the 5-bit
       chain's, so the need moves up about 7 codes at N = 8.
   * - With 0.84 µm switches the eight-code banks of 9 and 15 units gave 149.8 and 174.4 ps, against about
       205 ps for eight codes at tt, N = 8.
     - The wide switches' own capacitance had been part of each bank's step.
     - 15 and 18 units, which gave 206.0 and 197.0 ps.
   * - Attempt 1 at the trim's range (``trim_range``): on the 6-bit trim (dly[5:3] a thermometer over seven
       banks; DRC and LVS clean, 11,603.2 µm², 1,311.1 fF of wiring; logic bench 0 failures) the loop bench's
       calibrated trims sat inside the range (49, 47 and 49 at tt, N = 8, tt, N = 15 and ff, N = 8), but the
       phase error read +161.31, +79.02 and +189.17 ps and the model difference at tt, N = 15 rose from
       17.56 to 20.70 % (development runs, commit 498177e).
     - With the trim no longer clamped the alignment settles where the model finds ``clk_lag`` balanced,
       +77.3, +23.0 and +70.7 ps, and the transistors sit 98, 54 and 145 ps later still. The model takes its
       trim step from one bank while the drawn step grows about 10 to 20 % from the low codes to the top
       (26.6 ps a code at N = 8 and 10.2 ps at N = 15 over codes 0 to 63), a likely part of it, not traced.
     - Not kept: it lost the phase error at tt, N = 15 and the model difference there. It stays in the
       history without its changes (commit 477d694 merges it so).
   * - The pulse gate bench at N = 8 and 15 stopped with a time step too small at ss, N = 8 (extracted
       cells, ``make pulsegate`` on 61176cd), at 74.925 ns, the start of the reference's falling ramp after
       the release edge, 26 ps after an r5 rising edge.
     - Not traced inside ngspice: KLU, ``itl4=50`` and ``abstol=1e-11`` failed the same way on copies of
       the deck, while the ramp moved 10 ps later or left out passed.
     - The bench holds the reference high after the release edge, so the periods it takes τ from are the
       ring's own, without the falling edge's kick through the chain (the period moved by up to 1.6 ps,
       edges before 75 ns did not move).
   * - Attempt 1 at the FTL's rest (``ftl_rest``): ``refs`` held about 0.17τ later by four 1 µm pfet gates
       (21.5 ps later at tt, static point; DRC and LVS clean, 11,368 µm²), and the lag flop's data delayed so
       that it balances with ``clk_out`` near the ref pin. In the rest bench's deck at 40 steps an output
       period (tt, band 12, trim 31) early then balanced between words 37.05 (+11.8 ps of advance,
       −37.28 dBc) and 37.30 (−0.8 ps, −36.86 dBc), and the lag flop between −0.2 and −19.7 ps of phase.
       But the loop bench at tt, N = 15 read −33.10 dBc and a model difference of 20.43 % (calibrated word
       36.82), against −38.57 dBc and 17.56 % on fa91006, so two rows that hold were lost (development
       runs, commit b0cec0d). Two and one pfet gates read −33.76 dBc and 21.00 % (word 36.84) and −34.91 dBc
       and 23.13 % (36.89); none read −37.83 dBc and 16.68 % (37.06). The lag flop's data delay does not
       enter these: with four gates it gave the same word and figures at L = 0.25 and 0.45.
     - The loop bench runs at the model's calibrated word, and the model's lock point lies about 50 ps early
       of the transistors' on the same codes (−2.6 against +46 ps at cycle 15), so the word sits about 0.3
       fine LSB below the transistors' own rest and the run is made on the slow side of it, where the spur
       rises. A ``refs`` shift of 5 ps moved the model's word by 0.18 LSB. c(δ) at 40 steps an output period
       agreed with 100 within 2 ps (tt, N = 15, word 8, a copy of the injection bench with its start checks
       widened to 5 ps), so the step of the injection fit is not the cause. The ring's period in lock
       against its static point, from which the model takes its frequency, is the suspect; it was not traced.
     - Not kept. The change stays in the history without it (the merge of b0cec0d). A second attempt needs
       the model's lock point on the transistors' first, so that the loop bench runs at the FTL's rest.
   * - In attempt 1 the lag flop's own data delay at L = 0.6 (against 0.25) kept its last state over about
       100 ps: swept from −300 ps it read early up to −127 ps, started from −220 ps it never did.
     - The slow data inverters left both inputs of the sense amplifier mid-swing when it fired.
     - Two minimum inverters ahead of the flop at L = 0.15 gave a lag instant of −138, −182 and −106 ps at
       tt, ss and ff (−78, −98 and −58 without them) with the same reading from both sides of the sweep,
       within 8 ps at ss.
   * - In attempt 2 at the FTL's rest, with the model's lock point on the core's, four pfet gates on
       ``refs`` left the loop bench's spur at tt, N = 15 at −35.20 dBc (word 37.21, trim 27), and the two
       minimum inverters ahead of the lag flop parked ``clk_out`` at −39.27 ps at tt and −56.84 ps at ss,
       N = 15 (development runs, extracted cells).
     - Four gates put early's balance near zero advance at 40 steps an output period (+11.8 and −0.8 ps of
       advance at the words on either side in attempt 1's deck), and there the loop bench's spur, read over
       cycles 10 to 20 after a 100 ps step at cycle 5, is higher than on the slow side (−38.57 dBc at the
       former word 37.11). The minimum inverters delayed the lag flop's data by about 60 ps at tt and 85 ps
       at ss, past the loaded ``refb`` and the flop's own clock path.
     - Six gates, and the two inverters at twice minimum width (12 ps less delay at tt, 25 ps at ss): the
       loop bench then read −36.12 dBc, −22.21 ps and 13 settled cycles at tt, N = 15 (word 37.08, trim 27)
       and −42.21 ps at ss (fresh-clone CI run of 4cb2142). Part of attempt 2, which was not kept (Loop
       model, below).
   * - In attempt 3 at the FTL's rest, two starved half stages ahead of the ring copy's gate (1.43 to
       1.53τ) put the restart's first r5 edge −0.06 to +0.08τ from ``refs`` at every corner and ratio
       (``make pulsegate``, extracted cells), but in the fresh-clone CI run of 6fa77cf N = 15 at ss
       calibrated to trim 0 and read +83.12 ps against ±70, the wakes in the model still read 12, 16 and
       16 cycles at tt, ss and ff, and the rest bench read −34.32 dBc at its slow word (34.8516, trim 3;
       early balanced between 34.8516 and 35.0703, development run).
     - Every tap of the chain after the copy moves later with it, so the alignment needs that much less
       trim. The trim's 31 codes already span the two ratios' needs with little to spare
       (``trim_range``): at N = 15 a code is about 0.05 to 0.07τ, at N = 8 about 0.1τ, so the delay that
       brings N = 8 into the range takes N = 15 at ss out of it. Shorter pairs (1.12, 0.72, 0.44 and
       0.29τ at tt, N = 8) place the restart 0.4 to 1.2τ after ``refs``. The wakes were slow for another
       reason (Control logic, the refresh's word).
     - Not kept: commit 2a8038f took it out of attempt 3, whose circuit with attempt 2's ``refs`` loads put
       the restart +1.50 and +1.57τ after ``refs`` at tt, N = 8 and 15 (``make pulsegate`` on 0c6b382), and
       4e3d120 took attempt 3 out whole (Loop model, below; ``pulsegate_window``).

Output buffer
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - With the lag copy and a wider second inverter, clk_out ran at 46.8 % duty at tt with r5 at 48.3 %.
     - The kit buffer standing in for the ring took 1.7 % off r5, and with the gate's data pfet at 2.0 µm the
       rising path was about 20 ps slower than the falling one.
     - The bench trims its source so that r5 is at 50 %, and both gates' data pfets are 1.4 µm: 50.0, 49.0 and
       50.9 % at tt, ss and ff (output buffer bench, schematic).
   * - The first 16-phase oe sweep took 6.6 CPU minutes at tt.
     - A 1 ps step over 150 ns.
     - A 4 ps step, which moved the skew by 0.005 ps in a 20 ns run; 2.2 CPU minutes.
   * - The bench's gating check flagged an unretimed gate as mis-gated instead of reporting its cut pulses.
     - The check ran up to the next oe edge, where an unretimed gate answers at once.
     - It judges from 1.75 cycles after each oe edge to a quarter cycle before the next; the same fault then
       gives a 139.75 ps pulse and one runt.
   * - clk_out could rest high, without edges, while the ring was held. In the loop bench's development runs
       at ff it crossed mid-supply once before the release edge.
     - The oe retiming flop had no reset. With run low the ring rests with r5 high, so a flop that powered up
       set held the enable gate open.
     - An nfet driven by an inverted run pulls the slave's held enable low, and a pfet in the keeper's
       pull-up, driven by the same signal, keeps the keeper from fighting it. The clear cannot cut a pulse,
       because the logic drops oe a reference cycle before go. With the enable forced high by ``.ic`` and
       run low, clk_out falls after 330.7, 456.8 and 241.2 ps at tt, ss and ff and then rests at most
       0.2 mV, without edges, until run rises (output buffer bench, schematic, ``signoff sim ... outbuf``
       at each corner). The loop bench has not been rerun with the clear.
   * - In a mismatch run of the ring and output buffer at ss, one of 20 samples read a ``clk_out`` duty of
       55.14 % (ringbuf bench, schematic).
     - The buffer's fall path was 22.7 ps slower than its rise at ss (44.5 and 57 ps at tt and ff), mostly
       from the enable gate's 1.4 µm pfet, which had been sized on the outbuf bench whose kit buffer drives
       fast edges; the ring's own slow edges show it.
     - The data pfets of the enable gate and of the lag gate went to 2.8 µm, so ``clk_lag`` still matches: the
       20 samples read 47.67 to 52.06 % on the schematic.
   * - The ringbuf bench's tap-load deck stopped 2 of 20 runs on a time step.
     - It ran with ``run`` high, and the divider's flops met a coincident edge.
     - ``run`` is held low in that deck.

Counter
-------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The first counter (5-bit Gray with a parity flop) lost counts at 1.5 GHz at ss (N = 30).
     - Its toggle path, a NAND, an inverter, an AOI22 XOR and a NOR after the parity flop, took over 667 ps at
       ss.
     - A Johnson pair for the two low bits and three upper Gray bits stepped by a one-gate enable, whose next
       code settles over three cycles; Gray bit 1 is formed after the read.
   * - No count was read at 1.5 GHz at ss: the read strobe was a 0.08 V runt.
     - The load signal rose 350 ps after the sampling edge while the strobe was timed by the inverted tap,
       which leads the clock by about 180 ps.
     - The inverted load comes from an nfet stack, the strobe is NOR(inverted load, clock), and the input
       inverter is 0.65 µm.
   * - The held register kept a 1 where the new bit was 0 at 1.5 GHz at ss (read 26 for 30).
     - The slave's NOR drove the pin and the decoder, so it had not flipped within the 300 ps strobe, and the
       feedback pulled it back.
     - The NOR drives only the feedback inverter, and a separate inverter drives the pin.
   * - The counter bench took 3.9 CPU minutes at tt.
     - Five kit flop loads, seven windows and 50 steps a cycle.
     - Inverter stand-ins for the flop inputs, five windows and 20 steps a cycle: 1.2 to 1.6 minutes.

Control logic
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The FTL acquisition locked nowhere around the core model.
     - The count estimate was linear while the fine law is geometric (1.6 codes off in band 1), and a first
       gear of half a code with about 7 cycles of loop delay put the ring fast, where injection cannot hold it.
     - A log-ratio estimate aimed 1.5 counts slow, a first gear of 1/16 code, and counter slips acted on ahead
       of the early sampler.
   * - The alignment acquisition ran the trim to its top.
     - refx moved later faster than the edge could follow, because the edge follows only by the slow ring's
       drift.
     - It starts from the previous ratio's trim, with steps of 2 and 16-cycle dwells that vote on the last 8.
   * - A wake took 28 reference cycles from the ``standby`` pin to ``lock``, against the 8 that the wake row
       allows.
     - Two resampling flops, the move's idle steps, ``fast`` at step 3, ``go`` at step 5, then 16 exact reads.
     - The sequencer acts on the first resampled fall, raises ``fast`` and full bias at once and arms ``go``
       in the second ``fast`` cycle, so ``run`` is released on edge 5. After a standby that kept its codes,
       ``lock`` comes on 2 exact whole reads (the read in the release cycle is always partial); a cold lock
       keeps 16. The logic bench reads 7.95 cycles from the pin.
   * - A wake that relocked on ``early`` read both ways after the release waited 10 cycles or more.
     - The held rounded code leaves the ring up to half a code off for the fine filter's few cycles.
     - The codes count as kept only if the loop had ``early`` both ways within its last 15 cycles at standby
       entry or at the end of a refresh.
   * - A fixed 20-cycle refresh ended with ``early`` one-sided after 0.06 % of drift.
     - 20 cycles in tracking gear move the word too little for that drift.
     - The refresh runs at least 20 cycles and on until it is locked both ways, at most 64.
   * - With the model's lock point on the core's, the wakes after a refresh at ss read 16 cycles at N = 8
       (relock bench in the fresh-clone CI run of 6fa77cf, the restart placed at ``refs``) and 21 at N = 15
       (attempt 2's circuit, the relock bench with one whole refresh in each parked interval, development
       run), the phase reaching 50 ps of its settled value 10 cycles and more after ``lock``.
     - The refresh slews at 1/32 code a cycle, and the delay through the resampling flops, the modulator
       and the fine pole (about 12 cycles at ss) carries the word about half a code past its balance each
       way. A refresh that stopped after 20 cycles kept a word from anywhere on that swing (at ss, N = 15
       0.6 code off after a 20-cycle slew), and after the wake the FTL walked it back while the injection
       held the phase off by the detuning.
     - In attempt 3 the FTL kept the words at its last two turns and the refresh ran on, to 96 cycles at
       most, until it had turned twice, then kept their mean (commit 4a831df). On attempt 2's circuit the
       wakes then read 10, 7 and 8 cycles at tt, ss and ff against 10, 21 and 9 with the former refresh
       (development runs on the same block measurements, the relock bench with one whole refresh in each
       parked interval), and 9, 7 and 11 in the fresh-clone CI run of 0c6b382. Not in the product:
       attempt 3 was not kept (Loop model, below), and with the former model's lock point the wakes read
       10, 7 and 12 cycles (``wake_lock``).
   * - The first mean of two turns kept a word about half a code from the balance at ss, N = 15, and that
       wake read 16 cycles (development run).
     - Where a 20-cycle slew ended, the dither made the decisions chatter, and two reversals one cycle
       apart counted as the two turns.
     - A turn is a reversal after four or more decisions the same way; tb_gears checked a chatter that a
       filter of one decision would take. Part of attempt 3, not in the product.
   * - A ratio restart 0.86 code fast was not acquired before the gear fell to tracking (137 cycles).
     - A fixed 12-cycle first gear ended before the word had crossed the target.
     - The first gear slews until its decisions first reverse, and the short acquisition ends when the last 4
       decisions hold 2 of each on 4 exact reads, with a timeout into recovery.
   * - A start from a moved rest angle declared lock on the short relock count and slipped a cycle later, and
       recovery then ran the alignment against CTRL.
     - The short count had no guard, and recovery's acquisition forced the alignment on.
     - See the loop model's rows: the short lock is provisional until 16 reads, and recovery keeps CTRL's
       alignment enable (``short_relock_slip``, ``recover_align_off``).
   * - The band search formed both products and the word's scale in the cycle that loads its divider, 42.5 ns
       at the slow corner in a 20 ns cycle (flow bench, CI run of 2bfd389).
     - Two multiplications and a division in one combinational path from the table's mux.
     - Both products are built one signed digit a cycle from latched operands before the division, with the
       word's factor of 63 × 256 folded into the digits; the divider keeps +5.78 ns at slow after routing
       (make flow on f6582b9).
   * - The sequencer formed the drift through the table's mux, its magnitude, the scaling operands and the
       loaded word in one cycle, 42 ns at slow before placement.
     - Four carry chains in series.
     - Each has its own register stage, and the worst register-to-register path keeps +3.96 ns at slow. A
       ratio change now takes 61 to 65 cycles in the logic bench, against 45 to 51.
   * - The combinational register read left −1.23 ns at the fast corner.
     - The constraints give ``cfg_addr`` and ``cfg_rdata`` half the cycle each.
     - The read data is registered and comes a cycle after the address, which the port's synchronous timing
       allows; it keeps +5.9 ns at slow.
   * - The flow still reads −3.496 ns at slow and −0.009 ns at fast (make flow on f6582b9).
     - The 21 code outputs must settle 2 ns after ``refc``, but clock tree synthesis places every flop 2.4 ns
       after ``refc`` at slow and clock-to-Q adds 0.9 to 1.2 ns.
     - Open (``logic_setup_slack``): the budget has to be restated, or the codes need a short clock branch.
   * - On ring tables made from the extracted core the logic bench failed 12,505 checks in 4 of 19 cases:
       entry N = 15 failed its acquisition, and N = 13 was stored with ``clk_lag`` 483.5 ps off the reference.
     - The FTL drops a gear every 12 decisions after its first reversal, whatever the decisions say, so it
       reaches gear 0 with the word still about 1.6 codes fast, and the walk left takes about 400 cycles
       against the sequencer's 240.
     - The masked decision after a load also counted as the first reversal. A reversal now counts only
       between two unmasked decisions, and a gear drops only at the end of a 12-decision dwell that held one
       (``rtl/ftl_gear.sv``). The logic bench reads 0 failures in 20 cases on the extracted core's tables
       (development run on the change). Raising the timeout to 480 cycles had left the N = 13 trim failing,
       and a dwell restarted on four one-sided decisions made the bench far worse (36,962 failures), so
       both were dropped. The N = 15 failure of ``lost_lock`` on the old RTL came from the same timeout,
       which set the sticky calibration-failed bit before the recovery.
   * - With the alignment's target past an end of the trim, ``up`` never reversed, so the alignment's gear
       never dropped and the calibration stored the ratio as failed at its timeout (read in the RTL, then
       shown by the logic bench's ``trim_end_stop`` case on the old RTL, which stored N = 8 to 11 as failed).
     - An end stop was not a reversal.
     - A vote past code 0 or 31 counts as a reversal, and the entry is stored calibrated on that end with the
       end stop flagged (TDLY bit 5, and the TRIM register for the present trim). STATUS has no spare bit.
   * - The codes missed their output budget by 3.496 ns at slow (flow bench).
     - Launched on the rising edge of ``refc``, they land 3.6 to 5.5 ns after it, inside the interval in
       which ``dly`` loads the first trim stages and ``str`` must hold under the window.
     - Open (``logic_setup_slack``). Attempt 1 is in the history as the merge of ``dev-launch`` and its
       revert. Every analog code left a falling-edge flop with no gate after it, timed in the SDC against
       the next rising edge, and ``make flow`` read +2.940 ns setup at slow and +0.093 ns hold at fast. The
       trim then reaches the chain a cycle later, and the logic bench's calibration at N = 15 stored a trim
       up to 205 ps off in 3 of 6 seeds, because a fast slip leaves ``early`` reading late for about 25
       cycles, the FTL dropped its gears 0.7 code high and the alignment chased the edge. With the
       alignment skipping the three decisions taken on the old trim, the FTL holding a slip's direction
       until ``early`` agreed and an entry stored only once the trim was still, the logic bench read 0
       failures in 21 cases at three seed sets, but the model's calibration of N = 8 at tt then ran away
       (the FTL at gear 3 raised the word from 14 to 20.8 codes over 240 cycles until the acquisition
       timed out, and the transistor run from those codes never locked), so the change was taken out.


Noise budget
------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - White plus 1/f fits of the ring's stage noise currents missed by up to 60 %.
     - The kit's flicker noise falls as 1/f^0.8 to 1/f^1.0 by device and bias, so one 1/f term cannot hold it
       over six decades.
     - The white floor is the lowest density from 100 MHz up, and the excess below it is kept as simulated at
       each phase and frequency.
   * - ``.noise`` stopped with "ac input not found" when the supply was its input.
     - ngspice's noise analysis needs an input source with an AC value.
     - Each noise deck has a zero-volt source with AC 1 that drives nothing.
   * - The bias DAC's device summary read ngspice's constants instead of noise.
     - A one-frequency ``.noise`` makes no integrated-noise plot, so ``setplot previous`` left the noise plots.
     - The summary runs at two frequencies and reads the first.
   * - The noise budget stopped at the output buffer ("gate_out: no crossing") once the buffer's retiming
       flop was cleared while ``run`` is low.
     - The flop can take either state at the operating point, and the one r5 cycle of the timing deck did not
       always clock ``oe`` through, so the enable gate held ``clk_out`` still.
     - The timing deck starts both latches as ``oe`` high leaves them in lock (``.ic``, the master low, since it
       holds ``oe`` inverted, and the held enable high), and the stage noise deck holds the enable high. Starting
       the enable alone high did not hold: the slave latch is open while r5 is low and copied the master.
   * - The budget leaves out the thermal noise of the band and fine filter resistors.
     - The kit's ``res_xhigh_po`` body is a behavioural resistor, which ngspice's ``.noise`` treats as noiseless.
       With plain resistors of the same value in the budget's bias deck, by hand at tt, the bias term rose from
       79.3 to 80.6 ps on the former mirror chain and from 30.3 to 32.9 ps on the present one.
     - Open (``noise_filter_resistors``): the noise decks should carry each filter resistor's thermal noise.
   * - The jitter budget at tt gives 93.6 ps from the bias DAC against its 2.5 ps share.
     - The ring's currents come from a 0.37 µA reference, 22 nA atoms and Iu/16 mirrors of 0.5 µm² devices
       after the 1 to 3 MHz filters, and the sum diode's flicker is 63 % of the rail noise at 100 kHz. The
       injection passes frequency noise below about s·f_ref/2π as y·T_ref/s, so a 2.5 ps share allows about 60
       ppm rms of frequency wander up to 4 MHz, against about 1 ppm/√Hz at 1 MHz. Sixteen times the area in
       every sink finger still gives 62 ps.
     - Open (``bias_noise`` in ``signoff/pending``): a filter at the ring's starving gates with a pole well
       below 10 kHz, bypassed by ``fast``, with larger devices or currents after it.
   * - The budget sampled only the edge before each injection, which read about 1.3 times the jitter over
       every ``clk_out`` edge.
     - The ring's noise between injections folds back into the band from around every multiple of 50 MHz, and
       the correction is held across the whole reference cycle.
     - The budget holds the injection's correction across each cycle and adds the aliased noise; a pytest
       compares it with a time-domain loop within 4 %. At tt the total went from 33.42 ps (edge before
       injection, resistor noise added) to 25.22 ps over every edge.
   * - The ``res_xhigh_po`` filter resistors were noiseless in ``.noise``, while the 190 kΩ ``res_high_po``
       reference resistor already carried its 4kT/R.
     - Only the ``res_xhigh_po`` body is set not noisy in the kit's models on this machine.
     - The budget measures each kit resistor's noise against 4kT/R and, where it falls short, feeds the
       missing share through a plain resistor held at 0 V in the noise decks only, so no pole moves. This
       closes the former ``noise_filter_resistors`` row.
   * - The FTL was missing from the budget.
     - Its loop removes low-frequency ring noise, and its decisions add noise of their own.
     - The bang-bang sampler is linearized about the jitter it sees, iterated to consistency, with its four-
       cycle delay from the RTL and the fine pole: 6.5 % less at tt, and 1.24 ps of decision noise.

Loop model
----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The model's lock point lay about 50 ps early of the core's on the same codes: at tt, N = 15 and held
       fine code 37 (band 12, trim 31, word 8, 40 steps an output period) the core locked at +30.9 ps and the
       model at −21.3 ps, and at the calibrated word 37.11 the core read +21.4 ps against the model's
       −29.7 ps (development runs on the code of eff7efa). The calibrated word sat about 0.3 fine LSB below
       the core's own rest.
     - In lock the core loses about 25 ps a reference cycle more than c(δ) gives at its lock point, and its
       chain puts ``refs`` about 14 ps later than its static point does. The cause inside the core was not
       traced. The modulator's dither is not it (mean error within 0.01 code at words 35.12 to 37.11, band
       12, tt), nor the window (g3 opened 76 to 78 ps after ``refx`` in the core's static deck against
       76.7 ps in the injection bench), nor the rails' impedance (2 pF on ``pbias`` and ``nbias`` moved the
       lock phase 3 ps later and the spur from −37.1 to −34.4 dBc). With the ring free-running into one
       injection at δ = +14 ps the core's injected period matched c(δ) within 5 ps, and the periods after
       it matched those of a run without injection.
     - In attempt 2 each ratio's blocks took a lock probe: the core at held codes, the fine code nearest
       N × 50 MHz, for 105 output periods from a start on the model's lock point. ``refs`` over the later
       half against the static point's gave the chain's shift in lock, which moved the model's ``refs``
       and window taps, and a lag, the retard a cycle the core loses beyond c(δ), was found by the secant
       rule so that the model's twin of the same run had the core's mean phase over the same cycles. The
       oscillator took the lag as a share of its frequency while the window is open. Not in the product
       (attempt 2, below).
   * - The lock probe's first judge, the core's phase over the last 2 of 7 cycles, refused N = 8 at tt and
       ff and N = 15 at ff, because the phase still moved +11.4, −22.8 and +3.1 ps in the last cycle; at tt,
       N = 8 it rode a limit cycle of about 10 ps over 14 cycles (development runs).
     - At N = 8 the core pulls in slowly from the model's lock point, and the short run ends before it
       settles.
     - The probe ran 105 output periods (7 reference cycles at N = 15, 14 at N = 8), and the model's twin
       the same cycles from the same start, so the two were met on the mean of the later half whether or
       not the core had settled.
   * - The lock probe's first version stopped on a missing ``refs`` edge.
     - ``refs`` comes about 2.4 ns after the ref pin, so the last cycle's edge lies past the record's end.
     - The probe read ``refs`` on every cycle but the last.
   * - Attempt 2 at the FTL's rest (``ftl_rest``, commit 4cb2142): the lock probe, six 1 µm pfet gates on
       ``refs`` and the lag flop's data delayed by two inverters at twice minimum width. Its fresh-clone CI
       run met ``ref_spur`` at tt at the transistors' own rest (−36.12 dBc, word 37.08, trim 27), held every
       loop row that holds (phase at N = 15 −22.21, −42.21 and −11.96 ps at tt, ss and ff) and met
       ``model_agreement`` at tt and ss for both ratios (8.43 and 4.34 % at N = 15, 16.34 and 14.15 % at
       N = 8). The lag read 24.3, 6.9 and 23.5 ps at N = 15 and 58.0, 79.8 and 39.7 ps at N = 8, and the
       shift +14.1, +9.3 and +14.9 ps and +13.3, +25.1 and +19.2 ps, at tt, ss and ff. The rest bench on
       its code read early 0 at word 34.8516 and 1 at 35.0703, the injection's advance +17.1 and +7.2 ps a
       cycle, −35.78 and −37.33 dBc (``make rest``, band 12, trim 27, 260 steps an output period,
       development run beside the CI run). But the run lost two rows that hold: ``wake_lock`` at ss read
       10 cycles (N = 15 after −0.05 % of drift, against 8), and the model bench at ss stopped, because
       one start of its sweep (rest angle 9/16 of a period) hung on the unstable point for about 10
       cycles with N edges each, declared lock, slipped 15 cycles later and had its trim reloaded, so
       ``false_lock`` was not read there. The power bench stopped too: its calibration landed at word
       36.43 against the free-running point at fine 38.
     - The wake's loss comes with the model: on the old circuit with the new model the relock bench at ss
       read 10 cycles as well (N = 15 after +0.05 %), and the model bench's sweep there held no false start
       (development runs), as on the attempt's circuit with minimum-width inverters. Attempt 3 found the
       slow wakes to come from the word a refresh keeps (Control logic), not from the restart's place. The
       power bench's loop stops once the code moves by one or less, so its measured point can lie a code
       from the target, and the landed word then fell 1.57 codes from it against its check's 1.5.
     - Not kept (reverted by baaf215, both commits in the history). The loop bench needs the model's lock
       point on the core's to run at the FTL's rest. The start that hung is the failure attempt 3 met
       again (below).
   * - In attempt 3 the relock bench's wakes came during a refresh: with the refresh running on to its
       second turn, a parked interval of 62 cycles with the model's logic refreshing every 20 parked cycles
       no longer held a whole refresh, and such a wake took the running loop (3 cycles, development runs).
     - The model's refresh interval was cut to 20 cycles so that one refresh fits a short parked
       interval, and the ring drifted over the whole interval, during the refresh too.
     - The model's logic refreshed every 100 parked cycles, the ring drifted over those 100, as a
       millisecond's drift comes before the product's refresh, and each wake came 205 cycles after the pin,
       after a refresh of up to 96 cycles and before the next could start (commit 0c6b382). Part of
       attempt 3, not in the product.
   * - Attempt 3 at the FTL's rest (``ftl_rest``, commits 7001e00 to 0c6b382): attempt 2 picked again (the
       lock probe, six 1 µm pfet gates on ``refs``, the lag flop's data behind two inverters), the refresh
       keeping the mean of its last two turns, the relock bench with one whole refresh in each parked
       interval, and the power bench's free-running loop run until its code stays. Its fresh-clone CI run
       (0c6b382, 75.9 minutes wall beside the rest bench's two runs, exit 1) repeated attempt 2's loop
       figures (``ref_spur`` −36.12 dBc at tt; phase at N = 15 −22.21, −42.21 and −11.96 ps and at N = 8
       −136.03, −23.41 and −161.46 ps at tt, ss and ff; ``model_agreement`` 8.43 and 4.34 % at N = 15,
       16.34 and 14.15 % at N = 8, at tt and ss, refused at ff on 10.47 and 20.57 ps of drift), read
       ``wake_lock`` 9, 7 and 11 cycles at tt, ss and ff (N = 8 after +0.05 % the worst at tt and ff),
       ``ratio_step_lock`` 1.49, 1.45 and 2.2 µs, ``power`` 3.2253 mW and ``standby_power`` 116.019 µW (the
       refresh 2.425 µW over 39 cycles), with the power bench's loop done after two free-running points,
       and ``false_lock`` 0 at tt and ff. The rest bench on its code met ``ref_spur_at_rest`` (early 0 at
       word 34.8516 and 1 at 35.0703, the injection's advance +17.1 and +7.2 ps a cycle, −35.78 and
       −37.33 dBc; ``make rest`` on 0c6b382 with ``REST_WORDS``, band 12, trim 27, 109.4 CPU minutes).
       But the model bench at ss stopped again: the start at 9/16 of a period (N = 15) came up at −565 ps,
       about 555 ps from the lock point, held within 8 ps of −560 ps for 8 cycles with N edges each while
       the short count raised ``lock``, slipped 13 cycles after ``lock`` rose, just past the full count's
       16 reads, so as a loss, and went into recovery, and the next start's standby, coming during the fine
       search, reloaded the stored trim, so ``false_lock`` was not read at ss.
     - Not traced. The edge held where the detuning and the injection's retarding lobe balance, an unstable
       point; with the model's lock point on the core's the FTL rests with the ring nearer N × 50 MHz, so
       little detuning carries an edge off that point (an inference from the trace). The short count cannot
       tell such a hold from a lock, and a slip after its 16 reads is a loss. With the former model's lock
       point no start of the sweep came near that point.
     - Not kept (reverted by 4e3d120, all commits in the history). Three attempts are recorded; the row
       stays open (``ftl_rest``). A start that holds near the unstable point needs the lock detector, or
       the restart, to keep it from reading as a lock.
   * - The model's transient cut its step to 0.1 ps for nanoseconds after each release.
     - Trapezoidal integration rings on the stiff hold that keeps the stopped oscillator's phase at rest.
     - The model deck integrates with gear (``option method=gear``); the transistor decks keep trap.
   * - The injection term, a von Mises bump in phase, could not follow c(δ) at N = 8: its slope foot came out
       too soft and the fit missed the foot where the loop locks.
     - At N = 8 the measured slope rises more steeply from its foot than at N = 15, and the fit weighed every
       point alike, including edges retarded by up to 70 ps well before the window, which the term cannot
       make.
     - A shape exponent from 1 to 8 on the bump, the fit started at the last point at or below zero before
       the slope, and the foot's points weighed three times.
   * - The model's first edge came a whole number of periods off the core's.
     - The phase at rest holds less than one turn, so the release delay measured on transistors, several
       periods long at low bands, could not be expressed as a rest phase alone.
     - Whole periods between the release and the core's first rising r5 edge move into the release delay.
   * - The model's ring started about 20 ns before its release edge, so every run began at an arbitrary
       phase: at tt, N = 15 its first cycle read −208 ps where the core's read +177 ps from the same codes,
       and at N = 8 its reference run drifted 49 ps a cycle for 25 cycles without locking.
     - The model's reference path passed every edge and clocked go straight into run, so the rising edge of
       the pulse before the run reached the run flop after go had risen. The core rests its chain while go
       is low, takes go on the chain's falling edge and keeps the window shut until then.
     - The model's chain is gated by go, an arm flop takes go on the chain's falling edge, the next rising
       edge sets run, and the window waits for the arm flop. Its pulse before the run is the loop bench's.
       From the same codes the first cycle then read +235.5 ps (tt, N = 15, injection on), against +241 ps
       computed from the core's static point without injection.
   * - After the 100 ps reference step the model drew the early edge back at about 17 ps a cycle where the
       transistors did at about 30 (tt, N = 15, from the same codes, alignment frozen in both), so the
       largest difference of the two responses was 25.0 % of the step against the 20 % allowed.
     - An early edge drifts back at the ring's detuning plus whatever the injection retards it. c(δ) retards
       edges that arrive well before ``refx`` (−8.6 ps at N = 15 and −72 ps at N = 8), and the fit, whose
       term could only advance, started at the slope's foot and left them out.
     - A second bump of the same shape, smaller and later in phase, is subtracted from the first, and every
       point of c(δ) is fitted. At tt the fit reads −9.3 ps where c(δ) reads −8.6, and the comparison of the
       same runs gives 8.0 % at N = 15. At N = 8 it gives 140.9 %, because the transistor loop's phase
       moves on by about 130 ps after the step while the model's settles back (``n8_major_carry``).
   * - In the model's run of ``molinj_logic``, since taken out, a restart's two cycles of ``fast`` left the rails off, and the first fit, one +0.28 % offset through
       the 219 ns fine pole, moved the model's phase the wrong way.
     - The bias DAC alone shows two parts: −0.69 fine codes (−0.138 %) decaying in 78 ns after every restart,
       and +2.1 codes more (+0.417 %) decaying in 8 ns after standby.
     - Each part is fitted at the corner from a short run of the bias DAC and applied through its own pole.
   * - In the model's run of ``molinj_logic``, since taken out, its ring-cycle counter on r5's rising edge read N ± 1, and the model lost lock.
     - The locked edge sits at ``refs``, where the counter is read.
     - The counter counts r5's falling edges, as the core's counter on r4 is half a period away.
   * - In the model's run of ``molinj_logic``, since taken out, the start sweep read 4 false locks at N = 8.
     - The alignment's trim steps of about 31 ps between wakes moved the settled phase (21 to 58 ps against
       −7.4 ps).
     - The sweep turns the alignment off through CTRL first, and fails if the trim moves; all 16 starts then
       settle within 8 ps of each other.
   * - A fitting step of the injection fit overflowed ``math.exp`` with the numpy on this machine, so the
       doubled-curve test failed.
     - Levenberg-Marquardt tried a step long enough to overflow the model.
     - A step whose residual overflows is rejected like one that costs more.
   * - With the logic's new wake, the model's run of ``molinj_logic`` stopped in the fresh-clone sign-off run
       at tt: one of the 16 wake starts, each from a rest angle moved a share of a period, declared ``lock``
       at 14.16 µs, lost it at 14.18 µs and went into recovery, which ignores ``standby`` and ran the
       alignment, so the trim that the sweep had frozen through CTRL moved.
     - After a standby that kept its codes the lock detector now declares lock on 2 exact reads, while a start
       from a moved rest angle is still being pulled in and slips a count; recovery's acquisition runs the
       alignment whatever CTRL says.
     - A lock declared on the short count holds only until the full 16 reads come: a slip before then drops
       ``lock`` and counts the full reads again in tracking, without recovery, and recovery keeps CTRL's
       alignment enable and parks on the stored entry when ``standby`` rises. The logic bench's cases
       ``short_relock_slip`` and ``recover_align_off`` fail on the former logic and pass on this one, and the
       model runs ``molinj_logic`` again for its starts and wakes.
   * - A ratio step in the model's run of ``molinj_logic`` (8 to 15 and 15 to 8, with and without ±1 % of
       drift) found the start ratio not yet locked when the ratio pin stepped, and the step from 8 to 15 after
       −1 % of drift had not settled after 110 cycles (development run at tt, schematic).
     - One model deck holds the blocks of one ratio, so the start ratio ran on the other ratio's pulse gate
       delays: N = 8 in the N = 15 deck settled about 550 ps before ``refs``, where the early sampler never
       reverses.
     - Open: the ratio steps were left out of the model (``ratio_step_lock``). A deck whose delays and
       injection follow the ratio is needed.
   * - At ss the ring fit's band step of 65.4 fine codes overflowed the table's 14-bit field in that run and
       read back as 363.
     - The model loaded the fitted step into the table without a bound.
     - A clamp was added while the ratio steps ran and went out with them; the model without them does not
       load the step.
   * - Wakes in the model's run of ``molinj_logic`` took 10 cycles at tt, N = 15 and up to 45 at ss and ff, N
       = 8, against 8 (development runs, schematic).
     - In each slow wake the alignment stepped the trim two or three times within 45 cycles of the pin, and
       each step moved the phase by 30 to 170 ps.
     - Open (``wake_lock``).
   * - On the drawn cells the model bench stopped at every corner, and the loop bench's comparison in 4 of 6
       runs, with the injection measurement's window misplaced (g settles 27.0 ps after ``refx`` at N = 15,
       tt, against the 0.1τ allowed) in the fresh-clone CI run of 2bfd389.
     - The injection bench drives the array with a window of its own, timed from a run of group 3's enable
       with r5 held low; on the drawn array g settles later than that timing in the measured runs, whose cause
       is not traced (the drawn enables carry 16 to 21 fF of wiring against 0.5 to 2.3 fF estimated).
     - Open (``injection_core_window``): the injection bench is to drive the array through the pulse gate's
       own window.
   * - On the drawn array the model bench stopped at every corner in its injection measurement (CI run of
       2bfd389).
     - The injection bench drove the array with a window of its own and required g settled by ``refx``; on the
       drawn array g settles 27 ps after it.
     - c(δ) is measured through the pulse gate's own window, as the core drives it, and the model fits it
       within g's measured opening and close, one fit a strength word less word 0's sweep: at tt the model
       bench ran to its end (49.5 CPU minutes, development run on 1976cc3).
   * - The noise budget stopped on the drawn cells at tt with no code within three LSB below its target.
     - It guessed each code with the step of the band below (0.22 %), while band 13 of the drawn ring steps
       0.39 % a code.
     - Each step is predicted from the last two codes run.
   * - The model's first injection point, at −3.5τ, lay on the falling side of the retarding lobe, so the fit
       extrapolated the lobe.
     - The sweep started too late.
     - The model's sweep starts at −6τ, and the fit went from 6.99 to 6.42 ps rms at N = 15.
   * - A development deck holding every ratio (commit 520c8a0) read entry 7 of the calibrated table back as 0.
     - The wrapper logged the table when ``cal_done`` rose, but the last entry is written on the next edge.
     - The table is logged one edge later (on that branch).
   * - On that branch the model's ratio step from 15 to 8 after −1 % of drift did not settle within 110
       cycles.
     - The alignment stepped the trim four times, each step of about 40 ps moving the phase 40 to 80 ps, as in
       the wake.
     - Open (``ratio_step_lock``).
   * - On that branch the model bench with the calibration of all eight ratios passed its 90 minutes at ff.
     - The calibration runs about 100 us of the model with the whole logic at a 4 ps step (42.9 CPU minutes at
       tt); an 8 ps step changed the stored table.
     - Open (``model_ratio_deck``): the new runs stayed behind a switch, and the branch is kept in the history
       without its changes.
   * - The false-lock sweep counted 13 of 16 starts false at tt, N = 8 and 15 at ss, N = 15, with the
       starts settling within 3 ps of each other.
     - The judge took the first start's settled phase as the lock point, and that start came about 77
       cycles after reset, while the FTL in its last gear still walked 0.1 to 0.7 code at 1/256 code a
       cycle from the static point's whole-code word (until about cycle 236 at tt, N = 8).
     - The first standby waits for 64 tracked cycles in the last gear with at least a quarter of the
       decisions each way, and every start is judged against the phase the locked run holds before it in
       the same deck: 0 false starts at tt, ss and ff at both ratios, worst residue 9.8 ps (model bench,
       development runs on the judge before the logic's later changes).
   * - c(δ) at 100 steps of N = 8's own period failed the injection sweeps' own 0.5 ps check (0.50 and
       0.66 ps at tt and ss).
     - At 25 ps a step, the start of the sweep's reference is placed less finely than the check asks.
     - Every ratio takes N = 15's step, 100 steps of its period (13.3 ps), about 188 steps at N = 8.
   * - In the loop bench the model's calibration through ``molinj_logic`` timed out at trim 31 at tt at
       both ratios (838 reference cycles), so the entries were stored as failed.
     - The alignment's target lies past the trim's top (review row G1 for N = 8). At N = 15 the
       transistors settle about 54 ps later than the model at the same codes, so the model's target moves
       past the end where the transistors' would not.
     - The bench runs at the codes the acquisition reached and says so. The end stop now counts as a
       reversal, so the entry is stored on the end code with its flag. The trim's range is still to widen.
   * - Verilator 5.032 and 5.046 stopped with an internal fault when the model's refresh interval was set
       as a parameter (``-G``, ``-pvalue``).
     - The module holding the cross-module writes into ``cal_table``'s generate blocks gets specialized.
     - The interval is ``model_logic``'s default, set by a define, and one library is built for each interval
       the model runs (``make cosim``).
   * - ngspice refused the co-simulation's run settings as ``+events=...``.
     - ngspice reads ``=`` inside a model string as a parameter.
     - The settings are plusargs written ``+name:value``.
   * - The first calibration through Verilator never left IDLE.
     - Verilator starts its flops at 0, so the reset synchroniser's X to 0 edge, which resets everything
       behind it under Icarus, never came, and the registers never took their reset values.
     - The Verilator wrapper starts ``rst_sync_n`` at 1.
   * - The Icarus testbench of the model's logic stopped compiling.
     - A variable named ``preload`` clashed with a generate block's name.
     - Renamed ``load_table``.
   * - Icarus 12 returned an empty string from a string function in a variable's initializer.
     - Not traced in Icarus.
     - The event file's name is read in an ``initial`` block.
   * - ngspice's vlnggen shim could not serve the model's logic.
     - It ignores ``sim_args``, frees its Verilator context at the end of set-up, and masks bits with a
       32-bit ``1 << n`` where the model's output vector has 36 bits.
     - ``model/cosim_shim.cpp`` replaces it and takes the Icarus shim's timing step for step; on the CI
       run's calibration deck at tt, N = 15 both routes gave the same events, 3,931,149 accepted and 153
       rejected time points, in 174.3 CPU seconds through Icarus and 88.2 through Verilator (development
       runs on the branch merged as 7d04060). This closes the former ``cosim_handoff`` row.

Layout
------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - LVS refused the ring's, the array's and the pulse gate's schematics.
     - They held estimated wire capacitors, which are ideal elements with nothing drawn for them.
     - The capacitors inside the three cells were removed (21, 27.7 and 68.5 fF); the core keeps its estimates
       for the wires between blocks, and the benches simulate the cells' extraction.
   * - Ring LVS split one net into two.
     - Single-finger switches and multi-finger starving devices met separate pieces of one bar.
     - The bars span each stage.
   * - DRC failed licon.9 with psdm.5a at the pfets' gate contacts.
     - The contacts sat 0.21 µm off the pfet diffusion.
     - They sit 0.265 µm off.
   * - A met1 notch at a via pad.
     - The pad stuck 0.01 µm out of its bar.
     - Pads are sized to the bar.
   * - Contacts on 1.365 µm fingers fell off the 5 nm grid.
     - A contact centred on a 1.365 µm finger falls between grid points.
     - Contact centres are snapped to the grid.
   * - In the array no offset placed the logic clear of the rising enables, and the channel's 0.4 µm met3 pads
       on 0.3 µm tracks made notches.
     - The logic's drops and the units' rises crossed at every offset tried, and the tracks were narrower
       than the pads.
     - Rises and drops end on separate tracks with a clear climb for each net, and channel tracks are 0.4 µm
       wide.
   * - Pulse gate LVS differed at the ring copy's r1 loads and the trim stage's hold device.
     - The loads were drawn as gates where the schematic has off devices with their drains on the node, and
       the hold pfet was wired to the wrong net.
     - The loads are drawn as drains and the hold pfet is on ``go``.
   * - On the extracted cells every bench ran slower: the ring bench at ss took 9.4 ngspice CPU minutes, with a
       rerun of each point, where the schematic had taken 2.5 without.
     - Magic extracts every finger of a transistor as its own device, 1,081 devices in the three cells, which
       are 376 once the fingers of each device are merged.
     - ``scripts/merge_fingers.py`` merges parallel fingers of one size into one device with m and mult
       (``make extract``), which keeps every node's junction area and the kit's mismatch scaling: the same run
       then took 5.9 CPU minutes and read the same frequencies to 0.01 MHz.
   * - The loop bench stopped at its first scouted point on the extracted cells (4 r5 cycles to count, not 6),
       and the ring bench's top point ran too short and was run again.
     - The drawn ring runs at about 0.74 of its schematic (band 15, fine 63 at ss: 923 MHz against 1239), so
       the scout's band from the schematic's ladder and the end point's run length were both off.
     - The loop's ladder starts at 215 MHz (300 before), and the end points and sweep sessions are sized for
       the drawn ring.
   * - On the extracted cells the loop bench's trim went to 0, the bottom of its range, and the transistor
       loop at tt held +609.6 ps at N = 15 and +937.2 ps at N = 8, each with 14 settled cycles (development
       runs on the first drawn pulse gate).
     - Every pulse gate net climbed about 14 µm of met2 into a 17-track channel, and each trim bank joined its
       node on bars at the rails: 38 fF of wiring on trim1, 39 fF on the release node, 25 fF on copy_r8 and 40
       fF on armed_bar, against 3 fF or less estimated. At band 9, fine 49 and tt the pulse gate bench read a
       release delay of 2089 ps against 954 ps on the schematic, and refs 4334 ps against 2084.
     - Row nets join on met3 tracks inside the row, each bank's node is drawn on short bars with its loads
       stacked under the switch, and the kit cells sit over their row pins: trim1 carries 15.7 fF and the
       release node 18.1 fF, the release delay reads 1500.5 ps and refs 3135.7 ps, and the cell shrank from
       16,066 to 11,199 µm². The rest of the excess (4.1τ to 8.5τ at those codes, where the drawn ring is also
       about 1.35 times slower) is open (``pulsegate_drawn_delay``): the chain's nodes cannot be drawn as
       short as the schematic's estimates in one row, and the drawn ring's own nodes carry 7.3 to 8.1 fF each.

Power bench
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - One deck of the core with the whole logic at transistor level never finished loading (stopped at 10.5
       GB, and a deck of the logic alone reached 5 GB in 10 CPU minutes).
     - Every kit transistor is a subcircuit that carries its own copy of the model bins, about 0.8 MB each,
       and their expansion grows with the square of their number: the logic's 85,987 transistors would need
       about 67 GB.
     - The logic runs in 73 kit-cell slices of at most 1,200 transistors, each replayed from a gate-level run
       of the same netlist, under the HSPICE-compatible parser, which gave the same energies to eight digits
       in a sixth of the time (``power_logic_slices``).
   * - The logic bench's codes left the transistor ring 0.85 % slow, so the core run slipped about 170 ps a
       cycle.
     - The logic bench's ring table reads 1.25 % fast against the transistor core at band 9.
     - The bench measures one free-running point, scales the table and calibrates again: 2.53 mW active and
       76.1 µW in standby at tt on the schematic (development run on 389be93, 31.8 ngspice CPU minutes).
   * - On the extracted cells the power bench stopped in the sign-off: the gate-level calibration found no
       lock within 20,000 cycles (fresh-clone CI run of 2bfd389).
     - Two causes, found on a development branch (commit 01b5a10). The kit's Verilog models read
       ``UNIT_DELAY`` in their own 1 ns timescale, so at gate level every code reached the core model, which
       reads the codes 10 ps after ``refc``, a reference cycle late. The calibration's acquisition also times
       out at isolated drifts (``logic_calibration_timeout``).
     - On that branch the flops switch 1 ps after ``refc`` and the replay moves their changes to 1 ns, the
       tables come from the extracted core, and the bench read 3.01 mW and 105.0 µW at tt (34.6 CPU minutes).
       It is not in the product, because on those tables the logic bench fails 4 of its 19 cases.
   * - With the pipelined logic the gate-level calibration locked on the drawn cells, and the power bench
       then stopped with 61 ``clk_out`` edges in the last 4 of its 5 cycles (fresh-clone CI run of 01dfe88).
     - The ring restarts from the wake 0.27 % fast and holds 16 edges in its first whole cycle.
     - Open (``power``). On the development branch (01b5a10) the core and the slices run 6 reference cycles and
       average the last 4.
   * - The active state measured from the wake held 61 edges in 4 cycles (see above).
     - The ring restarts 0.27 % fast and holds 16 edges in its first whole cycle.
     - The bench averages the 4 cycles from the first reference edge with ``lock`` high and prints the
       cycles that took (``active_lock_cycles``): 3.147 mW, 15 edges a cycle, at tt (development run on
       726c662, 19.1 CPU minutes).
   * - The ring ran 1.9 % fast at band 12, fine 46 with the table's drift measured at band 9.
     - The table's error differs from band to band.
     - The ring is measured again where the scaled table puts 750 MHz, until that code moves by one fine
       code or less (at most 4 points).
   * - The parked logic read 25.37 µW over 4 cycles and 27.30 over 16.
     - The 4 cycles held no tick of the standby timer's prescaler.
     - The parked logic is averaged over the prescaler's 16-cycle period.
   * - The power bench's core deck stopped on a missing ``molinj_analog.spice``.
     - The bench writes the core with each block on its own supply into its run folder, and the core now
       includes its analog level by a relative name.
     - The core's includes are put in place before the supplies are split.
   * - On the merged logic (the FTL's dwell, the end stop and the one-flop wake) the power bench stopped in
       its gate-level calibration: no lock within 20,000 cycles at the measured drift of +0.1165 %.
     - In calibration the trim's acquisition starts with the FTL's. While the FTL still pulls the word in
       after a slip, the lag sampler reads the FTL's error, and the trim climbs in steps of 2 up to ten
       steps past its target (16 to 26 at +0.1165 %); the walk back at one step a 16-cycle dwell then
       overruns the 240-cycle acquisition timeout, and the N = 15 entry is stored as failed and parks. The
       RTL alone does the same: over −0.3 % to +0.3 % in 0.01 % steps, 12 of 61 drifts fail (the N = 13
       entry at 10 more), while the logic bench's cases, at their own drifts, pass.
     - Holding the trim until the FTL read locked and balanced left 10 of the 61 drifts failing, and until
       its last gear 3 (with every acquisition 40 to 60 cycles longer); neither was kept. Traced further,
       two faults acted together: after a slip the early sampler reads the wrong side of the edge until the
       ring's own error carries it back, and the FTL counted both reversals around the slip and stepped its
       word the wrong way for up to 24 decisions (up to 1.5 codes of its slew lost, so at N = 13 it could
       circle for over 100 cycles). The FTL now holds its word and counts no reversal from a slip until
       ``early`` reads the slipping ring's side again (at most 12 decisions), and the trim's acquisition
       waits for the FTL's first real reversal after its load. The logic bench's ``calibration_drift`` case
       calibrates all eight ratios at 61 drifts from −0.3 % to +0.3 % and at +0.1165 %: 0 failed entries,
       the longest acquisition 204 of 240 cycles (25 drifts failed on the RTL before, counted once the read
       waits for the last entry's write). The power bench then read 3.191 mW and 115.2 µW at tt
       (development run on the branch merged as a373e67).
   * - Ignoring the reversals around a slip alone left 2 of 62 drifts failing (N = 13 at +0.02 %, N = 12 at
       +0.22 %), the longest acquisition 231 cycles.
     - The FTL still stepped its word on the wrong-side decisions after a slip.
     - The word is held as well (see above).
   * - With the word held but the trim started with the FTL, 0 of 242 drifts failed, but the longest
       acquisition took 227 of the 240 cycles.
     - The trim still read the FTL's error before the FTL first crossed.
     - The trim waits for the FTL's first reversal (longest 221 cycles over 242 drifts, 204 over the case's 62).
   * - The first drift sweep on the RTL missed the N = 15 failures.
     - It read the table on the edge ``cal_done`` rose, before the last entry's write had landed.
     - The sweep reads the table two cycles later.
   * - Releasing the trim only in the FTL's last gear, on top of the word hold, made the acquisitions longer
       (231 to 234 cycles) and still failed 4 of 62 drifts.
     - Once started, the trim needs at least four 16-cycle dwells.
     - The trim starts on the FTL's first reversal instead.
   * - A step that grows to 100 ps while the ring is parked cut the model's wakes by 31 % but moved its lock
       before the first standby from −26.89 to −23.69 ps and the start residues by 2.4 to 4.8 ps (tt, N = 15).
     - ngspice derives its smallest step and breakpoint tolerance from the deck's largest step, so a time
       point at a reference edge landed about 2e-21 s off at 3.89 us and the grid shifted from there.
     - Not kept: the model keeps its fixed 4 ps step. The co-simulation's cost is about 0.2 CPU seconds a
       reference cycle, 45 % of it the hand-off between ngspice and the vvp thread at every time point.
   * - A step of 8 ps outside the injection window, 4 ps near it, cut the calibration's CPU by 30 to 34 %.
     - The free-running ring's frequency in the model depends on its step: 751.6843 MHz exact, −123 ppm at
       4 ps (about 14 word steps of 1/256) and −508 ppm at 8 ps, so the stored word moved by 56 steps.
     - Not kept. The model's 4 ps step is part of its calibrated word (``model_time_step``).
   * - The power bench's active core deck stopped on a time step too small in the pulse gate at 26 ns (tt,
       development run with the codes launched on the falling edge).
     - KLU's factorization, with which the bench's decks ran.
     - The bench's decks run on ngspice's own sparse solver, which ran the same deck through.
   * - The relock bench's step from 8 to 15 at tt never raised ``oe`` within its 110 cycles.
     - The table entries came from the static points' codes, 1.0 to 1.2 codes from where the model locks, and
       a step carries that difference as if it were drift.
     - The wakes' runs track to cycle 280 before their first standby, and the mean FTL word and trim of their
       last 64 cycles become the entries the steps start from.
   * - In the relock bench's first run every step read that its record ended.
     - Each step's window was one row short.
     - The window holds its full 110 cycles.
   * - The table bench read the trim's end-stop flag of every entry inverted.
     - Operator precedence in the decode of TDLY.
     - The flag is read as set when bit 5 is high (before the table bench's run at tt).
   * - The relock bench at ff missed both rows (development run on the merged branch): the step from 8 to 15
       after −1 % of drift did not settle within 110 cycles, and the wake at N = 8 after −0.05 % took 11 cycles.
     - The drift carry loads word 59.5, inside 0 to 63, so the load stays in its band, and the tracking band
       step at 59 then fires as soon as tracking starts, which forces a second move whose acquisition takes
       about 55 cycles (``oe`` 2.53 µs after the step). The wake raised ``lock`` at 5.5 cycles, but the phase
       came within 50 ps only after 10.5.
     - Open (``wake_lock``, ``ratio_step_lock``).
   * - The table bench read 4 ratios outside their lock range at tt (N = 9 to 12, −0.08 to −1.40 %).
     - The model's ring law is one ladder pinned at the N = 8 and N = 15 bands, with the ratios between
       interpolated on the output period, and at bands 8 to 10 the transistor ring runs 0.5 to 1.4 % slower
       than that ladder predicts, so the model calibrates those ratios on codes the transistors run slow at.
     - The table bench's deck pins the law band by band at the static points the band search measures (19 at
       tt, 16 at ff): 0 errors at tt and ff, margins 0.47 to 0.90 % (development runs on e01e76d, 52.9 and
       56.9 CPU minutes).
   * - The table bench at ss stopped in the model's calibration: not done within 5000 reference cycles (43.5
       CPU minutes, development run on 9d4a11f).
     - The calibration of all eight ratios takes about 13 µs a ratio at ss, and the eighth entry was not
       stored by the run's end at 100 µs, the calibration's budget.
     - The run goes on to 120 µs (2ffb38a), so the overrun is read and printed: 107.63 µs at ss, 0 errors
       (``calibration_time``).
   * - The first table bench run on the pinned law stopped after 25.9 CPU minutes at tt: band 0 never reaches
       449.501 MHz on its fine curve.
     - The law raised an error where a far band's fitted curve turns over short of a frequency.
     - Such a band gives a code off its range, so the interpolated ratios skip it (e01e76d).
   * - The table bench took 54.7 CPU minutes at tt, against a ceiling of 12 (30.4 in the calibration).
     - 75 % of the calibration's 4,590 cycles are band search, and the co-simulation costs about 0.2 CPU
       seconds a reference cycle whatever the ring does (the fixed 4 ps step).
     - Open (``table_bench``): the bench runs by hand in a configuration of its own.
   * - A planted fault that cut group 3 of the injection array to 4 units did not route in the layout script
       (no channel track left for ``gb3``).
     - The channel is drawn for the built groups.
     - Not kept. The strength bits reversed at the array's gates (``injarray_strength_order.patch``) were
       applied instead.
   * - A rest of 4 τ between the blocks' injection starts moved c(δ) by 1.2 ps at N = 15.
     - ``refx`` then fell after the next start.
     - Not kept. 8 τ kept c(δ) within 0.30 ps but moved the loop's calibrated word, and was not kept either.
   * - Stopping each injection start a period earlier closed the pulse gate's window 1.2 ps early at N = 15
       and 5.6 ps at N = 8.
     - The starts need to stay about 66 τ apart.
     - Not kept.
   * - The model, relock, table and loop benches measure the same block parts at a corner, each in its own
       run: the relock bench's measurement alone added about 57 CPU minutes to the CI run of e7890ff.
     - Each bench run stands on its own measurements, as the sign-off's runs share no results.
     - Not kept. A store of measured parts under ``build/blocks``, keyed by the corner's header and netlist,
       every source the measurement reads and the project's root, with a lock a key, gave every figure of
       the model, relock and loop benches at tt and ss unchanged and took the relock bench at tt from
       18.47 to 6.52 CPU minutes and the loop bench at N = 15 from 15.65 to 8.86 (development runs,
       commit aeb55e2, kept in the history without its changes). The co-simulation through Verilator
       cuts the CPU instead.
   * - Refitting c(δ) on 29 of its 42 slope points moved the fit by up to 7.6 ps.
     - The fit depends on the points taken out; which of them matter was not traced.
     - Not kept. The blocks' injection decks and static-code session solve with KLU instead, about a quarter
       less CPU a deck (c(δ) within 0.053 ps of the default solver at N = 8 and 15, words 0 and 8, tt).
