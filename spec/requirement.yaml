# Every item of the requirement (shared/requirement.md, beside the repository: the customer's words, quoted here
# word for word in `says`): each command, cell, compiler step, row, bench, fault, size, view, CI duty and
# next-release item, with the tests that build it (`built_by`: a test of tests/, file::function) and, where any
# part of it is not met, measured or built, its entries on spec/open.yaml (`open`). An item with neither fails
# tests/test_requirement.py, and so do a quote the requirement does not hold, a named test that does not exist, an
# open id the list does not hold, and a clause of the requirement that no item and no `context` line quotes.
# `context`: the clauses that ask nothing to be built or checked by the project's code, each with why.
items:
  # --- the commands users will type -------------------------------------------------------------------------
  - id: cmd-cells-check
    kind: command
    says: "dial-peak cells --check        # DRC and LVS on every hand-drawn leaf cell"
    built_by: [tests/test_cells.py::test_cell_is_clean_and_matches, tests/test_errors.py::test_unknown_kit_is_one_clear_line]
  - id: cmd-build-lanes-4
    kind: command
    says: "dial-peak build --lanes 4 --stages 4 --imod-bits 4 --out build/drv4"
    built_by: [tests/test_build.py::test_build_signs_off, tests/test_build.py::test_bad_sizes_refused]
    open: [array]
    note: the same command with --lanes 1 builds and signs off the lane; --lanes 4 is refused (the array)
  - id: cmd-bench-eye-pex
    kind: command
    says: "dial-peak bench eye --lanes 1 --rate 5g --prbs 7 --corners tt,ss85,ff-40 --pex"
    built_by: [tests/test_eye_pex.py::test_extracted_eye_at_each_corners_pick, tests/test_eye_pex.py::test_extracted_runs_included_the_extracted_lane]
  - id: cmd-trim
    kind: command
    says: "dial-peak trim --corner ss --temp 85     # prints the peaking-code sweep: Dj and eye height per code"
    built_by: [tests/test_lane.py::test_eye_rows_at_the_trimmed_code, tests/test_lane.py::test_trim_walk_holds_each_pick_against_both_neighbours, tests/test_errors.py::test_trim_unknown_corner]
    open: [trim-extracted]
  - id: cmd-views
    kind: command
    says: "dial-peak views build/drv4     # LEF, Verilog-A, behavioural Verilog, datasheet"
    open: [view-lef, view-verilog-a, view-verilog, view-datasheet, view-liberty]

  # --- sizes -------------------------------------------------------------------------------------------------
  - id: size-lanes-1
    kind: size
    says: "`build --lanes 1` gives a differential single-lane driver for a 50 ohm optical sub-assembly"
    built_by: [tests/test_build.py::test_build_signs_off, tests/test_lane.py::test_eye_rows_at_the_trimmed_code]
  - id: size-lanes-4
    kind: size
    says: "`--lanes 4` gives an array of open-drain outputs at a fixed lane pitch, with shared bias and per-lane trim"
    open: [array, crosstalk]

  # --- how it is built -----------------------------------------------------------------------------------------
  - id: cells-drawn
    kind: cell
    says: "Leaf cells are drawn by us in xschem (schematic and symbol) and Magic"
    built_by: [tests/test_cells.py::test_every_leaf_cell_is_drawn_or_reported, tests/test_cells.py::test_cell_is_clean_and_matches]
  - id: cell-input-pair
    kind: cell
    says: "the input pair"
    built_by: [tests/test_cells.py::test_cell_is_clean_and_matches]
  - id: cell-ai-load
    kind: cell
    says: "the active-inductor load"
    built_by: [tests/test_cells.py::test_cell_is_clean_and_matches, tests/test_benches.py::test_load_impedance_within_limit]
  - id: cell-triode-res
    kind: cell
    says: "the triode-pfet resistor"
    built_by: [tests/test_cells.py::test_cell_is_clean_and_matches]
  - id: cell-tail
    kind: cell
    says: "the tail source"
    built_by: [tests/test_cells.py::test_cell_is_clean_and_matches]
  - id: cell-out-stage
    kind: cell
    says: "the open-drain output stage"
    built_by: [tests/test_cells.py::test_cell_is_clean_and_matches]
  - id: cell-bias
    kind: cell
    says: "the bias mirror"
    built_by: [tests/test_cells.py::test_cell_is_clean_and_matches, tests/test_lane.py::test_startup_fast_and_slow]
  - id: cell-peak-dac
    kind: cell
    says: "the 4-bit peaking DAC that replaces the external Vctrl pin"
    built_by: [tests/test_cells.py::test_cell_is_clean_and_matches, tests/test_lane.py::test_peaking_dac_monotonic_and_spans_the_window]
  - id: compiler-tcl-and-top
    kind: compiler
    says: "The compiler writes Magic Tcl to abut and strap the cells, and an xschem or SPICE top level from the same placement."
    built_by: [tests/test_build.py::test_placement_and_top_from_one_structure, tests/test_build.py::test_build_folder]
  - id: signoff-every-size
    kind: compiler
    says: "netgen LVS, Magic and KLayout DRC and Magic R-C extraction run on every generated size."
    built_by: [tests/test_build.py::test_build_signs_off, tests/test_eye_pex.py::test_build_extracts_each_signoff_corner_at_its_paired_style]
    open: [array, next-8-lanes]
    note: the one size generated today is the 1-lane driver

  # --- the first milestone -------------------------------------------------------------------------------------
  - id: milestone-hand
    kind: milestone
    says: "First milestone: hand analysis as code"
    built_by: [tests/test_benches.py::test_hand_eq3_figures_and_headroom, tests/test_hand_notes.py::test_report_renders_every_note_filled]
  - id: milestone-figures
    kind: milestone
    says: "From ngspice .op values it derives Requ = 1/gm and Lequ = Cgs·R/gm (Eq. 3), the RLC damping of each stage, and the bandwidth gain from multi-stage peaking"
    built_by: [tests/test_benches.py::test_hand_eq3_figures_and_headroom, tests/test_benches.py::test_hand_chain_peaking_widens_bandwidth, tests/test_hand_notes.py::test_budgets_read_ratio_and_bias_from_netlist_and_run]
  - id: milestone-table
    kind: milestone
    says: "It confirms or revises the table with reasons, and the table is fixed after that."
    built_by: [tests/test_spec.py::test_limits_equal_the_requirements_unless_revised_with_reason, tests/test_spec.py::test_every_requirement_row_with_figure_and_method]

  # --- the specification, per lane, extracted ------------------------------------------------------------------
  - id: spec-extracted
    kind: row
    says: "Specification, per lane, extracted"
    built_by: [tests/test_eye_pex.py::test_extracted_eye_at_each_corners_pick, tests/test_eye_pex.py::test_extracted_chain_bandwidth_with_and_without_peaking, tests/test_headroom_pex.py::test_extracted_lane_holds_the_headroom_gate_at_each_corner]
    open: [modulation-extracted-lane, supply-headroom-extracted, supply-pair-headroom-extracted, area-lane-layout, crosstalk]
  - id: row-supply
    kind: row
    says: "supply 1.5 V"
    built_by: [tests/test_benches.py::test_hand_eq3_figures_and_headroom, tests/test_benches.py::test_headroom_check_catches_bodies_on_ground, tests/test_headroom_pex.py::test_extracted_lane_holds_the_headroom_gate_at_each_corner]
    open: [supply-headroom-extracted, supply-pair-headroom-extracted]
  - id: row-input
    kind: row
    says: "5 Gbps PRBS-7 with 200 mV differential input"
    built_by: [tests/test_stimulus.py::test_eye_deck_applies_the_input_row, tests/test_spec.py::test_input_row_is_what_the_benches_read, tests/test_eye_pex.py::test_extracted_runs_included_the_extracted_lane]
  - id: row-modulation
    kind: row
    says: "modulation current 2 to 8 mA in 4-bit steps, monotonic"
    built_by: [tests/test_lane.py::test_modulation_row, tests/test_cells.py::test_extracted_modulation_dac_is_monotonic_and_in_range]
    open: [modulation-extracted-lane]
  - id: row-eye-height
    kind: row
    says: "eye height at least 70 % of the set modulation at the best peaking code"
    built_by: [tests/test_lane.py::test_eye_rows_at_the_trimmed_code, tests/test_eye_pex.py::test_extracted_eye_at_each_corners_pick]
    open: [method-faults-uncaught]
  - id: row-dj
    kind: row
    says: "deterministic jitter at most 0.15 UI"
    built_by: [tests/test_lane.py::test_eye_rows_at_the_trimmed_code, tests/test_eye_pex.py::test_extracted_eye_at_each_corners_pick]
  - id: row-power
    kind: row
    says: "no more than 20 mW at 8 mA"
    built_by: [tests/test_lane.py::test_eye_rows_at_the_trimmed_code, tests/test_eye_pex.py::test_extracted_eye_at_each_corners_pick]
  - id: row-area
    kind: row
    says: "at most 0.02 mm2"
    built_by: [tests/test_build.py::test_area_measured_against_its_row]
    open: [area-lane-layout, area-hand-estimate]
  - id: row-crosstalk
    kind: row
    says: "crosstalk: an aggressor lane adds at most 0.03 UI of jitter to its neighbour"
    open: [crosstalk]

  # --- the trim ------------------------------------------------------------------------------------------------
  - id: trim-product
    kind: trim
    says: "The trim is part of the product"
    built_by: [tests/test_lane.py::test_trim_walk_holds_each_pick_against_both_neighbours, tests/test_trim.py::test_a_code_failing_the_eye_row_is_never_picked]
  - id: trim-every-corner
    kind: trim
    says: "At tt, ss/85 C and ff/-40 C, `trim` must find a code that meets every row"
    built_by: [tests/test_lane.py::test_eye_rows_at_the_trimmed_code, tests/test_lane.py::test_trim_rejects_each_pick_moved_just_past_either_row_in_every_sweep]
    open: [trim-extracted, one-code-extracted]
  - id: datasheet
    kind: view
    says: "The datasheet prints that code and the table."
    open: [view-datasheet]

  # --- benches -------------------------------------------------------------------------------------------------
  - id: bench-load-z
    kind: bench
    says: ".ac impedance of the load cell against the Eq. 3 model, within 15 %"
    built_by: [tests/test_benches.py::test_load_impedance_within_limit, tests/test_benches.py::test_eq3_as_printed_is_caught_where_r_is_large, tests/test_cells.py::test_extracted_load_impedance_within_limit_of_eq3]
    note: held against Eq. 3's circuit solved whole (spec.yaml load_z revision); Eq. 3 as printed is issue 30
  - id: bench-chain-bw
    kind: bench
    says: "chain bandwidth with and without peaking"
    built_by: [tests/test_benches.py::test_peaking_widens_bandwidth_at_every_corner, tests/test_benches.py::test_the_chain_still_amplifies, tests/test_eye_pex.py::test_extracted_chain_bandwidth_with_and_without_peaking]
    open: [chain-bw-stages, chain-bw-lane, chain-bw-extracted, chain-gain-below-unity, chain-delay-leads]
  - id: bench-eye
    kind: bench
    says: "eye with a stated bond-wire and pad model"
    built_by: [tests/test_lane.py::test_eye_rows_at_the_trimmed_code, tests/test_stimulus.py::test_eye_deck_applies_the_input_row]
  - id: bench-code-sweep
    kind: bench
    says: "peaking-code sweep"
    built_by: [tests/test_lane.py::test_trim_walk_holds_each_pick_against_both_neighbours, tests/test_trim.py::test_walk_finds_the_sweeps_own_pick_from_the_nominal_pick]
  - id: bench-startup
    kind: bench
    says: "bias start-up"
    built_by: [tests/test_lane.py::test_startup_fast_and_slow]
    open: [startup-extracted]
  - id: bench-supply-step
    kind: bench
    says: "supply step"
    built_by: [tests/test_lane.py::test_supply_step]
    open: [supply-step-extracted]
  - id: bench-mc
    kind: bench
    says: "30-run fixed-seed Monte Carlo of duty-cycle distortion"
    built_by: [tests/test_lane.py::test_monte_carlo_runs_differ_and_report_dcd, tests/test_lane.py::test_monte_carlo_holds_dj_and_eye_in_every_run]

  # --- planted faults ------------------------------------------------------------------------------------------
  - id: fault-triode
    kind: fault
    says: "triode pfet drawn at one fifth of its width: overpeaking, and no code meets the Dj row"
    built_by: [tests/test_faults.py::test_triode_pfet_at_one_fifth_width_no_code_meets_dj, tests/test_cells.py::test_planted_triode_pfet_at_one_fifth_width_fails_lvs_on_property]
    open: [fault-triode-fifth-8ma]
  - id: fault-tail
    kind: fault
    says: "tail device halved: the modulation row fails"
    built_by: [tests/test_faults.py::test_tail_halved_fails_the_modulation_row, tests/test_faults.py::test_stage_tail_halved_leaves_the_output_pair_unswitched]
    open: [fault-stage-tail-modulation]
  - id: fault-vctrl
    kind: fault
    says: "Vctrl shorted to VDD in layout: LVS and bandwidth both fail"
    built_by: [tests/test_build.py::test_fault_in_the_lane_fails_lvs, tests/test_build.py::test_fault_vctrl_shorted_to_vdd_fails_the_chain_bandwidth]
  - id: fault-spacing
    kind: fault
    says: "a spacing cut inside the output stage: DRC fails"
    built_by: [tests/test_build.py::test_fault_spacing_in_output_stage, tests/test_cells.py::test_planted_spacing_cut_in_output_stage_fails_both_drc_decks]

  # --- next release --------------------------------------------------------------------------------------------
  - id: next-de-emphasis
    kind: next release
    says: "a de-emphasis tap"
    open: [next-de-emphasis]
  - id: next-8-lanes
    kind: next release
    says: "an 8-lane build"
    open: [next-8-lanes]
  - id: next-nvt-load
    kind: next release
    says: "nfet_03v3_nvt as an optional active-inductor device, compared against the lvt load"
    open: [next-nvt-load]
  - id: next-padded-tile
    kind: next release
    says: "a padded test tile using sky130_fd_io cells as peers"
    open: [next-padded-tile]

  # --- files and CI --------------------------------------------------------------------------------------------
  - id: test-inputs
    kind: files
    says: "Keep test inputs that the project writes itself in tests/cases/, and files taken from elsewhere in tests/fixtures/."
    built_by: [tests/test_requirement.py::test_test_inputs_live_in_cases_or_fixtures]
  - id: ci-benches
    kind: ci
    says: "ngspice runs the short form of every test bench"
    built_by: [tests/test_benches.py::test_peaking_widens_bandwidth_at_every_corner, tests/test_lane.py::test_supply_step, tests/test_lane.py::test_startup_fast_and_slow, tests/test_lane.py::test_monte_carlo_holds_dj_and_eye_in_every_run]
  - id: ci-corners
    kind: ci
    says: "a script holds each measured figure against the specification table at typical and at least two extreme corners"
    built_by: [tests/test_spec.py::test_signoff_corners_and_temperatures_come_from_process_yaml, tests/test_lane.py::test_eye_rows_at_the_trimmed_code, tests/test_flow.py::test_unlisted_failure_exits_non_zero]
  - id: ci-mc
    kind: ci
    says: "plus a short fixed-seed Monte Carlo where matching matters"
    built_by: [tests/test_lane.py::test_monte_carlo_runs_differ_and_report_dcd, tests/test_lane.py::test_offset_trim_nulls_the_worst_die]
  - id: ci-rows-stay
    kind: ci
    says: "every row of this brief's table stays"
    note: every row of the requirement's table stays in spec/spec.yaml, each with its figure and method; no limit of the table is eased
    built_by: [tests/test_spec.py::test_every_requirement_row_with_figure_and_method]
  - id: ci-limits
    kind: ci
    says: "at the first milestone and from hand analysis"
    built_by: [tests/test_spec.py::test_limits_equal_the_requirements_unless_revised_with_reason]
    note: no limit of the table is eased; the one revision (load_z) changes the model the limit is held against
  - id: ci-figure-beside
    kind: ci
    says: "figure is printed beside it"
    note: the requirement's own figure, printed beside the specification's limit
    built_by: [tests/test_spec.py::test_spec_command_prints_the_requirements_figure_beside_limit]
  - id: ci-laid-out-whole
    kind: ci
    says: "The central block is laid out whole"
    built_by: [tests/test_build.py::test_build_signs_off, tests/test_spine.py::test_readme_build_command_ran_as_written]
  - id: ci-drc
    kind: ci
    says: "each layout has zero errors on the kit's full DRC deck"
    built_by: [tests/test_cells.py::test_cell_is_clean_and_matches, tests/test_build.py::test_build_signs_off, tests/test_verify_layout.py::test_clean_top_passes_both_drc_decks]
  - id: ci-density-fill
    kind: ci
    says: "(density and fill only on a finished tile)"
    open: [next-padded-tile]
  - id: ci-lvs
    kind: ci
    says: "matches its schematic in LVS with pins and device sizes (no property errors, no black box of own cells)"
    built_by: [tests/test_lvs_damage.py::test_leaf_size_beyond_tolerance_fails_within_matches, tests/test_lvs_damage.py::test_ports_swapped_on_the_subckt_line_fail_the_pin_order, tests/test_lvs_damage.py::test_a_cell_defined_nowhere_is_a_black_box]
  - id: ci-extracted
    kind: ci
    says: "meets its figures after parasitic extraction"
    built_by: [tests/test_eye_pex.py::test_extracted_eye_at_each_corners_pick, tests/test_eye_pex.py::test_extracted_chain_bandwidth_with_and_without_peaking, tests/test_cells.py::test_extracted_load_impedance_within_limit_of_eq3, tests/test_build.py::test_stage_nets_reported_and_held, tests/test_headroom_pex.py::test_extracted_lane_holds_the_headroom_gate_at_each_corner]
    open: [modulation-extracted-lane, startup-extracted, supply-step-extracted, supply-headroom-extracted, supply-pair-headroom-extracted, stage-net-wiring]
  - id: ci-faults
    kind: ci
    says: "CI also plants faults (a key device mis-sized, a net shorted or opened in the layout, a spacing cut), fails unless the specification, LVS and DRC checks catch them"
    built_by: [tests/test_faults.py::test_every_planted_fault_is_a_patch_that_says_it_is_a_test_bug, tests/test_build.py::test_fault_in_the_lane_fails_lvs, tests/test_faults.py::test_tail_halved_fails_the_modulation_row, tests/test_build.py::test_fault_spacing_in_output_stage]

context:
  - says: "dial-peak is a Python compiler for multi-lane CML laser and line drivers on SKY130"
    why: what the product is; its parts are the items above
  - says: "Each gain stage uses an all-transistor active-inductor load: an nfet_01v8_lvt source-follower load whose gate resistor is a triode pfet, with peaking strength set by Vctrl"
    why: the circuit the cells above draw (cell-ai-load, cell-triode-res, cell-peak-dac)
  - says: "Running the stages at a reduced supply is why the low-threshold devices matter: the active-inductor load costs one VGS of headroom"
    why: the reason for the 1.5 V supply and the lvt devices, held by row-supply
  - says: "Users will type:"
    why: introduces the commands above
  - says: "Example:"
    why: introduces the sizes above
  - says: "How it is built:"
    why: heading
  - says: "They are the input pair"
    why: opens the list of cells, each an item above
  - says: "Benches:"
    why: heading
  - says: "Planted faults:"
    why: heading
  - says: "Next release:"
    why: heading
  - says: "CI must run this check on every landing"
    why: introduces the CI duties, each an item above
  - says: "and ends within 60 minutes"
    why: >-
      a property of each CI run, not of the product: .ci/run's wall time is measured on each landing and in
      docs/ci-profile.md; no test fails on seconds (limits are counts)
  - says: "memories also pass a transistor-level write-and-read pattern test on an array of at most 16x16 or a trimmed one"
    why: dial-peak holds no memory
  - says: "Out of scope: copies of the kits' own macros or bitcells; other foundries' processes; commercial EDA tools; board-level or discrete circuits; a circuit simulator as the product; committed GDS, waveforms or extraction files; web pages and servers."
    why: what is not to be built
  - says: "Only what lands in the project serves us"
    why: a rule of work
  - says: "Copy the reference documents into shared/ by command, with a one-page index; retype or summarise none of them"
    why: done outside the repository (shared/references/ and its INDEX.md)
  - says: "Where a package named here is not served, use the nearest one that is, and say so in the README"
    why: every package named was served (README); nothing to build
  - says: "Preferred language: Python."
    why: the code is Python
