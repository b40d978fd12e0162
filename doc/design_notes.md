# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures
name the bench and corner that gave them (`signoff sim signoff/krimo.toml BENCH
--corner CORNER` on the schematic).

## Noise bench sanity

Before the noise bench was trusted we checked that the kit's poly resistors make
noise in ngspice's .noise. A lone 20 kΩ rppd (19 999 Ω at 27 °C) reads
18.21 nV/√Hz, against 18.2 nV/√Hz for 4kTR, and a lone enable switch reads 1.006
times 4kT·Ron (183 Ω). The noise bench runs both checks every time and prints
the sentinel 1000 for `in_uvrms` when either is off by more than a few percent.
The kit's fully-on thick-oxide NMOS switch gave no negative noise at -40, 27 and
125 °C in this bench.

## Integrators

**First-sizing noise of 17.2 µVrms.** The 1/f noise of the NMOS loads (18u/2u,
about 13 µVrms) and of the PMOS pair (200u/1u, about 9 µVrms) dominated. The pair
went to 400u/1.2u in weak inversion and the loads to 18u/6u at a higher overdrive,
which gave 9.0 µVrms at tt (noise bench).

**Common-mode phase margin of 41.5°.** The larger load gates put a pole at cmi,
which was driven by a 20 µA diode. The CMFB tail went from 40 to 80 µA and the
diode to 12u/6u, for 58.6° at tt (ota1 bench).

**Operating point failed at slow_cold.** The rppd strings gave singular-matrix
steps, and gmin stepping, source stepping and the transient operating point all
failed. The three integrator benches now set `.nodeset` values near the working
point.

**PMOS switches at VCM.** An sg13_hv PMOS with its n-well at AVDD has |Vth| near
1.3 V at a source of 1.25 V, so it barely conducts. Every switch at a virtual
ground or capacitor plate is an NMOS, and en33b is not needed inside the
integrators.

## Bias, ladder and comparator

**Bias current of 174 µA in place of 10 µA.** The beta multiplier's resistor was
about 5 kΩ, and the core runs in strong inversion, where the current goes as
1/R². A 110 µm rppd of about 28.7 kΩ gives 10.2 µA at tt (bias bench). The
constant-gm current then moves from 7.3 µA at slow_cold to 15.9 µA at fast_hot,
which the integrators are sized for.

**Ladder taps up to 0.47 mV off.** The 20 µm enable switch at the bottom of the
string measured about 69 Ω. At 40 µm the worst tap is 0.23 mV off at tt
(ladder bench).

**Comparator cases failed at a shifted common mode.** The first comparator bench
put xp and xn at another common mode than the reference pair, so the two input
pairs of the dual-difference stage had unequal gm and the threshold moved. In the
loop both pairs sit at VCM, and the bench now tests at 1.25 V. The threshold of a
dual-difference comparator does move when the x2 common mode drifts from VCM, so
int2's CMFB must hold it.

## Level shifters and drivers

**lsref rise and fall 0.95 ns apart.** The slow edge went through the weak
cross-coupled PMOS. A 1 µm PMOS, 8 µm pull-downs and a low-threshold output
buffer brought it to -0.12 ns at tt. A 2 µm PMOS was worse at slow_cold
(-0.72 ns). Without the balancing dummy, in the leaner cell, it is -0.087 ns at
tt and -0.056 ns at slow_cold (levels bench).

**lsref and drv together 0.17 to 0.21 ns apart.** Skewing the P/N ratio of the
first two driver stages cancels the rest. With the leaner lsref the rise/fall
difference from the logic's buffer to outp is +0.030 ns at tt, +0.054 ns at
slow_cold and +0.056 ns at fast_hot (drv bench), inside the 0.1 ns that codes
±4 allow.

**lsref kept its last state when DVDD was lost.** Both inputs of the
cross-coupled pair go low and the latch holds. A detector made of an NMOS diode
from VREF and a 2 µm long PMOS gated by DVDD now pulls the output low in 2 to
28 ns. A first detector that relied on leakage took over 20 µs, and one with
0.45 µm lengths leaked 9 nA at fast_hot.

**lsup reaches its DVDD-low state only through leakage.** After DVDD drops with
out high, out was still high 20 µs later at tt. The DC state is right, but en33
would stay high that long. The lsref detector does not carry over to the 3.0 to
3.6 V AVDD range, so this stays open in the pending list.

## Run time of the quantizer

The eight comparators held 264 of about 580 MOSFETs and the eight lsdn another
80, and each Newton iteration of the whole macro is dominated by PSP103
evaluations. The comparator now takes its strobe from one inverter of clk33 and
latches o1 and o2 in a NOR latch forced by en33b (24 devices in place of 33),
and lsdn is a thick-oxide inverter on DVDD followed by a thin-oxide one (4 in
place of 10). Decision time at 1 mV went from 1.04 to 0.86 ns at tt and from
1.17 to 1.02 ns at slow_cold (cmp bench).

**The first netlist of the leaner comparator had every PMOS source and drain
swapped.** The kit's PMOS symbol has its source on top. The devices are
symmetric, so it showed only in the labels, which are now right.

## Logic and co-simulation

**Logic edges late by up to one time step.** adc_bridge sees the clock only at
analog time points, so logic edges land 0.3 to 0.9 ns late. That is the 0.01-slot
duty error and most of the 0.8 ns centring figure of the cosim bench, and it is
common to both outputs. A kit buffer on the clock input makes the edges exact
but doubles the run time, so it is left out.

**vlnggen builds only from a .v file and exits 0 when Verilator fails.** The make
rule builds from a .v copy in build/logic and checks that the library exists.

**Two d_cosim instances of one library share state.** ngspice's Verilator shim
keeps its outputs in a static variable, so the macro has exactly one instance.

**Control-block pitfalls.** `<` and `>` inside an ngspice control block are
redirections (use `lt` and `gt`), and `compose ... values 4 -4 -3` is read as
arithmetic, so negative values go in parentheses.

## Power-on reset

**Threshold spread of 0.2 to 0.3 V.** Most ratios of the DVDD detector moved the
release by 0.2 to 0.3 V across corners. The spread shrinks as the trip point
rises, and the chosen ratio releases between 0.85 and 0.99 V (por bench, four
corners), with only about 13 mV to spare at slow_cold. It rests on short- and
narrow-channel effects and has not been run with mismatch.

**Release after 141 ns.** With a 4 µm charger a 100 ns DVDD ramp released too
early at fast_hot. A 10 µm charger gives at least 332 ns.

**en_q glitch after a dip at slow_cold.** At -40 °C the DVDD logic could not pull
done low within 2 µs of a dip to 0.3 V, and en_q rose to about 0.5 V as DVDD came
back. Two NMOS driven by the dip detector now pull done and en_q low.

**A dip to 0.55 V is missed at slow_cold.** The stored node only creeps up to
about 0.85 V at 1.08 V DVDD, which leaves 0.3 V of gate drive against a 0.44 V
threshold. Two attempts (a wider pull-up, a weaker pull-down) did not change it.
It stays open in the pending list; a dip to 0.3 V re-arms at every corner.

## Whole-macro run time

**The first 16 µs run took 26 minutes.** ngspice lowers trtol to 1 wherever
XSPICE devices are present, and each Newton iteration costs about 8 ms, which
goes almost all into PSP103 evaluations of about 580 MOSFETs. With `set
xtrtol=7` and reltol 1e-3 the same run took 8.3 minutes (19 926 time points,
60 703 iterations). The window figures agree: at tt and vin = 1 V the slow run
gave transfer_pct 0.131 % and the fast one 0.146 %. A maximum step of 2 ns
turned out faster than 10 ns or none, because the step control otherwise
oscillates between the PWM edges.

**Codes in the loop.** From the period averages of the signoff run's dc bench at
tt, from 8 µs on, the codes at vin = 1 V run 2 2 1 3 0 2 3 0 2 2 1 2 2 1 2 and at
-1 V the mirror image; the mean is the expected 26/16 code. The review's
difference-equation model gave codes 1 to 3; the transistor loop also visits 0,
so x2 swings a little wider than that model. At vin = 0 the netlist is exactly
symmetric and every period plays code 0.

**slow_cold runs took three times as long as tt.** The time points were the same
(about 17 500 for 16 µs), but each iteration cost twice as much: switches that
are off leave nodes floating, and at -40 °C their leakage is so small that the
matrix is badly conditioned. `.option rshunt=1e12` (1 TΩ from every node to
ground, a few nA in all) cut a 7 µs slow_cold run from 335 s to 178 s with the
same iterations and time points.

**The wake and pd benches found no operating point at slow_cold.** With the
supplies constant from t = 0, ngspice's operating point and its transient
fallback both failed ('timestep too small'): the comparator and level-shifter
latches offer several solutions at once. The supplies now ramp from zero in
100 ns before en rises, as in the dc bench, which gives a trivial start and is
closer to the part's own power-up.

**The window identity at vin = 1 V.** The same two runs read the window average
0.29 % high and 1.62 % low: the loop settled into
different code sequences, and one window held one code (1.92 %) fewer than the
other. transfer_pct, which adds back the first integrator's charge, moved by
0.015 % between them.

## DC transfer at fast_hot

**The dc row misses at fast_hot: the window reads 2.48 % of full scale high at
±1 V.** At fast_hot the RC products are about 0.82 of nominal (bcs rppd and
cap_cmim, 125 °C), and with C1 and C2 held at mid-scale the loop runs hotter:
x1 reaches 1.89 V and x2 1.68 V differential, and x1 moves by 0.98 V across the
8 to 16 µs window (dc bench, fast_hot, vin = 1 V). transfer_pct adds back the
charge term with the nominal Rin·C1 and reads 0.588 %. Computed from the same
run's table with the corner's own values (Rin 18.3 kΩ, C1 22.5 pF) it is
0.046 %, so most of what is left is the estimator's nominal RC, and the loop's
own DC transfer is fine. The RC tune, which trims C1 and C2 back to nominal RC,
is the cure for both; until it exists the dc row stays open at fast_hot.

## Mismatch at tt

**Idle toggling after wake-up, as the review predicted.** Over the eight wake
samples of the signoff run the largest pop is 1.93 % of full scale, just under
the 2 % bound; one sample never settles within 1 % (its 16-period average keeps
catching one code of a ±1 pair, 1.92 %) and another settles at 20.6 µs. The
corner runs, whose netlist is symmetric, all wake at 13.08 µs with no pop. A
chopped ota1 is the planned cure.

**Two offset samples stop with 'timestep too small'.** Of the twelve dc samples
at vin = 0, seeds 3 and 5 stop at 10.2 and 13.3 µs with no recorded cause. The
other ten give -1.14 to 1.25 mV of input offset. The stretch row is therefore
not measured, and the case is open in the pending list.

## Start-up and power-on reset

The bias starts from a static start-up. While en33 is high, a long, weak PMOS (MP5,
about 1 µA) pulls node st up, and MN10 joins pb to nb, so current flows through MP2
and MN1 until the core runs. MN9, twice MN1, then pulls st to ground, and MN10 sits
with a negative gate-source voltage. With en33 low, MN11 holds st low and MP5 is
off, so the disabled cell draws only leakage. Nothing depends on an edge, so a slow
AVDD ramp or a dip with en high starts the core as well as an enable does.

krimo_por holds en_q low until both supplies are valid. The AVDD detector is a
narrow PMOS diode (MPA) and a wide NMOS diode (MNA) in series from AVDD into node
as. While the reset is armed (done low) MNL loads as with about 1 µA, and as rises
once AVDD passes 2.66 to 2.85 V, where MSA pulls n2 down against MDQ. That current
is close to the narrow PMOS's zero-temperature-coefficient point, which keeps the
trip steady over temperature. Once done, MNL and MDQ are off, and only a 8 to 38 nA
load (MNW) and a weak sense (MSB against MWQ on n3) stay on. They trip when AVDD
falls below 1.3 to 2.2 V, so the two trips give the detector a wide hysteresis.
Either sense pulls aok low, the NAND with the DVDD detector's ok dumps the delay
capacitor, and the armed detector then holds en_q low until AVDD is back above its
upper trip, followed by the usual delay of at least 330 ns. CCA (150 fF from AVDD to
as) drags as down on a fast drop, so a short dip is seen within a few hundred
nanoseconds. A quarter copy of MPA (MPZ) against MNZ, whose gate is DVDD, is a
second DVDD dip detector powered from AVDD. When DVDD drops fast, MNW lets go of as,
and while the stack recharges as the copy lifts node x, which pulls c, done and en_q
low through thick-oxide NMOS.

The bias bench has four cases: an enable step, AVDD and VREF ramping together in 1
µs and in 100 µs, and a 2 µs AVDD dip to 1.0 V with VREF staying at 2.5 V. The slow
ramp is timed from its end and the dip from AVDD being back, and a case that is
inside its bands by then reads 0. The por bench adds AVDD ramps of 1 µs and 100 µs
with DVDD up and en high, a 2 µs AVDD dip to 1.0 V with 100 ns edges and the same
dip with 10 µs edges.

| bias bench | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| start_step_us | 0.742 | 0.868 | 0.895 | 0.632 |
| start_ramp_us (1 µs ramp) | 1.450 | 1.557 | 1.577 | 1.360 |
| start_slow_us (100 µs ramp) | 0 | 0 | 0 | 0 |
| start_dip_us | 0.016 | 0.020 | 0.014 | 0.011 |
| start_us | 1.450 | 1.557 | 1.577 | 1.360 |
| ib1_ua | 10.19 | 7.27 | 11.55 | 15.88 |
| i_on_ua (bias, loads and VCM divider) | 33.71 | 24.91 | 37.08 | 50.59 |
| i_off_ua | 0.0003 | 0.0003 | 0.0006 | 0.0011 |

On the 100 µs ramp the reference current is inside its 5 % band once AVDD reaches
2.53 V at tt, and vcm follows VREF to its end.

| por bench | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| release_avdd_100us_v, AVDD at release | 2.838 | 2.845 | 2.659 | 2.771 |
| release_delay_avdd_1us_ns, from AVDD at 2.5 V | 521 | 627 | 810 | 449 |
| early_avdd_max_v, en_q below 2.5 V of AVDD | 0.087 | 0.081 | 0.195 | 0.054 |
| refire_avdd (2 µs dip to 1.0 V) | 1 | 1 | 1 | 1 |
| refire_avdd_fall_ns, from AVDD at 2.5 V | 182 | 107 | 267 | 342 |
| refire_avdd_delay_ns, from AVDD back at 2.5 V | 378 | 475 | 742 | 339 |
| refire_avdd_slow (same dip, 10 µs edges) | 1 | 1 | 1 | 1 |
| refire_avdd_slow_v, AVDD when en_q falls | 1.853 | 2.182 | 1.514 | 1.288 |
| refire_055 (DVDD dip to 0.55 V) | 1 | 1 | 1 | 1 |
| i_avdd_na, released | 25.9 | 10.6 | 17.8 | 45.7 |
| i_static_ua, DVDD, released | 0.029 | 0.023 | 0.023 | 0.102 |
| i_dvdd_armed_ua, DVDD up and AVDD low | 16.1 | 12.4 | 9.1 | 19.4 |

The DVDD figures of the older cases (release levels, delays, follow time) are as
before. With the new cells the pd bench at fast_hot reads i_ua = 0.584 µA (AVDD
0.106 µA, DVDD 0.478 µA) against 0.49 µA before, and the dc bench at tt with vin = 1
V reads err_pct 0.915 %, transfer_pct 0.081 % and 4.57 mW, as in the last signoff
run. The dc and wake benches were not run at the other corners.

**The enable kick did not fail in simulation.** On the new bias cases the old kick
(XC1 with MN6 to MN8) also started on the 100 µs ramp and after the dip, with
start_us 1.45 µs at tt and 1.56 µs at slow_cold. The likely reason is that with en33
tied to AVDD the ramp and the dip's rising edge still kick, and the core's loop gain
of four in weak inversion (MN2 is four times MN1) grows a few nanoamperes into a
full start. With the injector MN10 removed, so that no start-up is left, the bench
reads 1000 at slow_cold in all four cases, and at tt in the enable case, so it does
see a missing start-up. We replaced the kick anyway, because it relies on an edge
and on the models' leakage.

**The start-up pull-up drew 2.3 µA.** MP5 at 0.5u/20u raised i_on_ua from 32.79 to
35.09 µA at tt. At 0.5u/50u it adds 0.9 µA (33.71 µA) with no change in start time
(bias bench, tt and fast_hot).

**The AVDD trip moved by 0.38 V with a weak load.** A load of 90 to 390 nA keeps
both diodes in weak inversion, and the trip went from 2.25 V at fast_hot to 2.63 V
at slow_cold. A grid of diode and load sizes at about 1 µA gave no spread below 0.19
V, always with slow_hot lowest, and the chosen sizes release at 2.66 to 2.85 V on
the 100 µs ramp. These were DC sweeps of the detector alone in scratch decks at the
four corners. The release at 2.85 V leaves 0.15 V to the 3.0 V supply at slow_cold,
and neither trip has been run with mismatch.

**A capacitor memory for AVDD dips, like the DVDD one, did not work.** We first
copied the DVDD dip detector: a diode-charged node ka and a PMOS that fires when
AVDD falls a threshold below it. Each pull-down for its output failed somewhere. One
gated by DVDD drained ka faster than AVDD fell, so the output reached only 0.36 V at
fast_hot. One switched by s1 ended the pulse as soon as c crossed the inverter
threshold, c recharged from 0.58 V before the detector was armed, and en_q came back
during the dip at fast_hot. One gated by as drained ka on a dip with 10 µs edges,
which was missed at all four corners (por bench, refire_avdd_slow = 0). Leakage
alone left the output floating at 0.2 to 0.6 V. Keeping the level detector on at
rest with a weak load fixed all of these, since it sees the level of AVDD whatever
its slope.

**The trip at rest was 1.0 V at fast_hot.** With only the wide armed sense MSA on
n2, the detector at rest tripped only when AVDD fell to 1.0 V at fast_hot, so the
1.0 V dip was just seen. A separate weak sense (MSB, 0.3u/2u) against a pull-up of
20 to 35 nA on n3 raised it to 1.29 V at fast_hot, and 2.18 V at slow_cold
(refire_avdd_slow_v).

**A fast dip took 1.5 µs to be seen at fast_hot.** The 38 nA load discharges as
slowly. CCA couples the drop into as, and en_q now falls 107 to 342 ns after AVDD
passes 2.5 V (por bench, refire_avdd_fall_ns).

**The por bench gave no figures at slow_cold.** signoff voids a run in which a
measure finds nothing and other figures use it, and the DVDD dip to 0.55 V at
slow_cold never re-released, so the measure again_d found nothing (por bench as it
stood, slow_cold). Every crossing of en_q is now the first sample past the level,
found with vecmin over the time vector, and reads 1 s when there is none, so all
corners report.

**The por bench's DVDD dip to 0.55 V now re-arms at slow_cold.** This is the third
recorded attempt at por_dip_slow_cold, after the wider pull-up and the weaker
pull-down above. MPZ, a quarter of MPA, carries 2 to 10 nA at rest into node x
against MNZ, whose gate is DVDD. When DVDD drops, MNW lets go of as, and while the
stack recharges as (and CCA) MPA and its copy conduct, x rises toward AVDD, and
three thick-oxide NMOS pull c, done and en_q low. refire_055 (100 ns edges) is now 1
at all four corners, and at slow_cold en_q falls 488 ns after the dip begins (a copy
of the por bench with one more print). It adds 2 to 8 nA to the AVDD current, and it
holds en_q within 2 mV of ground during the DVDD ramps at tt and the slow corners
(early_max_v, 0.08 to 0.23 V before).

This is a dynamic detector, not a level detector, because its current copies MNW,
whose gate is DVDD. A scratch deck with slower 0.55 V dips shows its reach. With 1
µs edges the dip re-arms at slow_cold (x reaches 0.82 V) but not at tt, where
neither detector fires and en_q only follows DVDD down to 0.55 V. With 10 µs edges
it re-arms at neither corner. A true DVDD level detector needs a current from AVDD
that does not come from DVDD. By our estimates the cheap ones (long devices, diode
chains) either draw too much at fast_hot or vary by orders of magnitude over the
corners. The slow 0.55 V dip stays open in the pending list.

**DVDD current while AVDD is low.** While done is low, MDP and MDN fight in the DVDD
detector, as they always did for the 330 ns of the delay. With DVDD up and AVDD
still low this now lasts until AVDD comes, and the reset draws 9 to 19 µA from DVDD
(i_dvdd_armed_ua). The power-down row is measured with both supplies up, where it
draws 0.02 to 0.10 µA from DVDD.
