# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/sar10_comparator.tcl
# Writes build/gds/sar10_comparator.gds.

# DEVICE TABLE
# Each unit is a separate one-finger device, so that each draws its own mismatch.
# Sizes and counts come from the sizes table that the schematic generator reads too.
# Columns: table group, how many units are drawn (its units or dummies column, or a
# number for layout-only fillers), nets of terminal a (always away from the gate
# contact), gate and terminal b, and where b leaves: g toward the gate side, f toward
# the far side. The d groups are the dummies, gate off and both terminals on the
# common net of their row, as in the schematic. The second latch PMOS row and every
# latch NMOS row close with dummies that the schematic does not have, all terminals
# on the rail, which LVS drops.
set groups {
    clkp   clock_p units   {vdda clkc clkb}  g
    tail   tail    units   {vdda clkb tail}  f
    inp    pair    units   {tail inp dn}     g
    inn    pair    units   {tail inn dp}     g
    dpair  pair    dummies {tail vdda tail}  f
    latpn  latch_p units   {dn outp outn}    g
    latpp  latch_p units   {dp outn outp}    g
    dlatpn latch_p dummies {dn vdda dn}      f
    dlatpp latch_p dummies {dp vdda dp}      f
    dlatpv latch_p 2       {vdda vdda vdda}  f
    latnn  latch_n units   {vss outp outn}   g
    latnp  latch_n units   {vss outn outp}   g
    dlatn  latch_n 8       {vss vss vss}     f
    rstdn  reset   units   {vss clkb dn}     f
    rstdp  reset   units   {vss clkb dp}     f
    rston  reset   units   {vss clkb outn}   f
    rstop  reset   units   {vss clkb outp}   f
    clkn   clock_n units   {vss clkc clkb}   g
}

# FLOOR PLAN
# Rows and routing channels from top to bottom. A row gives its gate side (+1 up,
# -1 down), pitch, its hands (1: terminal a on the left in the left half and on
# the right in the right half, -1: the reverse, 0: on the left throughout) and its
# slots: a group, d:GROUP for a dummy, a tie, or - for none.
#
# Each half of a matched row is the mirror image of the other half with the sides
# exchanged, so that the mirror image of every dn wire is a dp wire and every outn
# wire an outp wire. The latch rows (ABBAABBA BAABBAAB) and the pair row
# (BAABABBAABBA ...) are common-centroid. The first latch PMOS row's ties sit one
# slot beyond the pair's outer units, clear of their drains on Metal2. The
# first latch PMOS row takes the opposite hands to the pair, which puts each latch
# source under the pair drain of its side on one Metal2 line. Rows that share a
# channel from both sides (the latch PMOS, and the latch NMOS in pairs) face each
# other with opposite hands and exchanged sides, so that each gate meets the drain
# of the same net across the channel and the pair of rows is common-centroid too.
#
# A channel lists its Metal3 tracks from top to bottom: - leaves a track free, A|B
# puts two nets that never overlap on one track, and A~B takes two tracks that swap
# halves at x = 0 (A above on the left, below on the right), so that the two nets
# of a differential pair see the same neighbours. A crosses over on Metal4 and B on
# Metal5, and each pair is swapped an even number of times, as often each way round.
# The middle three slots of rows that reach such a channel stay free for the
# crossover, apart from the pair row's dummies, whose gates stop on the vdda track
# above it. Clock tracks run over the whole width, with a vss track between them
# and the latch NMOS.
set floor {
    channel top        {clkc clkb}
    row clock 1 1.4 1  {ntap clkp clkp clkp - - tail tail tail tail tail tail tail - tail tail tail tail tail tail tail - - - - - ntap}
    channel tail_up    {vdda tail}
    channel tail_down  {vdda tail}
    row pair -1 1.4 1  {ntap d:dpair inn inp inp inn inp inn inn inp inp inn inn inp d:dpair d:dpair d:dpair inn inp inp inn inn inp inp inn inp inn inn inp d:dpair ntap}
    channel middle     {vdda - inp~inn - - dn~dp}
    row latchpa -1 1.4 -1 {ntap - - - d:dlatpp latpn latpp latpp latpn latpn latpp latpp latpn - - - latpp latpn latpn latpp latpp latpn latpn latpp d:dlatpn - - - ntap}
    channel out_up     {vdda outn~outp}
    row latchpb 1 1.4 1 {ntap - - d:dlatpv latpp latpn latpn latpp latpp latpn latpn latpp - - - latpn latpp latpp latpn latpn latpp latpp latpn d:dlatpv - - ntap}
    channel lower_d    {dp~dn - vdda}
    channel reset_up   {- outp~outn - dn|dp - vss}
    row reset -1 1.2 1 {clkn clkn clkn ptap - rstdn rston - - - rstop rstdp - ptap - - -}
    channel clocks     {clkb clkc - vss}
    row latchna -1 1.9 -1 {ptap d:dlatn latnn latnp latnp latnn - - - latnp latnn latnn latnp d:dlatn ptap}
    channel out_down   {outn~outp}
    row latchnb 1 1.9 1 {ptap d:dlatn latnp latnn latnn latnp - - - latnn latnp latnp latnn d:dlatn ptap}
    channel ground     {vss}
    row latchnc -1 1.9 -1 {ptap d:dlatn latnn latnp latnp latnn - - - latnp latnn latnn latnp d:dlatn ptap}
    channel out_down2  {outp~outn}
    row latchnd 1 1.9 1 {ptap d:dlatn latnp latnn latnn latnp - - - latnn latnp latnp latnn d:dlatn ptap}
    channel ground2    {vss}
}

# SPINES
# Metal4 joins of one net's tracks: x, then channel/track from top to bottom. The
# dn and dp spines, and outn and outp, are mirror images of each other, and stay
# clear of the crossovers at x = 0.
set spines {
    -19.4 {top/clkb clocks/clkb}
    -20.0 {top/clkc clocks/clkc}
    -16.6 {tail_up/vdda tail_down/vdda middle/vdda out_up/vdda lower_d/vdda}
    16.6  {tail_up/vdda tail_down/vdda middle/vdda out_up/vdda lower_d/vdda}
    0.0   {tail_up/tail tail_down/tail}
    -5.0  {middle/dn lower_d/dn reset_up/dn}
    5.0   {middle/dp lower_d/dp reset_up/dp}
    -3.0  {out_up/outn reset_up/outn out_down/outn out_down2/outn}
    3.0   {out_up/outp reset_up/outp out_down/outp out_down2/outp}
    -8.0  {reset_up/vss clocks/vss ground/vss ground2/vss}
    8.0   {reset_up/vss clocks/vss ground/vss ground2/vss}
}

# Tracks drawn over the whole width, the same on both sides of x = 0.
set centred {clocks/clkb clocks/clkc clocks/vss}

set here [file dirname [file normalize [info script]]]
source $here/sar10_procs.tcl
set topcell sar10_comparator
set out [file normalize $here/../build/gds]

drc off
cellname create $topcell
load $topcell

# SIZES TABLE
set table_path [file normalize $here/../xschem/sar10_comparator_sizes.txt]
set handle [open $table_path]
set number 0
while {[gets $handle line] >= 0} {
    incr number
    set text [string trim [lindex [split $line #] 0]]
    if {$text eq ""} {
        continue
    }
    if {[llength $text] != 6} {
        error "$table_path:$number: [llength $text] columns, expected 6"
    }
    lassign $text name device w l units dummies
    foreach value [list $w $l $units $dummies] {
        if {![string is double -strict $value] || $value < 0} {
            error "$table_path:$number: not a size or count: $value"
        }
    }
    dict set sizes $name [dict create device $device w $w l $l units $units dummies $dummies]
}
close $handle

foreach {name entry count nets leave} $groups {
    if {![dict exists $sizes $entry]} {
        error "group $name: no $entry in $table_path"
    }
    set spec [dict get $sizes $entry]
    set units [expr {[string is integer -strict $count] ? $count : [dict get $spec $count]}]
    dict set group $name [dict create type [dict get $spec device] w [dict get $spec w] \
        l [dict get $spec l] units $units nets $nets leave $leave]
}

# Every group must appear in the rows exactly as often as the table says.
set placed [dict create]
set items $floor
while {[llength $items] > 0} {
    set items [lassign $items kind name]
    if {$kind eq "channel"} {
        set items [lrange $items 1 end]
        continue
    }
    set items [lassign $items side pitch mirror slots]
    foreach slot $slots {
        set key [string map {d: ""} $slot]
        if {[dict exists $group $key]} {
            dict incr placed $key
        }
    }
}
dict for {name spec} $group {
    set count [expr {[dict exists $placed $name] ? [dict get $placed $name] : 0}]
    if {$count != [dict get $spec units]} {
        error "group $name: [dict get $spec units] units in the table, $count in the rows"
    }
}

# TRACK POSITIONS
# Gate-side tracks start 0.93 from the Activ edge, far-side tracks 0.6 from the
# widest device, and one channel's tracks stay 0.6 clear of the next channel's.
set track_pitch 0.41
set swap_gap 2                   ;# pitches between the two tracks of a swapped pair
set last 0.0
set previous ""
set track_y [dict create]
set swaps [dict create]
set floor_items $floor
while {[llength $floor_items] > 0} {
    set floor_items [lassign $floor_items kind name]
    if {$kind eq "channel"} {
        set floor_items [lassign $floor_items labels]
        if {$previous eq ""} {
            set y 0.0
        } elseif {[dict exists $row_info $previous]} {
            set info [dict get $row_info $previous]
            set clear [expr {[dict get $info side] > 0 ? 0.6 : 0.93}]
            set y [expr {[dict get $info bottom] - $clear}]
            dict set row_info $previous below $name
        } else {
            set y [expr {$last - 0.6}]
        }
        foreach entry $labels {
            if {[string match *~* $entry]} {
                lassign [split $entry ~] first second
                set lower [expr {$y - $swap_gap * $track_pitch}]
                dict set swaps $name $first [list $y $lower]
                dict set swaps $name $second [list $lower $y]
                set last $lower
                set y [expr {$lower - $track_pitch}]
                continue
            }
            foreach label [split $entry |] {
                if {$label ne "-"} {
                    dict set track_y $name $label $y
                }
            }
            set last $y
            set y [expr {$y - $track_pitch}]
        }
    } else {
        set floor_items [lassign $floor_items side pitch mirror slots]
        set width 0.0
        foreach slot $slots {
            set key [string map {d: ""} $slot]
            if {[dict exists $group $key]} {
                set width [expr {max($width, [dict get $group $key w])}]
            }
        }
        set clear [expr {$side > 0 ? 0.93 : 0.6}]
        set top [expr {$last - $clear}]
        set bottom [expr {$top - $width}]
        dict set row_info $name [dict create side $side pitch $pitch mirror $mirror \
            slots $slots top $top bottom $bottom edge [expr {$side > 0 ? $top : $bottom}] \
            above $previous]
    }
    set previous $name
}

# Track of a net in a channel at x; a swapped pair's nets change track at x = 0.
proc track_y {channel label x} {
    global track_y swaps
    if {[dict exists $swaps $channel $label]} {
        return [lindex [dict get $swaps $channel $label] [expr {$x < 0 ? 0 : 1}]]
    }
    if {![dict exists $track_y $channel $label]} {
        error "no track $label in $channel"
    }
    return [dict get $track_y $channel $label]
}

# Connect a pad at (x, y) to a track of a channel.
proc connect {channel label x y} {
    global ends
    stub $x $y [track_y $channel $label $x]
    dict lappend ends $channel/$label $x
}

# DEVICES
set ends [dict create]
set count 0
set well_half 0.0
dict for {row info} $row_info {
    dict with info {}
    set toward [expr {$side > 0 ? $above : $below}]
    set away [expr {$side > 0 ? $below : $above}]
    set number [llength $slots]
    set middle [expr {($number - 1) / 2.0}]
    for {set k 0} {$k < $number} {incr k} {
        set slot [lindex $slots $k]
        set x [expr {($k - $middle) * $pitch}]
        set hand [expr {$mirror == 0 ? 1 : ($k > $middle ? -$mirror : $mirror)}]
        if {$slot eq "-"} {
            continue
        }
        if {$slot eq "ntap" || $slot eq "ptap"} {
            set rail [expr {$slot eq "ntap" ? "vdda" : "vss"}]
            set y [expr {($top + $bottom) / 2.0}]
            tie $slot $x $y [expr {max(0.36, $top - $bottom - 0.14)}]
            connect $away $rail $x $y
            if {$slot eq "ntap"} {
                set well_half [expr {max($well_half, abs($x) + 0.6)}]
            }
            continue
        }
        set dummy [string match d:* $slot]
        set key [string map {d: ""} $slot]
        set spec [dict get $group $key]
        set type [dict get $spec type]
        incr count
        set device [mos [expr {$dummy ? "DUMMY" : "M"}]${count}_$key $type \
            [dict get $spec w] [dict get $spec l] $x $edge $side $hand]
        set xa [dict get $device xa]
        lassign [dict get $spec nets] net_a net_gate net_b
        connect $away $net_a $xa [dict get $device ya]
        if {$net_gate eq $net_a} {
            # gate tied to terminal a over the device
            jumper $xa [dict get $device yg] [dict get $device ya]
        } else {
            connect $toward $net_gate $xa [dict get $device yg]
        }
        if {[dict get $spec leave] eq "g"} {
            connect $toward $net_b [dict get $device xb] [bvia $device 1]
        } else {
            connect $away $net_b [dict get $device xb] [bvia $device -1]
        }
    }
}

# NWELL
# One well over the three PMOS rows and their ties.
set well_top [expr {[dict get $row_info clock top] + 0.6}]
set well_bottom [expr {[dict get $row_info latchpb bottom] - 0.4}]
rect nwell -$well_half $well_bottom $well_half $well_top

# SPINES
foreach {x places} $spines {
    set ys {}
    foreach place $places {
        lassign [split $place /] channel label
        set y [track_y $channel $label $x]
        via3 $x $y
        lappend ys $y
        dict lappend ends $place $x
    }
    spine $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# INTEGRATION CAPACITORS
# Two rows of units over the input pair and the latch PMOS, straddling the two
# dn~dp tracks of the middle channel. Each column holds two units of one net, and
# the columns run dn dp dp dn | dp dn dn dp, common-centroid and mirrored with the
# sides exchanged like the device rows. A TopMetal1 strip joins a column's top
# plates and drops through TopVia1 straight onto its net's track in the gap, so a
# dn column on the left lands on the upper track and its mirror image, a dp column
# on the right, on the upper track too. The bottom plates of each half row are one
# Metal5 plane, taken down to vss on a Metal4 spine between the third and fourth
# columns from the middle. Magic's MIM.i keeps every Via4 0.81 from a MIM, which
# sets the column pitch.
set cap_columns {dn dp dp dn dp dn dn dp}
set cap_pitch 4.6
set cap_gap 1.1                  ;# gap centre to the Metal5 plane edge

set cint [dict get $sizes cint]
set cap_w [dict get $cint w]
set cap_l [dict get $cint l]
foreach net {dn dp} {
    set drawn [expr {2 * [llength [lsearch -all $cap_columns $net]]}]
    if {$drawn != [dict get $cint units]} {
        error "cint: [dict get $cint units] units of $net in the table, $drawn in the columns"
    }
}
set cap_cell [magic::gencell_makecell sg13g2::cap_cmim w $cap_w l $cap_l doports 0]
load $topcell

set plate_x [expr {$cap_w / 2.0 + 0.6}]
set plate_y [expr {$cap_l / 2.0 + 0.6}]
set y_upper [track_y middle dn -1]
set y_lower [track_y middle dn 1]
set y_gap [expr {($y_upper + $y_lower) / 2.0}]
set rows_y [list [expr {$y_gap + $cap_gap + $plate_y}] [expr {$y_gap - $cap_gap - $plate_y}]]
set half [expr {[llength $cap_columns] / 2}]
set inner [expr {1.6 + $plate_x}]
set y_vss [track_y reset_up vss 0]

# units and top plates
set index 0
for {set column 0} {$column < [llength $cap_columns]} {incr column} {
    set net [lindex $cap_columns $column]
    if {$column < $half} {
        set x [expr {-($inner + ($half - 1 - $column) * $cap_pitch)}]
    } else {
        set x [expr {$inner + ($column - $half) * $cap_pitch}]
    }
    foreach y $rows_y {
        box values 0 0 0 0
        getcell $cap_cell child 0 0 parent $x $y
        identify C[incr index]_$net
    }
    rect metal6 [expr {$x - 0.82}] [lindex $rows_y 1] [expr {$x + 0.82}] [lindex $rows_y 0]
    set y [track_y middle $net $x]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    via4 $x $y
    via3 $x $y
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    dict lappend ends middle/$net $x
}

# bottom plates to vss
set outer [expr {$inner + ($half - 1) * $cap_pitch}]
foreach sign {-1 1} {
    foreach y $rows_y {
        rect metal5 [expr {min($sign * ($inner - $plate_x), $sign * ($outer + $plate_x))}] [expr {$y - $plate_y}] \
            [expr {max($sign * ($inner - $plate_x), $sign * ($outer + $plate_x))}] [expr {$y + $plate_y}]
    }
    set x_vss [expr {$sign * ($inner + 2.5 * $cap_pitch)}]
    foreach y $rows_y {
        via4 $x_vss $y
    }
    spine $x_vss [lindex $rows_y 0] $y_vss
    via3 $x_vss $y_vss
    dict lappend ends reset_up/vss $x_vss
}

# TRACKS
# A swapped pair runs over one span on both tracks. Its crossover takes the first
# net over on Metal4 and the second on Metal5.
set cross 0.5
dict for {key xs} $ends {
    lassign [split $key /] channel label
    if {[dict exists $swaps $channel $label]} {
        dict lappend swap_ends $channel {*}[lmap x $xs {expr {abs($x)}}]
        continue
    }
    if {$key in $centred} {
        set reach [tcl::mathfunc::max {*}[lmap x $xs {expr {abs($x)}}]]
        lappend xs -$reach $reach
    }
    track [track_y $channel $label 0] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}
dict for {channel pairs} $swaps {
    set reach [tcl::mathfunc::max {*}[dict get $swap_ends $channel]]
    set labels [dict keys $pairs]
    foreach {first second} $labels {
        lassign [dict get $pairs $first] upper lower
        foreach y [list $upper $lower] {
            track $y -$reach -$cross
            track $y $cross $reach
        }
        via3 -$cross $upper
        via3 $cross $lower
        rect metal4 [expr {-$cross - 0.145}] [expr {$upper - 0.1}] 0.1 [expr {$upper + 0.1}]
        rect metal4 -0.1 [expr {$lower - 0.1}] 0.1 [expr {$upper + 0.1}]
        rect metal4 -0.1 [expr {$lower - 0.1}] [expr {$cross + 0.145}] [expr {$lower + 0.1}]
        foreach {x y} [list -$cross $lower $cross $upper] {
            via3 $x $y
            via4 $x $y
            rect metal4 [expr {$x - 0.145}] [expr {$y - 0.25}] [expr {$x + 0.145}] [expr {$y + 0.25}]
        }
        rect metal5 [expr {-$cross - 0.145}] [expr {$lower - 0.145}] [expr {-$cross + 0.145}] [expr {$upper + 0.145}]
        rect metal5 [expr {-$cross - 0.145}] [expr {$upper - 0.145}] [expr {$cross + 0.145}] [expr {$upper + 0.145}]
    }
}

# PORTS
set index 0
foreach {net channel} {vdda tail_up vss ground clkc top inp middle inn middle
        outp out_up outn out_up} {
    set x [lindex [dict get $ends $channel/$net] 0]
    set y [track_y $channel $net $x]
    pin $net metal3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] [incr index]
}

# CHECK AND WRITE
write_checked $out $topcell
quit -noprompt
