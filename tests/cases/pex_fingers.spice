* pex_merge test netlist: two fingers of one transistor in both orientations,
* a finger of another gate, shorted dummies, a continuation line and wiring capacitors
.subckt cell a b g h vss
X1 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.45u pre_layout=0
X2 b g a vss sg13_hv_nmos ad=3p pd=8u as=1p ps=4u w=5u l=0.45u pre_layout=0
X3 a h b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.45u pre_layout=0
X4 vss vss vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.45u pre_layout=0
X5 a b vss rppd l=9.37u
+ w=1u
C1 a vss 1.5f
C2 a b 0.5f
C3 g vss 250a
C4 a b 2f
C5 b vss 1e-15
X6 vss vss cap_cmim l=34.45u w=34.45u
X7 a a vss rppd l=9.37u w=1u
X8 a vss cap_cmim l=34.45u w=34.45u
.ends cell
