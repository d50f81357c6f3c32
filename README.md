# Meeda

Meeda is a power-gated baseband instrumentation amplifier for the I and Q paths
of a duty-cycled zero-IF receiver, on IHP SG13G2. It is a fully differential
difference amplifier (FDDA) closed by an rppd divider at R2/R1 = 10, so its gain
is 11 V/V. The input pair sees only the mixer's differential signal, and the
feedback pair sees the divider taps, so the mixer's output common mode need not
match ours. Between receive slots the amplifier is powered down with its outputs
held at vcm, and a small sequencer brings it back in a fixed order within 2 us.

```
              +---------------------------- meeda (analog top) ---------------------------+
  inp ------->| vpp  meeda_fdda                                                            |
  inn ------->| vpn  stage 1: folded cascode, PMOS pairs A and B, crossed at the sums      |---+---> outp
              |      stage 2: NMOS common source per side, Miller cmim with rppd nulling  |---|-+-> outn
              | vnp <-- fbp -+                                                             |   | |
              | vnn <-- fbn -|--- meeda_gain: outp-R2-fbp-R1-mid-R1-fbn-R2-outn (rppd)  <---+-+
              |      cmc <---|--- meeda_cmfb: rhigh average of outp/outn against vcm   <---+-+
              |  vbp vbpc vbn vbnc vbc <-- meeda_bias: 2.5 uA at iref, mirrors, gating    |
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

Every figure below comes from the schematic (hand-written netlists with
estimated wire loads, the sequencer as synthesised kit cells), in the sign-off
run `signoff run signoff/meeda.toml` made by `bash .ci/run` in a fresh clone
of commit 8691b27, and again of 2eceec2 with the same figures. Typ is the tt corner, and min and max span the four corners.
Offset, CMRR and PSRR come from the mismatch samples at tt.

| Parameter | Bench | Min | Typ | Max | Unit | Specification |
|---|---|---|---|---|---|---|
| Closed-loop gain after wake-up | wakeup | 10.91 | 10.91 | 10.95 | V/V | 10.78 to 11.22 |
| Closed-loop -3 dB bandwidth into 1 pF | ac | 2.41 | 3.21 | 3.41 | MHz | at least 1.5 |
| Input-referred offset, sigma of 100 samples | offset | | 0.60 | | mV | at most 1.5 |
| Input-referred noise at 500 kHz | noise | 13.5 | 15.4 | 18.1 | nV/rtHz | at most 20 |
| THD, 20 mV peak at 100 kHz | thd | 0.048 | 0.048 | 0.051 | % | at most 0.5 |
| Wake-up to 1 % of final output | wakeup | 0.90 | 1.01 | 1.17 | us | at most 2 |
| Power-down current, vdd and vcm | pdown | 0.31 | 0.38 | 0.77 | uA | at most 1 |
| Active power | wakeup | | 0.39 | | mW | at most 0.8 at tt |
| Differential phase margin | stb | 84.5 | 84.6 | 85.8 | deg | at least 60 |
| Common-mode phase margin | stb | 66.2 | 73.3 | 78.6 | deg | at least 45 |
| Output common-mode error 1 us after start from a rail | startup | 7.5 | 8.1 | 8.9 | mV | at most 20 |
| CMRR at 100 kHz, least of 30 samples | cmrr | 84.0 | | | dB | at least 60 (stretch) |
| Input-referred PSRR at 100 kHz, least of 30 samples | psrr | 91.1 | | | dB | at least 45 (stretch) |

The worst corner is ss_hot for bandwidth, noise and wake-up, ff_hot for
power-down current and both phase margins. The op bench, which has no row,
gives a least margin from saturation of 85 mV over all devices and a supply
current of 327 uA at tt (`signoff sim signoff/meeda.toml op --corner tt`).
The model, the sequencer's own bench and its OpenROAD flow are not built yet,
so their rows stand open in `signoff/pending`.

## Wake-up

The sequencer counts the 8 MHz clock after a two-flop synchroniser and releases
the bias, then the common-mode feedback, then the output shorts. The table
gives the times after the enable edge from the whole circuit in transistors
(`signoff sim signoff/meeda.toml wakeup --corner tt`, schematic), against the
latest times that the synchroniser allows.

| Event | Measured at tt | Latest |
|---|---|---|
| bias_en high | 247 ns | 250 ns |
| cmfb_en high | 622 ns | 625 ns |
| short_en low | 872 ns | 875 ns |
| output within 1 % of final | 1008 ns | 2000 ns (specification) |
| ready high | 1872 ns | 1875 ns |

![Wake-up at tt](doc/wakeup_tt.png)

The plot is drawn by `doc/plot_wakeup.py` from that run's `wakeup.raw`. Note
that the output is still held near zero when the shorts open, because the bias
lines take several hundred nanoseconds to settle. The release is therefore a
full 220 mV step rather than the small one the plan aimed at, and the peak
current into vcm is 72 uA at tt. The wake-up still meets its limit at every
corner, and the point stays open in `signoff/pending`.

## Status of the views

| View | Status |
|---|---|
| Schematic | hand-written SPICE for every block, with estimated wire loads |
| Simulation | every locked transistor row has a bench, see the table above |
| Layout | not drawn yet |
| Extraction | not done yet |
| DRC | not run, there is no layout yet |
| LVS | not run, there is no layout yet |
| Sequencer | synthesised onto the kit's cells at build time and simulated in transistors |
| Python model | not written yet |

Every figure so far comes from the schematic. What is still open, and why,
is listed in `signoff/pending`, which the sign-off run prints.

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command. It runs the benches at every corner and
  across mismatch and holds each figure to the locked limits. Only a run whose
  last line reads SIGNOFF PASS is signed off.
- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`.
- Yosys with read_slang built in, for the sequencer.
- Python 3.11 with the packages in `requirements.txt` (numpy, spicelib, pytest).

## Running

`make` synthesises the sequencer and runs the whole-circuit wake-up bench at tt,
printing its figures. `make test` builds everything from source (the gm/ID
tables and the sequencer netlist), runs the pytest cases of the measurement
code and then `signoff run signoff/meeda.toml`. `bash .ci/run` installs what is
missing and runs `make test`. One bench at one corner runs with
`signoff sim signoff/meeda.toml BENCH --corner tt`.

The whole of `bash .ci/run` took 11 to 12 minutes of wall time on 8 cores
(56 to 60 CPU minutes) for commits 8691b27 and 2eceec2. The wake-up and power-down benches take about
ten minutes a corner each, because their transient steps are held to 0.25 ns.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: meeda_fdda, meeda_cmfb, meeda_bias, meeda_gain, the meeda_core wrapper and the analog top meeda |
| `rtl/` | the wake-up sequencer meeda_seq |
| `scripts/` | the sequencer's synthesis onto kit cells and its SPICE netlist writer |
| `benches/` | one ngspice deck a bench |
| `meeda/` | measurement code that reads ngspice raw files (offset, THD, settling) |
| `sizing/` | the gm/ID sweep, its generated tables and the sizing script |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases, their generated waveforms in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review of the plan and the design failures met on the way |

## Design notes

The design follows the architecture with the fixes of its design review
(`doc/design_review.rst`). A few choices are worth knowing before reading the
netlists.

- The loop balances the two pairs' currents, not their voltages, so the gain
  is 11 gmA/gmB. Both pairs use the same units and their tails are long devices
  placed side by side.
- When the outputs start high the divider cuts pair B off. Two catch PMOS on
  pair B's common source then carry its tail current into both summing nodes,
  so the folded common-mode current stays put and the amplifier can't latch.
- The common-mode loop has a feedback factor of 1, so the CMFB pair is
  degenerated to keep its crossover below 5 MHz.
- The output shorts are weak (3 to 20 kOhm) on purpose. The amplifier drives
  its output behind them before they open, so the release is a small step.
- In power-down every path from vdd or vcm to vss passes through a PMOS with
  its gate at vdd or a short-channel NMOS with its gate at vss, because long
  sg13_lv NMOS devices leak at 85 C.
