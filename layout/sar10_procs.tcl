# Every MOS is a one-finger device from the kit's generator with its gate contact on
# one side. Terminal a is the strip under the gate via and always leaves away from
# the gate, b may leave either way. Metal2 runs vertical, Metal3 horizontal and
# Metal4 vertical again, in microns throughout.

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# VIAS
# A painted via square of 0.2 gives one 0.19 cut. The pads carry the 0.05 end
# enclosure along the direction in which the metal runs.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect metal3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    rect metal4 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via4 {x y} {
    rect metal4 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect metal5 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# WIRES
# A stub is Metal2 from a pad at (x, y1) to a Metal3 track at y2, with its via2.
proc stub {x y1 y2} {
    if {$y2 > $y1} {
        rect metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] [expr {$y2 + 0.145}]
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {$y2 - 0.145}] [expr {$x + 0.1}] $y1
    }
    via2 $x $y2
}

proc track {y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect metal3 [expr {$x1 - 0.145}] [expr {$y - $half}] [expr {$x2 + 0.145}] [expr {$y + $half}]
}

proc spine {x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect metal4 [expr {$x - $half}] [expr {min($y1, $y2) - 0.145}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.145}]
}

proc jumper {x y1 y2} {
    rect metal2 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.145}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.145}]
}

# DEVICES
# Place one generator MOS. edge is the y of the Activ edge on the gate side, side is
# +1 for a gate contact above the channel and -1 below it, hand is +1 for terminal a
# on the left. Returns the via positions of a, gate and b and the far edges.
proc mos {name type w l x edge side hand} {
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf 1 guard 0 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0]
    load $::topcell
    set far [expr {$edge - $side * $w}]
    set centre [expr {($edge + $far) / 2.0}]
    # the generator draws the channel 0.095 below the cell origin, offset by its
    # one-sided gate contact
    box values 0 0 0 0
    if {$side > 0} {
        getcell $cell child 0 0 parent $x [expr {$centre + 0.095}]
    } else {
        getcell $cell v child 0 0 parent $x [expr {$centre - 0.095}]
    }
    identify $name

    set offset [expr {$l / 2.0 + 0.19}]
    set xa [expr {$x - $hand * $offset}]
    set xb [expr {$x + $hand * $offset}]

    # gate tab over strip a
    set tab1 [expr {$edge + $side * 0.14}]
    set tab2 [expr {$edge + $side * 0.43}]
    rect metal1 [expr {min($xa - $hand * 0.13, $x)}] [expr {min($tab1, $tab2)}] \
        [expr {max($xa - $hand * 0.13, $x)}] [expr {max($tab1, $tab2)}]
    set yg [expr {$edge + $side * 0.285}]
    via1 $xa $yg

    set ya [expr {$far + $side * 0.215}]
    via1 $xa $ya
    return [dict create xa $xa ya $ya xg $xa yg $yg xb $xb \
        edge $edge far $far side $side]
}

# Via on strip b, near the gate side (toward 1) or the far side (toward -1).
proc bvia {device toward} {
    set side [dict get $device side]
    if {$toward > 0} {
        set y [expr {[dict get $device edge] - $side * 0.215}]
    } else {
        set y [expr {[dict get $device far] + $side * 0.215}]
    }
    via1 [dict get $device xb] $y
    return $y
}

# Substrate or well tie with its Metal1 pad and via1, centred at (x, y).
proc tie {kind x y {length 1.0}} {
    if {$kind eq "ptap"} {
        set diff psd
        set cont psc
    } else {
        set diff nsd
        set cont nsc
    }
    set half [expr {$length / 2.0}]
    rect $diff [expr {$x - 0.3}] [expr {$y - $half - 0.07}] [expr {$x + 0.3}] [expr {$y + $half + 0.07}]
    rect $cont [expr {$x - 0.08}] [expr {$y - $half + 0.05}] [expr {$x + 0.08}] [expr {$y + $half - 0.05}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - $half}] [expr {$x + 0.13}] [expr {$y + $half}]
    via1 $x $y
}

# LABELS
# Port label on a metal rectangle of the top cell.
proc pin {name layer x1 y1 x2 y2 index} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# CHECK AND WRITE
# The build reads the total line and fails on anything but zero, or on no total.
proc write_checked {out topcell} {
    global env
    select top cell
    drc on
    drc catchup
    set total 0
    foreach {why boxes} [drc listall why] {
        puts "magic drc: [llength $boxes] x $why"
        if {[info exists env(LAYOUT_DEBUG)]} { puts $boxes }
        incr total [llength $boxes]
    }
    puts "magic drc total: $total"
    file mkdir $out
    gds write $out/$topcell.gds
    puts "wrote $out/$topcell.gds"
}
