# mod_dac: the modulation current DAC, Imod = (4.25 + code) x unit (schematic mod_dac.sch).
# Bottom row over a 1.6 um vss rail: 21 unit sinks (lvt 44/0.5, 4 fingers of 11, gate vmb) and the quarter
# unit (lvt 11/0.5, one finger) in the order
#   D b 3 2 3 1 3 2 3 b 0 b 3 2 3 1 3 2 3 b q D   (b: base units, k: bit k, q: quarter unit, D: dummy on vss);
# the four base units and every bit share their centroid (the slot of bit 0); the quarter unit sits beside the
# right dummy. Above each active sink its switch (lvt 21.6/0.15, 2 fingers, gate m<k>, or vdd for a base unit;
# the quarter unit's is lvt 5.4/0.15, one finger, gate vdd): half the sink's width, so the output pair's source s
# carries less switch capacitance (issue 50).
# Between the rows, met3 buses c_b, c0..c3 join each bit's sink drains and switch sources (one met2 line per
# unit, via2 on its own bus); the quarter unit's c node (cq) is its met2 line alone, under the buses.
# Above the switches met3 gate lines (m0..m3, vdd) and the 2 um s bus.
# Low source resistance (up to 8.3 mA): the sinks' sources (even columns) have a via1 every 0.5 um up most of the
# column into one met2 sheet that covers the whole sink row from the vss rail up to just below the drain bars
# (two via rows at the column tops), and the sheet sits on the rail (and on each ring's bottom metal) on via1
# rows every 0.5 um. The switches' straps are 3.6 um tall (seven via rows a column) and each drain bar rises to
# the s bus as a 2 um met2 strap with a via2 array.
source [file join [file dirname [info script]] .. common layout.tcl]
dp::begin mod_dac

set order {D b 3 2 3 1 3 2 3 b 0 b 3 2 3 1 3 2 3 b q D}
set base 2.0; set gap 0.5
set x 0.3; set n 0
set sinks {}
# Unit sink: 4 fingers of 11 um; the quarter unit one finger of the same. Switches: 2 fingers of 10.8 um; the
# quarter unit's one finger of 5.4 um.
set W 44; set NF 4; set WQ 11
set WS 21.6; set NFS 2; set WSQ 5.4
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
# Sinks: sources (even columns) into the met2 sheet on the rail, drains (odd) on a bar at the column tops, gates on
# one vmb line over the bottom pads, rings' bottom metal into the rail. Column span cb..ct; via rows every 0.5 um
# from cb + 0.2 up to ct - 1.6 into the sheet (top ct - 1.38), drain rows at ct - 0.85 and ct - 0.35 (bar
# ct - 1.1 .. ct - 0.1). A dummy has every column on the sheet.
set c0 [lindex [dict get [lindex $sinks 0] cols] 0]
set cb [lindex $c0 1]; set ct [lindex $c0 3]
set nsrc [expr {int(floor(($ct - 1.6 - $cb - 0.2) / 0.5 + 1e-6)) + 1}]
set ysrc [expr {$cb + 0.2 + ($nsrc - 1) * 0.25}]
set sheet_top [expr {$ct - 1.38}]
set ydrn [expr {$ct - 0.6}]
foreach d $sinks {
    set k [dict get $d bit]
    set cols [dict get $d cols]
    set xa [expr {[lindex [lindex $cols 0] 0] - 0.02}]; set xb2 [expr {[lindex [lindex $cols end] 2] + 0.02}]
    if {$k eq "q"} {
        set xc [expr {([dp::bb $d 0] + [dp::bb $d 2]) / 2.0}]
        set xa [expr {$xc - 0.66}]; set xb2 [expr {$xc + 0.66}]
    }
    if {$k eq "D"} {
        dp::col_vias $d 2 $ysrc $nsrc
        set b [list {} {}]
    } else {
        dp::col_vias $d 0 $ysrc $nsrc
        dp::col_vias $d 1 $ydrn 2
        set bar [list $xa [expr {$ct - 1.1}] $xb2 [expr {$ct - 0.1}]]
        dp::rect metal2 {*}$bar
        set b [list {} $bar]
    }
    set gr [lindex [lsort -real -index 1 [dict get $d guard]] 0]
    dp::rect metal1 [lindex $gr 0] 1.0 [lindex $gr 2] [lindex $gr 3]
    # via1 row on the ring's bottom metal (joined to the rail) into the sheet
    set yr [expr {[lindex $gr 3] - 0.48}]
    for {set xv [expr {[lindex $gr 0] + 0.35}]} {$xv < [lindex $gr 2] - 0.3} {set xv [expr {$xv + 0.5}]} { dp::via1 $xv $yr }
    dict set d sbars $b
    lappend sinks2 $d
}
# The met2 sheet over the rail and the sink row, on via1 rows on the rail (every 0.5 um).
dp::rect metal2 0.3 0.15 [expr {$width - 0.3}] $sheet_top
foreach yv {0.4 0.9 1.4} {
    for {set xv 0.5} {$xv < $width - 0.45} {set xv [expr {$xv + 0.5}]} { dp::via1 $xv $yv }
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
    if {$k eq "q"} { set w $WSQ; set nf 1 } else { set w $WS; set nf $NFS }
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
    if {$k eq "D"} continue
    set xc [expr {([dp::bb $d 0] + [dp::bb $d 2]) / 2.0}]
    set cy2 [dp::centre_y $s]
    set g [dp::strap_gates $s right]
    if {$k eq "q"} {
        # its one 5.4 um finger: three via rows a bar, the bars 1.3 um either side of the centre
        set b [dp::strap_sd $s [expr {$cy2 - 1.3}] [expr {$cy2 + 1.3}] [expr {$xc - 0.66}] [expr {$xc + 0.66}] 1.6]
    } else {
        set b [dp::strap_sd $s [expr {$cy2 - 3.0}] [expr {$cy2 + 3.0}] "" "" 3.6]
    }
    # c node: one met2 line from the sink's drain strap up into the switch's source strap, via2 on bus k
    # (the quarter unit's line is its whole c node).
    set xcn [expr {$xc - 0.5}]
    dp::vline2 $xcn [expr {([lindex [lindex $sb 1] 1] + [lindex [lindex $sb 1] 3]) / 2.0}] [lindex [lindex $b 0] 3]
    if {$k ne "q"} { dp::via2 $xcn [lindex $ybus [lsearch $buskey $k]] }
    # Drain to the s bus; gate (top gate bar) to its gate line: at the riser, or for the one-finger quarter
    # switch (riser too close to the drain line) on the top bar drawn out to the left, clear of column 0.
    set db [lindex $b 1]
    if {$k eq "q"} {
        set xd [expr {$xc + 0.5}]
        dp::vline2 $xd [lindex $db 1] $ys
        foreach dy {-0.5 0.5} { dp::via2 $xd [expr {$ys + $dy}] }
    } else {
        # met2 strap from the drain bar up through the gate lines into the s bus, up to 0.9 um right of the centre
        # and clear of the gate line that climbs from the riser (met2 spacing)
        set xgr [expr {([lindex $g 0] + [lindex $g 2]) / 2.0}]
        set xd1 [lindex $db 0]; set xd2 [expr {min($xc + 0.9, $xgr - 0.16 - 0.16)}]
        dp::rect metal2 $xd1 [lindex $db 1] $xd2 [expr {$ys + 0.8}]
        for {set xv [expr {$xd1 + 0.3}]} {$xv < $xd2 - 0.25} {set xv [expr {$xv + 0.6}]} {
            foreach dy {-0.5 0.1 0.7} { dp::via2 $xv [expr {$ys + $dy - 0.1}] }
        }
    }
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
    # (a unit switch: at its ring's left end, clear of the c line 0.5 um left of the centre)
    set xb [expr {$k eq "q" ? $xc + 0.5 : [dp::bb $s 0] + 0.25}]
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
