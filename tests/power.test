source [file join [file dirname [info script]] common.tcl]

set f0 26.5e9
set frequencies {24.25e9 26.5e9 27.5e9}
set levels {-20 -8 -6 -4 -2 0 2 4 6 8}

# A log of pwr_ lines. STEPS is a dict of frequency to a list of
# {pin pout pdc ?vcb?} in dBm, W, W and V (see step_line); both windows
# take pout unless MOVE (dB) is given for a step index, and every line sits
# RATIO dB down.
proc synthetic {steps {quiescent 2.145} {move {}} {ratio 60.0} {vce 3.0}} {
    set count [llength [lindex [dict values $steps] 0]]
    set lines [list "pwr_quiescent $quiescent" "pwr_codes 10 1" "pwr_steps $count"]
    dict for {frequency list} $steps {
        set k 0
        foreach step $list {
            lassign $step pin pout pdc vcb
            if {$vcb eq ""} {
                set vcb 3.0
            }
            set first $pout
            if {[dict exists $move $k]} {
                set first [expr {$pout/10.0**([dict get $move $k]/10.0)}]
            }
            lappend lines [step_line pwr_level $frequency $k $pin $first $pout $ratio $pdc 2.14 $vcb $vce]
            incr k
        }
    }
    join $lines \n
}

# A staircase at the levels above: gain G dB below the top step, PSAT dBm
# at the top step, a fixed supply power and, where VCBS is given, each
# step's greatest Vcb
proc staircase {gain psat pdc {vcbs {}}} {
    set list {}
    set levels $::levels
    set top [lindex $levels end]
    set k 0
    foreach pin $levels {
        set pout_dbm [expr {$pin == $top ? $psat : $pin + $gain}]
        lappend list [list $pin [expr {1e-3*10.0**($pout_dbm/10.0)}] $pdc [lindex $vcbs $k]]
        incr k
    }
    return $list
}

proc one {list} {
    ::lengthsizer::power::frequency_figures $::f0 [dict get [::lengthsizer::power::steps \
        [synthetic [dict create $::f0 $list]]] steps $::f0]
}

# ARITHMETIC
# Hand calculation at one frequency: the levels -20, -8 to 8 dBm in
# 2 dB steps with 10 dB of gain give -10, 2 to 16 dBm, and the top step
# 18 dBm. Psat is 18 dBm and the back-off point 13 dBm lies halfway
# between 12 and 14 dBm. PAE of a step is (Pout - Pin)/Pdc: at 12 dBm out
# (15.85 mW, 1.585 mW in, 0.1 W) 14.26 %, at 14 dBm out (25.12 mW,
# 2.512 mW in) 22.61 %, so 18.44 % halfway. The peak is at the top step,
# (63.10 mW - 6.310 mW)/0.1 W = 56.79 %.
test power-1.0 {psat, PAE peak and PAE at Psat - 5 dB against the hand calculation} -body {
    set result [one [staircase 10.0 18.0 0.1]]
    list [near [dict get $result psat_dbm] 18.0 1e-9] \
        [near [dict get $result pae_bo5_pct] [expr {100.0*((0.0158489 - 0.00158489) + (0.0251189 - 0.00251189))/0.2}] 1e-3] \
        [near [dict get $result pae_peak_pct] [expr {100.0*(0.0630957 - 0.00630957)/0.1}] 1e-3] \
        [near [dict get $result backoff_pin_dbm] 3.0 1e-9]
} -result {1 1 1 1}

# op1db: the gain is 10 dB to the ninth step and 9 dB at the top, so the
# 1 dB point is the top step, 17 dBm; with the top at 16.5 dBm (8.5 dB) it
# lies two thirds of the way from 16 dBm (10 dB) to 16.5 dBm, 16.333 dBm
test power-1.1 {the 1 dB compression point is interpolated on the gain} -body {
    lmap psat {17.0 16.5} {
        format %.4f [dict get [one [staircase 10.0 $psat 0.1]] op1db_dbm]
    }
} -result {17.0000 16.3333}

test power-1.2 {a Psat 1 dB lower moves the back-off point down the PAE curve} -body {
    set high [one [staircase 10.0 17.0 0.1]]
    set low [one [staircase 10.0 16.0 0.1]]
    list [near [expr {[dict get $high psat_dbm] - [dict get $low psat_dbm]}] 1.0 1e-9] \
        [expr {[dict get $low pae_bo5_pct] < [dict get $high pae_bo5_pct]}]
} -result {1 1}

# BAND
# Each minimum row takes the least of the three frequencies and vce_peak_v
# the greatest, with the worst frequency first and then last
# the Doherty action figures of each frequency; the band takes the least
# trough, the greatest dip and the rest at f0
set action_low {trough_bo_v 0.40 share_bo_pct 11.0 share_psat_pct 21.0 swing_psat_v 2.1 load_psat_ohm 41.0 pae_dip_pts 2.0}
set action_f0 {trough_bo_v 0.70 share_bo_pct 15.0 share_psat_pct 30.0 swing_psat_v 2.4 load_psat_ohm 55.0 pae_dip_pts 0.0}
set action_high {trough_bo_v 0.60 share_bo_pct 12.0 share_psat_pct 22.0 swing_psat_v 2.2 load_psat_ohm 42.0 pae_dip_pts 1.0}

test power-2.0 {the band takes the least Psat, PAE and trough and the greatest Vce and dip, worst frequency first} -body {
    set figures [dict create \
        24.25e9 [dict merge {psat_dbm 15.0 pae_peak_pct 14.0 pae_bo5_pct 9.0 vce_peak_v 4.1 op1db_dbm 1 gain_low_db 1} $action_low] \
        26.5e9 [dict merge {psat_dbm 17.0 pae_peak_pct 20.0 pae_bo5_pct 12.0 vce_peak_v 3.5 op1db_dbm 16 gain_low_db 12} $action_f0] \
        27.5e9 [dict merge {psat_dbm 16.0 pae_peak_pct 18.0 pae_bo5_pct 11.0 vce_peak_v 3.9 op1db_dbm 2 gain_low_db 2} $action_high]]
    ::lengthsizer::power::band $figures $f0
} -result {psat_dbm 15.0 pae_peak_pct 14.0 pae_bo5_pct 9.0 vce_peak_v 4.1 trough_bo_v 0.4 pae_dip_pts 2.0 op1db_dbm 16 gain_low_db 12 share_bo_pct 15.0 share_psat_pct 30.0 swing_psat_v 2.4 load_psat_ohm 55.0}

test power-2.1 {the band takes the least Psat, PAE and trough and the greatest Vce and dip, worst frequency last} -body {
    set figures [dict create \
        24.25e9 [dict merge {psat_dbm 16.0 pae_peak_pct 18.0 pae_bo5_pct 11.0 vce_peak_v 3.9 op1db_dbm 1 gain_low_db 1} $action_high] \
        26.5e9 [dict merge {psat_dbm 17.0 pae_peak_pct 20.0 pae_bo5_pct 12.0 vce_peak_v 3.5 op1db_dbm 16 gain_low_db 12} $action_f0] \
        27.5e9 [dict merge {psat_dbm 15.0 pae_peak_pct 14.0 pae_bo5_pct 9.0 vce_peak_v 4.1 op1db_dbm 2 gain_low_db 2} $action_low]]
    ::lengthsizer::power::band $figures $f0
} -result {psat_dbm 15.0 pae_peak_pct 14.0 pae_bo5_pct 9.0 vce_peak_v 4.1 trough_bo_v 0.4 pae_dip_pts 2.0 op1db_dbm 16 gain_low_db 12 share_bo_pct 15.0 share_psat_pct 30.0 swing_psat_v 2.4 load_psat_ohm 55.0}

test power-2.2 {a band without f0 fails} -body {
    ::lengthsizer::power::band [dict create 24.25e9 [dict merge {psat_dbm 1 pae_peak_pct 1 pae_bo5_pct 1 vce_peak_v 1} $action_low]] $f0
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
} -returnCodes error -match glob -result {*step 3 at -4 dBm moved 0.051 dB*}

test power-3.2 {a line 30.1 dB below the fundamental passes, 29.9 dB fails} -body {
    set steps [dict create $f0 [staircase 10.0 17.0 0.1]]
    list [catch {::lengthsizer::power::frequency_figures $f0 \
            [dict get [::lengthsizer::power::steps [synthetic $steps 2.145 {} 30.1]] steps $f0]}] \
        [catch {::lengthsizer::power::frequency_figures $f0 \
            [dict get [::lengthsizer::power::steps [synthetic $steps 2.145 {} 29.9]] steps $f0]} message] \
        [string match {*within 30*} $message]
} -result {0 1 1}

test power-3.3 {a staircase that starts above Psat - 5 dB fails} -body {
    one [lmap step [staircase 10.0 17.0 0.1] {lreplace $step 1 1 0.02}]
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
    set text [synthetic [dict create $f0 [staircase 10.0 17.0 0.1]]]
    ::lengthsizer::power::steps [join [lrange [split $text \n] 0 end-1] \n]
} -returnCodes error -match glob -result {*has 9 steps, not 10*}

test power-4.3 {a figure printed as nan fails} -body {
    ::lengthsizer::power::steps [string map {{ 60.0 } { nan }} [synthetic [dict create $f0 [staircase 10.0 17.0 0.1]]]]
} -returnCodes error -match glob -result {*not a number*}

test power-4.4 {a step line with a device group's figures cut off fails} -body {
    ::lengthsizer::power::steps [regsub -line { 0.03 0.01 1.2$} [synthetic [dict create $f0 [staircase 10.0 17.0 0.1]]] {}]
} -returnCodes error -match glob -result {*cannot read*}

# USABLE DRIVE
# Vcb of each step: 3.0 V up to the top step, whose value decides
proc top_vcb {value} {
    lreplace [lrepeat 10 3.0] end end $value
}

test power-7.0 {a top step at 3.799 V is usable, one at 3.801 V is past the crossing} -body {
    set inside [one [staircase 10.0 17.0 0.1 [top_vcb 3.799]]]
    set past [one [staircase 10.0 17.0 0.1 [top_vcb 3.801]]]
    list [dict get $inside cross_pin_dbm] [dict get $inside usable] [near [dict get $inside psat_dbm] 17.0 1e-9] \
        [format %.4f [dict get $past cross_pin_dbm]] [dict get $past usable] [expr {[dict get $past psat_dbm] < 17.0}]
} -result {{} 10 1 7.9975 9 1}

# The greatest Vcb of a step is taken over the four device groups: 4.2 V
# on the carrier CB device or on the peaking CE device at the fourth step
# gives the same crossing, with the other groups at 1 V
test power-7.1 {the greatest Vcb is taken over the device groups, the high one first and last} -body {
    lmap high {carrier_cb peaking_ce} {
        set vcbs [lrepeat 10 [dict create carrier_cb 3.4 carrier_ce 1.0 peaking_cb 1.0 peaking_ce 1.0]]
        set vcbs [lreplace $vcbs 3 3 [dict create carrier_cb 1.0 carrier_ce 1.0 peaking_cb 1.0 peaking_ce 1.0 $high 4.2]]
        set vcbs [lreplace $vcbs 2 2 [dict create carrier_cb 1.0 carrier_ce 1.0 peaking_cb 1.0 peaking_ce 3.4]]
        format %.3f [dict get [one [staircase 10.0 17.0 0.1 $vcbs]] cross_pin_dbm]
    }
} -result {-5.000 -5.000}

test power-7.2 {the greatest of unequal group voltages, in both orders} -body {
    list [::lengthsizer::power::greatest {carrier_cb 3.9 peaking_cb 3.7}] \
        [::lengthsizer::power::greatest {carrier_cb 3.7 peaking_cb 3.9}] \
        [catch {::lengthsizer::power::greatest {}}]
} -result {{carrier_cb 3.9} {peaking_cb 3.9} 1}

# Hand calculation: Vcb 3.4 V at 0 dBm in and 4.2 V at 2 dBm in puts the
# crossing halfway, at 1 dBm in, and with 10 dB of gain at 11 dBm out, so
# Psat is 11 dBm. The steps are 2 dB apart, so the crossing is a coarse
# one. The back-off point 6 dBm out is the step at -4 dBm in. The PAE at
# the crossing is the mean of those at 10 and 12 dBm out, (9 + 14.26)/2 %.
# vce_peak takes the usable part alone: the greatest Vce is 3 V up to
# 0 dBm in and 6 V from 2 dBm in, so 4.5 V at the crossing, and the 6 V
# past it is not read.
test power-7.3 {an interpolated crossing against the hand calculation} -body {
    set vcbs {3.0 3.0 3.1 3.2 3.3 3.4 4.2 4.5 4.8 5.0}
    set list [staircase 10.0 17.0 0.1 $vcbs]
    set text [synthetic [dict create $f0 $list]]
    set lines [split $text \n]
    set lines [lmap line $lines {
        if {[regexp {^pwr_level \S+ ([6-9]) } $line]} {string map {{ 3.0 } { 6.0 }} $line} else {set line}
    }]
    set result [::lengthsizer::power::frequency_figures $f0 [dict get [::lengthsizer::power::steps [join $lines \n]] steps $f0]]
    list [format %.4f [dict get $result cross_pin_dbm]] [format %.4f [dict get $result cross_pout_dbm]] \
        [format %.4f [dict get $result psat_dbm]] [dict get $result cross_fine] \
        [format %.4f [dict get $result backoff_pin_dbm]] \
        [near [dict get $result pae_peak_pct] [expr {(9.0 + 100.0*(0.0158489 - 0.00158489)/0.1)/2.0}] 1e-3] \
        [format %.3f [dict get $result vce_peak_v]]
} -result {1.0000 11.0000 11.0000 0 -4.0000 1 4.500}

test power-7.4 {a staircase whose crossing never comes reads every step and says so} -body {
    set list [staircase 10.0 17.0 0.1]
    set figures [one $list]
    set text [synthetic [dict create $f0 $list]]
    list [dict get $figures cross_pin_dbm] [dict get $figures usable] \
        [string match {*usable up to the top step, which stays within the limit*} \
            [lindex [::lengthsizer::power::action_lines $f0 [dict get [::lengthsizer::power::steps $text] steps $f0]] 0]]
} -result {{} 10 1}

test power-7.5 {a staircase past 3.8 V at its first step has no usable part and fails} -body {
    one [staircase 10.0 17.0 0.1 [lrepeat 10 3.81]]
} -returnCodes error -match glob -result {*first step at -20 dBm already has 3.810 V*no usable part*}

# A crossing between 1 dB steps is a fine one, and so is one between steps
# 1.009 dB apart, as the drives read back from the source may be; 1.011 dB
# is coarse, and so are 2 dB
test power-7.6 {a crossing between steps 1 dB apart is fine, 1.011 and 2 dB apart coarse} -body {
    set fine {}
    foreach {levels high} {{-20 -5 -4 0 1 2 3 4} 4 {-20 -5 -4 0 1 2 3 4} 3 {-20 -5 -4 0 1.009 2 3 4} 4
            {-20 -5 -4 0 1.011 2 3 4} 4} {
        set list {}
        set k 0
        foreach pin $levels {
            lappend list [list $pin [expr {1e-3*10.0**(($pin + 10.0)/10.0)}] 0.1 [expr {$k >= $high ? 4.0 : 3.0}]]
            incr k
        }
        lappend fine [dict get [one $list] cross_fine]
    }
    set fine
} -result {1 0 1 0}

# STAIRCASE OF A RUN
# Crossing at 2 dBm and back-off at -3.6 dBm: the pair -4.1 and -3.1 dBm
# and the steps 0 to 4 dBm. A back-off point at -1 dBm would bring its pair
# within 1 dB of the crossing's steps, so the pair continues them down to
# -2 and -1 dBm. A run without a crossing takes its top step at 8 dBm.
test power-8.0 {the staircase of a run around its crossing and its back-off point} -body {
    list [::lengthsizer::power::window_levels 2.0 -3.6] [::lengthsizer::power::window_levels 2.0 -1.0] \
        [::lengthsizer::power::window_levels none -5.0]
} -result {{-20.00 -4.10 -3.10 0.00 1.00 2.00 3.00 4.00} {-20.00 -2.00 -1.00 0.00 1.00 2.00 3.00 4.00} {-20.00 -5.50 -4.50 4.00 5.00 6.00 7.00 8.00}}

test power-8.1 {the wide steps join a run's staircase where they lie 0.25 dB or more from its steps} -body {
    list [::lengthsizer::power::window_levels 2.1 -3.6 {-8 -4 0 2 4 8}] \
        [llength [::lengthsizer::power::window_levels 2.1 -3.6 -3.36]] \
        [llength [::lengthsizer::power::window_levels 2.1 -3.6 -3.34]]
} -result {{-20.00 -8.00 -4.10 -3.10 0.10 1.10 2.10 3.10 4.10 8.00} 9 8}

test power-8.2 {a garbled crossing or back-off drive and a window below the first step fail} -body {
    list [catch {::lengthsizer::power::window_levels high -3.6} a] [string match {*crossing drive 'high'*} $a] \
        [catch {::lengthsizer::power::window_levels 2.0 {}} b] [string match {*back-off drive*} $b] \
        [catch {::lengthsizer::power::window_levels -17.0 -21.0} c] [string match {*does not lie above the first step*} $c]
} -result {1 1 1 1 1 1}

# A step 1 dB above the one before holds 2.0 ns, a larger one 3.0 ns, the
# first 1.2 ns and the second 4.5 ns; two staircases that share their timing take the longer
# hold wherever either needs it, in both orders
test power-8.3 {the holds of a staircase against the hand values, shared by two staircases} -body {
    set window [::lengthsizer::power::window_levels 2.0 -3.6]
    set other [::lengthsizer::power::window_levels 2.0 -1.0]
    list [lmap hold [::lengthsizer::power::holds [list $window]] {format %.1f [expr {$hold*1e9}]}] \
        [lmap hold [::lengthsizer::power::holds [list $other]] {format %.1f [expr {$hold*1e9}]}] \
        [lmap hold [::lengthsizer::power::holds [list $other $window]] {format %.1f [expr {$hold*1e9}]}] \
        [lmap hold [::lengthsizer::power::holds [list $window $other]] {format %.1f [expr {$hold*1e9}]}] \
        [catch {::lengthsizer::power::holds [list $window [lrange $window 0 end-1]]}]
} -result {{1.2 4.5 2.0 3.0 2.0 2.0 2.0 2.0} {1.2 4.5 2.0 2.0 2.0 2.0 2.0 2.0} {1.2 4.5 2.0 3.0 2.0 2.0 2.0 2.0} {1.2 4.5 2.0 3.0 2.0 2.0 2.0 2.0} 1}

# make power-corners gives each run's deck the wide steps too; a row whose
# search and own windows differ then runs one staircase, its own window
# with the wide steps and the search window's steps added, for both. Here
# the own window is 0.71, 1.71 and 4 to 8 dBm (no crossing), the wide steps
# add -7 to -1 and 2 dBm, and of the search window (-1.2, -0.2, 3.99 to
# 7.99 dBm) only -0.2 dBm lies 0.25 dB or more from every step before it.
test power-8.4 {with the wide steps a row's search and measuring staircases are one} -body {
    set trim [::lengthsizer::power::read_trim [::lengthsizer::power::trim_csv [list [trim_row hot 85 3.135 1 \
        search_cross_dbm 5.99 search_backoff_dbm -0.7 cross_dbm none backoff_dbm 1.21]]] 15]
    set wide $::lengthsizer::power::wide
    set search [lindex [::lengthsizer::power::row_levels $trim 1 $wide] 0]
    set hold [lindex [::lengthsizer::power::row_levels $trim 0 $wide] 0]
    list [expr {$search eq $hold}] $hold
} -result {1 {-20.00 -7.00 -4.00 -1.00 -0.20 0.71 1.71 2.00 4.00 5.00 6.00 7.00 8.00}}

# THE DECK ON RESISTORS
# The 6.02 dB pad is matched, so the load takes a quarter of the available
# power at every step. The supplies draw 3.3^2/33 + 3.3^2/3k from vcc and
# the 10 uA of iref from vdd_lv, 0.33364 W.
# The trim table holds code 1 for a run at TEMP and 3.3 V, so that the
# deck searches codes 0 to 2; every code gives the pad the same figures, all
# under the psat row, and the tie goes to code 0. The pad has no HBT, so
# the groups are probed across its resistors, all well under 3.8 V, and the
# carrier's current is the device current of the output shunt of 150 ohm,
# which a reset drops from the saved vectors as it drops an HBT's, and the
# peaking stage's that of the Vcc source. CROSS and BACKOFF place the
# staircases. EDIT maps the deck's text.
namespace eval ::pad {
    variable probes {
        groups {
            carrier_cb {v(rfin) 0 0}
            carrier_ce {v(rfout) 0 0}
            peaking_cb {v(xdut.cb) 0 0}
            peaking_ce {v(rfin) v(rfout) 0}
        }
        currents {carrier @r.xdut.SHUNT[i] peaking i(vcc)}
        swing v(rfout)
    }
}

proc pad_log {name {temp 27} {edit {}} {cross none} {backoff -10}} {
    set sizes [dict create spec.f0 26.5e9 spec.f_low 24.25e9 spec.f_high 27.5e9 \
        bias.carrier_code 10 bias.peaking_code 1 bias.code_max 15 bias.iref 10e-6]
    set trim [::lengthsizer::power::read_trim [::lengthsizer::power::trim_csv [list [trim_row run $temp 3.3 1 \
        psat_dbm 2 pae_bo5_pct 1 search_backoff_dbm -10 cross_dbm $cross backoff_dbm $backoff gain_db -6 \
        scores 1:2:1]]] 15]
    set folder [scratch power_$name$temp]
    set shunt [dict get {pad rout subharmonic rinner} $name]
    set probes [string map [list SHUNT $shunt] $::pad::probes]
    set text [string map $edit [::lengthsizer::power::dpa_pwr $sizes "power.test" $trim $probes]]
    set deck [::lengthsizer::characterise::deck $text ".param vdd=3.3 vdd_lv=1.2\n.temp $temp" \
        [list [file join $::root tests cases power $name.spice]]]
    write_file [file join $folder dpa_pwr.sp] "$deck\n"
    ::lengthsizer::ngspice::run $folder dpa_pwr.sp
}

# The drive of each step is read back from the source's amplitude, and the
# load takes a quarter of it. At 8 dBm (1.5887 V of open-circuit
# amplitude) the output swings a quarter of it, 0.397 V, the 150 ohm shunt
# carries 2.648 mA at the fundamental, so the swing over the current is
# 150 ohm, and the Vcc current, 0.1 A of DC, has a fundamental under 1e-4
# of it.
test power-5.0 {Fourier and power arithmetic on a resistive pad against the hand calculation} -body {
    set run [::lengthsizer::power::steps [pad_log pad]]
    set levels [::lengthsizer::power::window_levels none -10]
    set steps [dict get $run steps 2.65e+10]
    set first [lindex $steps 0]
    set top [lindex $steps end]
    set available [expr {1e-3*10.0**([lindex $levels 0]/10.0)}]
    set full [expr {1e-3*10.0**([lindex $levels end]/10.0)}]
    list [near [dict get $first p2] [expr {$available/4.0}] [expr {1e-3*$available}]] \
        [near [dict get $top p2] [expr {$full/4.0}] [expr {1e-3*$full}]] \
        [near [dict get $first pdc] [expr {3.3*3.3/33.0 + 3.3*3.3/3000.0 + 1.2*1e-5}] 1e-6] \
        [expr {[dict get $first ratio] > 60.0}] \
        [lmap step $steps {format %.2f [dict get $step pin]}] \
        [near [dict get $top swing] [expr {sqrt($full*8.0*50.0)/4.0}] 1e-3] \
        [near [dict get $top i_carrier] [expr {sqrt($full*8.0*50.0)/4.0/150.0}] 1e-5] \
        [expr {[dict get $top i_peaking] < 1e-5}]
} -result [list 1 1 1 1 {-20.00 -10.50 -9.50 4.00 5.00 6.00 7.00 8.00} 1 1 1]

# The pad's peaking CE group has rfin as collector and rfout as base. The
# matched input swings half the source's open-circuit amplitude and the
# output a quarter, in phase, so the greatest Vcb is a quarter of the
# amplitude, 0.397 V at 8 dBm (1.5887 V), and the greatest Vce the half
test power-5.2 {the greatest Vcb and Vce of a group against the hand calculation on the pad} -body {
    set top [lindex [dict get [::lengthsizer::power::steps [pad_log pad]] steps 2.65e+10] end]
    set amplitude [expr {2.0*sqrt(2.0*50.0*1e-3*10.0**0.8)}]
    list [near [dict get $top vcb peaking_ce] [expr {$amplitude/4.0}] 5e-3] \
        [near [dict get $top vce peaking_ce] [expr {$amplitude/2.0}] 5e-3]
} -result {1 1}

proc drives {staircases} {
    lsort -unique [lmap {where list} $staircases {
        lmap step $list {format %.2f [expr {round(100.0*[dict get $step pin])/100.0}]}
    }]
}

test power-5.3 {a run's staircases follow its row of the trim table} -body {
    set run [::lengthsizer::power::steps [pad_log pad 85 {} 2.0 -3.6]]
    list [drives [dict get $run steps]] [drives [dict get $run search]]
} -result {{{-20.00 -4.10 -3.10 0.00 1.00 2.00 3.00 4.00}} {{-20.00 -10.50 -9.50 4.00 5.00 6.00 7.00 8.00}}}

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

# At 27 C and 3.3 V the run has the search conditions, so the deck takes the
# chosen code's search staircase as its staircase at f0 and runs the other
# two; at 85 C it runs all three
test power-6.4 {a run at the search conditions measures f0 on its search staircase} -body {
    set here [pad_log pad 27]
    set hot [pad_log pad 85]
    set run [::lengthsizer::power::steps $here]
    list [regexp -all -line {^pwr_same 2.65e\+10 0$} $here] [regexp -all -line {^pwr_same} $hot] \
        [expr {[dict get $run steps 2.65e+10] eq [dict get $run search 0]}] \
        [lsort [dict keys [dict get [::lengthsizer::power::steps $hot] hold_temps]]]
} -result {1 0 1 {2.425e+10 2.65e+10 2.75e+10}}

test power-6.5 {a log that takes its f0 staircase from a code it did not search fails} -body {
    ::lengthsizer::power::steps [string map {{pwr_same 2.65e+10 0} {pwr_same 2.65e+10 5}} [pad_log pad 27]]
} -returnCodes error -match glob -result {*from a search at code 5 that it does not hold*}

test power-6.6 {a trim row at the search conditions with its own staircase is refused} -body {
    pad_log pad 27 {} 2.0 -3.6
} -returnCodes error -match glob -result {*runs at the search conditions with another staircase*}


# DOHERTY ACTION
# Hand calculation: steps at 0, 5, 10, 12, 14 and 15 dBm out, the last at
# Psat, and the back-off point at 10.5 dBm. The carrier trough there is a
# quarter of the way from 0.9 to 0.7 V, 0.85 V. The peaking shares are
# 0/10, 2/12, 5/20, 8/28, 15/40 and 24/54: 0, 16.67, 25, 28.57, 37.5 and
# 44.44 %, so 25 + (28.57 - 25)/4 = 25.89 % at back-off and 44.44 % at
# Psat, where the carrier swings 2.0 V on 30 mA, 66.67 ohm.
set pouts {0 5 10 12 14 15}
set ics {0.010 0.010 0.015 0.020 0.025 0.030}
set ips {0.0 0.002 0.005 0.008 0.015 0.024}
set swings {0.5 0.9 1.3 1.6 1.9 2.0}

proc rounded_action {figures} {
    lmap {name value} $figures {format %s=%.4g $name $value}
}

test power-9.0 {the Doherty action against the hand calculation} -body {
    rounded_action [::lengthsizer::power::action_figures $pouts {1.5 1.2 0.9 0.7 0.4 0.3} $ics $ips $swings \
        {1 5 10 15 20 22} 10.5]
} -result {trough_bo_v=0.85 share_bo_pct=25.89 share_psat_pct=44.44 swing_psat_v=2 load_psat_ohm=66.67 pae_dip_pts=0}

test power-9.1 {a trough lower before the back-off point than at it is the least} -body {
    dict get [::lengthsizer::power::action_figures $pouts {1.5 0.3 0.9 0.7 0.4 0.3} $ics $ips $swings \
        {1 5 10 15 20 22} 10.5] trough_bo_v
} -result 0.3

test power-9.2 {a trough past the back-off point does not count} -body {
    format %.4g [dict get [::lengthsizer::power::action_figures $pouts {1.5 1.2 0.9 0.7 0.1 0.1} $ics $ips $swings \
        {1 5 10 15 20 22} 10.5] trough_bo_v]
} -result 0.85

# the deepest dip: 15 between peaks of 20 and 25 is 5 points deep, and the
# same curve run backwards, 15 between 22 and 20, is 5 points too, against
# a shallower dip of 2 next to it
test power-9.3 {the PAE dip between two peaks, deep dip last} -body {
    format %.2f [dict get [::lengthsizer::power::action_figures $pouts {1 1 1 1 1 1} $ics $ips $swings \
        {5 20 18 15 22 25} 10.5] pae_dip_pts]
} -result 5.00

test power-9.4 {the PAE dip between two peaks, deep dip first} -body {
    format %.2f [dict get [::lengthsizer::power::action_figures $pouts {1 1 1 1 1 1} $ics $ips $swings \
        {5 22 15 18 20 10} 10.5] pae_dip_pts]
} -result 5.00

test power-9.5 {a PAE that only falls after its peak leaves no dip} -body {
    format %.2f [dict get [::lengthsizer::power::action_figures $pouts {1 1 1 1 1 1} $ics $ips $swings \
        {5 10 20 18 15 12} 10.5] pae_dip_pts]
} -result 0.00

test power-9.6 {a step with no collector current in either stage fails} -body {
    ::lengthsizer::power::action_figures $pouts {1 1 1 1 1 1} {0 0.01 0.01 0.01 0.01 0.01} {0 0 0 0 0 0} $swings \
        {1 2 3 4 5 6} 10.5
} -returnCodes error -match glob -result {*no collector current in either stage*}

test power-9.7 {a back-off point below the first step fails} -body {
    ::lengthsizer::power::action_figures $pouts {1 1 1 1 1 1} $ics $ips $swings {1 2 3 4 5 6} -1.0
} -returnCodes error -match glob -result {*back-off point at -1.00 dBm lies outside the usable steps*}

# the synthetic log's steps hold 0.8 V of trough, 30 and 10 mA and a 1.2 V
# swing: 25 % share and 40 ohm
test power-9.8 {the Doherty action of a whole staircase through frequency_figures} -body {
    set result [one [staircase 10.0 18.0 0.1]]
    list [dict get $result trough_bo_v] [format %.2f [dict get $result share_bo_pct]] \
        [format %.2f [dict get $result share_psat_pct]] [format %.1f [dict get $result load_psat_ohm]] \
        [dict get $result pae_dip_pts]
} -result {0.8 25.00 25.00 40.0 0.0}


# the plot's columns: the synthetic staircase's first step, -20 dBm in and
# -10 dBm out at 0.1 W of supply, PAE (0.1 mW - 0.01 mW)/0.1 W = 0.09 %,
# 30 and 10 mA and 1.2 V/30 mA = 40 ohm
test power-9.9 {the plot's columns of the staircase at f0} -body {
    set lines [::lengthsizer::power::action_data [synthetic [dict create $f0 [staircase 10.0 18.0 0.1]]] $f0 test]
    list [string match "# Generated by test*" [lindex $lines 0]] [lindex $lines 4] \
        [expr {[llength $lines] - 4 == [llength $::levels]}]
} -result {1 {-20.000 -10.000 0.090 30.000 10.000 40.00 1} 1}

test power-9.10 {a log with no staircase at f0 gives no plot} -body {
    ::lengthsizer::power::action_data [synthetic [dict create 24.25e9 [staircase 10.0 18.0 0.1]]] $f0 test
} -returnCodes error -match glob -result {*no staircase at f0*}

cleanupTests
