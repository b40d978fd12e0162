v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vref}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 60 0 0 {name=p3 lab=en33}
C {opin.sym} -300 90 0 0 {name=p4 lab=t1}
C {opin.sym} -300 120 0 0 {name=p5 lab=t2}
C {opin.sym} -300 150 0 0 {name=p6 lab=t3}
C {opin.sym} -300 180 0 0 {name=p7 lab=t4}
C {opin.sym} -300 210 0 0 {name=p8 lab=t5}
C {opin.sym} -300 240 0 0 {name=p9 lab=t6}
C {opin.sym} -300 270 0 0 {name=p10 lab=t7}
C {opin.sym} -300 300 0 0 {name=p11 lab=t8}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=n0_0}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=bottom}
T {half unit of 6.27 kohm, 40 in series draw 10 uA} -60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=n0_1}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=n0_0}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R3 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=n0_2}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=n0_1}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R4 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 lab=n0_3}
C {lab_pin.sym} 1200 30 0 0 {name=l8 lab=n0_2}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R5 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l9 lab=n0_4}
C {lab_pin.sym} 1600 30 0 0 {name=l10 lab=n0_3}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R6 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l11 lab=n0_5}
C {lab_pin.sym} 2000 30 0 0 {name=l12 lab=n0_4}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=R7 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l13 lab=n0_6}
C {lab_pin.sym} 2400 30 0 0 {name=l14 lab=n0_5}
C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=R8 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l15 lab=n0_7}
C {lab_pin.sym} 2800 30 0 0 {name=l16 lab=n0_6}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=R9 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 290 0 0 {name=l17 lab=n0_8}
C {lab_pin.sym} 0 350 0 0 {name=l18 lab=n0_7}
C {sg13g2_pr/rppd.sym} 400 320 0 0 {name=R10 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 290 0 0 {name=l19 lab=n0_9}
C {lab_pin.sym} 400 350 0 0 {name=l20 lab=n0_8}
C {sg13g2_pr/rppd.sym} 800 320 0 0 {name=R11 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 290 0 0 {name=l21 lab=n0_10}
C {lab_pin.sym} 800 350 0 0 {name=l22 lab=n0_9}
C {sg13g2_pr/rppd.sym} 1200 320 0 0 {name=R12 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 290 0 0 {name=l23 lab=n0_11}
C {lab_pin.sym} 1200 350 0 0 {name=l24 lab=n0_10}
C {sg13g2_pr/rppd.sym} 1600 320 0 0 {name=R13 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 290 0 0 {name=l25 lab=t1}
C {lab_pin.sym} 1600 350 0 0 {name=l26 lab=n0_11}
C {sg13g2_pr/rppd.sym} 2000 320 0 0 {name=R14 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 290 0 0 {name=l27 lab=n1_0}
C {lab_pin.sym} 2000 350 0 0 {name=l28 lab=t1}
C {sg13g2_pr/rppd.sym} 2400 320 0 0 {name=R15 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 290 0 0 {name=l29 lab=t2}
C {lab_pin.sym} 2400 350 0 0 {name=l30 lab=n1_0}
C {sg13g2_pr/rppd.sym} 2800 320 0 0 {name=R16 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 290 0 0 {name=l31 lab=n2_0}
C {lab_pin.sym} 2800 350 0 0 {name=l32 lab=t2}
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=R17 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 610 0 0 {name=l33 lab=t3}
C {lab_pin.sym} 0 670 0 0 {name=l34 lab=n2_0}
C {sg13g2_pr/rppd.sym} 400 640 0 0 {name=R18 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 610 0 0 {name=l35 lab=n3_0}
C {lab_pin.sym} 400 670 0 0 {name=l36 lab=t3}
C {sg13g2_pr/rppd.sym} 800 640 0 0 {name=R19 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 610 0 0 {name=l37 lab=t4}
C {lab_pin.sym} 800 670 0 0 {name=l38 lab=n3_0}
C {sg13g2_pr/rppd.sym} 1200 640 0 0 {name=R20 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 610 0 0 {name=l39 lab=n4_0}
C {lab_pin.sym} 1200 670 0 0 {name=l40 lab=t4}
C {sg13g2_pr/rppd.sym} 1600 640 0 0 {name=R21 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 610 0 0 {name=l41 lab=t5}
C {lab_pin.sym} 1600 670 0 0 {name=l42 lab=n4_0}
C {sg13g2_pr/rppd.sym} 2000 640 0 0 {name=R22 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 610 0 0 {name=l43 lab=n5_0}
C {lab_pin.sym} 2000 670 0 0 {name=l44 lab=t5}
C {sg13g2_pr/rppd.sym} 2400 640 0 0 {name=R23 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 610 0 0 {name=l45 lab=t6}
C {lab_pin.sym} 2400 670 0 0 {name=l46 lab=n5_0}
C {sg13g2_pr/rppd.sym} 2800 640 0 0 {name=R24 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 610 0 0 {name=l47 lab=n6_0}
C {lab_pin.sym} 2800 670 0 0 {name=l48 lab=t6}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=R25 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 930 0 0 {name=l49 lab=t7}
C {lab_pin.sym} 0 990 0 0 {name=l50 lab=n6_0}
C {sg13g2_pr/rppd.sym} 400 960 0 0 {name=R26 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 930 0 0 {name=l51 lab=n7_0}
C {lab_pin.sym} 400 990 0 0 {name=l52 lab=t7}
C {sg13g2_pr/rppd.sym} 800 960 0 0 {name=R27 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 930 0 0 {name=l53 lab=t8}
C {lab_pin.sym} 800 990 0 0 {name=l54 lab=n7_0}
C {sg13g2_pr/rppd.sym} 1200 960 0 0 {name=R28 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 930 0 0 {name=l55 lab=n8_0}
C {lab_pin.sym} 1200 990 0 0 {name=l56 lab=t8}
C {sg13g2_pr/rppd.sym} 1600 960 0 0 {name=R29 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 930 0 0 {name=l57 lab=n8_1}
C {lab_pin.sym} 1600 990 0 0 {name=l58 lab=n8_0}
C {sg13g2_pr/rppd.sym} 2000 960 0 0 {name=R30 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 930 0 0 {name=l59 lab=n8_2}
C {lab_pin.sym} 2000 990 0 0 {name=l60 lab=n8_1}
C {sg13g2_pr/rppd.sym} 2400 960 0 0 {name=R31 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 930 0 0 {name=l61 lab=n8_3}
C {lab_pin.sym} 2400 990 0 0 {name=l62 lab=n8_2}
C {sg13g2_pr/rppd.sym} 2800 960 0 0 {name=R32 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 930 0 0 {name=l63 lab=n8_4}
C {lab_pin.sym} 2800 990 0 0 {name=l64 lab=n8_3}
C {sg13g2_pr/rppd.sym} 0 1280 0 0 {name=R33 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1250 0 0 {name=l65 lab=n8_5}
C {lab_pin.sym} 0 1310 0 0 {name=l66 lab=n8_4}
C {sg13g2_pr/rppd.sym} 400 1280 0 0 {name=R34 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1250 0 0 {name=l67 lab=n8_6}
C {lab_pin.sym} 400 1310 0 0 {name=l68 lab=n8_5}
C {sg13g2_pr/rppd.sym} 800 1280 0 0 {name=R35 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1250 0 0 {name=l69 lab=n8_7}
C {lab_pin.sym} 800 1310 0 0 {name=l70 lab=n8_6}
C {sg13g2_pr/rppd.sym} 1200 1280 0 0 {name=R36 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1250 0 0 {name=l71 lab=n8_8}
C {lab_pin.sym} 1200 1310 0 0 {name=l72 lab=n8_7}
C {sg13g2_pr/rppd.sym} 1600 1280 0 0 {name=R37 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1250 0 0 {name=l73 lab=n8_9}
C {lab_pin.sym} 1600 1310 0 0 {name=l74 lab=n8_8}
C {sg13g2_pr/rppd.sym} 2000 1280 0 0 {name=R38 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1250 0 0 {name=l75 lab=n8_10}
C {lab_pin.sym} 2000 1310 0 0 {name=l76 lab=n8_9}
C {sg13g2_pr/rppd.sym} 2400 1280 0 0 {name=R39 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1250 0 0 {name=l77 lab=n8_11}
C {lab_pin.sym} 2400 1310 0 0 {name=l78 lab=n8_10}
C {sg13g2_pr/rppd.sym} 2800 1280 0 0 {name=R40 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1250 0 0 {name=l79 lab=vref}
C {lab_pin.sym} 2800 1310 0 0 {name=l80 lab=n8_11}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=M1 l=0.45u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l81 lab=bottom}
C {lab_pin.sym} -20 1600 0 0 {name=l82 lab=en33}
C {lab_pin.sym} 20 1630 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l84 lab=vss}
T {enable switch of about 35 ohm keeps the taps within 0.25 mV} -60 1670 0 0 0.2 0.2 {}
T {0.25 pF on every tap: two comparators kick it, against eight on x2 behind its 1.1 pF, and the string still settles within 1 us} 0 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1900 0 0 {name=CT1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1870 0 0 {name=lt1a lab=t1}
C {lab_pin.sym} 0 1930 0 0 {name=lt1b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 1900 0 0 {name=CT2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 1870 0 0 {name=lt2a lab=t2}
C {lab_pin.sym} 240 1930 0 0 {name=lt2b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 1900 0 0 {name=CT3 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 1870 0 0 {name=lt3a lab=t3}
C {lab_pin.sym} 480 1930 0 0 {name=lt3b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 1900 0 0 {name=CT4 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1870 0 0 {name=lt4a lab=t4}
C {lab_pin.sym} 720 1930 0 0 {name=lt4b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 1900 0 0 {name=CT5 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1870 0 0 {name=lt5a lab=t5}
C {lab_pin.sym} 960 1930 0 0 {name=lt5b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1900 0 0 {name=CT6 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1870 0 0 {name=lt6a lab=t6}
C {lab_pin.sym} 1200 1930 0 0 {name=lt6b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 1900 0 0 {name=CT7 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1870 0 0 {name=lt7a lab=t7}
C {lab_pin.sym} 1440 1930 0 0 {name=lt7b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 1900 0 0 {name=CT8 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1870 0 0 {name=lt8a lab=t8}
C {lab_pin.sym} 1680 1930 0 0 {name=lt8b lab=vss}
