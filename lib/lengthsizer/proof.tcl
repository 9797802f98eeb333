namespace eval ::lengthsizer::proof {
    namespace import ::lengthsizer::cx::*
    # largest complex difference of any S-parameter; one element doubled or
    # halved moves at least one of them by more (tests/proof.test)
    variable tolerance 0.01
    variable names {s11 s21 s31 s12 s22 s32 s13 s23 s33}
}

# Independent check of the tool's prediction: an ngspice .sp run of the
# emitted divider netlist with the kit's models and our spiral model.
proc ::lengthsizer::proof::deck {sizes netlist model} {
    set lines [list "divider proof against the lengthsizer prediction" \
        ".lib cornerCAP.lib cap_typ" \
        ".lib cornerRES.lib res_typ" \
        ".include [file normalize $model]" \
        ".include [file normalize $netlist]" \
        "Xdut rfin out_c out_p 0 divider" {*}[::lengthsizer::divider::port_sources $sizes]]
    set f0 [dict get $sizes spec.f0]
    set vectors {}
    foreach name [set [namespace current]::names] {
        lappend vectors "s_[string index $name 1]_[string index $name 2]"
    }
    lappend lines ".control" "set num_threads=1" "sp lin 1 $f0 $f0" \
        "print [join $vectors { }]" ".endc" ".end"
    return "[join $lines \n]\n"
}

# S-parameters printed as "s_J_K = re,im"
proc ::lengthsizer::proof::parse {text} {
    variable names
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*s_(\d)_(\d)\s*=\s*(\S+)\s*$} $line -> j k value]} {
            continue
        }
        set parts [split $value ,]
        if {[llength $parts] != 2 || ![::lengthsizer::ngspice::number [lindex $parts 0]]
                || ![::lengthsizer::ngspice::number [lindex $parts 1]]} {
            error "garbled S-parameter line '$line'"
        }
        dict set found s$j$k [list [expr {double([lindex $parts 0])}] [expr {double([lindex $parts 1])}]]
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$name missing from the ngspice output"
        }
    }
    return $found
}

proc ::lengthsizer::proof::compare {predicted simulated {limit ""}} {
    variable names
    variable tolerance
    if {$limit eq ""} {
        set limit $tolerance
    }
    set worst 0.0
    set worst_name ""
    foreach name $names {
        set error [abs [sub [dict get $predicted $name] [dict get $simulated $name]]]
        if {$error >= $worst} {
            set worst $error
            set worst_name $name
        }
    }
    dict create pass [expr {$worst <= $limit}] worst $worst worst_name $worst_name limit $limit
}

proc ::lengthsizer::proof::divider {sizes netlist folder {model ""}} {
    if {$model eq ""} {
        set model [::lengthsizer::spiral_model]
    }
    foreach path [list $netlist $model] {
        if {![file readable $path]} {
            error "proof input '$path' not found"
        }
    }
    ::lengthsizer::spill [file join $folder proof.sp] [deck $sizes $netlist $model]
    set simulated [parse [::lengthsizer::ngspice::run $folder proof.sp]]
    set predicted [dict get [::lengthsizer::divider::predict $sizes] sparams]
    set result [compare $predicted $simulated]
    dict set result predicted $predicted
    dict set result simulated $simulated
    return $result
}

proc ::lengthsizer::proof::report {result} {
    set lines {}
    foreach name [set [namespace current]::names] {
        set p [dict get $result predicted $name]
        set s [dict get $result simulated $name]
        lappend lines [format "%-4s predicted %7.2f dB %7.1f deg  ngspice %7.2f dB %7.1f deg" $name \
            [db $p] [expr {[arg $p]*180/acos(-1)}] [db $s] [expr {[arg $s]*180/acos(-1)}]]
    }
    lappend lines [format "worst difference |dS| = %.4f at %s (limit %.3f): %s" \
        [dict get $result worst] [dict get $result worst_name] [dict get $result limit] \
        [expr {[dict get $result pass] ? "PASS" : "FAIL"}]]
    join $lines \n
}
