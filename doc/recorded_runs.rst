Recorded runs
=============

These runs check the wake-up sequencer and the bias bank outside the rows of
the sign-off configuration. Each was run once on the schematic (hand-written
netlists with estimated wire loads, the sequencer as synthesised kit cells) at
commit 243738d with the benches of commit 76d35d8, one thread, and none of
them is part of CI. Times are wall-clock seconds on a machine shared with
other simulations.

Wake-up timing is given in ns after the enable edge, in the order bias_en,
cmfb_en, short_en low, ready.

.. list-table::
   :header-rows: 1
   :widths: 18 32 50

   * - Run
     - Command
     - Figures
   * - en rising just after a rising clock edge (reset-synchroniser hazard)
     - ``signoff sim signoff/meeda.toml wakeup_hazard --corner tt``
     - en rises 3 ns after the edge at 562.5 ns. The first flop misses that
       edge and the second flop resolves it cleanly: order 247, 623, 873,
       1873 ns, one clock later than the timed run (157, 532, 782, 1782 ns).
       Wake-up 0.971 us, gain 10.934 V/V, output common mode 400 mV and
       vcm current 9.3 uA before the shorts open, release step 14.6 % of the
       final output, peak vcm current 111 uA, all equal to the timed run.
   * - Power-down with clock edges slowed to 2 ns (10 to 90 %)
     - ``signoff sim signoff/meeda.toml pdown_slow --corner ff_hot``
     - 0.488 uA, the same as with 1 ns edges (0.488 uA,
       ``signoff sim signoff/meeda.toml pdown --corner ff_hot``). The first
       cut rose from 0.77 to 1.00 uA when the clock edges slowed.
   * - en falling during the sequence and rising again
     - ``signoff sim signoff/meeda.toml wakeup_toggle --corner tt``
     - en falls at 1100 ns, after cmfb_en and with the boost still on, and
       rises again 60 ns later. bias_en, cmfb_en and short_en return to
       their power-down levels while en is low. From the second edge: order
       153, 528, 778, 1778 ns (the 4 ns difference is the clock phase), wake-up
       0.877 us against 0.880 us, output common mode 404 mV against 400 mV,
       vcm current 10.1 uA against 9.3 uA, release step 16.4 % against
       14.6 %, peak vcm current 103 uA against 111 uA.
   * - Sink and tail current 1 ns before cmfb_en
     - ``signoff sim signoff/meeda.toml biaswake --corner CORNER``
     - Error against the final current, sink and tail: tt 0.43 and 0.69 %,
       ss_cold 1.03 and 0.92 %, ss_hot 0.71 and 0.47 %, ff_hot 0.11 and
       0.55 %. Judged on probe devices at the nominal drain voltages.
   * - Transient step of the whole-circuit benches
     - ``signoff sim signoff/meeda.toml wakeup --corner CORNER`` and the same
       for pdown, before (first cut, 0.25 ns step) and after (5 ns step)
     - wakeup: tt 216 to 189 s, ss_cold 200 to 122 s, ss_hot not timed
       before, 84 s after, ff_hot 174 to 96 s. pdown: tt 326 to 119 s,
       ss_cold not timed before, 165 s after, ss_hot not timed before, 107 s
       after, ff_hot 278 to 94 s. The 5 ns limit is not robust: a 1 %
       change of two bias widths made wakeup stop at tt and the operating
       point fail at ss_cold.
