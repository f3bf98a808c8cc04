..
   ==========================================================================
   design_notes.rst : WISP-RAIL design notes and failures met
   ==========================================================================

======================
WISP-RAIL design notes
======================

1. Unit spread and ballast
==========================

The power array bench runs the array alone with VOUT held at 0.9 V through
0.2 Ohm. ``make spread`` runs it at ss_hot, ss_cold and ff_cold. The figures
below are from the schematic, run with ``signoff sim signoff/wisp_rail.toml
power_array --corner C`` on the first cut (switch w=30u l=0.13u ng=10, ballast
rppd w=2u l=5.4u).

.. list-table::
   :header-rows: 1

   * - Corner
     - VIN (V)
     - Unit, ballasted (uA)
     - Unit, bare (uA)
     - Array, all 32 on (mA)
     - Array in the tone trough (mA)
   * - ss_hot
     - 1.08
     - 197.1
     - 1545
     - 6.22
     - 5.48
   * - ss_cold
     - 1.08
     - 204.1
     - 1740
     - 6.44
     - 5.67
   * - ff_cold
     - 1.32
     - 596.1
     - 6882
     - 18.74
     - 17.79
   * - tt
     - 1.20
     - 374.7
     - 3473
     - 11.81
     - 10.96

The ballasted unit spreads by 3.03 from ss_hot to ff_cold. The bare switch of
the same size spreads by 4.45, and a bare unit sized down to 190 uA at ss_hot
would still give about 0.85 mA at ff_cold, above the 0.61 mA that the ripple
budget allows. The ballast is therefore kept. The rppd takes 89 to 94 % of the
headroom, so its corner sets the unit current. At ss_hot the array gives
5.48 mA in the trough of the supply tone (VIN 1.059 V), against the 5.40 mA
that 5.01 mA plus two units needs.

2. Loop dynamics
================

The comparator decides on the sum of three charges at its summing node. In
VOUT terms the decision level moves by a lead of tau_D times the slope of
VOUT from the derivative cap, and by a lag of (C_A / C_P) tau_avg from the
averaging branch. The first comparator cut had C_P 20 fF, C_A 17 fF and C_D
10 fF, so the lead of 8 ns was more than cancelled by 14 ns of averaging lag.
The loop then ran a limit cycle of codes 0 to 7 and 57 mV peak to peak at
1 mA (function bench, 2 us at tt, schematic).

The caps were moved to C_P 30 fF, C_A 6 fF and C_D 18 fF. C_P plus C_A stays
inside the 37 fF sampling budget of each copy, tau_D is 2 (C_D / C_P) times
the 8 ns compare phase, or 9.6 ns, and the averaging lag falls to 3.4 ns. In
1.4 us runs of the same bench at tt (schematic) the cycle shrank to codes 1
to 4 and 9.8 mV. A still larger C_D (24 and 28 fF) settled faster after the
load ramp but gave the same steady cycle, and was dropped because it breaks the 10 ns bound on tau_D.

Four codes rather than the three of the ripple budget remain. The budget's
bound of 2.5 Iu/(C f) over three codes assumes that a decision acts at once.
Here the current moves 1.3 ns after the clock edge (CLKC at 0.9 ns, then the
controller, bridge and driver), a sixth of the decision interval, and a lead
of one decision interval no longer holds the cycle to three codes. More lead
would shift the mean at light load beyond the budget of design review R2.
The dither row therefore stands open with its figure. The whole sign-off run
of the first cut (schematic, later comparator sizes) gave 6 codes and
21.8 mV at 5 mA at tt, 4 codes and 19.3 mV at ff_cold, 4 codes and 6.0 mV at
ss_hot, and 3 codes and 2.0 mV at ss_cold. The function bench gave 9.6 mV
peak to peak at 1 mA and tt around a mean code of 2.7.

3. Bench run times
==================

The table gives the time of each bench's ngspice run at tt in the whole
``signoff run`` of the first cut. Each run is single-threaded, and the machine
ran eight to twelve of them on its 8 cores, so the time is an upper bound on
the run's CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - Seconds at tt
   * - regulation
     - 6 us
     - 1439
   * - supply_tone
     - 4 us
     - 1018
   * - load_step
     - 3.95 us
     - 986
   * - function
     - 2 us
     - 515
   * - quiescent
     - 2 us
     - 446
   * - offset, one sample
     - 1.8 us
     - 247
   * - phase_generator
     - 
     - 94
   * - comparator
     - 
     - 39
   * - power_array
     - 
     - 5
   * - feedback_divider, az_loop
     - 
     - 2 or less

The loop runs at about 240 CPU seconds per simulated microsecond, seven times
the 35 s of the inverter chain that the plan took as its measure, because
each clock cycle holds some 200 time points across 300 PSP devices and the
XSPICE bridges. The whole sign-off therefore needs about 410 CPU minutes
(about 66 a corner for the loop benches and 124 for the 30 offset samples)
against the plan's 100, which is under an hour on 8 cores.

4. Design failures
==================

Each failure met while building the first cut is listed with its cause and
its fix.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Block
     - Cause
     - Fix
   * - power_array
     - The turn-on measure read ``{vdd/2}`` inside ``.control``, where no
       parameter is evaluated, so the measure failed and voided the run.
     - The EN threshold is half the highest EN level seen in the run.
   * - power_array
     - The unit subcircuit was defined at top level, so the bench's include
       and the sign-off netlist both defined it and ngspice warned of a
       redefinition in every run.
     - The unit is defined inside ``power_array``.
   * - power_array
     - A 10 ps step across 97 PSP devices took 24 CPU seconds at tt.
     - A 0.1 ns maximum step takes 5 s and moves the turn-on time by under
       1 ps.
   * - power_array
     - The falling gate drives the unit current negative for a moment (about
       -80 uA at ss_cold) through the switch's gate-drain capacitance, so a
       first crossing gave a false turn-on time.
     - The turn-on time is the last crossing of 98 % of the settled current.
   * - phase_generator
     - Three plain inverters after each NOR gave a 0.17 ns gap at ff_cold,
       because gate delay is short there and spreads 2.9 times to ss_cold.
     - An rppd delay line after each NOR sets most of the gap and spreads
       about 1.25 times between ff_cold and ss_cold.
   * - phase_generator
     - The early phase came from a NAND of the buffered clock and the late
       phase and led it by only 0.03 ns at ff_cold.
     - The early NOR is driven straight from the clock, so its turn-off skips
       the delay line.
   * - phase_generator
     - Oversized gates and chains drew 18.4 uA at tt against 15 uA.
     - Near-minimum devices and one inverter after each line.
   * - phase_generator
     - A CLKC pulser of gates alone can't hold its width, since inverter delay
       spreads 2.9 times from ff_cold to ss_cold while the window allows 2.
     - A tapped rppd line sets delay and width, with a width spread of 1.45.
   * - phase_generator
     - CLKC came 0.12 ns later after one CLK edge than after the other,
       because the tap receivers tripped away from VIN/2.
     - The receiver PMOS is 2.5 times the NMOS.
   * - top
     - The operating point failed with NaN on every node, because the
       comparator copy in its compare phase holds nodes that touch only
       capacitors and gates.
     - Every run carries ``rshunt=1e12``, 1 pA at 1 V on each node, which
       moves no figure.
   * - top
     - With XSPICE bridges in the circuit ngspice forces trtol to 1 and the
       loop took 700 CPU seconds per simulated microsecond at tt.
     - Loop decks set ``xtrtol=7`` and SPICE's default reltol, which gives 210
       seconds per microsecond on the same 300 ns test.
   * - controller
     - ``ngspice vlnggen`` names its library after a ``.v`` source and wrote
       a bare ``.so`` for SystemVerilog sources.
     - The Makefile renames the library.
   * - controller
     - vlnggen hands a vector's bits to d_cosim most significant first, so a
       deck wired ``[clkc ... cmpb]`` drove the wrong pins.
     - The top lists the inputs from cmpb down to clkc and the outputs from
       en31 down to en0.
   * - pda_comparator
     - The averaging branch (C_A 17 fF on a 17 ns low-pass) lagged more than
       the derivative cap (C_D 10 fF) led, so the loop ran codes 0 to 7 and
       57 mV peak to peak at 1 mA and tt.
     - C_P 30 fF, C_A 6 fF and C_D 18 fF, which keeps tau_D at 9.6 ns and the
       sampling caps at 36 fF a copy (section 2).
   * - regulation bench
     - The mean at 0.2 mA was taken over the second half of its plateau,
       which at ff_cold still held the tail of the start-up overshoot to VIN,
       and read 0.917 V.
     - Every load is judged over the last 0.6 us of its plateau.
   * - pda_comparator
     - The transmission gate at X1 left -6 mV on X1 when it opened, about
       9 mV at VFB.
     - Half-size dummies on the complementary phase, the X1 pair trimmed to
       0.48 um against the systematic part at tt.
   * - pda_comparator
     - Y1 jumped 15 mV at the AZE edge and stage 2 stored it. Y1 recovered in
       4 ns and left about 1 mV of offset.
     - Dummies on the output side of every auto-zero switch.
   * - pda_comparator
     - P and A fell 4 mV while floating in the non-overlap gap, which cost
       about 5 ns of resolve time.
     - Dummies on P and A.
   * - pda_comparator
     - The CP switch's channel charge stayed on VFB (22.5 kOhm, no cap) and on
       the 17 ns averaging node F into the compare phase, about 0.7 mV.
     - Dummies on the VFB and F sides of the switches.
   * - pda_comparator
     - A pass-gate latch shared its charge with Y3 at every CP edge, pulled
       Y3 by 0.25 V and cost 3 to 5 ns.
     - The latch input is a clocked copy of the stage 3 inverter, whose trip
       matches where Y3 rests.
   * - pda_comparator
     - At ss_cold X1 ended auto-zero 0.8 to 2.6 mV apart depending on the
       previous decision, through the switch RC and stage 2 pulling on Y1.
     - 10 uA in stage 1, 2 um stage 2 and 3 switches and a 16 fF C12, which
       leave 0.27 mV at X1.
   * - pda_comparator
     - The Miller capacitance of stage 1 (about 25 fF) cut the X1 signal to
       0.36 of VFB, and 1 mV took more than 5 ns at ss_cold.
     - Stage 1 at L 0.4 um. The committed cut still takes 5.44 ns at ss_cold
       and stands in the pending list. A later trim with a 25 fF C23 gave
       4.46 ns on ideal phases, but is not committed because one offset
       sample then stopped on a too-small time step.
