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

# inner landings of a via stack are painted to the minimum area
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
}

proc pin {name layer x y} {
    box $x $y $x $y
    label $name c $layer
    port make
}

# DEVICES
# Row 1: the fold sink, two rows of eight fingers.
device M1 sg13_lv_nmos 14.5 5.5 w 4 l 3 nf 8 m 2 guard 1

# Row 2: load, both cascodes and the input. The cascode drains sit under the
# C1 drop, and the input sits at the east end of the bottom plate, by IN.
set row 14.59
device M3 sg13_lv_pmos 3.65 $row w 3 l 2 nf 2 guard 1
device M4 sg13_lv_pmos 8.285 $row w 2 l 0.25 nf 1 guard 1
device M2 sg13_lv_nmos 12.64 $row w 2 l 1 nf 2 guard 1
device M16 sg13_lv_pmos 20.2 $row w 4 l 0.5 nf 8 guard 1
device M0 sg13_lv_pmos 28.81 $row w 4 l 0.25 nf 10 guard 1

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
    wire m4 0.3 $x 4.3 $x 6.6
}
wire m4 0.3 17.88 6.6 17.88 13.39

# LOAD
# M3: middle strip PC, outer strips VDD.
wire m3 0.3 0.35 13.6 6.18 13.6
foreach x {1.27 6.03} {via 2 $x 13.6}
rect m1 0.35 13.35 0.9 13.85
stack 0.6 13.6 1 3
foreach y {12.87 16.31} {
    wire m3 0.2 1.67 $y 5.63 $y
    foreach x {2.46 4.84} {via 2 $x $y}
    via 3 2.46 $y
}
wire m4 0.3 2.46 12.87 2.46 16.31
wire m3 0.3 3.65 14.59 7.97 14.59
via 2 3.65 14.59
via 2 7.97 14.59

# M4: left strip PC, right strip OUT.
foreach y {13.37 15.81} {
    set up [expr {$y > $row ? 1 : -1}]
    rect m2 8.085 [expr {$y - 0.145 * $up}] 8.485 [expr {$y + 0.255 * $up}]
    rect m3 8.185 [expr {$y - 0.1 * $up}] 8.385 [expr {$y + 0.64 * $up}]
    via 2 8.285 $y
    via 3 8.285 $y
}
wire m4 0.3 8.285 13.37 8.285 15.81

# CASCODE
# M2: outer strips FOLD, middle strip OUT. FOLD joins M16 over the gap.
wire m3 0.3 11.115 14.0 15.2 14.0
foreach x {11.26 14.02} {via 2 $x 14.0}
wire m3 0.3 15.2 13.39 15.2 14.0
foreach y {13.37 15.81} {
    wire m3 0.2 11.805 $y 13.475 $y
    foreach x {11.95 13.33} {via 2 $x $y}
    via 3 11.95 $y
}
wire m4 0.3 11.95 13.37 11.95 15.81
wire m3 0.3 8.455 15.3 14.92 15.3
foreach x {8.6 12.64} {via 2 $x 15.3}

# INPUT AND ITS CASCODE
# M16: even strips D0, odd strips FOLD, gate on VSS.
set m16 {}
for {set k 0} {$k <= 8} {incr k} {lappend m16 [expr {16.68 + 0.88 * $k}]}
set m0 {}
for {set k 0} {$k <= 10} {incr k} {lappend m0 [expr {25.66 + 0.63 * $k}]}
wire m3 0.3 16.535 15.79 31.475 15.79
foreach k {0 2 4 6 8} {via 2 [lindex $m16 $k] 15.79}
foreach k {1 3 5 7 9} {via 2 [lindex $m0 $k] 15.79}
wire m3 0.3 15.2 13.39 22.985 13.39
foreach k {1 3 5 7} {via 2 [lindex $m16 $k] 13.39}
via 3 17.88 13.39
for {set k 0} {$k < 8} {incr k} {
    set gx [expr {17.12 + 0.88 * $k}]
    rect m2 [expr {$gx - 0.14}] 16.665 [expr {$gx + 0.14}] 17.2
    rect m2 [expr {$gx - 0.14}] 11.98 [expr {$gx + 0.14}] 12.515
    via 2 $gx 16.81
    via 2 $gx 12.37
}
foreach y {12.37 16.81} {wire m3 0.2 16.98 $y 23.42 $y}
via 3 23.28 12.37
via 3 23.28 16.81
wire m4 0.3 23.28 12.37 23.28 16.81
via 3 20.2 12.37
via 3 20.2 9.25
wire m4 0.3 20.2 9.25 20.2 12.37

# M0: odd strips D0, even strips VDD, gate bars on M2.
foreach y {12.37 16.81} {rect m2 25.875 [expr {$y - 0.145}] 33.4 [expr {$y + 0.145}]}
rect m2 33.2 12.225 33.4 16.955
wire m3 0.3 25.515 13.39 32.8 13.39
foreach k {0 2 4 6 8 10} {via 2 [lindex $m0 $k] 13.39}
rect m1 32.3 13.14 32.8 13.64
stack 32.55 13.39 1 3

# WELL TIES
# The rings of each PMOS pair are bridged, M2's ring is joined to the sink's.
foreach {x1 x2} {6.5 7.5 24.2 25.2} {rect m1 $x1 14.3 $x2 14.9}
rect m1 12.0 10.5 12.6 13.0

# FEEDBACK UNITS
# Five equal units on one Metal5 bottom plate (IN), C1 C1 C2 C2 C2, over
# the input's cascode. TopMetal1 is at least 1.64 um wide and overhangs each
# 1.15 um unit, and that fringe adds straight to Cf, so each capacitor's
# units share one bar, which leaves the plate to its TopVia1 drop.
set unit [magic::gencell_makecell sg13g2::cap_cmim w 1.15 l 1.15 cap_surround 0 top_width 0]
load csa
set cy 16.1
foreach cx {16.6 18.35 21.14 22.89 24.64} {
    box 0 0 0 0
    getcell $unit child 0 0 parent $cx $cy
}
rect m5 15.425 [expr {$cy - 1.175}] 25.815 [expr {$cy + 1.175}]
rect m6 14.145 [expr {$cy - 0.82}] 18.925 [expr {$cy + 0.82}]
rect m6 20.565 [expr {$cy - 0.82}] 25.215 [expr {$cy + 0.82}]
rect m6 20.565 $cy 22.205 [expr {$cy + 2.455}]
foreach {x y} [list 14.775 $cy 21.385 [expr {$cy + 1.825}]] {
    topvia $x $y
    via 4 $x $y
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# OUT: the C1 drop down onto the cascode drains and up to the range switches
via 3 14.775 15.3
wire m4 0.3 14.775 15.3 14.775 19.8
wire m4 0.3 14.775 19.8 17.155 19.8

# F2 from the C2 drop to the range switches
via 3 21.385 17.925
wire m3 0.2 21.385 17.925 21.385 19.2
wire m3 0.3 13.855 19.2 21.385 19.2

# IN leaves the east end of the plate on Metal5 and rises east of the reset
# source's drain, so that X stays short and crosses no IN wire.
rect m5 25.4 [expr {$cy + 1.0}] 27.8 [expr {$cy + 1.4}]
rect m5 27.4 [expr {$cy + 1.0}] 27.8 20.8
via 4 27.6 20.6
rect m4 27.4 20.4 27.8 20.8
via 3 27.6 20.6

# SWITCHES
# One row over the second: the inverters' PMOS devices in a west n-well,
# the NMOS devices over the cascode, and the range switch's PMOS device, the
# reset source and its switches in an east n-well. Gates rise on M3 to the
# M4 tracks above the row, sources and drains fall on M3 or M2 below it.
set y4 21.2
set small {w 0.5 l 0.13 nf 1 guard 0 viagate 0}
set wide {w 1 l 0.13 nf 1 guard 0 viagate 0}
set tiny {w 0.15 l 0.13 nf 1 guard 0 viagate 0}
device M9 sg13_lv_pmos 1.4 $y4 {*}$wide
device M11 sg13_lv_pmos 3.4 $y4 {*}$wide
device M8 sg13_lv_nmos 6.6 $y4 {*}$small
device M10 sg13_lv_nmos 8.1 $y4 {*}$small
device M17 sg13_lv_nmos 9.6 $y4 {*}$small
device M7 sg13_lv_nmos 13.6 $y4 {*}$small
device M5 sg13_lv_nmos 15.0 $y4 {*}$small
device M6 sg13_lv_pmos 16.9 $y4 {*}$small
device M12 sg13_lv_pmos 22.8 $y4 w 1 l 8 nf 1 guard 1
device M15 sg13_lv_pmos 28.8 $y4 {*}$tiny
device M13 sg13_lv_pmos 30.4 $y4 {*}$tiny
device M14 sg13_lv_pmos 32.0 $y4 {*}$tiny
rect nwell 0.3 16.6 4.3 22.2
rect nwell 16.0 16.6 33.0 22.2

# gate contacts: M1 up from the top pad to a via stack, and the bottom pad
# widened to the minimum area
set gates {M9 RANGE M11 RSTB M8 RANGE M10 RSTB M17 RSTP M7 RANGEB M5 RANGE
           M6 RANGEB M15 RSTI M13 RSTB M14 RSTI}
set tracks {RANGE 22.85 RANGEB 23.35 RSTB 23.85 RSTI 24.35 RSTP 24.85}
foreach {name net} $gates {
    set gx $devx($name)
    switch $name {
        M9 - M11 {set pad 0.8; set gy [expr {$y4 + 1.2}]}
        M15 - M13 - M14 {set pad 0.45; set gy [expr {$y4 + 0.75}]}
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
foreach name {M8 M10 M17 M7 M5 M6 M15 M13 M14} {
    set cx $devx($name)
    set in [expr {$name in {M15 M13 M14} ? 0.185 : 0.155}]
    foreach side {-1 1} {
        rect m2 [expr {$cx + $side * $in}] [expr {$y4 - 0.25}] [expr {$cx + $side * ($in + 0.3)}] [expr {$y4 + 0.25}]
        if {$name in {M15 M13 M14}} {
            rect m1 [expr {$cx + $side * 0.135}] [expr {$y4 - 0.105}] [expr {$cx + $side * 0.6}] [expr {$y4 + 0.105}]
        }
    }
}

# M17 is a diode: its drain pad joins the top gate pad on M1.
rect m1 [expr {9.6 + 0.105}] [expr {$y4 - 0.18}] [expr {9.6 + 0.405}] [expr {$y4 + 0.55}]
rect m1 9.6 [expr {$y4 + 0.39}] [expr {9.6 + 0.405}] [expr {$y4 + 0.55}]

proc sd {x y4 to} {
    via 2 $x $y4
    wire m3 0.2 $x $y4 $x $to
}

# OUT and F2 at the range switches, VBL at M7
foreach x {15.255 17.155} {sd $x $y4 19.8; via 3 $x 19.8}
foreach x {13.855 14.745 16.645} {sd $x $y4 19.2}
sd 13.345 $y4 18.7

# VDD of M9 and M11, down to the ring of M3, and on M3 to the east n-well
foreach x {1.655 3.655} {sd $x $y4 19.0; via 3 $x 19.0}
wire m4 0.2 1.655 19.0 5.0 19.0
via 3 5.0 19.0
rect m1 4.8 16.6 5.2 17.2
stack 5.0 16.95 1 3
wire m3 0.2 5.0 16.95 5.0 19.0
wire m3 0.2 5.0 17.7 19.35 17.7
rect m1 19.15 17.1 19.55 20.15
stack 19.35 17.7 1 3
rect m1 18.1 [expr {$y4 - 0.3}] 18.55 [expr {$y4 + 0.3}]

# X between the source, the steering switch and the dump switch
foreach x {26.99 30.685 31.715} {sd $x $y4 19.9; via 3 $x 19.9}
wire m4 0.2 26.99 19.9 31.715 19.9
sd 32.285 $y4 19.4

# IN from the steering switch and the dummy to the bottom plate
foreach x {28.515 29.085 30.115} {sd $x $y4 20.6}
wire m3 0.3 27.6 20.6 30.115 20.6

# VSS of M8 and M10 down on M2 to the ring of M2
wire m2 0.2 6.345 $y4 6.345 18.0
wire m2 0.2 7.845 $y4 7.845 18.0
wire m2 0.2 6.345 18.0 11.2 18.0
wire m2 0.2 11.2 18.0 11.2 16.3
rect m1 10.95 16.1 11.45 16.5
via 1 11.2 16.3

# RANGEB from M9 and M8 up to its track
foreach x {1.145 6.855} {sd $x $y4 19.5; via 3 $x 19.5}
wire m4 0.2 1.145 19.5 6.855 19.5
via 3 5.5 19.5
wire m3 0.2 5.5 19.5 5.5 23.35
via 3 5.5 23.35

# RSTI from M10 and M17 up to its track
foreach x {8.355 9.345} {sd $x $y4 20.5}
wire m3 0.2 8.355 20.5 9.345 20.5
wire m3 0.2 8.85 20.5 8.85 24.35
via 3 8.85 24.35

# RSTP from M11 round to its track
sd 3.145 $y4 20.0
via 3 3.145 20.0
wire m4 0.2 3.145 20.0 4.5 20.0
via 3 4.5 20.0
wire m3 0.2 4.5 20.0 4.5 24.85
via 3 4.5 24.85

foreach {net y} $tracks {
    set xs {}
    foreach {name n} $gates {
        if {$n eq $net} {lappend xs $devx($name)}
    }
    switch $net {RANGEB {lappend xs 5.5} RSTI {lappend xs 8.85} RSTP {lappend xs 4.5}}
    wire m4 0.2 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
}

# PORTS
# VBRST is the reset source's gate stub, repeated in the top cell.
rect m2 22.4 21.775 23.2 22.065
foreach {name layer x y} {
    IN m5 27.6 19.0
    GATE m2 33.3 14.59
    OUT m3 10.0 15.3
    RANGE m4 1.4 22.85
    RSTB m4 3.4 23.85
    VBN m3 0.1 3.0
    VCASN m4 11.95 14.59
    VCASP m4 8.285 14.59
    VBP m4 2.46 14.59
    VBRST m2 22.8 21.92
    VDUMP m3 32.285 19.6
    VBL m3 13.345 18.9
    VDD m3 29.0 13.39
    VSS m3 14.5 1.75
} {
    pin $name $layer $x $y
}

gds write build/layout/csa.gds
quit -noprompt
