Recorded runs
=============

These runs check the wake-up sequencer and the bias bank outside the rows of
the sign-off configuration. Each was run once on the circuit of commit 47c8d9a,
one thread a run, with meeda_core extracted from its layout, the bias bank and
gain network as hand-written netlists with estimated wire loads, and the
sequencer as synthesised kit cells. None of them is part of CI.

Wake-up timing is given in ns after the enable edge, in the order bias_en,
cmfb_en, short_en low, ready. The timed run for comparison is the wakeup
bench at tt in the CI run of commit 47c8d9a, on the same circuit:
157, 532, 782, 1782 ns, wake-up 0.835 us, gain 11.005 V/V, output common mode
343.5 mV and vcm current 1.45 uA just before the shorts open, release step
0.166 % of the final output, peak vcm current 19.5 uA.

.. list-table::
   :header-rows: 1
   :widths: 18 32 50

   * - Run
     - Command
     - Figures
   * - en rising just after a rising clock edge (reset-synchroniser hazard)
     - ``signoff sim signoff/meeda.toml wakeup_hazard --corner tt``
     - en rises 3 ns after an edge. The first flop misses that edge and the
       second flop resolves it cleanly: order 248, 623, 873, 1873 ns, one
       clock later than the timed run. Wake-up 0.925 us, gain 11.005 V/V,
       output common mode 343.5 mV and vcm current 1.45 uA before the shorts
       open, release step 0.166 %, peak vcm current 19.5 uA, the same as the
       timed run apart from the one clock.
   * - Power-down with clock edges slowed to 2 ns (10 to 90 %)
     - ``signoff sim signoff/meeda.toml pdown_slow --corner ff_hot``
     - 0.510 uA, against 0.509 uA with 1 ns edges (pdown bench at ff_hot in
       the CI run of 47c8d9a, on the same circuit). The first cut rose
       from 0.77 to 1.00 uA when the clock edges slowed.
   * - en falling during the sequence and rising again
     - ``signoff sim signoff/meeda.toml wakeup_toggle --corner tt``
     - en falls at 1100 ns, after cmfb_en and with the boost still on, and
       rises again 60 ns later. While en is low, bias_en falls to 3.8 uV,
       cmfb_en reaches -9.2 mV just after its falling edge, and short_en rises
       to 1.200 V. From the second edge: order 153, 528, 778, 1778 ns (the
       4 ns difference is the clock phase), wake-up 0.831 us, gain 11.005 V/V,
       output common mode 343.2 mV and vcm current 1.47 uA before the shorts
       open, release step 0.165 %, peak vcm current 14.7 uA.
   * - Sink and tail current 1 ns before cmfb_en
     - ``signoff sim signoff/meeda.toml biaswake --corner CORNER``
     - Error against the final current, sink and tail: tt 0.35 and 0.10 %,
       ss_cold 1.28 and 0.32 %, ss_hot 0.55 and 0.12 %, ff_hot 0.14 and
       0.02 %. Judged on probe devices at the nominal drain voltages.

The transient step limits are 1 ns for the wake-up decks and 5 ns for the
power-down decks. How they were reached, and the first cut's 0.25 ns, is told
in the Design failures document.

Records too long for CI
-----------------------

``make records`` runs these on the circuit of commit 47c8d9a (the same netlists
as the sign-off run of commit 7a68154), at tt, with meeda_core extracted. They
were run once outside CI.

.. list-table::
   :header-rows: 1
   :widths: 18 32 50

   * - Run
     - Command
     - Figures
   * - Offset over 300 mismatch samples
     - ``signoff sim signoff/meeda.toml offset --corner tt --samples 300``
     - Sigma 0.309 mV, mean 0.010 mV, from -0.762 to 0.936 mV, against a
       sigma of 0.269 mV over the first 100 samples (the same seeds) in the
       sign-off run and 0.306 mV from the model at tt. One sample lies beyond
       three sigma. The DC gain of the same samples lies between 10.934 and
       11.072 V/V with a sigma of 0.021 V/V.
   * - THD against input amplitude, 100 kHz
     - ``signoff sim signoff/meeda.toml thd --corner tt --at amp=5m,10m,20m,30m,40m``
     - 0.0020, 0.0080, 0.0328, 0.0784 and 0.159 % at 5, 10, 20, 30 and 40 mV
       peak. The THD grows nearly with the square of the amplitude, and at
       40 mV peak (0.88 V peak differential out) it is still a third of the
       0.5 % limit.

THD against frequency is not recorded, because the THD measurement reads the
harmonics of 100 kHz only.
