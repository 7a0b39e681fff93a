source [file join [file dirname [info script]] draw.tcl]

# TRIM_DAC
# Cell 37.8 x 44.0 um, origin at the lower left. Ports, um from the origin:
#
# | Port     | Layer  | Edge   | Centre x | Span                 |
# |----------|--------|--------|----------|----------------------|
# | idac_ref | met3   | top    | 17.5     | x 17.3 to 17.7       |
# | idac     | met3   | top    | 20.3     | x 20.1 to 20.5       |
# | enable   | met2   | bottom | 0.7      | x 0.55 to 0.85       |
# | disable  | met2   | bottom | 2.1      | x 1.95 to 2.25       |
# | trim0    | met2   | bottom | 4.9      | x 4.75 to 5.05       |
# | trim1    | met2   | bottom | 11.9     | x 11.75 to 12.05     |
# | trim2    | met2   | bottom | 18.9     | x 18.75 to 19.05     |
# | trim3    | met2   | bottom | 25.9     | x 25.75 to 26.05     |
# | trim4    | met2   | bottom | 32.9     | x 32.75 to 33.05     |
# | vss      | met1   | rail   | whole    | y 0.3 to 1.1         |
# | vdd      | met1   | rail   | whole    | y 6.5 to 7.3         |
#
# The vss rail taps the substrate; the vdd rail and two strips in the
# array tap the n-well.

# SIZES
set ref_units 5                 ;# diode XM1
set groups [list ref $ref_units base 23 bit0 2 bit1 4 bit2 8 bit3 16 bit4 32]
set unit_w 4
set unit_l 0.5
set cols 21                     ;# core, odd for a centre unit
set rows 5                      ;# core, odd

# PITCHES AND PLACES
set px 1.4                      ;# unit pitch across
set py 4.9                      ;# unit pitch up
set tap_gap 1.0                 ;# n-tap strip between array rows
set tap_rows {2 5}              ;# array rows that sit above a strip
set width 37.8
set height 44.0
set array_x 3.5                 ;# centre of array column 0
set array_y 9.7                 ;# centre of array row 0
set col_pitch 1.4               ;# logic columns
set y_vss 0.7
set y_n 1.8
set y_p 5.7
set y_vdd 6.9
set well_y 3.8                  ;# n-well edge in the channel
# channel levels between the logic rows, top to bottom
array set level {onb 4.9 gaten 4.44 ref 3.98 on 3.52 en 3.06 trim 2.6}
# met2 tracks over each unit row, centre from the unit centre
array set track {gate0 1.67 gate1 1.17 gate2 0.67 gate3 0.17 gate4 -0.33 idac_ref -0.83 idac -1.33}
set vdd_track {-2.23 -1.63}
# met3 straps over the array: one per net, at array column centres
array set strap {gate0 4.9 gate1 11.9 gate2 18.9 gate3 25.9 gate4 32.9 idac_ref 17.5 idac 20.3}
set spines {1.5 2.5 35.3 36.3}  ;# met2 vdd spines left and right of the array

# DRAWING

# One generator cell for each set of parameters, placed by its origin
proc device {gencell x y args} {
    set def [generated $gencell {*}$args]
    box values $x $y $x $y
    getcell $def child 0 0 parent ${x}um ${y}um
    select clear
}

# li to metal1 at x y, with a metal1 pad for a via1 above
proc mcon_pad {x y} {
    patch mcon $x $y 0.085 0.085
    patch m1 $x $y 0.13 0.19
}

# via1 with its metal1 grown 0.03 above and below
proc via1 {x0 y0 x1 y1} {
    rect m1 $x0 [expr {$y0 - 0.03}] $x1 [expr {$y1 + 0.03}]
    rect via1 $x0 $y0 $x1 $y1
}

# metal1 up to metal3 at x y
proc stack13 {x y} {
    via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    patch m2 $x $y 0.15 0.19
    patch via2 $x $y 0.14 0.14
    patch m3 $x $y 0.2 0.2
}

# Poly contact at x y with its pad on metal1
proc gate_contact {x y} {
    patch poly $x $y 0.165 0.165
    patch pc $x $y 0.085 0.085
    patch li $x $y 0.165 0.085
    patch mcon $x $y 0.085 0.085
    patch m1 $x $y 0.16 0.13
}

# Tap strip along x0 x1 at yc: diffusion, contacts, li, and a metal1 rail
# from r0 to r1 of half height h
proc tap_strip {kind x0 x1 yc r0 r1 h} {
    lassign [dict get {n {nsd nsc} p {psd psc}} $kind] diff cont
    rect $diff $x0 [expr {$yc - 0.205}] $x1 [expr {$yc + 0.205}]
    rect $cont [expr {$x0 + 0.12}] [expr {$yc - 0.085}] [expr {$x1 - 0.12}] [expr {$yc + 0.085}]
    rect li [expr {$x0 + 0.04}] [expr {$yc - 0.085}] [expr {$x1 - 0.04}] [expr {$yc + 0.085}]
    rect mcon [expr {$x0 + 0.12}] [expr {$yc - 0.085}] [expr {$x1 - 0.12}] [expr {$yc + 0.085}]
    rect m1 $r0 [expr {$yc - $h}] $r1 [expr {$yc + $h}]
}

# Port label on a metal rectangle, numbered in the order of the subcircuit
set ports {vdd vss trim0 trim1 trim2 trim3 trim4 idac_ref idac enable disable}

# COMMON CENTROID
# Each group's units sit in point-symmetric pairs about the core centre.
# An odd group takes the centre, a second odd group a triple of zero sum;
# the mirrored triple is spare. Pairs go out from the centre and are dealt
# to the group furthest behind its share, so that every group spans every
# radius. Spare places are dummies.
proc array_row {r} {
    set y [expr {$::array_y + $r * $::py}]
    foreach above $::tap_rows {
        if {$r >= $above} {set y [expr {$y + $::tap_gap}]}
    }
    return $y
}

proc centroid_plan {} {
    set hc [expr {$::cols / 2}]
    set hr [expr {$::rows / 2}]
    set yc [array_row [expr {$hr + 1}]]
    set odd {}
    foreach {name count} $::groups {
        dict set need $name $count
        if {$count % 2} {lappend odd $name}
    }
    if {[llength $odd] > 2} {error "more than two odd groups"}
    set cores {{{0 0}} {{1 1} {1 -1} {-2 0}} {{-1 -1} {-1 1} {2 0}}}
    set plan [dict create]
    foreach core $cores name [lrange [concat $odd spare spare] 0 2] {
        if {[llength $odd] < 2 && $name eq "spare" && [llength $core] == 3} break
        foreach cell $core {
            dict set plan $cell $name
            if {$name ne "spare"} {dict incr need $name -1}
        }
    }
    # pairs by distance from the centre, then by angle
    set pairs {}
    for {set j 0} {$j <= $hr} {incr j} {
        for {set i [expr {$j == 0 ? 1 : -$hc}]} {$i <= $hc} {incr i} {
            if {[dict exists $plan [list $i $j]]} continue
            set x [expr {$i * $::px}]
            set y [expr {[array_row [expr {$hr + 1 + $j}]] - $yc}]
            lappend pairs [list [expr {$x * $x + $y * $y}] [expr {atan2($y, $x)}] $i $j]
        }
    }
    set pairs [lsort -real -index 1 $pairs]
    set pairs [lsort -real -index 0 $pairs]
    set total 0
    dict for {name count} $need {incr total [expr {$count / 2}]}
    if {$total > [llength $pairs]} {error "core too small: $total pairs for [llength $pairs] places"}
    dict for {name count} $need {dict set got $name 0}
    set k 0
    foreach pair $pairs {
        lassign $pair d a i j
        set best spare
        set lead -1e9
        incr k
        dict for {name count} $need {
            set behind [expr {$count / 2.0 * $k / $total - [dict get $got $name]}]
            if {[dict get $got $name] < $count / 2 && $behind > $lead} {
                set best $name
                set lead $behind
            }
        }
        if {$best ne "spare"} {dict incr got $best}
        dict set plan [list $i $j] $best
        dict set plan [list [expr {-$i}] [expr {-$j}]] $best
    }
    foreach {name count} $::groups {
        set n [llength [lsearch -all -exact [dict values $plan] $name]]
        if {$n != $count} {error "$name has $n units, not $count"}
    }
    return $plan
}

# UNIT
# pfet W 4 L 0.5 with its gate pad on top; drain stripe left, source
# right. The generator centres the cell, so the diffusion runs from
# -2.18 to 1.82 about the origin.
proc unit {x y role} {
    device sky130_fd_pr__pfet_01v8 $x $y w $::unit_w l $::unit_l nf 1 m 1 guard 0 topc 1 botc 0
    lassign $::vdd_track v0 v1
    set vy [expr {$y + $v0 + 0.05}]
    # source to vdd
    via1 [expr {$x + 0.29}] $vy [expr {$x + 0.55}] [expr {$vy + 0.5}]
    switch -glob $role {
        ref     {set drain idac_ref; set gate idac_ref}
        base    {set drain idac; set gate idac_ref}
        bit*    {set drain idac; set gate gate[string index $role end]}
        default {set drain vdd; set gate {}}
    }
    if {$drain eq "vdd"} {
        via1 [expr {$x - 0.55}] $vy [expr {$x - 0.29}] [expr {$vy + 0.5}]
    } else {
        set ty [expr {$y + $::track($drain)}]
        via1 [expr {$x - 0.55}] [expr {$ty - 0.15}] [expr {$x - 0.29}] [expr {$ty + 0.15}]
    }
    if {$gate eq ""} {
        # dummy: gate pad to the source stripe, every terminal on vdd
        rect m1 [expr {$x + 0.13}] [expr {$y + 2.025}] [expr {$x + 0.51}] [expr {$y + 2.255}]
        rect m1 [expr {$x + 0.28}] [expr {$y + 1.8}] [expr {$x + 0.51}] [expr {$y + 2.255}]
    } else {
        # tongue from the gate pad down between the stripes to the gate track
        set ty [expr {$y + $::track($gate)}]
        rect m1 [expr {$x - 0.13}] [expr {$ty - 0.15}] [expr {$x + 0.13}] [expr {$y + 2.1}]
        via1 [expr {$x - 0.13}] [expr {$ty - 0.15}] [expr {$x + 0.13}] [expr {$ty + 0.15}]
    }
}

# One array row: units, met2 tracks and a via2 wherever a strap crosses
# its own track
proc unit_row {y roles} {
    set x0 [expr {$::array_x - 0.6}]
    set x1 [expr {$::array_x + ($::cols + 1) * $::px + 0.6}]
    lassign $::vdd_track v0 v1
    rect m2 [lindex $::spines 0] [expr {$y + $v0}] [lindex $::spines 3] [expr {$y + $v1}]
    foreach net [array names ::track] {
        set ty [expr {$y + $::track($net)}]
        rect m2 $x0 [expr {$ty - 0.15}] $x1 [expr {$ty + 0.15}]
        patch via2 $::strap($net) $ty 0.15 0.15
    }
    set i 0
    foreach role $roles {
        unit [expr {$::array_x + $i * $::px}] $y $role
        incr i
    }
}

# BIT CELL
# Five columns on the logic pitch, pfets above nfets. Gates of a column
# share one poly line with its contact in the gap to the right, on the
# channel level of its net; li carries the drains across the channel and
# metal1 runs along the levels.
proc column_x {xb c} {expr {$xb + ($c - 0.5) * $::col_pitch}}
# left edge of bit cell b, right of the global column
proc bit_x {b} {expr {1.5 * $::col_pitch + $b * 5 * $::col_pitch}}

# li from a device stripe to a channel level (with mcon there)
proc li_down {x lvl} {
    patch mcon $x $::level($lvl) 0.085 0.085
    rect li [expr {$x - 0.085}] [expr {$::level($lvl) - 0.085}] [expr {$x + 0.085}] [expr {$::y_p - 0.2}]
}
proc li_up {x lvl} {
    patch mcon $x $::level($lvl) 0.085 0.085
    rect li [expr {$x - 0.085}] [expr {$::y_n + 0.2}] [expr {$x + 0.085}] [expr {$::level($lvl) + 0.085}]
}
proc li_across {x lvl} {
    patch mcon $x $::level($lvl) 0.085 0.085
    rect li [expr {$x - 0.085}] [expr {$::y_n + 0.2}] [expr {$x + 0.085}] [expr {$::y_p - 0.2}]
}
proc li_vdd {x} {rect li [expr {$x - 0.085}] [expr {$::y_p + 0.2}] [expr {$x + 0.085}] $::y_vdd}
proc li_vss {x} {rect li [expr {$x - 0.085}] $::y_vss [expr {$x + 0.085}] [expr {$::y_n - 0.2}]}

# Gate poly of a column from y0 to y1, with a jog to its contact at gx on
# the level
proc gate_line {x y0 y1 gx lvl} {
    set yl $::level($lvl)
    rect poly [expr {$x - 0.075}] $y0 [expr {$x + 0.075}] $y1
    rect poly $x [expr {$yl - 0.075}] $gx [expr {$yl + 0.075}]
    gate_contact $gx $yl
}

# Level track of metal1 from x0 to x1
proc level_track {lvl x0 x1} {
    set yl $::level($lvl)
    rect m1 $x0 [expr {$yl - 0.13}] $x1 [expr {$yl + 0.13}]
}

proc logic_p {x} {
    device sky130_fd_pr__pfet_01v8 $x $::y_p w 1 l 0.15 nf 1 m 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0
}
proc logic_n {x w} {
    device sky130_fd_pr__nfet_01v8 $x $::y_n w $w l 0.15 nf 1 m 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0
}

proc bit_cell {xb b} {
    foreach c {1 2 3 4 5} {set x$c [column_x $xb $c]}
    set top [expr {$::y_p - 0.55}]
    set bot [expr {$::y_n + 0.55}]
    set bot_short [expr {$::y_n + 0.3}]   ;# above the 0.5 um M14
    # pfets: M13 on|vdd, M9 on_b|vdd, M10 vdd|on_b, M8 gate|vdd, M6 gate|idac_ref
    foreach c {1 2 3 4 5} {logic_p [set x$c]}
    # nfets: M14 on|vss, M11 on_b|nand, M12 nand|vss, M7 gate|idac_ref
    logic_n $x1 0.5
    foreach c {2 3 4} {logic_n [set x$c] 1}
    # supplies
    foreach x [list [expr {$x1 + 0.22}] [expr {$x2 + 0.22}] [expr {$x3 - 0.22}] [expr {$x4 + 0.22}]] {li_vdd $x}
    foreach x [list [expr {$x1 + 0.22}] [expr {$x3 + 0.22}]] {li_vss $x}
    # nand: M11 to M12 under the nfets
    rect li [expr {$x2 + 0.135}] [expr {$::y_n - 0.69}] [expr {$x3 - 0.135}] [expr {$::y_n - 0.44}]
    # gates: on_b, trim, en, on; M6 on_b from the pfet alone
    gate_line $x1 $bot_short $top [expr {$x1 + 0.7}] onb
    gate_line $x2 $bot $top [expr {$x2 + 0.7}] trim
    gate_line $x3 $bot $top [expr {$x3 + 0.7}] en
    gate_line $x4 $bot $top [expr {$x4 + 0.7}] on
    gate_line $x5 [expr {$::level(onb) - 0.075}] $top [expr {$x5 + 0.7}] onb
    # on_b
    li_across [expr {$x2 - 0.22}] onb
    li_down [expr {$x3 + 0.22}] onb
    level_track onb [expr {$x1 + 0.555}] [expr {$x5 + 0.845}]
    # on
    li_across [expr {$x1 - 0.22}] on
    level_track on [expr {$x1 - 0.37}] [expr {$x4 + 0.845}]
    # gate line to the array
    li_across [expr {$x4 - 0.22}] gaten
    li_down [expr {$x5 - 0.22}] gaten
    set sx $::strap(gate$b)
    level_track gaten [expr {$sx - 0.2}] [expr {$x5 - 0.07}]
    stack13 $sx $::level(gaten)
    rect m3 [expr {$sx - 0.2}] $::level(gaten) [expr {$sx + 0.2}] [expr {[array_row [expr {$::rows + 1}]] + 2.0}]
    # idac_ref to the global level
    li_up [expr {$x4 + 0.22}] ref
    li_down [expr {$x5 + 0.22}] ref
    # trim pin
    set tx [expr {$x2 + 0.7}]
    via1 [expr {$tx - 0.13}] [expr {$::level(trim) - 0.13}] [expr {$tx + 0.13}] [expr {$::level(trim) + 0.13}]
    rect m2 [expr {$tx - 0.15}] 0 [expr {$tx + 0.15}] [expr {$::level(trim) + 0.16}]
    pin trim$b m2 [expr {$tx - 0.15}] 0 [expr {$tx + 0.15}] 0.3
}

# BUILD
proc build {} {
    load trim_dac
    cellname delete (UNNAMED)
    units microns
    drc off
    set xg $::col_pitch
    set xr [expr {$::array_x + ($::cols + 1) * $::px}]

    # WELL AND RAILS
    rect nwell 0.2 $::well_y [expr {$::width - 0.2}] [expr {[array_row [expr {$::rows + 1}]] + 2.5}]
    tap_strip p 0.5 [expr {$::width - 0.5}] $::y_vss 0 $::width 0.4
    tap_strip n 0.5 [expr {$::width - 0.5}] $::y_vdd 0 $::width 0.4
    # in-array strips keep every unit within the latch-up reach of a tap
    foreach r $::tap_rows {
        set yb [array_row [expr {$r - 1}]]
        set ya [array_row $r]
        set yc [ongrid [expr {($yb + 2.305 + $ya - 2.31) / 2}]]
        tap_strip n [expr {$::array_x - 0.9}] [expr {$xr + 0.9}] $yc [lindex $::spines 0] [lindex $::spines 3] 0.13
        foreach {s0 s1} $::spines {rect via1 [expr {$s0 + 0.1}] [expr {$yc - 0.13}] [expr {$s1 - 0.1}] [expr {$yc + 0.13}]}
    }
    # vdd spines on metal2, onto the rail
    set top [expr {[array_row [expr {$::rows + 1}]] + [lindex $::vdd_track 1]}]
    foreach {s0 s1} $::spines {
        rect m2 $s0 [expr {$::y_vdd - 0.4}] $s1 $top
        rect via1 [expr {$s0 + 0.1}] [expr {$::y_vdd - 0.3}] [expr {$s1 - 0.1}] [expr {$::y_vdd + 0.3}]
    }

    # ARRAY
    # a ring of dummies: every active unit sees the same neighbours
    set plan [centroid_plan]
    set hc [expr {$::cols / 2}]
    set hr [expr {$::rows / 2}]
    for {set r 0} {$r < $::rows + 2} {incr r} {
        set roles {}
        for {set c 0} {$c < $::cols + 2} {incr c} {
            set cell [list [expr {$c - 1 - $hc}] [expr {$r - 1 - $hr}]]
            if {[dict exists $plan $cell] && [dict get $plan $cell] ne "spare"} {
                lappend roles [dict get $plan $cell]
            } else {
                lappend roles dummy
            }
        }
        unit_row [array_row $r] $roles
    }

    # GLOBAL DEVICES
    # M3 idac_ref|vdd, gate enable; M4 idac|vss, gate disable
    logic_p $xg
    logic_n $xg 1
    li_vdd [expr {$xg + 0.22}]
    li_vss [expr {$xg + 0.22}]
    li_down [expr {$xg - 0.22}] ref
    gate_line $xg [expr {$::level(en) - 0.075}] [expr {$::y_p - 0.55}] [expr {$xg - 0.7}] en
    # M4's contact takes the trim level, free left of the bit cells
    gate_line $xg [expr {$::y_n + 0.55}] [expr {$::level(trim) + 0.075}] [expr {$xg + 0.7}] trim
    # idac from M4 up the array on metal3, below every other metal3
    set ix [expr {$xg - 0.22}]
    set iy 2.45
    rect li [expr {$ix - 0.085}] [expr {$::y_n + 0.2}] [expr {$ix + 0.085}] [expr {$iy + 0.085}]
    mcon_pad $ix $iy
    stack13 $ix $iy
    set sx $::strap(idac)
    rect m3 [expr {$ix - 0.2}] [expr {$iy - 0.2}] [expr {$sx + 0.2}] [expr {$iy + 0.2}]
    rect m3 [expr {$sx - 0.2}] [expr {$iy - 0.2}] [expr {$sx + 0.2}] $::height
    # idac_ref from the global level up the array
    set sx $::strap(idac_ref)
    stack13 $sx $::level(ref)
    rect m3 [expr {$sx - 0.2}] [expr {$::level(ref) - 0.2}] [expr {$sx + 0.2}] $::height
    # global levels
    level_track en [expr {$xg - 0.845}] [expr {[column_x [bit_x 4] 3] + 0.845}]
    level_track ref [expr {$xg - 0.37}] [expr {[column_x [bit_x 4] 5] + 0.37}]

    # BIT CELLS
    for {set b 0} {$b < 5} {incr b} {
        bit_cell [bit_x $b] $b
    }

    # PINS
    pin vdd m1 0 [expr {$::y_vdd - 0.4}] $::width [expr {$::y_vdd + 0.4}]
    pin vss m1 0 [expr {$::y_vss - 0.4}] $::width [expr {$::y_vss + 0.4}]
    set sx $::strap(idac_ref)
    pin idac_ref m3 [expr {$sx - 0.2}] [expr {$::height - 0.4}] [expr {$sx + 0.2}] $::height
    set sx $::strap(idac)
    pin idac m3 [expr {$sx - 0.2}] [expr {$::height - 0.4}] [expr {$sx + 0.2}] $::height
    foreach {name x lvl} [list enable [expr {$xg - 0.7}] en disable [expr {$xg + 0.7}] trim] {
        via1 [expr {$x - 0.13}] [expr {$::level($lvl) - 0.13}] [expr {$x + 0.13}] [expr {$::level($lvl) + 0.13}]
        rect m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$::level($lvl) + 0.16}]
        pin $name m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3
    }

    write_cell trim_dac
}

if {[catch build problem]} {
    puts stderr "trim_dac: $problem"
    exit 1
}
quit -noprompt
