# kohstep controller build

LOGIC_TOP     := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LOGIC_BUILD   := $(LOGIC_TOP)/build/logic
LOGIC_GOAL    := $(.DEFAULT_GOAL)

PDK_ROOT      ?= /opt/pdk
LOGIC_LIBERTY ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_MODELS  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
LOGIC_RTL     := $(LOGIC_TOP)/rtl/lna_ctrl.sv
LOGIC_NETLIST := $(LOGIC_BUILD)/lna_ctrl.v
LOGIC_VVP     := $(LOGIC_BUILD)/lna_ctrl.vvp
LOGIC_WALK    := $(LOGIC_BUILD)/ctrl_walk
LOGIC_BENCH   := $(LOGIC_TOP)/tests/rtl/lna_switches.sv $(LOGIC_TOP)/tests/rtl/ctrl_tb.sv

.PHONY: synth cosim ctrl-walk rtl-bench rtl-check gate-check flow-check

synth: $(LOGIC_NETLIST)

cosim: $(LOGIC_VVP)

# Synthesise on sky130_fd_sc_hd
# TMPDIR is set because abc can hang on a long temporary path.
$(LOGIC_NETLIST): $(LOGIC_RTL) $(LOGIC_TOP)/logic/synth.tcl
	@mkdir -p $(LOGIC_BUILD)
	@echo "synth: $(LOGIC_RTL) -> $@"
	cd $(LOGIC_BUILD) && TMPDIR=/tmp LOGIC_RTL=$(LOGIC_RTL) LOGIC_NETLIST=$@ \
	  LOGIC_STAT=$(LOGIC_BUILD)/stat.txt LOGIC_LIBERTY=$(LOGIC_LIBERTY) \
	  yosys -q -l $(LOGIC_BUILD)/synth.log -c $(LOGIC_TOP)/logic/synth.tcl
	@grep -E "cells$$|Chip area" $(LOGIC_BUILD)/stat.txt

# Compile the netlist for d_cosim
$(LOGIC_VVP): $(LOGIC_NETLIST) $(LOGIC_TOP)/logic/lna_ctrl_cosim.v
	@echo "cosim: $(LOGIC_NETLIST) -> $@"
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s lna_ctrl_cosim -o $@ \
	  $(LOGIC_MODELS)/primitives.v $(LOGIC_MODELS)/sky130_fd_sc_hd.v \
	  $(LOGIC_NETLIST) $(LOGIC_TOP)/logic/lna_ctrl_cosim.v

# Run the walk deck outside signoff
# Plain ngspice does not expand $$ROOT in the d_cosim path, so the deck and the
# subcircuit are copied with the project path written in, and the models, the
# kit cells and the temperature that signoff would supply are put in front.
# The compiled netlist is the one of this build folder, so a run with another
# LOGIC_BUILD leaves build/logic/ alone.
ctrl-walk: $(LOGIC_VVP)
	@mkdir -p $(LOGIC_WALK)
	sed -e 's|$$ROOT/build/logic/lna_ctrl.vvp|$(LOGIC_VVP)|' -e 's|$$ROOT|$(LOGIC_TOP)|g' \
	  $(LOGIC_TOP)/spice/lna_ctrl_cosim.spice > $(LOGIC_WALK)/lna_ctrl_cosim.spice
	@grep -q '"$(LOGIC_VVP)"' $(LOGIC_WALK)/lna_ctrl_cosim.spice
	{ echo "* kohstep controller walk at typical"; \
	  echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"; \
	  echo ".include $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"; \
	  echo ".temp 27"; \
	  sed -e '1d' -e 's|$$ROOT|$(LOGIC_TOP)|g' -e 's|^\.include \.\./\.\./spice/|.include |' \
	    $(LOGIC_TOP)/benches/blocks/ctrl_walk.sp; } > $(LOGIC_WALK)/ctrl_walk.sp
	cd $(LOGIC_WALK) && ngspice -b ctrl_walk.sp > ctrl_walk.log 2>&1
	@grep -E "^pulse|^ctrl_walk" $(LOGIC_WALK)/ctrl_walk.log
	@grep -q "^ctrl_walk_errors = 0$$" $(LOGIC_WALK)/ctrl_walk.log

# Run the testbench on the RTL
# rtl-bench is the sign-off's bench: it exits 0 once the bench has printed its
# count, whatever the count, so that a failed check still gives a figure. A run
# that stops before its summary prints no count, so it is counted as one
# failure and the target fails. rtl-check also fails on any failure.
rtl-bench:
	@mkdir -p $(LOGIC_BUILD)
	@echo "rtl-bench: $(LOGIC_BENCH) on $(LOGIC_RTL)"
	iverilog -g2012 -o $(LOGIC_BUILD)/ctrl_tb.vvp $(LOGIC_RTL) $(LOGIC_BENCH)
	cd $(LOGIC_BUILD) && vvp -n ctrl_tb.vvp > ctrl_tb.log 2>&1; \
	  grep -v "^failures = " ctrl_tb.log; \
	  grep "^failures = " ctrl_tb.log || { echo "failures = 1"; exit 1; }

rtl-check: rtl-bench
	@grep -q "^failures = 0$$" $(LOGIC_BUILD)/ctrl_tb.log

# Run the same testbench on the synthesised netlist
gate-check: $(LOGIC_NETLIST)
	@echo "gate-check: $(LOGIC_BENCH) on $(LOGIC_NETLIST)"
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(LOGIC_BUILD)/ctrl_tb_gate.vvp \
	  $(LOGIC_MODELS)/primitives.v $(LOGIC_MODELS)/sky130_fd_sc_hd.v \
	  $(LOGIC_NETLIST) $(LOGIC_BENCH)
	cd $(LOGIC_BUILD) && vvp -n ctrl_tb_gate.vvp > ctrl_tb_gate.log 2>&1; \
	  grep -v "^failures = " ctrl_tb_gate.log; \
	  grep "^failures = " ctrl_tb_gate.log || echo "failures = 1"; \
	  grep -q "^failures = 0$$" ctrl_tb_gate.log

# Place and route the controller with the stock OpenROAD flow into build/flow/
flow-check:
	tclsh $(LOGIC_TOP)/logic/flow.tcl

.DEFAULT_GOAL := $(LOGIC_GOAL)
