package require Tcl 8.6
package require math::complexnumbers

namespace eval ::lengthsizer {
    variable version 0.1
    variable libdir [file dirname [file normalize [info script]]]
}

# Text of an input file; WHAT names it in the error when it is missing
proc ::lengthsizer::slurp {path what} {
    if {![file readable $path]} {
        error "$what '$path' not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Writes TEXT to PATH, making its folder
proc ::lengthsizer::spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Numbered lines of TEXT that are neither blank nor # comments, trimmed
proc ::lengthsizer::content {text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend lines $number $line
        }
    }
    return $lines
}

# The project's inductor2 model, models/inductor2.lib
proc ::lengthsizer::spiral_model {} {
    file join [file dirname [file dirname $::lengthsizer::libdir]] models inductor2.lib
}

foreach part {complex network spec devices divider lines trap loadline stage bias dpa sizes cells xschem ngspice proof bench power limits characterise wires} {
    source [file join $::lengthsizer::libdir $part.tcl]
}
package require lengthsizer::spiral

package provide lengthsizer $::lengthsizer::version
