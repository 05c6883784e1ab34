# molinj build and checks

PYTHON ?= python3
CORNER ?= tt_25C_1v80
CONFIG := signoff/molinj.toml

.PHONY: all tables test rtl-test ring loop injection dither loop-plot signoff pending clean

all: test

# sizing tables from ngspice sweeps
tables:
	$(PYTHON) scripts/sizing_tables.py --corner $(CORNER) --out tables

# unit tests of the measurement code and the logic
test:
	$(PYTHON) -m pytest -q tests

rtl-test:
	bash tests/rtl/run.sh

RATIO ?= 15

# one bench at one corner
ring:
	signoff sim $(CONFIG) ring --corner $(CORNER) --out build/sim/ring_$(CORNER)

injection:
	mkdir -p build
	$(PYTHON) -c "import sys; sys.path.insert(0, 'scripts'); from pathlib import Path; import os; from sizing_tables import write_header; write_header('$(CORNER)', Path(os.environ.get('PDK_ROOT', '/opt/pdk')), Path('build'))"
	$(PYTHON) benches/injection.py --corner $(CORNER) --netlist spice/ring.spice --netlist spice/injarray.spice --work build/sim/injection_$(CORNER)

# fine DAC under dither at the band nearest 750 MHz
DITHER_BAND ?= 9
dither:
	mkdir -p build
	$(PYTHON) -c "import sys; sys.path.insert(0, 'scripts'); from pathlib import Path; import os; from sizing_tables import write_header; write_header('$(CORNER)', Path(os.environ.get('PDK_ROOT', '/opt/pdk')), Path('build'))"
	$(PYTHON) benches/dither.py --corner $(CORNER) --band $(DITHER_BAND) --work build/sim/dither_$(CORNER)

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER) --at ratio=$(RATIO) --out build/sim/loop_$(CORNER)

# locked loop at tt with its lock-transient plot
loop-plot: loop
	$(PYTHON) scripts/plot_loop.py $$(dirname $$(ls build/sim/loop_$(CORNER)/*/loop/*/cycles.csv | head -1))

# whole sign-off
signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
