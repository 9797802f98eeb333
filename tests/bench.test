source [file join [file dirname [info script]] common.tcl]

set standin [file join $root tests cases bench dpa_standin.spice]

proc standin_sizes {carrier_code peaking_code} {
    dict create spec.f0 26.5e9 spec.f_low 24.25e9 spec.f_high 27.5e9 spec.z_rfin 50 spec.z_load 50 \
        divider.z_peaking 25 bias.carrier_code $carrier_code bias.peaking_code $peaking_code \
        bias.iref 10e-6 bias.code_max 15 dpa.block_c.value 1e-6 dpa.block_p.value 1e-6
}

# A trim table that gives CODE to a run at 27 C and 3.3 V, where run_deck
# runs
proc standin_trim {code} {
    ::lengthsizer::power::read_trim [::lengthsizer::power::trim_csv [list [trim_row tt 27 3.3 $code]]] 15
}

# Log of TEXT run with the supplies that signoff would give
proc run_deck {name text {includes {}}} {
    set folder [scratch bench_$name]
    set deck [::lengthsizer::characterise::deck $text ".param vdd=3.3 vdd_lv=1.2" $includes]
    write_file [file join $folder $name.sp] "$deck\n"
    ::lengthsizer::ngspice::run $folder $name.sp
}

# Every "name = number" of TEXT in order, repeats kept
proc printed {text} {
    set values {}
    foreach {line name value} [regexp -all -inline -line {^\s*(\S+)\s*=\s*(\S+)\s*$} $text] {
        lappend values $name $value
    }
    return $values
}

# K and |delta| at 1 GHz of a two-port between nodes a and b
proc stability_of {name elements} {
    set text [join [list "$name two-port" {*}$elements \
        "V1 a 0 dc 0 ac 1 portnum 1 z0 50" \
        "V2 b 0 dc 0 ac 1 portnum 2 z0 50" \
        ".control" "set num_threads=1" "sp lin 1 1e9 1e9" \
        {*}[::lengthsizer::bench::stability_lines pad_] \
        "print pad_k pad_delta" ".endc" ".end"] \n]
    ::lengthsizer::ngspice::figures [run_deck $name $text] {pad_k pad_delta}
}

# K AND DELTA
# The 6.02 dB pi pad (shunt 150 ohm, series 37.5 ohm) has s11 = s22 = 0 and
# s21 = s12 = 0.5 exactly, so delta = -0.25 and K = (1 + 0.0625)/0.5 = 2.125.
# The 6.0 dB pad of 150.48 and 37.35 ohm has s21 = 0.5012 and K = 2.116,
# which would miss these values by more than the tolerance.
test bench-1.0 {K and delta of a 6 dB pi attenuator match the hand values} -body {
    set figures [stability_of pad {"Ra a 0 150" "Rs a b 37.5" "Rb b 0 150"}]
    list [near [dict get $figures pad_k] 2.125 1e-3] [near [dict get $figures pad_delta] 0.25 1e-3]
} -result {1 1}

# A shunt of -200 ohm at port 1 and 50 ohm in series. Normalised to 50 ohm
# the ABCD matrix is [1 1; -0.25 0.75], with A + B + C + D = 2.5, so
# s21 = s12 = 2/2.5 = 0.8, s11 = (A + B - C - D)/2.5 = 0.6 and
# s22 = (-A + B - C + D)/2.5 = 0.4. Then delta = 0.24 - 0.64 = -0.4 and
# K = (1 - 0.36 - 0.16 + 0.16)/(2*0.64) = 0.5, although |s11| and |s22|
# are both under 1.
test bench-1.1 {K below 1 of a negative-resistance pad is reported} -body {
    set figures [stability_of negative {"Rneg a 0 -200" "Rs a b 50"}]
    list [near [dict get $figures pad_k] 0.5 1e-3] [near [dict get $figures pad_delta] 0.4 1e-3]
} -result {1 1}

# WORSE STATE
set worse_figures {gain_db 8.0 s11_db -9.0 k_band 1.1 delta_band 0.6 k_wide 0.9 delta_wide 0.8}
set better_figures {gain_db 9.5 s11_db -14.0 k_band 1.8 delta_band 0.3 k_wide 1.4 delta_wide 0.5}

test bench-2.0 {the worse state is found when it comes first} -body {
    ::lengthsizer::bench::worse_state [list $worse_figures $better_figures]
} -result $worse_figures

test bench-2.1 {the worse state is found when it comes second} -body {
    ::lengthsizer::bench::worse_state [list $better_figures $worse_figures]
} -result $worse_figures

test bench-2.2 {each figure takes its own worse state} -body {
    set mixed [dict merge $worse_figures {gain_db 9.5 delta_band 0.3 k_wide 1.4}]
    ::lengthsizer::bench::worse_state [list $better_figures $mixed]
} -result {gain_db 9.5 s11_db -9.0 k_band 1.1 delta_band 0.3 k_wide 1.4 delta_wide 0.8}

# The deck's worse-state lines in ngspice, both orders, against worse_state
test bench-2.3 {the deck's worse-state lines agree with worse_state in both orders} -body {
    set lines [list "worse-state lines" "R1 a 0 50" ".control" "op"]
    foreach order [list [list $worse_figures $better_figures] [list $better_figures $worse_figures]] {
        lassign $order first second
        dict for {figure value} $first {
            lappend lines "let first_$figure = $value" "let second_$figure = [dict get $second $figure]"
            lappend lines [::lengthsizer::bench::worse_line $figure first_$figure second_$figure] "print $figure"
        }
    }
    lappend lines ".endc" ".end"
    set values [printed [run_deck worse_lines [join $lines \n]]]
    set expected [concat $worse_figures $worse_figures]
    list [llength $values] [lmap {name value} $values {expected_name expected_value} $expected {
        expr {$name eq $expected_name && $value == $expected_value}
    }]
} -result {24 {1 1 1 1 1 1 1 1 1 1 1 1}}

test bench-2.4 {a nan figure is refused by worse_state} -body {
    ::lengthsizer::bench::worse_state [list $better_figures [dict replace $worse_figures k_wide nan]]
} -returnCodes error -match glob -result {*k_wide*not a number*}

test bench-2.5 {a state without a figure is refused by worse_state} -body {
    ::lengthsizer::bench::worse_state [list $better_figures [dict remove $worse_figures delta_band]]
} -returnCodes error -match glob -result {*no delta_band*}

# DPA BENCH
set printed_figures {
    carrier_code peaking_code peaking_code_full
    gain_db_tool s11_db_tool k_band_tool delta_band_tool k_wide_tool delta_wide_tool
    split_c_db split_p_db split_imbalance_db
    gain_db_full s11_db_full k_band_full delta_band_full k_wide_full delta_wide_full
    gain_db s11_db k_band delta_band k_wide delta_wide
}

test bench-3.0 {the deck prints every figure once and switches the peaking code to full scale} -body {
    set text [::lengthsizer::bench::dpa_sp [standin_sizes 8 5] "bench.test" [standin_trim 5]]
    set names {}
    foreach {line list} [regexp -all -inline -line {^print (.*)$} $text] {
        lappend names {*}$list
    }
    set lines [split $text \n]
    list [lindex $lines 0] [lsort $names] [lsort [::lengthsizer::bench::dpa_figures]] \
        [expr {"alterparam peaking_code = 15" in $lines}] [expr {"reset" in $lines}] \
        [regexp -line {^\.param.*vdd} $text] [expr {[lsearch $lines "Xdut *"] > 0}]
} -result [list "dpa_sp bench, generated by bench.test; do not edit" [lsort $printed_figures] \
    [lsort $printed_figures] 1 1 0 1]

# The bits are printed after each op, LSB first, with the enable and the
# reference pin; 10 uA into the stand-in's 10 kohm gives 0.1 V at iref. The
# first op finds the trim code, so the second and third give the two states.
proc standin_bits {carrier_code peaking_code} {
    set probes "print v(c0) v(c1) v(c2) v(c3) v(p0) v(p1) v(p2) v(p3) v(en) v(iref)"
    set bench [::lengthsizer::bench::dpa_sp [standin_sizes $carrier_code $peaking_code] "bench.test" \
        [standin_trim $peaking_code]]
    set text [run_deck bits_$carrier_code$peaking_code [string map [list "\nop\n" "\nop\n$probes\n"] $bench] \
        [list $::standin]]
    set values {}
    foreach {name value} [printed $text] {
        if {[string match v(*) $name]} {
            lappend values [format %.2f $value]
        }
    }
    set figures [::lengthsizer::ngspice::figures $text {carrier_code peaking_code peaking_code_full}]
    list [lrange $values 10 19] [lrange $values 20 end] \
        [lmap name {carrier_code peaking_code peaking_code_full} {format %.0f [dict get $figures $name]}]
}

test bench-3.1 {code bits for carrier 8 and peaking 5, then peaking 15} -body {
    standin_bits 8 5
} -result {{0.00 0.00 0.00 1.20 1.20 0.00 1.20 0.00 1.20 0.10} {0.00 0.00 0.00 1.20 1.20 1.20 1.20 1.20 1.20 0.10} {8 5 15}}

test bench-3.2 {code bits for carrier 5 and peaking 0, then peaking 15} -body {
    standin_bits 5 0
} -result {{1.20 0.00 1.20 0.00 0.00 0.00 0.00 0.00 1.20 0.10} {1.20 0.00 1.20 0.00 1.20 1.20 1.20 1.20 1.20 0.10} {5 0 15}}

# The stand-in is the 6.0 dB pad, so v(rfin) is near 0.5 of the port's
# 1 V. br_c sits at rfin and feeds 300.96 ohm behind its block, br_p is the
# tap behind 150.48 ohm and feeds 150.48 ohm behind its block. The hand
# values solve that network at f0, with the output side of 37.35 ohm and
# 150.48 ohm parallel to the 50 ohm port, and take each branch's power
# against the 1/400 W available: 10 log10(0.25/2/301*400) = -7.80 dB and a
# quarter of that power, -10.81 dB. At peaking code 15 the stand-in's output shunt falls to 75
# ohm, so that state has the lower gain.
proc standin_splits {} {
    set omega [expr {2.0*acos(-1)*26.5e9}]
    set block [list 0.055 [expr {-1.0/($omega*1e-6)}]]
    set branch_c [add $block {300.96 0.0}]
    set branch_p [add {150.48 0.0} [add $block {150.48 0.0}]]
    set output [expr {37.35 + 1.0/(1.0/150.48 + 1.0/50.0)}]
    set rest [inv [add [add [inv $branch_c] [inv $branch_p]] [list [expr {1.0/$output}] 0.0]]]
    set v_in [div $rest [add $rest {50.0 0.0}]]
    set v_tap [mul $v_in [div [add $block {150.48 0.0}] $branch_p]]
    set power_c [expr {[abs $v_in]**2/2.0*[re [inv $branch_c]]}]
    set power_p [expr {[abs $v_tap]**2/2.0*[re [inv [add $block {150.48 0.0}]]]}]
    list [expr {10.0*log10($power_c*400.0)}] [expr {10.0*log10($power_p*400.0)}]
}

proc standin_log {} {
    global standin_log_cache
    if {![info exists standin_log_cache]} {
        set standin_log_cache [run_deck standin [::lengthsizer::bench::dpa_sp [standin_sizes 8 5] "bench.test" [standin_trim 5]] \
            [list $::standin]]
    }
    return $standin_log_cache
}

test bench-3.3 {stand-in figures: hand values, and the worse of the two states} -body {
    set text [standin_log]
    set figures [::lengthsizer::ngspice::figures $text [::lengthsizer::bench::dpa_figures]]
    set tool [::lengthsizer::bench::state_figures $figures tool]
    set full [::lengthsizer::bench::state_figures $figures full]
    set worse [::lengthsizer::bench::worse_state [list $tool $full]]
    list [near [dict get $tool gain_db] [expr {20*log10(0.5012)}] 1e-3] \
        [near [dict get $tool k_wide] 2.116 1e-3] [near [dict get $tool delta_band] 0.2512 1e-3] \
        [near [dict get $figures split_c_db] [lindex [standin_splits] 0] 1e-3] \
        [near [dict get $figures split_p_db] [lindex [standin_splits] 1] 1e-3] \
        [near [dict get $figures split_imbalance_db] 3.0103 2e-3] \
        [expr {[dict get $full gain_db] < [dict get $tool gain_db] - 1.0}] \
        [lmap figure [dict keys $worse] {expr {[dict get $figures $figure] == [dict get $worse $figure]}}]
} -result {1 1 1 1 1 1 1 {1 1 1 1 1 1}}

# The peaking code comes from the trim table, found by the run's 27 C and
# 3.3 V; a table without that row leaves the deck printing nothing
test bench-3.4 {the deck runs at the trim table's peaking code, not at the sizes' one} -body {
    set text [run_deck trim_code [::lengthsizer::bench::dpa_sp [standin_sizes 8 5] "bench.test" [standin_trim 2]] \
        [list $::standin]]
    format %.0f [dict get [::lengthsizer::ngspice::figures $text {peaking_code}] peaking_code]
} -result 2

test bench-3.5 {a run that the trim table holds no code for prints no figure} -body {
    set trim [::lengthsizer::power::read_trim [::lengthsizer::power::trim_csv [list [trim_row hot 85 3.3 5]]] 15]
    set text [run_deck no_row [::lengthsizer::bench::dpa_sp [standin_sizes 8 5] "bench.test" $trim] [list $::standin]]
    list [regexp -line {^pwr_table -1$} $text] [catch {::lengthsizer::ngspice::figures $text {gain_db}} message] \
        [string match {*gain_db*} $message]
} -result {1 1 1}

# FAULTS
test bench-4.0 {sizes without the peaking code fail} -body {
    ::lengthsizer::bench::dpa_sp [dict remove [standin_sizes 8 5] bias.peaking_code] "bench.test" [standin_trim 5]
} -returnCodes error -match glob -result {*bias.peaking_code*}

test bench-4.1 {a code past full scale fails} -body {
    ::lengthsizer::bench::dpa_sp [standin_sizes 16 5] "bench.test" [standin_trim 5]
} -returnCodes error -match glob -result {*bias.carrier_code '16'*}

test bench-4.2 {a garbled code fails} -body {
    ::lengthsizer::bench::dpa_sp [standin_sizes 8 5x] "bench.test" [standin_trim 5]
} -returnCodes error -match glob -result {*bias.peaking_code '5x'*}

test bench-4.3 {a dpa figure missing from the output fails} -body {
    regsub -line {^k_wide_full = .*$} [standin_log] {} log
    ::lengthsizer::ngspice::figures $log [::lengthsizer::bench::dpa_figures]
} -returnCodes error -match glob -result {*k_wide_full missing*}

test bench-4.4 {a dpa figure printed as nan fails} -body {
    regsub -line {^split_p_db = .*$} [standin_log] {split_p_db = nan} log
    ::lengthsizer::ngspice::figures $log [::lengthsizer::bench::dpa_figures]
} -returnCodes error -match glob -result {*split_p_db*not a number*}

# With no path from rfout back to rfin, s12 is exactly 0 and K divides by
# zero, which ngspice reports as an error
test bench-4.5 {a unilateral two-port voids the run} -body {
    stability_of unilateral {"Ra a 0 50" "Rb b 0 50" "Gm b 0 a 0 0.04"}
} -returnCodes error -match glob -result {*ngspice reported*divide*}

cleanupTests
