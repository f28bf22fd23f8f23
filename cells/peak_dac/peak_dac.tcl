# peak_dac: the 4-bit peaking DAC, Vctrl = VDD - R1 (Ibase + code Iu) (schematic peak_dac.sch).
# One row over the vss rail, left to right:
#   unit current sinks (lvt 1.1/4, gate vmb) interleaved D 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 D (bit k has 2^k units;
#   D = dummy, drain and source on vss), MB (lvt 24/4, the base current), the bit switches MS0..MS3
#   (nfet 1/0.15, gates p0..p3), R1 (res_xhigh_po_0p35 L 2, vctrl to vdd) and MCAP (pfet 8/4, vctrl to vdd).
# vmb: met1 line over the units' and MB's bottom gate pads. Unit drains climb in met2 to met3 buses c0..c3,
# which the switches' other side joins; vctrl is a met3 line above the buses; vdd is the rail on top.
source [file join [file dirname [info script]] .. common layout.tcl]
dp::begin peak_dac

set base 0.6; set gap 0.4
set x 0.3
set units {}
set n 0
foreach k {D 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 D} {
    set d [dp::device MU$n sky130_fd_pr__nfet_01v8_lvt 1.1 4 1 0 0 viagb 100]
    set d [dp::place $d MU$n $x $base]
    dict set d bit $k
    lappend units $d
    set x [expr {[dp::bb $d 2] + $gap}]
    incr n
}
set mb [dp::device MB sky130_fd_pr__nfet_01v8_lvt 24 4 1 0 0 viagb 100]
set mb [dp::place $mb MB [expr {$x + 0.2}] $base]
set x [expr {[dp::bb $mb 2] + $gap}]
set sw {}
foreach k {0 1 2 3} {
    set d [dp::device MS$k sky130_fd_pr__nfet_01v8 1 0.15 1 0 0 viagb 100]
    set d [dp::place $d MS$k [expr {$x + 0.3}] $base]
    lappend sw $d
    set x [expr {[dp::bb $d 2] + 0.9}]
}
set r1 [dp::resistor R1 sky130_fd_pr__res_xhigh_po_0p35 0.35 2.0 0 0]
set r1 [dp::place $r1 R1 [expr {$x + 1.6}] $base]
set x [expr {[dp::bb $r1 2] + 1.2}]
set mcap [dp::device MCAP sky130_fd_pr__pfet_01v8 8 4 2 0 0 viagt 100]
set mcap [dp::place $mcap MCAP $x [expr {$base + 2.0}]]

set width [dp::ongrid [expr {[dp::bb $mcap 2] + 0.5}]]
set height [dp::ongrid [expr {[dp::bb $mb 3] + 0.8}]]
dp::rail vss 0 0.48 $width 8
dp::rail vdd [expr {$height - 0.48}] $height $width 7
set yvss 0.24; set yvdd [expr {$height - 0.24}]
# p-tap rings' bottom metal into the vss rail (units, MB, switches, R1).
foreach d [concat $units [list $mb] $sw [list $r1]] {
    set gr [lindex [lsort -real -index 1 [dict get $d m1]] 0]
    dp::rect metal1 [lindex $gr 0] 0.2 [lindex $gr 2] [lindex $gr 3]
}

# Bus heights (met3): c0..c3 then vctrl, above the unit row.
set ybus {}
for {set k 0} {$k < 5} {incr k} { lappend ybus [expr {$base + 3.6 + 0.9 * $k}] }
set yvctrl [lindex $ybus 4]
set xbus1 [expr {[dp::bb [lindex $units 0] 0]}]
set xbus2 [expr {[dp::bb [lindex $sw end] 2]}]
foreach y [lrange $ybus 0 3] { dp::rect metal3 $xbus1 [expr {$y - 0.25}] $xbus2 [expr {$y + 0.25}] }
set xv2 [expr {[dp::bb $mcap 2] - 0.3}]
dp::rect metal3 [dp::col_x $mb 1] [expr {$yvctrl - 0.25}] $xv2 [expr {$yvctrl + 0.25}]

# Units: source (column 0) to the rail; drain (column 1) to its bus, or to the rail for a dummy.
set ycol [expr {$base + 1.55}]
foreach d $units {
    dp::col_to_rail $d 0 $ycol $yvss
    set k [dict get $d bit]
    if {$k eq "D"} { dp::col_to_rail $d 1 $ycol $yvss } else { dp::col_to_met3 $d 1 $ycol [lindex $ybus $k] }
}
# vmb: one met1 line over the bottom gate pads of the units and MB.
set gb [lindex [dict get [lindex $units 0] gbot] 0]
set vmb [list [lindex $gb 0] [lindex $gb 1] [lindex [lindex [dict get $mb gbot] 0] 2] [lindex $gb 3]]
dp::rect metal1 {*}$vmb
# MB: source to the rail, drain (its tall column) to vctrl.
dp::col_to_rail $mb 0 $ycol $yvss
dp::col_to_met3 $mb 1 [expr {$yvctrl - 0.6}] $yvctrl
# Switches: column 0 to bus k, column 1 to vctrl, gate pad up in met1 to the pin p<k>.
foreach d $sw k {0 1 2 3} {
    # The two columns are 0.44 um apart: vias at different heights, stubs jogged apart before they climb.
    dp::col_to_met3 $d 0 [expr {$ycol - 0.3}] [lindex $ybus $k] -0.8
    dp::col_to_met3 $d 1 [expr {$ycol + 0.3}] $yvctrl 0.8
    dp::pad_area [lindex [dict get $d gbot] 0] -1
    set gt [lindex [dict get $d gtop] 0]
    set pk [list [lindex $gt 0] [lindex $gt 1] [lindex $gt 2] [expr {$yvctrl + 2.0}]]
    dp::rect metal1 {*}$pk
    dp::pin p$k metal1 [list [lindex $pk 0] [expr {[lindex $pk 3] - 0.5}] [lindex $pk 2] [lindex $pk 3]] [expr {$k + 2}]
}
# R1: top pad to vdd, bottom pad to vctrl (met1 jog left, then up in met2 to the vctrl line).
lassign [dp::res_pads $r1] rbot rtop
set xr [expr {([lindex $rtop 0] + [lindex $rtop 2]) / 2.0}]
dp::via1 $xr [expr {[lindex $rtop 3] - 0.2}]
dp::rect metal2 [expr {$xr - 0.16}] [expr {[lindex $rtop 3] - 0.36}] [expr {$xr + 0.16}] $height
dp::via1 $xr $yvdd
set xj [expr {[dp::bb $r1 0] - 0.8}]
set yj [expr {([lindex $rbot 1] + [lindex $rbot 3]) / 2.0}]
dp::rect metal1 [expr {$xj - 0.16}] [expr {$yj - 0.16}] [lindex $rbot 2] [expr {$yj + 0.16}]
dp::via1 $xj $yj
dp::rect metal2 [expr {$xj - 0.16}] [expr {$yj - 0.16}] [expr {$xj + 0.16}] [expr {$yvctrl + 0.16}]
dp::via2 $xj $yvctrl
# MCAP: all three columns (source, drain) and the n-well ring to vdd; both gates to vctrl.
set ycap [dp::centre_y $mcap]
for {set i 0} {$i < 3} {incr i} { dp::col_to_rail $mcap $i $ycap $yvdd }
set gt [lindex [dict get $mcap guard] end]
dp::rect metal1 [lindex $gt 0] [lindex $gt 1] [lindex $gt 2] $height
foreach p [dict get $mcap gbot] {
    set xg [expr {([lindex $p 0] + [lindex $p 2]) / 2.0}]
    dp::gate_via $mcap gbot $xg
}
set p0 [lindex [dict get $mcap gbot] 0]; set p1 [lindex [dict get $mcap gbot] end]
set yg [expr {([lindex $p0 1] + [lindex $p0 3]) / 2.0}]
dp::rect metal2 [expr {([lindex $p0 0] + [lindex $p0 2]) / 2.0 - 0.16}] [expr {$yg - 0.16}] [expr {([lindex $p1 0] + [lindex $p1 2]) / 2.0 + 0.16}] [expr {$yg + 0.16}]
set xg [expr {([lindex $p0 0] + [lindex $p0 2]) / 2.0}]
dp::rect metal2 [expr {$xg - 0.16}] [expr {min($yg, $yvctrl) - 0.16}] [expr {$xg + 0.16}] [expr {max($yg, $yvctrl) + 0.16}]
dp::via2 $xg $yvctrl

dp::pin vmb metal1 $vmb 1
dp::pin vctrl metal3 [list [dp::col_x $mb 1] [expr {$yvctrl - 0.25}] $xv2 [expr {$yvctrl + 0.25}]] 6
dp::finish peak_dac $width $height
