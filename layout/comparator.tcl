drc off
crashbackups stop
snap internal
units microns
cellname create comparator
load comparator

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.2}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.2}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# The kit's via procedures read the box in internal units.
proc via {n x y} {
    box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    units internal
    sg13g2::via${n}_draw
    units microns
}

proc pin {name layer x y} {
    box $x $y $x $y
    label $name c $layer
    port make
}

# Each device is a kit cell placed so that its source and drain contacts are
# centred on the row line y. Its ports are kept as ::at(NAME,PORT).
proc device {name type x y args} {
    set cell [magic::gencell_makecell sg13g2::$type guard 0 viasrc 0 viadrn 0 viagate 0 {*}$args]
    load $cell
    set labels {}
    for {set p [port first]} {$p != -1} {set p [port $p next]} {
        set port [port $p name]
        findlabel $port
        lappend labels $port [lrange [box values] 0 1]
    }
    load comparator
    set dy [expr {$y - [lindex [dict get $labels [expr {[dict exists $labels D] ? "D" : "D0"}]] 1]}]
    box 0 0 0 0
    getcell $cell child 0 0 parent $x $dy
    dict for {port xy} $labels {
        set ::at($name,$port) [list [expr {$x + [lindex $xy 0]}] [expr {$dy + [lindex $xy 1]}]]
    }
}

proc px {name port} {return [lindex $::at($name,$port) 0]}
proc py {name port} {return [lindex $::at($name,$port) 1]}

# contact of a finger device by its index from the left, drains even
proc contact {name index} {
    set first [px $name D0]
    set pitch [expr {[px $name S1] - $first}]
    return [expr {$first + $index * $pitch}]
}

# M1 from a terminal at (x, y0) to a track at y, with the via onto the track.
# It is narrower than the contact's metal, whose edges Magic writes off grid.
proc stub {x y0 y} {
    vwire m1 $x $y0 $y 0.2
    via 1 $x $y
}

# M3 riser between two M2 tracks
proc riser {x y1 y2} {
    via 2 $x $y1
    via 2 $x $y2
    vwire m3 $x $y1 $y2
}

# ROWS AND TRACKS
# NMOS rows hold their gates on the channel between them. Sources and drains
# reach the channel C2 above (row N2) or C0 below (row N1). The PMOS row sends
# its sources and drains down to C2 and its gates up to C3.
set n1 4.0
set n2 16.0
set p1 25.4
set c0 {2.2 2.8}
set c1 {10.8 11.4 12.0 12.6 13.2}
set c2 {20.7 21.3 21.9 22.5 23.1 23.7 24.3 24.9}
set c3 {30.2 30.8 31.4 32.0 32.6}
proc level {channel index} {return [lindex [set ::$channel] $index]}

# row line of a device whose contacts start at ybottom
proc line {ybottom w} {return [expr {$ybottom + ($w - 0.14) / 2.0}]}

# DEGENERATION RESISTORS
# Two halves of 17.5 um each in series, A B B A between dummies.
set cell [magic::gencell_makecell sg13g2::rppd w 0.5 l 17.5 nx 6 bar 0 guard 1]
load comparator
box 0 0 0 0
getcell $cell child 0 0 parent 4.0 10.2
set head_top 19.23
set head_bottom 1.17
foreach index {0 1 2 3 4 5} {
    set bar($index) [expr {4.0 - 2.45 + 0.98 * $index}]
}

# every head gets enough M2 for its area
foreach index {0 1 2 3 4 5} {
    foreach y [list $head_top $head_bottom] {
        rect m2 [expr {$bar($index) - 0.2}] [expr {$y - 0.25}] [expr {$bar($index) + 0.2}] [expr {$y + 0.25}]
    }
}

# series joints at the bottom, R1 below R2's
hwire m1 $head_bottom $bar(2) $bar(3) 0.26
vwire m2 $bar(1) $head_bottom 0.5
vwire m2 $bar(4) $head_bottom 0.5
hwire m2 0.5 $bar(1) $bar(4)

# TAIL joins the top of both second halves
hwire m1 $head_top $bar(3) $bar(4) 0.26

# dummies to the guard ring
foreach y [list $head_top $head_bottom] {
    hwire m1 $y 0.4 $bar(0) 0.26
    hwire m1 $y $bar(5) 7.6 0.26
}

# INPUT PAIR
# Fingers of 2u/1u, A B B A between dummies, gates down.
set y [line $n2 2]
foreach {name x} {PD0 10.0 PA0 12.4 PB0 14.8 PB1 17.2 PA1 19.6 PD1 22.0} {
    device $name sg13_lv_nmos $x $y w 2 l 1 nf 1 topc 0 botc 1
}

# dummies shorted: gate to source, source to drain over the top
foreach name {PD0 PD1} {
    set x [px $name G]
    rect m1 [expr {$x + 0.4}] [expr {[py $name G] - 0.08}] [expr {[px $name S] + 0.13}] $n2
    rect m1 [expr {[px $name D] - 0.13}] [expr {$y + 0.93}] [expr {[px $name S] + 0.13}] [expr {$y + 1.23}]
}

# SECOND ROW OF NMOS
device MR2 sg13_lv_nmos 23.6 [line $n2 1] w 1 l 0.13 nf 1 topc 0 botc 1
device MB1 sg13_lv_nmos 25.8 [line $n2 0.5] w 0.5 l 2 nf 1 topc 0 botc 1
device MB2 sg13_lv_nmos 29.0 [line $n2 0.5] w 0.5 l 2 nf 1 topc 0 botc 1
device M8 sg13_lv_nmos 32.6 [line $n2 4] w 4 l 1 nf 2 topc 0 botc 1 conn_gates 1
device M9 sg13_lv_nmos 36.6 [line $n2 4] w 4 l 1 nf 2 topc 0 botc 1 conn_gates 1
device MR7 sg13_lv_nmos 42.0 [line $n2 2] w 2 l 6 nf 1 topc 0 botc 1

# TAIL ROW
device M3 sg13_lv_nmos 14.0 [line $n1 3] w 3 l 2 nf 4 topc 1 botc 0 conn_gates 1
device MR4 sg13_lv_nmos 34.2 [line $n1 1] w 1 l 0.13 nf 1 topc 1 botc 0

# Raise sinks of 6 um length like their 5u/6u bias replica: MR3 3 um and
# MR7 2 um, so range 1 (both) takes the replica's current, range 2 two fifths.
device MR3 sg13_lv_nmos 42.12 [line $n1 1.5] w 1.5 l 6 nf 2 topc 1 botc 0 conn_gates 1

# PMOS ROW
# Each switch pair shares its DAC node: left finger to SRC1, right to SRC2.
set index 0
foreach x {4.4 6.3 8.2 10.1} {
    device SW$index sg13_lv_pmos $x [line $p1 1] w 1 l 0.3 nf 2 topc 1 botc 0 conn_gates 0
    incr index
}
device MH2 sg13_lv_pmos 12.8 [line $p1 0.5] w 0.5 l 0.13 nf 1 topc 1 botc 0
device MH5 sg13_lv_pmos 14.2 [line $p1 0.5] w 0.5 l 0.13 nf 1 topc 1 botc 0
device MH1 sg13_lv_pmos 16.6 [line $p1 1.5] w 1.5 l 2 nf 1 topc 1 botc 0
device M4 sg13_lv_pmos 20.5 [line $p1 4] w 4 l 0.5 nf 2 topc 1 botc 0 conn_gates 1
device M5 sg13_lv_pmos 23.6 [line $p1 4] w 4 l 0.5 nf 2 topc 1 botc 0 conn_gates 1
device M7 sg13_lv_pmos 32.1 [line $p1 4] w 4 l 0.5 nf 2 topc 1 botc 0 conn_gates 1
device M6 sg13_lv_pmos 36.1 [line $p1 4] w 4 l 0.5 nf 2 topc 1 botc 0 conn_gates 1
rect nwell 3.0 25.0 37.5 33.0

# TAPS
set tap_x 49.5
box 8.0 0.22 $tap_x 0.38
sg13g2::subconn_draw
rect m1 7.18 0.22 8.1 0.54
box [expr {$tap_x - 0.08}] 0.22 [expr {$tap_x + 0.08}] 20.8
sg13g2::subconn_draw

# DAC ARRAY
# Five rows of three units between dummies. Groups by row, left to right:
# 8 4 8, 8 2 8, 4 1 4, 8 2 8, 8 4 8, so every group has its centroid at the
# centre unit. Sources and dummies sit on the VDD rail under each row, the
# drains on two M2 tracks over it.
set ring {0.6 33.3 50.2 44.6}
set columns {8.4 17.6 26.8 36.0 45.2}
set trunk(0) 1.4
set trunk(1) 2.0
set trunk(2) 2.6
set trunk(3) 3.2
set vbdac_x 40.6
set outer {3 3 2 3 3}
set centre {2 1 0 1 2}
for {set row 0} {$row < 5} {incr row} {
    set y [expr {34.9 + 2.1 * $row}]
    set yrow($row) $y
    for {set column 0} {$column < 5} {incr column} {
        set x [lindex $columns $column]
        device U$row.$column sg13_lv_pmos $x $y w 1 l 8 nf 1 topc 1 botc 0
    }
    hwire m1 [expr {$y - 0.9}] 0.52 50.28
    foreach column {0 1 2 3 4} {
        set x [expr {[lindex $columns $column] + 4.19}]
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.9}] [expr {$x + 0.13}] [expr {$y - 0.43}]
    }
    foreach column {0 4} {
        set x [lindex $columns $column]
        rect m1 [expr {$x - 4.32}] [expr {$y - 0.9}] [expr {$x - 4.06}] [expr {$y - 0.43}]
        rect m1 [expr {$x + 3.9}] [expr {$y + 0.43}] [expr {$x + 4.32}] [expr {$y + 0.8}]
    }

    # gates
    rect m1 [expr {[lindex $columns 1] - 3.98}] [expr {$y + 0.64}] [expr {$vbdac_x + 0.155}] [expr {$y + 0.8}]
    via 1 $vbdac_x [expr {$y + 0.72}]

    # drains
    set low [expr {$y - 0.27}]
    set high [expr {$y + 0.25}]
    set net [lindex $outer $row]
    hwire m2 $low $trunk($net) [expr {[lindex $columns 3] - 4.19}]
    via 2 $trunk($net) $low
    foreach column {1 3} {
        via 1 [expr {[lindex $columns $column] - 4.19}] $low
    }
    set net [lindex $centre $row]
    hwire m2 $high $trunk($net) [expr {[lindex $columns 2] - 4.19}]
    via 2 $trunk($net) $high
    via 1 [expr {[lindex $columns 2] - 4.19}] $high
}
box {*}$ring
sg13g2::nwell_draw

# CHANNEL C0: TAIL AND THE RAISE SINKS
foreach index {0 2 4} {
    stub [contact M3 $index] $n1 [level c0 0]
}
foreach index {1 3} {
    vwire m1 [contact M3 $index] 0.3 $n1 0.26
}
stub [px MR4 D] $n1 [level c0 1]
stub [px MR4 S] $n1 [level c0 0]
stub [contact MR3 0] $n1 [level c0 0]
stub [contact MR3 2] $n1 [level c0 0]
vwire m1 [contact MR3 1] 0.3 $n1 0.26
set tail_x 8.6
set rsink_x 35.1
hwire m2 [level c0 0] $tail_x [contact M3 4]
hwire m2 [level c0 0] [px MR4 S] [contact MR3 2]
hwire m2 [level c0 1] [px MR4 D] $rsink_x

riser $tail_x [level c0 0] [level c2 5]
riser $rsink_x [level c0 1] [level c2 5]

# CHANNEL C1: GATES OF THE NMOS ROWS
foreach {name track} {M3 0 MR4 2 MR3 0} {
    stub [px $name G] [py $name G] [level c1 $track]
}
foreach {name track} {PA0 2 PA1 2 PB0 3 PB1 3 MR2 1 MB1 0 MB2 0 M8 3 M9 3 MR7 0} {
    stub [px $name G] [py $name G] [level c1 $track]
}
hwire m2 [level c1 0] [px M3 G] [px MB2 G]
hwire m2 [level c1 0] [px MR3 G] [px MR7 G]
hwire m2 [level c1 2] [px PA0 G] [px PA1 G]
hwire m2 [level c1 3] [px PB0 G] [px PB1 G]

# lone gate landings get enough M2 for its area
foreach {name track} {MR2 1 MR4 2} {
    hwire m2 [level c1 $track] [expr {[px $name G] - 0.3}] [expr {[px $name G] + 0.3}] 0.3
}
set n3_x 34.5
hwire m2 [level c1 3] [px M8 G] [px M9 G]
riser $n3_x [level c1 3] [level c2 1]

# CHANNEL C2: SOURCES AND DRAINS
set pair_top [expr {$n2 + 1.86}]
set wide_top [expr {$n2 + 3.86}]
foreach name {PD0 PD1} {
    stub [px $name D] [expr {[py $name D] + 1.1}] [level c2 0]
}
foreach name {PA0 PA1} {
    stub [px $name D] $pair_top [level c2 3]
    stub [px $name S] $pair_top [level c2 1]
}
foreach name {PB0 PB1} {
    stub [px $name D] $pair_top [level c2 4]
    stub [px $name S] $pair_top [level c2 2]
}
set short_top [expr {$n2 + 0.86}]
set bleed_top [expr {$n2 + 0.36}]
stub [px MR2 D] $short_top [level c2 2]
stub [px MR2 S] $short_top [level c2 5]
stub [px MB1 D] $bleed_top [level c2 3]
stub [px MB1 S] $bleed_top [level c2 0]
stub [px MB2 D] $bleed_top [level c2 4]
stub [px MB2 S] $bleed_top [level c2 0]
stub [px MR7 D] $pair_top [level c2 5]
stub [px MR7 S] $pair_top [level c2 0]
foreach {name drain} {M8 1 M9 2} {
    stub [contact $name 0] $wide_top [level c2 $drain]
    stub [contact $name 1] $wide_top [level c2 0]
    stub [contact $name 2] $wide_top [level c2 $drain]
}

set dac_level {3 4 6 7}
for {set index 0} {$index < 4} {incr index} {
    stub [contact SW$index 0] $p1 [level c2 1]
    stub [contact SW$index 1] $p1 [level c2 [lindex $dac_level $index]]
    stub [contact SW$index 2] $p1 [level c2 2]
}
foreach {name drain source} {MH2 2 6 MH5 5 6 MH1 6 7} {
    stub [px $name D] $p1 [level c2 $drain]
    stub [px $name S] $p1 [level c2 $source]
}
foreach {name drain} {M4 3 M5 4 M7 1 M6 2} {
    stub [contact $name 0] $p1 [level c2 $drain]
    stub [contact $name 2] $p1 [level c2 $drain]
    stub [contact $name 1] $p1 [level c2 7]
}

# resistor heads rise on M3
foreach {index track} {1 1 2 2 3 5} {
    riser $bar($index) $head_top [level c2 $track]
}

set vdd_x 37.6
hwire m2 [level c2 0] [px PD0 D] $tap_x
via 1 $tap_x [level c2 0]
hwire m2 [level c2 1] $bar(1) [px PA1 S]
hwire m2 [level c2 1] [contact M8 0] $n3_x
hwire m2 [level c2 2] $bar(2) [px MR2 D]
hwire m2 [level c2 2] [contact M9 0] [contact M9 2]
hwire m2 [level c2 3] $trunk(0) [contact SW0 1]
hwire m2 [level c2 3] [px PA0 D] [px MB1 D]
hwire m2 [level c2 4] $trunk(1) [contact SW1 1]
hwire m2 [level c2 4] [px PB0 D] [px MB2 D]
hwire m2 [level c2 5] $bar(3) [px MH5 D]
hwire m2 [level c2 5] [px MR2 S] [px MR7 D]
hwire m2 [level c2 6] $trunk(2) [contact SW2 1]
hwire m2 [level c2 6] [px MH2 S] [px MH1 D]
hwire m2 [level c2 7] $trunk(3) [contact SW3 1]
hwire m2 [level c2 7] [px MH1 S] $vdd_x

# DAC trunks from C2 up to their last row
foreach {index top} [list 0 [expr {$yrow(2) + 0.25}] 1 [expr {$yrow(3) + 0.25}] \
        2 [expr {$yrow(4) + 0.25}] 3 [expr {$yrow(4) - 0.27}]] {
    via 2 $trunk($index) [level c2 [lindex $dac_level $index]]
    vwire m3 $trunk($index) [level c2 [lindex $dac_level $index]] $top
}

# VDD from C2 to the well ring
riser $vdd_x [level c2 7] 33.3
via 1 $vdd_x 33.3
vwire m2 $vdd_x 33.25 33.45 0.3

# CHANNEL C3: PMOS GATES
for {set index 0} {$index < 4} {incr index} {
    foreach {port track} {G0 0 G1 1} {
        stub [px SW$index $port] [py SW$index $port] [level c3 $track]
        hwire m2 [level c3 $track] [expr {[px SW$index $port] - 0.3}] [expr {[px SW$index $port] + 0.3}] 0.3
    }
}
stub [px MH2 G] [py MH2 G] [level c3 1]
hwire m2 [level c3 1] [expr {[px MH2 G] - 0.3}] [expr {[px MH2 G] + 0.3}] 0.3
foreach {name track} {MH5 4 MH1 4 M4 2 M6 2 M5 3 M7 3} {
    stub [px $name G] [py $name G] [level c3 $track]
}
hwire m2 [level c3 2] [px M4 G] [px M6 G]
hwire m2 [level c3 3] [px M5 G] [px M7 G]
hwire m2 [level c3 4] [px MH5 G] $vbdac_x
vwire m2 $vbdac_x [level c3 4] [expr {$yrow(4) + 0.72}]
riser 22.1 [level c3 2] [level c2 3]
riser 25.0 [level c3 3] [level c2 4]

# RAISE ONSET FILTER
# A 5u/4u PMOS, gate on SRC2 and channel on VDD, gives about 240 fF. A MIM of
# that value carries the kit's 55 mohm in series, and ngspice then stopped
# with a time step too small in the start-up and hold benches.
device MC sg13_lv_pmos 44.0 [line $p1 5] w 5 l 4 nf 1 topc 1 botc 0
rect nwell 37.5 25.0 48.5 33.0
stub [px MC D] $p1 [level c2 7]
stub [px MC S] $p1 [level c2 7]
hwire m2 [level c2 7] $vdd_x [px MC S]

# SRC2 rises at x 20 and runs on M4 to the gate.
set src2_x 20.0
set gate_x [px MC G]
set gate_y [py MC G]
via 1 $gate_x $gate_y
rect m2 [expr {$gate_x - 0.2}] [expr {$gate_y - 0.2}] [expr {$gate_x + 0.2}] [expr {$gate_y + 0.2}]
foreach {x y} [list $src2_x [level c2 2] $gate_x $gate_y] {
    via 2 $x $y
    via 3 $x $y
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
hwire m4 [level c2 2] $src2_x $gate_x 0.3
vwire m4 $gate_x [level c2 2] $gate_y 0.3

# PORTS
pin INP m2 [px PA0 G] [level c1 2]
pin INN m2 [px PB0 G] [level c1 3]
for {set index 0} {$index < 4} {incr index} {
    pin TRIM$index m2 [px SW$index G1] [level c3 1]
}
for {set index 0} {$index < 4} {incr index} {
    pin TRIMB$index m2 [px SW$index G0] [level c3 0]
}
pin HOLDB m2 [px MH2 G] [level c3 1]
pin RAISE m2 [px MR2 G] [level c1 1]
pin RANGEB m2 [px MR4 G] [level c1 2]
pin X m2 [contact M9 0] [level c2 2]
pin VBCMP m2 [px M3 G] [level c1 0]
pin VBDAC m2 [px MH5 G] [level c3 4]
pin VBRAISE m2 [px MR3 G] [level c1 0]
pin VDD m3 $vdd_x 30.0
pin VSS m2 43.0 [level c2 0]

select top cell
gds write build/layout/comparator.gds
quit -noprompt
