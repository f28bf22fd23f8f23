# The one list of what is not yet met, not yet measured or not yet built (src/dial_peak/open_list.py reads it).
# CI prints it on every run (`dial-peak open`); `dial-peak spec` shows each row's state from it. A failing check
# matches an entry when row and bench are equal, its corner is one of `corners` (none: any) and its condition
# starts with `cond` (none: any). States: 'open' = measured and unmet (`measured` says what); 'not measured' = the
# figure has not been measured under the row's conditions (measured: null, or what is known); 'not built' = a
# command, size, view, bench form or next-release item of the requirement that nothing builds yet (row: the
# specification row or gate it would be held by, or null). Every item of the requirement is listed in
# spec/requirement.yaml with the test that builds it or its entry here (tests/test_requirement.py).
# A test fails on an open entry that is met. No release is cut while this list holds a row.
open:
  - id: area-lane-layout
    row: area
    bench: layout
    state: open
    cond: 1-lane driver
    condition: >-
      the lane's outline from the whole-lane layout (build --lanes 1): a 1-lane driver carries its bias whole; the
      leaf cells alone add up to 22,627 um2 (bias 6,402, modulation DAC 4,746, peaking DAC 3,974, the two stages'
      tails 2,114, the pre-driver 2,039), over the row before any routing
    measured: "0.03847 mm2 (outline 213.90 x 179.86 um; leaf cells 22,627 um2, routing and white space 41 %)"
    where: "dial-peak build --lanes 1 --stages 2 --imod-bits 4 --out build/drv1, 2026-12-22, the cells of issue 50 (the shrink is issue 16)"
    limit: "<= 0.02 mm2"
    since: 2026-12-17

  - id: chain-bw-stages
    row: chain_bw
    bench: chain-bw
    state: open
    corners: [tt, ss85, ff-40]
    condition: >-
      the two gain stages alone (bench chain-bw: Vctrl from a source over design.yaml vctrl_range, the peaking
      DAC's span, 0.3-0.7 V): at every Vctrl the chain's in-band peaking is over design.yaml's
      max_inband_peaking_db (1.0 dB), so no point counts. The peaking the eye wants (the trim's picks) makes up for
      the pre-driver's and the output's poles; below the DAC's span the stages alone do widen within 1 dB
    measured: >-
      the least peaking, Vctrl 0.3 V: tt 1.63 dB at 9.74 GHz against 4.73 GHz unpeaked, ss85 1.04 dB at 8.02 against
      3.96 GHz, ff-40 2.82 dB at 12.73 against 6.12 GHz. Below the span (the bench's source at 0-0.25 V, not a
      DAC code): tt 0.2 V 0.79 dB 9.48 GHz (x2.00), ss85 0.2 V 0.42 dB 7.75 GHz, ff-40 0 V 0.32 dB 11.84 GHz
    where: >-
      dial-peak bench chain-bw, 2026-12-22, the cells of issue 50 (below the span: benches/chain_bw run() with
      vctrl_range set to 0-0.3 V, the same day); CI: tests/test_benches.py::test_peaking_widens_bandwidth_at_every_corner
    limit: ">= x1.2 within 1.0 dB in-band peaking"
    since: 2026-12-22

  - id: chain-bw-lane
    row: chain_bw
    bench: chain-bw-lane
    state: open
    corners: [tt, ss85, ff-40]
    condition: >-
      the two-stage chain inside the schematic lane (its last stage's outputs, loaded by the pre-driver), Vctrl from
      the lane's peaking DAC at each of its 16 codes: no code keeps the chain's in-band peaking within design.yaml's
      max_inband_peaking_db (1.0 dB). The chain peaks to make up for the pre-driver's and the output stage's poles
      (the eye's picks, codes 4-12, peak it 3-6 dB); the stages alone miss it as well (chain-bw-stages)
    measured: >-
      the least peaking, code 15: tt 2.09 dB at 11.24 GHz against 5.68 GHz unpeaked (x1.98), ss85 1.53 dB at 9.26
      against 4.74 GHz, ff-40 2.33 dB at 14.57 against 7.36 GHz
    where: >-
      dial-peak bench chain-bw --pex --build <build> (the schematic lane's half), 2026-12-22, the cells of issue 50;
      CI: tests/test_eye_pex.py::test_extracted_chain_bandwidth_with_and_without_peaking
    limit: ">= x1.2 within 1.0 dB in-band peaking"
    since: 2026-12-22

  - id: chain-delay-leads
    row: chain_bw
    bench: attribution
    state: open
    condition: >-
      the chain's delay as the stages' bench reads it (benches/attribution.py stages_measure: the phase slope of the
      lane's input to the last stage's outputs at 100 MHz), schematic lane, tt, code 7, between 0 and one bit: on the
      two-stage lane it is negative, a phase lead: each active-inductor load's zero lies below its poles, and with
      two stages peaking hard the zeros' lead outweighs the poles' lag at low frequency. The figure is no
      propagation delay there; the eye's own timing is held by the Dj row
    measured: "-11.0 ps (tt, peaking code 7)"
    where: "tests/test_attribution.py::test_stage_responses_multiply_to_the_chain_the_chain_bench_measures, 2026-12-22"
    limit: "0 < delay < 200 ps (one bit)"
    since: 2026-12-22

  - id: one-code-extracted
    row: eye_height
    bench: eye-pex-one-code
    state: open
    corners: [ss85]
    condition: >-
      one peaking code for both set Imods at ss/85 C on the extracted lane: the extracted walk picks a code for each
      Imod (as the schematic lane's trim does), and each meets both rows at its Imod; no code meets the eye row at
      8 mA and at 2 mA together there (8 mA passes at codes 1-2, 2 mA at code 5 only). The schematic lane has such a
      code at every corner (ss85 code 5: 93.3 / 91.5 %). Held by no CI check (CI runs each Imod at its own pick)
    measured: >-
      ss85, extracted at hrhc: at the 8 mA pick (code 2) 71.8 % at 8 mA and 62.3 % at 2 mA; at the 2 mA pick (code
      5) 58.9 % at 8 mA and 70.1 % at 2 mA; code 3 68.1 / 65.9 %, code 4 63.7 / 68.4 %
    where: "dial-peak bench eye --lanes 1 --rate 5g --prbs 7 --corners tt,ss85,ff-40 --pex --build <build>, 2026-12-22 (docs/extracted-lane.md 2)"
    limit: ">= 70 % of 2 x Imod at 8 and 2 mA at one code"
    since: 2026-12-22

  - id: stage-net-wiring
    row: stage_nets
    bench: layout
    state: open
    corners: [ss85]
    cond: a2n
    condition: >-
      the last stage's negative output (a2n, into the pre-driver) carries more capacitance at ss/85 C's paired R-C
      corner than the stage-count analysis covered (spec.yaml gates.stage_nets: 1.25 x the four-stage build of
      4ef046e's last stage net, its n side). The net is mostly its cells' own: the pair's drain straps beside its
      tail straps (23 fF at nominal), the load's source beside vdd (25 fF), the pre-driver's and keep-alive pins;
      the route between them is about 19 fF of the 88 at nominal. Every other stage net and every resistance is
      under its limit. The extracted eye meets both rows at every corner and Imod at its pick (docs/extracted-lane.md)
    measured: >-
      a2n 107.7 fF, 69.9 ohm at ss85's R-C corner (hrhc), 123.2 um routed (limit 105.3 fF, 70.39 ohm); a2p 106.7 fF
      (limit 109.6), a1p / a1n 112.7 / 110.3 fF (limits 118.2 / 116.7). Before the second stage was mirrored
      (issue 50's floorplan): a2n 113.0 fF, 171.2 um. The --stages 4 build with the same placement rule: a1p
      121.6, a1n 118.0, a4n 107.5 fF over their limits
    where: "dial-peak build --lanes 1 --stages 2 --imod-bits 4 --out build/drv1 (and --stages 4), 2026-12-22; CI: tests/test_build.py::test_stage_nets_reported_and_held"
    limit: "<= 105.3 fF and <= 70.39 ohm (last stage net, n side)"
    since: 2026-12-22

  - id: chain-bw-extracted
    row: chain_bw
    bench: chain-bw-pex
    state: open
    corners: [tt, ss85, ff-40]
    condition: >-
      the chain inside the built lane's R-C netlist (the two-stage cells of issue 50, the second stage drawn right to
      left: issue 51) at each corner's paired R-C corner, every peaking code, against the schematic chain without
      peaking: the stage nets' own wiring (the pair's drain straps beside its tail, the load's source beside vdd,
      their finger and tap resistance: docs/extracted-lane.md, where the eye goes) takes the chain's bandwidth to
      about that of the unpeaked schematic chain; the peaking the eye's picks ask for (codes 2-7) is over 1 dB
    measured: >-
      the widest code within 1.0 dB: tt code 15 6.14 against 5.68 GHz (x1.08, 0.9 dB), ss85 code 13 4.69 against
      4.74 GHz (x0.99, 0.9 dB); ff-40 none within 1 dB
    where: >-
      dial-peak bench chain-bw --corners tt,ss85,ff-40 --pex --build <build of 2b01a07's placement>, 2026-12-22; CI:
      tests/test_eye_pex.py::test_extracted_chain_bandwidth_with_and_without_peaking
    limit: ">= x1.2 within 1.0 dB in-band peaking"
    since: 2026-12-22

  - id: area-hand-estimate
    row: area
    bench: hand
    state: open
    condition: >-
      the hand analysis's area estimate (hand.budgets: the devices' drawn area x the routing factor): the two-stage
      chain's wider tails, pre-driver tail and DAC switches put the devices alone over the row; the layout's own
      figure is area-lane-layout
    measured: "0.02069 mm2 (estimate from device sizes)"
    where: "dial-peak hand, 2026-12-22, the cells of issue 50; CI: tests/test_benches.py::test_power_and_area_budgets"
    limit: "<= 0.02 mm2"
    since: 2026-12-22

  - id: method-faults-uncaught
    row: eye_height
    bench: method
    state: open
    condition: >-
      planted faults of the eye transient's method, each held against the reference method (design.yaml
      method_hold 'together': 0.5 points of eye, 0.005 UI of Dj) on the schematic lane at tt, at 8 mA (the 8 mA
      trim's pick, code 7: where the four-stage lane caught each of them) and at 2 mA (the 2 mA pick, code 8): the
      largest step at 12 ps (tests/cases/spec_faults/method_step_12ps.patch), no settling run
      (tests/cases/spec_faults/method_settle_16.patch), the settling run's state not handed over
      (tests/cases/method_faults/handover_not_included.patch). On the two-stage lane the 12 ps step is caught at
      2 mA only, the other two at neither: the lane settles inside the eye run's own 16 settling bits, and at 8 mA
      its eye (about 100 % of 2 x Imod) moves just under the hold
    measured: >-
      tt 8 mA code 7, reference 100.518 % / 0.0289 UI: 12 ps step 100.020 % / 0.0279 UI (-0.498 points), no
      settling run 100.035 % / 0.0265 UI (-0.483 points); tt 2 mA code 8, reference 94.523 % / 0.0290 UI: no settling
      run 94.366 % / 0.0262 UI (-0.157 points; the 12 ps step 93.653 %, -0.870 points: caught); handover left out: no
      miss at 8 mA (tests/test_method.py, 2026-12-22). At ss85 2 mA code 5 no settling run -0.05 points, at ff-40 2
      mA code 12 -0.15 points (benches/method.py run() on the patched spec copy, 2026-12-22)
    where: "tests/test_method.py::test_a_planted_method_misses_its_hold, test_a_planted_handover_misses_its_hold"
    limit: "the planted method misses the hold (|eye - reference| > 0.5 points or |Dj - reference| > 0.005 UI)"
    since: 2026-12-22

  - id: chain-gain-below-unity
    row: chain_bw
    bench: chain-bw
    state: open
    cond: "small-signal gain"
    condition: >-
      the small-signal DC gain of the two gain stages alone (bench chain-bw, at every Vctrl of its span) above
      unity (0 dB) at every corner: each stage's gain is about gm(pair) / gm(load), and the chosen loads (70 um at
      L 0.15, sized for the chain's bandwidth on the sizing model) take as much gm as the pairs, so the stages are
      peaking buffers at tt and ff/-40 C; the swing comes from the pre-driver, and the output pair still switches
      fully at VDD - 5 % (out_switching gate) at 200 mVppd
    measured: "tt -0.02 dB, ss85 +0.25 dB, ff-40 -0.54 dB (two stages; the DC gain is the same at every Vctrl)"
    where: "dial-peak bench chain-bw, 2026-12-22, the cells of issue 50; CI: tests/test_benches.py::test_the_chain_still_amplifies"
    limit: "> 0 dB"
    since: 2026-12-22

  - id: fault-triode-fifth-8ma
    row: dj
    bench: eye
    state: open
    cond: "planted: triode pfet at one fifth of its width, 8 mA"
    condition: >-
      the planted fault 'triode pfet drawn at one fifth of its width' (tests/cases/faults/triode_fifth.patch) at 8 mA,
      tt, held as on the four-stage lane (no code meets the Dj row): on the two-stage lane the peaking DAC's
      least-peaking code still meets it at 8 mA. The fault is caught at 2 mA, where no code meets the Dj row at any
      corner (tests/test_faults.py), and the Dj row holds both Imods
    measured: "tt 8 mA, triode at W/5: code 15 0.148 UI (under 0.15), ss85 code 15 0.153, ff-40 code 15 0.121 UI"
    where: "trim.sweep on the planted lane, codes 0-15, 2026-12-22; CI: tests/test_faults.py::test_triode_pfet_at_one_fifth_width_no_code_meets_dj_at_8_mA (codes 8, 13-15)"
    limit: "no code meets Dj <= 0.15 UI"
    since: 2026-12-22

  - id: fault-stage-tail-modulation
    row: modulation
    bench: modulation
    state: open
    cond: "planted: stage tails at half width"
    condition: >-
      the planted fault 'tail device halved' on the gain stages' tails (tests/cases/faults/stage_tail_half.patch),
      held as on the four-stage lane by the modulation row: the two-stage chain at half current still switches
      the output pair nearly fully, so code 15 stays above 8 mA. The requirement's fault is held by the output
      stage's tail (out_tail_half: code 15 about 4 mA); this one is caught by the output pair's switching at ss/85 C
      (out_switching 98.9 % against 99 %, tests/test_faults.py)
    measured: "code 15: 8.09 / 8.07 / 8.14 mA at tt / ss85 / ff-40 (the lane as drawn 8.20 / 8.21 / 8.27 mA)"
    where: "dial-peak's modulation bench on the planted lane, 2026-12-22; CI: tests/test_faults.py::test_stage_tail_halved_fails_the_modulation_row"
    limit: "code 15 below 8.0 mA"
    since: 2026-12-22

  - id: crosstalk
    row: crosstalk
    bench: array
    state: not measured
    condition: jitter an aggressor lane adds to its neighbour at the array's fixed pitch
    measured: null
    where: "not measured: no multi-lane build or bench yet (issue 19)"
    limit: "<= 0.03 UI"
    since: 2026-12-16

  - id: view-lef
    row: views
    bench: views
    state: not built
    condition: "the LEF view of a build (`dial-peak views build/drv4`), read by OpenROAD with the kit's technology LEF"
    measured: null
    where: "not built: there is no `dial-peak views` command (issue 20)"
    limit: loads in openroad (read_lef)
    since: 2026-12-16

  - id: view-liberty
    row: views
    bench: views
    state: not built
    condition: "the Liberty view of a build, each entry from a measured figure, read by OpenSTA"
    measured: null
    where: "not built: there is no `dial-peak views` command (issue 20)"
    limit: loads in sta (read_liberty)
    since: 2026-12-16

  - id: view-verilog
    row: views
    bench: views
    state: not built
    condition: "the behavioural Verilog view of a build, read by Icarus and Verilator"
    measured: null
    where: "not built: there is no `dial-peak views` command (issue 20)"
    limit: compiles in iverilog and verilator --lint-only
    since: 2026-12-16

  - id: view-verilog-a
    row: views
    bench: views
    state: not built
    condition: "the Verilog-A view of a build, compiled by OpenVAF and loaded by ngspice"
    measured: null
    where: "not built: there is no `dial-peak views` command (issue 20)"
    limit: compiles in openvaf and loads in ngspice
    since: 2026-12-16

  - id: view-datasheet
    row: views
    bench: views
    state: not built
    condition: "the datasheet: the specification table with each row's measured figure and the code trim picks at tt, ss/85 C and ff/-40 C"
    measured: null
    where: "not built: there is no `dial-peak views` command (issue 20)"
    limit: every row and the trimmed code printed from measured results
    since: 2026-12-16

  - id: array
    row: null
    bench: build
    state: not built
    condition: >-
      `dial-peak build --lanes 4` (and 2): an array of open-drain outputs at a fixed lane pitch, with shared bias
      and per-lane trim, signed off like the lane (DRC on both decks, LVS, R-C extraction); the area row counts the
      shared bias once, divided by the lane count
    measured: null
    where: "not built: the compiler refuses any --lanes but 1 (compile/structure.py SUPPORTED_LANES; issue 19)"
    limit: the array signed off; each row held per lane
    since: 2026-12-16

  - id: trim-extracted
    row: null
    bench: trim
    state: not built
    condition: >-
      `dial-peak trim` on the extracted lane (the requirement's table is per lane, extracted): a code that meets
      every row at tt, ss/85 C and ff/-40 C. bench eye --pex walks the extracted lane's codes for eye height and
      Dj; no trim command runs the extracted lane and holds every row at its pick
    measured: null
    where: "not built: dial-peak trim has no --pex form (issue 18)"
    limit: a code meeting every row at each sign-off corner, after extraction
    since: 2026-12-18

  - id: modulation-extracted-lane
    row: modulation
    bench: modulation-pex
    state: not built
    condition: >-
      the modulation row (codes 0 to 15, 2 to 8 mA, monotonic) on the built lane's R-C netlist; bench modulation
      --pex holds it on the lane with the extracted leaf cells of the modulation path (mod_dac, out_stage,
      bias_mirror), not on the whole extracted lane
    measured: null
    where: "not built: the modulation bench does not take the built lane's R-C netlist yet (issue 18)"
    limit: "code 0 <= 2.0 mA, code 15 >= 8.0 mA, monotonic, DNL within 0.5 LSB"
    since: 2026-12-18

  - id: supply-step-extracted
    row: eye_height
    bench: supply-step-pex
    state: not built
    condition: the supply-step bench (+/-5 % VDD step during data) on the built lane's R-C netlist at its trimmed code
    measured: null
    where: "not built: the supply-step bench runs the schematic lane only (issue 18)"
    limit: the eye and Dj rows through the step
    since: 2026-12-18

  - id: startup-extracted
    row: startup
    bench: startup-pex
    state: not built
    condition: the bias start-up bench (10 ns and 10 us VDD ramps) on the built lane's R-C netlist
    measured: null
    where: "not built: the start-up bench runs the schematic lane only (issue 18)"
    limit: every bias node within 1 % of its DC value, settled
    since: 2026-12-18

  - id: supply-headroom-extracted
    row: headroom
    bench: headroom-pex
    state: open
    corners: [ss85]
    condition: >-
      the headroom gate (spec.yaml gates.headroom: every current source of its list, the stage tails, the
      pre-driver's tail, the keep-alive sinks, the modulation, peaking and offset DACs' unit sinks and the bias
      cell's mirror outputs and cascode, |VDS| >= |VDSAT| + the supply row's 50 mV guard at the worst of its
      operating points, modulation and peaking code 15) on the built lane's R-C netlist at ss/85 C's paired R-C
      corner (hrhc), every finger of each device read (bench headroom --pex). The schematic lane passes there (least
      +10 mV over the guard, stage 2's tail); on the extracted lane the failing sources' margins are 16-45 mV lower.
      Traced (docs/extracted-lane.md 4): the peaking DAC's sinks lose it to Vctrl, 39.6 mV low at the triode gates,
      from resistance at single devices, not along the buses: the bias reference's vss leg (64 ohm at hrhc) against
      the DAC sinks' (43 ohm, MB; the units' 0.3 mV), the reference's vdd leg (72 ohm), one via a column and at the
      rail in the bias and DAC cells (16.6 + 11.8 mV), and Magic's contact resistance at the Vctrl resistor's ends
      (99 + 86 ohm, 11.4 mV; the kit model has head resistance of its own: possibly counted twice, not confirmed); the
      tails and the modulation DAC's units lose theirs mostly on the tail and s nets' own resistance. One attempt,
      low-resistance source legs in the bias and DAC cells (not kept: docs/extracted-lane.md 4), gave +36 mV at
      ss85 but Imod 7.95 / 7.92 mA at code 15 and the ss85 2 mA eye 68.4 %. tt and ff-40 pass. What this entry holds is the gate's list only: the supply
      row's other clause, each pair's VDS >= VDSAT, is entry supply-pair-headroom-extracted
    measured: >-
      ss85 (hrhc): 19 of 28 sources pass; the least is the peaking DAC's MC3 (its worst finger, X280 of 8, input at
      '0') 0.280 V against VDSAT 0.258 V: -28 mV against the 50 mV guard; also below it: peak_dac MC2 -9 mV, stage 2's
      tail (worst of 110 fingers) -10 mV, stage 1's -4 mV, the modulation DAC's units MCb and MC0-MC3 -5 mV (schematic,
      each at its own worst point: +16, +36, +10, +12, +28 mV). tt +30 mV (peak_dac MC3), ff-40 +19 mV (peak_dac MC3): pass.
      Supply power at modulation code 15, peaking code 15 (mean of the input's two levels): extracted 19.25 / 19.48 /
      19.34 mW against schematic 19.61 / 19.84 / 19.71 mW at tt / ss85 / ff-40
    where: >-
      dial-peak bench headroom --pex --build <build> --corners tt,ss85,ff-40, <build> = dial-peak build --lanes 1
      --stages 2 --imod-bits 4 of branch i51-headroom (main f44c568), 2026-12-22; tests/test_headroom_pex.py
    limit: "|VDS| >= |VDSAT| + 50 mV, every current source of gates.headroom's list (every finger), at each sign-off corner"
    since: 2026-12-22

  - id: supply-pair-headroom-extracted
    row: supply
    bench: stage-op-pex
    state: not built
    condition: >-
      the supply row's pair clause (each differential pair's VDS >= VDSAT at 1.5 V) on the built lane's R-C
      netlist: bench headroom --pex holds the current sources of the headroom gate (the tails among them,
      supply-headroom-extracted), not the pairs; the operating-point bench holds the pair clause on the schematic
      stage only
    measured: null
    where: "not built: no bench reads the pairs' VDS of the extracted lane"
    limit: "pair VDS >= VDSAT, at each sign-off corner"
    since: 2026-12-22

  - id: next-de-emphasis
    row: null
    bench: next release
    state: not built
    condition: "next release: a de-emphasis tap"
    measured: null
    where: "not built"
    limit: a design and its benches, signed off as the lane is
    since: 2026-12-16

  - id: next-8-lanes
    row: null
    bench: next release
    state: not built
    condition: "next release: an 8-lane build (`build --lanes 8`), on the array of entry 'array'"
    measured: null
    where: "not built: the compiler builds 1 lane (issue 19)"
    limit: the 8-lane array signed off; each row held per lane
    since: 2026-12-16

  - id: next-nvt-load
    row: null
    bench: next release
    state: not built
    condition: "next release: nfet_03v3_nvt as an optional active-inductor device, compared against the lvt load"
    measured: null
    where: "not built: the load is drawn with nfet_01v8_lvt only"
    limit: the load-impedance bench and the lane's rows with each device, side by side
    since: 2026-12-16

  - id: next-padded-tile
    row: null
    bench: next release
    state: not built
    condition: >-
      next release: a padded test tile using the kit's sky130_fd_io cells as peers; the finished tile is where the
      full DRC deck's density and fill rules apply
    measured: null
    where: "not built"
    limit: the tile clean on the kit's full DRC deck, density and fill included
    since: 2026-12-16
