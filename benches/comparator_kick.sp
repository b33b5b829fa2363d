Comparator kick on two 1 pF holds through an up trial and a down trial

.param tclk=17.7778n edge=80p

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xbias vdd 0 vbp vbn vlo bias
Vcal cal_src 0 {vdd}
Xbc cal_en cal_src vdd 0 sg13g2_buf_1

* HOLD SOURCES
* Two cases side by side. Hold B takes its second value at cycle 16, for
* the down trial, so the decision flips in the first case and not in the second.
Vsa1 src_a1 0 0.24
Vsb1 src_b1 0 pwl(0 0.46 {16*tclk} 0.46 {16*tclk+1n} 0.20)
Vsa2 src_a2 0 0.46
Vsb2 src_b2 0 pwl(0 0.24 {16*tclk} 0.24 {16*tclk+1n} 0.60)

* CONTROLS
* Both holds track until cycle 12, guard, strobe in 13, swap from 14,
* strobe in 15, swap low at 16. Hold B tracks through 16 to 27, guard,
* strobe in 29, swap from 30, strobe in 31.
Vsa sa_src 0 pwl(0 {vdd} {12*tclk} {vdd} {12*tclk+edge} 0)
Vsb sb_src 0 pwl(0 {vdd} {12*tclk} {vdd} {12*tclk+edge} 0 {16*tclk} 0 {16*tclk+edge} {vdd}
+ {28*tclk} {vdd} {28*tclk+edge} 0)
Vst st_src 0 pwl(0 0 {13*tclk} 0 {13*tclk+edge} {vdd} {14*tclk} {vdd} {14*tclk+edge} 0
+ {15*tclk} 0 {15*tclk+edge} {vdd} {16*tclk} {vdd} {16*tclk+edge} 0
+ {29*tclk} 0 {29*tclk+edge} {vdd} {30*tclk} {vdd} {30*tclk+edge} 0
+ {31*tclk} 0 {31*tclk+edge} {vdd} {32*tclk} {vdd} {32*tclk+edge} 0)
Vsw sw_src 0 pwl(0 0 {14*tclk} 0 {14*tclk+edge} {vdd} {16*tclk} {vdd} {16*tclk+edge} 0
+ {30*tclk} 0 {30*tclk+edge} {vdd} {32*tclk} {vdd} {32*tclk+edge} 0)
Xba sample_a sa_src vdd 0 sg13g2_buf_1
Xbb sample_b sb_src vdd 0 sg13g2_buf_1
Xbs strobe st_src vdd 0 sg13g2_buf_1
Xbw swap sw_src vdd 0 sg13g2_buf_1

* SAMPLE SWITCH INVERTERS
Xisa_n sample_a_b sample_a 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xisa_p sample_a_b sample_a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xisb_n sample_b_b sample_b 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xisb_p sample_b_b sample_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* FIRST CASE, HOLD A LOW
Xra1 src_a1 ra1 0 rppd w=0.5u l=9u b=0
Xsan1 ra1 sample_a hold_a1 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsap1 ra1 sample_a_b hold_a1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xcha1 hold_a1 0 cap_cmim w=26u l=26u
Xrb1 src_b1 rb1 0 rppd w=0.5u l=9u b=0
Xsbn1 rb1 sample_b hold_b1 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsbp1 rb1 sample_b_b hold_b1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xchb1 hold_b1 0 cap_cmim w=26u l=26u
Xcmp1 vdd 0 vbn cal_en hold_a1 hold_b1 strobe swap cmp1 comparator

* SECOND CASE, HOLD A HIGH
Xra2 src_a2 ra2 0 rppd w=0.5u l=9u b=0
Xsan2 ra2 sample_a hold_a2 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsap2 ra2 sample_a_b hold_a2 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xcha2 hold_a2 0 cap_cmim w=26u l=26u
Xrb2 src_b2 rb2 0 rppd w=0.5u l=9u b=0
Xsbn2 rb2 sample_b hold_b2 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsbp2 rb2 sample_b_b hold_b2 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xchb2 hold_b2 0 cap_cmim w=26u l=26u
Xcmp2 vdd 0 vbn cal_en hold_a2 hold_b2 strobe swap cmp2 comparator

.control
set num_threads=1
save v(vdd) v(strobe) v(swap) v(hold_a1) v(hold_b1) v(hold_a2) v(hold_b2) v(cmp1) v(cmp2)
+ v(xcmp1.x1) v(xcmp1.x2) v(xcmp1.p1) v(xcmp1.p2) v(xcmp1.o1) v(xcmp1.o2) v(xcmp1.s) v(xcmp1.tail)
+ v(xcmp2.p1) v(xcmp2.p2) i(vdd)
tran 20p 595.6n 0 20p
wrdata kick_waves.txt v(strobe) v(swap) v(hold_a1) v(hold_b1) v(hold_a2) v(hold_b2) v(cmp1) v(cmp2)
+ v(xcmp1.x1) v(xcmp1.x2) v(xcmp1.p1) v(xcmp1.p2) v(xcmp1.o1) v(xcmp1.o2) v(xcmp1.s) v(xcmp1.tail)

* READ POINTS
* Strobes end at cycles 14, 16, 30 and 32. Each is read 0.3 ns before its
* falling edge and 0.3 ns before its rising edge, and every swap edge
* before and after it. The reference values are taken half a cycle after
* each hold opens.
let tclk = 17.7778e-9
let t_end = vector(4)
let t_end[0] = 14*tclk - 0.3e-9
let t_end[1] = 16*tclk - 0.3e-9
let t_end[2] = 30*tclk - 0.3e-9
let t_end[3] = 32*tclk - 0.3e-9
let t_ref_a = 12.5*tclk
let t_ref_b = vector(4)
let t_ref_b[0] = 12.5*tclk
let t_ref_b[1] = 12.5*tclk
let t_ref_b[2] = 28.5*tclk
let t_ref_b[3] = 28.5*tclk

* Expected cmp per strobe, first case then second
let expect1 = vector(4)*0
let expect1[1] = 1
let expect1[2] = 1
let expect2 = vector(4)*0
let expect2[0] = 1
let expect2[3] = 1

meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran a1_ref find v(hold_a1) at=$&t_ref_a
meas tran a2_ref find v(hold_a2) at=$&t_ref_a

let a_move = vector(8)*0
let d_move = vector(8)*0
let kick = vector(8)*0
let wrong = 0
let k = 0
while k < 4
  let te = t_end[k]
  let ts = te - tclk
  let tb = t_ref_b[k]
  meas tran a1_end find v(hold_a1) at=$&te
  meas tran b1_end find v(hold_b1) at=$&te
  meas tran a1_start find v(hold_a1) at=$&ts
  meas tran b1_start find v(hold_b1) at=$&ts
  meas tran a1_b find v(hold_a1) at=$&tb
  meas tran b1_b find v(hold_b1) at=$&tb
  meas tran c1 find v(cmp1) at=$&te
  meas tran a2_end find v(hold_a2) at=$&te
  meas tran b2_end find v(hold_b2) at=$&te
  meas tran a2_start find v(hold_a2) at=$&ts
  meas tran b2_start find v(hold_b2) at=$&ts
  meas tran a2_b find v(hold_a2) at=$&tb
  meas tran b2_b find v(hold_b2) at=$&tb
  meas tran c2 find v(cmp2) at=$&te
  let a_move[k] = abs(a1_end - a1_ref)
  let a_move[k+4] = abs(a2_end - a2_ref)
  let d_move[k] = abs((b1_end - a1_end) - (b1_b - a1_b))
  let d_move[k+4] = abs((b2_end - a2_end) - (b2_b - a2_b))
  let kick[k] = abs((b1_end - a1_end) - (b1_start - a1_start))
  let kick[k+4] = abs((b2_end - a2_end) - (b2_start - a2_start))
  let bit1 = c1 gt half
  let bit2 = c2 gt half
  let wrong = wrong + (bit1 ne expect1[k]) + (bit2 ne expect2[k])
  echo "decision_low_a_$&k = $&bit1"
  echo "decision_high_a_$&k = $&bit2"
  let k = k + 1
end

let hold_a_move_mv = vecmax(a_move)*1e3
let diff_move_mv = vecmax(d_move)*1e3
let strobe_diff_kick_mv = vecmax(kick)*1e3
echo "hold_a_move_mv = $&hold_a_move_mv"
echo "diff_move_mv = $&diff_move_mv"
echo "strobe_diff_kick_mv = $&strobe_diff_kick_mv"
echo "wrong_decisions = $&wrong"
print a_move d_move kick
.endc
.end
