# The lane at transistor level (issue 3)

Top level: `cells/lane/lane.sch`. Every block is a leaf cell in `cells/<cell>/` (schematic and symbol, kit
devices only). The benches drive the lane's pins with ideal sources and a stated package and load; nothing ideal
sits inside a cell.

## Signal path

| cell | devices (W/L in um, fingers) | what it does |
|---|---|---|
| `gain_stage` x 4 | `in_pair` lvt 112/0.15 nf 16 (x2, body on tail, plus two dummies lvt 14/0.15 on tail); `ai_load` lvt 28/0.15 nf 8 (x2, body on source); `triode_res` pfet 20/0.15 nf 4 (x2, gate = Vctrl); `keepalive` lvt 10/0.5 nf 1 (x2, gate vtb); `tail_src` lvt 224/0.25 nf 16 | active-inductor CML stage, about 0.73 mA |
| `pre_driver` | lvt 84/0.15 nf 12 (x2, body on tail); res_high_po_5p73 L 6.1 um (x2, about 520 ohm); tail lvt 480/0.25 nf 24 | lifts the output pair's gate to about 1.2-1.5 V, so the modulation DAC keeps 0.45-0.5 V of VDS |
| `out_stage` | lvt 96/0.15 nf 16 (x2, body on the common source) | open-drain pair; inp high pulls current through outn |
| `mod_dac` | unit: lvt 40/0.5 nf 4 under an lvt 40/0.15 nf 4 switch; 5 base units (switch gate on VDD) + 1, 2, 4, 8 units on m0..m3 | Imod = (5 + code) x 0.4 mA |
| `offset_loop` | RP/RN res_xhigh_po_0p35 L 5 um with MCP/MCN lvt 4/4 (input filter); OTA: nfet 4/4 pair MA1/MA2, lvt pfet 8/4 mirror MP1/MP2, tail lvt 2/4 on vtb (about 2 uA), MCO lvt pfet 30/4 nf 3 to vdd (about 1 pF); correction pair MQ1/MQ2 lvt 4/0.5, tail MQT lvt 40/0.25 nf 4 on vtb (about 0.12 mA); common-mode return MB lvt 10/0.25 -> MPB lvt pfet 4/0.5 -> MPS1/MPS2 lvt pfet 8/0.5 | senses the pre-driver outputs, steers a correction current between the first stage's outputs: nulls the chain's offset |

The milestone's pfet bleeders are gone: they raised the small-signal gain, but once a pair switches fully the
off side's bleeder current has nowhere to go and that node runs up towards VDD (measured: the eye closed). The
keep-alive sinks (lvt 10/0.5 on vtb: 42-45 uA per side at the three corners, op, about 6 % of the tail) keep the off-side follower conducting instead. Stage gain is
now gm(pair)/gm(load), about 1.1-1.3; the limiting chain and the pre-driver provide the swing.

## Bias and DACs

- `bias_mirror`: a supply-independent reference set by one external resistor, Rext = 5.49 kohm (1 %) from VDD to
  pin `rref`. The sense pfet MS1 (lvt 20/0.35 nf 2) has its gate on rref, so Iref = Vsg(MS1)/Rext; MN returns
  Iref (copied from the master diode MD, lvt 10/0.5 nf 2, a quarter of a DAC unit) into MS1, and the follower MF
  (lvt pfet 40/0.35 nf 4, body on source) closes the loop. Iref is 94-98 uA at the three
  sign-off corners (op of the cell with Rext 5.49 kohm) and moves 0.6-0.9 % for a -5 % VDD step (op, tt and ss85); the earlier Iref = (VDD - Vgs)/Rext moved 8 %,
  and with it Vctrl and every tail (measured: 28 ps of lane delay per -5 % VDD at tt, now 4 ps). Start-up: MK
  (lvt 1/1) with the weak load MKL (pfet 0.42/8) senses vmb; with no current k rises and MST (nfet 1/0.5) pulls
  node a down, which turns MF on. vmb drives both DACs. sf and fs move Iref by +24 % / -29 % (pfet Vsg against
  nfet mirror); they are not sign-off corners.
- Tail bias: MC/PD/PM (lvt) copy Iref; PC, with its gate on node a (which follows VDD), cascodes PM so PM's VDS
  stays at about Vsg(MS1) whatever VDD does. The replica MFR (lvt 28/0.15 nf 4, an off-side load follower at
  keep-alive current from MFS) / MX (lvt 8/0.15, an on-side input device at tail density) / MR (lvt 30/0.25 nf 2,
  a tail slice with the tail's L and 15 um fingers) sets vtb so the slice carries Iref at the tail's own VDS, which
  follows VDD. Stage tails hold 0.70-0.73 mA over the three corners (op, input held at +/-100 mV); a -5 % VDD
  step moves them -2.1 % to -2.9 % (stages 2-4; stage 1, whose input common mode is the bench's, +1.6 % to +3.5 %),
  the pre-driver tail (1.47-1.48 mA) -2.6 % (ff/-40 C) to -10 % (ss/85 C, where its VDS falls below VDSAT): the
  pre-driver's 520 ohm loads leave enough swing to switch the output pair fully after that sag. MCAP (lvt 192/4,
  about 5 pF) holds vtb when VDD steps: every tail's drain follows VDD and couples into vtb through Cgd.
- `peak_dac`: Vctrl = VDD - R (Ibase + code x Iu), R = res_xhigh_po_0p35 L 2 um (about 13 kohm), base lvt 23/4,
  units lvt 1/4 x 1, 2, 4, 8 behind nfet 1/0.15 switches, pfet 8/4 decap on Vctrl. Vctrl is referred to VDD, as
  the triode pfet's resistance is set by VDD - Vctrl. Code 0 gives the most peaking; each code lowers Vctrl by
  21-27 mV (0.78-0.42 V at tt).

## Output styles and the safe operating area

- OSA (1 lane): both drains through the bond model to 50 ohm per side returned to VDD (1.5 V). The drains swing
  between about 1.06 V and 1.50 V (bench eye, measured): inside the 1.8 V rating of the 01v8 devices.
- VCSEL (open drain, lanes > 1): outn drives the VCSEL cathode through the bond model; the anode sits on its own
  3.3 V supply, the laser has 50 ohm series resistance, Vf about 1.8 V at 2 mA, and a 2 mA bench bias sink holds
  it above threshold; outp returns to VDD. The cathode then sits between about 0.9 V and 1.4 V; the eye bench
  checks the drain maximum against 1.8 V on every run.

## Benches

| bench | deck | measurement |
|---|---|---|
| eye, trim | `benches/eye/eye.cir` | `benches/eye.py`, `trim.py`, `analysis/eye.py` |
| modulation | `benches/modulation/modulation.cir` | `benches/modulation.py` |
| peak-dac | `benches/peak_dac/peak_dac.cir` | `benches/peak_dac.py` |
| startup | `benches/startup/startup.cir` | `benches/startup.py` |
| supply-step | `benches/eye/eye.cir` (stepped VDD) | `benches/supply_step.py` |
| mc | `benches/eye/eye.cir` (section tt_mm, `setseed` + `mc_source`) | `benches/mc.py` |
| offset | `benches/offset/offset.cir` (the mc bench's dies, op, loop closed / opened) | `benches/offset.py` |
| package and loads | `benches/common/package.inc` | bond wire 1 nH + 0.15 ohm, 0.35 pF pad/ESD, 0.1 pF far end |

## Supply step and the tail (issue 3), measured 2026-12-16

- **What was wrong.** With the 448/0.5 stage tails (960/0.5 in the pre-driver) the supply step failed in the
  window holding the 1 ns edge: Dj 0.173 (up) / 0.215 UI (down) at ss/85 C, 0.167 UI (down) at tt. Scratch runs at
  ss/85 C with every tail replaced by an ideal current source cut the delay excursion from 35 to 6 ps: the tails
  were the cause. Two mechanisms: (1) every tail's drain follows VDD and couples into the shared vtb through Cgd
  (vtb dipped 8 mV and the replica loop, 12 pF of tail gates on about 1 kohm, took some 20 ns to restore it); (2)
  the big tail node and vtb line also cost the eye at rest (Dj 0.102 UI at ss/85 C).
- **What changed.** Tails 224/0.25 (16 fingers of 14 um; VDSAT still about 0.10 V), the replica slice MR 30/0.25,
  the pre-driver tail 480/0.25, MCAP on vtb 192/4 (about 5 pF), and the pre-driver loads 520 ohm (the L 0.25
  pre-driver tail runs below VDSAT at ss/85 C and VDD - 5 %, and sags 10 %; the larger swing keeps the output pair
  switched). An earlier session tried L 0.25 tails without this result (its code is not recorded); re-trimmed
  over all 16 codes, the chain is equalised far better (Dj 0.017-0.024 UI at ss/85 C against 0.098).
- **The trim's pick.** The trim now picks the passing code with the least Dj (near-ties within 0.005 UI go to the
  larger eye). The earlier rule, the larger of the two rows' smaller relative margins, picked code 4 at ss/85 C
  (Dj 0.094 UI, eye 92 %) over code 6 (0.017 UI, 89 %), and code 4 failed the supply step (0.180 UI during the
  step down, scratch run).
- **Result before the offset loop** (codes 9 / 6 / 11): every row passed; worst ss/85 C, step down, during:
  Dj 0.112 UI, eye height 71 % (margin 1 point). At 1.425 V the static differential output current is 4.1 % lower
  (op, ss/85 C: the modulation DAC's current falls 2.4 % as its VDS falls from 0.45 to 0.39 V, and the pre-driver,
  its tail at 92 mV of VDS, leaves 1.7 % on the off side), and the step's delay excursion closes the folded eye further.
- **Result with the offset loop** (`dial-peak bench supply-step`, codes 9 / 5 / 10 picked by the trim at 8 mA):
  every row passes at every corner, during and after the step. Worst: ss/85 C, step down, during: Dj 0.122 UI
  (margin 0.028), eye height 75 % (margin 5 points). The closing note of issue 3 has the table.

## Offset-cancellation loop (issue 3), measured 2026-12-16

- **Why.** On the tree before the loop, 29 of 30 Monte Carlo runs held the Dj row; run 25 (seed 20261241) had Dj
  0.168 UI at its best code, DCD 0.145 UI of it. An op of that die with the inputs idle: static offset 12 mV after
  stage 1, 29 mV after stage 4, 101 mV at the pre-driver output. Its devices' threshold differences (op, `vth`):
  load followers 12.5 mV (stage 1) and 10.0 mV (stage 2) against sigma 3.8 mV for the pair of lvt 28/0.15
  followers (the kit's 5.456 mV um over sqrt(WL), times sqrt 2); pre-driver pair 7.7 mV, which its gain of about
  4.8 carries to the output. A follower's VGS mismatch lands directly on its stage's output and the stage gain is
  only 1.1-1.3, so every stage adds its own; larger followers were tried on the earlier tree and slowed the chain.
- **What.** `offset_loop` senses the pre-driver outputs through RP/CP, RN/CN (L 5 um of xhigh_po, about 30 kohm at
  2 kohm/sq, and 16 um2 of gate: the outputs see a poly resistor, not the OTA's gates), integrates their difference in a small OTA (about 2 uA) onto
  MCO, and steers up to the MQT current (about 0.12 mA) between the first stage's outputs with MQ1/MQ2. MPS1/MPS2
  return that current's common mode, so the first stage's followers carry their own current and its output common
  mode stays (ss/85 C op, inputs idle: 0.7836 V against 0.7807 V without the loop; a scratch form without the
  return lost 11.5 mV there and its supply-step eye at ss/85 C fell to 66 % at its trimmed code, 7). MCO and the mirror's gates hold o and d1 to vdd, so a supply
  step moves both alike. Closed, the link's low-frequency corner is 2.2 MHz (ac, tt, idle: 15.1 dB mid-band, -20
  dB at 1 kHz); PRBS-7's lowest spectral line is 39 MHz. A longer pattern would see baseline wander from it.
- **Benches with the loop.** Eye runs start with both inputs at the common mode, the state DC-balanced data leaves
  the loop in; a static input is what the loop removes, so the modulation bench opens it (Imod is the DAC's current,
  unchanged: 7.74 / 7.87 / 7.68 mA at code 15). The eye deck solves its operating point by plain Newton (itl1 500,
  no gmin stepping): after gmin stepping the transient failed at its first timepoint (tt, code 0).
- **Offsets** (`dial-peak bench offset`, the mc bench's 30 dies, op, inputs idle; |bp - bn|):

  | corner | loop opened: max / mean | closed: max / mean |
  |---|---|---|
  | tt | 100.6 / 31.8 mV | 13.8 / 1.9 mV |
  | ss85 | 104.2 / 31.5 mV | 7.4 / 1.7 mV |
  | ff-40 | 86.8 / 28.9 mV | 22.8 / 2.2 mV |

  The largest closed-loop residues are dies whose offset needs more than the MQT current (run 25 at tt). With
  the loop's outputs crossed (planted positive feedback) the tt dies reach 183.8 mV max, 118.1 mean.
- **Cost.** Supply current +0.16 mA (ss/85 C op, inputs idle: 13.016 against 12.857 mA); power at 8 mA 19.6 /
  19.9 / 19.7 mW (was 19.3 / 19.6 / 19.4; margin 0.1 mW at ss/85 C); the
  trimmed codes at 8 mA move from 9 / 6 / 11 to 9 / 5 / 10; layout 3949 um2 (docs/layout.md).

## Monte Carlo (issue 3, still open), measured 2026-12-16

`dial-peak bench mc --corners tt` (tt_mm, 27 C, 30 runs, seeds 20261216 + i, Imod code 15; each run trimmed over
codes 5-13, the nominal pick 9 +/- 4): 29 of 30 runs hold the Dj row. Dj max 0.168 UI, mean 0.057 (0.105 on the
previous tree); DCD mean 0.043 UI, sigma 0.031 UI; eye height min 83 %, mean 95 %. The one failure is run 25 (seed
20261241, the die that also failed on the previous tree, then at 0.243 UI): Dj 0.168 UI at its best code 11, of
which DCD is 0.145 UI. It is offset, not peaking: on the previous tree that die's static differential offset was
12 mV after stage 1, 32 mV after stage 4 and 99 mV after the pre-driver (load followers lvt 28/0.15, whose VGS
mismatch appears directly at each stage output, and the pre-driver's resistor loads). Next: larger load
followers (W L up, re-trim) or an offset trim.
