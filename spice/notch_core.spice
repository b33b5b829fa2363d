* Series 4-path notch tank at 850 MHz with its trimmed load, and the reference branch's replica load
.subckt notch_core vdd vss vlo lo0 lo1 lo2 lo3 trim0 trim1 trim2 trim3 trim4
+ nin_p nin_n nout_p nout_n rin_p rin_n rout_p rout_n

* LO COUPLING AND GATE BIAS
* Gates rest at vlo (0.2 vdd), the mean of a 25% pulse, so they swing from about 0 V to vdd.
Xcg0 lo0 g0 cap_cmim w=19u l=19u ; 0.54 pF, 6x the four gates of a phase, which shrank with the switches
Xcg1 lo1 g1 cap_cmim w=19u l=19u
Xcg2 lo2 g2 cap_cmim w=19u l=19u
Xcg3 lo3 g3 cap_cmim w=19u l=19u
Xrb0 g0 vlo vss rppd w=0.5u l=19.6u ; about 10 kohm, so the gate RC stays near the first 6 ns
Xrb1 g1 vlo vss rppd w=0.5u l=19.6u
Xrb2 g2 vlo vss rppd w=0.5u l=19.6u
Xrb3 g3 vlo vss rppd w=0.5u l=19.6u

* TANK SWITCHES
Xip0 nin_p g0 mp0 vss sg13_lv_nmos w=9.2u l=0.13u ng=2 as=3.128p ad=1.748p ps=19.76u pd=9.96u ; about 100 ohm, a 3.5th of the first switch with the impedance
Xop0 mp0 g0 nout_p vss sg13_lv_nmos w=9.2u l=0.13u ng=2 as=3.128p ad=1.748p ps=19.76u pd=9.96u
Xip1 nin_p g1 mp1 vss sg13_lv_nmos w=9.2u l=0.13u ng=2 as=3.128p ad=1.748p ps=19.76u pd=9.96u
Xop1 mp1 g1 nout_p vss sg13_lv_nmos w=9.2u l=0.13u ng=2 as=3.128p ad=1.748p ps=19.76u pd=9.96u
Xip2 nin_p g2 mp2 vss sg13_lv_nmos w=9.2u l=0.13u ng=2 as=3.128p ad=1.748p ps=19.76u pd=9.96u
Xop2 mp2 g2 nout_p vss sg13_lv_nmos w=9.2u l=0.13u ng=2 as=3.128p ad=1.748p ps=19.76u pd=9.96u
Xip3 nin_p g3 mp3 vss sg13_lv_nmos w=9.2u l=0.13u ng=2 as=3.128p ad=1.748p ps=19.76u pd=9.96u
Xop3 mp3 g3 nout_p vss sg13_lv_nmos w=9.2u l=0.13u ng=2 as=3.128p ad=1.748p ps=19.76u pd=9.96u
Xin0 nin_n g2 mn0 vss sg13_lv_nmos w=9.2u l=0.13u ng=2 as=3.128p ad=1.748p ps=19.76u pd=9.96u
Xon0 mn0 g2 nout_n vss sg13_lv_nmos w=9.2u l=0.13u ng=2 as=3.128p ad=1.748p ps=19.76u pd=9.96u
Xin1 nin_n g3 mn1 vss sg13_lv_nmos w=9.2u l=0.13u ng=2 as=3.128p ad=1.748p ps=19.76u pd=9.96u
Xon1 mn1 g3 nout_n vss sg13_lv_nmos w=9.2u l=0.13u ng=2 as=3.128p ad=1.748p ps=19.76u pd=9.96u
Xin2 nin_n g0 mn2 vss sg13_lv_nmos w=9.2u l=0.13u ng=2 as=3.128p ad=1.748p ps=19.76u pd=9.96u
Xon2 mn2 g0 nout_n vss sg13_lv_nmos w=9.2u l=0.13u ng=2 as=3.128p ad=1.748p ps=19.76u pd=9.96u
Xin3 nin_n g1 mn3 vss sg13_lv_nmos w=9.2u l=0.13u ng=2 as=3.128p ad=1.748p ps=19.76u pd=9.96u
Xon3 mn3 g1 nout_n vss sg13_lv_nmos w=9.2u l=0.13u ng=2 as=3.128p ad=1.748p ps=19.76u pd=9.96u

* PATH CAPACITORS
Xcp0 mp0 vss cap_cmim w=150u l=120u ; 27 pF, 20 units of 30 um in the layout, the first RC at 3.5 times the impedance
Xcp1 mp1 vss cap_cmim w=150u l=120u
Xcp2 mp2 vss cap_cmim w=150u l=120u
Xcp3 mp3 vss cap_cmim w=150u l=120u
Xcn0 mn0 vss cap_cmim w=150u l=120u
Xcn1 mn1 vss cap_cmim w=150u l=120u
Xcn2 mn2 vss cap_cmim w=150u l=120u
Xcn3 mn3 vss cap_cmim w=150u l=120u

* TRIM LOADS
* Besides the load, nout carries gm2n and the tank's loss, the amplifier's input and its wiring,
* about 2.1 mS and 2.1 mS of susceptance at typical that no code moves. Each leg carries a capacitor
* that gives it the same angle, so the phase holds over the code. The span and the first step then
* follow from the LSB's magnitude against that fixed part, and the base leg stays small.
Xtp nout_p vss vdd trim0 trim1 trim2 trim3 trim4 trim_load
Xtn nout_n vss vdd trim0 trim1 trim2 trim3 trim4 trim_load

* NOTCH PHASE TRIM
Xcnp nout_p vss cap_cmim w=4.85u l=4.85u ; 36 fF, centres the branch phase between slow_cold and fast_hot
Xcnn nout_n vss cap_cmim w=4.85u l=4.85u

* REPLICA LOAD
* One closed pair and three open pairs of the tank switches, and the trim legs held at code 11.
* The open dummies are a sixteenth of a tank switch. In the tank the switch capacitance is
* recharged from one path's voltage to the next at every edge, which loads the node less than
* the same capacitance held static, and full-size dummies left V_r lagging by 5 to 9 degrees.
Xrcp rin_p vdd rmp vss sg13_lv_nmos w=9.2u l=0.13u ng=2 as=3.128p ad=1.748p ps=19.76u pd=9.96u
Xrdp rmp vdd rout_p vss sg13_lv_nmos w=9.2u l=0.13u ng=2 as=3.128p ad=1.748p ps=19.76u pd=9.96u
Xrip0 rin_p vss vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; a sixteenth of the tank switch, as before
Xrop0 vss vss rout_p vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xrip1 rin_p vss vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xrop1 vss vss rout_p vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xrip2 rin_p vss vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xrop2 vss vss rout_p vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xrcn rin_n vdd rmn vss sg13_lv_nmos w=9.2u l=0.13u ng=2 as=3.128p ad=1.748p ps=19.76u pd=9.96u
Xrdn rmn vdd rout_n vss sg13_lv_nmos w=9.2u l=0.13u ng=2 as=3.128p ad=1.748p ps=19.76u pd=9.96u
Xrin0 rin_n vss vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xron0 vss vss rout_n vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xrin1 rin_n vss vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xron1 vss vss rout_n vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xrin2 rin_n vss vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xron2 vss vss rout_n vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xrtp rout_p vss vdd vdd vdd vss vdd vss trim_load
Xrtn rout_n vss vdd vdd vdd vss vdd vss trim_load

* The amplifier's input leaves rout's fixed part at 73 degrees, against about 45 at nout. This
* conductance brings it to nout's angle, so both nodes turn alike over the corners, and the legs
* set at code 11 then give k = 1 near code 16.
Xrgp rout_p vss vss rppd w=2u l=4.85u ; 660 ohm, 1.5 mS
Xrgn rout_n vss vss rppd w=2u l=4.85u
.ends notch_core

* Binary legs over triode NMOS beside a small base leg. Each leg is one rppd as wide as its weight
* in 0.5 um units, the narrowest the kit allows, and its capacitor is drawn across the rppd so that
* the switch takes it in and out with the leg. An open leg still couples through its capacitor and
* the switch's drain, so the smaller bits' capacitors are a few percent over their weight.
.subckt trim_load out vss on b0 b1 b2 b3 b4
Xmb sb on vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u ; 0.7 um per LSB, as in the bits
Xrb out sb vss rppd w=1u l=42.8u ; 2 LSB
Xcb out sb cap_cmim w=3.76u l=3.76u ; 2 LSB
Xm0 s0 b0 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u ; about 1.2 kohm, a twentieth of the LSB resistor
Xr0 out s0 vss rppd w=0.5u l=42.8u ; LSB, 22 kohm, the span against the fixed part at nout
Xc0 out s0 cap_cmim w=2.76u l=2.76u ; 12 fF, with the leg's resistor the angle of the fixed part at nout
Xm1 s1 b1 vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
Xr1 out s1 vss rppd w=1u l=42.8u
Xc1 out s1 cap_cmim w=3.85u l=3.85u
Xm2 s2 b2 vss vss sg13_lv_nmos w=2.8u l=0.13u ng=2 as=0.952p ad=0.532p ps=6.96u pd=3.56u
Xr2 out s2 vss rppd w=2u l=42.8u
Xc2 out s2 cap_cmim w=5.37u l=5.37u
Xm3 s3 b3 vss vss sg13_lv_nmos w=5.6u l=0.13u ng=4 as=1.484p ad=1.064p ps=10.52u pd=7.12u
Xr3 out s3 vss rppd w=4u l=42.8u
Xc3 out s3 cap_cmim w=7.55u l=7.55u
Xm4 s4 b4 vss vss sg13_lv_nmos w=11.2u l=0.13u ng=4 as=2.968p ad=2.128p ps=18.92u pd=12.72u
Xr4 out s4 vss rppd w=8u l=42.8u
Xc4 out s4 cap_cmim w=10.63u l=10.63u
.ends trim_load
