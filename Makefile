# ==============================================================================
# Makefile  build, test and sign-off of rubberband-frontend
# ==============================================================================

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS      := rf_core lo_driver lo_driver_nc integrator integrator_nc gm_dac nc_mixer code_driver
NETLISTS   := $(CELLS:%=build/netlist/%.spice)

LAYOUT     := build/layout/rf_core.gds
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: all setup netlist layout layout-plot rtl test test-measure test-decks signoff window-table solver-comparison crossed-corners plots clean

all: setup netlist layout rtl

setup:
	bash tools/setup.sh

# ------------------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem needs its own folder under HOME, and a run that starts beside many
# others may exit with no netlist unless undo is kept in memory.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/netlist
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Drawn rf_core
# ------------------------------------------------------------------------------

CORE_RC    := build/layout/rf_core_rc.spice

layout: $(LAYOUT) build/netlist/rf_core_devices.spice $(CORE_RC)

# Magic leaves EXTBlock out of its GDS; tools/gds_extblock.py adds it.
$(LAYOUT): layout/rf_core.tcl tools/gds_extblock.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rf_core.tcl < /dev/null > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@test -s build/layout/rf_core_magic.gds || { echo "Magic wrote no GDS"; tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON_EXE) tools/gds_extblock.py build/layout/rf_core_magic.gds $@

# The project's reduced extraction, which the whole front-end benches simulate
$(CORE_RC): $(LAYOUT) build/netlist/rf_core.spice tools/core_netlist.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) tools/core_netlist.py build/netlist/rf_core.spice $(LAYOUT) $@ > build/layout/core_netlist.txt \
	  || { rm -f $@; exit 1; }
	@tail -1 build/layout/core_netlist.txt

# The schematic under another name, the device-only reference of rf_core_dc
build/netlist/rf_core_devices.spice: build/netlist/rf_core.spice
	sed -e 's/^\.subckt rf_core /.subckt rf_core_devices /' $< > $@
	@grep -q '^\.subckt rf_core_devices ' $@ || { echo "$@ has no .subckt rf_core_devices"; rm -f $@; exit 1; }

# PNG of the drawn core, from the build's GDS
layout-plot: $(LAYOUT)
	$(PYTHON_EXE) tools/plot_layout.py $(LAYOUT) doc/plots/rf_core_layout.png 800

# ------------------------------------------------------------------------------
# Sequencer
# ------------------------------------------------------------------------------

SEQUENCER_BUILD := build/sequencer
SEQUENCER_RTL   := rtl/sequencer.sv rtl/window_table.svh

.PHONY: test-logic test-layout

rtl: $(SEQUENCER_BUILD)/sequencer_cosim.vvp $(SEQUENCER_BUILD)/sequencer_cells.spice

# Compiled for d_cosim (ivlng)
$(SEQUENCER_BUILD)/sequencer_cosim.vvp: rtl/sequencer_cosim.sv $(SEQUENCER_RTL)
	@mkdir -p $(SEQUENCER_BUILD)
	iverilog -g2012 -Irtl -o $@ rtl/sequencer_cosim.sv rtl/sequencer.sv

# Cells and their SPICE netlist, both from flow/synth.tcl
$(SEQUENCER_BUILD)/sequencer_cells.spice: flow/synth.tcl $(SEQUENCER_RTL)
	@mkdir -p $(SEQUENCER_BUILD)
	yosys -q -l $(SEQUENCER_BUILD)/synth.log -c flow/synth.tcl
	@grep -q '^\.subckt sequencer_cells ' $@ || { echo "$@ has no .subckt sequencer_cells"; rm -f $@; exit 1; }

# RTL first, then the synthesised netlist with the kit's cell models
test-logic: $(SEQUENCER_BUILD)/sequencer_cells.spice
	tests/logic/run.sh
	tests/logic/run.sh --gates

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all test-measure test-logic test-decks test-layout

test-measure:
	tclsh tests/measure_test.tcl
	tclsh tests/combine_test.tcl
	tclsh tests/rejection_test.tcl
	tclsh tests/bench_test.tcl

test-decks:
	tests/decks/run.sh

test-layout: $(CORE_RC)
	$(PYTHON_EXE) tests/extblock_test.py
	$(PYTHON_EXE) tests/core_netlist_test.py

signoff: all
	signoff run signoff/rf_core.toml
	signoff run signoff/frontend.toml

# The search takes about a minute and is not part of the build. Its output is
# committed, and a rerun must leave it unchanged.
window-table:
	tclsh tools/window_table.tcl rtl/window_table.svh

# Plots of the datasheet, from committed sources
plots:
	bash tools/plot_window.sh

# Two rejection runs at typical, gear against the benches' solver setting.
# About two hours of CPU on two cores; the result is recorded in the README.
solver-comparison: all
	tclsh tools/solver_comparison.tcl | tee build/solver_comparison.txt

# Each block's short bench at the corners crossed beyond the locked three,
# one run at a time. About ten minutes; the results are recorded in the README.
CROSSED_BENCHES := stability stability_nc startup rf_core_dc nc_mixer_dc lo_driver_edge code_driver_skew gm_dac_gm
CROSSED_CORNERS := ff_hot_low ss_hot_low ff_wcs ss_bcs

crossed-corners: all
	@rm -f build/crossed_corners.txt
	@set -o pipefail; for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
	  signoff sim tools/crossed_corners.toml $$bench --corner $$corner --out build/signoff/crossed.$$bench.$$corner \
	    2>&1 | grep "^$$bench $$corner:" | tee -a build/crossed_corners.txt || exit 1; \
	done; done

clean:
	rm -rf build
