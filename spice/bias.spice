.subckt bias vdd vss vbp vbn vlo

* REFERENCE
Xrref vdd vbn vss rppd w=1u l=24u b=0                                  ; sets 100 uA at typical
Xmref vbn vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; the vbn device of the interface
Xcbn vbn vss cap_cmim w=20u l=20u                                      ; holds vbn against coupled noise

* PMOS BRANCH
Xmn vbp vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u    ; copy of the reference device
Xmp vbp vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u   ; the vbp device of the interface
Xcbp vbp vdd cap_cmim w=20u l=20u                                      ; holds vsg against supply noise

* LO GATE BIAS
* Five equal units so that the ratio holds over process.
Xrd1 vdd d1 vss rppd w=1u l=6u b=0
Xrd2 d1 d2 vss rppd w=1u l=6u b=0
Xrd3 d2 d3 vss rppd w=1u l=6u b=0
Xrd4 d3 vlo vss rppd w=1u l=6u b=0
Xrd5 vlo vss vss rppd w=1u l=6u b=0
.ends bias
