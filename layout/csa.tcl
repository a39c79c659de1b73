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
# Five equal units in a row over the input pair, C2 C1 C2 C1 C2. Their
# bottom plates are one Metal5 plate on IN. Each top plate drops north
# through TopVia1 to a Metal5 island: C1 to the OUT bus on M4, C2 to the
# F2 bus on M3.
set unit [magic::gencell_makecell sg13g2::cap_cmim w 1.15 l 1.15 cap_surround 0]
load csa
set cy 16.3
set units {17.0 F2 20.28 OUT 23.56 F2 26.84 OUT 30.12 F2}
foreach {cx net} $units {
    box 0 0 0 0
    getcell $unit child 0 0 parent $cx $cy
    rect m6 [expr {$cx - 0.82}] $cy [expr {$cx + 0.82}] 18.73
    topvia $cx 18.1
    via 4 $cx 18.1
    rect m4 [expr {$cx - 0.3}] 17.8 [expr {$cx + 0.3}] 18.4
    if {$net eq "OUT"} {
        wire m4 0.3 $cx 18.1 $cx 19.25
    } else {
        via 3 $cx 18.1
    }
}
rect m5 15.825 15.125 31.295 17.475
wire m3 0.3 1.255 18.1 30.12 18.1
wire m4 0.3 0.745 19.25 26.84 19.25
via 3 4.0 15.3
wire m4 0.3 4.0 15.3 4.0 19.25

# SWITCHES
# One row: the NMOS devices left of the n-well, the PMOS devices in it.
# Gates rise on M3 to the M4 tracks above the row, sources and drains fall
# on M3 to the lines below it.
set y4 21.2
set small {w 0.5 l 0.13 nf 1 guard 0 viagate 0}
device M5 sg13_lv_nmos 1.0 $y4 {*}$small
device M7 sg13_lv_nmos 2.5 $y4 {*}$small
device M8 sg13_lv_nmos 4.0 $y4 {*}$small
device M10 sg13_lv_nmos 5.5 $y4 {*}$small
device M17 sg13_lv_nmos 7.0 $y4 {*}$small
device M9 sg13_lv_pmos 8.8 $y4 w 1 l 0.13 nf 1 guard 0 viagate 0
device M6 sg13_lv_pmos 10.5 $y4 {*}$small
device M11 sg13_lv_pmos 12.2 $y4 w 1 l 0.13 nf 1 guard 0 viagate 0
device M12 sg13_lv_pmos 16.3 $y4 w 1 l 4 nf 1 guard 1
set tiny {w 0.15 l 0.13 nf 1 guard 0 viagate 0}
device M14 sg13_lv_pmos 20.6 $y4 {*}$tiny
device M13 sg13_lv_pmos 22.4 $y4 {*}$tiny
device M15 sg13_lv_pmos 24.2 $y4 {*}$tiny
rect nwell 8.0 16.6 31.95 22.2

# gate contacts: M1 up from the top pad to a via stack
set tracks {RANGE 22.85 RANGEB 23.35 RSTB 23.85 RSTI 24.35 RSTP 24.85}
foreach {name net} {M5 RANGE M7 RANGEB M8 RANGE M10 RSTB M17 RSTP M9 RANGE M6 RANGEB
                    M11 RSTB M14 RSTI M13 RSTB M15 RSTI} {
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
foreach name {M5 M7 M8 M10 M17 M6 M14 M13 M15} {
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
rect m1 [expr {7.0 + 0.105}] [expr {$y4 - 0.18}] [expr {7.0 + 0.405}] [expr {$y4 + 0.55}]
rect m1 7.0 [expr {$y4 + 0.39}] [expr {7.0 + 0.405}] [expr {$y4 + 0.55}]

# source and drain contacts, by net
proc sd {x y4 to} {
    via 2 $x $y4
    wire m3 0.2 $x $y4 $x $to
}
foreach x {0.745 10.245} {sd $x $y4 19.25; via 3 $x 19.25}
foreach x {1.255 2.245 10.755} {sd $x $y4 18.1}
sd 2.755 $y4 19.7
sd 20.885 $y4 19.9

# VDD of M9 and M11 to the ring of M12, whose drain strip it ties
foreach x {9.055 12.455} {sd $x $y4 20.3; via 3 $x 20.3}
wire m4 0.2 9.055 20.3 13.5 20.3
rect m1 13.3 20.1 13.7 20.5
stack 13.5 20.3 1 4
rect m1 13.6 [expr {$y4 - 0.3}] 14.0 [expr {$y4 + 0.3}]

# X between the source, the steering switch and the dump switch
foreach x {18.49 20.315 22.115} {sd $x $y4 20.4; via 3 $x 20.4}
wire m4 0.2 18.49 20.4 22.115 20.4

# IN from the steering switch and the dummy to the bottom plate
foreach x {22.685 23.915 24.485} {sd $x $y4 20.4}
wire m3 0.3 22.685 20.4 25.4 20.4
rect m5 25.2 17.2 25.6 20.7
via 3 25.4 20.4
via 4 25.4 20.4
rect m4 25.2 20.2 25.6 20.6

# VSS of M8 and M10 down on M2 to the ring of M2
wire m2 0.2 3.745 $y4 3.745 16.3
wire m2 0.2 5.245 $y4 5.245 20.5
wire m2 0.2 3.745 20.5 5.245 20.5
rect m1 3.6 16.1 4.1 16.5
via 1 3.8 16.3

# RANGEB from M8 and M9 up to its track
foreach x {4.255 8.545} {sd $x $y4 19.85; via 3 $x 19.85}
wire m4 0.2 4.255 19.85 8.545 19.85
via 3 8.0 19.85
wire m3 0.2 8.0 19.85 8.0 23.35
via 3 8.0 23.35

# RSTI from M10 and M17 up to its track
foreach x {5.755 6.745} {sd $x $y4 20.5}
wire m3 0.2 5.755 20.5 6.745 20.5
wire m3 0.2 6.25 20.5 6.25 24.35
via 3 6.25 24.35

# RSTP from M11 round to its track
sd 11.945 $y4 19.8
via 3 11.945 19.8
wire m4 0.2 9.6 19.8 11.945 19.8
via 3 9.6 19.8
wire m3 0.2 9.6 19.8 9.6 24.85
via 3 9.6 24.85

foreach {net y} $tracks {
    set xs {}
    foreach {name n} {M5 RANGE M7 RANGEB M8 RANGE M10 RSTB M17 RSTP M9 RANGE M6 RANGEB
                      M11 RSTB M14 RSTI M13 RSTB M15 RSTI} {
        if {$n eq $net} {lappend xs $devx($name)}
    }
    switch $net {RANGEB {lappend xs 8.0} RSTI {lappend xs 6.25} RSTP {lappend xs 9.6}}
    wire m4 0.2 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
}

# WELL TIE OF THE ROW
rect m1 15.3 17.1 15.7 20.15

# PORTS
# VBRST is the reset source's gate stub, repeated in the top cell.
rect m2 15.9 21.775 16.7 22.065
foreach {name layer x y} {
    IN m5 31.0 16.3
    GATE m2 32.3 14.59
    OUT m4 0.9 19.25
    RANGE m4 1.0 22.85
    RSTB m4 5.5 23.85
    VBN m3 0.1 3.0
    VCASN m4 1.68 14.59
    VCASP m4 6.725 14.59
    VBP m4 10.17 14.59
    VBRST m2 16.3 21.92
    VDUMP m3 20.885 20.0
    VBL m3 2.755 19.9
    VDD m3 28.0 13.39
    VSS m3 14.5 1.75
} {
    pin $name $layer $x $y
}

gds write build/layout/csa.gds
quit -noprompt
