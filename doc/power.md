# Power bench

dpa_pwr drives the whole PA from a 50 ohm source with a staircase of input
levels, one transient for each of 24.25, 26.5 and 27.5 GHz, and takes the
large-signal rows from the Fourier components of each settled step. The
carrier runs at the tool's code 10. The peaking code is trimmed once a
corner, as the plan asks (Ka-band Doherty PA and the lengthsizer flow,
section Bias and trim): `lengthsizer trim` searches it in `make`, and the
deck searches the code of its trim table and the two neighbours again
before it measures.

## Staircase

| setting | value |
|---|---|
| steps, available input power | -20, -6, 0, 4 and 8 dBm |
| first step | 1.2 ns, from the operating point |
| later steps | 3.0 ns each |
| Fourier windows | the last two windows of 12 cycles of each step |
| time step | at most 1 ps |

The source is a sine whose amplitude follows a PWL staircase with 1 ps
edges, behind 50 ohm, so Pin is the source's available power. Each step
prints one line: the fundamental power in the load over both windows, the
strongest line at a sixth of the drive frequency that is no harmonic
(f/6 to 11f/6 over both windows, which hold a whole number of cycles of
each), the supply power over the last window from the mean Vcc and vdd_lv
currents, the greatest Vce of the CB and CE devices of both stages over the
second half of the step, and the CB base. `lengthsizer pwr-figures` reads
these lines and prints the figures; it is signoff's post step for the bench
and the own runs use the same procedure.

A step fails the run, and gives no figure, when its fundamental moves more
than 0.05 dB between its two windows, or when a line comes within 30 dB of
the fundamental.

For each frequency, Psat is the largest Pout of the staircase, the PAE at
back-off is interpolated on the Pout axis at that frequency's own Psat -
5 dB, PAE is (Pout - Pin)/Pdc, and op1db is the Pout where the gain has
fallen 1 dB from that of the first step. Each band row takes the worst of the
three frequencies, the least for a row with a minimum and the greatest for
vce_peak_v. op1db and the gain of the first step are taken at f0, and the
CB base shift is the largest in size of the three frequencies. A staircase
whose gain at f0 never falls 1 dB leaves op1db out, and that stretch row
stands as not measured.

## Settling

After a step the fundamental settles in two parts. The bias network takes
the new drive level within about 2.5 ns. The HBTs then heat: the kit's
npn13G2 has rth 6.1 kK/W and cth 0.83 pJ/K at Nx = 2 (rth x cth = 5.0 ns),
so the fundamental keeps drifting by about 0.015 dB a window for several
nanoseconds more. A staircase at slow_hot and 24.25 GHz with 6 ns steps
(the slow_hot deck of dpa_pwr at code 0 on its own, 2026-12-20) shows both:
at the step to 0 dBm the fundamental moved -0.100 dB between windows 1.9 ns
into the step, -0.033 dB at 2.5 ns and -0.017 dB from 3.1 to 5.8 ns, and at
3.1 ns it still lay 0.09 dB above its value at 5.8 ns.

The settling check thus holds the bias network, not the heating. Steps of
1.8 ns failed it at slow_hot (-0.125 dB at 0 dBm and 24.25 GHz, the own
run of 2026-12-20 with those steps), and steps of 2.4 ns failed it at
hbt_wcs (0.052 dB), so the later steps are 3.0 ns. The first step starts
from the operating point, which already holds the quiescent self-heating,
and 1.2 ns passed it at every run. A figure of the staircase is therefore
the PA about 3 ns after a change of drive, up to about 0.1 dB from the
thermally settled one at slow_hot.

## Trim

The peaking code sets the peaking stage's quiescent current, and so where
the peaking stage starts to conduct. The rule is the plan's: a code is
scored by its PAE at its own Psat - 5 dB at 26.5 GHz, among the codes that
meet the psat row (13 dBm), and ties go to the lower code. A code must beat
the best so far by more than 0.1 PAE points; where no code meets psat, the
greatest Psat wins.

**In `make`.** `lengthsizer trim` searches each locked corner with that
corner's model libraries at 27 C, Vcc 3.3 V and vdd_lv 1.2 V, one
staircase at 26.5 GHz a code: codes 2, 7 and 12, then two codes 2 either
side of the best, then two codes 1 either side of the best, at most seven
staircases a corner. It writes build/ka_dpa/trim.csv, one row a corner with
the corner's temperature and supplies and every code's scores, and the
datasheet's table build/ka_dpa/trim_table.md. The planted faults' builds
keep the clean build's table.

**In the deck.** dpa_pwr holds the trim table. Its operating point gives
the run's temperature, from a B source of `temper`, and its Vcc, which
find the run's row; a run that no row holds fails. The deck then runs the
staircase at 26.5 GHz for the row's code and its two neighbours (two at
code 0) at 27 C and nominal supplies, scores each inside the deck, and
keeps the best in the const plot. After each `reset` it issues `option
temp=27`, because reset brings back the deck's .temp while alterparam
values persist (design review finding 24). It then sets the run's own
supplies back, and each `reset` of the three measuring staircases brings
back the run's temperature. The deck prints the temperature and Vcc of
every transient, and `pwr-figures` fails a run when a search transient ran
away from 27 C or 3.3 V, when a measuring one ran away from the run's own,
when the searched codes are not the window, when the deck's score of a code
differs from the tool's reading of the same steps by more than 0.001, or
when the deck's choice is not the rule's. Every mismatch sample is trimmed
the same way, since signoff keeps a sample's mismatch across alterparam and
reset.

The search of `make` of 2026-12-20 (build/characterise/trim.txt):

| corner | code | Psat in the search, dBm | PAE at Psat - 5 dB in the search, % | staircases | every code, code:Psat:PAE |
|---|---|---|---|---|---|
| tt | 0 | 18.50 | 23.59 | 6 | 0:18.50:23.59, 1:18.59:23.43, 2:18.64:23.29, 4:18.69:23.09, 7:18.74:22.88, 12:18.81:22.63 |
| slow_hot | 0 | 17.45 | 21.57 | 6 | 0:17.45:21.57, 1:17.60:21.45, 2:17.67:21.32, 4:17.75:21.08, 7:17.82:20.82, 12:17.89:20.48 |
| fast_cold | 0 | 19.65 | 23.92 | 6 | 0:19.65:23.92, 1:19.72:23.97, 2:19.77:23.99, 4:19.82:24.01, 7:19.84:23.90, 12:19.90:23.84 |

As a second simulation of the search's figures, each deck's own search
gave the same scores for the same codes: at tt, code 0 scored 18.503 dBm
and 23.595 % in `make`'s search and 18.5033 dBm and 23.5951 % inside
signoff's deck (build/signoff/dpa/spec/dpa_pwr/tt/run.log, 2026-12-20).

The PAE at back-off changes by less than 0.2 points a code. At fast_cold
codes 1 to 4 score up to 0.08 points above code 0, inside the tie, so code
0 stands. A lower peaking current lets the carrier carry the back-off point
alone for longer, which is what the Doherty's back-off efficiency needs;
a higher one buys 0.3 to 0.4 dB of Psat.

## Back-off point on the staircase

The back-off PAE is interpolated between the two steps around Psat - 5 dB,
and at tt these are the steps at -6 and 0 dBm in, 6.4 dB apart in Pout,
across the knee where the peaking stage starts to conduct. A staircase of
eleven steps (-20, -6, -4, -2, 0, 1, 2, 3, 4, 6 and 8 dBm) at tt, 26.5 GHz
and code 0, run beside the five-step one on the same netlist (the search
deck of `lengthsizer trim` with more levels, 2026-12-20), gave:

| staircase | Psat, dBm | PAE at Psat - 5 dB, % |
|---|---|---|
| five steps | 18.503 | 23.60 |
| eleven steps | 18.494 | 24.29 |

The eleven-step PAE rises from 11.6 % at 7.7 dBm out to 23.8 % at 12.8 dBm
and 24.7 % at 14.1 dBm, dips to 22.8 % at 16.3 dBm and rises again to
23.5 % at 17.7 dBm, the two peaks of a Doherty. The five-step chord from
7.7 to 14.1 dBm lies under that curve, so the five-step figure reads
0.7 points low, the PAE that the eleven-step curve reaches 0.6 dB before
the back-off point. The error is on the safe side of the pae_bo5 row, and
every code of the trim search carries it alike, but it is larger than the
0.2 dB that the search's test allows on a tabulated surface (design review
row 47).

## Checks of the bench

- tests/power.test (power-5.0) runs the deck on a matched 6.02 dB resistive
  pad with 33 ohm on Vcc. The load takes a quarter of the available power
  at the first and the top step within 0.1 %, and the supply power is the
  hand value 3.3^2/33 + 3.3^2/3k + 1.2 x 10 uA within 1 uW.
- power-5.1 adds a product of the output with cos(pi f t) in series, which
  puts lines at f/2 and 3f/2 21 dB below the fundamental, and the run fails.
- power-6.0 runs the pad deck at .temp 85: every search transient runs at
  27 C, every measuring one at 85 C, and the tie of three equal codes goes
  to code 0. power-6.1 runs a copy of the deck without its `option temp=27`
  lines, whose search runs at 85 C, and the run fails. power-6.2 runs it
  with no row for 85 C, and the run fails.
- power-1.0 and power-1.1 hold Psat, the peak PAE, the back-off PAE and
  op1db of a synthetic staircase to hand calculations. power-2.0 and
  power-2.1 hold the band reduction with the worst frequency first and last.
  power-3.0 to power-3.2 put a step just inside and just past each limit of
  the settling and line checks, and power-4.x feed garbled or missing lines.
- tests/trim.test holds the rule with unequal values in both orders, the tie
  just inside and just past 0.1 points, and psat just inside and past 13 dBm
  (trim-1.x). On a tabulated PAE surface (Pout of a soft limiter, PAE
  proportional to the output swing, a single hump over the codes) the
  search finds the best code at 0, 3, 6, 10 and 15 in at most seven
  staircases, and the back-off PAE it reads lies on the surface within
  0.2 dB of Psat - 5 dB (trim-2.x). trim-3.x feed the trim table garbled,
  and trim-4.x the in-deck search: a search at 85 C, a choice other than
  the rule's, a wrong window, a run without a row, a score that disagrees
  and a staircase at the wrong temperature each fail.
- As a second simulation, the gain of the first step at tt, 11.624 dB, is
  held to dpa_sp's s21 at the same trimmed code, 11.560 dB, within 0.3 dB
  (build/characterise/power.txt of `make` of 2026-12-20).

## Figures

The own run in `make` (`lengthsizer power`) runs the deck with the trim
table at the three locked corners on xschem's netlist of dpa, as many at
once as nproc gives, and fails when a binding row is missed or the gain
check fails.

| corner | peaking code | psat, dBm | PAE peak, % | PAE at Psat - 5 dB, % | op1db, dBm | vce_peak, V | CB shift, mV |
|---|---|---|---|---|---|---|---|
| tt | 0 | 18.46 | 23.50 | 22.97 | 18.35 | 6.65 | -29 |
| slow_hot | 0 | 15.81 | 20.75 | 16.25 | none | 4.80 | -66 |
| fast_cold | 0 | 20.17 | 24.48 | 23.72 | 19.83 | 7.69 | +34 |

The figures are those of build/characterise/power.txt from `make` of
2026-12-20. signoff's run of the same build on the schematic (`signoff run
signoff/dpa.toml`, 2026-12-20) gave the same figures to the digits above at
all three corners. In the four mismatch samples at tt, each trimmed in its
own deck, every search chose code 0, and the PAE at back-off was 23.15,
22.56, 23.14 and 22.39 % against the pae_bo5_mismatch row's 10 %; Psat was
18.27 to 18.49 dBm. psat (at least 13 dBm), pae_peak (12 %) and pae_bo5
(10 %) are met at every corner. vce_peak (at most 3.8 V, a stretch row) is
missed everywhere.

## Eleven runs

`make power-corners` searches the code of every run of the
characterisation, each model library alone at both extremes besides the
three locked corners, and runs the deck at each with its own code, outside
`make`.

| run | searched code | psat, dBm | PAE peak, % | PAE at Psat - 5 dB, % | op1db, dBm | vce_peak, V | CB shift, mV |
|---|---|---|---|---|---|---|---|
| tt | 0 | 18.46 | 23.50 | 22.97 | 18.35 | 6.65 | -29 |
| slow_hot | 0 | 15.81 | 20.75 | 16.25 | none | 4.80 | -66 |
| fast_cold | 0 | 20.17 | 24.48 | 23.72 | 19.83 | 7.69 | +34 |
| cap_wcs | 0 | 18.63 | 23.44 | 22.17 | none | 6.85 | -28 |
| cap_bcs | 0 | 18.40 | 24.97 | 24.03 | none | 5.93 | -25 |
| res_wcs | 0 | 18.43 | 23.58 | 23.01 | 18.25 | 6.66 | -31 |
| res_bcs | 0 | 18.48 | 23.38 | 22.88 | 18.48 | 6.69 | -26 |
| hbt_wcs | 0 | 17.28 | 22.91 | 21.30 | none | 5.44 | -41 |
| hbt_bcs | 1 | 19.45 | 24.09 | 22.57 | 19.14 | 7.99 | -15 |
| mos_ss | 0 | 18.45 | 23.52 | 22.99 | 18.48 | 6.66 | -29 |
| mos_ff | 0 | 18.46 | 23.49 | 22.94 | 18.24 | 6.66 | -30 |

These are the figures of `make power-corners` (build/characterise/power_all.txt)
on the sizes and netlist of `make` of 2026-12-20, which took 11 min of wall
time and 65 CPU-minutes on 8 cores. The search of each run is in
build/characterise/power_all/trim.csv. Every run meets psat, pae_peak and
pae_bo5, every step of every staircase passed the settling and line checks,
and the gain of the first step at tt agrees with dpa_sp's s21 (11.624 dB
against 11.582 dB, dpa_sp then still at peaking code 1). Only hbt_bcs searched code 1: there code 1 scored
22.57 % against code 0's 22.45 %, 0.12 points and so past the tie; codes 2
to 4 scored up to 0.09 points more than code 1, inside it. In every deck
the in-deck search chose the code of its table.

## What the figures show

The staircase overdrives the output devices. At 8 dBm in, the greatest Vce
is 6.65 V at tt and 7.69 V at fast_cold, far above the kit's least BVCBO of
3.8 V, and the plan's budget of Vcb at most 3.8 V is broken at every corner.
The load line assumed that Psat is reached with current within the
collector window, but the npn13G2 model does not stop at ICMAX, so the
collector swing keeps growing with drive and Psat follows the top step.
Psat, and the back-off point with it, therefore depend on where the
staircase stops. The next step is to bound the top step by the voltage
budget (design review row 40).

The CB base moves by -66 mV at full drive at slow_hot, more than the 50 mV
that design review of the plan allows in finding 7 (row 41). The CB base
comes through a follower whose base divider has 2.6 kohm on top, so the
follower's base current at full drive pulls it down.

## Faults

Two planted faults guard the power rows, each a patch in tests/faults/
that signoff applies to a copy of the project and its build, rebuilt with
`make -B cells -o build/ka_dpa/trim.csv` so that the clean build's trim
table stands (design review finding 23).

| fault | patch | row it must fail | what signoff's fault run of 2026-12-20 gave |
|---|---|---|---|
| bias_codes_swapped | the carrier and peaking code buses swapped where dpa meets bias_dac | pae_bo5 | 20.75 % at tt and 24.77 % at fast_cold at code 1; at slow_hot the first step moved 0.085 dB and the run gave no figure; the gain of the first step -7.5 dB at tt |
| peaking_fingers_halved | the peaking cell drawn with Nx 1 CE and Nx 4 CB devices, the sizing unchanged | psat | 19.26 dBm at tt, 16.24 dBm at slow_hot and 20.63 dBm at fast_cold |

Neither is caught. Both rows fail without the fault too, because the PA
has no layout, so signoff reports that the fault can catch nothing; and
the figures show that neither fault would fail its row on the schematic
either. With the buses swapped, the carrier sits near cut-off and the
peaking stage at code 10, and at Psat - 5 dB both conduct, so the PAE there
hardly moves; the small-signal gain falls by 19 dB, which the gain row
would catch. Half the peaking fingers raise Psat by 0.4 to 0.8 dB while
the greatest Vce at tt falls from 6.65 to 5.31 V; why is not studied by a
run yet (design review row 45 gives a reasoning). Both stand on signoff/pending as
dpa:faults:bias_codes_swapped and dpa:faults:peaking_fingers_halved
(design review rows 44 and 45); the design is not weakened to catch them.

## Budget

| item | figure |
|---|---|
| one `signoff sim signoff/dpa.toml dpa_pwr --corner tt --schematic --samples 0` | 167.5 CPU-seconds (2.8 CPU-minutes) and 168 s of wall time, 2026-12-20: two search staircases (codes 0 and 1) and three measuring ones, 13.2 ns each |
| transient cost | 2.5 CPU-seconds for each simulated ns at tt in that run (66 ns in all) |
| `make` | 7 min 3 s of wall time and 19 min 13 s of CPU on the 8 cores of this machine (2026-12-20), of which the trim search is 18 staircases and the power runs 15 staircases and one dpa_sp |
| `signoff run signoff/dpa.toml` | 9 min 32 s of wall time and 36 min 35 s of CPU on 8 cores, while `make test` ran beside it (2026-12-20); signoff runs the corners and samples of a bench side by side |
| .ci/run on 2 cores | 2007 s (33.5 minutes) on a clean clone of commit 315956e with taskset -c 0,1 (2026-12-20), of which signoff's spec check took 617 s and its faults check 504 s; the budget is 60 minutes |

The plan's figure for one run is 5 CPU-minutes on the extracted netlist.
No extracted netlist of the PA exists yet, so that figure is not measured;
on the schematic one run takes 2.8 CPU-minutes. The design review's sum of
59 to 86 minutes on 2 cores assumed five in-deck codes and eight staircases
a run. The deck searches three codes (two at code 0, where every corner
lands), and the schematic search of `make` takes six staircases a corner.

## Not done yet

- A top step bounded by the Vcb budget, and the CB follower's base shift.
- The PA has no layout, so every power row stands on the schematic alone.
