# Power bench

dpa_pwr drives the whole PA from a 50 ohm source with a staircase of input
levels, one transient for each of 24.25, 26.5 and 27.5 GHz, and takes the
large-signal rows from the Fourier components of each settled step. The
rows are read over the usable drive only, the drive at which no HBT has
more than 3.8 V from collector to base (the kit's least BVCBO). The
npn13G2 model has avalanche but no breakdown, so above that drive it keeps
giving power that a part would not survive. The carrier runs at the tool's
code 10. The peaking code is trimmed once a corner (Ka-band Doherty PA and
the lengthsizer flow, section Bias and trim): `lengthsizer trim` searches
it in `make`, and the deck searches the code of its trim table and the two
neighbours again before it measures.

## Staircase

signoff's deck runs a staircase of eight steps for each run, placed from
the run's row of trim.csv. The tool's own staircases, whose crossing it
does not know beforehand, take the wide steps.

| staircase | steps, dBm of available power | used by |
|---|---|---|
| window | -20, then B - 0.5 and B + 0.5, then X - 2 to X + 2 in 1 dB steps | dpa_pwr in signoff |
| wide | -20, -7, -4, -1, 2, 5 and 8 | the search and the own-conditions run of `lengthsizer trim` |
| window and wide | the run's own window, with the wide steps and the search window's steps added where they lie 0.25 dB or more from every step already in; one staircase for the search and the measurement | `make power-corners` |

X is the crossing drive and B the back-off drive of trim.csv. Where the
back-off pair would come within 1 dB of X - 2 it continues the 1 dB steps
below X - 2, and a run whose own staircase never crossed takes X at 6 dBm.

| setting | value |
|---|---|
| first step | 1.2 ns, from the operating point |
| second step | 4.5 ns, from small signal to the back-off region |
| a step at most 1 dB above the one before | 2.0 ns |
| other steps | 3.0 ns |
| edges | 20 ps |
| Fourier windows | the last two windows of 12 cycles of each step |
| time step | at most 1 ps |

The source is a sine whose amplitude follows a PWL staircase behind 50 ohm,
so Pin is the source's available power. The levels are deck parameters, so
that the deck can set each row's staircase with alterparam. The drive of
each step is read back from the source's amplitude, and every step prints
one line:

- the fundamental power in the load over both windows;
- the strongest line at a sixth of the drive frequency that is no harmonic
  (f/6 to 11f/6 over both windows, which hold a whole number of cycles of
  each);
- the supply power over the last window from the mean Vcc and vdd_lv
  currents, and the CB base;
- the greatest Vcb and Vce over the second half of the step of each device
  group (carrier CB, carrier CE, peaking CB and peaking CE), and the lowest
  Vce of each CB group;
- the fundamental collector current of each stage (the sum of its CB
  devices' collector currents) and the carrier's fundamental collector
  swing, over the last window.

`lengthsizer pwr-figures` reads these lines and prints the figures and the
Doherty action table. It is signoff's post step for the bench, and the own
runs use the same procedure. A step fails the run, and gives no figure,
when its fundamental moves more than 0.05 dB between its two windows, or
when a line comes within 30 dB of the fundamental.

A reset drops the vectors saved before it, after which a device current
such as the CB collector current reads as one number. The deck therefore
saves its vectors in front of every transient, and tests/power.test
(power-5.0) reads a resistor's device current on the pad after a reset.

## Usable drive

For each frequency, the greatest Vcb of any group is taken at every step,
and the first step past 3.8 V ends the usable part. The crossing is
interpolated on the Pin axis between that step and the one before, and
Pout, PAE and the greatest Vce are interpolated there too. Over the steps
before the crossing and the crossing itself:

- Psat is the largest Pout;
- pae_peak is the largest PAE;
- the PAE at back-off is interpolated on the Pout axis at that Psat - 5 dB;
- vce_peak is the greatest Vce of any HBT.

op1db, the Pout where the gain has fallen 1 dB from that of the first step,
is read over the whole staircase, and the steps past the crossing are
printed with a mark. The band rows take the worst of the three frequencies,
the least for a row with a minimum and the greatest for vce_peak_v. op1db
and the gain of the first step are taken at f0. cross_pin_dbm, the least
crossing drive of the band, is the absolute maximum input power of the
datasheet's trim table. A crossing between steps more than 1 dB apart is
interpolated all the same and counted in cross_coarse, so a mismatch sample
or a planted fault that moves the crossing out of the window gives a figure
and not a failed run. A staircase whose crossing never comes is read over
every step, and the table says so. One that is past 3.8 V at its first
step has no usable part, and the run fails with no figure.

## Doherty action

The post step prints a table for each frequency, one line a step: drive,
Pout, PAE, the greatest Vcb and Vce with the group that holds them, the
lowest Vce of the carrier and peaking CB devices, both fundamental
collector currents, the carrier's swing and its load (swing over current).
Below each table it gives the figures of the action, which the band takes
like the rows:

| figure | what it is | band |
|---|---|---|
| trough_bo_v | the carrier CB's lowest Vce over the steps up to the back-off point and at that point, interpolated on Pout | least |
| share_bo_pct, share_psat_pct | the peaking stage's share of both stages' fundamental collector current at the back-off point and at Psat | f0 |
| swing_psat_v, load_psat_ohm | the carrier's swing and load at Psat | f0 |
| pae_dip_pts | the depth of the deepest PAE dip between two higher points of the curve over the usable part | greatest |

In a working Doherty the carrier reaches its design swing about 6 dB below
Psat, and from there the peaking stage supplies the extra current while
the carrier's swing holds and its load falls toward R_opt. Our window for
that swing is set by the trough, 0.5 V of Vce across the carrier CB device
up to the back-off point, and by the crest, 3.8 V from collector to base
at the end of the usable drive. The CB base sits at 1.645 V to share the
window between them (the note Stages, trap and lines, section Load line).

At tt and 26.5 GHz, on the deck's code 4 (signoff's run of 2026-12-20 on
commit 9107018, build/signoff/dpa/spec/dpa_pwr/tt/post.log):

| Pin, dBm | Pout, dBm | PAE, % | greatest Vcb, V | lowest Vce, carrier CB, V | lowest Vce, peaking CB, V | carrier current, mA | peaking current, mA | carrier swing, V | carrier load, ohm |
|---|---|---|---|---|---|---|---|---|---|
| -20.00 | -8.55 | 0.55 | 1.814 | 2.298 | 2.284 | 2.36 | 0.27 | 0.168 | 71.2 |
| -3.00 | 11.51 | 18.55 | 3.152 | 0.811 | 1.631 | 23.61 | 4.68 | 1.612 | 68.3 |
| -2.00 | 12.85 | 21.96 | 3.357 | 0.568 | 1.486 | 27.48 | 5.97 | 1.852 | 67.4 |
| 0.44 | 15.74 | 30.26 | 3.655 | 0.200 | 1.049 | 38.00 | 10.87 | 2.420 | 63.7 |
| 1.44 | 16.54 | 31.44 | 3.601 | 0.165 | 0.886 | 41.45 | 14.07 | 2.532 | 61.1 |
| 2.44 (past) | 17.18 | 31.66 | 3.820 | 0.152 | 0.721 | 44.50 | 18.58 | 2.581 | 58.0 |
| 3.44 (past) | 17.78 | 31.71 | 3.992 | 0.167 | 0.534 | 47.38 | 24.35 | 2.593 | 54.7 |
| 4.44 (past) | 18.38 | 31.86 | 4.120 | 0.172 | 0.329 | 50.47 | 31.31 | 2.586 | 51.2 |

The greatest Vcb is the carrier CB device's at every step. The crossing
comes at 2.35 dBm in and 17.12 dBm out. At the back-off point, 12.12 dBm
out between the second and third steps, the carrier's trough is 0.70 V and
the peaking stage carries 17.1 % of both stages' current; at Psat it
carries 29.1 %, and the carrier swings 2.58 V into 58.3 ohm. From the
back-off point to Psat the carrier's current grows by 1.7 times and its
swing by 1.5 times, while its load falls from 68 to 58 ohm. Past the
crossing the swing holds near 2.59 V and the load keeps falling, which is
the Doherty action that the crest bound stops short of. The PAE rises up
to the crossing, so it shows no dip between two peaks (pae_dip_pts is 0 at
every corner).

![Doherty action at tt](views/doherty_action_tt.png)

`make views` draws the picture above from the same log with
`lengthsizer action-data` and gnuplot (doc/views/doherty_action_tt.dat and
doc/views/doherty_action.gp); open symbols mark the steps past the
crossing.

| corner | trough at the back-off point, V | peaking share at back-off, % | peaking share at Psat, % | carrier swing and load at Psat | PAE dip, points |
|---|---|---|---|---|---|
| tt | 0.65 (27.5 GHz) | 17.1 | 29.1 | 2.58 V, 58.3 ohm | 0 |
| slow_hot | 0.56 (27.5 GHz) | 14.6 | 30.9 | 2.29 V, 55.7 ohm | 0 |
| fast_cold | 1.15 (27.5 GHz) | 15.5 | 21.0 | 2.37 V, 65.5 ohm | 0 |

The trough is the least of the band and the rest are taken at 26.5 GHz.
Before the Doherty repair, with the CB base at 2.145 V, the trough at tt
was 0.23 to 0.36 V around the back-off point (design review row 51). At
fast_cold the carrier still crosses 3.8 V while the peaking stage carries
about a fifth of the current, with 1.15 V of trough to spare, so there the
Psat is still mostly the carrier's (design review row 61).

## Settling

After a step the fundamental settles in two parts. The bias network takes
the new drive level within about 2.5 ns. The HBTs then heat: the kit's
npn13G2 has rth 6.1 kK/W and cth 0.83 pJ/K at Nx = 2 (rth x cth = 5.0 ns),
so the fundamental keeps drifting by about 0.015 dB a window for several
nanoseconds more. A staircase at slow_hot and 24.25 GHz with 6 ns steps
(the slow_hot deck of dpa_pwr at code 0 on its own, release 0.2) showed
both: at the step to 0 dBm the fundamental moved -0.100 dB between windows
1.9 ns into the step, -0.033 dB at 2.5 ns and -0.017 dB from 3.1 to 5.8 ns,
and at 3.1 ns it still lay 0.09 dB above its value at 5.8 ns.

The settling check thus holds the bias network, not the heating. The
second step takes the PA from -20 dBm to its back-off region, the largest
change of bias in the staircase. With 3.0 ns it moved 0.070 dB at slow_hot
and 24.25 GHz (signoff sim of dpa_pwr, 2026-12-20), and a slow_hot
staircase at 26.5 GHz and code 2 moved 0.048 dB with 3.0 ns, 0.0087 dB with
4.5 ns and 0.0031 dB with 6.0 ns (`lengthsizer staircase` with the hold
set in the run, 2026-12-20), so the second step holds 4.5 ns. A step 1 dB
above the one before moves the bias about a fifth as far, and 2.0 ns kept
every such step within 0.035 dB at the three corners of the same signoff
sim. A figure of the staircase is therefore the PA 2 to 4.5 ns after a
change of drive, up to about 0.1 dB from the thermally settled one at
slow_hot.

## Trim

The peaking code sets the peaking stage's quiescent current, and so where
the peaking stage starts to conduct. A code is scored at 26.5 GHz over its
own usable part by its PAE at its own Psat - 5 dB, among the codes that
meet the psat row (13 dBm), and ties go to the lower code. A code must beat
the best so far by more than 0.1 PAE points; where no code meets psat, the
greatest Psat wins.

**In `make`.** `lengthsizer trim` searches each locked corner with that
corner's model libraries at 27 C, Vcc 3.3 V and vdd_lv 1.2 V, one wide
staircase at 26.5 GHz a code: codes 2, 7 and 12, then two codes 2 either
side of the best, then two codes 1 either side of the best, at most seven
staircases a corner. Every stage runs the same wide staircase, because a
window of 1 dB steps reads the back-off PAE up to 0.5 points higher than
the wide one, and the search then chose between grids rather than codes
(design review row 56). The chosen code then runs once more at the
corner's own temperature and supplies, whose crossing and back-off drives
place signoff's window; where those are the search's, as at tt, the search
staircase serves. trim.csv holds, for each corner, the code, its scores,
the crossing and back-off drives of the search and of the own run, and the
gain of the own run's first step. The datasheet's table
build/ka_dpa/trim_table.md gives the code and the absolute maximum input
power of each corner. The planted faults' builds keep the clean build's
table.

**In the deck.** dpa_pwr holds the trim table. Its operating point gives
the run's temperature, from a B source of `temper`, and its Vcc, which
find the run's row and with it the code and both staircases; a run that no
row holds fails. The deck runs the search staircase at 26.5 GHz for the
row's code and its two neighbours at 27 C and nominal supplies, scores
each over its usable part inside the deck, and keeps the best in the const
plot. After each `reset` it issues `option temp=27`, because reset brings
back the deck's .temp while alterparam values persist (design review
finding 24). It then sets the run's own supplies and staircase, and each
`reset` of the measuring staircases brings back the run's temperature. At
the search conditions (tt and its mismatch samples) the chosen code's
search staircase is the measurement at 26.5 GHz, as the plan's budget
asks, and the deck prints a pwr_same line in its place. `pwr-figures` fails
a run when a search transient ran away from 27 C or 3.3 V, when a
measuring one ran away from the run's own, when the searched codes are not
the window, when the deck's score of a code differs from the tool's
reading of the same steps by more than 0.001, or when the deck's choice is
not the rule's. Every mismatch sample is trimmed the same way, since
signoff keeps a sample's mismatch across alterparam and reset.

The search of `make` of 2026-12-20 with the wide steps from -7 dBm
(build/characterise/trim.txt and build/ka_dpa/trim.csv, the design of
commit a34e7fc):

| corner | code | Psat in the search, dBm | PAE at Psat - 5 dB in the search, % | staircases | crossing at the corner, dBm in | back-off at the corner, dBm in |
|---|---|---|---|---|---|---|
| tt | 4 | 17.17 | 20.61 | 7 | 2.44 | -2.50 |
| slow_hot | 0 | 17.62 | 22.09 | 7 | none up to 8 dBm | 1.15 |
| fast_cold | 5 | 16.30 | 18.49 | 8 | -4.15 | -7.85 |

| corner | every code, code:Psat:PAE |
|---|---|
| tt | 2:16.74:20.12, 4:17.17:20.61, 5:17.29:20.67, 6:17.39:20.71, 7:17.48:20.71, 9:17.61:20.68, 12:17.75:20.58 |
| slow_hot | 0:17.62:22.09, 1:17.57:21.24, 2:17.60:20.91, 4:17.66:20.50, 7:17.72:20.11, 12:17.79:19.67 |
| fast_cold | 2:15.62:17.71, 4:16.11:18.29, 5:16.31:18.49, 6:16.40:18.49, 7:16.49:18.47, 9:16.63:18.40, 12:16.79:18.27 |

The staircases are seven at tt, where the search staircase of code 4 is
also the corner's own, and eight at slow_hot and fast_cold, counting the
own run. At tt the PAE at back-off is flat within 0.1 points from code 4
to code 9, so the tie keeps code 4; with the -10 dBm step in the wide
staircase code 7 had beaten code 4 by 0.106 points and the search took
code 7 (design review row 63). At slow_hot the own run at 85 C and
3.135 V did not reach 3.8 V by 8 dBm, so its window takes the crossing at
6 dBm and ends at 8 dBm.

The trim report also gives the Doherty action of the chosen code at each
corner's own conditions, on the wide staircase:

| corner | code | Psat, dBm | pae_bo5, % | carrier trough up to back-off, V | peaking share at back-off, % | peaking share at Psat, % | PAE dip, points |
|---|---|---|---|---|---|---|---|
| tt | 4 | 17.17 | 20.61 | 0.695 | 17.5 | 30.3 | 0 |
| slow_hot | 0 | 16.24 | 18.47 | 0.626 | 14.4 | 30.8 | 0 |
| fast_cold | 5 | 15.39 | 16.69 | 1.075 | 16.1 | 21.3 | 0 |

The deck's own search, on the window of each corner, chose code 6 at tt
(table code 7), code 0 at slow_hot (0) and code 5 at fast_cold (5). The
window reads the PAE at back-off more finely than the wide staircase, so
the deck's choice can move by one code from the table's, which is what the
window of three codes is for.

## Checks of the bench

- tests/power.test runs the deck on a matched 6.02 dB resistive pad with
  33 ohm on Vcc (power-5.0). The load takes a quarter of the available
  power at the first and the top step within 0.1 %, the supply power is the
  hand value 3.3^2/33 + 3.3^2/3k + 1.2 x 10 uA within 1 uW, the drives read
  back from the source are the window's levels, the output swing is a
  quarter of the source's amplitude, and the device current of the 150 ohm
  output shunt, read after a reset, gives 2.648 mA at the fundamental and a
  load of 150 ohm. power-5.2 holds a group's greatest Vcb and Vce on the pad
  to a quarter and a half of the source's amplitude, and power-5.3 the
  staircases to the run's row of the trim table.
- power-5.1 adds a product of the output with cos(pi f t) in series, which
  puts lines at f/2 and 3f/2 21 dB below the fundamental, and the run fails.
- power-6.0 runs the pad deck at .temp 85: every search transient runs at
  27 C, every measuring one at 85 C, and the tie of three equal codes goes
  to code 0. power-6.1 runs a copy of the deck without its `option temp=27`
  lines, whose search runs at 85 C, and the run fails. power-6.2 and 6.3
  run it with no row for 85 C and with rows just inside and past 0.5 C.
  power-6.4 shows the search staircase standing in for the one at f0 at
  27 C and not at 85 C, power-6.5 a log that names a code it did not
  search, and power-6.6 a row at the search conditions with a staircase of
  its own, both refused.
- power-1.x hold Psat, the peak PAE, the back-off PAE and drive and op1db of
  a synthetic staircase to hand calculations, power-2.x the band reduction
  with the worst frequency first and last, power-3.x a step just inside and
  just past each limit of the settling and line checks, and power-4.x
  garbled or missing lines.
- power-7.x hold the usable drive: a top step at 3.799 V is usable and one
  at 3.801 V is past the crossing (7.0); the greatest Vcb is taken over the
  four groups with the high one first and last (7.1, 7.2); a crossing
  against the hand value, with Psat, the back-off drive, the PAE at the
  crossing and the interpolated Vce (7.3); no crossing (7.4); a first step
  past 3.8 V fails (7.5); and fine against coarse steps (7.6).
- power-8.x hold the window against hand values, with its back-off pair
  moved below the crossing's steps and a run without a crossing, the wide
  steps merged just past and inside 0.25 dB, garbled drives, the holds of
  one staircase and of two that share their timing, in both orders, and
  (power-8.4) the one staircase of power-corners for a row whose search and
  own windows differ.
- tests/trim.test holds the rule with unequal values in both orders, the
  tie just inside and just past 0.1 points, and psat just inside and past
  13 dBm (trim-1.x). On a tabulated PAE surface (Pout of a soft limiter,
  PAE proportional to the output swing, a single hump over the codes) the
  search finds the best code at 0, 3, 6, 10 and 15 in at most seven
  staircases, and the back-off PAE it reads on the wide staircase lies on
  the surface within 0.2 dB of Psat - 5 dB (trim-2.x). trim-2.4 scores a
  code whose crossing cuts its usable Psat below the psat row against one
  that never crosses, in both orders. trim-3.x feed the trim table garbled,
  a crossing drive among them, and trim-4.x the in-deck search: a search at
  85 C, a choice other than the rule's, a wrong window, a run without a
  row, a score that disagrees, a staircase at the wrong temperature, and
  (trim-4.8) a deck that scored the whole staircase rather than its usable
  part each fail. trim-5.0 holds `lengthsizer staircase` to refusing an
  unknown run, a code of 16 and a garbled level before it runs anything.
  trim-6.x hold the trim report's Doherty action of the chosen code at
  each run's own conditions, and leave it out where a row has none.
- power-9.x hold the Doherty action figures to a hand calculation: the
  carrier's trough interpolated at the back-off point and the least of the
  steps before it, with the low step before the point and past it
  (9.0 to 9.2); the peaking share at the back-off point and at Psat, and
  the carrier's load there (9.0); the PAE dip between two peaks with the
  deep dip last and first and a curve that only falls after its peak
  (9.3 to 9.5); a step with no current in either stage and a back-off point
  below the first step, which fail (9.6, 9.7); the figures of a whole
  synthetic staircase (9.8); and the plot's columns of `lengthsizer
  action-data` and a log without f0, which fails (9.9, 9.10). power-2.0 and
  2.1 take the least trough and the greatest dip over the band, worst
  frequency first and last.

## Figures

signoff's run on the schematic (`signoff run signoff/dpa.toml`,
2026-12-20, on commit 9107018, build/signoff/dpa/spec/dpa_pwr/*/post.log):

| corner | code, table and deck | psat, dBm | pae_peak, % | pae_bo5, % | vce_peak, V | crossing of the band, dBm in | CB shift, mV | gain of the first step at f0, dB |
|---|---|---|---|---|---|---|---|---|
| tt | 4, 4 | 15.78 | 26.70 | 15.48 | 4.57 | 0.72 | +12.4 | 11.45 |
| slow_hot | 0, 0 | 15.70 | 22.85 | 16.65 | 4.36 | none up to 8 dBm | -5.8 | 7.54 |
| fast_cold | 5, 5 | 14.10 | 20.43 | 11.46 | 4.61 | -4.27 | +4.8 | 15.44 |

| corner | 24.25 GHz, crossing in and Pout there | 26.5 GHz | 27.5 GHz |
|---|---|---|---|
| tt | 0.72 dBm, 15.78 dBm | 2.35 dBm, 17.12 dBm | 2.90 dBm, 17.07 dBm |
| slow_hot | none up to 8 dBm in | none up to 8 dBm in | none up to 8 dBm in |
| fast_cold | -4.27 dBm, 14.10 dBm | -4.27 dBm, 15.28 dBm | -4.24 dBm, 15.33 dBm |

Every crossing lay between 1 dB steps of its window. psat (at least
13 dBm), pae_peak (12 %) and pae_bo5 (10 %) are met at every corner over
the usable drive, with the least margin at fast_cold and 24.25 GHz (1.1 dB
and 1.5 points). At slow_hot no frequency reaches 3.8 V up to the top step
at 8 dBm, so there the rows are read up to 8 dBm in. vce_peak, a stretch
row, is missed everywhere: where Vcb reaches 3.8 V the CB device's Vce is
about 4.6 V, so the row's 3.8 V of Vce lies well inside the usable drive.
op1db is not measured at any corner, because within 2 dB of the crossing
the gain at f0 has not yet fallen 1 dB below that of the first step. The
CB base moves at most 12 mV over the usable steps, within the 50 mV of
finding 7 of the plan's review (design review row 41).

Before the Doherty repair, with the CB base at 2.145 V, the same rows were
16.71, 15.97 and 16.72 dBm of Psat and 19.20, 16.82 and 15.24 % at
back-off (signoff's run of 2026-12-20 on the design of commit d925bf8).
The repair buys the carrier's trough with about 0.9 dB of Psat at tt,
0.3 dB at slow_hot and 2.6 dB at fast_cold, where the carrier alone sets the crossing at the
lower band edge (design review row 61).

In the four mismatch samples at tt, each trimmed in its own deck (codes 4,
3, 4 and 3 against the table's 4), the PAE at back-off was 15.24, 15.03,
16.27 and 15.04 % against the pae_bo5_mismatch row's 10 %, Psat 15.52 to
15.93 dBm, and the crossing of the band 0.58 to 0.93 dBm in.

**Second simulations.**

- The gain of the first step of the trim table's own staircase at tt,
  11.452 dB at code 4, agrees with dpa_sp's s21 at the same code,
  11.387 dB, within 0.3 dB (build/characterise/dpa.txt of `make`,
  2026-12-20, on commit 9107018). `make` no longer runs dpa_pwr, so this check now sits in
  `lengthsizer dpa`.
- The interpolated Psat against a staircase of 0.25 dB steps, on the
  design before the Doherty repair. At tt, 26.5 GHz and the deck's code 3,
  signoff's window (1 dB steps around the
  crossing) put the crossing at 3.66 dBm in and Psat at 17.24 dBm. The same
  approach steps followed by 0.25 dB steps from 2.75 to 4.5 dBm
  (`lengthsizer staircase ... tt 3 -20 -3.25 -2.25 1.36 2.36 2.75 3.0 ...
  4.5`, 2026-12-20) put it at 3.77 dBm in and 17.33 dBm, 0.09 dB above
  the interpolated figure, within the 0.2 dB asked of the method.
- The deck's own scores of the search agree with `pwr-figures`' reading of
  the same steps within 0.001, which every run checks.

## Eleven runs

`make power-corners` searches the code of every run of the
characterisation (each model library alone at both extremes besides the
three locked corners) and runs the deck at each with its own code and the
wide steps merged into its window, outside `make`. Its run of 2026-12-20
on commit a34e7fc (39 min on six cores, build/characterise/power_all.txt,
with the action figures from `lengthsizer pwr-figures` on each
build/characterise/power_all/RUN/run.log) gave:

| run | code, table and deck | psat, dBm | pae_peak, % | pae_bo5, % | vce_peak, V | crossing of the band, dBm in | trough at back-off, V | peaking share at Psat, % |
|---|---|---|---|---|---|---|---|---|
| tt | 7, 6 | 16.00 | 26.34 | 15.09 | 4.57 | 0.90 | 0.63 | 31.9 |
| slow_hot | 0, 0 | 16.42 | 22.90 | 18.24 | 4.35 | none | 0.43 | 38.1 |
| fast_cold | 5, 5 | 14.10 | 20.43 | 11.46 | 4.61 | -4.28 | 1.15 | 21.0 |
| cap_wcs | 2, 3 | 16.47 | 28.02 | 17.56 | 4.57 | 0.99 | 0.60 | 30.2 |
| cap_bcs | 9, 8 | 15.09 | 21.35 | 12.44 | 4.57 | 0.85 | 0.69 | 29.9 |
| res_wcs | 4, 4 | 15.87 | 26.94 | 15.50 | 4.57 | 0.79 | 0.63 | 30.4 |
| res_bcs | 5, 6 | 15.90 | 26.06 | 14.77 | 4.57 | 0.82 | 0.65 | 30.7 |
| hbt_wcs | 1, 1 | 15.61 | 25.37 | 15.33 | 4.58 | 3.20 | 0.48 | 42.8 |
| hbt_bcs | 4, 4 | 15.52 | 27.90 | 15.31 | 4.56 | -1.62 | 0.71 | 22.0 |
| mos_ss | 7, 6 | 16.00 | 26.36 | 15.11 | 4.57 | 0.92 | 0.63 | 32.0 |
| mos_ff | 6, 5 | 15.92 | 26.52 | 15.18 | 4.57 | 0.82 | 0.64 | 30.8 |

That run predates the wide staircase's start at -7 dBm (design review row
63), so its staircases also hold a step at -10 dBm and tt's table code is
7. Every deck ran this time, hbt_wcs among them (design review row 59), and
every binding row is met at the eleven runs, the least at fast_cold. op1db
comes only at fast_cold (21.81 dBm). At tt and fast_cold the figures agree
with signoff's run within 0.25 PAE points, because both read the same
window around the crossing.

Two troughs fall below 0.5 V here. At slow_hot no frequency crosses 3.8 V,
so Psat is the Pout of the top step, and this staircase carries the search
window's steps up to 9.46 dBm, 1.46 dB past signoff's top step at 8 dBm.
Its Psat is then 16.42 against 15.70 dBm, its back-off point 0.7 dB
higher, and the trough there 0.43 V at 27.5 GHz, against 0.56 V at
signoff's 8 dBm. The trough at slow_hot therefore holds only up to the
plan's top drive of 8 dBm. hbt_wcs, a library run at 27 C,
gives 0.48 V. The trough figure is asked at the locked corners, where it
is met, and these two show how little room the CB base at 1.645 V leaves
on the slow side (design review row 61).

## Faults

Two planted faults guard the power stages, each a patch in tests/faults/
that signoff applies to a copy of the project and its build. Their builds
remake the sizes, schematics, netlists and benches with
`make -B sizes schematics netlists benches -o build/ka_dpa/trim.csv`, so
that the clean build's trim table stands (design review finding 23) and
the drawn cells, which these faults leave alone, are not drawn again.

| fault | patch | row it must fail | tt | slow_hot | fast_cold |
|---|---|---|---|---|---|
| bias_codes_swapped | the carrier and peaking code buses swapped where dpa meets bias_dac | gain, at least 6 dB | 4.35 dB | -26.88 dB | 10.16 dB |
| peaking_fingers_halved | the peaking cell drawn with Nx 1 CE and Nx 4 CB devices, the sizing unchanged | s11, at most -10 dB | -8.54 dB | -10.16 dB | -7.70 dB |

The gain figures are signoff's fault run of 2026-12-21 on commit 05b66f6,
the s11 figures the own corner run of dpa_sp on a copy with the patch
applied (`make build/characterise/dpa.txt`, 2026-12-21), where the split
imbalance of the stage inputs also rose to 2.0 to 3.7 dB against 0.5 dB.
With the buses swapped, the carrier sits near cut-off on the peaking code
and the peaking stage on code 10, and the small-signal gain falls below the
row. With half the peaking fingers, the peaking stage's input moves far
from Z_peaking and the divider no longer matches. Both are caught on the
schematic (design review row 66).

Until commit c2aee21 the two faults named the power rows pae_bo5 and psat,
which neither broke: the PAE at back-off stayed above the row, at
fast_cold by 0.65 points, and Psat over the usable drive moved by less
than 0.5 dB at every corner with half the peaking fingers, because the
crossing is the carrier CB device's and the carrier sets the usable drive
(signoff's fault run of 2026-12-20 on commit 9107018). Each run of those
rows also cost CI three staircases at three corners.

## Budget

| item | figure |
|---|---|
| one `signoff sim signoff/dpa.toml dpa_pwr --corner tt --schematic --samples 0` | 268.6 CPU-seconds (4.5 CPU-minutes) and 270 s of wall time on one core, on the design before the Doherty repair (2026-12-20): three search staircases (codes 1 to 3) and two measuring ones, 18.7 ns each, the search staircase of the chosen code standing in at 26.5 GHz; 2.9 CPU-seconds a simulated ns |
| `make` | 9 min 3 s of wall time and 30 min 33 s of CPU on the 8 cores of this machine (2026-12-20, commit a34e7fc), of which the trim search is 22 staircases of 23.7 ns, 20.7 ns since commit 9107018; `make` runs no dpa_pwr |
| `signoff run signoff/dpa.toml` | 19 min 5 s of wall time and 68 min 41 s of CPU on 8 cores (2026-12-20, commit a34e7fc, while `make test` shared the cores for its first minutes), of which the spec check took 456 s and the faults check 687 s; 24 min 37 s on six cores beside CI on commit 9107018 |
| .ci/run on 2 cores | 3345 s (55.8 minutes) on a clean clone of commit 9107018 with taskset -c 0,1 and an empty HOME (2026-12-20), while signoff ran on the other six cores for its first 25 minutes: `make test` about 215 s, `make` about 1080 s (the trim search 875 s), signoff's spec check 1179 s and its faults check 938 s. The same design with the -10 dBm step took 3387 s on commit a34e7fc and 3633 s on commit b29126d (design review row 63). With both stages drawn, extracted and re-simulated, commit c2aee21 took 3568 s (2026-12-21, while studies ran on four of the other cores): `make test` about 230 s, `make` about 830 s, signoff's spec check 1387 s and its faults check about 20 minutes, nearly all of it peaking_fingers_halved's psat, which then named s11 instead (design review row 66). Commit 1b49d38 took 3194 s (53.2 minutes, 2026-12-21, the other cores idle): `make test` about 290 s, `make` 1324 s (its trim search 18.7 minutes against 11.5 on commit c2aee21, the same search), signoff's spec check 1515 s and its faults check 56 s. The budget is 60 minutes |

The plan's figure for one run is 5 CPU-minutes on the extracted netlist.
No extracted netlist of the PA exists yet, so that figure is not measured,
and the schematic already takes 4.5 CPU-minutes at tt and about a fifth
more at slow_hot and fast_cold, which run a third measuring staircase.
Reading the rows over the usable drive costs time in two places. A run of
the deck holds three search staircases and two or three measuring ones of
eight steps and 18.7 ns, where release 0.2 held five of five steps and
13.2 ns, and the search in `make` holds seven wide staircases a corner
(20.7 ns each) and one at the corner's own conditions. `make` no longer runs
dpa_pwr at the locked corners, which signoff runs.

CI on 2 cores therefore went from 1890 s at release 0.2 to about 3400 s.
The same design's CI moved by about 7 % between runs, and one run of the
wide staircase with its -10 dBm step reached 3633 s, so the search's wide
staircase now starts its steps at -7 dBm (design review row 63). That
moved the search's scores by at most 0.07 points and took tt's table code
from 7 to 4 through the tie. A time step of 1.5 ps in the tool's own
staircases would take a third off each, but it stopped slow_hot's
own-conditions run on a time step too small. The levers left are shorter
holds (a 1 dB step moved at most 0.033 dB in 2.0 ns in signoff's run on
commit a34e7fc, against the 0.05 dB of the settling check) and one
transient for the three measuring frequencies; each needs the settling and
the figures checked again at every corner.

## Not done yet

- fast_cold keeps the least margins, 1.1 dB of Psat and 1.5 points of
  PAE at back-off at 24.25 GHz, because there the carrier crosses 3.8 V
  while the peaking stage carries about a fifth of the current (design
  review row 61).
- The PAE rises up to the crossing at every corner, so the curve has no
  second efficiency peak and no dip; the peaking stage's share at Psat is
  21 to 32 %, where the load line's equal currents at full power would
  have it carry half.
- vce_peak, a stretch row, is missed at every corner, and op1db is not
  measured within signoff's staircase.
- At slow_hot no frequency crosses 3.8 V of Vcb up to the top step at
  8 dBm, so its rows there are read up to 8 dBm.
- The datasheet's absolute maximum input power comes from the tool's own
  run at 26.5 GHz. signoff's cross_pin_dbm gives the least of the band,
  0.72 dBm at tt against the table's 2.44 dBm, and -4.27 dBm at fast_cold
  against -4.15 dBm, so the datasheet must take signoff's figure.
- The PA has no layout. With the drawn stages in place of xschem's, it
  misses gain at slow_hot and psat, pae_peak and pae_bo5 at the top of the
  band. Every dpa row therefore stays on signoff/pending.
