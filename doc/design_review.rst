Design review
=============

The plan was reviewed before any block was built, and a second review of the
plan added four cases. This table keeps every finding with the test or run
that covers it. Where the part is not built yet, the row names the part that
will carry the test, and the rule stands on signoff/pending until then.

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
       the replica stack on Vcc.
     - Not built. The bias DAC will carry the operating-point run at all
       three corners, codes 0 and 15 (lengthsizer:cell:bias_dac).
   * - 2
     - A quarter-wave pi section was a 60 degree section
     - Shunt C of 1/(wZ) split in two gave -60.3 degrees and s11 of -18 dB.
     - high
     - L = Z sin(theta)/w and C = tan(theta/2)/(wZ) at each end.
     - Not built. The pi-section writer will carry an .sp run of every
       section (lengthsizer:sizing:delay_lines).
   * - 3
     - TL1 at the CN impedance transforms the carrier input
     - TL1 at 41 ohm gave a carrier split of -7.4 dB and PA s11 of -9.7 dB.
     - high
     - TL1 is built at Z_peaking.
     - Not built. dpa_sp will print both stage-input splits
       (lengthsizer:sizing:delay_lines).
   * - 4
     - Trim search per frequency and at the wrong back-off
     - Each frequency searched its own code, and two fixed drive levels put
       back-off 3 to 4 dB below Psat.
     - high
     - One search per corner at 26.5 GHz, scored at each code's own
       Psat - 5 dB, one code at all three frequencies.
     - Not built (lengthsizer:trim:peaking_code).
   * - 5
     - CI time over twice the budget
     - 35 transient runs of about 540 ns gave 2.3 to 3.1 hours on 2 cores.
     - high
     - Band-worst figures from one run per corner, five-code in-deck search,
       4 mismatch samples, thermal presets.
     - CI's own run time is printed by .ci/run and given in each closing
       note. The dpa_pwr budget is measured once the PA exists.
   * - 6
     - Stability only checked with the peaking stage off
     - K of -0.61 at 65 GHz with the peaking stage biased at 11 mA.
     - medium
     - dpa_sp runs at the trimmed codes and with the peaking code at 15.
     - Not built (lengthsizer:fault:stabiliser_removed).
   * - 7
     - Load line drives the CB device into avalanche
     - A swing of Vcc - Vknee put CB Vce at 4.5 to 4.8 V.
     - high
     - Swing set by Vce <= 3.8 V at fast_cold, Psat reached with current.
     - Not built (lengthsizer:sizing:stages).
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
