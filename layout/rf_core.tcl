source [file join [file dirname [info script]] draw.tcl]

# PLACES
# The lna on top, the trim_dac under the lna's idac pin, the mixer to the
# right of the lna with its o1 on the lna's o1. Rails on met3: vss along
# the bottom, vdd along the top (the lna's own). Under the trim_dac run the
# enable and disable rails in met1, which the met2 pins cross.
set gap 5.0                     ;# between cells
set rail 4.0
set enable_y 5.3
set disable_y 6.5
set dac_y 8.0                   ;# bottom edge of the trim_dac

# DRAWING

array set layers {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
array set cut {1 0.26 2 0.28 3 0.32 4 1.18}
# Contacts from metal a to metal b (either way), centred on x y
proc stack {x y a b} {
    if {$a > $b} {lassign [list $b $a] a b}
    for {set n $a} {$n < $b} {incr n} {
        set type [lindex {- via1 via2 via3 via4} $n]
        set h [expr {$::cut($n) / 2}]
        foreach layer $::layers($type) {
            rect $layer [expr {$x - $h - 0.1}] [expr {$y - $h - 0.1}] [expr {$x + $h + 0.1}] [expr {$y + $h + 0.1}]
        }
        rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# Pins of a cell from its .mag: name -> {level x0 y0 x1 y1}, um in the cell
proc pins {cell} {
    set f [open $cell.mag]
    set scale 0.01
    set found {}
    foreach line [split [read $f] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {set scale [expr {0.01 * $a / $b}]}
        if {[regexp {^rlabel metal(\d) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> n x0 y0 x1 y1 name]} {
            dict set found $name [list $n [expr {$x0 * $scale}] [expr {$y0 * $scale}] \
                [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
        }
    }
    close $f
    return $found
}

# Cell with its origin at x y
proc place {inst cell x y} {
    box values $x $y $x $y
    getcell $cell child 0 0
    identify $inst
    set ::at($inst) [list $x $y]
    set ::pin($inst) $::pin($cell)
}
# Pin of an instance in the core: {level x0 y0 x1 y1}
proc pin {inst name} {
    lassign $::at($inst) x y
    lassign [dict get $::pin($inst) $name] n x0 y0 x1 y1
    list $n [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]
}
proc mid {a b} {expr {($a + $b) / 2.0}}

# A pin of an instance run straight down to y, on its own level, where it
# is met2 or met3; the wire keeps the pin's width
proc down {inst name y} {
    lassign [pin $inst $name] n x0 y0 x1 y1
    rect m$n $x0 $y $x1 $y1
}
# Core port on metal n over x0 y0 x1 y1
proc core_pin {name index n x0 y0 x1 y1 side} {
    rect m$n $x0 $y0 $x1 $y1
    box values [ongrid $x0] [ongrid $y0] [ongrid $x1] [ongrid $y1]
    label $name $side metal$n
    port make $index
}

# START
file mkdir build/layout
cd build/layout
foreach cell {lna trim_dac mixer} {
    if {![file exists $cell.mag]} {error "no $cell.mag"}
    set pin($cell) [pins $cell]
}
file delete -force rf_core.mag
load rf_core
units microns
drc off

# CELLS
lassign [dict get $pin(trim_dac) idac] - x0 - x1 dac_top
lassign [dict get $pin(lna) idac] - l0 - l1
set dac_x [expr {[mid $l0 $l1] - [mid $x0 $x1]}]
set lna_y [expr {$dac_y + $dac_top + $gap}]
place dac trim_dac $dac_x $dac_y
place lna lna 0 $lna_y
foreach {name key} {lna_w vss lna_h vdd} {
    lassign [dict get $pin(lna) $key] - - - x1 y1
    set $name [expr {$name eq "lna_w" ? $x1 : $y1}]
}
# mixer on the middle of the lna's outputs: o1 and o2 jog by the same
# length, o1 up and o2 down
set mids {}
foreach c {lna mixer} {
    lassign [dict get $pin($c) o1] - - a0 - a1
    lassign [dict get $pin($c) o2] - - b0 - b1
    lappend mids [expr {($a0 + $a1 + $b0 + $b1) / 4.0}]
}
set mix_x [expr {$lna_w + $gap}]
set mix_y [ongrid [expr {$lna_y + [lindex $mids 0] - [lindex $mids 1]}]]
if {$mix_y < $disable_y + 2} {error "mixer at y $mix_y runs into the rails"}
place mix mixer $mix_x $mix_y
select cell mix
lassign [box values] - - mix_w mix_h
select clear
set mix_w [expr {$mix_w - $mix_x}]
set mix_h [expr {$mix_h - $mix_y}]
# the mixer's guard ring takes 1.5 um past its right edge
set width [expr {$mix_x + $mix_w + 1.5}]
set height [expr {$lna_y + $lna_h}]

# RAILS
rect m3 0 0 $width $rail
rect m3 0 [expr {$height - $rail}] $width $height
# lna vss rail down to the core rail, left of the trim_dac
foreach x {10.0 150.0} {rect m3 $x $rail [expr {$x + 10}] [expr {$lna_y + $rail}]}
# trim_dac rails (met1) out past its right edge
lassign [pin dac vss] - - y0 x1 y1
set xs [expr {$x1 + 1.5}]
rect m1 $x1 $y0 [expr {$xs + 0.3}] $y1
stack $xs [mid $y0 $y1] 1 3
rect m3 [expr {$xs - 0.3}] $rail [expr {$xs + 0.3}] [mid $y0 $y1]
# The DAC's supply, up to 0.9 mA at code 31: 2 by 2 cuts a level, met5 up
# over the lna to its vdd rail
lassign [pin dac vdd] - - y0 x1 y1
set xv [expr {$x1 + 3.4}]
rect m1 $x1 $y0 [expr {$xv + 0.4}] $y1
rect m1 [expr {$xv - 0.4}] [expr {[mid $y0 $y1] - 0.4}] [expr {$xv + 0.4}] [expr {[mid $y0 $y1] + 0.4}]
stack_array $xv [mid $y0 $y1] 1 5 2 2
rect m5 [expr {$xv - 1.5}] [expr {[mid $y0 $y1] - 1.5}] [expr {$xv + 1.5}] [expr {$height - $rail / 2 + 1.5}]
stack_array $xv [expr {$height - $rail / 2}] 3 5 2 2
# mixer vss to the core rail
lassign [pin mix vss] n x0 y0 x1 y1
rect m$n $x0 [expr {$rail - 1.3}] $x1 $y1
if {$n < 3} {stack [mid $x0 $x1] [expr {$rail - 1}] $n 3}

# ENABLE AND DISABLE RAILS
set en_x [expr {$dac_x - 1.5}]
set dis_x [expr {$dac_x - 9.0}]
lassign [pin lna enable] - ex0 - ex1
lassign [pin mix disable] - mx0 - mx1
rect m1 $en_x [expr {$enable_y - 0.3}] [mid $ex0 $ex1] [expr {$enable_y + 0.3}]
rect m1 [lindex [pin lna disable] 1] [expr {$disable_y - 0.3}] [mid $mx0 $mx1] [expr {$disable_y + 0.3}]
foreach {inst name y} [list dac enable $enable_y dac disable $disable_y lna disable $disable_y mix disable $disable_y] {
    down $inst $name [expr {$y - 0.3}]
    lassign [pin $inst $name] n x0
    stack [mid $x0 [lindex [pin $inst $name] 3]] $y 1 $n
}
# the lna's enable pin sits over the trim_dac: over it in met4
set x [mid $ex0 $ex1]
down lna enable [expr {$dac_y + $dac_top + 2.0}]
stack $x [expr {$dac_y + $dac_top + 2.5}] 2 4
rect m4 [expr {$x - 0.3}] $enable_y [expr {$x + 0.3}] [expr {$dac_y + $dac_top + 2.8}]
stack $x $enable_y 1 4

# SIGNALS
# o1 and o2 up to met4 just past the lna's edge, then over to the mixer
foreach name {o1 o2} {
    lassign [pin lna $name] - x0 y0 x1 y1
    lassign [pin mix $name] n m0 z0 m1 z1
    set xj [expr {$x1 + 1.5}]
    set ya [mid $y0 $y1]
    set yb [mid $z0 $z1]
    rect m2 $x0 $y0 [expr {$xj + 0.3}] $y1
    stack $xj $ya 2 4
    rect m4 [expr {$xj - 0.6}] [expr {min($ya, $yb) - ($yb < $ya ? 1.0 : 0.6)}] \
        [expr {$xj + 0.6}] [expr {max($ya, $yb) + ($yb > $ya ? 1.0 : 0.6)}]
    rect m4 [expr {$xj - 0.6}] [expr {$yb - 1.0}] $m1 [expr {$yb + 1.0}]
}
# idac straight up from the trim_dac, under the lna's pin
lassign [pin dac idac] n x0 y0 x1 y1
set yi [expr {$dac_y + $dac_top + 1.2}]
rect m$n $x0 $y1 $x1 [expr {$yi + 0.2}]
down lna idac [expr {$yi - 0.3}]
stack_array [mid $x0 $x1] $yi 2 $n 2 2

# VSS UNDER M2
# M2's sources reach the lna's rail right under it; a met4 strap 14.5 um wide
# takes them straight down over the trim_dac to the core's rail, with a via3
# array at each end.
set x0 243.0
set x1 257.5
rect m4 $x0 0.2 $x1 [expr {$lna_y + $rail - 0.2}]
via_fill via3 [expr {$x0 + 0.1}] [expr {$lna_y + 0.3}] [expr {$x1 - 0.1}] [expr {$lna_y + $rail - 0.3}]
via_fill via3 [expr {$x0 + 0.1}] 0.3 [expr {$x1 - 0.1}] [expr {$rail - 0.3}]

# GUARD RING ROUND THE MIXER
# p+ ring in the gap between the lna and the mixer and round the mixer,
# tied to the core's vss rail at its lower left corner by its own strap.
lassign $at(mix) mx my
set rx0 [expr {$mx - 2.6}]
set ry0 [expr {$my - 1.6}]
set rx1 [expr {$mx + $mix_w + 1.0}]
set ry1 [expr {$my + $mix_h + 1.0}]
foreach {a0 b0 a1 b1} [list $rx0 $ry0 $rx1 [expr {$ry0 + 0.41}] $rx0 [expr {$ry1 - 0.41}] $rx1 $ry1 \
                           $rx0 $ry0 [expr {$rx0 + 0.41}] $ry1 [expr {$rx1 - 0.41}] $ry0 $rx1 $ry1] {
    rect psd $a0 $b0 $a1 $b1
    rect li [expr {$a0 + 0.04}] [expr {$b0 + 0.04}] [expr {$a1 - 0.04}] [expr {$b1 - 0.04}]
}
rect psc [expr {$rx0 + 0.6}] [expr {$ry0 + 0.12}] [expr {$rx1 - 0.6}] [expr {$ry0 + 0.29}]
rect psc [expr {$rx0 + 0.6}] [expr {$ry1 - 0.29}] [expr {$rx1 - 0.6}] [expr {$ry1 - 0.12}]
rect psc [expr {$rx0 + 0.12}] [expr {$ry0 + 0.6}] [expr {$rx0 + 0.29}] [expr {$ry1 - 0.6}]
rect psc [expr {$rx1 - 0.29}] [expr {$ry0 + 0.6}] [expr {$rx1 - 0.12}] [expr {$ry1 - 0.6}]
set xr [expr {$rx0 + 0.205}]
set yr [expr {$ry0 + 3.0}]
rect mcon [expr {$xr - 0.085}] [expr {$yr - 0.5}] [expr {$xr + 0.085}] [expr {$yr + 0.5}]
rect m1 [expr {$xr - 0.115}] [expr {$yr - 0.56}] [expr {$xr + 0.115}] [expr {$yr + 0.56}]
stack_array $xr $yr 1 3 1 2
rect m3 [expr {$xr - 0.3}] [expr {$rail - 0.5}] [expr {$xr + 0.3}] $yr

# PORTS
# Pins that leave on the bottom edge: trim pins and the mixer's LO pins
# straight down; idac_ref and ibcg over the trim_dac in met4.
lassign [pin lna rfin] n x0 y0 x1 y1
core_pin vdd 1 3 0 [expr {$height - $rail}] $width $height n
core_pin vss 2 3 0 0 $width $rail s
core_pin rfin 3 $n $x0 $y0 $x1 $y1 w
foreach {name index} {lop 4 lon 5} {
    down mix $name 0
    lassign [pin mix $name] n x0 y0 x1
    core_pin $name $index $n $x0 0 $x1 0.5 s
}
foreach {name index} {inp 6 inn 7} {
    lassign [pin mix $name] n x0 y0 x1 y1
    core_pin $name $index $n $x0 $y0 $width $y1 e
}
foreach b {0 1 2 3 4} {
    down dac trim$b 0
    lassign [pin dac trim$b] n x0 y0 x1
    core_pin trim$b [expr {8 + $b}] $n $x0 0 $x1 0.5 s
}
set ytop [expr {$dac_y + $dac_top}]
foreach {inst name index} {lna ibcg 13 dac idac_ref 14} {
    lassign [pin $inst $name] n x0 y0 x1 y1
    set x [mid $x0 $x1]
    set yv [expr {$ytop + ($name eq "ibcg" ? 3.5 : 1.0)}]
    if {$y0 > $yv} {down $inst $name [expr {$yv - 0.3}]} else {rect m$n $x0 $y1 $x1 [expr {$yv + 0.3}]}
    stack $x $yv $n 4
    core_pin $name $index 4 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] [expr {$yv + 0.3}] s
}
foreach {name index x y} [list enable 15 $en_x $enable_y disable 16 $dis_x $disable_y] {
    stack $x $y 1 2
    core_pin $name $index 2 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] $y s
}

# SAVE
select top cell
save rf_core
gds write rf_core
quit -noprompt
