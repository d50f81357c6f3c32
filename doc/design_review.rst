Design review of the plan
=========================

The plan was reviewed before any circuit was designed. The reviewers had the
specification, the locked limits and the plan, and nothing else. They worked
concrete cases through it at the worst corner and reported only faults they
could show with a failing case. Every finding below was fixed in the plan
before the first netlist, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Outputs start at vdd at ss_cold with the shorts open. The floating
       divider puts the taps at vdd, pair B turns off and each summing node
       loses 25 uA against a 65 uA sink. Stage 1 falls, stage 2 turns off and
       the outputs latch at vdd unless the CMFB controls 38 % of each sink.
     - fatal
     - Two catch PMOS on pair B's common source (gate vbc, about 0.5 V) carry
       its tail current into both summing nodes when the pair is cut off.
       cmc controls at least 25 uA of each sink.
     - startup bench, row startup, outputs started at either rail
   * - R2
     - The common-mode loop has a feedback factor of 1 and the Miller
       capacitors integrate common-mode current too. A CMFB with the range of
       R1 crosses near 11 to 16 MHz against a cmc pole at 8 to 15 MHz, for
       26 to 30 deg of phase margin.
     - serious
     - Degenerated CMFB with its crossover at 5 MHz or below and the cmc
       pole at least four times higher.
     - stb bench, row cm_stability
   * - R3
     - The gain is 11 gmA/gmB because the loop balances the pairs' currents.
       At ss_cold pair B's tail sits about 60 mV from its knee, so a 5 % tail
       mismatch gives 11.55 V/V.
     - serious
     - vcm lowered to 0.35 V, long tails placed side by side, gain held within
       1 % at input common mode 0.10 and 0.40 V.
     - wakeup bench, rows gain_typical and gain; the crossings at input common
       mode 0.10 and 0.40 V are recorded outside CI
   * - R4
     - The stage-1 output equals the stage-2 gate voltage, about 0.15 V for a
       long NMOS at ff_hot, which puts the sinks and cascodes in triode.
     - serious
     - Short-channel NMOS in stage 2.
     - op bench at the crossings; rows bandwidth, gain and noise at ff_hot
   * - R5
     - With only the bias lines gated, charge on the Miller capacitors keeps
       stage 2 on and draws 15 to 30 uA from vcm through the closed shorts at
       ff_hot.
     - fatal
     - Stage-1 outputs clamped to vss while bias_en is low, and every path
       from vdd or vcm to vss blocked in power-down.
     - pdown bench, row pd_current, active first and then en low
   * - R6
     - The sequencer's clock keeps running in power-down. Six to ten kit
       flops draw 1.2 to 1.9 uA at ff_hot, and a behavioural model of the
       logic would draw nothing.
     - fatal
     - Only the synchroniser is clocked in power-down, the rest sits behind
       the kit's latch clock gate. The sequencer is synthesised onto kit cells
       and simulated in transistors.
     - pdown bench with clk running, row pd_current
   * - R7
     - Strong shorts held against the live loop rail stage 1, sink about
       0.2 mA from vcm, wind up the CMFB and stretch the wake-up to 1.6 us
       at ss_hot.
     - serious
     - Weak shorts of 3 to 20 kOhm, so the amplifier reaches its output
       behind them and the release is a small step.
     - wakeup bench, row wakeup, peak vcm current printed. The first cut
       meets the row, but its bias settles too slowly for the output to build
       up behind the shorts, so this finding is still open in the pending list
   * - R8
     - The noise budget left out most of the sinks. The thermal noise at
       ss_hot is about 15.3 nV/rtHz, 17.9 in all.
     - minor
     - Input devices raised to 30 uA, sinks and top sources budgeted,
       target 15.5 nV/rtHz.
     - noise bench, row noise
   * - R9
     - CI time was underestimated at 25 CPU minutes. It is 50 to 90.
     - minor
     - Estimate corrected to 12 to 17 minutes on 8 cores, faults aimed at
       short benches.
     - CI wall time recorded in the README
   * - R10
     - The bench table named a figure "slack" where the limits name
       slack_slow_ns and slack_fast_ns.
     - minor
     - Table corrected.
     - rows slack_slow and slack_fast (not built yet, listed as pending)
