# Gate resistance of the signal devices (issue 36)

The signal devices are the input pairs of the four gain stages (`in_pair` M1/M2, W 112 as 16 fingers of 7 um),
the pre-driver's pair (`pre_driver` M1/M2, 12 fingers of 7 um) and the output switches (`out_stage` M1/M2, 16
fingers of 7.5 um), all L 0.15. The kit's generator draws them; below L 0.26 um it gives each finger one poly
contact, alternately at the top and the bottom end (two contact pads side by side would break poly spacing at
this finger pitch), so every finger was fed from one end. After extraction that poly sat in series with every
gate of the chain: about 88 ohm into each gain stage's input, 114 into the pre-driver's and 92 into the output
stage's (section 3).

All figures on this page: this machine, 2026-12-21. "Before" is the layout of 2cc1891 (the kit's pads alone),
"after" the layout of 4f40d82 (both ends contacted; the drawing is unchanged since in d5a4e8f and the commits
after it). Lanes built with `dial-peak build --lanes 1` from each; tt = tt/27 C with the nominal R-C corner,
ss85 = ss/85 C with hrhc, ff-40 = ff/-40 C with lrlc.

## 1. What changed in the drawing

`dp::gate_rows` (cells/common/layout.tcl) turns each of the generator's two pad rows into one poly bar across the
ends of every finger (the fingers' own end caps reach into it) with a poly contact, an li bar, an mcon and a met1
pad on every finger; the existing met1 gate straps (`dp::strap_gates`) then join both rows as before. Every finger
is contacted at both ends. It is applied to `in_pair`'s four halves (not its dummies) and to both devices of
`dp::switch_pair` (`pre_driver`, `out_stage`).

Why this and not the others the issue names:

- **Both ends contacted** costs no area (the bars sit in the rows the generator's pads already take; cell areas
  463.1 / 1584.5 / 323.0 um2 before and after, lane outline 213.9 x 174.8 um unchanged) and leaves the common
  centroid (A B B A), the dummies, the pins and their order as they were.
- **Shorter fingers** were drawn and measured too (half-width: `in_pair` 16 fingers of 3.5 um a half,
  `pre_driver` 24 of 3.5, `out_stage` 32 of 3.75, each also contacted at both ends; DRC 0 on both decks, LVS
  exact, lane built and signed off, 0.03676 mm2). The gate resistance fell further (15.0-18.4 ohm in the lane),
  but the chain got worse: the kit's model bins the L 0.15 nfet_01v8_lvt by finger width ([3.01, 5.0] um against
  [7, 100] um), and in the narrower bin the schematic lane alone loses 3.5 % of its DC gain at code 5 (1.94 to
  1.87); the extracted lane's response at 2.5 GHz (tt, code 5) came out 0.95 dB below both-ends-only, and its
  extracted eye at tt code 5, 8 mA, 46.8 % / 0.230 UI against 55.2 % / 0.203 UI. Not taken.
- **A metal strap along the finger** needs a poly contact in the middle of the finger, which sky130 does not
  allow over the diffusion: it means splitting each finger into two rows of 3.5 um, the same model bin as above.
- The **follower gates** (`ai_load`) keep their resistance: it adds to the triode resistor and helps the peaking.

## 2. Which model the figures use

Every figure here is Magic's extraction (`extresist`), as the sign-off uses it. Magic gives each finger's gate
one node at the middle of the finger and joins it to each contacted end through the poly of half the finger: a
7 um finger is 1160 ohm from its middle to an end (the poly contact and its pad add 152-158 ohm). Fed from one
end that is R/2 of the finger's end-to-end poly R; fed from both ends R/4. A finger is a uniform RC line: fed
from one end it acts as R/3 in series with its whole gate capacitance, fed from both ends as R/12. So Magic's
figure overstates the poly part 1.5 x for one end and 3 x for both ends: after this change the in_pair's 44.5-47.1
ohm would be about 21-23 ohm as a distributed line (16 fingers: 2320 / 12 + 155 / 2 = 271 ohm each, plus 3-6 ohm
of routing). The sign-off keeps Magic's figure: it is an upper bound, the eye and the chain are measured on it,
and the limit below holds it.

## 3. Gate resistance, before and after

Each device's gate resistance is its gate net's resistor network solved between the device's finger gates, joined,
and the net's drive (every other device terminal on the net and the net's port, joined):
`verify.extraction.gate_resistance`, in `dial-peak cells --check` (its gate R column: a leaf cell is extracted at
the nominal R-C corner alone, so its checks are held there only and say so) and in the lane's sign-off (`dial-peak
build`, one check a device and sign-off corner, on that corner's paired R-C corner's netlist: section 6), held under
spec/spec.yaml `gates.gate_resistance` (70 ohm). tests/test_build.py compares each of the lane's figures at each
sign-off corner with ngspice's operating point of the same resistors.

| device | cell, before | cell, after | lane, before | lane, after |
|---|---|---|---|---|
| in_pair M1 / M2 (inp / inn) | 88.5 / 87.3 | 45.7 / 44.5 | 88.4-89.9 / 87.3-88.8 | 45.6-47.1 / 44.5-46.0 |
| pre_driver M1 / M2 | 112.5 / 112.5 | 55.4 / 55.4 | 113.9 / 114.0 | 56.8 / 56.9 |
| out_stage M1 / M2 | 89.5 / 89.6 | 44.2 / 44.2 | 92.3 / 92.4 | 47.0 / 47.0 |

Ohms, nominal R-C corner. Cells: `dial-peak cells --check --only in_pair,pre_driver,out_stage` (before: the cells
of 2cc1891; after: 4f40d82). Lane: the builds' `lane_rc.spice`, the four stages' pairs as a range.

**What the gate poly costs the chain**, and the limit. The chain bench (`chain_bw.lane_job`: the four gain stages
in the lane, from the lane's input pins to the last stage's outputs, 8 mA) run on the built lane's R-C netlist and
on copies with the gate-R group of `bench attribution` (every resistor into a gate terminal on a signal net: the
gate poly of these devices) scaled, each copy simplified and wrapped as the extracted lane is. Response at 2.5 GHz:

| layout | corner, code | as built | gate poly x0.5 | gate poly shorted | cost of the gate poly |
|---|---|---|---|---|---|
| before | tt, 5 | +1.33 dB | - | +3.70 dB | 2.37 dB |
| before | ss85, 3 | -3.85 dB | - | -1.31 dB | 2.54 dB |
| after | tt, 5 | +2.45 dB | +2.95 dB | +3.43 dB | 0.98 dB |
| after | ss85, 3 | -2.67 dB | -2.17 dB | -1.69 dB | 1.00 dB |

The cost is about linear in the resistance (half of it at x0.5). The budget for the gate poly is 1.5 dB at
2.5 GHz (tt, code 5): 1.5 x the in_pair's 46.6 ohm gives the limit, 70 ohm for each device; one end contacted
(87-114 ohm) is over it. `test_gate_poly_costs_the_chain_within_the_budget_of_the_limit` holds the cost under
the budget on every CI build. The contact rows add a little capacitance: with the gate poly shorted the chain at
2.5 GHz reads 0.27 dB (tt) and 0.38 dB (ss85) lower after than before, so the net gain is 1.12 / 1.18 dB.

The table's runs (2026-12-21, the code of d5a4e8f) were made by a one-off script that does exactly this, the build
folder (before: the build of 2cc1891; after: of 4f40d82) and the scales as its arguments:

```python
from pathlib import Path
import numpy as np
from dial_peak import build, config, ngspice, pex
from dial_peak.benches import attribution, chain_bw
bdir, work = Path("build/drv1"), Path("build/gate-r-scale")
jobs = []
for c in config.corners("tt,ss85"):
    for k in (1.0, 0.5, 0.0):
        folder = work / c.name / f"g{k:g}"
        v = attribution.variant(pex.lane_rc(bdir, c), folder / "lane_rc_variant.spice", 4, (), {"gate-R": k})
        lane = pex.lane_wrapped(v.path, bdir / f"{build.TOP}.spice", config.rc_style(c), c.name,
                                folder / f"lane_{config.rc_tag(config.rc_style(c))}")
        jobs.append(chain_bw.lane_job(c, lane, range(16), tag=f"{c.name}-g{k:g}", orient="extracted"))
for r in ngspice.run_all(jobs):
    for m in chain_bw.lane_measure(r):
        print(r.job.tag, m["code"], 20 * np.log10(np.interp(2.5e9, m["f"], m["mag"])))
```

## 4. The chain and the eye, before and after

**Small signal** (`dial-peak bench chain-bw --pex --build <build> --corners tt,ss85`, 2026-12-21, the code of
4f40d82 on both builds; the four gain stages inside the lane, 8 mA; the check's figure is the widest bandwidth among
the codes whose in-band peaking stays within 1 dB, against the schematic lane without peaking; the response at
2.5 GHz read from the same runs' per-code files):

| | schematic lane | extracted, before | extracted, after |
|---|---|---|---|
| tt: best bandwidth (code, peaking) | 3.47 GHz (9, 0.4 dB) | 2.11 GHz (6, 0.7 dB) | 2.16 GHz (7, 0.4 dB) |
| tt, code 5: -3 dB / at 2.5 GHz / DC | 3.96 GHz / +8.99 / +5.76 dB | 2.23 GHz / +1.33 / +6.14 dB | 2.39 GHz / +2.45 / +6.14 dB |
| ss85: best bandwidth (code, peaking) | 3.03 GHz (5, 0.9 dB) | 1.60 GHz (2, 0.7 dB) | 1.72 GHz (2, 0.9 dB) |
| ss85, code 3: -3 dB / at 2.5 GHz / DC | 3.23 GHz / +6.87 / +6.46 dB | 1.49 GHz / -3.85 / +6.96 dB | 1.62 GHz / -2.67 / +6.96 dB |

The issue's own small-signal figures were of the whole chain to the load current, analysed apart from the project;
the project's chain bench ends at the last gain stage, so its figures above are not that quantity and are not set
beside them here.

**The eye** (`dial-peak bench eye --pex --build <build of 4f40d82>`, all three sign-off corners, 2026-12-21
22:22-23:35 on three to seven cores (a first start cut at 22:38 and started again, its finished runs taken from the
run store), the code of d5a4e8f; each level's own crossing-point trim (code +0 everywhere), then at
8 mA the walk over the peaking codes from the schematic's pick, every code where none passes both rows; 2 mA at the
8 mA pick; report build/reports/eye-pex.md, copied below). At the picks, against the layout before (the same
method and extraction setting: `bench method ... spec`, 2026-12-21, spec/open.yaml):

| corner | before: pick, 8 mA | after: pick, 8 mA | before, 2 mA | after, 2 mA |
|---|---|---|---|---|
| tt | code 5: 45.1 % / 0.241 UI | code 6: 49.0 % / 0.201 UI (code 5: **55.2 %** / 0.203) | 54.0 % / 0.238 | 57.7 % / 0.202 |
| ss85 | code 3: -14.2 % / 0.457 UI | code 5: -17.3 % / 0.479 UI | -12.1 % / 0.713 | -27.3 % / 0.767 |
| ff-40 | code 7: 82.4 % / 0.067 UI | code 8: 85.1 % / 0.069 UI | 60.5 % / 0.069 | 67.7 % / 0.070 |

Rows: eye >= 70 % of 2 x Imod, Dj <= 0.15 UI. tt gains 10 points of eye at code 5 and 0.04 UI of Dj, ff-40 3
points at 8 mA and 7 at 2 mA (still under the row there); ss85 stays far below the row before and after (at most
+4.7 % of 2 x Imod, at code 1): its isolated bits reach about a third of the full swing at every code (the chain is too slow there: 1.6-1.7 GHz), and a closed eye's
"height" moves by tens of points from code to code without a trend (after: +4.7 % at code 1, -48.4 % at code 3,
-17.3 % at code 5; before, in the 1-ohm setting, -5.5, -13.6, -27.9), so the ss85 eye figures do not rank the
layouts; the small-signal response does (+1.2 dB at 2.5 GHz, code 3).
The pick rule (the larger of the two rows' smaller relative margin) takes tt code 6 over code 5; the CI's short
form runs the new picks (tests/plans.py: tt 6, ss85 5, ff-40 8).

The whole run; "before" is the 16-code run of issue 27 (docs/eye-pex-run.md: 2026-12-18, resistors below 1 ohm
shorted on every net, the setting then), so it differs from the method in force by up to 0.2 points at the picks;
its 2 mA points were at other codes:

| corner | Imod | code | schematic eye % / Dj UI | extracted, before (2026-12-18) | extracted, after | picked (after) |
|---|---|---|---|---|---|---|
| tt | 8 mA | 0 | -48.8 / 0.954 | -105.6 / 0.871 | -103.2 / 0.972 |  |
| tt | 8 mA | 1 | 9.8 / 0.755 | -73.9 / 0.671 | -68.2 / 0.739 |  |
| tt | 8 mA | 2 | 42.3 / 0.534 | -14.7 / 0.637 | -4.1 / 0.786 |  |
| tt | 8 mA | 3 | 66.5 / 0.364 | 23.1 / 0.395 | 33.7 / 0.342 |  |
| tt | 8 mA | 4 | 76.7 / 0.237 | 39.6 / 0.279 | 49.6 / 0.228 |  |
| tt | 8 mA | 5 | 83.5 / 0.153 | 44.9 / 0.245 | 55.2 / 0.203 |  |
| tt | 8 mA | 6 | 87.6 / 0.087 | 35.4 / 0.272 | 49.0 / 0.201 | extracted |
| tt | 8 mA | 7 | 89.9 / 0.036 | 26.9 / 0.346 | 40.1 / 0.249 | schematic |
| tt | 8 mA | 8 | 91.0 / 0.043 | 17.8 / 0.435 | 32.0 / 0.317 |  |
| tt | 8 mA | 9 | 90.9 / 0.063 | 10.0 / 0.543 | 23.9 / 0.391 |  |
| tt | 8 mA | 10 | 86.8 / 0.080 | 3.7 / 0.662 | 17.3 / 0.462 |  |
| tt | 8 mA | 11 | 83.3 / 0.095 | -16.3 / 0.997 | 12.0 / 0.531 |  |
| tt | 8 mA | 12 | 80.2 / 0.113 | -25.4 / 0.817 | 7.6 / 0.598 |  |
| tt | 8 mA | 13 | 77.3 / 0.128 | -18.6 / 0.982 | 4.1 / 0.665 |  |
| tt | 8 mA | 14 | 74.9 / 0.140 | -24.6 / 0.781 | 1.3 / 0.736 |  |
| tt | 8 mA | 15 | 72.8 / 0.150 | -25.2 / 0.763 | -11.5 / 0.949 |  |
| ss85 | 8 mA | 0 | 63.3 / 0.338 | -14.3 / 0.905 | -9.6 / 0.933 |  |
| ss85 | 8 mA | 1 | 73.8 / 0.228 | -5.5 / 0.726 | 4.7 / 0.640 |  |
| ss85 | 8 mA | 2 | 79.3 / 0.143 | -6.2 / 0.882 | 3.9 / 0.669 |  |
| ss85 | 8 mA | 3 | 83.0 / 0.076 | -13.6 / 0.453 | -48.4 / 0.711 |  |
| ss85 | 8 mA | 4 | 85.5 / 0.060 | -21.3 / 0.509 | -10.9 / 0.950 | schematic |
| ss85 | 8 mA | 5 | 84.8 / 0.082 | -27.9 / 0.560 | -17.3 / 0.479 | extracted |
| ss85 | 8 mA | 6 | 79.4 / 0.101 | -33.6 / 0.606 | -23.5 / 0.522 |  |
| ss85 | 8 mA | 7 | 73.7 / 0.124 | -38.0 / 0.650 | -28.5 / 0.560 |  |
| ss85 | 8 mA | 8 | 67.9 / 0.150 | -41.4 / 0.688 | -32.5 / 0.592 |  |
| ss85 | 8 mA | 9 | 62.8 / 0.175 | -44.1 / 0.723 | -35.7 / 0.621 |  |
| ss85 | 8 mA | 10 | 58.3 / 0.197 | -53.3 / 0.984 | -38.3 / 0.645 |  |
| ss85 | 8 mA | 11 | 54.4 / 0.215 | -57.7 / 0.925 | -40.4 / 0.667 |  |
| ss85 | 8 mA | 12 | 50.9 / 0.231 | -61.9 / 0.973 | -42.1 / 0.685 |  |
| ss85 | 8 mA | 13 | 48.0 / 0.245 | -62.6 / 0.971 | -43.5 / 0.701 |  |
| ss85 | 8 mA | 14 | 45.4 / 0.257 | -64.7 / 0.989 | -44.7 / 0.715 |  |
| ss85 | 8 mA | 15 | 43.2 / 0.267 | -66.7 / 0.995 | -45.7 / 0.727 |  |
| ff-40 | 8 mA | 7 | 93.7 / 0.125 | 81.6 / 0.067 | 83.9 / 0.075 |  |
| ff-40 | 8 mA | 8 | 96.6 / 0.067 | 75.9 / 0.094 | 85.1 / 0.069 | extracted |
| ff-40 | 8 mA | 9 | 97.6 / 0.030 | 65.5 / 0.123 | 77.3 / 0.095 |  |
| ff-40 | 8 mA | 10 | 97.7 / 0.018 | 56.7 / 0.167 | 69.3 / 0.124 | schematic |
| ff-40 | 8 mA | 11 | 93.4 / 0.034 | 49.4 / 0.204 | 62.4 / 0.157 |  |
| tt | 2 mA | 6 | 69.4 / 0.073 | - | 57.7 / 0.202 |  |
| ss85 | 2 mA | 5 | 69.5 / 0.094 | - | -27.3 / 0.767 |  |
| ff-40 | 2 mA | 8 | 81.6 / 0.072 | - | 67.7 / 0.070 |  |


## 5. The pairs' sources

The issue asked for more source contacts where they pay. The resistance between M1's sources and M2's sources,
joined (the same network solve), is 3.32 ohm in `in_pair` (3.20 in the lane's stage 2) and 3.28 ohm across
`out_stage`'s s. Nearly all of it is Magic's model of each source column: 2.8 ohm from each finger's terminal to
its column and 12.8 ohm along the column to the strap's vias, against 0.15 ohm a via and well under 1 ohm of strap.
A tail strap 1.75 x as wide with three via1 a column instead of two (drawn, DRC and LVS clean) took `in_pair` only
to 3.03 ohm; and shorting every resistor of the four stages' tails (x1_tail .. x4_tail) in the lane's R-C netlist
gains the chain 0.42 dB of DC gain at tt and 0.64 dB at ss85 in all, so the 9 % a wider strap buys is about
0.04 dB. Not taken: the generator fills the columns with contacts already.

## 6. At every R-C corner (issue 51)

The build holds the limit on the R-C netlist of each sign-off corner's paired R-C corner (spec/process.yaml
rc_styles: tt on the nominal `lane_rc.spice`, ss85 on `rc-hrhc/lane_rc.spice`, ff-40 on `rc-lrlc/lane_rc.spice`):
`build.gate_netlists` pairs them, `verify.extraction.corner_gate_checks` gives one check a device and corner, the
check's corner that sign-off corner and its condition ending in the R-C corner (`..., R-C ngspice(hrhc)`), in
the build's report.md table and build.yaml as every other check. Each corner is held on its own: no worst over
corners is taken. A corner whose R-C corner was not extracted, whose netlist is missing, cannot be read (not text)
or cannot be solved fails as one check that names the corner, the R-C corner and the problem; it is never
skipped. tests/test_gate_r.py plants one corner's netlist just past the limit (70.1 ohm) with the other two just
under (69.9), once for each corner, and each kind of missing or unreadable netlist at each corner.

The two-stage lane of issue 50 (the cells of f44c568), `dial-peak build --lanes 1 --stages 2
--imod-bits 4 --out <build>` (a build folder of its own) on this machine, 2026-12-22 (ohms; the netlists
read with `verify.extraction.gate_resistance`, two decimals; the build's checks print one):

| device | tt (nominal) | ss85 (hrhc) | ff-40 (lrlc) |
|---|---|---|---|
| x1_xpair.inp / inn (stage 1, on inp / inn) | 45.66 / 44.49 | 60.54 / 59.17 | 36.15 / 35.21 |
| x2_xpair.inp / inn (stage 2, on a1p / a1n) | 46.74 / 45.71 | 62.47 / 61.22 | 36.69 / 35.91 |
| xpre.inp / inn (pre-driver, on a2p / a2n) | 56.59 / 56.62 | **69.83 / 69.87** | 45.53 / 45.55 |
| xout.inp / inn (output switches, on bp / bn) | 46.97 / 47.03 | 59.41 / 59.47 | 37.43 / 37.48 |

Every figure is under the limit: the lane passes at every corner, the pre-driver's pair at ss85 by 0.13-0.17 ohm
(0.2 %). High R (hrhc) raises the figures by 23 % (pre-driver) to 34 % (stage 2) over nominal, low R (lrlc) lowers
them by 20-22 %. A change that adds more than 0.13 ohm of gate poly or routing at the pre-driver's inputs at ss85
takes that check over the limit: it then fails the build until it is mended or listed on spec/open.yaml with its
figure.
