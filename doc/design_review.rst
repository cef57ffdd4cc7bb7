..
   ------------------------------------------------------------------
   design_review.rst : review findings and what covers each
   ------------------------------------------------------------------

======================
gridrail design review
======================

1. Findings of the first review
===============================

The plan was reviewed once before design work began. The table below gives
each finding of that review in the project's words, the change made, and the
test or run that covers it. Findings 2, 3 and 8 concern the supply law,
whose device fits, inverter chain and per-arc laws are built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - 1
     - A failed deck of one cell left the cell out of the library and wrote
       a pending row, so signoff ended OPEN and CI passed. A crashed
       ngspice took the same path.
     - high
     - Any failed measure, missing name, garbled value, ngspice error line
       or non-zero exit stops gridrail with a message naming the deck and
       point. Only an arc whose table misses the bound after refinement is
       left out, with a row in build/pending, and check-pending fails on a
       row that signoff/pending lacks.
     - tests/test_lib_failures.py runs ``gridrail lib`` against a stand-in
       ngspice that fails a measure, garbles a value or exits non-zero;
       tests/test_runner.py covers each parser failure;
       tests/test_liberty.py covers the pending comparison; ``make test``
       runs check-pending.
   * - 2
     - The law's range could shrink to a near-threshold window with no
       held-out point inside, so check-law judged nothing.
     - high
     - Fit and range grow together from the top, with residuals relative
       to the measured value. check-law judges the held-out points down to
       each committed floor of law/floors.toml for the device fits and
       chain laws, and down to the required floor of 1.20 V in the cell
       description for each per-arc law, failing on fewer than five.
     - tests/test_checklaw.py::test_range_needs_five_held_out_points,
       ::test_first_window_that_missed_fails and
       ::test_exchanged_parameters_miss_on_the_written_law; ``make
       check-law`` on the 6 device and chain laws and the 18 per-arc laws
       in ``make test``; signoff fault fit_exchange.
   * - 3
     - Below about 0.9 V the level shifters never switch, so every sweep
       deck failed.
     - high
     - The inverter chain's sweep and the per-arc supply sweeps tell an
       output still on its way from a wrong one by its level at the stop
       time, rerun it with a longer transient a counted number of times,
       and record a point that never crosses as not switching. A supply
       sweep also reads the output before the input edge, so a cell that
       never set up the state the edge switches is not switching either.
     - tests/test_chain.py::test_points_below_the_floor_are_recorded_as_not_switching
       and ::test_failed_delay_past_half_vdd_stops_the_sweep;
       tests/test_sweeps.py::test_points_below_the_floor_do_not_switch,
       ::test_no_delay_although_the_output_crossed_fails and
       ::test_no_delay_with_the_output_starting_past_did_not_switch; the
       shifters' sweeps in ``make law``, which cross their switching floor.
   * - 4
     - signoff re-simulated the kit netlist of lsbuf_lh_isowell_4, whose
       lower ground rail a_424_82# floats, and would drive KAPWR at vdd.
     - high
     - The signoff configuration names the joined netlist for that cell
       alone, and sets bias on LOWLVPWR and VPWRIN from the corner
       parameter vin and on KAPWR and the buffer's VPB from kapwr.
     - signoff logic and arcs at both CI corners; check-netlists; the
       unjoined netlist fails in tests/test_netlist.py.
   * - 5
     - One configuration named every corner while CI built two, so CI always
       failed on missing files, and building all of them overran the budget.
     - high
     - signoff/gridrail.toml names only tt_025C_1v80 and tt_025C_1v80_1v20.
       The release configuration comes with the other corners.
     - The CI time in doc/results.md.
   * - 6
     - One library holds one voltage_map value per name, yet VPB and the
       output rails varied between cells, and the LH shifter could run with
       its input above its output.
     - medium
     - VIN is one value for LOWLVPWR and VPWRIN, VPWR is the output rail and
       the operating voltage, clkbufkapwr_1's VPB takes voltage_name KAPWR,
       and lsbuf_lh_isowell_4 is left out with a pending row where VIN is
       above VPWR. KAPWR has a value of its own (section 2, case 1).
     - tests/test_liberty.py, tests/test_cells.py, tests/test_decks.py;
       signoff liberty at tt_025C_1v80_1v20.
   * - 7
     - The cache key replaced a whole .lib line, so decks differing only in
       the section word shared a key, and .spiceinit was outside the key.
     - medium
     - Only the path is replaced by the file's key; the section word,
       .spiceinit and the ngspice version are hashed.
     - tests/test_runner.py (section change, included-file edit two levels
       deep, .spiceinit edit, version change, copied project).
   * - 8
     - The 10 pF inverter chain spans microseconds at low VDD, so one fixed
       window either failed or wasted time.
     - medium
     - The chain runs from the top rail down, each point's stop time 20
       times the larger delay at the nearest point above where both edges
       switched, with counted retries four times longer.
     - tests/test_chain.py::test_stop_time_is_20_times_the_larger_delay_above
       and ::test_retries_are_counted_at_every_point; the chain's run time
       stands in doc/fit_report.md, section 1.
   * - 9
     - The doubled-length fault in the level shifter could not fail on value,
       since every check simulates the patched netlist.
     - medium
     - Two fault entries for the one patch: check-netlists (netgen finds l
       0.3 against 0.15) and rebuilt against the committed samples.
     - signoff faults lsbuf_long_input_nmos_netgen and
       lsbuf_long_input_nmos_rebuilt; tests/test_netlist.py applies the
       patch to a copy.
   * - 10
     - Rail-pair corners have no shipped Liberty at their voltage.
     - low
     - The header and grids come from the same process at the nearest
       shipped voltage, and the written header names that file.
     - tests/test_kit.py (tt at 1.20 V selects tt_025C_1v80, ties in both
       orders).

2. Cases of the second review
=============================

The second review was a reading of the plan with nothing simulated. Its one
case held, and the table below records it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
   * - 1
     - KAPWR was tied to the shifters' input rail, so a design with
       LOWLVPWR at 1.20 V and VPWR and KAPWR at 1.80 V had no correct
       library. The run below shows the size of the error.
     - high
     - KAPWR has its own value in every corner, equal to VPWR unless the
       name gives it after ``ka`` (tt_025C_1v80_1v20_ka1v20). It reaches the
       decks, voltage_map and the signoff bias through the parameter kapwr.
       SDF selection by supply set comes with the views.
     - tests/test_corners.py, tests/test_decks.py (KAPWR and VPB at 1.40 V);
       signoff arcs of clkbufkapwr_1 at tt_025C_1v80_1v20 with kapwr 1.80.

The run that shows case 1 is ``gridrail --cell
sky130_fd_sc_hd__lpflow_clkbufkapwr_1 lib --corner tt_025C_1v80_1v20_ka1v20``
beside the CI corner tt_025C_1v80_1v20. The table gives clkbufkapwr_1's delay
at slew 0.1224745 ns and load 0.0080911 pF, read from the two libraries by
bilinear interpolation.

.. list-table::
   :header-rows: 1

   * - KAPWR (V)
     - cell_rise (ns)
     - cell_fall (ns)
   * - 1.80
     - 0.1359
     - 0.1310
   * - 1.20
     - 0.3956
     - 0.2831

A second ngspice deck, written apart from the templates with a straight ramp
and KAPWR and VPB at 1.20 V, gave 0.3956 ns for the rising delay at the same
point.

3. Findings on the law, the results store and the views
=======================================================

A later review of the plan's law, results store and views gave findings 11
to 17, numbered as in the plan's own review record. The table below gives
each in the project's words, with the test or run that covers it, or the
pending row of a part not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - 11
     - The study's prediction of the five-stage chain, with only K fitted
       to each device, missed sky130's chain by 15% for tPHL and 5% to 7%
       for tPLH between 2.00 and 1.50 V, since each stage's input edge is
       driven by the other device. Held to 5%, the chain law would have no
       range.
     - high
     - The chain's gated laws fit K, Vth and alpha to its own sweep, and
       the study's prediction is reported point by point with its error
       inside the first window, not gated.
     - ``make check-law`` on tPHL, tPLH and tPAVG in ``make test``;
       doc/fit_report.md, section 5; tests/test_fits.py::test_prediction_fits_k_alone.
   * - 12
     - Yosys's abc stopped with an assertion in Scl_LibertyScanTable on
       every written library, because refined tables of 9 by 7 or 10 by 10
       kept the 7 by 7 delay_template.
     - high
     - The Liberty writer emits one lu_table_template per table shape,
       named as the kit names its own (del_1_9_7), and the merge takes the
       union of the cells' templates. check-map runs abc on every written
       library.
     - tests/test_liberty.py::test_each_table_shape_has_its_template and
       ::test_merge_keeps_the_union_of_templates;
       tests/test_checkmap.py::test_refined_library_maps and
       ::test_library_on_one_seven_by_seven_template_fails; ``make
       check-map`` on the three CI corners in ``make test``.
   * - 13
     - The reference point was the middle of each refined table, so the two
       edges of isobufsrc_4's SLEEP to X arc were taken at different loads,
       about 41% apart in delay, and an even-length axis had no middle.
     - high
     - The reference point is the fourth entry of the kit's index_1 and
       index_2, one for both edges of an arc. Refinement only inserts
       points, so that entry stays a grid point of every table. The
       per-arc law and the Verilog specify delays are taken there.
       check-specify takes the point from the kit, not from the view, and
       fails when the view names two points for one arc.
     - tests/test_tables.py::test_refinement_keeps_every_starting_point;
       tests/test_kit.py::test_reference_point_of_the_kit,
       ::test_rise_and_fall_apart_at_the_reference_entry_fail and
       ::test_reference_point_is_a_point_of_every_written_table;
       tests/test_checkspecify.py::test_edges_at_different_points_fail and
       ::test_point_off_the_kit_reference_fails; ``make check-specify`` at
       two corners in ``make test``.
   * - 14
     - The views read results while left-out parts stood only in
       build/pending, so a listed miss either failed check-specify or
       shipped a delay that missed its bound.
     - medium
     - Each cell's results file, build/results/CORNER/CELL.json, carries
       the verdict of the cell and of each arc, written or left out with
       its reason and measured error. The Liberty and Verilog writers read
       it. A left-out arc is absent from both and named in the view's
       header, and a left-out cell is a module that stops the simulation.
       check-specify fails when the view and the Liberty hold different
       parts. OpenSTA writes the SDF from the Liberty alone, and
       ``gridrail views`` stops on an instance whose cell is left out, so
       the SDF cannot hold a left-out part. A path through a left-out arc
       is missing from OpenSTA's paths, which fails check-sdf and
       check-paths.
     - tests/test_results.py::test_garbled_cell_results_fail;
       tests/test_verilog.py::test_left_out_cell_is_a_module_that_stops
       and ::test_left_out_arc_is_absent_and_named;
       tests/test_checkspecify.py::test_view_cell_missing_from_liberty_fails,
       ::test_liberty_cell_missing_from_view_fails,
       ::test_view_arc_missing_from_liberty_fails,
       ::test_liberty_arc_missing_from_view_fails and
       ::test_left_out_cell_in_liberty_fails;
       tests/test_sdf.py::test_left_out_cell_stops_naming_the_instance;
       tests/test_checksdf.py::test_path_missing_from_opensta_fails.
   * - 15
     - At VIN 0.90 V the level shifter's first deck failed, so no Liberty was
       written for the three cells that do not use VIN, and between 1.00
       and 1.15 V a library was written below the shifter's
       input_voltage_range without a word.
     - medium
     - Each cell declares the range of every power rail in its description
       (1.20 V to 2.10 V, the kit's input_voltage_range of its shifters),
       and the shifters' range attributes must equal it. A cell outside a
       range is left out with its present row before any deck runs, and a
       corner with no cell inside its ranges stops with an error. Inside the
       ranges a failed deck stays a failure.
     - tests/test_cells.py::test_rail_range_just_inside_and_just_past_each_end;
       tests/test_lib_failures.py::test_cells_out_of_range_are_left_out_before_any_deck
       and ::test_corner_with_every_cell_out_of_range_stops_before_any_deck.
   * - 16
     - abc prints "The network is combinational" and a warning on the kit's
       multi-output cells on every run, so a check-map that failed on any
       warning could not pass, while one that ignored abc would hide real
       faults.
     - medium
     - Yosys's own warnings fail, exactly those two abc texts are allowed,
       and an assertion, a non-zero status or a missing ABC RESULTS line
       fails. The kit's other lpflow cells are dont_use.
     - tests/test_checkmap.py::test_clean_log_passes, ::test_faulty_log_fails
       (an extra Yosys warning, an assertion, no ABC RESULTS line, a third
       abc warning) and ::test_near_miss_of_an_allowed_warning_fails.
   * - 17
     - A growth floor sits where a training residual first passed half the
       bound, so a rerun that moves a delay by 0.1% could raise the floor
       and fail CI with the accuracy unchanged.
     - low
     - check-law refits down to the committed or required floor and judges
       the held-out points there, with the growth floor reported beside
       it.
     - tests/test_fits.py::test_half_the_bound_of_a_share and
       ::test_training_point_that_misses_stops_growth_above_it;
       tests/test_checklaw.py::test_held_out_point_at_the_bound; the
       per-arc laws of ``make check-law``, whose growth floors lie between
       1.00 and 1.20 V.

4. Faults found while building the law
======================================

The runs of the law's first part found the faults below in code that was
already there. Each was mended with a test. They are numbered apart from the
plan's review record, whose later findings have numbers of their own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covering test
   * - 4.1
     - A cold run of ``.ci/run`` on a clean clone, started with TERM set to
       dumb, stalled in check-map. Yosys's abc waited with no CPU time
       used, because check-map had set TMPDIR to a folder under
       build/checkmap, 48 characters long in that clone.
     - high
     - Yosys gets a short temporary folder of its own under /tmp, made for
       the run and removed after it.
     - tests/test_checkmap.py::test_yosys_gets_a_short_temporary_folder.
   * - 4.2
     - ngspice echoes a deck's title in lower case, while the runner skipped
       the echo only where it matched the title exactly. A mixed-case title
       holding a word such as "error" would have failed its deck.
     - low
     - The echo is compared with the title in lower case.
     - tests/test_runner.py::test_title_echo_in_lower_case_is_no_error_line
       and ::test_error_line_that_only_resembles_the_title_is_an_error.

5. Findings on the views
========================

A review of the plan's views gave findings 18 to 22, numbered as in the
plan's own review record. The table below gives each with the test or run
that covers it, or the pending row of a part not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - 18
     - The worst delay over rail pairs missed the corners of the declared
       range, where the shifter is slowest.
     - high
     - The rail pairs take each rail the cell declares a range for at 1.20,
       1.40, 1.60, 1.80, 1.95 and 2.10 V inside its range and at both ends
       of it, legal pairs only. The worst delay over the pairs and both
       output edges is refused when a corner of the declared ranges is
       missing from either edge's pairs, when a pair is not legal and when
       a legal pair did not switch. The datasheet gives each arc's worst
       delay with its pair and edge. At VPWR 1.20 V and LOWLVPWR 1.20 V
       lsbuf_lh_isowell_4 falls in 0.746 ns, its worst.
     - tests/test_pairs.py::test_rail_values_hold_both_ends_and_the_grid_inside,
       ::test_declared_corners_are_the_legal_ones,
       ::test_worst_delay_takes_the_slowest_pair_and_edge,
       ::test_worst_delay_on_a_tie_keeps_the_first,
       ::test_worst_delay_without_a_declared_corner_fails, the (1.20, 1.20)
       pair among them, and
       ::test_worst_delay_with_a_fault_on_the_fall_edge_alone_fails;
       check-datasheet holds the worst delay to ngspice at its pair in
       ``make test``. The full tables of the rail grid remain
       signoff/pending row plan:corners:rail-grid.
   * - 19
     - OpenSTA's SDF left the typical field empty, and Icarus ignored the
       whole file.
     - medium
     - The SDF script runs write_sdf with -include_typ. check-sdf annotates
       the SDF onto the Verilog models in Icarus with -Ttyp and holds every
       path to OpenSTA's arrival within 1 ps per cell on the path.
     - ``make check-sdf`` at tt_025C_1v80_1v20 in ``make test``;
       tests/test_checksdf.py::test_emptied_typical_fields_fail, where
       Icarus falls back on the models' own delays, and
       tests/test_sdf.py::test_sdf_has_typical_values_and_no_date.
   * - 20
     - A cell left out at a supply set became a black box, and the next
       cell's delay came from an ideal edge.
     - medium
     - ``gridrail views`` stops with a non-zero exit, writing no SDF, naming
       each instance whose cell is left out at the corner, each instance
       OpenSTA made a black box of, and each instance of gridrail's cells
       that another library timed. check-sdf and check-paths fail when a
       path that the cells' arcs join is missing from OpenSTA's paths.
     - tests/test_sdf.py::test_left_out_cell_stops_naming_the_instance,
       with and without the kit's library,
       ::test_library_lacking_a_written_cell_stops_on_the_black_box,
       ::test_cell_timed_by_another_library_stops and
       ::test_failed_run_keeps_the_earlier_sdf;
       tests/test_checksdf.py::test_path_missing_from_opensta_fails,
       tests/test_checkpaths.py::test_missing_path_fails and
       tests/test_paths.py::test_path_opensta_lacks_is_named.
   * - 21
     - The per-arc law was fitted only against the input-side rail, so a
       plot against VPWR had no law to overlay.
     - medium
     - The two shifters' arcs are also swept against VPWR from 2.00 V down
       to 1.20 V with their input rail at 1.20 V, fitted by the same rule
       and gated by check-law down to 1.20 V.
     - ``make check-law`` on the four VPWR laws in ``make test``;
       tests/test_sweeps.py::test_input_side_rail_but_vpwr_on_the_shifter_corner
       and ::test_swept_rails_take_the_supply. Each shifter's datasheet
       plots delay against VPWR with these laws overlaid, and against its
       input rail with the input-side laws.
   * - 22
     - No check compared the datasheet's figures with a simulation.
     - medium
     - check-datasheet reads the rendered Markdown of lsbuf_lh_isowell_4 at
       VPWR 1.80 V and LOWLVPWR 1.20 V, where it rises in 0.255 ns and falls
       in 0.459 ns, and holds the rise, the fall and the worst delay at its
       own pair to an ngspice deck from templates/decks/confirm.sp.j2 within
       5% or 2 ps. It fails when ngspice's rise and fall there lie within
       the bound of each other.
     - ``make check-datasheet`` in ``make test``; signoff fault
       datasheet_rise_fall_swapped, which swaps the rise and fall columns
       in the datasheet writer and fails on value, 0.4587 ns against
       ngspice's 0.2554 ns;
       tests/test_checkdatasheet.py::test_judge_delay_at_the_bound, at 5%
       and at 2 ps just inside and just past in both directions,
       ::test_rise_and_fall_swapped_in_the_markdown_fail_on_the_rise,
       ::test_worst_delay_off_at_its_pair_fails,
       ::test_worst_delay_that_is_not_the_slowest_fails,
       ::test_datasheet_lacking_a_part_fails and ::test_removed_plot_fails;
       tests/test_datasheet.py::test_pairs_table_holds_rise_and_fall_in_their_columns.


6. Findings on the views, as amended
====================================

A review of the amended views, run on the committed samples and stand-in
models in Icarus and OpenSTA, gave findings 23 to 27, numbered as in the
plan's own review record. The table below gives each with the test or run
that covers it, or the pending row of a part not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - 23
     - A design with other hd cells reads the kit's Verilog too. With the
       kit's include guards copied, a left-out level shifter fell back to
       the kit's zero delays, and with the kit read first the whole path
       took no time. Without guards Icarus stopped on the duplicate module.
     - high
     - The view defines the kit's include guard of each cell at its top and
       does not wrap its own modules in them. A left-out cell is a module
       under the kit's name whose initial block calls $fatal at time 0 with
       the corner and the reason.
     - check-specify's guard check at two corners in ``make test``, which
       compiles a view with one cell left out ahead of the kit's Verilog and
       requires the stop, and after it requires Icarus's duplicate-module
       error; tests/test_verilog.py::test_guard_check_passes_on_the_kit,
       ::test_stop_judgement and ::test_duplicate_judgement.
   * - 24
     - One kit gate in a design linked against gridrail's library was a
       black box, so ``gridrail views`` would stop on every ordinary design.
     - medium
     - ``gridrail views`` takes ``--liberty FILE`` for the other cells, read
       after gridrail's library, and the SDF's header lists which library
       timed which instances and says that a named library's voltage is not
       judged.
     - tests/test_sdf.py::test_kit_gate_timed_by_its_library_is_named_in_the_header,
       with the kit's tt_025C_1v80 library, and
       ::test_kit_gate_without_its_library_stops_naming_it.
   * - 25
     - write_sdf's default three decimals moved a path by 0.108%, past the
       round trip's 0.1%. Each min:typ:max delay made Icarus warn, and
       Icarus rounds each cell's delay to 1 ps.
     - medium
     - The Verilog models write each delay with seven decimals and
       check-specify holds each one to the Liberty within the 1 ps step.
       write_sdf runs with -digits 6, Icarus with -Ttyp, and check-sdf
       allows one 1 ps step per cell on a path. The round trip of the
       committed SDF moves no path by more than 0.00015%.
     - tests/test_checkspecify.py::test_one_step_passes_and_just_past_fails;
       ``make check-sdf`` in ``make test``;
       tests/test_checksdf.py::test_round_trip_just_inside_passes_and_just_past_fails,
       ::test_round_trip_bound_end_to_end and
       ::test_icarus_within_a_step_a_cell.
   * - 26
     - The datasheet's table-only region below 1.20 V had no table, since no
       corner or rail pair lies below the declared range.
     - medium
     - Each datasheet's section 8 gives the law sweeps' delays below the
       required floor down to the highest rail at which the cell did not
       switch, labelled outside the declared range, where no Liberty is
       written. Each plot shades the region below the growth floor
       table-only and marks the band up to the required floor fitted, not
       judged.
     - check-datasheet holds the first value of that table to its sweep
       file in ``make test``;
       tests/test_datasheet.py::test_table_only_rows_run_down_to_the_rail_not_switching,
       ::test_table_only_rows_empty_when_the_sweep_ends_at_the_floor and
       ::test_table_only_section_holds_the_rows;
       tests/test_checkdatasheet.py::test_table_only_value_past_its_last_digit_fails
       and ::test_table_only_column_that_did_not_switch_at_its_first_rail_passes.
   * - 27
     - lsbuf_lh_isowell_4's input-rail law was trained and judged at VIN
       1.85 to 2.00 V with VPWR at 1.80 V, where the cell is illegal.
     - low
     - Each per-arc sweep starts at the highest value of its axis, 2.00 V
       down in 0.05 V steps, at which the cell is legal at the sweep's
       corner by its own rail ranges and rules, and a law legal at no value
       stops gridrail naming it. That cell's LOWLVPWR laws sweep from
       1.80 V, with their first window down to 1.35 V and held-out points
       from 1.75 V, and every other law and its decks are unchanged.
       check-law fails a per-arc sweep that does not start at its law's
       legal top, naming both values, and the fit report gives each law's
       sweep top and first window.
     - tests/test_sweeps.py::test_legal_top_comes_from_the_cells_legality,
       ::test_legal_top_follows_the_rule_not_the_name,
       ::test_cell_legal_at_no_value_of_the_axis_fails,
       ::test_each_law_sweeps_its_rail_from_its_legal_top_in_50_mv_steps
       and ::test_shifter_input_rail_is_swept_from_its_legal_top;
       tests/test_checklaw.py::test_sweep_from_the_legal_top_passes,
       ::test_sweep_not_from_the_legal_top_fails and
       ::test_sweep_from_above_the_legal_top_fails_check_all;
       tests/test_report.py::test_law_rows_give_the_sweep_top_and_first_window
       and ::test_sweep_from_above_the_legal_top_stops_the_report; ``make
       check-law`` on lsbuf_lh_isowell_4's two LOWLVPWR laws, whose sweep
       files start at 1.80 V and which pass at the required floor of 1.20 V
       on 6 held-out points each (doc/fit_report.md, section 10).


7. Findings on the release corners, extraction, leakage and the package split
=============================================================================

The review of the amended plan gave findings 28 to 33, numbered as in the
plan's own review record. Findings 28 to 32 concern the release corners,
the extracted netlists and leakage, which are not built yet and stand in
signoff/pending as plan:corners, plan:netlists:extracted and
plan:power:leakage. The table below gives finding 33 with the test that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - 33
     - The package split put check_each, which the netlist stage, check-law
       and check-map import, in the last folder, so earlier stages would
       import from a later one, and a module and a folder cannot both be
       named checks. The Makefile's netlist rule named gridrail/netlist.py.
     - low
     - The package has one folder per stage (kit, measure, law, views,
       checks). check_each stays at the package's root in verdicts.py, with
       the command line, the result types, the file replacement, the pending
       rows and the error. The Makefile's netlist rule names
       gridrail/kit/netlist.py. The split is one commit of moves and import
       changes.
     - tests/test_layout.py::test_no_folder_imports_a_later_one, with the
       walk held to planted packages by
       ::test_import_of_a_later_folder_is_found and
       ::test_import_of_the_same_or_an_earlier_folder_or_the_root_passes;
       ``make test`` on the split, with libs/, views/ and the rebuilt
       libraries, views, results and reports under build/ equal byte for
       byte to those of the commit before it, but for the generator's path
       in the fit report and the datasheets.
