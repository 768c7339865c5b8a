Design review
=============

The first review of the plan found eight cases, a second review six more, and a review of the changed plan five
more. Characterising the in/out pads found rows 20 to 26, and fitting the driver and receiver models found rows 27
to 32. Rows 33 to 41 come from the review of the plan's third change, each with the part that it changes. Running
the solver on the committed models found rows 42 and 43, and rows 44 and 45 follow from them. Rows 46, 50 and 51
come from the review of the plan's fourth change and are covered by the transistor playback of the CI sample. Rows
52 to 55 come from a trial of the tool with interrupts, narrowed runs and damaged inputs, and rows 61 to 64 from a
trial of the playback as a new user would run it. Row 65 comes from a trial of the written Liberty in OpenSTA
and on one timed path. Rows 56 to 60 belong to the output-stage driver, which is not
built yet. Each row gives the failing case, its severity, the fix or
the reason for none, and the test or run that covers it. A part that does not exist yet is marked "not built yet", and its key in
``signoff/pending`` names the part that will cover the case.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Sources written as V_0/s plus a ramp start the line uncharged, so a 10 mm victim's delay is 20% short at
       k = 1 and a victim held high reports its own start-up as a glitch.
     - serious
     - The network starts at its DC point, and only the ramp term is transformed.
     - ``test_falling_aggressor_on_10_mm_against_a_ladder_started_at_dc`` (within 1% of a 128-segment ngspice
       ladder), ``test_held_high_victim_with_a_quiet_aggressor_stays_at_iovdd``
   * - 2
     - One RC driver model over 0.1 to 20 pF misses the 50% crossing by up to 21% and can give right-half-plane
       poles.
     - serious
     - Thevenin parameters per slew and load, taken at the line's effective capacitance. The characterisation
       already records the 10%, 50% and 90% crossings of every grid point for that fit.
     - ``tests/test_driver.py``; the drivers bench at every midpoint of every pad and corner in the full run
       (doc/results.md) and on its CI sample (rows driver_delay and driver_points)
   * - 3
     - A quiet victim modelled with the switching resistance overstates the glitch of CI point 5 by 0.128 V.
     - serious
     - R_hold per pad, state and corner for every quiet line.
     - ``opxtalk.pads.characteristic.r_hold`` on ``models/characteristics_CORNER.csv``, with its bridge check in
       ``tests/test_characteristic.py`` and ``opxtalk drivers``; the xtalk bench's glitch row against the transistor
       playback of the CI sample
   * - 4
     - A mutual conductance of 1 mS/mm ties the lines together at DC, so critical k has no bracket.
     - serious
     - g_m,ref = 1 uS/mm, static offset reported, critical k evaluated at k = 0 first.
     - ``data/workloads.toml`` through ``opxtalk.xtalk.workloads.G_M_REF``; ``test_static_offset_of_a_mutual_conductance_divider``
       and ``test_victim_that_settles_below_half_swing_has_no_transition``. Critical k is not built yet
       (``opxtalk-spec:sweep:critical_k``).
   * - 5
     - The pads' two edges are nearly balanced, so the wrong-edge fault cannot fail the xtalk delay row.
     - serious
     - One R_sw function, and the fault must fail the drivers row and a ten-to-one unit test.
     - the [[fault]] wrong_edge_resistance against the row driver_delay (doc/results.md gives what it produced);
       ``test_r_sw_reads_the_edge_asked_for``; the solver's ten-to-one test
       ``test_each_edge_is_driven_by_its_own_resistance`` (``[[fault]]`` ``wrong_edge_resistance_solver``)
   * - 6
     - The RC step bound from 0.1 RC fails on the fourth-order truncation, and the diffusion row is a
       semi-infinite line.
     - moderate
     - Bound from 0.2 RC plus the 50% point, and missed rows listed with their figures.
     - ``tests/test_rc_step.py``. The series solution and Sakurai's row agree within 0.0012 V_0 from 0.2 RC and the
       50% point lies at 0.37867 RC. The lumped, two-port and diffusion rows are listed misses
       (``opxtalk-spec:solver:rc_step:*``).
   * - 7
     - Playback at a 5 ps step takes 27 s a run, which puts the faults far over the CI budget.
     - serious
     - Playback at the step that the step test allows for each workload (row 13), with a cache in ``build/cache``
       keyed by the deck, every file that ngspice reads for it and the ngspice version. A solver fault reruns the
       xtalk bench on the cached transistor runs in seconds.
     - ``tests/test_cache.py``; the step test; the ``[[fault]]`` entries ``aggressor_edges_swapped_playback`` and
       ``coupling_off_by_1000_playback``; the measured CI time in the closing note
   * - 8
     - The full characterisation was sized with an Out cell's 56 runs for every cell.
     - moderate
     - The run count was restated. The first two cells and three corners took the time given in the closing
       note of the work that built them.
     - ``opxtalk all``
   * - 9
     - Push-out has no bound of its own, so a zero, halved or reversed push-out passes the delay rows.
     - serious
     - The locked row xtalk_push_out bounds the push-out at 5% of the push-out or 2 ps.
     - the xtalk bench (row xtalk_push_out) and ``test_push_out_bound_is_5_pct_or_2_ps_of_the_playback``. Point 1
       misses it at the typical corner (doc/results.md), so its table stands in ``signoff/pending``.
   * - 10
     - The accuracy rows are not in the locked limits file, so a row in ``signoff/opxtalk.toml`` could be widened or
       left out and still pass.
     - serious
     - The nine accuracy rows stand in the locked limits file at the specification's figures. ``.ci/run`` fails when
       one is open for a reason other than its missing bench.
     - signoff's lock check; ``opxtalk.benches.accuracy`` and ``tests/test_accuracy.py``; kit_median passes through the
       kitref bench
   * - 11
     - R_hold of a victim held high is a chord from iovdd to V_IH, over 2.7 V where the pull-up is saturated. It is
       2.38 times the chord at a 0.4 V glitch for both the 4 mA and the 16 mA pad, while the held-low chords to V_IL
       and to 0.4 V differ by 9%.
     - serious
     - R_hold is the chord at the depth of the glitch, found by solving again until the glitch moves by less than
       1 mV.
     - ``tests/test_hold_chord.py`` with the receiver model's thresholds; ``opxtalk.pads.characteristic.r_hold`` gives the
       chord at any depth. The xtalk bench's glitch row judges held-high victims against the transistor playback.
       ``test_depth_loop_settles_on_a_saturating_pull_up`` and
       ``test_depth_loop_that_never_settles_is_an_error`` cover the solver's depth loop.
   * - 12
     - At the smallest loads R_sw C is far below the Thevenin ramp, so the three crossings hardly determine R_sw,
       yet R_sw sets how a switching victim on a local line resists the coupled current.
     - serious
     - The fit reports each point's sensitivity to R_sw, and where the crossings cannot resolve it, R_sw comes from
       the pad's DC output characteristic.
     - ``test_a_ramp_led_edge_has_two_fits_and_takes_the_chord`` and the sensitivity tests of ``tests/test_driver.py``.
       The step of R_sw at the switch-over is a listed miss (row 28). The xtalk bench judges CI points 1, 2 and 8,
       whose delays stay within 34% of the bound, while their push-outs miss at one or more corners (doc/results.md).
   * - 13
     - A 100 ps playback step moved a delay by 4.3 ps, twice the 2 ps floor of the push-out row, and playback is
       the reference that the rows judge against.
     - serious
     - The playback step is the largest at which the CI sample stays within a tenth of every bound of a run at half
       that step. That is 8 ps on the local lines, where 32 ps and 16 ps moved point 1's push-out at the slow corner
       by 1.3 times a tenth of its bound, and 100 ps on the long lines.
     - ``tests/test_playback_step.py`` on point 1 at the slow corner and point 7 at the fast corner, the points of
       least margin; the measurement in doc/results.md
   * - 14
     - A bench whose pads are all left out compares nothing and prints an error of zero, which passes every max row.
     - moderate
     - The locked rows driver_points, xtalk_points and path_count set a least number of points, and a dropped point
       is never replaced.
     - the row driver_points and ``test_report_gives_the_worst_in_either_order_and_counts_midpoints``; not built yet
       for paths (``opxtalk:spec:path_count``). The xtalk bench prints the points that remain after the dropped
       tables for the row xtalk_points, and prints no figure when every point is dropped
       (``test_every_point_dropped_leaves_every_figure_out``). The kitref bench fails
       when it compares no entry (``tests/test_kitref.py``).
   * - 15
     - Under the fault "coupling capacitance off by 1000" at CI point 6 the s^8 coefficient of T1 T4 - T2 T3
       cancels to exactly zero in double precision, so the solver refuses the point and the fault is a crash, not
       a catch.
     - serious
     - The denominator is formed per mode, which matched a 60-digit evaluation within 2e-15.
     - ``tests/test_denominator.py`` against rational arithmetic on the eight CI points with and without the
       factor (worst 1.1e-15 relative), a finite glitch with it at every point, and the phase-domain form refused
       at point 6. The fault entry ``coupling_off_by_1000`` fails ``test_glitch_reaches_the_charge_sharing_limit``.
   * - 16
     - A glitch time bound of a tenth of the width fails a correct design on short lines, because a ramp model
       peaks at the ramp's end while a pad's edge peaks mid-edge (83 ps apart at point 2).
     - serious
     - Half-height crossings are compared at every sample point and the peak time only on the long lines. The
       tables give the 1%-flat interval beside each peak time.
     - The solver gives both intervals (``test_glitch_half_height_and_flat_spans_of_a_decaying_step``). Their
       comparison with playback is reported by the xtalk bench at every point and corner (doc/results.md), with
       ``glitch_timing`` and its tests. It drops no table while the source is a single ramp, which put the held-high
       peak of point 2 up to 308% of its allowance off at the fast corner.
   * - 17
     - A fallback for R_sw keyed on the raw move of the crossings never switches on, because t_0 and t_r absorb
       most of the move (0.03 to 0.07 ps left of about 1 ps at 0.1 pF).
     - serious
     - The sensitivity is the residual after refitting, held against a measured resolution from runs at 5 ps and
       2.5 ps.
     - ``test_resolved_r_is_kept_just_above_the_resolution``, ``test_chord_stands_in_just_below_the_resolution`` and
       ``test_fit_of_a_sampled_waveform``; the resolution and the least residual of each corner in doc/results.md
   * - 18
     - The drivers and paths samples had no slack, so one pad that misses at one corner leaves the bench below its
       least number of points.
     - moderate
     - The drivers bench spreads its midpoints over three pads, and the paths bench times two paths per workload
       through different pad pairs.
     - ``test_ci_sample_spreads_over_three_strengths_with_the_16ma_pad_largest_loads``,
       ``test_left_out_pad_drops_its_points_without_replacement`` and the row driver_points; the paths bench is
       not built yet (``opxtalk:spec:path_count``)
   * - 19
     - The CI budget undercounted signoff on five more cells and at a 5 ps playback step reaches about 59 minutes.
       A step test whose reference equals the chosen step compares a cached run with itself.
     - moderate
     - The budget is restated from run counts and then from each landing's measured total. The step test's
       reference is half the chosen step.
     - the measured CI time in each closing note; ``test_figures_hold_at_half_the_step`` asserts that its
       reference step is half the chosen one and that the two decks have different cache keys
   * - 20
     - An in/out pad left floating between two enables of one run was kicked 85 mV past iovdd at 1 pF by its own
       release, so the second enable did not start from a rail.
     - moderate
     - Each enable level has its own run, which starts the pad at the other rail by ``.ic``, and every measured
       edge checks its start level within 1% of the swing.
     - ``test_liberty.py``, the schedule tests and ``test_enabling_high_draws_the_load_charge_and_releasing_draws_little``
   * - 21
     - A disabled pad floats, so three_state_disable has no 50% crossing to measure, and OpenSTA warns on a
       disable group without transition tables.
     - serious
     - The pad is terminated by 5 kOhm to iovdd/2. The delay runs to a move of 10% of the swing and the transition
       is the 10 to 90% time of a ramp with the pad's slope there, as doc/results.md states.
     - the hand calculation in ``test_liberty.py``; the inout bench (row ``inout_arcs``)
   * - 22
     - signoff simulates neither the three-state arcs nor the in/out pads' pad to p2c arcs, and its logic check
       cannot pull an in/out pad's own capacitance to a rail.
     - serious
     - The inout bench runs each such arc afresh between grid points and checks the pad's eight states at DC. The
       logic items stand in ``signoff/pending`` as ``tool:`` rows.
     - ``test_inout.py``; the rows ``inout_arcs`` and ``inout_logic`` at every corner
   * - 23
     - signoff measures no pad pin capacitance of an in/out pad and leaves out every leakage state with c2p_en
       low, without a note.
     - moderate
     - The pad pin is measured by an AC run with the driver off at every corner. The released leakage states are
       the same DC measurement as the states that signoff checks.
     - ``test_capacitance.py``
   * - 24
     - A 30 mA pad at the slow corner had not settled within a 4 ns base window at 0.1 pF.
     - moderate
     - The base window is 6 ns, and a run whose output has not settled stays a failed run.
     - ``test_unsettled_output_is_a_failed_run``
   * - 25
     - The kit's three_state_disable tables do not vary with load and repeat each delay as its transition, so a
       comparison with our disable tables would compare two definitions.
     - minor
     - kitref leaves out three_state_disable tables and says so in its output.
     - ``test_disable_tables_are_left_out_and_enable_tables_compared``
   * - 26
     - ngspice 45 fails every ``deriv`` measure in a ``.control`` block.
     - minor
     - The slope is taken from a ``deriv()`` vector.
     - the hand calculation in ``test_liberty.py``
   * - 27
     - The 16 and 30 mA pads' edges have a shape ratio (t90 - t50) / (t50 - t10) below 1 at middle loads, 0.86 for
       the 16 mA pad falling into 1 pF at the typical corner. A ramp through a resistor gives no ratio below 0.950,
       and two resistances give each ratio between 0.950 and 1, so the crossings cannot tell R_sw there.
     - serious
     - R_sw is the chord of row 33 at every point where it is fast enough for the edge, and t_0 and t_r are fitted
       with it held so that the model keeps the run's 50% crossing and 10 to 90% time. The miss at 10% and 90% is
       written as the fit's error.
     - ``test_a_ramp_led_edge_holds_its_chord_where_the_crossings_would_give_another_r``,
       ``test_shape_no_resistor_can_give_fails``; the drivers bench
   * - 28
     - At 0.1 pF the crossings gave the 16 mA pad a rising R_sw of 528 ohm at the typical corner, because the edge
       into a small load follows the pre-driver and the fit read that rounding as R C. R_sw stepped by up to 971%
       where the chord took over, and the 30 mA output pad falling at the fast corner missed the delay bound by
       104.2% of it at 0.75 pF.
     - serious
     - The chord of row 33 holds at every grid point of every pad and corner, so no table changes source. Every pad
       and edge is in the model, with its worst midpoint at 17.8% of the bound.
     - the drivers bench with ``--every`` at the three corners (doc/results.md)
   * - 29
     - Once the Thevenin ramp is shorter than R C / 4.66 it ends before the 10% crossing, and the three crossings
       lie on one exponential whatever t_r is.
     - minor
     - The fit refuses a shape ratio at the exponential's, and a held fit refuses an R_sw too slow for the edge's
       10 to 90% time.
     - ``test_shape_no_resistor_can_give_fails``, ``test_held_r_too_slow_for_the_edge_fails_just_past_the_limit``
   * - 30
     - ``kit.write_netlist`` wrote the characterisation netlist in place, so a second opxtalk process or a signoff
       bench could truncate it under another process's running ngspice.
     - moderate
     - An unchanged netlist is left alone and a changed one replaces the old file in one rename.
     - ``test_netlist_is_left_alone_when_unchanged_and_replaced_whole_when_not``
   * - 31
     - The probe's V_IL of 0.580 V and V_IH of 0.600 V came from a 10 mV sweep. The input pad switches within
       9.1 mV (0.5842 to 0.5934 V at the typical corner), so a 10 mV step reads either threshold up to 10 mV off.
     - minor
     - The receiver's sweep is refined to 0.1 mV around the switching point, and ``tests/test_hold_chord.py`` reads
       the thresholds from the receiver model.
     - ``tests/test_receiver.py`` (half the step moves no threshold by more than 10 uV)
   * - 32
     - p2c lags a moving pad by about 23 ns, so a ramp of 1 V/us reads V_M 23 mV off the DC figure, over the 10 mV
       bound of the second simulation.
     - minor
     - The ramp runs at 100 V/s, where the lag adds at most 33 uV.
     - ``tests/test_receiver.py``, the ramp check at every corner in ``opxtalk receivers``
   * - 33
     - R_sw solved from the crossings read the pre-driver's rounding into small loads as R C, 500 ohm to 3 kohm where
       the device's chord is 35 to 470 ohm. A line's C_eff lies at 0.1 to 0.4 pF, so on a 10 mm line with the
       coupling grounded the model put the far end up to 405 ps late (317% of the bound, sg13g2_IOPadOut30mA
       falling).
     - serious
     - R_sw is the chord of the switching device from its rail to the receiving pads' V_IL, t_0 and t_r are fitted
       with it held, and the crossings stand in only where the chord is too slow for the edge, which is nowhere on
       the grid. The worst midpoint is 16.8%, 17.8% and 14.9% of the bound at the three corners.
     - ``test_crossings_stand_in_just_past_the_chord_that_is_too_slow``; the drivers bench on the written library;
       the xtalk bench judges the lines
   * - 34
     - The pad pin's capacitance is about 110 fF to 100 MHz but 71 to 82 fF at 1 GHz, so a lumped C_L makes the far
       end of a 1 mm line 12 to 34 ps late against the transistor receiving pad.
     - serious
     - The receiver is a pi with C_L as its total, fitted to the pin's AC admittance from 10 MHz to 10 GHz averaged
       over the swing, and the solver closes each line with it. Its 1 mm delay is within 57% of the tolerance of
       2 ps at every corner, where the lumped C_L is 160 to 606% of it.
     - the receivers bench (rows receiver_pi_capacitance and receiver_pi_delay);
       ``test_lumped_receiver_is_caught_on_the_line``,
       ``test_pi_behind_a_1_um_line_against_its_two_pole_closed_form``
   * - 35
     - Y_rx of the pi expanded as a power series and truncated at fourth order turns the denominator's s^2
       coefficient negative, with poles in the right half plane on the 1 mm line and on 7 of the 8 CI points.
     - serious
     - The receiver's pole is cleared. q = 1 + s R_in C_far multiplies M, Y_rx q = s C_L + s^2 R_in C_near C_far is
       exact, and q joins the numerator.
     - ``tests/test_denominator.py``: the expanded form refused on the 1 mm line and the cleared one stable there,
       every pole stable on the table grid and the CI points with R_in up to 2 kohm and C_far up to C_L (6,696
       cases)
   * - 36
     - A narrowed run never replaces the merged library or the model files, and CI characterised only its sample,
       so a change that broke the characteriser or the driver fit passed on the committed files.
     - serious
     - ``opxtalk sample`` fits the driver rows of sg13g2_IOPadOut16mA and the receiver row of sg13g2_IOPadIn afresh
       from the sample's runs, ``[[rebuilt]]`` compares them with the committed per-cell files, and each per-cell
       file must equal its cell's part of the merged files.
     - ``[[rebuilt]]`` of ``models/sample/*.csv`` and ``lib/sample/*.lib``; ``tests/test_sample.py``
   * - 37
     - The pi's delay check allows 2 ps on a 1 ns delay, while a factor of two in R_in moves the 1 mm delay by only
       5.7 to 11.3 ps against a 3.3 ps residual of a rough pi.
     - moderate
     - The pi's capacitance at 1 GHz is compared with the AC run within 15%. That catches a factor of two in R_in
       and a swap of C_near and C_far for the input pad and the 4 and 16 mA in/out pads. The 30 mA in/out pad's
       C_near and C_far are 125.9 and 110.1 fF, so a swap moves it by 4.9% and a halved R_in by 14.6%. The line
       catches the halved R_in at 163% of its tolerance, and nothing catches the swap.
     - ``test_factor_two_in_r_in_and_a_swap_fail_the_capacitance_check``; listed misses
       ``opxtalk-spec:receivers:row37/sg13g2_IOPadInOut30mA/*``
   * - 41
     - The drivers bench sample was chosen where the crossing-fitted R_sw of the two edges differed most, at small
       loads. With the chord the two edges differ by 15 to 18%, and the wrong-edge fault shows at most 31% of the
       bound at the sample's small loads.
     - moderate
     - The sample takes the largest loads of its three pads, where signoff's fault run reaches 143.1%, 154.9% and
       105.6% of the bound at the typical, fast and slow corners (sg13g2_IOPadOut4mA at 15 pF). The solver's test
       with R_rise and R_fall ten to one apart is a second [[fault]] entry.
     - ``[[fault]]`` entries ``wrong_edge_resistance`` and ``wrong_edge_resistance_solver``
   * - 42
     - With both pads switching the same way the coupling carries almost no current, so a pad's C_eff is the line's
       ground capacitance and the receiver, partly hidden behind the line's resistance and now behind the pi's
       R_in. On the committed models the solver refuses 26, 36 and 6 cases of the CI sample at the typical, fast
       and slow corners, whose C_eff falls below the 0.1 pF at which the driver tables begin, down to 0.051 pF.
       With a skew of half the victim's ramp either way, the lagging line of the pair is pulled past 50% by its
       neighbour before its own source has delivered much charge, and its C_eff falls to about 0.5 fF.
     - serious
     - None in the solver, which must not extrapolate the tables. The driver tables take loads below 0.1 pF
       (row 44), and every case of the CI sample then solves at every corner. The lagging line's charge is now
       counted from the start of its own edge (row 46), which puts it at 0.067 pF on tables that end at 0.05 pF.
     - ``tests/test_models_on_lines.py``; ``test_skew_lags_the_aggressor_by_the_victims_ramp``
   * - 43
     - Crossing-fitted R_sw falls steeply with load (957 ohm at 0.37 pF to 418 ohm at 0.70 pF for the 30 mA pad
       falling at the typical corner), so the plain C_eff iteration swung between two loads on CI points 3 and 4 and
       never settled. Where the pad's edge is not monotonic near 50% the charge-matched C_eff can also jump.
     - moderate
     - Each line steps by the secant through its last two loads, within a factor of two, which settled every case
       of points 3 and 4 in five to nine iterations. With R_sw held at the chord every case of the CI sample that
       the tables cover settles at every corner.
     - ``test_effective_capacitance_settles_where_the_plain_iteration_swings``, ``tests/test_models_on_lines.py``
   * - 44
     - The driver tables began at the Liberty's 0.1 pF, while the same-direction case of a short line puts C_eff
       down to 0.045 pF and the lagging pad of a skewed pair down to 0.014 pF, so the solver refused 26, 36 and 6
       cases of the CI sample at the typical, fast and slow corners (row 42).
     - serious
     - The driver tables take loads of their own at 0.01, 0.02 and 0.05 pF (``driver.DRIVER_ONLY_LOADS``), run
       with the Liberty's c2p to pad deck in its run folders and fitted as every other load, while the Liberty
       keeps its grid. Every case of the CI sample solves at 0.2 and 2.5 ns at every corner, and the worst midpoint
       below 0.1 pF is 7.4% of the bound.
     - ``test_table_loads_are_the_driver_only_loads_then_the_liberty_loads``,
       ``test_bilinear_off_the_grid_below_the_liberty_loads``, ``test_load_below_the_first_driver_only_load_is_refused``,
       ``test_liberty_keeps_its_c2p_loads``, ``tests/test_models_on_lines.py``; the drivers bench's midpoint below
       0.1 pF on each of its three pads
   * - 45
     - R_hold was the chord at the depth of the far end's glitch, but the holding device sees its own pad, which on
       a long line moves far less. At CI point 5 at the typical corner the far end moves 1.18 V and the pad 0.30 V,
       so the chord came out 357 ohm against 230 ohm and the held victim was modelled too weak.
     - moderate
     - The depth loop follows the held pad's own excursion and stops when the far-end glitch moves by less than
       1 mV, as before.
     - ``test_depth_loop_settles_on_a_saturating_pull_up``, ``test_depth_loop_that_never_settles_is_an_error``
   * - 46
     - The C_eff loop counted the charge from time zero, so a neighbour's earlier edge, which pulls charge through a
       pad that still holds its level, counted as load on the pad's own edge. CI point 2 at the fast corner gave the
       rising victim 0.59 pF against its falling aggressor's 0.22 pF and a push-out of 114 ps against the
       transistor pads' 66 ps.
     - serious
     - The charge is counted from the start of the pad's own edge to its 50% crossing, over the voltage that the pad
       moves in that time. Point 2 at the fast corner then gives 0.32 pF and a push-out of 67.03 ps against the
       transistor pads' 66.30 ps (22.4% of the bound).
     - ``test_neighbours_earlier_edge_is_not_counted_as_load`` (the pad's own load within 0.2% on a lumped pair);
       the xtalk bench
   * - 50
     - With the window at t_0, a pad whose neighbour switches the same way earlier has already moved, and its source
       takes charge back at first. The sg13g2_IOPadOut16mA pair on the 10 mm line at a skew of one ramp gave the
       later pad 0.009 pF, below the tables, and the case was refused.
     - serious
     - The window starts at the first moment after t_0 when the source's current flows in the direction of the
       edge. A pad that stands past half when its edge starts, or that moves less than 1% of iovdd from there to
       half, has no window, and like a C_eff below the tables it is held at the tables' least load and flagged in
       the case's output.
     - ``test_committed_pads_on_10_mm_solve_at_a_skew_of_one_ramp_either_way``,
       ``test_pad_moved_past_half_before_its_own_edge_is_held_at_the_floor``,
       ``test_moved_voltage_just_under_and_over_its_floor``
   * - 51
     - The xtalk bench keeps little slack above its four points, and the linear-ladder probes kept four at the
       typical corner.
     - moderate
     - None in the sample, which stays fixed. The bench keeps 4, 6 and 4 points at the typical, fast and slow
       corners. A corner that keeps fewer than four fails the row xtalk_points and CI.
     - the row xtalk_points; ``test_every_point_dropped_leaves_every_figure_out``
   * - 52
     - ``opxtalk all`` narrowed to one cell replaced the seven-cell library of its corner with a one-cell library,
       and then failed with a traceback while copying the CI sample that it had not run.
     - serious
     - A run narrowed to some cells writes only their per-cell files in ``build/lib/``. ``opxtalk merge`` and
       ``opxtalk drivers`` narrowed to some cells refuse to replace a library or model file that holds others.
       ``opxtalk drivers`` reads every crossing and receiver file before it runs, and puts the characteristics in
       ``models/`` only after the driver files.
     - ``test_narrowed_all_writes_only_the_files_of_its_cells``, ``test_narrowed_merge_keeps_the_merged_library``,
       ``test_drivers_read_every_input_before_writing``
   * - 53
     - With ``$load`` taken out of the load line of the Liberty deck, ngspice only warned that it ignored the line,
       and every point ran unloaded. The tables came out flat with no error. A stand-in ngspice that printed one
       log for every deck was accepted too.
     - serious
     - A log line that says ngspice ignored a line fails the run, and the log's circuit title must be the deck's
       title line.
     - ``test_point_whose_deck_drops_its_load_fails``, ``test_ignored_deck_line_fails_the_run``,
       ``test_log_of_another_deck_is_refused``
   * - 54
     - A report in which every accuracy row claims that its bench is not built passed the accuracy gate, although
       the configuration has the kitref and drivers benches.
     - serious
     - The gate reads ``signoff/opxtalk.toml`` and its includes, and a row whose bench is configured is open.
     - ``tests/test_accuracy.py``
   * - 55
     - SIGINT let every queued point of the phase run before the command stopped, and a second Ctrl-C hung it.
       Started in the background the command ignored SIGINT, and SIGTERM left its pool workers running.
     - serious
     - SIGINT and SIGTERM cancel the queued points, end each worker with its ngspice by process id and exit with
       128 plus the signal's number. A point's results are written whole with the hash of its decks, so the points
       that finished answer the next start.
     - ``test_interrupted_run_stops_and_keeps_its_finished_points`` (a real characterisation, four ways)
   * - 61
     - A playback run that stopped on ngspice's step budget was measured as it stood. With ``--step 0.008`` every
       run of sg13g2_IOPadOut16mA's local line stopped at 1.60 ns of its 4.05 ns window, and the command printed
       "no transition" and 0.0 mV glitches with exit 0 and cached them, because the playback called the cached run
       without the end time.
     - serious
     - Every run takes the end time of its own tran line and fails where it stops short, naming the step budget
       and the time reached. A window that the largest step cannot reach within the budget is refused before it
       runs. A failed run is never cached.
     - ``test_run_cut_short_by_its_step_budget_fails_and_is_not_cached``,
       ``test_step_that_cannot_reach_the_window_is_refused_before_a_run``,
       ``test_transient_short_of_its_step_budget_is_refused``
   * - 62
     - A cache entry whose "delay" was removed read as "no transition", and one whose figure was doubled was
       printed as 999.5% of the bound, both with exit 0.
     - serious
     - Each entry stores its figures with their SHA-256 digest. A reader names every figure that it expects, and
       "no transition" and "no peak" are stored as null. An entry whose digest, names or values do not match is an
       error that names the file.
     - ``test_changed_cache_entry_is_refused`` (seven changes), ``test_changed_figure_is_refused_by_its_digest``,
       ``test_measured_figures_that_miss_their_names_are_not_cached``
   * - 63
     - The playback window did not count the c2p ramp, so the 16 and 30 mA pads on the local line at c2p slews of
       1.1, 1.6 and 2.5 ns failed as "window too short" and could never be played back.
     - serious
     - The window counts the whole c2p ramp besides the pad's edge and the line's settling. A far end still moving
       at the end is run again with the window doubled, at most twice, and then fails with the figures that it
       reached.
     - ``test_local_line_plays_back_at_large_input_slews`` (every case settles in its first window),
       ``test_far_end_still_moving_is_run_again_with_its_window_doubled``,
       ``test_far_end_that_never_settles_fails_with_what_it_reached``
   * - 64
     - The playback's run folder left out the slew, and a run empties its folder first, so two playbacks of one
       point at 0.3 and 0.4 ns at once lost a result file.
     - moderate
     - A cached run's folder ends in the first 16 digits of its key, and the run holds a lock on its key, so two
       decks never share a folder and one deck asked twice at once runs once.
     - ``test_two_playbacks_that_differ_only_in_slew_run_at_once``, ``test_same_deck_asked_twice_at_once_runs_once``
   * - 65
     - The disable figures were called the pad's release, but OpenSTA reads them as a slew, a false
       max_transition violation. A weak cell's c2p misses path_delay at the slow corner.
     - moderate
     - Both are stated, and path_delay stays pending.
     - doc/results.md, ``signoff/pending``
