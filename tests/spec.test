source [file join [file dirname [info script]] common.tcl]

set good [read_file [file join $root spec ka_dpa.tcl]]

proc edited {from to} {
    regsub -line $from $::good $to
}

proc lengthsizer_size {text} {
    set folder [scratch spec_cli]
    set path [write_file [file join $folder spec.tcl] $text]
    set out [file join $folder out]
    set status [catch {exec tclsh [file join $::root bin lengthsizer] size $path -o $out 2>@1} message]
    list $status [file exists [file join $out sizes.tcl]] $message
}

test spec-1.0 {default specification reads} -body {
    dict get [default_spec] z_peaking
} -result 25

test spec-1.1 {missing key is refused by name} -body {
    ::lengthsizer::spec::parse [edited {^z_rfin.*$} {}]
} -returnCodes error -match glob -result {*missing key 'z_rfin'*}

test spec-1.2 {unknown key is refused} -body {
    ::lengthsizer::spec::parse "$good\nz_tank 40\n"
} -returnCodes error -match glob -result {*unknown key 'z_tank'*}

test spec-1.3 {zero impedance is refused} -body {
    ::lengthsizer::spec::parse [edited {^z_peaking.*$} {z_peaking 0}]
} -returnCodes error -match glob -result {*z_peaking*must be positive*}

test spec-1.4 {negative impedance is refused} -body {
    ::lengthsizer::spec::parse [edited {^z_rfin.*$} {z_rfin -50}]
} -returnCodes error -match glob -result {*z_rfin*must be positive*}

test spec-1.5 {non-positive frequency is refused} -body {
    ::lengthsizer::spec::parse [edited {^f0 .*$} {f0 0}]
} -returnCodes error -match glob -result {*f0*must be positive*}

test spec-1.6 {non-numeric value is refused} -body {
    ::lengthsizer::spec::parse [edited {^z_load.*$} {z_load fifty}]
} -returnCodes error -match glob -result {*z_load 'fifty' is not a number*}

test spec-1.7 {garbled line is refused} -body {
    ::lengthsizer::spec::parse "$good\nz_load 50 ohm\n"
} -returnCodes error -match glob -result {*want 'key value'*}

test spec-1.8 {a kit that is not on this machine is refused} -body {
    ::lengthsizer::spec::parse [edited {^kit .*$} {kit nokit}]
} -returnCodes error -match glob -result {*kit 'nokit' is not supported*}

test spec-1.9 {centre frequency outside the band is refused} -body {
    ::lengthsizer::spec::parse [edited {^f0 .*$} {f0 28e9}]
} -returnCodes error -match glob -result {*f0 must lie inside the band*}

test spec-1.10 {key given twice is refused} -body {
    ::lengthsizer::spec::parse "$good\nvcc 3.3\n"
} -returnCodes error -match glob -result {*'vcc' given twice*}

test spec-2.0 {a bad specification writes nothing} -body {
    lengthsizer_size [edited {^z_peaking.*$} {z_peaking -25}]
} -match glob -result {1 0 *must be positive*}

test spec-2.1 {a missing specification file writes nothing} -body {
    set folder [scratch spec_missing]
    set status [catch {exec tclsh [file join $root bin lengthsizer] size [file join $folder none.tcl] -o $folder 2>@1} message]
    list $status [file exists [file join $folder sizes.tcl]] $message
} -match glob -result {1 0 *not found*}

test spec-2.2 {the default specification writes sizes} -body {
    lrange [lengthsizer_size $good] 0 1
} -result {0 1}

# STAGE AND LOAD-LINE KEYS
# key, a value just below its range, a value just above it
set ranges {
    temp_min       -56      28
    temp_max       26       151
    vcc_tolerance  -0.01    0.21
    psat_dbm       -0.1     30.1
    output_loss_db -0.1     6.1
    vcb_max        0.9      3.81
    vce_sat        0.09     1.51
    vce_ce         0.29     2.51
    edge_load      0.99     2.01
    fingers        0        11
    peaking_ratio  0        5
    carrier_angle  0        361
    peaking_angle  0        361
    units_max      0        17
    vce_ce_max     0.9      3.81
}

set number 0
foreach {key below above} $ranges {
    incr number
    test spec-3.$number.0 "missing $key is refused by name" -body {
        ::lengthsizer::spec::parse [edited "^$key .*\$" {}]
    } -returnCodes error -match glob -result "*missing key '$key'*"

    test spec-3.$number.1 "$key just below its range is refused" -body {
        ::lengthsizer::spec::parse [edited "^$key .*\$" "$key $below"]
    } -returnCodes error -match glob -result "*$key*must lie in*got $below"

    test spec-3.$number.2 "$key just above its range is refused" -body {
        ::lengthsizer::spec::parse [edited "^$key .*\$" "$key $above"]
    } -returnCodes error -match glob -result "*$key*must lie in*got $above"

    test spec-3.$number.3 "$key that is not a number is refused" -body {
        ::lengthsizer::spec::parse [edited "^$key .*\$" "$key some"]
    } -returnCodes error -match glob -result "*$key 'some' is not a number*"
}

test spec-3.20 {a count that is not whole is refused} -body {
    ::lengthsizer::spec::parse [edited {^fingers .*$} {fingers 7.5}]
} -returnCodes error -match glob -result {*fingers*must be a whole number*}

test spec-3.21 {a breakdown bound past the kit's writes nothing} -body {
    lengthsizer_size [edited {^vcb_max .*$} {vcb_max 3.85}]
} -match glob -result {1 0 *vcb_max*must lie in*}

test spec-3.22 {a psat out of reach writes nothing} -body {
    lengthsizer_size [edited {^units_max .*$} {units_max 2}]
} -match glob -result {1 0 *psat cannot be reached*}

test spec-3.23 {a negative CE bound is refused} -body {
    ::lengthsizer::spec::parse [edited {^vce_ce_max .*$} {vce_ce_max -3.8}]
} -returnCodes error -match glob -result {*vce_ce_max*must lie in*got -3.8}

test spec-3.24 {a supply past the CE device's bound leaves no output folder} -body {
    set folder [scratch spec_ce_bound]
    set path [write_file [file join $folder spec.tcl] [edited {^vcc .*$} {vcc 10}]]
    set out [file join $folder out]
    set status [catch {exec tclsh [file join $root bin lengthsizer] size $path -o $out 2>@1} message]
    list $status [file exists $out] $message
} -match glob -result {1 0 *loadline: the CE device's peak collector-emitter voltage 8.300 V*above vce_ce_max 3.800 V*}

cleanupTests
