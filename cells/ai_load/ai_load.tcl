# ai_load: the active-inductor load's source followers (schematic ai_load.sch).
# M3: vdd g3 outn outn, M4: vdd g4 outp outp; nfet_01v8_lvt W 70 (20 fingers of 3.5) L 0.15. Each body is its own
# source, so each sits in its own isolated p-well: one deep-n-well pocket split by an n-well stripe. The
# pocket's n-well ring is the vdd pin; the drains (odd columns) climb to it in met2. Sources (even columns) on
# met2 straps outn/outp with the p-tap rings (the body ties) joined to them; gates tied on met1 = g3/g4.
source [file join [file dirname [info script]] .. common layout.tcl]
dp::begin ai_load

set W 70; set L 0.15; set NF 20; set e 2.6
set m3 [dp::device M3 sky130_fd_pr__nfet_01v8_lvt $W $L $NF 0 0 viagb 100]
set m3 [dp::place $m3 M3 [expr {$e + 0.6}] $e]
# 3.2 um between the two rings holds the 1.0 um n-well stripe with 1.1 um clear each side.
set m4 [dp::device M4 sky130_fd_pr__nfet_01v8_lvt $W $L $NF 0 0 viagb 100]
set m4 [dp::place $m4 M4 [expr {[dp::bb $m3 2] + 3.2}] $e]
set cy [dp::centre_y $m3]

set g3 [dp::strap_gates $m3 left]
set g4 [dp::strap_gates $m4 right]
set b3 [dp::strap_sd $m3 [expr {$cy - 1.2}] [expr {$cy + 1.2}]]
set b4 [dp::strap_sd $m4 [expr {$cy - 1.2}] [expr {$cy + 1.2}]]
foreach m [list $m3 $m4] b [list $b3 $b4] {
    foreach gr [dict get $m guard] {
        if {[lindex $gr 1] < $cy} { dp::drop_to_rail [lindex $b 0] [expr {([lindex $gr 1] + [lindex $gr 3]) / 2.0}] }
    }
}

set width [dp::ongrid [expr {[dp::bb $m4 2] + 0.6 + $e}]]
set height [dp::ongrid [expr {[dp::bb $m3 3] + $e}]]
set tap [dp::dnw_pocket 1.43 1.43 [expr {$width - 1.43}] [expr {$height - 1.43}]]
# The stripe that splits the p-well, from ring to ring.
set sx [expr {([dp::bb $m3 2] + [dp::bb $m4 0]) / 2.0}]
dp::rect nwell [expr {$sx - 0.5}] 1.0 [expr {$sx + 0.5}] [expr {$height - 1.0}]
# Drain straps up to the ring's top metal (vdd).
set ytap [expr {[lindex $tap 3] - 0.2}]
foreach b [list $b3 $b4] {
    set bar [lindex $b 1]
    set x [expr {([lindex $bar 0] + [lindex $bar 2]) / 2.0}]
    dp::rect metal2 [expr {$x - 0.16}] [lindex $bar 1] [expr {$x + 0.16}] [expr {$ytap + 0.16}]
    dp::via1 $x $ytap
}

dp::pin g3 metal1 $g3 3
dp::pin g4 metal1 $g4 4
dp::pin outp metal2 [lindex $b4 0] 1
dp::pin outn metal2 [lindex $b3 0] 2
dp::pin vdd metal1 [list [lindex $tap 0] [expr {[lindex $tap 3] - 0.4}] [lindex $tap 2] [lindex $tap 3]] 5 power
dp::finish ai_load $width $height
