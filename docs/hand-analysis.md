# Hand analysis: the first milestone

Written by `dial-peak hand` from ngspice .op values of the gain stage (cells/gain_stage) inside its chain (benches/stage_op: a driver stage in front, the next stage as load). Every figure below was measured by that run; rerun it to regenerate this file.

## The load, Eq. 3, and what Eq. 3 leaves out

Eq. 3 of the reference (000_b9bc29466ea786ef.txt) gives ZL = 1/gm + j w Cgs R / gm: Requ = 1/gm and Lequ = Cgs R / gm. Solving the same Fig. 1(b) circuit without dropping the current through Cgs gives ZL = (1 + s R Cgs) / (gm + s Cgs), whose net inductance is Cgs (R - 1/gm) / gm: the load is inductive only where R > 1/gm, and Eq. 3 overstates L by the factor R / (R - 1/gm). With our pfet at Vctrl = 0, R is close to 1/gm, so Eq. 3 predicts peaking that the circuit does not have; the column 'L net' is what the RLC below uses.

| corner | Vctrl (V) | gm load (mS) | Requ = 1/gm (ohm) | Cgs+Cgso (fF) | R pfet (ohm) | Lequ Eq. 3 (nH) | L net (nH) | C load (fF) | zeta | m = L/(R^2 C) | stage gain |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 3.55 | 282 | 22.5 | 191 | 1.21 | 0.00 | 137.5 | 1653.05 | 0.00 | 1.86 |
| tt | 0.1 | 3.55 | 282 | 22.5 | 220 | 1.40 | 0.00 | 137.5 | 1653.05 | 0.00 | 1.86 |
| tt | 0.2 | 3.55 | 282 | 22.5 | 263 | 1.67 | 0.00 | 137.5 | 1653.05 | 0.00 | 1.86 |
| tt | 0.3 | 3.55 | 282 | 22.5 | 331 | 2.10 | 0.31 | 137.5 | 2.98 | 0.03 | 1.86 |
| tt | 0.4 | 3.55 | 282 | 22.5 | 445 | 2.83 | 1.04 | 137.5 | 1.62 | 0.09 | 1.86 |
| tt | 0.5 | 3.55 | 282 | 22.5 | 672 | 4.26 | 2.47 | 137.5 | 1.05 | 0.23 | 1.86 |
| ss85 | 0 | 3.29 | 304 | 21.9 | 212 | 1.41 | 0.00 | 133.0 | 1750.96 | 0.00 | 1.88 |
| ss85 | 0.1 | 3.29 | 304 | 21.9 | 241 | 1.61 | 0.00 | 133.0 | 1750.96 | 0.00 | 1.88 |
| ss85 | 0.2 | 3.29 | 304 | 21.9 | 282 | 1.88 | 0.00 | 133.0 | 1750.96 | 0.00 | 1.88 |
| ss85 | 0.3 | 3.29 | 304 | 21.9 | 343 | 2.28 | 0.26 | 133.0 | 3.43 | 0.02 | 1.88 |
| ss85 | 0.4 | 3.29 | 304 | 21.9 | 437 | 2.91 | 0.89 | 133.0 | 1.86 | 0.07 | 1.88 |
| ss85 | 0.5 | 3.29 | 304 | 21.9 | 599 | 3.99 | 1.97 | 133.0 | 1.25 | 0.16 | 1.88 |
| ff-40 | 0 | 3.07 | 326 | 23.2 | 170 | 1.29 | 0.00 | 151.9 | 2007.16 | 0.00 | 1.98 |
| ff-40 | 0.1 | 3.07 | 326 | 23.2 | 202 | 1.53 | 0.00 | 151.9 | 2007.16 | 0.00 | 1.98 |
| ff-40 | 0.2 | 3.07 | 326 | 23.2 | 252 | 1.91 | 0.00 | 151.9 | 2007.16 | 0.00 | 1.98 |
| ff-40 | 0.3 | 3.07 | 326 | 23.2 | 342 | 2.59 | 0.12 | 151.9 | 5.72 | 0.01 | 1.98 |
| ff-40 | 0.4 | 3.07 | 326 | 23.2 | 532 | 4.03 | 1.56 | 151.9 | 1.61 | 0.10 | 1.98 |
| ff-40 | 0.5 | 3.07 | 326 | 23.2 | 1079 | 8.16 | 5.69 | 151.9 | 0.84 | 0.35 | 1.98 |

## Headroom at 1.5 V: the crux

| corner | bodies | VGS load (V) | VGS pair (V) | VDS pair / VDSAT (V) | VDS tail (V) | VDSAT tail (V) | tail margin (mV) | I tail (mA) | output CM (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | tied to source (as drawn) | 0.641 | 0.625 | 0.619 / 0.090 | 0.237 | 0.092 | +144 | 0.86 | 0.858 |
| ss85 | tied to source (as drawn) | 0.672 | 0.649 | 0.641 / 0.113 | 0.184 | 0.113 | +71 | 0.91 | 0.827 |
| ff-40 | tied to source (as drawn) | 0.591 | 0.590 | 0.583 / 0.064 | 0.323 | 0.067 | +256 | 0.72 | 0.908 |
| tt | on ground (reference) | 0.699 | 0.639 | 0.636 / 0.090 | 0.162 | 0.092 | +70 | 0.83 | 0.800 |
| ss85 | on ground (reference) | 0.727 | 0.655 | 0.657 / 0.110 | 0.113 | 0.113 | +0 | 0.83 | 0.772 |
| ff-40 | on ground (reference) | 0.645 | 0.609 | 0.605 / 0.065 | 0.248 | 0.067 | +181 | 0.69 | 0.854 |

Stack at VDD = 1.5 V: VGS(load) + VDS(pair) + VDS(tail) = VDD (the load's gate sits at VDD: no DC current flows in the triode pfet).

With the pair and load bodies on ground the load's VGS carries the body effect (its source sits near 0.8 V) and at ss/85 C the tail is pushed below VDSAT: the margin column goes negative, the tail current falls and the stage loses gain. The remedy chosen, keeping the brief's 1.5 V:

1. **Bodies tied to sources** for the load followers and the input pair, each in an isolated p-well in deep n-well (SKY130 offers it for nfet_01v8_lvt). This removes the body effect from the load's VGS, the largest single term in the stack, and also removes the load's source-body junction from the output node.
2. **PMOS bleeders** (M8, M9) carry about half of each side's current past the load, so the load runs at lower density: lower VGS, and lower gm, which raises the stage gain gm(pair)/gm(load).
3. **Low current density** in the pair (84 um) and a wide tail (448 um / 0.5 um) so that VDSAT of the tail is near 0.1 V; the bench bias forces the tail replica to the tail's own VDS (benches/common/tail_bias.inc), as the on-chip bias mirror will.

## The 4-stage chain with and without peaking

Hand model: each stage is gm(pair) x [(Requ + s L net) || C load || other output conductances], C load the next pair's gate (with Miller on its overlap) and the drain junctions; chain = stage^N. Best peaking = widest bandwidth with in-band peaking within 1.0 dB. Bench: benches/chain_bw (transistor level, same cell).

| corner | chain DC gain (dB) | hand BW no peaking (GHz) | hand BW best peaking (GHz) @ Vctrl | bench BW no peaking (GHz) | bench BW best peaking (GHz) @ Vctrl |
|---|---|---|---|---|---|
| tt | 21.6 | 2.22 | 3.18 @ 0.5 V | 1.25 | 2.17 @ 0.5 V |
| ss85 | 21.9 | 2.02 | 2.51 @ 0.5 V | 1.09 | 1.60 @ 0.5 V |
| ff-40 | 23.8 | 2.00 | 4.20 @ 0.5 V | 1.24 | 2.65 @ 0.5 V |

The hand model is optimistic against the bench (it leaves out the pair's intrinsic Miller charge and the distributed wiring of the chain): the bench figure is the one the table is held to. Peaking widens the bandwidth at every corner in both.

## Power and area budgets

Power at Imod = 8 mA, from 1.5 V: VDD x (N x I tail (measured) + 8 mA output + 0.3 mA bias and DAC references):

- tt: 17.6 mW
- ss85: 17.9 mW
- ff-40: 16.8 mW

Area: drawn area of one gain stage's devices 1064 um2 (fingers, contacts and a guard ring per device, sizes from the LVS netlist); x 4 stages plus an 8 mA output stage, x 2 for routing: 0.0142 mm2 per lane.

## Rows of the table

| row | brief's figure | limit in force | status | reason |
|---|---|---|---|---|
| supply | supply 1.5 V | {'nominal': 1.5, 'tail_guard_v': 0.05} | confirmed | Kept at 1.5 V: with load and pair bodies tied to their sources and bleeders, every tail stays at VDS >= VDSAT + 50 mV at tt, ss/85 C and ff/-40 C (hand-analysis headroom table); with bodies on ground ss/85 C fails. |
| input | 5 Gbps PRBS-7 with 200 mV differential input | {'max': 200} | confirmed | Kept: a 4-stage chain gain of about 22-24 dB (bench) turns 200 mVppd into more than 1 Vppd at the output stage's input. |
| modulation | modulation current 2 to 8 mA in 4-bit steps, monotonic | {'min_at_code0': 2.0, 'max_at_code15': 8.0, 'tolerance': 0.1, 'monotonic': True, 'steps': 16} | confirmed | Kept: 8 mA fits the output stage budget (power row); the modulation DAC is issue 3. |
| eye_height | eye height at least 70 % of the set modulation at the best peaking code | {'min': 70} | confirmed | Kept, at risk: the peaked 4-stage chain reaches only 1.6-2.2 GHz (0.32-0.44 x the bit rate) at the 0.5 V top of the Vctrl span with the tail headroom guard met; issue 3 must widen the Vctrl span or taper the stages. Held by the eye bench (issue 3). |
| dj | deterministic jitter at most 0.15 UI | {'max': 0.15} | confirmed | Kept: as eye_height; the peaked chain's bandwidth leaves ISI within reach of 0.15 UI, to be measured by the eye bench. |
| power | no more than 20 mW at 8 mA | {'max': 20} | confirmed | Kept: hand budget 16.8-17.9 mW at 8 mA over the three corners (4 x measured tail + 8 mA + 0.3 mA bias). |
| area | at most 0.02 mm2 | {'max': 0.02} | confirmed | Kept: device-by-device estimate 0.014 mm2 per lane; the layouts measure it. |
| crosstalk | crosstalk: an aggressor lane adds at most 0.03 UI of jitter to its neighbour | {'max': 0.03} | confirmed | Kept: no hand figure; the multi-lane bench measures it. |
| load_z | .ac impedance of the load cell against the Eq. 3 model, within 15 % | {'max': 15} | revised | Eq. 3 drops the current through Cgs (Ix = (gm + s Cgs) Vgs, not gm Vgs). Its inductance Cgs R / gm is then overstated by R / (R - 1/gm); over our Vctrl span R runs from about 1/gm to 5/gm, so Eq. 3 as printed misses the simulated load by up to 49 % (ff/-40 C, Vctrl 0.5 V, hand analysis run) while the complete form of the same circuit holds within 12 %. Eq. 3 is the limit of that form for R >> 1/gm. |
