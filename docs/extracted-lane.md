# The resized chain drawn and measured after extraction (issue 51)

The two-stage chain of issue 50 (docs/stage-count.md: cells resized and signed off there) laid out by the compiler,
signed off, and measured on its R-C netlist at the three sign-off corners, each at its paired R-C corner
(spec/process.yaml rc_styles: tt nominal, ss/85 C hrhc, ff/-40 C lrlc). Every figure below was measured on this
machine on 2026-12-22 from the working tree that became the commits of issue 51 (the build:
`dial-peak build --lanes 1 --stages 2 --imod-bits 4 --out <build>`; the benches with `--build <build>`).

## 1. The layout

- **Cells**: those of issue 50, unchanged (`dial-peak cells --check`: both DRC decks 0, LVS match, extracted, each
  signal device's gate contacted at both finger ends; gate resistance in the leaf at nominal: in_pair 44.5 / 45.7,
  pre_driver 55.4 / 55.4, out_stage 44.2 / 44.2 ohm).
- **Placement** (compile/place.py): stages in signal order, stage 1 left to right in its row, stage 2 in the row
  above drawn right to left (every cell mirrored, the order reversed: `gain_stage(back=True)`), so its outputs face
  the pre-driver at the left end of the row above. Against issue 50's floorplan (both stages left to right): a2p /
  a2n 188.8 / 171.2 um -> 130.4 / 123.2 um, their capacitance at ss/85 C's R-C corner 112.5 / 113.0 -> 106.7 /
  107.7 fF; a1 102.4 / 91.2 -> 107.2 / 97.6 um. Outline unchanged: 213.90 x 179.86 um, 0.03847 mm2
  (area-lane-layout, issue 16). Magic and KLayout DRC 0, both LVS compares match, R-C extraction held to the LVS
  netlist at the three R-C corners.
- **Stage nets** (new in the build's report, `## Stage nets`, and held by spec.yaml gates.stage_nets at ss/85 C's
  R-C corner): each stage net's routed length, lumped capacitance (its total, couplings included) and
  drive-to-load resistance (drive pins to gate pins, verify.extraction.drive_to_load). The limits are the
  stage-count analysis's margin (docs/stage-count.md 3: 1.25 x the capacitance of the four-stage build of 4ef046e,
  its resistance as built, put on the two roles as the sizing model puts them):

| net | role | routed um | C fF tt / ss85 / ff-40 | R ohm tt / ss85 / ff-40 | limit at ss85 (fF / ohm) | verdict |
|---|---|---|---|---|---|---|
| a1p | inner | 107.2 | 90.9 / 112.7 / 80.3 | 46.8 / 62.5 / 36.7 | 118.2 / 62.98 | pass |
| a1n | inner | 97.6 | 88.3 / 110.3 / 78.0 | 45.7 / 61.2 / 35.9 | 116.7 / 61.75 | pass |
| a2p | last | 130.4 | 87.0 / 106.7 / 77.5 | 56.6 / 69.9 / 45.5 | 109.6 / 70.32 | pass |
| a2n | last | 123.2 | 88.2 / 107.7 / 78.3 | 56.6 / 69.9 / 45.6 | 105.3 / 70.39 | **fail: +2.4 fF** (stage-net-wiring) |

  Most of each stage net is its cells' own: the pair's drain straps beside its tail straps (23 fF of a2n at
  nominal), the load's source beside vdd (25 fF), the pre-driver's and keep-alive pins; the route is about 19 fF of
  a2n's 88 (nominal). The drive-to-load resistance is the driven gate's poly: the route adds under 0.05 ohm (the
  stage net's figure and the gate-resistance gate's own solve agree to 0.05 ohm; tests/test_build.py). The
  `--stages 4` build with the same placement rule puts a1p 121.6, a1n 118.0 and a4n 107.5 fF over their limits
  (the limits are the two-stage chain's analysis).
- **Gate resistance at every R-C corner** (docs/gate-resistance.md 6): every signal device under 70 ohm at each
  corner's paired R-C corner; the pre-driver's pair at ss/85 C 69.8-69.9 ohm (0.1-0.2 ohm to spare), the stage
  pairs 59-62.5 ohm there.

## 2. The eye after extraction, beside the schematic and the model

`dial-peak bench eye --lanes 1 --rate 5g --prbs 7 --corners tt,ss85,ff-40 --pex --build <build>` (19:00-20:05, four
cores): each level trims its own offset code (0 everywhere), then walks the peaking codes at 8 mA from the
schematic lane's pick, and at 2 mA from the extracted 8 mA pick (each set Imod gets its own pick, as the schematic
lane's trim gives it). The picks, eye in % of each level's own 2 x Imod / Dj in UI, power at 8 mA:

| corner | Imod | extracted pick | extracted | schematic, same code | model C + R, same Vctrl | extracted mW |
|---|---|---|---|---|---|---|
| tt | 8 mA | 5 | **86.9 % / 0.052** | 98.2 % / 0.063 | 90.0 % / 0.047 | 19.13 |
| ss85 | 8 mA | 2 | **71.8 % / 0.079** | 97.7 % / 0.080 | 78.1 % / 0.071 | 19.23 |
| ff-40 | 8 mA | 7 | **96.4 % / 0.032** | 99.5 % / 0.040 | 96.9 % / 0.032 | 19.26 |
| tt | 2 mA | 5 | **74.9 % / 0.058** | 87.0 % / 0.078 | 71.8 % / 0.061 | 9.87 |
| ss85 | 2 mA | 5 | **70.1 % / 0.129** | 91.5 % / 0.031 | 71.1 % / 0.125 | 9.94 |
| ff-40 | 2 mA | 7 | **84.2 % / 0.035** | 91.6 % / 0.056 | 84.4 % / 0.039 | 9.92 |

Every eye and Dj row is met at every corner and Imod at its pick, and the power is under 20 mW (19.13-19.26 mW at
8 mA); the thinnest figure is ss/85 C at 2 mA, 70.1 % (0.1 point over the row; code 4 68.4 %, code 6 71.2 % but
Dj 0.152 UI). At ss/85 C the 8 mA pick (code 2) gives 62.3 % at 2 mA: one code for both Imods does not meet the
row there; the walk picks per Imod (listed: one-code-extracted). The schematic lane's picks at the same corners are 7 / 4 / 9 (8 mA) and 6 / 5 /
8 (2 mA): extraction moves the pick two codes towards more peaking at 8 mA. Extracted static Imod at code 15:
8.079 / 8.164 / 8.112 mA, code 0 1.891 / 1.962 / 1.889 mA.

The model (`dial-peak stages --build <build> --only chosen --vctrl 0.4909,0.6075,0.6087,0.6869 --with-r`, the
schematic peaking DAC's Vctrl of each pick) is within 3.1 points of the extracted eye everywhere but ss/85 C at
8 mA, where its one-resistor pi is 6.3 points optimistic, as issue 50 found on the same cells.

CI (tests/test_eye_pex.py::test_extracted_eye_at_each_corners_pick) runs the six picks (tests/plans.py PEX_PICKS)
and holds both rows and the power; the full walk is this section's command.

## 3. The chain bandwidth after extraction

`dial-peak bench chain-bw --corners tt,ss85,ff-40 --pex --build <build>`: the widest peaking code within 1.0 dB of
in-band peaking against the schematic chain without peaking: tt code 15 6.14 against 5.68 GHz (x1.08), ss85 code
13 4.69 against 4.74 GHz (x0.99), ff-40 none within 1 dB (chain-bw-extracted; the schematic lane's chain misses the
same row: chain-bw-lane).

## 4. The operating point after extraction

`dial-peak bench headroom --pex --build <build>` (docs/extraction.md 10; modulation and peaking code 15): every
current source's VDS - VDSAT on both levels. tt and ff-40 meet the gate (least +80 / +69 mV, peaking DAC MC3);
ss/85 C does not: the peaking DAC's MC3 +22 mV, MC2 +41, stage 2's tail +40, stage 1's +46, the modulation DAC's
units +45 mV against the 50 mV guard (schematic: least +60 mV, stage 2's tail). Supply power at that operating
point, extracted: 19.25 / 19.48 / 19.34 mW at tt / ss85 / ff-40 (input held at each level, mean). Listed:
supply-headroom-extracted.

**Where it goes** (the bench's decks with every node written and each finger's operating point printed, and the R-C
netlist with groups of resistors shorted, `attribution.variant` then `pex.lane_wrapped`; scratch decks outside the
project, idle input, ss/85 C (tt in brackets)):

| | schematic | extracted |
|---|---|---|
| Vctrl at the triode gates | 0.3602 (0.3487) V | 0.3206 (0.3275) V |
| peaking DAC current (= its resistor's) | 78.89 (79.60) uA | 80.56 uA, +2.1 % (80.39, +1.0 %) |
| the resistor between its terminals (model) | 14.448 kohm | 14.454 kohm, and 99.3 + 86.2 ohm of contact at its ends (59.6 + 53.2) |
| vdd at the resistor's top | 1.5 V | 1.4920 (1.4952) V; the bus beside it 1.49999 V |
| vss at the peaking DAC's MB / unit sinks | 0 | +2.3 / +0.3 mV |
| vss at the bias reference (diode MD) | 0 | +4.3 (2.1) mV |
| vdd at the reference transistor MS1's source | 1.5 V | 1.4933 (1.4965) V |
| reference current (MD) | 97.88 (94.89) uA | 99.42 uA, +1.6 % |

The 39.6 mV at ss/85 C (21.2 at tt) is resistance at single devices, not drop along the buses and trunks (a
superposition over the extracted vss network: each device's rise comes from its own current; the shared buses add
microvolts). The bias cell and the DAC sinks reach their rails through one via1 a source column, a met2 stub and
one via1 to the rail: the reference diode's source leg is 64 ohm at hrhc (34 nominal), the peaking DAC's MB 43 ohm
(20), MS1's vdd leg 72 ohm (40). With every supply resistor shorted 34.8 of the 39.6 mV come back (vss alone 16.6,
vdd alone 17.4) and MC3's margin goes from +22 to +60 mV; the resistor's end contacts are 11.4 mV of it (Magic's
contact resistance at a poly resistor's head, while the kit's resistor model carries a head resistance of its own:
possibly counted twice, not confirmed against the kit's documentation); every resistor shorted leaves -1.3 mV
against the schematic. The tails and the modulation DAC's units lose theirs mostly on the tail and s nets' own
resistance (the other-R group: the tails' margins +46 / +36 -> +58 / +51 mV with it shorted; supply R +2 / +0).

What would remove it: source and rail connections of every mirror device (the bias cell's reference and the sinks
it biases alike) of a few ohm instead of 40-70 (several vias a column and at the rail), matched so that the
reference and its sinks keep equal source drop times current: the bias cell's legs alone shorted gives Vctrl
0.3599 V and MC3 +64 mV but takes 4.7 % off the modulation current and 6 % off the tails (today the reference's own
drop happens to match the modulation DAC's sinks'). Estimated from the variants, legs cut five-fold leave about 6 mV
of the 39.6.

**Attempt 1, not kept** (a local branch, not merged into main, 2026-12-22 20:40-21:10): the bias cell's mirror
devices (MN, MD, MC, MK, MST, MFS, MR to vss; MS1, PD, PM to vdd), the peaking DAC's MB and units, and the tails of
tail_src and pre_driver each given a met2 sheet with a via1 every 0.5 um a source column and via rows into the rail,
as mod_dac has (source legs at hrhc, cell level: MD 43 -> 14.5 ohm, MR 28 -> 3.1, MS1 / PD / PM 70 -> 34, MB 45 ->
7.9, a peaking unit 150 -> 127: its contacts along a 1.1 um column, tail_src 4.8 -> 1.35). Every cell signed off
(both DRC decks 0, LVS match), the lane built clean (a2p / a2n 107.7 / 108.8 fF). Headroom at ss85: least +36 mV
(stage 2's tail; MC3 +40, stage 1's tail +47, the modulation DAC's units +44): still 8 of 28 under the guard; tt
+89, ff-40 +76. The eyes at today's picks: 8 mA 89.3 / 76.0 / 96.4 %, 2 mA 73.5 / **68.4** / 83.2 % (ss85 2 mA now
under the row, the picks not walked again), and static Imod at code 15 **7.950 / 7.919** / 8.017 mA, under the
modulation row's 8 mA at tt and ss85. Why: the modulation DAC takes its bias from the same reference MD; with MD's
source rise cut from 3.1 to 1.4 mV while the modulation sinks keep theirs (3.3 mV: 1.7 in the cell's contacts, 1.6
on the row's vss bus to the trunk), the modulation sinks run 4.8 % under the schematic at ss85 (1.2 % before).
Putting MD back on its old leg alone gave MC3 +21 mV and Imod -2.6 %: worse on both. What is left to try: the
modulation DAC's own vss path to the trunk made as low as the reference's, or a reference of its own for the
peaking DAC; the tails' margin needs the tail nets' own resistance lowered (section above). Not done in this issue.

## 5. Where the eye goes at ss/85 C, 2 mA

The extracted lane's parasitics taken out group by group (benches/attribution.py's groups and design changes, run at
2 mA with the modulation code set to 0, a scratch driver of the attribution bench outside the project: the bench
itself runs 8 mA only) at code 5, on the build of issue 50's floorplan (extracted 70.2 %, schematic 91.5 %: 21.3
points lost). Each group taken out alone buys back: the signal nets' pockets and tails (sig-tail-C) +7.0 points,
the signal nets' resistance other than gate poly (strap-R) +6.0, the output stage's source node s (s-C) +3.3,
gate poly +2.8, signal to supply C +2.2, signal to other nets +1.7, bias-C +1.6, diff-C +1.4, rest +0.7; supply R
-0.6; other-R -3.9 (its resistance damps the peaking: taking it out overshoots). The design changes the bench
models: gate poly x0.25 +2.1, pockets x0.5 +3.2, s off the DAC's inner nodes +1.9, straps x0.5 +5.4, all four
+13.9 (84.1 %). On this issue's build (the mirrored stage 2, extracted 70.1 %), strap-R split by net: the stage
nets' +4.9, bp/bn +0.9, the inputs +0.3, the outputs 0.0. So what is left sits inside the stage cells: the input
pair's drain-to-tail strap coupling and pocket, and the finger and tap resistance of the pair's drains and the
load's sources; the route between the cells is a few fF and well under an ohm a net.

## 6. What is not met, and not done

- **Headroom at ss/85 C after extraction** (supply-headroom-extracted): section 4; its cause is traced; one
  attempt (low-resistance source legs in the bias and DAC cells) moved the least margin from +22 to +36 mV but took
  Imod under 8 mA and the ss85 2 mA eye under the row, and was not kept.
- **a2n's capacitance** 2.4 fF over the analysis's limit (stage-net-wiring); the eye rows are met.
- **Not done**: the output stage's source sheet still runs over the modulation DAC (the s-C group: +1.9 points if
  it were off the DAC's inner nodes); the bias references are not given a return of their own to the vss point of
  the devices they bias; the strap and tap widths inside the cells were not changed (section 5 puts the largest
  share of what is left there: a cell redraw, issue 16's compact cells being the place).
