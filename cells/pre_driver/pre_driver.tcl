# pre_driver: the resistor-loaded stage that drives the output switches (schematic pre_driver.sch).
# Bottom: M7 (tail vtb vss vss), nfet_01v8_lvt W 1200 (60 fingers of 20) L 0.25 over the vss rail.
# Middle: M1 (outn inp tail tail), M2 (outp inn tail tail), lvt W 84 (12 fingers of 7, each gate contacted at both ends) L 0.15, body = tail,
# in a deep-n-well pocket whose n-well ring is tied to vdd. Top: R1 (outn-vdd), R2 (outp-vdd),
# res_high_po_5p73 L 10 (about 633 ohm at tt: kit model 68 ohm + 56.5 ohm/um) in p-tap rings (body = vss),
# under the vdd rail.
source [file join [file dirname [info script]] .. common layout.tcl]
dp::begin pre_driver

# --- tail source over the vss rail
set m7 [dp::device M7 sky130_fd_pr__nfet_01v8_lvt 1200 0.25 60 0 0 viagb 100]
set m7 [dp::place $m7 M7 0.3 0.6]
set c7 [dp::centre_y $m7]
set g7 [dp::strap_gates $m7 left]
set b7 [dp::strap_sd $m7 [expr {$c7 - 5.0}] [expr {$c7 + 5.0}] "" "" 2.0]
foreach gr [dict get $m7 guard] { if {[lindex $gr 1] < $c7} { dp::rect metal1 [lindex $gr 0] 0.2 [lindex $gr 2] [lindex $gr 3] } }
dp::drop_to_rail [lindex $b7 0] 0.24

# --- the pair in its pocket (pocket edge 1.2 um above M7's ring; rings 2.6 um inside the pocket edge)
set e 2.6
set py1 [expr {[dp::bb $m7 3] + 1.2}]
set px1 [expr {[dp::bb $m7 0] + 6.0}]
set p [dp::switch_pair sky130_fd_pr__nfet_01v8_lvt 84 0.15 12 [expr {$px1 + $e}] [expr {$py1 + $e}] 0.8]
set m1 [dict get $p ma]; set m2 [dict get $p mb]; set tbar [dict get $p src]
set b1 [list {} [dict get $p da]]; set b2 [list {} [dict get $p db]]
set px2 [expr {[dp::bb $m2 2] + $e}]
set py2 [expr {[dp::bb $m1 3] + $e}]
set tap [dp::dnw_pocket [expr {$px1 + 1.43}] [expr {$py1 + 1.43}] [expr {$px2 - 1.43}] [expr {$py2 - 1.43}]]
# tail: M7's drain strap up to the pair's source strap (met2, 1 um wide, over the pocket ring's met1).
set tx [expr {([lindex $tbar 0] + [lindex $tbar 2]) / 2.0}]
lassign [lindex $b7 1] dx1 dy1 dx2 dy2
dp::rect metal2 [expr {$tx - 0.5}] $dy1 [expr {$tx + 0.5}] [lindex $tbar 3]
# Where M7 is narrower than the pair, its drain strap runs on, right, under the riser.
if {$tx + 0.5 > $dx2} { dp::rect metal2 [expr {$dx2 - 1.0}] $dy1 [expr {$tx + 0.5}] $dy2 }

# --- load resistors above the pocket. Their L sets the cell height (the outline is R1's ring top + 1.0, on the
# grid); their rings sit 0.9 um above the pocket edge (1.93 um above its n-well ring), so a longer L costs grid rows.
set rl 10
set ry [expr {$py2 + 0.9}]
set r1 [dp::resistor R1 sky130_fd_pr__res_high_po_5p73 5.73 $rl 0 0]
set r1 [dp::place $r1 R1 [lindex $tbar 0] $ry]
set r2 [dp::resistor R2 sky130_fd_pr__res_high_po_5p73 5.73 $rl 0 0]
set r2 [dp::place $r2 R2 [expr {[dp::bb $r1 2] + 1.0}] $ry]

set width [dp::ongrid [expr {max([dp::bb $m7 2], [dp::bb $r2 2], $px2) + 1.6}]]
set height [dp::ongrid [expr {[dp::bb $r1 3] + 1.0}]]
dp::rail vss 0 0.48 $width 7
dp::rail vdd [expr {$height - 0.48}] $height $width 6
set yv [expr {$height - 0.24}]
# Resistor tops to vdd, bottoms to the drains (outn = M1's drain strap, outp = M2's).
foreach r [list $r1 $r2] b [list $b1 $b2] {
    lassign [dp::res_pads $r] bot top
    set x [expr {([lindex $top 0] + [lindex $top 2]) / 2.0}]
    dp::rect metal2 [expr {$x - 0.5}] [expr {[lindex $top 1] + 0.2}] [expr {$x + 0.5}] $height
    dp::via1 [expr {$x - 0.25}] [expr {[lindex $top 1] + 0.5}]; dp::via1 [expr {$x + 0.25}] [expr {[lindex $top 1] + 0.5}]
    dp::via1 [expr {$x - 0.25}] $yv; dp::via1 [expr {$x + 0.25}] $yv
    set dbar [lindex $b 1]
    set xd [expr {min(max($x, [lindex $dbar 0] + 0.5), [lindex $dbar 2] - 0.5)}]
    dp::rect metal2 [expr {$xd - 0.5}] [lindex $dbar 1] [expr {$xd + 0.5}] [expr {[lindex $bot 3] - 0.2}]
    dp::rect metal2 [expr {min($x, $xd) - 0.5}] [expr {[lindex $bot 3] - 1.2}] [expr {max($x, $xd) + 0.5}] [expr {[lindex $bot 3] - 0.2}]
    dp::via1 [expr {$x - 0.25}] [expr {[lindex $bot 3] - 0.5}]; dp::via1 [expr {$x + 0.25}] [expr {[lindex $bot 3] - 0.5}]
}
# Pocket ring to vdd: a met2 riser from the ring's top side to the vdd rail, left of the resistors.
set xr [expr {[lindex $tap 0] + 0.6}]
dp::rect metal2 [expr {$xr - 0.16}] [expr {[lindex $tap 3] - 0.36}] [expr {$xr + 0.16}] $height
dp::via1 $xr [expr {[lindex $tap 3] - 0.2}]
dp::via1 $xr $yv
# Resistor rings (body) to vss: their bottom met1 joined, then a met2 line down the right edge to the rail.
set gb1 [lindex [lsort -real -index 1 [dict get $r1 m1]] 0]
set gb2 [lindex [lsort -real -index 1 [dict get $r2 m1]] 0]
dp::rect metal1 [lindex $gb1 0] [lindex $gb1 1] [lindex $gb2 2] [lindex $gb1 3]
set xs [expr {$width - 0.8}]
set ys [expr {([lindex $gb2 1] + [lindex $gb2 3]) / 2.0}]
dp::rect metal1 [lindex $gb2 0] [lindex $gb2 1] [expr {$xs + 0.16}] [lindex $gb2 3]
dp::via1 $xs $ys
dp::rect metal2 [expr {$xs - 0.16}] 0.0 [expr {$xs + 0.16}] [expr {$ys + 0.16}]
dp::via1 $xs 0.24

dp::pin inp metal1 [dict get $p ga] 1
dp::pin inn metal1 [dict get $p gb] 2
dp::pin vtb metal1 $g7 3
dp::pin outp metal2 [lindex $b2 1] 4
dp::pin outn metal2 [lindex $b1 1] 5
dp::finish pre_driver $width $height
