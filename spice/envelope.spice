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

* INPUT FILTER
* Two RC sections ahead of the first pair take 15 dB off 2550 MHz and 20 dB off
* 4250 MHz for 9 dB of residue at typical. The stage 1 products of the images
* land on 850 MHz and move the decision with the image phase, so they are
* filtered before the first nonlinearity. The series resistors also lighten the
* load on out_p and out_n.
Xrf_p in_p f_p vss rppd w=0.5u l=10.8u b=0                   ; 6 kohm
Xrf_n in_n f_n vss rppd w=0.5u l=10.8u b=0
Xcf_p f_p vss cap_cmim w=3.5u l=3.5u                         ; 18 fF, first pole near 1.5 GHz with 6 kohm
Xcf_n f_n vss cap_cmim w=3.5u l=3.5u
Xrs_p f_p a_p vss rppd w=0.5u l=7.2u b=0                     ; 4 kohm
Xrs_n f_n a_n vss rppd w=0.5u l=7.2u b=0
Xcs_p a_p vss cap_cmim w=2u l=2u                             ; 6 fF, beside the coupling and gate for the second pole
Xcs_n a_n vss cap_cmim w=2u l=2u
Xcc_p a_p g1p cap_cmim w=15u l=15u                           ; about 15 times the stage 1 gate
Xcc_n a_n g1n cap_cmim w=15u l=15u
Xrb_p g1p cm1 vss rppd w=0.5u l=36u b=0                      ; 20 kohm, high-pass near 25 MHz
Xrb_n g1n cm1 vss rppd w=0.5u l=36u b=0

* STAGE 1
* Resistor loads, whose common mode also biases the stage 1 gates
Xm1p d1n g1p t1 vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.04p ad=2.04p ps=13.36u pd=12.68u  ; gm over Id near 9 at 50 uA a side
Xm1n d1p g1n t1 vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.04p ad=2.04p ps=13.36u pd=12.68u
Xt1 t1 vbn_l vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u      ; copy of the vbn device, 100 uA
Xr1p vdd d1p vss rppd w=1u l=40u b=0                         ; 11 kohm
Xr1n vdd d1n vss rppd w=1u l=40u b=0
Xs1p d1p cm1 vss rppd w=0.5u l=72u b=0                       ; 40 kohm, light differential load
Xs1n d1n cm1 vss rppd w=0.5u l=72u b=0
Xccm1 cm1 vss cap_cmim w=10u l=10u

* STAGES 2 TO 8
* Pairs in weak inversion at 37 uA per side into 6 kohm loads, whose low-frequency
* gain gm R is only about 6. Each even stage splits its tail and joins the two
* sources with a capacitor, and each odd stage is ac-coupled near 150 MHz, so
* each pair of stages is a band-pass: 9.3 / 8.2 / 9.8 dB at 850 MHz, 0.6 / 2.6 /
* -1.8 dB at 100 MHz and -8.1 / -5.5 / -11.1 dB at 50 MHz, with its peak of about
* 10 dB between 420 and 630 MHz (typical / slow_cold / fast_hot, AC from the
* detector's input, outside CI). With 25 kohm and diode loads the chain gained
* 43 dB more at 50 MHz than at 850 MHz at slow_cold, and the 50 MHz beat of the
* pilot with the 900 MHz LO at the filter output, 27 dB under the residue,
* reached the squarer 15 dB over it. The output common mode sits 0.14 to 0.32 V
* under vdd over the corners, which leaves the tails 0.21 V or more at slow_cold.

* STAGE 2
Xm2p d2n d1p t2p vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.04p ad=2.04p ps=13.36u pd=12.68u  ; its drain and the next gate's capacitance take the stage to about 3.5 dB at 850 MHz
Xm2n d2p d1n t2n vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.04p ad=2.04p ps=13.36u pd=12.68u
Xt2p t2p vbn_l vss vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u      ; three eighths of the vbn device, 37.5 uA a side
Xt2n t2n vbn_l vss vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xcd2 t2p t2n cap_cmim w=10u l=10u                           ; 150 fF: stage 2 alone is within 3 dB from 200 MHz to 2.5 GHz at typical, 7 dB down at 50 MHz
Xr2p vdd d2p vss rppd w=1u l=24u b=0                         ; 6 kohm, gm R about 6; its drop of 0.14 / 0.21 / 0.28 V sets the output common mode
Xr2n vdd d2n vss rppd w=1u l=24u b=0

* COUPLING 3
* Each pair of stages is ac-coupled near 150 MHz, so offsets and slow
* disturbances do not build up along the chain.
Xc3_p d2p g3p cap_cmim w=10u l=10u
Xc3_n d2n g3n cap_cmim w=10u l=10u
Xb3_p g3p cm3 vss rppd w=0.5u l=14u b=0                      ; 7.8 kohm, high-pass near 150 MHz
Xb3_n g3n cm3 vss rppd w=0.5u l=14u b=0

* STAGE 3
Xm3p d3n g3p t3 vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.04p ad=2.04p ps=13.36u pd=12.68u
Xm3n d3p g3n t3 vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.04p ad=2.04p ps=13.36u pd=12.68u
Xt3 t3 vbn_l vss vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xr3p vdd d3p vss rppd w=1u l=24u b=0
Xr3n vdd d3n vss rppd w=1u l=24u b=0
Xs3p d3p cm3 vss rppd w=0.5u l=72u b=0
Xs3n d3n cm3 vss rppd w=0.5u l=72u b=0
Xccm3 cm3 vss cap_cmim w=10u l=10u

* STAGE 4
Xm4p d4n d3p t4p vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.04p ad=2.04p ps=13.36u pd=12.68u
Xm4n d4p d3n t4n vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.04p ad=2.04p ps=13.36u pd=12.68u
Xt4p t4p vbn_l vss vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xt4n t4n vbn_l vss vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xcd4 t4p t4n cap_cmim w=10u l=10u
Xr4p vdd d4p vss rppd w=1u l=24u b=0
Xr4n vdd d4n vss rppd w=1u l=24u b=0

* COUPLING 5
Xc5_p d4p g5p cap_cmim w=10u l=10u
Xc5_n d4n g5n cap_cmim w=10u l=10u
Xb5_p g5p cm5 vss rppd w=0.5u l=14u b=0
Xb5_n g5n cm5 vss rppd w=0.5u l=14u b=0

* STAGE 5
Xm5p d5n g5p t5 vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.04p ad=2.04p ps=13.36u pd=12.68u
Xm5n d5p g5n t5 vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.04p ad=2.04p ps=13.36u pd=12.68u
Xt5 t5 vbn_l vss vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xr5p vdd d5p vss rppd w=1u l=24u b=0
Xr5n vdd d5n vss rppd w=1u l=24u b=0
Xs5p d5p cm5 vss rppd w=0.5u l=72u b=0
Xs5n d5n cm5 vss rppd w=0.5u l=72u b=0
Xccm5 cm5 vss cap_cmim w=10u l=10u

* STAGE 6
Xm6p d6n d5p t6p vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.04p ad=2.04p ps=13.36u pd=12.68u
Xm6n d6p d5n t6n vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.04p ad=2.04p ps=13.36u pd=12.68u
Xt6p t6p vbn_l vss vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xt6n t6n vbn_l vss vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xcd6 t6p t6n cap_cmim w=10u l=10u
Xr6p vdd d6p vss rppd w=1u l=24u b=0
Xr6n vdd d6n vss rppd w=1u l=24u b=0

* COUPLING 7
Xc7_p d6p g7p cap_cmim w=10u l=10u
Xc7_n d6n g7n cap_cmim w=10u l=10u
Xb7_p g7p cm7 vss rppd w=0.5u l=14u b=0
Xb7_n g7n cm7 vss rppd w=0.5u l=14u b=0

* STAGE 7
Xm7p d7n g7p t7 vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.04p ad=2.04p ps=13.36u pd=12.68u
Xm7n d7p g7n t7 vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.04p ad=2.04p ps=13.36u pd=12.68u
Xt7 t7 vbn_l vss vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xr7p vdd d7p vss rppd w=1u l=24u b=0
Xr7n vdd d7n vss rppd w=1u l=24u b=0
Xs7p d7p cm7 vss rppd w=0.5u l=72u b=0
Xs7n d7n cm7 vss rppd w=0.5u l=72u b=0
Xccm7 cm7 vss cap_cmim w=10u l=10u

* STAGE 8
Xm8p d8n d7p t8p vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.04p ad=2.04p ps=13.36u pd=12.68u
Xm8n d8p d7n t8n vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.04p ad=2.04p ps=13.36u pd=12.68u
Xt8p t8p vbn_l vss vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xt8n t8n vbn_l vss vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xcd8 t8p t8n cap_cmim w=10u l=10u
Xr8p vdd d8p vss rppd w=1u l=24u b=0
Xr8n vdd d8n vss rppd w=1u l=24u b=0

* SQUARER COUPLING
* The gates return to qb in 6 ns, so a common-mode step at stage 8 decays
* before the rectifier and hold filters pass it.
Xcq_p d8p qp cap_cmim w=20u l=20u                            ; 600 fF
Xcq_n d8n qn cap_cmim w=20u l=20u
Xbq_p qp qb vss rppd w=0.5u l=18u b=0                        ; 10 kohm, 6 ns
Xbq_n qn qb vss rppd w=0.5u l=18u b=0

* SQUARER BIAS
* The diode is twice one squarer device, so each carries half the 25 uA sink.
Xqd qb qb vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16 as=13.6p ad=13.6p ps=86.8u pd=85.4u  ; twice one squarer device
Xqs qb vbn_l vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; quarter of the vbn device, 25 uA
Xqoff qb cal_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; turns the squarer off with cal_en low
Xcqb qb vdd cap_cmim w=20u l=20u                             ; keeps qb on vdd against gate current

* SQUARER
* PMOS pair in weak inversion on a common drain, so its current rises with the
* square of the residue (a^2 / (4 (n Vt)^2)) and images add in power whatever
* their phase. The load turns the current into about 0.4 V at typical, and its
* ratio to n Vt is the gain after the rectifier.
Xqp rect qp vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=6.8p ad=6.8p ps=44.8u pd=43.4u  ; 12.5 uA keeps it in weak inversion; L = 0.5 um gave a tenth of the output
Xqn rect qn vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=6.8p ad=6.8p ps=44.8u pd=43.4u
Xrl rect vss vss rppd w=1u l=36u b=0                         ; 9 kohm
Xcr rect vss cap_cmim w=20u l=20u                            ; 600 fF, 5.4 ns with the load

* HOLD A
Xra rect ra vss rppd w=0.5u l=9u b=0                         ; 5 kohm with the hold, a 10 ns time constant, under the chain's 22 to 30 ns
Xsan ra sample_a hold_a vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small beside the 5 kohm, low charge injection
Xsap ra sample_a_b hold_a vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; matches the NMOS conductance
Xcha hold_a vss cap_cmim w=36.5u l=36.5u                     ; 2 pF: each swap edge shares the comparator's input charge with a hold,
*                                                              which moved the held difference 6 to 7% of itself at 1 pF (R-10); kT/C 45 uV

* HOLD B
* A copy of hold A, so that pedestals and swap-edge sharing cancel in the difference
Xrb rect rb vss rppd w=0.5u l=9u b=0
Xsbn rb sample_b hold_b vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsbp rb sample_b_b hold_b vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xchb hold_b vss cap_cmim w=36.5u l=36.5u
.ends envelope
