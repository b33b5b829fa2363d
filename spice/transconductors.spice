.subckt gm1_header vdd vss vbp vdd_h

* HEADER BIAS
* The header and its diode run at a sixteenth of the vbp current density, so that the header's triode
* resistance at ss and 1.08 V is low: the inverters leave it 40 mV at slow_cold (54 mV at a quarter of
* the density), and 0.17 V at typical, 33 mV over its saturation voltage. The 50 MHz rejection at the
* slow corners comes from the supply capacitor, not from the header's output resistance.
Xcp nd vbp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u        ; half a vbp unit, 50 uA
Xnd nd nd vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  ; long L for matching in the local mirror
Xnc pd nd vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
Xpd pd pd vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16 as=21.2p ad=15.2p ps=128.48u pd=86.08u   ; the header is 115 times this diode

* HEADER
* The gate follows vdd through the diode, and the RC to vdd keeps a supply tone off vsg.
Xrg pd gate vss rppd w=1u l=3.8u b=0                     ; about 1 kohm against some 40 pF of gates (estimate); with 5 kohm the start-up bench did not settle in 1.2 us at slow_cold
Xcg gate vdd cap_cmim w=40u l=40u  ; about 2.4 pF beside the header's own gate capacitance to vdd
Xh vdd_h gate vdd vdd sg13_lv_pmos w=9200u l=0.5u ng=1840 as=1754p ad=1748p ps=9948u pd=9899.2u  ; 5.75 mA, 575 uA for each pair of units; four times the first width lifts gm1 0.44 dB at slow_cold
Xch vdd_h vss cap_cmim w=30u l=30u                        ; differential ground at RF
Xdecap vdd_h vss supply_decap                            ; the header is in triode at ss and 1.08 V, so this carries the 50 MHz rejection

.ends gm1_header

.subckt gm1 vdd vss vbp in_p in_n out_p out_n

* HEADER
Xheader vdd vss vbp vdd_h gm1_header

* P SIDE
Xci_p in_p gin_p cap_cmim w=105u l=105u  ; 16.5 pF, large beside the gates and Miller capacitance of ten units
Xri_p in_p vss vss rppd w=0.5u l=19u b=0  ; 10 kohm holds the port at 0 V DC, light beside the source
Xup1 vdd_h vss gin_p gout_p gm_unit
Xup2 vdd_h vss gin_p gout_p gm_unit
Xup3 vdd_h vss gin_p gout_p gm_unit
Xup4 vdd_h vss gin_p gout_p gm_unit
Xup5 vdd_h vss gin_p gout_p gm_unit
Xup6 vdd_h vss gin_p gout_p gm_unit
Xup7 vdd_h vss gin_p gout_p gm_unit
Xup8 vdd_h vss gin_p gout_p gm_unit
Xup9 vdd_h vss gin_p gout_p gm_unit
Xup10 vdd_h vss gin_p gout_p gm_unit
Xco_p gout_p out_p cap_cmim w=73u l=73u  ; 8 pF, a few ohm at 900 MHz against the 250 ohm tank
Xro_p out_p vss vss rppd w=0.5u l=19u b=0  ; 10 kohm holds the port at 0 V DC, light beside the load

* N SIDE
Xci_n in_n gin_n cap_cmim w=105u l=105u
Xri_n in_n vss vss rppd w=0.5u l=19u b=0
Xun1 vdd_h vss gin_n gout_n gm_unit
Xun2 vdd_h vss gin_n gout_n gm_unit
Xun3 vdd_h vss gin_n gout_n gm_unit
Xun4 vdd_h vss gin_n gout_n gm_unit
Xun5 vdd_h vss gin_n gout_n gm_unit
Xun6 vdd_h vss gin_n gout_n gm_unit
Xun7 vdd_h vss gin_n gout_n gm_unit
Xun8 vdd_h vss gin_n gout_n gm_unit
Xun9 vdd_h vss gin_n gout_n gm_unit
Xun10 vdd_h vss gin_n gout_n gm_unit
Xco_n gout_n out_n cap_cmim w=73u l=73u
Xro_n out_n vss vss rppd w=0.5u l=19u b=0

.ends gm1

.subckt gm2r_header vdd vss vbp vdd_h

* HEADER BIAS
* The header and its diode run at a sixteenth of the vbp current density, as in gm1: the inverters leave
* the header 47 mV at slow_cold (61 mV at a quarter of the density), in triode, and 0.2 V at typical.
Xcp nd vbp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u        ; half a vbp unit, 50 uA
Xnd nd nd vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
Xnc pd nd vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
Xpd pd pd vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16 as=21.2p ad=15.2p ps=128.48u pd=86.08u   ; the header is 13.4 times this diode

* HEADER
* The gate follows vdd through the diode, and the RC to vdd keeps a supply tone off vsg.
Xrg pd gate vss rppd w=1u l=3.8u b=0                     ; about 1 kohm against the header's gates
Xcg gate vdd cap_cmim w=40u l=40u
Xh vdd_h gate vdd vdd sg13_lv_pmos w=1070u l=0.5u ng=214 as=209.3p ad=203.3p ps=1193.72u pd=1151.32u  ; 0.67 mA, the density of the 12-finger units kept for 32 fingers
Xch vdd_h vss cap_cmim w=30u l=30u                        ; differential ground at RF
Xdecap vdd_h vss supply_decap fingers=1338               ; 0.35 nF, a third of the first 1 nF as the header; with 1 nF the supply took 1.2 us to charge

.ends gm2r_header

.subckt gm2r vdd vss vbp in_p in_n out_p out_n

* HEADER
Xheader vdd vss vbp vdd_h gm2r_header

* P SIDE
Xci_p in_p gin_p cap_cmim w=43u l=43u  ; 2.8 pF, the first 2.1 pF for each 12 fingers
Xri_p in_p vss vss rppd w=0.5u l=19u b=0
Xup1 vdd_h vss gin_p gout_p gm_unit fingers=8  ; 16 fingers a side, a third of the first four units, since the amplifier's input loads rout
Xup2 vdd_h vss gin_p gout_p gm_unit fingers=8
Xco_p gout_p out_p cap_cmim w=31u l=31u  ; 1.44 pF, the first 5 pF at 3.5 times the load impedance
Xro_p out_p vss vss rppd w=0.5u l=68u b=0  ; 35 kohm, light beside the 3.5 times higher load

* N SIDE
Xci_n in_n gin_n cap_cmim w=43u l=43u
Xri_n in_n vss vss rppd w=0.5u l=19u b=0
Xun1 vdd_h vss gin_n gout_n gm_unit fingers=8
Xun2 vdd_h vss gin_n gout_n gm_unit fingers=8
Xco_n gout_n out_n cap_cmim w=31u l=31u
Xro_n out_n vss vss rppd w=0.5u l=68u b=0

.ends gm2r

.subckt gm2n_header vdd vss vbp vdd_h

* HEADER BIAS
* The header and its diode run at a sixteenth of the vbp current density, as in gm1: the inverters leave
* the header 47 mV at slow_cold (61 mV at a quarter of the density), in triode, and 0.2 V at typical.
Xcp nd vbp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u        ; half a vbp unit, 50 uA
Xnd nd nd vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
Xnc pd nd vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
Xpd pd pd vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16 as=21.2p ad=15.2p ps=128.48u pd=86.08u   ; the header is 16.6 times this diode

* HEADER
* The gate follows vdd through the diode, and the RC to vdd keeps a supply tone off vsg.
Xrg pd gate vss rppd w=1u l=3.8u b=0                     ; about 1 kohm against the header's gates
Xcg gate vdd cap_cmim w=40u l=40u
Xh vdd_h gate vdd vdd sg13_lv_pmos w=1330u l=0.5u ng=266 as=258.7p ad=252.7p ps=1473.48u pd=1431.08u  ; 0.83 mA, the density of the 12-finger units kept for 40 fingers
Xch vdd_h vss cap_cmim w=30u l=30u                        ; differential ground at RF
Xdecap vdd_h vss supply_decap fingers=1108               ; 0.29 nF, in proportion to the header as in gm2r

.ends gm2n_header

.subckt gm2n vdd vss vbp in_p in_n out_p out_n

* HEADER
Xheader vdd vss vbp vdd_h gm2n_header

* P SIDE
Xci_p in_p gin_p cap_cmim w=67u l=67u  ; 6.7 pF, about 4 pF for each 12 fingers, since 2 pF left the gate divider lossy
Xri_p in_p vss vss rppd w=0.5u l=19u b=0
Xup1 vdd_h vss gin_p gout_p gm_unit fingers=10  ; 20 fingers a side, the first six units scaled by 3.6 with the tank impedance
Xup2 vdd_h vss gin_p gout_p gm_unit fingers=10
Xco_p gout_p out_p cap_cmim w=39u l=39u  ; 2.3 pF, the first 8 pF at 3.5 times the tank impedance
Xro_p out_p vss vss rppd w=0.5u l=68u b=0  ; 35 kohm, light beside the 3.5 times higher load

* N SIDE
Xci_n in_n gin_n cap_cmim w=67u l=67u
Xri_n in_n vss vss rppd w=0.5u l=19u b=0
Xun1 vdd_h vss gin_n gout_n gm_unit fingers=10
Xun2 vdd_h vss gin_n gout_n gm_unit fingers=10
Xco_n gout_n out_n cap_cmim w=39u l=39u
Xro_n out_n vss vss rppd w=0.5u l=68u b=0

.ends gm2n

* About 1 nF of NMOS gate capacitance on a group's supply. The header cannot stay saturated at ss
* and 1.08 V, and there its triode resistance against this capacitor divides a 50 MHz supply tone
* down by about 16 dB. L = 2 um keeps the channel's series resistance far below the 3 ohm of the
* capacitance at 50 MHz. It sits on vdd_h only, never on vdd, where its gate leakage would double.
* fingers must be even. gm2n and gm2r take it in proportion to their header, so that their supply
* charges in the same time after power-up and the header's triode resistance against it stays.
.subckt supply_decap vdd_h vss fingers=4000
Xc vss vdd_h vss vss sg13_lv_nmos w={10u*fingers} l=2u ng={fingers} as={10u*(0.68u+(fingers/2-1)*0.38u)} ad={10u*fingers/2*0.38u} ps={4*10.34u+(fingers/2-1)*20.76u} pd={fingers/2*20.76u}   ; 1.04 nF at 13 fF/um2 with 4000 fingers
.ends supply_decap
