Envelope and comparator deciding between the residues of the best code and its neighbours, with the tank images and LO beats

.param tclk=17.7778n settle=24 frame=29

* LEVELS AT THE DETECTOR INPUT
* Per side at the -21 dBm pilot, from the whole chain at the best code. The residue is
* F in quadrature plus the code's distance from the null times the step, and the best
* code sits 0.18 step below the null. The corner is told by its supply. Each source
* is raised by the loss of its own 300 ohm into the detector's input (a typical run),
* so that in_p and in_n carry the levels of the whole chain.
.param corner={vdd < 1.14 ? 1 : (vdd > 1.26 ? 2 : 0)}
.param residue_floor={1.046*(corner == 1 ? 1.03m : (corner == 2 ? 2.2m : 0.94m))} step={1.046*1.1m}
.param image3={1.092*(corner == 1 ? 6.98m : (corner == 2 ? 14.09m : 12.14m))}    ; 2550 MHz
.param image5={1.184*(corner == 1 ? 2.21m : (corner == 2 ? 5.48m : 4.31m))}      ; 4250 MHz
.param image_b={1.100*(corner == 1 ? 1.24m : (corner == 2 ? 4.16m : 3.23m))}     ; 2750 MHz, tank B
.param phase_best={3.14159265 - atan(residue_floor/(0.18*step))}
* LO beats at the filter output, per side: read 400 to 700 ns into a run of the whole
* chain at code 18 with the pilot, with the filter's blocks of commit 1cbfe9f (outside CI).
* They are the pilot's 50 MHz beat with the 900 MHz LO, its beats at 250 and 450 MHz, and
* the 4250 and 2550 MHz images moved by tank B's 3600 MHz to 650 and 1050 MHz. Those above
* 200 MHz are raised by an estimate of the loss into the detector's input, from 1.02 at
* 250 MHz to 1.05 at 1050 MHz after the 1.046 of a typical run at 850 MHz.
.param beat50={corner == 1 ? 51.3u : (corner == 2 ? 11.2u : 39.3u)}
.param beat250={1.02*(corner == 1 ? 37.5u : (corner == 2 ? 45.7u : 48.4u))}
.param beat450={1.03*(corner == 1 ? 39.7u : (corner == 2 ? 82.0u : 117u))}
.param beat650={1.04*(corner == 1 ? 151u : (corner == 2 ? 141u : 216u))}
.param beat1050={1.05*(corner == 1 ? 175u : (corner == 2 ? 288u : 330u))}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vcal_supply vdd vdd_cal 0                                                  ; measures the calibration path
Xbias vdd 0 vbp vbn vlo bias

* RESIDUE AND IMAGES
* Hold A sees the first code and hold B the second (in steps from the best code):
*   frame     1   2   3   4   5   6   7   8   9   10   11
*   A         0  +1   0  -1   0  -2   0   0   0    0    0
*   B        +1   0  -1   0  +2   0   0   0  +1   +1   +1
*   theta     0   0   0   0   0   0   0   0  90  180  270
* theta is the images' phase against the best code's third and fifth harmonics.
* Frames 12 and 13 repeat frame 8 with a disturbance 1 ns after the code change
* instant, while hold B tracks: a 5 mV, 5 ns differential pulse in frame 12 and a
* 20 mV common-mode step, which stays, in frame 13.
Vcode code 0 pwl(
+ 0.000n -0.18 640.001n -0.18 641.001n 0.82 942.223n 0.82 943.223n 0.82 1155.557n 0.82
+ 1156.557n -0.18 1457.780n -0.18 1458.780n -0.18 1671.113n -0.18 1672.113n -1.18 1973.336n -1.18
+ 1974.336n -1.18 2186.669n -1.18 2187.669n -0.18 2488.892n -0.18 2489.892n -0.18 2702.226n -0.18
+ 2703.226n 1.82 3004.448n 1.82 3005.448n -2.18 3217.782n -2.18 3218.782n -0.18 3520.004n -0.18
+ 3521.004n -0.18 3733.338n -0.18 3734.338n -0.18 4035.561n -0.18 4036.561n -0.18 4248.894n -0.18
+ 4249.894n -0.18 4551.117n -0.18 4552.117n -0.18 4764.450n -0.18 4765.450n 0.82 5066.673n 0.82
+ 5067.673n -0.18 5280.007n -0.18 5281.007n 0.82 5582.229n 0.82 5583.229n -0.18 5795.563n -0.18
+ 5796.563n 0.82 6097.785n 0.82 6098.785n -0.18
+ )
Vtheta theta 0 pwl(
+ 0.000n 0 942.223n 0 943.223n 0 1457.780n 0 1458.780n 0 1973.336n 0
+ 1974.336n 0 2488.892n 0 2489.892n 0 3004.448n 0 3005.448n 0 3520.004n 0
+ 3521.004n 0 4035.561n 0 4036.561n 0 4551.117n 0 4552.117n 90 5066.673n 90
+ 5067.673n 180 5582.229n 180 5583.229n 270 6097.785n 270 6098.785n 0
+ )
Vpulse pulse 0 pwl(0 0 6312.119n 0 6313.119n 5m 6317.119n 5m 6318.119n 0)
Vcommon common 0 pwl(0 0 6827.675n 0 6828.675n 20m)
Bd diff 0 v = v(code)*{step}*sin(2*pi*850e6*time) + {residue_floor}*cos(2*pi*850e6*time)
+ + {image3}*sin(2*pi*2550e6*time + 3*{phase_best} + v(theta)*pi/180)
+ + {image5}*sin(2*pi*4250e6*time + 5*{phase_best} + v(theta)*pi/180)
+ + {image_b}*sin(2*pi*2750e6*time + v(theta)*pi/180)
+ + {beat50}*sin(2*pi*50e6*time) + {beat250}*sin(2*pi*250e6*time) + {beat450}*sin(2*pi*450e6*time)
+ + {beat650}*sin(2*pi*650e6*time) + {beat1050}*sin(2*pi*1050e6*time)
Bp src_p 0 v = {vdd/2} + v(common) + v(diff) + v(pulse)/2
Bn src_n 0 v = {vdd/2} + v(common) - v(diff) - v(pulse)/2
Vac_p src_p ac_p dc 0 ac 0.5                                               ; the chain's band shape
Vac_n src_n ac_n dc 0 ac -0.5
Rp ac_p in_p 300
Rn ac_n in_n 300

* CONTROLS
* Both holds track through the settling wait, then each frame has hold A closed for
* 12 cycles, the code change, hold B closed for 12 cycles, a guard cycle, a strobe,
* swap high and a second strobe. cal_en drops after the last frame.
Vcal cal_src 0 pwl(
+ 0.000n {vdd} 7128.898n {vdd} 7128.978n 0
+ )
Vsa sa_src 0 pwl(
+ 0.000n {vdd} 640.001n {vdd} 640.081n 0 942.223n 0 942.303n {vdd} 1155.557n {vdd}
+ 1155.637n 0 1457.780n 0 1457.860n {vdd} 1671.113n {vdd} 1671.193n 0 1973.336n 0
+ 1973.416n {vdd} 2186.669n {vdd} 2186.749n 0 2488.892n 0 2488.972n {vdd} 2702.226n {vdd}
+ 2702.306n 0 3004.448n 0 3004.528n {vdd} 3217.782n {vdd} 3217.862n 0 3520.004n 0
+ 3520.084n {vdd} 3733.338n {vdd} 3733.418n 0 4035.561n 0 4035.641n {vdd} 4248.894n {vdd}
+ 4248.974n 0 4551.117n 0 4551.197n {vdd} 4764.450n {vdd} 4764.530n 0 5066.673n 0
+ 5066.753n {vdd} 5280.007n {vdd} 5280.087n 0 5582.229n 0 5582.309n {vdd} 5795.563n {vdd}
+ 5795.643n 0 6097.785n 0 6097.865n {vdd} 6311.119n {vdd} 6311.199n 0 6613.342n 0 6613.422n {vdd}
+ 6826.675n {vdd} 6826.755n 0
+ )
Vsb sb_src 0 pwl(
+ 0.000n {vdd} 426.667n {vdd} 426.747n 0 640.001n 0 640.081n {vdd} 853.334n {vdd}
+ 853.414n 0 1155.557n 0 1155.637n {vdd} 1368.891n {vdd} 1368.971n 0 1671.113n 0
+ 1671.193n {vdd} 1884.447n {vdd} 1884.527n 0 2186.669n 0 2186.749n {vdd} 2400.003n {vdd}
+ 2400.083n 0 2702.226n 0 2702.306n {vdd} 2915.559n {vdd} 2915.639n 0 3217.782n 0
+ 3217.862n {vdd} 3431.115n {vdd} 3431.195n 0 3733.338n 0 3733.418n {vdd} 3946.672n {vdd}
+ 3946.752n 0 4248.894n 0 4248.974n {vdd} 4462.228n {vdd} 4462.308n 0 4764.450n 0
+ 4764.530n {vdd} 4977.784n {vdd} 4977.864n 0 5280.007n 0 5280.087n {vdd} 5493.340n {vdd}
+ 5493.420n 0 5795.563n 0 5795.643n {vdd} 6008.896n {vdd} 6008.976n 0
+ 6311.119n 0 6311.199n {vdd} 6524.453n {vdd} 6524.533n 0 6826.675n 0 6826.755n {vdd}
+ 7040.009n {vdd} 7040.089n 0
+ )
Vst st_src 0 pwl(
+ 0.000n 0 871.112n 0 871.192n {vdd} 888.890n {vdd} 888.970n 0 906.668n 0
+ 906.748n {vdd} 924.446n {vdd} 924.526n 0 1386.668n 0 1386.748n {vdd} 1404.446n {vdd}
+ 1404.526n 0 1422.224n 0 1422.304n {vdd} 1440.002n {vdd} 1440.082n 0 1902.225n 0
+ 1902.305n {vdd} 1920.002n {vdd} 1920.082n 0 1937.780n 0 1937.860n {vdd} 1955.558n {vdd}
+ 1955.638n 0 2417.781n 0 2417.861n {vdd} 2435.559n {vdd} 2435.639n 0 2453.336n 0
+ 2453.416n {vdd} 2471.114n {vdd} 2471.194n 0 2933.337n 0 2933.417n {vdd} 2951.115n {vdd}
+ 2951.195n 0 2968.893n 0 2968.973n {vdd} 2986.670n {vdd} 2986.750n 0 3448.893n 0
+ 3448.973n {vdd} 3466.671n {vdd} 3466.751n 0 3484.449n 0 3484.529n {vdd} 3502.227n {vdd}
+ 3502.307n 0 3964.449n 0 3964.529n {vdd} 3982.227n {vdd} 3982.307n 0 4000.005n 0
+ 4000.085n {vdd} 4017.783n {vdd} 4017.863n 0 4480.006n 0 4480.086n {vdd} 4497.783n {vdd}
+ 4497.863n 0 4515.561n 0 4515.641n {vdd} 4533.339n {vdd} 4533.419n 0 4995.562n 0
+ 4995.642n {vdd} 5013.340n {vdd} 5013.420n 0 5031.117n 0 5031.197n {vdd} 5048.895n {vdd}
+ 5048.975n 0 5511.118n 0 5511.198n {vdd} 5528.896n {vdd} 5528.976n 0 5546.674n 0
+ 5546.754n {vdd} 5564.451n {vdd} 5564.531n 0 6026.674n 0 6026.754n {vdd} 6044.452n {vdd}
+ 6044.532n 0 6062.230n 0 6062.310n {vdd} 6080.008n {vdd} 6080.088n 0
+ 6542.230n 0 6542.310n {vdd} 6560.008n {vdd} 6560.088n 0 6577.786n 0 6577.866n {vdd}
+ 6595.564n {vdd} 6595.644n 0 7057.787n 0 7057.867n {vdd} 7075.564n {vdd} 7075.644n 0
+ 7093.342n 0 7093.422n {vdd} 7111.120n {vdd} 7111.200n 0
+ )
Vsw sw_src 0 pwl(
+ 0.000n 0 888.890n 0 888.970n {vdd} 924.446n {vdd} 924.526n 0 1404.446n 0
+ 1404.526n {vdd} 1440.002n {vdd} 1440.082n 0 1920.002n 0 1920.082n {vdd} 1955.558n {vdd}
+ 1955.638n 0 2435.559n 0 2435.639n {vdd} 2471.114n {vdd} 2471.194n 0 2951.115n 0
+ 2951.195n {vdd} 2986.670n {vdd} 2986.750n 0 3466.671n 0 3466.751n {vdd} 3502.227n {vdd}
+ 3502.307n 0 3982.227n 0 3982.307n {vdd} 4017.783n {vdd} 4017.863n 0 4497.783n 0
+ 4497.863n {vdd} 4533.339n {vdd} 4533.419n 0 5013.340n 0 5013.420n {vdd} 5048.895n {vdd}
+ 5048.975n 0 5528.896n 0 5528.976n {vdd} 5564.451n {vdd} 5564.531n 0 6044.452n 0
+ 6044.532n {vdd} 6080.008n {vdd} 6080.088n 0
+ 6560.008n 0 6560.088n {vdd} 6595.564n {vdd} 6595.644n 0 7075.564n 0 7075.644n {vdd}
+ 7111.120n {vdd} 7111.200n 0
+ )
Xbc cal_en cal_src vdd 0 sg13g2_buf_1
Xba sample_a sa_src vdd 0 sg13g2_buf_1
Xbb sample_b sb_src vdd 0 sg13g2_buf_1
Xbs strobe st_src vdd 0 sg13g2_buf_1
Xbw swap sw_src vdd 0 sg13g2_buf_1

* DETECTOR
Xenv vdd_cal 0 vbp vbn cal_en in_p in_n sample_a sample_b hold_a hold_b envelope
Xcmp vdd_cal 0 vbn cal_en hold_a hold_b strobe swap cmp comparator

.control
set num_threads=1
save v(vdd) v(hold_a) v(hold_b) v(cmp) v(xenv.qp) v(xenv.qn) v(xenv.rect) v(in_p) v(in_n) i(vcal_supply)
tran 20p 7230n 0 40p

* SPECTRUM AT THE SQUARER INPUT
* A 20 ns window in frame 8 at the best code, where 850, 2550, 2750 and 4250 MHz
* are whole bins. The post script reads it.
linearize v(xenv.qp) v(xenv.qn) v(in_p) v(in_n) v(xenv.rect)
set wr_singlescale
set wr_vecnames
wrdata rectifier_input.dat v(xenv.qp) v(xenv.qn) v(in_p) v(in_n) v(xenv.rect)
setplot tran1
meas tran supply find v(vdd) at=100n

* DECISIONS
* B below A in frames 2, 4 and 6: the first strobe must read 1 and the swapped one 0,
* and the reverse in the other frames. Frames 7, 8, 12 and 13 are ties.
let tclk = 17.7778e-9
let lower = vector(13)*0
let lower[1] = 1
let lower[3] = 1
let lower[5] = 1
let held_a = vector(13)*0
let held_b = vector(13)*0
let wrong = 0
let one_step = 1000
let two_step = 1000
let half = supply/2
let i = 0
while i < 13
  let start = (24 + 29*i)*tclk
  let t_hold = start + 25*tclk - 1e-9
  let t_first = start + 26*tclk - 1e-9
  let t_second = start + 28*tclk - 1e-9
  meas tran first find v(cmp) at=$&t_first
  meas tran second find v(cmp) at=$&t_second
  meas tran a_now find v(hold_a) at=$&t_hold
  meas tran b_now find v(hold_b) at=$&t_hold
  let held_a[i] = a_now
  let held_b[i] = b_now
  let margin = (a_now - b_now)*1e3
  if lower[i] eq 0
    let margin = -margin
    let right = (first lt half) and (second gt half)
  else
    let right = (first gt half) and (second lt half)
  end
  if i ne 6 and i ne 7 and i lt 11
    if right eq 0
      let wrong = wrong + 1
    end
  end
  if i lt 4 or i gt 7
    if i lt 11 and margin lt one_step
      let one_step = margin
    end
  end
  if i eq 4 or i eq 5
    if margin lt two_step
      let two_step = margin
    end
  end
  echo frame $&i held_a $&a_now held_b $&b_now difference $&margin mV first $&first second $&second
  let i = i + 1
end

* SETTLING AND HOLD MISMATCH
* Hold B in frame 6 and hold A in frame 7 track the best code after holding a code two
* steps away. Frame 8 holds the best code on both, each after holding it already.
let settle_b = abs(held_b[5] - held_b[7])*1e3
let settle_a = abs(held_a[6] - held_a[7])*1e3
let settle_error = settle_a
if settle_b gt settle_a
  let settle_error = settle_b
end
let settle_fraction = settle_error/one_step
let hold_mismatch = (held_a[7] - held_b[7])*1e3
let hold_low = vecmin(held_a)
if vecmin(held_b) lt hold_low
  let hold_low = vecmin(held_b)
end
let hold_high = vecmax(held_a)
if vecmax(held_b) gt hold_high
  let hold_high = vecmax(held_b)
end

* IMAGE PHASE
* Frames 1, 9, 10 and 11 hold the best code and the next one up with the images at
* 0, 90, 180 and 270 degrees.
let phase_a = vector(4)
let phase_a[0] = held_a[0]
let phase_a[1] = held_a[8]
let phase_a[2] = held_a[9]
let phase_a[3] = held_a[10]
let phase_step = vector(4)
let phase_step[0] = held_b[0] - held_a[0]
let phase_step[1] = held_b[8] - held_a[8]
let phase_step[2] = held_b[9] - held_a[9]
let phase_step[3] = held_b[10] - held_a[10]
let phase_held_spread = (vecmax(phase_a) - vecmin(phase_a))*1e3
let phase_step_spread = (vecmax(phase_step) - vecmin(phase_step))*1e3

* DISTURBANCES
* Held values of frames 12 and 13 against the undisturbed frame 8. The post script
* reads how long the rectifier takes to return.
let pulse_shift_b = abs(held_b[11] - held_b[7])*1e3
let pulse_shift_a = abs(held_a[11] - held_a[7])*1e3
let common_shift_b = abs(held_b[12] - held_b[7])*1e3
let common_shift_a = abs(held_a[12] - held_a[7])*1e3

* POWER
meas tran cal_current avg i(vcal_supply) from=4035n to=4551n
meas tran off_current avg i(vcal_supply) from=7190n to=7230n
let cal_path = cal_current*supply*1e3
let cal_off = off_current*supply*1e6

echo "decisions_wrong = $&wrong"
echo "margin_one_step_mv = $&one_step"
echo "margin_two_steps_mv = $&two_step"
echo "settle_error_mv = $&settle_error"
echo "settle_fraction = $&settle_fraction"
echo "hold_mismatch_mv = $&hold_mismatch"
echo "hold_low_v = $&hold_low"
echo "hold_high_v = $&hold_high"
echo "phase_held_spread_mv = $&phase_held_spread"
echo "phase_step_spread_mv = $&phase_step_spread"
echo "pulse_hold_b_shift_mv = $&pulse_shift_b"
echo "pulse_hold_a_shift_mv = $&pulse_shift_a"
echo "common_hold_b_shift_mv = $&common_shift_b"
echo "common_hold_a_shift_mv = $&common_shift_a"
echo "cal_path_mw = $&cal_path"
echo "cal_off_uw = $&cal_off"

* BAND SHAPE
* Gain from the sources to the squarer's input at the operating point with cal_en
* high. Below 100 MHz the chain must gain less than at 850 MHz: the 50 MHz beat at
* the filter output lies only 27 / 31 / 43 dB under the residue at slow_cold /
* typical / fast_hot.
op
ac dec 50 10meg 6g
let squarer_db = db(v(xenv.qp) - v(xenv.qn))
meas ac gain_850 find squarer_db at=850e6
meas ac gain_2550 find squarer_db at=2550e6
meas ac peak_low max squarer_db from=10e6 to=100e6
meas ac peak_all max squarer_db from=10e6 to=6e9
let low_rejection = gain_850 - peak_low
let rejection_2550 = gain_850 - gain_2550
let peak_over_850 = peak_all - gain_850
echo "chain_gain_850_db = $&gain_850"
echo "low_band_rejection_db = $&low_rejection"
echo "rejection_2550_db = $&rejection_2550"
echo "peak_over_850_db = $&peak_over_850"
.endc
.end
