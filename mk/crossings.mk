# crossings of the specification's ranges, outside CI

CROSSING_BLOCKS := tswitch decoder buffer outswitch clamp sequencer
BLOCKS ?= $(CROSSING_BLOCKS)
CROSSING_COMMAND := make crossings$(if $(filter command line,$(origin BLOCKS)), BLOCKS='$(BLOCKS)')

.PHONY: crossings crossings-test

# About 25 min on 3 cores, most of it in the ten whole-circuit reads.
# BLOCKS=buffer reruns one block and keeps the others' rows; BLOCKS=none only rewrites the document.
crossings: all
	tclsh sweeps/crossings.tcl -blocks "$(BLOCKS)" -command "$(CROSSING_COMMAND)"

crossings-test:
	tclsh tests/crossings.test
