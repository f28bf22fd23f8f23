# out_stage: the open-drain / differential output switch pair (schematic out_stage.sch).
# M1: outn inp s s, M2: outp inn s s; nfet_01v8_lvt W 120 (16 fingers of 7.5, each gate contacted at both ends) L 0.15. Body = s (the modulation
# DAC's node), so both sit in one isolated p-well: a deep n-well pocket whose n-well ring is tapped in met1
# (label vdd_ring: the compiler straps it to VDD). Drains and the s node carry the modulation current (up to
# 8.5 mA): 2 um met2 straps with three via1 per column.
source [file join [file dirname [info script]] .. common layout.tcl]
dp::begin out_stage

set W 120; set L 0.15; set NF 16
# Device rings start 2.6 um in from the cell edge: 0.4 + 1.03 of n-well ring, then 1.17 um clear to the p-taps.
set e 2.6
# s: one 2 um strap across both devices below the centre (the rings join it: body = s); drains on 2 um straps.
set p [dp::switch_pair sky130_fd_pr__nfet_01v8_lvt $W $L $NF [expr {$e + 0.6}] $e 2.0 viagt 100]
set m1 [dict get $p ma]; set m2 [dict get $p mb]

set x2 [expr {[dp::bb $m2 2] + 0.6 + $e}]
set y2 [expr {[dp::bb $m1 3] + $e}]
set width [dp::ongrid $x2]; set height [dp::ongrid $y2]
set tap [dp::dnw_pocket 1.43 1.43 [expr {$width - 1.43}] [expr {$height - 1.43}]]
box [dp::um [lindex $tap 0]] [dp::um [lindex $tap 1]] [dp::um [expr {[lindex $tap 0] + 0.4}]] [dp::um [expr {[lindex $tap 1] + 0.4}]]
label vdd_ring c metal1

dp::pin inp metal1 [dict get $p ga] 1
dp::pin inn metal1 [dict get $p gb] 2
dp::pin outp metal2 [dict get $p db] 3
dp::pin outn metal2 [dict get $p da] 4
dp::pin s metal2 [dict get $p src] 5
dp::finish out_stage $width $height
