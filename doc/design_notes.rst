.. ----------------------------------------------------------------------
.. design_notes.rst  Design notes, failures and measured costs
.. ----------------------------------------------------------------------

=========================
guess-race design notes
=========================

1. Design
=========

The race runs on VREG, 1.4 V from gr_ldo. The challenge selects and the
launch edge arrive at VDDA levels and are re-driven by inverters on VREG
inside gr_launch and each gr_stage. Both paths switch on every edge, so the
race draws the same charge whichever path wins. gr_core (gr_launch,
sixteen gr_stage and gr_arbiter) is drawn, and the benches simulate its
capacitance-only extraction. gr_ldo and gr_rspup are schematics with
estimated wire loads.

The blocks were sized from the generated tables in design/tables, as
follows. The figures are the first cut's schematic runs of the benches
that print them (ldo_loop, ldo_startup, path_mismatch, arbiter,
arbiter_offset), and the arbiter's are those of its redesign.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Block
     - Sizes
     - Measured (schematic, tt unless named)
   * - gr_ldo
     - NMOS pair 15/0.5, PMOS mirror 3.5/0.15, pass device 10/0.15,
       tail three units of 8.5/1.0 from 10 uA, divider of seven
       res_high_po units, ten 50/10 MOS capacitors (39 pF)
     - VREG 1.406 V idle, 1.389 V at 50 uA. Phase margin 69.9 deg
       (61.7 at ss_cold). Start-up 0.81 us. OTA gain about 12.7
   * - gr_launch
     - input inverter 1.26/2.52, split 2.52/5.04, buffers 1.68/3.36
       then 3.36/6.72
     - LAUNCH to the path inputs 176 ps (235 ps at ss_cold), split
       mismatch sigma about 3.1 ps
   * - gr_stage
     - TG NMOS 0.42/0.15, TG PMOS 0.84/0.15, output inverter
       1.26/1.89, select inverters near minimum
     - 159 ps a stage, race 2.5 ns (3.6 ns at ss_cold) on the
       schematic, 3.5 ns at tt extracted (section 8)
   * - gr_arbiter
     - input NMOS 3.0 next to the output, foot NMOS 3.0, input PMOS
       0.42, low-Vt feedback PMOS 1.5/0.35, filter devices 0.42,
       output inverters 0.84/0.42
     - resolves a 5 ps lead in 0.46 ns (0.63 ns at ss_cold), growth
       0.16 ns a decade of lead (0.27 ns at ss_cold), offset sigma
       1.48 ps (1.94 ps at ss_cold), section 7
   * - gr_rspup
     - two identical cross-coupled shifters with long PMOS loads
     - about 1.1 nA from VDDA in every latch state at tt (66 nA of
       leakage at ff_hot), arbiter bench in the CI run

The path-difference sigma at the arbiter inputs is 54.1 ps at tt, from
64 samples of path_mismatch, where the plan expected 12 to 20 ps. The
plan's figure took the stage delay as 70 to 90 ps, and the kit's mismatch
acts on slower edges here. A larger sigma makes the responses more
reliable, so no change was made for it.

2. Race benches
===============

A race delta must be known to a few hundredths of a ps, because the
aggressor moves it by 0.01 to 0.16 ps. The following was found on the
whole circuit and on the core alone, and the race benches are built
around it.

- With only the truncation-error control, ngspice takes 50 to 70 ps
  steps across a 40 ps edge, and a delta at reltol = 1e-4 was 2.2 ps off
  the converged figure. Tighter reltol and trtol = 1 did not fix it.
- A hard 2 ps maximum step converges the delta to 0.003 ps, but over a
  whole 100 ns period it costs fifty times the points.
- Breakpoints every 2 ps from a PWL source gave 2.8 times the points of
  a 2 ps cap and an error of 0.017 ps, because each breakpoint drops the
  integration order.
- A sine on an isolated node, gated by a PULSE window around each race,
  limits the step through its own truncation error only inside the
  window (the step pacer). At 32 GHz it came within 0.0014 ps of the
  converged delta on the first race.
- meas results keep seven digits, so a crossing at 3 us is known to
  1 ps only. Crossings are measured relative to the launch (trig at=)
  and the delta by trig and targ, which keeps full precision. echo
  prints six digits, so deltas are written in fs.
- A reset restores the netlist's options and clears the save list. The
  half-tolerance reltol is set after the reset, and save is given
  before every transient, because a run that kept every node grew to
  2.5 GB.
- KLU gave the same deltas (within 5 fs) about a fifth faster on the
  first cut's schematic, but on the extracted array it took four times
  the Newton iterations (section 4, failure 15), so the default solver
  is used in every bench.

The first pacer was one sine at 32 cycles a race, set from a
calibration response at the start of each reliability run (about 12 GHz
at tt, 8 GHz at ss_cold and 16 GHz at ff_hot), with its window ending
0.25 ns after the race plus 5%. The figures below are that pacer's. It
was replaced by three sines 120 deg apart at 24 cycles a race and reltol
= 3e-4 under the pacer (section 3), which keep the step more even
through each race. The quiet and aggressed runs share the pacer, so most of its error
cancels in the figure that matters, the change of a delta under the
aggressor. That change was compared with a 32 GHz run on five races.

.. list-table::
   :header-rows: 1

   * - Pacer
     - Largest error of the aggressor's delta change (tt)
     - Largest error of the delta itself (tt)
   * - 8 GHz
     - 216 fs
     - 461 fs
   * - 12 GHz
     - 87 fs
     - 121 fs
   * - 16 GHz
     - 17 fs
     - 111 fs
   * - 24 GHz
     - 18 fs
     - 27 fs

At ss_cold, 11 GHz gave 76 fs and 16 GHz 47 fs against 32 GHz. A
numerical error e flips a share of about 0.8 e / sigma of the responses,
so 87 fs at tt (sigma 54 ps) gives about 0.13%, within the plan's 0.2%
share for numerics. At ss_cold the rule gives 8 GHz, and the
half-tolerance repeat moved a delta by up to 0.42 ps there, which bounds
the share at about 0.4% (sigma 77 ps), over the plan's 0.2%. Such flips
can only add to the measured added flip rate, which was 0% at every
corner on the first cut's schematic (section 5 gives the extracted
array's). The function bench judges only races led by 20 ps or more and
uses 8 GHz. The hd bench runs without a pacer, because a numerical
error of a few ps can only move a race within a few ps of a tie.

3. CPU time
===========

The final sources were measured in two `.ci/run`s on clean clones, each
with an empty HOME and under /usr/bin/time. The first used all eight
cores of this machine (commit "Block configurations beside the whole
IP's run only with cores to spare; the CPU budget missed on this machine
stands in the pending list"). The second was held to two cores by
taskset, as a 2-core CI machine would run it (commit "README: files of
the shift, the response table and the runs outside CI"). The commits
between the two change only comments and documents, and the two runs
wrote the same values.csv for every configuration. signoff ran eight
simulations at a time in the first and two in the second. The CPU of
every process under the clone was read from /proc once a second by a
script kept outside the repository, so a process's figure may be short
by up to a second, and processes that ended within a second are missed.
A run is one sample at one corner. The model's runs are the sums of
their ten decks, and hd's of its two.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU, eight cores
     - CPU, two cores
     - Longest run, eight and two cores
   * - reliability
     - 8 at each corner
     - 7,390 s (tt 2,052, ss_cold 2,808, ff_hot 2,530)
     - 6,606 s (tt 1,830, ss_cold 2,314, ff_hot 2,462)
     - 371 s (ss_cold), 330 s (ff_hot)
   * - model
     - 2 at each corner
     - 1,289 s
     - 1,074 s
     - 284 s, 225 s (ss_cold)
   * - hd
     - 2 at tt
     - 987 s
     - 658 s
     - 544 s, 341 s
   * - path_mismatch
     - 64 at tt, 32 at each extreme
     - 876 s
     - 832 s
     - 12 s, 10 s
   * - function
     - 2 at each corner
     - 740 s
     - 599 s
     - 149 s, 123 s (ss_cold)
   * - arbiter_offset
     - 16 at each corner
     - 705 s
     - 683 s
     - 17 s, 16 s
   * - sequence
     - 2 at tt
     - 434 s
     - 383 s
     - 221 s, 193 s
   * - current
     - 2 at tt
     - 135 s
     - 110 s
     - 74 s, 56 s
   * - gr_core.toml core_skew
     - 3
     - 134 s
     - 107 s
     - 46 s, 38 s
   * - path_skew
     - 3
     - 128 s
     - 107 s
     - 48 s, 38 s
   * - arbiter, ldo_loop, ldo_startup, ldo_reference, arbiter_tie
     - 3 each
     - 125 s
     - 119 s
     - 15 s, 15 s
   * - faults (qb_load_model, qb_load, ota_swap, core_open, lfsr_tap)
     - 2, 3, 3, LVS and 1
     - 451 s
     - 414 s
     - 56 s, 49 s a deck (qb_load_model)
   * - logic_flow, logic_tb, DRC, LVS, extraction, pytest, packages
     -
     - 401 s (the rest of the total)
     - 357 s (the rest of the total)
     -

On eight cores the run took 31 min 47 s and 13,795 s of CPU (13,659 s
user, 136 s system). On two cores it took 1 h 43 min 46 s and 12,049 s
(11,933 s user, 116 s system), within the budget of 13,000 CPU-s and
the 120 minutes of a 2-core CI machine. Both exited 0 with SIGNOFF OPEN
for guess-race, listing reliability_numerics and model_prediction, and
SIGNOFF PASS for gr_core and gr_arbiter. A third clean-clone run on
all eight cores, of commit "Design notes: the CPU ledger's control
figures name the runs they come from" (documents changed only), took
26 min 37 s and 11,696 s of CPU (11,578 s user, 117 s system), with exit
0 and the same values.csv, so the 30-minute aim on eight cores was met
in that run and missed by 1 min 47 s in the first. The reliability bench is the long pole
there, because its 24 runs of 4 to 6 minutes start in the first minutes
and end about 22 minutes in, and the benches that start after them
fill the last ten.

A run's CPU grows with the number of runs beside it on this machine, so
the same benches took 13% less on two cores (hd 33% less, reliability
11%). The machine's own speed also varied. The first two-core run of
these sources, before the block configurations were held back on two
cores (commit "Pending: the numerics row's record names the shift split
run"), took 14,747 s and 2 h 6 min 40 s, over both limits. On that day a
reliability run at tt sample 1 took 268 s alone, against a mean of
167 s a tt run in the first two-core ledger (commit "Reliability bench
on a three-phase pacer at reltol 3e-4, a breakpoint-free aggressor and
a reset per condition; logic flow on one thread") and 225 s in the
two-core run above. Run side by side, the reliability deck of commit
"Record the second two-core clean-clone CI run" and the final one took
545 s and 537 s at tt, so the shift work added no cost to the bench. The budget therefore holds
with a margin of 7% at this machine's speed on the day of the final run,
and would not at its slowest measured speed.

The earlier ledgers of this section gave 10,208 s and 10,220 s on two
cores (commits "Reliability bench on a three-phase pacer at reltol 3e-4,
a breakpoint-free aggressor and a reset per condition; logic flow on one
thread" and "Record the second two-core clean-clone CI run"). The
eight-core runs before the shift work took 17,949 s and 16,612 s with
the first reliability deck, and 17,009 s (48 min 48 s) with the
three-phase pacer deck and the block configurations run after the
whole IP's.

These were tried to cut the CPU, most of them on the reliability bench,
which held two thirds of the total in the first eight-core runs, each
with the same samples and responses.

1. A response period of 65.8 ns in place of 100 ns, with LAUNCH high for
   10 ns and the challenge changed 15 ns after each launch. The period is
   6.38 cycles of the 97 MHz aggressor, so its phase does not repeat
   within 32 responses, and VREG was within 3.5 mV of its idle level at
   every launch (vreg_launch_mv). At ff_hot the 100 ns period leaves the
   same 3.1 mV, and only a 300 ns period returns to idle. Run side by
   side on the schematic, a sample took 5 to 7% less CPU than with the
   100 ns period (217 s against 233 s at tt), because the time between
   races holds few steps. Kept.
2. alter of the aggressor and pacer sources in place of a reset for each
   condition. Run side by side on the schematic at ff_hot, it took 397 s
   against 361 s with a reset before each condition, because a transient
   repeated after alter took 11 to 18% more CPU for the same iterations.
   The deck now resets before every condition.
3. Joining the extraction's parallel fingers (section 8), which took
   path_skew from 36.4 s to 24.8 s.
4. The default solver in place of KLU for the long transients on the
   extracted array (section 4, failure 15), which took a function run
   from 215 s to 83 s.
5. The pacer's shape and the tolerance under it. The table gives the
   aggressed condition of tt sample 1 (32 races and the calibration
   response), run with plain ngspice and `rusage` on the composed deck
   of the second eight-core CI run (extracted array), with the pacer and
   reltol changed. Up to eight such
   runs shared the machine, so Newton iterations are compared in place
   of CPU. The first error column is the largest change of a delta when
   the run is repeated at twice the pacer and half reltol, as the row
   reliability_numerics measures it. The second is the largest
   difference from two sines at 64 cycles and reltol = 5e-5.

   .. list-table::
      :header-rows: 1

      * - Pacer, cycles a race
        - reltol
        - Newton iterations
        - Half-tolerance change
        - Against 64 cycles
      * - none
        - 1e-4
        - 65,077
        - not run
        - 12.4 ps
      * - one sine, 32 (the first deck)
        - 1e-4
        - 150,658
        - 0.47 ps
        - 0.46 ps
      * - two sines 90 deg apart, 32
        - 1e-4
        - 169,057
        - 0.12 ps
        - 0.12 ps (its own half-tolerance run)
      * - two sines, 24
        - 1e-4
        - 141,283
        - 0.21 ps
        - 0.22 ps
      * - two sines, 20
        - 1e-4
        - 128,027
        - 0.45 ps
        - 0.47 ps
      * - three sines 120 deg apart, 20
        - 1e-4
        - 131,793
        - 0.22 ps
        - 0.24 ps
      * - three sines, 16
        - 1e-4
        - 117,816
        - 0.36 ps
        - 0.38 ps
      * - three sines, 20
        - 2e-4
        - 107,904
        - 0.35 ps
        - 0.39 ps
      * - three sines, 24 (kept)
        - 3e-4
        - 98,392
        - 0.34 ps
        - 0.37 ps
      * - three sines, 20
        - 3e-4
        - 89,847
        - 0.43 ps
        - 0.46 ps
      * - three sines, 20
        - 1e-3
        - 52,004
        - 2.39 ps
        - 2.57 ps

   About a quarter of the time points were rejected by the
   truncation-error test with any pacer, so the steps are set by the
   circuit's edges as much as by the pacer. Three sines at 24 cycles and
   reltol = 3e-4 were kept. They use 65% of the first deck's iterations
   and halve its error against the 64-cycle run.
6. The aggressor as a B source in place of a PULSE source, with the same
   trapezoid, so that its corners set no breakpoints. Because the
   trapezoid is now an expression of the deck's own, the reliability
   post script prints the span of VDDA over the 32 aggressed captures
   (vdda_swing_mv, 50.0 mV in every sample of the second two-core run) and fails a
   run where it is under 0.8 of the aggressor or where VDDA moves by
   more than 5 mV over the quiet captures. With three sines
   at 20 cycles it took 121,905 iterations against 131,793, and the
   half-tolerance change was 0.22 ps in both. Kept.
7. Not kept: `bypass=1` (deltas 3.1 ps from the 64-cycle run), trtol = 1 without a pacer (116,947 iterations and
   1.07 ps), Gear integration (199,655 iterations against 141,283 with
   two sines at 24 cycles), and itl4 = 30 or 100 (the same iterations,
   so no time point failed to converge within ten).
8. The logic flow on one thread (guessrace/logic.py). It gave the same
   slack, cells and area in 74 CPU-s against 243 CPU-s on eight.
9. Not kept: grounding the coupling capacitors between signal nets of
   the extraction. It brought KLU's Newton iterations back to the
   schematic's, but drops the coupling between the two racing paths
   (0.63 fF between t0 and b0).
10. The block configurations (gr_core.toml and gr_arbiter.toml) run
    beside the whole IP's, one core each, when make has more than two
    jobs, and after it on two cores (Makefile). Kept.
11. The sequence bench's row leads the own rows of guess-race.toml,
    because signoff starts benches in the order of their first rows,
    the included ones first, and the bench had started last. Kept.
12. The time points of the quiet condition at tt sample 1 were counted
    (19,194). 78% lie inside the pacer windows, with a median step of
    9.5 ps, 9% in the reset after LAUNCH falls, 4% at the challenge
    change and 7% in the idle time at the 1 ns step cap. Not changed,
    because the windows hold the steps that the numerics row is decided
    by, and the rest is a fifth of the points.

4. Design failures
==================

Each failure met so far is listed with its cause and fix.

1. The first regulator had 5 to 24 deg of phase margin. Its pass device
   of 10/0.5 put about 40 fF on the OTA output, and its decoupling was
   15 pF, not the 32 pF intended, from an arithmetic slip (four 480 um2
   devices, which measure 3.73 pF each). The pass device became 10/0.15
   with the mirror at the same L, and the decoupling ten 50/10 devices
   (39 pF).
2. The first stage took about 200 ps. The TG NMOS cuts off near 0.6 V
   on a rising edge and a minimum PMOS finishes the swing slowly. The TG
   PMOS became 0.84 and the output inverter 1.26/1.89, which gives
   159 ps. The plan's 70 to 90 ps is not reached with nfet and pfet_01v8
   at 1.4 V, since no sweep point beat 145 ps with a minimum TG NMOS
   (section 6).
3. The first arbiter had an offset sigma of 5.3 ps. Only its NMOS stacks
   matter, and 1 um devices have about 20 mV of Vt sigma. The NMOS
   became 3 um with a minimum input PMOS. The input device at the foot
   of the stack resolved faster but sensed well below VREG/2, where the
   drivers' slew mismatch appears as offset, so it stays at the output.
4. The arbiter-offset bench first read a latch still metastable at the
   end of its window as a bottom win, which put 0.3 ps of false offset
   on the symmetric circuit. The decision is now the sign of q_b - q.
5. The race benches' deltas were 2 ps off and their crossing times
   rounded to 1 ps (section 2). The step pacer and relative measures
   fixed both.
6. The eight-instance hd deck spent 4 minutes expanding subcircuits,
   which in ngspice grows with about the square of the instance count
   (2.9 s for one gr_top, 45 s for four, 185 s for eight). A run of eight
   instances took more than 34 CPU-minutes for 32 challenges, and 45
   for 16 with KLU, which is slower than the default solver on that
   matrix. The deck now holds six instances (15 pairs a sample) racing
   16 challenges, without KLU, and takes 823 s.
7. A reliability run grew to 2.5 GB because a reset cleared its save
   list (section 2).
8. The corner read-back of the reliability deck was lost at the next
   analysis, because a vector made after an analysis belongs to its
   plot. Loop vectors are now made before the first analysis, and the
   read-back uses ngspice variables (set).

9. At ss, 1.62 V, 0 C the first arbiter's metastable point sat below
   every latch device's threshold, so a 0.05 ps lead took 3.45 ns and
   RESP and RESP_B both rose while it was undecided. Low-Vt feedback
   PMOS and a filter after the latch fixed both (section 7).
10. The hd figure counted an invalid response as a difference, so six
    dies that answered half of their challenges with both outputs low
    gave 50%. Any invalid response now makes hd_percent a failing value,
    and the post script checks that it read sixteen races from each die.
11. The drawn fault device's implant first ended 0.14 um short of the
    filter's, which left a sliver narrower than nsdm.2 allows. The
    implant now covers both.
12. The arbiter_tie bench first counted q and q_b both high as two
    answers, but both rest high and the winner's falls. It now counts
    time points at which both are low.
13. Magic's extraction holds every finger as its own transistor, which
    made the extracted benches about half again as slow as the
    schematic. The PUF benches simulate the extraction with parallel
    fingers joined (section 8).
14. The schematics drew each wide device as one transistor, while the
    layout draws it as fingers of 0.42 to 0.63 um, whose kit mismatch
    per unit area is larger. With the slower extracted edges, the
    path-difference sigma at tt is 96.3 ps on the extraction against
    54.3 ps on the schematic (section 8). A larger sigma only makes the
    responses more reliable, and the skew goals divide by the schematic
    sigma as the specification sets, so no change was made.

15. With the extracted array, KLU took four times the Newton iterations
    of the default solver in the function bench's calibration transient
    (40,584 against 9,705 for 4,041 and 3,162 time points) and 215 s of
    CPU for a function run against 83 s without it. Grounding the
    coupling capacitors between signal nets brought KLU back to the
    schematic's count, so the denser matrix is the cause. The function,
    reliability and current benches use the default solver. path_skew,
    whose 2 ps step cap sets its time points, stays faster with KLU
    (27 s against 35 s).

16. The model's first core decks held four copies of gr_core, each on a
    regulator of its own. Netlist expansion took about 40 s of such a
    deck, and the default solver found its operating point only by slow
    true gmin stepping, so one transient of four copies took 290 s
    against 12 s for one copy. Each core deck now holds one copy, with
    its own regulator and seed, and eight decks make a sample.
17. The model's arbiter deck first moved its four copies' leads with
    alterparam, which needs a reset, and each reset re-expanded the four
    copies (89 s a deck). The race sources are now moved by alter on
    their PWL values (about 50 s a deck). The deck's per-copy node names
    must be written as xa{$c} in ngspice's control language, because
    xa$&copy.t2 reads as a vector named copy.t2.
18. The arbiter_offset deck named both its VREG-level launch drivers and
    the response register's kit buffers xlt and xlb, which ngspice
    accepted without a warning. Whether their expanded names collided was
    not checked. The buffers are now named xrt and xrb, and the renamed
    deck gave the same offsets in the CI run (1.41, 1.84 and 1.23 ps
    sigma).
19. The reliability deck's first version with a reset before every
    condition kept the tail of the old nominal block, whose extra end
    closed the condition loop early. Each pass then reset the circuit
    without a transient, and a run at ss_cold reset 1,579 times in 8
    minutes without a race. The tail was removed. The records now carry
    each condition's aggressor delay, which showed the same delay after
    every reset.
20. The arbiter bench printed a growth of 0 ns a decade, a pass, for a
    dead arbiter, because both of its windows then read the whole
    10 ns. A failed 5 ps race alone would have printed -9.14 ns, which
    meets the limit by being negative. The bench now prints 10 ns a
    decade when any of its four races lacks its right answer. With the
    latch outputs tied by a temporary source, `signoff sim
    signoff/guess-race.toml arbiter --corner tt` printed 0 before the
    fix and 10 after it, and the working arbiter 0.196 in both.
21. The reliability calibration fell back to a fixed 4.6 ns race when
    it found no arbiter input edge, while the extracted race at ss_cold
    takes about 4.7 ns, so a broken calibration could leave races
    outside the pacer window unnoticed. The deck now writes a window of
    -1 s and stops, and the post script refuses such a run, a race that
    reaches the arbiter outside its window, and a condition with other
    than its 32 races (2 for the half-tolerance repeat).
22. The sequence judge counted the 200-clock hold from the first clock
    edge that reads the reset released, while gr_seq starts its count
    two clocks later, after its reset synchroniser. A hold of 199
    clocks then passed, because its seventeenth launch fell on the
    bench's last edge and was never captured. The judge now counts
    after the synchroniser, and cases of 199, 200 and 201 clocks hold
    it (test_hold_counted_after_the_synchroniser).
23. The datasheet gave VREF as 0.9 to 1.1 V, the plan's range for the
    OTA's headroom. VREG follows 1.4 times VREF, so it leaves its 2%
    band outside 0.988 to 1.009 V (section 12). The datasheet now gives
    that range.

5. Rows not met
===============

reliability_numerics is a row of the project's own. It holds the
largest change of a delta when two aggressed races are repeated with the
pacer doubled and reltol halved to 0.01 ps in every sample. Its figure,
the worst of eight samples on the extracted array, was 0.30 ps at tt,
0.45 ps at ss_cold and 0.12 ps at ff_hot in the CI run of section 3, with
three pacer sines at 24 cycles a race and reltol = 3e-4. These attempts
were made.

1. No pacer, reltol = 1e-4 and 5e-5: deltas moved by picoseconds.
2. Breakpoints every 2 ps: 0.017 ps from the converged delta, at 2.8
   times the points of a 2 ps cap.
3. One pacer sine at 32 GHz against 64 GHz: 0.0023 to 0.0075 ps, which
   meets the row, but a reliability response then costs about 15 s at
   tt, and the three corners about 400 CPU-minutes, over the 45-minute
   limit of CI on eight cores.
4. One sine at 32 cycles a race on the first cut's schematic, with KLU:
   up to 0.080 ps at ff_hot and 0.42 ps at ss_cold, where it runs at
   8 GHz.
5. One sine at 32 cycles a race on the extracted array with the default
   solver: 0.49 ps at tt, 0.56 ps at ss_cold and 0.097 ps at ff_hot, in
   the eight-core CI runs of section 3.
6. Three sines at 24 cycles a race with reltol = 3e-4 under the pacer,
   as in CI now: 0.30 ps at tt, 0.45 ps at ss_cold and 0.12 ps at ff_hot,
   in two thirds of the iterations of attempt 5 (section 3).

Attempt 3 named no run. Its setting's nearest relative was run since
in the shift split below (three sines at 32 GHz and reltol = 1e-4,
repeated at 64 GHz and 5e-5), and moved a delta by up to 0.021 ps at tt,
0.057 ps at ss_cold and 0.026 ps at ff_hot, which does not meet the
row either.

The row stays pending. What it protects is the numerical share of the
added flips. By the rule of section 2 the CI figures bound it at about
0.3% at tt (extracted sigma 96.3 ps) and 0.5% at ss_cold (schematic
sigma 77.6 ps, the extracted one not having been run there). The one
added flip of the CI run lies inside that band. It is ss_cold sample 4,
response 7, a race led by the top path by 2.60 ps quiet and 2.44 ps
aggressed, which sits at that die's arbiter threshold and reads as a
top win quiet and a bottom win aggressed. The deck with one sine gave
2.62 and 2.50 ps there and read both as top wins. The two decks differ
by less than the half-tolerance change of 0.45 ps at ss_cold, so this
flip can be numerical.

Added flips from the shift
--------------------------

The count of added flips in 256 responses a corner can not resolve the
aggressor's effect, because a race's difference moves under the
aggressor by far less than the bench's numerical change of a
difference. The count stays as the specification's figure. Beside it
the own row added_flip_expected uses the shift of every race, its
aggressed difference less its quiet one on the same die, challenge and
aggressor phase, which the bench already makes. A response flips when
the shift carries the difference across the die's arbiter threshold
theta, so for differences of rms sigma the expected share is

    rate = 100 phi(theta / sigma) E|shift| / sigma  (percent)

to first order (guessrace/shift.py). sigma is the rms of the die's 32
quiet differences. theta is taken from the die's own decisions: it lies
between the largest lead read as a bottom win and the smallest read as
a top win, and the point of that bracket nearest zero is used, which
gives the largest density. Both runs' numerical errors add to |shift|
on average, so the rate is an upper estimate. The row holds it to 0.5%
at every corner, the mean of eight samples. A reliability run at tt
(`signoff sim signoff/guess-race.toml reliability --corner tt
--samples 2`) gave 0.021 and 0.030%, with mean shifts of 0.048 and
0.063 ps and theta = 0 in both dies. The eight-core CI run (section 3)
gave 0.026% at tt, 0.050% at ss_cold and 0.013% at ff_hot, from mean
shifts of 0.032 to 0.063, 0.126 to 0.170 and 0.010 to 0.016 ps and
raced sigmas of 60 to 117, 100 to 198 and 32 to 65 ps. theta came out
between -2.7 and 4.8 ps where it was not zero.

The aggressor's linear part is split from the rest by make shift-split.
It runs the reliability deck with split_races = 4, which races the
first four responses of each sample quiet, at +50 mV and at -50 mV of
aggressor, with three pacer sines at 32 GHz and reltol = 1e-4, and
repeats the three runs at 64 GHz and 5e-5. Die, challenges, aggressor
phase and preceding races are those of the reliability conditions. The
linear shift of a race is (shift at +A less shift at -A) / 2, and its
numerical error is the mean of the +A and -A runs' changes between the
two settings. The table gives the run of `make shift-split` (two
samples of four races at each corner, extracted core, 4,515 CPU-s and
23 min 32 s with four runs at a time).

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean linear shift
     - Largest linear shift
     - Largest error of a linear shift
     - Races resolved
     - Largest change of a run's delta
   * - tt
     - 0.044 ps
     - 0.117 ps
     - 0.017 ps
     - 7 of 8
     - 0.021 ps
   * - ss_cold
     - 0.133 ps
     - 0.263 ps
     - 0.030 ps
     - 6 of 8
     - 0.057 ps
   * - ff_hot
     - 0.018 ps
     - 0.066 ps
     - 0.014 ps
     - 5 of 8
     - 0.026 ps

A race is resolved where its linear shift is larger than its error. The
even part, (shift at +A plus shift at -A) / 2, was 0.010, 0.025 and
0.002 ps in the mean, inside its own error in most races. The linear
shifts agree with the mean shifts that the reliability bench measures
(0.032 to 0.063 ps at tt, 0.126 to 0.170 ps at ss_cold and 0.010 to
0.016 ps at ff_hot in the CI run), because its quiet and aggressed runs
share their pacer and most of their numerical error. The expected rate
of the CI row is therefore close to the aggressor's own, and 20 to 70
times under the specification's 1% stretch row.

6. Budgets of the plan
======================

These budgets of the plan were missed by the first cut, with no row of
the specification failing because of them.

.. list-table::
   :header-rows: 1

   * - Budget
     - Plan
     - Measured
   * - Stage delay
     - 70 to 90 ps
     - 159 ps
   * - Race at tt
     - 1.5 ns
     - 2.5 ns on the schematic (3.6 ns at ss_cold), 3.5 ns on the
       extracted core (path_skew at tt)
   * - Path-difference sigma at tt
     - 12 to 20 ps
     - 54.1 ps
   * - VREG droop a launch edge
     - 12 mV
     - 14.1 mV, a quasi-static estimate from the current bench on the
       extracted core (CI run)
   * - OTA gain
     - near 15
     - 12.7 (9.5 at ff_hot)

VREG mismatch over 12 samples at tt spread from 1.395 to 1.420 V, mostly
from the 0.15 um mirror, so three sigma can pass 2% of 1.4 V. No row
bounds it.

7. Arbiter regeneration
=======================

At ss, 1.62 V, 0 C the first latch's metastable point sat near 0.63 V,
where every latch device was below threshold, so a near tie took
nanoseconds to resolve and both responses rose meanwhile. The feedback
PMOS became low-Vt devices (pfet_01v8_lvt, 1.5/0.35), and a filter after
the latch holds q and q_b at rest until the latch nodes are a PMOS
threshold apart. The table gives the time from the later arbiter input
to RESP for each lead, on the schematic, from the arbiter bench with its
near-tie lead set to each value (`signoff sim signoff/guess-race.toml
arbiter --corner tt,ss_cold --schematic`, with `small` altered).

.. list-table::
   :header-rows: 1

   * - Lead
     - Before, ss_cold
     - After, ss_cold
     - Before, tt
     - After, tt
   * - 5 ps
     - 0.48 ns
     - 0.80 ns
     - 0.29 ns
     - 0.58 ns
   * - 0.5 ps
     - 1.85 ns
     - 1.07 ns
     - 0.63 ns
     - 0.73 ns
   * - 0.05 ps
     - 3.45 ns
     - 1.33 ns
     - 0.98 ns
     - 0.89 ns
   * - 0.005 ps
     - 4.70 ns
     - 1.59 ns
     - 1.22 ns
     - 1.04 ns
   * - Growth a decade
     - 1.37 ns
     - 0.27 ns
     - 0.35 ns
     - 0.16 ns

The filter and the output inverters add about 0.3 ns to a clear
decision, which the 3 ns limit leaves room for. RESP and RESP_B were
never both asserted in any race after the change. These variants were
tried at ss_cold before the choice, each by the same arbiter bench: a
low-Vt foot NMOS alone (0.97 ns a decade), low-Vt NMOS and PMOS
together (0.21 ns a decade, but an offset sigma of 2.26 ps at ss_cold
from the larger Vt spread), a 3 um standard feedback PMOS (0.15 ns a
decade at 3 fF more on each latch node), and a low-Vt PMOS of 1.0 um
(0.27 ns a decade, like 1.5 um). The low-Vt feedback PMOS of 1.5 um
adds under 0.005 ps of offset a mV of its Vt (design/arbiter_sensitivity.py),
so the offset still comes from the NMOS stacks.

The arbiter_offset bench decides from the latch's own nodes qi and
qi_b, behind the filter, so an undecided latch is never read as a
bottom win. The sweep below, of an ideal capacitor on qi_b with mismatch
off, sized the planted fault fault_qb_load (schematic, arbiter_offset
bench with the capacitor added to a scratch copy of the arbiter).

.. list-table::
   :header-rows: 1

   * - Load on qi_b
     - tt
     - ss_cold
     - ff_hot
   * - 0 fF
     - -0.06 ps
     - 0.06 ps
     - -0.07 ps
   * - 4 fF
     - -6.70 ps
     - -7.64 ps
     - -6.13 ps
   * - 8 fF
     - -12.62 ps
     - -14.49 ps
     - -11.64 ps
   * - 12 fF
     - -18.35 ps
     - -20.81 ps
     - -16.91 ps
   * - 16 fF
     - -23.59 ps
     - -26.70 ps
     - -21.90 ps

The fault is a 1.1/0.7 NMOS whose gate is qi_b, drawn below the centre
rail and added to the schematic. On the extracted arbiter with mismatch
off it moved the offset to -9.51 ps at tt, -10.63 ps at ss_cold and
-8.75 ps at ff_hot, and arbiter_resolve read 10 ns (a wrong decision) at
every corner (`signoff sim signoff/guess-race.toml arbiter_offset
arbiter --samples 0` on a copy with tests/faults/qb_load.patch applied).

8. Layout
=========

layout/draw_core.py draws gr_stage, gr_launch, gr_arbiter and an end
dummy with its own device function, and places them by abutment in
gr_core. Every cell is mirrored about the VSS rail on the centre line,
and the stage's cross nets and the latch's cross-coupling run through
the same balanced crossover, with equal met1 and met2 runs and vias on
each net. VREG rails lie on both long edges and VSS on the centre line,
each labelled at both ends of the array. The challenge pins and LAUNCH
leave on met2 at the bottom edge. doc/layout_core.png shows the array
and, below it at four times the scale, gr_launch, gr_stage and
gr_arbiter, rendered from the GDS by layout/plot_layout.py.

The table gives the capacitance of each mirrored pair in Magic's
capacitance-only extraction of the unit cells (`signoff extract
signoff/gr_core.toml gr_stage gr_arbiter`, then layout/balance.py).

.. list-table::
   :header-rows: 1

   * - Cell
     - Pair
     - Top
     - Bottom
     - Difference
   * - gr_stage
     - in_t, in_b
     - 3.0029 fF
     - 3.0086 fF
     - -0.0057 fF
   * - gr_stage
     - m_t, m_b
     - 1.9590 fF
     - 1.9590 fF
     - 0.0000 fF
   * - gr_stage
     - out_t, out_b
     - 1.7165 fF
     - 1.7154 fF
     - 0.0011 fF
   * - gr_arbiter
     - in_t, in_b
     - 0.8649 fF
     - 0.8652 fF
     - -0.0002 fF
   * - gr_arbiter
     - qi, qi_b
     - 5.3762 fF
     - 5.3676 fF
     - 0.0086 fF
   * - gr_arbiter
     - q, q_b
     - 0.6895 fF
     - 0.6895 fF
     - 0.0000 fF

All four cells pass the kit's KLayout deck and Magic's full rules with no
error, and LVS matches for each, in `signoff run signoff/gr_core.toml`
and `signoff run signoff/gr_arbiter.toml`. The areas are 80.5 um2 for
gr_stage, 124.6 um2 for gr_launch, 100.7 um2 for gr_arbiter and
1543.5 um2 for gr_core (163.0 um by 9.47 um).

The extracted array is slower than the schematic. Its race at tt takes
3.5 ns against 2.4 ns on the schematic (path_skew at tt, from the
LAUNCH edge to the later path output), because the drawn wiring on the
path nodes is more than twice the schematic's estimates (m_t 1.96 fF
against 0.8 fF, and out_t with the next unit's in_t 4.72 fF against
1.2 fF). The skew of the
extracted array with mismatch off is given below, from gr_core.toml's
core_skew bench (array alone, VREG ideal at 1.4 V) and from path_skew
(the whole circuit, CI run).

.. list-table::
   :header-rows: 1

   * - Challenge
     - tt
     - ss_cold
     - ff_hot
   * - all-zero
     - -1.243 ps
     - -1.809 ps
     - -0.815 ps
   * - all-one
     - -0.185 ps
     - -0.329 ps
     - -0.106 ps
   * - odd stages cross
     - 0.042 ps
     - 0.065 ps
     - 0.027 ps
   * - even stages cross
     - 0.085 ps
     - 0.120 ps
     - 0.054 ps
   * - worst over sigma
     - 0.023
     - 0.023
     - 0.028

The schematic's skew is 0 ps for every challenge, since its two paths
are the same netlist (`signoff sim signoff/guess-race.toml path_skew
--corner tt --schematic`).

Magic writes each finger of a transistor as its own device, so the
extracted array holds 403 transistors against the schematic's 286.
path_skew at tt took 24.6 s of CPU on the schematic and 36.4 s on
Magic's extraction. layout/merge_fingers.py joins fingers with the same
nets, model, w and l into one instance with m and the kit's mult set to
the count, which keeps their mismatch spread, and the PUF benches
simulate that netlist (make pex). On it path_skew took 24.8 s and printed
the same skews as on Magic's netlist to the last digit (1.256, 0.043
and 0.085 ps at tt). gr_core.toml keeps Magic's own netlist. A deck of
300 copies of each form at tt with mismatch on gave a drain-current
sigma of 18.6% for two separate 0.63 um fingers and 19.6% for one
instance of m = 2 and mult = 2, so the joined device keeps the fingers'
spread within the sampling error.

The path-difference sigma of the extracted circuit at tt is 96.3 ps, the
sigma of the all-zero delta over 64 samples of path_skew (`signoff sim
signoff/guess-race.toml path_skew --corner tt --samples 64`). The
schematic sigma is 54.3 ps (path_mismatch, 64 samples, CI run), and it
is the one that the specification's skew goals divide by. The extracted
arbiter's offset sigma is 1.41 ps at tt, 1.84 ps at ss_cold and 1.23 ps
at ff_hot, against 1.48, 1.94 and 1.19 ps on the schematic (16 samples
each, `signoff sim signoff/guess-race.toml arbiter_offset --corner
tt,ss_cold,ff_hot`, run on the schematic before the arbiter was drawn
and again on its extraction).

9. Runs outside CI
==================

make crossings runs each block's shortest bench once at four corners
that CI does not run, on the extracted array and arbiter with the rest
on the schematic. ss_high_cold is ss at 1.98 V and 0 C, ff_low_hot ff at
1.62 V and 85 C, and the other two put the passives at the opposite
extreme to the transistors (ss at 1.62 V and 0 C with low resistance and
capacitance, ff at 1.98 V and 85 C with high). The table gives the
results of one such run (`signoff sim design/crossings.toml ldo_loop
ldo_startup arbiter path_skew path_mismatch --corner
ss_high_cold,ff_low_hot,ss_cold_passive_low,ff_hot_passive_high
--samples 2`, 812 s of CPU, run on Magic's netlist of the array before
its fingers were joined). Every row held at every crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_high_cold
     - ff_low_hot
     - ss_cold_passive_low
     - ff_hot_passive_high
   * - Phase margin (ldo_loop)
     - 56.97 deg
     - 81.20 deg
     - 63.74 deg
     - 78.35 deg
   * - Start-up (ldo_startup)
     - 0.748 us
     - 0.892 us
     - 0.903 us
     - 0.735 us
   * - VREG after start-up
     - 1.4056 V
     - 1.4054 V
     - 1.4014 V
     - 1.4185 V
   * - Arbiter, 5 ps lead to RESP
     - 0.765 ns
     - 0.417 ns
     - 0.775 ns
     - 0.407 ns
   * - Arbiter, 0.5 ps tie case to RESP
     - 1.267 ns
     - 0.643 ns
     - 1.287 ns
     - 0.629 ns
   * - Arbiter, growth a decade
     - 0.342 ns
     - 0.138 ns
     - 0.348 ns
     - 0.134 ns
   * - RESP and RESP_B both asserted
     - 0
     - 0
     - 0
     - 0
   * - Extracted skew, all-zero and all-one
     - 1.832 ps
     - 0.826 ps
     - 1.857 ps
     - 0.803 ps
   * - Extracted skew, odd stages
     - 0.067 ps
     - 0.027 ps
     - 0.067 ps
     - 0.026 ps
   * - Extracted skew, even stages
     - 0.126 ps
     - 0.053 ps
     - 0.123 ps
     - 0.053 ps
   * - path_mismatch, two samples (schematic)
     - -77.7, 96.4 ps
     - -21.4, 34.2 ps
     - -79.2, 98.0 ps
     - -20.5, 33.3 ps

signoff takes no fewer than two mismatch samples, so path_mismatch ran
two where one was planned, and the arbiter and path_skew benches also
ran their two mismatch samples. Those are not judged, because the
arbiter and skew rows hold with mismatch off, and in them a 5 ps lead at
the drivers arrives at the latch changed by the stages' mismatch.

The first cut's reliability bench (schematic, 100 ns response period)
was run once at tt with the aggressor at zero amplitude in both runs
(8 samples, 256 responses). It gave no added flip, and every delta was
the same in the two runs. Both runs had the same netlist and options, so
the control could only read zero, and it has been dropped. The shift
split of section 5 (make shift-split) takes its place.

10. Additive-delay model
========================

The model (model/) takes its parameters from block simulations of the
drawn leaves at the same corner, made by the command bench model
(guessrace/model_bench.py). A sample runs eight core decks, one arbiter
deck and one noise deck, each with its own fixed seed derived from the
sample's.

* Each core deck holds one extracted gr_core on a regulator of its own,
  loaded by gr_rspup as in gr_top, and races it three times from the
  operating point: the all-zero challenge, the all-one challenge and the
  mixed challenge 0xB2E5. The crossings at VREG/2 of every path node,
  t0 to t16 and b0 to b16, are read from the deck's waveform files. Each
  stage's pass difference is the step of the all-zero difference across
  it, and its cross difference the sum of the all-one differences on its
  two sides. Every stage inverts, so even stages are fitted to rising
  input edges and odd stages to falling ones.
* The arbiter deck bisects the lead of four extracted arbiters at once,
  each driven by its own launch drivers and two stages on its own
  regulator, and reads the offset at the arbiter inputs where the
  latch's own nodes flip.
* The noise deck holds a stage at its switching point, integrates its
  output noise from 10 kHz to 100 GHz with .noise, and divides by the
  slew of a real edge through the same stage. ngspice has no periodic
  noise analysis, so this jitter, and the noise flips that the model
  computes from it, are estimates.

The model fits the pass and cross differences jointly for even and odd
stages, draws 4,096 instances with a fixed seed for sigma_ps, and
evaluates all 65,536 challenges on 64 of them. The figures below come
from the CI run named in section 3, two samples at each corner. Runs of
`signoff sim signoff/guess-race.toml model --corner tt` and `--corner
ss_cold` before it gave the same figures, since the seeds are the same.

.. list-table::
   :header-rows: 1

   * - Figure (from the model)
     - tt
     - ss_cold
     - ff_hot
   * - sigma_ps
     - 57.0, 66.9 ps
     - 96.2, 111.7 ps
     - 33.7, 39.2 ps
   * - hd_percent
     - 48.85, 48.76%
     - 49.07, 48.95%
     - 48.63, 48.69%
   * - uniformity_percent
     - 50.36, 50.60%
     - 50.20, 50.55%
     - 50.70, 50.89%
   * - arbiter offset sigma, signed mean
     - 1.93, 1.65 ps and -1.21, -1.02 ps
     - 2.72, 2.11 ps and -1.71, -1.08 ps
     - 1.54, 1.38 ps and -0.86, -0.95 ps
   * - stage-edge jitter (estimate from .noise)
     - 352 fs
     - 511, 489 fs
     - 270, 288 fs
   * - noise_flip_percent (estimate from .noise)
     - 1.75, 1.62%
     - 1.52, 1.37%
     - 2.21, 2.19%
   * - rms prediction error of the mixed race
     - 10.8, 10.2 ps (0.189, 0.153 sigma)
     - 20.0, 17.2 ps (0.208, 0.154 sigma)
     - 5.2, 5.9 ps (0.155, 0.150 sigma)

The all-zero differences of the sixteen core copies at tt have a sample
sigma of 70.9 ps, and the model's 62 ps follows them. The mean of the two
samples' model sigma, 61.9 ps, is 14% above the schematic sigma of
54.3 ps that the specification compares it with (goal model_agreement,
at most 25%). path_skew with 16 mismatch samples on the same extracted
array gave 97.9 ps for the all-zero challenge (`signoff sim
signoff/guess-race.toml path_skew --corner tt --samples 16`, 681 s of
CPU). The two extracted figures differ by more than their sampling error
of about 18% would explain, and the cause was not found. The noise-flip
estimate takes the whole output noise at the switching point as timing
noise at every edge, which overstates the flips, so it is an upper
estimate.

The model's own row model_prediction holds the rms error of each copy's
mixed race, predicted from that copy's own stage differences, to 0.1 of
sigma. It is missed at 0.15 to 0.21 sigma, and stands in signoff/pending
with this record of three attempts.

1. Stage differences read at the stage outputs, the committed form:
   0.153 and 0.189 sigma at tt, 0.154 and 0.208 sigma at ss_cold (the
   runs above).
2. Stage differences read at the multiplexer nodes m_t and m_b, where a
   stage's delay no longer holds the load of the next stage's selected
   gate. Four extracted copies at tt (the core deck with the m nodes
   also written, seeds 21 to 24) gave errors of 38.5, 35.6, 52.8 and
   -1.1 ps (37.2 ps rms), against 16.6, 33.3, 42.3 and 12.9 ps (28.9 ps
   rms) from the stage outputs of the same races. The boundary was kept
   at the outputs.
3. The same four copies on the schematic gave 11.3, 1.8, 31.8 and 3.4 ps
   (17.0 ps rms), so the drawn wiring's coupling between the paths is
   not the cause. With 10 fF added on each stage's select nodes s and s_b
   in the schematic, to hold them still while the first edge passes, the
   errors became 2.8, 4.7, 23.7 and 0.8 ps (12.1 ps rms). About half of
   the error's square went away, so part of the interaction runs through
   the shared select nodes, and the rest does not.

The analysis is that the two racing edges interact inside a stage. Each
multiplexer node is tied to the other path's input through an off
transmission gate, and both multiplexers share the minimum-size select
inverters' nodes. The later edge of a pair is moved by the earlier one
by an amount that depends on their separation, so a stage's delay
difference depends on the running path difference, which differs between
the all-zero, all-one and mixed races. An additive stage difference can
not hold such a term. Stiffer select nodes reduce it, but they change
the drawn stage and were not made in this revision.

In the CI run a model run took 209 to 212 s of CPU at tt, 243 to 255 s
at ss_cold and 140 to 145 s at ff_hot, under the 300 s a run set for it.
The second entry of the arbiter fault, fault_qb_load_model, failed
model_offset in that run.

11. Challenge and response logic
================================

gr_seq (rtl/gr_seq.sv) runs the sequence at 20 MHz on sky130_fd_sc_hd. A
16-bit LFSR with the polynomial x^16 + x^14 + x^13 + x^11 + 1 and reset
state 0xACE1 gives the challenge. LAUNCH is high for one clock in two,
and the edge on which it falls captures RESP into bit 0 of the response
register and steps the LFSR, so the next challenge settles 50 ns before
the next launch. Reset is asserted asynchronously and released through a
two-stage synchroniser, after which LAUNCH stays low and capture is
disabled for 200 clocks (10 us) while VREG settles.

The self-checking testbench (rtl/tb/gr_seq_tb.sv) builds the expected
challenges from the polynomial's terms, independently of the RTL, drives
RESP with a pseudo-random bit 7 ns into each launch, and compares LAUNCH,
the challenge and the response register with its model at every clock
edge over the full period of 65,535 challenges. The reset test
(rtl/tb/gr_seq_reset_tb.sv) counts unknown bits on all 33 output bits
from reset on, and also asserts reset in the middle of a launch. Both
ran clean on the routed netlist with the kit's Verilog models as well,
once, outside CI. The planted wrong tap (tests/faults/lfsr_tap.patch),
applied to a copy and run with `python3 -m guessrace.logic tb` outside
CI, gave 176,924 failures, and fault_lfsr_tap failed logic_bench in the
CI run.

flow/gr_seq/ holds the stock OpenROAD flow's settings and SDC, with
the slow and fast Liberty corners, a 5% derate and a hold margin of
0.1 ns, run by `python3 -m guessrace.logic flow` on every core that
the process may use. In the CI run the block
held 106 cells after synthesis (43 flip-flops), and 223 instances with
taps and 2402 um2 of cells on a die of 6457 um2 once routed.

12. Reference and bias inputs
=============================

The benches feed VREF from 1.0 V behind 10 kohm and IBIAS from an ideal
10 uA source. The runs below find the inputs over which the regulator's
rows hold, for datasheet section 10. ldo_loop and ldo_startup take the
bias current as the parameter bias_ua (10 by default), and ldo_loop
prints the lowest and highest VREG over its load points from an op at
each. ldo_reference gives the transfer from VREF and from VDDA to VREG
at the same load points and the VREF range of the 2% band, and its
parameter bias_gout_us adds an output conductance from the bias pin to
VDDA. race_reference races one die twice from its operating point, at
VREF = 1.0 V and step_mv (5) above it, and prints the change of the
all-zero delta per mV of VREF and of VREG at the launch. The runs are
those of `make inputs`, numbered as in datasheet section 10, with 2.5
and 40 uA from `signoff sim design/inputs.toml ldo_loop ldo_startup
--corner tt,ss_cold,ff_hot -j 2 --at bias_ua=2.5,5,20,40 --out
build/work/bias_coarse`. Every run is on the regulator's schematic
loaded by the extracted core.

Each cell of the bias sweep gives the phase margin, the start-up time
and the lowest and highest VREG from idle to 50 uA.

.. list-table::
   :header-rows: 1

   * - IBIAS
     - tt
     - ss_cold
     - ff_hot
   * - 2.5 uA
     - 61.5 deg, 0.82 us, 1.3750 to 1.3942 V
     - 50.4 deg, 0.92 us, 1.3796 to 1.3943 V
     - 74.8 deg, 0.78 us, 1.3707 to 1.3993 V, missed
   * - 5 uA
     - 67.5 deg, 0.82 us, 1.3818 to 1.3999 V
     - 57.8 deg, 0.91 us, 1.3847 to 1.3985 V
     - 78.4 deg, 0.75 us, 1.3808 to 1.4075 V
   * - 10 uA
     - 70.0 deg, 0.81 us, 1.3892 to 1.4057 V
     - 61.9 deg, 0.91 us, 1.3902 to 1.4029 V
     - 79.6 deg, 0.74 us, 1.3913 to 1.4154 V
   * - 20 uA
     - 70.7 deg, 0.81 us, 1.3967 to 1.4116 V
     - 64.1 deg, 0.90 us, 1.3960 to 1.4078 V
     - 79.5 deg, 0.73 us, 1.4017 to 1.4232 V
   * - 40 uA
     - 70.9 deg, 0.81 us, 1.4048 to 1.4187 V
     - 65.9 deg, 0.90 us, 1.4026 to 1.4140 V
     - 79.1 deg, never in band (20 us), 1.4126 to 1.4324 V, missed

The phase margin never sets the range. VREG rises with the bias current
at every load point, and ff_hot sets both ends. The range of 5 to 20 uA leaves 8.8 mV of the band at the low end and 4.8 mV
at the high end there.

The regulator's transfers at IBIAS = 10 uA (run 2) are given below.
Gains are the largest over the four load points, and the range of VREF
is the one over which VREG stays within 1.372 to 1.428 V at all of them.
VREG is linear in VREF across the band, so the deck takes the ends from
the level and the low-frequency gain, and an op at each end read exactly
1.372 and 1.428 V in every run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - VREF to VREG, 10 Hz
     - 1.378
     - 1.385
     - 1.360
   * - VREF to VREG, peak
     - none
     - 1.393 at 14.5 MHz
     - none
   * - VREF to VREG, -3 dB edge (50 uA)
     - 30.2 MHz
     - 39.8 MHz
     - 17.4 MHz
   * - VREF to VREG, 97 MHz
     - 0.188
     - 0.206
     - 0.134
   * - VDDA to VREG, 10 Hz and 97 MHz
     - 0.0163, 0.0050
     - 0.0170, 0.0066
     - 0.0271, 0.0016
   * - VREF range, 10 uA
     - 0.9875 to 1.0163 V
     - 0.9868 to 1.0181 V
     - 0.9859 to 1.0093 V
   * - VREF range, 5 uA
     - 0.9929 to 1.0205 V
     - 0.9908 to 1.0213 V
     - 0.9935 to 1.0153 V
   * - VREF range, 20 uA
     - 0.9821 to 1.0119 V
     - 0.9827 to 1.0146 V
     - 0.9783 to 1.0035 V
   * - VDDA to VREG with 1 Mohm to VDDA (run 3)
     - 0.0170, 0.0047
     - 0.0175, 0.0063
     - 0.0278, 0.0012

The largest VREF gain in the bias range is 1.454 at 18.2 MHz (ss_cold,
5 uA, 50 uA load), and at 97 MHz it is at most 0.264 (ss_cold, 20 uA),
falling above. A bias source of 1 Mohm raises the low-frequency VDDA
gain by 3 to 4% and lowers it at 97 MHz. At 100 kohm (tt, `signoff sim
design/inputs.toml ldo_reference --corner tt -j 2 --at
bias_gout_us=1,10 --out build/work/ref_gout`) the gain at 10 Hz rose to
0.0194, and the VREF range of 0.9818 to 1.0116 V was that of about
20 uA from an ideal source. The output resistance therefore matters
through the DC current it adds, and 1 Mohm keeps that small.

The dies of run 4 are given below. The VREG step for the 5 mV step of
VREF was 6.75 to 6.94 mV.

.. list-table::
   :header-rows: 1

   * - Die
     - Delta
     - VREG at idle
     - Change a mV of VREF
     - Change a mV of VREG
   * - tt, sample 1
     - 33.808 ps
     - 1.3845 V
     - -381 fs
     - -277 fs
   * - tt, sample 2
     - 127.098 ps
     - 1.4125 V
     - -601 fs
     - -436 fs
   * - ss_cold, sample 1
     - 101.275 ps
     - 1.3803 V
     - -896 fs
     - -647 fs
   * - ss_cold, sample 2
     - 201.715 ps
     - 1.4100 V
     - -1073 fs
     - -774 fs
   * - ff_hot, sample 1
     - -3.203 ps
     - 1.3968 V
     - -103 fs
     - -76 fs
   * - ff_hot, sample 2
     - 75.074 ps
     - 1.4219 V
     - -314 fs
     - -232 fs

A 1 mV step at tt (`signoff sim design/inputs.toml race_reference
--corner tt -j 2 --samples 2 --at step_mv=1 --out build/work/race_step1`)
gave -388 and -609 fs a mV of VREF, within 2% of the 5 mV step. The
change does not scale with the delta alone, as the ff_hot die near a
tie shows.

The plan's budget of 1 mVpp of VREG ripple would move a race by up to
0.39 ps at ss_cold, more than twice what the aggressor does, so the
VREF ripple bound was set from the race shift. 20 uVpp up to 100 MHz
and 100 uVpp above put at most 29 uVpp on VREG, which moves a race by
0.012 ps or less. The same sensitivities applied to the aggressor's
VREG ripple at 97 MHz (50 mV times the VDDA gain above) give 0.035 to
0.055 ps at tt and 0.11 to 0.13 ps at ss_cold, in line with the 0.01
to 0.16 ps of section 2.

Two of the six dies idle at 1.3845 V (tt) and 1.3803 V (ss_cold), 12.5
and 8.3 mV above the band, while the nominal die loses 16.5 mV (tt) and
12.7 mV (ss_cold) from idle to 50 uA. The ranges of the datasheet are
therefore for the nominal die, and the regulator's offset (section 6)
remains open.

These attempts failed.

1. A DC sweep of VREF from 0.95 to 1.05 V in 0.25 mV steps, for the
   band's ends. Every point needed true gmin stepping, and the run was
   stopped after about 600 CPU-s. The ends now come from the level and
   the gain, checked by op.
2. A 1e15 ohm resistor as the default bias source resistance. An op
   took 2.5 s against 0.7 s without it. The conductance is now a G
   source, zero by default.

ldo_reference at 10 uA took 36 CPU-s of ngspice for the three corners
(`signoff sim signoff/guess-race.toml ldo_reference --corner
tt,ss_cold,ff_hot -j 2 --out build/work/ci_ref`, 39 s for the command),
under a minute, so CI runs it and prints the VREF range as the stretch
rows vref_range_low and vref_range_high, at the datasheet's 0.988 and
1.009 V. The op points added 2 CPU-s to ldo_loop at tt.
The rest is `make inputs`, timed command by command under /usr/bin/time
below, while other simulations shared the machine. The CPU of each
ngspice process was read from /proc twice a second by a script kept
outside the repository.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulations
     - CPU
     - Each simulation
   * - 1, bias sweep
     - 18
     - 159 s
     - 4.3 to 17.4 s
   * - 2, ldo_reference at 5, 10 and 20 uA
     - 9
     - 145 s
     - 6.8 to 25.8 s
   * - 3, ldo_reference with 1 Mohm
     - 3
     - 51 s
     - 6.1 to 20.3 s
   * - 4, race_reference
     - 6
     - 124 s
     - 16.7 to 22.1 s
   * - 2.5 and 40 uA, with 5 and 20 uA
     - 24
     - 213 s
     - not read
   * - 100 kohm at tt
     - 2
     - 40 s
     - not read
   * - 1 mV step at tt
     - 2
     - 50 s
     - not read

The four commands of `make inputs` took 479 CPU-s and 4 min 14 s in
all.
