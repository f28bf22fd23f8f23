# bias_mirror: the supply-independent reference and the tail/DAC bias (schematic bias_mirror.sch).
# All seventeen devices stand in one row, centres on one line, wired through met3 tracks above and below
# the row (dp::row_device / dp::row_tracks); vss rail at the bottom, vdd rail on top. Groups left to right:
# the reference loop (MS1, MF), the vmb mirrors (MD between MN and MC), its capacitor MCA, the start-up branch
# (MK, MST, MKL), the pfet mirror PD, PM and cascode PC, the replica's MFS, MR and MCAP, and in one deep-n-well
# pocket the replica follower MFR (body vcm) and input device MX (body nr), split by an n-well stripe.
# pfets whose body is not vdd (MF: rref, PC: c) have their own n-wells, 1.4 um from any other.
source [file join [file dirname [info script]] .. common layout.tcl]
dp::begin bias_mirror

set P sky130_fd_pr__pfet_01v8_lvt
set N sky130_fd_pr__nfet_01v8_lvt
#          inst  device                 W     L    nf even odd  gate body
set row [list \
    [list MS1  $P                       20   0.35  2  a    vdd  rref vdd] \
    [list MF   $P                       40   0.35  4  vmb  rref a    rref] \
    [list MN   $N                       10   0.5   2  vss  a    vmb  vss] \
    [list MD   $N                       10   0.5   2  vss  vmb  vmb  vss] \
    [list MC   $N                       10   0.5   2  vss  pg   vmb  vss] \
    [list MCA  $N                       10   4     2  vss  vss  a    vss] \
    [list MK   $N                       1    1     1  vss  k    vmb  vss] \
    [list MST  sky130_fd_pr__nfet_01v8  1    0.5   1  vss  a    k    vss] \
    [list MKL  sky130_fd_pr__pfet_01v8  0.42 8     1  k    vdd  vss  vdd] \
    [list PD   $P                       20   0.35  2  pg   vdd  pg   vdd] \
    [list PM   $P                       20   0.35  2  c    vdd  pg   vdd] \
    [list PC   $P                       40   0.35  4  vtb  c    a    c] \
    [list MFS  $N                       2    0.5   1  vss  vcm  vmb  vss] \
    [list MR   $N                       90   0.25  6  vss  nr   vtb  vss] \
    [list MCAP $N                       192  4     16 vss  vss  vtb  vss] \
    [list MFR  $N                       28   0.15  4  vcm  vdd  vdd  vcm] \
    [list MX   $N                       8    0.15  1  nr   vtb  vcm  nr] ]

# Row centre line: the vss rail at the bottom edge, then the lower tracks (one per net leaving downward that
# is not vss: the even-column nets), then the tallest device's lower half (finger width / 2 + 1.2 um of ring).
set down {}; set half 0
foreach e $row {
    lassign $e inst dev w l nf even
    if {$even ne "vss" && [lsearch -exact $down $even] < 0} { lappend down $even }
    set half [expr {max($half, double($w) / $nf / 2.0 + 1.2)}]
}
set cy [expr {0.48 + 0.2 + 0.9 * [llength $down] + 0.7 + 0.3 + $half}]
set x 0.5
set devs {}
foreach e $row {
    set inst [lindex $e 0]
    if {$inst eq "MFR"} { set x [expr {$x + 4.5}]; set xpocket [expr {$x - 2.6}] }
    if {$inst eq "MX"} { set x [expr {$x + 2.2}] }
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
if {$ndown != [llength $down] || $y_vss < 0.24} { error "bias_mirror: lower tracks $ndown, expected [llength $down]; vss rail at $y_vss" }
set y_vdd [expr {$yhi + 0.7 + 0.9 * $nup + 0.2}]

# The pocket around MFR and MX (their rings sit 2.6 um inside its edge), with the stripe between them.
set mfr [lindex $devs end-1]; set mx [lindex $devs end]
set pk [dp::dnw_pocket [expr {$xpocket + 1.43}] [expr {min([dp::bb $mfr 1], [dp::bb $mx 1]) - 1.17}] \
            [expr {[dp::bb $mx 2] + 1.17 + 0.7}] [expr {max([dp::bb $mfr 3], [dp::bb $mx 3]) + 1.17}]]
set sx [expr {([dp::bb $mfr 2] + [dp::bb $mx 0]) / 2.0}]
dp::rect nwell [expr {$sx - 0.5}] [expr {[lindex $pk 1] - 0.5}] [expr {$sx + 0.5}] [expr {[lindex $pk 3] + 0.5}]

set xend [expr {[lindex $pk 2] + 1.5}]
set tracks [dp::row_tracks $devs $ylo $yhi $y_vss $y_vdd $xend]
set xmax $xend
dict for {k t} $tracks { set xmax [expr {max($xmax, [lindex $t 2])}] }
set width [dp::ongrid [expr {$xmax + 1.0}]]
# Pocket ring to vdd: met1 from its top side up to the rail.
dp::rect metal1 [lindex $pk 0] [expr {[lindex $pk 3] - 0.4}] [expr {[lindex $pk 0] + 0.4}] $y_vdd

dp::rail vss [expr {$y_vss - 0.24}] [expr {$y_vss + 0.24}] $width 5
set height [dp::ongrid [expr {$y_vdd + 0.24}]]
dp::rail vdd [expr {$y_vdd - 0.24}] [expr {$y_vdd + 0.24}] $width 4
set dy 0
foreach net {rref vmb vtb} idx {1 2 3} {
    set key [expr {[dict exists $tracks "$net up"] ? "$net up" : "$net down"}]
    lassign [dict get $tracks $key] y x1 x2
    dp::pin $net metal3 [list $x1 [expr {$y + $dy - 0.25}] $x2 [expr {$y + $dy + 0.25}]] $idx
}
dp::finish bias_mirror $width $height
