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
       polarity, samples = 2 on the model rows.
     - The model
   * - R4
     - Quiet and aggressed runs take different time steps, and a 0.1 ps
       numerical difference flips 0.5 to 1% of the responses.
     - Serious
     - The aggressor source is in every condition, at zero amplitude
       when quiet. A step pacer of 32 cycles a race holds the step near
       5 ps through each race. Each sample starts the aggressor at its
       own phase. Every reliability run repeats two races with the pacer
       doubled and reltol halved.
     - reliability bench, project row reliability_numerics, make
       control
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
     - 32 pF or more. The drawn regulator has 39 pF, and 5 mV of droop
       was measured.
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
     - The drawn core (rows listed in signoff/pending)
   * - S4
     - The logic can launch and capture while VREG is still starting,
       and stores RESP = 0 from a dead line as a valid bit.
     - Serious
     - LAUNCH is held low and capture disabled for 200 clocks at 20 MHz
       (10 us) after reset release, with VDDA, VREF and IBIAS valid
       before release, and the logic bench checks the delay.
     - The logic (listed in signoff/pending)
   * - S5
     - Sixteen random challenges may hold no race led by 20 ps in one
       order, so a circuit stuck at one answer passes the function rows.
     - Serious
     - A calibration run measures every stage's pass and cross
       difference, and two of the sixteen challenges are chosen to lead
       most each way. A sample whose clear races miss an order gets an
       error for it.
     - function bench, test_function_needs_both_orders
