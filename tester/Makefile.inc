# kohstep production tester
.PHONY: tester-plan

# Print the tester's sequence and limits
tester-plan:
	tclsh tester/plan.tcl
