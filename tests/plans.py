"""What the short forms of the lane benches run (tests/test_lane.py explains each), and the extracted lane's picks
(tests/test_eye_pex.py): one place, read by the tests and by the shared first wave (conftest.py)."""

# The trim's plan: at 8 mA a walk from the full trim's pick; at 2 mA the full trim's pick (and, at ss85, code 5 just
# short of the eye row).
STARTS = {("tt", "8 mA"): 7, ("ss85", "8 mA"): 4, ("ff-40", "8 mA"): 10,
          ("tt", "2 mA"): [7], ("ss85", "2 mA"): [5, 6], ("ff-40", "2 mA"): [10]}
# The 30-run bench's extremes (2026-12-17, seed mc.SEED + run): run 0 has the largest Dj (0.073 UI at offset code +2),
# run 25 the largest offset (code -7: 4.66 mA idle) and the smallest eye (81.5 %).
MC_RUNS = [0, 25]
# Where each die's walk starts: its own pick over the product's window (11 and 9; tests/cases/trim_search/sweeps.yaml).
# The walk then runs the start and its neighbours inside the window (10-11 and 8-10: 5 eye runs where the window
# sweep ran 18), so each die's pick is held against both neighbours as measured in this run.
MC_STARTS = {("tt", 0): 11, ("tt", 25): 9}

# Each corner's pick of the extracted lane at 8 mA (its own offset trim, then the peaking walk; at tt and ss85 every
# code, since none passes both rows): `dial-peak bench eye --lanes 1 --rate 5g --prbs 7 --corners tt,ss85,ff-40
# --pex`, 2026-12-18 (docs/extraction.md): code 5 at tt (44.9 % of 2 x Imod, Dj 0.245 UI), code 3 at ss85 (no eye:
# -13.6 %, 0.453 UI), code 7 at ff-40 (81.6 %, 0.067 UI).
PEX_PICKS = {"tt": 5, "ss85": 3, "ff-40": 7}
