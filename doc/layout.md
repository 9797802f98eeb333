# Layout

The cells of release 1.0 are drawn by Magic Tcl scripts in layout/, each
reading build/ka_dpa/sizes.tcl and nothing else. Every device is the kit's
SG13_dev PCell made by `klayout -zz` (layout/pcells.py) into build/pcells/,
read into Magic after `gds readonly true` and placed with `getcell`. The
routines for rectangles, vias, stacks, pins and net names are shared by all
cell scripts (layout/common.tcl). `signoff run` holds each drawn cell to
the kit's DRC deck and to LVS with sizes. `make` also holds each drawn cell
to the space beside wide lines on Metal1 to Metal5 (layout/wide_space.py,
rules M1.e, M1.f, Mn.e and Mn.f), which the kit's deck does not report
where both lines are wide (README, section Known issues). The divider is
described in the note Divider; this note covers the two stages.

## Stages

layout/carrier.tcl and layout/peaking.tcl set the stage and draw it with
layout/stage.tcl. A stage is a row of cascode units inside one ptap ring.
Each unit is its Nx = 8 CB device over its four Nx = 2 CE devices, with its
share of the CB base decoupling (cap_cmim CCBk, the stage's 2 pF over its
units) beside the CB device. The schematic gives every unit its own middle
node (midk) and its own decoupling cap, as drawn.

![Carrier stage](views/carrier_floorplan.png)

![Peaking stage](views/peaking_floorplan.png)

Both pictures are rendered headless by layout/render.py (`make views`) from
the GDS of `make` of 2026-12-21 on commit 05b66f6. The octagons are the
IND keep-outs that the inductor2 PCell draws, 30 um around each coil.

- **Row.** The CE emitters are strapped on a common ground: each emitter
  bar runs out on Metal2 into the 1 um gap beside its device and down a
  Metal3 and Metal4 strap to the ground bus along the bottom of the row
  (Metal1 to Metal4). A Metal4 band over the emitter bars joins the
  straps and the caps' bottom plates. The Metal2 over the CE collectors,
  which joins them to the CB emitter, begins 0.24 um above the npn13G2's
  own Metal2 emitter bar, which is 1.555 um wide (rule M2.e). The CE
  bases leave downwards to a Metal1 bias bus, which changes to Metal2 to
  cross the ring. The straps run beside the devices rather than over
  them, because every fF at the bias node detunes the stage input (see
  Extracted against schematic).
- **CB base.** A Metal1 bus under the CB device's base strip leads to a
  3 um stack on its right, which meets its cap's top plate on TopMetal1.
  The caps' top plates are joined by a TopMetal1 bar (cb).
- **Collector.** Each CB collector rises through a stack to a TopMetal2
  bus over the row, which ends at L2's pin.
- **Ends.** L1, the stabiliser (R1 under C1) and Cin stand at the left
  end, L2 and the supply cap C3 at the right end. Both spirals stand above
  the row with their pins facing down, so no device lies inside their
  keep-outs. A lead changes layer below the pin box, because a two-turn
  inductor2 ends on TopMetal1 and a one-turn one on TopMetal2, and the
  kit's LVS deck reads any other metal inside the IND marker as part of
  the coil.

| cell | units | size, um | area, um2 | ring, um | HBTs |
|---|---|---|---|---|---|
| carrier | 3 | 292.2 x 207.6 | 60658 | 134.6 x 34.0 | 15 |
| peaking | 6 | 365.0 x 167.1 | 60981 | 229.2 x 27.9 | 30 |

The size is Magic's bounding box and the area signoff's figure
(signoff run of 2026-12-21 on commit 05b66f6).

### Pins

Every port is a labelled pin on metal in the top cell.

| port | layer | where |
|---|---|---|
| in | TopMetal2 | left edge, at the bar from L1's pin over Cin |
| out | TopMetal2 | the collector bus at L2's pin |
| vcc | TopMetal1 | C3's top plate under L2's supply pin |
| bias | Metal2 | left end of the bias bus, beside C1 |
| cb | TopMetal1 | right end of the CB bar, inside the ring's right side |
| gnd | Metal2 | left end of the ground bus |

## Extraction

Our own extraction (Makefile, section LAYOUT AND EXTRACTION) replaces each
spiral by a two-pin stand-in on the metal its pins are drawn on, runs
Magic's `extract all`, and writes each spiral back as an inductor2 with its
measured w, s, d and turns. Magic reads an npn13G2's emitter window as a
layer joined to no metal and finds one emitter whatever the device's Nx, so
extract.tcl lists the net of the metal over each window and writeback.py
mends every card to its true emitter net, the drawn emitter count and the
drawn le and we. netlist_check.py holds the result to the drawn devices.

spiral_check recomputes all four stage spirals from their drawn polygons.
The peaking stage's L1 was first a one-turn coil of 2 um metal and 91 um
diameter, where the current-sheet expression gave 17.7 % more than the
tool's and failed its 8 % limit. The stage sizing now refuses a coil whose
two expressions part by more than 4 %, and L1 is a two-turn coil of
28.7 um (design review row 65).

| spiral | w, s, d, um | turns | sized, pH | tool, drawn | current sheet |
|---|---|---|---|---|---|
| carrier L1 | 2, 2.11, 31.71 | 2 | 300.47 | +0.01 % | -0.55 % |
| carrier L2 | 6, 2.11, 68.31 | 2 | 603.25 | +0.01 % | -0.61 % |
| peaking L1 | 2, 2.11, 28.67 | 2 | see `make` | within 2 % | within 8 % |
| peaking L2 | 3, 2.11, 37.79 | 2 | 345.26 | +0.00 % | -0.59 % |

## Leads

Magic extracts no inductance, so the stage's own wired run puts back the
leads that carry RF current to ground, each from its drawn geometry
(build/layout/STAGE_wires.txt, written by the layout script). A lead of
several segments is one series L and R, the sum of its segments, each
computed as a strip over the substrate at the height of its layer. A via
stack is written as a strip of its height on its top layer. The figures
are one unit's, from `make` of 2026-12-21 on commit 05b66f6.

| lead | segments | carrier L, pH | carrier R, ohm | peaking L, pH |
|---|---|---|---|---|
| emitter straps (gnd toward midk, all four CE devices) | four 5.8 um Metal3-4 straps 3.5 um wide in parallel | 0.63 | 0.018 | 0.63 |
| CB base to its cap and back to ground (cb toward midk) | 9.6 um Metal1 bus 1.58 um wide, 5.4 um stack, 2.4 um TopMetal1 3 um wide, 14.5 um Metal4 return | 8.95 | 0.77 | 8.95 |
| collector to L2 (out toward midk) | 4.3 um Metal1, 10.2 um stack, the bus to L2's pin on TopMetal2 6 um wide, and the units' shared leg up to the pin | 68 to 115 | 0.26 to 0.42 | 200 to 241 |

The collector bus is long because L2's pins face down at the right end of
the row, and each unit's share of the shared leg is written as the leg's
length times the units.

## Tap ring

layout/tap_ring.py reads a stage's GDS and passes only when one closed ring
of ptap contacts encloses every HBT, with no gap between neighbouring
contacts wider than 12 um, and its Metal1 is on the net labelled gnd. The
12 um is rule LU.d1 of the SG13G2 layout rules (section 7.2.2, Additional
Rules for Substrate and NWell Ties): a tie's Activ may reach at most 6 um
beyond a contact. The ring is a psd strip 0.6 um wide with one row of psc
cuts under Metal1, and its bottom side lies in the ground bus.

| stage | contacts | ring length, um | largest gap, um | HBTs enclosed |
|---|---|---|---|---|
| carrier | 980 | 334.96 | 0.41 | 15 |
| peaking | 1502 | 511.79 | 0.39 | 30 |

By hand, the carrier's ring of 134.64 x 34.04 um on its outer edge has a
centre line of 2 x (134.64 + 34.04) - 4 x 0.6 = 334.96 um, and Magic cuts
psc at a pitch of 0.34 um (0.16 um cuts 0.18 um apart), which gives
334.96 / 0.34 = 985 contacts against the 980 the check counts, 0.5 % fewer. The planted
fault tap_ring_broken cuts 15 um from the top side of the carrier's ring,
and `make tap_ring` then fails with a gap of 15.2 um.

## Extracted against schematic

`lengthsizer stage-compare` runs each stage bench at the three locked
corners on xschem's netlist, on the extracted netlist and on the wired
one. The input impedance must stay within 10 % of the schematic's and the
gain within 1 dB. `lengthsizer stage-stability` runs the stage bench from
1 to 80 GHz with the bias on and with the CE bias source at 0 V, on the
schematic and the wired netlist. Both run in `make`, and a stage whose rows
miss passes there only while its cell row stands on signoff/pending.
Figures from `make` of 2026-12-21 on commit 05b66f6.

| stage | corner | Zin schematic, ohm | Zin extracted | Zin wired | gain schematic, dB | extracted | wired |
|---|---|---|---|---|---|---|---|
| carrier | tt | 24.86-0.07j | 50.63+0.97j | 50.58+1.30j | 14.42 | 11.76 | 12.17 |
| carrier | slow_hot | 32.57-6.20j | 50.95-19.10j | 51.18-18.95j | 11.17 | 8.42 | 8.85 |
| carrier | fast_cold | 16.42-0.08j | 36.44+13.61j | 36.12+13.71j | 18.12 | 15.71 | 16.09 |
| peaking | tt | 25.00-0.00j | 54.17+9.56j | 54.21+9.54j | -13.11 | -19.52 | -19.02 |
| peaking | slow_hot | 32.43-0.93j | 63.92-11.50j | 63.93-11.56j | -16.61 | -23.37 | -22.90 |
| peaking | fast_cold | 20.70-2.17j | 38.20+15.86j | 38.23+15.86j | -8.93 | -14.66 | -14.14 |

None of these rows is met. The stage input is L1 resonating the CE bases'
capacitance, about 170 fF on the carrier, and the extraction adds 42 fF at
the bias node, 10 fF at x and 7 fF at in. With those capacitors taken out
of the extracted carrier, its input comes back to 6.1 % and its gain
within 0.7 dB. The sizing does not take the wiring back yet. A study that
gave the stage sizing layout estimates of these capacitances, and why it
was not adopted, is design review row 64. The gain of the peaking stage is its small-signal gain in class C.

| stage | corner | least K, schematic | least K, wired | at, GHz | greatest abs(delta), wired |
|---|---|---|---|---|---|
| carrier | tt | 2.36 | -5.75 | 79.8 | 1.000 |
| carrier | slow_hot | 3.35 | 0.17 | 47.6 | 0.978 |
| carrier | fast_cold | 1.42 | -8.30 | 79.8 | 1.017 |
| peaking | tt | 161.0 | 40.4 | 24.4 | 0.946 |
| peaking | slow_hot | 217.7 | 77.7 | 22.0 | 0.932 |
| peaking | fast_cold | 109.8 | 16.4 | 28.1 | 0.960 |

The peaking stage is stable with its wiring. The carrier is not, and its
extracted netlist is not either before any lead goes back (K -0.28 at
71.8 GHz at tt, -3.32 at 79.8 GHz at fast_cold). Taking the extracted
capacitors out group by group, only the CB collector to middle node
(2.22 fF a unit) brings K back, to 3.69 at tt and 2.55 at fast_cold. Of
that, 1.17 fF is the CB PCell's own metal (an extraction of the bare
Nx = 8 device), and with that alone K is 0.62 at fast_cold at 42 GHz. The
carrier stage therefore needs more damping at high frequency whatever its
wiring (design review row 64).

### CB decoupling lead

tests/stagerun.test puts one inductance between all three CB bases of the
carrier's schematic and their decoupling, and bisects it in 8 steps: K
falls below 1 at 4.25 pH at tt (0.97 at 47.0 GHz), and holds at
4.19 pH. The drawn lead of one unit is 8.95 pH, 2.98 pH for the three in
parallel, so the drawn lead alone stays under it on the schematic stage;
the extracted stage is already unstable without it, as above.
