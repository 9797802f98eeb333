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

cleanupTests
