drc off
crashbackups stop
snap internal
units microns
set top comparator
cellname create $top
load $top
source [file join [file dirname [info script]] draw.tcl]

# width and length in um of a device in the schematic's netlist
if {![info exists netlist]} {
    set netlist build/netlist/comparator.spice
}
proc size {name} {
    set file [open $::netlist]
    set text [read $file]
    close $file
    if {![regexp -line "^X$name .* w=(\\S+?)u l=(\\S+?)u " $text -> w l]} {
        error "no $name in $::netlist"
    }
    return [list $w $l]
}
proc netlist_w {name} {return [lindex [size $name] 0]}
proc netlist_l {name} {return [lindex [size $name] 1]}

# ROWS AND TRACKS
# NMOS below y 12.3, PMOS in one well above. Tracks are M2 unless noted.
set pair_y 8.9
set switch_y 13.3
set tap_y 14.75
set dac_y 16.1
set track(TAIL) 6.4
set track(SRC1) 6.9
set track(SRC2) 7.4
set track(D1) 10.55             ;# M3
set track(D2) 11.0              ;# M3
set track(INP) 11.5
set track(INN) 12.0
set track(S1) [expr {$switch_y + 0.25}]  ;# M3
set track(S2) [expr {$switch_y - 0.25}]  ;# M3
set bus(0) 14.65                ;# M3
set bus(1) 15.1
set bus(2) 15.55
set bus(3) 16.0

# DEGENERATION RESISTORS
# Bars of 8.75 um, four in series for each side: D A B B A A B B A D. The
# source ends and TAIL are at the top, the joints alternate ends.
set res_x 5.5
set res_y 5.5
set cell [magic::gencell_makecell sg13g2::rppd w 0.5 l 8.75 nx 10 bar 0 guard 0 vias 0]
units microns
load $top
box 0 0 0 0
getcell $cell child 0 0 parent $res_x $res_y
set head_top [expr {$res_y + 4.655}]
set head_bottom [expr {$res_y - 4.655}]
for {set index 0} {$index < 10} {incr index} {
    set bar($index) [expr {$res_x - 4.41 + 0.98 * $index}]
}
foreach {a b} {4 5 7 8} {
    hwire m1 $head_top $bar($a) $bar($b) 0.26
}
foreach {a b} {2 3 6 7} {
    hwire m1 $head_bottom $bar($a) $bar($b) 0.26
}
foreach {y a b} [list $head_top 3 6 $head_bottom 1 4 $head_bottom 5 8] {
    foreach index [list $a $b] {
        via 1 $bar($index) $y
        pad m1 $bar($index) $y
    }
    hwire m2 $y $bar($a) $bar($b)
}

# source ends down to the pair and up to the switches, TAIL down to its track
foreach {index net switch} {1 SRC1 S1 2 SRC2 S2} {
    stack $bar($index) $head_top 1 3
    pad m1 $bar($index) $head_top
    vwire m2 $bar($index) $head_top $track($net)
    vwire m3 $bar($index) $head_top $track($switch)
}
stack $bar(8) $head_top 1 3
pad m1 $bar(8) $head_top
vwire m3 $bar(8) $head_top $track(TAIL)
via 2 $bar(8) $track(TAIL)

# dummies to the substrate taps
foreach index {0 9} {
    vwire m1 $bar($index) $head_bottom $head_top 0.26
    vwire m1 $bar($index) 0.3 $head_bottom 0.26
}
foreach y [list $head_top $head_bottom] {
    hwire m1 $y 0.18 $bar(0) 0.26
}

# INPUT PAIR
# Fingers A B B A between dummies, gates up. Drains rise on M2 to their M3
# tracks, sources drop on M1.
lassign [size M1] w l
set x 11.4
foreach name {PD0 PA0 PB0 PB1 PA1 PD1} {
    mos $name sg13_lv_nmos $x $pair_y w [expr {$w / 2.0}] l $l nf 1 topc 1 botc 0
    set x [expr {[px $name S] + 0.52}]
}
foreach {name drain source gate} {PA0 D1 SRC1 INP PA1 D1 SRC1 INP PB0 D2 SRC2 INN PB1 D2 SRC2 INN} {
    set x [px $name D]
    via 1 $x $pair_y
    vwire m2 $x $pair_y $track($drain)
    via 2 $x $track($drain)
    stub [px $name S] $pair_y $track($source)
    stub [px $name G] [py $name G] $track($gate)
}
foreach net {INP INN} {
    hwire m2 $track($net) [px PA0 G] [px PA1 G]
}
hwire m2 $track(SRC1) $bar(1) [px PA1 S]

# dummies: drain, gate and source joined over the top
foreach name {PD0 PD1} {
    set y [py $name G]
    foreach port {D S} {
        vwire m1 [px $name $port] $pair_y $y 0.26
    }
    hwire m1 $y [px $name D] [px $name S] 0.26
}
set pair_tap [expr {[px PD1 S] + 0.5}]
foreach x [list 10.75 $pair_tap] {
    ptap $x [expr {$pair_y - 0.9}] [expr {$x + 0.16}] [expr {$pair_y + 0.9}]
}
hwire m1 $pair_y 10.85 [px PD0 D]
hwire m1 $pair_y [px PD1 S] [expr {$pair_tap + 0.08}]

# the east tap down to the rail on M3, for M9's source
set x [expr {$pair_tap + 0.08}]
stack $x $pair_y 1 3
vwire m3 $x $pair_y 0.3
stack $x 0.3 1 3

# TAIL
lassign [size M3] w l
mos M3 sg13_lv_nmos 10.9 3.9 w [expr {$w / 4.0}] l $l nf 4 topc 0 botc 1 conn_gates 1
foreach index {0 2 4} {
    stub [contact M3 $index] 3.9 $track(TAIL)
}
foreach index {1 3} {
    set x [contact M3 $index]
    via 1 $x 3.9
    vwire m2 $x 3.9 0.3
    via 1 $x 0.3
}
hwire m2 $track(TAIL) $bar(8) [contact M3 4]

# TRIP RAISE
# Sinks of 6 um length like their 5u/6u bias replica: MR3 3 um and MR7 2 um,
# so range 1 (both) takes the replica's current and range 2 two fifths. Their
# gate contacts coincide, so the two long gate landings are one.
mos MR3 sg13_lv_nmos 21.0 2.3 w [netlist_w MR3] l [netlist_l MR3] nf 1 topc 1 botc 0
mos_gate MR7 sg13_lv_nmos 21.0 [py MR3 G] w [netlist_w MR7] l [netlist_l MR7] nf 1 topc 0 botc 1
vwire m1 [px MR3 D] 0.3 [py MR3 D]
foreach name {MR3 MR7} {
    via 1 [px $name D] [py $name D]
}
vwire m2 [px MR3 D] [py MR3 D] [py MR7 D]

# MR4 beside MR3 on RSRANGE, MR2 beside MR7 on RSINK
set x [expr {[px MR3 S] + 0.52}]
mos MR4 sg13_lv_nmos $x [py MR3 S] w [netlist_w MR4] l [netlist_l MR4] nf 1 topc 1 botc 0
mos MR2 sg13_lv_nmos $x [py MR7 S] w [netlist_w MR2] l [netlist_l MR2] nf 1 topc 0 botc 1
gatepad MR4 G 1
gatepad MR2 G -1
hwire m1 [py MR3 S] [px MR3 S] [px MR4 D] 0.26
hwire m1 [py MR7 S] [px MR7 S] [px MR2 D] 0.26
set y [py MR2 D]
via 1 [px MR4 S] [py MR4 S]
vwire m2 [px MR4 S] [py MR4 S] $y
hwire m2 $y [px MR2 D] [px MR4 S]
via 1 [px MR2 D] $y
hwire m2 $track(SRC2) $bar(2) [px MR2 S]
stub [px MR2 S] [py MR2 S] $track(SRC2)

# TRIM DAC
# Rows 1 to 8 hold two 1u/8u units each on one source contact, the bits
# placed by point symmetry about the array's centre. Rows 0 and 9 are
# dummies, and so is the LSB's partner in row 8. The poly of each column is
# one strip over the rows of one gate net, contacted under row 1. Every dummy
# takes its gate from VDD, because netgen drops a dummy only when all its
# terminals meet.
lassign [size MU1] w l
set dac_x 9.6
# west and east unit, gate contact, poly joined to the next row (west, east),
# pitch to the next row
set dac_rows {
    {VDD VDD bottom 0 0 1.78}
    {0 3 bottom 1 1 1.24}
    {3 2 none 1 1 1.24}
    {3 2 none 1 1 1.24}
    {1 3 none 1 1 1.24}
    {3 1 none 1 1 1.24}
    {2 3 none 1 1 1.24}
    {2 3 none 1 0 1.56}
    {3 VDD none 0 1 1.56}
    {VDD VDD top 0 0 0}
}
array set dac_trunk {L3 -7.75 L2 -7.3 L1 -6.85 L0 -6.4 R3 7.75 R2 7.3 R1 6.85}
set row 0
set y $dac_y
foreach spec $dac_rows {
    lassign $spec left right contact merge_left merge_right pitch
    set row_y($row) $y
    mos U$row sg13_lv_pmos [expr {$dac_x - 8.38}] $y w $w l $l nf 2 conn_gates 1 \
        topc [expr {$contact == "top"}] botc [expr {$contact == "bottom"}]
    set next [expr {$y + $pitch}]
    foreach merge [list $merge_left $merge_right] x1 {-8.0 0.4} {
        if {$merge} {
            rect poly [expr {$dac_x + $x1}] [expr {$y + 0.3}] [expr {$dac_x + $x1 + 7.6}] [expr {$next - 0.3}]
        }
    }
    foreach side {L R} net [list $left $right] {
        set x [expr {$dac_x + ($side == "L" ? -8.38 : 8.38)}]
        if {$net == "VDD"} {
            hwire m1 $y $x $dac_x
        } else {
            set trunk_x [expr {$dac_x + $dac_trunk($side$net)}]
            hwire m1 $y $x $trunk_x
            via 1 $trunk_x $y
            lappend trunk_rows($side$net) $y
        }
    }
    via 1 $dac_x $y
    set y $next
    incr row
}
set dac_top $row_y(9)
vwire m2 $dac_x $row_y(0) $dac_top

# dummy rows take their gates from their own sources
foreach {row dir} {0 -1 9 1} {
    vwire m1 $dac_x $row_y($row) [expr {$row_y($row) + 0.72 * $dir}]
}
rect m1 [expr {$dac_x - 0.3}] $tap_y [expr {$dac_x + 0.3}] [expr {$row_y(0) - 0.72}]
ntap 1.2 [expr {$tap_y - 0.08}] 28.5 [expr {$tap_y + 0.08}]

# each trunk down to its bit's bus
foreach name [array names dac_trunk] {
    set x [expr {$dac_x + $dac_trunk($name)}]
    set net [string index $name 1]
    vwire m2 $x $bus($net) [tcl::mathfunc::max {*}$trunk_rows($name)]
    via 2 $x $bus($net)
}

# SWITCHES
# Each pair shares its DAC node: left finger to SRC1, right to SRC2.
lassign [size MS1] w l
foreach bit {0 1 2 3} {
    mos MS$bit sg13_lv_pmos [expr {4.2 + 2.6 * $bit}] $switch_y w $w l $l nf 2 topc 0 botc 1 conn_gates 0
    set middle [contact MS$bit 1]
    vwire m2 $middle $switch_y $bus($bit)
    via 1 $middle $switch_y
    via 2 $middle $bus($bit)
    set west [expr {$dac_x + $dac_trunk(L$bit)}]
    set east [expr {$bit == 0 ? $middle : $dac_x + $dac_trunk(R$bit)}]
    hwire m3 $bus($bit) [expr {min($west, $middle)}] [expr {max($east, $middle)}]
    foreach port {G0 G1} {
        gatepad MS$bit $port -1
    }
    stack [contact MS$bit 0] $track(S1) 1 3
    stack [contact MS$bit 2] $track(S2) 1 3
}
hwire m3 $track(S1) $bar(1) [contact MS3 0]

# HOLD SHIFT
# MH2 and MH5 share HSRC on the row line, and MH1 reaches it under MH5.
mos MH2 sg13_lv_pmos 14.6 $switch_y w [netlist_w MH2] l [netlist_l MH2] nf 1 topc 1 botc 0
mos MH5 sg13_lv_pmos 15.65 $switch_y w [netlist_w MH5] l [netlist_l MH5] nf 1 topc 1 botc 0
mos MH1 sg13_lv_pmos 16.75 $switch_y w [netlist_w MH1] l [netlist_l MH1] nf 1 topc 1 botc 0
stack [px MH2 D] $track(S2) 1 3
hwire m3 $track(S2) $bar(2) [px MH2 D]
gatepad MH2 G 1
gatepad MH5 G 1
hwire m1 $switch_y [px MH2 S] [px MH5 D]
set low [expr {$switch_y - 0.75}]
vwire m1 [px MH5 D] $switch_y $low
vwire m1 [px MH1 D] $switch_y $low
hwire m1 $low [px MH5 D] [px MH1 D]
via 1 [px MH1 S] $switch_y
vwire m2 [px MH1 S] $switch_y $tap_y
via 1 [px MH1 S] $tap_y

# VBDAC from under row 1 down on M3 to both gates
set vbdac_x 18.1
set vbdac_y [expr {$row_y(1) - 0.72}]
hwire m1 $vbdac_y [expr {$dac_x + 4.0}] $vbdac_x
stack $vbdac_x $vbdac_y 1 3
set join_y [py MH1 G]
vwire m3 $vbdac_x $vbdac_y $join_y
via 2 $vbdac_x $join_y
via 1 [px MH1 G] $join_y
set y [expr {[py MH5 G] + 0.08}]
via 1 [px MH5 G] $y
vwire m2 [px MH5 G] $y $join_y
hwire m2 $join_y [px MH5 G] $vbdac_x
rect m2 [expr {[px MH1 G] - 0.15}] [expr {$join_y - 0.15}] [expr {$vbdac_x + 0.15}] [expr {$join_y + 0.15}]

# TAIL leaves MH5 on M4
set x [px MH5 S]
via 1 $x $switch_y
rect m2 [expr {$x - 0.13}] [expr {$switch_y - 0.45}] [expr {$x + 0.13}] [expr {$switch_y + 0.15}]
via 2 $x $switch_y
pad m3 $x $switch_y
via 3 $x $switch_y
vwire m4 $x $switch_y $track(TAIL) 0.3
via 3 $x $track(TAIL)
pad m3 $x $track(TAIL)
via 2 $x $track(TAIL)

# FIRST-STAGE LOAD
# M5 (diode, D) and M4 (mirror, M) as two-finger quarters crossed over two
# rows. The lower row has its gates on top and the upper row below, so the
# four gate contacts coincide on one D2 strip. Each quarter is placed by its
# gate contact, so M4 and M5 may differ in width.
set finger(D) [expr {[netlist_w M5] / 4.0}]
set finger(M) [expr {[netlist_w M4] / 4.0}]
set load_l [netlist_l M4]
set load_x 18.6
set finger_max [expr {max($finger(D), $finger(M))}]
set load_gate [expr {$tap_y + 0.8 + $finger_max}]
set vdd_y [expr {$load_gate + 2 * $finger_max + 1.0}]
foreach {name side column row} {LD0 D 0 0 LM0 M 1 0 LM1 M 0 1 LD1 D 1 1} {
    set w $finger($side)
    set x [expr {$column == 0 ? $load_x : [contact LD0 2] + 0.54}]
    set contacts [expr {$row == 0 ? "topc 1 botc 0" : "topc 0 botc 1"}]
    mos_gate $name sg13_lv_pmos $x $load_gate w $w l $load_l nf 2 conn_gates 1 {*}$contacts
    set end [expr {[py $name D0] + ($row == 0 ? -1 : 1) * ($w / 2.0 - 0.3)}]
    foreach index {0 2} {
        vwire m1 [contact $name $index] $end [expr {$row == 0 ? $tap_y : $vdd_y}] 0.26
    }
    set load_drain($name) [list [contact $name 1] $end]
}
hwire m1 $load_gate [px LD0 G] [expr {[contact LD1 2] - 0.7}]
hwire m1 $vdd_y $load_x 28.58 0.26

# M5 is the diode
foreach name {LD0 LD1} {
    lassign $load_drain($name) x y
    vwire m1 $x $y $load_gate
}

# D1 and D2 rise from the pair at the west edge of the load: D2 to the gate
# strip, D1 to an M2 line over the upper row
set riser(D1) 21.2
set riser(D2) 19.5
set d1_y [expr {$load_gate + 1.2}]
hwire m3 $track(D1) [px PA0 D] [expr {max([px PA1 D], $riser(D1))}]
hwire m3 $track(D2) [px PB0 D] [expr {max([px PB1 D], $riser(D2))}]
vwire m3 $riser(D2) $track(D2) $load_gate
stack $riser(D2) $load_gate 1 3
vwire m3 $riser(D1) $track(D1) $d1_y
via 2 $riser(D1) $d1_y

# SECOND STAGE
# M6 in two fingers on X with its gate on D1, beside the load's lower row,
# and the park switch MPM on D1 above it.
set stage_x [expr {[contact LM0 2] + 0.54}]
set w [expr {[netlist_w M6] / 2.0}]
mos_gate M6 sg13_lv_pmos $stage_x $load_gate w $w l [netlist_l M6] nf 2 topc 1 botc 0 conn_gates 1
foreach index {0 2} {
    vwire m1 [contact M6 $index] [py M6 D0] $tap_y 0.26
}
set park_y [expr {$load_gate + 1.73}]
mos MPM sg13_lv_pmos $stage_x $park_y w [netlist_w MPM] l [netlist_l MPM] nf 1 topc 0 botc 1
gatepad MPM G -1
vwire m1 [px MPM S] [py MPM S] $vdd_y 0.26

# D1 joins the mirror quarters, M6's gate and MPM on M2
set x [contact LM0 1]
via 1 $x [py LM0 D0]
vwire m2 $x [py LM0 D0] $d1_y
via 1 [contact LM1 1] $d1_y
set x [expr {[px M6 G] + 0.1}]
via 1 $x $load_gate
vwire m2 $x $load_gate $d1_y
hwire m2 $d1_y [contact LM1 1] [expr {max($x, [px MPM D])}]
via 1 [px MPM D] $park_y
vwire m2 [px MPM D] $d1_y $park_y

# X from M6's drain to M9 on M4. M9 stands in the pair's row east of its
# tap, with its west contact on VSS.
set x [contact M6 1]
set y [expr {[py M6 D0] - 0.6}]
vwire m1 $x [py M6 D0] $y 0.26
stack $x $y 1 4
pad m3 $x $y
mos M9 sg13_lv_nmos [expr {$pair_tap + 0.7}] $pair_y w [netlist_w M9] l [netlist_l M9] nf 1 topc 1 botc 0
hwire m1 $pair_y $pair_tap [px M9 D]
hwire m4 $y [contact M6 1] [px M9 S] 0.3
vwire m4 [px M9 S] $y [py M9 S] 0.3
stack [px M9 S] [py M9 S] 1 4
pad m3 [px M9 S] [py M9 S]

# VBCMP from the tail's gate strip on M4
set vbcmp_x 22.0
set y [py M3 G]
stack 17.5 $y 1 4
pad m3 17.5 $y
hwire m4 $y 17.5 $vbcmp_x 0.3
vwire m4 $vbcmp_x $y [py M9 G] 0.3
hwire m4 [py M9 G] $vbcmp_x [px M9 G] 0.3
stack [px M9 G] [py M9 G] 1 4
pad m3 [px M9 G] [py M9 G]
pad m1 [px M9 G] [py M9 G] 0.15

# D1 CLAMP
# The diode stack MCA and MCB over the sink MCN sets CLAMP, and MCL holds
# D1 a gate-source voltage over it. MCN stands over M9, its west contact on
# VSS and its gate on VBCMP, and CLAMP rises from its east contact.
set clamp_y [expr {$vdd_y + 1.85}]
mos MCA sg13_lv_pmos $load_x $clamp_y w [expr {[netlist_w MCA] / 2.0}] l [netlist_l MCA] nf 2 topc 1 botc 0 conn_gates 1
mos MCB sg13_lv_pmos [expr {[contact MCA 2] + 0.54}] $clamp_y w [expr {[netlist_w MCB] / 2.0}] l [netlist_l MCB] \
    nf 2 topc 1 botc 0 conn_gates 1
mos MCL sg13_lv_pmos [expr {[contact MCB 2] + 0.54}] $clamp_y w [netlist_w MCL] l [netlist_l MCL] nf 1 topc 1 botc 0
foreach index {0 2} {
    vwire m1 [contact MCA $index] $clamp_y $vdd_y 0.26
}
foreach name {MCA MCB} {
    vwire m1 [contact $name 1] $clamp_y [py $name G] 0.26
}
hwire m1 [py MCB G] [px MCB G] [px MCL G]
vwire m1 [px MCL G] [py MCB G] [py MCL G]
set y [expr {$clamp_y - 0.5}]
foreach x [list [contact MCA 1] [contact MCB 0] [contact MCB 2]] {
    via 1 $x $y
}
hwire m2 $y [contact MCA 1] [contact MCB 2]

# D1 up to MCL's drain, its source down to the rail on M3
set x [px MCL D]
via 1 $x $clamp_y
vwire m2 $x $d1_y $clamp_y
hwire m2 $d1_y [px MPM D] $x
set x [px MCL S]
stack $x $clamp_y 1 3
vwire m3 $x $clamp_y 0.3
stack $x 0.3 1 3

lassign [size MCN] w l
mos MCN sg13_lv_nmos [px M9 D] [expr {$pair_y + 2.1}] w $w l $l nf 1 topc 1 botc 0
foreach y [list [py MCN D] [py M9 D]] {
    via 1 [px MCN D] $y
}
foreach port {D S} {
    set x [px MCN $port]
    rect m1 [expr {$x - 0.15}] [expr {[py MCN $port] - 0.3}] [expr {$x + 0.15}] [expr {[py MCN $port] + 0.12}]
}
vwire m2 [px MCN D] [py M9 D] [py MCN D]
set x [px MCN S]
set y [py MCL G]
stack $x $y 1 3
vwire m3 $x $y [py MCN S]
stack $x [py MCN S] 1 3

# MCN's gate on the VBCMP riser
vwire m4 $vbcmp_x [py M9 G] [py MCN G] 0.3
hwire m4 [py MCN G] $vbcmp_x [px MCN G] 0.3
stack [px MCN G] [py MCN G] 1 4
pad m3 [px MCN G] [py MCN G]
pad m1 [px MCN G] [py MCN G] 0.15

# MPC parks CLAMP beside MPM, on the CLAMP riser and PARKB
set x [px MCN S]
mos MPC sg13_lv_pmos $x $park_y w [netlist_w MPC] l [netlist_l MPC] nf 1 topc 0 botc 1
gatepad MPC G -1
rect m1 [expr {$x - 0.15}] [expr {$park_y - 0.1}] [expr {$x + 0.15}] [expr {$park_y + 0.55}]
stack $x [expr {$park_y + 0.35}] 1 3
rect m1 [expr {[px MPC S] - 0.15}] [expr {$park_y - 0.1}] [expr {[px MPC S] + 0.15}] $vdd_y
hwire m1 [expr {[py MPM G] - 0.19}] [px MPM G] [px MPC G] 0.16

# RAISE ONSET FILTER
# A 5u/4u PMOS in two fingers, gate on SRC2 and channel on VDD, gives about
# 240 fF. A MIM of that value carries the kit's 55 mohm in series, and
# ngspice then stopped with a time step too small in the start-up and hold
# benches.
mos MC sg13_lv_pmos 18.7 27.3 w [expr {[netlist_w MC] / 2.0}] l [netlist_l MC] nf 2 topc 0 botc 1 conn_gates 1

# SRC2 reaches the gate on M4 from MH2's drain
set x [px MH2 D]
via 3 $x $track(S2)
vwire m4 $x $track(S2) [py MC G] 0.3
hwire m4 [py MC G] $x [px MC G] 0.3
stack [px MC G] [py MC G] 1 4
pad m3 [px MC G] [py MC G]

# TAPS AND WELL
# The well's east tap joins the DAC's top dummy strip on M1, so VDD is one
# net in metal and not only through the well.
ptap 0.1 0.22 27.6 0.38
ptap 0.1 0.22 0.26 10.3
set strip_y [expr {$dac_top + 0.72}]
rect nwell 0.4 12.3 29.0 [expr {$strip_y + 0.6}]
ntap 28.5 13.0 28.66 [expr {$strip_y - 0.3}]
vwire m1 28.58 [expr {$strip_y - 0.3}] $strip_y 0.26
hwire m1 $strip_y [expr {$dac_x + 4.0}] 28.58
foreach index {0 1 2} {
    vwire m1 [contact MC $index] [py MC D0] $strip_y
}

# PORTS
pin INP m2 [px PA0 G] $track(INP)
pin INN m2 [px PB0 G] $track(INN)
foreach bit {0 1 2 3} {
    pin TRIMB$bit m1 [px MS$bit G0] [py MS$bit G0]
    pin TRIM$bit m1 [px MS$bit G1] [py MS$bit G1]
}
pin HOLDB m1 [px MH2 G] [py MH2 G]
pin RAISE m1 [px MR2 G] [py MR2 G]
pin RANGEB m1 [px MR4 G] [py MR4 G]
pin PARKB m1 [px MPM G] [py MPM G]
pin X m4 [px M9 S] [py M9 S]
pad m1 [px M3 G] [py M3 G] 0.15
pin VBCMP m1 [px M3 G] [py M3 G]
pin VBDAC m3 $vbdac_x 15.5
pad m1 [px MR3 G] [py MR3 G] 0.15
pin VBRAISE m1 [px MR3 G] [py MR3 G]
pin VDD m1 10.0 $tap_y
pin VSS m1 5.0 0.3

# the core bench probes the first stage's outputs
mark D1 m2 [contact LM1 1] $d1_y
mark D2 m1 [px LD0 G] $load_gate

select top cell
gds write build/layout/comparator.gds
quit -noprompt
