# dial-peak layout helpers for the leaf-cell drawing scripts (Magic Tcl, sky130A).
# A device is drawn by the kit's generator (a process tool); the straps, taps, pins and placement are ours.
# All coordinates are in microns ("um" suffix on every box), origin at the cell's lower-left corner.

namespace eval dp {
    # Placement grid of every leaf cell (outline, rails, pins snap to it).
    variable GRID 0.46
    # Rules used by the straps (sky130 periphery rules, microns).
    variable M1W 0.23 ;  # met1 bar width (>= 0.14, wide enough for a via1)
    variable M2W 0.32 ;  # met2 bar width (via1 contact 0.26 + 0.03 each side: met2.5)
    variable VIA 0.26 ;  # Magic via1 contact square (0.15 cut + 0.055 enclosure each side)
    variable SP  0.28 ;  # spacing kept between unrelated metal shapes (rule 0.14; margin)
}

proc dp::um {v} { return "[format %.3f $v]um" }

proc dp::rect {layer x1 y1 x2 y2} {
    box [dp::um $x1] [dp::um $y1] [dp::um $x2] [dp::um $y2]
    paint $layer
}

# Snap a value up to the placement grid.
proc dp::ongrid {v} {
    variable GRID
    return [expr {ceil($v / $GRID - 1e-9) * $GRID}]
}

# Parse a generated device's .mag: metal1 and locali rectangles, in microns, device-centred.
proc dp::_magrects {file layer} {
    set fh [open $file r]; set txt [read $fh]; close $fh
    set scale 0.01
    if {[regexp {magscale 1 2} $txt]} { set scale 0.005 }
    set out {}; set on 0
    foreach line [split $txt "\n"] {
        if {[string match "<< * >>" $line]} { set on [expr {$line eq "<< $layer >>"}]; continue }
        if {$on && [lindex $line 0] eq "rect"} {
            lappend out [lmap v [lrange $line 1 4] {expr {$v * $scale}}]
        }
    }
    return $out
}

# Draw one multi-finger device with the generator and place its centre at (x, y).
# Returns a dict: cols (list of {x1 y1 x2 y2} S/D met1 columns, left to right),
# gtop/gbot (gate met1 pads), bbox (instance outline), all in parent microns.
proc dp::device {inst dev w l nf x y args} {
    return [dp::_generate $inst $dev [list w [expr {double($w) / $nf}] l $l nf $nf guard 1 {*}$args] $x $y]
}

# A poly resistor (w, l in microns) in its p-tap guard ring (met1 on the ring's bottom side), centred at (x, y).
proc dp::resistor {inst dev w l x y args} {
    return [dp::_generate $inst $dev [list w $w l $l guard 1 viagb 100 {*}$args] $x $y]
}

proc dp::_generate {inst dev params x y} {
    set cell [magic::gencell_makecell sky130::$dev {*}$params]
    set parent [cellname list self]
    load $cell
    save $cell
    load $parent
    box [dp::um $x] [dp::um $y] [dp::um $x] [dp::um $y]
    getcell $cell child 0 0
    identify $inst
    set m1 [dp::_magrects $cell.mag metal1]
    set hmax 0
    foreach r $m1 { set h [expr {[lindex $r 3] - [lindex $r 1]}]; if {$h > $hmax} { set hmax $h } }
    set cols {}; set gtop {}; set gbot {}; set guard {}
    # The generator draws each metal1 shape as a frame of rectangles; keep the enclosing ones. Columns are the
    # tallest shapes; gate pads sit just above or below them; anything further out is the guard ring's metal.
    set ctop [expr {$hmax / 2.0}]
    set all {}
    foreach r [dp::_outer $m1] {
        lassign $r x1 y1 x2 y2
        lappend all [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
    }
    foreach r [dp::_outer $m1] {
        lassign $r x1 y1 x2 y2
        set s [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
        if {$y2 - $y1 > 0.9 * $hmax} {
            lappend cols $s
        } elseif {$y1 >= $ctop && $y1 < $ctop + 0.4} {
            lappend gtop $s
        } elseif {$y2 <= -$ctop && $y2 > -$ctop - 0.4} {
            lappend gbot $s
        } else {
            lappend guard $s
        }
    }
    set cols [lsort -real -index 0 $cols]
    select cell $inst
    set bb [lmap v [box values] {expr {$v * 0.005}}]
    select clear
    return [dict create cell $cell m1 $all guard $guard cols $cols gtop [lsort -real -index 0 $gtop] gbot [lsort -real -index 0 $gbot] bbox $bb origin [list $x $y]]
}

# Merge the generator's frame rectangles of one layer into their bounding boxes (touching pieces joined).
proc dp::_outer {rects} {
    set groups {}
    foreach r $rects {
        set merged 0
        for {set i 0} {$i < [llength $groups]} {incr i} {
            lassign [lindex $groups $i] a b c d
            lassign $r x1 y1 x2 y2
            if {$x1 <= $c && $x2 >= $a && $y1 <= $d && $y2 >= $b} {
                lset groups $i [list [expr {min($a,$x1)}] [expr {min($b,$y1)}] [expr {max($c,$x2)}] [expr {max($d,$y2)}]]
                set merged 1; break
            }
        }
        if {!$merged} { lappend groups $r }
    }
    return $groups
}

# Gate contacts at both ends of every finger. Below L 0.26 the generator alternates one poly contact a finger, top
# and bottom (two contact pads side by side would break poly spacing at this finger pitch), so each finger is fed
# from one end. Here each pad row becomes one poly bar across every finger's end (the fingers' own end caps
# reach into it), with a poly contact, li and mcon on every finger: each finger is then contacted at both ends.
# Returns the device dict with every finger's met1 pad in gtop / gbot (strap_gates joins them).
proc dp::gate_rows {d} {
    lassign [dict get $d origin] ox oy
    set pcs [dp::_magrects [dict get $d cell].mag polycont]
    if {![llength $pcs]} { error "gate_rows: [dict get $d cell] has no poly contacts" }
    set xs [lsort -real -unique [lmap r $pcs {expr {([lindex $r 0] + [lindex $r 2]) / 2.0}}]]
    foreach {key sel} {gtop 1 gbot -1} {
        set row {}
        foreach r $pcs { if {[lindex $r 1] * $sel > 0} { lappend row $r } }
        lassign [lindex $row 0] - y1 - y2
        set y1 [expr {$y1 + $oy}]; set y2 [expr {$y2 + $oy}]
        set xa [expr {[lindex $xs 0] + $ox}]; set xb [expr {[lindex $xs end] + $ox}]
        dp::rect poly [expr {$xa - 0.165}] [expr {$y1 - 0.08}] [expr {$xb + 0.165}] [expr {$y2 + 0.08}]
        dp::rect locali [expr {$xa - 0.165}] $y1 [expr {$xb + 0.165}] $y2
        set pads {}
        foreach x $xs {
            set x [expr {$x + $ox}]
            dp::rect polycont [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
            dp::rect viali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
            dp::rect metal1 [expr {$x - 0.145}] [expr {$y1 - 0.03}] [expr {$x + 0.145}] [expr {$y2 + 0.03}]
            lappend pads [list [expr {$x - 0.145}] [expr {$y1 - 0.03}] [expr {$x + 0.145}] [expr {$y2 + 0.03}]]
        }
        dict set d $key $pads
    }
    return $d
}

# Tie the gate pads: one met1 bar over the top pads, one over the bottom pads, joined by a met1 riser beside
# the last column on `side` (left or right). Returns the riser rectangle (a place to land the gate pin).
proc dp::strap_gates {d side} {
    variable M1W
    set cols [dict get $d cols]
    set top [dict get $d gtop]; set bot [dict get $d gbot]
    if {$side eq "right"} {
        set rx1 [expr {[lindex [lindex $cols end] 2] + 0.17}]
    } else {
        set rx1 [expr {[lindex [lindex $cols 0] 0] - 0.17 - $M1W}]
    }
    set rx2 [expr {$rx1 + $M1W}]
    set ty1 [expr {min([lindex [lindex $top 0] 1], 1e9)}]
    set ty2 [lindex [lindex $top 0] 3]
    set by1 [lindex [lindex $bot 0] 1]; set by2 [lindex [lindex $bot 0] 3]
    foreach {pads y1 y2} [list $top $ty1 $ty2 $bot $by1 $by2] {
        if {![llength $pads]} continue
        set xa [expr {min([lindex [lindex $pads 0] 0], $rx1)}]
        set xb [expr {max([lindex [lindex $pads end] 2], $rx2)}]
        dp::rect metal1 $xa $y1 $xb $y2
    }
    set ylo [expr {[llength $bot] ? $by1 : $ty1}]
    set yhi [expr {[llength $top] ? $ty2 : $by2}]
    dp::rect metal1 $rx1 $ylo $rx2 $yhi
    return [list $rx1 $ylo $rx2 $yhi]
}

# A via1 centred on (x, y).
# The met1 landing is stretched to 0.32 in y: via.5a wants 0.085 of met1 beyond the cut in one direction.
proc dp::via1 {x y} {
    variable VIA
    set h [expr {$VIA / 2.0}]
    dp::rect metal1 [expr {$x - $h}] [expr {$y - 0.16}] [expr {$x + $h}] [expr {$y + 0.16}]
    dp::rect via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Strap the source/drain columns in met2: columns 0, 2, 4... on a bar centred at y_even, columns 1, 3... on a
# bar at y_odd, each bar bw tall (default one via row) with a via1 every 0.5 um up the column inside it.
# The bars run from x1 to x2 (default: the device's column span). Returns {even_bar odd_bar}.
proc dp::strap_sd {d y_even y_odd {x1 ""} {x2 ""} {bw ""}} {
    variable M2W
    if {$bw eq ""} { set bw $M2W }
    set cols [dict get $d cols]
    if {$x1 eq ""} { set x1 [expr {[lindex [lindex $cols 0] 0] - 0.02}] }
    if {$x2 eq ""} { set x2 [expr {[lindex [lindex $cols end] 2] + 0.02}] }
    set nv [expr {max(1, int(floor(($bw - 0.06) / 0.5)) + 0)}]
    set bars {}
    foreach {par y} [list 0 $y_even 1 $y_odd] {
        set i 0
        foreach c $cols {
            if {$i % 2 == $par} {
                for {set k 0} {$k < $nv} {incr k} {
                    dp::via1 [expr {([lindex $c 0] + [lindex $c 2]) / 2.0}] [expr {$y + ($k - ($nv - 1) / 2.0) * 0.5}]
                }
            }
            incr i
        }
        set b [list $x1 [expr {$y - $bw / 2.0}] $x2 [expr {$y + $bw / 2.0}]]
        dp::rect metal2 {*}$b
        lappend bars $b
    }
    return $bars
}

# A pin: label `name` on `layer` over the rectangle, made a port (order = index).
proc dp::pin {name layer rect index {use signal}} {
    box [dp::um [lindex $rect 0]] [dp::um [lindex $rect 1]] [dp::um [lindex $rect 2]] [dp::um [lindex $rect 3]]
    label $name c $layer
    port make $index
    port use $use
    port class bidirectional
}

# Open a leaf cell for drawing (everything in microns from here on; `snap internal` so box values are exact).
proc dp::begin {cell} {
    magic::snap internal
    # Start from nothing: the cell and its generated device cells are outputs of this script.
    file delete -force $cell.mag {*}[glob -nocomplain sky130_fd_pr__*.mag]
    load $cell -force
}

# Close the drawing: outline on the grid (a boundary `comment` box is not painted; the FIXED_BBOX property
# carries the outline the compiler abuts on), then write the cell and the generated device cells beside it.
proc dp::finish {cell x2 y2} {
    set x2 [dp::ongrid $x2]; set y2 [dp::ongrid $y2]
    property FIXED_BBOX "0 0 [expr {round($x2 / 0.005)}] [expr {round($y2 / 0.005)}]"
    save $cell
    writeall force
    puts "OUTLINE $cell $x2 $y2"
}

# A horizontal power rail across the whole cell width in met1 (abuts the neighbour's rail).
proc dp::rail {name y1 y2 width index} {
    dp::rect metal1 0 $y1 $width $y2
    dp::pin $name metal1 [list 0 $y1 $width $y2] $index power
}

# The same device dict with every coordinate moved by (dx, dy) (after `move` of the instance).
proc dp::shifted {d dx dy} {
    set mv {{r dx dy} {list [expr {[lindex $r 0] + $dx}] [expr {[lindex $r 1] + $dy}] [expr {[lindex $r 2] + $dx}] [expr {[lindex $r 3] + $dy}]}}
    foreach key {cols gtop gbot guard m1} {
        dict set d $key [lmap r [dict get $d $key] {apply $mv $r $dx $dy}]
    }
    dict set d bbox [apply $mv [dict get $d bbox] $dx $dy]
    if {[dict exists $d origin]} {
        lassign [dict get $d origin] ox oy
        dict set d origin [list [expr {$ox + $dx}] [expr {$oy + $dy}]]
    }
    return $d
}

# Drop a met2 strap to a met1 rail whose via row is centred at y_rail: met2 risers at both ends of the strap
# (and one per 10 um between), each with a via1 on the rail.
proc dp::drop_to_rail {bar y_rail} {
    lassign $bar x1 y1 x2 y2
    set n [expr {max(2, int(ceil(($x2 - $x1) / 10.0)) + 1)}]
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$x1 + 0.16 + ($x2 - $x1 - 0.32) * $i / ($n - 1)}]
        dp::rect metal2 [expr {$x - 0.16}] [expr {min($y_rail, $y1) - 0.16}] [expr {$x + 0.16}] [expr {max($y_rail, $y2)}]
        dp::via1 $x $y_rail
    }
}

# Move a placed device so its outline's lower-left corner is at (x, y); returns the moved dict.
proc dp::place {d inst x y} {
    lassign [dict get $d bbox] bx1 by1
    select cell $inst
    move to [dp::um $x] [dp::um $y]
    select clear
    return [dp::shifted $d [expr {$x - $bx1}] [expr {$y - $by1}]]
}

proc dp::centre_y {d} { lassign [dict get $d bbox] x1 y1 x2 y2; return [expr {($y1 + $y2) / 2.0}] }
proc dp::bb {d i} { return [lindex [dict get $d bbox] $i] }

# Paint a rectangular ring of `layer` between the outer rectangle and the same rectangle shrunk by w.
proc dp::ring {layer x1 y1 x2 y2 w} {
    dp::rect $layer $x1 $y1 $x2 [expr {$y1 + $w}]
    dp::rect $layer $x1 [expr {$y2 - $w}] $x2 $y2
    dp::rect $layer $x1 $y1 [expr {$x1 + $w}] $y2
    dp::rect $layer [expr {$x2 - $w}] $y1 $x2 $y2
}

# An isolated p-well: deep n-well over the rectangle (the devices inside keep their own p-tap rings, which
# are the isolated well's body tie) and the n-well ring that closes it (0.4 um outside, 1.03 um inside the
# deep n-well edge: nwell.5a/7), with an n-tap ring in li and met1 so the ring can be tied to VDD.
# Returns the met1 tap ring's outer rectangle and its width.
proc dp::dnw_pocket {x1 y1 x2 y2} {
    dp::rect dnwell $x1 $y1 $x2 $y2
    set o 0.4; set i 1.03
    dp::ring nwell [expr {$x1 - $o}] [expr {$y1 - $o}] [expr {$x2 + $o}] [expr {$y2 + $o}] [expr {$o + $i}]
    # Tap ring centred on the nwell ring: n+ tap 0.6 wide, contact 0.17, li and met1 0.4.
    set c [expr {($i - $o) / 2.0}]
    set tx1 [expr {$x1 - $o + 0.415}]; set ty1 [expr {$y1 - $o + 0.415}]
    set tx2 [expr {$x2 + $o - 0.415}]; set ty2 [expr {$y2 + $o - 0.415}]
    dp::ring nsubdiff $tx1 $ty1 $tx2 $ty2 0.6
    dp::ring nsubdiffcont [expr {$tx1 + 0.215}] [expr {$ty1 + 0.215}] [expr {$tx2 - 0.215}] [expr {$ty2 - 0.215}] 0.17
    dp::ring locali [expr {$tx1 + 0.1}] [expr {$ty1 + 0.1}] [expr {$tx2 - 0.1}] [expr {$ty2 - 0.1}] 0.4
    dp::ring viali [expr {$tx1 + 0.215}] [expr {$ty1 + 0.215}] [expr {$tx2 - 0.215}] [expr {$ty2 - 0.215}] 0.17
    dp::ring metal1 [expr {$tx1 + 0.1}] [expr {$ty1 + 0.1}] [expr {$tx2 - 0.1}] [expr {$ty2 - 0.1}] 0.4
    return [list [expr {$tx1 + 0.1}] [expr {$ty1 + 0.1}] [expr {$tx2 - 0.1}] [expr {$ty2 - 0.1}]]
}

# via1 rows on the columns of one parity (0: even, 1: odd, 2: all) of a device, centred at y, nv vias high.
proc dp::col_vias {d parity y {nv 1}} {
    set i 0
    foreach c [dict get $d cols] {
        if {$parity == 2 || $i % 2 == $parity} {
            for {set k 0} {$k < $nv} {incr k} {
                dp::via1 [expr {([lindex $c 0] + [lindex $c 2]) / 2.0}] [expr {$y + ($k - ($nv - 1) / 2.0) * 0.5}]
            }
        }
        incr i
    }
}

# A via1 on a gate strap bar (top or bottom pads' bar) at x, so a met2 line at the pads' height can join it.
proc dp::gate_via {d which x} {
    set p [lindex [dict get $d $which] 0]
    dp::via1 $x [expr {([lindex $p 1] + [lindex $p 3]) / 2.0}]
    return [expr {([lindex $p 1] + [lindex $p 3]) / 2.0}]
}

# A poly resistor's two terminal pads {bottom top} (met1, from the generator), in parent microns.
proc dp::res_pads {d} {
    set hmax 0
    foreach r [dict get $d m1] { set h [expr {[lindex $r 3] - [lindex $r 1]}]; if {$h > $hmax} { set hmax $h } }
    set pads {}
    foreach r [dict get $d m1] { if {[lindex $r 3] - [lindex $r 1] > 0.9 * $hmax} { lappend pads $r } }
    return [lsort -real -index 1 $pads]
}

# A switching pair with a shared source in one isolated p-well (out_stage, pre_driver): two devices side by
# side with the lower-left of the first ring at (x, y), gates on risers at the outer sides, sources on one met2
# bar below the centre (the body: each p-tap ring joins it), drains on separate bars above it; bars bw tall.
# Returns a dict: ma mb (device dicts), ga gb (gate risers), da db (drain bars), src (source bar).
proc dp::switch_pair {dev w l nf x y bw args} {
    set ma [dp::device M1 $dev $w $l $nf 0 0 viagb 100 {*}$args]
    set ma [dp::place $ma M1 $x $y]
    set mb [dp::device M2 $dev $w $l $nf 0 0 viagb 100 {*}$args]
    set mb [dp::place $mb M2 [expr {[dp::bb $ma 2] + 1.4}] $y]
    set ma [dp::gate_rows $ma]; set mb [dp::gate_rows $mb]
    set cy [dp::centre_y $ma]
    set ga [dp::strap_gates $ma left]
    set gb [dp::strap_gates $mb right]
    set ba [dp::strap_sd $ma [expr {$cy - 1.4}] [expr {$cy + 1.4}] "" "" $bw]
    set bb [dp::strap_sd $mb [expr {$cy - 1.4}] [expr {$cy + 1.4}] "" "" $bw]
    set src [list [lindex [lindex $ba 0] 0] [lindex [lindex $ba 0] 1] [lindex [lindex $bb 0] 2] [lindex [lindex $ba 0] 3]]
    dp::rect metal2 {*}$src
    foreach m [list $ma $mb] b [list $ba $bb] {
        foreach gr [dict get $m guard] {
            if {[lindex $gr 1] < $cy} { dp::drop_to_rail [lindex $b 0] [expr {([lindex $gr 1] + [lindex $gr 3]) / 2.0}] }
        }
    }
    return [dict create ma $ma mb $mb ga $ga gb $gb da [lindex $ba 1] db [lindex $bb 1] src $src]
}

# A via2 centred on (x, y) with its met2 and met3 landings.
proc dp::via2 {x y} {
    dp::rect metal2 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    dp::rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    dp::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Column centre x of column i of a device.
proc dp::col_x {d i} {
    set c [lindex [dict get $d cols] $i]
    return [expr {([lindex $c 0] + [lindex $c 2]) / 2.0}]
}

# A met2 stub from a via1 on column i of device d (at y_on) to a via2 on a met3 line at y_to; with jog != 0
# the stub first runs jog microns sideways (to clear a neighbouring column's stub), then up.
proc dp::col_to_met3 {d i y_on y_to {jog 0}} {
    set x0 [dp::col_x $d $i]
    set x [expr {$x0 + $jog}]
    dp::via1 $x0 $y_on
    dp::rect metal2 [expr {min($x0, $x) - 0.16}] [expr {$y_on - 0.16}] [expr {max($x0, $x) + 0.16}] [expr {$y_on + 0.16}]
    dp::rect metal2 [expr {$x - 0.16}] [expr {min($y_on, $y_to) - 0.16}] [expr {$x + 0.16}] [expr {max($y_on, $y_to) + 0.16}]
    dp::via2 $x $y_to
}

# Grow a lone generator gate pad (met1 0.29 x 0.23) to meet met1 minimum area (met1.6), away from the
# device (dir -1: a bottom pad grows down, +1: a top pad grows up).
proc dp::pad_area {pad dir} {
    lassign $pad x1 y1 x2 y2
    if {$dir < 0} { dp::rect metal1 $x1 [expr {$y1 - 0.13}] $x2 $y2 } else { dp::rect metal1 $x1 $y1 $x2 [expr {$y2 + 0.13}] }
}

# A met2 stub from a via1 on column i of device d (at y_on) to a via1 on a met1 rail at y_rail.
proc dp::col_to_rail {d i y_on y_rail} {
    set x [dp::col_x $d $i]
    dp::via1 $x $y_on
    dp::rect metal2 [expr {$x - 0.16}] [expr {min($y_on, $y_rail) - 0.16}] [expr {$x + 0.16}] [expr {max($y_on, $y_rail) + 0.16}]
    dp::via1 $x $y_rail
}

# A vertical met2 line at x from y1 to y2 (0.32 wide).
proc dp::vline2 {x y1 y2} {
    dp::rect metal2 [expr {$x - 0.16}] [expr {min($y1, $y2) - 0.16}] [expr {$x + 0.16}] [expr {max($y1, $y2) + 0.16}]
}

# --- A row of devices wired through met3 tracks (the bias cell) ---------------------------------------------
# Each device is placed with its centre on y = cy. Its even columns are strapped in met2 below the centre and
# leave downward (from the strap's left end), its odd columns above the centre and leave upward (from the
# strap's middle); the gate leaves upward from the top gate bar, drawn out past column 0; a body that is not a
# rail leaves upward from the ring's top metal, drawn out past the device's right edge. A body on vss/vdd goes straight in met1 to
# the rail. Every leaving terminal is a met2 stub to a via2 on its net's met3 track (one per net and side).
# spec entry: {inst device w l nf even odd gate body {generator args}}
proc dp::row_device {entry x cy} {
    lassign $entry inst dev w l nf even odd gate body extra
    set tap [expr {[string match *pfet* $dev] ? "viagt 100" : "viagb 100"}]
    if {$body ne "vss" && $body ne "vdd"} { set tap "viagt 100" }
    set d [dp::device $inst $dev $w $l $nf 0 0 {*}$tap {*}$extra]
    set h [expr {[dp::bb $d 3] - [dp::bb $d 1]}]
    set d [dp::place $d $inst $x [expr {$cy - $h / 2.0}]]
    set g [dp::strap_gates $d right]
    set legs {}
    if {$nf == 1} {
        # One column each side, no strap: a via on each, staggered by 0.5 um when the columns are close.
        set s [expr {[dp::col_x $d 1] - [dp::col_x $d 0] < 0.8 ? 0.25 : 0.0}]
        dp::via1 [dp::col_x $d 0] [expr {$cy - $s}]
        dp::via1 [dp::col_x $d 1] [expr {$cy + $s}]
        lappend legs [list $even down [dp::col_x $d 0] [expr {$cy - $s}]]
        lappend legs [list $odd up [dp::col_x $d 1] [expr {$cy + $s}]]
    } else {
        set q [expr {double($w) / $nf / 4.0}]
        set b [dp::strap_sd $d [expr {$cy - $q}] [expr {$cy + $q}]]
        lappend legs [list $even down [expr {[lindex [lindex $b 0] 0] + 0.16}] [expr {$cy - $q}]]
        lappend legs [list $odd up [expr {([lindex [lindex $b 1] 0] + [lindex [lindex $b 1] 2]) / 2.0}] [expr {$cy + $q}]]
    }
    # Gate via half a micron left of column 0 (clear of the column's end), on the gate bar drawn out: the top
    # bar, or the bottom one when the ring's metal is on top (it would sit too close to the via).
    set side [expr {$tap eq "viagt 100" ? "gbot" : "gtop"}]
    set x0 [expr {[dp::col_x $d 0] - 0.5}]
    set pt [lindex [dict get $d $side] 0]
    dp::rect metal1 [expr {$x0 - 0.16}] [lindex $pt 1] [lindex $pt 2] [lindex $pt 3]
    lappend legs [list $gate up $x0 [dp::gate_via $d $side $x0]]
    set rings [lsort -real -index 1 [dict get $d guard]]
    if {$body eq "vss" || $body eq "vdd"} {
        dict set d rail [list $body [lindex $rings [expr {$body eq "vss" ? 0 : "end"}]]]
    } else {
        # Out along the ring's top metal past the outline, then up.
        set rt [lindex $rings end]
        set xb [expr {[dp::bb $d 2] + 0.5}]
        set yb [expr {([lindex $rt 1] + [lindex $rt 3]) / 2.0}]
        dp::rect metal1 [lindex $rt 0] [lindex $rt 1] [expr {$xb + 0.16}] [lindex $rt 3]
        dp::via1 $xb $yb
        lappend legs [list $body up $xb $yb]
    }
    dict set d legs $legs
    return $d
}

# Legs that end on a rail directly (vss going down, vdd going up) need no track.
proc dp::_direct {net side} { return [expr {($net eq "vss" && $side eq "down") || ($net eq "vdd" && $side eq "up")}] }

# The (net side) track keys a row needs, sorted.
proc dp::row_keys {devs} {
    set keys {}
    foreach d $devs {
        foreach leg [dict get $d legs] {
            lassign $leg net side
            if {![dp::_direct $net $side] && [lsearch -exact $keys "$net $side"] < 0} { lappend keys "$net $side" }
        }
    }
    return [lsort $keys]
}

# Draw the stubs and tracks for a placed row: upper tracks from yhi + 0.7 up, lower ones from ylo - 0.7 down
# (0.9 pitch), rails' via rows at y_vss / y_vdd. A net with tracks on both sides is joined by a met2 column at
# the right end (from xend, 0.7 apart); a vss track above or vdd track below drops to its rail the same way.
# Returns a dict "net side" -> {y x1 x2}.
proc dp::row_tracks {devs ylo yhi y_vss y_vdd xend} {
    set keys [dp::row_keys $devs]
    set yt {}; set iu 0; set id 0
    foreach key $keys {
        if {[lindex $key 1] eq "up"} { dict set yt $key [expr {$yhi + 0.7 + 0.9 * $iu}]; incr iu } else { dict set yt $key [expr {$ylo - 0.7 - 0.9 * $id}]; incr id }
    }
    set xs {}
    foreach d $devs {
        foreach leg [dict get $d legs] {
            lassign $leg net side x y
            if {[dp::_direct $net $side]} {
                set yr [expr {$net eq "vss" ? $y_vss : $y_vdd}]
                dp::vline2 $x $y $yr; dp::via1 $x $yr
                continue
            }
            set ytk [dict get $yt "$net $side"]
            dp::vline2 $x $y $ytk; dp::via2 $x $ytk
            dict lappend xs "$net $side" $x
        }
        if {[dict exists $d rail]} {
            lassign [dict get $d rail] rnet ring
            set yr [expr {$rnet eq "vss" ? $y_vss : $y_vdd}]
            dp::rect metal1 [lindex $ring 0] [expr {min([lindex $ring 1], $yr)}] [lindex $ring 2] [expr {max([lindex $ring 3], $yr)}]
        }
    }
    set tracks {}; set link {}
    set xl $xend
    set ups [lsearch -all -inline $keys "* up"]
    set downs [lsearch -all -inline $keys "* down"]
    foreach key [concat $ups $downs] {
        lassign $key net side
        set x1 [tcl::mathfunc::min {*}[dict get $xs $key]]
        set x2 [tcl::mathfunc::max {*}[dict get $xs $key]]
        set y [dict get $yt $key]
        set other "$net [expr {$side eq "up" ? "down" : "up"}]"
        if {$side eq "up" && [dict exists $yt $other]} {
            dp::vline2 $xl $y [dict get $yt $other]
            dp::via2 $xl $y; dp::via2 $xl [dict get $yt $other]
            set x2 $xl
            dict set link $other $xl
            set xl [expr {$xl + 0.7}]
        } elseif {$side eq "down" && [dict exists $link $key]} {
            set x2 [dict get $link $key]
        } elseif {($net eq "vss" && $side eq "up") || ($net eq "vdd" && $side eq "down")} {
            set yr [expr {$net eq "vss" ? $y_vss : $y_vdd}]
            dp::vline2 $xl $y $yr; dp::via2 $xl $y; dp::via1 $xl $yr
            set x2 $xl
            set xl [expr {$xl + 0.7}]
        }
        dp::rect metal3 [expr {$x1 - 0.25}] [expr {$y - 0.25}] [expr {$x2 + 0.25}] [expr {$y + 0.25}]
        dict set tracks $key [list $y [expr {$x1 - 0.25}] [expr {$x2 + 0.25}]]
    }
    return $tracks
}
