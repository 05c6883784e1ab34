# molinj

molinj is an injection-locked clock multiplier for SKY130 at 1.8 V. Each tile of a many-core accelerator
takes the shared 50 MHz reference and multiplies it by N = 8 to 15, so its `clk_out` runs from 400 to
750 MHz. A five-stage current-starved inverter ring is pulled into phase once every reference cycle by
switched-delay injection: one stage has a parallel array of tristate inverters that conducts only while the
last ring tap equals the delayed reference, inside a short window. A slow digital frequency-tracking loop
(FTL) keeps the free-running ring just below N × 50 MHz, a second slow loop trims the reference delay so
that `clk_out` lines up with the `ref` pin, and a sequencer calibrates each ratio's band, fine word and
trim, keeps them in a table, and runs standby, wake and ratio changes.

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

Every figure below comes from the schematic (kit devices with junction areas and estimated wire loads
between blocks) or from the model fitted to it; nothing has been extracted from a layout yet. Unless a
row says otherwise, the figures are from the fresh-clone `bash .ci/run` of commit 2c24249 (`signoff run
-j 13 signoff/molinj.toml`), whose whole table is in `build/signoff/molinj/spec/table.md` after such a
run. The head differs from 2c24249 in documents, in the reasons in `signoff/pending` and in a
refactor of `molinj/model.py` and `benches/loop.py` after which a model deck built from the same
blocks is the same text.

| row | limit | tt_25C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | source |
|---|---|---|---|---|---|
| band_low, band 0 at fine 0 | at most 390 MHz | 268.6 MHz | 315.5 MHz | 245.0 MHz | schematic, ring bench |
| band_high, band 15 at fine 63 | at least 770 MHz | 1581.3 MHz | 1236.8 MHz | 2042.6 MHz | schematic, ring bench (the 1.3 GHz budgeted at ss for extraction is not met, `ring_top_ss`) |
| band_overlap | at least 10 % | 16.31 % | 16.72 % | 16.51 % | schematic, ring bench |
| lock_typical, settled cycles at tt, N = 15 | at least 10 cycles | 14 cycles | | | schematic, loop bench |
| phase_error, N = 15 | ±70 ps | −36.6 ps | +23.3 ps | +6.1 ps | schematic, loop bench |
| phase_error, N = 8 | ±70 ps | −191.4 ps, missed | −45.8 ps | +136.8 ps, missed | schematic, loop bench (`n8_major_carry`) |
| lock_corners, N = 15 and 8 | at least 10 cycles | 14 and 17 cycles | 14 and 12 cycles | 7 and 0 cycles, missed | schematic, loop bench |
| ref_spur, N = 15 | at most −35 dBc | −34.2 dBc, missed | −35.5 dBc | −28.4 dBc | schematic, loop bench (the row is judged at tt) |
| model_agreement, N = 15 and 8 | at most 20 % | 15.1 % and 126.2 % | 9.2 % and 48.9 % | 50.6 % and 91.9 % | the loop bench's transistor run against the model from the same codes, alignment frozen in both |
| analog supply power, N = 15 and 8 | | 1.68 mW, 0.94 mW | 1.61 mW, 0.88 mW | 1.78 mW, 1.04 mW | schematic, loop bench (core without the logic) |
| false_lock, 16 starts at N = 8 and 15 | 0 starts | 0 | 0 | 0 | model bench |
| wake_lock, slowest of the starts | at most 8 cycles | 32 cycles, missed | 27 cycles, missed | 48 cycles, missed | model bench: the slowest of 16 starts over an output period; a wake from the product's own restart phase, also after a ±0.05 % drift, settled in 1 cycle at N = 15 and 3 to 4 at N = 8 in the development runs on the former mirror chain |
| jitter, 10 kHz to 25 MHz at 750 MHz | at most 8 ps | 30.9 ps, missed | | | model bench's noise budget, an estimate; 30.3 ps of it from the bias DAC (`bias_noise`), 79.5 ps in all with the former mirror chain |
| logic_bench, logic_cases, logic_reset | 0 failures, 8 cases or more, 0 unknown outputs | 0, 15, 0 | | | RTL, logic bench (Icarus, no corners) |

The ratio step, the band table's check, the power rows, the duty cycle and the logic's flow are not
built yet, and are listed in `signoff/pending`.

The loop bench finds its codes on its own deck at each corner and ratio (scouted points, then a
bracket of static points, then the fractional word between the bracket's codes); the model's
calibration does not drive it yet. The blocks without rows:

| figure | value | source and run |
|---|---|---|
| fine DAC error under dither, tt, at 15/16, 31/32 and 55/56 | band 9: +0.154, +0.140 and +0.108 codes; band 3: +0.160, −0.017 and +0.123 codes | schematic, `make dither` on the present mirror chain at band 9, and `make dither DITHER_BAND=3` on the former one, 80 cycles averaged over the last 40 (with a switch a finger, band 9 read +2.5, +6.4 and +1.0 on the former 40-cycle window) |
| pulse gate, tt, at band 9, fine 49: edges with `go` low, standby power, `refs` after `ref` | 0, 6.8 µW, 2.52 ns | schematic, `signoff sim signoff/molinj.toml pulsegate --corner tt_25C_1v80` on the former mirror chain |
| output buffer at tt, ss and ff: shortest `clk_out` pulse over 16 `oe` phases, runts, `clk_lag` skew, duty | 666.6, 653.6 and 654.5 ps, 0 runts, 0.25, 0.31 and 0.17 ps, 50.0, 49.0 and 50.9 % | schematic, `signoff sim ... outbuf` at each corner on this revision |
| output buffer at power-up, tt, ss and ff: the held enable forced high with `run` low, then `clk_out`'s fall, its edges and its highest level until `run` rises | falls after 330.7, 456.8 and 241.2 ps, then 0 edges and at most 0.2 mV | schematic, `signoff sim ... outbuf` at each corner on this revision |
| counter, tt: reads of exactly N at N = 8 and 15, count errors | all exact, 0 | schematic, `signoff sim ... counter --corner tt_25C_1v80` on this revision |

Rows of the specification that are not met or not built yet are listed, each with its reason, in
`signoff/pending`, which CI prints. The design failures met so far, with their causes and fixes, are in
`doc/failures.rst`, and the review of the plan is in `doc/design_review.rst`.

The plots: the tuning curves are the ring bench's at tt and ss on the geometric band ladder
(schematic, the bias DAC's development runs in one ngspice session); the lock transient at N = 15 is the
first loop's 40-cycle loop bench run at tt on an earlier bias DAC (schematic), not yet redrawn; the lock
transient at N = 8 is a development run of the loop bench at tt on the former mirror chain, the
transistors beside the model from the same codes, the step at cycle 8; the phase noise by source is the
noise budget's estimate at tt on the present mirror chain (`make noise`).

![Tuning curves](doc/tuning_curves.png)

![Lock transient](doc/lock_transient.png)

![Lock transient at N = 8](doc/lock_transient_n8.png)

![Phase noise by source](doc/phase_noise.png)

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
  s, r and Δ are fitted to c(δ), the injection bench's advance of one edge against its offset δ, the
  slope's foot weighing three times. While `run` is low the phase is held at its rest angle. The phase is carried as the point (cos θ, sin θ), so every
  state stays bounded over thousands of cycles.
- Start: the chain rests while `go` is low, go is taken on the chain's falling edge, and the next
  rising edge sets `run`, as in the pulse gate. The first edge is placed so that the model's edge
  meets the core's at the first reference edge after the release, which folds the ring's slow cycles
  after its start into one delay.
- Pulse gate, samplers, buffer and divider: XSPICE digital delays, each set from the core's static
  points (refs, refx, the window, the trim step, the release, the buffer's delay).
- Logic: the tracking RTL (`rtl/molinj_track.sv`) through d_cosim.

The model bench runs, for N = 8 and 15, a locked run from its codes with the loop bench's start error
and step, 16 starts spread over one output period (`false_locks`, a start that has not settled after
40 cycles runs again for 80), and two wakes on the stored codes after the ring has drifted ±0.05 %
while parked. `wake_lock_cycles` is the largest number of reference cycles, over all of these
starts, before the phase stays within 50 ps of its settled value. At tt it also runs the noise budget.

The noise budget (`molinj/noise.py`, `make noise`) is an estimate: the ring's impulse sensitivity from
small charge kicks, device noise from `.noise` at the cycle's bias points, the injection's per-cycle
transfer and the ΔΣ quantization through the fine pole, integrated from 10 kHz to 25 MHz at 750 MHz.

The loop bench compares the model with the transistors. After its transistor run it measures the
blocks the model needs at its own band and fine code (one static point for the delays, the samplers,
the fine pole and c(δ)), takes the frequency and fine step from its own bracket of static points, and
runs the model from the same band, fine word and trim, with the same start error and step. In both
runs the alignment is frozen half a reference cycle before the step and the FTL stays in tracking
gear. `model_error_pct` is the largest difference of the two phase responses over the 15 cycles after
the step, each taken from its own phase in the cycle before it, as a share of the 100 ps step.

## Blocks

| block | file | content |
|---|---|---|
| ring | `spice/ring.spice` | five starved stages, stage 1 a NAND with `run` |
| injarray | `spice/injarray.spice` | 15 XNOR-enabled tristate stacks from r5 to r1 in groups of 1, 2, 4 and 8 |
| pulsegate | `spice/pulsegate.spice` | reference receiver, τ-scaled chain with 5-bit trim, taps for `refs`, `refx`, `win` and the `run` release; `go` low rests the chain |
| sampler | `spice/sampler.spice` | early sampler (r5 at `refs`) and lag sampler (`clk_lag` through a receiver replica at `refb`) |
| biasdac | `spice/biasdac.spice` | PTAT reference, band ladder of products of the band bits, fine DAC whose unit is a share of the band current, filters with `fast` bypass, standby scaling |
| divider | `spice/divider.spice` | three ÷2/3 cells, the first in TSPC logic |
| outbuf | `spice/outbuf.spice` | output buffer with `oe` retimed by a flop clocked from r5 and cleared while `run` is low, and the ungated copy `clk_lag` |
| counter | `spice/counter.spice` | five-bit Gray counter of ring cycles on r4, cleared once a reference cycle |
| core | `spice/molinj_core.spice` | the analog level above the blocks, with the wire loads between them |
| logic | `rtl/*.sv` | `molinj_logic`: sequencer, frequency count, band search and table, FTL with its gear and ΔΣ, alignment with its gear, lock detector, standby, registers |

The sizing comments beside the devices cite the tables in `tables/`, which `scripts/sizing_tables.py`
generates from ngspice sweeps of the kit's devices (`make tables`).

## Benches

`signoff run` runs only the benches that the specification's rows read: the ring, model and loop
benches at every corner and the logic bench once. The pulse gate, output buffer and counter benches
print figures that no row judges, so they are run by hand (`signoff sim`), and their figures below come
from such runs. The minutes are wall or CPU minutes on this machine, as each row says, with other
simulations sharing it.

| bench | command | what it does | minutes |
|---|---|---|---|
| ring | `make ring CORNER=...` | the ring inside the core on its real loads (injection off, the pulse gate at rest), every band at fine codes 0 and 63, in three ngspice sessions, each point on its earliest settled window; prints `band_min_mhz`, `band_max_mhz`, `band_overlap_pct` and the fine LSB at 400 and 750 MHz | 39, 40 and 56 wall at tt, ss and ff in the CI run of 2c24249; 33.5 CPU at tt in one session in a development run; at ff a point takes about twice as long (40 s of operating point) |
| pulsegate | `signoff sim signoff/molinj.toml pulsegate` | the core with `go` low for two reference cycles, then the release; prints `rest_edges`, `early_r5_edges`, `standby_uw` and the delays of `refs`, `refx`, `win` and the release | 4.5 |
| outbuf | `signoff sim signoff/molinj.toml outbuf` | the output buffer at 750 MHz with `oe` swept over 16 phases of the output period, and a power-up run with the held enable forced high while `run` is low; prints `min_pulse_ps`, `runt_count`, `lag_skew_ps`, `duty_pct`, `rest_clear_ps`, `rest_clk_out_edges` and `rest_clk_out_mv` | 2.0 CPU at each corner |
| counter | `make counter CORNER=...` | the ring-cycle counter at N = 8 and 15 with one slipped window each way; prints `reads_exact`, `count_errors` and its power | 1.7 |
| logic | `make logic` | the self-checking logic bench in Icarus around a behavioural core, 15 named cases and the reset test; prints `failures`, `cases` and `reset_unknown_outputs` (no corners) | 1.3 |
| loop | `make loop CORNER=... RATIO=...` | the whole core on transistors with the tracking logic through d_cosim: presets from short scouted points, a bracket of static points on the same deck and the fractional word between them, then 25 reference cycles with a 100 ps reference step at cycle 8, the alignment frozen half a cycle before it, judged on the last 10; then the model at the same codes, with the same start and step, and the comparison; prints `phase_error_ps`, `settled_cycles`, `ref_spur_dbc`, `analog_power_mw`, `model_error_pct`, the presets and `clk_out_edges_before_release` | 50 to 67 wall in the CI run of 2c24249 (ff the longest), the model's part about 7 CPU minutes of each; 25 (N = 8) and 35 (N = 15) wall at tt in development runs |
| model | `make model CORNER=...` | the block measurements on transistors for N = 8 and 15, the fits and the behavioural loop: the locked run, 16 starts over one output period and two wakes after a drift, and, at tt, the noise budget; prints `false_locks`, `wake_lock_cycles` and, at tt, `jitter_rms_ps` | 55 to 68 wall in the CI run of 2c24249; 46.4, 32.2 and 41.8 CPU at tt, ss and ff (21.6, 22.9 and 30.6 of block measurements; at tt the noise budget took about 13) |

These are not run by the sign-off:

| bench | command | what it does | minutes |
|---|---|---|---|
| dither | `make dither` | the fine DAC with the ring in the core as load, codes alternating every reference cycle for 80 cycles at 15/16, 31/32 and 55/56 | 16 to 17 CPU at bands 3 and 9 in development runs, with six other simulations running |
| noise | `make noise` | the jitter budget at one corner and `doc/phase_noise.png` | 12.9 to 13.6 wall at tt, beside one or two other runs |
| injection | `make injection CORNER=...` | c(δ) of one injection at N = 8 and 15, default word and word 15 | not timed in this revision |

## Running it

You need the SKY130 PDK in `$PDK_ROOT` (sky130A), ngspice 45, OpenVAF, Icarus Verilog, Yosys and the
`signoff` tool on your `PATH`. `signoff` is the project's sign-off: it runs the benches at every corner
and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`.

Set up the Python packages once:

```
python3 -m venv build/venv && build/venv/bin/pip install numpy scipy matplotlib pytest && export PATH=$PWD/build/venv/bin:$PATH
```

Run the main job, the locked transistor loop at the typical corner, 40 reference cycles with its
lock-transient plot (`doc/lock_transient.png` is made this way):

```
make loop-plot
```

Run the tests:

```
make test
```

`bash .ci/run` does both set-up and tests, then runs `signoff run -j 13 signoff/molinj.toml` whole
(thirteen jobs, so that every loop, model and ring run and the logic bench start at once) and prints
`signoff/pending`. The planted ring fault
runs only with `signoff run --release` (`fault_ring_release` in `signoff/pending`).

A fresh-clone run of `bash .ci/run` with an empty HOME took 77 minutes for commit 2c24249 on this
machine's eight cores: a minute of tests, then 68.7 minutes of rows and 79 s of faults, with the loop
runs taking 50 to 67 minutes of wall time, the model runs 55 to 68 and the ring runs 39 to 56 beside
each other. That is over the 75 minutes budgeted (`ci_time`). The ring fault, whose rerun of the ring
bench at every corner would add about 100 CPU minutes, runs only with `signoff run --release`
(`fault_ring_release` in `signoff/pending`).

Other targets: `make ring CORNER=ss_125C_1v71` runs one bench at one corner, `make loop RATIO=8`, `make
model`, `make counter`, `make logic`, `make synth` (the logic to sky130hd cells with Yosys, failing on any
latch or warning), `make noise`, `make dither`, `make injection` and `make tables`. `make rtl-test` runs the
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
| `doc/` | the design review, the design failures and the plots |

The planted faults, each a patch that `signoff run` applies to a copy: `tests/faults/ring_switch_length.patch`
draws stage 5's pull-down switch at ten times its length, which must fail the ring bench's `band_high`
row; `tests/faults/logic_wrong_band.patch` makes the band search keep the wrong bit, which must fail the
logic bench.
