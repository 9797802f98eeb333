# Power bench

dpa_pwr drives the whole PA from a 50 ohm source with a staircase of input
levels, one transient for each of 24.25, 26.5 and 27.5 GHz, and takes the
large-signal rows from the Fourier components of each settled step. It runs
at the tool's codes (carrier 10, peaking 1). The peaking code search of the
plan (Ka-band Doherty PA and the lengthsizer flow, section Bias and trim) is
not written yet, so every figure here is at the first peaking code.

## Staircase

| setting | value |
|---|---|
| steps, available input power | -20, -6, 0, 4 and 8 dBm |
| first step | 1.6 ns, from the operating point |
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
the fundamental. With steps of 1.2 ns the step to -4 dBm at 24.25 GHz moved
0.10 dB, because the base bias takes a new drive level with a time constant
of about a nanosecond, and with 2.4 ns it moved 0.018 dB (both from the tt
deck of the bench run on its own on 2026-12-20). At 2.4 ns the hbt_wcs run
of the characterisation still failed, its step to 0 dBm at 24.25 GHz moving
0.052 dB, so the steps are 3.0 ns.

For each frequency, Psat is the largest Pout of the staircase, the PAE at
back-off is interpolated on the Pout axis at that frequency's own Psat -
5 dB, PAE is (Pout - Pin)/Pdc, and op1db is the Pout where the gain has
fallen 1 dB from that of the first step. Each band row takes the worst of the
three frequencies, the least for a row with a minimum and the greatest for
vce_peak_v. op1db and the gain of the first step are taken at f0, and the
CB base shift is the largest in size of the three frequencies. A staircase whose gain at f0 never falls 1 dB leaves op1db out,
and that stretch row stands as not measured.

## Checks of the bench

- tests/power.test (power-5.0) runs the deck on a matched 6.02 dB resistive
  pad with 33 ohm on Vcc. The load takes a quarter of the available power
  at the first and the top step within 0.1 %, and the supply power is the hand value
  3.3^2/33 + 3.3^2/3k + 1.2 x 10 uA within 1 uW.
- power-5.1 adds a product of the output with cos(pi f t) in series, which
  puts lines at f/2 and 3f/2 21 dB below the fundamental, and the run fails.
- power-1.0 and power-1.1 hold Psat, the peak PAE, the back-off PAE and
  op1db of a synthetic staircase to hand calculations. power-2.0 and
  power-2.1 hold the band reduction with the worst frequency first and last.
  power-3.0 to power-3.2 put a step just inside and just past each limit of
  the settling and line checks, and power-4.x feed garbled or missing lines.
- As a second simulation, the gain of the first step at tt, 11.657 dB, is
  held to dpa_sp's s21, 11.582 dB, within 0.3 dB (build/characterise/power.txt
  of `make` of 2026-12-20).

## Figures

The own run in `make` (`lengthsizer power`) runs the three locked corners
on xschem's netlist of dpa, as many at once as nproc gives, and fails when a
binding row is missed or the gain check fails.

| corner | psat, dBm | PAE peak, % | PAE at Psat - 5 dB, % | op1db, dBm | vce_peak, V | CB shift, mV |
|---|---|---|---|---|---|---|
| tt | 18.59 | 23.73 | 22.94 | 18.53 | 6.64 | -31 |
| slow_hot | 16.08 | 21.08 | 16.42 | none | 4.72 | -63 |
| fast_cold | 20.29 | 24.41 | 24.27 | 20.05 | 7.74 | +35 |

The figures are those of build/characterise/power.txt from `make` of
2026-12-20. signoff's run of the same day on the schematic (`signoff run
signoff/dpa.toml` in .ci/run) gave the same figures to the digits above at
all three corners, and PAE at back-off from 22.42 % to 23.14 % in the four
mismatch samples at tt, untrimmed. psat (at least 13 dBm), pae_peak (12 %) and pae_bo5 (10 %) are
met at every corner, at the first peaking code. vce_peak (at most 3.8 V, a
stretch row) is missed everywhere.

## Eleven runs

`make power-corners` runs the same bench at every run of the
characterisation, each model library alone at both extremes besides the
three locked corners, outside `make` because it takes about 45 CPU-minutes.

| run | psat, dBm | PAE peak, % | PAE at Psat - 5 dB, % | op1db, dBm | vce_peak, V | CB shift, mV | peaking code |
|---|---|---|---|---|---|---|---|
| tt | 18.59 | 23.73 | 22.94 | 18.53 | 6.64 | -31 | 1 |
| slow_hot | 16.08 | 21.08 | 16.42 | none | 4.72 | -63 | 1 |
| fast_cold | 20.29 | 24.41 | 24.27 | 20.05 | 7.74 | +35 | 1 |
| cap_wcs | 18.78 | 23.88 | 22.17 | none | 6.84 | -26 | 1 |
| cap_bcs | 18.51 | 24.98 | 23.94 | none | 5.91 | -24 | 1 |
| res_wcs | 18.55 | 23.85 | 23.00 | 18.42 | 6.63 | -32 | 1 |
| res_bcs | 18.64 | 23.62 | 22.87 | none | 6.66 | -29 | 1 |
| hbt_wcs | 17.47 | 23.03 | 21.29 | none | 5.42 | -42 | 1 |
| hbt_bcs | 19.45 | 24.13 | 22.56 | 19.14 | 7.98 | -15 | 1 |
| mos_ss | 18.59 | 23.73 | 22.96 | none | 6.65 | -31 | 1 |
| mos_ff | 18.59 | 23.73 | 22.93 | 18.45 | 6.65 | -32 | 1 |

These are the figures of `tclsh bin/lengthsizer power ... -all`, the
command of `make power-corners`, run on the sizes and netlist of `make` of
2026-12-20 with steps of 3.0 ns. Every run meets psat, pae_peak and pae_bo5,
and the gain of the first step at tt agrees with dpa_sp's s21 (11.657 dB
against 11.582 dB). The peaking code is the first one at every run, because
the trim search is not written.

## What the figures show

The staircase overdrives the output devices. At 8 dBm in, the greatest Vce
is 6.64 V at tt and 7.74 V at fast_cold, far above the kit's least BVCBO of
3.8 V, and the plan's budget of Vcb at most 3.8 V is broken at every corner.
The load line assumed that Psat is reached with current within the
collector window, but the npn13G2 model does not stop at ICMAX, so the
collector swing keeps growing with drive and Psat follows the top step.
Psat, and the back-off point with it, therefore depend on where the
staircase stops. The next step is to bound the top step by the voltage
budget (design review row 40).

The CB base moves by -63 mV at full drive at slow_hot, more than the 50 mV
that design review of the plan allows in finding 7 (row 41). The CB base
comes through a follower whose base divider has 2.6 kohm on top, so the
follower's base current at full drive pulls it down.

## Budget

| item | figure |
|---|---|
| one dpa_pwr run at tt on the schematic | about 2.4 CPU-minutes with steps of 2.4 ns (`signoff sim signoff/dpa.toml dpa_pwr --schematic --corner tt` took 11.9 CPU-minutes for the nominal run and four mismatch samples, 2026-12-20); steps of 3.0 ns lengthen each staircase from 11.2 to 13.6 ns |
| transient cost | 6.4 CPU-seconds for each simulated ns at tt, 60 % of it in the 32 PSP MOS devices of the bias DAC (a 2 ns run took 13.1 CPU-s, and 5.3 CPU-s with the DAC replaced by ideal sources) |
| `make` with the three power runs | 5 min 25 s of wall time and 9 min 54 s of CPU on the 8 cores of this machine with steps of 2.4 ns, the fast_cold run the longest (2026-12-20) |

The plan's figure for one run is 5 CPU-minutes on the extracted netlist.
No extracted netlist of the PA exists yet, so that figure is not measured.

## Not done yet

- The peaking code search, in `make` and inside the deck, with trim.csv, the
  27 C rule after every reset and its 85 C test deck.
- The faults bias_codes_swapped and peaking_fingers_halved.
- A top step bounded by the Vcb budget, and the CB follower's base shift.
