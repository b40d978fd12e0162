v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=avdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=dvdd}
C {iopin.sym} -300 60 0 0 {name=p3 lab=vss}
C {ipin.sym} -300 90 0 0 {name=p4 lab=in}
C {opin.sym} -300 120 0 0 {name=p5 lab=out}
T {avdd is left unconnected. The thick-oxide gates take the 3.3 V input directly, and with AVDD off the input sits near 0 V, so out is low} -300 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=dvdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=inb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=dvdd}
T {thick-oxide inverter on DVDD takes the 3.3 V input. The PMOS is wide because it sees only 1.08 V of gate drive at slow_cold} -60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=inb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=dvdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=inb}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=out}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=dvdd}
T {output inverter for the logic} 740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
