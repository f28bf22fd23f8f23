# pair_top: a small hand-written top cell for the layout sign-off tests (tests/test_verify_layout.py), written the
# way `dial-peak build`'s <top>.tcl is: run in batch from its out folder, after `addpath` lines for each leaf cell
# folder (the test writes those lines ahead of this text), it places the committed leaf cells with `getcell`,
# paints the top's straps, labels the pins on the top's own metal and saves pair_top.mag beside itself.
#
# tail_src (outline 62.10 x 17.02 um) at the origin, keepalive (6.90 x 8.28 um) 1.38 um (3 grid pitches) to its
# right; both have a vss met1 rail 0..0.48 um along the bottom edge. The top joins:
#   vss  a met1 strap across the gap, overlapping both rails;
#   vtb  a met2 route from tail_src's gate riser (met1, x 60.82..61.05) to keepalive's gate bar (met1, y 6.81..7.04),
#        through a via1 on each;
# and repeats tail_src's `tail` strap and keepalive's outp/outn pads in met2 so their labels sit on top paint.
# DP_PLANT (optional, the planted-DRC test): Tcl run after the drawing, before the save.
magic::snap internal
file delete -force pair_top.mag
load pair_top -force

proc um {v} { return "[format %.3f $v]um" }
proc rect {layer x1 y1 x2 y2} { box [um $x1] [um $y1] [um $x2] [um $y2]; paint $layer }
proc pin {name layer x1 y1 x2 y2 index {use signal}} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
    port use $use
    port class bidirectional
}
# via1 centred on (x, y): 0.26 um contact, met1 landing stretched to 0.32 um in y (via.5a), met2 pad 0.32 um.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

set kx 63.48
box 0 0 0 0
getcell tail_src child 0 0
identify xtail
box [um $kx] 0 [um $kx] 0
getcell keepalive child 0 0
identify xkeep

# vss: met1 strap across the gap, 0.14 um into each rail.
rect metal1 61.96 0 [expr {$kx + 0.14}] 0.48
# vtb: via on tail_src's riser at y 14, via on keepalive's top gate bar at x 3.5, met2 between them.
via1 60.935 14.0
via1 [expr {$kx + 3.5}] 6.925
rect metal2 60.775 13.84 [expr {$kx + 3.66}] 14.16
rect metal2 [expr {$kx + 3.34}] 6.765 [expr {$kx + 3.66}] 14.16
# The leaves' met2 pins repeated on top paint.
rect metal2 1.0 11.49 60.67 11.81
rect metal2 [expr {$kx + 4.66}] 5.99 [expr {$kx + 5.72}] 6.31
rect metal2 [expr {$kx + 1.0}] 5.99 [expr {$kx + 2.06}] 6.31

pin vtb metal2 60.775 13.84 [expr {$kx + 3.66}] 14.16 1
pin tail metal2 1.0 11.49 60.67 11.81 2
pin outp metal2 [expr {$kx + 4.66}] 5.99 [expr {$kx + 5.72}] 6.31 3
pin outn metal2 [expr {$kx + 1.0}] 5.99 [expr {$kx + 2.06}] 6.31 4
pin vss metal1 61.96 0 [expr {$kx + 0.14}] 0.48 5 power

if {[info exists ::env(DP_PLANT)] && $::env(DP_PLANT) ne ""} { eval $::env(DP_PLANT) }
select top cell
save pair_top
