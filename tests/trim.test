source [file join [file dirname [info script]] common.tcl]

# The peaking code search of issue 9: its rule (choose), the coarse then
# fine search on a tabulated PAE surface, the trim table and the checks of
# the in-deck search in a run's log

set f0 26.5e9
set psat_min 13.0

proc scores {args} {
    set result [dict create]
    foreach {code psat bo5} $args {
        dict set result $code [dict create psat_dbm $psat pae_bo5_pct $bo5]
    }
    return $result
}

# RULE
test trim-1.0 {the greater PAE at back-off wins, the higher code first and last} -body {
    list [::lengthsizer::power::choose [scores 3 16.0 20.0 4 16.0 22.0] $psat_min] \
        [::lengthsizer::power::choose [scores 3 16.0 22.0 4 16.0 20.0] $psat_min]
} -result {4 3}

test trim-1.1 {a tie goes to the lower code, in either order of the table} -body {
    list [::lengthsizer::power::choose [scores 5 16.0 21.0 2 17.0 21.0] $psat_min] \
        [::lengthsizer::power::choose [scores 2 17.0 21.0 5 16.0 21.0] $psat_min]
} -result {2 2}

test trim-1.2 {a higher code must be better by more than the tie of 0.1 points} -body {
    list [::lengthsizer::power::choose [scores 2 16.0 21.0 3 16.0 21.09] $psat_min] \
        [::lengthsizer::power::choose [scores 2 16.0 21.0 3 16.0 21.11] $psat_min]
} -result {2 3}

test trim-1.3 {a code that misses psat loses to one that meets it, whatever its PAE} -body {
    list [::lengthsizer::power::choose [scores 1 12.99 30.0 2 13.0 15.0] $psat_min] \
        [::lengthsizer::power::choose [scores 1 13.0 15.0 2 12.99 30.0] $psat_min]
} -result {2 1}

test trim-1.4 {where no code meets psat the greatest Psat wins} -body {
    list [::lengthsizer::power::choose [scores 1 12.0 30.0 2 12.5 15.0] $psat_min] \
        [::lengthsizer::power::choose [scores 1 12.5 15.0 2 12.0 30.0] $psat_min]
} -result {2 1}

test trim-1.5 {an empty table fails} -body {
    ::lengthsizer::power::choose {} $psat_min
} -returnCodes error -match glob -result {*no code to choose from*}

# SEARCH ON A TABULATED PAE SURFACE
# Each code's staircase is tabulated at the deck's levels from a model:
# Pout = Psat - 10 log10(1 + 10^((Psat - Pin - G)/10)) with G 12 dB, and
# PAE = PEAK (Pout/Psat)^(1/2) with PEAK the code's peak PAE. The back-off
# point then lies 5 dB below the top step's Pout, and the PAE there is
# PEAK 10^(-5/20) 10^((Ptop - Psat)/20); the interpolated PAE must equal the
# model's PAE at a Pout within 0.2 dB of that point.
proc surface_steps {psat peak {vcbs {}}} {
    set gain 12.0
    set levels [::lengthsizer::power::wide_levels]
    set lines [list "pwr_quiescent 2.1" "pwr_codes 10 0" "pwr_steps [llength $levels]"]
    set k 0
    foreach pin $levels {
        set pout [expr {$psat - 10.0*log10(1.0 + 10.0**(($psat - $pin - $gain)/10.0))}]
        set p [expr {1e-3*10.0**($pout/10.0)}]
        set pae [expr {$peak*sqrt(10.0**(($pout - $psat)/10.0))}]
        set pdc [expr {100.0*($p - 1e-3*10.0**($pin/10.0))/$pae}]
        set vcb [expr {$vcbs eq "" ? 3.0 : [lindex $vcbs $k]}]
        lappend lines [step_line pwr_level 2.65e+10 $k $pin $p $p 60 $pdc 2.1 $vcb]
        incr k
    }
    dict get [::lengthsizer::power::steps [join $lines \n]] steps 2.65e+10
}

# PEAK of each code: a single hump at BEST, 1.5 points a code either side
proc surface {best} {
    set table [dict create]
    for {set code 0} {$code <= 15} {incr code} {
        dict set table $code [list [expr {17.0 - 0.05*$code}] [expr {40.0 - 1.5*abs($code - $best)}]]
    }
    return $table
}

proc tabulated {table calls jobs} {
    upvar #0 $calls count
    lmap job $jobs {
        lassign $job run code
        dict incr count $run
        ::lengthsizer::power::frequency_figures $::f0 [surface_steps {*}[dict get $table $run $code]]
    }
}

test trim-2.0 {the search finds the best code of a single hump, in at most seven staircases a run} -body {
    set table [dict create]
    foreach best {0 3 6 10 15} {
        dict set table run$best [surface $best]
    }
    set ::calls [dict create]
    set found [::lengthsizer::power::search [dict keys $table] [list tabulated $table ::calls] $psat_min 15]
    list [lmap run [dict keys $table] {dict get $found $run code}] \
        [expr {[tcl::mathfunc::max {*}[dict values $::calls]] <= 7}]
} -result {{0 3 6 10 15} 1}

test trim-2.1 {the back-off point of a tabulated staircase lies within 0.2 dB} -body {
    set psat 17.0
    set peak 40.0
    set figures [::lengthsizer::power::frequency_figures $f0 [surface_steps $psat $peak]]
    set top [dict get $figures psat_dbm]
    # the Pout at which the model gives the interpolated PAE
    set equivalent [expr {$psat + 20.0*log10([dict get $figures pae_bo5_pct]/$peak)}]
    near $equivalent [expr {$top - 5.0}] 0.2
} -result 1

test trim-2.2 {on a flat surface every tie goes to the lowest code searched} -body {
    set table [dict create flat [dict create]]
    for {set code 0} {$code <= 15} {incr code} {
        dict set table flat $code {17.0 30.0}
    }
    set ::calls [dict create]
    dict get [::lengthsizer::power::search flat [list tabulated $table ::calls] $psat_min 15] flat code
} -result 0

test trim-2.3 {an evaluator that returns too few results fails} -body {
    ::lengthsizer::power::search one [list apply {{jobs} {list}}] $psat_min 15
} -returnCodes error -match glob -result {*asked for 3 staircases and got 0*}

# Each code is scored over its own usable part. Code 2 has the higher Psat
# and PAE over the whole staircase, but its greatest Vcb passes 3.8 V
# halfway between -1 and 2 dBm in, so its usable Psat of about 11 dBm misses the
# 13 dBm row and code 3, which never crosses, wins; in the other order of
# codes the same holds.
test trim-2.4 {the search scores each code over its usable part, the crossing code first and last} -body {
    set crossing {3.0 3.0 3.0 3.6 4.0 4.4 4.8}
    set early [::lengthsizer::power::frequency_figures $f0 [surface_steps 17.0 40.0 $crossing]]
    set late [::lengthsizer::power::frequency_figures $f0 [surface_steps 16.0 30.0]]
    list [format %.2f [dict get $early cross_pin_dbm]] [expr {[dict get $early psat_dbm] < $psat_min}] \
        [::lengthsizer::power::choose [dict create 2 $early 3 $late] $psat_min] \
        [::lengthsizer::power::choose [dict create 2 $late 3 $early] $psat_min]
} -result {0.50 1 3 2}

# TRIM TABLE
proc trim_text {args} {
    set rows {}
    foreach {corner temp vdd code} $args {
        lappend rows [trim_row $corner $temp $vdd $code search_cross_dbm 2.27 search_backoff_dbm -4.15 \
            backoff_dbm -3.5 staircases 5 scores "1:17:20 2:16:19"]
    }
    ::lengthsizer::power::trim_csv $rows
}

test trim-3.0 {the trim table is read back with its rows and search conditions} -body {
    set trim [::lengthsizer::power::read_trim [trim_text tt 27 3.3 1 slow_hot 85 3.135 3] 15]
    list [lmap row [dict get $trim rows] {dict get $row code}] [dict get $trim search] \
        [dict filter [lindex [dict get $trim rows] 0] key search_cross search_backoff cross backoff gain]
} -result {{1 3} {temp 27 vdd 3.3 vdd_lv 1.2 psat_min 13} {search_cross 2.27 search_backoff -4.15 cross none backoff -3.5 gain 11.6}}

test trim-3.1 {a code of 16 fails, 15 passes} -body {
    list [catch {::lengthsizer::power::read_trim [trim_text tt 27 3.3 15] 15}] \
        [catch {::lengthsizer::power::read_trim [trim_text tt 27 3.3 16] 15} message] $message
} -result {0 1 {power: trim code '16' of tt is not a code from 0 to 15}}

test trim-3.2 {two rows that the deck cannot tell apart fail} -body {
    ::lengthsizer::power::read_trim [trim_text tt 27 3.3 1 cap_wcs 27 3.3 2] 15
} -returnCodes error -match glob -result {*share a temperature and Vcc*}

test trim-3.3 {a garbled field, a missing column and an empty table fail} -body {
    list [catch {::lengthsizer::power::read_trim [string map {,85, ,hot,} [trim_text tt 27 3.3 1 slow_hot 85 3.135 3]] 15} a] \
        [string match {*not a number*} $a] \
        [catch {::lengthsizer::power::read_trim [regsub -all {,scores} [trim_text tt 27 3.3 1] {}] 15} b] \
        [string match {*header*} $b] \
        [catch {::lengthsizer::power::read_trim [lindex [split [trim_text tt 27 3.3 1] \n] 0] 15} c] \
        [string match {*no row*} $c] \
        [catch {::lengthsizer::power::read_trim [string map {,none, ,high,} [trim_text tt 27 3.3 1]] 15} d] \
        [string match {*cross_dbm 'high' is not a number*} $d] \
        [catch {::lengthsizer::power::read_trim [string map {,-3.5, ,none,} [trim_text tt 27 3.3 1]] 15} e] \
        [string match {*backoff_dbm 'none' is not a number*} $e]
} -result {1 1 1 1 1 1 1 1 1 1}

# CHECKS OF THE IN-DECK SEARCH
# A log as the deck prints it: the run at TEMP and VDD, the table's code,
# each searched code's staircase from the tabulated model with its
# temperature, the deck's score and choice, then the three staircases;
# VCBS gives the greatest Vcb of each step of the searched staircases
proc search_log {temp vdd table searched chosen {search_temp 27} {scored ""} {vcbs {}}} {
    set lines [list "pwr_corner $temp $vdd 1.2" "pwr_table $table" "pwr_rule 13 27 3.3 1.2 15" \
        "pwr_steps [llength [::lengthsizer::power::wide_levels]]"]
    foreach code $searched {
        set steps [surface_steps 17.0 [expr {30.0 - abs($code - 2)}] $vcbs]
        lappend lines "pwr_search_temp $code $search_temp 3.3"
        foreach step $steps {
            lappend lines [step_again pwr_search $code $step]
        }
        set figures [::lengthsizer::power::frequency_figures $::f0 $steps]
        set bo5 [expr {$scored ne "" ? $scored : [dict get $figures pae_bo5_pct]}]
        lappend lines "pwr_score $code [dict get $figures psat_dbm] $bo5 1"
    }
    lappend lines "pwr_trim $chosen" "pwr_quiescent 2.1" "pwr_codes 10 $chosen"
    foreach frequency {2.425e+10 2.65e+10 2.75e+10} {
        lappend lines "pwr_hold_temp $frequency $temp $vdd"
        foreach step [surface_steps 17.0 30.0] {
            lappend lines [step_again pwr_level $frequency $step]
        }
    }
    join $lines \n
}

test trim-4.0 {a search at 27 C over the table's code and its neighbours gives the rule's code} -body {
    dict get [::lengthsizer::power::figures [search_log 85 3.135 3 {2 3 4} 2] $f0] trim_code
} -result 2

test trim-4.1 {a search analysis at 85 C fails the run (design review finding 24)} -body {
    ::lengthsizer::power::figures [search_log 85 3.135 3 {2 3 4} 2 85] $f0
} -returnCodes error -match glob -result {*search at code 2 ran at 85 C*}

test trim-4.2 {a deck that chose another code than the rule fails} -body {
    ::lengthsizer::power::figures [search_log 85 3.135 3 {2 3 4} 3] $f0
} -returnCodes error -match glob -result {*deck chose code 3 where the rule chooses 2*}

test trim-4.3 {a window that is not the table's code and its neighbours fails; at code 0 it is two codes} -body {
    list [catch {::lengthsizer::power::figures [search_log 85 3.135 3 {2 3} 2] $f0} message] $message \
        [dict get [::lengthsizer::power::figures [search_log 85 3.135 0 {0 1} 1] $f0] trim_code]
} -result {1 {power: the deck searched codes {2 3}, not {2 3 4}} 1}

test trim-4.4 {a run that the table holds no code for fails} -body {
    ::lengthsizer::power::figures [search_log 85 3.135 -1 {} -1] $f0
} -returnCodes error -match glob -result {*holds no code for a run at 85 C*}

test trim-4.5 {a deck score that disagrees with the tool's reading of its steps fails} -body {
    ::lengthsizer::power::figures [search_log 85 3.135 3 {2 3 4} 2 27 12.5] $f0
} -returnCodes error -match glob -result {*deck scored code 2*}

test trim-4.6 {a staircase held at another temperature than the run's fails} -body {
    ::lengthsizer::power::figures [string map {{pwr_hold_temp 2.75e+10 85} {pwr_hold_temp 2.75e+10 27}} \
        [search_log 85 3.135 3 {2 3 4} 2]] $f0
} -returnCodes error -match glob -result {*staircase at 2.75e+10 Hz ran at 27 C*}

test trim-4.7 {an analysis within 0.01 C and 0.1 mV of its conditions passes, just past them fails} -body {
    list [catch {::lengthsizer::power::check_conditions search {27.009 3.30009} 27 3.3}] \
        [catch {::lengthsizer::power::check_conditions search {27.011 3.3} 27 3.3}] \
        [catch {::lengthsizer::power::check_conditions search {26.989 3.3} 27 3.3}] \
        [catch {::lengthsizer::power::check_conditions search {27 3.30011} 27 3.3}] \
        [catch {::lengthsizer::power::check_conditions search {27 3.29989} 27 3.3}]
} -result {0 1 1 1 1}

# The same search with every searched staircase crossing 3.8 V between -1
# and 2 dBm in: the deck's scores over the usable part pass, and a deck
# that scored the whole staircase fails
test trim-4.8 {the in-deck score over the usable part passes, one over the whole staircase fails} -body {
    set crossing {3.0 3.0 3.0 3.6 4.0 4.4 4.8}
    set whole [dict get [::lengthsizer::power::frequency_figures $f0 [surface_steps 17.0 30.0]] pae_bo5_pct]
    list [dict get [::lengthsizer::power::figures [search_log 85 3.135 3 {2 3 4} 2 27 "" $crossing] $f0] trim_code] \
        [catch {::lengthsizer::power::figures [search_log 85 3.135 3 {2 3 4} 2 27 $whole $crossing] $f0} message] \
        [string match {*deck scored code 2*} $message]
} -result {2 1 1}

# STUDY STAIRCASE
# lengthsizer staircase refuses a run the limits do not name, a code past
# full scale and a level that is no number before it runs anything
test trim-5.0 {a study staircase with an unknown run, a code of 16 or a garbled level fails} -body {
    set sizes [dict create bias.code_max 15]
    set tables [::lengthsizer::limits::read [file join $root signoff dpa.limits.toml]]
    set netlist [file join $root tests cases power pad.spice]
    set folder [scratch study]
    list [catch {::lengthsizer::characterise::staircase $sizes $tables $netlist $folder nowhere 2 {-20 0}} a] \
        [string match {*no run named 'nowhere'*} $a] \
        [catch {::lengthsizer::characterise::staircase $sizes $tables $netlist $folder tt 16 {-20 0}} b] \
        [string match {*not a code from 0 to 15*} $b] \
        [catch {::lengthsizer::characterise::staircase $sizes $tables $netlist $folder tt 2 {-20 high}} c] \
        [string match {*level 'high' is not a number*} $c] \
        [llength [glob -nocomplain -directory $folder *]]
} -result {1 1 1 1 1 1 0}


# THE TRIM REPORT
set action_tt {psat_dbm 17.2 pae_bo5_pct 20.7 trough_bo_v 0.712 share_bo_pct 15.1 share_psat_pct 29.1 pae_dip_pts 0.0}
set action_hot {psat_dbm 16.0 pae_bo5_pct 19.4 trough_bo_v 0.417 share_bo_pct 14.2 share_psat_pct 31.0 pae_dip_pts 1.25}

test trim-6.0 {the report gives the Doherty action of the chosen code of every run} -body {
    set text [::lengthsizer::characterise::trim_report [list \
        [dict merge [trim_row tt 27 3.3 2] [dict create action $action_tt]] \
        [dict merge [trim_row slow_hot 85 3.135 0] [dict create action $action_hot]]]]
    list [regexp {\ntt +2 +17\.20 +20\.70 +0\.712 +15\.1 +29\.1 +0\.00\n} $text] \
        [regexp {\nslow_hot +0 +16\.00 +19\.40 +0\.417 +14\.2 +31\.0 +1\.25\n} $text]
} -result {1 1}

test trim-6.1 {a row without its action leaves the action out of the report} -body {
    set text [::lengthsizer::characterise::trim_report [list \
        [dict merge [trim_row tt 27 3.3 2] [dict create action $action_tt]] [trim_row slow_hot 85 3.135 0]]]
    string match "*Doherty action*" $text
} -result 0

cleanupTests
