# Constraints of krimo_pwm at 16 MHz

source /opt/signoff/sdc.tcl

# clock
# The flow reads the synthesis period from the 'set clk_period' line.
set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports {in[0]}]

set clock_port [get_ports {in[0]}]
set enable_port [get_ports {in[1]}]
set code_ports [get_ports {in[2] in[3] in[4] in[5] in[6] in[7] in[8] in[9]}]
set tune_port [get_ports {in[10]}]

# derate for on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
# The clock comes from a kit buffer. The code bits and tune leave lsdn, and en the
# power-on reset, through gates with a 1 um PMOS, the size of inv_1.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $clock_port
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [concat $enable_port $code_ports $tune_port]

# Every output drives a level shifter, whose 8 um by 0.45 um thick-oxide pull-down
# and input inverter are about 20 fF, plus the wire to it.
set_load 0.03 [all_outputs]

# The analog side sees every edge from the registers' clock, and th and tune come
# back from strobes that these registers launch, so the port delays count from the
# mean clock arrival at the registers once the tree is built.
set outside [at_mean_arrival clk]

# outputs
# Each output must settle within 5 ns of the clock edge that launches it, so the
# PWM edges keep the 0.625 Ts loop delay and the strobes keep their half-clock
# spacing from chg and dis. Outputs leave on both edges (odd codes and clk_t on
# the falling one), so the budget is set against both: 26.25 ns before the next
# edge of either kind. Nothing outside samples them, so the minimum is 0.
set output_budget 5.0
set before_next_edge [expr {$clk_period / 2 - $output_budget}]
set_output_delay {*}$outside -max $before_next_edge [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
set_output_delay {*}$outside -max $before_next_edge -clock_fall -add_delay [all_outputs]
set_output_delay {*}$outside -min 0.0 -clock_fall -add_delay [all_outputs]

# th[7:0]
# clk_q leaves within the 5 ns output budget, lsup takes at most 5 ns, the
# comparator resolves 1 mV within 20 ns and lsdn takes 5 ns: 35 ns after the rising
# edge. The code only changes after a strobe, so 0 is a safe earliest time.
set_input_delay {*}$outside -max 35.0 $code_ports
set_input_delay {*}$outside -min 0.0 $code_ports

# tune
# The same chain behind clk_t, which rises on the falling edge, but the tune
# comparator takes up to 23.2 ns (cmpt bench, slow_hot_bcs): 40 ns after that edge.
set_input_delay {*}$outside -max 40.0 -clock_fall $tune_port
set_input_delay {*}$outside -min 0.0 -clock_fall $tune_port

# The SAR reads tune at the end of tune_step 13, one and a half clocks after clk_t rises.
set_multicycle_path 2 -setup -from $tune_port
set_multicycle_path 1 -hold -from $tune_port

# en
# en comes from the power-on reset and is asynchronous. Referenced to the clock at 0
# it gets recovery and removal checks at every clear and preset pin and a 5 ns
# budget to the outputs it gates. Only the first synchroniser stage sees a D unlike
# its reset value, so a miss there is the metastability that the second stage absorbs.
set_input_delay {*}$outside -max 0.0 $enable_port
set_input_delay {*}$outside -min 0.0 $enable_port
