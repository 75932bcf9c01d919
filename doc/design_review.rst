Design review findings
======================

Each finding of the design review of the architecture, each case of the second review of the plan,
and each finding of the reviews of the first cells, of the six cells and of the timed path (held-out
draws, trials in OpenSTA and Yosys, readings of the code and draws of mutants) is listed with its failing case, its
severity, what we did, and the test or run that covers it. A part that is not built yet is named as such and stands in
signoff/pending with the rule it must keep. Findings of our own runs follow the reviews', under F.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Every hdll slew table: the hdll header derates slews by 0.75, so a ramp whose 20 to 80% time
       equals the index is a third too slow and a raw output time is written a quarter low.
     - high
     - The derate is read per library. The input's 20 to 80% time is derate × index and the written
       transition is the measured time divided by the derate. driver_model is written as ramp.
     - tests/test_characterise.py::test_hdll_ramp_and_transition_are_scaled_by_the_derate (a 50 ps
       index is a 62.5 ps rail-to-rail ramp, a measured 30 ps is written as 40 ps);
       tests/test_liberty_writer.py keeps 0.75 and ramp in the hdll header; the hdll kit median of
       signoff's reference check (README).
   * - R2
     - ebufn_2 TE_B to Z three_state_disable: with a capacitor alone Z floats at its rail and the
       measure never comes.
     - high
     - First a 10 kΩ pull to the opposite rail beside the load, with the delay taken to Z leaving
       its driven level by 10% of VDD. That measured the pull (T1), and the disable measure is now
       the driver's own current with Z held at VDD/2 (T1, E2). Enable arcs start with Z held at the
       opposite rail by a switch that opens as TE_B starts to fall. `check-disable` compares the
       middle point of every disable table, at every corner of both libraries, with a transient of
       its own deck within 5% or 2 ps, and fails when the run cannot be made.
     - tests/test_characterise.py::test_three_state_arcs,
       test_disable_tables_take_each_edge_from_its_own_state,
       test_enable_deck_holds_the_output_until_the_edge; tests/test_disable_measure.py;
       tests/test_disable_check.py; `python -m frayguard check-disable` in make check
       (reports/disable_check.md)
   * - R3
     - CI on two cores: the whole set is 74 to 110 minutes against 60.
     - high
     - make library builds the whole set with refinement and commits liberty/ and the grids. CI
       characterises a fixed sample (both cells, both libraries, fresh and nbti25), assembles whole
       libraries from the sample and the committed cells, and signoff's rebuilt check compares them.
       A delay point is its own transient with a window tied to its load, and the input edges carry
       breakpoints every slew/20 in place of a slew-tied maximum step for the whole transient (F2).
     - .ci/run on a fresh clone of commit 59d4f87 under taskset -c 0,1: 1,384 s in all, 949 s of
       them for the sample (reports/runtime.md)
   * - R4
     - dfrtp_1 setup and every bisection: on the failing side Q never moves, so a CLK to Q measure
       is missing.
     - high
     - Each bisection step is classified by Q at a strobe time, three reference delays after the
       last input edge. Setup, hold, recovery and both pulse widths pass when Q is past its 50%
       threshold towards the new level at the strobe and the delay from the capturing edge is at
       most 10% longer than in a long-offset reference run; the delay is measured only where Q
       crossed and the capturing edge crossed its own threshold (a runt pulse may not). Removal
       passes while Q stays below its threshold until the strobe. Only a missing reference or strobe
       line is an error. Each bisection takes 10 steps inside a bracket around the fresh value, and a
       bracket whose low end does not fail and high end pass doubles at most three times, then the
       job fails. `check-constraints` simulates the middle point of every table at every corner in
       a deck of its own and needs the flop working at the written value and failing 10% short.
     - tests/test_constraints.py: test_strobe_level_just_either_side_of_its_threshold (0.901 and
       0.899 V, both edges), test_push_out_of_ten_percent_in_both_orders,
       test_removal_passes_while_the_output_stays_low, test_runt_pulse_without_a_capturing_edge_fails,
       test_missing_or_garbled_strobe_line_fails, test_missing_reference_is_an_error,
       test_bracket_that_does_not_straddle_widens_then_fails, test_job_finds_the_limit_of_a_stand_in_flop,
       test_one_setup_value_against_a_separate_sweep_of_five_offsets (hd, D rising, 0.5 ns slews: the
       10% push-out crossed between the offsets 5 ps either side of the written value, within 2 ps of
       it); tests/test_constraint_check.py; `check-constraints` on the libraries of commit 61ea191
       (72 tables, reports/constraint_check.md); signoff's arcs check (36 constraint items a
       library, all passing)
   * - R5
     - pbti10 after nbti30 in one deck keeps nbti = 0.30.
     - medium
     - Every level sets vdd, nbti, pbti, vbp and vbn, each with its own alterparam, then reset. The
       deck prints the set back through voltage sources that hold each parameter, and the parser
       rejects a level whose printed set differs from its corner. ngspice's alterparam takes only
       the first assignment of a line and drops the rest without a message: our first leakage deck
       ran pbti10 with pbti = 0, and the printed set caught it.
     - tests/test_characterise.py::test_pbti10_block_resets_nbti, test_each_alterparam_sets_one_parameter,
       test_level_printed_with_another_levels_parameter_fails, test_level_printed_without_its_own_shift_fails
   * - R6
     - Grid refinement: bilinear errors of both axes add at the centre of a grid cell, and a miss
       after three passes cannot be a pending row.
     - high
     - Every grid-cell centre is measured at every corner. An interval gains its arithmetic midpoint
       where a centre beside it misses by more than 2.5% or 1 ps, at most 13 points an axis and
       three passes. An arc whose worst centre is then over 5% or 2 ps is left out and listed by
       name with its error. The index lists are committed in liberty/grids/.
     - tests/test_refine.py (off-grid interpolation in both axes and the last interval, 4.9% against
       5.1%, 1.9 ps against 2.1 ps, the worst of two misses in both orders); make refine run
       (liberty/grids/LIB.json names each arc's passes and worst centre)
   * - R7
     - Path check with a tied-input inverter and side inputs faster than the table's.
     - medium
     - The techmap drives a nand3_4 inverter on A with B and C tied high, and a two-input NAND ties C
       high. Each side input of the timed path is a port held in the one state that sensitises its
       arc, so the state its table holds, in the deck and through `set_case_analysis` in OpenSTA.
     - tests/test_timedpath.py::test_the_mapped_case_holds_the_six_cells_and_an_ebufn_on_the_output;
       `python -m frayguard path` in make check (reports/paths.md)
   * - R8
     - Compensation search cost, about 1,950 path transients without a budget line.
     - medium
     - Not built yet (compensation). The search is to run in make library only.
     - pending row frayguard:compensation:search
   * - R9
     - Polarity fault: a search rerun through reversed well sources picks zero bias and nothing is
       caught.
     - medium
     - Not built yet (compensation). The fault's build is to re-characterise one cell at one
       compensated corner at its committed setting.
     - pending row frayguard:faults:bias_polarity
   * - R10
     - CI with an empty HOME: ngspice reads the models in another compatibility mode.
     - medium
     - Every run folder gets a .spiceinit with ngbehavior=hsa, ng_nomodcheck and num_threads=1, and
       signoff gets the same lines through [spice] init.
     - tests/test_spice.py::test_run_folder_has_the_kit_settings; .ci/run with an empty HOME
   * - S1
     - Compensation can restore one data edge and leave the other slower than fresh (second review,
       case 1). Held for the plan, which does not say which edge Q launches; found by reading, not
       simulated, since the path is not built.
     - high
     - The path check runs both launch polarities at every fixed corner and holds each within 10%, and
       reports/paths.md marks the slower. The search is not built yet, and its rule stands in the
       pending row: D, fresh and aged, is the slower of the two, in the search and in CI.
     - tests/test_timedpath.py::test_the_slower_polarity_in_either_order; reports/paths.md; pending
       row frayguard:compensation:search
   * - S2
     - min_pulse_width converges on the flop's metastable limit (case 2). Held for the plan, whose
       pulse-width step has no limit on added delay; found by reading.
     - high
     - A pulse-width step passes only when the capturing edge's delay to Q (CLK to Q, or RESET_B to Q
       for its own pulse) is at most 10% longer than in a long-pulse reference run, as setup, hold and
       recovery are judged. Built with dfrtp_1 (commit 61ea191), whose commit removed the pending row.
     - tests/test_constraints.py::test_push_out_of_ten_percent_in_both_orders,
       test_search_agrees_with_a_fine_bisection_at_one_point_of_each_kind; tests/test_pulse_stimulus.py;
       `check-constraints` (reports/constraint_check.md)
   * - S3
     - Nothing checks that the committed compensation setting has the least power (case 3). Held for
       the plan; found by reading.
     - medium
     - Not built yet. CI is to compare the committed setting with the neighbouring bias pairs at
       their least VDD and check active and leakage power at one setting by a second simulation.
     - pending row frayguard:compensation:least_power
   * - S4
     - The flop's clock power is missing when Q does not change (case 4). Held for the plan, which
       writes internal power on delay arcs only. Our run of the hd dfrtp_1 netlist at the fresh corner,
       clocked at 100 MHz with D = Q = 0, drew 43 fJ a cycle above leakage, which no arc of the plan holds.
     - medium
     - CLK gets rise_power and fall_power measured with Q unchanged, in every side state that holds the
       bit, as every input's own energy is. Built with dfrtp_1 (commit 61ea191), whose commit removed
       the pending row.
     - tests/test_review_cases.py::test_idle_clock_draws_energy_that_no_delay_arc_holds (the run);
       tests/test_flop.py::test_clock_energy_with_idle_data_against_a_long_window
   * - C1
     - hd a21oi_2 A1 to Y cell_rise at the least slew and 0.5 fF: 59.65 ps in the table and 65.93 ps
       from DC (103.25 against 117.12 ps at nbti30). Both edges ran in one transient and the pull-up
       stack node was still at 0.83 to 0.91 V when the falling input started. 12 of 672 held-out values
       missed 5% or 2 ps, all rising outputs of a21oi_2.
     - high
     - Every input edge is its own transient from the DC operating point of its side state and input
       level. The whole set was rebuilt (refinement, tables, Liberty).
     - tests/test_settled_edges.py::test_cell_rise_from_rest_against_a_second_simulation (fresh and
       nbti30, within 1%); test_held_out_point_from_rest (the twelve points, tests/cases/
       held_out_a21oi_2.csv, against the committed libraries within 5% or 2 ps)
   * - C2
     - hd a21oi_2 A1 to Y fall_power at 0.5 fF: 3.14 fJ over a 0.56 ns window and 3.86 fJ over a
       10.5 ns one, so the table's load trend came from the window length.
     - medium
     - One closing rule at every point (D1).
     - as D1
   * - D1
     - An energy window "until every node has settled": the a21oi_2 stack node settles through the new
       state's leakage in tens of microseconds.
     - high
     - The window closes where the power from all supplies, less the new state's static power, last
       falls through 0.1% of its peak, interpolated between time points. Past the settling span the
       step grows freely; a window still open at the end of the transient, or a transient of more than
       20,000 time points, fails the job. The energy left after the window is in the README.
     - tests/test_settled_edges.py::test_fall_power_against_saved_currents (0.5 fF and the last load,
       against our own integration of currents saved at a fixed 0.5 ps step, within 1%);
       test_product_window_closes_where_the_excess_falls_through_its_share,
       test_product_window_just_inside_and_just_past_its_share,
       test_window_is_the_same_in_a_run_ten_times_longer;
       tests/test_characterise.py::test_open_window_and_spent_step_count_fail,
       test_no_step_over_5_ps_until_settled_then_free
   * - C3
     - `liberty` after an earlier characterisation assembled leftover table files and logged them as
       fresh.
     - medium
     - Each table file carries a digest of the code, decks, models, the cell's netlist and its arcs'
       grids. `liberty` recomputes it and stops, naming the file, on any other file.
     - tests/test_assemble.py::test_stale_or_garbled_table_file_stops_the_build,
       test_table_file_of_this_run_is_used, test_key_follows_the_grid_and_the_netlist
   * - C4
     - An arc whose refinement failed was left out with no message, and a missing grid file fell back
       to the kit's grid.
     - medium
     - A missing grid file or an arc without a grid is an error. `liberty` stops on any arc of the
       kit's cell missing from the written cell unless signoff/pending has the row
       frayguard:arc:LIB/CELL/ARC with its measured error.
     - tests/test_assemble.py::test_missing_grid_file_stops_the_build,
       test_arc_without_a_grid_stops_the_build, test_dropped_arc_needs_a_pending_row_with_its_error,
       test_liberty_stops_on_a_dropped_arc_without_a_row
   * - C5
     - The run cache key left out the model library and the .spiceinit lines.
     - medium
     - The key covers the deck, the .spiceinit lines and every file that the deck's .include and .lib
       lines reach, in turn. A control line that ngspice refuses (an alter with too many values, found
       while building C1's decks) also fails the job.
     - tests/test_spice.py::test_a_changed_model_library_reruns_the_deck,
       test_a_changed_spiceinit_line_reruns_the_deck, test_a_refused_alter_fails
   * - U1
     - hd a21oi_2 at nbti30 reaches the 1.5 ns max_transition at 0.072 pF under a copied max_capacitance
       of 0.128 pF (2.59 ns there).
     - high
     - At each corner an output's max_capacitance is the largest load at which every transition table
       of the output stays within the smaller of default_max_transition and the pin's own
       max_transition, read as Liberty interpolates, and never past a last load index. Every pin keeps
       the kit's max_transition.
     - tests/test_liberty_writer.py::test_max_capacitance_interpolates_between_loads,
       test_max_capacitance_just_below_and_above_the_limit,
       test_max_capacitance_never_reached_is_the_last_load, test_max_capacitance_takes_the_slowest_arc,
       test_written_max_capacitance_and_max_transition
   * - U2
     - hdll a21oi_2 in OpenSTA's SDF: three unconditioned IOPATH B1 Y lines, because sdf_cond was
       dropped; cell_footprint and max_transition were missing too.
     - medium
     - Every simple attribute of the shipped cell, pin, timing and internal_power group that our runs
       do not give is written as shipped.
     - tests/test_liberty_writer.py::test_hdll_sdf_keeps_three_conditions_of_b1,
       test_shipped_attributes_are_kept
   * - D2
     - The power run at f = 1/D_spec puts the data inside the capture flop's setup time.
     - high
     - Not built yet (compensation). The rule, one power-run period that meets setup at every setting
       with every capture checked, stands in the pending row.
     - pending row frayguard:compensation:search
   * - D3
     - `abc -g` rebuilt a path cell from NAND gates in two probe designs, and ebufn_2 became a wire
       without `tribuf`.
     - medium
     - The four path cells are instantiated in the RTL, `tribuf` runs before synthesis, and the path
       step fails when OpenSTA's worst path lacks any of them, when no ebufn_2 drives an output, or
       when a cell outside the six is mapped. Since G2 the step times the path from the named launch
       flop to the named capture flop, and an output that the RTL leaves floating needs the ebufn_2.
     - tests/test_timedpath.py::test_the_timed_path_runs_through_the_four_cells,
       test_a_path_without_one_of_its_cells_fails, test_no_ebufn_on_a_three_state_output_fails,
       test_a_cell_outside_the_six_fails, test_the_mapping_holds_only_the_six_cells
   * - D4
     - The plan's minimum CI sample would take 51 to 70 minutes on two cores.
     - high
     - The sample is sized from a measured two-core run of .ci/run (reports/runtime.md).
     - .ci/run on a fresh clone under taskset -c 0,1 (reports/runtime.md)
   * - D5
     - A library with a21oi_2's function complemented maps to the same netlist, since only dfflibmap
       reads the library.
     - medium
     - Yosys proves the mapped netlist equal to the RTL, the RTL with the cell table's functions and
       the netlist with the written library's. The proof runs twice, with a floating output read as
       0 and as 1, because Yosys has no proof model of a three-state buffer and reading it as
       undefined let an ebufn_2 enable of the wrong sense pass. An unproven equivalence fails.
     - tests/test_timedpath.py::test_a_wrong_function_in_the_library_fails_the_proof (a complemented
       a21oi_2 and an ebufn_2 enable of the wrong sense), test_a_swapped_cell_fails_the_proof (each a
       patch applied to a copy),
       test_the_mapped_case_is_proved_equal_to_the_rtl
   * - M1
     - Mutants that survived the tests (seed 4417): the writer's errors for a missing corner parameter,
       a timing type with no Liberty form and an index that is not a list; assemble's read_cell; the
       command dispatch; the unknown corner parameter; the threshold current as 100 nA / (W × L).
     - medium
     - A test for each.
     - tests/test_liberty_writer.py::test_broken_tables_fail, tests/test_assemble.py::
       test_written_cell_reads_back_as_its_tables, test_committed_library_reads_back,
       tests/test_main.py, tests/test_corners.py::test_unknown_parameter_fails,
       tests/test_devices.py::test_threshold_current_scales_with_width_over_length
   * - M2
     - A mutant of the Liberty function parser never ended and grew past 4 GiB.
     - medium
     - Reading past the last token is an error, so a parser loop cannot spin at the end of the text.
     - tests/test_characterise.py::test_truncated_function_fails, test_take_past_the_end_fails
   * - T1
     - hd ebufn_2 disable cell_rise at 0.01 ns slew: 0.0435 ns at 3.25 fF and 0.2005 ns at 0.128 pF,
       the kit flat at 0.047 ns. The 10 kΩ pull was as strong as the driver (0.121 mA into a short,
       Z driven high at 1.03 V fresh and 0.58 V at nbti30), so the delay was mostly the pull's R × C,
       and a hold check at an output port failed with our fresh library where the kit's passes.
       check-disable repeated the same pull and agreed to 0.05%.
     - high
     - Z is held at VDD/2 by a stiff source, and the delay runs from 50% of TE_B to the driver's own
       current falling through 10% of its value at the operating point, exactly once, after the edge
       starts. That current is the conduction current of the devices with drain or source on Z (F14).
       A driving polarity under 1 µA before the edge, or the other polarity over 1% of it, fails the
       job. No load or fixture enters the figure. check-disable finds the devices and the crossing
       with code of its own, in numpy on the saved currents at a fixed 0.5 ps step.
     - tests/test_disable_measure.py: test_current_just_past_ten_percent,
       test_current_just_short_of_ten_percent_fails, test_current_that_never_falls_fails,
       test_current_that_falls_before_the_edge_fails, test_current_that_crosses_twice_fails,
       test_other_devices_just_past_their_share_fail,
       test_delay_does_not_follow_the_load (hd nbti30 at 0.122 ns: 78.850 ps at 10.7 and at 21.3 fF),
       test_one_point_against_the_check_s_own_simulation (hd fresh at 0.122 ns, 10.7 fF: 78.835 against
       78.875 ps and 33.401 against 33.384 ps); tests/test_characterise.py::
       test_disable_delay_just_past_its_limits_fails, test_disable_deck_holds_the_output_at_half_the_supply;
       tests/test_disable_check.py; `check-disable` in make check (reports/disable_check.md)
   * - T2
     - OpenSTA warned 1210 at every disable group of our libraries, and the pending rows
       hd:liberty:*/opensta and hdll:liberty:*/opensta called it a tool fault. The kit writes scalar
       zero transitions there and reads clean.
     - medium
     - Every disable group gets scalar zero rise_transition and fall_transition tables (hdll's split
       groups their one edge). The two rows are gone, and `check-read` fails on any line OpenSTA prints
       while reading a library.
     - tests/test_committed.py::test_every_committed_library_reads_in_opensta_with_no_message;
       tests/test_liberty_writer.py::test_three_state_output_pin, test_opensta_and_yosys_read_the_new_cells;
       tests/test_readcheck.py (a library with a disable arc reads with no message, the same library
       without its scalars gives two 1210 lines and fails); `check-read` and signoff's liberty check
       in make check
   * - T3
     - hd ebufn_2 Z capacitance with the driver off: 4.376 fF at A = 0 (written), 5.370 fF at A = 1,
       18.5% low. Input pins took one side state.
     - medium
     - Z's off capacitance is the largest over every state in which it floats, and each input pin's
       the largest over every state of the other inputs (a pin's capacitance has no when), rise and
       fall apart. A flop pin takes the largest over the states in which its edges keep the stored bit,
       in both bits and clock phases.
     - tests/test_energy.py::test_off_capacitance_of_ebufn_2_z (A low and high: rise 4.375 and
       5.370 fF, written 5.370), test_pin_capacitance_of_one_a21oi_2_pin (A1 rise 3.374, 4.177, 4.653
       and 4.139 fF over the four states, written 4.653), test_pin_capacitance_is_the_largest_of_its_states_each_edge_apart,
       test_jobs_of_a_flop_join_to_the_largest_capacitance
   * - T4
     - No input pin of a21oi_2, mux2_1, xor2_1, nand3_4 or ebufn_2 had internal_power, so a toggle
       that leaves the output held cost nothing (mux2_1 S with A0 = A1, ebufn_2 A while disabled),
       where the kit writes 0.0114 and 0.0115 pJ.
     - medium
     - Every input with a state in which it toggles and leaves the output held gets internal_power
       over its arcs' slews, the largest over those states; a three-state output that is off is held
       at each rail in turn by a 1 Ω switch, as another driver would hold it. Each arc's energy is the
       edge's energy less that pin's own energy for the same input edge, the flop's rule. xor2_1's
       inputs and ebufn_2's TE_B have no such state, and the kit gives them no group either.
     - tests/test_energy.py::test_select_energy_with_the_output_held_against_a_second_simulation
       (hd mux2_1 S, fresh, 0.053 ns: fall 11.338 fJ against 11.338 fJ, rise −1.725 against
       −1.730 fJ), test_arc_energy_and_its_pin_energy_make_the_whole_edge (hd fresh, rising input and
       output: mux2_1 S 9.603 + (−1.725) fJ against 7.870 fJ, ebufn_2 A 6.827 + 6.159 fJ against
       12.981 fJ, from a deck of the test's own). signoff's energy item of an output leaves the pin's
       part out, and stands as a tool row in signoff/pending where that misses its factor.
   * - T5
     - A stand-in ngspice that exits 3, first on PATH: every cached deck and session replay returned
       its old answer and the stand-in was never called.
     - medium
     - The run cache, the session replay and the table key start from the resolved ngspice path and
       the text of `ngspice -v`; a missing ngspice or a failing `-v` is an error.
     - tests/test_spice.py: test_another_ngspice_reruns_the_deck, test_another_ngspice_runs_the_session_live,
       test_a_changed_version_at_the_same_path_reruns_the_deck, test_a_changed_version_at_the_same_path_runs_the_session_live,
       test_an_unchanged_ngspice_serves_the_deck_from_the_cache, test_an_unchanged_ngspice_replays_the_session,
       test_ngspice_missing_from_the_path_fails, test_an_ngspice_without_a_version_fails,
       test_the_table_key_follows_the_ngspice_version
   * - T6
     - The kit's library and an aged one in one OpenSTA corner: instances link to the first library
       read and are timed with the last, so the wrong order times fresh with no warning. `abc
       -liberty` refuses every aged library.
     - medium
     - The README gives a tested recipe (frayguard/use/): map with the kit's library, keeping abc off
       the drives the aged libraries lack, and read the kit's library then the aged one into each
       corner. It stops when an instance links to a library other than the kit's. The link order
       changed with the non-unate conditions of P4 (F24).
     - tests/test_recipe.py: test_setup_comes_from_the_aged_table (hd nbti30: falling D 0.165569 ns
       in the report against 0.165568 ns from the table at the reported slews, the kit 0.061128 ns),
       test_setup_comes_from_the_aged_table_in_hdll, test_one_corner_for_each_library,
       test_stop_on_the_kit_read_first, test_mapping_keeps_to_the_aged_cells
   * - T7
     - The held-out draw's 13 misses were all hd transitions of mux2_1 and of dfrtp_1's clear arc,
       compared with the slowest-delay state; against the largest over the states, as the library
       writes them, all 1,944 values lie within 1.0%. gmin moves hdll a21oi_2 A1 cell_rise at 1.271 ns
       and 1.075 fF from 362.7 ps (1e-12) to 369.3 ps (1e-15).
     - record
     - None needed. The README gives the gmin setting and its effect.
     - tests/test_gmin.py::test_gmin_moves_a_slow_rising_edge (our run: 362.66 and 369.25 ps)
   * - E1
     - Constraint tables refined to 13 × 13 grow from 63 points a corner to 1,053, at 2.7 to 5.3 CPU s
       a point: 41 to 63 minutes more CI on two cores for two corners, 19 to 29 CPU hours in make library.
     - high
     - CI re-runs only the kit's points of each refined table, which stay on every refined axis (the
       sample's hd dfrtp_1 at tt_025C_1v80 and tt_025C_1v80_nbti25), and `characterise` writes them
       into the committed refined table; a committed value moved by more than the search's final
       interval of 0.25 ps stops the build, and signoff's rebuilt check compares the rest.
       `check-constraints` runs one centre of each written table. A refinement keeps every point it has
       measured and brackets each new one about its predicted value, and the search interpolates the
       reciprocal push-out. At the kit's points of hd dfrtp_1 (fresh and nbti25, 156 points,
       four workers) a point took 2.71 CPU s with ten halvings and takes 3.07 CPU s with the 0.25 ps
       search. The 11,620 points that refinement added took 1.51 s each in the refine-constraints
       run of reports/library_runtime.md, 5.3 CPU hours for both libraries with the kit's points.
     - tests/test_constraint_refine.py::test_the_run_replaces_the_kit_points_of_the_refined_table,
       test_a_committed_value_may_move_by_the_final_interval_only,
       test_refinement_measures_each_point_once_and_brackets_it_about_its_prediction;
       tests/test_constraints.py::test_interpolating_search_finds_the_push_out_limit_in_fewer_runs;
       reports/runtime.md (.ci/run of commit 632c668 on two cores,
       2,103 s)
   * - E2
     - The current into a stiff source on Z crossed 10% at 62.9 ps at 0.0158 ns and at 37.1 ps at
       0.0200 ns (hd nbti30), because coupling through the extracted capacitances dips it to 0.088
       of its value and back to 0.110. No refinement converges on such a step.
     - high
     - The driver devices' own conduction current is measured (F14), and a second crossing of 10%
       fails the job.
     - tests/test_disable_measure.py::test_no_step_between_neighbouring_slews (14 slews from 0.01 to
       0.2 ns at nbti30 in both libraries; hd cell_fall 67.17, 66.57, 65.95, 65.24 ps at the first
       four, the largest step 13.2 ps between 0.0632 and 0.0796 ns against 13.7 ps allowed),
       test_current_that_crosses_twice_fails
   * - E3
     - Ten halvings of a 3 ns bracket end at 2.93 ps, so a third of the centres would miss the 1 ps
       trigger from quantisation alone.
     - high
     - Each search ends when its last failing and passing runs are at most 0.25 ps apart, and its step
       count follows from its bracket (at most three steps for each halving the bracket needs, plus
       two). At the kit's points of hd dfrtp_1, fresh and nbti25, the values moved by −2.56 to
       +0.22 ps from those of the ten halvings, within the old interval.
     - tests/test_constraints.py::test_step_count_follows_from_the_bracket,
       test_search_ends_at_an_interval_of_a_quarter_picosecond,
       test_search_agrees_with_a_fine_bisection_at_one_point_of_each_kind (setup, hold, recovery,
       removal and pulse width, each within 0.25 ps of a bisection to 0.1 ps)
   * - E4
     - An nbti30 library with only dfrtp_1's setup_rising fall_constraint removed: read alone, OpenSTA
       finds no path for falling D and says nothing; with the kit's library first it warns 1111 and
       takes the kit's setup for both edges.
     - high
     - A cell is left out whole at a corner when any of its tables misses there, never one arc or
       table, and `liberty` stops unless signoff/pending has the row LIB:liberty:CELL/CORNER/present
       with each measured error. Every arc is characterised even where it missed.
     - tests/test_assemble.py::test_cell_is_left_out_whole_at_the_corner_it_missed,
       test_left_out_cell_needs_a_pending_row_with_each_error, test_missed_corners_of_a_cell_collect_every_arc,
       test_arc_missing_from_tables_stops_the_build; tests/test_constraint_refine.py::
       test_a_missed_constraint_leaves_the_cell_out_at_its_corner,
       test_a_cell_left_out_for_a_constraint_needs_its_pending_row; tests/test_refine.py::
       test_final_check_names_each_corner_that_misses; tests/test_recipe.py::
       test_an_unmatched_setup_group_takes_the_kit_setup, test_an_aged_library_alone_loses_the_falling_setup_quietly
   * - E5
     - nand3_4 left out of an aged library and the kit's library read first: nand3_4 is timed fresh
       (0.0603 against 0.0908 ns) with no warning.
     - high
     - The recipe stops when a cell of the design is missing from an aged library, and when OpenSTA
       warns 1110 (a port not found in the other library's cell) or 1111 (a timing group not found),
       captured with sta::redirect_string_begin around the reads and the link.
     - tests/test_recipe.py::test_stop_on_a_cell_missing_from_the_aged_library,
       test_stop_on_an_unmatched_timing_group_or_port, test_stop_on_a_cell_that_abc_takes_from_the_kit,
       test_a_missing_cell_is_timed_fresh_without_a_warning (0.0635 ns from the kit against 0.0939 ns
       in the aged table)
   * - M3
     - Mutants that survived the tests (seed 20261221, 17 of 24 run): the flop branch of
       flow.cell_jobs negated, check-constraints' recovery and removal offset written sign / offset,
       the threshold deck's NMOS gate given the PMOS sweep, and a path join in netlists.build turned
       into a product.
     - medium
     - A test for each.
     - tests/test_flow.py::test_a_flop_gets_its_own_jobs_and_a_gate_the_plain_ones,
       tests/test_constraint_check.py::test_reset_release_sits_the_offset_from_the_clock_edge,
       tests/test_devices.py::test_each_polarity_is_swept_on_its_own_gate,
       tests/test_netlists.py::test_build_runs_each_step_in_its_own_folder
   * - M4
     - Mutants that survived the tests (seed 20261221): the CLK pulse-width case's starting bit written
       `1 + data` (the deck then fails with a KeyError), and the pulse-shape test in
       `constraints.stimulus` negated (a CLK rise_constraint becomes a low pulse, a RESET_B pulse two
       falling edges). No test built a pulse-width stimulus or deck.
     - medium
     - Tests of every pulse-width case, its edges, its control lines and its deck in both libraries, and
       one ngspice run of the high clock pulse. Each mutant, applied to a copy, fails them (7 and 47
       of 71 tests).
     - tests/test_pulse_stimulus.py::test_clock_pulse_cases, test_clock_high_pulse_opens_on_the_capturing_rise,
       test_pulse_deck_starts_from_its_stored_bit, test_high_clock_pulse_from_ngspice
   * - P1
     - Four ebufn_2 A to Z stages on internal nets: OpenSTA 22 to 29% late on the rising edge against
       the transistor-level run, within 2.1% with Z's capacitance set to 0 in a copy of the library.
       OpenSTA adds a three-state output's own capacitance to the net it drives, while the tables hold
       the cell's own junctions. Our run: ebufn_2 driving a21oi_2 A1, mux2_1 A0 and xor2_1 A with no
       wire, 0.1 ns at A, OpenSTA +23.7 to +28.4% late on the rising edge and +8.7 to +11.8% on the
       falling edge at every fixed corner of both libraries (hd nbti30 +83.2 ps, hdll nbti30
       +102.4 ps), and +1.5 to +3.6% without Z's capacitance.
     - high
     - Z's capacitance stays written (measured with the driver off). OpenSTA 3.1.0 sums the Liberty
       capacitance of every pin on a net, the driver's own included (Sdc::pinCaps takes no account of
       direction), and no setting removes it: the six delay calculators, case analysis on TE_B,
       set_disable_timing of the TE_B arcs and read_spef -pin_cap_included left the load unchanged, a
       negative set_load is refused (error 572), and set_load -subtract_pin_load replaces the SPEF's
       load of the net as well. The recipe is therefore unchanged, and the README gives the size of the
       effect. `python -m frayguard three-state` (make library) measures it per library and corner.
       fanout_path has an ebufn_2 on an internal net of its timed path, timed in CI.
     - reports/three_state.md (the run of 2026-12-21 10:06 UTC); tests/test_threestate.py, whose hand
       calculation at hd tt_025C_1v80 rising Z is a listed miss (F23); the fanout_path rows of
       reports/paths.md
   * - P2
     - The path code takes only its own design: the top module, the held inputs, the path cells and
       the nets launch, capture and parity are fixed in map.tcl, equiv.tcl, place.tcl, time_path.tcl
       and timedpath.py.
     - medium
     - `python -m frayguard path` takes --design (a folder whose .v files are read), --top, --hold
       PORT=LEVEL, --launch and --capture (registers, named by the net each flop's Q drives) and
       --path-cell, with registered_path as the default. The Tcl scripts take the top and the sources
       from the environment. The clock and the launch data must be input ports, every other input must
       be held, and every flop other than the launch and capture flops holds a 0.
     - tests/test_timedpath.py::test_a_design_folder_without_its_top_module_fails,
       test_a_held_input_that_is_not_a_port_fails, test_an_input_neither_held_nor_clock_nor_data_fails,
       test_a_named_flop_that_does_not_exist_fails (launch and capture),
       test_a_path_without_one_of_its_cells_fails, test_the_design_options_of_the_command,
       test_the_makefile_times_the_fanout_design_with_its_own_options
   * - P3
     - xor2_1 B in its negative sense on the path: ngspice stops on a missing measure, because a rising
       launch was taken to make D rise.
     - medium
     - OpenSTA's report for each edge at D gives the edge of every pin, the launch flop's Q included.
       The deck launches that edge: the data level, the launch flop's stored bit and the launch
       measure follow it, and the capture flop holds the level its D has before the edge.
       fanout_path has three inversions, and both libraries time it with a falling launch for D
       rising.
     - tests/test_timedpath.py::test_the_launch_edge_is_the_one_the_path_gives (four senses),
       test_an_odd_path_launches_the_other_edge, test_the_deck_launches_the_edge_of_the_path (both
       edges), test_a_report_whose_sense_cannot_be_read_fails; the fanout_path rows of reports/paths.md
   * - P4
     - The path through xor2_1 B in OpenSTA's SDF: the two unconditioned IOPATH B X lines merge on
       reading, and the negative sense takes the positive one's delay (238 ps becomes 337 ps, the path
       13% late). Our run of one xor2_1 with A held high at hd nbti30: 0.0868 ns becomes 0.2709 ns
       without the conditions.
     - medium
     - Each sense of a non-unate arc gets the `when` of the side states that make it and an
       `sdf_cond` in the kit's hdll form (xor2_1 A positive: `!B`, `B==1'b0`). The kit's own are
       kept where it gives them (hdll). Arc keys stay the kit's, so tables, grids and index lists do
       not change, and the written `when` is mapped back when a library is read. The writer refuses
       a sense without its side states, a `when` that names the related pin or allows no state, a
       state of the wrong sense and a `when` of more than one state. The conditions stopped the
       two-library recipe for hd (F24).
     - tests/test_sdf_conditions.py (every committed library: the conditions on each sense of
       xor2_1 A and B and mux2_1 S, and the SDF round trip of xor2_1 B's negative sense within 1%, which
       a copy without the conditions fails); the fanout_path SDF column of reports/paths.md; signoff
       arcs on hd (812 of 821 as before, the xor2_1 and mux2_1 items now named by condition)
   * - G1
     - CI after the changed plan (the second design at every corner, setting re-checks, neighbour
       power runs, signoff at 14 library corners, the polarity fault copy and a compensated corner in
       the sample) comes to 3,440 to 3,590 s on two cores, against 2,624 s measured and 2,700 kept.
     - high
     - fanout_path is timed at tt_025C_1v80 and tt_025C_1v80_nbti30 only. Every deck of our own cells
       reads the kit's tt section without its FET models file (F25), the pool starts the longest jobs
       first, and the sample takes each measurement kind and each corner kind once: ebufn_2 of hd and
       xor2_1 of hdll at tt_025C_1v80 and tt_025C_1v80_nbti25, dfrtp_1 of hd at tt_025C_1v80_nbti25.
       The two test lists are rebalanced. The search's
       re-checks and neighbour power runs come with the compensation search.
     - .ci/run on a fresh clone of commit 76b431c on two cores: make check 2,794 s
       (tests 555, sample 1025, check-vth 111, check-constraints 159, check-disable 49, path 232, signoff 628; reports/runtime.md), over 40 minutes; .ci/run of 1e80efe on two cores: about 2,354 s (tests 556, sample 858, check-vth 54, check-constraints 117, check-disable 11, path 117, signoff 495)
   * - G2
     - The capture flop taken from OpenSTA's worst path: in the second design the worst path ends at a
       parity flop behind two xor2_1 whose inputs move together, so D only pulses and the timed path is
       false.
     - high
     - The design names its launch and capture flops, and OpenSTA reports the path from the launch
       flop's CLK to the capture flop's D (report_checks -from -rise_to / -fall_to). Every off-path
       input of a stage on that path must be a held port or a constant, and each stage's output edge
       must be the one the cell's function gives with them. fanout_path keeps such a parity flop.
     - tests/test_timedpath.py::test_an_off_path_input_that_is_not_held_fails,
       test_a_stage_against_its_held_sense_fails, test_a_stage_that_the_held_inputs_block_fails,
       test_a_disabled_three_state_stage_fails, test_a_report_of_the_other_edge_at_d_fails
   * - Q1
     - OpenSTA's JSON report carries arrivals to about four significant digits despite `-digits 6`, so
       an arrival of about 1 ns came out rounded to 1 ps.
     - low
     - The path's arrivals come from report_checks -format full_clock_expanded -digits 6 as text,
       read line by line: every line between the column rule and the data arrival time must be a pin
       or a clock line, and the arrival must be the last pin's.
     - tests/test_timedpath.py::test_a_stage_of_a_third_of_a_picosecond_is_resolved,
       test_a_garbled_opensta_report_fails (five forms), test_no_path_found_fails
   * - Q2
     - A left-out cell's pending row passed `pending.check_left_out` with one figure for two missed
       tables, and with the figures swapped between the tables.
     - medium
     - Each missed table's name must be followed by its own figure in the row.
     - tests/test_assemble.py: one figure for two tables (three forms), swapped figures, a longer
       name standing in and a missing row fail; both figures beside their tables pass in either order
   * - M5
     - Mutant: liberty_writer.check_corner with its raise for tables of another library replaced by
       `pass` passed the 109 tests of the files that name liberty_writer.
     - low
     - A test gives hdll tables to hd and expects the error naming the library, with no file written.
     - tests/test_liberty_writer.py::test_tables_of_another_library_fail
   * - M6
     - Mutant: liberty_writer's `cells.depth = 1` set to 2 passed the same tests, and writing a library
       again from its committed text was not byte for byte the same even unmutated (the source line,
       and the last digit of some dfrtp_1 capacitances).
     - low
     - Derived figures (pin capacitance, max_capacitance) come from the numbers as printed, and the
       source line is carried through read_committed. Every committed library must be written again
       byte for byte.
     - tests/test_committed.py::test_committed_library_is_written_again_as_it_is (eight libraries,
       3 s), test_written_library_reads_back_to_the_same_text
   * - F1
     - Every aged corner. A delvto offset of level × |Vth0| moves the constant-current threshold of a
       sky130 hvt PMOS by only 93 to 96% of the offset, and an NMOS threshold by 101 to 103%, since the
       model's mobility and subthreshold terms depend on its threshold too. Our threshold check
       measured nbti25 as a 23.2% shift on hd (7.15% of the level short, against a 1% bound) and
       pbti10 as 10.27%.
     - high
     - Each device's aged copy is measured at every non-zero level of its polarity in the locked
       corners, and the netlist's offset per unit level is |Vth0| divided by the mean measured gain.
       reports/device_vth.csv gives Vth0, the gain and the offset per level of every device.
     - python -m frayguard check-vth (reports/vth_check.md: worst PMOS error +0.64% of the level at
       nbti30, worst NMOS error 0.01% at pbti10); the nmos_shift fault
   * - F2
     - CI on two cores with the refined grids. A maximum time step of slew/20 over the whole transient
       held the settling tail at 0.5 ps at the smallest slew: the two-core CI run of commit 99061e3 spent 422 s on
       hd a21oi_2 A1 to Y alone (13 × 13 at two corners), and its sample was on course for 50 minutes.
     - high
     - The input edges are drawn with a corner every slew/20, each a breakpoint. A 5 ps maximum step
       for the whole transient then held the free tail of D1 too, so since D1 a breakpoint source
       holds the step at 5 ps or less until the end of the settling span only. Against our own deck
       at a fixed 0.1 ps step (tests/direct.py), at five points and both edges of hd a21oi_2 A1 to Y
       at nbti30, delays moved by at most 0.052 ps and transitions by 0.141 ps (our comparison run of
       2026-12-20, the deck's figures against tests/direct.py at those points).
     - tests/test_characterise.py::test_edge_corners_keep_the_step_inside_each_edge,
       test_wide_edges_need_no_inner_corners, test_no_step_over_5_ps_until_settled_then_free
   * - F3
     - Every internal energy table. The static power was read from the transient at the end of each
       window, where slow internal nodes (the a21oi_2 pull-up stack) still drew 0.4 µW, so up to 0.5 fJ
       of the edge's own energy was taken off as leakage (hd a21oi_2 A1 to Y fall_power at 10 ps and
       2.2 fF: 2.93 fJ against 3.22 fJ).
     - medium
     - The static power of each state comes from an operating point with the input low and high,
       printed once per level and side state.
     - tests/test_energy.py::test_rise_power_of_one_a21oi_2_point,
       tests/test_settled_edges.py::test_fall_power_against_saved_currents (both against currents
       saved in a second simulation)
   * - F4
     - hd mux2_1 A0 to X fall_power at nbti30, 23 ps and 0.5 fF. Once the step had grown, the supply
       currents rang from one time point to the next (the trapezoidal method's ringing), at 0.23% of
       the edge's peak power and alternating in sign, for the whole 50 ns run, so the energy window
       never closed and the job failed.
     - medium
     - The closing rule reads the supply power averaged over each time step, which takes out the
       point-to-point ringing. The energy is still integrated over the raw power. The window of that
       point now closes at 2.67 ns.
     - tests/test_settled_edges.py::test_fall_power_against_saved_currents and
       tests/test_energy.py::test_rise_power_of_one_a21oi_2_point (tests/direct.py keeps the same
       rule on currents saved at a fixed step)
   * - F5
     - hdll mux2_1 S to X cell_fall at nbti30, 10 ps and 0.5 fF: the output passed 20% of VDD at
       0.721 ns, after the end of the settling span (0.655 ns), and hd mux2_1 S to X left 0.077 V at
       the end of its span. The span of ramp + 0.5 ns + 10 ns × load / last load held for a21oi_2 and
       nand3_4 only.
     - medium
     - The span is now ramp + 1.0 ns + 10 ns × load / last load. The job fails when the output passes
       its last slew threshold after the span, where the step is no longer held at 5 ps, and the
       output must be within 2% of its rail at the end of the run rather than at the end of the span.
     - tests/test_characterise.py::test_output_edge_past_the_settling_span_fails,
       test_unsettled_output_fails
   * - F6
     - The hd mux2_1 and xor2_1 give both senses of S (A, B) to X without a `when`, so our two arcs
       of one pin would write two internal_power groups with the same related_pin and no `when`, and
       the kit's hd ebufn_2 splits TE_B's internal_power by A while its timing arcs have no `when`.
     - low
     - Where two arcs of one pin share a timing `when`, each internal_power group takes the `when` of
       its arc's side states (hd mux2_1 S: !A0&A1 and A0&!A1). The enable arc carries TE_B's energy
       (rise_power with A high, fall_power with A low) in one group, and the disable arcs none.
     - tests/test_liberty_writer.py::test_hd_non_unate_power_takes_the_when_of_its_states,
       test_new_cells_read_back_as_written
   * - F7
     - OpenSTA 3.1 warns "missing rise_transition" and "missing fall_transition" (1210) for every
       three_state_disable group without transition tables, so signoff's liberty check fails every
       corner of both libraries on the disable arcs that R2 writes with cell_rise and cell_fall only.
     - low
     - At first a tool row in signoff/pending, with `check-read` passing the 1210 warnings. The
       third review showed that the kit writes scalar zero transitions there (T2), and so do we now.
     - see T2
   * - F8
     - hd mux2_1 A0 to X rise_transition at tt_025C_1v80, 1.18 ns and 2.7 fF. The two side states
       (A1 low and high) give delays within 0.2 ps of each other (0.2899 and 0.2897 ns at that centre)
       and transitions 13% apart (0.069 and 0.078 ns). A transition table that took the state with
       the longer delay jumped where the delays cross, and the arc missed its final refinement bound
       at 13 points an axis (+6.53%, +4.5 ps).
     - medium
     - Each table holds its own largest value over the side states: the delay of the slowest state,
       the largest transition and the largest energy. The table is then continuous, and the arc's
       worst centre is -1.79% under the same runs. hd a21oi_2 and mux2_1 were refined again under
       this rule.
     - tests/test_characterise.py::test_each_table_holds_the_largest_of_its_states (both orders,
       in one job and joined from one job a state)
   * - F9
     - signoff's arcs check of ebufn_2 TE_B to Z enable with A high, in both libraries: its run
       disables the driver, pulls Z low for 1.5 ns and lets it go just before the enable edge, so the PMOS
       stack node of the driver still holds 1.08 V from the disable (hdll, nbti25), where at the
       operating point it sits at 0.58 V. Its rising edge is 5.0 to 7.5% faster than our table at
       four points (hdll tt 149 against 141.8 ps, nbti25 147 against 136.8 ps, nbti30 179.4 against
       167.4 ps; hd nbti25 156.1 against 148.6 ps) and its slew 5.0 and 7.6% slower at two (hd pbti10
       and nbti30).
     - medium
     - None to the tables, which start every edge from rest, as every other measurement does. Tool
       rows stand in signoff/pending, and our own check runs the six points in a second deck, from
       rest and after a disable.
     - tests/test_committed.py::test_enable_rise_from_rest_and_after_a_disable (from rest within
       0.05 ps of every table value; after a disable 136.28 ps at hdll nbti25, 23 ps and 3.46 fF,
       against signoff's 136.8 ps). Its second deck (tests/direct.py::enable_edge) disables at
       2.0 ns, pulls Z low by 5 kΩ from 2.46 ns, lets go at 3.96 ns and starts the TE_B ramp at
       4.0 ns; its docstring and this row said 0.12 ns before the edge until the third review.
   * - F10
     - dfrtp_1 with the clock high at the start (the clear arcs with CLK high, the low clock pulse,
       RESET_B's pulse with CLK high): an initial condition on the slave latch node alone left the
       master free in the operating point. In hd with D low and bit 1 the master settled at 0 and
       overwrote the slave when the condition was released, and Q fell without an edge.
     - high
     - Where the clock is high at t = 0 the master's output node, joined to the slave node by the
       transfer gate, gets the same initial condition. Both nodes are found from the netlist. Every
       transient checks Q at t = 0 and every operating point reads Q back.
     - tests/test_flop.py::test_slave_node_alone_loses_the_bit_with_the_clock_high and
       test_clock_high_start_holds_the_bit_with_the_master_set (both libraries, both bits)
   * - F11
     - dfrtp_1 pulse widths at slews of 0.1 ns and more, where one PWL segment spans a ramp: a pulse
       narrower than its ramp had no corner where its two ramps meet, so the runt was flattened at
       width/ramp of the swing instead of peaking at 0.5 + width/(2 × ramp). Found by the second
       implementation in `check-constraints` (hd CLK high pulse, 0.667 ns on a 0.833 ns ramp sent
       as 1.44 V flat where it should peak at 1.62 V), before any pulse width was committed.
     - medium
     - The meeting point of consecutive edges of a source is a PWL corner. The pulse widths were
       characterised again.
     - tests/test_constraints.py::test_runt_pulse_is_clipped_where_its_ramps_meet;
       `check-constraints` (reports/constraint_check.md)
   * - F12
     - dfrtp_1 leakage, state CLK high, D low, bit 1, after the state CLK low, D high: the operating
       point started from the last one and lost the bit even with a nodeset on the slave node.
     - medium
     - Each state of a stored bit starts with `reset`, and both latch nodes take the nodeset. Q is
       read back at every operating point, and a state whose Q is not the bit fails the job.
     - the leakage jobs of every `characterise` of dfrtp_1; signoff's leakage items (within 0.01 pW
       of its own runs at gmin 1e-15)
   * - F13
     - dfrtp_1 constraint tables between grid points: on the kit's three-point axes the bisection at
       each grid-cell centre lay up to 50.9 ps (hd, CLK min_pulse_width fall_constraint, nbti30)
       and 38.2 ps (hdll, the same table, nbti25) from the value Liberty interpolates, past the
       refinement bound of 2.5% or 1 ps in every table. Signoff judges constraints at grid points
       only.
     - high
     - Each constraint group is refined on its own axes by the delay tables' rule, every centre at
       every corner found by the same search as the grid points (`python -m frayguard
       refine-constraints`), and the index lists and refined tables are committed. After three passes
       every table lies within 5% or 2 ps of all its centres, with worst centres of 8.6 ps
       (1.4%, hd CLK pulse width) and 17.8 ps (2.2%, hdll RESET_B pulse width), as before F18. hd's D setup_rising
       rise_constraint at tt_025C_1v80 first missed by +5.59% (+3.63 ps) and left dfrtp_1 out of hd's
       tt_025C_1v80 library, until a crowded axis kept its midpoints by their own error (F18).
       `check-constraints` runs one
       centre of every written table against Liberty's interpolation within 5% or 2 ps and judges the
       centre report. The row frayguard:constraints:refinement is gone.
     - tests/test_constraint_refine.py (the worse of two tables in either order, 4.9% kept and 5.1%
       left out, a left-out cell without its pending row, interpolation off the grid in both axes and
       in the last interval); tests/test_constraint_check.py (centres, the centre report missing or
       garbled); reports/constraint_centres_hd.md and reports/constraint_centres_hdll.md (the
       refine-constraints run of reports/library_runtime.md); reports/constraint_check.md
   * - F14
     - ebufn_2 disable 1 to Z, hdll nbti25, in the refinement of the new disable measure: the terminal
       current of the devices on Z, taken through a 0 V source at each terminal as E2's fix gave it,
       crossed 10% three times within 8 ps at a TE_B slew of 0.1095 ns, and its crossing fell from
       72.05 to 61.54 ps between 0.106 and 0.110 ns, twice what the slew explains. Where the TE_B ramp
       ends the charge currents of the devices' own capacitances stop, and the terminal current steps
       by 3% just as it passes 10%. Every 1 to Z table has such a slew at some corner (hd nbti30: 65.00
       to 51.79 ps between 0.0632 and 0.0796 ns, 13.2 ps against 13.7 ps allowed).
     - high
     - The delay runs to the devices' conduction current, BSIM4's id of the MOSFET in each aged device,
       summed over the driving polarity. It is continuous in time, crosses once and gives 55.76, 55.14,
       54.83, 54.68 and 54.52 ps at 0.106, 0.108, 0.109, 0.1095 and 0.110 ns. The rule of one crossing
       stays.
     - tests/test_disable_measure.py::test_no_step_where_the_ramp_ends_at_the_crossing,
       test_no_step_between_neighbouring_slews; the refinement of ebufn_2 in `make library`
       (reports/refinement_hdll.md)
   * - F15
     - Every deck: ngspice's `reset` drops the save list, so after the first level's reset every node
       and device vector was kept, and a device vector such as `@m.x0.x3.m...[id]` named only in the
       first `save` was not kept at all. `let` then read the device's present value as a scalar.
     - low
     - Each level names its vectors again after its reset (characterise.level_header), and so do the
       constraint sessions. Results are unchanged: our run of 2026-12-20 of hd a21oi_2 A1 at nine points,
       fresh, gave every table equal with the line and with it removed from a copy of the deck, in 6.0 s
       either way.
     - tests/test_characterise.py::test_disable_deck_holds_the_output_at_half_the_supply
   * - F16
     - hd nand3_4 A's own energy, rising at 1.5 ns with B high and C low, fresh: the window was still
       open at the end of the run, 53.6 ns, and the job stopped. With the output held the edge's peak
       excess power is a few µW, and the internal nodes' drift through leakage stays above 0.1% of it
       for tens of ns.
     - medium
     - An input's own energy runs 1 µs on its freely growing step, where a delay arc runs 50 ns. In our
       run of 2026-12-20 the window closed at 77.3 ns with 1.520 fJ in runs of 500 ns and of 5 µs alike,
       at 1,761 and 1,764 time points against 1,758 for 50 ns.
     - the energy jobs of every `characterise` (a window still open fails the job);
       tests/test_energy.py::test_select_energy_with_the_output_held_against_a_second_simulation
   * - F17
     - The first refinement of the constraint tables stalled with every ngspice idle: a search round of
       64 centres is a block of control lines larger than the pipes, ngspice echoes each line it reads,
       and with the whole block written before any output was read both processes waited on each other.
     - high
     - The session writes each block from a second thread while it reads the output.
     - tests/test_spice.py::test_a_block_larger_than_the_pipes_comes_back_whole (6,000 lines; it stalls
       on a copy with the old writer)
   * - F18
     - hd dfrtp_1 D setup_rising rise_constraint at tt_025C_1v80, CLK slew 0.07125 ns and D slew
       0.040625 ns: +5.59% (+3.63 ps) after three passes, so dfrtp_1 was left out of hd's fresh
       library. In the third pass the CLK axis had room for four of its eight midpoints, and the room
       went to the intervals of the worst centres. A centre's error is the sum of both axes' errors,
       and the midpoints taken (1.125 and 1.375 ns among them) lay within 0.74 ps of their neighbours'
       line at every D slew of every table and corner, so those centres had missed through the D axis,
       which was split in the same pass.
     - high
     - Where an axis asks for more midpoints than its room, refine-constraints measures all of them
       across the whole other axis and keeps the ones furthest from their neighbours' line against
       2.5% or 1 ps (refine.choose_midpoints). It crowded hd's and hdll's setup and hold axes in the
       third pass (17 or 15 related slews asked for, 13 kept). hd's setup CLK axis now holds 0.07125
       and 0.19375 ns in place of 1.125 and 1.375 ns, and every table of both libraries lies within 5%
       or 2 ps at every centre and corner, hd's setup worst at 1.41 ps (3.49%). The run took 19,738 s
       of job time for 13,220 points on seven workers (reports/library_runtime.md). The delay arcs keep
       the order of their worst centres, and none of them missed.
     - tests/test_constraint_refine.py::test_the_room_goes_to_the_midpoint_whose_own_axis_misses_most
       (in either order), test_a_midpoint_just_past_one_picosecond_outranks_one_just_inside,
       test_a_crowded_group_keeps_the_midpoint_whose_row_bends, test_a_garbled_widened_axis_fails;
       reports/constraint_centres_hd.md and reports/constraint_centres_hdll.md
   * - F19
     - The path's SPEF (hd, nbti25, tests/cases/path_hd.spef): OpenROAD's writer leaves out of *CAP the
       capacitance that `estimate_parasitics -global_routing` puts on each pin node, half of each
       pin-to-grid segment, while the *D_NET total still counts it. 15.4 fF of the 69.1 fF in the 22
       nets' totals is missing, and exactly half of the total on five nets (capture, mux_x, nand_b,
       nand_c, _0_). OpenROAD issue 11482 describes the same.
     - low
     - None in the SPEF, whose split between pins is not written. OpenSTA and our deck read the same
       *CAP and *RES lines, so the comparison is of one network. In our probe the missing part, spread
       evenly over each net's pins, made OpenSTA's arrivals 2.4% (D rising) and 2.2% (D falling) later
       on that case. The reader keeps the total apart (spef.Net.total) and never uses it.
     - tests/test_spef.py (the hand sum of one net's lines); README, Timed path
   * - F20
     - The path's rising launch run from a reset released 1.5 ns before the clock edge (hdll,
       tt_025C_1v80): D came out 1.5 ps (0.15%) longer than from an operating point that holds the
       launch flop's 0, so the figure moved with the wait after the reset.
     - low
     - Every flop's bit is held on its slave latch node in the operating point (an initial condition,
       as the characteriser sets a flop's bit) and the reset stays high, so both launch polarities start
       from rest. D with the clock edge at 2 ns and at 4 ns agrees within 0.1 ps.
     - tests/test_timedpath.py::test_d_does_not_move_with_the_wait_before_the_edge
   * - F21
     - The path at hd tt_025C_1v80, D rising: OpenSTA 29 ps later than ngspice (+3.2%), and at every
       fixed corner of both libraries the rising edge at D is 2.7 to 3.2% late against 1.2 to 1.7% for
       the falling one. With a measure at every pin of the path, nand3_4 A to Y rising took 72.5 ps in
       ngspice and 87.4 ps in OpenSTA, 15 ps of the 29. A straight ramp of the slew OpenSTA gave that
       input (0.1193 ns) into the same 6.85 fF gives 87.8 ps from rest (tests/direct.py), against 87.4 ps
       in our table.
     - record
     - None needed in the tables: the gap is the shape of xor2_1's falling output, which a table of ramp
       inputs cannot hold. The path check's bound of 10% stands.
     - the stage table of reports/paths.md (`python -m frayguard path`, which measures every pin of
       OpenSTA's path); the ramp run by tests/direct.py in our probe of 2026-12-21
   * - F22
     - fanout_path at hd tt_025C_1v80_nbti30 with mux2_1 A1 held low: the mux2_1 A0 to X stage 52 ps
       later in OpenSTA than in ngspice on the falling edge at D. The kit's hd mux2_1 A0 arc has no
       `when`, so its table holds the slower of A1's two states (A1 high), and the run held the other.
       a21oi_2 B1 is the same with three states.
     - medium
     - A side input is held in the state that its table holds: the one state that sensitises the arc,
       or the slowest state where the kit's hd arc has no `when` (mux2_1 A1 high, a21oi_2 A1 high
       and A2 low). With A1 high the falling edge at D agrees within 0.01%.
     - the fanout_path rows of reports/paths.md; the held inputs of timedpath.FANOUT, which
       tests/test_timedpath.py::test_the_makefile_times_the_fanout_design_with_its_own_options ties
       to make check
   * - F23
     - The three-state hand calculation at hd tt_025C_1v80 rising Z: Z's 5.37 fF times the table's
       load slope gives 43.3 ps against a measured effect of 48.2 ps, 10.2% apart against the 10% of
       the test. The load pins present less than their written capacitance during the edge: a 10.88 fF
       capacitor in place of the three load cells gives 204.4 ps in ngspice against 199.2 ps with the
       cells, and 204.1 ps from the table. OpenSTA is 1.5 to 3.6% late on that net even without Z.
     - medium
     - None yet. The written pin capacitance is the charge over a full swing, as signoff measures it,
       and the gap is a property of that definition on a slow edge. The test stays in as a listed miss
       (xfail, strict) and is named in signoff/pending.
     - tests/test_threestate.py::test_the_effect_is_z_capacitance_times_the_table_slope (listed
       miss); reports/three_state.md
   * - F24
     - P4's conditions on hd xor2_1 and mux2_1 stopped the two-library OpenSTA recipe: OpenSTA pairs a
       linked cell's timing groups with its corner cell's only where `when` and `sdf_cond` are the
       same, so the kit's unconditioned groups had no aged counterpart (warning 1111 both ways, 10 of
       the 16 recipe tests failing). With the kit's cell linked, those arcs would time fresh.
     - high
     - The recipe links the design to our own library: the first aged library is read first, and then
       each corner reads the kit's library and its aged library, the first corner's read again. A
       warning 1111 while the kit is read is let through only for a cell that the corner's aged
       library holds and whose groups differ from the kit's by `when` and `sdf_cond` alone. Every
       1110, and every 1111 while an aged library is read or the design linked, stops it. After
       linking, the first instance of each cell at each corner has every arc's delay calculation and
       each pin's capacitance compared with each library read, and the corner's own aged library must
       be the one that matches. report_dcalc cannot show this, because its "Library:" line names the
       library the instance links to. The check uses OpenSTA's delay calculation command behind
       report_dcalc, so it is tied to OpenSTA 3.1.0. Each hd kit read prints 24 such lines
       (xor2_1 and mux2_1), which the log keeps.
     - tests/test_recipe.py::test_non_unate_arcs_take_the_aged_tables (hd nbti30 xor2_1 A falling to
       X rising 0.335993 ns against 0.335989 ns from the aged table, the kit's 0.193495 ns),
       test_stop_on_an_instance_timed_with_the_wrong_library (three orders),
       test_stop_on_the_kit_read_first, test_stop_on_an_unmatched_timing_group_or_port,
       test_stop_on_a_kit_warning_for_a_cell_the_aged_library_does_not_hold
   * - F25
     - The CI sample grew from 1,008 s to 1,268 s and 1,648 s with the same 64 decks (they hash the same
       at 632c668 and 536c5a0), on a slower machine. Of its 2,865 CPU s in two-core runs of 536c5a0,
       about 500 s went to 64 reads of the kit's continuous/models_fet.spice, whose subcircuits no aged
       netlist instances: hd dfrtp_1's leakage deck took 9.28 s with the kit's library and 1.35 s
       without that file, with the same output.
     - high
     - Every deck of our own cells (characterisation, check-vth, check-disable, check-constraints, the
       path and the three-state net) reads build/models/cell_models.spice, the kit's tt section
       without that file. A FET file with anything outside a subcircuit, a tt section that does not
       include it once, or a deck that instances a kit FET stops the run. The tests' own second
       simulations keep the whole library. The sample's tables and assembled libraries came out byte
       for byte the same as the committed libraries (`make sample` of 8adfc58 with the change).
     - tests/test_characterise.py::test_cell_models_keep_the_tt_section_without_the_fet_file,
       test_tt_section_without_its_fet_file_once_fails, test_library_without_a_closed_tt_section_fails,
       test_fet_file_with_more_than_subcircuits_fails, test_kit_fet_file_holds_subcircuits_alone,
       test_flop_point_on_cell_models_matches_the_kit_library, test_kit_fet_in_a_cell_deck_fails,
       test_transients_are_the_tran_lines_of_each_deck;
       tests/test_constraints.py::test_transient_estimate_counts_each_corner_run;
       tests/test_flow.py::test_pool_starts_the_longest_jobs_first_and_keeps_the_order_of_results;
       signoff's rebuilt check in CI
   * - F26
     - Constraint runs started from rest, the master's floating pull-up node at its leakage level:
       falling-D setup and hold too small (hd fresh: no capture at the written 207.9 ps).
     - high
     - Every constraint run first clocks the bit in.
     - tests/test_clocked_flop.py; check-constraints on the libraries of cb39963
