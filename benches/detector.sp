Envelope and comparator deciding between the residues of the best code and one and two steps away

.param tclk=17.7778n frame={32*tclk} start=150n edge=80p

* RESIDUES PER SIDE AT THE CALIBRATION PILOT
* The whole bench's estimate at typical with the -21 dBm pilot: the best code, its nearer neighbour
* one step away, and two steps away.
.param best=1.07m one=1.29m two=1.82m

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xbias vdd 0 vbp vbn vlo bias

* RESIDUE SOURCE
* An 850 MHz tone per side through 300 ohm, its amplitude stepped per frame.
* Hold A sees the first value and hold B the second.
*   frame   1     2     3     4     5     6     7       8
*   A      best  one   best  two   one   two   4*two   best
*   B      one   best  two   best  two   one   best    best
* Frame 7 steps the residue down by far more than a step when the code changes,
* and frame 8 holds the same residue long settled on both holds.
Vamp amp 0 pwl(
+ 0.000n {best} 363.333n {best} 364.333n {one} 717.889n {one} 718.889n {one} 932.222n {one}
+ 933.222n {best} 1286.778n {best} 1287.778n {best} 1501.111n {best} 1502.111n {two} 1855.667n {two}
+ 1856.667n {two} 2070.000n {two} 2071.000n {best} 2424.556n {best} 2425.556n {one} 2638.889n {one}
+ 2639.889n {two} 2993.444n {two} 2994.444n {two} 3207.778n {two} 3208.778n {one} 3562.333n {one}
+ 3563.333n {4*two} 3776.667n {4*two} 3777.667n {best} 4131.222n {best} 4132.222n {best} 4345.556n {best}
+ 4346.556n {best} 4700.111n {best})
Bp src_p 0 v = {vdd/2} + v(amp)*sin(2*pi*850e6*time)
Bn src_n 0 v = {vdd/2} - v(amp)*sin(2*pi*850e6*time)
Rp src_p in_p 300
Rn src_n in_n 300

* CONTROLS
* The step search's timing in each 32-cycle frame: hold A closed in cycles
* 8 to 11, the code changes at 12, hold B closed in 20 to 23, strobes in 25
* and 27, swap high in 26 and 27.
Vcal cal_src 0 {vdd}
Vsa sa_src 0 pulse(0 {vdd} {start+8*tclk} {edge} {edge} {4*tclk-edge} {frame})
Vsb sb_src 0 pulse(0 {vdd} {start+20*tclk} {edge} {edge} {4*tclk-edge} {frame})
Vst1 st_src st_mid pulse(0 {vdd} {start+25*tclk} {edge} {edge} {tclk-edge} {frame})
Vst2 st_mid 0 pulse(0 {vdd} {start+27*tclk} {edge} {edge} {tclk-edge} {frame})
Vsw sw_src 0 pulse(0 {vdd} {start+26*tclk} {edge} {edge} {2*tclk-edge} {frame})
Xbc cal_en cal_src vdd 0 sg13g2_buf_1
Xba sample_a sa_src vdd 0 sg13g2_buf_1
Xbb sample_b sb_src vdd 0 sg13g2_buf_1
Xbs strobe st_src vdd 0 sg13g2_buf_1
Xbw swap sw_src vdd 0 sg13g2_buf_1

* DETECTOR
Xenv vdd 0 vbp vbn cal_en in_p in_n sample_a sample_b hold_a hold_b envelope
Xcmp vdd 0 vbn cal_en hold_a hold_b strobe swap cmp comparator

.control
set num_threads=1
save v(hold_a) v(hold_b) v(cmp) v(vdd)
tran 40p 4711n 0 40p

* DECISIONS
* Hold B lower than hold A is the right answer in frames 2, 4, 6 and 7: then
* the first strobe must read 1 and the swapped one 0, elsewhere the reverse.
* Frame 8 is a tie and only gives the settling error (hold B of frame 7
* against hold B of frame 8) and the mismatch of the two holds.
let tclk = 17.7778e-9
let frame = 32*tclk
meas tran supply find v(vdd) at=100n
let half = supply/2
let expected = 0*vector(7)
let expected[1] = 1
let expected[3] = 1
let expected[5] = 1
let expected[6] = 1
let wrong = 0
let one_step = 1000
let two_step = 1000
let i = 0
while i < 7
  let t_hold = 150e-9 + i*frame + 25*tclk - 1e-9
  let t_first = 150e-9 + i*frame + 26*tclk - 1e-9
  let t_second = 150e-9 + i*frame + 28*tclk - 1e-9
  meas tran first find v(cmp) at=$&t_first
  meas tran second find v(cmp) at=$&t_second
  meas tran held_a find v(hold_a) at=$&t_hold
  meas tran held_b find v(hold_b) at=$&t_hold
  let says_lower = (first gt half) and (second lt half)
  let says_higher = (first lt half) and (second gt half)
  let margin = (held_a - held_b)*1e3
  if expected[i] eq 0
    let right = says_higher
    let margin = -margin
  else
    let right = says_lower
  end
  if right eq 0
    let wrong = wrong + 1
  end
  if i lt 2
    if margin lt one_step
      let one_step = margin
    end
  end
  if i eq 2 or i eq 3
    if margin lt two_step
      let two_step = margin
    end
  end
  echo frame $&i first $&first second $&second held difference $&margin mV right $&right
  let i = i + 1
end

* SETTLING AND HOLD MISMATCH
let t_step = 150e-9 + 6*frame + 25*tclk - 1e-9
let t_tie = 150e-9 + 7*frame + 25*tclk - 1e-9
meas tran stepped_b find v(hold_b) at=$&t_step
meas tran settled_b find v(hold_b) at=$&t_tie
meas tran settled_a find v(hold_a) at=$&t_tie
let settle_error = abs(stepped_b - settled_b)*1e3
let hold_mismatch = (settled_a - settled_b)*1e3
echo "decisions_wrong = $&wrong"
echo "margin_one_step_mv = $&one_step"
echo "margin_two_steps_mv = $&two_step"
echo "settle_error_mv = $&settle_error"
echo "hold_mismatch_mv = $&hold_mismatch"
.endc
.end
