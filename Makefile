PYTHON ?= python3
CONFIG := signoff/rowiqtrim.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGIC := build/logic/iqcal_cosim.so
RTL := rtl/iqcal.sv rtl/iqcal_cosim.v

.PHONY: all setup logic layout lint tables test cal signoff check clean

all: logic

# PYTHON PACKAGES
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy gdstk klayout

# LOGIC
$(LOGIC): $(RTL)
	rm -rf build/logic && mkdir -p build/logic
	cd build/logic && ngspice vlnggen ../../rtl/iqcal_cosim.v ../../rtl/iqcal.sv > vlnggen.log 2>&1 \
		|| { tail -30 vlnggen.log; exit 1; }
	test -f $(LOGIC) || { tail -30 build/logic/vlnggen.log; exit 1; }

logic: $(LOGIC)

# INTERPOLATOR CORE LAYOUT
layout:
	$(PYTHON) layout/core.py

lint:
	verilator --lint-only -Wall rtl/iqcal_cosim.v rtl/iqcal.sv

# SIZING TABLES
tables:
	$(PYTHON) tools/gmid.py --out tables

# TESTS
test: lint
	$(PYTHON) -m pytest -q tests

# CALIBRATION AT TYPICAL
cal: logic layout
	signoff sim $(CONFIG) cal --corner tt --samples 0

# SIGN-OFF
signoff: logic layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

clean:
	rm -rf build
