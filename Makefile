# molinj build and checks

PYTHON ?= python3
CORNER ?= tt_25C_1v80
CONFIG := signoff/molinj.toml

.PHONY: all tables test rtl-test ring loop injection signoff pending clean

all: test

# sizing tables from ngspice sweeps
tables:
	$(PYTHON) scripts/sizing_tables.py --corner $(CORNER) --out tables

# unit tests of the measurement code and the logic
test:
	$(PYTHON) -m pytest -q tests

rtl-test:
	bash tests/rtl/run.sh

# one bench at one corner
ring loop:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

injection:
	SIGNOFF_HEADER=build/header_$(CORNER).spice $(PYTHON) benches/injection.py --corner $(CORNER)

# whole sign-off
signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
