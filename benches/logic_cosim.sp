Step search through d_cosim from a preset code, with bridged clock and kit buffers

* SUPPLY
Vdd vdd 0 {vdd}

* CLOCK, RESET AND CONTROLS
* Clock at 56.25 MHz with 80 ps edges, buffered by a kit cell before the bridge.
Vclk clk_src 0 pulse(0 {vdd} 20n 80p 80p {8.889n-80p} 17.778n)
Xclk clk_a clk_src vdd 0 sg13g2_buf_1
Vrst rst_a 0 pwl(0 0 40n 0 40.08n {vdd})
Vstart start_a 0 0
Vpreset preset_a 0 {vdd}

* Preset code 14
Vp4 p4_a 0 0
Vp3 p3_a 0 {vdd}
Vp2 p2_a 0 {vdd}
Vp1 p1_a 0 {vdd}
Vp0 p0_a 0 0

* Stand-in comparator: cmp is the inverse of swap, so both strobes agree
* that hold B is lower and every trial up counts as better.
Xcmp cmp_a swap vdd 0 sg13g2_inv_1

* BRIDGES INTO THE LOGIC
Abridge_in [clk_a rst_a start_a cmp_a preset_a p4_a p3_a p2_a p1_a p0_a]
+ [clk rst_n start cmp preset_en pc4 pc3 pc2 pc1 pc0] to_logic
.model to_logic adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}

* LOGIC
Alogic [clk rst_n start cmp preset_en pc4 pc3 pc2 pc1 pc0]
+ [t4 t3 t2 t1 t0 sa sb st sw ce dn] search
.model search d_cosim simulation="$ROOT/build/cal_search_w12.so"

* BRIDGES OUT, 80 PS EDGES
Abridge_out [t4 t3 t2 t1 t0 sa sb st sw ce dn]
+ [t4_a t3_a t2_a t1_a t0_a sa_a sb_a st_a sw_a ce_a dn_a] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p

* KIT BUFFERS TO THE ANALOG PORTS
Xb4 trim4 t4_a vdd 0 sg13g2_buf_1
Xb3 trim3 t3_a vdd 0 sg13g2_buf_1
Xb2 trim2 t2_a vdd 0 sg13g2_buf_1
Xb1 trim1 t1_a vdd 0 sg13g2_buf_1
Xb0 trim0 t0_a vdd 0 sg13g2_buf_1
Xba sample_a sa_a vdd 0 sg13g2_buf_1
Xbb sample_b sb_a vdd 0 sg13g2_buf_1
Xbs strobe st_a vdd 0 sg13g2_buf_1
Xbw swap sw_a vdd 0 sg13g2_buf_1
Xbc cal_en ce_a vdd 0 sg13g2_buf_1
Xbd done dn_a vdd 0 sg13g2_buf_1

* Wire and gate load estimate on each port, bench only
C4 trim4 0 20f
C3 trim3 0 20f
C2 trim2 0 20f
C1 trim1 0 20f
C0 trim0 0 20f
Ca sample_a 0 20f
Cb sample_b 0 20f
Cs strobe 0 20f
Cw swap 0 20f
Cc cal_en 0 20f
Cd done 0 20f

.control
set num_threads=1
tran 20p 800n 0 50p
meas tran v_supply find v(vdd) at=790n
let half = v_supply/2
let low = v_supply/10
let high = v_supply*0.9
meas tran t_done when v(done)=$&half rise=1
meas tran v_trim0 find v(trim0) at=790n
meas tran v_trim1 find v(trim1) at=790n
meas tran v_trim2 find v(trim2) at=790n
meas tran v_trim3 find v(trim3) at=790n
meas tran v_trim4 find v(trim4) at=790n
meas tran v_done find v(done) at=790n
meas tran v_cal_en find v(cal_en) at=790n
meas tran t_rise trig v(trim0) val=$&low rise=1 targ v(trim0) val=$&high rise=1

* Bits read against half the supply
let trim_code = (v_trim0 gt half) + 2*(v_trim1 gt half) + 4*(v_trim2 gt half) + 8*(v_trim3 gt half) + 16*(v_trim4 gt half)
let done_level = v_done gt half
let cal_en_level = v_cal_en gt half
let done_ns = t_done*1e9
let rise_ps = t_rise*1e12
echo "trim_code = $&trim_code"
echo "done = $&done_level"
echo "cal_en = $&cal_en_level"
echo "done_time_ns = $&done_ns"
echo "trim0_rise_ps = $&rise_ps"
.endc
.end
