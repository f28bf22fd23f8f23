"""What the short forms of the lane benches run (tests/test_lane.py explains each), and the extracted lane's picks
(tests/test_eye_pex.py): one place, read by the tests and by the shared first wave (conftest.py)."""

# The trim's plan (the 2-stage lane, full trims of 2026-12-22: `dial-peak bench eye --codes all`, both Imods): at 8 mA
# a walk from the full trim's pick at tt and ff-40; at ss85 the pick with both neighbours and code 14, whose eye falls
# just short of the row (69.2 % of 2 x Imod, Dj 0.107 UI); at 2 mA the full trim's picks.
STARTS = {("tt", "8 mA"): 7, ("ss85", "8 mA"): [3, 4, 5, 14], ("ff-40", "8 mA"): 9,
          ("tt", "2 mA"): [8], ("ss85", "2 mA"): [5], ("ff-40", "2 mA"): [12]}
# The full trims' picks (the code each plan's runs must pick), and the code just short of the eye row.
PICKS = {("tt", "8 mA"): 7, ("ss85", "8 mA"): 4, ("ff-40", "8 mA"): 9,
         ("tt", "2 mA"): 8, ("ss85", "2 mA"): 5, ("ff-40", "2 mA"): 12}
NEAR_MISS = (("ss85", "8 mA"), 14)
# The 30-run bench's extremes (`dial-peak bench mc --corners tt --runs 30`, 2026-12-22, seed mc.SEED + run): run 15
# has the largest Dj (0.052 UI, offset code +1), run 25 the largest offset (code -4: 2.13 mA idle) and the smallest
# eye (92.4 % of 2 x Imod).
MC_RUNS = [15, 25]
# Where each die's walk starts: its own pick over the product's window (4 and 9; tests/cases/trim_search/sweeps.yaml).
# The walk then runs the start and its neighbours inside the window, so each die's pick is held against both
# neighbours as measured in this run.
MC_STARTS = {("tt", 15): 4, ("tt", 25): 9}

# Each corner's pick of the extracted lane at each set Imod (its own offset trim, then the peaking walk: 8 mA from the
# schematic lane's pick, 2 mA from the 8 mA pick): `dial-peak bench eye --lanes 1 --rate 5g --prbs 7 --corners
# tt,ss85,ff-40 --pex` on the build of the two-stage cells with the second stage drawn right to left (issue 51),
# 2026-12-22: 8 mA code 5 at tt (86.9 % of 2 x Imod, Dj 0.052 UI), code 2 at ss85 (71.8 %, 0.079 UI), code 7 at ff-40
# (96.4 %, 0.032 UI); 2 mA code 5 at tt (74.9 %, 0.058 UI), code 5 at ss85 (70.1 %, 0.129 UI), code 7 at ff-40 (84.2 %,
# 0.035 UI). (The four-stage lane of issue 36: 6 / 5 / 8 at 8 mA.)
PEX_PICKS = {("tt", "8 mA"): 5, ("ss85", "8 mA"): 2, ("ff-40", "8 mA"): 7,
             ("tt", "2 mA"): 5, ("ss85", "2 mA"): 5, ("ff-40", "2 mA"): 7}
