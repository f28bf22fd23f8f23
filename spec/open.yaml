# The one list of figures not yet met or not yet measured (src/dial_peak/open_list.py reads it).
# CI prints it on every run (`dial-peak open`); `dial-peak spec` shows each row's state from it. A failing check
# matches an entry when row and bench are equal, its corner is one of `corners` (none: any) and its condition
# starts with `cond` (none: any). measured: null = not yet measured. A test fails on an entry that is met.
# No release is cut while this list holds a row.
open:
  - id: area-lane-layout
    row: area
    bench: layout
    state: not measured
    condition: the lane's cell bounding box from the whole-lane layout (build --lanes 1), shared bias divided by the lanes
    measured: null
    where: "not measured: the lane has never been laid out whole (issue 15)"
    limit: "<= 0.02 mm2"
    since: 2026-12-16

  - id: modulation-code0-above-2ma
    row: modulation
    bench: modulation
    state: open
    cond: code 0
    condition: code 0 must give at most 2.0 mA (the 16 codes cover 2 to 8 mA); static, input at its two 200 mVppd levels
    measured: "2.02 / 2.06 / 2.02 mA at tt / ss85 / ff-40"
    where: "dial-peak bench modulation, tt 27 C, ss 85 C, ff -40 C, peaking code 8, 2026-12-16"
    limit: "<= 2.0 mA"
    since: 2026-12-16

  - id: modulation-code15-below-8ma
    row: modulation
    bench: modulation
    state: open
    cond: code 15
    condition: code 15 must give at least 8.0 mA; static, input at its two 200 mVppd levels
    measured: "7.50 / 7.49 / 7.40 mA at tt / ss85 / ff-40"
    where: "dial-peak bench modulation, tt 27 C, ss 85 C, ff -40 C, peaking code 8, 2026-12-16"
    limit: ">= 8.0 mA"
    since: 2026-12-16

  - id: power-at-8ma
    row: power
    bench: eye
    state: not measured
    cond: 8 mA
    condition: power at Imod = 8 mA; held at modulation code 15, which does not reach 8 mA (modulation-code15-below-8ma)
    measured: "19.2 / 19.5 / 19.3 mW at code 15, where Imod is 7.50 / 7.49 / 7.40 mA"
    where: "dial-peak bench eye, tt 27 C / ss 85 C / ff -40 C, peaking codes 11 / 8 / 12, 2026-12-16"
    limit: "<= 20 mW"
    since: 2026-12-16

  - id: eye-height-extracted
    row: eye_height
    bench: eye-pex
    state: not measured
    condition: eye height of the extracted lane at the trimmed code (bench eye --pex), tt, ss85, ff-40
    measured: null
    where: "not measured: the lane has not been laid out whole, so it cannot be extracted (issue 18)"
    limit: ">= 70 % of 2 x Imod"
    since: 2026-12-16

  - id: dj-extracted
    row: dj
    bench: eye-pex
    state: not measured
    condition: Dj of the extracted lane at the trimmed code (bench eye --pex), tt, ss85, ff-40
    measured: null
    where: "not measured: the lane has not been laid out whole, so it cannot be extracted (issue 18)"
    limit: "<= 0.15 UI"
    since: 2026-12-16

  - id: crosstalk
    row: crosstalk
    bench: array
    state: not measured
    condition: jitter an aggressor lane adds to its neighbour at the array's fixed pitch
    measured: null
    where: "not measured: no multi-lane build or bench yet (issue 19)"
    limit: "<= 0.03 UI"
    since: 2026-12-16

  - id: views
    row: views
    bench: views
    state: not measured
    condition: LEF, Liberty, Verilog, Verilog-A and the datasheet, each read by its client
    measured: null
    where: "not made: dial-peak views does not exist yet (issue 20)"
    limit: each view loads in its client
    since: 2026-12-16

  - id: supply-step-ss85-down
    row: eye_height
    bench: supply-step
    state: open
    corners: [ss85]
    cond: down
    condition: eye height with VDD stepped down 5 % during PRBS-7 data, ss 85 C, 8 mA, trimmed code; in the window holding the step and after it (at 1.425 V)
    measured: "during 59 % (8.90 mA of 2 x 7.49 mA), after 69 % (10.38 mA); Dj 0.101 / 0.017 UI passes"
    where: "dial-peak bench supply-step, ss 85 C, modulation code 15, peaking code 8 (the trim's pick), 2026-12-16"
    limit: ">= 70 % of 2 x Imod"
    since: 2026-12-16

  - id: modulation-pex-code0-above-2ma
    row: modulation
    bench: modulation-pex
    state: open
    corners: [ss85]
    cond: code 0
    condition: code 0 of the lane with the extracted modulation DAC, output stage and bias cell must give at most 2.0 mA
    measured: "2.039 mA at ss85 (tt 1.988, ff-40 1.987 mA pass)"
    where: "dial-peak bench modulation --pex, ss 85 C, peaking code 8, 2026-12-16"
    limit: "<= 2.0 mA"
    since: 2026-12-16

  - id: modulation-pex-code15-below-8ma
    row: modulation
    bench: modulation-pex
    state: open
    cond: code 15
    condition: code 15 of the lane with the extracted modulation DAC, output stage and bias cell must give at least 8.0 mA
    measured: "7.403 / 7.430 / 7.255 mA at tt / ss85 / ff-40"
    where: "dial-peak bench modulation --pex, tt 27 C, ss 85 C, ff -40 C, peaking code 8, 2026-12-16"
    limit: ">= 8.0 mA"
    since: 2026-12-16

  - id: mc-dj-run25
    row: dj
    bench: mc
    state: open
    corners: [tt]
    cond: modulation code 15
    condition: Dj in every Monte Carlo die (tt_mm, 27 C, 8 mA), each die trimmed over the nominal pick +/- 4
    measured: "29 of 30 dies pass; run 25 (seed 20261241) 0.229 UI at its best code 13 (DCD 0.215 UI: offset); next worst run 1 0.146 UI, run 13 0.141 UI"
    where: "dial-peak bench mc --corners tt --runs 30, codes 7-15 around the nominal pick 11, 2026-12-16"
    limit: "<= 0.15 UI in every run"
    since: 2026-12-16
