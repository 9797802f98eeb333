source [file join [file dirname [file normalize [info script]]] common.tcl]

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set work [scratch wide_space]

proc wide_space {gds args} {
    run $::python [file join $::root layout wide_space.py] $gds {*}$args
}

proc case {name} {
    file join $::work $name.gds
}

# CASES
# Written here from tests/cases/wide_space/cases.py and never committed
lassign [run $python [file join $root tests cases wide_space cases.py] $work] status output
if {$status != 0} {
    puts stderr "cases.py failed: $output"
}

set rules {M1.e, M1.f, M2.e, M2.f, M3.e, M3.f, M4.e, M4.f, M5.e, M5.f}
set m2e {closer than 0.24 um beside a Metal2 line wider than 0.39 um over a run of more than 1 um}

# RULE Mn.E ON METAL2
# The bar is the npn13G2's emitter bar, 1.555 um wide and 3.7 um long, with
# a 0.25 um strip above it. By hand the place is the gap's centre: x = 3.7/2
# = 1.850 um, y = 1.555 + gap/2 = 1.670 um at a gap of 0.23 um.

test widespace-1 {0.23 um beside the emitter bar fails at the gap's centre} -body {
    wide_space [case m2_gap_023]
} -result [list 1 "wide_space: m2_gap_023: M2.e: 1 place $m2e, least 0.230 um, at (1.850, 1.670) um"]

test widespace-2 {0.24 um beside the emitter bar passes} -body {
    wide_space [case m2_gap_024]
} -result [list 0 "m2_gap_024: wide-line space ok: $rules"]

test widespace-3 {a line exactly 0.39 um wide is no wide line} -body {
    lindex [wide_space [case m2_width_039]] 0
} -result 0

test widespace-4 {a line 0.40 um wide is a wide line} -body {
    wide_space [case m2_width_040]
} -result [list 1 "wide_space: m2_width_040: M2.e: 1 place $m2e, least 0.230 um, at (1.850, 0.515) um"]

test widespace-5 {a parallel run of exactly 1.0 um passes} -body {
    lindex [wide_space [case m2_run_100]] 0
} -result 0

# By hand the overlap runs from 3.7 - 1.01 = 2.69 to 3.7 um, centre 3.195 um
test widespace-6 {a parallel run of 1.01 um fails at the overlap's centre} -body {
    wide_space [case m2_run_101]
} -result [list 1 "wide_space: m2_run_101: M2.e: 1 place $m2e, least 0.230 um, at (3.195, 1.670) um"]

test widespace-7 {two wide lines facing each other are one place} -body {
    wide_space [case m2_two_wide]
} -result [list 1 "wide_space: m2_two_wide: M2.e: 1 place $m2e, least 0.230 um, at (1.850, 1.670) um"]

test widespace-8 {the least of two gaps, the smaller on the right} -body {
    wide_space [case m2_least_right]
} -result [list 1 "wide_space: m2_least_right: M2.e: 2 places $m2e, least 0.220 um, at (1.850, 1.670), (11.850, 1.665) um"]

test widespace-9 {the least of two gaps, the smaller on the left} -body {
    wide_space [case m2_least_left]
} -result [list 1 "wide_space: m2_least_left: M2.e: 2 places $m2e, least 0.220 um, at (1.850, 1.665), (11.850, 1.670) um"]

# RULES M1.E AND MN.F, AND EACH METAL

test widespace-10 {0.21 um beside a Metal1 line 0.31 um wide fails M1.e} -body {
    wide_space [case m1_gap_021]
} -result {1 {wide_space: m1_gap_021: M1.e: 1 place closer than 0.22 um beside a Metal1 line wider than 0.3 um over a run of more than 1 um, least 0.210 um, at (1.850, 0.415) um}}

test widespace-11 {0.22 um beside the same Metal1 line passes} -body {
    lindex [wide_space [case m1_gap_022]] 0
} -result 0

# By hand: y = 10.01 + 0.59/2 = 10.305 um, x = 10.5/2 = 5.250 um
test widespace-12 {0.59 um beside a Metal3 line 10.01 um wide over 10.5 um fails M3.f} -body {
    wide_space [case m3_f_059]
} -result {1 {wide_space: m3_f_059: M3.f: 1 place closer than 0.6 um beside a Metal3 line wider than 10 um over a run of more than 10 um, least 0.590 um, at (5.250, 10.305) um}}

test widespace-13 {0.60 um beside the same Metal3 line passes} -body {
    lindex [wide_space [case m3_f_060]] 0
} -result 0

test widespace-14 {0.59 um beside a Metal3 line exactly 10 um wide passes} -body {
    lindex [wide_space [case m3_f_width_10]] 0
} -result 0

test widespace-15 {two Metal1 lines 0.31 um wide, 0.21 um apart, are one place of M1.e} -body {
    wide_space [case m1_two_wide]
} -result {1 {wide_space: m1_two_wide: M1.e: 1 place closer than 0.22 um beside a Metal1 line wider than 0.3 um over a run of more than 1 um, least 0.210 um, at (1.850, 0.415) um}}

test widespace-16 {two Metal3 lines 10.01 um wide, 0.59 um apart, are one place of M3.f} -body {
    wide_space [case m3_f_two_wide]
} -result {1 {wide_space: m3_f_two_wide: M3.f: 1 place closer than 0.6 um beside a Metal3 line wider than 10 um over a run of more than 10 um, least 0.590 um, at (5.250, 10.305) um}}

test widespace-17 {a gap past the limit on each of Metal1 to Metal5 fails on its own layer} -body {
    lassign [wide_space [case every_metal]] status output
    set found {}
    foreach line [split $output \n] {
        regexp {^wide_space: every_metal: (M\d\.[ef]): .* at \(([0-9.]+),} $line -> rule x
        lappend found $rule $x
    }
    list $status $found
} -result {1 {M1.e 1.850 M2.e 11.850 M3.e 21.850 M4.e 31.850 M5.e 41.850}}

# INPUTS

test widespace-18 {a missing GDS fails} -body {
    lindex [wide_space [file join $work nothing.gds]] 0
} -result 2

test widespace-19 {a garbled GDS fails} -body {
    lindex [wide_space [write_file [file join $work garbled.gds] "not a stream\n"]] 0
} -result 2

test widespace-20 {a cell with no metal fails} -body {
    lassign [wide_space [case no_metal]] status output
    list $status [string match "*no shape on Metal1 to Metal5*" $output]
} -result {2 1}

test widespace-21 {a missing top cell fails} -body {
    lassign [wide_space [case m2_gap_024] --cell carrier] status output
    list $status [string match "*no cell carrier*" $output]
} -result {2 1}

test widespace-22 {a missing rules file fails} -body {
    lindex [wide_space [case m2_gap_024] --rules [file join $work nothing.json]] 0
} -result 2

test widespace-23 {a garbled rules file fails} -body {
    lindex [wide_space [case m2_gap_024] --rules [write_file [file join $work garbled.json] "drc_rules: 0.24,"]] 0
} -result 2

test widespace-24 {a rules file without Mn_e fails} -body {
    set values {"M1_e": 0.22, "M1_e_w": 0.3, "M1_e_cr": 1.0, "M1_f": 0.6, "M1_f_w": 10.0, "M1_f_cr": 10.0,
                "Mn_e_w": 0.39, "Mn_e_cr": 1.0, "Mn_f": 0.6, "Mn_f_w": 10.0, "Mn_f_cr": 10.0}
    lassign [wide_space [case m2_gap_024] --rules [write_file [file join $work no_mn_e.json] "{\"drc_rules\": {$values}}"]] status output
    list $status [string match "*no number for M2.e*" $output]
} -result {2 1}

test widespace-25 {the same rules with Mn_e read as the kit's} -body {
    set values {"M1_e": 0.22, "M1_e_w": 0.3, "M1_e_cr": 1.0, "M1_f": 0.6, "M1_f_w": 10.0, "M1_f_cr": 10.0,
                "Mn_e": 0.24, "Mn_e_w": 0.39, "Mn_e_cr": 1.0, "Mn_f": 0.6, "Mn_f_w": 10.0, "Mn_f_cr": 10.0}
    set path [write_file [file join $work own.json] "{\"drc_rules\": {$values}}"]
    list [lindex [wide_space [case m2_gap_023] --rules $path] 0] [lindex [wide_space [case m2_gap_024] --rules $path] 0]
} -result {1 0}

test widespace-26 {without PDK_ROOT and --rules the check fails} -body {
    lindex [run env -u PDK_ROOT $python [file join $root layout wide_space.py] [case m2_gap_024]] 0
} -result 2

cleanupTests
