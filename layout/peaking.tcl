set script peaking.tcl
set stage peaking
source [file join [file dirname [info script]] stage.tcl]
