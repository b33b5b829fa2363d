gm_unit threshold against channel length

* Constant-current threshold: each diode-connected device carries 100 nA * W/L,
* so VGS at that current is taken as the threshold.
.param wf=2u

* NMOS
Xn13 n13 n13 0 0 sg13_lv_nmos w={wf} l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xn18 n18 n18 0 0 sg13_lv_nmos w={wf} l=0.18u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xn25 n25 n25 0 0 sg13_lv_nmos w={wf} l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xn35 n35 n35 0 0 sg13_lv_nmos w={wf} l=0.35u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xn50 n50 n50 0 0 sg13_lv_nmos w={wf} l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
In13 vt n13 {100n*wf/0.13u}
In18 vt n18 {100n*wf/0.18u}
In25 vt n25 {100n*wf/0.25u}
In35 vt n35 {100n*wf/0.35u}
In50 vt n50 {100n*wf/0.5u}

* PMOS
Xp13 p13 p13 vt vt sg13_lv_pmos w={wf} l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xp18 p18 p18 vt vt sg13_lv_pmos w={wf} l=0.18u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xp25 p25 p25 vt vt sg13_lv_pmos w={wf} l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xp35 p35 p35 vt vt sg13_lv_pmos w={wf} l=0.35u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xp50 p50 p50 vt vt sg13_lv_pmos w={wf} l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Ip13 p13 0 {100n*wf/0.13u}
Ip18 p18 0 {100n*wf/0.18u}
Ip25 p25 0 {100n*wf/0.25u}
Ip35 p35 0 {100n*wf/0.35u}
Ip50 p50 0 {100n*wf/0.5u}

Vt vt 0 {vdd}

.control
op
foreach len 13 18 25 35 50
  let vn = v(n$len)
  let vp = v(vt) - v(p$len)
  let s = vn + vp
  echo "L 0.$len um: vtn $&vn vtp $&vp sum $&s"
end

* gm_unit uses L = 0.35 um
let vtn = v(n35)
let vtp_abs = v(vt) - v(p35)
let vt_sum = vtn + vtp_abs
echo "vtn = $&vtn"
echo "vtp_abs = $&vtp_abs"
echo "vt_sum = $&vt_sum"
.endc
.end
