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
the array, so noise that the processor's logic puts on VDDA reaches the
race only through the regulator. Both paths switch on every edge, so
the race draws the same charge whichever path wins.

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
     - Regulator reference, 0.9 to 1.1 V (1.0 V nominal) through 10 kohm or less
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
typical corner, with the slow corner in brackets.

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

CHARACTERISTICS_TABLE

5. Model results
================

MODEL_TABLE

6. Challenge and response logic
===============================

LOGIC_TABLE

7. Area
=======

AREA_TEXT

8. Application
==============

APPLICATION_TEXT

9. Curves
=========

CURVES_TEXT
