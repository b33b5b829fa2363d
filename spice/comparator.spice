.subckt comparator vdd vss vbn cal_en in_a in_b strobe swap cmp

* CONTROL INVERTERS
Xice_n cal_en_b cal_en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; drives the bias gate and the tail switch
Xice_p cal_en_b cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xisw_n swap_b swap vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; four minimum switch gates
Xisw_p swap_b swap vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xist_n strobe_b strobe vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives the tail and four resets
Xist_p strobe_b strobe vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* INPUT SWAP
* Minimum devices, because they only charge the preamp gates and each edge
* injects its channel charge into a hold.
Xa1n in_a swap_b x1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xa1p in_a swap x1 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xb1n in_b swap x1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xb1p in_b swap_b x1 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xb2n in_b swap_b x2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xb2p in_b swap x2 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xa2n in_a swap x2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xa2p in_a swap_b x2 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BIAS GATE
Xgate_n vbn cal_en vbn_l vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; carries no dc current
Xgate_p vbn cal_en_b vbn_l vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xoff vbn_l cal_en_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; empties the local gate in a few ns
Xcbn vbn_l vss cap_cmim w=10u l=10u  ; holds the local gate against tail kick

* PREAMP BIAS
Xsink pb vbn_l vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; quarter of the vbn device, 25 uA
Xpd pb pb vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; the tail copies it at 25 uA
Xpoff pb cal_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds the tail off without cal_en
Xcpb pb vdd cap_cmim w=10u l=10u  ; holds the tail gate on vdd

* PREAMP
* Each pair sits in its own well tied to its common source, which saves the
* body effect at a 0.6 V hold and 1.08 V supply.
Xt1 s pb vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; copy of the diode, 25 uA
Xp1 p2 x1 s s sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; 3 um2: each swap edge shares its gate charge with a hold, so no larger
Xp2 p1 x2 s s sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xr1 p1 vss vss rppd w=1u l=80u b=0  ; about 20 kohm, 0.25 V of output common mode
Xr2 p2 vss vss rppd w=1u l=80u b=0

* SECOND STAGE
* A second gain of about 4 puts the latch's offset behind a gain near 16, since
* the latch seen through the first stage alone set most of the offset. Its output
* common mode is again near 0.25 V, whatever the hold level.
Xt2 s2 pb vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; copy of the diode, 25 uA
Xq1 g2 p1 s2 s2 sg13_lv_pmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; 6 um2, its own offset divided by the first gain
Xq2 g1 p2 s2 s2 sg13_lv_pmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u
Xr3 g1 vss vss rppd w=1u l=80u b=0  ; about 20 kohm, as the first loads
Xr4 g2 vss vss rppd w=1u l=80u b=0

* STRONGARM
Xtail tail strobe_b vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; weak tail, so the latch pair runs at low overdrive
Xin1 n1 g1 tail vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=0.85p ad=0.68p ps=5.84u pd=4.68u  ; driven from the second stage, not the holds
Xin2 n2 g2 tail vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=0.85p ad=0.68p ps=5.84u pd=4.68u
Xlp1 o1 o2 n1 vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; latch, 2 um2 against its share of the offset
Xlp2 o2 o1 n2 vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xln1 o1 o2 vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; latch, half the PMOS width for equal strength
Xln2 o2 o1 vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrs1 o1 strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xrs2 o2 strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xrs3 n1 strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xrs4 n2 strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT INVERTERS
Xio1_n r_b o1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xio1_p r_b o1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xio2_n s_b o2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xio2_p s_b o2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SR LATCH
* NAND pair: a high o2 sets q, a high o1 resets it, both low holds.
Xqp1 q s_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xqp2 q q_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xqn1 q s_b qm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xqn2 qm q_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbp1 q_b r_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbp2 q_b q vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; twice its pair, so the latch powers up with q_b high (cmp low)
Xbn1 q_b r_b bm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbn2 bm q vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT
Xoc_n cmp q_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives the logic input and its wire
Xoc_p cmp q_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Equal load on q
Xod_n q_d q vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xod_p q_d q vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends comparator
