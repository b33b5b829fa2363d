.subckt comparator vdd vss vbn cal_en in_a in_b strobe swap cmp

* CONTROL INVERTERS
Xisw_n swap_b swap vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; four switch gates, a full cycle to settle
Xisw_p swap_b swap vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; twice the NMOS for equal edges
Xist_n strobe_b strobe vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives the tail and four resets
Xist_p strobe_b strobe vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* INPUT SWAP
Xa1n in_a swap_b x1 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; low on-resistance, so the kickback current drops little across it
Xa1p in_a swap x1 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; matches the NMOS conductance
Xb1n in_b swap x1 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xb1p in_b swap_b x1 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Xb2n in_b swap_b x2 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xb2p in_b swap x2 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Xa2n in_a swap x2 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xa2p in_a swap_b x2 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* STRONGARM
* PMOS inputs, because the held voltages sit between 0.25 and 0.6 V.
Xtail tail strobe_b vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; weak tail, so the pair runs at low overdrive
Xin1 n1 x1 tail vdd sg13_lv_pmos w=16u l=2u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.7u      ; 32 um2 against threshold mismatch
Xin2 n2 x2 tail vdd sg13_lv_pmos w=16u l=2u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.7u
Xlp1 o1 o2 n1 vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; latch, 2 um2 against its share of the offset
Xlp2 o2 o1 n2 vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xln1 o1 o2 vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; latch, half the PMOS width for equal strength
Xln2 o2 o1 vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrs1 o1 strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; resets in well under half a cycle
Xrs2 o2 strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xrs3 n1 strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xrs4 n2 strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT INVERTERS
Xio1_n r_b o1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; equal light loads on both latch outputs
Xio1_p r_b o1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xio2_n s_b o2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xio2_p s_b o2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SR LATCH
* NAND pair: a high o2 sets q, a high o1 resets it, both low holds.
Xqp1 q s_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum-size latch, speed is not needed
Xqp2 q q_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xqn1 q s_b qm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xqn2 qm q_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbp1 q_b r_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbp2 q_b q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbn1 q_b r_b bm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbn2 bm q vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT
Xoc_n cmp q_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives the logic input and its wire
Xoc_p cmp q_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Equal load on q
Xod_n q_d q vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xod_p q_d q vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends comparator
