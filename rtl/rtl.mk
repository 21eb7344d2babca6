# Verilator build of the rotation logic for d_cosim: make -f rtl/rtl.mk cosim

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD := $(ROOT)/build/rtl
SOURCES := $(ROOT)/rtl/rotation_cosim.sv $(ROOT)/rtl/rotation.sv

.PHONY: cosim clean-cosim

cosim: $(BUILD)/rotation_cosim.so $(BUILD)/rotation_cosim.spice

# vlnggen names its product after the first argument ending in .v, so the
# wrapper is passed through a .v link; with .sv files alone it writes ".so".
$(BUILD)/rotation_cosim.so: $(SOURCES)
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	ln -s $(ROOT)/rtl/rotation_cosim.sv $(BUILD)/cosim/rotation_cosim.v
	cd $(BUILD)/cosim && ngspice vlnggen -- -Wall --top-module rotation_cosim rotation_cosim.v $(ROOT)/rtl/rotation.sv > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f $(BUILD)/cosim/rotation_cosim.so || { cat $(BUILD)/cosim/vlnggen.log; exit 1; }
	cp $(BUILD)/cosim/rotation_cosim.so $@

# The library path is absolute, so the model card is written here at build
# time and spice/rotation.spice includes it by a path relative to itself.
$(BUILD)/rotation_cosim.spice: $(BUILD)/rotation_cosim.so
	printf '%s\n' '* rotation logic model, written by rtl/rtl.mk' \
	  '.model rotation_logic d_cosim simulation="$(BUILD)/rotation_cosim.so" delay=10p' > $@

clean-cosim:
	rm -rf $(BUILD)
