"""Sign-off in one place: every EDA tool run and every check a block is signed off by.

  runner      starts a tool (ngspice, xschem, Magic, netgen, KLayout) and judges the run whole: a non-zero exit,
              an error line of that tool, a missing end marker or a missing output is a failure that quotes the
              tool's own line, never a count of 0 or a match
  magic       Magic in batch: drawing scripts, the sign-off script (LVS netlist, full DRC, GDS) and the R-C step;
              the DRC count read from the log, every DRC line checked
  klayout     the kit's KLayout deck: exit code, log (every section, every rule that started also ended) and the
              report database read whole
  lvs         netgen: the report read whole (top cell and every subcell), and the pin order of the .subckt lines
              held against the reference by name and position (netgen matches pins by name)
  extraction  the R-C netlist read whole and held to the LVS netlist: its devices, its nets (parasitic R shorted,
              compared by netgen), its ports in the reference's order
  layout      the sign-off of a top cell (a leaf cell's or the generated lane's): Magic, KLayout, R-C

`dial-peak cells --check` (cells.py) and `dial-peak build` (build.py) both call this package; nothing here knows
which of them asked."""
