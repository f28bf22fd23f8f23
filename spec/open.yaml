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
