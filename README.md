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

Figures come from `signoff` runs of the benches in `benches/` on the schematic
netlists (transistors, with estimated wire loads). Nothing is extracted from a layout
yet, and the model is not built yet. Rows not met, and parts not built, are listed in
`signoff/pending`.

RESULTS_TABLE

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

`.ci/run` runs `make test` and then `signoff run` on every configuration in
`signoff/`, and prints the pending list and its own time.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells, one block a schematic |
| `spice/` | the levels above: quantizer, logic wrapper, top level |
| `rtl/` | the code-to-PWM logic in SystemVerilog |
| `benches/` | ngspice testbenches |
| `scripts/` | Tcl: netlisting and measurements |
| `tests/` | tcltest files, the RTL testbenches, test inputs and planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and the design review |
