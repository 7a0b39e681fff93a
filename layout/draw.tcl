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
