# offset_loop: the lane's offset-cancellation loop (schematic offset_loop.sch).
# All seventeen devices stand in one row, centres on one line, wired through met3 tracks above and below the row
# (dp::row_resistor / dp::row_device / dp::row_tracks); vss rail at the bottom, vdd rail on top. Left to right:
# the input filter (RP, RN and their MOS caps MCP, MCN), the OTA (pair MA1/MA2, tail MAT), the pfets (mirror
# MP1/MP2, filter cap MCO to vdd, common-mode return MPB, MPS1/MPS2), then the correction pair MQ1/MQ2,
# its tail MQT and the return's bias MB.
source [file join [file dirname [info script]] .. common layout.tcl]
dp::begin offset_loop

set P sky130_fd_pr__pfet_01v8_lvt
set N sky130_fd_pr__nfet_01v8_lvt
set R sky130_fd_pr__res_xhigh_po_0p35
#             inst  device W     L    bottom top
set res [list [list RP   $R  0.35  5    fp     sp] \
              [list RN   $R  0.35  5    fn     sn] ]
#          inst  device                 W    L    nf even odd  gate body
set row [list \
    [list MCP  $N                       4    4    1  vss  vss  fp   vss] \
    [list MCN  $N                       4    4    1  vss  vss  fn   vss] \
    [list MA1  sky130_fd_pr__nfet_01v8  4    4    1  ta   d1   fp   vss] \
    [list MA2  sky130_fd_pr__nfet_01v8  4    4    1  ta   o    fn   vss] \
    [list MAT  $N                       2    4    1  vss  ta   vtb  vss] \
    [list MP1  $P                       8    4    1  d1   vdd  d1   vdd] \
    [list MP2  $P                       8    4    1  o    vdd  d1   vdd] \
    [list MCO  $P                       30   4    3  vdd  vdd  o    vdd] \
    [list MPB  $P                       4    0.5  1  pb   vdd  pb   vdd] \
    [list MPS1 $P                       8    0.5  1  cp   vdd  pb   vdd] \
    [list MPS2 $P                       8    0.5  1  cn   vdd  pb   vdd] \
    [list MQ1  $N                       4    0.5  1  tq   cp   o    vss] \
    [list MQ2  $N                       4    0.5  1  tq   cn   d1   vss] \
    [list MQT  $N                       40   0.25 4  vss  tq   vtb  vss] \
    [list MB   $N                       10   0.25 1  vss  pb   vtb  vss] ]

# Row centre line: the vss rail, the lower tracks (one per net leaving downward that is not vss), then the
# tallest element's lower half (finger width / 2 + 1.2 um of ring; a resistor: length / 2 + 2.7 um of pads).
set down {}; set half 0
foreach e $res {
    if {[lsearch -exact $down [lindex $e 4]] < 0} { lappend down [lindex $e 4] }
    set half [expr {max($half, [lindex $e 3] / 2.0 + 2.7)}]
}
foreach e $row {
    lassign $e inst dev w l nf even
    if {$even ne "vss" && [lsearch -exact $down $even] < 0} { lappend down $even }
    set half [expr {max($half, double($w) / $nf / 2.0 + 1.2)}]
}
set cy [expr {0.48 + 0.2 + 0.9 * [llength $down] + 0.7 + 0.3 + $half}]
set x 0.5
set devs {}
foreach e $res {
    set d [dp::row_resistor $e $x $cy]
    lappend devs $d
    set x [expr {[dp::bb $d 2] + 1.4}]
}
foreach e $row {
    set d [dp::row_device $e $x $cy]
    lappend devs $d
    set x [expr {[dp::bb $d 2] + 1.4}]
}
set ylo 1e9; set yhi -1e9
foreach d $devs { set ylo [expr {min($ylo, [dp::bb $d 1])}]; set yhi [expr {max($yhi, [dp::bb $d 3])}] }
set ylo [expr {$ylo - 0.3}]
set keys [dp::row_keys $devs]
set nup [llength [lsearch -all $keys "* up"]]
set ndown [llength [lsearch -all $keys "* down"]]
set y_vss [expr {$ylo - 0.7 - 0.9 * $ndown - 0.2}]
if {$ndown != [llength $down] || $y_vss < 0.24} { error "offset_loop: lower tracks $ndown, expected [llength $down]; vss rail at $y_vss" }
set y_vdd [expr {$yhi + 0.7 + 0.9 * $nup + 0.2}]

set xend [expr {$x + 0.1}]
set tracks [dp::row_tracks $devs $ylo $yhi $y_vss $y_vdd $xend]
set xmax $xend
dict for {k t} $tracks { set xmax [expr {max($xmax, [lindex $t 2])}] }
set width [dp::ongrid [expr {$xmax + 1.0}]]
dp::rail vss [expr {$y_vss - 0.24}] [expr {$y_vss + 0.24}] $width 7
set height [dp::ongrid [expr {$y_vdd + 0.24}]]
dp::rail vdd [expr {$y_vdd - 0.24}] [expr {$y_vdd + 0.24}] $width 6
foreach net {sp sn cp cn vtb} idx {1 2 3 4 5} {
    set key [expr {[dict exists $tracks "$net up"] ? "$net up" : "$net down"}]
    lassign [dict get $tracks $key] y x1 x2
    dp::pin $net metal3 [list $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]] $idx
}
dp::finish offset_loop $width $height
