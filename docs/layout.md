# Leaf cells in Magic (issue 4)

Every leaf cell of the lane is drawn by a Magic Tcl script, `cells/<cell>/<cell>.tcl`, run in batch
(`dial-peak cells --draw`). The kit's device generators draw the transistors and poly resistors (a process
tool); the placement, gate and source/drain straps, taps, deep-n-well pockets, rails and pins are ours, from the
helpers in `cells/common/layout.tcl`. The script's output, `<cell>.mag`, and the generator's device cells beside
it are committed; GDS, extraction and reports are written to `build/cells/<cell>/`.

`dial-peak cells --check` signs each cell off (`src/dial_peak/cells.py`, `verification/magic_check.tcl`):

- Magic full DRC (`drc(full)`), every error box counted;
- the kit's KLayout deck `sky130A_mr.drc` with FEOL, BEOL and off-grid checks on;
- netgen LVS against the xschem LVS netlist of the cell: unique match, no property errors, equal pin lists;
- Magic R-C extraction of a flattened copy (`<cell>_rc.spice`), in its own Magic process.

Order inside Magic matters (found by bisecting on Magic 8.3.629): after `expand` plus a `drc(full)` check, or
after `gds write`, Magic stopped extracting the poly resistors. Extraction therefore runs first, then DRC, then
GDS output.

## Conventions

- Grid: cell outlines snap to 0.46 um (`dp::GRID`). Rails: met1, vss along the bottom edge, vdd along the top.
- Pins are Magic ports on metal, named and ordered as the schematic's pins (the extracted netlist is also
  re-ordered by name before a bench uses it).
- Source/drain columns: met2 straps with a via1 on every column; even (outer) columns are one terminal, odd the
  other. Gates with L < 0.26 um have pads alternating top/bottom: both rows are strapped in met1 and joined by a
  riser.
- nfets whose body is not vss (input pairs, load followers, output switches, the replica's MFR/MX) sit in
  isolated p-wells: a deep n-well pocket closed by an n-well ring (0.4 um outside, 1.03 um inside its edge)
  with an n-tap ring in li and met1. The ring is the vdd pin where the cell has one (ai_load, pre_driver), else
  it carries the label `vdd_ring` for the compiler to strap to VDD.
- pfets whose body is not vdd (MF, PC in bias_mirror) have their own n-wells, 1.4 um from any other well.

## Matching

| cell | arrangement |
|---|---|
| in_pair | M1, M2 split in halves of 8 fingers, placed A B B A, a dummy (2 fingers, all terminals on tail) at each end |
| peak_dac | 15 unit sinks interleaved 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 (bit k has 2^k units), a dummy unit at each end |
| mod_dac | 21 unit sinks and a quarter unit D b 3 2 3 1 3 2 3 b 0 b 3 2 3 1 3 2 3 b q D (b: base units, q: the quarter unit of the 4.25-unit base), each bit's switch above its sink; every sink's sources join a met2 sheet with a via1 every 0.5 um into the vss rail (issue 14: the per-unit source path had cost 3.5 % of Imod after extraction) |
| offset_dac | 15 units lvt 1/4 turned upright, 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 between two dummies, in one row; above it, symmetric about the middle unit: decap, resistor, switches and inverter, resistor, decap (sp side, sn side) |
| bias_mirror | the vmb mirror MN, MD, MC side by side (MD in the middle); PD, PM side by side |

The dummies are in the schematics too (in_pair MD1/MD2, peak_dac MDU1/MDU2, mod_dac MDS1/MDS2, offset_dac
MDU1/MDU2), so LVS checks them.

## After extraction

`dial-peak bench load-z --pex`, `bench peak-dac --pex` and `bench modulation --pex` run the benches with the
extracted cells (the DAC benches swap them into the lane: bias_mirror and peak_dac, or bias_mirror, mod_dac
and out_stage).

- Load impedance. The first extraction put two things into the load that the schematic does not have: the gate
  poly of the follower's 7 um fingers (contacted at one end) added 336 ohm in series with the triode pfet, so
  ai_load had 8 fingers of 3.5 um (98 ohm; since issue 14 W 24, 8 fingers of 3.0 um); and the output node carries 27.5 fF of wiring and isolated
  p-well capacitance (the p-well is the follower's body, tied to its source). Against the Eq. 3 circuit with the
  extracted cell's op values alone the error is 36-37 %; with the cell's own extracted series resistance (124
  ohm) and capacitances added to those values (+2.9 fF gate-source, +13.0 fF on the gate node, 27.5 fF on the
  output) it is 10.3 / 8.9 / 12.4 % at tt / ss85 / ff-40 C, inside the 15 % row. The table prints both. Since
  issue 14 (followers W 24, fingers of 3.0 um; `dial-peak bench load-z --pex`, 2026-12-17): 114 ohm in series,
  +2.8 / 12.7 / 25.0 fF, and 10.6 / 8.6 / 13.6 % at tt 27 C / ss 85 C / ff -40 C, worst at Vctrl 0.5 V (32-33 %
  with the op values alone).
- Peaking DAC (with the extracted bias_mirror): Vctrl 0.761-0.396 V (tt), 0.756-0.405 (ss85), 0.718-0.324
  (ff-40), steps 23.3-25.0, 22.2-24.1 and 24.6-27.3 mV, every step down.
- Modulation DAC (with the extracted bias_mirror and out_stage), since issue 14 (units 43.2/0.5, a 4.25-unit base,
  output pair 120/0.15; `dial-peak bench modulation --pex`, peaking code 8, 2026-12-17): code 0 / 15 = 1.895 /
  8.256 mA (tt, 27 C), 1.927 / 8.427 (ss, 85 C), 1.905 / 8.213 (ff, -40 C), every step up (smallest 0.376 mA),
  DNL within -0.10/+0.07 LSB: the row passes at every corner. Before the sink sources were strapped to a met2
  sheet, code 15 read 8.056 / 8.245 / 7.994 mA: each unit's single via per source column and thin risers cost
  it 3.5 %. (The earlier 5-unit DAC and 96 um output pair gave 1.99 / 7.40, 2.04 / 7.43, 1.99 / 7.26 mA.)

The 27.5 fF on each load output is the cost of putting the follower in its own p-well; the lane's figures after
extraction come with the compiler's layout.
