# CI profile: wall time and tool runs per test module, before and after issue 26

Made with `taskset -c <two cores> make bench-ci` on a clean clone with an empty HOME: the whole suite with the
profile hooks of `tests/ci_profile.py` (`--ci-profile`), which time every test phase and fixture and read the
runner's ledger (`DIAL_PEAK_RUN_LEDGER`: one line per tool run, with the test that caused it, wall time, and whether
a stored run was reused). "wall s" is the sum of the module's test phases (setup holds the fixtures a test asks for
first). Tool counts include the commands a test starts (the build, `cells --check`, `bench ...`).

Both profiles ran pinned to two cores while other simulations ran on the machine's other cores, so their seconds
are inflated and only roughly comparable (an eye transient of the lane took 100-160 s there, against 25-46 s on an
idle core); the run counts do not depend on the load. The CI time that the issue bounds is measured apart, on an
idle machine: see "CI on two idle cores" below.

- **Before**: bf6807b (main at b767160 plus the profile hooks only), 2026-12-17 17:53-19:15, cores 0-1, other
  simulations on cores 2-7 throughout; 398 passed, 10 failed, 26 errors in 4727 s. Every failure and error was the
  profile's own fault (its ledger path was relative, so the commands a test starts in another folder could not
  write it; fixed in eb37e42 and 84695fa): the build (test_build.py) and the tests that start the command line
  did not run, so those rows are short. test_build.py's counts below come from a second run of the same tree with
  the ledger fixed (19:49-20:58, cores 0-1, stopped at 33 % to free the machine; its other rows agree with the
  first run's: test_cells 21 ngspice / 31 Magic / 27 netgen / 25 KLayout / 25 xschem, test_benches 39 / 12 xschem).
- **After**: b638753, 2026-12-17 20:15-21:11, cores 2-3, the second before-run on cores 0-1 until 20:58; 453
  passed in 3219 s. Later short forms (1ab49e0) took test_lane's trim from 13 to 7 eye runs and the Monte Carlo's
  dies from 5 to 2, and the triode fault from 4 codes to 3; the profile was not repeated on that tree (its CI run
  on idle cores is below).

## Per module

| module | tests before / after | wall s before / after | ngspice | Magic | netgen | KLayout | xschem | reused after |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| test_lane | 11 / 12 | 2915 / 1812 | 79 / 50 | 0 / 0 | 0 / 0 | 0 / 0 | 71 / 0 | 5 |
| test_faults | 4 / 4 | 1072 / 252 | 26 / 14 | 0 / 0 | 0 / 0 | 0 / 0 | 23 / 3 | 0 |
| test_cells | 18 / 18 | 491 / 499 | 21 / 21 | 31 / 31 | 27 / 27 | 25 / 25 | 25 / 0 | 0 |
| test_benches | 8 / 8 | 139 / 183 | 39 / 39 | 0 / 0 | 0 / 0 | 0 / 0 | 12 / 8 | 0 |
| test_build | 17 / 17 | (148) / 141 | 3 / 3 | 8 / 8 | 6 / 6 | 3 / 3 | 47 / 18 | 0 |
| test_run_store (new) | - / 6 | - / 156 | - / 9 | - | - | - | - | 5 |
| test_verify_layout | 9 / 9 | 37 / 50 | 0 / 0 | 12 / 12 | 4 / 4 | 5 / 5 | 0 / 0 | 0 |
| test_verify_inputs | 147 / 147 | 18* / 57 | 2 / 2 | 6* / 12 | 17* / 21 | 7* / 12 | 7 / 8 | 0 |
| test_spine | 17 / 17 | 4* / 20 | 0 / 0 | 0* / 1 | 0 / 0 | 0 / 0 | 0 / 0 | 0 |
| test_lvs_damage | 35 / 35 | 5* / 12 | 0 / 0 | 2 / 2 | 17* / 39 | 0 / 0 | 13 / 0 | 0 |
| test_supply_current | 6 / 6 | 12 / 11 | 2 / 1 | 0 / 0 | 0 / 0 | 0 / 0 | 56 / 0 | 1 |
| test_spice_top | 7 / 7 | 6 / 1 | 0 / 0 | 0 / 0 | 5 / 5 | 0 / 0 | 61 / 0 | 0 |
| test_stimulus | 11 / 11 | 1 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 5 / 0 | 0 |
| test_trim | 4 / 16 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 |
| test_gates, test_errors, test_open, test_compile, test_flow, test_hand_notes, test_spec, test_eye | 140 / 140 | 20 / 18 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 |
| **all** | 434 / 453 | 4722 / 3212 | 169 (+3) / 139 | 51 (+8) / 66 | 70 (+6) / 102 | 37 (+3) / 45 | 273 (+47) / 37 | 11 |

`*`: short in the before-run (tests that start the command line failed on the profile's ledger, before their
tools ran). `(+n)`: test_build's runs from the second before-run, not in the first run's total.

## Where the time went, and what changed

- **test_lane** (the trim, the supply step, the Monte Carlo, the budget): 79 -> 50 ngspice runs. The trim ran 4 fixed
  codes at 3 corners and 2 Imods (24 eye transients); it now walks from each corner's full-trim pick at 8 mA and runs
  the picks at 2 mA, with ss/85 C's code 5 that falls just short of the eye row (13). The Monte Carlo swept a 9-code
  window on each of its two dies (18); each die now walks from its own pick (5). The dies' offset trims ran twice
  (the Monte Carlo and test_offset_trim_nulls_the_worst_die): now stored once and reused. 71 xschem runs (one per
  eye deck) -> 0: netlists are made once per content of their sources.
- **test_faults**: the triode fault swept all 16 codes (17 runs, each about twice as long as a nominal eye run); it
  now runs the codes that decide it (7 and 13-15, from its measured 16-code sweep). The nominal lane's modulation is
  the modulation row's own sweep, stored once for test_lane.
- **Batches**: test_lane (two waves), test_faults, test_benches and test_cells' extracted benches ask for all their
  runs at once; the runs of every bench share one worker per core.
- **test_run_store** is new: the store's two-sided tests, Ctrl-C, a later command on the same build folder.

Slowest tests after (their setup holds the module's batch):

| test | wall s | ngspice | reused |
|---|---:|---:|---:|
| test_lane::test_supply_step (second wave: supply step, Monte Carlo, budget) | 957 | 19 | 0 |
| test_lane::test_modulation_row (first wave: offset trim, trim walks, modulation, peaking DAC, start-up) | 855 | 31 | 3 |
| test_cells::test_extracted_load_impedance_within_limit_of_eq3 (the three extracted benches) | 381 | 21 | 0 |
| test_faults::test_triode_pfet_at_one_fifth_width_no_code_meets_dj (every planted fault) | 252 | 14 | 0 |
| test_benches::test_load_impedance_within_limit (load-Z, chain, hand analysis) | 182 | 39 | 0 |

## CI on two idle cores

`.ci/run` on a clean clone, empty HOME, `taskset -c 0,1`, nothing else running on the machine, 2026-12-17:

| tree | what ran | wall time |
|---|---|---|
| b14949e (trim 13 eye runs, Monte Carlo 5, triode fault 4 codes) | stopped by hand in test_lane at 22 min 20 s to try the next form | setup 1.5 min, test_benches 1.7 min, test_build and test_cells 10 min (the three extracted benches 5.3 min of it), test_faults 4.5 min, then test_lane |
| 1ab49e0 (as below, `make test` as two pytest processes side by side) | stopped by hand at 19 min: the two processes slowed each other's eye transients to 2-3 min each, and 19 min held only the trim | - |
| 943a6ac (trim 7 eye runs, Monte Carlo 2, triode fault 3 codes; one pytest process) | 453 passed; 43 min 24 s (pytest 2564 s) | setup 1.5 min, test_benches 1.7 min, test_build and test_cells 9.5 min (extracted benches 5.3), test_faults 4 min, test_lane 9 min first wave (offset trims, 7 trim eye runs, DACs, start-up) then its second wave (Monte Carlo, supply step, budget), then the rest |

The bound this issue sets, 30 minutes twice, is **not met**: the run on 943a6ac took 43 min 24 s (pytest 2564 s), once. Where the rest of the
time goes, read off that run's stored simulations (their finish times):

- An eye transient of the lane takes about 95 s for two side by side on the two cores (47 s each); the supply step's
  508-bit runs about 125 s. test_lane still holds 7 + 2 eye runs, 6 supply-step runs and 6 budget transients.
- The extracted modulation bench runs about 3.5 min per corner (32 operating points on the lane with three
  extracted cells). Its ngspice.log (tt, b638753) warns 12 times "singular matrix: check node xl.xout.vdd_ring" (the
  extracted out_stage's n-well ring, which reaches the rest of the lane only through capacitance) and shows dynamic
  gmin, true gmin and source stepping failing twice; how much of the 3.5 min that costs was not measured. Tying the
  ring in the cell is a layout change (issue 18's territory).
- The layout modules (build, leaf-cell sign-off, the LVS damages, the input checks) run their tools one at a time
  for about 10 minutes with one core idle. Running them as a second pytest process beside the simulations was tried
  (1ab49e0) and was slower; starting the simulation modules' batches in the background at the start of the session,
  while those modules run, is the next step to try.
- KLU (`.option klu`, ngspice-45 has it) was timed on the same two decks side by side: extracted modulation 76 s
  against 44 s with the default solver, eye 92.6 s against 93.5 s; not used.
