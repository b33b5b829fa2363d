.subckt lo_drive vdd_lo vss lo0 lo1 lo2 lo3 params: period=1.1111111n edge=20p
* Ideal pulses drive the kit cells only, so the IP sees the last stage's own edges.
Vp0 p0 vss pulse({vdd} 0 {0*period/4} {edge} {edge} {period/4-edge} {period})
Vp1 p1 vss pulse({vdd} 0 {1*period/4} {edge} {edge} {period/4-edge} {period})
Vp2 p2 vss pulse({vdd} 0 {2*period/4} {edge} {edge} {period/4-edge} {period})
Vp3 p3 vss pulse({vdd} 0 {3*period/4} {edge} {edge} {period/4-edge} {period})
Xd0 lo0 p0 vdd_lo vss lo_stage
Xd1 lo1 p1 vdd_lo vss lo_stage
Xd2 lo2 p2 vdd_lo vss lo_stage
Xd3 lo3 p3 vdd_lo vss lo_stage
.ends lo_drive

* Four kit inverters in parallel, about 1 pF per phase. ngspice's instance multiplier gives the same
* edges as four instances (a 1 pF load at typical) with a quarter of the devices to solve.
.subckt lo_stage out in vdd_lo vss
Xo out in vdd_lo vss sg13g2_inv_16 m=4
.ends lo_stage
