# Verilator build of the rotation logic for d_cosim: make -f rtl/rtl.mk cosim

RTL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
RTL_BUILD := $(RTL_ROOT)/build/rtl
RTL_SOURCES := $(RTL_ROOT)/rtl/rotation_cosim.sv $(RTL_ROOT)/rtl/rotation.sv

.PHONY: cosim clean-cosim

cosim: $(RTL_BUILD)/rotation_cosim.so $(RTL_BUILD)/rotation_cosim.spice

# vlnggen names its product after the first argument ending in .v, so the
# wrapper is passed through a .v link; with .sv files alone it writes ".so".
$(RTL_BUILD)/rotation_cosim.so: $(RTL_SOURCES)
	rm -rf $(RTL_BUILD)/cosim
	mkdir -p $(RTL_BUILD)/cosim
	ln -s $(RTL_ROOT)/rtl/rotation_cosim.sv $(RTL_BUILD)/cosim/rotation_cosim.v
	cd $(RTL_BUILD)/cosim && ngspice vlnggen -- -Wall --top-module rotation_cosim rotation_cosim.v $(RTL_ROOT)/rtl/rotation.sv > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f $(RTL_BUILD)/cosim/rotation_cosim.so || { cat $(RTL_BUILD)/cosim/vlnggen.log; exit 1; }
	cp $(RTL_BUILD)/cosim/rotation_cosim.so $@

# The library path is absolute, so the model card is written here at build
# time and spice/rotation.spice includes it by a path relative to itself.
$(RTL_BUILD)/rotation_cosim.spice: $(RTL_BUILD)/rotation_cosim.so
	printf '%s\n' '* rotation logic model, written by rtl/rtl.mk' \
	  '.model rotation_logic d_cosim simulation="$(RTL_BUILD)/rotation_cosim.so" delay=10p' > $@

clean-cosim:
	rm -rf $(RTL_BUILD)
