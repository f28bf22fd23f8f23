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
