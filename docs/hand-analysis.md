# Hand analysis: the first milestone

Written by `dial-peak hand` from ngspice .op values of the gain stage (cells/gain_stage) inside its chain (benches/stage_op: a driver stage in front, the next stage as load). Every figure below was measured by that run; rerun it to regenerate this file.

## The load, Eq. 3, and what Eq. 3 leaves out

Eq. 3 of the reference (000_b9bc29466ea786ef.txt) gives ZL = 1/gm + j w Cgs R / gm: Requ = 1/gm and Lequ = Cgs R / gm. Solving the same Fig. 1(b) circuit without dropping the current through Cgs gives ZL = (1 + s R Cgs) / (gm + s Cgs), whose net inductance is Cgs (R - 1/gm) / gm: the load is inductive only where R > 1/gm, and Eq. 3 overstates L by the factor R / (R - 1/gm). With our pfet at Vctrl = 0, R is close to 1/gm, so Eq. 3 predicts peaking that the circuit does not have; the column 'L net' is what the RLC below uses.

| corner | Vctrl (V) | gm load (mS) | Requ = 1/gm (ohm) | Cgs+Cgso (fF) | R pfet (ohm) | Lequ Eq. 3 (nH) | L net (nH) | C load (fF) | zeta | m = L/(R^2 C) | stage gain |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 4.56 | 220 | 22.8 | 191 | 0.96 | 0.00 | 132.5 | 1263.31 | 0.00 | 1.69 |
| tt | 0.1 | 4.56 | 220 | 22.8 | 220 | 1.10 | 0.00 | 132.5 | 20.01 | 0.00 | 1.69 |
| tt | 0.2 | 4.56 | 220 | 22.8 | 263 | 1.32 | 0.22 | 132.5 | 2.69 | 0.03 | 1.69 |
| tt | 0.3 | 4.56 | 220 | 22.8 | 331 | 1.66 | 0.56 | 132.5 | 1.69 | 0.09 | 1.69 |
| tt | 0.4 | 4.56 | 220 | 22.8 | 445 | 2.23 | 1.13 | 132.5 | 1.19 | 0.18 | 1.69 |
| tt | 0.5 | 4.56 | 220 | 22.8 | 672 | 3.37 | 2.27 | 132.5 | 0.84 | 0.36 | 1.69 |
| ss85 | 0 | 4.09 | 245 | 22.2 | 212 | 1.15 | 0.00 | 129.3 | 1390.55 | 0.00 | 1.73 |
| ss85 | 0.1 | 4.09 | 245 | 22.2 | 241 | 1.31 | 0.00 | 129.3 | 1390.55 | 0.00 | 1.73 |
| ss85 | 0.2 | 4.09 | 245 | 22.2 | 282 | 1.53 | 0.21 | 129.3 | 3.06 | 0.03 | 1.73 |
| ss85 | 0.3 | 4.09 | 245 | 22.2 | 343 | 1.86 | 0.53 | 129.3 | 1.90 | 0.07 | 1.73 |
| ss85 | 0.4 | 4.09 | 245 | 22.2 | 437 | 2.37 | 1.05 | 129.3 | 1.36 | 0.14 | 1.73 |
| ss85 | 0.5 | 4.09 | 245 | 22.2 | 599 | 3.26 | 1.93 | 129.3 | 1.00 | 0.25 | 1.73 |
| ff-40 | 0 | 4.29 | 233 | 23.6 | 170 | 0.94 | 0.00 | 141.1 | 1383.28 | 0.00 | 1.70 |
| ff-40 | 0.1 | 4.29 | 233 | 23.6 | 202 | 1.11 | 0.00 | 141.1 | 1383.28 | 0.00 | 1.70 |
| ff-40 | 0.2 | 4.29 | 233 | 23.6 | 252 | 1.39 | 0.11 | 141.1 | 4.24 | 0.01 | 1.70 |
| ff-40 | 0.3 | 4.29 | 233 | 23.6 | 342 | 1.88 | 0.60 | 141.1 | 1.79 | 0.08 | 1.70 |
| ff-40 | 0.4 | 4.29 | 233 | 23.6 | 532 | 2.93 | 1.65 | 141.1 | 1.08 | 0.22 | 1.70 |
| ff-40 | 0.5 | 4.29 | 233 | 23.6 | 1079 | 5.93 | 4.65 | 141.1 | 0.64 | 0.61 | 1.70 |

## Headroom at 1.5 V: the crux

| corner | bodies | VGS load (V) | VGS pair (V) | VDS pair / VDSAT (V) | VDS tail (V) | VDSAT tail (V) | tail margin (mV) | I tail (mA) | output CM (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | tied to source (as drawn) | 0.659 | 0.633 | 0.628 / 0.095 | 0.209 | 0.098 | +111 | 1.02 | 0.840 |
| ss85 | tied to source (as drawn) | 0.691 | 0.658 | 0.651 / 0.118 | 0.155 | 0.120 | +35 | 1.06 | 0.808 |
| ff-40 | tied to source (as drawn) | 0.608 | 0.596 | 0.591 / 0.067 | 0.299 | 0.071 | +228 | 0.85 | 0.892 |
| tt | on ground (reference) | 0.715 | 0.644 | 0.643 / 0.094 | 0.139 | 0.098 | +41 | 0.96 | 0.784 |
| ss85 | on ground (reference) | 0.738 | 0.658 | 0.666 / 0.113 | 0.093 | 0.120 | -28 | 0.90 | 0.761 |
| ff-40 | on ground (reference) | 0.661 | 0.613 | 0.610 / 0.068 | 0.227 | 0.071 | +156 | 0.82 | 0.839 |

Stack at VDD = 1.5 V: VGS(load) + VDS(pair) + VDS(tail) = VDD (the load's gate sits at VDD: no DC current flows in the triode pfet).

With the pair and load bodies on ground the load's VGS carries the body effect (its source sits near 0.8 V) and at ss/85 C the tail is pushed below VDSAT: the margin column goes negative, the tail current falls and the stage loses gain. The remedy chosen, keeping the brief's 1.5 V:

1. **Bodies tied to sources** for the load followers and the input pair, each in an isolated p-well in deep n-well (SKY130 offers it for nfet_01v8_lvt). This removes the body effect from the load's VGS, the largest single term in the stack, and also removes the load's source-body junction from the output node.
2. **PMOS bleeders** (M8, M9) carry about half of each side's current past the load, so the load runs at lower density: lower VGS, and lower gm, which raises the stage gain gm(pair)/gm(load).
3. **Low current density** in the pair (84 um) and a wide tail (448 um / 0.5 um) so that VDSAT of the tail is near 0.1 V; the bench bias forces the tail replica to the tail's own VDS (benches/common/tail_bias.inc), as the on-chip bias mirror will.

## The 4-stage chain with and without peaking

Hand model: each stage is gm(pair) x [(Requ + s L net) || C load || other output conductances], C load the next pair's gate (with Miller on its overlap) and the drain junctions; chain = stage^N. Best peaking = widest bandwidth with in-band peaking within 1.0 dB. Bench: benches/chain_bw (transistor level, same cell).

| corner | chain DC gain (dB) | hand BW no peaking (GHz) | hand BW best peaking (GHz) @ Vctrl | bench BW no peaking (GHz) | bench BW best peaking (GHz) @ Vctrl |
|---|---|---|---|---|---|
| tt | 18.1 | 2.91 | 6.09 @ 0.5 V | 1.62 | 3.38 @ 0.5 V |
| ss85 | 19.1 | 2.55 | 3.85 @ 0.5 V | 1.36 | 2.38 @ 0.5 V |
| ff-40 | 18.4 | 2.89 | 4.06 @ 0.4 V | 1.73 | 3.09 @ 0.4 V |

The hand model is optimistic against the bench (it leaves out the pair's intrinsic Miller charge and the distributed wiring of the chain): the bench figure is the one the table is held to. Peaking widens the bandwidth at every corner in both.

## Power and area budgets

Power at Imod = 8 mA, from 1.5 V: VDD x (N x I tail (measured) + 8 mA output + 0.3 mA bias and DAC references):

- tt: 18.6 mW
- ss85: 18.8 mW
- ff-40: 17.5 mW

Area: drawn area of one gain stage's devices 1064 um2 (fingers, contacts and a guard ring per device, sizes from the LVS netlist); x 4 stages plus an 8 mA output stage, x 2 for routing: 0.0142 mm2 per lane.

## Rows of the table

| row | brief's figure | limit in force | status | reason |
|---|---|---|---|---|
| supply | supply 1.5 V | {'nominal': 1.5} | confirmed | Kept at 1.5 V: with load and pair bodies tied to their sources and bleeders, every tail stays at VDS >= VDSAT at tt, ss/85 C and ff/-40 C (hand-analysis headroom table); with bodies on ground ss/85 C fails. |
| input | 5 Gbps PRBS-7 with 200 mV differential input | {'max': 200} | confirmed | Kept: a 4-stage chain gain of about 16-18 dB turns 200 mVppd into more than 1 Vppd at the output stage's input. |
| modulation | modulation current 2 to 8 mA in 4-bit steps, monotonic | {'min_at_code0': 2.0, 'max_at_code15': 8.0, 'tolerance': 0.1, 'monotonic': True, 'steps': 16} | confirmed | Kept: 8 mA fits the output stage budget (power row); the modulation DAC is issue 3. |
| eye_height | eye height at least 70 % of the set modulation at the best peaking code | {'min': 70} | confirmed | Kept: the bench chain bandwidth with peaking (chain_bw) reaches about 0.5 x the bit rate or more at every corner; figure held by the eye bench (issue 3). |
| dj | deterministic jitter at most 0.15 UI | {'max': 0.15} | confirmed | Kept: as eye_height; the peaked chain's bandwidth leaves ISI within reach of 0.15 UI, to be measured by the eye bench. |
| power | no more than 20 mW at 8 mA | {'max': 20} | confirmed | Kept: hand budget 17.5-18.8 mW at 8 mA over the three corners (4 x measured tail + 8 mA + 0.3 mA bias). |
| area | at most 0.02 mm2 | {'max': 0.02} | confirmed | Kept: device-by-device estimate 0.014 mm2 per lane; the layouts measure it. |
| crosstalk | crosstalk: an aggressor lane adds at most 0.03 UI of jitter to its neighbour | {'max': 0.03} | confirmed | Kept: no hand figure; the multi-lane bench measures it. |
| load_z | .ac impedance of the load cell against the Eq. 3 model, within 15 % | {'max': 15} | revised | Eq. 3 drops the current through Cgs (Ix = (gm + s Cgs) Vgs, not gm Vgs). Its inductance Cgs R / gm is then overstated by R / (R - 1/gm); over our Vctrl span R runs from about 1/gm to 5/gm, so Eq. 3 as printed misses the simulated load by up to 49 % (ff/-40 C, Vctrl 0.5 V, hand analysis run) while the complete form of the same circuit holds within 12 %. Eq. 3 is the limit of that form for R >> 1/gm. |
