# Recorded runs too long for CI; their results go into doc/design_notes.md

.PHONY: crossed wake-mismatch dc-ramp

# each block's shortest bench at the crossings of the specification's ranges
crossed: all
	tclsh scripts/crossed.tcl

# the wake bench over 8 mismatch samples at tt, a row per sample
wake-mismatch: all
	signoff sim $(CONFIG) wake --corner tt --samples 8
	tclsh scripts/samples.tcl build/signoff/krimo.sim.wake/spec/wake wake_us pop_pct trim_code

# the dc bench after a 100 us AVDD ramp with en tied high, window from 104 us
dc-ramp: all
	signoff sim $(CONFIG) dc_ramp --corner tt --samples 0
	tclsh scripts/dc.tcl build/signoff/krimo.sim.dc_ramp/spec/dc_ramp/tt 104e-6
