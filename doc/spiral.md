# Spiral inductor model

We model the kit's inductor2 PCell (library SG13_dev), an octagonal spiral on TopMetal2 with a TopMetal1 underpass and two parallel leads down to the pins. The model exists twice, as Tcl procedures in lib/lengthsizer/spiral.tcl and as the SPICE subcircuit `inductor2` in models/inductor2.lib. The SPICE file is written by `::lengthsizer::spiral::write_model` from the same constants, and a test checks that the committed file matches a fresh one. All values are SI.

## Geometry

The PCell takes the width w, the space s, the inner diameter d (across the flats of the innermost octagon) and the turn count nr_r. Each turn adds 2(w + s) to the diameter, so the outer diameter is d + 2·n·w + 2·(n − 1)·s. The PCell actually adds a further 10 nm per side for every turn after the first, which we ignore (below 0.05 % of L).

The conductor length is the sum of the octagon perimeters along the centre line of each turn, 8·(√2 − 1)·(d + w + 2k(w + s)) for turn k. The leads are added separately (see below). The underpass is left out, so Rdc and csub are slightly low.

The PCell rounds d down to a 10 nm grid and silently raises any d below `inductor_minD` (PCell utility functions) to that minimum. `diameter` therefore rounds up to 10 nm, so the PCell draws exactly the value we model, and refuses a result below the minimum. For w = 6 µm and s = 2.1 µm the minimum is 34.08 µm with one turn and 58.82 µm with two.

## Network

| element | between | value |
|---|---|---|
| series inductor | p and n1 | L_wheeler + L_lead − Rdc·T |
| series resistor | n1 and n2 | Rdc |
| section k (k = 1 to 3) | n(k+1) and n(k+2), the last ending on m | R_k = a_k·Rdc in parallel with L_k = b_k·Rdc |
| end capacitors | p to sub and m to sub | csub/2 each |

The series impedance is Z_s = jωL_s + Rdc·(1 + Σ jω·b_k·a_k/(a_k + jω·b_k)). `series_z` returns it as {re im}, and `elements` returns the dict {l rdc csub ladder} with l the series inductor and ladder the absolute {R_1 L_1 R_2 L_2 R_3 L_3}. Both take an optional temperature in °C (default 27), which scales every resistor as described under Temperature.

## Inductance

L follows the modified Wheeler expression of Mohan et al., "Simple accurate expressions for planar spiral inductances", with the octagon coefficients K1 = 2.25 and K2 = 3.55. The current-sheet expression of the same paper (c1 = 1.07, c2 = 2.29, c3 = 0, c4 = 0.19) is kept as an independent check. The two agree within 2 % down to a fill ratio (d_out − d)/(d_out + d) of about 0.09 and part for hollow single turns, where they are 7.5 % apart at a fill ratio of 0.05 (300 pH in one turn at w = 6 µm). `diameter` inverts the Wheeler expression in closed form, because for fixed w, s and n the mean diameter is the positive root of a quadratic.

## Leads

The PCell draws two parallel leads of width w from the pins at y = −1 µm up to the lower edge of the innermost turn, which lies at y = 30 µm + (n − 1)(w + s). The kit's LVS deck places the device pins on the lead ends (y = −1 to 1 µm), so the leads belong to the device. Each lead has a free length of

lead_length = 31 µm + (n − 1)·(w + s)

and the pair carries opposite currents, so we treat it as coplanar strips with L' = μ0·K(k)/K(k') and k = gap/(gap + 2w). K(k)/K(k') uses Hilberg's closed form, π/ln(2(1 + √k')/(1 − √k')) for k ≤ 1/√2 and ln(2(1 + √k)/(1 − √k))/π above, which is within 3 ppm of the exact ratio and can be written as a SPICE expression.

| turns | layer | lead centres | gap |
|---|---|---|---|
| 1 | TopMetal2 | ±(w + s)/2 | s |
| 2 | TopMetal1, under the outer turn, TopVia2 to the inner turn | ±(w + s)/2 | s |
| 3 or more | TopMetal1, under the outer turns | ±(x_via + 1.5w + s) | 2·(x_via + w + s) |

Here x_via = w/√2 + 0.9143·s + 20 nm, the PCell's via position without its grid snapping (below 10 nm). A test draws the PCell in KLayout and checks lead_length and the gap against the drawn shapes for one to three turns.

At w = 10 µm and s = 2.1 µm, k = 0.095 and L' = 0.528 pH/µm, so the 31 µm leads of one turn add 16.37 pH. Two turns add 22.76 pH, and three turns, whose leads are 42.2 µm apart, add 66.9 pH. Against a 150 pH spiral the leads are about 11 %, far too much to leave out. The part of a TopMetal1 lead that runs under the outer turns is treated as free line.

`inductance` remains the coil alone, because the layout check compares it and the current-sheet expression with the drawn coil. `lead` gives the pair, `total` gives coil and leads, and `diameter_total` returns the d whose total equals L, which is `diameter` of L minus the leads. It refuses an L that the leads alone reach.

Rdc and csub include both leads (2·lead_length of strip). For two or more turns the leads are TopMetal1, so they take RSTM1 = 18 mΩ/sq and 6.02 aF/µm² (6.03 µm of oxide, TILD0 + TMET1 to TMET5 + TILD1 to TILD4 + TILDTM1). The skin ladder is scaled by the whole Rdc and so gives the 2 µm TopMetal1 leads the TopMetal2 ratio (2.87 at 26.5 GHz, against 2.08 for TopMetal1). This overstates R at f0 by about 5 % for two turns at w = 10 µm and d = 80 µm, which errs on the safe side.

## Resistance and skin effect

Rdc is the TopMetal2 sheet resistance times the length over the width. We use RSTM2 = 11 mΩ/sq (typical, section 2.13 of the SG13G2 process specification) and TTM2 = 3.0 µm (section 2.16). At high frequency the current crowds into both faces of the strip, and we take R/Rdc = x/(1 − e^−x) with x = t/(2δ) and δ = √(ρ/(π·f·μ0)), ρ = Rsh·t. This gives δ = 0.56 µm and R/Rdc = 2.87 at 26.5 GHz, and 4.67 at 79.5 GHz.

The ratio is realised with three parallel R-L sections so that AC and transient runs see the same model. We fitted a_k and the corner frequencies once, by least squares on the relative error at 41 log-spaced points from 1 to 100 GHz (`fit 3` reproduces them). The fit stays within 1.6 % of the ratio from 1 to 100 GHz. Two sections left 8 % error, which is too much.

| k | a_k | b_k (s) | corner a_k/(2π·b_k) |
|---|---|---|---|
| 1 | 0.461797 | 8.01418e-11 | 0.917 GHz |
| 2 | 1.003680 | 1.62640e-11 | 9.82 GHz |
| 3 | 3.988203 | 9.08321e-12 | 69.9 GHz |

Each section is inductive below its corner, so the ladder adds inductance that fades with frequency, much like internal inductance. We subtract the ladder's inductance at 26.5 GHz, T·Rdc with T = 1.0001e-11 s, from the series inductor, so that Im(Z_s)/ω equals `total` exactly at f0. Matching at DC instead would leave the model 30 % low at f0. Away from f0 the inductance drifts, to −2.1 % at 79.5 GHz and +19 % at 1 GHz for the reference spiral below. Narrow lines drift further (−4.9 % at 79.5 GHz for 150 pH at w = 2 µm), so a harmonic trap should be sized with `series_z` rather than `total`.

## Substrate capacitance

The PCell blocks fill under the coil, so only oxide lies between TopMetal2 and the substrate. Section 2.16 gives 10.83 µm from the substrate to the underside of TopMetal2 (TILD0 + TMET1 to TMET5 + TILD1 to TILD4 + TILDTM1 + TTM1 + TILTM2), so ε0·4.1/10.83 µm = 3.35 aF/µm². csub is this figure times the drawn area (length × w) of coil and leads, and half of it is placed at each end. Fringing and substrate loss are not modelled.

## Temperature

The sheet resistances hold at T0 = 27 °C (section 1.2 of the process specification), and section 2.13 gives TC1RSTM2 = 3800 ppm/K and TC1RSTM1 = 3700 ppm/K. Rdc and every ladder resistor R_k are scaled by 1 + tc·(T − 27 °C), and the ladder inductors L_k keep their 27 °C values. This is what skin effect asks for. The ladder realises Rdc·g(f/f_δ) with f_δ proportional to ρ, and scaling each R_k by ρ'/ρ with L_k fixed moves each section's corner by ρ'/ρ. The scaled ladder is therefore exactly Rdc'·G(f·ρ/ρ'), with G the 27 °C fit, and at high frequency R grows as √ρ. A test checks R at 26.5 GHz at 85 °C and −40 °C against the skin formula with the scaled ρ (within the 1.6 % fit error).

For two or more turns the TopMetal1 leads and the TopMetal2 coil share one Rdc. We give it a single coefficient, the two coefficients weighted by their resistance at 27 °C, rather than splitting Rdc, because the weighted value keeps Rdc exact at every temperature and the ladder is scaled by the whole Rdc anyway. At w = 10 µm, d = 80 µm and two turns it is 3783 ppm/K. `temperature_coefficient` returns it and `rdc_at` gives Rdc at a temperature, while `rdc` stays the 27 °C value.

The series inductor trim stays computed at 27 °C. The L_k dominate only below their corners, so Im(Z_s)/ω at 26.5 GHz moves by 0.6 % at most between −40 °C and 85 °C (−0.58 % and +0.43 % for the reference spiral).

In models/inductor2.lib every resistor carries `tc1={coefficient}`. We checked on ngspice-45 that the resistor value becomes R·(1 + tc1·(T − TNOM)), with TNOM = 27 °C by default and T set by `.temp`, and that this holds for a value given as a {param} expression, for tc1 given as an expression, and inside a subcircuit. Note that the `@r[resistance]` vector reports the 27 °C value, so the scaling must be checked through currents. A deck must leave TNOM at 27 °C (the kit's .spiceinit keeps its `option tnom=28` commented out).

At 26.5 GHz Rdc rises by 22 % at 85 °C but R only by 13.5 %, because the skin depth grows with ρ.

| spiral | T | Rdc | R at 26.5 GHz | Q at 26.5 GHz |
|---|---|---|---|---|
| reference (w = 6 µm, d = 39.6 µm) | −40 °C | 0.291 Ω | 0.936 Ω | 18.8 |
| | 27 °C | 0.391 Ω | 1.112 Ω | 16.0 |
| | 85 °C | 0.477 Ω | 1.261 Ω | 14.1 |
| divider (w = 10 µm, s = 2.1 µm, d = 60.98 µm, one turn) | −40 °C | 0.244 Ω | 0.783 Ω | 31.8 |
| | 27 °C | 0.327 Ω | 0.930 Ω | 26.9 |
| | 85 °C | 0.399 Ω | 1.055 Ω | 23.7 |

## Reference spiral

For w = 6 µm, s = 2.1 µm, d = 39.6 µm and one turn:

| figure | value |
|---|---|
| coil L (Wheeler) | 87.88 pH |
| coil L (current sheet) | 87.68 pH |
| lead L (k = 0.149, 31 µm) | 18.63 pH |
| total L | 106.51 pH |
| conductor length | 151.1 µm of coil and 62 µm of leads |
| Rdc | 0.391 Ω |
| R at 26.5 GHz | 1.112 Ω (hand value Rdc × 2.869 = 1.121 Ω) |
| R at 79.5 GHz | 1.836 Ω (hand value 1.825 Ω) |
| Q at 26.5 GHz | 16.0 |
| csub | 4.28 fF |

A single turn of 150 pH total at w = 10 µm, the width the sizing uses, needs d = 60.92 µm (133.6 pH of coil and 16.4 pH of leads) and has a Q of 26.9 at 26.5 GHz. Sized without the leads it had d = 67.39 µm and a Q of 31.1. At 150 pH the Q is 17.8 at w = 6 µm (d = 56.34 µm), 12.7 at 4 µm and 7.0 at 2 µm. These figures are upper bounds, because substrate loss and proximity effect between turns are left out.

## SPICE use

The kit's xschem symbol netlists an instance as `XL1 p m sub inductor2 w=6e-06 s=2.1e-06 d=3.96e-05 nr_r=1 m=1`. ngspice takes m as a parallel multiplier (m=2 halves Z_s and doubles the end capacitors). benches/spiral_ac.sp drives p with m and sub held at ground through sense sources, so the current in m gives Z_s directly and the current in sub gives the p-side capacitor.

## Tests

`tclsh tests/spiral.test` runs the suite, and tests/all.tcl picks it up. The ngspice tests run one thread in build/tests/spiral under a 120 s timeout, and the temperature runs add a `.temp` card to a copy of benches/spiral_ac.sp and check the temperature in the ngspice log. The lead test draws inductor2 with `klayout -zz -r` (KLAYOUT_PATH set to the kit's libs.tech/klayout) under the same timeout. A missing ngspice or klayout, or a failed run, fails the test.
