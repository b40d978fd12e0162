# Datasheet curves: each from its own run at tt, drawn by scripts/chart.tcl (ImageMagick)

SIGNOFF_SIM := build/signoff/krimo.sim

.PHONY: curves

curves: doc/wake_up.png doc/dc_transfer.png doc/sndr_amplitude.png

doc/wake_up.png: scripts/plot_wake.tcl scripts/chart.tcl | all
	signoff sim $(CONFIG) wake --corner tt --samples 0
	tclsh scripts/plot_wake.tcl $(SIGNOFF_SIM).wake/spec/wake/tt $@

doc/dc_transfer.png: scripts/plot_transfer.tcl scripts/chart.tcl | all
	signoff sim $(CONFIG) match --corner tt --samples 0
	tclsh scripts/plot_transfer.tcl $(SIGNOFF_SIM).match/spec/match/tt $@

doc/sndr_amplitude.png: scripts/plot_amplitude.tcl scripts/chart.tcl build/model/sweep/amplitude.md
	tclsh scripts/plot_amplitude.tcl build/model/sweep/amplitude.md $@
