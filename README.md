# molinj

molinj is an injection-locked clock multiplier for SKY130 at 1.8 V. Each tile of a many-core accelerator
takes the shared 50 MHz reference and multiplies it by N = 8 to 15, so its `clk_out` runs from 400 to
750 MHz. A five-stage current-starved inverter ring is pulled into phase once every reference cycle by
switched-delay injection: one stage has a parallel array of tristate inverters that conducts only while the
last ring tap equals the delayed reference, inside a short window. A slow digital frequency-tracking loop
keeps the free-running ring just below N × 50 MHz, and a second slow loop trims the reference delay so that
`clk_out` lines up with the `ref` pin.

## Block diagram

```
 ref ─► pulsegate: receiver, τ-scaled chain, trim dly ── win·str, refx ─► injarray ══ r5→r1 ══╗
          │ refs         │ refb          │ run                  ▲ str[3:0]                  ║
          ▼              ▼               ▼                      │                    ┌──────╨──────┐
   early sampler    lag sampler ◄─ receiver replica ◄─ clk_out ◄┼─── outbuf (oe) ◄───┤ ring r1..r5 │
          │ early        │ lag                                  │                    └──────▲──────┘
          ▼              ▼                                      │                    pbias, nbias
   tracking logic: FTL + ΔΣ ─► fine[5:0] ─► biasdac ◄─ band[3:0], fast, low            │
                   alignment ─► dly[4:0] ─► pulsegate          └──────────────────────┘
                                                      divider (÷N, TSPC first cell) ◄─ r3 ─► fdiv
```

## Results

Every figure below comes from the schematic (kit devices with junction areas and estimated wire loads);
nothing has been extracted from a layout yet, and the loop model does not exist yet. The run column names
the bench and corner that produced each figure. The full table of the last sign-off run is in
`build/signoff/molinj/spec/table.md` after `signoff run signoff/molinj.toml`.

| row | limit | tt_25C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | source and run |
|---|---|---|---|---|---|
| band_low, band 0 at fine 0 | at most 390 MHz | 284.5 MHz | 326.9 MHz | 269.5 MHz | schematic, ring bench (`make ring CORNER=...`) |
| band_high, band 15 at fine 63 | at least 770 MHz | 1332.6 MHz | 1080.1 MHz | 1671.5 MHz | schematic, ring bench |
| band_overlap | at least 10 % | 24.9 % | 24.7 % | 24.9 % | schematic, ring bench |
| lock_typical, N = 15 | at least 10 cycles | 15 cycles, met | | | schematic, loop bench (`make loop`), tt, N = 15 |
| phase_error, N = 15 | ±70 ps | −83.1 ps, missed | | | schematic, loop bench, tt, N = 15 |
| ref_spur, N = 15 | at most −35 dBc | −33.2 dBc, missed | | | schematic, loop bench, tt, N = 15 |
| analog supply power, N = 15 | | 1.04 mW | | | schematic, loop bench, tt, N = 15 (core without the logic) |
| phase_error and settled cycles, N = 8 | ±70 ps, 10 cycles | −432.9 ps, 0 cycles | no preset | −211.0 ps, 3 cycles | schematic, loop bench, N = 8 |
| phase_error and settled cycles, N = 15 at ss and ff | ±70 ps, 10 cycles | | −25.7 ps, 12 cycles | −122.0 ps, 14 cycles | schematic, loop bench in the fresh-clone `bash .ci/run` |

In the tt, N = 15 run the loop bench chose band 3 and fine code 57 (749.13 MHz free-running, 0.116 % below
750 MHz, a correction of 23 ps a reference cycle) and trim 7, with a fine LSB of 0.162 %. The ring held
exactly 15 output cycles in every reference cycle after the second, took the 100 ps reference step at cycle
20 back within about 10 cycles, and stayed within ±6 ps of its mean over cycles 30 to 39 while the
alignment loop walked the trim from 7 to 11. At N = 8 the same run held 8 edges a cycle but slipped once
at cycle 29, and at ss the full core's lowest code runs at 430 MHz, so N = 8 has no preset there.

The ring bench loads r5, r1 and r3 with estimated capacitors (60, 18 and 5 fF) in place of the blocks that
follow the ring, which are heavier than the real blocks: at the same codes the full core in the loop bench
runs about 26 % faster (band 3, fine 63: 757 MHz against 600 MHz at tt). The band_low figures above hold
for the ring bench only; `signoff/pending` lists the core's 430 MHz floor at ss.

Rows of the specification that are not met or not built yet are listed, each with its reason, in
`signoff/pending`, which CI prints. The design failures met so far, with their causes and fixes, are in
`doc/failures.rst`, and the review of the plan is in `doc/design_review.rst`.

![Tuning curves](doc/tuning_curves.png)

![Lock transient](doc/lock_transient.png)

## Blocks

| block | file | content |
|---|---|---|
| ring | `spice/ring.spice` | five starved stages, stage 1 a NAND with `run` |
| injarray | `spice/injarray.spice` | 15 XNOR-enabled tristate stacks from r5 to r1 in groups of 1, 2, 4 and 8 |
| pulsegate | `spice/pulsegate.spice` | reference receiver, τ-scaled chain with 5-bit trim, taps for `refs`, `refx`, `win` and the `run` release |
| sampler | `spice/sampler.spice` | early sampler (r5 at `refs`) and lag sampler (`clk_out` through a receiver replica at `refb`) |
| biasdac | `spice/biasdac.spice` | PTAT reference over a kit resistor, 4-bit band DAC, 6-bit fine DAC with steered, cascoded atoms, filters with `fast` bypass, standby scaling |
| divider | `spice/divider.spice` | three ÷2/3 cells, the first in TSPC logic |
| outbuf | `spice/outbuf.spice` | output buffer with `oe` |
| core | `spice/molinj_core.spice` | the analog level above the blocks, with the wire loads between them |
| logic | `rtl/*.sv` | FTL integrator, second-order ΔΣ into `fine`, alignment integrator into `dly` |

The sizing comments beside the devices cite the tables in `tables/`, which `scripts/sizing_tables.py`
generates from ngspice sweeps of the kit's devices (`make tables`).

## Benches

| bench | command | what it does |
|---|---|---|
| ring | `make ring CORNER=...` | free-running ring and bias DAC over every band at fine codes 0 and 63; prints `band_min_mhz`, `band_max_mhz`, `band_overlap_pct` |
| injection | `make injection CORNER=...` | c(δ) of one injection at N = 8 and 15, default word and word 15; prints the slope, foot, plateau, c at the early sampler's instant and the largest advance of a falling r5 edge |
| loop | `make loop CORNER=... RATIO=...` | the whole core on transistors with the logic through d_cosim; finds its presets from static codes on the same deck, starts with a phase error, takes a 100 ps reference step at cycle 20 and runs 40 cycles |

The loop bench prints `phase_error_ps`, `settled_cycles`, `ref_spur_dbc` and `analog_power_mw`, and
also its presets (`preset_band`, `preset_word`, `preset_dly`, `preset_detuning_pct`,
`preset_correction_ps`, `fine_lsb_pct`). `model_error_pct` waits for the loop model. The static preset
points run in one ngspice session, each from its own operating point, and each frequency is taken over one
whole reference cycle. The presets are the whole fine code just below a free-running frequency 0.1τ a
reference cycle below N × 50 MHz, so that the edge locks on the slope of c(δ) rather than at its foot; a
whole code keeps the modulator from dithering at the start, because the fine DAC's switching error under
dither is still larger than that correction (`doc/failures.rst`). The trim is chosen so that an edge
locked at the early sampler's instant leaves `clk_out` on the `ref` pin. Before the run, one reference
pulse resets the logic, which the bridge holds at its reset codes until then, and the fine filter and the
fine DAC's diode start at the preset code's voltages.

## Running it

You need the SKY130 PDK in `$PDK_ROOT` (sky130A), ngspice 45, Icarus Verilog, Yosys and the `signoff` tool
on your `PATH`. `signoff` is the project's sign-off: it runs the benches at every corner and holds each
figure to the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the list in `signoff/pending`.

Set up the Python packages once:

```
python3 -m venv build/venv && build/venv/bin/pip install numpy scipy matplotlib pytest && export PATH=$PWD/build/venv/bin:$PATH
```

Run the main job, the locked transistor loop at the typical corner with its lock-transient plot:

```
make loop-plot
```

Run the tests:

```
make test
```

`bash .ci/run` does both set-up and tests, then runs `signoff run signoff/molinj.toml` whole and prints
`signoff/pending`. In a fresh clone on this machine's eight cores it took 101 minutes: 92 minutes for the
rows (six loop bench runs, three corners at N = 8 and 15, in parallel, the longest at ff, N = 15) and
6 minutes for the planted fault. That is close to CI's 120-minute limit, and on two cores it would not
fit.

Other targets: `make tables` regenerates the sizing tables, `make ring CORNER=ss_125C_1v71` runs one bench at
one corner, `make injection` runs the injection bench, and `make rtl-test` runs the logic's testbenches
alone. `scripts/swap_study.py` runs the loop with behavioural stand-ins (`tests/cases/standins`) in place
of any set of blocks.

## Repository

| path | content |
|---|---|
| `spice/` | the analog blocks, one subcircuit a file, and the core above them |
| `rtl/` | the tracking logic in SystemVerilog |
| `benches/` | the command benches that `signoff` runs, and the co-simulation bridge in `benches/lib` |
| `molinj/` | ngspice helpers and the measurement code (phase error, settled cycles, reference spur, duty cycle) |
| `scripts/` | sizing tables, plots and the stand-in study |
| `tests/` | pytest tests of the measurement code, the logic's Icarus testbenches, stand-ins and the planted ring fault |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review, the design failures and the plots |

The planted fault `tests/faults/ring_switch_length.patch` draws stage 5's pull-down switch at ten times its
length; `signoff run` applies it to a copy and checks that the ring bench's `band_high` row then fails.
