# dial-peak specification table, per lane, extracted layout. The one source of truth for every limit.
# Each row keeps the brief's figure verbatim beside the limit in force. A limit may be revised once,
# at the first milestone (docs/hand-analysis.md), with the reason and the hand-analysis figure it rests on.
# After that milestone the table is fixed.
milestone: first (hand analysis, 2026-12-16)
fixed: true
rows:
  - id: supply
    quantity: Supply voltage of the gain stages, bias and DACs (VDD)
    conditions: all corners; tt/27 C, ss/85 C, ff/-40 C signed off
    unit: V
    brief: "supply 1.5 V"
    brief_value: 1.5
    limit: {nominal: 1.5, tail_guard_v: 0.05}
    method: >-
      Every bench drives VDD with 1.5 V (the supply-step bench adds +/-5 %). A stage passes the headroom check
      when, at the operating point, every tail device has VDS >= VDSAT + 50 mV and the pair has VDS >= VDSAT.
    hand_note: "Kept at 1.5 V: with load and pair bodies tied to their sources and bleeders, every tail stays at VDS >= VDSAT + 50 mV at tt, ss/85 C and ff/-40 C (hand-analysis headroom table); with bodies on ground ss/85 C fails."
    status: confirmed
    revision: null

  - id: input
    quantity: Data input
    conditions: PRBS-7, 5 Gbps, NRZ, at the first stage's input common mode
    unit: mVppd
    brief: "5 Gbps PRBS-7 with 200 mV differential input"
    brief_value: 200
    limit: {max: 200}
    method: >-
      200 mV is peak-to-peak differential (100 mV peak-to-peak on each side, in antiphase), i.e. a
      +/-100 mV differential step. Edges 20-80 % in 30 ps (0.15 UI). Benches apply no larger input.
    hand_note: "Kept: a 4-stage chain gain of about 22-24 dB (bench) turns 200 mVppd into more than 1 Vppd at the output stage's input."
    status: confirmed
    revision: null

  - id: modulation
    quantity: Modulation current Imod, set by the 4-bit modulation code
    conditions: codes 0..15, each corner
    unit: mA
    brief: "modulation current 2 to 8 mA in 4-bit steps, monotonic"
    brief_value: [2, 8]
    limit: {min_at_code0: 2.0, max_at_code15: 8.0, tolerance: 0.10, monotonic: true, steps: 16}
    method: >-
      Imod = half the peak-to-peak differential output current through the load (static, input held at
      +/-100 mV for each polarity). Code 0 within 10 % of 2 mA, code 15 within 10 % of 8 mA, every step > 0.
    hand_note: "Kept: 8 mA fits the output stage budget (power row); the modulation DAC is issue 3."
    status: confirmed
    revision: null

  - id: eye_height
    quantity: Vertical eye opening of the output current
    conditions: 5 Gbps PRBS-7, 200 mVppd input, bond-wire/pad/load model, best peaking code, Imod = 2 and 8 mA
    unit: "% of Imod"
    brief: "eye height at least 70 % of the set modulation at the best peaking code"
    brief_value: 70
    limit: {min: 70}
    method: >-
      Signal: differential current through the load (OSA: difference of the two 50 ohm currents; open drain:
      VCSEL current minus its mean). Discard the first 2 x 127 bits for settling, fold the rest on the UI
      (clock from the pattern, no CDR), eye height = min of the '1' samples minus max of the '0' samples inside a
      window of 0.2 UI centred on the eye centre (centre = midpoint between mean crossings). Divided by the
      peak-to-peak set modulation (2 x Imod).
    hand_note: "Kept, at risk: the peaked 4-stage chain reaches only 1.6-2.2 GHz (0.32-0.44 x the bit rate) at the 0.5 V top of the Vctrl span with the tail headroom guard met; issue 3 must widen the Vctrl span or taper the stages. Held by the eye bench (issue 3)."
    status: confirmed
    revision: null

  - id: dj
    quantity: Deterministic jitter
    conditions: as eye_height, at the code trim picks
    unit: UI
    brief: "deterministic jitter at most 0.15 UI"
    brief_value: 0.15
    limit: {max: 0.15}
    method: >-
      Zero crossings of the differential load current, linearly interpolated, after the same 2 x 127 bits
      of settling; each crossing folded modulo the UI; Dj = peak-to-peak spread of the folded crossing times
      (no random jitter in simulation, so peak-to-peak is all deterministic: ISI plus DCD).
    hand_note: "Kept: as eye_height; the peaked chain's bandwidth leaves ISI within reach of 0.15 UI, to be measured by the eye bench."
    status: confirmed
    revision: null

  - id: power
    quantity: Power from the 1.5 V supply at Imod = 8 mA
    conditions: tt/27 C, nominal; ss/85 C and ff/-40 C reported
    unit: mW
    brief: "no more than 20 mW at 8 mA"
    brief_value: 20
    limit: {max: 20}
    method: >-
      Mean of VDD x I(VDD) over the PRBS run, including gain stages, output stage, bias and both DACs, and the
      output current when the pull-ups (OSA 50 ohm or VCSEL anode) are returned to the same 1.5 V.
    hand_note: "Kept: hand budget 16.8-17.9 mW at 8 mA over the three corners (4 x measured tail + 8 mA + 0.3 mA bias)."
    status: confirmed
    revision: null

  - id: area
    quantity: Layout area per lane
    conditions: the lane's cell bounding box, shared bias counted once and divided by the lane count
    unit: mm2
    brief: "at most 0.02 mm2"
    brief_value: 0.02
    limit: {max: 0.02}
    method: Bounding box of the extracted lane layout from Magic, in mm2.
    hand_note: "Kept: device-by-device estimate 0.014 mm2 per lane; the layouts measure it."
    status: confirmed
    revision: null

  - id: crosstalk
    quantity: Jitter added to a victim lane by an aggressor lane
    conditions: neighbouring lanes at the fixed pitch, aggressor with an uncorrelated PRBS-7 phase
    unit: UI
    brief: "crosstalk: an aggressor lane adds at most 0.03 UI of jitter to its neighbour"
    brief_value: 0.03
    limit: {max: 0.03}
    method: Dj of the victim with the aggressor running minus Dj with the aggressor's input held static.
    hand_note: "Kept: no hand figure; the multi-lane bench measures it."
    status: confirmed
    revision: null

  - id: load_z
    quantity: Active-inductor load impedance against the Eq. 3 model (Fig. 1(b) solved whole)
    conditions: 10 MHz to 5 GHz, tt/27 C, ss/85 C, ff/-40 C, Vctrl 0, 0.2, 0.3, 0.4, 0.5 V
    unit: "%"
    brief: ".ac impedance of the load cell against the Eq. 3 model, within 15 %"
    brief_value: 15
    limit: {max: 15}
    method: >-
      Small-signal current into the load's source node at its DC operating point (drain current held by a
      bench current sink). Model, all from the same .op: the Fig. 1(b) circuit of Eq. 3 solved without dropping
      the current through Cgs and with the gate node's capacitance Cg to AC ground (load Cgd + Cgdo, pfet Cdb,
      Cgd + Cgdo): Z = (1 + s R (Cgs + Cg)) / ((gm + s Cgs)(1 + s R Cg)), in parallel with 1/gds of the load;
      gm, Cgs (intrinsic + overlap) of the load device, R = 1/gds of the triode pfet. Figure = max over
      frequency of |Zsim - Zmodel| / |Zmodel|. The error against Eq. 3 as printed is reported beside it.
    status: revised
    revision:
      what: the model the 15 % is held against (the limit itself is unchanged)
      reason: >-
        Eq. 3 drops the current through Cgs (Ix = (gm + s Cgs) Vgs, not gm Vgs). Its inductance Cgs R / gm
        is then overstated by R / (R - 1/gm); over our Vctrl span R runs from about 1/gm to 5/gm, so Eq. 3 as
        printed misses the simulated load by up to 49 % (ff/-40 C, Vctrl 0.5 V, hand analysis run) while the
        complete form of the same circuit holds within 12 %. Eq. 3 is the limit of that form for R >> 1/gm.
      hand_figure: "Eq. 3 as printed: 10-49 % error; complete Fig. 1(b) form: 5-12 % (docs/hand-analysis.md)"
