namespace eval ::lengthsizer::ngspice {}

# Runs DECK (a file in FOLDER) with the kit's .spiceinit beside it, one thread;
# returns the log text. A failed run is an error.
proc ::lengthsizer::ngspice::run {folder deck} {
    prepare [list $folder]
    set log [file join $folder run.log]
    if {[catch {exec sh -c "cd '$folder' && exec ngspice -b -o run.log '$deck'" </dev/null} message]} {
        if {![file exists $log]} {
            error "ngspice failed: $message"
        }
    }
    checked $folder ""
}

# The kit's .spiceinit and no old log in each of FOLDERS, one thread a run
proc ::lengthsizer::ngspice::prepare {folders} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found on PATH"
    }
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    foreach folder $folders {
        file copy -force $spiceinit [file join $folder .spiceinit]
        file delete [file join $folder run.log]
    }
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
}

# The log of the run in FOLDER; an error line in it is an error, named
# with WHERE
proc ::lengthsizer::ngspice::checked {folder where} {
    set text [read_log [file join $folder run.log]]
    if {[regexp -line {^.*(Error|error:|fatal).*$} $text line]} {
        error "ngspice reported$where: [string trim $line]"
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

# Runs each {folder deck} of JOBS, as many at once as nproc gives, one
# thread each; returns their logs in order. A failed run is an error.
proc ::lengthsizer::ngspice::run_many {jobs} {
    # nproc honours OMP_NUM_THREADS, which the runs themselves set to 1
    set count [string trim [exec env -u OMP_NUM_THREADS nproc]]
    prepare [lmap job $jobs {lindex $job 0}]
    set lines [lmap job $jobs {
        lassign $job folder deck
        string cat [file normalize $folder] " " $deck
    }]
    set list [file join [lindex [lindex $jobs 0] 0] .. jobs.txt]
    ::lengthsizer::spill $list "[join $lines \n]\n"
    catch {exec sh -c "xargs -P $count -L 1 sh -c 'cd \"\$0\" && exec ngspice -b -o run.log \"\$1\"' < '$list'" </dev/null}
    lmap job $jobs {
        set folder [lindex $job 0]
        if {![file exists [file join $folder run.log]]} {
            error "ngspice failed in $folder"
        }
        checked $folder " in $folder"
    }
}
