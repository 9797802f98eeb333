# Compact power divider

The divider splits RFin between the carrier and the peaking branch and
matches 50 ohm to the stage input resistance Z_peaking, as in the compact
SiGe Doherty paper (section II.C). It is two high-pass T sections (series C,
shunt L, series C) that share their middle node, so their shunt inductors
merge into one spiral of L/2 and their input capacitors into one of 2C. An
isolation resistor joins the two branch ports.

## Sizing

The tool starts from the paper's equations 1 to 3: Z_CH = sqrt(2 Z_peaking
Z_RFin), C = 1/(w Z_CH) and L = Z_CH/w. For the default specification
(Z_peaking 25 ohm, provisional until the stage bench measures it) this gives
Z_CH = 50 ohm, C = 120.1 fF and L = 300.3 pH at 26.5 GHz. Three things are
added to the paper's method.

- The isolation resistor is the odd-mode optimum 2 Z_pk / sqrt(1 + (Z_pk /
  Z_CH)^2) = 44.7 ohm in place of the paper's Z_iso = 25 ohm. In odd mode
  the middle node is a virtual ground, and each branch port sees the
  resistor's half in parallel with its series C. The even mode carries no
  current in the resistor, so the split and the input match are unchanged,
  and the ideal isolation goes from -14.7 dB to -18.6 dB.
- The spiral model carries the PCell's two 31 um leads (16.4 pH), so the
  coil is sized for 133.8 pH.
- The sizing counts the mid-node wires of the layout (12.6 um and two of
  20.8 um on TopMetal1) and the node capacitances of the extraction, and
  scales every capacitor by one factor chosen for the best worst-case margin
  of s11, s11 over the band and isolation at the three MIM corners (area
  term 0.9, 1.0 and 1.1). For the default specification the factor is 0.93.

| element | device | between | size | value |
|---|---|---|---|---|
| C1 | cap_cmim | rfin, mid | 12.15 x 12.15 um | 223.4 fF |
| C2 | cap_cmim | mid, out_c | 8.575 x 8.575 um | 111.7 fF |
| C3 | cap_cmim | mid, out_p | 8.575 x 8.575 um | 111.7 fF |
| L1 | inductor2 | mid, gnd | w 10 um, s 2.1 um, d 60.98 um, one turn | 150.2 pH |
| R1 | rppd | out_c, out_p | w 4.5 um, l 0.505 um | 44.7 ohm |

The sizes are those of build/ka_dpa/sizes.tcl from `make`.

## Layout

layout/divider.tcl draws the divider in Magic from the kit's PCells, which
`klayout -zz` makes into build/pcells/. The devices sit under the spiral's
leads, outside its keep-out, with the mid node on TopMetal1, the branch ports
on TopMetal1 pads and a Metal1 and Metal2 ground frame tied to a ptap. The
cell is 141.0 x 176.4 um (signoff's figure divider.area_um2 = 24,876 um2),
and the spiral's keep-out octagon takes 16,465 um2 of the PA's 660 x 360 um.

Magic cannot extract the spiral, so layout/writeback.py swaps it for a
two-pin stand-in, Magic extracts the rest, and the spiral comes back as an
inductor2 with w, s, d and turns measured from the drawn TopMetal2.
layout/spiral_check.py recomputes its inductance from the same measurement.

## Results

The corner runs of `make` cover the three locked corners and each model
library alone at both extremes (eleven runs). The worst of each row:

| row | limit | schematic | extracted | extracted with wires |
|---|---|---|---|---|
| s11 at 26.5 GHz | <= -15 dB | -20.96 | -19.49 | -17.94 |
| s11, 24.25 to 27.5 GHz | <= -10 dB | -11.03 | -12.87 | -13.77 |
| s21 | >= -4.0 dB | -3.56 | -3.53 | -3.52 |
| s31 | >= -4.0 dB | -3.56 | -3.54 | -3.53 |
| balance | <= 0.5 dB | 0.000 | 0.006 | 0.006 |
| phase | <= 5 deg | 0.000 | 0.022 | 0.022 |
| isolation | <= -12 dB | -17.75 | -16.09 | -15.37 |

The schematic is centred for the layout, so its own band edge is the
tightest figure. Almost all of the 0.5 dB of excess loss in the split is the
spiral's series resistance (Q 26.9 at 26.5 GHz and 27 C in the model). The
model leaves out substrate loss, so Q is an upper bound. With the spiral's
resistance doubled, the tool's own estimate gives a split of -3.97 dB at the
low MIM corner.

signoff passes the divider in DRC, LVS (the kit's KLayout deck, for its
inductor2), pex and the rebuilt views. It cannot judge the seven divider
rows, because the locked rows give no reason and the corners move vdd, which
a passive bench does not use. Those rows stand on signoff/pending as 'tool:'
rows with the figures above, and the corner runs of `make` stand in for
them.
