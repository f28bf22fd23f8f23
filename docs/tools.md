# What the code relies on in its tools

Each fact below is one the code depends on, with the test that holds it (a test that fails when the tool stops doing
it, or, where the fact is a failure the tool shows only sometimes, the test that holds the code's answer to it).
Started by issue 44 with the facts of the eye method's settling run and the three the code cited from tool notes
that the repository does not hold; the other tools' facts are still to be gathered here (issue 38).

## ngspice (as installed; `ngspice.simulator_identity()` keys every stored run to the executable)

| fact | where the code relies on it | test |
|---|---|---|
| A `tran` with a start time keeps only the time points from it on (the steps before it are simulated, not kept). | the settling run keeps only its last points (`eye.job`: TSTART two steps before its end) | `tests/test_method.py::test_ngspice_does_what_the_handover_relies_on` |
| `set filetype=ascii` then `write <file>` writes every kept vector, nodes by their hierarchical names (`v(x1.n)`), as an ASCII raw file. | `ngspice.read_ascii_raw`, `ngspice.handover` | the same test; `test_handover_writes_the_last_state_of_the_lane_nodes_only` (the format) |
| `quit 0` in a `.control` block ends a batch run there with exit status 0; nothing after it runs. | the settling run's deck quits after writing its state (no eye, no measure) | the same test |
| An `.ic v(<subcircuit>.<node>)=<value>` without `uic` holds that node at the value in the operating point and frees it at t = 0 (the other nodes solved around it). | the eye run starts from the settling run's state (`state.ic`) | the same test (an R-C node held at 0.25 V relaxes toward 1 V as its time constant says); `test_a_planted_handover_misses_its_hold` (left out, the eye moves) |
| `set filetype=ascii` then `write <file>` after `op` writes the operating point as one point, every node by its hierarchical name; a `.nodeset v(<subcircuit>.<node>)=<value>` starts Newton's iterations of the operating point there and the operating point ends at a solution of the circuit, not at the nodeset's value (of a node with three solutions, 0, 0.5 and 1 V, the one nearest the nodeset). | the unsimplified R-C netlist's operating points start from those of the same netlist with every resistor shorted (`modulation.jobs` seed, `simplification.SEED`, `ngspice.handover` with `.nodeset`) | `tests/test_method.py::test_ngspice_nodeset_is_a_first_guess_never_a_constraint`; the seeded decks: `test_modulation_runs_seeded_by_another_netlist`; `tests/test_simplification.py::test_dc_hold_of_the_setting_in_force` runs them |
| The unsimplified R-C netlist of the lane (12511 resistors, about 9000 nodes) has no operating point from ngspice's own start at some of Magic's node orders: dynamic gmin, true gmin and source stepping fail and the transient operating point ends it, 25 s to 19 min a run (the tt deck of one clean build, copied out of its run folder: 1124 s alone on a core). With a `.nodeset` of the 57 nets' own nodes from the netlist with every resistor shorted, the same deck took 57 s for its four operating points, no stepping, and Imod agreed to 5 digits (1.893909 against 1.893902 mA at code 0, 8.147051 against 8.147028 mA at code 15); 2026-12-21, cores shared with 8 other simulations. | why the seed exists | the seeded runs of `test_dc_hold_of_the_setting_in_force` (2026-12-21, the tests' build: 69-72 s each at tt, ss85 and ff-40, seed and run, none stepping) |
| `.lib <file> <section>` reads the files of every section of the file, not only the named one. | `ngspice.model_library` writes the corner's section alone (`spec/process.yaml` `model_lib_read: section`) | `tests/test_method.py::test_model_library_is_the_kits_section_with_its_includes_made_absolute`, `test_a_section_read_alone_gives_the_same_run_as_the_whole_library` |
| `setseed <n>` then `mc_source` in a `.control` block draws the kit's mismatch section anew from that seed: the same seed gives the same die in every run, another seed another die. | `mc.die_prefix` (each Monte Carlo die a fixed seed) | `tests/test_method.py::test_a_section_read_alone_gives_the_same_run_as_the_whole_library` (a seeded die's waveform the same file byte for byte in two runs); `tests/test_lane.py::test_monte_carlo_runs_differ_and_report_dcd` (two seeds, two dies: each picks its own offset code) |
| An `.op` gives a BSIM4 instance's charge derivatives by name (`@m.<path>[cgs]`, `[cgb]`, `[cgd]`, `[cgg]`, each the negative of the capacitance for the off-diagonal terms: cgs = -37.3 fF, cgb = -11.4 fF, cgg = +46.8 fF for the 70 um follower at 0.73 mA, tt, 2026-12-22) and its overlap capacitances as capacitances (`[cgso]`, `[cgdo]`: 18.1 / 17.9 fF, not the model's F/m). | `load_z.measure` and `hand.point_from_block` take Eq. 3's Cgs as abs(cgs) + abs(cgb) + cgso (the follower's body is on its source); `hand_wiring` reads every term | `tests/test_benches.py::test_load_impedance_within_limit` (without cgb the model missed the load by 15.3-15.8 % at the three corners, over the row: 2026-12-22) and `tests/test_hand_wiring.py` |

## netgen

| fact | where the code relies on it | test |
|---|---|---|
| netgen matches a cell's pins by name: two ports swapped only on a `.subckt` line still give "Final result: Circuits match uniquely." (a bench or a parent connects by position, so the swap is real). | `lvs.pin_order` holds each compared `.subckt` line against its reference, name by name and position by position | `tests/test_lvs_damage.py::test_ports_swapped_on_the_subckt_line_fail_the_pin_order` (netgen alone passes each planted swap; the pin-order check fails it) |

## KLayout

| fact | where the code relies on it | test |
|---|---|---|
| A DRC deck that stops early can leave a partial report database behind (a note of an earlier session, not held in this repository: when and on which input it was seen was not recorded). | `klayout.drc` counts a run only with a whole log (every section, every rule group ended, the closing "Total elapsed") and a report that parses; anything else is a failure quoting KLayout's line | `tests/test_verify_inputs.py::test_klayout_run_that_prints_error_and_exits_1_is_no_count`, `test_klayout_run_that_stops_before_any_rule_is_no_count`, `test_klayout_run_with_clean_log_and_cut_report_is_no_count` (stand-in KLayouts that stop early or cut the report: no count) |

## Magic and the kit's device generator (sky130A.tcl, Magic 8.3 as installed)

| fact | where the code relies on it | test |
|---|---|---|
| The kit's MOSFET generator (`sky130::mos_draw`) gives a multi-finger device with L below 0.26 um (`min_allc`) one poly contact a finger, alternately at the top and the bottom end: each finger is contacted at one end only. | `dp::gate_rows` (cells/common/layout.tcl) reads the generated cell's poly contacts as the two pad rows and contacts every finger at both ends (issue 36, docs/gate-resistance.md) | `tests/test_build.py::test_fault_gate_one_end_fails_the_gate_resistance` (the input pair with the generator's pads alone: both devices over the gate resistance limit, DRC and LVS clean) |
| `extresist` gives each finger's gate its own node (`<net>.t<k>`), joined to each contacted end of the finger through the poly of half the finger (a 7 um finger of L 0.15: 1160 ohm, plus 152-158 ohm of contact and pad); one device's fingers are separate device lines. | `verify.extraction.gate_resistance` joins a device's finger gates and solves its net's network; docs/gate-resistance.md 2 (the lumped model against a distributed line) | `tests/test_build.py::test_gate_resistance_agrees_with_ngspice` (on each sign-off corner's paired R-C netlist) and `tests/test_gate_r.py` |
