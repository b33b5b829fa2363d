Tank A with the 850 MHz pilot and a 900 MHz tone

.include common/lo_drive.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vlodd vdd vdd_lo 0
Vlo vlo 0 {0.2*vdd}

* LO PHASES AT 900 MHZ
Xlo vdd_lo 0 lo0 lo1 lo2 lo3 lo_drive period=1.1111111n

* SOURCE
* 50 ohm per side. Pilot 0.283 V peak differential EMF (-10 dBm available into 100 ohm),
* tone 20 mV peak differential EMF.
Vsp ep 0 sin(0 0.1415 850e6) 
Vtp ep ep2 sin(0 -0.01 900e6)
Vsn en 0 sin(0 -0.1415 850e6)
Vtn en en2 sin(0 0.01 900e6)
Rsp ep2 in_p 50
Rsn en2 in_n 50

* GM1 INPUT ESTIMATE
* Stand-in until the transconductor lands: coupling cap, 200 ohm input and 0.3 pF of gates.
Ccp in_p gp 10p
Rgp gp 0 200
Cgp gp 0 0.3p
Ccn in_n gn 10p
Rgn gn 0 200
Cgn gn 0 0.3p

Xdut 0 vlo in_p in_n lo0 lo1 lo2 lo3 bp_tank

* THRESHOLD PROBE
* One switch finger group at 50 mV drain bias, swept alone before the transient.
Vpd pd 0 0.05
Vpg pg 0 0
Xprobe pd pg 0 0 sg13_lv_nmos w=96u l=0.13u ng=12 as=20.64p ad=18.24p ps=117.2u pd=100.6u

.control
set wr_singlescale
set wr_vecnames
dc Vpg 0 1 0.005
let id_probe = -i(Vpd)
wrdata tank_vth.txt id_probe
save in_p in_n xdut.g0 xdut.g1 xdut.g2 xdut.g3 xdut.cp0 xdut.cp1 xdut.cp2 xdut.cp3 xdut.cn0 xdut.cn1 xdut.cn2 xdut.cn3
tran 5p 220n 0 10p
linearize v(in_p) v(in_n) v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.cp0) v(xdut.cp1) v(xdut.cp2) v(xdut.cp3) v(xdut.cn0) v(xdut.cn1) v(xdut.cn2) v(xdut.cn3)
wrdata tank.txt v(in_p) v(in_n) v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.cp0) v(xdut.cp1) v(xdut.cp2) v(xdut.cp3) v(xdut.cn0) v(xdut.cn1) v(xdut.cn2) v(xdut.cn3)
.endc
.end
