source [file join [file dirname [info script]] common.tcl]

# The carrier as xschem netlisted it, with the sizes it was drawn from
set cases [file join $root tests cases stagerun]
set sizes [::lengthsizer::sizes::read [file join $cases sizes.tcl]]
set limits [file join $root signoff dpa.limits.toml]
set tables [::lengthsizer::limits::read $limits]
set typical [dict replace $tables corner [lrange [dict get $tables corner] 0 0]]

# One stage bench result: Zin and gain
proc bench {re im gain} {
    dict create zin_re $re zin_im $im gain_db $gain
}

proc verdicts {results} {
    lmap row [::lengthsizer::characterise::stage_deviations $results] {dict get $row pass}
}

# An ngspice stand-in that writes LOG as its log, for runs of the tool's
# own that need no simulation
proc fake_ngspice {name log} {
    set folder [scratch stagerun_fake_$name]
    set path [write_file [file join $folder ngspice] "#!/bin/sh\n$log\n"]
    file attributes $path -permissions 0755
    return $folder
}

proc with_path {folder script} {
    set saved $::env(PATH)
    set ::env(PATH) $folder:$saved
    catch {uplevel 1 $script} result options
    set ::env(PATH) $saved
    return -options $options $result
}

# Netlist folders with both stages' subcircuits, of no use to a real run
proc stage_folder {name} {
    set folder [scratch stagerun_$name]
    file copy [file join $::cases carrier.spice] $folder
    write_file [file join $folder peaking.spice] ".subckt peaking in out vcc bias cb gnd\n.ends\n"
    return $folder
}

# EXTRACTED AGAINST SCHEMATIC
# |Zin - Zin_sch|/|Zin_sch| on a 25 ohm schematic: 2.4975 ohm is 9.99 %,
# 2.5025 ohm 10.01 %; gain 0.99 and 1.01 dB apart
test stagerun-1.0 {rows just inside both limits are met} -body {
    verdicts [dict create carrier [dict create tt [dict create schematic [bench 25.0 0.0 14.0] \
        extracted [bench 27.4975 0.0 14.99] wired [bench 25.0 2.4975 13.01]]]]
} -result {1 1}

test stagerun-1.1 {rows just past either limit are not met} -body {
    verdicts [dict create carrier [dict create tt [dict create schematic [bench 25.0 0.0 14.0] \
        extracted [bench 22.4975 0.0 14.0] wired [bench 25.0 0.0 15.01] far [bench 25.0 0.0 12.99]]]]
} -result {0 0 0}

test stagerun-1.2 {the worst row of each netlist is found in either order} -body {
    set first [dict create schematic [bench 25.0 0.0 14.0] extracted [bench 26.0 0.0 13.2]]
    set second [dict create schematic [bench 30.0 -5.0 11.0] extracted [bench 31.0 -7.0 10.9]]
    lmap order [list [list tt $first slow_hot $second] [list slow_hot $second tt $first]] {
        set worst [::lengthsizer::characterise::stage_worst \
            [::lengthsizer::characterise::stage_deviations [dict create carrier $order]]]
        list [dict get $worst extracted zin corner] [dict get $worst extracted gain corner]
    }
} -result {{slow_hot tt} {slow_hot tt}}

test stagerun-1.3 {the report names the rows that are not met} -body {
    set results [dict create peaking [dict create fast_cold [dict create schematic [bench 20.0 -2.0 -9.0] \
        extracted [bench 23.0 -2.0 -9.1]]]]
    set text [::lengthsizer::characterise::stage_compare_report $results \
        [::lengthsizer::characterise::stage_deviations $results]]
    lindex [split $text \n] end
} -result {not met: peaking fast_cold extracted}

test stagerun-2.0 {a missing stage netlist fails before any run} -body {
    set folder [stage_folder missing]
    file delete [file join $folder peaking.spice]
    ::lengthsizer::characterise::stage_netlists [dict create schematic [stage_folder whole] extracted $folder]
} -returnCodes error -match glob -result {*peaking extracted netlist '*peaking.spice' not found*}

test stagerun-2.1 {a netlist with the ports in another order fails} -body {
    set folder [stage_folder ports]
    write_file [file join $folder peaking.spice] ".subckt peaking in out vcc cb bias gnd\n.ends\n"
    ::lengthsizer::characterise::stage_netlists [dict create extracted $folder]
} -returnCodes error -match glob -result {*has ports 'in out vcc cb bias gnd', want 'in out vcc bias cb gnd'*}

test stagerun-2.2 {a garbled ngspice log fails} -body {
    set fake [fake_ngspice garbled {printf 'iq = 1e-3\nzin_re = 2.5e+01x\n' > run.log}]
    set paths [::lengthsizer::characterise::stage_netlists [dict create schematic [stage_folder garbled]]]
    with_path $fake {
        ::lengthsizer::characterise::stage_compare $sizes $typical $paths [scratch stagerun_garbled_runs]
    }
} -returnCodes error -match glob -result {*figure zin_re: '2.5e+01x' is not a number*}

# The whole subcommand on a stand-in whose extracted carrier is 12 % off
test stagerun-2.3 {stage-compare exits non-zero and names the row that misses} -body {
    set fake [fake_ngspice far {case "$(cat "$4")" in *far/carrier*) zin=28.0 ;; *) zin=25.0 ;; esac
printf 'iq = 1e-3\nzin_re = %s\nzin_im = 0\nyout_re = 1e-3\nyout_im = 0\ngain_db = 14\n' $zin > run.log}]
    set status [with_path $fake {
        catch {exec tclsh [file join $root bin lengthsizer] stage-compare [file join $cases sizes.tcl] \
            [stage_folder near] [stage_folder far] $limits -o [scratch stagerun_far_runs]} output
    }]
    list $status [lindex [split $output \n] end-1] [regexp -line {^carrier +tt +extracted .* NOT MET$} $output]
} -result {1 {not met: carrier tt extracted, carrier slow_hot extracted, carrier fast_cold extracted} 1}

# A miss of a stage with a lengthsizer:cell row in the pending file is
# printed and passes; a miss of a stage without one, and a pending file that
# can't be read, fail
test stagerun-2.4 {a listed miss passes, an unlisted one and a missing list fail} -body {
    set rows [list [dict create stage carrier pass 0] [dict create stage peaking pass 1] \
        [dict create stage carrier pass 0]]
    set folder [scratch stagerun_pending]
    set listed [file join $folder listed]
    write_file $listed "# open items\nlengthsizer:cell:carrier   extracted input 104 % off\n"
    set other [file join $folder other]
    write_file $other "lengthsizer:cell:peaking   a reason\nlengthsizer:cell:carrier\n"
    set both [list [dict create stage carrier pass 0] [dict create stage peaking pass 0]]
    list [lindex [::lengthsizer::characterise::listed_verdict $rows $listed] 0] \
        [lindex [::lengthsizer::characterise::listed_verdict $both $listed] 0] \
        [lindex [::lengthsizer::characterise::listed_verdict $rows $other] 0] \
        [lindex [::lengthsizer::characterise::listed_verdict $rows ""] 0] \
        [lindex [::lengthsizer::characterise::listed_verdict [lrange $rows 1 1] ""] 0] \
        [catch {::lengthsizer::characterise::listed_verdict $rows [file join $folder none]}]
} -result {1 0 0 0 1 1}

# STABILITY
# Rollett's K and |delta| at 30 GHz by hand from the S-parameters ngspice
# prints, against the bench's own; doubled, halved, with the input match
# standing in for the output one or with the ports crossed in delta they
# miss by far more than the tolerance
test stagerun-3.0 {K and delta at one frequency agree with a hand calculation} -body {
    set corner [lindex [::lengthsizer::characterise::stage_corners $sizes $typical] 0]
    set job [::lengthsizer::characterise::stability_deck $sizes carrier [file join $cases carrier.spice] $corner \
        [scratch stagerun_probe] 30e9]
    set figures [::lengthsizer::ngspice::figures [::lengthsizer::ngspice::run {*}$job] \
        [::lengthsizer::stage::stability_figures 30e9]]
    foreach s {s11 s12 s21 s22} {
        set $s [list [dict get $figures ${s}_re] [dict get $figures ${s}_im]]
    }
    set delta [abs [sub [mul $s11 $s22] [mul $s12 $s21]]]
    set k [expr {(1 - [abs $s11]**2 - [abs $s22]**2 + $delta**2)/(2*[abs [mul $s12 $s21]])}]
    set inputs [expr {(1 - 2*[abs $s11]**2 + $delta**2)/(2*[abs [mul $s12 $s21]])}]
    set crossed [abs [sub [mul $s11 $s21] [mul $s12 $s22]]]
    set bench_k [dict get $figures probe_k]
    set bench_delta [dict get $figures probe_delta]
    puts [format "K at 30 GHz: %.5f by hand, %.5f by the bench; |delta| %.5f and %.5f" $k $bench_k $delta $bench_delta]
    list [near [expr {$k/$bench_k}] 1.0 1e-4] [near $delta $bench_delta 1e-5] \
        [expr {abs(2*$k - $bench_k) > 0.1 && abs($k/2 - $bench_k) > 0.1 && abs($inputs - $bench_k) > 0.1}] \
        [expr {abs($crossed - $bench_delta) > 0.01}]
} -result {1 1 1 1}

proc stability {k delta} {
    dict create k_wide $k delta_wide $delta k_wide_on $k delta_wide_on $delta k_hz_on 40e9 delta_hz_on 80e9 \
        k_wide_off 50.0 delta_wide_off 0.9 k_hz_off 60e9 delta_hz_off 80e9
}

test stagerun-3.1 {K just above 1 and |delta| just below 1 pass, just past either fails} -body {
    set results [dict create carrier [dict create tt [dict create schematic [stability 1.001 0.999] \
        wired [stability 0.999 0.5] extracted [stability 1.5 1.001]]]]
    set rows [::lengthsizer::characterise::stability_rows $results]
    list {*}[lmap row $rows {dict get $row pass}] \
        [lindex [split [::lengthsizer::characterise::stability_report $results $rows] \n] end]
} -result {1 0 0 {not met: carrier tt wired (K 0.999, |delta| 0.500), carrier tt extracted (K 1.500, |delta| 1.001)}}

# THE CB BASE LEAD
# Every CB base moved onto its own node, with INDUCTANCE from there to cb,
# where the decoupling caps are
proc lead_netlist {name inductance} {
    set lines {}
    foreach line [split [read_file [file join $::cases carrier.spice]] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 5] eq "npn13G2" && [lindex $words 2] eq "cb"} {
            set line [join [lreplace $words 2 2 cb_lead] " "]
        }
        if {[regexp {^\.ends} $line]} {
            lappend lines [format "Llead cb_lead cb %.6g" $inductance]
        }
        lappend lines $line
    }
    write_file [file join [scratch stagerun_lead_$name] carrier.spice] [join $lines \n]
}

# The stability check at tt on the carrier with a CB base lead
proc lead_check {name inductance} {
    set paths [dict create lead [dict create carrier [lead_netlist $name $inductance]]]
    set results [::lengthsizer::characterise::stage_stability $::sizes $::typical $paths [scratch stagerun_runs_$name]]
    set row [lindex [::lengthsizer::characterise::stability_rows $results] 0]
    dict merge [dict get $results carrier tt lead] $row
}

# The least lead that takes K below 1 from 1 to 80 GHz, by eight halvings
# of 0 to 16 pH; the carrier with no lead must pass and with 16 pH fail
test stagerun-4.0 {a CB base lead takes K below 1 a step above the least found} -body {
    set low 0.0
    set high 16e-12
    set checks [dict create $low [lead_check low $low] $high [lead_check high $high]]
    set ends [list [dict get $checks $low pass] [dict get $checks $high pass]]
    for {set step 0} {$step < 8} {incr step} {
        set middle [expr {($low + $high)/2.0}]
        dict set checks $middle [lead_check step$step $middle]
        if {[dict get $checks $middle k_wide] < 1.0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set above [dict get $checks $high]
    set below [dict get $checks $low]
    puts [format "least CB base lead for K < 1 at tt: %.4f pH, K %.3f at %.2f GHz, |delta| %.3f" \
        [expr {$high*1e12}] [dict get $above k_wide_on] [expr {[dict get $above k_hz_on]/1e9}] \
        [dict get $above delta_wide]]
    puts [format "a step below, %.4f pH: K %.3f at %.2f GHz, |delta| %.3f" [expr {$low*1e12}] \
        [dict get $below k_wide_on] [expr {[dict get $below k_hz_on]/1e9}] [dict get $below delta_wide]]
    list {*}$ends [dict get $above pass] [dict get $below pass] [format %.4f [expr {($high - $low)*1e12}]]
} -result {1 0 0 1 0.0625}

cleanupTests
