# Stages, trap and lines

The tool sizes the carrier and peaking stages, the third-harmonic trap, the
delay lines TL1 to TL3 and the carrier's inverter at schematic level, as in
the compact SiGe Doherty paper (sections II.A, II.B and II.D) and the plan
(Ka-band Doherty PA and the lengthsizer flow, section Sizing equations).
`lengthsizer size` sets the load line first, sizes the bias DAC, and then
runs both stages through their bench in ngspice at the quiescent currents
of the DAC's first codes. The trap and the lines are sized from the figures
the benches measured, and the divider comes last, at the input impedance of
the peaking bench. The note Whole PA describes how the cells are assembled
and biased.

## Load line

We set the collector swing by breakdown and reach psat with current, as the
design review of the plan asks in finding 7. The CB base voltage Vb puts the
CB emitter at Vb - Vbe. At the fast corner (Vcc 3.465 V, -40 C) the crest
Vcc + swing must stay within vcb_max of the CB base, the kit's least BVCBO
of 3.8 V and the bound of the usable drive (note Power bench, section
Usable drive). At the slow corner (Vcc 3.135 V, 85 C) the trough
Vcc - swing - (Vb - Vbe) must keep vce_sat of 0.5 V across the CB device.
Vbe is 0.945 V cold (hbt_bcs) and 0.901 V hot (hbt_wcs) for an Nx = 8
npn13G2 at 2 mA an emitter with self-heating, from an ngspice operating
point that the load line tests repeat.

The crest bound rises with Vb and the trough bound falls, and the two meet
at Vb = (3.465 + 3.135 - 3.8 - 0.5 + 0.901)/2 = 1.6005 V. That leaves the
CE device 0.656 V at -40 C, less than its vce_ce of 0.7 V, so Vb is raised
to 0.7 + 0.945 = 1.645 V and the trough at the slow corner sets the swing.

Up to the Doherty repair the crest bound held the CB device's
collector-emitter voltage (the vce_peak row) within 3.8 V and vce_ce was
1.2 V, which put Vb at 2.145 V. The rows are read up to a Vcb of 3.8 V,
though, and at that base the carrier's trough fell below 0.5 V of Vce
before the back-off point at every corner while its crest still had about
0.6 V to go (design review row 51). With the balanced base of 1.6005 V the
trough held at every corner, but fast_cold crossed 3.8 V with the carrier
alone and 1.26 V of trough to spare at the back-off point, so vce_ce of
0.7 V lifts the base by 45 mV towards the crest (design review rows 60 and
61).

The swing must hold at the band edge, where the carrier sees about 1.3
R_opt at peak power (the design review of the plan, finding 25, gives 1.31
R_opt at 24.25 GHz). The specification's edge_load of 1.3 therefore divides
the window's swing to give the swing at f0.

The collector power is psat_dbm plus the output loss, 16.0 + 1.5 =
17.5 dBm (56.2 mW). psat_dbm is the Psat over the usable drive that the
stages are sized for, 3 dB over the psat row: it keeps three carrier units
at 37.6 ohm, where 13.5 dBm at the wider window would have taken two at
about 70 ohm. At full power both stages deliver equal currents into CN at
the same swing, so each stage carries a fundamental of 56.2 mW over the
swing at f0. A carrier unit conducts over 180 deg and gives half its peak
current as fundamental, 14 mA for eight emitters at the kit's ICMAX of
3.5 mA, and the unit count is the least that carries the fundamental
within ICMAX. The peaking stage holds twice the HBTs and conducts over
150 deg (fundamental 0.455 of the peak). R_opt is the swing at f0 over the
fundamental current. The intermediate figures of this section are the hand
calculation against which the load line tests check the tool.

| figure | value |
|---|---|
| CB base voltage | 1.645 V |
| crest bound at the fast corner | 1.980 V |
| trough bound at the slow corner | 1.891 V |
| swing at the band edge | 1.891 V |
| swing at f0 | 1.455 V |
| fundamental current of each stage | 38.66 mA |
| R_opt | 37.63 ohm |
| R_CN = R_opt/2 | 18.81 ohm |
| carrier units (Nx = 8) | 3 |
| peaking units (Nx = 8) | 6 |
| peak current an emitter, carrier | 3.22 mA |
| peak current an emitter, peaking | 1.77 mA |

The figures are those of build/ka_dpa/sizes.tcl from `make` of 2026-12-20.
`lengthsizer size` prints the two swings, the CB base, R_opt, R_CN and the
unit counts in its summary.

In the PA the CB base comes from a follower whose base divider runs from Vcc
(the note Whole PA), so it follows Vcc. The corner runs of the whole PA put
it at 1.524 V at slow_hot and 1.754 V at fast_cold
(build/characterise/dpa.txt from `make` of 2026-12-20). Both bounds then move
the right way. The crest at fast_cold is 3.465 + 1.891 - 1.754 = 3.602 V
from collector to base against 3.8 V, and the trough at slow_hot is
3.135 - 1.891 - (1.524 - 0.901) = 0.621 V against 0.5 V. The CE device,
however, is left 1.524 - 0.901 = 0.623 V at slow_hot, less than its vce_ce
of 0.7 V, which the load line holds only for a fixed CB base.

## Stages

Both stages are the same cascode of npn13G2 units. The input network has a
shunt Cin at the stage input, the series spiral L1 and the RC stabiliser,
R1 in parallel with C1, in series with the CE bases. The CB bases sit on the
decoupled node cb. L2 runs from the collectors to the decoupled node vcc,
where it resonates the output capacitance and feeds Vcc, so no separate
choke is drawn. The cell's ports are in, out, vcc, bias, cb and gnd, and
every substrate pin and the rppd body are on gnd. In the PA a 2 pF DC block
stands between the divider's branch port and each stage, and the stage bench
drives through the same cap_cmim, so that L1 takes up its reactance.

Each unit's CE device is split into four npn13G2 of Nx = 2, and the CB
device is one of Nx = 8. The kit draws a 10 % area mismatch for every
npn13G2 instance whatever its Nx, and the carrier's bias error against its
replica averages over the CE instances (the project's Design review,
row 34).

| element | device | between | carrier | peaking |
|---|---|---|---|---|
| Cin | cap_cmim | in, gnd | 11.715 x 11.715 um, 207.7 fF | 11.62 x 11.62 um, 204.4 fF |
| L1 | inductor2 | in, x | w 2 um, s 2.1 um, d 31.71 um, 2 turns, 300.5 pH | w 2 um, s 2.1 um, d 28.67 um, 2 turns, 270.8 pH |
| R1 | rppd | x, bias | w 17.5 um, l 0.51 um, 11.57 ohm | w 20 um, l 0.5 um, 10.00 ohm |
| C1 | cap_cmim | x, bias | 26.25 x 26.25 um, 1.038 pF | 28.25 x 28.25 um, 1.202 pF |
| QCEka to QCEkd | npn13G2 | c midk, b bias, e gnd | Nx 2, four a unit, 12 | Nx 2, four a unit, 24 |
| QCBk | npn13G2 | c out, b cb, e midk | Nx 8, n = 3 | Nx 8, n = 6 |
| CCBk | cap_cmim | cb, gnd | 21.03 x 21.03 um, 0.667 pF a unit | 14.855 x 14.855 um, 0.333 pF a unit |
| L2 | inductor2 | out, vcc | w 6 um, s 2.1 um, d 68.31 um, 2 turns, 603.3 pH | w 3 um, s 2.1 um, d 37.79 um, 2 turns, 345.3 pH |
| C3 | cap_cmim | vcc, gnd | 36.46 x 36.46 um, 2.00 pF | 36.46 x 36.46 um, 2.00 pF |
| DC block, in dpa and the bench | cap_cmim | branch port, in | 36.46 x 36.46 um, 2.00 pF | 36.46 x 36.46 um, 2.00 pF |

The sizes are those of build/ka_dpa/sizes.tcl from `make` of 2026-12-21.
Unit k has its own middle node midk and its own share of the CB base
decoupling beside its CB device, as the layout draws them (note Layout,
design review row 67). Peaking L1 became two turns when the stage sizing
began to refuse coils whose current-sheet recomputation parts from the
tool's expression (design review row 65).

The stabiliser has omega R1 C1 = 2. It then adds R1/5 of resistance at f0
and nearly all of R1 far below f0, where the cascode's gain would otherwise
make it unstable. It brings the bases up to 7 ohm (input_low) and adds at
least 2 ohm, which is 2.31 ohm for the carrier (4.71 ohm at its bases) and
2.00 ohm for the peaking stage (5.49 ohm), whose bases then sit at 7.49 ohm.
The L-section of Cin and L1 then takes that resistance up to Z_peaking. L1
first resonates the reactance of the device and the stabiliser and then
adds the section's own. The spiral's loss and substrate capacitance and
the DC block move both values, so Cin and L1 are solved by Newton steps on
the network model of the built devices, to within 0.05 ohm of Z_peaking.

The L-section replaced a match by the stabiliser alone (R1 of 68 ohm in the
carrier), which burnt most of the input power. With that match and the
carrier's first code at 8, the whole PA gave 3.86 dB of gain at slow_hot.
With the L-section it gave 6.3 dB at code 8 (the project's Design review,
row 31). With the first code at 10 it gives 7.57 dB at slow_hot in `make` of
2026-12-20 (the note Whole PA, section Corner runs).

L1 is the most compact spiral down to the PCell's 2 um width, because its
loss is in series with the stabiliser. L2 is the highest-Q spiral within
120 um outer diameter, also down to 2 um, because four stage spirals of up
to 160 um would leave the keep-out budget no room. A stage spiral keeps its
width and turns once they are chosen, so that the bench loop settles, and
chooses them again when L moves more than 25 % from the value they were
chosen for. Without that, the peaking L1 kept the single turn chosen for
its first guess (the project's Design review, row 38). A coil whose
current-sheet expression parts from the tool's by more than 4 % is never
chosen, because the layout's spiral check recomputes it that way within
8 %; the peaking L1 of 270.8 pH, one turn 95.44 um across until
2026-12-21, is now two turns 40.9 um across (design review row 65).

### Stage bench

`lengthsizer size` sizes each stage from a first guess and then runs an .sp
bench of it at f0 in ngspice, with the kit's typical models at 27 C. The
bench feeds the stage from ideal sources: Vcc at 3.3 V, the CB base at
1.645 V, and the CE bias through a 100 nH choke from a source that a DC
sweep sets for the quiescent current. That current is the bias DAC's
prediction at its first code, 3.06 mA for the carrier at code 10 (127.5 uA
an emitter, deep class AB) and 312 uA for the peaking stage at code 6
(6.5 uA an emitter, its off state in class C). Port 1 is at the
specification's Z_peaking of 25 ohm behind the 2 pF DC block of the PA, and
port 2 at R_opt behind a 100 pF block. `lengthsizer bench` writes the same
deck as carrier_ac and peaking_ac.

The peaking stage was sized at code 1 (72 uA) before. Read over the usable
drive, the trim search then found peaking codes 2 to 9 at the locked
corners, where the input network sized at code 1 left the stage-input split
0.52 dB out of balance (the project's Design review, row 57). The stage is
therefore sized at code 6, in the middle of those codes, with the same LSB.
With the stage sized there, the search of `make` of 2026-12-20 on commit 9107018 finds code 4
at tt, code 0 at slow_hot and code 5 at fast_cold
(build/ka_dpa/trim_table.md).

The first guess is one unit's input of 17 - j108 ohm and output of 17.3 fF
(an .sp run of an Nx = 8 cascode at 0.8 mA), scaled by the unit count. Each
pass measures the input impedance, the output admittance and s21. The tool
then de-embeds the device impedance at the CE bases through the ABCD matrix
of the DC block and the input network, and the device admittance at the
collectors by taking away L2's own admittance. From these it resizes the
input network to put the input at Z_peaking, and L2 to resonate the output
capacitance. The loop stops when the input is within 0.25 ohm (real) and
0.5 ohm (imaginary) of Z_peaking with less than 0.2 fF left at the output,
and the sizing fails after six passes. The carrier settled on the second
pass and the peaking stage on the third.

| figure | carrier | peaking |
|---|---|---|
| quiescent current | 3.060 mA | 312.0 uA |
| CE bias source | 0.797 V | 0.714 V |
| input impedance | 24.86 - j0.07 ohm | 25.00 - j0.00 ohm |
| device at the CE bases | 4.71 - j33.13 ohm | 5.49 - j28.67 ohm |
| device output capacitance | 52.7 fF | 101.6 fF |
| device output conductance | 0.32 mS | 0.75 mS |
| output admittance with L2 | 0.666 - j0.018 mS | 2.079 - j0.015 mS |
| s21, 25 ohm to R_opt | 14.42 dB | -13.25 dB |
| passes | 2 | 3 |

These are the stage benches of `lengthsizer size` in `make` of 2026-12-20
(build/ka_dpa/stage/, the bias source from each run.log and the rest from
build/ka_dpa/sizes.tcl). With the stabiliser-only match and 2.40 mA the
carrier's bench gave 10.09 dB in the sizing of release 0.1.

The real part of the peaking input, 25.00 ohm, replaces the provisional
Z_peaking of the specification. The divider is sized at it, and TL1 is
built at it.

`lengthsizer check` runs the same bench on xschem's netlist of each stage
and holds its input to the sizing within the bench's tolerances. In `make`
of 2026-12-20 it gave 24.86 - j0.07 ohm for the carrier and 25.00 - j0.00
ohm for the peaking stage, the sizing's own figures (build/proof/cells.txt).

### Over the corners

`make` runs both stage benches on xschem's netlists at the three locked
corners and at each model library alone at both extremes
(`lengthsizer stages`). The bias is set for the same quiescent current at
every run, and each locked corner takes its own Vcc. The report has no
limits of its own, because no specification row belongs to a stage alone.

| run | carrier input, ohm | carrier s21, dB | carrier Iq, mA | peaking input, ohm | peaking Cout, fF |
|---|---|---|---|---|---|
| tt | 24.86 - j0.07 | 14.42 | 3.060 | 25.00 - j0.00 | 101.6 |
| slow_hot | 32.57 - j6.20 | 11.17 | 3.060 | 32.43 - j0.93 | 111.9 |
| fast_cold | 16.42 - j0.08 | 18.12 | 3.060 | 20.70 - j2.17 | 91.3 |
| cap_wcs | 25.66 - j1.26 | 14.52 | 3.060 | 25.73 - j1.27 | 101.6 |
| cap_bcs | 24.02 + j0.72 | 14.28 | 3.060 | 24.19 + j0.90 | 101.6 |
| res_wcs | 24.62 + j0.03 | 14.45 | 3.060 | 24.79 + j0.09 | 101.6 |
| res_bcs | 25.14 - j0.18 | 14.39 | 3.060 | 25.24 - j0.09 | 101.6 |
| hbt_wcs | 31.97 - j0.33 | 12.97 | 3.060 | 31.84 + j2.59 | 109.9 |
| hbt_bcs | 18.17 - j1.79 | 15.78 | 3.060 | 19.35 - j3.70 | 93.1 |
| mos_ss, mos_ff | as tt | as tt | as tt | as tt | as tt |

The figures are those of build/characterise/stages.txt from `make` of
2026-12-21 on commit 05b66f6. The carrier's gain falls to 11.17 dB at slow_hot, where the HBT
library and the temperature both slow the device. By hand, the L-section
raises the 7 ohm at the bases by about 25/7, so a change of the device's
real part shows about 3.6 times larger at the input than at the bases. The
input spreads from 16.4 ohm at fast_cold to 32.6 ohm at slow_hot, and the
whole PA still meets its s11 row at every run (the note Whole PA).

## Third-harmonic trap

The trap is a parallel LC in series with each stage output (compact SiGe
Doherty paper, section II.B), with C1 (cap_cmim) and L1 (inductor2) between
in and out. The plan's seed of 60 fF and 70 pH resonates at 77.7 GHz. The
tool draws the MIM nearest 60 fF and then solves the spiral so that the
network model of the drawn pair, with the spiral's loss, leads and
substrate capacitance, puts the notch at 3 f0. The model places the trap
between R_opt in parallel with the carrier's output capacitance and R_opt.
Of the widths from 10 to 2 um and one to three turns it keeps the highest Q
at f0. Widths go down to 2 um because 70 pH is less than any turn of 4 um
or more can give. One trap is sized, and the PA takes two of it, one at
each stage output.

| part | seed | drawn |
|---|---|---|
| C1 | 60 fF | 6.27 x 6.27 um, 59.97 fF |
| L1 | 70 pH | w 3 um, s 2.1 um, d 21.19 um, one turn, 69.98 pH |
| resonance | 77.7 GHz | notch at 79.50 GHz in the network model |

The solved spiral is 69.98 pH at f0. The tool's spiral model gives it
66.95 pH at 3 f0, close to the 66.83 pH that resonates the drawn MIM alone
there, because the inductance of a narrow coil falls with frequency.

`lengthsizer check` runs the same network in ngspice (.ac from 40 to
120 GHz in 50 MHz steps) and finds the notch at 79.50 GHz against
79.50 GHz, within the 2 % it allows. At 3 f0 the load voltage is 18.6 dB
below that of the same network without the trap. The sizes are from
build/ka_dpa/sizes.tcl and the ngspice figures from build/proof/cells.txt,
both of `make` of 2026-12-20.

## Lines

Every line is a cascade of equal low-pass pi sections of at most 90 deg. A
section of impedance Z and length theta has a series L = Z sin(theta)/omega
and a shunt C = tan(theta/2)/(omega Z) at each end, so a quarter-wave
section has L = Z/omega and C = 1/(omega Z) at each end. The design review
of the plan (finding 2) showed that splitting 1/(omega Z) between the two
ends makes a 60 deg section. Neighbouring sections share their end node.
Each spiral puts half its substrate capacitance on both of its nodes, and
the MIM at each node makes up the rest. The spiral is the highest-Q
inductor2 at f0 of the widths from 10 to 4 um and one to three turns within
160 um outer diameter.

The lengths and impedances follow the plan (section Signal path).

- lambda/x comes from the peaking stage's off-state output. The peaking
  bench at code 6 (6.5 uA an emitter) gives 481.1 + j3.5 ohm at the
  collectors with L2. Through the trap it gave 475.1 - j37.9 ohm at code 1
  (the tool's network model on the sizes of release 0.2); that figure was
  not computed again at code 6. lambda/x is the length that,
  added to a quarter wave on a line at R_opt, turns this reflection into an
  open circuit at CN. It comes to 89.64 deg.
- TL1 is lambda/x at Z_peaking, so that it delays the carrier input without
  transforming it (the design review of the plan, finding 3).
- TL2 is 90 deg + lambda/x at R_opt, in two sections.
- TL3 is a quarter wave at sqrt(R_CN x 50 ohm).
- The carrier inverter is a quarter-wave low-pass pi section at R_opt from
  the carrier output to CN. Both branches then carry -(90 deg + lambda/x)
  and meet CN in phase.

| line | Z | theta | sections | spiral, each | L, each | end MIMs | inner MIM |
|---|---|---|---|---|---|---|---|
| tl1 | 25.00 ohm | 89.64 deg | 1 | w 10 um, d 60.99 um, one turn | 150.2 pH | 12.43 x 12.43 um, 233.7 fF | none |
| tl2 | 37.63 ohm | 179.64 deg | 2 | w 10 um, d 90.36 um, one turn | 226.0 pH | 10.03 x 10.03 um, 152.5 fF | 14.205 x 14.205 um, 304.9 fF |
| tl3 | 30.67 ohm | 90.00 deg | 1 | w 10 um, d 74.35 um, one turn | 184.2 pH | 11.205 x 11.205 um, 190.1 fF | none |
| carrier_inverter | 37.63 ohm | 90.00 deg | 1 | w 10 um, d 90.36 um, one turn | 226.0 pH | 10.045 x 10.045 um, 153.0 fF | none |

Every spiral has s = 2.1 um. The sizes are those of build/ka_dpa/sizes.tcl
from `make` of 2026-12-20.

`lengthsizer check` runs every section alone and every whole line as an .sp
sweep in ngspice, in the line's own impedance and up to f0 so that the s21
phase unwraps. A section alone takes half of a shared node's capacitance as
a MIM of its own. Each section and each whole line must come within 3 deg
of its length and below -25 dB of s11 at f0.

| line | part | s21 phase | length | s11 | s21 |
|---|---|---|---|---|---|
| tl1 | section 1 | -89.65 deg | 89.64 deg | -29.0 dB | |
| tl1 | whole | -89.65 deg | 89.64 deg | -29.0 dB | -0.33 dB |
| tl2 | section 1 | -89.82 deg | 89.82 deg | -30.0 dB | |
| tl2 | section 2 | -89.82 deg | 89.82 deg | -30.0 dB | |
| tl2 | whole | -179.62 deg | 179.64 deg | -51.8 dB | -0.60 dB |
| tl3 | section 1 | -90.01 deg | 90.00 deg | -29.5 dB | |
| tl3 | whole | -90.01 deg | 90.00 deg | -29.5 dB | -0.31 dB |
| carrier_inverter | section 1 | -89.98 deg | 90.00 deg | -30.0 dB | |
| carrier_inverter | whole | -89.98 deg | 90.00 deg | -30.0 dB | -0.29 dB |

The figures are those of build/proof/cells.txt from `make` of 2026-12-20.

## Keep-out

The keep-out step of `make` sums the keep-out octagon of every spiral in
sizes.tcl (the coil plus 30 um on each side) against the PA's 660 x 360 um.
A spiral drawn more than once is counted NAME.copies times, which is two
for the trap. The area is a stretch bound, so the step reports an excess
and fails nothing.

| spiral | outer diameter | keep-out across | keep-out area |
|---|---|---|---|
| divider.l_shunt | 80.99 um | 140.99 um | 16,468 um2 |
| carrier.l1 | 43.91 um | 103.91 um | 8,945 um2 |
| carrier.l2 | 96.51 um | 156.51 um | 20,293 um2 |
| peaking.l1 | 95.44 um | 155.44 um | 20,016 um2 |
| peaking.l2 | 53.99 um | 113.99 um | 10,764 um2 |
| trap.l, two drawn | 27.19 um | 87.19 um | 6,298 um2 each |
| tl1.l1 | 80.99 um | 140.99 um | 16,468 um2 |
| tl2.l1 | 110.36 um | 170.36 um | 24,043 um2 |
| tl2.l2 | 110.36 um | 170.36 um | 24,043 um2 |
| tl3.l1 | 94.35 um | 154.35 um | 19,736 um2 |
| carrier_inverter.l1 | 110.36 um | 170.36 um | 24,043 um2 |

The twelve spirals take 197,414 um2 of 237,600 um2, which leaves a margin of
40,186 um2 (16.9 %). With the CB base at 2.145 V the margin was 43,329 um2,
10,937 um2 more than with the peaking stage sized at code 1, nearly all of
it in the one turn of peaking.l1 (see Stages). The present sizes take
3,143 um2 of that back, 2,718 um2 of it in tl2.l1, tl2.l2 and
carrier_inverter.l1, whose spirals grow with R_opt from 36.20 to 37.63 ohm.
The figures are those of the keep-out step
(`python3 layout/keepout.py --stretch build/ka_dpa/sizes.tcl`) on the sizes
of `make` of 2026-12-20.

## Not done yet

- The trap's series impedance at f0, 1.9 + j13.2 ohm in the tool's network
  model, is not absorbed in the carrier's load. lambda/x counts it only for
  the peaking stage's off state. The carrier sees 39.5 + j10.4 ohm at
  full power through its trap and inverter against R_opt of 37.63 ohm (the
  tool's network model on the sizes of `make` of 2026-12-20 on commit
  a34e7fc, the listed miss stage-7.0). dpa_sp is a small-signal bench and does not show the
  full-power load; the power bench runs with the trap as it is.
- The stages are sized at the typical corner only, and characterised over
  the corners above. The trap and the lines alone are checked at the
  typical corner only, and inside the whole PA at the eleven runs of
  `lengthsizer dpa`.
- The CB base of the PA follows Vcc, which the load line does not count
  (see Load line above).
- No layout of these cells exists. The divider is the only cell drawn and
  extracted.
- A quarter-wave line below about 17 ohm cannot reach -25 dB of s11 with one
  spiral of 4 um or wider, because that needs a Q of about 18 at f0. Sized
  by `lines::size` and run in ngspice on 2026-12-20, a line at 18 ohm gave
  -25.7 dB (w 7 um, Q 18.1), at 17 ohm -25.5 dB (w 7 um, Q 17.8) and at
  16.5 ohm -24.4 dB (w 6 um, Q 15.6). No line of the default specification
  is that low, but R_CN of 18.81 ohm is close (the listed miss lines-4.5).
