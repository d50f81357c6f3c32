Crossings
=========

The corners of the sign-off run are the ends of each range taken together. The
crossings below take them apart: slow transistors with a high supply, fast
ones with a low supply, and the passives against the transistors. Their
corners are in ``benches/crossings.toml``, and each entry was run once, outside
CI, as ``signoff sim benches/crossings.toml BENCH --corner CORNER`` on the
committed circuit with meeda_core extracted. The input common-mode ends (0.10
and 0.40 V) are the gain_cm bench itself.

.. list-table::
   :header-rows: 1
   :widths: 22 14 18 18 28

   * - Corner
     - Bandwidth (ac)
     - Gain at 0.10 / 0.40 V (gain_cm)
     - DC loop gain dm / cm (stb)
     - Phase margin dm / cm (stb)
   * - ss, 1.32 V, -20 C, slow passives
     - 5.33 MHz
     - 10.815 / 10.982 V/V
     - 54.5 / 52.2 dB
     - 76.5 / 71.8 deg
   * - ff, 1.08 V, 85 C, fast passives
     - 4.53 MHz
     - 10.853 / 11.000 V/V
     - 48.0 / 53.7 dB
     - 74.9 / 54.0 deg
   * - ff, 1.32 V, -20 C, fast passives
     - 6.94 MHz
     - 10.790 / 10.987 V/V
     - 52.7 / 54.8 dB
     - 72.4 / 63.3 deg
   * - ss, 1.08 V, 85 C, fast passives
     - 4.51 MHz
     - 10.863 / 10.964 V/V
     - not run
     - not run

Every figure that ran meets its row. The gain at 0.10 V input is closest to
its limit at ff and -20 C (10.790 against 10.78), which no sign-off corner
covers, so that case should become a row. The corners ss at -20 C with fast
passives and ff at 85 C with slow passives were not run, nor were the op,
noise and startup benches or the whole-circuit transients at any crossing.
These stand open in the pending list.
