# offset_dac: the per-lane crossing-point (offset) trim, V(sp or sn) = VDD - code Iu R (schematic offset_dac.sch).
# Bottom band, over the vss rail: the 15 unit sinks (lvt 1/4, gate vmb) interleaved D 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 D
#   (bit k has 2^k units; D = dummy, drain and source on vss), turned a quarter turn (gate length upright) so the
#   row stays short. Sources go down in met1 to the rings' bottom metal and the rail; the rings' top metal, joined,
#   is a second vss rail between the bands. vmb is one met1 line across the gate pads. Drains climb in met2 to the
#   met3 buses c0..c3, which run over the units.
# Top band, symmetric for sp (left) and sn (right): CP (decap 16/4, nf 4), RP (res_high_po_0p35 L 1.5), then a
#   2 x 4 cluster: switches MS0..MS3 (nfet 1/0.15, gates o0..o3, their c-sides over the gaps between units so the
#   met2 drops to the buses are straight) under MP, IP, IN, MN (steering pair and the os inverter); RN, CN.
#   x (switch drains, steering sources) is a met2 bar through the switch row; sp, sn are met3 lines between the
#   cluster's rows; vdd is the rail on top.
source [file join [file dirname [info script]] .. common layout.tcl]
namespace eval od {}

# A unit sink turned 90 degrees clockwise ((x, y) -> (y, -x)), outline's lower-left corner at (x0, y0). The
# generator's ring metal is put on its left and right sides (viagl, viagr): after the turn it is the ring's top and
# bottom. Returns a dict: cx cy (centre), bbox, src drn (bottom and top S/D bars), rb rt (ring metal bottom, top),
# pl pr (gate pads left, right), all in parent microns.
proc od::unit {inst x0 y0} {
    set d [dp::device $inst sky130_fd_pr__nfet_01v8_lvt 1 4 1 0 0 viagl 100 viagr 100]
    lassign [dict get $d bbox] bx1 by1 bx2 by2
    select cell $inst
    rotate 90
    move to [dp::um $x0] [dp::um $y0]
    select clear
    set cx [expr {$x0 - $by1}]; set cy [expr {$y0 + $bx2}]
    set u [dict create cx $cx cy $cy bbox [list $x0 $y0 [expr {$x0 + $by2 - $by1}] [expr {$y0 + $bx2 - $bx1}]]]
    foreach r [dict get $d m1] {
        lassign $r x1 y1 x2 y2
        # Rotate about the device centre (the generator draws it centred on 0 0), then move to (cx, cy).
        set q [list [expr {$cx + $y1}] [expr {$cy - $x2}] [expr {$cx + $y2}] [expr {$cy - $x1}]]
        lassign $q a b c e
        set yc [expr {($b + $e) / 2.0 - $cy}]
        if {$e - $b > 2.0} {
            dict set u [expr {$a < $cx ? "pl" : "pr"}] $q
        } elseif {abs($yc) > 2.4} {
            dict set u [expr {$yc < 0 ? "rb" : "rt"}] $q
        } else {
            dict set u [expr {$yc < 0 ? "src" : "drn"}] $q
        }
    }
    foreach key {pl pr rb rt src drn} {
        if {![dict exists $u $key]} { error "od::unit: no $key in the generated unit" }
    }
    return $u
}

# Place a device generated at the origin with its centre at (x, y).
proc od::at {d inst x y} {
    return [dp::place $d $inst [expr {$x + [dp::bb $d 0]}] [expr {$y + [dp::bb $d 1]}]]
}

proc od::cy {r} { return [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}] }
proc od::cx {r} { return [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] }
# Ring metal of a band-2 device: bottom (b) or top (t) guard rectangle.
proc od::ring {d side} {
    set g [lsort -real -index 1 [dict get $d guard]]
    return [lindex $g [expr {$side eq "b" ? 0 : "end"}]]
}
# A via2 with its met3 landing at (x, y) reached by a met2 line from (x, y1).
proc od::drop {x y1 y} {
    dp::vline2 $x $y1 $y
    dp::via2 $x $y
}

dp::begin offset_dac
set N sky130_fd_pr__nfet_01v8

# ---- Bottom band: the unit row ---------------------------------------------------------------------------------
set gap 0.2; set x 0.3; set yb1 0.2
set units {}; set n 0
foreach k {D 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 D} {
    set u [od::unit MU$n $x $yb1]
    dict set u bit $k
    lappend units $u
    set x [expr {[dp::bb $u 2] + $gap}]
    incr n
}
set width [dp::ongrid [expr {$x - $gap + 0.3}]]
set u0 [lindex $units 0]; set uN [lindex $units end]
set cy1 [dict get $u0 cy]
# C: the centre of the middle unit (bit 0); gap centres sit at C +- 1.65, 4.95, ... (unit pitch 3.3).
set C [dict get [lindex $units 8] cx]
set pitch [expr {[dict get [lindex $units 1] cx] - [dict get $u0 cx]}]

# Buses (met3, 0.5 wide, 0.9 pitch) over the units: c3 highest.
set ybus [dict create 3 [expr {$cy1 + 1.35}] 2 [expr {$cy1 + 0.45}] 1 [expr {$cy1 - 0.45}] 0 [expr {$cy1 - 1.35}]]
set xb1 [expr {[dict get [lindex $units 1] cx] - 0.3}]
set xb2 [expr {[dict get [lindex $units end-1] cx] + 0.3}]
dict for {k y} $ybus { dp::rect metal3 $xb1 [expr {$y - 0.25}] $xb2 [expr {$y + 0.25}] }

foreach u $units {
    set ux [dict get $u cx]
    lassign [dict get $u src] sx1 sy1 sx2 sy2
    lassign [dict get $u drn] dx1 dy1 dx2 dy2
    set rb [dict get $u rb]; set rt [dict get $u rt]
    # Source: down to the ring's bottom metal, which reaches into the rail.
    dp::rect metal1 $sx1 [lindex $rb 1] $sx2 $sy2
    dp::rect metal1 [lindex $rb 0] 0.2 [lindex $rb 2] [lindex $rb 3]
    set ysrc [expr {($sy1 + $sy2) / 2.0 - 0.1}]
    set ydrn [expr {($dy1 + $dy2) / 2.0}]
    if {[dict get $u bit] eq "D"} {
        # Dummy: drain up to the ring's top metal; a met2 link ties the middle rail to the bottom one here.
        dp::rect metal1 $dx1 $dy1 $dx2 [lindex $rt 3]
        dp::via1 $ux $ysrc
        dp::via1 $ux $ydrn
        dp::vline2 $ux $ysrc $ydrn
    } else {
        dp::via1 $ux $ydrn
        od::drop $ux $ydrn [dict get $ybus [dict get $u bit]]
    }
}
# vmb: one met1 line across every unit's two gate pads.
set vmb [list [lindex [dict get $u0 pl] 0] [expr {$cy1 - 0.15}] [lindex [dict get $uN pr] 2] [expr {$cy1 + 0.15}]]
dp::rect metal1 {*}$vmb

# ---- Top band --------------------------------------------------------------------------------------------------
set yb2 [expr {[dp::bb $u0 3] + 0.2}]
# Cluster columns: the switches' c-side columns over gaps between units (MS0, MS1 use column 0, MS2, MS3 column 1).
set col 0.22
set X [list [expr {$C - 3 * $pitch / 2.0 + $col}] [expr {$C - $pitch / 2.0 + $col}] \
            [expr {$C + $pitch / 2.0 - $col}] [expr {$C + 3 * $pitch / 2.0 - $col}]]
lassign $X X0 X1 X2 X3
set xs [expr {$X0 - 1.5}]; set xn [expr {$X3 + 1.5}]

set rp [dp::resistor RP sky130_fd_pr__res_high_po_0p35 0.35 1.5 0 0]
set rh [expr {[dp::bb $rp 3] - [dp::bb $rp 1]}]
set rw [expr {[dp::bb $rp 2] - [dp::bb $rp 0]}]
set rp [dp::place $rp RP [expr {$xs - 0.3 - $rw}] $yb2]
set rn [dp::resistor RN sky130_fd_pr__res_high_po_0p35 0.35 1.5 0 0]
set rn [dp::place $rn RN [expr {$xn + 0.3}] $yb2]
set cp [dp::device CP $N 16 4 4 0 0 viagb 100]
set cw [expr {[dp::bb $cp 2] - [dp::bb $cp 0]}]
set cp [dp::place $cp CP [expr {[dp::bb $rp 0] - 0.4 - $cw}] $yb2]
set cn [dp::device CN $N 16 4 4 0 0 viagb 100]
set cn [dp::place $cn CN [expr {[dp::bb $rn 2] + 0.4}] $yb2]
if {[dp::bb $cp 0] < 0.3 || [dp::bb $cn 2] > $width - 0.3} { error "offset_dac: top band wider than the unit row" }
set ytop [expr {$yb2 + $rh}]

# Switch row.
set sw {}
foreach k {0 1 2 3} Xk $X {
    set d [dp::device MS$k $N 1 0.15 1 0 0 viagb 100 viagt 100]
    set d [dp::place $d MS$k [expr {$Xk + [dp::bb $d 0]}] $yb2]
    lappend sw $d
}
set Yb [dp::centre_y [lindex $sw 0]]
# Top row: IP's outline top on the band's top; IN lowered so its gate pads line up with IP's.
set ip [dp::device IP sky130_fd_pr__pfet_01v8 1 0.15 1 0 0 viagt 100]
set Yt [expr {$ytop - [dp::bb $ip 3]}]
set ip [od::at $ip IP $X1 $Yt]
set mp [od::at [dp::device MP $N 1 0.15 1 0 0 viagb 100] MP $X0 $Yt]
set mn [od::at [dp::device MN $N 1 0.15 1 0 0 viagb 100] MN $X3 $Yt]
set in [dp::device IN $N 0.5 0.15 1 0 0 viagb 100]
set ipg [od::cy [lindex [dict get $ip gbot] 0]]
set Yin [expr {$ipg - [od::cy [lindex [dict get $in gbot] 0]]}]
set in [od::at $in IN $X2 $Yin]
# sp, sn lines (met3) midway between the cluster's rows.
set yA [expr {([dp::bb [lindex $sw 0] 3] + [dp::bb $ip 1]) / 2.0}]

set height [dp::ongrid [expr {$ytop + 0.1 + 0.48}]]
set yvss 0.24; set yvdd [expr {$height - 0.24}]
dp::rail vss 0 0.48 $width 10
dp::rail vdd [expr {$height - 0.48}] $height $width 9

# Middle vss rail: the units' ring top metal up to the top band's ring bottom metal, across the cell.
set ymid2 [lindex [od::ring $cp b] 3]
foreach d [concat $sw [list $rp $rn $cn]] { set ymid2 [expr {max($ymid2, [lindex [od::ring $d b] 3])}] }
dp::rect metal1 0.3 [lindex [dict get $u0 rt] 1] [expr {$width - 0.3}] $ymid2

# Decaps: all five S/D columns on one met2 bar dropped to the ring's bottom metal; gates on one met1 bar over the
# top pads, to the sp / sn line from the pad nearest the resistor.
set xg {}
foreach d [list $cp $cn] side {end 0} {
    set yc [dp::centre_y $d]
    set bars [dp::strap_sd $d [expr {$yc - 1.0}] [expr {$yc - 1.0}]]
    dp::drop_to_rail [lindex $bars 0] [od::cy [od::ring $d b]]
    set gt [dict get $d gtop]
    dp::rect metal1 [lindex [lindex $gt 0] 0] [lindex [lindex $gt 0] 1] [lindex [lindex $gt end] 2] [lindex [lindex $gt 0] 3]
    set p [lindex $gt $side]
    dp::via1 [od::cx $p] [od::cy $p]
    od::drop [od::cx $p] [od::cy $p] $yA
    lappend xg [od::cx $p]
}
# Resistors: bottom pad to the sp / sn line, top pad to the vdd rail.
foreach d [list $rp $rn] {
    lassign [dp::res_pads $d] rbot rtop
    set xr [od::cx $rbot]
    dp::via1 $xr [expr {[lindex $rbot 3] - 0.2}]
    od::drop $xr [expr {[lindex $rbot 3] - 0.2}] $yA
    dp::via1 $xr [expr {[lindex $rtop 3] - 0.2}]
    dp::vline2 $xr [expr {[lindex $rtop 3] - 0.2}] $yvdd
    dp::via1 $xr $yvdd
}

# Switches: c-side down to bus k, x-side on the x bar, gate pad drawn out away from the x-side to a via and a met2
# pin o<k> rising into the gap between the rows.
set yx [expr {$Yb + 0.25}]
set yo [expr {$yA + 0.2}]
foreach d $sw k {0 1 2 3} {
    set ic [expr {$k < 2 ? 0 : 1}]
    set xc [dp::col_x $d $ic]; set xx [dp::col_x $d [expr {1 - $ic}]]
    dp::via1 $xc [expr {$Yb - 0.3}]
    od::drop $xc [expr {$Yb - 0.3}] [dict get $ybus $k]
    dp::via1 $xx $yx
    set p [lindex [dict get $d gtop] 0]
    set xgk [expr {$xc + ($k < 2 ? -0.5 : 0.5)}]
    dp::rect metal1 [expr {min([lindex $p 0], $xgk - 0.16)}] [lindex $p 1] [expr {max([lindex $p 2], $xgk + 0.16)}] [lindex $p 3]
    dp::via1 $xgk [od::cy $p]
    set pin [list [expr {$xgk - 0.16}] [expr {[od::cy $p] - 0.16}] [expr {$xgk + 0.16}] $yo]
    dp::rect metal2 {*}$pin
    dp::pin o$k metal2 $pin [expr {$k + 2}]
    # The lone bottom pad widened to the met1 minimum area.
    set p [lindex [dict get $d gbot] 0]
    dp::rect metal1 [expr {[od::cx $p] - 0.2}] [lindex $p 1] [expr {[od::cx $p] + 0.2}] [lindex $p 3]
}
set x1 [dp::col_x [lindex $sw 0] 1]; set x2 [dp::col_x [lindex $sw 3] 0]
dp::rect metal2 [expr {$x1 - 0.16}] [expr {$yx - 0.16}] [expr {$x2 + 0.16}] [expr {$yx + 0.16}]

# Top-row nfets' rings (vss) down onto the switches' ring top metal.
foreach d [list $mp $in $mn] s [list [lindex $sw 0] [lindex $sw 2] [lindex $sw 3]] {
    set rb [od::ring $d b]; set rt [od::ring $s t]
    dp::rect metal1 [lindex $rb 0] [lindex $rt 1] [lindex $rb 2] [lindex $rb 3]
}

# MP: column 0 = sp (met1 out left to a met2 drop onto the sp line), column 1 = x (met2 down to the x bar),
# gate osb (bottom pad drawn out right to a via).
set c0 [lindex [dict get $mp cols] 0]
dp::rect metal1 [expr {$xs - 0.13}] [expr {$Yt - 0.15}] [lindex $c0 2] [expr {$Yt + 0.15}]
dp::via1 $xs $Yt
od::drop $xs $Yt $yA
dp::via1 [dp::col_x $mp 1] [expr {$Yt + 0.25}]
dp::vline2 [dp::col_x $mp 1] [expr {$Yt + 0.25}] $yx
set p [lindex [dict get $mp gbot] 0]
set xgp [expr {[dp::col_x $mp 1] + 0.5}]
dp::rect metal1 [lindex $p 0] [lindex $p 1] [expr {$xgp + 0.16}] [lindex $p 3]
dp::via1 $xgp [od::cy $p]
set ygp [od::cy $p]
dp::pad_area [lindex [dict get $mp gtop] 0] 1
# MN: mirror of MP: column 1 = sn, column 0 = x, gate os (bottom pad drawn out left).
set c1 [lindex [dict get $mn cols] 1]
dp::rect metal1 [lindex $c1 0] [expr {$Yt - 0.15}] [expr {$xn + 0.13}] [expr {$Yt + 0.15}]
dp::via1 $xn $Yt
od::drop $xn $Yt $yA
dp::via1 [dp::col_x $mn 0] [expr {$Yt + 0.25}]
dp::vline2 [dp::col_x $mn 0] [expr {$Yt + 0.25}] $yx
set p [lindex [dict get $mn gbot] 0]
set xgn [expr {[dp::col_x $mn 0] - 0.5}]
dp::rect metal1 [expr {$xgn - 0.16}] [lindex $p 1] [lindex $p 2] [lindex $p 3]
dp::via1 $xgn [od::cy $p]
set ygn [od::cy $p]
dp::pad_area [lindex [dict get $mn gtop] 0] 1

# Inverter: IP column 0 = vdd (met1 out left, up to the ring's top metal, which reaches the rail), column 1 = osb;
# IN column 0 = osb, column 1 = vss (met1 out right, down to the ring's bottom metal). osb: met1 bar between them;
# os: met1 bar over both bottom gate pads.
set c0 [lindex [dict get $ip cols] 0]
set rt [od::ring $ip t]
set xv [expr {[lindex $c0 0] - 0.385}]
dp::rect metal1 $xv [expr {$Yt - 0.15}] [lindex $c0 2] [expr {$Yt + 0.15}]
dp::rect metal1 $xv [expr {$Yt - 0.15}] [expr {$xv + 0.23}] [lindex $rt 3]
dp::rect metal1 [lindex $rt 0] [lindex $rt 1] [lindex $rt 2] [expr {$height - 0.3}]
dp::pad_area [lindex [dict get $ip gtop] 0] 1
set c1 [lindex [dict get $in cols] 1]
set rb [od::ring $in b]
set xv [expr {[lindex $c1 2] + 0.385}]
dp::rect metal1 [lindex $c1 0] [expr {$Yin - 0.15}] $xv [expr {$Yin + 0.15}]
dp::rect metal1 [expr {$xv - 0.23}] [lindex $rb 1] $xv [expr {$Yin + 0.15}]
dp::pad_area [lindex [dict get $in gtop] 0] 1
set a [lindex [dict get $ip cols] 1]; set b [lindex [dict get $in cols] 0]
dp::rect metal1 [lindex $a 0] [expr {$Yin - 0.15}] [lindex $b 2] [expr {$Yin + 0.15}]
set a [lindex [dict get $ip gbot] 0]; set b [lindex [dict get $in gbot] 0]
dp::rect metal1 [lindex $a 0] [lindex $a 1] [lindex $b 2] [lindex $a 3]
set xm [expr {($X1 + $X2) / 2.0}]
# osb: via on the bar at the middle, met2 left (across IP, which has no met2) to MP's gate via.
dp::via1 $xm $Yin
dp::rect metal2 [expr {$xgp - 0.16}] [expr {$Yin - 0.16}] [expr {$xm + 0.16}] [expr {$Yin + 0.16}]
dp::vline2 $xgp $ygp $Yin
# os: via on the gate bar at the middle, met2 right (across IN) to MN's gate via; the pin.
dp::via1 $xm $ipg
set os [list [expr {$xm - 0.16}] [expr {min($ipg, $ygn) - 0.16}] [expr {$xgn + 0.16}] [expr {max($ipg, $ygn) + 0.16}]]
dp::rect metal2 {*}$os

# sp, sn lines.
set spl [list [expr {[lindex $xg 0] - 0.25}] [expr {$yA - 0.25}] [expr {$xs + 0.25}] [expr {$yA + 0.25}]]
set snl [list [expr {$xn - 0.25}] [expr {$yA - 0.25}] [expr {[lindex $xg 1] + 0.25}] [expr {$yA + 0.25}]]
dp::rect metal3 {*}$spl
dp::rect metal3 {*}$snl

dp::pin vmb metal1 $vmb 1
dp::pin os metal2 $os 6
dp::pin sp metal3 $spl 7
dp::pin sn metal3 $snl 8
dp::finish offset_dac $width $height
