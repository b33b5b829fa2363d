Comparator offset from a slow differential ramp, one decision per strobe

.param tclk=17.7778n edge=80p span=30m steps=120

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xbias vdd 0 vbp vbn vlo bias
Vcal cal_src 0 {cal*vdd}
Xbc cal_en cal_src vdd 0 sg13g2_buf_1
Vsense vdd vdd_cmp 0

* INPUTS
* Common mode near the held voltages; the difference ramps from -span/2 to
* +span/2 over the run, so each strobe sees a new value.
Vcm cm 0 {0.33*vdd}
Vramp diff 0 pwl(0 {-span/2} {steps*tclk} {span/2})
Ea in_a_src cm diff 0 0.5
Eb in_b_src cm diff 0 -0.5
Ra in_a_src in_a 5k
Rb in_b_src in_b 5k
Ca in_a 0 1p
Cb in_b 0 1p

* CONTROLS
Vst st_src 0 pulse(0 {clocked*vdd} {tclk/2} {edge} {edge} {tclk/2-edge} {tclk})
Vsw sw_src 0 {swap*vdd}
Xbs strobe st_src vdd 0 sg13g2_buf_1
Xbw swap_in sw_src vdd 0 sg13g2_buf_1

Xcmp vdd_cmp 0 vbn cal_en in_a in_b strobe swap_in cmp comparator

.param swap=0 cal=1 clocked=1
.control
set num_threads=1
let tclk = 17.7778e-9
let tclk_low_from = 10.25*tclk
let tclk_low_to = 10.45*tclk
save v(cmp) v(diff) v(vdd) v(strobe) i(vsense)
tran 50p 2134n 0 50p
wrdata offset_waves.txt v(cmp) v(diff) v(strobe) i(vsense)
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran t_low when v(cmp)=$&half rise=1 td=30n
meas tran v_low find v(diff) at=t_low

* Static supply with the strobe low, averaged over the second half of a
* low phase, and the mean over the whole ramp
meas tran i_static avg i(vsense) from=$&tclk_low_from to=$&tclk_low_to
meas tran i_mean avg i(vsense) from=30n to=2130n
let comparator_mw = i_static*supply*1e3
let comparator_mean_mw = i_mean*supply*1e3
echo "comparator_mw = $&comparator_mw"
echo "comparator_mean_mw = $&comparator_mean_mw"
set half_level = $&half
set flip_low = $&v_low
alterparam swap=1
reset
tran 50p 2134n 0 50p
meas tran t_high when v(cmp)=$half_level fall=1 td=30n
meas tran v_high find v(diff) at=t_high

* The first run flips where diff equals minus the offset, the swapped run
* where it equals plus the offset; half their difference is the offset.
let offset = (v_high - $flip_low)/2*1e3
let mean_flip = (v_high + $flip_low)/2*1e3
echo "offset_mv = $&offset"
echo "swapped_mean_mv = $&mean_flip"

* CAL_EN LOW
* Short run with the bias gate open and the strobe parked low, as the
* search leaves it; every static current must be gone.
alterparam cal=0
alterparam clocked=0
reset
tran 50p 200n 0 50p
meas tran i_off avg i(vsense) from=150n to=200n
let comparator_off_na = i_off*1e9
echo "comparator_off_na = $&comparator_off_na"
wrdata offset_off_waves.txt v(strobe) i(vsense)
.endc
.end
