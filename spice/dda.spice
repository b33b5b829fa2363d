.subckt dda vdd vss vbp inr_p inr_n inn_p inn_n out_p out_n
* The common-mode loop is closed here, outside the core, so that the loop bench can open it.
Xcore vdd vss vbp inr_p inr_n inn_p inn_n out_p out_n cm cm dda_core
.ends dda

.subckt dda_core vdd vss vbp inr_p inr_n inn_p inn_n out_p out_n sense gate

* TAIL BIAS
Xrt vbp tbias vss rppd w=0.5u l=19u b=0         ; about 10 kohm
Xct tbias vdd cap_cmim w=40u l=40u              ; about 2.4 pF, holds vsg against a supply tone

* REFERENCE PAIR
Xtr1 tail_r tbias vdd vdd sg13_lv_pmos w=21u l=0.5u ng=4 as=5.565p ad=3.99p ps=33.62u pd=22.52u    ; 2.1 vbp devices each, eight a pair for 1.77 mA at typical: the output is capacitive at 900 MHz, so gain follows gm
Xtr2 tail_r tbias vdd vdd sg13_lv_pmos w=21u l=0.5u ng=4 as=5.565p ad=3.99p ps=33.62u pd=22.52u
Xtr3 tail_r tbias vdd vdd sg13_lv_pmos w=21u l=0.5u ng=4 as=5.565p ad=3.99p ps=33.62u pd=22.52u
Xtr4 tail_r tbias vdd vdd sg13_lv_pmos w=21u l=0.5u ng=4 as=5.565p ad=3.99p ps=33.62u pd=22.52u
Xtr5 tail_r tbias vdd vdd sg13_lv_pmos w=21u l=0.5u ng=4 as=5.565p ad=3.99p ps=33.62u pd=22.52u
Xtr6 tail_r tbias vdd vdd sg13_lv_pmos w=21u l=0.5u ng=4 as=5.565p ad=3.99p ps=33.62u pd=22.52u
Xtr7 tail_r tbias vdd vdd sg13_lv_pmos w=21u l=0.5u ng=4 as=5.565p ad=3.99p ps=33.62u pd=22.52u
Xtr8 tail_r tbias vdd vdd sg13_lv_pmos w=21u l=0.5u ng=4 as=5.565p ad=3.99p ps=33.62u pd=22.52u    ; the eighth unit gave 0.3 dB of passband at slow_cold
Xr1 out_n inr_p tail_r vdd sg13_lv_pmos w=150u l=0.13u ng=50 as=29.4p ad=28.5p ps=175.6u pd=169u  ; short L for bandwidth, bulk at vdd lifts the source for drain headroom
Xr2 out_p inr_n tail_r vdd sg13_lv_pmos w=150u l=0.13u ng=50 as=29.4p ad=28.5p ps=175.6u pd=169u

* NOTCH PAIR
Xtn1 tail_n tbias vdd vdd sg13_lv_pmos w=21u l=0.5u ng=4 as=5.565p ad=3.99p ps=33.62u pd=22.52u
Xtn2 tail_n tbias vdd vdd sg13_lv_pmos w=21u l=0.5u ng=4 as=5.565p ad=3.99p ps=33.62u pd=22.52u
Xtn3 tail_n tbias vdd vdd sg13_lv_pmos w=21u l=0.5u ng=4 as=5.565p ad=3.99p ps=33.62u pd=22.52u
Xtn4 tail_n tbias vdd vdd sg13_lv_pmos w=21u l=0.5u ng=4 as=5.565p ad=3.99p ps=33.62u pd=22.52u
Xtn5 tail_n tbias vdd vdd sg13_lv_pmos w=21u l=0.5u ng=4 as=5.565p ad=3.99p ps=33.62u pd=22.52u
Xtn6 tail_n tbias vdd vdd sg13_lv_pmos w=21u l=0.5u ng=4 as=5.565p ad=3.99p ps=33.62u pd=22.52u
Xtn7 tail_n tbias vdd vdd sg13_lv_pmos w=21u l=0.5u ng=4 as=5.565p ad=3.99p ps=33.62u pd=22.52u
Xtn8 tail_n tbias vdd vdd sg13_lv_pmos w=21u l=0.5u ng=4 as=5.565p ad=3.99p ps=33.62u pd=22.52u
Xn1 out_p inn_p tail_n vdd sg13_lv_pmos w=150u l=0.13u ng=50 as=29.4p ad=28.5p ps=175.6u pd=169u
Xn2 out_n inn_n tail_n vdd sg13_lv_pmos w=150u l=0.13u ng=50 as=29.4p ad=28.5p ps=175.6u pd=169u

* LOADS
Xl1 out_p gate vss vss sg13_lv_nmos w=42u l=0.25u ng=14 as=8.88p ad=7.98p ps=53.92u pd=47.32u  ; short and narrow, so little drain capacitance on the output
Xl2 out_n gate vss vss sg13_lv_nmos w=42u l=0.25u ng=14 as=8.88p ad=7.98p ps=53.92u pd=47.32u

* NO DIFFERENTIAL LOAD
* The LNA's 5 kohm and the devices' own output conductance load the outputs. A 5.3 kohm gain resistor
* here cost 0.5 dB at 900 MHz (dda_bias at typical) for bandwidth that the channel does not need.

* COMMON-MODE SENSE
* The pull-up lifts the load gates above the output common mode, so the outputs sit
* low enough to leave the 0 V input pairs in saturation.
Xs1 out_p sense vss rppd w=0.5u l=16u b=0      ; about 8 kohm, light against the LNA's 5 kohm
Xs2 out_n sense vss rppd w=0.5u l=16u b=0
Xup vdd sense vss rppd w=0.5u l=16u b=0       ; about 8 kohm, holds the outputs near 0.32 V with the larger tails
.ends dda_core
