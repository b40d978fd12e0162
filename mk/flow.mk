# krimo_pwm through the kit's stock OpenROAD flow, work under build/flow

FLOW_BUILD := $(CURDIR)/build/flow
FLOW_CORES ?= 2
FLOW_RESULTS := $(FLOW_BUILD)/results/ihp-sg13g2/krimo_pwm/base
FLOW_INPUTS := rtl/krimo_pwm.sv $(wildcard flow/*) mk/flow.mk

.PHONY: flow flow-clean

# ORFS does not see a change to its configuration, so any change to an input
# starts the flow from clean.
$(FLOW_BUILD)/inputs.stamp: $(FLOW_INPUTS)
	rm -rf $(FLOW_BUILD)
	mkdir -p $(FLOW_BUILD)
	touch $@

flow: $(FLOW_BUILD)/inputs.stamp
	@test -n "$(FLOW_HOME)" || { echo "flow: FLOW_HOME is not set" >&2; exit 1; }
	$(MAKE) -C $(FLOW_HOME) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(FLOW_BUILD) NUM_CORES=$(FLOW_CORES) finish
	@test -s $(FLOW_RESULTS)/6_final.odb || { echo "flow: no 6_final.odb" >&2; exit 1; }

flow-clean:
	rm -rf $(FLOW_BUILD)
