package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lengthsizer
namespace import ::lengthsizer::cx::*

proc scratch {name} {
    set folder [file join $::root build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Exit code and output (stdout and stderr) of a command run from the project's root
proc run {args} {
    set here [pwd]
    cd $::root
    set status [catch {exec {*}$args 2>@1} output options]
    cd $here
    if {$status == 0} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    regsub {\n?child process exited abnormally$} $output {} output
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [list [lindex $code 2] $output]
    }
    return [list -1 $output]
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc default_spec {} {
    ::lengthsizer::spec::read [file join $::root spec ka_dpa.tcl]
}

# The sizing runs the stage benches and centres the divider's capacitors,
# which takes a few seconds, so each test file sizes the default
# specification once
proc default_sizes {} {
    global default_sizes_cache
    if {![info exists default_sizes_cache]} {
        set default_sizes_cache [::lengthsizer::sizes::design [default_spec] [scratch default_sizes]]
    }
    return $default_sizes_cache
}

# One step line of a power log under KEY (pwr_level or pwr_search) at
# WHERE. VCB is the greatest Vcb of every device group, or a dict of group
# to Vcb with the groups it leaves out at 1 V; every group's greatest Vce is
# VCE, every CB group's lowest 0.8 V, and the stages carry 30 and 10 mA
# with a 1.2 V carrier swing.
proc step_line {key where k pin p1 p2 ratio pdc cb {vcb 3.0} {vce 3.0}} {
    set volts {}
    foreach group $::lengthsizer::power::groups {
        if {[llength $vcb] == 1} {
            set here $vcb
        } elseif {[dict exists $vcb $group]} {
            set here [dict get $vcb $group]
        } else {
            set here 1.0
        }
        lappend volts $here $vce
        if {$group in $::lengthsizer::power::lowest} {
            lappend volts 0.8
        }
    }
    return "$key $where $k $pin $p1 $p2 $ratio $pdc $cb [join $volts { }] 0.03 0.01 1.2"
}

# The line of a step as steps gives it back
proc step_again {key where step} {
    dict with step {}
    step_line $key $where $k $pin $p1 $p2 $ratio $pdc $cb $vcb [lindex [::lengthsizer::power::greatest $vce] 1]
}

# A row of trim.csv for CORNER at TEMP and VDD with CODE; ARGS set other
# columns
proc trim_row {corner temp vdd code args} {
    dict merge [dict create corner $corner temp_c $temp vdd_v $vdd vdd_lv_v 1.2 code $code psat_dbm 17 \
        pae_bo5_pct 20 search_cross_dbm none search_backoff_dbm -4 cross_dbm none backoff_dbm -4 gain_db 11.6 \
        search_temp_c 27 search_vdd_v 3.3 search_vdd_lv_v 1.2 psat_min_dbm 13 staircases 1 scores $code:17:20] $args
}
