# fogquadsdm build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MODULATOR_RUN := build/signoff/fogquadsdm.sim.modulator/spec/modulator/tt

include rtl/rtl.mk

.PHONY: all gmid test pytest signoff modulator clean

all: cosim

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

# whole modulator at typical, with its spectrum figures and plot
modulator: all
	signoff sim signoff/fogquadsdm.toml modulator --corner tt
	$(PYTHON) scripts/plot_spectrum.py $(MODULATOR_RUN)/codes.txt --png doc/spectrum_tt.png \
	  --title "fogquadsdm, transistors, typical corner, 256 clocks"

clean: clean-cosim
	rm -rf build/signoff
