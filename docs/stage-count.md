# Three stages or four: the chain's stage count and sizes (issue 50)

**Chosen: two gain stages** (spec/design.yaml `stages: 2`, cells/lane/lane.sch), sized as the committed cells are
drawn. The table that the choice rests on is docs/stage-count-table.md; the schematic lane's figures at these sizes
are in docs/lane.md ("Two gain stages"); the hand analysis with the layout's wiring is docs/hand-analysis.md ("The
chain with the layout's wiring"). `dial-peak build --stages 4` (the requirement's example) still builds four stages
of the same cells (cells/lane4): what it gives is in section 5.

## 1. How the count and sizes were chosen

**The model** (benches/sizing.py). The schematic lane at any stage count (compile/structure.py), its leaf cells'
xschem netlists with the sizes a candidate names, plus a build's wiring: every net pair's capacitance from Magic's
lumped extraction of the built lane, put on the candidate's nets by role (the last stage takes the built last
stage's wiring, every other stage the mean of the built inner stages), as built: the table's runs do not scale a
net's wiring with the candidate's device widths (sizing.scaled, a rule for the part drawn inside the leaf cells,
is not applied; how much the resized cells' own wiring adds is measured on their build, section 3), and on
request each stage net's drive-to-load resistance from the build's R-C netlist
(one resistor a net between the pins that drive it and the gates it feeds, its capacitance split half and half:
a pi). Vctrl is forced by a source in place of the peaking DAC, over a grid, and the trim's own rule picks the
point (the least Dj among the points that meet both rows). The eye decks, the eye method and the eye measure are
the project's own (benches/eye).

**The wiring**: the built lane of 4ef046e, issue 36's four stages ("today's wiring"), built from a checkout of
4ef046e with `dial-peak build --lanes 1 --stages 4 --imod-bits 4`. Its stage nets (a1p..a4n) carry 84-96 fF each at
ss/85 C's R-C corner (every pair on the net in Magic's lumped extraction; 68-77 fF at tt, 59-67 fF at ff/-40 C) and
62-70 ohm from drive to load (46-57 ohm at tt, 36-46 ohm at ff/-40 C; sizing.wiring_from_build, sizing.stage_r).

**What holds the model** (each is a test or a gate in CI):
- against the built lane's own lumped extraction (its extracted devices, every resistor shorted, the same
  capacitance) in the same deck: within 2 points of eye (gate sizing_model, tests/test_sizing.py, at ss/85 C, 8 mA,
  the extracted pick). On the four-stage build of 4ef046e (2026-12-22, before this issue's cells): ss/85 C code 3
  37.4 % against 35.9 %, tt code 5 74.4 % against 72.9 %.
- the hand analysis with the same wiring (hand_wiring.py: every device's .op charge derivatives, the chain as a
  differential half circuit, the wiring as a pi) against the model's own .ac: within 15 % in bandwidth at tt and
  ss/85 C over the Vctrl range (gate hand_wiring; on the two-stage build -0.8 to +5.7 %, docs/hand-analysis.md).
- the resistance: on the four-stage lane of 4ef046e at tt code 5 the model with C alone gave 73.8 %, with C and the
  pi R 58.5 %, the full R-C netlist 55.2 %: the one-resistor pi carries most of the wiring R's cost at tt. At
  ss/85 C code 3 it gave 17.5 % against a closed eye: there it is optimistic. Its figures are upper bounds.

**The search** (2026-12-22, before the table): for each count, a coordinate search on the model at ss/85 C with
today's wiring C, the objective the lesser of the 8 mA and 2 mA eyes at the trim's pick, over the pair's width and
fingers, the load's width, the split of the tail current between the stages and the pre-driver (total tail width
held, about 4.3-4.4 mm on the 90 um replica: the same power), the pre-driver's load and pair, and the modulation
DAC's switch width, keep-alive sinks left out. The driver of that search was a script outside the project (not
committed); its best objective was about 85 % at two stages, 76 % at three, 66 % at four and 56 % at five, and its
best sizes are the candidates n3, n4 and n5 of benches/sizing/candidates.yaml. The chosen candidate is the
two-stage result with the keep-alive sinks put back (chosen-noka is it without them: within 0.5 point), then
checked and re-centred at the three corners on the drawn cells.

## 2. The table, read (docs/stage-count-table.md; today's wiring C + R unless said)

| at ss/85 C | 2 stages (chosen) | 3 (n3) | 4 (n4) | 5 (n5) | 4, today's sizes (today4) |
|---|---|---|---|---|---|
| 8 mA: eye / Dj at the pick | 80.5 % / 0.067 UI | 68.5 % / 0.079 (fails) | 53.7 % / 0.114 (fails) | 39.4 % / 0.140 (fails) | 15.5 % / 0.457 (fails) |
| 2 mA: eye / Dj at the pick | 70.9 % / 0.116 UI | 71.4 % / 0.122 | 64.7 % / 0.160 (fails) | 58.9 % / 0.144 (fails) | 23.8 % / 0.425 (fails) |
| best eye 8 / 2 mA | 80.5 / 73.8 % | 68.5 / 73.7 % | 53.7 / 66.0 % | 39.4 / 58.9 % | 15.5 / 23.8 % |
| the same with C only, 8 / 2 mA at the pick | 86.3 / 73.4 % | 77.4 / 72.4 % | 66.5 / 67.7 % | 51.0 / 62.2 % | 32.5 / 43.9 % |
| Imod code 15 at 200 / 140 mVppd | 8.22 / 7.56 mA | 8.09 / 7.25 | 8.03 / 7.24 | 8.03 / 7.12 | 8.37 / 8.27 |
| output pair share, code 15 | 99.41 % | 98.62 % | 98.84 % | 98.33 % | 99.95 % |
| power at 8 mA (model, no DAC) | 19.56 mW | 19.90 | 19.79 | 19.86 | 19.49 |
| least VDS - VDSAT | 60 mV (stage tail) | 59 | 62 | 50 | 13 (pre-driver tail) |

With C + R every candidate meets both rows at ff/-40 C, and at tt all but n5 (8 mA 69.0 %) and today4; the chosen
chain has the most margin at 8 mA at both (tt 89.9 / 74.9 %, ff/-40 C 97.6 / 87.0 % at the picks).

**Why two.** The stages are near-unity-gain peaking stages (gm(pair) / gm(load), about 1.0): each one adds a pole
pair and its wiring and costs current, and gives almost no gain back. At the same total current, fewer and stronger
stages are faster: from two to five stages the ss/85 C 8 mA eye falls by 12-15 points a stage with C + R
(80.5, 68.5, 53.7, 39.4 %), and the wiring R costs more the more stage nets there are (6-13 points against C alone).
Two stages are the only count that meets both rows at ss/85 C with today's wiring C and R at the trim's pick, and
they keep the most static Imod at 140 mVppd of the searched counts (7.56 mA against 7.12-7.25: the chain's gain
margin is the pre-driver's; today's four stages, with more gain a stage, keep 8.27 mA). Every current source sits at
least 60 mV above VDSAT at ss/85 C in the model (the gate's guard 50 mV) and power is under 20 mW at every corner.

**What two stages cost** (each on spec/open.yaml):
- the stages are buffers, not amplifiers: -0.02 / +0.25 / -0.54 dB over both at tt / ss85 / ff-40
  (chain-gain-below-unity); the pre-driver (gain 4.4-4.7) makes the swing and the output pair still steers over
  99 % at VDD - 5 % (docs/gain-budget.md).
- the chain peaks hard to make up for the pre-driver's and the output's poles: inside the lane no peaking code keeps
  its in-band peaking within 1 dB (chain-bw-lane), nor does the stages' own bench over the DAC's span
  (chain-bw-stages); only below the span (0-0.2 V from a bench source) do the stages alone meet the row.
- area: the wider tails (1540 um a stage) and pre-driver tail put the hand estimate at 0.0207 mm2
  (area-hand-estimate); the layout is 0.0385 mm2 (area-lane-layout, issue 16).
- two planted faults of the four-stage lane are no longer caught the way they were: the stage tails at half width
  still leave 8.07-8.14 mA at code 15 (the output pair's switching catches it at ss/85 C instead), and the triode at
  one fifth meets the Dj row at 8 mA at code 15 (0.148 UI at tt; at 2 mA no code meets it at any corner). Both stay
  as listed misses (fault-stage-tail-modulation, fault-triode-fifth-8ma).
- the planted faults of the eye transient's method move the two-stage lane's eye by less than the method's hold at
  8 mA (the 12 ps step -0.498 points, no settling run -0.483 points, against 0.5), and the settling faults at 2 mA
  too; the 12 ps step is caught at 2 mA (-0.870 points) (method-faults-uncaught). The chain's phase slope at
  100 MHz is a lead, -11.0 ps at tt, code 7 (chain-delay-leads): the loads' zeros lie below their poles.

## 3. The margin left for the layout

At ss/85 C with today's wiring C and R, the chosen chain's predicted eye is 80.5 % / 0.067 UI at 8 mA and 70.9 % /
0.116 UI at 2 mA at the trim's picks (best eyes 80.5 / 73.8 %): about 10 points at 8 mA and 1-4 points at 2 mA over
the row, and 0.08 / 0.03 UI of Dj. The model is an upper bound at ss/85 C (section 1), so the 2 mA margin is thin.

**The stage-net capacitance the layout must stay under.** The model at ss/85 C with the pairs on the stage outputs
(a<k>p/n) scaled and the R as built (candidate `stage_c`, benches/sizing/stage-c.yaml; `dial-peak stages --build
<4ef046e build> --candidates benches/sizing/stage-c.yaml --corners ss85 --vctrl 0.55:0.75:0.025 --with-r`,
2026-12-22):

| stage-output C | 8 mA: eye / Dj at the pick, C + R | 2 mA: eye / Dj at the pick, C + R | C only, 8 / 2 mA |
|---|---|---|---|
| x1 (today's) | 80.5 % / 0.067 UI | 70.9 % / 0.116 UI | 86.3 / 73.4 % |
| x1.25 | 78.4 % / 0.074 UI | 70.5 % / 0.143 UI | 85.3 / 70.9 % |
| x1.5 | 76.0 % / 0.080 UI | 68.8 % / 0.150 UI (fails: no point meets both rows) | 84.1 / 71.6 % |
| x2 | 69.1 % / 0.103 UI (fails) | 64.1 % / 0.143 UI (fails) | 81.3 / 71.3 % |
| x2.5 | 62.0 % / 0.126 UI (fails) | 61.9 % / 0.157 UI (fails) | 77.2 / 68.2 % (2 mA fails) |

The 2 mA eye at ss/85 C sets it: **each stage net under 1.25 x today's, about 105-120 fF at ss/85 C's R-C corner
(85-96 fF at tt)**, with its drive-to-load R no higher than today's 62-70 ohm at ss/85 C. The build of the new cells
in today's floorplan (below) already carries 110-113 fF on its stage nets at ss/85 C (1.2 x): its 2 mA eye at
ss/85 C is the thinnest figure after extraction.

**After extraction, first look** (issue 51 then drew the second stage right to left and measured the lane at
both Imods: docs/extracted-lane.md; this is issue 50's floorplan placing the new cells): `dial-peak build --lanes 1 --stages 2 --imod-bits 4` of these cells, DRC 0 on both decks, both LVS
match, area 0.03847 mm2; `dial-peak bench eye --lanes 1 --rate 5g --prbs 7 --corners tt,ss85,ff-40 --pex` on it
(2026-12-22): 8 mA tt code 5 86.9 % / 0.050 UI, ss85 code 2 71.9 % / 0.076 UI, ff-40 code 7 96.4 % / 0.032 UI; 2 mA
at those codes 74.6 / 62.3 / 84.0 %, Dj 0.057 / 0.083 / 0.037 UI; at ss85 2 mA the best code is 5 (70.2 %, 0.132
UI). Every row but the 2 mA eye at ss85 at the 8 mA pick is met after extraction (the four-stage lane of issue 36:
tt 49.0 %, ss85 no eye). That build's stage nets carry 88-93 fF at tt, 110-113 fF at ss85, 78-82 fF at ff-40.

The model with that build's own wiring (C + R; Vctrl at the schematic DAC's value of each code: `dial-peak stages
--build <that build> --only chosen --vctrl 0.4909,0.6075,0.6087,0.6869 --with-r`, 2026-12-22) against its extracted
eye, model / extracted: tt code 5 90.0 / 86.9 % at 8 mA, 71.6 / 74.6 % at 2 mA; ss85 code 2 78.3 / 71.9 % at 8 mA,
61.3 / 62.3 % at 2 mA, code 5 at 2 mA 71.0 / 70.2 %; ff-40 code 7 97.0 / 96.4 % and 84.3 / 84.0 %. Within 3.1 points
everywhere but ss/85 C at 8 mA, where the one-resistor model is 6.4 points optimistic.

## 4. The peaking DAC re-centred

Base device 24/4 and units 1.1/4 (cells/peak_dac): Vctrl 0.743..0.349 V at tt, 0.739..0.360 at ss85, 0.695..0.274
at ff-40 over codes 0..15. The trim's picks on the schematic lane: 8 mA codes 7 / 4 / 9, 2 mA codes 8 / 5 / 12 at tt /
ss85 / ff-40, all inside codes 1-14, each with the least Dj inside the sweep. After extraction the picks move to
stronger peaking (codes 5 / 2 / 7 at 8 mA), still inside 1-14. The modulation DAC is monotonic (DNL within 0.08
LSB) with its switches at half the sinks' width (docs/lane.md).

## 5. What `--stages 4` gives

`dial-peak build --lanes 1 --stages 4 --imod-bits 4` builds four stages of the same cells (cells/lane4/lane4.sch is
the schematic it is held to in LVS): built 2026-12-22, DRC 0 on both decks, both LVS match, R-C extraction whole at
the three R-C corners (1139 devices, 16290 resistors), outline 0.05582 mm2. On the model with today's wiring (candidate chosen-4) it misses the rows that
two stages meet: power 24.1 / 24.3 / 24.3 mW at tt / ss85 / ff-40 (two more 1.55 mA stages: over the 20 mW row at
every corner), and at ss/85 C with C + R 74.2 % / 0.074 UI at 8 mA but 65.9 % / 0.158 UI at 2 mA (both rows fail
there); with C alone 83.8 / 70.9 %. The benches, the trim and the sign-off use the two-stage lane; a four-stage
lane at 20 mW needs the n4 sizes (tails of 798 um), which miss ss/85 C (section 2).

## 6. Not modelled

The resized cells' own wiring (the model carries today's), the distributed R of each net (one resistor a net),
VDD - 5 %, mismatch (the 30-run Monte Carlo ran on the schematic lane: docs/lane.md), crosstalk.
