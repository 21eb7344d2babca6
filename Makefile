# fogquadsdm build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MODULATOR_RUN := build/signoff/fogquadsdm.sim.modulator/spec/modulator/tt

include rtl/rtl.mk

.PHONY: all gmid layout layout-png test pytest signoff flow modulator modulator-mismatch crossed model-plots clean

all: cosim layout

layout:
	$(PYTHON_EXE) layout/integrator_core.py build/layout/integrator_core.gds

# layout plot for the README and the datasheet (committed)
layout-png: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/integrator_core.gds --png doc/integrator_core.png

gmid:
	$(PYTHON) scripts/gmid_tables.py

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; the verdict is the last line of each
signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# rotation logic through the OpenROAD flow, into build/flow
flow:
	env -u SIGNOFF_DIR bash flow/run.sh

# whole modulator at typical, with its spectrum figures and plot
modulator: all
	signoff sim signoff/fogquadsdm.toml modulator --corner tt
	$(PYTHON) scripts/plot_spectrum.py $(MODULATOR_RUN)/codes.txt --png doc/spectrum_tt.png \
	  --title "fogquadsdm, transistors, typical corner, 256 clocks"

# whole modulator at typical with two fixed mismatch samples, outside CI
modulator-mismatch: all
	signoff sim benches/mismatch.toml modulator --corner tt --out build/mismatch

# short benches at the crossed corners of benches/crossed.toml, outside CI
CROSSED := slow_hot:85 fast_low:85 slow_passives_fast:-40 fast_passives_slow:85
CROSSED_BENCHES := ota settling dacmatch trimread bias clockgen distortion comparator

crossed: all
	@for pair in $(CROSSED); do \
	  corner=$${pair%%:*}; temp=$${pair##*:}; \
	  signoff sim benches/crossed.toml $(CROSSED_BENCHES) --corner $$corner --at temp=$$temp \
	    --samples 0 --out build/crossed/$$corner || exit 1; \
	done

# model plots for the datasheet (committed); matplotlib is in $(PYTHON), not in $(PYTHON_EXE)
PARAMETERS ?= doc/model_parameters_tt.json

model-plots:
	$(PYTHON) scripts/plot_model.py $(PARAMETERS) --work build/model --out doc

clean: clean-cosim
	rm -rf build/signoff
