.subckt gm_unit vdd_h vss in out
* Core and feedback are separate subcircuits so that the loop bench can open the loop between them.
Xcore vdd_h vss in out gm_unit_core
Xfeedback out in vss gm_unit_feedback
.ends gm_unit

.subckt gm_unit_core vdd_h vss in out
Xmn out in vss vss sg13_lv_nmos w=24u l=0.35u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u       ; L from the threshold run at slow_cold
Xmp out in vdd_h vdd_h sg13_lv_pmos w=72u l=0.35u ng=36 as=14.28p ad=13.68p ps=90.28u pd=85.68u ; three times the NMOS width, since abs(Vtp) is the larger threshold
.ends gm_unit_core

.subckt gm_unit_feedback out in vss
Xrf out in vss rppd w=0.5u l=57u b=0    ; about 30 kohm, so the Miller input resistance stays well above 50 ohm
.ends gm_unit_feedback
