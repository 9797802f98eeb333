Design review
=============

Rows 1 to 10 are the findings of the design review of the plan, rows 11 to
14 the cases of its second review, and rows 21 to 25 the findings of the
review of the changed plan. Rows 15 to 20 and 26 to 30 are what building the
divider and the stages showed, rows 31 to 39 what building the whole PA
and its bias DAC at schematic level showed, rows 40 to 47 what its
power bench, its trim search and its faults showed, and row 48 what a CI
run showed. Rows 49 to 55 are the review of release 0.2 and of the plan for
release 1.0 (row 49 its measurement, row 50 a bad specification that the sizing took,
rows 51 to 55 its findings), and rows 56 and 57 what reading the power
rows over the usable drive showed; row 58 is the first attempt of the
Doherty repair, row 59 a failure of `make power-corners`, and rows 60 and
61 the attempts of the Doherty repair that moved the CB base, and row 62
a study of higher peaking codes on that design; row 63 is the CI budget.
Rows 64 to 68 are what drawing and extracting the stages showed, and row
69 what a KLayout check of the drawn stages showed.
Each row keeps its failing case
and the test or run that covers it. Where the part is not built yet, the
row names the part that will carry the test, and the rule stands on
signoff/pending until then. Unless a row says otherwise, its figures come
from build/characterise/dpa.txt of `make` of 2026-12-20, the own corner run
of dpa_sp and dpa_bias on xschem's netlist of dpa at the eleven runs.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 28 24

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - CE bias chain has no headroom
     - Replica and follower need two Vbe (1.41 to 1.67 V) above ground; a DAC
       on vdd_lv of 1.08 to 1.32 V left the CE base at 0.46 V.
     - high
     - The lv DAC sinks a current that an hv PMOS mirror on Vcc sources into
       the replica and beta-helper stack on Vcc (cell bias_dac).
     - dpa_bias at the eleven runs, at codes 0, 8 and 15 of both DACs with en
       high and low, then at the tool's codes. The carrier's CE current is
       within 1.81 % of the prediction at the tool's code (mos_ss), and the
       least DAC margin is 0.274 V at slow_hot. The current is compared with
       the prediction at the tool's code only. tests/bias.test (bias-1.0,
       bias-1.1) holds the prediction to hand calculations.
   * - 2
     - A quarter-wave pi section was a 60 degree section
     - Shunt C of 1/(wZ) split in two gave -60.3 degrees and s11 of -18 dB.
     - high
     - L = Z sin(theta)/w and C = tan(theta/2)/(wZ) at each end.
     - tests/lines.test (lines-1.0, lines-1.1, lines-4.1 for the old form,
       lines-4.0 and lines-4.2 in ngspice) and `lengthsizer check` in `make`,
       which runs every section of TL1, TL2, TL3 and the carrier inverter.
   * - 3
     - TL1 at the CN impedance transforms the carrier input
     - TL1 at 41 ohm gave a carrier split of -7.4 dB and PA s11 of -9.7 dB.
     - high
     - TL1 is built at Z_peaking.
     - The sizing builds TL1 at the Z_peaking that the peaking stage bench
       measures (tests/stage.test, stage-1.2). dpa_sp prints the power into
       each stage input, and over the eleven runs at the trimmed code the
       split imbalance is at most 0.26 dB (fast_cold) and s11 at most
       -11.17 dB (cap_bcs and fast_cold).
       tests/bench.test (bench-3.3) checks the splits against hand values.
   * - 4
     - Trim search per frequency and at the wrong back-off
     - Each frequency searched its own code, and two fixed drive levels put
       back-off 3 to 4 dB below Psat.
     - high
     - One search per corner at 26.5 GHz, scored at each code's own
       Psat - 5 dB, one code at all three frequencies.
     - `lengthsizer trim` in `make` searches each locked corner at 26.5 GHz
       and writes build/ka_dpa/trim.csv; dpa_pwr searches the table's code
       and its neighbours in its deck and holds the chosen code at all three
       frequencies. tests/trim.test holds the rule (trim-1.0 to trim-1.5,
       unequal values in both orders, the tie of 0.1 PAE points just inside
       and past), the search on a tabulated PAE surface (trim-2.0 to
       trim-2.2, the back-off point within 0.2 dB) and the checks of the
       in-deck search (trim-4.0 to trim-4.6). The searches of `make` are in
       build/characterise/trim.txt, and the note Power bench gives them.
   * - 5
     - CI time over twice the budget
     - 35 transient runs of about 540 ns gave 2.3 to 3.1 hours on 2 cores.
     - high
     - Band-worst figures from one run per corner, five-code in-deck search,
       4 mismatch samples, thermal presets.
     - CI's own run time is printed by .ci/run and given in each closing
       note: 2007 s on 2 cores with the trim search, the in-deck search and
       the four faults (commit 315956e, 2026-12-20, the note Power bench,
       section Budget). The in-deck window is three codes, not five (row 23). One
       `signoff sim` of dpa_pwr at tt on the schematic is timed in the note
       Power bench, section Budget; the extracted netlist of the PA does not
       exist yet, so the plan's 5 CPU-minutes on it are not measured.
   * - 6
     - Stability only checked with the peaking stage off
     - K of -0.61 at 65 GHz with the peaking stage biased at 11 mA.
     - medium
     - dpa_sp runs at the trimmed codes and with the peaking code at 15.
     - dpa_sp runs at the carrier's code and the trimmed peaking code, which
       it finds in the trim table (tests/bench.test, bench-3.4 and
       bench-3.5), and with the peaking code at 15, and each row takes the
       worse state (bench-2.0 to bench-2.3). The least K from 1 to 80 GHz is 5.28 at fast_cold. The
       fault stabiliser_removed escapes (row 37) and stands as the listed
       miss faults-2.1 and on signoff/pending.
   * - 7
     - Load line drives the CB device into avalanche
     - A swing of Vcc - Vknee put CB Vce at 4.5 to 4.8 V.
     - high
     - Swing set by Vce <= 3.8 V at fast_cold, Psat reached with current.
     - tests/loadline.test against a hand calculation, with psat out of
       reach one unit short and a bound above the kit's BVCBO refused.
       dpa_pwr prints the CB base shift at full drive and vce_peak_v, and
       both are missed (rows 40 and 41).
   * - 8
     - Spiral loss modelled at DC
     - R_dc gave Q of 37 for a 300 pH spiral where skin effect limits it to
       about 14.
     - medium
     - The inductor2 model's series R follows the skin effect through a
       short R-L ladder.
     - tests/spiral.test: .ac of models/inductor2.lib against hand values of
       L and R at 26.5 and 79.5 GHz.
   * - 9
     - Spiral keep-outs alone exceed the area
     - Fourteen spirals with 30 um rims sum to 247,000 to 324,000 um2.
     - medium
     - Few spirals, and a keep-out sum before layout.
     - layout/keepout.py on build/ka_dpa/sizes.tcl in `make`, and
       tests/layout.test with a case just over the box.
   * - 10
     - Second inductance leg used a fixed PCell default
     - lEstim reads 33.303 pH for every geometry.
     - medium
     - Tool expression within 2 %, current-sheet expression within 8 %, both
       on the measured geometry.
     - layout/spiral_check.py in `make`, and tests/layout.test (correct
       spiral passes, d 10 % larger fails, missing or garbled GDS fails).
   * - 11
     - The lv DAC drains see the PMOS mirror's input node (second review,
       case 1)
     - The mirror input sits one PMOS Vgs below Vcc, about 2.4 V, and rises
       towards 3.465 V with en low or code 0. The 1.2 V drains see it, and no
       row measures it.
     - high
     - An sg13_hv NMOS cascode between each DAC output and the mirror. Its
       gate on vdd_lv is replaced by row 21.
     - dpa_bias shows every lv drain at or below vdd_lv in all six states at
       the eleven runs (least headroom 23 nV at mos_ss, against the own
       row's -1 uV).
   * - 12
     - The carrier's quarter-wave inverter cannot be built around L2C (second
       review, case 2)
     - L2C is a shunt element from the collector to Vcc. An inverter around
       it (shunt L, series C, shunt L) is high-pass and gives +90 degrees, so
       the carrier meets CN at 0 degrees against -180 degrees for the peaking
       branch, and the currents cancel.
     - high
     - A low-pass pi inverter between the carrier stage and CN, L = Z/w and
       C = 1/(wZ); L2C stays as the resonating Vcc feed.
     - tests/review.test shows both phases with ideal elements. The output
       network sizing will carry the built network's test
       (lengthsizer:sizing:output_line).
   * - 13
     - Trimming again at each corner's temperature hides drift (second
       review, case 3)
     - A part keeps its tester code from -40 to 85 C. A reference that drifts
       8 % trips at 2.85 V and 3.09 V when trimmed once, but passes when the
       bench searches a new code at each corner.
     - high
     - Search the code with the corner's process libraries at 27 C and
       nominal supplies, then hold it at the corner's temperature and
       supplies, in dpa_pwr and in brownout_tran.
     - Not built. The rule stands in lengthsizer:trim:peaking_code and
       lengthsizer:brownout:sizing.
   * - 14
     - The extracted netlist leaves out the inductance of the RF wiring
       (second review, case 4)
     - Magic extracts no inductance. In the divider the three mid-node wires
       (12.6 and 2 x 20.8 um) add 5 to 11 pH each. In the corner runs of
       `make` before the fix below they took s11 of the extracted netlist at
       slow_hot from -16.85 to -15.64 dB.
     - medium
     - The sizing counts the estimated wires and node capacitances, and
       centres the capacitors on them. `lengthsizer wires` puts each drawn
       wire back as a series L and R for the own corner run, and `lengthsizer
       estimates` fails when the layout leaves the estimates (wire length
       25 %, node capacitance 30 % or 1 fF).
     - build/characterise/wired.txt in `make` (worst s11 -17.94 dB),
       tests/wires.test. For the lines, traps and stages the rule stands in
       lengthsizer:sizing:delay_lines.
   * - 15
     - The spiral model left out the PCell's leads
     - The kit's LVS deck puts the inductor2 pins at the ends of two 31 um
       leads, which add 16.4 pH to a 150 pH spiral at w = 10 um.
     - medium
     - The model carries the lead pair as coplanar strips, and the coil is
       sized for the wanted L less the leads.
     - tests/spiral.test (lead length against the drawn PCell, Hilberg's
       form against the AGM), layout/spiral_check.py on the total.
   * - 16
     - The paper's isolation resistor leaves the odd mode unmatched
     - With Z_iso = Z_peaking = 25 ohm the ideal isolation is -14.7 dB, and
       in the corner runs of `make` on the extracted netlist it came to
       -12.35 dB at cap_wcs against -12 dB.
     - medium
     - In odd mode the middle node is a virtual ground, so each branch port
       sees Z_iso/2 in parallel with its series C. The drawn resistor is
       2 Z_pk / sqrt(1 + (Z_pk/Z_CH)^2) = 44.7 ohm, which gives -18.6 dB
       ideal and leaves the even mode alone.
     - tests/divider.test (divider-2.0b, divider-2.0c).
   * - 17
     - The isolation resistor joins the two CE base biases
     - Each branch port reaches a CE base through TL1 or L1P, so 44.7 ohm
       sits between the class AB and the class C base voltages.
     - high
     - A DC block between each branch port and its stage.
     - The 2 pF blocks Cblock_c and Cblock_p in dpa, with a 5 kohm bleed on
       each branch port (row 32). In the tt deck of dpa_bias, run again with
       extra prints on 2026-12-20, the carrier's bases sit at 0.796 V and
       the peaking stage's at 0.677 V.
   * - 18
     - The cap corners detune the divider's match
     - The MIM area term moves 10 %. With the capacitors at their equation
       values, the corner runs of `make` gave s11 at cap_wcs of -16.9 dB
       extracted and -15.6 dB with the wires.
     - medium
     - One scale for every capacitor, chosen for the best worst-case margin
       of s11, s11 over the band and isolation over the three cap corners
       (0.93 for the default specification).
     - tests/divider.test (divider-1.3), and the corner runs in `make`.
   * - 19
     - Spiral loss sets the divider's split
     - Almost all of the 0.45 dB excess loss is the shunt spiral's. With the
       spiral 6 um wide the corner runs of `make` on the schematic gave a
       split within 0.39 dB of -4 dB at fast_cold.
     - medium
     - The spiral is 10 um wide (Q 26.9 at 26.5 GHz and 27 C in the model,
       23.7 at 85 C). The model leaves out substrate loss, so Q is an upper
       bound. With the spiral's R doubled, the tool's layout estimate gives a
       split of -3.97 dB at the MIM corner that lowers C.
     - The corner runs in `make`. A field solver is not on this machine, so
       the model's Q has no second calculation yet; it is named in the
       closing note.
   * - 20
     - The locked divider rows gave signoff no reason for a bench without a
       supply
     - The corners move vdd, and the divider draws none, so signoff refused
       divider_sp until each row said why the corners reach it through
       temperature and the libraries alone.
     - medium
     - Mended on the specification's side: each locked divider row now
       carries that reason, and the project copies the locked file.
     - signoff's spec items divider_s11 to divider_isolation at the three
       corners, and its fault divider_cap_halved caught by divider_s11. Its
       figures agree with `make characterise` at the three corners within
       1e-4 dB (the note Compact power divider).
   * - 21
     - The hv cascode gate on vdd_lv leaves the lv DAC no headroom (review of
       the changed plan)
     - At slow_hot with vdd_lv 1.08 V and 300 uA the hv cascode needs Vgs
       0.84 V, so the DAC node sits at 0.24 V and the lv source gives 259 uA
       against 284 uA at tt.
     - high
     - The cascode gates get their own bias from Vcc, an hv diode fed through
       36.0 kohm (1.54 V at tt), pulled to ground when en is low, and each
       DAC node has a one-unit sink that holds it below vdd_lv at code 0. The
       carrier's cascode is 24 devices of w 10 um. This replaces the gate on
       vdd_lv of row 11.
     - dpa_bias at slow_hot with vdd_lv 1.08 V, codes 0, 8 and 15: the least
       DAC margin is 0.274 V against 0.2 V, and every lv drain is at or
       below vdd_lv with en high and low. The same holds at the other ten
       runs.
   * - 22
     - A written-back wire inductor makes signoff refuse the extracted netlist
     - signoff takes only kit devices, resistors and capacitors in a given
       extracted netlist, so a card Lw1 n1 n2 30p would stop every row.
     - high
     - The netlist given to signoff holds Magic's RC extraction and the
       written-back spirals alone. The wires go into the own wired corner run
       of each cell.
     - signoff pex on build/extracted/divider.spice, and
       build/characterise/wired.txt in `make`.
   * - 23
     - CI over budget with the trim searches and the faults' rebuilds
     - Eight staircases a dpa_pwr run, seven runs, six fault re-runs and 48
       staircases of schematic search summed to 59 to 86 minutes on 2 cores.
     - high
     - The faults' builds reuse the clean build's trim.csv, the schematic
       search is coarse then fine (at most seven staircases a corner) and the
       in-deck window is the chosen code and its two neighbours.
     - The fault entries in signoff/dpa.toml build with
       `make -B cells -o build/ka_dpa/trim.csv`, which keeps the clean
       table. power::search makes at most seven staircases a run
       (tests/trim.test, trim-2.0 counts them). The budget table of the note
       Power bench gives one `signoff sim` of dpa_pwr and the time of
       .ci/run on 2 cores.
   * - 24
     - `reset` restores the corner's temperature in the middle of the search
     - At slow_hot the deck holds .temp 85, and an option temp=27 set once
       before a loop of alterparam and reset holds only until the first reset.
     - medium
     - option temp=27 after every reset of the search, and the deck prints
       the temperature of every analysis and fails when a search analysis was
       not at 27 C.
     - dpa_pwr issues `option temp=27` after every reset of its search and
       prints the temperature of every analysis from a B source of
       `temper`; pwr-figures fails a run whose search ran away from 27 C or
       whose staircases ran away from the run's temperature. tests/power.test
       runs the deck at .temp 85 (power-6.0: search at 27 C, staircases at
       85 C) and a copy without the `option temp=27` lines, which fails
       (power-6.1).
   * - 25
     - vce_peak taken as the least of three frequencies
     - The carrier's load at peak power is 1.31 R_opt at 24.25 GHz against
       1.02 R_opt at 26.5 GHz, so a swing set at the centre puts the CB
       device at 4.25 V at the band edge.
     - medium
     - A row with a maximum takes the greatest of the three frequencies, and
       the stage swing is set at the band edge with the highest carrier load.
     - The load line takes the swing at the band edge and divides it by
       edge_load (1.3) at f0 (tests/loadline.test, loadline-1.0), as before.
       dpa_pwr takes vce_peak_v as the greatest of the three frequencies
       (tests/power.test, power-2.0 and power-2.1, worst frequency first and
       last).
   * - 26
     - The isolation resistor's body floats in the extracted netlist
     - Magic extracts the rppd body as a node of its own (0.24 fF to ground,
       0.12 fF to each branch port) and ext2spice leaves it out of the
       resistor card, so ngspice reached the operating point of divider_sp
       only by its transient fallback.
     - low
     - writeback.py lumps each resistor body's capacitance half at each
       terminal, read from the resistor lines of Magic's .ext, and
       netlist_check.py refuses a node that capacitors alone hold.
     - tests/layout.test (layout-6 to layout-9), and signoff's divider_sp
       runs, which no longer note the fallback.
   * - 27
     - The stage input is far below the divider's Z_peaking
     - Three Nx = 8 units in deep class AB present 5.4 - j35.9 ohm at the CE
       bases, and six in class C 2.7 - j33 ohm. The divider's band match
       needs about 25 ohm (its s11 over the band is -11 dB at 25 ohm).
     - medium
     - Fixed by an L-section (shunt Cin, series L1) at each stage input. The
       stabiliser brings the bases only up to 7 ohm (2.42 ohm added in the
       carrier, 4.26 ohm in the peaking stage), and the L-section takes 7 ohm
       to Z_peaking. The carrier bench gives 14.46 dB at 3.06 mA
       (build/ka_dpa/sizes.tcl of `make` of 2026-12-20), against 10.1 dB
       with the stabiliser alone at 2.40 mA. See row 31.
     - The stage benches in `lengthsizer size` and `lengthsizer check`
       (tests/stage.test, stage-1.0, stage-2.0), `lengthsizer stages` over
       the corners, where the carrier gives 11.24 dB at slow_hot, and the
       gain row of dpa_sp, least 7.90 dB at slow_hot.
   * - 28
     - The trap's reactance at f0 detunes the carrier's load
     - The trap is inductive at f0, so at full power the carrier sees
       38.1 + j10.5 ohm through trap and inverter against R_opt 36.2 ohm.
     - medium
     - None yet. L2C or the inverter's first capacitor has to take the
       trap's reactance out. The whole PA is assembled, but dpa_sp is a
       small-signal bench and does not show the full-power load.
     - tests/stage.test (stage-7.0), a listed miss, with the same figure on
       the sizes of `make` of 2026-12-20. dpa_pwr will show the effect.
   * - 29
     - A line below about 18 ohm cannot meet the section's s11
     - A 90 degree section reflects about 1/Q, so -25 dB needs Q near 18,
       and at 15 ohm the best spiral of 4 um or wider gives -22.9 dB.
     - low
     - None yet. The default lines are 25 to 36 ohm and pass; the sizing
       should refuse such a line or put two spirals in parallel.
     - tests/lines.test (lines-4.5), a listed miss.
   * - 30
     - The spiral rule can flip between two geometries in the bench loop
     - Near the outer limit the highest-Q spiral changes between a wide
       single turn and a narrow double one, and the carrier's bench loop
       stopped at 25.25 + j1.97 ohm.
     - low
     - A stage spiral keeps its width and turns once chosen, and L1 is the
       smallest coil, since its loss replaces part of the stabiliser.
     - tests/stage.test (stage-1.0, stage-6.0).
   * - 31
     - The stabiliser-only input match leaves the PA short of gain
     - R1 of 68 ohm in the carrier burnt most of the input power. With it and
       the carrier's first code at 8, the whole PA gave 3.86 dB at slow_hot
       against the gain row's 6 dB. With the L-section at code 8 it gave
       6.3 dB (own corner runs of 2026-12-20 on the earlier builds).
     - high
     - The L-section of row 27, and the carrier's first code raised to 10
       (3.06 mA). The stage benches run at the current of the first codes.
     - The gain row over the eleven runs, least 7.90 dB at slow_hot, and
       `signoff sim signoff/dpa.toml dpa_sp --schematic --corner slow_hot` of
       2026-12-20 (7.90 dB). tests/stage.test (stage-1.0, stage-2.0) and
       tests/bias.test (bias-3.0).
   * - 32
     - The DC blocks leave the divider's branch ports floating
     - With the blocks in place the branch ports and the isolation resistor
       had no DC path, and the operating point at slow_hot failed with a
       singular matrix at the branch node.
     - high
     - A 5 kohm rppd bleed from each branch port to ground, which takes
       about 0.5 % of a 25 ohm branch's power by hand.
     - dpa_sp and dpa_bias reach their operating point at all eleven runs.
   * - 33
     - The beta helper's collector on Vcc avalanches
     - On Vcc the helpers have 2.5 to 2.6 V of Vce, and their base current
       reverses. At tt and the first codes the peaking helper's base current
       was -2.53 uA, and the peaking stage drew 136.1 uA against 74.0 uA with
       the collector on cb (the tt deck of dpa_bias on a copy of the netlist
       with both helper collectors on vcc, run on 2026-12-20).
     - medium
     - Both helper collectors are on cb, which leaves them 1.35 V (carrier)
       and 1.47 V (peaking) of Vce at tt.
     - dpa_bias at tt: carrier within 0.36 % of the prediction and the
       peaking stage at 74.0 uA against 72 uA. No row judges the peaking
       stage's current.
   * - 34
     - The kit draws an area mismatch for each HBT instance
     - The kit draws a 10 % area mismatch for every npn13G2 instance whatever
       its Nx. In 20 samples at tt, one CE device of Nx 8 a unit with four
       carrier replicas gave -11.4 % to +17.6 % (one sample outside
       +-15 %), and two CE parts of Nx 4 with six replicas gave -15.1 % to
       +11.4 % (one outside). These are `signoff sim signoff/dpa.toml
       dpa_bias --schematic --corner tt --samples 20` on copies of the
       project built that way, on 2026-12-20.
     - high
     - Each unit's CE device is four npn13G2 of Nx = 2, and the carrier's
       replica six of Nx = 1 (the peaking stage's two).
     - `signoff sim signoff/dpa.toml dpa_bias --schematic --corner tt
       --samples 20` of 2026-12-20: -9.6 % to +7.7 %. tests/bias.test
       (bias-4.0) counts the 12 carrier CE devices in the deck.
   * - 35
     - With en low the replica node floats
     - With en low every device on the replica node is off. Without its
       pull-down, the operating point with en low did not converge at
       fast_cold, and at hbt_bcs the followers held 0.52 V on the carrier's
       CE bases, with 0.76 uA of CE current (the decks of dpa_bias on a copy
       of the netlist without Mc_off and Mp_off, run on 2026-12-20).
     - medium
     - An hv NMOS on each replica node, gated by en_b.
     - The own row on the CE current with en low, at most 67 pA over the
       eleven runs against 1 uA, and the operating points with en low at
       every run.
   * - 36
     - A split read from the branch voltages misreads the imbalance
     - The stage inputs differ, so equal voltages do not mean equal power. At
       fast_cold the branch-port voltages differ by 0.86 dB where the power
       split differs by 0.22 dB (the fast_cold deck of dpa_sp with the
       voltage ratio printed, run on 2026-12-20).
     - medium
     - The split is the power through each DC block, the branch voltage
       times the block current from the block's typical admittance.
     - tests/bench.test (bench-3.3) against hand values on a stand-in with
       unequal branches, and the own split row, at most 0.26 dB at the
       trimmed code (0.22 dB at the first peaking code).
   * - 37
     - The planted removed-stabiliser fault escapes
     - Without the peaking stage's R1 and C1 the least K from 1 to 80 GHz is
       still 4.88 at fast_cold, and the own corner run misses only the
       split imbalance (1.44 dB at slow_hot at the first peaking code, 1.36 dB
       at the trimmed code 0). signoff cannot judge the fault while k_wide
       fails for want of a layout (own corner runs on a patched copy of the
       project, 2026-12-20).
     - medium
     - None yet. The DC block and the 600 ohm ballast terminate the bases
       below f0 (a reasoning, in the note Whole PA), so removing the
       stabiliser does not make this PA unstable. A fault that does is
       still to be found.
     - tests/faults.test (faults-2.1), a listed miss, and the pending row
       dpa:faults:stabiliser_removed.
   * - 38
     - A stage spiral kept the geometry chosen for a far-off first guess
     - The peaking L1 was chosen as one turn for the first guess of 225 pH
       and kept it while L grew to 315 pH, which drew d = 107.2 um
       (111.2 um across) and raised the keep-out sum from 183,334 to
       198,428 um2 (`lengthsizer size` and the keep-out step on a copy of
       the project without the rule below, 2026-12-20).
     - low
     - A stage spiral chooses its width and turns again when L moves more
       than 25 % from the value they were chosen for.
     - The keep-out step of `make` (peaking.l1 45.43 um across, 183,334 um2
       in all), and tests/stage.test (stage-6.1 and stage-6.2, 20 % and
       40 % on either side of the chosen value).
   * - 39
     - The CB base follows Vcc, so the CE device gets less than vce_ce on
       paper at slow_hot
     - The CB base is 2.017 V at slow_hot. With the load line's Vbe of
       0.901 V (2 mA an emitter) the CE collector would sit at 1.116 V,
       below vce_ce of 1.2 V.
     - low
     - None needed at the quiescent point. At the quiescent current the CB
       device's Vbe is lower, and the CE collector (node mid) sits at
       1.269 V in the carrier and 1.414 V in the peaking stage at slow_hot,
       1.413 V and 1.502 V at fast_cold (operating points of the dpa_bias
       deck at the tool's codes, run on 2026-12-20). At full drive the CB
       device's Vbe rises; the power bench has to show the CE device's
       trough.
     - The operating points above. The trough at full drive waits for
       dpa_pwr (lengthsizer:stretch:vce_peak).
   * - 40
     - The power staircase drives the output devices past BVCBO
     - At 8 dBm in the greatest Vce of the CB and CE devices is 6.65 V at
       tt, 4.80 V at slow_hot and 7.69 V at fast_cold at the trimmed code,
       against the kit's least BVCBO of 3.8 V and the plan's budget of Vcb
       at most 3.8 V. The npn13G2 model does not stop at ICMAX, so the swing
       grows with drive and Psat follows the top step (build/characterise/
       power.txt of `make` of 2026-12-20). At 26.5 GHz the last step that
       stays below 3.8 V gives 7.68 dBm at tt (-6 dBm in; the step to 0 dBm
       gives 14.05 dBm at 3.86 V), 13.52 dBm at slow_hot (4 dBm in) and
       12.95 dBm at fast_cold (-6 dBm in).
     - high
     - The rows are read over the usable drive, up to the drive where the
       greatest Vcb of any HBT reaches 3.8 V (row 49), and the staircase of
       signoff's deck stops 2 dB above that drive. vce_peak stays a missed
       stretch row: at a Vcb of 3.8 V the CB device's Vce is about 4.6 V.
     - dpa_pwr prints the greatest Vcb and Vce of each group at every step
       and vce_peak_v at every corner, and the pending row
       lengthsizer:stretch:vce_peak.
   * - 41
     - The CB base moves more than 50 mV at full drive
     - The CB base falls 66 mV at slow_hot and 29 mV at tt and rises 34 mV at
       fast_cold at 8 dBm in, at the trimmed code, against the 50 mV of
       finding 7. Its follower's
       base divider has 2.6 kohm on top, which the follower's base current at
       full drive pulls down.
     - medium
     - None yet. A stiffer divider or a second follower in the base, each
       paid for in Pdc.
     - dpa_pwr's cb_shift_v at every corner (the note Power bench), and the
       pending row lengthsizer:stretch:vce_peak, which carries finding 7.
       Read over the usable steps, the shift is -62 mV at slow_hot, -10 mV
       at tt and +6 mV at fast_cold (signoff's run of 2026-12-20).
   * - 42
     - Steps of 1.2 ns do not settle
     - The step to -4 dBm at 24.25 GHz moved 0.10 dB between its two
       12-cycle windows, because the base bias follows a new drive level
       with a time constant of about a nanosecond (the tt deck of dpa_pwr on
       its own, 2026-12-20).
     - medium
     - Steps of 3.0 ns and five steps rather than eight. At 2.4 ns the
       step moved 0.018 dB, but the hbt_wcs run of the characterisation
       moved 0.052 dB at 0 dBm and 24.25 GHz.
     - The settling check in every dpa_pwr run, held just inside and just
       past its limit by tests/power.test (power-3.0, power-3.1).
   * - 43
     - The settling check holds the bias network, not the HBTs' heating
     - The kit's npn13G2 has rth x cth of about 5.0 ns, so after a step the
       fundamental keeps drifting by about 0.015 dB a window. At slow_hot
       and 24.25 GHz the step to 0 dBm still lay 0.09 dB above its value
       at 5.8 ns when 3.1 ns into the step (slow_hot deck of dpa_pwr at
       code 0 with 6 ns steps, run on its own on 2026-12-20). Steps of
       1.8 ns failed the check at slow_hot (0.125 dB at 0 dBm).
     - low
     - The later steps stay 3.0 ns, the first one 1.2 ns from the
       operating point. Steps of four thermal time constants, about 20 ns,
       would make each staircase 6 times longer than the budget allows, so
       the figures are the PA 3 ns after each change of drive, up to about
       0.1 dB from the thermally settled one.
     - The settling check of every dpa_pwr run (tests/power.test,
       power-3.0 and power-3.1), and the note Power bench, section Settling.
   * - 44
     - bias_codes_swapped does not fail pae_bo5
     - With the code buses swapped at the bias DAC, the carrier runs on the
       searched code and the peaking stage on code 10. pae_bo5 is 20.75 % at
       tt and 24.77 % at fast_cold, and at slow_hot the first step moved
       0.085 dB and gave no figure (signoff's fault run of 2026-12-20). The
       gain of the first step falls from 11.6 to -7.5 dB at tt.
     - medium
     - None to the design. At Psat - 5 dB both stages conduct whichever code
       each holds, so the PAE there hardly sees the swap; the small-signal
       gain does. The fault stands on signoff/pending until pae_bo5 can be
       judged, and the gain row would catch it once the PA has a layout.
     - The fault entry bias_codes_swapped in signoff/dpa.toml, and the
       pending row dpa:faults:bias_codes_swapped.
   * - 45
     - peaking_fingers_halved does not fail psat
     - With half the peaking fingers psat is 19.26 dBm at tt, 16.24 dBm at
       slow_hot and 20.63 dBm at fast_cold, above the clean PA's 18.46, 15.81
       and 20.17 dBm, against the row's 13 dBm (signoff's fault run of
       2026-12-20).
     - medium
     - None to the design. Psat follows how far the top step overdrives
       the output devices (row 40), and the row has 2.8 dB of margin at the
       worst corner. With half the fingers the greatest Vce at tt falls from
       6.65 to 5.31 V while Psat rises, so the output stage delivers more
       current at a lower swing; a reasoning, not a run, is that the smaller
       peaking current modulates the carrier's load less, and a model that
       does not stop at ICMAX lets the carrier take the current.
     - The fault entry peaking_fingers_halved in signoff/dpa.toml, and the
       pending row dpa:faults:peaking_fingers_halved.
   * - 46
     - The deck finds its trim code by the run's temperature and Vcc
     - The deck cannot read the corner's name, so a run at a temperature
       and Vcc pair that trim.csv does not hold (a `signoff sim --at`, or a
       new corner) has no code.
     - low
     - Such a run prints no figure and fails, rather than measuring at some
       other code. read_trim refuses two rows that share a temperature and
       Vcc, which the library runs of the characterisation do, so each of
       their decks holds its own row alone.
     - tests/power.test (power-6.2, a run at 85 C with no row for it) and
       tests/trim.test (trim-3.2, two rows at 27 C and 3.3 V).
   * - 47
     - The five-step staircase reads the back-off PAE low at tt
     - At tt the steps around Psat - 5 dB are 6.4 dB apart in Pout, across
       the knee where the peaking stage turns on. Eleven steps gave 24.29 %
       at Psat - 5 dB where five gave 23.60 %, the five-step figure lying
       0.6 dB early on the eleven-step curve (the note Power bench, section
       Back-off point on the staircase, 2026-12-20).
     - low
     - signoff's staircase puts a pair of steps 1 dB apart around each run's
       back-off point (row 53). The wide staircase of the search in `make`
       has 3 dB steps, so its scores keep an error of this kind, alike for
       every code it compares.
     - The eleven-step run above; tests/trim.test (trim-2.1) holds the
       interpolation within 0.2 dB only on a tabulated surface with no
       Doherty knee, where it reads 0.13 dB off.
   * - 48
     - Two builds at once delete each other's PCell files
     - KLayout's start-up loads the kit's sg13g2_pycell_lib, which writes
       each preprocessed module to a fixed name in Python's temporary
       folder, runs it and deletes it. signoff builds the planted faults side
       by side, and a CI run on 2 cores ended SIGNOFF FAIL when the
       divider_cap_halved build stopped at FileNotFoundError on
       /tmp/rfcmim_code_pre.py (.ci/run on commit 7cb10d6, 2026-12-20); an
       own signoff run beside a CI run had hit the same on
       /tmp/via_stack_code_pre.py.
     - high
     - The Makefile runs the PCell step with TMPDIR set to the build's own
       build/tmp, so each copy of the project writes its own files. The kit
       is not changed.
     - An strace of the PCell step with TMPDIR set showed every
       *_code_pre.py written and removed in that folder; .ci/run on 2 cores,
       whose faults check builds the four faults side by side.
   * - 49
     - Psat read at a drive beyond BVCBO
     - At tt, 26.5 GHz and peaking code 0 the largest Pout of the staircase,
       18.47 dBm at 8 dBm in, had the carrier CB device at 6.10 V of Vce,
       about 5.2 V from collector to base against the kit's least BVCBO of
       3.8 V. Vce reached 3.8 V at 13.96 dBm out and Vcb at about 15.2 dBm
       (the review of release 0.2, 0.25 dB steps near the crossing).
     - high
     - The rows are read over the usable drive. dpa_pwr prints the greatest
       Vcb and Vce of each device group at every step, the crossing of 3.8 V
       is interpolated on the Pin axis between the two steps around it, and
       psat, pae_peak, pae_bo5 and vce_peak are read below it (the note
       Power bench, section Usable drive). The locked rows say so.
     - tests/power.test: power-7.0 (3.799 and 3.801 V), power-7.1 and
       power-7.2 (the greatest over the groups, both orders), power-7.3 (a
       crossing against the hand value), power-7.4 (no crossing), power-7.5
       (past 3.8 V at the first step fails), power-7.6 (fine and coarse),
       power-4.x (garbled and missing lines), power-5.2 (Vcb and Vce on the
       pad by hand); signoff's run of 2026-12-20 reads psat over the usable
       drive at 16.71, 15.97 and 16.72 dBm at tt, slow_hot and fast_cold.
       At tt and 26.5 GHz a staircase of 0.25 dB steps around the crossing
       gave Psat 0.09 dB above the window's interpolated one (the note
       Power bench, section Figures).
   * - 50
     - A 10 V supply is sized
     - vcc 10 lifted the window's CB base to about 8.8 V and left the CE
       device near 7.8 V; the stage bench then failed in ngspice and left
       build output.
     - medium
     - The specification has vce_ce_max, the least BVCBO of npn13G2 (SG13G2
       process specification, section 3.1), and the load line refuses a CB
       base above it before anything is written; the CE collector rises
       towards the CB base when the CE device turns off.
     - tests/loadline.test (loadline-1.9 and 1.10, Vcc 5.02 and 5.03 V
       either side of the bound, loadline-1.11, the bound read from the
       specification) and tests/spec.test (spec-3.15.x and spec-3.23, the key
       missing or garbled, spec-3.24, vcc 10 refused with no output folder).
   * - 51
     - The usable drive bounds only the crest
     - At the Vce crossing of the review the carrier swings 35.2 mA x 69 ohm
       = 2.4 V and its CB trough is at 0.13 V of Vce, below the window's
       0.5 V, so that Psat is a saturated carrier alone.
     - high
     - dpa_pwr prints the lowest Vce of each CB group at every step and the
       Doherty action (both fundamental collector currents, the carrier's
       swing and load). The Doherty repair is to keep the carrier's trough
       at 0.5 V or more up to the back-off point. At tt and 26.5 GHz the
       trough is 0.36 and 0.23 V on the steps either side of the back-off
       point, and the carrier carries 44.4 mA against the peaking stage's
       24.9 mA at the crossing (signoff's run of 2026-12-20).
     - The Doherty action table of dpa_pwr at each locked corner (signoff's
       post step prints it); the repair is the next issue.
   * - 52
     - No run sees the inductance inside a cell
     - 40 pH in a CB decoupling path took K from 1.27 to -0.61 at 65 GHz
       (row 6), and 80 um of lead at about 0.5 pH/um is 40 pH, yet only
       spirals and the wires between cells were written back.
     - high
     - None yet. The emitter straps, the path from the CB bases through
       their decoupling to ground and the collector bus are to be written
       back from the drawn geometry into each stage's and the PA's wired
       run.
     - The stage layouts of release 1.0 will carry it: a wired-run case
       with 40 pH on the CB decoupling that must fail k_wide, and the drawn
       lead inductances in the layout note.
   * - 53
     - 1 dB steps around an unknown crossing break the run budget
     - The crossing's drive follows the gain (7.9 dB at slow_hot to 15.3 dB
       at fast_cold), so covering it in 1 dB steps adds about eight 3 ns
       steps, 7.9 CPU-minutes a run on the schematic.
     - high
     - `lengthsizer trim` runs the chosen code once at each corner's own
       temperature and supplies and stores the crossing and back-off drives
       in trim.csv. signoff's staircase is the first step, a pair 1 dB apart
       around the back-off point and 1 dB steps from 2 dB below to 2 dB above
       the crossing, eight steps; a step 1 dB above the one before holds
       2.0 ns, and at the search conditions the chosen code's search
       staircase is the measurement at f0. The steps up to 8 dBm run in
       `make power-corners`. A crossing outside the window is interpolated
       between the coarser steps and marked. Every crossing of signoff's
       run of 2026-12-20 lay between 1 dB steps. One dpa_pwr run at tt
       takes 4.5 CPU-minutes on the schematic, and .ci/run took 3437 and
       3444 s on 2 cores, within the 60 minutes but with little to spare.
     - tests/power.test (power-8.0 to power-8.3, the window and its holds,
       power-5.3, the deck follows its row, power-6.4 to power-6.6, the
       search staircase as the measurement); one `signoff sim` of dpa_pwr
       and .ci/run on 2 cores, in the note Power bench, section Budget.
   * - 54
     - The wired run repeats every binding row in `make`
     - Seven wired dpa_pwr runs at 5 CPU-minutes beside signoff's spec and
       faults leave about one minute of the 60 for DRC, LVS and extraction.
     - high
     - `make` no longer runs dpa_pwr at the locked corners, which signoff
       runs; the gain check of the first step against dpa_sp moves to
       `lengthsizer dpa`, on the trim table's own staircase at tt. The wired
       run of the whole PA is to be dpa_sp at the three corners and dpa_pwr
       at slow_hot alone, with the trim.csv code.
     - .ci/run timed on 2 cores in each closing note; the wired run comes
       with the PA's layout.
   * - 55
     - The floorplan misses 660 um with every margin shared
     - The peaking row's coils add up to 421 um, six units of at least 13 um
       separate L1P from L2P, and five shared 30 um margins make at least
       679 um up to CN and about 800 um with TL3, while the keep-out area sum
       passes with 22.8 % to spare.
     - medium (stretch)
     - None yet. The check before layout is to sum keep-out widths along
       each row and heights across them, and to read cell outlines once
       drawn; the tool is to give the turns-against-Q trade of each line
       spiral.
     - The passive cells' layout of release 1.0 will carry it: the
       row-length check with a case just over 660 um, and the width row
       printed with its figure.
   * - 56
     - The trim search compared codes scored on two staircases
     - With the fine stages of the search on a window of 1 dB steps around
       the best code's crossing and the coarse stage on the wide staircase,
       fast_cold's coarse code 12 scored 19.08 % on the wide staircase and
       its neighbours 11 and 13 scored 18.42 and 18.48 % on the window, and
       tt's code 7 scored 18.68 % on the wide one against code 8's 19.17 % on
       the window (`make` of 2026-12-20 with that search), so the choice
       followed the grid, not the code.
     - medium
     - Every stage of the search runs the same wide staircase of 3 dB
       steps; the deck's own search over three codes runs one window for
       all of them.
     - tests/trim.test (trim-2.0 to trim-2.4) on a tabulated surface, and
       build/characterise/trim.txt of `make`.
   * - 57
     - The stage-input split leaves 0.5 dB at the trimmed peaking codes
     - Read over the usable drive, the trim search moves the peaking code
       from 0 to between 2 and 9. The peaking input network was sized at
       code 1, and the split imbalance of dpa_sp grew by about 0.06 dB a
       code: 0.52 dB at cap_wcs with tt's code 8, against the own row's
       0.5 dB (`lengthsizer dpa` of 2026-12-20 and a dpa_sp sweep of codes
       0 to 8 at tt, cap_wcs, res_bcs and hbt_wcs).
     - medium
     - The peaking stage is sized at code 6 (6 uA an emitter), the middle of
       the codes the search finds; the LSB is unchanged. The search then
       finds codes 2, 1 and 5, and the split imbalance is at most 0.36 dB
       (cap_bcs) over the eleven runs.
     - build/characterise/dpa.txt of `make` at the eleven runs against the
       own split row.
   * - 58
     - The carrier's trough is below 0.5 V at the back-off point, and nine
       peaking units do not help
     - On the design as it stands, at tt, 26.5 GHz and code 2 (`lengthsizer
       staircase` with steps of 1 dB from -4 to 6 dBm, 2026-12-20), the
       crossing gives 17.05 dBm out and pae_bo5 is 20.37 %; the carrier's
       trough is 0.50 V at -4 dBm in (10.4 dBm out) and 0.31 V at -3 dBm
       in, while the back-off point lies at -2.77 dBm in. At 3 dBm in, the
       last step before the crossing at 3.57 dBm, the carrier swings 2.23 V
       into 52.4 ohm and carries 42.5 mA against the peaking stage's
       20.7 mA (33 % of the two). As a first
       attempt of the Doherty repair, nine peaking units in place of six
       (peaking_ratio 3, sized and run on a copy of the project) gave
       15.34, 15.90 and 16.44 dBm at the crossing and 16.11, 17.09 and
       17.93 % at back-off at codes 1, 3 and 6, with the peaking stage at
       13.2 mA against the carrier's 40.2 mA (25 %) at 3 dBm in, just past
       the crossing at code 3.
     - high
     - None yet. More peaking units lower the peaking input and with it the
       drive at its bases, so the stage turns on later. The trough and the
       crest of the carrier are bounded unequally: with the CB base at
       2.145 V, 0.5 V of trough allows about 1.55 V of swing at tt and
       3.8 V of Vcb about 2.65 V. The next attempts are the CB base level,
       the peaking stage's drive and the class C bias range.
     - The Doherty action table of dpa_pwr; the Doherty repair carries the
       attempts.
   * - 59
     - A time step too small stops power-corners in overdrive
     - `make power-corners` of 2026-12-20 stopped at hbt_wcs: its staircase
       at 27.5 GHz, with the wide steps merged in, hit a time step too small
       in a carrier CB device at 28.7 ns, on its top steps near 8 dBm and
       past the crossing. The same had stopped tt's search at code 7 with
       1 ps edges, and with 20 ps edges that deck ran. In signoff's fault
       run, bias_codes_swapped stopped the same way at tt.
     - medium
     - None yet. The steps past the crossing give only op1db and the
       absolute maximum drive, so the power-corners staircase can stop a
       few dB past the crossing, or step there more gently; either has to
       keep every figure below the crossing as it is. With the CB base at
       1.645 V (row 61) every deck of `make power-corners` of 2026-12-20 on
       commit a34e7fc ran, hbt_wcs among them; the overdrive steps are as
       they were, so the failure can come back with another design.
     - `make power-corners`, outside CI; the other ten runs in the note
       Power bench, section Eleven runs.
   * - 60
     - The CB base sat 0.55 V above the balance of the usable drive
     - The load line balanced the CB device's collector-emitter crest
       (vce_max) against its trough, and vce_ce of 1.2 V then held the base
       at 2.145 V. With the rows read up to a Vcb of 3.8 V, that base left
       about 1.55 V of swing to the trough and 2.65 V to the crest at tt, so
       the carrier's trough was 0.23 to 0.36 V at the back-off point at
       every corner (row 51). Copies of the netlist with the base lowered
       by the divider alone (`lengthsizer staircase` at tt, 26.5 GHz and
       code 3, 2026-12-20) gave a trough at the back-off point of 0.28,
       0.45, 0.57 and 0.67 V with the base near 2.15, 1.91, 1.80 and
       1.68 V, and a peak PAE of 25.4, 28.1, 30.0 and 31.4 %, at a Psat
       within 0.2 dB.
     - high
     - First attempt of the Doherty repair: the load line bounds the crest
       by Vcb (the new vcb_max), which balances the base at 1.6005 V, with
       vce_ce 0.6 V and psat_dbm 16.4 for three units at 36 ohm. Signoff's
       run of 2026-12-20 on that build (on the schematic, over the usable
       drive, band worst) gave: tt Psat 15.82 dBm (crossing 1.02 dBm in at
       24.25 GHz), pae_bo5 15.45 %, trough 0.67 V; slow_hot 15.47 dBm,
       15.67 %, 0.64 V, no crossing up to 8 dBm; fast_cold 14.01 dBm,
       11.50 %, 1.26 V, crossing -4.32 dBm in. At 26.5 GHz at tt the
       carrier swung 2.55 V into 56.1 ohm at Psat and the peaking stage
       carried 29.3 % of both stages' current, 16.2 % at the back-off
       point. fast_cold crossed with the carrier alone (16 to 22 % peaking
       share) and with 1.26 V of trough to spare, the least of four
       mismatch samples gave 14.78 %, and bias_mismatch reached -12.5 %
       against 15 %. Row 61 moves the base up.
     - dpa_pwr's action figures (trough_bo_v, share_bo_pct, share_psat_pct,
       swing_psat_v, load_psat_ohm, pae_dip_pts) in signoff's post step;
       tests/power.test power-9.x; tests/loadline.test loadline-1.0 and 1.1.
   * - 61
     - The balanced CB base leaves fast_cold crossing with the carrier
       alone
     - With the base at 1.6005 V (row 60), fast_cold crossed 3.8 V at
       -4.3 dBm in at every frequency with 1.26 to 1.45 V of trough left
       at the back-off point and the peaking stage at 16 to 22 % of the
       current, while slow_hot kept only 0.64 V.
     - medium
     - Second attempt, the design as it stands: vce_ce 0.7 V lifts the base
       to 1.645 V, and psat_dbm 16.0 keeps three carrier units at R_opt
       37.6 ohm. Signoff's run of 2026-12-20 on commit a34e7fc (schematic,
       usable drive, band worst) gave: tt Psat 15.99 dBm (crossing 0.89 dBm
       in at 24.25 GHz), pae_peak 26.33 %, pae_bo5 15.34 %, trough 0.63 V;
       slow_hot 15.70 dBm, 22.85 %, 16.65 %, 0.56 V, no crossing up to
       8 dBm; fast_cold 14.10 dBm, 20.43 %, 11.46 %, 1.15 V, crossing
       -4.27 dBm in. At tt and 26.5 GHz (deck code 6) the Pout at the
       crossing is 17.36 dBm, the carrier swings 2.56 V into 56.6 ohm there
       and the peaking stage carries 31.8 % of both stages' current, 19.4 %
       at the back-off point; the PAE has no dip between two peaks at any
       corner, because it rises up to the crossing. The four mismatch
       samples gave pae_bo5 of 14.53 to 16.21 % and bias_mismatch reached
       -12.3 % against 15 %: with the CE devices near 0.7 V from collector
       to emitter the carrier's current at tt sits 3.5 % below the DAC's
       prediction, against 0.4 % with the base at 2.145 V
       (build/characterise/dpa.txt). The 45 mV moved fast_cold's Psat by only
       0.09 dB, since at 24.25 GHz the crest comes at 2.07 V of
       fundamental swing, and fast_cold's margins stay the smallest
       (psat 1.1 dB, pae_bo5 1.5 points). The slow side has little room
       left: in `make power-corners` on the same commit, slow_hot's
       staircase ran to 9.46 dBm, its Psat rose to 16.42 dBm with no
       crossing and the trough at its back-off point fell to 0.43 V, and
       the library run hbt_wcs gave 0.48 V. A CB base that rises at the
       cold, fast corner, or a harmonic termination that holds the crest
       at the lower band edge, are the next levers.
     - signoff's dpa_pwr with its action figures at the three corners;
       tests/loadline.test loadline-1.0 to 1.11.
   * - 62
     - A higher peaking code buys Psat with PAE at back-off
     - With the design of row 61, could a peaking stage biased further on
       lift fast_cold's crossing at the lower band edge? `lengthsizer
       power` on the build of commit a34e7fc with a hand-set trim table
       (code 12 at tt and fast_cold, 4 at slow_hot, the windows moved to
       reach the new crossings; 2026-12-20), whose decks searched codes 11
       to 13 and 3 to 5 and chose 11, 3 and 11, gave: tt Psat 16.14 dBm
       (band worst, 17.71 dBm at f0), pae_bo5 14.49 %, trough 0.62 V, the
       carrier swinging 2.54 V into 53.9 ohm at Psat with 35.6 % of the
       current in the peaking stage; slow_hot 16.23 dBm, 17.02 %, 0.51 V;
       fast_cold 14.41 dBm (crossing -3.92 dBm in at 24.25 GHz), 10.86 %,
       1.04 V.
     - low
     - Third attempt, a study on a copy, not adopted. Against row 61 the
       higher codes raise Psat by 0.15 to 0.55 dB and the peaking share at
       Psat by 4 to 8 points, but cost 0.85 points of PAE at back-off at tt
       and 0.6 at fast_cold (slow_hot gains 0.4), thin slow_hot's trough to
       0.51 V, and leave fast_cold crossing with the carrier at the lower
       band edge. The trim rule, which scores the PAE at back-off, keeps
       the lower codes.
     - `lengthsizer power` with a trim table of the study's codes; the
       note Power bench, section Trim.
   * - 63
     - CI on 2 cores ran past 60 minutes
     - .ci/run on a clean clone of commit b29126d (2026-12-20, 2 cores) took
       3633 s, against 3387 s for the same design on commit a34e7fc: the
       trim search took 951 s against 908 s, and signoff's spec check
       1367 s against 1167 s. The machine's speed moves the same run by
       about 7 %, so 60 minutes left no margin.
     - high
     - The search's wide staircase drops its -10 dBm step, a tenth of each
       search staircase. On this design it moved the search's scores by at
       most 0.07 points, the Psat of the search by at most 0.03 dB and the
       fast_cold back-off drive of trim.csv by 0.09 dB, and tt's code went
       from 7 to 4, because code 7 then beat code 4 by 0.099 points, inside
       the tie (`make` of 2026-12-20 with the trim search without -10 dBm).
       A time step of 1.5 ps in the tool's own staircases took a third off
       a search staircase but stopped slow_hot's own-conditions run on a
       time step too small, so the step stays at 1 ps. Signoff's run on
       commit 9107018 then chose code 4 at tt in the deck too, with Psat
       15.78 dBm, pae_bo5 15.48 % and the trough 0.65 V (15.99 dBm,
       15.34 % and 0.63 V at code 6); slow_hot and fast_cold kept their
       codes and figures.
     - .ci/run on 2 cores and its printed run time; tests/power.test
       power-8.4 and tests/trim.test trim-2.4 on the wide steps.
   * - 64
     - The drawn stages leave their schematic's input and the carrier is not stable with its wiring
     - `lengthsizer stage-compare` in `make` of 2026-12-21 on commit 05b66f6:
       the extracted carrier's input at tt is 50.6 ohm against the
       schematic's 24.9 ohm (104 %) and its gain 2.7 dB lower; the peaking
       stage's is 54.2 ohm against 25.0 ohm (123 %) and 6.4 dB lower; the
       wired runs are within 0.5 dB of the extracted ones. The stage input
       is L1 resonating the CE bases, about 170 fF on the carrier, and the
       extraction adds 42 fF at bias, 10 fF at x and 7 fF at in; with those
       three capacitors taken out of the extracted carrier its input comes
       back to 6.1 % and its gain to 0.7 dB. `lengthsizer
       stage-stability`: the wired carrier's least K is -5.75 at tt, 0.17
       at slow_hot and -8.30 at fast_cold, near 80 GHz; the extracted
       carrier without any lead already gives -0.28 at tt and -3.32 at
       fast_cold. Of the extracted capacitors only the CB collector to the
       middle node (2.22 fF a unit) brings K back when taken out (3.69 at
       tt, 2.55 at fast_cold), and 1.17 fF of it is the Nx = 8 PCell's own
       metal (Magic's extraction of the bare device), with which alone K is
       0.62 at fast_cold at 42 GHz. The peaking stage's wired K is 16.4 or
       more.
     - high
     - Not fixed in this release step; both stages stay on signoff/pending
       with their figures. The emitter straps were moved beside the
       devices, which took the bias node from 51 to 42 fF.
       A study on a copy (2026-12-21, two attempts, not adopted) gave the
       stage sizing layout estimates of each node's capacitance to gnd, as
       the divider's sizing has, in its own bench and input network but
       not in the schematic: attempt A at in, x, bias, out and cb, attempt
       B also 12.9 fF at each middle node. Against the sizing's own model
       (the schematic with the estimates) the re-extracted stages then came
       within 6 to 20 % and 0.3 dB (carrier) and 1.2 to 1.7 % and 0.9 dB
       (peaking, attempt B), and a PA with the extracted stages in
       place of xschem's met gain at slow_hot (7.75 dB against 4.89 dB
       with today's stages) and took its trimmed Psat at tt from 15.12 to
       17.43 dBm. But the schematic, which the PA's own checks, the trim
       table and signoff's rows read, then carries stages tuned for 40 to
       65 fF it lacks: its stage inputs fall to about 9.6 ohm, and the
       trim search's PAE at back-off drops 2 to 4 points (fast_cold
       12.96 % at its own conditions against 16.64 %). The fix needs the
       PA's benches to read the stages with the same estimates, and a
       reference for stage-compare that carries them.
       The carrier also needs damping at high frequency against its CB's
       collector-emitter capacitance. A series resistance of 2 to 10 ohm
       at each CB base did not do it, nor 1 to 6 ohm between each unit's
       CE collectors and its CB emitter (K stayed below 1 at tt and
       fast_cold in the wired run). A damper of 50 ohm in series with
       50 fF from out to gnd, added to the extracted carrier, gave K 5.11,
       6.23 and 3.89 (tt, slow_hot, fast_cold, least near 15 GHz), at
       1.5 dB of gain at f0 (10.22 against 11.76 dB at tt) before L2 takes
       its capacitance back; it is the candidate for the carrier. A probe
       with the CB bases fed through
       the follower's output resistance (V_T over its 2.25 mA, 11.5 ohm)
       instead of the bench's ideal source gave the schematic carrier K
       0.63 at 11 GHz at fast_cold, another sign of the same small
       margin. Today's drawn stages in place of xschem's in the PA miss
       gain at slow_hot (4.89 dB against 6 dB) and the split imbalance
       (0.90 dB against 0.5 dB) in the same study.
     - build/characterise/stage_compare.txt and stage_stability.txt in
       `make`, which pass only while signoff/pending lists the stage;
       tests/stagerun.test.
   * - 65
     - A stage spiral fails the current-sheet recomputation
     - spiral_check on the first drawn peaking stage (2026-12-21): L1, one
       turn of 2 um metal at 91.44 um, gave 318.8 pH by the current-sheet
       expression against the sized 270.8 pH (+17.7 %, limit 8 %). On a
       thin one-turn coil of large diameter the two expressions part.
     - medium
     - The stage sizing chooses no spiral whose two expressions part by
       more than 4 %; L1 of the peaking stage is now two turns of 2 um at
       28.67 um, the geometry the carrier's L1 already had. The divider and
       the lines, whose one-turn coils are 10 um wide, agree within 0.4 %.
     - spiral_check in `make`; tests/stage.test stage-6.3.
   * - 66
     - Faults that name rows they do not break, and fault builds that draw every cell
     - bias_codes_swapped named pae_bo5, which its patch left above the row
       (10.65 % at fast_cold, signoff's fault run of 2026-12-20 on commit
       9107018), while its gain fell by 4.6 to 9.2 dB; peaking_fingers_halved
       named psat, which moved by less than 0.5 dB. Each of their staircases
       at three corners cost CI minutes of the faults check, and
       .ci/run on 2 cores on commit c2aee21 (2026-12-21) took 3568 s, of
       which the faults check was about 20 minutes, nearly all of it
       peaking_fingers_halved's psat. With the stages drawn, `make -B
       cells` in each fault's copy would also draw and extract both stages.
     - high
     - bias_codes_swapped names the gain row, and signoff's fault run of
       2026-12-21 on commit 05b66f6 caught it on the schematic (4.35 dB at
       tt and -26.88 dB at slow_hot against 6 dB). peaking_fingers_halved
       names s11: with half the fingers the PA's input match is -8.54 dB at
       tt and -7.70 dB at fast_cold against -10 dB (own corner run of
       dpa_sp on a patched copy, 2026-12-21). The faults that touch only
       the sizing or the schematics remake the sizes, schematics, netlists
       and benches, and divider_cap_halved also the divider's extraction,
       so no fault draws a cell it does not change. .ci/run on 2 cores on
       commit 1b49d38 then took 3194 s with a faults check of 56 s, which
       caught four of the five planted faults, all but stabiliser_removed.
       The same trim
       search took 18.7 minutes there against 11.5 minutes on commit
       c2aee21, so the machine's speed still moves CI by several minutes.
     - signoff's faults check; .ci/run on 2 cores and its printed run time.
   * - 67
     - One middle node and one CB decoupling cap for all units cannot be drawn unit by unit
     - The schematic joined every unit's CB emitter and CE collectors on
       one node mid and decoupled all CB bases by one 2 pF cap_cmim, while
       the layout draws each unit as its CB device over its CE devices with
       its decoupling beside it; LVS would have needed a middle node routed
       across the row.
     - low
     - Each unit has its own middle node (midk) and its own cap CCBk, the
       stage's 2 pF over its units (0.67 pF on the carrier, 0.33 pF on the
       peaking stage). The units are alike, so the carrier's stage bench
       gives the same figures to the printed digits at all eleven runs
       (stages.txt of `make` of 2026-12-21 against that of 2026-12-20; the
       peaking stage's moved with its new L1, row 65). The power bench
       reads the first unit's middle node.
     - signoff's LVS of carrier and peaking; tests/xschem.test xschem-3.0
       and 3.3.
   * - 68
     - PA rows read as waiting only for a layout
     - signoff/pending and the note Whole PA said so, while the drawn stages
       in the PA miss gain, psat, pae_peak and pae_bo5.
     - low
     - The texts name these misses.
     - signoff/pending.
   * - 69
     - Metal2 of the stages too close beside the HBTs' emitter bars
     - The npn13G2 draws a Metal2 emitter bar 1.555 um wide, and the
       Metal2 over the CE collectors began 0.23 um above it, over the
       device's whole width: rule M2.e asks 0.24 um beside a line wider
       than 0.39 um over a run of more than 1.0 um. That made 12 places in
       the carrier and 24 in the peaking stage. signoff's drc passed both
       cells, because the kit's deck reports nothing where both lines are
       wide, and the Metal2 over the collectors is 0.48 um wide or more.
     - high
     - The Metal2 over the CE collectors begins 0.24 um above the emitter
       bar. layout/wide_space.py holds the divider and both stages to
       rules M1.e, M1.f, Mn.e and Mn.f with the kit's values, measured
       unshielded, in `make`; it finds the 12 and 24 places in the
       layouts of commit 8918428 and none in the new ones (`make
       wide_space`, 2026-12-24).
     - `make wide_space`; tests/widespace.test.
