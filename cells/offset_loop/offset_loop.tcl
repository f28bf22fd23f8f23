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

lassign [dp::row_centre $row $res] cy ndown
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
dp::row_close offset_loop $devs [dp::row_bounds offset_loop $devs $ndown] [expr {$x + 0.1}] \
    {{sp 1} {sn 2} {cp 3} {cn 4} {vtb 5}} 6 7
