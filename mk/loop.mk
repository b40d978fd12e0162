# Behavioural loop sweep: a recorded design run, not part of CI

LOOP_BUILD := build/loop

.PHONY: loop

loop: deps
	tclsh scripts/loop_sweep.tcl $(LOOP_BUILD)
