Review table of the design review
=================================

The tables below are the project's own record of the findings R1 to R67 of *Design review
of architecture revision 1* and its later sections *Second reading, and architecture
revision 3*, *Review of revision 3*, *Review of the surrogate change (R26)*, *Review of
the first landing (revision 4)* and *Review of steps 1 to 4 (revision 5)*, the last with
its two further tables, from one reader of revision 5 as first written (R62 to R66) and from
the corner probe made after that review (R67). Each row gives the failing case with the
review's figures, its severity, the fix in the architecture, and the test or run that shows
it, or the row on ``signoff/pending`` that will bring it.

The project stands in step 5 of the build order (*everystate_leakwatch — architecture*,
revision 5, §1), with the repairs of R49 to R58 made and step 5(a) built by the issue *Every
shipped corner in CI: one section of the model library, an op deck per state, one session per
cell and section, the options study*, called the corners issue below. All eight cells are
simulated at the 16 shipped corners on the kit's layout as extracted by Magic. Every deck
loads a copy of its model section, each state has an op deck of its own, and the build has
the per-block cache, ``leakwatch bench``, the options study, ``leakwatch write``, checks 9.3
and 9.4, faults 1 to 3 and the OpenSTA bank. The corners issue brought the fixes of R48, R56,
R59, R60 and R62 to R67.

Each row cites the architecture revision where its fix was written: revision 3 for R1 to
R32, revision 4 for R33 to R47 and revision 5 for R48 to R67. Where a later finding changes an
earlier fix, the earlier row describes the code as it stands. Revision 5 gives each state an
op deck of its own (R56) in place of the shared op decks of R14, R24, R34 and R44, and widens
R39's box of direct runs to 125 C (R65). Both are built, and those rows describe them.

.. list-table:: Findings R1 to R32
   :header-rows: 1
   :widths: 5 26 10 30 29

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - OpenSTA treats sdlclkp_1's GCLK as independent of CLK and may start edfxtp_1's IQ
       duty at 0, which puts the bank outside its 1 % gate by design.
     - blocks a release
     - The gated bank is the dfflibmap cells plus sdfxtp_1. The Tcl states each duty that
       both sides use and sets any register output that OpenSTA propagates differently with
       ``set_power_activity -pins``. sdlclkp_1 is reported beside the bank with both
       figures and joins the gate only if the ``M0`` form of its ``when`` makes them agree
       (the architecture, revision 3, §5 and §13).
     - The report *sdlclkp_1: when strings with GCLK or M0* (``reports/sdlclkp_1_when.md``,
       made by ``sta/icg_when.py`` with OpenSTA 3.1.0, and two signoff runs) measured
       both forms on one instance. OpenSTA reads neither as meant: 8.0 % below the
       project's weighted sum with GCLK and 7.0 % with M0 at GATE duty 0.5 (6.9 % and 4.5 %
       at 0.9). With M0 the state duties sum to 1.25 and a duty set on M0 changes nothing;
       with GCLK, a duty set on GCLK at P(M0) brings OpenSTA onto the project's sum at
       both duties. signoff reads both forms as meant. The writer keeps the GCLK form.

       ``leakwatch bank``, the ``bank_difference`` row of both signoff runs of ``make test``:
       the bank of ``sta/bank.v``, mapped by ``sta/bank.ys`` from the characterised tt file,
       reads 112.707 pW in OpenSTA and in the project's own sum, within 5e-7 %, every
       instance equal. OpenSTA propagates edfxtp_1's Q at 0.5, the project's equilibrium,
       and sdfxtp_1's at 0.47; it takes the tied RESET_B of the plain flop at 0.5, so that
       pin is set to 1 and named. The ICG line beside it: OpenSTA 14.09 pW against 15.14 pW
       at GATE duty 0.9 (-6.9 %), not gated.
       ``tests/test_bank.py::test_bank_within_one_percent_and_a_duty_on_one_side_fails``.
   * - R2
     - A 2 ns write step is shorter than the kit's slowest setup and pulse widths at
       ss_n40C_1v28, and writes fail or go metastable at training points.
     - wrong figure shipped
     - Write step 50 ns and ramp 100 ps, ten times the slowest constraint (the
       architecture, revision 3, §6).
     - The step and ramp are built and tested by
       ``tests/test_sequences.py::test_steps_and_ramp_are_the_architecture_figures``.

       In ``leakwatch characterize`` over all 16 shipped corners no state failed as
       not reached, at any corner (the state tables under ``build/results/``). The states
       that fail at -40 C fail Kirchhoff's law, settle nowhere or stop in ngspice, each named
       on its ``present`` row of ``signoff/pending`` (R60, R63).
   * - R3
     - sdfxtp_1 and edfxtp_1 power up with Q chosen by the initial operating point, and a
       planner that starts from Q=0 plans no capturing edge for 12 states.
     - blocks a release
     - The planner treats stored variables as unknown at power-up and searches over sets
       of assignments. Each plan writes each free stored variable (the architecture,
       revision 3, §6).
     - ``tests/test_sequences.py::test_plan_reaches_target_from_every_powerup`` runs each
       plan of all eight cells' function models from each power-up value.

       ``tests/test_sequences.py::test_dfrtp_4_plans_write_q_by_a_capture_or_a_clear``
       checks that each dfrtp_4 plan writes IQ by a rising CLK or a clear, and
       ``tests/test_dfrtp_4.py::test_plan_reaches_its_target_from_the_opposite_stored_state``
       runs two dfrtp_4 plans in ngspice from an ``.ic`` of the opposite stored state, and
       both reach. That run is weak for dfrtp_4, because every plan starts with RESET_B
       low, which clears the flop whatever the ``.ic`` says.

       ``tests/test_uc1_cells.py::test_r3_capture_overwrites_the_opposite_stored_state``
       runs one sdfxtp_1 and one edfxtp_1 plan, cells with no asynchronous control, from
       an ``.ic`` of the opposite stored state: edfxtp_1 ``CLK&!D&DE&!Q`` starts with Q at
       1.8 V and ends at 2.1e-9 V, sdfxtp_1 ``CLK&D&!SCD&!SCE&Q`` starts at 2.1e-9 V and ends
       at 1.8 V.
   * - R4
     - A kit-median gate over written cells alone cannot fail once a missing cell is left
       out, and a ring check run only where a library exists skips a corner that lost
       inv_1.
     - wrong figure shipped
     - The signoff configuration's ``[library] cells`` names all eight cells at every
       corner. A dropped cell then fails the liberty check unless its ``present`` row
       stands on the pending list with its reason. Gate benches fail where a needed cell
       is absent (the architecture, revision 3, §8.4 and §9).
     - Built for the cells. The configuration lists all eight, and each absent cell stands
       on ``signoff/pending`` as a ``present`` row, judged by the liberty check in both
       signoff runs of ``make test``.

       The fault "nW labelled pW" (``tests/faults/nw_labelled_pw.patch``) is a
       ``[[fault]]`` of ``signoff/leakwatch.toml`` that the verify row (``verify_misses``)
       must catch in both signoff runs of ``make test``. While no cell of the six is
       released, the kit-median count cannot see it.

       not yet: the ring part comes with the ring (``unbuilt:ring``).
   * - R5
     - The two ``_ccsnoise`` files among the 18 names of the kit's lib folder break a
       strict name parse or make duplicate corners under a loose one.
     - blocks a release
     - Corners come only from names matching the strict pattern, each cross-checked
       against its header's voltage and temperature, and the variants are listed as
       skipped (the architecture, revision 3, §2).
     - ``tests/test_kit.py::test_classify_lib_names`` (18 names, 16 corners, 2 skipped),
       ``tests/test_kit.py::test_list_corners_cross_check_voltage`` and
       ``tests/test_kit.py::test_list_corners_cross_check_temperature``.
   * - R6
     - gmin 1e-15 S inflates the smallest cold states by about 10 %, and no check that
       compares runs with equal options can see it.
     - wrong figure shipped
     - A gmin and abstol study at each section's lowest-leakage point and at 100 C, 1.95 V,
       on all eight cells, whose result is part of the options' fingerprint. Each state
       records gmin × Σ\|V\| over its junctions and fails above 0.1 % of its current (the
       architecture, revision 3, §7.4).
     - The bound per state is built and tested by
       ``tests/test_measure.py::test_gmin_bound_just_past``.

       The study is built as ``leakwatch options-study`` (R60). With gmin 1e-20 S the ring
       cells meet the bound at every corner but nand2_1 at ss_n40C_1v44 and ss_n40C_1v76,
       whose ``present`` rows name the states (report *Options probes* and the run of all 16
       corners).
   * - R7
     - Fault 4 doubles one of the four fingers of dfrtp_4's Q pull-down, which moves the
       state by 1 to 2 %, inside the 5 % band of the watch.
     - blocks a release
     - The patch doubles every finger of the logical device. The watch bands each pg pin's
       current as well as the total, and the fault's state and corner are where the
       measured move is at least twice the band (the architecture, revision 3, §11 and
       §14).
     - not yet: comes with the watch (``unbuilt:watch``) and fault 4
       (``unbuilt:fault:dfrtp_4_length_doubled``).
   * - R8
     - One ngspice error fails and caches a whole (cell, section) session, a killed worker
       is cached the same way, and a changed threshold keeps old verdicts.
     - blocks a release
     - A cache per (cell, section, corner, state) block that keeps finished states and
       names the failing one. A session that dies without an ngspice error line restarts
       after its last finished state at most twice, and the key includes a digest of the
       measurement code and thresholds (the architecture, revision 3, §7.5).
     - ``tests/test_cache.py::test_killed_session_keeps_its_finished_states`` (a nand2_1
       session cut inside its third block runs again with the last two only),
       ``tests/test_cache.py::test_session_that_keeps_dying_fails_by_name_and_caches_nothing``
       (three deaths, then a failure that names cell, section and the first unfinished
       state), ``tests/test_cache.py::test_error_line_of_a_state_is_cached_as_its_failure``,
       ``tests/test_cache.py::test_changed_threshold_runs_again``. Since R55 an entry that
       does not parse is a miss that runs again, not a failure
       (``tests/test_cache.py::test_unreadable_entry_is_a_miss_that_runs_again_and_is_replaced``),
       and since R52 a run killed from outside keeps the entries of every state whose op deck
       had ended (``tests/test_killed_run.py``). Since R56 an entry's ops come from its
       state's own op deck, so an entry does not depend on which other blocks ran beside it.
   * - R9
     - The watch sample costs about 15 min on 2 cores and runs four times per CI run.
     - wasted budget
     - CI runs every state at one corner per section, the gmin test and fault 4 run on
       dfrtp_4 at one corner, and the full sample runs outside CI (the architecture,
       revision 3, §11 and §16).
     - not yet: comes with the watch (``unbuilt:watch``) and fault 4
       (``unbuilt:fault:dfrtp_4_length_doubled``). ``.ci/run`` already prints each step's
       wall time.
   * - R10
     - The budgets rested on dlxtn_2's 0.4 s a state, while flops take about 1 to 1.2 s
       at 25 C and 3 to 4 s at -40 C.
     - wasted budget
     - ``leakwatch bench`` measures each cell at tt_025C_1v80 and ss_n40C_1v28, budgets
       rest on the largest cells, and sessions hold at most 120 states (the architecture,
       revision 3, §7.1 and §16).
     - The report *leakwatch bench* (made by ``leakwatch bench --jobs 2`` on two cores)
       measures the eight cells at tt_025C_1v80 and ss_n40C_1v28, each loading a copy of its
       model section. A looped dfrtp_4 state
       costs 0.13 s of one core at tt and 0.27 s at ss, its share of the model load included,
       and a fresh ngspice process per state 0.49 s and 0.68 s. With the ops, the cells run
       1.34 to 2.23 states per core-second at tt and 0.91 to 1.69 at ss. The slowest is
       dfrtp_4 at ss, 1.1 s a state.
   * - R11
     - Check 9.2 pays a model load at each of 520 points, about 28 min on 2 cores.
     - wasted budget
     - Check 9.2 runs on a fixed list of 16 points, one state per cell at two corners, and
       gate 9.6 uses loop runs (the architecture, revision 3, §7.1 and §9).
     - not yet: comes with check 9.2 (``unbuilt:loop_vs_single``).
   * - R12
     - A cache key per session reruns all 40 sessions for one added temperature, and grid
       and library runs of one state share nothing.
     - wasted budget
     - Keys per block as in R8, with each session assembled from the blocks not yet cached
       (the architecture, revision 3, §7.5).
     - ``tests/test_cache.py::test_one_more_corner_runs_only_that_corners_states`` and
       ``tests/test_cache.py::test_second_run_reads_every_block_and_runs_nothing``. Since R56
       each state has an op deck of its own per section, looping over the corners that the
       run asks for, each seeded from its own block's transient, so an entry's op no longer
       depends on what the cache held
       (``tests/test_sessions.py::test_state_value_does_not_depend_on_what_the_cache_held``).
   * - R13
     - dlxtn_2 misses its kit median and leaves the tt file that the bank maps from, and
       the bank's gate then fails although the characterisation is correct.
     - blocks a release
     - Two files per corner. The bank reads the characterised file, which holds each cell
       that passed the SPICE-side checks, and its 1 % gate covers the whole bank (the
       architecture, revision 3, §8.4 and §13).
     - The two files are built, and
       ``tests/test_written.py::test_released_holds_the_ring_cells_only`` finds dlxtn_2 in
       the characterised tt file and not in the released one.

       ``tests/test_bank.py::test_every_dfflibmap_cell_mapped_from_the_characterised_file``
       maps dfrtp_4 twice, edfxtp_1 and dlxtn_2 from the characterised file while dlxtn_2
       is absent from the released one, and the bank's row ``bank_difference`` passes in
       both signoff runs of ``make test``.
   * - R14
     - An inner node with a 10 s time constant barely moves within a short hold, and the
       slope test alone passes the unsettled state.
     - wrong figure shipped
     - After the transient a seeded op deck, since R56 one per state and section, must hold
       the stored state and every pg current within 0.1 %, or the hold grows. The seed is
       explicit, because ``op`` in the loop's session does not start from the transient (the
       architecture, revision 3, §7.2).
     - Since revision 4 (R36) the seeded op is the written value where it is confirmed, and
       the transient must approach it.
       ``tests/test_measure.py::test_r14_transient_stopped_short_writes_the_op_it_approaches``
       (every dlxtn_2 state of a recorded 10 µs run, still moving, approaches its op and
       the op is written) and
       ``tests/test_measure.py::test_r14_transient_stopped_short_that_stalls_fails``. The
       state table of each run (``build/results/<corner>/<cell>.csv``) keeps the
       transient's currents at t_hold and t_hold/10 beside the op's.
   * - R15
     - At ss_n40C_1v28 the 1 pW part of max(5 %, 1 pW) passes a 0.2 pW state written as 0
       or as 1 pW.
     - wrong figure shipped
     - Checks 9.2, 9.3 and 9.6 also hold values below 20 pW within 10 %, and their points
       include temperatures below 0 C (the architecture, revision 3, §9 and §10).
     - ``tests/test_verify.py::test_power_below_twenty_picowatts_just_past_ten_percent``
       (a 5 pW state 10.1 % off in either direction fails and 9.9 % passes, where max(5 %, 1 pW)
       alone would pass 20 %) and
       ``tests/test_verify.py::test_pin_within_the_floor_passes``.

       not yet: the cold points come with check 9.2 (``unbuilt:loop_vs_single``) and gate
       9.6 (``unbuilt:heldout``).
   * - R16
     - A cell that misses its median at tt would still ship at every other corner, where
       no median exists.
     - wrong figure shipped
     - A miss at tt removes the cell from the released file of every corner, with a
       pending row per listed corner giving the tt median (the architecture, revision 3,
       §8.4).
     - ``tests/test_written.py::test_cell_missing_at_tt_leaves_every_released_file`` and
       ``tests/test_written.py::test_cell_within_the_limit_is_released_everywhere``.
   * - R17
     - A writer that swaps VPWR and VPB in ``leakage_current`` leaves ``leakage_power``
       unchanged and no check reads ``pg_current``, and a surrogate corner has no source
       for VNB and VGND.
     - wrong figure shipped
     - verify and gate 9.6 compare each ``pg_current`` with sign and unit. The surrogate
       fits all four pg pins and closes Kirchhoff's law on the prediction, as R27 changed
       it (the architecture, revision 3, §9 and §10).
     - ``tests/test_written.py::test_pg_currents_keep_sign_and_unit`` compares each
       written ``pg_current`` of dlxtn_2 ``D&GATE_N&Q`` with the run's state table.

       ``tests/test_verify.py::test_swapped_vpwr_and_vpb_fail_with_the_same_power`` and
       ``tests/test_verify.py::test_sign_of_a_pin_is_compared``; ``leakwatch verify`` runs
       as the ``verify_misses`` row of both signoff runs of ``make test``.

       not yet: the surrogate's KCL comes with the surrogate (``unbuilt:surrogate``).
   * - R18
     - With every cell of the six over its median, a gate on the worst written cell has
       no value, and signoff fails a figure with no value.
     - blocks a release
     - The gated figure counts released cells over the limit (at most 0), recomputed from
       the released file, with the limit taken from the locked ``[vars]`` (the
       architecture, revision 3, §9).
     - ``tests/test_written.py::test_kit_median_counts_no_cell_on_a_ring_only_file`` and
       ``tests/test_written.py::test_kit_median_counts_a_released_cell_a_thousand_times_too_high``.
       The report *Kit median at tt_025C_1v80* (``leakwatch kit-median --limit-pct 25``)
       counts 0 cells of use case 1 in the released file and 0 over the limit.
   * - R19
     - A released file with no cell fails signoff's logic, arcs and liberty checks.
     - blocks a release
     - The ring cells are characterised first and are always released when their
       SPICE-side checks pass (the architecture, revision 3, §1 and §8.4).
     - ``tests/test_written.py::test_released_holds_the_ring_cells_only`` (the released tt
       file holds inv_1 and nand2_1). The first signoff run of ``make test``, the released
       variant, judges that file.
   * - R20
     - A pin capacitance copied from the kit fails signoff's factor-1.35 comparison for
       dlxtn_2 and dfrtp_4 and ships a number from the kit.
     - blocks a release
     - Pins carry no capacitance in this leakage library (the architecture, revision 3,
       §8.4).
     - ``tests/test_written.py::test_header_and_groups`` (no capacitance or timing in the
       written file), and both signoff runs of ``make test``.
   * - R21
     - An input held low carries displacement current of an unsettled state, and writing
       it as ``gate_leakage`` would ship round-off and leave KCL unable to fail.
     - wrong figure shipped
     - KCL over the four pg currents. An input current above the floor marks the state as
       not settled, and no ``gate_leakage`` is written while the models carry no gate
       current (the architecture, revision 3, §7.4 and §8.2).
     - ``tests/test_measure.py::test_r21_input_current_above_the_floor_is_not_settled``
       (a recorded dfrtp_4 run of ``!CLK&D&RESET_B&!Q``, that is with RESET_B high, held
       10 µs, whose RESET_B input still draws 66 fA),
       ``tests/test_measure.py::test_input_current_just_past_the_floor``,
       ``tests/test_measure.py::test_kcl_just_past_the_floor`` and
       ``tests/test_written.py::test_header_and_groups`` (no ``gate_leakage``).

       ``tests/test_dfrtp_4.py::test_r21_cleared_states_close_kcl_with_reset_b_inside_the_floor``
       runs the four dfrtp_4 states with RESET_B low for 10 s: each closes KCL and draws
       at most 2.6e-21 A through RESET_B, against floors of 1.1e-14 to 1.6e-14 A.
   * - R22
     - With signoff judging only the released file, the characterised cells are not read
       by OpenSTA and Yosys nor re-simulated by signoff.
     - blocks a release
     - Two signoff variants, ``leakwatch-released`` and ``leakwatch-characterised``, both
       run in CI, and released-only pending rows are keyed to their variant (the
       architecture, revision 3, §15).
     - Both signoff runs of ``make test``. The dlxtn_2 row on ``signoff/pending`` is keyed
       ``leakwatch-released:``.
   * - R23
     - A pin that carries almost nothing reads round-off of either sign, which fails the
       per-pin comparisons at 0.1 % and keeps both ring cells from settling.
     - blocks a release
     - One floor for every per-pin comparison, since R35 the larger of 1e-3 of the state's
       largest pg current and 1e-15 A (the architecture, revision 4, §7.2).
     - ``tests/test_measure.py::test_idle_pin_reading_round_off_of_opposite_signs_passes``,
       ``tests/test_measure.py::test_idle_pin_just_past_the_floor_fails`` and, on a recorded
       run, ``tests/test_measure.py::test_round_off_of_opposite_signs_on_a_pin_without_a_path``
       (inv_1 ``!A`` VPB, -3.5e-17 A in the transient and +3.5e-17 A in the op).
   * - R24
     - An op check per (cell, corner) costs 1,200 model loads over the grid, and a 10 ms
       first hold is too short at -40 C.
     - wasted budget
     - The hold starts at 10 s and can grow once to 100 s, the most that the 100 ps ramps
       allow. One op deck per (cell, section) loops over the section's corners, 40 loads for
       the grid (the architecture, revision 3, §7.2 and §16). Since R56 the op deck is one
       per (state, section), still looping over the section's corners.
     - Met for the eight built cells. In the report *leakwatch bench*
       (``leakwatch bench --jobs 2``) no state needed the 100 s hold at tt_025C_1v80 or at
       ss_n40C_1v28. In ``leakwatch characterize`` over all 16 corners seven states
       took it, all at -40 C (the ``hold_s`` column of the state tables). Each state's op
       deck loads its section once and moves one instance between corners by ``alterparam``
       and ``reset``
       (``tests/test_dfrtp_4.py::test_r56_op_deck_holds_one_instance_and_moves_it_between_corners``),
       and each dfrtp_4 state at tt is solved in one op session of its own
       (``tests/test_dfrtp_4.py::test_r56_one_op_session_a_state_solves_it``). The holds are
       ``measure.HOLDS``, asserted in
       ``tests/test_measure.py::test_thresholds_are_finite_and_positive``.

       not yet: the op sweep over the training grid comes with the training grid
       (``unbuilt:training_grid``).
   * - R25
     - With ngspice's default trapezoidal rule the long hold rings five orders above the
       state's current while KCL still closes, and ngspice runs at 27 C unless a deck says
       otherwise.
     - wrong figure shipped
     - ``method=gear`` in the one options file, a test that a run without it fails the op
       comparison, and every deck sets its corner's temperature (the architecture,
       revision 3, §7.4).
     - ``tests/test_measure.py::test_r25_trapezoidal_run_is_not_settled`` (a recorded inv_1
       run under ``tests/cases/``, whose transient neither approaches the op nor holds its
       input current within the floor) and
       ``tests/test_written.py::test_options_equal_the_signoff_configuration``. The loop
       and op decks set ``temp`` at each corner.
   * - R26
     - One small basis per pin cannot follow a flat tunnelling part plus a channel part
       that rises by decades, and the planned surrogate misses the bound in 31 of 40
       groups.
     - blocks a release
     - Training temperatures no more than 20 K apart, swept by the op deck, and a local
       least-squares spline of ln \|I\| per pin in (1/T, V) (the architecture, revision 3,
       §10 and §16).
     - not yet: comes with the training grid (``unbuilt:training_grid``), the surrogate
       (``unbuilt:surrogate``) and gate 9.6 (``unbuilt:heldout``).
   * - R27
     - VGND taken as the remainder of three fitted pins inherits their errors and misses
       10 % at 469 of 7,196 points.
     - blocks a release
     - Fit all four pins, then close Kirchhoff's law by spreading the residual in
       proportion to each pin's squared current (the architecture, revision 3, §10).
     - not yet: comes with the surrogate (``unbuilt:surrogate``) and gate 9.6
       (``unbuilt:heldout``).
   * - R28
     - A floor of 1e-3 plus 1e-18 A lies below the op's round-off at -40 C, and a pin
       without a path then has no agreed sign.
     - blocks a release
     - The floor is the larger of 1e-3 of the largest pg current and 2e-16 A, since R35
       1e-15 A, with a test that a pin without a path stays below it at the coldest corner
       (the architecture, revision 4, §7.2).
     - ``tests/test_second_route.py::test_pin_without_a_path_stays_below_the_floor``
       (nand2_1 ``!A&!B`` VPB at ss_n40C_1v28 and ff_n40C_1v95, in the transient and in
       each op that Newton solved) and ``tests/test_measure.py::test_floor_absolute_part``.
   * - R29
     - A pin that reads exactly 0 on part of the grid puts ln 0 into the spline, and
       clamping makes the cubic ring.
     - blocks a release
     - Each pin is fitted only over points above the floor and written as within the floor
       where its neighbours are (the architecture, revision 3, §10).
     - not yet: comes with the surrogate (``unbuilt:surrogate``).
   * - R30
     - Bilinear interpolation on a 20 K grid still misses 10 % on VPWR, and the plan named
       no degree.
     - blocks a release
     - A cubic spline, and a leave-one-temperature-out score before the gate that halves
       the spacing where it exceeds half the bound (the architecture, revision 3, §10).
     - not yet: the score's report comes with the surrogate (``unbuilt:surrogate``) and
       gate 9.6 (``unbuilt:heldout``).
   * - R31
     - The grid budget counted one transient write per state and section instead of three
       and left out the -40 C writes and the model loads.
     - wasted budget
     - The budget is corrected to about 77 min of one core (the architecture, revision 3,
       §16).
     - The report *leakwatch bench* (``leakwatch bench --jobs 2``) measures the -40 C writes
       at ss_n40C_1v28: a looped state of the six sequential cells costs 0.14 to 0.39 s of
       one core there, its share of the model load included (0.08 to 0.13 s at tt), and with
       the ops 0.69 to 1.1 s (0.45 to 0.60 s at tt). In ``leakwatch characterize``
       over all 16 corners, 45 to 87 of the 104 states of each corner at -40 C were written
       from their settled transients, because Newton did not solve their ops from the seed.

       not yet: the budget over the grid, recounted with these figures, comes with the
       training grid (``unbuilt:training_grid``).
   * - R32
     - gmin 1e-15 S adds 1.5 % to inv_1 ``!A`` at 25 C and 17 % at -40 C, beyond the
       design's own 0.1 % bound.
     - wrong figure shipped
     - The options file starts at gmin = 1e-18 S, within 0.03 % of gmin = 0 at 25 C and
       -40 C (the architecture, revision 3, §7.4).
     - ``tests/test_written.py::test_options_equal_the_signoff_configuration`` (gmin=1e-18
       in the options file and in signoff's ``[spice] options``) and
       ``tests/test_measure.py::test_gmin_bound_just_past`` (the bound per state).


.. list-table:: Findings R33 to R47, from the review of the first landing
   :header-rows: 1
   :widths: 5 26 10 30 29

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R33
     - The kit's SPICE netlist has no junction areas or perimeters, so BSIM4 gives every
       junction 1e-14 A that ignores temperature: 77 % of nand2_1 ``!A&!B`` at tt, and
       most of every cold state.
     - wrong figure shipped
     - The kit's layout is extracted by Magic from its ``mag`` views with junction
       geometry and no resistance into ``build/netlists/``, checked against the kit
       netlist, and simulated. signoff simulates the same extraction through
       ``parasitics = "c"`` (the architecture, revision 4, §3 and §15).
     - ``tests/test_extract.py`` (all eight cells pass the check, each with every ``ad``,
       ``as``, ``pd`` and ``ps`` above zero);
       ``tests/test_second_route.py::test_nand2_1_values_of_the_extraction`` (0.01752 pW,
       the review's 0.0177 pW within 5 %) and
       ``tests/test_second_route.py::test_inv_1_off_nfet_at_minus_40_c`` (inv_1 ``!A``
       below 1 fA on VPWR at ss_n40C_1v28 and tt_n40C_1v80). Both signoff runs of
       ``make test`` use ``parasitics = "c"``.
   * - R34
     - An op that Newton does not solve from the seed falls back to gmin stepping, source
       stepping or "Transient op", which ignores the seed, and a first probe took the
       fallback for the answer.
     - wrong figure shipped
     - Every op log is read. A fallback note or an error after an op's marker means that
       Newton did not solve that point from the seed, and the value is never written or
       compared. A second op at a tenth of reltol and vntol must be solved from the seed too.
       Since R48 the op decks do no gmin or source stepping and no transient op
       (``gminsteps=0 srcsteps=0`` and ``optran 1 0 0 0 0 0``), so such a point prints
       ngspice's error, and since R56 and R62 it voids that corner's op of that state alone
       (the architecture, revision 4, §7.2 and §7.4, and revision 5, §7.2).
     - ``tests/test_measure.py::test_fallback_notes``,
       ``tests/test_measure.py::test_r62_fallback_at_the_middle_corner_voids_that_corner_alone``
       (a recorded dlxtn_2 op deck over three ss corners whose middle corner prints the
       error), ``tests/test_measure.py::test_each_state_has_an_op_deck_of_its_own`` and
       ``tests/test_measure.py::test_tightened_op_just_past_a_tenth_of_a_percent``.

       The options study of the four tolerances and ``itl1`` is built (R60).
   * - R35
     - A floor of 2e-16 A lies below what the solver leaves unbalanced over the four pg
       pins of a cold state, so KCL fails there.
     - blocks a release
     - Floor = the larger of 1e-3 of the largest pg current and 1e-15 A (the architecture,
       revision 4, §7.2).
     - ``tests/test_measure.py::test_floor_absolute_part``,
       ``tests/test_measure.py::test_kcl_absolute_floor`` and
       ``tests/test_second_route.py::test_pin_without_a_path_stays_below_the_floor``.

       Since R60 the sum counts the inputs too. In ``leakwatch characterize`` over
       all 16 corners Kirchhoff's law still fails in states written from settled transients
       at -40 C, by 1.03 to 3.03 fA against the 1 fA floor, each named on its ``present`` row
       of ``signoff/pending``. The floor is not raised.
   * - R36
     - The slope test's 1 µV bound is ngspice's own default vntol, and states whose
       currents had settled needed the 100 s hold for moves of 1.2 µV.
     - wasted budget
     - The slope test gives way to a test that the transient approaches its op: each pg
       current within 0.1 % or the floor of the op's at t_hold, or its distance to the op
       at least halved over the last decade of the hold. ``vntol`` joins the options
       (the architecture, revision 4, §7.2).
     - ``tests/test_measure.py::test_written_value_is_the_op_where_the_transient_approaches_it``,
       ``tests/test_measure.py::test_approach_ratio_just_past_a_half``,
       ``tests/test_measure.py::test_transient_that_stalls_fails`` and
       ``tests/test_measure.py::test_transient_that_moves_away_fails``. At tt_025C_1v80 no
       state of the three cells needed the 100 s hold.
   * - R37
     - No second route depends on temperature, so a deck that drops ``option temp`` passes
       the suite.
     - wrong figure shipped
     - A hand deck for a channel-dominated state at two corners of different temperature
       (the architecture, revision 4, §9).
     - ``tests/test_second_route.py::test_inv_1_against_a_hand_deck_at_its_temperature``
       (inv_1 ``!A`` at tt_025C_1v80 and tt_100C_1v80, each pg current within 1 % or the
       floor of the written state table) and
       ``tests/test_second_route.py::test_inv_1_hand_deck_leaks_ten_times_more_at_100_c``
       (VPWR 1.138e-13 A at 25 C and 9.731e-12 A at 100 C on the extraction). With
       ``option temp`` deleted from the decks, both corners were written at ngspice's 27 C
       (1.314e-13 A) and the first test failed at both.
   * - R38
     - Three mutations survive the suite: the kit median as a mean, ``--probability``
       dropped before the writer, and the input-current check picking the signed largest.
     - wrong figure shipped
     - Tests only (the architecture, revision 4, §9).
     - ``tests/test_compare.py`` (median of [0.1, -0.2, 0.9] is 20 % in three orders, and
       of [0.1, 0.2, 0.3, 1.0] 25 %),
       ``tests/test_written.py::test_probability_reaches_the_written_cell_leakage_power``
       (dlxtn_2 with ``GATE_N=0.9`` against a hand sum of weights 0.05 and 0.225) and
       ``tests/test_measure.py::test_input_check_takes_the_largest_magnitude_of_either_sign``.
       The just-past cases of the stopped-early shortfall and the sampling check are
       ``tests/test_measure.py::test_stopped_early_just_past_a_millionth_of_the_hold`` and
       ``tests/test_measure.py::test_hold_sampled_just_past_a_millionth``.
   * - R39
     - A corner that parses but is not shipped is simulated (9.99 V) and runs with no
       limit.
     - blocks a release
     - A corner is a shipped name or a section's point inside the box of direct runs, and
       each session stops by a count (the architecture, revision 4, §17). Since R65 the box
       is 1.28 to 1.95 V and -40 to 125 C (``kit.check_corner``).
     - ``tests/test_cli.py::test_corner_outside_the_shipped_box`` (``tt_025C_9v99``,
       ``tt_025C_1v27``, ``tt_025C_1v96``, ``tt_200C_1v80``, ``tt_126C_1v80`` and
       ``ss_n41C_1v28`` exit 2 naming the corner and the box, with nothing written and no
       netlist extracted),
       ``tests/test_kit.py::test_corner_at_the_edge_of_the_box_of_direct_runs`` and
       ``tests/test_cli.py::test_transient_past_its_count_of_time_points_fails_by_name``
       (with a limit of 20 time points every inv_1 state fails naming cell, section and
       state; the limit is 20,000, against 90 to 245 points for a state of the eight cells at
       tt).
   * - R40
     - A run of part of the library overwrites both tt files with one cell, and a failing
       requested cell exits 0.
     - wrong figure shipped
     - A library file is written from the state tables of every cell of the
       configuration, and a requested cell that is not written exits 1 (the architecture,
       revision 4, §17).
     - ``tests/test_written.py::test_run_of_one_cell_keeps_the_others_in_the_file``,
       ``tests/test_written.py::test_run_of_one_cell_in_a_new_folder_writes_no_file``,
       ``tests/test_written.py::test_stale_table_stops_the_file``,
       ``tests/test_written.py::test_failing_requested_cell_exits_1_and_is_named_last`` and
       ``tests/test_written.py::test_kit_median_refuses_a_file_of_part_of_the_library``.
   * - R41
     - A written file missing a group crashes ``kit-median`` after it has written some
       reports, and non-positive counts and limits are accepted.
     - wrong figure shipped
     - Read and check all input before writing, and reject non-positive counts and limits
       (the architecture, revision 4, §17).
     - ``tests/test_written.py::test_kit_median_checks_the_whole_file_before_a_report`` (a
       missing ``pg_current`` and a missing ``leakage_current`` group exit 2 with no report
       and no figure), ``tests/test_cli.py::test_count_or_limit_that_is_not_positive``,
       ``tests/test_cli.py::test_kit_median_limit_that_is_not_positive``,
       ``tests/test_cli.py::test_pdk_root_without_the_kit_names_the_path`` and
       ``tests/test_cli.py::test_empty_pdk_root``.
   * - R42
     - The review table said R24 was met while two tt states needed the second hold, and
       R21's row described its recorded case as having RESET_B low.
     - wrong figure shipped
     - The rows are re-read against the code at every change.
     - This table: R21's row now names the recorded state, ``!CLK&D&RESET_B&!Q``, with
       RESET_B high, and R24 was marked met only when the report *leakwatch bench* showed
       no second hold at tt_025C_1v80 and ss_n40C_1v28.
   * - R43
     - Extracted from the GDS, dfbbp_1 loses RESET_B and every cell's ports change order,
       which a device check alone passes.
     - blocks a release
     - Extract from the ``mag`` views, and compare the port list and its order too (the
       architecture, revision 4, §3).
     - ``tests/test_extract.py`` (ports in the kit netlist's order on all eight cells,
       dfbbp_1 keeps RESET_B, and a moved port fails by cell name).
   * - R44
     - One hard instance sends the whole shared op deck into ngspice's fallback and another
       instance comes back in the other stored state.
     - wrong figure shipped
     - As first built, a fallback note voided every instance of the shared deck and each ran
       again in a deck of its own (the architecture, revision 4, §7.2). Since R56 no op deck
       is shared: each state has one of its own per section, and a note or an error voids
       that state's op at that corner alone (the architecture, revision 5, §7.2).
     - ``tests/test_measure.py::test_each_state_has_an_op_deck_of_its_own`` (the recorded
       dlxtn_2 op decks at ss_n40C_1v28, one per state: each state's deck runs once, and the
       states whose ops Newton does not solve carry ngspice's error as their note) and
       ``tests/test_measure.py::test_r62_a_note_after_the_last_marker_belongs_to_that_point``.
   * - R45
     - Fault 4 as first written would be stopped by the extraction check and names the kit
       netlist's fingers, not the extraction's.
     - blocks a release
     - The patch acts on the checked netlist and picks the fingers by their terminals (the
       architecture, revision 4, §14).
     - not yet: comes with fault 4 (``unbuilt:fault:dfrtp_4_length_doubled``).
   * - R46
     - Magic writes the capacitor lines in another order on every run, so a cache key or
       fingerprint on the netlist would change with nothing changed.
     - wasted budget
     - The extraction is written in a canonical form, capacitors sorted and renumbered (the
       architecture, revision 4, §3).
     - ``tests/test_extract.py`` (two extractions of the eight cells are byte-identical).
   * - R47
     - At ss, -40 C, 1.28 V Newton does not solve four of the six dlxtn_2 ops from their
       seeds, although each transient has settled, and a rule that fails every state
       without a solved op leaves dlxtn_2 out of every cold file.
     - blocks a release
     - The written value is the confirmed op where Newton solves both ops from the seed,
       and otherwise the settled transient, with the state table naming which (the
       architecture, revision 4, §7.2).
     - ``tests/test_measure.py::test_r47_cold_states_written_from_op_or_settled_transient``
       (the recorded dlxtn_2 run at ss_n40C_1v28 with gmin 1e-20 S: one state from its
       confirmed op, four from their settled transients),
       ``tests/test_measure.py::test_fallback_writes_the_settled_transient_and_says_so``,
       ``tests/test_measure.py::test_settled_transient_move_just_past_a_tenth_of_a_percent``
       and ``tests/test_measure.py::test_transient_still_moving_without_an_op_fails``.
       ``itl1`` is 1000 in the options, and the options study runs it at ten times that
       (R60).

       In the same record Newton solves ``D&GATE_N&Q`` from its seed onto Q low, another
       state, so that state is not settled.
       ``tests/test_measure.py::test_r47_every_cold_dlxtn_2_state_written`` is a strict xfail
       for it, listed on ``signoff/pending`` as ``unbuilt:miss:dlxtn_2_cold_state_written``.

.. list-table:: Findings R48 to R67, from the review of steps 1 to 4
   :header-rows: 1
   :widths: 5 26 10 30 29

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R48
     - For ``.lib ... tt`` ngspice reads the includes of all 19 sections of
       ``sky130.lib.spice``, 54.7 MB and 5.95 s of one core a load, against 0.22 s for the
       tt section alone. Loads are 79 % of a tt run's ngspice time and 68 % of a cold
       corner's, and a cold corner of the eight cells takes about 10 minutes of 2 cores, so
       the 16 corners cannot run in CI.
     - wasted budget
     - Decks load a copy of the asked section with absolute includes from ``build/models/``,
       each state has an op deck of its own, and op decks do no gmin or source stepping (the
       architecture, revision 5, §3, §7.2 and §16).
     - ``leakwatch/sections.py`` copies the asked section's block of
       ``libs.tech/combined/sky130.lib.spice``, include paths made absolute, to
       ``build/models/<first 12 hex of the library's SHA-256>/<section>.lib.spice``, once, by
       a temporary name and a rename, and every deck loads that copy. The stamp's
       ``models_sha256`` and the cache key hash the section's block and every file it reads,
       by content. The op decks set ``gminsteps=0 srcsteps=0`` and ``optran 1 0 0 0 0 0``,
       and each state has an op deck of its own (R56).

       ``tests/test_sessions.py::test_one_state_of_every_cell_equals_the_whole_library`` (one
       state of each of the eight cells, whose ``STATE`` line loading the copy equals, at
       every printed digit, the one loading the kit's whole file),
       ``tests/test_sessions.py::test_section_copy_holds_the_block_with_absolute_paths`` and
       ``tests/test_sessions.py::test_missing_section_or_library_fails_by_name``.

       The report *leakwatch bench* (``leakwatch bench --jobs 2`` on two cores): the tt
       library of eight cells from an empty cache took 25.8 s (budget 30 s), ss_n40C_1v28
       with the tt tables cached 39.2 s (budget 60 s), all 16 corners from an empty cache
       243.7 s (budget 600 s) and again with the cache full 6.7 s. An empty loop session
       loads in 0.567 s of one core with the section's copy and in 9.38 s with the kit's
       whole file.
   * - R49
     - A state table's stamp held the netlist, the options and the measurement code, but not
       the model files, the spinit or ``ngspice -v``. In a copy of the kit with one vth
       parameter changed, ``characterize --cell inv_1`` simulated inv_1 again (the cache key
       does hash the models) and wrote a library of eight cells, seven of them from the old
       models, with exit 0 and no note.
     - wrong figure shipped
     - The stamp of each state table, the rule that a table is current
       (``results.CURRENT_KEYS``) and the library header carry ``models_sha256``,
       ``spinit_sha256`` and ``ngspice_sha256``. The first hashes
       ``libs.tech/combined/sky130.lib.spice`` and every file it includes by content, not by
       path, and the last hashes the output of ``ngspice -v`` (the architecture, revision 5,
       §7.5).
     - ``tests/test_written.py::test_model_spinit_or_ngspice_change_makes_the_other_tables_stale``
       runs four cases on a copy of the kit whose ``libs.tech/combined`` is copied and the
       rest linked. Unchanged, every table is current and the run exits 0. The three changed
       cases are one parameter of ``continuous/parameters_fet_tt.spice`` (``sw_vth0`` of
       nfet_01v8 from 0.0 to 0.01), one more line in the spinit, and another ``ngspice -v``.
       In each, ``characterize --cell inv_1`` names the tables of the seven other cells
       stale with that key, leaves the library as it was and exits 1. The test replaces the
       simulation by made-up values (the ``fake_characterize`` fixture), so it exercises the
       stamp rule and not the models.
   * - R50
     - A written file could hold two ``when`` groups that cover one state. With nand2_1's
       ``B&A`` at 0.5 nW placed before ``A&B``, verify compared 30 values with no miss and
       the weighted mean passed, since the last group won, while OpenSTA 3.1.0 summed both
       and read 126.1 pW for one instance against 1.448 pW.
     - wrong figure shipped
     - ``states.by_state``, through which verify, the weighted mean, ``kit-median`` and the
       bank read a written file, fails by name when a second ``when`` covers a state already
       covered, and when a reachable state has none (the architecture, revision 5, §9).
     - ``tests/test_verify.py::test_two_whens_of_one_state_fail_every_reader`` places a
       ``B&A`` group of each kind (``leakage_power`` and ``leakage_current``) before
       nand2_1's ``A&B`` in the characterised file. verify, ``weighted-mean`` and
       ``kit-median`` each exit 2 with a message that names the file, the cell and both
       ``when`` strings, and write nothing.
       ``tests/test_verify.py::test_two_whens_of_one_state_fail_the_bank`` sums a
       one-instance nand2_1 netlist against the same file, which fails naming both ``when``
       strings. A reachable state with no group has no test of its own.
   * - R51
     - Three mutations survived the suite: the 20 pW cut of the 10 % rule moved to 10 pW
       (dlxtn_2 ``!D&!GATE_N``'s VPWR bound grows from 19.5 fA to 0.556 pA), the kit-median
       count read from the characterised file instead of the released one (the R18 test
       scales dlxtn_2, already over the limit in both), and the gmin bound without its
       source-junction term (the test device's source sat at its bulk).
     - wrong figure shipped
     - Tests only.
     - ``tests/test_verify.py::test_pin_of_a_fifteen_picowatt_state_just_past_ten_percent``
       holds VPWR (1 pA) of a 15 pW state, whose floor lies below a tenth of the bound, to
       10 %: written 0.99 times the bound away it passes and 1.01 times it fails, in both
       directions. A cut at 10 pW would allow 1 pW / VDD.

       ``tests/test_written.py::test_kit_median_counts_from_the_released_file_alone`` copies
       dlxtn_2 into the released file with every state at 1.1 times the kit's value.
       ``released_over_limit`` is 0, while the untouched characterised file prints dlxtn_2
       above 25 %. It stands beside
       ``tests/test_written.py::test_kit_median_counts_a_released_cell_a_thousand_times_too_high``.

       ``tests/test_measure.py::test_gmin_bound_counts_both_junctions`` takes a pfet with its
       drain at 1.7 V, its source on an inner node at 0.4 V and its bulk at 1.8 V. The bound
       at gmin 1e-18 S is 1.5e-18 A with drain and source either way round, where the drain
       junction alone gives 0.1e-18 A.

       Each mutation was applied by hand to a copy of the project and the named tests run
       there. The 20 pW cut moved to 10 pW failed the 15 pW test at 1.01 of its bound. The
       count read from the characterised file failed the test of the released copy scaled
       into the limit, while the thousandfold test still passed. The gmin bound without its
       source term first passed the new test: ``pytest.approx`` allows 1e-12 absolute unless
       told otherwise, which swallowed 1.4e-18 A. Every ``pytest.approx`` of the suite now
       carries ``abs=0`` (and ``rel=1e-6`` where it gave none), and the mutation then failed
       the test. Made exact, one older check failed on the extracted layout: dlxtn_2
       ``D&GATE_N&Q`` reads I(VPWR) 0.300 pA against the architecture's 0.39 pA, taken from
       the kit's SPICE netlist before the extraction. It stays as a strict ``xfail``
       (``tests/test_written.py::test_dlxtn_2_vpwr_against_the_architecture_figure``) and a
       row on ``signoff/pending``.
   * - R52
     - SIGKILL on ``characterize`` after 36 of 104 states kept no cache entry, because
       entries were written after every loop and op of the run. The rerun took the full
       157 s, and the two pool workers went on starting ngspice for 40 s and then hung on a
       pipe. SIGTERM left them too.
     - wrong figure shipped
     - Each cache entry is put as soon as its state's op deck has ended
       (``results.run_round``, ``_simulate`` and ``_op_runs``, called back by
       ``spice.Pool.run``). A block that printed no ``STATE`` line is put once the round's
       loop sessions have ended. The pool's workers and each ngspice process ask the kernel
       to kill them when their parent ends (``prctl`` with ``PR_SET_PDEATHSIG`` in
       ``spice.die_with_parent``) (the architecture, revision 5, §7.5).
     - ``tests/test_killed_run.py::test_killed_run_keeps_the_first_cells_entries_and_leaves_no_process``,
       for SIGKILL and SIGTERM. A run of inv_1 and dfbbp_1 with one worker, started in a
       process group of its own, is killed once inv_1's two entries exist while an ngspice
       of the run is alive. inv_1's two entries are kept, dfbbp_1 has fewer than twenty, and
       no live process of the group is left (polled 20 times, 0.1 s apart). After SIGKILL
       the rerun simulates only the dfbbp_1 states that had no entry, and exits 1 because
       the six other cells have no table. In a copy of the project, workers without
       ``die_with_parent`` failed both cases. ngspice without it passed them with 100 polls,
       because a worker's death closes its pipe and ngspice ends at its next write, and
       failed both with 20 polls while a model load took 6 s. Since the section copy cut the
       load to about 0.2 s, an orphaned ngspice ends within the poll anyway, so the test no
       longer tells that mutation apart.
   * - R53
     - ``verify`` and ``weighted-mean`` printed ``misses = 1`` and exited 0, so a script
       that reads the status took a corrupted file as good.
     - wrong figure shipped
     - Both commands exit 1 on a miss and 2 when they cannot run (the architecture,
       revision 5, §9).
     - Exit 1 on a miss:
       ``tests/test_verify.py::test_weighted_mean_catches_a_cell_just_past`` (dfrtp_4's
       ``cell_leakage_power`` at 1.00099 times its value exits 0, at 1.00101 times exits 1
       and names dfrtp_4), ``tests/test_verify.py::test_verify_catches_an_inverted_pin``
       (nand2_1's ``A&B`` and ``!A&B`` swapped, at least four misses) and the file without
       its probability line of R54.

       Exit 2 on a file that cannot be read:
       ``tests/test_verify.py::test_garbled_written_file_fails_by_name`` (a garbled ``when``
       and a missing ``pg_current``, for both commands), the doubled ``when`` of R50 and
       ``tests/test_written.py::test_garbled_probability_line_fails_the_weighted_mean``.

       With the new status signoff's fault group caught none of the three faults on a clean
       clone: it takes a bench that exits 1 as one that printed no figure. The benches
       therefore run ``verify --bench`` and ``weighted-mean --bench``, which print the same
       figures and exit 0 on a miss
       (``tests/test_verify.py::test_weighted_mean_catches_a_cell_just_past`` runs both), and
       the next clean-clone run of ``.ci/run`` caught all three faults in both variants.
   * - R54
     - ``characterize --probability A=0 --cell inv_1`` wrote a file that failed the
       weighted-mean check, and ``weighted-mean --probability A=0`` then failed nand2_1
       (1202 %), because a bare pin applied to every cell.
     - wrong figure shipped
     - ``--probability CELL:PIN=P`` sets one cell's input, a bare ``PIN=P`` sets it for
       every cell of the run that has the pin, and the cell form wins
       (``probability.cell_probabilities``). The header records a line ``input
       probabilities of <cell>: ...`` for each cell given one, and ``weighted-mean`` reads
       them from the file it checks. It has no ``--probability`` any more (the
       architecture, revision 5, §8.1).
     - ``tests/test_written.py::test_weighted_mean_reads_each_cells_probabilities_from_the_file``
       writes ``inv_1:A=0.2`` while nand2_1 keeps 0.5 on both inputs. Each
       ``cell_leakage_power`` follows its own cell's weights and the file passes, and the
       same file without the line fails with exit 1 naming inv_1.
       ``tests/test_written.py::test_a_bare_probability_reaches_every_cell_with_the_pin``
       gives ``A=0.2`` with ``nand2_1:B=0.9`` and finds A=0.2 recorded for inv_1 and A=0.2,
       B=0.9 for nand2_1.
       ``tests/test_written.py::test_garbled_probability_line_fails_the_weighted_mean``
       writes five bad lines (a probability of 1.2, no ``=``, no colon, a pin the cell lacks,
       a cell the file lacks), each failing with exit 2 and one line naming the file. No
       test gives one pin in both forms.
   * - R55
     - One truncated cache entry stopped every later run with exit 2, and ``--no-cache``
       did not overwrite it.
     - wasted budget
     - An entry that does not parse is a miss. A note on stderr names it, the block runs
       again and its entry is replaced. ``--no-cache`` (``cache.Cache(read=False)``) reads
       no entry and writes fresh ones (the architecture, revision 5, §7.5).
     - ``tests/test_cache.py::test_unreadable_entry_is_a_miss_that_runs_again_and_is_replaced``
       damages one of inv_1's two entries in five ways: cut in half, another key, a field
       missing, neither a result nor an error, and bytes that are neither UTF-8 nor JSON.
       Each time the note names the entry, one loop session runs that block alone, and the
       new entry equals the old one in full, its ops included. Before R56 the test compared
       the transient's line only, because an op solved beside a deck-mate differed in the
       last digits from the same op solved alone.
       ``tests/test_cache.py::test_no_cache_reads_nothing_and_writes_fresh_entries`` marks
       every entry with a hold of -1, still readable, and a run with ``read=False`` simulates
       again and rewrites each entry with its real hold.
   * - R56
     - A state's op depends on its deck-mates. After one entry was deleted, edfxtp_1
       ``CLK&!D&DE&Q`` was solved alone and its power moved from 1.42487e-11 to
       1.42478e-11 W, and 16 edfxtp_1 instances together differed from each alone in all 32
       currents, by up to 1.4e-4. The written value depends on what the cache held.
     - wrong figure shipped
     - An op deck per state (the architecture, revision 5, §7.2). ``decks/op_check.sp`` and
       ``decks/op_point.sp`` hold one instance of one state per (cell, state, section),
       looping over the section's corners at which the state is asked for. Each corner after
       the first moves the supply and every node's seed (``.param seed<k>``,
       ``.nodeset v(node)={seed<k>*vdd}``) by ``alterparam`` and ``reset``, then sets
       ``option temp`` and the tolerances again, because ``reset`` drops them.
     - ``tests/test_sessions.py::test_state_value_does_not_depend_on_what_the_cache_held``
       (dlxtn_2 at tt_025C_1v80 and tt_100C_1v80 from an empty cache, then with one state's
       entry removed at each corner in turn, every value equal at every digit),
       ``tests/test_cache.py::test_second_run_reads_every_block_and_runs_nothing`` (a full
       cache gives the same ops),
       ``tests/test_dfrtp_4.py::test_r56_op_deck_holds_one_instance_and_moves_it_between_corners``,
       ``tests/test_dfrtp_4.py::test_r56_one_op_session_a_state_solves_it`` and
       ``tests/test_measure.py::test_each_state_has_an_op_deck_of_its_own``.
   * - R57
     - A read-only build folder gave a 20-line traceback, ``verify --cell X`` checked that
       the file holds X but simulated every cell, ``make characterize`` started one worker
       per core with no way to set fewer, a cell's own failed state was not printed when the
       line about missing tables was, and a garbled ``when`` named neither file nor cell.
     - other
     - A folder that cannot be made or written is one line naming the path, and for
       ``characterize`` the cells not written (``cli.main``). ``verify --cell`` simulates the
       cells named and no other. ``make characterize JOBS=N`` passes ``--jobs N`` on.
       ``characterize`` prints each ``failed:`` line of its cells before the line about
       missing or stale tables. ``states.by_state`` names the file and the cell of a garbled
       ``when`` (the architecture, revision 5, §17).
     - ``tests/test_cli.py::test_build_folder_that_cannot_be_made_is_one_line`` and
       ``tests/test_cli.py::test_reports_folder_that_cannot_be_made_is_one_line`` put the
       build folder of ``characterize`` and the reports folder of ``kit-median`` under a
       regular file, because the tests run as root, where a read-only mode does not stop a
       write. Each exits 2 with one line naming the path, and ``characterize`` ends it with
       ``not written: inv_1`` and writes no library.
       ``tests/test_verify.py::test_verify_of_one_cell_simulates_that_cell_alone`` (10
       comparisons, and inv_1's netlist alone in the build folder).
       ``tests/test_cli.py::test_make_passes_jobs_on`` (``make -n characterize JOBS=3``
       shows ``--jobs 3``, and no ``--jobs`` without JOBS).
       ``tests/test_cli.py::test_transient_past_its_count_of_time_points_fails_by_name``
       (inv_1's two ``failed:`` lines come before the line about the other cells' missing
       tables). ``tests/test_cli.py::test_kit_median_garbled_when`` (one line naming
       ``A&&``, the file and the cell).
   * - R58
     - The README was 20 kB, cited the architecture's revision, sections and check numbers,
       which a user does not have, gave the kit-timing recipe without its 110 warnings and
       the switching power that drops to zero, left ``--kit``, ``--build``, ``--out`` and
       ``--limit-pct`` out of the command table, and described the ``state`` column wrongly.
     - other
     - ``README.md`` is rewritten for a user who has only the repository, and the method in
       full is in ``doc/method.md`` (the architecture, revision 5, §18).
     - No test. The review's check is a reading by a new user.
   * - R59
     - signoff only notes a locked corner with no ``lib``, and rejects the pending row
       ``leakwatch:liberty:<corner>/present`` that its help names for a dropped corner
       ("nothing fails under the pending row"), so with 16 corners in the lock an unbuilt
       corner fails nothing.
     - blocks a release
     - ``signoff/leakwatch.limits.toml`` is the lock copied, with the 16 shipped corners and
       the rows of verify, the weighted mean and the bank. A locked corner that is not built
       keeps an ``unbuilt:corner:`` row on ``signoff/pending``, its reason starting with
       ``tool:`` (the architecture, revision 5, §15). Since the corners issue every locked
       corner has its ``lib`` in ``signoff/leakwatch.toml``, and no ``unbuilt:corner:`` row
       remains.
     - ``tests/test_locked_corners.py``: every locked corner has a ``lib`` in
       ``signoff/leakwatch.toml`` or such a row, never both. A copy with the row of
       ss_n40C_1v28 dropped fails, and so do a row beside tt_025C_1v80's ``lib``, a row
       without ``tool:``, a row or a ``lib`` of no locked corner, and a lock with no corner.
   * - R60
     - At ss_n40C_1v28 the KCL sum over the four pg pins reaches 1.0 to 1.5 fA in four
       dfbbp_1 and three sdfxtp_1 states written from settled transients (floor 1 fA),
       though no input of the eight cells touches a diffusion. inv_1 ``!A`` and three
       nand2_1 states draw 0.06 to 0.11 fA and fail the gmin bound at gmin 1e-18 S.
     - blocks a release
     - Kirchhoff's law over every source. ``measure.kcl`` sums the four pg currents and every
       input's current, within the floor, and the op deck prints each input's current. The
       options study (``leakwatch options-study``, ``leakwatch/study.py``) runs every state
       of the eight cells at each section's (-40 C, 1.28 V) and (100 C, 1.95 V) with the
       chosen options, then with gmin, abstol, reltol and vntol divided by ten and ``itl1``
       times ten, one at a time, and reports every failure and every move past 0.1 % or the
       floor. Neither the floor nor the bound moves (the architecture, revision 5, §7.4).
     - ``tests/test_measure.py::test_kcl_counts_every_input``,
       ``tests/test_measure.py::test_kcl_of_the_written_op_counts_its_inputs`` and
       ``tests/test_study.py``.

       The probes that chose gmin 1e-20 S are the report *Options probes*, written by hand
       from the runs' failure lines. The report *Options study* gives the result with the
       chosen options: no failure and no move at any 100 C point, 9 to 18 of the 104 states
       failing at each -40 C point, and at most four moves a point just past the allowance,
       the largest 1.28 times the allowed.

       At ss_n40C_1v28 no state fails the gmin bound any more. Ten states there still fail
       Kirchhoff's law and eight settle nowhere, each named on its ``present`` row of
       ``signoff/pending``, so the review's run with no KCL failure at that corner is not
       met.
   * - R61
     - The kit's older model set (``libs.tech/ngspice``) does not reproduce the kit's tt
       tables either: medians dfbbp_1 30.7 %, sdfxtp_1 37.5 %, edfxtp_1 54.0 %, dlxtn_2
       25.9 %, sdlclkp_1 44.9 % and dfrtp_4 78.4 %, and every sequential op falls back at
       tt. Release R1 is held by the models.
     - blocks a release
     - None in the project. The cells stay listed with their medians, and the older set is
       the watch's model-change case, which moves the states by -49 to +8 % (the
       architecture, revision 5, §9 and §11).
     - The six ``leakwatch-released:`` rows on ``signoff/pending`` give each cell's median.

       not yet: the watch's model-change test comes with the watch (``unbuilt:watch``).
   * - R62
     - An op deck that loops over a section's corners cannot tie a fallback note to its
       corner. ngspice writes its fallback notes to stderr unbuffered and its echoes to
       stdout through a buffer, so in a merged log a later corner's notes came first or
       inside an earlier corner's block (inv_1 over three corners, the middle one forced off
       Newton). Read by position, a good op is voided and a fallback written, and read per
       deck, one -40 C fallback voids all eight ss corners.
     - wrong figure shipped
     - stdout unbuffered and merged, an echoed marker before every op and ``tran``, and a
       note belongs to the last marker before it (the architecture, revision 5, §7.2).
     - ``spice.run_deck`` runs ngspice under ``stdbuf -o0 -e0`` with stdout and stderr
       merged, and every op and ``tran`` is preceded by an echoed marker (``BEGIN <corner>``,
       ``BEGIN <corner> tight``, ``BEGIN <corner>.<state>``). A note or an error belongs to
       the last marker before it.

       ``tests/test_measure.py::test_r62_fallback_at_the_middle_corner_voids_that_corner_alone``
       (``tests/cases/dlxtn_2_ss_three_corners.txt``, recorded by
       ``tests/cases/record_runs.py``: dlxtn_2 ``D&!GATE_N`` over ss_100C_1v60, ss_n40C_1v28
       and ss_100C_1v40, where Newton fails at the middle corner only) and
       ``tests/test_measure.py::test_r62_a_note_after_the_last_marker_belongs_to_that_point``.
   * - R63
     - A gate cell that fails at one corner cannot be listed. inv_1 ``!A`` fails the gmin
       bound at ss_n40C_1v28 and the six cells of use case 1 are out of every released
       file, so the released ss_n40C_1v28 file holds no cell, signoff fails the empty
       library and the ring gate fails. A dfbbp_1 KCL failure there takes it out of the
       bank's file.
     - blocks a release
     - A cell failing at one corner leaves that corner's files with a ``present`` row naming
       the failure. Gate benches judge the cells present and fail only where an absent cell
       has no row, and a corner whose released file would be empty loses its ``lib`` and
       keeps an ``unbuilt:corner:`` row (the architecture, revision 5, §15).
     - A cell that fails at a corner leaves that corner's files and stands on
       ``signoff/pending`` as ``leakwatch:liberty:<cell>/<corner>/present`` with its failures
       and figures: 33 rows, all at -40 C corners (dfbbp_1, sdfxtp_1, edfxtp_1, dlxtn_2,
       sdlclkp_1, dfrtp_4 and nand2_1). The six cells held out of the released files for
       their kit median stand as one row each,
       ``leakwatch-released:liberty:<cell>/*/present``. inv_1 passes at every corner, so no
       released file is empty and no corner loses its ``lib``.

       What stands in for the review's tests is signoff's own liberty check, which judges
       each absent cell against its row in both signoff runs of ``make test``, and
       ``tests/test_verify.py::test_verify_of_the_released_file``, which runs verify on a
       file with six cells absent. The gate benches run at tt_025C_1v80, where every cell is
       present. No project test of a gate bench with an absent cell at another corner exists
       yet, because no gate bench runs elsewhere yet.
   * - R64
     - The watch's older model set has no section copy of its own. Sharing
       ``build/models/<section>.lib.spice`` with the combined set lets a watch run overwrite
       the copy under a characterisation, and the older set's whole file loads in 17.0 s
       (its tt section 2.6 s).
     - wrong figure shipped
     - The copy lives under a folder named by the source's digest, written once by rename
       (the architecture, revision 5, §3).
     - ``sections.section_copy`` writes under
       ``build/models/<first 12 hex of the library's SHA-256>/``, once, by a temporary name
       and a rename.
       ``tests/test_sessions.py::test_two_model_libraries_keep_separate_copies``.

       not yet: a characterisation beside a watch run comes with the watch
       (``unbuilt:watch``).
   * - R65
     - The corner box of -40 to 100 C rejects the training grid's 110 and 125 C points and
       every query that the surrogate and the watch must report as model or fit
       extrapolation (``watch --corner tt_150C_1v80`` exits 2).
     - blocks a release
     - Direct runs accept -40 to 125 C and 1.28 to 1.95 V, and ``predict`` and ``watch``
       accept any corner that parses and mark extrapolation (the architecture, revision 5,
       §17).
     - ``kit.check_corner`` takes a shipped corner or a section's point at 1.28 to 1.95 V and
       -40 to 125 C. ``tests/test_cli.py::test_corner_outside_the_shipped_box`` (1.27 V, 1.96
       V, 126 C and -41 C, among others, exit 2) and
       ``tests/test_kit.py::test_corner_at_the_edge_of_the_box_of_direct_runs``
       (tt_125C_1v95, sf_n40C_1v28, fs_110C_1v85 and ff_125C_1v28 accepted).

       not yet: ``predict`` at 150 C comes with the surrogate (``unbuilt:surrogate``).
   * - R66
     - The CI budget left out signoff's fault builds. Each of the three writer faults
       rebuilds in a clean and a patched copy in both variants (12 builds, 4 more for fault
       4), and if a copy misses the cache every build characterises 16 corners again, up to
       60 minutes for the six patched copies alone. A locked row without corners makes
       verify run at all 16 corners.
     - wasted budget
     - A writer fault's build rewrites the libraries from the copied state tables
       (``leakwatch write``), a test holds that a copy at another path reuses every entry,
       verify's locked row names its three corners, and §16 sums the budget to about 41 of
       60 minutes (the architecture, revision 5, §16).
     - ``leakwatch write [--corner C]... [--limit-pct N] [--build DIR] [--out DIR] [--kit K]``
       rewrites both libraries of every corner (default every shipped one) from the state
       tables alone and simulates nothing. It still extracts the netlists in one Magic run to
       tell the tables current. The three ``[[fault]]`` entries of ``signoff/leakwatch.toml``
       build with ``python -m leakwatch write``.
       ``tests/test_sessions.py::test_write_rewrites_both_files_from_the_tables_alone`` and
       ``tests/test_sessions.py::test_copy_of_the_build_elsewhere_reuses_every_entry``.
       ``.ci/run`` prints each step's wall time.

       The copied lock's ``verify_misses`` row names tt_025C_1v80 alone, so verify runs at
       that corner only.
   * - R67
     - A run without the kit's spinit (``set ngbehavior=hsa``) reads inv_1 ``A`` at
       ff_100C_1v95 as 478.8 pW against 373.1 pW with it (nand2_1 ``A&B`` 952.2 against
       740.8 pW), while tt_025C_1v80 is unchanged. A run that reads only ngspice's stdout
       misses its fallback notes, which go to stderr (nand2_1 ``A&!B`` at ss_n40C_1v28 read
       2.19 pW from a fallback against 6.9e-5 pW settled).
     - wrong figure shipped
     - Every deck runs with the kit's spinit, whose digest is in the stamp and the
       fingerprint (R49). Notes are read from the merged stream (R62), and the watch names a
       changed spinit (the architecture, revision 5, §11).
     - The spinit digest is in the stamp, and the spinit case of the R49 test makes the other
       tables stale. Every deck runs with the kit's spinit copied as ``.spiceinit``
       (``spice.run_deck``), under ``stdbuf -o0 -e0`` with stdout and stderr merged into one
       pipe, and each note is tied to its point by the markers of R62.

       not yet: the watch's spinit case comes with the watch (``unbuilt:watch``).

Faults that must fail
---------------------

Each fault of the architecture's table of faults is a patch under ``tests/faults/`` whose
first lines say that it is a deliberate test bug. signoff applies it to a copy of the project,
rewrites the libraries of every corner from the copied state tables with
``python -m leakwatch write``, which simulates nothing, and runs the named row of the
specification, which must then fail. Both signoff runs of ``make test``
run all three.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - fault
     - patch
     - caught by
   * - one pin inverted in a ``when``
     - ``tests/faults/when_pin_inverted.patch``: nand2_1 ``A&B`` (5.414 pW) and ``!A&B``
       (0.2048 pW) written under each other's ``when``
     - ``verify_misses`` (check 9.3); the same swap on a written file is
       ``tests/test_verify.py::test_verify_catches_an_inverted_pin``
   * - nW values labelled pW
     - ``tests/faults/nw_labelled_pw.patch``
     - ``verify_misses`` (check 9.3)
   * - ``cell_leakage_power`` written as the worst state
     - ``tests/faults/cell_leakage_worst_state.patch``
     - ``weighted_mean_misses`` (check 9.4); a cell just past 0.1 % is
       ``tests/test_verify.py::test_weighted_mean_catches_a_cell_just_past``
   * - dominant off NMOS of dfrtp_4 at twice its length
     - not yet: comes with the watch (``unbuilt:fault:dfrtp_4_length_doubled``)
     -

Cases from the second reading of the plan
-----------------------------------------

The section *Second reading, and architecture revision 3* of the design review found five
cases in revision 2, R13 to R17. Three are fixed, and two are met by ``leakwatch verify``
while their other checks wait for parts of later build steps.

- **R13, the bank and the kit median.** A cell that misses its kit median leaves the
  released tt file, and a bank mapped from that file could then not meet its 1 % gate.
  Every cell of the six misses. Fixed: the bank maps from the characterised tt file
  (``tests/test_bank.py::test_every_dfflibmap_cell_mapped_from_the_characterised_file``),
  and its 1 % gate covers the whole bank.
- **R14, a slow inner node.** A node with a time constant far beyond the hold barely
  moves within it, and the slope test alone would call the state settled. Fixed by the
  seeded op deck, whose confirmed op is the written value since revision 4, with a
  transient that must approach it
  (``tests/test_measure.py::test_r14_transient_stopped_short_writes_the_op_it_approaches``
  and ``tests/test_measure.py::test_r14_transient_stopped_short_that_stalls_fails``).
- **R15, tenths of a pW at cold corners.** The 1 pW part of the bound passes any value of
  a state that draws tenths of a pW. The rule is that checks 9.2, 9.3 and 9.6 also hold
  values below 20 pW within 10 %, with points below 0 C. Check 9.3 holds it
  (``tests/test_verify.py::test_power_below_twenty_picowatts_just_past_ten_percent``);
  checks 9.2 and 9.6, with their cold points, stand in the rows ``unbuilt:loop_vs_single``
  and ``unbuilt:heldout``.
- **R16, a miss at tt shipped at other corners.** A cell left out at tt would still be
  written at corners with no kit median. Fixed, as the release rule of the writer
  (``tests/test_written.py::test_cell_missing_at_tt_leaves_every_released_file`` and
  ``tests/test_written.py::test_cell_within_the_limit_is_released_everywhere``).
- **R17, swapped pg pins.** A swap of VPWR and VPB in ``leakage_current`` leaves
  ``leakage_power`` as it was, and the surrogate had no source for VNB and VGND. The rule
  is that verify and gate 9.6 compare each ``pg_current`` with sign and unit, and that the
  surrogate fits all four pg pins and closes Kirchhoff's law. Verify holds it
  (``tests/test_verify.py::test_swapped_vpwr_and_vpb_fail_with_the_same_power``); the
  surrogate and gate 9.6 stand in the rows ``unbuilt:surrogate`` and ``unbuilt:heldout``.
