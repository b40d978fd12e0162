v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=xp}
C {ipin.sym} -300 30 0 0 {name=p2 lab=xn}
C {opin.sym} -300 60 0 0 {name=p3 lab=xqp}
C {opin.sym} -300 90 0 0 {name=p4 lab=xqn}
C {iopin.sym} -300 120 0 0 {name=p5 lab=vss}
T {x2 reaches the eight comparators through an RC, so that each strobe kicks x2 by as much as it kicks a ladder tap and the thresholds keep their scale} -300 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RQP w=1e-6 l=30.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=xp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=xqp}
T {8 k: 10 ns with the cap, long against the comparator decision and short against the 0.625 Ts loop delay} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=CQP model=cap_cmim w=27.1e-6 l=27.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l3 lab=xqp}
C {lab_pin.sym} 240 30 0 0 {name=l4 lab=vss}
T {1.1 pF: with its wire and eight gates, four times a tap with its wire and two gates} 180 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RQN w=1e-6 l=30.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l5 lab=xn}
C {lab_pin.sym} 0 330 0 0 {name=l6 lab=xqn}
C {sg13g2_pr/cap_cmim.sym} 240 300 0 0 {name=CQN model=cap_cmim w=27.1e-6 l=27.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 270 0 0 {name=l7 lab=xqn}
C {lab_pin.sym} 240 330 0 0 {name=l8 lab=vss}
