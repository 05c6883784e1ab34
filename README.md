# molinj

molinj is an injection-locked clock multiplier for SKY130 at 1.8 V. Each tile of a many-core accelerator
takes the shared 50 MHz reference and multiplies it by N = 8 to 15, so its `clk_out` runs from 400 to
750 MHz. A five-stage current-starved inverter ring is pulled into phase once every reference cycle by
switched-delay injection: one stage has a parallel array of tristate inverters that conducts only while the
last ring tap equals the delayed reference, inside a short window. A slow digital frequency-tracking loop
(FTL) holds the free-running ring where its early sampler balances, close to N × 50 MHz (at tt, N = 15
slightly above it, so that the injection retards the ring a little every cycle), a second slow loop trims
the reference delay so that `clk_out` lines up with the `ref` pin, and a sequencer calibrates each ratio's
band, fine word and trim, keeps them in a table, and runs standby, wake and ratio changes.

## Block diagram

```
 ref ─► pulsegate: receiver, τ-scaled chain, trim dly ── win·str, refx ─► injarray ══ r5→r1 ══╗
          │ refs         │ refb          │ run (go)             ▲ str[3:0]                  ║
          ▼              ▼               ▼                      │                    ┌──────╨──────┐
   early sampler    lag sampler ◄─ receiver replica ◄─ clk_lag ◄┼─ outbuf (oe) ◄─────┤ ring r1..r5 │
          │ early        │ lag                   clk_out ◄──────┤                    └──┬───▲──────┘
          ▼              ▼                                      │           counter ◄─ r4 │ pbias, nbias
   molinj_logic: sequencer, band search, FTL + ΔΣ ─► fine[5:0] ─► biasdac ◄─ band[3:0], fast, low
                 alignment ─► dly[4:0], lock detector ◄─ cnt[4:0], registers          │
                                                      divider (÷N, TSPC first cell) ◄─ r3 ─► fdiv
```

## Results

The ring, the injection array and the pulse gate are drawn (`layout/cells.py`) and signed off as drawn
(`signoff/molinj_osc.toml`), and every bench of the core simulates their extraction (capacitance only,
with each transistor's parallel fingers merged by `scripts/merge_fingers.py`); the sampler, bias DAC,
divider, output buffer and counter are still schematics with estimated wire loads between blocks. Unless
a row says otherwise, the figures are from the fresh-clone `bash .ci/run` of commit eff7efa with an empty
HOME (`signoff run -j 8 signoff/molinj.toml`, which ended SIGNOFF OPEN, then `signoff run -j 3
signoff/molinj_osc.toml`, which ended SIGNOFF PASS), whose whole tables are in
`build/signoff/*/spec/table.md` after such a run. Every figure of that run equals the CI runs of b0c720d,
fa91006, 9d4a11f and e7890ff, and the run of ee89a75, whose product is eff7efa's (it holds attempt 2 at
the FTL's rest, 4cb2142, and its revert). The head's product is eff7efa's too: it holds attempt 3 at the
FTL's rest (7001e00 to 0c6b382) and its revert (4e3d120), and differs from ee89a75 in documents, the
pending list and the c(δ) table of the logic bench's core model, which the power bench's gate-level run
reads too, so the power rows come from the fresh-clone run of 906023a, whose other figures equal eff7efa's.

| row | limit | tt_25C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | source |
|---|---|---|---|---|---|
| band_low, band 0 at fine 0 | at most 390 MHz | 181.5 MHz | 211.9 MHz | 165.0 MHz | extracted ring, array and pulse gate, other blocks schematic, ring bench on the static-code core |
| band_high, band 15 at fine 63 | at least 770 MHz | 1174.3 MHz | 923.1 MHz | 1483.2 MHz | extracted ring, array and pulse gate, other blocks schematic, ring bench on the static-code core |
| band_overlap | at least 10 % | 16.43 % | 17.24 % | 16.40 % | extracted ring, array and pulse gate, other blocks schematic, bands bench on the static-code core |
| duty_cycle, every mismatch sample | 45 to 55 % |  | 48.42 to 50.38 % over 20 samples |  | extracted ring, array and pulse gate, other blocks schematic, ringbuf bench, seeds 1 to 20 |
| calibrated band, word and trim, N = 15 |  | 12, 37.11, 31 | 13, 28.41, 31 | 11, 55.77, 31 | the model's calibration through `molinj_logic` in the loop bench |
| calibrated band, word and trim, N = 8 |  | 7, 13.67, 31 | 6, 23.99, 31 | 7, 14.65, 31 | the model's calibration through `molinj_logic` in the loop bench |
| lock_typical, settled cycles at tt, N = 15 | at least 10 cycles | 12 cycles |  |  | extracted ring, array and pulse gate, other blocks schematic, loop bench at 40 steps an output period, not converged in the time step |
| phase_error, N = 15 | ±70 ps | +21.44 ps | +43.28 ps | −0.05 ps | extracted ring, array and pulse gate, other blocks schematic, loop bench at 40 steps an output period, not converged in the time step |
| phase_error, N = 8 | ±70 ps | −157.83 ps, missed | +0.85 ps | −180.89 ps, missed | extracted ring, array and pulse gate, other blocks schematic, loop bench at 40 steps an output period, not converged in the time step, at the trim's top (31) |
| lock_corners, N = 15 and 8 | at least 10 cycles | 12 and 13 cycles | 11 and 14 cycles | 12 and 13 cycles | extracted ring, array and pulse gate, other blocks schematic, loop bench at 40 steps an output period, not converged in the time step |
| ref_spur, N = 15 | at most −35 dBc | −38.57 dBc | −28.35 dBc | −28.68 dBc | extracted ring, array and pulse gate, other blocks schematic, loop bench at 40 steps an output period, not converged in the time step (the row is judged at tt) |
| ref_spur_at_rest, N = 15, the worse of the two presets that put early on either side within 0.25 fine LSB | at most −35 dBc | −33.02 dBc, missed (early 0 at word 35.3984: −12.0 ps, the injection's advance −7.3 ps a cycle, −35.61 dBc; early 1 at 35.6484: −30.6 ps, −18.0 ps, −33.02 dBc) |  |  | extracted ring, array and pulse gate, other blocks schematic, rest bench at 260 steps an output period, band 12, trim 31 (`make rest` on b0c720d with `REST_WORDS=35.3984,35.6484`; the row stands in `signoff/molinj_rest.toml`, `ftl_rest`) |
| model_agreement, N = 15 | at most 20 % | 17.56 % | 13.82 % | refused (drift before the step 15.82 ps) | the loop bench's transistor run at 40 steps an output period, not converged in the time step, against the model from the same fits and codes, extracted ring, array and pulse gate, other blocks schematic |
| model_agreement, N = 8 | at most 20 % | refused (drift before the step 11.33 ps) | 24.07 %, missed | refused (drift before the step 21.80 ps) | the same |
| drift before the step, N = 15 and 8 | under 10 ps for model_agreement | 5.84 ps and 11.33 ps | 1.23 ps and 3.18 ps | 15.82 ps and 21.80 ps | extracted ring, array and pulse gate, other blocks schematic, loop bench at 40 steps an output period, not converged in the time step |
| analog supply power, N = 15 and 8 |  | 2.14 mW, 1.15 mW | 2.30 mW, 1.09 mW | 2.21 mW, 1.26 mW | extracted ring, array and pulse gate, other blocks schematic, loop bench (core without the logic) |
| power, whole IP at 750 MHz | at most 10 mW | 3.194 mW (core 1.916, logic 1.041, output buffer 0.237; `lock` high 4 cycles after the release) |  |  | extracted ring, array and pulse gate, other blocks schematic, power bench (the logic as kit cells in transistor-level slices) in the fresh-clone CI run of 906023a, whose gate-level run of the logic reads the c(δ) table from the drawn cells; 3.191 mW and 115.184 µW in the run of eff7efa on the former table |
| standby_power | at most 100 µW | 115.185 µW, missed (bias DAC 61.22, pulse gate 20.73 with `refc`'s load 12.56, sampler 5.19, parked logic 26.41, refresh 1.60) |  |  | extracted ring, array and pulse gate, other blocks schematic, the same run |
| jitter, 10 kHz to 25 MHz at 750 MHz | at most 8 ps | 16.987 ps, missed (bias 16.625, ring 2.921, FTL 1.384, quantization 1.244, chain 0.419) |  |  | model bench, the noise budget's estimate, extracted ring, array and pulse gate, other blocks schematic |
| false_lock, 16 starts at N = 8 and 15 | 0 starts | 0 (worst residues 4.40 and 4.40 ps) | 0 (worst residues −9.60 and −4.00 ps) | 0 (worst residues 4.40 and 5.20 ps) | model bench (molinj_logic, judged against the settled lock's own phase), extracted ring, array and pulse gate, other blocks schematic |
| wake_lock, the worst of four wakes | at most 8 cycles | 10 cycles, missed (N = 15: 6 and 7; N = 8: 7 and 10) | 7 cycles (6, 6; 7, 6) | 12 cycles, missed (10, 9; 7, 12) | relock bench (molinj_logic in the model from preloaded entries, after a refresh and +0.05 % and −0.05 % of drift), extracted ring, array and pulse gate, other blocks schematic |
| ratio_step_lock, 8 to 15, the worst of three drifts | at most 2 µs | 1.49 µs (no drift 1.37, +1 % 1.11, −1 % 1.49; 15 to 8: 1.17, 1.13, 1.39) | 1.55 µs (1.55, 1.13, 1.49; 15 to 8: 1.47, 1.39, 1.49) | 2.2 µs, missed: after −1 % the step did not settle in its 110 cycles (no drift 1.15, +1 % 1.17; 15 to 8: 1.17, 1.15, 1.47) | relock bench, the same |
| band_table | 0 ratios | not run in CI; 0 in a development run of the table bench (commit e01e76d, before its merge), margins 0.47 to 0.78 % inside the lock range | not run in CI; 0 in a development run on 2ffb38a, margins 0.25 to 0.97 %, the calibration taking 107.63 µs | not run in CI; 0 in a development run on e01e76d, margins 0.50 to 0.90 % | table bench by hand (`make table`), the model's calibration of all eight ratios on a ring law pinned band by band at the static points the band search measures, transistor static points at the read-back codes |
| logic_bench, logic_cases, logic_reset | 0, at least 8, 0 | 0, 22, 0 |  |  | RTL, logic bench (Icarus, no corners) on ring tables from the extracted core; the run of 906023a, whose core model reads c(δ) from the drawn cells, read the same |
| logic_setup_slack, logic_hold_slack | at least 0 ns | −3.404 ns, missed, +0.067 ns |  |  | routed logic, flow bench (slow and fast libraries) |
| logic_routing, logic_derate | 0 violations, at least 5 % | 0, 5.00 % |  |  | flow bench |
| drawn_ring_top | at least 770 MHz | 1174.0 MHz | 922.4 MHz | 1484.2 MHz | extracted ring, array and pulse gate, osc bench of the drawn configuration |

| drawn cell | area | extracted wiring | DRC (KLayout, Magic) | LVS |
|---|---|---|---|---|
| ring | 1,223.4 µm² | 211.5 fF | 0 errors in both | match |
| injarray | 2,454.8 µm² | 340.6 fF | 0 errors in both | match |
| pulsegate | 11,198.8 µm² | 1,221.2 fF | 0 errors in both | match |

The loop bench's transistor runs take an output period over 40 as their largest time step (33.3 ps at
N = 15). At that step a static point reads about 0.24 % slow of the same point at 80 steps, which is of
the order of the injection's hold range, so the loop rows above are figures of the model's codes at one
coarse step, not of a converged loop. On the tt codes (band 12, word 37.11, trim 31, with the fine code
from the modulator's own sequence) the core's phase at cycle 11 read +20.5 ps at 40 steps, −88.5 ps at a
20 ps step and −171.3 ps at 5 ps, and at ss, N = 15 the loop on the codes above (band 13, word 28.41, trim
31) does not hold lock at 130 steps an output period: none of the last 20 of 40 cycles settled, early
changed side within them, and the injection retarded the ring by 123.5 ps a cycle (development runs of the
rest bench's deck on the extracted cells, `loop_time_step`).

The wake and ratio-step rows read the relock bench in the model. The band-table row reads the table bench,
which runs by hand in `signoff/molinj_table.toml` and not in CI, because its three corners would take CI
past its CPU minutes; `signoff/pending` lists it. The loop bench takes
its codes from the model's calibration of its ratio through `molinj_logic`. The blocks without rows:

| figure | value | source and run |
|---|---|---|
| fine DAC under the modulator's own sequences at band 9, largest excursion and mean error | excursion at most 0.27 codes at every carry and corner (0.61 before); mean error +0.52, +0.58 and +0.02 codes at word 15.71 and −0.35, −0.42 and −0.49 at 47.71 at tt, ss and ff, within 0.23 elsewhere | schematic, `make dither` at each corner on this fine DAC (`fine_dac_dither`) |
| fine DAC static steps | within 0.006 LSB of the mean step at tt, bands 9 and 3; −0.30 LSB at ss, band 15 | schematic, `make dither`'s DC sweep |
| bias DAC power-up, 1 µs and 100 µs ramps at two bands | lands (the reference current within 5 % and nref and pfine within 2 mV of the operating point) within 13.3, 15.4 and 13.1 µs of a 1 µs ramp at tt, ss and ff, and by the end of a 100 µs ramp; one DC solution | schematic, `make powerup` on this revision |
| pulse gate at N = 8 and 15 on the loop bench's calibrated codes (trim 31): g3 (word 8) opening and closing against `refx`, the first r5 edge after a release against `refs` (the lock point) and `refx`, in τ of the measured period, standby power | N = 8: g opens −0.22, +0.07 and −0.45τ and closes +3.02, +3.44 and +2.76τ from `refx` at tt, ss and ff; the first edge lands +1.80, +1.67 and +1.83τ after `refs` (+0.60, +0.38, +0.70τ after `refx`). N = 15: g opens +0.57, +1.18 and +0.21τ and closes +3.76, +4.38 and +3.39τ; the first edge lands +1.86, +1.87 and +1.88τ after `refs` (+0.45, +0.35, +0.58τ after `refx`). Standby 8.70, 8.33 and 9.50 µW. The architecture asks for the first edge within 0 to +0.5τ of the lock point and g at one fraction of τ at every band (`pulsegate_window`) | extracted ring, array and pulse gate, other blocks schematic, `make pulsegate` on 2814618 (3.0 to 3.8 CPU minutes a corner), the codes of the CI run of e7890ff |
| output buffer at tt, ss and ff: shortest `clk_out` pulse over 16 `oe` phases, runts, `clk_lag` skew, duty with a kit buffer's fast edges driving it | 631.9, 611.1 and 648.8 ps, 0 runts, 0.21, 0.27 and 0.15 ps, 47.4, 45.8 and 48.7 % | schematic, `signoff sim ... outbuf` at each corner after the enable gate's pfets went to 2.8 µm (development runs) |
| output buffer at power-up, tt, ss and ff: the held enable forced high with `run` low, then `clk_out`'s fall, its edges and its highest level until `run` rises | falls after 339.5, 469.2 and 247.2 ps, then 0 edges and at most 0.25 mV | schematic, the same runs |
| counter, tt: reads of exactly N at N = 8 and 15, count errors | all exact, 0 | schematic, `signoff sim ... counter --corner tt_25C_1v80` on this revision |

Rows of the specification that are not met or not built yet are listed, each with its reason, in
`signoff/pending`, which CI prints. The design failures met so far, with their causes and fixes, are in
`doc/failures.rst`, and the review of the plan is in `doc/design_review.rst`.

The plots: the tuning curves are the ring bench's at tt and ss on the geometric band ladder
(schematic, the bias DAC's development runs in one ngspice session, `scripts/plot_tuning.py`); the lock
transient at N = 15 is the main job's 40-cycle run at tt, the model's calibrated codes on the
extracted ring, array and pulse gate (`make loop-plot` in a fresh clone of a2acf3b with an empty HOME); the lock transient at N = 8 is a development
run of the loop bench at tt on the former mirror chain, the transistors beside the model from the same
codes, the step at cycle 8 (`scripts/plot_loop.py`); the phase noise by source is the noise budget's
estimate at tt over every edge, with the filter resistors' thermal noise and the FTL, on the fine DAC
before its switches moved above the cascodes (`make noise`, 23.57 ps); the layout is the three drawn
cells from the signed-off GDS (`make layout-plot`). The tuning curves, the lock transient at N = 8
and the phase noise come from the schematic.

![Tuning curves](doc/tuning_curves.png)

![Lock transient](doc/lock_transient.png)

![Lock transient at N = 8](doc/lock_transient_n8.png)

![Phase noise by source](doc/phase_noise.png)

![Layout of the ring, the injection array and the pulse gate](doc/layout.png)

## The loop model

The model bench (`benches/loop.py model`) measures the blocks on transistors at its corner and fits a
behavioural loop to them; `molinj/model.py` holds the fits and writes the deck, and
`model/oscillator.va` is the ring, compiled by OpenVAF in the bench's run folder and loaded by ngspice
as OSDI.

- Ring frequency: f = f_c · exp(g_b (b̃ − b_c) + g_f (f̃ − f_c)), with the band and fine codes b̃ and f̃
  filtered by first-order poles τ_band and τ_fine, both bypassed by `fast` (τ_fast). f_c, g_b and g_f
  come from static points of the whole core at that corner.
- Phase: dθ/dt = 2π f + K · w(t) · [h(θ − θ_c) − r · h(θ − θ_c − Δ)] with h(x) = exp(−[κ (1 − cos x)]^s),
  the extended-Adler injection term, where w(t) is the pulse gate's window. The second bump, r as large
  and Δ later in phase, retards the edges that arrive well before `refx`. K, θ_c, κ, the shape exponent
  s, r and Δ are fitted, one set for each strength word the model runs, to c(δ), the injection bench's
  advance of one edge against its offset δ with the array driven through the pulse gate's own window,
  less the same sweep at word 0 (`refx` alone), the slope's foot weighing three times. w(t) opens and
  closes where g does at the array in that sweep, and the model refuses a word it has not measured. While `run` is low the phase is held at its rest angle. The phase is carried as the point (cos θ, sin θ), so every
  state stays bounded over thousands of cycles.
- Start: the chain rests while `go` is low, go is taken on the chain's falling edge, and the next
  rising edge sets `run`, as in the pulse gate. The first edge is placed so that the model's edge
  meets the core's at the first reference edge after the release, which folds the ring's slow cycles
  after its start into one delay.
- Pulse gate, samplers, buffer and divider: XSPICE digital delays, each set from the core's static
  points (refs, refx, the window, the trim step, the release, the buffer's delay).
- Logic: `molinj_logic` itself through d_cosim (`model/model_logic.sv` wraps it with a ring-cycle
  counter and an event log) for the starts and wakes, and the tracking RTL (`rtl/molinj_track.sv`) for
  the locked run and the loop bench's comparison, both built by Verilator into libraries that
  `model/cosim_shim.cpp` hands to d_cosim (`make cosim`). The shim takes the Icarus shim's timing step
  for step: on the same decks both routes gave the same events and time points, and the co-simulated
  decks take about half the CPU (0.113 against 0.223 CPU seconds a reference cycle at tt, development
  runs on the branch merged as 7d04060). Icarus still runs the RTL testbenches, the logic bench and the
  transistor event benches.

The model bench runs, for N = 8 and 15, a locked run from its codes with a start error and a step,
then a sweep of 16 starts of `molinj_logic` from rest angles spread over one output period with the
alignment frozen through CTRL. The sweep starts from a settled lock: the first standby comes only after
the FTL has tracked in its last gear for 64 cycles with at least a quarter of its decisions each way,
and each start is judged against that locked run's own phase in the same deck. A start is false when a
judged cycle holds another count than N or when it settles more than 25 ps from the locked phase, and
each start's residue is printed (`false_locks`, the slowest start as `start_lock_cycles`). At tt it
also runs the noise budget.

The relock bench measures the same blocks and runs `molinj_logic` from preloaded entries. Each ratio's
wake run locks, tracks to cycle 280, then parks twice with a refresh, drifting +0.05 % and −0.05 %, and
wakes from the `standby` pin; a wake's figure is the later of `lock` high and the phase within 50 ps of
its settled value. The mean FTL word and trim of the last 64 cycles before the first park become the
entries of the ratio steps, because the static points' codes sit 1.0 to 1.2 codes from the model's lock
and a step would carry that difference as drift. The steps run on one deck that holds a pulse gate path
for each ratio, selected by `div_p`, and an oscillator that takes the injection of the ratio on `div_p`
and its frequency from one ladder pinned at the N = 8 and 15 bands. The wrapper steps the ratio from 8 to
15 once the loop has locked and tracked 20 cycles, and back after 110. A drift of ±1 % is present from the
start and already carried in the FTL's first word, as if the loop had tracked it since calibration
(following 1 % at 1/256 code a cycle would take over a thousand cycles). A step's figure is the later
of `oe` high and the ring's phase within 50 ps of its settled value, counted from the ratio's change, and
one that does not settle in its 110 cycles reads as the window, 2.2 µs. The table bench calibrates all eight ratios on that deck's kind, on a ring law
pinned band by band: each band's ln f is a quadratic in the fine code through its static points, a band
with fewer points borrows its shape from the nearest fully pinned band, and the oscillator takes ln f
from a source rather than from the two-band ladder the relock and model benches keep.

The noise budget (`molinj/noise.py`, `make noise`) is an estimate: the ring's impulse sensitivity from
small charge kicks, device noise from `.noise` at the cycle's bias points, the thermal noise that the
`res_xhigh_po` models leave out, the injection's per-cycle transfer held across each reference cycle,
the FTL linearized about the jitter its sampler sees, and the ΔΣ quantization through the fine pole,
integrated over every `clk_out` edge from 10 kHz to 25 MHz at 750 MHz. It prints the bias, ring, chain,
quantization, FTL and output buffer terms.

The loop bench runs the product's own calibration in the model and then the transistors from its
codes. It measures the blocks of its ratio once (static points, samplers, the fine pole, the standby fit
and c(δ)), fits the model, and runs the model with the whole `molinj_logic` from reset through the band
search and the FTL's and the alignment's acquisition of that ratio. The band, fine word and trim of the
stored entry (or, where the acquisition timed out, the codes it had reached) become the transistor
run's codes, and the bench prints them with their source. The transistor run starts with the fine path
at the word's voltages and its first cycle on the model's settled phase, runs 20 reference cycles with
the tracking RTL, takes a 100 ps reference step at cycle 5 with the alignment frozen half a cycle
before it, and is judged on the last 10. The model then runs from the same fits and codes, with its
alignment off and the FTL in tracking gear. `model_error_pct` is the largest difference of the two
phase responses over the 15 cycles after the step, each taken from its own phase in the cycle before
it, as a share of the 100 ps step. It is refused, with the reason, when `pre_step_drift_ps`, the
transistors' phase change in the cycle before the step, reads 10 ps or more.

## Blocks

| block | file | content |
|---|---|---|
| ring | `spice/ring.spice` | five starved stages, stage 1 a NAND with `run` |
| injarray | `spice/injarray.spice` | 15 XNOR-enabled tristate stacks from r5 to r1 in groups of 1, 2, 4 and 8 |
| pulsegate | `spice/pulsegate.spice` | reference receiver, τ-scaled chain with 5-bit trim, taps for `refs`, `refx`, `win` and the `run` release; `go` low rests the chain |
| sampler | `spice/sampler.spice` | early sampler (r5 at `refs`) and lag sampler (`clk_lag` through a receiver replica at `refb`) |
| biasdac | `spice/biasdac.spice` | PTAT reference with a one-shot fill at power-up, band ladder of products of the band bits, fine DAC whose unit is a share of the band current, each bit steered by switches above its cascode from L = 4 drivers, filters with `fast` bypass, standby scaling |
| divider | `spice/divider.spice` | three ÷2/3 cells, the first in TSPC logic |
| outbuf | `spice/outbuf.spice` | output buffer with `oe` retimed by a flop clocked from r5 and cleared while `run` is low, and the ungated copy `clk_lag` |
| counter | `spice/counter.spice` | five-bit Gray counter of ring cycles on r4, cleared once a reference cycle |
| core | `spice/molinj_core.spice` | the analog level above the blocks, with the wire loads between them |
| logic | `rtl/*.sv` | `molinj_logic`: sequencer, frequency count, band search and table, FTL with its gear and ΔΣ, alignment with its gear, lock detector (a lock on the short count after a kept standby holds only until the full 16 reads, and a slip before the short count is reached starts it again), standby with one resampling flop and the kit's clock gate, registers read a cycle after the address; the FTL's gear drops only after a dwell that held a reversal between unmasked decisions, and an end stop of the trim counts as the alignment's reversal and is flagged; 1,355 flops and 11 clock gates in 7,270 sky130hd cells after `make synth`, 15 flops clocked on every edge in standby |

The sizing comments beside the devices cite the tables in `tables/`, which `scripts/sizing_tables.py`
generates from ngspice sweeps of the kit's devices (`make tables`).

## Benches

`signoff run signoff/molinj.toml` runs the benches that the specification's rows read: the ring, bands,
loop, model and relock benches at every corner, the ringbuf bench's 20 mismatch samples at ss, the power bench
at tt, and the logic and flow benches once. The table bench, which the band-table row reads, stands in
`signoff/molinj_table.toml` and runs by hand (`make table`), so that row is open in every CI run. The rest bench, which holds the reference spur where the FTL comes to rest, stands in `signoff/molinj_rest.toml` with a row of its own (`ref_spur_at_rest`) and runs by hand (`make rest`), because its preset runs at a converged time step take about 35 CPU minutes each. `signoff run signoff/molinj_osc.toml` checks the drawn cells
(DRC in the kit's KLayout deck and Magic's full rules, LVS in netgen, extraction) and runs the osc bench
at every corner. The pulse gate, output buffer and counter benches print figures that no row judges, so
they are run by hand (`signoff sim`). The minutes are CPU minutes on this machine unless a row says
wall, with other simulations sharing it.

| bench | command | what it does | CPU minutes a run: ceiling, CI run |
|---|---|---|---|
| ring | `make ring CORNER=...` | the ring inside the static-code core (the divider and counter cut to the stages on their taps, the counter's `refs` flop kept) on its real loads, injection off, the pulse gate at rest, at band 0, fine 0 and band 15, fine 63 in one ngspice session; prints `band_min_mhz` and `band_max_mhz` | 2; 0.90, 1.05 and 0.88 at tt, ss and ff |
| bands | `make bands CORNER=...` | every band at fine codes 0 and 63 on the same deck in one session, each point on its earliest settled window after 4 or more skipped cycles, each as long as the point before needed; prints `band_overlap_pct` and the fine LSB at 400 and 750 MHz | 10; 7.91, 7.89 and 9.55 |
| ringbuf | `make ringbuf CORNER=ss_125C_1v71` | the ring on its loads with injection off, the samplers and the output buffer into the pad load, the divider and counter as the capacitors their taps draw, biased by the bias DAC at the codes that a count of r5 periods puts within 0.5 % of 750 MHz, `oe` high; one run a mismatch sample; prints `duty_pct` over the last 24 periods | 0.6 a sample, 20 samples; 10.34 for the 20 samples |
| loop | `make loop CORNER=... RATIO=...` | the blocks of its ratio measured once, the model's calibration of that ratio through `molinj_logic` from reset, then 20 reference cycles of the whole core on transistors with the tracking logic through d_cosim from those codes, a 100 ps step at cycle 5, judged on the last 10, and the model's run from the same fits and codes; prints the calibrated `band`, `word` and `trim` with their source, `phase_error_ps`, `settled_cycles`, `ref_spur_dbc`, `analog_power_mw`, `pre_step_drift_ps` and `model_error_pct` | 12; 13.68 and 13.44, 13.47 and 11.94, 18.96 and 18.59 at tt, ss and ff (N = 15 and 8) |
| model | `make model CORNER=...` | the block measurements for N = 8 and 15, the fits, the behavioural loop's locked run, 16 starts of `molinj_logic` from a settled lock judged against its own phase, and, at tt, the noise budget; prints `false_locks` with each residue, `start_lock_cycles` and, at tt, `jitter_rms_ps` with its terms | 10 (19 at tt); 22.62, 16.77 and 17.92 |
| relock | `make relock CORNER=...` | the block measurements for N = 8 and 15, the fits, then `molinj_logic` in the model from preloaded entries (the words and trims its wakes' loops tracked): two wakes a ratio from the `standby` pin after a parked interval with a refresh and +0.05 % and −0.05 % of drift, and the ratio steps 8 to 15 and 15 to 8 after no drift and +1 % and −1 %, on one deck of both ratios; prints `wake_lock_cycles` (the later of `lock` and the phase within 50 ps), `ratio_step_lock_us` (the worst 8 to 15 step) and each wake and step | 6; 15.32, 15.58 and 17.65 |
| power | `make power` | at tt: the core on transistors woken from the stored codes and measured over the 4 cycles from the first reference edge with `lock` high, and the synthesised logic as kit cells in transistor-level slices replayed from a gate-level run over those cycles; parked likewise, the logic over its timer's 16-cycle period, with one refresh's energy over its interval; prints `active_mw`, `standby_uw`, their parts and `active_lock_cycles` | 20; 19.11 (the logic's slices 13.57, the core 5.16) |
| logic | `make logic` | the self-checking logic bench in Icarus around a behavioural core whose ring reads tables made from the bands bench on the extracted core and whose injection reads c(δ) of words 8 and 15 at N = 8 and 15 from the injection bench on the drawn cells (`scripts/logic_model_table.py`), 22 named cases and the reset test; prints `failures`, `cases` and `reset_unknown_outputs` (no corners) | 2; about 2 (the calibration drift case 46.9 s) |
| flow | `make flow` | the kit's stock OpenROAD flow on `molinj_logic` (sky130hd, CORNERS = slow fast, a 5 % derate on cells and nets, 50 MHz on `refc`, two threads); prints `setup_slack_ns`, `hold_slack_ns`, `route_violations`, `derate_pct` and the worst path of each group from the flow's own reports (no corners) | 30; 28.9 (15.9 wall) |
| osc | `make osc CORNER=...` | the drawn configuration's bench: the extracted ring, array and pulse gate with injection off, biased by copies of the bias DAC's output diodes at its band 15, fine 63 currents at that corner; prints `ring_top_mhz` and the two currents | 1.88, 1.87 and 2.18 |
| pulsegate | `make pulsegate` (`signoff sim signoff/molinj.toml pulsegate` at each corner) | the core at N = 8 and 15 on the loop bench's calibrated codes with `go` low for two reference cycles, then the release; prints, each with `_n8` or `_n15`, `rest_edges`, `early_r5_edges`, `standby_uw`, the delays of `refs`, `refx`, `win` and the release, the enabled g's opening and closing against `refx` and the first r5 edge against `refs` and `refx`, in τ and ps | 3.0 to 3.8 a corner |
| outbuf | `signoff sim signoff/molinj.toml outbuf` | the output buffer at 750 MHz with `oe` swept over 16 phases of the output period, and a power-up run with the held enable forced high while `run` is low; prints `min_pulse_ps`, `runt_count`, `lag_skew_ps`, `duty_pct`, `rest_clear_ps`, `rest_clk_out_edges` and `rest_clk_out_mv` | 2.0 a corner |
| counter | `make counter CORNER=...` | the ring-cycle counter at N = 8 and 15 with one slipped window each way; prints `reads_exact`, `count_errors` and its power | 1.7 |

These are not run by the sign-off:

| bench | command | what it does | minutes |
|---|---|---|---|
| dither | `make dither` | the fine DAC with the stopped ring as load: a static sweep of every code, then the modulator's own sequences at words k + 0.71 and k + 1.71 around 15/16, 31/32 and 47/48, 60 cycles each; prints the largest excursion and the mean error in codes | 9.9, 10.9 and 9.0 CPU at tt, ss and ff |
| noise | `make noise` | the jitter budget at one corner, its plot in `build/sim/noise_CORNER` and a copy in `doc/phase_noise.png` (`NOISE_PLOT=` leaves it out) | 8.5 CPU at tt |
| powerup | `make powerup` | the bias DAC with the stopped ring as load, the supply ramped from 0 in 1 µs and in 100 µs at band 0, fine 0 and band 15, fine 63, at each corner; prints nref, pfine and the reference current against the operating point, the settle time and `powerup_landed` | 0.6 CPU a corner |
| injection | `make injection CORNER=...` | c(δ) of one injection at N = 8 and 15 with the array driven through the pulse gate's own window, at every INJ word (`INJECTION_WORDS=` picks some), each word's curve also less word 0's | 20.0 CPU at tt for words 0 and 8 on the drawn cells (development run on 62300ae), 10.98 for words 8 and 15 (on c6656bc, the logic bench's curves); about 155 for every word by estimate |
| events | `make events-presets RATIO=...`, `make wake-transistor`, `make ratio-step-transistor` | the core on transistors with the whole `molinj_logic` through d_cosim from a preloaded table (the codes of the loop bench's calibration in the model): a wake into N = 15 from the `standby` pin, and a ratio step from 8 to 15; prints the cycles from the pin to `lock` and to the phase within 50 ps of its settled value, or the microseconds of the step | 3.5 and 6.9 CPU for the presets at tt from the former search (the calibration's presets cost a block measurement, about 15); 43.0 for a wake of 90 cycles on the former wake sequence |
| table | `make table CORNER=...` (`signoff/molinj_table.toml`) | the block measurements for N = 8 and 15, static points of the transistor ring at every band and fine code the band search measures (fine 32 at the bands on both sides of each target, fine 0 and 63 at each band it can choose, the neighbours' ends for the band steps), which pin the ring law band by band, the model's calibration of all eight ratios through the sequencer, the table read back through the register port, and one transistor static point a ratio at its read-back codes; prints `band_table_errors`, each ratio's free-running frequency, codes, margin and the law's error there, and the calibration's time | 52.9 at tt and 56.9 at ff (development runs on e01e76d, before the Verilator route, ceiling 12): block measurements 10.8 and 13.0, the law's 19 and 16 static points 9.9 and 12.1, the calibration's 98.2 and 92.5 µs 29.3 and 27.2, the read-back points 2.9 and 4.7; the calibration took 17.1 through Verilator at tt on the ladder law; 50.0 at ss through Verilator (development run on 2ffb38a: 12.4, 10.8, 22.7 for 107.63 µs, 4.2) |
| rest | `make rest` (`signoff/molinj_rest.toml`, at tt) | the model's calibration of N = 15 for its band and trim, then preset words of the whole core on transistors, each 40 reference cycles at 260 steps an output period (5.13 ps) with the fine code from the modulator's own sequence for the word and the FTL open: a first pair 0.25 fine LSB apart around the word at which two static points at the same step put the ring at 750 MHz, then pairs aimed at early's balance from each run's r5 edge against `refs`, until early reads 0 at one word and 1 at the other within 0.25 LSB, or the words named in `REST_WORDS`; prints each run's early and lag readings, phase error, r5 against `refs`, the injection's advance a cycle (positive where the ring free-runs below 750 MHz), spur and settled cycles, and `ref_spur_dbc`, the worse spur of the pair; halving the step to 520 moved the phase by −2.8 and −2.7 ps and the spur by +0.37 and +0.36 dB at the two words of the run below (development runs) | 126.5 CPU at tt on b0c720d with `REST_WORDS` (the calibration about 8, the two preset runs 118.5, beside the CI run) |

## Running it

You need the SKY130 PDK in `$PDK_ROOT` (sky130A), ngspice 45, OpenVAF, Icarus Verilog, Yosys and the
`signoff` tool on your `PATH`, and Debian's Verilator in `/usr/bin/verilator` with g++ for the model's
co-simulation (`make cosim`, which the benches that run the model build first; `bash .ci/run` installs
both from Debian where they are missing). `signoff` is the project's sign-off: it runs the benches at every corner
and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`.

Set up the Python packages once:

```
python3 -m venv build/venv && build/venv/bin/pip install numpy scipy matplotlib pytest gdstk
```

Make runs every bench with `build/venv` first on its `PATH` when that folder exists, so the set-up
holds in a new shell. Run the main job, the locked transistor loop at the typical corner for 40
reference cycles with the step at cycle 20, which prints the bench's progress as it runs, then its
figures, draws its lock-transient plot in `build/plots/lock_transient_tt_25C_1v80_n15.png` whatever
the verdict, and exits with the run's status:

```
make loop-plot
```

The main job draws and extracts the layout first. In a fresh clone of a2acf3b with an empty HOME, the
README's set-up and `make loop-plot` ran 20.5 minutes (20.6 CPU minutes) and read, on the model's
calibrated codes (band 12, word 37.11, trim 31, the trim's top), +16.00 ps over cycles 30 to 40, 18
settled cycles, −38.60 dBc, a model difference of 9.29 % and 0.11 ps of drift before the step.

Run the tests:

```
make test
```

`bash .ci/run` does the set-up (with gdstk for the layout) and the tests, draws and extracts the layout
(`make extract`), runs `signoff run -j 8 signoff/molinj.toml` whole, the planted bias and logic faults
among it, then `signoff run -j 3 signoff/molinj_osc.toml` with its layout fault, and prints
`signoff/pending`. The drawn configuration runs after the main one, because a core ngspice session holds
about 1.1 GB and eight jobs already use most of the machine's 23 GB.

The fresh-clone run of `bash .ci/run` of eff7efa with an empty HOME took 79.8 minutes on this machine's
eight cores and 408.9 CPU minutes (user and system time of the run and every process it started), beside
two of the rest bench's 520-step runs, which shared the cores and their memory, and that of b0c720d 75.5
minutes and 374.5 CPU minutes beside two or three. The run of fa91006, whose benches and figures they
repeat, took 49.4 minutes and 297.7 CPU minutes alone, within the 60 minutes and the 300 CPU minutes (326.3 in the run of e7890ff, before the
model's logic ran through Verilator; 309.1 in the run of 9d4a11f, beside two table bench runs at ss). The
run of ee89a75, on the same benches and alone, took 64.9 minutes and 392.8 CPU minutes, past both, with
its loop bench at 17.84 CPU minutes at tt, N = 15 against 13.68 in the run of fa91006, and the run of
67b1f04, the same again, 57.5 minutes and 331.6 CPU minutes (14.66 for that loop run), and the run of
906023a, the same but for the logic bench's c(δ) table, 55.6 minutes and 333.5 CPU minutes alone. The
model and relock benches each measure the blocks of N = 8 and 15 at their corner, 12.0 to 14.4 CPU
minutes a run, because each bench run stands on its own measurements. Its longest runs were the model
bench at tt (22.6 CPU minutes), the flow (28.9 CPU minutes on two threads, 15.9 wall) and the loop bench
at ff, N = 15 (19.0); the bench table above gives each bench's CPU minutes from the run of fa91006
beside the ceiling the architecture sets for it.

Other targets: `make ring CORNER=ss_125C_1v71` runs one bench at one corner, `make cosim` (the model's
logic and the tracking loops as Verilator libraries for d_cosim, under `build/cosim`), `make bands`, `make loop RATIO=8`, `make
model`, `make powerup`, `make counter`, `make logic`, `make synth` (the logic to sky130hd cells with Yosys, failing on any
latch or warning), `make noise`, `make dither`, `make injection`, `make tables`, `make ringbuf`, `make power`, `make pulsegate` (the pulse gate bench at the three corners), `make rest` (the rest bench, `REST_JOBS` preset runs at once, 2 by default), `make flow`, `make layout` (the GDS of the drawn cells under `build/gds`), `make extract` (their extraction with parallel fingers merged, which the core's benches read), `make osc` and `make layout-plot`. `make rtl-test` runs the
logic's unit testbenches alone. `scripts/swap_study.py` runs the loop with behavioural stand-ins
(`tests/cases/standins`) in place of any set of blocks.

## Repository

| path | content |
|---|---|
| `spice/` | the analog blocks, one subcircuit a file, and the core above them |
| `rtl/` | the logic in SystemVerilog |
| `model/` | the ring's phase model in Verilog-A and the model's logic wrapper |
| `benches/` | the command benches that `signoff` runs and the development benches, with the co-simulation bridge in `benches/lib` |
| `molinj/` | ngspice helpers, the measurement code (phase error, settled cycles, reference spur, duty cycle), the tuning figures, the loop model and the noise budget |
| `scripts/` | sizing tables, the logic bench's model tables, plots, synthesis and studies |
| `tests/` | pytest tests, the logic bench and the logic's unit testbenches, the tables they read (`tests/cases`) and the planted faults (`tests/faults`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `layout/` | the gdstk script that draws the ring, the injection array and the pulse gate (`make layout`) |
| `flow/` | the stock OpenROAD flow's configuration, constraints and report hook for the logic (`make flow`) |
| `doc/` | the datasheet, the design review, the design failures and the plots |

The planted faults, each a patch that `signoff run` applies to a copy:
`tests/faults/biasdac_reference_length.patch` draws the bias reference's resistor at a tenth of its
length, which must fail the ring bench's `band_low` row; `tests/faults/logic_wrong_band.patch` makes the
band search keep the wrong bit, which must fail the logic bench; and, in the drawn configuration,
`tests/faults/injarray_group3_via.patch` leaves out the via that joins the array's largest group's
enable gates to their AND gate, which LVS must find. The ring's own schematic fault went, because the
benches now simulate the ring's extraction, which a patch of its schematic alone does not reach.
