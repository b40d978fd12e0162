v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {power-on reset gating en on both supplies, tens of nA once released} -300 -200 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=avdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=dvdd}
C {iopin.sym} -300 60 0 0 {name=p3 lab=vss}
C {ipin.sym} -300 90 0 0 {name=p4 lab=en}
C {opin.sym} -300 120 0 0 {name=p5 lab=en_q}
T {DVDD detector} -60 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MDN l=1u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=n1}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=dvdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {sized against MDP for a trip between 0.8 and 1.0 V at every corner} -60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MDP l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 420 -30 0 0 {name=l6 lab=dvdd}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=done}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=dvdd}
T {leaker, off once done so the detector draws nothing} 340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MI1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=ok}
C {lab_pin.sym} 820 -30 0 0 {name=l10 lab=dvdd}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=n1}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=dvdd}
T {first inverter threshold is part of the trip point} 740 70 0 0 0.2 0.2 {}
T {with MI6P and MI6N a NAND: both supplies valid} 1540 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=ok}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=n1}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MI2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=okb}
C {lab_pin.sym} 1620 -30 0 0 {name=l18 lab=dvdd}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=ok}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=okb}
C {lab_pin.sym} 2020 30 0 0 {name=l22 lab=nx}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=ok}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {delay} -60 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MPC l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l25 lab=c}
C {lab_pin.sym} 20 290 0 0 {name=l26 lab=dvdd}
C {lab_pin.sym} -20 320 0 0 {name=l27 lab=okb}
C {lab_pin.sym} 20 320 0 0 {name=l28 lab=dvdd}
T {weak charger, at least 330 ns on CC at fast_hot} -60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MNR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l29 lab=c}
C {lab_pin.sym} 420 350 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 380 320 0 0 {name=l31 lab=okb}
C {lab_pin.sym} 420 320 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 320 0 0 {name=CC model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l33 lab=c}
C {lab_pin.sym} 800 350 0 0 {name=l34 lab=vss}
T {delay cap, 340 fF} 740 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 320 0 0 {name=MND l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l35 lab=c}
C {lab_pin.sym} 1220 350 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1180 320 0 0 {name=l37 lab=g}
C {lab_pin.sym} 1220 320 0 0 {name=l38 lab=vss}
T {dumps CC when a dip is seen} 1140 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 320 0 0 {name=MI3P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 350 0 0 {name=l39 lab=s1}
C {lab_pin.sym} 1620 290 0 0 {name=l40 lab=dvdd}
C {lab_pin.sym} 1580 320 0 0 {name=l41 lab=c}
C {lab_pin.sym} 1620 320 0 0 {name=l42 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 320 0 0 {name=MI3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 290 0 0 {name=l43 lab=s1}
C {lab_pin.sym} 2020 350 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1980 320 0 0 {name=l45 lab=c}
C {lab_pin.sym} 2020 320 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MI4P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l47 lab=done}
C {lab_pin.sym} 20 610 0 0 {name=l48 lab=dvdd}
C {lab_pin.sym} -20 640 0 0 {name=l49 lab=s1}
C {lab_pin.sym} 20 640 0 0 {name=l50 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 640 0 0 {name=MI4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 610 0 0 {name=l51 lab=done}
C {lab_pin.sym} 420 670 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 380 640 0 0 {name=l53 lab=s1}
C {lab_pin.sym} 420 640 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 640 0 0 {name=MNX l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 610 0 0 {name=l55 lab=done}
C {lab_pin.sym} 820 670 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 780 640 0 0 {name=l57 lab=g}
C {lab_pin.sym} 820 640 0 0 {name=l58 lab=vss}
T {forces done low where the DVDD logic is too weak to} 740 710 0 0 0.2 0.2 {}
T {DVDD dip detector} 1140 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 640 0 0 {name=MPK l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l59 lab=k}
C {lab_pin.sym} 1220 610 0 0 {name=l60 lab=dvdd}
C {lab_pin.sym} 1180 640 0 0 {name=l61 lab=k}
C {lab_pin.sym} 1220 640 0 0 {name=l62 lab=k}
T {diode keeps k near the last good DVDD, blocks when DVDD falls} 1140 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 640 0 0 {name=CK model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 610 0 0 {name=l63 lab=k}
C {lab_pin.sym} 1600 670 0 0 {name=l64 lab=vss}
T {38 fF, large against g so the dip does not share k away} 1540 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 640 0 0 {name=MPS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 670 0 0 {name=l65 lab=g}
C {lab_pin.sym} 2020 610 0 0 {name=l66 lab=k}
C {lab_pin.sym} 1980 640 0 0 {name=l67 lab=dvdd}
C {lab_pin.sym} 2020 640 0 0 {name=l68 lab=k}
T {wide, must win in subthreshold at slow_cold} 1940 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=MNG l=4u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l69 lab=g}
C {lab_pin.sym} 20 990 0 0 {name=l70 lab=vss}
C {lab_pin.sym} -20 960 0 0 {name=l71 lab=dvdd}
C {lab_pin.sym} 20 960 0 0 {name=l72 lab=vss}
T {high Vt and long, nearly off at 0.55 V DVDD} -60 1030 0 0 0.2 0.2 {}
T {output gate} 340 840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 960 0 0 {name=MA1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 990 0 0 {name=l73 lab=nq}
C {lab_pin.sym} 420 930 0 0 {name=l74 lab=dvdd}
C {lab_pin.sym} 380 960 0 0 {name=l75 lab=en}
C {lab_pin.sym} 420 960 0 0 {name=l76 lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 960 0 0 {name=MA2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 990 0 0 {name=l77 lab=nq}
C {lab_pin.sym} 820 930 0 0 {name=l78 lab=dvdd}
C {lab_pin.sym} 780 960 0 0 {name=l79 lab=done}
C {lab_pin.sym} 820 960 0 0 {name=l80 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 960 0 0 {name=MA1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l81 lab=nq}
C {lab_pin.sym} 1220 990 0 0 {name=l82 lab=na}
C {lab_pin.sym} 1180 960 0 0 {name=l83 lab=en}
C {lab_pin.sym} 1220 960 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 960 0 0 {name=MA2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l85 lab=na}
C {lab_pin.sym} 1620 990 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1580 960 0 0 {name=l87 lab=done}
C {lab_pin.sym} 1620 960 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 960 0 0 {name=MOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 990 0 0 {name=l89 lab=en_q}
C {lab_pin.sym} 2020 930 0 0 {name=l90 lab=dvdd}
C {lab_pin.sym} 1980 960 0 0 {name=l91 lab=nq}
C {lab_pin.sym} 2020 960 0 0 {name=l92 lab=dvdd}
T {drives the logic input, well under 1 ns} 1940 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=MON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l93 lab=en_q}
C {lab_pin.sym} 20 1310 0 0 {name=l94 lab=vss}
C {lab_pin.sym} -20 1280 0 0 {name=l95 lab=nq}
C {lab_pin.sym} 20 1280 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1280 0 0 {name=MNY l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1250 0 0 {name=l97 lab=en_q}
C {lab_pin.sym} 420 1310 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 380 1280 0 0 {name=l99 lab=g}
C {lab_pin.sym} 420 1280 0 0 {name=l100 lab=vss}
T {holds en_q low through a dip} 340 1350 0 0 0.2 0.2 {}
T {AVDD detector} -60 1480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MPA l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l101 lab=a1}
C {lab_pin.sym} 20 1570 0 0 {name=l102 lab=avdd}
C {lab_pin.sym} -20 1600 0 0 {name=l103 lab=a1}
C {lab_pin.sym} 20 1600 0 0 {name=l104 lab=avdd}
T {narrow, near its zero-tempco current} -60 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1600 0 0 {name=MNA l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l105 lab=a1}
C {lab_pin.sym} 420 1630 0 0 {name=l106 lab=as}
C {lab_pin.sym} 380 1600 0 0 {name=l107 lab=a1}
C {lab_pin.sym} 420 1600 0 0 {name=l108 lab=vss}
T {wide, armed trip 2.65 to 2.85 V} 340 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1600 0 0 {name=MNL l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l109 lab=as}
C {lab_pin.sym} 820 1630 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 780 1600 0 0 {name=l111 lab=s1}
C {lab_pin.sym} 820 1600 0 0 {name=l112 lab=vss}
T {armed load, about 1 uA until done} 740 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1600 0 0 {name=MNW l=200u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l113 lab=as}
C {lab_pin.sym} 1220 1630 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1180 1600 0 0 {name=l115 lab=dvdd}
C {lab_pin.sym} 1220 1600 0 0 {name=l116 lab=vss}
T {load at rest, 8 to 38 nA} 1140 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1600 0 0 {name=CCA model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1570 0 0 {name=l117 lab=avdd}
C {lab_pin.sym} 1600 1630 0 0 {name=l118 lab=as}
T {150 fF drags as down on a fast AVDD drop} 1540 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1600 0 0 {name=MSA l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l119 lab=n2}
C {lab_pin.sym} 2020 1630 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 1980 1600 0 0 {name=l121 lab=as}
C {lab_pin.sym} 2020 1600 0 0 {name=l122 lab=vss}
T {armed sense, wide against MDQ} 1940 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=MDQ l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 0 {name=l123 lab=n2}
C {lab_pin.sym} 20 1890 0 0 {name=l124 lab=dvdd}
C {lab_pin.sym} -20 1920 0 0 {name=l125 lab=done}
C {lab_pin.sym} 20 1920 0 0 {name=l126 lab=dvdd}
T {armed pull-up as MDP, off once done} -60 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1920 0 0 {name=MSB l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1890 0 0 {name=l127 lab=n3}
C {lab_pin.sym} 420 1950 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 380 1920 0 0 {name=l129 lab=as}
C {lab_pin.sym} 420 1920 0 0 {name=l130 lab=vss}
T {rest sense, weak: trips at 1.3 to 2.2 V} 340 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1920 0 0 {name=MWQ l=200u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1950 0 0 {name=l131 lab=n3}
C {lab_pin.sym} 820 1890 0 0 {name=l132 lab=dvdd}
C {lab_pin.sym} 780 1920 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 820 1920 0 0 {name=l134 lab=dvdd}
T {pull-up at rest, 20 to 35 nA} 740 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1920 0 0 {name=MI5P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1950 0 0 {name=l135 lab=nn}
C {lab_pin.sym} 1220 1890 0 0 {name=l136 lab=dvdd}
C {lab_pin.sym} 1180 1920 0 0 {name=l137 lab=n2}
C {lab_pin.sym} 1220 1920 0 0 {name=l138 lab=dvdd}
T {NOR: aok falls when either sense sees AVDD low} 1140 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1920 0 0 {name=MI7P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1950 0 0 {name=l139 lab=aok}
C {lab_pin.sym} 1620 1890 0 0 {name=l140 lab=nn}
C {lab_pin.sym} 1580 1920 0 0 {name=l141 lab=n3}
C {lab_pin.sym} 1620 1920 0 0 {name=l142 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1920 0 0 {name=MI5N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1890 0 0 {name=l143 lab=aok}
C {lab_pin.sym} 2020 1950 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 1980 1920 0 0 {name=l145 lab=n2}
C {lab_pin.sym} 2020 1920 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2240 0 0 {name=MI7N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2210 0 0 {name=l147 lab=aok}
C {lab_pin.sym} 20 2270 0 0 {name=l148 lab=vss}
C {lab_pin.sym} -20 2240 0 0 {name=l149 lab=n3}
C {lab_pin.sym} 20 2240 0 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2240 0 0 {name=MI6P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2270 0 0 {name=l151 lab=okb}
C {lab_pin.sym} 420 2210 0 0 {name=l152 lab=dvdd}
C {lab_pin.sym} 380 2240 0 0 {name=l153 lab=aok}
C {lab_pin.sym} 420 2240 0 0 {name=l154 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2240 0 0 {name=MI6N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2210 0 0 {name=l155 lab=nx}
C {lab_pin.sym} 820 2270 0 0 {name=l156 lab=vss}
C {lab_pin.sym} 780 2240 0 0 {name=l157 lab=aok}
C {lab_pin.sym} 820 2240 0 0 {name=l158 lab=vss}
T {DVDD dip detector on AVDD} 1140 2120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2240 0 0 {name=MPZ l=8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2270 0 0 {name=l159 lab=x}
C {lab_pin.sym} 1220 2210 0 0 {name=l160 lab=avdd}
C {lab_pin.sym} 1180 2240 0 0 {name=l161 lab=a1}
C {lab_pin.sym} 1220 2240 0 0 {name=l162 lab=avdd}
T {a quarter of MPA: 2 to 10 nA at rest} 1140 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2240 0 0 {name=MNZ l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2210 0 0 {name=l163 lab=x}
C {lab_pin.sym} 1620 2270 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 1580 2240 0 0 {name=l165 lab=dvdd}
C {lab_pin.sym} 1620 2240 0 0 {name=l166 lab=vss}
T {gate on DVDD, loses to MPZ while the stack recharges as after a fast DVDD drop} 1540 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2240 0 0 {name=MNDZ l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2210 0 0 {name=l167 lab=c}
C {lab_pin.sym} 2020 2270 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 1980 2240 0 0 {name=l169 lab=x}
C {lab_pin.sym} 2020 2240 0 0 {name=l170 lab=vss}
T {dumps CC} 1940 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2560 0 0 {name=MNXZ l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2530 0 0 {name=l171 lab=done}
C {lab_pin.sym} 20 2590 0 0 {name=l172 lab=vss}
C {lab_pin.sym} -20 2560 0 0 {name=l173 lab=x}
C {lab_pin.sym} 20 2560 0 0 {name=l174 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2560 0 0 {name=MNYZ l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2530 0 0 {name=l175 lab=en_q}
C {lab_pin.sym} 420 2590 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 380 2560 0 0 {name=l177 lab=x}
C {lab_pin.sym} 420 2560 0 0 {name=l178 lab=vss}
T {thick oxide, x swings to AVDD; done and en_q low where the DVDD logic is too weak} -60 2630 0 0 0.2 0.2 {}
