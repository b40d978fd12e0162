* pex_merge test netlist: a transistor with a garbled width
.subckt cell a b g vss
X1 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=5x l=0.45u
.ends cell
