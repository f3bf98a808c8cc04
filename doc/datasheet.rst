..
   ==========================================================================
   datasheet.rst : WISP-RAIL digital LDO datasheet
   ==========================================================================

===================================
WISP-RAIL digital LDO for SG13G2
===================================

1. Function
===========

WISP-RAIL regulates an always-on 0.9 V rail from a 1.08 to 1.32 V input for
loads of 0.2 to 5 mA, from -40 to 125 C, on IHP SG13G2. Two copies of a
switched-capacitor proportional-differential-and-averaging (PDA) comparator
decide in ping-pong on a 60 MHz clock, so the loop takes a decision every
half cycle (120 MHz). Each copy auto-zeroes its three inverter stages in one
half cycle and weighs, in the other, the error of VFB against VREF, the change
of VOUT since auto-zero ended, and a low-passed VFB. A thermometer up/down
controller steps one unit of a 32-unit PMOS array on every decision. The
controller's flip-flops are clocked in eight groups of four through kit clock
gates, and only the groups at the code's edge see the clock. An rppd divider
feeds VOUT back at half scale, and 1 nF of cap_cmim holds the rail.

.. code-block:: text

    VIN ──────────────┬─────────────────────────────────────────┐
    CLK ─► phase_generator ── PHI1, PHI2, early phases ──┐       │
                │ CLKC, SEL                               ▼       │
    VREF ───────┼─────────────────────────► pda_comparator A, B ◄── VFB, VOUT
                ▼                                   │ CMPA, CMPB
    RST_N ─► wisp_ctrl (8 clock-gated groups) ◄─────┘
                │ EN[31:0]
                ▼
             power_array (32 x driver, PMOS, rppd ballast) ─► VOUT ─┬─ feedback_divider ─► VFB
                                                                   └─ output_cap 1 nF

The blocks are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - pda_comparator (two copies)
     - C_P 30 fF, C_D 18 fF (tau_D 9.6 ns), C_A 6 fF behind a 77 kOhm and
       218 fF low-pass, three auto-zeroed inverter stages, transparent latch
   * - phase_generator
     - cross-coupled NOR non-overlap generator, early phases for the stage
       inputs, CLKC edge pulser and SEL
   * - wisp_ctrl
     - 32-bit thermometer shift register, 8 groups of 4 flip-flops behind
       sg13g2_lgcp_1 clock gates, asynchronous reset
   * - power_array
     - 32 units, each an inverter driver, an sg13_lv PMOS switch and an rppd
       ballast
   * - feedback_divider
     - rppd 45 kOhm + 45 kOhm in 3 um segments, cmim across each half
   * - output_cap
     - cap_cmim, 1.00 nF at the typical corner

2. Pins
=======

The IP has these pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Description
   * - VIN
     - supply
     - 1.08 to 1.32 V
     - input rail and the supply of every block and of the controller
   * - VSS
     - ground
     - 0 V
     -
   * - VOUT
     - output
     - 0.9 V
     - regulated rail, 0.2 to 5 mA
   * - VREF
     - input
     - 0.45 V
     - reference from a source of up to 10 kOhm, decoupled inside the IP
       with 3.75 pF
   * - CLK
     - input
     - 60 MHz, VIN swing
     - clock, 50 % duty, 100 ps edges, from a source of up to 200 Ohm
   * - RST_N
     - input
     - VIN swing
     - asynchronous reset, low forces code 0 and turns every unit off

3. Operating conditions
=======================

Every figure of this datasheet holds at the four corners in the table below.
The passives are taken at the corner that hurts the loop, so the output
capacitance is at its lowest at both process extremes.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VIN (V)
     - Temperature (C)
     - Resistors
     - Capacitors
   * - tt
     - typical
     - 1.20
     - 27
     - typical
     - typical
   * - ss_cold
     - slow
     - 1.08
     - -40
     - high
     - low
   * - ss_hot
     - slow
     - 1.08
     - 125
     - high
     - low
   * - ff_cold
     - fast
     - 1.32
     - -40
     - low
     - low

The load must stay within 0.2 to 5 mA. Below 0.2 mA the divider and the
load together no longer discharge VOUT fast enough after a start-up
overshoot (section 6), and above 5 mA the array has too little margin at
ss_hot in the trough of a supply tone.

4. Electrical characteristics
=============================

ELECTRICAL_TABLE

5. Error budget
===============

The mean VOUT is set by the divider ratio, the comparator offset referred to
the output, and two shifts of the limit cycle. The budget below is worked
at ff_cold, where the unit current (0.60 mA) and so the cycle's shifts are
largest.

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Term
     - Basis
     - At VOUT (mV)
   * - Divider ratio
     - 0.051 % at most in ten mismatch samples at every corner, 3 um rppd
       segments
     - 0.5
   * - Comparator offset
     - 1.75 mV at VFB, worst of 30 mismatch samples (schematic), doubled
       by the divider and raised by 1.14 by the sampling caps' charge through
       the divider and the reference source
     - 4.0
   * - Dither
     - the limit cycle's mean shift, Iu / (2 C f), 0.60 mA, 0.90 nF, 120 MHz
     - 2.8
   * - Derivative lead
     - tau_D times half a unit's slope, 9.6 ns x 0.5 x 0.66 mV/ns
     - 3.2
   * - Sum
     -
     - 10.5

The sum lies within the specification's 15 mV. The measured means are given
in section 4. The offset of the drawn comparator is not in this budget,
because its extracted netlist is not in the loop benches (section 11).

6. Transient behaviour
======================

6.1 Load step
-------------

A 1 to 2 mA load step with a 10 ns edge lands at four phases of the clock
cycle in the load_step bench, and the worst droop and recovery are given in
section 4. The curve below shows the first step at every corner.

.. image:: plots/load_step.png
   :alt: VOUT and load current for a 1 to 2 mA step at the four corners

6.2 Start-up
------------

After RST_N is released the code climbs one unit a decision from 0, and
VOUT overshoots to about 1.15 V at tt and 1.21 V at ff_cold at 0.2 mA
before the code returns and the load and divider bring VOUT back. The
overshoot lasts about 1.2 us and stays below VIN. Every load on VOUT must
therefore stand VIN for that time after reset. The start-up time from reset
release until VOUT stays within 15 mV of its settled mean is given in
section 4.

.. image:: plots/startup.png
   :alt: VOUT and the code after the reset release at 0.2 mA

6.3 Limit cycle at 5 mA
-----------------------

At a constant load the counter visits the codes on both sides of the load.
The curve below shows VOUT and the code over the last 0.2 us at 5 mA in the
regulation bench at every corner.

.. image:: plots/code_trace_5m.png
   :alt: VOUT and the code over 0.2 us at 5 mA

6.4 Load regulation
-------------------

The curve below gives the mean VOUT at 0.2, 1 and 5 mA at every corner,
inside the 885 to 915 mV band.

.. image:: plots/load_regulation.png
   :alt: Mean VOUT against load current at the four corners

7. Timing
=========

One clock cycle runs as the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Event
     - Time
   * - CLK rises, latch A holds CMPA
     - 0
   * - PHI1: copy A auto-zeroes, copy B compares
     - from the end of the non-overlap gap to the falling CLK edge
   * - CLKC pulse, the counter takes CMPA
     - 0.79 ns after the edge at tt
   * - CLK falls, latch B holds CMPB
     - half a period
   * - CLKC pulse, the counter takes CMPB
     - 0.79 ns after the falling edge at tt
   * - PHI2: copy A compares, copy B auto-zeroes
     - to the next rising edge

The figures that bound this sequence are given in the table below.

TIMING_TABLE

8. Controller
=============

The controller holds the code as a 32-bit thermometer shift register. SEL
picks CMPA after a rising CLK edge and CMPB after a falling one, and each
CLKC pulse shifts a 1 in from below for a decision up or a 0 in from above
for a decision down. An unresolved decision can therefore move the code by
one unit at most. The flip-flops are clocked in eight groups of four
through sg13g2_lgcp_1 clock gates. A group's gate is enabled wherever two
neighbouring flip-flops differ from the flip-flop below the group to the
one above it, so only the groups at the code's edge, and at any bubble, see
the clock. RST_N clears every flip-flop asynchronously.

CONTROLLER_TABLE

9. Loop model
=============

MODEL_TEXT

10. Layout
==========

The PDA comparator is drawn in KLayout from the kit's PCells with its own
wires (120.3 x 31.7 um). It passes the kit's DRC and LVS, and its extracted
netlist is judged in its own configuration. The controller is placed and
routed by the kit's stock OpenROAD flow. The other blocks are not drawn.

.. image:: pda_comparator_layout.png
   :alt: Layout of the PDA comparator

11. Open items
==============

OPEN_TEXT
