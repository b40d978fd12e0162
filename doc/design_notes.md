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
