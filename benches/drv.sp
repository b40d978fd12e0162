krimo drivers: Ron, edge skew, and rise-fall match from the logic through lsref and drv

vss vss 0 0
vdvdd dvdd 0 {dvdd}
vvref vref 0 {vref}
vground vground 0 1.25

* logic outputs: pwm high 20 to 120 ns, its complement opposite, each through the
* kit inverter that drives it in the logic, from its inverse
vpwm pwm_source 0 pwl(0 {dvdd} 20n {dvdd} 20.2n 0 120n 0 120.2n {dvdd})
vpwmb pwmb_source 0 pwl(0 0 20n 0 20.2n {dvdd} 120n {dvdd} 120.2n 0)
xinv_p pwm pwm_source dvdd vss sg13g2_inv_1
xinv_n pwmb pwmb_source dvdd vss sg13g2_inv_1

* lsref and drv as in the macro
xref_p dvdd vref vss pwm shifted krimo_lsref
xref_n dvdd vref vss pwmb shiftedb krimo_lsref
xdrv vref vss shifted shiftedb out outb krimo_drv

* 1 pF and the feedback legs, 10 kohm to a virtual ground as worst case
cout out 0 1p
rout out vground 10k
coutb outb 0 1p
routb outb vground 10k

* Ron: last stages held on, 1 mA through each
xron vref vss vref vss ron_p ron_n krimo_drv
iron_p ron_p 0 1m
iron_n 0 ron_n 1m

.control
save v(pwm_source) v(pwmb_source) v(out) v(outb) v(ron_p) v(ron_n) v(vref) v(dvdd)
tran 0.01n 240n

meas tran dvdd_level find v(dvdd) at=1n
meas tran vref_level find v(vref) at=1n
let half_dvdd = dvdd_level/2
let half_vref = vref_level/2

* logic to out, both edges
meas tran rise trig v(pwm_source) val=half_dvdd fall=1 targ v(out) val=half_vref rise=1
meas tran fall trig v(pwm_source) val=half_dvdd rise=1 targ v(out) val=half_vref fall=1
meas tran rise_b trig v(pwmb_source) val=half_dvdd fall=1 targ v(outb) val=half_vref rise=1
meas tran fall_b trig v(pwmb_source) val=half_dvdd rise=1 targ v(outb) val=half_vref fall=1
let chain_rise_ns = rise*1e9
let chain_fall_ns = fall*1e9
let chain_skew_ns = (rise - fall)*1e9
let chain_skew_b_ns = (rise_b - fall_b)*1e9
print chain_rise_ns chain_fall_ns chain_skew_ns chain_skew_b_ns

* out against outb on complementary edges
meas tran t_out_rise when v(out)=half_vref rise=1
meas tran t_outb_fall when v(outb)=half_vref fall=1
meas tran t_out_fall when v(out)=half_vref fall=1
meas tran t_outb_rise when v(outb)=half_vref rise=1
let edge_skew_on_ns = (t_out_rise - t_outb_fall)*1e9
let edge_skew_off_ns = (t_out_fall - t_outb_rise)*1e9
print edge_skew_on_ns edge_skew_off_ns

* output edge times, 20 to 80 %
meas tran out_tr trig v(out) val={0.2*2.5} rise=1 targ v(out) val={0.8*2.5} rise=1
let out_rise_time_ns = out_tr*1e9
print out_rise_time_ns

meas tran ron_p_v avg v(ron_p) from=200n to=240n
meas tran ron_n_v avg v(ron_n) from=200n to=240n
let ron_p_ohm = (vref_level - ron_p_v)/1m
let ron_n_ohm = ron_n_v/1m
print ron_p_ohm ron_n_ohm
shell tclsh $ROOT/scripts/run_cpu.tcl
.endc
.end
