namespace eval ::lengthsizer::power {
    # Available input power of each step of the staircase, dBm
    variable levels {-20 -6 0 4 8}

    # The first step also takes the PA from its operating point to steady
    # drive. Each step ends with two Fourier windows of whole cycles; an even
    # count of cycles holds f/2 and the other lines below whole too.
    variable first_hold 1.6e-9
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

# Control lines for one frequency: the transient, then for each step the
# fundamental over its two last windows, the lines at sixths of f over both,
# the supply power over the last window and the greatest Vce of the output
# devices over the step. Each step is printed as one pwr_level line.
proc ::lengthsizer::power::sweep_lines {frequency terms} {
    variable levels
    variable cycles
    variable step
    variable sixths
    set window [expr {$cycles/$frequency}]
    set stop [level_end [expr {[llength $levels] - 1}]]
    set lines [list \
        "alterparam freq = [format %.6g $frequency]" \
        "reset" \
        "tran [format %g $step] [format %.6g $stop] 0 [format %g $step]" \
        {*}[vce_lines $terms] \
        "let c1 = v(rfout)*cos(2*pi*[format %.6g $frequency]*time)" \
        "let s1 = v(rfout)*sin(2*pi*[format %.6g $frequency]*time)"]
    foreach sixth $sixths {
        set f [format %.6g [expr {$frequency*$sixth/6.0}]]
        lappend lines "let lc$sixth = v(rfout)*cos(2*pi*$f*time)" "let ls$sixth = v(rfout)*sin(2*pi*$f*time)"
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
            "echo \"pwr_level [format %.6g $frequency] $k $level \$&p1 \$&p2 \$&ratio \$&pdc \$&vce \$&cbv\""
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

# The signoff deck: the PA driven from a 50 ohm source at the tool's codes,
# one staircase at each of the three frequencies
proc ::lengthsizer::power::dpa_pwr {sizes generator {terms ""}} {
    variable vce_terms
    variable levels
    if {$terms eq ""} {
        set terms $vce_terms
    }
    set code_max [dict get $sizes bias.code_max]
    set carrier_code [::lengthsizer::bench::check_code $sizes bias.carrier_code $code_max]
    set peaking_code [::lengthsizer::bench::check_code $sizes bias.peaking_code $code_max]
    set lines [list "dpa_pwr bench, generated by $generator; do not edit" \
        ".param carrier_code=$carrier_code peaking_code=$peaking_code freq=[format %.6g [dict get $sizes spec.f0]]" \
        {*}[::lengthsizer::bench::supplies $sizes {vdd_lv}] \
        "Vamp amp 0 pwl([join [staircase] { }])" \
        "Bsource source 0 V = v(amp)*sin(2*pi*freq*time)" \
        "Rsource source rfin 50" \
        "Rload rfout 0 50" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let cb_quiescent = v(xdut.cb)" \
        "echo \"pwr_quiescent \$&cb_quiescent\"" \
        "echo \"pwr_codes $carrier_code $peaking_code\"" \
        "echo \"pwr_steps [llength $levels]\""]
    foreach frequency [frequencies $sizes] {
        lappend lines "" "* [format %.2f [expr {$frequency*1e-9}]] GHZ" {*}[sweep_lines $frequency $terms]
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

proc ::lengthsizer::power::frequencies {sizes} {
    list [dict get $sizes spec.f_low] [dict get $sizes spec.f0] [dict get $sizes spec.f_high]
}

# FIGURES
# The pwr_ lines of a run's log: the quiescent CB base, the codes, the
# step count of the deck and one line a step, as a dict of frequency to its
# steps in order
proc ::lengthsizer::power::steps {text} {
    set found [dict create]
    set quiescent ""
    set codes ""
    set count ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match pwr_* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        foreach word [lrange $words 1 end] {
            if {![::lengthsizer::ngspice::number $word]} {
                error "power: '$word' in '$line' is not a number"
            }
        }
        switch -- [lindex $words 0] {
            pwr_quiescent {
                set quiescent [lindex $words 1]
            }
            pwr_codes {
                set codes [lrange $words 1 2]
            }
            pwr_steps {
                set count [lindex $words 1]
            }
            pwr_level {
                if {[llength $words] != 10} {
                    error "power: cannot read '$line'"
                }
                lassign [lrange $words 1 end] frequency k pin p1 p2 ratio pdc vce cb
                dict lappend found $frequency [dict create k $k pin $pin p1 $p1 p2 $p2 ratio $ratio \
                    pdc $pdc vce $vce cb $cb]
            }
            default {
                error "power: cannot read '$line'"
            }
        }
    }
    if {$quiescent eq "" || $codes eq "" || $count eq ""} {
        error "power: the log holds no quiescent point, codes or step count"
    }
    if {[dict size $found] == 0} {
        error "power: the log holds no step"
    }
    dict for {frequency list} $found {
        if {[llength $list] != $count} {
            error "power: [format %.4g $frequency] Hz has [llength $list] steps, not $count"
        }
    }
    dict create quiescent $quiescent codes $codes steps $found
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

# Every figure of a run's log, as dpa_pwr's post step prints them
proc ::lengthsizer::power::figures {text f0} {
    set run [steps $text]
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
    dict set result trim_code [lindex [dict get $run codes] 1]
    return $result
}
