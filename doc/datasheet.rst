.. ----------------------------------------------------------------------
.. datasheet.rst  Datasheet of the guess-race arbiter PUF
.. ----------------------------------------------------------------------

=======================================
guess-race arbiter PUF, SKY130
=======================================

1. Description
==============

guess-race is a hard identity block for processor dies. It answers a
16-bit challenge with one response bit, decided by a race between two
nominally equal delay paths whose difference is set by manufacturing
mismatch. A rising LAUNCH edge enters both paths, sixteen switch-box
stages pass or swap them under the challenge, and a latch arbiter with a
metastability filter decides which edge came first. RESP is 1 when the
top path wins.

Every block of the race runs on VREG, a 1.4 V rail made by an on-chip
capacitor-less regulator from the 1.8 V rail VDDA. The challenge and the
launch edge arrive at VDDA logic levels and are re-driven on VREG inside
the array. Noise that the processor's logic puts on VDDA reaches the race
through the regulator and through the challenge lines, which run beside
the path nodes and couple more to one path of a stage than to the other.
On the drawn array the lines carry most of it (section 4). Both paths
switch on every edge, so the race draws the same charge whichever path
wins.

::

  VDDA 1.8 V ──┬───────────────────────────────────────────────────────┐
  VREF, IBIAS ─┤ gr_ldo ── VREG 1.4 V ──┬────────────┬────────────┐      │
  LAUNCH ──────┼─> gr_launch ─ t/b ─> gr_stage x16 ─ t/b ─> gr_arbiter ─ q/q_b ─> gr_rspup ─> RESP, RESP_B
  C[15:0] ─────┼───────────────────────^ one bit a stage                      (VDDA levels)
               └── gr_core = gr_launch + 16 gr_stage + gr_arbiter (drawn)

  gr_seq (sky130_fd_sc_hd, 20 MHz): LFSR ── C[15:0], LAUNCH;  RESP ──> response register

The analog IP is gr_top (gr_ldo, gr_core and gr_rspup). gr_core is drawn
and every figure that names the extracted layout simulates its
capacitance-only extraction. gr_ldo and gr_rspup are schematics with
estimated wire loads. The challenge and response logic gr_seq is
synthesisable SystemVerilog that goes through the kit's stock OpenROAD
flow.

2. Pins
=======

The pins of gr_top are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Type
     - Function
   * - VDDA
     - supply
     - 1.8 V (1.62 to 1.98 V), shared with the processor's logic
   * - VSS
     - supply
     - Ground
   * - VREF
     - input
     - Regulator reference, 1.000 V (0.988 to 1.009 V, section 10) through 10 kohm or less
   * - IBIAS
     - input
     - Regulator bias, 10 uA into the pin from VDDA
   * - LAUNCH
     - input
     - Race edge, VDDA logic level. The race starts on the rising edge
   * - C[15:0]
     - input
     - Challenge, VDDA logic level. C0 drives the first stage, 1 crosses the paths
   * - RESP, RESP_B
     - output
     - Response and its complement, VDDA logic level. Both low while LAUNCH is low

The ports of gr_seq are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 20 MHz clock
   * - rst_n
     - in
     - Reset, active low, asserted asynchronously and released through a two-stage synchroniser
   * - resp
     - in
     - RESP of gr_top
   * - launch
     - out
     - LAUNCH of gr_top
   * - challenge[15:0]
     - out
     - C[15:0] of gr_top
   * - response[15:0]
     - out
     - Response shift register, newest bit in bit 0

3. Operation and timing
=======================

One response takes 100 ns (10 million responses a second). gr_seq runs
at 20 MHz, so that the launch, the capture and the challenge update all
happen on rising clock edges. The sequence is given below for the
typical corner, with the slow corner in brackets. The race times are
those of path_skew on the extracted array in the CI run named in
section 4.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Time
     - Event
   * - 0 ns
     - LAUNCH rises on a rising clock edge
   * - 0 to 3.5 ns
     - Race through sixteen stages on the extracted array (about 5 ns at ss, 1.62 V, 0 C)
   * - 3 ns after the later arbiter input
     - RESP and RESP_B are complementary at VDDA levels
   * - 50 ns
     - LAUNCH falls, RESP is captured into the response register and the LFSR steps, on one clock edge
   * - 50 to 100 ns
     - The next challenge settles. It never changes while LAUNCH is high

After reset release LAUNCH stays low and capture is disabled for 200
clocks (10 us), so that VREG has settled. With the reset synchroniser
the first launch comes on the 203rd rising clock edge after rst_n
rises. The LFSR uses the polynomial x^16 + x^14 + x^13 + x^11 + 1 from
the reset state 0xACE1, so the challenges repeat after 65,535 responses.

4. Electrical characteristics
=============================

The figures below come from the eight-core CI run of the configurations
in signoff/ on a clean clone (commit "Block configurations beside the
whole IP's run only with cores to spare; the CPU budget missed on this
machine stands in the pending list"), with the fixed seeds that signoff
sets. The netlist column says whether a figure comes
from the extracted layout of the core (gr_core and gr_arbiter extracted
for capacitance, with gr_ldo, gr_rspup and the kit's standard cells at
transistor level) or from the schematic. The corners are tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and
ff_hot (ff, 1.98 V, 85 C, low).

.. list-table::
   :header-rows: 1
   :widths: 26 14 13 13 13 21

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Netlist, samples
   * - Function errors, 16 challenges
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
     - extracted, 2
   * - Inter-instance Hamming distance
     - 42 to 58%
     - 55.4, 52.9%
     - not run
     - not run
     - schematic, 2 samples of 6 instances
   * - Flip rate against 1.8 V, 27 C
     - 6% mean
     - 0%
     - 4.30%
     - 2.73%
     - extracted, 8
   * - Added flip rate, aggressor on VDDA
     - 2% mean (1% stretch)
     - 0%
     - 0.39% (note)
     - 0%
     - extracted, 8
   * - Expected added flip rate, upper estimate
     - 0.5% mean (own)
     - 0.026%
     - 0.050%
     - 0.013%
     - extracted, 8
   * - Mean shift of a race under the aggressor
     - none
     - 0.032 to 0.063 ps
     - 0.126 to 0.170 ps
     - 0.010 to 0.016 ps
     - extracted, 8
   * - Path-difference sigma
     - none
     - 54.3 ps
     - 77.6 ps
     - 29.0 ps
     - schematic, 64, 32, 32
   * - Systematic skew, all-zero and all-one
     - 0.25 sigma
     - 1.256 ps (0.023)
     - 1.849 ps (0.024)
     - 0.809 ps (0.028)
     - extracted, mismatch off
   * - Systematic skew, odd and even stages
     - 0.25 sigma (own)
     - 0.043, 0.085 ps
     - 0.067, 0.123 ps
     - 0.027, 0.053 ps
     - extracted, mismatch off
   * - Arbiter resolve time, 5 ps lead
     - 3 ns
     - 0.55 ns
     - 0.77 ns
     - 0.41 ns
     - extracted, mismatch off
   * - Arbiter growth a decade of lead
     - 0.7 ns (own)
     - 0.20 ns
     - 0.35 ns
     - 0.13 ns
     - extracted, mismatch off
   * - Arbiter offset sigma
     - 4 ps (own)
     - 1.41 ps
     - 1.84 ps
     - 1.23 ps
     - extracted, 16
   * - Current from VDDA, 10 M responses/s
     - 180 uA
     - 59.3, 58.7 uA
     - not run
     - not run
     - extracted, 2
   * - VREG droop through a race (quasi-static)
     - none
     - 14.1, 14.2 mV
     - not run
     - not run
     - extracted, 2
   * - Regulator phase margin, idle to 50 uA
     - 45 deg
     - 70.0 deg
     - 61.9 deg
     - 79.6 deg
     - schematic
   * - VREG start-up into 1.4 V +-2%
     - 10 us
     - 0.81 us
     - 0.91 us
     - 0.74 us
     - schematic
   * - Numerical change of a delta (own)
     - 0.01 ps
     - 0.30 ps, not met
     - 0.45 ps, not met
     - 0.12 ps, not met
     - extracted, 8
   * - Logic in the whole circuit, errors
     - 0 (own)
     - 0, 0
     - not run
     - not run
     - extracted, 2

A function error is a response whose RESP and RESP_B are not
complementary 3 ns after the later arbiter input, a missing edge, or a
decision against the arrival order of a race led by 20 ps or more. The
flip rate compares each instance with its own responses at 1.8 V and
27 C on the same process corner, and the added flip rate compares the
aggressed run at the corner with the quiet one. The aggressor is a
50 mVpp, 97 MHz square wave with 200 ps edges on VDDA through 1 ohm,
asynchronous to the response clock. The one added flip at ss_cold
(sample 4, response 7) is a race led by 2.60 ps quiet and 2.44 ps
aggressed at that die's arbiter threshold. The change lies inside the
bench's numerical band (the half-tolerance change of a difference, up to
0.45 ps at ss_cold), so the flip may be numerical, and the count can not
resolve the aggressor's effect. The expected added flip rate is
100 phi(theta/sigma) E|shift| / sigma, from the shift of every race
between the quiet and the aggressed run, with theta the die's arbiter
threshold and sigma the rms of its raced differences. Both runs'
numerical errors add to the shift, so it is an upper estimate. The
aggressor's linear part alone, measured at +50 mV and -50 mV with
half-tolerance repeats on eight races a corner (make shift-split, design
notes, section 5), was 0.044 ps tt, 0.133 ps ss_cold and 0.018 ps ff_hot
in the mean, within 0.030 ps. A race without its right answer reads as
an arbiter growth of 10 ns a decade. The path-difference sigma is the
schematic's, as the specification sets it. The drawn wiring slows the
edges, and 16 mismatch samples of the extracted circuit gave 97.9 ps at
tt (design notes, sections 8 and 10).

5. Model results
================

The additive-delay model (model/) evaluates all 65,536 challenges for
drawn instances. Its parameters come from block simulations that the
model bench makes at each corner in the same CI run: the pass and cross
differences of every stage of eight extracted core copies a sample, by
edge polarity, the launch split, the offsets of four extracted arbiters
and the jitter of one stage edge from .noise. The model's results are
given below, two samples at each corner. The jitter and the noise flips
are estimates from .noise, because ngspice has no periodic noise
analysis, and they are upper estimates.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (model)
     - tt
     - ss_cold
     - ff_hot
   * - sigma_ps (path difference, all-zero)
     - 57.0, 66.9 ps
     - 96.2, 111.7 ps
     - 33.7, 39.2 ps
   * - hd_percent (all challenges)
     - 48.85, 48.76%
     - 49.07, 48.95%
     - 48.63, 48.69%
   * - uniformity_percent
     - 50.36, 50.60%
     - 50.20, 50.55%
     - 50.70, 50.89%
   * - arbiter offset sigma
     - 1.93, 1.65 ps
     - 2.72, 2.11 ps
     - 1.54, 1.38 ps
   * - arbiter offset, signed mean
     - -1.21, -1.02 ps
     - -1.71, -1.08 ps
     - -0.86, -0.95 ps
   * - stage-edge jitter (estimate from .noise)
     - 352, 352 fs
     - 511, 489 fs
     - 270, 288 fs
   * - noise_flip_percent (estimate from .noise)
     - 1.75, 1.62%
     - 1.52, 1.37%
     - 2.21, 2.19%
   * - rms prediction error of the mixed race
     - 0.189, 0.153 sigma
     - 0.208, 0.154 sigma
     - 0.155, 0.150 sigma

The model's path-difference sigma at tt, 61.9 ps as the mean of its two
samples, is 14% above the schematic's 54.3 ps (limit 25%). The model
predicts each copy's race on a mixed challenge (0xB2E5) from that copy's
own stage differences with an rms error of 0.150 to 0.208 sigma, over the project's
own limit of 0.1 sigma. The two racing edges interact inside a stage,
which an additive model does not hold (design notes, section 10), so
the model's figures are estimates of the statistics and not of single
responses.

6. Challenge and response logic
===============================

gr_seq was taken through the kit's stock OpenROAD flow on
sky130_fd_sc_hd at 20 MHz, timed at the slow and fast Liberty corners
with a 5% derate. Its results, from the Icarus testbenches and the flow
in the CI run named in section 4, are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Limit
     - Result
   * - Testbench failures (Icarus, full LFSR period)
     - 0
     - 0
   * - Unknown outputs after reset (Icarus)
     - 0
     - 0
   * - Worst setup slack, slow and fast corners
     - 0 ns or more
     - 34.11 ns
   * - Worst hold slack, slow and fast corners
     - 0 ns or more
     - 0.08 ns (reset removal, fast corner)
   * - Routing and DRC violations
     - 0
     - 0
   * - Cells after synthesis, routed area
     - none
     - 106 cells (43 flip-flops) after synthesis, 2402 um2 of cells on a 6457 um2 die

The logic also drove gr_top in ngspice through d_cosim (Icarus), with
its LAUNCH and challenge through kit buffers on the aggressed VDDA, at
tt: reset, the 200-clock hold and sixteen responses, each captured bit
compared with RESP at its capture edge. Both samples gave no error and sixteen captures, and LAUNCH first rose 200
clocks after the reset synchroniser's release (response words 24519 and
49918).

7. Area
=======

The drawn core (gr_launch, sixteen gr_stage and gr_arbiter) measures
163.0 um by 9.47 um, 1543.5 um2 (core_area in the CI run named in
section 4). gr_stage is 80.5 um2, gr_launch 124.6 um2 and gr_arbiter
100.7 um2, from the layouts of `signoff run signoff/gr_core.toml` in
the same run. The regulator and its 39 pF of MOS
decoupling and the level shifters are not drawn yet. The routed logic
takes a die of 6457 um2 (logic_flow in the same run).

.. image:: layout_core.png
   :width: 100%

The layout picture is made from the GDS of `make layout` by
layout/plot_layout.py.

8. Application
==============

The following must be observed.

* VREF and IBIAS must meet section 10, and VDDA must stay within
  1.62 to 1.98 V. VREG reaches its band within 1 us of the VDDA ramp
  (ldo_startup, schematic, section 4), so
  the first launch must wait at least 10 us after power-up and after
  reset release, which gr_seq does.
* The challenge must settle at least 20 ns before LAUNCH rises and must
  not change while LAUNCH is high. RESP must be sampled 3 ns or more
  after the later arbiter input and before LAUNCH falls. gr_seq samples
  it on the falling LAUNCH edge, 50 ns after the launch.
* Offsets are not trimmed. The extracted arbiter's offset (about 1.4 ps
  sigma) and the extracted systematic skew (about 1.3 ps at tt, both in
  section 4) are small against the path
  difference sigma, so uniformity stays near 50%.
* Responses flip between reads, at up to 4.3% (mean of ss_cold, 12.5% the worst of 8 instances at ff_hot) at a corner against
  a read at 1.8 V and 27 C. An identity or a key must therefore be
  built with error correction or helper data sized for that rate and
  for the noise flips, whose estimate is up to 2.2% (ff_hot).
* A response belongs to one challenge and one die. The arbiter PUF is
  linear in its stage differences, so its responses can be modelled
  from enough challenge and response pairs. Pairs must not be exposed
  where such modelling matters.

9. Curves
=========

The curves below are made by doc/plots.py (`make figures`) from the run
folders of the CI run, and each names its source.

.. image:: path_delta.png
   :width: 80%

.. image:: flip_rates.png
   :width: 80%

.. image:: vreg_startup.png
   :width: 80%

.. image:: ldo_loop.png
   :width: 80%

10. Reference and bias inputs
=============================

gr_ldo sets VREG to 1.4 times VREF, through a divider of seven equal
units tapped at five, and mirrors IBIAS three times into the tail of its
OTA. The regulator's rows hold at tt, ss_cold and ff_hot for the input
conditions given below. These rows are a phase margin of 45 deg or more
from idle to 50 uA, start-up into 1.4 V +-2% within 10 us, and VREG
within 1.4 V +-2% from idle to 50 uA.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Input
     - Condition
     - Run
   * - VREF, DC
     - 0.988 to 1.009 V with IBIAS at 10 uA. 0.994 to 1.003 V over IBIAS
       of 5 to 20 uA
     - 2 (ldo_reference)
   * - VREF ripple
     - 20 uVpp or less up to 100 MHz, 100 uVpp or less above
     - 2 and 4 (ldo_reference, race_reference)
   * - IBIAS, DC
     - 10 uA nominal, 5 to 20 uA with VREF at 1.000 V
     - 1 (ldo_loop, ldo_startup)
   * - IBIAS source
     - Current into the pin from VDDA, with an output resistance to VDDA
       of 1 Mohm or more. Its whole DC current, including the share
       through that resistance, is the IBIAS above
     - 3 (ldo_reference)

The runs are the four commands of `make inputs`, listed below. Runs 1
to 3 simulate the regulator's schematic loaded by the extracted core
with mismatch off. Run 4 simulates gr_top with the extracted core and
two mismatch samples at each corner.

1. `signoff sim design/inputs.toml ldo_loop ldo_startup --corner
   tt,ss_cold,ff_hot --at bias_ua=5,10,20 -j 2 --out build/inputs/bias`
2. `signoff sim design/inputs.toml ldo_reference --corner
   tt,ss_cold,ff_hot --at bias_ua=5,10,20 -j 2 --out
   build/inputs/reference`
3. `signoff sim design/inputs.toml ldo_reference --corner
   tt,ss_cold,ff_hot --at bias_gout_us=1 -j 2 --out build/inputs/source`
4. `signoff sim design/inputs.toml race_reference --corner
   tt,ss_cold,ff_hot --samples 2 -j 2 --out build/inputs/race`

At low frequency VREG follows VREF with a gain of 1.36 to 1.39, and a
doubling of IBIAS raises VREG by 8 to 11 mV at ff_hot. Both inputs
therefore draw on the same 2% band, and the range of each is given with
the other at its nominal value. The ends of the IBIAS range were set at
ff_hot, where VREG was 1.3808 V at 5 uA and 50 uA of load, and 1.4232 V
at 20 uA and idle (run 1). The least phase margin in that range was
57.8 deg (ss_cold, 5 uA) and the longest start-up 0.91 us.

Up to 100 MHz VREG carries at most 1.45 times the VREF ripple (run 2,
ss_cold, 5 uA, peaking at 18 MHz), and at 97 MHz and above at most 0.26
times. A mV on VREG moves a race difference at the arbiter inputs by
0.08 to 0.77 ps over the six dies of run 4. The ripple bound keeps the
VREG ripple from VREF under 30 uVpp and its race shift under 0.012 ps.
The VDDA aggressor of section 4 puts 0.08 to 0.33 mVpp on VREG at
97 MHz (50 mV times the VDDA gain of run 2 at 10 uA), and moves race
differences by 0.010 to 0.170 ps in the mean of a die (section 4).

The conditions hold for mismatch off. The regulator's own offset moved
VREG at idle to between 1.380 and 1.422 V over the six dies of run 4,
which takes from the same band, and no row bounds it yet (guess-race
design notes, section 6). A DC change of VREF moves every race
difference by 0.10 to 1.07 ps a mV (run 4). The flip rates of section 4
were shown with VREF at exactly 1.0 V at every corner, so VREF must not
drift between the enrolment read and later reads.
