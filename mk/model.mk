# Real-number model: its figures at nominal parameters, and the recorded design sweeps

MODEL_BUILD := build/model
MODEL_PARAMS := tests/cases/model_nominal.txt
MODEL_PARTS := amplitude rc rc2
MODEL_TT := tests/cases/model_tt.txt

.PHONY: model model-sweep model-force

# every run builds the model afresh in its own folder
model: deps
	rm -rf $(MODEL_BUILD)/nominal
	tclsh scripts/model_figures.tcl $(MODEL_PARAMS) $(MODEL_BUILD)/nominal

# three parts of up to 20 runs each, two at a time: make -j2 model-sweep
model-sweep: $(MODEL_PARTS:%=$(MODEL_BUILD)/sweep/%.md)
	cat $^ > $(MODEL_BUILD)/sweep.md
	tclsh scripts/model_plot.tcl $(MODEL_BUILD)/sweep/amplitude/spectrum_minus1.dat doc/model_spectrum.png
	@echo "model sweep: $(MODEL_BUILD)/sweep.md, doc/model_spectrum.png"

$(MODEL_BUILD)/sweep/%.md: model-force | deps
	rm -rf $(MODEL_BUILD)/sweep/$*
	tclsh scripts/model_sweep.tcl $* $(MODEL_PARAMS) $(MODEL_BUILD)/sweep/$*
	cp $(MODEL_BUILD)/sweep/$*/$*.md $@

# idle tones at the offset row's twelve measured offsets, with the parameters measured at tt
.PHONY: model-idle

model-idle: deps
	rm -rf $(MODEL_BUILD)/idle
	tclsh scripts/model_sweep.tcl idle $(MODEL_TT) $(MODEL_BUILD)/idle
