Crossings
=========

The corners of the sign-off run are the ends of each range taken together. The
crossings below take them apart: slow transistors with a high supply, fast
ones with a low supply, and the passives against the transistors. Their
corners are in ``benches/crossings.toml``. Each was run once, outside CI, on
the circuit of commit 47c8d9a (the centre-tap driver, catch devices removed)
with meeda_core extracted, by the commands of ``make crossings``:

``signoff sim benches/crossings.toml ac gain_cm stb stb_track startup noise wakeup pdown --corner CORNER -j 2``

and ``signoff sim benches/crossings.toml op --schematic --corner CORNER`` (the
op bench probes devices by name, so it runs on the schematic core). The first
command also runs the rows of the sign-off configuration that move a bench,
so each crossing got the startup bench at 0.10 V input and 30 mismatch samples
of gain_cm. The input common-mode ends (0.10 and 0.40 V) are the gain_cm bench
itself.

Small-signal and DC benches
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 20 9 12 11 11 10 11 9 10

   * - Corner
     - Bandwidth (ac)
     - Gain at 0.10 / 0.40 V (gain_cm)
     - DC loop gain dm / cm (stb)
     - Phase margin dm / cm (stb)
     - Driver phase margin (stb_track)
     - Start-up error at 0.25 / 0.10 V (startup)
     - Noise at 500 kHz (noise)
     - Least saturation margin (op)
   * - ss, 1.32 V, -20 C, slow passives (ss_cold_high)
     - 5.34 MHz
     - 11.009 / 11.034 V/V
     - 53.7 / 47.1 dB
     - 77.3 / 72.2 deg
     - 85.1 deg (fallback)
     - 16.6 / 22.5 mV
     - no operating point
     - 100.1 mV
   * - ff, 1.08 V, 85 C, fast passives (ff_hot_low)
     - 4.59 MHz
     - 10.966 / 11.000 V/V
     - 47.1 / 48.0 dB
     - 75.4 / 53.3 deg
     - 88.3 deg
     - 2.9 / 6.2 mV
     - 15.4 nV/rtHz
     - 15.4 mV (vbn diode)
   * - ff, 1.32 V, -20 C, fast passives (ff_cold)
     - 7.00 MHz
     - 11.002 / 11.035 V/V
     - 51.9 / 49.0 dB
     - 73.1 / 62.0 deg
     - 84.9 deg
     - 17.8 / 21.4 mV
     - 11.4 nV/rtHz
     - 108.3 mV
   * - ss, 1.08 V, 85 C, fast passives (ss_hot_fast_passives)
     - 4.58 MHz
     - 10.977 / 10.995 V/V
     - 47.7 / 48.6 dB
     - 75.4 / 53.2 deg
     - 88.4 deg
     - 0.3 / 4.2 mV
     - 15.6 nV/rtHz
     - 82.8 mV
   * - ss, 1.08 V, -20 C, fast passives (ss_cold_fast_passives)
     - 6.83 MHz
     - 11.003 / 11.010 V/V
     - 52.2 / 49.7 dB
     - 73.3 / 60.8 deg
     - 85.1 deg
     - 3.5 / 10.6 mV
     - 11.6 nV/rtHz
     - 32.2 mV
   * - ff, 1.32 V, 85 C, slow passives (ff_hot_slow_passives)
     - 3.64 MHz
     - 10.981 / 11.014 V/V
     - 48.5 / 45.7 dB
     - 78.6 / 66.3 deg
     - 87.6 deg
     - 7.7 / 11.0 mV
     - 15.6 nV/rtHz
     - 15.7 mV (vbn diode)

Gain across mismatch
--------------------

.. list-table::
   :header-rows: 1
   :widths: 24 22 18 18 12

   * - Corner
     - Samples
     - Gain at 0.10 V
     - Gain at 0.40 V
     - Sigma at 0.10 V
   * - ss_cold_high
     - 27 of 30 (3 found no operating point)
     - 10.955 to 11.062
     - 10.982 to 11.076
     - 0.19 %
   * - ff_hot_low
     - 30
     - 10.912 to 11.016
     - 10.945 to 11.050
     - 0.20 %
   * - ff_cold
     - 30
     - 10.948 to 11.054
     - 10.982 to 11.087
     - 0.20 %
   * - ss_hot_fast_passives
     - 30
     - 10.923 to 11.029
     - 10.941 to 11.048
     - 0.20 %
   * - ss_cold_fast_passives
     - 30
     - 10.949 to 11.055
     - 10.954 to 11.065
     - 0.20 %
   * - ff_hot_slow_passives
     - 30
     - 10.927 to 11.034
     - 10.960 to 11.062
     - 0.20 %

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
     - 0.835 us
     - 11.015 V/V
     - 0.744 mW
     - 24.8 uA
     - 0.16 %
     - 0.017 uA
   * - ff_hot_low
     - 0.833 us
     - 10.990 V/V
     - 0.605 mW
     - 14.2 uA
     - 0.12 %
     - 0.439 uA
   * - ff_cold
     - 0.835 us
     - 11.011 V/V
     - 0.752 mW
     - 28.0 uA
     - 0.13 %
     - 0.041 uA
   * - ss_hot_fast_passives
     - 0.818 us
     - 10.992 V/V
     - 0.598 mW
     - 11.5 uA
     - 0.13 %
     - 0.045 uA
   * - ss_cold_fast_passives
     - 0.817 us
     - 11.011 V/V
     - 0.594 mW
     - 12.3 uA
     - 0.06 %
     - 0.017 uA
   * - ff_hot_slow_passives
     - 0.840 us
     - 10.997 V/V
     - 0.755 mW
     - 17.8 uA
     - 0.49 %
     - stopped at 438 ns

What the crossings showed
-------------------------

The gain holds within 0.4 % of 11 V/V at both input common-mode ends at every
crossing, and every mismatch sample that ran lies between 10.912 and 11.087
V/V. Before the centre-tap driver the gain at 0.10 V sat at 10.801 V/V at
ff_cold and the gain at 0.40 V at 11.160 V/V at ff_hot_low, and the sign-off
configuration still holds both crossings as rows of their own
(gain_cm_low_ff_cold and gain_cm_high_ff_low).

Two figures miss. The start-up error at 0.10 V input reads 22.5 mV at
ss_cold_high and 21.4 mV at ff_cold against the 20 mV of the start-up row, and
both are static errors (the starts from the two rails agree within about 2 mV). The
driver takes up to 48 uA from the outputs at that input, and the CMFB, with
little DC gain, lets the output common mode fall 6 to 9 mV. The same row of our
own reads 20.5 mV at ss_cold in the CI run of 47c8d9a. It stands in the
pending list until the CMFB gets DC gain (design review R22 and R27). At
ff_hot_slow_passives the pdown transient stopped at 438 ns, at a clock edge
during the wake-up that precedes power-down ("timestep too small", trouble
with node en), so the power-down current there was not measured. It read
0.491 uA there on the circuit of commit 5112c9c, and 0.509 uA at the ff_hot
sign-off corner in the CI run of 47c8d9a. That run is listed as pending too.

The least saturation margin at ff_hot_low and ff_hot_slow_passives is 15 to
18 mV, in the vbn diode (xmdn1), the CMFB's replica diodes (xmrd) and its cmc
devices (xmcd), all long sink units in weak inversion at their nominal
current, as on the earlier circuit.

At ss_cold_high the decks' node sets for 1.32 V (the mean of ff_hot and
ss_cold_high) now lead ac, stb, startup, wakeup and pdown straight to the
operating point. stb_track and gain_cm reached it only through ngspice's
transient fallback, 3 of the 30 gain_cm mismatch samples found none, and the
noise deck found none either, so noise has no figure there. That stands in the
pending list under op_fallback.
