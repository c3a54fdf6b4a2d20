# kohstep margin and sweep runs, outside CI
.PHONY: margins sweep crossings

# Print the signal path's saturation margins, M1's gm times a feedback unit and the
# core current's supply spread at every corner and combination
MARGINS_JOBS ?= $(shell nproc)
MARGINS_CORNERS ?=
margins:
	tclsh tools/margins.tcl --jobs $(MARGINS_JOBS) --corners "$(MARGINS_CORNERS)"

# Run the benches over every combination of the specification's ranges
# SWEEP_WALKS counts the walks at the least step margins. The least loop margin,
# the worst high-gain NF and the worst detector block error add up to three more.
SWEEP_JOBS ?= 8
SWEEP_CORNERS ?=
SWEEP_WALKS ?= 8
sweep:
	tclsh tools/sweep.tcl --jobs $(SWEEP_JOBS) --corners "$(SWEEP_CORNERS)" --walks $(SWEEP_WALKS)

# Former name of the sweep
crossings: sweep

# Plot the datasheet's curves at tt with the core extracted
.PHONY: curves
curves:
	tclsh tools/curves.tcl

# Write the datasheet's results table from a sign-off run
# Name the run in DATASHEET_RUN, for example "signoff run signoff/kohstep.toml on commit abc1234".
DATASHEET_VALUES ?= build/signoff/kohstep/spec/values.csv
.PHONY: datasheet-table
datasheet-table:
	@test -n "$(DATASHEET_RUN)" || { echo "datasheet-table: set DATASHEET_RUN to the run that made $(DATASHEET_VALUES)"; exit 1; }
	tclsh tools/datasheet.tcl $(DATASHEET_VALUES) "$(DATASHEET_RUN)" doc/datasheet.rst
