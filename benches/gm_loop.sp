gm_unit resistive feedback loop gain, gm1, gm2r and gm2n

.include ../spice/gm_unit.spice
.include ../spice/transconductors.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xbias vdd 0 vbp vbn vlo bias

* GM1, 50 OHM SOURCE, 250 OHM LOAD PER SIDE
Xh1 vdd 0 vbp vh1 gm1_header
* Only the p side is probed, and the n side does not cancel its supply current as it does in the
* differential mode. The ideal capacitor holds vdd_h as that mode's ground.
Cvh1 vh1 0 1u

* p side, probed
Rs1p in1p 0 50
Xri1p in1p 0 0 rppd w=0.5u l=19u b=0
Xci1p in1p gin1p cap_cmim w=105u l=105u
Xu1p1 vh1 0 gin1p gout1p gm_unit_core
Xu1p2 vh1 0 gin1p gout1p gm_unit_core
Xu1p3 vh1 0 gin1p gout1p gm_unit_core
Xu1p4 vh1 0 gin1p gout1p gm_unit_core
Xu1p5 vh1 0 gin1p gout1p gm_unit_core
Xu1p6 vh1 0 gin1p gout1p gm_unit_core
Xu1p7 vh1 0 gin1p gout1p gm_unit_core
Xu1p8 vh1 0 gin1p gout1p gm_unit_core
Xu1p9 vh1 0 gin1p gout1p gm_unit_core
Xu1p10 vh1 0 gin1p gout1p gm_unit_core
Xf1p1 gout1p fb1 0 gm_unit_feedback
Xf1p2 gout1p fb1 0 gm_unit_feedback
Xf1p3 gout1p fb1 0 gm_unit_feedback
Xf1p4 gout1p fb1 0 gm_unit_feedback
Xf1p5 gout1p fb1 0 gm_unit_feedback
Xf1p6 gout1p fb1 0 gm_unit_feedback
Xf1p7 gout1p fb1 0 gm_unit_feedback
Xf1p8 gout1p fb1 0 gm_unit_feedback
Xf1p9 gout1p fb1 0 gm_unit_feedback
Xf1p10 gout1p fb1 0 gm_unit_feedback
Xco1p gout1p out1p cap_cmim w=73u l=73u
Xro1p out1p 0 0 rppd w=0.5u l=19u b=0
Xrl1p out1p 0 0 rppd w=4u l=3.6u b=0
Vprobe1 fb1 gin1p dc 0 ac 1
Iz1 0 gin1p dc 0 ac 0

* n side
Rs1n in1n 0 50
Xri1n in1n 0 0 rppd w=0.5u l=19u b=0
Xci1n in1n gin1n cap_cmim w=105u l=105u
Xu1n1 vh1 0 gin1n gout1n gm_unit_core
Xu1n2 vh1 0 gin1n gout1n gm_unit_core
Xu1n3 vh1 0 gin1n gout1n gm_unit_core
Xu1n4 vh1 0 gin1n gout1n gm_unit_core
Xu1n5 vh1 0 gin1n gout1n gm_unit_core
Xu1n6 vh1 0 gin1n gout1n gm_unit_core
Xu1n7 vh1 0 gin1n gout1n gm_unit_core
Xu1n8 vh1 0 gin1n gout1n gm_unit_core
Xu1n9 vh1 0 gin1n gout1n gm_unit_core
Xu1n10 vh1 0 gin1n gout1n gm_unit_core
Xf1n1 gout1n gin1n 0 gm_unit_feedback
Xf1n2 gout1n gin1n 0 gm_unit_feedback
Xf1n3 gout1n gin1n 0 gm_unit_feedback
Xf1n4 gout1n gin1n 0 gm_unit_feedback
Xf1n5 gout1n gin1n 0 gm_unit_feedback
Xf1n6 gout1n gin1n 0 gm_unit_feedback
Xf1n7 gout1n gin1n 0 gm_unit_feedback
Xf1n8 gout1n gin1n 0 gm_unit_feedback
Xf1n9 gout1n gin1n 0 gm_unit_feedback
Xf1n10 gout1n gin1n 0 gm_unit_feedback
Xco1n gout1n out1n cap_cmim w=73u l=73u
Xro1n out1n 0 0 rppd w=0.5u l=19u b=0
Xrl1n out1n 0 0 rppd w=4u l=3.6u b=0

* GM2R, 250 OHM SOURCE, 875 OHM LOAD PER SIDE
Xh2 vdd 0 vbp vh2 gm2r_header
Cvh2 vh2 0 1u

* p side, probed
Xrs2p in2p 0 0 rppd w=4u l=3.6u b=0
Xri2p in2p 0 0 rppd w=0.5u l=19u b=0
Xci2p in2p gin2p cap_cmim w=43u l=43u
Xu2p1 vh2 0 gin2p gout2p gm_unit_core fingers=8
Xu2p2 vh2 0 gin2p gout2p gm_unit_core fingers=8
Xf2p1 gout2p fb2 0 gm_unit_feedback
Xf2p2 gout2p fb2 0 gm_unit_feedback
Xco2p gout2p out2p cap_cmim w=31u l=31u
Xro2p out2p 0 0 rppd w=0.5u l=68u b=0
Xrl2p out2p 0 0 rppd w=1u l=3.1u b=0
Vprobe2 fb2 gin2p dc 0 ac 1
Iz2 0 gin2p dc 0 ac 0

* n side
Xrs2n in2n 0 0 rppd w=4u l=3.6u b=0
Xri2n in2n 0 0 rppd w=0.5u l=19u b=0
Xci2n in2n gin2n cap_cmim w=43u l=43u
Xu2n1 vh2 0 gin2n gout2n gm_unit_core fingers=8
Xu2n2 vh2 0 gin2n gout2n gm_unit_core fingers=8
Xf2n1 gout2n gin2n 0 gm_unit_feedback
Xf2n2 gout2n gin2n 0 gm_unit_feedback
Xco2n gout2n out2n cap_cmim w=31u l=31u
Xro2n out2n 0 0 rppd w=0.5u l=68u b=0
Xrl2n out2n 0 0 rppd w=1u l=3.1u b=0

* GM2N, 250 OHM SOURCE, 875 OHM LOAD PER SIDE
Xh3 vdd 0 vbp vh3 gm2n_header
Cvh3 vh3 0 1u

* p side, probed
Xrs3p in3p 0 0 rppd w=4u l=3.6u b=0
Xri3p in3p 0 0 rppd w=0.5u l=19u b=0
Xci3p in3p gin3p cap_cmim w=67u l=67u
Xu3p1 vh3 0 gin3p gout3p gm_unit_core fingers=10
Xu3p2 vh3 0 gin3p gout3p gm_unit_core fingers=10
Xf3p1 gout3p fb3 0 gm_unit_feedback
Xf3p2 gout3p fb3 0 gm_unit_feedback
Xco3p gout3p out3p cap_cmim w=39u l=39u
Xro3p out3p 0 0 rppd w=0.5u l=68u b=0
Xrl3p out3p 0 0 rppd w=1u l=3.1u b=0
Vprobe3 fb3 gin3p dc 0 ac 1
Iz3 0 gin3p dc 0 ac 0

* n side
Xrs3n in3n 0 0 rppd w=4u l=3.6u b=0
Xri3n in3n 0 0 rppd w=0.5u l=19u b=0
Xci3n in3n gin3n cap_cmim w=67u l=67u
Xu3n1 vh3 0 gin3n gout3n gm_unit_core fingers=10
Xu3n2 vh3 0 gin3n gout3n gm_unit_core fingers=10
Xf3n1 gout3n gin3n 0 gm_unit_feedback
Xf3n2 gout3n gin3n 0 gm_unit_feedback
Xco3n gout3n out3n cap_cmim w=39u l=39u
Xro3n out3n 0 0 rppd w=0.5u l=68u b=0
Xrl3n out3n 0 0 rppd w=1u l=3.1u b=0

.control
* Middlebrook double injection: T = (Tv*Ti - 1)/(Tv + Ti + 2)
ac dec 40 1e6 2e10
let tv1 = -v(fb1)/v(gin1p)
let tv2 = -v(fb2)/v(gin2p)
let tv3 = -v(fb3)/v(gin3p)
alter @Vprobe1[acmag] = 0
alter @Vprobe2[acmag] = 0
alter @Vprobe3[acmag] = 0
alter @Iz1[acmag] = 1
alter @Iz2[acmag] = 1
alter @Iz3[acmag] = 1
ac dec 40 1e6 2e10
let ti1 = -i(Vprobe1)/(1 + i(Vprobe1))
let ti2 = -i(Vprobe2)/(1 + i(Vprobe2))
let ti3 = -i(Vprobe3)/(1 + i(Vprobe3))
let t1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let t2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let t3 = (ac1.tv3*ti3 - 1)/(ac1.tv3 + ti3 + 2)

* PHASE MARGIN AT THE LAST UNITY CROSSING
let pm = vector(3)
let fc = vector(3)
let lf = vector(3)
foreach k 1 2 3
  let t = t$k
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
  let idx = $k - 1
  let lf[idx] = db(mt[0])
  if found >= 0
    let pm[idx] = 180 + ph[found]
    let fc[idx] = real(frequency[found])
  else
    let pm[idx] = -999
    let fc[idx] = 0
  end
end
let gm1_pm = pm[0]
let gm2r_pm = pm[1]
let gm2n_pm = pm[2]
let gm1_fc_mhz = real(fc[0])/1e6
let gm2r_fc_mhz = real(fc[1])/1e6
let gm2n_fc_mhz = real(fc[2])/1e6
let gm1_lowfreq_db = lf[0]
let gm2r_lowfreq_db = lf[1]
let gm2n_lowfreq_db = lf[2]
let phase_margin_deg = vecmin(pm)
echo "gm1_pm_deg = $&gm1_pm"
echo "gm2r_pm_deg = $&gm2r_pm"
echo "gm2n_pm_deg = $&gm2n_pm"
echo "gm1_crossing_mhz = $&gm1_fc_mhz"
echo "gm2r_crossing_mhz = $&gm2r_fc_mhz"
echo "gm2n_crossing_mhz = $&gm2n_fc_mhz"
echo "gm1_loop_lf_db = $&gm1_lowfreq_db"
echo "gm2r_loop_lf_db = $&gm2r_lowfreq_db"
echo "gm2n_loop_lf_db = $&gm2n_lowfreq_db"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
