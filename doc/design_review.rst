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
are in section 2, and the review of the drawn, modelled IP and the plan
review after it in section 3.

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
       (logic_in_circuit, a hold of 200 clocks after the reset
       synchroniser seen), CI run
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


3. Findings on the drawn, modelled IP
=====================================

The IP with its core drawn and extracted, its model, its logic and its
datasheet was reviewed by three reviewers who had no part in it: one ran
probe decks on the netlists, one mutated copies of the measurement code
and the logic and compared the documents with a clean-clone CI run, and
one compared the model with transistor results and published figures
(D1 to D14). The plan for the variant, the added-flip measurement and
the whole IP drawn was then read by two reviewers in turn (P6 to P10).
No limit was eased. A finding whose fix belongs to later work names that
work, which stands in signoff/pending until it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 31 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Both multiplexers of gr_stage hang on the same minimum select
       inverters, so the earlier racing edge slows the later one by up
       to 7.3 ps and moves the running difference by up to 4.5 ps a
       stage (schematic probe, tt). The additive model then misses each
       copy's mixed race by 0.15 to 0.21 sigma.
     - Serious
     - One select inverter pair for each multiplexer, one in each
       mirrored half. Later work, with the whole IP drawn.
     - model_prediction (pending, three attempts recorded), pending
       item stage_select_repair
   * - D2
     - The model is fed from extracted core copies but its agreement is
       taken against the schematic's sigma, while the extracted array's
       own sigma is about 1.5 times the schematic's.
     - Serious
     - No gate, because a like-for-like row would fail a correct model
       about one run in five (P10). The model is to print its sigma
       beside its own copies' sample sigma for the all-zero and all-one
       challenges, and a recorded make target is to give the extracted
       array's sigma from 64 samples. Later work, with the stage repair.
     - pending item model_like_for_like
   * - D3
     - The aggressor moves a race's difference by tens of femtoseconds,
       while the reliability bench's own numerical change of a
       difference is 0.12 to 0.45 ps, so the counted added flips are
       mostly numerical and a true 1% would read 0% one time in 13.
     - Serious
     - The count stays as the specification's figure. Beside it the own
       row added_flip_expected holds 100 phi(theta/sigma) E|shift| /
       sigma to 0.5% at every corner, from the shift of every race that
       the bench already makes. It is an upper estimate, because both
       runs' numerical errors add to the shift. make shift-split
       measures the linear part at +A and -A with half-tolerance
       repeats on four races a sample outside CI.
     - added_flip_expected (CI run), tests/test_reliability.py, make
       shift-split (doc/design_notes.rst, section 5)
   * - D4
     - A 50 mV VDDA edge reaches the race mostly through the challenge
       and launch buffers, because each c line couples more to the
       previous stage's b node than to its t node. The claim that VDDA
       reaches the race only through the regulator was wrong.
     - Serious
     - The claim is corrected in README.md and the datasheet. A VSS
       shield or a spine symmetric to t and b is later work, with the
       whole IP drawn.
     - make shift-split (linear shift of each race), pending item
       challenge_shield
   * - D5
     - With VREF scaled to 0.29 to 0.43 V the regulator's NMOS tail
       collapses at ss, 1.62 V, 0 C, and gr_rspup does not switch at
       0.8 V or below, so the sub-threshold variant can reuse neither.
     - Serious
     - The variant gets its own regulator and level shifters. Later
       work.
     - pending item subthreshold_variant
   * - D6
     - make main failed on a fresh clone (no build/lvs/gr_launch.spice),
       and after make layout pex it printed raw race columns with the
       lead in unlabelled femtoseconds.
     - Serious
     - main depends on pex, and guessrace/show.py prints each die's
       responses as challenge, RESP, lead in ps and judgement.
     - tests/test_show.py, make main from a fresh clone
   * - D7
     - .ci/run printed signoff/pending with grep, which exits 1 under set
       -e once the list is empty.
     - Serious
     - sed prints the list, which passes when it is empty and fails when
       the file is missing.
     - tests/test_ci.py
   * - D8
     - The all-zero sigma of the extracted copies is about twice their
       all-one sigma, because pass steps vary more than cross steps.
     - Minor
     - The model is consistent with the held-out hd races. The all-one
       sigma is to be printed beside the all-zero one and rerun after
       the stage repair.
     - pending item model_like_for_like
   * - D9
     - CI took 48 min 48 s and 17,009 CPU-s on eight cores against
       10,220 CPU-s on two, and the 30-minute aim was not met.
     - Minor
     - The drawn blocks' configurations run beside the whole IP's when
       there are cores to spare, the sequence bench's row leads the own
       rows so that the bench no longer starts last, and the ledger gives
       both machine configurations: 31 min 47 s and 13,795 CPU-s on
       eight cores, 1 h 43 min 46 s and 12,049 CPU-s on two, and a
       later eight-core run of the same sources 26 min 37 s. The
       30-minute aim was met in the later run and missed by 1 min 47 s
       in the first, where the reliability bench's 24 runs ended 22
       minutes in.
     - doc/design_notes.rst, section 3
   * - D10
     - README's arbiter_tie row swapped tt and ff_hot, gr_core.toml
       quoted stale sigmas, and the datasheet gave the 0.39% added flip
       without its numerical caveat.
     - Minor
     - Corrected from the final CI run. doc/results.py (make results)
       prints every row's figure with its corner from the run folders.
     - make results on the final CI run
   * - D11
     - A dead arbiter read 0, a pass, on arbiter_regeneration. The
       reliability calibration fell back to a fixed 4.6 ns race. The
       reliability post never checked that it read 32 responses a
       condition. The sequence judge passed a hold of 199 clocks,
       because it counted from the reset release and not from the
       synchroniser's.
     - Minor
     - The arbiter bench prints a growth of 10 ns a decade when any of
       its four races lacks its right answer. The calibration has no
       fallback, and the post script refuses a run without a pacer
       window, a race outside it, or a condition short of its races.
       The judge counts the hold after the two-clock synchroniser.
     - arbiter bench with a dead arbiter (design notes, section 4),
       test_a_run_short_of_its_responses_fails,
       test_a_race_outside_the_pacer_window_fails,
       test_failed_calibration_header_fails,
       test_hold_counted_after_the_synchroniser
   * - D12
     - reliability_numerics bounds the change of a difference on 2 of
       32 races, not the error of the shift that the flips depend on.
       Its claim that one 32 GHz sine meets it named no run, and the
       zero-amplitude control compared two runs of the same netlist and
       options, so it could only read zero.
     - Minor
     - The control is dropped. make shift-split repeats every run of its
       split at twice the pacer and half the tolerance, so the error of
       each shift is bounded on the shift itself, from a named run.
     - make shift-split (doc/design_notes.rst, section 5)
   * - D13
     - Of 107 mutants of the measurement code, 12 survived that were
       real gaps: a duplicated race line, a supply of 0 or less, an
       incomplete race skipped, only 4-race records tested, reliability
       bits read at settle time, the 200-clock constant, a second reset,
       the same-die check and a crossing before launch in the model
       bench, and the seed check.
     - Minor
     - A case with a known answer for each, and a check that refuses a
       challenge line written twice. Each case was shown to fail a
       mutant made by hand on a copy. No case is a listed miss.
     - test_record_written_twice_fails,
       test_supply_or_threshold_not_positive_fails,
       test_incomplete_races_are_errors,
       test_reliability_of_full_length_records,
       test_reliability_reads_the_bits_at_capture,
       test_hold_counted_after_the_synchroniser, test_reset_asserted_again,
       test_repeated_die_fails,
       test_crossing_before_the_start_is_skipped,
       test_bench_gives_each_deck_its_own_seed
   * - D14
     - The benches feed IBIAS from an ideal current source and VREF from
       an ideal source behind 10 kohm, and the IP has no power-down, so
       an integrator did not know what reference and bias the rows hold
       for.
     - Minor
     - The datasheet states the VREF range and ripple and the IBIAS
       range and source for which the rows hold, from named runs. The
       VREF range it gave before, 0.9 to 1.1 V, was wrong, because VREG
       follows 1.4 times VREF and leaves its 2% band outside 0.988 to
       1.009 V.
     - make inputs (datasheet, section 10), ldo_reference bench in CI
       (vref_range_low, vref_range_high)
   * - P6
     - Below threshold the race takes microseconds, so a period near
       1 us and the function rows' 3 ns and 20 ps rules fail the variant
       by construction.
     - Serious
     - VSUB and the period are set first from a ss_cold run of the first
       stage chain, and the variant's rows are written in its own
       period, time constant and offset sigma. Later work.
     - pending item subthreshold_variant
   * - P7
     - An energy ranking at one rate ranks the regulators' bias, not the
       delay lines.
     - Serious
     - Energy in two parts, the charge a response draws above idle and
       the regulator's idle power, at a common rate and at each line's
       fastest. Later work.
     - pending item subthreshold_variant
   * - P8
     - Resolving the shift to a fifth of its rms costs about 120 CPU-s a
       race, which does not fit CI, and (shift at +A less shift at -A) /
       2 keeps half the difference of two runs' errors.
     - Serious
     - The CI row is the expected rate from today's shifts, an upper
       estimate. The +A and -A split with its half-tolerance repeats is
       a recorded make target on four races a sample. The A/10 run is
       not made.
     - added_flip_expected, make shift-split
   * - P9
     - Listing gr_top with its layout would hide its drawn children, so
       the benches would simulate Magic's separate fingers and benches
       without gr_top would fall back to stripped schematics.
     - Serious
     - gr_top stays an included composite, and gr_ldo and gr_rspup are
       to be listed as leaves with their layouts. Later work.
     - pending item whole_ip_drawn
   * - P10
     - A like-for-like agreement row against the extracted sigma would
       fail a correct model about one run in five, and 64 extracted
       samples cost about 2,700 CPU-s.
     - Serious
     - No gate. The model's sigma is to be printed beside its own
       copies' on the same dies, and the extracted sigma is a recorded
       make target. Later work.
     - pending item model_like_for_like
