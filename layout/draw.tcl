# DRAWING
# Shared by the cell scripts. A script that draws about an origin sets ox and
# oy after sourcing this; every shape lands on the 5 nm grid.
set ox 0
set oy 0

proc ongrid {v} {expr {round($v * 200) / 200.0}}

proc rect {layer x0 y0 x1 y1} {
    set x0 [expr {$x0 + $::ox}]
    set x1 [expr {$x1 + $::ox}]
    set y0 [expr {$y0 + $::oy}]
    set y1 [expr {$y1 + $::oy}]
    box values [ongrid [expr {min($x0, $x1)}]] [ongrid [expr {min($y0, $y1)}]] \
        [ongrid [expr {max($x0, $x1)}]] [ongrid [expr {max($y0, $y1)}]]
    paint $layer
}

# A rectangle by its centre and half sizes
proc patch {layer x y hx hy} {
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# A port on metal, numbered in the order of the script's ports list
proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make [expr {[lsearch $::ports $name] + 1}]
}

# Check the drawing against the cell's outline, then write its .mag and GDS
proc write_cell {name} {
    select top cell
    lassign [box values] x0 y0 x1 y1
    if {$x0 < 0 || $y0 < 0 || $x1 > $::width || $y1 > $::height} {
        error "drawing ($x0 $y0 $x1 $y1) leaves the cell outline"
    }
    file mkdir build/layout
    cd build/layout
    writeall force
    gds write $name
}

# The generator's cell for one set of parameters, made once and then reused
proc generated {gencell args} {
    set key [list $gencell {*}$args]
    if {![info exists ::defs($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::$gencell probe {*}$args
        set ::defs($key) [instance list celldef probe]
        select cell probe
        delete
    }
    return $::defs($key)
}

# CONTACT ARRAYS
# Magic fills a contact area with cuts: border, cut and spacing of each type
# (the kit's tech file), and the metal each joins. A via drawn at its least
# size is one cut; DC paths take arrays sized for their current.
array set cut_rule {
    mcon {0 0.17 0.19 li m1 0.0 0.06}
    via1 {0.055 0.15 0.17 m1 m2 0.06 0.06}
    via2 {0.04 0.2 0.2 m2 m3 0.1 0.1}
    via3 {0.06 0.2 0.2 m3 m4 0.1 0.1}
    via4 {0.19 0.8 0.8 m4 m5 0.1 0.15}
}

# Side of a contact area that holds n cuts in a row
proc cut_span {type n} {
    lassign $::cut_rule($type) border size space
    expr {2 * $border + $n * $size + ($n - 1) * $space}
}

# Cuts that fit in a row along a contact area of side d
proc cut_count {type d} {
    lassign $::cut_rule($type) border size space
    expr {max(0, int(floor(($d - 2 * $border + $space) / ($size + $space) + 1e-6)))}
}

# An array of nx by ny cuts centred on x y, with both metals grown round it
proc via {type x y {nx 1} {ny 1}} {
    lassign $::cut_rule($type) border size space lower upper grow_lower grow_upper
    set hx [expr {[cut_span $type $nx] / 2.0}]
    set hy [expr {[cut_span $type $ny] / 2.0}]
    patch $lower $x $y [expr {$hx + $grow_lower}] [expr {$hy + $grow_lower}]
    patch $upper $x $y [expr {$hx + $grow_upper}] [expr {$hy + $grow_upper}]
    patch $type $x $y $hx $hy
}

# A contact area over the rectangle, as many cuts as fit, both metals grown
proc via_fill {type x0 y0 x1 y1} {
    lassign $::cut_rule($type) border size space lower upper grow_lower grow_upper
    rect $lower [expr {$x0 - $grow_lower}] [expr {$y0 - $grow_lower}] [expr {$x1 + $grow_lower}] [expr {$y1 + $grow_lower}]
    rect $upper [expr {$x0 - $grow_upper}] [expr {$y0 - $grow_upper}] [expr {$x1 + $grow_upper}] [expr {$y1 + $grow_upper}]
    rect $type $x0 $y0 $x1 $y1
}

# Contacts from metal a to metal b (either order) at x y, each level an
# array of nx by ny cuts
proc stack_array {x y a b {nx 1} {ny 1}} {
    if {$a > $b} {lassign [list $b $a] a b}
    for {set n $a} {$n < $b} {incr n} {
        via [lindex {- via1 via2 via3 via4} $n] $x $y $nx $ny
    }
}
