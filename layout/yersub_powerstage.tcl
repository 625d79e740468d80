# Yersub power stage layout, drawn from the PDK's Magic device generators.
# Run with: magic -dnull -noconsole -rcfile <ihp-sg13g2.magicrc> layout/yersub_powerstage.tcl <outdir>

set outdir [lindex $argv end]
namespace path ::tcl::mathop

# Horizontal wires are Metal3 tracks, vertical wires Metal4 risers, and each
# device terminal is a Metal2 strap that ends in a pin stack. Every pin has its
# own x, so a riser never meets a wire of another net.

proc snap {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Metal2 pad up to a Metal4 pad, centred on (x, y), half as wide as its riser
proc pin_stack {x y half} {
    foreach layer {m2 m3 m4} {
        rect $layer [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
    }
    set cut [- $half 0.1]
    foreach layer {via2 via3} {
        rect $layer [- $x $cut] [- $y $cut] [+ $x $cut] [+ $y $cut]
    }
}

# The generator redraws into an existing cell of the same parameters, so
# each parameter set is made once.
set made [dict create]
proc make_cell {device params} {
    global made
    set key [list $device {*}$params]
    if {![dict exists $made $key]} {
        dict set made $key [magic::gencell_makecell sg13g2::$device {*}$params]
    }
    return [dict get $made $key]
}

proc add_pin {net x y {half 0.4}} {
    global pins
    dict lappend pins $net [list $x $y $half]
    pin_stack $x $y $half
}

# One MOS from the generator, with its drain strap to dpin (left), its
# source strap to spin (right) and its gate to a pin above the guard ring.
# tie: "source" ties the guard ring to the source strap, or the x offset of
# a ring pin on the ring's lower side. half: half width of the drain and
# source pins and their risers.
proc mos {dev w nf x y dpin spin dnet snet gnet tie {half 0.4}} {
    # The guard ring needs 0.45 um more than the generator's default to keep
    # the tap implant 0.3 um from the gate (pSD.i, pSD.j).
    set small [expr {$w < 0.75}]
    if {$small} {
        # A 0.5 um finger leaves no room between the generator's gate via
        # and its drain and source vias, so its gate via is drawn here.
        set params [list w $w l 0.13 nf $nf guard 1 conn_gates 1 topc 1 botc 0 \
            viagate 0 viadrn +10 viasrc +10 set_y_to_guard 0.9]
        set ring [+ [/ $w 2.0] 1.325]
    } elseif {$nf > 1} {
        set params [list w $w l 0.13 nf $nf guard 1 conn_gates 1 topc 1 botc 0 \
            viagate 100 viadrn -40 viasrc +40 set_y_to_guard 0.45]
        set ring [+ [/ $w 2.0] 0.875]
    } else {
        set params [list w $w l 0.13 nf $nf guard 1 conn_gates 1 topc 1 botc 0 \
            viagate 100 viadrn 100 viasrc 100 set_y_to_guard 0.45]
        set ring [+ [/ $w 2.0] 0.875]
    }
    set cell [make_cell $dev $params]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um

    set span [expr {$nf * 0.255}]
    set ringx [expr {$span + 0.59}]
    if {$small} {
        set dlo -0.215; set dhi 0.075; set slo -0.215; set shi 0.075
    } elseif {$nf > 1} {
        set dlo [expr {0.1 * $w - 0.275}]; set dhi [expr {$w / 2.0 - 0.33}]
        set slo [expr {0.14 - $w / 2.0}];  set shi [expr {0.085 - 0.1 * $w}]
    } else {
        set dlo [expr {0.04 - $w / 2.0}]; set dhi [expr {$w / 2.0 - 0.23}]
        set slo $dlo; set shi $dhi
    }

    # drain and source straps
    if {$nf > 1} {
        set dright [+ $span 0.1]
        set sleft [- -$span 0.1]
    } else {
        set dright -0.155
        set sleft 0.155
    }
    rect m2 [- $dpin 0.4] [+ $y $dlo] [+ $x $dright] [+ $y $dhi]
    rect m2 [+ $x $sleft] [+ $y $slo] [+ $spin 0.4] [+ $y $shi]
    add_pin $dnet $dpin [+ $y [expr {($dlo + $dhi) / 2.0}]] $half
    add_pin $snet $spin [+ $y [expr {($slo + $shi) / 2.0}]] $half

    # gate
    set gpin [+ $y [+ $ring 1.0]]
    if {$small} {
        rect m1 [- $x 0.15] [+ $y 0.3] [+ $x 0.15] [+ $y 1.0]
        rect via1 [- $x 0.13] [+ $y 0.72] [+ $x 0.13] [+ $y 1.0]
        rect m2 [- $x 0.2] [+ $y 0.72] [+ $x 0.2] $gpin
    } else {
        rect m2 [- $x 0.2] [+ $y [/ $w 2.0]] [+ $x 0.2] $gpin
    }
    add_pin $gnet $x $gpin

    # guard ring tie
    set ringc [- $ringx 0.08]
    if {$tie eq "source"} {
        rect via1 [+ $x [- $ringc 0.13]] [+ $y $slo] [+ $x [+ $ringc 0.13]] [+ $y $shi]
    } else {
        set tx [+ $x $tie]
        set ty [- $y [- $ring 0.15]]
        # Metal1 runs on into the ring's corner so that no notch is left.
        rect m1 [- $tx 0.3] [- $ty 0.13] [+ $x $ringx] [+ $ty 0.13]
        rect via1 [- $tx 0.13] [- $ty 0.13] [+ $tx 0.13] [+ $ty 0.13]
        rect m2 [- $tx 0.2] [- $y [+ $ring 1.0]] [+ $tx 0.2] [+ $ty 0.13]
        add_pin gnd $tx [- $y [+ $ring 1.0]]
    }
}

# Plate buses under the arrays: Metal5 bus at y -5 to 0.5, TopMetal1 bus at -16 to -9
proc riser {x ylo yhi half} {
    rect m4 [- $x $half] [- $ylo $half] [+ $x $half] $yhi
}
proc to_m5_bus {x half} {
    rect via4 [- $x [- $half 0.1]] -4.5 [+ $x [- $half 0.1]] -1.0
}
proc to_m6_bus {x half} {
    set island [+ $half 0.6]
    rect m5 [- $x $island] -15.5 [+ $x $island] -9.5
    rect via4 [- $x [- $half 0.1]] -15.0 [+ $x [- $half 0.1]] -10.0
    rect via5 [- $x [- $island 0.2]] -15.2 [+ $x [- $island 0.2]] -9.8
}

# One 15-unit MIM array, 3 columns of 5, with its Metal5 bottom plates at
# y = 0 and its buses below
proc mim_array {cx} {
    set cell [make_cell cap_cmim {w 75 l 75 wmax 75 lmax 75 nx 3 ny 5 bconnect 1 tconnect 1}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $cx]um 191.7um
    rect m5 [- $cx 114.9] -5.0 [+ $cx 114.9] 0.5
    rect m6 [- $cx 114.9] -16.0 [+ $cx 114.9] -9.0
    foreach column {-76.8 0 76.8} {
        rect m6 [+ $cx [- $column 10]] -9.5 [+ $cx [+ $column 10]] 2.0
    }
}

# Output capacitor: 4 x 4 pMOS of 80 x 38 um under the flying array, gate on
# vll and source, drain and n-well ring on gnd. Only Metal1 and Metal2 run
# under the array, to keep the swinging Metal5 plate far from them. The
# length keeps the middle of each gate within 20 um of its ring (LU.a).
set cap_columns {-86.25 -28.75 28.75 86.25}
set cap_rows {50 145 240 335}

proc cap_device {x y} {
    set cell [make_cell sg13_lv_pmos {w 80 l 38 nf 1 guard 1 conn_gates 1 topc 1 botc 0 \
        viagate 100 viadrn 0 viasrc 0 set_y_to_guard 0.45}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um

    # drain and source onto the ring, ring onto the row's gnd bus
    rect m1 [- $x 19.78] [- $y 40.805] [- $x 19.06] [+ $y 39.835]
    rect m1 [+ $x 19.06] [- $y 40.805] [+ $x 19.78] [+ $y 39.835]
    rect m1 [- $x 19.78] [- $y 43.5] [+ $x 19.78] [- $y 40.645]

    # gate up to the row's vll bus
    rect m2 [- $x 10] [+ $y 39.98] [+ $x 10] [+ $y 45.5]
}

proc output_array {cx} {
    global cap_columns cap_rows
    set left [+ $cx -106.1]
    foreach y $cap_rows {
        foreach column $cap_columns {
            cap_device [+ $cx $column] $y
        }
        rect m1 $left [- $y 43.5] [+ $cx 111.2] [- $y 41.5]
        rect m2 $left [+ $y 43.5] [+ $cx 115.2] [+ $y 45.5]
    }

    # gnd and vll straps at the right edge, down to their Metal3 tracks
    set top [lindex $cap_rows end]
    set bottom [lindex $cap_rows 0]
    rect m1 [+ $cx 109.2] [- $bottom 43.5] [+ $cx 111.2] [- $top 41.5]
    rect via1 [+ $cx 109.3] [- $bottom 43.4] [+ $cx 111.1] [- $bottom 41.6]
    rect m2 [+ $cx 109.2] -21.5 [+ $cx 111.2] [- $bottom 41.5]
    rect via2 [+ $cx 109.3] -21.3 [+ $cx 111.1] -19.7
    rect m2 [+ $cx 113.2] -27.5 [+ $cx 115.2] [+ $top 45.5]
    rect via2 [+ $cx 113.3] -27.3 [+ $cx 115.1] -25.7
}

# ---------------------------------------------------------------- divider
cellname create yersub_powerstage_divider
load yersub_powerstage_divider
set pins [dict create]

# flying array (top over bottom) with the output capacitor under it
mim_array 354.8
output_array 354.8

# switches, in two rows between the arrays, with 2 um pins and risers
mos sg13_lv_nmos 6 4 235 -45 227 244 vll bottom series_p 1.3 1.0
mos sg13_lv_nmos 4 1 262 -45 254 268 bottom gnd parallel_p source 1.0
mos sg13_lv_nmos 6 4 239 -60 223 248 vll top parallel_p 1.3 1.0
mos sg13_lv_pmos 4 2 266 -60 258 274 top vin series_n source 1.0

# drivers: nMOS row above the pMOS row, one inverter every 20 um
set inverters {
    0.5 1 series series_n
    1   2 series_n series_p
    0.5 1 parallel parallel_n
    1   2 parallel_n parallel_p
}
set x 300
foreach {wn wp in out} $inverters {
    mos sg13_lv_nmos $wn 1 $x -75 [- $x 5] [+ $x 5] $out gnd $in source
    mos sg13_lv_pmos $wp 1 [+ $x 2] -85 [- $x 3] [+ $x 7] $out vin $in source
    set x [+ $x 20]
}

# Metal3 tracks (bottom, top); shared nets run on to the mirror axis at 480
set tracks {
    gnd        -21.5 -19.5
    vin        -24.5 -22.5
    vll        -27.5 -25.5
    series_n   -29.3 -28.5
    series_p   -30.9 -30.1
    parallel_n -32.5 -31.7
    parallel_p -34.1 -33.3
    series     -35.7 -34.9
    parallel   -37.3 -36.5
}
set axis 480.0

# phase inputs drop to the top cell's phase rails at y -100 to -94
dict lappend pins series [list 400 -101 0.4]
dict lappend pins parallel [list 406 -101 0.4]

foreach {net lo hi} $tracks {
    set xs {}
    foreach p [dict get $pins $net] {
        lassign $p px py half
        lappend xs $px
        if {$py < $lo} {
            riser $px $py $hi $half
        }
        set cut [- $half 0.1]
        rect via3 [- $px $cut] [+ $lo 0.1] [+ $px $cut] [- $hi 0.1]
    }
    set left [- [tcl::mathfunc::min {*}$xs] 0.4]
    set right [+ [tcl::mathfunc::max {*}$xs] 0.4]
    if {$net in {gnd vin vll}} {set right $axis}
    rect m3 $left $lo $right $hi
}
# risers of the plate nets
foreach p [dict get $pins top] {
    lassign $p px py half
    riser $px $py -9.5 $half
    to_m6_bus $px $half
}
foreach p [dict get $pins bottom] {
    lassign $p px py half
    riser $px $py -1.0 $half
    to_m5_bus $px $half
}

# ---------------------------------------------------------------- top
cellname create yersub_powerstage
load yersub_powerstage
box values 0 0 0 0
getcell yersub_powerstage_divider child 0 0 parent 0 0
identify xa
box values 0 0 0 0
getcell yersub_powerstage_divider h child 0 0 parent [expr {2 * $axis}]um 0
identify xb

# phase rails: phi1 drives series of xa and parallel of xb
set mirror [expr {2 * $axis}]
rect m3 399.6 -96.0 [- $mirror 405.6] -94.0
rect m3 405.6 -100.0 [- $mirror 399.6] -98.0
foreach {x lo hi} [list 400 -96 -94 [- $mirror 406] -96 -94 406 -100 -98 [- $mirror 400] -100 -98] {
    rect via3 [- $x 0.3] [+ $lo 0.1] [+ $x 0.3] [- $hi 0.1]
}

# port labels on Metal3 at the axis
foreach {net lo hi} {gnd -21.5 -19.5 vin -24.5 -22.5 vll -27.5 -25.5 phi1 -96.0 -94.0 phi2 -100.0 -98.0} {
    rect m3 [- $axis 2] $lo [+ $axis 2] $hi
    box values [snap [- $axis 1]]um [snap [+ $lo 0.2]]um [snap [+ $axis 1]]um [snap [- $hi 0.2]]um
    label $net c m3
    port make
}

select top cell
gds write $outdir/yersub_powerstage.gds
puts "AREA [box values]"
quit -noprompt
