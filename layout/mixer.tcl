source [file join [file dirname [info script]] draw.tcl]

# MIXER
# Cell 115.5 x 63.7 um, origin at the lower left. Ports, um from the origin:
#
# | Port    | Layer | Edge   | Centre         | Span                 |
# |---------|-------|--------|----------------|----------------------|
# | o1      | met4  | left   | y 48.15        | y 43.15 to 53.15     |
# | o2      | met4  | left   | y 15.55        | y 10.55 to 20.55     |
# | inp     | met3  | right  | y 59.35        | y 57.25 to 61.45     |
# | inn     | met3  | right  | y 4.35         | y 2.25 to 6.45       |
# | lon     | met1  | bottom | x 100.24       | x 99.64 to 100.84    |
# | lop     | met1  | bottom | x 106.76       | x 106.16 to 107.36   |
# | vss     | met1  | bottom | x 103.5        | x 102.5 to 104.5     |
# | disable | met2  | bottom | x 95.85        | x 95.7 to 96.0       |
#
# The switch quad is centred at (103.5, 31.85). vss taps the substrate.

# SIZES
set finger_w 5                  ;# 20 fingers of 5 um make each W = 100 switch
set fingers 20                  ;# per generator row; each row holds 5 of each switch
set cap_side 28.7
set clamp_w 1

# PITCHES AND PLACES
# Coordinates below are from the quad centre; the cell origin is offset.
set ox 103.5
set oy 31.85
set width 115.5
set height 63.7
set strip_pitch 0.48            ;# generator pitch of L = 0.15 fingers
set row_pitch 10.56             ;# 22 strip pitches: one strip left out between rows
set centre_gap 4.0              ;# between the halves, room for the bus crossovers
set ext_w 0.7                   ;# metal2 from each strip to its bus
set bar {2.66 3.86}             ;# LO gate bars, |x|
set inner {4.3 7.3}             ;# buses next to the quad, |x|
set outer {8.0 11.0}            ;# outer buses, |x|
set strap {25.4 29.6}           ;# |y| of the straps to the caps and the in ports, 4.2 um wide
set tap_y 23.2                  ;# |y| of the tap segments above and below the quad
# |y| of the quad's outer diffusion edges
set stack [expr {$centre_gap / 2 + $row_pitch + $fingers * $strip_pitch + 0.29}]
# crossover at y = 0: the metal3 step is 2.4 um high, the metal4 jumper
# 4.4 um, so that each carries its half of the current at about 0.1 ohm
set step 1.2
set jump 2.2
set tap_x {3.25 3.66}           ;# |x| of the tap strips under the gate bars
set cap_x -57.45                ;# centre of each cap row
set cap_y 16.3                  ;# |y| of the cap rows
set cap_pitch [expr {$cap_side + 1.6}]   ;# plate, 0.2 um margins, 1.2 um gap
set tail_x -11.2                ;# the tap carried left under the clamps
set clamp_y -24.6
array set clamp_x {a1 -9.5 a2 -5.8}

# Strip nets of a row from its bottom strip, for the two patterns; a mirrored
# row reads its pattern backwards. Gates then alternate lop (contact right)
# and lon (contact left) in both.
array set pattern {A {a1 inp a2 inn} B {a2 inn a1 inp}}
# rows from the top: pattern, mirrored. A and B swap a1 with a2 and inp with
# inn, so the stack is its own mirror image about y = 0 with the two sides
# exchanged, and each switch has 5 fingers in each row at one centroid.
set rows {{A 0} {A 1} {B 0} {B 1}}

# DRAWING

# One generator cell for each set of parameters, placed by its origin
proc device {gencell x y orient args} {
    set def [generated $gencell {*}$args]
    set x [ongrid [expr {$x + $::ox}]]
    set y [ongrid [expr {$y + $::oy}]]
    box values $x $y $x $y
    getcell $def $orient child 0 0 parent ${x}um ${y}um
    select clear
}

# via1 with its metal1 grown 0.03 at the ends
proc via1 {x0 y0 x1 y1} {
    rect m1 [expr {$x0 - 0.03}] $y0 [expr {$x1 + 0.03}] $y1
    rect via1 $x0 $y0 $x1 $y1
}

# Port label on a metal rectangle, numbered in the order of the subcircuit
set ports {vss o1 o2 lop lon inp inn disable}

# Centre of switch row k, 0 at the top
proc row_y {k} {
    expr {($::centre_gap / 2 + $::fingers * $::strip_pitch / 2 + 0.145) * ($k < 2 ? 1 : -1) \
        + ($k == 0 ? $::row_pitch : 0) - ($k == 3 ? $::row_pitch : 0)}
}

# SWITCH ROW
# nfet W 5 nf 20 turned so that its strips run along x: a-side strips leave
# to the left over the lon bar, in-side strips to the right over the lop
# bar, each on a metal2 finger as wide as the strip pitch allows, and drop
# into their bus by a via2 along the bus width.
proc switch_row {k} {
    lassign [lindex $::rows $k] name mirrored
    set yc [row_y $k]
    device sky130_fd_pr__nfet_01v8 0 $yc [expr {$mirrored ? "90h" : "270"}] \
        w $::finger_w l 0.15 nf $::fingers m 1 guard 0
    set half [expr {$yc > 0 ? "top" : "bot"}]
    for {set p 0} {$p <= $::fingers} {incr p} {
        set i [expr {($mirrored ? -$p : $p) % 4}]
        set net [lindex $::pattern($name) $i]
        set y [expr {$yc + ($p - $::fingers / 2) * $::strip_pitch}]
        set side [expr {[string index $net 0] eq "a" ? -1 : 1}]
        lassign [bus_of $net $half] b0 b1
        set xa [expr {min($side * 0.4, $side * 2.4)}]
        via1 $xa [expr {$y - 0.13}] [expr {$xa + 2.0}] [expr {$y + 0.13}]
        set xe [expr {$side * ($b1 - 0.1)}]
        rect m2 [expr {$side * 0.35}] [expr {$y - $::ext_w / 2}] $xe [expr {$y + $::ext_w / 2}]
        rect via2 [expr {$side * ($b0 + 0.15)}] [expr {$y - 0.25}] [expr {$side * ($b1 - 0.15)}] [expr {$y + 0.25}]
    }
}

# The bus of a net in one half: the first of each pair takes the inner bus
# in the top half and the outer one in the bottom half.
proc bus_of {net half} {
    set first [expr {$net in {a1 inp}}]
    if {($half eq "top") == $first} {return $::inner}
    return $::outer
}

# BUSES
# Each side has an inner and an outer bus, split at y = 0. The nets swap
# buses between the halves, so that both nets of a pair see the same
# length of finger and bus; they cross at y = 0, one on metal3 and one
# jumping on metal4. Outside the crossing every bus is doubled on metal4
# over a via3 field along its length (3.4 ohm a cut), which halves its
# resistance.
proc buses {side} {
    lassign $::inner i0 i1
    lassign $::outer o0 o1
    set s $side
    set top [lindex $::strap 1]
    set end [expr {$::stack - 0.15}]
    set st $::step
    set gap [expr {$::step + 0.4}]
    set clear [expr {$::jump + 0.4}]
    # first: inner on top, outer below
    rect m3 [expr {$s * $i0}] $gap [expr {$s * $i1}] $top
    rect m3 [expr {$s * $o0}] -$gap [expr {$s * $o1}] -$end
    # second: outer on top, inner below, joined on metal3 across y = 0
    rect m3 [expr {$s * $o0}] -$st [expr {$s * $o1}] $end
    rect m3 [expr {$s * $i0}] $st [expr {$s * $i1}] -$top
    rect m3 [expr {$s * $i0}] -$st [expr {$s * $o1}] $st
    # first crosses over on metal4
    rect m4 [expr {$s * $i0}] -$::jump [expr {$s * $o1}] $::jump
    # metal4 doubling: first from the crossing, second clear of it
    foreach {x0 x1 y0 y1 from} [list $i0 $i1 $::jump $top $gap  $o0 $o1 -$end -$::jump -$gap \
                                    $o0 $o1 $clear $end $clear  $i0 $i1 -$top -$clear -$clear] {
        rect m4 [expr {$s * $x0}] $y0 [expr {$s * $x1}] $y1
        set v0 [expr {$from + 0.1 * ($from > 0 ? 1 : -1)}]
        set v1 [expr {($from > 0 ? $y1 : $y0) - 0.1 * ($from > 0 ? 1 : -1)}]
        rect via3 [expr {$s * ($x0 + 0.1)}] $v0 [expr {$s * ($x1 - 0.1)}] $v1
    }
}

# Horizontal p-tap band, 0.41 um high, from x0 to x1 at y0
proc ptap {x0 x1 y0} {
    set y1 [expr {$y0 + 0.41}]
    rect psd $x0 $y0 $x1 $y1
    rect psc [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect li [expr {$x0 + 0.04}] [expr {$y0 + 0.12}] [expr {$x1 - 0.04}] [expr {$y1 - 0.12}]
}

# p-tap ring of 0.41 um bands inside x0 y0 x1 y1; the side contacts stop
# short of the corners, the li runs round
proc ptap_ring {x0 y0 x1 y1} {
    ptap $x0 $x1 $y0
    ptap $x0 $x1 [expr {$y1 - 0.41}]
    foreach {a0 a1} [list $x0 [expr {$x0 + 0.41}] [expr {$x1 - 0.41}] $x1] {
        rect psd $a0 $y0 $a1 $y1
        rect psc [expr {$a0 + 0.12}] [expr {$y0 + 0.53}] [expr {$a1 - 0.12}] [expr {$y1 - 0.53}]
        rect li [expr {$a0 + 0.12}] [expr {$y0 + 0.12}] [expr {$a1 - 0.12}] [expr {$y1 - 0.12}]
    }
}

# mcon and metal1 along a horizontal li segment at y
proc li_rail {x0 x1 y} {
    rect mcon [expr {$x0 + 0.08}] [expr {$y - 0.085}] [expr {$x1 - 0.08}] [expr {$y + 0.085}]
    rect m1 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
}

# CAPS
# Three units a side, by the generator as a column with its plates joined,
# turned into a row. The lower row mirrors the upper, bottom-plate contacts
# outward.
proc cap_row {y orient} {
    device sky130_fd_pr__cap_mim_m3_1 $::cap_x $y $orient \
        w $::cap_side l $::cap_side nx 1 ny 3
    # plates joined across the gaps 20 um wide, not by the generator's
    # 0.5 um bars alone: plates on metal4, bottom plates on metal3
    foreach g [list [expr {-$::cap_pitch / 2}] [expr {$::cap_pitch / 2}]] {
        set x [expr {$::cap_x + $g}]
        rect m4 [expr {$x - 1.2}] [expr {$y - 10}] [expr {$x + 1.2}] [expr {$y + 10}]
        rect m3 [expr {$x - 0.8}] [expr {$y - 10}] [expr {$x + 0.8}] [expr {$y + 10}]
    }
}

# POWER-DOWN CLAMP
# nfet W 1 with its gate contact below; drain up to its bus on metal3,
# source up to the tap
proc clamp {net} {
    set x $::clamp_x($net)
    set y $::clamp_y
    device sky130_fd_pr__nfet_01v8 $x $y 0 w $::clamp_w l 0.15 nf 1 m 1 guard 0 topc 0 botc 1
    set xd [expr {$x - 0.22}]
    set yd [expr {$y + 0.15}]
    via1 [expr {$xd - 0.13}] [expr {$yd - 0.3}] [expr {$xd + 0.13}] [expr {$yd + 0.3}]
    rect m2 [expr {$xd - 0.18}] [expr {$yd - 0.35}] [expr {$xd + 0.18}] [expr {$yd + 0.35}]
    rect via2 [expr {$xd - 0.14}] [expr {$yd - 0.14}] [expr {$xd + 0.14}] [expr {$yd + 0.14}]
    set xs [expr {$x + 0.22}]
    rect li [expr {$xs - 0.085}] [expr {$y + 0.5}] [expr {$xs + 0.085}] -$::tap_y
}

# BUILD
proc build {} {
    load mixer
    cellname delete (UNNAMED)
    units microns
    drc off
    lassign $::bar b0 b1
    lassign $::strap s0 s1
    lassign $::tap_x t0 t1

    # SWITCH QUAD
    for {set k 0} {$k < 4} {incr k} {switch_row $k}
    # LO bars over the gate contacts, down to the pins
    set bar_top [expr {$::stack - 0.2}]
    rect m1 -$b1 -$::oy -$b0 $bar_top
    rect m1 $b0 -$::oy $b1 $bar_top
    # doubled on metal2 below the quad, where no finger crosses
    foreach x [list -$b1 $b0] {
        set x1 [expr {$x + $b1 - $b0}]
        rect m2 $x -$::oy $x1 [expr {-$::stack - 0.6}]
        via1 [expr {$x + 0.1}] [expr {1.0 - $::oy}] [expr {$x1 - 0.1}] [expr {-$::stack - 0.9}]
    }

    # BUSES AND STRAPS
    buses -1
    buses 1
    lassign $::inner i0 i1
    # a1 and a2 to the cap rows, inp and inn to the right edge
    set cap_edge [expr {$::cap_x + $::cap_pitch + $::cap_side / 2 + 0.2}]
    rect m3 [expr {$cap_edge - 0.4}] $s0 -$i0 $s1
    rect m3 [expr {$cap_edge - 0.4}] -$s0 -$i0 -$s1
    rect m3 $i0 $s0 [expr {$::width - $::ox}] $s1
    rect m3 $i0 -$s0 [expr {$::width - $::ox}] -$s1
    # a1 bus reaches the clamp below the quad
    lassign $::outer o0 o1
    rect m3 -$o1 [expr {0.15 - $::stack}] -$o0 [expr {$::clamp_y - 0.3}]

    # TAPS
    # p-tap ring under the gate bars, joined above the quad and carried
    # below it to the clamps
    set ty $::tap_y
    ptap_ring -$t1 [expr {-$ty - 0.205}] $t1 [expr {$ty + 0.205}]
    ptap $::tail_x [expr {0.3 - $t1}] [expr {-$ty - 0.205}]
    li_rail [expr {0.16 - $t1}] [expr {$t1 - 0.16}] $ty
    li_rail [expr {0.2 - $b0}] [expr {$b0 - 0.2}] -$ty
    li_rail $::tail_x [expr {-$b1 - 0.2}] -$ty
    # vss pin between the LO bars
    rect m1 -1.0 -$::oy 1.0 -$ty

    # CLAMPS
    clamp a1
    clamp a2
    # disable: both gate contacts, down to the pin
    set yg [expr {$::clamp_y - 0.62}]
    rect m1 [expr {$::clamp_x(a1) - 0.145}] [expr {$yg - 0.18}] [expr {$::clamp_x(a2) + 0.145}] [expr {$yg + 0.08}]
    set xg [expr {($::clamp_x(a1) + $::clamp_x(a2)) / 2}]
    via1 [expr {$xg - 0.13}] [expr {$yg - 0.18}] [expr {$xg + 0.13}] [expr {$yg + 0.08}]
    rect m2 [expr {$xg - 0.15}] -$::oy [expr {$xg + 0.15}] [expr {$yg + 0.11}]

    # CAPS
    cap_row $::cap_y 270
    cap_row -$::cap_y 90h
    # top plates to the left edge
    set plate [expr {$::cap_x - $::cap_pitch - $::cap_side / 2 + 0.2}]
    rect m4 -$::ox [expr {$::cap_y - 5}] [expr {$plate + 2}] [expr {$::cap_y + 5}]
    rect m4 -$::ox [expr {-$::cap_y - 5}] [expr {$plate + 2}] [expr {-$::cap_y + 5}]

    # PINS
    set right [expr {$::width - $::ox}]
    set bottom -$::oy
    pin vss m1 -1.0 $bottom 1.0 [expr {$bottom + 0.4}]
    pin o1 m4 -$::ox [expr {$::cap_y - 5}] [expr {0.4 - $::ox}] [expr {$::cap_y + 5}]
    pin o2 m4 -$::ox [expr {-$::cap_y - 5}] [expr {0.4 - $::ox}] [expr {-$::cap_y + 5}]
    pin lop m1 $b0 $bottom $b1 [expr {$bottom + 0.4}]
    pin lon m1 -$b1 $bottom -$b0 [expr {$bottom + 0.4}]
    pin inp m3 [expr {$right - 0.4}] $s0 $right $s1
    pin inn m3 [expr {$right - 0.4}] -$s1 $right -$s0
    pin disable m2 [expr {$xg - 0.15}] $bottom [expr {$xg + 0.15}] [expr {$bottom + 0.4}]

    write_cell mixer
}

if {[catch build problem]} {
    puts stderr "mixer: $problem"
    exit 1
}
quit -noprompt
