namespace eval ::lengthsizer::power {
    # Staircases of available input power, dBm. The first step gives the
    # small-signal gain. The tool's own staircases, whose crossing it does not
    # know beforehand, run the wide steps up to 8 dBm. signoff's deck runs a
    # window for each run from trim.csv: a pair of steps fine apart around the
    # back-off point, and steps fine apart from reach steps below the
    # crossing to reach steps above it.
    variable first_level -20
    variable wide {-7 -4 -1 2 5 8}
    variable fine 1.0                   ;# dB
    variable reach 2
    variable merge 0.25                 ;# dB, two steps closer than this are one

    # The first step also takes the PA from its operating point to steady
    # drive. Each step ends with two Fourier windows of whole cycles; an even
    # count of cycles holds f/2 and the other lines below whole too. After a
    # step the fundamental settles in two parts: the bias network within
    # about 2.5 ns, then the HBTs' self-heating with the kit's rth*cth of
    # about 5 ns, at some 0.02 dB a window (doc/power.md, section Settling).
    # With 1.8 ns the step to 0 dBm at slow_hot moved 0.13 dB and with
    # 2.4 ns hbt_wcs moved 0.052 dB, so the later steps are 3.0 ns. The
    # second step takes the PA from small signal to its back-off point, and
    # at slow_hot a step from -20 to 0.27 dBm moved 0.070 dB at 24.25 GHz in
    # 3.0 ns, so it takes entry_hold. A step at most fine above the one
    # before moves the bias a fifth as far and takes fine_hold.
    variable first_hold 1.2e-9
    variable entry_hold 4.5e-9
    variable hold 3.0e-9
    variable fine_hold 2.0e-9
    variable cycles 12
    variable step 1e-12
    # With 1 ps edges the step from 5 to 8 dBm stopped tt's search at code 7
    # 0.8 ns later on a time step too small in a carrier CE device; with
    # 20 ps edges the same deck ran.
    variable edge 20e-12

    # A step fails the run when its fundamental moves more than settle_limit
    # between the two windows, or when any line at a sixth of the drive
    # frequency that is no harmonic comes within line_limit of it
    variable settle_limit 0.05          ;# dB
    variable line_limit 30.0            ;# dB
    variable sixths {1 2 3 4 5 7 8 9 10 11}
    variable backoff 5.0                ;# dB below each frequency's Psat
    variable compression 1.0            ;# dB, op1db

    # HBT groups of the bench's line, each with its greatest Vcb and Vce; the
    # CB groups also give their lowest Vce
    variable groups {carrier_cb carrier_ce peaking_cb peaking_ce}
    variable lowest {carrier_cb peaking_cb}

    # Trim search: a code must beat the best one so far by more than tie
    # PAE points, so that a tie goes to the lower code. An analysis must
    # run within temp_tolerance of the temperature it is meant for, and
    # within supply_tolerance of its supplies.
    variable tie 0.1                    ;# % PAE
    variable temp_tolerance 0.01        ;# C
    variable supply_tolerance 1e-4      ;# V
    # the deck's trim table finds a run's row by its temperature and Vcc
    variable match_temp 0.5             ;# C
    variable match_vdd 1e-3             ;# V
}

# STAIRCASE
proc ::lengthsizer::power::level_end {holds k} {
    tcl::mathop::+ {*}[lrange $holds 0 $k]
}

# The hold of each step for the staircases SETS, which share their
# timing: first_hold for the first, entry_hold for the second, fine_hold
# where the step lies at most fine above the one before in every set, and
# hold elsewhere
proc ::lengthsizer::power::holds {sets} {
    variable first_hold
    variable entry_hold
    variable hold
    variable fine_hold
    variable fine
    set count [llength [lindex $sets 0]]
    set holds [list $first_hold]
    for {set k 1} {$k < $count} {incr k} {
        set here $fine_hold
        foreach levels $sets {
            if {[llength $levels] != $count} {
                error "power: staircases of [llength $levels] and $count steps cannot share their timing"
            }
            if {[lindex $levels $k] - [lindex $levels $k-1] > $fine + 1e-6} {
                set here $hold
            }
        }
        lappend holds [expr {$k == 1 ? $entry_hold : $here}]
    }
    return $holds
}

# The tool's own staircase: the first step and the wide steps
proc ::lengthsizer::power::wide_levels {} {
    variable first_level
    variable wide
    list $first_level {*}$wide
}

# signoff's staircase of a run whose crossing lies at CROSS and whose
# back-off point lies at BACKOFF, both in dBm of available power. Where the
# back-off pair would come within one fine step of the crossing's steps, it
# continues them downward. A run with no crossing ("" or none) takes its
# top step at the wide staircase's top. EXTRA steps are added where they lie
# at least merge from every step of the window.
proc ::lengthsizer::power::window_levels {cross backoff {extra {}}} {
    variable first_level
    variable wide
    variable fine
    variable reach
    variable merge
    if {$cross ni {"" none} && ![string is double -strict $cross]} {
        error "power: the crossing drive '$cross' is not a number"
    }
    if {![string is double -strict $backoff]} {
        error "power: the back-off drive '$backoff' is not a number"
    }
    if {$cross in {"" none}} {
        set cross [expr {[lindex $wide end] - $reach*$fine}]
    }
    set steps {}
    for {set k -$reach} {$k <= $reach} {incr k} {
        lappend steps [expr {$cross + $k*$fine}]
    }
    set low [lindex $steps 0]
    set pair [list [expr {$backoff - $fine/2.0}] [expr {$backoff + $fine/2.0}]]
    if {[lindex $pair 1] > $low - $fine} {
        set pair [list [expr {$low - 2.0*$fine}] [expr {$low - $fine}]]
    }
    set kept [concat $pair $steps]
    foreach level $extra {
        if {[lsearch -exact [lmap step $kept {expr {abs($step - $level) < $merge}}] 1] < 0} {
            lappend kept $level
        }
    }
    set kept [lmap level [lsort -real $kept] {format %.2f $level}]
    if {[lindex $kept 0] <= $first_level} {
        error [format "power: a window from %.2f dBm does not lie above the first step at %g dBm" \
            [lindex $kept 0] $first_level]
    }
    list [format %.2f $first_level] {*}$kept
}

# Deck parameters pin0.. of the levels and amp0.. of the source's
# open-circuit amplitude, and the PWL that steps through them with edges
# at the ends of HOLDS; alterparam on pin0.. and a reset change the
# staircase
proc ::lengthsizer::power::staircase_lines {levels holds} {
    variable edge
    set count [llength $levels]
    set pins {}
    set amps {}
    for {set k 0} {$k < $count} {incr k} {
        lappend pins "pin$k=[lindex $levels $k]"
        lappend amps "amp$k={2*sqrt(0.1*pow(10, pin$k/10))}"
    }
    set points [list 0 {{amp0}}]
    for {set k 0} {$k < $count} {incr k} {
        set end [level_end $holds $k]
        lappend points [format %.6g $end] "{amp$k}"
        if {$k + 1 < $count} {
            lappend points [format %.6g [expr {$end + $edge}]] "{amp[expr {$k + 1}]}"
        }
    }
    list ".param [join $pins { }]" ".param [join $amps { }]" "Vamp amp 0 pwl([join $points { }])"
}

# PROBES
# The PA's probes: each HBT group as {collector base emitter}, the
# collector current of each stage as the sum over its CB devices, and the
# carrier's collector for its swing
proc ::lengthsizer::power::probes {sizes} {
    set currents [dict create]
    foreach stage {carrier peaking} {
        set terms {}
        for {set k 1} {$k <= [dict get $sizes $stage.units]} {incr k} {
            lappend terms "@q.xdut.x$stage.xqcb$k.qnpn13g2\[ic\]"
        }
        dict set currents $stage [join $terms " + "]
    }
    dict create \
        groups {
            carrier_cb {v(xdut.col_c) v(xdut.cb) v(xdut.xcarrier.mid1)}
            carrier_ce {v(xdut.xcarrier.mid1) v(xdut.bias_c) 0}
            peaking_cb {v(xdut.col_p) v(xdut.cb) v(xdut.xpeaking.mid1)}
            peaking_ce {v(xdut.xpeaking.mid1) v(xdut.bias_p) 0}
        } \
        currents $currents swing v(xdut.col_c)
}

# The save line of a transient: every vector that its lines read. A
# reset drops the saves before it, after which a device's current such as
# @q...[ic] reads as one number and every node is kept, so the line goes in
# front of every transient.
proc ::lengthsizer::power::save_line {probes} {
    variable groups
    set terms [list v(rfout) v(amp) v(tsense) v(vcc) v(vdd_lv) i(vcc) i(vlv) v(xdut.cb) [dict get $probes swing]]
    foreach group $groups {
        lappend terms {*}[dict get $probes groups $group]
    }
    foreach stage {carrier peaking} {
        lappend terms [dict get $probes currents $stage]
    }
    set vectors {}
    foreach term $terms {
        foreach vector [regexp -all -inline {[vi]\([^()]+\)|@[^\s+()]+\[[a-z]+\]} $term] {
            if {$vector ni $vectors} {
                lappend vectors $vector
            }
        }
    }
    return "save [join $vectors { }]"
}

# STEPS
# Control lines for one staircase with the step holds HOLDS at FREQUENCY:
# the transient, the temperature and Vcc it ran at as a TEMP line, then for each
# step one HEAD line: its drive from the source's amplitude, the fundamental
# over its two last windows, the strongest line at sixths of f over both,
# the supply power over the last window, the CB base, the greatest Vcb and
# Vce of each group over the second half of the step and the lowest Vce of
# each CB group, and the fundamental collector current of each stage and
# the carrier's fundamental swing over the last window. With SCORE the
# steps' Pout (dBm), PAE (%) and greatest Vcb are also kept in pouts, paes
# and vcbs.
proc ::lengthsizer::power::sweep_lines {frequency holds probes head temp {score 0}} {
    variable cycles
    variable step
    variable sixths
    variable groups
    variable lowest
    set f [format %.6g $frequency]
    set window [format %.9g [expr {$cycles/$frequency}]]
    set count [llength $holds]
    set stop [level_end $holds [expr {$count - 1}]]
    set lines [list \
        [save_line $probes] \
        "tran [format %g $step] [format %.6g $stop] 0 [format %g $step]" \
        "let tsense0 = v(tsense)\[0\]" \
        "let vcc0 = v(vcc)\[0\]" \
        "echo \"$temp \$&tsense0 \$&vcc0\""]
    foreach group $groups {
        lassign [dict get $probes groups $group] collector base emitter
        lappend lines "let vcb_$group = $collector - $base" "let vce_$group = $collector - $emitter"
    }
    foreach stage {carrier peaking} {
        lappend lines "let ic_$stage = [dict get $probes currents $stage]" \
            "let icc_$stage = ic_$stage*cos(2*pi*$f*time)" "let ics_$stage = ic_$stage*sin(2*pi*$f*time)"
    }
    lappend lines \
        "let swc = [dict get $probes swing]*cos(2*pi*$f*time)" \
        "let sws = [dict get $probes swing]*sin(2*pi*$f*time)" \
        "let c1 = v(rfout)*cos(2*pi*$f*time)" \
        "let s1 = v(rfout)*sin(2*pi*$f*time)"
    foreach sixth $sixths {
        set fs [format %.6g [expr {$frequency*$sixth/6.0}]]
        lappend lines "let lc$sixth = v(rfout)*cos(2*pi*$fs*time)" "let ls$sixth = v(rfout)*sin(2*pi*$fs*time)"
    }
    if {$score} {
        lappend lines "let pouts = vector($count)" "let paes = vector($count)" "let vcbs = vector($count)"
    }
    for {set k 0} {$k < $count} {incr k} {
        set end [level_end $holds $k]
        set start [expr {$k == 0 ? 0.0 : [level_end $holds [expr {$k - 1}]]}]
        lassign [lmap time [list [expr {$end - 2.0*$window}] [expr {$end - $window}] $end \
            [expr {($start + $end)/2.0}]] {format %.9g $time}] t0 t1 t2 half
        lappend lines "" \
            "meas tran drive avg v(amp) from=$t1 to=$t2" \
            "let pin = 10*log10(2.5*drive^2)" \
            "meas tran a1 integ c1 from=$t0 to=$t1" "meas tran b1 integ s1 from=$t0 to=$t1" \
            "meas tran a2 integ c1 from=$t1 to=$t2" "meas tran b2 integ s1 from=$t1 to=$t2" \
            "let p1 = (2*sqrt(a1^2 + b1^2)/$window)^2/100" \
            "let p2 = (2*sqrt(a2^2 + b2^2)/$window)^2/100" \
            "let line = 0"
        foreach sixth $sixths {
            lappend lines \
                "meas tran la integ lc$sixth from=$t0 to=$t2" "meas tran lb integ ls$sixth from=$t0 to=$t2" \
                "let here = (la^2 + lb^2)/$window^2" \
                "let line = line + pos(here - line)*(here - line)"
        }
        lappend lines \
            "meas tran icc avg i(vcc) from=$t1 to=$t2" \
            "meas tran ilv avg i(vlv) from=$t1 to=$t2" \
            "meas tran cbv avg v(xdut.cb) from=$t1 to=$t2" \
            "let pdc = -(mean(v(vcc))*icc + mean(v(vdd_lv))*ilv)" \
            "let ratio = 10*log10(100*p2/(line + 1e-30))"
        set volts {}
        set vcb_terms {}
        set j 0
        foreach group $groups {
            lappend lines "meas tran vcb$j max vcb_$group from=$half to=$t2" \
                "meas tran vce$j max vce_$group from=$half to=$t2"
            lappend volts "\$&vcb$j" "\$&vce$j"
            lappend vcb_terms vcb$j
            if {$group in $lowest} {
                lappend lines "meas tran low$j min vce_$group from=$half to=$t2"
                lappend volts "\$&low$j"
            }
            incr j
        }
        foreach stage {carrier peaking} {
            lappend lines "meas tran ia integ icc_$stage from=$t1 to=$t2" "meas tran ib integ ics_$stage from=$t1 to=$t2" \
                "let i1_$stage = 2*sqrt(ia^2 + ib^2)/$window"
        }
        lappend lines "meas tran va integ swc from=$t1 to=$t2" "meas tran vb integ sws from=$t1 to=$t2" \
            "let v1 = 2*sqrt(va^2 + vb^2)/$window" \
            "echo \"$head $k \$&pin \$&p1 \$&p2 \$&ratio \$&pdc \$&cbv [join $volts { }] \$&i1_carrier \$&i1_peaking \$&v1\""
        if {$score} {
            lappend lines "let pouts\[$k\] = 10*log10(p2/1e-3)" \
                "let paes\[$k\] = 100*(p2 - 1e-3*10^(pin/10))/pdc" \
                {*}[::lengthsizer::bench::extreme_lines vcb_top greatest $vcb_terms] \
                "let vcbs\[$k\] = vcb_top"
        }
    }
    return $lines
}

# The score of the staircase just run, kept in the const plot when it beats
# the best so far, by the rule of choose: a code that meets psat_min beats
# one that does not; between two that do, the PAE at Psat - 5 dB decides,
# and between two that do not, Psat; the later (higher) code must be
# better by more than tie. Only the usable part counts: the steps before
# the first whose greatest Vcb passes the limit, and the point where it
# reaches the limit, interpolated on the Pin axis. It is printed as a
# pwr_score line.
proc ::lengthsizer::power::score_lines {psat_min count} {
    variable backoff
    variable tie
    set limit [format %g $::lengthsizer::loadline::bvcbo]
    list \
        "let at = -1" \
        "let ix = 0" \
        "while ix < $count" \
        "  if at < 0 & vcbs\[ix\] > $limit" \
        "    let at = ix" \
        "  end" \
        "  let ix = ix + 1" \
        "end" \
        "let up = pouts" \
        "let ua = paes" \
        "let usable = $count" \
        "if at > -0.5 & at < 0.5" \
        "  let usable = 0" \
        "end" \
        "if at > 0.5" \
        "  let share = ($limit - vcbs\[at - 1\])/(vcbs\[at\] - vcbs\[at - 1\])" \
        "  let up\[at\] = pouts\[at - 1\] + share*(pouts\[at\] - pouts\[at - 1\])" \
        "  let ua\[at\] = paes\[at - 1\] + share*(paes\[at\] - paes\[at - 1\])" \
        "  let usable = at + 1" \
        "end" \
        "let psat = -1e9" \
        "let top = 0" \
        "let ix = 0" \
        "while ix < usable" \
        "  if up\[ix\] > psat" \
        "    let psat = up\[ix\]" \
        "    let top = ix" \
        "  end" \
        "  let ix = ix + 1" \
        "end" \
        "let target = psat - [format %g $backoff]" \
        "let bo5 = -1e9" \
        "let ix = 0" \
        "while ix < top" \
        "  let x0 = up\[ix\]" \
        "  let x1 = up\[ix + 1\]" \
        "  if bo5 < -1e8 & ((x0 <= target & target <= x1) | (x1 <= target & target <= x0))" \
        "    let bo5 = ua\[ix\]" \
        "    if abs(x1 - x0) > 0" \
        "      let bo5 = ua\[ix\] + (ua\[ix + 1\] - ua\[ix\])*(target - x0)/(x1 - x0)" \
        "    end" \
        "  end" \
        "  let ix = ix + 1" \
        "end" \
        "let meets = 0" \
        "if psat >= [format %g $psat_min]" \
        "  let meets = 1" \
        "end" \
        "let value = psat" \
        "if meets > 0" \
        "  let value = bo5" \
        "end" \
        "if meets > best_meets | (abs(meets - best_meets) < 0.5 & value > best_value + [format %g $tie])" \
        "  let const.best_code = \$code" \
        "  let const.best_meets = meets" \
        "  let const.best_value = value" \
        "end" \
        "echo \"pwr_score \$code \$&psat \$&bo5 \$&meets\""
}

# Control lines that find the run's code in TRIM (as read_trim gives it):
# an operating point gives the run's temperature from the B source
# tsense and its supplies, which are printed and kept in vdd_run and
# vlv_run, and the row within match_temp and match_vdd gives table_code
# and table_row, -1 where no row holds the run, both kept as variables
# since the later analyses leave the operating point's plot
proc ::lengthsizer::power::table_lines {trim} {
    variable match_temp
    variable match_vdd
    set lines [list \
        "op" \
        "let tc = v(tsense)" \
        "let vc = v(vcc)" \
        "let vl = v(vdd_lv)" \
        "echo \"pwr_corner \$&tc \$&vc \$&vl\"" \
        "set vdd_run = \"\$&vc\"" \
        "set vlv_run = \"\$&vl\"" \
        "let table_code = -1" \
        "let table_row = -1"]
    set index 0
    foreach row [dict get $trim rows] {
        lappend lines \
            "if abs(tc - ([format %g [dict get $row temp]])) < $match_temp & abs(vc - ([format %g [dict get $row vdd]])) < $match_vdd" \
            "  let table_code = [dict get $row code]" \
            "  let table_row = $index" \
            "end"
        incr index
    }
    lappend lines "echo \"pwr_table \$&table_code\"" "set table_code = \"\$&table_code\"" \
        "set table_row = \"\$&table_row\""
}

# Control lines that set the staircase of the run's row, one list of
# levels a row of the trim table
proc ::lengthsizer::power::level_lines {sets} {
    set lines [list "let row = \$table_row"]
    set index 0
    foreach levels $sets {
        lappend lines "if abs(row - $index) < 0.5"
        set k 0
        foreach level $levels {
            lappend lines "  alterparam pin$k = $level"
            incr k
        }
        lappend lines "end"
        incr index
    }
    return $lines
}

# The title, parameters and circuit of a power deck at PEAKING_CODE with
# the staircase LEVELS: the PA with its supplies and codes, the source
# behind 50 ohm, the 50 ohm load, and a B source whose voltage is the
# analysis temperature
proc ::lengthsizer::power::circuit_lines {sizes title peaking_code levels holds} {
    set code_max [dict get $sizes bias.code_max]
    set carrier_code [::lengthsizer::bench::check_code $sizes bias.carrier_code $code_max]
    ::lengthsizer::bench::valid_code "peaking code" $peaking_code $code_max
    list "$title; do not edit" \
        ".param carrier_code=$carrier_code peaking_code=$peaking_code freq=[format %.6g [dict get $sizes spec.f0]]" \
        {*}[::lengthsizer::bench::supplies $sizes {vdd_lv}] \
        {*}[staircase_lines $levels $holds] \
        "Bsource source 0 V = v(amp)*sin(2*pi*freq*time)" \
        "Rsource source rfin 50" \
        "Rload rfout 0 50" \
        "* the analysis temperature, printed with every analysis" \
        "Btemp tsense 0 V = temper"
}

# The staircases of TRIM's rows, one list of levels a row, for the search
# (SEARCH 1) or the measurement. With EXTRA steps, a row's search and
# measuring staircases are one, its own window with the search window's
# steps and EXTRA added, so that both share their timing; every row must
# give the same count of steps
proc ::lengthsizer::power::row_levels {trim search extra} {
    set prefix [expr {$search ? "search_" : ""}]
    set sets [lmap row [dict get $trim rows] {
        if {[llength $extra] > 0} {
            set searched [window_levels [dict get $row search_cross] [dict get $row search_backoff]]
            window_levels [dict get $row cross] [dict get $row backoff] [concat $extra [lrange $searched 1 end]]
        } else {
            window_levels [dict get $row ${prefix}cross] [dict get $row ${prefix}backoff]
        }
    }]
    set count [llength [lindex $sets 0]]
    foreach levels $sets {
        if {[llength $levels] != $count} {
            error "power: the trim rows give staircases of [llength $levels] and $count steps"
        }
    }
    return $sets
}

# Whether a trim row's run has the search conditions SEARCH (as read_trim
# gives them)
proc ::lengthsizer::power::same_conditions {row search} {
    variable temp_tolerance
    variable supply_tolerance
    expr {abs([dict get $row temp] - [dict get $search temp]) < $temp_tolerance
        && abs([dict get $row vdd] - [dict get $search vdd]) < $supply_tolerance
        && abs([dict get $row vdd_lv] - [dict get $search vdd_lv]) < $supply_tolerance}
}

# The signoff deck: the PA driven from a 50 ohm source. The operating point
# gives the run's temperature and supplies, which find its row of TRIM (as
# read_trim gives it) and so its code and its staircases. The deck searches
# the peaking code over that code and its two neighbours at 26.5 GHz, the
# search temperature and the nominal supplies, issuing 'option temp' after
# every reset (design review finding 24), then restores the run's supplies
# and, through reset, its temperature, and runs one staircase at each of
# the three frequencies at the chosen code. A run at the search conditions
# takes the chosen code's search staircase as its staircase at f0. EXTRA
# steps go into every staircase (the wide ones of power-corners).
proc ::lengthsizer::power::dpa_pwr {sizes generator trim {probes ""} {extra {}}} {
    variable temp_tolerance
    variable supply_tolerance
    if {$probes eq ""} {
        set probes [probes $sizes]
    }
    set code_max [dict get $sizes bias.code_max]
    set carrier_code [::lengthsizer::bench::check_code $sizes bias.carrier_code $code_max]
    set f0 [dict get $sizes spec.f0]
    set search [dict get $trim search]
    dict with search {}
    set search_sets [row_levels $trim 1 $extra]
    set hold_sets [row_levels $trim 0 $extra]
    set holds [holds [concat $search_sets $hold_sets]]
    set count [llength $holds]
    foreach row [dict get $trim rows] levels $search_sets other $hold_sets {
        if {[same_conditions $row $search] && $levels ne $other} {
            error "power: trim row [dict get $row corner] runs at the search conditions with another staircase"
        }
    }
    set lines [list \
        {*}[circuit_lines $sizes "dpa_pwr bench, generated by $generator" \
            [::lengthsizer::bench::check_code $sizes bias.peaking_code $code_max] [lindex $hold_sets 0] $holds] \
        ".control" \
        "set num_threads=1" \
        {*}[table_lines $trim] \
        "let same = 0" \
        "if abs(tc - ([format %g $temp])) < $temp_tolerance & abs(vc - ([format %g $vdd])) < $supply_tolerance\
            & abs(vl - ([format %g $vdd_lv])) < $supply_tolerance" \
        "  let same = 1" \
        "end" \
        "set same_run = \"\$&same\"" \
        "echo \"pwr_rule [format %g $psat_min] [format %g $temp] [format %g $vdd] [format %g $vdd_lv] $code_max\"" \
        "echo \"pwr_steps $count\"" \
        "if table_code >= 0" \
        "" "* the row's search staircase" \
        {*}[level_lines $search_sets] \
        "setplot const" \
        "let best_code = -1" \
        "let best_meets = -1" \
        "let best_value = -1e9" \
        "foreach delta -1 0 1" \
        "let code = \$table_code + (\$delta)" \
        "set code = \"\$&code\"" \
        "if code >= 0 & code <= $code_max" \
        "" "* search at [format %.2f [expr {$f0*1e-9}]] GHz, [format %g $temp] C and nominal supplies" \
        "alterparam peaking_code = \$code" \
        "alterparam vdd = [format %g $vdd]" \
        "alterparam vdd_lv = [format %g $vdd_lv]" \
        "alterparam freq = [format %.6g $f0]" \
        "reset" \
        "option temp=[format %g $temp]" \
        {*}[sweep_lines $f0 $holds $probes "pwr_search \$code" "pwr_search_temp \$code" 1] \
        {*}[score_lines $psat_min $count] \
        "end" \
        "end" \
        "echo \"pwr_trim \$&best_code\"" \
        "set best_code = \"\$&best_code\"" \
        "" "* the run's own supplies, staircase and, through reset, temperature, at the chosen code" \
        {*}[level_lines $hold_sets] \
        "alterparam peaking_code = \$best_code" \
        "alterparam vdd = \$vdd_run" \
        "alterparam vdd_lv = \$vlv_run" \
        "reset" \
        "op" \
        "let cb_quiescent = v(xdut.cb)" \
        "echo \"pwr_quiescent \$&cb_quiescent\"" \
        "echo \"pwr_codes $carrier_code \$best_code\""]
    foreach frequency [frequencies $sizes] {
        set where [format %.6g $frequency]
        set staircase [list "alterparam freq = $where" "reset" \
            {*}[sweep_lines $frequency $holds $probes "pwr_level $where" "pwr_hold_temp $where"]]
        lappend lines "" "* [format %.2f [expr {$frequency*1e-9}]] GHZ"
        if {[at_f0 $frequency $f0]} {
            lappend lines "* at the search conditions the chosen code's search staircase is the measurement" \
                "let same = \$same_run" "if same > 0.5" "echo \"pwr_same $where \$best_code\"" "else" \
                {*}$staircase "end"
        } else {
            lappend lines {*}$staircase
        }
    }
    lappend lines "end" ".endc" ".end"
    return "[join $lines \n]\n"
}

# The tool's search deck: one staircase at f0 at CODE over LEVELS, under a
# header that sets the run's libraries, temperature and supplies
proc ::lengthsizer::power::search_deck {sizes generator code levels {probes ""}} {
    if {$probes eq ""} {
        set probes [probes $sizes]
    }
    set carrier_code [::lengthsizer::bench::check_code $sizes bias.carrier_code [dict get $sizes bias.code_max]]
    set f0 [dict get $sizes spec.f0]
    set holds [holds [list $levels]]
    set count [llength $holds]
    set lines [list {*}[circuit_lines $sizes "dpa_pwr search staircase, generated by $generator" $code $levels $holds] \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let cb_quiescent = v(xdut.cb)" \
        "echo \"pwr_quiescent \$&cb_quiescent\"" \
        "echo \"pwr_codes $carrier_code $code\"" \
        "echo \"pwr_steps $count\"" \
        {*}[sweep_lines $f0 $holds $probes "pwr_level [format %.6g $f0]" "pwr_hold_temp [format %.6g $f0]"] \
        ".endc" ".end"]
    return "[join $lines \n]\n"
}

proc ::lengthsizer::power::frequencies {sizes} {
    list [dict get $sizes spec.f_low] [dict get $sizes spec.f0] [dict get $sizes spec.f_high]
}

# A frequency of a run that stands for f0, to a millionth
proc ::lengthsizer::power::at_f0 {frequency f0} {
    expr {abs($frequency - $f0) <= 1e-6*$f0}
}

# FIGURES
# The pwr_ lines of a run's log as a dict: quiescent (the CB base), codes
# (carrier and peaking), count (steps a staircase), steps (frequency to its
# steps in order) and, from a deck with the in-deck search, corner
# {temp vcc vdd_lv}, table (the trim table's code), rule {psat_min temp vdd
# vdd_lv code_max}, search (code to its steps), search_temps and hold_temps
# (code or frequency to {temp vcc}), scores (code to {psat bo5 meets}) and
# trim (the chosen code); a pwr_same line takes the staircase at a
# frequency from the search at a code. A step is a dict of k, pin, p1, p2, ratio, pdc,
# cb, vcb and vce (group to volts), low (CB group to volts), i_carrier,
# i_peaking and swing. A line that cannot be read fails.
proc ::lengthsizer::power::steps {text} {
    variable groups
    variable lowest
    set run [dict create steps {} search {} search_temps {} hold_temps {} scores {}]
    set step_numbers [expr {8 + 2*[llength $groups] + [llength $lowest] + 3}]
    # keyword, count of numbers after it
    set shapes [list pwr_quiescent 1 pwr_codes 2 pwr_steps 1 pwr_level $step_numbers pwr_search $step_numbers \
        pwr_corner 3 pwr_table 1 pwr_rule 5 pwr_search_temp 3 pwr_hold_temp 3 pwr_score 4 pwr_trim 1 pwr_same 2]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match pwr_* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        if {![dict exists $shapes $key] || [llength $words] != [dict get $shapes $key] + 1} {
            error "power: cannot read '$line'"
        }
        foreach word [lrange $words 1 end] {
            if {![::lengthsizer::ngspice::number $word]} {
                error "power: '$word' in '$line' is not a number"
            }
        }
        set values [lrange $words 1 end]
        switch -- $key {
            pwr_quiescent { dict set run quiescent [lindex $values 0] }
            pwr_codes { dict set run codes $values }
            pwr_steps { dict set run count [lindex $values 0] }
            pwr_corner { dict set run corner $values }
            pwr_table { dict set run table [lindex $values 0] }
            pwr_rule { dict set run rule $values }
            pwr_trim { dict set run trim [lindex $values 0] }
            pwr_level - pwr_search {
                set volts [lassign $values where k pin p1 p2 ratio pdc cb]
                set step [dict create k $k pin $pin p1 $p1 p2 $p2 ratio $ratio pdc $pdc cb $cb vcb {} vce {} low {}]
                foreach group $groups {
                    set volts [lassign $volts vcb vce]
                    dict set step vcb $group $vcb
                    dict set step vce $group $vce
                    if {$group in $lowest} {
                        set volts [lassign $volts low]
                        dict set step low $group $low
                    }
                }
                lassign $volts i_carrier i_peaking swing
                dict set step i_carrier $i_carrier
                dict set step i_peaking $i_peaking
                dict set step swing $swing
                set field [expr {$key eq "pwr_level" ? "steps" : "search"}]
                set list [expr {[dict exists $run $field $where] ? [dict get $run $field $where] : {}}]
                lappend list $step
                dict set run $field $where $list
            }
            pwr_search_temp { dict set run search_temps [lindex $values 0] [lrange $values 1 2] }
            pwr_hold_temp { dict set run hold_temps [lindex $values 0] [lrange $values 1 2] }
            pwr_score { dict set run scores [lindex $values 0] [lrange $values 1 3] }
            pwr_same { dict set run same [lindex $values 0] [lindex $values 1] }
        }
    }
    # a staircase that the deck took from its search
    if {[dict exists $run same]} {
        dict for {frequency code} [dict get $run same] {
            foreach {field from} {steps search hold_temps search_temps} {
                if {![dict exists $run $from $code]} {
                    error "power: the log takes its staircase at [format %.4g $frequency] Hz from a search at code $code\
                        that it does not hold"
                }
                dict set run $field $frequency [dict get $run $from $code]
            }
        }
    }
    # a run that the trim table holds no code for stops after the table
    if {[dict exists $run table] && [dict get $run table] < 0} {
        no_code $run
    }
    foreach key {quiescent codes count} {
        if {![dict exists $run $key]} {
            error "power: the log holds no quiescent point, codes or step count"
        }
    }
    if {[dict size [dict get $run steps]] == 0} {
        error "power: the log holds no step"
    }
    foreach field {steps search} {
        dict for {where list} [dict get $run $field] {
            if {[llength $list] != [dict get $run count]} {
                error "power: [expr {$field eq "steps" ? "[format %.4g $where] Hz" : "search code $where"}] has\
                    [llength $list] steps, not [dict get $run count]"
            }
        }
    }
    return $run
}

# Linear interpolation of Y at X on the first segment of XS that brackets it
proc ::lengthsizer::power::interpolate {xs ys x} {
    for {set i 0} {$i + 1 < [llength $xs]} {incr i} {
        set x0 [lindex $xs $i]
        set x1 [lindex $xs $i+1]
        if {($x0 <= $x && $x <= $x1) || ($x1 <= $x && $x <= $x0)} {
            if {$x1 == $x0} {
                return [lindex $ys $i]
            }
            set y0 [lindex $ys $i]
            set y1 [lindex $ys $i+1]
            return [expr {$y0 + ($y1 - $y0)*($x - $x0)/($x1 - $x0)}]
        }
    }
    return ""
}

# The greatest value of a dict of group to volts, as {group volts}; the
# first group holds a tie
proc ::lengthsizer::power::greatest {values} {
    set best ""
    dict for {group volts} $values {
        if {$best eq "" || $volts > [lindex $best 1]} {
            set best [list $group $volts]
        }
    }
    if {$best eq ""} {
        error "power: a step holds no device group"
    }
    return $best
}

# The usable part of a staircase: the steps before the first whose
# greatest Vcb passes LIMIT, and the drive where it reaches LIMIT,
# interpolated on the Pin axis between that step and the one before. PINS
# and VCBS hold each step's drive and greatest Vcb. Returns {count share}:
# the count of usable steps and the crossing's share of the way from the
# last of them to the next, or {count ""} where no step passes. A first
# step past the limit leaves no usable part and fails.
proc ::lengthsizer::power::usable {pins vcbs limit} {
    set count [llength $vcbs]
    for {set k 0} {$k < $count} {incr k} {
        if {[lindex $vcbs $k] > $limit} {
            break
        }
    }
    if {$k == $count} {
        return [list $count ""]
    }
    if {$k == 0} {
        error [format "power: the first step at %g dBm already has %.3f V from collector to base, more than %g V,\
            so the staircase has no usable part" [lindex $pins 0] [lindex $vcbs 0] $limit]
    }
    set v0 [lindex $vcbs $k-1]
    list $k [expr {($limit - $v0)/([lindex $vcbs $k] - $v0)}]
}

# One frequency: every step must have settled and hold no line near the
# fundamental. The rows are read over the usable part: Psat is its largest
# Pout, the PAE at back-off is interpolated on the Pout axis at Psat - 5 dB,
# pae_peak is its largest PAE and vce_peak its greatest Vce. op1db, the Pout
# where the gain has fallen 1 dB from that of the first step, is read over
# the whole staircase. The crossing drive is cross_pin_dbm ("" where no
# step passes the limit), with cross_fine 1 where the steps around it lie
# at most one fine step apart.
proc ::lengthsizer::power::frequency_figures {frequency steps} {
    variable settle_limit
    variable line_limit
    variable backoff
    variable compression
    variable fine
    set limit $::lengthsizer::loadline::bvcbo
    set pins {}
    set pouts {}
    set gains {}
    set paes {}
    set vcbs {}
    set vces {}
    set cbs {}
    set troughs {}
    set ics {}
    set ips {}
    set swings {}
    foreach step $steps {
        dict with step {}
        if {$p1 <= 0 || $p2 <= 0 || $pdc <= 0} {
            error [format "power: %.4g GHz step %d has no output or supply power" [expr {$frequency*1e-9}] $k]
        }
        set moved [expr {abs(10.0*log10($p2/$p1))}]
        if {$moved > $settle_limit} {
            error [format "power: %.4g GHz step %d at %.4g dBm moved %.3f dB between its windows, more than %g dB" \
                [expr {$frequency*1e-9}] $k $pin $moved $settle_limit]
        }
        if {$ratio < $line_limit} {
            error [format "power: %.4g GHz step %d at %.4g dBm holds a line %.1f dB below the fundamental, within %g dB" \
                [expr {$frequency*1e-9}] $k $pin $ratio $line_limit]
        }
        set pin_w [expr {1e-3*10.0**($pin/10.0)}]
        lappend pins $pin
        lappend pouts [expr {10.0*log10($p2/1e-3)}]
        lappend gains [expr {10.0*log10($p2/1e-3) - $pin}]
        lappend paes [expr {100.0*($p2 - $pin_w)/$pdc}]
        lappend vcbs [lindex [greatest $vcb] 1]
        lappend vces [lindex [greatest $vce] 1]
        lappend cbs $cb
        lappend troughs [dict get $low carrier_cb]
        lappend ics $i_carrier
        lappend ips $i_peaking
        lappend swings $swing
    }
    lassign [usable $pins $vcbs $limit] count share
    set use_pins [lrange $pins 0 $count-1]
    set use_pouts [lrange $pouts 0 $count-1]
    set use_paes [lrange $paes 0 $count-1]
    set use_vces [lrange $vces 0 $count-1]
    foreach name {troughs ics ips swings} {
        set use_$name [lrange [set $name] 0 $count-1]
    }
    set cross ""
    set cross_pout ""
    set cross_fine ""
    if {$share ne ""} {
        foreach name {pins pouts paes vces troughs ics ips swings} {
            set list [set $name]
            set y0 [lindex $list $count-1]
            lappend use_$name [expr {$y0 + $share*([lindex $list $count] - $y0)}]
        }
        set cross [lindex $use_pins end]
        set cross_pout [lindex $use_pouts end]
        # the drives come back from the source's amplitude to about 1e-6 dB
        set cross_fine [expr {[lindex $pins $count] - [lindex $pins $count-1] <= $fine + 0.01}]
    }
    set psat [tcl::mathfunc::max {*}$use_pouts]
    set at [lsearch -exact $use_pouts $psat]
    set target [expr {$psat - $backoff}]
    set bo5 [interpolate [lrange $use_pouts 0 $at] [lrange $use_paes 0 $at] $target]
    if {$bo5 eq ""} {
        error [format "power: %.4g GHz: the staircase starts above Psat - %g dB (%.2f dBm)" \
            [expr {$frequency*1e-9}] $backoff $target]
    }
    set backoff_pin [interpolate [lrange $use_pouts 0 $at] [lrange $use_pins 0 $at] $target]
    set op1db [interpolate $gains $pouts [expr {[lindex $gains 0] - $compression}]]
    set action [action_figures [lrange $use_pouts 0 $at] [lrange $use_troughs 0 $at] [lrange $use_ics 0 $at] \
        [lrange $use_ips 0 $at] [lrange $use_swings 0 $at] $use_paes $target]
    dict create psat_dbm $psat pae_peak_pct [tcl::mathfunc::max {*}$use_paes] pae_bo5_pct $bo5 \
        op1db_dbm $op1db vce_peak_v [tcl::mathfunc::max {*}$use_vces] gain_low_db [lindex $gains 0] \
        cross_pin_dbm $cross cross_pout_dbm $cross_pout cross_fine $cross_fine backoff_pin_dbm $backoff_pin \
        usable $count cbs [lrange $cbs 0 $count-1] pins $pins pouts $pouts gains $gains paes $paes vcbs $vcbs \
        {*}$action
}

# The Doherty action of the usable part up to Psat. POUTS, TROUGHS (the
# carrier CB's lowest Vce), ICS and IPS (both stages' fundamental collector
# currents) and SWINGS (the carrier's swing) hold one value a step, the last
# at Psat; PAES holds the PAE of every usable step and TARGET is the
# back-off point in dBm out. trough_bo_v is the least carrier trough over
# the steps up to the back-off point and at that point, interpolated on
# Pout; share_bo_pct and share_psat_pct the peaking stage's share of both
# stages' current there and at Psat; swing_psat_v and load_psat_ohm the
# carrier's swing and load at Psat. pae_dip_pts is the depth of the deepest
# fall of PAE between two higher points of the curve, 0 where PAE never
# falls and rises again.
proc ::lengthsizer::power::action_figures {pouts troughs ics ips swings paes target} {
    set shares [lmap ic $ics ip $ips {
        if {$ic + $ip <= 0} {
            error "power: a step carries no collector current in either stage"
        }
        expr {100.0*$ip/($ic + $ip)}
    }]
    set trough_bo [interpolate $pouts $troughs $target]
    set share_bo [interpolate $pouts $shares $target]
    if {$trough_bo eq "" || $share_bo eq ""} {
        error [format "power: the back-off point at %.2f dBm lies outside the usable steps" $target]
    }
    set least $trough_bo
    foreach pout $pouts trough $troughs {
        if {$pout <= $target && $trough < $least} {
            set least $trough
        }
    }
    set ic [lindex $ics end]
    if {$ic <= 0} {
        error "power: the carrier carries no current at Psat"
    }
    set dip 0.0
    set count [llength $paes]
    for {set k 1} {$k + 1 < $count} {incr k} {
        set before [tcl::mathfunc::max {*}[lrange $paes 0 $k-1]]
        set after [tcl::mathfunc::max {*}[lrange $paes $k+1 end]]
        set here [expr {min($before, $after) - [lindex $paes $k]}]
        if {$here > $dip} {
            set dip $here
        }
    }
    dict create trough_bo_v $least share_bo_pct $share_bo share_psat_pct [lindex $shares end] \
        swing_psat_v [lindex $swings end] load_psat_ohm [expr {[lindex $swings end]/$ic}] pae_dip_pts $dip
}

# The band's figures: each row takes the worst of the three frequencies,
# the least for a minimum and the greatest for vce_peak_v; the carrier's
# trough up to the back-off point takes the least and the PAE dip the
# greatest. op1db, the gain at the lowest step and the peaking share, swing
# and load of the Doherty action are taken at f0. The least crossing drive of the
# band is the absolute maximum input power.
namespace eval ::lengthsizer::power {
    variable worst {psat_dbm least pae_peak_pct least pae_bo5_pct least vce_peak_v greatest
        trough_bo_v least pae_dip_pts greatest}
}

proc ::lengthsizer::power::band {per_frequency f0} {
    variable worst
    set result [dict create]
    dict for {figure rule} $worst {
        set values [lmap {frequency figures} $per_frequency {dict get $figures $figure}]
        dict set result $figure [expr {$rule eq "least" ? [tcl::mathfunc::min {*}$values] : [tcl::mathfunc::max {*}$values]}]
    }
    set centre ""
    dict for {frequency figures} $per_frequency {
        if {[at_f0 $frequency $f0]} {
            set centre $figures
        }
    }
    if {$centre eq ""} {
        error "power: no staircase at f0"
    }
    foreach figure {op1db_dbm gain_low_db share_bo_pct share_psat_pct swing_psat_v load_psat_ohm} {
        dict set result $figure [dict get $centre $figure]
    }
    set crossings {}
    set coarse 0
    dict for {frequency figures} $per_frequency {
        if {[dict exists $figures cross_pin_dbm] && [dict get $figures cross_pin_dbm] ne ""} {
            lappend crossings [dict get $figures cross_pin_dbm]
            incr coarse [expr {![dict get $figures cross_fine]}]
        }
    }
    if {[llength $crossings] > 0} {
        dict set result cross_pin_dbm [tcl::mathfunc::min {*}$crossings]
        dict set result cross_coarse $coarse
    }
    return $result
}

# The Doherty action of one staircase, a line a step: drive, Pout, PAE,
# the greatest Vcb and Vce of any group and the group that holds them, the
# lowest Vce of each CB group, the fundamental collector current of each
# stage, and the carrier's swing and load. Steps past the crossing are
# marked.
proc ::lengthsizer::power::action_lines {frequency steps} {
    variable lowest
    set figures [frequency_figures $frequency $steps]
    set lines [list [format "%.4g GHz, usable up to %s" [expr {$frequency*1e-9}] \
        [expr {[dict get $figures cross_pin_dbm] eq "" ? "the top step, which stays within the limit" :
            [format "%.2f dBm in, %.2f dBm out (%s steps)" [dict get $figures cross_pin_dbm] \
                [dict get $figures cross_pout_dbm] [expr {[dict get $figures cross_fine] ? "fine" : "coarse"}]]}]] \
        [format "%7s %7s %6s %6s %-10s %6s %-10s %6s %6s %7s %7s %6s %6s %s" pin pout pae vcb group vce group \
            low_ccb low_pcb ic_mA ip_mA v1_V load " "]]
    set k 0
    foreach step $steps {
        lassign [greatest [dict get $step vcb]] vcb_group vcb
        lassign [greatest [dict get $step vce]] vce_group vce
        set current [dict get $step i_carrier]
        set load [expr {$current > 0 ? [format %.1f [expr {[dict get $step swing]/$current}]] : "none"}]
        lappend lines [format "%7.2f %7.2f %6.2f %6.3f %-10s %6.3f %-10s %6.3f %6.3f %7.2f %7.2f %6.3f %6s %s" \
            [dict get $step pin] [lindex [dict get $figures pouts] $k] [lindex [dict get $figures paes] $k] \
            $vcb $vcb_group $vce $vce_group {*}[lmap group $lowest {dict get $step low $group}] \
            [expr {1e3*$current}] [expr {1e3*[dict get $step i_peaking]}] [dict get $step swing] $load \
            [expr {$k < [dict get $figures usable] ? "" : "past"}]]
        incr k
    }
    lappend lines [format "back-off at %.2f dBm out: carrier trough %.3f V at least up to there, peaking share %.1f %%" \
        [expr {[dict get $figures psat_dbm] - $::lengthsizer::power::backoff}] [dict get $figures trough_bo_v] \
        [dict get $figures share_bo_pct]] \
        [format "Psat %.2f dBm: peaking share %.1f %%, carrier swing %.3f V into %.1f ohm; PAE dip %.2f points" \
        [dict get $figures psat_dbm] [dict get $figures share_psat_pct] [dict get $figures swing_psat_v] \
        [dict get $figures load_psat_ohm] [dict get $figures pae_dip_pts]]
    return $lines
}

# TRIM
# The trim rule over SCORES, a dict of code to a dict with psat_dbm and
# pae_bo5_pct: a code that meets PSAT_MIN beats one that does not; between
# two that do, the PAE at Psat - 5 dB decides, and between two that do not,
# Psat. Codes are taken from the lowest up and a higher code must be better
# by more than tie, so that a tie goes to the lower code. The deck's
# score_lines hold the same rule.
proc ::lengthsizer::power::choose {scores psat_min} {
    variable tie
    set best ""
    foreach code [lsort -integer [dict keys $scores]] {
        set psat [dict get $scores $code psat_dbm]
        set value [dict get $scores $code pae_bo5_pct]
        set meets [expr {$psat >= $psat_min}]
        if {!$meets} {
            set value $psat
        }
        if {$best eq "" || $meets > $best_meets || ($meets == $best_meets && $value > $best_value + $tie)} {
            lassign [list $code $meets $value] best best_meets best_value
        }
    }
    if {$best eq ""} {
        error "power: no code to choose from"
    }
    return $best
}

# Coarse then fine search of the peaking code, at most seven staircases a
# run: the coarse codes, then two codes stride 2 either side of the best,
# then two codes stride 1 either side of the best. RUNS are searched side
# by side; EVALUATE is a command prefix called with a list of {run code}
# pairs and returns, in the same order, a dict with psat_dbm, pae_bo5_pct,
# cross_pin_dbm, backoff_pin_dbm and gain_low_db for each. Every stage
# runs the same staircase, because a code scored on a window of 1 dB steps
# read up to 0.5 PAE points above its neighbours scored on the wide one
# (design review row 56). Returns a dict of run to {code C scores S}.
namespace eval ::lengthsizer::power {
    variable coarse {2 7 12}
    variable strides {2 1}
}

proc ::lengthsizer::power::search {runs evaluate psat_min code_max} {
    variable coarse
    variable strides
    set scores [dict create]
    set best [dict create]
    foreach stage [list coarse {*}$strides] {
        set jobs {}
        foreach run $runs {
            if {$stage eq "coarse"} {
                set codes $coarse
            } else {
                set middle [dict get $best $run]
                set codes [list [expr {$middle - $stage}] [expr {$middle + $stage}]]
            }
            foreach code $codes {
                if {$code >= 0 && $code <= $code_max && ![dict exists $scores $run $code]} {
                    lappend jobs [list $run $code]
                }
            }
        }
        if {[llength $jobs] > 0} {
            set results [{*}$evaluate $jobs]
            if {[llength $results] != [llength $jobs]} {
                error "power: the search asked for [llength $jobs] staircases and got [llength $results]"
            }
            foreach job $jobs result $results {
                dict set scores {*}$job [dict filter $result key psat_dbm pae_bo5_pct cross_pin_dbm backoff_pin_dbm gain_low_db \
                    trough_bo_v share_bo_pct share_psat_pct pae_dip_pts]
            }
        }
        foreach run $runs {
            dict set best $run [choose [dict get $scores $run] $psat_min]
        }
    }
    set result [dict create]
    foreach run $runs {
        dict set result $run [dict create code [dict get $best $run] scores [dict get $scores $run]]
    }
    return $result
}

proc ::lengthsizer::power::no_code {run} {
    set where ""
    if {[dict exists $run corner]} {
        lassign [dict get $run corner] temp vdd
        set where [format " at %g C and Vcc %g V" $temp $vdd]
    }
    error "power: the deck's trim table holds no code for a run$where"
}

# An analysis's {temp vcc} against the temperature and Vcc it must run at
proc ::lengthsizer::power::check_conditions {what measured temp vdd} {
    variable temp_tolerance
    variable supply_tolerance
    lassign $measured t v
    if {abs($t - $temp) > $temp_tolerance || abs($v - $vdd) > $supply_tolerance} {
        error [format "power: %s ran at %g C and Vcc %g V, not %g C and %g V" $what $t $v $temp $vdd]
    }
}

# The in-deck search of a run's log: the table held a code for the run, the
# window is that code and its neighbours, every search staircase ran at the
# search temperature and nominal supplies (design review finding 24) and
# passes the step checks, the deck's scores agree with the tool's reading
# of the same steps, and the chosen code is the rule's. Returns the code.
proc ::lengthsizer::power::check_search {run f0} {
    foreach key {corner table rule trim} {
        if {![dict exists $run $key]} {
            error "power: the log holds no trim search ($key)"
        }
    }
    lassign [dict get $run corner] temp vdd vdd_lv
    lassign [dict get $run rule] psat_min search_temp search_vdd search_vdd_lv code_max
    set table [dict get $run table]
    if {$table < 0} {
        no_code $run
    }
    set window {}
    foreach code [list [expr {$table - 1}] $table [expr {$table + 1}]] {
        if {$code >= 0 && $code <= $code_max} {
            lappend window [expr {int($code)}]
        }
    }
    set searched [lsort -integer [lmap code [dict keys [dict get $run search]] {expr {int($code)}}]]
    if {$searched ne $window} {
        error "power: the deck searched codes {$searched}, not {$window}"
    }
    set scores [dict create]
    foreach code $window {
        if {![dict exists $run search_temps $code]} {
            error "power: the search at code $code printed no temperature"
        }
        check_conditions "the search at code $code" [dict get $run search_temps $code] $search_temp $search_vdd
        set figures [frequency_figures $f0 [dict get $run search $code]]
        if {![dict exists $run scores $code]} {
            error "power: the deck printed no score for code $code"
        }
        lassign [dict get $run scores $code] psat bo5
        if {abs($psat - [dict get $figures psat_dbm]) > 1e-3 || abs($bo5 - [dict get $figures pae_bo5_pct]) > 1e-3} {
            error [format "power: the deck scored code %d at %.4f dBm and %.4f %%, the tool at %.4f dBm and %.4f %%" \
                $code $psat $bo5 [dict get $figures psat_dbm] [dict get $figures pae_bo5_pct]]
        }
        dict set scores $code $figures
    }
    set chosen [choose $scores $psat_min]
    set trim [expr {int([dict get $run trim])}]
    if {$chosen != $trim} {
        error "power: the deck chose code $trim where the rule chooses $chosen"
    }
    if {[lindex [dict get $run codes] 1] != $trim} {
        error "power: the staircases ran at code [lindex [dict get $run codes] 1], not the chosen $trim"
    }
    dict for {frequency list} [dict get $run steps] {
        hold_conditions $run $frequency "the staircase at [format %.4g $frequency] Hz" $temp $vdd
    }
    return $trim
}

# The {temp vcc} that RUN printed for its staircase at FREQUENCY, against
# TEMP and VDD; WHAT names the staircase in the error
proc ::lengthsizer::power::hold_conditions {run frequency what temp vdd} {
    if {![dict exists $run hold_temps $frequency]} {
        error "power: $what printed no temperature"
    }
    check_conditions $what [dict get $run hold_temps $frequency] $temp $vdd
}

# Every figure of a run's log, as dpa_pwr's post step prints them. The CB
# base shift is the largest in size over the usable steps of the three
# frequencies.
proc ::lengthsizer::power::figures {text f0} {
    set run [steps $text]
    set trim [check_search $run $f0]
    set per_frequency [dict create]
    dict for {frequency list} [dict get $run steps] {
        dict set per_frequency $frequency [frequency_figures $frequency $list]
    }
    # op1db is a stretch row: a staircase whose gain at f0 never falls 1 dB
    # leaves it out, and the row stands as not measured
    set result [band $per_frequency $f0]
    if {[dict get $result op1db_dbm] eq ""} {
        dict unset result op1db_dbm
    }
    set shift 0.0
    dict for {frequency figures} $per_frequency {
        foreach cb [dict get $figures cbs] {
            set here [expr {$cb - [dict get $run quiescent]}]
            if {abs($here) > abs($shift)} {
                set shift $here
            }
        }
    }
    dict set result cb_shift_v $shift
    dict set result trim_code $trim
    dict set result trim_table_code [expr {int([dict get $run table])}]
    return $result
}

# The Doherty action of every staircase of a run's log, for the report
proc ::lengthsizer::power::action {text} {
    set run [steps $text]
    set lines {}
    foreach frequency [lsort -real [dict keys [dict get $run steps]]] {
        lappend lines {*}[action_lines $frequency [dict get $run steps $frequency]] ""
    }
    lappend lines "pin, pout in dBm, pae in %, vcb and vce the greatest over the groups in V with the group that holds it," \
        "low_ccb and low_pcb the lowest Vce of the carrier and peaking CB devices in V, ic and ip the fundamental" \
        "collector currents of the carrier and peaking stages, v1 the carrier's fundamental swing and load v1/ic in ohm;" \
        "past marks the steps beyond the crossing of [format %g $::lengthsizer::loadline::bvcbo] V from collector to base"
    return $lines
}

# The Doherty action of the staircase at f0 of a run's log as columns for a
# plot: one line a step with drive, Pout, PAE, both fundamental collector
# currents in mA, the carrier's load and 1 for a usable step or 0 past the
# crossing, after comment lines with the crossing and the back-off point
proc ::lengthsizer::power::action_data {text f0 generator} {
    set run [steps $text]
    set found ""
    dict for {frequency list} [dict get $run steps] {
        if {[at_f0 $frequency $f0]} {
            set found $frequency
        }
    }
    if {$found eq ""} {
        error "power: the log holds no staircase at f0"
    }
    set list [dict get $run steps $found]
    set figures [frequency_figures $found $list]
    set lines [list "# Generated by $generator; do not edit" \
        [format "# f0 %.6g Hz, Psat %.3f dBm, back-off point %.3f dBm out" $found [dict get $figures psat_dbm] \
            [expr {[dict get $figures psat_dbm] - $::lengthsizer::power::backoff}]] \
        [format "# crossing %s" [expr {[dict get $figures cross_pin_dbm] eq "" ? "none" :
            [format "%.3f dBm in, %.3f dBm out" [dict get $figures cross_pin_dbm] [dict get $figures cross_pout_dbm]]}]] \
        "# pin_dbm pout_dbm pae_pct ic_ma ip_ma load_ohm usable"]
    set k 0
    foreach step $list {
        set current [dict get $step i_carrier]
        if {$current <= 0} {
            error "power: a step at f0 carries no carrier current"
        }
        lappend lines [format "%.3f %.3f %.3f %.3f %.3f %.2f %d" [dict get $step pin] [lindex [dict get $figures pouts] $k] \
            [lindex [dict get $figures paes] $k] [expr {1e3*$current}] [expr {1e3*[dict get $step i_peaking]}] \
            [expr {[dict get $step swing]/$current}] [expr {$k < [dict get $figures usable]}]]
        incr k
    }
    return $lines
}

# The figures of one of the tool's search staircases at f0, which must have
# run at TEMP and VDD
proc ::lengthsizer::power::search_figures {text f0 temp vdd} {
    set run [steps $text]
    set frequencies [dict keys [dict get $run steps]]
    if {[llength $frequencies] != 1 || ![at_f0 [lindex $frequencies 0] $f0]} {
        error "power: a search log holds staircases at {$frequencies}, not at f0 alone"
    }
    set frequency [lindex $frequencies 0]
    hold_conditions $run $frequency "the search staircase at code [lindex [dict get $run codes] 1]" $temp $vdd
    frequency_figures $frequency [dict get $run steps $frequency]
}

# TRIM TABLE
# build/SPEC/trim.csv: a header line, then one row a run with the run's
# temperature and supplies, its code, that code's Psat and PAE at back-off
# in the search, its crossing and back-off drives in the search and at the
# run's own conditions (none where the staircase never crosses), the gain
# of the first step at the run's own conditions, the conditions of the
# search, the psat limit it held, the count of staircases and each code's
# scores as code:psat:pae
namespace eval ::lengthsizer::power {
    variable trim_columns {corner temp_c vdd_v vdd_lv_v code psat_dbm pae_bo5_pct search_cross_dbm
        search_backoff_dbm cross_dbm backoff_dbm gain_db search_temp_c search_vdd_v search_vdd_lv_v psat_min_dbm
        staircases scores}
    variable crossing_columns {search_cross_dbm cross_dbm}
}

proc ::lengthsizer::power::trim_csv {rows} {
    variable trim_columns
    set lines [list [join $trim_columns ,]]
    foreach row $rows {
        set fields {}
        foreach column $trim_columns {
            if {![dict exists $row $column]} {
                error "power: a trim row holds no $column"
            }
            set value [dict get $row $column]
            if {[string first , $value] >= 0} {
                error "power: trim field $column '$value' holds a comma"
            }
            lappend fields $value
        }
        lappend lines [join $fields ,]
    }
    return "[join $lines \n]\n"
}

# The trim table of TEXT as the deck generator takes it: rows (corner,
# temp, vdd, vdd_lv, code, search_cross, search_backoff, cross, backoff,
# gain) and search (temp, vdd, vdd_lv, psat_min), the same for every row. A
# missing column, a field that is no number (but none for a crossing), a
# code outside 0 to CODE_MAX or rows that disagree on the search fail.
proc ::lengthsizer::power::read_trim {text code_max} {
    variable trim_columns
    variable crossing_columns
    variable match_temp
    variable match_vdd
    set lines [lmap line [split [string trim $text] \n] {string trim $line}]
    if {[lindex $lines 0] ne [join $trim_columns ,]} {
        error "power: the trim table's header is not '[join $trim_columns ,]'"
    }
    set rows {}
    set search ""
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $trim_columns]} {
            error "power: cannot read trim row '$line'"
        }
        set row [dict create]
        foreach column $trim_columns field $fields {
            if {$column in $crossing_columns && $field eq "none"} {
                dict set row $column $field
                continue
            }
            if {$column ni {corner scores} && ![string is double -strict $field]} {
                error "power: trim field $column '$field' is not a number"
            }
            dict set row $column $field
        }
        set code [dict get $row code]
        if {![string is entier -strict $code] || $code < 0 || $code > $code_max} {
            error "power: trim code '$code' of [dict get $row corner] is not a code from 0 to $code_max"
        }
        set here [dict create temp [dict get $row search_temp_c] vdd [dict get $row search_vdd_v] \
            vdd_lv [dict get $row search_vdd_lv_v] psat_min [dict get $row psat_min_dbm]]
        if {$search ne "" && $here ne $search} {
            error "power: trim rows disagree on the search conditions"
        }
        set search $here
        foreach other $rows {
            if {abs([dict get $other temp] - [dict get $row temp_c]) < $match_temp
                    && abs([dict get $other vdd] - [dict get $row vdd_v]) < $match_vdd} {
                error "power: trim rows [dict get $other corner] and [dict get $row corner] share a temperature and Vcc"
            }
        }
        lappend rows [dict create corner [dict get $row corner] temp [dict get $row temp_c] \
            vdd [dict get $row vdd_v] vdd_lv [dict get $row vdd_lv_v] code $code \
            search_cross [dict get $row search_cross_dbm] search_backoff [dict get $row search_backoff_dbm] \
            cross [dict get $row cross_dbm] backoff [dict get $row backoff_dbm] gain [dict get $row gain_db]]
    }
    if {[llength $rows] == 0} {
        error "power: the trim table holds no row"
    }
    dict create rows $rows search $search
}

# The trim table for the datasheet, in Markdown: the code of each run with
# the run's conditions and its figures in the search
proc ::lengthsizer::power::trim_table {rows f0 generator} {
    set lines [list "<!-- Generated by $generator; do not edit -->" "" \
        "| run | temperature, C | Vcc, V | vdd_lv, V | peaking code | Psat in the search, dBm | PAE at Psat - 5 dB in the search, % | absolute maximum input power, dBm |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        set cross [dict get $row cross_dbm]
        lappend lines [format "| %s | %s | %s | %s | %d | %.2f | %.2f | %s |" [dict get $row corner] [dict get $row temp_c] \
            [dict get $row vdd_v] [dict get $row vdd_lv_v] [dict get $row code] [dict get $row psat_dbm] \
            [dict get $row pae_bo5_pct] [expr {$cross eq "none" ? "above the staircase" : [format %.2f $cross]}]]
    }
    set first [lindex $rows 0]
    lappend lines "" [format "The code of each run was searched at %g GHz at %s C, Vcc %s V and vdd_lv %s V with the\
        run's model libraries, and is held at the run's own temperature and supplies at all three frequencies.\
        Psat and PAE are read over the usable drive, where no HBT has more than %g V from collector to base.\
        The absolute maximum input power is the available input power at which the greatest collector-base\
        voltage reaches %g V at %g GHz, the run's own temperature and supplies and its code." \
        [expr {$f0*1e-9}] [dict get $first search_temp_c] [dict get $first search_vdd_v] [dict get $first search_vdd_lv_v] \
        $::lengthsizer::loadline::bvcbo $::lengthsizer::loadline::bvcbo [expr {$f0*1e-9}]]
    return "[join $lines \n]\n"
}
