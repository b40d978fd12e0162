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
            │ ota1,C1 │                       │ ota2,C2 │     │ ladder,  │◄─lsup───┤ 16 MHz│
            └────▲────┘                       └────▲────┘     │ cmp x 8  │  clk_q  │  SAR  │
                 │ 2Rfb1 x 4        trim33[2:0]    │ 2Rfb2 x 4└────┬─────┘         └───┬───┘
                 └──────────── outp, outn, outp_b, outn_b ◄── drv (VREF) ◄─ lsref ◄──┤
 rctune: replica Rrep·Crep from VREF ──► cmpt ◄── tap 4        tune ──lsdn──►        │
         chg33, dis33, clkt33, trim33 ◄──────────────────────── lsup ◄──────────────┘
 bias: beta multiplier with static start-up, ib1, ib2, vcm = vref/2
 por: en held low until DVDD and AVDD are valid, and after a dip of AVDD to 1.0 V or DVDD to 0.3 V
```

In each 500 ns period the quantizer gives a code q from -4 to +4, and in the next
period outp is high for 4+q of eight 62.5 ns slots and outn for 4-q, both pulses
centred, so the differential average is q/4 of VREF. The DC gain is exactly 65/64,
set by the ratio of the feedback legs to Rin. The complements outp_b and outn_b feed
the other end of each virtual ground, so the common-mode current into the
integrators stays constant while the outputs switch.

After enable the logic holds the integrators in reset for 48 clocks. During the
hold a three-bit SAR trims C1 and C2: it charges a replica of Rin·C1 from VREF for
eight clocks and lets a comparator of its own judge it against a ladder tap, so
the loop runs at its nominal RC at every corner. The first integrator is drawn in
Magic, and every bench that holds it simulates its extracted netlist.

## Results

The datasheet, `doc/datasheet.md`, describes the macro for its users with every
row, its typical and worst figure and its curves. The figures below are from the
`signoff run signoff/krimo.toml` of the previous revision (b3e6041), with four
locked corners and fixed-seed mismatch where a row asks for it. This revision adds
estimated wiring inside its two comparators and registers their decisions before
the logic, which moves the figures a little; its own run's figures are in CI's
output. The first integrator is simulated from its
extracted layout (Magic's extraction with its fingers folded back into
multi-finger transistors), every other block from its schematic. The model rows
come from the real-number SystemVerilog model, whose parameters the model bench
measures on the block benches at the same corner.

| row | limit | worst figure | where | netlist | status |
|---|---|---|---|---|---|
| function_typical: DC transfer at tt (dc.transfer_pct) | ≤ 1 % FS | 0.031 % FS | tt, vin = +1 V | int1 extracted | met |
| function: DC transfer at every corner | ≤ 1 % FS | 0.065 % FS | fast_hot, vin = -1 V | int1 extracted | met |
| dc: bare 16-period window average (dc.err_pct) | ≤ 1 % FS | 1.98 % FS | fast_hot, vin = -1 V (1.02 % at slow_hot ±1 V) | int1 extracted | missed, pending |
| power (dc.power_mw) | ≤ 10 mW | 4.59 mW | tt | int1 extracted | met |
| noise, 20 Hz to 20 kHz, .noise estimate on int1 (noise.in_uvrms) | ≤ 15 µVrms | 10.84 µVrms | slow_hot | extracted | met |
| ota1_ugb (ota1.ugb_mhz) | ≥ 30 MHz | 43.4 MHz | slow_hot | extracted | met |
| ota1_pm | ≥ 55° | 76.6° | fast_hot | extracted | met |
| ota1_cm_pm | ≥ 45° | 47.8° | fast_hot | extracted | met |
| ota2_pm | ≥ 55° | 78.5° | fast_hot | schematic | met |
| ota2_cm_pm | ≥ 45° | 56.6° | fast_hot | schematic | met |
| bias_start (enable step, 1 µs and 100 µs AVDD ramps, AVDD dip) | ≤ 3 µs | 1.67 µs | slow_hot | schematic | met |
| wake_time | ≤ 20 µs | 11.09 µs | slow_hot | int1 extracted | met |
| wake_pop | ≤ 2 % FS | 9e-6 % FS | slow_cold | int1 extracted | met |
| wake_pop_mismatch, 8 samples | ≤ 2 % FS | 1.93 % FS | tt, sample 2 | int1 extracted | met |
| pd_current | ≤ 2 µA | 0.62 µA | fast_hot | int1 extracted | met |
| sndr (model.sndr_db, 1 kHz at -1 dBFS) | ≥ 85 dB | 86.1 dB | slow_cold (tt 86.9) | model, parameters with int1 extracted | met |
| model_match (match.dc_pct) | ≤ 0.5 % FS | 0.079 % FS | slow_cold (tt 0.0005) | model against int1 extracted | met |
| logic_bench (RTL bench and the bench around the model), logic_reset | 0 | 0 | RTL | | met |
| flow_violations | 0 | 0 | routed logic | | met |
| flow_slack_slow, flow_slack_fast (5 % derate) | ≥ 0 ns | 0.292 ns, 0.123 ns | slow, fast | routed logic | met |
| tune_residual (project row: int1's Rin·C1 after the SAR) | ±5 % | +4.6 % | slow_cold | extracted | met |
| tune_residual_mismatch, 8 samples | ±5 % | +2.2 % | tt, sample 3 | extracted | met |
| offset, stretch (dc.offset_mv, 3σ of 12 samples) | ±6 mV | -2.33 to +2.56 mV | tt | int1 extracted | met |
| dr_a, stretch (model.dr_a_db) | ≥ 100 dB | 92.1 dB | tt | model | missed, listed |

`signoff run signoff/krimo_int1.toml` ends SIGNOFF PASS: no DRC violation in the
kit's KLayout deck, LVS matched, 2998 fF of wiring, ota1_ugb 43.4 MHz at slow_hot
on Magic's own extraction, and the planted layout fault caught. The block is 228 µm
by 704.8 µm. The trim codes are 4 at tt, 2 at slow_cold, 1 at slow_hot and 7 at
fast_hot, and the loop starts 4.2 to 4.8 µs after power-on (dc bench).

The planted faults are caught: a Miller capacitor of int2 drawn a tenth of its
size fails ota2_pm, C2's fixed part drawn with half its units fails the model's
sndr row through the rc2 factor that the model bench measures on int2, an
off-by-one hold fails the logic bench, and a layout slip in int1 fails LVS.

Outside CI, each block's shortest bench ran at seven crossings of the
specification's ranges (`make -j6 crossed`). The power-on reset at two of them
and the replica's tracking at four miss their budgets, and the RC tune still lands
within ±5 % at every crossing; all three misses are in the pending list. Over eight
mismatch samples every wake-up pop stays under 2 %, but four samples wake late or
never, because with a real offset the idle loop toggles in ±1 pairs.

The bare window average misses at two corners because one code in a 16-period
window is 1.92 % of full scale, and which window the bench sees decides whether
it reads 0 or up to about 2 %; the model reads 25 to 29 % of window positions off
at the corners' measured parameters. `doc/design_notes.md` has the analysis, and
`signoff/pending` lists every open figure with its reason.

CI's cost is the whole-macro transients. On the machine of this revision one 16 µs
dc run takes 8.5 to 11.2 minutes of one core at tt, slow_cold and slow_hot (each
run's own `cpu time:` line, in a clean-clone CI run without the shunt and with the machine
otherwise idle, before the tune comparator got its wiring), where the
previous revision's notes had 3.4 minutes on another machine of the same kind.
`.ci/run` prints the core-minutes of its simulations by bench, all its processes'
CPU time and its wall time at its end. This revision gives the match bench one
stepped run in place of three, but the specification's aim of about 30 minutes and the plan's
target of 40 % of the previous revision's work are not met; `signoff/pending`
(run_time) has the figures.

## Using it

The project needs the machine's EDA tools on PATH (ngspice 45, xschem, Verilator,
Icarus Verilog, tclsh, Magic, KLayout, OpenROAD and Yosys), OpenROAD-flow-scripts
under `$FLOW_HOME` and the IHP SG13G2 kit under `$PDK_ROOT`. The datasheet curves
also need ImageMagick's `convert`. It also needs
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
| `make model` | the real-number model's figures at the nominal parameters of `tests/cases/model_nominal.txt` (SNDR, A-weighted dynamic range, idle and -60 dBFS noise, window share and transfer at DC), about 80 s of one core, into `build/model/nominal` |
| `make -j2 model-sweep` | the model's design sweeps (SNDR against amplitude and against the RC factors, the spectrum at -1 dBFS), into `build/model/sweep.md` and `doc/model_spectrum.png` |
| `make -j6 crossed` | each block's shortest bench at the crossed corners of `corners/crossed.toml`, into `build/crossed/crossed.md` |
| `make wake-mismatch` | the wake bench over 8 mismatch samples at tt, a row per sample |
| `make dc-ramp` | the dc bench after a 100 µs AVDD ramp with en tied high |
| `make dc-common-mode` | the dc bench at 1.0 and 1.5 V of input common mode, ±1 V, at slow_cold and fast_hot, a row per run |
| `make flow` | the logic through the kit's stock OpenROAD flow into `build/flow`, on two cores (`FLOW_CORES`), about 1.5 minutes |
| `make model-idle` | the model's idle tones at the twelve offsets that the offset row measured, with the parameters measured at tt |
| `make curves` | the datasheet curves from their runs at tt (wake bench, match bench, model sweep) |
| `make params CORNER=tt` | the real-number model's parameters from the block benches at one corner, about 2 minutes |

`.ci/run` runs `make test` and then `signoff run` on every configuration in
`signoff/`, and prints the pending list, then the CPU time of its simulations by
bench (each ngspice run prints its own, through `scripts/run_cpu.tcl`), the CPU
time of all its processes and its wall time.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells, one block a schematic |
| `spice/` | the levels above: quantizer, logic wrapper, top level |
| `layout/` | the first integrator's Magic script and its GDS and picture helpers |
| `rtl/` | the code-to-PWM logic in SystemVerilog |
| `model/` | the real-number model of the loop in SystemVerilog, one module a block, with its testbench |
| `flow/` | the logic's configuration, constraints and hooks for the stock OpenROAD flow |
| `benches/` | ngspice testbenches |
| `scripts/` | Tcl: netlisting, measurements, the behavioural loop and the model's runs, extraction folding |
| `corners/` | the crossed corners, run outside CI |
| `tests/` | tcltest files, the RTL testbenches, test inputs and planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and the design review |
