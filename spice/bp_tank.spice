* Shunt 4-path tank at 900 MHz, differential
.subckt bp_tank vss vlo in_p in_n lo0 lo1 lo2 lo3 params: cpath_w=163u cpath_l=163u fingers=12

* LO COUPLING AND GATE BIAS
* Each phase drives p path i and n path i+2. The gate rests at vlo (0.2 vdd), the mean of a
* 25% pulse, so it swings from about 0 V to about vdd.
Xcg0 lo0 g0 cap_cmim w=36u l=36u ; 1.9 pF, 8x the switch gate so the swing loses about 10%
Xcg1 lo1 g1 cap_cmim w=36u l=36u
Xcg2 lo2 g2 cap_cmim w=36u l=36u
Xcg3 lo3 g3 cap_cmim w=36u l=36u
Xrb0 g0 vlo vss rppd w=0.5u l=5.6u ; about 3 kohm, bias settles in 7 ns and droops 4% in a pulse
Xrb1 g1 vlo vss rppd w=0.5u l=5.6u
Xrb2 g2 vlo vss rppd w=0.5u l=5.6u
Xrb3 g3 vlo vss rppd w=0.5u l=5.6u

* SWITCHES
* Twelve 8 um fingers (the default) give about 9 ohm at typical, a fifth of the 40 ohm seen by
* tank A. Tank B takes fingers=4, since the junctions of wide switches load its 250 ohm node.
* The finger count must be even for the junction areas below.
Xsp0 in_p g0 cp0 vss sg13_lv_nmos w={fingers*8u} l=0.13u ng={fingers} as={8u*(0.68u+(fingers-2)*0.19u)} ad={fingers*8u*0.19u} ps={2*(8u*(fingers/2+1)+0.68u+(fingers-2)*0.19u)} pd={fingers*8.38u}
Xsp1 in_p g1 cp1 vss sg13_lv_nmos w={fingers*8u} l=0.13u ng={fingers} as={8u*(0.68u+(fingers-2)*0.19u)} ad={fingers*8u*0.19u} ps={2*(8u*(fingers/2+1)+0.68u+(fingers-2)*0.19u)} pd={fingers*8.38u}
Xsp2 in_p g2 cp2 vss sg13_lv_nmos w={fingers*8u} l=0.13u ng={fingers} as={8u*(0.68u+(fingers-2)*0.19u)} ad={fingers*8u*0.19u} ps={2*(8u*(fingers/2+1)+0.68u+(fingers-2)*0.19u)} pd={fingers*8.38u}
Xsp3 in_p g3 cp3 vss sg13_lv_nmos w={fingers*8u} l=0.13u ng={fingers} as={8u*(0.68u+(fingers-2)*0.19u)} ad={fingers*8u*0.19u} ps={2*(8u*(fingers/2+1)+0.68u+(fingers-2)*0.19u)} pd={fingers*8.38u}
Xsn0 in_n g2 cn0 vss sg13_lv_nmos w={fingers*8u} l=0.13u ng={fingers} as={8u*(0.68u+(fingers-2)*0.19u)} ad={fingers*8u*0.19u} ps={2*(8u*(fingers/2+1)+0.68u+(fingers-2)*0.19u)} pd={fingers*8.38u}
Xsn1 in_n g3 cn1 vss sg13_lv_nmos w={fingers*8u} l=0.13u ng={fingers} as={8u*(0.68u+(fingers-2)*0.19u)} ad={fingers*8u*0.19u} ps={2*(8u*(fingers/2+1)+0.68u+(fingers-2)*0.19u)} pd={fingers*8.38u}
Xsn2 in_n g0 cn2 vss sg13_lv_nmos w={fingers*8u} l=0.13u ng={fingers} as={8u*(0.68u+(fingers-2)*0.19u)} ad={fingers*8u*0.19u} ps={2*(8u*(fingers/2+1)+0.68u+(fingers-2)*0.19u)} pd={fingers*8.38u}
Xsn3 in_n g1 cn3 vss sg13_lv_nmos w={fingers*8u} l=0.13u ng={fingers} as={8u*(0.68u+(fingers-2)*0.19u)} ad={fingers*8u*0.19u} ps={2*(8u*(fingers/2+1)+0.68u+(fingers-2)*0.19u)} pd={fingers*8.38u}

* PATH CAPACITORS
* The default (40 pF) sets tank A's 6.4 ns time constant with 40 ohm per side. Tank B at about
* 250 ohm per side takes cpath_w=cpath_l=65u (6.3 pF).
Xcp0 cp0 vss cap_cmim w={cpath_w} l={cpath_l}
Xcp1 cp1 vss cap_cmim w={cpath_w} l={cpath_l}
Xcp2 cp2 vss cap_cmim w={cpath_w} l={cpath_l}
Xcp3 cp3 vss cap_cmim w={cpath_w} l={cpath_l}
Xcn0 cn0 vss cap_cmim w={cpath_w} l={cpath_l}
Xcn1 cn1 vss cap_cmim w={cpath_w} l={cpath_l}
Xcn2 cn2 vss cap_cmim w={cpath_w} l={cpath_l}
Xcn3 cn3 vss cap_cmim w={cpath_w} l={cpath_l}
.ends bp_tank
