source [file join [file dirname [info script]] common.tcl]

set f0 26.5e9
set frequencies {24.25e9 26.5e9 27.5e9}

# A log of pwr_ lines. STEPS is a dict of frequency to a list of
# {pin pout pdc} in dBm, W and W; both windows take pout unless MOVE (dB)
# is given for a step index, and every line sits RATIO dB down.
proc synthetic {steps {quiescent 2.145} {move {}} {ratio 60.0} {vce 3.0}} {
    set lines [list "pwr_quiescent $quiescent" "pwr_codes 10 1" "pwr_steps [llength $::lengthsizer::power::levels]"]
    dict for {frequency list} $steps {
        set k 0
        foreach step $list {
            lassign $step pin pout pdc
            set first $pout
            if {[dict exists $move $k]} {
                set first [expr {$pout/10.0**([dict get $move $k]/10.0)}]
            }
            lappend lines "pwr_level $frequency $k $pin $first $pout $ratio $pdc $vce 2.14"
            incr k
        }
    }
    join $lines \n
}

# A staircase at the default levels: gain G dB below the top step, PSAT dBm
# at the top step, and a fixed supply power
proc staircase {gain psat pdc} {
    set list {}
    set top [lindex $::lengthsizer::power::levels end]
    foreach pin $::lengthsizer::power::levels {
        set pout_dbm [expr {$pin == $top ? $psat : $pin + $gain}]
        lappend list [list $pin [expr {1e-3*10.0**($pout_dbm/10.0)}] $pdc]
    }
    return $list
}

# ARITHMETIC
# Hand calculation at one frequency: levels -20 -6 0 4 8 dBm with 10 dB of
# gain give -10 4 10 14 dBm, and the top step 17 dBm. Psat is 17 dBm and the
# back-off point 12 dBm lies halfway between 10 and 14 dBm. PAE of a step is
# (Pout - Pin)/Pdc: at 10 dBm out (10 mW, 1 mW in, 0.1 W) 9 %, at 14 dBm
# out (25.12 mW, 2.512 mW in) 22.61 %, so 15.81 % halfway. The peak is at
# the top step, (50.12 mW - 6.310 mW)/0.1 W = 43.81 %.
test power-1.0 {psat, PAE peak and PAE at Psat - 5 dB against the hand calculation} -body {
    set result [::lengthsizer::power::frequency_figures $f0 [dict get [::lengthsizer::power::steps \
        [synthetic [dict create $f0 [staircase 10.0 17.0 0.1]]]] steps $f0]]
    list [near [dict get $result psat_dbm] 17.0 1e-9] \
        [near [dict get $result pae_bo5_pct] [expr {(9.0 + 100.0*(0.0251189 - 0.00251189)/0.1)/2.0}] 1e-3] \
        [near [dict get $result pae_peak_pct] [expr {100.0*(0.0501187 - 0.00630957)/0.1}] 1e-3]
} -result {1 1 1}

# op1db: the gain is 10 dB to the fourth step and 9 dB at the top, so the
# 1 dB point is the top step, 17 dBm; with the top at 16.5 dBm (8.5 dB) it
# lies two thirds of the way from 14 dBm (10 dB) to 16.5 dBm, 15.667 dBm
test power-1.1 {the 1 dB compression point is interpolated on the gain} -body {
    lmap psat {17.0 16.5} {
        set result [::lengthsizer::power::frequency_figures $f0 [dict get [::lengthsizer::power::steps \
            [synthetic [dict create $f0 [staircase 10.0 $psat 0.1]]]] steps $f0]]
        format %.4f [dict get $result op1db_dbm]
    }
} -result {17.0000 15.6667}

test power-1.2 {a Psat 1 dB lower moves the back-off point down the PAE curve} -body {
    set high [::lengthsizer::power::frequency_figures $f0 [dict get [::lengthsizer::power::steps \
        [synthetic [dict create $f0 [staircase 10.0 17.0 0.1]]]] steps $f0]]
    set low [::lengthsizer::power::frequency_figures $f0 [dict get [::lengthsizer::power::steps \
        [synthetic [dict create $f0 [staircase 10.0 16.0 0.1]]]] steps $f0]]
    list [near [expr {[dict get $high psat_dbm] - [dict get $low psat_dbm]}] 1.0 1e-9] \
        [expr {[dict get $low pae_bo5_pct] < [dict get $high pae_bo5_pct]}]
} -result {1 1}

# BAND
# Each minimum row takes the least of the three frequencies and vce_peak_v
# the greatest, with the worst frequency first and then last
test power-2.0 {the band takes the least Psat and PAE and the greatest Vce, worst frequency first} -body {
    set figures [dict create \
        24.25e9 {psat_dbm 15.0 pae_peak_pct 14.0 pae_bo5_pct 9.0 vce_peak_v 4.1 op1db_dbm 1 gain_low_db 1} \
        26.5e9 {psat_dbm 17.0 pae_peak_pct 20.0 pae_bo5_pct 12.0 vce_peak_v 3.5 op1db_dbm 16 gain_low_db 12} \
        27.5e9 {psat_dbm 16.0 pae_peak_pct 18.0 pae_bo5_pct 11.0 vce_peak_v 3.9 op1db_dbm 2 gain_low_db 2}]
    ::lengthsizer::power::band $figures $f0
} -result {psat_dbm 15.0 pae_peak_pct 14.0 pae_bo5_pct 9.0 vce_peak_v 4.1 op1db_dbm 16 gain_low_db 12}

test power-2.1 {the band takes the least Psat and PAE and the greatest Vce, worst frequency last} -body {
    set figures [dict create \
        24.25e9 {psat_dbm 16.0 pae_peak_pct 18.0 pae_bo5_pct 11.0 vce_peak_v 3.9 op1db_dbm 1 gain_low_db 1} \
        26.5e9 {psat_dbm 17.0 pae_peak_pct 20.0 pae_bo5_pct 12.0 vce_peak_v 3.5 op1db_dbm 16 gain_low_db 12} \
        27.5e9 {psat_dbm 15.0 pae_peak_pct 14.0 pae_bo5_pct 9.0 vce_peak_v 4.1 op1db_dbm 2 gain_low_db 2}]
    ::lengthsizer::power::band $figures $f0
} -result {psat_dbm 15.0 pae_peak_pct 14.0 pae_bo5_pct 9.0 vce_peak_v 4.1 op1db_dbm 16 gain_low_db 12}

test power-2.2 {a band without f0 fails} -body {
    ::lengthsizer::power::band [dict create 24.25e9 {psat_dbm 1 pae_peak_pct 1 pae_bo5_pct 1 vce_peak_v 1}] $f0
} -returnCodes error -match glob -result {*no staircase at f0*}

# CHECKS OF A STEP
test power-3.0 {a step whose fundamental moves 0.049 dB between its windows passes} -body {
    set steps [dict create $f0 [staircase 10.0 17.0 0.1]]
    set result [::lengthsizer::power::frequency_figures $f0 \
        [dict get [::lengthsizer::power::steps [synthetic $steps 2.145 {3 0.049}]] steps $f0]]
    near [dict get $result psat_dbm] 17.0 1e-9
} -result 1

test power-3.1 {a step whose fundamental moves 0.051 dB between its windows fails the run} -body {
    set steps [dict create $f0 [staircase 10.0 17.0 0.1]]
    ::lengthsizer::power::frequency_figures $f0 [dict get [::lengthsizer::power::steps [synthetic $steps 2.145 {3 0.051}]] steps $f0]
} -returnCodes error -match glob -result {*step 3 at 4 dBm moved 0.051 dB*}

test power-3.2 {a line 30.1 dB below the fundamental passes, 29.9 dB fails} -body {
    set steps [dict create $f0 [staircase 10.0 17.0 0.1]]
    list [catch {::lengthsizer::power::frequency_figures $f0 \
            [dict get [::lengthsizer::power::steps [synthetic $steps 2.145 {} 30.1]] steps $f0]}] \
        [catch {::lengthsizer::power::frequency_figures $f0 \
            [dict get [::lengthsizer::power::steps [synthetic $steps 2.145 {} 29.9]] steps $f0]} message] \
        [string match {*within 30*} $message]
} -result {0 1 1}

test power-3.3 {a staircase that starts above Psat - 5 dB fails} -body {
    set list [lmap step [staircase 10.0 17.0 0.1] {lreplace $step 1 1 0.02}]
    ::lengthsizer::power::frequency_figures $f0 [dict get [::lengthsizer::power::steps \
        [synthetic [dict create $f0 $list]]] steps $f0]
} -returnCodes error -match glob -result {*starts above Psat - 5 dB*}

# GARBLED AND MISSING INPUT
test power-4.0 {a garbled pwr_ line fails} -body {
    ::lengthsizer::power::steps "pwr_quiescent 2.1\npwr_codes 10 1\npwr_steps 5\npwr_level 2.65e10 0 -10 0.01"
} -returnCodes error -match glob -result {*cannot read*}

test power-4.1 {a log without the quiescent point fails} -body {
    ::lengthsizer::power::steps [regsub -line {^pwr_quiescent.*$} \
        [synthetic [dict create $f0 [staircase 10.0 17.0 0.1]]] {}]
} -returnCodes error -match glob -result {*no quiescent point, codes or step count*}

test power-4.2 {a staircase with a step missing fails} -body {
    ::lengthsizer::power::steps [synthetic [dict create $f0 [lrange [staircase 10.0 17.0 0.1] 0 end-1]]]
} -returnCodes error -match glob -result {*has 4 steps, not 5*}

test power-4.3 {a figure printed as nan fails} -body {
    ::lengthsizer::power::steps [string map {{ 60.0 } { nan }} [synthetic [dict create $f0 [staircase 10.0 17.0 0.1]]]]
} -returnCodes error -match glob -result {*not a number*}

# THE DECK ON RESISTORS
# The 6.02 dB pad is matched, so the load takes a quarter of the available
# power at every step. The supplies draw 3.3^2/33 + 3.3^2/3k from vcc and
# the 10 uA of iref from vdd_lv, 0.33364 W.
# The trim table holds code 1 for a run at TEMP and 3.3 V, so that the
# deck searches codes 0 to 2; every code gives the pad the same figures, all
# under the psat row, and the tie goes to code 0. EDIT maps the deck's text.
proc pad_log {name {temp 27} {edit {}}} {
    set sizes [dict create spec.f0 26.5e9 spec.f_low 24.25e9 spec.f_high 27.5e9 \
        bias.carrier_code 10 bias.peaking_code 1 bias.code_max 15 bias.iref 10e-6]
    set trim [::lengthsizer::power::read_trim [::lengthsizer::power::trim_csv [list [dict create \
        corner run temp_c $temp vdd_v 3.3 vdd_lv_v 1.2 code 1 psat_dbm 2 pae_bo5_pct 1 search_temp_c 27 \
        search_vdd_v 3.3 search_vdd_lv_v 1.2 psat_min_dbm 13 staircases 1 scores 1:2:1]]] 15]
    set folder [scratch power_$name$temp]
    set text [string map $edit [::lengthsizer::power::dpa_pwr $sizes "power.test" $trim {v(rfout) v(rfin)}]]
    set deck [::lengthsizer::characterise::deck $text ".param vdd=3.3 vdd_lv=1.2\n.temp $temp" \
        [list [file join $::root tests cases power $name.spice]]]
    write_file [file join $folder dpa_pwr.sp] "$deck\n"
    ::lengthsizer::ngspice::run $folder dpa_pwr.sp
}

test power-5.0 {Fourier and power arithmetic on a resistive pad against the hand calculation} -body {
    set run [::lengthsizer::power::steps [pad_log pad]]
    set first [lindex [dict get $run steps 2.65e+10] 0]
    set top [lindex [dict get $run steps 2.65e+10] end]
    set available [expr {1e-3*10.0**([lindex $::lengthsizer::power::levels 0]/10.0)}]
    set full [expr {1e-3*10.0**([lindex $::lengthsizer::power::levels end]/10.0)}]
    list [near [dict get $first p2] [expr {$available/4.0}] [expr {1e-3*$available}]] \
        [near [dict get $top p2] [expr {$full/4.0}] [expr {1e-3*$full}]] \
        [near [dict get $first pdc] [expr {3.3*3.3/33.0 + 3.3*3.3/3000.0 + 1.2*1e-5}] 1e-6] \
        [expr {[dict get $first ratio] > 60.0}]
} -result {1 1 1 1}

# 0.175/2 of the fundamental is 21.2 dB down
test power-5.1 {a line at f/2 21 dB down fails the run} -body {
    ::lengthsizer::power::figures [pad_log subharmonic] 26.5e9
} -returnCodes error -match glob -result {*holds a line 2?.? dB below the fundamental*}

# TEMPERATURE OF THE SEARCH (design review finding 24)
# At .temp 85 the deck's search must run at 27 C and its staircases at
# 85 C. ngspice's reset brings the deck's .temp back while alterparam
# values persist, so a deck without 'option temp=27' after its resets
# searches at 85 C, and the run fails.
test power-6.0 {at .temp 85 the search runs at 27 C and the staircases at 85 C} -body {
    set run [::lengthsizer::power::steps [pad_log pad 85]]
    list [lsort -unique [lmap {code conditions} [dict get $run search_temps] {lindex $conditions 0}]] \
        [lsort -unique [lmap {frequency conditions} [dict get $run hold_temps] {lindex $conditions 0}]] \
        [dict get [::lengthsizer::power::figures [pad_log pad 85] 26.5e9] trim_code]
} -result {27 85 0}

test power-6.1 {a deck without 'option temp=27' after its resets searches at 85 C and fails} -body {
    ::lengthsizer::power::figures [pad_log pad 85 [list "option temp=27\n" ""]] 26.5e9
} -returnCodes error -match glob -result {*search at code 0 ran at 85 C and Vcc 3.3 V, not 27 C*}

test power-6.2 {a run at a temperature that the trim table does not hold fails} -body {
    ::lengthsizer::power::figures [pad_log pad 85 [list "abs(tc - (85))" "abs(tc - (86))"]] 26.5e9
} -returnCodes error -match glob -result {*holds no code for a run at 85 C*}

# The deck takes a row within 0.5 C and 1 mV of the run: a row at 85.4 C
# finds a run at 85 C, one at 85.6 C does not
test power-6.3 {the trim table's row is found within 0.5 C and missed just past it} -body {
    list [dict get [::lengthsizer::power::figures [pad_log pad 85 [list "abs(tc - (85))" "abs(tc - (85.4))"]] \
            26.5e9] trim_code] \
        [catch {::lengthsizer::power::figures [pad_log pad 85 [list "abs(tc - (85))" "abs(tc - (85.6))"]] \
            26.5e9} message] [string match {*holds no code*} $message]
} -result {0 1 1}

cleanupTests
