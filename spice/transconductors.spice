.subckt gm1 vdd vss vbp in_p in_n out_p out_n

* HEADER
* The gate copy is filtered to vdd, so vsg and the group current do not follow a supply tone.
Xrg vbp gate vss rppd w=0.5u l=19u b=0                   ; about 10 kohm, with the gates near 5 pF
Xcg gate vdd cap_cmim w=40u l=40u                        ; about 2.4 pF, corner near 3 MHz
Xh1 vdd_h gate vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u  ; five vbp units
Xh2 vdd_h gate vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u  ; five vbp units
Xh3 vdd_h gate vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u  ; five vbp units
Xh4 vdd_h gate vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u  ; five vbp units
Xh5 vdd_h gate vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u  ; five vbp units
Xh6 vdd_h gate vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u  ; five vbp units
Xh7 vdd_h gate vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u  ; five vbp units
Xh8 vdd_h gate vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u  ; five vbp units
Xh9 vdd_h gate vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u  ; five vbp units
Xh10 vdd_h gate vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u  ; five vbp units
Xch vdd_h vss cap_cmim w=30u l=30u                        ; differential ground at RF

* P SIDE
Xci_p in_p gin_p cap_cmim w=105u l=105u
Xri_p in_p vss vss rppd w=0.5u l=19u b=0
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
Xco_p gout_p out_p cap_cmim w=73u l=73u
Xro_p out_p vss vss rppd w=0.5u l=19u b=0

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

.subckt gm2 vdd vss vbp in_p in_n out_p out_n

* HEADER
* The gate copy is filtered to vdd, so vsg and the group current do not follow a supply tone.
Xrg vbp gate vss rppd w=0.5u l=19u b=0                   ; about 10 kohm, with the gates near 5 pF
Xcg gate vdd cap_cmim w=40u l=40u                        ; about 2.4 pF, corner near 3 MHz
Xh1 vdd_h gate vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u  ; five vbp units
Xh2 vdd_h gate vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u  ; five vbp units
Xh3 vdd_h gate vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u  ; five vbp units
Xh4 vdd_h gate vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u  ; five vbp units
Xh5 vdd_h gate vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u  ; five vbp units
Xch vdd_h vss cap_cmim w=30u l=30u                        ; differential ground at RF

* P SIDE
Xci_p in_p gin_p cap_cmim w=75u l=75u
Xri_p in_p vss vss rppd w=0.5u l=19u b=0
Xup1 vdd_h vss gin_p gout_p gm_unit
Xup2 vdd_h vss gin_p gout_p gm_unit
Xup3 vdd_h vss gin_p gout_p gm_unit
Xup4 vdd_h vss gin_p gout_p gm_unit
Xup5 vdd_h vss gin_p gout_p gm_unit
Xco_p gout_p out_p cap_cmim w=105u l=105u
Xro_p out_p vss vss rppd w=0.5u l=19u b=0

* N SIDE
Xci_n in_n gin_n cap_cmim w=75u l=75u
Xri_n in_n vss vss rppd w=0.5u l=19u b=0
Xun1 vdd_h vss gin_n gout_n gm_unit
Xun2 vdd_h vss gin_n gout_n gm_unit
Xun3 vdd_h vss gin_n gout_n gm_unit
Xun4 vdd_h vss gin_n gout_n gm_unit
Xun5 vdd_h vss gin_n gout_n gm_unit
Xco_n gout_n out_n cap_cmim w=105u l=105u
Xro_n out_n vss vss rppd w=0.5u l=19u b=0

.ends gm2
