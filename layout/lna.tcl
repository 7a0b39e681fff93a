source [file join [file dirname [info script]] draw.tcl]

# SIZES
# Widths are per finger; the netlist's W is finger width times fingers.
set cap_unit 30                 ;# MIM unit side, um
set cin_cols 5
set cin_rows 4                  ;# Cin 20 units
set c1_cols 2
set c1_rows 3                   ;# C1 6 units
set m1_w 3
set m1_nf 16
set m5_w 3                      ;# one finger of M1
set m11_w 3                     ;# copy of M5
set m2_w 5
set m2_nf 30
set m2_rows 4                   ;# 120 fingers
set m6_w 5
set m6_nf 6                     ;# six fingers of M2
# M3 (A, 12 fingers) and M4 (B, 30 fingers) share one row of 2 um fingers,
# in pairs about a drain; the order reads the same both ways, so both
# centroids sit at its middle. At 2 um a strip of M4 carries 0.67 mA at code
# 31 and ff_hot, which its own met2 stub and three via2 cuts can take.
set load_w 2
set load_pairs {B A B B B A B B A B B B A B B A B B B A B}
set m7_w 8
set m8_w 4
set m9_w 5
set m9_nf 8
set m10_w 3
set clamp_w 1
set r1_l 5.0
set r2_l 4.13
set r3_l 20.1                   ;# R4 too

# PITCHES AND PLACES
# The generator's MIM unit is its plate plus 1.2 um; L = 0.15 fingers sit
# on a 0.48 um contacted pitch.
set cap_px 33.06
set cap_py 31.6
set cap_gap 1.2
set pitch 0.48
set field_x 2.0
set field_y 7.0
set width 289.0
set height 141.0
set rail 4.0

# DRAWING

# A contact over a rectangle with its two layers grown around it
array set layers {mcon {li m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
proc contact {type x0 y0 x1 y1 {gx 0.06} {gy 0.06}} {
    foreach layer $::layers($type) {
        rect $layer [expr {$x0 - $gx}] [expr {$y0 - $gy}] [expr {$x1 + $gx}] [expr {$y1 + $gy}]
    }
    rect $type $x0 $y0 $x1 $y1
}

# Contacts from metal a up to metal b, centred on x y; the via1 metal
# runs along a strip (v) or a bar (h)
array set cut {1 0.26 2 0.28 3 0.32 4 1.18}
proc stack {x y a b {dir v}} {
    for {set n $a} {$n < $b} {incr n} {
        set h [expr {$::cut($n) / 2}]
        if {$n > 1} {
            set gx 0.1; set gy 0.1
        } elseif {$dir eq "v"} {
            set gx 0; set gy 0.06
        } else {
            set gx 0.06; set gy 0
        }
        contact [lindex {- via1 via2 via3 via4} $n] [expr {$x - $h}] [expr {$y - $h}] \
            [expr {$x + $h}] [expr {$y + $h}] $gx $gy
    }
}

# Generator cell with its origin (the device centre) at x y
proc device {inst gencell x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$gencell $inst {*}$args
    select cell $inst
    lassign [box values] x0 y0 x1 y1
    move to [ongrid [expr {$x - ($x1 - $x0) / 2.0}]] [ongrid [expr {$y - ($y1 - $y0) / 2.0}]]
    select clear
}

# MOS GEOMETRY
proc mos {inst type w nf rows x y} {
    device $inst sky130_fd_pr__${type}_01v8 $x $y w $w l 0.15 nf $nf m $rows guard 0
    set ::dev($inst) [list $x $y [expr {double($w)}] $nf $rows]
}
proc strip {inst i} {
    lassign $::dev($inst) x y w nf
    set p [expr {$nf == 1 ? 0.44 : $::pitch}]
    expr {$x + ($i - $nf / 2.0) * $p}
}
proc gate {inst j} {
    lassign $::dev($inst) x y w nf
    expr {$x + ($j - ($nf - 1) / 2.0) * $::pitch}
}
proc row {inst k} {
    lassign $::dev($inst) x y w nf rows
    expr {$y + ($k - ($rows - 1) / 2.0) * ($w + 1.09)}
}
# Gate contact bar k: 0 below the first row, rows above the last
proc bar {inst k} {
    lassign $::dev($inst) x y w nf rows
    if {$k == 0} {
        set y0 [expr {[row $inst 0] - $w / 2 - 0.39}]
    } else {
        set y0 [expr {[row $inst [expr {$k - 1}]] + $w / 2 + 0.16}]
    }
    if {$k == $rows} {
        set y1 [expr {[row $inst [expr {$rows - 1}]] + $w / 2 + 0.39}]
    } else {
        set y1 [expr {[row $inst $k] - $w / 2 - 0.16}]
    }
    list $y0 $y1
}

# Middle of the widened outer bar: side -1 below the device, 1 above
proc outer {inst side} {
    lassign $::dev($inst) x y w nf rows
    if {$side < 0} {
        expr {[lindex [bar $inst 0] 0] - 0.175}
    } else {
        expr {[lindex [bar $inst $rows] 1] + 0.175}
    }
}
# Middle of the band of row k between lo and hi
proc band {inst k lo hi} {expr {[row $inst $k] + ($lo + $hi) / 2.0}}

# Met2 straps across every row, one band for each net (bottom and top
# from the row centre), with a via1 on each strip of that net. nets gives
# the strip nets from the left, repeated.
proc straps {inst nets bands} {
    lassign $::dev($inst) x y w nf rows
    set xl [expr {[strip $inst 0] - 0.13}]
    set xr [expr {[strip $inst $nf] + 0.13}]
    for {set k 0} {$k < $rows} {incr k} {
        set yc [row $inst $k]
        foreach {net lo hi} $bands {
            rect m2 $xl [expr {$yc + $lo}] $xr [expr {$yc + $hi}]
            for {set i 0} {$i <= $nf} {incr i} {
                if {[lindex $nets [expr {$i % [llength $nets]}]] ne $net} continue
                set sx [strip $inst $i]
                rect m1 [expr {$sx - 0.13}] [expr {$yc + $lo - 0.03}] \
                    [expr {$sx + 0.13}] [expr {$yc + $hi + 0.03}]
                rect via1 [expr {$sx - 0.13}] [expr {$yc + $lo + 0.03}] \
                    [expr {$sx + 0.13}] [expr {$yc + $hi - 0.03}]
            }
        }
    }
}

# Met1 bars along the gate contacts of fingers j0 to j1, run out by
# left and right, with a joining bar at each end that is run out. The
# widened outer bars (outer) take vias.
proc gates {inst j0 j1 {left 0} {right 0}} {
    lassign $::dev($inst) x y w nf rows
    set x0 [expr {[gate $inst $j0] - 0.145 - $left}]
    set x1 [expr {[gate $inst $j1] + 0.145 + $right}]
    for {set k 0} {$k <= $rows} {incr k} {
        lassign [bar $inst $k] y0 y1
        rect m1 $x0 $y0 $x1 $y1
    }
    # outer bars widened outward, to take vias
    set yb [expr {[lindex [bar $inst 0] 0] - 0.35}]
    set yt [expr {[lindex [bar $inst $rows] 1] + 0.35}]
    rect m1 $x0 $yb $x1 [lindex [bar $inst 0] 1]
    rect m1 $x0 [lindex [bar $inst $rows] 0] $x1 $yt
    if {$left > 0} {rect m1 $x0 $yb [expr {$x0 + 0.3}] $yt}
    if {$right > 0} {rect m1 [expr {$x1 - 0.3}] $yb $x1 $yt}
}

# Single finger with strip i tied up to its gate bar (a diode)
proc diode {inst i} {
    lassign $::dev($inst) x y w
    set xs [strip $inst $i]
    if {$xs < $x} {
        set x0 [expr {$xs - 0.115}]; set x1 [expr {$x - 0.035}]
    } else {
        set x0 [expr {$x + 0.035}]; set x1 [expr {$xs + 0.115}]
    }
    rect m1 $x0 [expr {$y + $w / 2 - 0.1}] $x1 [expr {[lindex [bar $inst 1] 1] + 0.35}]
}

# Substrate (p) or well (n) tap: diffusion over the rectangle, a row of
# contacts along its length, local interconnect and metal1 over them.
proc tap {kind x0 y0 x1 y1} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diff $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        set ym [expr {($y0 + $y1) / 2}]
        set c [list [expr {$x0 + 0.2}] [expr {$ym - 0.085}] [expr {$x1 - 0.2}] [expr {$ym + 0.085}]]
        set gx 0.08; set gy 0.03
    } else {
        set xm [expr {($x0 + $x1) / 2}]
        set c [list [expr {$xm - 0.085}] [expr {$y0 + 0.2}] [expr {$xm + 0.085}] [expr {$y1 - 0.2}]]
        set gx 0.03; set gy 0.08
    }
    rect $cont {*}$c
    contact mcon {*}$c $gx $gy
}

# Erase a layer over a rectangle
proc clear {layer x0 y0 x1 y1} {
    box values [ongrid [expr {$x0 + $::ox}]] [ongrid [expr {$y0 + $::oy}]] \
        [ongrid [expr {$x1 + $::ox}]] [ongrid [expr {$y1 + $::oy}]]
    erase $layer
}

# P+ guard ring of 0.41 um sides inside x0 y0 x1 y1: diffusion, contacts
# and li all round, no metal; ring_tie puts metal1 on it at x y.
proc ring {x0 y0 x1 y1} {
    foreach {a0 b0 a1 b1} [list $x0 $y0 $x1 [expr {$y0 + 0.41}] $x0 [expr {$y1 - 0.41}] $x1 $y1 \
                               $x0 $y0 [expr {$x0 + 0.41}] $y1 [expr {$x1 - 0.41}] $y0 $x1 $y1] {
        rect psd $a0 $b0 $a1 $b1
        rect li [expr {$a0 + 0.04}] [expr {$b0 + 0.04}] [expr {$a1 - 0.04}] [expr {$b1 - 0.04}]
    }
    rect psc [expr {$x0 + 0.6}] [expr {$y0 + 0.12}] [expr {$x1 - 0.6}] [expr {$y0 + 0.29}]
    rect psc [expr {$x0 + 0.6}] [expr {$y1 - 0.29}] [expr {$x1 - 0.6}] [expr {$y1 - 0.12}]
    rect psc [expr {$x0 + 0.12}] [expr {$y0 + 0.6}] [expr {$x0 + 0.29}] [expr {$y1 - 0.6}]
    rect psc [expr {$x1 - 0.29}] [expr {$y0 + 0.6}] [expr {$x1 - 0.12}] [expr {$y1 - 0.6}]
}
proc ring_tie {x y dir} {
    if {$dir eq "v"} {
        contact mcon [expr {$x - 0.085}] [expr {$y - 0.5}] [expr {$x + 0.085}] [expr {$y + 0.5}] 0.03 0.06
    } else {
        contact mcon [expr {$x - 0.5}] [expr {$y - 0.085}] [expr {$x + 0.5}] [expr {$y + 0.085}] 0.06 0.03
    }
}

# Resistor of the netlist's width and length, centred on x y
proc res {inst width l x y} {
    device $inst sky130_fd_pr__res_high_po_$width $x $y l $l guard 0
    set ::res($inst) [list $x $y $l]
}
# Centre of the end contact of a resistor: end 1 top, -1 bottom
proc res_end {inst end} {
    lassign $::res($inst) x y l
    list $x [expr {$y + $end * ($l / 2 + 1.0)}]
}

# MIM array at field column c, row r, upward. The bottom plates are
# filled into one met3 plane. A via4 may not sit on a top plate contact,
# so the top plates of a column are bridged in met4 across the row gaps,
# with via4 up to the met5 plane in each bridge.
set top_l -15.535               ;# generator's top plate about the unit centre
set top_r 14.075
set top_h 14.805
proc unit_x {c} {expr {$::field_x + $c * $::cap_px + ($::cap_px - $::cap_gap) / 2}}
proc unit_y {r} {expr {$::field_y + $r * $::cap_py + ($::cap_py - $::cap_gap) / 2}}
proc mim {inst c r cols rows} {
    set x [expr {([unit_x $c] + [unit_x [expr {$c + $cols - 1}]]) / 2}]
    set y [expr {([unit_y $r] + [unit_y [expr {$r + $rows - 1}]]) / 2}]
    device $inst sky130_fd_pr__cap_mim_m3_1 $x $y w $::cap_unit l $::cap_unit \
        nx $cols ny $rows bconnect 0
    rect m3 [plate_x $c] [plate_y $r] [plate_x [expr {$c + $cols}] -] [plate_y [expr {$r + $rows}] -]
    for {set i $c} {$i < $c + $cols} {incr i} {
        for {set j $r} {$j < $r + $rows - 1} {incr j} {
            link $i [expr {[unit_y $j] + $::top_h}] [expr {[unit_y [expr {$j + 1}]] - $::top_h}]
        }
    }
}
# Met4 from the top plate of column c between y0 and y1, with via4 up
# to met5 where it is tall enough
proc link {c y0 y1 {cut 1}} {
    set x0 [expr {[unit_x $c] + $::top_l}]
    set x1 [expr {[unit_x $c] + $::top_r}]
    rect m4 $x0 $y0 $x1 $y1
    if {$cut && abs($y1 - $y0) >= 1.9} {
        set ym [expr {($y0 + $y1) / 2}]
        rect via4 [expr {$x0 + 0.5}] [expr {$ym - 0.6}] [expr {$x1 - 0.5}] [expr {$ym + 0.6}]
    }
}
# Plate edges: left of column c or bottom of row r; with "-", the right
# or top edge of the one before
proc plate_x {c {side +}} {
    expr {$::field_x + $c * $::cap_px - ($side eq "-" ? $::cap_gap : 0)}
}
proc plate_y {r {side +}} {
    expr {$::field_y + $r * $::cap_py - ($side eq "-" ? $::cap_gap : 0)}
}

# START
# drawn afresh on every run, in build/layout
file mkdir build/layout
cd build/layout
file delete -force lna.mag
load lna
units microns
drc off

# MIM FIELD
# Cin and C1 join their top plates (node s) in met4 bars above and below
# the field, and in a met5 plane over both. A bottom plate (met3) loads
# its node with some 12 aF/um2 to the substrate, so it sits on the low
# side: rfin for Cin. For C1 it is g2: through C1's 11 pF a load on g2
# reaches s at 0.85 of its value, and beside M2's 0.7 pF gate it costs the
# CS stage 2% of its drive, which the trim takes up.
set cols [expr {$cin_cols + $c1_cols}]
mim C2 0 0 $cin_cols $cin_rows
mim C1 $cin_cols 1 $c1_cols $c1_rows
mim C3 $cin_cols 0 1 1
set field_r [plate_x $cols -]
set bar_t {132.6 134.6}         ;# 0.46 um clear of the bottom plate contacts
set bar_b {4.7 6.7}
for {set c 0} {$c < $cols} {incr c} {
    link $c [expr {[unit_y [expr {$cin_rows - 1}]] + $top_h}] [lindex $bar_t 0]
}
for {set c 0} {$c < $cin_cols} {incr c} {
    link $c [expr {[unit_y 0] - $top_h}] [lindex $bar_b 1]
}
set x0 [expr {[unit_x 0] + $top_l}]
set xc [expr {[unit_x [expr {$cin_cols - 1}]] + $top_r}]
rect m4 $x0 {*}[lindex $bar_t 0] [expr {[unit_x [expr {$cols - 1}]] + $top_r}] [lindex $bar_t 1]
rect via4 [expr {$x0 + 0.5}] [expr {[lindex $bar_t 0] + 0.4}] \
    [expr {[unit_x [expr {$cols - 1}]] + $top_r - 0.5}] [expr {[lindex $bar_t 1] - 0.4}]
rect m4 $x0 [lindex $bar_b 0] $xc [lindex $bar_b 1]
rect via4 [expr {$x0 + 0.5}] [expr {[lindex $bar_b 0] + 0.4}] [expr {$xc - 0.5}] [expr {[lindex $bar_b 1] - 0.4}]
set y0 [expr {[lindex $bar_b 0] - 0.12}]
set y1 [expr {[lindex $bar_t 1] + 0.12}]
rect m5 [plate_x 0] $y0 [plate_x $cin_cols -] $y1
rect m5 [plate_x $cin_cols -] [plate_y 1] $field_r $y1
# C3: top plate (ibcg) down under the bar level, bottom plate onto the rail
link $cin_cols [expr {[unit_y 0] - $top_h}] [lindex $bar_b 0] 0
rect m3 [expr {[unit_x $cin_cols] - 12}] $rail [expr {[unit_x $cin_cols] + 12}] [plate_y 0]
# substrate taps in the gaps between unit rows, under the bottom plates, on
# li only: metal there would load rfin (met1 strips put 46 fF on it); a li
# spine at the left edge takes them down to the vss rail
set x0 [expr {[plate_x 0] + 0.5}]
for {set r 1} {$r <= $cin_rows} {incr r} {
    set y [expr {[plate_y $r] - $cap_gap / 2}]
    rect psd $x0 [expr {$y - 0.205}] [expr {$field_r - 1.0}] [expr {$y + 0.205}]
    rect psc [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$field_r - 1.12}] [expr {$y + 0.085}]
    rect li 0.9 [expr {$y - 0.085}] [expr {$field_r - 1.04}] [expr {$y + 0.085}]
}
rect li 0.9 2.3 1.2 [expr {[plate_y $cin_rows] - $cap_gap / 2 + 0.085}]
contact mcon 0.965 2.6 1.135 3.1 0.03 0.06
stack_array 1.05 2.85 1 3 1 2

# DEVICES
# M2 at the bottom, the loads above it, and M1 above the loads in a deep
# n-well, with M5 and M11 beside it, each in its own p-well with the body on
# its source; R2 beside M1. A p+ ring round M1, M2 and the loads ties the
# substrate to vss. M6, R1, M8, the clamps and the bias pfets sit outside the
# ring to the right.
set ax 250.0                    ;# axis of M2 and the loads
set load_y 35.5
set m1_y 47.0
set ibcg_x 264.2
mos M2 nfet $m2_w $m2_nf $m2_rows $ax 19.5
mos M6 nfet $m6_w $m6_nf 1 268.5 [row M2 1]
set load_nf [expr {2 * [llength $load_pairs] + 2}]
mos LOAD pfet $load_w $load_nf 1 $ax $load_y
mos M1 nfet $m1_w $m1_nf 1 246.0 $m1_y
# M5 and M11 one p-well each to the right of M1's, 0.84 um of n-well between
set hole1 [list [expr {[strip M1 0] - 0.485}] [expr {$m1_y - 2.4}] \
    [expr {[strip M1 $m1_nf] + 0.485}] [expr {$m1_y + 3.4}]]
set m5_x [expr {[lindex $hole1 2] + 0.84 + 0.705}]
set m11_x [expr {$m5_x + 1.41 + 0.84}]
mos M5 nfet $m5_w 1 1 $m5_x $m1_y
mos M11 nfet $m11_w 1 1 $m11_x $m1_y
res R2 5p73 $r2_l 236.0 44.7
res R3 1p41 $r3_l $m5_x 66.6
res R4 1p41 $r3_l 256.0 66.6
res R1 1p41 $r1_l 272.5 24.5
# bias pfets in one well
mos M7 pfet $m7_w 1 1 267.5 66.0
mos M9 pfet $m9_w $m9_nf 1 273.0 66.0
mos M10 pfet $m10_w 1 1 277.0 66.0
mos M16 pfet $clamp_w 1 1 279.5 66.0
mos M8 nfet $m8_w 1 1 275.0 9.6
# power-down clamps along the disable bar
set clamp_y 6.3
mos M13 nfet $clamp_w 1 1 229.5 $clamp_y
mos M12 nfet $clamp_w 1 1 265.6 $clamp_y
mos M15 nfet $clamp_w 1 1 269.3 $clamp_y
mos M14 nfet $clamp_w 1 1 273.5 $clamp_y

# DEEP N-WELL
# One deep n-well under M1, M5 and M11, ringed by n-well that laps it 0.4 um
# outside and 1.03 um inside; each device sits in a hole of the ring, its
# own p-well. The loads' n-well keeps 4.5 um off the deep n-well.
set hole2 [list [expr {$m5_x - 0.705}] [expr {$m1_y - 3.29}] [expr {$m5_x + 0.705}] [lindex $hole1 3]]
set hole3 [list [expr {$m11_x - 0.705}] [expr {$m1_y - 3.29}] [expr {$m11_x + 0.705}] [lindex $hole1 3]]
set dn [list [expr {[lindex $hole1 0] - 1.03}] [expr {[lindex $hole2 1] - 1.03}] \
    [expr {[lindex $hole3 2] + 1.03}] [expr {[lindex $hole1 3] + 1.03}]]
lassign $dn d0 d1 d2 d3
rect dnwell $d0 $d1 $d2 $d3
rect nwell [expr {$d0 - 0.4}] [expr {$d1 - 0.4}] [expr {$d2 + 0.4}] [expr {$d3 + 0.4}]
foreach hole [list $hole1 $hole2 $hole3] {
    clear nwell {*}$hole
    rect pwell {*}$hole
}
# n-well ring to vdd along its bottom
tap n [expr {$d0 + 0.3}] [expr {$d1 - 0.2}] [expr {$d2 - 0.3}] [expr {$d1 + 0.21}]
# body taps: M1's above it, M5's and M11's below
set tap_y [expr {[outer M1 1] + 0.6}]
tap p [expr {[strip M1 0] - 0.2}] [expr {$tap_y - 0.205}] [expr {[strip M1 $m1_nf] + 0.2}] [expr {$tap_y + 0.205}]
set low_tap_y [expr {[outer M1 -1] - 0.6}]
foreach m {M5 M11} {
    set x [lindex $::dev($m) 0]
    tap p [expr {$x - 0.5}] [expr {$low_tap_y - 0.205}] [expr {$x + 0.5}] [expr {$low_tap_y + 0.205}]
}

# GUARD RING
set ring_box [list 231.8 5.4 263.3 [expr {[lindex $dn 3] + 0.4 + 0.47 + 0.41}]]
ring {*}$ring_box
# its own ties to the vss rail, at both bottom corners
foreach x [list [expr {[lindex $ring_box 0] + 0.205}] [expr {[lindex $ring_box 2] - 0.205}]] {
    ring_tie $x 10.0 v
    stack_array $x 10.0 1 3 1 3
    rect m3 [expr {$x - 0.3}] 2.0 [expr {$x + 0.3}] 10.0
}

# STRAPS
# Met2 bands on the fingers.
set band2 [expr {$m2_w / 2.0 - 0.3}]
straps M2 {vss o2} [list o2 0.25 $band2 vss -$band2 -0.25]
straps M6 {vss idac} [list idac 0.25 $band2 vss -$band2 -0.25]
straps M1 {s o1} {s 0.1 1.4 o1 -1.4 -0.1}
straps M9 {y z} [list z 0.25 $band2 y -$band2 -0.25]
straps M7 {idac vb2} {vb2 0.1 3.7 idac -3.7 -0.1}

# LOADS
# Each strip has its own met2 stub, with via1 all along the strip, and a
# via2 array up to its net's met3 band: o2 lowest, vdd, o1 on top. o2 drops
# to M2 and o1 rises to M1 on met3; vdd comes down on met4 to a via3 array
# along its band.
set nets vdd
foreach pair $load_pairs {
    lappend nets vdd [expr {$pair eq "A" ? "o1" : "o2"}]
}
lappend nets vdd vdd
array set load_band [list o2 {-0.9 0.38} vdd {0.68 1.96} o1 {2.26 3.14}]
set load_x0 [expr {[strip LOAD 0] - 0.25}]
set load_x1 [expr {[strip LOAD $load_nf] + 0.25}]
for {set i 0} {$i <= $load_nf} {incr i} {
    set sx [strip LOAD $i]
    set net [lindex $nets $i]
    rect m1 [expr {$sx - 0.13}] [expr {$load_y - 0.97}] [expr {$sx + 0.13}] [expr {$load_y + 0.97}]
    rect via1 [expr {$sx - 0.13}] [expr {$load_y - 0.94}] [expr {$sx + 0.13}] [expr {$load_y + 0.94}]
    rect m2 [expr {$sx - 0.15}] [expr {$load_y - 1.0}] [expr {$sx + 0.15}] [expr {$load_y + 3.19}]
    lassign $load_band($net) lo hi
    rect via2 [expr {$sx - 0.14}] [expr {$load_y + $lo + 0.1}] [expr {$sx + 0.14}] [expr {$load_y + $hi - 0.1}]
}
foreach net {o2 vdd o1} {
    lassign $load_band($net) lo hi
    set x1 [expr {$net eq "vdd" ? $load_x1 : 262.8}]
    rect m3 $load_x0 [expr {$load_y + $lo}] $x1 [expr {$load_y + $hi}]
}
lassign $load_band(vdd) lo hi
via_fill via3 [strip LOAD 0] [expr {$load_y + $lo + 0.1}] [strip LOAD $load_nf] [expr {$load_y + $hi - 0.1}]
# gates on the bars; the top bar runs out left past the dummy and round
# under the bottom bar, which runs out right to the ring (vss)
gates LOAD 1 [expr {$load_nf - 2}]
set yb0 [expr {[lindex [bar LOAD 0] 0] - 0.35}]
set yb1 [expr {[lindex [bar LOAD 1] 1] + 0.35}]
set xg [expr {[strip LOAD 0] - 0.44}]
rect m1 [expr {$xg - 0.15}] [lindex [bar LOAD 1] 0] [gate LOAD 1] $yb1
rect m1 [expr {$xg - 0.15}] [expr {$yb0 - 0.46}] [expr {$xg + 0.15}] $yb1
rect m1 [expr {$xg - 0.15}] [expr {$yb0 - 0.46}] [gate LOAD 2] $yb0
set yg_load [expr {$yb0 - 0.2}]
rect m1 [gate LOAD 1] [expr {$yg_load - 0.26}] [lindex $ring_box 2] [expr {$yg_load + 0.2}]
ring_tie [expr {[lindex $ring_box 2] - 0.205}] $yg_load v
# dummies off: each gate pad on li to its end strip (vdd)
foreach {j i side} [list 0 0 -1 [expr {$load_nf - 1}] $load_nf 1] {
    set xgj [gate LOAD $j]
    set xs [strip LOAD $i]
    set yp [expr {$load_y + $side * ($load_w / 2.0 + 0.32)}]
    rect li [expr {min($xs, $xgj) - 0.085}] [expr {$yp - 0.085}] [expr {max($xs, $xgj) + 0.085}] [expr {$yp + 0.085}]
    rect li [expr {$xs - 0.085}] [expr {min($yp, $load_y)}] [expr {$xs + 0.085}] [expr {max($yp, $load_y)}]
    rect m1 [expr {$xgj - 0.145}] [expr {$yp - 0.18}] [expr {$xgj + 0.145}] [expr {$yp + 0.18}]
}
# n-well taps at both ends, on li to the end strips (vdd)
set xl [expr {[strip LOAD 0] - 1.6}]
set xr [expr {[strip LOAD $load_nf] + 1.04}]
foreach {x s} [list $xl [strip LOAD 0] $xr [strip LOAD $load_nf]] {
    tap n $x [expr {$load_y - 0.9}] [expr {$x + 0.41}] [expr {$load_y + 0.9}]
    rect li [expr {min($x, $s)}] [expr {$load_y - 0.3}] [expr {max($x + 0.41, $s)}] [expr {$load_y + 0.3}]
}
rect nwell [expr {$xl - 0.3}] [expr {$load_y - 2.4}] [expr {$xr + 0.6}] [expr {$load_y + 2.4}]
# o1 and o2 out to the right edge on met2, from the ends of their bands
foreach net {o2 o1} {
    lassign $load_band($net) lo hi
    via_fill via2 261.3 [expr {$load_y + $lo + 0.1}] 262.7 [expr {$load_y + $hi - 0.1}]
    rect m2 261.2 [expr {$load_y + $lo}] $width [expr {$load_y + $hi}]
}

# M2 AND ITS GATE
# Verticals on met3 over M2, 2 um apart: vss down to the rail, o2 up to the
# loads' o2 band; a via2 array wherever one crosses its own band.
gates M2 0 [expr {$m2_nf - 1}] 1.0 1.0
set m2_vss {244.0 248.0 252.0 256.0}
set m2_o2 {246.0 250.0 254.0}
set y_top [band M2 [expr {$m2_rows - 1}] -$band2 -0.25]
foreach x $m2_vss {
    rect m3 [expr {$x - 0.7}] 2.0 [expr {$x + 0.7}] [expr {[row M2 [expr {$m2_rows - 1}]] - 0.15}]
    for {set k 0} {$k < $m2_rows} {incr k} {
        via_fill via2 [expr {$x - 0.6}] [expr {[row M2 $k] - $band2 + 0.1}] [expr {$x + 0.6}] [expr {[row M2 $k] - 0.35}]
    }
}
foreach x $m2_o2 {
    rect m3 [expr {$x - 0.7}] [expr {[row M2 0] + 0.15}] [expr {$x + 0.7}] [expr {$load_y + 0.38}]
    for {set k 0} {$k < $m2_rows} {incr k} {
        via_fill via2 [expr {$x - 0.6}] [expr {[row M2 $k] + 0.35}] [expr {$x + 0.6}] [expr {[row M2 $k] + $band2 - 0.1}]
    }
}
# g2: the join bars widened, with a via1 array up each and along both outer
# bars into a met2 ring round M2; C1's plate comes down the spare slot on
# met3 and meets the ring's left side in a met2 band.
set gx0 [expr {[gate M2 0] - 0.145 - 1.0}]
set gx1 [expr {[gate M2 [expr {$m2_nf - 1}]] + 0.145 + 1.0}]
set gy0 [expr {[outer M2 -1] - 0.175}]
set gy1 [expr {[outer M2 1] + 0.175}]
rect m1 [expr {$gx0 - 0.2}] $gy0 [expr {$gx0 + 0.3}] $gy1
rect m1 [expr {$gx1 - 0.3}] $gy0 [expr {$gx1 + 0.2}] $gy1
foreach x [list [expr {$gx0 + 0.05}] [expr {$gx1 - 0.05}]] {
    via_fill via1 [expr {$x - 0.13}] [expr {$gy0 + 0.2}] [expr {$x + 0.13}] [expr {$gy1 - 0.2}]
    rect m2 [expr {$x - 0.4}] [expr {$gy0 - 0.07}] [expr {$x + 0.35}] [expr {$gy1 + 0.07}]
}
foreach y [list [outer M2 -1] [outer M2 1]] {
    via_fill via1 [expr {$gx0 + 0.5}] [expr {$y - 0.13}] [expr {$gx1 - 0.5}] [expr {$y + 0.13}]
    rect m2 [expr {$gx0 - 0.35}] [expr {$y - 0.36}] [expr {$gx1 + 0.35}] [expr {$y + 0.36}]
}
# a p-tap across the top of M2, on the vss verticals: every finger of M2
# within reach of a tap
set yt2 [expr {[outer M2 1] + 0.9}]
tap p [expr {$gx0 + 0.3}] [expr {$yt2 - 0.205}] [expr {$gx1 - 0.3}] [expr {$yt2 + 0.205}]
foreach x $m2_vss {
    stack_array $x $yt2 1 3 2 1
    rect m3 [expr {$x - 0.7}] [expr {[row M2 [expr {$m2_rows - 1}]] - 0.15}] [expr {$x + 0.7}] [expr {$yt2 + 0.3}]
}
set g2_band {17.5 21.5}
lassign $g2_band yg0 yg1
rect m3 224.0 $yg0 231.8 [expr {[plate_y 1] + 0.5}]
via_fill via2 224.2 [expr {$yg0 + 0.2}] 231.6 [expr {$yg1 - 0.2}]
rect m2 224.0 $yg0 [expr {$gx0 + 0.3}] $yg1

# M1, M5 AND M11
# M1, M5 and M11 share the bars of M1 (ibcg), which run out to the ibcg line.
gates M6 0 [expr {$m6_nf - 1}] 0.8 0
gates M9 0 [expr {$m9_nf - 1}] 0.8 0
foreach m {M7 M10 M16 M8 M13 M12 M15 M14} {gates $m 0 0}
gates M1 0 [expr {$m1_nf - 1}] 0 [expr {$ibcg_x + 0.15 - [gate M1 [expr {$m1_nf - 1}]] - 0.145}]
diode M5 1
diode M8 0
# o1: two met3 verticals from M1's o1 band down to the loads' o1 band
set y_o1 [band M1 0 -1.4 -0.1]
foreach x {243.5 248.0} {
    rect m3 [expr {$x - 0.6}] [expr {$load_y + 2.26}] [expr {$x + 0.6}] [expr {$y_o1 + 0.65}]
    via_fill via2 [expr {$x - 0.5}] [expr {$y_o1 - 0.55}] [expr {$x + 0.5}] [expr {$y_o1 + 0.55}]
}
# s: M1's band out to the left over R2's top end, a via1 array onto it;
# M1's body tap down to the band; up to the met5 strap from the field
set ys [band M1 0 0.1 1.4]
lassign [res_end R2 1] x y
rect m2 [expr {$x - 2.9}] [expr {$y - 1.0}] [expr {$x + 2.9}] [expr {$y + 1.0}]
rect m2 [expr {$x + 2.0}] [expr {$m1_y + 0.1}] [strip M1 0] [expr {$m1_y + 1.4}]
via_fill via1 [expr {$x - 2.7}] [expr {$y - 0.85}] [expr {$x + 2.7}] [expr {$y + 0.85}]
set xt [expr {[strip M1 0] + 1.2}]
rect m2 [expr {$xt - 0.3}] [expr {$m1_y + 0.1}] [expr {$xt + 0.3}] [expr {$tap_y + 0.25}]
via_fill via1 [expr {$xt - 0.25}] [expr {$tap_y - 0.13}] [expr {$xt + 0.25}] [expr {$tap_y + 0.13}]
stack_array 240.0 $ys 2 5
rect m5 [expr {$field_r - 0.5}] [expr {$ys - 1.15}] 240.85 [expr {$ys + 1.15}]
# R2's other end: via arrays down to a met3 return 5.4 um wide to the rail
lassign [res_end R2 -1] x y
via_fill via1 [expr {$x - 2.7}] [expr {$y - 0.85}] [expr {$x + 2.7}] [expr {$y + 0.85}]
via_fill via2 [expr {$x - 2.6}] [expr {$y - 0.75}] [expr {$x + 2.6}] [expr {$y + 0.75}]
rect m3 [expr {$x - 2.7}] 2.0 [expr {$x + 2.7}] [expr {$y + 0.85}]

# VDD
# The loads' via3 array under a met4 plane, which rises 6 um wide to the rail.
lassign $load_band(vdd) lo hi
rect m4 [expr {$load_x0 - 0.1}] [expr {$load_y + $lo - 0.1}] [expr {$load_x1 + 0.1}] [expr {$load_y + $hi + 0.1}]
rect m4 246.0 [expr {$load_y + $lo}] 252.0 $height
via_fill via3 246.1 [expr {$height - $rail + 0.2}] 251.9 [expr {$height - 0.2}]
# the deep n-well's ring tap up to the met4
stack_array 251.5 [expr {$d1 + 0.005}] 1 4

# BIAS WIRING
# ibcg: M1 gate bars (with M5 and M11) down to C3's top plate and the pin
set yr [row M1 0]
rect m3 [expr {$ibcg_x - 0.3}] 4.45 [expr {$ibcg_x + 0.3}] [expr {$yr + 0.3}]
stack $ibcg_x $yr 1 3 h
stack $ibcg_x 4.75 2 3
stack $ibcg_x 5.45 3 4
rect m2 [expr {$ibcg_x - 0.25}] 0 [expr {$ibcg_x + 0.25}] 5.0
rect m4 [expr {[unit_x $cin_cols] + $top_l}] [lindex $bar_b 0] [expr {$ibcg_x + 0.3}] [lindex $bar_b 1]
# rep1: M5's source strip and its body tap up to R3; rep2: M11's source
# strip (right) and its body tap up to R4; z: M11's drain strip (left)
lassign [res_end R3 -1] x y
set s5 [strip M5 0]
rect m2 [expr {$s5 - 0.13}] [expr {$low_tap_y - 0.25}] [expr {$s5 + 0.13}] $y
via_fill via1 [expr {$s5 - 0.13}] [expr {$low_tap_y - 0.13}] [expr {$s5 + 0.13}] [expr {$low_tap_y + 0.13}]
stack $s5 $yr 1 2
stack $x $y 1 2
lassign [res_end R4 -1] x y
set s11 [strip M11 1]
rect m2 [expr {$s11 - 0.13}] [expr {$low_tap_y - 0.25}] [expr {$s11 + 0.13}] [expr {$y - 1.2}]
via_fill via1 [expr {$s11 - 0.13}] [expr {$low_tap_y - 0.13}] [expr {$s11 + 0.13}] [expr {$low_tap_y + 0.13}]
stack $s11 $yr 1 2
rect m2 [expr {$s11 - 0.13}] [expr {$y - 1.6}] [expr {$x + 0.3}] [expr {$y - 1.2}]
rect m2 [expr {$x - 0.3}] [expr {$y - 1.6}] [expr {$x + 0.3}] $y
stack $x $y 1 2
# z: M11 drain, M9 gate and drain, M7 gate, M16 drain on one strap
set yz 70.6
set z11 [strip M11 0]
stack $z11 [expr {$yr + 0.6}] 1 2
rect m2 [expr {$z11 - 0.13}] [expr {$yr + 0.5}] [expr {$z11 + 0.13}] [expr {$yz + 0.2}]
rect m2 [expr {$z11 - 0.13}] [expr {$yz - 0.2}] [expr {[strip M16 0] + 0.13}] [expr {$yz + 0.2}]
stack 267.5 [outer M7 1] 1 2 h
stack 273.0 [outer M9 1] 1 2 h
rect m2 272.8 [band M9 0 0.25 $band2] 273.2 [expr {$yz + 0.2}]
stack [strip M16 0] [row M16 0] 1 2
rect m2 [expr {[strip M16 0] - 0.13}] [row M16 0] [expr {[strip M16 0] + 0.13}] [expr {$yz + 0.2}]
# y: M10 drain to the M9 sources
stack [strip M10 0] [expr {[row M10 0] - 1.0}] 1 2
rect m2 [expr {[strip M9 $m9_nf] + 0.1}] [expr {[row M10 0] - 1.4}] \
    [expr {[strip M10 0] + 0.13}] [expr {[row M10 0] - 0.6}]
# idac: M6 drain up to M7, down to M15 and the pin; via2 arrays for the
# DAC's current
set xi 267.2
set idac_x 268.0
rect m3 [expr {$xi - 0.3}] 7.6 [expr {$xi + 0.3}] [band M7 0 -3.7 -0.1]
via_fill via2 [expr {$xi - 0.2}] [expr {[row M6 0] + 0.45}] [expr {$xi + 0.2}] [expr {[row M6 0] + $band2 - 0.1}]
via_fill via2 [expr {$xi - 0.2}] [expr {[row M7 0] - 3.5}] [expr {$xi + 0.2}] [expr {[row M7 0] - 0.3}]
rect m2 [expr {$xi - 0.3}] [expr {[row M7 0] - 3.7}] [strip M7 0] [expr {[row M7 0] - 0.1}]
rect m2 [expr {$xi - 0.3}] 7.6 [expr {$xi + 0.3}] 10.0
via_fill via2 [expr {$xi - 0.2}] 7.7 [expr {$xi + 0.2}] 9.9
stack [strip M15 0] $clamp_y 1 2
rect m2 [expr {[strip M15 0] - 0.13}] $clamp_y [expr {[strip M15 0] + 0.13}] 8.1
rect m2 [expr {$xi - 0.3}] 7.6 [expr {[strip M15 0] + 0.13}] 8.7
rect m2 [expr {$idac_x - 0.25}] 0 [expr {$idac_x + 0.25}] 8.7
# M6's sources: its band out to the right, a tap, and a met3 vertical down
set yv6 [band M6 0 -$band2 -0.25]
set xt [expr {[strip M6 $m6_nf] + 0.7}]
tap p $xt [expr {[row M6 0] - 2.5}] [expr {$xt + 0.41}] [expr {[row M6 0] + 2.5}]
rect m2 [strip M6 $m6_nf] [expr {$yv6 - 0.975}] 272.2 [expr {$yv6 + 0.975}]
stack [expr {$xt + 0.205}] $yv6 1 2
via_fill via2 271.2 [expr {$yv6 - 0.775}] 272.0 [expr {$yv6 + 0.775}]
rect m3 271.0 2.0 272.2 [expr {$yv6 + 0.875}]
# vb2: R1, M6 gate, M8 gate and drain, M14, M7 drain
set xb 269.5
rect m3 [expr {$xb - 0.3}] 8.1 [expr {$xb + 0.3}] [band M7 0 0.1 3.7]
stack $xb [band M7 0 0.1 3.7] 2 3
rect m2 [strip M7 1] [expr {[row M7 0] + 0.1}] [expr {$xb + 0.3}] [expr {[row M7 0] + 3.7}]
lassign [res_end R1 -1] x y
set xj [expr {[gate M6 0] - 0.945}]
rect m1 $xj [expr {$y - 0.25}] [expr {$x + 0.5}] [expr {$y + 0.25}]
rect m1 $xj [outer M6 1] [expr {$xj + 0.3}] [expr {$y + 0.25}]
stack [expr {$xj + 0.15}] $y 1 2 h
rect m2 $xj [expr {$y - 0.2}] [expr {$xb + 0.3}] [expr {$y + 0.2}]
stack $xb $y 2 3
stack [gate M8 0] [outer M8 1] 1 2 h
rect m2 [expr {$xb - 0.3}] [expr {[outer M8 1] - 0.2}] [gate M8 0] [expr {[outer M8 1] + 0.2}]
stack $xb [outer M8 1] 2 3
stack [strip M14 0] $clamp_y 1 2
rect m2 [expr {[strip M14 0] - 0.13}] $clamp_y [expr {[strip M14 0] + 0.13}] 9.3
rect m2 [expr {$xb - 0.3}] 8.9 [expr {[strip M14 0] + 0.13}] 9.3
stack $xb 9.1 2 3
# g2 on to R1 and the clamp M13
lassign [res_end R1 1] x y
rect m1 [expr {$gx1 - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.5}] [expr {$y + 0.25}]
stack [strip M13 0] $clamp_y 1 2
rect m2 [expr {[strip M13 0] - 0.13}] $clamp_y [expr {[strip M13 0] + 0.13}] $yg1
# ibcg clamp M12
stack [strip M12 0] $clamp_y 1 2
rect m2 $ibcg_x [expr {$clamp_y - 0.15}] [expr {[strip M12 0] + 0.13}] [expr {$clamp_y + 0.15}]
stack $ibcg_x $clamp_y 2 3
# disable bar under the clamps, pin beside M13
set yd [outer M13 -1]
rect m1 [expr {[gate M13 0] - 0.5}] [expr {$yd - 0.175}] [expr {[gate M14 0] + 0.145}] [expr {$yd + 0.3}]
set disable_x 234.0
stack $disable_x $yd 1 2 h
rect m2 [expr {$disable_x - 0.25}] 0 [expr {$disable_x + 0.25}] $yd
# enable: M16 gate to the pin
set en_x [gate M16 0]
stack $en_x [outer M16 -1] 1 3 h
rect m3 [expr {$en_x - 0.3}] 4.45 [expr {$en_x + 0.3}] [outer M16 -1]
stack $en_x 4.75 2 3
rect m2 [expr {$en_x - 0.25}] 0 [expr {$en_x + 0.25}] 5.0

# VSS AND VDD OUTSIDE THE RING
set xs 287.0
rect m3 [expr {$xs - 1.5}] 0 [expr {$xs + 1.5}] 90.0
# clamp sources and the M13 tap to the rail
tap p 231.0 5.9 231.41 7.9
foreach x [list [strip M13 1] [strip M12 1] [strip M15 1] [strip M14 1] 231.205] {
    stack $x $clamp_y 1 2
    rect m2 [expr {$x - 0.13}] 2.86 [expr {$x + 0.13}] $clamp_y
    stack $x 3.0 2 3
}
# M8 source to the spine
stack [strip M8 1] [row M8 0] 1 2
rect m2 [strip M8 1] [expr {[row M8 0] - 0.2}] $xs [expr {[row M8 0] + 0.2}]
stack $xs [row M8 0] 2 3
# resistor ends R3 and R4 on a strap to the spine
set yv [expr {[lindex [res_end R3 1] 1] + 2.0}]
foreach r {R3 R4} {
    lassign [res_end $r 1] x y
    stack $x $y 1 2
    rect m2 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $yv
}
rect m2 [expr {[lindex [res_end R3 1] 0] - 0.3}] [expr {$yv - 0.25}] $xs [expr {$yv + 0.25}]
stack $xs $yv 2 3
# M10 gate in met4 to the spine
stack [gate M10 0] [outer M10 1] 1 4 h
rect m4 [gate M10 0] [expr {[outer M10 1] - 0.3}] $xs [expr {[outer M10 1] + 0.3}]
stack $xs [outer M10 1] 3 4
# bias pfet sources and their well tap on vdd
set xt 280.6
tap n $xt 62.0 [expr {$xt + 0.41}] 70.0
rect nwell 265.0 60.6 [expr {$xt + 0.7}] 71.9
foreach {m x} {M10 278.0 M16 280.8} {
    set y [expr {[row $m 0] + ($m eq "M10" ? 0.6 : 0.0)}]
    stack [strip $m 1] $y 1 2
    rect m2 [strip $m 1] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    stack $x $y 2 3
    rect m3 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$height - 2}]
}
stack 280.805 [row M16 0] 1 2

# RAILS AND PORTS
rect m3 0 0 $width $rail
rect m3 0 [expr {$height - $rail}] $width $height
rect m3 0 60.0 $field_x 80.0
proc pin {name n layer x0 y0 x1 y1 side} {
    box values $x0 $y0 $x1 $y1
    label $name $side $layer
    port make $n
}
lassign $load_band(o1) o1_lo o1_hi
lassign $load_band(o2) o2_lo o2_hi
pin vdd 1 metal3 0 [expr {$height - $rail}] $width $height n
pin vss 2 metal3 0 0 $width $rail s
pin rfin 3 metal3 0 60.0 0.5 80.0 w
pin o1 4 metal2 [expr {$width - 0.5}] [expr {$load_y + $o1_lo}] $width [expr {$load_y + $o1_hi}] e
pin o2 5 metal2 [expr {$width - 0.5}] [expr {$load_y + $o2_lo}] $width [expr {$load_y + $o2_hi}] e
# inner RF nodes, named for probes
box values [expr {[strip M1 0] - 1.0}] [expr {$m1_y + 0.1}] [expr {[strip M1 0] - 0.5}] [expr {$m1_y + 1.4}]
label s c metal2
box values 224.0 $yg0 231.8 $yg1
label g2 c metal3
foreach {name n x} [list ibcg 6 $ibcg_x idac 7 $idac_x enable 8 $en_x disable 9 $disable_x] {
    pin $name $n metal2 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.5 s
}

# SAVE
select top cell
save lna
writeall force
quit -noprompt
