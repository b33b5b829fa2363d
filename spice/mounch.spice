.subckt mounch vdd vss rf_p rf_n out_p out_n lo900_0 lo900_1 lo900_2 lo900_3 lo850_0 lo850_1 lo850_2 lo850_3
+ trim0 trim1 trim2 trim3 trim4 cal_en sample_a sample_b strobe swap cmp

* BIAS
Xbias vdd vss vbp vbn vlo bias

* BANDPASS
Xtank_a vss vlo rf_p rf_n lo900_0 lo900_1 lo900_2 lo900_3 bp_tank
Xgm1 vdd vss vbp rf_p rf_n band_p band_n gm1
Xtank_b vss vlo band_p band_n lo900_0 lo900_1 lo900_2 lo900_3 bp_tank cpath_w=65u cpath_l=65u fingers=4

* NOTCH AND REFERENCE BRANCHES
Xgm2n vdd vss vbp band_p band_n nin_p nin_n gm2n
Xgm2r vdd vss vbp band_p band_n rin_p rin_n gm2r
Xnotch vdd vss vlo lo850_0 lo850_1 lo850_2 lo850_3 trim0 trim1 trim2 trim3 trim4
+ nin_p nin_n notch_p notch_n rin_p rin_n ref_p ref_n notch_core

* SUBTRACTION
Xdda vdd vss vbp ref_p ref_n notch_p notch_n out_p out_n dda

* CALIBRATION PATH
Xenvelope vdd vss vbp vbn cal_en out_p out_n sample_a sample_b hold_a hold_b envelope
Xcomparator vdd vss vbn cal_en hold_a hold_b strobe swap cmp comparator

* ESTIMATED WIRE LOADS
* Routing between blocks, about 0.2 fF/um over the expected lengths; not kit devices, since they stand for metal.
Cw_rf_p rf_p vss 30f
Cw_rf_n rf_n vss 30f
Cw_band_p band_p vss 40f
Cw_band_n band_n vss 40f
Cw_notch_p notch_p vss 20f
Cw_notch_n notch_n vss 20f
Cw_ref_p ref_p vss 20f
Cw_ref_n ref_n vss 20f
Cw_out_p out_p vss 30f
Cw_out_n out_n vss 30f
.ends mounch
