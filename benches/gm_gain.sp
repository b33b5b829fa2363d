gm1, gm2r and gm2n transconductance, header margin and supply sensitivity

.include ../spice/transconductors.spice

.param fin=900e6 vin=5m

* SUPPLY
* Vstep lifts the supply by 10 mV for the second run, and carries a 10 mV 50 MHz tone in the third.
Vdd vsup 0 {vdd}
Vstep vdd vsup dc 0 sin(0 0 50e6)
Vbias vdd vdd_bias 0
Vg1 vdd vdd_g1 0
Vg2r vdd vdd_g2r 0
Vg2n vdd vdd_g2n 0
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

* GM2R, 250 OHM SOURCE AND LOAD PER SIDE
Vs2p s2p 0 sin(0 {vin} {fin})
Vs2n s2n 0 sin(0 {-vin} {fin})
Rs2p s2p in2p 250
Rs2n s2n in2n 250
Xg2r vdd_g2r 0 vbp in2p in2n out2p out2n gm2r
Xl2p out2p l2p 0 rppd w=4u l=3.6u b=0
Xl2n out2n l2n 0 rppd w=4u l=3.6u b=0
Vi2p l2p 0 0
Vi2n l2n 0 0

* GM2N, 250 OHM SOURCE AND LOAD PER SIDE
Vs3p s3p 0 sin(0 {vin} {fin})
Vs3n s3n 0 sin(0 {-vin} {fin})
Rs3p s3p in3p 250
Rs3n s3n in3n 250
Xg2n vdd_g2n 0 vbp in3p in3n out3p out3n gm2n
Xl3p out3p l3p 0 rppd w=4u l=3.6u b=0
Xl3n out3n l3n 0 rppd w=4u l=3.6u b=0
Vi3p l3p 0 0
Vi3n l3n 0 0

.control

* HEADER MARGIN
* The margin is the header's source-drain voltage less its own saturation voltage (vdss)
* at the operating point. Each group's header is one device.
op
let m1 = 1e3*(v(vdd_g1) - v(xg1.vdd_h) - @n.xg1.xheader.xh.nsg13_lv_pmos[vdss])
let m2r = 1e3*(v(vdd_g2r) - v(xg2r.vdd_h) - @n.xg2r.xheader.xh.nsg13_lv_pmos[vdss])
let m2n = 1e3*(v(vdd_g2n) - v(xg2n.vdd_h) - @n.xg2n.xheader.xh.nsg13_lv_pmos[vdss])
let v1 = 1e3*(v(vdd_g1) - v(xg1.vdd_h))
let v2r = 1e3*(v(vdd_g2r) - v(xg2r.vdd_h))
let v2n = 1e3*(v(vdd_g2n) - v(xg2n.vdd_h))
echo "gm1_header_vsd_mv = $&v1"
echo "gm2r_header_vsd_mv = $&v2r"
echo "gm2n_header_vsd_mv = $&v2n"
echo "gm1_header_margin_mv = $&m1"
echo "gm2r_header_margin_mv = $&m2r"
echo "gm2n_header_margin_mv = $&m2n"

save vdd in1p in1n in2p in2n in3p in3n out1p out1n out2p out2n out3p out3n
+ i(Vi1p) i(Vi1n) i(Vi2p) i(Vi2n) i(Vi3p) i(Vi3n) i(Vg1) i(Vg2r) i(Vg2n) i(Vbias)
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
  let f = 900e6

* AMPLITUDES AT 900 MHZ OVER THE LAST 160 NS
  let cs = cos(2*pi*f*time)
  let sn = sin(2*pi*f*time)
  let c850 = cos(2*pi*850e6*time)
  let s850 = sin(2*pi*850e6*time)
  let c950 = cos(2*pi*950e6*time)
  let s950 = sin(2*pi*950e6*time)
  foreach k 1 2 3
    let vi = v(in{$k}p) - v(in{$k}n)
    let vo = v(out{$k}p) - v(out{$k}n)
    let io = i(Vi{$k}p) - i(Vi{$k}n)
    let avi = 2*sqrt(mean(vi*cs)^2 + mean(vi*sn)^2)
    let avo = 2*sqrt(mean(vo*cs)^2 + mean(vo*sn)^2)
    let aio = 2*sqrt(mean(io*cs)^2 + mean(io*sn)^2)
    let gm = 1e3*aio/avi
    let a = avo/avi
    let sb = sqrt(mean(vo*c850)^2 + mean(vo*s850)^2) + sqrt(mean(vo*c950)^2 + mean(vo*s950)^2)
    let m = 100*2*sb/avo
    set m$k$run = "$&m"
    set gm$k$run = "$&gm"
    set a$k$run = "$&a"
  end
  let p1 = 1e3*mean(i(Vg1))*v(vdd)[0]
  let p2 = 1e3*mean(i(Vg2r))*v(vdd)[0]
  let p3 = 1e3*mean(i(Vg2n))*v(vdd)[0]
  let pb = 1e3*mean(i(Vbias))*v(vdd)[0]
  set p1$run = "$&p1"
  set p2$run = "$&p2"
  set p3$run = "$&p3"
  set pb$run = "$&pb"
end

* FIGURES
* gm is the load current over the input port voltage, both differential. Sidebands at 850
* and 950 MHz over the carrier give the gain modulation by the 50 MHz tone.
let gain1 = 20*log10($a10)
let gain2 = 20*log10($a20)
let gain3 = 20*log10($a30)
let supply1 = 100*($a11/$a10 - 1)
let supply2 = 100*($a21/$a20 - 1)
let supply3 = 100*($a31/$a30 - 1)
let ratio = $gm30/$gm20
echo "gm1_ms = $gm10"
echo "gm1_gain_db = $&gain1"
echo "gm1_supply_pct = $&supply1"
echo "gm1_tone_pct = $m12"
echo "gm1_mw = $p10"
echo "gm2r_ms = $gm20"
echo "gm2r_gain_db = $&gain2"
echo "gm2r_supply_pct = $&supply2"
echo "gm2r_tone_pct = $m22"
echo "gm2r_mw = $p20"
echo "gm2n_ms = $gm30"
echo "gm2n_gain_db = $&gain3"
echo "gm2n_supply_pct = $&supply3"
echo "gm2n_tone_pct = $m32"
echo "gm2n_mw = $p30"
echo "gm2n_over_gm2r = $&ratio"
echo "bias_mw = $pb0"
.endc
.end
