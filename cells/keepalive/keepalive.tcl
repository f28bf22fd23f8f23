# keepalive: the small current sinks that keep each load follower on (schematic keepalive.sch).
# M8: outn vtb vss vss, M9: outp vtb vss vss; nfet_01v8_lvt W 5 (1 finger) L 0.5, each in a p-tap ring.
# Sources on met2 to the vss rail at the bottom edge, drains on met2 pins outn/outp, gates tied on met1 = vtb.
source [file join [file dirname [info script]] .. common layout.tcl]
dp::begin keepalive

set m8 [dp::device M8 sky130_fd_pr__nfet_01v8_lvt 5 0.5 1 0 0 viagb 100]
set m8 [dp::place $m8 M8 0.3 0.6]
set m9 [dp::device M9 sky130_fd_pr__nfet_01v8_lvt 5 0.5 1 0 0 viagb 100]
set m9 [dp::place $m9 M9 [expr {[dp::bb $m8 2] + 1.2}] 0.6]
set cy [dp::centre_y $m8]

set g8 [dp::strap_gates $m8 right]
set g9 [dp::strap_gates $m9 left]
# vtb: one met1 bar across the top gate bars of both devices.
dp::rect metal1 [lindex $g8 0] [expr {[lindex $g8 3] - 0.23}] [lindex $g9 2] [lindex $g8 3]

set b8 [dp::strap_sd $m8 [expr {$cy - 2.0}] [expr {$cy + 2.0}]]
set b9 [dp::strap_sd $m9 [expr {$cy - 2.0}] [expr {$cy + 2.0}]]

set width [dp::ongrid [expr {[dp::bb $m9 2] + 0.3}]]
set height [dp::ongrid [expr {[dp::bb $m8 3] + 0.3}]]
dp::rail vss 0 0.48 $width 4
foreach m [list $m8 $m9] b [list $b8 $b9] {
    foreach gr [dict get $m guard] { if {[lindex $gr 1] < $cy} { dp::rect metal1 [lindex $gr 0] 0.2 [lindex $gr 2] [lindex $gr 3] } }
    dp::drop_to_rail [lindex $b 0] 0.24
}

dp::pin vtb metal1 $g8 1
dp::pin outp metal2 [lindex $b9 1] 2
dp::pin outn metal2 [lindex $b8 1] 3
dp::finish keepalive $width $height
