# kohstep build
.PHONY: all test typical signoff

all: synth

include logic/Makefile.inc
include tools/Makefile.inc
include layout/Makefile.inc
include model/Makefile.inc
include tester/Makefile.inc

# Run the measurement tests
test:
	tclsh tests/meas/run.tcl

# Run every bench at the typical corner and print the results
TYPICAL_JOBS ?= $(shell nproc)
typical: cosim layout model
	tclsh tools/typical.tcl --jobs $(TYPICAL_JOBS)

# Run the whole sign-off
signoff:
	signoff run signoff/kohstep.toml

# Regenerate the typical detector transfer curve
detector-curve:
	tclsh tools/detector_curve.tcl
