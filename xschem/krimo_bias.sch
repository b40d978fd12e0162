v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=avdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 60 0 0 {name=p3 lab=en33}
C {ipin.sym} -300 90 0 0 {name=p4 lab=en33b}
C {opin.sym} -300 120 0 0 {name=p5 lab=ib1}
C {opin.sym} -300 150 0 0 {name=p6 lab=ib2}
C {opin.sym} -300 180 0 0 {name=p7 lab=vcm}
C {iopin.sym} -300 210 0 0 {name=p8 lab=vref}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {beta multiplier, 5 uA a branch} -60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN2 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=nb}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=rs}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {four times MN1} 340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=1e-6 l=110e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=rs}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=vss}
T {sets the current with MN2 (constant gm)} 740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=nb}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=pb}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=avdd}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=avdd}
T {long devices for a high output resistance} 1140 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l15 lab=pb}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=pb}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=avdd}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MN3 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l19 lab=ib1}
C {lab_pin.sym} 1980 0 0 0 {name=l20 lab=nb}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l22 lab=vss}
T {twice MN1 gives 10 uA, saturated above 0.3 V} 1940 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MN4 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l23 lab=ib2}
C {lab_pin.sym} 2380 0 0 0 {name=l24 lab=nb}
C {lab_pin.sym} 2420 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l27 lab=pb}
C {lab_pin.sym} 2780 0 0 0 {name=l28 lab=en33}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 lab=avdd}
C {lab_pin.sym} 2820 0 0 0 {name=l30 lab=avdd}
T {disable pulls the mirror gates to the rails} 2740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l31 lab=nb}
C {lab_pin.sym} -20 320 0 0 {name=l32 lab=en33b}
C {lab_pin.sym} 20 350 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 320 0 0 {name=MP5 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 350 0 0 {name=l35 lab=st}
C {lab_pin.sym} 380 320 0 0 {name=l36 lab=en33b}
C {lab_pin.sym} 420 290 0 0 {name=l37 lab=avdd}
C {lab_pin.sym} 420 320 0 0 {name=l38 lab=avdd}
T {long and weak, about 1 uA, so MN9 wins once the core runs} 340 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 320 0 0 {name=MN9 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l39 lab=st}
C {lab_pin.sym} 780 320 0 0 {name=l40 lab=nb}
C {lab_pin.sym} 820 350 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 820 320 0 0 {name=l42 lab=vss}
T {twice MN1 senses the core current and clears st} 740 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 320 0 0 {name=MN10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l43 lab=pb}
C {lab_pin.sym} 1180 320 0 0 {name=l44 lab=st}
C {lab_pin.sym} 1220 350 0 0 {name=l45 lab=nb}
C {lab_pin.sym} 1220 320 0 0 {name=l46 lab=vss}
T {joins pb to nb while the core is off} 1140 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 320 0 0 {name=MN11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 0 {name=l47 lab=st}
C {lab_pin.sym} 1580 320 0 0 {name=l48 lab=en33b}
C {lab_pin.sym} 1620 350 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1620 320 0 0 {name=l50 lab=vss}
T {start-up held off while disabled} 1540 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 320 0 0 {name=MP4 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 350 0 0 {name=l51 lab=vtop}
C {lab_pin.sym} 1980 320 0 0 {name=l52 lab=en33b}
C {lab_pin.sym} 2020 290 0 0 {name=l53 lab=vref}
C {lab_pin.sym} 2020 320 0 0 {name=l54 lab=vref}
T {VCM divider switch, 0.3 mV drop} 1940 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 320 0 0 {name=R2 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 290 0 0 {name=l55 lab=vtop}
C {lab_pin.sym} 2400 350 0 0 {name=l56 lab=v1}
T {ten 50 kohm pieces above vcm and ten below draw 2.5 uA while enabled} 2340 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 320 0 0 {name=R3 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 290 0 0 {name=l57 lab=v1}
C {lab_pin.sym} 2800 350 0 0 {name=l58 lab=v2}
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=R4 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 610 0 0 {name=l59 lab=v2}
C {lab_pin.sym} 0 670 0 0 {name=l60 lab=v3}
C {sg13g2_pr/rppd.sym} 400 640 0 0 {name=R5 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 610 0 0 {name=l61 lab=v3}
C {lab_pin.sym} 400 670 0 0 {name=l62 lab=v4}
C {sg13g2_pr/rppd.sym} 800 640 0 0 {name=R6 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 610 0 0 {name=l63 lab=v4}
C {lab_pin.sym} 800 670 0 0 {name=l64 lab=v5}
C {sg13g2_pr/rppd.sym} 1200 640 0 0 {name=R7 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 610 0 0 {name=l65 lab=v5}
C {lab_pin.sym} 1200 670 0 0 {name=l66 lab=v6}
C {sg13g2_pr/rppd.sym} 1600 640 0 0 {name=R8 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 610 0 0 {name=l67 lab=v6}
C {lab_pin.sym} 1600 670 0 0 {name=l68 lab=v7}
C {sg13g2_pr/rppd.sym} 2000 640 0 0 {name=R9 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 610 0 0 {name=l69 lab=v7}
C {lab_pin.sym} 2000 670 0 0 {name=l70 lab=v8}
C {sg13g2_pr/rppd.sym} 2400 640 0 0 {name=R10 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 610 0 0 {name=l71 lab=v8}
C {lab_pin.sym} 2400 670 0 0 {name=l72 lab=v9}
C {sg13g2_pr/rppd.sym} 2800 640 0 0 {name=R11 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 610 0 0 {name=l73 lab=v9}
C {lab_pin.sym} 2800 670 0 0 {name=l74 lab=vcm}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=R12 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 930 0 0 {name=l75 lab=vcm}
C {lab_pin.sym} 0 990 0 0 {name=l76 lab=v11}
C {sg13g2_pr/rppd.sym} 400 960 0 0 {name=R13 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 930 0 0 {name=l77 lab=v11}
C {lab_pin.sym} 400 990 0 0 {name=l78 lab=v12}
C {sg13g2_pr/rppd.sym} 800 960 0 0 {name=R14 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 930 0 0 {name=l79 lab=v12}
C {lab_pin.sym} 800 990 0 0 {name=l80 lab=v13}
C {sg13g2_pr/rppd.sym} 1200 960 0 0 {name=R15 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 930 0 0 {name=l81 lab=v13}
C {lab_pin.sym} 1200 990 0 0 {name=l82 lab=v14}
C {sg13g2_pr/rppd.sym} 1600 960 0 0 {name=R16 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 930 0 0 {name=l83 lab=v14}
C {lab_pin.sym} 1600 990 0 0 {name=l84 lab=v15}
C {sg13g2_pr/rppd.sym} 2000 960 0 0 {name=R17 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 930 0 0 {name=l85 lab=v15}
C {lab_pin.sym} 2000 990 0 0 {name=l86 lab=v16}
C {sg13g2_pr/rppd.sym} 2400 960 0 0 {name=R18 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 930 0 0 {name=l87 lab=v16}
C {lab_pin.sym} 2400 990 0 0 {name=l88 lab=v17}
C {sg13g2_pr/rppd.sym} 2800 960 0 0 {name=R19 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 930 0 0 {name=l89 lab=v17}
C {lab_pin.sym} 2800 990 0 0 {name=l90 lab=v18}
C {sg13g2_pr/rppd.sym} 0 1280 0 0 {name=R20 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1250 0 0 {name=l91 lab=v18}
C {lab_pin.sym} 0 1310 0 0 {name=l92 lab=v19}
C {sg13g2_pr/rppd.sym} 400 1280 0 0 {name=R21 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1250 0 0 {name=l93 lab=v19}
C {lab_pin.sym} 400 1310 0 0 {name=l94 lab=vfoot}
C {sg13g2_pr/cap_cmim.sym} 800 1280 0 0 {name=C2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1250 0 0 {name=l95 lab=vcm}
C {lab_pin.sym} 800 1310 0 0 {name=l96 lab=vss}
T {0.5 pF steadies vcm against CMFB kickback} 740 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1280 0 0 {name=MN12 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1250 0 0 {name=l97 lab=vfoot}
C {lab_pin.sym} 1180 1280 0 0 {name=l98 lab=en33}
C {lab_pin.sym} 1220 1310 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1220 1280 0 0 {name=l100 lab=vss}
T {divider foot: en33 is low with AVDD off, so VREF alone draws nothing; its drop matches MP4} 1140 1350 0 0 0.2 0.2 {}
