# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/sar10_srlatch.tcl
# Writes build/gds/sar10_srlatch.gds. Columns are mirrored about the middle: the set
# half on the left, the reset half on the right, each PMOS above its NMOS.

set here [file dirname [file normalize [info script]]]
source $here/sar10_procs.tcl
set topcell sar10_srlatch
set out [file normalize $here/../build/gds]

drc off
cellname create $topcell
load $topcell

# COLUMNS
# name, PMOS w, NMOS w, then the nets of the PMOS (a gate b) and of the NMOS (a gate b)
set columns {
    in_s   0.75 0.5 {vdda s sb}        {vss s sb}
    buf_s  0.75 0.5 {vdda sb sset}     {vss sb sset}
    nor_qa 1.5  0.5 {vdda sset qbmid}  {vss sset qb}
    nor_qb 1.5  0.5 {qbmid q qb}       {vss q qb}
    nor_b  1.5  0.5 {qmid qb q}        {vss qb q}
    nor_a  1.5  0.5 {vdda rclr qmid}   {vss rclr q}
    buf_r  0.75 0.5 {vdda rb rclr}     {vss rb rclr}
    in_r   0.75 0.5 {vdda r rb}        {vss r rb}
}
set length 0.13
set pitch 1.2
set x0 1.8

# ROWS AND TRACKS
set n_edge 0.5                   ;# NMOS Activ top, gate contacts above
set p_edge 3.33                  ;# PMOS Activ bottom, gate contacts below
set y_vss -0.8
set y_inner {1.3 1.71 2.12 2.53}
set y_mid 5.43                   ;# series nodes of the NOR stacks
set y_vdda 5.84

# DEVICES
set index 0
foreach {name wp wn pnets nnets} $columns {
    set x [expr {$x0 + $index * $pitch}]
    set hand [expr {$index < 4 ? 1 : -1}]
    set p [mos P_$name sg13_lv_pmos $wp $length $x $p_edge -1 $hand]
    set n [mos N_$name sg13_lv_nmos $wn $length $x $n_edge 1 $hand]
    dict set devices $name [list $p $n $pnets $nnets]
    incr index
}

# GATE LINES
# Each column's two gates share one Metal2 line through the inner channel.
foreach {name pair} $devices {
    lassign $pair p n
    jumper [dict get $p xg] [dict get $n yg] [dict get $p yg]
    dict set gate_x [lindex [dict get $devices $name] 2 1] [dict get $p xg]
}

# SUPPLY STUBS
foreach {name pair} $devices {
    lassign $pair p n pnets nnets
    if {[lindex $pnets 0] eq "vdda"} {
        stub [dict get $p xa] [dict get $p ya] $y_vdda
    } else {
        stub [dict get $p xa] [dict get $p ya] $y_mid
    }
    stub [dict get $n xa] [dict get $n ya] $y_vss
}

# OUTPUT LINES
# Inverters and the second NOR column join PMOS and NMOS drains directly, the first
# NOR column sends its PMOS drain to the series node and its NMOS drain to the output.
set line_x [dict create]
foreach {name pair} $devices {
    lassign $pair p n pnets nnets
    set net [lindex $nnets 2]
    if {[lindex $pnets 2] eq $net} {
        set yp [bvia $p 1]
        set yn [bvia $n 1]
        jumper [dict get $p xb] $yn $yp
    } else {
        set yp [bvia $p -1]
        stub [dict get $p xb] $yp $y_mid
        set yn [bvia $n 1]
        dict set stubs $name [list [dict get $n xb] $yn $net]
    }
    dict lappend line_x $net [dict get $n xb]
}

# INNER TRACKS
# sb and rb share the lowest track, sset and rclr the next, then qb and q.
set inner {sb 0 rb 0 sset 1 rclr 1 qb 2 q 3}
foreach {net slot} $inner {
    set y [lindex $y_inner $slot]
    set xs [dict get $line_x $net]
    if {[dict exists $gate_x $net]} {
        lappend xs [dict get $gate_x $net]
    }
    foreach x $xs {
        via2 $x $y
    }
    foreach {name entry} $stubs {
        lassign $entry xs_stub ys_stub stub_net
        if {$stub_net eq $net} {
            stub $xs_stub $ys_stub $y
        }
    }
    track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# SERIES NODES
set qbmid_x {}
set qmid_x {}
foreach {name pair} $devices {
    lassign $pair p n pnets
    if {[lindex $pnets 0] eq "qbmid" || [lindex $pnets 2] eq "qbmid"} {
        lappend qbmid_x [dict get $p [expr {[lindex $pnets 0] eq "qbmid" ? "xa" : "xb"}]]
    }
    if {[lindex $pnets 0] eq "qmid" || [lindex $pnets 2] eq "qmid"} {
        lappend qmid_x [dict get $p [expr {[lindex $pnets 0] eq "qmid" ? "xa" : "xb"}]]
    }
}
track $y_mid {*}[lsort -real $qbmid_x]
track $y_mid {*}[lsort -real $qmid_x]

# TIES
set x_left [expr {$x0 - $pitch}]
set x_right [expr {$x0 + 8 * $pitch}]
set y_ntap [expr {$p_edge + 0.75}]
set y_ptap [expr {$n_edge - 0.25}]
foreach x [list $x_left $x_right] {
    tie ntap $x $y_ntap
    stub $x $y_ntap $y_vdda
    tie ptap $x $y_ptap
    stub $x $y_ptap $y_vss
}
rect nwell [expr {$x_left - 0.6}] [expr {$p_edge - 0.31}] [expr {$x_right + 0.6}] [expr {$p_edge + 2.0}]

# RAILS
track $y_vdda $x_left $x_right
track $y_vss $x_left $x_right

# PORTS
set s_x [dict get $gate_x s]
set r_x [dict get $gate_x r]
set y_port [expr {[lindex $y_inner 0] - 0.1}]
pin vdda metal3 $x_left [expr {$y_vdda - 0.1}] $x_right [expr {$y_vdda + 0.1}] 1
pin vss metal3 $x_left [expr {$y_vss - 0.1}] $x_right [expr {$y_vss + 0.1}] 2
pin s metal2 [expr {$s_x - 0.1}] $y_port [expr {$s_x + 0.1}] [expr {$y_port + 0.2}] 3
pin r metal2 [expr {$r_x - 0.1}] $y_port [expr {$r_x + 0.1}] [expr {$y_port + 0.2}] 4
set q_x [dict get $line_x q]
set qb_x [dict get $line_x qb]
pin q metal3 [expr {[lindex $q_x 0] - 0.1}] [expr {[lindex $y_inner 3] - 0.1}] [expr {[lindex $q_x 0] + 0.1}] [expr {[lindex $y_inner 3] + 0.1}] 5
pin qb metal3 [expr {[lindex $qb_x 0] - 0.1}] [expr {[lindex $y_inner 2] - 0.1}] [expr {[lindex $qb_x 0] + 0.1}] [expr {[lindex $y_inner 2] + 0.1}] 6

# CHECK AND WRITE
write_checked $out $topcell
quit -noprompt
