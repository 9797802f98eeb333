source [file join [file dirname [info script]] common.tcl]

proc spec_with {args} {
    set spec [default_spec]
    foreach {key value} $args {
        dict set spec $key $value
    }
    return $spec
}

proc rounded {figures keys digits} {
    lmap key $keys {format %.${digits}f [dict get $figures $key]}
}

# HAND CALCULATION, DEFAULT SPECIFICATION
# Vcc 3.465 V at the fast corner and 3.135 V at the slow one; Vbe 0.945 V
# cold and 0.901 V hot. The balanced CB base (3.465 + 3.135 - 3.8 - 0.5 +
# 0.901)/2 = 1.6005 V leaves the CE device 1.6005 - 0.945 = 0.656 V at
# -40 C, below vce_ce 0.7 V, so vb = 0.7 + 0.945 = 1.645 V. Crest bound
# 3.8 - 3.465 + 1.645 = 1.980 V, trough bound 3.135 - 0.5 - 1.645 + 0.901 =
# 1.891 V, swing at the edge 1.891 V and at f0 1.891/1.3 = 1.455 V.
# Collector power 16.0 + 1.5 dBm = 56.23 mW; the carrier gives half, so
# I1 = 56.23 mW/1.455 V = 38.66 mA. A unit gives 0.5 x 8 x 3.5 mA = 14 mA
# at ICMAX, so 3 units at 38.66/12 = 3.222 mA an emitter; the peaking
# stage's 6 units at 150 degrees (I1/Ipk 0.4548) need 38.66/(48 x 0.4548)
# = 1.771 mA. R_opt = 1.4546 V/38.659 mA = 37.63 ohm, R_CN = 18.81 ohm, TL3
# sqrt(18.81 x 50) = 30.67 ohm.
test loadline-1.0 {the default load line against the hand calculation} -body {
    set figures [::lengthsizer::loadline::size [default_spec]]
    list [rounded $figures {vb_cb crest trough swing_edge swing} 3] \
        [format %.2f [expr {[dict get $figures current]*1e3}]] \
        [dict get $figures carrier_units] [dict get $figures peaking_units] \
        [format %.3f [expr {[dict get $figures carrier_peak]*1e3}]] \
        [format %.3f [expr {[dict get $figures peaking_peak]*1e3}]] \
        [rounded $figures {r_opt r_cn z_output} 2]
} -result {{1.645 1.980 1.891 1.891 1.455} 38.66 3 6 3.222 1.771 {37.63 18.81 30.67}}

# With vce_ce 0.6 V the balanced base 1.6005 V stands, and crest and trough
# both come to 3.8 - 3.465 + 1.6005 = 1.9355 V
test loadline-1.1 {a low CE bound lets the two corners balance} -body {
    rounded [::lengthsizer::loadline::window [spec_with vce_ce 0.6]] {vb_cb crest trough swing} 3
} -result {1.600 1.935 1.935 1.935}

test loadline-1.2 {fundamental over peak current of class A, B and C pulses} -body {
    lmap angle {360 180 150 120} {format %.4f [::lengthsizer::loadline::fundamental $angle]}
} -result {0.5000 0.5000 0.4548 0.3910}

test loadline-1.3 {three units are the least for the default psat} -body {
    dict get [::lengthsizer::loadline::size [spec_with units_max 3]] carrier_units
} -result 3

test loadline-1.4 {psat out of reach with one unit fewer} -body {
    ::lengthsizer::loadline::size [spec_with units_max 2]
} -returnCodes error -match glob -result {*psat cannot be reached*needs 3 carrier units*units_max 2*}

test loadline-1.5 {psat out of reach at 20 dBm} -body {
    ::lengthsizer::loadline::size [spec_with psat_dbm 20]
} -returnCodes error -match glob -result {*psat cannot be reached*}

test loadline-1.6 {a breakdown bound above the kit's BVCBO is refused} -body {
    ::lengthsizer::loadline::window [spec_with vcb_max 3.81]
} -returnCodes error -match glob -result {*above the kit's least BVCBO*}

test loadline-1.7 {a window with no swing left is refused} -body {
    ::lengthsizer::loadline::window [spec_with vce_ce 2.5 vce_sat 1.5]
} -returnCodes error -match glob -result {*no collector swing is left*}

test loadline-1.8 {a conduction angle outside (0, 360] is refused} -body {
    ::lengthsizer::loadline::fundamental 0
} -returnCodes error -match glob -result {*conduction angle*}

# CE BOUND
# Above the CE bound the CB base is (2 Vcc - 3.8 - 0.5 + 0.901)/2 =
# Vcc - 1.6995 V, the CE device's peak collector-emitter voltage, which
# meets vce_ce_max 3.8 V at Vcc 5.4995 V
test loadline-1.9 {a supply just inside the CE bound is accepted} -body {
    rounded [::lengthsizer::loadline::window [spec_with vcc 5.499]] {vb_cb} 4
} -result 3.7995

test loadline-1.10 {a supply just past the CE bound is refused} -body {
    ::lengthsizer::loadline::window [spec_with vcc 5.502]
} -returnCodes error -match glob -result {loadline: the CE device's peak collector-emitter voltage 3.802 V*above vce_ce_max 3.800 V}

test loadline-1.11 {the CE bound is the specification's} -body {
    ::lengthsizer::loadline::window [spec_with vce_ce_max 1.64]
} -returnCodes error -match glob -result {loadline: the CE device's peak collector-emitter voltage 1.645 V*above vce_ce_max 1.640 V}

# SECOND SIMULATION OF THE KIT FACTS
# Vbe of an Nx = 8 npn13G2 at 2 mA an emitter, diode-connected, self-heating on
proc vbe_run {library temperature} {
    set folder [scratch vbe_$library]
    write_file [file join $folder vbe.sp] [join [list \
        "vbe of npn13G2" \
        ".lib cornerHBT.lib $library" \
        ".temp $temperature" \
        "Ic 0 c [expr {8*$::lengthsizer::loadline::emitter_current}]" \
        "XQ c c 0 0 npn13G2 Nx=8" \
        ".control" "set num_threads=1" "op" "let vbe = v(c)" "print vbe" ".endc" ".end"] \n]
    dict get [::lengthsizer::ngspice::figures [::lengthsizer::ngspice::run $folder vbe.sp] vbe] vbe
}

test loadline-2.0 {the cold and hot Vbe agree with ngspice within 5 mV} -body {
    list [near [vbe_run hbt_bcs -40] $::lengthsizer::loadline::vbe_cold 0.005] \
        [near [vbe_run hbt_wcs 85] $::lengthsizer::loadline::vbe_hot 0.005]
} -result {1 1}

cleanupTests
