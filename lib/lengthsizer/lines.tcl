namespace eval ::lengthsizer::lines {
    namespace import ::lengthsizer::cx::*
    variable ports {in out gnd}

    # The highest Q at f0, because the lines carry the whole output power, up
    # to 160 um across, so that a 220 um keep-out leaves a 140 um row in the box
    variable spiral_widths {10e-6 9e-6 8e-6 7e-6 6e-6 5e-6 4e-6}
    variable spiral_turns {1 2 3}
    variable spiral_space 2.1e-6
    variable outer_limit 160e-6

    # SECTION CHECK
    variable phase_limit 3.0    ;# degrees from the section's own length
    variable s11_limit -25.0    ;# dB at f0
    variable sweep_points 51    ;# from f0/50 to f0, to unwrap the phase
}

# EQUATIONS

proc ::lengthsizer::lines::positive {what value} {
    if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
        error "lines: $what must be a positive number, got '$value'"
    }
}

# Low-pass pi section of impedance Z and length THETA degrees
proc ::lengthsizer::lines::pi {z theta f0} {
    positive impedance $z
    positive frequency $f0
    if {![string is double -strict $theta] || !($theta > 0 && $theta <= 90)} {
        error "lines: a section must be over 0 and at most 90 degrees, got '$theta'"
    }
    set omega [expr {2.0*acos(-1)*$f0}]
    set radians [expr {$theta*acos(-1)/180.0}]
    dict create \
        l [expr {$z*sin($radians)/$omega}] \
        c [expr {tan($radians/2.0)/($omega*$z)}]
}

# Section lengths of a line of THETA degrees, all equal and at most 90
proc ::lengthsizer::lines::split {theta} {
    positive length $theta
    set count [expr {int(ceil($theta/90.0 - 1e-9))}]
    lrepeat $count [expr {double($theta)/$count}]
}

# SIZING

proc ::lengthsizer::lines::quality {w s d n f {temperature 27.0}} {
    set z [::lengthsizer::spiral::series_z $w $s $d $n $f $temperature]
    expr {[im $z]/[re $z]}
}

# Geometry {w s d n q} of the highest-Q spiral for L within the outer limit
proc ::lengthsizer::lines::spiral {name l f0 temperature {limit ""} {widths ""}} {
    variable spiral_widths
    variable spiral_turns
    variable spiral_space
    variable outer_limit
    if {$limit ne ""} {
        set outer_limit $limit
    }
    if {$widths ne ""} {
        set spiral_widths $widths
    }
    set best ""
    set oversize 0
    set least Inf
    set least_lead Inf
    foreach n $spiral_turns {
        foreach w $spiral_widths {
            set lead [::lengthsizer::spiral::lead $w $spiral_space $n]
            set floor [::lengthsizer::spiral::total $w $spiral_space [::lengthsizer::spiral::minimum $w $spiral_space $n] $n]
            set least [expr {min($least, $floor)}]
            set least_lead [expr {min($least_lead, $lead)}]
            try {
                set d [::lengthsizer::spiral::diameter_total $l $w $spiral_space $n]
            } trap {LENGTHSIZER SPIRAL SMALL} {} {
                continue
            }
            if {[::lengthsizer::spiral::outer $w $spiral_space $d $n] > $outer_limit} {
                set oversize 1
                continue
            }
            set q [quality $w $spiral_space $d $n $f0 $temperature]
            if {$best eq "" || $q > [lindex $best end]} {
                set best [list $w $spiral_space $d $n $q]
            }
        }
    }
    if {$best ne ""} {
        return $best
    }
    if {$oversize} {
        error [format "lines: %s needs %.4g H a section, and every spiral for it is over the %g um outer limit" \
            $name $l [expr {$outer_limit*1e6}]]
    }
    error [format "lines: %s needs %.4g H a section, below the least spiral of %g to %g um and %s turns\
        (%.4g H, of which the leads alone are at least %.4g H)" $name $l \
        [expr {[tcl::mathfunc::min {*}$spiral_widths]*1e6}] [expr {[tcl::mathfunc::max {*}$spiral_widths]*1e6}] \
        [join $spiral_turns /] $least $least_lead]
}

# Sizes of a line NAME of THETA degrees at impedance Z, cut into equal
# sections that share their end capacitors
proc ::lengthsizer::lines::size {name z theta f0 {temperature 27.0}} {
    positive impedance $z
    positive frequency $f0
    set sections [split $theta]
    set count [llength $sections]
    set ideal [pi $z [lindex $sections 0] $f0]
    set l [dict get $ideal l]
    set c [dict get $ideal c]

    set sizes [dict create $name.z $z $name.theta $theta $name.f0 $f0 $name.sections $count \
        $name.l $l $name.c $c]
    lassign [spiral $name $l $f0 $temperature] w s d n
    set csub [::lengthsizer::spiral::csub $w $s $d $n]
    for {set k 1} {$k <= $count} {incr k} {
        dict set sizes $name.l$k.value $l
        dict set sizes $name.l$k.w $w
        dict set sizes $name.l$k.s $s
        dict set sizes $name.l$k.d $d
        dict set sizes $name.l$k.nr_r $n
        dict set sizes $name.l$k.drawn [::lengthsizer::spiral::total $w $s $d $n]
    }

    # each spiral puts csub/2 on both of its nodes, which the MIM makes up
    for {set k 0} {$k <= $count} {incr k} {
        set spirals [expr {$k == 0 || $k == $count ? 1 : 2}]
        set wanted [expr {$spirals*$c - $spirals*$csub/2.0}]
        if {$wanted <= 0} {
            error [format "lines: %s node %d needs %.4g F, all of it taken by the spirals' substrate capacitance" \
                $name $k [expr {$spirals*$c}]]
        }
        dict for {key value} [::lengthsizer::devices::cmim_size $wanted] {
            dict set sizes $name.c$k.$key $value
        }
    }
    return $sizes
}

# NETWORK AND NETLIST

proc ::lengthsizer::lines::node {k count} {
    if {$k == 0} {
        return in
    }
    if {$k == $count} {
        return out
    }
    return n$k
}

# name kind nodes size-key, for the line's section count in SIZES
proc ::lengthsizer::lines::instances {sizes name} {
    set key $name.sections
    if {![dict exists $sizes $key]} {
        error "sizes hold no $key"
    }
    set count [dict get $sizes $key]
    set instances [list C0 cap_cmim {in gnd} c0]
    for {set k 1} {$k <= $count} {incr k} {
        set a [node [expr {$k - 1}] $count]
        set b [node $k $count]
        lappend instances L$k inductor2 [list $a $b gnd] l$k C$k cap_cmim [list $b gnd] c$k
    }
    return $instances
}

proc ::lengthsizer::lines::part {sizes name key} {
    ::lengthsizer::sizes::part $sizes $name $key
}

proc ::lengthsizer::lines::elements {sizes name {cap_area 1.0}} {
    set elements {}
    foreach {instance kind nodes key} [instances $sizes $name] {
        lappend elements {*}[::lengthsizer::devices::elements $kind $instance $nodes [part $sizes $name $key] $cap_area]
    }
    return $elements
}

proc ::lengthsizer::lines::ports {sizes name} {
    set z [dict get $sizes $name.z]
    list [list in $z] [list out $z]
}

proc ::lengthsizer::lines::netlist {sizes name} {
    variable ports
    ::lengthsizer::xschem::netlist $name $ports [instances $sizes $name] [list ::lengthsizer::lines::part $sizes $name]
}

# Unwrapped s21 phase in degrees, s11 and s21 in dB at f0, from the network model
proc ::lengthsizer::lines::predict {sizes name {cap_area 1.0}} {
    variable sweep_points
    set elements [elements $sizes $name $cap_area]
    set ports [ports $sizes $name]
    set f0 [dict get $sizes $name.f0]
    set phase 0.0
    set last 0.0
    for {set k 1} {$k <= $sweep_points} {incr k} {
        set f [expr {$f0*$k/double($sweep_points)}]
        set s [::lengthsizer::network::sparams $elements $ports $f]
        set angle [arg [dict get $s s21]]
        set step [expr {$angle - $last}]
        set step [expr {$step - 2.0*acos(-1)*round($step/(2.0*acos(-1)))}]
        set phase [expr {$phase + $step}]
        set last $angle
    }
    dict create \
        phase_deg [expr {$phase*180.0/acos(-1)}] \
        s11_db [db [dict get $s s11]] \
        s21_db [db [dict get $s s21]]
}

# SECTION CHECK

# One section of the line as a line of its own. An inner capacitor is shared
# by its two sections: each takes half of the node's whole capacitance less
# its own spiral's csub/2, redrawn as a MIM of its own.
proc ::lengthsizer::lines::section {sizes name k} {
    set count [dict get $sizes $name.sections]
    if {$k < 1 || $k > $count} {
        error "lines: $name has no section $k"
    }
    set single ${name}_section$k
    set spiral [part $sizes $name l$k]
    set section [dict create $single.z [dict get $sizes $name.z] $single.f0 [dict get $sizes $name.f0] \
        $single.theta [expr {[dict get $sizes $name.theta]/double($count)}] $single.sections 1]
    dict for {key value} $spiral {
        dict set section $single.l1.$key $value
    }
    foreach node [list [expr {$k - 1}] $k] side {0 1} {
        set cap [part $sizes $name c$node]
        if {$node > 0 && $node < $count} {
            set total [dict get $cap value]
            foreach neighbour [list $node [expr {$node + 1}]] {
                set total [expr {$total + [csub [part $sizes $name l$neighbour]]/2.0}]
            }
            set cap [::lengthsizer::devices::cmim_size [expr {$total/2.0 - [csub $spiral]/2.0}]]
        }
        dict for {key value} $cap {
            dict set section $single.c$side.$key $value
        }
    }
    list $section $single
}

proc ::lengthsizer::lines::csub {size} {
    ::lengthsizer::spiral::csub [dict get $size w] [dict get $size s] [dict get $size d] [dict get $size nr_r]
}

# .sp deck of line NAME between ports in its own impedance, sweeping up to
# f0 so that cph unwraps the phase
proc ::lengthsizer::lines::deck {sizes name model title} {
    variable sweep_points
    set z [dict get $sizes $name.z]
    set f0 [dict get $sizes $name.f0]
    set lines [list $title \
        ".lib cornerCAP.lib cap_typ" \
        ".lib cornerRES.lib res_typ" \
        ".include [file normalize $model]" \
        [string trimright [netlist $sizes $name] \n] \
        "Xdut in out 0 $name" \
        "V1 in 0 dc 0 ac 1 portnum 1 z0 $z" \
        "V2 out 0 dc 0 ac 1 portnum 2 z0 $z" \
        ".control" \
        "set num_threads=1" \
        "sp lin $sweep_points [format %.6g [expr {$f0/$sweep_points}]] $f0" \
        "let phase = cph(s_2_1)*180/pi" \
        "let last = length(phase) - 1" \
        "let phase_deg = phase\[last\]" \
        "let s11_db = db(s_1_1\[last\])" \
        "let s21_db = db(s_2_1\[last\])" \
        "print phase_deg s11_db s21_db" \
        ".endc" \
        ".end"]
    return "[join $lines \n]\n"
}

proc ::lengthsizer::lines::readings {text} {
    ::lengthsizer::ngspice::figures $text {phase_deg s11_db s21_db}
}

proc ::lengthsizer::lines::simulate {sizes name folder model title} {
    if {$model eq ""} {
        set model [::lengthsizer::spiral_model]
    }
    if {![file readable $model]} {
        error "lines: spiral model '$model' not found"
    }
    ::lengthsizer::spill [file join $folder line.sp] [deck $sizes $name $model $title]
    readings [::lengthsizer::ngspice::run $folder line.sp]
}

# Every section alone in ngspice against its own length; a list of one
# result dict a section
proc ::lengthsizer::lines::section_check {sizes name folder {model ""}} {
    set results {}
    for {set k 1} {$k <= [dict get $sizes $name.sections]} {incr k} {
        lassign [section $sizes $name $k] section single
        set theta [dict get $section $single.theta]
        set figures [simulate $section $single [file join $folder section$k] $model \
            "$name section $k of [dict get $sizes $name.sections] against its own length"]
        lappend results [dict merge [dict create section $k] [judge $theta $figures]]
    }
    return $results
}

# Figures of one section against the phase and s11 limits
proc ::lengthsizer::lines::judge {theta figures} {
    variable phase_limit
    variable s11_limit
    set phase [dict get $figures phase_deg]
    set s11 [dict get $figures s11_db]
    set phase_pass [expr {abs($phase + $theta) <= $phase_limit}]
    set s11_pass [expr {$s11 < $s11_limit}]
    dict create theta $theta phase_deg $phase s11_db $s11 s21_db [dict get $figures s21_db] \
        phase_pass $phase_pass s11_pass $s11_pass pass [expr {$phase_pass && $s11_pass}]
}

# The whole line in ngspice: unwrapped s21 phase, s11 and s21 in dB at f0
proc ::lengthsizer::lines::line_check {sizes name folder {model ""}} {
    simulate $sizes $name $folder $model "$name whole line against its own length"
}
