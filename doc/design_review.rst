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
     - wakeup bench, row wakeup, peak vcm current and release step printed.
       In the CI run of 47c8d9a (core extracted) the release step is 0.13 to
       0.51 % and the peak vcm current 11.8 to 19.5 uA over the corners, and
       at most 28.0 uA at the crossings (Crossings). After the crossings at 1.32 V
       and -20 C the shorts are 2.25 times weaker by W/L than their first
       sizing of 10 to 26 kOhm (scaled, not measured), noted among the
       design failures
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
     - rows slack_slow and slack_fast of the flow bench

Second round, after the first cut
=================================

The first cut was then reviewed against its own simulations (the sign-off run
of the landed circuit, single-bench runs at the corners and at the input
common-mode ends) and by reading its netlists and waveforms. The revised plan
was read once more by a reviewer with no part in it, who also worked one case
from the specification's input range. R11 to R14 come from the runs, R15 to
R19 from the reading. The first round had judged pair A's headroom over 0.10
to 0.40 V sound, and R11 shows that it was not.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - At an input common mode of 0.10 V the DC gain was 10.65 V/V at ff_hot
       and 10.77 at tt and ss_hot, below 10.78. Pair A's common source sat at
       0.367 V and the summing nodes at 0.249 V at ff_hot, so pair A was 15 mV
       into triode.
     - serious
     - Sinks widened to an inversion coefficient near 1 (saturation voltage
       about 0.17 V), summing nodes near 0.19 V at ff_hot, stage 1 at 40 uA
       per input device to hold the noise, pair A and the sinks at least
       30 mV from saturation.
     - gain_cm bench, own rows gain_cm_low and gain_cm_high at every corner;
       op bench margins at 0.10 V, also at ff_hot with 1.08 V
   * - R12
     - The DC differential loop gain was 40 dB at ff_hot and 46 dB at
       ss_cold, which alone takes 0.5 to 1 % off the gain.
     - serious
     - NMOS cascode at l=4u and stage 2 at 90 uA per side, for at least
       48 dB at every corner.
     - stb bench prints the DC loop gain at every corner
   * - R13
     - With the clock running in power-down the sequencer drew 0.38 uA at
       tt against 0.03 uA with it stopped (0.77 against 0.35 uA at ff_hot),
       and more with slow clock edges.
     - serious
     - en gates the clock in the first cell that it meets.
     - pdown bench, row pd_current, clock running; one pdown run at ff_hot
       with 2 ns clock edges, recorded
   * - R14
     - At wake-up the output common mode swung to 0.53 V and then 0.21 V
       behind the shorts at tt, vcm carried 72 uA and the release was the
       full 220 mV step. vbn followed vbp through a PMOS mirror, so the
       sinks lagged the tails.
     - serious
     - NMOS lines fed from the NMOS reference side, a self-timed start-up
       boost in the bias bank, cmc on its own replica while cmfb_en is low.
     - wakeup bench prints the output common mode, vcm current and release
       step before the shorts open; startup row; a recorded run with en
       toggled during the sequence. The loads came on before stage 1 left
       its clamp, so stage 2 is now held as a diode behind the shorts while
       bias_en is high and cmfb_en low, and the release step and the vcm
       current meet their aims at every corner (wakeup bench, extracted
       core). The startup row, with the CMFB on from the start, needed the
       main vbp branch at twice its current, so that vbp recovers quickly
       once the boost lets go
   * - R15
     - With weakly inverted cmc sinks the cmc gate grows several times, and
       the common-mode phase margin at ff_hot falls to about 41 to 49 deg.
     - serious
     - cmc diode 1:1 with each side's cmc sinks, cmc and vbn sinks of one
       unit and length.
     - stb bench, row cm_stability at every corner, extracted core
   * - R16
     - The branch table put the bias bank at 30 uA where it draws 60 uA, so
       the revised power is 0.5 to 0.58 mW at tt.
     - minor
     - Table and power target corrected to 0.6 mW.
     - wakeup bench, row power
   * - R17
     - With the clock gated by en, en rising while clk is high gives the
       synchroniser a short first pulse as its first flop leaves reset. The
       benches raised en 3 ns after a rising edge, so the wake-up figure
       depended on that race. The stock flow would also time en.
     - minor
     - Timed runs raise en while clk is low, a separate run covers the race,
       and the flow declares en asynchronous.
     - wakeup bench; the recorded hazard run; the flow's constraints
       (``flow/meeda_seq.sdc``, en bounded by one period with no hold
       check) and the rows route, slack_slow and slack_fast of the flow
       bench; the logic bench raises en at eight phases of the clock
   * - R18
     - The whole-circuit transients needed a 0.25 ns step limit and about
       ten minutes a corner, and they move to the extracted core.
     - minor
     - Cause found and noted among the design failures, one extracted pdown
       corner timed before the layout's configuration was fixed.
     - CI wall time in the README. The cause was the 1 pA current
       tolerance in power-down. With 1 nA and a 1 TOhm node shunt the
       extracted runs converge at every corner, pdown with a 5 ns step
       and the wake-up decks with 1 ns
   * - R19
     - At 0.10 V input the two tails differ by 0.25 V in drain voltage,
       1.25 % of current at an Early voltage of 20 V.
     - minor
     - Tails of l=7u units.
     - gain_cm rows; op bench prints the tails' Early voltage
   * - R20
     - The gain follows the pairs' current ratio, and the benches drove the
       input at 0.25 V only, so a gain error at the ends of the 0.10 to
       0.40 V range would pass every row. At ss_cold with 0.40 V in, tail A
       sits within 50 mV of its headroom limit.
     - serious
     - A gated DC gain at input common modes of 0.10 and 0.40 V at every
       corner (the same fix as R11).
     - gain_cm rows at every corner

Third round, after the core was drawn
=====================================

The circuit with meeda_core drawn and extracted was reviewed against its own
sign-off run, against mismatch samples of the gain_cm bench at tt and at two
crossings, against op runs at the crossings and copies of the biaswake and
pdown benches that wrote their waveforms, and by one reviewer who read the
netlists and benches. R21 to R23 show rows met at nominal devices and missed
across mismatch. R21 to R23 are fixed and R26 in part. R24, R25 and the rest
of R26 stand open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - With 30 mismatch samples of gain_cm the gain at 0.10 V input left
       10.78 to 11.22 V/V in 7 samples at tt (least 10.680) and 9 at ff,
       1.32 V, -20 C, and at 0.40 V in 12 at ff, 1.08 V, 85 C (greatest
       11.323). R1 was a single 1 x 3.62 um rppd unit, and the gain sigma
       was 0.64 %.
     - serious
     - Divider units of w=3u l=11.3u (gain sigma about 0.2 %). The nominal
       gain at 0.10 V sat 1.3 to 1.8 % below the gain at 0.40 V because a
       pair's gm/ID rises with its drain voltage and the two pairs sat at
       different drain voltages (Design failures). The divider's centre tap
       is now driven so that the taps sit at the input common mode whenever
       it is below vcm, the catch devices are retired (R23), and a 38 Ohm trim
       on each R2 centres the gain. The plan's fix of more DC loop gain was
       not needed for the 0.7 % aim.
     - rows gain_cm_low_mismatch, gain_cm_high_mismatch and gain_spread
       (30 samples at tt and ff_hot), gain_cm_low and gain_cm_high at every
       corner, the two crossing rows, track_stability; the crossings'
       samples are recorded in the Crossings document
   * - R22
     - Over the offset bench's 100 samples at tt the output common mode sat
       -11.8 mV from vcm on average with a sigma of 18 mV, so about a third
       of the dice would miss the startup row's 20 mV.
     - serious
     - A slow integrating path beside the degenerated pair: an undegenerated
       PMOS pair (sense against vcm) into a 2 pF integrator steers 5 uA
       either way at the cmc diode, which raises the common-mode DC loop gain
       from 46 to 48 dB to 72 to 78 dB. Its tail follows the cmc diode's current, so
       it can't wind up while the outputs sit at a rail. Over the offset
       bench's 100 samples at tt the output common mode now sits within -3.1
       to +4.7 mV of vcm (sigma 1.57 mV, sign-off run of commit 434020d). It also brings startup_low_incm to
       9.5 mV at ss_cold (R27).
     - rows cm_offset and cm_offset_spread (100 samples at tt), the startup
       and startup_low_incm rows; planted fault integrator_preset_on_en
   * - R23
     - The catch devices carried 0.52 uA at ff_hot and 1.60 uA at ff, 1.08 V,
       85 C, taken from pair B, which raised the gain at 0.25 V from 10.98 to
       11.12 V/V and made it follow the output common mode.
     - serious
     - The catch devices and their vbc bias are removed. With the taps held
       near the input common mode by the centre-tap driver, pair B is no
       longer cut off when the outputs start at a rail.
     - startup row at every corner, gain rows above; startup at the
       crossings recorded in the Crossings document
   * - R24
     - At ss_cold the start-up boost ends 212 ns after cmfb_en and 38 ns
       before the shorts open, with the sinks 1.28 % off their final current
       at cmfb_en.
     - minor
     - Open: end the boost before cmfb_en.
     - not yet
   * - R25
     - Behind the shorts the outputs dip to 0.14 V and rise to 0.70 V at
       ss_cold after bias_en, and rise to 0.66 V after en falls.
     - minor
     - Open. wakeup now prints each output's largest distance from vcm
       behind the shorts (out_held_mv, out_shorted_mv), and pdown the same
       after en falls (out_pd_mv) with the time back within 10 mV
       (pd_settle_us). The aim of 100 mV is missed (Design failures, "Outputs
       far from vcm at the mode changes").
     - wakeup and pdown print the figures; listed in ``signoff/pending``
   * - R26
     - gain_cm read its 0.40 V figure from a second sweep without checking
       it, and vcm is an ideal source in every bench.
     - minor
     - gain_cm checks the input common mode of each sweep's vectors before
       it reads the figure, and fails with "the sweep at 0.40 V input did
       not run" otherwise (a copy of the deck whose second sweep names a
       missing source, run once at tt, gave that error and no figure). The
       wakeup benches feed vcm through 1 kOhm with 10 pF of decoupling and
       print the vcm node's largest excursion (vcm_excursion_mv, 11.4 to
       18.6 mV with 1 pF in the sign-off run of commit 434020d). Open for
       the pdown benches, which still take vcm from an ideal source because
       their transient stopped at switching edges with it (Design failures).
     - gain_cm, wakeup and pdown benches

Review of the centre-tap driver
-------------------------------

The fix of R21 changes the plan: the divider's centre tap is driven, and the
catch devices of R1 are gone. One reviewer with no part in it got the
specification, the plan, the earlier rounds and the change (commit 1dcb0c4),
and ran its own copies of the benches on it: op, ac, stb, stb_track, gain_cm
with mismatch samples at four corners, startup at both input common-mode ends
and at crossings, one wakeup and one pdown run. Its figures come from the
extracted core, except the op runs and the DC mismatch run of the output
common mode, which used the schematic core. The reviewer found the gain
flat over 0.10 to 0.40 V (10.968 to 11.018 V/V over the corners), no step where
the driver enters its idle range near vcm, every one of 120 mismatch samples
between 10.930 and 11.092 V/V, and no latch from either rail at any corner run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - At 0.10 V input the driver draws 44 to 48 uA from the outputs, stage 2
       carries that much less, and the common-mode DC loop gain at ff_hot
       falls from 53.6 to 46.8 dB. The static output common mode moves 6 to
       9 mV lower, and a copy of the startup bench at 0.10 V read 22.5 mV at
       ss, 1.32 V, -20 C and 21.4 mV at ff, 1.32 V, -20 C against 20 mV.
       Across 30 mismatch samples at tt (DC, schematic core) the output
       common mode left 20 mV of vcm in 12 samples at 0.10 V input against
       2 at 0.40 V (worst -59.2 mV). Each sample moved by -9.6 mV between
       the two ends, with a sigma of only 0.45 mV, so the driver shifts the
       whole spread of R22 rather than widening it.
     - serious
     - Fixed with R22: the CMFB's integrating path removes the static
       part. The startup row is also run at 0.10 V input.
     - row startup_low_incm (9.5 mV at ss_cold in the sign-off run of commit
       434020d, 20.5 mV before); the crossings
       at 0.10 V in ``make crossings``
   * - R28
     - The driver follows the input common mode at 100 kHz, so the R1
       mismatch between the sides turns it into a differential tap signal.
       CMRR at tt over 30 samples is 60.45 dB at least against the 60 dB
       stretch row (median 69.9 dB), against 78.6 dB least at 0.40 V input
       where the driver idles.
     - minor
     - None yet. A low-pass in front of the input replicas would keep the
       driver to DC. The stretch row is met and gates nothing.
     - stretch row cmrr
   * - R29
     - The differential DC loop gain at 0.10 V input is 43.7 to 46.8 dB at
       ff_hot, ff, 1.08 V, 85 C and ss_hot, below the 48 dB of R12.
     - minor
     - Open. The gain rows hold with it.
     - gain rows; listed in ``signoff/pending``
   * - R30
     - stb_track gives no figure at ss, 1.32 V, -20 C (no operating point),
       and the crossings did not run it.
     - minor
     - stb_track joined the crossings. At ss, 1.32 V, -20 C it reached its
       operating point there only through the fallback (85.1 deg), and the
       crossing stays in the pending item on operating points.
     - ``make crossings``
   * - R31
     - The op bench's least margin read -95 and -147 mV at 0.40 V input, set
       by the driver's mirror, which is in triode by design while the driver
       idles.
     - minor
     - The driver's mirror is printed but left out of the least margin.
     - op bench

Planted faults
==============

Each planted fault is a patch in ``tests/faults/`` that sign-off applies to a
copy of the project, rebuilds there, and reruns the named row or check on.
The figures are those of the faults checks in the sign-off run of commit
434020d, in which all five were caught.

.. list-table::
   :header-rows: 1
   :widths: 18 42 16 24

   * - Fault
     - Slip
     - Caught by
     - Figure under the fault
   * - pair_b_crossed
     - Pair B's drains swapped between the summing nodes, so the
       differential loop is positive.
     - row gain_cm_low
     - -11.116 V/V at ff_hot, outside the window at all four corners
   * - miller_unit_open
     - The second Miller cmim unit of each side left on a net of its own,
       so the compensation capacitance is halved. The model follows it
       (Cc 1.25 pF against 2.51 pF at tt, model bench on a patched copy of
       commit 7a68154, extracted core, run once outside sign-off), and the
       common-mode loop,
       compensated through the same capacitors, loses its margin.
     - row cm_stability
     - 28.88 deg at ff_hot against 45 deg, and under 45 deg at three of the
       four corners (51.5 deg at most); in the model run on the patched copy
       the model's bandwidth error is 6.4 to 8.1 %, under its 15 % limit
   * - integrator_preset_on_en
     - The CMFB integrator's preset switch driven from the enable instead of
       its inverse, so it shorts the integrating capacitor whenever the CMFB
       runs and only the degenerated pair is left.
     - row cm_offset_spread
     - an output common-mode sigma of 15.06 mV over the offset bench's 100
       samples at tt, against 5 mV
   * - one_flop_synchroniser
     - The enable synchroniser built with one flop, so bias_en and every
       later step come one clock early and may follow a runt pulse.
     - row logic_bench
     - 151,703 failures over the RTL and netlist runs
   * - pair_wells_on_vdd
     - Every PMOS drawn in a well tied to vdd, so the input pairs and the
       CMFB pair lose their own n-wells on their common sources (drawn core
       configuration).
     - LVS of meeda_core
     - vdd gains six PMOS bodies, and the wells' nets sa, sb, s1 and s2 are unmatched
