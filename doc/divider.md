# Compact power divider

The divider splits RFin between the carrier and the peaking branch and
matches 50 ohm to the stage input resistance Z_peaking, as in the compact
SiGe Doherty paper (section II.C). It is two high-pass T sections (series C,
shunt L, series C) that share their middle node, so their shunt inductors
merge into one spiral of L/2 and their input capacitors into one of 2C. An
isolation resistor joins the two branch ports.

## Sizing

The tool starts from the paper's equations 1 to 3: Z_CH = sqrt(2 Z_peaking
Z_RFin), C = 1/(w Z_CH) and L = Z_CH/w. Z_peaking is the real part of the
peaking stage's input that its bench measures, 24.96 ohm for the default
specification (the note Stages, trap and lines, section Stage bench), which
gives Z_CH = 49.96 ohm, C = 120.2 fF and L = 300.0 pH at 26.5 GHz. Three
things are added to the paper's method.

- The isolation resistor is the odd-mode optimum 2 Z_pk / sqrt(1 + (Z_pk /
  Z_CH)^2) = 44.7 ohm in place of the paper's Z_iso = 25 ohm. In odd mode
  the middle node is a virtual ground, and each branch port sees the
  resistor's half in parallel with its series C. The even mode carries no
  current in the resistor, so the split and the input match are unchanged,
  and the ideal isolation goes from -14.7 dB to -18.6 dB.
- The spiral model carries the PCell's two 31 um leads (16.4 pH), so the
  coil is sized for 133.7 pH.
- The sizing counts the mid-node wires of the layout (12.6 um and two of
  20.8 um on TopMetal1) and the node capacitances of the extraction, and
  scales every capacitor by one factor chosen for the best worst-case margin
  of s11, s11 over the band and isolation at the three MIM corners (area
  term 0.9, 1.0 and 1.1). For the default specification the factor is 0.93.

| element | device | between | size | value |
|---|---|---|---|---|
| C1 | cap_cmim | rfin, mid | 12.155 x 12.155 um | 223.6 fF |
| C2 | cap_cmim | mid, out_c | 8.580 x 8.580 um | 111.8 fF |
| C3 | cap_cmim | mid, out_p | 8.580 x 8.580 um | 111.8 fF |
| L1 | inductor2 | mid, gnd | w 10 um, s 2.1 um, d 60.93 um, one turn | 150.0 pH |
| R1 | rppd | out_c, out_p | w 4.5 um, l 0.505 um | 44.7 ohm |

The sizes are those of build/ka_dpa/sizes.tcl from `make` in the CI run of
2026-12-20 on commit 63cac01. The ideal isolation figures above are those of
the unit tests divider-2.0 and divider-2.0b in the same run, which size the
default specification the same way.

## Layout

layout/divider.tcl draws the divider in Magic from the kit's PCells, which
`klayout -zz` makes into build/pcells/. The devices sit under the spiral's
leads, outside its keep-out, with the mid node on TopMetal1, the branch ports
on TopMetal1 pads and a Metal1 and Metal2 ground frame tied to a ptap. In the
CI run of 2026-12-20 the cell is 140.95 x 176.385 um (the divider bbox in
the log of `make`, and signoff's figure divider.area_um2 = 24,861 um2), and
the spiral's keep-out octagon takes 16,454 um2 of the PA's 660 x 360 um
(layout/keepout.py in `make`).

Magic cannot extract the spiral, so layout/writeback.py swaps it for a
two-pin stand-in, Magic extracts the rest, and the spiral comes back as an
inductor2 with w, s, d and turns measured from the drawn TopMetal2.
layout/spiral_check.py recomputes its inductance from the same measurement.

Magic gives the isolation resistor's body (the rppd region under the
salicide block) a node of its own, which ext2spice leaves out of the
resistor card. Its 0.24 fF to ground and 0.12 fF to each branch port (the
.ext of the CI run of 2026-12-20) then hung on a node with no DC path, and
ngspice found the operating point only by its transient fallback.
writeback.py reads the resistor lines of Magic's .ext and lumps the body's
capacitance half at each terminal, as in a pi model of the resistor, and
netlist_check.py refuses any node that capacitors alone hold.

## Results

The corner runs of `make` cover the three locked corners and each model
library alone at both extremes (eleven runs). The worst of each row, from
build/characterise/ of `make` (CI run of 2026-12-20 on commit 63cac01):

| row | limit | schematic | extracted | extracted with wires |
|---|---|---|---|---|
| s11 at 26.5 GHz | <= -15 dB | -20.97 | -19.48 | -17.92 |
| s11, 24.25 to 27.5 GHz | <= -10 dB | -11.03 | -12.87 | -13.77 |
| s21 | >= -4.0 dB | -3.56 | -3.53 | -3.52 |
| s31 | >= -4.0 dB | -3.56 | -3.54 | -3.53 |
| balance | <= 0.5 dB | 0.000 | 0.006 | 0.006 |
| phase | <= 5 deg | 0.000 | 0.022 | 0.022 |
| isolation | <= -12 dB | -17.75 | -16.08 | -15.36 |

The schematic is centred for the layout, so its own band edge is the
tightest figure. Almost all of the 0.5 dB of excess loss in the split is the
spiral's series resistance (Q 26.9 at 26.5 GHz and 27 C in the model, from
the spiral tests spiral-6.0 and spiral-8.6 of the CI run). The model leaves
out substrate loss, so Q is an upper bound. The tool's estimate with the
spiral's resistance doubled has not been rerun at these sizes.

signoff passes the divider in DRC, LVS (the kit's KLayout deck, for its
inductor2), pex, the rebuilt views and all seven divider rows on the
extracted netlist, and its fault divider_cap_halved is caught by
divider_s11 (-9.20 dB at fast_cold). The corner runs of `make` take the
same netlist and models, and at the three locked corners they agree with
signoff's report to within 3.1e-5 dB (s11 at slow_hot) and 5e-9 degree,
which is the rounding of the figures that ngspice prints in the own runs
(build/signoff/dpa/spec/values.csv of `signoff run signoff/dpa.toml` against
the run.log of each corner in build/characterise/extracted/, both from the
CI run of 2026-12-20):

| row | corner | signoff | own run |
|---|---|---|---|
| s11 | tt | -26.8294 | -26.8294 |
| s11 | slow_hot | -19.4790 | -19.4790 |
| s11 | fast_cold | -26.7669 | -26.7669 |
| s11 band | tt | -17.4797 | -17.4797 |
| s11 band | slow_hot | -15.9770 | -15.9770 |
| s11 band | fast_cold | -12.8666 | -12.8666 |
| s21 | tt | -3.45795 | -3.45795 |
| s21 | slow_hot | -3.48748 | -3.48748 |
| s21 | fast_cold | -3.45998 | -3.45998 |
| s31 | tt | -3.46386 | -3.46386 |
| s31 | slow_hot | -3.49319 | -3.49319 |
| s31 | fast_cold | -3.46615 | -3.46615 |
| balance | tt | 0.0059 | 0.0059 |
| balance | slow_hot | 0.0057 | 0.0057 |
| balance | fast_cold | 0.0062 | 0.0062 |
| phase | tt | 0.0214 | 0.0214 |
| phase | slow_hot | 0.0215 | 0.0215 |
| phase | fast_cold | 0.0213 | 0.0213 |
| isolation | tt | -17.9425 | -17.9425 |
| isolation | slow_hot | -16.1582 | -16.1582 |
| isolation | fast_cold | -19.4188 | -19.4188 |

signoff's three corners move every library together, so the eight runs
that move one library alone stay in `make` as the divider's
characterisation.
