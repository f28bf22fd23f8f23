# What the code relies on in its tools

Each fact below is one the code depends on, measured on this machine's tools, with the test that holds it (a test
that fails when the tool stops doing it). Started by issue 44 with the facts of the eye method's settling run;
other tools' facts are still to be gathered here (issue 38).

## ngspice (as installed; `ngspice.simulator_identity()` keys every stored run to the executable)

| fact | where the code relies on it | test |
|---|---|---|
| A `tran` with a start time keeps only the time points from it on (the steps before it are simulated, not kept). | the settling run keeps only its last points (`eye.job`: TSTART two steps before its end) | `tests/test_method.py::test_ngspice_does_what_the_handover_relies_on` |
| `set filetype=ascii` then `write <file>` writes every kept vector, nodes by their hierarchical names (`v(x1.n)`), as an ASCII raw file. | `ngspice.read_ascii_raw`, `ngspice.handover` | the same test; `test_handover_writes_the_last_state_of_the_lane_nodes_only` (the format) |
| `quit 0` in a `.control` block ends a batch run there with exit status 0; nothing after it runs. | the settling run's deck quits after writing its state (no eye, no measure) | the same test |
| An `.ic v(<subcircuit>.<node>)=<value>` without `uic` holds that node at the value in the operating point and frees it at t = 0 (the other nodes solved around it). | the eye run starts from the settling run's state (`state.ic`) | the same test (an R-C node held at 0.25 V relaxes toward 1 V as its time constant says); `test_a_planted_handover_misses_its_hold` (left out, the eye moves) |
| `.lib <file> <section>` reads the files of every section of the file, not only the named one. | `ngspice.model_library` writes the corner's section alone (`spec/process.yaml` `model_lib_read: section`) | `tests/test_method.py::test_model_library_is_the_kits_section_with_its_includes_made_absolute`, `test_a_section_read_alone_gives_the_same_run_as_the_whole_library` |
