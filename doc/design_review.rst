Design review
=============

The architecture was reviewed before any code was written, in three passes that probed it with small ngspice, Yosys and ABC runs (findings R1 to R14), then read once more without simulation (S1 to S3), the next steps were probed once more (T1 to T6), and the Liberty steps were probed with Yosys, OpenSTA, ngspice and signoff (U1 to U5). W1 to W5 come from trying the first written library as a user would, and X1 to X3 from mapping, timing and signing it off. This table keeps what each finding means for the project today: the case that failed, how serious it was, what was changed, and the test or run that now covers it. A finding whose part is not built yet says so, and its part stands in ``signoff/pending``. The figures of the Failing case column come from those probes, and where a row names no run or deck for a figure, the run behind it is not recorded.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A fixed 1 ns window at 0.6 V masks nodes that flip the chain later: sg13g2_nand2b_1 net2 (A_N=0 B=1) flips it at 1.417 ns with 7.4 fC.
     - Serious
     - The window scales with the corner's chain delay behind a fixed sg13g2_inv_1 driver (T = 1 ns × dc/dn), so every cell at a corner is judged in one window (10.9794 ns at 0.6 V); ``--period`` overrides it, a chain slower than half the window is refused, and late nodes are reported apart from masked ones.
     - ``a_large_output_strike_propagates_inside_the_window_at_every_corner`` (six cells, four corners), ``window_scales_with_the_chain_and_refuses_a_slow_one``, ``settings_name_one_window_a_corner_and_refuse_a_second`` (the ranking refuses two windows at one corner), and the replay benches of the six cells at 0.6 V in ``signoff run``.
   * - R2
     - A strike that does not propagate makes a WHEN measure print an error, and an aborted iteration of a batch still passes a sentinel placed after the loop.
     - Serious
     - Propagation is decided from MIN or MAX of the chain output over the window; every iteration has its own sentinel; "Timestep too small" and "aborted" fail the job. The strike deck holds no WHEN measure, so every error line fails its job.
     - ``an_aborted_iteration_fails_the_batch``, ``a_strike_that_does_not_propagate_is_read_as_such``, ``an_aborted_strike_fails_the_batch`` (replay), ``an_aborted_analysis_fails``.
   * - R3
     - A 100-period holding horizon leaves every holding time without a number.
     - Serious
     - 10 ms horizon. A net that ends short of a level is reported with its level at 10 ms, as settled (it moves by less than 1% of VDD over the last millisecond) or still moving. Each corner's hold sample must hold a finite discharge, a finite charge and an internal net, or ``sharq stuck open`` fails.
     - The full run of ``sharq stuck open`` (run of commit 83ff90c on 8 cores, 58,828 runs in 31 min 55 s): of 4493 to 4523 hold rows a corner, 506 (0.6 V) to 775 (1.0 V) cross both levels, the rest are reported settled or still moving with their level at 10 ms, and every corner's sample passed its check. ``holding_time_counts_from_the_midpoint_and_ends_at_the_horizon``, ``a_level_just_short_of_a_threshold_settles_short_or_runs_beyond``, ``a_sample_without_a_finite_discharge_charge_or_internal_net_fails``, ``a_sample_file_without_a_finite_charge_fails_the_corner`` and ``the_published_summaries_and_samples_are_whole_and_serve_the_rerun``. The ``hold_*`` benches of ``signoff run`` rerun the 73 sample rows of the four corners apart from the product with no miss. Outside signoff, ``sharq replay --hold --cell sg13g2_xor2_1 --corner typ_1p20V_25C --jobs 2`` on commit 720af47 reruns the cell's 4 sample rows with no miss and a worst time difference of 0.6910%. The same figure was once given as the largest over all cells and corners, but the run of the other cells behind that claim is not recorded.
   * - R4
     - Detection that looks only at a floating output misses faults in internal stages (sg13g2_nand2b_1 MN0 and MP1).
     - Serious
     - A pair detects a fault when the output is on the wrong side of VDD/2 one clock period after the inputs' 50% crossing; holding times are taken on every net that the fault leaves floating, internal or not.
     - ``nand2b_mn0_and_mp1_are_detected_with_their_pairs`` at 1.2 V (MN0 by A_N=0 B=1 → A_N=1 B=1, MP1 by A_N=1 B=1 → A_N=0 B=1, each with the output within 1 mV of the wrong rail). The full run (run of commit 83ff90c on 8 cores, 58,828 runs in 31 min 55 s) detects all 46 faults of the six cells at every corner, and ``reports/coverage.md`` counts them with their detecting pairs (``coverage_of_nand2b_at_four_corners_and_refusals``).
   * - R5
     - Yosys's ``abc -liberty`` with ABC's default script fails on a library of the six cells.
     - Serious
     - ``synth/map.ys``, the Yosys script embedded in ``sharq map`` and run by ``make map``, names the ABC script ``+strash;map;topo``.
     - ``the_committed_library_maps_both_designs_onto_its_own_cells`` and ``the_script_fills_and_names_the_mapping_steps``. With the default script, ``yosys -p "read_verilog -sv synth/rca4.v; synth -flatten -top rca4; abc -liberty lib/sharq_sg13g2_typ_1p20V_25C.lib"`` (Yosys 0.69, commit 720af47) stops with "ABC failed with status B", and the half adder stops the same way.
   * - R6
     - With τa and τb exchanged every node is masked, and a replay of charged nodes only passes.
     - Serious
     - The replay runs masked and late nodes at their top charge and fails a cell with no critical charge on its output.
     - The planted fault ``tau_exchanged.patch`` (two ``[[fault]]`` entries: the replay of sg13g2_inv_8 and the unit test of Qcoll), and ``inv_8_replay_counts_wrong_and_missing_rows``.
   * - R7
     - Tying a stuck-open gate off keeps the channel's leakage and halves a holding time.
     - Serious
     - The fault moves the source terminal onto a private node (``open_MN0``) and keeps the gate and drain.
     - ``a_cut_source_touches_only_its_own_device``, ``every_cut_source_of_the_six_cells_touches_only_its_own_device`` (46 devices: the private node is one terminal of one line, and every other terminal and line is unchanged) and ``refuses_to_cut_an_unknown_device``. The planted ``stuck_open_gate_tied_off.patch`` ties the gate off instead, and the ``hold_nand2b_1`` bench of ``signoff run`` catches it.
   * - R8
     - Bilinear interpolation on the kit's index misses the direct run by up to 6.8%, and the decks' simulator settings were open.
     - Serious
     - Every midpoint (of each slew interval at every load, of each load interval at every slew, and of each cell of the grid) is run, and a grid point is added wherever interpolation misses by more than 2% or 1 ps, until none does, for every side state and the default entries. The arc decks' settings are fixed by a convergence study.
     - ``refinement_adds_points_around_a_known_bend_until_every_midpoint_meets_the_bound`` (a delay with a bend in its load axis: only loads are added, and every midpoint of the final grid meets the bound), ``refinement_that_cannot_meet_the_bound_fails_and_names_the_worst_midpoint`` and ``interpolates_off_the_grid_in_both_axes_and_in_the_last_interval``. The run of ``sharq liberty`` on commit d2c5f38 refined all 32 groups of the six cells from the 7×7 start grid to 8×8 to 16×15 points, with the worst midpoint at 1.00 of its bound. ``sharq liberty converge`` on the same commit: halving the step and tightening the tolerances moves none of 25,012 entries by more than 0.431% (user guide, Liberty, Simulator settings). signoff's ``arcs`` check on that library, in a configuration that is not committed, passed 416 delay and slew entries on and between grid points, the worst 2.02% off. The committed library is now named in ``signoff/sharq.toml``, and in the run of ``make check`` on a clean clone of commit 57736ab ``arcs`` passed 453 of 453 items, the worst delay or slew entry 2.03% off (user guide, Liberty, What signoff found on this library).
   * - R9
     - The full run took about 60 minutes on 8 cores.
     - Minor
     - All pairs of one stuck-open fault run in one ngspice process.
     - Stuck-open: the full run of ``sharq stuck open`` batches every pair of a fault that starts from the operating point in one process, and took 31 min 55 s on 8 cores for 58,828 runs (0.24 CPU-s a run at the 5 µs graded hold step with Gear integration and tight tolerances, against the plan's 0.12 s a pair). ``make bench``, which would time the whole run, is not built (``plan:bench``), and the full run misses its goal of 30 minutes on 8 cores (``goal:full_run``).
   * - R10
     - Planted faults that rerun the whole critical-charge sample put CI about 5 minutes over budget.
     - Minor
     - Each fault's build reruns one cell at one corner (``make fault-run``).
     - The ``faults`` step of ``signoff run`` in CI: eleven entries in 105 s on 8 cores and 287 s on 2 cores (runs of 2026-12-23 on commit a035cbf).
   * - R11
     - The plan said that including the whole kit netlist costs 3 s a run; the 3 s came from a 1 ps step.
     - Minor
     - Claim corrected; flat emission kept for fault transforms and internal net names.
     - Nothing to test: the product emits each cell flat.
   * - R12
     - CDL and SPICE device names differ in their first letter (MN0 against XN0).
     - Minor
     - Devices are matched by name without the leading letter.
     - ``every_cell_of_the_study_agrees_between_cdl_and_spice`` and the mismatch cases of ``refused_inputs_name_file_and_line``.
   * - R13
     - The stuck-open input slew came from a Liberty grid built later.
     - Minor
     - A fixed 18.6 ps 20–80% slew (a 31 ps ramp from 100 ps, 50% at 115.5 ps).
     - ``the_ramp_lasts_31_ps_and_crosses_half_at_115_5_ps``; every deck of the full run.
   * - R14
     - At 0.6 V, VDD − \|Vtp\| lies below VDD/2, so the threshold-based holding time is the longer one.
     - Minor
     - No test or report assumes which level comes first. Each holding time is measured on its own, from the last crossing of its level.
     - ``either_threshold_may_come_first`` (a discharge and a charge at 1.2 V and 0.6 V, each with the threshold reached before and after VDD/2).
   * - S1
     - sg13g2_nand2b_1 with the NMOS next to Y on and the one below it off: Y is 1 and collects charge, but an off-device rule lists only the stack net.
     - Serious
     - Every net at 1 with an NMOS diffusion takes an n-strike and every net at 0 with a PMOS diffusion a p-strike, on or off; the replay counts a missing entry as a miss.
     - ``an_output_held_high_through_an_on_nmos_still_takes_an_n_strike``; the replay case ``nand2b_1_no_output_n.csv``, which leaves out exactly this n-strike on Y at A_N=0 B=0 and must give two misses (``nand2b_1_output_left_out_behind_an_on_nmos_is_a_miss``); ``every_published_cell_holds_exactly_the_rows_that_sharq_nodes_lists``.
   * - S2
     - sg13g2_a221oi_1 with the A1 PMOS stuck open, 01000 → 01100: Y floats at both vectors, so the answer depends on vectors before the pair.
     - Serious
     - A pair whose first vector already leaves a net floating runs twice, with the floating nets set to VDD and to 0 by ``.ic``, and detects only if both runs detect.
     - ``a221oi_a1_pmos_cut_misses_01000_to_01100_from_both_held_levels`` (held high, Y keeps 1.31 V and misses the fault; held low, Y is at 0.18 V and shows it; the pair counts as not detecting), ``a_pair_from_held_levels_detects_only_when_both_runs_do`` and ``a_plan_cuts_nand2b_mn0_and_runs_every_ordered_pair``.
   * - S3
     - Energy, leakage, pin capacitance, threshold and stuck-on figures had no independent check; subtracting only the stored ½CV² counts 216 fJ a cycle at 0.1 pF and 1.2 V instead of 144 fJ.
     - Serious
     - The load's share is CV² on a rise and zero on a fall, and each figure gets a one-point hand calculation or second simulation.
     - Stuck-on: the level of one contention row of sg13g2_nand2b_1 at 1.2 V against the divider of its two conducting paths run alone (``a_contention_level_matches_the_divider_of_its_two_paths``), and the ``stuckon_*`` benches of ``signoff run``, which rerun every published row of every cell at every corner, faulty and fault-free, from the netlist text (level within 5% of the supply, current within 10%) and catch the planted ``stuck_on_gate_off_rail.patch``. Thresholds: the operating-point check of ``sharq vth`` (T3). Pin capacitance: a known element of 3 fF on a rise and 5 fF on a fall read back through the same measurement (``a_known_capacitance_reads_back_its_rise_and_fall_values``). Leakage: the transient average of the power of every source at two states (``leakage_of_two_states_agrees_with_the_transient_average_of_the_power_of_every_source``). Energy is not built (``plan:liberty:energy``).
   * - T1
     - Seeding a search from the result at the next higher supply makes the published charge depend on which job finished first (sg13g2_nand2b_1 net1 at 1.0 V: 42.864 fC unseeded, near 42.7 fC seeded), so equal-file comparisons fail.
     - Minor
     - A search starts from C·VDD of the struck net, computed from the netlist alone, and never from another job's result.
     - ``a_run_killed_part_way_resumes_to_the_published_file`` (one job, then two, byte-equal to the rows published from an 8-job run); ``make sample JOBS=1`` and ``make sample JOBS=8`` on the search code of commit 51f5f7b, when the sample searched critical charges only: each wrote the four ``set_CORNER.csv`` files byte-equal to the committed ones (Cost of the critical-charge search). The stuck-on, stuck-open, threshold and Liberty files that ``make sample`` writes today were not compared between job counts. The ``rebuilt`` check of ``signoff run``.
   * - T2
     - A per-cell holding-time sample cannot be met: sg13g2_inv_8 never crosses a threshold with MN0 cut (Y still at 1.194 V after 10 ms at 1.2 V), and sg13g2_nor3_2 with MN0 cut settles at 0.660 V.
     - Serious
     - The sample is chosen per corner across the library by a written rule (user guide, Stuck-open faults, Files), and a corner's sample must hold a finite discharge, a finite charge and an internal net, or ``sharq stuck open`` fails and writes no sample. ``sharq replay --hold`` reads every row of ``reports/hold_sample_CORNER.csv`` against its own cell and prints ``sample_complete = 0`` unless the sample holds a finite discharge time, a finite charge time and an internal net. A row published as not crossing must not cross in the rerun, with the same status and its level at 10 ms within 5% of the supply. A cell without rows prints ``replayed = 0``.
     - ``the_sample_picks_the_shortest_discharge_charge_and_internal_net_in_either_order``, ``the_sample_passes_over_times_within_the_clock_period``, ``a_sample_without_a_finite_discharge_charge_or_internal_net_fails``, and the published samples of the full run (20, 19, 17 and 17 rows at 1.2, 1.0, 0.8 and 0.6 V, each with a finite discharge, a finite charge and an internal net). The rerun: ``the_sample_rule_fails_for_each_missing_kind`` (one case per kind), ``a_complete_sample_has_no_gap``, ``a_published_non_crossing_that_crosses_in_the_rerun_is_a_miss``, ``a_non_crossing_row_checks_its_end_level_and_status`` (levels 0.1 mV inside and past 5% of the supply, both sides), ``the_review_probe_of_nor3_2_passes_and_a_published_non_crossing_that_crosses_is_a_miss`` (sg13g2_nor3_2 MN0 with the review's values at 1.2 V passes, sg13g2_nand2b_1 MP0 published as settling at 0.40 V gives three misses) ``a_cell_without_rows_replays_none_and_runs_nothing`` and ``other_cells_come_from_the_kit_when_the_netlist_holds_one_cell``. The ``hold_*`` benches of ``signoff run`` judge every cell at the four corners, with ``sample_complete`` at least 1.
   * - T3
     - A maximum-gm extrapolation as the second threshold method: on W = 1 µm, L = 0.13 µm, \|Vds\| = 50 mV at tt it gives 0.5476 V (NMOS) and 0.4705 V (PMOS) against 0.4532 V and 0.4507 V by constant current, 94 mV and 20 mV apart. A bound that passes the NMOS (100 mV) passes a PMOS threshold 50 mV off, and a bound tight enough to catch that fails correct code on the NMOS.
     - Serious
     - ``sharq vth`` checks each threshold by a separate operating-point run of the same device at \|Vgs\| equal to the reported value and \|Vds\| = 50 mV, whose drain current must be 100 nA × W/L within 10%. No gm extrapolation is computed.
     - ``a_threshold_50_mv_off_fails_the_check`` (both devices, 50 mV above and below, −69% to +160%), ``a_factor_of_two_on_the_current_fails_the_check_and_names_device_and_process``, ``the_check_passes_just_inside_ten_percent_and_fails_just_past_it_on_both_sides``, ``the_criterion_for_one_micron_by_0p13_is_769_23_na``, and ``thresholds_at_tt_25c_lie_between_0p3_and_0p6_v_and_pass_their_check`` (+0.050% and +0.018%).
   * - T4
     - The 50 µs hold step was not validated: 1.9% off a 5 µs one on sg13g2_nor3_2, MN0 cut, 000 → 100 at 1.2 V (181.6 µs against 185.2 µs, decks of tests/cases/stuck_open/figures/ of commit f7ac1f7).
     - Minor
     - A convergence study on the hold sample (``sharq stuck converge``) fixes the hold step at 5 µs. A uniform step alone still moved a holding time of about 12 µs by 0.77% when halved from 2.5 µs, so the step is also graded, held to a share hold step / 100 µs of the time since the edge over the first 100 µs.
     - The study in the user guide, Stuck-open faults, The hold step (``sharq stuck converge`` on the published samples of commit 83ff90c: halving 5 µs moves no time by more than 0.362%, and halving 10 µs moves one by 0.534%), and ``the_graded_step_keeps_its_share_of_the_time_since_the_edge``.
   * - T5
     - The four corners share tt at 25 C, so a threshold measured a corner repeats one number four times, and an n/p exchange (0.4532 against 0.4507 V) cannot be caught at tt.
     - Minor
     - One measurement for each distinct (process, temperature) among the selected corners, reported once with the corners it serves. Each row names its device, and the reader refuses a process and temperature without both devices. The exchange stays uncaught at tt.
     - ``the_four_locked_corners_take_one_measurement``, ``corners_that_differ_in_temperature_take_two_measurements``, ``the_command_writes_one_measurement_for_the_corners_it_serves``, and ``a_file_cut_after_the_nmos_row_is_incomplete``.
   * - T6
     - Both held levels double some stuck-open pairs, which no budget counted.
     - Minor
     - ``sharq stuck open`` counts the pairs that run from both held levels and prints the count with the extra runs.
     - The full run (run of commit 83ff90c on 8 cores, 58,828 runs in 31 min 55 s): 3583 of the 11,124 pairs a corner run from both held levels, 14,332 extra runs over four corners, counted in the run's 58,828 runs and its time.
   * - U1
     - Yosys's ``write_spice`` netlist of the mapped adder fits no kit subcircuit: signal pins only, in Yosys's order.
     - Serious
     - Each instance of the mapped Verilog becomes an X line of its kit subcircuit, its nets placed by pin name in the order of the subcircuit's ports, with VDD and VSS added. ``write_spice`` is not used.
     - ``an_instance_gets_its_x_line_in_the_order_of_the_subcircuit_ports``, ``both_designs_run_every_deck_without_a_subcircuit_error_or_a_missing_measure`` and the planted fault ``path_ports_swapped``.
   * - U2
     - A fragment holding the cell group alone crashed OpenSTA 3.1.0 (exit 139) and gave Yosys 0 cells with exit 0.
     - Serious
     - Each fragment is a whole one-cell library under the corner's header, and ``sharq liberty merge`` joins the cell groups of fragments whose headers are equal.
     - ``fragments_read_in_yosys_and_opensta_and_a_stopped_run_keeps_its_finished_cell`` (sg13g2_inv_8 and sg13g2_nand2b_1: Yosys imports one cell from each fragment and two from the merged library, and OpenSTA reads all three with no warning), ``a_fragment_splits_back_into_its_parts_and_a_garbled_one_is_refused``. signoff's ``liberty`` check read the merged library of the run of commit d2c5f38 with no complaint from OpenSTA, in a configuration that is not committed, and read the committed library the same way in the run of ``make check`` on a clean clone of commit 57736ab.
   * - U3
     - The full run cannot meet 30 minutes on 8 cores as planned.
     - Minor
     - The budget holds the measured figures, and the saving is to come from the hold phase.
     - Not met (``goal:full_run``). The Liberty step adds 5 min 50 s on 8 cores (run of commit d2c5f38), past its own budget of 5 minutes (``goal:liberty_run``).
   * - U4
     - Timed paths were planned one step after the first library, so CI could pass with a library and the timed-path gate on the pending list.
     - Serious
     - Timed paths at typ_1p20V_25C come with the first published library, and ``make check`` fails when a path of the 4-bit adder lies more than 10% from ngspice.
     - ``make paths JOBS=2`` on commit c0eb5f9 (worst +4.56% over 10 paths, ``reports/paths.md``), ``the_delay_of_a_path_under_case_analysis_is_the_sum_of_its_arcs_in_the_library`` and ``a_side_input_that_blocks_the_edge_fails_its_deck_with_the_net_where_it_stops``. The half adder's c rise misses (X3).
   * - U5
     - sg13g2_nand2b_1 is the library's only NAND2 equivalent; without it ABC stops with "Could not match both phases of AIG node".
     - Serious
     - ``sharq map`` refuses a library with no two-input cell of one or three ones in its truth table before Yosys runs, and names it.
     - ``a_library_without_sg13g2_nand2b_1_is_refused_before_yosys_runs`` and ``the_nand2_rule_takes_one_or_three_ones``.
   * - W1
     - ``lu_table_template`` without ``index_1`` and ``index_2``: ``yosys-abc read_lib`` crashed (exit 139) on every fragment and on the merged library, and ``abc -liberty`` then failed.
     - Serious
     - One template a table size (``delay_template_13x10``) with an index of that size; merge joins the templates of every fragment and refuses one name with two texts.
     - ``every_committed_library_reads_in_abc_yosys_and_opensta_and_maps_the_half_adder`` (the six fragments and the merged library of ``lib/``, and the half adder mapped with ``abc -liberty ... -script +strash;map;topo``), ``each_table_size_has_a_template_with_an_index_of_that_size`` and ``a_fragment_splits_back_into_its_parts_and_a_garbled_one_is_refused``. The map onto a library of sg13g2_nand2b_1 and sg13g2_inv_8 alone is refused by ABC, which takes no library of fewer than three cell classes (``miss:abc_two_cell_map``).
   * - W2
     - A cell whose refinement could not converge stopped the run, and three other cells were never written.
     - Serious
     - Each cell's outcome is kept apart: a failed cell is named with its reason, loses any older fragment, and the run exits non-zero after the others are written.
     - ``a_cell_past_its_axis_limit_fails_alone_and_the_other_is_written`` (with ``--axis-points 13`` sg13g2_inv_8 fails and sg13g2_nand2b_1 is written, exit non-zero, no merged library). The limits are options (``--rounds``, ``--axis-points``) and are refused below the start grid (``limits_below_the_start_grid_and_an_out_that_is_a_file_are_refused``).
   * - W3
     - Fragments were trusted as found: an edited ``cell_rise`` or ``time_unit`` merged with exit 0, fragments of another commit merged, and a library of five cells took the corner's name.
     - Serious
     - The settings line ends in a hash of the fragment's body and names the commit; a rerun and ``merge`` take only fragments of the binary's own commit whose hash holds and whose header is the kit's, and the library is written only when every cell of the study has one.
     - ``a_fragment_that_was_edited_cut_or_made_by_other_code_is_refused``, ``a_rerun_keeps_only_a_whole_fragment_of_its_own_settings_and_header``, ``a_library_is_merged_only_from_a_whole_set_of_sound_fragments`` and ``fragments_read_in_yosys_and_opensta_and_a_stopped_run_keeps_its_finished_cell`` (a two-cell run leaves the library unmerged).
   * - W4
     - Every arc point starts from the operating point of its first vector. After the opposite edge, sg13g2_a221oi_1 A1 falling at A2=1 B1=B2=C1=0, 18.6 ps and 1 fF, takes 74.48 ps against 83.43 ps, because net1 and net3 start at 0.48 V instead of 0.22 V.
     - Minor
     - The convention is kept and stated in the guide with the spread at ten points: delays of fast edges up to −10.7%, transitions up to +4.1%, below 0.4% at the largest slew and load.
     - ``each_point_from_the_operating_point_and_after_the_opposite_edge`` and ``a_measure_that_misses_and_an_output_that_has_not_settled_fail_their_deck``.
   * - W5
     - OpenSTA times the non_unate default group of sg13g2_xor2_1 beside the conditional groups: with B timed, A rising to X falling gives 129.67 ps against 91.56 ps from ngspice (+41.6%).
     - Serious
     - The slowest-state default is kept, and the guide tells you to set ``sta_cond_default_arcs_enabled 0`` where conditional arcs exist; case analysis on the side input already drops the default group.
     - ``opensta_without_default_arcs_agrees_with_ngspice_on_the_xor2_paths`` (four paths within 0.3% of ngspice with default arcs off) and ``the_opensta_reader_refuses_a_warning_an_error_a_wrong_edge_and_a_missing_number``.

   * - X1
     - Without sg13g2_inv_8, the library's only inverter, ABC exits 0 but writes netlists that differ from the design (the half adder's carry becomes a + !b), and no check of cells or generic gates sees it.
     - Serious
     - ``synth/map.ys`` reads the design again with the written netlist and proves them equal with Yosys's ``miter -equiv`` and ``sat``; ``sharq map`` names a missing inverter when the proof fails.
     - ``a_library_without_sg13g2_inv_8_runs_in_abc_and_its_netlists_are_refused``.
   * - X2
     - signoff's ``arcs`` check takes the default group of a binate pin anywhere within the range of its side states, so a default group written from the first state passed every item.
     - Serious
     - An own unit test holds each default entry to the slowest state's, and the planted fault ``liberty_default_first_state`` is caught by it (``signoff:arcs_default_group`` in ``signoff/pending``).
     - ``the_default_tables_take_the_slowest_state_at_each_entry``.
   * - X3
     - The half adder's c rise path times +10.12% in OpenSTA against ngspice: sg13g2_nand2b_1 A_N into the gate of sg13g2_inv_8 is 19% faster than into a linear capacitor of the library's 24.52 fF.
     - Minor
     - Not repaired. ``reports/paths.md`` names the worst arc of each path, and ``make paths`` gates the 4-bit adder only.
     - Listed as ``miss:paths_half_adder``.