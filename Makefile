# molinj build and checks

# the set-up's Python packages, when build/venv holds them, for every bench that signoff starts
ifneq ($(wildcard build/venv/bin/python),)
export PATH := $(abspath build/venv/bin):$(PATH)
endif
PYTHON ?= python3
CORNER ?= tt_25C_1v80
CONFIG := signoff/molinj.toml

.PHONY: all tables test rtl-test osdi cosim ring bands counter ringbuf loop injection dither noise powerup pulsegate power logic-spice model relock table rest loop-plot logic synth flow signoff pending clean

all: test

# sizing tables from ngspice sweeps
tables:
	$(PYTHON) scripts/sizing_tables.py --corner $(CORNER) --out tables

# unit tests of the measurement code and the logic
test:
	$(PYTHON) -m pytest -q tests

rtl-test:
	bash tests/rtl/run.sh

# oscillator model for the behavioural loop
osdi: build/model/oscillator.osdi

build/model/oscillator.osdi: model/oscillator.va
	mkdir -p build/model
	openvaf $< -o $@

# the loop model's logic and the tracking loops as Verilator libraries for d_cosim, the model's
# logic once for each refresh interval the model runs
# Built with Verilator 5.032 (the Debian package, named by path because PATH may hold another first)
# and g++ 12: verilator --cc --exe --build --timing --x-assign 0 --x-initial 0, -O2 -fPIC, linked -shared.
VERILATOR ?= /usr/bin/verilator
NGSPICE_SHIM ?= /usr/local/share/ngspice/scripts/src
COSIM_REFRESH := 20 1000
COSIM_DIR ?= build/cosim
COSIM_FLAGS = --cc --exe --build -j 1 --timing --x-assign 0 --x-initial 0 -Wno-fatal -Wno-lint -Wno-style \
	--prefix Vcosim --Mdir $(basename $@) -o $(notdir $@) -LDFLAGS -shared
LOGIC_COSIM_SOURCES := model/model_cosim.sv model/model_logic.sv $(filter-out rtl/molinj_track.sv,$(wildcard rtl/*.sv)) \
	model/cosim_shim.cpp
TRACK_COSIM_SOURCES := model/track_cosim.sv rtl/ftl.sv rtl/dsm.sv rtl/align.sv rtl/molinj_track.sv model/cosim_shim.cpp

# one library from its top, sources, input and output pin counts and further flags, with a list of
# the sources' digests that the benches check it by
define cosim_library
	rm -rf $(basename $@)
	mkdir -p $(COSIM_DIR)
	$(VERILATOR) $(COSIM_FLAGS) --top-module $(1) -CFLAGS "-fPIC -O2 -I$(NGSPICE_SHIM) -DCOSIM_INPUTS=$(3) -DCOSIM_OUTPUTS=$(4)" \
		$(5) $(2) > $(basename $@).log
	cp $(basename $@)/$(notdir $@) $@
	sha256sum $(2) > $(basename $@).sources
endef

cosim: $(COSIM_REFRESH:%=$(COSIM_DIR)/model_logic_r%.so) $(COSIM_DIR)/track_logic.so

# The wrapper's ring-cycle counter sets its window flag on refs and clears it on r5, which Verilator
# reports as MULTIDRIVEN.
$(COSIM_DIR)/model_logic_r%.so: $(LOGIC_COSIM_SOURCES) Makefile
	$(call cosim_library,model_cosim,$(LOGIC_COSIM_SOURCES),25,36,-Wno-MULTIDRIVEN +define+MODEL_REFRESH_CYCLES=$*)

$(COSIM_DIR)/track_logic.so: $(TRACK_COSIM_SOURCES) Makefile
	$(call cosim_library,track_cosim,$(TRACK_COSIM_SOURCES),6,11)

RATIO ?= 15

LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# logic bench around the core model in Icarus
logic:
	$(PYTHON) benches/logic.py

# logic synthesis to sky130hd at tt, failing on any latch or warning
# abc needs a writable TMPDIR.
synth:
	mkdir -p build/synth
	cp $(LIBERTY) build/synth/cells.lib
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -e '.*' -s scripts/synth_logic.ys
	@if grep -E -i "^warning|[0-9]+ warnings" build/synth/yosys.log | grep -v " 0 warnings"; then echo "synth: warnings in build/synth/yosys.log"; exit 1; fi
	@grep -E "Chip area|cells$$" build/synth/stat.txt | head -3

# logic through the kit's stock OpenROAD flow, work folder in build/flow
flow:
	bash flow/run.sh
	$(PYTHON) benches/flow.py --read build/flow

# one bench at one corner
ring: extract
	signoff sim $(CONFIG) ring --corner $(CORNER) --out build/sim/ring_$(CORNER)

bands: extract
	signoff sim $(CONFIG) bands --corner $(CORNER) --out build/sim/bands_$(CORNER)

counter: extract
	signoff sim $(CONFIG) counter --corner $(CORNER) --out build/sim/counter_$(CORNER)

# ring and output buffer duty cycle, mismatch samples two at a time
RINGBUF_SAMPLES ?= 20
RINGBUF_JOBS ?= 2
ringbuf: extract
	signoff sim $(CONFIG) ringbuf --corner $(CORNER) --samples $(RINGBUF_SAMPLES) -j $(RINGBUF_JOBS) --out build/sim/ringbuf_$(CORNER)

# c(delta) through the pulse gate's window over every word of the INJ register, on the drawn cells
INJECTION_RATIOS ?= 15,8
INJECTION_WORDS ?= 0-15
INJECTION_NETLISTS ?= $(LAYOUT_CELLS:%=build/extracted/%.merged.spice)

injection: extract
	mkdir -p build
	$(PYTHON) -c "import sys; sys.path.insert(0, 'scripts'); from pathlib import Path; import os; from sizing_tables import write_header; write_header('$(CORNER)', Path(os.environ.get('PDK_ROOT', '/opt/pdk')), Path('build'))"
	$(PYTHON) benches/injection.py --corner $(CORNER) $(INJECTION_NETLISTS:%=--netlist %) --work build/sim/injection_$(CORNER) --ratios $(INJECTION_RATIOS) --words $(INJECTION_WORDS)

# jitter budget at one corner, its plot in build/sim/noise_$(CORNER) and a copy in NOISE_PLOT
NOISE_PLOT ?= doc/phase_noise.png
noise:
	mkdir -p build/noise
	$(PYTHON) -c "import sys; sys.path.insert(0, 'scripts'); from pathlib import Path; import os; from sizing_tables import write_header; write_header('$(CORNER)', Path(os.environ.get('PDK_ROOT', '/opt/pdk')), Path('build'))"
	cat spice/ring.spice spice/biasdac.spice spice/pulsegate.spice spice/outbuf.spice > build/noise/cells.spice
	SIGNOFF_HEADER=build/header_$(CORNER).spice SIGNOFF_NETLIST=build/noise/cells.spice SIGNOFF_DIR=build/sim/noise_$(CORNER) \
		SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m molinj.noise --command "make noise CORNER=$(CORNER)" $(if $(NOISE_PLOT),--plot $(NOISE_PLOT))

model: osdi cosim extract
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/sim/model_$(CORNER)

# the model's wakes from the standby pin and its ratio steps between N = 8 and 15
relock: osdi cosim extract
	signoff sim $(CONFIG) relock --corner $(CORNER) --out build/sim/relock_$(CORNER)

# the table bench stands in a configuration of its own, which CI does not run
table: osdi cosim extract
	signoff sim signoff/molinj_table.toml table --corner $(CORNER) --out build/sim/table_$(CORNER)

# the FTL's rest at tt, N = 15 on transistors, in a configuration of its own that CI does not run;
# REST_JOBS preset runs at once
REST_JOBS ?= 2
rest: osdi cosim extract
	REST_JOBS=$(REST_JOBS) signoff sim signoff/molinj_rest.toml rest --corner tt_25C_1v80 --out build/sim/rest

# fine DAC static sweep and the modulator's sequences at each major carry, at the band nearest 750 MHz
DITHER_BAND ?= 9
DITHER_ARGS ?=
dither:
	mkdir -p build
	$(PYTHON) -c "import sys; sys.path.insert(0, 'scripts'); from pathlib import Path; import os; from sizing_tables import write_header; write_header('$(CORNER)', Path(os.environ.get('PDK_ROOT', '/opt/pdk')), Path('build'))"
	$(PYTHON) benches/dither.py --corner $(CORNER) --band $(DITHER_BAND) --work build/sim/dither_$(CORNER)_band$(DITHER_BAND) $(DITHER_ARGS)

# bias DAC power-up from a fast and a slow supply ramp at each corner
POWERUP_CORNERS ?= tt_25C_1v80 ss_125C_1v71 ff_n40C_1v89
powerup:
	mkdir -p build
	@status=0; for corner in $(POWERUP_CORNERS); do \
		$(PYTHON) -c "import sys; sys.path.insert(0, 'scripts'); from pathlib import Path; import os; from sizing_tables import write_header; write_header('$$corner', Path(os.environ.get('PDK_ROOT', '/opt/pdk')), Path('build'))" && \
		$(PYTHON) benches/powerup.py --corner $$corner --work build/sim/powerup_$$corner || status=1; \
	done; exit $$status

# pulse gate bench at N = 8 and 15 at each corner, one corner after another, with each run's figures
PULSEGATE_CORNERS ?= tt_25C_1v80 ss_125C_1v71 ff_n40C_1v89
pulsegate: extract
	@status=0; for corner in $(PULSEGATE_CORNERS); do \
		echo "pulsegate: $$corner"; \
		signoff sim $(CONFIG) pulsegate --corner $$corner --out build/pulsegate/$$corner || status=1; \
		grep -E '^[a-z0-9_]+ = ' build/pulsegate/$$corner/spec/pulsegate/$$corner/command.log || status=1; \
	done; exit $$status

loop: cosim extract
	signoff sim $(CONFIG) loop --corner $(CORNER) --at ratio=$(RATIO) --out build/sim/loop_$(CORNER)

# locked loop at tt with its lock-transient plot in build/plots
# The bench reads the drawn cells' extraction, so the layout is drawn and extracted first.
loop-plot: cosim extract
	$(PYTHON) scripts/loop_plot.py --corner $(CORNER) --ratio $(RATIO)

# drawn ring, injection array and pulse gate, and their plot
# signoff builds nothing, so run this before signoff/molinj_osc.toml.
.PHONY: layout extract layout-plot osc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
LAYOUT_CELLS := ring injarray pulsegate

layout:
	$(PYTHON) layout/cells.py build/gds

# Magic's extraction of the drawn cells, then each with its parallel fingers merged for the core's benches
extract: layout
	signoff extract signoff/molinj_osc.toml $(LAYOUT_CELLS)
	for cell in $(LAYOUT_CELLS); do $(PYTHON) scripts/merge_fingers.py build/extracted/$$cell.spice build/extracted/$$cell.merged.spice || exit 1; done

layout-plot: layout
	$(KLAYOUT_PYTHON) scripts/plot_layout.py $(LAYOUT_CELLS:%=build/gds/%.gds) --out doc/layout.png

osc: layout
	signoff sim signoff/molinj_osc.toml osc --corner $(CORNER) --out build/sim/osc_$(CORNER)

# the synthesised logic as one subcircuit of the kit's cells
logic-spice: synth
	$(PYTHON) scripts/logic_spice.py build/synth/molinj_logic.v --out build/power/molinj_logic.spice

# whole IP at tt, active in lock at 750 MHz and parked, the logic in kit cells in slices
power: extract
	signoff sim $(CONFIG) power --corner tt_25C_1v80 --out build/sim/power_tt_25C_1v80

# whole sign-off
signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build

# wake and ratio step on transistors at tt with the whole logic, outside the sign-off
# The presets of each ratio come from the loop bench's own search, one run a ratio.
EVENTS_CORNER := tt_25C_1v80
EVENTS_PRESETS = $(wildcard build/sim/events_presets_n$(1)/spec/events_presets/*/presets_n$(1).txt)
.PHONY: events-presets wake-transistor ratio-step-transistor

events-presets: cosim extract
	signoff sim $(CONFIG) events_presets --corner $(EVENTS_CORNER) --at ratio=$(RATIO) --out build/sim/events_presets_n$(RATIO)

wake-transistor:
	@test -n "$(call EVENTS_PRESETS,15)" || { echo "wake-transistor: run make events-presets RATIO=15 first"; exit 1; }
	TRANSIENT_PRESETS="$(abspath $(call EVENTS_PRESETS,15))" \
		signoff sim $(CONFIG) wake_transistor --corner $(EVENTS_CORNER) --out build/sim/wake_transistor

ratio-step-transistor:
	@test -n "$(call EVENTS_PRESETS,8)" -a -n "$(call EVENTS_PRESETS,15)" || { echo "ratio-step-transistor: run make events-presets RATIO=8 and RATIO=15 first"; exit 1; }
	TRANSIENT_PRESETS="$(abspath $(call EVENTS_PRESETS,8) $(call EVENTS_PRESETS,15))" \
		signoff sim $(CONFIG) ratio_step_transistor --corner $(EVENTS_CORNER) --out build/sim/ratio_step_transistor
