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
