* Series 4-path notch tank at 850 MHz with its trimmed load, and the reference branch's replica load
.subckt notch_core vdd vss vlo lo0 lo1 lo2 lo3 trim0 trim1 trim2 trim3 trim4
+ nin_p nin_n nout_p nout_n rin_p rin_n rout_p rout_n

* LO COUPLING AND GATE BIAS
* Gates rest at vlo (0.2 vdd), the mean of a 25% pulse, so they swing from about 0 V to vdd.
Xcg0 lo0 g0 cap_cmim w=36u l=36u ; 1.9 pF, 6x the four gates of a phase
Xcg1 lo1 g1 cap_cmim w=36u l=36u
Xcg2 lo2 g2 cap_cmim w=36u l=36u
Xcg3 lo3 g3 cap_cmim w=36u l=36u
Xrb0 g0 vlo vss rppd w=0.5u l=5.6u ; about 3 kohm, settles in 7 ns
Xrb1 g1 vlo vss rppd w=0.5u l=5.6u
Xrb2 g2 vlo vss rppd w=0.5u l=5.6u
Xrb3 g3 vlo vss rppd w=0.5u l=5.6u

* TANK SWITCHES
* 32 um gives about 28 ohm, small beside the 190 ohm load and cheap in LO charge
Xip0 nin_p g0 mp0 vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
Xop0 mp0 g0 nout_p vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
Xip1 nin_p g1 mp1 vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
Xop1 mp1 g1 nout_p vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
Xip2 nin_p g2 mp2 vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
Xop2 mp2 g2 nout_p vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
Xip3 nin_p g3 mp3 vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
Xop3 mp3 g3 nout_p vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
Xin0 nin_n g2 mn0 vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
Xon0 mn0 g2 nout_n vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
Xin1 nin_n g3 mn1 vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
Xon1 mn1 g3 nout_n vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
Xin2 nin_n g0 mn2 vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
Xon2 mn2 g0 nout_n vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
Xin3 nin_n g1 mn3 vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
Xon3 mn3 g1 nout_n vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* PATH CAPACITORS
* 170 um square (43 pF) keeps |H(900)| 15 dB under the centre at code 31 and fast_hot
Xcp0 mp0 vss cap_cmim w=170u l=170u
Xcp1 mp1 vss cap_cmim w=170u l=170u
Xcp2 mp2 vss cap_cmim w=170u l=170u
Xcp3 mp3 vss cap_cmim w=170u l=170u
Xcn0 mn0 vss cap_cmim w=170u l=170u
Xcn1 mn1 vss cap_cmim w=170u l=170u
Xcn2 mn2 vss cap_cmim w=170u l=170u
Xcn3 mn3 vss cap_cmim w=170u l=170u

* TRIM LOADS
* The base leg is 33 units against 31 for the bits. The tank's switch capacitance and the driver
* add about 2.6 mS at nout that no code moves, so this puts the first step of k near 1.8%.
Xtp nout_p vss vdd trim0 trim1 trim2 trim3 trim4 trim_load
Xtn nout_n vss vdd trim0 trim1 trim2 trim3 trim4 trim_load

* REPLICA LOAD
* One closed pair and three open pairs of the tank switches, the trim legs held at code 16.
* The open dummies are 6 um, a fifth of a tank switch. In the tank the switch capacitance is
* recharged from one path's voltage to the next at every edge, which loads the node less than
* the same capacitance held static, and full-size dummies left V_r lagging by 5 to 9 degrees.
Xrcp rin_p vdd rmp vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
Xrdp rmp vdd rout_p vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
Xrip0 rin_p vss vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xrop0 vss vss rout_p vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xrip1 rin_p vss vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xrop1 vss vss rout_p vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xrip2 rin_p vss vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xrop2 vss vss rout_p vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xrcn rin_n vdd rmn vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
Xrdn rmn vdd rout_n vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
Xrin0 rin_n vss vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xron0 vss vss rout_n vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xrin1 rin_n vss vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xron1 vss vss rout_n vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xrin2 rin_n vss vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xron2 vss vss rout_n vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xrtp rout_p vss vdd vss vss vss vss vdd trim_load
Xrtn rout_n vss vdd vss vss vss vss vdd trim_load
* 23 more units on each side scale the reference down by the tank's centre loss, so k is
* near 1 at code 16. Code up adds conductance, so k falls as the code rises.
Xrap rap vdd vss vss sg13_lv_nmos w=23u l=0.13u ng=23 as=4.52p ad=4.52p ps=33.04u pd=33.04u
Xrrp0 rout_p rap vss rppd w=0.5u l=16u
Xrrp1 rout_p rap vss rppd w=0.5u l=16u
Xrrp2 rout_p rap vss rppd w=0.5u l=16u
Xrrp3 rout_p rap vss rppd w=0.5u l=16u
Xrrp4 rout_p rap vss rppd w=0.5u l=16u
Xrrp5 rout_p rap vss rppd w=0.5u l=16u
Xrrp6 rout_p rap vss rppd w=0.5u l=16u
Xrrp7 rout_p rap vss rppd w=0.5u l=16u
Xrrp8 rout_p rap vss rppd w=0.5u l=16u
Xrrp9 rout_p rap vss rppd w=0.5u l=16u
Xrrp10 rout_p rap vss rppd w=0.5u l=16u
Xrrp11 rout_p rap vss rppd w=0.5u l=16u
Xrrp12 rout_p rap vss rppd w=0.5u l=16u
Xrrp13 rout_p rap vss rppd w=0.5u l=16u
Xrrp14 rout_p rap vss rppd w=0.5u l=16u
Xrrp15 rout_p rap vss rppd w=0.5u l=16u
Xrrp16 rout_p rap vss rppd w=0.5u l=16u
Xrrp17 rout_p rap vss rppd w=0.5u l=16u
Xrrp18 rout_p rap vss rppd w=0.5u l=16u
Xrrp19 rout_p rap vss rppd w=0.5u l=16u
Xrrp20 rout_p rap vss rppd w=0.5u l=16u
Xrrp21 rout_p rap vss rppd w=0.5u l=16u
Xrrp22 rout_p rap vss rppd w=0.5u l=16u
Xran ran vdd vss vss sg13_lv_nmos w=23u l=0.13u ng=23 as=4.52p ad=4.52p ps=33.04u pd=33.04u
Xrrn0 rout_n ran vss rppd w=0.5u l=16u
Xrrn1 rout_n ran vss rppd w=0.5u l=16u
Xrrn2 rout_n ran vss rppd w=0.5u l=16u
Xrrn3 rout_n ran vss rppd w=0.5u l=16u
Xrrn4 rout_n ran vss rppd w=0.5u l=16u
Xrrn5 rout_n ran vss rppd w=0.5u l=16u
Xrrn6 rout_n ran vss rppd w=0.5u l=16u
Xrrn7 rout_n ran vss rppd w=0.5u l=16u
Xrrn8 rout_n ran vss rppd w=0.5u l=16u
Xrrn9 rout_n ran vss rppd w=0.5u l=16u
Xrrn10 rout_n ran vss rppd w=0.5u l=16u
Xrrn11 rout_n ran vss rppd w=0.5u l=16u
Xrrn12 rout_n ran vss rppd w=0.5u l=16u
Xrrn13 rout_n ran vss rppd w=0.5u l=16u
Xrrn14 rout_n ran vss rppd w=0.5u l=16u
Xrrn15 rout_n ran vss rppd w=0.5u l=16u
Xrrn16 rout_n ran vss rppd w=0.5u l=16u
Xrrn17 rout_n ran vss rppd w=0.5u l=16u
Xrrn18 rout_n ran vss rppd w=0.5u l=16u
Xrrn19 rout_n ran vss rppd w=0.5u l=16u
Xrrn20 rout_n ran vss rppd w=0.5u l=16u
Xrrn21 rout_n ran vss rppd w=0.5u l=16u
Xrrn22 rout_n ran vss rppd w=0.5u l=16u
.ends notch_core

* Binary legs of unit resistors over triode NMOS, beside a base leg of 33 units
.subckt trim_load out vss on b0 b1 b2 b3 b4
Xmb sb on vss vss sg13_lv_nmos w=33u l=0.13u ng=33 as=6.42p ad=6.42p ps=46.84u pd=46.84u
Xrb0 out sb vss rppd w=2u l=16u ; four units wide
Xrb1 out sb vss rppd w=2u l=16u
Xrb2 out sb vss rppd w=2u l=16u
Xrb3 out sb vss rppd w=2u l=16u
Xrb4 out sb vss rppd w=2u l=16u
Xrb5 out sb vss rppd w=2u l=16u
Xrb6 out sb vss rppd w=2u l=16u
Xrb7 out sb vss rppd w=2u l=16u
Xrb8 out sb vss rppd w=0.5u l=16u
Xm0 s0 b0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.7 kohm, a twelfth of the unit resistor
Xr0_0 out s0 vss rppd w=0.5u l=16u ; unit, 8.4 kohm
Xm1 s1 b1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
Xr1_0 out s1 vss rppd w=0.5u l=16u
Xr1_1 out s1 vss rppd w=0.5u l=16u
Xm2 s2 b2 vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
Xr2_0 out s2 vss rppd w=0.5u l=16u
Xr2_1 out s2 vss rppd w=0.5u l=16u
Xr2_2 out s2 vss rppd w=0.5u l=16u
Xr2_3 out s2 vss rppd w=0.5u l=16u
Xm3 s3 b3 vss vss sg13_lv_nmos w=8u l=0.13u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
Xr3_0 out s3 vss rppd w=0.5u l=16u
Xr3_1 out s3 vss rppd w=0.5u l=16u
Xr3_2 out s3 vss rppd w=0.5u l=16u
Xr3_3 out s3 vss rppd w=0.5u l=16u
Xr3_4 out s3 vss rppd w=0.5u l=16u
Xr3_5 out s3 vss rppd w=0.5u l=16u
Xr3_6 out s3 vss rppd w=0.5u l=16u
Xr3_7 out s3 vss rppd w=0.5u l=16u
Xm4 s4 b4 vss vss sg13_lv_nmos w=16u l=0.13u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
Xr4_0 out s4 vss rppd w=0.5u l=16u
Xr4_1 out s4 vss rppd w=0.5u l=16u
Xr4_2 out s4 vss rppd w=0.5u l=16u
Xr4_3 out s4 vss rppd w=0.5u l=16u
Xr4_4 out s4 vss rppd w=0.5u l=16u
Xr4_5 out s4 vss rppd w=0.5u l=16u
Xr4_6 out s4 vss rppd w=0.5u l=16u
Xr4_7 out s4 vss rppd w=0.5u l=16u
Xr4_8 out s4 vss rppd w=0.5u l=16u
Xr4_9 out s4 vss rppd w=0.5u l=16u
Xr4_10 out s4 vss rppd w=0.5u l=16u
Xr4_11 out s4 vss rppd w=0.5u l=16u
Xr4_12 out s4 vss rppd w=0.5u l=16u
Xr4_13 out s4 vss rppd w=0.5u l=16u
Xr4_14 out s4 vss rppd w=0.5u l=16u
Xr4_15 out s4 vss rppd w=0.5u l=16u
.ends trim_load
