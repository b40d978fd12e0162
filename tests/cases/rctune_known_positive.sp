krimo RC tune measurement: known answer, the worst ratio error is positive

vavdd avdd 0 3.3
vref vref 0 2.5
vt4 t4 0 1.125
vchg chg33 0 pulse(0 3.3 375n 1n 1n 499n 750n)
vvrep vrep 0 pwl(0n 0 251n 0 380n 0 450n 1.50959 995n 1.50959 996n 0 1001n 0 1130n 0 1200n 1.42261
+ 1745n 1.42261 1746n 0 1751n 0 1880n 0 1950n 1.33899 2495n 1.33899 2496n 0 2501n 0.002
+ 2630n 0.002 2700n 1.27365 3245n 1.27365 3246n 0 3251n 0 3380n 0 3450n 1.20965 3995n 1.20965
+ 3996n 0 4001n 0 4130n 0 4200n 1.15148 4745n 1.15148 4746n 0 4751n 0 4880n 0 4950n 1.10006
+ 5495n 1.10006 5496n 0 5501n 0 5630n 0 5700n 1.04991 6245n 1.04991 6246n 0)
vtune tune33 0 pwl(0n 0 939n 0 940n 3.3 995n 3.3 996n 0 1689n 0 1690n 3.3 1745n 3.3 1746n 0 2439n 0 2440n 3.3
+ 2495n 3.3 2496n 0 3189n 0 3190n 3.3 3245n 3.3 3246n 0 3939n 0 3940n 3.3 3995n 3.3 3996n 0
+ 4689n 0 4690n 3.3 4745n 3.3 4746n 0 5439n 0 5440n 0 5495n 0 5496n 0 6189n 0 6190n 0 6245n 0
+ 6246n 0)

* integrator: 20 k and a bank of 18 pF plus 1.8, 3.6 and 7.2 pF behind 1 ohm switches driven by g0 to g2
vin in 0 1.26
vvg vg 0 1.24
vcp cp 0 dc 1.25 ac 1
rin in vg 20k
cf vg cp 18p
cb0 cb0 cp 1.8p
cb1 cb1 cp 3.6p
cb2 cb2 cp 7.2p
b0 cb0 vg i = (v(cb0) - v(vg))*((v(g0) > 1.65) ? 1 : 1e-12)
b1 cb1 vg i = (v(cb1) - v(vg))*((v(g1) > 1.65) ? 1 : 1e-12)
b2 cb2 vg i = (v(cb2) - v(vg))*((v(g2) > 1.65) ? 1 : 1e-12)
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0

.include ../../benches/rctune.inc
.end
