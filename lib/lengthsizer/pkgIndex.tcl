package ifneeded lengthsizer 0.1 [list source [file join $dir lengthsizer.tcl]]
package ifneeded lengthsizer::spiral 0.1 [list source [file join $dir spiral.tcl]]
