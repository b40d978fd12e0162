v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=dvdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=avdd}
C {iopin.sym} -300 60 0 0 {name=p3 lab=vss}
C {ipin.sym} -300 90 0 0 {name=p4 lab=in}
C {opin.sym} -300 120 0 0 {name=p5 lab=out}
C {opin.sym} -300 150 0 0 {name=p6 lab=outb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=inb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=dvdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=dvdd}
T {complement for the other pull-down} -60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=inb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=xb}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {wide pull-downs, only 1.08 V of gate drive at slow_cold} 740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN3 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=y}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=xb}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=y}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=avdd}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=avdd}
T {long, narrow cross-coupled pair loses to the pull-downs} 1540 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MP3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=y}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=xb}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=avdd}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MP4 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l25 lab=out}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=xb}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=avdd}
C {lab_pin.sym} 20 320 0 0 {name=l28 lab=avdd}
T {output buffers} -60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 320 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l29 lab=out}
C {lab_pin.sym} 380 320 0 0 {name=l30 lab=xb}
C {lab_pin.sym} 420 350 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 320 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 320 0 0 {name=MP5 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 350 0 0 {name=l33 lab=outb}
C {lab_pin.sym} 780 320 0 0 {name=l34 lab=y}
C {lab_pin.sym} 820 290 0 0 {name=l35 lab=avdd}
C {lab_pin.sym} 820 320 0 0 {name=l36 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 320 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l37 lab=outb}
C {lab_pin.sym} 1180 320 0 0 {name=l38 lab=y}
C {lab_pin.sym} 1220 350 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 320 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 320 0 0 {name=MN6 l=2u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 0 {name=l41 lab=low}
C {lab_pin.sym} 1580 320 0 0 {name=l42 lab=dvdd}
C {lab_pin.sym} 1620 350 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1620 320 0 0 {name=l44 lab=vss}
T {DVDD-low detector, no static current} 1540 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 320 0 0 {name=MP6 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 350 0 0 {name=l45 lab=low}
C {lab_pin.sym} 1980 320 0 0 {name=l46 lab=avdd}
C {lab_pin.sym} 2020 290 0 0 {name=l47 lab=avdd}
C {lab_pin.sym} 2020 320 0 0 {name=l48 lab=avdd}
T {held off, so only its leakage lifts low once DVDD is gone (slow, but it draws nothing)} 1940 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=MN7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l49 lab=y}
C {lab_pin.sym} -20 640 0 0 {name=l50 lab=low}
C {lab_pin.sym} 20 670 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 640 0 0 {name=l52 lab=vss}
T {forces out low, outb high} -60 710 0 0 0.2 0.2 {}
