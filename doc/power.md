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
| wide | -20, -10, -7, -4, -1, 2, 5 and 8 | the search and the own-conditions run of `lengthsizer trim` |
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
In a working Doherty the carrier reaches its design swing about 6 dB below
Psat, and from there the peaking stage supplies the extra current while
the carrier's swing holds and its load falls toward R_opt.

At tt and 26.5 GHz, on the deck's code 3 (signoff's run of 2026-12-20,
build/signoff/dpa/spec/dpa_pwr/tt/post.log):

| Pin, dBm | Pout, dBm | PAE, % | greatest Vcb, V | lowest Vce, carrier CB, V | lowest Vce, peaking CB, V | carrier current, mA | peaking current, mA | carrier swing, V | carrier load, ohm |
|---|---|---|---|---|---|---|---|---|---|
| -20.00 | -8.41 | 0.57 | 1.314 | 1.801 | 1.778 | 2.44 | 0.26 | 0.167 | 68.6 |
| -3.25 | 11.43 | 18.47 | 2.612 | 0.362 | 1.159 | 23.84 | 4.24 | 1.582 | 66.4 |
| -2.25 | 12.73 | 21.78 | 2.749 | 0.234 | 1.021 | 27.59 | 5.26 | 1.806 | 65.4 |
| 1.36 | 15.60 | 24.94 | 3.220 | 0.149 | 0.563 | 38.04 | 13.77 | 2.159 | 56.8 |
| 2.36 | 16.30 | 25.02 | 3.473 | 0.173 | 0.401 | 40.98 | 18.73 | 2.194 | 53.6 |
| 3.36 | 17.04 | 25.34 | 3.711 | 0.204 | 0.229 | 44.44 | 24.89 | 2.224 | 50.1 |
| 4.36 (past) | 17.71 | 25.58 | 4.006 | 0.239 | 0.127 | 47.92 | 31.49 | 2.258 | 47.1 |
| 5.36 (past) | 18.18 | 24.94 | 4.422 | 0.276 | 0.058 | 50.93 | 37.47 | 2.319 | 45.5 |

The greatest Vcb is the carrier CB device's at every step. The peaking
stage now conducts by the crossing, with 24.9 mA against the carrier's
44.4 mA, and the carrier's load falls from 66 to 50 ohm. Its design swing is
1.07 V and its R_opt 36.2 ohm, though, and at the back-off point (12.24 dBm
out, between the second and third steps) the carrier already swings 1.7 V
into 66 ohm with its trough at 0.23 to 0.36 V of Vce, below the window's
0.5 V (design review row 51). This is the state that the Doherty repair
takes up.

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

The search of `make` of 2026-12-20 (build/characterise/trim.txt and
build/ka_dpa/trim.csv):

| corner | code | Psat in the search, dBm | PAE at Psat - 5 dB in the search, % | staircases | crossing at the corner, dBm in | back-off at the corner, dBm in |
|---|---|---|---|---|---|---|
| tt | 2 | 16.84 | 19.73 | 7 | 3.36 | -2.75 |
| slow_hot | 1 | 16.84 | 18.99 | 7 | none up to 8 dBm | 1.21 |
| fast_cold | 5 | 17.16 | 20.33 | 8 | -1.31 | -6.63 |

| corner | every code, code:Psat:PAE |
|---|---|
| tt | 0:15.93:18.34, 1:16.62:19.54, 2:16.85:19.73, 3:16.98:19.78, 4:17.07:19.75, 7:17.22:19.58, 12:17.36:19.24 |
| slow_hot | 0:16.48:18.87, 1:16.84:18.99, 2:16.97:18.89, 4:17.06:18.63, 7:17.14:18.31, 12:17.21:17.92 |
| fast_cold | 2:16.48:19.60, 4:16.99:20.19, 5:17.16:20.33, 6:17.29:20.37, 7:17.40:20.40, 9:17.58:20.39, 12:17.79:20.31 |

The staircases are seven at tt, where the search staircase of code 2 is
also the corner's own, and eight at slow_hot and fast_cold, counting the
own run. Above code 5 the PAE at back-off moves by less than the tie, and
Psat keeps rising with the peaking current. At slow_hot the own run at
85 C and 3.135 V did not reach 3.8 V by 8 dBm, so its window takes the
crossing at 6 dBm and ends at 8 dBm.

The deck's own search, on the window of each corner, chose code 3 at tt
(table code 2), code 0 at slow_hot (1) and code 6 at fast_cold (5). The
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
2026-12-20, build/signoff/dpa/spec/dpa_pwr/*/post.log):

| corner | code, table and deck | psat, dBm | pae_peak, % | pae_bo5, % | vce_peak, V | crossing of the band, dBm in | CB shift, mV | gain of the first step at f0, dB |
|---|---|---|---|---|---|---|---|---|
| tt | 2, 3 | 16.71 | 24.56 | 19.20 | 4.56 | 3.32 | -9.7 | 11.59 |
| slow_hot | 1, 0 | 15.97 | 20.84 | 16.82 | 4.48 | 7.92 | -62.1 | 7.70 |
| fast_cold | 5, 6 | 16.72 | 27.17 | 15.24 | 4.62 | -2.65 | +5.6 | 15.65 |

| corner | 24.25 GHz, crossing in and Pout there | 26.5 GHz | 27.5 GHz |
|---|---|---|---|
| tt | 3.32 dBm, 17.63 dBm | 3.66 dBm, 17.24 dBm | 3.42 dBm, 16.71 dBm |
| slow_hot | none up to 8 dBm in | none up to 8 dBm in | 7.92 dBm, 15.97 dBm |
| fast_cold | -2.65 dBm, 16.72 dBm | -1.25 dBm, 17.32 dBm | -1.01 dBm, 17.21 dBm |

Every crossing lay between 1 dB steps of its window. psat (at least
13 dBm), pae_peak (12 %) and pae_bo5 (10 %) are met at every corner over
the usable drive. At slow_hot the staircase of 24.25 and 26.5 GHz stays
below 3.8 V up to its top step at 8 dBm, so there the rows are read up to
8 dBm in. vce_peak, a stretch row, is missed everywhere: where Vcb reaches
3.8 V the CB device's Vce is about 4.6 V, so the row's 3.8 V of Vce lies
well inside the usable drive. op1db is not measured at any corner, because
within 2 dB of the crossing the gain at f0 has not yet fallen 1 dB below
that of the first step. The CB base moves at most 62 mV over the usable
steps, at slow_hot, against the 50 mV of finding 7 of the plan's review
(design review row 41).

In the four mismatch samples at tt, each trimmed in its own deck (codes 2,
3, 3 and 3 against the table's 2), the PAE at back-off was 19.39, 18.19,
19.57 and 18.20 % against the pae_bo5_mismatch row's 10 %, Psat 16.50 to
16.78 dBm, and the crossing of the band 2.99 to 3.53 dBm in.

**Second simulations.**

- The gain of the first step of the trim table's own staircase at tt,
  11.562 dB at code 2, agrees with dpa_sp's s21 at the same code,
  11.489 dB, within 0.3 dB (build/characterise/dpa.txt of `make`,
  2026-12-20). `make` no longer runs dpa_pwr, so this check now sits in
  `lengthsizer dpa`.
- The interpolated Psat against a staircase of 0.25 dB steps. At tt,
  26.5 GHz and the deck's code 3, signoff's window (1 dB steps around the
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
stopped at hbt_wcs: the staircase at 27.5 GHz hit a time step too small
in a carrier CB device at 28.7 ns, on its top steps near 8 dBm, past the
crossing, so the target failed and wrote no report (design review row 59).
The other ten decks ran, and `lengthsizer pwr-figures` on their logs
(build/characterise/power_all/RUN/run.log) gives:

| run | code, table and deck | psat, dBm | pae_peak, % | pae_bo5, % | vce_peak, V | crossing of the band, dBm in | CB shift, mV |
|---|---|---|---|---|---|---|---|
| tt | 2, 3 | 16.72 | 24.57 | 19.33 | 4.56 | 3.34 | -9 |
| slow_hot | 1, 0 | 15.98 | 20.87 | 16.79 | 4.48 | 7.94 | -62 |
| fast_cold | 5, 6 | 16.72 | 27.25 | 15.26 | 4.62 | -2.71 | +6 |
| cap_wcs | 2, 2 | 16.29 | 23.66 | 17.93 | 4.56 | 3.08 | -10 |
| cap_bcs | 4, 4 | 17.39 | 26.00 | 17.94 | 4.56 | 3.33 | -9 |
| res_wcs | 2, 2 | 16.67 | 24.54 | 19.45 | 4.56 | 3.24 | -12 |
| res_bcs | 4, 3 | 16.72 | 24.48 | 18.95 | 4.56 | 3.19 | -9 |
| hbt_wcs | 1, 1 | no figure | | | | | |
| hbt_bcs | 4, 5 | 16.66 | 24.74 | 17.66 | 4.56 | 0.29 | +2 |
| mos_ss | 2, 3 | 16.73 | 24.57 | 19.38 | 4.56 | 3.35 | -9 |
| mos_ff | 2, 3 | 16.73 | 24.56 | 19.35 | 4.56 | 3.32 | -9 |

At the locked corners psat agrees with signoff's run within 0.02 dB and
the PAE figures within 0.13 points, although the staircases here hold the
wide steps too. op1db comes at fast_cold
(20.60 dBm) and hbt_bcs (20.03 dBm), where the staircase runs past 2 dB
above the crossing. Every binding row is met at the ten runs.

## Faults

Two planted faults guard the power rows, each a patch in tests/faults/
that signoff applies to a copy of the project and its build, rebuilt with
`make -B cells -o build/ka_dpa/trim.csv` so that the clean build's trim
table stands (design review finding 23). signoff's fault run of
2026-12-20, read over the usable drive:

| fault | patch | row it must fail | tt | slow_hot | fast_cold |
|---|---|---|---|---|---|
| bias_codes_swapped | the carrier and peaking code buses swapped where dpa meets bias_dac | pae_bo5 | no figure: the deck's search at code 1 stopped on a time step too small in a carrier CB device | no figure: the first step moved 0.088 dB | 14.42 %, gain of the first step 9.20 dB against 15.65 dB |
| peaking_fingers_halved | the peaking cell drawn with Nx 1 CE and Nx 4 CB devices, the sizing unchanged | psat | 16.87 dBm | 16.05 dBm | 16.73 dBm |

Neither is caught. Both rows fail without the fault too, because the PA
has no layout, so signoff reports that the fault can catch nothing; and
the figures show that neither fault would fail its row on the schematic
either. With the buses swapped, the carrier sits near cut-off on the
peaking code and the peaking stage on code 10; where a figure comes, the
PAE at back-off stays above the row and the small-signal gain falls, which
the gain row would catch. With half the peaking fingers, Psat over the
usable drive moves by less than 0.2 dB at every corner, because the
crossing is the carrier CB device's and the carrier sets the usable drive.
Both stand on signoff/pending as dpa:faults:bias_codes_swapped and
dpa:faults:peaking_fingers_halved (design review rows 44 and 45); the
design is not weakened to catch them.

## Budget

| item | figure |
|---|---|
| one `signoff sim signoff/dpa.toml dpa_pwr --corner tt --schematic --samples 0` | 268.6 CPU-seconds (4.5 CPU-minutes) and 270 s of wall time on one core, 2026-12-20: three search staircases (codes 1 to 3) and two measuring ones, 18.7 ns each, the search staircase of the chosen code standing in at 26.5 GHz; 2.9 CPU-seconds a simulated ns |
| `make` | 8 min 10 s of wall time and 27 min 23 s of CPU on the 8 cores of this machine (2026-12-20), of which the trim search is 22 staircases of 23.7 ns; `make` runs no dpa_pwr |
| `signoff run signoff/dpa.toml` | 23 min 25 s of wall time and 95 min 38 s of CPU on 8 cores (2026-12-20), of which the spec check took 523 s and the faults check 881 s |
| .ci/run on 2 cores | 3437 s (57.3 minutes) on a clean clone of commit 61c07ac with taskset -c 0,1 and an empty HOME (2026-12-20), while the other six cores ran `make power-corners`; `make test` 190 s, `make` 920 s (the trim search 825 s), signoff's spec check 1244 s and its faults check 1085 s. 3444 s on commit 0001f2d with the other cores idle, of which the spec check 1215 s and the faults check 1023 s. The budget is 60 minutes |

The plan's figure for one run is 5 CPU-minutes on the extracted netlist.
No extracted netlist of the PA exists yet, so that figure is not measured,
and the schematic already takes 4.5 CPU-minutes at tt and about a fifth
more at slow_hot and fast_cold, which run a third measuring staircase.
Reading the rows over the usable drive costs time in two places. A run of
the deck holds three search staircases and two or three measuring ones of
eight steps and 18.7 ns, where release 0.2 held five of five steps and
13.2 ns, and the search in `make` holds seven wide staircases of 23.7 ns a
corner and one at the corner's own conditions. `make` no longer runs
dpa_pwr at the locked corners, which signoff runs.

CI on 2 cores therefore went from 1890 s at release 0.2 to about 3440 s,
close to the 60 minutes. The levers, none of them taken yet, are shorter holds (a
1 dB step moved at most 0.024 dB in 2.0 ns, so 1.6 ns may do), the
search's wide staircase without its -10 dBm step, and one transient for
the three measuring frequencies; each needs the settling and the figures
checked again at every corner.

## Not done yet

- The carrier's trough falls below the window's 0.5 V before the back-off
  point at every corner, so the back-off point is still the carrier near
  saturation with the peaking stage starting (design review row 51). The
  Doherty repair takes this up.
- vce_peak, a stretch row, is missed at every corner, and op1db is not
  measured within signoff's staircase.
- The CB base moves 62 mV over the usable drive at slow_hot, against the
  50 mV of finding 7 (design review row 41).
- At slow_hot the staircase of 24.25 and 26.5 GHz stays under 3.8 V of Vcb
  up to its top step at 8 dBm, so its rows there are read up to 8 dBm.
- The datasheet's absolute maximum input power comes from the tool's own
  run at 26.5 GHz. signoff's cross_pin_dbm gives the least of the band,
  3.32 dBm at tt against the table's 3.36 dBm, and -2.65 dBm at fast_cold
  against -1.31 dBm, so the datasheet must take signoff's figure.
- The two power faults escape (above).
- The PA has no layout, so every power row stands on the schematic alone.
