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

foreach part {complex network spec devices divider sizes xschem ngspice proof bench limits characterise wires} {
    source [file join $::lengthsizer::libdir $part.tcl]
}
package require lengthsizer::spiral

package provide lengthsizer $::lengthsizer::version
