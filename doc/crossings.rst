Crossings
=========

The corners of the sign-off run are the ends of each range taken together. The
crossings below take them apart: slow transistors with a high supply, fast
ones with a low supply, and the passives against the transistors. Their
corners are in ``benches/crossings.toml``, and each entry was run once, outside
CI, as ``signoff sim benches/crossings.toml ac gain_cm stb startup`` on the
circuit of commit ebfcc43 with meeda_core extracted. The input common-mode ends (0.10
and 0.40 V) are the gain_cm bench itself.

.. list-table::
   :header-rows: 1
   :widths: 22 12 18 16 16 12

   * - Corner
     - Bandwidth (ac)
     - Gain at 0.10 / 0.40 V (gain_cm)
     - DC loop gain dm / cm (stb)
     - Phase margin dm / cm (stb)
     - Start-up error (startup)
   * - ss, 1.32 V, -20 C, slow passives
     - 5.30 MHz
     - 10.827 / 10.994 V/V
     - no operating point
     - no operating point
     - 8.6 mV
   * - ff, 1.08 V, 85 C, fast passives
     - 4.43 MHz
     - 10.999 / 11.162 V/V
     - 47.8 / 54.6 dB
     - 75.1 / 51.6 deg
     - 2.1 mV
   * - ff, 1.32 V, -20 C, fast passives
     - 6.91 MHz
     - 10.802 / 10.999 V/V
     - 52.6 / 55.9 dB
     - 72.5 / 60.4 deg
     - 15.7 mV
   * - ss, 1.08 V, 85 C, fast passives
     - 4.48 MHz
     - 10.884 / 10.988 V/V
     - 48.4 / 55.4 dB
     - 74.9 / 50.2 deg
     - 7.6 mV
   * - ss, 1.08 V, -20 C, fast passives
     - 6.68 MHz
     - 10.856 / 10.973 V/V
     - 53.1 / 57.1 dB
     - 72.8 / 58.4 deg
     - 6.8 mV
   * - ff, 1.32 V, 85 C, slow passives
     - 3.60 MHz
     - 10.862 / 11.030 V/V
     - 49.0 / 51.2 dB
     - 78.1 / 64.8 deg
     - 8.7 mV

Every figure that ran meets its row. The gain at 0.10 V input is closest to
its limit at ff and -20 C (10.802 against 10.78, up from 10.790 before the
catch bias and the sink feed changed), and the gain at 0.40 V at ff, 85 C and
1.08 V (11.162 against 11.22). Neither corner is a sign-off corner. At ss,
-20 C and 1.32 V the stb deck found no operating point, gmin and source
stepping and the transient fallback included, so the loop is not shown there.
The op and noise benches and the whole-circuit transients were not run at any
crossing. These stand open in the pending list.
