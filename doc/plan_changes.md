# Changes to the plan

These rules come from building the divider, the stages and the whole PA at
schematic level, and from the reviews of the plan. Each has its row in the
project's Design review, and each rule for a block that is not built yet
stands on signoff/pending until that block is built and shows it.

## Divider and spirals

- The inductor2 PCell's two leads (31 um of coplanar strips for one turn)
  are part of the device, because the kit's LVS deck puts the pins at their
  ends. The spiral model carries them, and the tool sizes the coil for the
  wanted inductance less the leads. For the divider's 150 pH shunt spiral at
  w = 10 um the leads are 16.4 pH.
- The spiral model's resistors follow the TopMetal2 temperature coefficient
  (3800 ppm/K) with its ladder inductors fixed, so the loss at 26.5 GHz grows
  as the square root of the resistivity, as skin effect does.
- The divider's shunt spiral is 10 um wide. At 6 um the schematic corner run
  of `make` gave a split of -3.61 dB at fast_cold against the -4.0 dB limit.
- The divider's isolation resistor is the odd-mode optimum, 44.7 ohm for the
  default specification, in place of the paper's Z_iso.
- The divider's capacitors are scaled together for the best worst-case
  margin over the MIM corners, with the layout's wires and node
  capacitances counted (the note Compact power divider).
- The isolation resistor joins the two branch ports. In the PA each branch
  port reaches a CE base through TL1 or L1P, and the two bases sit at the
  class AB and class C bias. A 2 pF DC block between each branch port and
  its stage keeps the two bias points apart. The stage bench drives through
  the same block, so L1 and the L-section absorb its series capacitance.

## Bias and trim

- Each sg13_lv DAC output is separated from the sg13_hv PMOS mirror on Vcc by
  an sg13_hv NMOS cascode. Its gate has its own bias from Vcc, an hv diode
  fed through 36 kohm at 1.54 V at tt, pulled to ground when en is low,
  because a gate on vdd_lv leaves the lv source out of saturation at
  slow_hot. A one-unit sink on each DAC node keeps the node below vdd_lv at
  code 0, so no lv drain sees more than vdd_lv with en high or low.
  dpa_bias checks the lv drain voltages with en high and low.
- The replica is several npn13G2 of Nx = 1 in parallel, six for the carrier
  and two for the peaking stage, in place of one device at 1/N of the
  stage's area. The kit draws its area mismatch for each instance whatever
  its Nx, so more instances average it out.
- The beta-helper follower's collector is on cb, not on Vcc. On Vcc its Vce
  of 2.6 V made its base current reverse, which added to the peaking
  replica's current in class C.
- With en low an hv NMOS pulls each replica node to ground as well. Left
  alone the node floated, the operating point with en low failed at
  fast_cold, and at hbt_bcs the follower held 0.52 V on the CE bases.
- The CB follower's base sits on an rppd divider from Vcc with a
  diode-connected npn13G2 in its lower leg, refined by an ngspice operating
  point to the load line's CB base at tt. The CB base then follows Vcc,
  which moves the crest at fast_cold and the trough at slow_hot the right
  way. Its pull-down sinks 0.25 mA for each CB device.
- The first codes are 10 for the carrier (3.06 mA, deep class AB) and 1 for
  the peaking stage (72 uA, class C). Both stage benches run at the
  predicted current of these codes.
- The trim code of the peaking DAC and of the brown-out divider is searched
  with the corner's process libraries at 27 C and nominal supplies, and then
  held while the figures are measured at the corner's temperature and
  supplies, as a part trimmed once on the tester.
- The deck of dpa_pwr finds the corner's code in its trim table by the
  run's temperature and Vcc, which it reads at its operating point, because
  a deck cannot read the corner's name; a run that the table does not hold
  fails. A higher code must beat the best so far by more than 0.1 PAE
  points, so that the tie of the plan goes to the lower code also in the
  noise of a transient, and where no code meets psat the greatest Psat wins
  (the note Power bench, section Trim).
- The staircase's steps are 3.0 ns after a first one of 1.2 ns, with no
  thermal preset: the settling check holds the bias network, and the HBTs'
  heating (rth x cth of about 5 ns) leaves the figures up to about 0.1 dB
  from the thermally settled ones at slow_hot (the note Power bench,
  section Settling).

## Output network

- The carrier's quarter-wave inverter is a low-pass pi section between the
  carrier stage and CN (series L = Z/w, shunt C = 1/(wZ) at each end), with
  its own sizes and keep-out. L2C stays as the Vcc feed that resonates the
  output capacitance. A high-pass inverter around L2C would advance the
  carrier by 90 degrees and cancel it against the peaking branch at CN.

- At full power both branches deliver equal currents into CN, so each
  sees 2 R_CN = R_opt there. TL2 is built at R_opt, where it is matched at
  full power and its length only turns the off-state reflection, and the
  carrier inverter at R_opt gives the carrier R_opt at full power and
  2 R_opt in back-off. R_CN is R_opt/2 and TL3 is sqrt(R_CN 50 ohm).
- lambda/x is found from the peaking stage's off-state output seen through
  its trap, because the trap sits between the stage and TL2.
- One trap cell serves both stages. Its notch is the resonance of its own
  spiral and MIM, which the stage output capacitance beside it does not move.

## Stages

- The stage input is an L-section, a shunt Cin and the series L1, in front
  of the RC stabiliser. The stabiliser brings the CE bases up to 7 ohm (at
  least 2 ohm added), and the L-section takes 7 ohm up to the
  specification's z_peaking. The stabiliser alone, sized to reach z_peaking,
  burnt most of the input power and left the PA short of the gain row at
  slow_hot. The value the peaking stage bench measures is the divider's
  Z_peaking.
- Each unit's CE device is four npn13G2 of Nx = 2 in parallel, because the
  carrier's bias error against its replica averages over the CE instances.
  The CB device stays one of Nx = 8.
- The stage bench sizes Cin, L1, the stabiliser and L2 in a loop: the bench
  measures the stage, the tool de-embeds the device at the bases and at the
  collectors through its own models of the spirals and MIMs, and resizes.
  Two passes settle both stages. A stage spiral keeps its width and turns
  between passes, and chooses them again when L moves more than 25 % from
  the value they were chosen for.
- The CB base voltage balances the crest at the fast corner against the
  trough at the slow corner, and is raised where the CE device would have
  less than vce_ce (1.2 V) of collector-emitter voltage.

## Whole PA

- A 5 kohm rppd bleed from each divider branch port to ground gives the
  branch ports and the isolation resistor the DC path that the DC blocks
  take away.
- The collectors sit at Vcc through L2C and L2P, and the lines and traps pass
  DC, so a 2 pF DC block stands between TL3 and rfout.
- dpa_sp takes the stage-input split from the power through each DC block,
  not from the branch voltages, because the two stage inputs differ.

## RF wiring

- RF wires are not extracted as inductance, so the sizing counts each RF
  wire's inductance from its drawn length, the own corner run puts the drawn
  wires back as series L and R, and a check holds the layout to the wires
  the sizing assumed. The divider does this now; the lines, traps and stages
  will do the same.
