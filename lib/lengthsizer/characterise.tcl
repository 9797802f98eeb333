namespace eval ::lengthsizer::characterise {
    # setting, library file, section prefix, typical, extremes
    variable libraries {
        cap     cornerCAP.lib   cap_ typ {wcs bcs}
        res     cornerRES.lib   res_ typ {wcs bcs}
        hbt     cornerHBT.lib   hbt_ typ {wcs bcs}
        process cornerMOSlv.lib mos_ tt  {ss ff}
    }
    # The process corner moves the hv MOS library with the lv one
    variable companions {cornerMOSlv.lib cornerMOShv.lib}
}

# The tool's own corner runs: the locked corners, and each model library
# alone at each of its extremes with the rest typical at 27 C.
proc ::lengthsizer::characterise::runs {tables} {
    variable libraries
    set runs {}
    set typical [dict create]
    foreach {setting file prefix typ extremes} $libraries {
        dict set typical $setting $typ
    }
    foreach corner [dict get $tables corner] {
        set settings [dict create]
        foreach {setting file prefix typ extremes} $libraries {
            if {![dict exists $corner $setting]} {
                error "corner [dict get $corner name] sets no '$setting'"
            }
            dict set settings $setting [dict get $corner $setting]
        }
        lappend runs [list [dict get $corner name] $settings [dict get $corner temp]]
    }
    foreach {setting file prefix typ extremes} $libraries {
        foreach extreme $extremes {
            lappend runs [list $prefix$extreme [dict replace $typical $setting $extreme] 27]
        }
    }
    return $runs
}

proc ::lengthsizer::characterise::header {settings temp} {
    variable libraries
    variable companions
    set lines {}
    foreach {setting file prefix typ extremes} $libraries {
        set choice [dict get $settings $setting]
        if {$choice ne $typ && $choice ni $extremes} {
            error "$setting '$choice' is not one of $typ $extremes"
        }
        lappend lines ".lib $file $prefix$choice"
        if {[dict exists $companions $file]} {
            lappend lines ".lib [dict get $companions $file] $prefix$choice"
        }
    }
    lappend lines ".temp $temp"
    join $lines \n
}

# The bench with models and cells put in after its title line
proc ::lengthsizer::characterise::deck {bench header includes} {
    set lines [split [string trimright $bench \n] \n]
    set body [list [lindex $lines 0] $header]
    foreach path $includes {
        lappend body ".include [file normalize $path]"
    }
    join [concat $body [lrange $lines 1 end]] \n
}

proc ::lengthsizer::characterise::divider {sizes tables netlist folder {model ""}} {
    if {$model eq ""} {
        set model [::lengthsizer::spiral_model]
    }
    foreach path [list $netlist $model] {
        if {![file readable $path]} {
            error "characterisation input '$path' not found"
        }
    }
    set bench [::lengthsizer::bench::divider_sp $sizes "bin/lengthsizer characterise"]
    set wanted {s11_db s11_band_db s21_db s31_db balance_db phase_deg s23_db}
    set results [dict create]
    foreach run [runs $tables] {
        lassign $run name settings temp
        set run_folder [file join $folder $name]
        ::lengthsizer::spill [file join $run_folder divider_sp.sp] \
            "[deck $bench [header $settings $temp] [list $model $netlist]]\n"
        set text [::lengthsizer::ngspice::run $run_folder divider_sp.sp]
        dict set results $name [::lengthsizer::ngspice::figures $text $wanted]
    }
    return $results
}

# Worst of each row over the runs: the least margin to either bound
proc ::lengthsizer::characterise::judge {rows results} {
    set verdicts {}
    foreach row $rows {
        lassign $row name figure min max
        set quantity [lindex [split $figure .] end]
        set worst ""
        dict for {run figures} $results {
            if {![dict exists $figures $quantity]} {
                error "run $run printed no $quantity for row $name"
            }
            set value [dict get $figures $quantity]
            set margins {}
            if {$min ne ""} { lappend margins [expr {$value - $min}] }
            if {$max ne ""} { lappend margins [expr {$max - $value}] }
            if {[llength $margins] == 0} {
                error "row $name has neither min nor max"
            }
            set margin [tcl::mathfunc::min {*}$margins]
            if {$worst eq "" || $margin < [lindex $worst 2]} {
                set worst [list $run $value $margin]
            }
        }
        if {$worst eq ""} {
            error "no runs to judge row $name"
        }
        lassign $worst run value margin
        lappend verdicts [dict create row $name value $value run $run margin $margin \
            min $min max $max pass [expr {$margin >= 0}]]
    }
    return $verdicts
}

proc ::lengthsizer::characterise::report {verdicts results title} {
    set lines [list $title "" [format "%-18s %10s %10s %10s  %-10s %s" row worst min max run verdict]]
    foreach verdict $verdicts {
        lappend lines [format "%-18s %10.3f %10s %10s  %-10s %s" [dict get $verdict row] \
            [dict get $verdict value] [dict get $verdict min] [dict get $verdict max] \
            [dict get $verdict run] [expr {[dict get $verdict pass] ? "met" : "NOT MET"}]]
    }
    set unmet [lmap verdict $verdicts {
        if {[dict get $verdict pass]} continue
        dict get $verdict row
    }]
    lappend lines "" "runs: [join [dict keys $results] {, }]"
    lappend lines [expr {[llength $unmet] ? "not met: [join $unmet {, }]" : "all rows met"}]
    join $lines \n
}

# STAGES
# Each stage bench on its netlist at every run of the characterisation, the
# bias at the bench's quiescent current density; the locked corners take
# their own Vcc and the library runs the specification's
proc ::lengthsizer::characterise::stages {sizes tables xschem folder} {
    set results [dict create]
    foreach run [runs $tables] {
        lassign $run name settings temp
        set vdd [dict get $sizes spec.vcc]
        foreach corner [dict get $tables corner] {
            if {[dict get $corner name] eq $name} {
                set vdd [dict get $corner vdd]
            }
        }
        foreach stage {carrier peaking} {
            dict set results $name $stage [::lengthsizer::stage::measure $sizes $stage \
                [file join $folder $name $stage] [file join $xschem $stage.spice] $settings $temp $vdd]
        }
    }
    return $results
}

proc ::lengthsizer::characterise::stage_report {sizes results} {
    set omega [expr {2.0*acos(-1)*[dict get $sizes spec.f0]}]
    set lines [list "stage benches on xschem's netlists" "" \
        [format "%-10s %20s %9s %9s %20s %9s" run "carrier input, ohm" "gain, dB" "iq, mA" "peaking input, ohm" "Cout, fF"]]
    dict for {run stages} $results {
        set carrier [dict get $stages carrier]
        set peaking [dict get $stages peaking]
        set y [list [dict get $peaking yout_re] [dict get $peaking yout_im]]
        set c_out [expr {[::lengthsizer::cx::im [::lengthsizer::stage::device_output $sizes peaking $y]]/$omega}]
        lappend lines [format "%-10s %20s %9.2f %9.3f %20s %9.1f" $run \
            [format "%.2f%+.2fj" [dict get $carrier zin_re] [dict get $carrier zin_im]] \
            [dict get $carrier gain_db] [expr {[dict get $carrier iq]*1e3}] \
            [format "%.2f%+.2fj" [dict get $peaking zin_re] [dict get $peaking zin_im]] [expr {$c_out*1e15}]]
    }
    lappend lines "" "runs: [join [dict keys $results] {, }]"
    join $lines \n
}
