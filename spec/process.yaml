# Process facts, defined once. Read by the runner, the hand analysis and the benches.
pdk: sky130A               # the kit the cells are drawn for: $PDK_ROOT/sky130A (env PDK, if set, must name it)
# kit files, relative to $PDK_ROOT/<pdk>
model_lib: libs.tech/combined/sky130.lib.spice
# How a deck's `.lib` reads it: 'section', a file of the corner's section alone (ngspice.model_library: the same model
# text, read in 0.3-0.5 s where the whole file's every section costs 10-13 s a run); 'whole', the kit's file itself.
model_lib_read: section
spinit: libs.tech/combined/spinit                 # copied to .spiceinit beside each deck
xschemrc: libs.tech/xschem/xschemrc
magicrc: libs.tech/magic/sky130A.magicrc          # layout: drawing, Magic DRC, extraction
klayout_drc: libs.tech/klayout/drc/sky130A_mr.drc  # the kit's KLayout DRC deck (FEOL, BEOL, off-grid on)
klayout_lyp: libs.tech/klayout/tech/sky130A.lyp    # layer colours for the cell pictures
netgen_setup: libs.tech/netgen/sky130A_setup.tcl
# A tool that has not exited after this many minutes is reported as hung (an error, never a figure's verdict):
# longer than CI's whole run, so no correct run on 2 cores can meet it.
tool_hang_guard_min: 120
devices:
  nfet_lvt: sky130_fd_pr__nfet_01v8_lvt
  pfet: sky130_fd_pr__pfet_01v8
# Drain-source rating of the 01v8 devices the output stage is built from (the drain SOA gate).
device_vds_max: 1.8
# name -> model section and temperature (deg C). CI and the demo hold figures at the first three.
corners:
  tt:    {lib: tt, temp: 27}
  ss85:  {lib: ss, temp: 85}
  ff-40: {lib: ff, temp: -40}
  sf:    {lib: sf, temp: 27}
  fs:    {lib: fs, temp: 27}
  ss:    {lib: ss, temp: 27}
  ff:    {lib: ff, temp: 27}
signoff_corners: [tt, ss85, ff-40]
# R-C extraction corners, paired with the device corners by model section (Magic styles of the kit's tech file,
# sky130A.tech `style ngspice variants (),(orig),(si),(hrhc),(lrhc),(hrlc),(lrlc)`): the slow devices with high R
# and high C, the slowest wiring; the fast devices with low R and low C; tt and the skewed sections (one device
# slow, the other fast) with the nominal style. (orig) and (si) are the nominal values in other units, (hrlc) and
# (lrhc) the wiring's own skews. Magic's R carries no temperature coefficient: the styles are the process spread
# of R and C at one temperature (docs/extraction.md).
rc_styles:
  tt: ngspice()
  sf: ngspice()
  fs: ngspice()
  ss: ngspice(hrhc)
  ff: ngspice(lrlc)
# The extracted lane as the benches simulate it (dial-peak bench eye --pex), the setting chosen from its measured
# effect at the three sign-off corners in each row's unit (dial-peak bench simplification; docs/extraction.md 8): the
# R-C netlist Magic writes, every parasitic resistor below r_short_ohm shorted except on the nets of r_short_apart
# (the supplies: their many sub-0.3-ohm strap segments in series set the modulation DAC's source nodes, ~3 % of
# Imod when shorted), every capacitor below c_min_f dropped, run with the solver options given (checked against
# ngspice's defaults on the schematic lane).
extraction:
  r_short_ohm: 0.3
  r_short_apart: [vss, vdd]   # nets whose resistors are never shorted, whatever their value
  c_min_f: 0.0
  # Then the network reduced by time constant (extraction.reduce, TICER's quick-node elimination): every node no
  # device or port names whose C/G is below reduce_tau_s taken out (0: none), its resistors turned into the star-mesh
  # between its resistive neighbours and its capacitance shared to them by conductance; a node with more than
  # reduce_max_degree resistive neighbours stays (the fill-in bounded).
  reduce_tau_s: 1.0e-12
  reduce_max_degree: 6
  solver: ".option klu method=gear"
  # The bounds a setting is held to against the unsimplified R-C netlist (bench simplification), in each row's
  # unit: eye height in points of % of 2 x Imod, Dj in UI, the static Imod (modulation codes 0 and 15) and the
  # power in % of the unsimplified netlist's.
  hold: {eye_pct: 1.0, dj_ui: 0.01, imod_pct: 1.0, power_pct: 1.0}
