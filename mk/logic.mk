# Verilated code-to-PWM logic for d_cosim

LOGIC_BUILD := build/logic

logic: $(LOGIC_BUILD)/krimo_pwm.so

# vlnggen names its library after a source ending in .v, so we build from a copy.
# It exits 0 even when Verilator fails, so the library itself is checked.
$(LOGIC_BUILD)/krimo_pwm.so: rtl/krimo_pwm.sv mk/logic.mk
	rm -rf $(LOGIC_BUILD)/krimo_pwm_obj_dir $@
	mkdir -p $(LOGIC_BUILD)
	cp rtl/krimo_pwm.sv $(LOGIC_BUILD)/krimo_pwm.v
	cd $(LOGIC_BUILD) && ngspice vlnggen -- -Wall --x-initial 0 krimo_pwm.v > vlnggen.log 2>&1 || true
	@test -f $@ || { cat $(LOGIC_BUILD)/vlnggen.log; echo "logic: no $@ from vlnggen" >&2; exit 1; }

.PHONY: logic-test

logic-test:
	tclsh scripts/logic.tcl
