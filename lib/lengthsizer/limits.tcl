namespace eval ::lengthsizer::limits {}

# Reader for the specification tables in signoff/*.limits.toml: [[corner]]
# and [[spec]] entries of "key = value" lines. Strings, numbers and booleans
# are read; inline tables and arrays are kept as their text.
proc ::lengthsizer::limits::value {text origin} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> string]} {
        return $string
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[string is double -strict $text]} {
        return $text
    }
    if {[regexp {^[\[\{].*[\]\}]$} $text]} {
        return $text
    }
    error "$origin: cannot read value '$text'"
}

proc ::lengthsizer::limits::read {path} {
    set text [::lengthsizer::slurp $path "limits file"]
    set tables [dict create corner {} spec {}]
    set current ""
    set entry {}
    foreach {number line} [::lengthsizer::content $text] {
        if {[regexp {^\[\[(\w+)\]\]$} $line -> table]} {
            if {$current ne ""} {
                dict lappend tables $current $entry
            }
            set current $table
            set entry [dict create]
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key raw]} {
            error "$path:$number: cannot read '$line'"
        }
        set parsed [value $raw $path:$number]
        if {$current eq ""} {
            dict set tables $key $parsed
        } else {
            dict set entry $key $parsed
        }
    }
    if {$current ne ""} {
        dict lappend tables $current $entry
    }
    if {[llength [dict get $tables corner]] == 0} {
        error "$path holds no \[\[corner\]\]"
    }
    return $tables
}

# Rows of one cell as {name figure min max}; min or max may be empty
proc ::lengthsizer::limits::rows {tables cell} {
    set rows {}
    foreach spec [dict get $tables spec] {
        if {![dict exists $spec cell] || [dict get $spec cell] ne $cell} {
            continue
        }
        set min [expr {[dict exists $spec min] ? [dict get $spec min] : ""}]
        set max [expr {[dict exists $spec max] ? [dict get $spec max] : ""}]
        lappend rows [list [dict get $spec name] [dict get $spec figure] $min $max]
    }
    return $rows
}
