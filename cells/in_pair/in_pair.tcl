# in_pair: the gain stage's input pair (schematic in_pair.sch).
# M1: outn inp tail tail, M2: outp inn tail tail; nfet_01v8_lvt W 112 L 0.15, each split in two halves of
# 8 fingers (W 56) placed A B B A (common centroid in x) between two dummies (MD1, MD2: 2 fingers, every
# terminal on tail). Body = tail: one deep-n-well pocket (n-well ring labelled vdd_ring, strapped to VDD by the
# compiler). met2 straps: tail (all sources, dummies whole), outn (A drains), outp (B drains); the A gates
# join in met2 over the top gate bars (inp), the B gates over the bottom gate bars (inn). Every A/B finger's gate
# is contacted at both ends (dp::gate_rows; issue 36, docs/gate-resistance.md); the dummies keep the generator's pads.
source [file join [file dirname [info script]] .. common layout.tcl]
dp::begin in_pair

set L 0.15; set e 2.6; set gap 0.9
set order {MD1 D MA1 A MB1 B MB2 B MA2 A MD2 D}
set x [expr {$e + 0.6}]
set devs {}
foreach {inst kind} $order {
    if {$kind eq "D"} { set w 14; set nf 2 } else { set w 56; set nf 8 }
    set d [dp::device $inst sky130_fd_pr__nfet_01v8_lvt $w $L $nf 0 0 viagb 100]
    set d [dp::place $d $inst $x $e]
    if {$kind ne "D"} { set d [dp::gate_rows $d] }
    dict set d kind $kind
    lappend devs $d
    set x [expr {[dp::bb $d 2] + $gap}]
}
set cy [dp::centre_y [lindex $devs 1]]
set xl [expr {[dp::bb [lindex $devs 0] 0] + 0.3}]
set xr [expr {[dp::bb [lindex $devs end] 2] - 0.3}]

# Bars (met2, 0.8 tall, two via rows): tail low, outn middle-high, outp high.
set yt [expr {$cy - 1.6}]; set yn [expr {$cy + 0.2}]; set yp [expr {$cy + 1.8}]
foreach y [list $yt $yn $yp] { dp::rect metal2 $xl [expr {$y - 0.4}] $xr [expr {$y + 0.4}] }
set ytopg ""; set ybotg ""
set i 0
foreach d $devs {
    set side [expr {$i < 3 ? "right" : "left"}]
    set g [dp::strap_gates $d $side]
    set gx [expr {([lindex $g 0] + [lindex $g 2]) / 2.0}]
    switch [dict get $d kind] {
        D {
            dp::col_vias $d 2 $yt 2
            # Dummy gate: its riser crosses the tail bar; one via ties it.
            dp::via1 $gx $yt
        }
        A { dp::col_vias $d 0 $yt 2; dp::col_vias $d 1 $yn 2; set ytopg [dp::gate_via $d gtop $gx]; lappend ax $gx }
        B { dp::col_vias $d 0 $yt 2; dp::col_vias $d 1 $yp 2; set ybotg [dp::gate_via $d gbot $gx]; lappend bx $gx }
    }
    # Body tie: the ring's bottom metal to tail through met2 risers.
    foreach gr [dict get $d guard] {
        if {[lindex $gr 1] < $cy} {
            set yb [expr {([lindex $gr 1] + [lindex $gr 3]) / 2.0}]
            set xm [expr {([lindex $gr 0] + [lindex $gr 2]) / 2.0}]
            dp::via1 $xm $yb
            dp::rect metal2 [expr {$xm - 0.16}] [expr {$yb - 0.16}] [expr {$xm + 0.16}] [expr {$yt + 0.4}]
        }
    }
    incr i
}
# Gate lines in met2 at the gate-pad heights: inp over the top pads (A1 to A2), inn over the bottom (B1 to B2).
set gin [list [expr {[lindex $ax 0] - 0.16}] [expr {$ytopg - 0.16}] [expr {[lindex $ax end] + 0.16}] [expr {$ytopg + 0.16}]]
set gip [list [expr {[lindex $bx 0] - 0.16}] [expr {$ybotg - 0.16}] [expr {[lindex $bx end] + 0.16}] [expr {$ybotg + 0.16}]]
dp::rect metal2 {*}$gin
dp::rect metal2 {*}$gip

set width [dp::ongrid [expr {[dp::bb [lindex $devs end] 2] + 0.6 + $e}]]
set height [dp::ongrid [expr {[dp::bb [lindex $devs 0] 3] + $e}]]
set tap [dp::dnw_pocket 1.43 1.43 [expr {$width - 1.43}] [expr {$height - 1.43}]]
box [dp::um [lindex $tap 0]] [dp::um [lindex $tap 1]] [dp::um [expr {[lindex $tap 0] + 0.4}]] [dp::um [expr {[lindex $tap 1] + 0.4}]]
label vdd_ring c metal1

dp::pin inp metal2 $gin 1
dp::pin inn metal2 $gip 2
dp::pin outp metal2 [list $xl [expr {$yp - 0.4}] $xr [expr {$yp + 0.4}]] 3
dp::pin outn metal2 [list $xl [expr {$yn - 0.4}] $xr [expr {$yn + 0.4}]] 4
dp::pin tail metal2 [list $xl [expr {$yt - 0.4}] $xr [expr {$yt + 0.4}]] 5
dp::finish in_pair $width $height
