PYTHON ?= python3
CONFIG := signoff/rowiqtrim.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGIC := build/logic/iqcal_cosim.so
RTL := rtl/iqcal.sv rtl/iqcal_cosim.v

.PHONY: all setup logic layout lint tables test cal crossed signoff check clean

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

# CROSSED CORNERS
# Outside CI: each block's shortest bench at the crossings of process, supply, temperature and passives.
CROSSED_CORNERS := ss_hot_low,ff_cold_high,ff_hot_low,sf,fs,ss_passives_bcs,ff_passives_wcs
CROSSED_BENCHES := iqi_opamp iqi_loop iqi_dac_mono ppf_ac outamp_loop logdet_tf holdcmp_tb startup
crossed: logic layout
	-signoff sim crossed/rowiqtrim_crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) \
		--samples 0 -j 4 --out build/crossed
	$(PYTHON) tools/crossed_table.py build/crossed/spec doc/crossed-corners.md $(CROSSED_CORNERS)

# SIGN-OFF
signoff: logic layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

clean:
	rm -rf build
