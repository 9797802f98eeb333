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
        z_peaking {impedance  "real part of the stage input impedance after L1P that the stages are sized for"}
        temp_min       {number  "lowest junction temperature of the corners, degC" -55 27}
        temp_max       {number  "highest junction temperature of the corners, degC" 27 150}
        vcc_tolerance  {number  "relative Vcc tolerance of the corners" 0 0.2}
        psat_dbm       {number  "saturated output power the stages are sized for, dBm" 0 30}
        output_loss_db {number  "loss from the stage collectors to RFout, dB" 0 6}
        vcb_max        {number  "greatest CB collector-base voltage at the fast corner, V" 1 3.8}
        vce_sat        {number  "least CB collector-emitter voltage at the slow corner, V" 0.1 1.5}
        vce_ce         {number  "least CE collector-emitter voltage, V" 0.3 2.5}
        vce_ce_max     {number  "greatest CE collector-emitter voltage, V" 1 3.8}
        edge_load      {number  "carrier load at the worst band edge over its load at f0" 1 2}
        fingers        {count   "emitters of each npn13G2 (Nx)" 1 10}
        peaking_ratio  {count   "peaking units for each carrier unit" 1 4}
        carrier_angle  {number  "conduction angle of the carrier at full drive, degrees" 1 360}
        peaking_angle  {number  "conduction angle of the peaking stage at full drive, degrees" 1 360}
        units_max      {count   "most cascode units the carrier stage may hold" 1 16}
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
        lassign $entry kind description low high
        if {![dict exists $spec $key]} {
            error "$origin: missing key '$key' ($description)"
        }
        set value [dict get $spec $key]
        switch -- $kind {
            number - count {
                if {![string is double -strict $value]} {
                    error "$origin: $key '$value' is not a number"
                }
                if {$kind eq "count" && ![string is integer -strict $value]} {
                    error "$origin: $key ($description) must be a whole number, got $value"
                }
                if {$value < $low || $value > $high} {
                    error "$origin: $key ($description) must lie in \[$low, $high\], got $value"
                }
            }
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
