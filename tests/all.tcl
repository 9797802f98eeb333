set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set pending [file join $root signoff pending]

# -dir and -pending point the runner at other suites, for its own test
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv option value]
    switch -- $option {
        -dir { set here [file normalize $value] }
        -pending { set pending $value }
        default {
            puts "all.tcl: unknown option $option"
            exit 2
        }
    }
}

proc listed_misses {path} {
    set misses {}
    if {![file readable $path]} {
        error "pending list '$path' not found"
    }
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^lengthsizer:miss:([A-Za-z0-9_.:-]+)\s} "$line " -> name] && $name ne "*"} {
            lappend misses $name
        }
    }
    close $channel
    return $misses
}

# A failing test listed as lengthsizer:miss:NAME is a miss, shown and
# counted apart; a listed miss that passes is a failure
set misses [listed_misses $pending]
set passed 0
set failed 0
set failures {}
set missed {}
set seen {}

# the suites write under build/, which tcltest would report as left behind
file mkdir [file join $root build]

set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $argv] > 0} {
    set files [lmap name $argv {file join $here $name}]
}
if {[llength $files] == 0} {
    puts "no test files in $here"
    exit 1
}

foreach file $files {
    set name [file tail $file]
    set status [catch {exec tclsh $file -verbose e 2>@1} output]
    puts $output
    set total ""
    foreach line [split $output \n] {
        if {[regexp "^\\S+:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" $line -> total p s f]} {
            break
        }
    }
    if {$total eq ""} {
        incr failed
        lappend failures "$name (no tcltest summary: crashed or exited early)"
        continue
    }
    incr passed $p
    if {$s > 0} {
        incr failed $s
        lappend failures "$name ($s skipped; nothing may be skipped)"
    }
    foreach line [split $output \n] {
        if {[regexp {^==== (\S+) FAILED} $line -> test]} {
            lappend seen $test
            if {$test in $misses} {
                lappend missed $test
            } else {
                incr failed
                lappend failures "$name: $test"
            }
        }
    }
}

# a partial run cannot tell whether a listed miss still fails
if {[llength $argv] == 0} {
    foreach test $misses {
        if {$test ni $seen} {
            incr failed
            lappend failures "$test is listed as lengthsizer:miss:$test but did not fail: remove its row"
        }
    }
}

if {[llength $missed]} {
    puts "listed misses, counted apart: [llength $missed] ([join $missed {, }])"
}
foreach failure $failures {
    puts "FAILED $failure"
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
