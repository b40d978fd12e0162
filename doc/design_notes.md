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
is the cure for both; until it exists the dc row stays open at fast_hot. (With
the tune built, see The literal dc row at every corner.)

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
not measured, and the case is open in the pending list. (Found at its cause and
mended later; see 'timestep too small' at a comparator strobe.)

## Behavioural loop

`scripts/loop.tcl` models the loop with ideal blocks so that we can weigh element
values before int1 is drawn. It holds the two integrators as krimo.spice wires
them, the nine-level quantizer, the code-to-PWM mapping of krimo_pwm and the PWM
feedback. Differentially, with vout = outp - outn,

    C1 dx1/dt = vout/Rfb1 - vin/Rin + x2/Rg
    C2 dx2/dt = vin/Rin2 - vout/Rfb2 - x1/R12

int1 takes the resonator from x2 crossed (rgp from x2n), and int2 takes the input
and the feedback with the opposite sign, so x1 carries the error and x2 the
signal. vout is constant over each of the 16 half slots of a period, so the loop
steps exactly from one half slot to the next with the state-transition matrix
Φ = cos(ωh)·I + sin(ωh)/ω·A and its integral, where ω is the resonator's
frequency (Φ = I + h·A without Rg). A sine input goes in through its exact
forced response. A run starts as the logic does after the hold: both
integrators at zero, code 0 in the first period, and the first sample at the
start of slot 7. One factor scales every R·C of the loop. The spectrum comes
from math::fourier of tcllib, which takes about 1 s for 65 536 points.
`scripts/loop_measure.tcl` has the SNDR and the window figures, and `make loop`
runs the sweep below into build/loop/loop.md in about 4 minutes.

The model takes the plan's element values. A .op and .ac of the kit's devices
at tt and 27 °C (a scratch deck, not kept in the repository) gives the
netlists' own.

| element | model (differential) | netlist at tt |
|---|---|---|
| Rin | 20 kΩ | 8 rppd units of 2478 Ω and a 188 Ω switch, 20.01 kΩ |
| Rfb1 | 20.3125 kΩ, legs of 40.625 kΩ | legs of 40.65 kΩ with the dummy switch |
| C1 | 25 pF | 14 cap_cmim units at trim code 4, 25.000 pF |
| R12 | 123 kΩ | 123.0 kΩ |
| Rfb2 | 83.5 kΩ, legs of 167 kΩ | legs of 167.1 kΩ |
| Rin2 | Rfb2/G = 82.2 kΩ | 82.25 kΩ |
| C2 | 10 pF | 10.001 pF |
| Rg | 6.230 MΩ | rhigh of 0.5 × 1923.9 µm |
| thresholds | ±1, ±3, ±5, ±7 × 125 mV on x2 | taps at (13 + 2k)/40 of VREF |

We took Rg from the kit's model. Its rhigh reads 6.230 MΩ rather than the 5.2 MΩ
that 1360 Ω/sq over the drawn 0.5 µm width suggests, which is 1360 Ω/sq over an
effective width of 0.42 µm. That value puts the resonator at
1/(2π·√(Rg·C1·R12·C2)) = 11.50 kHz, the plan's NTF zero.

### SNDR against RC

SNDR at -1 dBFS (1.7825 V peak), on the bin nearest 1 kHz (1007.08 Hz) of a 65
536-code record after 1024 settling periods, Hann window, 20 Hz to 20 kHz with
harmonics counted as distortion. Each figure is the mean over four starting phases
of the tone, with their range (`make loop`).

| RC scale | without Rg (dB) | with Rg (dB) | plan, without Rg (dB) |
|---|---|---|---|
| 0.76 | 86.5 (85.9 to 87.2) | 87.4 (87.4 to 87.6) | |
| 0.82 | 89.6 (88.9 to 90.0) | 88.1 (88.1 to 88.2) | 89.1 |
| 0.9 | 89.7 (89.1 to 90.0) | 86.9 (86.6 to 87.2) | 90.8 |
| 0.95 | 89.2 (88.9 to 89.5) | 86.6 (86.5 to 86.8) | |
| 1.0 | 87.6 (87.2 to 88.1) | 86.0 (85.7 to 86.1) | 88.8 (86.0 with Rg) |
| 1.05 | 86.3 (86.0 to 86.5) | 85.4 (85.2 to 85.6) | 86.5 |
| 1.1 | 84.3 (84.1 to 84.6) | 84.8 (84.6 to 85.0) | 85.1 |
| 1.24 | 81.5 (80.8 to 81.9) | 83.1 (82.6 to 83.6) | 81.6 |

Our loop agrees with the plan with Rg at ×1.0 and without it at ×1.24. Without Rg
it reads 0.2 to 1.2 dB lower from ×0.9 to ×1.1 and 0.5 dB higher at ×0.82. The
starting phase alone moves a figure by up to 1.3 dB, so one record of the plan's
kind can land anywhere in such a range. Our band also starts at bin 3 (92 Hz),
because the Hann window spreads DC over bins 0 to 2, and the plan does not say how
it treated the bottom of the band or the harmonics. The shape is the plan's: the
best SNDR lies near ×0.9, it falls by 3.3 dB from ×1.0 to ×1.1, and Rg costs 1.6
dB at ×1.0 while it helps only at the ends (×0.76, and ×1.1 and above). Inside the
trim's ±5 % the loop without Rg stays between 86.3 and 89.2 dB against the
specification's 85 dB, but the slow end is 0.2 dB under the plan's 86.5 dB budget.

### Windows at DC

Share of 16-period window positions at ±1 V that read more than 1 % of full scale
off the resistor-ratio ideal, a window reading mean(q)·VREF/(4·G). The record is
4096 codes after 32 periods, the gain error is put on int1's input resistor, and
the worst window is in parentheses (`make loop`).

| RC scale | gain error | without Rg, +1 V | without Rg, -1 V | with Rg, +1 V | with Rg, -1 V |
|---|---|---|---|---|---|
| 0.82 | 0.1 % | 54.3 % (+5.77) | 54.3 % (-5.77) | 50.3 % (-5.77) | 50.3 % (+5.77) |
| 1.0 | 0.1 % | 27.0 % (+1.92) | 27.0 % (-1.92) | 26.1 % (+1.92) | 26.1 % (-1.92) |
| 1.24 | 0.1 % | 17.2 % (+1.92) | 17.2 % (-1.92) | 18.7 % (+1.92) | 18.7 % (-1.92) |
| 1.0 | none | 0 | 0 | 27.2 % (+1.92) | 27.2 % (-1.92) |

Without Rg and without error every window is exact, as the window identity says.
Rg alone slips as many windows as a 0.1 % gain error. Below nominal RC the slips
grow to three codes (5.77 %) in a window, so the fast end of the RC spread is
worse for the dc row than the slow end.

### Element values

No element value of int1 needs to move before it is drawn. G = 65/64 is exact in
the loop (the ideal loop's windows are all exact at ±1 V), and the sweep confirms
that Rg should go. A larger a1 does buy SNDR (R12 divided by the factor, means
over four phases, `make loop`):

| a1 factor | RC 1.0 (dB) | RC 1.05 (dB) |
|---|---|---|
| 0.9 | 86.8 | 84.8 |
| 1.0 | 87.6 | 86.3 |
| 1.1 | 88.7 | 87.3 |
| 1.2 | 89.4 | 88.3 |

A 10 % larger a1 (R12 of about 112 kΩ) would lift the trim's slow end above the
86.5 dB budget, but it would put the fast end of the trim close to the a1 of RC
×0.9, where the plan found the 3.85 % offset pops. We leave a1 and a2 as they are.
The thresholds are a different matter: the transistor quantizer does not decide at
its nominal thresholds, which is the subject of the next entry, and that should be
mended in the quantizer before the RC tune's target is set.

### Why the transistor loop runs hot

**The first codes after the hold at tt look like an ideal loop at RC ×0.74.** The
dc bench at tt and vin = 1 V plays 4 1 1 2 2 1 3 0 2 after the hold. The ideal
loop from zero plays 3 2 1 2 2 2 1 1 2 at ×1.0, and matches all nine codes only at
×0.74 with Rg (×0.75 to ×0.76 without). From ×0.76 to ×0.82 it matches the first
six. We reran the dc bench at tt with x1, x2, the taps, clk33, rst33, th[7:0] and
one comparator's internal nodes saved (extra saves in a scratch copy of the deck,
about 2.5 minutes a run), and went through the candidates.

| candidate | what we found at tt |
|---|---|
| kit R and C | RC ×1.00 from the devices' .op and .ac, see the table above |
| first period | plays code 0 (its period average is 0.000 codes) |
| release from reset | x1 = -29.4 mV and x2 = +14.7 mV when rst33 falls, from the input current through the reset switches during the hold |
| reset charge injection | no step above 0.5 mV on x1 or x2 at the release |
| trim switches | static, since trim is tied to code 4 until the RC tune exists |
| comparator timing | clk33 crosses mid-rail 438.8 ns into the period (1.3 ns late), the latch splits 0.3 ns later |
| integrators | replaying the bench's own codes from its release state through the ideal ×1.0 loop gives x1 within 20 mV and x2 within 29 mV of the bench over 12 periods (×0.76 is 0.3 V off) |
| ladder, static | taps within 0.2 mV of (13 + 2k)/40 of VREF before each strobe |
| ladder, at the decision | taps kicked by +0.15 (t8) to +0.33 V (t1), x2 by +0.10 V common mode and -0.05 V differential |

So the loop filter sits at its element values and the quantizer is what runs hot.
The bench's decisions against its own x2 at the strobe bracket the thresholds at
0.25 to 0.29 V for +3u (nominal 0.375 V), 0.449 to 0.454 V for +5u (0.625 V) and
below 0.70 V for +7u (0.875 V), so the outer thresholds sit at about 0.72 of
nominal. The ideal loop at ×1.0 with the outer thresholds at 0.72 of nominal and
the bench's release state plays exactly 4 1 1 2 2 1 3 0 2. Without the release
state it plays 4 1 0 4 1 1 2 2 0, so the first code comes from the quantizer and
the next two from the release. The plan asks the reset switches to leave less than
1 mV of differential charge. Their injection does, but at ±1 V the input current
through their on-resistance leaves 29 mV on C1 and 15 mV on C2 at the release.

**Cause: kickback of the flash comparators moves the thresholds.** When clk33
rises, each krimo_cmp's PMOS tail node swings from about 1.1 V to 3 V in 0.3 ns
and couples through the gate capacitance of the input pairs into x2 and into the
ladder taps. A tap is a 40 fF wire behind 55 to 62 kΩ of ladder, so it jumps by
0.34 to 0.54 V at its peak, while x2, driven by ota2, moves by 0.1 V. The low taps, whose
input devices conduct harder, jump the most. The dual-difference comparator
balances the two differences exactly only while both pairs sit at the same common
mode, and during the decision the reference of the +7u comparator has shrunk from
0.875 to 0.69 V and its common mode has risen 0.24 V against x2's 0.10 V. A
scratch deck of krimo_quant alone with a 1 kΩ source on x2 shows the same
movement, but smaller because x2 then kicks nearly as much as the taps (+1u to +7u
at 0.11, 0.33, 0.56 and 0.82 V). With 5 pF on every tap the thresholds move the
other way (+1u at 0.18 V, +3u at 0.53 V), and a scratch copy of the dc bench
with those capacitors plays 2 3 2 1 2 2 1 1 2, so decoupling the taps alone is no cure. The cmp bench
cannot see this because it feeds all four inputs through 1 kΩ, and the ladder
bench loads the taps statically. This is also why the codes of the whole-macro
run visit 0 and 3 (Codes in the loop, above): x2 swings as the ideal loop says,
and the quantizer reads it against thresholds that are too narrow.

With the outer thresholds at 0.72 of nominal the behavioural loop at ×1.0 without
Rg gives 87.7 dB (86.8 to 88.2), so SNDR does not suffer, but with a 0.1 % gain
error 54.9 % of the windows at +1 V read off and the worst reads 3.85 %, against
27.0 % and 1.92 % with nominal thresholds (`make loop`). The thresholds also move
with the tap and x2 impedances, which change over corners and will change again
with the drawn int2. The comparator needs its inputs isolated from the tail swing,
for example by a preamplifier or a tail node held near its working voltage, and a
quantizer bench that drives the taps from the ladder and x2 from ota2's output
impedance. Nothing was changed in the circuit, and the fault stands in the pending
list.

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

## First integrator layout

`layout/krimo_int1.tcl` draws krimo_int1 in Magic with the kit's device
generators and wires it with explicit boxes, and `make gds` writes
build/gds/krimo_int1.gds. Magic leaves EXTBlock off the rppd units, so
`layout/extblock.py` adds it in the GDS: 0.18 µm around each resistor's poly,
with gaps under the 0.31 µm EXTBlock space filled. The block is 228 µm by
704.8 µm (160 700 µm²), and the C1 banks take 60 % of it.

![krimo_int1 layout](krimo_int1_layout.png)

The picture is written by `make png` (`layout/png.py`). From the top down:

- **C1 banks.** 66 cap_cmim units of 34.45 µm on a 38 µm pitch, six columns of
  eleven. The outer ring of 30 units are dummies whose top plates are joined on
  TopMetal1 and bottom plates on Metal5, both tied to vss. The four inner
  columns hold the banks as P N N P. Counting from the bottom, the P columns
  are F b2 F b1 F b1 F b2 F and F b2 F b0 F D F b2 F, and the N columns the same
  with b0 and D swapped, so the 14 units of code 4 (fixed part and bit 2) share
  one centroid on both sides. D is a spare dummy, its plates shorted and tied to
  vss. Every unit's top plate goes up to its net's TopMetal2 line over the
  column, and the lines come down to TopMetal1 buses below the array. The
  bottom plates are strapped on Metal5 down each column (on Metal4 past D) and
  leave as cp and cn on Metal3.
- **Switch row.** The sixteen thick-oxide switches and the reset inverter in
  one substrate ring. Each side's sources sit on a Metal3 bar that is its
  virtual ground, and the gates come from seven Metal2 lines that reach the left
  edge.
- **Resistor array.** One row of 100 rppd units (1 µm by 9.373 µm, bar 0): Rin
  and the four feedback legs, 96 units, with two dummies at each end. One half
  of the row is filled in a largest-remainder order and the other half is its
  mirror image, so each Rin and each leg has its centroid at the middle. Every
  chain is joined on a Metal2 track of its own above and below the row. The P
  chains run from their ports on the right edge to their switches on the left,
  and the N chains the other way; the four parallel units of a leg are its
  last four, next to the switch end, as the schematic has them.
- **ota1.** The input pair is an ABBA over BAAB quad of 100 µm segments (four
  25 µm fingers), with a shorted dummy at each row end, in an n-well of its own
  that a ring and a middle strip tie to tail. Below it come the current
  sources in one avdd well, the loads, second stage and CMFB loads in one
  substrate ring, and the CMFB pair in a ctail well. The Miller capacitors with
  their nulling resistors and the CMFB sense resistors sit at the sides.

| port | edge | layer |
|---|---|---|
| inn, fbp, fbnb | left, resistor array | Metal2 |
| inp, fbn, fbpb | right, resistor array | Metal2 |
| trim2, trim1, trim0, rst33, en33 | left, switch row | Metal2 |
| cp / cn | left / right, below the banks | Metal3 |
| op / on | left / right, beside the CMFB resistors | Metal3 |
| cmi, cmo, ib, avdd, vss | bottom | Metal4 |
| vcm | bottom | Metal2 |

The vss spines run up both edges on Metal4 and every substrate ring is tied to
them. The netlist simulated at the level above keeps the schematic's net names
for vgp, vgn, s1p, s1n, tail, ctail, cms and cmd.

`signoff run signoff/krimo_int1.toml` passes: no violation in the kit's KLayout
deck, 134 devices and 21 ports matched, 2998 fF of wiring capacitance, and the
ota1_ugb row met on the extracted block. vgp and vgn carry 371 and 359 fF of
it, cp and cn 317 and 301 fF, op and on 66 and 69 fF. The planted fault
int1_pair_cut (the lower row's s1p cut left out) is caught by LVS. On the
extracted block (`signoff sim signoff/krimo_int1.toml ota1 --corner CORNER
--samples 0`, and `--schematic` for the last column):

| corner | ugb_mhz | pm_deg | cm_pm_deg | schematic ugb_mhz, pm_deg, cm_pm_deg |
|---|---|---|---|---|
| tt | 66.5 | 88.4 | 58.4 | |
| slow_cold | 89.7 | 94.9 | 64.1 | |
| slow_hot | 44.8 | 88.9 | 59.2 | 45.9, 92.2, 59.9 |
| fast_hot | 51.9 | 78.5 | 51.0 | |

The noise bench on the extracted block gives 10.83 µVrms at slow_hot, against
10.85 µVrms on the schematic (`signoff sim signoff/krimo_int1.toml noise
--corner slow_hot --samples 0`). The whole-macro benches of krimo.toml still
simulate int1's schematic. The extracted block has every finger as a device
of its own (178 MOSFETs against the schematic's 34) and 1553 wiring
capacitors, so bringing it into the whole-macro runs will cost run time.

**A bent rppd extracts as nonsense.** Magic's snake rppd of 13 folds came out of
extraction as one device with l = 1.548 mm, a negative w and both ends on one
net. RCMP and RCMN are therefore drawn as 13 straight units of 59.86 µm in
series, which netgen merges back into the schematic's 778.18 µm. The 12 extra
pairs of contact heads add 840 Ω to the 200.0 kΩ (0.42 % at tt, kit model in a
scratch deck), which only moves the common-mode sense, so the schematic keeps
one resistor. Units of 9.373 µm are drawn 9.37 µm on Magic's 5 nm grid, the same
for Rin and the legs.

**Joined gates with gate vias broke Metal2 spacing.** With conn_gates and the
generator's gate vias, the Metal2 strap over the gate contacts came 0.105 µm
from the source and drain Metal2 (M2.b, 10 errors on one 4-finger pair segment).
Every transistor is now drawn with viagate 0, and its gates are joined on the
generator's Metal1 strip.

**ThickGateOx under the n-well ring was too narrow.** The ring's diffusion of
0.3 µm left a ThickGateOx strip under the 0.86 µm minimum (TGO.f). The rings are
drawn with 0.5 µm diffusion.

**Label positions all came back the same.** Magic's findlabel does not move a
box that belongs to another cell, so every rppd unit read one x. The script now
sets the box in the child cell before findlabel, and a label it cannot find
stops the build.

**vgp and vgn open at the first LVS.** The Metal4 risers from the pair's gate
lines ended on the switch row's virtual-ground bars without a cut (signoff
extract). The cuts were added.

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

## Loop and sequencing without the resonator

**Rg taken out.** The behavioural loop above showed what the review said: the
resonator's x2/Rg term breaks the window identity and costs SNDR at nominal RC.
With Rg gone from int1 and the top level, and nothing else changed, the dc bench
at tt and vin = 1 V read err_pct 0.054 % where it had read 0.915 %, and
transfer_pct 0.032 % where it had read 0.081 %.

**A 48-clock hold with the SAR inside it.** krimo_pwm now holds the loop for
48 clocks and runs the RC-tune SAR from the third clock of the hold. Each bit
takes 14 clocks, and the last decision falls at clock 44, four clocks before the
integrators leave reset.

| clocks of a bit | dis | chg | clk_t | trim |
|---|---|---|---|---|
| 0 to 3 | high | low | low | trial bit set at clock 0 |
| 4 to 11 | low | high | low | held |
| 12 | low | low | rises half a clock in | held |
| 13 | low | low | high, falls half a clock in | bit kept if tune is high at the end |

clk_t rises on the falling clock edge, so the charge switch is open before the
tune comparator samples vrep. Once the code is set, clk_t stays high until
power-down, which keeps the comparator's sampling capacitor off the ladder tap
that two flash comparators share. trim returns to mid-scale in power-down and
every hold trims again. The RTL bench checks every half slot of the hold
against a model of the schedule, for all eight target codes and for an en
glitch in the middle of the SAR, and the cosim bench checks the schedule and
the code through the Verilated library. The wake bench at tt woke at 11.08 µs
where the 80-clock hold gave 13.08 µs.

**The strobe of the tune comparator sat on the shared tap.** With clk_t low in
run, the tune comparator tracks its inputs, and its 0.25 pF sampling capacitor
hangs on the fourth tap, which the flash comparators for ±1u use. That tap would
then take half the kick of the others and move the ±1u thresholds by some 30 mV
(estimated from the kick charge, not run). Holding clk_t high after the last
decision opens the sampling switch for the whole run.

## Quantizer kickback

**The flash thresholds sat at 0.72 of nominal.** The behavioural loop found it
(see above): at each strobe the comparator tails jump by about 2 V and kick
every input through the input pairs' gate capacitance. A ladder tap, with two
comparators on it and only its wire to hold it, jumped by up to half a volt,
while x2, held by ota2 and C2, moved 0.1 V. The two input pairs of a
dual-difference comparator then sat at different common modes, the pair on the
taps had less gm than the pair on x2, and every threshold shrank.

**The fix equalizes the kick.** Each tap now carries 0.25 pF (krimo_ladder), and
x2 reaches the comparators through 8 kΩ and 1.1 pF a side (krimo_qin). Eight gates
kick each filtered x2 line and two gates kick each tap, so the capacitances are
in the same 4:1 ratio and both pairs of every comparator move by the same few
tens of millivolts. The filter's 10 ns is long against the comparator's
decision and short against the 0.625 Ts loop delay. A first try with 1 pF taps
and 4 pF behind 2 kΩ worked as well, but left the taps 18 mV off 1.7 µs after
enable (ladder bench), too slow for the SAR.

With the fix the first codes after the hold at tt and vin = 1 V are 3 2 2 1 1 3
2 0 2, where they had been 4 1 1 2 2 1 3 0 3. Judged against x2 at the start of
slot 7, every decision lies on the right side of its nominal threshold except
one with x2 7 mV below +3u. ota2 with the filter as its load keeps 78.6° of phase
margin at fast_hot and 53.1° in common mode (ota2 bench).

## RC tune in the macro

The replica, the tune comparator on the fourth tap, six more lsup (trim, chg,
dis, clk_t) and one lsdn (tune) are wired into krimo.spice. The tune bench runs
the SAR through the Verilated logic with the same level shifters, ladder and
replica, then releases int1 and reads its own Rin·C1 from the slopes of x1 under
a +0.2 V and a -0.2 V step, so the OTA's offset drops out.

| corner | trim code | int1's Rin·C1 | against 500 ns |
|---|---|---|---|
| tt | 4 | 508.1 ns | +1.6 % |
| slow_cold | 2 | 522.9 ns | +4.6 % |
| slow_hot | 1 | 496.9 ns | -0.6 % |
| fast_hot | 7 | 508.6 ns | +1.7 % |
| tt, 8 mismatch samples | 4 in every sample | 508.0 to 511.2 ns | +1.6 to +2.2 % |

(tune bench in the signoff run of this revision; slow_cold from a rerun at
reltol 1e-4, below.) slow_cold lands 0.4 % inside the ±5 % the rows allow: its RC
factor of about 1.21 sits where one bank step is 7 %, the quantization edge the
RC-tune entry above describes, so slow_cold is where a larger bank or a finer
LSB would pay first. The dc and wake benches read the same codes at the banks'
gates at every corner.

**The tune bench stopped once at slow_cold.** Its run at the configuration's
reltol of 1e-3 stopped at the tune comparator's decision with 'timestep too
small' (next entry). The bench is short, so it now runs at reltol 1e-4, which
passed there.

## Run-time profile with the RC tune

One 16 µs dc run at tt and vin = 1 V, run alone by ngspice on this machine with
`rusage all`, took 205 s: 20 444 time points (17 094 accepted, 3 218 rejected)
and 64 601 Newton iterations. Device loading took 160 s (78 %), factoring 24 s,
solving 10 s and truncation 5 s. Loading costs 2.5 ms an iteration. Two small
decks of 300 devices each put one PSP103 transistor at 3.3 µs an evaluation and
one rppd unit at 0.5 µs, whatever the width, length or finger count, so the
blocks share the loading roughly as their transistors do. The shares below come
from those two costs and the device counts, not from a run of each block.

| block | transistors | rppd units | share of loading |
|---|---|---|---|
| 8 flash comparators | 192 | 0 | 26 % |
| 9 lsup | 117 | 0 | 16 % |
| int1 (extracted, folded) | 34 | 124 | 7 % |
| int2 | 34 | 90 | 6 % |
| 4 lsref | 48 | 0 | 6 % |
| krimo_por | 43 | 0 | 6 % |
| 9 lsdn | 36 | 0 | 5 % |
| krimo_cmpt | 33 | 0 | 4 % |
| 2 krimo_drv | 32 | 0 | 4 % |
| 13 logic output inverters | 26 | 0 | 4 % |
| bias, replica, ladder | 19 | 109 | 5 % |
| capacitors, bridges, sources | | | 12 % |

The run grew with this revision: the RC tune brought six lsup, the tune
comparator, an lsdn and the replica (about 120 transistors), the power-on reset
19 more, and the drawn int1 its wiring. Against that we took the following, each
checked on the same deck at tt:

- The logic's outputs leave through kit inverters driven from their complements
  in place of kit buffers, 26 transistors fewer. The drv bench's rise and fall
  difference through lsref and drv stays within 0.1 ns (+0.036 ns at tt,
  +0.064 at slow_cold, +0.057 at fast_hot).
- The step limit of the whole-macro benches went from 2 to 4 ns: 10 % less time,
  transfer_pct within 0.0001 % of the 2 ns run.
- The extraction is folded back into multi-finger transistors (next entry).

Two more ideas were tried and dropped. A clock without corners (a smooth source in
place of the PULSE) saved 12 % of the time points but no time, since the
iterations stayed the same. ngspice's bypass does not reach OSDI devices.
The run is still over the 3 minutes planned for it, and stays on the pending
list. The next candidates are a strobe driver shared by the eight comparators
and level shifters without the complementary output where it is unused.

## 'timestep too small' at a comparator strobe

**About one whole-macro run in eight stopped.** The first signoff run of this
revision lost six of its 52 whole-macro runs to 'timestep too small': four of the
twelve offset samples, one wake sample and the dc run at slow_cold and vin = 0.
The two seeds that had failed before (3 and 5) ran through once Rg was gone, so
the fault was not tied to those samples.

**Every stop sits at a comparator strobe.** Each stop came 1.2 to 1.7 ns after a
clock edge, with clk33 half way through its swing, or at the tune comparator's
decision, and the last step tried was always the minimum one (2.5e-21 to
5e-21 s). ngspice named no node ('cause unrecorded'), once the tune input of the
logic. Our reading, which we did not trace inside ngspice: the regenerating
latches make a Newton solve fail, ngspice cuts the step, and the co-simulated
logic, which by its source has no support for abandoning a time step (d_cosim),
has already moved on and keeps asking for breakpoints in the past, so the step
is cut until it falls below the minimum. Changing the integration method to trapezoidal, gmin, the iteration
limit or rshunt only moved the failures: a run would pass and another one would
stop. Tighter reltol (1e-4) passed, at twice the run time.

**The fix: 10 fF on every node.** `.option cshunt` puts a capacitor on every node,
the transistor models' internal nodes among them, which keeps the Newton solve
at a strobe within reach of a shorter step. On the five runs that had stopped
(dc at slow_cold and vin = 0, offset samples 8, 9 and 12, wake sample 8),
0.1 fF and 1 fF each left at least one stop; 10 fF passed all five. It costs 7 %
of run time, and at tt and vin = 1 V it moves transfer_pct by 0.0001 % and the
power by 0.4 %.

## The drawn first integrator in the loop

**Magic writes every finger as a transistor.** krimo_int1's extraction holds 178
transistors where the schematic has 34, and 1 553 wiring capacitors. Simulated as
it is, the 16 µs dc run at tt took 3 min 43 s against 2 min 34 s with the
schematic netlist (signoff sim, same deck).

**scripts/pex_merge.tcl folds them back.** Fingers that share gate, bulk, model,
length and finger width and join the same two diffusion nets become one
transistor with ng fingers, the summed width and the summed junction areas,
which is what the schematic gives the kit's model, so a mismatch sample draws on
the whole device as before. Dummies (every terminal on one net, or a resistor or
MIM capacitor with both ends on one net) go, as LVS drops them anyway. A coupling
capacitor under 1 fF goes to ground at both of its nets. The result has 34
transistors and 434 capacitors and keeps every net's load. krimo.toml simulates
it through its `extracted` key, and signoff checks it against the schematic on
every run. krimo_int1.toml keeps Magic's own extraction for its row.

On the folded netlist ota1 at slow_hot gives 44.8 MHz and 89.0° (44.8 MHz and
88.9° on Magic's own, 45.9 MHz and 92.2° on the schematic), and the dc run at
tt took 3 min 1 s where the raw extraction took 3 min 43 s. These were run before
the 10 fF shunt of the previous entry; with it the signoff runs read 43.4 MHz on
both netlists.

## The literal dc row at every corner

The dc row judges the bare 16-period window average (err_pct). One code in a
window is 1.92 % of full scale, and the window identity says the average is off
by the change of x1 across the window, so a window reads between 0 and about
2 % off depending on where it falls (review findings R2 and L8). transfer_pct,
which adds the first integrator's charge back, judges the main function.

| corner | err_pct at -1 V | at 0 V | at +1 V | transfer_pct, worst |
|---|---|---|---|---|
| tt | 0.046 % | 0.000 % | 0.046 % | 0.031 % |
| slow_cold | 0.041 % | 0.000 % | 0.043 % | 0.026 % |
| slow_hot | 1.022 % | 0.000 % | 1.028 % | 0.020 % |
| fast_hot | 1.982 % | 0.000 % | 0.061 % | 0.065 % |

(dc bench in the signoff run of this revision.) Three of the twelve windows miss
the 1 % bound, while the corrected transfer stays below 0.07 % everywhere. The
behavioural loop at each corner's trimmed RC (×1.016 at tt, ×1.046 at
slow_cold, ×0.994 at slow_hot, ×1.017 at fast_hot, from the tune bench) with a
static gain error of 0.05 to 0.1 % reads 23 to 27 % of window positions more
than 1 % off at ±1 V, the worst one code (1.92 %); with no static error at all it
reads none. The transistor loop always has some static error (driver Ron, ota1's
finite gain, resistor matching), so one window in four missing is what the
architecture predicts, and three in twelve is what we see.

Attempts, each recorded above with its cause:

1. RC tune. At fast_hot the untrimmed loop ran at RC ×0.82 and read 2.48 %; the
   trimmed one reads 0.061 % at +1 V and 1.98 % at -1 V.
2. No resonator. The x2/Rg term was a static error of 0.065 %; removing it took
   tt at +1 V from 0.92 % to 0.05 %.
3. Quantizer kickback mended. The thresholds at 0.72 of nominal made the loop
   run as one at RC ×0.74, where three-code slips appear; with nominal
   thresholds the worst window is one code.

The row stays open with these figures. Nothing short of a window that holds a
whole number of the loop's own cycles (which the loop does not have) makes every
window exact.

## Flash comparator offset after the kickback fix

The cmp_offset bench over 8 mismatch samples at tt, rerun with the filtered x2
and the tap capacitors: the threshold at +1u (th4) spreads from -18.9 to +14.1 mV
(σ 11.2 mV) and the one at +7u (th7) from +0.3 to +51.1 mV (σ 16.0 mV). The
hysteresis from the last decision fell from 8 to 11 mV to 4.2 to 5.9 mV. th4 is
inside the 15 mV budget; th7 is 1 mV over it and sits about 25 mV high on
average, 3 % of its 875 mV. The loop tolerates that much (the behavioural loop's
SNDR with the outer thresholds 28 % low was 87.7 dB), and the model will take the
measured thresholds. It stays on the pending list.

## Crossed corners

The locked corners hold the slow process at 3.0 V and the fast one at 3.6 V and
125 °C, with the passives moving with the transistors. `make -j6 crossed` runs each
block's shortest bench once at the crossings the ranges allow
(`corners/crossed.toml`): fast and cold, fast and hot at 3.0 V, slow and cold at
3.6 V, and the passives against the transistors (ss with bcs, ff with wcs). The
table gives the figure each bench exists for, from the run of this revision.

| bench | fast_cold | fast_hot_low | slow_cold_high | slow_hot_bcs | slow_cold_bcs | fast_hot_wcs | fast_cold_wcs |
|---|---|---|---|---|---|---|---|
| bias start_us | 1.42 | 1.43 | 1.65 | 1.43 | 1.42 | 1.67 | 1.65 |
| bias current, µA | 34.1 | 49.1 | 26.2 | 51.3 | 33.5 | 36.9 | 25.8 |
| ota1 pm_deg / cm_pm_deg | 82.1 / 54.3 | 76.6 / 47.6 | 92.8 / 63.6 | 76.1 / 48.0 | 81.6 / 54.3 | 87.5 / 57.0 | 92.4 / 63.6 |
| ota1 ugb_mhz | 86.1 | 49.8 | 84.7 | 47.6 | 79.8 | 46.0 | 94.1 |
| ota2 pm_deg / cm_pm_deg | 84.2 / 61.3 | 78.5 / 56.4 | 92.0 / 69.0 | 78.1 / 56.6 | 83.4 / 61.3 | 85.5 / 63.9 | 93.1 / 68.9 |
| noise in_uvrms | 7.20 | 10.00 | 7.82 | 10.49 | 7.54 | 10.35 | 7.49 |
| cmp failures of 11, decision ns | 0, 0.92 | 0, 1.60 | 0, 1.25 | 0, 2.08 | 0, 1.59 | 0, 1.26 | 0, 0.92 |
| cmpt offset mV, decision ns | -0.39, 9.5 | -0.08, 19.7 | -0.20, 11.2 | -0.04, 23.2 | -0.08, 15.9 | -0.14, 14.6 | -0.27, 9.4 |
| ladder worst tap error, mV | 0.18 | 0.34 | 0.19 | 0.39 | 0.22 | 0.28 | 0.17 |
| lsup slower edge, ns | 1.64 | 3.01 | 2.17 | 3.97 | 2.89 | 2.43 | 1.64 |
| lsref rise minus fall, ns | -0.13 | -0.17 | -0.19 | -0.25 | -0.19 | -0.17 | -0.13 |
| drv rise/fall skew, ns | 0.016 | 0.046 | -0.005 | 0.033 | 0.004 | 0.048 | 0.016 |
| replica tracking track_pct | 2.50 | 2.50 | 0.70 | 2.59 | 2.67 | 0.90 | 0.69 |
| tune: code, Rin·C1 error | 7, -1.3 % | 7, +2.3 % | 2, +4.2 % | 7, +2.7 % | 7, -0.8 % | 1, -1.4 % | 2, +4.1 % |
| por: AVDD at release on the 100 µs ramp, V | 2.93 | **2.42** | 3.18 | 2.66 | see below | 2.77 | 2.93 |

The cosim bench ran at all seven crossings with a 48-clock hold, no output high
in power-down and trim code 5 (at fast_cold_wcs: duty error 0.016 slot, centring
0.68 ns). The comparator bench counts cases that decided the wrong way out of
eleven. The cmpt bench first failed at every crossing, and at tt too: the
ladder's new tap capacitors (Quantizer kickback, above) had made its taps settle
in about 1 µs, while the bench strobed 130 ns after enable. In the macro the
SAR's first decision comes 0.9 µs after enable. The cmpt bench now enables its
ladder from the start and the quantizer offset bench waits 1 µs before its first
strobe; the rows above are the rerun. The tune comparator decides within 23 ns
everywhere, well inside the 94 ns the SAR gives it.

What failed at the crossings:

- **The power-on reset lets go early at fast_hot_low.** On the 100 µs AVDD ramp it
  releases at 2.42 V, and en_q reaches the full 1.08 V while AVDD is below 2.5 V
  (por bench). At the locked fast_hot, with 3.6 V and the same transistors, it
  releases at 2.77 V.
- **At slow_cold_bcs en_q rises to 0.55 V with AVDD still off.** With DVDD ramping
  in 1 µs and AVDD at 0, en_q peaks at 0.55 V, just over the logic's threshold
  (0.54 V), before it falls back and releases on AVDD. The locked slow_cold, with
  wcs passives, peaks at 0.08 V. We have not run it further.
- **The replica tracks Rin·C1 within 2.5 to 2.7 %, not 1 %, wherever the
  passives are bcs and the corner is not fast and hot** (rctune bench). The tune
  bench still lands within ±5 % at every crossing, worst +4.2 % at
  slow_cold_high, so the miss eats into the trim's margin rather than breaking it.

The three are listed in the pending list. Everything else held.

## Records outside CI

**DC run after a slow AVDD ramp (`make dc-ramp`).** The review's case L9: DVDD, VREF
and en come up within 1 µs and AVDD takes 100 µs. The power-on reset held the
logic until AVDD was valid, the loop started at 89.1 µs, and the SAR set trim
code 4, as at tt with fast supplies. Over the window from 104 to 112 µs
transfer_pct read 0.009 % and the bare window average 1.38 % (vin = 1 V, tt).
Before the reset watched AVDD the review found the code stuck at 000 or 111.

**Wake-up over mismatch (`make wake-mismatch`).** The wake bench's eight mismatch
samples at tt, with the four corners for comparison, from the signoff run of
this revision (the same decks and seeds that the make target runs):

| run | wake_us | pop_pct | trim code |
|---|---|---|---|
| tt | 11.08 | 0.000 | 4 |
| slow_cold | 11.08 | 0.000 | 2 |
| slow_hot | 11.09 | 0.000 | 1 |
| fast_hot | 11.08 | 0.000 | 7 |
| sample 1 | never | 1.924 | 4 |
| sample 2 | 23.58 | 1.927 | 4 |
| sample 3 | 11.08 | 0.007 | 4 |
| sample 4 | never | 1.923 | 4 |
| sample 5 | 19.58 | 1.922 | 4 |
| sample 6 | 18.08 | 1.919 | 4 |
| sample 7 | 11.08 | 0.010 | 4 |
| sample 8 | 21.58 | 1.921 | 4 |

Every pop stays under the 2 % bound, but by no more than 0.08 %, because with a
real offset the idle loop toggles in ±1 pairs and a window that splits a pair
reads one code, 1.92 % (review R4). Four samples miss the 20 µs wake-up time, two
of them for good. The corner runs are symmetric and cannot show it. The misses
are listed, and a chopped ota1 remains the cure we would build next.

## Logic through the flow

krimo_pwm goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts,
platform ihp-sg13g2) with `make flow`. It runs the flow's own Makefile with
`flow/config.mk` and keeps all of the flow's work under `build/flow`, so the
tree stays clean and two clones never share a run. The flow bench
(`tclsh scripts/flow.tcl`) runs `make flow`, then times the routed design in
openroad twice, once with the slow Liberty and once with the fast one, each with
a 5 % derate (early 0.95, late 1.05, on cells and nets) and the flow's own SPEF
from OpenRCX. The SPEF has one RC corner, so both timings see the same wires.
Violations are detailed routing's final count, checked against its DRC report,
plus the nets over the antenna rule in the last check after routing.

The floorplan is square at 40 % utilization. With the platform's 17.5 µm margin
for the power ring the die is 139.7 µm on a side and the core 104.2 by 102.1 µm.

| setting | value | reason |
|---|---|---|
| CORNERS | slow fast | repair sees both corners |
| HOLD_SLACK_MARGIN | 0.1 ns | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 µm | Liberty's fanout limit of 8 binds the tree too |
| PRE_CTS_TCL | renames the clock net to clk | see the SPEF entry below |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | the port delays count from the built tree's mean clock arrival, so the SDC is read again before the repair |
| MAKE_TRACKS | 0.48 µm in x, 0.42 µm in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | |
| FILL_CELLS | fill_1, fill_2 | no decap cells |

The constraints in `flow/krimo_pwm.sdc` say what the analog side needs. Port
delays count from the mean clock arrival at the registers (signoff's
`at_mean_arrival`), because th and tune come back from strobes that these
registers launch.

| port | constraint | reason |
|---|---|---|
| in[0] (clk) | 62.5 ns | 16 MHz |
| every output | within 5 ns of the edge that launches it, at 30 fF | the PWM edges keep the loop delay and the strobes their half-clock spacing |
| in[9:2] (th) | 35 ns after the rising edge, earliest 0 | clk_q 5 ns, lsup 5 ns, comparator 20 ns, lsdn 5 ns |
| in[10] (tune) | 40 ns after the falling edge, earliest 0, multicycle 2 | the tune comparator takes up to 23.2 ns, and the SAR reads tune 1.5 clocks after clk_t rises |
| in[1] (en) | 0 | asynchronous, timed for recovery and removal and as the outputs' gate |

Because the outputs leave on both edges (odd codes and clk_t on the falling
one), the 5 ns budget is an output delay of 26.25 ns against both edges. The
half-cycle paths into pwm_odd_p, pwm_odd_n and clk_t are timed like every other
path, and the multicycle on tune is the only exception.

Figures from `signoff sim signoff/krimo.toml flow --corner tt` on this revision,
run from a clean `build/flow`:

| figure | slow (1.08 V, 125 °C) | fast (1.32 V, -40 °C) |
|---|---|---|
| worst setup slack | 3.826 ns (out[2], the output budget) | 4.511 ns |
| worst hold slack | 0.292 ns | 0.123 ns (sleep_sync[0] to sleep_sync[1]) |
| worst removal, recovery | 0.368 ns, 30.45 ns | 0.146 ns, 30.93 ns |
| slack_slow_ns, slack_fast_ns | 0.2920 ns | 0.1232 ns |
| power (report_power of the flow) | 0.0372 mW | 0.0551 mW |

violations = 0 (no DRC violation after detailed routing, no antenna violation).
The design holds 352 cells: 37 registers, 240 multi-input gates, 19 inverters,
41 buffers from timing repair and port buffering, 9 clock buffers and 6 clock
inverters, in 4692 µm² (44 % of the core), plus 1697 fillers. The power has no
activity file behind it, so its switching is OpenSTA's default and the figure is
an estimate. From clean the bench took 74 to 96 s of wall time over three runs on
this shared machine, with the flow on two cores (`FLOW_CORES`, default 2).
Detailed routing is the longest step, at 26 to 35 s.

Not checked here: the flow's `make lvs`, which fails as installed, a KLayout DRC
of the GDS, and the fillers that the flow places after detailed routing, which
the routing count does not see.

**The flow's SPEF lost the clock tree.** The tree names its buffers after the
clock net, which carried the port's name: clkbuf_0_in[0] and so on. write_spef
escapes the brackets and read_spef then does not find these nine buffers, so
report_parasitic_annotation showed ten partially annotated drivers in the tree.
`flow/pre_cts.tcl` now renames the net to clk before the tree is built, and
`scripts/flow_sta.tcl` fails the bench when a driver with a net has no parasitics.
Parasitics extracted in our own session are no way round it: the timer saw none of
them, which is why the flow writes the SPEF and reads it back.

**An output budget went missing.** The first SDC gave the falling-edge -max
before the rising-edge -min, and that -min, without -add_delay, removed it: the
written 4_cts.sdc had no falling-edge maximum. Each edge's -max now comes before
its -min, and the falling-edge pair carries -add_delay.

**The power reader first read a timing path.** The final report prints
'Corner: slow' over its timing paths too, so the reader now starts at the last
report_power heading, and its test case has a path's Corner line ahead of the
table.

## Model parameters from the block benches

The real-number model takes one dict of parameters at a corner, and
`scripts/model_params.tcl` builds it from the block benches at that corner
(`params::extract`). It runs inside a command bench: for each bench it copies the
committed deck below its title line into a folder of its own under
`$SIGNOFF_DIR`, puts signoff's header and netlist above it, writes the project's
includes in place (with `$ROOT` set, as signoff does), runs ngspice on one thread
and reads back the figures it needs. Every figure must be printed exactly once
and be a number, any ngspice error line voids the run, and a bench's sentinel
(1000, or -1 for a missing crossing) is an error, never a value. signoff hands a
command bench the configuration's `[spice]` options in the header and its init
lines (`set xtrtol=7`, the kit's OSDI models) through `SPICE_USERINIT_DIR`, so the
decks see what the deck benches see. `make params CORNER=slow_hot` runs it
through the `params` bench of `signoff/krimo.toml`.

| key | bench | how |
|---|---|---|
| vref_v | none | the 2.5 V that every corner gives VREF |
| rc1_factor | tune | 1 + rc_err_pct/100: int1's own Rin·C1 at the SAR's code, over 500 ns |
| rc2_factor | int2_rc | int2 at the same code, two slopes of x2 under ±0.2 V on x1: R12·C2 = 2·0.2 V / (difference of slopes), over 1.23 µs |
| gain_error | int1_ratio | Kirchhoff at both virtual grounds with the legs held at 0 and VREF and the input set by a servo: Rfb1/Rin over 65/64, less one |
| ota1_a0_db, ota2_a0_db | ota1, ota2 | d(op − on)/d(vgp − vgn) at zero output, from a DC sweep of the servo's target (ota_gain.inc) |
| ota1_ugb_mhz, ota2_ugb_mhz | ota1, ota2 | ugb_mhz, the loop's unity-gain frequency by Tian's method |
| swing1_v, swing2_v | ota1, ota2 | the differential output where that gain has fallen to half, the smaller of the two sides |
| th0_v .. th7_v | ladder, thresholds | tap k+1 less tap 8−k, plus the outer comparator's offset scaled to each place (±1, 3, 5, 7 u over 7 u) |
| hyst_v | thresholds | th7 after a high decision less th7 after a low one |
| ron_ohm | drv | mean of ron_p_ohm and ron_n_ohm |
| rise_ns, fall_ns | drv | chain_rise_ns and chain_fall_ns, from the logic's output edge to the driver's 50 % crossing |
| noise_nv | noise | 1000·in_uvrms / √(20000 − 20) |

The dicts from `signoff sim signoff/krimo.toml params --corner CORNER --samples 0`
on this revision (int1 extracted, every other block from its schematic):

| key | tt | slow_hot | fast_hot |
|---|---|---|---|
| vref_v | 2.5 | 2.5 | 2.5 |
| rc1_factor | 1.0161 | 0.99381 | 1.0172 |
| rc2_factor | 1.0077 | 0.98030 | 1.0130 |
| gain_error | -1.35e-6 | -0.69e-6 | 2.48e-6 |
| ota1_a0_db | 87.03 | 82.50 | 78.07 |
| ota1_ugb_mhz | 63.65 | 43.39 | 50.02 |
| ota2_a0_db | 76.13 | 74.68 | 72.91 |
| ota2_ugb_mhz | 60.67 | 44.17 | 52.94 |
| swing1_v | 1.984 | 1.882 | 1.923 |
| swing2_v | 1.972 | 1.865 | 1.892 |
| th0_v | -0.88838 | -0.88683 | -0.88984 |
| th1_v | -0.63456 | -0.63345 | -0.63560 |
| th2_v | -0.38073 | -0.38007 | -0.38136 |
| th3_v | -0.12691 | -0.12669 | -0.12712 |
| th4_v | 0.12691 | 0.12669 | 0.12712 |
| th5_v | 0.38073 | 0.38007 | 0.38136 |
| th6_v | 0.63456 | 0.63345 | 0.63560 |
| th7_v | 0.88838 | 0.88683 | 0.88984 |
| hyst_v | 0.0045 | 0.0045 | 0.0105 |
| ron_ohm | 30.75 | 45.28 | 35.41 |
| rise_ns | 1.709 | 2.635 | 1.687 |
| fall_ns | 1.696 | 2.602 | 1.639 |
| noise_nv | 61.93 | 76.67 | 70.65 |
| trim code (tune) | 4 | 1 | 7 |
| run time | 122 s | 126 s | 122 s |

The run times are of one core on a shared machine; the quantizer's thresholds
take 67 s of them, the tune bench 35 to 39 s and the driver bench 11 to 13 s.
slow_cold was not run. rc2_factor reads below rc1_factor at every corner, by
0.8 % at tt, 1.4 % at slow_hot and 0.4 % at fast_hot: int2 is a schematic while
int1 carries its extracted wiring, and both banks sit at the same code. The
ratio Rfb1/Rin is 65/64 within 3 ppm, because Rin and the legs are drawn from one
rppd unit with matched switches.

The transistors' side of the match, `params::transistor_transfer`, runs the dc
bench's deck at one input the same way and calls the same measurement as the dc
bench (`measure::dc_run`), keeping the sign. At tt and vin = 1 V it gave
transfer_pct = -0.031155 % FS and offset_mv = -0.62309, and the dc bench itself
(`signoff sim signoff/krimo.toml dc --corner tt --at vin=1.0`) 0.031155 % FS and
-0.62309 mV. The deck took 226 s of one core, against 3.4 minutes on a quiet
machine.

**The comparator offset bench was too slow for every corner.** cmp_offset takes
477 s at tt: 48 transients, each waiting 1.1 µs for the taps before its one
decision. The thresholds bench enables the quantizer from the start, so the
taps have settled in the operating point, and tests several comparators in one
transient. x2 steps through one level per strobe: +1 V, then a test level for
each comparator from the top down (each after a high decision), then -1 V, then
a test level for each from the bottom up (each after a low decision). Six
halvings of ±48 mV around the taps leave each threshold within 0.75 mV and each
hysteresis within 1.5 mV, and a threshold outside that range reads 1000.

**The thresholds moved with the strobe period.** Strobing every 200 ns put th7
25.4 mV above its taps, every 250 ns 20.6 mV, and cmp_offset's 300 ns gives
17.3 mV (thresholds and cmp_offset benches, tt). Each strobe kicks the taps, which
recover with a time constant of roughly 135 ns (fitted to those three periods),
so the next decision still sees part of the kick. The bench now strobes every 500 ns, as the macro does, and reads 13.5 mV.
The cmp_offset bench's systematic th7 offset is therefore about 4 mV high; its
mismatch spread was not rerun.

At 500 ns the offsets of all eight comparators at tt are -13.5, -8.25, -4.5,
-1.5, 1.5, 4.5, 8.25 and 13.5 mV from th0 to th7, and the hysteresis 4.5 mV
(6 mV at th1 and th6) (`signoff sim signoff/krimo.toml thresholds --corner tt`,
329 s). The offsets mirror about zero and grow with the threshold, as a kick on
the taps would make them, and scaling th7's offset by place/7 misses the others
by at most 1.4 mV. The parameter run therefore measures th7 alone (67 s instead
of 109 s for th4 and th7) and scales it.

**The gain sweep found no operating point at reltol 1e-6.** A first sweep for
ota1's DC gain tightened reltol so that the derivative would be clean, and gmin
and source stepping then failed. At the configuration's 1e-3 the gain along the
sweep is smooth to five digits (87.03 dB at tt), so the sweep keeps it.

## The real-number model

The model in `model/` runs the loop in Icarus at a small fraction of the
transistors' cost, so that the SNDR, the dynamic range and the long records can
be taken from it. Each block is one SystemVerilog module with real-valued
signals, and the logic inside is `rtl/krimo_pwm.sv` itself, unchanged, wired
through its in and out vectors.

| module | what it models |
|---|---|
| `krimo_int_model` | one fully differential integrator: its input resistors, C after the trim, the ota's DC gain and the closed loop's pole, clipping at the swing; instanced as int1 and int2 |
| `krimo_quant_model` | eight comparators strobed by clk_q, each against its own threshold with hysteresis, th[7:0] 5 ns after the strobe |
| `krimo_drv_model` | the four drivers on VREF with Ron, each edge at its 50 % crossing rise_ns or fall_ns after the logic's |
| `krimo_model` | the wiring, krimo_pwm, the thermal noise, and a replica answer that makes the SAR end on code 4 |
| `tb_krimo_model` | the testbench: 16 MHz clock, DC or sine input, parameters as plusargs, the record |

The parameters are the contract's dict (`tests/cases/model_nominal.txt`), read
and checked by `scripts/model_run.tcl`, which also builds the model into a
folder of its own and reads the record back.

### Equations

Every integrator input is a voltage behind a resistor, taken differentially, so
one side's conductance G is 1/Rin + 1/Rfb (+ 1/R12 for int2), where Rfb stands
for the two 2Rfb legs of a side. With the drive I = Σ v_k/R_k, the ota's gain a0
and its loop's unity-gain frequency ugb,

    C (1 + 1/a0) dy/dt = I(t) - G y / a0
    τ dx/dt = y - x,        τ = 1 / (2π ugb)

and y is held at ±swing. x is the output that the next block sees. Between two
events I is affine, I = α + β s, so with λ = -G/(a0 C (1 + 1/a0)), μ = -1/τ and
E_k(l, s) the k-fold integral of exp(l u) (E_0 = exp(l s)),

    y(s) = y0 E_0(λ) + a E_1(λ) + b E_2(λ)
    x(s) = x0 E_0(μ) + Σ_k c_k (E_k(λ) - E_k(μ)) / (τ (λ - μ)),   c = (y0, a, b)

with a and b the drive over C (1 + 1/a0). The model evaluates these at each
event (a clock edge, a driver edge or a change of the input), first with the
inputs that held since the last event and then takes the new ones. There is no
fixed time step. The integrators advance at every clock edge, so that x1 and x2
are current where the quantizer strobes and the record reads them. The small
arguments go through the series of E_1 and E_2, because the closed form cancels
there (λ s is about 1e-3 at 40 dB of gain, which is why the parameter check
stops at 40 dB).

The drives are piecewise constant (the PWM pins, the input held over each half
slot at its value in the middle of the half slot, the noise), except x1 into
int2, which is taken as the straight line between its values at the interval's
two ends. The true x1 bends after every driver edge with the time constant τ1.
For one edge that changes x1's slope by Δ = VREF/(Rfb1 C1) = 4.9 MV/s and an
interval T = 29.75 ns after it, the chord's area error is Δ τ1 (T/2 - τ1), which
moves x2 by 0.16 mV (τ1 = 3.5 ns, R12 C2 = 1.23 µs). Rising and falling edges
give it opposite signs and equal intervals, so it does not build up. Against a
fine RK4 of the four states with the same codes, x2 at the period starts of a
12-period run at +1 V stays within 0.11 mV and x1 within 2e-8 V (a scratch
script, noise off). That is 0.04 % of the 250 mV step between thresholds.

Each driver output drives one 2Rfb1 leg and one 2Rfb2 leg (32.68 kΩ together)
into a virtual ground at VCM, so Ron puts the pin at VCM ± (VREF/2)·Rload/(Rload +
Ron), 0.96 mV inside the rails at 25 Ω, and the legs carry exactly the current
of Ron in series with them. The integrators take (outp - outn + outn_b -
outp_b)/2 behind one Rfb, so an edge skew between a pin and its complement shows
as it does in the circuit.

The thermal noise is a Gaussian held over each half slot h = 31.25 ns, added to
the input of int1. Its one-sided density at low frequency is 2σ²h, so σ =
noise_nv / sqrt(2h), 0.28 mV at 70 nV/√Hz. It comes from the standard's
`$dist_normal` with the plusarg seed. The comparators sample x2 at the rising
edge of clk_q; a comparator's threshold is th_k + hyst_v/2 after a high decision
and th_k - hyst_v/2 after a low one, as the cmp_offset bench measures it. The
thresholds are taken as measured and do not scale with vref_v.

The model's en rises 1.4 µs after power-on, so the 48-clock hold ends and the
loop starts at 4.5 µs, and a period starts at 8 µs where the dc bench's window
opens. The record holds a line a period: its start, the code played (counted
from pwm_p and pwm_n in the middle of each half slot), x1 and x2 at its start,
and the mean of outp - outn over it. The window transfer is then read as the dc
bench reads it, y/G - Rin·C1·Δx1/Tw with the plan's Rin and C1 over the 16
periods from 8 µs.

In the ideal limit (a0 of 250 dB, a pole at 10 THz, no Ron, edges or noise) the
model plays the behavioural loop's codes at 0.7 V for 200 periods, and its states
follow an exact half-slot replay within 1e-7 V (tests/model.test).

### Figures at nominal parameters

`make model` runs `model::figures` on the nominal dict, seed 1. The record
lengths are 1024 settling periods and then 65 536 periods for the -1 dBFS tone
(bin 33, 1007.0801 Hz), 32 768 for the -60 dBFS tone (bin 16, 976.5625 Hz) and
for idle, and 4 143 periods at ±1 V (32 to settle, then the 4 096 window
positions of loop::window_share). One call took 82 s of one core on this
machine.

| figure | model | note |
|---|---|---|
| sndr_db, -1 dBFS, 20 Hz to 20 kHz | 87.4 dB | behavioural loop 87.6 dB (87.2 to 88.1 over four phases) |
| dr_a_db (AES17, -60 dBFS tone, A-weighted) | 92.1 dB | stretch row 100 dB |
| idle noise | -78.5 dBFS, 169 µVrms | see below |
| noise and distortion at -60 dBFS | -85.5 dBFS, 74.6 µVrms | |
| window_share_pct at +1 V / -1 V | 29.1 % / 28.1 % | behavioural loop 27 % at a 0.1 % gain error |
| transfer_pct at -1, 0, +1 V | -0.00019, -0.00033, -0.00047 % FS | signed |

The plan's 88.8 dB was a single record whose treatment of the band's bottom and
the harmonics it did not state. The behavioural loop, with the same measurement
as the model, gives 87.6 dB, and the model's 87.4 dB is within the 0.9 dB that
the starting phase alone spans there. The thermal noise (9.9 µVrms in band,
-103 dBFS) adds nothing visible to the quantization noise near -88 dBFS, and a0,
the poles and Ron move the figure by less than the phase does.

The transfer at ±1 V is tiny because the dc estimator is exact for this model
but for the leak of the finite gain: it reads Ron's drop at the pins, and Rin·C1
is nominal. The dc bench drives the input through 10 Ω a side, which is a gain
error of -0.05 %. With gain_error -5e-4 the model reads -0.025 and +0.025 % FS
at ±1 V (a scratch call of `model::run` and `model::transfer`, 40 periods, seed
1), against the transistors' 0.031 % at tt, so a match bench must give the model
the bench's source.

The idle noise is higher than at -60 dBFS. At idle the mid-tread quantizer
leaves x2 inside ±125 mV for most periods, and the loop plays code 0 until the
noise has walked x2 to a threshold. It then plays a -1, +1 or +1, -1 doublet:
all 798 non-zero codes of the idle record come as 399 such doublets, 84 periods
apart on average and 29 to 35 periods apart in 55 % of cases (57 to 69 kHz). The
noise that moves their spacing lands in the band. A -60 dBFS tone dithers this
away, so the dynamic range comes out at 92.1 dB, near the plan's 91 dB.

### Sweeps

`make -j2 model-sweep` (20 minutes on two cores) writes these, seed 1.

![Model spectrum at -1 dBFS](model_spectrum.png)

The spectrum at -1 dBFS (above) comes from the 65 536-period record of the
amplitude sweep. `scripts/model_plot.tcl` draws it pixel by pixel and writes
the PNG with Tcl's zlib, since the machine has no plotting library (klayout's
python has numpy but not matplotlib, and Tk needs a display).

| amplitude (dBFS) | -100 | -80 | -60 | -40 | -20 | -10 | -6 | -3 | -2 | -1 | 0 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| SNDR (dB) | -20.0 | 4.1 | 25.9 | 49.3 | 68.9 | 79.2 | 84.2 | 86.6 | 86.1 | 87.4 | 88.5 |

(Phase 0; the sweep's table has every 10 dB.) SNDR at -1 dBFS against the RC
factors, mean over starting phases 0 and 1.5 rad with their range:

| factor | both RC (dB) | rc2 alone (dB) | behavioural loop, both (dB) |
|---|---|---|---|
| 0.75 | | 88.9 (88.9 to 89.0) | 86.5 at 0.76 |
| 0.8 | 88.5 (88.5 to 88.5) | 88.9 (88.8 to 89.0) | 89.6 at 0.82 |
| 0.85 | 89.4 (89.0 to 89.9) | | |
| 0.87 | | 89.0 (88.7 to 89.3) | |
| 0.9 | 89.3 (88.6 to 90.0) | | 89.7 |
| 0.95 | 88.1 (87.5 to 88.8) | | 89.2 |
| 1.0 | 87.4 (87.4 to 87.5) | 87.4 (87.4 to 87.5) | 87.6 |
| 1.05 | 85.8 (85.1 to 86.5) | | 86.3 |
| 1.1 | 84.4 (84.3 to 84.4) | | 84.3 |
| 1.15 | 82.8 (82.5 to 83.1) | 85.3 (85.2 to 85.5) | |
| 1.2 | 82.2 (81.8 to 82.5) | | |
| 1.25 | 82.2 (82.1 to 82.2) | | 81.5 at 1.24 |
| 1.3 | | 84.5 (84.2 to 84.7) | |
| 1.5 | | 84.4 (84.2 to 84.7) | |

The model follows the behavioural loop within about 1 dB. It falls below 85
dB once both RC products are about 8 % long, so the trim's ±5 % leaves 0.8 dB
(85.8 dB at ×1.05). A slip in C2 alone that makes it smaller does no harm down to
×0.75 (about 89 dB, since a smaller C2 raises a1 and a2). One that makes it
larger costs SNDR: at ×1.15 it is 85.3 dB, just above the row, and at ×1.3 and
×1.5 it is 84.5 and 84.4 dB, below it. So the C2 slip that fails the row at tt
is one that adds 30 % or more, for example a bank bit wired to twice its weight
at a code that sets it, and a fault that moves a figure of the model should be
aimed there.

### Tests and the logic bench

`tests/model.test` checks the A-weighting at 1 kHz, 100 Hz and 10 kHz, the
spectrum's scale on a full-scale tone and on seeded white noise, the dynamic
range on a tone in known noise, the transfer against `measure::dc_figures` on
the same waveforms, missing, extra, garbled and unordered parameter files,
garbled and truncated records, the ideal limit above, int1's first period
against an RK4 of its two equations at 60 dB and 10 MHz, the pins with Ron of 25
and 50 Ω, clipping of both integrators, and the window identity at +1 V: over
three 16-period windows from 8 µs, the codes less the charge term 4·Rfb1·C1·Δx1
/(VREF·Ts) make 26 within 0.05 codes, and 128 periods hold 8·26 codes within
one. The bare window at 8 µs sums to 25 with seed 1, which is one of the slipped
windows the share counts.

`tests/logic/tb_krimo_model.sv` runs the model with a full-scale 15.6 kHz sine
over two enables and checks in every half slot that pwm_p and pwm_n play the
code that th carried at the end of the period before (4+q and 4-q slots,
centred), that pwm_pb and pwm_nb are their complements, that nothing plays
during the hold, and that the hold is 48 clocks. `scripts/logic.tcl` adds its
failures to those of tb_krimo_pwm. The planted hold_off_by_one patch, applied to
a copy of the tree, gives 1 123 failures in tb_krimo_pwm and 8 750 in this bench.
The model and both benches lint in `verilator --lint-only --timing` with
-Wno-ZERODLY (the driver delays are parameters at run time).

### Failures met

**Every seed gave the same noise.** krimo_model copied the seed port at time 0,
before the testbench's initial block had read the plusarg, so every run drew
from seed 0. The state now follows the port whenever it changes. The sweeps and
figures above were all run after the fix.

**The first build took 1.45 ms a period**, which would have made one figures
call about five minutes. Automatic functions (Icarus allocates a frame a call),
the 64-bit generator for the noise and recomputing the exponentials at every
event were the cost. Static functions, `$dist_normal`, keeping the expansions of
the last four interval lengths (a half slot and its parts before and after the
driver edges) and a bound that skips the clipping search when y cannot reach a
rail brought it to 0.54 ms a period (4 000 periods at +1 V in 2.2 s).

**Icarus takes no inout arguments in functions**, so the generator's state is a
module variable.

## The model in the sign-off

The model bench (`scripts/model.tcl`) runs the parameter benches at the corner
and then `model::figures` on what they measured. It prints the parameters too,
so each corner's dict is in the run's log. The match bench (`scripts/match.tcl`)
runs the same parameter benches, the model at 0 and ±1 V, and the whole macro's
dc deck at the same three inputs, and prints the largest gap between the two
signed transfers. One model bench takes about 4 minutes of a core, the match
bench about 15.

**SNDR at each corner** (model bench, `signoff sim signoff/krimo.toml model
--corner C`, seed 1; the same decks as the signoff run):

| corner | trim code | rc1_factor | rc2_factor | Ron (Ω) | ota1 a0 (dB) | sndr_db | dr_a_db | idle (dBFS) | window share at ±1 V |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 1.016 | 1.008 | 30.8 | 87.0 | 86.9 | 92.1 | -78.1 | 27.4 % |
| slow_cold | 2 | 1.046 | 1.034 | 29.5 | 89.5 | 86.1 | 93.3 | -77.0 | 26.6 % |
| slow_hot | 1 | 0.994 | 0.980 | 45.3 | 82.5 | 87.8 | 93.0 | -78.7 | 29.3 % |
| fast_hot | 7 | 1.017 | 1.013 | 35.4 | 78.1 | 87.9 | 93.3 | -78.3 | 24.9 % |

The spread follows the trimmed RC, as the RC sweep above predicts: slow_cold,
where the trim lands 4.6 % long, is the worst at 86.1 dB, 1.1 dB above the row.

**Model against transistors** (match bench, signoff run of this revision): the
signed transfer at -1, 0 and +1 V in % FS.

| corner | model | transistors | dc_pct |
|---|---|---|---|
| tt | +0.0311, -0.0003, -0.0317 | +0.0311, -0.0000, -0.0312 | 0.0005 |
| slow_cold | +0.0867, -0.0002, -0.0872 | +0.0075, -0.0000, -0.0263 | 0.079 |
| slow_hot | -0.0125, -0.0004, +0.0118 | +0.0201, -0.0000, -0.0201 | 0.033 |
| fast_hot | +0.0332, -0.0003, -0.0339 | +0.0655, -0.0000, -0.0339 | 0.032 |

Every gap is within a tenth of a code's 1.92 %, and the row's 0.5 % is met with
a factor of six to spare. At tt the model's ±0.031 % comes from the measured Ron
at the pins. The gaps at the other corners are of the size of the residue that
the charge-corrected window leaves on the model alone as the input moves (±0.04 %
over the input range at tt, the datasheet's DC transfer curve); we have not
traced them further.

**The model's fault.** The model section above found that a smaller C2 does no
harm down to ×0.75, but the model falls off a cliff below that: SNDR at -1 dBFS
is 86.2 dB at rc2_factor 0.65, 80.6 dB at 0.6 and 62.2 dB at 0.5, and 83.8 and
82.5 dB at 1.71 and 2.0 (nominal parameters otherwise, phase 0, scratch runs of
`model::run`). There a2 is so large that the loop overloads the quantizer. The
planted slip `c2_fixed_part` draws the fixed part of C2 with 5 units in place of
10, so C2 is (5 + code) units. The model bench measures it on int2's own netlist
at each corner's code: rc2_factor 0.650 at tt (SNDR 87.6 dB, still above the
row), 0.606 at slow_cold (80.1 dB) and 0.539 at slow_hot (46.5 dB), so the sndr
row fails (runs of the model bench on a patched copy of the tree). An int2 slip
that makes C2 30 % larger costs at most 3 dB and would fail the row at tt by a
fraction of a dB, which is why the fault was aimed at the other side.

**Idle tones at the measured offsets** (`make model-idle`, parameters measured
at tt, the twelve offsets of the offset row's mismatch samples, 32 768 periods
after 1 024):

| offset (mV) | largest in-band tone (dBFS) | at (Hz) | in-band noise (dBFS) |
|---|---|---|---|
| +0.343 | -100.8 | 18 982 | -90.6 |
| -1.830 | -98.3 | 17 883 | -89.8 |
| +0.135 | -103.0 | 17 944 | -91.1 |
| -0.647 | -101.8 | 18 982 | -92.0 |
| +0.093 | -99.2 | 19 348 | -87.1 |
| +0.736 | -100.4 | 18 127 | -89.5 |
| -0.407 | -101.0 | 19 775 | -89.9 |
| +0.698 | -105.2 | 18 127 | -91.3 |
| +1.265 | -104.0 | 19 714 | -90.5 |
| +0.573 | -102.6 | 19 104 | -91.3 |
| +0.620 | -101.5 | 19 531 | -90.6 |
| -0.216 | -104.4 | 17 578 | -91.7 |

Every idle tone stays at or below -98.3 dBFS, near the band's top edge where the shaped
noise rises. With an offset the idle noise reads -87 to -92 dBFS, 9 to 14 dB
below the -78 dBFS of an exactly zero input: the offset keeps the loop moving
all the time, where at zero the loop sits on code 0 and plays the sparse
doublets described above.

**Two figures of the plan that the model does not bear out.** The plan's window
identity writes Σq = 16u - Δx1/(VREF·Ts/(4·Rfb1·C1)); with x1 taken as the dc
bench takes it (x1p - x1n) the term enters with a plus sign, and the benches and
the model use that sign. The plan expects about 45 µVrms of in-band quantization
noise at idle; the model gives 176 µVrms at exactly zero input, 76 µVrms with a
-60 dBFS tone and 35 to 63 µVrms with the measured offsets, so the plan's figure
holds only while something keeps the loop moving.

**CI time with the model.** `.ci/run` on a clean clone of this revision took
37.9 minutes on 8 cores: 1.5 for the build and tests, 29.9 for the signoff rows of
`signoff/krimo.toml`, 7.2 for its three planted faults and under a minute for
`signoff/krimo_int1.toml`. A second clean run of the same sources took 47.3
minutes (34.6 for the rows, 11.8 for the faults, 295 core-minutes against 248),
so the machine's own spread is near a quarter. The match bench costs about 55 core-minutes, since it must
run the dc deck's twelve whole-macro transients again (benches share no results),
and the c2_fixed_part fault reruns the model bench at four corners, two at a
time. The rest of the overrun can only come from a cheaper whole-macro transient,
which stays on the pending list (run_time).

## Decisions registered before the logic, and the shunt

**The shunt could not go yet.** Every configuration runs with `.option
cshunt=1e-14`, 10 fF on every node, because about one whole-macro run in eight
stopped with 'timestep too small' at a comparator strobe. The cause is the co-simulation: ngspice
rejects steps while the comparators regenerate, and the Verilated logic, which
cannot take an event back, had already seen th change inside such a step. The
logic wrapper now registers th[7:0] and tune in XSPICE flip-flops (d_dff) on the
falling clock edge. For th that edge is the one inside slot 7, 31.25 ns after the
strobe, and the logic samples the registered code at the next rising edge as
before, so the loop gains no delay. The comparator (1.02 ns at 1 mV, slow_cold,
cmp bench) and lsdn fit that half clock with a wide margin. XSPICE's own
flip-flops take part in ngspice's step rejection, so the logic now only sees
events at clock edges. Without the shunt the 16 µs dc run at tt and +1 V took 6 %
fewer Newton iterations (60 839 against 64 601) and 9 % fewer time points, and
transfer_pct moved from 0.03115 % to 0.03129 % FS. The registers did not end the
stops, though, as the next entries show, and the shunt is back in the
configurations until their cause is found.

**The first register version lost codes.** With the flops answering 1 ps after the
edge, the cosim bench played +3 for every code after its +3 step (duty_err_slots
5.0 against 0.009). The shim drops an input that arrives in the same step as an
edge that changed its outputs (its queue is discarded when it truncates the step,
in ngspice's d_cosim source), and the odd-code pulses launch on that same falling
edge. The flops now answer 5 ns after the edge, in a step of their own, and the
cosim bench reads exactly what it read without them (tt).

**A stop remained at a strobe: the comparator had no wiring.** With the registers
and no shunt, the dc run at tt and -1 V (the first window of the match bench's
stepped deck) stopped at 10.7092 µs with 'timestep too small', cause unrecorded,
every time it was run. That instant is 1.2 ns after the rising edge that starts
slot 7, with x2 at -356 mV, 19 mV from the -3u threshold, so one comparator
regenerates from a small input. No shim warning came with it, so ngspice cut the
step itself. The comparator's ten internal nets had no capacitance but the
transistors' own, which a drawn StrongARM never has. With 1 fF of estimated wiring
on each (the kit's cparasitic, about 10 µm of metal) the same run went through,
as it did with 3 fF. Its decision time at 1 mV and slow_cold went from 1.02 to
1.09 ns (cmp bench). A trapezoidal run without the wiring also went through, and
the configurations keep gear (see below). The tune comparator had the same gap:
the dc run at fast_hot and +1 V stopped at 2.12273 µs, 8.5 ns after the falling
edge that raises clk_t, in two runs out of two, and went through with 1 fF on each
of krimo_cmpt's fifteen internal nets.

**A third stop, and the shunt back.** With both comparators wired, a clean-clone CI
run without the shunt lost the dc run at slow_cold and +1 V at 4.9596 µs (1.85 ns
after a rising edge, cause unrecorded), a run that had gone through before the tune
comparator was wired. The wiring moves the trajectories but does not remove the
cause, which we have not found inside ngspice. In the landed revision's CI run with
the shunt no run stopped this way (several did time out on the loaded machine
before they finished), so the shunt stays in both configurations, and the
case is open in the pending list (shunt). The registers and the wiring stay too.

## Where a whole-macro run spends its time

One 16 µs dc run at tt and +1 V, profiled with `rusage all` on copies of the
signoff deck, all variants side by side on the same loaded machine (so seconds
are not comparable with other entries; points and iterations are):

| variant | time points | rejected | Newton iterations |
|---|---|---|---|
| as landed, 10 fF shunt, gear | 20 444 | 3 218 | 64 601 |
| no shunt, gear (the registered logic gives the same counts) | 18 688 | 2 318 | 60 839 |
| no shunt, gear, itl4 = 40 | 18 688 | 2 318 | 60 839 |
| no shunt, trapezoidal | 14 966 | 1 311 | 48 337 |
| no shunt, gear, smooth clock (tanh edges of 1.1 ns) | 16 533 | 3 719 | 62 150 |
| no shunt, trapezoidal, smooth clock | stopped at 6.71 µs | | |

After 8 µs, 77 % of the time points fall within 5 ns of a clock edge. At a
quiet edge the PULSE clock's two corners are breakpoints, after each of which
ngspice takes a tenth of the remaining interval at first order, so an edge costs
about 11 points that the analog part does not need. A smooth clock takes 4 at a
quiet edge, but it arrives at the real events (PWM edges 0.2 ns after a clock
edge, the strobe) with a 2 to 3 ns step, and the rejections there cost more
iterations than the quiet edges saved. Trapezoidal integration cut 21 % of the
iterations and moved transfer_pct by 0.0001 % FS, but with the smooth clock it
stopped 2.6 ns after a rising edge, where the comparators regenerate, so the
configurations keep gear. A larger iteration limit changed nothing: the rejected
steps fail the truncation test, not the Newton solve.

## The match bench's transistor side in one run

The match bench ran the dc deck three times in a row at each corner (-1, 0 and +1 V,
16 µs each), which made it the longest serial chain of CI. It now runs
`benches/dc_steps.sp` once: one power-up, then -1, 0 and +1 V with the dc bench's
own 8 µs window and charge-corrected estimate from 6, 15 and 24 µs, 32 µs in all
against 48. The whole-macro run starts first, in the background, and the block
benches for the model's parameters run beside it.

The figures move a little, because a window that starts soon after a step sees a
larger change of x1, and the estimator corrects it with the nominal Rin·C1 rather
than the trimmed one. At tt (`signoff sim signoff/krimo.toml match --corner tt`) the
transistors read +0.0313, +0.0295 and +0.0129 % FS at -1, 0 and +1 V, where the
dc bench reads 0.031, 0.000 and 0.031 % in its own runs, and dc_pct is 0.045 % FS
against the 0.5 % row (0.0005 % before). The run took 1588 CPU-seconds on a machine
loaded with about twice as many jobs as cores.

## A power-on reset that watches all three supplies: first attempt

The power-on reset must release en_q only when AVDD (2.55 to 2.95 V, set by AVDD
devices alone), DVDD (0.85 to 1.05 V) and VREF (about 2.2 V) are all valid, keep
en_q below 0.3·DVDD until then for any order of ramps, and give the level shifters
a DVDD-valid signal (dok33) in the AVDD domain. A first design was drawn and run at
tt only, and it does not work yet, so the landed macro keeps the old reset and the
cases stay open in the pending list. What it taught, for the next attempt:

- We chose an HBT ΔVBE reference (about 20 nA a branch, rhigh resistors) over a
  threshold referenced to AVDD alone, because the old MOS detector moved its trip
  by 0.38 V over the corners at tens of nA, while the reference moved by about
  20 mV over -40 to 125 °C and 3 mV over process (scratch DC sweeps). It costs about
  4.2 mm of 0.5 µm rhigh and nine HBTs, and it must start at 2.3 V of AVDD.
- Dividers of equal LV NMOS cells with bulk tied to source give exact ratios at any
  current, but need isolated p-wells, which were not checked in the kit.
- A PMOS-input comparator's "bad" output rises only to its input plus one Vsg when
  the supply it watches is at 0 (about 0.7 V), so the HV inverter after it
  conducts straight through. That one fault gave 52 µA from AVDD with AVDD alone,
  dok33 at 0.37 V with DVDD lost, and dips to 0.55 V of DVDD and 2.45 V of AVDD
  that did not re-arm. NMOS-input comparators with a PMOS mirror load swing fully
  both ways and read "bad" when their supply is at 0.
- The reference took 25 µs (tt) to 54 µs (ss, -40 °C) to settle, and until then a
  comparator can call a supply good against a low reference: it needs a
  reference-ready gate. The mirror size that matching wants (σ of the AVDD trip 63
  to 73 mV over 8 samples with the small one) kept the core from starting at 2.3 V.
- With the HBTs' self-heating on and the 10 fF shunt, the bench stopped at an HBT
  with 'timestep too small'; without the shunt it ran.
- Its bench, nine cases of several steps up to 1 ms each with a 20 ns step limit,
  took 22 to 25 CPU-minutes a corner, far too much for CI. The step limit comes from
  the print step of `tran 20n 1030u` and can be much larger on slow ramps.

The level shifter that dok33 would reset was also redrawn: ten transistors in place
of thirteen, outb taken from the latch node, the latch's foot switched off by dok33
while a PMOS holds outb high, and rst sent up inverted so that rst33 is an outb and
stays high under reset. It waits for a working dok33 before it goes into the macro.
Its first cut (levels bench, four corners, a bench that ties dok33 to AVDD) resets in
2.4 to 4.1 ns whatever DVDD does, and switches at DVDD's 0.85 V trip, where the old
cell with 6 µm pull-downs did not switch at slow_cold; with outb taken from the latch
node, en33b's 200 fF slows en's falling edge to 10.6 to 17.5 ns. The tune bench was
also run with each supply at its trip, four tunes in one transient: the trim codes
stay those of the corner, but with AVDD at 2.55 V the measured Rin·C1 rises by about
1.5 % at every corner, which takes slow_cold to 6.05 % against the ±5 % row. Its
cause is not traced.

## CI's cost

`.ci/run` now ends with a report of its simulations' CPU time by bench, summed from
the `cpu time:` line that every ngspice run writes into its own log
(`scripts/run_cpu.tcl` reads ngspice's user and system time from /proc), beside the
CPU time of every process it started (bash's `times`) and its wall time. Logic,
flow, layout and the model's Icarus runs appear only in the second figure.

**The landed revision.** Its `.ci/run`, started in a clean clone at the beginning of
this revision's work, shared the machine with other jobs (a load of 10 to 22 on 8
cores) and was stopped after 2 h 53 min, when it had used 511 core-minutes: the rows
of `signoff/krimo.toml` were all done, nine of them with runs that had hit the
30-minute wall-clock limit under that load, its planted faults were part way
through, and `signoff/krimo_int1.toml` had not started. The whole figure is
therefore more than 511 core-minutes on this machine, and not comparable second for
second with a run on a quiet one.

**This revision.** In a clean-clone run on the same machine with nothing else
running, and without the shunt, each 16 µs dc run took 508 to 672 CPU-seconds
(8.5 to 11.2 minutes) at tt,
slow_cold and slow_hot, by its own `cpu time:` line, against 205 s for the same run
in the notes above on the machine of the previous revision. The 12 dc runs, 12
offset samples, 12 wake runs of 26 µs and 4 stepped match runs of 32 µs make up
most of CI's work, so CI takes several hundred core-minutes here, and `.ci/run`
prints the exact figure by bench at its end.

The 40 % target (about 120 core-minutes on the machine that landed the previous
revision) is not met: the whole-macro transients are most of the work, and the two
cut of this revision, the match bench's single stepped run, takes off only a part
of it, and the shunt's removal, worth 6 % of every transient, had to wait. The next cut has to make each transient cheaper (see
Where a whole-macro run spends its time).
