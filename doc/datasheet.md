# Krimo: hybrid delta-sigma-PWM modulator for class-D audio

Krimo is an analog macro for the low-voltage half of an automotive class-D audio
amplifier on IHP SG13G2. It takes a differential audio input of 2 V peak full scale
and turns it into BD-modulated PWM at 2 MHz, above the AM band, ready for the gate
drivers of a power stage. A second-order continuous-time loop with a 9-level flash
quantizer feeds a code-to-PWM generator clocked at 16 MHz, and resistors from the
macro's own 2.5 V drivers close the loop, so the feedback is two-level and
inherently linear while little energy of the quantization noise reaches the AM
band.

The macro powers down to below a microamp, wakes in about 11 µs without a pop,
and trims its own integrator time constants at every wake-up.

## Signal path

```
 inp, inn ──Rin──► int1 ──R12──► int2 ──► 9-level flash ──► code-to-PWM ──► drivers ──► outp, outn
                    ▲              ▲         quantizer        16 MHz         (VREF)
                    └──── 2Rfb ────┴──────────────────────────────────────────┘
```

In each 500 ns period the quantizer gives a code q from -4 to +4. In the next
period outp is high for 4+q of eight 62.5 ns slots and outn for 4-q, both pulses
centred on the period, so the differential average is q/4 of VREF. At zero input
both outputs switch together (BD modulation) and the differential output is zero.
The DC gain is exactly 65/64, set by resistor ratios, so a 1 V input gives a
differential duty of 0.4063 and -1 dBFS gives a code swing of about ±2.9.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| inp, inn | input | analog, 1.25 V common mode | differential audio input, 2 V peak full scale, 20 kΩ to a virtual ground per side |
| outp, outn | output | VREF | BD-modulated PWM at 2 MHz, 0 to VREF |
| en | input | DVDD | enable, high to run; a low level powers the macro down |
| clk | input | DVDD | 16 MHz clock, running whenever en is high |
| avdd | supply | 3.3 V | analog supply |
| dvdd | supply | 1.2 V | logic supply |
| vref | supply | 2.5 V | driver rail and quantizer reference; it sets the full scale |
| vss | ground | | common ground |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| AVDD | 3.0 | 3.3 | 3.6 | V |
| DVDD | 1.08 | 1.2 | 1.32 | V |
| VREF | | 2.5 | | V |
| junction temperature | -40 | 27 | 125 | °C |
| clock frequency | | 16 | | MHz |
| input common mode (as simulated) | | 1.25 | | V |
| input source impedance per side (as simulated) | | 10 | | Ω |
| load on outp and outn (as simulated) | | 1 | | pF |

The corners that the figures below cover are tt (3.3 V, 1.2 V, 27 °C), slow_cold and
slow_hot (ss, 3.0 V, 1.08 V, -40 and 125 °C, wcs passives) and fast_hot (ff, 3.6 V,
1.32 V, 125 °C, bcs passives).

## Electrical characteristics

Each row is a row of the specification. Typical is the tt figure and worst is the
worst over the four corners (or over the mismatch samples where the row has
them). The transistor figures come from the signoff run of revision b3e6041
(`signoff run signoff/krimo.toml`, CI). The present circuit adds estimated wiring
inside its two comparators, which moves them a little. The first integrator is simulated from
its extracted layout and every other block from its schematic. The model figures
come from the model bench in the same run: the real-number SystemVerilog model
with its parameters measured by the block benches at each corner.

| row | limit | typical | worst | at | from |
|---|---|---|---|---|---|
| input-referred noise, 20 Hz to 20 kHz (.noise estimate on int1) | ≤ 15 µVrms | 8.75 µVrms | 10.84 µVrms | slow_hot | extracted int1 |
| DC transfer error at 0 and ±1 V, window charge-corrected (function) | ≤ 1 % FS | 0.031 % FS | 0.065 % FS | fast_hot, -1 V | extracted int1 in the whole macro |
| bare 16-period window average at 0 and ±1 V (dc) | ≤ 1 % FS | 0.046 % FS | 1.98 % FS, missed | fast_hot, -1 V | extracted int1 in the whole macro |
| first OTA unity-gain bandwidth | ≥ 30 MHz | | 43.4 MHz | slow_hot | extracted int1 |
| first OTA phase margin | ≥ 55° | 86.2° | 76.6° | fast_hot | extracted int1 |
| first OTA common-mode phase margin | ≥ 45° | 56.6° | 47.8° | fast_hot | extracted int1 |
| second OTA phase margin | ≥ 55° | 85.6° | 78.5° | fast_hot | schematic |
| second OTA common-mode phase margin | ≥ 45° | 63.5° | 56.6° | fast_hot | schematic |
| bias start-up (enable step, 1 µs and 100 µs AVDD ramps, AVDD dip) | ≤ 3 µs | 1.53 µs | 1.67 µs | slow_hot | schematic |
| wake-up time, zero input | ≤ 20 µs | 11.08 µs | 11.09 µs | slow_hot | extracted int1 in the whole macro |
| wake-up pop, zero input | ≤ 2 % FS | 4e-6 % FS | 9e-6 % FS | slow_cold | extracted int1 in the whole macro |
| wake-up pop over 8 mismatch samples | ≤ 2 % FS | | 1.93 % FS | tt, sample 2 | extracted int1 in the whole macro |
| power-down current, AVDD and DVDD | ≤ 2 µA | | 0.62 µA | fast_hot | extracted int1 in the whole macro |
| active power, AVDD, DVDD and VREF | ≤ 10 mW | 4.59 mW | | tt | extracted int1 in the whole macro |
| SNDR, 1 kHz at -1 dBFS, 20 Hz to 20 kHz | ≥ 85 dB | 86.9 dB | 86.1 dB | slow_cold | model |
| A-weighted dynamic range (stretch) | ≥ 100 dB | 92.1 dB | 92.1 dB, missed | tt | model |
| model against transistors on DC transfer | ≤ 0.5 % FS | 0.0005 % FS | 0.079 % FS | slow_cold | model and extracted int1 |
| untrimmed input offset, 3σ of 12 samples (stretch) | ±6 mV | | -2.33 to +2.56 mV | tt | extracted int1 in the whole macro |
| logic bench and reset test | 0 failures | 0 | | RTL | RTL and model |
| logic through the flow: routing violations | 0 | 0 | | | routed layout |
| logic through the flow: worst slack, 5 % derate | ≥ 0 ns | | 0.292 ns slow, 0.123 ns fast | | routed layout |

The bare window average reads either 0 or at least 1.92 % of full scale at ±1 V,
depending on where the 16-period window falls, because one code in a window is
1.92 %. The charge-corrected transfer resolves far below one code and judges the
main function; the bare figure is reported as it comes and stays on the pending
list.

Further figures from the same runs:

| figure | tt | worst | from |
|---|---|---|---|
| idle in-band noise at exactly zero input (quantization-limited) | -78.1 dBFS, 176 µVrms | -77.0 dBFS, 200 µVrms at slow_cold | model |
| idle in-band noise with the twelve measured offsets (`make model-idle`) | -87.1 to -92.0 dBFS | | model, parameters at tt |
| largest idle tone with the measured offsets, 20 Hz to 20 kHz | below -98.3 dBFS | | model, parameters at tt |
| noise and distortion with a -60 dBFS tone | -85.4 dBFS, 76 µVrms | | model |
| share of 16-period windows at ±1 V more than 1 % off | 27 % | 29 % at slow_hot | model |
| trim code after wake-up | 4 | 2 at slow_cold, 1 at slow_hot, 7 at fast_hot | transistors |
| int1's Rin·C1 after the trim, against nominal | +1.6 % | +4.6 % at slow_cold | extracted int1 |
| power-down current from VREF | | 0.09 µA at fast_hot | transistors |
| logic power (flow's report_power, default activity) | | 0.037 mW at the slow corner, 0.055 mW at the fast corner | routed layout |

The idle noise at exactly zero input is higher than the thermal floor because
the loop then plays isolated -1/+1 code pairs. A real offset or a -60 dBFS tone
keeps the loop moving and brings the in-band noise down by 9 to 14 dB, which is
why the A-weighted dynamic range, measured with such a tone, reads higher than
the zero-input figure suggests.

## Power-up and power-down

The en pin reaches the logic through a power-on reset that holds it low until both
DVDD and AVDD are valid, and again after a dip of AVDD to 1.0 V or of DVDD to
0.3 V. When en rises (or the supplies become valid with en tied high) the logic
enables the analog blocks and holds the integrators in reset for 48 clocks (3 µs).
During the hold the bias starts and a three-bit SAR trims the first and second
integrator's capacitor banks against a replica of Rin·C1. Both outputs stay low in
the hold, and the loop then starts from zero, so the first 16-period window after
the hold already settles within 1 % of full scale at zero input.

| state | analog blocks | outp, outn | integrators | trim |
|---|---|---|---|---|
| power-down (en low) | off, input switches open | low | in reset | held |
| hold (48 clocks after en) | on, bias starting | low | in reset | SAR from clock 2 |
| run | on | PWM | running | fixed until the next power-down |

A low en powers everything down at once. The clock may keep running in
power-down (the power-down current is measured that way). Every power-up ends in
a full hold and a new trim, and so does a dip of AVDD to 1.0 V or of DVDD to
0.3 V. A shallower dip may not re-arm the reset. An AVDD dip to 1.5 V at
fast_hot does not, nor does a DVDD dip to 0.55 V with edges of 1 µs or slower.

The power-up conditions that were simulated are these, and only these:

| case | AVDD | DVDD | VREF | en | where |
|---|---|---|---|---|---|
| all supplies together | 1 µs ramp from 0 | 1 µs ramp | 1 µs ramp | follows DVDD | dc bench, every corner |
| supplies first, then en | 100 ns ramp | 100 ns ramp | 100 ns ramp | rises at 1 µs | wake bench, every corner |
| slow AVDD | 100 µs ramp | 1 µs ramp | 1 µs ramp | follows DVDD | `make dc-ramp`, tt |

The power-on reset watches AVDD and DVDD but not VREF, so VREF must be valid before
en rises (or before the later of AVDD and DVDD when en is tied high), because the
trim is taken against it. Losing DVDD while AVDD stays up does not power the
analog blocks down. The input common mode was simulated at 1.25 V only.

## Curves

DC transfer error over the input range, model with its parameters at tt and the
transistors' points (`make curves`, from the match bench at tt):

![DC transfer error](dc_transfer.png)

SNDR against amplitude (`make -j2 model-sweep`, model at nominal parameters):

![SNDR against amplitude](sndr_amplitude.png)

Spectrum at -1 dBFS (`make -j2 model-sweep`, model at nominal parameters, 65 536
periods):

![Spectrum at -1 dBFS](model_spectrum.png)

Wake-up at zero input (`make curves`, wake bench at tt on transistors):

![Wake-up](wake_up.png)

First integrator layout (`make png`), 228 µm by 704.8 µm:

![int1 layout](krimo_int1_layout.png)

## Limitations

- At ss and -40 °C, with AVDD at 3.0 V and DVDD at 1.32 V, the power-on reset
  does not release when AVDD ramps up in 100 µs, so the macro never wakes.
- The bare 16-period window average misses 1 % of full scale at fast_hot and
  slow_hot, as explained above.
- With mismatch the idle loop toggles in ±1 code pairs, and four of eight
  mismatch samples wake later than 20 µs or never settle within 1 %; a
  chopper-stabilized first OTA is the planned cure.
- The A-weighted dynamic range of a second-order 9-level loop at an oversampling
  ratio of 50 stays near 92 dB, short of the 100 dB stretch row.
- Noise figures of the clocked circuit are .noise estimates on the first
  integrator, since ngspice has no periodic noise analysis.

The full list of open items, with figures and reasons, is `signoff/pending`.
