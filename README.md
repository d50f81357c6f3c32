# Meeda

Meeda is a power-gated baseband instrumentation amplifier for the I and Q paths
of a duty-cycled zero-IF receiver, on IHP SG13G2. It is a fully differential
difference amplifier (FDDA) closed by an rppd divider at R2/R1 = 10, so its gain
is 11 V/V. The input pair sees only the mixer's differential signal, and the
feedback pair sees the divider taps, so the mixer's output common mode need not
match ours. The divider's centre tap is driven so that the taps sit at the
input common mode, which keeps the two pairs at the same bias. Between receive slots the amplifier is powered down with its outputs
held at vcm, and a small sequencer brings it back in a fixed order within 2 us.

```
              +---------------------------- meeda (analog top) ---------------------------+
  inp ------->| vpp  meeda_fdda                                                            |
  inn ------->| vpn  stage 1: folded cascode, PMOS pairs A and B, crossed at the sums      |---+---> outp
              |      stage 2: NMOS common source per side, Miller cmim with rppd nulling  |---|-+-> outn
              | vnp <-- fbp -+                                                             |   | |
              | vnn <-- fbn -|--- meeda_gain: outp-R2-fbp-R1-mid-R1-fbn-R2-outn (rppd)  <---+-+
              |              |    mid driven to the input common mode below vcm          |
              |      cmc <---|--- meeda_cmfb: rhigh average of outp/outn against vcm   <---+-+
              |  vbp vbpc vbn vbnc <-- meeda_bias: 2.5 uA at iref, mirrors, gating        |
  vcm ------->|                                                                            |
  iref ------>|                                                                            |
              +--------------------^------------------^------------------^-----------------+
                                bias_en            cmfb_en            short_en
  en, clk -----------------------> meeda_seq (SystemVerilog, kit cells) ---------------> ready
```

## Signals

| Signal | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | amplifier and sequencer |
| inp, inn | input | common mode 0.10 to 0.40 V, up to 20 mV peak differential | mixer output |
| outp, outn | output | common mode at vcm | 1 pF to vss on each side (the next stage) |
| vcm | input | 0.35 V | common-mode reference and target of the power-down shorts |
| iref | input | 2.5 uA into the pin | bench reference current |
| en | input | CMOS, asynchronous | high to run, low to power down at once |
| clk | input | 8 MHz | sequencer clock, may keep running in power-down |
| ready | output | CMOS | high once the wake-up sequence has finished |

## Key parameters

Every row is held at the worst of the four corners unless it names one. The
corners are tt (1.20 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C)
and ff_hot (1.32 V, 85 C), with the slow and fast resistor and capacitor corners.

Every figure below comes from the sign-off run of commit 434020d
(`make build`, then `signoff run` on `signoff/meeda.toml` and
`signoff/meeda_core.toml`, in a fresh clone), with the CMFB's integrating path.
In that run the pdown bench at ss_cold stopped at a switching edge with vcm fed
through 1 kOhm, so the pdown bench now takes vcm from an ideal source, and its
figures come from `signoff sim signoff/meeda.toml pdown` at the four corners on
commit fa18bb8. The wakeup bench's vcm decoupling went from 1 to 10 pF after
that run, and a run of the later bench gave the same wake-up time and power
within 1 ns and 1 uW.
meeda_core (the FDDA and its CMFB) is simulated as extracted from its layout
(capacitance only). The bias bank and the gain network are hand-written
netlists with estimated wire loads, and the sequencer is synthesised kit cells.
Typ is the tt corner, and min and max span the four corners.
Offset, CMRR and PSRR come from the mismatch samples at tt.

| Parameter | Bench | Min | Typ | Max | Unit | Specification |
|---|---|---|---|---|---|---|
| Closed-loop -3 dB bandwidth into 1 pF | ac | 3.56 | 4.97 | 5.23 | MHz | at least 1.5 |
| Input-referred offset, sigma of 100 samples | offset | | 0.32 | | mV | at most 1.5 |
| Input-referred noise at 500 kHz | noise | 11.8 | 13.4 | 15.8 | nV/rtHz | at most 20 |
| THD, 20 mV peak at 100 kHz | thd | 0.029 | 0.033 | 0.038 | % | at most 0.5 |
| Gain after wake-up, 20 mV input | wakeup | 10.991 | 11.005 | 11.014 | V/V | 10.78 to 11.22 |
| DC gain at input common mode 0.10 V | gain_cm | 10.967 | 10.995 | 11.008 | V/V | 10.78 to 11.22 (own row) |
| DC gain at input common mode 0.40 V | gain_cm | 11.000 | 11.016 | 11.016 | V/V | 10.78 to 11.22 (own row) |
| DC gain at 0.10 V, 30 mismatch samples at tt and ff_hot | gain_cm | 10.903 | | 11.018 | V/V | 10.78 to 11.22, every sample (own row) |
| DC gain at 0.40 V, 30 mismatch samples at tt and ff_hot | gain_cm | 10.945 | | 11.038 | V/V | 10.78 to 11.22, every sample (own row) |
| Gain sigma at 0.10 V, 30 samples, tt and ff_hot | gain_cm | 0.188 | | 0.190 | % | at most 0.3 (own row) |
| DC gain at 0.10 V, ff, 1.32 V, -20 C | gain_cm | 11.001 | | | V/V | 10.78 to 11.22 (own row) |
| DC gain at 0.40 V, ff, 1.08 V, 85 C | gain_cm | | | 11.000 | V/V | 10.78 to 11.22 (own row) |
| Wake-up time, en to settled output | wakeup | 0.820 | 0.860 | 0.860 | us | at most 2 |
| Active power | wakeup | 0.605 | 0.687 | 0.770 | mW | at most 0.8 at tt |
| Power-down current, clock running | pdown | 0.016 | 0.033 | 0.514 | uA | at most 1 |
| Differential phase margin | stb | 75.3 | 76.1 | 78.6 | deg | at least 60 |
| Common-mode phase margin | stb | 50.8 | 60.3 | 64.7 | deg | at least 45 |
| Centre-tap driver phase margin, 0.10 V input | stb_track | 85.3 | 86.3 | 88.3 | deg | at least 60 (own row) |
| Output common-mode error 1 us after start from a rail | startup | 0.5 | 5.2 | 7.6 | mV | at most 20 |
| The same at 0.10 V input | startup | 4.2 | 8.2 | 9.5 | mV | at most 20 (own row) |
| Output common mode at zero input against vcm, 100 samples at tt | offset | -3.08 | | 4.67 | mV | -20 to 20, every sample (own row) |
| The same, sigma | offset | | 1.57 | | mV | at most 5 (own row) |
| CMRR at 100 kHz, least of 30 samples | cmrr | 62.5 | | | dB | at least 60 (stretch) |
| Input-referred PSRR at 100 kHz, least of 30 samples | psrr | 90.1 | | | dB | at least 45 (stretch) |
| Model bandwidth against the transistors | model | 2.2 | 3.0 | 3.3 | % | at most 15 |
| Sequencer testbench and reset test, failures | logic | | 0 | | | 0 |
| Sequencer routing violations, stock flow | flow | | 0 | | | 0 |
| Sequencer worst slack, slow corner, 5 % derate | flow | | 0.275 | | ns | at least 0 |
| Sequencer worst slack, fast corner, 5 % derate | flow | | 0.117 | | ns | at least 0 |

The worst corner is ss_hot for bandwidth and noise, ff_hot for the wake-up
time, the phase margins and the power-down current, and tt for the start-up
error at 0.25 V input. In the same run the DC loop gain is 47.2 dB
(differential, ff_hot) and 71.8 dB (common mode, ff_hot) at its lowest, and the
centre-tap driver's loop crosses over at 3.6 to 5.8 MHz. In
`signoff run signoff/meeda_core.toml` of the same sign-off run the bandwidth of the
core alone is at least 3.58 MHz, the worst LU.b distance 8.63 um and the least
wide-metal spacing margin 0.16 um.

The gain at the input common-mode ends (gain_cm) is a row of our own, held to
the specification's gain limits at 0.10 and 0.40 V at every corner, across 30
mismatch samples at tt and ff_hot, and at the two crossings where it came
closest to them before the centre-tap driver. Every locked transistor row is
met at every corner with the core extracted, and no deck of the run needed
ngspice's transient fallback to reach its operating point, except stb_track,
which the run notes as converged through the fallback. The CMFB's integrating
path holds the output common mode at zero input within -3.1 to +4.7 mV of vcm
over the offset bench's 100 mismatch samples (design review R22), and brings
the start-up error at 0.10 V input down from 20.5 to 9.5 mV at ss_cold. The
CMRR stretch row is met by 2.5 dB, because the driver also follows the input
common mode at 100 kHz (design review R28). The crossings of the specification's
ranges are in the Crossings document under `doc/`. The aims still missed and
the operating point that the decks' node sets do not reach at one crossing
stand in `signoff/pending` with their cause, their best figure and the
attempts made.

Five planted faults, each a patch in `tests/faults/` that sign-off applies to
a copy of the project, must each fail a row or check: pair B's drains crossed
(row gain_cm_low), one Miller capacitor unit a side left open (row
cm_stability), the CMFB integrator's preset driven by the wrong enable so that
it shorts the integrator in operation (row cm_offset_spread), a one-flop enable
synchroniser (row logic_bench), and the pairs' wells tied to vdd in the layout
(LVS of meeda_core). All five were caught in the sign-off run of commit
434020d. The Datasheet document under `doc/`, still drawn from the sign-off
run of commit 7a68154 before the CMFB's integrating path (listed in
`signoff/pending`), gives
the electrical characteristics with their curves, the mismatch statistics,
the wake-up timing and the model against the transistors at each corner.

## Wake-up

The sequencer gates the 8 MHz clock with en in the first cell that it meets,
passes the enable through a two-flop synchroniser and then counts the clock. It
releases the bias, then the common-mode feedback, then the output shorts, and
raises ready last. The bias bank carries a self-timed start-up boost for the
first 500 to 600 ns after bias_en, so that the sinks and tails are within about
1 % of their final current before cmfb_en rises. The timed run raises en while
the clock is low. The runs outside the rows (en just after a clock edge, en
toggled during the sequence, slow clock edges, bias settling) are kept in the
Recorded runs document under `doc/`.

| Event | Measured at tt | Latest |
|---|---|---|
| bias_en high | 157 ns | 250 ns |
| cmfb_en high | 532 ns | 625 ns |
| short_en low | 782 ns | 875 ns |
| ready high | 1782 ns | 1875 ns |

The times come from the wakeup bench at tt in the sign-off run of commit 7a68154, on
the extracted core.

While bias_en is high and cmfb_en still low, stage 2 is held as a diode
(transmission gates from each output to its stage-2 gate), so the outputs sit
near vcm behind the shorts instead of rising with the stage-2 loads. In the
wakeup runs of the sign-off run of commit 434020d the release step is 0.10 %
(tt) to 0.55 % (ss_hot) of the final output, and the peak vcm current 11.4 uA
(ss_hot) to 18.6 uA (tt), against the aims of 20 % and 40 uA. Behind the
shorts the outputs still move 210 to 346 mV from vcm before the release and
up to 421 mV after en falls (pdown at ss_hot, single-bench run on commit
fa18bb8; design review R25, open). The centre-tap driver starts
with cmfb_en, while the shorts still hold the outputs.

![Wake-up at tt, extracted core](doc/wakeup_tt.png)

The plot is drawn by `doc/plot_wakeup.py` from the `wakeup.raw` of the wakeup
bench at tt in the sign-off run of commit 7a68154, on the extracted core.

## Layout

meeda_core is drawn by `layout/draw_core.py` (gdstk, with the kit's PCells
generated one at a time through KLayout's Python) as a common-centroid unit
array: pairs A and B in one 2-D centroid with dummies, tails side by side,
sinks interdigitated, and the capacitors, resistors and stage 2 mirrored about
the centre line. The notes beside the layout script give the floorplan. The
core measures 214.2 by 217.6 um (46,645 um2 in LVS, sign-off run of commit 434020d),
against the plan's target of 40,000 um2. The drawing was reworked six times
from 66,536 um2, and the catch devices have since left it. The rest
would need smaller devices, so the target stands in `signoff/pending` as out of
reach with its best figure. Our own script, `layout/check_rules.py`, measures
the latch-up tie distance (LU.b) and the space beside wide metal on the same
GDS.

![meeda_core layout](doc/meeda_core_layout.png)

## Status of the views

| View | Status |
|---|---|
| Schematic | hand-written SPICE for every block; bias bank and gain network (divider, output shorts and centre-tap driver) with estimated wire loads |
| Layout | meeda_core drawn by `layout/draw_core.py`; the bias bank and gain network are not drawn |
| DRC | meeda_core clean in the kit's KLayout deck (`signoff run signoff/meeda_core.toml`) |
| LVS | meeda_core matches `circuits/meeda_core.sp` and its two subcircuits |
| Extraction | meeda_core, capacitance only; every row of both configurations runs on it |
| Own rule script | worst LU.b distance and least wide-metal spacing margin, rows of our own |
| Simulation | every locked transistor row has a bench and is met at every corner on the extracted core; our own start-up row at 0.10 V input is missed at ss_cold (pending) |
| Sequencer | synthesised onto the kit's cells at build time and simulated in transistors in the whole-circuit benches; its own self-checking testbench and reset test run in Icarus on the RTL and on the synthesised netlist (logic bench) |
| Routed logic | meeda_seq through the stock OpenROAD flow, routed and timed at the slow and fast corners with a 5 % derate (flow bench); the routed GDS is not kept |
| Python model | `model/`, fed by block runs of the extracted core, the bias bank and the gain network at each corner (model bench) |
| Datasheet | the Datasheet document under `doc/`, with its plots |

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command. It runs the benches at every corner and
  across mismatch and holds each figure to the locked limits. Only a run whose
  last line reads SIGNOFF PASS is signed off.
- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, and KLayout's Python
  module for the kit's PCells.
- Yosys with read_slang built in, for the sequencer.
- Icarus Verilog 13, for the sequencer's testbench. Icarus 12 leaves the kit
  flops' delayed inputs undriven, and the runner stops on that warning.
- OpenROAD-flow-scripts under `$FLOW_HOME`, with its ihp-sg13g2 platform.
- Python 3.11 with the packages in `requirements.txt` (numpy, spicelib, pytest,
  matplotlib, gdstk, klayout).

## Running

`make` synthesises the sequencer and runs the whole-circuit wake-up bench at tt,
printing its figures. `make test` builds everything from source (the gm/ID
tables, the sequencer netlist and the layout of meeda_core), runs the pytest
cases, prints the pending list and then runs `signoff run` on
`signoff/meeda.toml` and on `signoff/meeda_core.toml`. `bash .ci/run` installs what is missing and runs
`make test`. One bench at one corner runs with
`signoff sim signoff/meeda.toml BENCH --corner tt`. The op bench probes devices
by name, so it needs `--schematic`, and `--at incm=0.1` moves its input common
mode. `benches/crossings.toml` adds the crossing corners for single runs
(`signoff sim benches/crossings.toml ac --corner ff_hot_low`).

In the sign-off run of commit 434020d, `signoff run` on the two
configurations took 14 minutes 35 seconds and 27 seconds of wall time on 8
cores in a fresh clone, with other simulations sharing the machine. The pdown
bench stopped there at ss_cold (see above), and meeda_core ended SIGNOFF OPEN
with only its pending area goal open and the lock passing. The wake-up decks run with a 1 ns step limit
and the power-down decks with 5 ns, with a current tolerance of 1 nA and a
1 TOhm shunt on every node, which adds under 1 nA to the power-down current.
`make model` runs the model bench at the four corners, `make logic` the
sequencer's testbench and `make flow` the stock flow on its own, into
`build/flow`. `make records` runs the records too long for CI (the offset over
300 mismatch samples and THD against input amplitude), which are kept in the
Recorded runs document.
`make crossings` runs the shortest benches once at the six crossing corners,
outside CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: meeda_fdda, meeda_cmfb, meeda_bias, meeda_gain, the drawn cell meeda_core and the analog top meeda |
| `layout/` | the layout script of meeda_core and our own rule script |
| `rtl/` | the wake-up sequencer meeda_seq |
| `scripts/` | the sequencer's synthesis onto kit cells and its SPICE netlist writer |
| `benches/` | one ngspice deck a bench, and the crossing corners |
| `meeda/` | measurement code that reads ngspice raw files (offset, THD, settling) |
| `model/` | the Python model of the amplifier and its bench |
| `verif/` | the sequencer's Icarus testbench and its runner |
| `flow/` | the sequencer's configuration, constraints and script for the stock OpenROAD flow |
| `sizing/` | the gm/ID sweep, its generated tables and the sizing script |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest cases, their generated inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review, the design failures, the recorded runs and the plots |

## Design notes

The design follows the architecture with the fixes of its design review
(the Design review document under `doc/`). A few choices are worth knowing before reading the
netlists.

- The loop balances the two pairs' currents, not their voltages, so the gain
  is 11 gmA/gmB. Both pairs use the same units, and their tails are l=7u units
  placed side by side. A pair's gm/ID still rises with its drain voltage, by
  about 1 % per 150 mV, and the two pairs share the summing nodes. With the
  feedback pair at vcm and the input pair at 0.10 V their drain voltages
  differed by 0.25 V, and the gain there came out 1.3 to 1.8 % low.
- The centre-tap driver in meeda_gain therefore pulls the divider's centre tap
  (mid) down until the taps sit at the input common mode. It compares two
  small PMOS replicas, one pair on the inputs and one on the taps, and sinks
  up to 45 uA from mid, which the outputs supply through the divider. It only
  sinks, so with the input above vcm it idles and the taps sit at the output
  common mode, within 50 mV of the input. It runs while cmfb_en is high.
- The divider units are 3 x 11.3 um rppd (about 0.2 % of gain sigma), and a
  38 Ohm segment on each R2 centres the gain, which the finite loop gain
  leaves 0.2 to 0.7 % low over the corners.
- The folding sinks run near an inversion coefficient of 1, so that the
  summing nodes sit near 0.19 V at ff_hot and pair A stays saturated with its
  input at 0.10 V.
- When the outputs start at a rail, the centre-tap driver holds the taps near
  the input common mode, so pair B is not cut off and the outputs cannot
  latch there. The catch devices that did this job in earlier revisions took
  current from pair B in operation and moved the gain (design review R23), so
  they are gone.
- The common-mode loop has a feedback factor of 1, so the CMFB pair is
  degenerated to keep its crossover below 3 MHz. Its sense taps (senp, senn)
  are ports of meeda_core, joined to the outputs in the analog top, so that the
  stb bench can break both loops at the outputs of the extracted core.
- In power-down every path from vdd or vcm to vss passes through a PMOS with
  its gate at vdd or a short-channel NMOS with its gate at vss, because long
  sg13_lv NMOS devices leak at 85 C.
