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
* 32 um gives about 28 ohm, small beside the load and cheap in LO charge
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
* 250 um square (94 pF) keeps |H(900)| 15 dB under the centre at code 31 and fast_hot. The
* heavier trim load widens the tank, and 240 um left code 31 at 14.98 dB there.
Xcp0 mp0 vss cap_cmim w=250u l=250u
Xcp1 mp1 vss cap_cmim w=250u l=250u
Xcp2 mp2 vss cap_cmim w=250u l=250u
Xcp3 mp3 vss cap_cmim w=250u l=250u
Xcn0 mn0 vss cap_cmim w=250u l=250u
Xcn1 mn1 vss cap_cmim w=250u l=250u
Xcn2 mn2 vss cap_cmim w=250u l=250u
Xcn3 mn3 vss cap_cmim w=250u l=250u

* TRIM LOADS
* The tank and gm2n leave about 21 LSB of conductance on nout (LSB 1/3.5 kohm) and, with the
* phase trim below, 13 LSB of capacitive susceptance that no code moves. With the 26 LSB base leg,
* code 0 sits near 49 LSB, which sets the span near 1.60 and the first step near 1.9%. A 24 LSB
* leg left the first step at 2.02% at fast_hot, because six gm2n units load nout less than eight.
Xtp nout_p vss vdd trim0 trim1 trim2 trim3 trim4 trim_load
Xtn nout_n vss vdd trim0 trim1 trim2 trim3 trim4 trim_load

* NOTCH PHASE TRIM
* gm2n's output conductance seen through the tank, and the tank's loss, make nout more conductive
* than the replica node, so with no capacitor V_n leads V_r by about 3 degrees at code 16.
Xcnp nout_p vss cap_cmim w=8.1u l=8.1u ; 100 fF, about 2 LSB at 850 MHz
Xcnn nout_n vss cap_cmim w=8.1u l=8.1u

* REPLICA LOAD
* One closed pair and three open pairs of the tank switches, the trim legs held at code 16.
* The open dummies are 2 um, a sixteenth of a tank switch. In the tank the switch capacitance is
* recharged from one path's voltage to the next at every edge, which loads the node less than
* the same capacitance held static, and full-size dummies left V_r lagging by 5 to 9 degrees.
Xrcp rin_p vdd rmp vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
Xrdp rmp vdd rout_p vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
Xrip0 rin_p vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrop0 vss vss rout_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrip1 rin_p vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrop1 vss vss rout_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrip2 rin_p vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrop2 vss vss rout_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrcn rin_n vdd rmn vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
Xrdn rmn vdd rout_n vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
Xrin0 rin_n vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xron0 vss vss rout_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrin1 rin_n vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xron1 vss vss rout_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrin2 rin_n vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xron2 vss vss rout_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrtp rout_p vss vdd vss vss vss vss vdd trim_load
Xrtn rout_n vss vdd vss vss vss vss vdd trim_load
.ends notch_core

* Binary legs over triode NMOS beside a base leg. Each leg is one rppd as wide as its weight in
* 1 um units, since the kit's width offset is 6 nm and the weights hold to 0.6%.
.subckt trim_load out vss on b0 b1 b2 b3 b4
Xmb sb on vss vss sg13_lv_nmos w=62.4u l=0.13u ng=26 as=12.58p ad=11.86p ps=77.68u pd=72.28u ; 2.4 um per LSB, as in the bits
Xrb out sb vss rppd w=26u l=13.3u ; 26 LSB
Xm0 s0 b0 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; 0.29 kohm, a twelfth of the LSB resistor
Xr0 out s0 vss rppd w=1u l=13.3u ; LSB, 3.5 kohm
Xm1 s1 b1 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
Xr1 out s1 vss rppd w=2u l=13.3u
Xm2 s2 b2 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=4 as=2.544p ad=1.824p ps=16.52u pd=11.12u
Xr2 out s2 vss rppd w=4u l=13.3u
Xm3 s3 b3 vss vss sg13_lv_nmos w=19.2u l=0.13u ng=8 as=4.368p ad=3.648p ps=27.64u pd=22.24u
Xr3 out s3 vss rppd w=8u l=13.3u
Xm4 s4 b4 vss vss sg13_lv_nmos w=38.4u l=0.13u ng=16 as=8.016p ad=7.296p ps=49.88u pd=44.48u
Xr4 out s4 vss rppd w=16u l=13.3u
.ends trim_load
