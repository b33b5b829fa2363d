.subckt gm_unit vdd_h vss in out fingers=12
* Core and feedback are separate subcircuits so that the loop bench can open the loop between them.
Xcore vdd_h vss in out gm_unit_core fingers={fingers}
Xfeedback out in vss gm_unit_feedback
.ends gm_unit

* fingers is the NMOS finger count of 2 um and must be even. The PMOS takes three fingers for each.
.subckt gm_unit_core vdd_h vss in out fingers=12
Xmn out in vss vss sg13_lv_nmos w={2u*fingers} l=0.35u ng={fingers} as={2u*(0.68u+(fingers/2-1)*0.38u)} ad={2u*fingers/2*0.38u} ps={4*2.34u+(fingers/2-1)*4.76u} pd={fingers/2*4.76u}          ; L from the threshold run at slow_cold
Xmp out in vdd_h vdd_h sg13_lv_pmos w={6u*fingers} l=0.35u ng={3*fingers} as={2u*(0.68u+(3*fingers/2-1)*0.38u)} ad={2u*3*fingers/2*0.38u} ps={4*2.34u+(3*fingers/2-1)*4.76u} pd={3*fingers/2*4.76u} ; three times the NMOS width, since abs(Vtp) is the larger threshold
.ends gm_unit_core

.subckt gm_unit_feedback out in vss
Xrf out in vss rppd w=0.5u l=57u b=0    ; about 30 kohm, so the Miller input resistance stays well above 50 ohm
.ends gm_unit_feedback
