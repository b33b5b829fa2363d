.subckt envelope vdd vss vbp vbn cal_en in_p in_n sample_a sample_b hold_a hold_b
* Every current comes from vbn, so vbp is left unconnected inside.

* CONTROL INVERTERS
Xice_n cal_en_b cal_en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; drives two switch gates
Xice_p cal_en_b cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xisa_n sample_a_b sample_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; drives one switch gate
Xisa_p sample_a_b sample_a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xisb_n sample_b_b sample_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xisb_p sample_b_b sample_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BIAS GATE
* The local copy of vbn is switched from the reference and pulled to vss
* when cal_en is low, so every tail and sink of the block turns off.
Xgate_n vbn cal_en vbn_l vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; carries no dc current
Xgate_p vbn cal_en_b vbn_l vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xoff vbn_l cal_en_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; empties the 0.6 pF local gate in a few ns
Xcbn vbn_l vss cap_cmim w=20u l=20u                          ; holds the local gate against tail kick

* INPUT COUPLING
Xcc_p in_p g1p cap_cmim w=15u l=15u                          ; about 15 times the stage 1 gate
Xcc_n in_n g1n cap_cmim w=15u l=15u
Xrb_p g1p cm1 vss rppd w=0.5u l=18u b=0                      ; 10 kohm, high-pass near 50 MHz
Xrb_n g1n cm1 vss rppd w=0.5u l=18u b=0

* STAGE 1
Xm1p d1n g1p t1 vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.72p ad=2.04p ps=18.7u pd=14u     ; gm over Id near 9 at 100 uA per side
Xm1n d1p g1n t1 vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.72p ad=2.04p ps=18.7u pd=14u
Xt1a t1 vbn_l vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u      ; copy of the vbn device, 100 uA
Xt1b t1 vbn_l vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
Xr1p vdd d1p vss rppd w=1u l=12u b=0                         ; 0.3 V drop at 100 uA, about 2.2 GHz pole
Xr1n vdd d1n vss rppd w=1u l=12u b=0
* Output common mode sense, which also biases the stage 1 gates
Xs1p d1p cm1 vss rppd w=0.5u l=72u b=0                       ; 40 kohm, light differential load
Xs1n d1n cm1 vss rppd w=0.5u l=72u b=0
Xccm cm1 vss cap_cmim w=10u l=10u  ; 150 fF filters the sense node against the signal

* STAGE 2
Xm2p d2n d1p t2 vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.72p ad=2.04p ps=18.7u pd=14u
Xm2n d2p d1n t2 vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.72p ad=2.04p ps=18.7u pd=14u
Xt2a t2 vbn_l vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
Xt2b t2 vbn_l vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
Xr2p vdd d2p vss rppd w=1u l=12u b=0
Xr2n vdd d2n vss rppd w=1u l=12u b=0

* STAGE 3
* A larger load than stages 1 and 2 for the swing into the rectifier
Xm3p d3n d2p t3 vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.72p ad=2.04p ps=18.7u pd=14u
Xm3n d3p d2n t3 vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.72p ad=2.04p ps=18.7u pd=14u
Xt3a t3 vbn_l vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
Xt3b t3 vbn_l vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
Xr3p vdd d3p vss rppd w=1u l=16u b=0                         ; 0.4 V drop at 100 uA for 0.3 V swing per side
Xr3n vdd d3n vss rppd w=1u l=16u b=0

* RECTIFIER COUPLING
* The followers are ac-coupled and biased at the stage 3 common mode, so the
* amplified offset of the preamp does not unbalance the two half-waves.
Xs3p d3p cm3 vss rppd w=0.5u l=72u b=0                       ; 40 kohm, light differential load
Xs3n d3n cm3 vss rppd w=0.5u l=72u b=0
Xccm3 cm3 vss cap_cmim w=10u l=10u
Xcf_p d3p fgp cap_cmim w=10u l=10u                           ; 150 fF, 50 times the follower gate
Xcf_n d3n fgn cap_cmim w=10u l=10u
Xbf_p fgp cm3 vss rppd w=0.5u l=72u b=0                      ; 40 kohm, high-pass near 30 MHz
Xbf_n fgn cm3 vss rppd w=0.5u l=72u b=0

* RECTIFIER
* Followers into one node with a small sink, so the node tracks the larger
* of the two outputs: a full-wave peak detector.
Xfp vdd fgp rect vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; near threshold at 25 uA, light load on stage 3
Xfn vdd fgn rect vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xfs rect vbn_l vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; quarter of the vbn device, 25 uA
Xcr rect vss cap_cmim w=20u l=20u                            ; droop 40 mV/ns at 25 uA

* HOLD A
Xra rect ra vss rppd w=0.5u l=9u b=0                         ; 5 kohm with the hold, a 5 ns time constant
Xsan ra sample_a hold_a vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small beside the 5 kohm, low charge injection
Xsap ra sample_a_b hold_a vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; matches the NMOS conductance
Xcha hold_a vss cap_cmim w=26u l=26u                         ; 1 pF, kT/C noise 64 uV

* HOLD B
Xrb rect rb vss rppd w=0.5u l=9u b=0
Xsbn rb sample_b hold_b vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsbp rb sample_b_b hold_b vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xchb hold_b vss cap_cmim w=26u l=26u
.ends envelope
