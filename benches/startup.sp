start-up of bias, gm1, gm2n, gm2r and dda from a supply ramp

.include ../spice/transconductors.spice

* SUPPLY RAMP, LOs OFF
Vdd vdd 0 pwl(0 0 100n {vdd})
Xbias vdd 0 vbp vbn vlo bias

* CHAIN
* The notch core and tanks are left out; resistors to vss stand in for their loads.
Rsp rf_p 0 50
Rsn rf_n 0 50
Xgm1 vdd 0 vbp rf_p rf_n bp_p bp_n gm1
Xlb1 bp_p 0 0 rppd w=4u l=3.6u b=0
Xlb2 bp_n 0 0 rppd w=4u l=3.6u b=0
Xgm2n vdd 0 vbp bp_p bp_n vn_p vn_n gm2n
Xgm2r vdd 0 vbp bp_p bp_n vr_p vr_n gm2r
Xln1 vn_p 0 0 rppd w=4u l=3.6u b=0
Xln2 vn_n 0 0 rppd w=4u l=3.6u b=0
Xlr1 vr_p 0 0 rppd w=4u l=3.6u b=0
Xlr2 vr_n 0 0 rppd w=4u l=3.6u b=0
Xdda vdd 0 vbp vr_p vr_n vn_p vn_n out_p out_n dda

* LNA AND ENVELOPE LOAD
Xlna out_p out_n 0 rppd w=0.5u l=9.6u b=0
Xclp out_p 0 cap_cmim w=12.9u l=12.9u
Xcln out_n 0 cap_cmim w=12.9u l=12.9u
Xcep out_p 0 cap_cmim w=8.2u l=8.2u
Xcen out_n 0 cap_cmim w=8.2u l=8.2u

.control
save vdd i(Vdd) vbp vbn vlo xgm1.xheader.gate xgm1.vdd_h xgm1.gin_p xgm1.gout_p xgm1.gout_n xgm2n.xheader.gate xgm2n.vdd_h xgm2n.gout_p xgm2n.gout_n xgm2r.xheader.gate xgm2r.vdd_h xgm2r.gout_p xgm2r.gout_n xdda.xcore.tbias xdda.cm out_p out_n
tran 0.2n 1.2u uic

* SETTLING TO 1% OF THE FINAL VALUE
* A node that still moves by more than 0.2% over the last 200 ns has not settled, and
* counts as settling at the end of the run.
let t_end = time[length(time) - 1]
let ramp_end = 100n
let worst = 0
foreach node vbp vbn vlo xgm1.xheader.gate xgm1.vdd_h xgm1.gin_p xgm1.gout_p xgm1.gout_n xgm2n.xheader.gate xgm2n.vdd_h xgm2n.gout_p xgm2n.gout_n xgm2r.xheader.gate xgm2r.vdd_h xgm2r.gout_p xgm2r.gout_n xdda.xcore.tbias xdda.cm out_p out_n
  let x = v($node)
  let n = length(x)
  let final = x[n - 1]
  let band = 0.01*abs(final)
  let i = n - 1
  let last = 0
  while i > 0
    if abs(x[i] - final) > band
      let last = time[i]
      break
    end
    let i = i - 1
  end
  let i = n - 1
  while time[i] > t_end - 200n
    let i = i - 1
  end
  if abs(x[i] - final) > 0.002*abs(final)
    let last = t_end
  end
  echo "node $node final $&final settled at $&last"
  if last > worst
    let worst = last
  end
end
let settle_ns = 1e9*(worst - ramp_end)
echo "settle_ns = $&settle_ns"

* SUPPLY POWER OVER THE LAST 100 NS, NO SIGNAL
meas tran supply_a avg i(Vdd) from=1.1u to=1.2u
let frontend_mw = -1e3*supply_a*v(vdd)[length(time) - 1]
echo "frontend_mw = $&frontend_mw"
.endc
.end
