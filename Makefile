# KAHLA build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
RTL_BUILD := build/rtl
FLOW_BUILD := build/flow

.PHONY: all rtl rtl-bench flow flow-bench layout layout-png figures test unit signoff sim mismatch crossed clean

all: rtl

# LOGIC
rtl: $(RTL_BUILD)/kahla_ctrl.vvp $(RTL_BUILD)/kahla_ctrl_synth.log

# image that d_cosim loads in the analog benches
$(RTL_BUILD)/kahla_ctrl.vvp: rtl/kahla_ctrl.sv
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -o $@ $<

$(RTL_BUILD)/kahla_ctrl_synth.log: rtl/kahla_ctrl.sv
	mkdir -p $(RTL_BUILD)
	yosys -q -l $@.part -p "read_slang $<; synth -top kahla_ctrl; check -assert; stat"
	mv $@.part $@

rtl-bench:
	SIGNOFF_DIR=$(RTL_BUILD)/bench $(PYTHON) scripts/rtl_bench.py

# the kit's OpenROAD flow on sky130hd, with every result, log and report under $(FLOW_BUILD)
flow:
	flow/run.sh $(FLOW_BUILD)

# the flow bench of signoff: the flow, its figures and the logic benches on its netlist
flow-bench:
	SIGNOFF_DIR=$(FLOW_BUILD)/bench $(PYTHON) scripts/flow_bench.py

# DRAWN CELLS
# one GDS per cell, top cell named as its subcircuit
layout:
	$(PYTHON) layout/core.py --gds build/gds

# the picture is committed, so it is not rebuilt by the tests
layout-png:
	$(PYTHON) layout/core.py --png doc/layout.png

# DATASHEET FIGURES
# reads the run of make test and runs the GIDL sweep itself
figures: rtl layout
	$(PYTHON) doc/figures/make_figures.py

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

test: rtl layout unit
	set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config; \
	done

signoff: rtl layout
	$(SIGNOFF) run signoff/kahla.toml

# one bench at one corner while designing, e.g. make sim BENCH=convert CORNER=ff_hot
sim: rtl layout
	$(SIGNOFF) sim signoff/kahla.toml $(BENCH) --corner $(CORNER)

# mismatch spread at tt, beyond the four samples of CI; figures go to doc/mismatch.rst by hand
# a miss in the first run still lets the second run, and the target fails at the end
mismatch: rtl layout
	status=0; \
	$(SIGNOFF) sim signoff/kahla.toml comparator --corner tt --samples 30 --out build/signoff/mismatch_comparator || status=1; \
	$(SIGNOFF) sim signoff/kahla.toml convert --corner tt --samples 10 --out build/signoff/mismatch_convert || status=1; \
	exit $$status

# each block's shortest bench and the sleep bench at the crossed corners; figures go to
# doc/crossed_corners.rst by hand
CROSSED := ss_hot,ff_low_supply,ff_cold,ss_passives_low,ff_passives_high
crossed: rtl layout
	status=0; \
	$(SIGNOFF) sim sweeps/crossed.toml bias ramp_ref comparator ramp_check sleep --corner $(CROSSED) --out build/signoff/crossed || status=1; \
	$(SIGNOFF) sim sweeps/crossed_sleep.toml pump --corner $(CROSSED) --out build/signoff/crossed_sleep || status=1; \
	$(SIGNOFF) sim sweeps/crossed_core.toml core --corner $(CROSSED) --out build/signoff/crossed_core || status=1; \
	exit $$status

clean:
	rm -rf build
