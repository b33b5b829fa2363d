gm_unit resistive feedback loop gain, gm1, gm2r and gm2n half circuits

* Each side of a group is rebuilt here from gm_unit_core and gm_unit_feedback with a probe
* between the feedback resistors and the gates. The header is half of the group's, and
* vdd_h is grounded for the differential mode by an ideal capacitor.

.include ../spice/gm_unit.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xbias vdd 0 vbp vbn vlo bias

* GM1 HALF, 50 OHM SOURCE, 250 OHM LOAD
Xcp1 nd1 vbp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xnd1 nd1 nd1 0 0 sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
Xnc1 pd1 nd1 0 0 sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
Xpd1 pd1 pd1 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
Xrg1 pd1 gate1 0 rppd w=1u l=19u b=0
Xcg1 gate1 vdd cap_cmim w=40u l=40u
Xh11 vh1 gate1 vdd vdd sg13_lv_pmos w=200u l=0.5u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u
Xh12 vh1 gate1 vdd vdd sg13_lv_pmos w=200u l=0.5u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u
Xh13 vh1 gate1 vdd vdd sg13_lv_pmos w=200u l=0.5u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u
Xh14 vh1 gate1 vdd vdd sg13_lv_pmos w=200u l=0.5u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u
Xh15 vh1 gate1 vdd vdd sg13_lv_pmos w=200u l=0.5u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u
Cvh1 vh1 0 1u
Rs1 in1 0 50
Xri1 in1 0 0 rppd w=0.5u l=19u b=0
Xci1 in1 gin1 cap_cmim w=105u l=105u
Xco1 gout1 out1 cap_cmim w=73u l=73u
Xro1 out1 0 0 rppd w=0.5u l=19u b=0
Xrl1 out1 0 0 rppd w=4u l=3.6u b=0
Xu11 vh1 0 gin1 gout1 gm_unit_core
Xu12 vh1 0 gin1 gout1 gm_unit_core
Xu13 vh1 0 gin1 gout1 gm_unit_core
Xu14 vh1 0 gin1 gout1 gm_unit_core
Xu15 vh1 0 gin1 gout1 gm_unit_core
Xu16 vh1 0 gin1 gout1 gm_unit_core
Xu17 vh1 0 gin1 gout1 gm_unit_core
Xu18 vh1 0 gin1 gout1 gm_unit_core
Xu19 vh1 0 gin1 gout1 gm_unit_core
Xu110 vh1 0 gin1 gout1 gm_unit_core
Xf11 gout1 fb1 0 gm_unit_feedback
Xf12 gout1 fb1 0 gm_unit_feedback
Xf13 gout1 fb1 0 gm_unit_feedback
Xf14 gout1 fb1 0 gm_unit_feedback
Xf15 gout1 fb1 0 gm_unit_feedback
Xf16 gout1 fb1 0 gm_unit_feedback
Xf17 gout1 fb1 0 gm_unit_feedback
Xf18 gout1 fb1 0 gm_unit_feedback
Xf19 gout1 fb1 0 gm_unit_feedback
Xf110 gout1 fb1 0 gm_unit_feedback
Vprobe1 fb1 gin1 dc 0 ac 1
Iz1 0 gin1 dc 0 ac 0

* GM2R HALF, 250 OHM SOURCE, 875 OHM LOAD
Xcp2 nd2 vbp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xnd2 nd2 nd2 0 0 sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
Xnc2 pd2 nd2 0 0 sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
Xpd2 pd2 pd2 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
Xrg2 pd2 gate2 0 rppd w=1u l=19u b=0
Xcg2 gate2 vdd cap_cmim w=40u l=40u
Xh21 vh2 gate2 vdd vdd sg13_lv_pmos w=200u l=0.5u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u
Xh22 vh2 gate2 vdd vdd sg13_lv_pmos w=200u l=0.5u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u
Xh23 vh2 gate2 vdd vdd sg13_lv_pmos w=135u l=0.5u ng=27 as=26.4p ad=26.4p ps=150.6u pd=150.6u
Cvh2 vh2 0 1u
Xrs2 in2 0 0 rppd w=4u l=3.6u b=0
Xri2 in2 0 0 rppd w=0.5u l=19u b=0
Xci2 in2 gin2 cap_cmim w=43u l=43u
Xco2 gout2 out2 cap_cmim w=31u l=31u
Xro2 out2 0 0 rppd w=0.5u l=68u b=0
Xrl2 out2 0 0 rppd w=1u l=3.1u b=0
Xu21 vh2 0 gin2 gout2 gm_unit_core fingers=8
Xu22 vh2 0 gin2 gout2 gm_unit_core fingers=8
Xf21 gout2 fb2 0 gm_unit_feedback
Xf22 gout2 fb2 0 gm_unit_feedback
Vprobe2 fb2 gin2 dc 0 ac 1
Iz2 0 gin2 dc 0 ac 0

* GM2N HALF, 250 OHM SOURCE, 875 OHM LOAD
Xcp3 nd3 vbp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xnd3 nd3 nd3 0 0 sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
Xnc3 pd3 nd3 0 0 sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
Xpd3 pd3 pd3 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
Xrg3 pd3 gate3 0 rppd w=1u l=19u b=0
Xcg3 gate3 vdd cap_cmim w=40u l=40u
Xh31 vh3 gate3 vdd vdd sg13_lv_pmos w=200u l=0.5u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u
Xh32 vh3 gate3 vdd vdd sg13_lv_pmos w=200u l=0.5u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u
Xh33 vh3 gate3 vdd vdd sg13_lv_pmos w=200u l=0.5u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u
Xh34 vh3 gate3 vdd vdd sg13_lv_pmos w=65u l=0.5u ng=13 as=13.1p ad=13.1p ps=75.24u pd=75.24u
Cvh3 vh3 0 1u
Xrs3 in3 0 0 rppd w=4u l=3.6u b=0
Xri3 in3 0 0 rppd w=0.5u l=19u b=0
Xci3 in3 gin3 cap_cmim w=67u l=67u
Xco3 gout3 out3 cap_cmim w=39u l=39u
Xro3 out3 0 0 rppd w=0.5u l=68u b=0
Xrl3 out3 0 0 rppd w=1u l=3.1u b=0
Xu31 vh3 0 gin3 gout3 gm_unit_core fingers=10
Xu32 vh3 0 gin3 gout3 gm_unit_core fingers=10
Xf31 gout3 fb3 0 gm_unit_feedback
Xf32 gout3 fb3 0 gm_unit_feedback
Vprobe3 fb3 gin3 dc 0 ac 1
Iz3 0 gin3 dc 0 ac 0

.control
* Middlebrook double injection: T = (Tv*Ti - 1)/(Tv + Ti + 2)
ac dec 40 1e6 2e10
let tv1 = -v(fb1)/v(gin1)
let tv2 = -v(fb2)/v(gin2)
let tv3 = -v(fb3)/v(gin3)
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
