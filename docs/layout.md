# Leaf cells in Magic (issue 4)

Every leaf cell of the lane is drawn by a Magic Tcl script, `cells/<cell>/<cell>.tcl`, run in batch
(`dial-peak cells --draw`). The kit's device generators draw the transistors and poly resistors (a process
tool); the placement, gate and source/drain straps, taps, deep-n-well pockets, rails and pins are ours, from the
helpers in `cells/common/layout.tcl`. The script's output, `<cell>.mag`, and the generator's device cells beside
it are committed; GDS, extraction and reports are written to `build/cells/<cell>/`.

`dial-peak cells --check` signs each cell off (`src/dial_peak/cells.py`, which calls the `verify` package as
`dial-peak build` does for the lane; `verification/magic_check.tcl`):

- Magic full DRC (`drc(full)`), every error box counted; the log must hold one count equal to the sum of its
  rule lines and the script's end marker;
- the kit's KLayout deck `sky130A_mr.drc` with FEOL, BEOL and off-grid checks on; the run counts only if KLayout
  exited 0, printed no error, logged every section (DRC, FEOL, BEOL, OFFGRID-ANGLES) with each rule group ended
  and its closing line, and left a report that parses whole;
- netgen LVS against the xschem LVS netlist of the cell: unique match, no property errors, equal pin lists, every
  subcell's part clean, no black box of our own cells; then the `.subckt` line's pin order held against the
  schematic's, name by name and position by position (netgen matches pins by name only);
- Magic R-C extraction of a flattened copy (`<cell>_rc.spice`), in its own Magic process, held to the LVS
  netlist: the same device count, the same nets (netgen on a copy with every parasitic resistor shorted), the
  ports in the schematic's order.

Every tool run goes through one runner (`src/dial_peak/verify/runner.py`): a non-zero exit, an error line of the
tool, a missing end marker or a missing output is a failed check that quotes the tool's own line, never a count
of 0 or a match. Tests: `tests/test_verify_inputs.py` (each input removed or garbled, fake and missing tools),
`tests/test_lvs_damage.py` (W and L just past and just inside the kit's 1 % tolerance, swapped ports, a subcell
property error under a matching top, black boxes; each damage a patch in `tests/cases/lvs_damage/`).

Order inside Magic matters (found by bisecting on Magic 8.3.629): after `expand` plus a `drc(full)` check, or
after `gds write`, Magic stopped extracting the poly resistors. Extraction therefore runs first, then DRC, then
GDS output.

## Conventions

- Grid: cell outlines snap to 0.46 um (`dp::GRID`). Rails: met1, vss along the bottom edge, vdd along the top.
- Pins are Magic ports on metal, named and ordered as the schematic's pins (the extracted netlist is also
  re-ordered by name before a bench uses it).
- Source/drain columns: met2 straps with a via1 on every column; even (outer) columns are one terminal, odd the
  other. Gates with L < 0.26 um have pads alternating top/bottom: both rows are strapped in met1 and joined by a
  riser. The signal devices (in_pair's halves, the pre-driver's pair, the output switches) have each pad row made
  one poly bar with a contact on every finger (`dp::gate_rows`), so every finger is contacted at both ends
  (issue 36, docs/gate-resistance.md).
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

# The lane laid out whole (issue 15)

`dial-peak build --lanes 1 --stages 4 --imod-bits 4 --out build/drv1` (`src/dial_peak/build.py`) lays the lane
out from the committed leaf cells and signs it off. Measured 2026-12-17; the build folder holds the same
figures in `report.md`, with `lane.png`. (That was the four-stage lane. Since issue 50 the lane is two stages,
`--stages 2`, its cells resized: built with the same placement rules, DRC 0 on both decks, both LVS match, outline
213.90 x 179.86 um = 0.03847 mm2, 2026-12-22; its extracted eye: docs/stage-count.md section 3.)

**One structure, one placement, two outputs.** `compile/structure.py` is the one place that says which cells,
how many, and the net on every pin (a gain stage is the five cells of `gain_stage.sch`, its internal nets
prefixed `x<k>_`). `compile/place.py` computes the placement from it; `placement.yaml` records it (instance,
cell, origin, orientation) and both the Magic script (`lane.tcl`, `compile/magic_tcl.py`) and the SPICE top
(`spice/lane.spice`, `compile/spice_top.py`) are written from it.

**Placement.** Rows of cells, bottom to top: bias; peaking and offset DACs; stages 1-2; stages 4-3 (the chain
turns back); pre-driver beside the modulation DAC with the output stage on it. A gain stage is tail source, input
pair, load, and the keep-alive sinks under the triode resistors. Since issue 51 the stages of the returning row are
drawn for a chain that runs right to left: each of their cells mirrored and their order reversed (resistors and
keep-alive sinks, load, pair, tail), so that the last stage's outputs face the pre-driver at the left end of the row
above it. On the two-stage lane that took a2p / a2n from 188.8 / 171.2 um to 130.4 / 123.2 um and their capacitance at
ss/85 C's R-C corner from 112.5 / 113.0 fF to 106.7 / 107.7 fF (a1 102.4 / 91.2 um before, 107.2 / 97.6 um after);
`dial-peak build --lanes 1 --stages 2 --imod-bits 4`, 2026-12-22 (docs/extracted-lane.md). The gap between two neighbours is the least
the rules allow across their outlines, from the layers each cell draws near its facing edges (deep n-well to
deep n-well 6.3 um, n-well to deep n-well 4.5 um, n-well 1.27 um, wide met1/met2 0.28 um, ...), snapped to the
0.46 um grid, so cells abut where their drawings allow. The output stage is mirrored (Magic `sideways`, its
outline kept in place) so that its inn gate faces the pre-driver's outn: bp / bn then run 48.8 / 37.6 um
(28.8 / 56.8 um unmirrored).

**Supplies.** Each row has a met1 vss bus along its bottom edge and a met1 vdd bus along its top; a cell's rail
meets its bus by abutment or by a met1 strap across its own margin (the n-well rings of in_pair and out_stage by
a strap from the ring's top side; mod_dac's vdd, a met3 track under its `s` track, by via3 and a met4 strap).
The vss buses run left into a met4 trunk, the vdd buses right into a met4 trunk, each end through via1, via2
and via3 arrays; the trunks are the lane's vdd and vss pins. Current density: the kit's technology LEF
(`sky130_fd_sc_hd__nom.tlef`, DCCURRENTDENSITY AVERAGE at Tj = 90 C): met1/met2 2.8 mA/um, met3/met4
6.8 mA/um, via1 0.29 mA, via2/via3 0.48 mA per via. Every strap and via array is sized to 70 % of those for
the largest current the supply bench (`benches/supply_op`, `.op` of the generated top with a 0 V probe on every
supply pin, modulation, peaking and offset codes 15, tt / ss 85 C / ff -40 C) measures:

| strap | layer | width | current | density |
|---|---|---|---|---|
| vss trunk | met4 | 2.9 um | 13.44 mA | 4.64 mA/um |
| vdd trunk | met4 | 2.0 um | 4.91 mA | 2.46 mA/um |
| stage rows' buses (2 stages each) | met1 | 0.8 um | 1.49-1.53 mA | 1.86-1.91 mA/um |
| pre-driver / modulation DAC row, vss bus | met1 | 5.1 um | 9.91 mA | 1.94 mA/um (via1 x112, 0.088 mA each) |
| `s` sheet, output stage to DAC | met3 | 6 fingers of 2.4 um | 8.42 mA | 0.59 mA/um (via2 x164) |
| outp / outn sheets to the top edge | met3 | 6.75 um | 8.42 mA | 1.25 mA/um (via2 x64 each) |

The `s` sheet is wide metal (met3.3c/d: 0.4 um to unrelated met3, and for what is attached within 0.4 um): it
stops 0.5 um above the DAC's `s` track and lands on it in fingers narrower than 3 um, so the track keeps its own
0.35 um to the DAC's vdd track.

**Signals.** A grid router (`compile/route.py`) on met3 (vertical preferred) and met4 (horizontal), 0.3 um wires
on a 0.8 um pitch (a 0.5 um pad on one track clears a wire on the next by 0.4 um). The cells' own met3 and every
strap already drawn are obstacles. A pin is reached by a via stack on its own metal (via1 + via2 for met1, via2
for met2, via3 for met3) where every landing clears the cell's other shapes; a met1 pin under a met2 sheet
(mod_dac's vmb) is drawn out past the cell's edge and reached there. Pins that carry a stage's DC current get
more than one stack (the pair's and the tail source's `tail`: 3; the pair's and the load's outputs: 2). Code
bits, data, rref and the outputs end on named pins at the top or bottom edge. Jogs and stubs are as wide as the
pads, and gaps under 0.3 um between two shapes of one net are bridged: both otherwise leave notches that the
spacing rules flag.

**Differential straps.** Each stage-to-stage pair, bp/bn and tsp/tsn uses met3 and met4 on both sides; the gate
(`diff_routes` in spec.yaml) holds the length mismatch to 30 um: at 0.086 / 0.076 fF per um (met3 / met4, from
the LEF's CPERSQDIST and EDGECAPACITANCE) that is at most 2.6 fF, under 10 % of the 27.5 fF a load output alone
carries. Measured (p / n): a1 104.8 / 99.2, a2 89.6 / 76.8, a3 147.2 / 141.6, a4 124.8 / 108.0, bp/bn
48.8 / 37.6, tsp/tsn 112.8 / 135.2 um.

**Sign-off** (each a check; a miss fails the build): Magic `drc(full)` 0 over the whole hierarchy; the kit's
KLayout deck (FEOL, BEOL, off-grid) 0; netgen of the layout (hierarchical; every leaf cell compared) against
the generated top: match; netgen of the generated top against the xschem lane (`cells/lane/lane.sch`, gain_stage
flattened): match; the whole lane's R-C extraction: 665 devices, 6628 resistors, 1733 capacitors. Two things the
compare had to learn:
- the n-well rings of in_pair and out_stage carry no device, so against a top that gives those cells their
  schematic pins netgen drops the ring as a disconnected node and would call a floating or misplaced strap a
  match. The layout compare therefore uses a second reference (`spice/lane_layout_ref.spice`) in which the two
  cells have the ring as a pin and the top ties it to vdd; a ring left unstrapped or strapped to another net
  then fails.
- Magic exports an isolated p-well that the top's extraction touches (pre_driver's and bias_mirror's) as a pin
  named `w_..#`. netgen adds the pin to the schematic cell ("altered to match"); that is accepted only when every
  such pin is a Magic-named internal node facing "(no pin, node is X)", and the top's compare then holds what
  it connects to.

**Area.** Outline 213.9 x 174.8 um = 0.0374 mm2 for the 1-lane driver with its whole bias (Magic's drawn
extent 1.77-211.68 x 0-174.8 um), over the 0.02 mm2 row: on the open list (issue 16 shrinks the bias and the
DACs). Leaf cells 22,070 um2 (bias_mirror 6,319, mod_dac 4,692, peak_dac 3,841, in_pair 4 x 569, pre_driver 1,585,
ai_load 4 x 219, offset_dac 807, tail_src 4 x 188, out_stage 405, triode_res 4 x 72, keepalive 4 x 57); routing
and white space 41 %.

**Time** (8 cores): supply currents 9 s, placement and routing 6 s, drawing 1 s, Magic DRC + KLayout DRC +
extraction 26 s, both LVS compares under 1 s.

**Faults planted in copies** (deliberate test bugs: patches in `tests/cases/layout_faults/`, applied to copies by `tests/planted.py`; `tests/test_build.py`): Vctrl shorted to vdd in
stage 1's triode cell: layout LVS "netlists do not match", and on the copy's own R-C extraction the chain
bandwidth with and without peaking fails, x0.33 against x1.2 (docs/extraction.md section 7); a met2 bar 0.07 um from two met2 straps inside a copy
of the output stage: Magic 8 errors (met2.2), KLayout 2 (m2.2); a2p opened where it reaches stage 3's input:
layout LVS "netlists do not match"; outp and outn of stage 2's pair swapped in the generated top: the compare
with lane.sch "netlists do not match".
