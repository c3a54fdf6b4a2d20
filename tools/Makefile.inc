# kohstep margin and crossing runs, outside CI
.PHONY: margins crossings

# Print the saturation margins of the signal path at every corner
margins:
	tclsh tools/margins.tcl

# Run each block's shortest bench at the crossings of supply, temperature and process
crossings:
	tclsh tools/crossings.tcl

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
