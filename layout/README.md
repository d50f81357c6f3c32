# meeda_core layout

`draw_core.py` draws the FDDA and its common-mode feedback as one flat cell,
meeda_core, and writes `build/gds/meeda_core.gds` (`make layout`). It reads
every device's w, l and ng from `circuits/meeda_fdda.sp` and
`circuits/meeda_cmfb.sp`, so a resized unit or an added one needs no edit
here. Only the arrangement of the groups is written in the script, in
`arrangement()`. Each device is one of the kit's PCells (SG13_dev), generated
once through KLayout's Python and placed by gdstk. Gate contacts, wiring, wells,
taps and supplies are drawn by the script.

![meeda_core](../doc/meeda_core_layout.png)

## Floorplan

The groups are stacked from top to bottom as below. Every row is centred on
the core's vertical centre line, and the matched groups are mirrored about
it. A group of units longer than about 200 um is cut in order into several
rows, so the row counts follow the netlists. Rows sit directly on each
other's margins, with no further gap.

| Group | Contents |
|---|---|
| PMOS loads | stage-2 loads, top sources, PMOS cascodes, CMFB pair with the integrator's pair between its halves, small PMOS control devices and the steering pair |
| tails | the pair tails, A and B alternating, with the CMFB tail pairs, the replica source and the steering tail in the middle of the shortest rows |
| pairs | pairs A and B in one 2-D common centroid over two rows, a shorted dummy at each end |
| sinks | folding sinks, the two summing nodes interdigitated, dummies at the ends of every row, then the integrator's mirror, the steering return and the tail copy beyond the dummies |
| cmc sinks | cmc sinks interleaved with the CMFB diodes, then the cmc replica, dummies at the ends |
| stage 2 | NMOS cascodes, stage 2, clamps, the nulling and sense resistors, the degeneration resistor in the middle, small NMOS control devices at the ends |

The resistors are turned on their side, so that they are no taller than
the transistors beside them, and both heads come down to the band below.
The Miller, sense and integrator capacitors (cmim, between Metal5 and
TopMetal1) are laid over the stage-2 row and the lowest cmc-sink rows, mirrored about the
centre line and far from the pairs. Nothing but Metal5 and TopMetal1 is drawn
there, so the devices beneath keep their own wiring. Each bottom plate comes
down by a Metal5 strip, and each top plate by TopMetal1 onto a Metal5 island
below the plate, then through a via stack onto its track.

Each pair unit sits in its own n-well, tied with metal to its pair's common
source. The CMFB pair, the integrator's pair and the steering pair have
their own wells on their sources too. All
other PMOS devices sit in wells at vdd. A dummy has every terminal on its supply, so LVS drops it.
Its source and drain strips are tied up into its gate bar and on to the tap
strip above, so a row whose only supply pins are on dummies (the pairs) needs
no rail below it.

## Wiring

Each device brings its source and drain strips down in Metal1 to a band of
horizontal Metal2 tracks below its row, and its gate up through a contacted
poly bar to a second band above the row. Two nets share a track where their
spans leave 0.5 um between them. A net that appears in more than one band,
and every port, gets a vertical Metal4 trunk over the rows, in the free
column nearest the middle of its pins, and its tracks run only as far as that
trunk. Nets whose bands do not overlap share a column. A track meets its
trunk through Via2 and Via3 with a flat Metal3 pad, which keeps its space to
the pads on the neighbouring columns and tracks. Trunks are kept off the
supply straps and off the capacitors' via stacks.

Supplies never use the tracks. They drop through via stacks onto Metal3
rails below each row and over each row's tap strip, and the rails meet
Metal4 and Metal5 straps over the left ends of the rows. Where the row below
has a single tap strip on the same supply, a row's supply pins land on that
strip instead of a rail of their own. A substrate-tie ring surrounds the core
1 um outside the rows, and every NMOS row has a substrate strip of its own.
The ring's side strips stop short of the corners, and plain diffusion closes
the gaps, because the PCell's end contacts would otherwise come closer than
Cnt.b allows to the corner strips' contacts at some ring sizes. Ports are
labelled on their Metal4 trunks, and vdd and vss on their Metal4 straps.

## Checks

`signoff/meeda_core.toml` runs the kit's KLayout DRC, LVS against
`build/schematic/meeda_core.sp` (meeda_core.sp joined with its two
subcircuits at build time), capacitance extraction and the closed-loop
bandwidth bench on the extracted core. It also runs `check_rules.py`, our own
measurement of two kit rules on the same GDS:

| Figure | Rule | Limit |
|---|---|---|
| `lu_b_worst_um` | largest distance from N+ outside an n-well to a substrate tie (LU.b) | at most 20 um |
| `wide_space_margin_um` | least margin of the space beside a wide line against its rule | at least 0 |

The spacing rule is 0.22 um beside Metal1 wider than 0.3 um and 0.24 um
beside Metal2 to Metal5 wider than 0.39 um, over a parallel run above 1 um,
then 0.6 um where both width and run pass 10 um, and 5 um beside TopMetal2
wider than 5 um over a run above 50 um. Spaces more than 2 um above a rule
are not looked at, so the margin reads 2 um at most. Space between two parts
of one merged shape is not measured.

The script's cases are in `tests/cases/rules_*.gds`, written by
`tests/cases/make_rule_cases.py`.
