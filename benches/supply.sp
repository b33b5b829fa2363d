Mounch supply tone: 20 mV at 50 MHz on vdd with a 900 MHz input tone
.include ../spice/transconductors.spice
.include ../spice/mounch.spice
.include common/chip_drive.spice

* SUPPLY WITH ITS TONE
Vdd vdd 0 dc {vdd} sin({vdd} 20m 50e6)

* 900 MHZ INPUT, 20 MV AVAILABLE DIFFERENTIAL
Vrf_p emf_p 0 sin(0 20m 900e6)
Vrf_n emf_n 0 sin(0 -20m 900e6)
Rs_p emf_p rf_p 50
Rs_n emf_n rf_n 50

* IP AT CODE 16, LOGIC IDLE
Xdut vdd 0 rf_p rf_n out_p out_n lo900_0 lo900_1 lo900_2 lo900_3 lo850_0 lo850_1 lo850_2 lo850_3
+ trim0 trim1 trim2 trim3 trim4 0 0 0 0 0 cmp mounch
Xdrive vdd 0 lo900_0 lo900_1 lo900_2 lo900_3 lo850_0 lo850_1 lo850_2 lo850_3 out_p out_n chip_drive
Xcode vdd 0 trim0 trim1 trim2 trim3 trim4 fixed_code code=16

.tran 5p 110n 0 10p
.save v(out_p) v(out_n) v(emf_p) v(emf_n)
.control
set wr_singlescale
set wr_vecnames
run
linearize v(out_p) v(out_n) v(emf_p) v(emf_n)
wrdata supply.txt v(out_p) v(out_n) v(emf_p) v(emf_n)
.endc
.end
