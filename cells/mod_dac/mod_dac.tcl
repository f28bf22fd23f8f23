# mod_dac: the modulation current DAC, Imod = (4.25 + code) x unit (schematic mod_dac.sch).
# Bottom row over a 1.6 um vss rail: 21 unit sinks (lvt 43.2/0.5, 4 fingers of 10.8, gate vmb) and the quarter
# unit (lvt 10.8/0.5, one finger) in the order
#   D b 3 2 3 1 3 2 3 b 0 b 3 2 3 1 3 2 3 b q D   (b: base units, k: bit k, q: quarter unit, D: dummy on vss);
# the four base units and every bit share their centroid (the slot of bit 0); the quarter unit sits beside the
# right dummy. Above each active sink its switch (lvt 43.2/0.15, 4 fingers, gate m<k>, or vdd for a base unit;
# the quarter unit's is lvt 10.8/0.15, one finger, gate vdd).
# Between the rows, met3 buses c_b, c0..c3 join each bit's sink drains and switch sources (one met2 line per
# unit, via2 on its own bus); the quarter unit's c node (cq) is its met2 line alone, under the buses.
# Above the switches met3 gate lines (m0..m3, vdd) and the 2 um s bus.
source [file join [file dirname [info script]] .. common layout.tcl]
dp::begin mod_dac

set order {D b 3 2 3 1 3 2 3 b 0 b 3 2 3 1 3 2 3 b q D}
set base 2.0; set gap 0.5
set x 0.3; set n 0
set sinks {}
# Unit: 4 fingers of 10.8 um; the quarter unit one finger of the same.
set W 43.2; set NF 4; set WQ 10.8
foreach k $order {
    if {$k eq "q"} { set w $WQ; set nf 1 } else { set w $W; set nf $NF }
    set d [dp::device MC$n sky130_fd_pr__nfet_01v8_lvt $w 0.5 $nf 0 0 viagb 100 viagt 100]
    set d [dp::place $d MC$n $x $base]
    dict set d bit $k
    lappend sinks $d
    set x [expr {[dp::bb $d 2] + $gap}]
    incr n
}
set cy1 [dp::centre_y [lindex $sinks 0]]
set top1 [dp::bb [lindex $sinks 0] 3]
# Bus rows: c_b, c0, c1, c2, c3 (met3, 0.5 wide, 0.9 pitch).
set buskey {b 0 1 2 3}
set ybus {}
foreach k $buskey { lappend ybus [expr {$top1 + 0.7 + 0.9 * [llength $ybus]}] }
set base2 [expr {[lindex $ybus end] + 0.9}]
set width [dp::ongrid [expr {$x + 0.3}]]
foreach y $ybus { dp::rect metal3 0.3 [expr {$y - 0.25}] [expr {$width - 0.3}] [expr {$y + 0.25}] }

dp::rail vss 0 1.6 $width 8
# Sinks: sources to the rail, gates on one vmb line over the bottom pads, rings' bottom metal into the rail.
foreach d $sinks {
    if {[dict get $d bit] eq "q"} {
        # One finger: the bars reach out to the c line at xc - 0.5.
        set xc [expr {([dp::bb $d 0] + [dp::bb $d 2]) / 2.0}]
        set b [dp::strap_sd $d [expr {$cy1 - 3.0}] [expr {$cy1 + 3.0}] [expr {$xc - 0.66}] [expr {$xc + 0.66}] 0.8]
    } else {
        set b [dp::strap_sd $d [expr {$cy1 - 3.0}] [expr {$cy1 + 3.0}] "" "" 0.8]
    }
    dp::drop_to_rail [lindex $b 0] 0.8
    set gr [lindex [lsort -real -index 1 [dict get $d guard]] 0]
    dp::rect metal1 [lindex $gr 0] 1.0 [lindex $gr 2] [lindex $gr 3]
    dict set d sbars $b
    lappend sinks2 $d
}
set sinks $sinks2
set p0 [lindex [dict get [lindex $sinks 0] gbot] 0]
set vmb [list [lindex $p0 0] [lindex $p0 1] [lindex [lindex [dict get [lindex $sinks end] gbot] end] 2] [lindex $p0 3]]
dp::rect metal1 {*}$vmb

# Switches above the active sinks (placed first: the gate lines sit 0.9 above their tops).
set sws {}
set n 0
foreach d $sinks {
    set k [dict get $d bit]
    if {$k eq "D"} { lappend sws {}; incr n; continue }
    if {$k eq "q"} { set w $WQ; set nf 1 } else { set w $W; set nf $NF }
    set xc [expr {([dp::bb $d 0] + [dp::bb $d 2]) / 2.0}]
    set s [dp::device MS$n sky130_fd_pr__nfet_01v8_lvt $w 0.15 $nf $xc 0 viagb 100]
    set s [dp::place $s MS$n [expr {$xc - ([dp::bb $s 2] - [dp::bb $s 0]) / 2.0}] $base2]
    lappend sws $s
    incr n
}
set yg {}
set top2 [dp::bb [lindex $sws 1] 3]
foreach k {0 1 2 3 b} { lappend yg [expr {$top2 + 0.9 + 0.9 * [llength $yg]}] }
set ys [expr {[lindex $yg end] + 1.6}]
foreach d $sinks s $sws {
    set k [dict get $d bit]
    set sb [dict get $d sbars]
    if {$k eq "D"} {
        dp::drop_to_rail [lindex $sb 1] 0.8
        continue
    }
    set xc [expr {([dp::bb $d 0] + [dp::bb $d 2]) / 2.0}]
    set cy2 [dp::centre_y $s]
    set g [dp::strap_gates $s right]
    if {$k eq "q"} {
        set b [dp::strap_sd $s [expr {$cy2 - 3.0}] [expr {$cy2 + 3.0}] [expr {$xc - 0.66}] [expr {$xc + 0.66}] 0.8]
    } else {
        set b [dp::strap_sd $s [expr {$cy2 - 3.0}] [expr {$cy2 + 3.0}] "" "" 0.8]
    }
    # c node: one met2 line from the sink's drain strap up into the switch's source strap, via2 on bus k
    # (the quarter unit's line is its whole c node).
    set xcn [expr {$xc - 0.5}]
    dp::vline2 $xcn [lindex [lindex $sb 1] 1] [lindex [lindex $b 0] 3]
    if {$k ne "q"} { dp::via2 $xcn [lindex $ybus [lsearch $buskey $k]] }
    # Drain to the s bus; gate (top gate bar) to its gate line: at the riser, or for the one-finger quarter
    # switch (riser too close to the drain line) on the top bar drawn out to the left, clear of column 0.
    set xd [expr {$xc + 0.5}]
    dp::vline2 $xd [lindex [lindex $b 1] 1] $ys
    dp::via2 $xd $ys
    if {$k eq "q"} {
        set xg [expr {$xc - 0.7}]
        set pt [lindex [dict get $s gtop] 0]
        dp::rect metal1 [expr {$xg - 0.13}] [lindex $pt 1] [lindex $pt 2] [lindex $pt 3]
    } else {
        set xg [expr {([lindex $g 0] + [lindex $g 2]) / 2.0}]
    }
    set ygt [dp::gate_via $s gtop $xg]
    set ygl [lindex $yg [lsearch {0 1 2 3 b} [expr {$k eq "q" ? "b" : $k}]]]
    dp::vline2 $xg $ygt $ygl
    dp::via2 $xg $ygl
    # Body (vss): the switch ring's bottom metal down to the sink ring's top metal (the quarter unit: right of
    # its c line).
    set xb [expr {$k eq "q" ? $xc + 0.5 : [dp::bb $s 0] + 0.5}]
    set rb [lindex [lsort -real -index 1 [dict get $s guard]] 0]
    set rt [lindex [lsort -real -index 1 [dict get $d guard]] end]
    dp::via1 $xb [expr {([lindex $rb 1] + [lindex $rb 3]) / 2.0}]
    dp::via1 $xb [expr {([lindex $rt 1] + [lindex $rt 3]) / 2.0}]
    dp::vline2 $xb [expr {([lindex $rt 1] + [lindex $rt 3]) / 2.0}] [expr {([lindex $rb 1] + [lindex $rb 3]) / 2.0}]
}
foreach y $yg { dp::rect metal3 0.3 [expr {$y - 0.25}] [expr {$width - 0.3}] [expr {$y + 0.25}] }
set sbus [list 0.3 [expr {$ys - 1.0}] [expr {$width - 0.3}] [expr {$ys + 1.0}]]
dp::rect metal3 {*}$sbus
set height [dp::ongrid [expr {$ys + 1.3}]]

dp::pin vmb metal1 $vmb 1
foreach k {0 1 2 3} {
    set y [lindex $yg $k]
    dp::pin m$k metal3 [list 0.3 [expr {$y - 0.25}] [expr {$width - 0.3}] [expr {$y + 0.25}]] [expr {$k + 2}]
}
set y [lindex $yg 4]
dp::pin vdd metal3 [list 0.3 [expr {$y - 0.25}] [expr {$width - 0.3}] [expr {$y + 0.25}]] 7 power
dp::pin s metal3 $sbus 6
dp::finish mod_dac $width $height
