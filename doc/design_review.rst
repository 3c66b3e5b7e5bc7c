.. ----------------------------------------------------------------------
.. design_review.rst  Review findings and what covers them
.. ----------------------------------------------------------------------

==========================
guess-race design review
==========================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in
it, and a second set of cases was later worked through the plan and the
specification by reading. Each finding below is a case that failed on
the plan as written. The fix changed the plan, the circuit or a bench,
and no limit was eased. A finding whose part is not built yet names the
part that will carry it, and that part stands in signoff/pending.

The table lists the first review (R1 to R12) and the second (S1 to S5).
The review of the first transistor-level cut and the plan review after it
are in section 2.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 31 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A correct PUF answer to a race smaller than the arbiter's own
       offset was counted as a function error, and a dead q_b side
       passed because RESP was 0 both at rest and for a bottom win.
     - Serious
     - Only races led by 20 ps or more are judged, near ties are
       counted. gr_rspup gives RESP and RESP_B, which must be
       complementary 3 ns after the later arbiter input. Arbiter offset
       sigma is aimed at 4 ps.
     - function bench (function_tt, function_corners), arbiter_offset
       bench
   * - R2
     - The stage's two cross nets can not both be mirror images, and a
       20 to 100 aF difference a stage adds up over sixteen stages to
       several ps of skew.
     - Serious
     - Balanced crossover with equal met1 and met2 runs and vias on
       each cross net, checked on the first extracted unit. The A A B B
       alternative is dropped (S3).
     - The drawn core, path_skew on its extraction
   * - R3
     - The 25% model-agreement goal would fail a perfect model about
       one time in five, from too few stage copies and mixed edge
       polarities, and the model's decks had no mismatch.
     - Serious
     - 256 or more stage copies a setting, statistics by edge
       polarity, samples = 2 on the model rows. Built with eight core
       copies a sample, 128 stages a setting in each sample's fit and
       256 over the two samples that model_sigma_tt averages.
     - model bench, goal model_agreement (14%), CI run
   * - R4
     - Quiet and aggressed runs take different time steps, and a 0.1 ps
       numerical difference flips 0.5 to 1% of the responses.
     - Serious
     - The aggressor source is in every condition, at zero amplitude
       when quiet, and is a B source, so it sets breakpoints in neither.
       A step pacer of three sines at 24 cycles a race holds the step
       near 5 ps through each race. Each sample starts the aggressor at its
       own phase. Every reliability run repeats two races with the pacer
       doubled and reltol halved.
     - reliability bench, project rows reliability_numerics and
       added_flip_expected, make shift-split (D3, D12)
   * - R5
     - A pass device sized for the race's peak current put the gate pole
       near 12 MHz, leaving 6 to 20 degrees of phase margin.
     - Serious
     - Load points are the DC currents from idle to 50 uA, the race's
       charge comes from 39 pF of MOS decoupling, the pass device is
       sized for 60 uA at minimum L.
     - ldo_loop bench (ldo_stability)
   * - R6
     - With the OTA inputs swapped VREG sits at 0 V and a settling
       figure either passes or voids the run, and a regulator settling
       at 1.6 V passed every row.
     - Serious
     - Every bench prints a finite failing figure for each failure
       mode. ldo_startup times entry into 1.4 V +-2% and prints its
       20 us window when VREG never enters.
     - ldo_startup, arbiter and function benches, the planted faults
   * - R7
     - The CPU budget was about half of what the benches need.
     - Serious
     - Each bench was timed and the budget rebuilt, hd shares its
       drivers, the duplicate reference condition at tt is skipped.
     - doc/design_notes.rst, section 3
   * - R8
     - Only q drove the level shifter, so the latch outputs were loaded
       unequally.
     - Minor
     - Two identical level shifters, one on each latch output.
     - gr_rspup, arbiter bench
   * - R9
     - Block benches fed VREG from the rail or an ideal 1.4 V source.
     - Minor
     - Every block bench makes VREG with a gr_ldo instance.
     - path_mismatch, path_skew, arbiter, ldo benches
   * - R10
     - Sigma in the skew goals is itself estimated from 32 or 64
       samples, so a true skew of 0.25 sigma fails half the time.
     - Minor
     - Design to 0.19 sigma at ss_cold and ff_hot, 0.21 at tt.
     - path_skew and path_mismatch, then the drawn core
   * - R11
     - 0.35 pC of race charge on 25 pF droops 14 mV, not 12 mV.
     - Minor
     - 32 pF or more. The regulator has 39 pF, and the current bench
       prints a quasi-static droop of 14.1 mV through a race (extracted
       core, CI run).
     - gr_ldo, doc/design_notes.rst
   * - R12
     - A one-sided jog is too small for any row to see, and a
       capacitance-only extraction can not see a resistive imbalance in
       the supply taps.
     - Minor
     - The layout fault is an open, which LVS finds. Supplies are fed
       symmetrically.
     - The drawn core and its layout fault
   * - S1
     - Added flips were undefined. Taken as the difference of two flip
       rates against nominal, five bits that move away from nominal and
       five that move back print 0% although 3.9% of the bits flipped.
     - Serious
     - added_flip_percent is the share of responses that differ between
       the quiet and aggressed runs of the same instance, challenge and
       corner. Flip rates are never subtracted.
     - guessrace.post, test_added_flips_count_both_directions
   * - S2
     - One path_mismatch sample losing an edge and printing a large
       finite delta inflates sigma, so a skew ratio that should fail
       passes and the broken sample is hidden.
     - Serious
     - path_mismatch prints no figure when an edge is missing, so the
       run is void and sigma and its ratio fail as not run.
     - path_mismatch bench
   * - S3
     - A A B B units cancel the all-zero and all-one skew, but crossings
       at the odd stages alone add eight unit skews, about one sigma,
       and the 0.01 fF check on in_t and in_b does not see the
       multiplexer outputs.
     - Serious
     - A A B B is removed, and identical balanced units are used. The
       extracted core is also run with crossings at odd stages only and
       at even stages only, each held to 0.25 sigma.
     - path_skew (skew_odd and skew_even rows and their goals),
       gr_core.toml (core_skew)
   * - S4
     - The logic can launch and capture while VREG is still starting,
       and stores RESP = 0 from a dead line as a valid bit.
     - Serious
     - LAUNCH is held low and capture disabled for 200 clocks at 20 MHz
       (10 us) after reset release, with VDDA, VREF and IBIAS valid
       before release, and the logic bench checks the delay.
     - logic_tb (logic_bench, logic_reset) and the sequence bench
       (logic_in_circuit, a hold of 202 clocks seen), CI run
   * - S5
     - Sixteen random challenges may hold no race led by 20 ps in one
       order, so a circuit stuck at one answer passes the function rows.
     - Serious
     - A calibration run measures every stage's pass and cross
       difference, and two of the sixteen challenges are chosen to lead
       most each way. A sample whose clear races miss an order gets an
       error for it.
     - function bench, test_function_needs_both_orders


2. Findings on the first transistor-level cut
=============================================

The first transistor-level cut was reviewed by three reviewers who had no
part in it, through its netlists, short benches and probe decks, its
measurement code and documents, and its CPU time (C1 to C10). The revised
plan was then read by one more reviewer (P1 to P5). No limit was eased.
Figures are schematic unless marked extracted, and the runs that made
them are named in doc/design_notes.rst.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 31 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ss, 1.62 V, 0 C the latch's metastable point sat below
       threshold. A 0.05 ps lead took 3.45 ns, and RESP and RESP_B both
       rose while the latch was undecided.
     - Serious
     - Low-Vt feedback PMOS (pfet_01v8_lvt, 1.5/0.35) for regeneration
       at the metastable point, and a filter after the latch that holds
       q and q_b at rest until the latch nodes are a PMOS threshold
       apart. Resolve time now grows by 0.27 ns a decade at ss_cold.
     - arbiter bench (arbiter_resolve, own rows arbiter_regeneration and
       arbiter_exclusive), gr_arbiter.toml row arbiter_tie, function at
       every corner
   * - C2
     - Six dies that answer half of their challenges with both outputs
       low gave hd_percent 50.0, because an invalid response counted as
       a difference.
     - Serious
     - Any invalid response makes hd_percent a failing figure, and the
       post script checks that it read sixteen races from each of six
       dies.
     - test_hd_fails_on_any_invalid_response,
       test_post_prints_a_failing_hd_beside_the_invalid_count,
       test_hd_needs_sixteen_races_from_six_dies
   * - C3
     - The function tests passed with RESP judged at capture, with
       VALID_LOW at 0.4 or 0.1 of VDDA and with CLEAR_RACE_PS at 10 ps.
     - Serious
     - Cases with a record complementary at capture but not at the
       settle time, levels just inside and outside both thresholds,
       clear races at 12 and 30 ps, and a test of the post script's
       function path.
     - test_function_judges_at_the_settle_time_not_at_capture,
       test_bit_on_both_sides_of_each_threshold,
       test_function_judges_settled_levels_and_clear_leads,
       test_post_prints_function_figures
   * - C4
     - The added-flip test could not tell which two runs were compared,
       because its three runs differed pairwise in the same number of
       bits.
     - Serious
     - A case whose nominal, quiet and aggressed runs differ pairwise in
       1, 2 and 3 bits.
     - test_flips_compare_the_right_pairs
   * - C5
     - Some documented figures came from no run of the committed decks
       (the tt numerics figure and its pacer, the tt reliability timing,
       a 5 mV droop).
     - Serious
     - Every figure in README.md and doc/ names its run and says whether
       it is schematic or extracted. The current bench prints VREG's
       droop through a race as a quasi-static estimate (14.1 mV on the
       extracted core, CI run).
     - current bench (vreg_droop_mv), doc/design_notes.rst
   * - C6
     - CI took 11,487 to 14,907 CPU-s before the layout, the model and
       the logic, over two hours on a 2-core machine.
     - Serious
     - A budget of 13,000 CPU-s, a measured ledger of every bench, and
       the reliability bench made cheaper without fewer samples or
       responses (P3). Met: 10,208 CPU-s and 88 min on two cores, with
       the model and the logic.
     - doc/design_notes.rst, section 3
   * - C7
     - The arbiter benches drove stage 1 from 1.8 V buffers, which
       forward-biases PMOS junctions whose body sits at VREG.
     - Minor
     - Both arbiter benches drive the stages through gr_launch on VREG.
     - arbiter and arbiter_offset benches
   * - C8
     - No test held a truncated hd record or a loosened delta check.
     - Minor
     - Cases for both.
     - test_bad_records_fail (hd_truncated, garbled_delta_over and
       garbled_delta_under), test_delta_within_the_check_is_read
   * - C9
     - The pass device is 39 to 55 mV from triode at ff, 1.62 V, 85 C and
       50 uA, where VREG falls to 1.381 V.
     - Minor
     - None, because VREG stays within 2% while the load is under 50 uA.
     - ldo benches at the crossing corners (make crossings)
   * - C10
     - The challenge changes 5 ns after LAUNCH falls, while the falling
       edge takes 4.1 ns to reach the arbiter at ss_cold.
     - Minor
     - None, because both inputs of every stage settle to the same rest
       level before the next launch.
     - function and reliability benches
   * - P1
     - With the drawn cells listed, hd and path_mismatch would run on
       extractions, while the specification sets them on the schematic.
     - Serious
     - hd and path_mismatch are command benches that include the
       committed schematics with their wire estimates through
       $SIGNOFF_HEADER. The LVS netlists are the schematics without the
       wire estimates, made under build/lvs by make layout.
     - guessrace/bench.py, test_decks_include_every_committed_schematic
   * - P2
     - A load on the q_b port sits behind the filter and never moves the
       decision point.
     - Serious
     - The planted load hangs on the latch node qi_b in the layout script
       and the schematic alike, and moves the extracted offset to 8.8 to
       10.6 ps. The model prints the signed mean offset of its arbiter
       copies, and its own row model_offset bounds the magnitude at tt
       to 2.5 ps.
     - fault_qb_load (fails arbiter_resolve) and fault_qb_load_model
       (fails model_offset), CI run
   * - P3
     - The 13,000 CPU-s budget was spent by the first cut, and the pacer
       rate is held by the numerics.
     - Serious
     - A measured ledger, and the reliability bench's period shortened
       with VREG recovered before each launch, a three-phase pacer at
       reltol = 3e-4 whose delta error is below the first pacer's, and an
       aggressor without breakpoints, with no fewer samples or
       responses. The whole .ci/run took 10,208 CPU-s on two cores, and
       what was tried is recorded.
     - doc/design_notes.rst, section 3
   * - P4
     - The filter alone does not cure the function rows, because an
       undecided latch then gives RESP = RESP_B = 0.
     - Serious
     - An own row bounds regeneration at 0.7 ns a decade of lead at every
       corner, measured at RESP from 5 ps and 0.5 ps leads in both
       orders.
     - arbiter bench (arbiter_regeneration)
   * - P5
     - Sigma can not see the model's equations, so a dropped crossing
       negation gives the same sigma.
     - Serious
     - Each core copy of the model bench is also raced on the mixed
       challenge 0xB2E5, which the fit never sees, and the own row
       model_prediction holds the rms error of the predicted deltas to
       0.1 sigma. The row is missed at 0.150 to 0.208 sigma, because the
       racing edges interact inside a stage, and stands in
       signoff/pending after three recorded attempts.
     - model_prediction, CI run, doc/design_notes.rst section 10
