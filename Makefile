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

# ARRAY DECKS
.PHONY: all decks sim test
all: ctrl decks

decks: benches/array_rw.sp benches/array_distinct.sp

benches/array_rw.sp benches/array_distinct.sp &: benches/make_array_decks.py benches/pattern.py
	python3 benches/make_array_decks.py

# MAIN JOB: the whole macro at typical
sim: ctrl decks
	signoff sim signoff/reiquad.toml array_rw --corner tt --samples 0

# WHAT CI RUNS
# A quarter more simulations than cores: the ten array runs then start together, and the short
# benches do not wait behind a second wave of them.
test: ctrl decks
	python3 -m pytest -q tests
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run -j $$(( $$(nproc) * 5 / 4 )) $$config || status=1; \
	done; \
	echo "Pending (signoff/pending):"; cat signoff/pending; \
	exit $$status
