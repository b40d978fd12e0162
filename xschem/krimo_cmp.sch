v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=avdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 60 0 0 {name=p3 lab=clk33}
C {ipin.sym} -300 90 0 0 {name=p4 lab=en33b}
C {ipin.sym} -300 120 0 0 {name=p5 lab=xp}
C {ipin.sym} -300 150 0 0 {name=p6 lab=xn}
C {ipin.sym} -300 180 0 0 {name=p7 lab=rp}
C {ipin.sym} -300 210 0 0 {name=p8 lab=rn}
C {opin.sym} -300 240 0 0 {name=p9 lab=q}
C {opin.sym} -300 270 0 0 {name=p10 lab=qb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=avdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk33}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=strobe}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=avdd}
T {strobe inverter, 2u each for the tail and reset gates. clk33 low holds the core in reset with the tail off} -60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=strobe}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=clk33}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MP3 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=avdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=strobe}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=avdd}
T {tail} 740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP4 l=0.6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=xp}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=d1}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=avdd}
T {PMOS inputs keep 0.95 V of source-gate drive at 1.85 V in and AVDD 3.0 V, each a separate instance for mismatch} 1140 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP5 l=0.6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=xn}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=d2}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MP6 l=0.6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=rn}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=d1}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=avdd}
T {second pair subtracts rp - rn} 1940 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MP7 l=0.6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=rp}
C {lab_pin.sym} 2420 30 0 0 {name=l27 lab=d2}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MP8 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l29 lab=d1}
C {lab_pin.sym} -20 320 0 0 {name=l30 lab=o2}
C {lab_pin.sym} 20 350 0 0 {name=l31 lab=o1}
C {lab_pin.sym} 20 320 0 0 {name=l32 lab=avdd}
T {cross-coupled PMOS} -60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 320 0 0 {name=MP9 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l33 lab=d2}
C {lab_pin.sym} 380 320 0 0 {name=l34 lab=o1}
C {lab_pin.sym} 420 350 0 0 {name=l35 lab=o2}
C {lab_pin.sym} 420 320 0 0 {name=l36 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 320 0 0 {name=MN8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l37 lab=o1}
C {lab_pin.sym} 780 320 0 0 {name=l38 lab=o2}
C {lab_pin.sym} 820 350 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 820 320 0 0 {name=l40 lab=vss}
T {cross-coupled NMOS} 740 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 320 0 0 {name=MN9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l41 lab=o2}
C {lab_pin.sym} 1180 320 0 0 {name=l42 lab=o1}
C {lab_pin.sym} 1220 350 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1220 320 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 320 0 0 {name=MN10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 0 {name=l45 lab=o1}
C {lab_pin.sym} 1580 320 0 0 {name=l46 lab=strobe}
C {lab_pin.sym} 1620 350 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1620 320 0 0 {name=l48 lab=vss}
T {reset to ground between strobes} 1540 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 320 0 0 {name=MN11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 290 0 0 {name=l49 lab=o2}
C {lab_pin.sym} 1980 320 0 0 {name=l50 lab=strobe}
C {lab_pin.sym} 2020 350 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 2020 320 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 320 0 0 {name=MN12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 290 0 0 {name=l53 lab=d1}
C {lab_pin.sym} 2380 320 0 0 {name=l54 lab=strobe}
C {lab_pin.sym} 2420 350 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2420 320 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=MN13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l57 lab=d2}
C {lab_pin.sym} -20 640 0 0 {name=l58 lab=strobe}
C {lab_pin.sym} 20 670 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 20 640 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 640 0 0 {name=MP14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 610 0 0 {name=l61 lab=avdd}
C {lab_pin.sym} 380 640 0 0 {name=l62 lab=o1}
C {lab_pin.sym} 420 670 0 0 {name=l63 lab=q_1}
C {lab_pin.sym} 420 640 0 0 {name=l64 lab=avdd}
T {NOR latch set by o2 and cleared by o1, holding while both are low between strobes. Both gates are sized alike, so o1 and o2 see equal loads} 340 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 640 0 0 {name=MP15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 610 0 0 {name=l65 lab=q_1}
C {lab_pin.sym} 780 640 0 0 {name=l66 lab=qb}
C {lab_pin.sym} 820 670 0 0 {name=l67 lab=q}
C {lab_pin.sym} 820 640 0 0 {name=l68 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 640 0 0 {name=MN14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 610 0 0 {name=l69 lab=q}
C {lab_pin.sym} 1180 640 0 0 {name=l70 lab=o1}
C {lab_pin.sym} 1220 670 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1220 640 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 640 0 0 {name=MN15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 610 0 0 {name=l73 lab=q}
C {lab_pin.sym} 1580 640 0 0 {name=l74 lab=qb}
C {lab_pin.sym} 1620 670 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1620 640 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 640 0 0 {name=MN16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 610 0 0 {name=l77 lab=q}
C {lab_pin.sym} 1980 640 0 0 {name=l78 lab=en33b}
C {lab_pin.sym} 2020 670 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2020 640 0 0 {name=l80 lab=vss}
T {en33b forces q low and qb high. 1u is ample against the two series PMOS, and no current flows once qb is high} 1940 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 640 0 0 {name=MP17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 610 0 0 {name=l81 lab=avdd}
C {lab_pin.sym} 2380 640 0 0 {name=l82 lab=o2}
C {lab_pin.sym} 2420 670 0 0 {name=l83 lab=qb_1}
C {lab_pin.sym} 2420 640 0 0 {name=l84 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=MP18 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l85 lab=qb_1}
C {lab_pin.sym} -20 960 0 0 {name=l86 lab=q}
C {lab_pin.sym} 20 990 0 0 {name=l87 lab=qb}
C {lab_pin.sym} 20 960 0 0 {name=l88 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 960 0 0 {name=MN17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l89 lab=qb}
C {lab_pin.sym} 380 960 0 0 {name=l90 lab=o2}
C {lab_pin.sym} 420 990 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 420 960 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 960 0 0 {name=MN18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l93 lab=qb}
C {lab_pin.sym} 780 960 0 0 {name=l94 lab=q}
C {lab_pin.sym} 820 990 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 820 960 0 0 {name=l96 lab=vss}
T {estimated wiring, about 10 um of metal on each internal net} -60 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=CW1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=lw1 lab=strobe}
C {lab_pin.sym} 0 1430 0 0 {name=lw2 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1400 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 1370 0 0 {name=lw3 lab=tail}
C {lab_pin.sym} 300 1430 0 0 {name=lw4 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1400 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 1370 0 0 {name=lw5 lab=d1}
C {lab_pin.sym} 600 1430 0 0 {name=lw6 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1400 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 1370 0 0 {name=lw7 lab=d2}
C {lab_pin.sym} 900 1430 0 0 {name=lw8 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1400 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 0 {name=lw9 lab=o1}
C {lab_pin.sym} 1200 1430 0 0 {name=lw10 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1400 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 1370 0 0 {name=lw11 lab=o2}
C {lab_pin.sym} 1500 1430 0 0 {name=lw12 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1400 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 1370 0 0 {name=lw13 lab=q_1}
C {lab_pin.sym} 1800 1430 0 0 {name=lw14 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 1400 0 0 {name=CW8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 0 {name=lw15 lab=qb_1}
C {lab_pin.sym} 2100 1430 0 0 {name=lw16 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1400 0 0 {name=CW9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2400 1370 0 0 {name=lw17 lab=q}
C {lab_pin.sym} 2400 1430 0 0 {name=lw18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 1400 0 0 {name=CW10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2700 1370 0 0 {name=lw19 lab=qb}
C {lab_pin.sym} 2700 1430 0 0 {name=lw20 lab=vss}
