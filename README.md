# lengthsizer

lengthsizer turns a Doherty PA specification into element values, xschem
schematics, ngspice benches and layouts. It is proven on a lumped-element
Ka-band Doherty PA in IHP SG13G2 for 24.25 to 27.5 GHz at Vcc 3.3 V, after
the compact SiGe Doherty paper (section II), moved to SG13G2.

The first block through the whole chain is the compact power divider. The
tool sizes it from the specification, writes its schematic and bench, and
checks its own prediction against an independent ngspice run. Magic and
KLayout scripts in layout/ draw and extract it, and `signoff run` judges it.

Release 0.1 added the carrier and peaking stages, the third-harmonic trap,
the delay lines and the carrier's inverter at schematic level (see the note
Stages, trap and lines). `lengthsizer size` runs both stage benches in
ngspice and sizes the divider at the peaking stage's measured input.

Release 0.2 assembles the whole PA at schematic level with its bias DAC
(see the note Whole PA). The cell dpa holds the divider, both stages behind
their DC blocks, the traps, the carrier inverter, the lines, the output DC
block and bias_dac, the two 4-bit DACs that set the quiescent current of
both stages and the CB bias. The benches dpa_sp and dpa_bias run on it at
the eleven corner runs, and signoff judges it on the schematic. Its ports
are listed in the note Whole PA, section Ports. The power bench dpa_pwr
(the note Power bench) drives it with staircases of input power and reads
the large-signal rows over the usable drive, where no HBT has more than
3.8 V from collector to base. `lengthsizer trim` searches the peaking bias
code of each corner at 26.5 GHz, 27 C and nominal supplies into
build/ka_dpa/trim.csv, with the drive at which each corner crosses 3.8 V,
and dpa_pwr repeats the search over that code and its two neighbours
inside its deck before it holds the chosen code at all three frequencies.

The load line bounds the collector's crest by 3.8 V from collector to base,
the bound of the usable drive, and its trough by 0.5 V across the CB
device, which puts the CB base at 1.645 V. The carrier's trough then stays
at 0.5 V or more up to the back-off point at every locked corner while the
peaking stage takes a growing share of the current. dpa_pwr prints that
Doherty action with every run, and `make views` draws it at tt (the note
Power bench, section Doherty action).

A specification is refused before anything is written when the CE device
of the cascode would see more than vce_ce_max from collector to emitter.

The cells are divider, carrier, peaking, trap, tl1, tl2, tl3,
carrier_inverter, bias_dac and dpa, each with its schematic and symbol in
xschem/ and a rendering in doc/schematics/. The divider, the carrier
and the peaking stage have layouts (note Layout).

## Commands

| command | what it does |
|---|---|
| `make` | sizes spec/ka_dpa.tcl into build/ka_dpa/sizes.tcl, writes and netlists every cell's schematic, writes the benches, runs the divider proof and `lengthsizer check`, draws and extracts the layouts of the divider and both stages, and runs the checks below |
| `make test` | runs the tcltest suites in tests/ and ends with "tests: N passed, N failed" |
| `make views` | copies every rebuilt schematic, symbol and bench over the committed ones in xschem/ and benches/, renders each schematic to doc/schematics/NAME.svg with xschem, headless, and, after `signoff run`, draws the Doherty action at tt from signoff's dpa_pwr log into doc/views/doherty_action_tt.png with gnuplot, and renders each drawn stage to doc/views/NAME_floorplan.png with KLayout, headless |

`make` and `make test` do their own set-up on a fresh machine
(tests/setup.sh installs tcllib and patch from Debian where they are
missing, and makes ~/.xschem). The benches that `make views` copies are
divider_sp, carrier_ac, peaking_ac, dpa_sp, dpa_bias and dpa_pwr. `make
cells` builds every view without the checks, and with them the trim table
that dpa_pwr holds; `make -B cells -o build/ka_dpa/trim.csv` rebuilds them
and keeps the table. The planted faults' builds remake only what their
patch touches, with the same `-o build/ka_dpa/trim.csv`.

The checks that `make` runs fail the build when they are not met. keepout
is a stretch report (`--stretch`), so an excess over the box is printed and
does not fail the build.

| check | what it holds |
|---|---|
| proof | the tool's S-parameters of the divider against an ngspice .sp run of the emitted netlist, every entry within 0.01 |
| check | every line section and whole line in ngspice within 3 degrees of its length and below -25 dB s11 at f0, the trap's notch within 2 % of 3 f0, and each stage bench on xschem's netlist against the input impedance of the sizing, within 0.25 ohm real and 0.5 ohm imaginary |
| keepout | the keep-out of every spiral in sizes.tcl, counted NAME.copies times, summed against 660 x 360 um with its margin |
| spiral_check | L of each drawn spiral of the divider and both stages, measured from TopMetal2, within 2 % of the sized value by the tool's expression and within 8 % by the current-sheet expression |
| tap_ring | one closed ring of ptap contacts around every HBT of each stage, no gap wider than the 12 um of rule LU.d1, on the net gnd |
| wide_space | the space beside wide lines on Metal1 to Metal5 of the divider and both stages, rules M1.e, M1.f, Mn.e and Mn.f with the kit's values, measured unshielded, as signoff's drc does not report them where both lines are wide (Known issues) |
| estimates | the divider's drawn RF wires and extracted node capacitances against the estimates the sizing used (the stage sizing holds no such estimates yet) |
| stages | both stage benches on xschem's netlists at the same eleven runs as characterise, a report with no limits of its own that fails only when a run fails |
| stage-compare | each stage bench at the three locked corners on the extracted and the wired stage beside xschem's: input impedance within 10 % and gain within 1 dB |
| stage-stability | each stage bench from 1 to 80 GHz, bias on and off, on xschem's and the wired stage: K above 1 and abs(delta) below 1 |
| characterise | every divider row of signoff/dpa.limits.toml at the three corners and at each model library's two extremes, on the schematic, the extracted netlist, and the extracted netlist with its RF wires put back as series L and R |
| trim | the peaking code search of each locked corner on xschem's netlist of dpa, coarse then fine, at most seven staircases a corner scored over the usable drive, then the chosen code once at the corner's own temperature and supplies, into build/ka_dpa/trim.csv and the datasheet's table build/ka_dpa/trim_table.md; it fails when a staircase fails its settling or line check or has no usable part |
| dpa | dpa_sp, at the carrier's code and the trimmed peaking code of build/ka_dpa/trim.csv (the library runs take tt's row), and dpa_bias on xschem's netlist of dpa at the same eleven runs, against the rows gain, s11, k_band, delta_band, k_wide, delta_wide and bias_mismatch (nominal) of signoff/dpa.limits.toml and five own rows: split imbalance of the stage inputs at most 0.5 dB, lv drains at most 1 uV above vdd_lv, DAC saturation margin at least 0.2 V, CE current with en low at most 1 uA, and dpa_sp's gain at tt against the first step of the trim table's own staircase at tt within 0.3 dB |

stage-compare and stage-stability pass a stage whose rows miss only
while signoff/pending still lists its cell (lengthsizer:cell:carrier or
lengthsizer:cell:peaking), and print its misses. signoff runs dpa_pwr at
the locked corners and in its mismatch samples, so `make` does not run it
again. `make power-corners` searches and runs
dpa_pwr at all eleven runs, with the steps up to 8 dBm in every staircase,
outside `make`.

The command itself is `bin/lengthsizer`:

    tclsh bin/lengthsizer size spec/ka_dpa.tcl -o build/ka_dpa
    tclsh bin/lengthsizer schematic build/ka_dpa/sizes.tcl -o build/xschem
    tclsh bin/lengthsizer bench build/ka_dpa/sizes.tcl build/ka_dpa/trim.csv -o build/benches
    tclsh bin/lengthsizer predict build/ka_dpa/sizes.tcl
    tclsh bin/lengthsizer proof build/ka_dpa/sizes.tcl build/xschem/divider.spice
    tclsh bin/lengthsizer check build/ka_dpa/sizes.tcl build/xschem
    tclsh bin/lengthsizer characterise build/ka_dpa/sizes.tcl NETLIST signoff/dpa.limits.toml
    tclsh bin/lengthsizer stages build/ka_dpa/sizes.tcl build/xschem signoff/dpa.limits.toml
    tclsh bin/lengthsizer stage-compare build/ka_dpa/sizes.tcl build/xschem build/extracted signoff/dpa.limits.toml -wired build/extracted -pending signoff/pending
    tclsh bin/lengthsizer stage-stability build/ka_dpa/sizes.tcl build/xschem build/extracted signoff/dpa.limits.toml -pending signoff/pending
    tclsh bin/lengthsizer dpa build/ka_dpa/sizes.tcl build/xschem/dpa.spice signoff/dpa.limits.toml build/ka_dpa/trim.csv
    tclsh bin/lengthsizer trim build/ka_dpa/sizes.tcl build/xschem/dpa.spice signoff/dpa.limits.toml -csv build/ka_dpa/trim.csv
    tclsh bin/lengthsizer power build/ka_dpa/sizes.tcl build/xschem/dpa.spice signoff/dpa.limits.toml build/ka_dpa/trim.csv
    tclsh bin/lengthsizer power build/ka_dpa/sizes.tcl build/xschem/dpa.spice signoff/dpa.limits.toml -all
    tclsh bin/lengthsizer staircase build/ka_dpa/sizes.tcl build/xschem/dpa.spice signoff/dpa.limits.toml tt 7 -20 -4 -1 2 3 4
    tclsh bin/lengthsizer pwr-figures build/ka_dpa/sizes.tcl [LOG]
    tclsh bin/lengthsizer wires NETLIST build/layout/divider_wires.txt -o WIRED_NETLIST
    tclsh bin/lengthsizer estimates build/ka_dpa/sizes.tcl build/layout/divider_wires.txt NETLIST

`staircase` runs one staircase at f0 of a named run at its own
temperature and supplies, at the given peaking code and input levels in
dBm, and prints its figures and its Doherty action, for studies of the
design.

A specification is a file of `key value` lines (see spec/ka_dpa.tcl). The
reader refuses a missing or unknown key, a non-positive impedance or
frequency and a kit it does not support, and then writes nothing.

## Tools

The project needs tclsh 8.6 with tcllib, ngspice, xschem, Magic, KLayout
with its Python module, and the IHP SG13G2 kit under `PDK_ROOT`; `make
views` also needs gnuplot (Debian's gnuplot-nox), which it installs where
it is missing. It also
needs `signoff`, the sign-off command of this machine, which judges DRC, LVS,
the extracted netlist against the specification over corners, rebuilt views
and planted faults:

    signoff run signoff/dpa.toml

Its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means every failing item stands on signoff/pending, the list of open
items that CI prints. .ci/run runs `make test`, `make` and `signoff run
signoff/dpa.toml`, and prints the pending list and its own run time.

Every package the project uses is served by this machine's registries under
its own name (tcllib, patch and gnuplot-nox from Debian); none is replaced by
another.

## Known issues

- signoff's drc runs the kit's KLayout deck, which measures rules M1.e,
  M1.f, Mn.e and Mn.f (the space beside a wide line on Metal1 to Metal5)
  as a shielded separation between a metal and its wide part. It reports
  nothing where both lines are wider than the width limit (the kit's
  run_drc.py on the cases m1_two_wide, m2_two_wide and m3_f_two_wide of
  tests/cases/wide_space, 2026-12-24). The check wide_space in `make`
  measures these rules unshielded on the divider and both stages, and
  finds no place that breaks them (`make wide_space` of 2026-12-24).

## Layout of the repository

| folder | contents |
|---|---|
| bin/ | the lengthsizer command |
| lib/lengthsizer/ | the Tcl package |
| spec/ | Doherty specifications, ka_dpa.tcl the default |
| models/ | the inductor2 spiral model |
| xschem/ | generated schematics and symbols |
| benches/ | ngspice decks for signoff |
| layout/ | Magic Tcl and KLayout Python |
| signoff/ | dpa.toml, the locked limits and the pending list |
| tests/ | tcltest suites, cases/, fixtures/ and faults/ |
| doc/ | design review, method notes and schematic renderings (doc/schematics/) |
