source [file join [file dirname [info script]] common.tcl]

# The emitted schematic netlisted by xschem into a scratch folder
proc netlist {} {
    set folder [scratch proof_netlist]
    file copy [file join $::root xschem divider.sch] $folder
    file mkdir [file join $::env(HOME) .xschem]
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    exec sh -c "cd '$folder' && xschem -n -s -q -x -r --rcfile '$rc' --tcl 'set top_is_subckt 1' -o . --netlist_filename divider.spice divider.sch" >& [file join $folder xschem.out]
    return [file join $folder divider.spice]
}

proc scaled {elements name factor} {
    lmap element $elements {
        lassign $element kind element_name a b value
        if {$element_name ne $name} {
            set element
        } elseif {$kind eq "Z"} {
            list Z $name $a $b [list apply {{k command f} {scale $k [{*}$command $f]}} $factor $value]
        } else {
            list $kind $name $a $b [expr {$value*$factor}]
        }
    }
}

set sizes [default_sizes]
set run [::lengthsizer::proof::divider $sizes [netlist] [scratch proof_run]]

test proof-1.0 {the prediction agrees with ngspice} -body {
    list [dict get $run pass] [expr {[dict get $run worst] < [dict get $run limit]}]
} -result {1 1}

test proof-1.1 {a prediction with any one element doubled or halved fails} -body {
    set ports [::lengthsizer::divider::ports $sizes]
    set elements [::lengthsizer::divider::elements $sizes]
    set caught {}
    foreach name {C1 C2 C3 L1 R1} {
        foreach factor {2.0 0.5} {
            set s [::lengthsizer::network::sparams [scaled $elements $name $factor] $ports [dict get $sizes spec.f0]]
            if {![dict get [::lengthsizer::proof::compare $s [dict get $run simulated]] pass]} {
                lappend caught $name*$factor
            }
        }
    }
    set caught
} -result {C1*2.0 C1*0.5 C2*2.0 C2*0.5 C3*2.0 C3*0.5 L1*2.0 L1*0.5 R1*2.0 R1*0.5}

# The same proof on two more specifications, sized, drawn as schematics and
# netlisted here
proc proof_of {spec_file} {
    set spec [::lengthsizer::spec::read $spec_file]
    set sizes [::lengthsizer::divider::size $spec]
    dict for {key value} $spec {
        dict set sizes spec.$key $value
    }
    set name [dict get $spec name]
    set folder [scratch proof_$name]
    write_file [file join $folder divider.sch] [::lengthsizer::divider::schematic $sizes test]
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    exec sh -c "cd '$folder' && xschem -n -s -q -x -r --rcfile '$rc' --tcl 'set top_is_subckt 1' -o . --netlist_filename divider.spice divider.sch" >& [file join $folder xschem.out]
    set result [::lengthsizer::proof::divider $sizes [file join $folder divider.spice] [file join $folder run]]
    list [dict get $result pass] [format %.0f [dict get $sizes divider.z_peaking]]
}

test proof-1.2 {the prediction agrees with ngspice at Z_peaking 20 ohm} -body {
    proof_of [file join $root tests cases spec_z20.tcl]
} -result {1 20}

test proof-1.3 {the prediction agrees with ngspice at Z_peaking 40 ohm} -body {
    proof_of [file join $root tests cases spec_z40.tcl]
} -result {1 40}

test proof-2.0 {an empty ngspice output fails} -body {
    ::lengthsizer::proof::parse ""
} -returnCodes error -match glob -result {*missing from the ngspice output*}

test proof-2.1 {a garbled S-parameter line fails} -body {
    ::lengthsizer::proof::parse "s_1_1 = 1.0e-2,nan\n"
} -returnCodes error -match glob -result {*garbled*}

test proof-2.2 {a missing netlist fails} -body {
    ::lengthsizer::proof::divider $sizes [file join $root build none.spice] [scratch proof_missing]
} -returnCodes error -match glob -result {*not found*}

test proof-2.2b {an S-parameter line with inf fails} -body {
    ::lengthsizer::proof::parse "s_1_1 = inf,0.0\n"
} -returnCodes error -match glob -result {*garbled*}

test proof-2.3 {a figure missing from a bench output fails} -body {
    ::lengthsizer::ngspice::figures "s11_db = -30\n" {s11_db s21_db}
} -returnCodes error -match glob -result {*s21_db missing*}

test proof-2.4 {a garbled figure fails} -body {
    ::lengthsizer::ngspice::figures "s11_db = -3x0\ns21_db = -3.1\n" {s11_db s21_db}
} -returnCodes error -match glob -result {*not a number*}

test proof-2.5 {a nan figure fails} -body {
    ::lengthsizer::ngspice::figures "s11_db = nan\ns21_db = -3.1\n" {s11_db s21_db}
} -returnCodes error -match glob -result {*not a number*}

test proof-2.6 {a figure printed twice fails} -body {
    ::lengthsizer::ngspice::figures "s11_db = -30\ns11_db = -31\ns21_db = -3.1\n" {s11_db s21_db}
} -returnCodes error -match glob -result {*printed twice*}

cleanupTests
