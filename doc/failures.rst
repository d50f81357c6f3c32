Design failures
===============

Each entry is something that did not work on the way, why, and what was
changed. They are kept so that the same slip is not made twice.
The figures come from single-bench runs of the schematic
(``signoff sim signoff/meeda.toml BENCH --corner CORNER``) at the corner named,
unless an entry names a scratch deck outside the project.

Wide single fingers lose current
--------------------------------

In a scratch deck at tt, a PMOS drawn as one finger of w=100u carried
0.67 uA where ten fingers of w=10u carried 2.2 uA at the same bias. The model's width binning does not
extend that far. Every finger is now 10 um wide or less, with ng for the
rest.

Stacked diodes left no room for vbpc
------------------------------------

Two stacked PMOS diodes above a cascoded NMOS mirror need more than 1.08 V at
ss_cold, and the op bench showed a margin of -164 mV. vbpc is now one
strong-inversion diode, and a short series switch takes the place of the
cascode so that the path is still blocked in power-down.

Static common-mode error of 43 mV
---------------------------------

The degenerated CMFB has only 60 to 90 uS of DC transconductance, so a sink
imbalance of 1 to 3 uA showed directly as output common-mode error in the
startup bench at tt.
A cascode replica in the vbnc stack now sets the sinks 20 mV below vbn, and
the cmc diode was made 3 % narrower to centre the loop. The error fell to
7 to 9 mV at every corner.

vbnc cascode out of saturation at ss_cold
-----------------------------------------

The vbnc stack stands about 0.78 V high at ss_cold, and its PMOS cascode had
-38 mV of margin. That branch now has no PMOS cascode.

Sinks near triode at ff_hot
---------------------------

With a 6 um stage-2 NMOS the stage-1 outputs sat at 0.425 V at ff_hot, 5 mV
from the sinks' saturation edge. Stage 2 went to 4 um, which raises its gate
voltage, and the summing nodes were moved up toward vbn. The sinks now have
55 mV of margin there.

PMOS cascode near triode at ss_hot
----------------------------------

The stage-1 PMOS cascode had 17 mV of margin at ss_hot. Narrowing the vbpc
diode made it worse (-24 mV). Widening the diode to 6.5 um gave 63 mV, with
68 mV or more on the top sources.

Input-pair noise above the budget
---------------------------------

At l=0.5u the kit's model gives the input devices about 1.8 times 4kT gm of
thermal noise, against the 2/3 the budget assumed. The pairs moved to l=1u
at four times the area (1.4 times 4kT gm), which took the ss_hot noise from
19.6 to 18.1 nV/rtHz.

Small-signal benches miss a reversed loop
-----------------------------------------

With pair B's drains crossed the differential loop is positive, yet the ac
bench still reported 11 V/V and 2.6 MHz. The operating point settles on the
unstable balance, and an ac analysis around it shows the same magnitude of
gain. Only a transient shows the latch (THD of 33 % at tt), so the planted
fault for this slip is aimed at the thd row.

Transient stopped at clock edges
--------------------------------

With a step limit of 1 or 2 ns the whole-circuit transients stopped with
"timestep too small" at a clock edge once the amplifier ran, and the node
named in the error changed with every small edit. A sine-derived clock, the
KLU solver, a 1 TOhm shunt on every node and a larger iteration limit did not
cure it reliably. A 0.25 ns step limit with the default solver did, at the
price of about ten minutes a corner for the wake-up and power-down benches.

A cut-short transient printed a zero
------------------------------------

After an aborted run the power-down deck printed ``i_pd_ua = 0``, which would
have read as a pass. Both whole-circuit decks now check the last time point
and that each figure is above zero, and quit with an error otherwise.

Power-down budget left out the sequencer's leakage
--------------------------------------------------

The plan gave the synchroniser and clock gate 0.4 uA at ff_hot. In a scratch
deck of the sequencer alone, the synthesised cells draw 0.68 uA there with
the clock running, because the
leakage of its other 26 cells (0.26 uA) was not in the budget. The pdown bench's
total of 0.77 uA still meets the limit, but with little margin (see the next entry).

Power-down current depends on the clock edge rate
-------------------------------------------------

With the clock squared up from a sine (about 0.5 ns edges at clk) the
power-down current at ff_hot was 1.002 uA, against 0.771 uA with a pulse
source through the same inverter pair. The difference is short-circuit current
in the clocked synchroniser flops and the clock gate. The bench keeps the
pulse source, and the sensitivity is listed as open. Gating the synchroniser's
clock with en as well would remove it.

Port labels beside their wires
------------------------------

The first drawing of meeda_core left vcm, vbpc, vbnc and vbc unmatched in
``signoff extract signoff/meeda_core.toml meeda_core``, because their labels
sat left of the M2 tracks that carry them, on no metal. Every port now gets an
M1 trunk in the channel, and its label is placed on that trunk.

Substrate ring corners and the capacitor top-plate via
------------------------------------------------------

``signoff run signoff/meeda_core.toml --only drc`` then found pSD.b at the four
corners of the substrate ring and TV1.d under each cmim's top-plate strap. The
ring's side strips stood 0.3 um from the top and bottom strips, which left their
pSD 0.24 um apart against 0.31 um, so they now abut. The TopMetal1 strap enclosed
its TopVia1 by 0.39 um against 0.42 um and was lengthened by 0.1 um. The next
run found M1.b notches where our own ring metal was drawn 0.1 um inside the
PCells' metal, so it now covers the strips' metal whole.

Short port trunks under the Metal1 minimum area
-----------------------------------------------

With the track pitch cut from 0.6 to 0.45 um and the trunks narrowed to
0.22 um, ``signoff run signoff/meeda_core.toml --only drc`` found M1.d on the
trunks of ports that meet only one band, which were 0.22 by 0.4 um
(0.088 um2 against 0.09). Every trunk now runs 0.3 um past its last track.

Core area above its target
--------------------------

With the frozen stage-1 sizes the drawn core measures 65,634 um2 in LVS
(``signoff run signoff/meeda_core.toml``), against a target of 40,000 um2.
The devices alone, dummies included, cover about 28,300 um2, of which the
sixteen l=7u tails take about 8,300 um2, so the target cannot be reached by
tighter wiring. Balancing the tail rows, a 0.45 um track pitch and supply pins
landed on the tap strip below brought the core down from 92,413 um2.

Finger width moved the vbn mirror by 12 %
-----------------------------------------

With the sinks as 9 um fingers and the vbn diode as 6.43 um fingers at the
same current per um, the sinks carried 0.424 uA/um against the diode's
0.379 uA/um, and the output common mode sat 47 mV high at ff_hot
(``signoff sim signoff/meeda.toml op --corner ff_hot --at incm=0.1``). The
model's narrow-width effect at l=2u is that large. The vbn diode, the vbnc
stack, the CMFB diodes and the cmc replica now use the sinks' own unit.

Catch devices leaked out of pair B
----------------------------------

With 40 uA per input device, pair B's common source rose to 0.67 V at
ff_hot while vbc stayed at 0.42 V, and the two catch devices took 4.1 uA of
pair B's 80 uA (same run as above). That current is lost to pair B's gm, so
it raises the gain. A narrower vbc diode cut it to 0.38 uA, which still left
the gain at ff_hot 0.4 % high (``gain_cm``), and then the amplifier
latched with both outputs near vdd at ss_cold, in a scratch copy of the
startup deck with the bias already settled at the start: pair B's tail fell
into triode before the catch devices conducted. The catch devices now sit in
the tails' well at vdd, so that their threshold is raised while sb is at its
operating point, and the vbc diode is w=8u. The leakage is 0.014 to
0.07 uA at ff_hot and the latch is gone at every corner.

Pair A loses gm near its saturation edge
----------------------------------------

With pair A 76 mV from saturation at an input common mode of 0.10 V, the
gain was still 10.79 V/V at tt against 10.96 V/V at 0.40 V
(``signoff sim signoff/meeda.toml gain_cm --corner tt``). The op bench
showed pair A at a gm/ID 1.9 % below pair B's, and a scratch sweep of the
pair unit showed that the model's gm/ID keeps rising by about 1 % per
100 mV of drain voltage up to 0.45 V. The gain at 0.10 V therefore depends
on pair A's drain voltage (about 0.19 V), not only on its margin. Longer
sinks, which sit lower on vbn, and a loop gain raised to 48 dB brought the
low end to 10.82 to 10.87 V/V. The summing nodes follow vbn, which tracks the
sinks' gate voltage rather than their saturation voltage, so at tt and ss
the sinks sit 110 to 210 mV from saturation where 30 mV would do, and pair A
gets none of that.

DC loop gain read above the dominant pole
-----------------------------------------

The stb bench read the DC loop gain at 10 kHz, close to the dominant pole
near 15 kHz, and reported 1 dB too little
(``signoff sim signoff/meeda.toml stb --corner ff_hot``, 41.9 against
42.9 dB). The sweeps now start at 10 Hz.

Loop gain short at ff_hot
-------------------------

The first redesign gave a DC differential loop gain of 42.9 dB at ff_hot
(same run). Each summing node saw 59 uS from the eighteen sink units, whose
Early voltage is only 1.5 V at l=2u and a drain voltage of 0.2 V, and stage 2
at l=0.13u has 70 uS of its own output conductance beside the divider's
91 uS. Sinks at l=4u, stage 2 at 90 uA and input pair units of w=120u give
48.1 dB.

More of each sink on cmc
------------------------

Ten of eighteen sink units on cmc would let the CMFB clear the stuck-high
state without the catch devices, but the larger cmc gate dropped the
common-mode phase margin to 34 deg at ff_hot
(``signoff sim signoff/meeda.toml stb --corner ff_hot``). The degeneration
needed to restore 58 deg left the loop so little DC gain that the static
output common-mode error spread over 31 mV across the corners (op at each
corner). The split stays at twelve units on vbn and six on cmc.

Heavier bias lines slow the start-up
------------------------------------

With the wider sinks and the longer tails, vbp carries about 10,800 um2 of
gate and vbn about 2,700 um2, against about 4,000 um2 and 500 um2 in the first
cut. With the first cut's bias bank, the startup row reads 370 to 734 mV at
1.1 us (``signoff sim signoff/meeda.toml startup --corner ss_hot``), and the
common mode settles to its static error only after 2 to 3 us. Tails at l=8u
made it worse: at ff_hot vbn had reached only 71 of its 176 mV at 1.1 us.
A scratch copy of the startup deck with bias_en high from the start gives
2.5 to 16.2 mV at 1.0 us, so the core itself settles in time. The same
lines slow the wake-up at tt from 1.01 to 1.89 us
(``signoff sim signoff/meeda.toml wakeup --corner tt``), which still meets
its limit with little to spare. The start-up boost in the bias bank is what
closes the startup row.

Ring contacts at the corners
----------------------------

After the catch devices moved into the tails' well, the core grew by a
fraction of a micron and ``signoff run signoff/meeda_core.toml --only drc``
found twelve Cnt.b errors (0.16 um against 0.18 um) where the substrate ring's
side strips abut its top and bottom strips. The ptap1 PCells place their
contacts from the strip's length, so at those lengths the end contacts of the
two strips came too close. The ring is now drawn on whole microns, and the same
run is clean.

Loop probe inside the extracted core
------------------------------------

The stb bench wired meeda_fdda and meeda_cmfb by hand so that its Tian probe
sat between the FDDA outputs and the CMFB sense resistors. Once meeda_core runs
extracted, those two subcircuits no longer exist in the simulation, and the
bench stopped with "unknown subckt" (``signoff sim signoff/meeda.toml stb
--corner ff_hot``). The CMFB sense taps are now ports of meeda_core (senp,
senn), joined to outp and outn in the analog top, and the probe sits between
the core's outputs and everything they drive. On the extracted core the
common-mode phase margin at ff_hot reads 53.9 deg, against 56.3 deg on the
schematic.

Transient divergence at clock edges
-----------------------------------

The whole-circuit transients needed a 0.25 ns step limit, and the node named
in the error changed with every edit. In a scratch copy of the first cut's
wakeup deck at tt a 1 ns limit ran through, while 2 ns stopped at the falling
clock edge at 1.375 us ("timestep too small, trouble with node iref"). The
cause is a nearly singular circuit matrix, which the kit's PSP model makes
fatal because, as compiled for ngspice, it has no per-iteration voltage
limiting. Three things left nodes with almost nothing to tie them down:

- nets with no capacitance besides the device charges: iref, every net of the
  synthesised sequencer and the bench's driver nets;
- the bench's clock and enable buffers, two kit inverters driven straight from
  ideal pulse sources. With them the DC operating point at ss_cold failed,
  gmin and source stepping included, and the transient fallback stopped at once;
- nodes between two off devices, here the idle boost cells after the boost.

At a clock edge Newton needs more than one iteration, and those nodes took
updates of many volts (the rppd units of the divider reported voltages beyond
their model's range). A scratch copy of the pdown deck with
``.option rshunt=1e10`` ran through at tt with a 5 ns limit where 2 ns had
failed, which points at the matrix and not at the edges.

The fix is in the circuit and the benches. The generator now writes a wire
estimate on every net of the sequencer, iref has one, the bench drives clk and
en through 1 kOhm with 1 ns edges, and the idle boost nodes get keepers. Pulling
those nodes to a rail in power-down as well added 0.2 uA at ff_hot, because
each stack then had the whole supply across one off device, so the keepers are
off there. With all of it the wakeup and pdown decks run with a 5 ns limit.

Boost switching disturbed the main bias lines
---------------------------------------------

The first start-up boost stopped its vbp sinks with a switch in their drains.
The sinks fell into triode and pulled their shared gate line, then nr, down by
27 mV, and the whole bank took 300 ns to recover (scratch copy of the
biaswake deck at tt). The boost cascodes on vbpc and iref moved those lines by
25 mV and tens of mV when the boost ended. The boost sinks now hang on a line
of their own (nb), are stopped at their gates after those are cut from nb, and
the boost cascodes have bias lines of their own (pcb, ncb). The boost
currents are cut a few ns after the ties open. Cut first, they let the boost
cells sag while still tied and pulled vbn 3 mV low at ss_hot.

Boost cells off their target
----------------------------

A boost cell only leaves no step if it settles on the main branch's voltage.
Three slips showed up as a standing offset while the boost was on
(``signoff sim signoff/meeda.toml biaswake`` at each corner). One PMOS of
four fingers fed 4 % more current than four devices of one finger, so boost
units repeat the main units exactly. A reference diode of one 1.5 um finger
against mirror fingers of 3 um raised every bias current by 13 %. The boost
sinks' cascode bias, a copy of the reference stack fed from vbq, runs short of
headroom at ss_cold and left the sinks 1.9 % light, so the main vbp feed now
shares that cascode bias and the nb line with the boost sinks.

Boost too weak for the revised tails
------------------------------------

After the stage-1 freeze vbp carries about 80 pF at tt and 96 pF at ss_cold
(small-signal scratch run), and an eight-fold boost left the tails 36 % off
at cmfb_en at ss_cold (biaswake). The boost cell is now sixteen times the
diode branch and lasts 500 to 600 ns. The tie between the boost cell and vbp
needed 240 um devices, because both are barely on with vbp near 0.53 V at
ss_cold. Held at vdd after the boost, the tie then leaked 0.2 uA into vbp at
ff_hot and moved the tails by 1.2 %, so bp is left to its own diodes.

Static common mode moved by the new bias bank
---------------------------------------------

The new feeds changed the ratio of sink to tail current by 1 to 3 %, and the
CMFB, with its low DC gain, turned that into a static output common-mode error
of 26 mV at tt, 48 mV at ss_hot and 64 mV at ss_cold
(``signoff sim signoff/meeda.toml op`` at each corner, against -2 to 9 mV
with the first bank). The startup row read 30 mV at tt and 52 mV at ss_hot.
At ss_cold the row reads 574 mV, because the outputs sit at the rail until
about 1 us after bias_en (see the next entry). A trim that made the vbn feed 1.3 % narrower than its unit and the nb feed
1 % wider gave -7 to 25 mV static and a startup row of 1.4 mV at tt, 18.7 mV
at ss_hot, 5.4 mV at ff_hot and 281 mV at ss_cold. With it, though, the wakeup
deck stopped at tt ("trouble with node iref" at 1.06 us) and the DC operating
point failed at ss_cold in wakeup and pdown, so it was taken back: the 5 ns
step limit still depends on luck, and the trim waits for a more robust step.

Outputs at the rail behind the shorts
-------------------------------------

With the boost, vbp and with it the stage-2 loads come up within about
100 ns of bias_en, while the stage-1 outputs start from their clamp at vss.
Stage 2 is then off, the loads pull both outputs toward vdd against the weak
shorts, and vcm carries 111 uA at tt and 137 uA at ff_hot
(``signoff sim signoff/meeda.toml wakeup`` at each corner). At ss_cold and
ss_hot the CMFB has not pulled the common mode back when the shorts open
(0.93 and 0.77 V), and at ss_hot the release step is 128 % of the final
output. This is not mended here: it needs stage 1 to hold its outputs up as
the loads arrive, or the loads to follow stage 1.

Start-up at ss_cold held by the catch bias
------------------------------------------

With the start-up boost, the startup row on the extracted core read 364 mV at
ss_cold (``signoff sim signoff/meeda.toml startup --corner ss_cold``). The
outputs reach the rail about 150 ns after bias_en and stay there for about
1 us. The taps then cut pair B off, and the catch devices turn on only once
its common source has risen to 1.05 V, where pair B's tail has 30 mV left and
carries a fraction of its current. The summing nodes then lose more than the
cmc sinks can give back, and y1 charges with about 1.5 uA. A vbc diode four
times wider (lower catch bias) together with the CMFB degeneration cut from
l=6u to l=4u and the vbn feed 1.7 % narrower gave 13.6, 9.8 and 7.1 mV at
ss_cold, ss_hot and ff_hot on the extracted core, at the cost of 0.55 uA of
catch current at ff_hot in operation. That variant was not kept, because the
startup transient at tt and the wakeup transients at tt and ss_cold then
stopped with "timestep too small" (see the next entry). Widening the catch
devices threefold alone changed nothing, and moving the vbc diode's well to
vdd made it worse (730 mV).

Whole-circuit transients at ss_cold on the extracted core
---------------------------------------------------------

On the extracted core the wakeup and pdown runs at ss_cold stop at their first
step (6.6 ps, "timestep too small", trouble with vvcm) with the committed
circuit (``signoff sim signoff/meeda.toml wakeup --corner ss_cold``). A 100 Ohm
source on vcm moved the failure into the operating point, and a 200 ns ramp of
vdd and vcm from zero let pdown run to 1.44 us before it stopped. The other
three corners run through. The cause is the same nearly singular matrix as in
the entry on the transient divergence, and it is not cured yet, so the rows
that these runs feed stand as not measured at ss_cold.

Current tolerance in power-down
-------------------------------

The real cause of the stopped whole-circuit transients was the default
absolute current tolerance of 1 pA. In power-down most branch currents of the
extracted core sit near a pA, so Newton kept failing the current test, cut the
step and stopped where a clock edge needed a few iterations. In a scratch copy
of the wakeup deck at tt, 1 us of the run took more than four minutes and did
not finish with the default, against 25 s with ``abstol=1e-10`` and 28 s with
a 1 GOhm node shunt. The tolerance alone was not enough everywhere. With
``abstol=1e-10`` the wakeup run at ss_cold stopped at 2.25 us ("trouble with
node clk"), and with ``abstol=1e-9`` the pdown run at ss_cold stopped at
1.88 us ("trouble with node iref"). A 2 ns step limit, ``trtol=1``,
``gmin=1e-11`` or a 1 TOhm node shunt each carried those runs through. The
whole-circuit decks now use ``abstol=1e-9`` with ``rshunt=1e12``. The shunt
adds under 1 nA in all (pdown at ss_cold reads 0.0341 against 0.0334 uA
without it), and wakeup and pdown then ran at all four corners
(``signoff sim signoff/meeda.toml wakeup pdown``). The stb deck uses the
tolerance alone, and its operating point at ss_cold converged with it.

Catch bias and sink trim, taken up again
----------------------------------------

With the transients converging, the lower catch bias (vbc diode w=32u) and the
vbn feed 1.7 % narrower, with the CMFB degeneration at l=4u, ran through at
every corner and gave a startup row of 24.4 mV at ss_cold and 20.2 mV at
ss_hot (``signoff sim signoff/meeda.toml startup``, extracted core). The
outputs were settled and high by the same amount from either rail, so that
was static error. A 2.7 % narrower feed centred it (-7.0 to 13.2 mV), but left
the common-mode phase margin at ff_hot at 46.9 deg (stb). With l=6u the margin
was 55.5 deg and the start from vdd at ss_cold had not settled at 1.1 us
(-76 mV). l=5u stays: 6.0, 15.4, 12.9 and 8.2 mV at tt, ss_cold, ss_hot and
ff_hot, and 51.7 deg at ff_hot.

Operating points only through the transient fallback
----------------------------------------------------

In the sign-off run of commit ebfcc43 every small-signal and DC deck on the
extracted core reached its operating point only through ngspice's transient
fallback, after Newton, gmin stepping and source stepping had failed. In a
scratch copy of the ac deck at tt neither a 1 nA current tolerance, nor
``itl1=1000``, nor 50 gmin and source steps, nor a 1 GOhm node shunt let the
direct methods converge, and each run gave the same bandwidth (4.925 MHz)
through the fallback. At ss, 1.32 V and -20 C the stb deck found no operating
point at all (see Crossings). Node sets written from converged operating
points (``scripts/write_nodesets.py``, one block a supply) mended it at the
four sign-off corners: no deck of the sign-off run of 3e69383 needed the
fallback. The crossing ss_cold_high still does (next note).

Stage 2 held as a diode behind the shorts
-----------------------------------------

To keep the outputs off the rail behind the shorts, stage 2 is now tied to its
own output through a switch from bias_en until cmfb_en, so that y1 and y2 wait
at the stage-2 gate voltage that the loads' current sets. With NMOS switches
alone the release step fell to 0.9 % at ss_hot but stayed at 136 % at ss_cold
(``signoff sim signoff/meeda.toml wakeup`` at each corner, extracted core).
There y1 sits at 0.58 V with a 1.08 V supply (op at ss_cold), where an NMOS
switch does not conduct, and the outputs still rose to 1 V. Transmission gates
(NMOS w=4u, PMOS w=8u) gave a release step of 0.06 to 0.9 % at all four
corners. The peak vcm current fell from 58 to 133 uA to 39 to 56 uA. In
power-down, though, the NMOS halves leaked from the shorted outputs into the
clamped y1 and y2, and with the gate's own leakage the power-down current at
ff_hot rose from 0.489 to 0.501 uA (``signoff sim signoff/meeda.toml pdown
--corner ff_hot``). At w=1u it reads 0.493 uA, and the PMOS halves carry the
hold where the NMOS ones are weak.

The rest of the vcm current had two causes. While the bias lines come up, vbn
leads vbp by about 20 ns, stage 1 pulls y1 and y2 down through the cascodes,
and the held outputs dip to 0.17 V at ff_hot and 0.2 V at tt. And when the
shorts opened, the switch gates' hard edge (0.05 ns at ff_hot) pushed their
channel charge into vcm as a 0.2 ns spike of 54 uA. The shorts are now
twice as long (10 to 26 kOhm at vcm over the corners, in a scratch op deck of
meeda_gain alone, against the plan's 3 to 20 kOhm), and their gates are
driven through 120 kOhm of rhigh. With NMOS halves of w=4u the peak vcm
current was then 35.8 uA at ff_hot and 40.9 uA at tt, and with w=1u it is
29.9 uA at ss_cold and 38.6 uA at tt, with a release step of 0.07 to 0.42 %.

Core area still above its target after the layout rework
---------------------------------------------------------

The drawing of meeda_core was reworked in the steps below without changing a
device, and the core still measures 45,777 um2 against the target of
40,000 um2. Each area is the LVS figure of
``signoff run signoff/meeda_core.toml --only lvs`` on that step's layout. Every
step kept the LVS match, the kit's DRC, LU.b (8.6 um at the end) and the
wide-space margin (0.16 um), and the ac row at ss_hot and the stb rows at
ff_hot on the extracted core (3.58 MHz, 75.5 and 51.0 deg at the end).

========================================================  ==========
Step                                                      Area (um2)
========================================================  ==========
starting point                                            67,700
nets share an M2 track, trunks share a channel column     65,011
capacitors over the stage-2 row, resistors on their side  56,363
Metal4 trunks over the rows instead of the channel        48,852
substrate ring 1 um from the rows, no rounding            47,737
rows stacked on their own margins, no 0.6 um gap          46,623
0.15 um under the lowest track of a row landing below     46,270
dummies tied up to their tap strip, no rail under pairs   45,777
========================================================  ==========

Two tries failed and were dropped. With 0.3 um between rows and the ring
still rounded to whole microns, the ring's side strips again put end contacts
too close to the corner strips' (Cnt.b), which the shortened side strips
later cured for any size. With 0.6 um instead of 0.8 um between units, DRC
gave 37 pSD.b errors. Moving the outn hold switch and the CMFB enable inverters
to the right-hand ends of their rows saved 97 um2 but lowered the
common-mode phase margin at ff_hot from 51.0 to 50.6 deg (stb), so it was
not kept.

The rest is set by the units and by what each row needs around them. The
widest row holds four of the 52 um tails, and the NMOS groups need six rows of
up to eleven 18 um units with their dummies, so 15 rows of 174 to 210 um
remain. Within the 210 x 210 um block of rows, the devices with their dummies
cover 23,900 um2 (the capacitors lie over them), of which the tails are
8,900 um2. The short rows leave 4,300 um2 free at their ends, and no whole unit
fits there without opening another row. The bands, tap strips and the spaces
between units take the other 15,900 um2, about 4.2 um of height in a row with
one gate net. Reaching 40,000 um2 would need all of the free space and another
1,500 um2 of band and tap area removed at once, or smaller tail units.

Bias wake-up bench behind the core's ports
------------------------------------------

Since the CMFB sense taps became ports of meeda_core, the biaswake bench had
still instantiated the core without them, and ngspice stopped on the netlist
("Too few parameters for subcircuit type meeda_core",
``signoff sim signoff/meeda.toml biaswake --corner tt``). Its settling figures
had therefore not been seen since then. The bench now joins the taps to the
outputs, as the analog top does.

Sink current off by more than 1 % at the CMFB release at ss_cold
----------------------------------------------------------------

With the bench running again, on the bias bank of commit 00fa462 the sink
probe at ss_cold was 1.38 % off its final current when cmfb_en rose, against
0.66, 0.77 and 0.005 % at tt, ss_hot and ff_hot, with the tail probe within
0.6 % everywhere (``signoff sim signoff/meeda.toml biaswake``, extracted
core). At ss_cold the boost lasts about 590 ns after bias_en, so it still
holds vbn at the release. In a scratch copy of the deck the sink current
swung by up to 2 % while both outputs rose to about 1.05 V behind the shorts
and came down again after the release, so the error follows the core's
common-mode excursion. A vbn boost cell of eight feed units with a tie twice
as wide held vbn about 1.5 % low for the last 80 ns before the release
instead (1.37 % at the release), and was not kept. This is not mended.

Bias bank above the power target
--------------------------------

The whole circuit drew 0.656 mW at tt after wake-up against a 0.6 mW target
(``signoff sim signoff/meeda.toml wakeup --corner tt``), and 132 uA of it went
to the bias bank. The nb line ran 40 uA, although after the boost only the
main vbp feed (20 uA) needs it, the vbq line ran 20 uA, and the cascode line
of the boost cells (pcb) ran its 10 uA in operation too.

The nb and vbq lines were first cut to one 10 uA unit each at the same current density.
Every vbq output and the vbp feed then ran 1.3 % high (a scratch operating
point of the biaswake deck at tt), because the vbq mirror's cascode, still
4 um wide, carried half its old current and lifted the mirror's drain. With
the cascode at half width the currents were back within 0.2 %. pcb now runs
only while feed is high, and the nb line's own cascode moved to vbpc, since
nb never steps. That gave 0.593 mW, a wake-up time of 0.862 us and a vcm peak
of 109.7 uA at tt, and the static output common mode moved by less than
0.3 mV at tt, ss_cold and ff_hot (op), so the vbn feed keeps its trim.

Whole-circuit transients stopped at a clock edge after the saving
-----------------------------------------------------------------

With the smaller vbq mirror, the pdown run at ff_hot stopped at 563 ns and
the wakeup run at ss_cold at 1.188 us, both at a rising clock edge during the
boost ("timestep too small", trouble with node iref,
``signoff sim signoff/meeda.toml pdown --corner ff_hot``). In scratch copies
of the two decks the old 4 um cascode, or a 40 fF wire estimate on iref, each
carried pdown through. The cascode costs the 1.3 % again, so iref now has
37 fF of cmim of its own. In the scratch copies pdown then gave 0.479 uA at
ff_hot and wakeup 1.414 us at ss_cold.

Bias bank saving withdrawn
--------------------------

With the stage-2 hold in place, the saving above broke two other figures. In a
scratch copy of the startup deck at ss_cold (extracted core, the sign-off
run's netlist), both copies' outputs rose to about 1.08 V during the boost,
as before, but after the boost vbp came back slowly through the single nb
unit, the start from vdd undershot to 0.15 V and was still -66.7 mV off at
1.1 us, against the row's 20 mV. The wakeup run at tt stopped at a clock edge
at 938 ns ("trouble with node clk", ``signoff sim signoff/meeda.toml wakeup
--corner tt``), and a scratch copy with ``gmin=1e-11`` that ran through
gave 0.593 mW but a peak vcm current of 54.5 uA at the end of the boost,
against the aim of 40 uA. Two smaller savings were tried in the same startup
copy: the nb line at two units with the vbq and pcb savings kept read
19.3 mV (static, settled by 1.1 us), and with only the vbq and pcb savings
22.3 mV. Each bias line's density moves the vbp feed and with it the static
output common-mode error at ss_cold, which sits near 17 mV without any saving.
The bias bank is back at its earlier sizes (0.656 mW and 37.9 uA at tt in a
scratch copy of the wakeup deck), and the power target stays open with these
three attempts. A saving would first need the common-mode error at ss_cold
trimmed away from its limit.

Start-up row met only through the transient fallback
----------------------------------------------------

The startup row read 15.4 mV at ss_cold in the sign-off run of ebfcc43, but
that deck's operating point had converged only through ngspice's transient
fallback, which ignores ``.ic``, so the copy meant to start from vdd started
near 0.1 V. With the node sets the operating point converges and the copy
starts from vdd, and the row read 22.8 mV at ss_cold
(``signoff sim signoff/meeda.toml startup --corner ss_cold``, extracted
core). In a scratch copy of the deck both copies' outputs rise to vdd during
the boost, because the stage-2 loads come on with vbp while stage 1 is still
at its clamp, and come down when the boost ends. Their fall pulls vbp down by
about 4 mV through the loads, the vbp line (about 80 pF on a 20 uA diode)
then recovers over 200 to 400 ns, and the output common mode follows vbp at
about 25 mV per mV. Two changes were tried in the same copy. Holding stage 2
as a diode until the boost ends (cmfb_en gated by the boost inside the bias
bank) kept the outputs off the rail but moved the common-mode step after the
boost, when vbp is no longer tied, and gave 29.1 mV. A boost of half the
length gave 91.2 mV without the hold and 15.2 mV with it, which needs a new
port between the bias bank and the drawn core. The main vbp branch at twice
its current (40 uA, four diode units) gave 0.3 and 9.3 mV with no new port,
and that is the fix. It costs about 24 uW (0.683 mW at tt,
``signoff sim signoff/meeda.toml wakeup --corner tt``).

The wider branch raised the power-down current at ff_hot from 0.493 to
0.506 uA (pdown), through its short cascode, which stands off the whole
supply with its gate at vss. A switch like the boost cell's, at the same
density and with its gate on ``on``, makes the branch a stack of three off
devices in power-down. With it pdown reads 0.490 uA at ff_hot and the startup
row 15.1 mV at ss_cold. A cascode of twice the length instead (l=0.26u at
twice the width) moved the main branch off the boost cell's level and gave
51.5 mV at ss_cold.

Clock-edge stops at a 2 ns step
-------------------------------

After the layout rework the wakeup run at ss_cold stopped at the rising clock
edge at 1.688 us ("trouble with node clk",
``signoff sim signoff/meeda.toml wakeup --corner ss_cold``). In scratch copies
of that run ``itl4=100`` and the trapezoidal method still stopped, while a
1 ns step limit, a 100 GOhm node shunt and ``gmin=1e-11`` each ran through.
The shunt and gmin add leakage to the power-down current, which has little
room at ff_hot, and the 1 ns run took 197 s against 197 s for a 2 ns run of
the same circuit that got through, so the wake-up decks now use 1 ns.

Main vbp cascode inside triode at the ss corners
------------------------------------------------

With the power-down switch above it, the main vbp branch's cascode (xmocp)
sat 54.5 mV inside triode at ss_cold and 22.7 mV at ss_hot, and 126.9 mV clear
at tt (``signoff sim signoff/meeda.toml op --schematic``). The switch's source
sits near vbp, so the body effect leaves it little drive: it took 77 to 86 mV
at w=8u. Its sinks (xmop) meanwhile had 125 to 234 mV to spare, because the
cascode bias ncb came from a 1 um device at 2.5 uA/um.

Fix: the switch at three fingers (about 40 mV) and the ncb device at w=4u
(ncb about 60 to 85 mV lower). The cascode now has 32.2 mV at ss_cold,
82.8 mV at ss_hot and 236.2 mV at tt, and the sinks 55.5 mV at ff_hot. The
sinks then stood 60 mV lower, and their Early effect took 1.8 to 2.7 % of the
branch current. vbp rose by 2.3 mV at tt and the static output common mode by
32 mV, and the startup row read 42.9 mV at ss_cold and 39.3 mV at ss_hot. The
sink units (and the boost cell's, so that the two branches still match) are
2.3 % wider, which gives the current back: startup reads 8.3, 6.3, 5.4 and
8.2 mV at tt, ss_cold, ss_hot and ff_hot
(``signoff sim signoff/meeda.toml startup``), against 10.7, 15.1, 8.0 and
12.8 mV before.

The boost cell's switch was first widened alike, with its driver. That added
9.3 and 3.7 nA of static leakage at ff_hot (an operating point of the
power-down state with the clock stopped, in a scratch copy of the pdown deck)
and the pdown row read 0.504 uA. With the lower ncb the boost cascode should
stand about 5 mV clear of triode at ss_cold (ncb 59 mV lower against the 54.5
mV it lacked), an estimate that was not measured during the boost, and the
startup and wake-up figures above and below hold with it, so the switch keeps
its width: pdown reads 0.491 uA at ff_hot
(``signoff sim signoff/meeda.toml pdown --corner ff_hot``).

vcm current at wake-up at the cold, high-supply crossings
---------------------------------------------------------

At the crossings ff, 1.32 V, -20 C and ss, 1.32 V, -20 C the peak vcm current
at wake-up read 50.5 and 47.0 uA against the plan's 40 uA
(``signoff sim benches/crossings.toml wakeup --corner ff_cold``). A scratch
copy that wrote the vcm current showed the peak 50 ns after bias_en: the
boosted vbn line reached its level in about 30 ns while vbp was still 80 mV
above its own, so the sinks came up before the loads and pulled both outputs
to 0.18 V behind the shorts, which were at their strongest there. Fix: the
shorts at w=0.3u and l=1.5u in place of w=0.45u and l=1u, 2.25 times weaker
with the same gate area and so the same channel charge at opening (w=0.3u
alone gave 39.9 uA). The peak now reads 30.7 uA at ff_cold, 26.9 uA at
ss_cold_high, 21.4 uA at tt and 12.9 uA at ss_hot (38.0 uA at tt before), the
release step 0.060 % at tt and 0.359 % at ss_hot, and the
wake-up time 0.839 us at tt (``signoff sim benches/crossings.toml wakeup
--corner tt,ss_hot,ff_cold,ss_cold_high``).

Operating point at the ss_cold_high crossing
--------------------------------------------

The decks choose their node sets by supply, and at 1.32 V the sign-off corner
is ff_hot. At ss, 1.32 V and -20 C those values are far from the operating
point (vbp 0.90 V at ff_hot against 0.77 V, vbn 0.16 against 0.30 V, in the
op bench on the schematic core), and in ``make crossings`` ac, noise,
gain_cm and startup reached it only through the transient fallback, while the
stb deck found none. Three attempts on the 1.32 V block:

1. ff_hot's values alone (commit d4360d6): stb without an operating point.
2. The mean of ff_hot and ss_cold_high (commit 5112c9c): the same.
3. Node sets only on the nets where the corners of one supply agree within
   50 mV (54 of 94 nets at 1.32 V and 69 at 1.08 V, in a working copy):
   ac went through the fallback at ff_hot, ss_cold, ss_hot and
   ss_cold_high, and stb at ss_cold. Withdrawn.

In a scratch copy of the ss_cold_high stb run with the 1.08 V block in place
of the 1.32 V one, the operating point converged at once (DC loop gain 54.2
and 53.1 dB, phase margins 77.5 and 69.3 deg, dm and cm), and so did the ac
deck with the 1.08 V or the 1.2 V block. The circuit has its operating point
there; the decks cannot choose node sets by temperature or process, since
ngspice's ``.if`` sees parameters only. The item stays in the pending list.
In a run of the offset deck at ss_cold outside sign-off, 12 of 100 mismatch
samples also went through the fallback; the sign-off run holds offset at tt,
where none did.

Gain at the low input common mode set by pair A's drain voltage
---------------------------------------------------------------

Across mismatch the gain at 0.10 V input left the specification's window in 7
of 30 samples at tt (design review R21), because its nominal value already sat
1.3 to 1.8 % below the gain at 0.40 V. At tt with 0.10 V input the op bench gave
pair A a gm/ID of 24.01 /V against 24.42 /V for pair B, and a scratch sweep of the
pair unit at a fixed 10 uA showed gm/ID rising steadily with drain voltage (24.04
at 0.2 V, 24.42 at 0.45 V, 24.58 at 0.65 V, l=1u at 27 C), with no flat part to
move into. The pairs share the summing nodes, so their drain voltages differ by
the input common mode against vcm. Longer or wider pair units only cut the slope
by about a third.

Three ways round it were tried in a scratch copy
(``signoff sim benches/crossings.toml gain_cm --schematic`` at the four corners
and three crossings):

1. Tails with a lower Early voltage, so that tail A's larger drain voltage at low
   input would give back the lost gm. Tails of l=3u and of l=4u (the vbp diode's
   own unit) raised the low end by 0.2 to 0.4 % only, and l=1u broke the mirror
   ratio to vbp and gave 12.06 V/V.
2. An ideal source holding mid, the divider's centre tap, at the input common
   mode less a tenth of its distance to vcm, so that the taps sit at the input
   common mode. The low end rose to 10.93 to 10.97 V/V, but the high end at
   ff_hot went to 11.27 and at ff, 1.08 V, 85 C to 11.68 V/V: with the taps at
   0.40 V the catch devices on pair B's source conducted.
3. The same with the catch devices off (vbc at vdd): 10.93 to 10.98 V/V at both
   ends everywhere, the rest being the finite loop gain.

The fix is a small driver on mid in the gain network (the centre-tap driver), the
catch devices retired, and a 38 Ohm trim on each R2 that centres the gain.

First centre-tap driver too slow to break the start-up latch
------------------------------------------------------------

The first transistor driver ran its replica pairs at 1 uA of tail and a 1 pF
Miller capacitor. At DC it held the taps within 2 to 5 mV of the input common
mode, but with the catch devices gone the startup row read 427 mV at tt and
701 mV at ss_hot from vdd (scratch copy, ``signoff sim benches/crossings.toml
startup --schematic``). The sink's gate slewed at about 0.5 V/us, so the taps
stayed near vdd for a microsecond, pair B was cut off and the outputs latched
high as in design review R1. A 4 uA tail, a 0.49 pF capacitor and a sink twice as
wide (40 um, about 200 uA with the outputs at vdd) brought the row to 2.1 to
17.7 mV over the four corners and three crossings, with the driver's loop at 85
to 88 degrees of phase margin (stb_track).

Start-up operating point with the driver unbiased
-------------------------------------------------

The startup deck holds cmfb_en high from the start, so the first centre-tap
driver was enabled while the bias was still off. Its gate node and the replicas'
common source then floated, and in ``signoff run signoff/meeda.toml`` the
startup deck at ss_cold reached its operating point only through the transient
fallback, which ignores ``.ic``: the copy meant to start from vdd started at
0.08 V and the row read a meaningless 3.9 mV. The driver now runs only while
bias_en and cmfb_en are both high, and its replicas' common source is pulled to
vss while it is off. The startup deck's node sets no longer set the inputs,
since the deck also runs at 0.10 V input. The start from vdd at ss_cold then
converges directly at both input common modes
(``signoff sim signoff/meeda.toml startup --corner ss_cold``, extracted core).

Planted pair-B fault left no tone at ss_hot
-------------------------------------------

With the centre-tap driver in place, the planted fault that crosses pair B's
drains still latched the outputs, and the THD bench read 62.7, 88.3 and 15.4 %
at tt, ss_cold and ff_hot, but at ss_hot the outputs stayed pinned and the THD
measurement found no tone at 100 kHz (fundamental 34 uV). A run that gives no
value is not a catch, so the fault stopped counting. The DC sweep of gain_cm
settles on the unstable balance with the sign turned, -11.07 to -11.12 V/V at
all four corners (a scratch clone with the patch applied,
``signoff sim signoff/meeda.toml gain_cm``, extracted core), so the fault is now aimed at the
gain_cm_low row, a short bench.

en timed against the clock gate in the flow
-------------------------------------------

With the stock constraint template's clocked input delay on every input, the
flow gave en a clock-gating check on the clock gate's enable pin (about
-37 ns of hold slack). Clock-tree repair put in 158 hold buffers and stopped
at its buffer limit (RSZ-0060). en is now bounded only by a one-period
maximum delay with the clock latency ignored, and has no hold check, because
it has no timing relation to clk.

Stock final step hung
---------------------

The stock flow's final report hung in its image save after a timing pin of
the clock tree's dummy load was found with no net (GUI-0111). The flow script
now stops at the routed design and extracts and times it itself. The clock
tree is built without dummy loads, whose floating outputs the extraction
cannot annotate.

Model runs slowed by DC changes in one deck
-------------------------------------------

The model's first block deck changed DC source values after its first
operating point, and every later analysis then went through gmin stepping
(2 min 47 s at tt). The block runs are now two decks, one for the loop with no
DC change and one for the unit devices fed with the loop deck's levels, about
15 s a corner.

Gain network alone without an operating point
---------------------------------------------

Started from zero, the gain network on its own went singular at ss_hot before
gmin stepping found its operating point. The model's deck now sets the
chain's inner nodes to the output level and the taps to the input level.

Output capacitance read twice too high
--------------------------------------

The model first read the output node's capacitance as Im(Y)/w in the middle
band, which gave 2.9 pF at tt, because the Miller path leaves a term
gm2 G1/(w^2 Cc) there. It now fits the whole half-circuit admittance, which
gives 1.35 to 1.48 pF over the corners.

Two layout builds at once broke each other
------------------------------------------

With two planted faults that both rebuild the layout, the faults check ran two
``make layout`` at the same moment, and one stopped while the kit's PCell
package loaded (``FileNotFoundError`` on ``via_stack_code_pre.py``). The
package writes and removes fixed file names in the temporary folder. Eight
builds started together failed 9 times in 24. The layout script now gives each
build a temporary folder of its own, and 24 such builds all passed.

Integrator wound up at start-up
-------------------------------

The CMFB's first integrating path had its tail on vbp, so it kept integrating
for the 500 ns that the startup bench holds the outputs near a rail, while the
fast pair was cut off. The startup figure at ss_cold went from -7 to -18 mV.
The integrator's tail is now a 1:60 copy of the d1 diode current, so it stops
whenever the fast pair is cut off.

Floating integrator nodes lost the start-up operating point
-----------------------------------------------------------

The integrator's nodes floated while bias_en was low, and the startup deck at
ss_cold then reached its operating point only through the transient fallback,
which ignores the deck's initial conditions. The integrator is now preset
while either enable is low, the steering tail's gate is held at vdd in
power-down, and the node sets were regenerated with the new nets.

Integrator mirror at the edge of saturation
-------------------------------------------

The integrator's first NMOS mirror (8u/8u) had 3 mV of margin at ff_hot in the
op bench. At 2u/10u it has 68 mV.

Outputs far from vcm at the mode changes
----------------------------------------

The wakeup and pdown benches now print how far each output moves from vcm
while the shorts are closed. In the sign-off run of commit 434020d the
outputs move 210 mV (ff_hot) to 346 mV (ss_cold) from vcm between the enable
edge and the release, and the pdown bench, with vcm fed through 1 kOhm in that
run, read 232 to 424 mV (ss_hot) after en falls, with 0.33 to 1.01 us back
to within 10 mV. The aim of the design review (R25) is 100 mV. The outputs
dip while the bias comes up, then sit at stage 2's gate-source voltage while
stage 2 is held as a diode, and after en falls the stage-2 loads run on until
vbp is pulled up. A rework of the boost timer, the vbp pull-up and the hold is
not in the circuit yet.

vcm behind a reference resistance
---------------------------------

With vcm fed through 1 kOhm alone, the pdown transient stopped at a switching
edge at ff_hot (timestep too small on vcm). With 1 pF of route added it
stopped at ss_cold (on vcm), and with 10 pF of decoupling at ff_hot (on clk). The wakeup benches keep the 1 kOhm with 10 pF of
decoupling. The pdown benches take vcm from an ideal source again.
