* krimo: hybrid delta-sigma-PWM modulator macro

.include krimo_quant.spice
.include krimo_logic.spice

.subckt krimo inp inn outp outn en clk avdd dvdd vref vss

* en reaches the logic only once DVDD and AVDD are valid, so every power-up starts with a hold
xpor avdd dvdd vss en en_q krimo_por

* code-to-PWM logic with the RC-tune SAR
xlogic clk en_q tune th0 th1 th2 th3 th4 th5 th6 th7 trim0 trim1 trim2 chg dis clk_t en_a rst clk_q
+ pwm_p pwm_n pwm_pb pwm_nb dvdd vss krimo_logic

* logic to AVDD
xupen dvdd avdd vss en_a en33 en33b krimo_lsup
xuprst dvdd avdd vss rst rst33 rst33b krimo_lsup
xupclk dvdd avdd vss clk_q clk33 clk33b krimo_lsup
xupchg dvdd avdd vss chg chg33 chg33b krimo_lsup
xupdis dvdd avdd vss dis dis33 dis33b krimo_lsup
xupclkt dvdd avdd vss clk_t clkt33 clkt33b krimo_lsup
xuptrim0 dvdd avdd vss trim0 trim33_0 trim33b_0 krimo_lsup
xuptrim1 dvdd avdd vss trim1 trim33_1 trim33b_1 krimo_lsup
xuptrim2 dvdd avdd vss trim2 trim33_2 trim33b_2 krimo_lsup

* RC tune: the replica against the quantizer's fourth tap, the decision back to the logic
xrctune vref vss chg33 dis33 trim33_2 trim33_1 trim33_0 vrep krimo_rctune
xcmpt avdd vss clkt33 en33b vrep tap4 tune33 tune33b krimo_cmpt
xdntune avdd dvdd vss tune33 tune krimo_lsdn

xbias avdd vss en33 en33b ib1 ib2 vcm vref krimo_bias

* first integrator
xint1 inp inn outp outn outp_b outn_b x1p x1n x1p x1n cm1 cm1 vcm ib1
+ trim33_2 trim33_1 trim33_0 rst33 en33 avdd vss krimo_int1

* second integrator: input feed-in and PWM feedback enter with the opposite sign
xint2 inn inp outn outp outn_b outp_b x1p x1n x2p x2n x2p x2n cm2 cm2 vcm ib2
+ trim33_2 trim33_1 trim33_0 rst33 en33 avdd vss krimo_int2

xquant x2p x2n clk33 en33 en33b th0 th1 th2 th3 th4 th5 th6 th7 tap4 avdd dvdd vref vss krimo_quant

* logic to VREF, then the drivers
xrefp dvdd vref vss pwm_p pwm_p25 krimo_lsref
xrefpb dvdd vref vss pwm_pb pwm_pb25 krimo_lsref
xrefn dvdd vref vss pwm_n pwm_n25 krimo_lsref
xrefnb dvdd vref vss pwm_nb pwm_nb25 krimo_lsref
xdrvp vref vss pwm_p25 pwm_pb25 outp outp_b krimo_drv
xdrvn vref vss pwm_n25 pwm_nb25 outn outn_b krimo_drv

* estimated wire loads until drawn
xwx2p x2p vss cparasitic c=150f
xwx2n x2n vss cparasitic c=150f
xwopb outp_b vss cparasitic c=200f
xwonb outn_b vss cparasitic c=200f
xwop outp vss cparasitic c=200f
xwon outn vss cparasitic c=200f
xwclk clk33 vss cparasitic c=100f
xwclkt clkt33 vss cparasitic c=10f
xwvrep vrep vss cparasitic c=20f
xwtrim0 trim33_0 vss cparasitic c=50f
xwtrim1 trim33_1 vss cparasitic c=50f
xwtrim2 trim33_2 vss cparasitic c=50f
xwvcm vcm vss cparasitic c=100f
xwen en_q vss cparasitic c=5f
.ends krimo
