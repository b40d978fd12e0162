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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=en}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en33b}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=avdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=avdd}
T {local enable} -60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=en}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=en33b}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MP21 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=strobe}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=clk33}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=avdd}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=avdd}
T {strobe low evaluates, and while disabled it holds the latch in reset} 740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP22 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=strobe}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=avdd}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MN21 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=strobe}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=clk33}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=strobe_1}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MN22 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=strobe_1}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=en}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MP3 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=strobe}
C {lab_pin.sym} 2420 -30 0 0 {name=l27 lab=avdd}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=avdd}
T {tail} 2340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MP4 l=0.6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l29 lab=d1}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=xp}
C {lab_pin.sym} 2820 -30 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=avdd}
T {PMOS inputs keep 0.95 V of source-gate drive at 1.85 V in and AVDD 3.0 V, each a separate instance for mismatch} 2740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MP5 l=0.6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l33 lab=d2}
C {lab_pin.sym} -20 320 0 0 {name=l34 lab=xn}
C {lab_pin.sym} 20 290 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 20 320 0 0 {name=l36 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 320 0 0 {name=MP6 l=0.6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 350 0 0 {name=l37 lab=d1}
C {lab_pin.sym} 380 320 0 0 {name=l38 lab=rn}
C {lab_pin.sym} 420 290 0 0 {name=l39 lab=tail}
C {lab_pin.sym} 420 320 0 0 {name=l40 lab=avdd}
T {second pair subtracts rp - rn} 340 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 320 0 0 {name=MP7 l=0.6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 350 0 0 {name=l41 lab=d2}
C {lab_pin.sym} 780 320 0 0 {name=l42 lab=rp}
C {lab_pin.sym} 820 290 0 0 {name=l43 lab=tail}
C {lab_pin.sym} 820 320 0 0 {name=l44 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 320 0 0 {name=MP8 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 350 0 0 {name=l45 lab=o1}
C {lab_pin.sym} 1180 320 0 0 {name=l46 lab=o2}
C {lab_pin.sym} 1220 290 0 0 {name=l47 lab=d1}
C {lab_pin.sym} 1220 320 0 0 {name=l48 lab=avdd}
T {cross-coupled PMOS} 1140 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 320 0 0 {name=MP9 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 350 0 0 {name=l49 lab=o2}
C {lab_pin.sym} 1580 320 0 0 {name=l50 lab=o1}
C {lab_pin.sym} 1620 290 0 0 {name=l51 lab=d2}
C {lab_pin.sym} 1620 320 0 0 {name=l52 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 320 0 0 {name=MN8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 290 0 0 {name=l53 lab=o1}
C {lab_pin.sym} 1980 320 0 0 {name=l54 lab=o2}
C {lab_pin.sym} 2020 350 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2020 320 0 0 {name=l56 lab=vss}
T {cross-coupled NMOS} 1940 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 320 0 0 {name=MN9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 290 0 0 {name=l57 lab=o2}
C {lab_pin.sym} 2380 320 0 0 {name=l58 lab=o1}
C {lab_pin.sym} 2420 350 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2420 320 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 320 0 0 {name=MN10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 290 0 0 {name=l61 lab=o1}
C {lab_pin.sym} 2780 320 0 0 {name=l62 lab=strobe}
C {lab_pin.sym} 2820 350 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2820 320 0 0 {name=l64 lab=vss}
T {reset to ground between strobes} 2740 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=MN11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l65 lab=o2}
C {lab_pin.sym} -20 640 0 0 {name=l66 lab=strobe}
C {lab_pin.sym} 20 670 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 640 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 640 0 0 {name=MN12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 610 0 0 {name=l69 lab=d1}
C {lab_pin.sym} 380 640 0 0 {name=l70 lab=strobe}
C {lab_pin.sym} 420 670 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 420 640 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 640 0 0 {name=MN13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 610 0 0 {name=l73 lab=d2}
C {lab_pin.sym} 780 640 0 0 {name=l74 lab=strobe}
C {lab_pin.sym} 820 670 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 820 640 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 640 0 0 {name=MP14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l77 lab=o1b}
C {lab_pin.sym} 1180 640 0 0 {name=l78 lab=o1}
C {lab_pin.sym} 1220 610 0 0 {name=l79 lab=avdd}
C {lab_pin.sym} 1220 640 0 0 {name=l80 lab=avdd}
T {equal loads on o1 and o2} 1140 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 640 0 0 {name=MN14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 610 0 0 {name=l81 lab=o1b}
C {lab_pin.sym} 1580 640 0 0 {name=l82 lab=o1}
C {lab_pin.sym} 1620 670 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1620 640 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 640 0 0 {name=MP15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 670 0 0 {name=l85 lab=o2b}
C {lab_pin.sym} 1980 640 0 0 {name=l86 lab=o2}
C {lab_pin.sym} 2020 610 0 0 {name=l87 lab=avdd}
C {lab_pin.sym} 2020 640 0 0 {name=l88 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 640 0 0 {name=MN15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 610 0 0 {name=l89 lab=o2b}
C {lab_pin.sym} 2380 640 0 0 {name=l90 lab=o2}
C {lab_pin.sym} 2420 670 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2420 640 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 640 0 0 {name=MP161 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 670 0 0 {name=l93 lab=q}
C {lab_pin.sym} 2780 640 0 0 {name=l94 lab=o2b}
C {lab_pin.sym} 2820 610 0 0 {name=l95 lab=avdd}
C {lab_pin.sym} 2820 640 0 0 {name=l96 lab=avdd}
T {NAND latch holds q between strobes} 2740 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=MP162 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l97 lab=q}
C {lab_pin.sym} -20 960 0 0 {name=l98 lab=qb}
C {lab_pin.sym} 20 930 0 0 {name=l99 lab=avdd}
C {lab_pin.sym} 20 960 0 0 {name=l100 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 960 0 0 {name=MN161 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l101 lab=q}
C {lab_pin.sym} 380 960 0 0 {name=l102 lab=o2b}
C {lab_pin.sym} 420 990 0 0 {name=l103 lab=q_1}
C {lab_pin.sym} 420 960 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 960 0 0 {name=MN162 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l105 lab=q_1}
C {lab_pin.sym} 780 960 0 0 {name=l106 lab=qb}
C {lab_pin.sym} 820 990 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 820 960 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 960 0 0 {name=MP171 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 990 0 0 {name=l109 lab=qb}
C {lab_pin.sym} 1180 960 0 0 {name=l110 lab=o1b}
C {lab_pin.sym} 1220 930 0 0 {name=l111 lab=avdd}
C {lab_pin.sym} 1220 960 0 0 {name=l112 lab=avdd}
T {en low forces qb high, so q low} 1140 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 960 0 0 {name=MP172 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 990 0 0 {name=l113 lab=qb}
C {lab_pin.sym} 1580 960 0 0 {name=l114 lab=q}
C {lab_pin.sym} 1620 930 0 0 {name=l115 lab=avdd}
C {lab_pin.sym} 1620 960 0 0 {name=l116 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 960 0 0 {name=MP173 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 990 0 0 {name=l117 lab=qb}
C {lab_pin.sym} 1980 960 0 0 {name=l118 lab=en}
C {lab_pin.sym} 2020 930 0 0 {name=l119 lab=avdd}
C {lab_pin.sym} 2020 960 0 0 {name=l120 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 960 0 0 {name=MN171 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 930 0 0 {name=l121 lab=qb}
C {lab_pin.sym} 2380 960 0 0 {name=l122 lab=o1b}
C {lab_pin.sym} 2420 990 0 0 {name=l123 lab=qb_1}
C {lab_pin.sym} 2420 960 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 960 0 0 {name=MN172 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 930 0 0 {name=l125 lab=qb_1}
C {lab_pin.sym} 2780 960 0 0 {name=l126 lab=q}
C {lab_pin.sym} 2820 990 0 0 {name=l127 lab=qb_2}
C {lab_pin.sym} 2820 960 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1280 0 0 {name=MN173 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l129 lab=qb_2}
C {lab_pin.sym} -20 1280 0 0 {name=l130 lab=en}
C {lab_pin.sym} 20 1310 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 20 1280 0 0 {name=l132 lab=vss}
