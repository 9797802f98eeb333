# Whole PA

The cell dpa is the whole Doherty PA at schematic level: the divider, both
stages with their traps, the carrier inverter, the three lines, the DC
blocks and the bias DAC that sets the quiescent current of both stages. Its
schematic, xschem/dpa.sch, is hierarchical with one symbol for each cell
(rendered in [doc/schematics/dpa.svg](schematics/dpa.svg)). Every cell is
drawn left to right with wires, and its shunt elements hang down to ground
symbols. The divider and both stages have layouts, and the PA has none yet.
Everything below is measured on xschem's netlist of the schematic.

## Signal path

The divider splits rfin into the carrier and the peaking branch. The carrier
branch runs through TL1, its DC block, the carrier stage, a trap and the
carrier inverter to the common node CN. The peaking branch runs through its
DC block, the peaking stage, a trap and TL2 to CN. TL3 takes CN to the
output, and a third DC block leads to rfout. The sizes of the cells are in
the notes Compact power divider and Stages, trap and lines.

| instance | cell or device | nodes | size |
|---|---|---|---|
| Xdivider | divider | rfin, div_c, br_p | |
| Rbleed_c | rppd | div_c, gnd | w 0.5 um, l 9.46 um, 5.00 kohm |
| Rbleed_p | rppd | br_p, gnd | w 0.5 um, l 9.46 um, 5.00 kohm |
| Xtl1 | tl1 | div_c, br_c | |
| Cblock_c | cap_cmim | br_c, in_c | 36.46 x 36.46 um, 2.00 pF |
| Xcarrier | carrier | in_c, col_c, bias_c | |
| Xtrap_c | trap | col_c, trap_c | |
| Xinverter | carrier_inverter | trap_c, cn | |
| Cblock_p | cap_cmim | br_p, in_p | 36.46 x 36.46 um, 2.00 pF |
| Xpeaking | peaking | in_p, col_p, bias_p | |
| Xtrap_p | trap | col_p, trap_p | |
| Xtl2 | tl2 | trap_p, cn | |
| Xtl3 | tl3 | cn, out | |
| Cblock_out | cap_cmim | out, rfout | 36.46 x 36.46 um, 2.00 pF |
| Xbias | bias_dac | supplies and code pins, bias_c, bias_p, cb | below |

Both stages also take vcc and cb, and every cell takes gnd. The sizes are
those of build/ka_dpa/sizes.tcl from `make` of 2026-12-20.

The divider's isolation resistor joins the two branch ports, and each port
reaches a CE base, so the branch DC blocks keep the class AB and the class C
base voltages apart. Each block is the same cap_cmim that the stage bench
drives through, which lets L1 take up its reactance. The blocks left the
branch ports and the isolation resistor without a DC path, and the operating
point at slow_hot failed with a singular matrix at the branch node. A 5 kohm
bleed on each branch port gives them one. By hand, 5 kohm across a 25 ohm
branch takes about 0.5 % of its power. The collectors sit at Vcc through
L2C and L2P, and the lines and traps pass DC, so the output needs its own
block.

## Ports

| port | direction | function | level |
|---|---|---|---|
| rfin | input | RF input | 50 ohm, DC blocked by the divider's series capacitor |
| rfout | output | RF output | 50 ohm, DC blocked by Cblock_out |
| vcc | supply | both stages, the PMOS mirrors, the cascode gate bias and the CB follower | 3.3 V +-5 % |
| vdd_lv | supply | lv logic (the en inverter), and the level of en and the code pins | 1.2 V +-10 % |
| en | input | enable, high for every CE bias and low to remove it | vdd_lv logic |
| iref | input | reference of both DACs | 10 uA into the pin from vdd_lv |
| c0, c1, c2, c3 | input | carrier bias code, c0 the LSB | vdd_lv logic |
| p0, p1, p2, p3 | input | peaking bias code, p0 the LSB | vdd_lv logic |
| gnd | ground | ground, substrate pins and rppd bodies | 0 V |

The cell and its symbol take the ports in this order. The supply tolerances
are those of the plan (Ka-band Doherty PA and the lengthsizer flow, section
Budgets). With 10 uA in, the iref pin sits at 0.46 V at tt (the operating
point described under Bias DAC).

## Bias DAC

The bias DAC follows the plan (section Bias and trim) and the design review
of the plan (findings 1 and 21). Its schematic is rendered in
[doc/schematics/bias_dac.svg](schematics/bias_dac.svg).

- iref feeds 10 uA into a diode of four lv NMOS units (w 1 um, l 4 um), so
  each unit carries 2.5 uA.
- Each stage has a 4-bit binary DAC of the same unit, with an lv switch
  (w 2 um, l 0.13 um) in series with each leg. The carrier's LSB is 5 units
  and the peaking stage's 2 units. A one-unit sink on each DAC node
  conducts at every code and holds the node below vdd_lv at code 0.
- An hv NMOS cascode stands between each DAC node and its PMOS mirror
  (w 10 um, l 0.45 um, 24 in parallel for the carrier and 3 for the peaking
  stage). Both gates sit on one bias, an hv NMOS diode fed from Vcc through
  36.0 kohm of rppd, at 1.540 V at tt.
- The hv PMOS mirrors on Vcc are 1:6 for the carrier and 5:2 for the
  peaking stage.
- Each mirror feeds a replica of Nx = 1 npn13G2 devices in parallel, six for
  the carrier and two for the peaking stage. The carrier's 24 CE emitters
  are then 4 times its replica and the peaking stage's 48 are 24 times its
  replica.
- A beta-helper follower (npn13G2, Nx = 1) takes its base from the replica
  node. Its emitter has a 10 kohm pull-down and a 1 pF bypass, and drives
  the CE bases through a 600 ohm ballast and the replica bases through
  n x 600 ohm, so that both see the same drop.
- The helper's collector is on cb. On Vcc it had about 2.6 V of Vce, and
  its base current reversed (the project's Design review, row 33).
- en drives an lv inverter (en_b). With en low, an hv NMOS pulls the cascode
  gate to ground, an lv NMOS pulls the iref diode down, and an hv NMOS pulls
  each replica node down. Without the last, the replica node floated and
  could hold the follower on (row 35).

The CB bases share an npn13G2 follower (Nx = 2) from Vcc. Its base sits on
an rppd divider from Vcc with a diode-connected npn13G2 in the lower leg,
and an operating point of bias_dac in `lengthsizer size` refines the divider
until cb is at the load line's 1.645 V at tt (1.6437 V). The pull-down sinks
0.25 mA for each of the nine CB devices, 2.25 mA, which covers the reversed
base current of at least 0.2 mA a device that the plan asks for. The divider
makes the CB base follow Vcc, to 1.524 V at slow_hot and 1.754 V at
fast_cold (build/characterise/dpa.txt), which moves both bounds of the load
line's window the right way. With the same Vbe and edge swing as the load
line, the crest at fast_cold is 3.465 + 1.891 - 1.754 = 3.602 V from
collector to base against 3.8 V, and the trough at slow_hot is
3.135 - 1.891 - (1.524 - 0.901) = 0.621 V against 0.5 V.

| instance | device | size | nodes |
|---|---|---|---|
| Minv_p, Minv_n | sg13_lv_pmos, sg13_lv_nmos | w 1 um and 0.5 um, l 0.13 um | en to en_b |
| Mref | sg13_lv_nmos | w 1 um, l 4 um, m 4 | iref diode |
| Mref_off | sg13_lv_nmos | w 1 um, l 0.13 um | iref, gate en_b |
| Mc_source0 to 3 | sg13_lv_nmos | w 1 um, l 4 um, m 5, 10, 20, 40 | c_leg0 to 3, gate iref |
| Mp_source0 to 3 | sg13_lv_nmos | w 1 um, l 4 um, m 2, 4, 8, 16 | p_leg0 to 3, gate iref |
| Mc_switch0 to 3, Mp_switch0 to 3 | sg13_lv_nmos | w 2 um, l 0.13 um, m as the leg | DAC node to leg, gate code bit |
| Mc_sink, Mp_sink | sg13_lv_nmos | w 1 um, l 4 um | DAC node, gate iref |
| Rgate | rppd | w 0.5 um, l 69.79 um, 36.0 kohm | vcc, gate |
| Mgate | sg13_hv_nmos | w 0.6 um, l 0.6 um | gate diode |
| Mgate_off | sg13_hv_nmos | w 20 um, l 0.45 um | gate, gate en_b |
| Mc_cascode | sg13_hv_nmos | w 10 um, l 0.45 um, m 24 | c_mirror, c_dac |
| Mp_cascode | sg13_hv_nmos | w 10 um, l 0.45 um, m 3 | p_mirror, p_dac |
| Mc_mirror_in, Mc_mirror_out | sg13_hv_pmos | w 40 um, l 1 um, ng 4, m 1 and 6 | vcc to c_mirror and c_replica |
| Mp_mirror_in, Mp_mirror_out | sg13_hv_pmos | w 4 um, l 2 um, m 5 and 2 | vcc to p_mirror and p_replica |
| Mc_off, Mp_off | sg13_hv_nmos | w 1 um, l 0.45 um | replica node, gate en_b |
| Qc_helper, Qp_helper | npn13G2 | Nx 1 | c cb, b replica node, e drive |
| Rc_helper, Rp_helper | rppd | 10.0 kohm | drive, gnd |
| Cc_bypass, Cp_bypass | cap_cmim | 25.765 x 25.765 um, 1.00 pF | drive, gnd |
| Rc_ballast, Rp_ballast | rppd | w 0.5 um, l 0.895 um, 600 ohm | drive, bias_c or bias_p |
| Rc_replica, Rp_replica | rppd | 2.40 kohm and 14.40 kohm | drive, replica bases |
| Qc_replica1 to 6, Qp_replica1 to 2 | npn13G2 | Nx 1 | c replica node, e gnd |
| Rcb_top, Rcb_bottom | rppd | 7.55 kohm and 17.45 kohm | vcc, cb_base, cb_diode |
| Qcb_diode | npn13G2 | Nx 1 | cb_diode to gnd |
| Qcb | npn13G2 | Nx 2 | c vcc, b cb_base, e cb |
| Rcb_pull | rppd | 731 ohm | cb, gnd |

The sizes are those of build/ka_dpa/sizes.tcl from `make` of 2026-12-20. The
voltages of the cascode gate, the iref pin and the CE bases at tt come from
the tt deck of `lengthsizer dpa` (build/characterise/dpa/tt/dpa_bias.sp), run
again by itself with extra print lines on an earlier sizing, before the CB
base moved to 1.645 V. No run of the present sizes prints them.

### Quiescent current

The predicted CE current of a stage at a code is

    Iq(code) = (code x LSB units + 1 sink unit) x 2.5 uA x mirror ratio x replica ratio

The carrier's LSB is 5 units, 12.5 uA at the DAC, 75 uA in its six replica
emitters and 12.5 uA in each CE emitter. The peaking stage's LSB is 2 units,
which gives 1 uA an emitter. tests/bias.test checks the prediction against
two hand calculations. For the carrier at code 8 (bias-1.0), 41 units x
2.5 uA x 6 x 4 = 2.46 mA. For the peaking stage at code 1 (bias-1.1), 3
units x 2.5 uA x 2/5 x 24 = 72 uA.

| stage | first code | predicted | stage bench | dpa_bias at tt |
|---|---|---|---|---|
| carrier | 10 | 3.060 mA | 3.060 mA | 2.954 mA |
| peaking | 6 | 312.0 uA | 312.0 uA | 318.3 uA |

The carrier's first code sets deep class AB and the peaking stage's puts it
in class C. Both stage benches run at the predicted current of the first
code (the note Stages, trap and lines). The last column is the operating
point of the whole PA at tt at the same codes, 3.5 % below the prediction
for the carrier and 2.0 % above it for the peaking stage. On the earlier
sizing the same deck put the CE bases at 0.796 V (carrier) and 0.677 V
(peaking). The stage bench column is from build/ka_dpa/sizes.tcl and the
last column from the tt run of dpa_bias (build/characterise/dpa/tt/run.log),
both of `make` of 2026-12-20.

## Benches

`lengthsizer bench` writes both decks (into build/benches/ in `make`, and
`make views` copies them to benches/), and signoff supplies the models and
cells. Both drive the PA from a Vcc and a vdd_lv source, en
at vdd_lv, 10 uA into iref and one source for each code bit.

dpa_sp runs an .sp analysis at f0, over the band in 14 points and from 1 to
80 GHz at 500 points a decade. It runs once at the carrier's code and the
trimmed peaking code, which its operating point finds in the trim table by
the run's temperature and Vcc as dpa_pwr does (the note Power bench,
section Trim), and again with the peaking code at 15. K and |delta| come from the four S-parameters
(tests/bench.test, bench-1.0, against a resistive pad by hand), and each
figure is the worse of the two bias states. The deck also prints the power
into each stage input, the branch voltage times the current through the
stage's DC block, with the current taken from the block's typical
admittance. Both blocks move alike over the corners, so their ratio, and
with it the imbalance, holds at every corner. A split read from the branch
voltages alone misreads the imbalance. At fast_cold the two branch-port
voltages differ by 0.86 dB where the power split differs by 0.22 dB, at
the first peaking code (the project's Design review, row 36).

dpa_bias runs the operating point at codes 0, 8 and 15 of both DACs, each
with en high and with en low, and then at the tool's codes.

| figure | what it is |
|---|---|
| iq_error_pct | carrier CE current at the tool's code against the prediction |
| iq_carrier_a | sum of the carrier's CE collector currents at the tool's codes |
| iq_peaking_a | sum of the peaking stage's CE collector currents at the tool's codes |
| cb_v | CB base voltage at the tool's codes |
| lv_drain_max_v | highest drain of any lv device in all six states |
| lv_headroom_v | vdd_lv less lv_drain_max_v |
| dac_margin_v | least Vds - Vdsat of every lv source and sink that conducts, en high |
| iq_off_a | CE current of both stages with en low, greatest over the codes |

## Corner runs

`lengthsizer dpa` runs both benches on xschem's netlist at the eleven runs
of the characterisation. The three locked corners take their own Vcc and
vdd_lv, and each library run takes the typical supplies at 27 C, and with
them tt's row of the trim table, code 4. It judges
the specification's rows that these benches print, with bias_mismatch at
the nominal point only, and four rows of its own. `make` writes the report
to build/characterise/dpa.txt and fails when a row is not met. It also holds
the gain of dpa_sp at tt against the first step of the trim table's own
staircase at tt, within 0.3 dB: 11.387 dB against 11.452 dB.

| row | limit | worst | run |
|---|---|---|---|
| gain | at least 6 dB | 7.57 dB | slow_hot |
| s11 | at most -10 dB | -11.66 dB | cap_bcs |
| k_band | at least 1.001 | 6.23 | fast_cold |
| delta_band | at most 0.999 | 0.174 | cap_bcs |
| k_wide | at least 1.001 | 5.45 | fast_cold |
| delta_wide | at most 0.999 | 0.985 | cap_wcs |
| bias_mismatch, nominal | -15 % to 15 % | -5.13 % | fast_cold |
| split imbalance (own) | at most 0.5 dB | 0.36 dB | slow_hot |
| lv headroom (own) | at least -1 uV | 23 nV | mos_ss |
| DAC margin (own) | at least 0.2 V | 0.274 V | slow_hot |
| CE current with en low (own) | at most 1 uA | 50 pA | slow_hot |

The split limit is that of the design review of the plan (finding 3). The lv
headroom row allows ngspice's 1 uV, because en_b sits at vdd_lv with en low.

| run | gain, dB | s11, dB | K band | delta band | K wide | delta wide | split, dB | carrier Iq, mA | error, % | cb, V | DAC margin, V | lv headroom, V | Iq en low, A |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 11.39 | -14.88 | 10.15 | 0.113 | 9.98 | 0.984 | 0.23 | 2.954 | -3.48 | 1.646 | 0.414 | 9.2e-08 | 4.8e-11 |
| slow_hot | 7.57 | -13.95 | 16.30 | 0.127 | 16.28 | 0.985 | 0.36 | 2.952 | -3.54 | 1.524 | 0.274 | 4.8e-08 | 5.0e-11 |
| fast_cold | 15.17 | -12.57 | 6.23 | 0.167 | 5.45 | 0.984 | 0.30 | 2.903 | -5.13 | 1.754 | 0.460 | 2.0e-07 | 4.6e-11 |
| cap_wcs | 11.25 | -16.29 | 10.28 | 0.098 | 10.28 | 0.985 | 0.15 | 2.954 | -3.48 | 1.646 | 0.414 | 9.2e-08 | 4.8e-11 |
| cap_bcs | 11.21 | -11.66 | 10.59 | 0.174 | 9.78 | 0.983 | 0.30 | 2.954 | -3.48 | 1.646 | 0.414 | 9.2e-08 | 4.8e-11 |
| res_wcs | 11.43 | -14.91 | 10.03 | 0.112 | 9.86 | 0.985 | 0.27 | 2.948 | -3.68 | 1.650 | 0.394 | 9.2e-08 | 4.8e-11 |
| res_bcs | 11.34 | -14.84 | 10.28 | 0.114 | 10.13 | 0.984 | 0.19 | 2.959 | -3.29 | 1.641 | 0.429 | 9.2e-08 | 4.8e-11 |
| hbt_wcs | 10.02 | -14.16 | 11.38 | 0.122 | 11.37 | 0.984 | 0.19 | 2.957 | -3.36 | 1.616 | 0.414 | 9.2e-08 | 4.7e-11 |
| hbt_bcs | 12.70 | -15.19 | 9.29 | 0.108 | 8.77 | 0.984 | 0.13 | 2.950 | -3.59 | 1.669 | 0.414 | 9.2e-08 | 4.9e-11 |
| mos_ss | 11.28 | -14.93 | 10.27 | 0.112 | 10.09 | 0.984 | 0.24 | 2.911 | -4.86 | 1.646 | 0.381 | 2.3e-08 | 4.8e-11 |
| mos_ff | 11.49 | -14.82 | 10.03 | 0.114 | 9.87 | 0.984 | 0.23 | 2.995 | -2.12 | 1.646 | 0.437 | 3.4e-07 | 4.8e-11 |

The figures are those of build/characterise/dpa.txt from `make` of
2026-12-20 on commit 9107018, with dpa_sp at the trimmed peaking code of tt's row, code 4, at
tt and the library runs, code 0 at slow_hot and code 5 at fast_cold. Every
row is met. The peaking stage is sized at code 6, the middle of the codes
that the trim search found over the usable drive with the stage sized at
code 1 (design review row 57). With the stage sized at code 1 and tt's
code 8, the split imbalance had reached 0.52 dB at cap_wcs, as each code
moves it by about 0.06 dB. The gain is least at slow_hot, where the HBT
library and the temperature both slow the carrier, and K is least at
fast_cold. The carrier's current is 2.12 % to 5.13 % below the prediction
over the runs, the most at fast_cold, and the DAC margin is least at
slow_hot, with vdd_lv at 1.08 V.

## Signoff on the schematic

signoff judges dpa on the schematic (its ROW/schematic items) while the
layout is missing. The figures below are those of `signoff run
signoff/dpa.toml` on the build of `make` of 2026-12-20, with dpa_sp at the
trimmed peaking code of each corner, 2 at tt, 1 at slow_hot and 5 at
fast_cold (build/signoff/dpa/spec/dpa_sp).

| row | limit | tt | slow_hot | fast_cold |
|---|---|---|---|---|
| gain | at least 6 dB | 11.49 | 7.74 | 15.35 |
| s11 | at most -10 dB | -15.07 | -14.41 | -12.60 |
| k_band | at least 1.001 | 9.75 | 15.61 | 5.97 |
| delta_band | at most 0.999 | 0.112 | 0.125 | 0.170 |
| k_wide | at least 1.001 | 9.58 | 15.60 | 5.22 |
| delta_wide | at most 0.999 | 0.984 | 0.985 | 0.984 |

Every row is met on the schematic at the three corners, and the figures
agree with the own corner runs above. At the trimmed code and with the
peaking code at 15 the gain is 11.49 and 11.73 dB at tt, 7.74 and 8.09 dB at
slow_hot, and 15.35 and 15.44 dB at fast_cold. The stage-input split
imbalance is 0.32, 0.30 and 0.29 dB. The bias_mismatch row is met in the
20 mismatch samples at tt, with the carrier's current from -9.6 % to +7.7 %
of the prediction. These are figures on the schematic, not a sign-off. The
rows stay on signoff/pending with these figures until the PA has a layout.

## Stabiliser and the planted fault

The design review of the plan (finding 6) asks for a planted fault that
removes the peaking stage's RC stabiliser and must fail k_wide. The fault
stabiliser_removed (tests/faults/stabiliser_removed.patch) draws the peaking
cell without R1 and C1, with L1 ending on the CE bases, while the sizing
still runs on the full stage. signoff cannot judge it, because k_wide fails
without the fault for want of a layout. The own corner run on a copy of the
project with the patch applied (the copy that tests/faults.test builds,
with a trim table that holds code 0 at each corner), in `make test` of
2026-12-20 on commit a34e7fc and again by itself on that copy, shows that
the fault escapes. The clean figures are those of the corner runs above,
at the trimmed codes.

| row, worst of the eleven runs | with the stabiliser | without it, code 0 |
|---|---|---|
| k_wide | 5.45 (fast_cold) | 5.14 (fast_cold) |
| k_band | 6.23 (fast_cold) | 5.84 (fast_cold) |
| s11 | -11.66 dB (cap_bcs) | -11.92 dB (fast_cold) |
| split imbalance | 0.36 dB (slow_hot) | 0.53 dB (fast_cold), not met |

The sizing still counts R1 and C1, so the peaking input moves once they are
gone, and the run misses the split imbalance and the trim table's gain
check at tt (11.60 dB in the copy's table against dpa_sp's 11.29 dB). The
fault stands as the
listed miss faults-2.1 and as the pending row dpa:faults:stabiliser_removed.

What follows is a reasoning about what the stabiliser does in this PA, and
no run has tested it. With the L-section in front of it, the stabiliser adds
only R1/5 at f0, 2.31 ohm in the carrier and 2.00 ohm in the peaking stage.
Below f0 the 2 pF DC block isolates the bases from the driving port, and the
600 ohm ballast to a bypassed node already terminates them resistively. That
would explain why K stays above 4.8 without it. The stabiliser still keeps a
stage stable when its bases see a low impedance at low frequency, as in its
own bench, where an ideal source feeds them through a choke, or behind a
larger DC block. The gain it costs at f0 has not been measured.

## Keep-out

All twelve spirals of the PA, with the trap counted twice, sum to
197,414 um2 of the 237,600 um2 box (660 x 360 um), which leaves a margin of
40,186 um2 (16.9 %). This is the keep-out step of `make`
(`python3 layout/keepout.py --stretch build/ka_dpa/sizes.tcl`) on the sizes
of `make` of 2026-12-20. Each spiral is listed in the note Stages, trap and
lines.

## Not done yet

- The PA has no layout. With the drawn stages in place of xschem's, it
  misses gain at slow_hot and psat, pae_peak and pae_bo5 at the top of the
  band. Every dpa row therefore stays on signoff/pending.
- dpa_bias runs at the tool's first peaking code 6, not at the trimmed
  one; dpa_sp runs at the trimmed code.
- The trap's reactance at f0 is not absorbed. The carrier sees
  39.5 + j10.4 ohm at full power through its trap and inverter against
  R_opt of 37.63 ohm (the tool's network model on the sizes of `make` of
  2026-12-20 on commit a34e7fc), the listed miss stage-7.0.
- A line below about 17 ohm cannot meet the section's s11 with one spiral,
  the listed miss lines-4.5.
- The CB base follows Vcc, which the load line does not count. At slow_hot
  the CB emitter, which is the CE device's collector, sits at
  1.524 - 0.901 = 0.623 V, below the vce_ce of 0.7 V that the load line
  holds for the CE device at a fixed CB base. This is a
  hand figure from the load line's Vbe, and no run measures the CE device's
  Vce at full drive yet.
- The removed-stabiliser fault escapes (faults-2.1).
