# kohstep build
.PHONY: all test typical signoff

all: synth

include logic/Makefile.inc

# Run the measurement tests
test:
	tclsh tests/meas/run.tcl

# Run the benches at the typical corner
typical:
	signoff sim signoff/kohstep.toml ac --corner tt --samples 0

# Run the whole sign-off
signoff:
	signoff run signoff/kohstep.toml

# Regenerate the typical detector transfer curve
detector-curve:
	tclsh tools/detector_curve.tcl
