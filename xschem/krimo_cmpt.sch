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
C {ipin.sym} -300 120 0 0 {name=p5 lab=inp}
C {ipin.sym} -300 150 0 0 {name=p6 lab=inn}
C {opin.sym} -300 180 0 0 {name=p7 lab=q}
C {opin.sym} -300 210 0 0 {name=p8 lab=qb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=avdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk33}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=strobe}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=avdd}
T {strobe inverter. clk33 low holds the core in reset and the sampling switches closed} -60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=strobe}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=clk33}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=avdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=strobe}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=strobe_1}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=avdd}
T {two more stages, so the tail opens only after the sampling switches are off} 740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=strobe_1}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=strobe}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=avdd}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=strobe_1}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=strobe_2}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=strobe_2}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=strobe_1}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=inp}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=strobe}
C {lab_pin.sym} 2420 30 0 0 {name=l27 lab=sp}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=vss}
T {input sampled on its own cap, so the tail kick lands alike on both sides and never reaches the ladder tap} 2340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=MS2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 lab=inn}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=strobe}
C {lab_pin.sym} 2820 30 0 0 {name=l31 lab=sn}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3200 0 0 0 {name=CS1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 0 {name=l33 lab=sp}
C {lab_pin.sym} 3200 30 0 0 {name=l34 lab=vss}
T {0.25 pF each} 3140 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 0 0 0 {name=CS2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 0 {name=l35 lab=sn}
C {lab_pin.sym} 3600 30 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MP4 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l37 lab=avdd}
C {lab_pin.sym} -20 320 0 0 {name=l38 lab=strobe_2}
C {lab_pin.sym} 20 350 0 0 {name=l39 lab=tail}
C {lab_pin.sym} 20 320 0 0 {name=l40 lab=avdd}
T {starved tail. The pair integrates slowly, well below 1 V of overdrive, so its 3 nm length spread and the latch matter little} -60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 320 0 0 {name=MP5 l=3u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 380 320 0 0 {name=l42 lab=sp}
C {lab_pin.sym} 420 350 0 0 {name=l43 lab=d1}
C {lab_pin.sym} 420 320 0 0 {name=l44 lab=avdd}
T {12u/3u pair, each a separate instance for mismatch} 340 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 320 0 0 {name=MP6 l=3u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l45 lab=tail}
C {lab_pin.sym} 780 320 0 0 {name=l46 lab=sn}
C {lab_pin.sym} 820 350 0 0 {name=l47 lab=d2}
C {lab_pin.sym} 820 320 0 0 {name=l48 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 320 0 0 {name=MP7 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l49 lab=d1}
C {lab_pin.sym} 1180 320 0 0 {name=l50 lab=o2}
C {lab_pin.sym} 1220 350 0 0 {name=l51 lab=o1}
C {lab_pin.sym} 1220 320 0 0 {name=l52 lab=avdd}
T {cross-coupled PMOS, 1u long for the same reason} 1140 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 320 0 0 {name=MP8 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 0 {name=l53 lab=d2}
C {lab_pin.sym} 1580 320 0 0 {name=l54 lab=o1}
C {lab_pin.sym} 1620 350 0 0 {name=l55 lab=o2}
C {lab_pin.sym} 1620 320 0 0 {name=l56 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 320 0 0 {name=MN4 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 290 0 0 {name=l57 lab=o1}
C {lab_pin.sym} 1980 320 0 0 {name=l58 lab=o2}
C {lab_pin.sym} 2020 350 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2020 320 0 0 {name=l60 lab=vss}
T {cross-coupled NMOS} 1940 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 320 0 0 {name=MN5 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 290 0 0 {name=l61 lab=o2}
C {lab_pin.sym} 2380 320 0 0 {name=l62 lab=o1}
C {lab_pin.sym} 2420 350 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2420 320 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=MN6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l65 lab=o1}
C {lab_pin.sym} -20 640 0 0 {name=l66 lab=strobe}
C {lab_pin.sym} 20 670 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 640 0 0 {name=l68 lab=vss}
T {reset to ground between strobes, small so that their channel charge pulls the nodes little below ground} -60 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 640 0 0 {name=MN7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 610 0 0 {name=l69 lab=o2}
C {lab_pin.sym} 380 640 0 0 {name=l70 lab=strobe}
C {lab_pin.sym} 420 670 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 420 640 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 640 0 0 {name=MN8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 610 0 0 {name=l73 lab=d1}
C {lab_pin.sym} 780 640 0 0 {name=l74 lab=strobe}
C {lab_pin.sym} 820 670 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 820 640 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 640 0 0 {name=MN9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 610 0 0 {name=l77 lab=d2}
C {lab_pin.sym} 1180 640 0 0 {name=l78 lab=strobe}
C {lab_pin.sym} 1220 670 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1220 640 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 640 0 0 {name=MP9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 610 0 0 {name=l81 lab=avdd}
C {lab_pin.sym} 1580 640 0 0 {name=l82 lab=o1}
C {lab_pin.sym} 1620 670 0 0 {name=l83 lab=o1b}
C {lab_pin.sym} 1620 640 0 0 {name=l84 lab=avdd}
T {equal inverters on o1 and o2. A latch gate here would load them by its state and move the threshold by 3.7 mV with the last decision} 1540 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 640 0 0 {name=MN10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 610 0 0 {name=l85 lab=o1b}
C {lab_pin.sym} 1980 640 0 0 {name=l86 lab=o1}
C {lab_pin.sym} 2020 670 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2020 640 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 640 0 0 {name=MP10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 610 0 0 {name=l89 lab=avdd}
C {lab_pin.sym} 2380 640 0 0 {name=l90 lab=o2}
C {lab_pin.sym} 2420 670 0 0 {name=l91 lab=o2b}
C {lab_pin.sym} 2420 640 0 0 {name=l92 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 640 0 0 {name=MN11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 610 0 0 {name=l93 lab=o2b}
C {lab_pin.sym} 2780 640 0 0 {name=l94 lab=o2}
C {lab_pin.sym} 2820 670 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2820 640 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=MP11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l97 lab=avdd}
C {lab_pin.sym} -20 960 0 0 {name=l98 lab=en33b}
C {lab_pin.sym} 20 990 0 0 {name=l99 lab=q_2}
C {lab_pin.sym} 20 960 0 0 {name=l100 lab=avdd}
T {NAND latch set by o2b and cleared by o1b. en33b cuts the pull-up of q and pulls q low, so q is low and qb high whatever the strobe does} -60 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 960 0 0 {name=MP12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l101 lab=q_2}
C {lab_pin.sym} 380 960 0 0 {name=l102 lab=o2b}
C {lab_pin.sym} 420 990 0 0 {name=l103 lab=q}
C {lab_pin.sym} 420 960 0 0 {name=l104 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 960 0 0 {name=MP13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l105 lab=q_2}
C {lab_pin.sym} 780 960 0 0 {name=l106 lab=qb}
C {lab_pin.sym} 820 990 0 0 {name=l107 lab=q}
C {lab_pin.sym} 820 960 0 0 {name=l108 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 960 0 0 {name=MN12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l109 lab=q}
C {lab_pin.sym} 1180 960 0 0 {name=l110 lab=o2b}
C {lab_pin.sym} 1220 990 0 0 {name=l111 lab=q_1}
C {lab_pin.sym} 1220 960 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 960 0 0 {name=MN13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l113 lab=q_1}
C {lab_pin.sym} 1580 960 0 0 {name=l114 lab=qb}
C {lab_pin.sym} 1620 990 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1620 960 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 960 0 0 {name=MN14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 930 0 0 {name=l117 lab=q}
C {lab_pin.sym} 1980 960 0 0 {name=l118 lab=en33b}
C {lab_pin.sym} 2020 990 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2020 960 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 960 0 0 {name=MP14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 930 0 0 {name=l121 lab=avdd}
C {lab_pin.sym} 2380 960 0 0 {name=l122 lab=o1b}
C {lab_pin.sym} 2420 990 0 0 {name=l123 lab=qb}
C {lab_pin.sym} 2420 960 0 0 {name=l124 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 960 0 0 {name=MP15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 930 0 0 {name=l125 lab=avdd}
C {lab_pin.sym} 2780 960 0 0 {name=l126 lab=q}
C {lab_pin.sym} 2820 990 0 0 {name=l127 lab=qb}
C {lab_pin.sym} 2820 960 0 0 {name=l128 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 960 0 0 {name=MN15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 930 0 0 {name=l129 lab=qb}
C {lab_pin.sym} 3180 960 0 0 {name=l130 lab=o1b}
C {lab_pin.sym} 3220 990 0 0 {name=l131 lab=qb_1}
C {lab_pin.sym} 3220 960 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 960 0 0 {name=MN16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 930 0 0 {name=l133 lab=qb_1}
C {lab_pin.sym} 3580 960 0 0 {name=l134 lab=q}
C {lab_pin.sym} 3620 990 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 3620 960 0 0 {name=l136 lab=vss}
T {estimated wiring, about 10 um of metal on each internal net} -60 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=CW1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=lw1 lab=strobe}
C {lab_pin.sym} 0 1430 0 0 {name=lw2 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1400 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 1370 0 0 {name=lw3 lab=strobe_1}
C {lab_pin.sym} 300 1430 0 0 {name=lw4 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1400 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 1370 0 0 {name=lw5 lab=strobe_2}
C {lab_pin.sym} 600 1430 0 0 {name=lw6 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1400 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 1370 0 0 {name=lw7 lab=tail}
C {lab_pin.sym} 900 1430 0 0 {name=lw8 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1400 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 0 {name=lw9 lab=d1}
C {lab_pin.sym} 1200 1430 0 0 {name=lw10 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1400 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 1370 0 0 {name=lw11 lab=d2}
C {lab_pin.sym} 1500 1430 0 0 {name=lw12 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1400 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 1370 0 0 {name=lw13 lab=o1}
C {lab_pin.sym} 1800 1430 0 0 {name=lw14 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 1400 0 0 {name=CW8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 0 {name=lw15 lab=o2}
C {lab_pin.sym} 2100 1430 0 0 {name=lw16 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1400 0 0 {name=CW9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2400 1370 0 0 {name=lw17 lab=o1b}
C {lab_pin.sym} 2400 1430 0 0 {name=lw18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 1400 0 0 {name=CW10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2700 1370 0 0 {name=lw19 lab=o2b}
C {lab_pin.sym} 2700 1430 0 0 {name=lw20 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 1400 0 0 {name=CW11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3000 1370 0 0 {name=lw21 lab=q}
C {lab_pin.sym} 3000 1430 0 0 {name=lw22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3300 1400 0 0 {name=CW12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3300 1370 0 0 {name=lw23 lab=qb}
C {lab_pin.sym} 3300 1430 0 0 {name=lw24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 1400 0 0 {name=CW13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3600 1370 0 0 {name=lw25 lab=q_1}
C {lab_pin.sym} 3600 1430 0 0 {name=lw26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3900 1400 0 0 {name=CW14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3900 1370 0 0 {name=lw27 lab=q_2}
C {lab_pin.sym} 3900 1430 0 0 {name=lw28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4200 1400 0 0 {name=CW15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4200 1370 0 0 {name=lw29 lab=qb_1}
C {lab_pin.sym} 4200 1430 0 0 {name=lw30 lab=vss}
