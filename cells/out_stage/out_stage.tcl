# out_stage: the open-drain / differential output switch pair (schematic out_stage.sch).
# M1: outn inp s s, M2: outp inn s s; nfet_01v8_lvt W 96 (16 fingers of 6) L 0.15. Body = s (the modulation
# DAC's node), so both sit in one isolated p-well: a deep n-well pocket whose n-well ring is tapped in met1
# (label vdd_ring: the compiler straps it to VDD). Drains and the s node carry the modulation current (up to
# 8 mA): 2 um met2 straps with three via1 per column.
source [file join [file dirname [info script]] .. common layout.tcl]
dp::begin out_stage

set W 96; set L 0.15; set NF 16
# Device rings start 2.6 um in from the cell edge: 0.4 + 1.03 of n-well ring, then 1.17 um clear to the p-taps.
set e 2.6
set m1 [dp::device M1 sky130_fd_pr__nfet_01v8_lvt $W $L $NF 0 0 viagb 100 viagt 100]
set m1 [dp::place $m1 M1 [expr {$e + 0.6}] $e]
set m2 [dp::device M2 sky130_fd_pr__nfet_01v8_lvt $W $L $NF 0 0 viagb 100 viagt 100]
set m2 [dp::place $m2 M2 [expr {[dp::bb $m1 2] + 1.4}] $e]
set cy [dp::centre_y $m1]

set g1 [dp::strap_gates $m1 left]
set g2 [dp::strap_gates $m2 right]
# s: one 2 um strap across both devices below the centre; drains on 2 um straps above it.
set b1 [dp::strap_sd $m1 [expr {$cy - 1.4}] [expr {$cy + 1.4}] "" "" 2.0]
set b2 [dp::strap_sd $m2 [expr {$cy - 1.4}] [expr {$cy + 1.4}] "" "" 2.0]
set sbar [list [lindex [lindex $b1 0] 0] [lindex [lindex $b1 0] 1] [lindex [lindex $b2 0] 2] [lindex [lindex $b1 0] 3]]
dp::rect metal2 {*}$sbar
# Body ties: each ring's bottom metal joins s through met2 risers.
foreach m [list $m1 $m2] b [list $b1 $b2] {
    foreach gr [dict get $m guard] {
        if {[lindex $gr 1] < $cy} { dp::drop_to_rail [lindex $b 0] [expr {([lindex $gr 1] + [lindex $gr 3]) / 2.0}] }
    }
}

set x2 [expr {[dp::bb $m2 2] + 0.6 + $e}]
set y2 [expr {[dp::bb $m1 3] + $e}]
set width [dp::ongrid $x2]; set height [dp::ongrid $y2]
set tap [dp::dnw_pocket 1.43 1.43 [expr {$width - 1.43}] [expr {$height - 1.43}]]
box [dp::um [lindex $tap 0]] [dp::um [lindex $tap 1]] [dp::um [expr {[lindex $tap 0] + 0.4}]] [dp::um [expr {[lindex $tap 1] + 0.4}]]
label vdd_ring c metal1

dp::pin inp metal1 $g1 1
dp::pin inn metal1 $g2 2
dp::pin outp metal2 [lindex $b2 1] 3
dp::pin outn metal2 [lindex $b1 1] 4
dp::pin s metal2 $sbar 5
dp::finish out_stage $width $height
