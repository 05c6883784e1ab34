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

@FILL_RESULTS@

Rows of the specification that are not met or not built yet are listed, each with its reason, in
`signoff/pending`, which CI prints. The design failures met so far, with their causes and fixes, are in
`doc/failures.rst`, and the review of the plan is in `doc/design_review.rst`.

![Tuning curves](doc/tuning_curves.png)

![Lock transient](doc/lock_transient.png)

![Phase noise by source](doc/phase_noise.png)

## The loop model

The model bench (`benches/loop.py model`) measures the blocks on transistors at its corner and fits a
behavioural loop to them; `molinj/model.py` holds the fits and writes the deck, and
`model/oscillator.va` is the ring, compiled by OpenVAF (`make osdi`) and loaded by ngspice as OSDI.

- Ring frequency: f = f_c · exp(g_b (b̃ − b_c) + g_f (f̃ − f_c)), with the band and fine codes b̃ and f̃
  filtered by first-order poles τ_band and τ_fine, both bypassed by `fast` (τ_fast). f_c, g_b and g_f
  come from static points of the whole core at that corner.
- Phase: dθ/dt = 2π f + K · w(t) · exp(−[κ (1 − cos(θ − θ_c))]^s), the extended-Adler injection term,
  where w(t) is the pulse gate's window. K, θ_c, κ and the shape exponent s are fitted to c(δ), the
  injection bench's advance of one edge against its offset δ, from the slope's foot on. While `run` is
  low the phase is held at its rest angle. The phase is carried as the point (cos θ, sin θ), so every
  state stays bounded over thousands of cycles.
- Pulse gate, samplers, buffer and divider: XSPICE digital delays, each set from the core's static
  points (refs, refx, the window, the trim step, the release and the first edge, the buffer's delay).
- Logic: the tracking RTL (`rtl/molinj_track.sv`) through d_cosim.

The noise budget (`molinj/noise.py`, `make noise`) is an estimate: the ring's impulse sensitivity from
small charge kicks, device noise from `.noise` at the cycle's bias points, the injection's per-cycle
transfer and the ΔΣ quantization through the fine pole, integrated from 10 kHz to 25 MHz at 750 MHz.

## Blocks

| block | file | content |
|---|---|---|
| ring | `spice/ring.spice` | five starved stages, stage 1 a NAND with `run` |
| injarray | `spice/injarray.spice` | 15 XNOR-enabled tristate stacks from r5 to r1 in groups of 1, 2, 4 and 8 |
| pulsegate | `spice/pulsegate.spice` | reference receiver, τ-scaled chain with 5-bit trim, taps for `refs`, `refx`, `win` and the `run` release; `go` low rests the chain |
| sampler | `spice/sampler.spice` | early sampler (r5 at `refs`) and lag sampler (`clk_lag` through a receiver replica at `refb`) |
| biasdac | `spice/biasdac.spice` | PTAT reference, band ladder of products of the band bits, fine DAC whose unit is a share of the band current, filters with `fast` bypass, standby scaling |
| divider | `spice/divider.spice` | three ÷2/3 cells, the first in TSPC logic |
| outbuf | `spice/outbuf.spice` | output buffer with `oe` retimed by a flop clocked from r5, and the ungated copy `clk_lag` |
| counter | `spice/counter.spice` | five-bit Gray counter of ring cycles on r4, cleared once a reference cycle |
| core | `spice/molinj_core.spice` | the analog level above the blocks, with the wire loads between them |
| logic | `rtl/*.sv` | `molinj_logic`: sequencer, frequency count, band search and table, FTL with its gear and ΔΣ, alignment with its gear, lock detector, standby, registers |

The sizing comments beside the devices cite the tables in `tables/`, which `scripts/sizing_tables.py`
generates from ngspice sweeps of the kit's devices (`make tables`).

## Benches

`signoff` runs the first seven at every corner (the logic bench once). The minutes are CPU minutes of one
run at tt alone on this machine, unless another corner is named.

@FILL_BENCHES@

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

`bash .ci/run` does both set-up and tests, then runs `signoff run signoff/molinj.toml` whole and prints
`signoff/pending`.

@FILL_CI@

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
