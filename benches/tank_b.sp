Tank B behind a gm1 stand-in

.include common/lo_drive.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vlodd vdd vdd_lo 0
Vlo vlo 0 {0.2*vdd}

* LO PHASES AT 900 MHZ
Xlo vdd_lo 0 lo0 lo1 lo2 lo3 lo_drive period=1.1111111n

* GM1 STAND-IN
* Until the transconductor lands, gm1 is an ideal 40 mS per side into 250 ohm per side.
* Input tones of 10 mV peak differential at 850 and 900 MHz.
Vip ip 0 sin(0 0.005 900e6)
Vip2 ip2 ip sin(0 0.005 850e6)
Gp 0 in_p ip2 0 40m
Gn 0 in_n 0 ip2 40m
Rop in_p 0 250
Ron in_n 0 250

Xdut 0 vlo in_p in_n lo0 lo1 lo2 lo3 bp_tank cpath_w=65u cpath_l=65u fingers=4

.control
set wr_singlescale
set wr_vecnames
save in_p in_n
tran 5p 220n 0 10p
linearize v(in_p) v(in_n)
wrdata tank_b.txt v(in_p) v(in_n)
.endc
.end
