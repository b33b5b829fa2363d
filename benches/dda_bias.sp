dda tail current and gain into the LNA load

.param fin=900e6 vin=5m

* SUPPLY
* Vstep lifts the supply by 10 mV for the second run, and carries a 10 mV 50 MHz tone in the third.
Vdd vsup 0 {vdd}
Vstep vdd vsup dc 0 sin(0 0 50e6)
Vbias vdd vdd_bias 0
Vamp vdd vdd_amp 0
Xbias vdd_bias 0 vbp vbn vlo bias

* INPUTS
* Reference branch driven, notch branch held at 0 V through the same source resistance.
Vrp srp 0 dc 0 ac 0.5 sin(0 {vin} {fin})
Vrn srn 0 dc 0 ac -0.5 sin(0 {-vin} {fin})
Rrp srp inr_p 100
Rrn srn inr_n 100
Rnp inn_p 0 100
Rnn inn_n 0 100
Xdda vdd_amp 0 vbp inr_p inr_n inn_p inn_n out_p out_n dda

* LNA AND ENVELOPE LOAD
Xlna out_p out_n 0 rppd w=0.5u l=9.6u b=0     ; 5 kohm differential
Xclp out_p 0 cap_cmim w=12.9u l=12.9u         ; 250 fF
Xcln out_n 0 cap_cmim w=12.9u l=12.9u
Xcep out_p 0 cap_cmim w=8.2u l=8.2u           ; envelope input, 100 fF
Xcen out_n 0 cap_cmim w=8.2u l=8.2u

.control
save vdd inr_p inr_n out_p out_n i(Vamp) xdda.xcore.tail_r
let f = 900e6
foreach run 0 1 2
  if $run = 1
    alter @Vstep[dc] = 0.01
    alter @Vstep[sin] = [ 0.01 0 50e6 ]
  end
  if $run = 2
    alter @Vstep[dc] = 0
    alter @Vstep[sin] = [ 0 0.01 50e6 ]
  end
  tran 10p 200n 40n
  linearize

* AMPLITUDES AT 900 MHZ OVER THE LAST 160 NS
  let cs = cos(2*pi*f*time)
  let sn = sin(2*pi*f*time)
  let vi = v(inr_p) - v(inr_n)
  let vo = v(out_p) - v(out_n)
  let ai = 2*sqrt(mean(vi*cs)^2 + mean(vi*sn)^2)
  let ao = 2*sqrt(mean(vo*cs)^2 + mean(vo*sn)^2)
  let a = ao/ai
  let c850 = cos(2*pi*850e6*time)
  let s850 = sin(2*pi*850e6*time)
  let c950 = cos(2*pi*950e6*time)
  let s950 = sin(2*pi*950e6*time)
  let sb = sqrt(mean(vo*c850)^2 + mean(vo*s850)^2) + sqrt(mean(vo*c950)^2 + mean(vo*s950)^2)
  let m = 100*2*sb/ao
  set m_$run = "$&m"
  let isup = mean(i(Vamp))
  let cm = mean((v(out_p) + v(out_n))/2)
  let vt = mean(v(xdda.xcore.tail_r))
  let vs = mean(v(vdd))
  set a_$run = "$&a"
  set i_$run = "$&isup"
  set cm_$run = "$&cm"
  set vt_$run = "$&vt"
  set vs_$run = "$&vs"
end

* FIGURES
* Each pair's tail takes half of the supply current, less the small common-mode pull-up.
let dda_gain_db = 20*log10($a_0)
let dda_supply_pct = 100*($a_1/$a_0 - 1)
let dda_tail_ua = 1e6*$i_0/2
let dda_mw = 1e3*$i_0*$vs_0
echo "dda_gain_db = $&dda_gain_db"
echo "dda_supply_pct = $&dda_supply_pct"
echo "dda_tone_pct = $m_2"
echo "dda_tail_ua = $&dda_tail_ua"
echo "dda_mw = $&dda_mw"
echo "dda_out_cm = $cm_0"
echo "dda_tail_v = $vt_0"

* SMALL-SIGNAL BANDWIDTH
* The amplifier is not switched, so an AC sweep is valid here.
alter @Vstep[sin] = [ 0 0 50e6 ]
ac dec 40 1e7 2e10
let g = db((v(out_p) - v(out_n))/(v(inr_p) - v(inr_n)))
let g3 = g[0] - 3
let k = 0
while g[k] > g3
  let k = k + 1
end
let dda_bw_ghz = real(frequency[k])/1e9
echo "dda_bw_ghz = $&dda_bw_ghz"
.endc
.end
