# Changes to the plan

These rules come from building the divider and from the second review of the
plan. Each has its row in doc/design_review.rst, and each rule for a block
that is not built yet stands on signoff/pending until that block is built and
shows it.

## Divider and spirals

- The inductor2 PCell's two leads (31 um of coplanar strips for one turn)
  are part of the device, because the kit's LVS deck puts the pins at their
  ends. The spiral model carries them, and the tool sizes the coil for the
  wanted inductance less the leads. For the divider's 150 pH shunt spiral at
  w = 10 um the leads are 16.4 pH.
- The divider's shunt spiral is 10 um wide. At 6 um the split at fast_cold
  came to -3.61 dB against the -4.0 dB limit; at 10 um it is -3.48 dB
  (schematic corner run of `make`).
- The isolation resistor joins the two branch ports. In the PA each branch
  port reaches a CE base through TL1 or L1P, and the two bases sit at the
  class AB and class C bias. A DC block between each branch port and its
  stage keeps the two bias points apart, and the stage sizing has to absorb
  its series capacitance.

## Bias and trim

- Each sg13_lv DAC output is separated from the sg13_hv PMOS mirror on Vcc by
  an sg13_hv NMOS cascode with its gate on vdd_lv, so no lv drain sees more
  than vdd_lv with en high or low. dpa_bias checks the lv drain voltages with
  en high and low.
- The trim code of the peaking DAC and of the brown-out divider is searched
  with the corner's process libraries at 27 C and nominal supplies, and then
  held while the figures are measured at the corner's temperature and
  supplies, as a part trimmed once on the tester.

## Output network

- The carrier's quarter-wave inverter is a low-pass pi section between the
  carrier stage and CN (series L = Z/w, shunt C = 1/(wZ) at each end), with
  its own sizes and keep-out. L2C stays as the Vcc feed that resonates the
  output capacitance. A high-pass inverter around L2C would advance the
  carrier by 90 degrees and cancel it against the peaking branch at CN.

## RF wiring

- RF wires between cells are not extracted as inductance, so the sizing
  counts each RF wire's inductance from its drawn length, and the layout
  keeps the wires the sizing assumed.
