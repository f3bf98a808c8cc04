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

2.1 PDA weights
---------------

The comparator decides on the sum of three charges at its summing node X1.
In VOUT terms the decision level moves by a lead of tau_D times the slope of
VOUT from the derivative cap, and by a lag of (C_A / C_P) tau_avg from the
averaging branch. The first comparator cut had C_P 20 fF, C_A 17 fF and C_D
10 fF, so the lead of 8 ns was more than cancelled by 14 ns of averaging lag,
and the loop ran codes 0 to 7 and 57 mV peak to peak at 1 mA (function
bench, 2 us at tt, schematic). C_P 30 fF, C_A 6 fF and C_D 18 fF give a
tau_D of 9.6 ns and an averaging lag of 3.4 ns, within the 37 fF sampling
budget of each copy.

2.2 Lag
-------

The loop's lag is the comparator chain's own delay through its trip plus
the time from the CLK edge to the array current's step. The lag bench
measures both: the comparator bench ramps VFB through the static trip at
0.15 mV/ns with VOUT held, and the ramp delay runs from the time at which
X1 passes its level of the trip run to the strobe at the fall of CP. The
path deck holds VOUT 6 mV low and then 6 mV high, so the code steps at every
decision, and takes the worst CLK edge to midpoint of the current step. The
sum is held to 2 ns at tt and ff_cold and 2.5 ns at the slow corners.

The table gives the lag of this cut (lag bench, schematic, clean-clone CI
run of commit 9c7e764, with the bottom plates released by CP).

.. list-table::
   :header-rows: 1

   * - Corner
     - Comparator (ns)
     - CLK edge to current (ns)
     - Lag (ns)
     - Budget (ns)
   * - tt
     - 5.55
     - 1.45
     - 7.00
     - 2.0
   * - ff_cold
     - 4.62
     - 1.06
     - 5.68
     - 2.0
   * - ss_cold
     - 4.54
     - 1.98
     - 6.52
     - 2.5
   * - ss_hot
     - 5.52
     - 1.89
     - 7.41
     - 2.5

The phase generator now turns each phase off straight through its NOR and
brings CLKC 0.79 ns after the edge at tt (0.88 ns in the first cut), 0.49 ns
after the leading phase. This took the CLK edge to current time from
1.53 ns to 1.45 ns at tt. The comparator's own delay is the larger part by
far, because its three stages saturate at the limit cycle's few millivolts
and the transparent latch passes the decision only once the chain has
swung back.

With the routed controller's CLKC to EN delay in the co-simulation in place
of 100 ps, the CLK edge to current time became 1.98 ns at tt, 1.40 ns at
ff_cold, 2.88 ns at ss_cold and 2.81 ns at ss_hot, and the lag 7.52, 6.02,
7.42 and 8.33 ns (lag bench, clean-clone CI run of commit 00db7da).

With the rebuilt stage 1, its early release and kd 1.6, the comparator
bench runs its ramp at the corner's VIN and 21 mV below it, and counts a
ramp that crossed before the compare phase from the phase's start. Its
ramp delay is 7.94 ns at tt (the whole compare phase) and 5.71 ns at
ff_cold, and the lag 9.89 and 7.14 ns, with 1.95 and 1.43 ns from the CLK
edge to the current step and CLKC 0.82 and 0.59 ns after the edge (lag
bench, clean-clone CI run of commit 5d50b32). At ss_cold and ss_hot the
decision flips while X1 is still short of its level in the trip run, so no
ramp delay is printed and the lag bench stops there (with half-size X2
dummies ss_hot gave 2.27 and 5.06 ns, working copy of commit c60712f). The
comparator now needs VFB past its trip before the phase begins, which the
limit cycle at 5 mA provides, so the loop's rows improved although the
bench's lag grew (section 2.8).

The comparator bench now takes the ramp delay from the time at which the
ramp's source passes the trip, or from the rise of CP if it passed earlier,
to the strobe, so it needs no level of X1 and gives a figure at every
corner. The latest ramp that still flips the decision crosses before the
compare phase at every corner, so the delay is the whole phase, 7.94 ns.
The table gives the lag (lag bench, schematic, clean-clone CI run of commit
ce41830).

.. list-table::
   :header-rows: 1

   * - Corner
     - Comparator (ns)
     - CLK edge to CLKC (ns)
     - CLK edge to current (ns)
     - Lag (ns)
     - Budget (ns)
   * - tt
     - 7.94
     - 0.82
     - 1.98
     - 9.92
     - 2.0
   * - ff_cold
     - 7.94
     - 0.60
     - 1.44
     - 9.38
     - 2.0
   * - ss_cold
     - 7.94
     - 1.25
     - 2.90
     - 10.84
     - 2.5
   * - ss_hot
     - 7.94
     - 1.17
     - 2.82
     - 10.76
     - 2.5

At ff_cold the X1 measure had given 5.71 ns, because X1, which sees VFB
only from the rise of CP, passed its trip-run level 2.2 ns into the phase
while the source had crossed before it. The steering
stage that was to cut the CLK edge to current time is not in the design
(section 6.6).

2.3 Code trace at 5 mA
----------------------

The held-load bench runs the loop at 5 mA for 1.2 us from VOUT = 0.9 V with
the sink ramped in over 200 ns, and ``make trace`` writes the code after
each decision over the last 0.5 us. The traces below are schematic runs at
tt and ff_cold, and show the first 22 or 24 decisions of the window. Before
is the first cut at commit 1dd9d03, after is commit c6a6fb4, with C23 at
25 fF. The final 30 fF C23 gave the same four codes, 7.9 mV at tt and
18.3 mV at ff_cold, in the regulation bench.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 58

   * - Run
     - Ripple (mV)
     - Codes
     - Code after each decision
   * - tt, before
     - 20.9
     - 6 (11 to 16)
     - 14 15 14 13 12 13 14 15 14 13 12 13 14 13 14 13 14 13 12 13 14 15
   * - ff_cold, before
     - 17.5
     - 4 (7 to 10)
     - 8 9 8 9 8 7 8 9 10 9 8 7 8 9 10 9 8 7 8 9 8 9 8 9
   * - tt, after
     - 7.5
     - 4 (12 to 15)
     - 12 13 14 15 14 13 12 13 14 15 14 13 12 13 14 15 14 13 12 13 14 15
   * - ff_cold, after
     - 18.3
     - 4 (7 to 10)
     - 8 9 8 9 8 9 8 9 8 7 8 9 10 9 8 7 8 9 10 9 8 7 8 9

The earlier CLKC narrowed the tt cycle to a triangle over four codes with a
period of six decisions, but the loop holds two limit cycles at tt. Reached
slowly it runs the four-code triangle. After the regulation bench's step
from 1 to 5 mA it runs a triangle over eight codes (10 to 17, about
117 ns) and 37 mV, which the derivative lead does not pull back within the
bench (regulation bench, schematic with the comparator's wire-load
estimates, commit f4f03b0). The final CI run of commit 4b1b1fc, without the
wire-load estimates and with C23 at 30 fF, stayed on the four-code triangle
(7.9 mV at tt). At ss_cold and ss_hot, where a unit is 200 uA, the loop
held three codes and 2.4 and 3.2 mV in that run. In the CI run of commit
9c7e764, with the bottom plates released by CP, the regulation bench held
four codes and 7.8 mV at tt and 18.3 mV at ff_cold as before, three codes
and 2.5 mV at ss_cold, but five codes and 9.8 mV at ss_hot after its step
to 5 mA, where the held-load bench, which reaches 5 mA slowly, held three
codes and 2.0 mV (commit e422136). The ss_hot loop thus has a second limit
cycle too.

After reset the counter climbs one code a decision until VOUT passes 0.9 V,
and the loop lag lets it overshoot to code 16. VOUT then peaks near 1.125 V
at tt and takes about 1.1 us to fall back with the 0.2 mA load (regulation
bench, schematic, 3 us window at commit e62b652). No row of the
specification bounds this overshoot, but a user of the rail will see it.
The bench now opens its 0.2 mA window late enough to judge the settled
level, which is a fix of the bench only. The cause in the design, the lag,
is the same as that of the limit cycle and stays open. The regulation bench
now prints the peak of VOUT from the reset release to the end of the 0.2 mA
load, and the project's row startup_peak holds it to 0.99 V, 10 % over the
rail, at every corner, because the logic on the rail sees it. With the
rebuilt stage 1 and kd 1.6 it is 1.10 V at tt, 1.12 V at ff_cold and 1.02 V
at the slow corners (regulation bench, schematic, clean-clone CI run of
commit 5d50b32), against 1.15 and 1.21 V before, and the row stands open.

More lead did not help while the comparator's delay is near 6 ns. With C_D
at 24 fF and 28 fF (tau_D 12.8 and 14.9 ns, the second at the 15 ns cap of
design review R16) and C_A at 3 fF, the tt trace stayed the same four-code
triangle to the last decision, and ff_cold rose from 13.5 to 18.3 to
18.5 mV because the loop now and then fell into a two-code pattern and back
(held-load bench, 1.2 us, schematic, scratch copies of commit e62b652 with
the first cut's comparator). The first cut's caps
were kept.

2.4 Strobed latch attempts
--------------------------

The architecture ends each compare window in a regenerative latch strobed
at the phase edge, after stages that stay out of saturation. Four back ends
were built and run on the comparator bench and a two-copy timing deck with
the real phase generator (schematic, working copies between commits 31de080
and e62b652, not committed). None is in the design, for the reasons below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Back end
     - Result
   * - Two stages of gain near 10, StrongARM latch weighing Y2 against X2,
       NAND hold latch
     - Decided at tt with CMP 0.46 ns after the strobe and 20.8 uA. At
       ss_cold it did not decide, because the NMOS pair's gates sit at the
       stage trip, about 0.55 V, where the pair is in weak inversion.
   * - Two stages, cross-coupled inverter latch weighing Y2 against a copy
       of Y2 held from the start of the compare phase
     - Decided at tt, ff_cold and with ideal phases at ss_cold. With the
       real phases at ss_cold the held copy could not follow Y2 through its
       switch, and Y2, once driven to a rail by the latch, was not back
       within one auto-zero phase, since the stages carry about 2 uA there.
   * - Two stages, PMOS StrongARM weighing Y2 against the held copy
     - The tail's edge kicked the held copy 0.1 to 0.15 V further than the
       driven Y2, and the latch decided against a 1 mV input at tt.
   * - Two stages and the first cut's clocked latch
     - Decided at every corner, but held the same four-code triangle at tt
       and 19.4 mV at ff_cold in the held-load bench.

The common cause is headroom at ss_cold. There the inverter trip lies within
a few tens of millivolts of both thresholds: a 1 um by 0.13 um device carries
0.5 uA at VGS 0.5 V (NMOS) and 2.3 uA at VSG 0.58 V (PMOS) in a DC sweep of
single devices at ss and -40 C (scratch deck, kit models), so VTn plus
VTp is about 1.05 V against VIN of 1.08 V. A switch at a trip node has no
overdrive, and a latch input biased at the trip is in weak inversion. A back
end that works there needs inputs that are driven by the stages rather than
settled through switches, with its kickback balanced, or a bias that is not
an inverter's trip. The limit-cycle rows therefore stand open, with the
attempts recorded here.

A fifth set of back ends took the second way: the latch's gates are coupled
by cmim caps from the last stage and from a matched reference branch, and
reset to VIN through PMOS switches during auto-zero, so they sit with full
overdrive when CP falls. For these runs the comparator bench read CMP just
before the strobe and 1 ns after it (comparator bench, schematic, working
copies of commit 549c21d, not committed). The table gives what they did.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Back end
     - Result
   * - Two stages with diode loads (gain about 6 and 4), StrongARM on gates
       coupled from Y2 and from a copy of the stage 2 load, NAND hold latch
     - Decided wrongly at tt. The strobe pulled both gates down 0.4 V and
       Y2 and the copy by 0.10 and 0.11 V, and the difference, about 10 mV
       at the gates, beat the 8 mV signal.
   * - As above, the reference a whole auto-zeroed copy of stage 2
     - The kicks matched to about 3 mV, but the gain from VFB to the gates
       was 2.6, and +1 mV was decided wrongly at tt.
   * - NMOS diode loads and 13.5 fF coupling caps (gain 4.9), NAND hold
       latch
     - The hold latch loads the two outputs unequally by the state it holds,
       so the StrongARM repeated its last decision against +7 mV at the
       gates.
   * - As above, an inverter on each output and a NOR hold latch
     - At tt it decided in 0.44 ns after the strobe with 22.6 uA, a ramp
       delay of 0.63 ns and a trip of -0.40 mV. At ss_cold CMP had not
       turned 1 ns after the strobe (ramp delay 1.23 ns, 5.8 uA).
   * - Double-tail latch, dummies on Y1, Y2 and the reference removed
     - Decided +1 mV wrongly at tt. At ss_cold the outputs stayed between
       0.45 and 0.55 V for more than 0.9 ns.
   * - NOR-latch version with those dummies removed
     - Ramp delay 0.55 ns at tt, but the trip moved to +2.12 mV, so +1 mV
       was decided wrongly. At ss_cold -1 mV resolved 0.90 ns after the
       strobe and +1 mV not within 1 ns.

The best of them would give a lag near 2.0 ns at tt and 3.0 ns at ss_cold
with the measured time from the CLK edge to the current step, against 2 and
2.5 ns. At ss_cold the regenerating pair passes through mid-rail, where both
of its devices are weak, and the gates are reset as AZ rises about 0.35 ns
after the strobe, before the latch has finished. The front end also slows
there, since the self-biased inverters carry about a quarter of their
current at tt. None of these back ends is in the design.

2.5 Early phases
----------------

The first stage is released by its own early phase, PHIxE, which now rises
with its phase and falls a fixed time after the CLK edge that began it, so
the rest of the auto-zero phase is the first stage's release. One rppd line
of 185 kOhm (four 0.5 by 89 um segments) from the CLK pin sets that time for
both half cycles. A receiver of two stages squares the line's slow end: a
minimum inverter with long limiters in series, which hold its crowbar current
to 0.31 uA at tt, and an inverter clocked by the inverted clock, which never
fights and holds its output on its own capacitance until the line arrives.
Phase 1's early gate is a NOR of that output and PHI1B, phase 2's a NAND of
it and PHI2. The line is driven from the CLK pin rather than from VIN,
because its 27 fF would cost about 2 uA at tt against the block's 15 uA
budget, which held only 0.7 uA of headroom. The clock source therefore
supplies the equivalent of 2.19 uA at tt (0.22 uA before), which the
datasheet gives as the CLK pin's load.

The table gives the early phase's width (PHIx rise to PHIxE fall) and the
release (PHIxE fall to PHIx fall), over both half cycles, from the phase
generator bench (schematic, working copy of commit 6287845, with the
comparators of commit 0e1ba85 as load).

.. list-table::
   :header-rows: 1

   * - Corner
     - Early width (ns)
     - Release (ns)
     - Gap (ns)
     - Supply (uA)
     - Worst skew (ps)
   * - tt
     - 2.35
     - 5.47 to 5.50
     - 0.496 to 0.499
     - 14.81
     - 12.8
   * - ss_cold
     - 2.78 to 2.87
     - 4.68 to 4.78
     - 0.778 to 0.783
     - 12.56
     - 33.7
   * - ss_cold, VIN 1.059 V
     - 2.81 to 2.90
     - 4.60 to 4.70
     - 0.827 to 0.829
     - 12.34
     - 36.7
   * - ss_hot
     - 2.54 to 2.68
     - 4.90 to 5.02
     - 0.753 to 0.760
     - 12.70
     - 38.2
   * - ss_hot, VIN 1.059 V
     - 2.55 to 2.68
     - 4.87 to 4.99
     - 0.787 to 0.793
     - 12.43
     - 40.1
   * - ff_cold
     - 2.10 to 2.15
     - 5.84 to 5.91
     - 0.333 to 0.336
     - 17.11
     - 8.4

The release at ss_cold with VIN 21 mV low is 4.60 ns, three first-stage time
constants of 1.5 ns with 0.1 ns to spare, and the early width at ff_cold is
2.10 ns against the 2.0 ns that the first stage's own auto-zero needs. The
window between the two is only about 0.2 ns wide at tt, so the tt width is
2.35 ns rather than 2.5 ns. CLKC and SEL moved by less than 15 ps at every
corner (clkc_delay_ns 0.787 to 0.791 ns at tt and 1.182 to 1.188 ns at
ss_cold, sel_setup_ns 0.584 ns at tt and 0.884 ns at ss_cold), so the
routed controller's input constraints still hold.

2.6 Moderate-gain chain attempts
--------------------------------

The plan cuts the comparator's ramp delay to 1.0 ns at tt and ff_cold and
2.5 ns at the slow corners with a chain of two or three auto-zeroed stages of
moderate gain, each with a diode-connected inverter beside it, released in
sequence. Three chains of that kind were built and run on the comparator
bench (schematic, commits bb3130c, 70fc140 and f2ffee2, kept in the history
but not adopted),
all with C_D at 60 fF. None met the decision rows, and none is in the design.
The table gives each with its cause.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Chain
     - Result and cause
   * - Stages 1 and 2 diode-loaded (gains 4.9 and 2.9) released by AZE,
       a plain stage 3 released by AZ, the transparent-and-hold latch
     - 24.5 uA at tt, +1 mV resolved in 3.3 ns and -1 mV in 5.9 ns, no
       decision at ss_cold. With three diode-loaded stages the gain from
       VFB to the latch was about 5, and the latch's input copy, a clocked
       inverter into a node loaded only by gates, integrates its input
       current and slews from the rail it held, so a few millivolts at its
       input do not turn CMP within the phase.
   * - All three stages diode-loaded, LAT coupled from Y3 and reset to the
       LATB inverter's trip during the release, a keeper switched by AZE,
       a hold of three inverters for CMP
     - 32.2 uA at tt and 65.9 uA at ff_cold, resolve 3.27 ns at tt, ramp
       delay 4.95 ns at ff_cold, no decision at ss_cold or ss_hot. The LATB
       inverter is a small high-gain stage whose output takes several ns,
       and the keeper regenerates from its lagging state.
   * - As above with a clocked diode load on LATB, smaller stage 3 and
       hold, long devices
     - Near 27 uA only with long devices, and then CMP took the same side
       for +1, -1 and 0 mV. The signal at the keeper was 1 to 3 mV for 1 mV
       at VFB, while the AZE and CP edges kicked LATB by 15 to 22 mV.
       At ss_cold the 5.4 ns auto-zero of LAT and stage 3 did not settle
       through mid-rail switches.

The common cause is that a transparent latch needs tens of millivolts at
its input to turn within the phase, while a chain of moderate-gain stages
that fits 27 uA gives a few millivolts for 1 mV at VFB, and a regenerative
keeper fed from fast nodes is at the mercy of the phase kicks unless it is
balanced. For a linear chain ending in such a keeper, the bench's ramp
delay would be the chain's group delay, about the sum of its stage time
constants, but the bench's decision and resolve rows need CMP to turn
before the strobe. The design keeps the high-gain stages 2 and 3 and the
transparent latch, with only stage 1 rebuilt (section 2.7), so the ramp
delay budget and the lag rows stay open.

2.7 Stage 1 and its release
---------------------------

Stage 1 is released by AZE about 5.5 ns before AZ at tt, and stage 2 stores
what the release leaves on Y1, so stage 1 must settle within that time. It
is the built inverter made smaller (0.4/0.8 um at L 0.4 um) with a
diode-connected inverter of about one eighth its W/L beside it (0.15/0.3 um
at L 1.2 um), which sets its gain near 5 by the size ratio and cuts its time
constant with it. Its auto-zero switch stays 1 um, and the X1 dummies are
half of it. The figures below come from a scratch DC and AC run of stage 1
alone, with C_P, C_A and C_D on X1 and stage 2 and C12 as its load (kit
models, working copy of commit 6268549). While stage 1 settles after AZE,
stage 2 is still in auto-zero and loads Y1 through C12. In the compare phase
stage 2 is open.

.. list-table::
   :header-rows: 1

   * - Corner, VIN
     - Gain
     - Time constant, stage 2 in auto-zero (ns)
     - Time constant, stage 2 open (ns)
     - Current (uA)
   * - tt, 1.2 V
     - 4.70
     - 0.99
     - 0.52
     - 9.5
   * - ss_cold, 1.059 V
     - 4.23
     - 1.88
     - 0.85
     - 2.2
   * - ss_hot, 1.059 V
     - 4.93
     - 1.84
     - 1.00
     - 4.3
   * - ff_cold, 1.32 V
     - 4.58
     - 0.52
     - 0.29
     - 20.6

The gain from VFB to X1 is 0.322 with C_D at 48 fF. The time constant that
bounds the release is the one with stage 2 in auto-zero, 1.88 ns at ss_cold
with VIN 21 mV low against the plan's 1.5 ns, so the 4.60 ns release there
is 2.4 time constants and leaves about 9 % of stage 1's release unabsorbed.
C12 at 10 fF gave 1.40 ns, but the comparator then resolved -1 mV in
5.83 ns at ss_cold against 5 ns (comparator bench, working copy of commit
6268549), so C12 stays 16 fF. A stage 1 of 0.5/1.0 um met 1.14 ns with a
smaller stage 2 but took the copy to 28.8 uA against 27 uA.

2.8 Derivative weight
---------------------

The weight kd = C_D/C_P was set from loop runs of the regulation bench at tt
and ff_cold, with the supply tone at ss_cold as its upper bound (regulation
and supply_tone benches, schematic, working copies of commits 2b1294e and
6268549 with only the comparator changed). The table gives the 5 mA ripple
and codes and the tone. The first rows keep the built stage 1, the later
ones have the rebuilt stage 1 of section 2.7, all with the early phases of
section 2.5.

.. list-table::
   :header-rows: 1

   * - Stage 1, C_D
     - kd
     - tt, 5 mA
     - ff_cold, 5 mA
     - Tone at ss_cold (mV)
     - Start-up peak at tt (V)
   * - built, 18 fF
     - 0.6
     - 14.3 mV, 4 codes
     - 15.1 mV, 4 codes
     - 6.83
     - 1.125
   * - built, 48 fF
     - 1.6
     - 18.6 mV, 4 codes
     -
     -
     - 1.072
   * - built, 60 fF
     - 2
     - 22.7 mV, 4 codes
     -
     -
     - 1.034
   * - 0.5/1.0 um with diode, 18 fF
     - 0.6
     - 19.8 mV, 6 codes
     -
     - 3.07
     - 1.142
   * - 0.5/1.0 um with diode, 60 fF
     - 2
     - 11.1 mV, 4 codes
     -
     - 6.64
     - 1.072
   * - 0.4/0.8 um with diode, 36 fF
     - 1.2
     - 7.6 mV, 4 codes
     - 13.6 mV, 4 codes
     - 6.41
     - 1.125
   * - 0.4/0.8 um with diode, 48 fF (design)
     - 1.6
     - 11.1 mV, 4 codes
     - 13.5 mV, 4 codes
     - 5.34
     - 1.102

With the built stage 1 released early, the tone at ss_cold doubled, because
that stage is still settling when AZ opens stage 2 and its trip follows VIN.
The rebuilt stage 1 brought it back to 3.07 mV at kd 0.6. More weight damps
the tt loop, but no weight takes tt or ff_cold below four codes while the
comparator's delay stays near 6 ns, and the tone at ss_cold does not fall
monotonically with kd (6.41 mV at 1.2, 5.34 mV at 1.6), because it depends
on where the three-code pattern sits against the tone in each run. C_D is
48 fF (kd 1.6), inside the plan's range of 1.5 to 2. At ss_cold and ss_hot
the loop holds three codes (1.99 and 4.40 mV), and the load step recovers
within 0.08 us at every corner (the datasheet, section 4, gives the final
figures).

2.9 Code traces before and after
---------------------------------

The held-load bench (``make trace``) gives the code after each decision over
the last 0.5 us at 5 mA, and the supply tone bench writes the code after each
decision over its two judged tone periods. The table gives the first
decisions of each, before (commit 0e1ba85) and after (commit 6268549), both
schematic.

.. list-table::
   :header-rows: 1
   :widths: 16 12 10 62

   * - Run
     - Ripple or tone (mV)
     - Codes
     - Code after each decision
   * - 5 mA, tt, before
     - 19.1
     - 6
     - 12 13 14 15 16 15 14 13 12 11 12 13 14 15 16 15 14 13 12 11
   * - 5 mA, tt, after
     - 7.5
     - 4
     - 14 13 12 13 14 15 14 13 12 13 14 15 14 13 12 13 14 15 14 13
   * - 5 mA, ff_cold, before
     - 13.5
     - 4
     - 10 9 8 7 8 9 10 9 8 7 8 9 10 9 8 7 8 9 10 9
   * - 5 mA, ff_cold, after
     - 2.7
     - 2
     - 8 9 8 9 8 9 8 9 8 9 8 9 8 9 8 9 8 9 8 9
   * - tone at ss_cold, before
     - 3.25
     - 12
     - 27 28 27 26 25 24 23 22 21 20 21 22 23 24 23 22 23 24 25 24 23 24 25 24
   * - tone at ss_cold, after
     - 5.34
     - 11
     - 23 24 23 22 23 24 25 24 23 22 23 24 23 22 23 24 25 24 23 24 25 24 23 24

At 5 mA the tt loop now runs a triangle over four codes with a period of six
decisions, where it ran six codes with a period of ten, and the ff_cold
loop holds two codes. In the tone bench at ss_cold the code follows the
1 MHz array current in a three-code pattern whose centre moves by one code
every few decisions, where before it swept over up to ten codes in one
direction at a time. The regulation bench, which reaches 5 mA by a step from
1 mA, holds four codes at tt and ff_cold (section 2.8).

3. Offset and matching
======================

3.1 Trim against the real phases
--------------------------------

The offset bench runs both copies in ping-pong with the phase generator,
VFB through 22.5 kOhm and VREF through 10 kOhm with its decoupling, and
finds each copy's trip by a successive-approximation search in 0.22 us.
The X1 dummies were swept at tt with this bench (schematic, scratch copies of
commit f4f03b0 with only the dummy width changed).
The systematic trip at VFB moved linearly, +2.35, +1.38, +0.54, -0.37 and
-1.25 mV for 0.40, 0.46, 0.52, 0.58 and 0.64 um. At ss_cold it moved five
times faster, from +2.73 mV at 0.46 um to -2.42 mV at 0.55 um, because the
first stage's auto-zero there settles through a switch with little
overdrive. At 0.51 um the worse copy lies at +0.67 mV at tt, +0.44 mV at
ss_cold, +1.65 mV at ss_hot and +0.53 mV at ff_cold (offset bench, nominal,
schematic with the wire-load estimates, commit f4f03b0).
C23 was raised to 25 fF, which brought the resolve time at ss_cold to
4.53 ns.

3.2 Copies apart
----------------

The 30-sample run of the offset bench at tt (schematic, fixed seeds, clean-
clone CI run of commit 4b1b1fc) gave offset_mv from 0.24 to 1.53 mV against
the 3 mV row, and a difference between the copies from 0.01 to 1.49 mV with
a sigma of 0.43 mV. With the bottom plates released by CP (CI run of commit
9c7e764) it gave 0.17 to 1.75 mV, and 0.04 to 2.43 mV with a sigma of
0.49 mV, 17 samples over the 0.5 mV row.

With the rebuilt stage 1 and the X2 dummies trimmed to 0.86 um, the 30
samples give offset_mv from 0.09 to 2.72 mV against the 3 mV row, and a
difference between the copies from 0.001 to 2.72 mV with a sigma of
0.77 mV, 22 samples over the 0.5 mV row (offset bench, schematic, fixed
seeds, clean-clone CI run of commit 5d50b32). The spread grew because stage
2's release now reaches VFB weighted by about 1.4 (section 3.6). With the
dummies at 0.88 um the worst sample was 3.11 mV (offset bench, commit
41adb35).

The limit of the offset_pair row comes from the 5 mA loop at ss_hot, where
a unit step is smallest, run on scratch copies of the top with copy B's
reference moved by a fixed amount (held-load bench, 1.2 us, schematic,
scratch copies of commit f4f03b0).

.. list-table::
   :header-rows: 1

   * - Difference at VFB (mV)
     - Codes
     - Ripple (mV)
   * - 0
     - 3
     - 2.04
   * - 0.5
     - 3
     - 2.04
   * - 0.75
     - 4
     - 4.08
   * - 1.0
     - 4
     - 7.32
   * - 2.0
     - 2
     - 0.85

At 2 mV the dead band between the copies holds the code on two values, so
the count of codes is not monotonic in the difference. The row is set at
0.5 mV, the largest difference tried that still holds three codes. Sixteen
of the 30 samples of the CI run exceed it, so the row stands open.

3.3 Divider ratio
-----------------

A five-sample mismatch run of the divider bench gave a ratio sigma of
0.15 % with 1 um segments, against the 0.1 % of the DC budget. The kit's
width mismatch dominates, so the segments were widened at the same
resistance: 2 um gave 0.057 % and 4 um 0.027 % (ten samples each, tt). The
divider now has 3 um segments, with 0.037 % sigma and -0.048 to +0.051 % in
ten samples at every corner (divider bench, schematic, commit a2e51e1). The wider segments' substrate capacitance
needed the upper compensation cap raised from 255 to 384 fF. The divider
then settles to 50 uV of a 10 mV step in 32 ns at tt and 37 ns at ss_cold.

3.4 Bottom-plate release
------------------------

The bottom plates of C_P and C_A were released by AZ, the edge that also
samples X2 and X3, so a kick on P at that edge was partly stored by stages 2
and 3 as offset. Extracted, P coupled 0.5 fF more to AZB than to AZ, and the
trip lay near -10 mV. The VREF switches of P and A are now driven by CPB and
CP, so the bottom plates stay on VREF until the compare phase begins and are
never left floating. A kick on P at the CP edge is erased as P settles to
VFB, and the VREF and VFB switches change state in opposite senses at that
one edge, so the eight dummies on P and A were removed. On the schematic the
comparator bench gave at tt a trip of -0.32 mV, resolve times of 1.72 and
2.49 ns and 24.6 uA, and the lag bench 7.00 ns (commit 549c21d). The offset
bench's figures are in section 3.2. On the extracted
netlist, removing every phase coupling of P, A and F moved the trip by
0.35 mV only.

3.5 Drawn comparator
--------------------

The extracted comparator's trip is set by the phase couplings left on the
nodes that float through the compare phase. Each was found by adding 0.1 fF
to one coupling of an extracted netlist whose phase couplings had all been
made equal, and searching the trip at tt with ideal phases and the previous
decision forced (scratch deck built from the comparator bench, working copy
of commit 8c1ae95). The table gives the shift of the trip.

.. list-table::
   :header-rows: 1

   * - 0.1 fF added between
     - Trip shift (mV)
   * - X1 and AZE
     - +4.64
   * - Y1 and CP
     - +0.70
   * - VFB and CP
     - -0.54
   * - Y1 and AZE
     - +0.34
   * - Y2 and AZ
     - +0.21
   * - VREF and CP
     - 0.00

X1 therefore needs its AZE and AZEB couplings equal within about 0.01 fF.
The layout was changed in three steps, each extracted by Magic (working
copies, the last committed). The table gives the difference of each node's
coupling to a phase and to its complement, the wire capacitance between each
stage's input and output, and the trip found as above.

.. list-table::
   :header-rows: 1

   * - Layout
     - X1 AZE-AZEB (fF)
     - Y1 AZE-AZEB (fF)
     - Y2 AZ-AZB (fF)
     - VFB CP-CPB (fF)
     - X1-Y1, X2-Y2, X3-Y3 (fF)
     - Trip at tt (mV)
   * - Earlier drawing, plates released by CP (commit 549c21d)
     - +0.077
     - +0.413
     - -0.219
     - -0.46
     - 3.36, 3.39, 3.04
     - +6.4
   * - Device order with each sampled node beside as many columns of a
       phase as of its complement (commit 8c1ae95)
     - -0.031
     - -0.047
     - +0.061
     - -0.136
     - 3.36, 3.39, 3.04
     - -1.38
   * - Each phase pair between ground lanes, bottom-plate group reordered
     - -0.012
     - +0.073
     - +0.102
     - 0.000
     - 3.74, 3.42, 3.97
     - +0.87
   * - Y1 to Y3 in the lowest lane (commit 2f352b8)
     - +0.023
     - +0.279
     - +0.289
     - 0.000
     - 2.46, 2.77, 2.56
     - -0.67

The third step was +25.4 mV at ss_cold and +8.5 mV at ss_hot with the same
deck. With every phase coupling of that netlist made equal it was still
+21.3 mV at ss_cold, so there the coupling is not the cause, and the slow
extracted chain is the one found. Wire capacitance from a
stage's input to its output is multiplied by the stage's gain. With 0, 1, 2
and 3.5 fF added from each X to its Y on the schematic, the decision part of
the comparator bench resolved +1 mV in 2.91, 3.65, 4.38 and 5.70 ns and
-1 mV in 3.92, 4.31, 4.88 and 6.31 ns at ss_cold (scratch deck, commit
549c21d). The X and Y columns of each switch run side by side from the
device to their lanes, so the last step moved the Y lanes to the bottom of
the channel, where the Y columns from the NMOS row are short, and cut the
capacitance by about a third.

The drawn comparator of commit 2f352b8 passes DRC and LVS and draws 26.4 uA
at tt, within 27 uA. Its decisions still miss (comparator bench on the
extracted netlist, clean-clone CI run of commit 9c7e764): +1 mV is
decided in 4.89 ns at tt and 6.92 ns at ss_hot but -1 mV is decided wrongly
at both, ss_cold decides neither, and ff_cold decides both, in 3.46 and
4.53 ns. In the loop it does worse. With its extracted netlist in the
regulation bench the mean VOUT at tt was 0.920, 0.919 and 0.922 V, outside
0.885 to 0.915 V, and the offset bench gave trips of +7.38 and +3.31 mV for
the two copies with the real phase generator (working copy of commit
2f352b8 with the layout key, nominal). The ideal-phase deck gave -0.67 mV
for the same netlist, so the difference lies in the phase edges, whose
timing and slope under the phase lanes' load were not measured yet (the
phase lines' load is listed among the design failures, section 9). The X1
dummies were trimmed for the schematic's charge split with the real phases.
The comparator's schematic therefore stays in the loop benches. A chain with fewer, lower-gain stages and a latch that works at
ss_cold, drawn with its X nodes routed beside the devices, is what remains.

3.6 Phase couplings on X1 after the sequenced release
-----------------------------------------------------

Each phase line was coupled to X1 by 0.1 fF in a scratch copy of the
comparator, and the static trip was searched at the corner's VIN with the
comparator bench's phases (eleven halvings of VFB, VOUT held, schematic,
working copy of commit 6268549). The table gives the trip and its shift.

.. list-table::
   :header-rows: 1

   * - 0.1 fF between X1 and
     - Trip at tt (mV)
     - Shift at tt (mV)
     - Trip at ss_cold (mV)
     - Shift at ss_cold (mV)
   * - nothing
     - +0.139
     -
     - +0.387
     -
   * - AZE
     - +0.221
     - +0.08
     - +0.449
     - +0.06
   * - AZ
     - +3.988
     - +3.85
     - +6.816
     - +6.43
   * - CP
     - -3.623
     - -3.76
     - -5.316
     - -5.70

AZE's coupling now moves the trip by less than 0.1 mV at both corners,
against 3.6 mV as built, because stage 2 stores what the release leaves on
Y1, and the plan's 0.5 mV budget holds. AZ and CP land after the last
release, so their full charge reaches X1, as the plan expects. The drawn
comparator must therefore balance X1's couplings to AZ and AZB and to CP
and CPB within about 0.01 fF.

The offset terms of one copy, referred to VFB, are as follows. Stage 1's
release is absorbed by stage 2's auto-zero but for the 9 % that the 2.4
time constants at ss_cold leave. Stage 2 is released by AZ, after stage 1,
so its switch charge and its mismatch reach VFB weighted by C_X1/(A1 k12
C_P), which is 93/(4.7 x 0.47 x 30) = 1.4 with stage 2 open. Stage 3's
terms are weighted by that divided by stage 2's gain near 25, and the
latch's by the gain of stages 2 and 3 as well, so both are small. The
bottom-plate switches of C_P and C_A release P and A on the CP edge, and
their kick is erased as P settles to VFB. Stage 2's own switch terms
therefore dominate the copies' difference, and the plan's remedy, releasing
stage 2 with stage 1 ahead of the last stage, needs a stage 2 of moderate
gain, which did not decide within 27 uA (section 2.6). The offset bench's
30 samples give the resulting spread (section 3.2).

4. Crossed corners
==================

``make crossed`` runs each block's shortest bench once at six crossings of
the operating ranges that the locked corners leave out: slow MOS cold with
fast passives, the locked slow and fast corners with their passive corners
reversed, and fast MOS hot at 1.08 V with fast and with slow passives. The
table gives what missed or moved (schematic, ``signoff sim
signoff/records/records.toml`` at commit f58c5f2, whose comparator schematic
still carried its wire-load estimates and a 25 fF C23). After C23 was raised
to 30 fF the comparator resolves 1 mV in 4.53 ns at ss_cold with fast
passives, so that case now holds the 5 ns budget too (comparator bench,
commit 81be888). With the bottom plates released by CP the comparator
bench was run again at three of the crossings (``signoff sim
signoff/records/records.toml comparator``, schematic, commit e422136). It
resolved within 3.94 ns at ss_cold with fast passives, 2.63 ns at fast MOS
hot at 1.08 V and 2.45 ns at ss_hot with the passive corners reversed,
with correct decisions and trips of -0.39, -0.37 and -0.29 mV. Its supply
was 30.2 uA at fast MOS hot at 1.08 V, where no row applies.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Block
     - Figure at the crossings
     - Result
   * - pda_comparator
     - resolve_ns 5.91 ns at ss_cold with fast passives (4.53 ns at the
       locked ss_cold)
     - Missed against the 5 ns block budget. Mended by C23 at 30 fF.
   * - pda_comparator
     - az phase margin 77 to 99 deg, decisions correct at every crossing,
       supply 52 uA at ff_cold with slow passives
     - Met. The supply row holds at tt only.
   * - phase_generator
     - gap 0.37 to 0.83 ns, CLKC 0.40 to 0.61 ns after the leading phase
     - Met. The supply reached 17.2 uA at ff_cold with slow passives, where
       no row applies.
   * - power_array
     - unit 204 to 498 uA, array in the tone trough 5.69 mA at fast MOS hot
       at 1.08 V with slow passives
     - Met.
   * - feedback_divider
     - ratio error under 0.001 %, settling 18 to 26 ns (1 um segments)
     - Met.
   * - whole loop
     - function bench, mean VOUT 0.9005 to 0.9044 V at 1 mA, 8.7 to 38.8 mV
       peak to peak (the widest at fast MOS hot at 1.08 V)
     - Met.

5. Load sweep and mismatch
==========================

``make sweep`` holds the load at 17 levels from 0.2 to 5 mA at ff_cold, where
a unit is largest, and judges each over the last 0.5 us of a 1.2 us run. The
table gives what it recorded (held-load bench, schematic, commit c6a6fb4,
C23 at 25 fF).

.. list-table::
   :header-rows: 1

   * - Load (mA)
     - Mean VOUT (V)
     - Ripple (mV)
     - Codes
   * - 0.2
     - 0.9009
     - 5.7
     - 2
   * - 0.5
     - 0.9020
     - 12.3
     - 3
   * - 0.8
     - 0.9007
     - 20.8
     - 4
   * - 1.1
     - 0.9002
     - 25.7
     - 5
   * - 1.4
     - 0.9007
     - 21.1
     - 4
   * - 1.7
     - 0.9005
     - 25.4
     - 5
   * - 2.0
     - 0.9004
     - 20.5
     - 4
   * - 2.3
     - 0.9005
     - 26.5
     - 5
   * - 2.6
     - 0.9009
     - 19.0
     - 4
   * - 2.9
     - 0.9012
     - 9.3
     - 3
   * - 3.2
     - 0.9007
     - 18.3
     - 4
   * - 3.5
     - 0.9008
     - 27.9
     - 5
   * - 3.8
     - 0.9000
     - 18.2
     - 4
   * - 4.1
     - 0.8996
     - 25.0
     - 5
   * - 4.4
     - 0.9006
     - 17.3
     - 4
   * - 4.7
     - 0.9010
     - 10.4
     - 3
   * - 5.0
     - 0.9002
     - 18.3
     - 4

The worst ripple is 27.9 mV at 3.5 mA, over five codes, and eight of the 17
loads exceed 20 mV. The 5 mA row alone therefore understates the limit
cycle, as design review R1 found. The mean stays within 1 mV of 0.9 V at
every load.

``make mismatch`` runs the 5 mA loop with mismatch in every device, both
comparator copies included, and the divider, five fixed seeds at tt, ss_hot
and ff_cold. The table gives the run of commit 81be888 and, for the loop,
the run after the bottom plates were released by CP (held-load bench,
schematic, commits e422136 for tt and ss_hot and 2a323b1 for ff_cold, whose
comparators are the same).

.. list-table::
   :header-rows: 1

   * - Corner
     - Ripple (mV), 81be888
     - Codes, 81be888
     - Ripple (mV), now
     - Codes, now
     - Divider ratio error (%)
   * - tt
     - 7.5, 19.1, 7.6, 7.6, 7.6
     - 4, 6, 4, 4, 4
     - 7.6, 19.0, 7.5, 19.0, 7.5
     - 4, 6, 4, 6, 4
     - -0.048 to +0.048
   * - ss_hot
     - 1.9, 5.4, 11.4, 5.6, 1.9
     - 3, 4, 4, 4, 3
     - 4.1, 1.9, 0.9, 4.1, 9.0
     - 4, 3, 2, 4, 5
     - -0.048 to +0.048
   * - ff_cold
     - 18.0, no value, 16.0, 17.1, 2.7
     - 4, no value, 4, 4, 2
     - 13.4, 17.5, 2.7, 2.7, 13.6
     - 4, 4, 2, 2, 4
     - -0.048 to +0.048

In the run of commit 81be888 sample 2 at ff_cold stopped in its transient
operating point with 'Timestep too small'. Copy A is in its compare phase
at t = 0, so its X1, X2 and X3 had no DC path but leakage, and some
mismatch draws left no operating point. The held-load bench now starts
those nodes near their trip, and no sample stopped since. Removing the
eight dummies changed the order of the mismatch draws, so a sample number
names a different draw in the two runs. The ripple stays within 20 mV in
every sample, but 11 of the 15 samples of the later run visit more than
three codes, two tt samples hold the wider six-code cycle, and the ss_hot
spread agrees with the copies' difference of section 3.2. The divider stays
within its 0.1 % design figure in every sample.

5.1 Sweep and mismatch with the rebuilt stage 1
-----------------------------------------------

Both recorded runs were repeated on the design of commit 5d50b32 (held-load
bench, schematic). ``make sweep`` gave the loads below at ff_cold.

.. list-table::
   :header-rows: 1

   * - Load (mA)
     - Mean VOUT (V)
     - Ripple (mV)
     - Codes
   * - 0.2
     - 0.9005
     - 6.0
     - 2
   * - 0.5
     - 0.9019
     - 11.4
     - 3
   * - 0.8
     - 0.8994
     - 22.4
     - 4
   * - 1.1
     - 0.8996
     - 20.0
     - 4
   * - 1.4
     - 0.8983
     - 16.1
     - 4
   * - 1.7
     - 0.8993
     - 19.8
     - 4
   * - 2.0
     - 0.8980
     - 11.5
     - 3
   * - 2.3
     - 0.9024
     - 9.4
     - 3
   * - 2.6
     - 0.8985
     - 16.8
     - 4
   * - 2.9
     - 0.9019
     - 10.7
     - 3
   * - 3.2
     - 0.8988
     - 19.7
     - 4
   * - 3.5
     - 0.9008
     - 20.1
     - 4
   * - 3.8
     - 0.8984
     - 15.4
     - 4
   * - 4.1
     - 0.9019
     - 10.4
     - 3
   * - 4.4
     - 0.8980
     - 19.6
     - 4
   * - 4.7
     - 0.9044
     - 5.8
     - 3
   * - 5.0
     - 0.8986
     - 12.2
     - 3

The worst ripple is 22.4 mV at 0.8 mA over four codes, and three of the 17
loads exceed 20 mV (0.8, 1.1 and 3.5 mA), against 27.9 mV over five codes
and eight loads before. No load visits more than four codes.

``make mismatch`` gave the 5 mA loop and the divider with five fixed seeds
at tt, ss_hot and ff_cold. The table gives the nominal run and the samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ripple (mV), nominal and samples 1 to 5
     - Codes, nominal and samples 1 to 5
     - Divider ratio error (%)
   * - tt
     - 11.1; 11.8, 11.3, 7.6, 7.6, 7.6
     - 4; 4, 4, 4, 4, 4
     - -0.047 to +0.048
   * - ss_hot
     - 5.5; 4.3, 4.2, 4.3, 5.4, 4.3
     - 4; 4, 4, 4, 4, 4
     - -0.048 to +0.048
   * - ff_cold
     - 12.2; 20.2, 16.7, 2.8, 2.8, 12.0
     - 3; 4, 4, 2, 2, 3
     - -0.048 to +0.048

One sample at ff_cold reaches 20.2 mV over four codes, just over the 20 mV
row, and every tt and ss_hot run holds four codes. The six-code cycles of the
earlier run at tt are gone. The divider stays within its 0.1 % design
figure in every sample.

6. Controller
=============

6.1 Clock gating
----------------

The controller keeps its state in a 32-bit thermometer shift register, in
eight groups of four flip-flops. Each group is clocked through a kit clock
gate (sg13g2_lgcp_1), enabled wherever two neighbouring flip-flops differ
from the flip-flop below the group to the one above it. A virtual 1 lies
below flip-flop 0 and a virtual 0 above flip-flop 31. The pair at the
group's top must be in the range, because a step down from code 4 changes
flip-flop 3 only when it differs from flip-flop 4. A range that ends at the
group's top flip-flop stops every step down from codes 4, 8, 12 and so on,
and from 32 (planted fault gate_range_short). The asynchronous reset reaches
every flip-flop, gated or not.

CLKC reaches only four section gates, one for each quarter of the register,
and each passes the clock on to its two group gates wherever one of them is
enabled. Both levels close their latches at the same rising edge of CLKC. A
group gate whose section is off keeps its latch open through that cycle
with its output held low, so each group clock is exactly that of a single
gate on CLKC. With one level of gates the eight group gates drew about
18 uA of the controller's 36.3 uA at tt (quiescent bench, schematic with
the routed cells, working copy of commit f914f24). The second level takes
the controller to 24.8 uA (the same bench, clean-clone CI run of commit
00db7da). Quarters were chosen over halves for their timing. With halves
and the root clock buffer kept, CLKC to EN was 1.114 ns at the slow corner
(root buffer 0.14 ns, section gate 0.26 ns, group gate 0.26 ns, flip-flop
0.43 ns). Without the root buffer, halves met it with 12 ps of setup slack,
because each section gate drove four group gates (28 fF), and drew 27.4 uA.
These halves figures come from the flow's timing and the quiescent bench on
working copies of commit 79fa42d. Quarters drive two group gates each
(13 fF) and give 0.905 ns with 88 ps of slack (routed, CI run of commit
00db7da).
Their longer CLKC wire to four section gates is charged by the top's buffer,
outside the controller's figure, so the whole IP's current is the same for
both within 0.2 uA.

6.2 Testbench on the loop model
-------------------------------

The controller is checked in Icarus against a real-number model of the loop
plant, in which

.. code-block:: text

    C dVOUT/dt = n Iu(VOUT) - I_load - VOUT / R_div
    Iu(VOUT)   = Iu + Gu (0.9 V - VOUT)

with Iu 374.7 uA and Gu 1.247 mA/V from the power_array bench at tt. CLK
runs at 60 MHz, CLKC pulses 0.5 ns after each edge, and the array current
steps 0.8 ns after EN. Each comparator copy latches at its own edge on VFB
plus tau_D times the slope of VFB over its compare window. Without that lead
the model loop ran six to seven codes at 1 and 5 mA, as the first cut did
when its averaging lag outweighed the lead. With tau_D of 9.6 ns it holds
three codes at 0.2, 1 and 5 mA with mean VOUT of 0.8997 to 0.9006 V. Every
decision is compared bit by bit with a plain shift register, so the clock
gates never change the state. The cases are given in the table below, with
their results from the testbench run at commit 02defb9 (RTL on the loop
model in Icarus, 3,919 decisions).

.. list-table::
   :header-rows: 1
   :widths: 15 60 25

   * - Case
     - Sequence
     - Result
   * - reset
     - held with the clock running, released, asserted again between CLKC
       pulses
     - 0 failures
   * - runs
     - saturates at 0, climbs one unit a step to 32, saturates, falls to 0
     - 0 failures
   * - select
     - copy A up and copy B down for 16 steps, then swapped, then 400 random
       steps of both copies
     - 0 failures
   * - regulation
     - 0.2, 1 and 5 mA, mean VOUT 0.9006, 0.9005 and 0.8997 V, three codes
       each
     - 0 failures
   * - split decisions
     - each flip-flop's view of the decision resolved at random within 1 mV
       of the trip, at 1 and 5 mA (288 split decisions)
     - 0 failures, four codes
   * - bubble
     - the state 1110 1 planted at 1 mA, and a bubble nine flip-flops below
       the top at 5 mA
     - 0 failures

The decision reaches each flip-flop through a named vector (view) that
synthesis merges into one net, and the testbench forces its bits apart. Over
the 288 split decisions the code never moved by more than one unit, and the
cycle widened from three to four codes (VOUT 0.893 to 0.906 V at 1 mA). A
bubble in a shift register keeps its distance from the code's top. It does
not upset regulation, because the array current depends only on the number
of units on, and it leaves once the code falls below it. The state 1110 1 of
design review R13 fell below code 4 within 16 decisions and regulated at
0.9005 V. A gate enabled only at the code's edge locked at 10101 in the same
testbench (scratch copy).

6.3 Reset
---------

The reset check releases reset on the RTL and on the netlist of kit cells,
synthesised from the same sources with the kit's typical Liberty and
simulated with the kit's Verilog models. No output bit was unknown after
release in either view. The check gives reset a single CLKC pulse before its
release, because several pulses would fill a group without reset with known
bits from its neighbours and hide the fault. A reset taken at the gated
clock (planted fault reset_through_gate) gives 32 unknown bits on the
netlist and none on the RTL, whose latch model turns an unknown enable into
a clock edge, so the netlist run carries the row. Icarus does not take the
kit cells' specify blocks, so the netlist is compiled with ``-gno-specify``
and its cells have zero delay.

6.4 Flow
--------

The controller goes through the kit's stock OpenROAD flow at the slow and
fast library corners (configuration and constraints in flow/).
``make`` runs it through scripts/controller_flow.tcl, which writes the routed
slow CLKC-to-EN delay for d_cosim into the build. The controller_flow bench
times the routed design again in OpenSTA at both corners with the 5 %
derate and reads the router's last report. It does not run the flow a
second time, and it fails if a source is newer than the routed design. The
flow's own finish report mixes the corners and rounds to 10 ps, so it is not
used.

The constraints come from the timing of the phase generator at ss_cold
(phase_generator bench, schematic). CMPA and CMPB settle at the end of their
compare phase and are held 0.1 ns later, and CLKC comes 0.71 ns after that
edge, so the comparator outputs are constrained to settle 0.6 ns before the
CLKC that takes them. SEL settles 0.89 ns ahead of CLKC and is constrained to
0.85 ns. The earliest change of any input is 7.4 ns after a CLKC edge. EN must
follow CLKC within 1 ns at the slow corner (an output delay of the period
less 1 ns). RST_N is a false path. At tt the comparators settle only 0.39 ns
ahead of CLKC, which is not timed, because one set of constraints serves both
library corners.

The routed controller has 122 cells on a 73 x 73 um die. The table gives its
timing from the controller_flow bench's run of OpenSTA on the routed design
with the 5 % derate (clean-clone CI run of commit 00db7da; the make step of
that run wrote the typical delay). The typical corner is timed for the
CLKC to EN delay alone.

.. list-table::
   :header-rows: 1

   * - Library corner
     - Setup slack (ns)
     - Hold slack (ns)
     - CLKC to EN (ns)
   * - slow (1.08 V, 125 C)
     - +0.088
     - +0.469
     - 0.905
   * - fast (1.32 V, -40 C)
     - +0.390
     - +0.197
     - 0.385
   * - typical (1.20 V, 25 C)
     -
     -
     - 0.581

The router left no violation. d_cosim takes the CLKC to EN delay of the
library corner whose supply is nearest the run's VIN, so the slow delay at
ss_cold and ss_hot, the fast one at ff_cold and the typical one at tt. A
single slow delay at every corner put the 5 mA loop at ff_cold into a
six-code cycle (section 9).

6.5 Quiescent current
---------------------

The quiescent bench runs the routed controller as kit cells at transistor
level, with each net's routed capacitance lumped on it, in place of the
d_cosim instance. The netlist comes from scripts/controller_netlist.tcl,
which reads each cell's port order from the kit's SPICE library and puts a
zero-volt source in the controller's own supply. The run covers 0.3 us at tt
with no load and the clock running, and its second half is averaged. Both
currents are flat from 0.1 us on, and a 1 us run gave 106.1 and 36.1 uA
against 104.3 and 36.3 uA for the short one (schematic with the routed
cells, one level of gates, working copy of commit f914f24, both figures
before the output cap's charge was counted). At no load the code can stay at 0 through the whole window while
the output cap feeds the divider, so the VIN current in the window lacks the
divider's 10 uA that the array supplies over a whole limit cycle. The figure
therefore adds back the charge that the output cap gives up in the window,
at the typical 1 nF.

With the two levels of clock gates, iq_ua is 106.7 uA at tt, of which the
controller draws 24.8 uA (row controller_supply, 35 uA), and the window's
own VIN current is 96.6 uA (quiescent bench, schematic with the routed
cells, clean-clone CI run of commit 00db7da). The analog blocks and the kit
buffers take the rest. With one level of gates the same bench gave 113.2 uA
and 35.3 uA (working copy of commit 3986996).

6.6 Steering attempts
---------------------

The architecture's second step adds a steering stage to the controller.
From the end of the deciding copy's compare phase until the CLKC that loads
the register, EN shows the register's next code, so the array steps without
waiting for CLKC. Five forms were built and run on working copies, and none
is in the design. Each kept the register, its clock gates and the
testbench's earlier cases, and each passed the controller testbench with
steering cases for a lost and a doubled step, a glitch longer than one
clock-to-output delay, split views of the decision (R8) and a bubble (R13).
The forms are kept in the history (commits 5e0eef4 to ac08ee7, and f6c2401
for the last one). The table gives what each one cost.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Form, commit
     - Timing signal
     - Steered path, routed, slow and typical library
     - Cost
   * - one steering net to all 32 units (1cacb51)
     - latch-hold ports HOLDA and HOLDB from the phase generator
     - 1.21 and 0.78 ns, setup slack -0.71 ns (183 cells)
     - controller 148.2 uA against 30, phase generator 15.6 uA against 15
   * - the same (0107863)
     - SEL, retimed to turn at the phase's end
     - not routed
     - phase generator 14.9 uA after its XOR was cut down
   * - gated to the group at the code's edge (d3cec53)
     - SEL
     - 1.49 ns slow, 333 cells
     - not run
   * - gated to the section at the code's edge (591fc2e, ac08ee7)
     - SEL
     - 1.37 to 1.41 and 0.87 to 0.89 ns (218 to 344 cells)
     - controller 57.1 to 62.4 uA, quiescent 143 to 148 uA against 120
   * - the same, with both copies' next codes ready before SEL (f6c2401)
     - SEL
     - 1.49 and 0.94 ns (330 cells)
     - not run

The controller currents come from the quiescent bench at tt on the
schematic with the routed cells, the phase generator's from its bench on the
schematic, and the path delays from OpenSTA on the routed design, each run
on a working copy of the commit named. For the array
current to step 1.2 ns after the CLK edge at tt, EN must follow SEL within
about 0.27 ns at tt and 0.42 ns at the slow library. One kit mux takes
0.36 ns at the slow library, and the steering edge must reach 8 to 32 mux
selects through buffers, so the budget cannot be met with the kit's cells.
The charge of that fan-out also costs more than the controller's whole
budget, because the steering nets turn on and off at every decision. Of
the steering limits tried (0.42, 0.5, 1.0 and 1.5 ns at the slow library),
only the last, the register's own path from SEL at ss_cold, was met, and
with it a path from the inputs to the register, with SEL now settled only
0.55 ns ahead of CLKC, missed its setup by 0.12 ns.

The lag bench gave 1.32 ns from the CLK edge to the array current at tt with
the first form and the register's 0.58 ns delay in the co-simulation
(commit 5e0eef4), against 1.92 ns without steering, which the routed steering delays would
have eaten for the most part. With the first form the 5 mA tone at ss_cold
rose with the derivative weight, 4.50, 5.58, 5.71, 6.20, 7.69, 10.2 and
12.9 mV for kd of 0.8, 1.0, 1.1, 1.2, 1.6, 2.0 and 2.4, against 4.62 mV at
kd 1.6 without steering (supply_tone bench, schematic, working copies of
commit 5e0eef4, 38 runs). The shorter lag made the dead band of design
review R19 wider, not narrower. Below kd 1.2 the 5 mA loop visited four
codes at ff_cold (15.4 mV) and four or five at the slow corners, and tt
held four codes at every weight, so no weight met both the tone and the
dither row with that form (regulation bench, the same copies). With the SEL form and kd 1.6 the tone was 6.75 mV (commit d8c2ddc).

Two findings of these runs hold for any later form. The first form let a
reset released between a CLKC and the next CLK edge steer a decision that no
CLKC loads, and steering must wait for the first CLKC after the release.
The phase generator's hold taps on the PHIxB driver inputs delayed each
complement against its phase and moved both copies' trips by about -1.3 mV
(offset bench, nominal, tt). Taps on the NOR nodes kept the trips within
0.1 mV. A form that keeps two registers, one for each copy's decision, and
selects between them with SEL would need no steering edge at all, because EN
would change once per decision. It is not built (pending steering_stage).

7. Loop model
=============

7.1 Equations and fits
----------------------

The model predicts the droop of VOUT for a load step dI as

.. code-block:: text

    droop = dI L / (C f) + dI^2 / (2 C f Iu)
    Iu(V) = Iu0 + S (0.9 V - V)

with Iu taken at the VOUT of the droop's own peak. The command bench
``model`` fits every parameter from block runs at the corner, runs one load
step of the whole loop at the same phase, and evaluates the SystemVerilog
model in Icarus. The fits are as follows.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Figure
     - Block run
   * - C
     - AC capacitance on VOUT at 10 MHz with the output capacitor, the
       divider and the array
   * - Iu0, S
     - current gained per code between the codes of 1 and 2 mA, from a DC
       grid of the array over VOUT and code, and its slope against VOUT
   * - f
     - counted from the clock in the path run
   * - L
     - the top with VOUT forced along the open-loop droop of the step,
       resting 2 mV above the level at which the first copy counts up; the
       time from the load edge's midpoint to the first array step, times f,
       less half a decision, because a staircase of one code a decision
       delivers the charge of a ramp that starts half a decision earlier

The load edge starts 3 ns after a rising CLK edge, just after copy A decides.
Copy B decides next but still sees VOUT from before the edge, because the
comparator's delay is 4.5 ns or more, so the second decision is the first to
see the step at every corner. This is the case of design review R4, a step
just after a decision.

7.2 Results
-----------

The table gives the fits and the droop at each corner from the model bench
on the schematic in the clean-clone CI run of commit 00db7da, with the
routed controller's CLKC to EN delay in the co-simulation.

.. list-table::
   :header-rows: 1

   * - Corner
     - C (nF)
     - L (decisions)
     - Iu0 (uA)
     - S (uA/mV)
     - Model droop (mV)
     - Transistor droop (mV)
     - Error (%)
   * - tt
     - 1.002
     - 0.759
     - 374.1
     - 1.245
     - 16.84
     - 30.42
     - 44.6
   * - ss_cold
     - 0.902
     - 0.864
     - 203.5
     - 1.127
     - 27.68
     - 31.11
     - 11.0
   * - ss_hot
     - 0.902
     - 0.858
     - 196.5
     - 1.088
     - 28.24
     - 31.49
     - 10.3
   * - ff_cold
     - 0.902
     - 0.694
     - 595.6
     - 1.416
     - 13.92
     - 14.54
     - 4.3

With the earlier 100 ps co-simulation delay the same bench gave L of 0.69,
0.76, 0.75 and 0.65 decisions and errors of 45.9, 3.3, 10.9 and 5.0 % (model
bench at commit 1792258). The routed controller's delay lengthens L by about
0.1 decision at every corner, and both droops rise with it.

f was 120.004 MHz at every corner. The model misses at tt. There the 1 mA
loop runs a triangle over codes 0 to 6 (VOUT 0.888 to 0.921 V, a period of
about 100 ns), from the loop lag of section 2.2. In the run at commit
1792258, at the step the counter was at code 3 heading down with VOUT 15.9 mV above its mean. It counts down to
code 1 and turned at the third decision, and VOUT fell 46 mV from the step
to its peak, a droop of 30.2 mV below the mean. The equation holds for a
loop at rest. The same charge arithmetic with the counter's path (3, 2, 1,
then up one code a decision on 394 uA units) gives a fall of about 45 mV, a
hand estimate, so the fits stand and the difference is the loop's state at
the step. The row stays pending until the 1 mA loop at tt holds three codes.

With the rebuilt stage 1 and kd 1.6 (model bench, schematic, clean-clone
CI run of commit 5d50b32) the fits of C, Iu0, S and f are unchanged within
0.5 %, L is 0.76, 0.87, 0.86 and -0.31 decisions at tt, ss_cold, ss_hot and
ff_cold, and the errors are 49.8, 68.8, 14.4 and 66.9 % (model 16.8, 27.7,
28.3 and 4.8 mV against transistors 33.5, 16.4, 33.0 and 14.7 mV). The
forced fall of the latency run reaches X1 through C_D at once, so at
ff_cold the first array step comes before the fall's proportional part
does, and the fitted latency turns negative. The derivative weight also
cuts the transistor droop at ss_cold, which the equation, with no
derivative term, cannot follow. The latency run now waits twelve cycles
for the code to return to 0, and the trip ramp starts 100 ns after the
reset release (section 9). The row stays open.

The efficiency at 5 mA is the load over the load plus the quiescent currents
of the blocks at that corner: the phase generator, both comparators and the
kit buffers from the path run, the divider from the capacitance run, and the
array drivers at the 5 mA code from a run that toggles one unit on every
decision.

8. Simulation time
==================

The table gives the seconds that each bench's runs took in the clean-clone
CI run of commit 1f928fb on this 8-core machine, with an empty HOME, read
from the times of each run's files (from its command file to the last file
written in its folder). The runs shared the cores, mostly one each and at
times more than one, so a figure is an upper bound on that run's CPU time.
The whole .ci/run took 11,795 s of user time and 74 s of system time, 198
CPU minutes against the budget of about 150, and 33 minutes 0 seconds on 8
cores. It includes the build with the controller's flow, the layout, the
tests, both configurations with their DRC, LVS and extraction, and the five
planted faults, of which the output cap's reruns the model bench at four
corners. On a 2-core machine it would take about 99 minutes of CI's 120, so
the run is over its budget (pending ci_cpu_time).

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (s)
     - ss_cold (s)
     - ss_hot (s)
     - ff_cold (s)
     - All corners (s)
   * - regulation
     - 614
     - 626
     - 572
     - 690
     - 2502
   * - supply_tone
     - 515
     - 455
     - 448
     - 538
     - 1956
   * - load_step
     - 443
     - 418
     - 405
     - 494
     - 1760
   * - lag
     - 179
     - 170
     - 161
     - 178
     - 688
   * - comparator
     - 138
     - 145
     - 147
     - 141
     - 571
   * - model
     - 170
     - 167
     - 155
     - 202
     - 694
   * - function
     - 91
     - 91
     - 90
     - 119
     - 391
   * - phase_generator
     - 65
     - 65
     - 65
     - 55
     - 250
   * - power_array
     - 3
     - 3
     - 3
     - 4
     - 13
   * - feedback_divider
     - 1
     - 1
     - 1
     - 1
     - 4
   * - az_loop
     - 1
     - 1
     - 1
     - 1
     - 4
   * - comparator, extracted (pda_comparator)
     - 43
     - 40
     - 43
     - 43
     - 169
   * - quiescent, controller as kit cells
     - 398
     -
     -
     -
     - 398
   * - offset, 30 samples
     - 1587 (64 a sample at most)
     -
     -
     -
     - 1587
   * - controller_bench
     - 5
     -
     -
     -
     - 5
   * - controller_flow (timing of the routed design)
     - 1
     -
     -
     -
     - 1
   * - planted faults (divider 77, output cap 271, two logic 12, MIM via 7)
     - 368
     -
     -
     -
     - 368
   * - DRC, LVS and extraction of the drawn comparator
     - 12
     -
     -
     -
     - 12

The runs add up to about 11,373 s. The decks are those of the clean-clone CI
run of commit ce41830, which took 12,815 s of user time and 76 s of system
time, 1,022 s more than this run on the same decks, so the whole run's CPU
time varies by that much between runs on this machine. The function,
regulation, load_step, lag and quiescent decks cap the time step at 1 ns,
with the 0.1 ns output grid kept, and use the KLU solver. On the function
bench at tt alone this cut the Newton iterations from 33,570 to 27,181 and
the run from 114 to 95 s, and the regulation bench at tt from 196,721
iterations and 640 s to 160,788 and 485 s, with the means within 0.9 mV and
the ripple within 0.05 mV (working copies of commit 5e0eef4, one run at a
time beside the helpers' runs). Against the CI run of commit 5d50b32 these
benches took 2,691 s against 3,161 s (regulation), 1,943 against 2,241 s
(load_step), 477 against 522 s (function) and 412 against 563 s (quiescent)
in the CI run of commit ce41830. The supply tone and model decks keep the
0.1 ns step and the default solver, because with both changes the tone at
ss_cold stopped on a time step too small at 2.23 us and the model's path run
at ss_cold moved its code before the step (clean-clone CI run of commit
a6992a0, which failed). The offset bench keeps them too, because a 1 ns step
moved copy B's trip in a two-sample run by up to 0.23 mV for 8 % less time.

9. Design failures
==================

Each failure met while building the first cut and this one is listed with
its cause and its fix.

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
     - Stage 1 at L 0.4 um, and C23 raised to 25 fF, which gives 4.53 ns at
       ss_cold (comparator bench, schematic).
   * - phase_generator
     - The leading phase fell 0.58 ns after CLK, because the gap line sat in
       the forward path of both edges, so CLKC could not come near 0.5 ns.
     - The line sits in the cross-coupled feedback, and the clock turns each
       phase off straight through its NOR.
   * - phase_generator
     - The phase drivers take 150 to 190 ps into both comparators, and
       doubling them gained only 10 to 25 ps while the current rose to
       15.3 uA.
     - The inverter and pass gate after each NOR were removed, with minimum
       drivers kept.
   * - phase_generator
     - With the line out of the forward path the early NOR led by one gate
       only.
     - The early gates take the CLK pin and PHI1 or PHI2B straight from the
       pins.
   * - phase_generator
     - A CLKC delay made of rppd line alone came 0.51 ns after the leading
       phase at ss_hot against 0.55 ns, because the phase spreads with gate
       delay and the line hardly does.
     - Part of the CLKC delay is gate delay, on clkt, so it slows with the
       phases.
   * - feedback_divider
     - 1 um segments gave a ratio sigma of 0.15 % in a five-sample mismatch
       run, against 0.1 % in the DC budget.
     - 3 um segments of the same resistance and a 384 fF upper cap for their
       substrate capacitance.
   * - feedback_divider bench
     - The settling measure waited for a fixed level, which mismatch moves,
       and its first crossing missed the dip that the wide segments give.
     - The level is read at the end of the run, and the last crossing of
       either band edge counts.
   * - offset bench
     - With one copy always in its compare phase, the operating point failed
       for a mismatch sample, and copy B's first auto-zero kicked VREF by 3
       to 8 mV, which the 10 kOhm source holds for 0.2 us.
     - VIN ramps up from 0 V, and a bench-side bypass holds VREF until just
       before B's first decision.
   * - offset bench
     - ngspice substituted a sum inside braces in a B-source expression
       wrongly and shifted the search by two steps.
     - The sum is its own parameter.
   * - regulation bench
     - After reset the counter climbs to code 16 and VOUT peaks near 1.125 V
       at tt, and the 0.2 mA sink takes 1.1 us to pull it back, so a 3 us
       window read 1.013 V at 0.2 mA.
     - The 0.2 mA window opens at 1.5 us and the bench runs 3.65 us. This
       mends the bench only, and the overshoot itself stays open (section
       2.3).
   * - lag bench
     - An included top leaves ``$ROOT`` in the d_cosim path unexpanded, and
       ngspice ran on without the controller after 'Cannot open shared
       library'.
     - The top is written into the run deck in place, and the bench stops on
       a library that did not load.
   * - lag bench
     - ngspice logs a guarded measure that found nothing as an error, which
       stopped the bench at ss_cold.
     - Measure lines are passed over, since the comparator bench guards them.
   * - pda_comparator
     - Four strobed-latch back ends failed at ss_cold or on kickback.
     - None is in the design (section 2.4).
   * - pda_comparator
     - The X1 dummy trim moved the systematic trip five times faster at
       ss_cold than at tt.
     - 0.51 um, which leaves 0.44 to 1.65 mV over the corners (section 3.1).
   * - pda_comparator layout
     - The PCell draws 0.25 um fingers with the gate elsewhere, and the gate
       strap missed the dummies' gates.
     - The script reads gate, diffusion and active positions from each PCell.
   * - pda_comparator layout
     - pSD notches between PMOS of unequal width, small via pads (M1.d, M3.d,
       Pin.f) and a TopMetal1 landing too near a MIM (MIM.e, TM1.b).
     - One pSD over each run of PMOS, larger pads and lanes, landings moved.
   * - pda_comparator layout
     - Stripes of 15 um extracted as a 160.6 um resistor, since Magic counts
       the bends.
     - Stripes of 13.94 um, which extract as 150.0 um.
   * - pda_comparator layout
     - Long parallel lanes coupled X2 to Y2 by 15 fF and X1 to Y1 by 8 fF, and
       the extracted comparator stuck at one decision.
     - Packed lanes, capacitor bays beside their stages, ground shields on X1
       and X2.
   * - pda_comparator layout
     - P couples 2.34 fF to AZB and 1.82 fF to AZ, and the AZ edge releases
       the bottom plates as it samples X2 and X3, so the extracted trip lies
       near -10 mV at tt. Scaling P to AZB by 0.95 alone moved it by 4 mV.
     - P and A are released on the CP edge that takes them to VFB and F
       (section 3.4).
   * - pda_comparator layout
     - Grounded shields beside every clock column and around the P, A, F and
       VFB lanes cut each clock coupling about tenfold (P to AZ and AZB 0.156
       and 0.175 fF), but added 20 to 26 fF to ground on those nodes and
       about 35 fF on CP and CPB. The extracted comparator still failed a
       1 mV decision at tt and resolved in 5.91 ns (working copy, not
       committed).
     - Each phase pair between ground lanes instead, with the device order
       balanced (section 3.5).
   * - records
     - The held-load bench's only rows took mismatch samples, so the sweep ran
       five samples at every load.
     - Nominal rows beside them, and the sweep and trace run with
       ``--samples 0``.
   * - comparator bench
     - The first ramp-delay measure took X1's crossing of its zero-input
       waveform, so the comparator's offset divided by the ramp's slope
       (0.2 mV over 0.15 mV/ns, about 1.3 ns) counted as delay.
     - A static trip search comes first, and X1 is referred to its waveform
       with VFB held at that trip.
   * - comparator bench
     - Each ``run`` in a control block starts a new plot, and the loop
       counters kept as vectors were lost, so the searches stopped with
       'RHS invalid'.
     - Search state is kept in ``set`` variables.
   * - pda_comparator layout
     - With the bottom plates released by CP, the extracted trip was +6.4 mV
       at tt, from 0.08 fF more AZE than AZEB on X1 and 0.41 fF on Y1: each
       row put a sampled node beside a phase column more often than beside
       its complement.
     - Device order that balances the columns in each row, phase pairs
       between ground lanes, Y lanes lowest (section 3.5). Still open at
       ss_cold and in the loop.
   * - pda_comparator layout
     - The X and Y columns of every switch run side by side to their lanes,
       and 3.4 to 4.0 fF from each stage's input to its output slowed the
       extracted chain to 4.9 to 7.5 ns.
     - Y lanes at the bottom of the channel, 2.5 to 2.8 fF. Not enough for
       ss_cold (section 3.5).
   * - pda_comparator
     - Five strobed back ends with AC-coupled latch gates reset to VIN
       failed at ss_cold, where the latch passes slowly through mid-rail and
       its gates are reset as AZ rises 0.35 ns after the strobe.
     - None is in the design (section 2.4).
   * - pda_comparator layout
     - In the regulation bench at tt the extracted comparator put the mean
       VOUT at 0.920 to 0.922 V, and the offset bench with the real phase
       generator gave trips of +7.4 and +3.3 mV for the two copies, against
       -0.67 mV with ideal phases.
     - Open. The extracted netlist stays out of the loop benches (pending
       drawn_comparator_in_loop).
   * - pda_comparator
     - With the bottom plates released by CP, the regulation bench at ss_hot
       ended its step to 5 mA in a five-code cycle of 9.8 mV, where the
       previous cut held three codes and 3.2 mV.
     - Open, within the pending dither_5m row. The held-load bench still
       holds three codes at ss_hot.
   * - comparator bench
     - A trip outside the search range of -4 to +4 mV left one bound unmoved,
       yet the bench printed a trip next to that bound and a ramp delay
       measured from it (1.37 ns for a true 1.0 ns, ideal comparator).
     - The bench prints no trip and no ramp delay unless both bounds moved,
       and a known-answer test with ideal comparators covers the searches.
   * - lag bench
     - The lag script did not follow nested includes, so the path deck
       repeated the loop's source block.
     - The script follows includes recursively, and the path deck includes
       the shared loop top. The figures did not change (6.995 ns at tt).
   * - held-load bench
     - The 5 mA mismatch loop stopped in its transient operating point at
       ff_cold for some mismatch draws. Copy A compares at t = 0, so its X1,
       X2 and X3 were held only by leakage against rshunt ahead of three
       gain stages, and the last gmin step could not settle.
     - The bench starts those nodes at 0.45 vdd, near where an auto-zero
       leaves them.
   * - divider fault
     - The planted patch still named the 1 um segments after they were
       widened, so it no longer applied and the first clean-clone CI run
       failed on the fault check.
     - The patch was rewritten against the 3 um segments and checked to move
       function_typical to 1.050 V on a patched copy.
   * - controller flow
     - The first route left one Metal3 spacing violation between the CLKC
       pin and a via stack of the supply ring at the die's right edge, and
       the router spent 370 CPU seconds on it.
     - The pins are placed on the top and bottom edges only.
   * - controller flow
     - The platform's supply ring did not fit a small core margin
       (PDN-0351), and Metal5 straps failed (PDN-0179) because Metal5 runs
       parallel to the rails.
     - An own grid of Metal1 rails and Metal4 straps without a ring, with a
       2 um margin.
   * - controller flow
     - With the tree from clock-tree synthesis, CLKC to EN was 1.35 ns at
       the slow corner (slack -0.40 ns): four buffers (about 0.64 ns) ahead
       of each flip-flop and a port buffer on EN.
     - Every clock buffer but the root is removed after clock-tree
       synthesis, since both clock fan-outs are within 8, the ports are left
       unbuffered, and the core is packed at 60 %.
   * - controller flow
     - With no clock tree at all the comparator inputs missed setup by
       0.18 ns, because they pass a mux and a fan-out tree of 32 before a
       second mux, and with sg13g2_buf_1 driving CLKC, EN was 20 to 90 ps
       late from the slow clock edge.
     - The root clock buffer is kept (about 0.2 ns more clock latency), the
       top drives CLKC through sg13g2_buf_4, and repair works to a 50 ps
       setup margin. The root buffer was later removed, when the section
       gates took its place (section 6.1).
   * - quiescent bench
     - At no load the code stayed at 0 through the whole window while the
       output cap fed the divider, so the VIN current lacked the divider's
       10 uA (103.2 uA in the window against 113.2 uA with the cap's charge
       counted, quiescent bench at tt, working copy of commit 3986996).
     - The figure adds back the charge that the output cap gives up in the
       window.
   * - model bench
     - With the load edge starting at the CLK edge, copy B's first decision
       came 8.3 ns into the edge and sat on its trip, so L jumped by a whole
       decision for a millivolt of rest level (0.06 to 1.05 at tt, and 0.11
       to 1.11 at ss_hot for a 0.7 mV change of the found trip).
     - The load edge starts 3 ns after a rising CLK edge, so the second
       decision is the first to see the step at every corner.
   * - model bench
     - In the first cycles after the start the comparators counted up with
       VOUT at 0.9016 V at tt, which moved the code before the latency ramp.
     - The forced VOUT starts at 0.910 V and moves to its rest between 40
       and 70 ns, and each run refuses an array current that moves in the
       two periods before its ramp or step.
   * - loop with the routed controller
     - With the routed slow CLKC to EN delay (0.92 ns) in d_cosim at every
       corner, the 5 mA loop at ff_cold ran six codes and 34.4 mV, where the
       fast library corner, whose supply and temperature are those of
       ff_cold, gives 0.39 ns.
     - d_cosim takes the delay of the library corner whose supply is
       nearest the run's VIN (slow 0.92, typical 0.59 and fast 0.39 ns), and
       ff_cold gives 16.2 mV over four codes. At tt the typical delay put the
       loop into its eight-code cycle (37.0 mV), which stays open.
   * - controller
     - The clock gate's instance was named ``cell``, a Verilog keyword, and
       the lint step's synthesis did not know sg13g2_lgcp_1, so read_slang
       stopped on both.
     - The instance is named ``icg`` and the lint step reads the typical
       Liberty as a library of black boxes first.
   * - controller
     - Two section gates (halves) with the root clock buffer kept gave
       CLKC to EN of 1.114 ns at the slow corner (root buffer 0.14 ns,
       section gate 0.26 ns, group gate 0.26 ns, flip-flop 0.43 ns).
     - The root buffer was removed, since the top drives CLKC through
       sg13g2_buf_4, which gave 0.988 ns.
   * - controller
     - With halves each section gate drove four group gates (28 fF and a
       0.19 ns slew), which left 12 ps of setup slack at the slow corner.
     - One section gate for each quarter drives two group gates (13 fF),
       which gives 0.905 ns and +0.088 ns.
   * - model bench
     - Once CLKC took sg13g2_buf_4, the model bench stopped with an unknown
       subcircuit, because its cell list named only sg13g2_buf_1.
     - The model and lag benches list both buffers.
   * - make controller
     - The target wrote its testbench products into build/controller, the
       folder of the controller's cell netlist.
     - It writes into build/controller_bench.
   * - phase_generator
     - A single long-L inverter as the delay line's receiver drew 15.1 uA
       in the block at tt, and its low trip made the two half cycles' early
       phases end at 2.86 and 3.63 ns.
     - Two receiver stages: a minimum inverter with long limiters in
       series, then an inverter clocked by the inverted clock, which never
       fights (section 2.5).
   * - phase_generator
     - The early phase's line driven from VIN would cost about 2 uA at tt
       against 0.7 uA of headroom in the block's 15 uA budget.
     - The line hangs on the CLK pin, and the datasheet gives the pin's
       load (about 27 fF, 2.2 uA from the clock source at tt).
   * - phase_generator
     - The early gate moved onto PHI2 raised the PHI2/PHI2B skew from 1.2 to
       22.6 ps at tt and 53.5 ps at ss_hot.
     - Minimum holding inputs on the early gates and a 10 % larger PHI2
       driver, 12.8 and 38.2 ps.
   * - pda_comparator
     - Three moderate-gain chains (two or three diode-loaded stages, a
       transparent or a reset latch, a fast keeper pair) did not decide
       1 mV at ss_cold or exceeded 27 uA.
     - None is in the design (section 2.6). Open, with the lag rows.
   * - pda_comparator
     - The built stage 1 released early by the new PHIxE was still settling
       when AZ opened stage 2, and the tone at ss_cold rose from 3.25 to
       6.83 mV.
     - Stage 1 with a diode-connected inverter beside it, which settles in
       the release (section 2.7).
   * - pda_comparator
     - C12 at 10 fF met stage 1's 1.5 ns at ss_cold with VIN 21 mV low but
       slowed the -1 mV decision to 5.83 ns there.
     - C12 stays 16 fF, 1.88 ns against 1.5 ns. Open (section 2.7).
   * - pda_comparator
     - With stage 1's gain near 5, stage 2's release reached VFB weighted by
       about 1.4, and the offset bench found both copies near +2.4 mV at tt
       and +4.5 mV at ss_cold with half-size X2 dummies.
     - X2 dummies trimmed to 0.88 um with the real phases, +0.37 and
       +0.77 mV at tt (offset bench, nominal).
   * - offset bench
     - With the early phase only about 2.5 ns of each auto-zero, X1 took a
       few cycles to come into range from its power-up level. The search's
       first decisions at ss_cold were wrong, and it ran out of range at
       +6.85 mV.
     - Both copies decide for three cycles on VFB at VREF before the search
       begins.
   * - comparator bench
     - The 20 mV VOUT step that forces the opposite first decision moved X1
       three times as far with C_D at 60 fF as with 18 fF.
     - A 6 mV step, about VOUT's change per decision in the loop.
   * - comparator bench
     - The ramp search found no flip inside 19 to 30 ns, because the
       comparator needs VFB past its trip before its compare phase begins.
     - The window opens at 8 ns, and a crossing before the phase counts
       from its start when X1 ends past its trip level.
   * - comparator bench
     - A measure taken after ``linearize`` read a vector of the transient
       plot, which the new plot lacks, and the failed measure voided the
       run.
     - The measure is taken before ``linearize`` and kept in a variable.
   * - model bench
     - The forced VOUT's fall to its rest counted up for a few decisions
       through the larger derivative weight, and the code still moved in
       the two periods before the step at tt.
     - The step waits nine cycles instead of six.
   * - pda_comparator layout
     - Ground was packed into a shared lane that no column reached, which
       left a floating 134 um Metal3 wire of 21.8 fF coupling A to VREF.
     - Ground keeps its own lanes only.
   * - pda_comparator layout
     - Extracted, the trip lies near -7.4 mV at tt, from X2's 0.066 fF more
       coupling to AZ than to AZB, which stage 1's gain near 5 no longer
       divides down (31 as built). The figure was first recorded with
       commit a9eefa0, which names no run.
     - Open. Stage 2's devices must be reordered for X2's phase columns
       (pending comparator_decision).
   * - lag bench
     - At ss_cold the comparator's decision flips with X1 still short of
       its level in the trip run, so the comparator bench prints no ramp
       delay there and the lag bench stops.
     - The ramp delay runs from the time at which the ramp's source passes
       the trip, or from the rise of CP if it passed earlier, so it needs no
       level of X1.
   * - phase_generator
     - Latch-hold outputs tapped on the PHIxB driver inputs delayed each
       complement against its phase and moved both copies' trips by about
       -1.3 mV.
     - Taps on the NOR nodes, which load a phase and its complement alike
       (steering attempt, not adopted).
   * - phase_generator
     - The two hold outputs, each charging a buffer input and its wire at
       60 MHz, took the block to 15.6 uA against 15.
     - SEL retimed to turn at the phase's end, so no hold ports are needed
       (steering attempt, not adopted).
   * - wisp_ctrl
     - A reset released between a CLKC and the next CLK edge let steering
       show a decision that no CLKC loads (controller testbench).
     - Steering waits for the first CLKC after the release (steering
       attempt, not adopted).
   * - controller testbench
     - With the steering flip-flop on CLKC ahead of the gated groups, the
       EN monitor read a change undone within the same instant as a pulse
       as long as the steering window.
     - Each bit is judged on its value at the end of the time step
       (steering attempt, not adopted).
   * - wisp_ctrl
     - The steering nets to the units' EN multiplexers turn twice at every
       decision and drew 57 to 148 uA against the controller's 30 uA, and
       the steered path took 1.2 to 1.5 ns at the slow library.
     - Open. The synchronous controller stays (section 6.6, pending
       steering_stage).
   * - loop decks
     - With no maximum step, the 0.1 ns output step also capped the time
       step, which cost the function bench at tt 33,570 Newton iterations
       against 27,181 with a 1 ns cap.
     - A 1 ns maximum step and the KLU solver, with the 0.1 ns output grid
       kept (section 8).
   * - supply_tone and model benches
     - With the same step cap and solver, the tone at ss_cold stopped on a
       time step too small at 2.23 us, and the model's path run at ss_cold
       moved its code before the load step, so both rows went unmeasured
       (clean-clone CI run of commit a6992a0).
     - These decks keep the 0.1 ns step and the default solver.
   * - pda_comparator layout
     - The drawn comparator's phase lines carry several times the 3 fF
       wire-load estimate that the phase generator was sized for, on CP and
       CPB to ground, between CP and CPB, and on AZ and AZB, and each phase
       line drives one copy's CP or CPB and the other copy's AZ or AZB. With
       both copies as the extracted netlist in the top level behind the
       phase generator (a deck that is not one of the project's benches,
       so none of its figures is recorded here), PHI1 and PHI2 rise so
       slowly that the early phases, which end a fixed time after the CLK
       edge, are cut short at tt and do not rise at ss_cold and ss_hot.
       Stage 1 is then not auto-zeroed, the
       regulator does not regulate at any corner, the offset exceeds 3 mV,
       and the lines' charge at 60 MHz takes the phase generator's current,
       and with it the quiescent current, over 120 uA. The comparator bench
       drives the extracted netlist with ideal phases, and the phase
       generator and loop benches load the phases with the comparator's
       schematic and the 3 fF estimate, so no bench of the sign-off saw it.
     - Open. Wider phase drivers can't bring the current back, because it
       is the charge of the lines, so the layout's phase-line capacitance
       must fall (pending drawn_comparator_in_loop and
       comparator_decision).
