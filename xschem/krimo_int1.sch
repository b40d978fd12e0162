v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 30 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 60 0 0 {name=p3 lab=fbp}
C {ipin.sym} -400 90 0 0 {name=p4 lab=fbn}
C {ipin.sym} -400 120 0 0 {name=p5 lab=fbpb}
C {ipin.sym} -400 150 0 0 {name=p6 lab=fbnb}
C {opin.sym} -400 240 0 0 {name=p9 lab=op}
C {opin.sym} -400 270 0 0 {name=p10 lab=on}
C {iopin.sym} -400 300 0 0 {name=p11 lab=cp}
C {iopin.sym} -400 330 0 0 {name=p12 lab=cn}
C {opin.sym} -400 360 0 0 {name=p13 lab=cmo}
C {ipin.sym} -400 390 0 0 {name=p14 lab=cmi}
C {ipin.sym} -400 420 0 0 {name=p15 lab=vcm}
C {iopin.sym} -400 450 0 0 {name=p16 lab=ib}
C {ipin.sym} -400 480 0 0 {name=p17 lab=trim2}
C {ipin.sym} -400 510 0 0 {name=p18 lab=trim1}
C {ipin.sym} -400 540 0 0 {name=p19 lab=trim0}
C {ipin.sym} -400 570 0 0 {name=p20 lab=rst33}
C {ipin.sym} -400 600 0 0 {name=p21 lab=en33}
C {iopin.sym} -400 630 0 0 {name=p22 lab=avdd}
C {iopin.sym} -400 660 0 0 {name=p23 lab=vss}
T {resistors, switches and C bank, p side} 0 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RINP1 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=inp_1}
T {rppd unit 2.48 k: Rin is 8 units, each leg 16.25, so the legs are exactly 65/32 of Rin} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=RINP2 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -30 0 0 {name=l3 lab=inp_1}
C {lab_pin.sym} 240 30 0 0 {name=l4 lab=inp_2}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=RINP3 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=inp_2}
C {lab_pin.sym} 480 30 0 0 {name=l6 lab=inp_3}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=RINP4 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 0 {name=l7 lab=inp_3}
C {lab_pin.sym} 720 30 0 0 {name=l8 lab=inp_4}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=RINP5 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l9 lab=inp_4}
C {lab_pin.sym} 960 30 0 0 {name=l10 lab=inp_5}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RINP6 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 lab=inp_5}
C {lab_pin.sym} 1200 30 0 0 {name=l12 lab=inp_6}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=RINP7 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l13 lab=inp_6}
C {lab_pin.sym} 1440 30 0 0 {name=l14 lab=inp_7}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=RINP8 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l15 lab=inp_7}
C {lab_pin.sym} 1680 30 0 0 {name=l16 lab=sinp}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 0 0 0 {name=MENP l=0.45u w=13u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l17 lab=sinp}
C {lab_pin.sym} 1900 0 0 0 {name=l18 lab=en33}
C {lab_pin.sym} 1940 30 0 0 {name=l19 lab=vgp}
C {lab_pin.sym} 1940 0 0 0 {name=l20 lab=vss}
T {Ron about 180 ohm, counted in the 20 k of Rin} 1860 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2160 0 0 0 {name=RLFBN1 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 -30 0 0 {name=l21 lab=fbn}
C {lab_pin.sym} 2160 30 0 0 {name=l22 lab=lfbn_1}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=RLFBN2 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l23 lab=lfbn_1}
C {lab_pin.sym} 2400 30 0 0 {name=l24 lab=lfbn_2}
C {sg13g2_pr/rppd.sym} 2640 0 0 0 {name=RLFBN3 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 -30 0 0 {name=l25 lab=lfbn_2}
C {lab_pin.sym} 2640 30 0 0 {name=l26 lab=lfbn_3}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RLFBN4 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l27 lab=lfbn_3}
C {lab_pin.sym} 0 230 0 0 {name=l28 lab=lfbn_4}
C {sg13g2_pr/rppd.sym} 240 200 0 0 {name=RLFBN5 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 170 0 0 {name=l29 lab=lfbn_4}
C {lab_pin.sym} 240 230 0 0 {name=l30 lab=lfbn_5}
C {sg13g2_pr/rppd.sym} 480 200 0 0 {name=RLFBN6 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 170 0 0 {name=l31 lab=lfbn_5}
C {lab_pin.sym} 480 230 0 0 {name=l32 lab=lfbn_6}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=RLFBN7 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 170 0 0 {name=l33 lab=lfbn_6}
C {lab_pin.sym} 720 230 0 0 {name=l34 lab=lfbn_7}
C {sg13g2_pr/rppd.sym} 960 200 0 0 {name=RLFBN8 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 170 0 0 {name=l35 lab=lfbn_7}
C {lab_pin.sym} 960 230 0 0 {name=l36 lab=lfbn_8}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RLFBN9 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l37 lab=lfbn_8}
C {lab_pin.sym} 1200 230 0 0 {name=l38 lab=lfbn_9}
C {sg13g2_pr/rppd.sym} 1440 200 0 0 {name=RLFBN10 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 170 0 0 {name=l39 lab=lfbn_9}
C {lab_pin.sym} 1440 230 0 0 {name=l40 lab=lfbn_10}
C {sg13g2_pr/rppd.sym} 1680 200 0 0 {name=RLFBN11 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 170 0 0 {name=l41 lab=lfbn_10}
C {lab_pin.sym} 1680 230 0 0 {name=l42 lab=lfbn_11}
C {sg13g2_pr/rppd.sym} 1920 200 0 0 {name=RLFBN12 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 170 0 0 {name=l43 lab=lfbn_11}
C {lab_pin.sym} 1920 230 0 0 {name=l44 lab=lfbn_12}
C {sg13g2_pr/rppd.sym} 2160 200 0 0 {name=RLFBN13 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 170 0 0 {name=l45 lab=lfbn_12}
C {lab_pin.sym} 2160 230 0 0 {name=l46 lab=lfbn_13}
C {sg13g2_pr/rppd.sym} 2400 200 0 0 {name=RLFBN14 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 170 0 0 {name=l47 lab=lfbn_13}
C {lab_pin.sym} 2400 230 0 0 {name=l48 lab=lfbn_14}
C {sg13g2_pr/rppd.sym} 2640 200 0 0 {name=RLFBN15 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 170 0 0 {name=l49 lab=lfbn_14}
C {lab_pin.sym} 2640 230 0 0 {name=l50 lab=lfbn_15}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RLFBN16 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l51 lab=lfbn_15}
C {lab_pin.sym} 0 430 0 0 {name=l52 lab=lfbn_16}
C {sg13g2_pr/rppd.sym} 240 400 0 0 {name=RLFBNQ w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 240 370 0 0 {name=l53 lab=lfbn_16}
C {lab_pin.sym} 240 430 0 0 {name=l54 lab=slfbn}
T {four units in parallel make the quarter unit of 16.25} 180 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 400 0 0 {name=MDFBN l=0.45u w=6.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l55 lab=slfbn}
C {lab_pin.sym} 460 400 0 0 {name=l56 lab=avdd}
C {lab_pin.sym} 500 430 0 0 {name=l57 lab=vgp}
C {lab_pin.sym} 500 400 0 0 {name=l58 lab=vss}
T {6.4u = 13u * 32/65, so its Ron is 65/32 of the input switch} 420 450 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 720 400 0 0 {name=RLFBPB1 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 370 0 0 {name=l59 lab=fbpb}
C {lab_pin.sym} 720 430 0 0 {name=l60 lab=lfbpb_1}
C {sg13g2_pr/rppd.sym} 960 400 0 0 {name=RLFBPB2 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 370 0 0 {name=l61 lab=lfbpb_1}
C {lab_pin.sym} 960 430 0 0 {name=l62 lab=lfbpb_2}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RLFBPB3 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l63 lab=lfbpb_2}
C {lab_pin.sym} 1200 430 0 0 {name=l64 lab=lfbpb_3}
C {sg13g2_pr/rppd.sym} 1440 400 0 0 {name=RLFBPB4 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 370 0 0 {name=l65 lab=lfbpb_3}
C {lab_pin.sym} 1440 430 0 0 {name=l66 lab=lfbpb_4}
C {sg13g2_pr/rppd.sym} 1680 400 0 0 {name=RLFBPB5 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 370 0 0 {name=l67 lab=lfbpb_4}
C {lab_pin.sym} 1680 430 0 0 {name=l68 lab=lfbpb_5}
C {sg13g2_pr/rppd.sym} 1920 400 0 0 {name=RLFBPB6 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 370 0 0 {name=l69 lab=lfbpb_5}
C {lab_pin.sym} 1920 430 0 0 {name=l70 lab=lfbpb_6}
C {sg13g2_pr/rppd.sym} 2160 400 0 0 {name=RLFBPB7 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 370 0 0 {name=l71 lab=lfbpb_6}
C {lab_pin.sym} 2160 430 0 0 {name=l72 lab=lfbpb_7}
C {sg13g2_pr/rppd.sym} 2400 400 0 0 {name=RLFBPB8 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 370 0 0 {name=l73 lab=lfbpb_7}
C {lab_pin.sym} 2400 430 0 0 {name=l74 lab=lfbpb_8}
C {sg13g2_pr/rppd.sym} 2640 400 0 0 {name=RLFBPB9 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 370 0 0 {name=l75 lab=lfbpb_8}
C {lab_pin.sym} 2640 430 0 0 {name=l76 lab=lfbpb_9}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RLFBPB10 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l77 lab=lfbpb_9}
C {lab_pin.sym} 0 630 0 0 {name=l78 lab=lfbpb_10}
C {sg13g2_pr/rppd.sym} 240 600 0 0 {name=RLFBPB11 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 570 0 0 {name=l79 lab=lfbpb_10}
C {lab_pin.sym} 240 630 0 0 {name=l80 lab=lfbpb_11}
C {sg13g2_pr/rppd.sym} 480 600 0 0 {name=RLFBPB12 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 570 0 0 {name=l81 lab=lfbpb_11}
C {lab_pin.sym} 480 630 0 0 {name=l82 lab=lfbpb_12}
C {sg13g2_pr/rppd.sym} 720 600 0 0 {name=RLFBPB13 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 570 0 0 {name=l83 lab=lfbpb_12}
C {lab_pin.sym} 720 630 0 0 {name=l84 lab=lfbpb_13}
C {sg13g2_pr/rppd.sym} 960 600 0 0 {name=RLFBPB14 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 570 0 0 {name=l85 lab=lfbpb_13}
C {lab_pin.sym} 960 630 0 0 {name=l86 lab=lfbpb_14}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RLFBPB15 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l87 lab=lfbpb_14}
C {lab_pin.sym} 1200 630 0 0 {name=l88 lab=lfbpb_15}
C {sg13g2_pr/rppd.sym} 1440 600 0 0 {name=RLFBPB16 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 570 0 0 {name=l89 lab=lfbpb_15}
C {lab_pin.sym} 1440 630 0 0 {name=l90 lab=lfbpb_16}
C {sg13g2_pr/rppd.sym} 1680 600 0 0 {name=RLFBPBQ w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 1680 570 0 0 {name=l91 lab=lfbpb_16}
C {lab_pin.sym} 1680 630 0 0 {name=l92 lab=slfbpb}
T {four units in parallel make the quarter unit of 16.25} 1620 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 600 0 0 {name=MDFBPB l=0.45u w=6.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 570 0 0 {name=l93 lab=slfbpb}
C {lab_pin.sym} 1900 600 0 0 {name=l94 lab=avdd}
C {lab_pin.sym} 1940 630 0 0 {name=l95 lab=vgp}
C {lab_pin.sym} 1940 600 0 0 {name=l96 lab=vss}
T {6.4u = 13u * 32/65, so its Ron is 65/32 of the input switch} 1860 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2400 600 0 0 {name=CFP model=cap_cmim w=34.45e-6 l=34.45e-6 m=10 spiceprefix=X}
C {lab_pin.sym} 2400 570 0 0 {name=l99 lab=vgp}
C {lab_pin.sym} 2400 630 0 0 {name=l100 lab=cp}
T {C unit 1.786 pF: C = (10 + code) units, 25 pF at code 4} 2340 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2640 600 0 0 {name=CB0P model=cap_cmim w=34.45e-6 l=34.45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2640 570 0 0 {name=l101 lab=cb0p}
C {lab_pin.sym} 2640 630 0 0 {name=l102 lab=cp}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MT0P l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l103 lab=cb0p}
C {lab_pin.sym} -20 800 0 0 {name=l104 lab=trim0}
C {lab_pin.sym} 20 830 0 0 {name=l105 lab=vgp}
C {lab_pin.sym} 20 800 0 0 {name=l106 lab=vss}
T {trim switches scale with their caps, so every bit has the same RC} -60 850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 240 800 0 0 {name=CB1P model=cap_cmim w=34.45e-6 l=34.45e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 240 770 0 0 {name=l107 lab=cb1p}
C {lab_pin.sym} 240 830 0 0 {name=l108 lab=cp}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 800 0 0 {name=MT1P l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 770 0 0 {name=l109 lab=cb1p}
C {lab_pin.sym} 460 800 0 0 {name=l110 lab=trim1}
C {lab_pin.sym} 500 830 0 0 {name=l111 lab=vgp}
C {lab_pin.sym} 500 800 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 800 0 0 {name=CB2P model=cap_cmim w=34.45e-6 l=34.45e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l113 lab=cb2p}
C {lab_pin.sym} 720 830 0 0 {name=l114 lab=cp}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 800 0 0 {name=MT2P l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 0 {name=l115 lab=cb2p}
C {lab_pin.sym} 940 800 0 0 {name=l116 lab=trim2}
C {lab_pin.sym} 980 830 0 0 {name=l117 lab=vgp}
C {lab_pin.sym} 980 800 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MRP l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l119 lab=cp}
C {lab_pin.sym} 1180 800 0 0 {name=l120 lab=rst33}
C {lab_pin.sym} 1220 830 0 0 {name=l121 lab=vgp}
C {lab_pin.sym} 1220 800 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 800 0 0 {name=MRDP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 770 0 0 {name=l123 lab=vgp}
C {lab_pin.sym} 1420 800 0 0 {name=l124 lab=rst33b}
C {lab_pin.sym} 1460 830 0 0 {name=l125 lab=vgp}
C {lab_pin.sym} 1460 800 0 0 {name=l126 lab=vss}
T {half-size dummy takes back the reset switch charge at vg} 1380 850 0 0 0.15 0.15 {}
T {resistors, switches and C bank, n side} 0 1030 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=RINN1 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 0 {name=l127 lab=inn}
C {lab_pin.sym} 0 1130 0 0 {name=l128 lab=inn_1}
T {rppd unit 2.48 k: Rin is 8 units, each leg 16.25, so the legs are exactly 65/32 of Rin} -60 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 240 1100 0 0 {name=RINN2 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 1070 0 0 {name=l129 lab=inn_1}
C {lab_pin.sym} 240 1130 0 0 {name=l130 lab=inn_2}
C {sg13g2_pr/rppd.sym} 480 1100 0 0 {name=RINN3 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 1070 0 0 {name=l131 lab=inn_2}
C {lab_pin.sym} 480 1130 0 0 {name=l132 lab=inn_3}
C {sg13g2_pr/rppd.sym} 720 1100 0 0 {name=RINN4 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1070 0 0 {name=l133 lab=inn_3}
C {lab_pin.sym} 720 1130 0 0 {name=l134 lab=inn_4}
C {sg13g2_pr/rppd.sym} 960 1100 0 0 {name=RINN5 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1070 0 0 {name=l135 lab=inn_4}
C {lab_pin.sym} 960 1130 0 0 {name=l136 lab=inn_5}
C {sg13g2_pr/rppd.sym} 1200 1100 0 0 {name=RINN6 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1070 0 0 {name=l137 lab=inn_5}
C {lab_pin.sym} 1200 1130 0 0 {name=l138 lab=inn_6}
C {sg13g2_pr/rppd.sym} 1440 1100 0 0 {name=RINN7 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 1070 0 0 {name=l139 lab=inn_6}
C {lab_pin.sym} 1440 1130 0 0 {name=l140 lab=inn_7}
C {sg13g2_pr/rppd.sym} 1680 1100 0 0 {name=RINN8 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1070 0 0 {name=l141 lab=inn_7}
C {lab_pin.sym} 1680 1130 0 0 {name=l142 lab=sinn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1100 0 0 {name=MENN l=0.45u w=13u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1070 0 0 {name=l143 lab=sinn}
C {lab_pin.sym} 1900 1100 0 0 {name=l144 lab=en33}
C {lab_pin.sym} 1940 1130 0 0 {name=l145 lab=vgn}
C {lab_pin.sym} 1940 1100 0 0 {name=l146 lab=vss}
T {Ron about 180 ohm, counted in the 20 k of Rin} 1860 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2160 1100 0 0 {name=RLFBP1 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 1070 0 0 {name=l147 lab=fbp}
C {lab_pin.sym} 2160 1130 0 0 {name=l148 lab=lfbp_1}
C {sg13g2_pr/rppd.sym} 2400 1100 0 0 {name=RLFBP2 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1070 0 0 {name=l149 lab=lfbp_1}
C {lab_pin.sym} 2400 1130 0 0 {name=l150 lab=lfbp_2}
C {sg13g2_pr/rppd.sym} 2640 1100 0 0 {name=RLFBP3 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 1070 0 0 {name=l151 lab=lfbp_2}
C {lab_pin.sym} 2640 1130 0 0 {name=l152 lab=lfbp_3}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=RLFBP4 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l153 lab=lfbp_3}
C {lab_pin.sym} 0 1330 0 0 {name=l154 lab=lfbp_4}
C {sg13g2_pr/rppd.sym} 240 1300 0 0 {name=RLFBP5 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 1270 0 0 {name=l155 lab=lfbp_4}
C {lab_pin.sym} 240 1330 0 0 {name=l156 lab=lfbp_5}
C {sg13g2_pr/rppd.sym} 480 1300 0 0 {name=RLFBP6 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 1270 0 0 {name=l157 lab=lfbp_5}
C {lab_pin.sym} 480 1330 0 0 {name=l158 lab=lfbp_6}
C {sg13g2_pr/rppd.sym} 720 1300 0 0 {name=RLFBP7 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1270 0 0 {name=l159 lab=lfbp_6}
C {lab_pin.sym} 720 1330 0 0 {name=l160 lab=lfbp_7}
C {sg13g2_pr/rppd.sym} 960 1300 0 0 {name=RLFBP8 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1270 0 0 {name=l161 lab=lfbp_7}
C {lab_pin.sym} 960 1330 0 0 {name=l162 lab=lfbp_8}
C {sg13g2_pr/rppd.sym} 1200 1300 0 0 {name=RLFBP9 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1270 0 0 {name=l163 lab=lfbp_8}
C {lab_pin.sym} 1200 1330 0 0 {name=l164 lab=lfbp_9}
C {sg13g2_pr/rppd.sym} 1440 1300 0 0 {name=RLFBP10 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 1270 0 0 {name=l165 lab=lfbp_9}
C {lab_pin.sym} 1440 1330 0 0 {name=l166 lab=lfbp_10}
C {sg13g2_pr/rppd.sym} 1680 1300 0 0 {name=RLFBP11 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1270 0 0 {name=l167 lab=lfbp_10}
C {lab_pin.sym} 1680 1330 0 0 {name=l168 lab=lfbp_11}
C {sg13g2_pr/rppd.sym} 1920 1300 0 0 {name=RLFBP12 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 1270 0 0 {name=l169 lab=lfbp_11}
C {lab_pin.sym} 1920 1330 0 0 {name=l170 lab=lfbp_12}
C {sg13g2_pr/rppd.sym} 2160 1300 0 0 {name=RLFBP13 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 1270 0 0 {name=l171 lab=lfbp_12}
C {lab_pin.sym} 2160 1330 0 0 {name=l172 lab=lfbp_13}
C {sg13g2_pr/rppd.sym} 2400 1300 0 0 {name=RLFBP14 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1270 0 0 {name=l173 lab=lfbp_13}
C {lab_pin.sym} 2400 1330 0 0 {name=l174 lab=lfbp_14}
C {sg13g2_pr/rppd.sym} 2640 1300 0 0 {name=RLFBP15 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 1270 0 0 {name=l175 lab=lfbp_14}
C {lab_pin.sym} 2640 1330 0 0 {name=l176 lab=lfbp_15}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=RLFBP16 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 0 {name=l177 lab=lfbp_15}
C {lab_pin.sym} 0 1530 0 0 {name=l178 lab=lfbp_16}
C {sg13g2_pr/rppd.sym} 240 1500 0 0 {name=RLFBPQ w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 240 1470 0 0 {name=l179 lab=lfbp_16}
C {lab_pin.sym} 240 1530 0 0 {name=l180 lab=slfbp}
T {four units in parallel make the quarter unit of 16.25} 180 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1500 0 0 {name=MDFBP l=0.45u w=6.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1470 0 0 {name=l181 lab=slfbp}
C {lab_pin.sym} 460 1500 0 0 {name=l182 lab=avdd}
C {lab_pin.sym} 500 1530 0 0 {name=l183 lab=vgn}
C {lab_pin.sym} 500 1500 0 0 {name=l184 lab=vss}
T {6.4u = 13u * 32/65, so its Ron is 65/32 of the input switch} 420 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 720 1500 0 0 {name=RLFBNB1 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1470 0 0 {name=l185 lab=fbnb}
C {lab_pin.sym} 720 1530 0 0 {name=l186 lab=lfbnb_1}
C {sg13g2_pr/rppd.sym} 960 1500 0 0 {name=RLFBNB2 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1470 0 0 {name=l187 lab=lfbnb_1}
C {lab_pin.sym} 960 1530 0 0 {name=l188 lab=lfbnb_2}
C {sg13g2_pr/rppd.sym} 1200 1500 0 0 {name=RLFBNB3 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1470 0 0 {name=l189 lab=lfbnb_2}
C {lab_pin.sym} 1200 1530 0 0 {name=l190 lab=lfbnb_3}
C {sg13g2_pr/rppd.sym} 1440 1500 0 0 {name=RLFBNB4 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 1470 0 0 {name=l191 lab=lfbnb_3}
C {lab_pin.sym} 1440 1530 0 0 {name=l192 lab=lfbnb_4}
C {sg13g2_pr/rppd.sym} 1680 1500 0 0 {name=RLFBNB5 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1470 0 0 {name=l193 lab=lfbnb_4}
C {lab_pin.sym} 1680 1530 0 0 {name=l194 lab=lfbnb_5}
C {sg13g2_pr/rppd.sym} 1920 1500 0 0 {name=RLFBNB6 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 1470 0 0 {name=l195 lab=lfbnb_5}
C {lab_pin.sym} 1920 1530 0 0 {name=l196 lab=lfbnb_6}
C {sg13g2_pr/rppd.sym} 2160 1500 0 0 {name=RLFBNB7 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 1470 0 0 {name=l197 lab=lfbnb_6}
C {lab_pin.sym} 2160 1530 0 0 {name=l198 lab=lfbnb_7}
C {sg13g2_pr/rppd.sym} 2400 1500 0 0 {name=RLFBNB8 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1470 0 0 {name=l199 lab=lfbnb_7}
C {lab_pin.sym} 2400 1530 0 0 {name=l200 lab=lfbnb_8}
C {sg13g2_pr/rppd.sym} 2640 1500 0 0 {name=RLFBNB9 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 1470 0 0 {name=l201 lab=lfbnb_8}
C {lab_pin.sym} 2640 1530 0 0 {name=l202 lab=lfbnb_9}
C {sg13g2_pr/rppd.sym} 0 1700 0 0 {name=RLFBNB10 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1670 0 0 {name=l203 lab=lfbnb_9}
C {lab_pin.sym} 0 1730 0 0 {name=l204 lab=lfbnb_10}
C {sg13g2_pr/rppd.sym} 240 1700 0 0 {name=RLFBNB11 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 1670 0 0 {name=l205 lab=lfbnb_10}
C {lab_pin.sym} 240 1730 0 0 {name=l206 lab=lfbnb_11}
C {sg13g2_pr/rppd.sym} 480 1700 0 0 {name=RLFBNB12 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 1670 0 0 {name=l207 lab=lfbnb_11}
C {lab_pin.sym} 480 1730 0 0 {name=l208 lab=lfbnb_12}
C {sg13g2_pr/rppd.sym} 720 1700 0 0 {name=RLFBNB13 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1670 0 0 {name=l209 lab=lfbnb_12}
C {lab_pin.sym} 720 1730 0 0 {name=l210 lab=lfbnb_13}
C {sg13g2_pr/rppd.sym} 960 1700 0 0 {name=RLFBNB14 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1670 0 0 {name=l211 lab=lfbnb_13}
C {lab_pin.sym} 960 1730 0 0 {name=l212 lab=lfbnb_14}
C {sg13g2_pr/rppd.sym} 1200 1700 0 0 {name=RLFBNB15 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1670 0 0 {name=l213 lab=lfbnb_14}
C {lab_pin.sym} 1200 1730 0 0 {name=l214 lab=lfbnb_15}
C {sg13g2_pr/rppd.sym} 1440 1700 0 0 {name=RLFBNB16 w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 1670 0 0 {name=l215 lab=lfbnb_15}
C {lab_pin.sym} 1440 1730 0 0 {name=l216 lab=lfbnb_16}
C {sg13g2_pr/rppd.sym} 1680 1700 0 0 {name=RLFBNBQ w=1e-6 l=9.373e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 1680 1670 0 0 {name=l217 lab=lfbnb_16}
C {lab_pin.sym} 1680 1730 0 0 {name=l218 lab=slfbnb}
T {four units in parallel make the quarter unit of 16.25} 1620 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1700 0 0 {name=MDFBNB l=0.45u w=6.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1670 0 0 {name=l219 lab=slfbnb}
C {lab_pin.sym} 1900 1700 0 0 {name=l220 lab=avdd}
C {lab_pin.sym} 1940 1730 0 0 {name=l221 lab=vgn}
C {lab_pin.sym} 1940 1700 0 0 {name=l222 lab=vss}
T {6.4u = 13u * 32/65, so its Ron is 65/32 of the input switch} 1860 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1700 0 0 {name=CFN model=cap_cmim w=34.45e-6 l=34.45e-6 m=10 spiceprefix=X}
C {lab_pin.sym} 2400 1670 0 0 {name=l225 lab=vgn}
C {lab_pin.sym} 2400 1730 0 0 {name=l226 lab=cn}
T {C unit 1.786 pF: C = (10 + code) units, 25 pF at code 4} 2340 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2640 1700 0 0 {name=CB0N model=cap_cmim w=34.45e-6 l=34.45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2640 1670 0 0 {name=l227 lab=cb0n}
C {lab_pin.sym} 2640 1730 0 0 {name=l228 lab=cn}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1900 0 0 {name=MT0N l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l229 lab=cb0n}
C {lab_pin.sym} -20 1900 0 0 {name=l230 lab=trim0}
C {lab_pin.sym} 20 1930 0 0 {name=l231 lab=vgn}
C {lab_pin.sym} 20 1900 0 0 {name=l232 lab=vss}
T {trim switches scale with their caps, so every bit has the same RC} -60 1950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 240 1900 0 0 {name=CB1N model=cap_cmim w=34.45e-6 l=34.45e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 240 1870 0 0 {name=l233 lab=cb1n}
C {lab_pin.sym} 240 1930 0 0 {name=l234 lab=cn}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1900 0 0 {name=MT1N l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1870 0 0 {name=l235 lab=cb1n}
C {lab_pin.sym} 460 1900 0 0 {name=l236 lab=trim1}
C {lab_pin.sym} 500 1930 0 0 {name=l237 lab=vgn}
C {lab_pin.sym} 500 1900 0 0 {name=l238 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 1900 0 0 {name=CB2N model=cap_cmim w=34.45e-6 l=34.45e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 720 1870 0 0 {name=l239 lab=cb2n}
C {lab_pin.sym} 720 1930 0 0 {name=l240 lab=cn}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1900 0 0 {name=MT2N l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1870 0 0 {name=l241 lab=cb2n}
C {lab_pin.sym} 940 1900 0 0 {name=l242 lab=trim2}
C {lab_pin.sym} 980 1930 0 0 {name=l243 lab=vgn}
C {lab_pin.sym} 980 1900 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1900 0 0 {name=MRN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1870 0 0 {name=l245 lab=cn}
C {lab_pin.sym} 1180 1900 0 0 {name=l246 lab=rst33}
C {lab_pin.sym} 1220 1930 0 0 {name=l247 lab=vgn}
C {lab_pin.sym} 1220 1900 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1900 0 0 {name=MRDN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1870 0 0 {name=l249 lab=vgn}
C {lab_pin.sym} 1420 1900 0 0 {name=l250 lab=rst33b}
C {lab_pin.sym} 1460 1930 0 0 {name=l251 lab=vgn}
C {lab_pin.sym} 1460 1900 0 0 {name=l252 lab=vss}
T {half-size dummy takes back the reset switch charge at vg} 1380 1950 0 0 0.15 0.15 {}
T {ota} 0 2130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2200 0 0 {name=MB0 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 0 {name=l253 lab=ib}
C {lab_pin.sym} -20 2200 0 0 {name=l254 lab=ib}
C {lab_pin.sym} 20 2170 0 0 {name=l255 lab=avdd}
C {lab_pin.sym} 20 2200 0 0 {name=l256 lab=avdd}
T {unit 5u/1u at 10 uA, every pmos source copies it} -60 2250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 2200 0 0 {name=MPD l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2230 0 0 {name=l257 lab=ib}
C {lab_pin.sym} 220 2200 0 0 {name=l258 lab=en33}
C {lab_pin.sym} 260 2170 0 0 {name=l259 lab=avdd}
C {lab_pin.sym} 260 2200 0 0 {name=l260 lab=avdd}
T {turns every current source off in power-down} 180 2250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 2200 0 0 {name=MTAIL l=1u w=5u ng=1 m=12 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2230 0 0 {name=l261 lab=tail}
C {lab_pin.sym} 460 2200 0 0 {name=l262 lab=ib}
C {lab_pin.sym} 500 2170 0 0 {name=l263 lab=avdd}
C {lab_pin.sym} 500 2200 0 0 {name=l264 lab=avdd}
T {12 units, 120 uA} 420 2250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2200 0 0 {name=M1P l=1.2u w=400u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2230 0 0 {name=l265 lab=s1n}
C {lab_pin.sym} 700 2200 0 0 {name=l266 lab=vgp}
C {lab_pin.sym} 740 2170 0 0 {name=l267 lab=tail}
C {lab_pin.sym} 740 2200 0 0 {name=l268 lab=tail}
T {400u/1.2u pair in weak inversion: its gm and area set the 1/f noise} 660 2250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 2200 0 0 {name=M1N l=1.2u w=400u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2230 0 0 {name=l269 lab=s1p}
C {lab_pin.sym} 940 2200 0 0 {name=l270 lab=vgn}
C {lab_pin.sym} 980 2170 0 0 {name=l271 lab=tail}
C {lab_pin.sym} 980 2200 0 0 {name=l272 lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2200 0 0 {name=M3P l=6u w=18u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 0 {name=l273 lab=s1p}
C {lab_pin.sym} 1180 2200 0 0 {name=l274 lab=cmi}
C {lab_pin.sym} 1220 2230 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 1220 2200 0 0 {name=l276 lab=vss}
T {18u/6u loads, 60 uA: low gm and large area for 1/f noise} 1140 2250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 2200 0 0 {name=M3N l=6u w=18u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2170 0 0 {name=l277 lab=s1n}
C {lab_pin.sym} 1420 2200 0 0 {name=l278 lab=cmi}
C {lab_pin.sym} 1460 2230 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 1460 2200 0 0 {name=l280 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2200 0 0 {name=M6P l=0.5u w=60u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2170 0 0 {name=l281 lab=op}
C {lab_pin.sym} 1660 2200 0 0 {name=l282 lab=s1p}
C {lab_pin.sym} 1700 2230 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 1700 2200 0 0 {name=l284 lab=vss}
T {300 uA per side: the output sees about 10 k through C1 above 1 MHz} 1620 2250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 2200 0 0 {name=M6N l=0.5u w=60u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2170 0 0 {name=l285 lab=on}
C {lab_pin.sym} 1900 2200 0 0 {name=l286 lab=s1n}
C {lab_pin.sym} 1940 2230 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 1940 2200 0 0 {name=l288 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 2200 0 0 {name=M7P l=1u w=5u ng=1 m=30 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 2230 0 0 {name=l289 lab=op}
C {lab_pin.sym} 2140 2200 0 0 {name=l290 lab=ib}
C {lab_pin.sym} 2180 2170 0 0 {name=l291 lab=avdd}
C {lab_pin.sym} 2180 2200 0 0 {name=l292 lab=avdd}
T {30 units, 300 uA} 2100 2250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 2200 0 0 {name=M7N l=1u w=5u ng=1 m=30 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2230 0 0 {name=l293 lab=on}
C {lab_pin.sym} 2380 2200 0 0 {name=l294 lab=ib}
C {lab_pin.sym} 2420 2170 0 0 {name=l295 lab=avdd}
C {lab_pin.sym} 2420 2200 0 0 {name=l296 lab=avdd}
C {sg13g2_pr/cap_cmim.sym} 2640 2200 0 0 {name=CCP model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2640 2170 0 0 {name=l297 lab=zp}
C {lab_pin.sym} 2640 2230 0 0 {name=l298 lab=op}
T {1.95 pF Miller cap: the loop UGB is gm1/Cc} 2580 2250 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=RZP w=1e-6 l=4.398e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l299 lab=zp}
C {lab_pin.sym} 0 2430 0 0 {name=l300 lab=s1p}
T {nulling resistor above 1/gm6 puts the zero in the left half plane} -60 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 240 2400 0 0 {name=CCN model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 2370 0 0 {name=l301 lab=zn}
C {lab_pin.sym} 240 2430 0 0 {name=l302 lab=on}
C {sg13g2_pr/rppd.sym} 480 2400 0 0 {name=RZN w=1e-6 l=4.398e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 2370 0 0 {name=l303 lab=zn}
C {lab_pin.sym} 480 2430 0 0 {name=l304 lab=s1n}
T {common-mode feedback and reset inverter} 0 2630 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 2700 0 0 {name=RCMP w=1e-6 l=778.180e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2670 0 0 {name=l305 lab=op}
C {lab_pin.sym} 0 2730 0 0 {name=l306 lab=cms}
T {output common-mode sense, light next to R12} -60 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 240 2700 0 0 {name=RCMN w=1e-6 l=778.180e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 2670 0 0 {name=l307 lab=on}
C {lab_pin.sym} 240 2730 0 0 {name=l308 lab=cms}
C {sg13g2_pr/cap_cmim.sym} 480 2700 0 0 {name=CCMP model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 2670 0 0 {name=l309 lab=cms}
C {lab_pin.sym} 480 2730 0 0 {name=l310 lab=op}
T {bypass the sense resistors against the pair gate capacitance} 420 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 2700 0 0 {name=CCMN model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 2670 0 0 {name=l311 lab=cms}
C {lab_pin.sym} 720 2730 0 0 {name=l312 lab=on}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 2700 0 0 {name=MCT l=1u w=5u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2730 0 0 {name=l313 lab=ctail}
C {lab_pin.sym} 940 2700 0 0 {name=l314 lab=ib}
C {lab_pin.sym} 980 2670 0 0 {name=l315 lab=avdd}
C {lab_pin.sym} 980 2700 0 0 {name=l316 lab=avdd}
T {8 units, 80 uA} 900 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2700 0 0 {name=MCA l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2730 0 0 {name=l317 lab=cmo}
C {lab_pin.sym} 1180 2700 0 0 {name=l318 lab=cms}
C {lab_pin.sym} 1220 2670 0 0 {name=l319 lab=ctail}
C {lab_pin.sym} 1220 2700 0 0 {name=l320 lab=ctail}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 2700 0 0 {name=MCB l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2730 0 0 {name=l321 lab=cmd}
C {lab_pin.sym} 1420 2700 0 0 {name=l322 lab=vcm}
C {lab_pin.sym} 1460 2670 0 0 {name=l323 lab=ctail}
C {lab_pin.sym} 1460 2700 0 0 {name=l324 lab=ctail}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2700 0 0 {name=MCLA l=6u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2670 0 0 {name=l325 lab=cmo}
C {lab_pin.sym} 1660 2700 0 0 {name=l326 lab=cmo}
C {lab_pin.sym} 1700 2730 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 1700 2700 0 0 {name=l328 lab=vss}
T {CMFB diode at cmo, 40 uA, mirrored 1.5x into the loads, so its pole stays above the CM crossover} 1620 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 2700 0 0 {name=MCLB l=6u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2670 0 0 {name=l329 lab=cmd}
C {lab_pin.sym} 1900 2700 0 0 {name=l330 lab=cmd}
C {lab_pin.sym} 1940 2730 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 1940 2700 0 0 {name=l332 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 2700 0 0 {name=MIP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 2730 0 0 {name=l333 lab=rst33b}
C {lab_pin.sym} 2140 2700 0 0 {name=l334 lab=rst33}
C {lab_pin.sym} 2180 2670 0 0 {name=l335 lab=avdd}
C {lab_pin.sym} 2180 2700 0 0 {name=l336 lab=avdd}
T {rst33b for the reset dummies} 2100 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 2700 0 0 {name=MIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2670 0 0 {name=l337 lab=rst33b}
C {lab_pin.sym} 2380 2700 0 0 {name=l338 lab=rst33}
C {lab_pin.sym} 2420 2730 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 2420 2700 0 0 {name=l340 lab=vss}
