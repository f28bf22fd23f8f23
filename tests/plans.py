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
# code, since none passes both rows): `dial-peak bench eye --pex` on the lane with both ends of every signal finger's
# gate contacted (issue 36), 2026-12-21 (docs/gate-resistance.md 4): code 6 at tt (49.0 % of 2 x Imod, Dj 0.201 UI),
# code 5 at ss85 (no eye: -17.3 %, 0.479 UI), code 8 at ff-40 (85.1 %, 0.069 UI).
PEX_PICKS = {"tt": 6, "ss85": 5, "ff-40": 8}
