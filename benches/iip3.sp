Mounch out-of-band IIP3 with two tones at 1.0 and 1.1 GHz
.include ../spice/transconductors.spice
.include ../spice/mounch.spice
.include common/chip_drive.spice

Vdd vdd 0 {vdd}

* TONES, -20 DBM AVAILABLE EACH, THEN A SMALL 900 MHZ TONE ALONE FOR THE IN-BAND GAIN
.param tone=0.0894 small=0
Vlow_p emf_p high_p sin(0 {tone/2} 1.0e9)
Vhigh_p high_p small_p sin(0 {tone/2} 1.1e9)
Vsmall_p small_p 0 sin(0 {small/2} 900e6)
Vlow_n emf_n high_n sin(0 {-tone/2} 1.0e9)
Vhigh_n high_n small_n sin(0 {-tone/2} 1.1e9)
Vsmall_n small_n 0 sin(0 {-small/2} 900e6)
Rs_p emf_p rf_p 50
Rs_n emf_n rf_n 50

Xdut vdd 0 rf_p rf_n out_p out_n lo900_0 lo900_1 lo900_2 lo900_3 lo850_0 lo850_1 lo850_2 lo850_3
+ trim0 trim1 trim2 trim3 trim4 0 0 0 0 0 cmp mounch
Xdrive vdd 0 lo900_0 lo900_1 lo900_2 lo900_3 lo850_0 lo850_1 lo850_2 lo850_3 out_p out_n chip_drive
Xcode vdd 0 trim0 trim1 trim2 trim3 trim4 fixed_code code=16
.control
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n) v(emf_p) v(emf_n)
tran 5p 130n 0 10p
linearize v(out_p) v(out_n) v(emf_p) v(emf_n)
wrdata two_tone.txt v(out_p) v(out_n) v(emf_p) v(emf_n)
alterparam tone=0
alterparam small=0.004
reset
tran 5p 130n 0 10p
linearize v(out_p) v(out_n) v(emf_p) v(emf_n)
wrdata single.txt v(out_p) v(out_n) v(emf_p) v(emf_n)
.endc
.end
