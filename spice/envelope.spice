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
Xm1p d1n g1p t1 vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.04p ad=2.04p ps=13.36u pd=12.68u  ; the input load of the amplifier's output
Xm1n d1p g1n t1 vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.04p ad=2.04p ps=13.36u pd=12.68u
Xt1 t1 vbn_l vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u      ; copy of the vbn device, 100 uA
Xr1p vdd d1p vss rppd w=1u l=26u b=0
Xr1n vdd d1n vss rppd w=1u l=26u b=0
* Output common mode sense, which also biases the stage 1 gates
Xs1p d1p cm1 vss rppd w=0.5u l=72u b=0                       ; 40 kohm, light differential load
Xs1n d1n cm1 vss rppd w=0.5u l=72u b=0
Xccm1 cm1 vss cap_cmim w=10u l=10u

* STAGES 2 TO 4
* Wide pairs in weak inversion at 25 uA per side, whose own capacitance puts each
* pole below 1 GHz: about 3 dB of gain and 6 dB of selectivity against 2550 MHz
* per stage. The diode beside each load takes over as the current rises, so the
* gain moves about 2 dB from slow_cold to fast_hot instead of 10.
Xm2p d2n d1p t2 vss sg13_lv_nmos w=24u l=0.13u ng=12 as=4.08p ad=4.08p ps=25.36u pd=24.68u
Xm2n d2p d1n t2 vss sg13_lv_nmos w=24u l=0.13u ng=12 as=4.08p ad=4.08p ps=25.36u pd=24.68u
Xt2 t2 vbn_l vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xr2p vdd d2p vss rppd w=1u l=100u b=0
Xr2n vdd d2n vss rppd w=1u l=100u b=0
Xp2p d2p d2p vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xp2n d2n d2n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

Xm3p d3n d2p t3 vss sg13_lv_nmos w=24u l=0.13u ng=12 as=4.08p ad=4.08p ps=25.36u pd=24.68u
Xm3n d3p d2n t3 vss sg13_lv_nmos w=24u l=0.13u ng=12 as=4.08p ad=4.08p ps=25.36u pd=24.68u
Xt3 t3 vbn_l vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xr3p vdd d3p vss rppd w=1u l=100u b=0
Xr3n vdd d3n vss rppd w=1u l=100u b=0
Xp3p d3p d3p vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xp3n d3n d3n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

Xm4p d4n d3p t4 vss sg13_lv_nmos w=24u l=0.13u ng=12 as=4.08p ad=4.08p ps=25.36u pd=24.68u
Xm4n d4p d3n t4 vss sg13_lv_nmos w=24u l=0.13u ng=12 as=4.08p ad=4.08p ps=25.36u pd=24.68u
Xt4 t4 vbn_l vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xr4p vdd d4p vss rppd w=1u l=100u b=0
Xr4n vdd d4n vss rppd w=1u l=100u b=0
Xp4p d4p d4p vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xp4n d4n d4n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* GROUP COUPLING
* The second group is ac-coupled, so the offsets of the first do not add up.
Xc5_p d4p g5p cap_cmim w=10u l=10u
Xc5_n d4n g5n cap_cmim w=10u l=10u
Xb5_p g5p cm5 vss rppd w=0.5u l=72u b=0
Xb5_n g5n cm5 vss rppd w=0.5u l=72u b=0
Xs5p d5p cm5 vss rppd w=0.5u l=72u b=0
Xs5n d5n cm5 vss rppd w=0.5u l=72u b=0
Xccm5 cm5 vss cap_cmim w=10u l=10u

* STAGES 5 TO 8
Xm5p d5n g5p t5 vss sg13_lv_nmos w=24u l=0.13u ng=12 as=4.08p ad=4.08p ps=25.36u pd=24.68u
Xm5n d5p g5n t5 vss sg13_lv_nmos w=24u l=0.13u ng=12 as=4.08p ad=4.08p ps=25.36u pd=24.68u
Xt5 t5 vbn_l vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xr5p vdd d5p vss rppd w=1u l=100u b=0
Xr5n vdd d5n vss rppd w=1u l=100u b=0
Xp5p d5p d5p vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xp5n d5n d5n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

Xm6p d6n d5p t6 vss sg13_lv_nmos w=24u l=0.13u ng=12 as=4.08p ad=4.08p ps=25.36u pd=24.68u
Xm6n d6p d5n t6 vss sg13_lv_nmos w=24u l=0.13u ng=12 as=4.08p ad=4.08p ps=25.36u pd=24.68u
Xt6 t6 vbn_l vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xr6p vdd d6p vss rppd w=1u l=100u b=0
Xr6n vdd d6n vss rppd w=1u l=100u b=0
Xp6p d6p d6p vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xp6n d6n d6n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

Xm7p d7n d6p t7 vss sg13_lv_nmos w=24u l=0.13u ng=12 as=4.08p ad=4.08p ps=25.36u pd=24.68u
Xm7n d7p d6n t7 vss sg13_lv_nmos w=24u l=0.13u ng=12 as=4.08p ad=4.08p ps=25.36u pd=24.68u
Xt7 t7 vbn_l vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xr7p vdd d7p vss rppd w=1u l=100u b=0
Xr7n vdd d7n vss rppd w=1u l=100u b=0
Xp7p d7p d7p vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xp7n d7n d7n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

Xm8p d8n d7p t8 vss sg13_lv_nmos w=24u l=0.13u ng=12 as=4.08p ad=4.08p ps=25.36u pd=24.68u
Xm8n d8p d7n t8 vss sg13_lv_nmos w=24u l=0.13u ng=12 as=4.08p ad=4.08p ps=25.36u pd=24.68u
Xt8 t8 vbn_l vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xr8p vdd d8p vss rppd w=1u l=100u b=0
Xr8n vdd d8n vss rppd w=1u l=100u b=0
Xp8p d8p d8p vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xp8n d8n d8n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SQUARER COUPLING
Xcq_p d8p qp cap_cmim w=20u l=20u                            ; 600 fF
Xcq_n d8n qn cap_cmim w=20u l=20u
Xbq_p qp qb vss rppd w=0.5u l=72u b=0
Xbq_n qn qb vss rppd w=0.5u l=72u b=0

* SQUARER BIAS
* The diode is twice one squarer device, so each carries half the 25 uA sink.
Xqd qb qb vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16 as=13.6p ad=13.6p ps=86.8u pd=85.4u
Xqs qb vbn_l vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; quarter of the vbn device, 25 uA
Xqoff qb cal_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; turns the squarer off with cal_en low
Xcqb qb vdd cap_cmim w=10u l=10u

* SQUARER
* PMOS pair in weak inversion on a common drain, so its current rises with the
* square of the residue (a^2 / (4 (n Vt)^2)) and images add in power whatever
* their phase. The load turns the current into about 0.42 V at typical, and its
* ratio to n Vt is the gain after the rectifier.
Xqp rect qp vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=6.8p ad=6.8p ps=44.8u pd=43.4u
Xqn rect qn vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=6.8p ad=6.8p ps=44.8u pd=43.4u
Xrl rect vss vss rppd w=1u l=40u b=0                         ; 10 kohm
Xcr rect vss cap_cmim w=20u l=20u                            ; 600 fF, 6 ns with the load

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
