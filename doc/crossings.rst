Crossings
=========

The corners of the sign-off run are the ends of each range taken together. The
crossings below take them apart: slow transistors with a high supply, fast
ones with a low supply, and the passives against the transistors. Their
corners are in ``benches/crossings.toml``. Each was run once, outside CI, on
the circuit of commit 5112c9c with meeda_core extracted, by ``make crossings``,
which runs

``signoff sim benches/crossings.toml ac gain_cm stb startup noise wakeup pdown --corner CORNER``

and ``signoff sim benches/crossings.toml op --schematic --corner CORNER`` (the
op bench probes devices by name, so it runs on the schematic core). The input
common-mode ends (0.10 and 0.40 V) are the gain_cm bench itself.

Small-signal and DC benches
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 11 16 15 15 10 10 11

   * - Corner
     - Bandwidth (ac)
     - Gain at 0.10 / 0.40 V (gain_cm)
     - DC loop gain dm / cm (stb)
     - Phase margin dm / cm (stb)
     - Start-up error (startup)
     - Noise at 500 kHz (noise)
     - Least saturation margin (op)
   * - ss, 1.32 V, -20 C, slow passives (ss_cold_high)
     - 5.38 MHz
     - 10.829 / 10.996 V/V
     - no operating point (see below)
     - no operating point (see below)
     - 14.5 mV
     - 11.7 nV/rtHz
     - 98.0 mV
   * - ff, 1.08 V, 85 C, fast passives (ff_hot_low)
     - 4.56 MHz
     - 10.997 / 11.160 V/V
     - 47.8 / 54.6 dB
     - 75.7 / 50.6 deg
     - 1.5 mV
     - 15.4 nV/rtHz
     - 15.4 mV (vbn diode)
   * - ff, 1.32 V, -20 C, fast passives (ff_cold)
     - 7.08 MHz
     - 10.801 / 10.999 V/V
     - 52.6 / 55.8 dB
     - 73.2 / 59.1 deg
     - 16.7 mV
     - 11.4 nV/rtHz
     - 106.5 mV
   * - ss, 1.08 V, 85 C, fast passives (ss_hot_fast_passives)
     - 4.63 MHz
     - 10.881 / 10.984 V/V
     - 48.4 / 55.4 dB
     - 75.5 / 49.4 deg
     - 1.9 mV
     - 15.6 nV/rtHz
     - 82.8 mV
   * - ss, 1.08 V, -20 C, fast passives (ss_cold_fast_passives)
     - 6.90 MHz
     - 10.856 / 10.972 V/V
     - 53.1 / 57.0 dB
     - 73.5 / 57.6 deg
     - 6.9 mV
     - 11.6 nV/rtHz
     - 32.2 mV
   * - ff, 1.32 V, 85 C, slow passives (ff_hot_slow_passives)
     - 3.66 MHz
     - 10.861 / 11.029 V/V
     - 49.0 / 51.1 dB
     - 78.7 / 63.8 deg
     - 6.6 mV
     - 15.5 nV/rtHz
     - 15.7 mV (vbn diode)

Whole-circuit benches
---------------------

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 10 14 12 14

   * - Corner
     - Wake-up (wakeup)
     - Gain after wake-up
     - Power
     - Peak vcm current
     - Release step
     - Power-down current (pdown)
   * - ss_cold_high
     - 0.830 us
     - 10.944 V/V
     - 0.751 mW
     - 26.9 uA
     - 0.33 %
     - 0.018 uA
   * - ff_hot_low
     - 0.850 us
     - 11.116 V/V
     - 0.611 mW
     - 15.6 uA
     - 0.68 %
     - 0.421 uA
   * - ff_cold
     - 0.832 us
     - 10.935 V/V
     - 0.759 mW
     - 30.7 uA
     - 0.30 %
     - 0.041 uA
   * - ss_hot_fast_passives
     - 0.823 us
     - 10.965 V/V
     - 0.604 mW
     - 12.6 uA
     - 0.41 %
     - 0.045 uA
   * - ss_cold_fast_passives
     - 0.814 us
     - 10.955 V/V
     - 0.600 mW
     - 13.1 uA
     - 0.05 %
     - 0.018 uA
   * - ff_hot_slow_passives
     - 0.834 us
     - 10.981 V/V
     - 0.762 mW
     - 19.8 uA
     - 0.44 %
     - 0.491 uA

What the crossings showed
-------------------------

Every figure that ran meets its row, and the whole-circuit figures meet the
plan's aims (release step within 20 %, peak vcm current at most 40 uA). Two
crossings were mended before this run, and their notes are in the Design
failures document: the main vbp cascode sat inside triode at the ss corners
("Main vbp cascode inside triode at the ss corners"), and the vcm current at
wake-up read 50.5 uA at ff_cold and 47.0 uA at ss_cold_high ("vcm current at
wake-up at the cold, high-supply crossings").

The gain at 0.10 V input is closest to its limit at ff_cold (10.801 against
10.78), and the gain at 0.40 V at ff_hot_low (11.160 against 11.22). No
sign-off corner covers either, so both are kept as rows of the sign-off
configuration (gain_cm_low_ff_cold and gain_cm_high_ff_low, ff_hot moved to
-20 C and to 1.08 V).

The least saturation margin at ff_hot_low and ff_hot_slow_passives is 15 to
18 mV, in the vbn diode (xmdn1), the CMFB's replica diodes (xmrd) and its cmc
devices (xmcd), all long sink units in weak inversion at their nominal
current. The same devices hold the least margin at the ff_hot sign-off corner
(15.7 mV, ``signoff sim signoff/meeda.toml op --schematic --corner ff_hot``),
where every row is met.

At ss_cold_high the decks' node sets for 1.32 V, the mean of ff_hot and
ss_cold_high, did not lead Newton to the operating point. ac, noise and
gain_cm reached it through ngspice's transient fallback, and in stb the
fallback failed too, so the stb bench gave no figure there. In a scratch copy
of that stb run with the node sets for 1.08 V in their place, the operating
point converged at once, with a DC loop gain of 54.2 / 53.1 dB and phase
margins of 77.5 / 69.3 deg (dm / cm). The circuit has its operating point
there; the decks' node sets do not reach it, and that stands in the pending
list under op_fallback.
