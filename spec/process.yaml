# Process facts, defined once. Read by the runner, the hand analysis and the benches.
pdk: sky130A
model_lib: sky130A/libs.tech/combined/sky130.lib.spice   # relative to $PDK_ROOT
spinit: sky130A/libs.tech/combined/spinit                 # copied to .spiceinit beside each deck
xschemrc: sky130A/libs.tech/xschem/xschemrc
magicrc: sky130A/libs.tech/magic/sky130A.magicrc          # layout: drawing, Magic DRC, extraction
klayout_drc: sky130A/libs.tech/klayout/drc/sky130A_mr.drc  # the kit's KLayout DRC deck (FEOL, BEOL, off-grid on)
netgen_setup: sky130A/libs.tech/netgen/sky130A_setup.tcl
devices:
  nfet_lvt: sky130_fd_pr__nfet_01v8_lvt
  pfet: sky130_fd_pr__pfet_01v8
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
