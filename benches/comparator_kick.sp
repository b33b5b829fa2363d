Comparator kick on 2 pF holds at decision levels through an up trial and a down trial

.param tclk=17.7778n edge=80p

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xbias vdd 0 vbp vbn vlo bias
Vcal cal_src 0 {vdd}
Xbc cal_en cal_src vdd 0 sg13g2_buf_1

* CONTROLS
* Both holds track until cycle 3, strobe in 4, swap from 5, strobe in 6,
* swap low at 7. Hold B tracks its down value from 7 to 12, strobe in 13,
* swap from 14, strobe in 15, swap low at 16.
Vsa sa_src 0 pwl(0 {vdd} {3*tclk} {vdd} {3*tclk+edge} 0)
Vsb sb_src 0 pwl(0 {vdd} {3*tclk} {vdd} {3*tclk+edge} 0 {7*tclk} 0 {7*tclk+edge} {vdd}
+ {12*tclk} {vdd} {12*tclk+edge} 0)
Vst st_src 0 pwl(0 0 {4*tclk} 0 {4*tclk+edge} {vdd} {5*tclk} {vdd} {5*tclk+edge} 0
+ {6*tclk} 0 {6*tclk+edge} {vdd} {7*tclk} {vdd} {7*tclk+edge} 0
+ {13*tclk} 0 {13*tclk+edge} {vdd} {14*tclk} {vdd} {14*tclk+edge} 0
+ {15*tclk} 0 {15*tclk+edge} {vdd} {16*tclk} {vdd} {16*tclk+edge} 0)
Vsw sw_src 0 pwl(0 0 {5*tclk} 0 {5*tclk+edge} {vdd} {7*tclk} {vdd} {7*tclk+edge} 0
+ {14*tclk} 0 {14*tclk+edge} {vdd} {16*tclk} {vdd} {16*tclk+edge} 0)
Xba sample_a sa_src vdd 0 sg13g2_buf_1
Xbb sample_b sb_src vdd 0 sg13g2_buf_1
Xbs strobe st_src vdd 0 sg13g2_buf_1
Xbw swap sw_src vdd 0 sg13g2_buf_1

* SAMPLE SWITCH INVERTERS
Xisa_n sample_a_b sample_a 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xisa_p sample_a_b sample_a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xisb_n sample_b_b sample_b 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xisb_p sample_b_b sample_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* HOLD PAIR
* Each source steps hold B to its down value 1 ns after cycle 7, while
* sample_b is closing again.
.subckt kick_case vdd cal_en vbn sample_a sample_a_b sample_b sample_b_b strobe swap cmp
+ hold_a hold_b a=0.24 b_up=0.246 b_down=0.234 tclk=17.7778n
Vsa src_a 0 {a}
Vsb src_b 0 pwl(0 {b_up} {7*tclk} {b_up} {7*tclk+1n} {b_down})
Xra src_a ra 0 rppd w=0.5u l=9u b=0
Xsan ra sample_a hold_a 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsap ra sample_a_b hold_a vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xcha hold_a 0 cap_cmim w=36.5u l=36.5u  ; the envelope's 2 pF hold
Xrb src_b rb 0 rppd w=0.5u l=9u b=0
Xsbn rb sample_b hold_b 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsbp rb sample_b_b hold_b vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xchb hold_b 0 cap_cmim w=36.5u l=36.5u
Xcmp vdd 0 vbn cal_en hold_a hold_b strobe swap cmp comparator
.ends kick_case

* CASES
* Hold A at the low and the high end of the range, hold B one decision
* step away on either side, and a 2 mV step. The last case keeps the wide
* pair of the first bench, for the input capacitance.
Xlow_p6 vdd cal_en vbn sample_a sample_a_b sample_b sample_b_b strobe swap cmp_low_p6 a_low_p6 b_low_p6 kick_case a=0.24 b_up=0.246 b_down=0.234
Xlow_m6 vdd cal_en vbn sample_a sample_a_b sample_b sample_b_b strobe swap cmp_low_m6 a_low_m6 b_low_m6 kick_case a=0.24 b_up=0.234 b_down=0.246
Xlow_p2 vdd cal_en vbn sample_a sample_a_b sample_b sample_b_b strobe swap cmp_low_p2 a_low_p2 b_low_p2 kick_case a=0.24 b_up=0.242 b_down=0.238
Xhigh_p6 vdd cal_en vbn sample_a sample_a_b sample_b sample_b_b strobe swap cmp_high_p6 a_high_p6 b_high_p6 kick_case a=0.46 b_up=0.466 b_down=0.454
Xhigh_m6 vdd cal_en vbn sample_a sample_a_b sample_b sample_b_b strobe swap cmp_high_m6 a_high_m6 b_high_m6 kick_case a=0.46 b_up=0.454 b_down=0.466
Xhigh_p2 vdd cal_en vbn sample_a sample_a_b sample_b sample_b_b strobe swap cmp_high_p2 a_high_p2 b_high_p2 kick_case a=0.46 b_up=0.462 b_down=0.458
Xwide vdd cal_en vbn sample_a sample_a_b sample_b sample_b_b strobe swap cmp_wide a_wide b_wide kick_case a=0.24 b_up=0.46 b_down=0.20

.control
set num_threads=1
save v(vdd) v(strobe) v(swap) v(a_low_p6) v(b_low_p6) v(a_low_m6) v(b_low_m6) v(a_low_p2) v(b_low_p2) v(a_high_p6) v(b_high_p6) v(a_high_m6) v(b_high_m6)
+ v(a_high_p2) v(b_high_p2) v(a_wide) v(b_wide) v(cmp_low_p6) v(cmp_low_m6) v(cmp_low_p2) v(cmp_high_p6) v(cmp_high_m6) v(cmp_high_p2) v(cmp_wide)
+ v(xlow_p6.xcmp.x1) v(xlow_p6.xcmp.x2) v(xlow_p6.xcmp.p1) v(xlow_p6.xcmp.p2)
tran 20p 302.2n 0 20p
wrdata kick_waves.txt v(strobe) v(swap) v(a_low_p6) v(b_low_p6) v(a_low_p2) v(b_low_p2) v(a_high_p6) v(b_high_p6) v(a_high_p2) v(b_high_p2) v(a_wide) v(b_wide)
+ v(cmp_low_p6) v(xlow_p6.xcmp.x1) v(xlow_p6.xcmp.x2) v(xlow_p6.xcmp.p1) v(xlow_p6.xcmp.p2)

* READ POINTS
* Each strobe is read 0.3 ns before it falls, which follows every swap
* edge ahead of it. The references are read half a cycle after each hold
* opens: hold A at 3.5 cycles, hold B at 3.5 and at 12.5 cycles.
let tclk = 17.7778e-9
let t_end = vector(4)
let t_end[0] = 5*tclk - 0.3e-9
let t_end[1] = 7*tclk - 0.3e-9
let t_end[2] = 14*tclk - 0.3e-9
let t_end[3] = 16*tclk - 0.3e-9
let t_ref = vector(4)
let t_ref[0] = 3.5*tclk
let t_ref[1] = 3.5*tclk
let t_ref[2] = 12.5*tclk
let t_ref[3] = 12.5*tclk
let t_ref_a = 3.5*tclk
let swapped = vector(4)
let swapped[0] = 0
let swapped[1] = 1
let swapped[2] = 0
let swapped[3] = 1

* Nominal differences, B minus A, in the up trial and the down trial
let step_up = vector(6)
let step_up[0] = 6e-3
let step_up[1] = -6e-3
let step_up[2] = 2e-3
let step_up[3] = 6e-3
let step_up[4] = -6e-3
let step_up[5] = 2e-3

meas tran supply find v(vdd) at=1n
let half = supply/2

* STEP CASES
let a_ratio = vector(6)*0
let d_ratio = vector(6)*0
let a_move = vector(24)*0
let d_move = vector(24)*0
let kick = vector(24)*0
let wrong = 0
let ties = 0
let c = 0
foreach name low_p6 low_m6 low_p2 high_p6 high_m6 high_p2
  meas tran a_ref find v(a_$name) at=$&t_ref_a
  let up_bits = 0
  let down_bits = 0
  let k = 0
  while k < 4
    let te = t_end[k]
    let ts = te - tclk
    let tb = t_ref[k]
    meas tran a_end find v(a_$name) at=$&te
    meas tran b_end find v(b_$name) at=$&te
    meas tran a_start find v(a_$name) at=$&ts
    meas tran b_start find v(b_$name) at=$&ts
    meas tran a_b find v(a_$name) at=$&tb
    meas tran b_b find v(b_$name) at=$&tb
    meas tran bit_v find v(cmp_$name) at=$&te
    let i = 4*c + k
    let a_move[i] = abs(a_end - a_ref)
    let d_move[i] = abs((b_end - a_end) - (b_b - a_b))
    let kick[i] = abs((b_end - a_end) - (b_start - a_start))
    let step = step_up[c]
    if k > 1
      let step = -step_up[c]
    end
    let bit = bit_v gt half
    let b_above = step gt 0
    let expect = b_above
    if swapped[k] = 0
      let expect = 1 - b_above
    end
    let hit = bit eq expect
    if k < 2
      let up_bits = up_bits + hit
    else
      let down_bits = down_bits + hit
    end
    let k = k + 1
  end

  * A trial whose two strobes agree on the wrong side is a wrong decision;
  * two strobes that disagree are a tie, which the offset alone can cause.
  let wrong = wrong + (up_bits eq 0) + (down_bits eq 0)
  let ties = ties + (up_bits eq 1) + (down_bits eq 1)
  let k = 0
  while k < 4
    let i = 4*c + k
    let a_ratio[c] = a_ratio[c] + (a_move[i] - a_ratio[c])*(a_move[i] gt a_ratio[c])
    let d_ratio[c] = d_ratio[c] + (d_move[i] - d_ratio[c])*(d_move[i] gt d_ratio[c])
    let k = k + 1
  end
  let a_ratio[c] = a_ratio[c]/abs(step_up[c])
  let d_ratio[c] = d_ratio[c]/abs(step_up[c])
  let ar = a_ratio[c]
  let dr = d_ratio[c]
  echo "hold_a_ratio_$name = $&ar"
  echo "diff_ratio_$name = $&dr"
  let c = c + 1
end

let hold_a_move_mv = vecmax(a_move)*1e3
let diff_move_mv = vecmax(d_move)*1e3
let strobe_diff_kick_mv = vecmax(kick)*1e3
let hold_a_move_ratio = vecmax(a_ratio)
let diff_move_ratio = vecmax(d_ratio)
echo "hold_a_move_mv = $&hold_a_move_mv"
echo "diff_move_mv = $&diff_move_mv"
echo "strobe_diff_kick_mv = $&strobe_diff_kick_mv"
echo "hold_a_move_ratio = $&hold_a_move_ratio"
echo "diff_move_ratio = $&diff_move_ratio"
echo "wrong_trials = $&wrong"
echo "tied_trials = $&ties"
print a_move d_move

* WIDE CASE
* Across the first swap edge each hold shares the input capacitance Cx,
* charged to the other hold, so their difference drops by 2 Cx (B - A) / C, with C the 2 pF hold.
let t_before = 5*tclk - 0.3e-9
let t_after = 5.5*tclk
meas tran wa_ref find v(a_wide) at=$&t_ref_a
meas tran wa_before find v(a_wide) at=$&t_before
meas tran wb_before find v(b_wide) at=$&t_before
meas tran wa_after find v(a_wide) at=$&t_after
meas tran wb_after find v(b_wide) at=$&t_after
let wide_cx_ff = ((wa_after - wa_before) - (wb_after - wb_before))/(2*(wb_before - wa_before))*2e-12*1e15
let wide_a_move = 0
let k = 0
while k < 4
  let te = t_end[k]
  meas tran wa_end find v(a_wide) at=$&te
  let wide_a_move = wide_a_move + (abs(wa_end - wa_ref) - wide_a_move)*(abs(wa_end - wa_ref) gt wide_a_move)
  let k = k + 1
end
let wide_hold_a_move_mv = wide_a_move*1e3
echo "wide_hold_a_move_mv = $&wide_hold_a_move_mv"
echo "cx_ff = $&wide_cx_ff"
.endc
.end
