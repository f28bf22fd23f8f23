# triode_res: the two triode pfets that are the active-inductor gate resistors (schematic triode_res.sch).
# M5: g3 vctrl sn vdd, M6: g4 vctrl sp vdd; pfet_01v8 W 30 (4 fingers of 7.5) L 0.15, each in its own
# n-tap guard ring (body = vdd, tied to the vdd rail on top). Each device's sources (outer columns) are on
# their own met2 strap, the pins sn (M5) and sp (M6), not tied to vdd: the first gain stage holds them a few
# tens of mV below VDD (per-lane offset trim). Drains on met2 straps g3/g4; gates tied on met1 to vctrl.
source [file join [file dirname [info script]] .. common layout.tcl]
dp::begin triode_res

set W 30; set L 0.15; set NF 4
# Devices centred 0.6 um above the bottom edge plus the generator's ring half-height (half a finger + 1.1 um).
set half [expr {$W / $NF / 2.0 + 1.1}]
set yc [expr {$half + 0.6}]
set m5 [dp::device M5 sky130_fd_pr__pfet_01v8 $W $L $NF 2.3 $yc viagt 100]
set m6 [dp::device M6 sky130_fd_pr__pfet_01v8 $W $L $NF 6.3 $yc viagt 100]

# Gates: M5's riser on its right, M6's on its left, joined by a met1 bar above the top gate pads.
set g5 [dp::strap_gates $m5 right]
set g6 [dp::strap_gates $m6 left]
dp::rect metal1 [lindex $g5 0] [expr {[lindex $g5 3] - 0.23}] [lindex $g6 2] [lindex $g5 3]
# One n-well under both rings (two wells would need 1.27 um between them).
set bb5 [dict get $m5 bbox]; set bb6 [dict get $m6 bbox]
dp::rect nwell [lindex $bb5 0] [lindex $bb5 1] [lindex $bb6 2] [lindex $bb6 3]

# Source/drain straps: even (outer) columns = source a quarter finger above the centre, odd = drain below it.
# The two source straps stay apart (sn, sp): the gap between the devices carries only the met1 gate risers.
set dy [expr {$W / $NF / 4.0}]
set b5 [dp::strap_sd $m5 [expr {$yc + $dy}] [expr {$yc - $dy}]]
set b6 [dp::strap_sd $m6 [expr {$yc + $dy}] [expr {$yc - $dy}]]

set width [dp::ongrid 8.6]
set ytop [dp::ongrid [expr {$yc + $half + 0.3}]]
# vdd rail at the top edge, over the guard rings' top metal (the bodies).
set r1 [expr {$ytop - 0.48}]
dp::rail vdd $r1 $ytop $width 4
# Guard-ring top metal into the rail.
foreach m [list $m5 $m6] {
    foreach gr [dict get $m guard] { dp::rect metal1 [lindex $gr 0] [lindex $gr 1] [lindex $gr 2] $r1 }
}

dp::pin g3 metal2 [lindex $b5 1] 1
dp::pin g4 metal2 [lindex $b6 1] 2
dp::pin vctrl metal1 $g5 3
dp::pin sp metal2 [lindex $b6 0] 5
dp::pin sn metal2 [lindex $b5 0] 6
dp::finish triode_res $width $ytop
