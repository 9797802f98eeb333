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
