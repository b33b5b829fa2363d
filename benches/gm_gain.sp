gm1 and gm2 transconductance and supply sensitivity

.include ../spice/transconductors.spice

.param fin=900e6 vin=5m

* SUPPLY
* Vstep lifts the supply by 10 mV for the second run, and carries a 10 mV 50 MHz tone in the third.
Vdd vsup 0 {vdd}
Vstep vdd vsup dc 0 sin(0 0 50e6)
Vbias vdd vdd_bias 0
Vg1 vdd vdd_g1 0
Vg2 vdd vdd_g2 0
Xbias vdd_bias 0 vbp vbn vlo bias

* GM1, 50 OHM SOURCE, 250 OHM LOAD PER SIDE
Vs1p s1p 0 sin(0 {vin} {fin})
Vs1n s1n 0 sin(0 {-vin} {fin})
Rs1p s1p in1p 50
Rs1n s1n in1n 50
Xg1 vdd_g1 0 vbp in1p in1n out1p out1n gm1
Xl1p out1p l1p 0 rppd w=4u l=3.6u b=0
Xl1n out1n l1n 0 rppd w=4u l=3.6u b=0
Vi1p l1p 0 0
Vi1n l1n 0 0

* GM2, 250 OHM SOURCE AND LOAD PER SIDE
Vs2p s2p 0 sin(0 {vin} {fin})
Vs2n s2n 0 sin(0 {-vin} {fin})
Rs2p s2p in2p 250
Rs2n s2n in2n 250
Xg2 vdd_g2 0 vbp in2p in2n out2p out2n gm2
Xl2p out2p l2p 0 rppd w=4u l=3.6u b=0
Xl2n out2n l2n 0 rppd w=4u l=3.6u b=0
Vi2p l2p 0 0
Vi2n l2n 0 0

.control
save vdd in1p in1n in2p in2n out1p out1n out2p out2n i(Vi1p) i(Vi1n) i(Vi2p) i(Vi2n) i(Vg1) i(Vg2) i(Vbias)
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
  let vi1 = v(in1p) - v(in1n)
  let vi2 = v(in2p) - v(in2n)
  let vo1 = v(out1p) - v(out1n)
  let vo2 = v(out2p) - v(out2n)
  let io1 = i(Vi1p) - i(Vi1n)
  let io2 = i(Vi2p) - i(Vi2n)
  let avi1 = 2*sqrt(mean(vi1*cs)^2 + mean(vi1*sn)^2)
  let avi2 = 2*sqrt(mean(vi2*cs)^2 + mean(vi2*sn)^2)
  let avo1 = 2*sqrt(mean(vo1*cs)^2 + mean(vo1*sn)^2)
  let avo2 = 2*sqrt(mean(vo2*cs)^2 + mean(vo2*sn)^2)
  let aio1 = 2*sqrt(mean(io1*cs)^2 + mean(io1*sn)^2)
  let aio2 = 2*sqrt(mean(io2*cs)^2 + mean(io2*sn)^2)
  let gm1 = 1e3*aio1/avi1
  let gm2 = 1e3*aio2/avi2
  let a1 = avo1/avi1
  let a2 = avo2/avi2
  let p1 = 1e3*mean(i(Vg1))*v(vdd)[0]
  let p2 = 1e3*mean(i(Vg2))*v(vdd)[0]
  let pb = 1e3*mean(i(Vbias))*v(vdd)[0]
  let c850 = cos(2*pi*850e6*time)
  let s850 = sin(2*pi*850e6*time)
  let c950 = cos(2*pi*950e6*time)
  let s950 = sin(2*pi*950e6*time)
  let sb1 = sqrt(mean(vo1*c850)^2 + mean(vo1*s850)^2) + sqrt(mean(vo1*c950)^2 + mean(vo1*s950)^2)
  let sb2 = sqrt(mean(vo2*c850)^2 + mean(vo2*s850)^2) + sqrt(mean(vo2*c950)^2 + mean(vo2*s950)^2)
  let m1 = 100*2*sb1/avo1
  let m2 = 100*2*sb2/avo2
  set m1_$run = "$&m1"
  set m2_$run = "$&m2"
  set gm1_$run = "$&gm1"
  set gm2_$run = "$&gm2"
  set a1_$run = "$&a1"
  set a2_$run = "$&a2"
  set p1_$run = "$&p1"
  set p2_$run = "$&p2"
  set pb_$run = "$&pb"
end

* FIGURES
* gm is the load current over the input port voltage, both differential.
let gm1_gain_db = 20*log10($a1_0)
let gm2_gain_db = 20*log10($a2_0)
let gm1_supply_pct = 100*($a1_1/$a1_0 - 1)
let gm2_supply_pct = 100*($a2_1/$a2_0 - 1)
echo "gm1_ms = $gm1_0"
echo "gm2_ms = $gm2_0"
echo "gm1_gain_db = $&gm1_gain_db"
echo "gm2_gain_db = $&gm2_gain_db"
echo "gm1_supply_pct = $&gm1_supply_pct"
echo "gm2_supply_pct = $&gm2_supply_pct"
* Sidebands at 850 and 950 MHz over the carrier give the gain modulation by the 50 MHz tone.
echo "gm1_tone_pct = $m1_2"
echo "gm2_tone_pct = $m2_2"
echo "gm1_mw = $p1_0"
echo "gm2_mw = $p2_0"
echo "bias_mw = $pb_0"
.endc
.end
