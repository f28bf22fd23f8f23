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
| package and loads | `benches/common/package.inc` | bond wire 1 nH + 0.15 ohm, 0.35 pF pad/ESD, 0.1 pF far end |

## Open items (issue 3), measured 2026-12-16

- **Supply step.** Static delay shift of the lane per -5 % VDD: 28 ps before the supply-independent bias, 4 ps
  (tt) and 7 ps (ss/85 C) after. Every row passes in the window after the step at all three corners. In the
  window holding the 1 ns step edge, ss/85 C still fails: Dj 0.173 UI (up) and 0.204 UI (down) against 0.098 UI
  at rest. Decomposition at ss/85 C, step down, code 3, with ideal sources swapped in by scratch netlists:
  - vtb forced to a constant: 0.183 UI; but the lane at rest then has Dj 0.131 UI (0.098 with the real bias), so
    vtb's own finite impedance helps the eye, and a low-impedance vtb driver is the wrong cure;
  - vtb forced to step with VDD to its new value (ideal tracking): 0.167 UI; adding Vctrl forced to VDD - 0.800 V
    (ideal tracking of the peaking DAC): 0.153 UI. Even a perfect bias leaves 6.5 ps of delay per -5 % VDD;
  - where it comes from (ideal tracking bias): stage 1 adds 0 ps (its input common mode is the bench's), stages
    2, 3 and 4 add about 3 ps each, the pre-driver 1.7 ps. Each stage's tail sits at VDS 0.25 V (vdsat 0.10 V)
    at ss/85 C and 1.5 V, 0.18 V after the step: the load's VGS plus the pair's VGS leave the tail little room;
  - so the cure is headroom in the stage (lower VGS of load or pair), not the bias. Not done this session.
  A 13 pF vtb decap, a 4 um replica input device and L 0.25 tails were tried earlier (best: peak 34 -> 17 ps).
- **Monte Carlo.** The `mc` bench now trims every run as the product trims a lane (peaking code over the nominal
  pick +/- 4). Before the in_pair/DAC dummies were added to the schematics (commit 5c1577a's tree, tt_mm, 30
  runs): every run held the Dj row, max 0.134 UI, mean 0.081; DCD mean 0.027, sigma 0.021 UI. On the current
  tree (the dummies shift ngspice's mismatch draw, so the same seeds are other dies): 28 of 30 hold, max 0.243
  UI, mean 0.105; DCD mean 0.042, sigma 0.031 UI; eye height min 84 %. Both failures are offset, not peaking:
  DCD 0.091 and 0.152 UI at their best codes. In the worst run (seed 20261241) the static differential offset is
  12 mV after stage 1, 32 mV after stage 4, 99 mV after the pre-driver: the load followers (lvt 28/0.15, their
  VGS mismatch appears directly at the stage output) and the pre-driver's resistor loads dominate. Next: larger
  load followers (W L up, re-trim) or an offset trim.