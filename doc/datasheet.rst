Meeda datasheet
===============

Meeda is a power-gated, fully differential instrumentation amplifier for the I
and Q baseband paths of a duty-cycled zero-IF receiver, on IHP SG13G2. It is a
fully differential difference amplifier (FDDA) closed by an rppd divider at
R2/R1 = 10, so its gain is 11 V/V. The input pair sees only the source's
differential signal, so the mixer's output common mode (0.10 to 0.40 V) need
not match the output common mode, which is set by the vcm pin. Between receive
slots en is taken low. The amplifier then draws under 1 uA with its outputs
held at vcm, and a small sequencer brings it back, settled, within 2 us of
en rising.

.. code-block:: text

                +------------------------------ meeda ------------------------------+
    inp ------->| pair A   meeda_fdda: folded cascode, NMOS common-source stage 2,  |---+---> outp
    inn ------->|          Miller cmim with rppd nulling on each side               |---|-+-> outn
                | pair B <-- fbp, fbn --- meeda_gain: R2, R1, mid, R1, R2 (rppd) <------+-+
                |                         centre tap driven to the input level      |   | |
                | cmc <------------------ meeda_cmfb: rhigh average against vcm <-------+-+
                | bias lines <----------- meeda_bias: 2.5 uA at iref, gating        |
    vcm ------->|                                                                   |
    iref ------>|                                                                   |
                +--------------^--------------------^--------------------^----------+
                            bias_en              cmfb_en              short_en
    en, clk -----------------> meeda_seq (kit standard cells, 8 MHz) ---------------> ready

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 30 44

   * - Pin
     - Direction
     - Level
     - Use
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - one supply for the amplifier and the sequencer
   * - inp, inn
     - input
     - common mode 0.10 to 0.40 V
     - differential input, up to 20 mV peak for the THD figure
   * - outp, outn
     - output
     - common mode at vcm
     - 1 pF to vss on each side (the benches add 0.2 pF for the next stage)
   * - vcm
     - input
     - 0.35 V
     - common-mode reference, and the level the outputs are held at in power-down
   * - iref
     - input
     - 2.5 uA into the pin
     - reference current, sunk by an NMOS diode
   * - en
     - input
     - CMOS, asynchronous
     - high to run, low to power down at once
   * - clk
     - input
     - 8 MHz
     - sequencer clock, may keep running or stop in power-down
   * - ready
     - output
     - CMOS
     - high once the wake-up sequence has finished

Operating range
---------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Input common mode
     - 0.10
     - 0.25
     - 0.40
     - V
   * - Differential input, peak
     -
     -
     - 20
     - mV
   * - Load, each output to vss
     -
     - 1
     -
     - pF
   * - vcm
     -
     - 0.35
     -
     - V
   * - iref
     -
     - 2.5
     -
     - uA
   * - clk
     -
     - 8
     -
     - MHz

The source drives each input through 1 kOhm in the benches.

Electrical characteristics
--------------------------

Every figure in this section comes from the sign-off run of commit 7a68154
(``signoff run signoff/meeda.toml`` in a fresh clone), with meeda_core
simulated as extracted from its layout (capacitance only), the bias bank and
the gain network as hand-written netlists with estimated wire loads, and the
sequencer as synthesised kit cells. Min and max span the four corners, and typ
is tt (1.20 V, 27 C). The other corners are ss_cold (1.08 V, -20 C), ss_hot
(1.08 V, 85 C) and ff_hot (1.32 V, 85 C), each with the matching resistor and
capacitor corner. Unless a row says otherwise the input common mode is 0.25 V,
each input is driven through 1 kOhm, and each output carries 1.2 pF.

.. list-table::
   :header-rows: 1
   :widths: 34 8 8 8 10 16 16

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Bench
   * - Closed-loop gain after wake-up, 20 mV DC input
     - 10.991
     - 11.005
     - 11.014
     - V/V
     - 10.78 to 11.22
     - wakeup
   * - DC gain, input common mode 0.10 V
     - 10.968
     - 10.996
     - 11.008
     - V/V
     - 10.78 to 11.22
     - gain_cm
   * - DC gain, input common mode 0.40 V
     - 10.999
     - 11.018
     - 11.018
     - V/V
     - 10.78 to 11.22
     - gain_cm
   * - Closed-loop -3 dB bandwidth into 1 pF
     - 3.58
     - 4.98
     - 5.24
     - MHz
     - at least 1.5
     - ac
   * - Input-referred noise at 500 kHz
     - 11.8
     - 13.4
     - 15.8
     - nV/rtHz
     - at most 20
     - noise
   * - THD, 20 mV peak at 100 kHz
     - 0.029
     - 0.033
     - 0.038
     - %
     - at most 0.5
     - thd
   * - Differential phase margin
     - 75.3
     - 76.2
     - 78.6
     - deg
     - at least 60
     - stb
   * - Common-mode phase margin
     - 53.8
     - 65.0
     - 71.2
     - deg
     - at least 45
     - stb
   * - Differential DC loop gain
     - 47.3
     - 50.4
     - 53.5
     - dB
     -
     - stb
   * - Common-mode DC loop gain
     - 46.3
     - 47.2
     - 48.1
     - dB
     -
     - stb
   * - Centre-tap driver phase margin, input common mode 0.10 V
     - 85.2
     - 86.1
     - 88.1
     - deg
     - at least 60
     - stb_track
   * - Active power
     - 0.594
     - 0.673
     - 0.755
     - mW
     - at most 0.8 at tt
     - wakeup
   * - Power-down current from vdd and vcm, clock running
     - 0.016
     - 0.032
     - 0.509
     - uA
     - at most 1
     - pdown
   * - Output common-mode error 1 us after a start from either rail
     - 2.7
     - 10.0
     - 10.0
     - mV
     - at most 20
     - startup
   * - The same at input common mode 0.10 V
     - 4.7
     - 14.5
     - 20.5
     - mV
     - at most 20 (missed)
     - startup

The worst corner is ss_hot for the bandwidth and the noise, and ff_hot for the
phase margins, the power-down current and the lowest gain. The start-up error
at 0.10 V input is a row of our own and is missed at ss_cold by 0.5 mV,
because the centre-tap driver draws up to 48 uA from the outputs at that input.

Two crossings outside the four corners are held as well. At ff, 1.32 V and
-20 C the DC gain at 0.10 V input is 11.002 V/V, and at ff, 1.08 V and 85 C
the DC gain at 0.40 V is 11.000 V/V. The other crossings are in the Crossings
document.

.. image:: gain_frequency.png

.. image:: noise_density.png

The noise figure is the small-signal ``.noise`` analysis of the running
amplifier, with the source resistors noiseless and the rppd divider
included. The sequencer is not part of that deck. Once ready is high its counter's
clock gate closes, and only the first clock gate and the synchroniser still
see the 8 MHz clock.

Mismatch
--------

The mismatch runs use the kit's ``_mismatch`` model sections with fixed
seeds, in the same sign-off run of commit 7a68154, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 44 12 12 12 10 10

   * - Parameter
     - Least
     - Sigma
     - Greatest
     - Unit
     - Samples
   * - Input-referred offset at tt
     - -0.76
     - 0.27
     - 0.58
     - mV
     - 100
   * - DC gain at 0.10 V input, tt
     - 10.942
     - 0.198 %
     - 11.049
     - V/V
     - 30
   * - DC gain at 0.10 V input, ff_hot
     - 10.915
     - 0.197 %
     - 11.019
     - V/V
     - 30
   * - DC gain at 0.40 V input, tt
     - 10.963
     -
     - 11.064
     - V/V
     - 30
   * - DC gain at 0.40 V input, ff_hot
     - 10.954
     -
     - 11.056
     - V/V
     - 30
   * - CMRR at 100 kHz, tt
     - 60.4
     -
     - 120.6
     - dB
     - 30
   * - Input-referred PSRR at 100 kHz, tt
     - 84.6
     -
     - 104.0
     - dB
     - 30

The offset limit is a sigma of 1.5 mV, and every gain sample must lie within
10.78 to 11.22 V/V. CMRR (at least 60 dB) and PSRR (at least 45 dB) are stretch
figures. The CMRR is lowest at 0.25 V input, where the centre-tap driver
follows the input common mode at 100 kHz and turns the R1 mismatch into a
differential tap signal.

.. image:: offset_histogram.png

Over 300 samples at tt (``make records``, the Recorded runs document) the
offset sigma is 0.309 mV, and the model's estimate at tt is 0.306 mV.

The output common mode across mismatch is not held by a row yet. In the
drawn-core revision the offset bench's 100 samples at tt put it -11.8 mV from
vcm on average with a sigma of 18 mV (design review, third round, R22), because
the degenerated CMFB has little DC gain. The aim is a sigma of 5 mV with every
sample within 20 mV of vcm.

Wake-up and power-down
----------------------

en rising starts the wake-up. The clock gate opens, a two-flop synchroniser
takes en into the clock domain, and a counter on the gated 8 MHz clock
releases the bias, the common-mode feedback and the output shorts in turn,
then raises ready. The bias bank carries a self-timed start-up boost, so that
the sinks and tails are near their final current before cmfb_en rises. The
shorts are weak transmission gates, so the amplifier already drives most of
its output against them, and their release is a small step.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Event after en
     - tt
     - Four corners
     - Latest
   * - bias_en high
     - 157.0 ns
     - 156.9 to 157.5 ns
     - 250 ns
   * - cmfb_en high
     - 532.2 ns
     - 532.0 to 532.7 ns
     - 625 ns
   * - short_en low (outputs released)
     - 782.1 ns
     - 782.0 to 782.6 ns
     - 875 ns
   * - output within 1 % of final
     - 834.9 ns
     - 813.9 to 843.7 ns
     - 2 us (the specification's limit)
   * - ready high
     - 1782.1 ns
     - 1782.0 to 1782.6 ns
     - 1875 ns

The times come from the wakeup bench (20 mV DC input, en rising while clk is
low) in the sign-off run of commit 7a68154. The latest event times are those of
the sequencer's count when en has just missed a clock edge. Raising en while clk is high gives the synchroniser a
short first pulse, so the sequence then starts one clock earlier or later.
Both are correct, and the sequencer's testbench accepts either one. In the
same wakeup runs the release step is 0.13 % (ss_cold) to 0.51 % (ss_hot) of the
final output, the output common mode just before the release is 343.5 to
359.4 mV, and the largest current drawn from vcm after cmfb_en is 11.8 uA
(ss_hot) to 19.5 uA (tt). The vcm source must supply that current.

.. image:: wakeup_tt.png

en falling powers the amplifier down at once. It clears every flop
asynchronously, which turns the bias and the CMFB off and closes the shorts,
and it closes the clock gate in the first cell that clk meets, so nothing
toggles in power-down whether the clock runs or stops. Every path from vdd or
vcm to vss then passes through a device held off. With the clock running, the
pdown bench reads 0.016 uA (ss_cold) to 0.509 uA (ff_hot) from vdd and vcm
together, of which 10 to 39 nA come from vcm (sign-off run of commit 7a68154).
The current drawn from vcm while the outputs return to vcm after en falls is
not printed by a bench yet. The design review (third round, R25) saw the
outputs rise to 0.66 V behind the shorts with 9.7 uA from vcm, and 0.54 us
back to within 10 mV.

en must be low at power-up. en low is the sequencer's only reset, so a part
that powers up with en high starts from unknown flop states until en has
fallen once.

The sequencer's own testbench runs in Icarus on the RTL and on the
synthesised netlist, with five fixed seeds, en edges at eight phases of the
clock and at every step of the sequence, and the clock stopped and restarted
in power-down. It made 524,632 checks with no failure (logic bench, sign-off
run of commit 7a68154). Routed by the stock OpenROAD flow, the sequencer has no
routing violation, and its worst slack with a 5 % derate is 0.275 ns at the
slow corner and 0.117 ns at the fast one, both hold (setup slack is 98.6 and
99.4 ns). The platform has one extraction rule set, so both corners are timed
with nominal wire RC.

Model against the transistors
-----------------------------

The Python model in ``model/`` takes its parameters from block runs that the
model bench makes at each corner on the same netlists as the benches. The
open-loop response of the extracted core in its loop gives the two stages'
transconductances, output resistances and the output node's capacitance, a
run of the gain network alone gives the divider ratio and its tap
resistance, and single unit devices at the bias bank's levels give the gm,
current and noise behind the offset and noise estimates. The Miller capacitor
and nulling resistor are one simulated kit unit times the unit count of the
netlist. The model then solves the closed-loop -3 dB frequency from the
two-stage loop gain with its Miller zero, nulling resistor, folding pole and
divider pole.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 17

   * - Figure (model / transistors)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Bandwidth (MHz)
     - 4.83 / 4.98
     - 5.09 / 5.24
     - 3.49 / 3.58
     - 4.52 / 4.67
   * - Bandwidth error (%)
     - 3.1
     - 2.9
     - 2.3
     - 3.3
   * - Loop crossover (MHz)
     - 3.66 / 3.68
     - 3.97 / 3.98
     - 2.78 / 2.80
     - 3.34 / 3.36
   * - Differential phase margin (deg)
     - 77.2 / 76.2
     - 78.3 / 77.3
     - 79.3 / 78.6
     - 76.2 / 75.3
   * - Noise at 500 kHz (nV/rtHz)
     - 13.2 / 13.4
     - 11.7 / 11.8
     - 15.6 / 15.8
     - 15.1 / 15.3
   * - Offset sigma (mV)
     - 0.31 / 0.27
     - 0.31
     - 0.30
     - 0.30
   * - Wake-up (us)
     - 0.93 / 0.83
     - 0.93 / 0.82
     - 0.99 / 0.81
     - 0.94 / 0.84

The model figures and the transistors' bandwidth, crossover, phase margin and
noise come from the model bench in the sign-off run of commit 7a68154. The
transistors' offset is the offset bench's sigma over 100 samples at tt, and
their wake-up the wakeup bench's, in the same run. The bandwidth is held
within 15 % of the transistors at every corner (row model_bandwidth). The
closed-loop gain and the DC loop gain are read from the same open-loop run as
the transistors' own, so they agree by construction and are not listed. The
model's noise is an estimate from the unit devices' and the divider's
``.noise`` densities. Its wake-up time is a bound, the release time plus a
whole output step settling into 1 % with the closed-loop time constant,
because the shorts already hold the outputs within 0.5 % of their final value.

Layout
------

meeda_core (the FDDA and its CMFB) is drawn by ``layout/draw_core.py`` as a
common-centroid unit array and measures 214.2 by 212.2 um (45,487 um2 in LVS).
It is clean in the kit's KLayout DRC deck and matches its schematic in LVS
(``signoff run signoff/meeda_core.toml`` in the sign-off run of commit
7a68154). In the same run our own rule script gives a worst latch-up tie
distance of 8.63 um against 20 um (LU.b) and a least wide-metal spacing margin
of 0.16 um. The bias bank, the gain network and the sequencer are not drawn.

.. image:: meeda_core_layout.png

What is not met or not covered
------------------------------

These are listed in ``signoff/pending`` with their best figures.

- The start-up error at 0.10 V input is 20.5 mV at ss_cold against 20 mV.
- The output common mode across mismatch is not held to its aim yet (R22).
- The core area is 45,487 um2 against a target of 40,000 um2.
- The active power is 0.673 mW at tt against a design target of 0.6 mW (the
  limit of 0.8 mW is met).
- The differential DC loop gain at 0.10 V input falls to 43.7 dB at ff_hot,
  against a design target of 48 dB.
- At ss, 1.32 V, -20 C some decks reach their operating point only through
  ngspice's transient fallback, and the noise deck finds none.

The gain, bandwidth and phase figures are small-signal and DC results of the
transistor netlists. Extraction covers meeda_core only, and capacitance only.
