# Krimo

Krimo is a low-noise hybrid delta-sigma-PWM modulator macro for automotive class-D
audio on IHP SG13G2. It takes a differential input of 2 V peak full scale and drives
BD-modulated PWM at 2 MHz. A second-order continuous-time loop with a 9-level flash
quantizer feeds a code-to-PWM generator clocked at 16 MHz, and resistors from the
macro's own 2.5 V drivers close the loop. The scheme follows the hybrid
delta-sigma-PWM amplifier of S. Karmakar, "High-Performance Class-D Audio
Amplifiers" (doctoral thesis, Delft University of Technology, 2024, chapter 3), with a
lower loop order and fewer levels.

```
 inp, inn ──Rin──┬──────────────── Rin2 ─────────────┐
                 ▼                                   ▼
            ┌─────────┐ x1 ── R12 ──────────► ┌─────────┐ x2  ┌──────────┐ th[7:0] ┌───────┐
            │  int1   │                       │  int2   ├────►│  quant   ├──lsdn──►│  pwm  │
            │ ota1,C1 │◄──────── Rg ──────────┤ ota2,C2 │     │ ladder,  │◄─lsup───┤ 16 MHz│
            └────▲────┘                       └────▲────┘     │ cmp x 8  │  clk_q  └───┬───┘
                 │ 2Rfb1 x 4                       │ 2Rfb2 x 4└──────────┘             │ lsref
                 └──────────── outp, outn, outp_b, outn_b ◄──────── drv (VREF) ◄──────┘
 bias: beta multiplier, ib1, ib2, vcm = vref/2          por: en held low until DVDD is valid
```

In each 500 ns period the quantizer gives a code q from -4 to +4, and in the next
period outp is high for 4+q of eight 62.5 ns slots and outn for 4-q, both pulses
centred, so the differential average is q/4 of VREF. The DC gain is exactly 65/64,
set by the ratio of the feedback legs to Rin. The complements outp_b and outn_b feed
the other end of each virtual ground, so the common-mode current into the
integrators stays constant while the outputs switch.

## Results

Figures from the `signoff run signoff/krimo.toml` of 2026-12-20 over the whole configuration
(schematic netlists, four locked corners, fixed-seed mismatch where a row asks for
it). Every figure is from the schematic; none is from the model or an extracted
layout yet.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| function_typical: DC transfer at tt (dc.transfer_pct) | ≤ 1 % FS | 0.081 % FS | tt, vin = -1 V | met |
| function: DC transfer at every corner (dc.transfer_pct) | ≤ 1 % FS | 0.588 % FS | fast_hot, vin = -1 V | met |
| dc: 16-period window average (dc.err_pct) | ≤ 1 % FS | 2.48 % FS | fast_hot, vin = 1 V | missed, pending |
| power (dc.power_mw) | ≤ 10 mW | 4.57 mW | tt | met |
| noise, 20 Hz to 20 kHz, .noise estimate on int1 (noise.in_uvrms) | ≤ 15 µVrms | 10.9 µVrms | slow_hot | met |
| ota1_ugb (ota1.ugb_mhz) | ≥ 30 MHz | 45.6 MHz | slow_hot | met |
| ota1_pm (ota1.pm_deg) | ≥ 55° | 81.1° | fast_hot | met |
| ota1_cm_pm (ota1.cm_pm_deg) | ≥ 45° | 51.7° | fast_hot | met |
| ota2_pm (ota2.pm_deg) | ≥ 55° | 75.9° | fast_hot | met |
| ota2_cm_pm (ota2.cm_pm_deg) | ≥ 45° | 59.5° | fast_hot | met |
| bias_start (bias.start_us) | ≤ 3 µs | 1.58 µs | slow_hot | met |
| wake_time (wake.wake_us) | ≤ 20 µs | 13.08 µs | slow_hot | met |
| wake_pop (wake.pop_pct) | ≤ 2 % FS | 5e-12 % FS | slow_hot | met |
| wake_pop_mismatch, 8 samples (wake.pop_pct) | ≤ 2 % FS | 1.93 % FS | tt, sample 6 | met |
| pd_current (pd.i_ua) | ≤ 2 µA | 0.49 µA | fast_hot | met |
| logic_bench (logic.failures) | 0 | 0 | RTL | met |
| logic_reset (logic.reset_unknowns) | 0 | 0 | RTL | met |
| sndr, dr_a (model) | ≥ 85 dB, ≥ 100 dB | | | model not built, pending |
| model_match (match.dc_pct) | ≤ 0.5 % FS | | | not built, pending |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, ≥ 0 ns | | | flow not built, pending |
| offset, stretch (dc.offset_mv, 3σ of 12 samples) | ±6 mV | 10 samples from -1.14 to 1.25 mV | tt | not measured: 2 samples stop with a time step too small |

The figures at the other corners, the pending list and the reasons are in
`signoff/pending` and `doc/design_notes.md`. At ±1 V the window average and the
corrected transfer differ as the window identity predicts (0.91 % against 0.08 % at
tt). In power-down the input draws 0.002 µA and VREF 0.09 µA at fast_hot (pd bench).

The first integrator is drawn (`layout/krimo_int1.tcl`), and
`signoff run signoff/krimo_int1.toml` passes on it: no DRC violation in the
kit's deck, LVS matched, 2998 fF of wiring, and ota1_ugb 44.8 MHz at slow_hot on
the extracted block against the 30 MHz bar. The block is 228 µm by 704.8 µm.
The whole-macro rows above still simulate its schematic.

One 16 µs whole-macro transient (dc bench, tt) takes 7.3 minutes of one core, and a
26 µs wake run 10 minutes, against a plan of 1.5 minutes; the whole signoff run took
43 minutes on 8 cores, and the whole of `.ci/run` in a clean clone 61 minutes.

## Using it

The project needs the machine's EDA tools on PATH (ngspice 45, xschem, Verilator,
Icarus Verilog, tclsh) and the IHP SG13G2 kit under `$PDK_ROOT`. It also needs
`signoff`, the sign-off command of this machine: it runs every bench at every locked
corner and judges each figure against the specification. Only a run whose last line
is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the pending
list.

| command | what it does |
|---|---|
| `make run` | installs the Debian packages it needs, builds the netlists and the logic, and runs the whole macro at tt with the default input (vin = 1 V), printing its figures |
| `make test` | the same set-up, then the measurement, loop-gain and logic tests |
| `make sim BENCH=ota1 CORNER=slow_hot` | one bench at one corner while designing |
| `make signoff` | `signoff run signoff/krimo.toml`, every row at every corner |
| `make gds` | draws the first integrator in Magic into `build/gds/krimo_int1.gds` (part of `make all`) |
| `make png` | the layout picture in `doc/krimo_int1_layout.png` |
| `make loop` | the behavioural loop's design sweep (SNDR against RC, window shares at DC), about 4 minutes, into `build/loop/loop.md` |

`.ci/run` runs `make test` and then `signoff run` on every configuration in
`signoff/`, and prints the pending list and its own time.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells, one block a schematic |
| `spice/` | the levels above: quantizer, logic wrapper, top level |
| `layout/` | the first integrator's Magic script and its GDS and picture helpers |
| `rtl/` | the code-to-PWM logic in SystemVerilog |
| `benches/` | ngspice testbenches |
| `scripts/` | Tcl: netlisting and measurements |
| `tests/` | tcltest files, the RTL testbenches, test inputs and planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and the design review |
