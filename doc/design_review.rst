Design review
=============

Every finding of the design reviews of the architecture plan, with its failing case, its
severity, the fix or the reason for none, and the test or run that covers it here. A row that is
not built yet stands on signoff/pending under the key given. Severity: high where a wrong library
or a silent loss of checks could land, medium where a budget or a gate could fail, low otherwise.

Architecture plan
-----------------

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1 CI run budget
     - DFFHQNx1 alone needs about 2,860 runs from scratch
     - medium
     - at most 1,000 ngspice runs, counted and printed; long-margin reference from the delay run;
       seeded brackets; all tests of one slew pair in one deck; CI seeds each search at the
       committed value ± 1 ps. Tests packed into one deck share its time steps: where a pass lies
       more than 0.25 ps below a fail, each test of that range runs again alone at a 1 ps step
       and stands for the packed one, and a conflict that stays is an error that leaves out
       only its own pin, clock and timing_type (SDFHx1 lost every setup and hold group to one
       such error in its first build)
     - `.ci/run` (its run count), tests/test_constraints.py
       ``test_a_search_conflict_runs_each_test_alone_then_goes_on``,
       ``test_an_error_leaves_out_its_own_family_only``
   * - D2 one cell at one corner a unit
     - 43,600 runs a corner for the whole library
     - medium
     - `nudge char` ends by writing that cell's Liberty; the study and the merge work from it. An
       unconditioned setup or hold group is the worst of its ``when`` groups point by point, on a
       grid they share, and costs no run
     - `nudge ci` (CI run of 57d933b), `nudge lib` at 8116819 (five cells, every constraint
       group of SDFHx1 written), tests/test_constraints.py
       ``test_searches_never_run_the_unconditioned_group``
   * - D3 direction check
     - a swapped edge or a PMOS resistor moves a table by less than 5% at 5%
     - high
     - every input slew at the largest and the smallest load at 20%: the change rule, the sign
       where ngspice's change exceeds 0.5 ps, rising tables within a quarter of the falling change
       or 0.5 ps
     - tests/test_ageing.py ``test_direction_*``; faults derate_rising and resistor_on_pmos in
       signoff/ci.toml
   * - D4 one project header per corner, merge rule
     - SEQ and SIMPLE files differ in name, max transition and template names
     - high
     - one header from each corner's SEQ file; merge rule of architecture section 5
     - tests/test_ops.py, tests/test_ops_cli.py (tt and ff, both orders)
   * - D5 pass rules per kind
     - latch and clock-gate constraints have no clock-to-output push-out
     - high
     - one rule per kind of test, each with its bench and the measures it requires: flip-flop
       (new value and CLK->Q within 10%), latch setup (D->Q within 10% of the transparent D->Q,
       new value stored at the end of the closed phase), latch hold (output within 10% of VDD of
       its rail through the closed phase, new value in the next transparent phase); a latch's
       opening edge and closing edge come from its enable and must match the kit's timing
       types; clock-gate enable (GCLK follows CLK through the next high phase, CLK->GCLK within
       10%) and disable (GCLK within 10% of VDD of ground through the high phase, then the right
       value), with IQ set in an earlier phase by the kit cell's statetable; clock-gate pulses
       judged inside the pulse
     - tests/test_constraints.py, tests/test_latch.py, tests/test_icg.py
   * - D6 a design mapped onto each library
     - DFFHQNx1's ``next_state "!D"`` leaves a ``$_NOT_`` that abc cannot map
     - high
     - `nudge map` maps a fixed 4-bit register onto every written library and times it in
       OpenSTA with no warning
     - tests/test_map.py, `nudge ci`
   * - D7 interpolation target 2% or 1 ps
     - 4.6% carried into the last interval leaves no room for the derate
     - medium
     - refinement to 2% or 1 ps between points, at most 3 splits per axis; a cell that misses is
       left out
     - tests/test_char.py ``test_refine_*``, ``test_miss_bound_*``
   * - D8 judge before write
     - a held-out miss found after writing leaves the arc in
     - high
     - the study runs before any aged file is written; a cell with any miss is left out whole and
       listed; each aged file is read back and must hold the judged change; `nudge ci` fails when a
       left-out cell is not listed or a listed one was written
     - tests/test_ageing.py ``test_readback_*``, ``test_left_out_cells_must_stand_on_the_list``
   * - D9 capacitance fault
     - ×1000 loads make every run fail instead of a check
     - medium
     - the fault scales the pin capacitance where the writer converts it; the build rewrites from
       stored runs
     - fault cap_x1000 in signoff/ci.toml
   * - D10 faults run once
     - faults in the aged configuration would rebuild five times
     - low
     - every fault in signoff/ci.toml, reusing the copied run store
     - signoff/ci.toml
   * - D11 the macro's cell set
     - an open set of combinational cells costs 5,100 runs
     - medium
     - six sequential and six combinational cells, the rest ``dont_use``; not built yet
       (nudge:macro, nudge:cells)
     - none yet
   * - D12 aged setup and hold counted
     - 24 bisections on the emulation netlist cost about 300 runs
     - medium
     - each aged search seeded at the written value ± 3 ps, counted in the budget
     - `nudge ci` (reports/ageing-DFFHQNx1-tt.md)

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1 the ageing gates pass a derate wrong by a factor of two
     - at x = 0.30 half of a 7.1% change sits inside the 5% bound
     - high
     - fixed: the change rule (within a quarter of ngspice's change or 0.5 ps) is an accuracy gate
       at every held-out point, every direction point and the largest load at 5% and 10%. The
       derate acts on the load-dependent part of each falling table, or takes the change of the
       paper's discharge on the network's measured I-V family with the switching gate driven by the
       driver waveform (NAND2xp5 A drives the lower device of the stack, whose gate is still rising
       while the output falls)
     - tests/test_ageing.py (change rule, derate by hand, direction floor), tests/test_quasistatic.py
       (ramp model by hand); `nudge ci`, reports/ageing-DFFHQNx1-tt.md
   * - 2 internal NMOS stay fresh
     - wear of the internal stages and of the capture circuitry is not seen
     - high
     - not built yet (nudge:ageing:internal_nmos); libraries and reports say only the output stage
       is aged
     - none yet
   * - 3 stacked pull-downs
     - NAND2xp5's stack has x = 0.336 against 0.302 for one device
     - high
     - every NMOS of the conducting stack gets its resistor; R3 and R5 of the whole network by DC
       sweep
     - tests/test_ageing.py ``test_network_deck_follows_the_cell_connectivity``
   * - 4 the run store key omits the netlist
     - an edited netlist would reuse stale results
     - medium
     - none needed: the key already hashed every included file
     - tests/test_char.py ``test_store_key_covers_included_files``
   * - 5 a left-out arc removes its paths from timing
     - a cell written without its hold arc times a design with no hold check
     - high
     - a cell with any table left out is left out whole, fresh and aged; the macro's link check is
       part of nudge:macro
     - tests/test_ageing.py ``test_fresh_cell_with_any_table_missing_is_left_out_whole``

Review of the revised ageing plan
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1 CI run count
     - 1,264 runs if each grid point and edge were one run
     - medium
     - none needed for the present decks (several loads share one deck); the count stays printed
       and bounded
     - `.ci/run`
   * - R2 a level written with fresh tables passes
     - INVx1 fall_transition moves 3.4% at 10%, inside 5%
     - high
     - each aged file is read back and must hold the judged change; the change rule also runs at
       5% and 10%
     - tests/test_ageing.py ``test_readback_catches_a_wrong_level_and_fresh_tables``
   * - R3 smallest-load direction points
     - a correct derate changes by 0.17 ps there, of either sign in ngspice
     - medium
     - the sign is judged only past 0.5 ps; rising bound a quarter of the falling change or 0.5 ps
     - tests/test_ageing.py ``test_direction_sign_floor``, ``test_direction_rising_share_and_floor``
   * - R4 stage ageing gives hold the wrong sign
     - data +0.8 ps and clock +0.3 ps gave +0.5 ps where the emulation moves −0.5 ps
     - high
     - part of stage ageing, not built yet (nudge:ageing:internal_nmos)
     - none yet
   * - R5 arc and cell leave-out disagree
     - a hold table left out alone let OpenSTA time with no hold check
     - high
     - one rule: any miss leaves the whole cell out at that corner and level
     - as case 5 above

Review of the register macro plan
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1 CI time
     - 59 minutes on two cores at 4a069cd
     - medium
     - the pool is sized to the usable cores, searches are seeded at the committed library, the
       cells build side by side; the grid and between-point runs of a combinational arc run one
       deck a slew row (a pair of copies a load), which keeps the CI count within 1,000 with the
       0.18 fF first load; the path decks stop 200 ps after the capture edge and CI plays back
       eight (two paths of two designs, fresh and at 20%) on the CI libraries, whose emulation
       netlists the CI build writes anyway. Figures in the README's CI section
     - `.ci/run` pinned to two cores; tests/test_comb.py
       ``test_a_row_deck_gives_the_values_of_one_deck_a_point``
   * - M2 full-swing pin capacitance fails the path gate
     - playback 15% faster than OpenSTA on the project's library
     - high
     - the written capacitance is the charge that times the driver: the charge into the pin while
       an INVx1 driver crosses its delay thresholds, over the pin's voltage change, in every side
       state of the other inputs, the largest written with its ranges. Chosen against the
       full-swing charge on two chains of the written cells (window -1.5% worst, full-swing
       +11.5%, reports/capacitance-tt.md). Each pin's written value is checked by a
       delay-matched run (within 1%), which stands in where signoff's full-swing comparison
       misses its factor of 1.35 (signoff/pending, rows starting 'tool:'). Delay and slew tables
       start at 0.18 fF where the kit's template starts above it, below every written input
       capacitance
     - tests/test_char.py ``test_capacitance_from_recorded_charges_by_hand``,
       ``test_side_state_walk_writes_the_largest_and_the_range``,
       ``test_window_capacitance_gives_the_driver_its_delay``,
       ``test_input_capacitance_at_or_above_the_first_load``; tests/test_capstudy.py; planted
       faults ``cap_half`` and ``cap_full_swing`` (signoff/ci.toml), the second caught by the
       path gate on the counter (+13.2%) and not by the fixed design's four-stage paths alone
       (+8.9%, inside 10%)
   * - M2 on a clock net (issue 36)
     - many DFFHQNx1 CLK pins on one INVx1, timed early
     - medium
     - none in the library. README says the value matches delay, not slew, and paths are proven
       port-clocked
     - none, no run here
   * - M3 the aged macro gate cannot see the derate
     - a 20% library holding fresh tables passes a 10% path gate
     - high
     - `nudge paths` maps each gated design once, on the fresh library, times that netlist against
       every level in a session of its own, and holds each aged path's change within a quarter
       of ngspice's change or 0.5 ps. The register macro itself is not built yet (nudge:macro)
     - tests/test_paths.py ``test_change_gate``, ``test_arrival_gate``; `make paths` in CI
   * - M4 the SDF round trip fails on the kit's tables
     - hold slack moves 0.12 ps after ``read_sdf``
     - medium
     - not built yet (nudge:macro)
     - none yet
   * - M5 the ideal clock hides the gated clock
     - hold slack 33.5 ps ideal against 15.7 ps propagated
     - high
     - not built yet (nudge:macro)
     - none yet

Review of the corners, main-job and interoperability revision
-------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1 the ff and ss CI sample breaks the run budget
     - INVx1 and NAND2xp5 at two more corners add at least 308 runs to 839
     - medium
     - not built yet (nudge:corners:ff, nudge:corners:ss)
     - none yet
   * - C2 ``nudge map`` fails on every ff and ss CI library
     - a library without a flip-flop cannot map the register design
     - medium
     - not built yet (nudge:corners:ff, nudge:corners:ss)
     - none yet
   * - C3 a tt seed at ff or ss
     - the kit's DFFHQNx1 constraints move 3.4 to 4.0 ps at the median from tt to ff
     - high
     - a seed library whose default operating conditions differ from the corner's in voltage or
       temperature is refused before any run. Each corner naming its own seed is not built yet
       (nudge:corners:ff, nudge:corners:ss)
     - tests/test_cli.py ``test_a_seed_from_other_operating_conditions_is_refused``
   * - C4 signoff judges every cell of a configuration at every corner
     - DFFHQNx1 absent at ff and ss in signoff/ci.toml
     - medium
     - not built yet (nudge:corners:ff, nudge:corners:ss)
     - none yet
   * - C5 a clean stop is recorded as a failed run
     - Ctrl-C reaches ngspice, which exits 130; the cell is left out and a pending row written
     - high
     - each ngspice runs in a session of its own; SIGINT and SIGTERM set a stop flag, drop the
       queued runs and kill the running ones by id; a run that ends while the flag is set raises
       ``Stopped``, which no search catches, so nothing is stored or recorded; nudge exits 130
       (143) with the count of stored results, and the same command resumes
     - tests/test_stop.py ``test_a_build_stopped_by_ctrl_c_resumes_with_only_the_runs_it_lacks``
       (INVx1 at tt, Ctrl-C to the process group after 14 started runs; failed on the code
       before the fix with a KeyboardInterrupt traceback)
   * - C6 a seeded build inherits its grid
     - the seeded search started on the committed grid with its splits and could only add more
     - medium
     - every constraint and pulse table starts on the template's grid; a seed places only the
       first bracket of a point the committed table holds, split points included; ``make libs``
       takes only a finished unseeded build. The CI sample's libraries still come from the seeded
       CI build (``make ci-libs``), because a from-scratch search and a seeded one differ by up to
       0.23 ps on DFFHQNx1 (nudge:libs:ci_sample_seeded)
     - tests/test_constraints.py ``test_a_seed_places_first_brackets_and_never_the_grid``,
       ``test_a_split_the_probes_call_for_is_seeded_where_the_committed_table_holds_it``;
       tests/test_pulse.py ``test_a_committed_split_is_not_inherited`` (the first and the last
       failed on the code before the fix)
   * - C7 CI never runs the sequential decks at ff or ss
     - a corner slip in a constraint, pulse or edge deck shows only in ``make signoff-all``
     - medium
     - not built yet (nudge:corners:ff, nudge:corners:ss)
     - none yet

Findings from running the code
------------------------------

Each failing case below was seen by running the landed code. The tests named hold cases that
failed on that code before the fix. A mutant row names a one-line change of the decision code
that every test passed; its test was run on a copy with that change applied, failed there, and
passes on the code as it is.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - An edit's output over its input (issue 17, item 3)
     - ``nudge subset A.lib -o A.lib --cells X`` replaced a 33-cell file with a 1-cell one and
       exited 0, and so did the same through a symbolic link and merge, scale and rename-corner
     - high
     - subset, merge, scale and rename-corner refuse an output that resolves to any of their
       inputs (the same path, another spelling of it, a symbolic link either way, a hard link)
       with an error naming the output, the input and the file both resolve to. Nothing is read
       or written, so the input stays byte for byte as it was
     - tests/test_ops_cli.py ``test_output_that_is_an_input_is_refused`` (each command with each
       of the five spellings)
   * - A table entry that is not a number (issue 17, item 4)
     - ``nudge subset`` wrote ``values ( garbage`` and a template ``index_2 ("0.x72, ...")``
       through and exited 0, and OpenSTA then warned ``0.x72 is not a float``
     - high
     - the reader refuses an ``index_1``, ``index_2``, ``index_3`` or ``values`` entry in any
       group that is not a decimal number, as a syntax error at the file, line and column of the
       entry itself, continued lines included. A leading ``+`` (on which OpenSTA warns), ``nan``
       and ``inf`` are refused too. Every kit NLDM file (106) still reads, into the same tree as
       before. A row spelled as plain numbers is recognised while the text is tokenized, and any
       other row of a table list takes one more match. The read time of AO_RVT_TT before and
       after stands on signoff/pending (nudge:roundtrip:bench)
     - tests/test_liberty_model.py ``test_garbled_input_raises_with_line_and_column``,
       ``test_table_entry_that_is_not_a_number_is_a_syntax_error``,
       ``test_bad_entry_on_a_continued_line_is_placed_on_that_line``,
       ``test_table_check_agrees_with_a_plain_number_pattern``; tests/test_ops_cli.py
       ``test_table_entry_that_is_not_a_number_is_a_named_error``
   * - A scaled value outside the 32-bit float range (issue 17, item 5)
     - ``nudge scale --factor 1e37`` wrote 5.23e+38 and ``--factor 1e-300`` wrote 5.2e-299, each
       with exit 0, and OpenSTA, which reads tables into 32-bit floats, warned on every such value
     - high
     - a scaled value of magnitude above 3.4028235e38, or nonzero and below 1.1754944e-38, is an
       error naming the cell, pin, timing group and table, and nothing is written
     - tests/test_ops.py ``test_scale_keeps_values_inside_the_32_bit_float_range`` (just inside
       and just past each limit, positive and negative values),
       ``test_scale_far_outside_the_32_bit_float_range_is_refused``; tests/test_ops_cli.py
       ``test_scale_that_cannot_be_made_or_changes_nothing``,
       ``test_scale_to_the_32_bit_float_limit_reads_in_opensta`` (each limit reached, and OpenSTA
       reads the file with no warning)
   * - An output folder that does not exist (issue 17, item 6)
     - the error named the writer's hidden temporary file, and a path through a plain file ended
       in a traceback
     - low
     - the writer names the output and its folder (``cannot write OUT: no folder DIR``) for
       ``.lib`` and ``.lib.gz``, the command exits 2, and nothing is written
     - tests/test_liberty_model.py
       ``test_write_into_a_folder_that_does_not_exist_names_the_folder``; tests/test_ops_cli.py
       ``test_output_in_a_folder_that_does_not_exist_names_the_folder``
   * - ABC cannot read a written library (issue 17, item 1)
     - ``yosys-abc -c "read_lib -w libs/tt/fresh/nudge_tt.lib"`` stopped on an assertion in
       sclLiberty.c (a table's index longer than its template's), and so did every file in libs/
     - high
     - each table whose index differs in length from its template's names a template of its own
       shape, named after the kit's template and its sizes (``delay_template_7x7_9x10``), written
       into the header beside the kit's; ``nudge map`` reads each library with ``yosys-abc
       read_lib`` first and fails naming the file, and keeps its ``abc -g NAND`` route for a
       library of fewer than three cell classes
     - tests/test_templates.py ``test_abc_reads_every_committed_library`` and the libwrite and
       merge cases beside it; tests/test_map.py (a library ABC cannot read fails ``nudge map``
       naming the file)
   * - A cell in two libraries of one OpenSTA session (issue 17, item 2)
     - reading nudge_tt.lib and then nudge_tt_hci20.lib, ``report_dcalc`` named nudge_tt and
       printed the 20% numbers, with no warning
     - medium
     - OpenSTA's behaviour, not the project's: README's section on the aged libraries says that
       each level is read in a session of its own, and ``nudge map`` times each library alone
     - none (a documented use)
   * - The main job as a user runs it (issue 17, item 7)
     - ``make`` searched from scratch for hours, showed nothing for ten minutes while 122 runs
       finished, did not stop on Ctrl-C, overwrote libs/, and README did not say where ``nudge``
       is
     - medium
     - ``make`` builds seeded into build/, ``make all`` from scratch and ``make libs`` copies
       only a finished unseeded build (since issue 18 any finished build, its merged comment
       saying how the searches started); a progress line every ten finished ngspice runs (group,
       done of total, results from the store, elapsed time, time left in the group from the mean
       run time); the clean stop of C5; README names ``.venv/bin/nudge``
     - tests/test_stop.py ``test_a_progress_line_comes_within_the_first_ten_runs_of_a_group`` and
       ``test_a_build_stopped_by_ctrl_c_resumes_with_only_the_runs_it_lacks`` (both failed on the
       code before the fix)
   * - The round trip imports ``nudge map`` (issue 17, item 8)
     - liberty/roundtrip.py took its Yosys and OpenSTA runners from map.py, the one import up
       the layers; the setup and hold searcher and the pulse searcher each batched their own
       long-margin reference runs
     - low
     - every Yosys, OpenSTA and yosys-abc call is in nudge_lib/tools.py with its environment and
       bound; one ``Searcher.run_with_references`` serves both searchers, with deck text
       unchanged (the jobs of DFFHQNx1, DHLx2 and ICGx2 searches hashed equal before and after)
     - tests/test_tools.py (no module under liberty/ imports map);
       tests/test_constraints.py, tests/test_pulse.py
   * - Circuit history of a constraint deck (issue 18, item 1)
     - the first test of a deck started from the DC operating point: DFFHQNx1 setup
       rise_constraint at 0.25 ps above the written value at 20/20 ps gave CLK→QN 59.534 ps
       first and 58.482 ps in the next two tests of the deck, and 59.534 ps again alone
     - high
     - every constraint and pulse deck (flip-flop, latch, clock gate) starts with a warm-up
       test, which replaces the clock gate decks' earlier unjudged warm-up cycle: the deck's first test with the data edge half a phase from the clock edge (a clock
       gate's hold a quarter of the high phase after it), or a pulse as wide as the gap between
       edges, judged by the same rule, where a fail is an error. A test measured again alone has
       its own warm-up. With it the same case gave 58.482 ps first, later and alone. The
       committed libraries were rebuilt with it: 28 of 2198 constraint values of the written
       library moved by more than 0.25 ps (27 setup, one min_pulse_width), none of the CI
       sample's
     - tests/test_constraints.py
       ``test_a_test_gives_the_same_clock_to_q_first_in_its_deck_later_and_alone`` (failed on
       the code before the fix by 1.05 ps), ``test_a_warm_up_that_fails_or_lacks_a_measure_is_an_error``,
       ``test_every_deck_starts_with_its_first_test_at_half_a_phase``; tests/test_pulse.py
       ``test_a_pulse_gives_the_same_clock_to_q_first_in_its_deck_and_later`` (failed on the code
       before the fix by 0.125 ps)
   * - First edge of the capacitance deck (issue 18, item 2)
     - the first rise after the DC operating point carried extra charge: DFFHQNx1 D 0.5610 fF
       rise against 0.5485 fF fall, DHLx2 D 0.5524 against 0.5393, NAND2xp5 A 0.4879 against
       0.4802
     - medium
     - a warm-up rise and fall come first and the second rise and fall are measured; every input
       of the written cells then has rise and fall within 0.22% (SDFHx1 SI the largest)
     - tests/test_char.py ``test_rise_and_fall_capacitance_of_a_data_pin_agree`` (DFFHQNx1 and
       DHLx2 D within 0.5%; both failed on the code before the fix)
   * - Capture check tolerance (issue 18, mutant 1)
     - the rail tolerance of ``_took`` and of the state check moved from 0.1·VDD to 0.5·VDD
       passed every test
     - medium
     - a test that a value 0.06 V off the rail passes and 0.1 V off fails after the edge, and is
       an error before it, on both rails
     - tests/test_decisions.py ``test_a_capture_a_tenth_of_a_volt_off_its_rail_fails``
   * - Committed seed bracket (issue 18, mutant 2)
     - the committed seed's ± 1 ps bracket moved to ± 8 ps passed every test
     - low
     - a test that the first offsets of a committed point are exactly v − 1, v − 0.25, v and
       v + 1 ps
     - tests/test_decisions.py ``test_a_committed_point_is_searched_one_ps_either_side``
   * - Largest state of a when group (issue 18, mutant 3)
     - ``_largest`` read as the least state left the table out, and the when-group test did not
       look
     - medium
     - the when-group test (two states, both orders) asserts that nothing is left out
     - tests/test_pulse.py ``test_a_when_group_takes_the_largest_of_its_states``
   * - Change rule in the derate choice (issue 18, mutant 4)
     - the change rule dropped from the choice's ratio passed every test
     - high
     - an option within 5% whose change is twice ngspice's has a worst ratio above 1 and is not
       chosen
     - tests/test_decisions.py ``test_an_option_with_twice_the_change_is_not_chosen``
   * - Smallest load of the direction check (issue 18, mutant 5)
     - the fresh value taken at the largest load for both load ends passed every test
     - medium
     - direction_check on stubbed values: at the smallest load the library change equals the
       derate there
     - tests/test_decisions.py ``test_direction_change_at_the_smallest_load_is_the_derate_there``
   * - Rising tables unchanged (issue 18, mutant 6)
     - "library changed" only where the change exceeds 1.0 ps survived at cd9dfe0; at 669edf4
       ``test_direction_of_arcs_with_one_output_edge`` (its 0.3 ps case) catches it
     - medium
     - a rising table moved by 0.01 ps is named
     - tests/test_decisions.py ``test_a_rising_table_moved_by_a_hundredth_of_a_ps_is_named``
   * - Sign of an aged constraint miss (issue 18, mutant 7)
     - ``abs`` dropped from the held-out ratio of aged setup and hold hid every miss below the
       search, the unsafe side
     - high
     - an aged value 4 ps above and one 4 ps below the search are both missed
     - tests/test_decisions.py ``test_aged_setup_four_ps_either_side_of_the_search_is_missed``
   * - A pulse table left out alone (issue 18, mutant 8)
     - fresh_left_out without the min_pulse_width rows passed every test
     - high
     - a record whose only left-out row is a pulse gives a left-out cell
     - tests/test_decisions.py ``test_a_pulse_left_out_alone_leaves_the_cell_out``
   * - Read-back of an aged file (issue 18, mutant 9)
     - the "judged but not in the file" check removed passed every test; a table that was not
       judged was skipped without a word
     - high
     - a 10% file without its fall_transition fails the read-back, and so does a file with a
       table type that was not judged (now named)
     - tests/test_decisions.py ``test_readback_fails_an_aged_file_without_its_fall_transition``,
       ``test_readback_fails_an_aged_file_with_a_table_that_was_not_judged``
   * - Derate choice points on a 4×4 grid (found while writing the tests of issue 18)
     - choice_points accepted 4×4, where its cell (2, 3) lies on the largest load, which its
       rule keeps for the direction check
     - low
     - a grid under 5×5 is refused; every delay table of the committed library is 7×7 or larger
     - tests/test_ageing.py ``test_check_points_built_against_the_index``
   * - The review draw's points (issue 18, review draw)
     - a draw at 12.5% and 25% found NAND2xp5 Y/A cell_rise at 122.776 ps and 4.6625 fF 1.767 ps
       below a run in the fresh table (0.21 ps past the between-point target), and DFFHQNx3
       QN/CLK fall_transition at 68.745 ps and 9.9631 fF changing 1.40 times ngspice's change at
       10, 15, 20 and 25% alike
     - medium
     - both points are review points, measured at every build on an emulation netlist at their
       own level (25% only for DFFHQNx3) and reported, joining no choice and no gate; each miss
       stands on signoff/pending (nudge:ageing:review:…) with its figures. The ageing report
       explains the DFFHQNx3 excess: the output stage's gate is an internal net still rising
       while the output falls, so the step-input sensitivity Sm overstates the change at small
       loads (1.41 times at 9.96 fF, 0.98 times at 92.16 fF). A form on the last load interval's
       slope met the change rule there at every level but was not taken (see the report)
     - tests/test_ageing.py (review levels, the 25% netlist, a review miss leaves no cell out);
       the build's review rows in reports/ageing-library-tt.md and reports/ageing-DFFHQNx1-tt.md
   * - Seeded and from-scratch searches of the CI sample (signoff/pending,
       nudge:libs:ci_sample_seeded, until issue 18)
     - DFFHQNx1 searched from scratch at a741b9c and seeded by nudge ci at a806a78 differed in 4 of
       its 12 constraint tables by up to 0.23 ps, so the CI sample's libraries could not come
       from the from-scratch build that make libs then required
     - low
     - with the warm-up test, DFFHQNx1 searched from scratch at d881586 differs from the seeded
       whole library in 10 of 186 values by at most 0.21 ps, inside the 0.25 ps step that a
       seeded search keeps. make libs copies any finished build and the merged comment says how
       the searches started; the CI sample's libraries are seeded at the whole library's values
       and equal them but one value 0.11 ps apart; the row is retired
     - the comparison named (build/lib/fresh/tt of each run, by liberty.compare.moved_values);
       [[rebuilt]] in every CI run
