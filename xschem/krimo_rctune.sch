v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vref}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 60 0 0 {name=p3 lab=chg33}
C {ipin.sym} -300 90 0 0 {name=p4 lab=dis33}
C {ipin.sym} -300 120 0 0 {name=p5 lab=trim2}
C {ipin.sym} -300 150 0 0 {name=p6 lab=trim1}
C {ipin.sym} -300 180 0 0 {name=p7 lab=trim0}
C {opin.sym} -300 210 0 0 {name=p8 lab=vrep}
T {replica resistor Rrep} 0 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vref}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=rrep_1}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=R2 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -30 0 0 {name=l3 lab=rrep_1}
C {lab_pin.sym} 240 30 0 0 {name=l4 lab=rrep_2}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=R3 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=rrep_2}
C {lab_pin.sym} 480 30 0 0 {name=l6 lab=rrep_3}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R4 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 0 {name=l7 lab=rrep_3}
C {lab_pin.sym} 720 30 0 0 {name=l8 lab=rrep_4}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R5 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l9 lab=rrep_4}
C {lab_pin.sym} 960 30 0 0 {name=l10 lab=rrep_5}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R6 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 lab=rrep_5}
C {lab_pin.sym} 1200 30 0 0 {name=l12 lab=rrep_6}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=R7 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l13 lab=rrep_6}
C {lab_pin.sym} 1440 30 0 0 {name=l14 lab=rrep_7}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=R8 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l15 lab=rrep_7}
C {lab_pin.sym} 1680 30 0 0 {name=l16 lab=rrep_8}
C {sg13g2_pr/rppd.sym} 1920 0 0 0 {name=R9 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -30 0 0 {name=l17 lab=rrep_8}
C {lab_pin.sym} 1920 30 0 0 {name=l18 lab=rrep_9}
C {sg13g2_pr/rppd.sym} 2160 0 0 0 {name=R10 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 -30 0 0 {name=l19 lab=rrep_9}
C {lab_pin.sym} 2160 30 0 0 {name=l20 lab=rrep_10}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=R11 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l21 lab=rrep_10}
C {lab_pin.sym} 2400 30 0 0 {name=l22 lab=rrep_11}
C {sg13g2_pr/rppd.sym} 2640 0 0 0 {name=R12 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 -30 0 0 {name=l23 lab=rrep_11}
C {lab_pin.sym} 2640 30 0 0 {name=l24 lab=rrep_12}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R13 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l25 lab=rrep_12}
C {lab_pin.sym} 0 230 0 0 {name=l26 lab=rrep_13}
C {sg13g2_pr/rppd.sym} 240 200 0 0 {name=R14 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 170 0 0 {name=l27 lab=rrep_13}
C {lab_pin.sym} 240 230 0 0 {name=l28 lab=rrep_14}
C {sg13g2_pr/rppd.sym} 480 200 0 0 {name=R15 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 170 0 0 {name=l29 lab=rrep_14}
C {lab_pin.sym} 480 230 0 0 {name=l30 lab=rrep_15}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=R16 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 170 0 0 {name=l31 lab=rrep_15}
C {lab_pin.sym} 720 230 0 0 {name=l32 lab=rrep_16}
C {sg13g2_pr/rppd.sym} 960 200 0 0 {name=R17 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 170 0 0 {name=l33 lab=rrep_16}
C {lab_pin.sym} 960 230 0 0 {name=l34 lab=rrep_17}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R18 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l35 lab=rrep_17}
C {lab_pin.sym} 1200 230 0 0 {name=l36 lab=rrep_18}
C {sg13g2_pr/rppd.sym} 1440 200 0 0 {name=R19 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 170 0 0 {name=l37 lab=rrep_18}
C {lab_pin.sym} 1440 230 0 0 {name=l38 lab=rrep_19}
C {sg13g2_pr/rppd.sym} 1680 200 0 0 {name=R20 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 170 0 0 {name=l39 lab=rrep_19}
C {lab_pin.sym} 1680 230 0 0 {name=l40 lab=rrep_20}
C {sg13g2_pr/rppd.sym} 1920 200 0 0 {name=R21 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 170 0 0 {name=l41 lab=rrep_20}
C {lab_pin.sym} 1920 230 0 0 {name=l42 lab=rrep_21}
C {sg13g2_pr/rppd.sym} 2160 200 0 0 {name=R22 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 170 0 0 {name=l43 lab=rrep_21}
C {lab_pin.sym} 2160 230 0 0 {name=l44 lab=rrep_22}
C {sg13g2_pr/rppd.sym} 2400 200 0 0 {name=R23 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 170 0 0 {name=l45 lab=rrep_22}
C {lab_pin.sym} 2400 230 0 0 {name=l46 lab=rrep_23}
C {sg13g2_pr/rppd.sym} 2640 200 0 0 {name=R24 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 170 0 0 {name=l47 lab=rrep_23}
C {lab_pin.sym} 2640 230 0 0 {name=l48 lab=rrep_24}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R25 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l49 lab=rrep_24}
C {lab_pin.sym} 0 430 0 0 {name=l50 lab=rrep_25}
C {sg13g2_pr/rppd.sym} 240 400 0 0 {name=R26 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 370 0 0 {name=l51 lab=rrep_25}
C {lab_pin.sym} 240 430 0 0 {name=l52 lab=rrep_26}
C {sg13g2_pr/rppd.sym} 480 400 0 0 {name=R27 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 370 0 0 {name=l53 lab=rrep_26}
C {lab_pin.sym} 480 430 0 0 {name=l54 lab=rrep_27}
C {sg13g2_pr/rppd.sym} 720 400 0 0 {name=R28 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 370 0 0 {name=l55 lab=rrep_27}
C {lab_pin.sym} 720 430 0 0 {name=l56 lab=rrep_28}
C {sg13g2_pr/rppd.sym} 960 400 0 0 {name=R29 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 370 0 0 {name=l57 lab=rrep_28}
C {lab_pin.sym} 960 430 0 0 {name=l58 lab=rrep_29}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=R30 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l59 lab=rrep_29}
C {lab_pin.sym} 1200 430 0 0 {name=l60 lab=rrep_30}
C {sg13g2_pr/rppd.sym} 1440 400 0 0 {name=R31 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 370 0 0 {name=l61 lab=rrep_30}
C {lab_pin.sym} 1440 430 0 0 {name=l62 lab=rrep_31}
C {sg13g2_pr/rppd.sym} 1680 400 0 0 {name=R32 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 370 0 0 {name=l63 lab=rrep_31}
C {lab_pin.sym} 1680 430 0 0 {name=l64 lab=rrep_32}
C {sg13g2_pr/rppd.sym} 1920 400 0 0 {name=R33 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 370 0 0 {name=l65 lab=rrep_32}
C {lab_pin.sym} 1920 430 0 0 {name=l66 lab=rrep_33}
C {sg13g2_pr/rppd.sym} 2160 400 0 0 {name=R34 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 370 0 0 {name=l67 lab=rrep_33}
C {lab_pin.sym} 2160 430 0 0 {name=l68 lab=rrep_34}
C {sg13g2_pr/rppd.sym} 2400 400 0 0 {name=R35 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 370 0 0 {name=l69 lab=rrep_34}
C {lab_pin.sym} 2400 430 0 0 {name=l70 lab=rrep_35}
C {sg13g2_pr/rppd.sym} 2640 400 0 0 {name=R36 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 370 0 0 {name=l71 lab=rrep_35}
C {lab_pin.sym} 2640 430 0 0 {name=l72 lab=rrep_36}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R37 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l73 lab=rrep_36}
C {lab_pin.sym} 0 630 0 0 {name=l74 lab=rrep_37}
C {sg13g2_pr/rppd.sym} 240 600 0 0 {name=R38 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 570 0 0 {name=l75 lab=rrep_37}
C {lab_pin.sym} 240 630 0 0 {name=l76 lab=rrep_38}
C {sg13g2_pr/rppd.sym} 480 600 0 0 {name=R39 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 570 0 0 {name=l77 lab=rrep_38}
C {lab_pin.sym} 480 630 0 0 {name=l78 lab=rrep_39}
C {sg13g2_pr/rppd.sym} 720 600 0 0 {name=R40 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 570 0 0 {name=l79 lab=rrep_39}
C {lab_pin.sym} 720 630 0 0 {name=l80 lab=rrep_40}
C {sg13g2_pr/rppd.sym} 960 600 0 0 {name=R41 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 570 0 0 {name=l81 lab=rrep_40}
C {lab_pin.sym} 960 630 0 0 {name=l82 lab=rrep_41}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R42 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l83 lab=rrep_41}
C {lab_pin.sym} 1200 630 0 0 {name=l84 lab=rrep_42}
C {sg13g2_pr/rppd.sym} 1440 600 0 0 {name=R43 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 570 0 0 {name=l85 lab=rrep_42}
C {lab_pin.sym} 1440 630 0 0 {name=l86 lab=rrep_43}
C {sg13g2_pr/rppd.sym} 1680 600 0 0 {name=R44 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 570 0 0 {name=l87 lab=rrep_43}
C {lab_pin.sym} 1680 630 0 0 {name=l88 lab=rrep_44}
C {sg13g2_pr/rppd.sym} 1920 600 0 0 {name=R45 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 570 0 0 {name=l89 lab=rrep_44}
C {lab_pin.sym} 1920 630 0 0 {name=l90 lab=rrep_45}
C {sg13g2_pr/rppd.sym} 2160 600 0 0 {name=R46 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 570 0 0 {name=l91 lab=rrep_45}
C {lab_pin.sym} 2160 630 0 0 {name=l92 lab=rrep_46}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=R47 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 570 0 0 {name=l93 lab=rrep_46}
C {lab_pin.sym} 2400 630 0 0 {name=l94 lab=rrep_47}
C {sg13g2_pr/rppd.sym} 2640 600 0 0 {name=R48 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 570 0 0 {name=l95 lab=rrep_47}
C {lab_pin.sym} 2640 630 0 0 {name=l96 lab=rrep}
T {Rin unit of 2.48 k, 48 in series (six Rin strings, 119 k)} -60 50 0 0 0.2 0.2 {}
T {switches and replica bank Crep} 0 830 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MCHG l=0.45u w=2.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l97 lab=rrep}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=chg33}
C {lab_pin.sym} 20 930 0 0 {name=l99 lab=vrep}
C {lab_pin.sym} 20 900 0 0 {name=l100 lab=vss}
T {charge switch, a sixth of the Rin switch for its share of Rrep. It sits at vrep, below 1.2 V while it matters} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=MDIS l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l101 lab=vrep}
C {lab_pin.sym} 380 900 0 0 {name=l102 lab=dis33}
C {lab_pin.sym} 420 930 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=l104 lab=vss}
T {empties Crep to about 1 uV in two clocks} 340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=CF model=cap_cmim w=16.55e-6 l=16.55e-6 m=10 spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l105 lab=vrep}
C {lab_pin.sym} 800 930 0 0 {name=l106 lab=vss}
T {fixed part of 10 units, 343 fF short in all. The sampling cap of the tune comparator (0.25 pF), the switch junctions and the vrep wiring make it up} 740 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=CB0 model=cap_cmim w=17.23e-6 l=17.23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l107 lab=cb0}
C {lab_pin.sym} 1200 930 0 0 {name=l108 lab=vss}
T {bit unit of 448 fF, a quarter of the C1 unit, so Rrep*Crep = 1.5 Rin*C1 at every code} 1140 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 900 0 0 {name=MT0 l=0.45u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l109 lab=cb0}
C {lab_pin.sym} 1580 900 0 0 {name=l110 lab=trim0}
C {lab_pin.sym} 1620 930 0 0 {name=l111 lab=vrep}
C {lab_pin.sym} 1620 900 0 0 {name=l112 lab=vss}
T {quarter of the C1 switches, so every bit has the RC of C1} 1540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 900 0 0 {name=CB1 model=cap_cmim w=17.23e-6 l=17.23e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 2000 870 0 0 {name=l113 lab=cb1}
C {lab_pin.sym} 2000 930 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 900 0 0 {name=MT1 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l115 lab=cb1}
C {lab_pin.sym} 2380 900 0 0 {name=l116 lab=trim1}
C {lab_pin.sym} 2420 930 0 0 {name=l117 lab=vrep}
C {lab_pin.sym} 2420 900 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2800 900 0 0 {name=CB2 model=cap_cmim w=17.23e-6 l=17.23e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 2800 870 0 0 {name=l119 lab=cb2}
C {lab_pin.sym} 2800 930 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 900 0 0 {name=MT2 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 870 0 0 {name=l121 lab=cb2}
C {lab_pin.sym} 3180 900 0 0 {name=l122 lab=trim2}
C {lab_pin.sym} 3220 930 0 0 {name=l123 lab=vrep}
C {lab_pin.sym} 3220 900 0 0 {name=l124 lab=vss}
