# The extracted lane: what Magic writes, the settings the benches simulate with, and their measured effect

Issue 27. The lane is built whole (`dial-peak build --lanes 1`), extracted flat with R and C by Magic 8.3.629 at
the R-C corner paired with each sign-off corner (`spec/process.yaml` `rc_styles`), and the R-C netlist replaces the
schematic lane in the eye deck (`dial-peak bench eye ... --pex`, `src/dial_peak/benches/eye_pex.py`). Nothing else of
the deck changes: stimulus, package and load, models, codes. The extracted lane is wrapped as `.subckt lane` with the
schematic lane's pins, mapped by name and held by the pin-order check; the lane's inner nets are brought out under the
lane's own names (a node added to a `.subckt` line changes no circuit), so a bench's probe such as `v(xl.s)` reads
the same net on both levels.

Figures below: eye height in mA (the rows hold it as % of each level's own 2 x Imod) and Dj in UI at 5 Gbps,
PRBS-7, 381 bits, the 3 ps transient step (the eye method before issue 44; since then 317 bits, 6 ps, the R-C network
reduced by time constant after the shorting: docs/eye-method.md); "one transient" is its wall time on one core with five to six such
runs side by side on this 8-core machine. Corner names: tt = tt at 27 C, ss85 = ss at 85 C, ff-40 = ff at -40 C;
8 mA = modulation code 15; "code" = the peaking code; offset code 0 unless given.

## 1. Which nets get R: a drive point on every net of the lane

Magic's extresist gives R only to a net it has a drive point for. With the plain recipe
(`extresist tolerance 10; extresist all`) on the flattened lane that is 20 nets of 76: the lane's pins ("Nets
extracted: 20"). The stage-to-stage nets, Vctrl, the tail bias and the output stage's source node got C only. No
setting of extresist changes that: tolerance 0, 1, 10, 100, 10^4 and 10^6, `threshold 1` and `threshold 1000`, and
`simplify off` all wrote 665 devices, 6652 resistors and 1745 capacitors, the same sorted list of resistor values
and the same total capacitance (3627.04 fF), measured 2026-12-18 on the build of 766721e.

The build now puts a drive point on every net of the lane's structure that is no pin (18 nets on the two-stage lane, 28 on the four-stage: stage to stage,
pre-driver to output stage, the stages' tails and follower gates, Vctrl, the tail bias, the mirror bias, the offset
DAC's outputs, the output stage's source node `s`): a port label at the centre of the first leaf pin on the net,
on the flattened copy only (`build.drive_points`, `verify/layout.drive_script`); the labels are taken off the
netlist's `.subckt` line again after the extraction, and every one of those nets must have got resistors
(`verify/layout.undrive`; a drive point that did not take is a failed extraction).

**What the netlist holds** (`verify/extraction.account` on each netlist the build keeps; the build's report prints
the same table, and `tests/test_simplification.py::test_docs_account_of_the_built_lane_is_the_functions` holds
these rows to the function on the built lane). Counted 2026-12-22 on `dial-peak build --lanes 1 --stages 2
--imod-bits 4` of the issue-50 cells with stage 2 drawn right to left (issue 51; issue 50's floorplan had 12181
resistors, 5645 / 5626 / 5866 capacitors and 9042 nodes; the four-stage lane of 56f41db, counted
2026-12-21: 665 devices, 14163 resistors, 7118 / 7081 / 7118 capacitors, 9917 nodes, 71 nets):

| R-C corner | devices | resistors | capacitors | negative | nodes | nets | nets with R | nets with inner nodes |
|---|---|---|---|---|---|---|---|---|
| ngspice() | 747 | 12361 | 5867 | 0 | 9223 | 61 | 61 | 54 |
| ngspice(hrhc) | 747 | 12361 | 5629 | 0 | 9223 | 61 | 61 | 54 |
| ngspice(lrlc) | 747 | 12361 | 5868 | 0 | 9223 | 61 | 61 | 54 |

Every one of the 61 nets carries R: the 20 pins, the 18 nets with a drive point (two stages' five nets each, the
pre-driver's outputs, Vctrl, the tail bias, the mirror bias, the offset DAC's outputs, `s`), 19 unnamed nets inside
the DACs and the bias (`a_<x>_<y>`) and the 4 well nets (`w_<x>_<y>`); 54 have inner nodes of extresist's network
(`<net>.n<k>`), the other 7 one to three resistors between device terminals. More devices than the four-stage lane
(747 against 665) although two stages fewer: the wider tails (110 fingers a stage) and pre-driver tail (60).
The text here before issue 35 said 48 of 76 nets carried R and the leaf-internal and well nets C only: that counted
the nets given drive points, not the netlist, and was wrong. "negative": capacitors of negative value (section 2).

## 2. The capacitances: taken from Magic's lumped extraction

This Magic's extresist adds each net's coupling capacitance to its ground capacitance while ext2spice keeps the
coupling capacitors too, and drops the coupling capacitors of a net whose node it renames (magic issue 550,
"`extresist` converts coupling capacitance to substrate capacitance and can double-count preserved coupling caps").
On the lane with drive points on every lane net: 6205 fF in all against 3650 fF lumped; a1p (stage 1 to stage 2)
to vss 72.8 fF against 2.5 fF (its coupling, 70.3 fF, counted again as ground); `s` to the modulation DAC's node
0 against 65.5 fF. The build of 766721e had the same fault on its 20 pins: inp to vss 28.6 fF against 4.3 fF,
outp 29.1 against 0.44 fF; the figures of the issue's measurement carry it.

The same Magic run now also writes the lumped netlist (`ext2spice extresist off`), and the R-C netlist the build
keeps is extresist's resistor network with each pair of nets' capacitors scaled so their sum is the lumped
extraction's capacitance between those nets; a pair the R-C netlist lost is added between the two nets' main nodes
(`verify/extraction.rebuild`). Between every two nets the result equals the lumped extraction
(`tests/test_eye_pex.py::test_rc_capacitances_are_the_lumped_extractions`,
`tests/test_extraction.py::test_rebuilt_netlist_has_the_lumped_capacitance_between_every_two_nets`). The leaf
cells' extractions (`cells --check`, the extracted load-z, peak-dac and modulation benches) are rebuilt the same way.

**Negative capacitors: a share of a shielded tile, and the rule that keeps them out.** Before issue 35 the R-C
netlist held 46 negative capacitors (6310 in all): 35 of the 37 sub-node capacitors from the modulation DAC's node
`a_18526_27230` to vss (-73.9 fF against +86.5 fF on two tiles; the lumped value +12.6 fF), 3 on `s`, 8 single
ones elsewhere. Traced on the build's `lane_flat.ext` and the R-C netlist's node names (2026-12-18/19): that node is
the drain of the MSB unit's current source and the source of its switches, in mod_dac (placed at 37.72, 115.0 um in
the lane), and its sub-nodes sit on the diffusion-contact columns (ndiffc, li, via1 stacks) at 92.8-94.7 um by
137-141.6 um. Magic's `.ext` gives the node +12.6 fF to substrate; extresist then splits that ground capacitance
tile by tile after taking out, tile by tile, the coupling to the nets drawn over and beside it, the neighbouring
units' nodes `a_13196_27230` (10.86 fF), `a_8932_27230` (11.2 fF) and `s` (8.18 fF): the tiles those nets shield
get more taken out than they had, so a negative share. Magic's R-C netlist then dropped those couplings (magic
issue 550), so the rebuild added them back as `Clumped` between the main nodes. The sum per pair was right (the
lumped value); the sign of each piece is no circuit. `verify/extraction.rebuild` now spreads each pair's lumped
value over that pair's capacitors of the same sign only, in their proportion, and leaves the others out (46 left
out on the lane; `tests/test_simplification.py::test_rebuild_spreads_each_pair_over_its_capacitors_of_the_lumped_sign`
on a small netlist, and the built lane's account above holds none negative). The pair sums are unchanged: every pair
equals the lumped extraction to 0.35 aF.

**The resistors of several hundred kohm on vss: the p-well.** vss's network holds 67 resistors above 10 kohm, 7
above 100 kohm, the largest 458-665 kohm. Each joins two sub-nodes of vss through p-well: sky130A.tech extracts
`(pwell,isosub)` at 4.4 kohm per square (`resist (pwell,isosub)/well 4400000`, in milliohm), and a p-tap contact
(psubdiffcont) into it at about 585 ohm; the end nodes of the largest sit in p-well under the guard rings and taps
(one at 169.8, 93.9 um: pwell with a psubdiffcont). They are real (the substrate between two taps is a high
resistance) and harmless: for each of the 7 above 100 kohm, the rest of vss's network (metal and taps) between its
two ends is 46 ohm to 10.5 kohm, so it carries 0.02 % to 6.3 % of any current between them; of the 67 above
10 kohm, the most any carries is 50 % (19.3 kohm beside 19.6 kohm: two p-well paths side by side around
`vss.n635`). Measured with `verify/extraction.shunts` (each
resistor taken out in turn, the network's Laplacian solved between its ends) on the tt netlist of the build above,
`shunts(lane_rc.spice, "vss", 1e4)`, 2026-12-19; `tests/test_simplification.py` holds the function on a small
network. Left as extracted.

## 3. The settings, against the fullest extraction that runs

The runs of this section are scratch variants of one build's extraction (the build of this issue's code, before
the settings were written into `spec/process.yaml`), each put into the project's eye deck in place of the
schematic lane with `eye.job` (`src/dial_peak/benches/eye.py`) and analysed by the project's eye analysis; tt,
8 mA, code 7 (the schematic lane's pick), offset code 0, 2026-12-18, `.option klu method=gear` unless a row says
otherwise. "R < x shorted" merges the two nodes of every parasitic resistor below x ohm
(`verify/extraction.simplify`); a parasitic resistor always joins two nodes of one net, so devices and nets stay
(the simplified netlist is held again against the LVS netlist before a bench uses it).

| netlist | nets with R | resistors | capacitors | nodes | eye (mA) | Dj (UI) | one transient |
|---|---|---|---|---|---|---|---|
| schematic lane (the same deck) | - | - | - | - | 14.765 | 0.037 | 32 s |
| lumped C only, no R | 0 | 0 | 643 | 74 | 12.461 | 0.123 | 279 s |
| R on the 20 pins (the earlier build's), capacitances as Magic wrote them | 20 | 6652 | 1745 | 4457 | 10.767 | 0.146 | 590 s |
| R on the 20 pins, capacitances of the lumped extraction (`.option method=gear`: KLU stopped at the first time point) | 20 | 6652 | 1745 | 4457 | 10.812 | 0.146 | 2221 s |
| R on every net (a first try, labels at ext2sim's node points), capacitances as Magic wrote them, R < 1 ohm shorted | 76 | 8185 | 6338 | 5570 | -0.912 (no eye) | 0.933 | 653 s |
| **R on every lane net, capacitances of the lumped extraction (the build's), no simplification** | 48 | 12511 | 6310 | 9041 | 4.366 | 0.350 | 990 s |
| the same, R < 0.1 ohm shorted | 48 | 10156 | 6310 | 6950 | 4.366 | 0.352 | 822 s |
| the same, **R < 0.3 ohm shorted (the setting)** | 48 | 9160 | 6310 | 6092 | 4.380 | 0.350 | 776 s |
| the same, R < 1 ohm shorted | 48 | 8125 | 6310 | 5517 | 4.509 | 0.346 | 663 s |
| the same, R < 10 ohm shorted | 48 | 5080 | 6310 | 3514 | 5.593 | 0.300 | 555 s |
| fullest that runs: R also on the 24 leaf-internal nets, R < 1 ohm shorted | 72 | 8148 | 6338 | 5545 | 4.509 | 0.346 | 887 s |
| fullest, no simplification | 72 | 12544 | 6338 | 9079 | no result: stopped after 71 min | | > 4276 s |

(The third row reproduces the issue's measurement of a259ed4: 10.77 mA is 67 % of 2 x 8 mA, Dj 0.146 UI. The fourth
row has R on every net but the capacitances Magic wrote: the eye closes; with the capacitances of the lumped
extraction (sixth row) it is open, if small.)

The setting is held to the issue's bound, each figure within 1 % of the fullest extraction that ran, reading 1 % in
the units of its row: eye height within 1 % of 2 x Imod (0.168 mA; the extracted Imod at tt is 8.38 mA), Dj within
0.01 UI; at two codes, 7 (above) and 5 (the extracted lane's own pick at tt), against the unsimplified netlist
(code 5: 7.321 mA, 0.2405 UI, 1263 s):

| R shorted below | code 7: eye, Dj (change) | code 5: eye, Dj (change) | nodes |
|---|---|---|---|
| 0.1 ohm | 4.366 mA (-0.000), 0.352 UI (+0.002) | 7.363 mA (+0.042: 0.25 %), 0.2415 UI (+0.001) | 6950 |
| **0.3 ohm** | 4.380 mA (+0.014: 0.09 %), 0.350 UI (+0.000) | 7.387 mA (+0.066: 0.39 %), 0.2417 UI (+0.001) | 6092 |
| 1 ohm | 4.509 mA (+0.143: 0.86 %), 0.346 UI (-0.004) | 7.524 mA (+0.203: 1.21 %), 0.2449 UI (+0.004) | 5517 |
| 10 ohm | 5.593 mA (+1.227: 7.3 %), 0.300 UI (-0.050) | - | 3514 |

- R < 1 ohm shorted held the bound at code 7 and was the setting of the full `--pex` run below; at code 5 it is
  1.21 % off, past the bound, so the setting is **R < 0.3 ohm shorted** (`r_short_ohm: 0.3`), the largest limit
  tried that holds it at both codes: 6092 nodes against 9041, one transient 776 s against 990 s (the timings of
  these rows are with four to six runs side by side and move by some 10 % with the load).
- R on the 24 leaf-internal nets as well (the fullest extraction that ran): eye and Dj the same to 0.00003 mA and
  0.000002 UI (both with R < 1 ohm shorted); these nets are DAC and bias internals that carry no signal. Left
  without drive points.
- Capacitors: no limit (`c_min_f: 0`). Dropping every capacitor below 0.1 fF (3906 of 6310, with R < 1 ohm shorted)
  moved the eye at tt, code 5 from 7.524 to 7.784 mA (+1.6 % of 2 x Imod) and Dj from 0.245 to 0.238 UI, beyond the
  bound; the transient took 655 s against 838 s (both beside five other runs). Not taken.
- The pins-only netlist of the earlier build is about as good on the eye with Magic's capacitances as with the lumped
  ones (10.77 against 10.81 mA): its pins carry little coupling. The eye is lost to the resistance of the inner nets
  (lumped C alone: 12.46 mA; R on every lane net: 4.37 mA); which nets: `docs/attribution.md`.

The runs of this section shorted the small resistors of every net, vss and vdd included, and were held at tt
only and in mA only. Held at three corners in each row's unit (section 8), that setting raises the static Imod by
about 3 % at every corner, nearly all of it from vss's own small resistors (vss kept apart alone: +0.05 to
+0.14 %): the setting in force keeps
the supply nets apart. The settings in force: `spec/process.yaml` `extraction` (`r_short_ohm: 0.3`,
`r_short_apart: [vss, vdd]`, `c_min_f: 0.0`, `solver: .option klu method=gear`). The full `--pex` run of section 6
was made with R < 1 ohm shorted on every net; the figures at the picks with the setting in force: section 8 and the
open list. (The column "nets with R" of the first table counts the nets given drive points then, not the netlist:
section 1.)

## 4. The solver

On the schematic lane (tt, 8 mA, code 7, the same deck, 2026-12-18, one core each, four side by side):

| solver | eye (mA) | Dj (UI) | transient |
|---|---|---|---|
| ngspice's default (sparse LU, trapezoidal) | 14.7655 | 0.03650 | 32 s |
| `.option klu` | 14.7655 | 0.03650 | 30 s |
| `.option method=gear` | 14.7507 | 0.03670 | 31 s |
| `.option klu method=gear` | 14.7507 | 0.03670 | 32 s |

KLU agrees with the default to 5e-9 mA; gear moves the eye by -0.015 mA (0.09 % of 2 x Imod) and Dj by +0.0002 UI.
The schematic benches keep the default; the extracted lane carries `.option klu method=gear` in its netlist.

On the extracted lane the default integration does not run: with the default solver the transient of the lane-net
netlist (R < 1 ohm shorted, 20 bits) stopped at 0.53 ns ("Timestep too small ... trouble with node
xl.xrc.vss.t358"); with `method=gear` it ran (76 s), and with KLU and gear in 36 s. KLU without gear stopped at
0.1 ps on the earlier 20-pin netlist. KLU with gear stopped at the first time point once,
on the 20-pin netlist with the rebuilt capacitances ("trouble with node vos#branch"), where gear alone ran; on the
lane-net netlists it ran in every one of the 64 transients of this issue (three R-C corners, codes 0-15). A
transient that stops is an error of the bench, never a figure.

Time ratio: one extracted eye transient (lane nets, R < 1 ohm shorted, KLU and gear) took 650-860 s against 32-36 s
for the schematic lane in the same deck, about 20 times, both with six runs side by side on this machine.

## 5. R-C corners

`spec/process.yaml` `rc_styles` pairs each model section with one of the tech file's extraction styles
(`style ngspice variants (),(orig),(si),(hrhc),(lrhc),(hrlc),(lrlc)` in sky130A.tech): ss with `ngspice(hrhc)`
(high R, high C: the slowest wiring beside the slowest devices), ff with `ngspice(lrlc)`, tt, sf and fs with the
nominal `ngspice()`. (orig) and (si) are the nominal values in other units; (hrlc) and (lrhc) skew the wiring's R
against its C and have no device corner of the same sense. Magic's resistances carry no temperature coefficient: the
hrhc style at ss/85 C is the process spread of R at one temperature, not R at 85 C. `dial-peak build` extracts each
sign-off corner's style (`lane_rc.spice`, `rc-hrhc/lane_rc.spice`, `rc-lrlc/lane_rc.spice`); the style line of
the `.ext` Magic wrote is checked against the style asked (Magic does not fail on an unknown style), and the eye
bench at a corner includes its style's netlist (`tests/test_eye_pex.py`).

Device, resistor and node counts are the same in all three styles (665 devices, 14163 resistors, 9917 nodes since
issue 36; R on all 71 nets); the capacitors are 7118 (nominal and lrlc) and 7081 (hrhc) (section 1's table, held to
`extraction.account` on the built lane by `tests/test_simplification.py`); the values differ. (This section said
6310 capacitors and R on 48 nets until issue 44: 6310 was the count before the rebuild by sign of section 2, and 48
the nets given drive points, not the netlist.) Capacitance of the watched nets at tt's nominal style (fF, `dial-peak build`, 2026-12-18; the
report gives all three styles: hrhc 21-34 % more, lrlc 11-19 % less on each of them):

| net | what | total | to ground (vss) | coupling | largest couplings |
|---|---|---|---|---|---|
| a1p / a1n | stage 1 to stage 2 | 72.8 / 73.1 | 2.5 / 1.0 | 70.3 / 72.1 | x1_tail 23.4 / 25.7, vdd 12.4 / 11.7, x2_tail 10.1 / 9.5 |
| a2p / a2n | stage 2 to stage 3 | 71.6 / 68.2 | 1.5 / 0.8 | 70.1 / 67.3 | x2_tail 23.4 / 25.9, vdd 12.5 / 12.4 |
| a3p / a3n | stage 3 to stage 4 | 74.5 / 74.7 | 3.9 / 3.2 | 70.6 / 71.5 | x3_tail 25.5 / 26.6, vdd 13.8 / 12.6 |
| a4p / a4n | stage 4 to the pre-driver | 69.3 / 66.2 | 3.5 / 1.7 | 65.9 / 64.5 | x4_tail 23.5 / 25.8, vdd 12.7 / 12.6 |
| bp / bn | pre-driver to output stage | 36.7 / 33.8 | 4.2 / 4.4 | 32.5 / 29.4 | pre-driver's p-well pocket 15.4, s 8.8 / 7.6 |
| vctrl | Vctrl | 72.5 | 14.2 | 58.3 | vdd 25.5, tsn 6.1, vtb 4.6 |
| vtb | tail bias | 314.0 | 207.3 | 106.7 | pre-driver's p-well pocket 11.6, vmb 11.1, vdd 9.0 |
| s | output stage's source node | 345.6 | 23.6 | 322.0 | the modulation DAC's inner nodes 65.5 and 32.7, vdd 57.8 |

## 6. The extracted eye at three corners (`dial-peak bench eye --lanes 1 --rate 5g --prbs 7 --corners tt,ss85,ff-40 --pex`)

Run 2026-12-18 07:29-09:20 (from the working tree that became 7ecc451; six cores), 41 extracted eye transients
(651-874 s each) and the schematic lane at the same codes. Each level trimmed on its own: the offset code (0 at
every corner on both levels; the extracted lane's idle output 0.000 / -0.002 / +0.003 mA at tt / ss85 / ff-40), then
the peaking code: a walk from the schematic lane's pick, every code where no code of the walk passes both rows.
Eye in % of each level's own 2 x Imod (extracted Imod at code 15: 8.379 / 8.659 / 8.332 mA).

| corner, 8 mA | extracted pick | eye | Dj | schematic at the same code | schematic pick |
|---|---|---|---|---|---|
| tt (R-C nominal) | 5 (of 16: no code passes) | 44.9 % | 0.245 UI | 83.5 %, 0.153 UI | 7: 89.9 %, 0.037 UI |
| ss85 (hrhc) | 3 (of 16: no eye at any code) | -13.6 % | 0.453 UI | 83.0 %, 0.076 UI | 4: 85.5 %, 0.060 UI |
| ff-40 (lrlc) | 7 (of 6 run: 6-11) | 81.6 % | 0.067 UI | 93.7 %, 0.125 UI | 10: 97.7 %, 0.018 UI |

At 2 mA, at those codes: tt 53.9 %, 0.241 UI; ss85 -13.3 %, 0.970 UI; ff-40 60.5 %, 0.069 UI. Power at 8 mA
19.42 / 19.55 / 19.56 mW (schematic 19.46 / 19.70 / 19.55 at the same codes). Every code's figures:
`docs/eye-pex-run.md` (the run's report). The failing rows were on `spec/open.yaml`
(eye-height-extracted, dj-extracted). The extracted lane's best peaking code is two codes below the schematic
lane's at tt and three at ff-40; why: `docs/attribution.md` (the chain's peaking left at each code).

With the setting in force (section 8), at these picks (8 mA: `make test`, 2026-12-20; 2 mA: `benches.eye_pex.run`
at the picks, 2 mA only, the same day and code; the extracted transients took 1520-1586 s at 2 mA with four runs side
by side): 8 mA tt 45.1 % / 0.241 UI, ss85 -14.2 % / 0.457 UI, ff-40 82.4 % / 0.067 UI (extracted Imod 8.16 / 8.41 /
8.11 mA); 2 mA tt 54.0 % / 0.238 UI, ss85 -12.0 % / 0.713 UI, ff-40 60.4 % / 0.069 UI; power at 8 mA 19.07 / 19.18 /
19.22 mW. The extracted lane's idle output with the setting in force, offset code 0: -0.074 / -0.065 / -0.010 mA
(the offset trim keeps code 0 at every corner).

CI runs the extracted eye at these picks (`tests/test_eye_pex.py`, `tests/plans.py` PEX_PICKS), 8 mA, with each
level's offset trim, in one batch with the lane's first wave (`tests/conftest.py` lane_first_wave).

## 7. The chain bandwidth in the lane, extracted (`dial-peak bench chain-bw --pex`)

Deck `benches/chain_bw_lane`: the four gain stages inside the lane, with the lane's own bias, peaking DAC and
pre-driver around them; the differential small-signal response from the lane's input pins (at their common mode)
to stage 4's outputs a4p / a4n, the peaking DAC at each of the 16 codes (it drives Vctrl as on chip), modulation code
15, offset code 0, the eye bench's package and load. The figure is the chain bandwidth gate's (spec.yaml `gates`
chain_bw): the widest -3 dB bandwidth among the codes whose in-band peaking stays within 1 dB, at least 1.2 x the
chain's without peaking. The reference without peaking is the schematic lane with its triode pfets shorted
(`netlist.without_gate_resistor`) for both levels: an extracted lane's triode pfets cannot be shorted, and since
extraction adds R and C to an unpeaked chain too, which slows it, the schematic reference asks more of the extracted
lane than its own would (reasoned, not measured: the extracted unpeaked chain cannot be simulated). 40 points a decade, 1 MHz to 50 GHz; one ngspice run a level and corner, about 36 s on one core for the R-C
netlist (16 codes), 4 s for the schematic.

Measured 2026-12-20 with `dial-peak bench chain-bw --pex --build <build> --corners tt,ss85,ff-40` (the code of
issue 35 on main after f1a1aee: the setting of section 8 in force, the triode pfets forced gate-low on both levels,
section 9), `<build>` made by `dial-peak build --lanes 1` of the same code (the lane as drawn since 8c027e1); four
cores, 85-99 s an extracted run:

| corner (R-C corner) | no peaking, schematic | schematic lane: best code, bandwidth, ratio | extracted lane: best code, bandwidth, ratio |
|---|---|---|---|
| tt (nominal) | 1.52 GHz | 9 (0.4 dB peaking): 3.47 GHz, x2.29 | 6 (0.7 dB): 2.11 GHz, x1.39 |
| ss85 (hrhc) | 1.27 GHz | 5 (0.9 dB): 3.03 GHz, x2.38 | 2 (0.7 dB): 1.60 GHz, x1.26 |
| ff-40 (lrlc) | 2.02 GHz | 10 (1.0 dB): 4.81 GHz, x2.38 | 9 (0.4 dB): 2.79 GHz, x1.38 |

(Before issue 35, orientation as the solver left it, R < 0.3 ohm shorted on every net, 2026-12-18 on the build of
8c027e1: schematic 3.85 GHz (code 8) / 3.10 (5) / 4.96 (10), extracted 2.12 (6) / 1.63 (2) / 2.78 (9). The
schematic figures fell by 3-10 % with the forcing, the extracted ones by 0-2 %: section 9.)

The extracted lane passes this gate at all three corners, with 5-16 % margin on x1.2, while its eye fails at tt and
ss85 (section 6): the gate holds that the peaking still buys bandwidth after extraction, not that the bandwidth is
enough for the eye. Extraction takes the best usable bandwidth from 3.47 to 2.11 GHz at tt and from 3.03 to 1.60 GHz
at ss85 (x0.53-0.61): where the eye goes: `docs/attribution.md`. CI runs this bench at the three corners on both levels
(`tests/test_eye_pex.py::test_extracted_chain_bandwidth_with_and_without_peaking`).

**The planted Vctrl short** (`tests/cases/layout_faults/vctrl_to_vdd.patch`, `tests/test_build.py`): the faulted
copy extracted the same way (its drive points but Vctrl's, which is VDD there), at tt. Before the forcing of section 9
(run 2026-12-18 on the build of 8c027e1): every code gave the same response, 0.495-0.497 GHz with no peaking and
26.6-26.7 dB of gain (the follower gates float with their triode pfets off, so each load is 1/gm scaled up by the
gate's capacitive divider, and slower): x0.33 against the x1.2 limit. With the forcing (run 2026-12-20,
`pytest tests/test_build.py -k vctrl` on the build of `make test`, the code of issue 35): every code gives
0.774 GHz, 23.0 dB of gain and 3.5 dB of in-band peaking, the same to 0.001 % from code 0 to 15: with the triode
pfets off, the forcing's 10 Mohm is the only path to each follower gate and acts as a gate resistor of 10 Mohm, so
the load peaks low and no code is within the 1 dB bound; the row fails, as it must. The lane as built, extracted
alike, passes at x1.39 in the same run. A bare 10 nA current source as the forcing (the first form) drove the
floating follower gates out of any working point, and the faulted copy's response had no -3 dB point at all
(`make test`, 2026-12-20): an error, not the row's verdict; hence the source behind 10 Mohm.

## 8. The setting held at three corners, in each row's unit

The runs of section 3 held the setting at tt only and in mA only. Here each candidate is held to the unsimplified
R-C netlist of the same build and R-C corner, in each row's own unit, with the bounds of `spec/process.yaml`
`extraction.hold`: eye within 1 % of 2 x Imod (each netlist's eye in % of its own 2 x Imod), Dj within 0.01 UI,
static Imod at codes 0 and 15 and power within 1 %. Bench: `dial-peak bench simplification`
(`src/dial_peak/benches/simplification.py`): the modulation deck's DC operating point at codes 0 and 15, the offset
trim of the unsimplified netlist, then the eye deck at 8 mA at each corner's extracted pick and one neighbour, both
netlists with the same offset code; report `build/reports/simplification.md`.

**The DC screen** (`dial-peak bench simplification --build <build> --corners tt,ss85,ff-40 --dc-only --settings ...`,
2026-12-19, the build of section 1): static Imod at code 15, change against the unsimplified netlist (8.1478 /
8.4020 / 8.1087 mA at tt / ss85 / ff-40; code 0: 1.8940 / 1.9760 / 1.8831 mA), and nodes at tt:

| setting | tt | ss85 | ff-40 | nodes (tt) | verdict |
|---|---|---|---|---|---|
| unsimplified | - | - | - | 9041 | the reference |
| R < 0.3 ohm shorted on every net (the setting before issue 35) | +2.80 % | +3.07 % | +2.74 % | 6092 | misses |
| R < 0.1 ohm, every net | +2.79 % | +2.97 % | +2.73 % | 6950 | misses |
| R < 0.03 ohm, every net | +2.73 % | +2.96 % | +2.69 % | | misses |
| R < 0.01 ohm, every net | +2.71 % | +1.62 % | +2.68 % | | misses |
| R < 1 ohm, none on vss | +0.07 % | +0.12 % | +0.06 % | 6887 | holds in DC |
| R < 0.3 ohm, none on vss | +0.10 % | +0.14 % | +0.05 % | 7330 | holds in DC |
| R < 1 ohm, none on vss, vdd | +0.06 % | +0.11 % | +0.05 % | 7147 | holds in DC |
| **R < 0.3 ohm, none on vss, vdd** | +0.09 % | +0.14 % | +0.05 % | 7552 | holds in DC; taken |

Shorting vss's small resistors raises Imod by about 3 % however low the limit (0.01 ohm included); with vss kept
apart every limit tried holds to 0.14 %. Why vss's small resistors matter that much was not traced further than
the net: the many short strap segments in series under the modulation DAC set its current sources' source nodes.
vdd is kept apart too, at a cost of 222 nodes at tt (7552 against 7330): it carries the whole supply current
through the same kind of strap segments. A limit of 1 ohm on the other nets would be cheaper (7147 nodes), but section 3 measured 1 ohm on every net
1.21 % off at tt, code 5 (in mA), and its eye was not run again with the supplies apart; 0.3 ohm is the limit
section 3 held on the signal nets, so it is kept.

**The chosen setting, every row's unit** (`dial-peak bench simplification --build <build> --corners tt,ss85,ff-40
--settings 0.3/vss+vdd --codes tt=5:6,ss85=3:4,ff-40=7:8`, 2026-12-20 20:55-22:40, cores 0-3, the code of issue 35
on main after f1a1aee, `<build>` = `dial-peak build --lanes 1` of the same code, the lane as drawn since 8c027e1;
offset code 0 at every corner from the unsimplified netlist's trim). Unsimplified value, then the setting's change:

| corner (R-C corner) | code | Imod 0 | Imod 15 | eye (% of own 2 x Imod) | Dj | power | transient: unsimplified / setting |
|---|---|---|---|---|---|---|---|
| tt (nominal) | 5 (pick) | 1.8940 mA, +0.02 % | 8.1478 mA, +0.09 % | 44.93 %, +0.20 points | 0.2405 UI, +0.0003 | 19.060 mW, +0.07 % | 1646 / 1149 s |
| tt | 6 | | | 35.36 %, +0.20 | 0.2736 UI, -0.0026 | 19.049 mW, +0.07 % | 1560 / 1154 s |
| ss85 (hrhc) | 3 (pick) | 1.9760 mA, +0.03 % | 8.4020 mA, +0.14 % | -14.14 %, -0.03 | 0.4639 UI, -0.0073 | 19.161 mW, +0.12 % | 4068 / 1197 s |
| ss85 | 4 | | | -21.86 %, -0.07 | 0.5153 UI, -0.0087 | 19.154 mW, +0.12 % | 4658 / 1222 s |
| ff-40 (lrlc) | 7 (pick) | 1.8831 mA, -0.01 % | 8.1087 mA, +0.05 % | 82.15 %, +0.25 | 0.0669 UI, -0.0001 | 19.213 mW, +0.03 % | 1750 / 1124 s |
| ff-40 | 8 | | | 76.47 %, +0.28 | 0.0917 UI, +0.0012 | 19.200 mW, +0.03 % | 1696 / 1264 s |

The setting holds every figure at every corner and code: the eye within 0.28 points of 2 x Imod, Dj within
0.0087 UI (ss85, code 4, a closed eye: the nearest to its bound), static Imod within 0.14 % and power within
0.12 %. The neighbours were taken one code above each pick. In force: `spec/process.yaml` `extraction`
(`r_short_ohm: 0.3`, `r_short_apart: [vss, vdd]`).

**Cost per transient**: the setting's netlist has 7481-7599 nodes against 9041 (10612-10831 resistors against
12511); one 8 mA eye transient took 1124-1264 s against 1560-1750 s unsimplified at tt and ff-40 and 4068-4658 s
at ss85, where the unsimplified netlist is slowest: 0.65-0.74 x at tt and ff-40, 0.26-0.29 x at ss85. Wall times on
one core each with eight ngspice runs side by side on this 8-core machine (four of this bench, four of other
runs); section 3's times were with five to six, so the two sets are not comparable with each other.

**The DC hold in CI**: `tests/test_simplification.py` runs the modulation deck's DC at codes 0 and 15 at tt, ss85
and ff-40 on the built lane, unsimplified and with the setting of `spec/process.yaml`, and requires each static Imod
within 1 %; the same test runs two planted copies of the spec (`tests/cases/spec_faults/supplies_shorted.patch`:
vss and vdd not kept apart; `limit_1_ohm.patch`: the limit raised to 1 ohm with nothing kept apart, as the issue
asks) and requires each to miss at all three corners.

## 9. The triode pfets' orientation

The triode pfets that set the peaking carry no DC current: Vds = 0, so which terminal the model takes for the source
is left to the sign of a numerical residue of the operating point, and the model splits the channel charge
unevenly between the two sides. A small-signal run linearises around that point, so its response moves with the
residue. The benches can force it: a copy of the lane netlist with, beside each triode pfet, 0.1 V behind
10 Mohm from the stage output to the follower's gate ('gate high') or the other way ('gate low'): 10 nA through
the triode while it conducts, tens of microvolts across its few kohm, far above the residue and far below any
signal; 10 Mohm beside a few kohm moves no response (`netlist.oriented_text`; it finds each triode by its drain or
source on a follower gate net and fails if any follower gate has none or two). A triode that is off leaves its
follower gate within 0.1 V of the output (section 7, the planted Vctrl short). The bench
`dial-peak bench orientation` runs each lane as it is and forced each way: the eye at 8 mA at the corner's code
with the level's own offset code, and the chain-bandwidth deck of section 7 at every code (here without the
small-signal benches' own forcing).

The runs: the function behind `dial-peak bench orientation --corners tt,ss85,ff-40 --codes 5,3,7` (the command
runs both levels), called from Python one level at a time on the build of section 7, 2026-12-20:
`benches.orientation.run(corners, {"tt": 5, "ss85": 3, "ff-40": 7}, build, levels=("extracted",))` on cores 4-7
(the setting of section 8 in force) and `levels=("schematic",)` on cores 0-3 (4 min 23 s). Spread = gate high minus gate low:

| level | corner, code | eye as is / high / low | eye spread | Dj spread | chain BW at the code as is / high / low | chain BW spread | abs H at 2.5 GHz spread | row's bandwidth as is / high / low (code) | row spread |
|---|---|---|---|---|---|---|---|---|---|
| schematic | tt, 5 | 83.51 / 83.51 / 83.51 % | +0.009 points | -0.0001 UI | 4.143 / 4.338 / 3.962 GHz | +9.48 % | +1.19 dB | 3.850 (8) / 3.909 (8) / 3.474 (9) | +12.52 % |
| schematic | ss85, 3 | 83.01 / 83.02 / 83.01 % | +0.005 points | -0.0001 UI | 3.416 / 3.532 / 3.230 GHz | +9.36 % | +1.03 dB | 3.103 (5) / 3.238 (5) / 3.030 (5) | +6.89 % |
| schematic | ff-40, 7 | 93.73 / 93.74 / 93.73 % | +0.007 points | -0.0001 UI | 5.562 / 5.611 / 5.223 GHz | +7.42 % | +0.67 dB | 4.960 (10) / 5.047 (10) / 4.811 (10) | +4.91 % |
| extracted | tt, 5 | 45.13 / 45.13 / 45.13 % | -0.002 points | -0.0001 UI | 2.306 / 2.346 / 2.227 GHz | +5.32 % | +0.83 dB | 2.155 (6) / 2.196 (6) / 2.111 (6) | +3.99 % |
| extracted | ss85, 3 | -14.18 / -14.18 / -14.17 % | -0.007 points | +0.0000 UI | 1.518 / 1.530 / 1.493 GHz | +2.49 % | +0.67 dB | 1.643 (2) / 1.664 (2) / 1.598 (2) | +4.12 % |
| extracted | ff-40, 7 | 82.40 / 82.40 / 82.40 % | +0.002 points | +0.0000 UI | 3.229 / 3.299 / 3.145 GHz | +4.88 % | +0.60 dB | 2.820 (9) / 2.852 (9) / 2.785 (9) | +2.40 % |

(Eye in % of the level's own 2 x Imod, 8 mA, offset code 0 on both levels.) The extracted rows were made with the
first form of the forcing, a bare 10 nA current source beside each triode; the schematic rows with the present form
(0.1 V behind 10 Mohm). The two forms were compared where both ran: the schematic level with the first form
(2026-12-20, the same call) gave every figure within 0.01 points of eye, 0.0001 UI of Dj, 0.001 GHz and 0.002 dB
of the present form's, every spread the same to the digits of the table, and section 7's extracted bench gave the
same bandwidths, codes and ratios at all three corners with either form. The extracted
level was started again with the present form and stopped unfinished for time; it is not run with it.

- **The eye does not move**: at most 0.009 points of 2 x Imod and 0.0001 UI on either level at any of the three
  corners, against the 1 % and 0.01 UI of `extraction.hold`. A transient is large-signal from its first step, and
  the triodes' charge follows the signal, not the residue. The eye benches are left as they are.
- **The small-signal response does move**: the chain's bandwidth by 7-9 % on the schematic lane and 2-5 % on the
  extracted one, the row's figure by up to 12.5 %. The small-signal benches therefore force one way:
  `spec/design.yaml` `ac_triode_orientation: gate low`, the way of the lower bandwidth at every corner on both
  levels (the conservative one of the two), applied by
  `netlist.ac_oriented` in `benches/chain_bw.py` (the row's bench and its extracted form, section 7).
  `tests/test_simplification.py` holds that the forced copy has one source a triode, of the spec's sign, on both
  levels, and that another word in the spec is refused.
- Not forced: the load-impedance bench (one stage's load alone, its own deck) and the gain-budget and attribution
  benches' small-signal runs; their figures are as the solver leaves the orientation.

## 10. The current sources' headroom on the extracted lane (`dial-peak bench headroom --pex`)

Bench `headroom --pex` (`src/dial_peak/benches/headroom.py` `run_pex`) runs the headroom gate's deck
(`benches/headroom`; spec.yaml `gates.headroom`) on the schematic lane and on the built lane's R-C netlist at each
corner's paired R-C corner, the netlist the extracted eye bench includes (`pex.built_lanes`, `pex.lane_extracted`),
one operating-point run a level and corner, all side by side. Points: modulation code 15, **peaking code 15** (the
lowest Vctrl: the peaking DAC's sinks at their least VDS), offset code 0 with the input idle and held at each level of
200 mVppd, and the offset trim's units at +15 and -15. Magic names the flat netlist's devices X0, X1 ..., one a
finger; `pex.lane_fingers` finds each device of the gate's list there by structure (the cells' LVS netlists on
their lane nets, parallel fingers joined, nets the lane does not name coloured by the devices on them, round after
round, as LVS compares; W held within 1 %), and a device found nowhere or not told apart is one error line. Every
finger is read; a device is held at its worst finger and point (a point where its fingers together carry under 1 uA
is no point of it). **What is held**: the gate, |VDS| >= |VDSAT| + 50 mV (the supply row's tail guard) on every
current source of its list (the stage tails, the pre-driver's tail, the keep-alive sinks, the three DACs' unit sinks,
the bias cell's mirror outputs and cascode). The supply row's other clause, each pair's VDS >= VDSAT, is **not** held
on the extracted lane (open list: supply-pair-headroom-extracted). The power is VDD x I(VDD) of the bench's supply
(the lane and the load's pull-ups) at the same points; it is shown, not held (the power row is held on the eye
transient).

Measured 2026-12-22 with `dial-peak bench headroom --pex --build <build> --corners tt,ss85,ff-40` (`<build>` =
`dial-peak build --lanes 1 --stages 2 --imod-bits 4` of this branch, from main f44c568; report
`build/reports/headroom-pex.md`; 12-14 s an extracted run against 0.4 s schematic, two cores). |VDS| - |VDSAT|
in mV at each device's worst point, schematic / extracted (bold: under the gate's 50 mV):

| device (lane instance, cell) | tt sch / ext | ss85 sch / ext | ff-40 sch / ext |
|---|---|---|---|
| xbias MN (bias_mirror) | +301 / +289 | +233 / +203 | +334 / +331 |
| xbias MC (bias_mirror) | +763 / +754 | +711 / +690 | +802 / +799 |
| xbias MFS (bias_mirror) | +804 / +800 | +770 / +759 | +844 / +845 |
| xbias MR (bias_mirror) | +208 / +199 | +166 / +147 | +258 / +255 |
| xbias PM (bias_mirror) | +312 / +309 | +304 / +300 | +341 / +338 |
| xbias PC (bias_mirror) | +236 / +222 | +196 / +166 | +250 / +244 |
| xpk MB (peak_dac) | +125 / +101 | +98 / +52 | +89 / +81 |
| xpk MC0 (peak_dac) | +129 / +105 | +101 / +56 | +93 / +86 |
| xpk MC1 (peak_dac) | +125 / +102 | +96 / +51 | +91 / +83 |
| xpk MC2 (peak_dac) | +117 / +94 | +86 / **+41** | +86 / +79 |
| xpk MC3 (peak_dac) | +102 / +80 | +66 / **+22** | +76 / +69 |
| xos MC0 (offset_dac) | +324 / +320 | +259 / +247 | +386 / +386 |
| xos MC1 (offset_dac) | +316 / +312 | +250 / +238 | +378 / +378 |
| xos MC2 (offset_dac) | +300 / +296 | +234 / +221 | +363 / +363 |
| xos MC3 (offset_dac) | +273 / +269 | +204 / +191 | +338 / +338 |
| x1_xka M8 / M9 (keepalive) | +703 / +701 | +660 / +651 | +744 / +748 |
| x2_xka M8 / M9 (keepalive) | +702 / +699 | +660 / +650 | +743 / +746 |
| x1_xtail M7 (tail_src, 110 fingers) | +101 / +93 | +62 / **+46** | +151 / +149 |
| x2_xtail M7 (tail_src, 110 fingers) | +121 / +113 | +60 / **+40** | +190 / +191 |
| xpre M7 (pre_driver, 60 fingers) | +136 / +131 | +71 / +57 | +212 / +214 |
| xmod MCb, MC0-MC3 (mod_dac) | +177 / +161 | +78 / **+45** | +283 / +278 |
| xmod MCq (mod_dac) | +177 / +165 | +79 / +51 | +282 / +280 |
| **least** | **+101** (x1 tail) / **+80** (pk MC3) | **+60** (x2 tail) / **+22** (pk MC3) | **+76** (pk MC3) / **+69** (pk MC3) |
| gate (>= +50 mV) | pass / pass, 28 of 28 | pass / **fail, 19 of 28** | pass / pass, 28 of 28 |
| supply power, mean of the input's two levels | 19.605 / 19.254 mW (-1.79 %) | 19.844 / 19.477 mW (-1.85 %) | 19.713 / 19.337 mW (-1.91 %) |
| supply power, input idle | 19.229 / 18.879 mW | 19.334 / 18.889 mW | 19.418 / 19.048 mW |

The extracted lane misses the gate at ss85 only (open list: supply-headroom-extracted): the peaking DAC's MC3 at
-28 mV against the guard, MC2 -9, stage 2's tail -10, stage 1's -4, the modulation DAC's units -5 mV; the schematic
lane holds it there with 10 mV to spare (stage 2's tail). Every source's margin is lower extracted, by up to 46 mV at
ss85 (the peaking DAC's sinks: MB's VDS at code 15 is 43 mV lower there, 0.316 against 0.360 V; Vctrl at the triode
gates 39.6 mV lower, 0.3206 against 0.3602 V), 2-20 mV on the tails; traced in docs/extracted-lane.md 4. CI: `tests/test_headroom_pex.py` runs the bench on the
suite's build at the three corners, holds the gate (the ss85 miss is a listed xfail), and holds each source's |VDS|
within 25 % and the power within 5 % of the schematic lane's (a factor of 2 is caught; measured here: |VDS| 0-15 % lower, power
1.8-1.9 % lower).

## Not done

- The unsimplified fullest extraction (R on 72 nets, 9079 nodes) did not finish one transient: it was stopped after
  71 min, where the same extraction of the lane nets alone took 990 s. Its simplified form (R < 1 ohm shorted) ran.
- Four well nets have no drive point (a label at ext2sim's node point in a well does not stay there); they carry R
  all the same (section 1).
- The pick of the extracted lane at ss85 is the code that misses by least; no code has an eye there.
- Why the extracted eye is lost, group by group of parasitics: `docs/attribution.md`; the fixes are issues 36, 37, 18
  and 16.
- The setting was held at each corner's pick and one code above it, at 8 mA only; 2 mA and the other codes were not
  run against the unsimplified netlist. R < 1 ohm with the supplies apart (cheaper: 7147 nodes at tt) held the DC
  screen but its eye was not run; it is not taken.
- The 16-code walk of section 6 was not run again with the setting in force: the picks are those of the 1 ohm run,
  and the setting moved the eye at the picks and their upper neighbours by 0.28 points at most (section 8).
- The triode pfets' orientation is forced in the chain-bandwidth benches only; the load-impedance bench, the gain
  budget and the attribution's small-signal runs take it as the solver leaves it. The extracted level of section 9
  was run with the first form of the forcing only.
- CI time: with the supplies kept apart one extracted eye transient costs about 1.5 x what it did with every net
  shorted (section 8: 1124-1264 s on one core with eight runs side by side). On two cores the clean-clone CI of this
  code started its first extracted run about 20 min in (after the build and the tests before the lane's first wave),
  and three such transients with the rest do not end inside 60 min (2026-12-20/21, stopped unfinished). Not yet
  resolved: a cheaper setting that still holds (vss apart only: 7330 nodes, holds the DC screen; its eye not run) or
  the extracted runs started earlier in the suite.
- Headroom on the extracted lane (section 10): why every source sits lower extracted (Vctrl 44 mV lower at ss85,
  peaking code 15; the tails 16-20 mV) was not traced; the pairs' VDS >= VDSAT (the supply row's other clause) is not
  read on the extracted lane.
