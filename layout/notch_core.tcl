set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
drc off
load notch_core

# DRAWING HELPERS
# Coordinates in um, with the origin at the centre of the bottom edge of the path array.

proc rect {layer x0 y0 x1 y1} {
    set xa [expr {min($x0, $x1)}]; set xb [expr {max($x0, $x1)}]
    set ya [expr {min($y0, $y1)}]; set yb [expr {max($y0, $y1)}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc pad {layer x y w {h ""}} {
    if {$h eq ""} {set h $w}
    rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}

proc hwire {layer y x0 x1 w} { rect $layer $x0 [expr {$y - $w/2.0}] $x1 [expr {$y + $w/2.0}] }
proc vwire {layer x y0 y1 w} { rect $layer [expr {$x - $w/2.0}] $y0 [expr {$x + $w/2.0}] $y1 }

# Vias from metal lo to metal hi (6 and 7 are TopMetal1 and TopMetal2). TopVia1 needs 0.42 um of
# TopMetal1 around it (TV1.d), hence the wide TopMetal1 pad.
proc via {x y lo hi {size 0.4}} {
    for {set m $lo} {$m < $hi} {incr m} {
        switch $m {
            5 { pad via5 $x $y 0.62; if {$hi == 6} {pad m6 $x $y 1.64} }
            6 { pad m6 $x $y 2.0; pad m7 $x $y 2.0; pad via6 $x $y 1.9 }
            default { pad via$m $x $y $size }
        }
    }
}

proc place {gen name x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}$args
    select cell $name
    set b [box values]
    move to [expr {$x - ([lindex $b 2] - [lindex $b 0]) / 2.0}]um [expr {$y - ([lindex $b 3] - [lindex $b 1]) / 2.0}]um
    select clear
}

proc pin {name layer x y w index} {
    pad $layer $x $y $w
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# NMOS FINGERS
# The generator leaves the source and drain columns of a multi-finger device apart, so the
# straps below join them on Metal3. Column j of a device at cx lies at cx + (j - nf/2) * 0.51.

proc column {cx nf j} { expr {$cx + ($j - $nf / 2.0) * 0.51} }

proc strap {cx y nf cols x_end h} {
    set xs [list $x_end]
    foreach j $cols {
        set x [column $cx $nf $j]
        rect via2 [expr {$x - 0.1}] [expr {$y - $h/2.0}] [expr {$x + 0.1}] [expr {$y + $h/2.0}]
        lappend xs [expr {$x - 0.1}] [expr {$x + 0.1}]
    }
    hwire m3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $h
}

# Gate from the bottom poly strap down to a Metal3 bus. The strap's Metal2 is notched at its
# vias, so a multi-finger strap is covered whole to avoid M2.b notches.
proc gate_down {cx cy w nf y_bus} {
    set top [expr {$cy - $w/2.0 - 0.2}]
    if {$nf > 1} {
        set half [expr {$nf * 0.255}]
        rect m2 [expr {$cx - $half}] [expr {$cy - $w/2.0 - 0.665}] [expr {$cx + $half}] [expr {$cy - $w/2.0 - 0.075}]
    }
    vwire m2 $cx $y_bus $top 0.2
    pad m2 $cx $y_bus 0.4
    pad via2 $cx $y_bus 0.4
}

# A single finger's Metal2 pads are under the minimum area (M2.d): widen the narrow columns
# outwards and lengthen the top gate pad.
proc single_finger {cx cy w} {
    set h [expr {$w/2.0 - 0.135}]
    if {$w < 1.2} {
        rect m2 [expr {$cx - 0.7}] [expr {$cy - $h}] [expr {$cx - 0.155}] [expr {$cy + $h}]
        rect m2 [expr {$cx + 0.155}] [expr {$cy - $h}] [expr {$cx + 0.7}] [expr {$cy + $h}]
    }
    rect m2 [expr {$cx - 0.1}] [expr {$cy + $w/2.0 + 0.3}] [expr {$cx + 0.1}] [expr {$cy + $w/2.0 + 0.865}]
}

# substrate tie from the rail under the switch row to a guard ring's bottom edge
set y_rail -57.9
proc ring_tie {x y_ring} { vwire m1 $x $::y_rail [expr {$y_ring + 0.12}] 0.25 }

# SWITCH PAIR
# One path: the input switch (outer columns on the path node, middle on the input) and the
# output switch (middle on the path node, outer columns on the output). side is -1 on the p
# side and +1 on the n side, so that the two sides are mirror images.

set cy_sw -54.0
set y_bus [dict create nin -59.5 nout -61.5 rout -63.5 rin -65.5 vss -67.5 \
    g0 -69.5 g1 -71.5 g2 -73.5 g3 -75.5 \
    trim0 -77.5 trim1 -79.5 trim2 -81.5 trim3 -83.5 trim4 -85.5 vdd -87.5]

proc bus {name} { dict get $::y_bus $name }

proc switch_pair {tag X side in_net out_net gate_net {path_y ""}} {
    set cy $::cy_sw
    set xi [expr {$X + $side * 2.5}]
    set xo [expr {$X - $side * 2.5}]
    place sg13_lv_nmos ${tag}_in $xi $cy w 4.6 l 0.13 nf 2 guard 1 conn_gates 1
    place sg13_lv_nmos ${tag}_out $xo $cy w 4.6 l 0.13 nf 2 guard 1 conn_gates 1

    # path node
    strap $xi [expr {$cy + 1.0}] 2 {0 2} $X 0.4
    strap $xo [expr {$cy + 1.0}] 2 {1} $X 0.4
    if {$path_y ne ""} {
        via $X [expr {$cy + 1.0}] 3 6
        vwire m6 $X [expr {$cy}] [expr {$path_y + 1.5}] 2.0
        via $X $path_y 6 7
    }

    # input and output
    set xn [expr {$xi + $side * 2.2}]
    strap $xi [expr {$cy - 1.0}] 2 {1} $xn 0.4
    via $xn [expr {$cy - 1.0}] 3 4
    vwire m4 $xn [bus $in_net] [expr {$cy - 1.0}] 0.4
    via $xn [bus $in_net] 3 4

    set xt [expr {$xo - $side * 2.2}]
    strap $xo [expr {$cy - 1.0}] 2 {0 2} $xt 0.4
    via $xt [expr {$cy - 1.0}] 3 4
    vwire m4 $xt [bus $out_net] [expr {$cy - 1.0}] 0.4
    via $xt [bus $out_net] 3 4

    gate_down $xi $cy 4.6 2 [bus $gate_net]
    gate_down $xo $cy 4.6 2 [bus $gate_net]
    foreach x [list $xi $xo] {
        ring_tie [expr {$x - 1.0}] [expr {$cy - 2.97}]
        ring_tie [expr {$x + 1.0}] [expr {$cy - 2.97}]
    }
}

# Open dummy of one finger, whose drain and source straps leave on opposite sides
proc dummy {tag x drain_net source_net} {
    set cy $::cy_sw
    place sg13_lv_nmos $tag $x $cy w 0.6 l 0.13 nf 1 guard 1
    set xl [expr {$x - 1.3}]
    set xr [expr {$x + 1.3}]
    strap $x $cy 1 {0} $xl 0.33
    strap $x $cy 1 {1} $xr 0.33
    foreach xv [list $xl $xr] net [list $drain_net $source_net] {
        via $xv $cy 3 4
        vwire m4 $xv [bus $net] $cy 0.4
        via $xv [bus $net] 3 4
    }
    gate_down $x $cy 0.6 1 [bus vss]
    single_finger $x $cy 0.6
    ring_tie [expr {$x + 0.5}] [expr {$cy - 0.97}]
}

# PATH ARRAY
# Sixteen columns of ten 30 um units, each path in two columns mirrored about the centre, so
# the eight paths share one centroid. Column pairs from the centre outwards:
set pitch 31.8
set order {p0 n2 p1 n3 p2 n0 p3 n1}

# switch pairs of one phase sit mirrored about the centre
proc switch_x {path} {
    set k [string index $path 1]
    if {[string index $path 0] eq "p"} {
        return [expr {-($k + 1) * $::pitch}]
    }
    return [expr {((($k + 2) % 4) + 1) * $::pitch}]
}

foreach path $order {
    set j [lsearch $order $path]
    set xc [expr {($j + 0.5) * $pitch}]
    set yt [expr {-5.0 - 5.5 * $j}]
    dict set path_y $path $yt
    foreach x [list [expr {-$xc}] $xc] {
        place cap_cmim c${path}_[expr {$x < 0 ? "l" : "r"}] $x 159.0 w 30 l 30 nx 1 ny 10
        rect m6 [expr {$x - 2}] [expr {$yt - 1.5}] [expr {$x + 2}] 1.5
        via $x $yt 6 7
    }
    set xs [switch_x $path]
    hwire m7 $yt [expr {min(-$xc, $xs) - 2}] [expr {max($xc, $xs) + 2}] 3.0
}

# bottom plates as one vss plane, tied down to the vss bus
rect m5 -254.1 0.3 254.1 317.7
foreach x {-250 0 250} {
    vwire m5 $x [expr {[bus vss] - 0.5}] 1.0 3.0
    via $x [bus vss] 3 5 0.8
    via $x $y_rail 1 5
}

# TANK SWITCHES
foreach k {0 1 2 3} {
    switch_pair sp$k [switch_x p$k] -1 nin nout g$k [dict get $path_y p$k]
    switch_pair sn$k [switch_x n$k] 1 nin nout g[expr {($k + 2) % 4}] [dict get $path_y n$k]
}

# substrate ties of the switch row
hwire m1 $y_rail -254.4 254.4 0.5

# REPLICA SWITCHES
foreach side {-1 1} tag {rp rn} {
    set s $side
    switch_pair ${tag}c [expr {$s * 159.0}] $s rin rout vdd
    foreach n {0 1 2} {
        dummy ${tag}i$n [expr {$s * (168.0 + 3.6 * $n)}] rin vss
        dummy ${tag}o$n [expr {$s * (178.8 + 3.6 * $n)}] vss rout
    }

    # 660 ohm on rout
    set xr [expr {$s * 205.0}]
    set yr [expr {$cy_sw + 0.5}]
    place rppd ${tag}g $xr $yr w 2 l 4.85 bar 0
    ring_tie [expr {$xr + 1.2}] [expr {$yr - 3.495}]
    set yh [expr {$yr + 2.665}]
    pad via2 $xr $yh 1.0 0.37
    hwire m3 $yh $xr [expr {$xr + 2.6}] 0.6
    via [expr {$xr + 2.6}] $yh 3 4
    vwire m4 [expr {$xr + 2.6}] [bus rout] $yh 0.4
    via [expr {$xr + 2.6}] [bus rout] 3 4
    set yh [expr {$yr - 2.665}]
    pad via2 $xr $yh 1.0 0.37
    hwire m3 $yh [expr {$xr - 2.6}] $xr 0.6
    via [expr {$xr - 2.6}] $yh 3 4
    vwire m4 [expr {$xr - 2.6}] [bus vss] $yh 0.4
    via [expr {$xr - 2.6}] [bus vss] 3 4

    # notch phase trim on nout
    set xc [expr {$s * 220.0}]
    place cap_cmim ${tag}cn $xc -53.0 w 4.85 l 4.85
    vwire m6 $xc -60.2 -52.0 2.0
    via $xc -59.3 4 6
    vwire m4 $xc [bus nout] -59.3 0.4
    via $xc [bus nout] 3 4
    vwire m5 [expr {$xc + 2.0}] [expr {$y_rail - 0.25}] -55.5 1.0
    via [expr {$xc + 2.0}] $y_rail 1 5
}

# TRIM LOADS
# Legs: name, rppd width, MIM side, finger width, fingers, gate. Each leg is an rppd from out
# to s with its MIM across it, and an NMOS from s to vss. The legs run along u, which is
# mirrored (sx = -1) on the p side; v is measured down from the top edge y0.
set legs {
    {base 1 3.76 1.4 1 on}
    {0 0.5 2.76 0.7 1 b0}
    {1 1 3.85 1.4 1 b1}
    {2 2 5.37 1.4 2 b2}
    {3 4 7.55 1.4 4 b3}
    {4 8 10.63 2.8 4 b4}
}
set trim_bus {vss on b0 b1 b2 b3 b4}

proc trim_load {tag x0 y0 sx out_net ties} {
    set X [list apply {{x0 sx u} {expr {$x0 + $sx * $u}}} $x0 $sx]
    set v_cap -6.4
    set v_res -37.57
    set v_mos -63.0
    set l 42.8

    # leg positions
    set u 0.0
    set prev 0.0
    foreach leg $::legs {
        lassign $leg name rw cw mw nf gate
        set span [expr {max($cw + 1.2, $rw + 1.48) + 1.0}]
        set u [expr {$u + ($prev + $span) / 2.0}]
        lappend centres $u
        set prev $span
    }
    set u_end [expr {$u + $prev / 2.0}]

    # out joins the MIM top plates on TopMetal1 and the rppd tops on Metal3
    set yc [expr {$y0 + $v_cap}]
    set yo [expr {$y0 + $v_res + $l / 2 + 0.24}]
    set xs [{*}$X -2.5]
    rect m6 [{*}$X -3.5] [expr {$yc - 1.0}] [{*}$X $u_end] [expr {$yc + 1.0}]
    via $xs $yc 3 6
    vwire m3 $xs $yo $yc 0.6
    hwire m3 $yo $xs [{*}$X [lindex $centres end]] 0.6
    vwire m4 $xs [bus $out_net] $yc 0.6
    via $xs [bus $out_net] 3 4

    set bus_v {}
    foreach name $::trim_bus n {0 1 2 3 4 5 6} {
        dict set bus_v $name [expr {$y0 - 66.5 - 1.2 * $n}]
        dict set bus_end $name [{*}$X [expr {-4.0 - 0.9 * $n}]]
    }

    foreach leg $::legs uc $centres {
        lassign $leg name rw cw mw nf gate
        set xc [{*}$X $uc]
        set fp [expr {$cw + 1.2}]
        set rh [expr {$rw / 2.0 + 0.74}]
        set mh [expr {0.69 + $nf * 0.255}]

        place cap_cmim ${tag}_c$name $xc $yc w $cw l $cw
        place rppd ${tag}_r$name $xc [expr {$y0 + $v_res}] w $rw l $l bar 0
        set ym [expr {$y0 + $v_mos}]
        if {$nf == 1} {
            place sg13_lv_nmos ${tag}_m$name $xc $ym w $mw l 0.13 nf 1 guard 1
        } else {
            place sg13_lv_nmos ${tag}_m$name $xc $ym w $mw l 0.13 nf $nf guard 1 conn_gates 1
        }

        # s runs from the MIM bottom plate and the rppd foot down a Metal4 trunk to the drain
        set xt [{*}$X [expr {$uc + $rh + 0.8}]]
        set ytab [expr {$yc - $fp / 2.0 - 1.0}]
        rect m5 [expr {$xt - 0.5}] [expr {$ytab - 0.5}] [expr {$xt + 0.5}] [expr {$yc - $fp / 2.0 + 0.5}]
        via $xt $ytab 4 5
        set yd [expr {$nf == 1 ? $ym : $ym - 0.3}]
        vwire m4 $xt $yd $ytab 0.4
        set yf [expr {$y0 + $v_res - $l / 2 - 0.24}]
        set hw [expr {min($rw - 0.14, 1.0)}]
        pad via2 $xc $yf $hw 0.37
        pad m2 $xc $yf [expr {max($hw, 0.5)}] 0.5
        hwire m3 $yf $xc $xt 0.5
        via $xt $yf 3 4
        pad via2 $xc $yo $hw 0.37
        pad m2 $xc $yo [expr {max($hw, 0.5)}] 0.5

        # drain and source straps, with the ring tie on the source side
        set ys [expr {$nf == 1 ? $ym : $ym + 0.3}]
        set xv [{*}$X [expr {$uc - $mh - 0.6}]]
        set ring [{*}$X [expr {$uc - $mh + 0.25}]]
        switch $nf {
            1 {
                set dcol [expr {$sx > 0 ? 1 : 0}]
                strap $xc $yd 1 [list $dcol] $xt 0.33
                strap $xc $ys 1 [list [expr {1 - $dcol}]] $xv 0.33
            }
            2 {
                strap $xc $yd 2 {1} $xt 0.33
                strap $xc $ys 2 {0 2} $xv 0.33
            }
            4 {
                strap $xc $yd 4 {1 3} $xt 0.33
                strap $xc $ys 4 {0 2 4} $xv 0.33
            }
        }
        via $xt $yd 3 4
        hwire m1 $ys $ring $xv 0.4
        via $xv $ys 1 4
        vwire m4 $xv [dict get $bus_v vss] $ys 0.4
        via $xv [dict get $bus_v vss] 3 4
        dict set bus_end vss $xv
        # rppd ring to the NMOS ring
        vwire m1 $xc [expr {$ym + $mw / 2.0 + 0.6}] [expr {$y0 + $v_res - $l / 2 - 0.95}] 0.3

        gate_down $xc $ym $mw $nf [dict get $bus_v $gate]
        if {$nf == 1} {single_finger $xc $ym $mw}
        dict set bus_end $gate $xc
    }

    # leg buses and their risers to the core's buses
    foreach name $::trim_bus n {0 1 2 3 4 5 6} {
        set yb [dict get $bus_v $name]
        set xr [{*}$X [expr {-4.0 - 0.9 * $n}]]
        set far [dict get $bus_end $name]
        hwire m3 $yb [expr {$xr - $sx * 0.3}] [expr {$far + $sx * 0.3}] 0.5
        set to [dict get $ties $name]
        via $xr $yb 3 4
        vwire m4 $xr $yb [bus $to] 0.4
        via $xr [bus $to] 3 4
    }
}

set tank {vss vss on vdd b0 trim0 b1 trim1 b2 trim2 b3 trim3 b4 trim4}
set replica {vss vss on vdd b0 vdd b1 vdd b2 vss b3 vdd b4 vss}
foreach sx {-1 1} tag {p n} {
    trim_load t$tag [expr {$sx * 140.0}] -91.0 $sx nout $tank
    trim_load r$tag [expr {$sx * 199.6}] -91.0 $sx rout $replica
}

# LO COUPLING AND GATE BIAS
# Each phase is fed at the centre, so that its p and n switches see the same gate line.
set y_lo_cap -104.0
set y_bias -127.6
set y_bottom -166.0
foreach k {0 1 2 3} x {-33.0 -11.0 11.0 33.0} xf {-1.5 -0.5 0.5 1.5} yj {-89.3 -90.7 -90.7 -89.3} {
    place cap_cmim cg$k $x $y_lo_cap w 19 l 19
    rect m5 [expr {$x - 0.8}] -92.2 [expr {$x + 0.8}] -94.3
    via $x -92.6 4 5
    vwire m4 $x -92.6 $yj 0.4
    hwire m4 $yj $x $xf 0.6
    vwire m4 $xf $yj [bus g$k] 0.4
    via $xf [bus g$k] 3 4

    place rppd rb$k $x $y_bias w 0.5 l 19.6 bar 0
    set yh [expr {$y_bias + 10.04}]
    pad via2 $x $yh 0.36 0.37
    pad m2 $x $yh 0.5
    pad m3 $x $yh 0.6
    via $x $yh 3 5
    vwire m5 $x $yh [expr {$y_lo_cap - 9.6}] 1.0
    set yh [expr {$y_bias - 10.04}]
    pad via2 $x $yh 0.36 0.37
    pad m2 $x $yh 0.5
    pad m3 $x $yh 0.6

    vwire m6 [expr {$x - 6.0}] $y_bottom [expr {$y_lo_cap - 8.0}] 4.0
}
hwire m3 [expr {$y_bias - 10.04}] -33.3 33.3 0.6
vwire m3 0 $y_bottom [expr {$y_bias - 10.04}] 1.0

# CORE BUSES
foreach name {nin nout rout rin} {
    hwire m3 [bus $name] -254.4 -26.5 1.0
    hwire m3 [bus $name] 26.5 254.4 1.0
}
hwire m3 [bus vss] -254.4 254.4 1.0
hwire m3 [bus vdd] -254.4 254.4 1.0
foreach k {0 1 2 3} {
    set half [expr {($k + 1) * $pitch + 3.0}]
    hwire m3 [bus g$k] -$half $half 1.0
}
foreach k {0 1 2 3 4} {
    hwire m3 [bus trim$k] -254.4 136.5 1.0
}

# PORTS
set index 1
foreach {name layer x y} [list \
    vdd m3 -253.9 [bus vdd] vss m3 -253.9 [bus vss] vlo m3 0 [expr {$y_bottom + 0.5}] \
    lo0 m6 -39.0 [expr {$y_bottom + 1.0}] lo1 m6 -17.0 [expr {$y_bottom + 1.0}] \
    lo2 m6 5.0 [expr {$y_bottom + 1.0}] lo3 m6 27.0 [expr {$y_bottom + 1.0}] \
    trim0 m3 -253.9 [bus trim0] trim1 m3 -253.9 [bus trim1] trim2 m3 -253.9 [bus trim2] \
    trim3 m3 -253.9 [bus trim3] trim4 m3 -253.9 [bus trim4] \
    nin_p m3 -253.9 [bus nin] nin_n m3 253.9 [bus nin] \
    nout_p m3 -253.9 [bus nout] nout_n m3 253.9 [bus nout] \
    rin_p m3 -253.9 [bus rin] rin_n m3 253.9 [bus rin] \
    rout_p m3 -253.9 [bus rout] rout_n m3 253.9 [bus rout]] {
    pin $name $layer $x $y [expr {$layer eq "m6" ? 2.0 : 1.0}] $index
    incr index
}

select top cell
gds write $out/notch_core.gds
quit -noprompt
