drc off
crashbackups stop
snap internal
units microns
cellname create csa
load csa

# HELPERS
# coordinates in um, rounded to the 5 nm grid
proc grid {v} {expr {round($v * 200) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# wire of width w on the line from (x1, y1) to (x2, y2), ends extended by w/2
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# The kit's via procedures read the box in internal units.
proc via {n x y} {
    box [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    units internal
    sg13g2::via${n}_draw
    units microns
}

# the M2 landing of a via1 or via2 stack is painted to the minimum area
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y
        if {$n > $from} {
            rect m$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

proc topvia {x y} {
    box [grid [expr {$x - 0.31}]] [grid [expr {$y - 0.31}]] [grid [expr {$x + 0.31}]] [grid [expr {$y + 0.31}]]
    units internal
    sg13g2::via5_draw
    units microns
    rect m5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
}

proc device {name type x y args} {
    set cell [magic::gencell_makecell sg13g2::$type {*}$args]
    load csa
    box 0 0 0 0
    getcell $cell child 0 0 parent $x $y
    set ::devx($name) $x
    set ::devy($name) $y
}

proc pin {name layer x y} {
    box $x $y $x $y
    label $name c $layer
    port make
}

# DEVICES
# Row 1: the fold sink, two rows of eight fingers.
device M1 sg13_lv_nmos 14.5 5.5 w 4 l 3 nf 8 m 2 guard 1

# Row 2: cascode, load and input, ending on IN's side.
set row 14.59
device M2 sg13_lv_nmos 2.37 $row w 2 l 1 nf 2 guard 1
device M4 sg13_lv_pmos 6.725 $row w 2 l 0.25 nf 1 guard 1
device M3 sg13_lv_pmos 11.36 $row w 3 l 2 nf 2 guard 1
device M16 sg13_lv_pmos 19.2 $row w 4 l 0.5 nf 8 guard 1
device M0 sg13_lv_pmos 27.81 $row w 4 l 0.25 nf 10 guard 1

# FOLD SINK
# Odd strips are FOLD, even strips VSS, both rows tied by M4.
set strips {}
for {set k 0} {$k <= 8} {incr k} {lappend strips [expr {0.98 + 3.38 * $k}]}
foreach y {0.81 10.19} {wire m3 0.2 0.0 $y 26.48 $y}
rect m3 0.0 5.15 26.48 5.85
wire m3 0.2 0.1 0.71 0.1 10.29
foreach k {0 1 2 3 4 5 6 7} {
    set gx [expr {[lindex $strips $k] + 1.69}]
    foreach y {0.81 5.25 5.75 10.19} {via 2 $gx $y}
}
foreach y {1.75 9.25} {
    wire m3 0.3 0.83 $y 28.8 $y
    foreach k {0 2 4 6 8} {via 2 [lindex $strips $k] $y}
    rect m1 28.4 [expr {$y - 0.2}] 28.8 [expr {$y + 0.2}]
    stack 28.6 $y 1 3
}
foreach x {0.98 28.02} {
    via 3 $x 1.75
    via 3 $x 9.25
    wire m4 0.3 $x 1.75 $x 9.25
}
foreach y {4.3 6.6} {
    wire m3 0.3 4.21 $y 24.79 $y
    foreach k {1 3 5 7} {via 2 [lindex $strips $k] $y}
}
foreach x {4.36 11.12 17.88} {
    via 3 $x 4.3
    via 3 $x 6.6
    wire m4 0.3 $x 4.3 $x 11.1
}
wire m4 0.3 0.99 11.1 17.88 11.1

# CASCODE AND LOAD
# M2: outer strips FOLD, middle strip OUT.
wire m3 0.3 0.845 14.0 3.895 14.0
foreach x {0.99 3.75} {via 2 $x 14.0}
via 3 0.99 14.0
wire m4 0.3 0.99 11.1 0.99 14.0
foreach y {13.37 15.81} {
    wire m3 0.2 1.535 $y 3.205 $y
    foreach x {1.68 3.06} {via 2 $x $y}
    via 3 1.68 $y
}
wire m4 0.3 1.68 13.37 1.68 15.81
wire m3 0.3 2.225 15.3 6.555 15.3
via 2 2.37 15.3
via 2 6.41 15.3

# M4: left strip OUT, right strip PC.
foreach y {13.37 15.81} {
    set dy [expr {$y > 14.59 ? 0.11 : -0.11}]
    rect m2 6.525 [expr {$y - 0.145 * ($dy > 0 ? 1 : -1)}] 6.925 [expr {$y + 0.145 * ($dy > 0 ? 1 : -1) + $dy}]
    via 2 6.725 $y
    via 3 6.725 $y
}
wire m4 0.3 6.725 13.37 6.725 15.81
rect m3 6.625 15.71 6.825 16.45
rect m3 6.625 12.63 6.825 13.47
wire m3 0.3 7.04 14.59 11.36 14.59
via 2 7.04 14.59
via 2 11.36 14.59

# M3: middle strip PC, outer strips VDD.
wire m3 0.3 8.1 13.6 13.89 13.6
foreach x {8.98 13.74} {via 2 $x 13.6}
rect m1 8.1 13.35 8.62 13.85
stack 8.36 13.6 1 3
foreach y {12.87 16.31} {
    wire m3 0.2 9.28 $y 13.44 $y
    foreach x {10.17 12.55} {via 2 $x $y}
    via 3 10.17 $y
}
wire m4 0.3 10.17 12.87 10.17 16.31

# INPUT AND ITS CASCODE
# M16: even strips D0, odd strips FOLD, gate on VSS.
set m16 {}
for {set k 0} {$k <= 8} {incr k} {lappend m16 [expr {15.68 + 0.88 * $k}]}
set m0 {}
for {set k 0} {$k <= 10} {incr k} {lappend m0 [expr {24.66 + 0.63 * $k}]}
wire m3 0.3 15.535 15.79 30.475 15.79
foreach k {0 2 4 6 8} {via 2 [lindex $m16 $k] 15.79}
foreach k {1 3 5 7 9} {via 2 [lindex $m0 $k] 15.79}
wire m3 0.3 16.415 13.39 21.985 13.39
foreach k {1 3 5 7} {via 2 [lindex $m16 $k] 13.39}
via 3 17.88 13.39
wire m4 0.3 17.88 11.1 17.88 13.39
for {set k 0} {$k < 8} {incr k} {
    set gx [expr {16.12 + 0.88 * $k}]
    rect m2 [expr {$gx - 0.14}] 16.665 [expr {$gx + 0.14}] 17.2
    rect m2 [expr {$gx - 0.14}] 11.98 [expr {$gx + 0.14}] 12.515
    via 2 $gx 16.81
    via 2 $gx 12.37
}
foreach y {12.37 16.81} {wire m3 0.2 15.98 $y 22.42 $y}
via 3 22.28 12.37
via 3 22.28 16.81
wire m4 0.3 22.28 12.37 22.28 16.81
via 3 19.2 12.37
via 3 19.2 9.25
wire m4 0.3 19.2 9.25 19.2 12.37

# M0: odd strips D0, even strips VDD, gate bars on M2.
foreach y {12.37 16.81} {rect m2 24.875 [expr {$y - 0.145}] 32.4 [expr {$y + 0.145}]}
rect m2 32.2 12.225 32.4 16.955
wire m3 0.3 24.515 13.39 31.8 13.39
foreach k {0 2 4 6 8 10} {via 2 [lindex $m0 $k] 13.39}
rect m1 31.3 13.14 31.8 13.64
stack 31.55 13.39 1 3

# WELL TIES
# The rings of one row are bridged, and M2's ring is joined to the sink's.
foreach {x1 x2} {7.6 8.42 14.3 15.12 23.28 24.1} {rect m1 $x1 14.3 $x2 14.9}
rect m1 2.0 10.5 2.6 13.0

# FEEDBACK UNITS
# Five equal units in a row over the input's cascode, C1 C1 C2 C2 C2, on
# one Metal5 bottom plate (IN). Each capacitor's units share one TopMetal1
# bar that ends beyond the plate in a TopVia1 drop, C1 to the west and C2
# to the east. TopMetal1 is at least 1.64 um wide, so it overhangs a unit on
# two sides, and one bar per capacitor keeps that fringe onto IN small.
set unit [magic::gencell_makecell sg13g2::cap_cmim w 1.15 l 1.15 cap_surround 0 top_width 0]
load csa
set cy 16.1
foreach cx {16.0 17.75 20.54 22.29 24.04} {
    box 0 0 0 0
    getcell $unit child 0 0 parent $cx $cy
}
rect m5 14.825 [expr {$cy - 1.175}] 25.215 [expr {$cy + 1.175}]
rect m6 13.545 [expr {$cy - 0.82}] 18.325 [expr {$cy + 0.82}]
rect m6 19.965 [expr {$cy - 0.82}] 26.495 [expr {$cy + 0.82}]
foreach x {14.175 25.865} {
    topvia $x $cy
    via 4 $x $cy
    rect m4 [expr {$x - 0.3}] [expr {$cy - 0.3}] [expr {$x + 0.3}] [expr {$cy + 0.3}]
}

# OUT from the C1 drop to the cascodes and the range switches
wire m4 0.3 14.175 $cy 14.175 19.0
wire m4 0.2 4.0 19.0 26.855 19.0
via 3 4.0 15.3
wire m4 0.3 4.0 15.3 4.0 19.0

# F2 from the C2 drop up over OUT
wire m4 0.3 25.865 $cy 25.865 17.9
via 3 25.865 17.9
wire m3 0.2 25.865 17.9 25.865 20.0
via 3 25.865 20.0

# IN rises on Metal5 between the two bars
rect m5 19.6 [expr {$cy + 1.0}] 20.0 20.6

# SWITCHES
# One row: the inverters' NMOS devices left of the n-well, the PMOS devices
# in it, and the range switches' NMOS devices right of it. Gates rise on M3
# to the M4 tracks above the row, sources and drains fall on M3 to the lines
# below it.
set y4 21.2
set small {w 0.5 l 0.13 nf 1 guard 0 viagate 0}
set wide {w 1 l 0.13 nf 1 guard 0 viagate 0}
set tiny {w 0.15 l 0.13 nf 1 guard 0 viagate 0}
device M8 sg13_lv_nmos 1.0 $y4 {*}$small
device M10 sg13_lv_nmos 2.5 $y4 {*}$small
device M17 sg13_lv_nmos 4.0 $y4 {*}$small
device M9 sg13_lv_pmos 6.0 $y4 {*}$wide
device M11 sg13_lv_pmos 7.7 $y4 {*}$wide
device M12 sg13_lv_pmos 11.5 $y4 w 1 l 4 nf 1 guard 1
device M14 sg13_lv_pmos 15.7 $y4 {*}$tiny
device M13 sg13_lv_pmos 17.3 $y4 {*}$tiny
device M15 sg13_lv_pmos 18.9 $y4 {*}$tiny
device M6 sg13_lv_pmos 23.8 $y4 {*}$small
device M5 sg13_lv_nmos 26.6 $y4 {*}$small
device M7 sg13_lv_nmos 28.1 $y4 {*}$small
rect nwell 5.1 16.6 25.4 22.2

# gate contacts: M1 up from the top pad to a via stack, and the bottom pad
# widened to the minimum area
set gates {M8 RANGE M10 RSTB M17 RSTP M9 RANGE M11 RSTB M14 RSTI M13 RSTB
           M15 RSTI M6 RANGEB M5 RANGE M7 RANGEB}
set tracks {RANGE 22.85 RANGEB 23.35 RSTB 23.85 RSTI 24.35 RSTP 24.85}
foreach {name net} $gates {
    set gx $devx($name)
    switch $name {
        M9 - M11 {set pad 0.8; set gy [expr {$y4 + 1.2}]}
        M14 - M13 - M15 {set pad 0.45; set gy [expr {$y4 + 0.75}]}
        default {set pad 0.55; set gy [expr {$y4 + 0.85}]}
    }
    rect m1 [expr {$gx - 0.13}] [expr {$y4 + $pad - 0.1}] [expr {$gx + 0.13}] [expr {$gy + 0.15}]
    rect m1 [expr {$gx - 0.13}] [expr {$y4 - $pad - 0.2}] [expr {$gx + 0.13}] [expr {$y4 - $pad + 0.16}]
    stack $gx $gy 1 3
    set ty [dict get $tracks $net]
    wire m3 0.2 $gx $gy $gx $ty
    via 3 $gx $ty
}

# The small devices' contact pads are widened outward to the minimum area.
foreach name {M8 M10 M17 M14 M13 M15 M6 M5 M7} {
    set cx $devx($name)
    set in [expr {$name in {M14 M13 M15} ? 0.185 : 0.155}]
    foreach side {-1 1} {
        rect m2 [expr {$cx + $side * $in}] [expr {$y4 - 0.25}] [expr {$cx + $side * ($in + 0.3)}] [expr {$y4 + 0.25}]
        if {$name in {M14 M13 M15}} {
            rect m1 [expr {$cx + $side * 0.135}] [expr {$y4 - 0.105}] [expr {$cx + $side * 0.6}] [expr {$y4 + 0.105}]
        }
    }
}

# M17 is a diode: its drain pad joins the top gate pad on M1.
rect m1 [expr {4.0 + 0.105}] [expr {$y4 - 0.18}] [expr {4.0 + 0.405}] [expr {$y4 + 0.55}]
rect m1 4.0 [expr {$y4 + 0.39}] [expr {4.0 + 0.405}] [expr {$y4 + 0.55}]

proc sd {x y4 to} {
    via 2 $x $y4
    wire m3 0.2 $x $y4 $x $to
}

# OUT and F2 at the range switches
foreach x {23.545 26.855} {sd $x $y4 19.0; via 3 $x 19.0}
foreach x {24.055 26.345 27.845} {sd $x $y4 20.0; via 3 $x 20.0}
wire m4 0.3 24.055 20.0 27.845 20.0
wire m3 0.2 25.865 20.0 26.345 20.0
sd 28.355 $y4 19.7

# VDD of M9 and M11 to the ring of M12, whose source strip it ties
foreach x {6.255 7.955} {sd $x $y4 20.0; via 3 $x 20.0}
wire m4 0.2 6.255 20.0 8.7 20.0
rect m1 8.5 19.8 8.9 20.2
stack 8.7 20.0 1 4
rect m1 8.8 [expr {$y4 - 0.3}] 9.2 [expr {$y4 + 0.3}]

# X between the source, the steering switch and the dump switch
foreach x {13.69 15.415 17.015} {sd $x $y4 20.4; via 3 $x 20.4}
wire m4 0.2 13.69 20.4 17.015 20.4
sd 15.985 $y4 19.6

# IN from the steering switch and the dummy to the bottom plate
foreach x {17.585 18.615 19.185} {sd $x $y4 20.4}
wire m3 0.3 17.585 20.4 19.8 20.4
via 3 19.8 20.4
via 4 19.8 20.4
rect m4 19.6 20.2 20.0 20.6

# VSS of M8 and M10 down on M2 to the ring of M2
wire m2 0.2 0.745 $y4 0.745 16.3
wire m2 0.2 2.245 $y4 2.245 20.5
wire m2 0.2 0.745 20.5 2.245 20.5
rect m1 0.5 16.1 1.0 16.5
via 1 0.745 16.3

# RANGEB from M8 and M9 up to its track
foreach x {1.255 5.745} {sd $x $y4 19.5; via 3 $x 19.5}
wire m4 0.2 1.255 19.5 5.745 19.5
via 3 5.0 19.5
wire m3 0.2 5.0 19.5 5.0 23.35
via 3 5.0 23.35

# RSTI from M10 and M17 up to its track
foreach x {2.755 3.745} {sd $x $y4 20.5}
wire m3 0.2 2.755 20.5 3.745 20.5
wire m3 0.2 3.25 20.5 3.25 24.35
via 3 3.25 24.35

# RSTP from M11 round to its track
sd 7.445 $y4 19.5
via 3 7.445 19.5
wire m4 0.2 6.85 19.5 7.445 19.5
via 3 6.85 19.5
wire m3 0.2 6.85 19.5 6.85 24.85
via 3 6.85 24.85

foreach {net y} $tracks {
    set xs {}
    foreach {name n} $gates {
        if {$n eq $net} {lappend xs $devx($name)}
    }
    switch $net {RANGEB {lappend xs 5.0} RSTI {lappend xs 3.25} RSTP {lappend xs 6.85}}
    wire m4 0.2 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
}

# WELL TIE OF THE ROW
rect m1 10.0 16.6 10.4 20.15

# PORTS
# VBRST is the reset source's gate stub, repeated in the top cell.
rect m2 11.1 21.775 11.9 22.065
foreach {name layer x y} {
    IN m5 19.8 19.0
    GATE m2 32.3 14.59
    OUT m4 4.0 17.0
    RANGE m4 1.0 22.85
    RSTB m4 2.5 23.85
    VBN m3 0.1 3.0
    VCASN m4 1.68 14.59
    VCASP m4 6.725 14.59
    VBP m4 10.17 14.59
    VBRST m2 11.5 21.92
    VDUMP m3 15.985 19.7
    VBL m3 28.355 19.8
    VDD m3 28.0 13.39
    VSS m3 14.5 1.75
} {
    pin $name $layer $x $y
}

gds write build/layout/csa.gds
quit -noprompt
