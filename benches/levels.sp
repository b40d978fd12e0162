krimo level shifters: delays, static currents and the state with the input rail off

* each shifter has its own supplies so that its static current can be read
vss vss 0 0
vavdd_dn avdd_dn 0 {vdd}
vdvdd_dn dvdd_dn 0 {dvdd}
vdvdd_up dvdd_up 0 {dvdd}
vavdd_up avdd_up 0 {vdd}
vdvdd_ref dvdd_ref 0 {dvdd}
vvref_ref vref_ref 0 {vref}
vdvdd vdvdd 0 {dvdd}
vvref vref 0 {vref}
vavdd avdd 0 {vdd}
vdvdd_dnoff dvdd_dnoff 0 {dvdd}
vvref_refoff vref_refoff 0 {vref}
vdvdd_refoff dvdd_refoff_source 0 pwl(0 {dvdd} 150n {dvdd} 150.2n 0)
rdvdd_refoff dvdd_refoff_source dvdd_refoff 10

* test inputs: 0.2 ns edges, high from 20 ns to 120 ns
vin_hv hv_source 0 pwl(0 0 20n 0 20.2n {vdd} 120n {vdd} 120.2n 0)
rin_hv hv_source in_dn 1k
vin_lv lv_source 0 pwl(0 0 20n 0 20.2n {dvdd} 120n {dvdd} 120.2n 0)
xbuf_up in_up lv_source vdvdd vss sg13g2_buf_1
xbuf_ref in_ref lv_source vdvdd vss sg13g2_buf_1

* shifters and their next stages
xdn avdd_dn dvdd_dn vss in_dn out_dn krimo_lsdn
xload_dn load_dn out_dn vdvdd vss sg13g2_buf_1
xup dvdd_up avdd_up vss in_up out_up outb_up krimo_lsup
cout_up out_up 0 200f
coutb_up outb_up 0 200f
xref dvdd_ref vref_ref vss in_ref out_ref krimo_lsref
xdrv vref vss out_ref out_ref load_p load_n krimo_drv
cload_p load_p 0 1p
cload_n load_n 0 1p

* input rail absent: each shifter must rest with out low and draw nothing.
* lsup starts from the wrong state. lsref holds out high until its DVDD falls at 150 ns.
xup_off 0 avdd vss 0 out_off outb_off krimo_lsup
.nodeset v(xup_off.xb)=0 v(xup_off.y)={vdd}
xdn_off 0 dvdd_dnoff vss 0 out_dn_off krimo_lsdn
xload_dn_off load_dn_off out_dn_off vdvdd vss sg13g2_buf_1
vin_refoff refoff_source 0 pwl(0 0 20n 0 20.2n {dvdd})
xbuf_refoff in_refoff refoff_source dvdd_refoff vss sg13g2_buf_1
xref_off dvdd_refoff vref_refoff vss in_refoff out_ref_off krimo_lsref
xdrv_off vref_refoff vss out_ref_off out_ref_off load_off_p load_off_n krimo_drv

.control
save v(avdd) v(vdvdd) v(vref) v(in_dn) v(out_dn) v(in_up) v(out_up) v(outb_up) v(in_ref) v(out_ref) v(out_off) v(outb_off)
+ v(out_dn_off) v(out_ref_off) i(vavdd_dn) i(vdvdd_dn) i(vdvdd_up) i(vavdd_up) i(vdvdd_ref) i(vvref_ref) i(vavdd)
+ i(vdvdd_dnoff) i(vvref_refoff)
tran 0.01n 240n

* delays, 50 % to 50 %
meas tran avdd_level find v(avdd) at=1n
meas tran dvdd_level find v(vdvdd) at=1n
meas tran vref_level find v(vref) at=1n
let half_avdd = avdd_level/2
let half_dvdd = dvdd_level/2
let half_vref = vref_level/2
meas tran dn_rise trig v(in_dn) val=half_avdd rise=1 targ v(out_dn) val=half_dvdd rise=1
meas tran dn_fall trig v(in_dn) val=half_avdd fall=1 targ v(out_dn) val=half_dvdd fall=1
meas tran up_rise trig v(in_up) val=half_dvdd rise=1 targ v(out_up) val=half_avdd rise=1
meas tran up_fall trig v(in_up) val=half_dvdd fall=1 targ v(out_up) val=half_avdd fall=1
meas tran upb_fall trig v(in_up) val=half_dvdd rise=1 targ v(outb_up) val=half_avdd fall=1
meas tran upb_rise trig v(in_up) val=half_dvdd fall=1 targ v(outb_up) val=half_avdd rise=1
meas tran ref_rise trig v(in_ref) val=half_dvdd rise=1 targ v(out_ref) val=half_vref rise=1
meas tran ref_fall trig v(in_ref) val=half_dvdd fall=1 targ v(out_ref) val=half_vref fall=1
let lsdn_rise_ns = dn_rise*1e9
let lsdn_fall_ns = dn_fall*1e9
let lsup_rise_ns = up_rise*1e9
let lsup_fall_ns = up_fall*1e9
let lsup_outb_rise_ns = upb_rise*1e9
let lsup_outb_fall_ns = upb_fall*1e9
let lsref_rise_ns = ref_rise*1e9
let lsref_fall_ns = ref_fall*1e9
let lsref_skew_ns = lsref_rise_ns - lsref_fall_ns
print lsdn_rise_ns lsdn_fall_ns lsup_rise_ns lsup_fall_ns lsup_outb_rise_ns lsup_outb_fall_ns
print lsref_rise_ns lsref_fall_ns lsref_skew_ns

* static currents with the input high, then low
meas tran dn_a_high avg i(vavdd_dn) from=100n to=118n
meas tran dn_d_high avg i(vdvdd_dn) from=100n to=118n
meas tran dn_a_low avg i(vavdd_dn) from=220n to=238n
meas tran dn_d_low avg i(vdvdd_dn) from=220n to=238n
meas tran up_a_high avg i(vavdd_up) from=100n to=118n
meas tran up_d_high avg i(vdvdd_up) from=100n to=118n
meas tran up_a_low avg i(vavdd_up) from=220n to=238n
meas tran up_d_low avg i(vdvdd_up) from=220n to=238n
meas tran ref_r_high avg i(vvref_ref) from=100n to=118n
meas tran ref_d_high avg i(vdvdd_ref) from=100n to=118n
meas tran ref_r_low avg i(vvref_ref) from=220n to=238n
meas tran ref_d_low avg i(vdvdd_ref) from=220n to=238n
let lsdn_static_ua = 1e6*max(abs(dn_a_high) + abs(dn_d_high), abs(dn_a_low) + abs(dn_d_low))
let lsup_static_ua = 1e6*max(abs(up_a_high) + abs(up_d_high), abs(up_a_low) + abs(up_d_low))
let lsref_static_ua = 1e6*max(abs(ref_r_high) + abs(ref_d_high), abs(ref_r_low) + abs(ref_d_low))
print lsdn_static_ua lsup_static_ua lsref_static_ua

* input rail off
meas tran off_out find v(out_off) at=238n
meas tran off_outb find v(outb_off) at=238n
meas tran dn_off_out find v(out_dn_off) at=238n
meas tran ref_off_high find v(out_ref_off) at=148n
meas tran ref_off_out find v(out_ref_off) at=238n
meas tran dn_off_i avg i(vdvdd_dnoff) from=220n to=238n
meas tran ref_off_i avg i(vvref_refoff) from=220n to=238n
let lsup_off_out_v = off_out
let lsup_off_outb_v = off_outb
let lsdn_off_out_v = dn_off_out
let lsref_before_off_v = ref_off_high
let lsref_off_out_v = ref_off_out
let lsdn_off_ua = 1e6*abs(dn_off_i)
let lsref_off_ua = 1e6*abs(ref_off_i)
print lsup_off_out_v lsup_off_outb_v lsdn_off_out_v lsref_before_off_v lsref_off_out_v lsdn_off_ua lsref_off_ua
shell tclsh $ROOT/scripts/run_cpu.tcl
.endc
.end
