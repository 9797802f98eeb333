source [file join [file dirname [info script]] common.tcl]

set sizes [default_sizes]

# PREDICTION
# Hand calculation of the carrier at code 8: iref 10 uA into a diode of 4
# units gives 2.5 uA a unit; the LSB is 5 units and the sink 1 unit, so
# code 8 draws 41 units, 102.5 uA, from the DAC. The PMOS mirror is 1:6 and
# the replica is 6 of the 24 CE emitters, a ratio of 4: 102.5 uA * 6 * 4 =
# 2.46 mA.
test bias-1.0 {carrier quiescent current at code 8 against the hand calculation} -body {
    list [dict get $sizes bias.carrier.lsb_units] [dict get $sizes bias.carrier.mirror_in] \
        [dict get $sizes bias.carrier.mirror_out] [dict get $sizes bias.carrier.n] \
        [near [::lengthsizer::bias::predict $sizes carrier 8] 2.46e-3 1e-9]
} -result {5 1 6 4 1}

# The peaking DAC: LSB 2 units, mirror 5:2, replica 2 of 48 emitters (24):
# code 1 draws 3 units, 7.5 uA, so 3 uA at the replica and 72 uA in the stage
test bias-1.1 {peaking quiescent current at code 1 against the hand calculation} -body {
    list [dict get $sizes bias.peaking.lsb_units] [dict get $sizes bias.peaking.mirror_in] \
        [dict get $sizes bias.peaking.mirror_out] [dict get $sizes bias.peaking.n] \
        [near [::lengthsizer::bias::predict $sizes peaking 1] 72e-6 1e-12]
} -result {2 5 2 24 1}

test bias-1.2 {the prediction rises by one LSB a code, both stages} -body {
    lmap name {carrier peaking} {
        set step [expr {[::lengthsizer::bias::predict $sizes $name 15] - [::lengthsizer::bias::predict $sizes $name 14]}]
        set first [expr {[::lengthsizer::bias::predict $sizes $name 1] - [::lengthsizer::bias::predict $sizes $name 0]}]
        near $step $first 1e-12
    }
} -result {1 1}

test bias-1.3 {code 15 is the last, 16 and -1 fail} -body {
    list [catch {::lengthsizer::bias::predict $sizes carrier 15}] \
        [catch {::lengthsizer::bias::predict $sizes carrier 16}] \
        [catch {::lengthsizer::bias::predict $sizes carrier -1}]
} -result {0 1 1}

test bias-1.4 {a garbled code fails} -body {
    ::lengthsizer::bias::predict $sizes carrier 8x
} -returnCodes error -match glob -result {*whole number*}

# RATIOS
test bias-2.0 {the fewest devices that give a code's current exactly} -body {
    list [::lengthsizer::bias::ratio 75e-6 2.5e-6] [::lengthsizer::bias::ratio 2e-6 2.5e-6]
} -result {{5 1 6} {2 5 2}}

test bias-2.1 {a current no whole ratio gives fails} -body {
    ::lengthsizer::bias::ratio 1.1e-6 2.5e-6
} -returnCodes error -match glob -result {*no whole unit count*}

test bias-2.2 {an emitter count that the replicas do not divide fails} -body {
    ::lengthsizer::bias::size [dict replace $sizes stage.carrier_units 1 spec.fingers 7]
} -returnCodes error -match glob -result {*no whole multiple*}

# The sizing takes the stage benches' Iq from the first codes
test bias-3.0 {the stage benches ran at the predicted current of the first codes} -body {
    lmap name {carrier peaking} {
        set predicted [::lengthsizer::bias::predict $sizes $name [dict get $sizes bias.${name}_code]]
        near [dict get $sizes $name.iq] $predicted [expr {2e-3*$predicted}]
    }
} -result {1 1}

test bias-3.1 {the CB follower settles at the load line's CB base} -body {
    near [dict get $sizes bias.cb_v] [dict get $sizes stage.vb_cb] 5e-3
} -result 1

test bias-3.2 {the CB pull-down sinks at least 0.2 mA for each CB device} -body {
    set devices [expr {[dict get $sizes carrier.units] + [dict get $sizes peaking.units]}]
    set current [expr {[dict get $sizes stage.vb_cb]/[dict get $sizes bias_dac.cb_pull.value]}]
    expr {$current >= 0.2e-3*$devices}
} -result 1

# BENCH
# dpa_bias prints the carrier against the prediction at the tool's code
test bias-4.0 {dpa_bias holds the prediction of the tool's code and every CE device} -body {
    set text [::lengthsizer::bench::dpa_bias $sizes test]
    set predicted [format %.6g [::lengthsizer::bias::predict $sizes carrier [dict get $sizes bias.carrier_code]]]
    list [regexp -- "iq_carrier_a/$predicted - 1" $text] \
        [llength [lsort -unique [regexp -all -inline {xcarrier\.xqce\d[a-d]\.} $text]]] \
        [regexp -all {alterparam enable = 0} $text]
} -result {1 12 3}

test bias-4.1 {dpa_bias fails on sizes without the carrier code} -body {
    ::lengthsizer::bench::dpa_bias [dict remove $sizes bias.carrier_code] test
} -returnCodes error -match glob -result {*bias.carrier_code*}

cleanupTests
