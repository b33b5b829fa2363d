Notch branch against reference branch at 850 MHz over trim codes

.include common/lo_drive.spice

.param code=16
.param t0={floor(code/1)-2*floor(code/2)} t1={floor(code/2)-2*floor(code/4)}
.param t2={floor(code/4)-2*floor(code/8)} t3={floor(code/8)-2*floor(code/16)}
.param t4={floor(code/16)-2*floor(code/32)}

* SUPPLIES
Vdd vdd 0 {vdd}
Vlodd vdd vdd_lo 0
Vlo vlo 0 {0.2*vdd}

* TRIM BITS
Vt0 trim0 0 {t0*vdd}
Vt1 trim1 0 {t1*vdd}
Vt2 trim2 0 {t2*vdd}
Vt3 trim3 0 {t3*vdd}
Vt4 trim4 0 {t4*vdd}

* LO PHASES AT 850 MHZ
Xlo vdd_lo 0 lo0 lo1 lo2 lo3 lo_drive period=1.17647059n

* TRANSCONDUCTOR STAND-INS
* Until gm2 lands, each branch is driven by a Norton stand-in: 1.5 kohm output resistance
* and a 10 pF coupling cap, both branches fed from the same source. The 900 MHz tone is
* 20 dB under the 850 MHz one.
Vsp sp 0 sin(0 0.6 850e6)
Vsp9 sp sp9 sin(0 -0.06 900e6)
Vsn sn 0 sin(0 -0.6 850e6)
Vsn9 sn sn9 sin(0 0.06 900e6)
Rnp sp9 dnp 1.5k
Rnn sn9 dnn 1.5k
Rrp sp9 drp 1.5k
Rrn sn9 drn 1.5k
Cnp dnp nin_p 10p
Cnn dnn nin_n 10p
Crp drp rin_p 10p
Crn drn rin_n 10p

* AMPLIFIER INPUT ESTIMATE
Cinp nout_p 0 50f
Cinn nout_n 0 50f
Cirp rout_p 0 50f
Cirn rout_n 0 50f

Xdut vdd 0 vlo lo0 lo1 lo2 lo3 trim0 trim1 trim2 trim3 trim4
+ nin_p nin_n nout_p nout_n rin_p rin_n rout_p rout_n notch_core

.control
set wr_singlescale
set wr_vecnames
save nout_p nout_n rout_p rout_n
foreach c 16 0 1 31
  alterparam code=$c
  reset
  tran 10p 280n 0 10p
  wrdata branch_c{$c}.txt v(nout_p) v(nout_n) v(rout_p) v(rout_n)
  destroy all
end
.endc
.end
