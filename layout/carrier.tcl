set script carrier.tcl
set stage carrier
source [file join [file dirname [info script]] stage.tcl]
