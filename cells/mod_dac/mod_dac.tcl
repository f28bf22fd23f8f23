# mod_dac: the modulation current DAC, Imod = (5 + code) x 0.4 mA (schematic mod_dac.sch).
# Bottom row over a 1.6 um vss rail: 22 unit sinks (lvt 40/0.5, 4 fingers, gate vmb) in the order
#   D b 3 2 3 1 3 2 3 b 0 b 3 2 3 1 3 2 3 b b D   (b: base units, k: bit k, D: dummy on vss);
# above each active sink its switch (lvt 40/0.15, 4 fingers, gate m<k>, or vdd for a base unit).
# Between the rows, met3 buses c_b, c0..c3 join each bit's sink drains and switch sources (one met2 line per
# unit, via2 on its own bus); above the switches met3 gate lines (m0..m3, vdd) and the 2 um s bus.
source [file join [file dirname [info script]] .. common layout.tcl]
dp::begin mod_dac

set order {D b 3 2 3 1 3 2 3 b 0 b 3 2 3 1 3 2 3 b b D}
set base 2.0; set gap 0.5
set x 0.3; set n 0
set sinks {}
foreach k $order {
    set d [dp::device MC$n sky130_fd_pr__nfet_01v8_lvt 40 0.5 4 0 0 viagb 100 viagt 100]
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
    set b [dp::strap_sd $d [expr {$cy1 - 3.0}] [expr {$cy1 + 3.0}] "" "" 0.8]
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

# Switches above the active sinks.
set yg {}
foreach k {0 1 2 3 b} { lappend yg [expr {$base2 + 13.0 + 0.9 * [llength $yg]}] }
set ys [expr {[lindex $yg end] + 1.6}]
set n 0
foreach d $sinks {
    set k [dict get $d bit]
    set sb [dict get $d sbars]
    if {$k eq "D"} {
        dp::drop_to_rail [lindex $sb 1] 0.8
        incr n; continue
    }
    set xc [expr {([dp::bb $d 0] + [dp::bb $d 2]) / 2.0}]
    set s [dp::device MS$n sky130_fd_pr__nfet_01v8_lvt 40 0.15 4 $xc 0 viagb 100]
    set s [dp::place $s MS$n [expr {$xc - ([dp::bb $s 2] - [dp::bb $s 0]) / 2.0}] $base2]
    set cy2 [dp::centre_y $s]
    set g [dp::strap_gates $s right]
    set b [dp::strap_sd $s [expr {$cy2 - 3.0}] [expr {$cy2 + 3.0}] "" "" 0.8]
    # c node: one met2 line from the sink's drain strap up into the switch's source strap, via2 on bus k.
    set xcn [expr {$xc - 0.5}]
    dp::vline2 $xcn [lindex [lindex $sb 1] 1] [lindex [lindex $b 0] 3]
    dp::via2 $xcn [lindex $ybus [lsearch $buskey $k]]
    # Drain to the s bus; gate (top gate bar, at the riser) to its gate line.
    set xd [expr {$xc + 0.5}]
    dp::vline2 $xd [lindex [lindex $b 1] 1] $ys
    dp::via2 $xd $ys
    set xg [expr {([lindex $g 0] + [lindex $g 2]) / 2.0}]
    set ygt [dp::gate_via $s gtop $xg]
    set ygl [lindex $yg [lsearch {0 1 2 3 b} $k]]
    dp::vline2 $xg $ygt $ygl
    dp::via2 $xg $ygl
    # Body (vss): the switch ring's bottom metal down to the sink ring's top metal.
    set xb [expr {[dp::bb $s 0] + 0.5}]
    set rb [lindex [lsort -real -index 1 [dict get $s guard]] 0]
    set rt [lindex [lsort -real -index 1 [dict get $d guard]] end]
    dp::via1 $xb [expr {([lindex $rb 1] + [lindex $rb 3]) / 2.0}]
    dp::via1 $xb [expr {([lindex $rt 1] + [lindex $rt 3]) / 2.0}]
    dp::vline2 $xb [expr {([lindex $rt 1] + [lindex $rt 3]) / 2.0}] [expr {([lindex $rb 1] + [lindex $rb 3]) / 2.0}]
    incr n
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
