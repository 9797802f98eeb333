namespace eval ::lengthsizer::spec {
    variable kits {ihp-sg13g2}

    # key {kind description}
    variable keys {
        name      {name       "design name"}
        kit       {kit        "process kit"}
        f0        {frequency  "centre frequency"}
        f_low     {frequency  "lower band edge"}
        f_high    {frequency  "upper band edge"}
        vcc       {voltage    "PA supply"}
        z_rfin    {impedance  "source impedance at RFin"}
        z_load    {impedance  "load impedance at RFout"}
        z_peaking {impedance  "real part of the stage input impedance after L1P"}
    }
}

# Doherty specification reader. A specification is a file of "key value" lines;
# blank lines and lines starting with # are ignored.
proc ::lengthsizer::spec::parse {text {origin specification}} {
    variable keys
    set spec [dict create]
    foreach {number line} [::lengthsizer::content $text] {
        if {[catch {llength $line} count] || $count != 2} {
            error "$origin:$number: want 'key value', got '$line'"
        }
        lassign $line key value
        if {![dict exists $keys $key]} {
            error "$origin:$number: unknown key '$key'"
        }
        if {[dict exists $spec $key]} {
            error "$origin:$number: key '$key' given twice"
        }
        dict set spec $key $value
    }
    check $spec $origin
    return $spec
}

proc ::lengthsizer::spec::read {path} {
    parse [::lengthsizer::slurp $path specification] $path
}

proc ::lengthsizer::spec::check {spec origin} {
    variable keys
    variable kits
    dict for {key entry} $keys {
        lassign $entry kind description
        if {![dict exists $spec $key]} {
            error "$origin: missing key '$key' ($description)"
        }
        set value [dict get $spec $key]
        switch -- $kind {
            name {
                if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                    error "$origin: $key '$value' is not a plain name"
                }
            }
            kit {
                if {$value ni $kits} {
                    error "$origin: kit '$value' is not supported (supported: [join $kits {, }])"
                }
            }
            default {
                if {![string is double -strict $value]} {
                    error "$origin: $key '$value' is not a number"
                }
                if {$value <= 0} {
                    error "$origin: $key ($description) must be positive, got $value"
                }
            }
        }
    }
    set f0 [dict get $spec f0]
    if {!([dict get $spec f_low] < $f0 && $f0 < [dict get $spec f_high])} {
        error "$origin: f0 must lie inside the band f_low to f_high"
    }
    return $spec
}
