source [file join [file dirname [info script]] common.tcl]

set limits [file join $root signoff dpa.limits.toml]

proc rows_of {limits} {
    ::lengthsizer::limits::rows [::lengthsizer::limits::read $limits] divider
}

test limits-1.0 {the locked table gives seven divider rows and three corners} -body {
    set tables [::lengthsizer::limits::read $limits]
    list [llength [rows_of $limits]] [lmap corner [dict get $tables corner] {dict get $corner name}] \
        [lindex [rows_of $limits] 0]
} -result {7 {tt slow_hot fast_cold} {divider_s11 divider_sp.s11_db {} -15}}

test limits-1.1 {a missing limits file fails} -body {
    ::lengthsizer::limits::read [file join $root signoff none.toml]
} -returnCodes error -match glob -result {*not found*}

test limits-1.2 {a garbled limits line fails} -body {
    set folder [scratch limits]
    write_file [file join $folder bad.toml] "\[\[corner\]\]\nname = \"tt\"\nthis line is garbled\n"
    ::lengthsizer::limits::read [file join $folder bad.toml]
} -returnCodes error -match glob -result {*cannot read*}

test limits-1.3 {a table with no corner fails} -body {
    set folder [scratch limits_empty]
    write_file [file join $folder none.toml] "kind = \"analog\"\n"
    ::lengthsizer::limits::read [file join $folder none.toml]
} -returnCodes error -match glob -result {*no \[\[corner\]\]*}

test characterise-1.0 {eleven runs: three corners and each library alone at both extremes} -body {
    set runs [::lengthsizer::characterise::runs [::lengthsizer::limits::read $limits]]
    list [llength $runs] [lmap run $runs {lindex $run 0}] [lindex $runs 1]
} -result {11 {tt slow_hot fast_cold cap_wcs cap_bcs res_wcs res_bcs hbt_wcs hbt_bcs mos_ss mos_ff} {slow_hot {cap wcs res wcs hbt wcs process ss} 85}}

test characterise-1.1 {corner header names the kit sections and the temperature} -body {
    ::lengthsizer::characterise::header {cap wcs res bcs hbt typ process ff} -40
} -result ".lib cornerCAP.lib cap_wcs\n.lib cornerRES.lib res_bcs\n.lib cornerHBT.lib hbt_typ\n.lib cornerMOSlv.lib mos_ff\n.lib cornerMOShv.lib mos_ff\n.temp -40"

test characterise-1.2 {an unknown library setting fails} -body {
    ::lengthsizer::characterise::header {cap slow res typ hbt typ process tt} 27
} -returnCodes error -match glob -result {*cap 'slow'*}

# Judging: a max row just past its limit, a min row just past its limit,
# and the worst picked with the runs in both orders
set rows {{r_max q.a {} -15} {r_min q.b -4.0 {}} {r_both q.c -15 15}}

test characterise-2.0 {values just inside both kinds of limit are met} -body {
    set verdicts [::lengthsizer::characterise::judge $rows {tt {a -15.001 b -3.999 c 14.999}}]
    lmap verdict $verdicts {dict get $verdict pass}
} -result {1 1 1}

test characterise-2.1 {values just past each limit are not met} -body {
    set verdicts [::lengthsizer::characterise::judge $rows {tt {a -14.999 b -4.001 c -15.001}}]
    lmap verdict $verdicts {dict get $verdict pass}
} -result {0 0 0}

test characterise-2.2 {the worst run is found in either order} -body {
    set one [::lengthsizer::characterise::judge $rows {x {a -20 b -3.5 c 1} y {a -16 b -3.9 c -9}}]
    set two [::lengthsizer::characterise::judge $rows {y {a -16 b -3.9 c -9} x {a -20 b -3.5 c 1}}]
    list [lmap verdict $one {dict get $verdict run}] [lmap verdict $two {dict get $verdict run}] \
        [lmap verdict $one {dict get $verdict value}]
} -result {{y y y} {y y y} {-16 -3.9 -9}}

test characterise-2.3 {a run that lacks a figure fails} -body {
    ::lengthsizer::characterise::judge $rows {tt {a -20 b -3.5}}
} -returnCodes error -match glob -result {*printed no c*}

test characterise-2.4 {no runs fails} -body {
    ::lengthsizer::characterise::judge $rows {}
} -returnCodes error -match glob -result {*no runs*}

test characterise-2.5 {the report names the rows not met} -body {
    set verdicts [::lengthsizer::characterise::judge $rows {tt {a -14.999 b -3.5 c 20}}]
    lindex [split [::lengthsizer::characterise::report $verdicts {tt {}} title] \n] end
} -result {not met: r_max, r_both}

test characterise-2.6 {a report with every row met says so} -body {
    set verdicts [::lengthsizer::characterise::judge $rows {tt {a -16 b -3.5 c 0}}]
    lindex [split [::lengthsizer::characterise::report $verdicts {tt {}} title] \n] end
} -result {all rows met}

# Second simulation: the typical run against the tool's own network evaluation
test characterise-3.0 {typical figures agree with the prediction} -body {
    set sizes [default_sizes]
    set folder [scratch characterise]
    file copy [file join $root xschem divider.sch] $folder
    file mkdir [file join $::env(HOME) .xschem]
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    exec sh -c "cd '$folder' && xschem -n -s -q -x -r --rcfile '$rc' --tcl 'set top_is_subckt 1' -o . --netlist_filename divider.spice divider.sch" >& [file join $folder xschem.out]
    set results [::lengthsizer::characterise::divider $sizes [::lengthsizer::limits::read $limits] \
        [file join $folder divider.spice] [file join $folder runs]]
    set simulated [dict get $results tt]
    set predicted [::lengthsizer::divider::predict $sizes]
    list [near [dict get $simulated s21_db] [dict get $predicted s21_db] 0.02] \
        [near [dict get $simulated s31_db] [dict get $predicted s31_db] 0.02] \
        [near [dict get $simulated s23_db] [dict get $predicted s23_db] 0.05] \
        [near [dict get $simulated s11_db] [dict get $predicted s11_db] 0.5] \
        [near [dict get $simulated s11_band_db] [dict get $predicted s11_band_db] 0.2] \
        [near [dict get $simulated phase_deg] [dict get $predicted phase_deg] 0.1]
} -result {1 1 1 1 1 1}

# STAGES
# The tool's own netlists stand in for xschem's; the stages hold no MOS, so
# the two MOS library runs must repeat the typical one
proc stage_netlists {} {
    set sizes [default_sizes]
    set folder [scratch stage_netlists]
    foreach name {carrier peaking} {
        write_file [file join $folder $name.spice] [::lengthsizer::stage::netlist $sizes $name]
    }
    return $folder
}

test characterise-4.0 {both stage benches at all eleven runs, tt as sized, MOS runs as tt} -body {
    set sizes [default_sizes]
    set results [::lengthsizer::characterise::stages $sizes [::lengthsizer::limits::read $limits] \
        [stage_netlists] [scratch stage_runs]]
    set tt [dict get $results tt carrier]
    list [dict size $results] \
        [near [dict get $tt zin_re] [dict get $sizes carrier.z_in_re] 0.01] \
        [near [dict get $tt zin_im] [dict get $sizes carrier.z_in_im] 0.01] \
        [expr {[dict get $results mos_ss] eq [dict get $results tt]}] \
        [expr {[dict get $results slow_hot carrier gain_db] < [dict get $results fast_cold carrier gain_db]}] \
        [llength [split [::lengthsizer::characterise::stage_report $sizes $results] \n]]
} -result {11 1 1 1 1 16}

test characterise-4.1 {a missing stage netlist fails the runs} -body {
    ::lengthsizer::characterise::stages [default_sizes] [::lengthsizer::limits::read $limits] \
        [scratch stage_none] [scratch stage_none_runs]
} -returnCodes error -match glob -result {*carrier.spice*not found*}

cleanupTests
