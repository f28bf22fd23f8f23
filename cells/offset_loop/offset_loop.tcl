# offset_loop: the lane's offset-cancellation loop (schematic offset_loop.sch).
# All thirteen devices stand in one row, centres on one line, wired through met3 tracks above and below the row
# (dp::row_resistor / dp::row_device / dp::row_tracks); vss rail at the bottom, vdd rail on top. Left to right:
# the input low-pass (RP, RN, then their MOS caps MCP, MCN), the OTA (pair MA1/MA2, tail MAT, lvt pfet mirror
# MP1/MP2 in one n-well row), the integrating cap MCO, the correction pair MQ1/MQ2 and its tail MQT.
source [file join [file dirname [info script]] .. common layout.tcl]
dp::begin offset_loop

set P sky130_fd_pr__pfet_01v8_lvt
set N sky130_fd_pr__nfet_01v8_lvt
set R sky130_fd_pr__res_xhigh_po_0p35
#             inst  device W     L    bottom top
set res [list [list RP   $R  0.35  30   fp     sp] \
              [list RN   $R  0.35  30   fn     sn] ]
#          inst  device                 W    L    nf even odd  gate body
set row [list \
    [list MCP  $N                       16   4    2  vss  vss  fp   vss] \
    [list MCN  $N                       16   4    2  vss  vss  fn   vss] \
    [list MA1  sky130_fd_pr__nfet_01v8  4    1    1  ta   d1   fp   vss] \
    [list MA2  sky130_fd_pr__nfet_01v8  4    1    1  ta   o    fn   vss] \
    [list MAT  $N                       2    4    1  vss  ta   vtb  vss] \
    [list MP1  $P                       2    1    1  d1   vdd  d1   vdd] \
    [list MP2  $P                       2    1    1  o    vdd  d1   vdd] \
    [list MCO  $N                       60   4    4  vss  vss  o    vss] \
    [list MQ1  $N                       4    0.5  1  tq   cp   o    vss] \
    [list MQ2  $N                       4    0.5  1  tq   cn   d1   vss] \
    [list MQT  $N                       40   0.25 2  vss  tq   vtb  vss] ]

# Row centre line: the vss rail, the lower tracks (one per net leaving downward that is not vss), then the
# tallest element's lower half (the resistors: length / 2 + pads and ring).
set down {}
foreach e $res { if {[lsearch -exact $down [lindex $e 4]] < 0} { lappend down [lindex $e 4] } }
foreach e $row {
    set even [lindex $e 5]
    if {$even ne "vss" && [lsearch -exact $down $even] < 0} { lappend down $even }
}
set half [expr {30 / 2.0 + 2.7}]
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
