namespace eval ::lengthsizer::trap {
    namespace import ::lengthsizer::cx::*
    variable ports {in out gnd}
    variable harmonic 3

    # The highest Q at f0, because the trap is in series with the stage
    # output. Widths go down to the PCell's 2 um, because near 60 fF the trap
    # needs about 70 pH, less than any turn of 4 um or more can give.
    variable spiral_widths {10e-6 9e-6 8e-6 7e-6 6e-6 5e-6 4e-6 3e-6 2e-6}
    variable spiral_turns {1 2 3}
    variable spiral_space 2.1e-6
    variable outer_limit 160e-6

    # NOTCH
    variable sizing_tolerance 0.01      ;# network model against 3 f0
    variable check_tolerance 0.02       ;# ngspice against 3 f0
    variable solve_tolerance 2e-4
    variable cap_step 0.9
    variable sweep {40e9 120e9 1601}    ;# 50 MHz steps
}

proc ::lengthsizer::trap::positive {what value} {
    if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
        error "trap: $what must be a positive number, got '$value'"
    }
}

proc ::lengthsizer::trap::seed {c l} {
    positive capacitance $c
    positive inductance $l
    expr {1.0/(2.0*acos(-1)*sqrt($l*$c))}
}

# Inductance that resonates C alone at the harmonic
proc ::lengthsizer::trap::ideal {f0 c} {
    variable harmonic
    expr {1.0/((2.0*acos(-1)*$harmonic*$f0)**2*$c)}
}

# INSTANCES AND NETWORK

proc ::lengthsizer::trap::instances {} {
    list C1 cap_cmim {in out} c L1 inductor2 {in out gnd} l
}

proc ::lengthsizer::trap::part {sizes prefix key} {
    ::lengthsizer::sizes::part $sizes $prefix $key
}

proc ::lengthsizer::trap::elements {sizes prefix {cap_area 1.0}} {
    set elements {}
    foreach {instance kind nodes key} [instances] {
        lappend elements {*}[::lengthsizer::devices::elements $kind $instance $nodes [part $sizes $prefix $key] $cap_area]
    }
    return $elements
}

# The trap between a stage output stand-in (r_load in parallel with c_out,
# as port 1) and r_load (port 2). Port 2 is on the node "out".
proc ::lengthsizer::trap::network {sizes prefix c_out r_load} {
    set elements [elements $sizes $prefix]
    lappend elements [list C c_out in 0 $c_out]
    list $elements [list [list in $r_load] [list out $r_load]]
}

proc ::lengthsizer::trap::transfer {elements ports f} {
    abs [dict get [::lengthsizer::network::sparams $elements $ports $f] s21]
}

# Least |s21| on the bench's sweep, then a golden-section search between the
# neighbours of the least grid point
proc ::lengthsizer::trap::notch {elements ports} {
    variable sweep
    lassign $sweep low high
    set step 1e9
    set count [expr {int(round(($high - $low)/$step))}]
    set best ""
    for {set k 0} {$k <= $count} {incr k} {
        set f [expr {$low + $k*$step}]
        set value [transfer $elements $ports $f]
        if {$best eq "" || $value < [lindex $best 1]} {
            set best [list $f $value]
        }
    }
    set a [expr {max($low, [lindex $best 0] - $step)}]
    set b [expr {min($high, [lindex $best 0] + $step)}]
    set ratio [expr {(sqrt(5.0) - 1.0)/2.0}]
    set x1 [expr {$b - $ratio*($b - $a)}]
    set x2 [expr {$a + $ratio*($b - $a)}]
    set y1 [transfer $elements $ports $x1]
    set y2 [transfer $elements $ports $x2]
    while {$b - $a > 1e-6*$b} {
        if {$y1 < $y2} {
            set b $x2
            set x2 $x1
            set y2 $y1
            set x1 [expr {$b - $ratio*($b - $a)}]
            set y1 [transfer $elements $ports $x1]
        } else {
            set a $x1
            set x1 $x2
            set y1 $y2
            set x2 [expr {$a + $ratio*($b - $a)}]
            set y2 [transfer $elements $ports $x2]
        }
    }
    expr {($a + $b)/2.0}
}

# SIZING

proc ::lengthsizer::trap::with_spiral {sizes prefix l w s n} {
    set d [::lengthsizer::spiral::diameter_total $l $w $s $n]
    dict set sizes $prefix.l.value $l
    dict set sizes $prefix.l.w $w
    dict set sizes $prefix.l.s $s
    dict set sizes $prefix.l.d $d
    dict set sizes $prefix.l.nr_r $n
    dict set sizes $prefix.l.drawn [::lengthsizer::spiral::total $w $s $d $n]
    return $sizes
}

# Inductance of one spiral geometry that puts the notch at the harmonic,
# found by scaling L with the square of the notch error
proc ::lengthsizer::trap::solve {sizes prefix f0 c_out r_load w s n} {
    variable harmonic
    variable solve_tolerance
    set target [expr {$harmonic*$f0}]
    set l [ideal $f0 [dict get $sizes $prefix.c.value]]
    for {set step 0} {$step < 12} {incr step} {
        set sizes [with_spiral $sizes $prefix $l $w $s $n]
        set f [notch {*}[network $sizes $prefix $c_out $r_load]]
        dict set sizes $prefix.f_notch $f
        if {abs($f/$target - 1.0) < $solve_tolerance} {
            break
        }
        set l [expr {$l*($f/$target)**2}]
    }
    return $sizes
}

# The highest-Q spiral at f0 for the drawn capacitor in SIZES. Returns the
# sizes, or "small" or "large" when every spiral falls short of or beyond
# the inductance.
proc ::lengthsizer::trap::spiral {sizes prefix f0 c_out r_load temperature} {
    variable spiral_widths
    variable spiral_turns
    variable spiral_space
    variable outer_limit
    set best ""
    set large 0
    foreach n $spiral_turns {
        foreach w $spiral_widths {
            try {
                set trial [solve $sizes $prefix $f0 $c_out $r_load $w $spiral_space $n]
            } trap {LENGTHSIZER SPIRAL SMALL} {} {
                continue
            }
            set d [dict get $trial $prefix.l.d]
            if {[::lengthsizer::spiral::outer $w $spiral_space $d $n] > $outer_limit} {
                set large 1
                continue
            }
            set q [::lengthsizer::lines::quality $w $spiral_space $d $n $f0 $temperature]
            if {$best eq "" || $q > [lindex $best 0]} {
                set best [list $q $trial]
            }
        }
    }
    if {$best ne ""} {
        return [lindex $best 1]
    }
    expr {$large ? "large" : "small"}
}

# Trap sizes under PREFIX: the MIM nearest C_TARGET and the spiral whose
# notch, between r_load || c_out and r_load, is at 3 f0 in the network model
proc ::lengthsizer::trap::size {f0 c_target c_out r_load {temperature 27.0} {prefix trap}} {
    variable harmonic
    variable sizing_tolerance
    variable cap_step
    positive frequency $f0
    positive capacitance $c_target
    positive "output capacitance" $c_out
    positive "load resistance" $r_load

    set c $c_target
    set direction ""
    while 1 {
        if {[catch {::lengthsizer::devices::cmim_size $c} cap]} {
            error [format "trap: no spiral gives the inductance for a MIM of %.4g F to %.4g F (%s)" \
                $c_target $c $cap]
        }
        set sizes [dict create $prefix.f0 $f0 $prefix.c_target $c_target]
        dict for {key value} $cap {
            dict set sizes $prefix.c.$key $value
        }
        set result [spiral $sizes $prefix $f0 $c_out $r_load $temperature]
        if {$result ni {small large}} {
            break
        }
        # When even the smallest spiral (leads and the PCell's least
        # diameter) has too much inductance, the capacitor is made smaller,
        # so that the harmonic asks for more L; when every spiral is over
        # the outer limit it is made larger. The two never alternate.
        if {$direction ne "" && $direction ne $result} {
            error [format "trap: no spiral fits near %.4g F, where a smaller MIM needs a spiral over the\
                outer limit and a larger one less L than the least spiral" $c]
        }
        set direction $result
        set c [expr {$result eq "small" ? $c*$cap_step : $c/$cap_step}]
    }
    set sizes $result

    set target [expr {$harmonic*$f0}]
    set f [dict get $sizes $prefix.f_notch]
    if {abs($f/$target - 1.0) > $sizing_tolerance} {
        error [format "trap: the notch is at %.4g Hz, more than %g %% from %.4g Hz" \
            $f [expr {100*$sizing_tolerance}] $target]
    }
    dict set sizes $prefix.l.ideal [ideal $f0 [dict get $sizes $prefix.c.value]]
    return $sizes
}

# NETLIST AND BENCH

proc ::lengthsizer::trap::subckt {prefix} {
    string map {. _} $prefix
}

proc ::lengthsizer::trap::netlist {sizes prefix} {
    variable ports
    ::lengthsizer::xschem::netlist [subckt $prefix] $ports [instances] [list ::lengthsizer::trap::part $sizes $prefix]
}

# .ac deck: the trap between the stage stand-in and r_load, and beside it
# the same network with the trap shorted
proc ::lengthsizer::trap::bench {sizes prefix c_out r_load {model ""}} {
    variable harmonic
    variable sweep
    if {$model eq ""} {
        set model [::lengthsizer::spiral_model]
    }
    lassign $sweep low high points
    set target [format %.6g [expr {$harmonic*[dict get $sizes $prefix.f0]}]]
    set name [subckt $prefix]
    set lines [list "$prefix notch of the load voltage against the same network without the trap" \
        ".lib cornerCAP.lib cap_typ" \
        ".lib cornerRES.lib res_typ" \
        ".include [file normalize $model]" \
        [string trimright [netlist $sizes $prefix] \n] \
        "" \
        "* STAGE OUTPUT STAND-IN, TRAP AND LOAD" \
        "Vsource source 0 dc 0 ac 1" \
        "Rsource source drive $r_load" \
        "Cout drive 0 $c_out" \
        "Xtrap drive load 0 $name" \
        "Rload load 0 $r_load" \
        "" \
        "* WITHOUT THE TRAP" \
        "Rbare source bare $r_load" \
        "Cbare bare 0 $c_out" \
        "Rbare_load bare 0 $r_load" \
        "" \
        ".control" \
        "set num_threads=1" \
        "ac lin $points $low $high" \
        "meas ac notch_at min_at vdb(load) from=$low to=$high" \
        "meas ac trap_db find vdb(load) at=$target" \
        "meas ac bare_db find vdb(bare) at=$target" \
        "let f_notch = notch_at" \
        "let attenuation_db = trap_db - bare_db" \
        "print f_notch attenuation_db" \
        ".endc" \
        ".end"]
    return "[join $lines \n]\n"
}

proc ::lengthsizer::trap::readings {text} {
    ::lengthsizer::ngspice::figures $text {f_notch attenuation_db}
}

# ngspice notch of the sized trap; passes within the check tolerance of 3 f0
proc ::lengthsizer::trap::check {sizes prefix c_out r_load folder {model ""}} {
    if {$model eq ""} {
        set model [::lengthsizer::spiral_model]
    }
    if {![file readable $model]} {
        error "trap: spiral model '$model' not found"
    }
    ::lengthsizer::spill [file join $folder trap.sp] [bench $sizes $prefix $c_out $r_load $model]
    set figures [readings [::lengthsizer::ngspice::run $folder trap.sp]]
    judge [dict get $sizes $prefix.f0] $figures
}

proc ::lengthsizer::trap::judge {f0 figures} {
    variable harmonic
    variable check_tolerance
    set target [expr {$harmonic*$f0}]
    set f [dict get $figures f_notch]
    dict create f_notch $f attenuation_db [dict get $figures attenuation_db] target $target \
        error [expr {$f/$target - 1.0}] pass [expr {abs($f/$target - 1.0) <= $check_tolerance}]
}
