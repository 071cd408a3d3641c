RTL := rtl/tdc_ctrl_cosim.sv rtl/tdc_ctrl.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ff_hot
SWEEP_TT := build/signoff/ulltick.sim.sweep/spec/sweep/tt
RUN ?= build/signoff
LABEL ?= run in $(RUN)
VENV := build/venv

# Recipes, and the commands that signoff runs from the configurations, find the
# environment's python3 first on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv rtl test test-rtl check sim bias-tc crossings drift-mismatch tables layout implants layout-png flow datasheet-plots model-fine

all: rtl

# PYTHON ENVIRONMENT
# The environment is rebuilt when requirements.txt differs from its own copy, not by
# file times, because a fault's copy of the project need not keep them.
venv:
	@cmp -s requirements.txt $(VENV)/requirements.txt || { \
		rm -rf $(VENV) && python3 -m venv $(VENV) && \
		$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt && \
		cp requirements.txt $(VENV)/requirements.txt; }

# CONTROL FOR D_COSIM
rtl: build/tdc_ctrl.vvp

build/tdc_ctrl.vvp: $(RTL)
	mkdir -p build
	iverilog -g2012 -s tdc_ctrl_cosim -o $@ $(RTL)

# LAYOUT
DRAWN := bias_core delay_line sampler

layout: venv
	for cell in $(DRAWN); do python3 layout/$$cell.py --out build/gds/$$cell.gds || exit 1; done

# nsd.5a and psd.5a, which the sign-off's DRC does not report
implants: layout
	@status=0; for cell in $(DRAWN); do \
		echo "== implant enclosure of $$cell"; \
		klayout -b -rd gds=build/gds/$$cell.gds -r layout/implant_enclosure.py || status=1; \
	done; exit $$status

# The line and the sampler are long and thin, so their pictures show the input end and the
# first slots.
layout-png: layout
	klayout -zz -r layout/png.py -rd gds=build/gds/bias_core.gds -rd png=doc/bias_core_layout.png
	klayout -zz -r layout/png.py -rd gds=build/gds/delay_line.gds -rd png=doc/delay_line_layout.png -rd window=-54,-0.5,38,19.6 -rd width=900
	klayout -zz -r layout/png.py -rd gds=build/gds/sampler.gds -rd png=doc/sampler_layout.png -rd window=-3,-1.4,75,9.8 -rd width=900

# TESTS AND SIGN-OFF
test: rtl venv
	python3 -m pytest -q tests

test-rtl: venv
	python3 -m pytest -q tests/test_tdc_ctrl_rtl.py

check: test layout implants
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

# TYPICAL SWEEP
sim: rtl layout
	signoff sim signoff/ulltick.toml sweep --corner tt
	python3 -m tdc.transfer $(SWEEP_TT)/sweep.csv

# BLOCK RUNS OUTSIDE CI
bias-tc: venv
	signoff sim signoff/ulltick.toml bias_tc --corner tt,ss_cold,ff_hot --at vdd=1.71,1.8,1.89 --schematic -j 9 --out build/bias_tc

# CROSSINGS AND DRIFT MISMATCH OUTSIDE CI
JOBS ?= 3
CROSSINGS_OUT ?= build/crossings
SHORT_CORNERS ?= ss_cold_rc_low,ff_hot_low_supply,tt_rc_high,tt_rc_low
DRIFT_CORNERS ?= ss_rc_low,ff_rc_high,tt_rc_high,tt_rc_low
DRIFT_SUPPLIES ?= 1.71,1.8,1.89
SAMPLES ?= 30
# CI's mismatch row draws seeds 1 to 20, and --seed 3 draws 30001 upwards.
MISMATCH_SEED := 3

crossings: rtl layout venv
	signoff sim tools/crossings.toml wake loop startup supply --corner $(SHORT_CORNERS) -j $(JOBS) --out $(CROSSINGS_OUT)/short
	signoff sim tools/crossings.toml drift --corner $(DRIFT_CORNERS) --at vdd=$(DRIFT_SUPPLIES) -j $(JOBS) --out $(CROSSINGS_OUT)/drift
	python3 -m tdc.crossings $(CROSSINGS_OUT)/drift --corners $(DRIFT_CORNERS) --supplies $(DRIFT_SUPPLIES)

# signoff sim fails when a sample misses its row. Its error is ignored, because the summary judges every sample.
drift-mismatch: layout venv
	-signoff sim tools/drift_mismatch.toml drift --corner tt --samples $(SAMPLES) --seed $(MISMATCH_SEED) -j $(JOBS) --out $(CROSSINGS_OUT)/drift_mismatch
	python3 -m tdc.crossings $(CROSSINGS_OUT)/drift_mismatch --samples $(SAMPLES)

flow: venv
	bash flow/run.sh

model-fine: rtl layout
	signoff sim signoff/ulltick.toml model_fine --corner tt,ss_cold,ff_hot -j 3 --out build/model_fine

tables: venv
	python3 tools/gmid_tables.py
	python3 tools/stage_table.py

# DATASHEET PLOTS
datasheet-plots: venv
	python3 tools/datasheet_plots.py $(RUN) --label "$(LABEL)" \
		$(if $(MODEL_FINE),--model-fine $(MODEL_FINE) --model-label "$(MODEL_LABEL)")
