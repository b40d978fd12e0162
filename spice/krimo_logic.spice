* Code-to-PWM logic: Verilated krimo_pwm between bridges, kit buffers on the outputs

.subckt krimo_logic clk en tune th0 th1 th2 th3 th4 th5 th6 th7
+ trim0 trim1 trim2 chg dis clk_t en_a rst clk_q pwm_p pwm_n pwm_pb pwm_nb dvdd vss

* input pins
* One threshold pair serves DVDD 1.08 to 1.32 V, because the drivers swing rail to rail.
* Each pin carries the input capacitance of a kit buffer.
.model logic_in adc_bridge in_low=0.5 in_high=0.6 rise_delay=10p fall_delay=10p
ain [clk en tune th0 th1 th2 th3 th4 th5 th6 th7]
+ [d_clk d_en d_tune d_th0 d_th1 d_th2 d_th3 d_th4 d_th5 d_th6 d_th7] logic_in
cclk clk vss 2.3f
cen en vss 2.3f
ctune tune vss 2.3f
cth0 th0 vss 2.3f
cth1 th1 vss 2.3f
cth2 th2 vss 2.3f
cth3 th3 vss 2.3f
cth4 th4 vss 2.3f
cth5 th5 vss 2.3f
cth6 th6 vss 2.3f
cth7 th7 vss 2.3f

* decisions registered on the falling clock edge
* The Verilated logic cannot take back an event once ngspice rejects the step that
* held it, and steps are rejected while the comparators regenerate. These flops hand
* th and tune over only at the falling edge inside slot 7 (tune's is in the step
* after clk_t), where every decision has settled, and the logic samples them at the
* next rising edge as before. The comparators and lsdn must decide within that
* half clock (31.25 ns) of the strobe. The flops answer 5 ns after the edge because
* the shim drops an input that arrives in the same step as an edge that changed its
* outputs (the odd-code pulses launch on this edge).
.model logic_fall d_inverter rise_delay=1p fall_delay=1p input_load=1f
.model logic_register d_dff clk_delay=5n set_delay=1p reset_delay=1p ic=0
+ rise_delay=1p fall_delay=1p data_load=1f clk_load=1f
.model logic_low d_pulldown load=1f
aclk_fall d_clk d_clk_n logic_fall
alow d_low logic_low
aregister_tune d_tune d_clk_n d_low d_low r_tune r_tune_n logic_register
aregister_th0 d_th0 d_clk_n d_low d_low r_th0 r_th0_n logic_register
aregister_th1 d_th1 d_clk_n d_low d_low r_th1 r_th1_n logic_register
aregister_th2 d_th2 d_clk_n d_low d_low r_th2 r_th2_n logic_register
aregister_th3 d_th3 d_clk_n d_low d_low r_th3 r_th3_n logic_register
aregister_th4 d_th4 d_clk_n d_low d_low r_th4 r_th4_n logic_register
aregister_th5 d_th5 d_clk_n d_low d_low r_th5 r_th5_n logic_register
aregister_th6 d_th6 d_clk_n d_low d_low r_th6 r_th6_n logic_register
aregister_th7 d_th7 d_clk_n d_low d_low r_th7 r_th7_n logic_register

* verilated RTL
* The shim takes vector bits most significant first: in[10] (tune) down to in[0] (clk),
* and out[12] (trim2) down to out[0] (pwm_p). The delay stands for clock to output.
.model logic_core d_cosim simulation="$ROOT/build/logic/krimo_pwm.so" delay=200p
acore [r_tune r_th7 r_th6 r_th5 r_th4 r_th3 r_th2 r_th1 r_th0 d_en d_clk]
+ [d_trim2 d_trim1 d_trim0 d_chg d_dis d_clk_t d_en_a d_rst d_clk_q d_pwm_nb d_pwm_pb d_pwm_n d_pwm_p] logic_core

* output stage
* Each output leaves through a kit inverter driven from its complement, as a
* flop's inverted output would drive it: two transistors where a buffer has four,
* for the whole-macro run time. The internal swing is DVDD, so the inverters leak
* nothing at any corner.
.model logic_not d_inverter rise_delay=1p fall_delay=1p input_load=1f
anot_trim0 d_trim0 n_trim0 logic_not
anot_trim1 d_trim1 n_trim1 logic_not
anot_trim2 d_trim2 n_trim2 logic_not
anot_chg d_chg n_chg logic_not
anot_dis d_dis n_dis logic_not
anot_clk_t d_clk_t n_clk_t logic_not
anot_en_a d_en_a n_en_a logic_not
anot_rst d_rst n_rst logic_not
anot_clk_q d_clk_q n_clk_q logic_not
anot_pwm_p d_pwm_p n_pwm_p logic_not
anot_pwm_n d_pwm_n n_pwm_n logic_not
anot_pwm_pb d_pwm_pb n_pwm_pb logic_not
anot_pwm_nb d_pwm_nb n_pwm_nb logic_not
.model logic_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ input_load=1f t_rise=100p t_fall=100p
aout [n_trim0 n_trim1 n_trim2 n_chg n_dis n_clk_t n_en_a n_rst n_clk_q n_pwm_p n_pwm_n n_pwm_pb n_pwm_nb]
+ [i_trim0 i_trim1 i_trim2 i_chg i_dis i_clk_t i_en_a i_rst i_clk_q i_pwm_p i_pwm_n i_pwm_pb i_pwm_nb] logic_out
xtrim0 trim0 i_trim0 dvdd vss sg13g2_inv_1
xtrim1 trim1 i_trim1 dvdd vss sg13g2_inv_1
xtrim2 trim2 i_trim2 dvdd vss sg13g2_inv_1
xchg chg i_chg dvdd vss sg13g2_inv_1
xdis dis i_dis dvdd vss sg13g2_inv_1
xclk_t clk_t i_clk_t dvdd vss sg13g2_inv_1
xen_a en_a i_en_a dvdd vss sg13g2_inv_1
xrst rst i_rst dvdd vss sg13g2_inv_1
xclk_q clk_q i_clk_q dvdd vss sg13g2_inv_1
xpwm_p pwm_p i_pwm_p dvdd vss sg13g2_inv_1
xpwm_n pwm_n i_pwm_n dvdd vss sg13g2_inv_1
xpwm_pb pwm_pb i_pwm_pb dvdd vss sg13g2_inv_1
xpwm_nb pwm_nb i_pwm_nb dvdd vss sg13g2_inv_1

.ends krimo_logic
