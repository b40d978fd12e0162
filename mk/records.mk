# Recorded runs too long for CI; their results go into doc/design_notes.md

.PHONY: crossed wake-mismatch dc-ramp dc-common-mode FORCE

# each block's shortest bench at the crossings of the specification's ranges,
# a bench to a job: make -j6 crossed
CROSSED_BENCHES := bias por ota1 ota2 noise cmp cmpt rctune ladder levels drv cosim tune

crossed: $(CROSSED_BENCHES:%=build/crossed/%.md)
	{ echo "| bench | corner | figures |"; echo "|---|---|---|"; cat $^; } > build/crossed/crossed.md
	@echo "crossed corners: build/crossed/crossed.md"
	@! grep -q "run failed" build/crossed/crossed.md || { echo "crossed: some runs failed" >&2; exit 1; }

build/crossed/%.md: FORCE | all
	tclsh scripts/crossed.tcl $*

# the wake bench over 8 mismatch samples at tt, a row per sample
wake-mismatch: all
	signoff sim $(CONFIG) wake --corner tt --samples 8
	tclsh scripts/samples.tcl build/signoff/krimo.sim.wake/spec/wake wake_us pop_pct trim_code

# the dc bench after a 100 us AVDD ramp with en tied high, window from 104 us
dc-ramp: all
	signoff sim $(CONFIG) dc_ramp --corner tt --samples 0
	tclsh scripts/dc.tcl build/signoff/krimo.sim.dc_ramp/spec/dc_ramp/tt 104e-6

# the dc bench at both ends of the input common-mode range, at the two corners where
# the input switches and ota1's input pair have the least headroom
dc-common-mode: all
	signoff sim $(CONFIG) dc --corner slow_cold,fast_hot --samples 0 --at vin=-1.0,1.0 --at vcm_in=1.0,1.5
	tclsh scripts/samples.tcl build/signoff/krimo.sim.dc/spec/dc transfer_pct err_pct offset_mv x1_max_v trim_code
