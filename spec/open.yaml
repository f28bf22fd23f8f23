# The one list of figures not yet met or not yet measured (src/dial_peak/open_list.py reads it).
# CI prints it on every run (`dial-peak open`); `dial-peak spec` shows each row's state from it. A failing check
# matches an entry when row and bench are equal, its corner is one of `corners` (none: any) and its condition
# starts with `cond` (none: any). measured: null = not yet measured. A test fails on an entry that is met.
# No release is cut while this list holds a row.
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
      Magic's lumped extraction, resistors below 1 ohm shorted) at each corner's paired R-C corner, at its own
      trimmed peaking code (bench eye --pex): below the row at tt and ss/85 C at both set Imods, and at ff/-40 C at
      2 mA (ff/-40 C at 8 mA passes); where the eye goes is issue 28, the fix issue 18
    measured: >-
      8 mA: tt code 5 44.9 % (no code of 16 reaches the row; schematic at its pick 89.9 %), ss85 code 3 -13.6 %: no
      eye at any of the 16 codes, ff-40 code 7 81.6 % (passes); 2 mA at those codes: tt 53.9 %, ss85 -13.3 %, ff-40
      60.5 %
    where: >-
      dial-peak bench eye --lanes 1 --rate 5g --prbs 7 --corners tt,ss85,ff-40 --pex, 2026-12-18, the code of
      7ecc451 with resistors below 1 ohm shorted (docs/eye-pex-run.md); the setting is now 0.3 ohm, which moves
      the eye by under 0.4 % of 2 x Imod (docs/extraction.md)
    limit: ">= 70 % of 2 x Imod"
    since: 2026-12-16

  - id: dj-extracted
    row: dj
    bench: eye-pex
    state: open
    corners: [tt, ss85]
    condition: >-
      Dj of the built lane's R-C netlist at each corner's paired R-C corner, at its own trimmed peaking code, 8 and
      2 mA (bench eye --pex): above the row at tt and ss/85 C (ff/-40 C passes at both)
    measured: >-
      8 mA: tt code 5 0.245 UI (the least of 16 codes), ss85 code 3 0.453 UI, ff-40 code 7 0.067 UI (passes);
      2 mA: tt 0.241 UI, ss85 0.970 UI, ff-40 0.069 UI (passes)
    where: >-
      dial-peak bench eye --lanes 1 --rate 5g --prbs 7 --corners tt,ss85,ff-40 --pex, 2026-12-18, the code of
      7ecc451 with resistors below 1 ohm shorted (docs/eye-pex-run.md); the setting is now 0.3 ohm, which moves Dj
      by under 0.005 UI (docs/extraction.md)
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
