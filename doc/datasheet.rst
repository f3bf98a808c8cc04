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
half cycle, releasing the first stage early so that the second stores what
its release leaves, and weighs, in the other, the error of VFB against VREF,
the change of VOUT since auto-zero ended, and a low-passed VFB. A thermometer up/down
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
     - C_P 30 fF, C_D 48 fF (1.6 times C_P), C_A 6 fF behind a 77 kOhm and
       218 fF low-pass, three auto-zeroed inverter stages (the first with a
       diode-connected inverter beside it, released early), transparent
       latch
   * - phase_generator
     - cross-coupled NOR non-overlap generator, early phases that end a
       fixed time after their own edge through an rppd line, CLKC edge
       pulser and SEL
   * - wisp_ctrl
     - 32-bit thermometer shift register, 8 groups of 4 flip-flops behind
       sg13g2_lgcp_1 clock gates under four section gates, asynchronous
       reset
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
     - clock, 50 % duty, 100 ps edges, from a source of up to 200 Ohm. The
       pin also drives the early phases' 185 kOhm rppd line (about 27 fF),
       which takes about 2.2 uA from the clock source at tt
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

The load must stay within 0.2 to 5 mA, the range over which every figure
below was simulated. The array is sized for 5 mA plus two units at ss_hot in
the trough of a 20 mV supply tone.

4. Electrical characteristics
=============================

The table gives each figure at the four corners with its limit. Every
figure comes from the clean-clone CI run of commit ce41830 (``signoff run``
of the regulator's configuration), from the schematic of every block with
the routed controller's delays in its co-simulation, except the quiescent
current, which runs the routed controller as kit cells at transistor level.
With the drawn comparator in place of its schematic these figures do not
hold: the regulator does not regulate and the quiescent current exceeds
120 uA (section 10). A figure that misses its limit is marked with an
asterisk.

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Mean VOUT at 0.2 mA (V)
     - 0.885 to 0.915
     - 0.9027
     - 0.8989
     - 0.9031
     - 0.9005
   * - Mean VOUT at 1 mA (V)
     - 0.885 to 0.915
     - 0.9002
     - 0.8978
     - 0.9033
     - 0.9009
   * - Mean VOUT at 5 mA (V)
     - 0.885 to 0.915
     - 0.9020
     - 0.8950
     - 0.8997
     - 0.8991
   * - Ripple at 5 mA, peak to peak (mV)
     - 20 at most
     - 7.7
     - 3.0
     - 4.4
     - 11.9
   * - Codes visited at 5 mA
     - 3 at most
     - 4 *
     - 3
     - 4 *
     - 3
   * - Start-up, reset release to settled at 0.2 mA (us)
     - 5 at most
     - 1.13
     - 0.67
     - 0.72
     - 1.05
   * - Peak of VOUT after reset (V)
     - 0.99 at most
     - 1.102 *
     - 1.006 *
     - 1.020 *
     - 1.117 *
   * - Droop, 1 to 2 mA in 10 ns, worst of four phases (mV)
     - 80 at most
     - 30.4
     - 32.6
     - 36.1
     - 20.6
   * - Recovery to within 15 mV (us)
     - 0.5 at most
     - 0.099
     - 0.080
     - 0.086
     - 0.040
   * - 1 MHz on VOUT for 20 mV at 1 MHz on VIN, 5 mA (mV)
     - 6 at most
     - 2.28
     - 4.62
     - 3.35
     - 3.03
   * - Comparator offset after auto-zero, 30 mismatch samples (mV)
     - 3 at most
     - 2.72 worst
     -
     -
     -
   * - Quiescent current, no load, clock running (uA)
     - 120 at most
     - 106.5
     -
     -
     -
   * - Controller's share of it (uA)
     - 30 at most
     - 24.5
     -
     -
     -
   * - Current efficiency at 5 mA, model, controller left out (%)
     - 97 at least (stretch)
     - 98.3
     - 99.2
     - 98.9
     - 97.1
   * - Capacitance on VOUT at 10 MHz (nF)
     - 0.9 at least
     - 1.002
     - 0.902
     - 0.902
     - 0.902
   * - Unit current at VOUT 0.9 V (uA)
     - 610 at most
     - 375
     - 204
     - 197
     - 596

The output capacitance is at its lowest corner at ss_cold, ss_hot and
ff_cold, so those corners show 0.90 nF. The loop holds three codes at
ss_cold and ff_cold and four at tt and ss_hot, from the comparator's delay
(section 11). The
quiescent figure leaves out the clock source's charge of the early phases'
line on the CLK pin, about 2.2 uA at tt (section 2).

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
       segments (divider bench, schematic, commit a2e51e1)
     - 0.5
   * - Comparator offset
     - 2.72 mV at VFB, worst of 30 mismatch samples (offset bench,
       schematic, CI run of commit ce41830), doubled
       by the divider and raised by 1.14 by the sampling caps' charge through
       the divider and the reference source
     - 6.2
   * - Dither
     - the limit cycle's mean shift, Iu / (2 C f), 0.60 mA, 0.90 nF, 120 MHz
     - 2.8
   * - Derivative lead
     - budgeted, as the architecture does since the derivative weight was
       raised to 1.6, and judged by the mean rows
     - 5.0
   * - Sum
     -
     - 14.5

The sum lies within the specification's 15 mV. The measured means in
section 4 lie from -5.1 to +3.4 mV about 0.9 V, with the comparators'
nominal offset and without mismatch. The drawn comparator misses the 3 mV
offset row (its trip lies near -7.4 mV at tt with ideal phases, and behind
the phase generator it has no trip at the slow corners), so this budget
holds for the schematic only. The -7.4 mV is from the extracted netlist,
first recorded with commit a9eefa0, which names no run.

6. Transient behaviour
======================

The curves of this section are drawn by scripts/datasheet_plots.py
(``make plots``) from the waveforms and figures of the clean-clone CI run of
commit ce41830, on the schematic with the routed controller's delays.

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
VOUT overshoots to 1.10 V at tt and 1.12 V at ff_cold at 0.2 mA
(regulation bench, schematic, CI run of commit ce41830) before the code
returns and the load and divider bring VOUT back. The overshoot lasts about
1 us, stays below VIN and misses the project's 0.99 V row. Every load on VOUT must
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
   * - PHI1E ends, copy A's first stage is released
     - 2.35 ns after PHI1 rises at tt, 5.5 ns before PHI1 ends
   * - CLK falls, latch B holds CMPB
     - half a period
   * - CLKC pulse, the counter takes CMPB
     - 0.79 ns after the falling edge at tt
   * - PHI2: copy A compares, copy B auto-zeroes
     - to the next rising edge

The figures that bound this sequence are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 46 13 13 14 14

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Non-overlap gap between PHI1 and PHI2 (ns), 0.3 to 1
     - 0.49
     - 0.78
     - 0.75
     - 0.33
   * - Early phase, PHIx rise to PHIxE fall (ns)
     - 2.35
     - 2.78 to 2.86
     - 2.55 to 2.69
     - 2.10 to 2.15
   * - First stage's release, PHIxE fall to PHIx fall (ns)
     - 5.47 to 5.50
     - 4.68 to 4.78
     - 4.90 to 5.02
     - 5.84 to 5.91
   * - CLK edge to CLKC (ns)
     - 0.82
     - 1.25
     - 1.17
     - 0.60
   * - Comparator resolve, +1 mV at VFB (ns), 5 at most
     - 1.21
     - 3.22
     - 2.36
     - 0.55
   * - CLKC to EN, routed controller (ns)
     - 0.58
     - 0.90
     - 0.90
     - 0.39
   * - CLK edge to array current step (ns)
     - 1.98
     - 2.90
     - 2.82
     - 1.44
   * - Comparator ramp delay (ns)
     - 7.94
     - 7.94
     - 7.94
     - 7.94
   * - Loop lag (ns), 2 at tt and ff_cold, 2.5 at ss
     - 9.92 *
     - 10.84 *
     - 10.76 *
     - 9.38 *

The gap, the early phase and the release come from the phase generator
bench, the resolve time and ramp delay from the comparator bench, and the
CLKC and current times and the lag from the lag bench, all in the
clean-clone CI run of commit ce41830 (schematic). The CLKC to EN delay is
that of the library corner nearest each corner's supply in the routed
controller. The loop lag is the comparator's delay through its trip on a
ramp, taken from the time at which the ramp's source passes the trip, plus
the CLK edge to current time. It misses its budget at every corner (*),
because the latest ramp that still flips the decision crosses before the
compare phase begins. With the bench's ideal phases the comparator misses
its -1 mV decision at every corner (trip near -2.2 mV), because its stage 2
dummies are trimmed against the phase generator's own edges, so the resolve
time is that of +1 mV.

These figures hold with the comparator's schematic as the load. The drawn
comparator's phase lines slow PHI1 and PHI2 so far that the early phases
are cut short at tt and do not rise at ss_cold and ss_hot.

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
the clock. CLKC reaches only four section gates, each of which passes the
clock to its two group gates when one of them is enabled. RST_N clears every
flip-flop asynchronously.

The controller's figures are given in the table below, all from the
clean-clone CI run of commit ce41830. The timing comes from OpenSTA on the
routed design with a 5 % derate, the current from the quiescent bench,
which runs the routed controller as kit cells at transistor level, and the
testbench figures from the RTL and the netlist of kit cells in Icarus.

.. list-table::
   :header-rows: 1
   :widths: 45 25 30

   * - Figure
     - Value
     - Source
   * - Cells, die
     - 122 cells, 73 x 73 um
     - OpenROAD flow
   * - Setup slack, slow library corner
     - +0.088 ns
     - controller_flow
   * - Hold slack, fast library corner
     - +0.197 ns
     - controller_flow
   * - Router violations
     - 0
     - controller_flow
   * - CLKC to EN, slow, typical, fast
     - 0.905, 0.581, 0.385 ns
     - controller_flow
   * - Supply current at tt, 120 MHz CLKC, no load
     - 24.5 uA
     - quiescent, schematic with the routed cells
   * - Testbench failures, unknown outputs after reset
     - 0, 0
     - controller_bench

The inputs are constrained to settle before the CLKC pulse that takes them:
CMPA and CMPB 0.6 ns, and SEL 0.85 ns, as the phase generator gives them at
ss_cold. EN follows CLKC within 1 ns at the slow library corner.

9. Loop model
=============

The model predicts the droop of VOUT for a load step dI as

.. code-block:: text

    droop = dI L / (C f) + dI^2 / (2 C f Iu)
    Iu(V) = Iu0 + S (0.9 V - V)

where L is the latency in decisions, f the decision rate, C the capacitance
on VOUT and Iu the unit current at the VOUT of the droop's peak. Each
parameter is fitted from block runs of the schematic at the corner, for a
1 to 2 mA step whose 10 ns edge starts 3 ns after a rising CLK edge. The
table gives the fits and the comparison with a transistor run of the whole
loop with the same step (model bench, CI run of commit ce41830).

.. list-table::
   :header-rows: 1

   * - Corner
     - C (nF)
     - f (MHz)
     - L (decisions)
     - Iu0 (uA)
     - S (uA/mV)
     - Model droop (mV)
     - Transistor droop (mV)
     - Error (%)
   * - tt
     - 1.002
     - 120.0
     - 0.76
     - 374
     - 1.24
     - 16.8
     - 33.5
     - 49.8 *
   * - ss_cold
     - 0.902
     - 120.0
     - 0.87
     - 203
     - 1.13
     - 27.7
     - 16.4
     - 68.8 *
   * - ss_hot
     - 0.902
     - 120.0
     - 0.86
     - 197
     - 1.09
     - 28.3
     - 33.0
     - 14.4
   * - ff_cold
     - 0.902
     - 120.0
     - -0.31
     - 596
     - 1.42
     - 4.8
     - 14.7
     - 66.9 *

The model holds for a loop at rest at its level, with no derivative term.
With the derivative weight at 1.6 the comparators answer the forced fall of
the latency run before its proportional part does (a latency of -0.31
decisions at ff_cold), and the weight cuts the transistor droop at ss_cold,
so the equation misses at three corners. At tt the step meets the loop's
four-code cycle.
The efficiency is the load current over the load plus the quiescent
currents of the analog blocks, the divider and the array drivers at the
5 mA code. It leaves out the controller (24.8 uA at tt), which would take
the tt figure to 97.9 %.

10. Layout
==========

The PDA comparator is drawn in KLayout from the kit's PCells with its own
wires (138.5 x 31.2 um). It passes the kit's DRC and LVS, and its extracted
netlist is judged in its own configuration (CI run of commit ce41830): it
draws 25.0 uA at tt against 27 uA, and makes no 1 mV decision at any
corner, because X2 couples 0.066 fF more to AZ than to AZB, which the
rebuilt stage 1's gain near 5 no longer divides down. Behind the phase
generator it fails further, as a top-level deck with both copies extracted
showed; that deck is not one of the project's benches, so this section
gives no figure from it (design notes, section 9). Its phase lines carry
several times the phase generator's 3 fF wire-load estimate, so the early
phases do not rise at the slow corners, and their charge takes the phase
generator's current, and with it the quiescent current, over budget. The
controller is placed and routed by the kit's stock OpenROAD flow. The other
blocks are not drawn.

.. image:: pda_comparator_layout.png
   :alt: Layout of the PDA comparator

11. Open items
==============

Every row that is not met stands in the sign-off's pending list with its
figure and its reason. The comparator's delay is the cause of most of them:
its decision reflects VFB from before its compare phase begins, so the loop
lag is near 10 ns at tt, the 5 mA loop visits four codes at tt, ss_hot and
ff_cold against three, VOUT peaks at 1.10 to 1.12 V after reset, and the
loop model, which has no derivative term, misses the transistors at three
corners. The copies' difference is 2.72 mV worst against 0.5 mV. The drawn
comparator's extracted netlist makes no decision and is not in the loop
benches, so every loop figure of this datasheet comes from the comparator's
schematic. With the drawn comparator in the top level the regulator does
not regulate at any corner. No noise estimate is given yet.
