source [file join [file dirname [info script]] common.tcl]

# The runner itself, on small suites in tests/cases/harness
set cases [file join $root tests cases harness]

proc runner {pending args} {
    set folder [scratch harness]
    set list [write_file [file join $folder pending] $pending]
    set status [catch {exec tclsh [file join $::root tests all.tcl] -dir $::cases -pending $list {*}$args 2>@1} output]
    regexp -line {^tests: .*$} $output closing
    list $status $closing \
        [expr {[regexp -line {^listed misses, counted apart: (.*)$} $output -> missed] ? $missed : ""}]
}

test harness-1.0 {a listed miss is counted apart and an unlisted failure fails} -body {
    runner "lengthsizer:miss:sample-miss  kept in\n" sample.test
} -result {1 {tests: 1 passed, 1 failed} {1 (sample-miss)}}

test harness-1.1 {with both failures listed the run passes} -body {
    runner "lengthsizer:miss:sample-miss  kept in\nlengthsizer:miss:sample-fail  kept in\n" sample.test
} -result {0 {tests: 1 passed, 0 failed} {2 (sample-miss, sample-fail)}}

test harness-1.2 {a listed miss that passes fails the full run} -body {
    lindex [runner "lengthsizer:miss:sample-miss  x\nlengthsizer:miss:sample-fail  x\nlengthsizer:miss:sample-pass  x\n"] 0
} -result 1

test harness-1.3 {a file that dies before its summary fails} -body {
    runner "" crash.test
} -result {1 {tests: 0 passed, 1 failed} {}}

test harness-1.4 {a skipped test fails} -body {
    runner "" skipped.test
} -result {1 {tests: 0 passed, 1 failed} {}}

test harness-1.5 {a missing pending list fails} -body {
    set status [catch {exec tclsh [file join $root tests all.tcl] -dir $cases -pending [file join $root build none] sample.test 2>@1} output]
    list $status [string match *not\ found* $output]
} -result {1 1}

cleanupTests
