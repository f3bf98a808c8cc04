..
   ==========================================================================
   design_review.rst : findings against the WISP-RAIL plan
   ==========================================================================

===============================
WISP-RAIL design review results
===============================

1. Findings
===========

Each finding below is a concrete failing case worked through the plan's own
numbers, found by reading the plan against the specification before design
work. R1 to R8 came before the first cut and their fixes are in the
architecture. R9 to R11 came later and hold for the plan as built. R12 to
R16 came from a reading of the revised plan against the first cut's
figures, and R17 to R26 from the built design's runs and a reading of the
plan revised from them. The table
gives the case, its severity, the fix, and the run that covers it. A run
marked *not built* does not exist yet and stands in the pending list of the
sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A counter that steps every cycle visits the codes on both sides of the
       load. At ff_cold, 5 mA is 6.26 units of 0.8 mA and the pattern 7, 6, 5,
       6 moves VOUT by 26 mV, against 20 mV of ripple.
     - serious
     - Two comparators in ping-pong halve the step per decision, and ballasted
       units hold the ff_cold unit at 0.61 mA or less, so the bound is 14.1 mV.
     - regulation (ripple_5m_mv, dither_codes_5m) at ff_cold, and ``make
       sweep`` from 0.2 to 5 mA at ff_cold, built. The sweep's worst ripple
       is 22.4 mV at 0.8 mA (design notes, section 5.1).
   * - R2
     - The derivative term shifts the decision level by tau_D times the slope
       of VOUT. With tau_D of 40 ns, ff_cold and 0.2 mA, the mean rises by
       about 12 mV.
     - serious
     - tau_D is held to 10 ns or less and has its own line in the DC budget.
     - regulation (vout_mean_200u) at ff_cold and load_step (recovery_us) at
       ss_hot, built.
   * - R3
     - Each sampling cap draws f C (VFB - VREF) through the divider and the
       reference source, which multiplies every offset at VOUT by 1.39 with
       100 fF caps.
     - serious
     - f (C_P + C_A)(R_div + R_ref) is held to 0.15 or less (about 75 fF for
       both copies), VREF is decoupled inside the IP, and the offset bench
       drives VFB through 22.5 kOhm.
     - offset (offset_mv) and regulation (vout_mean_*) at every corner, built.
   * - R4
     - A load step that lands just after a decision waits for the next one.
       At ss_hot the worst phase gives 83.5 mV of droop, while a single step
       at one phase may pass.
     - serious
     - Ping-pong halves the wait, and the load step bench applies four steps,
       each at another quarter of the clock period.
     - load_step (droop_mv, recovery_us, worst of four steps), built.
   * - R5
     - The droop formula ignores the ballast's rising current, the staircase
       and the step phase, and is outside 15 % at ss_hot.
     - serious
     - The model is compared at one fixed step phase, with L and Iu fitted
       from block runs at that phase, Iu at the VOUT of the droop's peak.
     - model (droop_error_pct, row model_droop) at every corner, built. It
       agrees at the slow corners and ff_cold and misses at tt, where the
       1 mA loop runs a seven-code cycle (design notes, section 7).
   * - R6
     - In the trough of the 20 mV tone the array gives 4.86 mA and the code
       pins at 32, which puts 1.4 to 3 mV of 1 MHz on VOUT.
     - serious
     - The array gives 5.01 mA plus two units at 1.059 V, which is 6.1 mA at
       1.08 V.
     - supply_tone (tone_mv) at ss_cold and ss_hot, and the power_array bench
       (array_trough_ma), built.
   * - R7
     - The tone moves the first inverter's trip point between auto-zero and
       decision, and with tau_D of 40 ns puts 3.6 mV on VOUT.
     - moderate
     - The comparator path is budgeted at about 2 mV with tau_D of 10 ns, and
       the two paths add as phasors.
     - supply_tone (tone_mv) at every corner, built.
   * - R8
     - An unresolved decision reaches every bit of a binary counter and can
       move the code by up to 30 units.
     - moderate
     - The state is a thermometer shift register, so a split decision moves
       the code by one unit at most.
     - controller_bench (failures, row controller_bench): each flip-flop's
       view of the decision resolved at random within 1 mV of the trip at 1
       and 5 mA, with the clock gates in place, built (design notes,
       section 6.2).
   * - R9
     - Opposite offsets in the two copies (+3 mV and -3 mV, each inside its
       row) put their thresholds 12 mV apart at VOUT. At ff_cold and 5 mA the
       code then walks over five codes and VOUT over 22.6 mV, while the
       ripple run uses identical copies and the offset bench measures one.
     - serious
     - The offset difference between the copies is to be held to about 1 mV
       at VFB and measured in the mismatch run, and the ripple and dither run
       repeated at every corner with the copies that far apart.
     - offset (offset_pair_mv, row offset_pair, both copies in ping-pong,
       30 samples) and ``make mismatch``, built.
   * - R10
     - The controller runs on VIN, but the quiescent row sees only the analog
       blocks. The kit's typical Liberty gives sg13g2_dfrbpq_1 about 0.03 pJ
       of clock energy a CLKC cycle with its data still, so the 32 flip-flops
       alone draw about 100 uA at 120 MHz, against the 30 uA left of the
       120 uA limit.
     - serious
     - The flip-flops are clocked in eight groups of four through kit clock
       gates, and the routed controller runs as kit cells at transistor
       level in the quiescent bench, with a budget of 35 uA of the 120 uA.
     - quiescent (iq_ua, row quiescent, and controller_ua, row
       controller_supply) at tt, built (design notes, section 6.5). The
       model's efficiency_pct leaves the controller out.
   * - R11
     - SEL changes after each CLK edge and CLKC takes the decision about
       1 ns later. An unconstrained flow can pass with a SEL path that in
       fact misses CLKC, so the flip-flops take the previous copy's decision
       and every step acts half a cycle late.
     - serious
     - cmpa, cmpb and sel are constrained to their worst arrival against
       CLKC, and CLKC to EN is held to 1 ns at the slow corner. d_cosim runs
       with the routed CLKC to EN delay of the library corner whose supply
       is nearest the run's VIN.
     - controller_flow (setup_slack_ns, hold_slack_ns, route_violations),
       built (design notes, section 6.4).
   * - R12
     - At tt and 5 mA the array current moves about 1.3 ns after the edge,
       and a chain that saturates at the limit cycle's few mV needs about
       2.6 ns more after a sign change. A lag of 3.9 ns exceeds the 3.5 ns at
       which a step model needs four codes at ff_cold whatever tau_D is.
     - serious
     - The lag is budgeted at 2 ns at tt and ff_cold and 2.5 ns at the slow
       corners and measured. Each window is to end in a regenerative latch
       strobed at the phase edge after stages that stay out of saturation,
       with CLKC about 0.5 ns after the edge.
     - lag (lag_ns, rows loop_lag and loop_lag_slow) at every corner, and
       regulation (ripple_5m_mv, dither_codes_5m), built. The strobed latch
       is not in the design yet (design notes, section 2).
   * - R13
     - Clock gates enabled only at the code's edge lock the code after one
       split decision, and VOUT rises to about 1.0 V until reset.
     - serious
     - A group's gate is enabled wherever two neighbouring flip-flops differ,
       from the one below the group to the one above it. The pair at the
       group's top is needed for a step down from codes 4, 8, 12 and so on.
     - controller_bench with the split-decision and bubble cases, and the
       planted fault gate_range_short, built (design notes, section 6).
   * - R14
     - The limit on the difference between the copies was to be found at
       ff_cold, where a step is 2.76 mV at VFB. At ss_hot a step is 0.82 mV
       at VFB, so a pair 2 mV apart adds about two codes there.
     - serious
     - The limit is found at ss_hot, and the mismatch loop run covers
       ss_hot.
     - offset (offset_pair_mv, row offset_pair, 30 samples) and ``make
       mismatch`` (5 mA loop, five seeds at tt, ss_hot and ff_cold), built.
   * - R15
     - The simulation budget of 150 CPU minutes did not add up once the
       offset samples, the controller as cells, extraction and the flow came
       on top of 9 us of loop at every corner.
     - serious
     - Per-bench windows of the architecture, one shared source include, and
       a trip search in place of the offset ramps.
     - The CPU seconds of every bench at every corner from the whole CI run
       (design notes, section 8), built.
   * - R16
     - With tau_D of 20 ns and the load half-way between codes at ff_cold, the
       derivative term shifts the mean by 6.6 mV, and with the divider at its
       0.3 % row the band sums to 15.5 mV.
     - moderate
     - tau_D is capped at 15 ns, and the divider's 0.1 % design figure is
       checked with mismatch beside the 0.3 % row.
     - regulation (vout_mean_*) at every corner, and ``make mismatch``
       (divider ratio, five seeds), built.
   * - R17
     - With a lag of 7.5 ns the loop ran eight codes and 37 mV at tt, and
       the loop study needs both kd of 1.5 to 2 and a lag near 3 ns at tt
       and ff_cold.
     - serious
     - The tau_D cap is withdrawn and the mean rows judge the shift. The
       chain is to become two or three moderate-gain stages with a short
       ramp delay.
     - regulation and load_step at every corner and the lag bench, built.
       kd is 1.6 (design notes, section 2.8). The moderate-gain chain was
       built three times and failed its decisions (section 2.6), so the
       ramp delay and lag rows stay open and tt and ff_cold hold four codes.
   * - R18
     - AZE opened stage 1 only 0.2 ns before AZ, and 0.1 fF between X1 and
       AZE moved the trip by 3.6 mV.
     - serious
     - PHIxE ends part-way through its phase, timed from its own edge
       through an rppd line, and stage 1 is rebuilt to settle in the rest.
     - The recorded run of 0.1 fF between X1 and each phase line at tt and
       ss_cold, built: AZE moves the trip by 0.08 and 0.06 mV (design notes,
       section 3.6). The phase generator bench prints the release.
   * - R19
     - A large kd makes a dead band, and the supply tone at ss_cold rose to
       10.3 and 18.0 mV with kd 2 and 3.
     - serious
     - kd is set last, from loop runs, with the tone at ss_cold as bound.
     - supply_tone at every corner and the tone bench's code trace at
       ss_cold, built (design notes, sections 2.8 and 2.9).
   * - R20
     - The auto-zero leaves kT/C on X1, 0.5 to 0.7 mV rms at VFB, against a
       VFB step of 0.82 mV at ss_hot.
     - moderate
     - The datasheet gives the estimate, and a recorded noise run of the
       held-load bench gives the codes it adds.
     - Not built. Neither the datasheet's estimate from .noise nor the
       recorded noise run exists yet (pending noise_estimate).
   * - R21
     - CLKC at 0.4 ns comes before the decision can reach the register, so
       the CLK edge to current time stays near 2 ns at tt.
     - serious
     - CLKC stays where the controller's input constraints put it, and a
       steering stage in the controller is to cut the time after the
       decision.
     - The lag bench prints the CLK edge to CLKC time at every corner, and
       controller_flow stays met, built. Five forms of the steering stage
       were built and passed the controller testbench with cases for a lost
       and a doubled step, but drew 57 to 148 uA against the controller's
       30 uA, and their routed steered path took 1.21 to 1.49 ns at the
       slow library (quiescent bench and OpenSTA on working copies, design
       notes section 6.6). Not adopted, pending steering_stage.
   * - R22
     - The built stage 1 could not be released three time constants early
       at ss_cold.
     - serious
     - Stage 1 is sized on paper at ss_cold with VIN 21 mV low before the
       phase generator changes.
     - The design notes' sizing of stage 1 (section 2.7), built: 1.88 ns
       with stage 2 in auto-zero against 1.5 ns, so the release is 2.4
       time constants. Missed.
   * - R23
     - The plan's own lag sum missed the 2 ns lag row at tt and ff_cold.
     - serious
     - The ramp delay is budgeted at 1.0 ns at tt and ff_cold.
     - The lag bench (loop_lag and loop_lag_slow), built, with a figure at
       every corner: 9.92 ns at tt, 9.38 ns at ff_cold, 10.84 ns at ss_cold
       and 10.76 ns at ss_hot (schematic, clean-clone CI run of commit
       ce41830). Missed, in the pending list, because the comparator's
       ramp delay is the whole compare phase and the steering stage is not
       adopted.
   * - R24
     - The slow-corner budgets were set at 1.08 V, but the tone's trough
       takes ss_cold to 1.059 V.
     - moderate
     - Ramp delay, stage 1's time constant and the release are benched
       with VIN 21 mV low.
     - The comparator bench runs its decisions and ramp at the corner's VIN
       and 21 mV below it and prints the worse, and the phase generator
       bench was run at 1.059 V, built.
   * - R25
     - The copies' difference worsens with a moderate stage 1 and kd 2,
       because errors stored after stage 1 reach VFB weighted by
       C_X1/(A1 C_P).
     - moderate
     - The difference is budgeted term by term, and a stage 2 that does not
       fit is released with stage 1.
     - offset (offset_pair_mv, 30 samples) and the design notes' budget
       (section 3.6), built. Stage 2 is still released by AZ, so the row
       stays open.
   * - R26
     - The drawn comparator's phase lines load the phase generator far past
       its 3 fF estimate: the early phases fail at the slow corners.
     - serious
     - Less phase-line capacitance in the layout.
     - Loop benches on the extracted comparator, not built, pending
       drawn_comparator_in_loop.

2. Offset of the two copies
===========================

The offset bench of the first cut runs one copy with the phase generator over
30 fixed-seed mismatch samples at tt (schematic, whole ``signoff run`` of the
first cut). Its trip points, read to the ramp's 0.2 mV steps, give a signed
offset at VFB of -0.83 mV on average with a spread of 0.58 mV (one sigma),
and magnitudes from 0.1 to 1.7 mV against the 3 mV row.

The average part is the same in both copies and drops out of their
difference. The difference of two independent copies then has a sigma of
about 0.82 mV at VFB, so about one pair in five lies more than 1 mV apart.
Case R9 therefore holds for the first cut, and the pair's difference needs
its own row and a ripple run with the copies apart before the ripple and
dither rows can be taken as met over mismatch.

The offset bench of this cut runs both copies in ping-pong with the phase
generator and finds each copy's trip by a successive-approximation search.
Its 30 samples at tt (schematic, clean-clone CI run of commit 9c7e764) give a
difference between the copies with a sigma of 0.49 mV, and the 5 mA loop at
ss_hot held three codes with the copies 0.5 mV apart but not 0.75 mV apart.
Case R9 and its stricter form R14 therefore still hold, and the offset_pair
row stands open.
