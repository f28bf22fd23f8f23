# Where the extracted lane's eye goes: the loss by group of parasitics, and the changes it points to

Issue 28. The built lane's R-C netlist loses its eye at ss/85 C at every peaking code and at tt at every code but
one (`docs/extraction.md` section 6). This page takes the extraction apart: its parasitics sorted into groups, each
group taken out of the full extraction alone and then the groups one after another, every variant run in the
project's eye deck and its chain's small-signal deck beside the schematic lane; each stage's response before and
after extraction; where on the drawing the capacitance that matters sits; and the design changes it points to,
each estimated by a run of the netlist it would leave. Nothing is redrawn here (issues 36, 37, 18 and 16 do that).

**The run.** Every figure on this page comes from one command, run 2026-12-18 on this 8-core machine (eight
ngspice runs side by side) with the code of this issue's commits b645011 to 0c746f0 (each later commit added cases,
the fallback solver or a reading of the report; no case's decks changed):

    DIAL_PEAK_BUILD=$RUN/build dial-peak bench attribution --build $RUN/drv1 \
        --corners tt,ss85 --codes 5,3 --change-codes ss85=4:5 --own-code ss85

($RUN: a run folder of its own under /tmp; $RUN/drv1 the build copied there.)

The simulations ran 18:40-21:07 UTC over five invocations, each reusing what the earlier ones had stored: the first
stopped at the transient that stopped (section 1, solver), the second was stopped to add the splits of section 2,
the third and fourth ran without and with `--own-code` and ended at a report that could not be written (its folder
was not made; fixed in 4e753e1); the fifth, at 21:09 with every simulation reused, wrote the report the
tables below are copied from.

The build is a copy of the lane the test suite built at 2a5d5fa (`make test`, build/tests/build/drv1; the lane as
drawn has not changed since 8c027e1): DRC and LVS clean, R-C netlists at the nominal style (tt) and hrhc (ss85),
665 devices, 12511 resistors, 6310 capacitors (then: since issue 35's rebuild by sign, 6264; docs/extraction.md 1). Every variant is simplified, held to the LVS netlist and wrapped
exactly as the extracted lane the benches used then (resistors below 0.3 ohm shorted on every net, `.option klu
method=gear`; since issue 35 vss and vdd are kept apart: `spec/process.yaml` extraction, docs/extraction.md 8); the modulation code is 15 (8 mA), offset code 0 (both levels' trim at these
corners), each corner at the extracted lane's pick: tt code 5, ss85 code 3. Eye in % of each netlist's own
2 x Imod (its own static Imod, the modulation deck on that netlist), Dj in UI at 5 Gbps, PRBS-7. The command's
report (`build/reports/attribution.md`) holds every table below: 80 netlists, 107 eye transients with figures (and the
one that stopped), each extracted one 150-680 s on one core (the one run with the fallback solver 1382 s).

## 1. The groups, and how a share is counted

Every parasitic of the R-C netlist falls in exactly one group (`src/dial_peak/benches/attribution.py` classify; a
resistor by the net it lies on, a capacitor by the two nets it joins, the first rule that fits deciding). The signal
nets are the lane's input pins, the stage-to-stage nets a1..a4, the pre-driver's outputs bp/bn and the output pins;
a tail is the body of a signal device, which in every cell here is its source node (the four pairs' p-well pockets
x1..x4_tail, the pre-driver's pocket, the output switches' s).

| group | what | nominal style (tt) | hrhc (ss85) |
|---|---|---|---|
| gate-R | gate poly of the signal devices (resistors into a gate terminal on a signal net) | 184 resistors, median 1.35e+03 ohm | median 1.65e+03 ohm |
| strap-R | the other resistors of the signal nets (straps, wiring inside the cells) | 1205 resistors, median 2.83 ohm | median 3.99 ohm |
| supply-R | resistors of vdd and vss | 6174 resistors, median 10.6 ohm | median 15.1 ohm |
| other-R | resistors of every other net (tails, s, Vctrl, follower gates, bias, DACs) | 4948 resistors, median 4.5 ohm | median 8 ohm |
| diff-C | between the two sides of one differential net | 7 capacitors, 41.5 fF | 49.0 fF |
| sig-tail-C | a signal net to a tail (the signal devices' bodies: pair pockets, s) | 32 capacitors, 380.3 fF | 491.9 fF |
| sig-supply-C | a signal net to vdd or vss | 1145 capacitors, 144.8 fF | 155.8 fF |
| sig-other-C | a signal net to any other net | 119 capacitors, 102.2 fF | 138.9 fF |
| s-C | the output stage's source node s to any other net (its signal nets apart) | 839 capacitors, 280.5 fF | 365.0 fF |
| bias-C | a tail, follower gate, Vctrl or bias net to any other net | 2101 capacitors, 1211.7 fF | 1479.2 fF |
| rest-C | every other capacitor (supplies, the DACs' and the bias's inner nets) | 2067 capacitors, 1489.0 fF | 1686.5 fF |

"Taking out" a resistor group shorts its resistors (their nodes merged); a capacitor group's capacitors are dropped.
Each netlist is then simplified, held to the LVS netlist (devices and nets as drawn) and wrapped as the benches'
extracted lane, so the variants differ from the full extraction in the group only. Two readings of the same runs:

- **alone**: the full extraction with one group out; its share is what that buys back, over the loss (the schematic
  lane's figure minus the extracted one's, at the same code). The eye is far from linear in the parasitics, so these
  shares need not add up; at a closed eye they can be negative (the code was picked for the full extraction's
  peaking; less capacitance at the same code can overshoot).
- **in order**: the groups taken out one after another in the table's order (resistors first, then capacitors); the
  steps add up to the gap between the full extraction and the netlist with every group out (the devices as drawn,
  no parasitic), and what that netlist still lacks against the schematic lane is the part left unexplained. The
  order matters (a later group's step is its effect with the earlier ones gone); the resistors go first because
  they are what issue 36 removes first.

For each netlist the chain's small-signal response (deck `benches/chain_bw_lane`: the lane's inputs to a4, every
code) gives its bandwidth and peaking at the corner's code and the code with the widest bandwidth within the 1 dB
in-band peaking limit ("best code": where the trim would move, as the small signal sees it).

One variant's transient stopped at its first time point with the setting's solver (`Timestep too small`, ss85,
gate poly out); the bench then runs that netlist with `.option method=gear` (ngspice's sparse LU in place of KLU,
which agreed with it to 5e-9 mA of eye on the schematic lane, `docs/extraction.md` section 4), and the report names
every case that did.

## 2. The loss by group

| netlist | tt eye % | share | tt Dj UI | share | chain GHz / dB at 5 | best code: GHz | at the best code: eye % / Dj UI | ss85 eye % | share | ss85 Dj UI | share | chain GHz / dB at 3 | best code: GHz | at the best code: eye % / Dj UI |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| schematic | 83.5 | +100 % | 0.153 | +100 % | 4.14 / 4.9 | 8: 3.85 | - | 83.0 | +100 % | 0.076 | +100 % | 3.42 / 2.8 | 5: 3.10 | 84.8 / 0.082 |
| extracted | 44.1 | +0 % | 0.242 | -0 % | 2.25 / 1.6 | 6: 2.12 | - | -14.4 | +0 % | 0.459 | -0 % | 1.51 / 0.3 | 2: 1.64 | -7.1 / 0.901 |
| without gate-R | 65.1 | +53 % | 0.160 | +91 % | 2.63 / 2.5 | 7: 2.41 | - | 12.8 | +28 % | 0.477 | -4 % | 1.85 / 0.5 | 3: 1.85 | (the same code) |
| without strap-R | 47.8 | +9 % | 0.207 | +38 % | 2.44 / 2.0 | 7: 2.17 | - | -15.4 | -1 % | 0.881 | -110 % | 1.77 / 0.5 | 3: 1.77 | (the same code) |
| without supply-R | 46.8 | +7 % | 0.244 | -2 % | 2.32 / 2.4 | 7: 2.11 | - | -50.1 | -37 % | 0.700 | -63 % | 1.68 / 0.6 | 3: 1.68 | (the same code) |
| without other-R | 47.5 | +9 % | 0.246 | -4 % | 2.26 / 1.6 | 6: 2.12 | - | -15.7 | -1 % | 0.454 | +1 % | 1.46 / 0.3 | 2: 1.60 | -11.6 / 0.978 |
| without diff-C | 50.5 | +16 % | 0.214 | +31 % | 2.36 / 1.8 | 6: 2.24 | - | -7.5 | +7 % | 0.936 | -124 % | 1.63 / 0.3 | 2: 1.74 | 0.7 / 0.774 |
| without sig-tail-C | 58.1 | +36 % | 0.190 | +58 % | 2.49 / 2.0 | 6: 2.36 | - | 6.6 | +22 % | 0.596 | -36 % | 1.76 / 0.4 | 2: 1.88 | 12.2 / 0.484 |
| without sig-supply-C | 49.9 | +15 % | 0.223 | +21 % | 2.36 / 1.7 | 6: 2.22 | - | -8.3 | +6 % | 0.420 | +10 % | 1.60 / 0.3 | 2: 1.72 | -48.0 / 0.695 |
| without sig-other-C | 45.3 | +3 % | 0.220 | +25 % | 2.23 / 1.2 | 6: 2.10 | - | -11.9 | +3 % | 0.432 | +7 % | 1.49 / 0.2 | 1: 1.72 | -1.7 / 0.928 |
| without s-C | 44.2 | +0 % | 0.242 | -0 % | 2.25 / 1.6 | 6: 2.12 | - | -14.4 | +0 % | 0.459 | +0 % | 1.51 / 0.3 | 2: 1.64 | -7.1 / 0.900 |
| without bias-C | 53.6 | +24 % | 0.183 | +65 % | 2.39 / 1.5 | 6: 2.21 | - | -9.6 | +5 % | 0.863 | -105 % | 1.55 / 0.3 | 2: 1.72 | 1.3 / 0.756 |
| without rest-C | 44.3 | +1 % | 0.242 | -1 % | 2.22 / 1.6 | 6: 2.13 | - | -14.3 | +0 % | 0.459 | +0 % | 1.52 / 0.3 | 2: 1.64 | -7.0 / 0.903 |
| without gate-R, strap-R | 67.9 | +60 % | 0.128 | +127 % | 2.81 / 3.1 | 8: 2.51 | - | 24.3 | +40 % | 0.296 | +43 % | 2.07 / 1.2 | 4: 1.99 | 19.1 / 0.368 |
| without gate-R .. supply-R | 72.1 | +71 % | 0.141 | +113 % | 2.91 / 4.0 | 8: 2.65 | - | 34.7 | +50 % | 0.265 | +51 % | 2.24 / 2.1 | 5: 2.08 | 27.3 / 0.295 |
| without gate-R .. other-R | 72.6 | +72 % | 0.168 | +83 % | 2.83 / 4.0 | 8: 2.62 | - | 37.4 | +53 % | 0.292 | +44 % | 2.14 / 2.0 | 5: 2.00 | 29.2 / 0.315 |
| without gate-R .. diff-C | 72.9 | +73 % | 0.175 | +75 % | 3.00 / 4.3 | 8: 2.82 | - | 45.8 | +62 % | 0.237 | +58 % | 2.30 / 2.3 | 5: 2.19 | 38.6 / 0.251 |
| without gate-R .. sig-tail-C | 75.4 | +80 % | 0.189 | +59 % | 3.38 / 4.9 | 9: 3.11 | - | 69.1 | +86 % | 0.145 | +82 % | 2.70 / 3.0 | 6: 2.47 | 56.1 / 0.184 |
| without gate-R .. sig-supply-C | 75.7 | +80 % | 0.205 | +41 % | 3.63 / 5.2 | 9: 3.37 | - | 76.3 | +93 % | 0.127 | +87 % | 2.88 / 3.3 | 6: 2.72 | 64.3 / 0.158 |
| without gate-R .. sig-other-C | 78.0 | +86 % | 0.177 | +72 % | 3.86 / 4.8 | 9: 3.48 | - | 79.4 | +96 % | 0.092 | +96 % | 3.02 / 2.8 | 6: 2.84 | 72.5 / 0.127 |
| without gate-R .. s-C | 78.4 | +87 % | 0.177 | +72 % | 3.86 / 4.8 | 9: 3.46 | - | 79.7 | +97 % | 0.091 | +96 % | 3.05 / 2.8 | 6: 2.84 | 72.9 / 0.127 |
| without gate-R .. bias-C | 81.3 | +94 % | 0.168 | +83 % | 4.10 / 5.1 | 9: 3.68 | - | 81.9 | +99 % | 0.083 | +98 % | 3.39 / 2.9 | 5: 3.20 | 83.0 / 0.080 |
| without gate-R .. rest-C | 82.0 | +96 % | 0.170 | +81 % | 4.29 / 5.4 | 9: 3.59 | - | 82.2 | +99 % | 0.083 | +98 % | 3.27 / 2.9 | 5: 3.26 | 84.3 / 0.080 |
| without bias-C: follower gates | 48.6 | +11 % | 0.206 | +41 % | 2.37 / 1.5 | 6: 2.22 | - | -13.6 | +1 % | 0.449 | +3 % | 1.55 / 0.3 | 2: 1.70 | -48.5 / 0.713 |
| without bias-C: Vctrl and bias | 44.2 | +0 % | 0.243 | -1 % | 2.24 / 1.6 | 6: 2.14 | - | -14.0 | +0 % | 0.459 | +0 % | 1.52 / 0.3 | 2: 1.64 | -6.8 / 0.868 |
| without bias-C: tails | 45.8 | +4 % | 0.219 | +26 % | 2.25 / 1.6 | 6: 2.12 | - | -10.7 | +4 % | 0.438 | +6 % | 1.51 / 0.3 | 2: 1.64 | -16.3 / 0.853 |
| without sig-tail-C: driving stage's | 54.0 | +25 % | 0.207 | +39 % | 2.43 / 1.9 | 6: 2.29 | - | -47.6 | -34 % | 0.724 | -69 % | 1.69 / 0.3 | 2: 1.81 | 5.7 / 0.622 |
| without sig-tail-C: driven stage's | 49.1 | +13 % | 0.221 | +23 % | 2.31 / 1.7 | 6: 2.17 | - | -7.6 | +7 % | 0.415 | +12 % | 1.57 / 0.3 | 2: 1.70 | -46.4 / 0.698 |
| change: gate poly x0.25 | 60.2 | +41 % | 0.179 | +70 % | 2.52 / 2.3 | 7: 2.30 | - | 6.9 | +22 % | 0.595 | -35 % | 1.75 / 0.4 | 3: 1.75 | (the same code) |
| change: pockets x0.5 | 51.7 | +19 % | 0.214 | +31 % | 2.37 / 1.7 | 6: 2.23 | - | -48.3 | -35 % | 0.714 | -67 % | 1.63 / 0.3 | 2: 1.75 | 2.5 / 0.706 |
| change: s off the DAC | 44.1 | +0 % | 0.242 | -0 % | 2.25 / 1.6 | 6: 2.12 | - | -14.4 | +0 % | 0.459 | +0 % | 1.51 / 0.3 | 2: 1.64 | -7.1 / 0.901 |
| change: straps x0.5 | 50.8 | +17 % | 0.204 | +42 % | 2.38 / 1.7 | 6: 2.28 | - | -45.7 | -32 % | 0.727 | -70 % | 1.68 / 0.3 | 2: 1.79 | 3.5 / 0.667 |
| change: all four | 74.5 | +77 % | 0.119 | +137 % | 2.85 / 2.7 | 7: 2.68 | - | 29.1 | +45 % | 0.281 | +47 % | 2.13 / 0.8 | 3: 2.13 | (the same code) |

(Each corner: eye % and its share of the eye's loss, Dj and its share of Dj's loss, the chain's bandwidth and peaking
at the corner's code, the chain's best code over all 16 and its bandwidth, and the eye at that best code where it is
another code: `--own-code ss85`.) The loss: at tt, code 5, 83.5 -> 44.1 % of 2 x Imod (39.4 points) and 0.153 ->
0.242 UI; at ss85, code 3, 83.0 -> -14.4 % (97.4 points: no eye) and 0.076 -> 0.459 UI.

**At tt**, taken out alone, every group helps the eye height or does nothing:

| group (alone) | eye share | Dj share |
|---|---|---|
| gate poly of the signal devices (gate-R) | 53 % (+21.0 points) | 91 % |
| signal nets to tails (sig-tail-C) | 36 % | 58 % |
| ... of which to the driving stage's tail / the driven stage's | 25 % / 13 % | 39 % / 23 % |
| tails, follower gates, Vctrl, bias (bias-C) | 24 % | 65 % |
| ... of which follower gates / tails / Vctrl and bias | 11 % / 4 % / 0 % | 41 % / 26 % / -1 % |
| between the two sides of a differential net (diff-C) | 16 % | 31 % |
| signal nets to vdd / vss (sig-supply-C) | 15 % | 21 % |
| straps and in-cell wiring R of the signal nets (strap-R) | 9 % | 38 % |
| R of tails, s, Vctrl, bias (other-R) | 9 % | -4 % |
| R of vdd and vss (supply-R) | 7 % | -2 % |
| signal nets to other nets (sig-other-C) | 3 % | 25 % |
| the output stage's source node s (s-C) | 0 % (44.2 against 44.1 %) | 0 % |
| every other capacitor (rest-C) | 1 % | -1 % |

The shares alone add up to 173 % of the eye's loss: the groups overlap in what they cost (each one alone is paid
from the same peaking margin), so no share alone is "the" cause. Taken out in order, the steps add to the loss less
what is left: gate poly 53 %, strap R 7, supply R 11, other R 1 (all resistance: 72 %), then diff-C 1, sig-tail-C 7,
sig-supply-C 0, sig-other-C 6, s-C 1, bias-C 7, rest-C 2 (all capacitance: 24 %); **4 % (1.5 points: 82.0 against
83.5 %) is left unexplained**: the netlist with every parasitic out differs from the schematic lane only in the
devices as the extraction writes them (each finger a device of its own, drain and source areas of the drawing). Dj
does not fall monotonically along the steps (0.128 UI with the gate poly and strap R out, 0.170 UI with everything
out, against the schematic's 0.153 at code 5): with the parasitics going, the code 5 peaking grows past what the
chain needs (its chain peaking at code 5 rises from 1.6 dB to 5.4 dB), and Dj follows the peaking, not the
parasitics; the eye height does rise at every step.

**At ss85** there is no eye, and one group alone does not open it: the best group alone is the gate poly (12.8 %,
Dj 0.477 UI; 28 % of the loss), then sig-tail-C (6.6 %, 22 %); every other group alone leaves the eye closed, and
several make the closed eye's figure worse at code 3 (supply R -50.1 %, the driving stage's tail C -47.6 %): a
closed eye's height and Dj are set by its worst few bits and move erratically, so the shares alone at ss85 say
little beyond "not one group". The eye at each netlist's chain's best code (last column) does not change that:
no group alone opens the eye there beyond the gate poly (12.8 %, its best code is 3) and the tails' capacitance
(12.2 % at code 2), and along the in-order steps the chain's best code (4-6) gives a smaller eye than code 3 up to
the s-C step (56.1 against 69.1 % with the tails' capacitance out) and a slightly larger one after it (84.3 against
82.2 % with everything out): the chain's widest flat response is not the eye's best peaking at ss85. In order the steps
are clean and monotonic in the eye: gate poly 28 %, strap R 12, supply R 10, other R 3 (all resistance: 53 %),
diff-C 9, **sig-tail-C 24**, sig-supply-C 7, sig-other-C 3, s-C 0, bias-C 2, rest-C 0 (all capacitance: 46 %);
**1 % (0.8 points: 82.2 against 83.0 %) unexplained**. With every resistor out (C kept) the eye at code 3 is 37.4 %,
Dj 0.292 UI: the capacitance alone fails ss85, as issue 37 measured (36.1 %, 0.29 UI at code 3 there).

So the loss divides, at both corners, into the gate poly (a quarter at ss85, half at tt), the rest of the
resistance (a quarter at ss85, a fifth at tt, most of it the signal nets' straps and the supplies), and the signal
nets' capacitance to the tails (a quarter at ss85), with the differential coupling, the supplies' capacitance to the
signal nets and the follower gates' capacitance after them. The output stage's source node s, for all its 346 fF,
costs nothing measurable (0 % alone at both corners; s-C's step in order 0-1 %). Reasoned, not measured: the output
pair is switched fully (99.97 % of Imod to the on side, `docs/gain-budget.md`), so s moves only with the common mode.

## 3. The design changes it points to, each estimated by a run

Each change as the parasitics it would leave (`CHANGES` in `attribution.py`), run at the corner's code and, at
ss85, at codes 4 and 5 and at its chain's best code too; "best" is the best eye of the codes run:

| change (what it leaves) | ss85: eye % / Dj UI, code 3 | ss85: best of the codes run | tt, code 5 |
|---|---|---|---|
| none: the extraction as built | -14.4 / 0.459 | -7.1 / 0.901 (code 2) | 44.1 / 0.242 |
| gate poly x0.25: contacts at both ends of each finger and half-width fingers (issue 36; its own estimate) | 6.9 / 0.595 | 6.9 / 0.595 (code 3; codes 4, 5: -22.8, -18.6) | 60.2 / 0.179 |
| the gate poly gone (upper bound of the same change; ss85 with the fallback solver) | 12.8 / 0.477 | 12.8 / 0.477 (code 3) | 65.1 / 0.160 |
| pockets x0.5: the signal nets' capacitance to the tails halved (the pair's drain bars and columns drawn away from its source side, smaller pockets) | -48.3 / 0.714 | 2.5 / 0.706 (code 2) | 51.7 / 0.214 |
| straps x0.5: strap R halved, the signal nets' C to the supplies and to other nets halved (15.6 fF off a1p: about the whole 16.4 fF the floorplan adds, so this stands for stages abutted; halved straps alone would take 3-4 fF) | -45.7 / 0.727 | 3.5 / 0.667 (code 2) | 50.8 / 0.204 |
| the two sides of each pair shielded or spaced (diff-C out) | -7.5 / 0.936 | 0.7 / 0.774 (code 2) | 50.5 / 0.214 |
| s off the modulation DAC's inner nodes (s to vdd and vss kept) | -14.4 / 0.459 | -7.1 / 0.901 (code 2) | 44.1 / 0.242 |
| all four (gate poly x0.25, pockets x0.5, straps x0.5, s off the DAC) | **29.1 / 0.281** | 29.1 / 0.281 (code 3; codes 4, 5: 23.5, 17.5) | **74.5 / 0.119** |

Ranked by what each buys at ss85 (eye first, the row being 70 %; Dj 0.15 UI):

1. **The gate poly** (issue 36): the single change that buys most at ss85 (6.9 %, 12.8 % with the gate R gone; the
   others below 4 %), and at tt the most (+16 points; +21 with it gone). Dj at ss85 gets worse with it alone (0.595
   against 0.459 UI at code 3): the eye opens a little but its crossings spread. Issue 36 contacted every finger
   at both ends (half-width fingers were drawn too and left out: the kit's model bin for 3.5 um fingers costs more
   than their lower resistance buys); what that layout measures: docs/gate-resistance.md.
2. **The pair's drain-to-tail coupling** (the in_pair drawing: 22 fF a side of the stage net's 33 fF to tails) and
   **the floorplan's share of the stage nets** (abutted stages): each alone leaves ss85 barely open (2.5 % and 3.5 %
   at their best code, code 2, against the 70 % row; at code 3 both close it further), +7.6 and +6.7 points at tt.
3. **The differential coupling**: 0.7 % at ss85 at its best code, +6.4 points at tt.
4. **The output stage's source node** off the DAC: nothing measurable at either corner (s-C alone also 0 %).

All four together: tt passes both rows at code 5 (74.5 %, 0.119 UI), ss85 does not (29.1 %, 0.281 UI). The in-order
reading says why: at ss85 the eye comes back to 37 % with every resistor gone and to 69 % only when the stage nets'
capacitance to the tails and across the pair goes too (section 2), so the layout changes above cannot reach the
row at ss85 on their own; the chain needs bandwidth margin for its own layout (issue 37: the pre-driver first,
section 4). **More gain per stage or another split of the stages** was not estimated by a run here: each gain stage
gives 1.4-1.8 dB and loses the same 40 % of its bandwidth, and the pre-driver is the slowest block on both levels,
which points issue 37's sizing at the pre-driver and at lighter stage nets rather than at more stages (reasoned from
these figures, not run).

## 4. Each stage before and after extraction, the peaking left, the delay

The chain's small-signal deck with every stage's output written (`stages_job`: the lane's inputs at their common
mode to a1..a4 and bp/bn); a stage's response is its output over its input. From the command's report:

Each stage at tt, code 5 (gain dB / -3 dB GHz / peaking dB up to 10 GHz; chain: the lane's inputs to a4, delay from the phase at 100 MHz):

| netlist | stage 1 | stage 2 | stage 3 | stage 4 | pre-driver | chain GHz / peaking dB | delay ps | to bp/bn GHz |
|---|---|---|---|---|---|---|---|---|
| schematic | 1.4 / 5.81 / 1.2 | 1.4 / 6.20 / 1.4 | 1.4 / 6.09 / 1.4 | 1.4 / 6.95 / 0.9 | 12.8 / 1.85 / 0.0 | 4.14 / 4.9 | 56 | 2.91 |
| extracted | 1.5 / 3.43 / 0.5 | 1.5 / 3.50 / 0.4 | 1.5 / 3.40 / 0.4 | 1.5 / 4.05 / 0.2 | 12.6 / 1.28 / 0.0 | 2.25 / 1.6 | 187 | 1.51 |
| without gate-R | 1.5 / 3.97 / 0.7 | 1.5 / 3.97 / 0.7 | 1.5 / 3.85 / 0.7 | 1.5 / 4.55 / 0.4 | 12.6 / 1.52 / 0.0 | 2.63 / 2.5 | 133 | 1.88 |
| without gate-R .. other-R | 1.3 / 4.12 / 1.1 | 1.3 / 4.20 / 1.1 | 1.3 / 4.08 / 1.1 | 1.3 / 4.80 / 0.8 | 12.9 / 1.56 / 0.0 | 2.83 / 4.0 | 91 | 2.09 |

The chain's peaking (dB) and bandwidth (GHz) at every code, tt:

| code | schematic | extracted | without gate-R | without gate-R .. other-R |
|---|---|---|---|---|
| 0 | 12.8 / 3.95 | 9.3 / 2.37 | 10.0 / 2.63 | 12.9 / 2.94 |
| 1 | 13.3 / 4.34 | 7.7 / 2.40 | 8.6 / 2.68 | 10.3 / 2.84 |
| 2 | 10.9 / 4.32 | 6.0 / 2.38 | 6.8 / 2.64 | 8.6 / 2.83 |
| 3 | 8.6 / 4.23 | 4.3 / 2.36 | 5.3 / 2.67 | 7.3 / 2.92 |
| 4 | 6.9 / 4.33 | 2.9 / 2.34 | 3.8 / 2.65 | 5.5 / 2.85 |
| 5 | 4.9 / 4.14 | 1.6 / 2.25 | 2.5 / 2.63 | 4.0 / 2.83 |
| 6 | 3.3 / 4.04 | 0.7 / 2.12 | 1.4 / 2.52 | 2.7 / 2.86 |
| 7 | 2.0 / 4.11 | 0.3 / 1.96 | 0.7 / 2.41 | 1.5 / 2.68 |
| 8 | 1.0 / 3.85 | 0.2 / 1.80 | 0.3 / 2.26 | 0.7 / 2.62 |
| 9 | 0.3 / 3.64 | 0.2 / 1.64 | 0.2 / 2.10 | 0.3 / 2.44 |
| 10 | 0.3 / 3.24 | 0.2 / 1.51 | 0.2 / 1.94 | 0.3 / 2.23 |
| 11 | 0.2 / 3.00 | 0.2 / 1.41 | 0.2 / 1.81 | 0.2 / 2.04 |
| 12 | 0.2 / 2.74 | 0.2 / 1.34 | 0.2 / 1.69 | 0.2 / 1.88 |
| 13 | 0.2 / 2.53 | 0.2 / 1.29 | 0.2 / 1.61 | 0.2 / 1.76 |
| 14 | 0.2 / 2.33 | 0.2 / 1.25 | 0.2 / 1.54 | 0.2 / 1.65 |
| 15 | 0.2 / 2.23 | 0.2 / 1.22 | 0.2 / 1.49 | 0.2 / 1.59 |

Each stage at ss85, code 3 (gain dB / -3 dB GHz / peaking dB up to 10 GHz; chain: the lane's inputs to a4, delay from the phase at 100 MHz):

| netlist | stage 1 | stage 2 | stage 3 | stage 4 | pre-driver | chain GHz / peaking dB | delay ps | to bp/bn GHz |
|---|---|---|---|---|---|---|---|---|
| schematic | 1.7 / 5.05 / 0.8 | 1.6 / 5.16 / 0.8 | 1.6 / 5.08 / 0.8 | 1.6 / 5.75 / 0.4 | 12.4 / 1.63 / 0.0 | 3.42 / 2.8 | 106 | 2.29 |
| extracted | 1.8 / 2.62 / 0.3 | 1.7 / 2.63 / 0.0 | 1.7 / 2.61 / 0.0 | 1.7 / 2.95 / -0.0 | 12.0 / 1.05 / -0.0 | 1.51 / 0.3 | 298 | 0.94 |
| without gate-R | 1.8 / 3.01 / 0.4 | 1.7 / 3.02 / 0.1 | 1.7 / 2.93 / 0.1 | 1.7 / 3.42 / -0.0 | 12.0 / 1.24 / 0.0 | 1.85 / 0.5 | 233 | 1.21 |
| without gate-R .. other-R | 1.5 / 3.31 / 0.7 | 1.5 / 3.32 / 0.5 | 1.5 / 3.17 / 0.6 | 1.5 / 3.62 / 0.2 | 12.5 / 1.31 / 0.0 | 2.14 / 2.0 | 172 | 1.53 |

The chain's peaking (dB) and bandwidth (GHz) at every code, ss85:

| code | schematic | extracted | without gate-R | without gate-R .. other-R |
|---|---|---|---|---|
| 0 | 7.6 / 3.69 | 2.5 / 1.79 | 3.6 / 2.09 | 5.8 / 2.28 |
| 1 | 5.6 / 3.53 | 1.4 / 1.72 | 2.3 / 2.04 | 4.4 / 2.31 |
| 2 | 3.9 / 3.28 | 0.6 / 1.64 | 1.2 / 1.96 | 3.1 / 2.29 |
| 3 | 2.8 / 3.42 | 0.3 / 1.51 | 0.5 / 1.85 | 2.0 / 2.14 |
| 4 | 1.7 / 3.18 | 0.2 / 1.39 | 0.3 / 1.72 | 1.0 / 2.13 |
| 5 | 0.9 / 3.10 | 0.2 / 1.26 | 0.2 / 1.58 | 0.4 / 2.00 |
| 6 | 0.3 / 2.99 | 0.2 / 1.16 | 0.2 / 1.46 | 0.3 / 1.85 |
| 7 | 0.3 / 2.71 | 0.2 / 1.09 | 0.2 / 1.35 | 0.2 / 1.71 |
| 8 | 0.2 / 2.53 | 0.2 / 1.03 | 0.2 / 1.27 | 0.2 / 1.56 |
| 9 | 0.2 / 2.32 | 0.1 / 0.99 | 0.0 / 0.41 | 0.2 / 1.45 |
| 10 | 0.2 / 2.16 | 0.1 / 0.96 | 0.2 / 1.16 | 0.2 / 1.36 |
| 11 | 0.2 / 2.00 | 0.1 / 0.94 | 0.2 / 1.12 | 0.2 / 1.29 |
| 12 | 0.2 / 1.88 | 0.1 / 0.92 | 0.2 / 1.09 | 0.2 / 1.24 |
| 13 | 0.2 / 1.81 | 0.1 / 0.90 | 0.2 / 1.07 | 0.2 / 1.20 |
| 14 | 0.2 / 1.74 | 0.1 / 0.89 | 0.2 / 1.05 | 0.2 / 1.17 |
| 15 | 0.2 / 1.69 | 0.1 / 0.88 | 0.2 / 1.03 | 0.2 / 1.14 |

- **Every gain stage loses about 40 % of its bandwidth**: at tt, code 5, 5.8-7.0 GHz as a schematic, 3.4-4.1 GHz
  extracted; at ss85, code 3, 5.1-5.8 against 2.6-3.0 GHz. Taking out the gate poly gives back a fifth of that
  (4.0-4.6 GHz at tt), every resistor under a third (4.1-4.8 GHz): the rest is the capacitance.
- **The pre-driver is the slowest block on both levels** (12-13 dB of gain into the output switches' gates): 1.85
  -> 1.28 GHz at tt and 1.63 -> 1.05 GHz at ss85. The lane's input to bp/bn (what drives the output switches):
  2.91 -> 1.51 GHz at tt, 2.29 -> 0.94 GHz at ss85. Its own chain-bandwidth gate (inputs to a4) still passes after
  extraction (docs/extraction.md section 7), but the pre-driver behind it is where a 5 Gb/s eye is lost at ss85.
- **The peaking left at each code**: the extracted chain peaks 3-4 dB less than the schematic at every code below
  8 (tt: 1.6 dB against 4.9 at code 5, 0.3 against 2.0 at code 7; ss85: 0.3 against 2.8 at code 3). The gate poly
  in series with each next stage's gate capacitance damps the active inductor; with it out the peaking comes back
  by about 1 dB, with every resistor out by 2.5 dB. This is why the extracted lane's pick sits two codes below the
  schematic's at tt (5 against 7) and at ss85 (3 against 4-5): it spends peaking codes on what the wiring took.
- **Delay**: the chain's delay to a4 from its phase slope at 100 MHz is 56 ps schematic and 187 ps extracted at tt
  (106 and 298 ps at ss85); with every resistor out 91 ps (172 ps). The phase at 100 MHz also holds the slow poles
  of the bias and tail networks (their resistance with the large tail and bias capacitances: with the resistors out
  most of the difference goes), so this is not the data's delay through the chain; the eye run's crossing times were
  not compared here.
- One stage run reads oddly: ss85 without gate-R, code 9 gives 0.41 GHz and 0.0 dB (codes 8 and 10: 1.27, 1.16 GHz),
  the run made with the fallback solver; its operating point was not examined. It is at none of the codes this page
  reads.

## 5. Where the capacitance that matters is drawn

Each lane net's capacitance in the built lane's extraction (nominal style) beside what each leaf pin on it carries in
its own cell's extraction (the same Magic at the same style, `dial-peak cells --check`, the pin to every other node
of the cell); the rest is what the floorplan adds (straps, neighbours). Route lengths: the build's (build.yaml
routes, met3/met4 straps). From the command's report:

| net | in the lane fF | in the cells fF | between the cells fF | strap um | the cells' pins (fF) |
|---|---|---|---|---|---|
| inp | 28.6 | 13.0 | 15.6 | - | in_pair.inp 13.0 |
| a1p | 72.8 | 56.4 | 16.4 | 104.8 | in_pair.outp 28.1, ai_load.outp 13.9, keepalive.outp 1.4, in_pair.inp 13.0 |
| a1n | 73.1 | 55.4 | 17.7 | 99.2 | in_pair.outn 28.5, ai_load.outn 13.8, keepalive.outn 1.8, in_pair.inn 11.4 |
| a2p | 71.6 | 56.4 | 15.1 | 89.6 | in_pair.outp 28.1, ai_load.outp 13.9, keepalive.outp 1.4, in_pair.inp 13.0 |
| a2n | 68.2 | 55.4 | 12.8 | 76.8 | in_pair.outn 28.5, ai_load.outn 13.8, keepalive.outn 1.8, in_pair.inn 11.4 |
| a3p | 74.5 | 56.4 | 18.1 | 147.2 | in_pair.outp 28.1, ai_load.outp 13.9, keepalive.outp 1.4, in_pair.inp 13.0 |
| a3n | 74.7 | 55.4 | 19.3 | 141.6 | in_pair.outn 28.5, ai_load.outn 13.8, keepalive.outn 1.8, in_pair.inn 11.4 |
| a4p | 69.3 | 50.9 | 18.5 | 124.8 | in_pair.outp 28.1, ai_load.outp 13.9, keepalive.outp 1.4, pre_driver.inp 7.4 |
| a4n | 66.2 | 51.5 | 14.7 | 108.0 | in_pair.outn 28.5, ai_load.outn 13.8, keepalive.outn 1.8, pre_driver.inn 7.4 |
| bp | 36.7 | 29.4 | 7.3 | 48.8 | pre_driver.outp 19.6, out_stage.inp 9.8 |
| bn | 33.8 | 29.4 | 4.4 | 37.6 | pre_driver.outn 19.6, out_stage.inn 9.8 |
| outp | 29.1 | 25.3 | 3.8 | - | out_stage.outp 25.3 |
| s | 345.6 | 340.8 | 4.8 | - | out_stage.s 91.4, mod_dac.s 249.4 |

- **The stage-to-stage nets' 66-75 fF are 73-81 % drawn inside the cells.** Of a1p's 72.8 fF, 56.4 fF is the cells':
  the driving pair's drain (in_pair outp, 28.1 fF, 22.1 fF of it to its own tail), the active-inductor load's drain
  (ai_load outp, 13.9 fF, 11.0 fF of it to vdd), the keep-alive sink (1.4 fF) and the next pair's gate (in_pair inp,
  13.0 fF, 8.7 fF of it to its tail). The floorplan adds 13-19 fF, and that part hardly follows the strap length:
  a2p with 89.6 um of strap carries 15.1 fF between the cells, a3p with 147.2 um 18.1 fF (about 0.05 fF/um, the rest
  fixed at the cells' edges). Halving every strap would take some 3-4 fF off a stage net, 5 %.
- **The pair's drain-to-tail coupling is the largest single part**: 22-23 fF a side in `in_pair` (the cell's own
  extraction), two thirds of the stage net's sig-tail-C (33 fF). In the drawing (cells/in_pair/in_pair.tcl) three
  met2 bars (tail, outn, outp) run the whole width of the 36 fingers, 0.8 um apart, each finger's drain and source
  columns alternate along the 7 um fingers, and the device sits in the deep-n-well pocket tied to the tail; which of
  these carries most of the 22 fF was not separated by layer here (reasoned from the drawing, not measured).
  The pre-driver's outputs carry 15.2 fF each to its pocket (pre_driver outp), the output switches' drains 22.9 fF each
  to s (out_stage outp).
- **The output stage's source node s (346 fF) is 99 % inside the cells**: mod_dac's s pin 249 fF (its switches'
  drains and the wiring over the DAC's inner nodes) and out_stage's 91 fF; the floorplan adds 5 fF. Keeping s off
  the DAC's inner nodes is a change to mod_dac's drawing, not to the placement.
- **The triode-pfet gate nodes** (follower gates x<k>_g3/g4, 58 fF in all) and **Vctrl** (72.5 fF, 30 fF of it between
  the cells: the peaking DAC's output routed to four stages) load the active inductors' gate side; their effect is in
  the bias-C split of section 2.

## 6. Left unexplained, and not done

- **Unexplained**: 1.5 points of eye at tt (82.0 % with every parasitic out against the schematic's 83.5 %) and 0.8 at
  ss85 (82.2 against 83.0 %); Dj with every parasitic out is 0.170 against 0.153 UI at tt and 0.083 against 0.076 UI
  at ss85. That netlist holds the devices as the extraction writes them (each finger a device, the drawing's drain
  and source areas); what of the difference is which was not taken further.
- **Interaction**: at tt the groups' shares alone add up to 173 % of the loss; at ss85 the shares alone are not
  meaningful (a closed eye). The in-order shares depend on the order; only one order was run (resistors first, in
  the order of the groups' table).
- **ff/-40 C** was not attributed: the extracted lane passes there at 8 mA (`docs/extraction.md` section 6).
- **2 mA** was not run; every figure here is at 8 mA.
- **The straps' capacitance** is not a group of its own: Magic's capacitors are between nets, not placed, so the
  floorplan's share is known per net (section 5) but not as elements; the "straps x0.5" change stands in for it.
- **Which layer** of in_pair carries its drain-to-tail coupling was not measured.
- **More gain per stage, another split of the stages**: not run (section 3).
- The figures are of one build, whose R-C netlists these are; a new drawing (issues 36, 37, 16) is measured anew with
  the same command.
