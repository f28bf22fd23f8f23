# Hand analysis: the first milestone

Written by `dial-peak hand --docs` from ngspice .op values of the gain stage (cells/gain_stage) inside its chain (benches/stage_op: a driver stage in front, the next stage as load). Every figure below was measured by that run or read from the cells' LVS netlists and spec/design.yaml; rerun it to regenerate this file.

## The load, Eq. 3, and what Eq. 3 leaves out

Eq. 3 of the reference (000_b9bc29466ea786ef.txt) gives ZL = 1/gm + j w Cgs R / gm: Requ = 1/gm and Lequ = Cgs R / gm. Solving the same Fig. 1(b) circuit without dropping the current through Cgs gives ZL = (1 + s R Cgs) / (gm + s Cgs), whose net inductance is Cgs (R - 1/gm) / gm: the load is inductive only where R > 1/gm, and Eq. 3 overstates L by the factor R / (R - 1/gm). With our pfet at Vctrl = 0 V, R is 1.04-1.14 x 1/gm over the corners, so Eq. 3 puts 0.59-0.95 nH there against a net 0.04-0.07 nH; the column 'L net' is what the RLC below uses.

| corner | Vctrl (V) | gm load (mS) | Requ = 1/gm (ohm) | Cgs+Cgso (fF) | R pfet (ohm) | Lequ Eq. 3 (nH) | L net (nH) | C load (fF) | zeta | m = L/(R^2 C) | stage gain |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 5.61 | 178 | 22.4 | 191 | 0.76 | 0.05 | 144.3 | 4.77 | 0.01 | 1.07 |
| tt | 0.2 | 5.61 | 178 | 22.4 | 263 | 1.05 | 0.34 | 144.3 | 1.83 | 0.07 | 1.07 |
| tt | 0.3 | 5.61 | 178 | 22.4 | 331 | 1.32 | 0.61 | 144.3 | 1.37 | 0.13 | 1.07 |
| tt | 0.4 | 5.61 | 178 | 22.4 | 445 | 1.78 | 1.07 | 144.3 | 1.04 | 0.23 | 1.07 |
| tt | 0.5 | 5.61 | 178 | 22.4 | 672 | 2.69 | 1.98 | 144.3 | 0.76 | 0.43 | 1.07 |
| tt | 0.6 | 5.61 | 178 | 22.4 | 1226 | 4.91 | 4.19 | 144.3 | 0.52 | 0.91 | 1.07 |
| tt | 0.7 | 5.61 | 178 | 22.4 | 2988 | 11.96 | 11.25 | 144.3 | 0.32 | 2.45 | 1.07 |
| tt | 0.8 | 5.61 | 178 | 22.4 | 9734 | 38.96 | 38.25 | 144.3 | 0.17 | 8.33 | 1.07 |
| ss85 | 0 | 4.90 | 204 | 22.0 | 212 | 0.95 | 0.04 | 141.2 | 6.32 | 0.01 | 1.08 |
| ss85 | 0.2 | 4.90 | 204 | 22.0 | 282 | 1.27 | 0.35 | 141.2 | 2.04 | 0.06 | 1.08 |
| ss85 | 0.3 | 4.90 | 204 | 22.0 | 343 | 1.54 | 0.62 | 141.2 | 1.54 | 0.11 | 1.08 |
| ss85 | 0.4 | 4.90 | 204 | 22.0 | 437 | 1.96 | 1.05 | 141.2 | 1.19 | 0.18 | 1.08 |
| ss85 | 0.5 | 4.90 | 204 | 22.0 | 599 | 2.69 | 1.77 | 141.2 | 0.91 | 0.30 | 1.08 |
| ss85 | 0.6 | 4.90 | 204 | 22.0 | 920 | 4.13 | 3.21 | 141.2 | 0.68 | 0.55 | 1.08 |
| ss85 | 0.7 | 4.90 | 204 | 22.0 | 1677 | 7.52 | 6.61 | 141.2 | 0.47 | 1.12 | 1.08 |
| ss85 | 0.8 | 4.90 | 204 | 22.0 | 3826 | 17.17 | 16.25 | 141.2 | 0.30 | 2.76 | 1.08 |
| ff-40 | 0 | 6.68 | 150 | 23.3 | 170 | 0.59 | 0.07 | 149.3 | 3.42 | 0.02 | 1.04 |
| ff-40 | 0.2 | 6.68 | 150 | 23.3 | 252 | 0.88 | 0.36 | 149.3 | 1.53 | 0.11 | 1.04 |
| ff-40 | 0.3 | 6.68 | 150 | 23.3 | 342 | 1.19 | 0.67 | 149.3 | 1.12 | 0.20 | 1.04 |
| ff-40 | 0.4 | 6.68 | 150 | 23.3 | 532 | 1.85 | 1.33 | 149.3 | 0.79 | 0.40 | 1.04 |
| ff-40 | 0.5 | 6.68 | 150 | 23.3 | 1079 | 3.76 | 3.23 | 149.3 | 0.51 | 0.97 | 1.04 |
| ff-40 | 0.6 | 6.68 | 150 | 23.3 | 3459 | 12.04 | 11.52 | 149.3 | 0.27 | 3.45 | 1.04 |
| ff-40 | 0.7 | 6.68 | 150 | 23.3 | 16894 | 58.83 | 58.31 | 149.3 | 0.12 | 17.45 | 1.04 |
| ff-40 | 0.8 | 6.68 | 150 | 23.3 | 94193 | 328.01 | 327.49 | 149.3 | 0.05 | 98.01 | 1.04 |

## Headroom at 1.5 V: the crux

| corner | bodies | VGS load (V) | VGS pair (V) | VDS pair / VDSAT (V) | VDS tail (V) | VDSAT tail (V) | tail margin (mV) | I tail (mA) | output CM (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | tied to source (as drawn) | 0.690 | 0.600 | 0.599 / 0.078 | 0.207 | 0.082 | +125 | 0.68 | 0.808 |
| ss85 | tied to source (as drawn) | 0.716 | 0.616 | 0.616 / 0.096 | 0.164 | 0.101 | +62 | 0.69 | 0.782 |
| ff-40 | tied to source (as drawn) | 0.667 | 0.577 | 0.575 / 0.059 | 0.255 | 0.061 | +193 | 0.68 | 0.832 |
| tt | on ground (reference) | 0.747 | 0.611 | 0.613 / 0.078 | 0.137 | 0.082 | +55 | 0.64 | 0.751 |
| ss85 | on ground (reference) | 0.773 | 0.619 | 0.627 / 0.093 | 0.097 | 0.101 | -5 | 0.60 | 0.725 |
| ff-40 | on ground (reference) | 0.721 | 0.591 | 0.591 / 0.059 | 0.185 | 0.061 | +124 | 0.64 | 0.777 |

Stack at VDD = 1.5 V: VGS(load) + VDS(pair) + VDS(tail) = VDD (the load's gate sits at VDD: no DC current flows in the triode pfet).

With the pair and load bodies on ground the load's VGS carries the body effect (its source, the output node, sits at 0.72-0.78 V; the load's VGS is 54-57 mV higher than with bodies tied) and at ss85 the stage fails the supply row's headroom criterion (tail VDS >= VDSAT + 50 mV, pair in saturation), bodies tied against bodies on ground: ss85: tail margin -5 mV, tail current 0.69 -> 0.60 mA, stage gain 1.08 -> 1.02. The remedy chosen, keeping the brief's 1.5 V:

1. **Bodies tied to sources** for the load followers and the input pair, each in an isolated p-well in deep n-well (SKY130 offers it for nfet_01v8_lvt). This removes the body effect from the load's VGS, the largest single term in the stack at every corner, and also removes the load's source-body junction from the output node.
2. **No bleeders.** The milestone's PMOS bleeders raised the small-signal gain but wrecked the large-signal eye (the off side's bleeder current has nowhere to go once the pair switches fully, and that node runs up towards VDD). Small nfet keep-alive sinks (cells/keepalive, 6-7 % of the tail each) replace them; the stage gain is now about gm(pair)/gm(load), 1.04-1.08, and the pre-driver (cells/pre_driver) supplies the swing.
3. **Low current density** in the pair (112 um / 0.15 um, 16 fingers) and a tail of 224 um / 0.25 um: tail VDSAT 0.06-0.10 V with little drain and gate capacitance, so the tail node and the shared vtb line stay fast. The on-chip bias (cells/bias_mirror) holds its tail replica at VDS tt 0.273, ss85 0.244, ff-40 0.309 V against the stage tail's tt 0.207, ss85 0.164, ff-40 0.255 V.

## The 4-stage chain with and without peaking

Hand model: each stage is gm(pair) x [(Requ + s L net) || C load || other output conductances], C load the next pair's gate (with Miller on its overlap) and the drain junctions; chain = stage^N. Best peaking = widest bandwidth with in-band peaking within 1 dB. Bench: benches/chain_bw (transistor level, same cell).

| corner | chain DC gain (dB) | hand BW no peaking (GHz) | hand BW best peaking (GHz) @ Vctrl | bench gain (dB) | bench BW no peaking (GHz) | bench BW best peaking (GHz) @ Vctrl |
|---|---|---|---|---|---|---|
| tt | 2.3 | 3.11 | 7.93 @ 0.5 V | 3.0 | 1.65 | 3.66 @ 0.5 V |
| ss85 | 2.8 | 2.69 | 4.70 @ 0.5 V | 3.5 | 1.39 | 3.36 @ 0.6 V |
| ff-40 | 1.4 | 3.83 | 9.06 @ 0.4 V | 2.2 | 2.14 | 4.79 @ 0.4 V |

The hand model is optimistic against the bench at every corner (it leaves out the pair's intrinsic Miller charge and the distributed wiring of the chain): the bench figure is the one the table is held to. In the hand model peaking widens the bandwidth at every corner; on the bench it does so at every corner.

## Power and area budgets

Power at Imod = 8 mA, from 1.5 V: VDD x (N x I stage + k x I tail + Imod + I bias + I peak DAC), with I stage = I tail + two keep-alive sinks = 0.766-0.774 mA (measured), k = 2.14 the W/L of the pre-driver's tail (480 um / 0.25 um) over a stage tail's (224 um / 0.25 um), both on the same vtb (LVS netlists; the pre-driver tail's own VDS is not simulated here), I bias = the op bench's supply current less its 3 stages' = 0.38-0.42 mA (measured: the bias cell and its external resistor), I peak DAC = 0.1 mA (the DAC's largest current, spec/design.yaml peak_dac_current_max):

- tt: 19.5 mW (stages 3.06, pre driver 1.46, output 8.00, bias 0.39, peak dac 0.10 mA)
- ss85: 19.6 mW (stages 3.09, pre driver 1.48, output 8.00, bias 0.42, peak dac 0.10 mA)
- ff-40: 19.5 mW (stages 3.08, pre driver 1.46, output 8.00, bias 0.38, peak dac 0.10 mA)

Area: drawn area of one gain stage's devices 755 um2 (fingers, contacts and a guard ring per device, sizes from the LVS netlist); x 4 stages plus the pre-driver, output stage, both DACs and the bias cell, x 2 for routing: 0.0175 mm2 per lane.

## Rows of the table

| row | brief's figure | limit in force | status | reason |
|---|---|---|---|---|
| supply | supply 1.5 V | {'nominal': 1.5, 'tail_guard_v': 0.05} | confirmed | Kept at 1.5 V: with load and pair bodies tied to their sources (no bleeders), the tail margin VDS - VDSAT is tt +125, ss85 +62, ff-40 +193 mV against the 50 mV guard, and 3 of 3 corners meet the headroom criterion (hand-analysis headroom table); with bodies on ground the margin is tt +55, ss85 -5, ff-40 +124 mV and ss85 fails. |
| input | 5 Gbps PRBS-7 with 200 mV differential input | {'vppd': 200, 'rate_bps': 5000000000.0, 'prbs': 7, 'edge_2080_s': 3e-11} | confirmed | Kept: the 4-stage chain's small-signal gain is 1.4-2.8 dB (hand; stage gain 1.04-1.08), so the chain passes 200 mVppd on at about 235-275 mVppd (linear estimate); the pre-driver, not the chain, supplies the output stage's swing, which the modulation and eye benches hold. |
| modulation | modulation current 2 to 8 mA in 4-bit steps, monotonic | {'max_at_code0': 2.0, 'min_at_code15': 8.0, 'monotonic': True, 'steps': 16, 'dnl_lsb': 0.5} | confirmed | Kept: 8 mA of output current fits the power budget (hand 19.5-19.6 mW, power row); the modulation DAC's codes are held by the modulation bench. |
| eye_height | eye height at least 70 % of the set modulation at the best peaking code | {'min': 70} | confirmed | Kept: with in-band peaking within 1 dB the peaked 4-stage chain reaches 4.70-9.06 GHz in the hand model (0.94-1.81 x the bit rate; best Vctrl tt 0.5 V, ss85 0.5 V, ff-40 0.4 V) against 2.69-3.83 GHz unpeaked; the hand model is optimistic against the chain bench (hand-analysis chain table). Held by the eye bench. |
| dj | deterministic jitter at most 0.15 UI | {'max': 0.15} | confirmed | Kept: as eye_height; the ISI the peaked chain's bandwidth (0.94-1.81 x the bit rate, hand) leaves is measured by the eye bench against 0.15 UI. |
| power | no more than 20 mW at 8 mA | {'max': 20} | confirmed | Kept: hand budget 19.5-19.6 mW at 8 mA over the 3 corners (4 x measured stage current + 2.14 x measured tail for the pre-driver + 8 mA + 0.38-0.42 mA measured bias + 0.1 mA peaking DAC). |
| area | at most 0.02 mm2 | {'max': 0.02} | confirmed | Kept: device-by-device estimate 0.0175 mm2 per lane (4 gain stages, pre-driver, output stage, both DACs and the bias cell, x 2 for routing); the layouts measure it. |
| crosstalk | crosstalk: an aggressor lane adds at most 0.03 UI of jitter to its neighbour | {'max': 0.03} | confirmed | Kept: no hand figure; the multi-lane bench measures it. |
| load_z | .ac impedance of the load cell against the Eq. 3 model, within 15 % | {'max': 15} | revised | Eq. 3 drops the current through Cgs (Ix = (gm + s Cgs) Vgs, not gm Vgs). Its inductance Cgs R / gm is then overstated by R / (R - 1/gm); over the row's Vctrl span R runs from 1.0 to 7.0 x 1/gm, so Eq. 3 as printed misses the simulated load by up to 49 % (ff-40, Vctrl 0.5 V) while the complete form of the same circuit holds within 13 %. Eq. 3 is the limit of that form for R >> 1/gm. Eq. 3 as printed: 9-49 % error; complete Fig. 1(b) form: 6-13 % (load-z bench, run by dial-peak hand) |
