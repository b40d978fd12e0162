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

## RC tune

The tune trims C1 and C2 against a replica of Rin·C1 during the hold. krimo_rctune
charges its bank Crep from VREF through Rrep, and krimo_cmpt compares vrep with
ladder tap t4 (0.475 VREF, 1.1875 V) at the end of a fixed charge time. Rrep is 48
Rin units in series (six Rin strings, 119 kΩ) with a charge switch a sixth the size
of the Rin enable switch. Crep is C1's bank with units of a quarter of the C1 unit,
ten fixed and binary bits of 1, 2 and 4 behind thick-oxide switches at vrep. So
Rrep·Crep = 1.5 Rin·C1 at every code. The fixed units are a little smaller than
the bit units (16.55 µm against 17.23 µm), because 0.34 pF at vrep is not in the
bank: the comparator's 0.25 pF sampling cap, the switch junctions, the rppd
capacitance and 20 fF of estimated wiring. The layout must refit the fixed part to
the extracted vrep, since every 10 fF there moves the ratio by 0.13 % at code 7
and 0.22 % at code 0.

Each SAR bit takes 12 clocks of 62.5 ns, so three bits fit from clock 2 to clock 38
of the 48-clock hold:

| clocks | logic output | what happens |
|---|---|---|
| 2 | dis | the trial code is applied and Crep is emptied (1.4 µV left at worst) |
| 8 | chg | Crep charges from VREF through Rrep for 500 ns |
| 1 | none | vrep holds, so skew between chg33 and clk33 does not matter |
| 1 | clk_t | the comparator samples vrep and t4 and latches, and tune is valid 17 ns after clk33 rises at worst |

tune is high when vrep ended above the tap. The replica RC is then short, and the
trial bit stays. Rrep carries current only while chg charges Crep, so the replica
draws nothing outside the tune, but the logic must never assert chg and dis
together. With x = -ln(1 - 0.475) = 0.644, vrep reaches the tap after 500 ns
when Rrep·Crep = 776 ns, which is 1.5 × 517 ns. We put that threshold at 500 ns ×
√(15/14), the geometric middle of codes 4 and 5, so a nominal Rin·C1 of 500 ns sits
in the middle of code 4. To move the target, the threshold in terms of Rin·C1 is
N × 62.5 ns / (1.5 x) for N charge clocks and a tap at VREF (1 - e^-x). vrep
moves by VREF x e^-x = 0.85 V per unit of ln(RC), so half a trim step is 24 mV at
code 7, 29 mV at code 4 and 37 mV at code 1.

The replica against a copy of Rin and the C1 bank (rctune bench, schematic, one
run at each corner):

| corner | worst ratio error over codes 0 to 7 (track_pct) | code | Rin·C1 at that code against 500 ns | smallest SAR margin |
|---|---|---|---|---|
| tt | 0.17 % | 4 | +0.03 % | 27.0 mV |
| slow_cold | 0.30 % | 2 | +2.67 % | 8.7 mV |
| slow_hot | 0.56 % | 1 | -2.74 % | 17.0 mV |
| fast_hot | 0.59 % | 7 | +0.61 % | 19.2 mV |

The codes are those of the real comparator, which agreed with vrep against the tap
at every code and corner (cmp_wrong = 0). At tt, code 4 ends at vrep = 1214.7 mV
against a tap of 1187.7 mV. Over eight mismatch samples at tt (replica, tap and the
integrator copy) the code stays 4, the ratio error at code 4 runs from 0.01 to
0.48 % (σ 0.16 %) and the smallest SAR margin from 23.5 to 26.3 mV.

The tune comparator (cmpt bench, schematic), with t4 from the ladder, the two idle
flash comparators on that tap, and the replica at code 4 on vrep:

| corner | offset without mismatch | decision at 1 mV (clk33 to q) | to tune through lsdn | tap disturbance |
|---|---|---|---|---|
| tt | -0.61 mV | 10.1 ns | 10.4 ns | 28.9 mV |
| slow_cold | -0.25 mV | 11.1 ns | 11.6 ns | 22.7 mV |
| slow_hot | -0.14 mV | 16.6 ns | 17.0 ns | 22.3 mV |
| fast_hot | -0.92 mV | 10.9 ns | 11.2 ns | 36.0 mV |

Over eight mismatch samples at tt the offset runs from -3.18 to +0.88 mV, with a
mean of -0.83 mV and σ = 1.34 mV, well inside 5 mV. Eight samples pin σ only to
within a factor of about 1.5 either way. The threshold moves by at most 0.04 mV with
the last decision, q is low and qb high when disabled with the strobe still
running, and the supply current between strobes is below 0.01 µA at every corner.
A 3σ offset of 4 mV is 0.5 % of RC, and 3σ of replica mismatch another 0.5 %.

**The quantization alone can exceed 5 % between the corners.** With the threshold
centred on the code 4 step, the trimmed Rin·C1 at code c can land anywhere from
1.035 (10 + c)/(11 + c) - 1 to +3.5 %, and the low end reaches -5.2 % at code 1
and -4.5 % at code 2. A process between slow_cold and slow_hot (RC factor 1.21 to 1.24) ends
on code 1 at up to -5.2 % before offset and mismatch. At the four corners the
trimmed errors stay within ±2.8 %. A bank with a finer step at the low codes, or a
threshold that depends on the code, would be needed to hold ±5 % at 3σ over the
whole range.

**Kickback from a plain StrongARM moved the threshold by more than 80 mV.** Tap t4
sits behind 62.5 kΩ of ladder, vrep on about 6 pF. In a first version without
sampling, run in a copy of the cmpt bench, the tail lifted t4 by 375 mV at tt and
275 mV at slow_cold as it switched on, and the latch decided long before the tap
recovered. The comparator now samples both inputs on equal 0.25 pF caps through
NMOS switches that open on the strobe, and the tail turns on two inverter delays
later, so the kick lands alike on both caps and never reaches the ladder. What the
tap still sees is the dip of 22 to 36 mV as its switch opens, which settles with
about 62.5 kΩ × 0.35 pF (22 ns), long before the next bit.

**An offset that followed the last decision.** With the NOR output latch of
krimo_cmp on o1 and o2, the threshold after a high decision lay 3.7 mV (tt) and
6.8 mV (fast_hot) above the one after a low decision, in the same copy of the
bench. The latch gates load o1 and o2 differently depending on what the latch
holds. Two equal inverters now buffer o1 and o2 into a NAND latch, and the
difference (hysteresis_mv) is below 0.04 mV.

**Offset σ of 8.6 mV at the first sizing.** A 12u/1u pair on a strong 10u tail with
0.45 µm latch devices gave σ = 8.6 mV over 12 seeds at tt in the same copy of the
bench, mostly from the pair and both latch pairs. Besides the Vth term, the kit's
thick-oxide mismatch has a 3 nm spread of L and W per device, so a 1 µm pair at
more than 1 V of overdrive loses 0.3 % of its β to it, which is a few mV. A 12u/3u
pair, 1 µm latch devices and a starved 1u/2u tail, which keeps the pair's
overdrive well below 1 V, brought it to the figures above.

**The replica was first fitted to a reading of Rin·C1 that counted the junctions at
vg.** A reading from the phase of vg against the input puts the switch junctions at
vg in parallel with C1, and read 502.7 ns at code 4 at tt against 500.2 ns. In the
integrator the OTA holds vg, so those junctions carry no signal. The rctune bench
now reads Rin at DC and C1 from the plate the OTA drives with vg held, and the
fixed part was refitted.

**The replica ratio spreads by 1.2 % over the corners.** The resistor units track
exactly, but the charge switch works at vrep (0 to 1.19 V) while the Rin switch
sits at 1.25 V, so their Ron move differently with supply and temperature, and the
0.34 pF at vrep does not follow the cmim corners. A 1.5u charge switch narrowed the
spread at code 0 only from 1.11 to 1.06 %, so we kept the scaled 2.2u and centred
the ratio at tt (+0.17 %) between slow_hot (-0.56 %) and fast_hot (+0.59 %).

**'Timestep too small' in the comparator benches.** With the signoff reltol of
1e-3, and with lsup or a kit buffer in the enable path, a few bisection runs
stopped as the latch flipped, always reporting a node of the enable path. Neither
a 10 fF wiring load there nor a gmin change cured it on every sample. The cmpt and
cmp_offset benches now set reltol 1e-4 in the deck and drive en33, en33b and clk33
at AVDD through 1 kΩ, after which every corner and sample ran.

**Flash comparator offset, inside the quantizer.** The cmp_offset bench bisects x2
against th4 (t5 - t4, +125 mV) and th7 (t8 - t1, +875 mV) with the whole quantizer,
so each tap carries its two comparators and its wiring. krimo_cmp was not changed.

| corner, run | th4 offset | th7 offset | th4 hysteresis | th7 hysteresis |
|---|---|---|---|---|
| tt | -7.9 mV | -27.5 mV | 8.1 mV | 10.8 mV |
| slow_cold | -12.1 mV | -47.0 mV | 3.6 mV | 5.7 mV |
| slow_hot | -13.1 mV | -60.4 mV | 6.4 mV | 8.9 mV |
| fast_hot | -7.0 mV | -24.0 mV | 16.7 mV | 19.6 mV |
| tt, 8 mismatch samples | mean -5.8, σ 9.7 mV | mean -23.8, σ 20.4 mV | 7.8 to 8.5 mV | 10.1 to 11.0 mV |

σ at th4 is inside the 15 mV budget, and σ at th7 is not. The systematic part has
the causes we met in the tune comparator. The taps sit behind 55 to 62 kΩ while int2
drives x2, so the tails' kick moves the taps and not x2, and we expect it to grow
with the spread of the four input gates, which is largest at th7. The NOR latch gives the
threshold a dependence on the last decision, so it moves against the last code.
Sampled inputs and the buffered latch of krimo_cmpt should remove most of both, as
they did there.
Note also that krimo_cmpt keeps its 0.25 pF sampling cap on t4 while the loop runs,
so th3 and th4 will see a smaller kick on t4 than the other thresholds on their
taps.
