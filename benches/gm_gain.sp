gm1 and gm2 transconductance and supply sensitivity

.include ../spice/transconductors.spice

.param fin=900e6 vin=5m

* SUPPLY
* Vstep lifts the supply by 10 mV for the second run.
Vdd vsup 0 {vdd}
Vstep vdd vsup 0
Vbias vdd vdd_bias 0
Vg1 vdd vdd_g1 0
Vg2 vdd vdd_g2 0
Xbias vdd_bias 0 vbp vbn vlo bias

* GM1 INTO 250 OHM PER SIDE
Vs1p s1p 0 sin(0 {vin} {fin})
Vs1n s1n 0 sin(0 {-vin} {fin})
Rs1p s1p in1p 50
Rs1n s1n in1n 50
Xg1 vdd_g1 0 vbp in1p in1n out1p out1n gm1
Xl1p out1p l1p 0 rppd w=4u l=3.3u b=0
Xl1n out1n l1n 0 rppd w=4u l=3.3u b=0
Vi1p l1p 0 0
Vi1n l1n 0 0

* GM2 INTO 250 OHM PER SIDE
Vs2p s2p 0 sin(0 {vin} {fin})
Vs2n s2n 0 sin(0 {-vin} {fin})
Rs2p s2p in2p 50
Rs2n s2n in2n 50
Xg2 vdd_g2 0 vbp in2p in2n out2p out2n gm2
Xl2p out2p l2p 0 rppd w=4u l=3.3u b=0
Xl2n out2n l2n 0 rppd w=4u l=3.3u b=0
Vi2p l2p 0 0
Vi2n l2n 0 0

.control
save xg1.gin_p xg1.gin_n xg1.gout_p xg1.gout_n out1p out1n vdd in1p in1n in2p in2n out1p out1n i(Vi1p) i(Vi1n) i(Vi2p) i(Vi2n) i(Vg1) i(Vg2) i(Vbias) i(Vdd)
let f = 900e6
foreach run 0 1
  if $run = 1
    alter Vstep dc = 0.01
  end
  tran 10p 200n 40n
  linearize
  let cs = cos(2*pi*f*time)
  let sn = sin(2*pi*f*time)
  let vi1 = v(in1p) - v(in1n)
  let vi2 = v(in2p) - v(in2n)
  let io1 = i(Vi1p) - i(Vi1n)
  let io2 = i(Vi2p) - i(Vi2n)
  let avi1 = 2*sqrt(mean(vi1*cs)^2 + mean(vi1*sn)^2)
  let avi2 = 2*sqrt(mean(vi2*cs)^2 + mean(vi2*sn)^2)
  let aio1 = 2*sqrt(mean(io1*cs)^2 + mean(io1*sn)^2)
  let aio2 = 2*sqrt(mean(io2*cs)^2 + mean(io2*sn)^2)
  let vg = v(xg1.gin_p)-v(xg1.gin_n)
  let vo = v(xg1.gout_p)-v(xg1.gout_n)
  let vl = v(out1p)-v(out1n)
  let ag = 2*sqrt(mean(vg*cs)^2 + mean(vg*sn)^2)
  let ao = 2*sqrt(mean(vo*cs)^2 + mean(vo*sn)^2)
  let al = 2*sqrt(mean(vl*cs)^2 + mean(vl*sn)^2)
  print avi1 ag ao al aio1
  let gm1 = 1e3*aio1/avi1
  let gm2 = 1e3*aio2/avi2
  let p1 = 1e3*mean(i(Vg1))*v(vdd)[0]
  let p2 = 1e3*mean(i(Vg2))*v(vdd)[0]
  let pb = 1e3*mean(i(Vbias))*v(vdd)[0]
  set gm1_$run = "$&gm1"
  set gm2_$run = "$&gm2"
  set p1_$run = "$&p1"
  set p2_$run = "$&p2"
  set pb_$run = "$&pb"
end

* 10 mV SUPPLY STEP
let gm1_supply_pct = 100*($gm1_1/$gm1_0 - 1)
let gm2_supply_pct = 100*($gm2_1/$gm2_0 - 1)
echo "gm1_ms = $gm1_0"
echo "gm2_ms = $gm2_0"
echo "gm1_mw = $p1_0"
echo "gm2_mw = $p2_0"
echo "bias_mw = $pb_0"
echo "gm1_supply_pct = $&gm1_supply_pct"
echo "gm2_supply_pct = $&gm2_supply_pct"
.endc
.end
