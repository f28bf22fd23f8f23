# Magic sign-off of one leaf cell, run in batch from the cell's folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic_check.tcl
# with DP_CELL (cell name), DP_OUT (output folder, outside git) and DP_STEP in the environment:
#   DP_STEP=signoff  LVS netlist, full DRC, GDS;   DP_STEP=rc  flattened R-C extraction.
# The R-C step runs in its own process: on a shorted layout extresist can end Magic, and that must not
# cost the DRC count.
# Writes <out>/<cell>.spice (LVS netlist), <out>/<cell>_rc.spice (flattened R-C extraction) and <out>/<cell>.gds;
# prints "DRC_COUNT n" (full DRC: every error box of `drc listall why`) and "AREA a" (um2).
# Order matters: extraction runs before DRC and GDS output. After `expand` + `drc(full)` checks, or after
# `gds write`, this Magic no longer extracts the poly resistors (seen on 8.3.629).
set cell $::env(DP_CELL)
set out $::env(DP_OUT)
if {[catch {
  load $cell
  if {$::env(DP_STEP) eq "signoff"} {
    # LVS netlist: hierarchical extraction; the generated device cells are flattened by netgen.
    extract path $out
    extract all
    ext2spice lvs
    ext2spice -p $out -o $out/$cell.spice
    puts "LVS_NETLIST $out/$cell.spice"
  } elseif {$::env(DP_STEP) eq "rc"} {
    # R-C extraction on a flattened copy (extresist on a hierarchy leaves dangling resistor nets).
    file mkdir $out/rc
    flatten ${cell}_flat
    load ${cell}_flat
    cd $out/rc
    extract path $out/rc
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice cthresh 0 rthresh 0
    ext2spice extresist on
    ext2spice -o $out/${cell}_rc.spice
    puts "RC_NETLIST $out/${cell}_rc.spice"
  }
  if {$::env(DP_STEP) eq "signoff"} {
    # Full DRC after the extraction (see above), GDS last.
    select top cell
    expand
    drc style drc(full)
    drc check
    drc catchup
    set n 0
    foreach {why boxes} [drc listall why] {
        puts "DRC_RULE [llength $boxes] $why"
        incr n [llength $boxes]
    }
    puts "DRC_COUNT $n"
    magic::snap internal
    select top cell
    set bb [box values]
    puts "AREA [expr {([lindex $bb 2] - [lindex $bb 0]) * ([lindex $bb 3] - [lindex $bb 1]) * 0.005 * 0.005}]"

    gds write $out/$cell.gds
  }
} err]} {
    puts "MAGIC_ERROR $err"
}
quit -noprompt
