namespace eval ::lengthsizer::power {
    # Available input power of each step of the staircase, dBm
    variable levels {-20 -6 0 4 8}

    # The first step also takes the PA from its operating point to steady
    # drive. Each step ends with two Fourier windows of whole cycles; an even
    # count of cycles holds f/2 and the other lines below whole too. After a
    # step the fundamental settles in two parts: the bias network within
    # about 2.5 ns, then the HBTs' self-heating with the kit's rth*cth of
    # about 5 ns, at some 0.02 dB a window (doc/power.md, section Settling).
    # With 1.8 ns the step to 0 dBm at slow_hot moved 0.13 dB and with
    # 2.4 ns hbt_wcs moved 0.052 dB, so the later steps are 3.0 ns.
    variable first_hold 1.2e-9
    variable hold 3.0e-9
    variable cycles 12
    variable step 1e-12

    # A step fails the run when its fundamental moves more than settle_limit
    # between the two windows, or when any line at a sixth of the drive
    # frequency that is no harmonic comes within line_limit of it
    variable settle_limit 0.05          ;# dB
    variable line_limit 30.0            ;# dB
    variable sixths {1 2 3 4 5 7 8 9 10 11}
    variable backoff 5.0                ;# dB below each frequency's Psat
    variable compression 1.0            ;# dB, op1db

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
proc ::lengthsizer::power::level_end {k} {
    variable first_hold
    variable hold
    expr {$first_hold + $k*$hold}
}

proc ::lengthsizer::power::amplitude {pin_dbm} {
    expr {2.0*sqrt(2.0*50.0*1e-3*10.0**($pin_dbm/10.0))}
}

# PWL of the source's open-circuit amplitude, a step for each level with
# 1 ps edges
proc ::lengthsizer::power::staircase {} {
    variable levels
    set points [list 0 [format %.6g [amplitude [lindex $levels 0]]]]
    set k 0
    foreach level $levels {
        set end [level_end $k]
        lappend points [format %.6g $end] [format %.6g [amplitude $level]]
        if {$k + 1 < [llength $levels]} {
            lappend points [format %.6g [expr {$end + 1e-12}]] [format %.6g [amplitude [lindex $levels $k+1]]]
        }
        incr k
    }
    return $points
}

# Control lines for one staircase at FREQUENCY: the transient, the
# temperature and Vcc it ran at as a TEMP line, then for each step the
# fundamental over its two last windows, the lines at sixths of f over
# both, the supply power over the last window and the greatest Vce of the
# output devices over the step, printed as one HEAD line a step. With SCORE
# the steps' Pout (dBm) and PAE (%) are also kept in pouts and paes.
proc ::lengthsizer::power::sweep_lines {frequency terms head temp {score 0}} {
    variable levels
    variable cycles
    variable step
    variable sixths
    set window [expr {$cycles/$frequency}]
    set stop [level_end [expr {[llength $levels] - 1}]]
    set lines [list \
        "tran [format %g $step] [format %.6g $stop] 0 [format %g $step]" \
        "let tsense0 = v(tsense)\[0\]" \
        "let vcc0 = v(vcc)\[0\]" \
        "echo \"$temp \$&tsense0 \$&vcc0\"" \
        {*}[vce_lines $terms] \
        "let c1 = v(rfout)*cos(2*pi*[format %.6g $frequency]*time)" \
        "let s1 = v(rfout)*sin(2*pi*[format %.6g $frequency]*time)"]
    foreach sixth $sixths {
        set f [format %.6g [expr {$frequency*$sixth/6.0}]]
        lappend lines "let lc$sixth = v(rfout)*cos(2*pi*$f*time)" "let ls$sixth = v(rfout)*sin(2*pi*$f*time)"
    }
    if {$score} {
        lappend lines "let pouts = vector([llength $levels])" "let paes = vector([llength $levels])"
    }
    set k 0
    foreach level $levels {
        set end [level_end $k]
        set middle [expr {$end - $window}]
        set begin [expr {$end - 2.0*$window}]
        set start [expr {$k == 0 ? 0.0 : [level_end [expr {$k - 1}]]}]
        set times [list [format %.9g $begin] [format %.9g $middle] [format %.9g $end]]
        lassign $times t0 t1 t2
        lappend lines "" \
            "meas tran a1 integ c1 from=$t0 to=$t1" "meas tran b1 integ s1 from=$t0 to=$t1" \
            "meas tran a2 integ c1 from=$t1 to=$t2" "meas tran b2 integ s1 from=$t1 to=$t2" \
            "let p1 = (2*sqrt(a1^2 + b1^2)/[format %.9g $window])^2/100" \
            "let p2 = (2*sqrt(a2^2 + b2^2)/[format %.9g $window])^2/100" \
            "let line = 0"
        foreach sixth $sixths {
            lappend lines \
                "meas tran la integ lc$sixth from=$t0 to=$t2" "meas tran lb integ ls$sixth from=$t0 to=$t2" \
                "let here = (la^2 + lb^2)/[format %.9g $window]^2" \
                "let line = line + pos(here - line)*(here - line)"
        }
        lappend lines \
            "meas tran icc avg i(vcc) from=$t1 to=$t2" \
            "meas tran ilv avg i(vlv) from=$t1 to=$t2" \
            "meas tran vce max vce_all from=[format %.9g [expr {($start + $end)/2.0}]] to=$t2" \
            "meas tran cbv avg v(xdut.cb) from=$t1 to=$t2" \
            "let pdc = -(mean(v(vcc))*icc + mean(v(vdd_lv))*ilv)" \
            "let ratio = 10*log10(100*p2/(line + 1e-30))" \
            "echo \"$head $k $level \$&p1 \$&p2 \$&ratio \$&pdc \$&vce \$&cbv\""
        if {$score} {
            lappend lines "let pouts\[$k\] = 10*log10(p2/1e-3)" \
                "let paes\[$k\] = 100*(p2 - [format %.9g [expr {1e-3*10.0**($level/10.0)}]])/pdc"
        }
        incr k
    }
    return $lines
}

# Vce of the CB and CE devices of both stages, the greatest at each time
# point, as control lines that leave it in vce_all
namespace eval ::lengthsizer::power {
    variable vce_terms {
    {v(xdut.col_c) - v(xdut.xcarrier.mid)} v(xdut.xcarrier.mid)
        {v(xdut.col_p) - v(xdut.xpeaking.mid)} v(xdut.xpeaking.mid)
    }
}

proc ::lengthsizer::power::vce_lines {terms} {
    ::lengthsizer::bench::extreme_lines vce_all greatest $terms
}

# The score of the staircase just run, kept in the const plot when it beats
# the best so far, by the rule of choose: a code that meets psat_min beats
# one that does not; between two that do, the PAE at Psat - 5 dB decides,
# and between two that do not, Psat; the later (higher) code must be
# better by more than tie. It is printed as a pwr_score line.
proc ::lengthsizer::power::score_lines {psat_min} {
    variable levels
    variable backoff
    variable tie
    set count [llength $levels]
    list \
        "let psat = vecmax(pouts)" \
        "let at = -1" \
        "let ix = 0" \
        "while ix < $count" \
        "  if at < 0 & pouts\[ix\] >= psat" \
        "    let at = ix" \
        "  end" \
        "  let ix = ix + 1" \
        "end" \
        "let target = psat - [format %g $backoff]" \
        "let bo5 = -1e9" \
        "let ix = 0" \
        "while ix < at" \
        "  let x0 = pouts\[ix\]" \
        "  let x1 = pouts\[ix + 1\]" \
        "  if bo5 < -1e8 & ((x0 <= target & target <= x1) | (x1 <= target & target <= x0))" \
        "    let bo5 = paes\[ix\]" \
        "    if abs(x1 - x0) > 0" \
        "      let bo5 = paes\[ix\] + (paes\[ix + 1\] - paes\[ix\])*(target - x0)/(x1 - x0)" \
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
# vlv_run, and the row within match_temp and match_vdd gives table_code,
# -1 where no row holds the run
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
        "let table_code = -1"]
    foreach row [dict get $trim rows] {
        lappend lines \
            "if abs(tc - ([format %g [dict get $row temp]])) < $match_temp & abs(vc - ([format %g [dict get $row vdd]])) < $match_vdd" \
            "  let table_code = [dict get $row code]" \
            "end"
    }
    lappend lines "echo \"pwr_table \$&table_code\"" "set table_code = \"\$&table_code\""
}

# The title, parameters and circuit of a power deck at PEAKING_CODE: the PA
# with its supplies and codes, the staircase's source behind 50 ohm, the
# 50 ohm load, and a B source whose voltage is the analysis temperature
proc ::lengthsizer::power::circuit_lines {sizes title peaking_code} {
    set code_max [dict get $sizes bias.code_max]
    set carrier_code [::lengthsizer::bench::check_code $sizes bias.carrier_code $code_max]
    ::lengthsizer::bench::valid_code "peaking code" $peaking_code $code_max
    list "$title; do not edit" \
        ".param carrier_code=$carrier_code peaking_code=$peaking_code freq=[format %.6g [dict get $sizes spec.f0]]" \
        {*}[::lengthsizer::bench::supplies $sizes {vdd_lv}] \
        "Vamp amp 0 pwl([join [staircase] { }])" \
        "Bsource source 0 V = v(amp)*sin(2*pi*freq*time)" \
        "Rsource source rfin 50" \
        "Rload rfout 0 50" \
        "* the analysis temperature, printed with every analysis" \
        "Btemp tsense 0 V = temper"
}

# The signoff deck: the PA driven from a 50 ohm source. The operating point
# gives the run's temperature and supplies, which find its row of TRIM (as
# read_trim gives it) and so its code. The deck searches the peaking code
# over that code and its two neighbours at 26.5 GHz, the search temperature
# and the nominal supplies, issuing 'option temp' after every reset
# (design review finding 24), then restores the run's supplies and, through
# reset, its temperature, and runs one staircase at each of the three
# frequencies at the chosen code.
proc ::lengthsizer::power::dpa_pwr {sizes generator trim {terms ""}} {
    variable vce_terms
    variable levels
    if {$terms eq ""} {
        set terms $vce_terms
    }
    set code_max [dict get $sizes bias.code_max]
    set carrier_code [::lengthsizer::bench::check_code $sizes bias.carrier_code $code_max]
    set f0 [dict get $sizes spec.f0]
    set search [dict get $trim search]
    dict with search {}
    set lines [list \
        {*}[circuit_lines $sizes "dpa_pwr bench, generated by $generator" \
            [::lengthsizer::bench::check_code $sizes bias.peaking_code $code_max]] \
        ".control" \
        "set num_threads=1" \
        {*}[table_lines $trim] \
        "echo \"pwr_rule [format %g $psat_min] [format %g $temp] [format %g $vdd] [format %g $vdd_lv] $code_max\"" \
        "echo \"pwr_steps [llength $levels]\"" \
        "if table_code >= 0" \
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
        {*}[sweep_lines $f0 $terms "pwr_search \$code" "pwr_search_temp \$code" 1] \
        {*}[score_lines $psat_min] \
        "end" \
        "end" \
        "echo \"pwr_trim \$&best_code\"" \
        "set best_code = \"\$&best_code\"" \
        "" "* the run's own supplies and, through reset, its temperature, at the chosen code" \
        "alterparam peaking_code = \$best_code" \
        "alterparam vdd = \$vdd_run" \
        "alterparam vdd_lv = \$vlv_run" \
        "reset" \
        "op" \
        "let cb_quiescent = v(xdut.cb)" \
        "echo \"pwr_quiescent \$&cb_quiescent\"" \
        "echo \"pwr_codes $carrier_code \$best_code\""]
    foreach frequency [frequencies $sizes] {
        lappend lines "" "* [format %.2f [expr {$frequency*1e-9}]] GHZ" \
            "alterparam freq = [format %.6g $frequency]" \
            "reset" \
            {*}[sweep_lines $frequency $terms "pwr_level [format %.6g $frequency]" \
                "pwr_hold_temp [format %.6g $frequency]"]
    }
    lappend lines "end" ".endc" ".end"
    return "[join $lines \n]\n"
}

# The tool's search deck: one staircase at f0 at CODE, under a header that
# sets the run's libraries, the search temperature and the nominal supplies
proc ::lengthsizer::power::search_deck {sizes generator code {terms ""}} {
    variable vce_terms
    variable levels
    if {$terms eq ""} {
        set terms $vce_terms
    }
    set carrier_code [::lengthsizer::bench::check_code $sizes bias.carrier_code [dict get $sizes bias.code_max]]
    set f0 [dict get $sizes spec.f0]
    set lines [list {*}[circuit_lines $sizes "dpa_pwr search staircase, generated by $generator" $code] \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let cb_quiescent = v(xdut.cb)" \
        "echo \"pwr_quiescent \$&cb_quiescent\"" \
        "echo \"pwr_codes $carrier_code $code\"" \
        "echo \"pwr_steps [llength $levels]\"" \
        {*}[sweep_lines $f0 $terms "pwr_level [format %.6g $f0]" "pwr_hold_temp [format %.6g $f0]"] \
        ".endc" ".end"]
    return "[join $lines \n]\n"
}

proc ::lengthsizer::power::frequencies {sizes} {
    list [dict get $sizes spec.f_low] [dict get $sizes spec.f0] [dict get $sizes spec.f_high]
}

# FIGURES
# The pwr_ lines of a run's log as a dict: quiescent (the CB base), codes
# (carrier and peaking), count (steps a staircase), steps (frequency to its
# steps in order) and, from a deck with the in-deck search, corner
# {temp vcc vdd_lv}, table (the trim table's code), rule {psat_min temp vdd
# vdd_lv code_max}, search (code to its steps), search_temps and hold_temps
# (code or frequency to {temp vcc}), scores (code to {psat bo5 meets}) and
# trim (the chosen code). A line that cannot be read fails.
proc ::lengthsizer::power::steps {text} {
    set run [dict create steps {} search {} search_temps {} hold_temps {} scores {}]
    # keyword, count of numbers after it
    set shapes {pwr_quiescent 1 pwr_codes 2 pwr_steps 1 pwr_level 9 pwr_search 9 pwr_corner 3
        pwr_table 1 pwr_rule 5 pwr_search_temp 3 pwr_hold_temp 3 pwr_score 4 pwr_trim 1}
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
                lassign $values where k pin p1 p2 ratio pdc vce cb
                set field [expr {$key eq "pwr_level" ? "steps" : "search"}]
                set list [expr {[dict exists $run $field $where] ? [dict get $run $field $where] : {}}]
                lappend list [dict create k $k pin $pin p1 $p1 p2 $p2 ratio $ratio pdc $pdc vce $vce cb $cb]
                dict set run $field $where $list
            }
            pwr_search_temp { dict set run search_temps [lindex $values 0] [lrange $values 1 2] }
            pwr_hold_temp { dict set run hold_temps [lindex $values 0] [lrange $values 1 2] }
            pwr_score { dict set run scores [lindex $values 0] [lrange $values 1 3] }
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

# One frequency: every step must have settled and hold no line near the
# fundamental. Psat is the largest Pout, PAE at back-off is interpolated on
# the Pout axis at Psat - 5 dB, and op1db is the Pout where the gain has
# fallen 1 dB from that of the first step.
proc ::lengthsizer::power::frequency_figures {frequency steps} {
    variable settle_limit
    variable line_limit
    variable backoff
    variable compression
    set pouts {}
    set gains {}
    set paes {}
    set vce 0.0
    foreach step $steps {
        dict with step {}
        if {$p1 <= 0 || $p2 <= 0 || $pdc <= 0} {
            error [format "power: %.4g GHz step %d has no output or supply power" [expr {$frequency*1e-9}] $k]
        }
        set moved [expr {abs(10.0*log10($p2/$p1))}]
        if {$moved > $settle_limit} {
            error [format "power: %.4g GHz step %d at %g dBm moved %.3f dB between its windows, more than %g dB" \
                [expr {$frequency*1e-9}] $k $pin $moved $settle_limit]
        }
        if {$ratio < $line_limit} {
            error [format "power: %.4g GHz step %d at %g dBm holds a line %.1f dB below the fundamental, within %g dB" \
                [expr {$frequency*1e-9}] $k $pin $ratio $line_limit]
        }
        set pin_w [expr {1e-3*10.0**($pin/10.0)}]
        lappend pouts [expr {10.0*log10($p2/1e-3)}]
        lappend gains [expr {10.0*log10($p2/1e-3) - $pin}]
        lappend paes [expr {100.0*($p2 - $pin_w)/$pdc}]
        set vce [expr {max($vce, [dict get $step vce])}]
        set top_cb $cb
    }
    set psat [tcl::mathfunc::max {*}$pouts]
    set at [lsearch -exact $pouts $psat]
    set bo5 [interpolate [lrange $pouts 0 $at] [lrange $paes 0 $at] [expr {$psat - $backoff}]]
    if {$bo5 eq ""} {
        error [format "power: %.4g GHz: the staircase starts above Psat - %g dB (%.2f dBm)" \
            [expr {$frequency*1e-9}] $backoff [expr {$psat - $backoff}]]
    }
    set op1db [interpolate $gains $pouts [expr {[lindex $gains 0] - $compression}]]
    dict create psat_dbm $psat pae_peak_pct [tcl::mathfunc::max {*}$paes] pae_bo5_pct $bo5 \
        op1db_dbm $op1db vce_peak_v $vce gain_low_db [lindex $gains 0] cb_top_v $top_cb \
        pouts $pouts gains $gains paes $paes
}

# The band's figures: each row takes the worst of the three frequencies,
# the least for a minimum and the greatest for vce_peak_v; op1db and the
# gain at the lowest step are taken at f0
namespace eval ::lengthsizer::power {
    variable worst {psat_dbm least pae_peak_pct least pae_bo5_pct least vce_peak_v greatest}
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
        if {abs($frequency - $f0) <= 1e-6*$f0} {
            set centre $figures
        }
    }
    if {$centre eq ""} {
        error "power: no staircase at f0"
    }
    foreach figure {op1db_dbm gain_low_db} {
        dict set result $figure [dict get $centre $figure]
    }
    return $result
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
# pairs that returns, in the same order, a dict with psat_dbm and
# pae_bo5_pct for each. Returns a dict of run to {code C scores S}.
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
                dict set scores {*}$job [dict filter $result key psat_dbm pae_bo5_pct]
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

# Every figure of a run's log, as dpa_pwr's post step prints them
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
        set here [expr {[dict get $figures cb_top_v] - [dict get $run quiescent]}]
        if {abs($here) > abs($shift)} {
            set shift $here
        }
    }
    dict set result cb_shift_v $shift
    dict set result trim_code $trim
    dict set result trim_table_code [expr {int([dict get $run table])}]
    return $result
}

# The figures of one of the tool's search staircases at f0, which must have
# run at TEMP and VDD
proc ::lengthsizer::power::search_figures {text f0 temp vdd} {
    set run [steps $text]
    set frequencies [dict keys [dict get $run steps]]
    if {[llength $frequencies] != 1 || abs([lindex $frequencies 0] - $f0) > 1e-6*$f0} {
        error "power: a search log holds staircases at {$frequencies}, not at f0 alone"
    }
    set frequency [lindex $frequencies 0]
    hold_conditions $run $frequency "the search staircase at code [lindex [dict get $run codes] 1]" $temp $vdd
    frequency_figures $frequency [dict get $run steps $frequency]
}

# TRIM TABLE
# build/SPEC/trim.csv: a header line, then one row a run with the run's
# temperature and supplies, its code, that code's Psat and PAE at back-off
# in the search, the conditions of the search, the psat limit it held, the
# count of staircases and each code's scores as code:psat:pae
namespace eval ::lengthsizer::power {
    variable trim_columns {corner temp_c vdd_v vdd_lv_v code psat_dbm pae_bo5_pct search_temp_c
        search_vdd_v search_vdd_lv_v psat_min_dbm staircases scores}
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
# temp, vdd, vdd_lv, code) and search (temp, vdd, vdd_lv, psat_min), the
# same for every row. A missing column, a field that is no number, a code
# outside 0 to CODE_MAX or rows that disagree on the search fail.
proc ::lengthsizer::power::read_trim {text code_max} {
    variable trim_columns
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
            vdd [dict get $row vdd_v] vdd_lv [dict get $row vdd_lv_v] code $code]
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
        "| run | temperature, C | Vcc, V | vdd_lv, V | peaking code | Psat in the search, dBm | PAE at Psat - 5 dB in the search, % |" \
        "|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lappend lines [format "| %s | %s | %s | %s | %d | %.2f | %.2f |" [dict get $row corner] [dict get $row temp_c] \
            [dict get $row vdd_v] [dict get $row vdd_lv_v] [dict get $row code] [dict get $row psat_dbm] \
            [dict get $row pae_bo5_pct]]
    }
    set first [lindex $rows 0]
    lappend lines "" [format "The code of each run was searched at %g GHz at %s C, Vcc %s V and vdd_lv %s V with the\
        run's model libraries, and is held at the run's own temperature and supplies at all three frequencies." \
        [expr {$f0*1e-9}] [dict get $first search_temp_c] [dict get $first search_vdd_v] [dict get $first search_vdd_lv_v]]
    return "[join $lines \n]\n"
}
