v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vref}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 60 0 0 {name=p3 lab=in}
C {ipin.sym} -300 90 0 0 {name=p4 lab=inb}
C {opin.sym} -300 120 0 0 {name=p5 lab=out}
C {opin.sym} -300 150 0 0 {name=p6 lab=outb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP11 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=in_1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vref}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vref}
T {skewed P/N in the first two stages cancels the lsref rise-fall difference} -60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN11 l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=in_1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MP12 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=in_2}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=in_1}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=vref}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vref}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN12 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=in_2}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=in_1}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP13 l=0.45u w=50u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=in_3}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=in_2}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=vref}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vref}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MN13 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=in_3}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=in_2}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MP14 l=0.45u w=200u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l25 lab=out}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=in_3}
C {lab_pin.sym} 2420 -30 0 0 {name=l27 lab=vref}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=vref}
T {last stage sized for Ron below 50 ohm at slow_cold} 2340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=MN14 l=0.45u w=60u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 lab=out}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=in_3}
C {lab_pin.sym} 2820 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MP21 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l33 lab=inb_1}
C {lab_pin.sym} -20 320 0 0 {name=l34 lab=inb}
C {lab_pin.sym} 20 290 0 0 {name=l35 lab=vref}
C {lab_pin.sym} 20 320 0 0 {name=l36 lab=vref}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 320 0 0 {name=MN21 l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l37 lab=inb_1}
C {lab_pin.sym} 380 320 0 0 {name=l38 lab=inb}
C {lab_pin.sym} 420 350 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 420 320 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 320 0 0 {name=MP22 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 350 0 0 {name=l41 lab=inb_2}
C {lab_pin.sym} 780 320 0 0 {name=l42 lab=inb_1}
C {lab_pin.sym} 820 290 0 0 {name=l43 lab=vref}
C {lab_pin.sym} 820 320 0 0 {name=l44 lab=vref}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 320 0 0 {name=MN22 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l45 lab=inb_2}
C {lab_pin.sym} 1180 320 0 0 {name=l46 lab=inb_1}
C {lab_pin.sym} 1220 350 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1220 320 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 320 0 0 {name=MP23 l=0.45u w=50u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 350 0 0 {name=l49 lab=inb_3}
C {lab_pin.sym} 1580 320 0 0 {name=l50 lab=inb_2}
C {lab_pin.sym} 1620 290 0 0 {name=l51 lab=vref}
C {lab_pin.sym} 1620 320 0 0 {name=l52 lab=vref}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 320 0 0 {name=MN23 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 290 0 0 {name=l53 lab=inb_3}
C {lab_pin.sym} 1980 320 0 0 {name=l54 lab=inb_2}
C {lab_pin.sym} 2020 350 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2020 320 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 320 0 0 {name=MP24 l=0.45u w=200u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 350 0 0 {name=l57 lab=outb}
C {lab_pin.sym} 2380 320 0 0 {name=l58 lab=inb_3}
C {lab_pin.sym} 2420 290 0 0 {name=l59 lab=vref}
C {lab_pin.sym} 2420 320 0 0 {name=l60 lab=vref}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 320 0 0 {name=MN24 l=0.45u w=60u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 290 0 0 {name=l61 lab=outb}
C {lab_pin.sym} 2780 320 0 0 {name=l62 lab=inb_3}
C {lab_pin.sym} 2820 350 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2820 320 0 0 {name=l64 lab=vss}
