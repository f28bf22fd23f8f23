# CI profile: wall time and tool runs per test module, before and after issue 26

Made with `taskset -c <two cores> make bench-ci` on a clean clone with an empty HOME: the whole suite with the
profile hooks of `tests/ci_profile.py` (`--ci-profile`), which time every test phase and fixture and read the
runner's ledger (`DIAL_PEAK_RUN_LEDGER`: one line per tool run, with the test that caused it, wall time, and whether
a stored run was reused). "wall s" is the sum of the module's test phases (setup holds the fixtures a test asks for
first). Tool counts include the commands a test starts (the build, `cells --check`, `bench ...`).

The before-profile ran pinned to two cores while other simulations ran on the machine's other cores, so its seconds
are inflated and only roughly comparable (an eye transient of the lane took 100-160 s there); the run counts do not
depend on the load. The after-profile ran on an otherwise idle machine. The CI time that the issue bounds is measured
apart, with `.ci/run`: see "CI on two idle cores" below.

- **Before**: bf6807b (main at b767160 plus the profile hooks only), 2026-12-17 17:53-19:15, cores 0-1, other
  simulations on cores 2-7 throughout; 398 passed, 10 failed, 26 errors in 4727 s. Every failure and error was the
  profile's own fault (its ledger path was relative, so the commands a test starts in another folder could not
  write it; fixed in eb37e42 and 84695fa): the build (test_build.py) and the tests that start the command line
  did not run, so those rows are short. test_build.py's counts below come from a second run of the same tree with
  the ledger fixed (19:49-20:58, cores 0-1, stopped at 33 % to free the machine; its other rows agree with the
  first run's: test_cells 21 ngspice / 31 Magic / 27 netgen / 25 KLayout / 25 xschem, test_benches 39 / 12 xschem).
- **After**: 68df1a2 (the final tree of this issue), 2026-12-18 03:42-04:07, cores 0-1, nothing else running;
  472 passed, pytest wall 1445 s (`make bench-ci` on a clean clone, empty HOME, setup included: 1477 s). Earlier
  after-profiles: afe1a38 (2026-12-18 01:18-01:38, same setup, 468 passed, pytest 1159 s), before 12320b7 put back
  the 8 mA trim walks and the dies' walks (9 eye runs more) and 504c9b2 made the faults patches; b638753
  (2026-12-17, cores 2-3 beside the second before-run), 3219 s with 453 passed.

## Per module

"tools at once" (after): the module's tool seconds over its wall seconds, the mean number of tool processes
running; 2 keeps both cores busy.

| module | tests before / after | wall s before / after | ngspice | Magic | netgen | KLayout | xschem | reused after | tools at once after |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| test_lane | 11 / 12 | 2915 / 654 | 79 / 50 | 0 / 0 | 0 / 0 | 0 / 0 | 71 / 0 | 5 | 1.94 |
| test_faults | 4 / 6 | 1072 / 118 | 26 / 14 | 0 / 0 | 0 / 0 | 0 / 0 | 23 / 3 | 0 | 2.00 |
| test_cells | 18 / 19 | 491 / 206 | 21 / 21 | 31 / 31 | 27 / 27 | 25 / 25 | 25 / 0 | 0 | 1.85 |
| test_benches | 8 / 8 | 139 / 131 | 39 / 39 | 0 / 0 | 0 / 0 | 0 / 0 | 12 / 8 | 0 | 1.92 |
| test_build | 17 / 19 | (148) / 134 | 3 / 3 | 8 / 7 | 6 / 7 | 3 / 4 | 47 / 18 | 0 | 0.98 |
| test_run_store (new) | - / 6 | - / 77 | - / 9 | - | - | - | - | 5 | 0.68 |
| test_tran_step (new) | - / 2 | - / 19 | - / 3 | - | - | - | - | 0 | 1.95 |
| test_verify_layout | 9 / 9 | 37 / 29 | 0 / 0 | 12 / 12 | 4 / 4 | 5 / 5 | 0 / 0 | 0 | 0.99 |
| test_verify_inputs | 147 / 150 | 18* / 36 | 2 / 2 | 6* / 12 | 17* / 21 | 7* / 12 | 7 / 11 | 0 | 0.92 |
| test_spine | 17 / 17 | 4* / 11 | 0 / 0 | 0* / 1 | 0 / 0 | 0 / 0 | 0 / 0 | 0 | 0.12 |
| test_lvs_damage | 35 / 35 | 5* / 6 | 0 / 0 | 2 / 2 | 17* / 39 | 0 / 0 | 13 / 0 | 0 | 0.94 |
| test_supply_current | 6 / 6 | 12 / 6 | 2 / 1 | 0 / 0 | 0 / 0 | 0 / 0 | 56 / 0 | 1 | 0.96 |
| test_spice_top | 7 / 6 | 6 / 1 | 0 / 0 | 0 / 0 | 5 / 5 | 0 / 0 | 61 / 0 | 0 | 0.67 |
| test_stimulus | 11 / 11 | 1 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 5 / 0 | 0 | - |
| test_trim | 4 / 26 | 0 / 1 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 | - |
| test_gates, test_errors, test_open, test_compile, test_flow, test_hand_notes, test_spec, test_eye | 140 / 140 | 20 / 12 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 | - |
| **all** | 434 / 472 | 4722 / 1441 | 169 (+3) / 142 | 51 (+8) / 65 | 70 (+6) / 103 | 37 (+3) / 46 | 273 (+47) / 40 | 11 | 1.69 |

`*`: short in the before-run (tests that start the command line failed on the profile's ledger, before their
tools ran). `(+n)`: test_build's runs from the second before-run, not in the first run's total.

## Where the time went, and what changed

- **test_lane** (the trim, the supply step, the Monte Carlo, the budget): 79 -> 50 ngspice runs. The trim ran 4
  fixed codes at 3 corners and 2 Imods (24 eye transients); at 8 mA it now walks from each corner's full-trim pick
  (the pick and both neighbours run, so the pick is held against them as measured), at 2 mA it runs the full trim's
  picks and ss/85 C's code 5, which falls just short of the eye row: 13 eye runs. Each Monte Carlo die walks from its
  own pick inside the 9-code window: 5 eye runs where the window sweep ran 18. (1ab49e0 had cut both to the picks
  alone, 7 and 2 runs; afe1a38's profile, 41 runs and 431 s, was made on that form; 12320b7 put the walks back.) The
  dies' offset trims ran twice (the Monte Carlo and test_offset_trim_nulls_the_worst_die): now stored once and
  reused. 71 xschem runs (one per eye deck) -> 0: netlists are made once per content of their sources. Every
  eye-type transient (trim, Monte Carlo, supply step, budget) runs with the 3 ps step: the module's 50 runs took
  1265 tool-seconds (eye decks 31-53 s each, budget 23-29 s), 654 s of wall time at 1.94 tools at once.
- **test_faults**: the triode fault swept all 16 codes (17 runs, each about twice as long as a nominal eye run); it
  runs the codes that decide it, 7 and 13-15, from its measured 16-code sweep, with their falling trend held. The
  nominal lane's modulation is the modulation row's own sweep, stored once for test_lane. Every planted fault is a
  patch applied to a copy (tests/cases/faults, tests/cases/layout_faults; 504c9b2).
- **test_cells**: the extracted out_stage's n-well ring is strapped in the extracted benches as the compiler straps
  it (see below); the three extracted benches took 122 s (381 s in the b638753 profile, beside another run).
- **test_build**: two tests more than before (the unpatched copy's sign-off, the control of the layout faults, and
  a patch that no longer applies); its tools run one at a time (0.98 at once).
- **Batches**: test_lane (two waves), test_faults, test_benches and test_cells' extracted benches ask for all their
  runs at once; the runs of every bench share one worker per core.
- **test_run_store** is new: the store's two-sided tests, Ctrl-C, a later command on the same build folder;
  **test_tran_step** is new: the benches' 3 ps step against 1 ps and 6 ps.

Slowest tests after (68df1a2; their setup holds the module's batch):

| test | wall s | ngspice | other tools | reused |
|---|---:|---:|---|---:|
| test_lane::test_modulation_row (first wave: offset trims, the trim's 13 eye runs, modulation, peaking DAC, start-up) | 329 | 31 | - | 3 |
| test_lane::test_supply_step (second wave: supply step, the Monte Carlo's 5 eye runs, budget) | 325 | 19 | - | 0 |
| test_benches::test_load_impedance_within_limit (load-Z, chain, hand analysis) | 130 | 39 | 2 xschem | 0 |
| test_cells::test_extracted_load_impedance_within_limit_of_eq3 (the three extracted benches) | 122 | 21 | - | 0 |
| test_faults::test_triode_pfet_at_one_fifth_width_no_code_meets_dj (every planted fault) | 118 | 14 | 3 xschem | 0 |
| test_cells::test_cell_is_clean_and_matches[in_pair] (every leaf cell's sign-off) | 64 | 0 | 22 Magic, 22 netgen, 22 KLayout | 0 |
| test_build::test_build_signs_off (the README's build) | 53 | 3 | 3 Magic, 3 netgen, 2 KLayout, 18 xschem | 0 |

## CI on two idle cores

`.ci/run` on a clean clone, empty HOME, `taskset -c 0,1`, nothing else running on the machine, 2026-12-17:

| tree | what ran | wall time |
|---|---|---|
| b14949e (trim 13 eye runs, Monte Carlo 5, triode fault 4 codes) | stopped by hand in test_lane at 22 min 20 s to try the next form | setup 1.5 min, test_benches 1.7 min, test_build and test_cells 10 min (the three extracted benches 5.3 min of it), test_faults 4.5 min, then test_lane |
| 1ab49e0 (as below, `make test` as two pytest processes side by side) | stopped by hand at 19 min: the two processes slowed each other's eye transients to 2-3 min each, and 19 min held only the trim | - |
| 943a6ac (trim 7 eye runs, Monte Carlo 2, triode fault 3 codes; one pytest process) | 453 passed; 43 min 24 s (pytest 2564 s) | setup 1.5 min, test_benches 1.7 min, test_build and test_cells 9.5 min (extracted benches 5.3), test_faults 4 min, test_lane 9 min first wave (offset trims, 7 trim eye runs, DACs, start-up) then its second wave (Monte Carlo, supply step, budget), then the rest |

The run on 943a6ac was above the bound this issue sets (30 minutes, twice). Where its time went, read off that
run's stored simulations (their finish times), and what was done about it on 2026-12-18:

- An eye transient of the lane took about 95 s for two side by side on the two cores (47 s each); the supply step's
  508-bit runs about 125 s. The eye deck's `tran 1p` capped every internal step at 1 ps: the benches now cap it at
  3 ps, with the eye read at its window edges (afe1a38; 'The transient's step' below). An eye run then takes 36-42 s
  on one core where the 1 ps run took 78-83 s on the same machine that day.
- The extracted modulation bench ran about 3.5 min per corner, its ngspice.log (tt, b638753) warning 12 times
  "singular matrix: check node xl.xout.vdd_ring" with dynamic gmin, true gmin and source stepping failing twice. The
  ring is the extracted out_stage's n-well ring, which the compiler straps to vdd in the built lane (label vdd_ring);
  the benches' lane with the extracted cells left it floating, held only by capacitance. It is now tied there as the
  compiler ties it (ccdf1ae; `test_cells.py::test_extracted_out_stage_ring_is_strapped_as_in_the_lane` reads the
  strap and the logs): no singular matrix is logged; tt, one core each, 33.5 s -> 26.4 s, Imod at code 0 1.895 -> 1.890 mA.
- The layout modules (build, leaf-cell sign-off, the LVS damages, the input checks) run their tools one at a time
  with one core idle: test_build and the input checks at 0.9-1.0 tools at once in the profile below. Running them
  as a second pytest process beside the simulations was tried (1ab49e0) and was slower; they were left as they are.
- KLU (`.option klu`, ngspice-45 has it) was timed on the same two decks side by side: extracted modulation 76 s
  against 44 s with the default solver, eye 92.6 s against 93.5 s; not used.

On 2026-12-18, same setup, nothing else running on the machine:

| tree | what ran | wall time |
|---|---|---|
| afe1a38 (3 ps step, window edges read, extracted ring strapped, the xschem and Ctrl-C fixes) | `.ci/run`, 00:33-00:54: 468 passed | 20 min 20 s (pytest 1191 s) |
| afe1a38 | `.ci/run`, 00:54-01:12: 468 passed | 17 min 59 s (pytest 1052 s) |
| 68df1a2 (the final tree: 12320b7's walks back, the faults as patches) | `.ci/run`, 03:08-03:36: 472 passed | 27 min 31 s (pytest 1606 s) |
| 68df1a2 | `.ci/run`, 04:07-04:34: 472 passed | 26 min 36 s (pytest 1561 s) |

All four runs are within the 30 minutes. The final tree's runs are 6-9 minutes longer than afe1a38's: the 8 mA
trim walks and the dies' walks (12320b7) run 9 eye transients more, test_lane 654 s against 431 s in the profiles. CI's own machine ran f73bd83 (stop 32) in 1603 s and failed it: 451 passed and
two test_benches errors, xschem exiting 1 with nothing printed. Two xschem starts on one fresh HOME race while
setting up ~/.xschem (reproduced here: three netlists side by side on new HOMEs, 5 of 90 exited 1); each xschem run
now has a HOME of its own (2c30f3b), and `test_verify_inputs.py::test_xschem_runs_side_by_side_each_have_a_home_of_their_own`
fails on the shared one. A profiling run of ccdf1ae (2026-12-17 23:31 to 00:11) lost 609 s in test_run_store's Ctrl-C test: launched
as a background job (`cmd &` from a script), the command it starts inherited SIGINT ignored and ran its whole batch;
the test now gives the command SIGINT's default handling (2ffe25c).

## The transient's step (2026-12-18)

An eye transient of the lane took 78-83 s on one core: `tran 1p ...` with no TMAX caps ngspice's internal step at
TSTEP, so 381 bits (76.2 ns) took over 76,000 steps. The benches now give the step a ceiling of its own,
`tran_max_step` in spec/design.yaml (3 ps; `tran 1p <tstop> 0 3p` in benches/eye and benches/budget), and the eye
analysis reads the waveform at each bit's window edges as well as at the simulator's points.

**The analysis first.** The eye height is the least '1' minus the greatest '0' inside the 0.2 UI window. Read from
the simulator's points alone, a slope at the window's edge made it depend on where the points fell: the same 1 ps
waveform read at every 3rd or 5th point moved by up to +1.06 % of 2 x Imod, and at tt, 8 mA, code 7 the 1 ps
reading was 0.4 % optimistic (90.31 % of 2 x 8.22 mA against 89.89 % with the edges; the least '1' lay at phase 0.096 of the
0.1 edge, on a slope of 0.04 mA/ps). `analysis/eye.py` now adds the waveform, linear between points as the zero
crossings already were, at both edges of every bit's window: reading every 3rd or 5th point then moves the height
by at most 0.05 %. `tests/test_eye.py::test_height_does_not_hang_on_where_the_time_points_fall` holds it (the
points-only reading fails it by 0.4 %).

**Then the step.** Seven eye decks of the lane, each run whole with TMAX 1 ps, 3 ps and 5 ps (the same filled deck
otherwise; cores 2-7, 2026-12-17/18). Eye in % of the nominal 2 x Imod (4 or 16 mA), from `analysis/eye.py` with the
edges; waveform: the greatest difference of the load current from the 1 ps run's, over the whole run.

| deck (corner, Imod, peaking code) | 1 ps: eye, Dj | 3 ps: eye, Dj, waveform | 5 ps: eye, Dj, waveform |
|---|---|---|---|
| tt, 8 mA, 7 | 92.36 %, 0.0363 UI | -0.07 %, +0.0002 UI, 0.0175 mA | -0.14 %, +0.0004 UI, 0.0326 mA |
| ss85, 8 mA, 4 | 89.42 %, 0.0601 UI | -0.03 %, -0.0001 UI, 0.0079 mA | -0.08 %, -0.0002 UI, 0.0196 mA |
| ff-40, 8 mA, 10 | 100.51 %, 0.0180 UI | -0.06 %, -0.0000 UI, 0.0113 mA | -0.17 %, -0.0000 UI, 0.0285 mA |
| tt, 2 mA, 7 | 67.67 %, 0.0368 UI | +0.02 %, -0.0002 UI, 0.0035 mA | +0.06 %, -0.0009 UI, 0.0096 mA |
| ss85, 2 mA, 5 | 66.28 %, 0.0942 UI | +0.01 %, -0.0002 UI, 0.0038 mA | +0.06 %, -0.0002 UI, 0.0092 mA |
| ss85, 2 mA, 6 | 67.87 %, 0.1101 UI | +0.01 %, -0.0001 UI, 0.0033 mA | +0.04 %, -0.0004 UI, 0.0082 mA |
| ff-40, 2 mA, 10 | 81.27 %, 0.0148 UI | -0.06 %, -0.0002 UI, 0.0032 mA | -0.19 %, -0.0007 UI, 0.0093 mA |

One core each, six side by side: 1 ps 78-83 s, 3 ps 36-42 s, 5 ps 23-32 s. The 3 ps step moves no eye by more than
0.07 % of 2 x Imod and no Dj by more than 0.0002 UI (a twenty-fifth of the trim's 0.005 UI tie); it is the one
taken. `tests/test_tran_step.py` runs a 64-bit deck at tt, 8 mA, code 7 with the design's step, with 1 ps and with
6 ps, and holds the waveform to 0.15 % of 2 x Imod of the 1 ps run: 3 ps moved it 0.0135 mA (0.082 %), 6 ps
0.0368 mA (0.224 %, which the test requires to fail the bound).

The budget deck (benches/budget) runs with the same step. At tt, VDD 1.5 V, peaking code 7, 8 mA, its .tran
peak-to-peak swings at 3 ps against 1 ps (2026-12-18, 27 s against 60 s): -0.05 % to +0.04 % at every node (stage 1
244.58 against 244.70 mV, pre-driver 1087.3 against 1087.6 mV, load current 20.184 against 20.183 mA); the output
pair's share, read at .op, is the same.

**The whole trim again** at the new step and analysis (`dial-peak bench eye --lanes 1 --rate 5g --prbs 7 --corners
tt,ss85,ff-40 --imod both --codes all`, cores 2-7, 2026-12-18, 96 eye runs in about 8.5 min): every pick is the
1 ps sweep's (8 mA: 7 / 4 / 10, 2 mA: 7 / 6 / 10 at tt / ss85 / ff-40) and ss/85 C, 2 mA, code 5 still falls just
short of the eye row (69.4 % of 2 x 1.91 mA, Dj 0.094 UI; the pick, code 6: 71.1 %, 0.110 UI). Every code's
figures are in tests/cases/trim_search/sweeps.yaml beside the 1 ps sweeps.

## The suite at bd794ac (2026-12-21, issue 44)

`taskset -c 0,1 make bench-ci` on a clean clone of bd794ac with an empty HOME, 2026-12-21 17:15-18:20, while the
machine's other six cores ran `dial-peak bench method` (six to eight simulations of 0.4-2.3 GB at once): its seconds
are inflated against an idle machine (an extracted eye run of the head start took 487-576 s and its settling run
169-197 s, against 469.5 s for the two together on a free core in `make bench-eye`, docs/eye-method.md section 4). 766 passed and 2 listed misses, pytest 3896 s; 8187
tool-seconds, 2.11 tools at once (the head start's process beside the suite's). The thirteen costliest modules, and
the head start ("outside a test": the README's build and the extracted lane's eye at the three corners' picks):

| module | tests | wall s | ngspice | magic | netgen | klayout | xschem | reused | tool s | tools at once |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tests/test_build.py | 20 | 1100 | 3 | 6 | 7 | 2 | 0 | 1 | 1358 | 1.23 |
| tests/test_cells.py | 19 | 599 | 21 | 31 | 27 | 25 | 0 | 0 | 1118 | 1.87 |
| tests/test_lane.py | 13 | 450 | 30 | 0 | 0 | 0 | 0 | 2 | 853 | 1.90 |
| tests/test_eye_pex.py | 11 | 377 | 46 | 0 | 12 | 0 | 0 | 30 | 694 | 1.84 |
| tests/test_method.py | 144 | 375 | 21 | 0 | 3 | 0 | 1 | 11 | 520 | 1.39 |
| tests/test_simplification.py | 63 | 207 | 21 | 0 | 18 | 0 | 0 | 9 | 310 | 1.50 |
| tests/test_run_store.py | 10 | 121 | 14 | 0 | 0 | 0 | 0 | 6 | 86 | 0.71 |
| tests/test_faults.py | 6 | 116 | 15 | 0 | 0 | 0 | 3 | 3 | 223 | 1.93 |
| tests/test_attribution.py | 22 | 102 | 2 | 0 | 0 | 0 | 0 | 0 | 4 | 0.04 |
| tests/test_verify_inputs.py | 151 | 90 | 2 | 12 | 23 | 12 | 11 | 0 | 83 | 0.92 |
| tests/test_benches.py | 10 | 89 | 39 | 0 | 0 | 0 | 2 | 0 | 146 | 1.63 |
| tests/test_verify_layout.py | 9 | 72 | 0 | 12 | 4 | 5 | 0 | 0 | 72 | 1.00 |
| tests/test_errors.py | 12 | 47 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0.00 |
| (outside a test) | 0 | 0 | 27 | 5 | 8 | 2 | 24 | 0 | 2597 | 0.00 |
| **all** | 768 | 3886 | 249 | 75 | 153 | 48 | 41 | 64 | 8187 | 2.11 |

Slowest tests: test_build's Vctrl-short fault (547 s: the faulted copy's Magic extraction, 176 + 53 s, and the
extracted chain-bandwidth bench of 16 codes on it and on the lane as built, 274 and 294 s); test_lane's second wave
(450 s: supply step, the Monte Carlo's eye runs, budget); every leaf cell's sign-off (337 s: 22 Magic, 22 netgen, 22
KLayout runs; KLayout 26-39 s a cell); the extracted eye bench's own runs after the head start (240 s); the two LVS
faults of the lane (168 and 161 s: a whole-lane Magic extraction each). Thirty minutes on two cores hold at most
about 3600 tool-seconds; this run spent 8187 (inflated); `.ci/run` of bd794ac on two cores of an otherwise idle machine took 53 min 50 s (2026-12-21 15:41-16:35), and CI's own machine 1839 s (its landing run).
