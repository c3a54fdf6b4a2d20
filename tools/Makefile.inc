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
