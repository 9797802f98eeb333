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

# The model to run NETLIST with, after both are found readable
proc ::lengthsizer::characterise::inputs {netlist {model ""}} {
    if {$model eq ""} {
        set model [::lengthsizer::spiral_model]
    }
    foreach path [list $netlist $model] {
        if {![file readable $path]} {
            error "characterisation input '$path' not found"
        }
    }
    return $model
}

# Model libraries, temperature and supplies of RUN in front of a deck; with
# CONDITIONS (a dict with temp, vdd and vdd_lv) the run's libraries at
# those
proc ::lengthsizer::characterise::run_header {tables run {conditions ""}} {
    lassign $run name settings temp
    lassign [supplies $tables $name] vdd vdd_lv
    if {$conditions ne ""} {
        lassign [lmap key {temp vdd vdd_lv} {dict get $conditions $key}] temp vdd vdd_lv
    }
    join [list [header $settings $temp] ".param vdd=$vdd vdd_lv=$vdd_lv"] \n
}

proc ::lengthsizer::characterise::divider {sizes tables netlist folder {model ""}} {
    set model [inputs $netlist $model]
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
        set vdd [stage_vdd $sizes $tables $name]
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

proc ::lengthsizer::characterise::stage_vdd {sizes tables name} {
    set vdd [dict get $sizes spec.vcc]
    foreach corner [dict get $tables corner] {
        if {[dict get $corner name] eq $name} {
            set vdd [dict get $corner vdd]
        }
    }
    return $vdd
}

# The locked corners as the stage benches take them, {name settings temp vdd}
proc ::lengthsizer::characterise::stage_corners {sizes tables} {
    lmap run [power_runs $tables 0] {
        lappend run [stage_vdd $sizes $tables [lindex $run 0]]
    }
}

# STAGE NETLISTS AGAINST THE SCHEMATIC
namespace eval ::lengthsizer::characterise {
    variable stage_zin_limit 0.10       ;# |Zin - Zin_sch|/|Zin_sch|
    variable stage_gain_limit 1.0       ;# dB
}

# The netlist of each stage in each folder of FOLDERS (netlist kind to
# folder), as {kind {stage path ...} ...}. The wired kind's files are
# STAGE_wired.spice, the others' STAGE.spice. Every file is read before any
# run, and its subcircuit must take the stage bench's ports in order.
proc ::lengthsizer::characterise::stage_netlists {folders} {
    set paths [dict create]
    dict for {kind folder} $folders {
        foreach stage {carrier peaking} {
            set path [file join $folder $stage[expr {$kind eq "wired" ? "_wired" : ""}].spice]
            set text [::lengthsizer::slurp $path "$stage $kind netlist"]
            set want [concat $stage $::lengthsizer::stage::ports]
            set found ""
            foreach line [split $text \n] {
                set words [regexp -all -inline {\S+} $line]
                if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $stage} {
                    set found [lrange $words 1 end]
                }
            }
            if {$found eq ""} {
                error "$stage $kind netlist '$path' holds no .subckt $stage"
            }
            if {$found ne $want} {
                error "$stage $kind netlist '$path' has ports '[lrange $found 1 end]', want '[lrange $want 1 end]'"
            }
            dict set paths $kind $stage $path
        }
    }
    return $paths
}

# Stages whose cell row still stands in the pending file (a row
# lengthsizer:cell:STAGE), and the verdict line of a run: misses of listed
# stages are printed and pass, any other miss fails
proc ::lengthsizer::characterise::listed_stages {path} {
    set text [::lengthsizer::slurp $path "pending list"]
    set stages {}
    foreach line [split $text \n] {
        if {[regexp {^lengthsizer:cell:(\w+)\s+\S} $line -> stage]} {
            lappend stages $stage
        }
    }
    return $stages
}

proc ::lengthsizer::characterise::listed_verdict {rows pending} {
    set missed {}
    foreach row $rows {
        if {![dict get $row pass]} {
            lappend missed [dict get $row stage]
        }
    }
    set missed [lsort -unique $missed]
    if {[llength $missed] == 0} {
        return [list 1 ""]
    }
    if {$pending eq ""} {
        return [list 0 ""]
    }
    set listed [listed_stages $pending]
    set unlisted {}
    foreach stage $missed {
        if {$stage ni $listed} {
            lappend unlisted $stage
        }
    }
    if {[llength $unlisted] > 0} {
        return [list 0 "not listed in $pending: [join $unlisted {, }]"]
    }
    list 1 "listed in $pending by their cell rows: [join $missed {, }]"
}

# The stage bench at each locked corner on each netlist of PATHS ({kind
# {stage path ...} ...}), as {stage {corner {kind figures}}}
proc ::lengthsizer::characterise::stage_compare {sizes tables paths folder} {
    set results [dict create]
    foreach corner [stage_corners $sizes $tables] {
        lassign $corner name settings temp vdd
        dict for {kind stages} $paths {
            dict for {stage path} $stages {
                dict set results $stage $name $kind [::lengthsizer::stage::measure $sizes $stage \
                    [file join $folder $name $stage $kind] $path $settings $temp $vdd]
            }
        }
    }
    return $results
}

# Each netlist against the schematic at the same stage and corner: Zin
# within stage_zin_limit of the schematic's magnitude, gain within
# stage_gain_limit
proc ::lengthsizer::characterise::stage_deviations {results} {
    variable stage_zin_limit
    variable stage_gain_limit
    set rows {}
    dict for {stage corners} $results {
        dict for {corner kinds} $corners {
            if {![dict exists $kinds schematic]} {
                error "$stage at $corner has no schematic run to compare against"
            }
            set reference [dict get $kinds schematic]
            set z_sch [list [dict get $reference zin_re] [dict get $reference zin_im]]
            if {[::lengthsizer::cx::abs $z_sch] == 0} {
                error "$stage at $corner: the schematic's input impedance is zero"
            }
            dict for {kind figures} $kinds {
                if {$kind eq "schematic"} {
                    continue
                }
                set z [list [dict get $figures zin_re] [dict get $figures zin_im]]
                set zin_dev [expr {[::lengthsizer::cx::abs [::lengthsizer::cx::sub $z $z_sch]]/[::lengthsizer::cx::abs $z_sch]}]
                set gain_dev [expr {[dict get $figures gain_db] - [dict get $reference gain_db]}]
                lappend rows [dict create stage $stage corner $corner netlist $kind zin_dev $zin_dev gain_dev $gain_dev \
                    pass [expr {$zin_dev <= $stage_zin_limit && abs($gain_dev) <= $stage_gain_limit}]]
            }
        }
    }
    return $rows
}

# The row of the greatest Zin deviation and the row of the greatest gain
# deviation of each netlist, {kind {zin row gain row}}
proc ::lengthsizer::characterise::stage_worst {rows} {
    set worst [dict create]
    foreach row $rows {
        set kind [dict get $row netlist]
        foreach {figure value} [list zin [dict get $row zin_dev] gain [expr {abs([dict get $row gain_dev])}]] {
            if {![dict exists $worst $kind $figure]} {
                dict set worst $kind $figure $row
                continue
            }
            set kept [dict get $worst $kind $figure]
            set before [expr {$figure eq "zin" ? [dict get $kept zin_dev] : abs([dict get $kept gain_dev])}]
            if {$value > $before} {
                dict set worst $kind $figure $row
            }
        }
    }
    return $worst
}

proc ::lengthsizer::characterise::stage_compare_report {results rows} {
    variable stage_zin_limit
    variable stage_gain_limit
    set lines [list "stage benches against the schematic at the locked corners" "" \
        [format "%-8s %-10s %-10s %18s %9s %9s %9s  %s" stage corner netlist "Zin, ohm" "gain, dB" "dZin, %" \
            "dgain, dB" verdict]]
    set judged [dict create]
    foreach row $rows {
        dict set judged [dict get $row stage] [dict get $row corner] [dict get $row netlist] $row
    }
    dict for {stage corners} $results {
        dict for {corner kinds} $corners {
            dict for {kind figures} $kinds {
                set z [format "%.2f%+.2fj" [dict get $figures zin_re] [dict get $figures zin_im]]
                set line [format "%-8s %-10s %-10s %18s %9.2f" $stage $corner $kind $z [dict get $figures gain_db]]
                if {[dict exists $judged $stage $corner $kind]} {
                    set row [dict get $judged $stage $corner $kind]
                    append line [format " %9.2f %9.2f  %s" [expr {100.0*[dict get $row zin_dev]}] \
                        [dict get $row gain_dev] [expr {[dict get $row pass] ? "met" : "NOT MET"}]]
                }
                lappend lines $line
            }
        }
    }
    lappend lines ""
    dict for {kind worst} [stage_worst $rows] {
        set zin [dict get $worst zin]
        set gain [dict get $worst gain]
        lappend lines [format "worst %s: Zin %.2f %% (%s %s), gain %+.2f dB (%s %s)" $kind \
            [expr {100.0*[dict get $zin zin_dev]}] [dict get $zin stage] [dict get $zin corner] \
            [dict get $gain gain_dev] [dict get $gain stage] [dict get $gain corner]]
    }
    set unmet [lmap row $rows {
        if {[dict get $row pass]} continue
        string cat [dict get $row stage] " " [dict get $row corner] " " [dict get $row netlist]
    }]
    lappend lines [format "limits: Zin within %g %% of the schematic's magnitude, gain within %g dB" \
        [expr {100.0*$stage_zin_limit}] $stage_gain_limit]
    lappend lines [expr {[llength $unmet] ? "not met: [join $unmet {, }]" : "all rows met"}]
    join $lines \n
}

# STAGE STABILITY
# The stability bench at each locked corner on each netlist of PATHS ({kind
# {stage path ...} ...}), as many runs at once as nproc gives; {stage
# {corner {kind figures}}}
proc ::lengthsizer::characterise::stage_stability {sizes tables paths folder} {
    set jobs {}
    set keys {}
    foreach corner [stage_corners $sizes $tables] {
        dict for {kind stages} $paths {
            dict for {stage path} $stages {
                lappend jobs [stability_deck $sizes $stage $path $corner [file join $folder [lindex $corner 0] $stage $kind]]
                lappend keys [list $stage [lindex $corner 0] $kind]
            }
        }
    }
    set results [dict create]
    foreach key $keys log [::lengthsizer::ngspice::run_many $jobs] {
        dict set results {*}$key [::lengthsizer::ngspice::figures $log [::lengthsizer::stage::stability_figures]]
    }
    return $results
}

# The stability deck of STAGE on NETLIST at CORNER ({name settings temp
# vdd}) written in FOLDER; returns {folder deck}
proc ::lengthsizer::characterise::stability_deck {sizes stage netlist corner folder {probe ""}} {
    lassign $corner name settings temp vdd
    if {![file readable $netlist]} {
        error "$stage: netlist '$netlist' not found"
    }
    set header [join [list [header $settings $temp] ".param vdd=$vdd"] \n]
    set bench [::lengthsizer::stage::stability_bench $sizes $stage "bin/lengthsizer stage-stability" $probe]
    ::lengthsizer::spill [file join $folder ${stage}_stability.sp] \
        "[deck $bench $header [list [::lengthsizer::spiral_model] $netlist]]\n"
    list $folder ${stage}_stability.sp
}

# Rollett: K above 1 and |delta| below 1 over the sweep in both bias states
proc ::lengthsizer::characterise::stability_rows {results} {
    set rows {}
    dict for {stage corners} $results {
        dict for {corner kinds} $corners {
            dict for {kind figures} $kinds {
                set k [dict get $figures k_wide]
                set delta [dict get $figures delta_wide]
                lappend rows [dict create stage $stage corner $corner netlist $kind k $k delta $delta \
                    pass [expr {$k > 1.0 && $delta < 1.0}]]
            }
        }
    }
    return $rows
}

proc ::lengthsizer::characterise::stability_report {results rows} {
    set lines [list "stage stability from 1 to 80 GHz, CE bias on and off" "" \
        [format "%-8s %-10s %-10s %8s %7s %8s %7s %8s %7s %8s %7s  %s" stage corner netlist \
            K_on GHz |d|_on GHz K_off GHz |d|_off GHz verdict]]
    foreach row $rows {
        set figures [dict get $results [dict get $row stage] [dict get $row corner] [dict get $row netlist]]
        set line [format "%-8s %-10s %-10s" [dict get $row stage] [dict get $row corner] [dict get $row netlist]]
        foreach state {on off} {
            append line [format " %8.3f %7.2f %8.3f %7.2f" [dict get $figures k_wide_$state] \
                [expr {[dict get $figures k_hz_$state]/1e9}] [dict get $figures delta_wide_$state] \
                [expr {[dict get $figures delta_hz_$state]/1e9}]]
        }
        lappend lines "$line  [expr {[dict get $row pass] ? "met" : "NOT MET"}]"
    }
    set unmet [lmap row $rows {
        if {[dict get $row pass]} continue
        format "%s %s %s (K %.3f, |delta| %.3f)" [dict get $row stage] [dict get $row corner] [dict get $row netlist] \
            [dict get $row k] [dict get $row delta]
    }]
    lappend lines "" "K is the least and |d| the greatest over the sweep, each with its frequency; on is the bench's" \
        "quiescent point, off the CE bias source at 0 V; each row must hold K > 1 and |delta| < 1 in both"
    lappend lines [expr {[llength $unmet] ? "not met: [join $unmet {, }]" : "all rows met"}]
    join $lines \n
}

# WHOLE PA
# dpa_sp and dpa_bias on one netlist at every run. The locked corners take
# their own Vcc and vdd_lv, the library runs those of the typical corner.
namespace eval ::lengthsizer::characterise {
    # own rows beside the specification's: the stage-input split of design
    # review finding 3, lv drains at or below vdd_lv within ngspice's 1 uV,
    # the DAC saturation margin, and the CE current left with en low
    variable own_rows {
        {split_imbalance dpa_sp.split_imbalance_db {} 0.5}
        {lv_headroom dpa_bias.lv_headroom_v -1e-6 {}}
        {dac_margin dpa_bias.dac_margin_v 0.2 {}}
        {iq_off dpa_bias.iq_off_a {} 1e-6}
    }
    variable dpa_benches {dpa_sp dpa_bias}
}

proc ::lengthsizer::characterise::supplies {tables name} {
    set typical ""
    foreach corner [dict get $tables corner] {
        if {[dict get $corner name] eq "tt"} {
            set typical $corner
        }
    }
    if {$typical eq ""} {
        error "the limits name no tt corner"
    }
    set chosen $typical
    foreach corner [dict get $tables corner] {
        if {[dict get $corner name] eq $name} {
            set chosen $corner
        }
    }
    if {![dict exists $chosen params] || ![regexp {vdd_lv\s*=\s*([0-9.eE+-]+)} [dict get $chosen params] -> vdd_lv]} {
        error "corner [dict get $chosen name] sets no vdd_lv"
    }
    list [dict get $chosen vdd] $vdd_lv
}

proc ::lengthsizer::characterise::dpa {sizes tables netlist folder trim} {
    variable dpa_benches
    set model [inputs $netlist]
    set wanted [dict create \
        dpa_sp [::lengthsizer::bench::dpa_figures] \
        dpa_bias {iq_error_pct iq_carrier_a iq_peaking_a cb_v lv_drain_max_v lv_headroom_v dac_margin_v iq_off_a}]
    set results [dict create]
    foreach run [runs $tables] {
        set name [lindex $run 0]
        set header [run_header $tables $run]
        set figures [dict create]
        foreach bench $dpa_benches {
            set run_folder [file join $folder $name]
            if {$bench eq "dpa_sp"} {
                set text [::lengthsizer::bench::dpa_sp $sizes "bin/lengthsizer dpa" $trim]
            } else {
                set text [::lengthsizer::bench::$bench $sizes "bin/lengthsizer dpa"]
            }
            ::lengthsizer::spill [file join $run_folder $bench.sp] "[deck $text $header [list $model $netlist]]\n"
            set log [::lengthsizer::ngspice::run $run_folder $bench.sp]
            set figures [dict merge $figures [::lengthsizer::ngspice::figures $log [dict get $wanted $bench]]]
        }
        dict set results $name $figures
    }
    return $results
}

# The specification's rows that the two benches print, then the own rows
proc ::lengthsizer::characterise::dpa_rows {tables} {
    variable own_rows
    variable dpa_benches
    set rows {}
    foreach row [::lengthsizer::limits::rows $tables dpa] {
        if {[lindex [split [lindex $row 1] .] 0] in $dpa_benches} {
            lappend rows $row
        }
    }
    concat $rows $own_rows
}

proc ::lengthsizer::characterise::dpa_report {verdicts results netlist} {
    set columns {
        gain_db gain %6.2f s11_db s11 %7.2f k_band k_band %7.2f delta_band d_band %6.3f
        k_wide k_wide %7.2f delta_wide d_wide %6.3f split_imbalance_db split %6.2f
        iq_carrier_a iq_mA %6.3f iq_error_pct err_% %6.2f cb_v cb_V %6.3f dac_margin_v dac_V %6.3f
        lv_headroom_v lv_V %8.1e iq_off_a off_A %8.1e
    }
    set head [format %-10s run]
    foreach {name label form} $columns {
        regexp {%(\d+)} $form -> width
        append head " " [format "%${width}s" $label]
    }
    set lines [list [report $verdicts $results "dpa_sp and dpa_bias on $netlist"] "" $head]
    dict for {run figures} $results {
        set line [format %-10s $run]
        foreach {name label form} $columns {
            set value [dict get $figures $name]
            if {$name eq "iq_carrier_a"} {
                set value [expr {$value*1e3}]
            }
            append line " " [format $form $value]
        }
        lappend lines $line
    }
    lappend lines "" "split is the stage-input imbalance in dB, iq the carrier's CE current, err its error against the" \
        "prediction, dac the least DAC saturation margin, lv vdd_lv less the highest lv drain, off the CE current with en low"
    join $lines \n
}

# POWER
namespace eval ::lengthsizer::characterise {
    variable gain_agreement 0.3         ;# dB
}

# The runs of the power benches: the locked corners, or every run with ALL
proc ::lengthsizer::characterise::power_runs {tables all} {
    set locked [lmap corner [dict get $tables corner] {dict get $corner name}]
    set chosen {}
    foreach run [runs $tables] {
        if {$all || [lindex $run 0] in $locked} {
            lappend chosen $run
        }
    }
    return $chosen
}

# The search conditions: the tt corner's temperature and supplies, and the
# least Psat of the psat row
proc ::lengthsizer::characterise::search_conditions {tables} {
    set psat_min ""
    foreach spec [dict get $tables spec] {
        if {[dict get $spec figure] eq "dpa_pwr.psat_dbm" && [dict exists $spec min]} {
            set psat_min [dict get $spec min]
        }
    }
    if {$psat_min eq ""} {
        error "the limits hold no psat row with a minimum for the trim search"
    }
    set temp ""
    foreach corner [dict get $tables corner] {
        if {[dict get $corner name] eq "tt"} {
            set temp [dict get $corner temp]
        }
    }
    lassign [supplies $tables tt] vdd vdd_lv
    dict create temp $temp vdd $vdd vdd_lv $vdd_lv psat_min $psat_min
}

# The peaking code search at each run: the run's model libraries at the
# search temperature and nominal supplies, one staircase at f0 a code,
# coarse then fine (power::search), each scored over its usable part. The
# chosen code then runs once at the run's own temperature and supplies,
# where they differ from the search's, for the crossing and back-off
# drives of signoff's staircase. Returns the trim rows, one a run, as
# trim_csv takes them.
proc ::lengthsizer::characterise::trim {sizes tables netlist folder {all 0}} {
    set model [inputs $netlist]
    set search [search_conditions $tables]
    set runs [power_runs $tables $all]
    set named [dict create]
    foreach run $runs {
        dict set named [lindex $run 0] $run
    }
    set evaluate [list ::lengthsizer::characterise::staircases $sizes $tables $search $named $model $netlist $folder]
    set found [::lengthsizer::power::search [dict keys $named] $evaluate [dict get $search psat_min] \
        [dict get $sizes bias.code_max]]
    set own [own_staircases $sizes $tables $search $named $model $netlist $folder $found]
    set rows {}
    dict for {name result} $found {
        set temp [lindex [dict get $named $name] 2]
        lassign [supplies $tables $name] vdd vdd_lv
        set code [dict get $result code]
        set scores [dict get $result scores]
        set chosen [dict get $scores $code]
        set here [dict get $own $name]
        set row [dict create corner $name temp_c $temp vdd_v $vdd vdd_lv_v $vdd_lv code $code \
            psat_dbm [format %.3f [dict get $chosen psat_dbm]] \
            pae_bo5_pct [format %.3f [dict get $chosen pae_bo5_pct]] \
            search_cross_dbm [drive [dict get $chosen cross_pin_dbm]] \
            search_backoff_dbm [drive [dict get $chosen backoff_pin_dbm]] \
            cross_dbm [drive [dict get $here cross_pin_dbm]] backoff_dbm [drive [dict get $here backoff_pin_dbm]] \
            gain_db [format %.3f [dict get $here gain_low_db]] \
            search_temp_c [dict get $search temp] search_vdd_v [dict get $search vdd] \
            search_vdd_lv_v [dict get $search vdd_lv] psat_min_dbm [dict get $search psat_min] \
            staircases [expr {[dict size $scores] + ([dict get $here own] ? 1 : 0)}] \
            scores [join [lmap c [lsort -integer [dict keys $scores]] {format %d:%.3f:%.3f $c \
                [dict get $scores $c psat_dbm] [dict get $scores $c pae_bo5_pct]}] { }]]
        # the Doherty action of the chosen code at the run's own conditions,
        # for the report
        set action {psat_dbm pae_bo5_pct trough_bo_v share_bo_pct share_psat_pct pae_dip_pts}
        if {[dict size [dict filter $here key {*}$action]] == [llength $action]} {
            foreach figure $action {
                dict set row action $figure [dict get $here $figure]
            }
        }
        lappend rows $row
    }
    return $rows
}

# A drive of trim.csv: dBm to 0.01 dB, or none where no step crossed
proc ::lengthsizer::characterise::drive {value} {
    expr {$value eq "" ? "none" : [format %.2f $value]}
}

# The deck of one staircase at f0 of RUN at CODE over LEVELS in its folder
# under FOLDER, at CONDITIONS (a dict with temp, vdd and vdd_lv) or, where
# CONDITIONS is empty, at the run's own; returns {folder deck}
proc ::lengthsizer::characterise::staircase_deck {sizes tables run code levels conditions model netlist folder} {
    set header [run_header $tables $run $conditions]
    set text [::lengthsizer::power::search_deck $sizes "bin/lengthsizer trim" $code $levels]
    set run_folder [file join $folder [lindex $run 0] [expr {$conditions eq "" ? "own" : "code$code"}]]
    ::lengthsizer::spill [file join $run_folder dpa_pwr.sp] "[deck $text $header [list $model $netlist]]\n"
    list $run_folder dpa_pwr.sp
}

# The {temp vcc} that a staircase of RUN at CONDITIONS must print
proc ::lengthsizer::characterise::staircase_hold {tables run conditions} {
    if {$conditions ne ""} {
        return [list [dict get $conditions temp] [dict get $conditions vdd]]
    }
    lassign [supplies $tables [lindex $run 0]] vdd
    list [lindex $run 2] $vdd
}

# The staircase of each {run code} of JOBS at f0 over the wide levels, all
# at once as nproc gives, each under its run's libraries at CONDITIONS (a
# dict with temp, vdd and vdd_lv), or at its own where CONDITIONS is empty
proc ::lengthsizer::characterise::staircases {sizes tables conditions named model netlist folder jobs} {
    set list {}
    set holds {}
    foreach job $jobs {
        lassign $job name code
        set run [dict get $named $name]
        lappend list [staircase_deck $sizes $tables $run $code [::lengthsizer::power::wide_levels] $conditions \
            $model $netlist $folder]
        lappend holds [staircase_hold $tables $run $conditions]
    }
    lmap log [::lengthsizer::ngspice::run_many $list] hold $holds {
        ::lengthsizer::power::search_figures $log [dict get $sizes spec.f0] {*}$hold
    }
}

# One staircase at f0 of the run NAME at CODE over LEVELS at the run's own
# temperature and supplies, for a study; returns its log after the checks
# of the search's staircases
proc ::lengthsizer::characterise::staircase {sizes tables netlist folder name code levels} {
    set model [inputs $netlist]
    set found ""
    foreach run [runs $tables] {
        if {[lindex $run 0] eq $name} {
            set found $run
        }
    }
    if {$found eq ""} {
        error "no run named '$name'"
    }
    ::lengthsizer::bench::valid_code "peaking code" $code [dict get $sizes bias.code_max]
    foreach level $levels {
        if {![string is double -strict $level]} {
            error "level '$level' is not a number"
        }
    }
    set log [lindex [::lengthsizer::ngspice::run_many [list [staircase_deck $sizes $tables $found $code $levels "" \
        $model $netlist $folder]]] 0]
    ::lengthsizer::power::search_figures $log [dict get $sizes spec.f0] {*}[staircase_hold $tables $found ""]
    return $log
}

# The figures of the chosen code of each run of FOUND at the run's own
# temperature and supplies, with own 1 where that took a staircase of its
# own and 0 where the run's conditions are the search's and its search
# staircase serves
proc ::lengthsizer::characterise::own_staircases {sizes tables search named model netlist folder found} {
    set jobs {}
    set result [dict create]
    dict for {name chosen} $found {
        lassign [supplies $tables $name] vdd vdd_lv
        set conditions [dict create temp [lindex [dict get $named $name] 2] vdd $vdd vdd_lv $vdd_lv]
        if {[::lengthsizer::power::same_conditions $conditions $search]} {
            set code [dict get $chosen code]
            dict set result $name [dict merge [dict get $chosen scores $code] {own 0}]
        } else {
            lappend jobs [list $name [dict get $chosen code]]
        }
    }
    if {[llength $jobs] > 0} {
        foreach job $jobs figures [staircases $sizes $tables "" $named $model $netlist $folder $jobs] {
            dict set result [lindex $job 0] [dict merge $figures {own 1}]
        }
    }
    return $result
}

proc ::lengthsizer::characterise::trim_report {rows} {
    set first [lindex $rows 0]
    set lines [list [format "peaking code search at f0, %s C, Vcc %s V and vdd_lv %s V, coarse then fine" \
        [dict get $first search_temp_c] [dict get $first search_vdd_v] [dict get $first search_vdd_lv_v]] "" \
        [format "%-10s %5s %9s %9s %5s  %s" run code psat pae_bo5 runs "code:psat:pae_bo5 of each staircase"]]
    foreach row $rows {
        lappend lines [format "%-10s %5d %9.2f %9.2f %5d  %s" [dict get $row corner] [dict get $row code] \
            [dict get $row psat_dbm] [dict get $row pae_bo5_pct] [dict get $row staircases] [dict get $row scores]]
    }
    lappend lines "" "psat in dBm and pae_bo5 in % at f0 in the search; a code that meets the psat row's\
        [dict get $first psat_min_dbm] dBm" "is scored by its PAE at its own Psat - 5 dB, and a tie of\
        $::lengthsizer::power::tie PAE points goes to the lower code"
    if {0 ni [lmap row $rows {dict exists $row action}]} {
        lappend lines "" "Doherty action of the chosen code at f0 at each run's own temperature and supplies" "" \
            [format "%-10s %5s %9s %9s %9s %9s %9s %9s" run code psat pae_bo5 trough share_bo share_ps dip]
        foreach row $rows {
            lappend lines [format "%-10s %5d %9.2f %9.2f %9.3f %9.1f %9.1f %9.2f" [dict get $row corner] \
                [dict get $row code] {*}[dict values [dict get $row action]]]
        }
        lappend lines "" "trough: the carrier CB's lowest Vce up to the back-off point, V; share_bo and share_ps:" \
            "the peaking stage's share of both stages' fundamental collector current at the back-off point" \
            "and at Psat, %; dip: the depth of the PAE dip between two efficiency peaks, points"
    }
    join $lines \n
}

# dpa_pwr on one netlist at the locked corners, or at every run with ALL,
# each run's deck with its trim table from TRIMS (run name to the table as
# read_trim gives it) and, with ALL, the wide steps up to 8 dBm in its
# staircases, as many runs at once as nproc gives; the figures
# come from each log as signoff's post step takes them. At tt dpa_sp runs
# too, because the gain of the first step must agree with its s21 within
# gain_agreement.
proc ::lengthsizer::characterise::power {sizes tables netlist folder trims {all 0}} {
    set model [inputs $netlist]
    set names {}
    set jobs {}
    foreach run [power_runs $tables $all] {
        set name [lindex $run 0]
        set header [run_header $tables $run]
        set run_folder [file join $folder $name]
        if {![dict exists $trims $name]} {
            error "no trim table for run $name"
        }
        set table [dict get $trims $name]
        set extra [expr {$all ? $::lengthsizer::power::wide : {}}]
        set text [::lengthsizer::power::dpa_pwr $sizes "bin/lengthsizer power" $table "" $extra]
        ::lengthsizer::spill [file join $run_folder dpa_pwr.sp] "[deck $text $header [list $model $netlist]]\n"
        lappend names $name
        lappend jobs [list $run_folder dpa_pwr.sp]
        if {$name eq "tt"} {
            set text [::lengthsizer::bench::dpa_sp $sizes "bin/lengthsizer power" $table]
            ::lengthsizer::spill [file join $folder tt_sp dpa_sp.sp] "[deck $text $header [list $model $netlist]]\n"
            lappend names tt_sp
            lappend jobs [list [file join $folder tt_sp] dpa_sp.sp]
        }
    }
    set results [dict create]
    set small ""
    foreach name $names log [::lengthsizer::ngspice::run_many $jobs] {
        if {$name eq "tt_sp"} {
            set small [dict get [::lengthsizer::ngspice::figures $log [::lengthsizer::bench::dpa_figures]] gain_db_tool]
        } else {
            dict set results $name [::lengthsizer::power::figures $log [dict get $sizes spec.f0]]
        }
    }
    if {$small ne ""} {
        dict set results tt gain_sp_db $small
    }
    return $results
}

proc ::lengthsizer::characterise::power_rows {tables} {
    set rows {}
    foreach spec [dict get $tables spec] {
        if {[dict exists $spec samples] || ![string match dpa_pwr.* [dict get $spec figure]]} {
            continue
        }
        if {[dict exists $spec stretch] && [dict get $spec stretch]} {
            continue
        }
        set min [expr {[dict exists $spec min] ? [dict get $spec min] : ""}]
        set max [expr {[dict exists $spec max] ? [dict get $spec max] : ""}]
        lappend rows [list [dict get $spec name] [dict get $spec figure] $min $max]
    }
    return $rows
}

# The first step's gain at tt against dpa_sp's s21, {pass text}
proc ::lengthsizer::characterise::gain_check {results} {
    variable gain_agreement
    if {![dict exists $results tt gain_sp_db]} {
        error "no tt run to hold the first step's gain against dpa_sp"
    }
    set power [dict get $results tt gain_low_db]
    set small [dict get $results tt gain_sp_db]
    set pass [expr {abs($power - $small) <= $gain_agreement}]
    list $pass [format "gain of the first step at tt %.3f dB against dpa_sp's s21 %.3f dB, within %g dB: %s" \
        $power $small $gain_agreement [expr {$pass ? "met" : "NOT MET"}]]
}

# The first step's gain at tt in the trim table's own staircase against
# dpa_sp's s21 of the same run in RESULTS, {pass text}
proc ::lengthsizer::characterise::table_gain_check {trim results} {
    set gain ""
    foreach row [dict get $trim rows] {
        if {[dict get $row corner] eq "tt"} {
            set gain [dict get $row gain]
        }
    }
    if {$gain eq ""} {
        error "the trim table holds no tt row for the gain check"
    }
    if {![dict exists $results tt gain_db_tool]} {
        error "no tt run of dpa_sp to hold the trim table's gain against"
    }
    gain_check [dict create tt [dict create gain_low_db $gain gain_sp_db [dict get $results tt gain_db_tool]]]
}

proc ::lengthsizer::characterise::power_report {verdicts results netlist} {
    set lines [list [report $verdicts $results "dpa_pwr on $netlist"] "" [lindex [gain_check $results] 1] "" \
        [format "%-10s %8s %8s %8s %8s %8s %8s %8s %8s %5s %5s" run psat pae_pk pae_bo5 op1db vce_pk cb_shift gain_lo \
            cross table code]]
    dict for {run figures} $results {
        set op1db [expr {[dict exists $figures op1db_dbm] ? [format %.2f [dict get $figures op1db_dbm]] : "none"}]
        set cross [expr {[dict exists $figures cross_pin_dbm] ? [format %.2f [dict get $figures cross_pin_dbm]] : "none"}]
        lappend lines [format "%-10s %8.2f %8.2f %8.2f %8s %8.3f %8.3f %8.2f %8s %5d %5d" $run \
            {*}[lmap name {psat_dbm pae_peak_pct pae_bo5_pct} {dict get $figures $name}] $op1db \
            {*}[lmap name {vce_peak_v cb_shift_v gain_low_db} {dict get $figures $name}] $cross \
            {*}[lmap name {trim_table_code trim_code} {dict get $figures $name}]]
    }
    lappend lines "" "psat, pae_pk, pae_bo5 and vce_pk are read over the usable drive, where no HBT has more than\
        $::lengthsizer::loadline::bvcbo V" \
        "from collector to base; psat and op1db in dBm, PAE in %, vce_pk the greatest Vce of any HBT in V, cb_shift" \
        "the largest CB base shift from its quiescent value over the usable steps in V, gain_lo the gain of the" \
        "first step at f0 in dB, cross the least drive of the band at which the greatest Vcb reaches the limit" \
        "in dBm (none where no staircase reaches it), table the peaking code of the trim table for the run, code" \
        "the one that the deck's search chose and the staircases ran at; op1db and vce_peak are stretch rows," \
        "printed only, and op1db is none where the gain at f0 never falls 1 dB within the staircase"
    join $lines \n
}
