Notch branch against reference branch at 850 MHz over trim codes

.include ../spice/transconductors.spice
.include common/lo_drive.spice

.param code=16
.param t0={floor(code/1)-2*floor(code/2)} t1={floor(code/2)-2*floor(code/4)}
.param t2={floor(code/4)-2*floor(code/8)} t3={floor(code/8)-2*floor(code/16)}
.param t4={floor(code/16)-2*floor(code/32)}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vlodd vdd vdd_lo 0
Xbias vdd 0 vbp vbn vlo bias

* TRIM BITS
Vt0 trim0 0 {t0*vdd}
Vt1 trim1 0 {t1*vdd}
Vt2 trim2 0 {t2*vdd}
Vt3 trim3 0 {t3*vdd}
Vt4 trim4 0 {t4*vdd}

* LO PHASES AT 850 MHZ
Xlo vdd_lo 0 lo0 lo1 lo2 lo3 lo_drive period=1.17647059n

* BANDPASS NODE
* Both transconductors take the same source through about tank B's 250 ohm per side. The
* 900 MHz tone is 20 dB under the 850 MHz one.
Vsp sp 0 sin(0 0.1 850e6)
Vsp9 sp9 sp sin(0 0.01 900e6)
Vsn sn 0 sin(0 -0.1 850e6)
Vsn9 sn9 sn sin(0 -0.01 900e6)
Rbp sp9 band_p 250
Rbn sn9 band_n 250
Xgm2n vdd 0 vbp band_p band_n nin_p nin_n gm2n
Xgm2r vdd 0 vbp band_p band_n rin_p rin_n gm2r

* AMPLIFIER AND LNA LOAD
Xdda vdd 0 vbp rout_p rout_n nout_p nout_n out_p out_n dda
XCp out_p 0 cap_cmim w=12.85u l=12.85u
XCn out_n 0 cap_cmim w=12.85u l=12.85u
XRl out_p out_n 0 rppd w=1u l=19.2u b=0

Xdut vdd 0 vlo lo0 lo1 lo2 lo3 trim0 trim1 trim2 trim3 trim4
+ nin_p nin_n nout_p nout_n rin_p rin_n rout_p rout_n notch_core

* ESTIMATED WIRE LOADS, AS IN THE TOP LEVEL
Cw_notch_p nout_p 0 20f
Cw_notch_n nout_n 0 20f
Cw_ref_p rout_p 0 20f
Cw_ref_n rout_n 0 20f

* TRIM LEG PROBE
* A loose copy of the trim load at 0 V DC gives the admittance of the base leg alone (leg 0) and
* with one bit set (legs 1 to 5). It is linear and time-invariant, so an AC run is valid here.
.param leg=0
Vleg probe 0 dc 0 ac 1
Vlb0 lb0 0 {(leg==1)*vdd}
Vlb1 lb1 0 {(leg==2)*vdd}
Vlb2 lb2 0 {(leg==3)*vdd}
Vlb3 lb3 0 {(leg==4)*vdd}
Vlb4 lb4 0 {(leg==5)*vdd}
Xleg probe 0 vdd lb0 lb1 lb2 lb3 lb4 trim_load

.control
set wr_singlescale
set wr_vecnames

* LEG ADMITTANCES
foreach leg 0 1 2 3 4 5
  alterparam leg=$leg
  reset
  ac lin 1 850e6 850e6
  let g = real(-i(vleg))
  let b = imag(-i(vleg))
  wrdata branch_leg{$leg}.txt g b
  destroy all
end

* BRANCHES AT FOUR CODES
save nout_p nout_n rout_p rout_n out_p out_n band_p band_n
foreach c 16 0 1 31
  alterparam code=$c
  reset
  tran 10p 280n 0 10p
  linearize nout_p nout_n rout_p rout_n out_p out_n band_p band_n
  wrdata branch_c{$c}.txt v(nout_p) v(nout_n) v(rout_p) v(rout_n) v(out_p) v(out_n) v(band_p) v(band_n)
  destroy all
end
.endc
.end
