Notch tank selectivity between 850 and 900 MHz at trim code 31

.include ../spice/bias.spice
.include ../spice/gm_unit.spice
.include ../spice/transconductors.spice
.include ../spice/dda.spice
.include common/lo_drive.spice

* SUPPLIES, BIAS AND TRIM
Vdd vdd 0 {vdd}
Vlodd vdd vdd_lo 0
Xbias vdd 0 vbp vbn vlo bias
Vtrim trim 0 {vdd}

* LO PHASES AT 850 MHZ
Xlo vdd_lo 0 lo0 lo1 lo2 lo3 lo_drive period=1.17647059n

* BANDPASS NODE
* Both transconductors take the same source through about tank B's 250 ohm per side, with the
* two tones at the same level, 10 mV peak differential EMF each. The product's gm2n, gm2r and
* amplifier drive and load the core, because Norton and RC stand-ins fitted to them at 850 MHz
* missed the figure by up to 1.4 dB (design notes).
Vsp sp 0 sin(0 5m 850e6)
Vsp9 sp9 sp sin(0 5m 900e6)
Vsn sn 0 sin(0 -5m 850e6)
Vsn9 sn9 sn sin(0 -5m 900e6)
Rbp sp9 band_p 250
Rbn sn9 band_n 250
Xgm2n vdd 0 vbp band_p band_n nin_p nin_n gm2n
Xgm2r vdd 0 vbp band_p band_n rin_p rin_n gm2r

Xdut vdd 0 vlo lo0 lo1 lo2 lo3 trim trim trim trim trim
+ nin_p nin_n nout_p nout_n rin_p rin_n rout_p rout_n notch_core

* AMPLIFIER AND LNA LOAD
Xdda vdd 0 vbp rout_p rout_n nout_p nout_n out_p out_n dda
XCp out_p 0 cap_cmim w=12.85u l=12.85u
XCn out_n 0 cap_cmim w=12.85u l=12.85u
XRl out_p out_n 0 rppd w=1u l=19.2u b=0

* ESTIMATED WIRE LOADS, AS IN THE TOP LEVEL
Cw_notch_p nout_p 0 20f
Cw_notch_n nout_n 0 20f
Cw_ref_p rout_p 0 20f
Cw_ref_n rout_n 0 20f

* SETTLING
* Seven time constants of the notch tank, then a 20 ns window, a whole number of periods of both
* tones and of every product on the 50 MHz grid. A 40 ps maximum step read within 0.01 dB of 10 ps
* at typical in 0.6 of the CPU time.
.tran 10p {7*tank_tau + 20.1n} {7*tank_tau - 20n} 40p

.control
save nout_p nout_n band_p band_n
run
linearize nout_p nout_n band_p band_n
let vo = v(nout_p) - v(nout_n)
let vb = v(band_p) - v(band_n)
let n = length(time)

* GAINS IN EACH WINDOW
* Each tone's amplitude at nout over its amplitude at the bandpass node.
foreach w 1 0
  let k0 = n - 2000*($w + 1)
  let tp = time[k0,k0+1999]
  let out = vo[k0,k0+1999]
  let in = vb[k0,k0+1999]
  let o850 = sqrt(mean(out*cos(2*pi*850e6*tp))^2 + mean(out*sin(2*pi*850e6*tp))^2)
  let o900 = sqrt(mean(out*cos(2*pi*900e6*tp))^2 + mean(out*sin(2*pi*900e6*tp))^2)
  let i850 = sqrt(mean(in*cos(2*pi*850e6*tp))^2 + mean(in*sin(2*pi*850e6*tp))^2)
  let i900 = sqrt(mean(in*cos(2*pi*900e6*tp))^2 + mean(in*sin(2*pi*900e6*tp))^2)
  let g850 = 20*log10(o850/i850)
  let g900 = 20*log10(o900/i900)
  set g850_$w = "$&g850"
  set g900_$w = "$&g900"
  let mv = 2e3*i850
  set band_$w = "$&mv"
end

* FIGURES
* The drift is the figure less the one read over the 20 ns before, and shows whether the tank
* has settled.
let sel = $g850_0 - $g900_0
let drift = sel - ($g850_1 - $g900_1)
echo "notch_selectivity_db = $&sel"
echo "notch_drift_db = $&drift"
echo "notch_gain_850_db = $g850_0"
echo "notch_gain_900_db = $g900_0"
echo "band_850_mv = $band_0"
.endc
.end
