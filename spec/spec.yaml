# dial-peak specification table, per lane, extracted layout. The one source of truth for every limit.
# Each row keeps the requirement's figure verbatim beside its limit, which is that figure: no limit is ever eased or
# moved. A row's `revision` records only a change of how its figure is measured, never of its limit (load_z: the
# model the 15 % is held against, with the reason and the hand-analysis figure it rests on, and the error against
# Eq. 3 as printed reported beside it).
milestone: first (hand analysis, 2026-12-16)
fixed: true
rows:
  - id: supply
    quantity: Supply voltage of the gain stages, bias and DACs (VDD)
    conditions: all corners; tt/27 C, ss/85 C, ff/-40 C signed off
    unit: V
    requirement: "supply 1.5 V"
    requirement_value: 1.5
    limit: {nominal: 1.5, tail_guard_v: 0.05}
    method: >-
      Every bench drives VDD with 1.5 V (the supply-step bench adds +/-5 %). A stage passes the headroom check
      when, at the operating point, every tail device has VDS >= VDSAT + 50 mV and the pair has VDS >= VDSAT.
    hand_note: "Kept at 1.5 V: with load and pair bodies tied to their sources (no bleeders), the tail margin VDS - VDSAT is {tail_margin_mv_by_corner} mV against the {tail_guard_mv} mV guard, and {headroom_ok_count} of {n_corners} corners meet the headroom criterion (hand-analysis headroom table); with bodies on ground the margin is {gndbody_margin_mv_by_corner} mV and {gndbody_fail_corners} fails."
    status: confirmed
    revision: null

  - id: input
    quantity: Data input
    conditions: PRBS-7, 5 Gbps, NRZ, at the first stage's input common mode
    unit: mVppd
    requirement: "5 Gbps PRBS-7 with 200 mV differential input"
    requirement_value: 200
    limit: {vppd: 200, rate_bps: 5.0e+9, prbs: 7, edge_2080_s: 30.0e-12}
    method: >-
      200 mV is peak-to-peak differential (100 mV peak-to-peak on each side, in antiphase, +/-50 mV about the
      common mode), i.e. a +/-100 mV differential step. Edges 20-80 % in 30 ps (0.15 UI). Every bench applies
      exactly this input: tests/test_stimulus.py reads the generated decks and measures it.
    hand_note: "Kept: the {stages}-stage chain's small-signal gain is {chain_gain_db_min}-{chain_gain_db_max} dB (hand; stage gain {stage_gain_min}-{stage_gain_max}), so the chain passes 200 mVppd on at about {chain_out_mvppd_min}-{chain_out_mvppd_max} mVppd (linear estimate); the pre-driver, not the chain, supplies the output stage's swing, which the modulation and eye benches hold."
    status: confirmed
    revision: null

  - id: modulation
    quantity: Modulation current Imod, set by the 4-bit modulation code
    conditions: codes 0..15, every sign-off corner
    unit: mA
    requirement: "modulation current 2 to 8 mA in 4-bit steps, monotonic"
    requirement_value: [2, 8]
    limit: {max_at_code0: 2.0, min_at_code15: 8.0, monotonic: true, steps: 16, dnl_lsb: 0.5}
    method: >-
      Imod = half the peak-to-peak differential output current through the load (static, the input held at
      each of its two levels, +/-100 mV differential: the input row's 200 mVppd). The 16 codes cover 2 to 8 mA:
      code 0 at or below 2.0 mA, code 15 at or above 8.0 mA, every step positive, DNL (each step against the
      mean step) within +/-0.5 LSB. Power (row power) is held at code 15.
    correction: >-
      Until 2026-12-16 this row carried a 10 % tolerance on both ends that the requirement does not give and the first
      milestone never declared (code 15 passed at 7.2 mA). Removed: the limits are the requirement's 2 and 8 mA.
    hand_note: "Kept: {imod_ma} mA of output current fits the power budget (hand {power_mw_min}-{power_mw_max} mW, power row); the modulation DAC's codes are held by the modulation bench."
    status: confirmed
    revision: null

  - id: eye_height
    quantity: Vertical eye opening of the output current
    conditions: 5 Gbps PRBS-7, 200 mVppd input, bond-wire/pad/load model, best peaking code, Imod = 2 and 8 mA
    unit: "% of Imod"
    requirement: "eye height at least 70 % of the set modulation at the best peaking code"
    requirement_value: 70
    limit: {min: 70}
    method: >-
      Signal: differential current through the load (OSA: difference of the two 50 ohm currents; open drain:
      VCSEL current minus its mean). Settle the lane in a settling run of 238 bits (spec/design.yaml
      presettle_bits, largest step presettle_max_step) whose final state starts the eye run; in the eye run
      simulate 16 settling bits (settle_bits) and one whole PRBS-7 period (127 bits) from its first bit; discard
      the settling bits, fold the period on the UI
      (clock from the pattern, no CDR), eye height = min of the '1' samples minus max of the '0' samples inside a
      window of 0.2 UI centred on the eye centre (centre = midpoint between mean crossings). Divided by the
      peak-to-peak set modulation (2 x Imod).
    hand_note: "Kept: with in-band peaking within {max_inband_peaking_db} dB the peaked {stages}-stage chain reaches {bw_peak_ghz_min}-{bw_peak_ghz_max} GHz in the hand model ({bw_peak_rate_min}-{bw_peak_rate_max} x the bit rate; best Vctrl {bw_peak_vctrl_by_corner}) against {bw_nopeak_ghz_min}-{bw_nopeak_ghz_max} GHz unpeaked; the hand model is {hand_vs_bench} the chain bench (hand-analysis chain table). Held by the eye bench."
    status: confirmed
    revision: null

  - id: dj
    quantity: Deterministic jitter
    conditions: as eye_height, at the code trim picks
    unit: UI
    requirement: "deterministic jitter at most 0.15 UI"
    requirement_value: 0.15
    limit: {max: 0.15}
    method: >-
      Zero crossings of the differential load current, linearly interpolated, over the same whole PRBS-7
      period after the same settling run of 238 bits and 16 settling bits; each crossing folded modulo the UI; Dj = peak-to-peak
      spread of the folded crossing times (no random jitter in simulation, so peak-to-peak is all
      deterministic: ISI plus DCD).
    hand_note: "Kept: as eye_height; the ISI the peaked chain's bandwidth ({bw_peak_rate_min}-{bw_peak_rate_max} x the bit rate, hand) leaves is measured by the eye bench against 0.15 UI."
    status: confirmed
    revision: null

  - id: power
    quantity: Power from the 1.5 V supply at Imod = 8 mA
    conditions: tt/27 C, nominal; ss/85 C and ff/-40 C reported
    unit: mW
    requirement: "no more than 20 mW at 8 mA"
    requirement_value: 20
    limit: {max: 20}
    method: >-
      Mean of VDD x I(VDD) over the PRBS run, including gain stages, output stage, bias and both DACs, and the
      output current when the pull-ups (OSA 50 ohm or VCSEL anode) are returned to the same 1.5 V.
    hand_note: "Kept: hand budget {power_mw_min}-{power_mw_max} mW at {imod_ma} mA over the {n_corners} corners ({stages} x measured stage current + {pre_driver_ratio} x measured tail for the pre-driver + {imod_ma} mA + {i_bias_ma_min}-{i_bias_ma_max} mA measured bias + {i_peak_dac_ma} mA peaking DAC)."
    status: confirmed
    revision: null

  - id: area
    quantity: Layout area per lane
    conditions: the lane's cell bounding box, shared bias counted once and divided by the lane count
    unit: mm2
    requirement: "at most 0.02 mm2"
    requirement_value: 0.02
    limit: {max: 0.02}
    method: Bounding box of the extracted lane layout from Magic, in mm2.
    hand_note: "Kept: device-by-device estimate {area_mm2} mm2 per lane ({stages} gain stages, pre-driver, output stage, both DACs and the bias cell, x {routing_factor} for routing); the layouts measure it."
    status: confirmed
    revision: null

  - id: crosstalk
    quantity: Jitter added to a victim lane by an aggressor lane
    conditions: neighbouring lanes at the fixed pitch, aggressor with an uncorrelated PRBS-7 phase
    unit: UI
    requirement: "crosstalk: an aggressor lane adds at most 0.03 UI of jitter to its neighbour"
    requirement_value: 0.03
    limit: {max: 0.03}
    method: Dj of the victim with the aggressor running minus Dj with the aggressor's input held static.
    hand_note: "Kept: no hand figure; the multi-lane bench measures it."
    status: confirmed
    revision: null

  - id: load_z
    quantity: Active-inductor load impedance against the Eq. 3 model (Fig. 1(b) solved whole)
    conditions: 10 MHz to 5 GHz, tt/27 C, ss/85 C, ff/-40 C, Vctrl 0, 0.2, 0.3, 0.4, 0.5 V
    unit: "%"
    requirement: ".ac impedance of the load cell against the Eq. 3 model, within 15 %"
    requirement_value: 15
    limit: {max: 15}
    method: >-
      Small-signal current into the load's source node at its DC operating point (drain current held by a
      bench current sink). Model, all from the same .op: the Fig. 1(b) circuit of Eq. 3 solved without dropping
      the current through Cgs and with the gate node's capacitance Cg to AC ground (load Cgd + Cgdo, pfet Cdb,
      Cgd + Cgdo): Z = (1 + s R (Cgs + Cg)) / ((gm + s Cgs)(1 + s R Cg)), in parallel with 1/gds of the load;
      gm, Cgs (intrinsic + overlap, and the gate-to-body capacitance: the load's body is tied to its source) of
      the load device, R = 1/gds of the triode pfet. Figure = max over
      frequency of |Zsim - Zmodel| / |Zmodel|. The error against Eq. 3 as printed is reported beside it.
    status: revised
    revision:
      what: the model the 15 % is held against (the limit itself is unchanged)
      reason: >-
        Eq. 3 drops the current through Cgs (Ix = (gm + s Cgs) Vgs, not gm Vgs). Its inductance Cgs R / gm
        is then overstated by R / (R - 1/gm); over the row's Vctrl span R runs from {load_z_r_over_requ_min} to
        {load_z_r_over_requ_max} x 1/gm, so Eq. 3 as printed misses the simulated load by up to
        {load_z_eq3_err_pct_max} % ({load_z_eq3_worst}) while the complete form of the same circuit holds within
        {load_z_err_pct_max} %. Eq. 3 is the limit of that form for R >> 1/gm. Its Cgs is the load's whole
        gate-to-output capacitance: with the body tied to the source (cells/ai_load) that includes the
        gate-to-body term (added when the wider load of the two-stage chain made it count: docs/tools.md, ngspice).
      hand_figure: "Eq. 3 as printed: {load_z_eq3_err_pct_min}-{load_z_eq3_err_pct_max} % error; complete Fig. 1(b) form: {load_z_err_pct_min}-{load_z_err_pct_max} % (load-z bench, run by dial-peak hand)"

# Bench figures that are not rows of the requirement's table: what each gate holds, its limit and why. Checked by
# src/dial_peak/gates.py; a row of spec/open.yaml may name one of these ids as well as a row id above.
gates:
  startup:
    quantity: "bias start-up: the bias reaches its final value at every corner, no stuck state"
    bench: startup
    limit: {tolerance: 0.01}
    reason: >-
      After a fast (10 ns) and a slow (10 us) VDD ramp, vtb, rref, Vctrl and the output current must end within
      1 % of the DC operating point at full VDD, and settle inside the simulated time. A stuck or half-started
      bias misses by tens of %, while 1 % is above the transient's own residue.
  peak_dac:
    quantity: "4-bit peaking DAC replaces the Vctrl pin: monotonic, spans the peaking window"
    bench: peak-dac
    limit: {monotonic: true, min_span_v: 0.3}
    reason: >-
      Each code must lower Vctrl (less peaking), and the 16 codes must span at least 0.3 V of Vctrl: the trimmed
      codes of the three sign-off corners lie that far apart (design.yaml vctrl_range, the chain bench).
  chain_bw:
    quantity: "chain bandwidth with and without peaking"
    bench: chain-bw
    limit: {min_ratio: 1.2}
    reason: >-
      At the best Vctrl whose in-band peaking stays within design.yaml's max_inband_peaking_db, the peaked
      chain's -3 dB bandwidth must be at least 1.2 x the unpeaked chain's at every corner: less would leave the
      peaking DAC with nothing to trim.
  gate_resistance:
    quantity: "series resistance into each signal device's gate, from its net's drive (extracted, at each sign-off corner's paired R-C corner)"
    bench: layout
    limit: {max_ohm: 70}
    devices: {in_pair: [inp, inn], pre_driver: [inp, inn], out_stage: [inp, inn]}
    cost: {corner: tt, peaking_code: 5, freq_hz: 2.5e9, budget_db: 1.5}
    reason: >-
      The gate poly of the signal pairs, the pre-driver's pair and the output switches (devices: each cell's gate
      pins) damps the active-inductor loads' peaking. On the lane with both ends of every finger contacted
      (in_pair 44.5-47.1, pre-driver 56.9, output switches 47.0 ohm) the gate poly of those devices costs the
      four-stage chain 0.98 dB of its response at 2.5 GHz (cost: tt, peaking code 5, the gate poly shorted
      against as built; 1.00 dB at ss85, code 3) and 0.48 dB at half its value, so about linearly in the
      resistance (docs/gate-resistance.md 3). The budget for gate poly is 1.5 dB there: 1.5 x the in_pair's
      46.6 ohm, 70 ohm a device. Fed from one end (the kit generator's pads alone: 87-114 ohm) is over it.
      tests/test_build.py holds the cost under the budget on the built lane. The build holds the limit on the
      R-C netlist of every sign-off corner's paired R-C corner (spec/process.yaml rc_styles; a leaf cell, extracted
      at the nominal one alone, there only): high R (hrhc, ss85) takes the pre-driver's pair to 69.83-69.87 ohm
      on the two-stage lane (docs/gate-resistance.md 6).
  out_switching:
    quantity: "the output pair switches fully: share of the modulation current on the on side, input static"
    bench: budget
    limit: {min_share: 0.99}
    reason: >-
      Imod is the on side's current less the off side's, so an output pair that leaves a fraction x on its off side
      loses 2x of the DAC's current from the modulation row and costs eye height. Held at each sign-off corner at
      VDD and at VDD - 5 % (the supply step's low level), with the input at one of its two 200 mVppd levels.
  hand_wiring:
    quantity: "the hand analysis of the chain with a build's wiring against the model lane with the same capacitance"
    bench: hand
    limit: {max_err_pct: 15}
    corners: [tt, ss85]
    reason: >-
      The hand analysis (hand_wiring.py: one stage's .op elements, each stage net's wiring from a build's
      extraction, the chain solved as a differential half circuit) predicts the chain for a stage count and sizes
      before they are drawn; it is worth that only where it agrees with a simulation of the same circuit. Held
      against the model lane (benches/sizing.py: the schematic cells, the build's lumped capacitance, no R) by the
      model's own .ac from the lane's input to the last stage's outputs, at each Vctrl of spec/design.yaml
      vctrl_range, within 15 % in -3 dB bandwidth, the accuracy the requirement asks of the load against Eq. 3.
  sizing_model:
    quantity: "the sizing model (schematic cells plus a build's lumped wiring capacitance) against that build"
    bench: sizing
    limit: {max_eye_pts: 2}
    reason: >-
      The stage count and sizes are chosen on the sizing model (benches/sizing.py) before they are drawn; it stands
      for a layout only where, at the sizes drawn, it gives the eye the build's own lumped extraction (its extracted
      devices, every resistor shorted, the same capacitance) gives in the same deck: within 2 points of % of 2 x
      Imod, held at ss/85 C, 8 mA, at a peaking code near the extracted lane's pick (tests/test_sizing.py). Its
      figures carry no wiring resistance beyond what a candidate is given: they are upper bounds for a layout.
  headroom:
    quantity: "every current source of the lane above its saturation voltage at its operating point (schematic lane; bench headroom-pex: the built lane's R-C netlist, every finger)"
    bench: headroom
    limit: {margin_from: "rows supply: tail_guard_v"}
    devices: {tail_src: [M7], pre_driver: [M7], keepalive: [M8, M9], mod_dac: [MCb, MC0, MC1, MC2, MC3, MCq],
              peak_dac: [MB, MC0, MC1, MC2, MC3], offset_dac: [MC0, MC1, MC2, MC3],
              bias_mirror: [MN, MC, MFS, MR, PM, PC]}
    reason: >-
      A current source below its saturation voltage is a resistor: its current then moves with its VDS, so a tail
      that leaves saturation lets the stage's current, gain and swing follow the supply and the signal, and a DAC
      sink whose node sags gives another current than its code. The supply row's criterion (tail VDS >= VDSAT + 50
      mV, its tail_guard_v) is held here on every current source of the lane (devices: each cell's sinks and
      sources, and the bias cell's cascode PC), at each sign-off corner, at the worst of four operating points
      (modulation and peaking code 15, the offset trim at +15 and -15, the input idle and held at each level):
      benches/headroom; on the built lane's R-C netlist at each corner's paired R-C corner, each device at its worst
      finger, by headroom --pex (docs/extraction.md 10).
  offset_trim:
    quantity: "crossing-point (offset) trim: the code trim picks lies inside its range"
    bench: offset
    limit: {max_abs_code: 14}
    reason: >-
      The trim (sign and 4 bits, codes -15..+15) nulls the idle output of each die before the peaking sweep. A pick
      of +/-15, the end of the range, says the die may need more correction than the trim holds, so the range is
      held one code short of its end.
  drain_soa:
    quantity: "open drain inside the device rating (process.yaml device_vds_max)"
    bench: eye
    limit: {max_from: process.yaml device_vds_max}
    reason: No device of the output stage may see more than its rated drain-source voltage at any corner.
  drc:
    quantity: "errors on the kit's full DRC deck (Magic and KLayout)"
    bench: cells
    limit: {max: 0}
    reason: The requirement asks zero errors on the kit's full deck.
  lvs:
    quantity: "netgen LVS against the schematic: pins, devices and sizes"
    bench: cells
    limit: {verdict: match}
    reason: Circuits match uniquely, no property errors, equal pin lists; no black box.
  extraction:
    quantity: "Magic R-C extraction of a laid-out cell: the circuit its LVS netlist holds, with R and C"
    bench: layout
    limit: {devices: "as the LVS netlist", nets: "as the LVS netlist", ports: "in the reference's order",
            min_resistors: 1, min_capacitors: 1}
    reason: >-
      The extracted benches (issue 18) connect the R-C netlist by position and trust it to be the laid-out
      circuit. An extraction that ends early (extresist has ended Magic on a shorted layout), drops or splits a
      device or a net, lists its ports in another order than the reference, or writes no resistors or no
      capacitors has not extracted the cell. Nets are compared by netgen on a copy with every parasitic
      resistor shorted.
  diff_routes:
    quantity: "stage-to-stage differential nets drawn symmetrically: the same layers, lengths matched"
    bench: layout
    limit: {max_mismatch_um: 30}
    reason: >-
      A length mismatch is a capacitance mismatch between the two sides of a differential node. The straps are
      0.3 um met3 / met4: 0.086 / 0.076 fF per um (the kit's technology LEF, sky130_fd_sc_hd__nom.tlef:
      CPERSQDIST x 0.3 um + 2 x EDGECAPACITANCE), so 30 um is at most 2.6 fF, under 10 % of the 27.5 fF that
      one load output alone carries after extraction (docs/layout.md) and a skew near 1 ps (0.005 UI at 5 Gbps)
      at a stage's ~45 ps time constant. Both sides must use the same layers.
  stage_nets:
    quantity: "each stage net's lumped capacitance and drive-to-load resistance at ss/85 C's paired R-C corner, under the wiring the stage-count analysis keeps both eye rows with"
    bench: layout
    corner: ss85
    limit:
      max_ff: {inner: {p: 118.2, n: 116.7}, last: {p: 109.6, n: 105.3}}
      max_ohm: {inner: {p: 62.98, n: 61.75}, last: {p: 70.32, n: 70.39}}
    reason: >-
      The stage-count analysis (docs/stage-count.md 3, `dial-peak stages ... --candidates
      benches/sizing/stage-c.yaml --corners ss85 --with-r`, 2026-12-22) put the chosen two-stage chain at ss/85 C on
      the wiring of the four-stage build of 4ef046e with every stage output's capacitance scaled: at 1.25 x both eye
      rows are met at the trim's pick at 8 and 2 mA, at 1.5 x no point meets both at 2 mA. The limits are that
      build's figures at ss/85 C's R-C corner (hrhc), put on the two roles as the model puts them (sizing.role_map):
      an inner stage net (driving the next stage) the mean of its stages 1-3, the last (driving the pre-driver) its
      stage 4; capacitance x 1.25 (the total of each side's lumped extraction, its couplings included), resistance x
      1 (the model was run with the resistance as built: drive pins to gate pins, sizing.net_resistance). A net over
      either is a net whose wiring the analysis did not cover.
  views:
    quantity: "views a client reads: LEF, Liberty, Verilog, Verilog-A and the datasheet"
    bench: views
    limit: {read_by: [openroad, sta, iverilog, openvaf]}
    reason: The requirement's `dial-peak views` writes them; each must load in its client.
