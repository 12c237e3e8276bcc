PYTHON ?= python3
CONFIG := signoff/rowiqtrim.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGIC := build/logic/iqcal_cosim.so
RTL := rtl/iqcal.sv rtl/iqcal_cosim.v

.PHONY: all setup logic model layout extracted lint rtl reset tables test cal flow crossed signoff check clean

all: logic model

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

# CHANNEL MODEL
# vlnggen names its library after a .v source; with SystemVerilog sources alone the
# name is not the wrapper's, so the one library it builds is copied.
MODEL_OSDI := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))
MODEL_LOGIC := build/model/iqcal_model.so

build/model/%.osdi: model/%.va
	mkdir -p build/model
	openvaf $< -o $@ > build/model/$*.log 2>&1 || { cat build/model/$*.log; exit 1; }

$(MODEL_LOGIC): rtl/iqcal_model.sv rtl/iqcal.sv
	rm -rf build/model/logic && mkdir -p build/model/logic
	cd build/model/logic && ngspice vlnggen ../../../rtl/iqcal_model.sv ../../../rtl/iqcal.sv > vlnggen.log 2>&1 \
		|| { tail -30 vlnggen.log; exit 1; }
	libraries=$$(find build/model/logic -maxdepth 1 -name '*.so'); \
	test $$(echo $$libraries | wc -w) -eq 1 || { tail -30 build/model/logic/vlnggen.log; exit 1; }; \
	cp $$(find build/model/logic -maxdepth 1 -name '*.so') $@

model: $(MODEL_OSDI) $(MODEL_LOGIC)

# INTERPOLATOR CORE LAYOUT
layout:
	$(PYTHON) layout/core.py

# Magic's extraction of the drawn core, prepared for the channel's benches
extracted: layout
	signoff extract signoff/core.toml iqi_dac iqi_opamp
	for cell in iqi_dac iqi_opamp; do \
		$(PYTHON) tools/prepare_extracted.py build/extracted/$$cell.spice build/netlists/$$cell.spice || exit 1; \
	done

lint:
	verilator --lint-only -Wall rtl/iqcal_cosim.v rtl/iqcal.sv
	verilator --lint-only -Wall rtl/iqcal_model.sv rtl/iqcal.sv

# LOGIC BENCHES IN ICARUS VERILOG
rtl:
	$(PYTHON) benches/rtl.py

reset:
	$(PYTHON) benches/reset.py

# SIZING TABLES
tables:
	$(PYTHON) tools/gmid.py --out tables

# TESTS
test: lint model
	$(PYTHON) -m pytest -q tests

# CALIBRATION AT TYPICAL
cal: logic extracted
	signoff sim $(CONFIG) cal --corner tt --samples 0

# LOGIC THROUGH THE STOCK FLOW
flow:
	$(PYTHON) tools/flow.py

# CROSSED CORNERS
# Outside CI: each block's shortest bench at the crossings of process, supply, temperature and
# passives, one folder a bench, so a single bench can be rerun with CROSSED_BENCHES=name.
CROSSED_CORNERS := ss_hot_low,ff_cold_high,ff_hot_low,sf,fs,ss_passives_bcs,ff_passives_wcs
CROSSED_BENCHES := iqi_opamp iqi_loop iqi_dac_mono ppf_ac outamp_loop logdet_tf holdcmp_loop holdcmp_tb startup
# The benches run side by side, one simulation each at a time.
crossed: logic extracted
	mkdir -p build/crossed
	pids=""; \
	for bench in $(CROSSED_BENCHES); do \
		samples=0; [ $$bench = holdcmp_tb ] && samples=2; \
		signoff sim crossed/rowiqtrim_crossed.toml $$bench --corner $(CROSSED_CORNERS) \
			--samples $$samples -j 1 --out build/crossed/$$bench > build/crossed-$$bench.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid; done; \
	for bench in $(CROSSED_BENCHES); do tail -1 build/crossed-$$bench.log; done
	$(PYTHON) tools/crossed_table.py doc/crossed-corners.md $(CROSSED_CORNERS) build/crossed/*/spec

# SIGN-OFF
# The drawn core's configuration runs beside the channel's, because its DRC takes one core
# for most of its run; its log is printed when both are done.
signoff: logic model extracted
	mkdir -p build
	status=0; pids=""; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)); do \
		signoff run $$config -j 2 > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run $(CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

check: test signoff

clean:
	rm -rf build
