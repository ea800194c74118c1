PDK_ROOT ?= /opt/pdk
export PDK_ROOT

STDCELL_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: ctrl

# CONTROL LOGIC
ctrl: build/ctrl/reiquad_ctrl.sp

build/ctrl/reiquad_ctrl.v build/ctrl/reiquad_ctrl.json &: rtl/reiquad_ctrl.sv synth/reiquad_ctrl.tcl
	mkdir -p build/ctrl
	yosys -q -l build/ctrl/yosys.log -c synth/reiquad_ctrl.tcl

build/ctrl/reiquad_ctrl.sp: build/ctrl/reiquad_ctrl.json synth/netlist_to_spice.py
	python3 synth/netlist_to_spice.py $< $(STDCELL_SPICE) $@
