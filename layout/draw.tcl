# Drawing primitives for the hand-wired cores. Coordinates are in um on the
# 5 nm grid, and ::top names the cell being drawn.

proc grid {v} {expr {round($v * 200) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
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

proc pad {layer x y {h 0.2}} {
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# The kit's via procedures read the box in internal units.
proc via {n x y} {
    box [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    units internal
    sg13g2::via${n}_draw
    units microns
}

# Inner landings of a stack get the minimum metal area.
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y
        if {$n > $from} {
            pad m$n $x $y
        }
    }
}

# M1 from a contact at (x, y0) to a track at y, with the via onto the track
proc stub {x y0 y} {
    vwire m1 $x $y0 $y
    via 1 $x $y
}

# M1 of the minimum area on a gate contact, grown away from the channel
proc gatepad {name port dir} {
    set x [px $name $port]
    set y [py $name $port]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.08 * $dir}] [expr {$x + 0.13}] [expr {$y + 0.27 * $dir}]
}

proc ntap {x1 y1 x2 y2} {
    rect nsc $x1 $y1 $x2 $y2
    rect nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

proc ptap {x1 y1 x2 y2} {
    rect psc $x1 $y1 $x2 $y2
    rect psd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

# net name on metal, without a port
proc mark {name layer x y} {
    box [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}

proc pin {name layer x y} {
    mark $name $layer $x $y
    port make
}

# A kit cell is placed with the x of its port xport and the y of its port
# yport at (x, y), or with its origin there where it has no such port. Its
# port labels are kept as ::at(NAME,PORT) and its extent as ::extent(NAME).
proc device_at {name type xport yport x y args} {
    set cell [magic::gencell_makecell sg13g2::$type {*}$args]
    units microns
    load $cell
    set labels {}
    for {set p [port first]} {$p != -1} {set p [port $p next]} {
        set port [port $p name]
        findlabel $port
        lappend labels $port [lrange [box values] 0 1]
    }
    select top cell
    set extent [box values]
    set dx 0
    set dy 0
    foreach port $xport {
        if {[dict exists $labels $port]} {
            set dx [lindex [dict get $labels $port] 0]
        }
    }
    foreach port $yport {
        if {[dict exists $labels $port]} {
            set dy [lindex [dict get $labels $port] 1]
        }
    }
    set x0 [grid [expr {$x - $dx}]]
    set y0 [grid [expr {$y - $dy}]]
    load $::top
    box 0 0 0 0
    getcell $cell child 0 0 parent $x0 $y0
    dict for {port xy} $labels {
        set ::at($name,$port) [list [expr {$x0 + [lindex $xy 0]}] [expr {$y0 + [lindex $xy 1]}]]
    }
    set ::extent($name) [list [expr {$x0 + [lindex $extent 0]}] [expr {$y0 + [lindex $extent 1]}] \
        [expr {$x0 + [lindex $extent 2]}] [expr {$y0 + [lindex $extent 3]}]]
}

# first diffusion contact (D or D0) at (x, y)
proc device {name type x y args} {
    device_at $name $type {D D0} {D D0} $x $y {*}$args
}

proc mos {name type x y args} {
    device $name $type $x $y guard 0 viasrc 0 viadrn 0 viagate 0 {*}$args
}

# first diffusion contact on x, gate contact on y
proc mos_gate {name type x y args} {
    device_at $name $type {D D0} G $x $y guard 0 viasrc 0 viadrn 0 viagate 0 {*}$args
}

proc px {name port} {return [lindex $::at($name,$port) 0]}
proc py {name port} {return [lindex $::at($name,$port) 1]}

# x of a finger device's diffusion contact, counted from the left
proc contact {name index} {
    set first [px $name D0]
    set pitch [expr {[px $name S1] - $first}]
    return [expr {$first + $index * $pitch}]
}
