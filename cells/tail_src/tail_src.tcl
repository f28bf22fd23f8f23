# tail_src: the gain stage's tail current source (schematic tail_src.sch).
# M7: tail vtb vss vss, nfet_01v8_lvt W 1540 (110 fingers of 14) L 0.25, in its own p-tap guard ring.
# Sources (the 17 outer/even columns) on a met2 strap dropped to the vss rail at the bottom edge; drains (16 odd
# columns) on a met2 strap = pin tail; gates tied on met1 = pin vtb.
source [file join [file dirname [info script]] .. common layout.tcl]
dp::begin tail_src

set W 1540; set L 0.25; set NF 110
set d [dp::device M7 sky130_fd_pr__nfet_01v8_lvt $W $L $NF 0 0 viagb 100]
# Ring's lower-left 0.3 um in from the left edge and 0.6 um up; the vss rail runs under its bottom side.
set d [dp::place $d M7 0.3 0.6]
lassign [dict get $d bbox] bx1 by1 bx2 by2
set cy [expr {($by1 + $by2) / 2.0}]

set g [dp::strap_gates $d right]
set b [dp::strap_sd $d [expr {$cy - 3.0}] [expr {$cy + 3.0}]]

set width [dp::ongrid [expr {[lindex $g 2] + 0.6}]]
set height [dp::ongrid [expr {$by2 + 0.3}]]
dp::rail vss 0 0.48 $width 3
# Guard-ring bottom metal down into the rail; the source strap drops to the rail through a met2 riser.
foreach gr [dict get $d guard] { if {[lindex $gr 1] < $cy} { dp::rect metal1 [lindex $gr 0] 0.2 [lindex $gr 2] [lindex $gr 3] } }
dp::drop_to_rail [lindex $b 0] 0.24

dp::pin tail metal2 [lindex $b 1] 1
dp::pin vtb metal1 $g 2
dp::finish tail_src $width $height
