.subckt bias vdd vss vbp vbn vlo

* REFERENCE
* The degenerated copy of the diode device (a Widlar stage) carries the output current.
* It follows vdd about half as much as the resistor current does, and it needs no start-up.
Xrref vdd nref vss rppd w=1u l=40u b=0                                                   ; about 10 kohm, 65 uA
Xmref nref nref vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u   ; long L keeps the drain voltage out of the ratio
Xmw1 vbp nref src vss sg13_lv_nmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u ; four reference devices each
Xmw2 vbp nref src vss sg13_lv_nmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
Xmw3 vbp nref src vss sg13_lv_nmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
Xmw4 vbp nref src vss sg13_lv_nmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
Xrw src vss vss rppd w=1u l=4.6u b=0                                                      ; sets 100 uA at typical

* PMOS OUTPUT
Xmp vbp vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u    ; the vbp device of the interface
Xcbp vbp vdd cap_cmim w=20u l=20u                                                         ; holds vsg against supply noise

* NMOS OUTPUT
Xmpn vbn vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
Xmn vbn vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     ; the vbn device of the interface
Xcbn vbn vss cap_cmim w=20u l=20u

* LO GATE BIAS
* Five equal units so that the ratio holds over process. When the LOs start, the twelve tank gate
* couplings pump about 6 pC into vlo, which then settles through the divider's own resistance:
* 46 ns at slow_cold with 1 um units, which kept the branches' ratio moving through the warm-up.
Xrd1 vdd d1 vss rppd w=2u l=6u b=0   ; half the resistance of 1 um units, vlo settles in about 25 ns
Xrd2 d1 d2 vss rppd w=2u l=6u b=0
Xrd3 d2 d3 vss rppd w=2u l=6u b=0
Xrd4 d3 vlo vss rppd w=2u l=6u b=0
Xrd5 vlo vss vss rppd w=2u l=6u b=0
.ends bias
