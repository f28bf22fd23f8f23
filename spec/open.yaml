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
      leaf cells alone add up to 22,070 um2 (bias 6,319, modulation DAC 4,692, peaking DAC 3,841), over the row
      before any routing
    measured: "0.03739 mm2 (outline 213.90 x 174.80 um; leaf cells 22,070 um2, routing and white space 41 %)"
    where: "dial-peak build --lanes 1 --stages 4 --imod-bits 4 --out build/drv1, 2026-12-17 (the shrink is issue 16)"
    limit: "<= 0.02 mm2"
    since: 2026-12-17

  - id: eye-height-extracted
    row: eye_height
    bench: eye-pex
    state: open
    corners: [tt, ss85, ff-40]
    condition: >-
      eye height of the built lane's R-C netlist (R on every net of the lane's structure, the capacitances of
      Magic's lumped extraction, resistors below 0.3 ohm shorted but on vss and vdd: spec/process.yaml extraction,
      docs/extraction.md 8) at each corner's paired R-C corner, at its own trimmed peaking code (bench eye --pex):
      below the row at tt and ss/85 C at both set Imods, and at ff/-40 C at 2 mA (ff/-40 C at 8 mA passes); where the
      eye goes: docs/attribution.md (issue 28); the gate poly cut by issue 36 (docs/gate-resistance.md), the
      rest is issue 37's
    measured: >-
      with the setting in force, in the eye method in force (a 238-bit settling run, 16 settling bits, 3 ps; the R-C
      network reduced below 1 ps), each finger of the signal devices contacted at both ends (issue 36), at each
      corner's pick, eye in % of the extracted lane's own 2 x Imod: 8 mA tt code 6 49.0 % of 2 x 8.155 mA (code 5:
      55.2 %, the best of 16), ss85 code 5 -17.3 % of 2 x 8.414 mA (+4.7 % at code 1 the highest of 16), ff-40 code 8 85.1 % of 2 x 8.113 mA (passes); 2 mA at those codes tt 57.7 %, ss85 -27.3 %, ff-40
      67.7 %. Before issue 36 (the kit's pads alone) at that layout's picks: 8 mA tt code 5 45.13 %, ss85 code 3
      -14.18 %, ff-40 code 7 82.40 %; 2 mA 53.97 / -12.05 / 60.45 % (docs/gate-resistance.md 4)
    where: >-
      dial-peak bench eye --lanes 1 --rate 5g --prbs 7 --corners tt,ss85,ff-40 --pex (the 16 codes at tt and ss85,
      the walk at ff-40, 2 mA at the picks), 2026-12-21 22:22-23:35, the code of d5a4e8f (docs/gate-resistance.md 4);
      CI: tests/test_eye_pex.py::test_extracted_eye_at_each_corners_pick (8 mA, at tests/plans.py's picks)
    limit: ">= 70 % of 2 x Imod"
    since: 2026-12-16

  - id: dj-extracted
    row: dj
    bench: eye-pex
    state: open
    corners: [tt, ss85]
    condition: >-
      Dj of the built lane's R-C netlist (resistors below 0.3 ohm shorted but on vss and vdd: spec/process.yaml
      extraction) at each corner's paired R-C corner, at its own trimmed peaking code, 8 and 2 mA (bench eye --pex):
      above the row at tt and ss/85 C (ff/-40 C passes at both)
    measured: >-
      with the setting in force, in the eye method in force, each finger of the signal devices contacted at both
      ends (issue 36), at each corner's pick: 8 mA tt code 6 0.201 UI (the least of 16 codes; code 5 0.203 UI), ss85
      code 5 0.479 UI, ff-40 code 8 0.069 UI (passes); 2 mA tt 0.202 UI, ss85 0.767 UI, ff-40 0.070 UI (passes).
      Before issue 36 at that layout's picks: 8 mA tt 0.241, ss85 0.457, ff-40 0.067 UI; 2 mA 0.238 / 0.713 /
      0.069 UI (docs/gate-resistance.md 4)
    where: >-
      dial-peak bench eye --lanes 1 --rate 5g --prbs 7 --corners tt,ss85,ff-40 --pex, 2026-12-21 22:22-23:35, the
      code of d5a4e8f (docs/gate-resistance.md 4); CI: tests/test_eye_pex.py::test_extracted_eye_at_each_corners_pick
      (8 mA)
    limit: "<= 0.15 UI"
    since: 2026-12-16

  - id: chain-bw-lane
    row: chain_bw
    bench: chain-bw-lane
    state: open
    corners: [tt, ss85, ff-40]
    condition: >-
      the two-stage chain inside the schematic lane (its last stage's outputs, loaded by the pre-driver), Vctrl from
      the lane's peaking DAC at each of its 16 codes: no code keeps the chain's in-band peaking within design.yaml's
      max_inband_peaking_db (1.0 dB). The chain peaks to make up for the pre-driver's and the output stage's poles
      (the eye's picks, codes 4-12, peak it 3-6 dB); the stages alone (bench chain-bw, Vctrl from a source over
      design.yaml vctrl_sweep) meet the row at every corner below the DAC's span (Vctrl 0-0.2 V)
    measured: >-
      the least peaking, code 15: tt 2.09 dB at 11.24 GHz against 5.68 GHz unpeaked (x1.98), ss85 1.53 dB at 9.26
      against 4.74 GHz, ff-40 2.33 dB at 14.57 against 7.36 GHz; the stages alone: tt Vctrl 0.2 V 0.79 dB 9.48
      against 4.73 GHz (x2.00), ss85 0.2 V 0.42 dB 7.75 against 3.96 GHz, ff-40 0 V 0.32 dB 11.84 against 6.12 GHz
    where: >-
      dial-peak bench chain-bw --pex --build <build> (the schematic lane's half) and dial-peak bench chain-bw,
      2026-12-22, the cells of issue 50; CI: tests/test_eye_pex.py::test_extracted_chain_bandwidth_with_and_without_peaking
    limit: ">= x1.2 within 1.0 dB in-band peaking"
    since: 2026-12-22

  - id: chain-bw-extracted
    row: chain_bw
    bench: chain-bw-pex
    state: open
    corners: [tt, ss85, ff-40]
    condition: >-
      the chain inside the built lane's R-C netlist at each corner's paired R-C corner, every peaking code, against
      the schematic chain without peaking: the wiring's R-C takes the chain's bandwidth to about half the
      schematic's (the resized chain is not yet drawn as sized: issue "The resized chain drawn")
    measured: >-
      the widest code within 1.0 dB: tt code 15 6.11 against 5.68 GHz (x1.08, 0.93 dB), ss85 code 13 4.67 against
      4.74 GHz (x0.99, 0.88 dB); ff-40 none (code 15 1.09 dB at 8.23 GHz against 7.36 GHz)
    where: >-
      dial-peak bench chain-bw --pex --build <build of the issue-50 cells>, 2026-12-22; CI:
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

  - id: method-settling-faults
    row: eye_height
    bench: method
    state: open
    condition: >-
      two planted faults of the eye transient's method, each held against the reference method (design.yaml
      method_hold 'together') on the schematic lane at tt, 2 mA, the trim's pick (code 8): no settling run
      (tests/cases/spec_faults/method_settle_16.patch) and the settling run's state not handed over
      (tests/cases/method_faults/handover_not_included.patch). On the two-stage lane neither moves a figure past the
      hold: the lane settles inside the eye run's own 16 settling bits, so the faults are not caught there
      (tests/test_method.py holds both as listed misses; the 12 ps step fault is caught)
    measured: >-
      no settling run: eye 94.366 % against the reference's 94.523 % (-0.16 points; hold 0.5), Dj 0.0262 against
      0.0290 UI (hold 0.005) at tt 2 mA code 8; at ss85 2 mA code 5 -0.05 points, at ff-40 2 mA code 12 -0.15
      points; at 8 mA, tt code 7, none of the three planted faults was caught (CI of ecf1c4b), so the tests hold
      them at 2 mA, where the 12 ps step is caught (-0.87 points)
    where: >-
      tests/test_method.py's held fixture (tt), benches/method.py run() on the schematic lane at ss85 and ff-40 with
      the patched spec copy, 2026-12-22
    limit: "the planted method misses the hold (|eye - reference| > 0.5 points or |Dj - reference| > 0.005 UI)"
    since: 2026-12-22

  - id: chain-gain-below-unity
    row: chain_bw
    bench: chain-bw
    state: open
    cond: "small-signal gain"
    condition: >-
      the small-signal DC gain of the two gain stages alone (bench chain-bw, at the Vctrl of the row's figure) above
      unity (0 dB) at every corner: each stage's gain is about gm(pair) / gm(load), and the chosen loads (70 um at
      L 0.15, sized for the chain's bandwidth on the sizing model) take as much gm as the pairs, so the stages are
      peaking buffers at tt and ff/-40 C; the swing comes from the pre-driver, and the output pair still switches
      fully at VDD - 5 % (out_switching gate) at 200 mVppd
    measured: "tt -0.02 dB, ss85 +0.25 dB, ff-40 -0.54 dB (two stages, Vctrl 0-0.2 V, and the same at every Vctrl)"
    where: "dial-peak bench chain-bw, 2026-12-22, the cells of issue 50; CI: tests/test_benches.py::test_peaking_widens_bandwidth_at_every_corner"
    limit: "> 0 dB"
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
    row: supply
    bench: stage-op-pex
    state: not built
    condition: >-
      the supply row's headroom (every tail VDS >= VDSAT + 50 mV, each pair VDS >= VDSAT at 1.5 V) on the built
      lane's R-C netlist; the operating-point bench holds it on the schematic stage only
    measured: null
    where: "not built: no operating-point bench takes the extracted lane (issue 37, item 4)"
    limit: "tail VDS - VDSAT >= 50 mV, pair VDS >= VDSAT, at each sign-off corner"
    since: 2026-12-18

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
