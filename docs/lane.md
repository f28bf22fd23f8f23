# The lane at transistor level (issues 3 and 14)

Top level: `cells/lane/lane.sch`. Every block is a leaf cell in `cells/<cell>/` (schematic and symbol, kit
devices only). The benches drive the lane's pins with ideal sources and a stated package and load; nothing ideal
sits inside a cell.

## Two gain stages (issue 50), measured 2026-12-22

The chain now has two gain stages (spec/design.yaml `stages: 2`, cells/lane/lane.sch); the count and sizes were
chosen on the sizing model with the built lane's wiring in it (docs/stage-count.md, its table
docs/stage-count-table.md). `dial-peak build --stages 4` still builds the four-stage lane (cells/lane4/lane4.sch) at
the same cell sizes. What changed in the cells: loads (ai_load) 24 -> 70 um at L 0.15 (20 fingers), stage tails
224 -> 1540 um at L 0.25 (110 fingers) on a bias replica of 90 um (was 30), the pre-driver's tail 480 -> 1200 um and
its load resistors L 7.9 -> 10 um, the triode pfets 20 -> 30 um, the modulation DAC's switches half its sinks' width
(21.6 um, 2 fingers; sinks 44/0.5), the peaking DAC re-centred (base 24/4, units 1.1/4). The input pairs (112 um),
keep-alive sinks and output stage are as they were.

Sources: `dial-peak bench eye --lanes 1 --rate 5g --prbs 7 --corners tt,ss85,ff-40 --imod both --codes all`,
`bench modulation`, `bench peak-dac`, `bench startup`, `bench budget --corners tt,ss85,ff-40 --codes 7,4,9`,
`bench supply-step --codes 7,4,9`, `bench headroom`, `bench mc --runs 30`, all on the committed cells of issue 50,
2026-12-22. Eye height in % of 2 x the static Imod at the same corner; offset code 0 picked at every corner.

| figure | tt | ss85 | ff-40 | row |
|---|---|---|---|---|
| 8 mA (modulation code 15): trimmed peaking code | 7 | 4 | 9 | |
| eye height / Dj | 100.5 % / 0.029 UI | 97.8 % / 0.029 UI | 100.9 % / 0.027 UI | >= 70 % / <= 0.15 UI |
| power | 19.49 mW | 19.68 mW | 19.64 mW | <= 20 mW |
| 2 mA (modulation code 0): trimmed peaking code | 8 | 5 | 12 | |
| eye height / Dj | 94.5 % / 0.029 UI | 91.5 % / 0.031 UI | 96.6 % / 0.025 UI | >= 70 % / <= 0.15 UI |
| Imod code 0 / code 15 | 1.877 / 8.199 mA | 1.911 / 8.207 mA | 1.889 / 8.274 mA | <= 2.0 / >= 8.0 |
| DNL | within +/-0.08 LSB | within +/-0.08 LSB | within +/-0.08 LSB | +/-0.5 LSB, monotonic |
| Vctrl, codes 0..15 | 0.743..0.349 V | 0.739..0.360 V | 0.695..0.274 V | monotonic, span >= 0.3 V |
| output pair's share on the on side, VDD / VDD - 5 % | 99.76 / 99.73 % | 99.41 / 99.24 % | 99.79 / 99.78 % | >= 99 % |
| least current-source headroom beyond the 50 mV guard | +51 mV (stage 1 tail) | +10 mV (stage 2 tail, 0.134 V against VDSAT 0.074 V) | +26 mV (peaking DAC MC3) | >= 0 |

Every trimmed code lies inside codes 1-14, and the least Dj lies inside the sweep at every corner and both Imods
(the re-centred peaking DAC). The supply step (+/-5 %, 1 ns edge, 8 mA, codes 7 / 4 / 9) passes at every corner;
the worst is ss/85 C stepping down, during the step: 87.3 % and 0.053 UI. Start-up settles at every corner on both
ramps. The Monte Carlo (tt_mm, 27 C, the fixed seeds, each die offset-trimmed then peaking-trimmed): 30 of 30 dies
hold both rows; Dj max 0.052 UI (run 15, offset code +1, peaking code 4), eye minimum 92.4 % (run 25, offset code
-4, peaking code 9); DCD mean 0.0065 UI, sigma 0.0047 UI; offset codes picked -4..+2.

What the two stages cost: the stages are peaking buffers (small-signal gain -0.02 / +0.25 / -0.54 dB over both
stages at tt / ss85 / ff-40, spec/open.yaml chain-gain-below-unity): the pre-driver (gain 4.4-4.7) makes the swing,
and the output pair still steers over 99 % at VDD - 5 %. The chain inside the lane peaks 2-10 dB over the DAC's
codes (it makes up for the pre-driver's and the output's poles), so no code keeps it within the chain-bandwidth
row's 1 dB (spec/open.yaml chain-bw-lane), nor does the stages' own bench over the DAC's span (chain-bw-stages:
1.04-2.82 dB at 0.3 V); below it, at 0-0.2 V from a bench source, the stages alone widen 1.9-2.0 x within 1 dB. The wider tails
and pre-driver tail take area: the hand estimate is 0.0207 mm2 (area-hand-estimate). After extraction the built
lane, its cells at these sizes in today's floorplan, is the next issue's ("The resized chain drawn").

## The redesign at 200 mVppd (issue 14), measured 2026-12-17

At the requirement's input the lane of issue 13 was a chain of near-unity buffers in front of a gain of 4: each
active-inductor stage gave 1.1 (its gain is gm(pair) / gm(follower), and both carry about the same current), so
+/-100 mV reached the pre-driver as +/-0.11 V (ss/85 C, static, .op), which switched the pre-driver 80/20 and the
output pair only 97 %: 0.23 mA stayed on the off side, and Imod at code 15 read 7.49 mA from a DAC of 7.96 mA. At
VDD - 5 % (ss/85 C) the off side carried 0.42 mA. The same small swing made every die's offset count: run 25's
offsets (load followers 12.5 and 10 mV apart in stages 1 and 2, issue 3's record below) reached the pre-driver as a quarter of its swing.

What changed, and why (scratch sweeps of each size first, then the benches below on the drawn cells):

- **More gain per stage, same current.** Load followers lvt 28 -> 24 um (a larger overdrive: lower gm at the same
  current) and keep-alive sinks 10 -> 5 um (19 instead of 45 uA per side, so the off-side follower sits lower and
  the stage swings further). Stage gain 1.13-1.22 (.ac), chain to the pre-driver +/-0.15 V static at ss/85 C. A
  smaller follower gave more gain but less speed (scratch, ss/85 C: 20 um, with 6.8 um pre-driver loads, 0.157 UI
  during the supply step against 0.138 at 24 um; 14 um left 0.09 UI at its best code in the plain eye).
- **A larger pre-driver swing.** Pre-driver loads res_high_po_5p73 L 6.1 -> 7.9 um (418 -> 520 ohm at tt), and the
  output pair 96 -> 120 um, which needs less gate swing for 8 mA and lifts the DAC's node s by about 45 mV. The
  pair now steers 99.84-99.97 % of Imod at every corner, at VDD and at VDD - 5 % (out_switching gate,
  docs/gain-budget.md).
- **The modulation DAC covers 2 to 8 mA with room at both ends.** With a base of 5 units, code 15 / code 0 is 4.0
  exactly: no unit size meets both ends at every corner. The base is now 4.25 units (4 units and a quarter unit)
  and the unit 43.2/0.5 (was 40/0.5): Imod = (4.25 + code) x about 0.43 mA.
- **A crossing-point (offset) trim, picked by `trim` before the peaking code.** `offset_dac` holds one of the first
  stage's two follower gates a little below VDD: each triode pfet's source now has its own pin (sp, sn), and a
  sign-and-4-bit current DAC (units lvt 1/4 on vmb, as the peaking DAC's) sinks code x Iu through a 3.1 kohm
  poly resistor (decoupled by an nfet 16/4 MOS cap). No DC current flows into a follower's gate, so the shift is
  VDD - code x 4.3 mV (tt) whatever the peaking code, and it moves the stage's output without unbalancing its
  follower currents (the offset loop of issue 3 injected current into the outputs and did). Range +/-63 mV at the
  gate, about 5 sigma of the chain's offset referred there. `trim` (and every Monte Carlo die) first sweeps the 31
  codes with the input idle and keeps the one whose idle output current is nearest zero (bench offset), as a
  tester nulls the output with the input shorted; a balanced lane picks 0 at every corner. The decap matters: with
  a pfet cap to VDD (off, since its gate sits at VDD) the first stage's gate path gained 3 kohm and Dj at tt rose
  from 0.03 to 0.08 UI (scratch).

Cost: power 19.42 / 19.68 / 19.51 mW at tt / ss85 / ff-40 (code 15, now 8.22-8.37 mA; was 19.2-19.5 mW at
7.40-7.50 mA). Area (outlines from `dial-peak cells --check` before and after the redraws): the resized cells together lose 60 um2 (ai_load -8.6, keepalive -34.5 each of four; out_stage
+45.3, pre_driver +40.7, mod_dac +26.0); offset_dac adds 806.8 um2 (56.6 x 14.3 um), once a lane.

### The table at the trimmed codes (schematic lane, OSA load)

Sources: `dial-peak bench eye --lanes 1 --rate 5g --prbs 7 --corners tt,ss85,ff-40` (all 16 codes, both Imods;
offset code 0 picked at every corner), `bench modulation`, `bench modulation --pex`, `bench peak-dac`, `bench
startup`, `bench supply-step --codes 7,4,10`, `bench budget --codes 7,4,10`. tt is 27 C, ss85 85 C, ff-40 -40 C.
Eye height is in % of 2 x the static Imod at the same corner.

| figure | tt | ss85 | ff-40 | row |
|---|---|---|---|---|
| 8 mA (modulation code 15): trimmed peaking code | 7 | 4 | 10 | |
| eye height | 90.4 % (14.85 mA) | 85.5 % (14.31 mA) | 98.0 % (16.11 mA) | >= 70 % |
| Dj | 0.036 UI | 0.060 UI | 0.018 UI | <= 0.15 UI |
| power | 19.42 mW | 19.68 mW | 19.51 mW | <= 20 mW |
| drain max | 1.506 V | 1.505 V | 1.506 V | <= 1.8 V |
| 2 mA (modulation code 0): trimmed peaking code | 7 | 6 | 10 | |
| eye height | 72.6 % (2.71 mA) | 71.5 % (2.73 mA) | 87.0 % (3.25 mA) | >= 70 % |
| Dj | 0.037 UI | 0.110 UI | 0.015 UI | <= 0.15 UI |
| Imod code 0 / code 15 (peaking code 8) | 1.866 / 8.216 mA | 1.908 / 8.367 mA | 1.869 / 8.222 mA | <= 2.0 / >= 8.0 |
| smallest step, DNL | 0.411 mA, -0.03/+0.03 LSB | 0.415 mA, -0.04/+0.03 | 0.411 mA, -0.03/+0.03 | > 0, +/-0.5 LSB |
| extracted DAC path: code 0 / 15 | 1.895 / 8.256 mA | 1.927 / 8.427 mA | 1.905 / 8.213 mA | <= 2.0 / >= 8.0 |
| Vctrl, codes 0..15 | 0.774..0.417 V | 0.770..0.428 V | 0.728..0.341 V | monotonic, span >= 0.3 V |
| start-up, fast / slow ramp | settled 77 / 52 ns | 80 / 52 ns | 76 / 58 ns | within 1 % |
| output pair, share on the on side, VDD / VDD - 5 % | 99.97 / 99.96 % | 99.95 / 99.84 % | 99.93 / 99.92 % | >= 99 % |

Supply step (+/-5 %, 1 ns edge, 8 mA, at the codes above), during / after:

| corner, step | Dj | eye height |
|---|---|---|
| tt, up | 0.079 / 0.035 UI | 93.4 / 92.9 % |
| tt, down | 0.088 / 0.038 UI | 86.2 / 86.9 % |
| ss85, up | 0.106 / 0.055 UI | 87.2 / 88.0 % |
| ss85, down | 0.136 / 0.076 UI | 71.9 / 78.7 % |
| ff-40, up | 0.053 / 0.022 UI | 97.0 / 99.9 % |
| ff-40, down | 0.056 / 0.014 UI | 86.9 / 95.3 % |

The thinnest margins: the step down at ss/85 C during the step (eye 71.9 %, Dj 0.136 UI: the chain's delay moves by
about 20 ps as the tails' VDS falls, scratch), and 2 mA at ss/85 C (71.5 %). At 2 mA the output current
overshoots each edge by about half of Imod: the output pair's common source s carries the DAC's switch and sink
capacitance, and the larger gate swing moves it further at each crossing (scratch, ss/85 C, peaking code 6, on the
lane with the 6.1 um loads: 3.08 mA of eye; with an ideal current sink in place of the DAC 3.51 mA; with 1 pF more
on s 2.87 mA). Shorter loads trade one margin for the other (scratch, ss/85 C: L 7.0 um gave 76 % at 2 mA but
71.5 % during the step).

### Monte Carlo: every die offset-trimmed, then peaking-trimmed

`dial-peak bench mc --corners tt --runs 30` (tt_mm, 27 C, seeds 20261216 + run, modulation code 15). Each die is
first offset-trimmed (bench offset: the code of its 31 whose idle output is nearest zero), then trimmed over the
peaking codes 3-11 (the nominal pick 7 +/- 4):

- **30 of 30 dies hold the Dj row**: Dj max 0.073 UI (run 0, offset code +2, peaking code 11), mean 0.041 UI,
  mean + 3 sigma 0.070 UI. DCD mean 0.0073 UI, sigma 0.0049 UI, mean + 3 sigma 0.022 UI (issue 13's lane: DCD mean
  0.057, sigma 0.044 UI, run 25 at 0.229 UI).
- **30 of 30 hold the eye row**: minimum 81.5 % (run 25, 13.39 mA of 2 x 8.22 mA).
- **Offset codes picked**: -7:1, -5:1, -3:3, -2:3, -1:8, 0:5, +1:3, +2:5, +4:1 (the largest, run 25: its idle output
  4.66 mA at code 0, 0.21 mA at -7; the range holds +/-15). Peaking codes picked: 4:2, 5:4, 6:4, 7:6, 8:7, 9:4,
  10:1, 11:2.
- A first 30-run pass found the offset deck's sign bit written with '>' (output redirection in the control
  language): every positive code ran as its negative, so the dies needing a positive correction kept code 0 and
  run 13 failed at 0.157 UI (DCD 0.117). With 'gt' run 13 picks +4 and reaches 0.041 UI.

## At the requirement's input, 200 mVppd (issue 13), measured 2026-12-16

The lane as it stood before issue 14 (its sizes: load followers 28 um, keep-alive sinks 10 um, output pair 96 um,
pre-driver loads L 6.1 um, modulation DAC (5 + code) x 0.4 mA, no offset trim).

Until issue 13 every lane bench drove each input side +/-100 mV about the common mode: 400 mVppd differential,
twice the input row's 200 mVppd. The benches now drive +/-50 mV per side (`benches/lane.py input_level`, read
from the input row); `tests/test_stimulus.py` reads the generated decks back (PWL and DC sources) and measures
200 mVppd, 30 ps edges 20-80 %, 200 ps UI and the PRBS-7 recurrence, and refuses the old doubled amplitude. The
sections below this one that predate it (supply step, Monte Carlo, offset loop) were measured at 400 mVppd.

Every figure below is from `dial-peak bench ...` runs at 200 mVppd on this tree (tt 27 C, ss 85 C, ff -40 C);
Imod is the modulation bench's static figure at the same input, and eye height is in % of 2 x that Imod.

| figure | tt | ss85 | ff-40 | row |
|---|---|---|---|---|
| trimmed code at 8 mA (modulation code 15) | 11 | 8 | 12 | |
| Dj at 8 mA | 0.004 UI | 0.009 UI | 0.005 UI | <= 0.15 UI |
| eye height at 8 mA | 85 % (12.76 mA) | 81 % (12.11 mA) | 89 % (13.21 mA) | >= 70 % |
| power at code 15 | 19.2 mW | 19.5 mW | 19.3 mW | <= 20 mW at 8 mA |
| drain max / min at 8 mA | 1.49 / 1.10 V | 1.49 / 1.09 V | 1.49 / 1.10 V | <= 1.8 V |
| trimmed code at 2 mA (modulation code 0) | 12 | 9 | 14 | |
| Dj at 2 mA | 0.005 UI | 0.014 UI | 0.003 UI | <= 0.15 UI |
| eye height at 2 mA | 91 % | 87 % | 97 % | >= 70 % |
| Imod code 0 | 2.016 mA | 2.056 mA | 2.024 mA | <= 2.0 mA: fails |
| Imod code 15 | 7.500 mA | 7.490 mA | 7.399 mA | >= 8.0 mA: fails |
| Imod smallest step, DNL | 0.312 mA, -0.15/+0.08 LSB | 0.297 mA, -0.18/+0.11 | 0.283 mA, -0.21/+0.11 | > 0, +/-0.5 LSB |
| Vctrl, codes 0..15 | 0.774..0.417 V | 0.770..0.428 V | 0.728..0.341 V | monotonic, span >= 0.3 V |
| start-up, fast / slow ramp | settled 76 / 52 ns | 80 / 52 ns | 74 / 58 ns | within 1 % |

- **Supply step** (+/-5 %, 1 ns edge, at the 8 mA codes): up, during / after: tt Dj 0.047 / 0.007 UI, eye 84 / 88 %;
  ss85 0.061 / 0.010 UI, 78 / 85 %; ff-40 0.044 / 0.003 UI, 89 / 91 %. Down, during / after: tt 0.067 / 0.005 UI,
  70.4 / 81 %; **ss85 0.101 / 0.017 UI, 59 / 69 % (both eye heights fail)**; ff-40 0.049 / 0.010 UI, 77 / 88 %. At
  ss85 the eye fails even after the step has settled, at 1.425 V (at 400 mVppd issue 3 measured the static output
  current 4.1 % lower there, the modulation DAC's VDS falling from 0.45 to 0.39 V; not rerun at 200 mVppd).
- **Monte Carlo** (tt_mm, 30 dies, seeds 20261216 + i, 8 mA, each die trimmed over codes 7-15, the nominal pick 11
  +/- 4): 29 of 30 dies hold the Dj row. Dj max 0.229 UI (run 25, seed 20261241, at its best code 13; DCD 0.215
  UI: offset, as on the earlier tree), next worst run 1 0.146 UI and run 13 0.141 UI; Dj mean 0.067 UI; DCD mean
  0.057 UI, sigma 0.044 UI; eye height min 72 % (run 25), mean 88 %. Codes picked: 7:4, 8:3, 9:5, 10:4, 11:5, 12:3,
  13:3, 14:1, 15:2.
- **Extracted modulation path** (`bench modulation --pex`): code 0 1.988 / 2.039 / 1.987 mA, code 15 7.403 / 7.430 /
  7.255 mA.
- **Planted faults** (tests/test_faults.py). Triode pfets at one fifth of their width, tt, 8 mA: over-peaked at
  every code, Dj from 0.991 UI (code 8) down to 0.329 UI at the least-peaking code 15 (eye 11.0 mA); no code meets
  the Dj row. Tails halved: the output stage's tail (the modulation DAC's sinks) gives code 15 3.71 / 3.79 /
  3.70 mA and code 0 0.95 / 0.97 / 0.94 mA; the gain stages' tails (cells/tail_src, the requirement's tail source) give
  code 15 4.78 / 4.84 / 4.27 mA (scratch run; CI holds the fault below 0.7 x the nominal lane's), because the
  chain then no longer switches the output pair fully at +/-100 mV. Both fail the modulation row and both are
  planted in CI.

What is not met is on `spec/open.yaml` (`dial-peak open`): modulation code 0 and code 15 (schematic and
extracted), the supply step down at ss85, the Monte Carlo's run 25; power at 8 mA, the extracted eye, lane area,
crosstalk and views are not measured yet.

## Signal path

| cell | devices (W/L in um, fingers) | what it does |
|---|---|---|
Sizes since issue 14 (the section above says what changed and why):

| cell | devices (W/L in um, fingers) | what it does |
|---|---|---|
| `gain_stage` x 4 | `in_pair` lvt 112/0.15 nf 16 (x2, body on tail, plus two dummies lvt 14/0.15 on tail); `ai_load` lvt 24/0.15 nf 8 (x2, body on source); `triode_res` pfet 20/0.15 nf 4 (x2, gate = Vctrl, sources on pins sp / sn: VDD in stages 2-4, the offset trim's nodes in stage 1); `keepalive` lvt 5/0.5 nf 1 (x2, gate vtb); `tail_src` lvt 224/0.25 nf 16 | active-inductor CML stage, about 0.71 mA |
| `pre_driver` | lvt 84/0.15 nf 12 (x2, body on tail); res_high_po_5p73 L 7.9 um (x2, about 520 ohm at tt); tail lvt 480/0.25 nf 24 | lifts the output pair's gate towards VDD and swings it +/-0.41 to +/-0.57 V (static, +/-100 mV in; docs/gain-budget.md), so the pair switches fully and the DAC's node s keeps about 0.5 V |
| `out_stage` | lvt 120/0.15 nf 16 (x2, body on the common source) | open-drain pair; inp high pulls current through outn |
| `mod_dac` | unit: lvt 43.2/0.5 nf 4 under an lvt 43.2/0.15 nf 4 switch; base 4 units + a quarter unit (10.8/0.5 under 10.8/0.15), switch gates on VDD; 1, 2, 4, 8 units on m0..m3 | Imod = (4.25 + code) x about 0.43 mA: 1.87-1.91 to 8.22-8.37 mA |
| `offset_dac` | res_high_po_0p35 L 1.5 (x2, vdd to sp / sn, about 3.1 kohm); nfet 16/4 nf 4 decaps on sp / sn; 15 units lvt 1/4 on vmb behind nfet 1/0.15 switches (o0..o3); steering nfets on os / its complement (inverter) | crossing-point trim: sp or sn sits code x about 4.3 mV below VDD (codes -15..+15) |

The milestone's pfet bleeders are gone: they raised the small-signal gain, but once a pair switches fully the
off side's bleeder current has nowhere to go and that node runs up towards VDD (measured: the eye closed). The
keep-alive sinks (lvt 5/0.5 on vtb, about 19 uA per side, op) keep the off-side follower conducting instead. Stage
gain is gm(pair)/gm(load), 1.13-1.22 by .ac (docs/gain-budget.md); the pre-driver provides the swing.

## Bias and DACs

- `bias_mirror`: a supply-independent reference set by one external resistor, Rext = 5.49 kohm (1 %) from VDD to
  pin `rref`. The sense pfet MS1 (lvt 20/0.35 nf 2) has its gate on rref, so Iref = Vsg(MS1)/Rext; MN returns
  Iref (copied from the master diode MD, lvt 10/0.5 nf 2; a modulation DAC unit is 43.2/0.5) into MS1, and the follower MF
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
  pre-driver's loads leave enough swing to switch the output pair fully after that sag (issue 14: 520 ohm at tt,
  res_high_po_5p73 L 7.9 um; the output pair steers 99.84 % of Imod at ss/85 C and VDD - 5 %, docs/gain-budget.md). MCAP (lvt 192/4,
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
| offset | `benches/offset/offset.cir` (idle input, every offset code; MC dies add `setseed` + `mc_source`) | `benches/offset.py` |
| budget | `benches/budget/budget.cir` (.op, .ac and .tran of the signal path at VDD and VDD - 5 %) | `benches/budget.py`, `docs/gain-budget.md` |
| mc | `benches/offset/offset.cir`, then `benches/eye/eye.cir` (section tt_mm, `setseed` + `mc_source`) | `benches/mc.py` |
| package and loads | `benches/common/package.inc` | bond wire 1 nH + 0.15 ohm, 0.35 pF pad/ESD, 0.1 pF far end |

## Supply step and the tail (issue 3), measured 2026-12-16 at 400 mVppd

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
- **Result** (`dial-peak bench supply-step`, codes 9 / 6 / 11 picked by the trim at 8 mA): every row passes at every
  corner, during and after the step. Worst: ss/85 C, step down, during: Dj 0.112 UI (margin 0.038), eye height
  71 % (margin 1 point). At 1.425 V the static differential output current is 4.1 % lower (op, ss/85 C: the
  modulation DAC's VDS falls from 0.45 to 0.39 V), and the step's delay excursion closes the folded eye further.
  The closing note of issue 3 has the table.

## Monte Carlo (issue 3), measured 2026-12-16 at 400 mVppd

`dial-peak bench mc --corners tt` (tt_mm, 27 C, 30 runs, seeds 20261216 + i, Imod code 15; each run trimmed over
codes 5-13, the nominal pick 9 +/- 4): 29 of 30 runs hold the Dj row. Dj max 0.168 UI, mean 0.057 (0.105 on the
previous tree); DCD mean 0.043 UI, sigma 0.031 UI; eye height min 83 %, mean 95 %. The one failure is run 25 (seed
20261241, the die that also failed on the previous tree, then at 0.243 UI): Dj 0.168 UI at its best code 11, of
which DCD is 0.145 UI. It is offset, not peaking: on the previous tree that die's static differential offset was
12 mV after stage 1, 32 mV after stage 4 and 99 mV after the pre-driver (load followers lvt 28/0.15, whose VGS
mismatch appears directly at each stage output, and the pre-driver's resistor loads). Next: larger load
followers (W L up, re-trim) or an offset trim.

## Offset-cancellation loop: built, measured, not adopted (issue 3), 2026-12-16, at 400 mVppd

The run-25 die's failure is offset, so a classic offset-cancellation loop was designed, drawn and benched on this
tree (commits ff3563f..2e860c4; the cell, its bench and tests are in git history). It is not in the lane: measured,
it made the worst die worse and costs power and area the table does not have. Figures below are from runs made
this session unless marked; MC dies are tt_mm at 27 C, seeds 20261216 + i, modulation code 15 (8 mA) throughout.

- **The die.** Op of run 25 (seed 20261241), inputs idle, peaking code 11: offset 12.1 mV after stage 1, 28.6 mV
  after stage 4, 100.6 mV at the pre-driver output. Threshold differences (op, `vth`): load followers 12.5 mV
  (stage 1) and 10.0 mV (stage 2), against a sigma of 3.8 mV for a pair of lvt 28/0.15 (the kit's 5.456 mV um
  over sqrt(WL), times sqrt 2); pre-driver pair 7.7 mV, carried to its output by a gain of about 4.8. Its eye at
  code 11: Dj 0.168 UI, DCD 0.145 UI. Over the 30 dies (op, peaking code 8) the offset at the pre-driver output is
  100.6 mV at most, 31.8 mV on average.
- **The loop.** Sense the pre-driver outputs through a poly-R / MOS-C filter (xhigh_po L 5 um, lvt 4/4), integrate
  their difference in an OTA (nfet 4/4 pair, lvt pfet 8/4 mirror, about 2 uA) onto a 1 pF lvt pfet MOS cap to vdd,
  and steer up to 0.12 mA (lvt 40/0.25 tail on vtb) between the first stage's outputs with an lvt 4/0.5 pair;
  pfet sources (lvt 8/0.5, mirrored from an lvt 10/0.25 sink) returned that current's common mode. Drawn as one
  row through met3 tracks: Magic DRC 0, KLayout DRC 0, LVS match, extracted, 3949 um2.
- **What it did.**
  - Static offset at the pre-driver output, 30 dies, op, peaking code 8, loop opened / closed (max, mean):
    tt_mm 27 C 100.6 / 13.8 mV, 31.8 / 1.9; ss_mm 85 C 104.2 / 7.4, 31.5 / 1.7; ff_mm -40 C 86.8 / 22.8,
    28.9 / 2.2. With the loop crossed (planted fault), tt_mm 27 C: 183.8 mV max.
  - The link's low-frequency corner: 2.2 MHz (ac, tt 27 C, inputs idle, peaking code 9).
  - Eye bench, tt 27 C / ss 85 C / ff -40 C, every row passing: 8 mA at codes 9 / 5 / 10, Dj 0.020 / 0.031 /
    0.017 UI, eye 95 / 93 / 100 %, power 19.6 / 19.9 / 19.7 mW; 2 mA at codes 9 / 6 / 11, Dj 0.012 / 0.032 /
    0.012 UI, eye 94 / 88 / 96 %.
  - Supply step, same corners and 8 mA codes: every row passes; worst ss 85 C, step down, during: 0.122 UI, 75 %.
- **Why not adopted.**
  - Monte Carlo (30 runs, each trimmed over codes 5-13): still 29 of 30. DCD mean 0.024 UI, sigma 0.019 (the
    previous stop's run without the loop, not rerun: 0.043 / 0.031); Dj mean 0.055 UI (then 0.057). Run 25 worse:
    0.208 UI at its pick, code 10 (DCD 0.095), against 0.168 at code 11 without the loop. Its loop sits at the rail
    (it needs more than 0.12 mA), and the correction itself unbalances stage 1: a differential current through the
    two follower loads makes their currents, gm and active-inductor values differ. Dj minus DCD rose from 0.023
    (code 11, no loop) to 0.113 UI (code 10). Scratch, run 25 at code 10: doubling the correction current cut DCD
    to 0.057 UI but left Dj at 0.172 UI; an OTA tail of a tenth the W/L gave 0.200 UI, so it is not the loop
    moving during the run. Next worst run: 13, 0.132 UI at code 10.
  - Power at 8 mA rose 0.3 mW against the previous stop's 19.3 / 19.6 / 19.4 mW (not rerun): 0.1 mW of margin
    left at ss 85 C.
  - Area: the sum of the leaf cells' outlines (FIXED_BBOX) per lane of a 4-lane build, bias shared, goes from
    16542 to 20536 um2, over the 0.02 mm2 row before any routing.
- **Next.** Correct on the follower gates, not the outputs: a current into the gate node of a stage-1 follower
  (through its triode pfet) moves the output without changing the follower's current, so the loads stay balanced.
  The correction range must cover the worst die within the power row. Test with a start from the loop's
  data-settled state, not only the idle operating point. First scratch try (same OTA, an lvt 13/0.25 correction
  tail on vtb, about 40 uA by W/L from the 30/0.25 replica, drains on stage 1's follower gates, no common-mode
  return): run 25's static offset at the pre-driver output (op, code 11) fell to 3.7 mV with the loop off its
  rail, but in transients the nominal lane at ss 85 C showed DCD 0.31-0.38 UI at codes 4-6 (not yet understood;
  the gate node's impedance raises the loop gain, so check the loop's stability and bandwidth first).
