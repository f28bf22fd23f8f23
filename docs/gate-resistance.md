# Gate resistance of the signal devices (issue 36)

The signal devices are the input pairs of the four gain stages (`in_pair` M1/M2, W 112 as 16 fingers of 7 um),
the pre-driver's pair (`pre_driver` M1/M2, 12 fingers of 7 um) and the output switches (`out_stage` M1/M2, 16
fingers of 7.5 um), all L 0.15. The kit's generator draws them; below L 0.26 um it gives each finger one poly
contact, alternately at the top and the bottom end (two contact pads side by side would break poly spacing at
this finger pitch), so every finger was fed from one end. After extraction that poly sat in series with every
gate of the chain: about 88 ohm into each gain stage's input, 114 into the pre-driver's and 92 into the output
stage's, against 2-5 ohm of metal on the same nets.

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
`verify.extraction.gate_resistance`, in `dial-peak cells --check` (its gate R column) and in the lane's sign-off
(`dial-peak build`, one check a device), held under spec/spec.yaml `gates.gate_resistance` (70 ohm).
tests/test_build.py compares each of the lane's twelve figures with ngspice's operating point of the same
resistors.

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

@CHAIN@

@EYE@

## 5. The pairs' sources

The issue asked for more source contacts where they pay. The resistance between M1's sources and M2's sources,
joined (the same network solve), is 3.32 ohm in `in_pair` (3.20 in the lane's stage 2) and 3.28 ohm across
`out_stage`'s s. Nearly all of it is Magic's model of each source column: 2.8 ohm from each finger's terminal to
its column and 12.8 ohm along the column to the strap's vias, against 0.15 ohm a via and well under 1 ohm of strap.
A tail strap 1.75 x as wide with three via1 a column instead of two (drawn, DRC and LVS clean) took `in_pair` only
to 3.03 ohm; and shorting every resistor of the four stages' tails (x1_tail .. x4_tail) in the lane's R-C netlist
gains the chain 0.42 dB of DC gain at tt and 0.64 dB at ss85 in all, so the 9 % a wider strap buys is about
0.04 dB. Not taken: the generator fills the columns with contacts already.
