v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=dvdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vref}
C {iopin.sym} -300 60 0 0 {name=p3 lab=vss}
C {ipin.sym} -300 90 0 0 {name=p4 lab=in}
C {opin.sym} -300 120 0 0 {name=p5 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=dvdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=inb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=dvdd}
T {complement for the other pull-down} -60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=inb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=xb}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {wide pull-downs, only 1.08 V of gate drive at slow_cold} 740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN3 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=y}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vref}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=y}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=xb}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vref}
T {pair a quarter as strong as the pull-downs, sized for the rise-fall match} 1540 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=vref}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=xb}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=y}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vref}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MP4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=vref}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=xb}
C {lab_pin.sym} 2420 30 0 0 {name=l27 lab=out}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=vref}
T {low-threshold buffer shortens the slow falling edge} 2340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=MN4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l29 lab=out}
C {lab_pin.sym} -20 320 0 0 {name=l30 lab=xb}
C {lab_pin.sym} 20 350 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 320 0 0 {name=MN5 l=2u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l33 lab=vref}
C {lab_pin.sym} 380 320 0 0 {name=l34 lab=vref}
C {lab_pin.sym} 420 350 0 0 {name=l35 lab=sense}
C {lab_pin.sym} 420 320 0 0 {name=l36 lab=vss}
T {DVDD-low detector. The NMOS diode drops sense a body-affected threshold below VREF, so MP5 stays off with DVDD up} 340 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 320 0 0 {name=MP5 l=2u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l37 lab=sense}
C {lab_pin.sym} 780 320 0 0 {name=l38 lab=dvdd}
C {lab_pin.sym} 820 350 0 0 {name=l39 lab=dvdd_low}
C {lab_pin.sym} 820 320 0 0 {name=l40 lab=vref}
T {2u long keeps the leakage near 1 nA at fast_hot} 740 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 320 0 0 {name=MN6 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l41 lab=dvdd_low}
C {lab_pin.sym} 1180 320 0 0 {name=l42 lab=dvdd}
C {lab_pin.sym} 1220 350 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1220 320 0 0 {name=l44 lab=vss}
T {holds dvdd_low at ground while DVDD is up} 1140 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 320 0 0 {name=MN7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 0 {name=l45 lab=y}
C {lab_pin.sym} 1580 320 0 0 {name=l46 lab=dvdd_low}
C {lab_pin.sym} 1620 350 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1620 320 0 0 {name=l48 lab=vss}
T {with DVDD gone, pulls y low against MP3, so out goes low within 30 ns} 1540 390 0 0 0.2 0.2 {}
