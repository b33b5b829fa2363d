dda common-mode feedback loop gain

* dda_core is the amplifier with its common-mode loop open; the probe closes it.
.include ../spice/dda.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xbias vdd 0 vbp vbn vlo bias

* AMPLIFIER, INPUTS AT 0 V THROUGH THE SOURCE RESISTANCE
Rrp inr_p 0 100
Rrn inr_n 0 100
Rnp inn_p 0 100
Rnn inn_n 0 100
Xamp vdd 0 vbp inr_p inr_n inn_p inn_n out_p out_n sense gate dda_core
Vprobe sense gate dc 0 ac 1
Iz 0 gate dc 0 ac 0

* LNA AND ENVELOPE LOAD
Xlna out_p out_n 0 rppd w=0.5u l=9.6u b=0
Xclp out_p 0 cap_cmim w=12.9u l=12.9u
Xcln out_n 0 cap_cmim w=12.9u l=12.9u
Xcep out_p 0 cap_cmim w=8.2u l=8.2u
Xcen out_n 0 cap_cmim w=8.2u l=8.2u

.control
* Middlebrook double injection: T = (Tv*Ti - 1)/(Tv + Ti + 2)
ac dec 40 1e5 5e10
let tv = -v(sense)/v(gate)
alter @Vprobe[acmag] = 0
alter @Iz[acmag] = 1
ac dec 40 1e5 5e10
let ti = -i(Vprobe)/(1 + i(Vprobe))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)

* PHASE MARGIN AT THE LAST UNITY CROSSING
let mt = mag(t)
let ph = 180/pi*cph(t)
let ph = ph - 360*floor((ph[0] + 180)/360)
let n = length(mt)
let i = 0
let found = -1
while i < n - 1
  if mt[i] >= 1
    if mt[i+1] < 1
      let found = i
    end
  end
  let i = i + 1
end
let loop_lf_db = db(mt[0])
if found >= 0
  let phase_margin_deg = 180 + ph[found]
  let crossing_mhz = real(frequency[found])/1e6
else
  let phase_margin_deg = -999
  let crossing_mhz = 0
end
echo "loop_lf_db = $&loop_lf_db"
echo "crossing_mhz = $&crossing_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
