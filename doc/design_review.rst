Review table of the design review
=================================

The tables below are the project's own record of the findings R1 to R47 of *Design review
of architecture revision 1* and its later sections *Second reading, and architecture
revision 3*, *Review of revision 3*, *Review of the surrogate change (R26)* and *Review of
the first landing (revision 4)*. Each row gives the failing case with the review's figures,
its severity, the fix in the architecture, and the test or run that shows it, or the row on
``signoff/pending`` that will bring it. The project stands after step 4 of the build order
(the architecture, revision 4, §1): all eight cells are simulated at tt_025C_1v80 on the
kit's layout as extracted by Magic, with the per-block cache, ``leakwatch bench``, checks
9.3 and 9.4, faults 1 to 3 and the OpenSTA bank. Rows R1 to R32 cite the section of
revision 3 where their fix was first written; revision 4 keeps those fixes.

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

       At ss_n40C_1v28 the report *leakwatch bench* wrote every state of edfxtp_1,
       dlxtn_2, sdlclkp_1 and dfrtp_4. In ``leakwatch characterize --corner ss_n40C_1v28
       --cell dfbbp_1 --cell sdfxtp_1`` every state of those two reached its target, and 4
       dfbbp_1 states and 3 sdfxtp_1 states then failed the KCL check
       (``unbuilt:corner:ss_n40C_1v28``).

       not yet: that corner's files come with the corner.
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

       not yet: the study's table comes with the gmin study (``unbuilt:gmin_study``).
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
       ``tests/test_cache.py::test_changed_threshold_runs_again`` and
       ``tests/test_cache.py::test_garbled_entry_fails_by_name``.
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
     - The report *leakwatch bench* (``reports/bench.md``, made by ``leakwatch bench --jobs
       2`` on two cores) measures the eight built cells at tt_025C_1v80 and ss_n40C_1v28.
       A looped dfrtp_4 state costs 0.50 s of one core at tt and 0.58 s at ss, its one
       model load included, and a fresh ngspice process per state 5.9 s and 9.3 s. With
       the ops, dfrtp_4 runs 0.84 states per core-second at tt and 0.086 at ss, where most
       of its ops fall back and run again alone (R44); the slowest cell is dfbbp_1, 10.2 s
       a state at tt and 13.5 s at ss, whose ops fall back at tt too.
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
       ``tests/test_cache.py::test_second_run_reads_every_block_and_runs_nothing``. The op
       deck runs per cell and corner, each instance seeded from its own block's
       transient, so an entry holds only what its own block made; the op deck of a
       section's corners in one session stays for the training grid's sweep.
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
     - After the transient a seeded op deck, one per (cell, section) since R24, must hold
       the stored state and every pg current within 0.1 %, or the hold grows. The seed is
       explicit, because ``op`` in the loop's session does not start from the transient
       (the architecture, revision 3, §7.2).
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
       allow. One op deck per (cell, section) loops over the section's corners, 40 loads
       for the grid (the architecture, revision 3, §7.2 and §16).
     - Met for the eight built cells. In the report *leakwatch bench* (``leakwatch bench
       --jobs 2``) no state of any of them needed the 100 s hold at tt_025C_1v80 or at
       ss_n40C_1v28, and the op deck of each cell and corner loads the
       models once for all its states
       (``tests/test_dfrtp_4.py::test_r24_one_op_session_solves_every_state``). The holds
       are ``measure.HOLDS``, asserted in
       ``tests/test_measure.py::test_thresholds_are_finite_and_positive``.

       not yet: the op sweep over a section's corners in one session comes with the
       training grid (``unbuilt:training_grid``).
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
     - The report *leakwatch bench* (``leakwatch bench --jobs 2``) measures the -40 C
       writes at ss_n40C_1v28: a looped state of the six sequential cells costs 0.40 to
       0.98 s of one core there, its model load included (0.38 to 1.2 s at tt), but with
       the ops 7.9 to 13.5 s (1.0 to 10.2 s at tt), since most cold ops of the flops
       fall back and run again alone (R44). In ``leakwatch characterize --corner
       ss_n40C_1v28 --cell dfbbp_1 --cell sdfxtp_1`` the ops of all 16 written dfbbp_1
       states and of 26 of the 29 written sdfxtp_1 states fell back, and those states
       were written from their settled transients.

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
       ``tests/test_second_route.py::test_nand2_1_values_of_the_extraction`` (0.0176 pW,
       the review's 0.0177 pW within 5 %) and
       ``tests/test_second_route.py::test_inv_1_off_nfet_at_minus_40_c`` (inv_1 ``!A``
       below 1 fA on VPWR at ss_n40C_1v28 and tt_n40C_1v80). Both signoff runs of
       ``make test`` use ``parasitics = "c"``.
   * - R34
     - An op that Newton does not solve from the seed falls back to gmin stepping, source
       stepping or "Transient op", which ignores the seed, and a first probe took the
       fallback for the answer.
     - wrong figure shipped
     - Every op log is read. A fallback note means the seed was not used, the value is
       never written or compared, and each instance of that deck runs again alone. A
       second op at a tenth of reltol and vntol must be solved from the seed too (the
       architecture, revision 4, §7.2 and §7.4).
     - ``tests/test_measure.py::test_fallback_notes``,
       ``tests/test_measure.py::test_r34_r44_fallback_in_a_shared_op_deck_voids_every_instance``
       (a recorded dlxtn_2 op log at ss_n40C_1v28 with "Transient op"),
       ``tests/test_measure.py::test_tightened_op_just_past_a_tenth_of_a_percent``.

       not yet: the options study of all four tolerances at the coldest points comes with
       the gmin study (``unbuilt:gmin_study``).
   * - R35
     - A floor of 2e-16 A lies below what the solver leaves unbalanced over the four pg
       pins of a cold state, so KCL fails there.
     - blocks a release
     - Floor = the larger of 1e-3 of the largest pg current and 1e-15 A (the architecture,
       revision 4, §7.2).
     - ``tests/test_measure.py::test_floor_absolute_part``,
       ``tests/test_measure.py::test_kcl_absolute_floor`` and
       ``tests/test_second_route.py::test_pin_without_a_path_stays_below_the_floor``.

       not yet: KCL on a recorded ss_n40C_1v28 op of every state comes with that corner
       (``unbuilt:corner:ss_n40C_1v28``).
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
     - A corner is a shipped name or a section's point inside the shipped box, and each
       session stops by a count (the architecture, revision 4, §17).
     - ``tests/test_cli.py::test_corner_outside_the_shipped_box`` (``tt_025C_9v99``,
       ``tt_200C_1v80`` and ``ss_n45C_1v28`` exit 2 with nothing written, no netlist
       included) and
       ``tests/test_cli.py::test_transient_past_its_count_of_time_points_fails_by_name``
       (with a limit of 20 time points every inv_1 state fails naming cell, section and
       state; the limit is 20,000, against 90 to 172 points for a state of the three cells
       at tt).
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
     - A fallback note in a deck voids every instance in it, and each runs again in a deck
       of its own (the architecture, revision 4, §7.2).
     - ``tests/test_measure.py::test_r34_r44_fallback_in_a_shared_op_deck_voids_every_instance``
       and ``tests/test_measure.py::test_fallback_sends_each_instance_to_a_deck_of_its_own``
       (the recorded dlxtn_2 sessions at ss_n40C_1v28: one shared deck, then six decks of
       one instance).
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
       (the recorded dlxtn_2 run at ss_n40C_1v28: two states from their confirmed ops, four
       from their settled transients),
       ``tests/test_measure.py::test_fallback_writes_the_settled_transient_and_says_so``,
       ``tests/test_measure.py::test_settled_transient_move_just_past_a_tenth_of_a_percent``
       and ``tests/test_measure.py::test_transient_still_moving_without_an_op_fails``.
       ``itl1`` is 1000 in the options.

       not yet: the choice of ``itl1`` across corners comes with the gmin study
       (``unbuilt:gmin_study``).

Faults that must fail
---------------------

Each fault of the architecture's table of faults is a patch under ``tests/faults/`` whose
first lines say that it is a deliberate test bug. signoff applies it to a copy of the project,
rewrites the libraries from the cached runs (``python -m leakwatch characterize``) and runs
the named row of the specification, which must then fail. Both signoff runs of ``make test``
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
