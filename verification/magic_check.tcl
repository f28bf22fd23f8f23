# Magic sign-off of one leaf cell, run in batch from the cell's folder, or of a generated top cell (dial-peak
# build's <top>.mag) run from its out folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic_check.tcl
# with DP_CELL (cell name), DP_OUT (output folder, outside git), DP_STEP and, for a top cell, DP_PATHS
# (space-separated folders to `addpath`: the leaf cells' folders, cells/<cell>/) in the environment:
#   DP_STEP=signoff  LVS netlist, full DRC, GDS;   DP_STEP=rc  flattened R-C extraction in the extraction style
#   DP_STYLE (one of the tech file's, e.g. ngspice(hrhc); spec/process.yaml rc_styles pairs them with the device
#   corners). Magic does not fail on an unknown style: the caller reads the style line of the .ext it wrote.
#   DP_DRIVE (optional, rc): a Tcl file of port labels, one a net, sourced into the flattened copy: extresist
#   gives R only to a net with a drive point (a port), so without them only the cell's own ports get R.
# The R-C step runs in its own process: on a shorted layout extresist can end Magic, and that must not
# cost the DRC count.
# Writes <out>/<cell>.spice (LVS netlist), <out>/<cell>_rc_magic.spice and <out>/<cell>_c_magic.spice (flattened R-C
# extraction, and the same with lumped capacitances only; the caller writes <cell>_rc.spice from them) and <out>/<cell>.gds;
# prints "DRC_RULE n why" per rule, "DRC_COUNT n" (full DRC: every error box of `drc listall why`), "AREA a" (um2),
# "BBOX x1 y1 x2 y2" (um), and last "CHECK_DONE <step>" (src/dial_peak/verify/magic.py reads them).
# The LVS netlist is hierarchical: a top cell's leaf cells stay subcircuits.
#
# DRC on a hierarchy (checked on 8.3.629 with planted faults, tests/test_verify_layout.py): after
# `select top cell; expand; drc check; drc catchup` in the top, `drc listall why` lists, in the top's coordinates,
# every error of the whole hierarchy: top paint against subcell geometry, subcell against subcell, and errors wholly
# inside a subcell or a subcell's subcell, even 80 um away from anything else. It leaves out what a parent's paint
# makes legal (the generated devices' lone met1 gate pads, met1.6 in the device cell alone, strapped in the leaf).
# So the top's list is the count; summing each cell's own list as well would count a subcell's error twice.
# Order matters: extraction runs before DRC and GDS output. After `expand` + `drc(full)` checks, or after
# `gds write`, this Magic no longer extracts the poly resistors (seen on 8.3.629).
set cell $::env(DP_CELL)
set out $::env(DP_OUT)
if {[catch {
  if {[info exists ::env(DP_PATHS)]} { foreach p $::env(DP_PATHS) { addpath $p } }
  load $cell
  if {$::env(DP_STEP) eq "signoff"} {
    # LVS netlist: hierarchical extraction; the generated device cells are flattened by netgen.
    # .ext files of every cell of the hierarchy in their own folder
    file mkdir $out/ext
    extract path $out/ext
    extract all
    ext2spice lvs
    ext2spice -p $out/ext -o $out/$cell.spice
    puts "LVS_NETLIST $out/$cell.spice"
  } elseif {$::env(DP_STEP) eq "rc"} {
    # R-C extraction on a flattened copy (extresist on a hierarchy leaves dangling resistor nets).
    file mkdir $out/rc
    flatten ${cell}_flat
    load ${cell}_flat
    if {[info exists ::env(DP_DRIVE)]} { source $::env(DP_DRIVE) }
    cd $out/rc
    extract path $out/rc
    extract style $::env(DP_STYLE)
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice cthresh 0 rthresh 0
    ext2spice extresist on
    ext2spice -o $out/${cell}_rc_magic.spice
    # The same extraction without extresist: Magic's lumped capacitances, net to net. This Magic's extresist adds
    # each net's coupling capacitance to its ground capacitance and drops the coupling of a net it renames
    # (magic issue 550), so the R-C netlist takes its capacitances from here (verify/extraction.py rebuild).
    ext2spice extresist off
    ext2spice -o $out/${cell}_c_magic.spice
    puts "RC_NETLIST $out/${cell}_rc_magic.spice"
  } else {
    error "DP_STEP must be signoff or rc, not '$::env(DP_STEP)'"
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
    puts "BBOX [join [lmap v $bb {format %.3f [expr {$v * 0.005}]}] { }]"

    gds write $out/$cell.gds
  }
} err]} {
    puts "MAGIC_ERROR $err"
} else {
    # the end marker: a run that stopped early (extresist has ended Magic) never prints it
    puts "CHECK_DONE $::env(DP_STEP)"
}
quit -noprompt
