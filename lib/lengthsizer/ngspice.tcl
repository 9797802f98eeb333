namespace eval ::lengthsizer::ngspice {}

# Runs DECK (a file in FOLDER) with the kit's .spiceinit beside it, one thread;
# returns the log text. A failed run is an error.
proc ::lengthsizer::ngspice::run {folder deck} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found on PATH"
    }
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    file copy -force $spiceinit [file join $folder .spiceinit]
    set log [file join $folder run.log]
    file delete $log
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    if {[catch {exec sh -c "cd '$folder' && exec ngspice -b -o run.log '$deck'" </dev/null} message]} {
        if {![file exists $log]} {
            error "ngspice failed: $message"
        }
    }
    set text [read_log $log]
    if {[regexp -line {^.*(Error|error:|fatal).*$} $text line]} {
        error "ngspice reported: [string trim $line]"
    }
    return $text
}

proc ::lengthsizer::ngspice::read_log {path} {
    ::lengthsizer::slurp $path "ngspice log"
}

# A finite number as ngspice prints it; nan and inf are not figures
proc ::lengthsizer::ngspice::number {text} {
    expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}
}

# Figures printed as "name = number"; every name in WANTED must be there once
proc ::lengthsizer::ngspice::figures {text wanted} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            if {$name ni $wanted} {
                continue
            }
            if {![number $value]} {
                error "figure $name: '$value' is not a number"
            }
            if {[dict exists $found $name]} {
                error "figure $name printed twice"
            }
            dict set found $name $value
        }
    }
    foreach name $wanted {
        if {![dict exists $found $name]} {
            error "figure $name missing from the ngspice output"
        }
    }
    return $found
}
