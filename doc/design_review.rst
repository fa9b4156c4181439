Design review
=============

The vetch-bench architecture note was reviewed three times by readers who had
only the statement of work and the plan. The table holds one row a fault,
first the ten of the review of the first plan, then the four cases of the
second review, then the four faults found by running the bench on dfxtp_4 and
on a lower-drive flip-flop of the kit, then eight bad inputs that the landed
bench took with exit status 0, then the three faults of the third review, and
then the faults of a review that ran the landed bench as a new user and as a
hostile one, and last the three serious faults of the review of the plan's
changes at the second review (the unseen points, the trial limit and the
comparison step's cap), then one fault found by running the convergence check
on dfxtp_4, and last the three faults of the review of the criterion,
convergence and comparison grid changes. That review read the statement of
work, the architecture note and the method note's new sections, and ran its
own compact testbench on the plain netlists. It found no fault in the
comparison grid's range (every point lies inside all 210 kit delay and
constraint indexes of the six cells at tt, ss and ff) or in the pass_fail
window, and did not examine extracted netlists, constraint convergence at
ss or the drift thresholds. Then come the six faults of the review of the
module split (one module a job, one testbench layout a cell kind, a run as
stage functions). That review read the statement of work, the architecture
note and the changed parts of the README and method note, read the kit's tt
Liberty of the six cells, and ran ngspice on the plain edfxtp_1 with its own
testbench. It did not simulate the other new cells and did not look at ss
or ff. Then come four faults found by the tests of the latch and clock gate
layouts, and last the three faults of the review of those layouts. That
review read the statement of work, the architecture note and the method
note's Testbench, Trials and Criteria sections, read the kit's tt Liberty of
both cells and ran seven ngspice decks of its own on their plain netlists at
tt (offset sweeps 4 ps apart at clock slews of 0.01 and 1.5 ns, a DC point and
two capacitance transients). It found no fault in the arcs and timing types
against the kit, the events, windows and references (setup plus hold within
18 ps of the kit's at those slews), the DC start of an open latch or the
enable held low, and did not look at data slews of 1.5 ns, delay trials,
convergence, the extracted netlists or ss and ff. Last come the three faults
of the review of the side states of the scan, enable and clear flip-flops.
That review read the statement of work, the architecture note, the method
note's Testbench, Trials and Criteria sections and the three cell
descriptions, and ran its own ngspice testbenches on the plain netlists at
tt. It found no fault in the capture of sdfxbp_1's state through D alone
(CLK->Q within 0.6 ps of the capture through SCD), in the glitch bound of the
edfxtp_1 DE disable (within 0.5 ps of the edge at which the stored state
survives, over 16 searches) or in simulating every clear state (CLK high is
up to 12.0 ps, 1.0%, slower). It did not look at the extracted netlists, ss
and ff, the hold checks of D, SCD and SCE, the latch and clock gate or
capacitance. One more fault, found by running the bench after the review's
fixes, follows them. Last come fifteen faults that a review of the landed
bench found with bad-input probes on the new cell kinds and with cells of the
kit that no description here covered, written from the kit's files as a new
user would, and one fault that the fix of the high-enable latch showed. Last
come the eight faults of the review of comparison mode. That review read the
statement of work, the architecture note's Comparison grid, Corners and
configurations and Comparison sections and the method note's Comparison mode
section, ran the landed code in a copy of its own with an empty trial cache
(about 8 minutes of single-worker simulation: comparison-only runs of dfxtp_4,
dlxtn_1 and dlclkp_2 under configurations of its own, and single trials), and
built synthetic result files for ``vetch compare`` and ``check-drift``. It
found no fault in the equality of comparison-only and full-run comparison
values (all 32 of the C-only dfxtp_4 at tt), the model files that the
fingerprint follows (194 files of the combined library), the refusal of other
criteria, grids and partial runs, or the digest checks, and did not examine
ss and ff, the noise command end to end, the ``when`` groups of sdfxbp_1 and
edfxtp_1, the histograms or ``make drift``. Each row gives the fix now in the
plan or the code (or the reason for none) and the test or run that covers
it, or the part it comes with.

The third review covered the changes made to the plan since the second (one
testbench template, the recorded inputs, the kit gate unit, the netlist
flavours, the comparison inputs, the clock gate hold event, the corner
models, the per-cell grids and the timed paths), given as the architecture
note and the method note. The reviewer ran OpenSTA on cut-down copies of the
kit's tt library and ngspice on its own C-only extraction of dfxtp_4. It also
worked through the clock gate hold event on dlclkp_2, Magic extraction of
the six cells, ``when`` conditions under case analysis and the merge of
per-cell comments, and reported no fault in them.

The review of the landed bench (dfxtp_4 at tt) also scored the committed
constraint tables against a second simulation that shares no code with the
bench. It agreed within 0.3 ps at every grid point, but 22 of 48 values at
off-grid points drawn with seed 90417 (three in each quadrant of the 3x3
grid) missed the 5 ps bound, worst 17.2 ps. The project's own direct searches
at those points (``review_draw.py --draw 90417``) agree with the review's
within 0.3 ps. The ten points with a miss stand on the pending list with both
sets of errors until grid refinement and the unseen-point gate take them over.

.. list-table::
   :header-rows: 1
   :widths: 30 8 36 26

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - tt and ss results sit on different grids (kit index, then refinement),
       so the comparison refuses them and tt against ss is never produced.
     - high
     - One comparison grid for every configuration, computed apart from
       refinement. Only differing comparison grids or criteria are refused.
     - ``tests/test_compare.py`` (two sets with different grids refused,
       nothing written) and the committed tt against ss report of the six
       cells (doc/drift/); CI compares dfxtp_4 at tt and ss.
   * - Latch D setup and the arcs that leave the output at rest have no output
       edge to time, so no bracket can be confirmed.
     - high
     - An event for each arc class (latch setup by D to Q pushout, a glitch
       bound where the output rests) and only sensitised side states.
     - ``tests/test_event_forms.py`` (each event form on the described
       dlxtn_1 and dlclkp_2), and the runs of both cells at tt (the method
       note, The latch and the clock gate at tt).
   * - Recognition by transmission gates finds no memory loop in the kit's
       clocked-inverter cells (0 loops instead of 2 in dfxtp_4).
     - high
     - A graph of channel-connected stages, loops as cycles of stages, a
       stage clocked by a clock-derived net in its pull-up or pull-down.
     - Comes with netlist recognition. Not built yet.
   * - The CI budget counts a quarter of the trials (5,000 to 11,000 trials,
       33 to 88 minutes on 2 cores).
     - high
     - Compact testbench, a smaller sample, trial caps on every CI step.
     - The run budget note (the sample's trial counts and its time on 2
       workers). The other CI steps come with their parts.
   * - The planted min-for-max pushout patch changes no value on single-output
       cells and only a few ps on sdfxbp_1.
     - high
     - The two-output maximum is one small function with a unit test, which
       the planted patch breaks.
     - ``tests/test_criteria.py``, ``test_two_output_pushout_takes_the_larger``
       (8% and 12%, both orders), run by its fault entry.
   * - The criterion is in no path or key, so one criterion overwrites the
       other and a trial cached without Q_N breaks a pushout search.
     - high
     - Configuration and criterion in every path and make target, the
       hand-over pair named once in the spec, the vector list in the trial key.
     - ``tests/test_cache.py``, ``test_key_changes_with_the_vector_list``. Both
       criteria side by side come with pass_fail. Not built yet.
   * - A 5 ns ss data ramp overlaps the next edge and ngspice only warns. A
       timestep failure reaches stderr while the command returns 0.
     - high
     - PWL points checked in Python from each trial's own slews. A stderr line
       off the allow-list or a short time vector fails the trial.
     - ``tests/test_stimulus.py``,
       ``test_hold_return_ramp_before_arrival_ends_is_rejected_before_simulation``.
       ``tests/test_ngspice.py``, ``test_timestep_too_small_fails_the_trial``
       and ``test_run_ending_before_the_stop_time_fails``.
   * - Seven trials leave a 6.7 ps bracket at tt (32 ps at ss), wider than
       the 5 ps bound.
     - high
     - 0.5 ps resolution, seeded brackets, 11 to 13 trials for an unseeded
       search, a 1 ps convergence tolerance.
     - ``tests/test_search.py``,
       ``test_bisect_lands_within_resolution_above_the_boundary`` and
       ``test_bisect_in_the_last_interval_keeps_the_passing_end``. The tstep/2
       check comes with the convergence run. Not built yet.
   * - One changed deck stales every committed file, CI fails on any stale
       file, and a full rebuild takes about 5.6 hours on 8 cores.
     - high
     - CI fails only on the files it rebuilds, and lists other stale files by
       name on the pending list.
     - Comes with the stale-file listing. Not built yet.
   * - Plain netlists give clock-to-Q 11 to 42% below the kit (median 30.7% for
       dfxtp_4 at tt), so the 25% kit median cannot be met on several cells.
     - high, measured
     - Kit gates act on one arc group at one corner, and a miss is left out
       and listed. An extraction study holds extracted netlists to 10%.
     - ``tests/test_verify_kit.py``,
       ``test_delay_median_against_hand_calculation`` and
       ``test_constraint_median_against_hand_calculation``. The kit gate run
       on dfxtp_4 at tt lists its misses.
   * - Old and new device models cannot be compared. Every configuration loads
       the one installed PDK, and a result set reused by name is taken as
       current, so a model change can be reported as no drift.
     - high
     - A configuration can name its own model library. A result set is reused
       only when its recorded fingerprint equals its configuration's present
       one, and the report lists each side's settings cell by cell.
     - ``test_the_named_model_library_is_the_one_the_run_loads``,
       ``test_a_change_in_a_file_that_the_model_library_reads_changes_the_fingerprint``,
       ``test_a_stale_result_is_not_reused`` and the stale-record tests of
       ``tests/test_compare.py``. No second model release has been compared
       yet.
   * - Under dlclkp_2 GATE falling hold, GCLK might rise on time and then be
       chopped while CLK is high, and pass both criteria.
     - none shown
     - No fault shown. Sweeps of the GATE fall time at tt (CLK slew 0.05 and
       1.5 ns, GATE slew 0.01 ns, 5 fF) found no chopped or runt pulse. GCLK
       either stays below 0.02 V or rises late (at 0.05 ns up to 589 ps
       against 116 ps) and holds the rail until CLK falls. The stricter event
       (GCLK held within 10% of VDD until CLK falls) stays in the plan for
       dlclkp_2, because it costs one more check of a trial.
     - The two decks in ``tests/cases/issue_cases/``, run once with
       ``gate_hold_sweep.py`` outside CI. The clock gate layout drops CLK
       when the window ends and requires GCLK to hold until then
       (``tests/test_event_forms.py``).
   * - Committed libraries stay current after the Python, the spec or the
       ngspice version changes, because only decks and models were hashed.
     - high
     - The fingerprint now covers the package source, spec, configuration,
       cell description, netlist block, ngspice version, and the kit's
       Liberty and LEF (thresholds, units, area) too (Characterisation
       method, Recorded inputs).
     - ``tests/test_cache.py``,
       ``test_fingerprint_changes_with_each_recorded_file``, and
       ``tests/test_liberty_writer.py``, ``test_header_and_comment``. The
       stale check comes with the stale-file listing. Not built yet.
   * - Drift thresholds held above the trap against gear difference can never
       flag a change of method, and hide a model change of the same size.
     - high
     - The noise floor is measured within one configuration (tstep halved,
       repeated searches from shifted brackets). Trap against gear is a
       reported comparison, never a floor.
     - ``python -m vetch.noise`` and its tests; the noise and thresholds in
       the method note (Noise and thresholds), and ``vetch.noise check`` in
       CI on the noise of CI's own ss run of dfxtp_4.
   * - No trial checks the outputs at the measured edge. In the dfxtp_4 tt
       library, cell_rise at 0.54658 pF starts with Q at 0.070 V and reads
       1297.9 ps at the fastest clock slew, where a settled start gives
       1321.0 ps.
     - high, measured
     - Every output must be within 10% of VDD of its old rail when the
       measured clock ramp begins. The lead before a measured edge is 1.5
       times the output's settling time at its load, from drive probes at the
       grid's smallest and largest load (Characterisation method, Settled
       starts and measured drive).
     - ``tests/test_drive.py``,
       ``test_output_away_from_its_old_rail_at_the_measured_edge`` (15% fails,
       5% passes) and ``test_measured_edge_waits_for_the_initialising_swing``.
       ``tests/test_settled_start_batch.py``,
       ``test_bench_delay_at_the_largest_load_matches_a_settled_batch_run``
       (within 1 ps of ``ngspice -b``).
   * - One load grid serves every cell, so on a lower-drive cell the kit gate
       compares a single column of 7 points and the cell is driven up to 3.4
       times its kit range.
     - high
     - Every table starts on the kit's index of the same timing group of that
       cell and corner (index points only). The kit gate fails when it
       compares fewer points than the kit's table holds, and reports both
       counts.
     - ``tests/test_grids.py``,
       ``test_dfrtp_1_grid_at_tt_is_the_index_of_its_clk_to_q_table``.
       ``tests/test_verify_kit.py``,
       ``test_result_with_fewer_points_than_the_kit`` and
       ``test_command_on_a_single_load_column``.
   * - The delay window (1 ns plus 8 ns per pF) and the relaxed lead (1 ns)
       are fixed, so a lower-drive flip-flop at 0.17 to 0.55 pF fails to
       settle in its window, and a wider window still leaves Q short of its
       rail at the measured edge.
     - high
     - The window and the lead follow the probed settling time at the load,
       with no setting that depends on the cell. A window too short names its
       length, the load and its ``[stimulus]`` setting.
     - ``tests/test_drive.py``,
       ``test_window_just_too_short_names_its_setting``,
       ``test_probe_doubles_until_the_output_settles``,
       ``test_probe_gives_up_after_its_count`` and
       ``test_lower_drive_flop_settles_at_three_times_its_load_range`` (dfxtp_1
       up to 0.54658 pF).
   * - A random draw (seed 7211) of three off-grid points in the last interval
       of the dfxtp_4 tt constraint tables found bilinear interpolation of the
       3×3 tables 5.0 to 6.8 ps off a second simulation for D falling (bound
       5 ps).
     - medium, measured
     - None in this change. Refinement and the unseen-point gate come with
       the issue on both criteria, and their point list is not tuned to these
       points. Our own direct searches at the three points put two errors over
       5 ps (setup and hold fall at 1.3278 and 1.1616 ns). Each point stands
       on the pending list with its errors.
     - ``tests/cases/issue_cases/review_draw.py``, run once outside CI on the
       C-only sample. Its interpolation is tested in
       ``tests/test_review_draw.py``.
   * - A ``.temp 150`` card placed inside the dfxtp_4 ``.subckt`` moved the CLK
       capacitance from 1.3317 to 1.3995 fF, labelled tt 25 °C.
     - high
     - The cell's block may hold only element lines, ``.param`` and
       ``.model``. Any other card is refused by name before the first trial.
     - ``tests/test_characterise_inputs.py``,
       ``test_control_card_inside_the_cell_is_refused`` (22 cards).
   * - The tt corner pointed at the kit's tt_100C_1v80 Liberty simulated 25 °C
       and wrote nom_temperature 100.
     - high
     - The kit Liberty's ``nom_voltage``, ``nom_temperature`` and every
       ``operating_conditions`` group must match the corner, in the run and
       in the writer.
     - ``tests/test_characterise_inputs.py``,
       ``test_kit_liberty_of_another_corner_is_refused`` (nom_temperature
       25.01 against 25) and ``test_kit_liberty_of_the_100c_corner_is_refused``.
   * - One flipped exponent bit in a well-formed cache entry gave a CLK
       capacitance of 2.736 pF.
     - medium
     - Each entry stores a sha256 of its vectors, checked on every read. A
       mismatch is removed, reported and simulated again.
     - ``tests/test_cache.py``,
       ``test_flipped_bit_in_a_stored_trial_is_recomputed`` and
       ``test_damaged_entry_is_removed_and_reported``.
   * - A ``--tables delay,capacitance`` run had a full run's fingerprint, and
       the writer made a dfxtp_4 library without setup or hold from it.
     - high
     - The results record the tables, which enter the fingerprint. The writer
       and the kit gate refuse a result that lacks a declared table, arc or
       pin.
     - ``tests/test_run_folders.py`` (a capacitance-only run on ngspice),
       ``tests/test_verify_kit.py``, ``test_command_refuses_a_partial_run``,
       ``tests/test_liberty_merge.py``,
       ``test_write_command_refuses_bad_input`` and
       ``tests/test_cache.py``, ``test_fingerprint_of_a_partial_run_differs``.
   * - merge joined a file recording extracted_c, pushout 25%, trap and reltol
       0.5 with a baseline file.
     - medium
     - The writer records the flavour in the ``comment``. merge reads
       configuration, flavour, criterion and percentage, method, reltol and
       tstep from every comment and refuses a difference or an unreadable
       comment.
     - ``tests/test_liberty_merge.py``, ``test_differing_reltol_is_refused``
       (both orders), ``test_differing_configuration_is_refused`` and
       ``test_unreadable_comment_is_refused``.
   * - After Magic died in the middle of a write, the partial netlist stayed
       and the next ``make`` called it up to date.
     - medium
     - ``.DELETE_ON_ERROR``, and Magic writes under a temporary name that make
       renames only after it finds the ``.subckt`` line and ``.ends``.
     - ``tests/test_extract_make.py`` (a stand-in for Magic that writes part
       of a netlist).
   * - ``outputs = []`` ended in an IndexError, ``[[dealy]]`` and
       ``--tables delays`` reported differing ngspice versions, 80/20
       thresholds and a negative slew were reported as ramp overlaps, a
       netlist cut inside the cell as "no .subckt", and a pin left out of
       ``inputs`` as a gmin stepping failure.
     - medium
     - The cell description, table names, thresholds, ``[stimulus]``
       settings and grid slews are checked before any simulation, each with
       its own message.
     - ``tests/test_characterise_inputs.py``,
       ``test_bad_cell_description_is_named`` (14 cases),
       ``test_unknown_table_name_is_named``,
       ``test_slew_thresholds_in_the_wrong_order_are_named``,
       ``test_negative_slew_in_the_kit_index_is_named`` and
       ``test_netlist_that_ends_inside_the_cell_is_named``.
   * - Worker folders were named by process id, and 35 had gathered after a
       few runs.
     - low
     - One folder a worker slot, cleared when its worker starts. A run clears
       its run folder before its first worker starts.
     - ``tests/test_run_folders.py`` (two runs on two workers leave
       ``worker-0`` and ``worker-1`` only, and a stale folder is gone).
   * - The kit gate left out only the failing group, so a dfxtp_4 whose hold
       group missed was written with setup and clock-to-Q alone. In a
       two-flop chain with 0.6 ns of extra clock latency on the second flop,
       OpenSTA reported hold slack -0.26 ns with the full library and "No
       paths found" without the hold group.
     - high
     - A cell with any group that misses is left out of the written library
       whole, and each missed group stands on the pending list with its
       figure. The plain dfxtp_4, which misses all three groups at tt, is now
       written as a library header without the cell.
     - ``tests/test_liberty_writer.py``,
       ``test_a_missed_group_leaves_the_whole_cell_out`` (hold, setup,
       clock-to-Q and two groups) and ``tests/test_liberty_merge.py``,
       ``test_write_command_with_kit_report``.
   * - With a lock-up latch (dlxtn_1 with GATE_N on the clock) between two
       dfxtp_4, OpenSTA's arrival plus setup was 1.425 ns where bisecting the
       period on its own worst slack gave 0.850 ns, so a correct library would
       fail the 10% path gate. Through dlclkp_2 the arrival at the first
       register output was 0.305 ns with ideal clocks and 0.459 ns with
       propagated clocks, and the plan named neither.
     - medium
     - OpenSTA's least period is found the way ngspice's is, by bisecting the
       clock period until the worst setup slack is zero with latch and clock
       gating checks included, with propagated clocks, and arrivals are
       compared at one stated period.
     - Comes with the timed paths and with the latch and clock gate in the
       shift register. Not built yet, on the pending list.
   * - Drift is measured on the plain netlist, but the hand-over library is
       the extracted one. With both junction capacitances of the tt models
       raised by 20%, dfxtp_4 CLK->Q (0.01 ns, 5 fF) moved by +4.8 and +5.4 ps
       on the C-only extraction and by +2.6 and +2.3 ps on the plain netlist,
       so a threshold between 2.6 and 4.8 ps reports no drift on data that
       was handed over.
     - medium
     - The hand-over configuration of each corner becomes its drift
       baseline, and the acceptance cases run on it. The plain flavour stays
       as a second comparison.
     - The tt against ss case runs on the hand-over flavour (extracted_c
       against extracted_c_ss). The junction case and a plain second
       comparison across corners are not run; pending row
       ``brief:compare:baseline_flavour``.
   * - A copy of the dfxtp_4 library whose comment records other ``models``,
       ngspice version and ``kit_liberty`` hashes merged with the original,
       exit 0, two cells in one file.
     - high
     - Merge compares every recorded input except the cell's own (description,
       netlist block and the fingerprint over them) and names the input and
       both files. The README says how every committed cell of a corner is
       refreshed together from the cache.
     - ``tests/test_merge_inputs.py``,
       ``test_differing_shared_input_is_refused`` (each input, both orders,
       through the command) and ``test_entry_without_an_input_is_refused``.
   * - One setup value changed from 98.4 ps to -500 ps and one cell_rise
       multiplied by 1.5 in a result file passed the kit gate (setup median
       17.8 to 21.2 ps), were written and merged, exit 0.
     - high
     - The result file carries ``measured_sha256`` over every other field,
       checked by the kit gate and the writer. The writer records it with a
       sha256 of the cell group and one of the header, which merge checks.
       The kit report carries the results' digest and its own, checked by the
       writer and the pending check. The writer refuses a delay or transition
       table that is not positive or falls along the load.
     - ``tests/test_result_digest.py`` (``test_any_changed_field_is_refused``,
       ``test_kit_gate_refuses_an_altered_result``,
       ``test_writer_refuses_an_altered_result_and_leaves_no_library``),
       ``tests/test_merge_inputs.py`` (``test_edited_cell_group_is_refused``,
       ``test_edited_header_is_refused``), ``tests/test_liberty_merge.py``,
       ``test_write_command_refuses_a_kit_report_changed_after_the_gate``,
       and ``tests/test_writer_refusals.py``,
       ``test_delay_falling_one_step_with_load_is_refused``.
   * - ``[criteria.pushout] percent = 0`` wrote tables from noise with exit 0,
       ``percent = 1000`` passed, and a negative percent, ``resolution_ns = 0``
       and ``max_steps = 3`` failed only after trials, without naming the
       setting.
     - high
     - Checked before any trial, naming the file and key: the percent lies
       above 0 and below (window_factor - 1) x 100%, the resolution is
       positive, and ``max_steps`` halvings bring the seeded bracket, the first
       bracket and both widened ``max_widen`` times down to the resolution.
     - ``tests/test_spec_settings.py``
       (``test_pushout_percent_outside_the_window_is_refused``,
       ``test_pushout_percent_inside_the_window_is_kept``,
       ``test_bad_search_setting_is_named``,
       ``test_max_steps_at_the_wider_bracket``,
       ``test_max_steps_at_the_widest_bracket``).
   * - A corner whose model section the model library lacks (``nokit``) and a
       delay arc whose data pin is the clock failed only after the workers
       started, without naming spec/bench.toml or the key.
     - medium
     - The model library's sections are read before any worker starts. The
       description check refuses a data pin that is the clock or that the
       clock does not capture, a constraint pin that is its own related pin,
       a related pin other than the clock and a ``when`` that the testbench
       cannot apply.
     - ``tests/test_spec_settings.py``
       (``test_model_section_the_library_lacks_is_named``,
       ``test_arc_that_moves_its_clock_is_refused``,
       ``test_arc_the_testbench_cannot_run_is_refused``,
       ``test_delay_data_the_clock_does_not_capture_is_refused``).
   * - SIGTERM left two workers and the resource tracker running (140 more
       cache entries), and SIGINT left a 0-byte temporary cache file and a
       traceback.
     - medium
     - The run kills its workers on either signal, removes their temporary
       files and exits non-zero with one line. Workers ignore SIGINT and die
       with their parent (PR_SET_PDEATHSIG). A run removes the temporary
       entries that dead processes of its host left.
     - ``tests/test_stopped_run.py``,
       ``test_a_stopped_run_kills_its_workers_and_leaves_no_temporary_file``
       (SIGTERM and SIGINT, workers gone within 100 polls) and ``test_a_run_rem
       oves_the_entries_that_dead_processes_of_this_host_left``.
   * - ``--workers 0`` deleted the previous run folder and its failure decks
       before it failed.
     - low
     - The count is checked first, naming ``--workers``.
     - ``tests/test_target_lock.py``,
       ``test_a_command_on_no_workers_leaves_the_earlier_run_folder``.
   * - Two runs of one target both simulated in full and the second cleared the
       first's run folder.
     - medium
     - An fcntl lock on build/results/CONFIG/CRITERION/CELL.lock for the whole
       run, holding the holder's process id and command line. The make recipe
       runs through the prefix ``RUN`` for a batch scheduler.
     - ``tests/test_target_lock.py``, ``test_a_second_run_fails_at_once_and_a_k
       illed_run_leaves_its_lock_to_the_next``, and
       ``tests/test_run_prefix.py``,
       ``test_a_target_runs_through_the_recipe_prefix``.
   * - A failed write left the previous Liberty of its target in place, where
       ``make merge`` took it.
     - medium
     - Write and merge remove their output before they start.
     - ``tests/test_writer_refusals.py``,
       ``test_failed_write_removes_the_earlier_library``.
   * - A Magic extraction that died after a partial write and printed nothing
       ended with make's "Error 1" alone.
     - low
     - The recipe names Magic's exit status and the incomplete netlist.
     - ``tests/test_extract_make.py``, ``test_magic_dying_silently_is_named_wit
       h_its_status_and_the_incomplete_netlist``.
   * - As a new user: the README never named ``make merge``, every per-cell
       library had the same name (OpenSTA warned "already exists" on two), the
       progress lines restarted their count after the drive probes, and every
       cell target depended on every cell description.
     - low
     - The README names merge, handover and rewrite. Each per-cell library is
       named after its cell and the merged one after the kit's library. One
       progress count runs over probes and tables. A target depends on its own
       description and configuration only.
     - ``tests/test_merge_inputs.py``,
       ``test_opensta_reads_two_written_libraries_together``;
       ``tests/test_runner.py``,
       ``test_progress_counts_on_across_the_probes_and_the_tables``;
       ``tests/test_make_targets.py``, ``test_a_cell_target_depends_on_its_own_
       description_and_configuration_only``.
   * - Ten of twelve off-grid points of the seed-90417 draw miss the 5 ps bound
       against the 3x3 constraint tables, setup and hold in opposite senses.
     - high
     - Grid refinement at interval midpoints and the unseen-point gate on a
       list fixed by rule, never chosen from these points.
     - ``tests/test_refinement.py``,
       ``test_a_curve_adds_exactly_the_midpoints_that_miss``, and the
       unseen-point gate on every table of every ``make sample``. At run
       fingerprint 241bff57 the project's direct searches at the 15 points of
       both review draws (``review_draw.py``) are within 3.6 ps of the
       refined tables at all 60 values, and the rows have left the pending
       list.
   * - Unseen points fixed at one third and two thirds of the starting
       intervals leave the refined edge intervals unchecked: a 9x9 ss table
       (0.01 to 5.0 ns) has no check in [0.01, 0.6325] or [4.375, 5.0] on
       either axis, so 48 of its 64 cells are never compared with a direct
       run.
     - high
     - One unseen point in every cell of the final index, one third of the way
       into it along both axes. A third is never a dyadic fraction of a
       starting interval, so no refinement point is one of them.
     - ``tests/test_refinement.py``, ``test_unseen_points_of_a_refined_index_c
       over_the_first_and_last_cells_and_miss_every_searched_point``;
       ``tests/test_verify_points.py``,
       ``test_gate_seeds_each_search_from_its_table`` and
       ``test_gate_finds_a_planted_constraint_error``.
   * - A trial limit a table undercounts side states and ss: sdfxbp_1 needs two
       searches a point in 8 of its 16 constraint tables and four side states
       for CLK->Q, and a 9x9 ss table about 107 search-equivalents, so
       sdfxbp_1 at ss needs about 1.8 times a limit a table.
     - high
     - ``[limits] search_trials`` a search, times the searches each table
       plans (its final index at the round limit, its unseen points in the
       gate's run, the convergence sample and the comparison grid once they
       are built), each times its side states. A run fails after the job that
       crosses its table's limit, naming the table and the count.
     - ``tests/test_refinement.py``,
       ``test_two_side_states_plan_twice_the_searches_of_one``,
       ``test_budget_fails_one_search_past_its_limit_and_passes_at_it`` and
       ``test_run_at_its_trial_limit_passes_and_one_search_past_it_fails``;
       ``tests/test_verify_points.py``,
       ``test_gate_over_its_trial_limit_names_the_table``.
   * - The same rule a table gave the comparison step a 171-minute cap: 84
       constraint tables at 1,224 trials each on 2 workers is far past 60
       minutes, while the step needs about 5,400 trials.
     - high
     - A comparison-only run is capped by its own points, each times its side
       states (``vetch.budget.comparison_searches``), not by the plan of a
       full run.
     - ``tests/test_refinement.py``,
       ``test_comparison_only_run_is_capped_by_its_own_points``. Every run
       now measures the comparison grid, but the comparison step itself is
       not built yet (``brief:compare`` on the pending list), so its cap and
       its time on 2 workers are not measured.
   * - The convergence check first compared a constraint's table value,
       bisected to 0.5 ps, with a search at tstep/2 seeded by it. The plain
       dfxtp_4 hold rise at a clock slew of 1.5 ns and a data slew of 0.01 ns
       then differed by 1.00 ps and failed the run, while searches to 0.05 ps
       at both tsteps differ by 0.77 ps. Two searches on different brackets
       can differ by the 0.5 ps resolution alone, half the 1 ps bound.
     - medium
     - Each constraint sample point is searched again at both tsteps, seeded
       by its table value, to ``[convergence] resolution_ns`` (0.05 ps, which
       must stay below half the bound). Delay points need no search and are
       compared with their table values.
     - ``tests/test_convergence.py``,
       ``test_run_reports_the_largest_difference_of_every_table``; ``make
       sample`` (largest differences in the method note).
   * - At ff the plain dfxtp_4 rise_transition at a clock slew of 0.01 ns
       and 0.5 fF (a corner of the starting index, so always in the sample)
       is 14.85 ps at tstep 5 ps and 13.72 ps at 2.5 ps, 1.13 ps apart
       against the 1 ps bound. sdfxbp_1 differs by 1.22 ps (Q) and 1.21 ps
       (Q_N) at the same point, and its Q_N at tt by 0.95 ps. A plain ff run
       of either cell would stop and write no result.
     - high
     - The bound stays. An ff configuration must set its own tstep of 2.5 ps,
       where the same points differ by 0.27 to 0.29 ps against 1.25 ps. No ff
       configuration exists yet, so the fault stands on the pending list
       (``brief:convergence:ff_tstep``) with the ff corner.
     - The review's own testbench, which gives the plain dfxtp_4 tt figure of
       the method note exactly (+0.87 ps). Not yet run by the bench.
   * - The trial limit planned each table at its final index at the round
       limit, 33x33 from a 3x3 start, so a constraint table of about 135
       searches had 17648 trials, and a delay arc 150688. A search that took
       ten times its trials at every point never tripped it, and CI would end
       on its time-out with no table named.
     - medium
     - A table plans its starting index, comparison grid and convergence
       sample when the run starts, and each refinement round adds the points
       it asks for. The C-only setup rise table now plans 135 searches (2160
       trials). A single search stays bounded by ``max_widen`` and
       ``max_steps``.
     - ``tests/test_refinement.py``,
       ``test_limit_follows_each_round_so_a_costly_search_trips_it_in_the_first_round``
       and ``test_limit_of_a_refined_table_counts_the_points_it_asked_for``.
   * - Sample positions that must land on index points can never fail on the
       kit's tables, all 3x3 or 7x7 at every corner, while a sample listed as
       values would miss the index of most other cells and corners.
     - low
     - None needed. The sample is listed as positions on each table's own
       starting index, and the result file records the values of every
       sample point. A position that falls between points still fails
       before the first trial, for an index of another size.
     - ``tests/test_convergence.py``,
       ``test_a_centre_between_index_points_is_refused``.
   * - The flip-flop layout holds every other input low, so dfrtp_1 (clear
       asserted), edfxtp_1 (DE low), the SCD arcs of sdfxbp_1 and CLK->GCLK of
       dlclkp_2 never switch, and the edfxtp_1 DE setup needs D opposite the
       stored state, which one held level a pin cannot give.
     - high
     - Side states from sensitisation, with the levels of the initialising
       and measured phases apart. The shared layout already takes a level for
       every held pin. Not built in this change, which moved no measurement.
     - ``tests/test_side_states.py`` (every arc's states against a truth
       table of its function, refusals where nothing switches, placement of
       each state's edges), and the runs of sdfxbp_1, edfxtp_1 and dfrtp_1
       at tt.
   * - No stage owns the side states or the worst-state pick. The two
       edfxtp_1 DE setup rise states differ by 92 ps at one point (the
       review's own pass_fail testbench, plain netlist, 10 ps slews), so a
       refinement, convergence or unseen point run in one state would be
       judged against the worst of both.
     - high
     - One worst-state pick, used by the starting tables, refinement,
       convergence and the unseen-point gate, with the states counted by
       the trial limit and planned beside the tables in plan.py.
     - ``tests/test_side_states.py``, the pick with unequal values in both
       orders and the state of every entry in a synthetic run's result file.
   * - The method note listed the rules that every arc is timed from the
       clock and carries no ``when`` among the checks of every run, which
       would refuse the dlxtn_1 D to Q arc, every ``when`` arc and the clock
       gate's arcs.
     - medium
     - Those rules are the flip-flop layout's own check (``check_arcs``),
       and the method note now says so. The rule that a setup or hold pin is
       named in ``next_state`` or ``data_in`` stays in the spec reader for
       the two state groups there are, and the clock gate's kind brings its
       own.
     - ``tests/test_characterise_inputs.py``,
       ``test_kind_without_a_layout_is_refused_before_any_worker``, and the
       existing refusals of a ``when`` and of an arc not timed from the clock.
   * - Arcs judged by the glitch bound have no pushout reference under the
       hand-over criterion. With GATE falling early GCLK never pulses, so the
       dlclkp_2 GATE falling setup has no CLK->GCLK delay to push out, and
       the same holds for the edfxtp_1 DE disable and the dlxtn_1 hold.
     - high
     - Each layout gives every arc its measured event, and the run's
       criterion applies only to events that move an output. The others take
       the 10% glitch bound under both criteria.
     - ``tests/test_event_forms.py`` (a 9% glitch passes and 11% fails under
       both criteria, through the worker and through the unseen-point gate).
       The edfxtp_1 DE disable is a rest event of the flip-flop layout
       (``tests/test_side_states.py``, placement of the DE forms).
   * - A latch setup reference puts D early in the transparent phase, so Q
       has moved before GATE_N rises and a settled-start rule anchored at the
       closing edge fails the reference and every passing trial.
     - medium
     - The latch layout names the edge at which the outputs must sit at their
       old rail (the data edge for latch setup) and sizes the transparent
       phase from the measured D to Q delay.
     - Every event carries the time at which its output must sit at its old
       rail (``tests/test_event_forms.py``, placement at extreme slews and
       offsets), and the dlxtn_1 run at tt.
   * - ``kind`` is a free key, so a dlxtn_1 described as a flip-flop with
       GATE_N as its clock passes every check and is driven with flip-flop
       edges. One module a kind would also copy the flip-flop layout for the
       scan, enable and clear flip-flops.
     - low
     - The spec reader already ties the kind to the state group (``[ff]``
       or ``[latch]``). Whether the description matches the netlist is
       recognition's check. The scan, enable and clear flip-flops are of
       kind ``flip_flop`` and will share its layout, with side states and
       clear as data (the method note, Testbench).
     - Netlist recognition, pending as ``brief:recognize``.
   * - The expression reader bound ``&`` tighter than ``^``, where OpenSTA
       reads ``A&B^C`` as ``A*(B^C)``, so a side state taken from a function
       with ``^`` would differ from the one OpenSTA times.
     - low
     - ``^`` now binds tighter than ``&``, in the order OpenSTA reads.
     - ``tests/test_logic.py``, ``test_exclusive_or_binds_tighter_than_and``.
   * - A clock gate description whose internal node is named after an output
       or a supply pin (``GCLK``, ``VPWR``) was accepted.
     - low
     - The state must be a name that no port of the cell has.
     - ``tests/test_clock_gate_spec.py``,
       ``test_state_named_after_another_pin_is_refused``.
   * - A statetable row was checked for its shape only, so ``L ? : - : H``
       reached the written Liberty.
     - low
     - Every value must be a statetable value of its column.
     - ``tests/test_clock_gate_spec.py``,
       ``test_statetable_row_with_a_garbled_value_is_refused``.
   * - With a short window a latch or clock gate check ended while its 1.5 ns
       data ramp was still running (window three times a 0.16 ns D to Q
       delay), so the data change was judged before it had ended.
     - medium
     - The latch window runs from the later end of the two measured ramps,
       and the clock gate's CLK falls only after both have ended.
     - ``tests/test_event_forms.py``,
       ``test_window_ends_after_both_measured_ramps``, and the runs of both
       cells at tt after the fix.
   * - A capacitance state with the latch held closed takes whatever stored
       value the DC solution picks, so only one of the two is visited. On
       the plain dlclkp_2 with CLK high the GATE rise charge is 2.094 fC
       with the solver's stored 1 against 2.174 fC with a stored 0 set by
       opening the latch first.
     - low
     - Not changed here. The written capacitance is the largest over the
       states, and the CLK-low state is larger (2.312 fC), so no written
       value moves at tt. The method note says which states take the
       solver's value.
     - Pending as ``brief:capacitance:stored_state``.
   * - The method note said that dlxtn_1 closes on a rising enable. Its
       ``enable`` expression (``!GATE_N``) falls when the latch closes, so
       the sentence only holds for the pin.
     - low
     - The note names the pin edge (the rise of GATE_N). The layout takes
       the open level from the expression and the closing edge from the
       pin, as before.
     - ``tests/test_event_forms.py`` and the writer's latch cases
       (``dlxtp_1`` closes on a falling GATE).
   * - The note stated as a rule that latch setup data arriving after the
       closing edge fails. The kit's dlxtn_1 setup rise at a 1.5 ns GATE_N
       slew is -25.9 ps, so data after the edge's 50% point can still pass.
     - low
     - The note gives the test's own point (data 0.3 ns after the closing
       edge at 0.1 ns slews) and says that negative latch setup is normal. The
       search confirms both ends of every bracket by simulation and takes
       no end as failing by rule.
     - ``tests/test_event_forms.py``,
       ``test_latch_setup_with_data_after_the_closing_edge_fails``.
   * - The kit writes one SCE setup and one SCE hold group on sdfxbp_1 with
       no ``when``, and each of our two ``when`` groups is compared with it.
       The two states differ by more than the 30 ps bound (SCE setup at
       0.01 ns clock slew, rise: 173.4, 218.9 and 205.2 ps for ``D&!SCD``
       against 71.6, 184.7 and 254.8 ps for ``!D&SCD`` at data slews of 0.01,
       0.5 and 1.5 ns, kit 259.6, 348.1 and 390.0 ps), and neither is larger
       at every point, so part of each group's kit error comes from the state.
     - medium
     - Not changed in this issue. Comparing the point-by-point largest of
       the two groups with the kit's group stands on the pending list. The
       writer writes a sequential cell whole or not at all, so one SCE group
       is never handed over without the other.
     - Pending as ``brief:kit_gate:when_envelope``. The method note gives our
       two states beside the kit's table at three points.
   * - The method note said that side pins move while the clock is low and
       that a clear state with the clock high raises the clock first. Read
       literally, D falls to 0 and the clock edge then stores 0, so Q is low
       before RESET_B falls.
     - low
     - The layout already raises the clock with the other pins at their
       initialising levels and moves them while the clock is high. The note
       now says so.
     - ``tests/test_side_states.py`` (the clear trial in all four states,
       with Q stored high before RESET_B falls), and the dfrtp_1 run, whose
       old-rail check passed at every point.
   * - A side pin could move just before a slow measured data ramp. With a
       1.5 ns DE ramp, D moving 1 ns ahead of the clock instead of 7.5 ns
       moved the edfxtp_1 DE setup rise (``!D&IQ``) by 5.5 ps.
     - low
     - Every pin other than the moved data pin now settles for at least the
       relaxed time (1 ns) before the first measured ramp begins. edfxtp_1
       and sdfxbp_1 were run again.
     - ``tests/test_side_states.py``,
       ``test_side_pin_settles_for_the_relaxed_time_before_a_slow_data_ramp``,
       and the edfxtp_1 and sdfxbp_1 runs after the fix.
   * - Found by the run again after that fix, which simulated 5306 sdfxbp_1
       trials where none was expected: the initialising levels took the
       first of the levels that move fewest pins, so the holds of D, SCD and
       SCE in some states stored the old state through another pin (D's
       hold in ``SCD&!SCE`` through SCE) and the hold form differed between
       the states of one arc.
     - low
     - Among the levels that move fewest pins, those that move the data pin
       alone are taken, so every hold of sdfxbp_1 and dfrtp_1 has its data
       arrive early as on dfxtp_4. Only the edfxtp_1 DE checks and the clear
       trial move another pin.
     - ``tests/test_side_states.py``,
       ``test_only_the_data_pin_moves_where_it_alone_sets_the_old_state``,
       and the sdfxbp_1 run after the fix.
   * - ``python -m vetch.liberty write`` took the statetable, test cell,
       nextstate_type and functions from spec/cells as they stood when it ran.
       A run of dlclkp_2 whose row ``L L : - : L`` was then edited to
       ``L L : - : H`` gave a library with the edited row, while its comment
       still recorded the run's description hash.
     - medium
     - The run records the text of its description in the result file, and
       the writer, the kit gate and the unseen-point gate read that copy,
       checked against the recorded hash. The unseen-point gate, which
       simulates again, refuses a result whose description differs from
       spec/cells.
     - ``tests/test_writer_inputs.py`` and
       ``test_gate_refuses_a_description_changed_since_the_run``.
   * - The writer run without ``--leave-out-report`` and ``--points-report``
       wrote a library with exit 0, so both gates were skipped.
     - medium
     - The writer refuses without both reports, naming the missing option.
     - ``test_writer_without_a_gate_report_writes_nothing`` and
       ``test_write_command_refuses_bad_input``.
   * - A clock gate statetable row that contradicts its type
       (``L L : - : H`` on a ``latch_posedge`` gate) was simulated and written.
     - medium
     - The spec reader checks every level of clock, enable and stored state
       against the type, and refuses a row that contradicts, a level no row
       covers and an edge value.
     - ``tests/test_description_checks.py`` (statetable cases).
   * - A scan flip-flop's test cell ``next_state = "!SCD"`` and a swapped
       nextstate_type (D ``scan_in``, SCD ``data``) were accepted.
     - medium
     - Both are checked against the ff next state with the scan enable
       inactive and active, at every level, before the first trial.
     - ``tests/test_description_checks.py`` (scan cases).
   * - A ``[[constraint]]`` block written twice doubled the arc's jobs in
       silence.
     - medium
     - A repeated arc is refused, naming both entries.
     - ``tests/test_description_checks.py`` (repeated arcs).
   * - A clock gate whose output function names no internal node
       (``GCLK = "(CLK*GATE)"``) was refused only by the writer, after the
       whole simulation.
     - low
     - The spec reader refuses it.
     - ``tests/test_description_checks.py``.
   * - A reset flip-flop with its clear in the wrong sense (``clear =
       "RESET_B"``) failed after 15 trials in a drive probe, whose message
       blamed the stimulus.
     - low
     - One trial before the drive probes asserts the described clear and
       releases it, and a miss names the clear and its level.
     - ``tests/test_clear_check.py``, with a flow test on the plain dfrtp_1
       in both senses, and the dfrtp_1 run (one trial more).
   * - A garbled function (``Q = "(IQ"``) gave an error with neither the file
       nor the key.
     - low
     - Every expression is parsed by the spec reader, and an error names the
       file and the key.
     - ``tests/test_description_checks.py`` (garbled expressions).
   * - A latch whose enable is active high stopped in its capacitance step
       with charge of the wrong sign, because the enable starts at its open
       level (1.8 V) and its first swing falls, while the first window was
       read as the rise.
     - medium
     - Each charge window is named by the way the pin moves. The trials of the
       six cells did not change.
     - ``tests/test_high_enable_latch.py``, with a flow test that runs
       ``tests/cases/cells/dlxtp_1.toml`` to its result.
   * - A falling-edge flip-flop (``clocked_on = "!CLK_N"``, falling_edge,
       setup_falling, hold_falling) was refused before the first trial,
       because the flip-flop layout had no stimulus for those types.
     - medium
     - The layout reads the active edge from ``clocked_on``, idles the clock
       at the level the edge leaves and times the falling forms. A timing
       type that does not fit the edge is refused. The rising flip-flops'
       trials did not change.
     - ``tests/test_falling_edge_flop.py``, with the recorded rising trials
       and a flow test that runs ``tests/cases/cells/dfrtn_1.toml`` to its
       result.
   * - The method note said that the flip-flop layout allows no ``when`` and
       only arcs from the clock, which dfrtp_1 contradicts.
     - low
     - The note's checks before the first trial now describe the layout as
       built.
     - The method note.
   * - A cell left out whole still got a per-cell library holding the header
       alone, and its make target exited 0 with no plain word.
     - low
     - The file says on its second line that it holds no cell and why, and
       the writer's last line names the file and the groups that missed. The
       README says so.
     - ``test_write_command_with_kit_report``.
   * - The README said that a run leaves no lock behind, but the empty lock
       file stays.
     - low
     - The README says that the lock is released and its empty file stays.
     - The README.
   * - ``vetch/liberty/writer.py`` and ``vetch/points.py`` were over 500 lines.
     - low
     - The writer is split into formatting and tables, the library header and
       the cell, and the gate's own direct measurement moved to
       ``vetch/direct.py``.
     - The existing writer and gate tests, which import the new modules.
   * - The arc keys ``data`` and ``output``, and what ``clock`` means for a
       latch and a clock gate, were documented nowhere.
     - low
     - The method note gives a table of a description's keys.
     - The method note, Cell descriptions.
   * - Found by the fix of the high-enable latch: the latch layout forced the
       enable open in every trial, so the D capacitance of dlxtn_1 recorded
       for GATE_N high was simulated with the latch open.
     - low
     - The capacitance trial of a pin other than the enable takes the enable
       level of its side state. D of dlxtn_1 with the latch closed gives
       2.0250 fF rise against 2.0237 fF open, so its written capacitance rose
       by 0.06%. Which stored value a closed latch holds stays open
       (``brief:capacitance:stored_state``).
     - ``test_data_capacitance_with_the_latch_closed_is_simulated_closed``
       and the dlxtn_1 run (one trial simulated).
   * - Comparison review: a cell whose full run fails its convergence sample
       at a kit-index corner (plain dlclkp_2 at tstep 5 ps, GATE hold fall at
       0.01 and 1.5 ns: +1.282 ps against 1 ps) was compared from its
       comparison-only result, whose sample lies on the 2x2 grid and passes,
       so ``compare`` read "0 of 32 arcs drifted" beside a fresh failure
       record of the full run.
     - high
     - Compare reads like with like: of the kinds of run that both sides
       hold, one where either side failed comes first. (A first fix, a
       failure outranking every result of its side, reported the plain
       sdfxbp_1 as drifted in case b, since only the baseline held a full
       run of it, which fails its sample.) The comparison-only run keeps its
       sample on the comparison grid, so a comparison-only run alone still
       cannot see a miss at the kit's corners; that stays open
       (``brief:compare:sample_kit_corners``).
     - ``test_a_fresh_failure_of_the_full_run_outranks_a_passing_comparison_only_run``,
       ``test_a_failed_full_run_on_one_side_alone_is_not_compared_with_nothing``
       and ``test_comparison_only_record_comes_first``.
   * - Comparison review: ``coarse.toml`` (``based_on = "baseline"``,
       ``tstep_ns = 0.01``) kept the base's 2.5 ps for dlxtn_1 and dlclkp_2,
       and the report called every arc of both cells unchanged without
       saying what either side ran.
     - high
     - A configuration that sets its own tstep over a base with
       ``cell_tstep_ns`` must set ``cell_tstep_ns`` too, or it is refused.
       drift.md gives, cell by cell, each side's corner, flavour, method,
       reltol, tstep and model library.
     - ``test_a_new_tstep_over_a_base_with_cell_tsteps_is_refused`` and
       ``test_report_files``.
   * - Comparison review: the four comparison points understate how far a
       table moved. Plain against C-only dfxtp_4 at tt: setup fall +46.0 ps
       on the grid against +111.2 ps on the kit's index (0.01, 1.5 ns),
       cell_fall +171.9 against +236.6 ps (0.547 pF).
     - medium
     - None in this change. The comparison grid is the plan's, and two full
       runs on the same corner's kit index could be compared at every index
       point; that is not built.
     - Pending row ``brief:compare:kit_index_edges``.
   * - Comparison review: ``check-drift`` took a missing arc (a failed run)
       as drifted, so tt against ss passed with every ss run failed, and a
       report of some cells passed for the six.
     - high
     - A case is met by measured deltas alone: under ``--every-arc`` a
       missing arc breaks the case, and a cell named by ``--only-cell`` needs
       one arc whose measured delta is over its threshold. The report must
       hold exactly the cells named by ``--cell``, or every cell of
       spec/cells. A worker that died past its restarts (``SessionDead``) or
       an error of the machine (``OSError``) writes no failure record, so it
       is never reported as drift.
     - ``test_arcs_reported_missing_by_a_failed_run_do_not_meet_every_arc``,
       ``test_a_named_cell_whose_run_failed_does_not_meet_its_case`` and
       ``test_command_check_drift_refuses_a_report_of_other_cells``.
   * - Comparison review: a run that measured every comparison point and then
       failed its convergence check was reported as 16 missing arcs with no
       delta.
     - medium
     - Such a failure record keeps the run's comparison tables and
       capacitance states, and compare reports their deltas with every arc
       drifted and the run's error beside it.
     - ``test_a_run_that_failed_its_convergence_check_keeps_its_deltas_and_drifts``.
   * - Comparison review: the baseline, whose latch and clock gate run at 2.5
       ps, was refused against any configuration ("its results disagree on
       config").
     - high
     - The results of one side must agree on every setting but the tstep,
       which a configuration may set cell by cell.
     - The committed baseline against long_master report (doc/drift/).
   * - Comparison review: a table of netlists under ``based_on =
       "extracted_c"`` replaced the base's ``{cell}`` pattern, so every other
       cell ran the plain netlist under the C-only flavour's name.
     - high
     - A configuration keeps its base's pattern and adds its own table of
       cells to the base's; a cell of the table takes its entry, every other
       cell the pattern.
     - ``test_a_table_of_netlists_over_a_pattern_keeps_the_pattern_for_the_other_cells``.
   * - Comparison review: one comment line in ``vetch/liberty/writer.py``
       made every result stale, because ``vetch/liberty/__init__.py``
       imported the writer and merge.
     - low
     - The package file of ``vetch/liberty`` imports nothing, so a run
       imports the reader and units alone.
     - ``test_the_source_digest_covers_the_modules_a_run_imports_and_no_reader_of_results``.
   * - Fourth review, a cell missing on one side: a failed run wrote no
       result, so one failing cell refused the whole comparison.
     - high
     - A run that fails after its inputs are read writes a failure record
       (its error and fingerprint), and compare reports every arc of that
       cell as missing and drifted with the error; only a cell never run, or
       run under other inputs, is refused.
     - ``test_cell_that_failed_on_one_side`` (exit 1, the other cell
       compared), ``test_a_run_that_fails_writes_its_error_and_fingerprint_beside_its_result``;
       run: edfxtp_1 at ss failed its drive probe under the 0.4 ns
       initialising pulse and wrote its record, before the ss corner got its
       own ``settle_ns``.
   * - Fourth review, the CI cost of case a: tt against ss on six cells
       (about 10,700 trials at ss) does not fit CI.
     - serious
     - CI compares dfxtp_4 alone at tt and ss (the tt side from the sample's
       full C-only run) and case b on dfxtp_4 and dfrtp_1; the six-cell
       reports are committed.
     - .ci/run and the run budget note (Comparison mode).
   * - Fourth review, the comparison-only convergence points: the spec's
       sample centre (0.5, 0.5) falls between the two comparison points and
       was refused before the first trial.
     - serious
     - A comparison-only run takes its sample at ``[drift] sample``, the
       comparison grid's four points.
     - ``test_a_comparison_only_table_plans_its_grid_and_its_sample_on_that_grid``,
       ``test_a_sample_position_between_comparison_points_is_refused`` and the
       comparison-only runs of the six cells.
   * - Fourth review, the case-b device: X9 and X3 (special_nfet_01v8) have
       no model at L 0.3 um.
     - serious
     - The case takes X28, the master input pass pMOS; its generator checks
       that the device's source or drain is a master node and runs an
       operating point on the copy before writing it.
     - ``tests/test_long_master.py`` (X9 refused naming it, X2 refused
       without a simulation, the committed netlist equal to the generator's
       output).
   * - Latch hold from the DC solution: the C-only dlxtn_1 hold was 7 to
       9 ps optimistic after a write from the other value.
     - serious
     - A hold trial writes the captured value first.
     - ``tests/test_latch_written_hold.py``; dlxtn_1 rerun.
